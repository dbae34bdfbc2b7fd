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
 ibias ─► sb_bias: mirrors, common-mode references, power-on reset with hysteresis
 en ─► sb_ctrl (logic): synchroniser, saturating counter, run, ready
```

| level | source | contents |
|---|---|---|
| `sandbar_biquad` | `spice/sandbar_biquad.spice` | top: bias, logic, loop, filter |
| `sb_filter` | `spice/sb_filter.spice` | two integrators with series resistors, their branches and bleeders |
| `sb_loop` | `spice/sb_loop.spice` | master, ramp, comparator, latch |
| `sb_ctrl` | `spice/sb_ctrl.spice` | the logic in the analog benches: kit cells at its ports, bridges, d_cosim |
| leaves | `xschem/*.sch` | `sb_opamp`, `sb_sru`, `sb_sru4`, `sb_hold`, `sb_master`, `sb_ramp`, `sb_comp`, `sb_dclatch`, `sb_bias` |
| logic | `rtl/sb_ctrl.sv` | run by Icarus inside ngspice, and mapped by Yosys to kit cells |

`sb_sru` is one unit (rhigh, a phi switch to the virtual ground and a phib switch to the op-amp's
dump node). `sb_sru4` is a four-unit branch with its four resistors in series, then four switches in
series on each phase, so that every switch sits at the virtual ground or the dump node. R_in, R_Q
and the four-unit bleeders use it. `sb_hold` holds an integrator's virtual grounds and outputs at
vss while run is low, with switches that stay off in normal operation.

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
| ready | out | high 150 clock periods after the synchronised en; with en tied high, on a supply ramp of 100 us or less, only once the loop has locked (datasheet) |

## Results

The figures below come from `make test` at commit 68f5ef4 in a fresh worktree on the 8-core machine
(`/usr/bin/time -v`), the last full run of the project's configuration. The master is its
extracted layout (capacitance only) and every other block its xschem netlist, in ngspice with
`method=gear reltol=1e-4 rshunt=1e12`, KLU on the long transients and the control logic
event-driven in Icarus. Model rows take 10 fixed-seed mismatch samples at each corner and give
their least and greatest. The noise figure is a `.noise` estimate with each switched unit taken as
R_u/D behind a closed switch, because ngspice has no periodic noise analysis.

| figure | tt | slow | fast | limit |
|---|---|---|---|---|
| f0 at mid code before trim, model (kHz) | 100.5 to 103.6 | 99.1 to 102.4 | 102.0 to 104.8 | 93 to 107 |
| f0 after trim, model (kHz) | 99.93 to 100.70 | 99.28 to 100.60 | 99.48 to 100.70 | 98 to 102 (stretch 99 to 101) |
| gain at 100 kHz after trim, model (dB) | -0.45 to -0.34 | -0.46 to -0.35 | -0.33 to -0.24 | -1.5 to 1.5 |
| THD at 0.5 Vppd out, model (dB) | -125.4 to -103.0 | -120.2 to -102.7 | -108.0 to -98.0 | -55 (stretch -70) |
| model's own lock below the master's balance (%) | 1.85 | 1.54 | 2.81 | 1 |
| tone gain at 100 kHz (dB) | -0.386 | -0.321 | -0.426 | -1.5 to 1.5 at tt, -3 to 3 at every corner |
| f0 from the same fit (kHz) | 102.25 | 100.89 | 103.68 | no row |
| Q from the same fit, and from a window ending 4 us earlier | 3.951, 3.962 | 3.920, 3.922 | 4.040, 4.073 | 3.8 to 4.2 (project row) |
| locked duty cycle, code 3 / 8 / 13 | 0.491 / 0.516 / 0.549 | 0.718 / 0.754 / 0.800 | 0.331 / 0.348 / 0.370 | 0.30 to 0.85 |
| loop settling from en to within 1% (us) | 3.81 | 3.44 | 3.94 | 20 |
| output noise, 10 kHz to 1 MHz (uV rms) | 140.3 | 118.8 | 168.0 | 200 |
| supply current (mA) | 0.890 | | | 1.1 at tt |
| filter op-amp phase margin, differential / common mode (deg) | 66.7 / 80.2 | 75.9 / 83.8 | 56.8 / 75.1 | 45 |
| master op-amp phase margin, differential / common mode (deg) | 64.8 / 58.6 | 74.1 / 65.3 | 55.8 / 49.0 | 45 |
| start-up settling, worst of en low and en tied high (us) | 5.01 | 5.26 | 4.64 | 20 |
| start-up settling at sf / fs, en tied high (us) | | | 4.01 / 5.64 | 20 |
| power-on reset, rising trip over -40, 27 and 105 C (V) | 0.749 to 0.782 | 0.819 to 0.840 | 0.673 to 0.727 | 0.5 to 1.0 (project row) |
| power-on reset, falling trip (V) | 0.665 to 0.719 | 0.732 to 0.781 | 0.606 to 0.657 | 0.5 (project row) |
| power-on reset, hysteresis (mV) | 63 to 84 | 59 to 87 | 67 to 80 | 30 (project row) |
| power-on reset, pulse after 0.5 V on a 2 us ramp (us) | 2.55 to 3.09 | 3.58 to 4.35 | 1.98 to 2.39 | 1.3 (project row) |
| four-unit branch, lowest / highest ratio over 0.35 to 0.60 V | 3.9992 / 4.0002 | 3.9986 / 3.9999 | 4.0014 / 4.0027 | 3.92 to 4.08 (project rows) |
| latch: shortest phi-high from full overdrive (ns) | 13.09 | 18.53 | 11.61 | 8 (project row) |
| latch: duty cycle at vctrl = 0.02 V | 0.105 | 0.148 | 0.093 | 0.05 (project row) |
| width of phi at the loaded switches, rise / fall (ns) | 64.65, 0.31 / 0.27 | 94.85, 0.42 / 0.39 | 43.64, 0.23 / 0.23 | no row |
| disable: supply less the largest MOS terminal pair (mV) | | | -60.62 | 0 |

The power-on reset's trips at sf and fs lie inside those of the three corners: 0.715 to 0.811 V
rising and 0.634 to 0.750 V falling. The run ended in SIGNOFF FAIL for one row: `ready_supply`,
new in that commit, gave no value at tt, fast and sf, because the logic's supply bridge then read
the supply as good only from three quarters of the corner's supply (0.90 V at tt), above the reset's
release, so the registers came up unknown. The bridge now reads it as good from 0.5 V, where the
kit's flops hold a state, and the ramp bench gives ready at the supplies in the datasheet. In the
same run the Q row also ran at fast, code 3, the lowest code that the trim gives a fast part (4.044,
and 4.085 from the earlier window; f0 98.74 kHz, gain -0.108 dB). That check is now `make
quality-trim`, out of CI (CI time, below). The master's configuration did not run after the
failure. Its last run, at aa8050e, gave SIGNOFF PASS with the balance at 0.48960, 0.51460 and
0.54783 at tt, codes 3, 8 and 13.

### Step control

No bench sets `xtrtol`, so ngspice keeps the trtol of 1 that it sets whenever XSPICE devices are
present. The long transients (whole circuit, tuning loop, start-up, disable) hold no maximum step.
The short decks that read edges or fixed-duty charge (balance, units, supply, comp, latch, the
slow ramp) keep theirs. `xtrtol=7` let the step grow through the SR latch's regenerative edges,
where Newton diverged to hundreds of volts and runs stopped with "timestep too small" (failure
notes). Every transistor run of the table ran through, the whole circuit at slow
included. The whole-circuit, tuning-loop, start-up and disable transients use KLU.

### Q and gain from a known excitation

The whole-circuit bench presets the loop near lock with the filter at rest and starts the 100 kHz
tone at 7 us, after the loop has locked at every corner (slow locks last, at 6.0 us). The bench fits
the band-pass biquad, with a small delay for the switched filter's excess phase, to means over
whole clock periods from the tone's start to the end of the 20 us run. The response from rest then
follows from f0, Q and the peak gain, and its decay pins Q. The Q of a window ending 4 us earlier
(`q_early`) is the bench's spread. It agrees within 0.3% at tt and 0.05% at slow, and within 0.8%
at fast. At fast, code 3, it is 1.01% off, just outside 1%. The fit's delay is 3.9, 1.6 and 7.5 ns
at tt, slow and fast, and a pure delay describes the sampling least well where it is largest. Q
rises a little as D falls, from 4.040 at fast, code 8 (D = 0.348) to 4.044 at code 3 (D = 0.331).

### Disabled state

With en low, `sb_hold` holds each integrator's virtual grounds and outputs at vss, and a minimum PMOS
holds the latch's qb_s1 at vdd. The disable bench runs the whole circuit at fast from near lock, holds
en low for 10 us until every node has settled (0.02 mV of drift over the last 0.5 us) and restarts
it. Its best figure is -60.62 mV, so `disable_clamp` stays in `signoff/pending`. The worst pair is
the latch's q while it runs (1.381 V). With en low the worst is the kit buffer that drives ready
(1.369 V), and the worst that lasts 1 ns is in the latch (1.356 V). Three recorded design attempts on
the drawn master took its own worst pair from -162.75 to -6.93 mV (failure notes, "Terminal pairs
above the supply at fast").

Every model row is met at every corner, and so are the logic's rows (0 failures in the Verilator
bench, 0 unknown outputs in the reset test, a routed flow with no violation and 123.6 ns of setup
and 0.127 ns of hold slack). The agreement of the model's own loop with the extracted master is not
met and stands in `signoff/pending`. The planted faults were caught: the latch's blanking capacitor
drawn at 2u x 2u by `latch_blanking`, the filter unit's phi switch at half its length by
`f0_nominal` (failure notes, "Model blind to a slip in the filter's unit"), and the synchroniser
cleared by the power-on reset alone by the reset test. The start-up bench with the logic's power-on
reset held inactive fails as it must (`doc/records/startup_dead_por.txt`).

## Block parameters

Four short benches give parameters that the real-number model takes: `opamp` (.op, .ac and a .dc
sweep inside the DC servo loop), `comp` (3 us of ramp and comparator), `track` (operating points
and a 1 kHz .ac) and `cref` (a 1 MHz .ac at every trim code). Each takes its bias current from
`sb_bias` and its common-mode references from the corner's own divider, so the op-amp's reference
is 6/16 of the supply (0.405 V at slow, 0.495 V at fast). `track` holds phi high and sets the
master's levels where they sit at lock, with current sources that make up the load of the Cref
halves and of D. The figures below are from the same run of 68f5ef4, with 10 mismatch samples at
tt. `cref` and `track` include the master, so they ran on its extracted layout.

| figure | tt | slow | fast | limit |
|---|---|---|---|---|
| op-amp DC gain (dB) | 66.6 | 71.8 | 61.4 | 60 |
| op-amp GBW in the integrator loop (MHz) | 29.2 | 32.9 | 26.7 | 20 |
| op-amp offset, 3 sigma over 10 samples (mV) | 2.39 | | | 5 at tt |
| op-amp gain at +-0.25 V output against zero output (dB) | +0.02 | +0.22 | -0.07 | no row |
| comparator delay, worst over vctrl 0.10 to 0.35 V (ns) | 4.30 | 4.92 | 3.86 | 5 |
| ramp slope (mV/ns) | 3.67 | 3.09 | 4.31 | no row |
| master pair over one filter unit | 2.0180 | 2.0189 | 2.0296 | 1.995 to 2.005 |
| unit ratio, sigma/mean over 10 samples (%) | 0.66 | | | 0.5 at tt |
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
transients beside the model's own lock (`benches/model/balance.sp`). `track` and `comp` run once
a corner without mismatch, which moves none of the figures that the model keeps from them, and the
corner's other samples take their outputs from `build/model/shared`. The master's branch
conductance is then scaled so that the model locks where the extracted master balances. The same
parameters are made again at 27 C and 1.2 V with the corner's process and the sample's mismatch
(the comparator's figures are kept from the corner). The model gives the tester's phase at 100 kHz
and mid code there, the delivered procedure (`sandbar/trim.py`) turns it into a code, and the
model at the corner gives f0 at mid code and with that code (phase zero, by the secant method),
the gain at 100 kHz and the THD at 0.5 Vppd out.

The trim procedure takes tan(phase) = Q (f0/f - f/f0) with the Q of the whole-circuit run on
transistors at tt, 3.924 (the fit of an earlier release; the fit from rest gives 3.951), and the
design's 1.0% of mid-code Cref a code. `agree` runs the model's own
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
output swing. The model's own loop, unscaled, locks 1.85% (tt), 1.54% (slow) and 2.81% (fast) below
the extracted master in `make test` at 68f5ef4, so the `duty_agreement` row stands in
`signoff/pending`: the model takes the op-amp bench's loop crossing (29.2 MHz at tt) for the master's integrator, which crosses at 19.1 MHz on the
drawn master (`stability`), and the track bench's schematic copies of the unit for the master's
branch.

On transistors at tt, mid code and 0.5006 Vppd out, THD is -102.74 dB and almost all of it is H3
(-102.74 dB; H2 -134.1, H4 -138.5, H5 -142.1 dB) (`make thd-tt` at c4e37bc,
`doc/records/thd_tt.txt`). The model gives -130.22 dB there without mismatch (`make model-records`
at a9baa74). The run lasts 70 us with the tone from rest at 7 us, and the harmonics are fitted over
the last 40 us together with the filter's own decaying response, still 39 mV at the window's start,
which a fit of the harmonics alone reads as distortion.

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
    make test    # measurement tests and signoff run on every configuration in signoff/, at once

`make bench BENCH=master CORNER=slow` runs one bench at one corner through `signoff sim`, and
`make f0` prints the centre frequency, Q and gain of the biquad fitted to the whole-circuit run at
tt. `make record-dead-por` repeats the start-up bench on a copy whose logic has no power-on reset
and writes `doc/records/startup_dead_por.txt`; that run must fail, and it does. `make crossings` runs each
block's shortest bench, the bias block, the tuning loop, the whole circuit at mid code, start-up and
the disable bench at four crossing corners (ss at 105 C and 1.08 V, ff at 105 C and 1.08 V, ss
against fast passives, ff against slow passives) and at sf and fs at both temperature ends, and
writes `doc/records/crossings.txt`, failures included.
`make quality-trim` runs the whole circuit at fast, code 3, the lowest code that the
trim gives a fast part, where the project's Q row judges it, and writes
`doc/records/quality_trim.txt`. `make model` builds the real-number model, `make model-params` writes `model/typical.params` from
the model bench at tt for the logic's bench, `make model-records` writes the model's sweeps to
`doc/records/model_*.txt` with their plots, `make f0-tt` records the centre frequency on
transistors at tt (`doc/records/f0_tt.txt`), `make thd-tt` records THD on transistors at tt
(`doc/records/thd_tt.txt`, about two hours on one core), and `make trim-plot` draws f0 over the mismatch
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
inside the 120-minute limit, and within 60 minutes on 8 cores. `make test` at commit 68f5ef4 took
68.6 minutes on 8 cores and 434 core-minutes (user and system time of the whole process tree,
`/usr/bin/time -v`) for the project's configuration and its faults, so `ci_budget` stands in
`signoff/pending`. The sign-off tool starts the runs in the order of the rows, so the whole circuit
started 22 minutes in, after the model bench's 30 samples and the tuning loop's 12 runs, and Q at
fast, code 3, started last, at 38 minutes. Since that run, Q at code 3 is `make quality-trim`, out
of CI, `track` and `comp` run once a corner in the model bench, and both configurations run at once.
`.ci/run` on a clean clone of 2bafcf6 then took 76.1 minutes and 502 core-minutes (SIGNOFF OPEN for
the project, SIGNOFF PASS for the master). The master's configuration beside the project's took
cores from the model bench, so the whole circuit started 28 minutes in, and the configurations
should run in turn again.

The table gives each bench's runs and the minutes of one run in that `make test`, from the times of
the files in its run folder, with up to eight runs at once.

| bench | runs | minutes a run |
|---|---|---|
| build (netlists, Icarus, Yosys, Verilator, the master's GDS) and pytest | 1 | 1.5 |
| whole | 3 (4 with Q at fast, code 3) | 32.8 at tt, 33.9 at slow, 30.8 at fast (27.2 at code 3) |
| master | 12 (three corners, codes 3, 8 and 13, and code 8 again for settling) | 6.1 to 6.9 |
| startup | 5: two transients a run at tt, slow and fast, one at sf and fs | 20.1 to 21.8; 11.2 and 9.8 |
| clamp (disable and restart, fast only) | 1 | 11.8 |
| supply | 1 | 6.9 |
| noise (D from the balance deck, then .noise) | 3 | 1.1 to 1.5 |
| model (10 samples at each corner, and the nominal run at fast) | 31 | 1 at tt, up to 5.3 at slow and fast, 106 in all |
| agree | 3 | 2.2 to 2.6 |
| bias (three temperatures a corner), slow_ramp | 15, 5 | under 0.1, up to 1.2 |
| latch, stability, branch, opamp, comp, track and cref | 3 to 13 each | 0.3 to 1.0 |
| logic, logic_reset, flow | 1 each | 0.2, under 0.1, 1.0 |
| planted faults: latch (3 corners), model (the nominal run at fast), logic | 5 | 2.9 for all three |
| master's configuration (DRC, LVS, extraction, balance at 9 points, layout fault) | 1 | about 2 on 8 cores, not run at 68f5ef4 |

Time points and minutes of the long benches before and after the step control of this release,
each run alone on the machine unless the row says otherwise:

| bench | before (xtrtol 7, held step) | after (trtol 1, no held step, KLU) |
|---|---|---|
| whole at tt | 83,782 points, 14.8 CPU minutes (0.5 ns held, 20 us) | 121,867 points, 19.5 CPU minutes; 143,385 points and 32.8 minutes in `make test` with the tone from rest at 7 us |
| master at tt, code 8 | 47,210 points, 5.0 CPU minutes (0.25 ns held, 8 us) | 46,551 points, 5.7 CPU minutes over 8 us without KLU; 46,039 points and 6.6 minutes in `make test` over 7 us with KLU |
| startup at tt, two transients | 41.7k points each, 14.2 CPU minutes in all (0.5 ns held, 12 us) | 61.0k each over 12 us; 50.1k each and 21.8 minutes in `make test` over 10.5 us |
| noise at tt | a locked loop of 16,448 points, 4.5 minutes while a sign-off run held the other cores | no loop transient: D from the balance deck, 1.1 minutes in `make test` |
| clamp at fast | 40,114 points over 10 us, 8.3 minutes in the sign-off run of e2b379f | 63,324 points over 17 us, 11.8 minutes in `make test` |

The before figures come from runs at commit 0305bbd. On the whole circuit at tt we measured what
else would shorten it without changing its result. KLU took the tuning loop from 5.7 CPU minutes
over 8 us to 4.3 over 7 us, about 13% a microsecond.
Without the held step the whole circuit ran through at every corner. Dropping the extracted
master's couplings under 0.1 fF (395 of its 746 capacitors) saved 2% of the whole circuit's CPU time
and moved f0 by 0.05%, so the extraction keeps them.

## Packages

The measurement code and the trim procedure use numpy and pytest from PyPI; the procedure needs
nothing from scipy. The plots of the model records and the datasheet use matplotlib, which only
`make model-records` and `make trim-plot` import, outside CI. The EDA tools (ngspice with d_cosim,
xschem, Yosys with read_slang, Icarus Verilog, Verilator 5, OpenROAD with the kit's stock flow in
`/opt/orfs/flow`) come with the machine; `.ci/run` installs Debian's packages of any that is
missing and stops if OpenROAD or the flow is not there. The logic's bench needs a Verilator recent
enough to take the kit's sequential UDP (5.046 here).
