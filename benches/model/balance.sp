* sandbar-biquad tuning master alone: its balance between two duty cycles either side of an estimate
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include build/netlist/leaves.spice
.param vdd=1.2
.param code=8
.param duty=0.5
.param estimate=0.5
.csparam estimate={estimate}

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

* PHASES
* phi and phib come from sources with 1 ns edges through 100 Ohm, complementary at the half-supply
* crossing. A pulse is high for its width plus one edge at that level.
vphi phi_src 0 pulse(0 {vdd} 10n 1n 1n {duty*125n-1n} 125n)
vphib phib_src 0 pulse({vdd} 0 10n 1n 1n {duty*125n-1n} 125n)
rphi phi_src phi 100
rphib phib_src phib 100

* RUN
* The integrator is preset for four periods and released 20 ns before the fifth phi rises.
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
* Passes 0.01 either side of the model's estimate; the drift is linear in the duty cycle to well
* under 1% over that span. A balance outside the pair gets a third pass there, since a drawn
* master can balance away from the model's estimate. The output is read 3 ns before phi rises.
let duties = vector(3)
let drifts = vector(3)
let duties[0] = estimate - 0.01
let duties[1] = estimate + 0.01
let passes = 2
let index = 0
while index < passes
  let now = duties[$&index]
  alterparam duty = $&now
  reset
  tran 0.1n 1140n 0 1n
  let output = v(vctrl) - v(xdut.mo_p)
  meas tran first find output at=632n
  meas tran last find output at=1132n
  let drifts[$&index] = (last - first) / 4
  if index = 1
    let duty = duties[0] - drifts[0] * (duties[1] - duties[0]) / (drifts[1] - drifts[0])
    if drifts[0] * drifts[1] > 0
      let duties[2] = duty
      let passes = 3
    end
  end
  if index = 2
    let near = 1
    if abs(duties[0] - duties[2]) < abs(duties[1] - duties[2])
      let near = 0
    end
    let duty = duties[2] - drifts[2] * (duties[2] - duties[$&near]) / (drifts[2] - drifts[$&near])
  end
  let index = index + 1
end
if duty < 0.1 | duty > 0.95
  echo "balance: no balance near the estimate"
  quit 1
end
echo "model_balance $&duty"
.endc
.end
