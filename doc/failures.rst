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
