Velsel quiescent current
.include rig.spice

* Supply the IP and the address logic
vdd33 vdd33 0 {vdd}
vdd12 vdd12 0 {vdd12}
vlogic logic 0 {vdd12}

* Hold code 5, enabled
vad0 ad0 0 {vdd12}
vad1 ad1 0 0
vad2 ad2 0 {vdd12}
vaden aden 0 {vdd12}

vsrc0 src0 0 0.2
vsrc1 src1 0 0.6
vsrc2 src2 0 1.0
vsrc3 src3 0 1.4
vsrc4 src4 0 1.8
vsrc5 src5 0 2.2
vsrc6 src6 0 2.6
vsrc7 src7 0 3.0

rload out 0 10k
cload out 0 5p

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

* Hold code 0, whose switch passes 0.2 V with its well held above the input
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
