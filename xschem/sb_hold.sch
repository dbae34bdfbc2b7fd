v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=run}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=in_p}
C {iopin.sym} -300 -140 0 0 {name=p3 lab=in_n}
C {iopin.sym} -300 -110 0 0 {name=p4 lab=out_p}
C {iopin.sym} -300 -80 0 0 {name=p5 lab=out_n}
C {iopin.sym} -300 -50 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 -20 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MPI l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=run}
C {lab_pin.sym} 20 -70 0 0 {name=l3 lab=runb}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNI l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l5 lab=runb}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=run}
C {lab_pin.sym} 20 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=vss}
T {minimum inverter: it drives four small gates} 40 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l9 lab=in_p}
C {lab_pin.sym} 280 0 0 0 {name=l10 lab=runb}
C {lab_pin.sym} 320 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l12 lab=vss}
T {1u/0.13u: strong, so the virtual ground stays within a few mV of vss while the output pulls its capacitor down; the short channel's halo keeps the off leakage at 1.5 nA at ff and 105 C, under a 0.5 um channel's} 340 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=in_n}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=runb}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vss}
T {as M1} 640 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=M3 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l17 lab=out_p}
C {lab_pin.sym} 280 200 0 0 {name=l18 lab=runb}
C {lab_pin.sym} 320 230 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 320 200 0 0 {name=l20 lab=vss}
T {0.15u/1u: weak, so the output discharges the integrating capacitor over about 1 us and does not drag the virtual ground below vss; the op-amp is off while run is low} 340 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M4 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l21 lab=out_n}
C {lab_pin.sym} 580 200 0 0 {name=l22 lab=runb}
C {lab_pin.sym} 620 230 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 620 200 0 0 {name=l24 lab=vss}
T {as M3} 640 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 0 0 0 {name=C1 lvs_ignore=open model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l25 lab=runb}
C {lab_pin.sym} 900 30 0 0 {name=l26 lab=vss}
T {wire load of runb} 920 -10 0 0 0.2 0.2 {}
