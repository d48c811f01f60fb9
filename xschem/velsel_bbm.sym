v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -30 40 -30 {}
L 4 40 -30 40 30 {}
L 4 40 30 -40 30 {}
L 4 -40 30 -40 -30 {}
L 4 -60 -20 -40 -20 {}
L 4 -60 -10 -40 -10 {}
L 4 40 -20 60 -20 {}
L 4 -60 10 -40 10 {}
L 4 -60 20 -40 20 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=en dir=in}
B 5 -62.5 -12.5 -57.5 -7.5 {name=vbn dir=in}
B 5 57.5 -22.5 62.5 -17.5 {name=end dir=out}
B 5 -62.5 7.5 -57.5 12.5 {name=vdd33 dir=inout}
B 5 -62.5 17.5 -57.5 22.5 {name=vss dir=inout}
T {@symname} -35 -5 0 0 0.2 0.2 {}
T {@name} -35 32 0 0 0.2 0.2 {}
T {en} -37 -24 0 0 0.12 0.12 {}
T {vbn} -37 -14 0 0 0.12 0.12 {}
T {end} 37 -24 0 1 0.12 0.12 {}
T {vdd33} -37 6 0 0 0.12 0.12 {}
T {vss} -37 16 0 0 0.12 0.12 {}
