* osc_core: complementary LC core without tail, gm fingers, MIM band bank, split AC-coupled I-MOS varactor
* Bits b0-b3 and f0-f3 arrive at 0/vdd and are levelled to vosc by minimum inverters on vosc, so that no node of
* the core is biased from vdd. Band code up = frequency up; finger code 15 = full gain. vtune up = capacitance up.
* Junction areas: ad = ceil(nf/2)*(w/nf)*0.29, as = (floor(nf/2)+1)*(w/nf)*0.29 um2, pd/ps = 2*(w/nf + 0.29) per stripe.
.subckt osc_core tp tn vosc vss vtune b0 b1 b2 b3 f0 f1 f2 f3
*
* ---- gm fingers: finger k is 2^k units (m = 1, 2, 4, 8) ----
* unit NMOS pair lvt 14/0.15: the PMOS sets the current, more NMOS width adds capacitance, not gm
* unit PMOS pair lvt 21/0.35: 15 units give excess gain 3.16 at ss_cold, band 0
* NMOS source switch 10/0.15: Ron about 100 ohm a unit at Vgs = vosc
* PMOS source switch lvt 36/0.35 at Vsg = vosc, 1.5 times the PMOS unit
* inverters on vosc, minimum size: fb = not f gates the PMOS switch, fv = f at vosc gates the NMOS switch
xmn1_0 tp tn sn0 vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 nf=2 m=1 ad=2.03 as=4.06 pd=14.58 ps=29.16
xmn2_0 tn tp sn0 vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 nf=2 m=1 ad=2.03 as=4.06 pd=14.58 ps=29.16
xmp1_0 tp tn sp0 vosc sky130_fd_pr__pfet_01v8_lvt w=21 l=0.35 nf=4 m=1 ad=3.045 as=4.568 pd=22.16 ps=33.24
xmp2_0 tn tp sp0 vosc sky130_fd_pr__pfet_01v8_lvt w=21 l=0.35 nf=4 m=1 ad=3.045 as=4.568 pd=22.16 ps=33.24
xsn_0 sn0 fv0 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 m=1 ad=1.45 as=2.9 pd=10.58 ps=21.16
xsp_0 sp0 fb0 vosc vosc sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 nf=4 m=1 ad=5.22 as=7.83 pd=37.16 ps=55.74
xin_0 fb0 f0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xip_0 fb0 f0 vosc vosc sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfn_0 fv0 fb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfp_0 fv0 fb0 vosc vosc sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmn1_1 tp tn sn1 vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 nf=2 m=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
xmn2_1 tn tp sn1 vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 nf=2 m=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
xmp1_1 tp tn sp1 vosc sky130_fd_pr__pfet_01v8_lvt w=21 l=0.35 nf=4 m=2 ad=3.045 as=4.568 pd=22.16 ps=33.24
xmp2_1 tn tp sp1 vosc sky130_fd_pr__pfet_01v8_lvt w=21 l=0.35 nf=4 m=2 ad=3.045 as=4.568 pd=22.16 ps=33.24
xsn_1 sn1 fv1 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 m=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xsp_1 sp1 fb1 vosc vosc sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 nf=4 m=2 ad=5.22 as=7.83 pd=37.16 ps=55.74
xin_1 fb1 f1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xip_1 fb1 f1 vosc vosc sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfn_1 fv1 fb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfp_1 fv1 fb1 vosc vosc sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmn1_2 tp tn sn2 vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 nf=2 m=4 ad=2.03 as=4.06 pd=14.58 ps=29.16
xmn2_2 tn tp sn2 vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 nf=2 m=4 ad=2.03 as=4.06 pd=14.58 ps=29.16
xmp1_2 tp tn sp2 vosc sky130_fd_pr__pfet_01v8_lvt w=21 l=0.35 nf=4 m=4 ad=3.045 as=4.568 pd=22.16 ps=33.24
xmp2_2 tn tp sp2 vosc sky130_fd_pr__pfet_01v8_lvt w=21 l=0.35 nf=4 m=4 ad=3.045 as=4.568 pd=22.16 ps=33.24
xsn_2 sn2 fv2 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 m=4 ad=1.45 as=2.9 pd=10.58 ps=21.16
xsp_2 sp2 fb2 vosc vosc sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 nf=4 m=4 ad=5.22 as=7.83 pd=37.16 ps=55.74
xin_2 fb2 f2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xip_2 fb2 f2 vosc vosc sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfn_2 fv2 fb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfp_2 fv2 fb2 vosc vosc sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmn1_3 tp tn sn3 vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 nf=2 m=8 ad=2.03 as=4.06 pd=14.58 ps=29.16
xmn2_3 tn tp sn3 vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 nf=2 m=8 ad=2.03 as=4.06 pd=14.58 ps=29.16
xmp1_3 tp tn sp3 vosc sky130_fd_pr__pfet_01v8_lvt w=21 l=0.35 nf=4 m=8 ad=3.045 as=4.568 pd=22.16 ps=33.24
xmp2_3 tn tp sp3 vosc sky130_fd_pr__pfet_01v8_lvt w=21 l=0.35 nf=4 m=8 ad=3.045 as=4.568 pd=22.16 ps=33.24
xsn_3 sn3 fv3 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 m=8 ad=1.45 as=2.9 pd=10.58 ps=21.16
xsp_3 sp3 fb3 vosc vosc sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 nf=4 m=8 ad=5.22 as=7.83 pd=37.16 ps=55.74
xin_3 fb3 f3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xip_3 fb3 f3 vosc vosc sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfn_3 fv3 fb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfp_3 fv3 fb3 vosc vosc sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
*
* ---- varactor: inversion-mode pfet_01v8, diffusions on vtune, well on vosc, gates AC-coupled ----
* Two parts a side whose gates sit at different DC levels, so their C-V steps fall at different vtune and the
* gain is flatter than one part's. L = 0.15: the widest C-V (Cmax/Cmin 2.5) and the highest Q.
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
* 15 equal steps of 20-40 MHz (steps rise as f^3); each band spans 160-310 MHz of vtune
* the span at vmid, 11-16%, covers corner, temperature and trim, so 3.2 GHz sits at vmid in some band
* inverters on vosc, minimum size: bg = not b gates the switch, bv = b at vosc biases its drain and source
*   through Rb. b = 0: gate at vosc, plates' switch side at 0, unit in. b = 1: gate at 0, switch side at
*   vosc, so the switch stays off and its junctions reverse-biased while the side swings with the tank
* unit switch 20/0.15: Ron about 50 ohm at Vgs = vosc; its junctions are the unit's off capacitance
* Rb 46 kohm (50 um): more than 11 kohm on each tank node with all four units out; 25 ns to switch bit 3
xcb0p tp x0 sky130_fd_pr__cap_mim_m3_1 w=5.7 l=5.7 m=1
xcb0n tn y0 sky130_fd_pr__cap_mim_m3_1 w=5.7 l=5.7 m=1
xsb0 x0 bg0 y0 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 m=1 ad=2.9 as=4.35 pd=21.16 ps=31.74
xrb0p x0 bv0 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrb0n y0 bv0 vss sky130_fd_pr__res_high_po w=0.35 l=50
xgn_0 bg0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgp_0 bg0 b0 vosc vosc sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbn_0 bv0 bg0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbp_0 bv0 bg0 vosc vosc sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xcb1p tp x1 sky130_fd_pr__cap_mim_m3_1 w=5.7 l=5.7 m=2
xcb1n tn y1 sky130_fd_pr__cap_mim_m3_1 w=5.7 l=5.7 m=2
xsb1 x1 bg1 y1 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 m=2 ad=2.9 as=4.35 pd=21.16 ps=31.74
xrb1p x1 bv1 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrb1n y1 bv1 vss sky130_fd_pr__res_high_po w=0.35 l=50
xgn_1 bg1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgp_1 bg1 b1 vosc vosc sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbn_1 bv1 bg1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbp_1 bv1 bg1 vosc vosc sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xcb2p tp x2 sky130_fd_pr__cap_mim_m3_1 w=5.7 l=5.7 m=4
xcb2n tn y2 sky130_fd_pr__cap_mim_m3_1 w=5.7 l=5.7 m=4
xsb2 x2 bg2 y2 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 m=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xrb2p x2 bv2 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrb2n y2 bv2 vss sky130_fd_pr__res_high_po w=0.35 l=50
xgn_2 bg2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgp_2 bg2 b2 vosc vosc sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbn_2 bv2 bg2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbp_2 bv2 bg2 vosc vosc sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xcb3p tp x3 sky130_fd_pr__cap_mim_m3_1 w=5.7 l=5.7 m=8
xcb3n tn y3 sky130_fd_pr__cap_mim_m3_1 w=5.7 l=5.7 m=8
xsb3 x3 bg3 y3 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 m=8 ad=2.9 as=4.35 pd=21.16 ps=31.74
xrb3p x3 bv3 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrb3n y3 bv3 vss sky130_fd_pr__res_high_po w=0.35 l=50
xgn_3 bg3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgp_3 bg3 b3 vosc vosc sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbn_3 bv3 bg3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbp_3 bv3 bg3 vosc vosc sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
*
* ---- DC path of the tank at every finger code (code 0 included): 46 kohm (50 um) to vosc and to vss;
* with the coil between tp and tn the tank rests at vosc/2; loads the tank with 92 kohm differential
xrtp tp vosc vss sky130_fd_pr__res_high_po w=0.35 l=50
xrtn tn vss vss sky130_fd_pr__res_high_po w=0.35 l=50
*
* No wire loads here: the drawn core (layout/osc_core.tcl) and its extraction carry the wiring's
* capacitance wherever the extracted netlist is simulated.
.ends osc_core
