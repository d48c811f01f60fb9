v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Wp 1u: input inverter on vdd12} -640 -110 0 0 0.2 0.2 {}
T {Wn 0.5u} -640 90 0 0 0.2 0.2 {}
T {pull-down} -190 190 0 0 0.2 0.2 {}
T {pull-down} 410 190 0 0 0.2 0.2 {}
T {pMOS} -190 -210 0 0 0.2 0.2 {}
T {pMOS} 410 -210 0 0 0.2 0.2 {}
T {keeper} -190 440 0 0 0.2 0.2 {}
T {keeper} 410 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 -100 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 100 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -250 200 0 0 {name=M3 l=0.45u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 350 200 0 0 {name=M4 l=0.45u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -250 -200 0 0 {name=M5 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 350 -200 0 0 {name=M6 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -250 450 0 0 {name=M7 l=3u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 350 450 0 0 {name=M8 l=3u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -680 -130 0 0 {name=p1 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} -680 -70 0 0 {name=p2 sig_type=std_logic lab=inb}
C {lab_pin.sym} -720 -100 0 0 {name=p3 sig_type=std_logic lab=in}
C {lab_pin.sym} -680 -100 0 0 {name=p4 sig_type=std_logic lab=vdd12}
C {lab_pin.sym} -680 70 0 0 {name=p5 sig_type=std_logic lab=inb}
C {lab_pin.sym} -720 100 0 0 {name=p6 sig_type=std_logic lab=in}
C {lab_pin.sym} -680 130 0 0 {name=p7 sig_type=std_logic lab=vss}
C {lab_pin.sym} -680 100 0 0 {name=p8 sig_type=std_logic lab=vss}
C {lab_pin.sym} -230 170 0 0 {name=p9 sig_type=std_logic lab=outb}
C {lab_pin.sym} -270 200 0 0 {name=p10 sig_type=std_logic lab=in}
C {lab_pin.sym} -230 230 0 0 {name=p11 sig_type=std_logic lab=vss}
C {lab_pin.sym} -230 200 0 0 {name=p12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 370 170 0 0 {name=p13 sig_type=std_logic lab=out}
C {lab_pin.sym} 330 200 0 0 {name=p14 sig_type=std_logic lab=inb}
C {lab_pin.sym} 370 230 0 0 {name=p15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 370 200 0 0 {name=p16 sig_type=std_logic lab=vss}
C {lab_pin.sym} -230 -230 0 0 {name=p17 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} -230 -170 0 0 {name=p18 sig_type=std_logic lab=outb}
C {lab_pin.sym} -270 -200 0 0 {name=p19 sig_type=std_logic lab=out}
C {lab_pin.sym} -230 -200 0 0 {name=p20 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 370 -230 0 0 {name=p21 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 370 -170 0 0 {name=p22 sig_type=std_logic lab=out}
C {lab_pin.sym} 330 -200 0 0 {name=p23 sig_type=std_logic lab=outb}
C {lab_pin.sym} 370 -200 0 0 {name=p24 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} -230 420 0 0 {name=p25 sig_type=std_logic lab=outb}
C {lab_pin.sym} -270 450 0 0 {name=p26 sig_type=std_logic lab=out}
C {lab_pin.sym} -230 480 0 0 {name=p27 sig_type=std_logic lab=vss}
C {lab_pin.sym} -230 450 0 0 {name=p28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 370 420 0 0 {name=p29 sig_type=std_logic lab=out}
C {lab_pin.sym} 330 450 0 0 {name=p30 sig_type=std_logic lab=outb}
C {lab_pin.sym} 370 480 0 0 {name=p31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 370 450 0 0 {name=p32 sig_type=std_logic lab=vss}
C {ipin.sym} -400 -400 0 0 {name=p33 lab=in}
C {opin.sym} -400 -370 0 0 {name=p34 lab=out}
C {opin.sym} -400 -340 0 0 {name=p35 lab=outb}
C {iopin.sym} -400 -310 0 0 {name=p36 lab=vdd12}
C {iopin.sym} -400 -280 0 0 {name=p37 lab=vdd33}
C {iopin.sym} -400 -250 0 0 {name=p38 lab=vss}
