v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 -60 60 {}
L 4 -60 -60 60 0 {}
L 4 -60 60 60 0 {}
L 4 -80 -40 -60 -40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=inp dir=in}
T {inp} -55 -46 0 0 0.2 0.2 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=inn dir=in}
T {inn} -55 -6 0 0 0.2 0.2 {}
L 4 60 0 80 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
T {out} 30 -12 0 0 0.2 0.2 {}
L 4 0 -30 0 -60 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
T {vdd} 4 -58 0 0 0.2 0.2 {}
L 4 0 30 0 60 {}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {vss} 4 44 0 0 0.2 0.2 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=ibias dir=in}
T {ibias} -55 34 0 0 0.2 0.2 {}
T {@symname} -40 70 0 0 0.25 0.25 {}
T {@name} -40 -80 0 0 0.25 0.25 {}
