* sandbar-biquad unit conductance in the filter against the master's switched-R branch at lock
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include build/netlist/leaves.spice
.include spice/sb_filter.spice
.param vdd=1.2
.param fclk=8e6

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vbias_supply bias_supply 0 {vdd}
.include benches/bias_source.spice
xbias ibias vdd por ib_fa ib_fb ib_master ib_comp ib_ramp vcm_f vcm_m vdd 0 sb_bias

* PHASES AND CODE
* phi held high: every unit conducts, as in the phi-high part of each period
vphi phi 0 {vdd}
vphib phib 0 0
vrun run 0 0
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 0
vt3 trim3 0 {vdd}

* FILTER AND MASTER
vin inp_src 0 0.45
rinp inp_src inp 5k
rinn inp_src inn 5k
xfilter inp inn outp outn phi phib vdd vcm_f ib_fa ib_fb vdd 0 sb_filter
xmaster phi phib run trim0 trim1 trim2 trim3 vcm_m ib_master vctrl vdd 0 sb_master
cload_p outp 0 2p
cload_n outn 0 2p

* START-UP HINTS
* The filter's dump nodes have no DC path while phi is high, so they are tied through 1 GOhm.
* Without the ties some mismatch samples found no operating point and fell back to a transient
* op, which put lev_hi 0.1 V low; ties of 10 and 100 MOhm failed in other samples.
vdump_tie dump_tie 0 0.25
rtie_a xfilter.dump_a dump_tie 1g
rtie_b xfilter.dump_b dump_tie 1g
.nodeset v(outp)=0.45 v(outn)=0.45 v(xfilter.lp_p)=0.45 v(xfilter.lp_n)=0.45
+ v(xfilter.vga_p)=0.25 v(xfilter.vga_n)=0.25 v(xfilter.vgb_p)=0.25 v(xfilter.vgb_n)=0.25
+ v(xfilter.xa.o1p)=0.35 v(xfilter.xa.o1n)=0.35 v(xfilter.xa.tail)=0.75 v(xfilter.xa.cmfb)=0.4
+ v(xfilter.xb.o1p)=0.35 v(xfilter.xb.o1n)=0.35 v(xfilter.xb.tail)=0.75 v(xfilter.xb.cmfb)=0.4
+ v(xmaster.lev_hi)=0.45 v(xmaster.lev_lo)=0.05 v(xmaster.vgm_p)=0.25 v(xmaster.vgm_n)=0.25
* With the ties, two of ten mismatch samples at tt and every run at ss, 27 C and 1.2 V still fell
* back to a transient op with lev_hi near 0.25 V, so each node is shunted with 1 GOhm in place of
* 1 TOhm. That draws under 0.5 nA a node against branch currents of microamps.
.option rshunt=1e9

* LOCK LOAD ON THE LEVELS
* With phi held high the master's two units draw their full current from the levels. At lock they
* draw it for D of each period and the Cref halves draw as much again, so these sources make up
* the difference, and the divider's levels sit where they do at lock.
iload_hi xmaster.lev_hi 0 dc 0
iload_lo 0 xmaster.lev_lo dc 0

* CREF PROBES
* p1 is on while phi is high, so each half hangs on its level through a switch. The levels are
* grounded for AC only, and the imaginary part of the admittance at the half is its capacitance.
chold_hi xmaster.lev_hi 0 1
chold_lo xmaster.lev_lo 0 1
iprobe_a 0 xmaster.ca dc 0 ac 0
iprobe_b 0 xmaster.cb dc 0 ac 0

* UNIT COPIES
* R2 (low-pass output to integrator A) and R3 (band-pass output to integrator B)
vfar_a far_a 0 0.45 ac 1
vvg_a vg_a 0 0.25
xunit_a far_a vg_a dump_f phi phib 0 sb_sru
vfar_b far_b 0 0.45 ac 1
vvg_b vg_b 0 0.25
xunit_b far_b vg_b dump_f phi phib 0 sb_sru
vdump_f dump_f 0 0.25
* the master's pair, each from its level to the master's virtual ground
vlevel_hi level_hi 0 0.45
vlevel_lo level_lo 0 0.05
vvg_m vg_m 0 0.25
xunit_hi level_hi vg_m dump_m phi phib 0 sb_sru
xunit_lo level_lo vg_m dump_m phi phib 0 sb_sru
vdump_m dump_m 0 0.25

.control
let fclk = 8e6
set fclk = $&fclk

* CREF HALVES AT 1 MHZ
op
alter @iprobe_a[acmag] = 1
ac lin 1 1meg 1meg
let cref_a = imag(1/v(xmaster.ca))/(2*pi*1e6)
set cref_a = $&cref_a
alter @iprobe_a[acmag] = 0
alter @iprobe_b[acmag] = 1
ac lin 1 1meg 1meg
let cref_b = imag(1/v(xmaster.cb))/(2*pi*1e6)
set cref_b = $&cref_b
alter @iprobe_b[acmag] = 0

* LEVELS AT LOCK
* At most eight passes, and none once the levels have settled: a further op from the settled
* state failed in some mismatch samples and fell back to a transient op with a wrong answer.
set moved = 1
set last_hi = 0
set last_lo = 0
repeat 8
 if $moved > 1e-6
  op
  let hi = v(xmaster.lev_hi)
  let lo = v(xmaster.lev_lo)
  let vgm = (hi + lo)/2
  let moved = abs(hi - $last_hi) + abs(lo - $last_lo)
  set hi = $&hi
  set lo = $&lo
  set vgm = $&vgm
  set moved = $&moved
  set last_hi = $&hi
  set last_lo = $&lo
  alter vlevel_hi = $hi
  alter vlevel_lo = $lo
  alter vvg_m = $vgm
  alter vdump_m = $vgm
  op
  let i_hi = -i(vlevel_hi)
  let i_lo = i(vlevel_lo)
  let q_hi = $fclk*$cref_a*($hi - $vgm)
  let q_lo = $fclk*$cref_b*($vgm - $lo)
  let duty = (q_hi + q_lo)/(i_hi + i_lo)
  let extra_hi = duty*i_hi + q_hi - i_hi
  let extra_lo = duty*i_lo + q_lo - i_lo
  set i_hi = $&i_hi
  set i_lo = $&i_lo
  set duty = $&duty
  alter iload_hi = $&extra_hi
  alter iload_lo = $&extra_lo
 end
end

* FILTER'S GROUNDS AND UNITS
op
let level_error = abs(v(xmaster.lev_hi) - $hi) + abs(v(xmaster.lev_lo) - $lo)
set level_error = $&level_error
let vg_fa = (v(xfilter.vga_p) + v(xfilter.vga_n))/2
let vg_fb = (v(xfilter.vgb_p) + v(xfilter.vgb_n))/2
let far_fa = (v(xfilter.lp_p) + v(xfilter.lp_n))/2
let far_fb = (v(outp) + v(outn))/2
set vg_fa = $&vg_fa
set vg_fb = $&vg_fb
alter vvg_a = $&vg_fa
alter vfar_a = $&far_fa
alter vvg_b = $&vg_fb
alter vfar_b = $&far_fb
alter vdump_f = $&vg_fa
ac lin 1 1k 1k
let g_a = -real(i(vfar_a))
let g_b = -real(i(vfar_b))
let share_a = real(v(xunit_a.x))
let share_b = real(v(xunit_b.x))
let g_f = sqrt(g_a*g_b)
let g_m = ($i_hi + $i_lo)/(($hi - $lo)/2)
let ratio = g_m/g_f

* FIGURES
if $moved > 1e-4
  echo the levels did not settle at lock
  quit 1
end
if $level_error > 1e-4
  echo the last operating point moved the levels
  quit 1
end
if g_f <= 0 | $duty <= 0 | $duty >= 1
  echo a unit or the lock estimate failed
  quit 1
end
let unit_us = 1e6*g_f
let master_us = 1e6*g_m
let share_pct = 50*(share_a + share_b)
let vg_high = max(max($vg_fa, $vg_fb), $vgm)
let vg_low = min(min($vg_fa, $vg_fb), $vgm)
let spread_mv = 1e3*(vg_high - vg_low)
echo "unit_ratio = $&ratio"
echo "unit_us = $&unit_us"
echo "master_us = $&master_us"
echo "switch_share_pct = $&share_pct"
echo "vg_a_v = $vg_fa"
echo "vg_b_v = $vg_fb"
echo "vg_master_v = $vgm"
echo "vg_spread_mv = $&spread_mv"
echo "level_hi_v = $hi"
echo "level_lo_v = $lo"
echo "duty_estimate = $duty"
.endc
.end
