sb_bias bench: mirror outputs, references, power-on reset trips and supply current
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.include build/netlist/sb_bias.spice
.options method=gear reltol=1e-4

* SUPPLY
* A 2 us ramp as in the start-up bench, the mirror windows, then 1 ms down to zero and 1 ms back up.
* At about 1 mV/us the release delay of about 5 us adds 6 mV to the rising trip.
Vdd vdd 0 pwl(0 0 2u {vdd} 40u {vdd} 1040u 0 1060u 0 2060u {vdd} 2080u {vdd})

* BIAS INPUT
* The bias source keeps its own supply up, so the bias block's current is the supply current.
vbias_supply bias_supply 0 {vdd}
.include benches/bias_source.spice
Vbias_on drive 0 pwl(0 0 30u 0 30.001u {vdd} 40u {vdd} 40.001u 0)
Rbias_on drive bias_on 100

* OUTPUT PINS HELD AT 0.5 V
Vfa ib_fa 0 0.5
Vfb ib_fb 0 0.5
Vm ib_m 0 0.5
Vcomp ib_comp 0 0.5
Vramp ib_ramp 0 0.5

* LOGIC INPUT
* por drives one kit inverter in sb_ctrl.
xpor_load por_b por vdd 0 sg13g2_inv_1
.include sg13g2_stdcell.spice

X1 ibias bias_on por ib_fa ib_fb ib_m ib_comp ib_ramp vcm_f vcm_m vdd 0 sb_bias

.control
set num_threads=1
save v(vdd) v(por) v(vcm_f) v(vcm_m) i(vdd) i(vfa) i(vfb) i(vm) i(vcomp) i(vramp)
tran 10n 2080u 0 0.5u

* MIRROR OUTPUTS
meas tran ib_fa AVG i(vfa) FROM=36u TO=40u > /dev/null
meas tran ib_fb AVG i(vfb) FROM=36u TO=40u > /dev/null
meas tran ib_m AVG i(vm) FROM=36u TO=40u > /dev/null
meas tran ib_comp AVG i(vcomp) FROM=36u TO=40u > /dev/null
meas tran ib_ramp AVG i(vramp) FROM=36u TO=40u > /dev/null
let outputs = vector(5)
let outputs[0] = -1e6 * ib_fa
let outputs[1] = -1e6 * ib_fb
let outputs[2] = -1e6 * ib_m
let outputs[3] = -1e6 * ib_comp
let outputs[4] = -1e6 * ib_ramp
let ib_min = vecmin(outputs)
let ib_max = vecmax(outputs)
let leak_fa = abs(i(vfa))
let leak_fb = abs(i(vfb))
let leak_m = abs(i(vm))
let leak_comp = abs(i(vcomp))
let leak_ramp = abs(i(vramp))
meas tran off_fa MAX leak_fa FROM=24u TO=28u > /dev/null
meas tran off_fb MAX leak_fb FROM=24u TO=28u > /dev/null
meas tran off_m MAX leak_m FROM=24u TO=28u > /dev/null
meas tran off_comp MAX leak_comp FROM=24u TO=28u > /dev/null
meas tran off_ramp MAX leak_ramp FROM=24u TO=28u > /dev/null
let leaks = vector(5)
let leaks[0] = off_fa
let leaks[1] = off_fb
let leaks[2] = off_m
let leaks[3] = off_comp
let leaks[4] = off_ramp
let leak_na = vecmax(leaks) * 1e9

* REFERENCES AND SUPPLY CURRENT
meas tran vcm_f_level AVG v(vcm_f) FROM=36u TO=40u > /dev/null
meas tran vcm_m_level AVG v(vcm_m) FROM=36u TO=40u > /dev/null
meas tran supply AVG i(vdd) FROM=36u TO=40u > /dev/null
let idd = -1e6 * supply

* POWER-ON RESET
* The logic holds a state from 0.45 V up (kit flop at ss, -40 C), so every reset edge is taken
* above 0.5 V. A por that never rises or never falls leaves a measure empty, and the lines that use
* it then fail the run.
let por_margin = v(por) - 0.5 * v(vdd)
meas tran first_half WHEN v(vdd)=0.5 RISE=1 > /dev/null
meas tran first_release WHEN por_margin=0 FALL=1 TD=$&first_half > /dev/null
let pulse = (first_release - first_half) * 1e6
meas tran fall_time WHEN por_margin=0 RISE=1 TD=40u > /dev/null
meas tran falling_trip FIND v(vdd) AT=fall_time > /dev/null
meas tran second_half WHEN v(vdd)=0.5 RISE=2 > /dev/null
meas tran por_at_half FIND v(por) AT=second_half > /dev/null
meas tran rise_time WHEN por_margin=0 FALL=1 TD=$&second_half > /dev/null
meas tran rising_trip FIND v(vdd) AT=rise_time > /dev/null
let hysteresis = rising_trip - falling_trip
if first_release > 40u
  echo "Error: por did not fall after the 2 us ramp"
end
if falling_trip < 0.5
  echo "Error: por rose only below 0.5 V on the way down"
end
if por_at_half < 0.25
  echo "Error: por was low when the slow ramp up passed 0.5 V"
end

echo "bias_ib_min_ua = $&ib_min"
echo "bias_ib_max_ua = $&ib_max"
echo "bias_off_leak_na = $&leak_na"
echo "bias_vcm_f_v = $&vcm_f_level"
echo "bias_vcm_m_v = $&vcm_m_level"
echo "bias_idd_ua = $&idd"
echo "bias_por_pulse_us = $&pulse"
echo "bias_por_rise_v = $&rising_trip"
echo "bias_por_fall_v = $&falling_trip"
echo "bias_por_hysteresis_v = $&hysteresis"
.endc
.end
