* osc_core stand-in: the tank's capacitance as a function of band and vtune, and a limiting
* negative conductance that grows with the finger code
* ports: tp tn vosc vss vtune b0 b1 b2 b3 f0 f1 f2 f3
* With the coil (1.5 nH) the differential capacitance Cd gives f = 1/(2 pi sqrt(L Cd)): band 0 at
* 2.93 GHz and band 15 at 3.47 GHz at vtune 0.9 V, equal steps of 37.7 fF (pinclock: architecture,
* section Budgets, band plan); the varactor adds 0.248 pF/V, -241 MHz/V at 3.2 GHz (Kvco < 0, the
* gain the transistor core measures on the deck at its calibrated point at tt), and puts 2.31 pF on vtune, as the
* transistor core's varactors and the window comparators do. 22.5 fF of the total stands outside: the coil's ends and the tank buffer.
* The negative conductance is 0.8 mS a finger unit, limited at 0.3 V: code 15 gives 12 mS, about
* 3.6 times the 3.3 mS that the coil's loss at Q = 10 needs. The core draws 0.24 mA a unit.
.subckt osc_core tp tn vosc vss vtune b0 b1 b2 b3 f0 f1 f2 f3
Bband band vss V = {(v(b0,vss)>0.9) + 2*(v(b1,vss)>0.9) + 4*(v(b2,vss)>0.9) + 8*(v(b3,vss)>0.9)}
Bcode code vss V = {(v(f0,vss)>0.9) + 2*(v(f1,vss)>0.9) + 4*(v(f2,vss)>0.9) + 8*(v(f3,vss)>0.9)}
Rband band vss 1meg
Rcode code vss 1meg
Ctank tp tn C = {1.402p + (15 - v(band,vss))*37.7f + 0.248p*(v(vtune,vss) - 0.9) - 22.5f}
Cvtune vtune vss 2.31p
Bneg tn tp I = {0.8m*v(code,vss)*0.3*tanh((v(tp,vss) - v(tn,vss))/0.3)}
* common mode at vosc/2 through 2 kohm each way
Rpu tp vosc 2k
Rpd tp vss 2k
Rnu tn vosc 2k
Rnd tn vss 2k
Bsup vosc vss I = {0.24m*v(code,vss)}
.ends osc_core
