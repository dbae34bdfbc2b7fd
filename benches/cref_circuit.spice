* SUPPLY, BIAS AND PHASES
* phi held high keeps p1 on and p2 off, so each half hangs on its level through one switch
vdd vdd 0 {vdd}
vbias_supply bias_supply 0 {vdd}
.include benches/bias_source.spice
xbias ibias vdd por ib_fa ib_fb ib_m ib_comp ib_ramp vcm_f vcm vdd 0 sb_bias
rl_a ib_fa vdd 10k
rl_b ib_fb vdd 10k
rl_c ib_comp vdd 10k
rl_r ib_ramp vdd 10k
vphi phi 0 {vdd}
vphib phib 0 0
vrun run 0 0
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 0
vt3 trim3 0 0
xdut phi phib run trim0 trim1 trim2 trim3 vcm ib_m vctrl vdd 0 sb_master

* PROBES
* The levels are grounded for AC only, and the imaginary part of the admittance at each half is
* its capacitance, with the trim units, switch junctions and wiring that the transfer sees.
chold_hi xdut.lev_hi 0 1
chold_lo xdut.lev_lo 0 1
iprobe_a 0 xdut.ca dc 0 ac 0
iprobe_b 0 xdut.cb dc 0 ac 0

* INTEGRATING CAPACITOR
* as in sb_filter, across the 0.2 V from virtual ground to output
vint cint 0 dc 0.2 ac 1
xcint cint 0 cap_cmim w=81.6u l=81.6u m=1

