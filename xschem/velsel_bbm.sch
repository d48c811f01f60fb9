v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Precharge 2u: resets x within about 1 ns when en falls} 90 -180 0 0 0.2 0.2 {}
T {Switch 1u: joins x to the leg only while en is high} 90 -50 0 0 0.2 0.2 {}
T {Leg 2u/4u, 8 um2: mirrors vbn 1:1, conducts only while x moves} 90 130 0 0 0.2 0.2 {}
T {MIM 4.5u x 4.5u, 31 fF, with about 8 fF of gates and the drawn wire: t_close = C dV / I, 41 ns at tt} 90 230 0 0 0.2 0.2 {}
T {Schmitt trigger, pMOS stack 1u, nMOS stack 0.5u, feedback 0.5u: switches near x = 1.2 V at tt} 420 -400 0 0 0.2 0.2 {}
T {Buffer 2u/0.8u then 4u/1.6u: end edges below 0.2 ns into the gate driver} 820 -430 0 0 0.2 0.2 {}
N 20 -120 20 -90 {}
N 20 -90 20 -60 {}
N 20 0 20 30 {}
N 20 30 20 60 {}
N -240 -90 -60 -90 {}
N -60 -90 -60 -150 {}
N -60 -150 -20 -150 {}
N -60 -90 -60 -30 {}
N -60 -30 -20 -30 {}
N -240 90 -20 90 {}
N 20 -180 20 -360 {}
N 20 -150 60 -150 {}
N 60 -150 60 -360 {}
N 20 -30 60 -30 {}
N 60 -30 60 90 {}
N 20 90 60 90 {}
N 60 90 60 320 {}
N 20 120 20 320 {}
N 20 -90 100 -90 {}
N 100 -90 160 -90 {}
N 160 -90 260 -90 {}
N 260 -90 440 -90 {}
N 160 -90 160 -30 {}
N 160 30 160 320 {}
N 500 -300 500 -360 {}
N 500 -240 500 -210 {}
N 500 -210 500 -180 {}
N 500 -210 580 -210 {}
N 580 -210 680 -210 {}
N 500 -120 500 -60 {}
N 500 -60 500 0 {}
N 500 -60 640 -60 {}
N 640 -180 640 -60 {}
N 640 -60 640 60 {}
N 500 60 500 90 {}
N 500 90 500 120 {}
N 500 90 580 90 {}
N 580 90 680 90 {}
N 500 180 500 320 {}
N 460 -270 440 -270 {}
N 440 -270 440 -150 {}
N 440 -150 460 -150 {}
N 440 -150 440 -90 {}
N 440 -90 440 30 {}
N 440 30 460 30 {}
N 440 30 440 150 {}
N 440 150 460 150 {}
N 500 -270 520 -270 {}
N 500 -150 520 -150 {}
N 500 30 520 30 {}
N 500 150 520 150 {}
N 680 -180 700 -180 {}
N 680 -150 700 -150 {}
N 680 30 700 30 {}
N 680 60 700 60 {}
N 640 -60 740 -60 {}
N 740 -60 820 -60 {}
N 900 -150 900 -360 {}
N 900 -120 940 -120 {}
N 940 -120 940 -360 {}
N 900 30 900 320 {}
N 900 0 940 0 {}
N 940 0 940 320 {}
N 860 -120 820 -120 {}
N 820 -120 820 -60 {}
N 820 -60 820 0 {}
N 820 0 860 0 {}
N 900 -90 900 -60 {}
N 900 -60 900 -30 {}
N 900 -60 980 -60 {}
N 980 -60 1060 -60 {}
N 1140 -150 1140 -360 {}
N 1140 -120 1180 -120 {}
N 1180 -120 1180 -360 {}
N 1140 30 1140 320 {}
N 1140 0 1180 0 {}
N 1180 0 1180 320 {}
N 1100 -120 1060 -120 {}
N 1060 -120 1060 -60 {}
N 1060 -60 1060 0 {}
N 1060 0 1100 0 {}
N 1140 -90 1140 -60 {}
N 1140 -60 1140 -30 {}
N 1140 -60 1280 -60 {}
N 20 -360 60 -360 {}
N 60 -360 500 -360 {}
N 500 -360 900 -360 {}
N 900 -360 940 -360 {}
N 940 -360 1140 -360 {}
N 1140 -360 1180 -360 {}
N 1180 -360 1280 -360 {}
N 20 320 60 320 {}
N 60 320 160 320 {}
N 160 320 260 320 {}
N 260 320 500 320 {}
N 500 320 900 320 {}
N 900 320 940 320 {}
N 940 320 1140 320 {}
N 1140 320 1180 320 {}
N 1180 320 1280 320 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -150 0 0 {name=M1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -30 0 0 {name=M2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 90 0 0 {name=M3 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 160 0 0 0 {name=C1 model=cap_cmim w=4.5e-6 l=4.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 -270 0 0 {name=M4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 -150 0 0 {name=M5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 -180 0 0 {name=M6 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 30 0 0 {name=M7 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 150 0 0 {name=M8 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 60 0 0 {name=M9 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 -120 0 0 {name=M10 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 0 0 0 {name=M11 l=0.45u w=0.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 -120 0 0 {name=M12 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 0 0 0 {name=M13 l=0.45u w=1.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} 100 -90 0 0 {name=p1 sig_type=std_logic lab=x}
C {lab_wire.sym} 20 30 0 0 {name=p2 sig_type=std_logic lab=tail}
C {lab_wire.sym} 580 -210 0 0 {name=p3 sig_type=std_logic lab=sp}
C {lab_wire.sym} 580 90 0 0 {name=p4 sig_type=std_logic lab=sn}
C {lab_wire.sym} 740 -60 0 0 {name=p5 sig_type=std_logic lab=s}
C {lab_wire.sym} 980 -60 0 0 {name=p6 sig_type=std_logic lab=sb}
C {lab_pin.sym} 520 -270 0 1 {name=p7 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 520 -150 0 1 {name=p8 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 520 30 0 1 {name=p9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 150 0 1 {name=p10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 -180 0 1 {name=p11 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 700 -150 0 1 {name=p12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 30 0 1 {name=p13 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 700 60 0 1 {name=p14 sig_type=std_logic lab=vss}
C {ipin.sym} -240 -90 0 0 {name=p41 lab=en}
C {ipin.sym} -240 90 0 0 {name=p42 lab=vbn}
C {opin.sym} 1280 -60 0 0 {name=p43 lab=end}
C {iopin.sym} 1280 -360 0 0 {name=p44 lab=vdd33}
C {iopin.sym} 1280 320 0 0 {name=p45 lab=vss}
