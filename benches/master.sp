* sandbar-biquad tuning loop from en, with the filter's switch gates as the phase load
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include build/netlist/leaves.spice
.include spice/sb_loop.spice
.include spice/sb_ctrl.spice
.model sb_ctrl_logic d_cosim simulation="ivlng" delay=100p sim_args=["$ROOT/build/logic/sb_ctrl_cosim.vvp"]
.param vdd=1.2
.param code=8

xbias ibias bias_on por ib_fa ib_fb ib_master ib_comp ib_ramp vcm_f vcm_m vdd vss sb_bias
xctrl clk en por bias_on run ready vdd vss sb_ctrl
xloop clk run trim0 trim1 trim2 trim3 vcm_m ib_master ib_comp ib_ramp phi phib vctrl vdd vss sb_loop

* FILTER'S LOAD
* the filter's branches put 42 switch gates on each phase, their channels at VG
xlphi phi vg_load vg_load vss sb_gate_load count=42
xlphib phib vg_load vg_load vss sb_gate_load count=42
vvg vg_load 0 0.25
cw_phi phi 0 100f
cw_phib phib 0 100f
xop_a ib_fa vdd sb_bias_load
xop_b ib_fb vdd sb_bias_load

.subckt sb_gate_load g d s b count=42
xm0 d g s b sg13_lv_nmos w=0.5u l=1.6u ng=1 m={count}
.ends sb_gate_load
.subckt sb_bias_load pin vdd
xm0 pin pin vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
.ends sb_bias_load

* SUPPLY, BIAS, CLOCK AND ENABLE
vdd vdd 0 {vdd}
vss vss 0 0
vbias_supply bias_supply 0 {vdd}
.include benches/bias_source.spice
vclk clk_src 0 pulse(0 {vdd} 10n 1n 1n 61.5n 125n)
rclk clk_src clk 100
ven en_src 0 pulse(0 {vdd} 200n 1n 1n 1 2)
ren en_src en 1k

* TRIM CODE
vt0 t0 0 {vdd*(code-2*floor(code/2))}
vt1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt2 t2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt3 t3 0 {vdd*(floor(code/8)-2*floor(code/16))}
rt0 t0 trim0 1k
rt1 t1 trim1 1k
rt2 t2 trim2 1k
rt3 t3 trim3 1k

.options klu

.control
* xa_tail is the op-amp's tail in the flat extracted master; the schematic names it xa.tail, so a
* schematic copy that ran in the extracted master's place stops the run here.
save v(phi) v(vctrl) v(xloop.xmaster.lev_hi) v(xloop.xmaster.lev_lo) v(xloop.xmaster.vgm_p) v(xloop.xmaster.vgm_n) v(xloop.xmaster.xa_tail)
* The run stops at 7 us: the latest settling over the corners and codes was 4.3 us from en at
* 0.2 us, and the final duty takes the last 2 us.
tran 1n 7u
wrdata master.dat v(phi) v(vctrl) v(xloop.xmaster.lev_hi) v(xloop.xmaster.lev_lo) v(xloop.xmaster.vgm_p) v(xloop.xmaster.vgm_n)
wrdata tail.dat v(xloop.xmaster.xa_tail)
.endc
