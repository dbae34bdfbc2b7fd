v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=inn}
C {opin.sym} -400 -320 0 0 {name=p3 lab=out}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=ibias}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=ibias}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {bias diode} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MP2 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vdd}
T {20 uA tail} 340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MP3 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=y}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vdd}
T {10 uA gain stage load} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MP4 l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=tail}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=inp}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=x1}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=tail}
T {weak inversion for gm, bulk on source for headroom at 0.4 V, slow} 940 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP5 l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=tail}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=inn}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=x2}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=tail}
T {matches MP4, weak inversion for gm} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MN1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=x1}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=x1}
C {lab_pin.sym} 1520 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=vss}
T {mirror load, same density as MN3} 1540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MN2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l25 lab=x2}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=x1}
C {lab_pin.sym} 20 290 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 20 260 0 0 {name=l28 lab=vss}
T {mirror load} 40 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 260 0 0 {name=MN3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 230 0 0 {name=l29 lab=y}
C {lab_pin.sym} 280 260 0 0 {name=l30 lab=x2}
C {lab_pin.sym} 320 290 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 320 260 0 0 {name=l32 lab=vss}
T {gain stage, 10 uA at balance like MN1} 340 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 260 0 0 {name=MPI4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 230 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 580 260 0 0 {name=l34 lab=y}
C {lab_pin.sym} 620 290 0 0 {name=l35 lab=z1}
C {lab_pin.sym} 620 260 0 0 {name=l36 lab=vdd}
T {small first inverter, y moves slowly} 640 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 260 0 0 {name=MNI4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 230 0 0 {name=l37 lab=z1}
C {lab_pin.sym} 880 260 0 0 {name=l38 lab=y}
C {lab_pin.sym} 920 290 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 920 260 0 0 {name=l40 lab=vss}
T {small first inverter, y moves slowly} 940 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 260 0 0 {name=MPI5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 230 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1180 260 0 0 {name=l42 lab=z1}
C {lab_pin.sym} 1220 290 0 0 {name=l43 lab=z2}
C {lab_pin.sym} 1220 260 0 0 {name=l44 lab=vdd}
T {taper} 1240 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 260 0 0 {name=MNI5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 230 0 0 {name=l45 lab=z2}
C {lab_pin.sym} 1480 260 0 0 {name=l46 lab=z1}
C {lab_pin.sym} 1520 290 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1520 260 0 0 {name=l48 lab=vss}
T {taper} 1540 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=MPI6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} -20 520 0 0 {name=l50 lab=z2}
C {lab_pin.sym} 20 550 0 0 {name=l51 lab=out}
C {lab_pin.sym} 20 520 0 0 {name=l52 lab=vdd}
T {drives the latch reset gate} 40 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 520 0 0 {name=MNI6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 490 0 0 {name=l53 lab=out}
C {lab_pin.sym} 280 520 0 0 {name=l54 lab=z2}
C {lab_pin.sym} 320 550 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 320 520 0 0 {name=l56 lab=vss}
T {drives the latch reset gate} 340 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 520 0 0 {name=C10 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 600 490 0 0 {name=l57 lab=tail}
C {lab_pin.sym} 600 550 0 0 {name=l58 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 520 0 0 {name=C11 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 900 490 0 0 {name=l59 lab=x1}
C {lab_pin.sym} 900 550 0 0 {name=l60 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 520 0 0 {name=C12 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 490 0 0 {name=l61 lab=x2}
C {lab_pin.sym} 1200 550 0 0 {name=l62 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 520 0 0 {name=C13 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1500 490 0 0 {name=l63 lab=y}
C {lab_pin.sym} 1500 550 0 0 {name=l64 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 780 0 0 {name=C14 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 750 0 0 {name=l65 lab=ibias}
C {lab_pin.sym} 0 810 0 0 {name=l66 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 780 0 0 {name=C15 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 300 750 0 0 {name=l67 lab=z1}
C {lab_pin.sym} 300 810 0 0 {name=l68 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 780 0 0 {name=C16 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 600 750 0 0 {name=l69 lab=z2}
C {lab_pin.sym} 600 810 0 0 {name=l70 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 780 0 0 {name=C17 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 900 750 0 0 {name=l71 lab=out}
C {lab_pin.sym} 900 810 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5000 -2000 0 0 {name=MBYP l=5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4980 -2000 0 0 {name=lbyp1 lab=ibias}
C {lab_pin.sym} 5020 -2030 0 0 {name=lbyp2 lab=vdd}
C {lab_pin.sym} 5020 -1970 0 0 {name=lbyp3 lab=vdd}
C {lab_pin.sym} 5020 -2000 0 0 {name=lbyp4 lab=vdd}
T {10u/5u gate to vdd, about 0.6 pF: holds the bias line against this block's switching kicks} 5040 -2020 0 0 0.2 0.2 {}
