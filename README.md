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

RESULTS_TABLE

Every figure above is from the schematic (xschem netlists with junction areas from the kit's model
and estimated wire loads), simulated in ngspice. Nothing is drawn yet, and no figure comes from an
extracted layout or from the model, which is not built yet. The noise figure is a `.noise` estimate
with each switched unit taken as R_u/D behind a closed switch, because ngspice has no periodic noise
analysis.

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

CI_TABLE

## Packages

The measurement code uses numpy and pytest from PyPI. The EDA tools (ngspice, xschem, Yosys with
read_slang, Icarus Verilog) come with the machine; `.ci/run` installs Debian's packages of any that
is missing.
