* pinclock model bench: the pump and the filter at the corner, for the model's table
* benches/pllbench/model.py fills the @...@ fields and drives operating points and one AC point:
* the pump's source and sink currents at vtune's lock point (its bias and vref from ldo_clk, as in
* the deck), the pump output's own capacitance, the filter's levels and hold switches (the lpf as
* built), and each filter element alone, found in the lpf's netlist by where it connects.
.include @HEADER@
.include @NETLIST@

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
* ---- the pump on the clock regulator: vbn_clk and vref = vclk, as blocks/pinclock_analog.spice wires it ----
xldo_clk vdd 0 vclk vbn_clk en pgood_clk ldo
* the clock path's load on vclk
Iclk vclk 0 @ICLK@
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Vout out 0 dc @VT@ ac 1
xcp vdd 0 up upb dn dnb out vbn_clk vclk cp icp=@ICP@
* ---- the filter as built: in and vtune held by sources, hold from Vhold; en_osc is en, and its
*      pgood_osc is ldo_clk's pgood (the same regulator, the same level) ----
Vhold hold 0 0
Vfin fin 0 @VT@
Vfvt fvt 0 @VT@
@LPF@
* ---- each filter element alone, from the lpf's netlist ----
@ELEMENTS@
.end
