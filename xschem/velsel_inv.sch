v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Wp 2u: about 2.5x Wn for equal edges} 60 -150 0 0 0.2 0.2 {}
T {Wn 0.8u: loads up to about 35 fF (four nand3 inputs and a bit line)} 60 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=M1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 60 0 0 {name=M2 l=0.45u w=0.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=p1 sig_type=std_logic lab=a}
C {lab_pin.sym} -20 60 0 0 {name=p2 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 -130 0 0 {name=p3 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 20 -100 0 0 {name=p4 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 20 -70 0 0 {name=p5 sig_type=std_logic lab=y}
C {lab_pin.sym} 20 30 0 0 {name=p6 sig_type=std_logic lab=y}
C {lab_pin.sym} 20 60 0 0 {name=p7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 90 0 0 {name=p8 sig_type=std_logic lab=vss}
C {ipin.sym} -200 -200 0 0 {name=p9 lab=a}
C {opin.sym} -100 -200 0 0 {name=p10 lab=y}
C {iopin.sym} -200 -170 0 0 {name=p11 lab=vdd33}
C {iopin.sym} -200 -140 0 0 {name=p12 lab=vss}
