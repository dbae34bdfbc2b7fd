# sandbar-biquad

sandbar-biquad is a 100 kHz, Q = 4 band-pass biquad macro for the IF of a narrowband sub-GHz
receiver, in IHP SG13G2 on 1.2 V sg13_lv devices. It is a fully differential Brackett-Sedra biquad
in switched-R-MOSFET-C form. Every resistor is an rhigh resistor in series with an NMOS switch at an
op-amp virtual ground, and one switch duty cycle D sets every conductance to D/R. A master loop
sets D so that a switched-R branch draws the same charge per clock period as a switched cap_cmim
reference, so the centre frequency follows the 8 MHz clock and a capacitor ratio. A 4-bit binary
capacitor array in the reference is the production trim. No gate voltage is tuned or bootstrapped.
The datasheet gives the ports, the operating conditions and normal operation.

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

## Results

The figures below come from `.ci/run` on a clean clone of commit b9a686f on the 8-core machine.
Model rows take 10 fixed-seed mismatch samples at each corner and give their least and greatest.
The other rows run the xschem netlists on transistors, with the master as its extracted layout
(capacitance only), in ngspice with the control logic event-driven in Icarus.

| figure | tt | slow | fast | limit |
|---|---|---|---|---|
| f0 at mid code before trim, model (kHz) | 102.4 to 104.9 | 101.0 to 103.9 | 104.7 to 106.6 | 93 to 107 |
| f0 after trim, model (kHz) | 99.34 to 100.66 | 99.51 to 100.61 | 99.81 to 101.11 | 98 to 102 (stretch 99 to 101) |
| f0 after trim at 105 C and 1.08 V, model (kHz) | 99.46 to 101.67 | 99.39 to 101.93 | 99.74 to 101.70 | 98 to 102 (project row) |
| gain at 100 kHz after trim, model (dB) | -0.44 to -0.34 | -0.46 to -0.36 | -0.39 to -0.30 | -1.5 to 1.5 |
| THD at 0.5 Vppd out, model (dB) | -105.9 to -101.8 | -106.0 to -101.7 | -103.2 to -92.5 | -55 (stretch -70) |
| model's own lock against the extracted master's balance (%) | 0.419 | 0.291 | 0.001 | 1 |
| tone gain at 100 kHz, whole circuit (dB) | -0.611 | -0.434 | -0.855 | -1.5 to 1.5 at tt, -3 to 3 at slow and fast |
| f0 and Q from the same fit | 103.77 kHz, 3.951 | 102.28 kHz, 3.920 | 105.64 kHz, 4.039 | Q 3.8 to 4.2 (project row) |
| loop settling from en to within 1% (us) | 3.94 | 3.44 | 3.94 | 20 |
| output noise, 10 kHz to 1 MHz (uV rms) | 140.4 | 118.8 | 168.0 | 200 |
| supply current (mA) | 0.890 | | | 1.1 at tt |
| worst op-amp phase margin (deg) | 58.6 | 65.3 | 49.0 | 45 |
| start-up settling, worst of en low and en tied high (us) | 5.01 | 5.26 | 4.64 | 20 |

In that run every row of the specification and every project row was met or stood in
`signoff/pending` (spec OPEN, 43 of 49 items passed), the three planted faults were caught, and the
master's configuration ended SIGNOFF PASS. Five block parameters and the disable margin at fast are
not met and stand in `signoff/pending`. The stretch row of 1% after trim is missed by one fast
sample (101.11 kHz). The datasheet gives every row with its source, the run's notes and the unmet
rows (Results, Block parameters, Unmet rows).

## Checking it

    make quick   # the tests and seven short block benches at tt: about 8 minutes, not a sign-off
    make test    # the full sign-off: about 75 minutes on 8 cores

`make quick` builds, runs pytest, then `signoff sim` on the opamp, comp, cref, track, branch, latch
and bias benches at tt without mismatch samples, one after another. It shows that the tools and
the kit work here and prints each bench's rows. The pending rows of track and cref print as
missed. It stops at a bench that does not run through. Its time is estimated from the minutes of
the build and of one run of each bench in `make test` at 68f5ef4 (CI time), with pytest alone at
54 s on one core.

`make test` runs pytest, then `signoff run` on each configuration in `signoff/` in turn (Sign-off).
`.ci/run` on a clean clone of 2bafcf6 took 76.1 minutes on 8 cores.

## Set-up

The project runs on a Linux machine with the kit and the tools below. `.ci/run` is the reference.
It installs Debian's package of any missing tool that Debian serves, and stops where `signoff`,
OpenROAD, the flow or KLayout's Python module is missing. It installs numpy, scipy and pytest with
pip, and sets PDK_ROOT to `/opt/pdk` and HOME to a new folder where they are unset.

| what | where it comes from | needed by |
|---|---|---|
| IHP SG13G2 kit | `$PDK_ROOT/ihp-sg13g2`, with `PDK_ROOT` at `/opt/pdk` unless set | every target but `clean`, `trim-table` and `trim-plot` |
| `signoff`, the team's sign-off tool | installed on the machine (`signoff help` is its manual), from no package registry | `make quick`, `make test`, `make sim`, `make bench` and the records |
| ngspice with d_cosim, xschem, Yosys with read_slang, Icarus Verilog, Verilator 5, Magic, KLayout, make | on the machine. `.ci/run` installs Debian's package of any that is missing | the build and every bench |
| OpenROAD, and the kit's stock OpenROAD flow in `/opt/orfs/flow` | on the machine, from no Debian package. `.ci/run` stops without them | `make flow` and the sign-off bench `flow` |
| KLayout's Python module | `$PYTHON_EXE`, `/opt/eda/bin/python3` unless set, must import `klayout` | the master's GDS and its plot |
| numpy, scipy, pytest | PyPI | the measurements, the trim procedure and the tests |
| matplotlib | PyPI | `make model-records` and `make trim-plot` only |

On a fresh clone:

    python3 -m pip install numpy scipy pytest
    export PDK_ROOT=/opt/pdk        # the folder that holds ihp-sg13g2
    make quick

make stops before any recipe when `$PDK_ROOT/ihp-sg13g2` is not there, and names the path it
tried. It sets `PDK=ihp-sg13g2` for every tool over the environment's PDK, and stops if PDK is
given to it as anything else. xschem needs a `.xschem` folder in HOME, which the build makes, and
`.ci/run` makes a HOME where none is set.

## Use

| command | what it does |
|---|---|
| `make sim` | the whole circuit at typical: 20 us with a 100 kHz tone, prints its figures |
| `make bench BENCH=master CORNER=slow` | one bench at one corner through `signoff sim` |
| `make f0` | centre frequency, Q and gain of the biquad fitted to the whole-circuit run at tt |
| `make f0-tt` | records the centre frequency on transistors at tt (`doc/records/f0_tt.txt`) |
| `make thd-tt` | records THD on transistors at tt and 0.5 Vppd out, harmonics fitted with the filter's decaying response (`doc/records/thd_tt.txt`, about two hours on one core) |
| `make model` | builds the real-number model |
| `make model-params` | writes `model/typical.params` from the model bench at tt, for the logic's bench |
| `make model-records` | writes the model's sweeps to `doc/records/model_*.txt` with their plots |
| `make trim-table` | writes the trim procedure's code table from the model's records |
| `make trim-plot` | draws f0 over the mismatch samples from a sign-off run's values table |
| `make quality-trim` | the whole circuit at fast, code 3, the lowest code that the trim gives a fast part, where the project's Q row judges it (`doc/records/quality_trim.txt`) |
| `make crossings` | each block's shortest bench, the bias block, the tuning loop, the whole circuit at mid code, start-up and the disable bench at four crossing corners and at sf and fs at both temperature ends, failures included (`doc/records/crossings.txt`) |
| `make record-dead-por` | the start-up bench on a copy whose logic has no power-on reset (`doc/records/startup_dead_por.txt`). That run must fail, and it does |
| `make flow` | sb_ctrl through the kit's OpenROAD flow to a routed layout in `build/flow` |
| `make logic-bench` | sb_ctrl, with the kit's clock gate cell, around the real-number model in Verilator |
| `make clean` | removes `build` |

The four crossing corners are ss at 105 C and 1.08 V, ff at 105 C and 1.08 V, ss against fast
passives and ff against slow passives.

`make flow` prints the routing violations and the worst setup and hold slack over the slow and
fast corners. The 5% derate, early and late, is in the flow's own SDC, so the flow repairs under
it, and the slacks are those of the flow's final report. The flow stops if a register has no
clock. The sign-off bench `flow` runs the same script.

`make logic-bench` runs on the typical parameters and prints the number of failed checks. It checks
the synchroniser, run 8 and ready 150 periods after bias_on (at clock edges, and at every model
step so that an output that moves between edges is caught), the clear by en and by a power-on
reset pulse in the middle of a count, the restart from zero, and the loop's lock within 1% by
20 us after en. A test applies `tests/logic/run_on_falling_edge.patch` to a copy, which sets run
half a period early, and the bench must fail there. The sign-off bench `logic` runs the same
script.

At test we measure the phase of the output against the input at 100 kHz, mid code, 27 C and
1.2 V, write it to a measurement file and run `python3 -m sandbar.trim FILE`, which prints
`code = N`. The datasheet gives the file's format, the code table and the parts the procedure
refuses (Trim procedure).

The datasheet also holds the design notes, each under its own title: Disabled state, Block
parameters, Real-number model (with the model against the transistors at tt), Drawn master, Step
control, and Q and gain from a known excitation.

## Sign-off

The project needs `signoff`, the team's sign-off tool. `make test` runs `signoff run` on
`signoff/sandbar.toml`, then on `signoff/sandbar_master.toml`, which include the specification's
locked limits. Only a last line of `SIGNOFF PASS` is signed off. The design is open: every row that
is not met yet, and every part, cell and planted fault that is not built yet, stands in
`signoff/pending` with its reason. A run whose every failure stands there ends in SIGNOFF OPEN,
which is not a sign-off either. `signoff sim`, which `make sim`, `make bench` and `make quick` call,
prints a bench's rows and says "Not a sign-off".

## CI time

CI must stay within 240 core-minutes with faults and build, and within 40 minutes on 8 cores.
Neither is met yet, so `ci_budget` stands in `signoff/pending`. Core-minutes are the user and system
time of the sign-off process and the children it reaped, read from `/proc` every 2 s while it ran
(the 68f5ef4 and 2bafcf6 rows used `/usr/bin/time -v` on the whole tree, and the e5675ef and
b9a686f rows bash's `time`).

| run | minutes on 8 cores | core-minutes | verdict |
|---|---|---|---|
| `make test` at 68f5ef4, the project's configuration and its faults | 68.6 | 434 | SIGNOFF FAIL (`ready_supply`) |
| `.ci/run` on a clean clone of 2bafcf6, both configurations at once | 76.1 | 502 | SIGNOFF OPEN for the project, SIGNOFF PASS for the master |
| `.ci/run` on a clean clone of c5b2880, the configurations in turn | 72.5 | 400 for the project's configuration | SIGNOFF FAIL (fault `half_unit_switch`), so the master's configuration did not run |
| `.ci/run` on a clean clone of e5675ef, the configurations in turn | 63.3 | 351 (`time` on the whole of `.ci/run`) | SIGNOFF FAIL (whole circuit at slow), so the master's configuration did not run |
| `.ci/run` on a clean clone of b9a686f, the configurations in turn | 65.8 | 360 (`time` on the whole of `.ci/run`) | SIGNOFF OPEN for the project, SIGNOFF PASS for the master |

In the run of b9a686f the model bench ran 61 times: 10 samples at each corner, 10 more at each
corner's process at 105 C and 1.08 V for the after-trim row there, and the nominal run at fast.

The table below keeps each bench's runs and the minutes of one run in `make test` at 68f5ef4, from
the times of the files in its run folder, with up to eight runs at once. The datasheet compares the
long benches' time points before and after their step control (Step control).

| bench | runs | minutes a run |
|---|---|---|
| build (netlists, Icarus, Yosys, Verilator, the master's GDS) and pytest | 1 | 1.5 |
| whole | 3 (4 with Q at fast, code 3) | 32.8 at tt, 33.9 at slow, 30.8 at fast (27.2 at code 3) |
| master | 12 (three corners, codes 3, 8 and 13, and code 8 again for settling) | 6.1 to 6.9 |
| startup | 5: two transients a run at tt, slow and fast, one at sf and fs | 20.1 to 21.8, and 11.2 and 9.8 |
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

## Packages

The measurement code uses numpy and pytest from PyPI, and the trim procedure numpy and scipy.
The plots of the model records and the datasheet use matplotlib, which only `make model-records`
and `make trim-plot` import, outside CI. The EDA tools come with the machine (Set-up), and
`.ci/run` installs Debian's packages of any that is missing and stops if `signoff`, OpenROAD or
the flow is not there. The logic's bench needs a Verilator recent enough to take the kit's
sequential UDP (5.046 here).
