Velsel address sweep, disabled
.include rig.spice

* Supply the IP and the address logic
vdd33 vdd33 0 {vdd}
vdd12 vdd12 0 {vdd12}
vlogic logic 0 {vdd12}

* Step the address through codes 0 to 7, 100 ns each, with the enable low
vad0 ad0 0 pulse(0 {vdd12} 100n 0.1n 0.1n 99.9n 200n)
vad1 ad1 0 pulse(0 {vdd12} 200n 0.1n 0.1n 199.9n 400n)
vad2 ad2 0 pulse(0 {vdd12} 400n 0.1n 0.1n 399.9n 800n)
vaden aden 0 0

* Give each input its own level
vsrc0 src0 0 0.2
vsrc1 src1 0 0.6
vsrc2 src2 0 1.0
vsrc3 src3 0 1.4
vsrc4 src4 0 1.8
vsrc5 src5 0 2.2
vsrc6 src6 0 2.6
vsrc7 src7 0 3.0

rload out 0 10k
cload out 0 5p

.save v(out) v(a0) v(a1) v(a2)
.tran 1n 800n 0 5n

.control
set wr_singlescale
run
wrdata mux_off.dat v(out) v(a0) v(a1) v(a2)
.endc
.end
