Design failures
===============

Each failure below was met while the first circuit was brought up and repaired. Each entry gives
what was seen, its cause and the fix that is now in the design or the bench.

Master preset could latch at the supply
---------------------------------------

The first preset of the master integrator shorted each integrating capacitor, so each op-amp input
was tied to the opposite output. The input common mode then equalled the output common mode, and
the operating point found a second stable state with inputs and outputs at vdd: the PMOS input pair
is off there, the first stage is pulled to vss and the output stage to vdd. A part that powered up
into that state would never lock.

Fix: while run is low the preset now shorts the two outputs together (vctrl at the common mode) and
holds both inputs at the dump node, which sits at the mean of the two drive levels through the
units' phib switches. The input common mode is then set apart from the outputs.

Unused trim capacitors floated
------------------------------

A trim unit whose bit was low hung on an open switch with no DC path. Its charge was undefined, and
ngspice's operating point failed (gmin stepping gave up and the transient fallback ignored every
initial condition, so the preset states of the benches were lost).

Fix: each trim unit has a pull-down switch driven by the inverted bit, so an unused unit sits at
vss. The master now has a proper operating point with every code.

Drive levels sagged under their load
------------------------------------

The first level divider was sized for 12 uA with no load. The switched branch and the reference
half draw about 2.6 uA from the upper level and return as much into the lower one, so the levels
sat at 0.389 V and 0.059 V and the master's virtual ground at 0.223 V, 22 mV below the filter's.

Fix: the divider is ratioed for its load (40.15u, 26.95u and 2.58u of rhigh). The levels are now
0.435 V and 0.054 V and the master's virtual ground 0.243 V, against 0.245 V and 0.257 V in the two
filter integrators.

Dump nodes floated below vss
-----------------------------

Each integrator's dump node (and the master's) has no DC path while phi is high: every unit is
then switched to its virtual ground. The phib switches' turn-off charge drove the dump nodes to
-0.38 V (filter) and -0.31 V (master) in the first whole-circuit run, so the switch junctions
conducted and the units' far ends jumped at each phib edge.

Fix: about 2.4 pF of cap_cmim on each dump node holds it near VG through phi.

Logic as transistors kept the whole circuit slow
------------------------------------------------

The synthesised control logic was about 600 transistors, more than the rest of the macro, and took
about 60% of every Newton iteration even with its clock gated once ready was up. The whole circuit
took 27 minutes for its 20 us at tt, and the loop runs at the slow corner stopped within 1.2 us.

Fix: ``sb_ctrl`` runs event-driven in Icarus through d_cosim in every analog bench. It meets the
analog nets through kit cells simulated as transistors (an inverter on each of clk, en and por, a
buffer on each of bias_on, run and ready), with 100 ps bridges. Yosys still maps it to kit cells.
The kit's clock gate stays in the RTL, so the logic is quiet beside the filter once ready is up.

Four-unit branches followed the signal
--------------------------------------

R_in and R_Q were four whole units in series, so three of their switches sat at nodes that carry
the signal, and their on-resistance followed those nodes. Four units in series measured 4.08, 4.20
and 4.57 units with the far end at 0.35, 0.45 and 0.60 V (tt), which raised Q and moved the gain by
1.1 dB over the input common mode in a filter-only run with ideal phases.

Fix: ``sb_sru4`` puts four unit rhigh in series, then four unit phi switches in series at the
virtual ground. It measures 3.999 to 4.000 units over the same range at tt, and the gain moved by
0.10 dB over the input common mode in the same filter-only run.

Q about 9% above 4
------------------

The filter alone at tt, with ideal 8 MHz phases at D = 0.51, gave Q = 4.35 from the decay of a
step response. We split the error by replacing parts of it in that deck:

====================================================================  ====
filter-only step deck at tt                                           Q
====================================================================  ====
as drawn                                                              4.35
ideal op-amps (high-gain VCVS, output common mode held)               4.08
ideal op-amps, ideal switches and resistors, still switched           4.00
units as plain R_u/D, ideal op-amps                                   4.00
units as plain R_u/D, real op-amps                                    4.10
switched, single-pole op-amp model with the 26.5 MHz crossover        4.33
bleeders replaced by an ideal common-mode hold, dump nodes at 0.25 V  4.36
dump nodes held at 0.25 V                                             4.35
0.2 ns phase edges                                                    4.35
2 ns gap between phi and phib                                         4.24
2 ns overlap of phi and phib                                          4.40
====================================================================  ====

Two causes account for it. The bleeders, the dump nodes and the edge times do not.

- Each four-unit branch reached its virtual ground through four switches and its dump node through
  one. Its string end therefore moved by three switch drops at every phase change, and the charge
  for the string's node capacitance was drawn from the virtual ground during phi. R_in and R_Q read
  about 2% high while switching, although the branch measures 4.000 units with phi held high.
- The units pass current only while phi is high, so the op-amp's error voltage during phi is 1/D
  times that of a continuous integrator, and the next stage samples it only then. The excess phase
  raised Q by about 6.4% (2 Q w0 / (D wt)), twice the 3% of a continuous integrator with the same
  loop. The single-pole op-amp model gives nearly the whole effect.

Fix: the dump path of sb_sru4 is four unit switches in series, as its phi path (Q = 3.99 with
ideal op-amps, 4.25 with real ones). Each integrating capacitor has an rppd resistor in series, a
little above 1/(wt C). Its drop follows the same pulsed current as the op-amp's error, so the
cancellation does not depend on D. It does not track wt, though: the product of rppd, C and the
loop crossover is about 1.35 times its tt value at slow and 0.74 times at fast, so Q comes out
highest at fast, where D is smallest. With 670 Ohm the filter-only deck gave:

=======  =====  ========  =======
corner   D      Q before  Q after
=======  =====  ========  =======
tt       0.51   4.35      4.00
slow     0.772  4.22      3.96
fast     0.330  4.62      4.13
=======  =====  ========  =======

D at slow and fast keeps D / (R_u C) at its tt value. The whole circuit with 670 Ohm gave Q = 3.98,
4.02 and 4.24 at tt, slow and fast, so fast missed the 5% row. The resistor is now 800 Ohm (rppd
2u x 5.9u), and the whole circuit gives Q = 3.93, 3.98 and 4.18 (``make bench BENCH=whole`` at each
corner on the netlists of the commit that made the change). The filter op-amps' phase margin is
66.7 and 56.8 degrees at tt and fast (70.4 and 59.8 without the resistors).

Runs that stopped at a comparator trip
--------------------------------------

The loop with the bias block, preset near lock with the sequencer replaced by sources, stopped at
the fast corner with "timestep too small" at 1.93 us, naming ``ibias``. The same deck ran its
10 us at the typical corner and stopped at 0.57 us at the typical corner moved to 105 C. The stops
we examined fell on a comparator trip, where phi falls.

The node in the message is only the first node of the matrix. With a resistor to a new node placed
first and the phi wire load next, the same stop named ``phi``. With the bias block replaced by
ideal current sinks and voltage references, the loop still stopped (7.4 us), naming the node that
was then first. With ngspice's debug output on, the solution at the stop was NaN. The bias pin and
its mirror are therefore not the cause.

We compiled a copy of the kit's PSP source with a check on its terminal voltages and currents. The
trip has no breakpoint, so it is entered with a step of up to 2 ns. The first Newton iterates then
throw the logic nodes of the latch and of the master's two-phase generator to tens or thousands of
volts, and now and then much further (1e5 to 1e13 V). The kit's PSP applies no voltage limiting.
With NMOS gate current on, the gate and junction currents at such voltages exceed 1e100 A or turn
to NaN, and so does the solution. Every retry at a smaller step then failed too, as if it started
from that iterate. With NMOS gate current off in every device, iterates still reached 3e8 V and Newton
recovered each time, which is why switching the gate current off in the models made the runs pass.
Switching it off in single blocks or devices only moved the stop (for example 15.7 us with the
comparator's middle inverter alone).

With the whole circuit the same stop came at other times and corners: the whole-circuit run at
slow stopped at 2.98 us, and the start-up run at tt with en tied high stopped at 6.33 us, naming
ibias again, both at the 2 ns step.

The tuning-loop bench stopped the same way in the sign-off run, at fast on code 13 (2.56 us).

Mitigation, in the benches: the whole-circuit and start-up benches hold the maximum step to 0.5 ns,
and the tuning-loop bench to 0.25 ns. Every run that had stopped then ran through (whole circuit at
slow, tt and fast, start-up at every corner, the tuning loop at every corner and code), at about the
same cost for the first two, because the trips dominate the step count, and at about 1.3 times the
cost for the tuning loop. This lowers the odds of a stop and does not remove its cause, which lies
in the model's missing limiting and in the retry, not in a node of the design. The tuning loop at
0.5 ns shows it: the run at slow on code 3, which had passed at 2 ns, stopped at 2.51 us. In a
reduced deck at fast, iterates above 100 V still occurred at eight time points in 10 us at 0.5 ns,
and at 0.25 ns one trip still went above 1 kV. The supply bench keeps the 2 ns step,
under which its short locked run went through at every corner. The noise bench kept it too until
its short locked run at fast on the extracted master stopped at 0.56 us, and it now takes 0.5 ns.
In the same sign-off run the start-up run at fast, en low, stopped at 11.8 us at 0.5 ns; with the
decoupling redrawn (above) it ran through. With the latch's stacks then reordered, the
whole-circuit run at slow stopped at 1.26 us at 0.5 ns, 0.4 ns after a clock edge as phi rises, so
the stops do not keep to comparator trips either. The case stays in ``signoff/pending`` as
``comparator_trip_stops``, and the rows of that run as ``tone`` and ``quality``.

Virtual-ground common-mode spikes
---------------------------------

The master bench printed a common-mode ripple of 25 to 28 mV peak to peak on the master's virtual
grounds, although its two Cref halves and its two units draw no net common-mode charge. A run of the
master bench at tt, code 8, with every master node saved (6 us, the last periods read at 5 us) shows
three short spikes in each period and a flat level in between:

- phi's fall pulls both virtual grounds down by 18 mV for about 1 ns, by the turn-off charge of the
  units' phi switches;
- the Cref transfer at p2's rise pulls the common mode down by 16 mV for about 2 ns, because the
  op-amp's output common mode dips while its outputs slew and the virtual grounds follow it through
  the integrating capacitors. Nothing else holds the virtual grounds' common mode;
- p2's fall, while phi is high, pulls it down by 4.5 mV for about 1 ns.

The first two come while no unit conducts. The third comes while the units conduct, but each unit's
current changes by the same amount, so the differential charge does not move, and the switches'
on-resistance moves by a share of a percent for a nanosecond. We keep the design as it is. The
bench now also prints the common-mode ripple while phi is high, 2 ns clear of its edges
(``ground_conducting_ripple_mv``, 7.9 mV in the same run), beside the full figure.

Wiring on the drawn master's reference nodes
--------------------------------------------

The first drawn master passed DRC and LVS, but its extracted netlist did not balance anywhere in
the duty window (``balance`` at tt). Its bottom plates carried ca, cb and the trim nodes through long
Metal4 tracks to spines at the block's edge: 945 fF on ca, 1307 fF on cb and 669 fF between them,
against 785 fF of Cref a half at mid code, and 120 to 270 fF on each trim node. Every capacitance
on these nodes swings with them between a level and the virtual ground, so all of it adds to Cref.

Fix: the top plates now carry the reference nets, each block of one net under one TopMetal1 sheet
over a vss Metal5 bottom plate, and the reference and trim switches sit in a column at the array's
tabs. ca and cb carry 44 fF and 35 fF (almost all of it the sheets' own edges to vss), the coupling
between them 0.2 fF, and the trim nodes 2.4 to 7.2 fF. Each half is drawn with 87 units in place of
92 so that the extracted half matches the planned 722 fF.

Phase generator delay stretched by wiring
-----------------------------------------

The same layout wired the non-overlapping phase generator through the row channels. The node slow,
which holds about 100 fF of delay capacitor and falls through a weak pull-down to delay p1 by
about 20 ns after phi rises, carried 297 fF of wiring, so p1 came about 80 ns late. At fast, where
phi is high for about 41 ns, p1 never came, and ``balance`` found no sign change of the drift over
0.30 to 0.85.

Fix: the phase generator is one compact group with local wiring, slow carries 12 fF and every
other inner net 30 fF at most. ``balance`` on the extracted master then gave 0.329, 0.346 and 0.369
at fast at codes 3, 8 and 13.

Extracted master doubled the run time
-------------------------------------

With the drawn master in every bench, a tuning-loop run took about twice as long as with the
schematic master. The extracted master held 290 MOS, and 160 of them were the level decoupling
fingers: four NMOS on lev_hi and four PMOS on lev_lo of 200u x 10u each, drawn as 20 fingers of
10u x 10u, which the extraction lists one by one.

Fix: each decoupling device is now five fingers of 10u x 40u, the same 2000 um2 of gate in the same
row. The master holds 170 MOS. We ran the tuning-loop deck at tt, code 8, with both extracted
masters side by side on the same loaded machine: the redrawn one took 358 s of CPU against 502 s,
and the duty cycles differ by 0.00005 (0.51462 against 0.51467). By our estimate the 40 um channel
sets each finger's own RC to about 10 ns for the NMOS and 20 ns for the PMOS, well inside the 125
ns clock period. The 276 MIM units of the master cost nothing measurable: the same run with each
unit as a plain capacitor took the same time.

Biquad fit on the wrong ridge
-----------------------------

In the sign-off run with the extracted master, the whole-circuit fit at tt and at fast failed with
"the fit lands on the edge of its search" (f0 101.5 kHz, Q 20). The phase of the forced response at
100 kHz pins f0 to about 0.1% for a given Q, and along that ridge a natural term of high Q nearly
tuned to the tone absorbs the phase error. On the tt run the residual was 0.033 mV at f0 102.24 kHz
and Q 3.93, 1.6 mV at 101.9 kHz and 1.3 mV at 101.4 kHz with Q 20. The coarse grid stepped f0 by
2%, so it saw the ridge and not the minimum.

Fix: the coarse grid steps f0 by 0.1%. On the same three runs every window then fitted, from the
lock or from 2 or 6 us (tt 102.24 kHz, Q 3.92; fast 103.53 kHz, Q 3.98; slow 101.00 kHz, Q 3.98),
in under a second each. Synthetic biquads with f0 between the old grid points, with a settling
drift of f0 or with a delay, fitted with either grid, so no synthetic case of ours shows the
failure.

Terminal pairs above the supply at fast
---------------------------------------

The disable bench (``clamp``) at fast gives -161 mV: a pair of MOS terminals sees up to 1.481 V
against the 1.32 V supply. Every pair above 1.40 V lies in the master's phase generator, at an edge.
When q1 rises, the inverter that makes q1b overshoots vdd by 85 mV through its own gate-drain
capacitance and 8.4 fF of wiring between q1 and q1b. p1, held low, is pulled to -93 mV by p2's fall
through 14.7 fF of wiring between the two phases, which run side by side out of the group. The pair
q1b to p1 of the last inverter then sees 1.48 V for a fraction of a nanosecond.

Such overshoot comes with every CMOS gate whose input edge is faster than its output can hold, so
we first ran a chain of five of the kit's own ``sg13g2_inv_1`` at the fast corner (ff, 105 C,
1.32 V) from a 200 ps input edge: the input-output pairs of the chain reach 1.320, 1.333, 1.352
and 1.387 V, and the chain's nodes swing from -53 mV to 1.390 V. A margin of zero at every
instant is therefore out of reach for any logic of kit-style gates at this corner. We kept the
limit and made three attempts, each a clamp run at fast on a copy of the sign-off netlist:

=================================================================  ==========  =========
attempt                                                            margin      held 1 ns
=================================================================  ==========  =========
netlist of the sign-off run                                        -161.0 mV   -97.1 mV
latch NAND stacks reordered, so no inner node is left floating     -161.0 mV   -58.3 mV
as above, and the ten couplings among q1, q1b, q2, q2b, p1, p2     -105.7 mV   -57.5 mV
as above, and every coupling among the phase generator's nets       -70.9 mV   -58.0 mV
=================================================================  ==========  =========

The reordered latch only moves the held figure, and it is now in the design. With every coupling of
the phase generator taken to vss, which no layout reaches, the worst pairs move to the master's run
inverter as en falls (1.391 V) and to the kit buffer that drives run out of the logic (1.378 V), a
kit cell we do not redesign. The couplings were moved in a copy of the extracted netlist only, and
the drawn master is unchanged. ``disable_clamp`` stays in ``signoff/pending`` with its figure.

Power-on reset followed the NMOS-PMOS skew
------------------------------------------

The first power-on reset weighed an NMOS (1u/20u) with its gate on vcm_m, a quarter of the supply,
against a PMOS (1.2u/10u) with its gate at 7/16 of the supply. In the runs of the design review
(Review of the built specification) it released at 0.81 to 0.95 V at tt, but at 1.10, 1.22 and
1.24 V at fs (-40, 27 and 105 C), and at 1.042 V at ss and 105 C, 38 mV under the lowest supply. At
fs, 27 C and 1.2 V it never released, so the logic stayed cleared and the loop never started. It had
no hysteresis, and the bias bench only ramped the supply up, so nothing showed that.

Both devices were at or below their threshold at the trip, and each current followed its own
threshold, so the trip moved with the difference between the NMOS and PMOS corners. At fs the fast
NMOS outweighed the slow PMOS until the supply was above its range.

Fix: the detector is now one PMOS (1u/8u) with its gate on the divider's 5/16 tap, pulling its node
up against 1.3 MOhm of rhigh. It trips when 11/16 of the supply passes the PMOS threshold, at about
0.3 uA, close to the PMOS's zero-temperature-coefficient current, so the trip follows the PMOS
threshold alone and moves little with temperature. Once the detector has tripped, a second PMOS of
half the width is switched in beside the first, so the reset asserts again 59 to 87 mV lower. The
release delay after the detector is unchanged, and on a 2 us ramp the reset stays asserted for
2.0 to 4.4 us after the supply passes 0.5 V. The bias bench now ramps the supply down and back up
over 1 ms each, and fails when por does not rise or fall. Its trips at the five corners, each at
both temperature ends (``signoff sim signoff/sandbar.toml bias`` at commit d3e6cdf, whose rows run
the bench at -40, 27 and 105 C):

=======  ===============  ===============  ===============
corner   -40 C (V)        27 C (V)         105 C (V)
=======  ===============  ===============  ===============
tt       0.782 / 0.719    0.779 / 0.704    0.749 / 0.665
slow     0.840 / 0.781    0.839 / 0.767    0.819 / 0.732
fast     0.727 / 0.657    0.724 / 0.644    0.673 / 0.606
sf       0.749 / 0.683    0.747 / 0.670    0.715 / 0.634
fs       0.811 / 0.750    0.807 / 0.734    0.779 / 0.694
=======  ===============  ===============  ===============

Each cell gives the rising trip and the falling trip. The kit's flop (``sg13g2_dfrbpq_1``) resets,
takes both levels and holds them from 0.45 V up at ss and -40 C, and lower at every other corner (a
transient of the cell alone at fixed supplies in 50 mV steps with a 10 us clock, not kept as a
bench), so both trips stay above the supply at which the logic can lose its state. The resistor's
corner moves the trip most. At the crossings (``signoff sim benches/crossings.toml bias`` at the
same commit) the rising trip spans 0.556 V (ff, 105 C, slow passives, falling trip 0.503 V) to 0.959
V (ss, 105 C, fast passives), against 0.673 and 0.819 V with each corner's own passives.

Bench failures
--------------

- While the logic ran as transistors, long runs stopped with "timestep too small" at a clock edge.
  Relaxing abstol or vntol, KLU, more Newton iterations and 2 fF wire loads on the logic's nets
  moved the stop but did not cure it. The power-on reset's delay device also went from 0.5u/80u to
  0.5u/20u (with 3.8 pF in place of 2 pF to keep the release delay), because its node was held so
  weakly, and the benches keep ``rshunt=1e12`` (a 1 TOhm shunt on every node), far below any
  conductance of the circuit. The stops that remained with the logic event-driven are described
  under "Runs that stopped at a comparator trip".
- On the way, the benches' bias source became a PMOS mirror on its own supply with 1 pF of pad
  capacitance (``benches/bias_source.spice``), the bias block's cascode mirror became a plain
  long-channel mirror, and the comparator and ramp got a 0.6 pF bypass on their bias pins against
  their own switching kicks. None of these cured the stall by itself.
- With gear and ``reltol=1e-3`` a standard-cell flop lost its state between clock edges in a long
  run (run fell with no clock and no reset). In a logic-only run of 2 us, both that setting and the
  trapezoidal method at ``reltol=1e-4`` left run low at the 8th period. Every bench runs with
  ``method=gear reltol=1e-4``, which counted correctly in the same run.
- ``.ic`` is ignored when ngspice reaches the operating point only through its transient fallback,
  and with ``uic`` the kit's OSDI transistors do not take the initial conditions. The preset states
  therefore rely on a converged operating point, which the two design fixes above restored.
- d_cosim does not survive a ``reset`` between two transients in one deck ("mismatched
  XSPICE/co-simulator input counts: 4/0"), so the start-up bench runs its two cases (en low during
  the ramp, en tied high) as two decks of one command bench.
- The start-up bench first compared each op-amp output common mode with its final value sample by
  sample, so the 8 MHz switching ripple on the low-pass outputs and the master read as a level that
  never settled. It now averages each common mode over whole clock periods first.
- The noise bench's short locked run included the corner's header before the bench fixture, whose
  ``.param vdd=1.2`` then won, so that run ran at 1.2 V at every corner. The header now comes after
  every file that sets vdd for plain runs.
- The first biquad fit resampled the run on a uniform grid, and the 8 MHz ripple alone pulled the
  gain 0.2 dB low for a 1 to 12 us window on a synthetic run. The fit now works on means over whole
  clock periods, which remove the ripple and its harmonics exactly.


Model blind to a slip in the filter's unit
------------------------------------------

The first model took the master's branch conductance from the track bench, which measures it on
schematic copies of the unit beside the drawn master. With the planted fault (the filter unit's phi
switch at half its length) those copies moved with the filter's units, the model's master locked
7% lower and its f0 at mid code moved from 100.49 to 101.11 kHz, while on transistors the extracted
master keeps its own switches and f0 rises by about 9%. The same copies miss the drawn master's
parasitics: the model's own loop locks 1.7% below the extracted master's balance at tt.

Fix: the model bench runs the extracted master's balance at mid code at each of its conditions,
from two fixed-duty transients either side of the model's own lock, and scales the master's branch
conductance so that the model locks there. With the fault in, f0 at mid code now reads 111.02 kHz
at tt and the `f0_before_trim` row catches it. The unscaled model is what `agree` compares with the
extracted master, and its error stays listed.

Track bench at the trim conditions
----------------------------------

The trim is measured on the model at 27 C and 1.2 V with the corner's process. At ss, 27 C and
1.2 V every operating point of the track bench failed (gmin and source stepping), and each fell back
to a transient op that left the upper drive level at 0.28 V in place of about 0.43 V. The model
then trimmed a slow part two codes the wrong way, and its f0 after trim read 102.1 kHz.

The same fallback hit two of the ten mismatch samples of the sign-off track bench at tt, with no
error: sample 2 read the upper level at 0.246 V and a unit ratio of 2.0175, where a converged
operating point gives 0.451 V and 1.9688.

Fix: the track bench shunts each node with 1 GOhm in place of the sign-off benches' 1 TOhm, which
lets the operating point converge (upper level 0.432 V at ss, 27 C and 1.2 V). That draws under
0.5 nA a node against branch currents of microamps. The transient decks keep 1 TOhm, because the
same shunts moved the extracted master's balance by 0.1%. Every model deck now fails when ngspice
falls back to a transient op inside its control block, so a wrong state can no longer reach the
model. In the sign-off run of e2b379f the tool still noted a transient fallback in the track bench
at tt, nominal, in one pass of its level loop. Its figures equal those of the same deck in the agree
bench, whose passes all converged (unit ratio 2.01796, upper level 0.4509 V).
