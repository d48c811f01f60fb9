* Level shifter into the decoder

* Supply both domains
vsup vdd33 0 {vdd}
vlow vdd12 0 {vdd12}
vdrv vdd12drv 0 {vdd12}
vgnd vss 0 0

* Drive the address bit from a kit buffer
vpin inp 0 pulse(0 {vdd12} 10n 0.2n 0.2n 40n 80n)
x1 in_ls inp vdd12drv vss sg13g2_buf_1

* Shift one bit into the decoder, the other bits held low
xls in_ls out outb vdd12 vdd33 vss velsel_ls
xls1 vss a1 a1b vdd12 vdd33 vss velsel_ls
xls2 vss a2 a2b vdd12 vdd33 vss velsel_ls
xdec out a1 a2 en0 en1 en2 en3 en4 en5 en6 en7 vdd33 vss velsel_dec
.include spice/velsel_dec.spice

.save v(inp) v(in_ls) v(out) v(outb) v(en0) v(en1)
.tran 0.01n 170n

* Measure the second pulse, after the start-up state has gone
.meas tran tpd_rise trig v(in_ls) val={vdd12/2} rise=2 targ v(out) val={vdd/2} rise=2
.meas tran tpd_fall trig v(in_ls) val={vdd12/2} fall=2 targ v(out) val={vdd/2} fall=2
.meas tran tpd_rise_ns param='tpd_rise*1e9'
.meas tran tpd_fall_ns param='tpd_fall*1e9'
.meas tran out_high_v find v(out) at=129n
.meas tran out_low_v find v(out) at=169n
.end
