* pinclock model bench: the regulators' start, for the model's table
* benches/pllbench/model.py fills the @...@ fields and runs two transients: power-up (vdd from 0 in
* 1 us with en high from the start, the clock path's load) and a start from en with the reference
* settled (vdd steady, en at 0.2 us), with the oscillator's load on one regulator and the clock
* path's on the other.
.include @HEADER@
.include @NETLIST@
.param up=1
Vdd vdd 0 pwl(0 {(1 - up)*vdd} 1u {vdd})
Ven en 0 pwl(0 {up*vdd} 0.2u {up*vdd} 0.2001u {vdd})
xldo_osc vdd 0 vosc vbn_osc en pgood_osc ldo
xldo_clk vdd 0 vclk vbn_clk en pgood_clk ldo
Rosc vosc 0 @ROSC@
Rclk vclk 0 @RCLK@
.option method=trap
.end
