* sandbar-biquad tuning master alone with phi held high: its switched-R pair and integrator, for the model
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include build/netlist/leaves.spice
.param vdd=1.2
.param code=8
.param cint=4.4p
.csparam cint={cint}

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
* The integrator is released at 20 ns with phi low, so each Cref half settles on its virtual
* ground through p2. phi then rises at 200 ns and stays high: p2 opens after its hold and only the
* R pair drives the integrator, across the levels less the virtual grounds.
vphi phi_src 0 pwl(0 0 200n 0 201n {vdd})
vphib phib_src 0 pwl(0 {vdd} 200n {vdd} 201n 0)
rphi phi_src phi 100
rphib phib_src phib 100
vrun run_src 0 pwl(0 0 20n 0 21n {vdd})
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
tran 0.2n 460n 0 1n
let output = v(xdut.mo_p) - v(vctrl)
let error = v(xdut.vgm_p) - v(xdut.vgm_n)
let across = (v(xdut.lev_hi) - v(xdut.vgm_p)) - (v(xdut.lev_lo) - v(xdut.vgm_n))

* HELD AND DRIFTING
* Before phi rises the integrator holds, and its input is the op-amp's offset and curvature. With
* phi high the output ramps at G (across) / 2 C_int and the input carries the ramp over wt.
meas tran held_error avg error from=150n to=195n
meas tran held_output avg output from=150n to=195n
meas tran ramp_error avg error from=260n to=450n
meas tran ramp_across avg across from=260n to=450n
meas tran start find output at=260n
meas tran end find output at=450n
let slope = (end - start)/190n
if slope <= 0 | ramp_across <= 0
  echo "master_branch: the integrator does not ramp with phi high"
  quit 1
end
if abs(ramp_error - held_error) < 1e-6
  echo "master_branch: the ramp does not move the virtual grounds"
  quit 1
end
let conductance = 2*cint*slope/ramp_across
let gbw = slope/(2*pi*(ramp_error - held_error))
echo "model_master g_master $&conductance"
echo "model_master gbw_master $&gbw"
echo "model_master offset_master $&held_error"
echo "model_master held_output $&held_output"
.endc
.end
