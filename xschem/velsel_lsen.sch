v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Wp 1u: 1.2 V inverter, drives the 18 fF gate of M4} 90 320 0 0 0.2 0.2 {}
T {Wn 0.5u: half of Wp} 90 470 0 0 0.2 0.2 {}
T {M3 8u/0.45u, 36x the pMOS W/L: flips at vdd12 1.08 V, vdd33 3.465 V, ss, -40 C} 100 170 0 0 0.2 0.2 {}
T {M7 keeper 0.3u/3u: without vdd12 the cell still latches to full rails} 100 200 0 0 0.2 0.2 {}
T {M4 same as M3} 640 170 0 0 0.2 0.2 {}
T {M8 same as M7} 640 200 0 0 0.2 0.2 {}
T {M5 0.5u/1u: weak, so the pull-down wins; sets the out rise time} 100 -210 0 0 0.2 0.2 {}
T {M6 same as M5} 640 -210 0 0 0.2 0.2 {}
T {M9 0.3u/20u: weak pull-up of h, gate on vdd12, about 0.5 uA once vdd12 is up} 1120 -260 0 0 0.2 0.2 {}
T {M10 2u/0.45u: pulls h down from vdd12 at 1.08 V, ss, -40 C, against M9} 1120 120 0 0 0.2 0.2 {}
T {M11 1u/0.45u: holds out low while h is high, far stronger than M6} 1400 120 0 0 0.2 0.2 {}
N -20 340 -60 340 {}
N -60 340 -60 400 {}
N -60 400 -60 460 {}
N -60 460 -20 460 {}
N 20 370 20 400 {}
N 20 400 20 430 {}
N 20 310 20 260 {}
N 20 490 20 540 {}
N 20 340 60 340 {}
N 60 340 60 260 {}
N 20 460 60 460 {}
N 60 460 60 540 {}
N -20 260 20 260 {}
N 20 260 60 260 {}
N 20 540 60 540 {}
N 60 540 960 540 {}
N -240 400 -100 400 {}
N -100 400 -60 400 {}
N -100 400 -100 60 {}
N -100 60 140 60 {}
N 20 400 400 400 {}
N 400 400 900 400 {}
N 900 400 900 60 {}
N 900 60 860 60 {}
N 380 -30 380 0 {}
N 380 0 380 30 {}
N 180 30 180 0 {}
N 100 0 180 0 {}
N 180 0 380 0 {}
N 380 0 440 0 {}
N 620 -30 620 0 {}
N 620 0 620 30 {}
N 820 30 820 0 {}
N 560 0 620 0 {}
N 620 0 820 0 {}
N 820 0 1000 0 {}
N 420 -60 440 -60 {}
N 440 -60 560 0 {}
N 580 -60 560 -60 {}
N 560 -60 440 0 {}
N 420 60 440 60 {}
N 440 60 560 0 {}
N 580 60 560 60 {}
N 560 60 440 0 {}
N 380 -90 380 -140 {}
N 380 -60 340 -60 {}
N 340 -60 340 -140 {}
N 620 -90 620 -140 {}
N 620 -60 660 -60 {}
N 660 -60 660 -140 {}
N 340 -140 380 -140 {}
N 380 -140 620 -140 {}
N 620 -140 660 -140 {}
N 660 -140 1000 -140 {}
N 180 90 180 140 {}
N 180 60 220 60 {}
N 220 60 220 140 {}
N 380 60 340 60 {}
N 340 60 340 140 {}
N 380 90 380 140 {}
N 620 90 620 140 {}
N 620 60 660 60 {}
N 660 60 660 140 {}
N 820 60 780 60 {}
N 780 60 780 140 {}
N 820 90 820 140 {}
N 180 140 220 140 {}
N 220 140 340 140 {}
N 340 140 380 140 {}
N 380 140 620 140 {}
N 620 140 660 140 {}
N 660 140 780 140 {}
N 780 140 820 140 {}
N 820 140 960 140 {}
N 960 140 960 540 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 340 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 460 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 60 0 0 {name=M3 l=0.45u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 60 0 1 {name=M4 l=0.45u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -60 0 1 {name=M5 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -60 0 0 {name=M6 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 60 0 1 {name=M7 l=3u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 60 0 0 {name=M8 l=3u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} 400 400 0 0 {name=p1 sig_type=std_logic lab=inb}
C {ipin.sym} -240 400 0 0 {name=p33 lab=in}
C {opin.sym} 1000 0 0 0 {name=p34 lab=out}
C {opin.sym} 100 0 0 1 {name=p35 lab=outb}
C {iopin.sym} -20 260 0 1 {name=p36 lab=vdd12}
C {iopin.sym} 1000 -140 0 0 {name=p37 lab=vdd33}
C {iopin.sym} 960 540 0 0 {name=p38 lab=vss}
N 1220 -90 1220 -130 {lab=vdd33}
N 1220 -60 1260 -60 {lab=vdd33}
N 1260 -60 1260 -130 {lab=vdd33}
N 1220 -130 1260 -130 {lab=vdd33}
N 1180 -60 1140 -60 {lab=vdd12}
N 1220 -30 1220 30 {lab=h}
N 1180 60 1140 60 {lab=vdd12}
N 1220 90 1220 140 {lab=vss}
N 1220 60 1260 60 {lab=vss}
N 1260 60 1260 140 {lab=vss}
N 1220 140 1260 140 {lab=vss}
N 1220 0 1340 0 {lab=h}
N 1340 0 1340 60 {lab=h}
N 1340 60 1380 60 {lab=h}
N 1420 30 1420 -10 {lab=out}
N 1420 90 1420 140 {lab=vss}
N 1420 60 1460 60 {lab=vss}
N 1460 60 1460 140 {lab=vss}
N 1420 140 1460 140 {lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -60 0 0 {name=M9 l=20u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 60 0 0 {name=M10 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 60 0 0 {name=M11 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 -130 0 0 {name=p40 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 1140 -60 0 0 {name=p41 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 1140 60 0 0 {name=p42 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} 1240 140 0 0 {name=p43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 -10 0 0 {name=p44 sig_type=std_logic lab=out}
C {lab_pin.sym} 1440 140 0 0 {name=p45 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1280 0 0 0 {name=p46 sig_type=std_logic lab=h}
