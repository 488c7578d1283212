* lpf: third-order passive loop filter, hold switches, vtune window ladder (see pinclock: architecture, section Blocks)
* ports: in vtune vss vdd hold vmid vlo vhi
* in is the pump's output (C2's node); vtune goes to the varactors and the window comparators.
*
* ---- derivation (design review R1), from what was measured at tt ----
* Kvco = -191.35 MHz/V at the locked point (vtune 0.84 V, band 7, finger code 9): the tuning bench,
*   signoff sim signoff/pinclock.toml tuning --corner tt (kvco_lock_mhz_v).
* vtune's own capacitance = 1.31 pF at 0.9 V: the varactors' 1.21 pF with the oscillator running
*   (1.02 at 0.7 V, 1.49 at 1.1 V; benches/unit/lpf_vtune_load.sp at tt) and the two window
*   comparators' 0.10 pF (benches/unit/comparator_cap.sp, in the pump's notes). Each varactor's channel
*   capacitance runs from vtune to a tank node, which is ground at the loop's frequencies; the plan
*   had counted 0.15 pF in all.
* The pump output's own capacitance = 0.95 pF at 0.9 V with icp = 804 uA (0.51-1.29 pF over
*   0.4-1.4 V): benches/unit/cp_cap.sp at tt, in the pump's notes.
* G(s) = Icp/(2 pi) Z(s) 2 pi |Kvco|/(N s) exp(-s Td), N = 32, Td = 5 ns (half a reference period,
*   the detector samples once a cycle) + 0.15 ns (reset pulse), Z the exact transimpedance to vtune
*   with R1 C1 C2 R3 C3 as below. The plan's rules hold: C3 <= C2/5 and C1/C2 >= 20.
* C3 = the node's own 1.31 pF, no capacitor added; C2 = 5 C3 = 6.55 pF; C1 = (alpha^2 - 1) C2 with
*   alpha = 4.8 (zero at fc/alpha, second pole near fc*alpha): 144.4 pF; R1 = alpha/(2 pi fc C1) =
*   2.71 kohm for fc = 1.95 MHz, the middle of 1.3-2.7 MHz for a loop gain within +-30%;
*   R3 = 1/(2 pi 10 alpha fc C3) = 1.30 kohm (third pole ten times above the second); Icp = 804 uA
*   puts the crossover at 1.95 MHz on the exact gain (the pump's parameter icp, set in
*   blocks/pinclock_analog.spice).
* Result on the exact impedance: crossover 1.95 MHz, phase margin 59.5 deg; at 0.7 and 1.3 times the
*   loop gain 1.41 MHz, 60.3 deg and 2.47 MHz, 57.2 deg.
*   python3 design/loop_filter.py 191.35 1.31 0.95 (it prints these values).
.subckt lpf in vtune vss vdd hold vmid vlo vhi
* R1 = 2.71 kohm: res_high_po w=1.41, as the pump's Rcp (head 221 ohm, body 230.5 ohm/um):
*   l = (2710 - 221)/230.5 - 0.25
xr1 in c1top vss sky130_fd_pr__res_high_po w=1.41 l=10.55
* C1 = 144.4 pF: fifty MIM units of 37.9 x 37.9 um (2.89 pF each at 2 fF/um2)
xc1 c1top vss sky130_fd_pr__cap_mim_m3_1 w=37.85 l=37.85 m=50
* C2 = 6.55 pF at the pump's output: 5.60 pF of MIM (four units of 26.3 um) and the pump's own 0.95 pF
xc2 in vss sky130_fd_pr__cap_mim_m3_1 w=26.31 l=26.31 m=4
* R3 = 1.30 kohm: l = (1300 - 221)/230.5 - 0.25
xr3 in vtune vss sky130_fd_pr__res_high_po w=1.41 l=4.43
* C3 = 1.31 pF at vtune: the varactors' and the window comparators' own, no capacitor added
*
* ---- hold: transmission gates tie in and vtune to vmid; their own inverter makes holdb ----
xhi1 holdb hold vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xhi2 holdb hold vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
* 4 um / 8 um gates: about 0.4 kohm at mid-rail, under R1 and the ladder's 5 kohm, so the held
* nodes settle on vmid with the ladder's time constant (5 kohm x C2); C1 follows through R1 in
* about 1 us, inside the calibration's hold
xhn1 in hold vmid vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
xhp1 in holdb vmid vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15
xhn2 vtune hold vmid vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
xhp2 vtune holdb vmid vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15
*
* ---- ladder: six equal units of 3.33 kohm from vdd: vlo = vdd/6, vmid = vdd/2, vhi = 5 vdd/6
*      (0.3, 0.9, 1.5 V at 1.8 V); 90 uA; vmid's source resistance 5 kohm ----
*      res_high_po w=0.69 (head 409 ohm, body 471 ohm/um): l = (3333 - 409)/471 - 0.25
xl1 vdd vhi vss sky130_fd_pr__res_high_po w=0.69 l=5.96
xl2 vhi l2 vss sky130_fd_pr__res_high_po w=0.69 l=5.96
xl3 l2 vmid vss sky130_fd_pr__res_high_po w=0.69 l=5.96
xl4 vmid l4 vss sky130_fd_pr__res_high_po w=0.69 l=5.96
xl5 l4 vlo vss sky130_fd_pr__res_high_po w=0.69 l=5.96
xl6 vlo vss vss sky130_fd_pr__res_high_po w=0.69 l=5.96
.ends lpf
