* pinclock model bench: the receiver on vdd (ref_dig) and a comparator's clock-to-out
* The reference pin (0/vdd, 100 ps edges, 100 MHz) drives the receiver on vdd, which clocks a
* comparator whose input turns from 0.8 to 1.0 V against 0.9 V at 8 ns; the comparator needs its
* input to stand for a few edges (the pump's notes), so the run lasts 60 ns.
.include @HEADER@
.include @NETLIST@

Vdd vdd 0 {vdd}
Vpin pin 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
xrx_dig vdd 0 pin ref_dig ref_rx
Vcin cin 0 pwl(0 0.8 8n 0.8 8.1n 1.0)
Vcref cref 0 0.9
xcmp vdd 0 cin cref ref_dig cmp_out comparator
.option method=trap
.end
