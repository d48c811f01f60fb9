Velsel settling
.include rig.spice

* Supply the IP and the address logic
vdd33 vdd33 0 {vdd}
vdd12 vdd12 0 {vdd12}
vlogic logic 0 {vdd12}

* Step the address 3, 4, 3, so all three bits change
vad0 ad0 0 pulse({vdd12} 0 1u 0.1n 0.1n 1u 10u)
vad1 ad1 0 pulse({vdd12} 0 1u 0.1n 0.1n 1u 10u)
vad2 ad2 0 pulse(0 {vdd12} 1u 0.1n 0.1n 1u 10u)
vaden aden 0 {vdd12}

* Put the two channels at the ends of the range
vsrc3 src3 0 0.2
vsrc4 src4 0 3.1
vsrc0 src0 0 1.65
vsrc1 src1 0 1.65
vsrc2 src2 0 1.65
vsrc5 src5 0 1.65
vsrc6 src6 0 1.65
vsrc7 src7 0 1.65

rload out 0 10k
cload out 0 5p

* Start channel 3's well at the level that a closing onto 0.2 V leaves it. With the follower off below
* about 1 V and the tie off, only femtoampere leakage sets it at -40 C, and the operating point fails.
.nodeset v(xdut.xarray.xtg3.nw)=0.8

* Tighten the tolerance, since 0.01% of the step is 0.29 mV
.options reltol=1e-5
.save v(out) v(a0) v(a1) v(a2)
.tran 0.5n 3u 0 2n

.control
set wr_singlescale
run
wrdata settle.dat v(out) v(a0) v(a1) v(a2)
.endc
.end
