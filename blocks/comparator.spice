* comparator: rail-to-rail clocked comparator, folded-cascode preamplifier into a TSPC flip-flop
* ports: vdd vss inp inn clk out
* out = 1 when inp > inn at each rising clk, held until the next rising clk (see pinclock: architecture,
* section 3). The input pairs are continuous and never see a clocked or regenerating node: their drains
* sit on the low-impedance folding nodes, so neither the decision nor the clock kicks charge back into
* inp and inn. Two NMOS pairs cover the input common mode 0.25..1.55 V: a native pair (Vgs about 0.1 V)
* below 0.9 V, an lvt pair above it. No PMOS pair: an off PMOS in accumulation would load vtune with its
* whole gate capacitance. The cell has no vbn port, so a resistor from vdd sets its bias.
* Junction areas (house formula, as in osc_core): ad = ceil(nf/2)*(w/nf)*0.29, as = (floor(nf/2)+1)*(w/nf)*0.29
*   um2, pd/ps = 2*(w/nf + 0.29) um a stripe (drain on the inner stripes); with m the values are one
*   device's (m multiplies). 0.29 um is the gate-to-contact-centre pitch of the kit's Magic device
*   generator (0.145 um) twice, above the kit's minimum of 0.28 um (licon.11 + licon.1 + licon.11).
* Wire loads (estimates until drawn, at the end): 0.1 fF/um of wire plus 0.05 fF a contact, on every
*   internal net and output port; the rule and the lengths' floorplan in "Notes: charge pump (cp) and comparator", section Wire loads.
.subckt comparator vdd vss inp inn clk out
* ---- bias: Rb sets 5.7 uA (4.7..7.1 uA over the corners) into one NMOS unit (w = 2, l = 1) ----
* Rb = 717 ohm head + 997 ohm/um * (186 + 0.247) um = 186 kohm at w = 0.35: (1.80 - 0.73 V)/186 k = 5.7 uA
xrb vdd nb vss sky130_fd_pr__res_high_po w=0.35 l=186.0
xmnd nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* a copy of it through an lvt PMOS diode and Rc gives the PMOS gates vb and the cascode gate vc = vb - 0.17 V
xmbn vc nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbd vb vb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 m=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* Rc = 717 + 997 * (29.1 + 0.247) = 30 kohm: 0.15..0.19 V, so the folding nodes sit 0.16..0.23 V below vdd
* and the native pair keeps its drain above its source up to 1.55 V at vdd = 1.71 V
xrc vb vc vss sky130_fd_pr__res_high_po w=0.35 l=29.1
* ---- native pair, common mode 0.25..1.5 V: Vgs -0.04..0.09 V at 0.25 V leaves its 23 uA tail (4 units)
* saturated; 21.6 um2 a side: sigma(Vt) 8.2 mV*um/sqrt(21.6) = 1.8 mV a device; thick oxide, 4.6 fF/um2 ----
xma1 f1 inp ta vss sky130_fd_pr__nfet_03v3_nvt w=12 l=0.9 m=2 mult=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xma2 f2 inn ta vss sky130_fd_pr__nfet_03v3_nvt w=12 l=0.9 m=2 mult=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmat ta nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ---- lvt pair, common mode 0.8..1.55 V, where the native pair runs out of drain voltage; 11 uA tail
* (2 units); 20 um2 a side: sigma(Vt) 5.46/sqrt(20) = 1.2 mV ----
xmn1 f1 inp tn vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 m=2 mult=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmn2 f2 inn tn vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 m=2 mult=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmnt tn nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ---- folding: 46 uA sources (8 units of the vb diode) exceed the 34 uA both tails can steer to one side,
* so the cascodes never cut off ----
xmt1 f1 vb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 m=8 mult=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmt2 f2 vb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 m=8 mult=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
* small cascodes (w = 10, l = 0.5 um): in triode at a rail they add 20 fF, not 0.3 pF, to g2, so the output
* recovers from a 100 mV overdrive in 35..65 ns
xmc1 g1 vc f1 vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 m=2 mult=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmc2 g2 vc f2 vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 m=2 mult=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
* lvt NMOS cascodes on vb: their sources (k1, k2) at vb - 0.7 = 0.18..0.46 V keep the mirror saturated
xmbc1 g1 vb k1 vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 m=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmbc2 g2 vb k2 vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 m=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* mirror, lvt W/L = 10 at l = 3: its diode g1 sits at 0.52..0.61 V, near the flip-flop's input threshold;
* 90 um2 a side (sigma(Vt) 0.6 mV)
xmb1 k1 g1 vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=3 m=6 mult=6 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmb2 k2 g1 vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=3 m=6 mult=6 ad=1.45 as=1.45 pd=10.58 ps=10.58
* ---- TSPC positive-edge flip-flop on g2 (g2 rises when inp > inn): qb = not g2 at the rising clk ----
* first stage skewed (NMOS 2 um against two PMOS of 0.5 um) so its threshold sits near g2's balanced
* level (0.52..0.61 V): systematic offset 0.6..3 mV
xmt1p s1 g2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 m=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmt2p x clk s1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 m=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmt3n x g2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* second and third stages: minimum-size logic, 100 MHz
xmt4p y clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt5n y x s2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmt6n s2 clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmt7p qb y vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt8n qb clk s3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmt9n s3 y vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* ---- static output: qb floats while clk is low, the inverter holds out and drives the logic ----
xmop out qb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmon out qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- wire loads, estimates until drawn: 0.1 fF/um + 0.05 fF a contact (device terminals on the net,
*      m counted, and the port); series stacks' inner nodes are shared diffusion, no wire ----
* nb: bias diode to the three tails: 20 um, 10 contacts
cw_nb nb vss 2.5f
* vc: cascode bias: 10 um, 6 contacts
cw_vc vc vss 1.3f
* vb: PMOS bias to the folding sources and cascode-bias devices: 20 um, 21 contacts
cw_vb vb vss 3f
* ta: native pair tail: 5 um, 8 contacts
cw_ta ta vss 0.9f
* tn: lvt pair tail: 5 um, 6 contacts
cw_tn tn vss 0.8f
* f1: folding node: 10 um, 14 contacts
cw_f1 f1 vss 1.7f
* f2: folding node: 10 um, 14 contacts
cw_f2 f2 vss 1.7f
* g1: cascode output, mirror gates: 10 um, 15 contacts
cw_g1 g1 vss 1.8f
* g2: cascode output to the flip-flop: 10 um, 5 contacts
cw_g2 g2 vss 1.2f
* k1: mirror: 5 um, 7 contacts
cw_k1 k1 vss 0.9f
* k2: mirror: 5 um, 7 contacts
cw_k2 k2 vss 0.9f
* x: flip-flop stage 1: 3 um, 3 contacts
cw_x x vss 0.5f
* y: flip-flop stage 2: 3 um, 4 contacts
cw_y y vss 0.5f
* qb: flip-flop stage 3 to the output inverter: 5 um, 4 contacts
cw_qb qb vss 0.7f
* out: to the logic's input: 150 um, 3 contacts
cw_out out vss 15.2f
.ends comparator
