* clk_driver: tapered inverter chain from cml2cmos into the ADC clock input (see pinclock: architecture, section 3)
* ports: vclk vdd vss in out
* Five inverters on vclk (b1, b2, b3, b4, a) and one last stage on vdd: out = in (six inversions),
* 0/vdd into 200 fF at 3.2 GHz. Only the last stage is on the raw rail.
* Last-stage PMOS: its gate swings 0/vclk, so when it should be off it keeps vdd - vclk of Vsg,
* 0.31 V (ss_hot, vclk 1.40) to 0.53 V (ff_cold, vclk 1.36). Its threshold is shifted instead of
* its drive: a pfet_01v8_hvt, |Vt| 0.75 V (ss_hot), 0.86 (tt), 0.92 (ff_cold), 1.06 (ss_cold),
* keeps that Vsg at least 0.39 V below threshold, so it is off (leak_ua in bench clk_driver, at
* most 0.19 uA, against about 20 uA at ff_cold for a pfet_01v8 of this width), and it is on with
* the whole of vdd. Why it must be off: with a pfet_01v8 that residual Vsg holds the PMOS in weak
* inversion while out is low: a static current, exponential in vdd - vclk (5.7 uA at tt, 11 at
* ss_hot, 21.5 at ff_cold for 60 um at vclk 1.36 V), that the ripple on vdd modulates.
* A capacitive shift of the gate (MIM coupling and a clamp to vdd) was built and dropped: within
* 12 devices every clamp tried pumps charge onto pg, which settles 0.25-0.45 V above vdd, and the
* output then reaches only 44-89% of vdd (pinclock: CMOS clock-path notes, section Design failures).
* Taper: at vclk 1.36 V and ss_cold (PMOS |Vt| 0.85 V) a uniform chain of fan-out 2 loses its
* swing at 3.2 GHz; fan-outs here are 1.35 to 2.1 with PMOS/NMOS 3.3 to 4 (PMOS/NMOS current
* 1/3.1 at tt, 1/4.5 at ss_cold, 1/2.4 at ss_hot). Light and heavy stages alternate so that the
* slow PMOS-driven edges weigh alike on the paths to the rising and to the falling output edge;
* the fifth inverter's left-over skew moves with the corners as the last stage's own does (hvt
* PMOS on vdd against NMOS on vclk) and with the opposite sign on the duty cycle.
* Junction areas (house formula, as in osc_core): ad = ceil(nf/2)*(w/nf)*0.29, as = (floor(nf/2)+1)*(w/nf)*0.29
*   um2, pd/ps = 2*(w/nf + 0.29) um a stripe (drain on the inner stripes); with m the values are one
*   device's (m multiplies). 0.29 um is the gate-to-contact-centre pitch of the kit's Magic device
*   generator (0.145 um) twice, above the kit's minimum of 0.28 um (licon.11 + licon.1 + licon.11).
* Wire loads (estimates until drawn, at the end): 0.1 fF/um of wire plus 0.05 fF a contact, on every
*   internal net and output port; the rule and the lengths' floorplan in "pinclock: CMOS clock-path notes", section Wire loads.
.subckt clk_driver vclk vdd vss in out
* INV1: 10 um of gate, the load cml2cmos drives (cin_ff in bench clk_driver); p/n 4 for its sharp
* input edge at ss_cold
xmn1 b1 in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp1 b1 in vclk vclk sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* INV2: 13.5 um = 1.35 x INV1 (light stage), p/n 3.5
xmn2 b2 b1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmp2 b2 b1 vclk vclk sky130_fd_pr__pfet_01v8 w=10.5 l=0.15 nf=2 ad=1.522 as=3.045 pd=11.08 ps=22.16
* INV3: 28.5 um = 2.1 x INV2 (heavy stage), p/n 3.4
xmn3 b3 b2 vss vss sky130_fd_pr__nfet_01v8 w=6.5 l=0.15 nf=1 ad=1.885 as=1.885 pd=13.58 ps=13.58
xmp3 b3 b2 vclk vclk sky130_fd_pr__pfet_01v8 w=22 l=0.15 nf=4 ad=3.19 as=4.785 pd=23.16 ps=34.74
* INV4: 39 um = 1.37 x INV3 (light stage), p/n 3.3
xmn4 b4 b3 vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16
xmp4 b4 b3 vclk vclk sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=5 ad=5.22 as=5.22 pd=37.74 ps=37.74
* INV5: 75 um = 1.9 x INV4 (heavy stage); drives the last stage's 76 um of gate, about 110 fF with
* the Miller charge of the 1.8 V output swing
xmn5 a b4 vss vss sky130_fd_pr__nfet_01v8 w=17 l=0.15 nf=3 ad=3.287 as=3.287 pd=23.83 ps=23.83
xmp5 a b4 vclk vclk sky130_fd_pr__pfet_01v8 w=58 l=0.15 nf=10 ad=8.41 as=10.09 pd=60.9 ps=73.08
* last-stage NMOS, gate at 0/vclk: 20 um x 213 uA/um (ss_hot, 1.4 V) = 4.3 mA pulls the 200 fF load
* and about 35 fF of drains down by 1.37 V (10-90%) in 75 ps; 70 ps measured at tt, 85 at ss_hot
xmno out a vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=3 ad=3.867 as=3.867 pd=27.83 ps=27.83
* last-stage PMOS (hvt, see above): 56 um x 93 uA/um (ss_cold, Vsg 1.8 V, Vsd 0.9 V) = 5.2 mA;
* 56/20 is the ratio that, with the chain, keeps the duty cycle within 48-53.5% over the corners
xmpo out a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=56 l=0.15 nf=9 ad=9.022 as=9.022 pd=65.12 ps=65.12
* ---- wire loads, estimates until drawn: 0.1 fF/um + 0.05 fF a contact (device terminals on the net,
*      m counted, and the port); series stacks' inner nodes are shared diffusion, no wire ----
* b1: INV1 to INV2: 5 um, 4 contacts
cw_b1 b1 vss 0.7f
* b2: INV2 to INV3: 5 um, 4 contacts
cw_b2 b2 vss 0.7f
* b3: INV3 to INV4's 7 fingers: 10 um, 4 contacts
cw_b3 b3 vss 1.2f
* b4: INV4 to INV5's 13 fingers: 10 um, 4 contacts
cw_b4 b4 vss 1.2f
* a: INV5 to the last stage's 12 fingers: 20 um, 4 contacts
cw_a a vss 2.2f
* out: the last stage's drain strap, in the cell: 15 um, 3 contacts
cw_out out vss 1.6f
.ends clk_driver
