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
outp, outn     out        differential output, common mode 0.45 V, 2 pF on each
clk            in         8 MHz, vss to vdd, 1 ns edges
ibias          in         10 uA into the pin
en             in         high runs the filter; low holds every block off and in reset
trim[3:0]      in         static binary trim code; code 8 is mid code
ready          out        high 150 clock periods after the synchronised en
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
Q = 3.924, the Q measured on transistors. It predicts f0 at each code from the delivered code table,
which holds f0 of the model at tt without mismatch at every code, and prints ``code = N`` for the
code whose f0 lies nearest 100 kHz. The table's steps run 0.33 to 1.42% of mid-code f0 in a
repeating pattern, so the step alone leaves up to 0.78% of error in f0 after trim (``make
trim-table`` at 3eab4ae, from ``make model-records`` at a9baa74). A part whose f0 at mid code lies
below 91.60 or above 110.50 kHz is beyond the trim. The procedure then prints a line starting
``trim:`` and exits with status 1 instead of giving a code, as it does for a file with a missing,
repeated or unknown name, a value that is not a number, or a condition out of its tolerance.

Results
-------

Unless a row names another run, every figure below comes from ``make test`` at commit 68f5ef4,
the last full run of the project's configuration. The source column says what was simulated: the
real-number model, the xschem netlists on transistors with the master as its extracted layout
(capacitance only), or the logic. Model rows over mismatch take 10 fixed-seed samples at each
corner; a range gives the least and greatest of them.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
     - limit
     - source
   * - f0 at mid code, before trim (kHz)
     - 100.5 to 103.6
     - 99.1 to 102.4
     - 102.0 to 104.8
     - 93 to 107
     - model, 10 samples a corner
   * - f0 after trim (kHz)
     - 99.93 to 100.70
     - 99.28 to 100.60
     - 99.48 to 100.70
     - 98 to 102 (stretch 99 to 101)
     - model, 10 samples a corner
   * - gain at 100 kHz after trim (dB)
     - -0.45 to -0.34
     - -0.46 to -0.35
     - -0.33 to -0.24
     - -1.5 to 1.5
     - model, 10 samples a corner
   * - THD at 0.5 Vppd out, 100 kHz (dB)
     - -125.4 to -103.0
     - -120.2 to -102.7
     - -108.0 to -98.0
     - -55 (stretch -70)
     - model, 10 samples a corner
   * - model's lock against the master's balance (%)
     - 1.85
     - 1.54
     - 2.81
     - 1
     - model against the extracted master
   * - gain of a 100 kHz tone, whole circuit (dB)
     - -0.386
     - -0.321
     - -0.426
     - -1.5 to 1.5
     - schematic with the extracted master
   * - f0 and Q of the same fit
     - 102.25 kHz, 3.951
     - 100.89 kHz, 3.920
     - 103.68 kHz, 4.040
     - Q 3.8 to 4.2
     - schematic with the extracted master
   * - Q at code 3, the trim's lowest code at fast
     -
     -
     - 4.044
     - 3.8 to 4.2
     - schematic with the extracted master
   * - locked D, codes 3 to 13
     - 0.491 to 0.549
     - 0.718 to 0.800
     - 0.331 to 0.370
     - 0.30 to 0.85
     - schematic with the extracted master
   * - loop settling from en (us)
     - 3.81
     - 3.44
     - 3.94
     - 20
     - schematic with the extracted master
   * - output noise, 10 kHz to 1 MHz (uV rms)
     - 140.3
     - 118.8
     - 168.0
     - 200
     - schematic with the extracted master, .noise
   * - supply current (mA)
     - 0.890
     -
     -
     - 1.1
     - schematic with the extracted master
   * - start-up, worst of en low and en tied high (us)
     - 5.01
     - 5.26
     - 4.64
     - 20 (4.01 at sf, 5.64 at fs)
     - schematic with the extracted master
   * - power-on reset, rising / falling trip, -40 to 105 C (V)
     - 0.749 to 0.782 / 0.665 to 0.719
     - 0.819 to 0.840 / 0.732 to 0.781
     - 0.673 to 0.727 / 0.606 to 0.657
     - rising 0.5 to 1.0, falling from 0.5
     - schematic
   * - worst op-amp phase margin (deg)
     - 58.6
     - 65.3
     - 49.0
     - 45
     - schematic with the extracted master
   * - disable: supply less largest MOS pair (mV)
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
     - 0, 123.6 / 0.127
     -
     -
     - 0, 0 / 0
     - logic, OpenROAD

Whole-circuit figures on transistors are those of one 20 us run at mid code from near lock, with
the filter at rest and a 100 kHz tone from 7 us, fitted to the biquad. Noise is a ``.noise``
estimate with each switched unit as R_u/D behind a closed switch, because ngspice has no periodic
noise analysis.

Unmet rows
----------

These rows are not met and stand in the project's pending list with their best figures:

- The model's own loop locks 1.54 to 2.81% below the extracted master's balance, against 1%. Its
  master integrator takes the op-amp bench's loop crossing, while the drawn master's loop crosses
  at 19.1 MHz. The model bench scales the master's branch to the measured balance, so the model's
  f0 follows the drawn master.
- Block parameters: the master pair over one filter unit (2.018 to 2.030 against 2 +-0.25%), the
  virtual-ground spread (11.2 to 26.3 mV against 5 mV), the unit ratio's spread (0.66% against
  0.5%) and the trim steps (0.26 to 1.46% against 0.8 to 1.2%).
- The disable overstress margin at fast (-60.62 mV against 0). The latch's q overshoots the supply
  at each reset while the loop runs.

Plots
-----

.. figure:: plots/model_response.png

   Frequency response of the model at mid code at the three corners, no mismatch
   (``make model-records``, doc/records/model_response.txt).

.. figure:: plots/model_duty_code.png

   Locked duty cycle of the model against the trim code at slow and fast
   (``make model-records``, doc/records/model_code.txt). The shaded band is 0.3 to 0.85.

.. figure:: plots/model_f0_trim.png

   f0 of the model over its mismatch samples at mid code and after trim, from the sign-off run of
   e2b379f (``make trim-plot``). The shaded band is the 2% of the after-trim row.

.. figure:: plots/sb_master_layout.png

   The drawn tuning master (``layout/sb_master.tcl``).
