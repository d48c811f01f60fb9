v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Wn 200u: with Wp, holds r1 + 1.49 r2 at -6 to -9 Ohm/V at ss} -60 60 0 0 0.2 0.2 {}
T {Wp 600u: 3x Wn keeps Ron flat where the nMOS cuts off} 180 60 0 0 0.2 0.2 {}
T {drains on y: 50u fingers, even ng} 180 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=0.45u w=200u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 0 0 0 {name=M2 l=0.40u w=600u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=p1 sig_type=std_logic lab=y}
C {lab_pin.sym} -20 0 0 0 {name=p2 sig_type=std_logic lab=gn}
C {lab_pin.sym} 20 30 0 0 {name=p3 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 0 0 0 {name=p4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 -30 0 0 {name=p5 sig_type=std_logic lab=a}
C {lab_pin.sym} 220 0 0 0 {name=p6 sig_type=std_logic lab=gp}
C {lab_pin.sym} 260 30 0 0 {name=p7 sig_type=std_logic lab=y}
C {lab_pin.sym} 260 0 0 0 {name=p8 sig_type=std_logic lab=vdd33}
C {ipin.sym} -200 -200 0 0 {name=p19 lab=a}
C {opin.sym} -100 -200 0 0 {name=p20 lab=y}
C {ipin.sym} -200 -170 0 0 {name=p21 lab=gn}
C {ipin.sym} -200 -140 0 0 {name=p22 lab=gp}
C {iopin.sym} -200 -110 0 0 {name=p23 lab=vdd33}
C {iopin.sym} -200 -80 0 0 {name=p24 lab=vss}
