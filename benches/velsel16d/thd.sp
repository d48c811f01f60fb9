Velsel16d differential distortion
.include rig.spice

* Supply the IP and the address logic
vdd33 vdd33 0 {vdd}
vdd12 vdd12 0 {vdd12}
vlogic logic 0 {vdd12}

* Select pair 15, enabled
* Its switches are channel 7 of xarrp1 and xarrn1, the longest metal path of the drawn array (3.03 Ohm).
* The top level has no wire resistance yet, so pair 7 is its equal until the macro is drawn.
vad0 ad0 0 {vdd12}
vad1 ad1 0 {vdd12}
vad2 ad2 0 {vdd12}
vad3 ad3 0 {vdd12}
vaden aden 0 {vdd12}

* Drive each side 2 Vpp at 20 kHz around 1.65 V, in antiphase
vsrcp15 srcp15 0 sin(1.65 1 20k 0 0 0)
vsrcn15 srcn15 0 sin(1.65 1 20k 0 0 180)

* Hold every other input at mid-rail
vsrcp0 srcp0 0 1.65
vsrcp1 srcp1 0 1.65
vsrcp2 srcp2 0 1.65
vsrcp3 srcp3 0 1.65
vsrcp4 srcp4 0 1.65
vsrcp5 srcp5 0 1.65
vsrcp6 srcp6 0 1.65
vsrcp7 srcp7 0 1.65
vsrcp8 srcp8 0 1.65
vsrcp9 srcp9 0 1.65
vsrcp10 srcp10 0 1.65
vsrcp11 srcp11 0 1.65
vsrcp12 srcp12 0 1.65
vsrcp13 srcp13 0 1.65
vsrcp14 srcp14 0 1.65
vsrcn0 srcn0 0 1.65
vsrcn1 srcn1 0 1.65
vsrcn2 srcn2 0 1.65
vsrcn3 srcn3 0 1.65
vsrcn4 srcn4 0 1.65
vsrcn5 srcn5 0 1.65
vsrcn6 srcn6 0 1.65
vsrcn7 srcn7 0 1.65
vsrcn8 srcn8 0 1.65
vsrcn9 srcn9 0 1.65
vsrcn10 srcn10 0 1.65
vsrcn11 srcn11 0 1.65
vsrcn12 srcn12 0 1.65
vsrcn13 srcn13 0 1.65
vsrcn14 srcn14 0 1.65

* Tighten the tolerance, since the harmonics sit 70 dB down
.options reltol=1e-5
.save v(outp) v(outn)

* Settle for 1 us, then record one whole period
.tran 10n 51u 0 10n

.control
set wr_singlescale
run
wrdata thd.dat v(outp) v(outn)
.endc
.end
