* pinclock loop: the whole analog deck, started near lock from the calibrated codes, with a reference step
* benches/pll.py fills the @...@ fields (the corner's header, the cells, the codes and the vtune
* that its search found) and drives two runs. In run 1 the reference copies the divided clock, so
* the loop sees no error, until a chosen divided edge; run 2 repeats run 1 to that edge, then
* moves every later reference edge by the step (pinclock: specification, section Definitions,
* phase step) and goes on for 40 reference cycles: the run proper, after the tank's start from rest.
* The default sparse solver: KLU failed this deck's operating point.
.include @HEADER@
.include @NETLIST@
.include @ROOT@/blocks/pinclock_analog.spice

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vhold hold 0 0
Vb0 b0 0 @B0@
Vb1 b1 0 @B1@
Vb2 b2 0 @B2@
Vb3 b3 0 @B3@
Vf0 f0 0 @F0@
Vf1 f1 0 @F1@
Vf2 f2 0 @F2@
Vf3 f3 0 @F3@
* the reference pin: a copy of the divided clock until the time held by vtsw, then a 100 MHz
* square wave with 100 ps edges from vrefp (a CMOS crystal oscillator)
Vtsw tsw 0 1
Vrefp refp 0 pulse(0 {vdd} 1 100p 100p 4.9n 10n)
Bref ref 0 V = {time < v(tsw) ? vdd*0.5*(1 + tanh((v(xdut.div) - v(xdut.vclk)/2)/0.1)) : v(refp)}
xdut vdd 0 ref clk_out en en pgood_osc pgood_clk b0 b1 b2 b3 f0 f1 f2 f3 hold amp_ok vt_lo vt_hi
+ wide_out div8_out ref_dig pinclock_analog
* the ADC's sampling-clock input with its wire (pinclock: specification, section Definitions)
Cadc clk_out 0 200f
* noise stands in for a start from rest: 5 fC into one tank node
Ikick 0 xdut.tp pulse(0 100u 0.2n 10p 10p 50p 1)
.param vt0=@VT0@
.ic v(xdut.vtune)={vt0} v(xdut.cpout)={vt0} v(xdut.xlpf.c1top)={vt0}
.option method=trap
* The dividers and the detector are dynamic logic, which has no operating point of its own: these
* start the operating point from a clean digital state (dividers low, detector reset, pump off),
* and the solver then settles each node where the circuit puts it.
.nodeset v(xdut.d2)=0 v(xdut.d4)=0 v(xdut.d8)=0 v(xdut.d16)=0 v(xdut.div)=0 v(xdut.refc)=0
+ v(xdut.up)=0 v(xdut.dn)=0 v(xdut.upb)=1.4 v(xdut.dnb)=1.4 v(xdut.wide)=0
+ v(xdut.cp_up)=0 v(xdut.cp_dn)=0 v(xdut.cp_upb)={vdd} v(xdut.cp_dnb)={vdd} v(xdut.cko)=0
.save v(ref) v(xdut.div) v(xdut.vtune) i(vdd) v(xdut.vosc) v(xdut.vclk) v(clk_out)
.end
