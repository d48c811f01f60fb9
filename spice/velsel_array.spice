* Velsel switch array
.subckt velsel_array end0 end1 end2 end3 end4 end5 end6 end7 in0 in1 in2 in3 in4 in5 in6 in7 out vdd33 vss

* Drive each switch from its delayed enable
xdrv0 end0 gn0 gp0 vdd33 vss velsel_drv
xdrv1 end1 gn1 gp1 vdd33 vss velsel_drv
xdrv2 end2 gn2 gp2 vdd33 vss velsel_drv
xdrv3 end3 gn3 gp3 vdd33 vss velsel_drv
xdrv4 end4 gn4 gp4 vdd33 vss velsel_drv
xdrv5 end5 gn5 gp5 vdd33 vss velsel_drv
xdrv6 end6 gn6 gp6 vdd33 vss velsel_drv
xdrv7 end7 gn7 gp7 vdd33 vss velsel_drv

* Switch each input onto the shared bus
xtg0 in0 out gn0 gp0 vdd33 vss velsel_tg
xtg1 in1 out gn1 gp1 vdd33 vss velsel_tg
xtg2 in2 out gn2 gp2 vdd33 vss velsel_tg
xtg3 in3 out gn3 gp3 vdd33 vss velsel_tg
xtg4 in4 out gn4 gp4 vdd33 vss velsel_tg
xtg5 in5 out gn5 gp5 vdd33 vss velsel_tg
xtg6 in6 out gn6 gp6 vdd33 vss velsel_tg
xtg7 in7 out gn7 gp7 vdd33 vss velsel_tg

.ends velsel_array
