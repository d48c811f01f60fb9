* Velsel16d address decoder: 4 to 16, predecoded in pairs, gated by the enable

.subckt velsel16d_dec a0 a1 a2 a3 en en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 vdd33 vss

* Derive both polarities from the shifter's out alone, as in velsel's decoder: any state the
* shifters hold, even with vdd12 still absent, then decodes to exactly one channel.
xbar0 a0 a0b vdd33 vss velsel_inv
xmid0 a0 a0m vdd33 vss velsel_inv
xtrue0 a0m a0t vdd33 vss velsel_inv
xbar1 a1 a1b vdd33 vss velsel_inv
xmid1 a1 a1m vdd33 vss velsel_inv
xtrue1 a1m a1t vdd33 vss velsel_inv
xbar2 a2 a2b vdd33 vss velsel_inv
xmid2 a2 a2m vdd33 vss velsel_inv
xtrue2 a2m a2t vdd33 vss velsel_inv
xbar3 a3 a3b vdd33 vss velsel_inv
xmid3 a3 a3m vdd33 vss velsel_inv
xtrue3 a3m a3t vdd33 vss velsel_inv

* Buffer the enable onto its rail: the enable shifter sees one inverter, as in velsel
xbaren en enb vdd33 vss velsel_inv
xrailen enb enr vdd33 vss velsel_inv

* Predecode a1 a0 into pl0 to pl3 and a3 a2 into ph0 to ph3. Each line is a nor2 of the polarities
* opposite to its code's bits (pl1 takes a1t and a0b), so it is high only when both bits match.
xpl0 a1t a0t pl0 vdd33 vss velsel_nor2
xpl1 a1t a0b pl1 vdd33 vss velsel_nor2
xpl2 a1b a0t pl2 vdd33 vss velsel_nor2
xpl3 a1b a0b pl3 vdd33 vss velsel_nor2
xph0 a3t a2t ph0 vdd33 vss velsel_nor2
xph1 a3t a2b ph1 vdd33 vss velsel_nor2
xph2 a3b a2t ph2 vdd33 vss velsel_nor2
xph3 a3b a2b ph3 vdd33 vss velsel_nor2

* Estimated wire load of each rail that runs the 380 um row: 0.29 fF/um, the address rails'
* figure in the extracted velsel macro (66 fF over its 226 um row)
xcpl0 pl0 vss cparasitic c=110f
xcpl1 pl1 vss cparasitic c=110f
xcpl2 pl2 vss cparasitic c=110f
xcpl3 pl3 vss cparasitic c=110f
xcph0 ph0 vss cparasitic c=110f
xcph1 ph1 vss cparasitic c=110f
xcph2 ph2 vss cparasitic c=110f
xcph3 ph3 vss cparasitic c=110f
xcenr enr vss cparasitic c=110f

* One gate per channel takes both predecoded lines and the enable, then drives its delay cell
xnand0 ph0 pl0 enr en0b vdd33 vss velsel_nand3
xout0 en0b en0 vdd33 vss velsel_inv
xnand1 ph0 pl1 enr en1b vdd33 vss velsel_nand3
xout1 en1b en1 vdd33 vss velsel_inv
xnand2 ph0 pl2 enr en2b vdd33 vss velsel_nand3
xout2 en2b en2 vdd33 vss velsel_inv
xnand3 ph0 pl3 enr en3b vdd33 vss velsel_nand3
xout3 en3b en3 vdd33 vss velsel_inv
xnand4 ph1 pl0 enr en4b vdd33 vss velsel_nand3
xout4 en4b en4 vdd33 vss velsel_inv
xnand5 ph1 pl1 enr en5b vdd33 vss velsel_nand3
xout5 en5b en5 vdd33 vss velsel_inv
xnand6 ph1 pl2 enr en6b vdd33 vss velsel_nand3
xout6 en6b en6 vdd33 vss velsel_inv
xnand7 ph1 pl3 enr en7b vdd33 vss velsel_nand3
xout7 en7b en7 vdd33 vss velsel_inv
xnand8 ph2 pl0 enr en8b vdd33 vss velsel_nand3
xout8 en8b en8 vdd33 vss velsel_inv
xnand9 ph2 pl1 enr en9b vdd33 vss velsel_nand3
xout9 en9b en9 vdd33 vss velsel_inv
xnand10 ph2 pl2 enr en10b vdd33 vss velsel_nand3
xout10 en10b en10 vdd33 vss velsel_inv
xnand11 ph2 pl3 enr en11b vdd33 vss velsel_nand3
xout11 en11b en11 vdd33 vss velsel_inv
xnand12 ph3 pl0 enr en12b vdd33 vss velsel_nand3
xout12 en12b en12 vdd33 vss velsel_inv
xnand13 ph3 pl1 enr en13b vdd33 vss velsel_nand3
xout13 en13b en13 vdd33 vss velsel_inv
xnand14 ph3 pl2 enr en14b vdd33 vss velsel_nand3
xout14 en14b en14 vdd33 vss velsel_inv
xnand15 ph3 pl3 enr en15b vdd33 vss velsel_nand3
xout15 en15b en15 vdd33 vss velsel_inv

.ends velsel16d_dec
