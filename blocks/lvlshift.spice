* lvlshift: vclk-to-vdd level shifter and driver for up, upb, dn, dnb, the divide-by-8 tap and wide
* (see pinclock: architecture, section Blocks; pinclock: block interfaces, section Levels)
* ports: vclk vdd vss in out
* parameters: k3, k4, the multiples of the third and fourth stages (1, 1 for a 10 fF load)
* in swings 0/vclk (1.36-1.44 V), out swings 0/vdd (1.71-1.89 V): four inverters on vdd.
* vdd - vclk is at most 1.89 - 1.36 = 0.53 V, below |Vt| of pfet_01v8_hvt at every corner, so
* the first stage's PMOS is off when in = vclk: no cross-coupled latch and no fight, the rising
* and falling paths go through the same gates (a 150 ps pulse keeps its width), and out is a
* defined 0 while vclk is still off (the pump's switches stay open).
* Stages 3 and 4 taper the drive up to the load: the pump's switch gates are 18 fF and 3.9 fF a unit
* of its u (the up switches, lvt PMOS 5/0.35 um, and the down switches, NMOS 5/0.15 um): 1.01 pF and
* 0.22 pF at icp = 1400 uA (u = 56), 1.44 and 0.31 pF at the top level's 2000 uA (u = 80), for which
* blocks/pinclock_analog.spice scales k3 and k4 by 80/56. Two stages sized for 10 fF let through no more than 1 V of a
* 150 ps reset pulse there (the first cut, at 804 uA), a dead zone of +-75 ps (unit_pfd_cp_offset;
* pinclock: design failures). The first two stages load the detector's outputs with about 4 fF
* whatever the load.
* vclk feeds no device: the port stays for the architecture's port order.
* Junction areas (house formula, as in osc_core): ad = ceil(nf/2)*(w/nf)*0.29, as = (floor(nf/2)+1)*(w/nf)*0.29
*   um2, pd/ps = 2*(w/nf + 0.29) um a stripe (drain on the inner stripes); with m the values are one
*   device's (m multiplies). 0.29 um is the gate-to-contact-centre pitch of the kit's Magic device
*   generator (0.145 um) twice, above the kit's minimum of 0.28 um (licon.11 + licon.1 + licon.11).
* Wire loads (estimates until drawn, at the end): 0.1 fF/um of wire plus 0.05 fF a contact, on every
*   internal net and output port; the rule and the lengths' floorplan in "pinclock: edge-path cells", section Wire loads.
.subckt lvlshift vclk vdd vss in out k3=1 k4=1
* stage 1 PMOS, hvt: at Vgs = -0.53 V (ff_cold, vdd 1.89, in 1.36) it leaks 5 nA/um where
* pfet_01v8 leaks 0.6 uA/um (ss_hot, 125 C: 0.13 against 3 uA/um); 1.68 um at Vgs = -vdd
* sources ~250 uA, as much as the NMOS below sinks with its gate at vclk
xp1 s1 in vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 nf=1 m=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* stage 1 NMOS: 0.84 um turns s1 (stage 2's 3.8 um of gate, ~7 fF) in ~25 ps; with xp1, ~4 fF
* on the detector's output
xn1 s1 in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* stage 2, PMOS 2 : NMOS 1 for equal edges: drives stage 3 (one unit, ~7 fF) in ~25 ps
xp2 s2 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 m=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xn2 s2 s1 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 m=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* stages 3 and 4: k3 and k4 units of stage 2, a fan-out of about 4 to 6 a stage: 1 and 1 for 10 fF
* (the divide-by-8 tap, wide: a logic input with its wire); 2 and 9 for the pump's down switches
* (0.22 pF); 6 and 36 for its up switches (1.01 pF)
xp3 s3 s2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 m={k3} mult={k3} ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xn3 s3 s2 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 m={k3} mult={k3} ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xp4 out s3 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 m={k4} mult={k4} ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xn4 out s3 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 m={k4} mult={k4} ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* ---- wire loads, estimates until drawn: 0.1 fF/um + 0.05 fF a contact (device terminals on the net,
*      m counted, and the port); series stacks' inner nodes are shared diffusion, no wire ----
* s1: stage 1 to stage 2: 3 um, 4 contacts
cw_s1 s1 vss 0.5f
* s2: stage 2 to stage 3: 5 um, 4 contacts
cw_s2 s2 vss 0.7f
* s3: stage 3 to stage 4's units: 10 um, 2*k3 + 2*k4 contacts
cw_s3 s3 vss {(1.0+0.1*(k3+k4))*1f}
* out: to the pump's switch gates with the bus along its switch array, or to the logic's input: 100 um, 2*k4 + 1 contacts
cw_out out vss {(10.05+0.1*k4)*1f}
.ends lvlshift
