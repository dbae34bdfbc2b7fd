.subckt sb_loop clk run trim0 trim1 trim2 trim3 vcm ib_master ib_comp ib_ramp phi phib vctrl vdd vss
xmaster phi phib run trim0 trim1 trim2 trim3 vcm ib_master vctrl vdd vss sb_master
xramp phi ramp ib_ramp vdd vss sb_ramp
xcomp ramp vctrl reset ib_comp vdd vss sb_comp
xlatch clk reset run phi phib vdd vss sb_dclatch

* WIRE LOADS
xw1 ramp vss cparasitic C=10f
xw2 reset vss cparasitic C=5f
xw3 vctrl vss cparasitic C=10f
.ends sb_loop
