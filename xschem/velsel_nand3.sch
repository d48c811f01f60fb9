v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Wp 1u: one inverter gate, 6 fF} -440 -210 0 0 0.2 0.2 {}
T {Same as M1} 60 -210 0 0 0.2 0.2 {}
T {Same as M1} 560 -210 0 0 0.2 0.2 {}
T {Wn 1.2u: three in series, about as strong as one pMOS} 60 40 0 0 0.2 0.2 {}
T {Same as M4} 60 190 0 0 0.2 0.2 {}
T {Same as M4} 60 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -500 -200 0 0 {name=M1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=M2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -200 0 0 {name=M3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 50 0 0 {name=M4 l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=M5 l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 350 0 0 {name=M6 l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -480 -230 0 0 {name=p1 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} -480 -170 0 0 {name=p2 sig_type=std_logic lab=y}
C {lab_pin.sym} -520 -200 0 0 {name=p3 sig_type=std_logic lab=a}
C {lab_pin.sym} -480 -200 0 0 {name=p4 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 20 -230 0 0 {name=p5 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 20 -170 0 0 {name=p6 sig_type=std_logic lab=y}
C {lab_pin.sym} -20 -200 0 0 {name=p7 sig_type=std_logic lab=b}
C {lab_pin.sym} 20 -200 0 0 {name=p8 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 520 -230 0 0 {name=p9 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 520 -170 0 0 {name=p10 sig_type=std_logic lab=y}
C {lab_pin.sym} 480 -200 0 0 {name=p11 sig_type=std_logic lab=c}
C {lab_pin.sym} 520 -200 0 0 {name=p12 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 20 20 0 0 {name=p13 sig_type=std_logic lab=y}
C {lab_pin.sym} -20 50 0 0 {name=p14 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 80 0 0 {name=p15 sig_type=std_logic lab=n1}
C {lab_pin.sym} 20 50 0 0 {name=p16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 170 0 0 {name=p17 sig_type=std_logic lab=n1}
C {lab_pin.sym} -20 200 0 0 {name=p18 sig_type=std_logic lab=b}
C {lab_pin.sym} 20 230 0 0 {name=p19 sig_type=std_logic lab=n2}
C {lab_pin.sym} 20 200 0 0 {name=p20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 320 0 0 {name=p21 sig_type=std_logic lab=n2}
C {lab_pin.sym} -20 350 0 0 {name=p22 sig_type=std_logic lab=c}
C {lab_pin.sym} 20 380 0 0 {name=p23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 350 0 0 {name=p24 sig_type=std_logic lab=vss}
C {ipin.sym} -1000 -400 0 0 {name=p25 lab=a}
C {ipin.sym} -1000 -370 0 0 {name=p26 lab=b}
C {ipin.sym} -1000 -340 0 0 {name=p27 lab=c}
C {opin.sym} -1000 -310 0 0 {name=p28 lab=y}
C {iopin.sym} -1000 -280 0 0 {name=p29 lab=vdd33}
C {iopin.sym} -1000 -250 0 0 {name=p30 lab=vss}
