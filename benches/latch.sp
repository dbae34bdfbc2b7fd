sandbar-biquad duty-cycle generator: ramp, comparator and latch from full overdrive
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2

* netlists of the three leaves, written from their schematics beside this deck
.include build/netlist/sb_ramp.spice
.include build/netlist/sb_comp.spice
.include build/netlist/sb_dclatch.spice

.param tclk=125n tfirst=100n tstep=1u
.options method=gear reltol=1e-4

* SUPPLIES
Vddr vddr 0 {vdd}
Vddc vddc 0 {vdd}
Vddl vddl 0 {vdd}

* STIMULUS
Vclk clks 0 pulse(0 {vdd} {tfirst-0.5n} 1n 1n {tclk/2-1n} {tclk})
Rclk clks clk 100
Vrun runs 0 pwl(0 0 50n 0 51n {vdd})
Rrun runs run 100
* vctrl steps 0.35, 0.02, 0.10, 0.20, 0.30 V, eight periods each
Vctrl vctrls 0 pwl(0 0.35
+ {tfirst+1*tstep-30n} 0.35 {tfirst+1*tstep-25n} 0.02
+ {tfirst+2*tstep-30n} 0.02 {tfirst+2*tstep-25n} 0.10
+ {tfirst+3*tstep-30n} 0.10 {tfirst+3*tstep-25n} 0.20
+ {tfirst+4*tstep-30n} 0.20 {tfirst+4*tstep-25n} 0.30)
Rctrl vctrls vctrl 10k
Ibr ibr 0 10u
Ibc ibc 0 10u

* DUT
Xramp phi ramp ibr vddr 0 sb_ramp
Xcomp ramp vctrl comp ibc vddc 0 sb_comp
Xlatch clk comp run phi phib vddl 0 sb_dclatch

* switch gate loads, 0.70 pF each
XCphi phi 0 cap_cmim w=21.5u l=21.5u m=1
XCphib phib 0 cap_cmim w=21.5u l=21.5u m=1

.control
save v(phi) v(phib) v(ramp) v(comp) v(vctrl) v(clk) v(vddl) i(vddr) i(vddc) i(vddl)
tran 20p 5.1u 0 0.1n

let tclk = 125e-9
let tfirst = 100e-9
meas tran vsup find v(vddl) at=10n > /dev/null
let vh = vsup/2

* PER-PERIOD CROSSINGS
* Each period starts at its clock edge. A period with no phi pulse inside it counts as missed.
let nper = 40
let high = vector(nper)
let skew = 0
let missed = 0
let k = 0
while k lt nper
  let te = tfirst + k*tclk
  let tr = -1
  let tf = -1
  meas tran tr when v(phi)=$&vh rise=1 td=$&te > /dev/null
  if (tr gt te) and (tr lt te + tclk)
    meas tran tf when v(phi)=$&vh fall=1 td=$&tr > /dev/null
  end
  if (tf gt tr) and (tr gt 0)
    let high[k] = tf - tr
    let t0 = tr - 3e-9
    let tb = -1
    meas tran tb when v(phib)=$&vh fall=1 td=$&t0 > /dev/null
    if abs(tb - tr) gt skew
      let skew = abs(tb - tr)
    end
    let t0 = tf - 3e-9
    let tb = -1
    meas tran tb when v(phib)=$&vh rise=1 td=$&t0 > /dev/null
    if abs(tb - tf) gt skew
      let skew = abs(tb - tf)
    end
  else
    let high[k] = 0
    let missed = missed + 1
  end
  let k = k + 1
end

* DUTY OF EACH STEP
* Average over the last four periods of each eight-period step.
let duty = vector(5)
let s = 0
while s lt 5
  let k = 8*s + 4
  let sum = 0
  while k lt 8*s + 8
    let sum = sum + high[k]
    let k = k + 1
  end
  let duty[s] = sum/(4*tclk)
  let s = s + 1
end
let d0p35 = duty[0]
let d0p02 = duty[1]
let d0p10 = duty[2]
let d0p20 = duty[3]
let d0p30 = duty[4]
let monotonic = (d0p10 gt d0p02) and (d0p20 gt d0p10) and (d0p30 gt d0p20) and (d0p35 gt d0p30)
let minhigh = 1e9*minimum(high)
let skewps = 1e12*skew

* SUPPLY CURRENT
* Averaged over the last four periods of the 0.20 V step.
let t1 = tfirst + 28*tclk
let t2 = tfirst + 32*tclk
meas tran il avg i(vddl) from=$&t1 to=$&t2 > /dev/null
meas tran ir avg i(vddr) from=$&t1 to=$&t2 > /dev/null
meas tran ic avg i(vddc) from=$&t1 to=$&t2 > /dev/null
let iluA = -1e6*il
let iruA = -1e6*ir
let icuA = -1e6*ic

echo "latch_duty_at_0p02 = $&d0p02"
echo "latch_duty_at_0p10 = $&d0p10"
echo "latch_duty_at_0p20 = $&d0p20"
echo "latch_duty_at_0p30 = $&d0p30"
echo "latch_duty_at_0p35 = $&d0p35"
echo "latch_min_high_ns = $&minhigh"
echo "latch_skew_ps = $&skewps"
echo "latch_missed_periods = $&missed"
echo "latch_monotonic = $&monotonic"
echo "latch_idd_ua = $&iluA"
echo "ramp_idd_ua = $&iruA"
echo "comp_idd_ua = $&icuA"
.endc
.end
