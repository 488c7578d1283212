* div_tspc2 stand-in: an XSPICE toggle on each rising clk, 0/vclk out
* ports: vclk vss clk q
.subckt div_tspc2 vclk vss clk q
.model dts_in adc_bridge(in_low=0.7 in_high=0.7 rise_delay=1p fall_delay=1p)
.model dts_ff d_dff(clk_delay=40p set_delay=40p reset_delay=40p ic=0 rise_delay=1p fall_delay=1p)
.model dts_out dac_bridge(out_low=0 out_high=1 out_undef=0 input_load=1f t_rise=20p t_fall=20p)
ain [clk] [dclk] dts_in
aff qb dclk null null dq qb dts_ff
aout [dq] [xq] dts_out
* through 1 kohm into 10 fF: a 10 ps edge, and a node the solver can set
Bq yq vss V = {v(vclk,vss)*v(xq,vss)}
Rq yq q 1k
Cq q vss 10f
.ends div_tspc2
