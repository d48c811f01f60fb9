Velsel16d bus leakage
.include rig.spice

* Supply the IP and the address logic
vdd33 vdd33 0 {vdd}
vdd12 vdd12 0 {vdd12}
vlogic logic 0 {vdd12}

* Hold code 2, enabled
vad0 ad0 0 0
vad1 ad1 0 {vdd12}
vad2 ad2 0 0
vad3 ad3 0 0
vaden aden 0 {vdd12}

* Hold every input and both buses at 3.1 V, each bus through its own meter
vsrcp0 srcp0 0 3.1
vsrcp1 srcp1 0 3.1
vsrcp2 srcp2 0 3.1
vsrcp3 srcp3 0 3.1
vsrcp4 srcp4 0 3.1
vsrcp5 srcp5 0 3.1
vsrcp6 srcp6 0 3.1
vsrcp7 srcp7 0 3.1
vsrcp8 srcp8 0 3.1
vsrcp9 srcp9 0 3.1
vsrcp10 srcp10 0 3.1
vsrcp11 srcp11 0 3.1
vsrcp12 srcp12 0 3.1
vsrcp13 srcp13 0 3.1
vsrcp14 srcp14 0 3.1
vsrcp15 srcp15 0 3.1
vsrcn0 srcn0 0 3.1
vsrcn1 srcn1 0 3.1
vsrcn2 srcn2 0 3.1
vsrcn3 srcn3 0 3.1
vsrcn4 srcn4 0 3.1
vsrcn5 srcn5 0 3.1
vsrcn6 srcn6 0 3.1
vsrcn7 srcn7 0 3.1
vsrcn8 srcn8 0 3.1
vsrcn9 srcn9 0 3.1
vsrcn10 srcn10 0 3.1
vsrcn11 srcn11 0 3.1
vsrcn12 srcn12 0 3.1
vsrcn13 srcn13 0 3.1
vsrcn14 srcn14 0 3.1
vsrcn15 srcn15 0 3.1
vhold hold 0 3.1
vmeterp hold outp 0
vmetern hold outn 0

* Lift the rig's loads, so that each meter reads its bus alone
.control
alter rloadp = 1e15
alter rloadn = 1e15
tran 2n 2u
meas tran ioutp avg i(vmeterp) from=1.5u to=2u
meas tran ioutn avg i(vmetern) from=1.5u to=2u
let leak_na = abs(ioutp) * 1e9
echo leak: outp
print leak_na
let leak_na = abs(ioutn) * 1e9
echo leak: outn
print leak_na
.endc
.end
