v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Wp 2.5u: 2.5x Wn} 90 -110 0 0 0.2 0.2 {}
T {Wn 1u: light load on end} 90 50 0 0 0.2 0.2 {}
T {Wp 6u: taper 2.5x} 410 -110 0 0 0.2 0.2 {}
T {Wn 2.5u: taper 2.5x} 410 50 0 0 0.2 0.2 {}
T {Wp 4u: opens gp within about 3 ns; faster kicks the well above vdd33 through the gate} 730 -110 0 0 0.2 0.2 {}
T {Wn 5u: closes, slower than opening} 730 50 0 0 0.2 0.2 {}
T {Wp 2.5u: 2.5x Wn} 90 290 0 0 0.2 0.2 {}
T {Wn 1u: light load on end} 90 450 0 0 0.2 0.2 {}
T {Wp 8u: closes, gn into 0.4 pF} 410 290 0 0 0.2 0.2 {}
T {Wn 4u: opens, about 2x the pull-up} 410 450 0 0 0.2 0.2 {}
N -20 -60 -60 -60 {}
N -60 -60 -60 0 {}
N -60 0 -60 60 {}
N -60 60 -20 60 {}
N 20 -30 20 0 {}
N 20 0 20 30 {}
N 20 -90 20 -140 {}
N 20 90 20 140 {}
N 20 -60 60 -60 {}
N 60 -60 60 -140 {}
N 20 60 60 60 {}
N 60 60 60 140 {}
N 300 -60 260 -60 {}
N 260 -60 260 0 {}
N 260 0 260 60 {}
N 260 60 300 60 {}
N 340 -30 340 0 {}
N 340 0 340 30 {}
N 340 -90 340 -140 {}
N 340 90 340 140 {}
N 340 -60 380 -60 {}
N 380 -60 380 -140 {}
N 340 60 380 60 {}
N 380 60 380 140 {}
N 620 -60 580 -60 {}
N 580 -60 580 0 {}
N 580 0 580 60 {}
N 580 60 620 60 {}
N 660 -30 660 0 {}
N 660 0 660 30 {}
N 660 -90 660 -140 {}
N 660 90 660 140 {}
N 660 -60 700 -60 {}
N 700 -60 700 -140 {}
N 660 60 700 60 {}
N 700 60 700 140 {}
N -20 340 -60 340 {}
N -60 340 -60 400 {}
N -60 400 -60 460 {}
N -60 460 -20 460 {}
N 20 370 20 400 {}
N 20 400 20 430 {}
N 20 310 20 260 {}
N 20 490 20 540 {}
N 20 340 60 340 {}
N 60 340 60 260 {}
N 20 460 60 460 {}
N 60 460 60 540 {}
N 300 340 260 340 {}
N 260 340 260 400 {}
N 260 400 260 460 {}
N 260 460 300 460 {}
N 340 370 340 400 {}
N 340 400 340 430 {}
N 340 310 340 260 {}
N 340 490 340 540 {}
N 340 340 380 340 {}
N 380 340 380 260 {}
N 340 460 380 460 {}
N 380 460 380 540 {}
N 20 -140 60 -140 {}
N 60 -140 340 -140 {}
N 340 -140 380 -140 {}
N 380 -140 660 -140 {}
N 660 -140 700 -140 {}
N 700 -140 960 -140 {}
N 20 140 60 140 {}
N 60 140 340 140 {}
N 340 140 380 140 {}
N 380 140 660 140 {}
N 660 140 700 140 {}
N 700 140 960 140 {}
N 20 260 60 260 {}
N 60 260 340 260 {}
N 340 260 380 260 {}
N 380 260 960 260 {}
N 20 540 60 540 {}
N 60 540 340 540 {}
N 340 540 380 540 {}
N 380 540 960 540 {}
N -240 0 -60 0 {}
N -60 60 -60 340 {}
N 20 0 140 0 {}
N 140 0 260 0 {}
N 340 0 460 0 {}
N 460 0 580 0 {}
N 660 0 900 0 {}
N 20 400 140 400 {}
N 140 400 260 400 {}
N 340 400 900 400 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -60 0 0 {name=M1 l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 60 0 0 {name=M2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 -60 0 0 {name=M3 l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 60 0 0 {name=M4 l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -60 0 0 {name=M5 l=0.45u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 60 0 0 {name=M6 l=0.45u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 340 0 0 {name=M7 l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 460 0 0 {name=M8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 340 0 0 {name=M9 l=0.45u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 460 0 0 {name=M10 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} 140 0 0 0 {name=p1 sig_type=std_logic lab=gp_stage1}
C {lab_wire.sym} 460 0 0 0 {name=p2 sig_type=std_logic lab=gp_stage2}
C {lab_wire.sym} 140 400 0 0 {name=p3 sig_type=std_logic lab=gn_stage1}
C {lab_pin.sym} 960 140 0 1 {name=p4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 260 0 1 {name=p5 sig_type=std_logic lab=vdd33}
C {ipin.sym} -240 0 0 0 {name=p41 lab=end}
C {opin.sym} 900 400 0 0 {name=p42 lab=gn}
C {opin.sym} 900 0 0 0 {name=p43 lab=gp}
C {iopin.sym} 960 -140 0 0 {name=p44 lab=vdd33}
C {iopin.sym} 960 540 0 0 {name=p45 lab=vss}
