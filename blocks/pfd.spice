* pfd: tristate phase-frequency detector on rising edges, with the wide flag
* (see pinclock: architecture, section Blocks; pinclock: design review, R4)
* ports: vclk vss ref div up upb dn dnb wide hold
* Each input sets its output through a dynamic true-single-phase stage: x precharges while the
* input is low; the rising input pulls qb low through x (up = 1); rst (up and dn both set)
* discharges x, which pulls qb high again. The loop qb -> rst -> (two inverters) -> x -> qb sets
* the overlap of up and dn (the reset pulse, 248-279 ps at tt, 1.40 V), long enough for the pump's
* switch drivers to carry it whole at every corner, so there is no dead zone (the first cut's three
* gates, 149-183 ps, left the pump's up switches half on at ss_hot: the pump's notes). up = not qb through an inverter, upb = qb through an always-on
* transmission gate of about the same delay, so that up and upb cross together (dn, dnb alike).
* wide: o = up or dn charges c through r; while rst is high (o is about to end) a clocked
* inverter samples c against a threshold into a held node. c passes the threshold when o has
* lasted longer than r and c allow, set so that wide = 1 for a phase error beyond 1 ns at tt
* (o lasts the phase error plus the reset pulse). wide is rewritten once a reference cycle, at
* the reset, 0.25-0.44 ns after the later input edge (unit_pfd), and holds until the next reset.
* hold (0/vdd, from the logic; pinclock: architecture, section Changes after the first cut): while
* hold = 1 the detector is held in reset, so the pump stays off during the calibration's counts:
* both x nodes are held low (qb high, up = dn = 0, rst = 0) and their precharge is cut. After hold
* falls, each side precharges once its input is low and fires on its next rising edge. wide keeps
* its value while held (no reset pulse rewrites it).
* vclk is 1.40 V (1.36-1.44 V); device widths in um, all at l = 0.15 unless noted.
* Junction areas (house formula, as in osc_core): ad = ceil(nf/2)*(w/nf)*0.29, as = (floor(nf/2)+1)*(w/nf)*0.29
*   um2, pd/ps = 2*(w/nf + 0.29) um a stripe (drain on the inner stripes); with m the values are one
*   device's (m multiplies). 0.29 um is the gate-to-contact-centre pitch of the kit's Magic device
*   generator (0.145 um) twice, above the kit's minimum of 0.28 um (licon.11 + licon.1 + licon.11).
* Wire loads (estimates until drawn, at the end): 0.1 fF/um of wire plus 0.05 fF a contact, on every
*   internal net and output port; the rule and the lengths' floorplan in "pinclock: edge-path cells", section Wire loads.
.subckt pfd vclk vss ref div up upb dn dnb wide hold
* ---- hold: one PMOS cuts both precharge paths (its gate at vdd, above vclk, so it is fully off);
* 1 um, in series with the two 0.5 um precharge devices, still charges x (~12 fF) in ~0.4 ns ----
xp0 hv hold vclk vclk sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* one 0.5 um NMOS a side holds x low; nothing else drives x while the precharge is cut
xn0u xu hold vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 m=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xn0d xd hold vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 m=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* ---- reference side (div side below is the same) ----
* x precharge, two series PMOS (ref low, rst low): 0.5 um each charges x (~12 fF) in ~0.3 ns,
* inside the 5 ns that ref is low; small, so the ref input sees ~1 fF from it
xp1u nu ref hv vclk sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 m=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp2u xu rst nu vclk sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 m=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* reset of x: 3 um pulls x (~12 fF) down in ~25 ps, a third of the reset loop
xn1u xu rstd vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 m=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* qb pull-up at reset: 6 um lifts qb (~15 fF: up inverter, NOR, NAND, TG) in ~35 ps
xp3u qbu xu vclk vclk sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 m=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* qb pull-down on the rising ref while x is high: series 2 um (ref, nearest qb) and 1.5 um
xn2u qbu ref n2u vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn3u n2u xu vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 m=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* up inverter, PMOS 3 : NMOS 0.9: its rise and fall match the transmission gate's, so upb
* crosses up within 3 ps at tt and 22 ps at the corners; drives a level shifter (~4 fF)
xp4u up qbu vclk vclk sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 m=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn4u up qbu vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 nf=1 m=1 ad=0.261 as=0.261 pd=2.38 ps=2.38
* upb: always-on transmission gate, PMOS 0.84 for the rising edge (its NMOS passes little above
* vclk - Vtn at ss_cold), NMOS 0.42 for the falling one; ~4 kohm into the level shifter's ~4 fF
xp5u upb vss qbu vclk sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn5u upb vclk qbu vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- divided-clock side ----
xp1d nd div hv vclk sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 m=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp2d xd rst nd vclk sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 m=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xn1d xd rstd vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 m=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp3d qbd xd vclk vclk sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 m=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xn2d qbd div n2d vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn3d n2d xd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 m=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp4d dn qbd vclk vclk sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 m=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn4d dn qbd vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 nf=1 m=1 ad=0.261 as=0.261 pd=2.38 ps=2.38
xp5d dnb vss qbd vclk sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn5d dnb vclk qbd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- reset ----
* rst = nor(qbu, qbd) = up and dn; two series PMOS of 6 um raise rst (~12 fF) in ~45 ps;
* 0.5 um NMOS end it as soon as either qb rises (its end does not set the pulse width)
xp6a p6 qbu vclk vclk sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 m=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xp6b rst qbd p6 vclk sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 m=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xn6a rst qbu vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 m=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xn6b rst qbd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 m=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* the reset's delay: two inverters from rst to the x pull-downs lengthen the reset pulse by about
* 95 ps (tt), so that the pump's switch drivers (blocks/lvlshift.spice, 0.8 pF at the end) carry the
* whole pulse at every corner; 1/0.5 um, then 2/1 um for the two 3 um gates
xp15 rstx rst vclk vclk sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn15 rstx rst vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 m=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp16 rstd rstx vclk vclk sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn16 rstd rstx vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* rstb = nand(up, dn): falls with rst and rises after it, so the clocked inverter of wide is
* open for the whole of rst (an inverter on rst opened it 50 ps late); 1 um series NMOS
xp7a rstb up vclk vclk sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp7b rstb dn vclk vclk sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn7a rstb up n7 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn7b n7 dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- wide ----
* o = up or dn = nand(qbu, qbd); its 2 um PMOS (~2 kohm) drives r, an eighth of r
xp8a o qbu vclk vclk sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp8b o qbd vclk vclk sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn8a o qbu n8 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn8b n8 qbd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* timer: r = 16.8 kohm (15.95 um of 0.35 um poly, 0.326 um after etch, at 325 ohm/sq, plus the head)
* into c = the channel of a 4 x 2 um NMOS with its gate on vclk (8 um2 x 8.4 fF/um2 = 67 fF; its
* oxide moves 3% over the corners, a MIM capacitor 11%); the length of r is set by simulation so
* that wide turns at 1.0 ns of phase error at tt (unit_pfd, tt; o lasts that plus the reset
* pulse); r follows res_high_po's
* +-14% sheet and +0.05%/K, which moves that point by -12%/+14% over the corners
xr9 o c vss sky130_fd_pr__res_high_po w=0.35 l=15.95
xc9 c vclk c vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 m=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* threshold: NMOS 2 um : PMOS 0.42 um switches at 0.59-0.62 V at all four corners (a 1:1
* inverter moves from 0.64 to 0.72 V); cb falls when c passes it
xp13 cb c vclk vclk sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn13 cb c vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* sample: clocked inverter, open while rst is high and rstb low: w = not cb = (c passed);
* 2 um / 1 um series stacks turn w (~4 fF) in ~30 ps, well inside the ~150 ps of rst
xp10a p10 cb vclk vclk sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp10b w rstb p10 vclk sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn10b w rst n10 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn10a n10 cb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* hold: wx = not w, and a clocked inverter from wx back to w, off while rst is high so that the
* sample never fights it; minimum devices: they hold w against leakage for one reference period
xp11 wx w vclk vclk sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn11 wx w vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp12a p12 wx vclk vclk sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp12b w rst p12 vclk sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn12b w rstb n12 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn12a n12 wx vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* output: wide = not wx, 1 : 0.5 um, drives a level shifter (~4 fF)
xp14 wide wx vclk vclk sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn14 wide wx vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 m=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* ---- wire loads, estimates until drawn: 0.1 fF/um + 0.05 fF a contact (device terminals on the net,
*      m counted, and the port); series stacks' inner nodes are shared diffusion, no wire ----
* hv: hold PMOS to both sides' precharge stacks: 10 um, 3 contacts
cw_hv hv vss 1.1f
* xu: x: precharge, reset and hold devices, qb pull-up and pull-down gates: 8 um, 5 contacts
cw_xu xu vss 1.1f
* xd: the same, divided-clock side: 8 um, 5 contacts
cw_xd xd vss 1.1f
* qbu: qb: up inverter, transmission gate, NOR, NAND: 15 um, 10 contacts
cw_qbu qbu vss 2f
* qbd: the same, divided-clock side: 15 um, 10 contacts
cw_qbd qbd vss 2f
* rst: NOR output to both precharge stacks, the reset inverter and the wide sample and hold switches: 20 um, 9 contacts
cw_rst rst vss 2.5f
* rstx: between the two reset inverters: 3 um, 4 contacts
cw_rstx rstx vss 0.5f
* rstd: to both sides' x pull-downs: 15 um, 4 contacts
cw_rstd rstd vss 1.7f
* rstb: NAND output to the sample and hold switches: 10 um, 5 contacts
cw_rstb rstb vss 1.2f
* o: OR to the timer resistor: 5 um, 4 contacts
cw_o o vss 0.7f
* c: timer resistor to its MOS capacitor and the threshold inverter: 5 um, 5 contacts
cw_c c vss 0.8f
* cb: threshold inverter to the sample switch: 5 um, 4 contacts
cw_cb cb vss 0.7f
* w: sample and hold switches to wx's inverter: 5 um, 6 contacts
cw_w w vss 0.8f
* wx: to the hold switch and the output inverter: 5 um, 6 contacts
cw_wx wx vss 0.8f
* up: to its level shifter: 30 um, 5 contacts
cw_up up vss 3.2f
* upb: to its level shifter: 30 um, 3 contacts
cw_upb upb vss 3.1f
* dn: to its level shifter: 30 um, 5 contacts
cw_dn dn vss 3.2f
* dnb: to its level shifter: 30 um, 3 contacts
cw_dnb dnb vss 3.1f
* wide: to its level shifter: 30 um, 3 contacts
cw_wide wide vss 3.1f
.ends pfd
