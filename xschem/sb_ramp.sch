v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=phi}
C {opin.sym} -400 -360 0 0 {name=p2 lab=ramp}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=ibias}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=ibias}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {bias diode, long L for matching} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MP2 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=ramp}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vdd}
T {10 uA into C1, saturated to 0.45 V at slow} 340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C1 model=cap_cmim w=44u l=44u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l9 lab=ramp}
C {lab_pin.sym} 600 30 0 0 {name=l10 lab=vss}
T {2.91 pF, 3.44 mV/ns} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l12 lab=phi}
C {lab_pin.sym} 920 30 0 0 {name=l13 lab=phin}
C {lab_pin.sym} 920 0 0 0 {name=l14 lab=vdd}
T {phi inverter for the switch gate} 940 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l15 lab=phin}
C {lab_pin.sym} 1180 0 0 0 {name=l16 lab=phi}
C {lab_pin.sym} 1220 30 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l18 lab=vss}
T {phi inverter for the switch gate} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l19 lab=ramp}
C {lab_pin.sym} 1480 0 0 0 {name=l20 lab=phin}
C {lab_pin.sym} 1520 30 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 1520 0 0 0 {name=l22 lab=vss}
T {discharge switch, 0.9 ns tau with C1} 1540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 260 0 0 {name=C10 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 230 0 0 {name=l23 lab=ramp}
C {lab_pin.sym} 0 290 0 0 {name=l24 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 260 0 0 {name=C11 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 300 230 0 0 {name=l25 lab=ibias}
C {lab_pin.sym} 300 290 0 0 {name=l26 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 260 0 0 {name=C12 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 600 230 0 0 {name=l27 lab=phin}
C {lab_pin.sym} 600 290 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5000 -2000 0 0 {name=MBYP l=5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4980 -2000 0 0 {name=lbyp1 lab=ibias}
C {lab_pin.sym} 5020 -2030 0 0 {name=lbyp2 lab=vdd}
C {lab_pin.sym} 5020 -1970 0 0 {name=lbyp3 lab=vdd}
C {lab_pin.sym} 5020 -2000 0 0 {name=lbyp4 lab=vdd}
T {10u/5u gate to vdd, about 0.6 pF: holds the bias line against this block's switching kicks} 5040 -2020 0 0 0.2 0.2 {}
