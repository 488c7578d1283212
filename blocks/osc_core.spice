* osc_core: complementary LC core without tail: 4 binary gm fingers, 4-bit MIM band bank, AC-coupled I-MOS varactor
* (see pinclock: architecture, section Blocks; pinclock: design review, R5 R10 R11)
* ports: tp tn vosc vss vtune b0 b1 b2 b3 f0 f1 f2 f3
* tp tn: tank (coil outside); vosc: 1.40 V from ldo_osc; vtune: 0.4-1.4 V, capacitance rises with vtune (Kvco < 0)
* b0-b3: band code, 0/vdd, code up = frequency up; f0-f3: finger code, 0/vdd, f0 = 1 unit ... f3 = 8 units, 15 = full gain
.subckt osc_core tp tn vosc vss vtune b0 b1 b2 b3 f0 f1 f2 f3
*
* ---- gm fingers: finger k is 2^k units (m = 1, 2, 4, 8) ----
* unit NMOS pair: lvt, L = 0.15: 30 um gives gm about 1.1 mS at ss_cold's 0.68 V common mode, so 15 units
*   give excess gain >= 3 at ss_cold and ss_hot in band 0; L = 0.15 keeps gate area (and its drift) low
* unit PMOS pair: lvt (1.8 V pfet leaves no headroom: Vtn + |Vtp| = 1.60 V at ss_cold > vosc); 16 um at
*   the lvt minimum L = 0.35 sets the common mode near vosc/2 (0.66-0.68 V) against the NMOS
* NMOS source switch: 8 um at Vgs = vdd: under 35 mV drop at the finger's peak current
* PMOS source switch: lvt 24 um at Vsg = vosc: under 70 mV drop (ss_hot); gate from an inverter on vosc
* inverter: minimum devices; f at vdd (> vosc) turns its PMOS fully off
xmn1_0 tp tn sn0 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 m=1
xmn2_0 tn tp sn0 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 m=1
xmp1_0 tp tn sp0 vosc sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 m=1
xmp2_0 tn tp sp0 vosc sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 m=1
xsn_0 sn0 f0 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 m=1
xsp_0 sp0 fb0 vosc vosc sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=4 m=1
xin_0 fb0 f0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xip_0 fb0 f0 vosc vosc sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xmn1_1 tp tn sn1 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 m=2
xmn2_1 tn tp sn1 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 m=2
xmp1_1 tp tn sp1 vosc sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 m=2
xmp2_1 tn tp sp1 vosc sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 m=2
xsn_1 sn1 f1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 m=2
xsp_1 sp1 fb1 vosc vosc sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=4 m=2
xin_1 fb1 f1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xip_1 fb1 f1 vosc vosc sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xmn1_2 tp tn sn2 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 m=4
xmn2_2 tn tp sn2 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 m=4
xmp1_2 tp tn sp2 vosc sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 m=4
xmp2_2 tn tp sp2 vosc sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 m=4
xsn_2 sn2 f2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 m=4
xsp_2 sp2 fb2 vosc vosc sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=4 m=4
xin_2 fb2 f2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xip_2 fb2 f2 vosc vosc sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xmn1_3 tp tn sn3 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 m=8
xmn2_3 tn tp sn3 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 m=8
xmp1_3 tp tn sp3 vosc sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 m=8
xmp2_3 tn tp sp3 vosc sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 m=8
xsn_3 sn3 f3 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 m=8
xsp_3 sp3 fb3 vosc vosc sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=4 m=8
xin_3 fb3 f3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xip_3 fb3 f3 vosc vosc sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
*
* ---- varactor: inversion-mode pfet_01v8, diffusions on vtune, well on vosc (R5), gate AC-coupled ----
* With the gate on the tank (0.66 V common mode) the channel inverts only for vtune > 1.3 V: no slope at
* 0.4 V. Coupled through Cc and held at vss by Rg, the C-V midpoint sits at vtune = |Vtp| = 0.8-1.0 V and
* the 1 V pp gate swing spreads it over 0.4-1.4 V. L = 0.15 gives the widest C-V spread (Cmax/Cmin 2.5).
* W = 630 um per side: 140-150 fF differential over 0.4-1.4 V, so band 0 spans > 100 MHz at 2.93 GHz
* Cc = 2.3 pF (34 x 34 um): 4.5 x the varactor's largest capacitance, keeps 80% of its range
* Rg = 28 kohm (30 um): Rg*(Cc+Cv) = 75 ns holds the gate's mean; loads the tank with > 35 kohm a side
xccp tp gp sky130_fd_pr__cap_mim_m3_1 w=34 l=34
xccn tn gn sky130_fd_pr__cap_mim_m3_1 w=34 l=34
xvp vtune gp vtune vosc sky130_fd_pr__pfet_01v8 w=630 l=0.15 nf=70
xvn vtune gn vtune vosc sky130_fd_pr__pfet_01v8 w=630 l=0.15 nf=70
xrgp gp vss vss sky130_fd_pr__res_high_po w=0.35 l=30
xrgn gn vss vss sky130_fd_pr__res_high_po w=0.35 l=30
*
* ---- band bank: bit k is 2^k units, unit = 65 fF a side (5.7 x 5.7 um), 32 fF differential ----
* 15 steps of 30 fF (equal capacitance, so steps rise as f^3) span 0.46 pF; the varactor's 0.15 pF gives
* each band about 80% overlap with the next.
* The switch gate sits on vosc; the bit drives the switch's drain and source through Rb: b = 0 pulls them
* to 0 (switch on, unit in: lower band), b = 1 pulls them to vdd (switch off and reverse-biased over the
* whole swing: higher band). This gives band code up = frequency up without an inverter.
* unit switch 15 um: Ron about 70 ohm at Vgs = 1.4 V, tau = Ron*Cu/2 = 2 ps, under 0.4 mS loss in band 0
* Rb = 46 kohm (50 um): loads each node with > 11 kohm with all four bits off; 25 ns to switch bit 3
xcb0p tp x0 sky130_fd_pr__cap_mim_m3_1 w=5.7 l=5.7 m=1
xcb0n tn y0 sky130_fd_pr__cap_mim_m3_1 w=5.7 l=5.7 m=1
xsb0 x0 vosc y0 vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=3 m=1
xrb0p x0 b0 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrb0n y0 b0 vss sky130_fd_pr__res_high_po w=0.35 l=50
xcb1p tp x1 sky130_fd_pr__cap_mim_m3_1 w=5.7 l=5.7 m=2
xcb1n tn y1 sky130_fd_pr__cap_mim_m3_1 w=5.7 l=5.7 m=2
xsb1 x1 vosc y1 vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=3 m=2
xrb1p x1 b1 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrb1n y1 b1 vss sky130_fd_pr__res_high_po w=0.35 l=50
xcb2p tp x2 sky130_fd_pr__cap_mim_m3_1 w=5.7 l=5.7 m=4
xcb2n tn y2 sky130_fd_pr__cap_mim_m3_1 w=5.7 l=5.7 m=4
xsb2 x2 vosc y2 vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=3 m=4
xrb2p x2 b2 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrb2n y2 b2 vss sky130_fd_pr__res_high_po w=0.35 l=50
xcb3p tp x3 sky130_fd_pr__cap_mim_m3_1 w=5.7 l=5.7 m=8
xcb3n tn y3 sky130_fd_pr__cap_mim_m3_1 w=5.7 l=5.7 m=8
xsb3 x3 vosc y3 vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=3 m=8
xrb3p x3 b3 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrb3n y3 b3 vss sky130_fd_pr__res_high_po w=0.35 l=50
*
* ---- fixed tank capacitance: 169 fF differential (9.2 x 9.2 um) places band 15 at 3.47 GHz (tt) ----
xcf tp tn sky130_fd_pr__cap_mim_m3_1 w=9.2 l=9.2
*
* ---- DC path of the tank at every finger code (code 0 included): 46 kohm (50 um) to vosc and to vss;
* with the coil between tp and tn the tank rests at vosc/2; loads the tank with 92 kohm differential
xrtp tp vosc vss sky130_fd_pr__res_high_po w=0.35 l=50
xrtn tn vss vss sky130_fd_pr__res_high_po w=0.35 l=50
*
* ---- wire load until drawn: 20 fF a node ----
cwp tp vss 20f
cwn tn vss 20f
.ends osc_core
