v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Wp 1u: 1.2 V inverter, drives the 18 fF gate of M4} -840 -110 0 0 0.2 0.2 {}
T {Wn 0.5u: half of Wp} -840 90 0 0 0.2 0.2 {}
T {8u/0.45u, 36x the pMOS W/L: flips at vdd12 1.08 V, vdd33 3.465 V, ss, -40 C} -240 190 0 0 0.2 0.2 {}
T {Same as M3} 560 190 0 0 0.2 0.2 {}
T {0.5u/1u: weak, so the pull-down wins; sets the out rise time} -240 -210 0 0 0.2 0.2 {}
T {Same as M5} 560 -210 0 0 0.2 0.2 {}
T {Keeper 0.3u/3u: without vdd12 the cell still latches to full rails} -240 440 0 0 0.2 0.2 {}
T {Same as M7} 560 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 -100 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 100 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 200 0 0 {name=M3 l=0.45u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 200 0 0 {name=M4 l=0.45u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -200 0 0 {name=M5 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -200 0 0 {name=M6 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 450 0 0 {name=M7 l=3u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 450 0 0 {name=M8 l=3u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -880 -130 0 0 {name=p1 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} -880 -70 0 0 {name=p2 sig_type=std_logic lab=inb}
C {lab_pin.sym} -920 -100 0 0 {name=p3 sig_type=std_logic lab=in}
C {lab_pin.sym} -880 -100 0 0 {name=p4 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} -880 70 0 0 {name=p5 sig_type=std_logic lab=inb}
C {lab_pin.sym} -920 100 0 0 {name=p6 sig_type=std_logic lab=in}
C {lab_pin.sym} -880 130 0 0 {name=p7 sig_type=std_logic lab=vss}
C {lab_pin.sym} -880 100 0 0 {name=p8 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 170 0 0 {name=p9 sig_type=std_logic lab=outb}
C {lab_pin.sym} -320 200 0 0 {name=p10 sig_type=std_logic lab=in}
C {lab_pin.sym} -280 230 0 0 {name=p11 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 200 0 0 {name=p12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 170 0 0 {name=p13 sig_type=std_logic lab=out}
C {lab_pin.sym} 480 200 0 0 {name=p14 sig_type=std_logic lab=inb}
C {lab_pin.sym} 520 230 0 0 {name=p15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 200 0 0 {name=p16 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 -230 0 0 {name=p17 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} -280 -170 0 0 {name=p18 sig_type=std_logic lab=outb}
C {lab_pin.sym} -320 -200 0 0 {name=p19 sig_type=std_logic lab=out}
C {lab_pin.sym} -280 -200 0 0 {name=p20 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 520 -230 0 0 {name=p21 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 520 -170 0 0 {name=p22 sig_type=std_logic lab=out}
C {lab_pin.sym} 480 -200 0 0 {name=p23 sig_type=std_logic lab=outb}
C {lab_pin.sym} 520 -200 0 0 {name=p24 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} -280 420 0 0 {name=p25 sig_type=std_logic lab=outb}
C {lab_pin.sym} -320 450 0 0 {name=p26 sig_type=std_logic lab=out}
C {lab_pin.sym} -280 480 0 0 {name=p27 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 450 0 0 {name=p28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 420 0 0 {name=p29 sig_type=std_logic lab=out}
C {lab_pin.sym} 480 450 0 0 {name=p30 sig_type=std_logic lab=outb}
C {lab_pin.sym} 520 480 0 0 {name=p31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 450 0 0 {name=p32 sig_type=std_logic lab=vss}
C {ipin.sym} -1000 -400 0 0 {name=p33 lab=in}
C {opin.sym} -1000 -370 0 0 {name=p34 lab=out}
C {opin.sym} -1000 -340 0 0 {name=p35 lab=outb}
C {iopin.sym} -1000 -310 0 0 {name=p36 lab=vdd12}
C {iopin.sym} -1000 -280 0 0 {name=p37 lab=vdd33}
C {iopin.sym} -1000 -250 0 0 {name=p38 lab=vss}
