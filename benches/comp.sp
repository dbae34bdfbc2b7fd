* sandbar-biquad comparator delay on the ramp at five control levels
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include build/netlist/leaves.spice
.param vdd=1.2
.param period=250n high=200n

* SUPPLY AND BIAS
* The ramp and the comparator take their currents from sb_bias, as in the loop.
vdd vdd 0 {vdd}
vbias_supply bias_supply 0 {vdd}
.include benches/bias_source.spice
xbias ibias vdd por ib_fa ib_fb ib_m ibc ibr vcm_f vcm_m vdd 0 sb_bias
rl_a ib_fa vdd 10k
rl_b ib_fb vdd 10k
rl_m ib_m vdd 10k

* PHASE AND CONTROL
* phi stays high well past every crossing, so the ramp runs on as it would if reset came late.
* vctrl steps 0.02, 0.10, 0.15, 0.20, 0.30, 0.35 V, two periods each, between ramps. Codes 3 to 13
* lock between about 0.1 and 0.35 V at every corner, so the delay is judged there, and the 0.02 V
* step only shows whether the output still falls between ramps.
vphi phi_src 0 pulse(0 {vdd} 20n 1n 1n {high} {period})
rphi phi_src phi 100
vctrl ctrl_src 0 pwl(0 0.02
+ {2*period+5n} 0.02 {2*period+10n} 0.10
+ {4*period+5n} 0.10 {4*period+10n} 0.15
+ {6*period+5n} 0.15 {6*period+10n} 0.20
+ {8*period+5n} 0.20 {8*period+10n} 0.30
+ {10*period+5n} 0.30 {10*period+10n} 0.35)
rctrl ctrl_src vctrl 10k

* RAMP AND COMPARATOR
xramp phi ramp ibr vdd 0 sb_ramp
xcomp ramp vctrl reset ibc vdd 0 sb_comp
* the latch's reset gate and wiring
creset reset 0 10f

.control
tran 20p 3u 0 0.1n
let half = v(vdd)[0]/2

* OUTPUT BETWEEN RAMPS AT 0.02 V
let t_fall = -1
meas tran t_fall when v(reset)=$&half fall=1 td=20e-9 > /dev/null
let low_trips = (t_fall gt 20e-9) and (t_fall lt 2*250e-9 + 5e-9)

* DELAY IN THE SECOND PERIOD OF EACH LEVEL
let levels = vector(5)
let levels[0] = 0.10
let levels[1] = 0.15
let levels[2] = 0.20
let levels[3] = 0.30
let levels[4] = 0.35
let delays = vector(5)
let k = 0
while k lt 5
  let start = (2*k + 3)*250e-9 + 20e-9
  let level = levels[k]
  let t_ramp = -1
  let t_out = -1
  meas tran t_ramp when v(ramp)=$&level rise=1 td=$&start > /dev/null
  meas tran t_out when v(reset)=$&half rise=1 td=$&start > /dev/null
  if (t_ramp le start) or (t_out le start) or (t_out gt start + 250e-9)
    echo no crossing at level $&level
    quit 1
  end
  let delays[k] = 1e9*(t_out - t_ramp)
  let k = k + 1
end

* RAMP SLOPE
let start = 3*250e-9 + 20e-9
let t_low = -1
let t_high = -1
meas tran t_low when v(ramp)=0.1 rise=1 td=$&start > /dev/null
meas tran t_high when v(ramp)=0.3 rise=1 td=$&start > /dev/null
if (t_low le start) or (t_high le t_low)
  echo the ramp did not reach 0.3 V
  quit 1
end
let slope = 0.2e-6/(t_high - t_low)

let worst = maximum(delays)
let best = minimum(delays)
let d0 = delays[0]
let d1 = delays[1]
let d2 = delays[2]
let d3 = delays[3]
let d4 = delays[4]
echo "delay_ns = $&worst"
echo "delay_min_ns = $&best"
echo "delay_at_0p10_ns = $&d0"
echo "delay_at_0p15_ns = $&d1"
echo "delay_at_0p20_ns = $&d2"
echo "delay_at_0p30_ns = $&d3"
echo "delay_at_0p35_ns = $&d4"
echo "ramp_slope_mv_ns = $&slope"
echo "low_level_trips = $&low_trips"
.endc
.end
