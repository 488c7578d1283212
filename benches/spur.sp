* pinclock spur bench: the detector, its level shifters, the pump and the filter in lock
* The cells between the reference pin and vtune on transistors, their instance lines copied from
* blocks/pinclock_analog.spice (the field CELLS): both reference receivers, the detector, the four
* shifters to the pump and the one for wide, the pump, the filter and both window comparators
* clocked from ref_dig. vclk and the pump's vbn come from the clock regulator, which also carries
* the clock path's load as a DC current. benches/pllbench/spur.py fills the @...@ fields and drives
* the run: paused, it moves the divided clock's phase and releases the preset.
*
* The oscillator and the divider are a phase-domain stand-in with the oscillator bench's gain:
* th, the divided clock's time advance in ps, integrates the frequency's departure from 3.2 GHz,
* and the divided edges fall where the reference's period, moved by th, says. vtune carries the
* oscillator's own load: its capacitance to vss and the varactor's gate network (cv to the gate
* node, cc and rg from it), which the frequency follows through the varactor's channel-to-gate
* voltage.
.include @HEADER@
.include @NETLIST@

Vdd vdd 0 {vdd}
Vvss vss 0 0
* the clock regulator enabled; the filter's en_osc high and its pgood_osc at the regulators' level
Ven_clk en_clk vss {vdd}
Ven_osc en_osc vss {vdd}
Vpgood_osc pgood_osc vclk 0
* hold high at the operating point and for the first 2 ns: the detector starts in reset
Vhold hold 0 pwl(0 {vdd} 2n {vdd} 2.04n 0)
* the clock path's load on vclk
Iclk vclk 0 @ICLK@

* ---- reference: a 0/vdd square, 100 ps edges, 10 ns, through 50 ohm into the pin; at the
*      operating point the pin sits at the square's mean, vdd/2, so that both AC-coupled receivers
*      start as they run (their input capacitors charged to the mean) ----
Vrefs refq 0 pulse(0 {vdd} @TREF@ 100p 100p 4.9n 10n)
Vmean refs refq pwl(0 {vdd/2} 1n {vdd/2} 1.1n 0)
Rref refs ref 50

* ---- the cells ----
@CELLS@

* the pump's output current, read
Vcp cp_out cpout 0

* ---- oscillator and divider: phase-domain stand-in ----
* the oscillator's load on vtune
Cvt vtune vss @COTHER@
Cvv vtune g @CV@
Ccc g vss @CC@
Rrg g vss @RG@
* the frequency's departure from 3.2 GHz, integrated: th in ps on 1 pF
Bth vss th I = {@KVCO@ * (v(vtune) - v(g) - @VLOCK@) / 3.2e9}
Cth th vss 1p
Rth th vss 1e15
* th starts at 0 (its operating point would be the preset's microvolts times 1e15)
.ic v(th)=0
* dl: the divided clock's delay after the reference source's edges, ps, moved between pauses
Vdl dl vss @DL@
* a 0/vclk square with 40 ps edges, rising where x passes a whole number
Bdiv div vss V = {v(vclk) * max(0, min(1, min(
+ (1e8 * (time + 1e-12 * (v(th) - v(dl)) - @TREF@) - floor(1e8 * (time + 1e-12 * (v(th) - v(dl)) - @TREF@))) / 0.004,
+ (0.5 - (1e8 * (time + 1e-12 * (v(th) - v(dl)) - @TREF@) - floor(1e8 * (time + 1e-12 * (v(th) - v(dl)) - @TREF@)))) / 0.004)))}

* ---- preset: an ideal source at vpre holds vtune and the pump's output while pf = 1 (the operating
*      point and the detector's hold), and C1 while pc = 1: it then takes the cycle's net charge,
*      which reaches C1 through R1, while the pump's output and vtune ripple as in lock; with both
*      released the loop is closed ----
Vpf pf vss 1
Vpc pc vss 1
Vpre pre vss @VPRE@
.model preset sw(vt=0.5 vh=0.1 ron=1 roff=1e12)
Spre1 pre vtune pf vss preset
Spre2 pre cpout pf vss preset
Spre3 pre xlpf.c1top pc vss preset

@START@
* every node 1e13 ohm to ground: a node that only a device at zero current holds keeps the
* operating point solvable (0.1 pA a volt, far below every current of the deck)
.option method=trap klu rshunt=1e13
.save v(ref) v(refc) v(div) v(vtune) v(th) v(cpout) v(g) i(vpre) i(vcp) v(vclk) v(ref_dig)
.end
