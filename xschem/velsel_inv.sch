v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Wp 2u: about 2.5x Wn for equal edges} 90 -90 0 0 0.2 0.2 {}
T {Wn 0.8u: loads up to about 35 fF (four nand3 inputs and a bit line)} 90 70 0 0 0.2 0.2 {}
N -160 -140 20 -140 {lab=vdd33}
N 20 -140 60 -140 {lab=vdd33}
N 20 -140 20 -90 {lab=vdd33}
N 20 -60 60 -60 {lab=vdd33}
N 60 -60 60 -140 {lab=vdd33}
N 20 -30 20 0 {lab=y}
N 20 0 20 30 {lab=y}
N 20 0 140 0 {lab=y}
N -20 -60 -60 -60 {lab=a}
N -60 -60 -60 0 {lab=a}
N -60 0 -60 60 {lab=a}
N -60 60 -20 60 {lab=a}
N -160 0 -60 0 {lab=a}
N 20 90 20 140 {lab=vss}
N 20 60 60 60 {lab=vss}
N 60 60 60 140 {lab=vss}
N -160 140 20 140 {lab=vss}
N 20 140 60 140 {lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -60 0 0 {name=M1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 60 0 0 {name=M2 l=0.45u w=0.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {ipin.sym} -160 0 0 0 {name=p9 lab=a}
C {opin.sym} 140 0 0 0 {name=p10 lab=y}
C {iopin.sym} -160 -140 0 1 {name=p11 lab=vdd33}
C {iopin.sym} -160 140 0 1 {name=p12 lab=vss}
