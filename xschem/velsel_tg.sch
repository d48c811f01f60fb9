v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Wp 400u: the widest whose drain junctions keep the bus leakage under 5 nA at 125 C} 150 -230 0 0 0.2 0.2 {}
T {Wn 150u: Wp/Wn near 3 keeps Ron flat across the swing; more nMOS costs THD at tt} 150 210 0 0 0.2 0.2 {}
T {50u fingers; the pMOS drains are the inner strips} 150 -30 0 0 0.2 0.2 {}
T {Well follower 1u: nw tracks a while closed; small, so its crowbar charge at the opening edge stays low} -620 -460 0 0 0.2 0.2 {}
T {Well tie 4u: holds nw within 0.3 V of vdd33 against the opening kick of gp; own vdd33 well, touches nw by its drain only} -620 -250 0 0 0.2 0.2 {}
N -240 0 -120 0 {lab=a}
N -120 0 -120 -140 {lab=a}
N -120 -140 -30 -140 {lab=a}
N -120 0 -120 140 {lab=a}
N -120 140 -30 140 {lab=a}
N 120 0 240 0 {lab=y}
N 120 0 120 -140 {lab=y}
N 120 -140 30 -140 {lab=y}
N 120 0 120 140 {lab=y}
N 120 140 30 140 {lab=y}
N -240 -220 0 -220 {lab=gp}
N 0 -220 0 -180 {lab=gp}
N -240 220 0 220 {lab=gn}
N 0 220 0 180 {lab=gn}
N 0 -140 0 -100 {lab=nw}
N 0 140 0 100 {lab=vss}
N -380 -370 -380 -400 {lab=a}
N -380 -310 -380 -280 {lab=nw}
N -380 -340 -340 -340 {lab=nw}
N -420 -340 -460 -340 {lab=gp}
N -180 -370 -180 -400 {lab=vdd33}
N -180 -310 -180 -280 {lab=nw}
N -180 -340 -140 -340 {lab=vdd33}
N -220 -340 -260 -340 {lab=gn}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 -340 0 0 {name=M3 l=0.40u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -340 0 0 {name=M4 l=0.40u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -400 3 0 {name=p3 sig_type=std_logic lab=a}
C {lab_pin.sym} -380 -280 1 0 {name=p4 sig_type=std_logic lab=nw}
C {lab_pin.sym} -340 -340 2 0 {name=p5 sig_type=std_logic lab=nw}
C {lab_pin.sym} -460 -340 0 0 {name=p6 sig_type=std_logic lab=gp}
C {lab_pin.sym} -180 -400 3 0 {name=p7 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} -180 -280 1 0 {name=p8 sig_type=std_logic lab=nw}
C {lab_pin.sym} -140 -340 2 0 {name=p9 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} -260 -340 0 0 {name=p10 sig_type=std_logic lab=gn}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 160 1 1 {name=M1 l=0.45u w=150u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -160 3 1 {name=M2 l=0.40u w=400u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 0 -100 3 0 {name=p1 sig_type=std_logic lab=nw}
C {lab_pin.sym} 0 100 1 0 {name=p2 sig_type=std_logic lab=vss}
C {ipin.sym} -240 0 0 0 {name=p19 lab=a}
C {opin.sym} 240 0 0 0 {name=p20 lab=y}
C {ipin.sym} -240 220 0 0 {name=p21 lab=gn}
C {ipin.sym} -240 -220 0 0 {name=p22 lab=gp}
C {iopin.sym} -240 -300 0 1 {name=p23 lab=vdd33}
C {iopin.sym} -240 300 0 1 {name=p24 lab=vss}
