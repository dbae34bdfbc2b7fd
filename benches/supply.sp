* sandbar-biquad supply current, enabled and locked, over whole clock periods
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include benches/top_fixture.spice
.model sb_ctrl_logic d_cosim simulation="ivlng" delay=100p sim_args=["$ROOT/build/logic/sb_ctrl_cosim.vvp" "+running"]

.control
save i(vdd)
tran 1n 4.06u 0 2n
meas tran idd_avg avg i(vdd) from=2.06u to=4.06u
let idd_ma = -idd_avg*1e3
print idd_ma
.endc
