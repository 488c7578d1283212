* ref_rx stand-in: a threshold at half the pin's swing, 60 ps of delay
* ports: vclk vss in out; lo, the transistor cell's output wire length, is unused here
.subckt ref_rx vclk vss in out lo=40
Bx x vss V = {v(vclk,vss)*0.5*(1 + tanh((v(in,vss) - 0.9)/0.03))}
Rx x out 1k
Cx out vss 60f
.ends ref_rx
