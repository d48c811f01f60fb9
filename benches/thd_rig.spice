* Velsel distortion rig
.include rig.spice

* Supply the IP and the address logic
vdd33 vdd33 0 {vdd}
vdd12 vdd12 0 {vdd12}
vlogic logic 0 {vdd12}

* Select channel 5, enabled
vad0 ad0 0 {vdd12}
vad1 ad1 0 0
vad2 ad2 0 {vdd12}
vaden aden 0 {vdd12}

* Drive 2 Vpp at 20 kHz around 1.65 V, other inputs at mid-rail
vsrc5 src5 0 sin(1.65 1 20k)
vsrc0 src0 0 1.65
vsrc1 src1 0 1.65
vsrc2 src2 0 1.65
vsrc3 src3 0 1.65
vsrc4 src4 0 1.65
vsrc6 src6 0 1.65
vsrc7 src7 0 1.65

rload out 0 10k
cload out 0 5p

* Tighten the tolerance, since the harmonics sit 70 dB down
.options reltol=1e-5
.save v(out)
