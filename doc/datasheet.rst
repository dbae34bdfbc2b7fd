sandbar-biquad datasheet
========================

sandbar-biquad is a 100 kHz band-pass filter macro with a Q of 4 for the IF of a narrowband sub-GHz
receiver, in IHP SG13G2 on 1.2 V sg13_lv devices. It is a fully differential Brackett-Sedra biquad
in switched-R-MOSFET-C form: every resistor is an rhigh resistor in series with an NMOS switch at an
op-amp virtual ground, and one switch duty cycle D scales every conductance to D/R. A master loop
sets D so that a switched-R branch draws the same charge per clock period as a switched cap_cmim
reference, so the centre frequency follows the 8 MHz clock and a capacitor ratio. A 4-bit binary
trim in the reference is set once at test from one phase measurement at 27 C and 1.2 V.

Ports
-----

=============  =========  ===================================================================
port           direction  description
=============  =========  ===================================================================
vdd, vss       supply     1.08 to 1.32 V
inp, inn       in         differential input from a 10 kOhm source, common mode 0.35 to 0.60 V
outp, outn     out        differential output, 0.5 Vppd at the centre, common mode 6/16 of vdd
                          (0.405 to 0.495 V), 2 pF on each
clk            in         8 MHz, vss to vdd, 1 ns edges
ibias          in         10 uA into the pin
en             in         high runs the filter; low holds every block off and in reset
trim[3:0]      in         static binary trim code; code 8 is mid code
ready          out        high 150 clock periods after the synchronised en; with en tied high
                          on a supply ramp of 100 us or less, only once the loop has locked
                          (Normal operation)
=============  =========  ===================================================================

Operating conditions
--------------------

===================  ==========================================================
condition            range
===================  ==========================================================
supply               1.08 to 1.32 V
temperature          -40 to 105 C
clock                8 MHz
trim measurement     phase of the output at 100 kHz, mid code, 27 C and 1.2 V
start-up             en low while vdd rises, or tied high on a ramp of 100 us or less
===================  ==========================================================

Normal operation
----------------

With en high, the logic turns the bias on at once, releases the loop after 8 clock periods and
raises ready at 150. The loop settles within about 4 us of en at every corner. At test, the phase
of the output against the input at 100 kHz is measured at mid code, 27 C and 1.2 V, and the
delivered procedure (``python3 -m sandbar.trim FILE``) returns the code (Trim procedure, below).

ready promises a locked tuning loop. The power-on reset holds the logic, and with it the loop, in
reset until the supply passes its rising trip, 0.673 to 0.840 V over the five corners at -40, 27 and
105 C, and asserts it again 59 to 87 mV lower. With en tied high, ready rises 150 clock periods
after the reset releases.

At code 13, the highest duty cycle that the trim uses, the loop settles within 6 us of en at the
supplies in the table below (``signoff sim signoff/sandbar.toml master --corner C --at vdd=V --at
code=13`` at commit d3e6cdf, one supply a run, with the 8 us tuning-loop bench of that commit). On
a ramp from 0 to the corner's supply in 100 us with en tied high (``slow_ramp``), ready rose at
0.98 V or above, at least 9 us after the supply had passed the level at which the loop locks,
longer than the loop takes to settle there. The row ``ready_supply`` holds ready above 0.96 V on
that ramp at every corner. The loop has therefore locked when ready rises on any ramp of 100 us or
less. On a slower ramp ready can rise with the supply as low as the rising trip, below the 0.96 V
at which the loop locks at the slow corner, so en must then be held low until the supply is within
its range.

======  ==============  ==================  ==================  =================
corner  loop locks (V)  reset releases      ready rises         after lock level
======  ==============  ==================  ==================  =================
tt      0.80            0.831 V, 69.3 us    1.059 V, 88.3 us    21.6 us
slow    0.96            0.889 V, 82.3 us    1.080 V, 101.3 us   12.4 us
fast    0.70            0.730 V, 55.3 us    0.980 V, 74.3 us    21.2 us
sf      0.90            0.794 V, 73.5 us    0.999 V, 92.5 us    9.2 us
fs      0.80            0.830 V, 76.8 us    1.034 V, 95.8 us    21.7 us
======  ==============  ==================  ==================  =================

The first column gives the lowest supply tried at which the loop settled within 1%, in 2.8 to
5.7 us. At tt, fast and fs that supply lies just above the rising trip. Below it the loop settled
too slowly for the bench at the slow corner (0.92 and 0.94 V), and ngspice found no operating point
at sf and 0.85 V. The ramp columns come from ``signoff sim signoff/sandbar.toml slow_ramp`` at
commit d3e6cdf, whose bias block and logic are those of this release. Its edges are read from
0.5 V of supply up, above the 0.45 V from which the kit's flops hold a state.

Disabled state
--------------

With en low, ``sb_hold`` holds each integrator's virtual grounds and outputs at vss, and a minimum
PMOS holds the latch's qb_s1 at vdd. The disable bench runs the whole circuit at fast from near
lock, holds en low for 10 us until every node has settled (0.02 mV of drift over the last 0.5 us)
and restarts it. Its best figure is -60.62 mV, so ``disable_clamp`` stays in the pending list. The
worst pair is the latch's q while it runs (1.381 V). With en low the worst is the kit buffer that
drives ready (1.369 V), and the worst that lasts 1 ns is in the latch (1.356 V). Three recorded
design attempts on the drawn master took its own worst pair from -162.75 to -6.93 mV (failure
notes, "Terminal pairs above the supply at fast").

Trim procedure
--------------

The tester measures the phase of the differential output against the differential input at
100 kHz, mid code, 27 C and 1.2 V, and writes it to a measurement file of one ``name = value`` a
line, each name once (lines starting ``#`` are comments):

============  ====  ======================================================================
name          unit  value
============  ====  ======================================================================
phase_deg     deg   phase of the output against the input, positive when the output leads,
                    as it does when 100 kHz lies below f0
frequency_hz  Hz    test frequency, 100000 within 1
temp_c        C     27 within 0.5
vdd_v         V     1.2 within 0.005
============  ====  ======================================================================

``python3 -m sandbar.trim FILE`` solves tan(phase) = Q (f0/f - f/f0) for f0 at mid code with
scipy's ``brentq``, with Q = 3.924, the Q measured on transistors. It predicts f0 at each code as
that f0 times f0(code)/f0(mid code) from the delivered code table, which holds f0 of the model at
tt without mismatch at every code, and prints ``code = N`` for the code whose f0 lies nearest
100 kHz. A phase of 12.5 deg reads f0 2.86% above 100 kHz at mid code and gives code 5.

The table's steps run 0.33 to 1.42% of mid-code f0 in a repeating pattern, so the step alone leaves
up to 0.78% of error in f0 after trim, at the high end of the range (``make trim-table`` at
3eab4ae, from ``make model-records`` at a9baa74). The after-trim rows of Results come from the
uniform 1.0% a code that the procedure took at 68f5ef4.

A part whose needed correction lies beyond either end of the table by more than half the end step
is beyond the trim. With the current table that is f0 at mid code below 91.60 or above 110.50 kHz.
The procedure then prints a line starting ``trim:`` and exits with status 1 instead of giving a
code, never with code 0 or 15. It does the same for a file with a missing, repeated or unknown
name, a value that is not a finite number, a condition out of its tolerance or a phase outside -90
to 90 deg.

The code table ``sandbar/trim_table.txt`` lists code and f0 in Hz, and the procedure reads it with
numpy. ``make trim-table`` writes it from the tt section of the record of ``make model-records``,
so that target runs first whenever the model or the reference changes. A test fails while the
table and the record disagree. A missing table, a line that is not two numbers, codes other than 0
to 15 in order, or an f0 that does not rise with the code fails. ``--table FILE`` takes another
table.

Results
-------

Unless a row names another run, every figure below comes from ``.ci/run`` on a clean clone of
commit b9a686f on the 8-core machine. The source
column says what was simulated: the real-number model, the xschem netlists on transistors with the
master as its extracted layout (capacitance only), or the logic. The transistor benches run ngspice
with ``method=gear reltol=1e-4 rshunt=1e12``, KLU on the long transients and the control logic
event-driven in Icarus. Model rows over mismatch take 10 fixed-seed samples at each corner, and a
range gives the least and greatest of them. A project row is a limit of our own beside the
specification's.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
     - limit
     - source
   * - f0 at mid code, before trim (kHz)
     - 102.4 to 104.9
     - 101.0 to 103.9
     - 104.7 to 106.6
     - 93 to 107
     - model, 10 samples a corner
   * - f0 after trim (kHz)
     - 99.34 to 100.66
     - 99.51 to 100.61
     - 99.81 to 101.11
     - 98 to 102 (stretch 99 to 101)
     - model, 10 samples a corner
   * - f0 after trim at 105 C and 1.08 V (kHz)
     - 99.46 to 101.67
     - 99.39 to 101.93
     - 99.74 to 101.70
     - 98 to 102 (project row)
     - model, 10 samples a corner, each corner's process and passives
   * - gain at 100 kHz after trim (dB)
     - -0.44 to -0.34
     - -0.46 to -0.36
     - -0.39 to -0.30
     - -1.5 to 1.5
     - model, 10 samples a corner
   * - THD at 0.5 Vppd out, 100 kHz (dB)
     - -105.9 to -101.8
     - -106.0 to -101.7
     - -103.2 to -92.5
     - -55 (stretch -70)
     - model, 10 samples a corner
   * - model's own lock against the extracted master's balance (%)
     - 0.419
     - 0.291
     - 0.001
     - 1
     - model against the extracted master
   * - gain of a 100 kHz tone, whole circuit (dB)
     - -0.611
     - -0.434
     - -0.855
     - -1.5 to 1.5 at tt, -3 to 3 at slow and fast
     - schematic with the extracted master
   * - f0 and Q of the same fit
     - 103.77 kHz, 3.951
     - 102.28 kHz, 3.920
     - 105.64 kHz, 4.039
     - Q 3.8 to 4.2 (project row)
     - schematic with the extracted master
   * - Q from a window ending 4 us earlier
     - 3.960
     - 3.922
     - 4.068
     - no row
     - schematic with the extracted master
   * - Q at code 3, the trim's lowest code at fast
     -
     -
     - 4.044
     - 3.8 to 4.2 (project row)
     - schematic with the extracted master
   * - locked D, code 3 / 8 / 13
     - 0.498 / 0.523 / 0.557
     - 0.728 / 0.764 / 0.810
     - 0.338 / 0.354 / 0.377
     - 0.30 to 0.85
     - schematic with the extracted master
   * - loop settling from en to within 1% (us)
     - 3.94
     - 3.44
     - 3.94
     - 20
     - schematic with the extracted master
   * - output noise, 10 kHz to 1 MHz (uV rms)
     - 140.4
     - 118.8
     - 168.0
     - 200
     - schematic with the extracted master, .noise
   * - supply current (mA)
     - 0.890
     -
     -
     - 1.1 at tt
     - schematic with the extracted master
   * - filter op-amp phase margin, differential / common mode (deg)
     - 66.7 / 80.2
     - 75.9 / 83.8
     - 56.8 / 75.1
     - 45
     - schematic with the extracted master
   * - master op-amp phase margin, differential / common mode (deg)
     - 64.8 / 58.6
     - 74.1 / 65.3
     - 55.8 / 49.0
     - 45
     - schematic with the extracted master
   * - start-up settling, worst of en low and en tied high (us)
     - 5.01
     - 5.26
     - 4.64
     - 20 (4.01 at sf, 5.64 at fs, en tied high)
     - schematic with the extracted master
   * - power-on reset, rising / falling trip, -40 to 105 C (V)
     - 0.749 to 0.782 / 0.665 to 0.719
     - 0.819 to 0.840 / 0.732 to 0.781
     - 0.673 to 0.727 / 0.606 to 0.657
     - rising 0.5 to 1.0, falling from 0.5 (project rows)
     - schematic
   * - power-on reset, hysteresis (mV)
     - 63 to 84
     - 59 to 87
     - 67 to 80
     - 30 (project row)
     - schematic
   * - power-on reset, pulse after 0.5 V on a 2 us ramp (us)
     - 2.55 to 3.09
     - 3.58 to 4.35
     - 1.98 to 2.39
     - 1.3 (project row)
     - schematic
   * - four-unit branch, lowest / highest ratio over 0.35 to 0.60 V
     - 3.9992 / 4.0002
     - 3.9986 / 3.9999
     - 4.0014 / 4.0027
     - 3.92 to 4.08 (project rows)
     - schematic
   * - latch, shortest phi-high from full overdrive (ns)
     - 13.09
     - 18.53
     - 11.61
     - 8 (project row)
     - schematic
   * - latch, duty cycle at vctrl = 0.02 V
     - 0.105
     - 0.148
     - 0.093
     - 0.05 (project row)
     - schematic
   * - width of phi at the loaded switches, rise / fall (ns)
     - 65.61, 0.31 / 0.27
     - 96.15, 0.42 / 0.38
     - 44.46, 0.23 / 0.23
     - no row
     - schematic with the extracted master
   * - disable, supply less the largest MOS terminal pair (mV)
     -
     -
     - -60.62
     - 0
     - schematic with the extracted master
   * - logic bench failures
     - 0
     -
     -
     - 0
     - logic, Verilator
   * - unknown outputs after reset
     - 0
     -
     -
     - 0
     - logic, Icarus
   * - routed flow: violations, setup / hold slack (ns)
     - 0, 123.7 / 0.126
     -
     -
     - 0, 0 / 0
     - logic, OpenROAD

Whole-circuit figures on transistors are those of one 20 us run at mid code from near lock, with
the filter at rest and a 100 kHz tone from 7 us, fitted to the biquad (Q and gain from a known
excitation, below). Noise is a ``.noise`` estimate with each switched unit as R_u/D behind a closed
switch, because ngspice has no periodic noise analysis. The power-on reset's trips at sf and fs lie
inside those of the three corners: 0.715 to 0.811 V rising and 0.634 to 0.750 V falling.

The run ended in SIGNOFF OPEN for the project's configuration: 43 of 49 items passed, and the six
that did not stand in the pending list (Unmet rows). The master's configuration ended SIGNOFF PASS
with DRC, LVS, its planted layout fault and the balance at 0.49706, 0.52244 and 0.55614 at tt,
codes 3, 8 and 13 (0.72840 to 0.81420 at slow, 0.33614 to 0.37614 at fast).

Every model row is met at every corner but the 1% stretch after trim, which one fast sample misses
at 101.11 kHz, and so are the logic's rows (0 failures in the Verilator
bench, 0 unknown outputs in the reset test, a routed flow with no violation and 123.7 ns of setup
and 0.126 ns of hold slack). The planted faults were caught: the latch's blanking capacitor
drawn at 2u x 2u by ``latch_blanking``, the filter unit's phi switch at half its length by
``f0_nominal`` (failure notes, "Model blind to a slip in the filter's unit"), and the synchroniser
cleared by the power-on reset alone by the reset test. The start-up bench with the logic's
power-on reset held inactive fails as it must (``make record-dead-por``,
``doc/records/startup_dead_por.txt``).

Q and gain from a known excitation
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The whole-circuit bench presets the loop near lock with the filter at rest and starts the 100 kHz
tone at 7 us, after the loop has locked at every corner (slow locks last, at 6.4 us). The bench
fits the band-pass biquad, with a small delay for the switched filter's excess phase, to means over
whole clock periods from the tone's start to the end of the 20 us run. The response from rest then
follows from f0, Q and the peak gain, and its decay pins Q. The Q of a window ending 4 us earlier
(``q_early``) is the bench's spread. It agrees within 0.3% at tt and 0.05% at slow, and within
0.8% at fast. The fit's delay is 3.8, 1.8 and 7.5 ns at tt, slow and fast, and a pure delay
describes the sampling least well where it is largest. With the master's earlier levels Q rose a
little as D fell, from 4.040 at fast, code 8 (D = 0.348) to 4.044 at code 3 (D = 0.331), and
q_early at fast, code 3 was 1.01% off (``make quality-trim`` at 8158487).

Block parameters
----------------

Four short benches give parameters that the real-number model takes: ``opamp`` (.op, .ac and a .dc
sweep inside the DC servo loop), ``comp`` (3 us of ramp and comparator), ``track`` (operating
points and a 1 kHz .ac) and ``cref`` (a 1 MHz .ac at every trim code). Each takes its bias current
from ``sb_bias`` and its common-mode references from the corner's own divider, so the op-amp's
reference is 6/16 of the supply (0.405 V at slow, 0.495 V at fast). ``track`` holds phi high and
sets the master's levels where they sit at lock, with current sources that make up the load of the
Cref halves and of D. The figures below are from the same run of 68f5ef4, with 10 mismatch samples
at tt, except the master pair, the virtual grounds, their spread and D, which come from ``signoff
sim`` of ``track`` at c22672c, where the master's levels changed. ``cref`` and ``track`` include the master, so they ran on its extracted layout.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
     - limit
   * - op-amp DC gain (dB)
     - 66.6
     - 71.8
     - 61.4
     - 60
   * - op-amp GBW in the integrator loop (MHz)
     - 29.2
     - 32.9
     - 26.7
     - 20
   * - op-amp offset, 3 sigma over 10 samples (mV)
     - 2.39
     -
     -
     - 5 at tt
   * - op-amp gain at +-0.25 V output against zero output (dB)
     - +0.02
     - +0.22
     - -0.07
     - no row
   * - comparator delay, worst over vctrl 0.10 to 0.35 V (ns)
     - 4.30
     - 4.92
     - 3.86
     - 5
   * - ramp slope (mV/ns)
     - 3.67
     - 3.09
     - 4.31
     - no row
   * - master pair over one filter unit
     - 1.9872
     - 1.9895
     - 1.9890
     - 1.995 to 2.005
   * - unit ratio, sigma/mean over 10 samples (%)
     - 0.66
     -
     -
     - 0.5 at tt
   * - switch share of the unit, incremental (%)
     - 17.6
     - 12.1
     - 29.3
     - 15 to 20 at tt
   * - virtual grounds A / B / master (V)
     - 0.245 / 0.256 / 0.306
     - 0.223 / 0.229 / 0.263
     - 0.265 / 0.281 / 0.350
     -
   * - virtual-ground spread (mV)
     - 60.9
     - 40.1
     - 85.1
     - 5
   * - D at code 8 from the charge balance
     - 0.504
     - 0.747
     - 0.334
     - no row
   * - Cref at mid code over C
     - 0.16010
     - 0.15858
     - 0.16197
     - no row
   * - Cref/C, sigma/mean over 10 samples (%)
     - 0.033
     -
     -
     - 0.5 at tt
   * - trim step, smallest / largest (% of mid-code Cref)
     - 0.33 / 1.42
     - 0.40 / 1.39
     - 0.26 / 1.46
     - 0.8 to 1.2
   * - trim range below / above mid code (%)
     - 8.78 / 8.45
     - 8.75 / 8.35
     - 8.82 / 8.57
     - at least 7 / 6

The unit ratio, the virtual-ground spread, the unit ratio's spread and the trim steps are not met
and stand in the pending list. The trim steps are monotonic at every corner. On the extracted
master each trim bit carries its switch and 2.4 to 7.2 fF of tab wiring beside its binary weight of
units, which widens the spread of the steps against the schematic (0.41 to 1.27% at tt). The master's
levels put its virtual ground about 50 mV above the filter's on purpose. A filter unit carries DC
current from the output common mode into its ground, so its switch's channel sits above that ground
by the switch's share of 0.2 V, about 35 mV at tt and 50 to 60 mV at 105 C and 1.08 V. The master's
pair carries no mean current, and at the higher ground its switches lose conductance with
temperature and supply as the filter's do. The bench's unit copies at the master's ground read the
pair 0.6% below two units, a ratio that the trim takes up and that moves 0.15% over the three
corners (failure notes, "f0 after trim fell at 105 C and 1.08 V"). At fast the comparator output no longer falls between ramps with vctrl at 0.02 V
(``low_level_trips`` is 0), so its input range does not reach 0 V there. No lock point needs that
level, since codes 3 to 13 lock between about 0.1 and 0.35 V at every corner.

Unmet rows
----------

These rows are not met and stand in the project's pending list with their best figures:

- Block parameters: the master pair over one filter unit (1.987 to 1.990 against 2 +-0.25%), the
  virtual-ground spread (40.1 to 85.1 mV against 5 mV, the master's ground lifted on purpose), the
  unit ratio's spread (0.64% against 0.5%) and the trim steps (0.26 to 1.45% against 0.8 to 1.2%).
- The disable overstress margin at fast (-60.62 mV against 0). The latch's q overshoots the supply
  at each reset while the loop runs.

Real-number model
-----------------

``model/sb_filter_model.sv`` is a real-number SystemVerilog model of the filter and its tuning
loop, built by Verilator (``make model``) and run from ``model/sb_model_run.sv`` at 250 steps a
clock period. Each integrator side has its capacitor's voltage as a state, and each op-amp its
output difference, which follows the input difference at its loop crossing and holds, at DC, the
input that its transfer curve (gain, square and cube terms) needs. Every branch conducts its own
measured on-conductance while phi conducts, less the time its edges take, with the slope and
curvature fitted to its far end over five levels. The input legs see the 5 kOhm source in both phases. The master is the same
integrator without series resistors, with its two units against the two reference halves, the
ramp, the comparator's delay and the latch's blanking, so that phi ends where the ramp crosses
vctrl.

The ``model`` bench builds the model's parameters at its corner and mismatch sample from the block
decks, run through the corner's header and netlist. Per sample, where mismatch moves the figures:

- ``benches/model/cref_bits.sp``, each half of Cref at code 0 and with each trim bit alone, whose
  sum gives every code;
- ``opamp``, the filter op-amp's gain, loop crossing, offset, output common mode and transfer
  curve;
- ``benches/model/units.sp``, every filter branch at two fixed duty cycles with its far end at
  the op-amps' output common mode, the unit and the four-unit branch at five far-end levels, and
  the capacitors and series resistor;
- ``benches/model/master_branch.sp``, the extracted master with phi held high: its pair's
  conductance from the integrator's ramp, and the integrator's unity-gain frequency and offset.

Once a corner, without mismatch: ``track`` (the levels and virtual grounds at lock), ``comp`` (the
ramp and the comparator's delay), ``latch`` (the blanking) and ``benches/model/master_timing.sp``
(p2's hold and delay, the reference transfer's time constant and the master's output common mode,
on the extracted master at a fixed duty cycle). The corner's samples share these under a lock in
``build/model/shared``. The same parameters are made again at 27 C and 1.2 V with the corner's
process and the sample's mismatch (the comparator's and latch's figures are kept from the corner).
The model gives the tester's phase at 100 kHz and mid code there, the delivered procedure
(``sandbar/trim.py``) turns it into a code, and the model at the corner gives f0 at mid code and
with that code (phase zero, by the secant method), the gain at 100 kHz and the THD at 0.5 Vppd out.

The model predicts the master and is never scaled to it. Each Cref half is a state: p1 charges it
to its level, and p2 lands it on its virtual ground from its delay after phi falls until its hold
after the next phi rises, so the half carries C_half (level - ground) of the ground at p2's
opening, which the R pair has by then moved by about 6 mV.

The trim procedure takes tan(phase) = Q (f0/f - f/f0) with the Q of the whole-circuit run on
transistors at tt, 3.924 (the fit of an earlier release; the fit from rest gives 3.951), and the
code table. ``agree`` runs the model's own loop against the extracted master's balance at mid
code: 0.365%, 0.234% and 0.155% apart at tt, slow and fast (``signoff sim`` of ``agree`` at 9bb48f0).

The model against the transistors at tt, mid code, no mismatch:

==========================  ======================================  ==============================
figure                      model (``make model-records`` at        transistors (``make f0-tt`` at
                            d833a57)                                975a179)
==========================  ======================================  ==============================
f0 (kHz)                    102.01                                  102.23
Q                           3.939                                   3.924
gain at 100 kHz (dB)        -0.521                                  -0.376
THD at 0.5 Vppd (dB)        -124.7                                  -102.74 (``make thd-tt`` at c4e37bc)
==========================  ======================================  ==============================

On transistors at tt, mid code and 0.5006 Vppd out, THD is -102.74 dB and almost all of it is H3
(H2 -134.1, H4 -138.5, H5 -142.1 dB, ``doc/records/thd_tt.txt``). The run lasts 70 us with the
tone from rest at 7 us, and the harmonics are fitted over the last 40 us together with the filter's
own decaying response, still 39 mV at the window's start, which a fit of the harmonics alone reads
as distortion (-41 dB over the same window).

The model's THD at tt comes from the branches' curvature and the op-amps' DC transfer curve alone.
The op-amp's distortion at 300 kHz, where its loop gain is about 27 dB lower than at DC, is not in
the model yet, so the model reads below the transistor record there.

``doc/records/model_response.txt``, ``model_code.txt`` and ``model_thd.txt`` hold the model's
frequency response at each corner, f0 and D at all 16 codes, and THD against the output swing.

Drawn master
------------

``sb_master`` is drawn by ``layout/sb_master.tcl``, a Magic script that places the kit's device
generators and wires them by hand. The build writes the GDS (``make all``), adds the EXTBlock and
nSD layers that Magic leaves off the resistors (``layout/resistor_layers.py``), and plots it
(Plots, below, from ``layout/plot_layout.py``).

- Reference and trim array: units of 2.235 um square with their top plates on the reference nets,
  one TopMetal1 sheet a block over a vss Metal5 bottom plate. The A and B blocks are mirrored about
  the trim band at the centre, the trim rows alternate the two halves bit by bit, and dummies on
  vss line three sides. Each half is 87 units, because the sheets' edges and wiring add about 40 fF
  a half in extraction.
- The reference and trim switches sit in a column at the array's tabs, and the phase generator is
  one compact group, so that no reference or timing node runs on a long spine.
- Every track and strap of the phase generator lies between vss shields, and each of its inner
  nodes carries the gates of an NMOS to vss and a PMOS to vdd, so that an edge on one net kicks no
  neighbour past a rail. The shields add about 37 fF to slow, so CP1 is 5.9 um square.
- In the row channels vss shields separate run, runb, phi, phib and vgm_n from their neighbours,
  and the inverted trim bits from the op-amp's tracks. The spines of phi, phib and the virtual
  grounds lie between vss spines of the block's full height, and run's spine lies between the vss
  and vdd spines.
- The two switched units lie side by side in the same orientation, and the op-amp's input pair and
  loads are interdigitated.
- The level decoupling (about 100 pF on each of lev_hi and lev_lo) is eight devices of five
  10u x 40u fingers, so the extracted master holds 189 MOS and its benches stay short.

The master has its own configuration of kind analog, ``signoff/sandbar_master.toml``, with DRC,
LVS against the schematic without its wire loads (``build/netlist/sb_master_lvs.spice``), the
``balance`` bench at codes 3, 8 and 13 and a planted layout fault (a trim row drawn one unit short,
which LVS catches). The project's configuration names the same layout for ``sb_master``, so every
bench that includes the master simulates its extracted netlist (capacitance only).

Step control
------------

No bench sets ``xtrtol``, so ngspice keeps the trtol of 1 that it sets whenever XSPICE devices are
present. The long transients (whole circuit, tuning loop, start-up, disable) hold no maximum step.
The short decks that read edges or fixed-duty charge (balance, units, supply, comp, latch, the
slow ramp) keep theirs. ``xtrtol=7`` let the step grow through the SR latch's regenerative edges,
where Newton diverged to hundreds of volts and runs stopped with "timestep too small" (failure
notes). Every transistor run of Results ran through, the whole circuit at slow included. The
whole-circuit, tuning-loop, start-up and disable transients use KLU.

Time points and minutes of the long benches before and after this step control, each run alone on
the machine unless the row says otherwise:

.. list-table::
   :header-rows: 1

   * - bench
     - before (xtrtol 7, held step)
     - after (trtol 1, no held step, KLU)
   * - whole at tt
     - 83,782 points, 14.8 CPU minutes (0.5 ns held, 20 us)
     - 121,867 points, 19.5 CPU minutes. 143,385 points and 32.8 minutes in ``make test`` with the
       tone from rest at 7 us
   * - master at tt, code 8
     - 47,210 points, 5.0 CPU minutes (0.25 ns held, 8 us)
     - 46,551 points, 5.7 CPU minutes over 8 us without KLU. 46,039 points and 6.6 minutes in
       ``make test`` over 7 us with KLU
   * - startup at tt, two transients
     - 41.7k points each, 14.2 CPU minutes in all (0.5 ns held, 12 us)
     - 61.0k each over 12 us. 50.1k each and 21.8 minutes in ``make test`` over 10.5 us
   * - noise at tt
     - a locked loop of 16,448 points, 4.5 minutes while a sign-off run held the other cores
     - no loop transient: D from the balance deck, 1.1 minutes in ``make test``
   * - clamp at fast
     - 40,114 points over 10 us, 8.3 minutes in the sign-off run of e2b379f
     - 63,324 points over 17 us, 11.8 minutes in ``make test``

The before figures come from runs at commit 0305bbd, the after figures in ``make test`` from its
run at 68f5ef4. On the whole circuit at tt we measured what else would shorten it without changing
its result. KLU took the tuning loop from 5.7 CPU minutes over 8 us to 4.3 over 7 us, about 13% a
microsecond. Without the held step the whole circuit ran through at every corner. Dropping the
extracted master's couplings under 0.1 fF (395 of its 746 capacitors) saved 2% of the whole
circuit's CPU time and moved f0 by 0.05%, so the extraction keeps them.

Plots
-----

.. figure:: plots/model_response.png

   Frequency response of the model at mid code at the three corners, no mismatch
   (``make model-records`` at a9baa74, doc/records/model_response.txt).

.. figure:: plots/model_duty_code.png

   Locked duty cycle of the model against the trim code at slow and fast
   (``make model-records`` at a9baa74, doc/records/model_code.txt). The shaded band is 0.3 to 0.85.

.. figure:: plots/model_f0_trim.png

   f0 of the model over its mismatch samples at mid code and after trim, drawn by
   ``make trim-plot`` from the values of ``make test`` at e2b379f (``.ci/run`` on a clean clone),
   an earlier run than that of Results. The shaded band is the 2% of the after-trim row.

.. figure:: plots/sb_master_layout.png

   The drawn tuning master (``make doc/plots/sb_master_layout.png`` at aa8050e, from
   ``layout/sb_master.tcl``).
