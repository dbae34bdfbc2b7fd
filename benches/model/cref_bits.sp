* sandbar-biquad master's reference capacitance at code 0 and with each trim bit alone, for the model
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include build/netlist/leaves.spice
.param vdd=1.2

.include benches/cref_circuit.spice

.control
* Each bit's tab hangs on its half through its own switch, in parallel with the rest, so a code's
* capacitance is code 0's plus the steps of its bits. Five codes stand for all sixteen.
let omega = 2*pi*1e6
set omega = $&omega
op
let supply = v(vdd)
set supply = $&supply
setplot const
let alone = vector(5)
let index = 0
foreach code 0 1 2 4 8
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
  let alone[index] = $half_a + $half_b
  let index = index + 1
end
let code = 0
while code < 16
  let bit0 = code - 2*floor(code/2)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit3 = floor(code/8)
  let one = alone[0] + bit0*(alone[1] - alone[0]) + bit1*(alone[2] - alone[0]) + bit2*(alone[3] - alone[0]) + bit3*(alone[4] - alone[0])
  echo "model_cref $&code $&one"
  let code = code + 1
end
.endc
.end
