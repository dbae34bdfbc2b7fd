.subckt sb_filter inp inn outp outn phi phib run vcm ib_a ib_b vdd vss

* INTEGRATOR A: band-pass output
xa vga_p vga_n outp outn vcm ib_a vdd vss sb_opamp
xca_p vga_p za_p cap_cmim w=81.6u l=81.6u m=1
xca_n vga_n za_n cap_cmim w=81.6u l=81.6u m=1

* lead resistors: rppd 2u x 5.9u, 800 Ohm at tt, a little above 1/(wt C) for the 26.5 MHz loop
* The units pass current only while phi is high, so the op-amp's error voltage is 1/D times that of
* a continuous integrator and raised Q by about 6%. The drop across these resistors cancels it.
xrza_p za_p outn vss rppd w=2u l=5.9u m=1 b=0
xrza_n za_n outp vss rppd w=2u l=5.9u m=1 b=0

* input: a four-unit branch on each leg
xrin_p inp vga_p dump_a phi phib vss sb_sru4
xrin_n inn vga_n dump_a phi phib vss sb_sru4

* damping: four-unit branches, outputs crossed onto the inputs
xrq_p outp vga_n dump_a phi phib vss sb_sru4
xrq_n outn vga_p dump_a phi phib vss sb_sru4

* low-pass output back, legs crossed for the negative resistor
xr2_p0 lp_p vga_n dump_a phi phib vss sb_sru
xr2_n0 lp_n vga_p dump_a phi phib vss sb_sru

* bleeders: 1.25 units of conductance to vss hold VG near 0.25 V
xrba1_p0 vss vga_p dump_a phi phib vss sb_sru
xrba4_p vss vga_p dump_a phi phib vss sb_sru4
xrba1_n0 vss vga_n dump_a phi phib vss sb_sru
xrba4_n vss vga_n dump_a phi phib vss sb_sru4

* INTEGRATOR B: low-pass output
xb vgb_p vgb_n lp_p lp_n vcm ib_b vdd vss sb_opamp
xcb_p vgb_p zb_p cap_cmim w=81.6u l=81.6u m=1
xcb_n vgb_n zb_n cap_cmim w=81.6u l=81.6u m=1
xrzb_p zb_p lp_n vss rppd w=2u l=5.9u m=1 b=0
xrzb_n zb_n lp_p vss rppd w=2u l=5.9u m=1 b=0
xr3_p0 outp vgb_p dump_b phi phib vss sb_sru
xr3_n0 outn vgb_n dump_b phi phib vss sb_sru

* bleeders: 0.75 units of conductance
xrbb2_p0 vss rbb2_p_1 dump_b phi phib vss sb_sru
xrbb2_p1 rbb2_p_1 vgb_p dump_b phi phib vss sb_sru
xrbb4_p vss vgb_p dump_b phi phib vss sb_sru4
xrbb2_n0 vss rbb2_n_1 dump_b phi phib vss sb_sru
xrbb2_n1 rbb2_n_1 vgb_n dump_b phi phib vss sb_sru
xrbb4_n vss vgb_n dump_b phi phib vss sb_sru4

* HOLD WHILE DISABLED
* With the op-amps off, nothing else holds the virtual grounds, which drifted below vss.
xhold_a run vga_p vga_n outp outn vdd vss sb_hold
xhold_b run vgb_p vgb_n lp_p lp_n vdd vss sb_hold

* DUMP NODES
* A dump node has no DC path while phi is high, and the phib switches' turn-off charge drove it
* below vss. About 2.4 pF on each holds it near VG through that phase.
xcd_a dump_a vss cap_cmim w=40u l=40u m=1
xcd_b dump_b vss cap_cmim w=40u l=40u m=1

* WIRE LOADS
xw0 vga_p vss cparasitic C=20f
xw1 vga_n vss cparasitic C=20f
xw2 vgb_p vss cparasitic C=20f
xw3 vgb_n vss cparasitic C=20f
xw4 dump_a vss cparasitic C=20f
xw5 dump_b vss cparasitic C=20f
xw6 lp_p vss cparasitic C=20f
xw7 lp_n vss cparasitic C=20f
xw8 outp vss cparasitic C=30f
xw9 outn vss cparasitic C=30f
.ends sb_filter
