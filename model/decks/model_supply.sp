* pinclock model bench: the oscillator on its regulator with the supply's tone
* The oscillator core (the drawn core's extraction) on its coil, with its peak detector and the
* tank buffer as its load, on ldo_osc, at the calibrated band and finger code; vtune from the loop
* filter as built, its input held at the lock point through 1 Mohm (the pump's output, high at the
* tone). benches/pllbench/supply.py fills the @...@ fields and drives the runs. vdd is the
* corner's level plus a step and a sine, and every pin that a cell on vdd drives follows it: the
* regulator's en, the band and finger bits, and hold (low in lock, so at vss). The field SUPPLY is
* the regulator on vosc (the two-block runs) or an ideal vosc with the regulator kept only for its
* bias (the pushing runs). tank_buf's vclk is ideal, as in benches/osc.sp. The window comparators
* on vtune are left out: they would double the cost of a run, and their kicks on vtune are at most
* 7 uV (the project's row case3_comparator_ripple).
.include @HEADER@
.include @NETLIST@
.param dstep=0 tstep=1 ostep=0

* ---- vdd: the corner's level, a step of dstep at tstep, a sine (set by alter) ----
Vdc vdc 0 {vdd}
Vstep vs vdc pwl(0 0 {tstep} 0 {tstep + 50p} {dstep})
Vtone vdd vs dc 0 sin(0 0 1meg 10n)

* ---- the pins that cells on vdd drive ----
Ben en 0 V = {v(vdd)}
Bb0 b0 0 V = {@B0@ * v(vdd)}
Bb1 b1 0 V = {@B1@ * v(vdd)}
Bb2 b2 0 V = {@B2@ * v(vdd)}
Bb3 b3 0 V = {@B3@ * v(vdd)}
Bf0 f0 0 V = {@F0@ * v(vdd)}
Bf1 f1 0 V = {@F1@ * v(vdd)}
Bf2 f2 0 V = {@F2@ * v(vdd)}
Bf3 f3 0 V = {@F3@ * v(vdd)}
Bhold hold 0 V = {0 * v(vdd)}

* ---- the regulator, or an ideal vosc ----
@SUPPLY@

* ---- oscillator, coil, peak detector, tank load ----
Vclk_rail vclk 0 1.40
xcoil tp tn 0 coil
xosc tp tn vosc 0 vtune b0 b1 b2 b3 f0 f1 f2 f3 osc_core
xpk vosc 0 tp tn vpk vth vbn_osc peak_det
xtb vclk 0 tp tn bp bn vbn_osc tank_buf
Ikick 0 tp pulse(0 300u 0.2n 10p 10p 50p 1)

* ---- the loop filter ----
Vin vin 0 @VT@
Rin vin in 1meg
xlpf in vtune 0 vdd hold vmid vlo vhi en pgood_osc lpf
.option method=trap klu
.save v(tp) v(tn) v(vosc) v(vtune) i(vsense)
.end
