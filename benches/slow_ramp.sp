* sandbar-biquad power-on reset and logic on a 100 us supply ramp, en tied high
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include build/netlist/sb_bias.spice
.include spice/sb_ctrl.spice
.model sb_ctrl_logic d_cosim simulation="ivlng" delay=100p sim_args=["$ROOT/build/logic/sb_ctrl_cosim.vvp"]
.param vdd=1.2
.param ramp=100u

xbias ibias bias_on por ib_fa ib_fb ib_master ib_comp ib_ramp vcm_f vcm_m vdd vss sb_bias
xctrl clk en por bias_on run ready vdd vss sb_ctrl

* LOADS
* The op-amp and ramp bias inputs take each mirror output through a PMOS diode, and run drives the
* loop's preset and latch gates.
xload_fa ib_fa vdd sb_bias_load
xload_fb ib_fb vdd sb_bias_load
xload_master ib_master vdd sb_bias_load
xload_comp ib_comp vdd sb_bias_load
xload_ramp ib_ramp vdd sb_bias_load
xwire_run run vss cparasitic C=20f
xwire_ready ready vss cparasitic C=20f
.subckt sb_bias_load pin vdd
xm0 pin pin vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
.ends sb_bias_load

* SUPPLY RAMP FROM ZERO
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vss vss 0 0
vbias_supply bias_supply 0 pwl(0 0 {ramp} {vdd})
.include benches/bias_source.spice

* CLOCK AND ENABLE
* The clock follows the supply, and en is tied high through its pad.
vclk clk_src 0 pulse(0 {vdd} 10n 1n 1n 61.5n 125n)
bclk clk_gated 0 v = v(clk_src)*min(time/{ramp}, 1)
rclk clk_gated clk 100
ven en_src 0 pwl(0 0 {ramp} {vdd})
ren en_src en 1k

.control
set num_threads=1
save v(vdd) v(por) v(ready) v(run)
tran 1n 130u 0 10n

* RELEASE AND READY
* Every edge is taken once the supply has passed 0.5 V, above the lowest supply at which the kit's
* flops hold a state. A reset that never falls or a ready that never rises leaves a measure empty,
* and the lines that use it then fail the run.
let por_margin = v(por) - 0.5 * v(vdd)
let ready_margin = v(ready) - 0.5 * v(vdd)
meas tran half_supply WHEN v(vdd)=0.5 RISE=1 > /dev/null
meas tran release_time WHEN por_margin=0 FALL=1 TD=$&half_supply > /dev/null
meas tran release_supply FIND v(vdd) AT=release_time > /dev/null
meas tran ready_time WHEN ready_margin=0 RISE=1 TD=$&half_supply > /dev/null
meas tran ready_supply FIND v(vdd) AT=ready_time > /dev/null
meas tran ready_before FIND v(ready) AT=release_time > /dev/null
meas tran ready_end FIND v(ready) AT=130u > /dev/null
meas tran supply_end FIND v(vdd) AT=130u > /dev/null
let release_us = release_time * 1e6
let ready_us = ready_time * 1e6
let release_to_ready_us = (ready_time - release_time) * 1e6

* A logic output at the bridge's undefined level sits near half the supply.
if ready_before > 0.1 * release_supply
  echo "Error: ready was not low when the reset released"
end
if ready_end < 0.9 * supply_end
  echo "Error: ready is not high at the end of the run"
end

echo "ramp_release_us = $&release_us"
echo "ramp_release_v = $&release_supply"
echo "ramp_ready_us = $&ready_us"
echo "ramp_ready_v = $&ready_supply"
echo "ramp_release_to_ready_us = $&release_to_ready_us"
.endc
.end
