* pinclock whole deck: pinclock_analog with its regulators, the ADC's 200 fF, the reference through 50 ohm
* The deck that runs, for the calibration's frequency decisions (benches/pllbench/calibrate.py) and the
* loop's step (benches/pllbench/loop.py). The script fills the @...@ fields and drives the transients:
* each count from rest at its band and finger codes, and the loop's run paused and resumed (stop,
* alter, resume) where it moves the reference's phase, the preset and hold.
* The start (design review F1): the whole deck's own operating point fails at the process corners,
* because the dividers and the detector are dynamic logic with floating nodes. The script first takes
* the operating point of the deck with those cells (pfd, div_tspc2, comparator) as their behavioural
* stand-ins, the DC part alone, and writes every node of it here as .ic (@START@); the deck's own
* operating point is then taken with those nodes held, so only the dynamic cells' inner nodes and the
* oscillator core's (which the band and finger codes set) are solved, and each transient starts from
* it (no uic: the models' inner nodes are consistent). The transistor runs use KLU (@SOLVER@).
.include @HEADER@
.include @NETLIST@
.include @ROOT@/blocks/pinclock_analog.spice

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
* hold: 0/vdd, as the logic drives it
Vhold hold 0 @HOLD@
Vb0 b0 0 @B0@
Vb1 b1 0 @B1@
Vb2 b2 0 @B2@
Vb3 b3 0 @B3@
Vf0 f0 0 @F0@
Vf1 f1 0 @F1@
Vf2 f2 0 @F2@
Vf3 f3 0 @F3@
* the reference (pinclock: block interfaces, section Levels; design review F8): a CMOS crystal
* oscillator's 0/vdd square, 100 ps edges (0 to 100%), 10 ns, through 50 ohm into the pin. Its rising
* edges start at the times ph + k 10 ns; ph is a source that the script moves between pauses, in the
* low half of the square, so the pin sees no glitch (the phase step is such a move)
Vph ph 0 @PH@
Brefs refs 0 V = {vdd*max(0, min(1, min((
+ (time - v(ph))/10n - floor((time - v(ph))/10n))/0.01, (0.51 - ((time - v(ph))/10n - floor((time - v(ph))/10n)))/0.01)))}
Rref refs ref 50
xdut vdd 0 ref clk_out en en pgood_osc pgood_clk b0 b1 b2 b3 f0 f1 f2 f3 hold amp_ok vt_lo vt_hi
+ wide_out div8_out ref_dig pinclock_analog
* the ADC's sampling-clock input with its wire (pinclock: specification, section Definitions)
Cadc clk_out 0 200f
* noise stands in for a start from rest: 5 fC into one tank node
Ikick 0 xdut.tp pulse(0 100u 0.2n 10p 10p 50p 1)
* preset: while vpc = 1 an ideal source holds vtune, the pump's output and C1 at vpre, and takes the
* pump's charge (its current is what the detector and pump deliver); released, the loop is closed
Vpc pc 0 0
Vpre pre 0 @VPRE@
.model preset sw(vt=0.5 vh=0.1 ron=1 roff=1e12)
Spre1 pre xdut.vtune pc 0 preset
Spre2 pre xdut.cpout pc 0 preset
Spre3 pre xdut.xlpf.c1top pc 0 preset
.option method=trap @SOLVER@
.save v(ref) v(xdut.refc) v(xdut.div) v(div8_out) v(xdut.vtune) v(xdut.vpk) v(xdut.vth) v(amp_ok)
+ v(xdut.vosc) v(xdut.vclk) i(vdd) i(vpre) v(xdut.cp_up) v(xdut.cp_dn)
@START@
.end
