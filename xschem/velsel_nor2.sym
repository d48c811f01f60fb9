v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -40 -40 10 {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 10 {}
L 4 -40 10 40 10 {}
L 4 -60 -30 -40 -30 {}
L 4 -60 -20 -40 -20 {}
L 4 -60 -10 -40 -10 {}
L 4 -60 0 -40 0 {}
L 4 40 -30 60 -30 {}
B 5 -62.5 -32.5 -57.5 -27.5 {name=a dir=in}
B 5 -62.5 -22.5 -57.5 -17.5 {name=b dir=in}
B 5 57.5 -32.5 62.5 -27.5 {name=y dir=out}
B 5 -62.5 -12.5 -57.5 -7.5 {name=vdd33 dir=inout}
B 5 -62.5 -2.5 -57.5 2.5 {name=vss dir=inout}
T {@symname} -35 -65 0 0 0.2 0.2 {}
T {@name} -35 12 0 0 0.2 0.2 {}
T {a} -37 -34 0 0 0.12 0.12 {}
T {b} -37 -24 0 0 0.12 0.12 {}
T {y} 37 -34 0 1 0.12 0.12 {}
T {vdd33} -37 -14 0 0 0.12 0.12 {}
T {vss} -37 -4 0 0 0.12 0.12 {}
