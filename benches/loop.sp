* pinclock loop: the whole analog deck, started near lock from the calibrated codes, with a reference step
* benches/pll.py fills the @...@ fields (the corner's header, the cells, the codes and the vtune
* that its search found) and drives two runs. In run 1 the reference copies the divided clock, so
* the loop sees no error, until a chosen divided edge; run 2 repeats run 1 to that edge, then
* moves every later reference edge by the step (pinclock: specification, section Definitions,
* phase step) and goes on to about 40 reference cycles in all.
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
Bref ref 0 V = {time < v(tsw) ? vdd*0.5*(1 + tanh((v(xdut.div) - v(xdut.vclk)/2)/0.02)) : v(refp)}
xdut vdd 0 ref clk_out en en pgood_osc pgood_clk b0 b1 b2 b3 f0 f1 f2 f3 hold amp_ok vt_lo vt_hi
+ wide_out div8_out ref_dig pinclock_analog
* the ADC's sampling-clock input with its wire (pinclock: specification, section Definitions)
Cadc clk_out 0 200f
* noise stands in for a start from rest: 5 fC into one tank node
Ikick 0 xdut.tp pulse(0 100u 0.2n 10p 10p 50p 1)
.param vt0=@VT0@
.ic v(xdut.vtune)={vt0} v(xdut.cpout)={vt0} v(xdut.xlpf.c1top)={vt0}
.option method=trap klu
.save v(ref) v(xdut.div) v(xdut.vtune) i(vdd) v(xdut.vosc) v(xdut.vclk) v(clk_out)
.end
