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

Runs that stopped with "timestep too small"
-------------------------------------------

Long transients of the loop stopped with "timestep too small", most often at a comparator trip as
phi falls and once 0.4 ns after a clock edge as phi rises: the loop alone at fast (1.93 us), the
whole circuit at slow (2.98 us at a 2 ns step, then 1.26 us at a held 0.5 ns step), the tuning loop
at fast on code 13 (2.56 us) and start-up at tt with en tied high (6.33 us). The node that a stop
names is only the first node of the matrix, and at the stop the solution was NaN.

A diagnostic copy of the kit's PSP source that printed any terminal voltage beyond 3 V showed the
cause (design review, "Review of the built specification", R14). Newton
diverged within a nanosecond of the SR latch's regenerative edges, with iterates of 7 to 405 V on
setn, q and the latch's stack nodes, then NaN from NMOS gate current, and ngspice retried from the
bad iterate. The step had grown through those edges because every bench set ``xtrtol=7``, which
undoes the trtol of 1 that ngspice sets whenever XSPICE devices are present. It came in with the
logic's move into d_cosim. In the review's 3 us screen at slow the iterates left the rails
at 19 time points with xtrtol 7 (worst 405 V) and at 3 with trtol 1 (worst 6.9 V); at fast, 62
against none. Holding the maximum step at 0.5 or 0.25 ns only lowered the odds of a stop, which is
why the earlier mitigation did not hold.

Fix: no bench sets xtrtol, so trtol stays 1. The held maximum steps are gone too, and the long
transients (whole circuit, tuning loop, start-up, disable) use KLU. In ``make test`` at 68f5ef4
every transistor run ran through: the whole circuit at tt, slow and fast and at fast on code 3, the
tuning loop at three codes a corner, start-up at five corners, noise and the disable bench. The
whole circuit gave -0.386, -0.321 and -0.426 dB at tt, slow and fast. ``make crossings`` ran the
same benches at eight more corners (``doc/records/crossings.txt``). One run costs more than before.
The whole circuit at tt took 121,867 time points and 19.5 minutes of CPU on a trial run alone,
against 83,782 and 14.8 minutes with xtrtol 7 and the held 0.5 ns step. The tuning loop at tt, code
8, took 46,551 points and 5.7 minutes over 8 us, against 47,210 and 5.0 minutes with xtrtol 7 and
0.25 ns, with the same duty cycle (0.5151 and 0.5151).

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

Fix: the phase generator is one compact group with local wiring, and at the time slow carried
12 fF and every other inner net 30 fF at most. ``balance`` on the extracted master then gave 0.329,
0.346 and 0.369 at fast at codes 3, 8 and 13. The shields of "Terminal pairs above the supply at
fast" later added 32 to 74 fF to vss on each node of the group, on purpose, and CP1 was cut to keep
p2's hold where it was.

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

The disable bench (``clamp``) runs the whole circuit at fast from near lock, holds en low from 3 to
8 us and restarts it. On the netlists of commit b9b2cdc it gave -162.75 mV. Every pair above 1.40 V
lay in the master's phase generator, at an edge:

- q1's rise lifted q1b to 1.410 V through its inverter's gate-drain capacitance and 8.4 fF of
  wiring between q1 and q1b, while p2's fall pulled p1 to -72 mV through 14.7 fF of wiring between
  the two phases. The last inverter of p1 then saw 1.483 V.
- q1's fall pulled q1b to -131 mV, and the other inner nodes went up to 106 mV past a rail in the
  same way (phid to 1.426 V, p2 to -98 mV).
- slow's pull-down had its 0.3u x 6u channel under phi, and phi's rise lifted slow to 1.380 V.

With en low the worst pair was the master's run inverter (1.391 V). run's fall pulled runb to -71 mV
through 32 fF of neighbouring track and trim0 to -53 mV through 30 fF, and runb's rise lifted trimb0
to 1.373 V.

An earlier version of this note called the row out of reach, because a chain of the kit's
``sg13g2_inv_1`` reaches 1.387 V at fast from a 200 ps edge. That chain had fanout 1 and no load.
Run again with fanout 4 (five stages, ff, 105 C, 1.32 V), the same chain reaches 1.341 V, and its
nodes stay between -16 mV and 1.344 V. Of the three attempts recorded then, one changed nothing and
two moved couplings in a copy of the extracted netlist, so none was a design attempt.

We made three design attempts. Each was drawn, clean in DRC and LVS, and run with
``signoff sim signoff/sandbar.toml clamp --corner fast`` at the commit named. The master's columns
count only the devices inside ``xdut.xloop.xmaster``, read from the same run's waveforms.

=======  =======  =======  =======  =======  =======  ======  ================  ======
commit   attempt  margin   running  en low   restart  held    master (en low)   master
                                                                                held
=======  =======  =======  =======  =======  =======  ======  ================  ======
b9b2cdc  before   -162.75  -162.75  -70.91   -162.75  -60.22  -162.75 (-70.91)  -28.00
62f2c88  1        -64.10   -60.79   -64.10   -60.85   -60.94  -14.95 (-2.44)    -3.87
eafc607  2        -64.01   -60.80   -64.01   -60.78   -60.80  -6.98 (-2.52)     -1.80
aa8050e  3        -64.01   -60.80   -64.01   -60.81   -60.81  -6.93 (-2.28)     -1.33
=======  =======  =======  =======  =======  =======  ======  ================  ======

Margins are in mV, supply less the largest pair; held is the largest pair that lasts 1 ns.

Attempt 1 made the changes that the couplings called for:

- slow's starved pull-down has its gate on vdd under a short phi switch, as in the latch's delay
  cells, so the long channel no longer couples phi into slow;
- each inner node of the group (phid, nd, a1, q1, q1b, q2, q2b, p1 and p2) carries the gates of an
  NMOS to vss and a PMOS to vdd, 1u x 0.7u each, about 12 fF each at its rail;
- every track and strap of the group lies between vss shields, which add 32 to 74 fF to vss on each
  node and leave at most 2.3 fF between any two of its nets;
- run and runb lie between vss shields in the row channels, run's spine lies between the vss and
  vdd spines, and p1 and p2 lie between quiet spines, with a vss line between them at the reference
  switches (1.2 fF between the phases).

The worst master pair fell to -14.95 mV. As phi falls, slow, nd and nd1 rise together under phid,
and the channel of the NAND's phid device, on while phid is high, lifted phid to 1.335 V. As q1
and q2 fell, the channel of the NOR's 2 um PMOS on the other phase pulled p2 and p1 to -8 mV. The
group's shielded wiring also lengthened p2's hold into phi, and the balance at tt rose by 0.47%
(0.51714 against 0.51474 at code 8).

Attempt 2 slowed the edges that kick a held node and cut the channels that carry the kick:

- the NAND's phid device, its pull-ups and slow's pull-up at 0.5 um, and phid held by a 2 um
  pull-up and twice the capacitance of the other nodes;
- the NOR PMOS on the other phase and the pull-ups of q1b and q2b at 0.5 um;
- phi and phib, and vgm_p and vgm_n, between vss spines of the block's full height, and the tracks
  of vgm_n and dump_m between shields, since their kicks reached trimb1 through 70 and 35 fF;
- CP1 cut from 8 um to 5.9 um square, so that p2's hold into phi at tt, and with it the balance,
  stays where the unshielded group had it.

A variant with each NOR's phase PMOS moved to vdd left q1m and q2m floating up to 1.358 V in a
1.5 us run of the same deck, and was dropped. The worst master pair fell to -6.98 mV: the 0.5 um
phi switch above slow's starved device kicked slow_tail to -7.0 mV as phi fell, and only the
starved device holds that node.

Attempt 3 drew that switch at 0.3 um and took the trim tracks away from vctrl and xa_cms, which
jump as run falls. The master's worst pairs are then:

=========  ============  ==========  =========================================================
node       extreme       worst pair  where and when
=========  ============  ==========  =========================================================
phi        -6.9 mV       1.3269 V    slow's and nd's pull-ups and the phi switch, 9.137 us
phi        1.3264 V      1.3264 V    unit switches' gates against their body, running
phib       1.3261 V      1.3261 V    unit switches' gates against their body, running
run        1.3259 V      1.3259 V    run inverter, running
slow_tail  -5.0 mV       1.3250 V    against MP1's gate on vdd, 9.206 us as phi falls
phid       1.3249 V      1.3249 V    against vss, 9.206 us as phi falls
=========  ============  ==========  =========================================================

What limits the master now:

- phi, phib and run reach its ports 6 to 7 mV beyond the rails. The latch's phase drivers and the
  logic's kit buffer make those edges, and every gate on them sees the overshoot, in the filter as
  in the master. The master's own wiring on those nets now goes to the supplies.
- Its own nodes stay within 5 mV of the rails. What remains is the charge that a gate's input edge
  injects through its gate-drain and channel capacitance while the output is held at a rail. It
  scales with the input's slope and the holding device's on-resistance, not with the wiring. To
  halve it again every node needs about twice its capacitance, and the group twice its delay,
  against a phi pulse of about 41 ns at fast.

The whole circuit's -64.01 mV lies outside the master: the latch's qb_s1 floats when run falls
(1.384 V across ``xmnqba`` at 3.0025 us, 1.381 V for 1 ns), and pairs in the latch reach 1.381 V
while it runs.

With qb_s1 held at vdd while run is low (below), the whole circuit gives -60.62 mV at fast
(``signoff sim signoff/sandbar.toml clamp --corner fast`` at the merge of the power-on reset). The
worst pair is the latch's q at 1.381 V while it runs, at each reset: as qb_s1 rises, it lifts q
through the gate-source capacitance of ``xmnqba``, whose drain q is held only by the set stack's
weak pull-up. With en low the worst pair is the kit buffer that drives ready (1.369 V as en
falls), and the worst that lasts 1 ns is the latch's ``xmnsb`` (1.356 V). In a trial of the latch
alone at fast (a copy of the latch bench, not kept), an NMOS and a PMOS gate of 1u x 0.7u on each of q, qb,
setn and rn, and of 0.5u x 0.5u on each inner stack node, lowered q's overshoot from 57 to 20 mV and the stack nodes' dips
from 111 to 64 mV. That slows the edges that set the blanking and the duty cycle, which the loop
and every balance figure were tuned on, so it was not carried into the design.
``disable_clamp`` stays in ``signoff/pending`` with its figure.

The balance of the extracted master moves by 0.11% at most (``signoff sim
signoff/sandbar_master.toml balance`` at each corner and codes 3, 8 and 13):

======  ============================  ============================
corner  b9b2cdc                       aa8050e
======  ============================  ============================
tt      0.48977, 0.51474, 0.54794     0.48960, 0.51460, 0.54783
slow    0.71925, 0.75611, 0.80383     0.71857, 0.75544, 0.80299
fast    0.32928, 0.34586, 0.36850     0.32965, 0.34623, 0.36889
======  ============================  ============================

The tuning loop (``master`` at tt) locks at 0.49001, 0.51487 and 0.54793 at codes 3, 8 and 13 on
aa8050e, against 0.49025, 0.51509 and 0.54812 on b9b2cdc, and settles within 4.19 us on both. The
virtual grounds' common-mode ripple there rose from 14.2 to 16.3 mV at code 8, and their ripple while
the units conduct stayed at 3.7 mV.

Virtual grounds below vss while disabled
----------------------------------------

With en low the op-amps are off, and nothing held the filter's virtual grounds. In the disable
bench at fast they reached -156 mV and were still drifting after 5 us (design review, "Review of
the built specification", R16).

Fix: ``sb_hold`` holds each integrator's virtual grounds and outputs at vss while run is low, and
releases them with run. Its first cut had four equal 0.15u/0.13u switches. They pulled the virtual
grounds down within 10 ns, while the outputs fell over about 100 ns, so the falling outputs dragged
the virtual grounds to -63 mV through the integrating capacitors, held for over 1 ns (``clamp`` at
fast on the netlists of commit 9cc7c27). The virtual-ground switches are now 1u/0.13u and the output
switches 0.15u/1u, so the outputs discharge over about 1 us into virtual grounds that stay within a
few millivolts of vss. The short channel keeps the off leakage of the virtual-ground switches at
1.5 nA at ff and 105 C, where a 0.5 um channel leaks 13 nA. With the first cut in, the whole
circuit at fast gave -0.3151 dB, 103.377 kHz and Q = 4.0889, against -0.3149 dB, 103.376 kHz and
4.0888 without it (trial runs with the tone at 5 us); the larger switches add under 1 fF to each
virtual ground.

The latch's qb_s1 floated too. With run low, q and run hold both NMOS of its stack off, and the node
held -58 mV. A minimum PMOS on run now holds it at vdd while run is low.

Q read from what the preset left
--------------------------------

The whole-circuit bench preset the filter to the steady state of its tone and fitted the biquad,
with its initial state free, from the lock to the end of the run. One tone gives one complex gain,
so Q came only from the natural response that the preset happened to leave. The Q of a window
ending 4 us earlier read 3.81 against 3.92 at tt, and window starts moved Q from 3.90 to 6.24. On a
synthetic run from the steady state, a fit with a free initial state read Q = 3.32 for a filter of
3.92.

Fix: the filter starts at rest and the tone starts at 7 us, once the loop has locked (the slow
corner locks last, at 6.1 us). The natural response then follows from f0, Q and the peak gain, and
its decay pins Q. A bare biquad from rest still read a Q that moved with the window's end, from 4.07
at 14 us to 3.95 at 20 us at tt, with 0.040 mV rms left over. The switched filter answers a few
nanoseconds later than a biquad would (the phi pulses sample the input), so the fit now carries a
delay as a third unknown: it finds 2 to 8 ns, leaves 0.001 to 0.008 mV, and the Q of the earlier
window agrees within 0.3%. In ``make test`` at 68f5ef4, Q and the earlier window's Q read 3.951 and 3.962
at tt, 3.920 and 3.922 at slow, 4.040 and 4.073 at fast, and 4.044 and 4.085 at fast, code 3. In a
trial run at fast with the tone at 5 us, on the first cut of the hold switches, they read 4.044
and 4.042, so at fast the two windows
agree better when the response has longer to decay.

The same runs answer why Q seemed to follow the trim code (review R29): at fast, code 4 gave
Q = 4.048 against 4.044 at code 8, 0.1% for a 4.1% lower D, where the old fit had read 4.189 against
3.975. The old fit's spread, not the circuit, made most of that difference. What remains follows
from the op-amp's settling at each phi edge, a fixed time that takes a larger share of a shorter
phi pulse.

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

Logic unknown after a slow supply ramp
--------------------------------------

In ``make test`` at 68f5ef4 the 100 us ramp bench (``slow_ramp``) gave no value at tt, fast and
sf: ready crossed half the supply at 75.1 us, a few microseconds after the reset's release, and was
not high at the end. The supply bridge of ``sb_ctrl``'s analog wrapper read the supply as good only
from three quarters of the corner's nominal supply (0.90 V at tt, 0.99 V at fast, 0.81 V at sf),
above the reset's release at those corners (0.83, 0.73 and 0.79 V). The reset had ended before the
wrapper called the logic powered, so the registers never saw it and stayed unknown.

Fix: the bridge reads the supply as good from 0.5 V at every corner, above the 0.45 V from which the
kit's flop holds a state at ss and -40 C, and below every falling trip of the reset. The reset then
clears the registers on the ramp at every corner.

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
- The op-amp bench held its inputs at the outputs less 0.2 V, so their common mode followed the
  outputs'. Once the op-amps took their bias and reference from ``sb_bias`` in place of an ideal
  10 uA and a fixed 0.45 V, its operating point at slow settled with inputs and outputs near the
  supply, where the input pair is off. The inputs now sit at the virtual ground, which scales with
  vdd as in the filter, plus half the output difference, so the loop is closed differentially only.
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

That scaling has since gone (next entry): the model takes the master's pair from the extracted
master itself, so the fault no longer moves it.

The fault's rerun of all 30 samples cost 71 core-minutes, so it now aims at ``f0_nominal``, one
nominal model run at fast. On a copy with the fault, the nominal model bench reads 119.84 kHz at
fast, 106.70 kHz at slow (inside the 7%), and stops at tt, where the track deck finds no operating
point (``signoff sim`` of the model bench on a copy of commit b760d81 with the fault's patch).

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

Model's lock below the master's
-------------------------------

Unscaled, the model's own loop locked 1.85%, 1.54% and 2.81% below the extracted master's balance
at tt, slow and fast. The model landed a fixed cref dV/4 on each side once a period. On the
extracted master p2 holds each Cref half on its virtual ground 12.5 ns into the next phi at tt, and
by then the R pair has moved the virtual grounds by about 6 mV, so each half leaves with the charge
C_half (level - ground) of that later ground. The model also took its master integrator from the
filter op-amp's bench, its pair from schematic copies of the unit, the master's output common mode
as 0.22 V against 0.309 V, and a reference time constant of 9 ns against 2.7 ns.

Fix: the model carries each Cref half as a state. p1 charges it to its level, p2 closes 4.9 ns after
phi falls and opens p2's hold after the next phi rises, and the half settles onto its virtual
ground with the measured time constant in between. Two short decks on the extracted master give
the rest. With phi held high, ``benches/model/master_branch.sp`` reads the pair's conductance from
the integrator's ramp over the measured levels less the virtual grounds, and the integrator's
unity-gain frequency and offset from the virtual grounds' difference before and during the ramp
(25.7 uS and 28.4 MHz at tt, 3 s a run, so every sample runs it). At a fixed duty cycle,
``benches/model/master_timing.sp`` reads p2's hold and delay, the transfer's time constant and the
output common mode, once a corner at each set of conditions. The model is no longer scaled. It
locks 0.365%, 0.234% and 0.155% from the extracted master at tt, slow and fast (``signoff sim`` of
``agree`` at 9bb48f0), and with the planted fault its f0 at fast reads 120.93 kHz against 103.85
kHz without it (``signoff sim`` of ``model`` at fast without mismatch, on 9bb48f0 and on a copy with
the fault's patch).

f0 after trim fell at 105 C and 1.08 V
--------------------------------------

With its code held from the trim at 27 C and 1.2 V, f0 fell by 1.61% on a slow die and by 1.37% on
a fast die at 105 C and 1.08 V, against at most 0.25% towards the three sign-off corners. A slow
part one code below the nominal die's then read 97.68 kHz, and the nominal fast die 97.95 kHz,
against the 98 kHz of the after-trim row. These figures came from the filter on transistors, driven
by the tuning loop's phases at that condition and code. The after-trim row is judged on the model at
the three sign-off corners, where f0 at a held code hardly moves, so no row saw it.

Cause: a filter unit carries the DC current from the output common mode (0.45 V) into its virtual
ground (0.25 V), so its switch's channel sits above the ground by the switch's share of 0.2 V. That
is about 35 mV at tt and 50 to 60 mV at 105 C and 1.08 V, where the switch is 28 to 34% of the unit.
The master's two units swing 0.2 V either side of their ground and carry no mean current, so their
switches conduct with the overdrive of the ground itself. As the overdrive falls, a filter switch
loses more conductance than the master's, and the loop balances at a duty cycle too low for the
filter.

We tried three changes to the master, judged first by the drift of the balance duty cycle times the
filter unit's conductance (schematic master, ``balance`` and ``track``), from 27 C and 1.2 V to
105 C and 1.08 V on the slow and fast dies. Before any change this estimate gave -0.81% and -0.82%:

- Units run on one side of the ground, like the filter's, with levels at 0.45 V +-0.2 V and 1.6
  units of bleeders to vss to hold the ground. The upper level at 0.67 V is beyond what the 1u/0.13u
  NMOS reference switches pass at ss and -40 C, and the master balanced 21% low there.
- The same with levels at 0.45 V +-0.1 V and 0.8 units of bleeders: +0.24% and +0.44% at 105 C and
  1.08 V, but -0.74% and +1.17% at the slow and fast corners.
- Both levels lifted, with the ground at their mean: -0.39% and -0.45% for 20 mV, -0.18% and -0.26%
  for 31 mV, +0.27% and +0.14% for 50 mV, which moved the sign-off corners by at most 0.38%.

Fix: the divider is ratioed 37.25u, 26.95u and 5.48u, which lifts both levels, and the master's
virtual ground with them, by about 50 mV (0.305 V at tt against 0.245 and 0.256 V in the filter's
two integrators). The whole circuit on transistors, schematic master, mid code, now moves f0 by
-0.54% (slow die) and -0.65% (fast die) from 27 C and 1.2 V to 105 C and 1.08 V, and by -0.13% and
+0.06% to the slow and fast corners. With the extracted master it moves -0.56% on both dies at
105 C and 1.08 V (102.56 to 101.99 kHz slow, 105.32 to 104.73 kHz fast). The estimate leaves out
the filter's op-amps and edges, and at 105 C and 1.08 V the whole circuit drifts about 0.8% lower
than it. The pair now conducts 1.5% less at every corner, so f0 at mid code sits 1.5% higher before
trim (103.77 kHz on the whole circuit at tt against 102.25 kHz, ``.ci/run`` at b9a686f and at
c5b2880), which the trim takes up.

The model did not show the fault either. A project row (``f0_after_trim_hot_low``) now runs the
after-trim row on the model at 105 C and 1.08 V with each corner's process and passives. Before the
fix its lowest sample read 98.24 kHz at slow, because the model's own loop locked 1.125% above the
extracted master at fast there (``agree``) and its filter read f0 over D 0.85% above the whole
circuit at slow there. After the fix the row reads 99.39 to 101.93 kHz over the three processes,
and the model's own loop locks within 0.87% of the extracted master at 105 C and 1.08 V
(``signoff sim`` of ``model`` and ``agree`` there). Its samples spread further after trim than the trim's steps at these
conditions, about 2.5% against 1.25% at the sign-off corners, so the drift there differs from
sample to sample by about 0.6% either way.
