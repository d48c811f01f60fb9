# Velsel decoder constraints

# Housekeeping register clock
# The clock is virtual because the decoder holds no state. A 20 ns period (50 MHz) is assumed for the
# transceiver's housekeeping registers. The switch that follows takes 30 to 60 ns to close, so the few
# hundred picoseconds of decoding are far from critical.
create_clock -name housekeeping -period 20.0
# Skew and jitter between the registers and the level shifters
set_clock_uncertainty 0.25 [get_clocks housekeeping]

# Address and enable from the housekeeping registers on vdd12
# 6 ns (30% of the period) is budgeted for the registers' clock-to-output and the route across the
# transceiver. Hold is checked against an earliest arrival of 1 ns after the edge.
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {a* en}]
set_input_delay -max 6.0 -clock housekeeping [get_ports {a* en}]
set_input_delay -min 1.0 -clock housekeeping [get_ports {a* en}]

# Channel selects to the 3.3 V side
# The selects feed the level shifters and the break-before-make cells, which hold no state. The 6 ns
# output budget covers the shifter and the route, so that a code is decoded within one register period,
# and the -0.3 ns minimum keeps the fastest decode under a hold check. The load is about 100 um of route
# and one input, about 20 fF.
set_output_delay -max 6.0 -clock housekeeping [get_ports select*]
set_output_delay -min -0.3 -clock housekeeping [get_ports select*]
set_load 0.020 [get_ports select*]

# On-chip variation of every cell and net delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05
