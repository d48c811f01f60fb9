v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Wp 1u: one inverter gate, 6 fF} 80 -180 0 0 0.2 0.2 {}
T {Same as M1} 320 -180 0 0 0.2 0.2 {}
T {Same as M1} 560 -180 0 0 0.2 0.2 {}
T {Wn 1.2u: three in series, about as strong as one pMOS} 80 -40 0 0 0.2 0.2 {}
T {Same as M4} 80 80 0 0 0.2 0.2 {}
T {Same as M4} 80 200 0 0 0.2 0.2 {}
N 20 -260 60 -260 {}
N 60 -260 260 -260 {}
N 260 -260 300 -260 {}
N 300 -260 500 -260 {}
N 500 -260 540 -260 {}
N 540 -260 720 -260 {}
N 20 -190 20 -260 {}
N 260 -190 260 -260 {}
N 500 -190 500 -260 {}
N 20 -160 60 -160 {}
N 60 -160 60 -260 {}
N 260 -160 300 -160 {}
N 300 -160 300 -260 {}
N 500 -160 540 -160 {}
N 540 -160 540 -260 {}
N 20 -130 20 -80 {}
N 260 -130 260 -80 {}
N 500 -130 500 -80 {}
N 20 -80 260 -80 {}
N 260 -80 500 -80 {}
N 500 -80 720 -80 {}
N 20 -80 20 -50 {}
N 20 10 20 40 {}
N 20 40 20 70 {}
N 20 130 20 160 {}
N 20 160 20 190 {}
N 20 250 20 320 {}
N 20 -20 60 -20 {}
N 60 -20 60 100 {}
N 20 100 60 100 {}
N 60 100 60 220 {}
N 20 220 60 220 {}
N 60 220 60 320 {}
N 20 320 60 320 {}
N 60 320 720 320 {}
N -240 -20 -60 -20 {}
N -60 -20 -20 -20 {}
N -60 -20 -60 -160 {}
N -60 -160 -20 -160 {}
N -240 100 -100 100 {}
N -100 100 -20 100 {}
N -100 100 -100 -200 {}
N -100 -200 180 -200 {}
N 180 -200 180 -160 {}
N 180 -160 220 -160 {}
N -240 220 -140 220 {}
N -140 220 -20 220 {}
N -140 220 -140 -220 {}
N -140 -220 420 -220 {}
N 420 -220 420 -160 {}
N 420 -160 460 -160 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -160 0 0 {name=M1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -160 0 0 {name=M2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 -160 0 0 {name=M3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -20 0 0 {name=M4 l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=M5 l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 220 0 0 {name=M6 l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} 20 40 0 0 {name=p1 sig_type=std_logic lab=n1}
C {lab_wire.sym} 20 160 0 0 {name=p2 sig_type=std_logic lab=n2}
C {ipin.sym} -240 -20 0 0 {name=p25 lab=a}
C {ipin.sym} -240 100 0 0 {name=p26 lab=b}
C {ipin.sym} -240 220 0 0 {name=p27 lab=c}
C {opin.sym} 720 -80 0 0 {name=p28 lab=y}
C {iopin.sym} 720 -260 0 0 {name=p29 lab=vdd33}
C {iopin.sym} 720 320 0 0 {name=p30 lab=vss}
