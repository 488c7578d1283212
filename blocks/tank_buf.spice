* tank_buf: CML buffer on the LC tank, AC-coupled (see pinclock: architecture, section 3)
* ports: vclk vss tp tn op on vbn
* The tank sits at 0.70 V common mode. An NMOS pair on it would need its tail at 0.70 - Vgs,
* below 0 V (Vgs of the pair at 1 mA is 0.84 to 0.91 V, low-threshold, with body effect). The
* tank is therefore coupled through MIM capacitors and the pair's gates are re-biased at vclk
* through high-value resistors: the tail node sits at vclk - Vgs = 0.48 to 0.57 V over the
* corners, where the mirror tail still gives 1.94 to 1.97 mA of its 2 mA. The coupling capacitor in series with the pair's gate keeps the load on each
* tank node near 20 fF. op follows tp.
* Junction areas (house formula, as in osc_core): ad = ceil(nf/2)*(w/nf)*0.29, as = (floor(nf/2)+1)*(w/nf)*0.29
*   um2, pd/ps = 2*(w/nf + 0.29) um a stripe (drain on the inner stripes); with m the values are one
*   device's (m multiplies). 0.29 um is the gate-to-contact-centre pitch of the kit's Magic device
*   generator (0.145 um) twice, above the kit's minimum of 0.28 um (licon.11 + licon.1 + licon.11).
* Wire loads (estimates until drawn, at the end): 0.1 fF/um of wire plus 0.05 fF a contact, on every
*   internal net and output port; the rule and the lengths' floorplan in "CML clock path notes", section Wire loads.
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
xm1 on gp s vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xm2 op gn s vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* tail: 100 units of the vbn device (20 uA each) = 2.0 mA at Vds = vbn, 1.9 mA at Vds = 0.45 V
xmt s vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=100 ad=0.58 as=0.58 pd=4.58 ps=4.58
* loads: 2 mA x 250 ohm = 0.50 V swing below vclk; 2.85 x 0.94 um = 115 ohm head + 135 ohm body;
* with ~60 fF of divider clock gates and converter input the output pole is 1/(2 pi 250 60f) = 10.6 GHz
xrlp op vclk vss sky130_fd_pr__res_high_po w=2.85 l=0.94
xrln on vclk vss sky130_fd_pr__res_high_po w=2.85 l=0.94
* ---- wire loads, estimates until drawn: 0.1 fF/um + 0.05 fF a contact (device terminals on the net,
*      m counted, and the port); series stacks' inner nodes are shared diffusion, no wire ----
* gp: coupling MIM's plate to the pair's gate and the bias resistor: 10 um, 3 contacts
cw_gp gp vss 1.1f
* gn: the same, other side: 10 um, 3 contacts
cw_gn gn vss 1.1f
* s: the pair's sources across the tail's 100 units: 20 um, 102 contacts
cw_s s vss 7.1f
* op: load resistor and drain, then 30 um to each of its two loads (div_cml2, the output path's cml2cmos): 60 um, 3 contacts
cw_op op vss 6.2f
* on: the same, other side: 60 um, 3 contacts
cw_on on vss 6.2f
.ends tank_buf
