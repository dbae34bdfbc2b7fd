* sandbar-biquad master's reference capacitance at every trim code against the integrating capacitor
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include build/netlist/leaves.spice
.param vdd=1.2

.include benches/cref_circuit.spice

.control
let omega = 2*pi*1e6
set omega = $&omega
op
let supply = v(vdd)
set supply = $&supply

ac lin 1 1meg 1meg
let cint = -imag(i(vint))/$omega
set cint = $&cint

* EVERY CODE
setplot const
let cref = vector(16)
set code = 0
repeat 16
  let bit0 = $code - 2*floor($code/2)
  let bit1 = floor($code/2) - 2*floor($code/4)
  let bit2 = floor($code/4) - 2*floor($code/8)
  let bit3 = floor($code/8)
  alter vt0 = $supply*bit0
  alter vt1 = $supply*bit1
  alter vt2 = $supply*bit2
  alter vt3 = $supply*bit3
  alter @iprobe_b[acmag] = 0
  alter @iprobe_a[acmag] = 1
  ac lin 1 1meg 1meg
  let half = imag(1/v(xdut.ca))/$omega
  set half_a = $&half
  alter @iprobe_a[acmag] = 0
  alter @iprobe_b[acmag] = 1
  ac lin 1 1meg 1meg
  let half = imag(1/v(xdut.cb))/$omega
  set half_b = $&half
  setplot const
  let cref[$code] = $half_a + $half_b
  let next = $code + 1
  set code = $&next
end

* STEPS AND RANGE
* Steps are in % of mid-code Cref, and the local steps in % of the lower code's Cref, which is
* the step that f0 takes.
let mid = cref[8]
let steps = vector(15)
let local = vector(15)
let k = 0
while k lt 15
  let steps[k] = 100*(cref[k+1] - cref[k])/mid
  let local[k] = 100*(cref[k+1] - cref[k])/cref[k]
  let k = k + 1
end
if minimum(cref) <= 0 | $cint <= 0
  echo a capacitance came out negative
  quit 1
end
let ratio = mid/$cint
let mid_pf = 1e12*mid
let cint_pf = 1e12*$cint
let step_min = minimum(steps)
let step_max = maximum(steps)
let local_min = minimum(local)
let local_max = maximum(local)
let monotonic = step_min gt 0
let down_pct = 100*(1 - cref[0]/mid)
let up_pct = 100*(cref[15]/mid - 1)
echo "cref_ratio = $&ratio"
echo "cref_mid_pf = $&mid_pf"
echo "cint_pf = $&cint_pf"
echo "trim_step_min_pct = $&step_min"
echo "trim_step_max_pct = $&step_max"
echo "trim_local_step_min_pct = $&local_min"
echo "trim_local_step_max_pct = $&local_max"
echo "trim_monotonic = $&monotonic"
echo "trim_range_down_pct = $&down_pct"
echo "trim_range_up_pct = $&up_pct"
.endc
.end
