.include sb_filter.spice
.include sb_loop.spice
.include sb_ctrl.spice

.subckt sandbar_biquad inp inn outp outn clk ibias en trim0 trim1 trim2 trim3 ready vdd vss
xbias ibias bias_on por ib_fa ib_fb ib_master ib_comp ib_ramp vcm_f vcm_m vdd vss sb_bias
xctrl clk en por bias_on run ready vdd vss sb_ctrl
xloop clk run trim0 trim1 trim2 trim3 vcm_m ib_master ib_comp ib_ramp phi phib vctrl vdd vss sb_loop
xfilter inp inn outp outn phi phib run vcm_f ib_fa ib_fb vdd vss sb_filter

* WIRE LOADS
* phi and phib run across the macro to about 90 switch gates
xw1 phi vss cparasitic C=100f
xw2 phib vss cparasitic C=100f
xw3 vcm_f vss cparasitic C=20f
xw4 vcm_m vss cparasitic C=20f
.ends sandbar_biquad
