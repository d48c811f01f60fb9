v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {M1 diode 2u/4u, 8 um2: sets vbn for 2 uA, same size as every leg} -160 170 0 0 0.2 0.2 {}
T {M2 link: carries ibias onto vbn, opens while vdd33 is down} 80 -140 0 0 0.2 0.2 {}
T {M3 gate capacitor, about 0.45 pF: holds vbn when a leg starts} -160 200 0 0 0.2 0.2 {}
N -160 -200 60 -200 {}
N 20 -100 60 -100 {}
N 60 -100 60 -200 {}
N -160 -160 -20 -160 {}
N -20 -160 -20 -130 {}
N -20 -100 -60 -100 {}
N -20 -70 -20 0 {}
N -20 0 -20 30 {}
N -60 60 -80 60 {}
N -80 60 -80 0 {}
N -80 0 -20 0 {}
N -20 60 20 60 {}
N 20 60 20 140 {}
N -20 90 -20 140 {}
N -20 0 60 0 {}
N 60 0 120 0 {}
N 120 0 120 60 {}
N 120 60 160 60 {}
N 120 0 320 0 {}
N 320 0 440 0 {}
N 200 30 240 30 {}
N 240 30 240 60 {}
N 200 60 240 60 {}
N 240 60 240 140 {}
N 200 90 200 140 {}
N -160 140 -20 140 {}
N -20 140 20 140 {}
N 20 140 200 140 {}
N 200 140 240 140 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -40 60 0 0 {name=M1 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -100 0 1 {name=M2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 60 0 0 {name=M3 l=10u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -60 -100 0 0 {name=p1 sig_type=std_logic lab=vss}
C {lab_wire.sym} 60 0 0 0 {name=p2 sig_type=std_logic lab=vbn}
C {ipin.sym} -160 -160 0 0 {name=p9 lab=ibias}
C {opin.sym} 440 0 0 0 {name=p10 lab=vbn}
C {iopin.sym} -160 -200 0 1 {name=p11 lab=vdd33}
C {iopin.sym} -160 140 0 1 {name=p12 lab=vss}
