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
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=R1 w=1u l=40.15u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=lev_hi}
T {top of the level divider: 12.6 uA, of which the branches draw 2.6 uA} 40 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 300 0 0 0 {name=R2 w=1u l=26.95u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 0 {name=l3 lab=lev_hi}
C {lab_pin.sym} 300 30 0 0 {name=l4 lab=lev_lo}
T {0.4 V between the levels: dV = 0.2 V on each side of VG} 340 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 600 0 0 0 {name=R3 w=1u l=2.58u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l5 lab=lev_lo}
C {lab_pin.sym} 600 30 0 0 {name=l6 lab=vss}
T {lev_lo at 0.05 V, so the mean of the levels is the filter's VG} 640 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MD1 w=200u l=10u ng=20 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 920 -30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 880 0 0 0 {name=l8 lab=lev_hi}
C {lab_pin.sym} 920 30 0 0 {name=l9 lab=vss}
C {lab_pin.sym} 920 0 0 0 {name=l10 lab=vss}
T {4 x 2000 um2 in 10 um fingers: about 100 pF holds lev_hi against the reference kick} 940 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MD2 w=200u l=10u ng=20 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1220 -30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 1180 0 0 0 {name=l12 lab=lev_hi}
C {lab_pin.sym} 1220 30 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l14 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MD3 w=200u l=10u ng=20 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1520 -30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1480 0 0 0 {name=l16 lab=lev_hi}
C {lab_pin.sym} 1520 30 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 1520 0 0 0 {name=l18 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MD4 w=200u l=10u ng=20 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 20 170 0 0 {name=l19 lab=vss}
C {lab_pin.sym} -20 200 0 0 {name=l20 lab=lev_hi}
C {lab_pin.sym} 20 230 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l22 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 200 0 0 {name=MD5 w=200u l=10u ng=20 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 320 230 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 280 200 0 0 {name=l24 lab=lev_lo}
C {lab_pin.sym} 320 170 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 320 200 0 0 {name=l26 lab=vdd}
T {PMOS to vdd, since lev_lo is too low to invert an NMOS} 340 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=MD6 w=200u l=10u ng=20 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 620 230 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 580 200 0 0 {name=l28 lab=lev_lo}
C {lab_pin.sym} 620 170 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 620 200 0 0 {name=l30 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 200 0 0 {name=MD7 w=200u l=10u ng=20 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 920 230 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 880 200 0 0 {name=l32 lab=lev_lo}
C {lab_pin.sym} 920 170 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 920 200 0 0 {name=l34 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=MD8 w=200u l=10u ng=20 model=sg13_lv_pmos spiceprefix=X m=1}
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
C {sg13g2_pr/cap_cmim.sym} 300 400 0 0 {name=CA w=21.89u l=21.89u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 300 370 0 0 {name=l51 lab=ca}
C {lab_pin.sym} 300 430 0 0 {name=l52 lab=vss}
T {fixed half of Cref: 0.722 pF, with code 8 the half is 0.785 pF} 340 340 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 600 400 0 0 {name=CB w=21.89u l=21.89u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 600 370 0 0 {name=l53 lab=cb}
C {lab_pin.sym} 600 430 0 0 {name=l54 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=MA1 w=1u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 920 370 0 0 {name=l55 lab=lev_hi}
C {lab_pin.sym} 880 400 0 0 {name=l56 lab=p1}
C {lab_pin.sym} 920 430 0 0 {name=l57 lab=ca}
C {lab_pin.sym} 920 400 0 0 {name=l58 lab=vss}
T {1u/0.13u: Ron about 2 kOhm, tau 1.6 ns on the half} 940 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MA2 w=1u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1220 370 0 0 {name=l59 lab=ca}
C {lab_pin.sym} 1180 400 0 0 {name=l60 lab=p2}
C {lab_pin.sym} 1220 430 0 0 {name=l61 lab=vgm_n}
C {lab_pin.sym} 1220 400 0 0 {name=l62 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 400 0 0 {name=MB1 w=1u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1520 370 0 0 {name=l63 lab=lev_lo}
C {lab_pin.sym} 1480 400 0 0 {name=l64 lab=p1}
C {lab_pin.sym} 1520 430 0 0 {name=l65 lab=cb}
C {lab_pin.sym} 1520 400 0 0 {name=l66 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MB2 w=1u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 20 570 0 0 {name=l67 lab=cb}
C {lab_pin.sym} -20 600 0 0 {name=l68 lab=p2}
C {lab_pin.sym} 20 630 0 0 {name=l69 lab=vgm_p}
C {lab_pin.sym} 20 600 0 0 {name=l70 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=MTA0 w=1u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 320 570 0 0 {name=l71 lab=ca}
C {lab_pin.sym} 280 600 0 0 {name=l72 lab=trim0}
C {lab_pin.sym} 320 630 0 0 {name=l73 lab=ta0}
C {lab_pin.sym} 320 600 0 0 {name=l74 lab=vss}
T {trim switch, static code} 340 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MGA0 w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 620 570 0 0 {name=l75 lab=ta0}
C {lab_pin.sym} 580 600 0 0 {name=l76 lab=trimb0}
C {lab_pin.sym} 620 630 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 620 600 0 0 {name=l78 lab=vss}
T {an unused unit is grounded, never left floating} 640 540 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 900 600 0 0 {name=CTA0_0 w=2.235u l=2.235u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 900 570 0 0 {name=l79 lab=ta0}
C {lab_pin.sym} 900 630 0 0 {name=l80 lab=vss}
T {trim unit: 7.85 fF, half of 1% of Cref} 940 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MTA1 w=1u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1220 570 0 0 {name=l81 lab=ca}
C {lab_pin.sym} 1180 600 0 0 {name=l82 lab=trim1}
C {lab_pin.sym} 1220 630 0 0 {name=l83 lab=ta1}
C {lab_pin.sym} 1220 600 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=MGA1 w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1520 570 0 0 {name=l85 lab=ta1}
C {lab_pin.sym} 1480 600 0 0 {name=l86 lab=trimb1}
C {lab_pin.sym} 1520 630 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1520 600 0 0 {name=l88 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=CTA1_0 w=2.235u l=2.235u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 0 770 0 0 {name=l89 lab=ta1}
C {lab_pin.sym} 0 830 0 0 {name=l90 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 800 0 0 {name=CTA1_1 w=2.235u l=2.235u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 300 770 0 0 {name=l91 lab=ta1}
C {lab_pin.sym} 300 830 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=MTA2 w=1u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 620 770 0 0 {name=l93 lab=ca}
C {lab_pin.sym} 580 800 0 0 {name=l94 lab=trim2}
C {lab_pin.sym} 620 830 0 0 {name=l95 lab=ta2}
C {lab_pin.sym} 620 800 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 800 0 0 {name=MGA2 w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 920 770 0 0 {name=l97 lab=ta2}
C {lab_pin.sym} 880 800 0 0 {name=l98 lab=trimb2}
C {lab_pin.sym} 920 830 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 920 800 0 0 {name=l100 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 800 0 0 {name=CTA2_0 w=2.235u l=2.235u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1200 770 0 0 {name=l101 lab=ta2}
C {lab_pin.sym} 1200 830 0 0 {name=l102 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 800 0 0 {name=CTA2_1 w=2.235u l=2.235u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1500 770 0 0 {name=l103 lab=ta2}
C {lab_pin.sym} 1500 830 0 0 {name=l104 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 1000 0 0 {name=CTA2_2 w=2.235u l=2.235u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 0 970 0 0 {name=l105 lab=ta2}
C {lab_pin.sym} 0 1030 0 0 {name=l106 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 1000 0 0 {name=CTA2_3 w=2.235u l=2.235u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 300 970 0 0 {name=l107 lab=ta2}
C {lab_pin.sym} 300 1030 0 0 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=MTA3 w=1u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 620 970 0 0 {name=l109 lab=ca}
C {lab_pin.sym} 580 1000 0 0 {name=l110 lab=trim3}
C {lab_pin.sym} 620 1030 0 0 {name=l111 lab=ta3}
C {lab_pin.sym} 620 1000 0 0 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1000 0 0 {name=MGA3 w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 920 970 0 0 {name=l113 lab=ta3}
C {lab_pin.sym} 880 1000 0 0 {name=l114 lab=trimb3}
C {lab_pin.sym} 920 1030 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 920 1000 0 0 {name=l116 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 1000 0 0 {name=CTA3_0 w=2.235u l=2.235u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1200 970 0 0 {name=l117 lab=ta3}
C {lab_pin.sym} 1200 1030 0 0 {name=l118 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 1000 0 0 {name=CTA3_1 w=2.235u l=2.235u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1500 970 0 0 {name=l119 lab=ta3}
C {lab_pin.sym} 1500 1030 0 0 {name=l120 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=CTA3_2 w=2.235u l=2.235u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 0 1170 0 0 {name=l121 lab=ta3}
C {lab_pin.sym} 0 1230 0 0 {name=l122 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 1200 0 0 {name=CTA3_3 w=2.235u l=2.235u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 300 1170 0 0 {name=l123 lab=ta3}
C {lab_pin.sym} 300 1230 0 0 {name=l124 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 1200 0 0 {name=CTA3_4 w=2.235u l=2.235u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 600 1170 0 0 {name=l125 lab=ta3}
C {lab_pin.sym} 600 1230 0 0 {name=l126 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 1200 0 0 {name=CTA3_5 w=2.235u l=2.235u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 900 1170 0 0 {name=l127 lab=ta3}
C {lab_pin.sym} 900 1230 0 0 {name=l128 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 1200 0 0 {name=CTA3_6 w=2.235u l=2.235u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1200 1170 0 0 {name=l129 lab=ta3}
C {lab_pin.sym} 1200 1230 0 0 {name=l130 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 1200 0 0 {name=CTA3_7 w=2.235u l=2.235u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1500 1170 0 0 {name=l131 lab=ta3}
C {lab_pin.sym} 1500 1230 0 0 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MTB0 w=1u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 20 1370 0 0 {name=l133 lab=cb}
C {lab_pin.sym} -20 1400 0 0 {name=l134 lab=trim0}
C {lab_pin.sym} 20 1430 0 0 {name=l135 lab=tb0}
C {lab_pin.sym} 20 1400 0 0 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1400 0 0 {name=MGB0 w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 320 1370 0 0 {name=l137 lab=tb0}
C {lab_pin.sym} 280 1400 0 0 {name=l138 lab=trimb0}
C {lab_pin.sym} 320 1430 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 320 1400 0 0 {name=l140 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 1400 0 0 {name=CTB0_0 w=2.235u l=2.235u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 600 1370 0 0 {name=l141 lab=tb0}
C {lab_pin.sym} 600 1430 0 0 {name=l142 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1400 0 0 {name=MTB1 w=1u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 920 1370 0 0 {name=l143 lab=cb}
C {lab_pin.sym} 880 1400 0 0 {name=l144 lab=trim1}
C {lab_pin.sym} 920 1430 0 0 {name=l145 lab=tb1}
C {lab_pin.sym} 920 1400 0 0 {name=l146 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1400 0 0 {name=MGB1 w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1220 1370 0 0 {name=l147 lab=tb1}
C {lab_pin.sym} 1180 1400 0 0 {name=l148 lab=trimb1}
C {lab_pin.sym} 1220 1430 0 0 {name=l149 lab=vss}
C {lab_pin.sym} 1220 1400 0 0 {name=l150 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 1400 0 0 {name=CTB1_0 w=2.235u l=2.235u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1500 1370 0 0 {name=l151 lab=tb1}
C {lab_pin.sym} 1500 1430 0 0 {name=l152 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 1600 0 0 {name=CTB1_1 w=2.235u l=2.235u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 0 1570 0 0 {name=l153 lab=tb1}
C {lab_pin.sym} 0 1630 0 0 {name=l154 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1600 0 0 {name=MTB2 w=1u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 320 1570 0 0 {name=l155 lab=cb}
C {lab_pin.sym} 280 1600 0 0 {name=l156 lab=trim2}
C {lab_pin.sym} 320 1630 0 0 {name=l157 lab=tb2}
C {lab_pin.sym} 320 1600 0 0 {name=l158 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1600 0 0 {name=MGB2 w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 620 1570 0 0 {name=l159 lab=tb2}
C {lab_pin.sym} 580 1600 0 0 {name=l160 lab=trimb2}
C {lab_pin.sym} 620 1630 0 0 {name=l161 lab=vss}
C {lab_pin.sym} 620 1600 0 0 {name=l162 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 1600 0 0 {name=CTB2_0 w=2.235u l=2.235u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 900 1570 0 0 {name=l163 lab=tb2}
C {lab_pin.sym} 900 1630 0 0 {name=l164 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 1600 0 0 {name=CTB2_1 w=2.235u l=2.235u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1200 1570 0 0 {name=l165 lab=tb2}
C {lab_pin.sym} 1200 1630 0 0 {name=l166 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 1600 0 0 {name=CTB2_2 w=2.235u l=2.235u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1500 1570 0 0 {name=l167 lab=tb2}
C {lab_pin.sym} 1500 1630 0 0 {name=l168 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 1800 0 0 {name=CTB2_3 w=2.235u l=2.235u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 0 1770 0 0 {name=l169 lab=tb2}
C {lab_pin.sym} 0 1830 0 0 {name=l170 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1800 0 0 {name=MTB3 w=1u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 320 1770 0 0 {name=l171 lab=cb}
C {lab_pin.sym} 280 1800 0 0 {name=l172 lab=trim3}
C {lab_pin.sym} 320 1830 0 0 {name=l173 lab=tb3}
C {lab_pin.sym} 320 1800 0 0 {name=l174 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1800 0 0 {name=MGB3 w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 620 1770 0 0 {name=l175 lab=tb3}
C {lab_pin.sym} 580 1800 0 0 {name=l176 lab=trimb3}
C {lab_pin.sym} 620 1830 0 0 {name=l177 lab=vss}
C {lab_pin.sym} 620 1800 0 0 {name=l178 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 1800 0 0 {name=CTB3_0 w=2.235u l=2.235u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 900 1770 0 0 {name=l179 lab=tb3}
C {lab_pin.sym} 900 1830 0 0 {name=l180 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 1800 0 0 {name=CTB3_1 w=2.235u l=2.235u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1200 1770 0 0 {name=l181 lab=tb3}
C {lab_pin.sym} 1200 1830 0 0 {name=l182 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 1800 0 0 {name=CTB3_2 w=2.235u l=2.235u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1500 1770 0 0 {name=l183 lab=tb3}
C {lab_pin.sym} 1500 1830 0 0 {name=l184 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 2000 0 0 {name=CTB3_3 w=2.235u l=2.235u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 0 1970 0 0 {name=l185 lab=tb3}
C {lab_pin.sym} 0 2030 0 0 {name=l186 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 2000 0 0 {name=CTB3_4 w=2.235u l=2.235u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 300 1970 0 0 {name=l187 lab=tb3}
C {lab_pin.sym} 300 2030 0 0 {name=l188 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 2000 0 0 {name=CTB3_5 w=2.235u l=2.235u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 600 1970 0 0 {name=l189 lab=tb3}
C {lab_pin.sym} 600 2030 0 0 {name=l190 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 2000 0 0 {name=CTB3_6 w=2.235u l=2.235u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 900 1970 0 0 {name=l191 lab=tb3}
C {lab_pin.sym} 900 2030 0 0 {name=l192 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 2000 0 0 {name=CTB3_7 w=2.235u l=2.235u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1200 1970 0 0 {name=l193 lab=tb3}
C {lab_pin.sym} 1200 2030 0 0 {name=l194 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2000 0 0 {name=MI0 w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1520 1970 0 0 {name=l195 lab=trimb0}
C {lab_pin.sym} 1480 2000 0 0 {name=l196 lab=trim0}
C {lab_pin.sym} 1520 2030 0 0 {name=l197 lab=vss}
C {lab_pin.sym} 1520 2000 0 0 {name=l198 lab=vss}
T {trim inverters} 1540 1940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2200 0 0 {name=MJ0 w=1u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 20 2230 0 0 {name=l199 lab=trimb0}
C {lab_pin.sym} -20 2200 0 0 {name=l200 lab=trim0}
C {lab_pin.sym} 20 2170 0 0 {name=l201 lab=vdd}
C {lab_pin.sym} 20 2200 0 0 {name=l202 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2200 0 0 {name=MI1 w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 320 2170 0 0 {name=l203 lab=trimb1}
C {lab_pin.sym} 280 2200 0 0 {name=l204 lab=trim1}
C {lab_pin.sym} 320 2230 0 0 {name=l205 lab=vss}
C {lab_pin.sym} 320 2200 0 0 {name=l206 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2200 0 0 {name=MJ1 w=1u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 620 2230 0 0 {name=l207 lab=trimb1}
C {lab_pin.sym} 580 2200 0 0 {name=l208 lab=trim1}
C {lab_pin.sym} 620 2170 0 0 {name=l209 lab=vdd}
C {lab_pin.sym} 620 2200 0 0 {name=l210 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2200 0 0 {name=MI2 w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 920 2170 0 0 {name=l211 lab=trimb2}
C {lab_pin.sym} 880 2200 0 0 {name=l212 lab=trim2}
C {lab_pin.sym} 920 2230 0 0 {name=l213 lab=vss}
C {lab_pin.sym} 920 2200 0 0 {name=l214 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2200 0 0 {name=MJ2 w=1u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1220 2230 0 0 {name=l215 lab=trimb2}
C {lab_pin.sym} 1180 2200 0 0 {name=l216 lab=trim2}
C {lab_pin.sym} 1220 2170 0 0 {name=l217 lab=vdd}
C {lab_pin.sym} 1220 2200 0 0 {name=l218 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2200 0 0 {name=MI3 w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1520 2170 0 0 {name=l219 lab=trimb3}
C {lab_pin.sym} 1480 2200 0 0 {name=l220 lab=trim3}
C {lab_pin.sym} 1520 2230 0 0 {name=l221 lab=vss}
C {lab_pin.sym} 1520 2200 0 0 {name=l222 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=MJ3 w=1u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 20 2430 0 0 {name=l223 lab=trimb3}
C {lab_pin.sym} -20 2400 0 0 {name=l224 lab=trim3}
C {lab_pin.sym} 20 2370 0 0 {name=l225 lab=vdd}
C {lab_pin.sym} 20 2400 0 0 {name=l226 lab=vdd}
C {xschem/sb_opamp.sym} 300 2400 0 0 {name=XA}
C {lab_pin.sym} 240 2400 0 0 {name=l227 lab=vgm_p}
C {lab_pin.sym} 240 2420 0 0 {name=l228 lab=vgm_n}
C {lab_pin.sym} 240 2440 0 0 {name=l229 lab=mo_p}
C {lab_pin.sym} 240 2460 0 0 {name=l230 lab=vctrl}
C {lab_pin.sym} 240 2480 0 0 {name=l231 lab=vcm}
C {lab_pin.sym} 240 2500 0 0 {name=l232 lab=ibias}
C {lab_pin.sym} 240 2520 0 0 {name=l233 lab=vdd}
C {lab_pin.sym} 240 2540 0 0 {name=l234 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 2400 0 0 {name=CI1 w=54.1u l=54.1u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 600 2370 0 0 {name=l235 lab=vgm_p}
C {lab_pin.sym} 600 2430 0 0 {name=l236 lab=vctrl}
T {4.4 pF: G/C equal to the mean of the filter's, so e_m cancels e_f} 640 2340 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 900 2400 0 0 {name=CI2 w=54.1u l=54.1u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 900 2370 0 0 {name=l237 lab=vgm_n}
C {lab_pin.sym} 900 2430 0 0 {name=l238 lab=mo_p}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2400 0 0 {name=MR1 w=1u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1220 2370 0 0 {name=l239 lab=mo_p}
C {lab_pin.sym} 1180 2400 0 0 {name=l240 lab=runb}
C {lab_pin.sym} 1220 2430 0 0 {name=l241 lab=vctrl}
C {lab_pin.sym} 1220 2400 0 0 {name=l242 lab=vss}
T {preset: outputs shorted, vctrl at the common mode} 1240 2340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2400 0 0 {name=MR2 w=1u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1520 2370 0 0 {name=l243 lab=vgm_p}
C {lab_pin.sym} 1480 2400 0 0 {name=l244 lab=runb}
C {lab_pin.sym} 1520 2430 0 0 {name=l245 lab=dump_m}
C {lab_pin.sym} 1520 2400 0 0 {name=l246 lab=vss}
T {preset: inputs held at the mean level, never at the outputs} 1540 2340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2600 0 0 {name=MR5 w=1u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 20 2570 0 0 {name=l247 lab=vgm_n}
C {lab_pin.sym} -20 2600 0 0 {name=l248 lab=runb}
C {lab_pin.sym} 20 2630 0 0 {name=l249 lab=dump_m}
C {lab_pin.sym} 20 2600 0 0 {name=l250 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2600 0 0 {name=MR3 w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 320 2570 0 0 {name=l251 lab=runb}
C {lab_pin.sym} 280 2600 0 0 {name=l252 lab=run}
C {lab_pin.sym} 320 2630 0 0 {name=l253 lab=vss}
C {lab_pin.sym} 320 2600 0 0 {name=l254 lab=vss}
T {run inverter} 340 2540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2600 0 0 {name=MR4 w=1u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 620 2630 0 0 {name=l255 lab=runb}
C {lab_pin.sym} 580 2600 0 0 {name=l256 lab=run}
C {lab_pin.sym} 620 2570 0 0 {name=l257 lab=vdd}
C {lab_pin.sym} 620 2600 0 0 {name=l258 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2600 0 0 {name=MP1 w=0.3u l=6u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 920 2570 0 0 {name=l259 lab=slow}
C {lab_pin.sym} 880 2600 0 0 {name=l260 lab=phi}
C {lab_pin.sym} 920 2630 0 0 {name=l261 lab=vss}
C {lab_pin.sym} 920 2600 0 0 {name=l262 lab=vss}
T {weak pull-down: slow's fall delays p1 about 20 ns after phi rises} 940 2540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2600 0 0 {name=MP2 w=1u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1220 2630 0 0 {name=l263 lab=slow}
C {lab_pin.sym} 1180 2600 0 0 {name=l264 lab=phi}
C {lab_pin.sym} 1220 2570 0 0 {name=l265 lab=vdd}
C {lab_pin.sym} 1220 2600 0 0 {name=l266 lab=vdd}
T {strong pull-up: p1 ends as phi falls} 1240 2540 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1500 2600 0 0 {name=CP1 w=8u l=8u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1500 2570 0 0 {name=l267 lab=slow}
C {lab_pin.sym} 1500 2630 0 0 {name=l268 lab=vss}
T {about 100 fF of delay capacitance} 1540 2540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2800 0 0 {name=MP3 w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 20 2770 0 0 {name=l269 lab=phid}
C {lab_pin.sym} -20 2800 0 0 {name=l270 lab=slow}
C {lab_pin.sym} 20 2830 0 0 {name=l271 lab=vss}
C {lab_pin.sym} 20 2800 0 0 {name=l272 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2800 0 0 {name=MP4 w=1u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 320 2830 0 0 {name=l273 lab=phid}
C {lab_pin.sym} 280 2800 0 0 {name=l274 lab=slow}
C {lab_pin.sym} 320 2770 0 0 {name=l275 lab=vdd}
C {lab_pin.sym} 320 2800 0 0 {name=l276 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2800 0 0 {name=MP5 w=1u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 620 2830 0 0 {name=l277 lab=nd}
C {lab_pin.sym} 580 2800 0 0 {name=l278 lab=phi}
C {lab_pin.sym} 620 2770 0 0 {name=l279 lab=vdd}
C {lab_pin.sym} 620 2800 0 0 {name=l280 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2800 0 0 {name=MP6 w=1u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 920 2830 0 0 {name=l281 lab=nd}
C {lab_pin.sym} 880 2800 0 0 {name=l282 lab=phid}
C {lab_pin.sym} 920 2770 0 0 {name=l283 lab=vdd}
C {lab_pin.sym} 920 2800 0 0 {name=l284 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2800 0 0 {name=MP7 w=1u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1220 2770 0 0 {name=l285 lab=nd}
C {lab_pin.sym} 1180 2800 0 0 {name=l286 lab=phi}
C {lab_pin.sym} 1220 2830 0 0 {name=l287 lab=nd1}
C {lab_pin.sym} 1220 2800 0 0 {name=l288 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2800 0 0 {name=MP8 w=1u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1520 2770 0 0 {name=l289 lab=nd1}
C {lab_pin.sym} 1480 2800 0 0 {name=l290 lab=phid}
C {lab_pin.sym} 1520 2830 0 0 {name=l291 lab=vss}
C {lab_pin.sym} 1520 2800 0 0 {name=l292 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3000 0 0 {name=MP9 w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 20 2970 0 0 {name=l293 lab=a1}
C {lab_pin.sym} -20 3000 0 0 {name=l294 lab=nd}
C {lab_pin.sym} 20 3030 0 0 {name=l295 lab=vss}
C {lab_pin.sym} 20 3000 0 0 {name=l296 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 3000 0 0 {name=MP10 w=1u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 320 3030 0 0 {name=l297 lab=a1}
C {lab_pin.sym} 280 3000 0 0 {name=l298 lab=nd}
C {lab_pin.sym} 320 2970 0 0 {name=l299 lab=vdd}
C {lab_pin.sym} 320 3000 0 0 {name=l300 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 3000 0 0 {name=MP11 w=2u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 620 3030 0 0 {name=l301 lab=q1m}
C {lab_pin.sym} 580 3000 0 0 {name=l302 lab=nd}
C {lab_pin.sym} 620 2970 0 0 {name=l303 lab=vdd}
C {lab_pin.sym} 620 3000 0 0 {name=l304 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 3000 0 0 {name=MP12 w=2u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 920 3030 0 0 {name=l305 lab=q1}
C {lab_pin.sym} 880 3000 0 0 {name=l306 lab=p2}
C {lab_pin.sym} 920 2970 0 0 {name=l307 lab=q1m}
C {lab_pin.sym} 920 3000 0 0 {name=l308 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3000 0 0 {name=MP13 w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1220 2970 0 0 {name=l309 lab=q1}
C {lab_pin.sym} 1180 3000 0 0 {name=l310 lab=nd}
C {lab_pin.sym} 1220 3030 0 0 {name=l311 lab=vss}
C {lab_pin.sym} 1220 3000 0 0 {name=l312 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 3000 0 0 {name=MP14 w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1520 2970 0 0 {name=l313 lab=q1}
C {lab_pin.sym} 1480 3000 0 0 {name=l314 lab=p2}
C {lab_pin.sym} 1520 3030 0 0 {name=l315 lab=vss}
C {lab_pin.sym} 1520 3000 0 0 {name=l316 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3200 0 0 {name=MP15 w=2u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 20 3230 0 0 {name=l317 lab=q2m}
C {lab_pin.sym} -20 3200 0 0 {name=l318 lab=a1}
C {lab_pin.sym} 20 3170 0 0 {name=l319 lab=vdd}
C {lab_pin.sym} 20 3200 0 0 {name=l320 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 3200 0 0 {name=MP16 w=2u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 320 3230 0 0 {name=l321 lab=q2}
C {lab_pin.sym} 280 3200 0 0 {name=l322 lab=p1}
C {lab_pin.sym} 320 3170 0 0 {name=l323 lab=q2m}
C {lab_pin.sym} 320 3200 0 0 {name=l324 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 3200 0 0 {name=MP17 w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 620 3170 0 0 {name=l325 lab=q2}
C {lab_pin.sym} 580 3200 0 0 {name=l326 lab=a1}
C {lab_pin.sym} 620 3230 0 0 {name=l327 lab=vss}
C {lab_pin.sym} 620 3200 0 0 {name=l328 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 3200 0 0 {name=MP18 w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 920 3170 0 0 {name=l329 lab=q2}
C {lab_pin.sym} 880 3200 0 0 {name=l330 lab=p1}
C {lab_pin.sym} 920 3230 0 0 {name=l331 lab=vss}
C {lab_pin.sym} 920 3200 0 0 {name=l332 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3200 0 0 {name=MB10 w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1220 3170 0 0 {name=l333 lab=q1b}
C {lab_pin.sym} 1180 3200 0 0 {name=l334 lab=q1}
C {lab_pin.sym} 1220 3230 0 0 {name=l335 lab=vss}
C {lab_pin.sym} 1220 3200 0 0 {name=l336 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 3200 0 0 {name=MB11 w=1u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1520 3230 0 0 {name=l337 lab=q1b}
C {lab_pin.sym} 1480 3200 0 0 {name=l338 lab=q1}
C {lab_pin.sym} 1520 3170 0 0 {name=l339 lab=vdd}
C {lab_pin.sym} 1520 3200 0 0 {name=l340 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3400 0 0 {name=MB12 w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 20 3370 0 0 {name=l341 lab=p1}
C {lab_pin.sym} -20 3400 0 0 {name=l342 lab=q1b}
C {lab_pin.sym} 20 3430 0 0 {name=l343 lab=vss}
C {lab_pin.sym} 20 3400 0 0 {name=l344 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 3400 0 0 {name=MB13 w=1u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 320 3430 0 0 {name=l345 lab=p1}
C {lab_pin.sym} 280 3400 0 0 {name=l346 lab=q1b}
C {lab_pin.sym} 320 3370 0 0 {name=l347 lab=vdd}
C {lab_pin.sym} 320 3400 0 0 {name=l348 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 3400 0 0 {name=MB14 w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 620 3370 0 0 {name=l349 lab=q2b}
C {lab_pin.sym} 580 3400 0 0 {name=l350 lab=q2}
C {lab_pin.sym} 620 3430 0 0 {name=l351 lab=vss}
C {lab_pin.sym} 620 3400 0 0 {name=l352 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 3400 0 0 {name=MB15 w=1u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 920 3430 0 0 {name=l353 lab=q2b}
C {lab_pin.sym} 880 3400 0 0 {name=l354 lab=q2}
C {lab_pin.sym} 920 3370 0 0 {name=l355 lab=vdd}
C {lab_pin.sym} 920 3400 0 0 {name=l356 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3400 0 0 {name=MB16 w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1220 3370 0 0 {name=l357 lab=p2}
C {lab_pin.sym} 1180 3400 0 0 {name=l358 lab=q2b}
C {lab_pin.sym} 1220 3430 0 0 {name=l359 lab=vss}
C {lab_pin.sym} 1220 3400 0 0 {name=l360 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 3400 0 0 {name=MB17 w=1u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1520 3430 0 0 {name=l361 lab=p2}
C {lab_pin.sym} 1480 3400 0 0 {name=l362 lab=q2b}
C {lab_pin.sym} 1520 3370 0 0 {name=l363 lab=vdd}
C {lab_pin.sym} 1520 3400 0 0 {name=l364 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 0 3600 0 0 {name=CW_lev_hi C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 3570 0 0 {name=l365 lab=lev_hi}
C {lab_pin.sym} 0 3630 0 0 {name=l366 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 3600 0 0 {name=CW_lev_lo C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 300 3570 0 0 {name=l367 lab=lev_lo}
C {lab_pin.sym} 300 3630 0 0 {name=l368 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 3600 0 0 {name=CW_vgm_p C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 600 3570 0 0 {name=l369 lab=vgm_p}
C {lab_pin.sym} 600 3630 0 0 {name=l370 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 3600 0 0 {name=CW_vgm_n C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 900 3570 0 0 {name=l371 lab=vgm_n}
C {lab_pin.sym} 900 3630 0 0 {name=l372 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 3600 0 0 {name=CW_dump_m C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1200 3570 0 0 {name=l373 lab=dump_m}
C {lab_pin.sym} 1200 3630 0 0 {name=l374 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 3600 0 0 {name=CW_ca C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1500 3570 0 0 {name=l375 lab=ca}
C {lab_pin.sym} 1500 3630 0 0 {name=l376 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 3800 0 0 {name=CW_cb C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 3770 0 0 {name=l377 lab=cb}
C {lab_pin.sym} 0 3830 0 0 {name=l378 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 3800 0 0 {name=CW_vctrl C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 300 3770 0 0 {name=l379 lab=vctrl}
C {lab_pin.sym} 300 3830 0 0 {name=l380 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 3800 0 0 {name=CW_mo_p C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 600 3770 0 0 {name=l381 lab=mo_p}
C {lab_pin.sym} 600 3830 0 0 {name=l382 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 3800 0 0 {name=CW_p1 C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 900 3770 0 0 {name=l383 lab=p1}
C {lab_pin.sym} 900 3830 0 0 {name=l384 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 3800 0 0 {name=CW_p2 C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1200 3770 0 0 {name=l385 lab=p2}
C {lab_pin.sym} 1200 3830 0 0 {name=l386 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 3800 0 0 {name=CW_slow C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1500 3770 0 0 {name=l387 lab=slow}
C {lab_pin.sym} 1500 3830 0 0 {name=l388 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 4000 0 0 {name=CW_phid C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 3970 0 0 {name=l389 lab=phid}
C {lab_pin.sym} 0 4030 0 0 {name=l390 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 4000 0 0 {name=CW_nd C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 300 3970 0 0 {name=l391 lab=nd}
C {lab_pin.sym} 300 4030 0 0 {name=l392 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 4000 0 0 {name=CW_a1 C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 600 3970 0 0 {name=l393 lab=a1}
C {lab_pin.sym} 600 4030 0 0 {name=l394 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 4000 0 0 {name=CW_q1 C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 900 3970 0 0 {name=l395 lab=q1}
C {lab_pin.sym} 900 4030 0 0 {name=l396 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 4000 0 0 {name=CW_q2 C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1200 3970 0 0 {name=l397 lab=q2}
C {lab_pin.sym} 1200 4030 0 0 {name=l398 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 4000 0 0 {name=CW_q1b C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1500 3970 0 0 {name=l399 lab=q1b}
C {lab_pin.sym} 1500 4030 0 0 {name=l400 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 4200 0 0 {name=CW_q2b C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 4170 0 0 {name=l401 lab=q2b}
C {lab_pin.sym} 0 4230 0 0 {name=l402 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 4200 0 0 {name=CW_runb C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 300 4170 0 0 {name=l403 lab=runb}
C {lab_pin.sym} 300 4230 0 0 {name=l404 lab=vss}
