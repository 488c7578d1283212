* pinclock model bench: the detector's reset pulse and its wide flag's thresholds and delay
* benches/pllbench/model.py fills the @...@ fields and sets the inputs of each run as piecewise-
* linear sources: ideal 0/vclk edges (40 ps), one reference edge every 10 ns and the divided edge
* at a phase of its own in each cycle, so that one run tests one phase a cycle (wide is rewritten at
* each detector reset; a cycle at phase 0 before each tested one starts it from wide = 0). The
* detector runs on vclk at the level that ldo_clk gives, as in
* the deck; wide reaches the logic through its level shifter. The reset pulse is the overlap of up
* and dn at the detector (their shifters are equal and drive the pump alike).
.include @HEADER@
.include @NETLIST@

Vdd vdd 0 {vdd}
* vclk at the level ldo_clk gives at this corner (the regulator's run of this bench)
Vclk vclk 0 @VCLK@
Vrefs refs 0 pwl(0 0 1 0)
Vdivs divs 0 pwl(0 0 1 0)
Bref refc 0 V = {v(vclk) * v(refs)}
Bdiv div 0 V = {v(vclk) * v(divs)}
* hold low: the detector runs
Vhold hold 0 0
xpfd vclk 0 refc div up upb dn dnb wide hold pfd
xls_wide vclk vdd 0 wide wide_out lvlshift
.option method=trap
.save v(up) v(dn) v(wide_out)
.end
