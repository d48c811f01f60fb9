Velsel switch bench

* Close the switch under test
vdd vdd 0 {vdd}
ven on 0 {vdd}
xdrv on gn gp vdd 0 velsel_drv
xdut a y gn gp vsw 0 velsel_tg

* Feed the switch's own supply apart, so its well current can be read
vsw vsw 0 {vdd}

* Drive the input through 1 kOhm and read its current
vsrc src 0 dc 1.65 sin(1.65 1 20k)
rsrc src as 1k
vmeas as a 0

* Load the bus
rload y 0 10k
cload y 0 5p

* Hang seven open channels on the bus
voff off 0 0
vmid mid 0 1.65
xdrv1 off gn1 gp1 vdd 0 velsel_drv
xdrv2 off gn2 gp2 vdd 0 velsel_drv
xdrv3 off gn3 gp3 vdd 0 velsel_drv
xdrv4 off gn4 gp4 vdd 0 velsel_drv
xdrv5 off gn5 gp5 vdd 0 velsel_drv
xdrv6 off gn6 gp6 vdd 0 velsel_drv
xdrv7 off gn7 gp7 vdd 0 velsel_drv
xtg1 in1 y gn1 gp1 vdd 0 velsel_tg
xtg2 in2 y gn2 gp2 vdd 0 velsel_tg
xtg3 in3 y gn3 gp3 vdd 0 velsel_tg
xtg4 in4 y gn4 gp4 vdd 0 velsel_tg
xtg5 in5 y gn5 gp5 vdd 0 velsel_tg
xtg6 in6 y gn6 gp6 vdd 0 velsel_tg
xtg7 in7 y gn7 gp7 vdd 0 velsel_tg
r1 mid in1 1k
r2 mid in2 1k
r3 mid in3 1k
r4 mid in4 1k
r5 mid in5 1k
r6 mid in6 1k
r7 mid in7 1k

* Close one more switch onto 0.2 V held at both ends, for the charge that its well returns into the input
venq enq 0 pwl(0 0 5n 0 6n {vdd})
xdrvq enq gnq gpq vdd 0 velsel_drv
xtgq aq yq gnq gpq vdd 0 velsel_tg
vaq aq 0 0.2
vyq yq 0 0.2

* Hold one open switch apart for its capacitances at 1 MHz
xdrvc off gnc gpc vdd 0 velsel_drv
xtgc ac yc gnc gpc vdd 0 velsel_tg
vac ac 0 dc 1.65 ac 1
vyc yc 0 dc 1.65 ac 0

.control
save a y xdut.nw vmeas#branch vac#branch vyc#branch vsw#branch vaq#branch xtgq.nw

* Sweep the source for Ron
echo tg: Ron sweep, 0.2 to 3.1 V
dc vsrc 0.2 3.1 0.01
let ron = (v(a) - v(y)) / i(vmeas)
meas dc ron_max_ohm max ron
meas dc ron_min_ohm min ron
meas dc ron_mid_ohm find ron at=1.65
let ron_flat_ohm = ron_max_ohm - ron_min_ohm
print ron_flat_ohm

* Current from vdd33 into the closed switch, which its well devices must keep off
let well_supply_pa = abs(i(vsw)) * 1e12
meas dc supply_closed_pa max well_supply_pa
let well_lag = v(xdut.nw) - v(a)
meas dc well_lag_max_v max well_lag
meas dc well_lag_min_v min well_lag

* Take the ends by index, since at=3.1 can fall just outside the sweep
let ron_low = ron[0]
let ron_high = ron[length(ron) - 1]
if ron_low > ron_high
  let ron_end_ohm = ron_low
else
  let ron_end_ohm = ron_high
end
print ron_end_ohm

* Fit Ron through three points of the THD swing
meas dc ron_minus find ron when v(a)=0.65
meas dc ron_centre find ron when v(a)=1.65
meas dc ron_plus find ron when v(a)=2.65
let r1_ohm_per_v = (ron_plus - ron_minus) / 2
let r2_ohm_per_v2 = (ron_plus + ron_minus - 2 * ron_centre) / 2
let hd2_slope_ohm_per_v = r1_ohm_per_v + 1.49 * r2_ohm_per_v2
print r1_ohm_per_v r2_ohm_per_v2 hd2_slope_ohm_per_v

* Drive a and hold y, then the reverse
echo tg: open-switch capacitances at 1 MHz
ac lin 1 1meg 1meg
let c_off_ff = 1e15 * mag(i(vyc)) / (2 * pi * 1e6)
print c_off_ff
alter vac acmag = 0
alter vyc acmag = 1
ac lin 1 1meg 1meg
let c_drain_ff = 1e15 * mag(i(vyc)) / (2 * pi * 1e6)
print c_drain_ff

* Close the extra switch; the well swings from vdd33 down to about one threshold above 0.2 V
echo tg: closing edge onto 0.2 V
tran 20p 60n 0 20p
meas tran closing_charge integ i(vaq) from=4n to=60n
let closing_charge_pc = closing_charge * 1e12
print closing_charge_pc
meas tran well_closed_v find v(xtgq.nw) at=60n

* Settle one period, then four whole periods for the THD
echo tg: 20 kHz transient, five periods
tran 20n 250u 0 20n
wrdata tg_thd.dat v(y)
.endc
