# Velsel decoder, stock flow on IHP SG13G2
VELSEL_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = velsel_decode
export DESIGN_NICKNAME = velsel_decode
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(abspath $(VELSEL_FLOW)/../rtl/velsel_decode.sv)
export SDC_FILE = $(VELSEL_FLOW)/velsel_decode.sdc

# Address width: the RTL's default of 3 for velsel, or VELSEL_WIDTH=4 for velsel16d
ifdef VELSEL_WIDTH
export VERILOG_TOP_PARAMS = WIDTH $(VELSEL_WIDTH)
endif

# The SDC holds a virtual clock only, so give synthesis its period here
export ABC_CLOCK_PERIOD_IN_PS = 20000

# Repair at both ends of the 1.2 V library
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
# The platform's power ring needs a 17.5 um margin and its TopMetal straps a core about 54 um wide,
# so the die is far larger than the dozen cells need
export DIE_AREA = 0 0 95 95
export CORE_AREA = 17.5 17.5 77.5 77.5
