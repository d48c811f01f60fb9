* Velsel16d bench rig
.include ../../spice/velsel16d.spice
.include ../../spice/velsel_array.spice

xdut inp0 inp1 inp2 inp3 inp4 inp5 inp6 inp7 inp8 inp9 inp10 inp11 inp12 inp13 inp14 inp15 inn0 inn1 inn2 inn3 inn4 inn5 inn6 inn7 inn8 inn9 inn10 inn11 inn12 inn13 inn14 inn15 outp outn a0 a1 a2 a3 en ibias vdd33 vdd12 0 velsel16d

* Feed the 2 uA reference from vdd33
iref vdd33 ibias 2u

* Drive the address and the enable from kit cells on their own 1.2 V supply
xa0 a0 ad0 logic 0 sg13g2_buf_1
xa1 a1 ad1 logic 0 sg13g2_buf_1
xa2 a2 ad2 logic 0 sg13g2_buf_1
xa3 a3 ad3 logic 0 sg13g2_buf_1
xen en aden logic 0 sg13g2_buf_1

* Feed each side of each input through 1 kOhm
rsp0 srcp0 inp0 1k
rsp1 srcp1 inp1 1k
rsp2 srcp2 inp2 1k
rsp3 srcp3 inp3 1k
rsp4 srcp4 inp4 1k
rsp5 srcp5 inp5 1k
rsp6 srcp6 inp6 1k
rsp7 srcp7 inp7 1k
rsp8 srcp8 inp8 1k
rsp9 srcp9 inp9 1k
rsp10 srcp10 inp10 1k
rsp11 srcp11 inp11 1k
rsp12 srcp12 inp12 1k
rsp13 srcp13 inp13 1k
rsp14 srcp14 inp14 1k
rsp15 srcp15 inp15 1k
rsn0 srcn0 inn0 1k
rsn1 srcn1 inn1 1k
rsn2 srcn2 inn2 1k
rsn3 srcn3 inn3 1k
rsn4 srcn4 inn4 1k
rsn5 srcn5 inn5 1k
rsn6 srcn6 inn6 1k
rsn7 srcn7 inn7 1k
rsn8 srcn8 inn8 1k
rsn9 srcn9 inn9 1k
rsn10 srcn10 inn10 1k
rsn11 srcn11 inn11 1k
rsn12 srcn12 inn12 1k
rsn13 srcn13 inn13 1k
rsn14 srcn14 inn14 1k
rsn15 srcn15 inn15 1k

* Load each bus with 10 kOhm in parallel with 5 pF
rloadp outp 0 10k
cloadp outp 0 5p
rloadn outn 0 10k
cloadn outn 0 5p
