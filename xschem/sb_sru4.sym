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
L 4 -40 120 40 120 {}
L 4 -40 -20 -40 120 {}
L 4 40 -20 40 120 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=a dir=inout}
L 4 -60 0 -40 0 {}
T {a} -35 -5 0 0 0.15 0.15 {}
B 5 -62.5 17.5 -57.5 22.5 {name=vg dir=inout}
L 4 -60 20 -40 20 {}
T {vg} -35 15 0 0 0.15 0.15 {}
B 5 -62.5 37.5 -57.5 42.5 {name=dump dir=inout}
L 4 -60 40 -40 40 {}
T {dump} -35 35 0 0 0.15 0.15 {}
B 5 -62.5 57.5 -57.5 62.5 {name=phi dir=in}
L 4 -60 60 -40 60 {}
T {phi} -35 55 0 0 0.15 0.15 {}
B 5 -62.5 77.5 -57.5 82.5 {name=phib dir=in}
L 4 -60 80 -40 80 {}
T {phib} -35 75 0 0 0.15 0.15 {}
B 5 -62.5 97.5 -57.5 102.5 {name=vss dir=inout}
L 4 -60 100 -40 100 {}
T {vss} -35 95 0 0 0.15 0.15 {}
T {@symname} -35 -40 0 0 0.2 0.2 {}
T {@name} -35 -55 0 0 0.2 0.2 {}
