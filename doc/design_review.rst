Design review
=============

Before design work, reviewers who had no part in the plan worked concrete cases through it by hand.
A second reading of the plan and the specification followed, again without simulation. The first
circuit was then reviewed from its netlists and runs. The tables
keep each failing case, its severity, the fix in the design and the run that covers it. Where no
run covers a case yet, the reason is given and the item stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - At slow the ramp ends each period above vctrl, so the comparator output is high at every
       clock edge; a short set pulse ends before the comparator recovers, reset wins and D falls to
       about 0.03. Worst at fast with 350 mV of overdrive.
     - blocks the product
     - The ramp is held discharged while phi is low and starts at set. Reset is blanked for about
       10 ns after set (13 ns at tt, 17.7 ns at slow, 11.4 ns at fast in the latch bench).
     - ``latch`` bench from full overdrive at every corner (rows ``latch_blanking``,
       ``latch_low_control``, ``latch_monotonic``); ``master`` at codes 3 and 13
   * - DR2
     - Every trim code moves D by the same share as f0; with the first plan a slow die on code 11
       and a fast die on code 4 locked outside 0.3 to 0.85.
     - misses a row
     - The unit switch carries 17% of the unit (13 kOhm of 78 kOhm at tt), which compresses the
       corner spread of D.
     - ``master`` row ``loop_duty`` at codes 3, 8 and 13 at every corner
   * - DR3
     - A slow integrator loses Cref charge, the R branch gains, and the filter integrators lose
       f0; the terms scale differently, so a fast die drifts about 1.6% after trim.
     - misses a row
     - The master integrator is ``sb_opamp`` itself. Each side sees one unit, so its
       capacitor is 4.4 pF per side, which makes G/C equal to the mean of the filter's. p2 starts
       at phi's falling edge.
     - model rows after trim and ``agree``: not built yet, listed
   * - DR4
     - Cref's charge saws the drive level, and Cref samples what R averages, so D drifts with
       temperature.
     - degrades margin
     - Each level is decoupled by about 100 pF of MOS capacitance.
     - ``master`` prints ``level_ripple_mv``; model rows not built yet
   * - DR5
     - With en tied high while vdd ramps, nothing resets the logic, and ready can rise before the
       loop runs.
     - degrades margin
     - A power-on reset in ``sb_bias``, gated with en, clears ``sb_ctrl`` and holds the latch;
       the counter saturates and ready rises at 150 periods.
     - ``startup`` with en low during the ramp and with en tied high; the Icarus reset test row is
       not built yet, listed
   * - DR6
     - A Q = 4 band-pass settles with a 12.7 us envelope, so a 20 us run with a poor preset reads
       start-up as gain.
     - false pass or fail
     - The whole-circuit run starts from preset states (logic running, loop near lock, filter at
       the tone's steady state), and the gain comes from a fit of the biquad itself from lock to
       the end of the run (R2 below).
     - ``whole`` rows ``tone_typical`` and ``tone``; ``tests/test_tone.py``
   * - DR7
     - 30 minutes on 8 cores is the whole CI limit of a 2-core machine.
     - blocks landing
     - CI is budgeted in core-minutes and the README lists each bench's time.
     - the README's CI table
   * - DR8
     - Budget arithmetic: edge skew, quantisation and noise at fast were understated.
     - degrades margin
     - The budgets were rebuilt with the corrected terms.
     - ``noise`` at every corner; model rows not built yet

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - case
     - failing case
     - severity
     - fix or state
     - covered by
   * - 1
     - Cref pushed into one input of the fully differential integrator lifts both virtual grounds
       by Q/(2 C_int), and R and Cref see different lifts.
     - misses a row
     - The master is built fully differential: Cref is two halves charged to levels 0.2 V above
       and below the virtual ground, and one unit per side runs from the same two levels, so
       neither branch injects common-mode charge and the master needs no bleeders.
     - ``master`` prints the virtual-ground common mode and its ripple (``ground_mean_v``,
       ``ground_ripple_mv``, ``ground_conducting_ripple_mv``). The 25 to 28 mV are spikes at the
       edges, explained in the design failure notes (Virtual-ground common-mode spikes)
   * - 2
     - With en low the op-amps are off and the units pull the outputs to vss; the integrating
       capacitors carry the virtual grounds below vss, and a PMOS input gate sees more than the
       supply.
     - overstress
     - Not built yet: virtual-ground clamps released by run, and a disable transient at 1.32 V.
     - listed
   * - 3
     - With the master's output common mode at 0.22 V, the other output has no headroom at slow
       and D clips below its expected value at code 13.
     - misses a row
     - The master's common-mode reference is 0.30 V (a quarter of vdd from ``sb_bias``).
     - ``master`` at code 13 at slow; the comparison with the expected D is not built yet, listed
   * - 4
     - No bench measures f0 on transistors, so a phi width difference between filter and master
       is invisible to every row.
     - misses a row
     - ``whole`` fits f0 from the biquad's response over the run (``make f0``). The phi width at
       the loaded switches is printed by ``whole`` (``phi_width_ns``, ``phi_rise_ns``,
       ``phi_fall_ns``): 64.14 ns with 0.21 ns and 0.19 ns edges at tt (signoff sim of commit 713096a). Filter and master hang on one
       phi net in these netlists, so the width is the same at both; the edge skew that wiring
       resistance adds needs the drawn top level.
     - ``whole`` prints ``f0_khz`` and phi's width

Review of the first circuit
---------------------------

The first circuit was read as netlists and waveforms, and its long runs were repeated with the
logic event-driven. A reader who had no part in the change then read the changed plan. Each
finding below was checked before the design took its fix.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - id
     - failing case
     - severity
     - fix or state
     - covered by
   * - R1
     - The synthesised logic as 600 transistors took 60% of every Newton step; the whole circuit
       took 27 minutes for 20 us at tt and the slow-corner loop runs stopped.
     - blocks landing
     - ``sb_ctrl`` runs event-driven in Icarus through d_cosim, between kit inverters on clk, en
       and por and kit buffers on bias_on, run and ready, with 100 ps bridges. The ``xtrtol=7`` that
       came with it made runs stop and is gone (R14).
     - every bench that runs the logic; the README's CI table
   * - R2
     - The gain fit of a tone plus a free damped term over 10 to 20 us moved by 0.4 dB with the
       window's start.
     - false pass or fail
     - The whole bench fits the biquad itself (f0, Q and peak gain, with the initial state
       linear) from lock to the end of the run, on means over whole clock periods, and prints the
       Q of a window ending 4 us earlier beside it. Its coarse grid steps f0 by 0.1%, since a 2%
       grid found a false minimum at the edge of Q on the extracted master's runs.
     - ``whole``; ``tests/test_tone.py`` on synthetic biquad responses at 98 and 102 kHz with
       8 MHz ripple
   * - R3
     - Q is 4.75 at tt, 19% above 4, and no row saw it.
     - degrades the product
     - The fix of R12, and a project row ``quality`` (Q within 5% of 4 at every corner).
     - ``whole`` prints ``q``; row ``quality``
   * - R4
     - A runner of the project's own repeated the sign-off tool's corner table.
     - own check beside the tool
     - Removed. ``make sim``, ``make bench`` and ``make f0`` call ``signoff sim``.
     - the Makefile
   * - R5
     - The master's netlist carries copies of ``sb_opamp`` and ``sb_sru``, and ngspice keeps the
       first ``.subckt`` of a name, so an extracted master could silently lose to a schematic copy.
     - false pass of the extracted rows
     - The drawn master's ``layout`` key names its extraction in the project's configuration, and
       ``signoff sim`` reports "Extracted netlists" for its runs. The master bench saves
       ``xa_tail``, a net that only the flat extracted master has (the schematic names it
       ``xa.tail``), and prints it as ``master_tail_v``, so a schematic copy that ran in its place
       stops the run.
     - ``master`` prints ``master_tail_v``
   * - R6
     - D at slow code 13 and at fast code 3 sat 6.6% and 8% inside the window.
     - degrades margin
     - Margins printed per corner. The unit ratio and Cref/C have rows over 10 mismatch samples
       at tt (``unit_tracking_spread``, ``cref_ratio_spread``).
     - ``master`` at codes 3, 8 and 13 at every corner; ``track`` and ``cref``
   * - R7
     - The stability bench finds the master's integrator by its instance line, which a flat
       extracted master does not have.
     - misses two rows once extracted
     - The bench flattens the schematic's op-amp instance with the extraction's net names and then
       breaks both netlists the same way, by net name: the integrator's outputs ``mo_p`` and
       ``vctrl``, its inner nets ``xa_*``, its sense net ``xa_cms`` and its inputs ``vgm_p`` and
       ``vgm_n``. On the first drawn master at tt it gave 62.8 and 63.0 deg (differential and common
       mode) before the layout key landed; the schematic gives 72.7 and 79.0 deg. In the sign-off
       run of commit a493fa4 the extracted master gave 65.6 and 61.1 deg at tt and 56.5 and 51.9
       deg at fast.
     - ``stability`` on the extracted master; ``tests/test_netlist.py``
   * - R8
     - A wrapper that turns an unknown input into 0 reads a tied-high en as 0 while the supply
       rises, which clears the registers whatever the power-on reset does.
     - false pass of ``startup``
     - Below a supply threshold the wrapper gives the logic unknown inputs, so its registers keep
       their unknown state. Above it, an input between the bridge's thresholds reads as the
       inactive level of por and clk and never as a reset. Only a real por pulse or a low en
       clears the registers, and ``startup`` fails when a logic output sits at the bridge's
       undefined level after the ramp.
     - ``startup`` with en tied high; the recorded run with the power-on reset held inactive
       (``make record-dead-por``)
   * - R9
     - The trim procedure assumes Q; on a part with Q = 4.75 a 5% error before trim leaves 1.4%.
     - false pass of the after-trim row
     - The procedure will assume the Q measured on transistors. Not built yet.
     - model rows, listed
   * - R10
     - The CI sum of the first plan was well over 180 core-minutes.
     - blocks landing
     - The plan's CI table; tolerances only in the deck that needs them. The sign-off run of
       commit a493fa4 took 204 core-minutes, about 230 in all, mostly the extracted master's
       benches at about twice the plan's minutes a run; listed as ``ci_budget``.
     - the README's CI table
   * - R11
     - A planted model fault in the drawn master moves no model figure, because its extracted
       layout does not change.
     - blocks a planted fault
     - The model fault will sit in a block that stays schematic. Not built yet. The layout's own
       planted fault (a trim row drawn one unit short) is caught by LVS.
     - listed with the model; fault ``short_trim_row`` in the master's configuration
   * - R12
     - R_Q and R_in were four whole units in series, with three switches at nodes that carry the
       signal; the branch conducted 1/4.37 to 1/4.89 of a unit over the input common mode, which
       raised Q and moved the gain by about 1 dB.
     - misses a row, degrades Q and THD
     - ``sb_sru4``: four unit rhigh in series, four unit phi switches in series at the virtual
       ground, one phib switch from the string's end to the dump node. R_in, R_Q and the
       four-unit bleeders use it.
     - ``branch`` rows ``branch_ratio_low`` and ``branch_ratio_high`` at every corner; ``whole``
       prints ``q``
   * - R13
     - The whole circuit at fast stops with "timestep too small" at a comparator trip under every
       option tried, and the start-up run with en tied high stops at tt, naming ibias.
     - blocks the tone row at fast
     - The named node is only the first node of the matrix. Held maximum steps lowered the odds of
       a stop and did not remove them. The cause was the ``xtrtol=7`` of R1, found later (R14).
     - ``whole`` and ``startup`` at every corner

Review of the built specification
---------------------------------

These findings came from the review of the built specification, which read the netlists, benches,
model and documents side by side and reran short benches on scratch copies. R18 to R24 and R27 concern the model, the trim, the logic's flow and
the drawn array. Each row below gives its state and the run that shows it, and what is not built
stays in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - id
     - failing case
     - severity
     - fix or state
     - covered by
   * - R14
     - The whole circuit at slow stopped with "timestep too small" at 1.26 us. ``xtrtol=7`` undid
       ngspice's trtol of 1 for XSPICE devices, so the step grew through the SR latch's edges and
       Newton diverged there.
     - blocks the tone row at slow
     - No bench sets xtrtol. The held maximum steps are gone, and the whole-circuit, tuning-loop,
       start-up and disable transients use KLU.
     - ``whole``, ``master``, ``startup``, ``noise`` and ``clamp`` at every corner in the sign-off
       ``make test`` at 68f5ef4; ``make crossings`` (``doc/records/crossings.txt``)
   * - R15
     - The power-on reset weighed an NMOS against a PMOS, so it released at 1.10 to 1.24 V at fs and
       never fell at fs, 27 C and 1.2 V.
     - blocks the product on an fs die
     - The detector is one PMOS on the divider's 5/16 tap against 1.3 MOhm of rhigh, so the trip
       follows the PMOS threshold alone. A half-width PMOS switched in after the trip gives 59 to
       87 mV of hysteresis. The rising trip spans 0.673 to 0.840 V and the falling trip 0.606 to
       0.781 V over the five corners at -40, 27 and 105 C.
     - rows ``reset_rising_trip``, ``reset_falling_trip``, ``reset_hysteresis`` and
       ``reset_pulse`` at five corners and both temperature ends; ``startup`` at five corners
   * - R16
     - With en low the virtual grounds reached -156 mV and drifted; the master's phase generator
       saw -161 mV at fast; runb and the latch's inner nodes dipped below vss.
     - misses the overstress rule
     - ``sb_hold`` holds the filter's virtual grounds and outputs at vss while run is low, and a minimum
       PMOS holds the latch's qb_s1 at vdd while run is low. Three recorded design attempts on the
       drawn master built slow's starved device under a short phi switch, put about 12 fF of gate
       on each node of the phase generator, shielded its tracks and ran run and runb between vss
       shields. The master's own worst pair is -6.9 mV at fast, and the latch limits the row.
     - ``clamp`` at fast (row ``disable_clamp``), run until the disabled circuit has settled
   * - R17
     - Q came only from the natural response that the preset happened to leave, so windows gave
       3.81 to 6.24 at tt.
     - false pass or fail of the Q row
     - The filter starts at rest and the tone at 7 us, after lock, and the biquad fit carries a
       delay for the switched filter's excess phase. The Q of a window ending 4 us earlier agrees
       within 0.3% at tt, 0.05% at slow and 0.8% at fast, and differs by 1.01% at fast, code 3
       (``make test`` at 68f5ef4). At fast the fit's delay is largest (7.5 ns), where a pure
       delay describes the sampling least well.
     - ``whole`` prints ``q``, ``q_early`` and ``delay_ns``; ``tests/test_tone.py``, with a run from
       the steady state whose Q a free initial state could not pin
   * - R18
     - The model's own loop locks 1.6 to 2.5% below the extracted master, mostly from p2's hold.
     - misses the agreement row
     - Each Cref half is a state of the model: p1 charges it to its level and p2 lands it on its
       virtual ground from 4.9 ns after phi falls until 12.5 ns after the next phi rises (tt), so
       it carries C_half (level - ground) of the ground at p2's opening. p2's hold and delay, the
       transfer's time constant and the master's output common mode come from the extracted master
       at a fixed duty cycle, once a corner at both sets of conditions. The pair's conductance, the
       master integrator's unity-gain frequency and its offset come from the extracted master with
       phi held high, every sample. The scaling is gone, and the model locks 0.365%, 0.234% and
       0.155% from the extracted master at tt, slow and fast (``signoff sim`` of ``agree`` at 9bb48f0).
     - ``agree`` (row ``duty_agreement``); failure note "Model's lock below the master's"
   * - R19
     - The model's THD leaves out the branches' curvature.
     - overstates THD
     - The units deck measures the unit's and the four-unit branch's conductance at five far-end
       levels over 0.15 V either side of the op-amps' output common mode, and the model carries
       the fitted slope and curvature. The model's THD at 0.5 Vppd now reads -103.3 dB at fast
       without mismatch and -98.9 to -103.8 dB over three fast samples (``signoff sim`` of
       ``model`` at 9bb48f0 and 470117a), and -101.6 to -108.5 dB over the tt samples in
       ``.ci/run`` at c5b2880. On transistors at tt ``make thd-tt`` at c4e37bc gives -102.74 dB,
       almost all H3, from harmonics fitted together with the filter's decaying response. The
       op-amp's distortion at frequency is not modelled yet (listed as ``opamp_distortion``), and
       the model reads -124.7 dB at tt without mismatch.
     - the THD rows; ``tests/test_model.py``; ``doc/records/thd_tt.txt`` and
       ``tests/test_harmonics.py``
   * - R20
     - The trim assumes a uniform 1% step and gives an end code for a part outside its range.
     - degrades the after-trim row
     - The procedure inverts the phase with scipy, takes the code whose f0 from the code table
       (``make trim-table``, the model at tt) lies nearest 100 kHz, and refuses a part more than
       half the end step beyond the table. The model rows after trim have not run with it yet.
     - ``tests/test_trim.py``; model rows after trim; listed as ``stretch_f0_after_trim``
   * - R21
     - The flow's slacks come from an own timing script, and one check of the logic bench cannot
       fail.
     - an own check beside the flow
     - The 5% derate, early and late, is in the flow's SDC, so the flow repairs under it, and the
       slacks come from the flow's final report: ``make flow`` at 97136c1 gives 0 violations,
       123.658 ns of setup and 0.126 ns of hold slack. The phi check gives way to one that times run
       and ready from bias_on at every model step, and a planted bug that sets run half a period early
       fails it alone.
     - ``flow``, ``logic``; ``tests/test_logic_bench.py``
   * - R22
     - CI took 343 core-minutes and 75.6 minutes on 8 cores.
     - blocks landing
     - The model's planted fault aims at one nominal run (``f0_nominal``), the noise bench takes D
       from the balance deck, the en-low start-up deck runs at the three main corners only, and the
       tuning loop runs 7 us. Per sample the model bench runs only what mismatch moves (Cref from
       its four bits, the op-amp, the filter's units and the extracted master's pair with phi held
       high), and once a corner under a lock what it does not (track, comp, latch, p2's timing).
       The per-sample balance runs are gone. The model bench took 7.5 minutes on 8 cores in
       ``.ci/run`` at c5b2880, but CI took 72.5 minutes and 400 core-minutes, set by the whole
       circuit. Listed as ``ci_budget``.
     - the README's CI table
   * - R23
     - f0 sits 2.2% high at tt and mid code.
     - degrades margin
     - Not built yet: the array is not redrawn (listed as ``trim_array_redraw``).
     - ``f0_before_trim``
   * - R24
     - Without the scaling of the master's branch, the model would miss the filter unit's planted
       slip.
     - blocks landing of R18
     - The model takes the master's pair from the extracted master, which the fault's schematic
       patch does not reach. With the fault, f0 at fast reads 120.93 kHz against 103.85 kHz
       without it, outside ``f0_nominal``'s 107 kHz (``signoff sim`` of ``model`` at fast on
       9bb48f0 and on a copy with the patch).
     - fault ``half_unit_switch`` on ``f0_nominal``
   * - R25
     - Step control and the skewed corners would take CI to about 110 minutes on 8 cores.
     - blocks landing
     - KLU shortened the tuning loop by about 13% a microsecond, and the runs need no held step.
       Dropping the extracted master's couplings under 0.1 fF saved 2% of the whole circuit's time
       and moved f0 by 0.05%, so they stay. ``make test`` at 68f5ef4 still took 68.6 minutes on
       8 cores, so Q at fast, code 3, left CI for ``make quality-trim`` and both configurations run
       at once. Listed as ``ci_budget``.
     - the README's CI table
   * - R26
     - A release row with its own limit passes a trip at 1.07 V, a ramp only up passes a trip
       without hysteresis, and on a slow ramp ready can rise before the loop can lock.
     - false pass
     - The bias bench ramps the supply down and back up over 1 ms each, and the rows read both
       trips. ready rises 150 clock periods after the release, which on a ramp of 100 us or less
       puts it above the supply at which the loop locks. The datasheet says so, and says that on a
       slower ramp en must stay low until the supply is within its range.
     - rows ``reset_rising_trip`` and ``reset_falling_trip`` (``bias``); row ``ready_supply``
       (``slow_ramp``, 100 us ramp with en tied high) at five corners
   * - R27
     - Shared switches and tabs make the trim steps 0.33 to 1.42%.
     - degrades margin
     - Not built yet: the array is not redrawn (listed as ``trim_array_redraw``). The trim now
       takes its code from the code table, so the uneven steps leave at most half the local step.
     - listed as ``trim_step_low`` and ``trim_step_high``
   * - R28
     - A met row could be parked as pending.
     - false pass
     - ``signoff/pending`` holds only rows that miss, each with its reason.
     - every sign-off run
   * - R29
     - At fast, Q read 3.975 at code 8 and 4.189 at code 4.
     - false pass of the Q row
     - With the fit of R17, code 4 gives 4.048 against 4.044 at code 8 (trial runs). The old fit's
       spread made the difference. Q is also judged at code 3 at fast, the lowest code that the trim
       gives there, where D is least: 4.044 in ``make test`` at 68f5ef4.
     - row ``quality`` at every corner; ``make quality-trim`` at fast, code 3, outside CI
   * - R30
     - With the code held from 27 C and 1.2 V, f0 fell 1.6% at 105 C and 1.08 V, to 97.7 kHz.
     - misses the after-trim row
     - The master's ground lifted 50 mV, to the filter switches' channel potential.
     - row ``f0_after_trim_hot_low``
