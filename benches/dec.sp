* Shifters and decoder through all eight codes

* Supply both domains
vsup vdd33 0 {vdd}
vlow vdd12 0 {vdd12}
vdrv vdd12drv 0 {vdd12}
vgnd vss 0 0

* Step the address through codes 0 to 7 and back to 0, 50 ns each
vp0 p0 0 pulse(0 {vdd12} 50n 0.2n 0.2n 49.8n 100n)
vp1 p1 0 pulse(0 {vdd12} 100n 0.2n 0.2n 99.8n 200n)
vp2 p2 0 pulse(0 {vdd12} 200n 0.2n 0.2n 199.8n 400n)
xbuf0 pin0 p0 vdd12drv vss sg13g2_buf_1
xbuf1 pin1 p1 vdd12drv vss sg13g2_buf_1
xbuf2 pin2 p2 vdd12drv vss sg13g2_buf_1

* Shift and decode
xls0 pin0 s0 s0b vdd12 vdd33 vss velsel_ls
xls1 pin1 s1 s1b vdd12 vdd33 vss velsel_ls
xls2 pin2 s2 s2b vdd12 vdd33 vss velsel_ls
xdec s0 s1 s2 en0 en1 en2 en3 en4 en5 en6 en7 vdd33 vss velsel_dec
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

* Power up a second copy with vdd12 and the address pins held at 0 V
vsuppu vdd33pu 0 pwl(0 0 10u {vdd})
xlspu0 vss ps0 ps0b vss vdd33pu vss velsel_ls
xlspu1 vss ps1 ps1b vss vdd33pu vss velsel_ls
xlspu2 vss ps2 ps2b vss vdd33pu vss velsel_ls
xdecpu ps0 ps1 ps2 pen0 pen1 pen2 pen3 pen4 pen5 pen6 pen7 vdd33pu vss velsel_dec
irefpu vdd33pu ibiaspu 2u
xbiaspu ibiaspu vbnpu vdd33pu vss velsel_bias
xbbmpu0 pen0 vbnpu pend0 vdd33pu vss velsel_bbm
xbbmpu1 pen1 vbnpu pend1 vdd33pu vss velsel_bbm
xbbmpu2 pen2 vbnpu pend2 vdd33pu vss velsel_bbm
xbbmpu3 pen3 vbnpu pend3 vdd33pu vss velsel_bbm
xbbmpu4 pen4 vbnpu pend4 vdd33pu vss velsel_bbm
xbbmpu5 pen5 vbnpu pend5 vdd33pu vss velsel_bbm
xbbmpu6 pen6 vbnpu pend6 vdd33pu vss velsel_bbm
xbbmpu7 pen7 vbnpu pend7 vdd33pu vss velsel_bbm

.save v(pin0) v(en0) v(en1) v(en2) v(en3) v(en4) v(en5) v(en6) v(en7) v(pen0) v(pen1) v(pen2) v(pen3) v(pen4) v(pen5) v(pen6) v(pen7) v(s0) v(s1) v(s2) v(ps0) v(ps1) v(ps2)
.csparam half={vdd/2}
.csparam half12={vdd12/2}

.control
tran 0.02n 460n
echo dec: address sequence done, checking codes

* Count the codes whose enables are not one-hot, 5 ns before each step ends
let errors = 0
let step = 0
while step < 9
  let sample = step*50n + 45n
  let code = step - 8*floor(step/8)
  let wrong = 0
  let k = 0
  foreach name en0 en1 en2 en3 en4 en5 en6 en7
    meas tran level find v($name) at=$&sample > /dev/null
    let high = level gt half
    let want = k eq code
    if high ne want
      let wrong = 1
    end
    let k = k + 1
  end
  let errors = errors + wrong
  let step = step + 1
end

* Take the worst delay from each pin edge to the last crossing of the old and new enables
let tpd = 0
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
  let step = step + 1
end
let tpd_ns = tpd*1e9

tran 2n 12u
echo dec: power-up done, counting enables

* Count the enables high after the ramp
let pu_enabled = 0
foreach name pen0 pen1 pen2 pen3 pen4 pen5 pen6 pen7
  meas tran level find v($name) at=11.9u > /dev/null
  if level gt half
    let pu_enabled = pu_enabled + 1
  end
end

echo "errors = $&errors"
echo "tpd_ns = $&tpd_ns"
echo "pu_enabled = $&pu_enabled"
.endc

.end
