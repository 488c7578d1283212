* pinclock oscillator core bench: the core alone (mode core of benches/pll.py)
* The extracted osc_core on the coil (its Q the corner's coil_q) with an ideal 1.40 V vosc: no
* regulator, no peak detector, no tank buffer, so that the figure is the drawn core's own.
* benches/pll.py fills the @...@ fields and sets the band and finger sources and vtune between runs;
* each run starts from rest, from the operating point at its codes, with a 15 fC kick into one tank
* node standing in for noise (as in the oscillator bench, benches/osc.sp).
.include @HEADER@
.include @NETLIST@
.include @ROOT@/blocks/coil.spice

Vdd vdd 0 {vdd}
Vosc vosc 0 1.40
xcoil tp tn 0 coil
xosc tp tn vosc 0 vtune b0 b1 b2 b3 f0 f1 f2 f3 osc_core
Vtune vtune 0 0.9
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
Vf0 f0 0 {vdd}
Vf1 f1 0 {vdd}
Vf2 f2 0 {vdd}
Vf3 f3 0 {vdd}
Bvd vd 0 V = {v(tp) - v(tn)}
Ikick 0 tp pulse(0 300u 0.2n 10p 10p 50p 1)
.option method=trap klu
.save v(vd) v(xosc.vd) v(xosc.va)

.end
