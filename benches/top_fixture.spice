.include sg13g2_stdcell.spice
.include build/netlist/leaves.spice
.include spice/sandbar_biquad.spice
.param vdd=1.2
.param code=8
.param amplitude=0.125
.param fin=100k
.param en_fall=1 en_rise=2
.param tone_at=0

xdut inp inn outp outn clk ibias en trim0 trim1 trim2 trim3 ready vdd vss sandbar_biquad

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vss vss 0 0
vbias_supply bias_supply 0 {vdd}
.include benches/bias_source.spice

* CLOCK AND ENABLE: 1 ns edges through the pad's source impedance
* en stays high unless a bench sets en_fall and en_rise within its run.
vclk clk_src 0 pulse(0 {vdd} 10n 1n 1n 61.5n 125n)
rclk clk_src clk 100
ven en_src 0 pwl(0 {vdd} {en_fall} {vdd} {en_fall+1n} 0 {en_rise} 0 {en_rise+1n} {vdd})
ren en_src en 1k

* TRIM CODE
vt0 t0 0 {vdd*(code-2*floor(code/2))}
vt1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt2 t2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt3 t3 0 {vdd*(floor(code/8)-2*floor(code/16))}
rt0 t0 trim0 1k
rt1 t1 trim1 1k
rt2 t2 trim2 1k
rt3 t3 trim3 1k

* TONE: 10 kOhm differential source, 0.5 Vppd, from tone_at
vsp sp 0 sin(0.45 {amplitude} {fin} {tone_at})
vsn sn 0 sin(0.45 {-amplitude} {fin} {tone_at})
rsp sp inp 5k
rsn sn inn 5k

* PRESET STATES
* The logic starts running (the deck gives its model +running), the loop near lock, and the filter
* at rest.
* The master's grounds start at about their lock value at slow, 0.26 V, and below it at tt and fast.
* Preset at 0.305 V, the tt value, phi stayed low for 15 us at slow.
.ic v(xdut.vctrl)=0.248 v(xdut.xloop.xmaster.mo_p)=0.376
.ic v(xdut.xloop.xmaster.vgm_p)=0.26 v(xdut.xloop.xmaster.vgm_n)=0.26
.ic v(outp)=0.45 v(outn)=0.45 v(xdut.xfilter.lp_p)=0.45 v(xdut.xfilter.lp_n)=0.45
.ic v(xdut.xfilter.vga_p)=0.245 v(xdut.xfilter.vga_n)=0.245 v(xdut.xfilter.dump_a)=0.245
.ic v(xdut.xfilter.vgb_p)=0.257 v(xdut.xfilter.vgb_n)=0.257 v(xdut.xfilter.dump_b)=0.257

* LOAD
cload_p outp 0 2p
cload_n outn 0 2p
