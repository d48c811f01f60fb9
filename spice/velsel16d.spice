* Velsel16d top level: 16 differential channels selected in pairs onto outp and outn
.include velsel16d_dec.spice

.subckt velsel16d inp0 inp1 inp2 inp3 inp4 inp5 inp6 inp7 inp8 inp9 inp10 inp11 inp12 inp13 inp14 inp15 inn0 inn1 inn2 inn3 inn4 inn5 inn6 inn7 inn8 inn9 inn10 inn11 inn12 inn13 inn14 inn15 outp outn a0 a1 a2 a3 en ibias vdd33 vdd12 vss

* Shift the address to 3.3 V
xls0 a0 s0 s0b vdd12 vdd33 vss velsel_ls
xls1 a1 s1 s1b vdd12 vdd33 vss velsel_ls
xls2 a2 s2 s2b vdd12 vdd33 vss velsel_ls
xls3 a3 s3 s3b vdd12 vdd33 vss velsel_ls

* Shift the enable, held disabled until vdd12 first comes up
xlsen en sen senb vdd12 vdd33 vss velsel_lsen

* Decode one enable per channel, gated by en
xdec s0 s1 s2 s3 sen en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 vdd33 vss velsel16d_dec

* Bias the sixteen closing delays from one reference
xbias ibias vbn vdd33 vss velsel_bias

* Delay each enable's closing edge; each end line drives the two drivers of its pair
xbbm0 en0 vbn end0 vdd33 vss velsel_bbm
xbbm1 en1 vbn end1 vdd33 vss velsel_bbm
xbbm2 en2 vbn end2 vdd33 vss velsel_bbm
xbbm3 en3 vbn end3 vdd33 vss velsel_bbm
xbbm4 en4 vbn end4 vdd33 vss velsel_bbm
xbbm5 en5 vbn end5 vdd33 vss velsel_bbm
xbbm6 en6 vbn end6 vdd33 vss velsel_bbm
xbbm7 en7 vbn end7 vdd33 vss velsel_bbm
xbbm8 en8 vbn end8 vdd33 vss velsel_bbm
xbbm9 en9 vbn end9 vdd33 vss velsel_bbm
xbbm10 en10 vbn end10 vdd33 vss velsel_bbm
xbbm11 en11 vbn end11 vdd33 vss velsel_bbm
xbbm12 en12 vbn end12 vdd33 vss velsel_bbm
xbbm13 en13 vbn end13 vdd33 vss velsel_bbm
xbbm14 en14 vbn end14 vdd33 vss velsel_bbm
xbbm15 en15 vbn end15 vdd33 vss velsel_bbm

* Four drawn arrays: channels 0 to 7 and 8 to 15 on each bus
xarrp0 end0 end1 end2 end3 end4 end5 end6 end7 inp0 inp1 inp2 inp3 inp4 inp5 inp6 inp7 outp vdd33 vss velsel_array
xarrp1 end8 end9 end10 end11 end12 end13 end14 end15 inp8 inp9 inp10 inp11 inp12 inp13 inp14 inp15 outp vdd33 vss velsel_array
xarrn0 end0 end1 end2 end3 end4 end5 end6 end7 inn0 inn1 inn2 inn3 inn4 inn5 inn6 inn7 outn vdd33 vss velsel_array
xarrn1 end8 end9 end10 end11 end12 end13 end14 end15 inn8 inn9 inn10 inn11 inn12 inn13 inn14 inn15 outn vdd33 vss velsel_array

* Estimated wire loads of the long lines for a 380 um row, scaled from the extracted velsel macro:
* vbn carries 0.44 fF/um there (99.5 fF over 226 um); an end line 8.6 fF from its delay cell to the
* near array, plus about 30 um across the bands to the far array at 0.29 fF/um
xcvbn vbn vss cparasitic c=167f
xcend0 end0 vss cparasitic c=18f
xcend1 end1 vss cparasitic c=18f
xcend2 end2 vss cparasitic c=18f
xcend3 end3 vss cparasitic c=18f
xcend4 end4 vss cparasitic c=18f
xcend5 end5 vss cparasitic c=18f
xcend6 end6 vss cparasitic c=18f
xcend7 end7 vss cparasitic c=18f
xcend8 end8 vss cparasitic c=18f
xcend9 end9 vss cparasitic c=18f
xcend10 end10 vss cparasitic c=18f
xcend11 end11 vss cparasitic c=18f
xcend12 end12 vss cparasitic c=18f
xcend13 end13 vss cparasitic c=18f
xcend14 end14 vss cparasitic c=18f
xcend15 end15 vss cparasitic c=18f

.ends velsel16d
