* cml2cmos: CML to rail-to-rail CMOS on vclk (see pinclock: architecture, section 3)
* ports: vclk vss ip in out
* On a 1.36 V rail at ss_cold the standard PMOS threshold is ~0.98 V, so no inverter can amplify
* a 0.5 V CML swing around its switching point (it carries < 1 uA there). The gain stage is an
* NMOS with a resistor pull-up, which works at every corner: in is AC-coupled to its gate, biased
* by a replica (one unit of the same NMOS and resistor). x swings from ~0.2 V to ~1.3 V and two
* inverters of similar fan-out square it, their rise/fall skews cancelling. out follows ip; ip
* carries only a dummy capacitor so that both CML outputs see the same load. The cell has no
* bias port: the replica draws its own 36 uA.
.subckt cml2cmos vclk vss ip in out
* coupling: 5 x 10 um MIM = 100 fF against ~50 fF of gate (Miller included): passes 0.67 of the swing
xcc in g sky130_fd_pr__cap_mim_m3_1 w=5 l=10
* dummy on ip: 4 x 4 um = 32 fF, equal to the 100 fF in series with ~50 fF seen on in
xcd ip vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* gate bias from the replica: 0.35 x 40 um = 40.8 kohm; 40.8k x 150 fF = 6 ns, corner 26 MHz
xrb g vb vss sky130_fd_pr__res_high_po w=0.35 l=40
* replica: one 1/0.15 um low-threshold NMOS diode on 0.35 x 16 um = 16.9 kohm: (1.4 - 0.8)/16.9k = 36 uA
xrr vb vclk vss sky130_fd_pr__res_high_po w=0.35 l=16
xmr vb vb vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
* gain stage: 16 replica units; each resistor unit 2% longer (16.3 um: 17.2 k / 16 = 1.08 kohm),
* which puts x 10 mV below vb (0.76-0.79 V), at the first inverter's threshold (0.75-0.80 V)
xrm x vclk vss sky130_fd_pr__res_high_po w=0.35 l=16.3 m=16
xmm x g vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 m=16
* first inverter: low-threshold PMOS 6/0.35 um (|Vt| 0.66 V at ss_cold) so that x's low of
* ~0.2 V still turns it on hard; NMOS 2/0.15 um
xm5 y x vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
xm6 y x vclk vclk sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35
* output inverter 2/6 um: clk_driver's 10 um input (~13 fF) or div_tspc2's 6 um clock (~8 fF) plus its
* own ~8 fF: fan-out ~1.3-1.6, like the first inverter driving this one (~14 fF plus its own)
xm7 out y vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
xm8 out y vclk vclk sky130_fd_pr__pfet_01v8 w=6 l=0.15
.ends cml2cmos
