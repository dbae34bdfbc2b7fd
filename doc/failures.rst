Design failures
===============

Each failure below was met while the first circuit was brought up at the typical corner. Each
entry gives what was seen, its cause and the fix that is now in the design or the bench.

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

Counter clock kept the whole circuit slow
-----------------------------------------

The control logic is about 600 transistors, more than the rest of the macro together, and its
twelve flops were clocked at 8 MHz for ever. ngspice evaluates every device at every step, and the
logic's fast internal edges added steps, so a whole-circuit run took about three times as long as
the analog part alone.

Fix: the logic's clock passes through the kit's latch-based clock gate, which stops every flop once
ready is up and restarts when en falls. This also keeps 8 MHz logic activity away from the filter
while it runs. The gate does not reduce the device count, so the whole-circuit run stays long (see
the README's CI table).

Bench failures
--------------

- Long runs stopped with "timestep too small" at a clock edge, naming a node of the bias block (the
  bias pin, ``bias_off``, a mirror tail). Relaxing abstol or vntol, KLU and more Newton
  iterations moved the stop but did not cure it. The tuning-loop run that stopped at 2.5 us ran
  its whole 10 us with the sequencer replaced by sources, so the stop starts in the synthesised
  logic, whose nets carried no capacitance but the cells' own. Each logic net now carries a 2 fF
  estimated wire load, as the analog schematics do. That did not cure it: the tuning-loop runs at
  the slow corner still stop within 1.2 us, and the whole-circuit runs, whose sequencer is preset
  with its clock gated, stop near 9 to 10 us at the slow and fast corners. The cause is open. The power-on reset's delay device also went
  from 0.5u/80u to 0.5u/20u (with 3.8 pF in place of 2 pF to keep the release delay), because its
  node was held so weakly, and the benches keep ``rshunt=1e12`` (a 1 TOhm shunt on every node),
  far below any conductance of the circuit.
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
ideal op-amps, 4.25 with real ones). Each integrating capacitor has a 670 Ohm rppd resistor in
series, about 1/(wt C). Its drop follows the same pulsed current as the op-amp's error, so the
cancellation does not depend on D. It does not track wt, though: the product of rppd, C and the
loop crossover is about 1.35 times its tt value at slow and 0.74 times at fast, so Q ends 1% low at
slow and 3% high at fast, where D is smallest.

=======  =====  ========  =======
corner   D      Q before  Q after
=======  =====  ========  =======
tt       0.51   4.35      4.00
slow     0.772  4.22      3.96
fast     0.330  4.62      4.13
=======  =====  ========  =======

D at slow and fast keeps D / (R_u C) at its tt value. The filter op-amps' phase margin with the
lead resistors is 67.3, 76.6 and 57.3 degrees at tt, slow and fast (70.4, 80.4 and 59.8 before).
The output noise estimate at tt is 140.6 uV rms with both fixes.
