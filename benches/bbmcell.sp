Velsel break-before-make cell

* Feed the cells through an ammeter and sink 2 uA into ibias
vsupply vdd33 0 {vdd}
vcells vdd33 vcell 0
iref vdd33 ibias 2u
xbias ibias vbn vcell 0 velsel_bias

* Drive en through a decoder-sized inverter
* en rises at 100 ns, falls at 400 ns, rises 5 ns later, falls at 700 ns, then pulses for 15 ns at 900 ns.
vaddr a 0 pwl(0 {vdd} 100n {vdd} 100.5n 0 400n 0 400.5n {vdd} 405n {vdd} 405.5n 0
+ 700n 0 700.5n {vdd} 900n {vdd} 900.5n 0 915n 0 915.5n {vdd})
xdecoder a en vcell 0 velsel_inv

* Place one active cell and seven idle ones on the same vbn
xcell0 en vbn end vcell 0 velsel_bbm
xcell1 0 vbn end1 vcell 0 velsel_bbm
xcell2 0 vbn end2 vcell 0 velsel_bbm
xcell3 0 vbn end3 vcell 0 velsel_bbm
xcell4 0 vbn end4 vcell 0 velsel_bbm
xcell5 0 vbn end5 vcell 0 velsel_bbm
xcell6 0 vbn end6 vcell 0 velsel_bbm
xcell7 0 vbn end7 vcell 0 velsel_bbm

* Load end with its gate driver and switch
* The switch well sits outside vcells so that its junction leakage stays out of iq_ua.
xdriver end gn gp vcell 0 velsel_drv
vmid mid 0 1.65
xswitch mid mid gn gp vdd33 0 velsel_tg

* Save only the measured nodes
.save v(en) v(end) v(vbn) v(xcell0.x) i(vcells)
.tran 0.1n 1100n

* Pass the 50% level to the measurements
.csparam half={vdd/2}

.control
run
echo bbmcell: transient done, measuring

* Measure closing and opening delays, and the reclose after 5 ns low
meas tran t_close trig v(en) val=$&half rise=1 targ v(end) val=$&half rise=1 > /dev/null
meas tran t_open trig v(en) val=$&half fall=1 targ v(end) val=$&half fall=1 > /dev/null
meas tran t_reclose trig v(en) val=$&half rise=2 targ v(end) val=$&half rise=2 > /dev/null
let t_close_ns = t_close*1e9
let t_open_ns = t_open*1e9
let t_reclose_ns = t_reclose*1e9

* Measure the glitch response, and the current with en high and settled
meas tran glitch max v(end) from=895n to=1050n > /dev/null
meas tran iq avg i(vcells) from=550n to=690n > /dev/null
let iq_ua = iq*1e6

* Report the figures
echo "t_close_ns = $&t_close_ns"
echo "t_open_ns = $&t_open_ns"
echo "t_reclose_ns = $&t_reclose_ns"
echo "glitch_v = $&glitch"
echo "iq_ua = $&iq_ua"
.endc

.end
