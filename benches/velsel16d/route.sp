Velsel16d routing at every code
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

* Give each side of each input its own level: inp rises and inn falls with the code, 0.18 V apart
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

* Step through the codes enabled, then disabled
.control
set wr_singlescale
dc vcode 0 15 1
wrdata route_on.dat v(code) v(outp) v(outn) v(inp0) v(inp1) v(inp2) v(inp3) v(inp4) v(inp5) v(inp6) v(inp7) v(inp8) v(inp9) v(inp10) v(inp11) v(inp12) v(inp13) v(inp14) v(inp15) v(inn0) v(inn1) v(inn2) v(inn3) v(inn4) v(inn5) v(inn6) v(inn7) v(inn8) v(inn9) v(inn10) v(inn11) v(inn12) v(inn13) v(inn14) v(inn15)
alter vaden dc = 0
dc vcode 0 15 1
wrdata route_off.dat v(code) v(outp) v(outn) v(inp0) v(inp1) v(inp2) v(inp3) v(inp4) v(inp5) v(inp6) v(inp7) v(inp8) v(inp9) v(inp10) v(inp11) v(inp12) v(inp13) v(inp14) v(inp15) v(inn0) v(inn1) v(inn2) v(inn3) v(inn4) v(inn5) v(inn6) v(inn7) v(inn8) v(inn9) v(inn10) v(inn11) v(inn12) v(inn13) v(inn14) v(inn15)
.endc
.end
