* lvlshift stand-in: 0/vclk in, 0/vdd out, 40 ps of delay
* ports: vclk vdd vss in out (k3, k4: the transistor cell's drive, unused here)
.subckt lvlshift vclk vdd vss in out k3=1 k4=1
Bx x vss V = {v(vdd,vss)*0.5*(1 + tanh((v(in,vss) - v(vclk,vss)/2)/0.03))}
Rx x out 1k
Cx out vss 40f
.ends lvlshift
