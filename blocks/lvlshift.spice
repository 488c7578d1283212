* lvlshift: vclk-to-vdd level shifter for up, upb, dn, dnb, the divide-by-8 tap and wide
* (see pinclock: architecture, section Blocks; pinclock: block interfaces, section Levels)
* ports: vclk vdd vss in out
* in swings 0/vclk (1.36-1.44 V), out swings 0/vdd (1.71-1.89 V): two inverters on vdd.
* vdd - vclk is at most 1.89 - 1.36 = 0.53 V, below |Vt| of pfet_01v8_hvt at every corner, so
* the first stage's PMOS is off when in = vclk: no cross-coupled latch and no fight, the rising
* and falling paths go through the same two gates (a 150 ps pulse keeps its width within
* ~10 ps), and out is a defined 0 while vclk is still off (the pump's switches stay open).
* vclk feeds no device: the port stays for the architecture's port order.
.subckt lvlshift vclk vdd vss in out
* stage 1 PMOS, hvt: at Vgs = -0.53 V (ff_cold, vdd 1.89, in 1.36) it leaks 5 nA/um where
* pfet_01v8 leaks 0.6 uA/um (ss_hot, 125 C: 0.13 against 3 uA/um); 1.68 um at Vgs = -vdd
* sources ~250 uA, as much as the NMOS below sinks with its gate at vclk
xp1 s in vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 nf=1 m=1
* stage 1 NMOS: 0.84 um turns s (stage 2's 3.8 um of gate, ~7 fF) in ~25 ps; with xp1, ~4 fF
* on the detector's output
xn1 s in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 m=1
* stage 2, PMOS 2 : NMOS 1 for equal edges: drives 10 fF (a pump switch gate or a logic input
* with its wire) in ~30 ps
xp2 out s vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 m=1
xn2 out s vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 m=1
.ends lvlshift
