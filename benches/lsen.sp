* Enable shifter: held disabled until vdd12 first comes up, then switching as velsel_ls does

* Each cell is loaded by the decoder's enable inverter, velsel_inv, as sen is in the macro
vgnd vss 0 0

* Hold: vdd12 and the en pin's kit buffer unpowered, vdd33 ramped from 0 in 1 us and in 1 ms
voff off 0 0
vfast vddf 0 pwl(0 0 1u {vdd})
vslow vdds 0 pwl(0 0 1m {vdd})
xbf inf off off vss sg13g2_buf_1
xf inf outf outbf off vddf vss velsel_lsen
xif outf enbf vddf vss velsel_inv
xbs ins off off vss sg13g2_buf_1
xs ins outs outbs off vdds vss velsel_lsen
xis outs enbs vdds vss velsel_inv

* Release: vdd33 up in 1 us, then vdd12 ramped from 0 in 1 ms with the en pin high on it
vr33 vddr 0 pwl(0 0 1u {vdd})
vr12 vdd12r 0 pwl(0 0 50u 0 1.05m {vdd12})
xbr inr vdd12r vdd12r vss sg13g2_buf_1
xr inr outr outbr vdd12r vddr vss velsel_lsen
xir outr enbr vddr vss velsel_inv

* Switching: both supplies up, two pulses from the en pin's kit buffer
vsup vdd33 0 {vdd}
vlow vdd12 0 {vdd12}
vpin inp 0 pwl(0 0 10n 0 10.2n {vdd12} 50.2n {vdd12} 50.4n 0 90n 0 90.2n {vdd12} 130.2n {vdd12} 130.4n 0)
xb in inp vdd12 vss sg13g2_buf_1
xsw in out outb vdd12 vdd33 vss velsel_lsen
xinv out enb vdd33 vss velsel_inv

* Static current from vdd33 with vdd12 up, the enable held low and held high: each cell on its own
* source, and velsel_ls beside it for the part that the hold adds
vq0 vddq0 0 {vdd}
vq1 vddq1 0 {vdd}
vl0 vddl0 0 {vdd}
vl1 vddl1 0 {vdd}
xb0 inq0 vss vdd12 vss sg13g2_buf_1
xb1 inq1 vdd12 vdd12 vss sg13g2_buf_1
xq0 inq0 outq0 outbq0 vdd12 vddq0 vss velsel_lsen
xq1 inq1 outq1 outbq1 vdd12 vddq1 vss velsel_lsen
xl0 inq0 outl0 outbl0 vdd12 vddl0 vss velsel_ls
xl1 inq1 outl1 outbl1 vdd12 vddl1 vss velsel_ls
xiq0 outq0 enbq0 vdd33 vss velsel_inv
xiq1 outq1 enbq1 vdd33 vss velsel_inv
xil0 outl0 enbl0 vdd33 vss velsel_inv
xil1 outl1 enbl1 vdd33 vss velsel_inv

.save v(vddf) v(outf) v(vdds) v(outs) v(vdd12r) v(outr) v(in) v(out) i(vq0) i(vq1) i(vl0) i(vl1)
.csparam half={vdd/2}
.csparam half12={vdd12/2}

* The hold figures are printed once for each ramp, and every value printed under a name is judged
.control
* Switching, judged on the second pulse as in ls.sp, and the static currents at its end
tran 0.01n 170n 0 0.05n
echo lsen: switching done
meas tran rise trig v(in) val=$&half12 rise=2 targ v(out) val=$&half rise=2 > /dev/null
meas tran fall trig v(in) val=$&half12 fall=2 targ v(out) val=$&half fall=2 > /dev/null
meas tran high find v(out) at=129n > /dev/null
meas tran low find v(out) at=169n > /dev/null
meas tran iq0 find i(vq0) at=169n > /dev/null
meas tran iq1 find i(vq1) at=169n > /dev/null
meas tran il0 find i(vl0) at=169n > /dev/null
meas tran il1 find i(vl1) at=169n > /dev/null
let tpd_rise_ns = rise*1e9
let tpd_fall_ns = fall*1e9
let iq0_pa = -iq0*1e12
let iq1_pa = -iq1*1e12
let hold0_pa = (il0 - iq0)*1e12
let hold1_pa = (il1 - iq1)*1e12
echo "tpd_rise_ns = $&tpd_rise_ns"
echo "tpd_fall_ns = $&tpd_fall_ns"
echo "out_high_v = $&high"
echo "out_low_v = $&low"
echo "iq_pa = $&iq0_pa"
echo "iq_pa = $&iq1_pa"
echo "hold_iq_pa = $&hold0_pa"
echo "hold_iq_pa = $&hold1_pa"

* The 1 us ramp, then 2 us at the top. The ratio to vdd33 is taken from vdd33 = 0.3 V up, where the
* enable inverter's unity-gain input is 0.38 x vdd33 or more; below that it has little gain.
tran 1n 3u
echo lsen: fast ramp done
let rel = v(outf)/(v(vddf) + 1e-6) * (v(vddf) ge 0.3)
meas tran hmax max v(outf) > /dev/null
meas tran hrel max rel > /dev/null
meas tran hend find v(outf) at=3u > /dev/null
echo "hold_out_max_v = $&hmax"
echo "hold_out_rel = $&hrel"
echo "hold_out_end_v = $&hend"

* The 1 ms ramp, then 0.1 ms at the top, and the release
tran 100n 1.1m 0 1u
echo lsen: slow ramp done
let rel = v(outs)/(v(vdds) + 1e-6) * (v(vdds) ge 0.3)
meas tran hmax max v(outs) > /dev/null
meas tran hrel max rel > /dev/null
meas tran hend find v(outs) at=1.1m > /dev/null
echo "hold_out_max_v = $&hmax"
echo "hold_out_rel = $&hrel"
echo "hold_out_end_v = $&hend"

* vdd12 where out first passes half of vdd33, which needs the hold released and the input shifted;
* 100 V if out never gets there
let passed = v(vdd12r) + 100*(v(outr) lt $&half)
let release = vecmin(passed)
meas tran rend find v(outr) at=1.1m > /dev/null
echo "release_vdd12_v = $&release"
echo "release_out_v = $&rend"
.endc

.end
