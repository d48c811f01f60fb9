Velsel supply sequencing
.include rig.spice

* Power up and down in the allowed order, then bring vdd33 up last
vdd33 vdd33 0 pwl(0 0 10u {vdd} 33u {vdd} 43u 0 55u 0 65u {vdd} 80u {vdd})
vdd12 vdd12 0 pwl(0 0 16u 0 18u {vdd12} 25u {vdd12} 27u 0 45u 0 47u {vdd12} 80u {vdd12})
vlogic logic 0 pwl(0 0 16u 0 18u {vdd12} 25u {vdd12} 27u 0 45u 0 47u {vdd12} 80u {vdd12})

* Hold code 5 on the address pins while the logic supply is up
vad0 ad0 0 pwl(0 0 16u 0 18u {vdd12} 25u {vdd12} 27u 0 45u 0 47u {vdd12} 80u {vdd12})
vad1 ad1 0 0
vad2 ad2 0 pwl(0 0 16u 0 18u {vdd12} 25u {vdd12} 27u 0 45u 0 47u {vdd12} 80u {vdd12})

* Bring the inputs up after vdd33, and down before it
vsrc0 src0 0 pwl(0 0 11u 0 15u 0.2 27u 0.2 31u 0 47u 0 51u 0.2 80u 0.2)
vsrc1 src1 0 pwl(0 0 11u 0 15u 3.1 27u 3.1 31u 0 47u 0 51u 3.1 80u 3.1)
vsrc2 src2 0 pwl(0 0 11u 0 15u 0.6 27u 0.6 31u 0 47u 0 51u 0.6 80u 0.6)
vsrc3 src3 0 pwl(0 0 11u 0 15u 2.7 27u 2.7 31u 0 47u 0 51u 2.7 80u 2.7)
vsrc4 src4 0 pwl(0 0 11u 0 15u 1.2 27u 1.2 31u 0 47u 0 51u 1.2 80u 1.2)
vsrc5 src5 0 pwl(0 0 11u 0 15u 2.1 27u 2.1 31u 0 47u 0 51u 2.1 80u 2.1)
vsrc6 src6 0 pwl(0 0 11u 0 15u 0.3 27u 0.3 31u 0 47u 0 51u 0.3 80u 0.3)
vsrc7 src7 0 pwl(0 0 11u 0 15u 1.65 27u 1.65 31u 0 47u 0 51u 1.65 80u 1.65)

rload out 0 10k
cload out 0 5p

.save v(src0) v(src1) v(src2) v(src3) v(src4) v(src5) v(src6) v(src7) v(in0) v(in1) v(in2) v(in3) v(in4) v(in5) v(in6) v(in7)
.tran 5n 80u 0 20n

.control
set wr_singlescale
run
wrdata powerup.dat v(src0) v(src1) v(src2) v(src3) v(src4) v(src5) v(src6) v(src7) v(in0) v(in1) v(in2) v(in3) v(in4) v(in5) v(in6) v(in7)
.endc
.end
