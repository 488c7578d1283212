* pinclock model bench: the detector and pump's charge in one reference cycle against the phase error
* benches/pllbench/model.py fills the @...@ fields and moves the divided clock between runs. The
* detector, its level shifters and the pump, their instance lines copied from
* blocks/pinclock_analog.spice (the field CELLS), on the clock regulator (vclk, and the pump's bias
* vbn_clk) with the clock path's load; the pump's output held at vtune's lock point by an ideal
* source, which takes the pump's charge (positive: into the filter, vtune rises). The detector's
* inputs are 0/vclk squares with 40 ps edges (the receiver and the last divider give 30-45 ps),
* the divided clock e late (e < 0: early). Each run starts from the operating point with hold high,
* the detector in reset; hold falls at 2 ns and the reference rises at 3, 13 and 23 ns. The third
* cycle (21.5 to 31.5 ns) is measured whole, tails included: the first two carry the start.
.include @HEADER@
.include @NETLIST@

Vdd vdd 0 {vdd}
Vvss vss 0 0
Ven en 0 {vdd}
xldo_clk vdd vss vclk vbn_clk en pgood_clk ldo
* the clock path's load on vclk
Iclk vclk 0 @ICLK@
Vhold hold 0 pwl(0 {vdd} 2n {vdd} 2.04n 0)
Vrefs refs 0 pulse(0 1 3n 40p 40p 4.96n 10n)
Vdivs divs 0 pulse(0 1 3n 40p 40p 4.96n 10n)
Bref refc 0 V = {v(vclk) * v(refs)}
Bdiv div 0 V = {v(vclk) * v(divs)}
@CELLS@
Vout cpout 0 dc @VT@
.option method=trap klu
.save i(vout)
.end
