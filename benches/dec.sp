* Shifters and decoder through all eight codes, enabled and disabled

* Supply both domains
vsup vdd33 0 pwl(0 {vdd} 1 {vdd})
vlow vdd12 0 pwl(0 {vdd12} 1 {vdd12})
vdrv vdd12drv 0 pwl(0 {vdd12} 1 {vdd12})
vgnd vss 0 0

* Step the address through codes 0 to 7 and back to 0, 50 ns each, with the enable high,
* then through 0 to 7 again with it low
vp0 p0 0 pwl(0 0 50n 0 50.2n {vdd12} 100n {vdd12} 100.2n 0 150n 0 150.2n {vdd12} 200n {vdd12} 200.2n 0
+ 250n 0 250.2n {vdd12} 300n {vdd12} 300.2n 0 350n 0 350.2n {vdd12} 400n {vdd12} 400.2n 0
+ 500n 0 500.2n {vdd12} 550n {vdd12} 550.2n 0 600n 0 600.2n {vdd12} 650n {vdd12} 650.2n 0
+ 700n 0 700.2n {vdd12} 750n {vdd12} 750.2n 0 800n 0 800.2n {vdd12})
vp1 p1 0 pwl(0 0 100n 0 100.2n {vdd12} 200n {vdd12} 200.2n 0 300n 0 300.2n {vdd12} 400n {vdd12} 400.2n 0
+ 550n 0 550.2n {vdd12} 650n {vdd12} 650.2n 0 750n 0 750.2n {vdd12})
vp2 p2 0 pwl(0 0 200n 0 200.2n {vdd12} 400n {vdd12} 400.2n 0 650n 0 650.2n {vdd12})

* Drop the enable with code 0 held, raise it with code 7 held and drop it again
vpen pen 0 pwl(0 {vdd12} 450n {vdd12} 450.2n 0 850n 0 850.2n {vdd12} 900n {vdd12} 900.2n 0)

xbuf0 pin0 p0 vdd12drv vss sg13g2_buf_1
xbuf1 pin1 p1 vdd12drv vss sg13g2_buf_1
xbuf2 pin2 p2 vdd12drv vss sg13g2_buf_1
xbufen pinen pen vdd12drv vss sg13g2_buf_1

* Shift and decode
xls0 pin0 s0 s0b vdd12 vdd33 vss velsel_ls
xls1 pin1 s1 s1b vdd12 vdd33 vss velsel_ls
xls2 pin2 s2 s2b vdd12 vdd33 vss velsel_ls
xlsen pinen sen senb vdd12 vdd33 vss velsel_lsen
xdec s0 s1 s2 sen en0 en1 en2 en3 en4 en5 en6 en7 vdd33 vss velsel_dec
.include spice/velsel_dec.spice

* Load each enable with its delay cell
iref vdd33 ibias 2u
xbias ibias vbn vdd33 vss velsel_bias
xbbm0 en0 vbn end0 vdd33 vss velsel_bbm
xbbm1 en1 vbn end1 vdd33 vss velsel_bbm
xbbm2 en2 vbn end2 vdd33 vss velsel_bbm
xbbm3 en3 vbn end3 vdd33 vss velsel_bbm
xbbm4 en4 vbn end4 vdd33 vss velsel_bbm
xbbm5 en5 vbn end5 vdd33 vss velsel_bbm
xbbm6 en6 vbn end6 vdd33 vss velsel_bbm
xbbm7 en7 vbn end7 vdd33 vss velsel_bbm

.save v(vdd33) v(pin0) v(pinen) v(s0) v(s1) v(s2) v(sen) v(en0) v(en1) v(en2) v(en3) v(en4) v(en5) v(en6) v(en7)
.csparam supply={vdd}
.csparam half={vdd/2}
.csparam half12={vdd12/2}

.control
tran 0.1n 960n
echo dec: address sequence done

* Count the steps whose enables are wrong, 5 ns before each step ends: while enabled the code's
* enable alone is high, while disabled none is
let errors = 0
let disabled_errors = 0
let step = 0
while step < 19
  let sample = step*50n + 45n
  let enabled = (step lt 9) + (step eq 17)
  let code = step - 8*floor(step/8)
  if step gt 8
    let code = step - 9
  end
  if step gt 16
    let code = 7
  end
  let wrong = 0
  let k = 0
  foreach name en0 en1 en2 en3 en4 en5 en6 en7
    meas tran level find v($name) at=$&sample > /dev/null
    if (level gt half) ne ((k eq code)*enabled)
      let wrong = 1
    end
    let k = k + 1
  end
  let errors = errors + wrong*enabled
  let disabled_errors = disabled_errors + wrong*(1 - enabled)
  let step = step + 1
end
echo "errors = $&errors"
echo "disabled_errors = $&disabled_errors"

* Time each step from the pin edge to the settled old and new enables,
* and how long the old enable outlasts the new one
let tpd = 0
let open = 0
let overlap = -1
let step = 1
while step < 9
  let edge = step*50n
  let stop = edge + 45n
  let new = step - 8*floor(step/8)
  let old = step - 1
  meas tran tpin when v(pin0)=$&half12 cross=last from=$&edge to=$&stop > /dev/null
  meas tran trise when v(en$&new)=$&half cross=last from=$&edge to=$&stop > /dev/null
  meas tran tfall when v(en$&old)=$&half cross=last from=$&edge to=$&stop > /dev/null
  let tpd = max(tpd, max(trise - tpin, tfall - tpin))
  let open = max(open, tfall - tpin)
  let overlap = max(overlap, tfall - trise)
  let step = step + 1
end
let tpd_ns = tpd*1e9
let open_ns = open*1e9
let overlap_ns = overlap*1e9
echo "tpd_ns = $&tpd_ns"
echo "open_ns = $&open_ns"
echo "overlap_ns = $&overlap_ns"

* Time the enable pin's edges to the addressed enable: dropped with code 0 and with code 7, raised with code 7
meas tran toff0_pin when v(pinen)=$&half12 fall=1 from=440n to=495n > /dev/null
meas tran toff0_en when v(en0)=$&half fall=1 from=440n to=495n > /dev/null
meas tran ton7_pin when v(pinen)=$&half12 rise=1 from=840n to=895n > /dev/null
meas tran ton7_en when v(en7)=$&half rise=1 from=840n to=895n > /dev/null
meas tran toff7_pin when v(pinen)=$&half12 fall=1 from=890n to=945n > /dev/null
meas tran toff7_en when v(en7)=$&half fall=1 from=890n to=945n > /dev/null
let en_off_ns = max(toff0_en - toff0_pin, toff7_en - toff7_pin)*1e9
let en_on_ns = (ton7_en - ton7_pin)*1e9
echo "en_off_ns = $&en_off_ns"
echo "en_on_ns = $&en_on_ns"

* Ramp vdd33 over 10 us with vdd12, the address and the enable pins held at 0 V
alter @vsup[pwl] = [ 0 0 10u $&supply 1 $&supply ]
alter @vlow[pwl] = [ 0 0 1 0 ]
alter @vdrv[pwl] = [ 0 0 1 0 ]
alter @vp0[pwl] = [ 0 0 1 0 ]
alter @vp1[pwl] = [ 0 0 1 0 ]
alter @vp2[pwl] = [ 0 0 1 0 ]
alter @vpen[pwl] = [ 0 0 1 0 ]
tran 10n 12u
echo dec: power-up done

* Count the enables left high
let pu_enabled = 0
foreach name en0 en1 en2 en3 en4 en5 en6 en7
  meas tran level find v($name) at=11.9u > /dev/null
  if level gt half
    let pu_enabled = pu_enabled + 1
  end
end
echo "pu_enabled = $&pu_enabled"

* Read the code the shifters came up in
meas tran bit0 find v(s0) at=11.9u > /dev/null
meas tran bit1 find v(s1) at=11.9u > /dev/null
meas tran bit2 find v(s2) at=11.9u > /dev/null
let pu_code = (bit0 gt half) + 2*(bit1 gt half) + 4*(bit2 gt half)
echo "pu_code = $&pu_code"
.endc

.end
