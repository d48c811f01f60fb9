v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Wp 2u, gate b: the pair pulls up at half the inverter's strength, and t_close follows that edge} 90 -210 0 0 0.2 0.2 {}
T {Same as M1, gate a: the nand3 sees the inverter's 2.8u of gate; nearest y, so while enabled an address change moves y through M2 alone} 90 -90 0 0 0.2 0.2 {}
T {Wn 0.8u: as the inverter it replaces, so en falls as fast} 90 70 0 0 0.2 0.2 {}
T {Same as M3} 330 70 0 0 0.2 0.2 {}
N -160 -260 20 -260 {lab=vdd33}
N 20 -260 60 -260 {lab=vdd33}
N 20 -260 20 -210 {lab=vdd33}
N 20 -180 60 -180 {lab=vdd33}
N 60 -180 60 -260 {lab=vdd33}
N 20 -150 20 -90 {lab=n1}
N 20 -60 60 -60 {lab=vdd33}
N 60 -60 60 -180 {lab=vdd33}
N 20 -30 20 0 {lab=y}
N 20 0 20 30 {lab=y}
N 20 0 260 0 {lab=y}
N 260 0 260 30 {lab=y}
N 260 0 400 0 {lab=y}
N -20 -180 -60 -180 {lab=b}
N -60 -180 -60 60 {lab=b}
N -60 60 -20 60 {lab=b}
N -160 -180 -60 -180 {lab=b}
N -20 -60 -100 -60 {lab=a}
N -100 -60 -100 180 {lab=a}
N -100 180 200 180 {lab=a}
N 200 180 200 60 {lab=a}
N 200 60 220 60 {lab=a}
N -160 -60 -100 -60 {lab=a}
N 20 90 20 140 {lab=vss}
N 20 60 60 60 {lab=vss}
N 60 60 60 140 {lab=vss}
N 260 90 260 140 {lab=vss}
N 260 60 300 60 {lab=vss}
N 300 60 300 140 {lab=vss}
N 20 140 60 140 {lab=vss}
N 60 140 260 140 {lab=vss}
N 260 140 300 140 {lab=vss}
N -160 240 300 240 {lab=vss}
N 300 140 300 240 {lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -180 0 0 {name=M1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -60 0 0 {name=M2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 60 0 0 {name=M3 l=0.45u w=0.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 60 0 0 {name=M4 l=0.45u w=0.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} 20 -120 0 0 {name=p1 sig_type=std_logic lab=n1}
C {ipin.sym} -160 -180 0 0 {name=p2 lab=b}
C {ipin.sym} -160 -60 0 0 {name=p3 lab=a}
C {opin.sym} 400 0 0 0 {name=p4 lab=y}
C {iopin.sym} -160 -260 0 1 {name=p5 lab=vdd33}
C {iopin.sym} -160 240 0 1 {name=p6 lab=vss}
