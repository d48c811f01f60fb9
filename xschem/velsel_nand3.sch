v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pmos} -240 -210 0 0 0.2 0.2 {}
T {stack} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -200 0 0 {name=M1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=M2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -200 0 0 {name=M3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M4 l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 150 0 0 {name=M5 l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=M6 l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -230 0 0 {name=p1 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} -280 -170 0 0 {name=p2 sig_type=std_logic lab=y}
C {lab_pin.sym} -320 -200 0 0 {name=p3 sig_type=std_logic lab=a}
C {lab_pin.sym} -280 -200 0 0 {name=p4 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 20 -230 0 0 {name=p5 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 20 -170 0 0 {name=p6 sig_type=std_logic lab=y}
C {lab_pin.sym} -20 -200 0 0 {name=p7 sig_type=std_logic lab=b}
C {lab_pin.sym} 20 -200 0 0 {name=p8 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 320 -230 0 0 {name=p9 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 320 -170 0 0 {name=p10 sig_type=std_logic lab=y}
C {lab_pin.sym} 280 -200 0 0 {name=p11 sig_type=std_logic lab=c}
C {lab_pin.sym} 320 -200 0 0 {name=p12 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 20 -30 0 0 {name=p13 sig_type=std_logic lab=y}
C {lab_pin.sym} -20 0 0 0 {name=p14 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 30 0 0 {name=p15 sig_type=std_logic lab=n1}
C {lab_pin.sym} 20 0 0 0 {name=p16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 120 0 0 {name=p17 sig_type=std_logic lab=n1}
C {lab_pin.sym} -20 150 0 0 {name=p18 sig_type=std_logic lab=b}
C {lab_pin.sym} 20 180 0 0 {name=p19 sig_type=std_logic lab=n2}
C {lab_pin.sym} 20 150 0 0 {name=p20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 270 0 0 {name=p21 sig_type=std_logic lab=n2}
C {lab_pin.sym} -20 300 0 0 {name=p22 sig_type=std_logic lab=c}
C {lab_pin.sym} 20 330 0 0 {name=p23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=p24 sig_type=std_logic lab=vss}
C {ipin.sym} -400 -400 0 0 {name=p25 lab=a}
C {ipin.sym} -400 -370 0 0 {name=p26 lab=b}
C {ipin.sym} -400 -340 0 0 {name=p27 lab=c}
C {opin.sym} -400 -310 0 0 {name=p28 lab=y}
C {iopin.sym} -400 -280 0 0 {name=p29 lab=vdd33}
C {iopin.sym} -400 -250 0 0 {name=p30 lab=vss}
