* pinclock regulator headroom: both regulators at vdd = 1.695 V, the trough of a 30 mV pp tone on 1.71 V (design review R7)
* As DC loads: ldo_clk carries the clock path's budget of 10 mA, ldo_osc 5.4 mA, the oscillator's
* largest current (full gain at ff_cold). benches/pll.py fills the @...@ fields and runs an op.
.include @HEADER@
.include @NETLIST@
Vdd vdd 0 1.695
Ven en 0 {vdd}
xldo_osc vdd 0 vosc vbn_osc en pgood_osc ldo
xldo_clk vdd 0 vclk vbn_clk en pgood_clk ldo
Iosc vosc 0 5.4m
Iclk vclk 0 10m
.end
