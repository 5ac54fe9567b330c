v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 0 80 0 {}
L 4 -80 240 80 240 {}
L 4 -80 0 -80 240 {}
L 4 80 0 80 240 {}
L 4 0 -20 0 0 {}
B 5 -2.5 -22.5 2.5 -17.5 {name=vdd dir=inout}
T {vdd} 4 -20 0 0 0.2 0.2 {}
L 4 0 260 0 240 {}
B 5 -2.5 257.5 2.5 262.5 {name=vss dir=inout}
T {vss} 4 260 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=inp dir=in}
T {inp} -76 14 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=inn dir=in}
T {inn} -76 34 0 0 0.2 0.2 {}
L 4 100 20 80 20 {}
B 5 97.5 17.5 102.5 22.5 {name=out dir=out}
T {out} 20 14 0 0 0.2 0.2 {}
L 4 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=fsrc dir=inout}
T {fsrc} -76 54 0 0 0.2 0.2 {}
L 4 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=prog0 dir=in}
T {prog0} -76 74 0 0 0.2 0.2 {}
L 4 -100 100 -80 100 {}
B 5 -102.5 97.5 -97.5 102.5 {name=prog1 dir=in}
T {prog1} -76 94 0 0 0.2 0.2 {}
L 4 -100 120 -80 120 {}
B 5 -102.5 117.5 -97.5 122.5 {name=prog2 dir=in}
T {prog2} -76 114 0 0 0.2 0.2 {}
L 4 -100 140 -80 140 {}
B 5 -102.5 137.5 -97.5 142.5 {name=prog3 dir=in}
T {prog3} -76 134 0 0 0.2 0.2 {}
L 4 -100 160 -80 160 {}
B 5 -102.5 157.5 -97.5 162.5 {name=prog4 dir=in}
T {prog4} -76 154 0 0 0.2 0.2 {}
L 4 -100 180 -80 180 {}
B 5 -102.5 177.5 -97.5 182.5 {name=prog5 dir=in}
T {prog5} -76 174 0 0 0.2 0.2 {}
L 4 -100 200 -80 200 {}
B 5 -102.5 197.5 -97.5 202.5 {name=prog6 dir=in}
T {prog6} -76 194 0 0 0.2 0.2 {}
L 4 -100 220 -80 220 {}
B 5 -102.5 217.5 -97.5 222.5 {name=prog7 dir=in}
T {prog7} -76 214 0 0 0.2 0.2 {}
L 4 100 40 80 40 {}
B 5 97.5 37.5 102.5 42.5 {name=read_done dir=out}
T {read_done} 20 34 0 0 0.2 0.2 {}
T {@symname} -80 270 0 0 0.25 0.25 {}
T {@name} -80 -40 0 0 0.25 0.25 {}
