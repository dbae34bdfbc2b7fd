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
C {lab_pin.sym} 480 150 0 0 {name=l50 lab=tap9}
C {sg13g2_pr/rhigh.sym} 560 120 0 0 {name=RD9 w=1u l=25u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 90 0 0 {name=l51 lab=tap9}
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
T {Power-on reset: one PMOS on 11/16 vdd against rhigh, hysteresis, then a release delay} 0 420 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MS l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l201 lab=vdd}
C {lab_pin.sym} -20 500 0 0 {name=l202 lab=tap5}
C {lab_pin.sym} 20 530 0 0 {name=l203 lab=sense}
C {lab_pin.sym} 20 500 0 0 {name=l204 lab=vdd}
T {1u/8u on the 5/16 tap: on once 11/16 vdd passes the PMOS threshold; 8 um puts the trip current near the zero-TC point} 60 480 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 620 0 0 {name=RL w=0.5u l=400u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 590 0 0 {name=l205 lab=sense}
C {lab_pin.sym} 0 650 0 0 {name=l206 lab=vss}
T {about 1.3 MOhm: 0.3 uA at the trip, 1 uA at 1.32 V; a resistor, so NMOS-PMOS skew cannot move the trip} 40 600 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 500 0 0 {name=MSH l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 470 0 0 {name=l207 lab=hyst}
C {lab_pin.sym} 980 500 0 0 {name=l208 lab=tap5}
C {lab_pin.sym} 1020 530 0 0 {name=l209 lab=sense}
C {lab_pin.sym} 1020 500 0 0 {name=l210 lab=vdd}
T {half of MS, switched in once released: the reset asserts again 60 to 90 mV lower} 1060 480 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 380 0 0 {name=MSW l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 350 0 0 {name=l211 lab=vdd}
C {lab_pin.sym} 980 380 0 0 {name=l212 lab=sense_b}
C {lab_pin.sym} 1020 410 0 0 {name=l213 lab=hyst}
C {lab_pin.sym} 1020 380 0 0 {name=l214 lab=vdd}
T {switch for MSH, minimum length} 1060 360 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 760 0 0 {name=MP2 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 730 0 0 {name=l215 lab=vdd}
C {lab_pin.sym} -20 760 0 0 {name=l216 lab=sense}
C {lab_pin.sym} 20 790 0 0 {name=l217 lab=sense_b}
C {lab_pin.sym} 20 760 0 0 {name=l218 lab=vdd}
T {reads sense; 1 um keeps the current small while sense moves slowly} 60 740 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 840 0 0 {name=MN2 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 0 {name=l219 lab=sense_b}
C {lab_pin.sym} -20 840 0 0 {name=l220 lab=sense}
C {lab_pin.sym} 20 870 0 0 {name=l221 lab=vss}
C {lab_pin.sym} 20 840 0 0 {name=l222 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 840 0 0 {name=MC l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 810 0 0 {name=l223 lab=delay}
C {lab_pin.sym} 980 840 0 0 {name=l224 lab=sense_b}
C {lab_pin.sym} 1020 870 0 0 {name=l225 lab=vss}
C {lab_pin.sym} 1020 840 0 0 {name=l226 lab=vss}
T {empties C3 whenever sense_b is high} 1060 820 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 760 0 0 {name=MCH l=20u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 730 0 0 {name=l227 lab=vdd}
C {lab_pin.sym} 980 760 0 0 {name=l228 lab=vss}
C {lab_pin.sym} 1020 790 0 0 {name=l229 lab=delay}
C {lab_pin.sym} 1020 760 0 0 {name=l230 lab=vdd}
T {0.5u/20u: about 0.8 uA into C3 at 1.2 V and 0.3 uA at 0.8 V; at 80u the delay node was so weakly held that ngspice stalled} 1060 740 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 800 0 0 {name=C3 model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 770 0 0 {name=l231 lab=delay}
C {lab_pin.sym} 2000 830 0 0 {name=l232 lab=vss}
T {about 3.8 pF: release 2 to 3.5 us after the trip on a 2 us ramp} 2040 780 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 960 0 0 {name=MP3 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l233 lab=vdd}
C {lab_pin.sym} -20 960 0 0 {name=l234 lab=delay}
C {lab_pin.sym} 20 990 0 0 {name=l235 lab=delay_b}
C {lab_pin.sym} 20 960 0 0 {name=l236 lab=vdd}
T {delay rises slowly, so a long first stage} 60 940 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=MN3 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 0 {name=l237 lab=delay_b}
C {lab_pin.sym} -20 1040 0 0 {name=l238 lab=delay}
C {lab_pin.sym} 20 1070 0 0 {name=l239 lab=vss}
C {lab_pin.sym} 20 1040 0 0 {name=l240 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 960 0 0 {name=MP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 930 0 0 {name=l241 lab=vdd}
C {lab_pin.sym} 980 960 0 0 {name=l242 lab=delay_b}
C {lab_pin.sym} 1020 990 0 0 {name=l243 lab=por_b}
C {lab_pin.sym} 1020 960 0 0 {name=l244 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1040 0 0 {name=MN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1010 0 0 {name=l245 lab=por_b}
C {lab_pin.sym} 980 1040 0 0 {name=l246 lab=delay_b}
C {lab_pin.sym} 1020 1070 0 0 {name=l247 lab=vss}
C {lab_pin.sym} 1020 1040 0 0 {name=l248 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 960 0 0 {name=MP5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 930 0 0 {name=l249 lab=vdd}
C {lab_pin.sym} 1980 960 0 0 {name=l250 lab=por_b}
C {lab_pin.sym} 2020 990 0 0 {name=l251 lab=por}
C {lab_pin.sym} 2020 960 0 0 {name=l252 lab=vdd}
T {drives the por inverter of sb_ctrl} 2060 940 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1040 0 0 {name=MN5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1010 0 0 {name=l253 lab=por}
C {lab_pin.sym} 1980 1040 0 0 {name=l254 lab=por_b}
C {lab_pin.sym} 2020 1070 0 0 {name=l255 lab=vss}
C {lab_pin.sym} 2020 1040 0 0 {name=l256 lab=vss}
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
C {lab_pin.sym} 1980 -630 0 0 {name=l129 lab=sense}
C {lab_pin.sym} 1980 -570 0 0 {name=l130 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2040 -600 0 0 {name=CP5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2040 -630 0 0 {name=l131 lab=sense_b}
C {lab_pin.sym} 2040 -570 0 0 {name=l132 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 -600 0 0 {name=CP6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2100 -630 0 0 {name=l133 lab=hyst}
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
