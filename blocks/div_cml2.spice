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
* Junction areas (house formula, as in osc_core): ad = ceil(nf/2)*(w/nf)*0.29, as = (floor(nf/2)+1)*(w/nf)*0.29
*   um2, pd/ps = 2*(w/nf + 0.29) um a stripe (drain on the inner stripes); with m the values are one
*   device's (m multiplies). 0.29 um is the gate-to-contact-centre pitch of the kit's Magic device
*   generator (0.145 um) twice, above the kit's minimum of 0.28 um (licon.11 + licon.1 + licon.11).
* Wire loads (estimates until drawn, at the end): 0.1 fF/um of wire plus 0.05 fF a contact, on every
*   internal net and output port; the rule and the lengths' floorplan in "CML clock path notes", section Wire loads.
.subckt div_cml2 vclk vss ip in op on vbn
* --- master latch: outputs mp/mn, data from the slave inverted (mp follows on) ---
* track pair, low threshold 12/0.15 um: 0.76 mA steered fully by the 0.5 V slave swing
xd1 mn on km vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xd2 mp op km vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
* hold pair, low threshold 16/0.15 um: gm ~4 mS x 693 ohm = 2.8 > 1, so the latch regenerates
xh1 mn mp hm vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xh2 mp mn hm vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
* clock pair 10/0.15 um, standard threshold so that the off side (gate 0.55 V lower) is cut off
xk1 km ip tm vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xk2 hm in tm vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* tail: 38 units of the vbn device (20 uA each) = 0.76 mA
xtm tm vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=38 ad=0.58 as=0.58 pd=4.58 ps=4.58
* loads: 0.76 mA x 693 ohm = 0.53 V swing; 1.41 x 1.8 um = 221 ohm head + 472 ohm body
xrmp mp vclk vss sky130_fd_pr__res_high_po w=1.41 l=1.8
xrmn mn vclk vss sky130_fd_pr__res_high_po w=1.41 l=1.8
* --- slave latch: outputs op/on, data from the master (op follows mp); same sizes ---
xd3 on mp ks vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xd4 op mn ks vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xh3 on op hs vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xh4 op on hs vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xk3 ks in ts vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xk4 hs ip ts vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xts ts vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=38 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrsp op vclk vss sky130_fd_pr__res_high_po w=1.41 l=1.8
xrsn on vclk vss sky130_fd_pr__res_high_po w=1.41 l=1.8
* ---- wire loads, estimates until drawn: 0.1 fF/um + 0.05 fF a contact (device terminals on the net,
*      m counted, and the port); series stacks' inner nodes are shared diffusion, no wire ----
* mp: master output: load resistor, hold pair, slave track gate: 15 um, 5 contacts
cw_mp mp vss 1.8f
* mn: the same, other side: 15 um, 5 contacts
cw_mn mn vss 1.8f
* km: track pair sources to the clock device: 5 um, 3 contacts
cw_km km vss 0.7f
* hm: hold pair sources to the clock device: 5 um, 3 contacts
cw_hm hm vss 0.7f
* ks: slave track pair sources: 5 um, 3 contacts
cw_ks ks vss 0.7f
* hs: slave hold pair sources: 5 um, 3 contacts
cw_hs hs vss 0.7f
* tm: clock pair sources across the tail's 38 units: 10 um, 40 contacts
cw_tm tm vss 3f
* ts: the same, slave: 10 um, 40 contacts
cw_ts ts vss 3f
* op: slave output: 15 um in the cell back to the master, 30 um to the divider's cml2cmos: 45 um, 6 contacts
cw_op op vss 4.8f
* on: the same, other side: 45 um, 6 contacts
cw_on on vss 4.8f
.ends div_cml2
