* osc_core: complementary LC core without tail: 4 binary gm fingers, 4-bit MIM band bank, split AC-coupled I-MOS varactor
* (see pinclock: architecture, sections Blocks and Changes after the first cut; pinclock: design review, R5 R10 R11)
* ports: tp tn vosc vss vtune b0 b1 b2 b3 f0 f1 f2 f3
* tp tn: tank (coil outside); vosc: 1.40 V from ldo_osc; vtune: 0.4-1.4 V, capacitance rises with vtune (Kvco < 0)
* b0-b3: band code, 0/vdd, code up = frequency up; f0-f3: finger code, 0/vdd, f0 = 1 unit ... f3 = 8 units, 15 = full gain
* Junction areas: ad = ceil(nf/2)*(w/nf)*0.29, as = (floor(nf/2)+1)*(w/nf)*0.29 um2, pd/ps = 2*(w/nf + 0.29) per stripe.
.subckt osc_core tp tn vosc vss vtune b0 b1 b2 b3 f0 f1 f2 f3
*
* ---- gm fingers: finger k is 2^k units (m = 1, 2, 4, 8) ----
* Sizes re-centred for the drawn core: its extraction adds about 530 fF of wiring to each tank node, so the
*   tank's own devices must hold that much less (pinclock: design failures, the oscillator, item 14).
* unit NMOS pair: lvt 14/0.15, 2 fingers of 7 um: without a tail the pair's current is set by the PMOS, so
*   NMOS width past it adds capacitance and little gm: 36 um gave the same excess gain at ss_cold as 29 um and
*   held band 15 of the drawn core 260 MHz low; few wide fingers: fewer stripes side by side, less wiring
* unit PMOS pair: lvt 21/0.35, 4 fingers of 5.25 um (1.8 V pfet leaves no headroom: Vtn + |Vtp| > vosc at
*   ss_cold): the gm and current the NMOS cut gave up; 15 units give excess gain 3.17 at ss_cold in band 0 on the
*   drawn core. Its gate capacitance is what drifts with temperature (|Vtp| falls: more of the cycle inverted)
* NMOS source switch: 8 um at Vgs = vdd, cut with the NMOS unit (10 um for the 36 um unit)
* PMOS source switch: lvt 36 um at Vsg = vosc, 1.5 times with the PMOS unit; gate from a minimum inverter on
*   vosc (f at vdd turns its PMOS off)
xmn1_0 tp tn sn0 vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 nf=2 m=1 ad=2.03 as=4.06 pd=14.58 ps=29.16
xmn2_0 tn tp sn0 vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 nf=2 m=1 ad=2.03 as=4.06 pd=14.58 ps=29.16
xmp1_0 tp tn sp0 vosc sky130_fd_pr__pfet_01v8_lvt w=21 l=0.35 nf=4 m=1 ad=3.045 as=4.568 pd=22.16 ps=33.24
xmp2_0 tn tp sp0 vosc sky130_fd_pr__pfet_01v8_lvt w=21 l=0.35 nf=4 m=1 ad=3.045 as=4.568 pd=22.16 ps=33.24
xsn_0 sn0 f0 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 m=1 ad=1.16 as=2.32 pd=8.58 ps=17.16
xsp_0 sp0 fb0 vosc vosc sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 nf=4 m=1 ad=5.22 as=7.83 pd=37.16 ps=55.74
xin_0 fb0 f0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xip_0 fb0 f0 vosc vosc sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmn1_1 tp tn sn1 vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 nf=2 m=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
xmn2_1 tn tp sn1 vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 nf=2 m=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
xmp1_1 tp tn sp1 vosc sky130_fd_pr__pfet_01v8_lvt w=21 l=0.35 nf=4 m=2 ad=3.045 as=4.568 pd=22.16 ps=33.24
xmp2_1 tn tp sp1 vosc sky130_fd_pr__pfet_01v8_lvt w=21 l=0.35 nf=4 m=2 ad=3.045 as=4.568 pd=22.16 ps=33.24
xsn_1 sn1 f1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 m=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xsp_1 sp1 fb1 vosc vosc sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 nf=4 m=2 ad=5.22 as=7.83 pd=37.16 ps=55.74
xin_1 fb1 f1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xip_1 fb1 f1 vosc vosc sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmn1_2 tp tn sn2 vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 nf=2 m=4 ad=2.03 as=4.06 pd=14.58 ps=29.16
xmn2_2 tn tp sn2 vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 nf=2 m=4 ad=2.03 as=4.06 pd=14.58 ps=29.16
xmp1_2 tp tn sp2 vosc sky130_fd_pr__pfet_01v8_lvt w=21 l=0.35 nf=4 m=4 ad=3.045 as=4.568 pd=22.16 ps=33.24
xmp2_2 tn tp sp2 vosc sky130_fd_pr__pfet_01v8_lvt w=21 l=0.35 nf=4 m=4 ad=3.045 as=4.568 pd=22.16 ps=33.24
xsn_2 sn2 f2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 m=4 ad=1.16 as=2.32 pd=8.58 ps=17.16
xsp_2 sp2 fb2 vosc vosc sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 nf=4 m=4 ad=5.22 as=7.83 pd=37.16 ps=55.74
xin_2 fb2 f2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xip_2 fb2 f2 vosc vosc sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmn1_3 tp tn sn3 vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 nf=2 m=8 ad=2.03 as=4.06 pd=14.58 ps=29.16
xmn2_3 tn tp sn3 vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 nf=2 m=8 ad=2.03 as=4.06 pd=14.58 ps=29.16
xmp1_3 tp tn sp3 vosc sky130_fd_pr__pfet_01v8_lvt w=21 l=0.35 nf=4 m=8 ad=3.045 as=4.568 pd=22.16 ps=33.24
xmp2_3 tn tp sp3 vosc sky130_fd_pr__pfet_01v8_lvt w=21 l=0.35 nf=4 m=8 ad=3.045 as=4.568 pd=22.16 ps=33.24
xsn_3 sn3 f3 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 m=8 ad=1.16 as=2.32 pd=8.58 ps=17.16
xsp_3 sp3 fb3 vosc vosc sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 nf=4 m=8 ad=5.22 as=7.83 pd=37.16 ps=55.74
xin_3 fb3 f3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xip_3 fb3 f3 vosc vosc sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
*
* ---- varactor: inversion-mode pfet_01v8, diffusions on vtune, well on vosc (R5), gates AC-coupled ----
* Two parts a side whose gates sit at different DC levels, so their C-V steps fall at different vtune and the
* gain is flatter than one part's (F4). L = 0.15: the widest C-V (Cmax/Cmin 2.5) and the highest Q.
* Part A (low half): gates on va, about 0 V when cold, rising with temperature (bias below): C-V step near 0.8-1.0 V.
*   520 um: about 60% of the gain; Cc = 2.4 pF keeps about 80% of the tank swing on the gate: two MIMs of
*   24.4 um (2 x 1191 um2 against one of 34.5 um, 1190 um2): the kit's MIM generator draws at most 30 um a side
* Part B (high half): gates on vd = vosc - |Vsg| of a pfet_01v8 diode (about 0.6 V at tt): step near 1.3-1.4 V.
*   440 um; Cc = 1.5 pF (27.2 um)
* Gate resistors: Rg*(Cc + Cv) plus the bias node's resistance set the gate network's pole (F12):
*   A: 1.2 kohm (4.1 um) with va's 0.26 kohm, B: 1.4 kohm (4.9 um) with vd's 0.3 kohm: 4-6 ns, poles
*   25-42 MHz over the corners (AC at the operating point), ten times the loop's 2 MHz. They cost 8% of the
*   excess gain (3.52 against 3.83 with 20 kohm, ss_hot band 0).
* At vtune 1.4 V and a gate trough of -0.5 V the oxide sees 1.9 V: no part is biased lower than vss.
xccap tp gap sky130_fd_pr__cap_mim_m3_1 w=24.4 l=24.4 m=2
xccan tn gan sky130_fd_pr__cap_mim_m3_1 w=24.4 l=24.4 m=2
xvap vtune gap vtune vosc sky130_fd_pr__pfet_01v8 w=520 l=0.15 nf=65 ad=76.56 as=76.56 pd=547.1 ps=547.1
xvan vtune gan vtune vosc sky130_fd_pr__pfet_01v8 w=520 l=0.15 nf=65 ad=76.56 as=76.56 pd=547.1 ps=547.1
xrgap gap va vss sky130_fd_pr__res_high_po w=1.41 l=4.1
xrgan gan va vss sky130_fd_pr__res_high_po w=1.41 l=4.1
xccbp tp gbp sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2
xccbn tn gbn sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2
xvbp vtune gbp vtune vosc sky130_fd_pr__pfet_01v8 w=440 l=0.15 nf=55 ad=64.96 as=64.96 pd=464.2 ps=464.2
xvbn vtune gbn vtune vosc sky130_fd_pr__pfet_01v8 w=440 l=0.15 nf=55 ad=64.96 as=64.96 pd=464.2 ps=464.2
xrgbp gbp vd vss sky130_fd_pr__res_high_po w=1.41 l=4.9
xrgbn gbn vd vss sky130_fd_pr__res_high_po w=1.41 l=4.9
*
* ---- varactor bias: tracks |Vtp|, so the C-V steps stay put in vtune as temperature moves |Vtp| ----
* vd = vosc - Vsg: the diode is pfet_01v8 at L = 0.15 like the varactor; vd rises about 2 mV/K (|Vtp| falls
*   1.5 mV/K), so part B slightly over-tracks; 40 um at about 0.11 mA (5.9 kohm, 5 um) gives vd 0.3 kohm
* va = vd - Vgs of an NMOS follower into 0.26 kohm: 0 V at -40 C (follower off, the part's lowest C-V), then
*   rising with temperature, so part A tracks in the warm half; 100 um keeps Vgs near 0.55 V at 0.1-0.6 mA
xpb vd vd vosc vosc sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xrd vd vss vss sky130_fd_pr__res_high_po w=0.35 l=5
xnf vosc vd va vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
xra va vss vss sky130_fd_pr__res_high_po w=2.85 l=1.0
*
* ---- band bank: bit k is 2^k units, unit = 68 fF a side (5.7 x 5.7 um) ----
* 15 equal steps (so steps rise as f^3) of 20-40 MHz; each band spans 160-310 MHz of vtune.
* The span at vmid (band 0 to 15, 11-16%) covers the spread of the conditions (corner, temperature and the
* trimmed code move f at vmid by about 10%), so 3.2 GHz sits at vmid in some band at every corner.
* The switch gate sits on vosc; the bit drives the switch's drain and source through Rb: b = 0 pulls them
* to 0 (switch on, unit in: lower band), b = 1 pulls them to vdd (switch off and reverse-biased over the
* whole swing: higher band). This gives band code up = frequency up without an inverter.
* unit switch 20 um: Ron about 50 ohm at Vgs = 1.4 V; its drain and source junctions and the plates' wiring
*   are the unit's off-state capacitance, which holds band 15 down; 30 um (first cut) gave band 0 less loss,
*   which matters less now that band 0 sits 200 MHz higher (excess gain at ss_cold band 0: 3.17)
* Rb = 46 kohm (50 um): loads each node with > 11 kohm with all four bits off; 25 ns to switch bit 3
xcb0p tp x0 sky130_fd_pr__cap_mim_m3_1 w=5.7 l=5.7 m=1
xcb0n tn y0 sky130_fd_pr__cap_mim_m3_1 w=5.7 l=5.7 m=1
xsb0 x0 vosc y0 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 m=1 ad=2.9 as=4.35 pd=21.16 ps=31.74
xrb0p x0 b0 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrb0n y0 b0 vss sky130_fd_pr__res_high_po w=0.35 l=50
xcb1p tp x1 sky130_fd_pr__cap_mim_m3_1 w=5.7 l=5.7 m=2
xcb1n tn y1 sky130_fd_pr__cap_mim_m3_1 w=5.7 l=5.7 m=2
xsb1 x1 vosc y1 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 m=2 ad=2.9 as=4.35 pd=21.16 ps=31.74
xrb1p x1 b1 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrb1n y1 b1 vss sky130_fd_pr__res_high_po w=0.35 l=50
xcb2p tp x2 sky130_fd_pr__cap_mim_m3_1 w=5.7 l=5.7 m=4
xcb2n tn y2 sky130_fd_pr__cap_mim_m3_1 w=5.7 l=5.7 m=4
xsb2 x2 vosc y2 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 m=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xrb2p x2 b2 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrb2n y2 b2 vss sky130_fd_pr__res_high_po w=0.35 l=50
xcb3p tp x3 sky130_fd_pr__cap_mim_m3_1 w=5.7 l=5.7 m=8
xcb3n tn y3 sky130_fd_pr__cap_mim_m3_1 w=5.7 l=5.7 m=8
xsb3 x3 vosc y3 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 m=8 ad=2.9 as=4.35 pd=21.16 ps=31.74
xrb3p x3 b3 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrb3n y3 b3 vss sky130_fd_pr__res_high_po w=0.35 l=50
*
* ---- DC path of the tank at every finger code (code 0 included): 46 kohm (50 um) to vosc and to vss;
* with the coil between tp and tn the tank rests at vosc/2; loads the tank with 92 kohm differential
xrtp tp vosc vss sky130_fd_pr__res_high_po w=0.35 l=50
xrtn tn vss vss sky130_fd_pr__res_high_po w=0.35 l=50
*
* No wire loads here: the drawn core (layout/osc_core.tcl) and its extraction carry the wiring's
* capacitance wherever the extracted netlist is simulated.
.ends osc_core
