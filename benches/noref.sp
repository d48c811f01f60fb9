Velsel without a reference current
.include rig.spice

* Supply the IP and the address logic
vdd33 vdd33 0 {vdd}
vdd12 vdd12 0 {vdd12}
vlogic logic 0 {vdd12}

* Enable at code 3, then change all three bits (code 4), then one bit (code 5), 10 us apart
vad0 ad0 0 pwl(0 {vdd12} 10.2u {vdd12} 10.2001u 0 20.2u 0 20.2001u {vdd12})
vad1 ad1 0 pwl(0 {vdd12} 10.2u {vdd12} 10.2001u 0)
vad2 ad2 0 pwl(0 0 10.2u 0 10.2001u {vdd12})
vaden aden 0 pwl(0 0 0.2u 0 0.2001u {vdd12})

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
.tran 5n 30.2u 0 50n

* Leave ibias open: the rig's 2 uA reference is set to zero
.control
set wr_singlescale
alter iref dc = 0
run
wrdata noref.dat v(out) v(a0) v(a1) v(a2)
.endc
.end
