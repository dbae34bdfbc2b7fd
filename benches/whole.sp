* sandbar-biquad whole circuit: 100 kHz tone for 20 us from near lock
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include benches/top_fixture.spice
.model sb_ctrl_logic d_cosim simulation="ivlng" delay=100p sim_args=["$ROOT/build/logic/sb_ctrl_cosim.vvp" "+running"]

.control
* The kit's PSP has no voltage limiting, and a comparator trip has no breakpoint. With a 2 ns step
* Newton iterates at a trip drove the latch's nodes to kilovolts and the run stopped, so the step
* is held to 0.5 ns here.
save v(sp) v(sn) v(outp) v(outn) v(xdut.phi) v(xdut.vctrl)
tran 1n 20u 0 0.5n
wrdata whole.dat v(sp,sn) v(outp,outn) v(xdut.phi)
.endc
