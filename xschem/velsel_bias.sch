v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Diode 2u/4u, 8 um2: sets the 2 uA mirror, same size as every leg} 60 -80 0 0 0.2 0.2 {}
T {Silicide link: ibias and vbn are one node with two port names} 240 -80 0 0 0.2 0.2 {}
T {Estimated vbn wire to eight delay cells} 640 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=p1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=p2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 0 0 0 {name=p3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 30 0 0 {name=p4 sig_type=std_logic lab=vss}
C {sg13g2_pr/rsil.sym} 240 0 0 0 {name=R1 w=0.5e-6 l=0.5e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 -30 0 0 {name=p5 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 240 30 0 0 {name=p6 sig_type=std_logic lab=vbn}
C {sg13g2_pr/cap_cpara.sym} 640 0 0 0 {name=C1 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 640 -30 0 0 {name=p7 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 640 30 0 0 {name=p8 sig_type=std_logic lab=vss}
C {ipin.sym} -200 -200 0 0 {name=p9 lab=ibias}
C {opin.sym} -100 -200 0 0 {name=p10 lab=vbn}
C {iopin.sym} -200 -170 0 0 {name=p11 lab=vdd33}
C {iopin.sym} -200 -140 0 0 {name=p12 lab=vss}
