.subckt sb_ctrl clk en por bias_on run ready vdd vss

* INPUT CELLS
xin_clk clk_b clk vdd vss sg13g2_inv_1
xin_en en_b en vdd vss sg13g2_inv_1
xin_por por_b por vdd vss sg13g2_inv_1

* LOGIC
* The model sb_ctrl_logic is the deck's: it names the compiled wrapper and its plusargs.
aread [clk_b en_b por_b] [clk_d en_d por_d] sb_ctrl_read
asupply [vdd] [supply_d] sb_ctrl_supply
alogic [supply_d por_d en_d clk_d] [ready_d run_d bias_on_d] sb_ctrl_logic
adrive [ready_d run_d bias_on_d] [ready_a run_a bias_on_a] sb_ctrl_drive

* OUTPUT CELLS
* The bridge's levels are fixed, so kit buffers on vdd give the real level and drive while vdd ramps.
xout_ready ready ready_a vdd vss sg13g2_buf_1
xout_run run run_a vdd vss sg13g2_buf_1
xout_bias bias_on bias_on_a vdd vss sg13g2_buf_1

* BRIDGES
* Bridges default to 1 ns delays, so each has explicit 100 ps delays and edges. The undefined
* output level sits at half the supply, where the start-up bench looks for it.
.model sb_ctrl_read adc_bridge in_low={0.3*vdd} in_high={0.6*vdd} rise_delay=100p fall_delay=100p
* The logic keeps its state from 0.45 V of supply up (the kit's flop at ss and -40 C), so the
* supply bridge reads good from 0.5 V at every corner and not from a share of the corner's supply.
.model sb_ctrl_supply adc_bridge in_low=0.45 in_high=0.5 rise_delay=100p fall_delay=100p
.model sb_ctrl_drive dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f t_rise=100p t_fall=100p

* WIRE LOADS
xw1 clk_b vss cparasitic C=1f
xw2 en_b vss cparasitic C=1f
xw3 por_b vss cparasitic C=1f
xw4 ready_a vss cparasitic C=1f
xw5 run_a vss cparasitic C=1f
xw6 bias_on_a vss cparasitic C=1f
.ends sb_ctrl
