* Velsel top level
.include velsel_dec.spice
.include velsel_array.spice

.subckt velsel in0 in1 in2 in3 in4 in5 in6 in7 out a0 a1 a2 en ibias vdd33 vdd12 vss

* Shift the address to 3.3 V
xls0 a0 s0 s0b vdd12 vdd33 vss velsel_ls
xls1 a1 s1 s1b vdd12 vdd33 vss velsel_ls
xls2 a2 s2 s2b vdd12 vdd33 vss velsel_ls

* Shift the enable, held disabled until vdd12 first comes up
xlsen en sen senb vdd12 vdd33 vss velsel_lsen

* Decode one enable per channel, gated by en
xdec s0 s1 s2 sen en0 en1 en2 en3 en4 en5 en6 en7 vdd33 vss velsel_dec

* Bias the closing delays
xbias ibias vbn vdd33 vss velsel_bias

* Delay each enable's closing edge
xbbm0 en0 vbn end0 vdd33 vss velsel_bbm
xbbm1 en1 vbn end1 vdd33 vss velsel_bbm
xbbm2 en2 vbn end2 vdd33 vss velsel_bbm
xbbm3 en3 vbn end3 vdd33 vss velsel_bbm
xbbm4 en4 vbn end4 vdd33 vss velsel_bbm
xbbm5 en5 vbn end5 vdd33 vss velsel_bbm
xbbm6 en6 vbn end6 vdd33 vss velsel_bbm
xbbm7 en7 vbn end7 vdd33 vss velsel_bbm

xarray end0 end1 end2 end3 end4 end5 end6 end7 in0 in1 in2 in3 in4 in5 in6 in7 out vdd33 vss velsel_array

.ends velsel
