* sandbar-biquad whole circuit: 100 kHz tone at 0.5 Vppd out, 70 us from near lock, for its harmonics
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include benches/top_fixture.spice
.model sb_ctrl_logic d_cosim simulation="ivlng" delay=100p sim_args=["$ROOT/build/logic/sb_ctrl_cosim.vvp" "+running"]

* The source is 0.5 Vppd over the whole bench's gain at tt (-0.39 dB), so the output is 0.5 Vppd.
* The tone starts once the loop has locked, with the filter at rest, and lasts 63 us, about five of
* the filter's time constants. The fit takes the last 40 us together with the filter's own response.
.param amplitude=0.1307
.param tone_at=7u
.options klu

.control
set num_threads=1
save v(outp) v(outn)
tran 1n 70u
wrdata thd.dat v(outp,outn)
.endc
