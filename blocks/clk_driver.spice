* clk_driver: tapered inverter chain from cml2cmos into the ADC clock input (see pinclock: architecture, section 3)
* ports: vclk vdd vss in out
* Five inverters on vclk (b1..b4, a) and one last stage on vdd: out = in (six inversions), 0/vdd
* into 200 fF at 3.2 GHz. Only the last stage is on the raw rail, so only its delay moves with vdd.
* Last-stage PMOS: its gate reaches only vclk, leaving vdd - vclk = 0.31 to 0.53 V of Vsg (ss_hot
* at vclk 1.40 to ff_cold at 1.36). A pfet_01v8_hvt is used, whose |Vt| (0.75 V at ss_hot, 0.86 tt,
* 0.92 ff_cold, 1.06 ss_cold) keeps that residual Vsg at least 0.39 V below threshold: about 0.2 uA
* of leakage at the worst corner instead of 22 uA for a pfet_01v8, with its full vdd of drive when
* on. A capacitive shift of the gate was built first and dropped: its PMOS sees only about 1.15 V
* of Vsg when on and needs four times the gate load, which the 1.4 V chain cannot drive at the
* slow corners within 6 mW (pinclock notes, cmos, failures 2 and 3).
* Taper: at 1.36-1.40 V an inverter chain keeps full swing at 3.2 GHz at the slow corners only
* with fan-outs under 2 and PMOS/NMOS near 3.4 (PMOS/NMOS current 1/3.1 at tt, 1/4.5 at ss_cold,
* 1/2.4 at ss_hot). Fan-outs alternate light (1.4) and heavy (2.0) so that the slow PMOS-driven
* edges weigh the same on the paths to the rising and the falling output edge; the fifth
* inverter's left-over skew follows the last stage's own (hvt PMOS on vdd against NMOS on vclk)
* with the opposite sign, which keeps the duty cycle within 47.5-53.5% over the corners.
* Source and drain: per strip 0.29 um x finger width, perimeter 2 x finger width + 0.58 um;
* nf fingers have nf/2 + 1 source strips and (nf + 1)/2 drain strips (integer division).
.subckt clk_driver vclk vdd vss in out
* INV1: 10 um of gate (about 12 fF) for cml2cmos to drive; p/n 4 for the sharp input edge at ss_cold
xmn1 b1 in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp1 b1 in vclk vclk sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
* INV2: 13.5 um = 1.35 x INV1 (light stage), p/n 3.5
xmn2 b2 b1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmp2 b2 b1 vclk vclk sky130_fd_pr__pfet_01v8 w=10.5 l=0.15 nf=2 ad=1.52 as=3.04 pd=11.1 ps=22.2
* INV3: 28.5 um = 2.1 x INV2 (heavy stage), p/n 3.4
xmn3 b3 b2 vss vss sky130_fd_pr__nfet_01v8 w=6.5 l=0.15 nf=1 ad=1.88 as=1.88 pd=13.6 ps=13.6
xmp3 b3 b2 vclk vclk sky130_fd_pr__pfet_01v8 w=22 l=0.15 nf=4 ad=3.19 as=4.79 pd=23.2 ps=34.7
* INV4: 39 um = 1.37 x INV3 (light stage), p/n 3.3
xmn4 b4 b3 vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 nf=2 ad=1.3 as=2.61 pd=9.58 ps=19.2
xmp4 b4 b3 vclk vclk sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=5 ad=5.22 as=5.22 pd=37.7 ps=37.7
* INV5: 75 um = 1.9 x INV4 (heavy stage); drives the last stage's 76 um of gate (about 110 fF with
* the Miller charge of a 1.8 V swing) with 0/vclk edges of 60-80 ps
xmn5 a b4 vss vss sky130_fd_pr__nfet_01v8 w=17 l=0.15 nf=3 ad=3.29 as=3.29 pd=23.8 ps=23.8
xmp5 a b4 vclk vclk sky130_fd_pr__pfet_01v8 w=58 l=0.15 nf=10 ad=8.41 as=10.1 pd=60.9 ps=73.1
* last stage NMOS (gate at vclk): 20 um x 213 uA/um (ss_hot, 1.4 V) = 4.3 mA discharges the 235 fF
* (load and drains) by 1.37 V in 75 ps
xmno out a vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=3 ad=3.87 as=3.87 pd=27.8 ps=27.8
* last stage PMOS (hvt, see above): 56 um x 93 uA/um (ss_cold, Vsg 1.8 V, Vsd 0.9 V) = 5.2 mA,
* sized with MNO for equal 50% delays at tt
xmpo out a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=56 l=0.15 nf=9 ad=9.02 as=9.02 pd=65.1 ps=65.1
.ends clk_driver
