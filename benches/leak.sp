Velsel output leakage
.include rig.spice

* Supply the IP and the address logic
vdd33 vdd33 0 {vdd}
vdd12 vdd12 0 {vdd12}
vlogic logic 0 {vdd12}

* Hold code 2, enabled
vad0 ad0 0 0
vad1 ad1 0 {vdd12}
vad2 ad2 0 0
vaden aden 0 {vdd12}

* Hold every input and the output at 3.1 V
vsrc0 src0 0 3.1
vsrc1 src1 0 3.1
vsrc2 src2 0 3.1
vsrc3 src3 0 3.1
vsrc4 src4 0 3.1
vsrc5 src5 0 3.1
vsrc6 src6 0 3.1
vsrc7 src7 0 3.1
vout hold 0 3.1
vmeter hold out 0

.save i(vmeter)
.control
tran 2n 2u
meas tran iout avg i(vmeter) from=1.5u to=2u
let leak_na = abs(iout) * 1e9
print leak_na

* Move the open channels' inputs to 0.2 V. With out held at the selected input's level the
* selected switch carries no current, so the meter reads what the open channels and the bus
* push into out. In use that current flows through the selected source and the load in
* parallel, and Ron is taken at its 150 Ohm limit, so the error is an upper bound.
alter vsrc0 dc = 0.2
alter vsrc1 dc = 0.2
alter vsrc3 dc = 0.2
alter vsrc4 dc = 0.2
alter vsrc5 dc = 0.2
alter vsrc6 dc = 0.2
alter vsrc7 dc = 0.2
tran 2n 1u
meas tran iout avg i(vmeter) from=0.5u to=1u
let error_mv = abs(iout) / (1 / (1000 + 150) + 1 / 10000) * 1e3
echo leak: code 2 and out at 3.1 V and the others at 0.2 V
print error_mv

* Swap the ends
alter vsrc0 dc = 3.1
alter vsrc1 dc = 3.1
alter vsrc2 dc = 0.2
alter vsrc3 dc = 3.1
alter vsrc4 dc = 3.1
alter vsrc5 dc = 3.1
alter vsrc6 dc = 3.1
alter vsrc7 dc = 3.1
alter vout dc = 0.2
tran 2n 1u
meas tran iout avg i(vmeter) from=0.5u to=1u
let error_mv = abs(iout) / (1 / (1000 + 150) + 1 / 10000) * 1e3
echo leak: code 2 and out at 0.2 V and the others at 3.1 V
print error_mv

* Disable, with the inputs at 3.1 V and out at 0.2 V
alter vaden dc = 0
alter vsrc2 dc = 3.1
tran 2n 1u
meas tran iout avg i(vmeter) from=0.5u to=1u
let off_leak_na = abs(iout) * 1e9
echo leak: en low with the inputs at 3.1 V and out at 0.2 V
print off_leak_na

* Swap the ends
alter vsrc0 dc = 0.2
alter vsrc1 dc = 0.2
alter vsrc2 dc = 0.2
alter vsrc3 dc = 0.2
alter vsrc4 dc = 0.2
alter vsrc5 dc = 0.2
alter vsrc6 dc = 0.2
alter vsrc7 dc = 0.2
alter vout dc = 3.1
tran 2n 1u
meas tran iout avg i(vmeter) from=0.5u to=1u
let off_leak_na = abs(iout) * 1e9
echo leak: en low with the inputs at 0.2 V and out at 3.1 V
print off_leak_na
.endc
.end
