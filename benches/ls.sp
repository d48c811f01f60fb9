* Level shifter into the decoder

* Supply both domains
vsup vdd33 0 {vdd}
vlow vdd12 0 {vdd12}
vdrv vdd12drv 0 {vdd12}
vgnd vss 0 0

* Drive the bit from a kit buffer
vpin inp 0 pulse(0 {vdd12} 10n 0.2n 0.2n 40n 80n)
x1 in_ls inp vdd12drv vss sg13g2_buf_1

* Shift it into the decoder, the other bits held low
xls in_ls out outb vdd12 vdd33 vss velsel_ls
xls1 vss a1 a1b vdd12 vdd33 vss velsel_ls
xls2 vss a2 a2b vdd12 vdd33 vss velsel_ls
xdec out a1 a2 vdd33 en0 en1 en2 en3 en4 en5 en6 en7 vdd33 vss velsel_dec
.include spice/velsel_dec.spice

.save v(in_ls) v(out) v(outb)
.csparam half={vdd/2}
.csparam half12={vdd12/2}

.control
tran 0.01n 170n
echo ls: transient done

* Measure the second pulse, after the start-up state has gone
meas tran rise trig v(in_ls) val=$&half12 rise=2 targ v(out) val=$&half rise=2 > /dev/null
meas tran fall trig v(in_ls) val=$&half12 fall=2 targ v(out) val=$&half fall=2 > /dev/null
meas tran high find v(out) at=129n > /dev/null
meas tran low find v(out) at=169n > /dev/null
let tpd_rise_ns = rise*1e9
let tpd_fall_ns = fall*1e9

echo "tpd_rise_ns = $&tpd_rise_ns"
echo "tpd_fall_ns = $&tpd_fall_ns"
echo "out_high_v = $&high"
echo "out_low_v = $&low"
.endc

.end
