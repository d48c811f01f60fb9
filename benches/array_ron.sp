Velsel switch array on-resistance

* Supply the array
vdd33 vdd33 0 {vdd}
xdut end0 end1 end2 end3 end4 end5 end6 end7 in0 in1 in2 in3 in4 in5 in6 in7 out vdd33 0 velsel_array
.include ../spice/velsel_array.spice

* Drive each enable from a 3.3 V gate output of about 1 kOhm
vcode code 0 0
ven0 en0 0 0
ven1 en1 0 0
ven2 en2 0 0
ven3 en3 0 0
ven4 en4 0 0
ven5 en5 0 0
ven6 en6 0 0
ven7 en7 0 0
ren0 en0 end0 1k
ren1 en1 end1 1k
ren2 en2 end2 1k
ren3 en3 end3 1k
ren4 en4 end4 1k
ren5 en5 end5 1k
ren6 en6 end6 1k
ren7 en7 end7 1k

* Sweep every input together through 1 kOhm, so only the closed switch carries current
vsweep sweep 0 0.2
rs0 sweep in0 1k
rs1 sweep in1 1k
rs2 sweep in2 1k
rs3 sweep in3 1k
rs4 sweep in4 1k
rs5 sweep in5 1k
rs6 sweep in6 1k
rs7 sweep in7 1k

rload out 0 10k
cload out 0 5p

.csparam supply={vdd}

.control
set wr_singlescale
set appendwrite
let step = 0
while step < 8
  echo array: channel $&step
  alter vcode dc = step
  alter ven$&step dc = $&supply
  dc vsweep 0.15 3.5 0.025
  wrdata array_ron.dat v(code) v(sweep) v(in0) v(in1) v(in2) v(in3) v(in4) v(in5) v(in6) v(in7) v(out)
  alter ven$&step dc = 0
  let step = step + 1
end
.endc
.end
