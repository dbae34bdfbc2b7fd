sb_bias bench: mirror outputs, references, power-on reset and supply current
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.include build/netlist/sb_bias.spice
.options method=gear reltol=1e-4

* SUPPLY RAMP AND BIAS INPUT
* The 10 uA source has its own supply, so it does not count in the supply current.
Vdd vdd 0 pwl(0 0 10u {vdd})
Vsource source 0 {vdd}
Ibias source ibias 10u
Vbias_on drive 0 pwl(0 0 30u 0 30.001u {vdd})
Rbias_on drive bias_on 100

* OUTPUT PINS HELD AT 0.5 V
Vfa ib_fa 0 0.5
Vfb ib_fb 0 0.5
Vm ib_m 0 0.5
Vcomp ib_comp 0 0.5
Vramp ib_ramp 0 0.5
Cpor por 0 10f

X1 ibias bias_on por ib_fa ib_fb ib_m ib_comp ib_ramp vcm_f vcm_m vdd 0 sb_bias

.control
set num_threads=1
save time v(vdd) v(por) v(vcm_f) v(vcm_m) i(vdd) i(vfa) i(vfb) i(vm) i(vcomp) i(vramp)
tran 5n 40u
linearize

* WINDOWS
let off = (time ge 24u) * (time le 28u)
let on = (time ge 36u) * (time le 40u)
let off_share = mean(off)
let on_share = mean(on)

* MIRROR OUTPUTS
let outputs = vector(5)
let leaks = vector(5)
let outputs[0] = -mean(i(vfa) * on) / on_share
let outputs[1] = -mean(i(vfb) * on) / on_share
let outputs[2] = -mean(i(vm) * on) / on_share
let outputs[3] = -mean(i(vcomp) * on) / on_share
let outputs[4] = -mean(i(vramp) * on) / on_share
let leaks[0] = vecmax(abs(i(vfa) * off))
let leaks[1] = vecmax(abs(i(vfb) * off))
let leaks[2] = vecmax(abs(i(vm) * off))
let leaks[3] = vecmax(abs(i(vcomp) * off))
let leaks[4] = vecmax(abs(i(vramp) * off))
let ib_min = vecmin(outputs) * 1e6
let ib_max = vecmax(outputs) * 1e6
let leak = vecmax(leaks) * 1e9

* REFERENCES AND SUPPLY CURRENT
let vcm_f_level = mean(v(vcm_f) * on) / on_share
let vcm_m_level = mean(v(vcm_m) * on) / on_share
let idd = -mean(i(vdd) * on) / on_share * 1e6

* POWER-ON RESET
* Release is the last time por is above half the supply, so a por that never rose reads 0.
let por_high = v(por) gt (0.5 * v(vdd))
let release = vecmax(time * por_high)
let release_us = (release - 9u) / 1u
let stuck = release gt 39u

echo "bias_ib_min_ua = $&ib_min"
echo "bias_ib_max_ua = $&ib_max"
echo "bias_off_leak_na = $&leak"
echo "bias_vcm_f_v = $&vcm_f_level"
echo "bias_vcm_m_v = $&vcm_m_level"
if (release gt 0) & (stuck eq 0)
  echo "bias_por_release_us = $&release_us"
else
  echo "FAIL: por did not rise and fall during the bench"
end
echo "bias_idd_ua = $&idd"
.endc
.end
