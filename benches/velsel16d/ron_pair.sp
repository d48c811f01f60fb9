Velsel16d pair on-resistance

* Two drawn arrays on shared end lines, as each pair's two switches sit in velsel16d
xarrp end0 end1 end2 end3 end4 end5 end6 end7 inp0 inp1 inp2 inp3 inp4 inp5 inp6 inp7 outp vdd33 0 velsel_array
xarrn end0 end1 end2 end3 end4 end5 end6 end7 inn0 inn1 inn2 inn3 inn4 inn5 inn6 inn7 outn vdd33 0 velsel_array
vdd33 vdd33 0 {vdd}

* Close one channel of each array, picked by a code voltage
vcode code 0 0
bend0 end0 0 v = abs(v(code) - 0) < 0.5 ? {vdd} : 0
bend1 end1 0 v = abs(v(code) - 1) < 0.5 ? {vdd} : 0
bend2 end2 0 v = abs(v(code) - 2) < 0.5 ? {vdd} : 0
bend3 end3 0 v = abs(v(code) - 3) < 0.5 ? {vdd} : 0
bend4 end4 0 v = abs(v(code) - 4) < 0.5 ? {vdd} : 0
bend5 end5 0 v = abs(v(code) - 5) < 0.5 ? {vdd} : 0
bend6 end6 0 v = abs(v(code) - 6) < 0.5 ? {vdd} : 0
bend7 end7 0 v = abs(v(code) - 7) < 0.5 ? {vdd} : 0

* Sweep every input together through 1 kOhm, so only the closed pair carries current
vsweep sweep 0 0.2
rsp0 sweep inp0 1k
rsp1 sweep inp1 1k
rsp2 sweep inp2 1k
rsp3 sweep inp3 1k
rsp4 sweep inp4 1k
rsp5 sweep inp5 1k
rsp6 sweep inp6 1k
rsp7 sweep inp7 1k
rsn0 sweep inn0 1k
rsn1 sweep inn1 1k
rsn2 sweep inn2 1k
rsn3 sweep inn3 1k
rsn4 sweep inn4 1k
rsn5 sweep inn5 1k
rsn6 sweep inn6 1k
rsn7 sweep inn7 1k
rloadp outp 0 10k
rloadn outn 0 10k

.control
set wr_singlescale
set appendwrite
let step = 0
while step < 8
  alter vcode dc = step
  dc vsweep 0.15 3.5 0.025
  wrdata ron_pair.dat v(code) v(sweep) v(inp0) v(inp1) v(inp2) v(inp3) v(inp4) v(inp5) v(inp6) v(inp7) v(inn0) v(inn1) v(inn2) v(inn3) v(inn4) v(inn5) v(inn6) v(inn7) v(outp) v(outn)
  let step = step + 1
end
.endc
.end
