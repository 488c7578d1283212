* peak_det: differential peak detector of the tank, with a zero-amplitude replica for the threshold
* (see pinclock: architecture, section Blocks; pinclock: design review, R10)
* ports: vosc vss tp tn vpk vth vbn
* vpk rises with the tank amplitude; vth = the detector's own zero-amplitude output + k*vosc, so
* vpk - vth crosses 0 at a tank amplitude that scales with vosc and not with the followers' Vgs.
* vbn: the gate of the unit mirror device (nfet_01v8 w=2 l=1, 20 uA); this cell adds gate load only.
* Junction areas (house formula, as in osc_core): ad = ceil(nf/2)*(w/nf)*0.29, as = (floor(nf/2)+1)*(w/nf)*0.29
*   um2, pd/ps = 2*(w/nf + 0.29) um a stripe (drain on the inner stripes); with m the values are one
*   device's (m multiplies). 0.29 um is the gate-to-contact-centre pitch of the kit's Magic device
*   generator (0.145 um) twice, above the kit's minimum of 0.28 um (licon.11 + licon.1 + licon.11).
* Wire loads (estimates until drawn, at the end): 0.1 fF/um of wire plus 0.05 fF a contact, on every
*   internal net and output port; the rule and the lengths' floorplan in "CML clock path notes", section Wire loads.
.subckt peak_det vosc vss tp tn vpk vth vbn
* coupling: 8 fF (2 x 2 um) into the follower gate (about 3 fF): 7 fF on each tank node (limit 20 fF)
xccp tp gp sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45
xccn tn gn sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45
* gate bias vb = (1 - k)*vosc through 93 kohm (100 um): 0.8 ns with 8 fF, far below the 6.4 GHz ripple period's inverse
xrbp gp vb vss sky130_fd_pr__res_high_po w=0.35 l=100
xrbn gn vb vss sky130_fd_pr__res_high_po w=0.35 l=100
* divider sets k = R1/(R1+R2) = 0.155 (one width, so the ratio holds at every corner); 3.5 uA from vosc
xr1 vosc vb vss sky130_fd_pr__res_high_po w=0.35 l=62
xr2 vb vss vss sky130_fd_pr__res_high_po w=0.35 l=338
* followers: lvt so that vpk stays above 0.3 V at ss_cold (Vgs + body effect about 0.75 V);
* L = 0.5 keeps DIBL low, so the detector (Vds about 0.9 V) and the replica (0.6 V) match
xmdp vosc gp vpk vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmdn vosc gn vpk vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
* hold: 1 pF (22.4 x 22.4 um); 40 uA sink discharges 40 mV/ns (settles within 100 ns), 6 mV ripple at 6.4 GHz
xch vpk vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xmsd vpk vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* replica: one follower at 20 uA (the detector's current per device), gate at vosc = vb + k*vosc
xmr vosc vosc vth vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35 m=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmsr vth vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 200 fF (10 x 10 um) on vth against the comparator's kickback
xcth vth vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* ---- wire loads, estimates until drawn: 0.1 fF/um + 0.05 fF a contact (device terminals on the net,
*      m counted, and the port); series stacks' inner nodes are shared diffusion, no wire ----
* gp: coupling MIM plate to the detector gate and its bias resistor: 5 um, 3 contacts
cw_gp gp vss 0.7f
* gn: the same, other side: 5 um, 3 contacts
cw_gn gn vss 0.7f
* vb: bias divider to both gate resistors: 20 um, 4 contacts
cw_vb vb vss 2.2f
* vpk: hold capacitor to the amp_ok comparator: 40 um, 5 contacts
cw_vpk vpk vss 4.2f
* vth: replica to the amp_ok comparator: 40 um, 5 contacts
cw_vth vth vss 4.2f
.ends peak_det
