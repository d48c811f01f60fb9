Velsel16d settling
.include rig.spice

* Supply the IP and the address logic
vdd33 vdd33 0 {vdd}
vdd12 vdd12 0 {vdd12}
vlogic logic 0 {vdd12}

* Step the address from 7 to 8, so all four bits change and the pair moves between arrays. The two
* buses step in opposite directions, so one change covers a rising and a falling step.
vad0 ad0 0 pulse({vdd12} 0 0.4u 0.1n 0.1n 10u 20u)
vad1 ad1 0 pulse({vdd12} 0 0.4u 0.1n 0.1n 10u 20u)
vad2 ad2 0 pulse({vdd12} 0 0.4u 0.1n 0.1n 10u 20u)
vad3 ad3 0 pulse(0 {vdd12} 0.4u 0.1n 0.1n 10u 20u)
vaden aden 0 {vdd12}

* Put the two pairs at opposite ends of the range, so both buses step 2.9 V in antiphase
vsrcp7 srcp7 0 0.2
vsrcn7 srcn7 0 3.1
vsrcp8 srcp8 0 3.1
vsrcn8 srcn8 0 0.2
vsrcp0 srcp0 0 1.65
vsrcp1 srcp1 0 1.65
vsrcp2 srcp2 0 1.65
vsrcp3 srcp3 0 1.65
vsrcp4 srcp4 0 1.65
vsrcp5 srcp5 0 1.65
vsrcp6 srcp6 0 1.65
vsrcp9 srcp9 0 1.65
vsrcp10 srcp10 0 1.65
vsrcp11 srcp11 0 1.65
vsrcp12 srcp12 0 1.65
vsrcp13 srcp13 0 1.65
vsrcp14 srcp14 0 1.65
vsrcp15 srcp15 0 1.65
vsrcn0 srcn0 0 1.65
vsrcn1 srcn1 0 1.65
vsrcn2 srcn2 0 1.65
vsrcn3 srcn3 0 1.65
vsrcn4 srcn4 0 1.65
vsrcn5 srcn5 0 1.65
vsrcn6 srcn6 0 1.65
vsrcn9 srcn9 0 1.65
vsrcn10 srcn10 0 1.65
vsrcn11 srcn11 0 1.65
vsrcn12 srcn12 0 1.65
vsrcn13 srcn13 0 1.65
vsrcn14 srcn14 0 1.65
vsrcn15 srcn15 0 1.65

* Start outp channel 7's well at the level that a closing onto 0.2 V leaves it, as velsel's settling bench
* does for its channel 3: with the follower off and the tie off, only leakage sets it at -40 C
.nodeset v(xdut.xarrp0.xtg7_nw)=0.8

* Tighten the tolerance, since 0.01% of the step is 0.29 mV
.options reltol=1e-5
.save v(outp) v(outn) v(a0) v(a1) v(a2) v(a3)
.tran 0.5n 1.4u 0 2n

.control
set wr_singlescale
run
wrdata settle.dat v(outp) v(outn) v(a0) v(a1) v(a2) v(a3)
.endc
.end
