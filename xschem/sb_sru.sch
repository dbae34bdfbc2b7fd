v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=a}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=vg}
C {iopin.sym} -300 -140 0 0 {name=p3 lab=dump}
C {ipin.sym} -300 -110 0 0 {name=p4 lab=phi}
C {ipin.sym} -300 -80 0 0 {name=p5 lab=phib}
C {iopin.sym} -300 -50 0 0 {name=p6 lab=vss}
C {sg13g2_pr/rhigh.sym} 0 -100 0 0 {name=R1 w=1u l=43.5u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -130 0 0 {name=l1 lab=a}
C {lab_pin.sym} 0 -70 0 0 {name=l2 lab=x}
T {1u x 43.5u, 64.5 kOhm at tt: with the switch's 13 kOhm the unit is 78 kOhm, centring D at 0.51} 20 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 50 0 0 {name=M1 l=1.6u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 50 0 0 {name=l3 lab=phi}
C {lab_pin.sym} 20 20 0 0 {name=l4 lab=x}
C {lab_pin.sym} 20 80 0 0 {name=l5 lab=vg}
C {lab_pin.sym} 20 50 0 0 {name=l6 lab=vss}
T {0.5u/1.6u: 13 kOhm at VG = 0.25 V, 16% of the unit, so Ron's small corner spread narrows D's} 40 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M2 l=1.6u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l7 lab=phib}
C {lab_pin.sym} 20 170 0 0 {name=l8 lab=x}
C {lab_pin.sym} 20 230 0 0 {name=l9 lab=dump}
C {lab_pin.sym} 20 200 0 0 {name=l10 lab=vss}
T {equal to M1, so the resistor sees the same load in both phases} 40 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 -100 0 0 {name=C1 lvs_ignore=open model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 200 -130 0 0 {name=l11 lab=x}
C {lab_pin.sym} 200 -70 0 0 {name=l12 lab=vss}
T {wire load of the switch node} 220 -110 0 0 0.2 0.2 {}
