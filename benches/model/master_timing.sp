* sandbar-biquad tuning master alone at a fixed duty cycle: the timing of its reference transfer, for the model
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include build/netlist/leaves.spice
.param vdd=1.2
.param code=8
.param duty=0.5
.csparam half={vdd/2}

xbias ibias vdd por ib_fa ib_fb ib_m ib_comp ib_ramp vcm_f vcm_m vdd vss sb_bias
xdut phi phib run trim0 trim1 trim2 trim3 vcm_m ib_m vctrl vdd vss sb_master

* BIAS LOADS
* the filter's op-amps and the loop's ramp and comparator draw their currents as in the macro
xop_a ib_fa vdd sb_bias_load
xop_b ib_fb vdd sb_bias_load
rcomp ib_comp vdd 10k
rramp ib_ramp vdd 10k
.subckt sb_bias_load pin vdd
xm0 pin pin vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
.ends sb_bias_load

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vss vss 0 0
vbias_supply bias_supply 0 {vdd}
.include benches/bias_source.spice

* PHASES AND RUN
* As in the balance bench: 1 ns edges through 100 Ohm, complementary at the half-supply crossing,
* and the integrator released 20 ns before the fifth phi rises.
vphi phi_src 0 pulse(0 {vdd} 10n 1n 1n {duty*125n-1n} 125n)
vphib phib_src 0 pulse({vdd} 0 10n 1n 1n {duty*125n-1n} 125n)
rphi phi_src phi 100
rphib phib_src phib 100
vrun run_src 0 pwl(0 0 490n 0 491n {vdd})
rrun run_src run 1k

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
set num_threads=1
tran 0.1n 1020n 0 1n
let common = (v(vctrl) + v(xdut.mo_p))/2
let across_a = v(xdut.ca) - v(xdut.vgm_n)

* P2 AGAINST PHI
* p2 closes after phi falls and opens after the next phi rises: its hold on the virtual ground.
meas tran hold trig v(phi) val=$&half rise=7 targ v(xdut.p2) val=$&half fall=7
meas tran delay trig v(phi) val=$&half fall=7 targ v(xdut.p2) val=$&half rise=7
meas tran closes when v(xdut.p2)=$&half rise=7

* TRANSFER TIME CONSTANT
* The half that held lev_hi settles onto vgm_n through its p2 switch; read its decay over 2 to 8 ns.
let early_time = closes + 2n
let late_time = closes + 8n
meas tran early find across_a at=early_time
meas tran late find across_a at=late_time
if early <= late | late <= 0
  echo "master_timing: the reference half does not settle"
  quit 1
end
let tau = 6n/ln(early/late)
meas tran common_mode avg common from=750n to=1000n
echo "model_master p2_hold $&hold"
echo "model_master p2_delay $&delay"
echo "model_master t_ref $&tau"
echo "model_master master_cm $&common_mode"
.endc
.end
