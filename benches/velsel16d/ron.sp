Velsel16d on-resistance
.include rig.spice

* Supply the IP and the address logic
vdd33 vdd33 0 {vdd}
vdd12 vdd12 0 {vdd12}
vlogic logic 0 {vdd12}

* Decode a code voltage into the address bits
vcode code 0 0
bad0 ad0 0 v = {vdd12} * (floor(v(code) + 0.1) - 2 * floor((v(code) + 0.1) / 2))
bad1 ad1 0 v = {vdd12} * (floor((v(code) + 0.1) / 2) - 2 * floor((v(code) + 0.1) / 4))
bad2 ad2 0 v = {vdd12} * (floor((v(code) + 0.1) / 4) - 2 * floor((v(code) + 0.1) / 8))
bad3 ad3 0 v = {vdd12} * floor((v(code) + 0.1) / 8)
vaden aden 0 {vdd12}

* Sweep both sides of every input together, so only the selected pair carries current
vsweep sweep 0 0.2
rsp0a sweep srcp0 1m
rsp1a sweep srcp1 1m
rsp2a sweep srcp2 1m
rsp3a sweep srcp3 1m
rsp4a sweep srcp4 1m
rsp5a sweep srcp5 1m
rsp6a sweep srcp6 1m
rsp7a sweep srcp7 1m
rsp8a sweep srcp8 1m
rsp9a sweep srcp9 1m
rsp10a sweep srcp10 1m
rsp11a sweep srcp11 1m
rsp12a sweep srcp12 1m
rsp13a sweep srcp13 1m
rsp14a sweep srcp14 1m
rsp15a sweep srcp15 1m
rsn0a sweep srcn0 1m
rsn1a sweep srcn1 1m
rsn2a sweep srcn2 1m
rsn3a sweep srcn3 1m
rsn4a sweep srcn4 1m
rsn5a sweep srcn5 1m
rsn6a sweep srcn6 1m
rsn7a sweep srcn7 1m
rsn8a sweep srcn8 1m
rsn9a sweep srcn9 1m
rsn10a sweep srcn10 1m
rsn11a sweep srcn11 1m
rsn12a sweep srcn12 1m
rsn13a sweep srcn13 1m
rsn14a sweep srcn14 1m
rsn15a sweep srcn15 1m

.save v(code) v(sweep) v(inp0) v(inp1) v(inp2) v(inp3) v(inp4) v(inp5) v(inp6) v(inp7) v(inp8) v(inp9) v(inp10) v(inp11) v(inp12) v(inp13) v(inp14) v(inp15) v(inn0) v(inn1) v(inn2) v(inn3) v(inn4) v(inn5) v(inn6) v(inn7) v(inn8) v(inn9) v(inn10) v(inn11) v(inn12) v(inn13) v(inn14) v(inn15) v(outp) v(outn)

.control
set wr_singlescale
set appendwrite
let step = 0
while step < 16
  alter vcode dc = step
  * Step by 50 mV, twice velsel's step, which halves the run. The worst Ron and flatness read 23.39 and
  * 10.01 Ohm with it in the CI run of b669f96, against 23.33 and 9.95 Ohm with 25 mV steps in that of c05748f
  dc vsweep 0.15 3.5 0.05
  wrdata ron.dat v(code) v(sweep) v(inp0) v(inp1) v(inp2) v(inp3) v(inp4) v(inp5) v(inp6) v(inp7) v(inp8) v(inp9) v(inp10) v(inp11) v(inp12) v(inp13) v(inp14) v(inp15) v(inn0) v(inn1) v(inn2) v(inn3) v(inn4) v(inn5) v(inn6) v(inn7) v(inn8) v(inn9) v(inn10) v(inn11) v(inn12) v(inn13) v(inn14) v(inn15) v(outp) v(outn)
  let step = step + 1
end
.endc
.end
