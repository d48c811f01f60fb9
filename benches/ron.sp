Velsel on-resistance
.include rig.spice

* Supply the IP and the address logic
vdd33 vdd33 0 {vdd}
vdd12 vdd12 0 {vdd12}
vlogic logic 0 {vdd12}

* Decode a code voltage into the address bits
vcode code 0 0
bad0 ad0 0 v = {vdd12} * (floor(v(code) + 0.1) - 2 * floor((v(code) + 0.1) / 2))
bad1 ad1 0 v = {vdd12} * (floor((v(code) + 0.1) / 2) - 2 * floor((v(code) + 0.1) / 4))
bad2 ad2 0 v = {vdd12} * floor((v(code) + 0.1) / 4)
vaden aden 0 {vdd12}

* Sweep every input together, so only the selected switch carries current
vsweep sweep 0 0.2
rs0a sweep src0 1m
rs1a sweep src1 1m
rs2a sweep src2 1m
rs3a sweep src3 1m
rs4a sweep src4 1m
rs5a sweep src5 1m
rs6a sweep src6 1m
rs7a sweep src7 1m

rload out 0 10k
cload out 0 5p

.control
set wr_singlescale
set appendwrite
let step = 0
while step < 8
  alter vcode dc = step
  dc vsweep 0.15 3.5 0.025
  wrdata ron.dat v(code) v(sweep) v(in0) v(in1) v(in2) v(in3) v(in4) v(in5) v(in6) v(in7) v(out)
  let step = step + 1
end
.endc
.end
