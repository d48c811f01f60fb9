v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Diode 2u/4u, 8 um2: sets vbn for 2 uA, same size as every leg} 60 -80 0 0 0.2 0.2 {}
T {Link: carries ibias onto vbn, opens while vdd33 is down} 240 -130 0 0 0.2 0.2 {}
T {Gate capacitor, about 0.45 pF: holds vbn when a leg starts} 460 -130 0 0 0.2 0.2 {}
T {Estimated vbn wire to eight delay cells} 640 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=p1 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -20 0 0 0 {name=p2 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 0 0 0 {name=p3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 30 0 0 {name=p4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 0 0 0 {name=M2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 200 0 0 0 {name=p5 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 240 -30 0 0 {name=p6 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 240 0 0 0 {name=p17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 30 0 0 {name=p18 sig_type=std_logic lab=vbn}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 0 0 0 {name=M3 l=10u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 400 0 0 0 {name=p13 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 440 -30 0 0 {name=p14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 0 0 0 {name=p15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 30 0 0 {name=p16 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 640 0 0 0 {name=C1 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 640 -30 0 0 {name=p7 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 640 30 0 0 {name=p8 sig_type=std_logic lab=vss}
C {ipin.sym} -200 -200 0 0 {name=p9 lab=ibias}
C {opin.sym} -100 -200 0 0 {name=p10 lab=vbn}
C {iopin.sym} -200 -170 0 0 {name=p11 lab=vdd33}
C {iopin.sym} -200 -140 0 0 {name=p12 lab=vss}
