* comparator: rail-to-rail clocked comparator, folded-cascode preamplifier into a TSPC flip-flop
* ports: vdd vss inp inn clk out
* out = 1 when inp > inn at each rising clk, held until the next rising clk (see pinclock: architecture,
* section 3). The input pairs are continuous and never see a clocked or regenerating node: their drains
* sit on the low-impedance folding nodes, so neither the decision nor the clock kicks charge back into
* inp and inn. Two NMOS pairs cover the input common mode 0.25..1.55 V: a native pair (Vgs about 0.1 V)
* below 0.9 V, an lvt pair above it. No PMOS pair: an off PMOS in accumulation would load vtune with its
* whole gate capacitance. The cell has no vbn port, so a resistor from vdd sets its bias.
.subckt comparator vdd vss inp inn clk out
* ---- bias: Rb sets 5.7 uA (4.7..7.1 uA over the corners) into one NMOS unit (w = 2, l = 1) ----
* Rb = 717 ohm head + 997 ohm/um * (186 + 0.247) um = 186 kohm at w = 0.35: (1.80 - 0.73 V)/186 k = 5.7 uA
xrb vdd nb vss sky130_fd_pr__res_high_po w=0.35 l=186.0
xmnd nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=1
* a copy of it through an lvt PMOS diode and Rc gives the PMOS gates vb and the cascode gate vc = vb - 0.17 V
xmbn vc nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=1
xmbd vb vb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 m=1
* Rc = 717 + 997 * (29.1 + 0.247) = 30 kohm: 0.15..0.19 V, so the folding nodes sit 0.16..0.23 V below vdd
* and the native pair keeps its drain above its source up to 1.55 V at vdd = 1.71 V
xrc vb vc vss sky130_fd_pr__res_high_po w=0.35 l=29.1
* ---- native pair, common mode 0.25..1.5 V: Vgs -0.04..0.09 V at 0.25 V leaves its 23 uA tail (4 units)
* saturated; 21.6 um2 a side: sigma(Vt) 8.2 mV*um/sqrt(21.6) = 1.8 mV a device; thick oxide, 4.6 fF/um2 ----
xma1 f1 inp ta vss sky130_fd_pr__nfet_03v3_nvt w=12 l=0.9 m=2 mult=2
xma2 f2 inn ta vss sky130_fd_pr__nfet_03v3_nvt w=12 l=0.9 m=2 mult=2
xmat ta nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=4 mult=4
* ---- lvt pair, common mode 0.8..1.55 V, where the native pair runs out of drain voltage; 11 uA tail
* (2 units); 20 um2 a side: sigma(Vt) 5.46/sqrt(20) = 1.2 mV ----
xmn1 f1 inp tn vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 m=2 mult=2
xmn2 f2 inn tn vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 m=2 mult=2
xmnt tn nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=2 mult=2
* ---- folding: 46 uA sources (8 units of the vb diode) exceed the 34 uA both tails can steer to one side,
* so the cascodes never cut off ----
xmt1 f1 vb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 m=8 mult=8
xmt2 f2 vb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 m=8 mult=8
* small cascodes (w = 10, l = 0.5 um): in triode at a rail they add 20 fF, not 0.3 pF, to g2, so the output
* recovers from a 100 mV overdrive in 35..65 ns
xmc1 g1 vc f1 vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 m=2 mult=2
xmc2 g2 vc f2 vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 m=2 mult=2
* lvt NMOS cascodes on vb: their sources (k1, k2) at vb - 0.7 = 0.18..0.46 V keep the mirror saturated
xmbc1 g1 vb k1 vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 m=1
xmbc2 g2 vb k2 vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 m=1
* mirror, lvt W/L = 10 at l = 3: its diode g1 sits at 0.52..0.61 V, near the flip-flop's input threshold;
* 90 um2 a side (sigma(Vt) 0.6 mV)
xmb1 k1 g1 vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=3 m=6 mult=6
xmb2 k2 g1 vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=3 m=6 mult=6
* ---- TSPC positive-edge flip-flop on g2 (g2 rises when inp > inn): qb = not g2 at the rising clk ----
* first stage skewed (NMOS 2 um against two PMOS of 0.5 um) so its threshold sits near g2's balanced
* level (0.52..0.61 V): systematic offset 0.6..3 mV
xmt1p s1 g2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 m=1
xmt2p x clk s1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 m=1
xmt3n x g2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=1
* second and third stages: minimum-size logic, 100 MHz
xmt4p y clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=1
xmt5n y x s2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=1
xmt6n s2 clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=1
xmt7p qb y vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=1
xmt8n qb clk s3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=1
xmt9n s3 y vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=1
* ---- static output: qb floats while clk is low, the inverter holds out and drives the logic ----
xmop out qb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=1
xmon out qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1
.ends comparator
