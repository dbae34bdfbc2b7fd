v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=clk}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=comp}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=run}
C {opin.sym} -400 -280 0 0 {name=p4 lab=phi}
C {opin.sym} -400 -240 0 0 {name=p5 lab=phib}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPS1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=sd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {fast pull-up clears the delay at clk low} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MNS1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=sd}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=sds}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
T {switch above the starved device} 340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MNS2 l=3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=sds}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
T {starved pull-down sets the set pulse width} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=CS model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l13 lab=sd}
C {lab_pin.sym} 900 30 0 0 {name=l14 lab=vss}
T {38 fF} 940 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPIS2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l16 lab=sd}
C {lab_pin.sym} 1220 30 0 0 {name=l17 lab=sd2}
C {lab_pin.sym} 1220 0 0 0 {name=l18 lab=vdd}
T {small, slow input edge} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MNIS2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l19 lab=sd2}
C {lab_pin.sym} 1480 0 0 0 {name=l20 lab=sd}
C {lab_pin.sym} 1520 30 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 1520 0 0 0 {name=l22 lab=vss}
T {small, slow input edge} 1540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MPIS3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} -20 260 0 0 {name=l24 lab=sd2}
C {lab_pin.sym} 20 290 0 0 {name=l25 lab=clkdb}
C {lab_pin.sym} 20 260 0 0 {name=l26 lab=vdd}
T {minimum load gate} 40 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 260 0 0 {name=MNIS3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 230 0 0 {name=l27 lab=clkdb}
C {lab_pin.sym} 280 260 0 0 {name=l28 lab=sd2}
C {lab_pin.sym} 320 290 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 320 260 0 0 {name=l30 lab=vss}
T {minimum load gate} 340 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 260 0 0 {name=MPSa l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 230 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 580 260 0 0 {name=l32 lab=clk}
C {lab_pin.sym} 620 290 0 0 {name=l33 lab=setn}
C {lab_pin.sym} 620 260 0 0 {name=l34 lab=vdd}
T {set, gated by run} 640 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 260 0 0 {name=MNSa l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 230 0 0 {name=l35 lab=setn}
C {lab_pin.sym} 880 260 0 0 {name=l36 lab=clk}
C {lab_pin.sym} 920 290 0 0 {name=l37 lab=s_s1}
C {lab_pin.sym} 920 260 0 0 {name=l38 lab=vss}
T {set, gated by run} 940 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 260 0 0 {name=MPSb l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 230 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1180 260 0 0 {name=l40 lab=clkdb}
C {lab_pin.sym} 1220 290 0 0 {name=l41 lab=setn}
C {lab_pin.sym} 1220 260 0 0 {name=l42 lab=vdd}
T {set, gated by run} 1240 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 260 0 0 {name=MNSb l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 230 0 0 {name=l43 lab=s_s1}
C {lab_pin.sym} 1480 260 0 0 {name=l44 lab=clkdb}
C {lab_pin.sym} 1520 290 0 0 {name=l45 lab=s_s2}
C {lab_pin.sym} 1520 260 0 0 {name=l46 lab=vss}
T {set, gated by run} 1540 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=MPSc l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} -20 520 0 0 {name=l48 lab=run}
C {lab_pin.sym} 20 550 0 0 {name=l49 lab=setn}
C {lab_pin.sym} 20 520 0 0 {name=l50 lab=vdd}
T {set, gated by run} 40 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 520 0 0 {name=MNSc l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 490 0 0 {name=l51 lab=s_s2}
C {lab_pin.sym} 280 520 0 0 {name=l52 lab=run}
C {lab_pin.sym} 320 550 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 320 520 0 0 {name=l54 lab=vss}
T {set, gated by run} 340 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 520 0 0 {name=MPB1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 490 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 580 520 0 0 {name=l56 lab=q}
C {lab_pin.sym} 620 550 0 0 {name=l57 lab=bd}
C {lab_pin.sym} 620 520 0 0 {name=l58 lab=vdd}
T {fast pull-up ends blanking at once when q falls} 640 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 520 0 0 {name=MNB1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 490 0 0 {name=l59 lab=bd}
C {lab_pin.sym} 880 520 0 0 {name=l60 lab=q}
C {lab_pin.sym} 920 550 0 0 {name=l61 lab=bds}
C {lab_pin.sym} 920 520 0 0 {name=l62 lab=vss}
T {switch above the starved device} 940 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 520 0 0 {name=MNB2 l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 490 0 0 {name=l63 lab=bds}
C {lab_pin.sym} 1180 520 0 0 {name=l64 lab=vdd}
C {lab_pin.sym} 1220 550 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 1220 520 0 0 {name=l66 lab=vss}
T {starved pull-down, about 10 ns blanking} 1240 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 520 0 0 {name=CB model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 490 0 0 {name=l67 lab=bd}
C {lab_pin.sym} 1500 550 0 0 {name=l68 lab=vss}
T {97 fF} 1540 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=MPIB2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} -20 780 0 0 {name=l70 lab=bd}
C {lab_pin.sym} 20 810 0 0 {name=l71 lab=qd}
C {lab_pin.sym} 20 780 0 0 {name=l72 lab=vdd}
T {small, slow input edge} 40 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 780 0 0 {name=MNIB2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 750 0 0 {name=l73 lab=qd}
C {lab_pin.sym} 280 780 0 0 {name=l74 lab=bd}
C {lab_pin.sym} 320 810 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 320 780 0 0 {name=l76 lab=vss}
T {small, slow input edge} 340 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 780 0 0 {name=MPRa l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 750 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 580 780 0 0 {name=l78 lab=comp}
C {lab_pin.sym} 620 810 0 0 {name=l79 lab=rn}
C {lab_pin.sym} 620 780 0 0 {name=l80 lab=vdd}
T {reset only after blanking and outside set} 640 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 780 0 0 {name=MNRa l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 750 0 0 {name=l81 lab=rn}
C {lab_pin.sym} 880 780 0 0 {name=l82 lab=comp}
C {lab_pin.sym} 920 810 0 0 {name=l83 lab=r_s1}
C {lab_pin.sym} 920 780 0 0 {name=l84 lab=vss}
T {reset only after blanking and outside set} 940 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 780 0 0 {name=MPRb l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 750 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 1180 780 0 0 {name=l86 lab=qd}
C {lab_pin.sym} 1220 810 0 0 {name=l87 lab=rn}
C {lab_pin.sym} 1220 780 0 0 {name=l88 lab=vdd}
T {reset only after blanking and outside set} 1240 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 780 0 0 {name=MNRb l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 750 0 0 {name=l89 lab=r_s1}
C {lab_pin.sym} 1480 780 0 0 {name=l90 lab=qd}
C {lab_pin.sym} 1520 810 0 0 {name=l91 lab=r_s2}
C {lab_pin.sym} 1520 780 0 0 {name=l92 lab=vss}
T {reset only after blanking and outside set} 1540 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=MPRc l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} -20 1040 0 0 {name=l94 lab=setn}
C {lab_pin.sym} 20 1070 0 0 {name=l95 lab=rn}
C {lab_pin.sym} 20 1040 0 0 {name=l96 lab=vdd}
T {reset only after blanking and outside set} 40 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1040 0 0 {name=MNRc l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1010 0 0 {name=l97 lab=r_s2}
C {lab_pin.sym} 280 1040 0 0 {name=l98 lab=setn}
C {lab_pin.sym} 320 1070 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 320 1040 0 0 {name=l100 lab=vss}
T {reset only after blanking and outside set} 340 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1040 0 0 {name=MPQa l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1010 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 580 1040 0 0 {name=l102 lab=setn}
C {lab_pin.sym} 620 1070 0 0 {name=l103 lab=q}
C {lab_pin.sym} 620 1040 0 0 {name=l104 lab=vdd}
T {latch, drives three gates} 640 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1040 0 0 {name=MNQa l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1010 0 0 {name=l105 lab=q}
C {lab_pin.sym} 880 1040 0 0 {name=l106 lab=qb}
C {lab_pin.sym} 920 1070 0 0 {name=l107 lab=q_s1}
C {lab_pin.sym} 920 1040 0 0 {name=l108 lab=vss}
T {qb nearest q: the inner node never floats as qb falls} 940 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1040 0 0 {name=MPQb l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1010 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 1180 1040 0 0 {name=l110 lab=qb}
C {lab_pin.sym} 1220 1070 0 0 {name=l111 lab=q}
C {lab_pin.sym} 1220 1040 0 0 {name=l112 lab=vdd}
T {latch, drives three gates} 1240 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1040 0 0 {name=MNQb l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1010 0 0 {name=l113 lab=q_s1}
C {lab_pin.sym} 1480 1040 0 0 {name=l114 lab=setn}
C {lab_pin.sym} 1520 1070 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 1520 1040 0 0 {name=l116 lab=vss}
T {latch, drives three gates} 1540 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=MPQBa l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} -20 1300 0 0 {name=l118 lab=rn}
C {lab_pin.sym} 20 1330 0 0 {name=l119 lab=qb}
C {lab_pin.sym} 20 1300 0 0 {name=l120 lab=vdd}
T {latch, run low holds reset} 40 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1300 0 0 {name=MNQBa l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1270 0 0 {name=l121 lab=qb}
C {lab_pin.sym} 280 1300 0 0 {name=l122 lab=q}
C {lab_pin.sym} 320 1330 0 0 {name=l123 lab=qb_s1}
C {lab_pin.sym} 320 1300 0 0 {name=l124 lab=vss}
T {q nearest qb: the inner nodes never float as q falls} 340 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1300 0 0 {name=MPQBb l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1270 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} 580 1300 0 0 {name=l126 lab=run}
C {lab_pin.sym} 620 1330 0 0 {name=l127 lab=qb}
C {lab_pin.sym} 620 1300 0 0 {name=l128 lab=vdd}
T {latch, run low holds reset} 640 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1300 0 0 {name=MNQBb l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1270 0 0 {name=l129 lab=qb_s1}
C {lab_pin.sym} 880 1300 0 0 {name=l130 lab=run}
C {lab_pin.sym} 920 1330 0 0 {name=l131 lab=qb_s2}
C {lab_pin.sym} 920 1300 0 0 {name=l132 lab=vss}
T {latch, run low holds reset} 940 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1300 0 0 {name=MPQBc l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1270 0 0 {name=l133 lab=vdd}
C {lab_pin.sym} 1180 1300 0 0 {name=l134 lab=q}
C {lab_pin.sym} 1220 1330 0 0 {name=l135 lab=qb}
C {lab_pin.sym} 1220 1300 0 0 {name=l136 lab=vdd}
T {latch, run low holds reset} 1240 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1300 0 0 {name=MNQBc l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1270 0 0 {name=l137 lab=qb_s2}
C {lab_pin.sym} 1480 1300 0 0 {name=l138 lab=rn}
C {lab_pin.sym} 1520 1330 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 1520 1300 0 0 {name=l140 lab=vss}
T {latch, run low holds reset} 1540 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1300 0 0 {name=MPQBd l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1270 0 0 {name=l300 lab=vdd}
C {lab_pin.sym} 1780 1300 0 0 {name=l301 lab=run}
C {lab_pin.sym} 1820 1330 0 0 {name=l302 lab=qb_s1}
C {lab_pin.sym} 1820 1300 0 0 {name=l303 lab=vdd}
T {minimum size: with run low, q and run both hold their NMOS off, so this holds qb_s1 at vdd} 1840 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1560 0 0 {name=MPIA1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=l141 lab=vdd}
C {lab_pin.sym} -20 1560 0 0 {name=l142 lab=qb}
C {lab_pin.sym} 20 1590 0 0 {name=l143 lab=a1}
C {lab_pin.sym} 20 1560 0 0 {name=l144 lab=vdd}
T {driver taper, P twice N} 40 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1560 0 0 {name=MNIA1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1530 0 0 {name=l145 lab=a1}
C {lab_pin.sym} 280 1560 0 0 {name=l146 lab=qb}
C {lab_pin.sym} 320 1590 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 320 1560 0 0 {name=l148 lab=vss}
T {driver taper, P twice N} 340 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1560 0 0 {name=MPIA2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1530 0 0 {name=l149 lab=vdd}
C {lab_pin.sym} 580 1560 0 0 {name=l150 lab=a1}
C {lab_pin.sym} 620 1590 0 0 {name=l151 lab=a2}
C {lab_pin.sym} 620 1560 0 0 {name=l152 lab=vdd}
T {driver taper, P twice N} 640 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1560 0 0 {name=MNIA2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1530 0 0 {name=l153 lab=a2}
C {lab_pin.sym} 880 1560 0 0 {name=l154 lab=a1}
C {lab_pin.sym} 920 1590 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 920 1560 0 0 {name=l156 lab=vss}
T {driver taper, P twice N} 940 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1560 0 0 {name=MPIA3 l=0.13u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1530 0 0 {name=l157 lab=vdd}
C {lab_pin.sym} 1180 1560 0 0 {name=l158 lab=a2}
C {lab_pin.sym} 1220 1590 0 0 {name=l159 lab=phi}
C {lab_pin.sym} 1220 1560 0 0 {name=l160 lab=vdd}
T {0.3 ns edges into 0.7 pF} 1240 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1560 0 0 {name=MNIA3 l=0.13u w=6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1530 0 0 {name=l161 lab=phi}
C {lab_pin.sym} 1480 1560 0 0 {name=l162 lab=a2}
C {lab_pin.sym} 1520 1590 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 1520 1560 0 0 {name=l164 lab=vss}
T {0.3 ns edges into 0.7 pF} 1540 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1820 0 0 {name=MPIB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 0 {name=l165 lab=vdd}
C {lab_pin.sym} -20 1820 0 0 {name=l166 lab=q}
C {lab_pin.sym} 20 1850 0 0 {name=l167 lab=b1}
C {lab_pin.sym} 20 1820 0 0 {name=l168 lab=vdd}
T {same as A1} 40 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1820 0 0 {name=MNIB1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1790 0 0 {name=l169 lab=b1}
C {lab_pin.sym} 280 1820 0 0 {name=l170 lab=q}
C {lab_pin.sym} 320 1850 0 0 {name=l171 lab=vss}
C {lab_pin.sym} 320 1820 0 0 {name=l172 lab=vss}
T {same as A1} 340 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1820 0 0 {name=MPIB2D l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1790 0 0 {name=l173 lab=vdd}
C {lab_pin.sym} 580 1820 0 0 {name=l174 lab=b1}
C {lab_pin.sym} 620 1850 0 0 {name=l175 lab=b2}
C {lab_pin.sym} 620 1820 0 0 {name=l176 lab=vdd}
T {same as A2} 640 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1820 0 0 {name=MNIB2D l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1790 0 0 {name=l177 lab=b2}
C {lab_pin.sym} 880 1820 0 0 {name=l178 lab=b1}
C {lab_pin.sym} 920 1850 0 0 {name=l179 lab=vss}
C {lab_pin.sym} 920 1820 0 0 {name=l180 lab=vss}
T {same as A2} 940 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1820 0 0 {name=MPIB3 l=0.13u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1790 0 0 {name=l181 lab=vdd}
C {lab_pin.sym} 1180 1820 0 0 {name=l182 lab=b2}
C {lab_pin.sym} 1220 1850 0 0 {name=l183 lab=phib}
C {lab_pin.sym} 1220 1820 0 0 {name=l184 lab=vdd}
T {same as A3} 1240 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1820 0 0 {name=MNIB3 l=0.13u w=6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1790 0 0 {name=l185 lab=phib}
C {lab_pin.sym} 1480 1820 0 0 {name=l186 lab=b2}
C {lab_pin.sym} 1520 1850 0 0 {name=l187 lab=vss}
C {lab_pin.sym} 1520 1820 0 0 {name=l188 lab=vss}
T {same as A3} 1540 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2080 0 0 {name=MPIX1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2050 0 0 {name=l189 lab=vdd}
C {lab_pin.sym} -20 2080 0 0 {name=l190 lab=a1}
C {lab_pin.sym} 20 2110 0 0 {name=l191 lab=b1}
C {lab_pin.sym} 20 2080 0 0 {name=l192 lab=vdd}
T {half of A1, cross-coupled pairs keep phi and phib edges together} 40 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2080 0 0 {name=MNIX1 l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2050 0 0 {name=l193 lab=b1}
C {lab_pin.sym} 280 2080 0 0 {name=l194 lab=a1}
C {lab_pin.sym} 320 2110 0 0 {name=l195 lab=vss}
C {lab_pin.sym} 320 2080 0 0 {name=l196 lab=vss}
T {half of A1, cross-coupled pairs keep phi and phib edges together} 340 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2080 0 0 {name=MPIX2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2050 0 0 {name=l197 lab=vdd}
C {lab_pin.sym} 580 2080 0 0 {name=l198 lab=b1}
C {lab_pin.sym} 620 2110 0 0 {name=l199 lab=a1}
C {lab_pin.sym} 620 2080 0 0 {name=l200 lab=vdd}
T {half of A1} 640 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2080 0 0 {name=MNIX2 l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2050 0 0 {name=l201 lab=a1}
C {lab_pin.sym} 880 2080 0 0 {name=l202 lab=b1}
C {lab_pin.sym} 920 2110 0 0 {name=l203 lab=vss}
C {lab_pin.sym} 920 2080 0 0 {name=l204 lab=vss}
T {half of A1} 940 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2080 0 0 {name=MPIX3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2050 0 0 {name=l205 lab=vdd}
C {lab_pin.sym} 1180 2080 0 0 {name=l206 lab=a2}
C {lab_pin.sym} 1220 2110 0 0 {name=l207 lab=b2}
C {lab_pin.sym} 1220 2080 0 0 {name=l208 lab=vdd}
T {half of A2} 1240 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2080 0 0 {name=MNIX3 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2050 0 0 {name=l209 lab=b2}
C {lab_pin.sym} 1480 2080 0 0 {name=l210 lab=a2}
C {lab_pin.sym} 1520 2110 0 0 {name=l211 lab=vss}
C {lab_pin.sym} 1520 2080 0 0 {name=l212 lab=vss}
T {half of A2} 1540 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2340 0 0 {name=MPIX4 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2310 0 0 {name=l213 lab=vdd}
C {lab_pin.sym} -20 2340 0 0 {name=l214 lab=b2}
C {lab_pin.sym} 20 2370 0 0 {name=l215 lab=a2}
C {lab_pin.sym} 20 2340 0 0 {name=l216 lab=vdd}
T {half of A2} 40 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2340 0 0 {name=MNIX4 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2310 0 0 {name=l217 lab=a2}
C {lab_pin.sym} 280 2340 0 0 {name=l218 lab=b2}
C {lab_pin.sym} 320 2370 0 0 {name=l219 lab=vss}
C {lab_pin.sym} 320 2340 0 0 {name=l220 lab=vss}
T {half of A2} 340 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 2340 0 0 {name=C10 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 600 2310 0 0 {name=l221 lab=sd}
C {lab_pin.sym} 600 2370 0 0 {name=l222 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 2340 0 0 {name=C11 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 900 2310 0 0 {name=l223 lab=sds}
C {lab_pin.sym} 900 2370 0 0 {name=l224 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 2340 0 0 {name=C12 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1200 2310 0 0 {name=l225 lab=sd2}
C {lab_pin.sym} 1200 2370 0 0 {name=l226 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 2340 0 0 {name=C13 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1500 2310 0 0 {name=l227 lab=clkdb}
C {lab_pin.sym} 1500 2370 0 0 {name=l228 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 2600 0 0 {name=C14 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 2570 0 0 {name=l229 lab=setn}
C {lab_pin.sym} 0 2630 0 0 {name=l230 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 2600 0 0 {name=C15 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 300 2570 0 0 {name=l231 lab=bd}
C {lab_pin.sym} 300 2630 0 0 {name=l232 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 2600 0 0 {name=C16 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 600 2570 0 0 {name=l233 lab=bds}
C {lab_pin.sym} 600 2630 0 0 {name=l234 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 2600 0 0 {name=C17 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 900 2570 0 0 {name=l235 lab=qd}
C {lab_pin.sym} 900 2630 0 0 {name=l236 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 2600 0 0 {name=C18 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1200 2570 0 0 {name=l237 lab=rn}
C {lab_pin.sym} 1200 2630 0 0 {name=l238 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 2600 0 0 {name=C19 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1500 2570 0 0 {name=l239 lab=q}
C {lab_pin.sym} 1500 2630 0 0 {name=l240 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 2860 0 0 {name=C20 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 2830 0 0 {name=l241 lab=qb}
C {lab_pin.sym} 0 2890 0 0 {name=l242 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 2860 0 0 {name=C21 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 300 2830 0 0 {name=l243 lab=a1}
C {lab_pin.sym} 300 2890 0 0 {name=l244 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 2860 0 0 {name=C22 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 600 2830 0 0 {name=l245 lab=a2}
C {lab_pin.sym} 600 2890 0 0 {name=l246 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 2860 0 0 {name=C23 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 900 2830 0 0 {name=l247 lab=b1}
C {lab_pin.sym} 900 2890 0 0 {name=l248 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 2860 0 0 {name=C24 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1200 2830 0 0 {name=l249 lab=b2}
C {lab_pin.sym} 1200 2890 0 0 {name=l250 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 2860 0 0 {name=C25 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1500 2830 0 0 {name=l251 lab=phi}
C {lab_pin.sym} 1500 2890 0 0 {name=l252 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 3120 0 0 {name=C26 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 3090 0 0 {name=l253 lab=phib}
C {lab_pin.sym} 0 3150 0 0 {name=l254 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 3120 0 0 {name=C27 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 300 3090 0 0 {name=l255 lab=s_s1}
C {lab_pin.sym} 300 3150 0 0 {name=l256 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 3120 0 0 {name=C28 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 600 3090 0 0 {name=l257 lab=s_s2}
C {lab_pin.sym} 600 3150 0 0 {name=l258 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 3120 0 0 {name=C29 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 900 3090 0 0 {name=l259 lab=r_s1}
C {lab_pin.sym} 900 3150 0 0 {name=l260 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 3120 0 0 {name=C30 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1200 3090 0 0 {name=l261 lab=r_s2}
C {lab_pin.sym} 1200 3150 0 0 {name=l262 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 3120 0 0 {name=C31 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1500 3090 0 0 {name=l263 lab=q_s1}
C {lab_pin.sym} 1500 3150 0 0 {name=l264 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 3380 0 0 {name=C32 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 3350 0 0 {name=l265 lab=qb_s1}
C {lab_pin.sym} 0 3410 0 0 {name=l266 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 3380 0 0 {name=C33 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 300 3350 0 0 {name=l267 lab=qb_s2}
C {lab_pin.sym} 300 3410 0 0 {name=l268 lab=vss}
