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
.tran 2n 2u
.meas tran iout avg i(vmeter) from=1.5u to=2u
.meas tran leak_na param='abs(iout) * 1e9'
.end
