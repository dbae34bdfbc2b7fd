.include sg13g2_stdcell.spice
.include build/netlist/leaves.spice
.include spice/sandbar_biquad.spice
.param vdd=1.2
.param ramp=2u
.param en_at=2.5u
.param en_tied=0

xdut inp inn outp outn clk ibias en 0 0 0 trim3 ready vdd vss sandbar_biquad

* SUPPLY RAMP FROM ZERO
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vss vss 0 0
rtrim trim3 vdd 1k
vbias_supply bias_supply 0 pwl(0 0 {ramp} {vdd})
.include benches/bias_source.spice

* CLOCK AND ENABLE
* The clock follows the supply; en either follows it (tied high) or rises at en_at.
vclk clk_src 0 pulse(0 {vdd} 10n 1n 1n 61.5n 125n)
bclk clk_gated 0 v = v(clk_src)*min(time/{ramp}, 1)
rclk clk_gated clk 100
ven en_src 0 pwl(0 0 {ramp} {en_tied*vdd} {en_at} {en_tied*vdd} {en_at+1n} {vdd})
ren en_src en 1k

* INPUTS AT THE COMMON MODE
vsp sp 0 pwl(0 0 {ramp} 0.45)
vsn sn 0 pwl(0 0 {ramp} 0.45)
rsp sp inp 5k
rsn sn inn 5k
cload_p outp 0 2p
cload_n outn 0 2p
