* comparator stand-in: the sign of inp - inn sampled at each rising clk, 0/vdd out
* ports: vdd vss inp inn clk out
.subckt comparator vdd vss inp inn clk out
.model cmp_in adc_bridge(in_low=-0.02 in_high=0.02 rise_delay=1p fall_delay=1p)
.model cmp_clk adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model cmp_ff d_dff(clk_delay=150p set_delay=150p reset_delay=150p ic=0 rise_delay=1p fall_delay=1p)
.model cmp_out dac_bridge(out_low=0 out_high=1 out_undef=0 input_load=1f t_rise=50p t_fall=50p)
Bd d vss V = {v(inp,vss) - v(inn,vss)}
ain [d] [dd] cmp_in
aclk [clk] [dclk] cmp_clk
aff dd dclk null null dq dqb cmp_ff
aout [dq] [xq] cmp_out
Bq out vss V = {v(vdd,vss)*v(xq,vss)}
.ends comparator
