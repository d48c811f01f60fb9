v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Wp 2.5u: 2.5x Wn} 60 -110 0 0 0.2 0.2 {}
T {Wn 1u: light load on end} 60 50 0 0 0.2 0.2 {}
T {Wp 6u: taper 2.5x} 380 -110 0 0 0.2 0.2 {}
T {Wn 2.5u: taper 2.5x} 380 50 0 0 0.2 0.2 {}
T {Wp 30u: opens, gp into 1 pF at 3.1 V} 700 -110 0 0 0.2 0.2 {}
T {Wn 5u: closes, slower than opening} 700 50 0 0 0.2 0.2 {}
T {Wp 2.5u: 2.5x Wn} 60 290 0 0 0.2 0.2 {}
T {Wn 1u: light load on end} 60 450 0 0 0.2 0.2 {}
T {Wp 8u: closes, gn into 0.4 pF} 380 290 0 0 0.2 0.2 {}
T {Wn 4u: opens, about 2x the pull-up} 380 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=M1 l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=p1 sig_type=std_logic lab=end}
C {lab_pin.sym} 20 -130 0 0 {name=p2 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 20 -100 0 0 {name=p3 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 20 -70 0 0 {name=p4 sig_type=std_logic lab=gp_stage1}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 60 0 0 {name=M2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 60 0 0 {name=p5 sig_type=std_logic lab=end}
C {lab_pin.sym} 20 30 0 0 {name=p6 sig_type=std_logic lab=gp_stage1}
C {lab_pin.sym} 20 60 0 0 {name=p7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 90 0 0 {name=p8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 -100 0 0 {name=M3 l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 300 -100 0 0 {name=p9 sig_type=std_logic lab=gp_stage1}
C {lab_pin.sym} 340 -130 0 0 {name=p10 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 340 -100 0 0 {name=p11 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 340 -70 0 0 {name=p12 sig_type=std_logic lab=gp_stage2}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 60 0 0 {name=M4 l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 300 60 0 0 {name=p13 sig_type=std_logic lab=gp_stage1}
C {lab_pin.sym} 340 30 0 0 {name=p14 sig_type=std_logic lab=gp_stage2}
C {lab_pin.sym} 340 60 0 0 {name=p15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 90 0 0 {name=p16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -100 0 0 {name=M5 l=0.45u w=30u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -100 0 0 {name=p17 sig_type=std_logic lab=gp_stage2}
C {lab_pin.sym} 660 -130 0 0 {name=p18 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 660 -100 0 0 {name=p19 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 660 -70 0 0 {name=p20 sig_type=std_logic lab=gp}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 60 0 0 {name=M6 l=0.45u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 60 0 0 {name=p21 sig_type=std_logic lab=gp_stage2}
C {lab_pin.sym} 660 30 0 0 {name=p22 sig_type=std_logic lab=gp}
C {lab_pin.sym} 660 60 0 0 {name=p23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 90 0 0 {name=p24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=M7 l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=p25 sig_type=std_logic lab=end}
C {lab_pin.sym} 20 270 0 0 {name=p26 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 20 300 0 0 {name=p27 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 20 330 0 0 {name=p28 sig_type=std_logic lab=gn_stage1}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 460 0 0 {name=M8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 460 0 0 {name=p29 sig_type=std_logic lab=end}
C {lab_pin.sym} 20 430 0 0 {name=p30 sig_type=std_logic lab=gn_stage1}
C {lab_pin.sym} 20 460 0 0 {name=p31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 490 0 0 {name=p32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 300 0 0 {name=M9 l=0.45u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 300 300 0 0 {name=p33 sig_type=std_logic lab=gn_stage1}
C {lab_pin.sym} 340 270 0 0 {name=p34 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 340 300 0 0 {name=p35 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 340 330 0 0 {name=p36 sig_type=std_logic lab=gn}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 460 0 0 {name=M10 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 300 460 0 0 {name=p37 sig_type=std_logic lab=gn_stage1}
C {lab_pin.sym} 340 430 0 0 {name=p38 sig_type=std_logic lab=gn}
C {lab_pin.sym} 340 460 0 0 {name=p39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 490 0 0 {name=p40 sig_type=std_logic lab=vss}
C {ipin.sym} -300 -300 0 0 {name=p41 lab=end}
C {opin.sym} -300 -270 0 0 {name=p42 lab=gn}
C {opin.sym} -300 -240 0 0 {name=p43 lab=gp}
C {iopin.sym} -300 -210 0 0 {name=p44 lab=vdd33}
C {iopin.sym} -300 -180 0 0 {name=p45 lab=vss}
