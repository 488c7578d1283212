* div_cml2: CML master-slave divide-by-2 (see pinclock: architecture, section 3)
* ports: vclk vss ip in op on vbn
* Two CML latches in a loop with one inversion. In each latch a clock pair on a mirror tail
* steers the tail current between a track pair and a cross-coupled hold pair. The master tracks
* while ip > in, the slave while in > ip; op/on are the slave's outputs.
* Headroom on vclk = 1.36 V: the track pair (low threshold) needs ~0.85 V from a 1.36 V gate, so
* its source sits near 0.5 V; the clock device, a switch in triode, drops 0.2-0.3 V; the tail is
* left 0.21-0.32 V on average while dividing, where the mirror gives 79-93% of its current. The hold pair is wider than the
* track pair: with a weaker hold pair the latch loses its state at ss_hot while the sinusoidal
* clock crosses over.
.subckt div_cml2 vclk vss ip in op on vbn
* --- master latch: outputs mp/mn, data from the slave inverted (mp follows on) ---
* track pair, low threshold 12/0.15 um: 0.76 mA steered fully by the 0.5 V slave swing
xd1 mn on km vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2
xd2 mp op km vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2
* hold pair, low threshold 16/0.15 um: gm ~4 mS x 693 ohm = 2.8 > 1, so the latch regenerates
xh1 mn mp hm vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=2
xh2 mp mn hm vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=2
* clock pair 10/0.15 um, standard threshold so that the off side (gate 0.55 V lower) is cut off
xk1 km ip tm vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2
xk2 hm in tm vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2
* tail: 38 units of the vbn device (20 uA each) = 0.76 mA
xtm tm vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=38
* loads: 0.76 mA x 693 ohm = 0.53 V swing; 1.41 x 1.8 um = 221 ohm head + 472 ohm body
xrmp mp vclk vss sky130_fd_pr__res_high_po w=1.41 l=1.8
xrmn mn vclk vss sky130_fd_pr__res_high_po w=1.41 l=1.8
* --- slave latch: outputs op/on, data from the master (op follows mp); same sizes ---
xd3 on mp ks vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2
xd4 op mn ks vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2
xh3 on op hs vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=2
xh4 op on hs vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=2
xk3 ks in ts vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2
xk4 hs ip ts vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2
xts ts vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=38
xrsp op vclk vss sky130_fd_pr__res_high_po w=1.41 l=1.8
xrsn on vclk vss sky130_fd_pr__res_high_po w=1.41 l=1.8
.ends div_cml2
