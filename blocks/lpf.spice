* lpf: third-order passive loop filter, hold switches, vtune window ladder (see pinclock: architecture, section Blocks)
* ports: in vtune vss vdd hold vmid vlo vhi
* in is the pump's output (C2's node); vtune goes to the varactors and the window comparators.
* DERIVATION IN PROGRESS: values from Kvco = 200 MHz/V and 1.25 pF at vtune, to be re-derived.
.subckt lpf in vtune vss vdd hold vmid vlo vhi
* R1 = 2.84 kohm: res_high_po w=1.41 (head 221 ohm, body 230.5 ohm/um): l = (2840 - 221)/230.5 - 0.25
xr1 in c1top vss sky130_fd_pr__res_high_po w=1.41 l=11.11
* C1 = 137.8 pF: fifty MIM units of 37 x 37 um (2.76 pF each at 2 fF/um2)
xc1 c1top vss sky130_fd_pr__cap_mim_m3_1 w=36.96 l=36.96 m=50
* C2 = 6.25 pF total at the pump's output: 5.95 pF of MIM and the pump's own 0.3 pF
xc2 in vss sky130_fd_pr__cap_mim_m3_1 w=27.12 l=27.12 m=4
* R3 = 1.36 kohm: l = (1360 - 221)/230.5 - 0.25
xr3 in vtune vss sky130_fd_pr__res_high_po w=1.41 l=4.69
* C3 = 1.25 pF total at vtune: the varactors' own, no capacitor added
* ---- hold: transmission gates tie in and vtune to vmid; their own inverter makes holdb ----
xhi1 holdb hold vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xhi2 holdb hold vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
* 1 um / 2 um gates: about 1.5 kohm at mid-rail, small against R1 and the 5 kohm of the ladder
xhn1 in hold vmid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xhp1 in holdb vmid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xhn2 vtune hold vmid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xhp2 vtune holdb vmid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
* ---- ladder: six equal units of 3.33 kohm from vdd: vlo = vdd/6, vmid = vdd/2, vhi = 5 vdd/6
*      (0.3, 0.9, 1.5 V at 1.8 V); 90 uA; vmid's source resistance 5 kohm ----
xl1 vdd vhi vss sky130_fd_pr__res_high_po w=0.69 l=5.96
xl2 vhi l2 vss sky130_fd_pr__res_high_po w=0.69 l=5.96
xl3 l2 vmid vss sky130_fd_pr__res_high_po w=0.69 l=5.96
xl4 vmid l4 vss sky130_fd_pr__res_high_po w=0.69 l=5.96
xl5 l4 vlo vss sky130_fd_pr__res_high_po w=0.69 l=5.96
xl6 vlo vss vss sky130_fd_pr__res_high_po w=0.69 l=5.96
.ends lpf
