v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Precharge 2u: resets x within about 1 ns when en falls} 60 -250 0 0 0.2 0.2 {}
T {Switch 1u: joins x to the leg only while en is high} 60 -50 0 0 0.2 0.2 {}
T {Leg 2u/4u, 8 um2: mirrors vbn 1:1, conducts only while x moves} 60 100 0 0 0.2 0.2 {}
T {MIM 4.5u x 4.5u, 31 fF, with about 11 fF of gates and wire: t_close = C dV / I, 44 ns at tt} 120 40 0 0 0.2 0.2 {}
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
T {Estimated x wire} 280 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 260 0 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 260 -30 0 0 {name=p15 sig_type=std_logic lab=x}
C {lab_pin.sym} 260 30 0 0 {name=p16 sig_type=std_logic lab=vss}
T {Schmitt trigger, pMOS stack 1u, nMOS stack 0.5u, feedback 0.5u: switches near x = 1.2 V at tt} 560 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -250 0 0 {name=M4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -250 0 0 {name=p17 sig_type=std_logic lab=x}
C {lab_pin.sym} 520 -280 0 0 {name=p18 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 520 -250 0 0 {name=p19 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 520 -220 0 0 {name=p20 sig_type=std_logic lab=sp}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -150 0 0 {name=M5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -150 0 0 {name=p21 sig_type=std_logic lab=x}
C {lab_pin.sym} 520 -180 0 0 {name=p22 sig_type=std_logic lab=sp}
C {lab_pin.sym} 520 -150 0 0 {name=p23 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 520 -120 0 0 {name=p24 sig_type=std_logic lab=s}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -150 0 0 {name=M6 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -150 0 0 {name=p25 sig_type=std_logic lab=s}
C {lab_pin.sym} 720 -180 0 0 {name=p26 sig_type=std_logic lab=sp}
C {lab_pin.sym} 720 -150 0 0 {name=p27 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 720 -120 0 0 {name=p28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 0 0 0 {name=M7 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 0 0 0 {name=p29 sig_type=std_logic lab=x}
C {lab_pin.sym} 520 -30 0 0 {name=p30 sig_type=std_logic lab=s}
C {lab_pin.sym} 520 0 0 0 {name=p31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 30 0 0 {name=p32 sig_type=std_logic lab=sn}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 100 0 0 {name=M8 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 100 0 0 {name=p33 sig_type=std_logic lab=x}
C {lab_pin.sym} 520 70 0 0 {name=p34 sig_type=std_logic lab=sn}
C {lab_pin.sym} 520 100 0 0 {name=p35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 130 0 0 {name=p36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 0 0 0 {name=M9 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 0 0 0 {name=p37 sig_type=std_logic lab=s}
C {lab_pin.sym} 720 -30 0 0 {name=p38 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 720 0 0 0 {name=p39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 30 0 0 {name=p40 sig_type=std_logic lab=sn}
T {Buffer 2u/0.8u then 4u/1.6u: end edges below 0.2 ns into the gate driver} 900 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -200 0 0 {name=M10 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -200 0 0 {name=p46 sig_type=std_logic lab=s}
C {lab_pin.sym} 920 -230 0 0 {name=p47 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 920 -200 0 0 {name=p48 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 920 -170 0 0 {name=p49 sig_type=std_logic lab=sb}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=M11 l=0.45u w=0.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 880 0 0 0 {name=p50 sig_type=std_logic lab=s}
C {lab_pin.sym} 920 -30 0 0 {name=p51 sig_type=std_logic lab=sb}
C {lab_pin.sym} 920 0 0 0 {name=p52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 30 0 0 {name=p53 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -200 0 0 {name=M12 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 -200 0 0 {name=p54 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1120 -230 0 0 {name=p55 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 1120 -200 0 0 {name=p56 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 1120 -170 0 0 {name=p57 sig_type=std_logic lab=end}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 0 0 0 {name=M13 l=0.45u w=1.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 0 0 0 {name=p58 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1120 -30 0 0 {name=p59 sig_type=std_logic lab=end}
C {lab_pin.sym} 1120 0 0 0 {name=p60 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 30 0 0 {name=p61 sig_type=std_logic lab=vss}
C {ipin.sym} -200 -400 0 0 {name=p41 lab=en}
C {ipin.sym} -200 -370 0 0 {name=p42 lab=vbn}
C {opin.sym} -100 -400 0 0 {name=p43 lab=end}
C {iopin.sym} -200 -340 0 0 {name=p44 lab=vdd33}
C {iopin.sym} -200 -310 0 0 {name=p45 lab=vss}
