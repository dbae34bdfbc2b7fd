# sandbar-biquad

sandbar-biquad is a 100 kHz, Q = 4 band-pass biquad macro for the IF of a narrowband sub-GHz
receiver, in IHP SG13G2 on 1.2 V sg13_lv devices. It is a fully differential Brackett-Sedra biquad
in switched-R-MOSFET-C form. Every resistor is an rhigh resistor in series with an NMOS switch at an
op-amp virtual ground, and one switch duty cycle D sets every conductance to D/R. A master loop
sets D so that a switched-R branch draws the same charge per clock period as a switched cap_cmim
reference, so the centre frequency follows the 8 MHz clock and a capacitor ratio. A 4-bit binary
capacitor array in the reference is the production trim. No gate voltage is tuned or bootstrapped.

## Block diagram

```
 inp/inn ─► sb_filter: 2 x sb_opamp integrators, sb_sru and sb_sru4 branches, 10 pF cap_cmim ─► outp/outn (2 pF)
               ▲ phi, phib (one duty cycle for every switch)
 clk ─► sb_dclatch: set pulse, reset blanking, NAND SR latch, matched drivers ◄─ sb_comp ◄─ sb_ramp
               │ phi                                                          ▲ vctrl
               ▼                                                              │
        sb_master: two sb_sru units against two Cref halves + trim[3:0], sb_opamp integrator
 ibias ─► sb_bias: mirrors, common-mode references, power-on reset
 en ─► sb_ctrl (logic): synchroniser, saturating counter, run, ready
```

| level | source | contents |
|---|---|---|
| `sandbar_biquad` | `spice/sandbar_biquad.spice` | top: bias, logic, loop, filter |
| `sb_filter` | `spice/sb_filter.spice` | two integrators with series resistors, their branches and bleeders |
| `sb_loop` | `spice/sb_loop.spice` | master, ramp, comparator, latch |
| `sb_ctrl` | `spice/sb_ctrl.spice` | the logic in the analog benches: kit cells at its ports, bridges, d_cosim |
| leaves | `xschem/*.sch` | `sb_opamp`, `sb_sru`, `sb_sru4`, `sb_master`, `sb_ramp`, `sb_comp`, `sb_dclatch`, `sb_bias` |
| logic | `rtl/sb_ctrl.sv` | run by Icarus inside ngspice, and mapped by Yosys to kit cells |

`sb_sru` is one unit (rhigh, a phi switch to the virtual ground and a phib switch to the op-amp's
dump node). `sb_sru4` is a four-unit branch with its four resistors in series, then four switches in
series on each phase, so that every switch sits at the virtual ground or the dump node. R_in, R_Q
and the four-unit bleeders use it.

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V, -40 to 105 C |
| inp, inn | in | differential input from a 10 kOhm source, common mode 0.35 to 0.60 V |
| outp, outn | out | differential output, 0.5 Vppd at the centre, common mode 0.45 V, 2 pF each |
| clk | in | 8 MHz, vss to vdd |
| ibias | in | 10 uA into the pin |
| en | in | high runs; low holds every block off and in reset |
| trim[3:0] | in | static binary trim code, code 8 is mid code |
| ready | out | high 150 clock periods after the synchronised en |

## Results

The figures below come from the sign-off run of `.ci/run` on a clean clone of commit e2b379f. The
master is its extracted layout (capacitance only) and every other block its xschem netlist, in
ngspice with `method=gear reltol=1e-4 rshunt=1e12 xtrtol=7` and the control logic event-driven in
Icarus. Model rows take 10 fixed-seed mismatch samples at each corner and give their least and
greatest. The noise figure is a `.noise` estimate with each switched unit taken as R_u/D behind a
closed switch, because ngspice has no periodic noise analysis.

| figure | tt | slow | fast | limit |
|---|---|---|---|---|
| f0 at mid code before trim, model (kHz) | 100.99 to 103.32 | 99.79 to 102.11 | 102.29 to 104.71 | 93 to 107 |
| f0 after trim, model (kHz) | 99.72 to 100.99 | 99.78 to 101.09 | 99.38 to 100.61 | 98 to 102 (stretch 99 to 101) |
| gain at 100 kHz after trim, model (dB) | -0.43 to -0.30 | -0.43 to -0.32 | -0.36 to -0.24 | -1.5 to 1.5 |
| THD at 0.5 Vppd out, model (dB) | -120.3 to -107.8 | -119.5 to -108.5 | -116.4 to -98.3 | -55 (stretch -70) |
| model's own lock below the master's balance (%) | 1.76 | 1.55 | 2.44 | 1 |
| tone gain at 100 kHz (dB) | -0.376 | stopped | -0.357 | -1.5 to 1.5 at tt, -3 to 3 at every corner |
| f0 from the same fit (kHz) | 102.23 | stopped | 103.52 | no row |
| Q from the same fit | 3.92 | stopped | 3.98 | 3.8 to 4.2 (project row) |
| locked duty cycle, code 3 / 8 / 13 | 0.490 / 0.515 / 0.548 | 0.719 / 0.755 / 0.802 | 0.331 / 0.347 / 0.369 | 0.30 to 0.85 |
| duty cycle where the master balances, code 3 / 8 / 13 | 0.490 / 0.515 / 0.548 | 0.719 / 0.756 / 0.804 | 0.329 / 0.346 / 0.369 | 0.30 to 0.85 (master's configuration) |
| loop settling from en to within 1% (us) | 4.06 | 3.56 | 3.94 | 20 |
| output noise, 10 kHz to 1 MHz (uV rms) | 140.2 | 118.6 | 167.9 | 200 |
| supply current (mA) | 0.886 | | | 1.1 at tt |
| filter op-amp phase margin, differential / common mode (deg) | 66.7 / 80.2 | 75.9 / 83.8 | 56.8 / 75.1 | 45 |
| master op-amp phase margin, differential / common mode (deg) | 65.6 / 61.1 | 75.0 / 67.3 | 56.5 / 51.9 | 45 |
| start-up settling, en low / en tied high (us) | 4.51 / 5.01 | 6.31 / 6.81 | 4.01 / 4.51 | 20 |
| four-unit branch, lowest / highest ratio over 0.35 to 0.60 V | 3.9992 / 4.0002 | 3.9986 / 3.9999 | 4.0014 / 4.0027 | 3.92 to 4.08 (project rows) |
| latch: shortest phi-high from full overdrive (ns) | 13.09 | 18.53 | 11.61 | 8 (project row) |
| latch: duty cycle at vctrl = 0.02 V | 0.105 | 0.148 | 0.093 | 0.05 (project row) |
| width of phi at the loaded switches, rise / fall (ns) | 64.67, 0.33 / 0.28 | stopped | 43.59, 0.25 / 0.24 | no row |
| disable: supply less the largest MOS terminal pair (mV) | | | -161.0 | 0 |

The same run ended in SIGNOFF OPEN for the project and SIGNOFF PASS for the master's configuration,
which gave the balance figures. At slow, code 13, the extracted master balances at 0.804 and the
tuning loop locks at 0.802.

The whole-circuit run at slow stopped with "timestep too small" at 1.26 us, at a clock edge as phi
rises, so the tone and Q rows stand in `signoff/pending` with the tt and fast figures. In the run
of commit 01ccf40 the same deck at slow, with the earlier latch and master, ran its 20 us and gave
-0.327 dB, f0 = 101.00 kHz and Q = 3.98. The disable margin is out of reach for gates with fast
edges at the fast corner, as the failure notes show with three recorded attempts, and stays listed.

The four planted faults were caught in that run: the latch's blanking capacitor drawn at 2u x 2u
instead of 8u x 8u by the `latch_blanking` row, the filter unit's phi switch drawn at half its length
by `f0_before_trim` (the model reads up to 111 kHz at mid code, because the drawn master keeps its
own switches), the synchroniser cleared by the power-on reset alone by the reset test (4 unknown
outputs), and the master's trim row one unit short by LVS. The start-up bench with the logic's power-on reset held inactive fails as it must
(`doc/records/startup_dead_por.txt`).

The whole-circuit gain comes from a fit of the band-pass biquad itself (f0, Q and peak gain, with
the initial state linear) to means over whole clock periods, from the time the duty cycle stays
within 0.2% of its final value to the end of the 20 us run. On the tt run of the table the gain
moves with the window's start as follows:

| fit from (us) | gain (dB) | f0 (kHz) | Q | residual (mV rms) |
|---|---|---|---|---|
| 0.5 | -0.491 | 101.87 | 6.24 | 0.753 |
| 1.0 | -0.421 | 102.06 | 4.74 | 0.384 |
| 2.0 | -0.377 | 102.22 | 3.97 | 0.061 |
| 3.0 | -0.374 | 102.22 | 3.96 | 0.043 |
| 3.5 (the bench's start, D within 0.2%) | -0.376 | 102.23 | 3.92 | 0.031 |
| 4.0 | -0.375 | 102.23 | 3.94 | 0.025 |
| 6.0 | -0.372 | 102.24 | 3.90 | 0.011 |

A window that starts before the loop has settled reads the last of the settling as response,
which the residual shows. Q is pinned only by the filter's natural response, which decays in about
15 us, so the bench also prints the Q of a window ending 4 us earlier (`q_early`, 3.81 at tt) as
its spread.

Every model row is met at every corner, and so are the logic's rows (0 failures in the Verilator
bench, 0 unknown outputs in the reset test, a routed flow with no violation and 123.6 ns of setup
and 0.127 ns of hold slack). The agreement of the model's own loop with the extracted master is
not met and stands in `signoff/pending` with the stretch row of f0 after trim, which slow sample 1
misses at 101.09 kHz. The agreement figures are from `signoff sim` at the last commit, whose model
decks keep 1 TOhm shunts in their transients; the sign-off run of e2b379f gave 1.41% at slow and
2.35% at fast with the 1 GOhm of the track bench in every model deck. The tuning-loop,
whole-circuit, start-up, disable and noise benches run with a held maximum step, because the kit's
PSP has no voltage limiting and a comparator trip without a breakpoint stopped some runs with
"timestep too small". That lowers the odds of a stop and does not remove them, as the slow-corner
run above shows; `doc/failures.rst` has the cause and the evidence.

## Block parameters

Four short benches give parameters that the real-number model takes, each at its corner and
mismatch sample: `opamp` (.op, .ac and a .dc sweep inside the DC servo loop), `comp` (3 us of ramp
and comparator), `track` (operating points and a 1 kHz .ac) and `cref` (a 1 MHz .ac at every trim
code). `track` holds phi high and sets the master's levels where they sit at lock, with current
sources that make up the load of the Cref halves and of D. The figures below are from the same
sign-off run of commit e2b379f, with 10 mismatch samples at tt. `cref` and `track` include the
master, so they ran on its extracted layout.

| figure | tt | slow | fast | limit |
|---|---|---|---|---|
| op-amp DC gain (dB) | 66.4 | 72.1 | 60.7 | 60 |
| op-amp GBW in the integrator loop (MHz) | 26.7 | 31.5 | 23.8 | 20 |
| op-amp offset, 3 sigma over 10 samples (mV) | 3.24 | | | 5 at tt |
| op-amp gain at +-0.25 V output against zero output (dB) | +0.05 | +0.19 | -0.07 | no row |
| comparator delay, worst over vctrl 0.10 to 0.35 V (ns) | 4.44 | 4.90 | 4.09 | 5 |
| ramp slope (mV/ns) | 3.44 | 3.12 | 3.82 | no row |
| master pair over one filter unit | 2.0180 | 2.0189 | 2.0296 | 1.995 to 2.005 |
| unit ratio, sigma/mean over 10 samples (%) | 1.10 | | | 0.5 at tt |
| switch share of the unit, incremental (%) | 17.6 | 12.1 | 29.3 | 15 to 20 at tt |
| virtual grounds A / B / master (V) | 0.245 / 0.256 / 0.251 | 0.223 / 0.229 / 0.213 | 0.265 / 0.281 / 0.291 | |
| virtual-ground spread (mV) | 11.2 | 15.9 | 26.3 | 5 |
| D at code 8 from the charge balance | 0.497 | 0.737 | 0.328 | no row |
| Cref at mid code over C | 0.16010 | 0.15858 | 0.16197 | no row |
| Cref/C, sigma/mean over 10 samples (%) | 0.033 | | | 0.5 at tt |
| trim step, smallest / largest (% of mid-code Cref) | 0.33 / 1.42 | 0.40 / 1.39 | 0.26 / 1.46 | 0.8 to 1.2 |
| trim range below / above mid code (%) | 8.78 / 8.45 | 8.75 / 8.35 | 8.82 / 8.57 | at least 7 / 6 |

The unit ratio, the virtual-ground spread, the unit ratio's spread and the trim steps are not met
and stand in `signoff/pending`. The trim steps are monotonic at every corner. On the extracted
master each trim bit carries its switch and 2.4 to 7.2 fF of tab wiring beside its binary weight of
units, which widens the spread of the steps against the schematic (0.41 to 1.27% at tt). The master pair
conducts more than twice a filter unit because its units carry 0.2 V each way from their virtual
ground, while the filter's unit is taken at its operating point, and Ron is not linear over that
step. At fast the comparator output no longer falls between ramps with vctrl at 0.02 V
(`low_level_trips` is 0), so its input range does not reach 0 V there. No lock point needs that
level, since codes 3 to 13 lock between about 0.1 and 0.35 V at every corner.

## Model

`model/sb_filter_model.sv` is a real-number SystemVerilog model of the filter and its tuning loop,
built by Verilator (`make model`) and run from `model/sb_model_run.sv` at 250 steps a clock period.
Each integrator side has its capacitor's voltage as a state, and each op-amp its output difference,
which follows the input difference at its loop crossing and holds, at DC, the input that its
transfer curve (gain, square and cube terms) needs. Every branch conducts its own measured
on-conductance while phi conducts, less the time its edges take, with a linear dependence on its
far end. The input legs see the 5 kOhm source in both phases. The master is the same integrator
without series resistors, with its two units against the two reference halves, the ramp, the
comparator's delay and the latch's blanking, so that phi ends where the ramp crosses vctrl.

The `model` bench builds the model's parameters at its corner and mismatch sample from the block
decks, run through the corner's header and netlist: `track`, `cref` (every code), `opamp`, `comp`,
two fixed-duty transients of every filter branch with its capacitors and series resistor
(`benches/model/units.sp`), and the extracted master's balance at mid code from two fixed-duty
transients beside the model's own lock (`benches/model/balance.sp`). The master's branch
conductance is then scaled so that the model locks where the extracted master balances. The same
parameters are made again at 27 C and 1.2 V with the corner's process and the sample's mismatch
(the comparator's figures are kept from the corner). The model gives the tester's phase at 100 kHz
and mid code there, the delivered procedure (`sandbar/trim.py`) turns it into a code, and the
model at the corner gives f0 at mid code and with that code (phase zero, by the secant method),
the gain at 100 kHz and the THD at 0.5 Vppd out.

The trim procedure takes tan(phase) = Q (f0/f - f/f0) with the Q of the whole-circuit run on
transistors at tt, 3.924, and the design's 1.0% of mid-code Cref a code. `agree` runs the model's own
loop, unscaled, against the extracted master's balance at mid code.

The model against the transistors at tt, mid code, no mismatch:

| figure | model (`make model-records` at a9baa74) | transistors (`make f0-tt` at 975a179) |
|---|---|---|
| f0 (kHz) | 102.24 | 102.23 |
| Q | 3.961 | 3.924 |
| gain at 100 kHz (dB) | -0.509 | -0.376 |

The model's f0 follows the extracted master by construction of the scaling, so the table shows how
well the filter side agrees. `doc/records/model_response.txt`, `model_code.txt` and `model_thd.txt`
hold the model's frequency response at each corner, f0 and D at all 16 codes, and THD against the
output swing. The model's own loop, unscaled, locks 1.73% (tt), 1.55% (slow) and 2.44% (fast) below
the extracted master, so the `duty_agreement` row stands in `signoff/pending`: the model takes the
op-amp bench's 26.7 MHz loop crossing for the master's integrator, which crosses at 19.1 MHz on the
drawn master (`stability`), and the track bench's schematic copies of the unit for the master's
branch.

## Drawn master

`sb_master` is drawn by `layout/sb_master.tcl`, a Magic script that places the kit's device
generators and wires them by hand. The build writes the GDS (`make all`), adds the EXTBlock and nSD
layers that Magic leaves off the resistors (`layout/resistor_layers.py`), and plots it
(`doc/plots/sb_master_layout.png`, from `layout/plot_layout.py`).

- Reference and trim array: units of 2.235 um square with their top plates on the reference nets,
  one TopMetal1 sheet a block over a vss Metal5 bottom plate. The A and B blocks are mirrored about
  the trim band at the centre, the trim rows alternate the two halves bit by bit, and dummies on vss
  line three sides. Each half is 87 units, because the sheets' edges and wiring add about 40 fF a
  half in extraction.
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
- The level decoupling (about 100 pF on each of lev_hi and lev_lo) is eight devices of five 10u x
  40u fingers, so the extracted master holds 189 MOS and its benches stay short.

The master has its own configuration of kind analog, `signoff/sandbar_master.toml`, with DRC, LVS
against the schematic without its wire loads (`build/netlist/sb_master_lvs.spice`), the `balance`
bench at codes 3, 8 and 13 and a planted layout fault (a trim row drawn one unit short, which LVS
catches). The project's configuration names the same layout for `sb_master`, so every bench that
includes the master simulates its extracted netlist (capacitance only).

## Use

    make sim     # the whole circuit at typical: 20 us with a 100 kHz tone, prints its figures
    make test    # measurement tests, then signoff run on every configuration in signoff/

`make bench BENCH=master CORNER=slow` runs one bench at one corner through `signoff sim`, and
`make f0` prints the centre frequency, Q and gain of the biquad fitted to the whole-circuit run at
tt. `make record-dead-por` repeats the start-up bench on a copy whose logic has no power-on reset
and writes `doc/records/startup_dead_por.txt`; that run must fail, and it does. `make crossings` runs each
block's shortest bench, the bias block, the tuning loop, the whole circuit at mid code, start-up and
the disable bench at four crossing corners (ss at 105 C and 1.08 V, ff at 105 C and 1.08 V, ss
against fast passives, ff against slow passives) and at sf and fs at both temperature ends, and
writes `doc/records/crossings.txt`, failures included.
`make model` builds the real-number model, `make model-params` writes `model/typical.params` from
the model bench at tt for the logic's bench, `make model-records` writes the model's sweeps to
`doc/records/model_*.txt` with their plots, `make f0-tt` records the centre frequency on
transistors at tt (`doc/records/f0_tt.txt`), and `make trim-plot` draws f0 over the mismatch
samples from a sign-off run's values table.
`make flow` takes sb_ctrl through the kit's OpenROAD flow to a routed layout in `build/flow`
and prints its routing violations and its worst setup and hold slack over the slow and fast
corners, each timed alone with a 5% derate. The sign-off bench `flow` runs the same script.
`make logic-bench` runs sb_ctrl, with the kit's clock gate cell, around the real-number model in
Verilator on the typical parameters and prints the number of failed checks. It checks the
synchroniser, run 8 and ready 150 periods after bias_on, the clear by en and by a power-on reset
pulse in the middle of a count, the restart from zero, phi held low while run is low, and the loop's
lock within 1% by 20 us after en. The sign-off bench `logic` runs the same script.

## Sign-off

The project needs `signoff`, the team's sign-off tool. `make test` runs `signoff run` on
`signoff/sandbar.toml` and `signoff/sandbar_master.toml`, which include the specification's locked
limits. Only a last line of
`SIGNOFF PASS` is signed off. The design is open: every row that is not met yet, and every part,
cell and planted fault that is not built yet, stands in `signoff/pending` with its reason.

## CI time

CI must stay within 180 core-minutes with faults and build, so that a 2-core machine finishes
inside the 120-minute limit. The sign-off run of commit e2b379f took 75.6 minutes on 8 cores and
343 core-minutes (user and system time of the whole process tree, `/usr/bin/time -v`), both
configurations with their faults, so `ci_budget` stands in `signoff/pending`. The table gives each
bench's runs; the minutes of the transistor benches are those of the sign-off run of a493fa4,
whose circuits and benches are the same, and the minutes of the new benches are the span of each
run's folder in the run of e2b379f, with up to eight runs at once.

| bench | runs | minutes a run |
|---|---|---|
| build (netlists, Icarus, Yosys, Verilator, the master's GDS) and pytest | 1 | under 2 |
| whole | 3 | 19.1 at tt, 19.8 at fast (slow stopped at 1.6) |
| master | 12 (three corners, codes 3, 8 and 13, and code 8 again for settling) | 5.8 to 6.4 |
| startup (two transients a run) | 3 | 16.8 to 17.8 |
| noise (short locked run, then .noise) | 3 | 3.9 to 4.0 |
| clamp (disable and restart, fast only) | 1 | 8.3 |
| supply | 1 | 3.4 |
| latch, stability, branch, opamp, comp, track and cref | 3 to 13 each | 0.1 to 1.7 |
| model (10 samples at each corner) | 30 | 1.2 to 3.2, 66 in all |
| agree | 3 | 1.8 to 2.0 |
| logic, logic_reset, flow | 1 each | 0.2, under 0.1, 1.1 |
| planted faults: model (30 samples), latch (3 corners), logic | 34 | 71 for the model fault in all |
| master's configuration (DRC, LVS, extraction, balance at 9 points, layout fault) | 1 | about 2 on 8 cores |

The model bench costs about 1.2 minutes a sample at tt and 2 to 3 at slow and fast, against the
plan's half minute: each sample runs the block decks twice (at the corner and at the trim
conditions), and the extracted master's balance at each, which takes about 27 s a run. Its planted
fault repeats all 30 samples. The transistor benches of the extracted master take about twice the
plan's minutes, as before.

## Packages

The measurement code and the trim procedure use numpy and pytest from PyPI; the procedure needs
nothing from scipy. The plots of the model records and the datasheet use matplotlib, which only
`make model-records` and `make trim-plot` import, outside CI. The EDA tools (ngspice with d_cosim,
xschem, Yosys with read_slang, Icarus Verilog, Verilator 5, OpenROAD with the kit's stock flow in
`/opt/orfs/flow`) come with the machine; `.ci/run` installs Debian's packages of any that is
missing and stops if OpenROAD or the flow is not there. The logic's bench needs a Verilator recent
enough to take the kit's sequential UDP (5.046 here).
