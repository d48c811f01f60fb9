* Velsel address decoder

.subckt velsel_dec a0 a1 a2 en en0 en1 en2 en3 en4 en5 en6 en7 vdd33 vss

* Derive both polarities from the shifter's out alone. Any state the shifters
* hold, even with vdd12 still absent, then decodes to exactly one enable.
xbar0 a0 a0b vdd33 vss velsel_inv
xmid0 a0 a0m vdd33 vss velsel_inv
xtrue0 a0m a0t vdd33 vss velsel_inv
xbar1 a1 a1b vdd33 vss velsel_inv
xmid1 a1 a1m vdd33 vss velsel_inv
xtrue1 a1m a1t vdd33 vss velsel_inv
xbar2 a2 a2b vdd33 vss velsel_inv
xmid2 a2 a2m vdd33 vss velsel_inv
xtrue2 a2m a2t vdd33 vss velsel_inv

* Complement the enable for the channel gates
xbaren en enb vdd33 vss velsel_inv

* Decode one code per channel, gated by the enable
xnand0 a2b a1b a0b en0b vdd33 vss velsel_nand3
xen0 en0b enb en0 vdd33 vss velsel_nor2
xnand1 a2b a1b a0t en1b vdd33 vss velsel_nand3
xen1 en1b enb en1 vdd33 vss velsel_nor2
xnand2 a2b a1t a0b en2b vdd33 vss velsel_nand3
xen2 en2b enb en2 vdd33 vss velsel_nor2
xnand3 a2b a1t a0t en3b vdd33 vss velsel_nand3
xen3 en3b enb en3 vdd33 vss velsel_nor2
xnand4 a2t a1b a0b en4b vdd33 vss velsel_nand3
xen4 en4b enb en4 vdd33 vss velsel_nor2
xnand5 a2t a1b a0t en5b vdd33 vss velsel_nand3
xen5 en5b enb en5 vdd33 vss velsel_nor2
xnand6 a2t a1t a0b en6b vdd33 vss velsel_nand3
xen6 en6b enb en6 vdd33 vss velsel_nor2
xnand7 a2t a1t a0t en7b vdd33 vss velsel_nand3
xen7 en7b enb en7 vdd33 vss velsel_nor2

.ends velsel_dec
