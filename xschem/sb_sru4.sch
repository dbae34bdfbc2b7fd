v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -500 0 0 {name=p1 lab=a}
C {iopin.sym} -300 -470 0 0 {name=p2 lab=vg}
C {iopin.sym} -300 -440 0 0 {name=p3 lab=dump}
C {ipin.sym} -300 -410 0 0 {name=p4 lab=phi}
C {ipin.sym} -300 -380 0 0 {name=p5 lab=phib}
C {iopin.sym} -300 -350 0 0 {name=p6 lab=vss}
C {sg13g2_pr/rhigh.sym} 0 -400 0 0 {name=R1 w=1u l=43.5u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -430 0 0 {name=l1 lab=a}
C {lab_pin.sym} 0 -370 0 0 {name=l2 lab=n1}
C {sg13g2_pr/rhigh.sym} 0 -300 0 0 {name=R2 w=1u l=43.5u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -330 0 0 {name=l3 lab=n1}
C {lab_pin.sym} 0 -270 0 0 {name=l4 lab=n2}
C {sg13g2_pr/rhigh.sym} 0 -200 0 0 {name=R3 w=1u l=43.5u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -230 0 0 {name=l5 lab=n2}
C {lab_pin.sym} 0 -170 0 0 {name=l6 lab=n3}
C {sg13g2_pr/rhigh.sym} 0 -100 0 0 {name=R4 w=1u l=43.5u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -130 0 0 {name=l7 lab=n3}
C {lab_pin.sym} 0 -70 0 0 {name=l8 lab=x}
T {unit rhigh, as sb_sru, four in series (258 kOhm at tt)} 20 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -400 0 0 {name=M1 l=1.6u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -400 0 0 {name=l9 lab=phi}
C {lab_pin.sym} 420 -430 0 0 {name=l10 lab=x}
C {lab_pin.sym} 420 -370 0 0 {name=l11 lab=s1}
C {lab_pin.sym} 420 -400 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -300 0 0 {name=M2 l=1.6u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -300 0 0 {name=l13 lab=phi}
C {lab_pin.sym} 420 -330 0 0 {name=l14 lab=s1}
C {lab_pin.sym} 420 -270 0 0 {name=l15 lab=s2}
C {lab_pin.sym} 420 -300 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -200 0 0 {name=M3 l=1.6u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -200 0 0 {name=l17 lab=phi}
C {lab_pin.sym} 420 -230 0 0 {name=l18 lab=s2}
C {lab_pin.sym} 420 -170 0 0 {name=l19 lab=s3}
C {lab_pin.sym} 420 -200 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -100 0 0 {name=M4 l=1.6u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -100 0 0 {name=l21 lab=phi}
C {lab_pin.sym} 420 -130 0 0 {name=l22 lab=s3}
C {lab_pin.sym} 420 -70 0 0 {name=l23 lab=vg}
C {lab_pin.sym} 420 -100 0 0 {name=l24 lab=vss}
T {unit switch, as sb_sru. Four in series keep the unit's 16% share, all at VG} 440 -420 0 0 0.2 0.2 {}
T {and none at a node that carries the signal} 440 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 50 0 0 {name=M5 l=1.6u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 50 0 0 {name=l25 lab=phib}
C {lab_pin.sym} 420 20 0 0 {name=l26 lab=x}
C {lab_pin.sym} 420 80 0 0 {name=l27 lab=d1}
C {lab_pin.sym} 420 50 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 150 0 0 {name=M6 l=1.6u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 150 0 0 {name=l43 lab=phib}
C {lab_pin.sym} 420 120 0 0 {name=l44 lab=d1}
C {lab_pin.sym} 420 180 0 0 {name=l45 lab=d2}
C {lab_pin.sym} 420 150 0 0 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 250 0 0 {name=M7 l=1.6u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 250 0 0 {name=l47 lab=phib}
C {lab_pin.sym} 420 220 0 0 {name=l48 lab=d2}
C {lab_pin.sym} 420 280 0 0 {name=l49 lab=d3}
C {lab_pin.sym} 420 250 0 0 {name=l50 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 350 0 0 {name=M8 l=1.6u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 350 0 0 {name=l51 lab=phib}
C {lab_pin.sym} 420 320 0 0 {name=l52 lab=d3}
C {lab_pin.sym} 420 380 0 0 {name=l53 lab=dump}
C {lab_pin.sym} 420 350 0 0 {name=l54 lab=vss}
T {four unit switches, as the phi string, dump the string's end while phi is low.} 440 30 0 0 0.2 0.2 {}
T {With a single switch here x moved by three switch drops at every phase change,} 440 50 0 0 0.2 0.2 {}
T {and charging the string's node capacitance took about 2% of the branch's current} 440 70 0 0 0.2 0.2 {}
T {from the virtual ground, so R_in and R_Q read high and Q rose by as much} 440 90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 200 0 0 {name=C1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l29 lab=n1}
C {lab_pin.sym} 800 230 0 0 {name=l30 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 200 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 900 170 0 0 {name=l31 lab=n2}
C {lab_pin.sym} 900 230 0 0 {name=l32 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 200 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1000 170 0 0 {name=l33 lab=n3}
C {lab_pin.sym} 1000 230 0 0 {name=l34 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1100 200 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1100 170 0 0 {name=l35 lab=x}
C {lab_pin.sym} 1100 230 0 0 {name=l36 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 200 0 0 {name=C5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1200 170 0 0 {name=l37 lab=s1}
C {lab_pin.sym} 1200 230 0 0 {name=l38 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1300 200 0 0 {name=C6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1300 170 0 0 {name=l39 lab=s2}
C {lab_pin.sym} 1300 230 0 0 {name=l40 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 200 0 0 {name=C7 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1400 170 0 0 {name=l41 lab=s3}
C {lab_pin.sym} 1400 230 0 0 {name=l42 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 200 0 0 {name=C8 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1500 170 0 0 {name=l55 lab=d1}
C {lab_pin.sym} 1500 230 0 0 {name=l56 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 200 0 0 {name=C9 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1600 170 0 0 {name=l57 lab=d2}
C {lab_pin.sym} 1600 230 0 0 {name=l58 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1700 200 0 0 {name=C10 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1700 170 0 0 {name=l59 lab=d3}
C {lab_pin.sym} 1700 230 0 0 {name=l60 lab=vss}
T {wire load of each inner node, as on sb_sru's switch node} 800 250 0 0 0.2 0.2 {}
