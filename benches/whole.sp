* sandbar-biquad whole circuit: 100 kHz tone from rest, 20 us from near lock
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include benches/top_fixture.spice
.model sb_ctrl_logic d_cosim simulation="ivlng" delay=100p sim_args=["$ROOT/build/logic/sb_ctrl_cosim.vvp" "+running"]

* The tone starts once the loop has locked, with the filter at rest, so its natural response is known
* and pins Q.
.param tone_at=7u
.options klu

.control
save v(sp) v(sn) v(outp) v(outn) v(xdut.phi) v(xdut.vctrl)
tran 1n 20u
wrdata whole.dat v(sp,sn) v(outp,outn) v(xdut.phi)
.endc
