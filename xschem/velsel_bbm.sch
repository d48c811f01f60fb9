v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Precharge: resets x within 1 ns when en falls} 60 -250 0 0 0.2 0.2 {}
T {Switch: joins x to the leg only while en is high} 60 -50 0 0 0.2 0.2 {}
T {Leg 2u/4u, 8 um2: mirrors vbn 1:1, conducts only while x moves} 60 100 0 0 0.2 0.2 {}
T {Timing capacitor: t_close = C dV / I} 120 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=M1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=p1 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 -230 0 0 {name=p2 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 20 -200 0 0 {name=p3 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 20 -170 0 0 {name=p4 sig_type=std_logic lab=x}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=p5 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 -30 0 0 {name=p6 sig_type=std_logic lab=x}
C {lab_pin.sym} 20 0 0 0 {name=p7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 30 0 0 {name=p8 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 150 0 0 {name=M3 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 150 0 0 {name=p9 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 120 0 0 {name=p10 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 150 0 0 {name=p11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 180 0 0 {name=p12 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 160 0 0 0 {name=C1 model=cap_cmim w=4.5e-6 l=4.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 160 -30 0 0 {name=p13 sig_type=std_logic lab=x}
C {lab_pin.sym} 160 30 0 0 {name=p14 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 260 0 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 260 -30 0 0 {name=p15 sig_type=std_logic lab=x}
C {lab_pin.sym} 260 30 0 0 {name=p16 sig_type=std_logic lab=vss}
T {Schmitt trigger: clean end from the slow ramp on x} 560 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -250 0 0 {name=M4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -250 0 0 {name=p17 sig_type=std_logic lab=x}
C {lab_pin.sym} 520 -280 0 0 {name=p18 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 520 -250 0 0 {name=p19 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 520 -220 0 0 {name=p20 sig_type=std_logic lab=sp}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -150 0 0 {name=M5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -150 0 0 {name=p21 sig_type=std_logic lab=x}
C {lab_pin.sym} 520 -180 0 0 {name=p22 sig_type=std_logic lab=sp}
C {lab_pin.sym} 520 -150 0 0 {name=p23 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 520 -120 0 0 {name=p24 sig_type=std_logic lab=end}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -150 0 0 {name=M6 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -150 0 0 {name=p25 sig_type=std_logic lab=end}
C {lab_pin.sym} 720 -180 0 0 {name=p26 sig_type=std_logic lab=sp}
C {lab_pin.sym} 720 -150 0 0 {name=p27 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 720 -120 0 0 {name=p28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 0 0 0 {name=M7 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 0 0 0 {name=p29 sig_type=std_logic lab=x}
C {lab_pin.sym} 520 -30 0 0 {name=p30 sig_type=std_logic lab=end}
C {lab_pin.sym} 520 0 0 0 {name=p31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 30 0 0 {name=p32 sig_type=std_logic lab=sn}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 100 0 0 {name=M8 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 100 0 0 {name=p33 sig_type=std_logic lab=x}
C {lab_pin.sym} 520 70 0 0 {name=p34 sig_type=std_logic lab=sn}
C {lab_pin.sym} 520 100 0 0 {name=p35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 130 0 0 {name=p36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 0 0 0 {name=M9 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 0 0 0 {name=p37 sig_type=std_logic lab=end}
C {lab_pin.sym} 720 -30 0 0 {name=p38 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 720 0 0 0 {name=p39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 30 0 0 {name=p40 sig_type=std_logic lab=sn}
C {ipin.sym} -200 -400 0 0 {name=p41 lab=en}
C {ipin.sym} -200 -370 0 0 {name=p42 lab=vbn}
C {opin.sym} -100 -400 0 0 {name=p43 lab=end}
C {iopin.sym} -200 -340 0 0 {name=p44 lab=vdd33}
C {iopin.sym} -200 -310 0 0 {name=p45 lab=vss}
