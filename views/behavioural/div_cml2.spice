* div_cml2 stand-in: an XSPICE toggle on each rising differential clock, CML levels out
* ports: vclk vss ip in op on vbn
.subckt div_cml2 vclk vss ip in op on vbn
.model dcml_in adc_bridge(in_low=-0.02 in_high=0.02 rise_delay=1p fall_delay=1p)
.model dcml_ff d_dff(clk_delay=20p set_delay=20p reset_delay=20p ic=0 rise_delay=1p fall_delay=1p)
.model dcml_out dac_bridge(out_low=0 out_high=1 out_undef=0 input_load=1f t_rise=20p t_fall=20p)
Bd d vss V = {v(ip,vss) - v(in,vss)}
ain [d] [dclk] dcml_in
aff qb dclk null null q qb dcml_ff
aout [q] [xq] dcml_out
Bp op vss V = {v(vclk,vss) - 0.5 + 0.5*v(xq,vss)}
Bn on vss V = {v(vclk,vss) - 0.5*v(xq,vss)}
.ends div_cml2
