* tank_buf stand-in: a limiting CML stage, 0.5 V swing below vclk, 15 ps of delay
* ports: vclk vss tp tn op on vbn
.subckt tank_buf vclk vss tp tn op on vbn
Bp xp vss V = {v(vclk,vss) - 0.25 + 0.25*tanh((v(tp,vss) - v(tn,vss))/0.1)}
Bn xn vss V = {v(vclk,vss) - 0.25 - 0.25*tanh((v(tp,vss) - v(tn,vss))/0.1)}
Rp xp op 1k
Cp op vss 15f
Rn xn on 1k
Cn on vss 15f
* 20 fF on each tank node, the loading the real stage is allowed less half
Ctp tp vss 20f
Ctn tn vss 20f
.ends tank_buf
