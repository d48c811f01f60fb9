Velsel16d decoder through all sixteen codes, enabled and disabled

* Supply
vsup vdd33 0 {vdd}
vgnd vss 0 0

* Step the shifted address by 10 ns: code 15, then 0 to 15 with the enable high, so that every bit
* rises and falls once enabled. The enable falls with code 15 held, the address runs 0 to 15 again,
* and the enable rises with code 15 held.
vs0 s0 0 pwl(0 {vdd} 10n {vdd} 10.5n 0 20n 0 20.5n {vdd} 30n {vdd} 30.5n 0 40n 0 40.5n {vdd}
+ 50n {vdd} 50.5n 0 60n 0 60.5n {vdd} 70n {vdd} 70.5n 0 80n 0 80.5n {vdd} 90n {vdd} 90.5n 0
+ 100n 0 100.5n {vdd} 110n {vdd} 110.5n 0 120n 0 120.5n {vdd} 130n {vdd} 130.5n 0
+ 140n 0 140.5n {vdd} 150n {vdd} 150.5n 0 160n 0 160.5n {vdd} 180n {vdd} 180.5n 0
+ 190n 0 190.5n {vdd} 200n {vdd} 200.5n 0 210n 0 210.5n {vdd} 220n {vdd} 220.5n 0
+ 230n 0 230.5n {vdd} 240n {vdd} 240.5n 0 250n 0 250.5n {vdd} 260n {vdd} 260.5n 0
+ 270n 0 270.5n {vdd} 280n {vdd} 280.5n 0 290n 0 290.5n {vdd} 300n {vdd} 300.5n 0
+ 310n 0 310.5n {vdd} 320n {vdd} 320.5n 0 330n 0 330.5n {vdd})
vs1 s1 0 pwl(0 {vdd} 10n {vdd} 10.5n 0 30n 0 30.5n {vdd} 50n {vdd} 50.5n 0 70n 0 70.5n {vdd}
+ 90n {vdd} 90.5n 0 110n 0 110.5n {vdd} 130n {vdd} 130.5n 0 150n 0 150.5n {vdd} 180n {vdd} 180.5n 0
+ 200n 0 200.5n {vdd} 220n {vdd} 220.5n 0 240n 0 240.5n {vdd} 260n {vdd} 260.5n 0
+ 280n 0 280.5n {vdd} 300n {vdd} 300.5n 0 320n 0 320.5n {vdd})
vs2 s2 0 pwl(0 {vdd} 10n {vdd} 10.5n 0 50n 0 50.5n {vdd} 90n {vdd} 90.5n 0 130n 0 130.5n {vdd}
+ 180n {vdd} 180.5n 0 220n 0 220.5n {vdd} 260n {vdd} 260.5n 0 300n 0 300.5n {vdd})
vs3 s3 0 pwl(0 {vdd} 10n {vdd} 10.5n 0 90n 0 90.5n {vdd} 180n {vdd} 180.5n 0 260n 0 260.5n {vdd})
vsen sen 0 pwl(0 {vdd} 170n {vdd} 170.5n 0 340n 0 340.5n {vdd})

* Decode
xdec s0 s1 s2 s3 sen en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 vdd33 vss velsel16d_dec
.include spice/velsel16d_dec.spice

* Load each output with its delay cell, biased as in the top level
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
xbbm8 en8 vbn end8 vdd33 vss velsel_bbm
xbbm9 en9 vbn end9 vdd33 vss velsel_bbm
xbbm10 en10 vbn end10 vdd33 vss velsel_bbm
xbbm11 en11 vbn end11 vdd33 vss velsel_bbm
xbbm12 en12 vbn end12 vdd33 vss velsel_bbm
xbbm13 en13 vbn end13 vdd33 vss velsel_bbm
xbbm14 en14 vbn end14 vdd33 vss velsel_bbm
xbbm15 en15 vbn end15 vdd33 vss velsel_bbm

.save v(s0) v(sen) v(en0) v(en1) v(en2) v(en3) v(en4) v(en5) v(en6) v(en7) v(en8) v(en9) v(en10) v(en11) v(en12) v(en13) v(en14) v(en15)
.csparam half={vdd/2}

.control
tran 0.5n 350n
echo dec16: address sequence done

* Count the wrong steps 1 ns before each step ends. With the enable high the code's output alone
* must be high, and with it low none may be.
let errors = 0
let step = 0
while step < 35
  let sample = step*10n + 9n
  let enabled = (step lt 17) + (step eq 34)
  let code = step - 1
  if step gt 17
    let code = step - 18
  end
  if (step eq 0) + (step eq 17) + (step eq 34)
    let code = 15
  end
  let wrong = 0
  let k = 0
  foreach name en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15
    let level = -100
    meas tran level find v($name) at=$&sample > /dev/null
    if level lt -10
      let wrong = 1
    end
    if (level gt half) ne ((k eq code)*enabled)
      let wrong = 1
    end
    let k = k + 1
  end
  if wrong
    echo dec16: step $&step with code $&code and enable $&enabled is wrong
  end
  let errors = errors + wrong
  let step = step + 1
end
echo "errors = $&errors"

* Time every enabled address step from s0, which changes at each one, to the settled new and old
* outputs, then the enable's fall and rise with code 15 held. A measure that finds no crossing
* leaves its sentinel, and the delay is then not printed.
let delay = 0
let missed = 0
let step = 1
while step < 17
  let edge = step*10n
  let stop = edge + 10n
  let new = step - 1
  let old = step - 2
  if step eq 1
    let old = 15
  end
  let tin = -1
  let trise = -1
  let tfall = -1
  meas tran tin when v(s0)=$&half cross=1 from=$&edge to=$&stop > /dev/null
  meas tran trise when v(en$&new)=$&half cross=last from=$&edge to=$&stop > /dev/null
  meas tran tfall when v(en$&old)=$&half cross=last from=$&edge to=$&stop > /dev/null
  let missed = missed + (tin lt 0) + (trise lt 0) + (tfall lt 0)
  let delay = max(delay, max(trise - tin, tfall - tin))
  let step = step + 1
end
let address_ns = delay*1e9
echo dec16: slowest address step $&address_ns ns
let ten_fall = -1
let tout_fall = -1
let ten_rise = -1
let tout_rise = -1
meas tran ten_fall when v(sen)=$&half fall=1 from=170n to=180n > /dev/null
meas tran tout_fall when v(en15)=$&half cross=last from=170n to=180n > /dev/null
meas tran ten_rise when v(sen)=$&half rise=1 from=340n to=350n > /dev/null
meas tran tout_rise when v(en15)=$&half cross=last from=340n to=350n > /dev/null
let missed = missed + (ten_fall lt 0) + (tout_fall lt 0) + (ten_rise lt 0) + (tout_rise lt 0)
let enable_ns = max(tout_fall - ten_fall, tout_rise - ten_rise)*1e9
echo dec16: slowest enable edge $&enable_ns ns
let delay = max(delay, max(tout_fall - ten_fall, tout_rise - ten_rise))
if missed gt 0
  echo dec16: $&missed edges without a crossing so no delay
else
  let delay_ns = delay*1e9
  echo "delay_ns = $&delay_ns"
end
.endc

.end
