v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=phi}
C {ipin.sym} -400 -370 0 0 {name=p2 lab=phib}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=run}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=trim0}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=trim1}
C {ipin.sym} -400 -250 0 0 {name=p6 lab=trim2}
C {ipin.sym} -400 -220 0 0 {name=p7 lab=trim3}
C {ipin.sym} -400 -190 0 0 {name=p8 lab=vcm}
C {iopin.sym} -400 -160 0 0 {name=p9 lab=ibias}
C {opin.sym} -400 -130 0 0 {name=p10 lab=vctrl}
C {iopin.sym} -400 -100 0 0 {name=p11 lab=vdd}
C {iopin.sym} -400 -70 0 0 {name=p12 lab=vss}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=R1 w=1u l=37.25u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=lev_hi}
T {top of the level divider: 12.6 uA, of which the branches draw 2.6 uA} 40 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 300 0 0 0 {name=R2 w=1u l=26.95u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 0 {name=l3 lab=lev_hi}
C {lab_pin.sym} 300 30 0 0 {name=l4 lab=lev_lo}
T {0.4 V between the levels: dV = 0.2 V on each side of the master's VG} 340 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 600 0 0 0 {name=R3 w=1u l=5.48u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l5 lab=lev_lo}
C {lab_pin.sym} 600 30 0 0 {name=l6 lab=vss}
T {lev_lo at 0.1 V lifts the mean of the levels, the master's VG, about 50 mV above the filter's VG. A filter unit carries DC current from the output common mode, so its switch's channel sits that far above its VG, and the master's pair, which carries no mean current, conducts like two filter units only there} 640 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MD1 w=50u l=40u ng=5 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 920 -30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 880 0 0 0 {name=l8 lab=lev_hi}
C {lab_pin.sym} 920 30 0 0 {name=l9 lab=vss}
C {lab_pin.sym} 920 0 0 0 {name=l10 lab=vss}
T {4 x 2000 um2 in 40 um long fingers, five a device so that the extracted netlist stays small: about 100 pF holds lev_hi against the reference kick} 940 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MD2 w=50u l=40u ng=5 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1220 -30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 1180 0 0 0 {name=l12 lab=lev_hi}
C {lab_pin.sym} 1220 30 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l14 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MD3 w=50u l=40u ng=5 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1520 -30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1480 0 0 0 {name=l16 lab=lev_hi}
C {lab_pin.sym} 1520 30 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 1520 0 0 0 {name=l18 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MD4 w=50u l=40u ng=5 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 20 170 0 0 {name=l19 lab=vss}
C {lab_pin.sym} -20 200 0 0 {name=l20 lab=lev_hi}
C {lab_pin.sym} 20 230 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l22 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 200 0 0 {name=MD5 w=50u l=40u ng=5 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 320 230 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 280 200 0 0 {name=l24 lab=lev_lo}
C {lab_pin.sym} 320 170 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 320 200 0 0 {name=l26 lab=vdd}
T {PMOS to vdd, since lev_lo is too low to invert an NMOS} 340 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=MD6 w=50u l=40u ng=5 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 620 230 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 580 200 0 0 {name=l28 lab=lev_lo}
C {lab_pin.sym} 620 170 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 620 200 0 0 {name=l30 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 200 0 0 {name=MD7 w=50u l=40u ng=5 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 920 230 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 880 200 0 0 {name=l32 lab=lev_lo}
C {lab_pin.sym} 920 170 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 920 200 0 0 {name=l34 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=MD8 w=50u l=40u ng=5 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1220 230 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1180 200 0 0 {name=l36 lab=lev_lo}
C {lab_pin.sym} 1220 170 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 1220 200 0 0 {name=l38 lab=vdd}
C {xschem/sb_sru.sym} 1500 200 0 0 {name=XU1}
C {lab_pin.sym} 1440 200 0 0 {name=l39 lab=lev_hi}
C {lab_pin.sym} 1440 220 0 0 {name=l40 lab=vgm_p}
C {lab_pin.sym} 1440 240 0 0 {name=l41 lab=dump_m}
C {lab_pin.sym} 1440 260 0 0 {name=l42 lab=phi}
C {lab_pin.sym} 1440 280 0 0 {name=l43 lab=phib}
C {lab_pin.sym} 1440 300 0 0 {name=l44 lab=vss}
C {xschem/sb_sru.sym} 0 400 0 0 {name=XU2}
C {lab_pin.sym} -60 400 0 0 {name=l45 lab=lev_lo}
C {lab_pin.sym} -60 420 0 0 {name=l46 lab=vgm_n}
C {lab_pin.sym} -60 440 0 0 {name=l47 lab=dump_m}
C {lab_pin.sym} -60 460 0 0 {name=l48 lab=phi}
C {lab_pin.sym} -60 480 0 0 {name=l49 lab=phib}
C {lab_pin.sym} -60 500 0 0 {name=l50 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 400 0 0 {name=CDM w=40u l=40u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 300 370 0 0 {name=l51 lab=dump_m}
C {lab_pin.sym} 300 430 0 0 {name=l52 lab=vss}
T {2.4 pF holds the dump node near VG while phi is high, when it has no DC path} 340 340 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 600 400 0 0 {name=CA[86:0] w=2.235u l=2.235u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 600 370 0 0 {name=l53 lab=ca}
C {lab_pin.sym} 600 430 0 0 {name=l54 lab=vss}
T {fixed half of Cref: 87 trim units in parallel, 0.683 pF drawn. The sheet's edges and wiring add about 40 fF a half in extraction, so the drawn half is 0.722 pF, and with code 8 0.785 pF. One unit geometry for every ratioed cap, because the 40 aF/um edge term does not track the area term over corners} 640 300 0 0 0.15 0.15 {}
T {top plate on ca: each block of one net is a single TopMetal1 sheet over a vss Metal5 bottom plate, which shields it from the substrate and keeps the edges of the sheet the only wiring capacitance} 640 320 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 900 400 0 0 {name=CB[86:0] w=2.235u l=2.235u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 900 370 0 0 {name=l55 lab=cb}
C {lab_pin.sym} 900 430 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MA1 w=1u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1220 370 0 0 {name=l57 lab=lev_hi}
C {lab_pin.sym} 1180 400 0 0 {name=l58 lab=p1}
C {lab_pin.sym} 1220 430 0 0 {name=l59 lab=ca}
C {lab_pin.sym} 1220 400 0 0 {name=l60 lab=vss}
T {1u/0.13u: Ron about 2 kOhm, tau 1.6 ns on the half} 1240 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 400 0 0 {name=MA2 w=1u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1520 370 0 0 {name=l61 lab=ca}
C {lab_pin.sym} 1480 400 0 0 {name=l62 lab=p2}
C {lab_pin.sym} 1520 430 0 0 {name=l63 lab=vgm_n}
C {lab_pin.sym} 1520 400 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MB1 w=1u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 20 570 0 0 {name=l65 lab=lev_lo}
C {lab_pin.sym} -20 600 0 0 {name=l66 lab=p1}
C {lab_pin.sym} 20 630 0 0 {name=l67 lab=cb}
C {lab_pin.sym} 20 600 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=MB2 w=1u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 320 570 0 0 {name=l69 lab=cb}
C {lab_pin.sym} 280 600 0 0 {name=l70 lab=p2}
C {lab_pin.sym} 320 630 0 0 {name=l71 lab=vgm_p}
C {lab_pin.sym} 320 600 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MTA0 w=1u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 620 570 0 0 {name=l73 lab=ca}
C {lab_pin.sym} 580 600 0 0 {name=l74 lab=trim0}
C {lab_pin.sym} 620 630 0 0 {name=l75 lab=ta0}
C {lab_pin.sym} 620 600 0 0 {name=l76 lab=vss}
T {trim switch, static code} 640 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=MGA0 w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 920 570 0 0 {name=l77 lab=ta0}
C {lab_pin.sym} 880 600 0 0 {name=l78 lab=trimb0}
C {lab_pin.sym} 920 630 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 920 600 0 0 {name=l80 lab=vss}
T {an unused unit is grounded, never left floating} 940 540 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1200 600 0 0 {name=CTA0_0 w=2.235u l=2.235u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1200 570 0 0 {name=l81 lab=ta0}
C {lab_pin.sym} 1200 630 0 0 {name=l82 lab=vss}
T {trim unit: 7.85 fF, half of 1% of Cref, top plate on the trim node like the Cref units} 1240 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=MTA1 w=1u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1520 570 0 0 {name=l83 lab=ca}
C {lab_pin.sym} 1480 600 0 0 {name=l84 lab=trim1}
C {lab_pin.sym} 1520 630 0 0 {name=l85 lab=ta1}
C {lab_pin.sym} 1520 600 0 0 {name=l86 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MGA1 w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 20 770 0 0 {name=l87 lab=ta1}
C {lab_pin.sym} -20 800 0 0 {name=l88 lab=trimb1}
C {lab_pin.sym} 20 830 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 20 800 0 0 {name=l90 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 800 0 0 {name=CTA1_0 w=2.235u l=2.235u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 300 770 0 0 {name=l91 lab=ta1}
C {lab_pin.sym} 300 830 0 0 {name=l92 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 800 0 0 {name=CTA1_1 w=2.235u l=2.235u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 600 770 0 0 {name=l93 lab=ta1}
C {lab_pin.sym} 600 830 0 0 {name=l94 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 800 0 0 {name=MTA2 w=1u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 920 770 0 0 {name=l95 lab=ca}
C {lab_pin.sym} 880 800 0 0 {name=l96 lab=trim2}
C {lab_pin.sym} 920 830 0 0 {name=l97 lab=ta2}
C {lab_pin.sym} 920 800 0 0 {name=l98 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=MGA2 w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1220 770 0 0 {name=l99 lab=ta2}
C {lab_pin.sym} 1180 800 0 0 {name=l100 lab=trimb2}
C {lab_pin.sym} 1220 830 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 1220 800 0 0 {name=l102 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 800 0 0 {name=CTA2_0 w=2.235u l=2.235u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1500 770 0 0 {name=l103 lab=ta2}
C {lab_pin.sym} 1500 830 0 0 {name=l104 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 1000 0 0 {name=CTA2_1 w=2.235u l=2.235u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 0 970 0 0 {name=l105 lab=ta2}
C {lab_pin.sym} 0 1030 0 0 {name=l106 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 1000 0 0 {name=CTA2_2 w=2.235u l=2.235u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 300 970 0 0 {name=l107 lab=ta2}
C {lab_pin.sym} 300 1030 0 0 {name=l108 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 1000 0 0 {name=CTA2_3 w=2.235u l=2.235u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 600 970 0 0 {name=l109 lab=ta2}
C {lab_pin.sym} 600 1030 0 0 {name=l110 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1000 0 0 {name=MTA3 w=1u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 920 970 0 0 {name=l111 lab=ca}
C {lab_pin.sym} 880 1000 0 0 {name=l112 lab=trim3}
C {lab_pin.sym} 920 1030 0 0 {name=l113 lab=ta3}
C {lab_pin.sym} 920 1000 0 0 {name=l114 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1000 0 0 {name=MGA3 w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1220 970 0 0 {name=l115 lab=ta3}
C {lab_pin.sym} 1180 1000 0 0 {name=l116 lab=trimb3}
C {lab_pin.sym} 1220 1030 0 0 {name=l117 lab=vss}
C {lab_pin.sym} 1220 1000 0 0 {name=l118 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 1000 0 0 {name=CTA3_0 w=2.235u l=2.235u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1500 970 0 0 {name=l119 lab=ta3}
C {lab_pin.sym} 1500 1030 0 0 {name=l120 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=CTA3_1 w=2.235u l=2.235u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 0 1170 0 0 {name=l121 lab=ta3}
C {lab_pin.sym} 0 1230 0 0 {name=l122 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 1200 0 0 {name=CTA3_2 w=2.235u l=2.235u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 300 1170 0 0 {name=l123 lab=ta3}
C {lab_pin.sym} 300 1230 0 0 {name=l124 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 1200 0 0 {name=CTA3_3 w=2.235u l=2.235u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 600 1170 0 0 {name=l125 lab=ta3}
C {lab_pin.sym} 600 1230 0 0 {name=l126 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 1200 0 0 {name=CTA3_4 w=2.235u l=2.235u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 900 1170 0 0 {name=l127 lab=ta3}
C {lab_pin.sym} 900 1230 0 0 {name=l128 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 1200 0 0 {name=CTA3_5 w=2.235u l=2.235u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1200 1170 0 0 {name=l129 lab=ta3}
C {lab_pin.sym} 1200 1230 0 0 {name=l130 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 1200 0 0 {name=CTA3_6 w=2.235u l=2.235u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1500 1170 0 0 {name=l131 lab=ta3}
C {lab_pin.sym} 1500 1230 0 0 {name=l132 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 1400 0 0 {name=CTA3_7 w=2.235u l=2.235u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 0 1370 0 0 {name=l133 lab=ta3}
C {lab_pin.sym} 0 1430 0 0 {name=l134 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1400 0 0 {name=MTB0 w=1u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 320 1370 0 0 {name=l135 lab=cb}
C {lab_pin.sym} 280 1400 0 0 {name=l136 lab=trim0}
C {lab_pin.sym} 320 1430 0 0 {name=l137 lab=tb0}
C {lab_pin.sym} 320 1400 0 0 {name=l138 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1400 0 0 {name=MGB0 w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 620 1370 0 0 {name=l139 lab=tb0}
C {lab_pin.sym} 580 1400 0 0 {name=l140 lab=trimb0}
C {lab_pin.sym} 620 1430 0 0 {name=l141 lab=vss}
C {lab_pin.sym} 620 1400 0 0 {name=l142 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 1400 0 0 {name=CTB0_0 w=2.235u l=2.235u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 900 1370 0 0 {name=l143 lab=tb0}
C {lab_pin.sym} 900 1430 0 0 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1400 0 0 {name=MTB1 w=1u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1220 1370 0 0 {name=l145 lab=cb}
C {lab_pin.sym} 1180 1400 0 0 {name=l146 lab=trim1}
C {lab_pin.sym} 1220 1430 0 0 {name=l147 lab=tb1}
C {lab_pin.sym} 1220 1400 0 0 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1400 0 0 {name=MGB1 w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1520 1370 0 0 {name=l149 lab=tb1}
C {lab_pin.sym} 1480 1400 0 0 {name=l150 lab=trimb1}
C {lab_pin.sym} 1520 1430 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 1520 1400 0 0 {name=l152 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 1600 0 0 {name=CTB1_0 w=2.235u l=2.235u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 0 1570 0 0 {name=l153 lab=tb1}
C {lab_pin.sym} 0 1630 0 0 {name=l154 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 1600 0 0 {name=CTB1_1 w=2.235u l=2.235u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 300 1570 0 0 {name=l155 lab=tb1}
C {lab_pin.sym} 300 1630 0 0 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1600 0 0 {name=MTB2 w=1u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 620 1570 0 0 {name=l157 lab=cb}
C {lab_pin.sym} 580 1600 0 0 {name=l158 lab=trim2}
C {lab_pin.sym} 620 1630 0 0 {name=l159 lab=tb2}
C {lab_pin.sym} 620 1600 0 0 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1600 0 0 {name=MGB2 w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 920 1570 0 0 {name=l161 lab=tb2}
C {lab_pin.sym} 880 1600 0 0 {name=l162 lab=trimb2}
C {lab_pin.sym} 920 1630 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 920 1600 0 0 {name=l164 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 1600 0 0 {name=CTB2_0 w=2.235u l=2.235u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1200 1570 0 0 {name=l165 lab=tb2}
C {lab_pin.sym} 1200 1630 0 0 {name=l166 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 1600 0 0 {name=CTB2_1 w=2.235u l=2.235u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1500 1570 0 0 {name=l167 lab=tb2}
C {lab_pin.sym} 1500 1630 0 0 {name=l168 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 1800 0 0 {name=CTB2_2 w=2.235u l=2.235u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 0 1770 0 0 {name=l169 lab=tb2}
C {lab_pin.sym} 0 1830 0 0 {name=l170 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 1800 0 0 {name=CTB2_3 w=2.235u l=2.235u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 300 1770 0 0 {name=l171 lab=tb2}
C {lab_pin.sym} 300 1830 0 0 {name=l172 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1800 0 0 {name=MTB3 w=1u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 620 1770 0 0 {name=l173 lab=cb}
C {lab_pin.sym} 580 1800 0 0 {name=l174 lab=trim3}
C {lab_pin.sym} 620 1830 0 0 {name=l175 lab=tb3}
C {lab_pin.sym} 620 1800 0 0 {name=l176 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1800 0 0 {name=MGB3 w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 920 1770 0 0 {name=l177 lab=tb3}
C {lab_pin.sym} 880 1800 0 0 {name=l178 lab=trimb3}
C {lab_pin.sym} 920 1830 0 0 {name=l179 lab=vss}
C {lab_pin.sym} 920 1800 0 0 {name=l180 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 1800 0 0 {name=CTB3_0 w=2.235u l=2.235u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1200 1770 0 0 {name=l181 lab=tb3}
C {lab_pin.sym} 1200 1830 0 0 {name=l182 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 1800 0 0 {name=CTB3_1 w=2.235u l=2.235u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1500 1770 0 0 {name=l183 lab=tb3}
C {lab_pin.sym} 1500 1830 0 0 {name=l184 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 2000 0 0 {name=CTB3_2 w=2.235u l=2.235u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 0 1970 0 0 {name=l185 lab=tb3}
C {lab_pin.sym} 0 2030 0 0 {name=l186 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 2000 0 0 {name=CTB3_3 w=2.235u l=2.235u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 300 1970 0 0 {name=l187 lab=tb3}
C {lab_pin.sym} 300 2030 0 0 {name=l188 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 2000 0 0 {name=CTB3_4 w=2.235u l=2.235u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 600 1970 0 0 {name=l189 lab=tb3}
C {lab_pin.sym} 600 2030 0 0 {name=l190 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 2000 0 0 {name=CTB3_5 w=2.235u l=2.235u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 900 1970 0 0 {name=l191 lab=tb3}
C {lab_pin.sym} 900 2030 0 0 {name=l192 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 2000 0 0 {name=CTB3_6 w=2.235u l=2.235u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1200 1970 0 0 {name=l193 lab=tb3}
C {lab_pin.sym} 1200 2030 0 0 {name=l194 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 2000 0 0 {name=CTB3_7 w=2.235u l=2.235u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1500 1970 0 0 {name=l195 lab=tb3}
C {lab_pin.sym} 1500 2030 0 0 {name=l196 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2200 0 0 {name=MI0 w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 20 2170 0 0 {name=l197 lab=trimb0}
C {lab_pin.sym} -20 2200 0 0 {name=l198 lab=trim0}
C {lab_pin.sym} 20 2230 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 20 2200 0 0 {name=l200 lab=vss}
T {trim inverters} 40 2140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2200 0 0 {name=MJ0 w=1u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 320 2230 0 0 {name=l201 lab=trimb0}
C {lab_pin.sym} 280 2200 0 0 {name=l202 lab=trim0}
C {lab_pin.sym} 320 2170 0 0 {name=l203 lab=vdd}
C {lab_pin.sym} 320 2200 0 0 {name=l204 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2200 0 0 {name=MI1 w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 620 2170 0 0 {name=l205 lab=trimb1}
C {lab_pin.sym} 580 2200 0 0 {name=l206 lab=trim1}
C {lab_pin.sym} 620 2230 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 620 2200 0 0 {name=l208 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2200 0 0 {name=MJ1 w=1u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 920 2230 0 0 {name=l209 lab=trimb1}
C {lab_pin.sym} 880 2200 0 0 {name=l210 lab=trim1}
C {lab_pin.sym} 920 2170 0 0 {name=l211 lab=vdd}
C {lab_pin.sym} 920 2200 0 0 {name=l212 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2200 0 0 {name=MI2 w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1220 2170 0 0 {name=l213 lab=trimb2}
C {lab_pin.sym} 1180 2200 0 0 {name=l214 lab=trim2}
C {lab_pin.sym} 1220 2230 0 0 {name=l215 lab=vss}
C {lab_pin.sym} 1220 2200 0 0 {name=l216 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2200 0 0 {name=MJ2 w=1u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1520 2230 0 0 {name=l217 lab=trimb2}
C {lab_pin.sym} 1480 2200 0 0 {name=l218 lab=trim2}
C {lab_pin.sym} 1520 2170 0 0 {name=l219 lab=vdd}
C {lab_pin.sym} 1520 2200 0 0 {name=l220 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=MI3 w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 20 2370 0 0 {name=l221 lab=trimb3}
C {lab_pin.sym} -20 2400 0 0 {name=l222 lab=trim3}
C {lab_pin.sym} 20 2430 0 0 {name=l223 lab=vss}
C {lab_pin.sym} 20 2400 0 0 {name=l224 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2400 0 0 {name=MJ3 w=1u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 320 2430 0 0 {name=l225 lab=trimb3}
C {lab_pin.sym} 280 2400 0 0 {name=l226 lab=trim3}
C {lab_pin.sym} 320 2370 0 0 {name=l227 lab=vdd}
C {lab_pin.sym} 320 2400 0 0 {name=l228 lab=vdd}
C {xschem/sb_opamp.sym} 600 2400 0 0 {name=XA}
C {lab_pin.sym} 540 2400 0 0 {name=l229 lab=vgm_p}
C {lab_pin.sym} 540 2420 0 0 {name=l230 lab=vgm_n}
C {lab_pin.sym} 540 2440 0 0 {name=l231 lab=mo_p}
C {lab_pin.sym} 540 2460 0 0 {name=l232 lab=vctrl}
C {lab_pin.sym} 540 2480 0 0 {name=l233 lab=vcm}
C {lab_pin.sym} 540 2500 0 0 {name=l234 lab=ibias}
C {lab_pin.sym} 540 2520 0 0 {name=l235 lab=vdd}
C {lab_pin.sym} 540 2540 0 0 {name=l236 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 2400 0 0 {name=CI1 w=54.1u l=54.1u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 900 2370 0 0 {name=l237 lab=vgm_p}
C {lab_pin.sym} 900 2430 0 0 {name=l238 lab=vctrl}
T {4.4 pF: G/C equal to the mean of the filter's, so e_m cancels e_f} 940 2340 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1200 2400 0 0 {name=CI2 w=54.1u l=54.1u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1200 2370 0 0 {name=l239 lab=vgm_n}
C {lab_pin.sym} 1200 2430 0 0 {name=l240 lab=mo_p}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2400 0 0 {name=MR1 w=1u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1520 2370 0 0 {name=l241 lab=mo_p}
C {lab_pin.sym} 1480 2400 0 0 {name=l242 lab=runb}
C {lab_pin.sym} 1520 2430 0 0 {name=l243 lab=vctrl}
C {lab_pin.sym} 1520 2400 0 0 {name=l244 lab=vss}
T {preset: outputs shorted, vctrl at the common mode} 1540 2340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2600 0 0 {name=MR2 w=1u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 20 2570 0 0 {name=l245 lab=vgm_p}
C {lab_pin.sym} -20 2600 0 0 {name=l246 lab=runb}
C {lab_pin.sym} 20 2630 0 0 {name=l247 lab=dump_m}
C {lab_pin.sym} 20 2600 0 0 {name=l248 lab=vss}
T {preset: inputs held at the mean level, never at the outputs} 40 2540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2600 0 0 {name=MR5 w=1u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 320 2570 0 0 {name=l249 lab=vgm_n}
C {lab_pin.sym} 280 2600 0 0 {name=l250 lab=runb}
C {lab_pin.sym} 320 2630 0 0 {name=l251 lab=dump_m}
C {lab_pin.sym} 320 2600 0 0 {name=l252 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2600 0 0 {name=MR3 w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 620 2570 0 0 {name=l253 lab=runb}
C {lab_pin.sym} 580 2600 0 0 {name=l254 lab=run}
C {lab_pin.sym} 620 2630 0 0 {name=l255 lab=vss}
C {lab_pin.sym} 620 2600 0 0 {name=l256 lab=vss}
T {run inverter} 640 2540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2600 0 0 {name=MR4 w=1u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 920 2630 0 0 {name=l257 lab=runb}
C {lab_pin.sym} 880 2600 0 0 {name=l258 lab=run}
C {lab_pin.sym} 920 2570 0 0 {name=l259 lab=vdd}
C {lab_pin.sym} 920 2600 0 0 {name=l260 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2600 0 0 {name=MP1 w=0.3u l=6u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1220 2570 0 0 {name=l261 lab=slow_tail}
C {lab_pin.sym} 1180 2600 0 0 {name=l262 lab=vdd}
C {lab_pin.sym} 1220 2630 0 0 {name=l263 lab=vss}
C {lab_pin.sym} 1220 2600 0 0 {name=l264 lab=vss}
T {starved pull-down: slow's fall sets how long p1 waits after phi rises. Its gate sits on vdd, because on phi its long channel lifted slow to 1.38 V at fast} 1240 2540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2600 0 0 {name=MP2 w=0.5u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1520 2630 0 0 {name=l265 lab=slow}
C {lab_pin.sym} 1480 2600 0 0 {name=l266 lab=phi}
C {lab_pin.sym} 1520 2570 0 0 {name=l267 lab=vdd}
C {lab_pin.sym} 1520 2600 0 0 {name=l268 lab=vdd}
T {small pull-up: slow need only be back up before the next phi, and a 1 um device's fast edge kicked phid above vdd at fast} 1540 2540 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 2800 0 0 {name=CP1 w=5.9u l=5.9u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 0 2770 0 0 {name=l269 lab=slow}
C {lab_pin.sym} 0 2830 0 0 {name=l270 lab=vss}
T {53 fF of delay capacitance: the shielded wiring of slow adds about 37 fF, and the sum keeps p2's hold into phi, and with it the balance, where the unshielded group had them} 40 2740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2800 0 0 {name=MP3 w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 320 2770 0 0 {name=l271 lab=phid}
C {lab_pin.sym} 280 2800 0 0 {name=l272 lab=slow}
C {lab_pin.sym} 320 2830 0 0 {name=l273 lab=vss}
C {lab_pin.sym} 320 2800 0 0 {name=l274 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2800 0 0 {name=MP4 w=2u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 620 2830 0 0 {name=l275 lab=phid}
C {lab_pin.sym} 580 2800 0 0 {name=l276 lab=slow}
C {lab_pin.sym} 620 2770 0 0 {name=l277 lab=vdd}
C {lab_pin.sym} 620 2800 0 0 {name=l278 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2800 0 0 {name=MP5 w=0.5u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 920 2830 0 0 {name=l279 lab=nd}
C {lab_pin.sym} 880 2800 0 0 {name=l280 lab=phi}
C {lab_pin.sym} 920 2770 0 0 {name=l281 lab=vdd}
C {lab_pin.sym} 920 2800 0 0 {name=l282 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2800 0 0 {name=MP6 w=0.5u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1220 2830 0 0 {name=l283 lab=nd}
C {lab_pin.sym} 1180 2800 0 0 {name=l284 lab=phid}
C {lab_pin.sym} 1220 2770 0 0 {name=l285 lab=vdd}
C {lab_pin.sym} 1220 2800 0 0 {name=l286 lab=vdd}
T {phid, the later input, at nd: with phi there, phid's fall left nd1 up to 0.2 V below vss for most of each period} 1540 2740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2800 0 0 {name=MP7 w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1520 2770 0 0 {name=l287 lab=nd}
C {lab_pin.sym} 1480 2800 0 0 {name=l288 lab=phid}
C {lab_pin.sym} 1520 2830 0 0 {name=l289 lab=nd1}
C {lab_pin.sym} 1520 2800 0 0 {name=l290 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3000 0 0 {name=MP8 w=1u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 20 2970 0 0 {name=l291 lab=nd1}
C {lab_pin.sym} -20 3000 0 0 {name=l292 lab=phi}
C {lab_pin.sym} 20 3030 0 0 {name=l293 lab=vss}
C {lab_pin.sym} 20 3000 0 0 {name=l294 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3000 0 0 {name=MP9 w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 320 2970 0 0 {name=l295 lab=a1}
C {lab_pin.sym} 280 3000 0 0 {name=l296 lab=nd}
C {lab_pin.sym} 320 3030 0 0 {name=l297 lab=vss}
C {lab_pin.sym} 320 3000 0 0 {name=l298 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 3000 0 0 {name=MP10 w=1u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 620 3030 0 0 {name=l299 lab=a1}
C {lab_pin.sym} 580 3000 0 0 {name=l300 lab=nd}
C {lab_pin.sym} 620 2970 0 0 {name=l301 lab=vdd}
C {lab_pin.sym} 620 3000 0 0 {name=l302 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 3000 0 0 {name=MP11 w=2u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 920 3030 0 0 {name=l303 lab=q1m}
C {lab_pin.sym} 880 3000 0 0 {name=l304 lab=nd}
C {lab_pin.sym} 920 2970 0 0 {name=l305 lab=vdd}
C {lab_pin.sym} 920 3000 0 0 {name=l306 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3000 0 0 {name=MP12 w=0.5u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1220 3030 0 0 {name=l307 lab=q1}
C {lab_pin.sym} 1180 3000 0 0 {name=l308 lab=p2}
C {lab_pin.sym} 1220 2970 0 0 {name=l309 lab=q1m}
C {lab_pin.sym} 1220 3000 0 0 {name=l310 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 3000 0 0 {name=MP13 w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1520 2970 0 0 {name=l311 lab=q1}
C {lab_pin.sym} 1480 3000 0 0 {name=l312 lab=nd}
C {lab_pin.sym} 1520 3030 0 0 {name=l313 lab=vss}
C {lab_pin.sym} 1520 3000 0 0 {name=l314 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3200 0 0 {name=MP14 w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 20 3170 0 0 {name=l315 lab=q1}
C {lab_pin.sym} -20 3200 0 0 {name=l316 lab=p2}
C {lab_pin.sym} 20 3230 0 0 {name=l317 lab=vss}
C {lab_pin.sym} 20 3200 0 0 {name=l318 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 3200 0 0 {name=MP15 w=2u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 320 3230 0 0 {name=l319 lab=q2m}
C {lab_pin.sym} 280 3200 0 0 {name=l320 lab=a1}
C {lab_pin.sym} 320 3170 0 0 {name=l321 lab=vdd}
C {lab_pin.sym} 320 3200 0 0 {name=l322 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 3200 0 0 {name=MP16 w=0.5u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 620 3230 0 0 {name=l323 lab=q2}
C {lab_pin.sym} 580 3200 0 0 {name=l324 lab=p1}
C {lab_pin.sym} 620 3170 0 0 {name=l325 lab=q2m}
C {lab_pin.sym} 620 3200 0 0 {name=l326 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 3200 0 0 {name=MP17 w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 920 3170 0 0 {name=l327 lab=q2}
C {lab_pin.sym} 880 3200 0 0 {name=l328 lab=a1}
C {lab_pin.sym} 920 3230 0 0 {name=l329 lab=vss}
C {lab_pin.sym} 920 3200 0 0 {name=l330 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3200 0 0 {name=MP18 w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1220 3170 0 0 {name=l331 lab=q2}
C {lab_pin.sym} 1180 3200 0 0 {name=l332 lab=p1}
C {lab_pin.sym} 1220 3230 0 0 {name=l333 lab=vss}
C {lab_pin.sym} 1220 3200 0 0 {name=l334 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 3200 0 0 {name=MB10 w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1520 3170 0 0 {name=l335 lab=q1b}
C {lab_pin.sym} 1480 3200 0 0 {name=l336 lab=q1}
C {lab_pin.sym} 1520 3230 0 0 {name=l337 lab=vss}
C {lab_pin.sym} 1520 3200 0 0 {name=l338 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3400 0 0 {name=MB11 w=0.5u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 20 3430 0 0 {name=l339 lab=q1b}
C {lab_pin.sym} -20 3400 0 0 {name=l340 lab=q1}
C {lab_pin.sym} 20 3370 0 0 {name=l341 lab=vdd}
C {lab_pin.sym} 20 3400 0 0 {name=l342 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3400 0 0 {name=MB12 w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 320 3370 0 0 {name=l343 lab=p1}
C {lab_pin.sym} 280 3400 0 0 {name=l344 lab=q1b}
C {lab_pin.sym} 320 3430 0 0 {name=l345 lab=vss}
C {lab_pin.sym} 320 3400 0 0 {name=l346 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 3400 0 0 {name=MB13 w=1u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 620 3430 0 0 {name=l347 lab=p1}
C {lab_pin.sym} 580 3400 0 0 {name=l348 lab=q1b}
C {lab_pin.sym} 620 3370 0 0 {name=l349 lab=vdd}
C {lab_pin.sym} 620 3400 0 0 {name=l350 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 3400 0 0 {name=MB14 w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 920 3370 0 0 {name=l351 lab=q2b}
C {lab_pin.sym} 880 3400 0 0 {name=l352 lab=q2}
C {lab_pin.sym} 920 3430 0 0 {name=l353 lab=vss}
C {lab_pin.sym} 920 3400 0 0 {name=l354 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3400 0 0 {name=MB15 w=0.5u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1220 3430 0 0 {name=l355 lab=q2b}
C {lab_pin.sym} 1180 3400 0 0 {name=l356 lab=q2}
C {lab_pin.sym} 1220 3370 0 0 {name=l357 lab=vdd}
C {lab_pin.sym} 1220 3400 0 0 {name=l358 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 3400 0 0 {name=MB16 w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1520 3370 0 0 {name=l359 lab=p2}
C {lab_pin.sym} 1480 3400 0 0 {name=l360 lab=q2b}
C {lab_pin.sym} 1520 3430 0 0 {name=l361 lab=vss}
C {lab_pin.sym} 1520 3400 0 0 {name=l362 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3600 0 0 {name=MB17 w=1u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 20 3630 0 0 {name=l363 lab=p2}
C {lab_pin.sym} -20 3600 0 0 {name=l364 lab=q2b}
C {lab_pin.sym} 20 3570 0 0 {name=l365 lab=vdd}
C {lab_pin.sym} 20 3600 0 0 {name=l366 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3600 0 0 {name=MP19 w=0.3u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 320 3570 0 0 {name=l367 lab=slow}
C {lab_pin.sym} 280 3600 0 0 {name=l368 lab=phi}
C {lab_pin.sym} 320 3630 0 0 {name=l369 lab=slow_tail}
C {lab_pin.sym} 320 3600 0 0 {name=l370 lab=vss}
T {switch above the starved device, narrow: at 0.5 um its channel charge kicked slow_tail 7 mV below vss as phi fell} 340 3540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 3600 0 0 {name=MC1 w=1u l=1.4u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 620 3570 0 0 {name=l371 lab=vss}
C {lab_pin.sym} 580 3600 0 0 {name=l372 lab=phid}
C {lab_pin.sym} 620 3630 0 0 {name=l373 lab=vss}
C {lab_pin.sym} 620 3600 0 0 {name=l374 lab=vss}
T {gate capacitance on each inner node of the phase generator, about 12 fF to vss with the node high: slower edges kick no node far beyond a rail} 640 3540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 3600 0 0 {name=MC10 w=1u l=1.4u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 920 3630 0 0 {name=l375 lab=vdd}
C {lab_pin.sym} 880 3600 0 0 {name=l376 lab=phid}
C {lab_pin.sym} 920 3570 0 0 {name=l377 lab=vdd}
C {lab_pin.sym} 920 3600 0 0 {name=l378 lab=vdd}
T {about 12 fF to vdd with the node low} 940 3540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3600 0 0 {name=MC2 w=1u l=0.7u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1220 3570 0 0 {name=l379 lab=vss}
C {lab_pin.sym} 1180 3600 0 0 {name=l380 lab=nd}
C {lab_pin.sym} 1220 3630 0 0 {name=l381 lab=vss}
C {lab_pin.sym} 1220 3600 0 0 {name=l382 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 3600 0 0 {name=MC11 w=1u l=0.7u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1520 3630 0 0 {name=l383 lab=vdd}
C {lab_pin.sym} 1480 3600 0 0 {name=l384 lab=nd}
C {lab_pin.sym} 1520 3570 0 0 {name=l385 lab=vdd}
C {lab_pin.sym} 1520 3600 0 0 {name=l386 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3800 0 0 {name=MC3 w=1u l=0.7u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 20 3770 0 0 {name=l387 lab=vss}
C {lab_pin.sym} -20 3800 0 0 {name=l388 lab=a1}
C {lab_pin.sym} 20 3830 0 0 {name=l389 lab=vss}
C {lab_pin.sym} 20 3800 0 0 {name=l390 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 3800 0 0 {name=MC12 w=1u l=0.7u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 320 3830 0 0 {name=l391 lab=vdd}
C {lab_pin.sym} 280 3800 0 0 {name=l392 lab=a1}
C {lab_pin.sym} 320 3770 0 0 {name=l393 lab=vdd}
C {lab_pin.sym} 320 3800 0 0 {name=l394 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 3800 0 0 {name=MC4 w=1u l=0.7u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 620 3770 0 0 {name=l395 lab=vss}
C {lab_pin.sym} 580 3800 0 0 {name=l396 lab=q1}
C {lab_pin.sym} 620 3830 0 0 {name=l397 lab=vss}
C {lab_pin.sym} 620 3800 0 0 {name=l398 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 3800 0 0 {name=MC13 w=1u l=0.7u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 920 3830 0 0 {name=l399 lab=vdd}
C {lab_pin.sym} 880 3800 0 0 {name=l400 lab=q1}
C {lab_pin.sym} 920 3770 0 0 {name=l401 lab=vdd}
C {lab_pin.sym} 920 3800 0 0 {name=l402 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3800 0 0 {name=MC5 w=1u l=0.7u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1220 3770 0 0 {name=l403 lab=vss}
C {lab_pin.sym} 1180 3800 0 0 {name=l404 lab=q1b}
C {lab_pin.sym} 1220 3830 0 0 {name=l405 lab=vss}
C {lab_pin.sym} 1220 3800 0 0 {name=l406 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 3800 0 0 {name=MC14 w=1u l=0.7u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1520 3830 0 0 {name=l407 lab=vdd}
C {lab_pin.sym} 1480 3800 0 0 {name=l408 lab=q1b}
C {lab_pin.sym} 1520 3770 0 0 {name=l409 lab=vdd}
C {lab_pin.sym} 1520 3800 0 0 {name=l410 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4000 0 0 {name=MC6 w=1u l=0.7u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 20 3970 0 0 {name=l411 lab=vss}
C {lab_pin.sym} -20 4000 0 0 {name=l412 lab=q2}
C {lab_pin.sym} 20 4030 0 0 {name=l413 lab=vss}
C {lab_pin.sym} 20 4000 0 0 {name=l414 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 4000 0 0 {name=MC15 w=1u l=0.7u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 320 4030 0 0 {name=l415 lab=vdd}
C {lab_pin.sym} 280 4000 0 0 {name=l416 lab=q2}
C {lab_pin.sym} 320 3970 0 0 {name=l417 lab=vdd}
C {lab_pin.sym} 320 4000 0 0 {name=l418 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 4000 0 0 {name=MC7 w=1u l=0.7u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 620 3970 0 0 {name=l419 lab=vss}
C {lab_pin.sym} 580 4000 0 0 {name=l420 lab=q2b}
C {lab_pin.sym} 620 4030 0 0 {name=l421 lab=vss}
C {lab_pin.sym} 620 4000 0 0 {name=l422 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 4000 0 0 {name=MC16 w=1u l=0.7u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 920 4030 0 0 {name=l423 lab=vdd}
C {lab_pin.sym} 880 4000 0 0 {name=l424 lab=q2b}
C {lab_pin.sym} 920 3970 0 0 {name=l425 lab=vdd}
C {lab_pin.sym} 920 4000 0 0 {name=l426 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 4000 0 0 {name=MC8 w=1u l=0.7u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1220 3970 0 0 {name=l427 lab=vss}
C {lab_pin.sym} 1180 4000 0 0 {name=l428 lab=p1}
C {lab_pin.sym} 1220 4030 0 0 {name=l429 lab=vss}
C {lab_pin.sym} 1220 4000 0 0 {name=l430 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 4000 0 0 {name=MC17 w=1u l=0.7u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1520 4030 0 0 {name=l431 lab=vdd}
C {lab_pin.sym} 1480 4000 0 0 {name=l432 lab=p1}
C {lab_pin.sym} 1520 3970 0 0 {name=l433 lab=vdd}
C {lab_pin.sym} 1520 4000 0 0 {name=l434 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4200 0 0 {name=MC9 w=1u l=0.7u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 20 4170 0 0 {name=l435 lab=vss}
C {lab_pin.sym} -20 4200 0 0 {name=l436 lab=p2}
C {lab_pin.sym} 20 4230 0 0 {name=l437 lab=vss}
C {lab_pin.sym} 20 4200 0 0 {name=l438 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 4200 0 0 {name=MC18 w=1u l=0.7u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 320 4230 0 0 {name=l439 lab=vdd}
C {lab_pin.sym} 280 4200 0 0 {name=l440 lab=p2}
C {lab_pin.sym} 320 4170 0 0 {name=l441 lab=vdd}
C {lab_pin.sym} 320 4200 0 0 {name=l442 lab=vdd}
T {NAND of phi and phid at half width: nd's edges and the channel charge of MP7 kick phid and a1 less} 940 2740 0 0 0.15 0.15 {}
T {small pull-ups of q1b and q2b: their slower rise kicks p1 and p2 less far below vss} 40 3340 0 0 0.15 0.15 {}
T {the other phase's PMOS at half a micron: at 2 um its channel charge kicked p1 and p2 below vss as q1 and q2 fell. With the phase at vdd, q1m and q2m floated above vdd instead} 940 2940 0 0 0.15 0.15 {}
T {phid holds against slow, nd and nd1 rising together as phi falls: a 2 um pull-up and twice the capacitance of the other nodes} 640 2740 0 0 0.15 0.15 {}
