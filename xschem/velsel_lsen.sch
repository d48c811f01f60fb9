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
T {M5 0.5u/1u: weak, so M3 wins; sets the outb rise time} 100 -210 0 0 0.2 0.2 {}
T {M6 1u/0.6u: stronger than M5, since M12 sits in series with it; M4 still flips out at vdd12 1.08 V, vdd33 3.465 V, ss, -40 C} 640 -240 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -60 0 0 {name=M6 l=0.6u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 60 0 1 {name=M7 l=3u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 60 0 0 {name=M8 l=3u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} 400 400 0 0 {name=p1 sig_type=std_logic lab=inb}
C {ipin.sym} -240 400 0 0 {name=p33 lab=in}
C {opin.sym} 1000 0 0 0 {name=p34 lab=out}
C {opin.sym} 100 0 0 1 {name=p35 lab=outb}
C {iopin.sym} -20 260 0 1 {name=p36 lab=vdd12}
C {iopin.sym} 1000 -140 0 0 {name=p37 lab=vdd33}
C {iopin.sym} 960 540 0 0 {name=p38 lab=vss}
N 620 -90 620 -110 {lab=p6}
C {lab_pin.sym} 620 -110 0 1 {name=p51 sig_type=std_logic lab=p6}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -400 0 0 {name=M9 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1220 -430 1220 -450 {lab=vdd33}
C {lab_pin.sym} 1220 -450 0 1 {name=p52 sig_type=std_logic lab=vdd33}
N 1180 -400 1160 -400 {lab=vdd12}
C {lab_pin.sym} 1160 -400 0 0 {name=p53 sig_type=std_logic lab=vdd12}
N 1220 -370 1220 -350 {lab=n9}
C {lab_pin.sym} 1220 -350 0 1 {name=p54 sig_type=std_logic lab=n9}
N 1220 -400 1240 -400 {lab=vdd33}
C {lab_pin.sym} 1240 -400 0 1 {name=p55 sig_type=std_logic lab=vdd33}
T {M9 0.3u/2u: pulls h up while vdd12 is low; loses to M10 from vdd12 about 0.85 V (ss, -40 C, vdd33 3.465 V)} 1290 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -280 0 0 {name=M13 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1220 -310 1220 -330 {lab=n9}
C {lab_pin.sym} 1220 -330 0 1 {name=p56 sig_type=std_logic lab=n9}
N 1180 -280 1160 -280 {lab=hb}
C {lab_pin.sym} 1160 -280 0 0 {name=p57 sig_type=std_logic lab=hb}
N 1220 -250 1220 -230 {lab=h}
C {lab_pin.sym} 1220 -230 0 1 {name=p58 sig_type=std_logic lab=h}
N 1220 -280 1240 -280 {lab=vdd33}
C {lab_pin.sym} 1240 -280 0 1 {name=p59 sig_type=std_logic lab=vdd33}
T {M13 1u/0.45u: breaks M9's path once hb is high, so the hold draws no static current; its leakage exceeds M10's, so h has one DC state while vdd12 is absent} 1290 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -140 0 0 {name=M10 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1220 -170 1220 -150 {lab=h}
C {lab_pin.sym} 1220 -150 0 1 {name=p60 sig_type=std_logic lab=h}
N 1180 -140 1160 -140 {lab=vdd12}
C {lab_pin.sym} 1160 -140 0 0 {name=p61 sig_type=std_logic lab=vdd12}
N 1220 -110 1220 -130 {lab=vss}
C {lab_pin.sym} 1220 -130 0 1 {name=p62 sig_type=std_logic lab=vss}
N 1220 -140 1240 -140 {lab=vss}
C {lab_pin.sym} 1240 -140 0 1 {name=p63 sig_type=std_logic lab=vss}
T {M10 2u/0.45u: pulls h low once vdd12 is up, from 0.85 V at the slow, cold crossing} 1290 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 20 0 0 {name=M14 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1220 -10 1220 -30 {lab=vdd33}
C {lab_pin.sym} 1220 -30 0 1 {name=p64 sig_type=std_logic lab=vdd33}
N 1180 20 1160 20 {lab=h}
C {lab_pin.sym} 1160 20 0 0 {name=p65 sig_type=std_logic lab=h}
N 1220 50 1220 70 {lab=hb}
C {lab_pin.sym} 1220 70 0 1 {name=p66 sig_type=std_logic lab=hb}
N 1220 20 1240 20 {lab=vdd33}
C {lab_pin.sym} 1240 20 0 1 {name=p67 sig_type=std_logic lab=vdd33}
T {M14 0.3u/2u: weak against M15, so hb stays low while h lags a slow vdd33 ramp at 125 C} 1290 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 140 0 0 {name=M15 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1220 110 1220 130 {lab=hb}
C {lab_pin.sym} 1220 130 0 1 {name=p68 sig_type=std_logic lab=hb}
N 1180 140 1160 140 {lab=h}
C {lab_pin.sym} 1160 140 0 0 {name=p69 sig_type=std_logic lab=h}
N 1220 170 1220 150 {lab=vss}
C {lab_pin.sym} 1220 150 0 1 {name=p70 sig_type=std_logic lab=vss}
N 1220 140 1240 140 {lab=vss}
C {lab_pin.sym} 1240 140 0 1 {name=p71 sig_type=std_logic lab=vss}
T {M15 1u/0.45u: strong against M14, see M14} 1290 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 300 0 0 {name=M12 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1220 270 1220 250 {lab=vdd33}
C {lab_pin.sym} 1220 250 0 1 {name=p72 sig_type=std_logic lab=vdd33}
N 1180 300 1160 300 {lab=h}
C {lab_pin.sym} 1160 300 0 0 {name=p73 sig_type=std_logic lab=h}
N 1220 330 1220 350 {lab=p6}
C {lab_pin.sym} 1220 350 0 1 {name=p74 sig_type=std_logic lab=p6}
N 1220 300 1240 300 {lab=vdd33}
C {lab_pin.sym} 1240 300 0 1 {name=p75 sig_type=std_logic lab=vdd33}
T {M12 4u/1u: cuts out's pull-up M6 while h is high; its gate area ties h to vdd33, so h follows a 1 us ramp} 1290 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 420 0 0 {name=M11 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1220 390 1220 410 {lab=out}
C {lab_pin.sym} 1220 410 0 1 {name=p76 sig_type=std_logic lab=out}
N 1180 420 1160 420 {lab=h}
C {lab_pin.sym} 1160 420 0 0 {name=p77 sig_type=std_logic lab=h}
N 1220 450 1220 430 {lab=vss}
C {lab_pin.sym} 1220 430 0 1 {name=p78 sig_type=std_logic lab=vss}
N 1220 420 1240 420 {lab=vss}
C {lab_pin.sym} 1240 420 0 1 {name=p79 sig_type=std_logic lab=vss}
T {M11 1u/0.45u: clamps out low while h is high, far stronger than M6 with M12 off} 1290 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 540 0 0 {name=M16 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1220 510 1220 530 {lab=vss}
C {lab_pin.sym} 1220 530 0 1 {name=p80 sig_type=std_logic lab=vss}
N 1180 540 1160 540 {lab=out}
C {lab_pin.sym} 1160 540 0 0 {name=p81 sig_type=std_logic lab=out}
N 1220 570 1220 550 {lab=vss}
C {lab_pin.sym} 1220 550 0 1 {name=p82 sig_type=std_logic lab=vss}
N 1220 540 1240 540 {lab=vss}
C {lab_pin.sym} 1240 540 0 1 {name=p83 sig_type=std_logic lab=vss}
T {M16 2u/2u, a capacitor: ties out to vss against the enable inverter's pMOS gate, so out stays under 0.22 x vdd33 while nothing conducts yet} 1290 530 0 0 0.2 0.2 {}
T {Hold: while vdd33 comes up with vdd12 absent, h follows vdd33 and holds out low (disabled); vdd12 pulls h low through M10 and releases it. Once vdd12 has been up, hb is high and M13 is off, so a later loss of vdd12 leaves h low and the latch keeps its state} 1100 -520 0 0 0.25 0.25 {}
