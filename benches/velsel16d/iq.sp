Velsel16d quiescent current
.include rig.spice

* Supply the IP and the address logic
vdd33 vdd33 0 {vdd}
vdd12 vdd12 0 {vdd12}
vlogic logic 0 {vdd12}

* Hold code 5, enabled
vad0 ad0 0 {vdd12}
vad1 ad1 0 0
vad2 ad2 0 {vdd12}
vad3 ad3 0 0
vaden aden 0 {vdd12}

vsrcp0 srcp0 0 0.20
vsrcp1 srcp1 0 0.38
vsrcp2 srcp2 0 0.56
vsrcp3 srcp3 0 0.74
vsrcp4 srcp4 0 0.92
vsrcp5 srcp5 0 1.10
vsrcp6 srcp6 0 1.28
vsrcp7 srcp7 0 1.46
vsrcp8 srcp8 0 1.64
vsrcp9 srcp9 0 1.82
vsrcp10 srcp10 0 2.00
vsrcp11 srcp11 0 2.18
vsrcp12 srcp12 0 2.36
vsrcp13 srcp13 0 2.54
vsrcp14 srcp14 0 2.72
vsrcp15 srcp15 0 2.90
vsrcn0 srcn0 0 3.10
vsrcn1 srcn1 0 2.92
vsrcn2 srcn2 0 2.74
vsrcn3 srcn3 0 2.56
vsrcn4 srcn4 0 2.38
vsrcn5 srcn5 0 2.20
vsrcn6 srcn6 0 2.02
vsrcn7 srcn7 0 1.84
vsrcn8 srcn8 0 1.66
vsrcn9 srcn9 0 1.48
vsrcn10 srcn10 0 1.30
vsrcn11 srcn11 0 1.12
vsrcn12 srcn12 0 0.94
vsrcn13 srcn13 0 0.76
vsrcn14 srcn14 0 0.58
vsrcn15 srcn15 0 0.40

* Average both supplies once settled; the reference comes from vdd33
.save i(vdd33) i(vdd12)
.control
tran 2n 3u
meas tran i33 avg i(vdd33) from=2u to=3u
meas tran i12 avg i(vdd12) from=2u to=3u
let iq33_ua = -i33 * 1e6
let iq12_ua = -i12 * 1e6
let iq_ua = -(i33 + i12) * 1e6
echo iq: code 5
print iq33_ua iq12_ua iq_ua

* Hold code 0, whose outp switch passes 0.2 V with its well held above the input
alter vad0 dc = 0
alter vad2 dc = 0
tran 2n 3u
meas tran i33 avg i(vdd33) from=2u to=3u
meas tran i12 avg i(vdd12) from=2u to=3u
let iq33_ua = -i33 * 1e6
let iq12_ua = -i12 * 1e6
let iq_ua = -(i33 + i12) * 1e6
echo iq: code 0
print iq33_ua iq12_ua iq_ua
.endc
.end
