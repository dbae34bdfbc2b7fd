v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -20 40 -20 {}
L 4 -40 160 40 160 {}
L 4 -40 -20 -40 160 {}
L 4 40 -20 40 160 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=inp dir=in}
L 4 -60 0 -40 0 {}
T {inp} -35 -5 0 0 0.15 0.15 {}
B 5 -62.5 17.5 -57.5 22.5 {name=inn dir=in}
L 4 -60 20 -40 20 {}
T {inn} -35 15 0 0 0.15 0.15 {}
B 5 -62.5 37.5 -57.5 42.5 {name=outp dir=out}
L 4 -60 40 -40 40 {}
T {outp} -35 35 0 0 0.15 0.15 {}
B 5 -62.5 57.5 -57.5 62.5 {name=outn dir=out}
L 4 -60 60 -40 60 {}
T {outn} -35 55 0 0 0.15 0.15 {}
B 5 -62.5 77.5 -57.5 82.5 {name=vcm dir=in}
L 4 -60 80 -40 80 {}
T {vcm} -35 75 0 0 0.15 0.15 {}
B 5 -62.5 97.5 -57.5 102.5 {name=ibias dir=inout}
L 4 -60 100 -40 100 {}
T {ibias} -35 95 0 0 0.15 0.15 {}
B 5 -62.5 117.5 -57.5 122.5 {name=vdd dir=inout}
L 4 -60 120 -40 120 {}
T {vdd} -35 115 0 0 0.15 0.15 {}
B 5 -62.5 137.5 -57.5 142.5 {name=vss dir=inout}
L 4 -60 140 -40 140 {}
T {vss} -35 135 0 0 0.15 0.15 {}
T {@symname} -35 -40 0 0 0.2 0.2 {}
T {@name} -35 -55 0 0 0.2 0.2 {}
