* sandbar-biquad filter branches at a fixed duty cycle, its capacitors and series resistors, for the model
.param vdd=1.2
.param duty=0.5
.param vg_a=0.25
.param vg_b=0.25
.param far=0.45
.csparam far={far}
.param cint_w=54.1u
.param cint_l=54.1u

* PHASES
* As in the balance bench: 1 ns edges through 100 Ohm, complementary at the half-supply crossing.
vphi phi_src 0 pulse(0 {vdd} 10n 1n 1n {duty*125n-1n} 125n)
vphib phib_src 0 pulse({vdd} 0 10n 1n 1n {duty*125n-1n} 125n)
rphi phi_src phi 100
rphib phib_src phib 100
vfar far 0 {far}
vdump_a dump_a 0 {vg_a}
vdump_b dump_b 0 {vg_b}

* INTEGRATOR A BRANCHES
* Each branch sits between its far-end level and its own virtual-ground source, as in sb_filter.
vg_in_p g_in_p 0 {vg_a}
xin_p far g_in_p dump_a phi phib 0 sb_sru4
vg_in_n g_in_n 0 {vg_a}
xin_n far g_in_n dump_a phi phib 0 sb_sru4
vg_q_p g_q_p 0 {vg_a}
xq_p far g_q_p dump_a phi phib 0 sb_sru4
vg_q_n g_q_n 0 {vg_a}
xq_n far g_q_n dump_a phi phib 0 sb_sru4
vg_2_p g_2_p 0 {vg_a}
x2_p far g_2_p dump_a phi phib 0 sb_sru
vg_2_n g_2_n 0 {vg_a}
x2_n far g_2_n dump_a phi phib 0 sb_sru
vg_ba_p g_ba_p 0 {vg_a}
xba1_p 0 g_ba_p dump_a phi phib 0 sb_sru
xba4_p 0 g_ba_p dump_a phi phib 0 sb_sru4
vg_ba_n g_ba_n 0 {vg_a}
xba1_n 0 g_ba_n dump_a phi phib 0 sb_sru
xba4_n 0 g_ba_n dump_a phi phib 0 sb_sru4

* INTEGRATOR B BRANCHES
vg_3_p g_3_p 0 {vg_b}
x3_p far g_3_p dump_b phi phib 0 sb_sru
vg_3_n g_3_n 0 {vg_b}
x3_n far g_3_n dump_b phi phib 0 sb_sru
vg_bb_p g_bb_p 0 {vg_b}
xbb2_p0 0 bb2_p dump_b phi phib 0 sb_sru
xbb2_p1 bb2_p g_bb_p dump_b phi phib 0 sb_sru
xbb4_p 0 g_bb_p dump_b phi phib 0 sb_sru4
vg_bb_n g_bb_n 0 {vg_b}
xbb2_n0 0 bb2_n dump_b phi phib 0 sb_sru
xbb2_n1 bb2_n g_bb_n dump_b phi phib 0 sb_sru
xbb4_n 0 g_bb_n dump_b phi phib 0 sb_sru4

* LINEARITY
* A unit and a four-unit branch with phi held high, their far end swept over the output swing.
vhigh high 0 {vdd}
vlow low 0 0
vsweep sweep 0 {far}
vg_lin_1 g_lin_1 0 {vg_a}
xlin_1 sweep g_lin_1 dump_a high low 0 sb_sru
vg_lin_4 g_lin_4 0 {vg_a}
xlin_4 sweep g_lin_4 dump_a high low 0 sb_sru4

* CAPACITORS AND LEAD RESISTORS
* The filter's four integrating capacitors and its series resistor, as drawn in sb_filter, and one
* of the master's integrating capacitors at the size its netlist gives.
vca_p ca_p 0 dc 0 ac 1
xca_p ca_p 0 cap_cmim w=81.6u l=81.6u m=1
vca_n ca_n 0 dc 0 ac 1
xca_n ca_n 0 cap_cmim w=81.6u l=81.6u m=1
vcb_p cb_p 0 dc 0 ac 1
xcb_p cb_p 0 cap_cmim w=81.6u l=81.6u m=1
vcb_n cb_n 0 dc 0 ac 1
xcb_n cb_n 0 cap_cmim w=81.6u l=81.6u m=1
vcint cint 0 dc 0 ac 1
xcint cint 0 cap_cmim w={cint_w} l={cint_l} m=1
vlead lead 0 0.1
xlead lead 0 0 rppd w=2u l=5.9u m=1 b=0

.control
set num_threads=1
let omega = 2*pi*1e6
set omega = $&omega

* LEAD RESISTOR AND LINEARITY
op
let r_lead = -0.1/i(vlead)
echo "model_param r_lead $&r_lead"
* Five far-end levels over 0.15 V either side of the output common mode, a little beyond the
* 0.125 V peak a leg at 0.5 Vppd out; the model fits them.
let lowest = far - 0.15
let highest = far + 0.151
dc vsweep $&lowest $&highest 0.075
let g1 = i(vg_lin_1)/(v(sweep) - v(g_lin_1))
let g4 = i(vg_lin_4)/(v(sweep) - v(g_lin_4))
let k = 0
while k < 5
  let level = v(sweep)[k]
  let one = g1[k]
  let four = g4[k]
  echo "model_curve $&level $&one $&four"
  let k = k + 1
end

* CAPACITORS
ac lin 1 1meg 1meg
let c = -imag(i(vca_p))/$omega
echo "model_param c_a_p $&c"
let c = -imag(i(vca_n))/$omega
echo "model_param c_a_n $&c"
let c = -imag(i(vcb_p))/$omega
echo "model_param c_b_p $&c"
let c = -imag(i(vcb_n))/$omega
echo "model_param c_b_n $&c"
let c = -imag(i(vcint))/$omega
echo "model_param c_int $&c"

* BRANCHES AT TWO DUTY CYCLES
* The mean current into each virtual ground over two whole periods, after one period to settle.
foreach duty 0.4 0.6
  alterparam duty = $duty
  reset
  tran 0.1n 385n 0 0.5n
  foreach branch in_p in_n q_p q_n 2_p 2_n ba_p ba_n 3_p 3_n bb_p bb_n
    meas tran mean avg i(vg_$branch) from=135n to=385n > meas.log
    echo "model_current $duty $branch $&mean"
  end
end
.endc
.end
