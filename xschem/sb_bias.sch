v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -600 0 0 {name=p1 lab=ibias}
C {ipin.sym} -600 -560 0 0 {name=p2 lab=bias_on}
C {opin.sym} -600 -520 0 0 {name=p3 lab=por}
C {iopin.sym} -600 -480 0 0 {name=p4 lab=ib_fa}
C {iopin.sym} -600 -440 0 0 {name=p5 lab=ib_fb}
C {iopin.sym} -600 -400 0 0 {name=p6 lab=ib_m}
C {iopin.sym} -600 -360 0 0 {name=p7 lab=ib_comp}
C {iopin.sym} -600 -320 0 0 {name=p8 lab=ib_ramp}
C {opin.sym} -600 -280 0 0 {name=p9 lab=vcm_f}
C {opin.sym} -600 -240 0 0 {name=p10 lab=vcm_m}
C {iopin.sym} -600 -200 0 0 {name=p11 lab=vdd}
C {iopin.sym} -600 -160 0 0 {name=p12 lab=vss}
T {Mirror: plain long-channel NMOS, input diode on the pin} 0 -720 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -380 0 0 {name=M0 l=4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -410 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} -20 -380 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 -350 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 -380 0 0 {name=l4 lab=vss}
T {16u/4u: Vdsat near 0.1 V, matching area, and the output resistance of a 4 um channel} 60 -400 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -380 0 0 {name=M1 l=4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -410 0 0 {name=l5 lab=ib_fa}
C {lab_pin.sym} 480 -380 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 520 -350 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 520 -380 0 0 {name=l8 lab=vss}
T {as M0: the load pins sit within 0.2 V of the input} 560 -400 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -380 0 0 {name=M2 l=4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -410 0 0 {name=l9 lab=ib_fb}
C {lab_pin.sym} 780 -380 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 820 -350 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 820 -380 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -380 0 0 {name=M3 l=4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -410 0 0 {name=l13 lab=ib_m}
C {lab_pin.sym} 1080 -380 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 1120 -350 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1120 -380 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -380 0 0 {name=M4 l=4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -410 0 0 {name=l17 lab=ib_comp}
C {lab_pin.sym} 1380 -380 0 0 {name=l18 lab=ibias}
C {lab_pin.sym} 1420 -350 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1420 -380 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -380 0 0 {name=M5 l=4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -410 0 0 {name=l21 lab=ib_ramp}
C {lab_pin.sym} 1680 -380 0 0 {name=l22 lab=ibias}
C {lab_pin.sym} 1720 -350 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1720 -380 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} -20 -200 0 0 {name=l26 lab=bias_on}
C {lab_pin.sym} 20 -170 0 0 {name=l27 lab=bias_off}
C {lab_pin.sym} 20 -200 0 0 {name=l28 lab=vdd}
T {bias_on inverter, minimum size} 60 -220 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l29 lab=bias_off}
C {lab_pin.sym} -20 -100 0 0 {name=l30 lab=bias_on}
C {lab_pin.sym} 20 -70 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 20 -100 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -150 0 0 {name=MS1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -180 0 0 {name=l33 lab=ibias}
C {lab_pin.sym} 480 -150 0 0 {name=l34 lab=bias_off}
C {lab_pin.sym} 520 -120 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 520 -150 0 0 {name=l36 lab=vss}
T {takes the 10 uA and holds the mirror gates at vss when off} 560 -170 0 0 0 0.2 0.2 {}
T {Divider: 16 units of 1u x 25u rhigh (about 37k each), 2 uA at tt} 0 20 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 120 0 0 {name=RD16 w=1u l=25u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 90 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 0 150 0 0 {name=l38 lab=tap15}
C {sg13g2_pr/rhigh.sym} 80 120 0 0 {name=RD15 w=1u l=25u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 80 90 0 0 {name=l39 lab=tap15}
C {lab_pin.sym} 80 150 0 0 {name=l40 lab=tap14}
C {sg13g2_pr/rhigh.sym} 160 120 0 0 {name=RD14 w=1u l=25u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 160 90 0 0 {name=l41 lab=tap14}
C {lab_pin.sym} 160 150 0 0 {name=l42 lab=tap13}
C {sg13g2_pr/rhigh.sym} 240 120 0 0 {name=RD13 w=1u l=25u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 90 0 0 {name=l43 lab=tap13}
C {lab_pin.sym} 240 150 0 0 {name=l44 lab=tap12}
C {sg13g2_pr/rhigh.sym} 320 120 0 0 {name=RD12 w=1u l=25u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 90 0 0 {name=l45 lab=tap12}
C {lab_pin.sym} 320 150 0 0 {name=l46 lab=tap11}
C {sg13g2_pr/rhigh.sym} 400 120 0 0 {name=RD11 w=1u l=25u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 90 0 0 {name=l47 lab=tap11}
C {lab_pin.sym} 400 150 0 0 {name=l48 lab=tap10}
C {sg13g2_pr/rhigh.sym} 480 120 0 0 {name=RD10 w=1u l=25u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 90 0 0 {name=l49 lab=tap10}
C {lab_pin.sym} 480 150 0 0 {name=l50 lab=sense_p}
C {sg13g2_pr/rhigh.sym} 560 120 0 0 {name=RD9 w=1u l=25u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 90 0 0 {name=l51 lab=sense_p}
C {lab_pin.sym} 560 150 0 0 {name=l52 lab=tap8}
C {sg13g2_pr/rhigh.sym} 640 120 0 0 {name=RD8 w=1u l=25u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 90 0 0 {name=l53 lab=tap8}
C {lab_pin.sym} 640 150 0 0 {name=l54 lab=tap7}
C {sg13g2_pr/rhigh.sym} 720 120 0 0 {name=RD7 w=1u l=25u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 90 0 0 {name=l55 lab=tap7}
C {lab_pin.sym} 720 150 0 0 {name=l56 lab=vcm_f}
C {sg13g2_pr/rhigh.sym} 800 120 0 0 {name=RD6 w=1u l=25u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 90 0 0 {name=l57 lab=vcm_f}
C {lab_pin.sym} 800 150 0 0 {name=l58 lab=tap5}
C {sg13g2_pr/rhigh.sym} 880 120 0 0 {name=RD5 w=1u l=25u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 90 0 0 {name=l59 lab=tap5}
C {lab_pin.sym} 880 150 0 0 {name=l60 lab=vcm_m}
C {sg13g2_pr/rhigh.sym} 960 120 0 0 {name=RD4 w=1u l=25u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 90 0 0 {name=l61 lab=vcm_m}
C {lab_pin.sym} 960 150 0 0 {name=l62 lab=tap3}
C {sg13g2_pr/rhigh.sym} 1040 120 0 0 {name=RD3 w=1u l=25u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 90 0 0 {name=l63 lab=tap3}
C {lab_pin.sym} 1040 150 0 0 {name=l64 lab=tap2}
C {sg13g2_pr/rhigh.sym} 1120 120 0 0 {name=RD2 w=1u l=25u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 90 0 0 {name=l65 lab=tap2}
C {lab_pin.sym} 1120 150 0 0 {name=l66 lab=tap1}
C {sg13g2_pr/rhigh.sym} 1200 120 0 0 {name=RD1 w=1u l=25u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 90 0 0 {name=l67 lab=tap1}
C {lab_pin.sym} 1200 150 0 0 {name=l68 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=C1 model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l69 lab=vcm_f}
C {lab_pin.sym} 0 330 0 0 {name=l70 lab=vss}
T {about 2 pF: vcm_f decoupling} 40 280 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 300 0 0 {name=C2 model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 300 270 0 0 {name=l71 lab=vcm_m}
C {lab_pin.sym} 300 330 0 0 {name=l72 lab=vss}
T {about 2 pF: vcm_m decoupling} 340 280 0 0 0 0.2 0.2 {}
T {Power-on reset: detect trips near 0.9 V where the PMOS on 7/16 vdd beats the NMOS on 1/4 vdd} 0 420 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 560 0 0 {name=MD1 l=20u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 0 {name=l73 lab=detect}
C {lab_pin.sym} -20 560 0 0 {name=l74 lab=vcm_m}
C {lab_pin.sym} 20 590 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 20 560 0 0 {name=l76 lab=vss}
T {1u/20u: ratio with MD2 sets the trip, flat over corners} 60 540 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=MD2 l=10u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} -20 480 0 0 {name=l78 lab=sense_p}
C {lab_pin.sym} 20 510 0 0 {name=l79 lab=detect}
C {lab_pin.sym} 20 480 0 0 {name=l80 lab=vdd}
T {1.2u/10u: tunes the trip to about 0.9 V} 60 460 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 480 0 0 {name=MP2 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 450 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 480 480 0 0 {name=l82 lab=detect}
C {lab_pin.sym} 520 510 0 0 {name=l83 lab=detect_b}
C {lab_pin.sym} 520 480 0 0 {name=l84 lab=vdd}
T {long inverter: detect moves slowly} 560 460 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 560 0 0 {name=MN2 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 530 0 0 {name=l85 lab=detect_b}
C {lab_pin.sym} 480 560 0 0 {name=l86 lab=detect}
C {lab_pin.sym} 520 590 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 520 560 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 560 0 0 {name=MC l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 530 0 0 {name=l89 lab=delay}
C {lab_pin.sym} 780 560 0 0 {name=l90 lab=detect_b}
C {lab_pin.sym} 820 590 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 820 560 0 0 {name=l92 lab=vss}
T {holds delay at vss until detect} 860 540 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 480 0 0 {name=MCH l=20u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 450 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 780 480 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 820 510 0 0 {name=l95 lab=delay}
C {lab_pin.sym} 820 480 0 0 {name=l96 lab=vdd}
T {0.5u/20u: about 0.4 uA into C3; at 80u the delay node was so weakly held that ngspice stalled} 860 460 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 520 0 0 {name=C3 model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
C {lab_pin.sym} 1100 490 0 0 {name=l97 lab=delay}
C {lab_pin.sym} 1100 550 0 0 {name=l98 lab=vss}
T {about 3.8 pF: sets the release delay with MCH} 1140 500 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 700 0 0 {name=MP3 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} -20 700 0 0 {name=l100 lab=delay}
C {lab_pin.sym} 20 730 0 0 {name=l101 lab=delay_b}
C {lab_pin.sym} 20 700 0 0 {name=l102 lab=vdd}
T {delay rises slowly, so long first stage} 60 680 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=MN3 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l103 lab=delay_b}
C {lab_pin.sym} -20 780 0 0 {name=l104 lab=delay}
C {lab_pin.sym} 20 810 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 20 780 0 0 {name=l106 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 700 0 0 {name=MP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 670 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 480 700 0 0 {name=l108 lab=delay_b}
C {lab_pin.sym} 520 730 0 0 {name=l109 lab=por_b}
C {lab_pin.sym} 520 700 0 0 {name=l110 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 780 0 0 {name=MN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 750 0 0 {name=l111 lab=por_b}
C {lab_pin.sym} 480 780 0 0 {name=l112 lab=delay_b}
C {lab_pin.sym} 520 810 0 0 {name=l113 lab=vss}
C {lab_pin.sym} 520 780 0 0 {name=l114 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 700 0 0 {name=MP5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 670 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 780 700 0 0 {name=l116 lab=por_b}
C {lab_pin.sym} 820 730 0 0 {name=l117 lab=por}
C {lab_pin.sym} 820 700 0 0 {name=l118 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 780 0 0 {name=MN5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 750 0 0 {name=l119 lab=por}
C {lab_pin.sym} 780 780 0 0 {name=l120 lab=por_b}
C {lab_pin.sym} 820 810 0 0 {name=l121 lab=vss}
C {lab_pin.sym} 820 780 0 0 {name=l122 lab=vss}
T {drives the logic reset and the latch} 860 760 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 -600 0 0 {name=CP1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1800 -630 0 0 {name=l123 lab=bias_off}
C {lab_pin.sym} 1800 -570 0 0 {name=l124 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1860 -600 0 0 {name=CP2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1860 -630 0 0 {name=l125 lab=vcm_f}
C {lab_pin.sym} 1860 -570 0 0 {name=l126 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1920 -600 0 0 {name=CP3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1920 -630 0 0 {name=l127 lab=vcm_m}
C {lab_pin.sym} 1920 -570 0 0 {name=l128 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1980 -600 0 0 {name=CP4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1980 -630 0 0 {name=l129 lab=sense_p}
C {lab_pin.sym} 1980 -570 0 0 {name=l130 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2040 -600 0 0 {name=CP5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2040 -630 0 0 {name=l131 lab=detect}
C {lab_pin.sym} 2040 -570 0 0 {name=l132 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 -600 0 0 {name=CP6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2100 -630 0 0 {name=l133 lab=detect_b}
C {lab_pin.sym} 2100 -570 0 0 {name=l134 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2160 -600 0 0 {name=CP7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2160 -630 0 0 {name=l135 lab=delay}
C {lab_pin.sym} 2160 -570 0 0 {name=l136 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2220 -600 0 0 {name=CP8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2220 -630 0 0 {name=l137 lab=delay_b}
C {lab_pin.sym} 2220 -570 0 0 {name=l138 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2280 -600 0 0 {name=CP9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2280 -630 0 0 {name=l139 lab=por_b}
C {lab_pin.sym} 2280 -570 0 0 {name=l140 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2340 -600 0 0 {name=CP10 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2340 -630 0 0 {name=l141 lab=por}
C {lab_pin.sym} 2340 -570 0 0 {name=l142 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 -480 0 0 {name=CP11 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1800 -510 0 0 {name=l143 lab=ibias}
C {lab_pin.sym} 1800 -450 0 0 {name=l144 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1860 -480 0 0 {name=CP12 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1860 -510 0 0 {name=l145 lab=ib_fa}
C {lab_pin.sym} 1860 -450 0 0 {name=l146 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1920 -480 0 0 {name=CP13 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1920 -510 0 0 {name=l147 lab=ib_fb}
C {lab_pin.sym} 1920 -450 0 0 {name=l148 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1980 -480 0 0 {name=CP14 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1980 -510 0 0 {name=l149 lab=ib_m}
C {lab_pin.sym} 1980 -450 0 0 {name=l150 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2040 -480 0 0 {name=CP15 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2040 -510 0 0 {name=l151 lab=ib_comp}
C {lab_pin.sym} 2040 -450 0 0 {name=l152 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 -480 0 0 {name=CP16 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2100 -510 0 0 {name=l153 lab=ib_ramp}
C {lab_pin.sym} 2100 -450 0 0 {name=l154 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2160 -480 0 0 {name=CP17 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2160 -510 0 0 {name=l155 lab=tap1}
C {lab_pin.sym} 2160 -450 0 0 {name=l156 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2220 -480 0 0 {name=CP18 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2220 -510 0 0 {name=l157 lab=tap2}
C {lab_pin.sym} 2220 -450 0 0 {name=l158 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2280 -480 0 0 {name=CP19 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2280 -510 0 0 {name=l159 lab=tap3}
C {lab_pin.sym} 2280 -450 0 0 {name=l160 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2340 -480 0 0 {name=CP20 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2340 -510 0 0 {name=l161 lab=tap5}
C {lab_pin.sym} 2340 -450 0 0 {name=l162 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 -360 0 0 {name=CP21 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1800 -390 0 0 {name=l163 lab=tap7}
C {lab_pin.sym} 1800 -330 0 0 {name=l164 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1860 -360 0 0 {name=CP22 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1860 -390 0 0 {name=l165 lab=tap8}
C {lab_pin.sym} 1860 -330 0 0 {name=l166 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1920 -360 0 0 {name=CP23 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1920 -390 0 0 {name=l167 lab=tap10}
C {lab_pin.sym} 1920 -330 0 0 {name=l168 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1980 -360 0 0 {name=CP24 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1980 -390 0 0 {name=l169 lab=tap11}
C {lab_pin.sym} 1980 -330 0 0 {name=l170 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2040 -360 0 0 {name=CP25 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2040 -390 0 0 {name=l171 lab=tap12}
C {lab_pin.sym} 2040 -330 0 0 {name=l172 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 -360 0 0 {name=CP26 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2100 -390 0 0 {name=l173 lab=tap13}
C {lab_pin.sym} 2100 -330 0 0 {name=l174 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2160 -360 0 0 {name=CP27 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2160 -390 0 0 {name=l175 lab=tap14}
C {lab_pin.sym} 2160 -330 0 0 {name=l176 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2220 -360 0 0 {name=CP28 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2220 -390 0 0 {name=l177 lab=tap15}
C {lab_pin.sym} 2220 -330 0 0 {name=l178 lab=vss}
T {Estimated wire loads} 1800 -700 0 0 0 0.2 0.2 {}
