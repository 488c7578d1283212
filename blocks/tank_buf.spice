* tank_buf: CML buffer on the LC tank, AC-coupled (see pinclock: architecture, section 3)
* ports: vclk vss tp tn op on vbn
* The tank sits at 0.70 V common mode. An NMOS pair on it would need its tail at 0.70 - Vgs,
* below 0 V (Vgs of the pair at 1 mA is 0.84 to 0.91 V, low-threshold, with body effect). The
* tank is therefore coupled through MIM capacitors and the pair's gates are re-biased at vclk
* through high-value resistors: the tail node sits at vclk - Vgs = 0.48 to 0.57 V over the
* corners, where the mirror tail still gives 1.94 to 1.97 mA of its 2 mA. The coupling capacitor in series with the pair's gate keeps the load on each
* tank node near 20 fF. op follows tp.
.subckt tank_buf vclk vss tp tn op on vbn
* coupling: 5 x 5 um MIM = 50 fF at 2 fF/um2; with ~30 fF of gate it passes 50/80 = 0.6 of the
* tank swing and presents 50*30/80 = 19 fF to the tank
xcp tp gp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcn tn gn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* gate bias to vclk: 0.35 x 21 um = 0.72 k head + 21.2 k body = 21.9 kohm; with 80 fF on the
* gate the coupling corner is 1/(2 pi 21.9k 80f) = 91 MHz, 29x below 2.6 GHz
xrbp gp vclk vss sky130_fd_pr__res_high_po w=0.35 l=21
xrbn gn vclk vss sky130_fd_pr__res_high_po w=0.35 l=21
* pair: low-threshold 20/0.15 um, 1 mA each at balance; Vgs 0.84-0.91 V leaves the tail >= 0.45 V
xm1 on gp s vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4
xm2 op gn s vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4
* tail: 100 units of the vbn device (20 uA each) = 2.0 mA at Vds = vbn, 1.9 mA at Vds = 0.45 V
xmt s vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=100
* loads: 2 mA x 250 ohm = 0.50 V swing below vclk; 2.85 x 0.94 um = 115 ohm head + 135 ohm body;
* with ~60 fF of divider clock gates and converter input the output pole is 1/(2 pi 250 60f) = 10.6 GHz
xrlp op vclk vss sky130_fd_pr__res_high_po w=2.85 l=0.94
xrln on vclk vss sky130_fd_pr__res_high_po w=2.85 l=0.94
.ends tank_buf
