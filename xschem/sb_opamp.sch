v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=inn}
C {opin.sym} -400 -220 0 0 {name=p3 lab=outp}
C {opin.sym} -400 -180 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 -140 0 0 {name=p5 lab=vcm}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=ibias}
C {iopin.sym} -400 -60 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -20 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M0 l=1.0u w=8.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=ibias}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {8.0u/1.0u diode at 10 uA, unit of every PMOS mirror} -40 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M5 l=1.0u w=40.0u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vdd}
T {5 units: 50 uA tail, long L for CMRR} 260 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M7P l=1.0u w=64.0u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=outp}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vdd}
T {8 units: 80 uA output load, Vdsat about 0.18 V} 560 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=M7N l=1.0u w=64.0u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=outn}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vdd}
T {8 units: 80 uA output load} 860 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=ME5 l=1.0u w=8.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=ibias}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=etail}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=vdd}
T {1 unit: 10 uA CMFB tail} 1160 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M1 l=1.5u w=45.0u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l21 lab=tail}
C {lab_pin.sym} -20 400 0 0 {name=l22 lab=inp}
C {lab_pin.sym} 20 430 0 0 {name=l23 lab=o1p}
C {lab_pin.sym} 20 400 0 0 {name=l24 lab=tail}
T {45.0u/1.5u moderate inversion, gm/Id about 12, bulk at source for headroom at 0.35 V in} -40 460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 400 0 0 {name=M2 l=1.5u w=45.0u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l25 lab=tail}
C {lab_pin.sym} 280 400 0 0 {name=l26 lab=inn}
C {lab_pin.sym} 320 430 0 0 {name=l27 lab=o1n}
C {lab_pin.sym} 320 400 0 0 {name=l28 lab=tail}
T {matched to M1} 260 460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=M3F l=2.0u w=12.0u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l29 lab=o1p}
C {lab_pin.sym} 580 400 0 0 {name=l30 lab=nbias}
C {lab_pin.sym} 620 430 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 620 400 0 0 {name=l32 lab=vss}
T {3 x 4.0u/2.0u fixed load, 15 uA} 560 460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=M4F l=2.0u w=12.0u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 0 {name=l33 lab=o1n}
C {lab_pin.sym} 880 400 0 0 {name=l34 lab=nbias}
C {lab_pin.sym} 920 430 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 920 400 0 0 {name=l36 lab=vss}
T {matched to M3F} 860 460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=M3C l=2.0u w=8.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l37 lab=o1p}
C {lab_pin.sym} 1180 400 0 0 {name=l38 lab=cmfb}
C {lab_pin.sym} 1220 430 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1220 400 0 0 {name=l40 lab=vss}
T {2 x 4.0u/2.0u CMFB-steered load, 10 uA at balance, small share keeps the CM loop slower than the differential one} 1160 460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=M4C l=2.0u w=8.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l41 lab=o1n}
C {lab_pin.sym} -20 800 0 0 {name=l42 lab=cmfb}
C {lab_pin.sym} 20 830 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 20 800 0 0 {name=l44 lab=vss}
T {matched to M3C} -40 860 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 800 0 0 {name=MB1 l=2.0u w=4.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 770 0 0 {name=l45 lab=nbias}
C {lab_pin.sym} 280 800 0 0 {name=l46 lab=nbias}
C {lab_pin.sym} 320 830 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 320 800 0 0 {name=l48 lab=vss}
T {4.0u/2.0u diode for the fixed loads, same finger as the loads} 260 860 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 800 0 0 {name=MB2 l=1.0u w=3.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 580 800 0 0 {name=l50 lab=ibias}
C {lab_pin.sym} 620 830 0 0 {name=l51 lab=nbias}
C {lab_pin.sym} 620 800 0 0 {name=l52 lab=vdd}
T {3.6u/1.0u, about 4.7 uA so the fixed loads leave the CMFB share at its balance point} 560 860 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 800 0 0 {name=MXP l=3.0u w=0.85u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 770 0 0 {name=l53 lab=o1p}
C {lab_pin.sym} 880 800 0 0 {name=l54 lab=o1n}
C {lab_pin.sym} 920 830 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 920 800 0 0 {name=l56 lab=vss}
T {0.85u/3.0u cross pair at the M6 gate bias, gm cancels about two thirds of the first-stage output conductance, about 9 dB more gain} 860 860 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=MXN l=3.0u w=0.85u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l57 lab=o1n}
C {lab_pin.sym} 1180 800 0 0 {name=l58 lab=o1p}
C {lab_pin.sym} 1220 830 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1220 800 0 0 {name=l60 lab=vss}
T {matched to MXP} 1160 860 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M6P l=1.5u w=36.0u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l61 lab=outp}
C {lab_pin.sym} -20 1200 0 0 {name=l62 lab=o1p}
C {lab_pin.sym} 20 1230 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l64 lab=vss}
T {36.0u/1.5u: W/L 24 keeps the first-stage output near 0.3 V for the load headroom, gm about 1 mS} -40 1260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1200 0 0 {name=M6N l=1.5u w=36.0u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1170 0 0 {name=l65 lab=outn}
C {lab_pin.sym} 280 1200 0 0 {name=l66 lab=o1n}
C {lab_pin.sym} 320 1230 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 320 1200 0 0 {name=l68 lab=vss}
T {matched to M6P} 260 1260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1200 0 0 {name=ME1 l=1.0u w=8.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1170 0 0 {name=l69 lab=etail}
C {lab_pin.sym} 580 1200 0 0 {name=l70 lab=cms}
C {lab_pin.sym} 620 1230 0 0 {name=l71 lab=cmfb}
C {lab_pin.sym} 620 1200 0 0 {name=l72 lab=etail}
T {8.0u/1.0u, small so its gate loads the sense node lightly} 560 1260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1200 0 0 {name=ME2 l=1.0u w=8.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1170 0 0 {name=l73 lab=etail}
C {lab_pin.sym} 880 1200 0 0 {name=l74 lab=vcm}
C {lab_pin.sym} 920 1230 0 0 {name=l75 lab=cmr}
C {lab_pin.sym} 920 1200 0 0 {name=l76 lab=etail}
T {matched to ME1, gate only on vcm} 860 1260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=ME3 l=2.0u w=4.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l77 lab=cmfb}
C {lab_pin.sym} 1180 1200 0 0 {name=l78 lab=cmfb}
C {lab_pin.sym} 1220 1230 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1220 1200 0 0 {name=l80 lab=vss}
T {4.0u/2.0u diode, same finger as M3C and M4C} 1160 1260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=ME4 l=2.0u w=4.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l81 lab=cmr}
C {lab_pin.sym} -20 1600 0 0 {name=l82 lab=cmr}
C {lab_pin.sym} 20 1630 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 20 1600 0 0 {name=l84 lab=vss}
T {dummy diode, keeps ME1 and ME2 drains equal} -40 1660 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 2200 0 0 {name=RZP w=0.5e-6 l=4.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2170 0 0 {name=l85 lab=o1p}
C {lab_pin.sym} 0 2230 0 0 {name=l86 lab=zp}
T {rppd 0.5u/4.5u nulling resistor, about 2.4k, puts the zero just above the unity-gain frequency} 20 2240 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 200 2200 0 0 {name=RZN w=0.5e-6 l=4.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 2170 0 0 {name=l87 lab=o1n}
C {lab_pin.sym} 200 2230 0 0 {name=l88 lab=zn}
T {matched to RZP} 220 2240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 400 2200 0 0 {name=CCP model=cap_cmim w=31.0e-6 l=35.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 2170 0 0 {name=l89 lab=zp}
C {lab_pin.sym} 400 2230 0 0 {name=l90 lab=outp}
T {31.0u x 35.0u Miller cap, about 1.6 pF, sets GBW with gm of M1} 420 2240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 600 2200 0 0 {name=CCN model=cap_cmim w=31.0e-6 l=35.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 2170 0 0 {name=l91 lab=zn}
C {lab_pin.sym} 600 2230 0 0 {name=l92 lab=outn}
T {matched to CCP} 620 2240 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 800 2200 0 0 {name=RSP w=0.5e-6 l=120.0e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 2170 0 0 {name=l93 lab=outp}
C {lab_pin.sym} 800 2230 0 0 {name=l94 lab=cms}
T {rhigh 0.5u/120.0u, about 355k, light load on the output, two in series sense the output common mode} 820 2240 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1000 2200 0 0 {name=RSN w=0.5e-6 l=120.0e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 2170 0 0 {name=l95 lab=outn}
C {lab_pin.sym} 1000 2230 0 0 {name=l96 lab=cms}
T {matched to RSP} 1020 2240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1200 2200 0 0 {name=CSP model=cap_cmim w=14.0e-6 l=14.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 2170 0 0 {name=l97 lab=outp}
C {lab_pin.sym} 1200 2230 0 0 {name=l98 lab=cms}
T {14.0u square bypass, keeps the sense flat past the CM crossover} 1220 2240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1400 2200 0 0 {name=CSN model=cap_cmim w=14.0e-6 l=14.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 2170 0 0 {name=l99 lab=outn}
C {lab_pin.sym} 1400 2230 0 0 {name=l100 lab=cms}
T {matched to CSP} 1420 2240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 2500 0 0 {name=CP_IBIAS lvs_ignore=open model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 2470 0 0 {name=l101 lab=ibias}
C {lab_pin.sym} 0 2530 0 0 {name=l102 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 2500 0 0 {name=CP_TAIL lvs_ignore=open model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 200 2470 0 0 {name=l103 lab=tail}
C {lab_pin.sym} 200 2530 0 0 {name=l104 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 2500 0 0 {name=CP_O1P lvs_ignore=open model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 400 2470 0 0 {name=l105 lab=o1p}
C {lab_pin.sym} 400 2530 0 0 {name=l106 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 2500 0 0 {name=CP_O1N lvs_ignore=open model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 600 2470 0 0 {name=l107 lab=o1n}
C {lab_pin.sym} 600 2530 0 0 {name=l108 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 2500 0 0 {name=CP_ZP lvs_ignore=open model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 800 2470 0 0 {name=l109 lab=zp}
C {lab_pin.sym} 800 2530 0 0 {name=l110 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 2500 0 0 {name=CP_ZN lvs_ignore=open model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1000 2470 0 0 {name=l111 lab=zn}
C {lab_pin.sym} 1000 2530 0 0 {name=l112 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 2500 0 0 {name=CP_OUTP lvs_ignore=open model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 2470 0 0 {name=l113 lab=outp}
C {lab_pin.sym} 1200 2530 0 0 {name=l114 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 2500 0 0 {name=CP_OUTN lvs_ignore=open model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1400 2470 0 0 {name=l115 lab=outn}
C {lab_pin.sym} 1400 2530 0 0 {name=l116 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 2800 0 0 {name=CP_CMS lvs_ignore=open model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 2770 0 0 {name=l117 lab=cms}
C {lab_pin.sym} 0 2830 0 0 {name=l118 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 2800 0 0 {name=CP_ETAIL lvs_ignore=open model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 200 2770 0 0 {name=l119 lab=etail}
C {lab_pin.sym} 200 2830 0 0 {name=l120 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 2800 0 0 {name=CP_CMFB lvs_ignore=open model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 400 2770 0 0 {name=l121 lab=cmfb}
C {lab_pin.sym} 400 2830 0 0 {name=l122 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 2800 0 0 {name=CP_CMR lvs_ignore=open model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 600 2770 0 0 {name=l123 lab=cmr}
C {lab_pin.sym} 600 2830 0 0 {name=l124 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 2800 0 0 {name=CP_NBIAS lvs_ignore=open model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 800 2770 0 0 {name=l125 lab=nbias}
C {lab_pin.sym} 800 2830 0 0 {name=l126 lab=vss}
T {Wire loads: cap_cpara of 1 to 5 fF on every internal net and output} 0 2120 0 0 0.2 0.2 {}
