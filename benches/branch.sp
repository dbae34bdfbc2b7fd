* sandbar-biquad four-unit branch against one unit, incremental conductance with phi high
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include build/netlist/leaves.spice
.param vdd=1.2

* PHASES AND VIRTUAL GROUND
vdd vdd 0 {vdd}
vphi phi 0 {vdd}
vphib phib 0 0
vvg_unit vg_unit 0 0.25
vvg_four vg_four 0 0.25
vdump dump 0 0.25

* BRANCHES
va a 0 0.45
xunit a vg_unit dump phi phib 0 sb_sru
xfour a vg_four dump phi phib 0 sb_sru4

.control
dc va 0.34 0.61 0.005

* INCREMENTAL CONDUCTANCE AT EACH POINT
* Currents 10 mV apart are differenced to drop the leakage and any offset at vg.
meas dc unit_035_lo find i(vvg_unit) at=0.345 > /dev/null
meas dc unit_035_hi find i(vvg_unit) at=0.355 > /dev/null
meas dc four_035_lo find i(vvg_four) at=0.345 > /dev/null
meas dc four_035_hi find i(vvg_four) at=0.355 > /dev/null
meas dc unit_045_lo find i(vvg_unit) at=0.445 > /dev/null
meas dc unit_045_hi find i(vvg_unit) at=0.455 > /dev/null
meas dc four_045_lo find i(vvg_four) at=0.445 > /dev/null
meas dc four_045_hi find i(vvg_four) at=0.455 > /dev/null
meas dc unit_060_lo find i(vvg_unit) at=0.595 > /dev/null
meas dc unit_060_hi find i(vvg_unit) at=0.605 > /dev/null
meas dc four_060_lo find i(vvg_four) at=0.595 > /dev/null
meas dc four_060_hi find i(vvg_four) at=0.605 > /dev/null

let ratio_035 = (unit_035_hi - unit_035_lo)/(four_035_hi - four_035_lo)
let ratio_045 = (unit_045_hi - unit_045_lo)/(four_045_hi - four_045_lo)
let ratio_060 = (unit_060_hi - unit_060_lo)/(four_060_hi - four_060_lo)

* WORST AND SPREAD
let ratios = vector(3)
let ratios[0] = ratio_035
let ratios[1] = ratio_045
let ratios[2] = ratio_060
let ratio_min = minimum(ratios)
let ratio_max = maximum(ratios)
let ratio_spread_pct = 100*(ratio_max - ratio_min)/mean(ratios)
print ratio_035 ratio_045 ratio_060 ratio_min ratio_max ratio_spread_pct
.endc
.end
