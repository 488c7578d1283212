* cml2cmos stand-in: 0/vclk from the sign of ip - in, 20 ps of delay
* ports: vclk vss ip in out; u, the transistor cell's gain-stage units, is unused here
.subckt cml2cmos vclk vss ip in out u=16
Bx x vss V = {v(vclk,vss)*0.5*(1 + tanh((v(ip,vss) - v(in,vss))/0.03))}
Rx x out 1k
Cx out vss 20f
.ends cml2cmos
