* pinclock model bench: vtune's own capacitance and the varactor's gate network, the oscillator running
* The oscillator on its regulator with its peak detector, comparator and tank buffer (as in
* benches/osc.sp) and the two window comparators on vtune, at the calibrated band and finger code;
* vtune from an ideal source. benches/pllbench/model.py runs it twice from rest: vtune held at v0,
* and vtune stepped by dv at t1. The difference of the two runs' charge from the source and of their
* frequency, cycle by cycle, gives vtune's capacitance at once and at rest, and the gate's share
* and time constant (design review F12).
.include @HEADER@
.include @NETLIST@

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
xldo_osc vdd 0 vosc vbn_osc en pgood_osc ldo
Vclk_rail vclk 0 1.40
xcoil tp tn 0 coil
xosc tp tn vosc 0 vtune b0 b1 b2 b3 f0 f1 f2 f3 osc_core
xpk vosc 0 tp tn vpk vth vbn_osc peak_det
xamp vdd 0 vpk vth clk amp_ok comparator
xtb vclk 0 tp tn bp bn vbn_osc tank_buf
* the window comparators on vtune, as in the deck (vt_lo: inp = vlo; vt_hi: inn = vhi)
Vlo vlo 0 {vdd/6}
Vhi vhi 0 {5*vdd/6}
xvt_lo vdd 0 vlo vtune clk vt_lo comparator
xvt_hi vdd 0 vtune vhi clk vt_hi comparator
.param dv=0
Vtune vtune 0 pwl(0 @V0@ @T1@ @V0@ {@T1@ + 50p} {@V0@ + dv})
Vb0 b0 0 @B0@
Vb1 b1 0 @B1@
Vb2 b2 0 @B2@
Vb3 b3 0 @B3@
Vf0 f0 0 @F0@
Vf1 f1 0 @F1@
Vf2 f2 0 @F2@
Vf3 f3 0 @F3@
Vclk clk 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
Bvd vd 0 V = {v(tp) - v(tn)}
Ikick 0 tp pulse(0 100u 0.2n 10p 10p 50p 1)
.option method=trap klu
.save v(vd) i(vtune)
.end
