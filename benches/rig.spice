* Velsel bench rig
.include ../spice/velsel.spice

xdut in0 in1 in2 in3 in4 in5 in6 in7 out a0 a1 a2 en ibias vdd33 vdd12 0 velsel

* Feed the 2 uA reference from vdd33
iref vdd33 ibias 2u

* Drive the address and the enable from kit cells on their own 1.2 V supply
xa0 a0 ad0 logic 0 sg13g2_buf_1
xa1 a1 ad1 logic 0 sg13g2_buf_1
xa2 a2 ad2 logic 0 sg13g2_buf_1
xen en aden logic 0 sg13g2_buf_1

* Feed each input through 1 kOhm
rs0 src0 in0 1k
rs1 src1 in1 1k
rs2 src2 in2 1k
rs3 src3 in3 1k
rs4 src4 in4 1k
rs5 src5 in5 1k
rs6 src6 in6 1k
rs7 src7 in7 1k
