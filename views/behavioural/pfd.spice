* pfd stand-in: tristate detector of XSPICE flip-flops, every delay given
* ports: vclk vss ref div up upb dn dnb wide hold
* up rises on ref, dn on div; both reset 150 ps after both are high. wide: up or dn high for more
* than 1 ns in a reference cycle, latched, read and cleared at the next reference edge.
* hold = 1 (0/vdd) holds both flip-flops in reset, as the transistor cell does.
.subckt pfd vclk vss ref div up upb dn dnb wide hold
.model pfd_in adc_bridge(in_low=0.7 in_high=0.7 rise_delay=1p fall_delay=1p)
.model pfd_out dac_bridge(out_low=0 out_high=1 out_undef=0 input_load=1f t_rise=20p t_fall=20p)
.model pfd_ff d_dff(clk_delay=30p set_delay=30p reset_delay=30p ic=0 rise_delay=1p fall_delay=1p)
.model pfd_and d_and(rise_delay=1p fall_delay=1p input_load=1f)
.model pfd_or d_or(rise_delay=1p fall_delay=1p input_load=1f)
.model pfd_rst d_buffer(rise_delay=120p fall_delay=1p input_load=1f)
.model pfd_1ns d_buffer(rise_delay=1n fall_delay=1p input_load=1f)
.model pfd_one d_pullup(load=1f)
aref [ref div hold] [dref ddiv dhold] pfd_in
aone one pfd_one
aup one dref null clr dup dupb pfd_ff
adn one ddiv null clr ddn ddnb pfd_ff
aboth [dup ddn] both pfd_and
arst both rst pfd_rst
ahold [rst dhold] clr pfd_or
* wide: a flag set when up or dn has been high for 1 ns, read at each reference edge and cleared
* 50 ps after it (its own flip-flop, clocked late, loads 0)
.model pfd_zero d_pulldown(load=1f)
.model pfd_late d_buffer(rise_delay=50p fall_delay=50p input_load=1f)
azero zero pfd_zero
aor [dup ddn] either pfd_or
alate either late pfd_1ns
along [either late] long pfd_and
aclr dref drefl pfd_late
aflag zero drefl long null flag flagb pfd_ff
awide flag dref null null dwide dwideb pfd_ff
aout [dup dupb ddn ddnb dwide] [xup xupb xdn xdnb xwide] pfd_out
* each output through 1 kohm into 10 fF: a 10 ps edge, and a node the solver can set
Bup yup vss V = {v(vclk,vss)*v(xup,vss)}
Bupb yupb vss V = {v(vclk,vss)*v(xupb,vss)}
Bdn ydn vss V = {v(vclk,vss)*v(xdn,vss)}
Bdnb ydnb vss V = {v(vclk,vss)*v(xdnb,vss)}
Bwide ywide vss V = {v(vclk,vss)*v(xwide,vss)}
Rup yup up 1k
Rupb yupb upb 1k
Rdn ydn dn 1k
Rdnb ydnb dnb 1k
Rwide ywide wide 1k
Cup up vss 10f
Cupb upb vss 10f
Cdn dn vss 10f
Cdnb dnb vss 10f
Cwide wide vss 10f
.ends pfd
