Velsel pin capacitances
.include rig.spice

* Supply the IP and the address logic
vdd33 vdd33 0 {vdd}
vdd12 vdd12 0 {vdd12}
vlogic logic 0 {vdd12}

* Select channel 2, enabled
vad0 ad0 0 0
vad1 ad1 0 {vdd12}
vad2 ad2 0 0
vaden aden 0 {vdd12}

* Hold every input at mid-rail through its 1 kOhm source, and out at mid-rail from a stiff source
vsrc0 src0 0 1.65 ac 0
vsrc1 src1 0 1.65
vsrc2 src2 0 1.65
vsrc3 src3 0 1.65
vsrc4 src4 0 1.65
vsrc5 src5 0 1.65
vsrc6 src6 0 1.65
vsrc7 src7 0 1.65
vout out 0 1.65 ac 0

* Each figure is the imaginary part of the admittance at 1 MHz, taken at the pin itself
.control
* Off input: in0 driven through its source, channel 2 selected
alter vsrc0 ac = 1
ac lin 1 1meg 1meg
let y = -i(vsrc0) / v(in0)
let c_in_off_pf = imag(y) / 6.283185307e6 * 1e12
print c_in_off_pf
alter vsrc0 ac = 0

* Out with one channel on: in2 left floating, so its side of the switch counts too
alter rs2 = 1e12
alter vout ac = 1
ac lin 1 1meg 1meg
let c_out_on_pf = imag(-i(vout)) / 6.283185307e6 * 1e12
print c_out_on_pf
alter rs2 = 1k

* Out with every channel off: en low
alter vaden dc = 0
ac lin 1 1meg 1meg
let c_out_off_pf = imag(-i(vout)) / 6.283185307e6 * 1e12
print c_out_off_pf
.endc
.end
