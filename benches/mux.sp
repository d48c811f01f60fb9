Velsel address sweep
.include rig.spice

* Supply the IP and the address logic
vdd33 vdd33 0 {vdd}
vdd12 vdd12 0 {vdd12}
vlogic logic 0 {vdd12}

* Step the address through codes 0 to 7, 400 ns each, with the enable high
vad0 ad0 0 pulse(0 {vdd12} 400n 0.1n 0.1n 399.9n 800n)
vad1 ad1 0 pulse(0 {vdd12} 800n 0.1n 0.1n 799.9n 1600n)
vad2 ad2 0 pulse(0 {vdd12} 1600n 0.1n 0.1n 1599.9n 3200n)
vaden aden 0 {vdd12}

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

.save v(out) v(a0) v(a1) v(a2) v(in0) v(in1) v(in2) v(in3) v(in4) v(in5) v(in6) v(in7)
.tran 1n 3200n

.control
set wr_singlescale
run
wrdata mux.dat v(out) v(a0) v(a1) v(a2) v(in0) v(in1) v(in2) v(in3) v(in4) v(in5) v(in6) v(in7)
.endc
.end
