* pinclock oscillator bench: the circuit of the band search, the gain trim and the static tuning curves
* The oscillator on its regulator with its peak detector and amplitude comparator, and the tank
* buffer as the tank's load (on an ideal vclk: the clock regulator's own headroom run is
* benches/ldo_headroom.sp, and it would only add devices to every time step here). benches/pll.py
* fills the @...@ fields and drives the runs: it sets the band and finger sources, vtune and the
* temperature between runs, and each run starts from rest, from the operating point at its codes,
* with a 15 fC kick into one tank node standing in for noise (design review R10).
* The field AMP is the amplitude comparator (and the saving of its output) for the trim's runs; the frequency
* runs leave it out (it reads vpk only and costs 40% of a time step), so they run in a second process
* of this deck.
.include @HEADER@
.include @NETLIST@

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
xldo_osc vdd 0 vosc vbn_osc en pgood_osc ldo
Vclk_rail vclk 0 1.40
xcoil tp tn 0 coil
xosc tp tn vosc 0 vtune b0 b1 b2 b3 f0 f1 f2 f3 osc_core
xpk vosc 0 tp tn vpk vth vbn_osc peak_det
@AMP@
xtb vclk 0 tp tn bp bn vbn_osc tank_buf
Vtune vtune 0 0.9
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
Vf0 f0 0 {vdd}
Vf1 f1 0 {vdd}
Vf2 f2 0 {vdd}
Vf3 f3 0 {vdd}
* the comparator's clock: the reference, 100 MHz
Vclk clk 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
Bvd vd 0 V = {v(tp) - v(tn)}
Ikick 0 tp pulse(0 300u 0.2n 10p 10p 50p 1)
.option method=trap klu
.save v(vd) v(vpk) v(vth) v(vosc) v(vtune) v(xosc.vd) v(xosc.va)

.end
