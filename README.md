# sandbar-biquad

sandbar-biquad is a 100 kHz, Q = 4 band-pass biquad macro for the IF of a narrowband sub-GHz
receiver, in IHP SG13G2 on 1.2 V sg13_lv devices. It is a fully differential Brackett-Sedra biquad
in switched-R-MOSFET-C form: every resistor is an rhigh resistor in series with an NMOS switch at an
op-amp virtual ground, and one switch duty cycle D sets every conductance to D/R. A master loop
sets D so that a switched-R branch draws the same charge per clock period as a switched cap_cmim
reference, so the centre frequency follows the 8 MHz clock and a capacitor ratio. A 4-bit binary
capacitor array in the reference is the production trim. No gate voltage is tuned or bootstrapped.

## Block diagram

```
 inp/inn ─► sb_filter: 2 x sb_opamp integrators, 42 sb_sru units, 10 pF cap_cmim ─► outp/outn (2 pF)
               ▲ phi, phib (one duty cycle for every switch)
 clk ─► sb_dclatch: set pulse, reset blanking, NAND SR latch, matched drivers ◄─ sb_comp ◄─ sb_ramp
               │ phi                                                          ▲ vctrl
               ▼                                                              │
        sb_master: two sb_sru units against two Cref halves + trim[3:0], sb_opamp integrator
 ibias ─► sb_bias: mirrors, common-mode references, power-on reset
 en ─► sb_ctrl (logic, kit cells): synchroniser, saturating counter, run, ready
```

| level | source | contents |
|---|---|---|
| `sandbar_biquad` | `spice/sandbar_biquad.spice` | top: bias, logic, loop, filter |
| `sb_filter` | `spice/sb_filter.spice` | two integrators and their unit networks |
| `sb_loop` | `spice/sb_loop.spice` | master, ramp, comparator, latch |
| leaves | `xschem/*.sch` | `sb_opamp`, `sb_sru`, `sb_master`, `sb_ramp`, `sb_comp`, `sb_dclatch`, `sb_bias` |
| `sb_ctrl` | `rtl/sb_ctrl.sv` | synthesised by Yosys to kit cells and written as SPICE |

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

The figures below are from the schematic (xschem netlists, junction areas from the kit's model,
estimated wire loads), simulated in ngspice with `method=gear reltol=1e-4 rshunt=1e12`. Each names
its run: "CI" is the `signoff run` of `.ci/run` on a clean clone of the final netlists (the
stability figures come from the run of the final commit, which was still going when this table
was written), and a "design run" is `make bench` on the netlists named beside it. Rows that are not met yet stand in
`signoff/pending`.

| figure | tt | slow | fast | limit | run |
|---|---|---|---|---|---|
| tone gain at 100 kHz (dB) | 0.82 | | | -1.5 to 1.5 at tt, -3 to 3 elsewhere | design run before the dump capacitors and the final bias block, stopped at 18.2 us; fit over 8.2 to 18.2 us, reltol 1e-3 |
| locked duty cycle, code 3 / 8 / 13 | 0.487 / 0.510 / 0.538 | stopped | stopped at code 3 / 0.340 / 0.358 | 0.30 to 0.85 | CI |
| loop settling from en to within 1% (us) | 4.06 | stopped | 3.94 | 20 | CI |
| output noise, 10 kHz to 1 MHz (uV rms) | 146.2 | 124.3 | 174.5 | 200 | CI |
| supply current (mA) | 0.880 | | | 1.1 at tt | CI |
| filter op-amp phase margin, differential / common mode (deg) | 70.3 / 80.4 | 80.3 / 83.9 | 59.9 / 75.5 | 45 | CI of the final commit |
| master op-amp phase margin, differential / common mode (deg) | 72.6 / 79.0 | 82.9 / 82.8 | 63.0 / 73.7 | 45 | the same |
| latch: shortest phi-high from full overdrive (ns) | 13.06 | 18.49 | 11.58 | 8 (project row) | CI |
| latch: duty cycle at vctrl = 0.02 V | 0.104 | 0.148 | 0.093 | 0.05 (project row) | CI |

Every tuning-loop run at the slow corner and the one at the fast corner at code 3, the whole-circuit
runs at the slow and fast corners and every start-up run stopped in ngspice with "timestep too
small" at a clock edge, and the whole-circuit run at tt hit its 20-minute limit in that CI run.
The failure notes (`doc/failures.rst`) say what was tried. Such a row shows no figure from CI here
and is listed as not met.

Nothing is drawn yet, and no figure comes from an extracted layout or from the model, which is
not built yet. The noise figure is a `.noise` estimate with each switched unit taken as R_u/D
behind a closed switch, because ngspice has no periodic noise analysis.

## Use

    make sim     # the whole circuit at typical: 20 us with a 100 kHz tone, prints its figures
    make test    # measurement tests, then signoff run on every configuration in signoff/

`make bench BENCH=master CORNER=slow` runs one bench at one corner while designing, and `make f0`
prints the centre frequency from the whole circuit's phase at 100 kHz.

## Sign-off

The project needs `signoff`, the team's sign-off tool. `make test` runs `signoff run` on
`signoff/sandbar.toml`, which includes the specification's locked limits. Only a last line of
`SIGNOFF PASS` is signed off. The design is open: every row that is not met yet, and every part,
cell and planted fault that is not built yet, stands in `signoff/pending` with its reason.

## CI time

CI must stay within 180 core-minutes with faults and build, so that a 2-core machine finishes
inside the 120-minute limit. It does not yet: a whole-circuit transient alone takes longer than the
10 minutes on one core that the budget gives it, and this stands in `signoff/pending` as
`ci_budget`. The table gives each bench's run time in the CI run of the final netlists on 8
cores, each run sharing the machine with seven others, so a run alone is faster.

| bench | runs | minutes per run | note |
|---|---|---|---|
| build (netlists, synthesis) and pytest | 1 | under 1 | |
| master | 12 (three corners, codes 3, 8 and 13, and code 8 again for settling) | 18 to 20 at tt and fast | slow runs stop within 2 minutes |
| whole | 3 | over 20 at tt, where that run hit its 20-minute limit | slow and fast runs stopped at 10.0 us and 9.1 us, after 20 and 18 minutes |
| startup | 3 | all three stopped | at 5.9 us (tt), 9.9 us (slow) and 4.6 us (fast), after 28, 16 and 12 minutes |
| noise | 3 | 8 to 9.5 | |
| supply | 1 | 8.3 | |
| stability | 3 | under 1 | |
| latch | 3 | 1 | |
| planted fault (latch at three corners) | 3 | 1 | |

That run took 49.5 minutes on 8 cores. Its start-up runs were 16 us each, where the committed bench
runs 12 us each, and the whole-circuit limit is now 75 minutes.

## Packages

The measurement code uses numpy and pytest from PyPI. The EDA tools (ngspice, xschem, Yosys with
read_slang, Icarus Verilog) come with the machine; `.ci/run` installs Debian's packages of any that
is missing.
