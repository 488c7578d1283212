* lpf: third-order passive loop filter, hold switches, vtune window ladder (see pinclock: architecture, section Blocks)
* ports: in vtune vss vdd hold vmid vlo vhi en_osc pgood_osc
* in is the pump's output (C2's node); vtune goes to the varactors and the window comparators.
* hold = 1 (0/vdd): C1, in and vtune held at a buffered copy of vmid; the detector is held in reset
* (blocks/pfd.spice), so the pump is off. The buffer runs only while pgood_osc = 1 (0/vosc).
* en_osc = 0 (0/vdd): vtune pulled to vss, so the varactor's p+ on vtune stays off its well on vosc.
*
* ---- derivation (design review R1, F12), from what was measured at tt on the first cut's schematic core;
*      R1 and C2 below depart from it for the drawn core, each with its reason beside it ----
* Kvco = -241.16 MHz/V at the calibrated point (band 8, finger code 9, vtune 0.880 V): the deck that
*   runs, signoff sim signoff/pinclock.toml loop --corner tt (kvco_cal_mhz_v); the oscillator notes'
*   static tuning curve gives 239-249 MHz/V at 0.85-0.95 V.
* vtune's own capacitance = 2.31 pF at 0.88 V: the varactors' 2.21 pF with the oscillator running
*   (2.02 pF at 0.8 V, 2.49 at 1.0 V; the oscillator notes, unit run osc_core_vtune at tt) and the
*   two window comparators' 0.10 pF (benches/unit/comparator_cap.sp, in the pump's notes).
* The pump output's own capacitance = 1.42 pF at 0.9 V with icp = 1160 uA (1.94 pF at 0.4 V,
*   0.78 at 1.4 V): benches/unit/cp_cap.sp at tt with icp = 1160u.
* The varactor's gate network (F12): each part a pole-zero pair from its coupling capacitor and gate
*   resistor, at 32-34 MHz at tt (the oscillator notes, section Gate network): -0.3 deg at 1.95 MHz.
* G(s) = Icp/(2 pi) Z(s) 2 pi |Kvco| H(s)/(N s) exp(-s Td), N = 32, Td = 5 ns (half a reference
*   period, the detector samples once a cycle) + 0.15 ns (reset pulse), Z the exact transimpedance
*   to vtune with R1 C1 C2 R3 C3 as below, H the gate network. The derivation keeps the plan's rules: C3 <= C2/5
*   and C1/C2 >= 20.
* C3 = the node's own 2.31 pF, no capacitor added; C2 = 5 C3 = 11.55 pF; C1 = (alpha^2 - 1) C2 with
*   alpha = 4.8 (zero at fc/alpha, second pole near fc*alpha): 254.6 pF; R1 = alpha/(2 pi fc C1) =
*   1.539 kohm for fc = 1.95 MHz, the middle of 1.3-2.7 MHz for a loop gain within +-30%;
*   R3 = 1/(2 pi 10 alpha fc C3) = 0.736 kohm (third pole ten times above the second); Icp = 1125 uA
*   puts the crossover at 1.95 MHz on the exact gain. Icp here is the detector and pump's gain in
*   lock, the slope of their charge in a cycle against the phase error, which is 0.69-0.81 of the
*   pump's DC current over the corners (the model's qcp rows): the pump's parameter icp was 1400 uA
*   in blocks/pinclock_analog.spice for about 1.1 mA of it at tt (2000 uA now: see R1 and C2 below).
* Result on the exact impedance: crossover 1.95 MHz, phase margin 59.2 deg; at 0.7 and 1.3 times the
*   loop gain 1.41 MHz, 60.1 deg and 2.47 MHz, 56.8 deg; with the capacitors 11.5% low or high as
*   well, 1.40-2.50 MHz and 56.3-60.7 deg.
*   python3 design/loop_filter.py 241.16 2.31 1.42 (it prints these values).
* Junction areas (house formula, as in osc_core): ad = ceil(nf/2)*(w/nf)*0.29, as = (floor(nf/2)+1)*(w/nf)*0.29
*   um2, pd/ps = 2*(w/nf + 0.29) um a stripe (drain on the inner stripes); with m the values are one
*   device's (m multiplies). 0.29 um is the gate-to-contact-centre pitch of the kit's Magic device
*   generator (0.145 um) twice, above the kit's minimum of 0.28 um (licon.11 + licon.1 + licon.11).
* Wire loads (estimates until drawn, at the end): 0.1 fF/um of wire plus 0.05 fF a contact, on every
*   internal net and output port; the rule and the lengths' floorplan in "Notes: charge pump (cp) and comparator", section Wire loads.
.subckt lpf in vtune vss vdd hold vmid vlo vhi en_osc pgood_osc
* R1 = 1.770 kohm: 1.15 times the derivation's 1.539 kohm (below): with the drawn core and the cells'
*   wire loads the detector and pump's gain in lock grows less than their current at ss_cold (1.17
*   times from icp 1400 to 2000 uA, unit_pfd_cp_offset at 0.9 V), so the loop's gain at the slowest
*   corner also comes from R1 (zero 15% lower, second pole 15% lower; pinclock: design failures, the
*   loop). res_high_po w=1.41, as the pump's Rcp (head 221 ohm, body 230.5 ohm/um):
*   l = (1770 - 221)/230.5 - 0.25
xr1 in c1top vss sky130_fd_pr__res_high_po w=1.41 l=6.47
* C1 = 254.3 pF: 88 MIM units of 37.85 x 37.85 um (2.89 pF each: 2 fF/um2 and 0.165 fF/um of edge)
xc1 c1top vss sky130_fd_pr__cap_mim_m3_1 w=37.85 l=37.85 m=88
* C2 at the pump's output: 5.07 pF of MIM (four units of 25.0 um, 1.266 pF each) and the pump's own,
*   2.46 pF at 0.9 V with icp = 2000 uA (the model bench's c_pump_pf at tt): 7.5 pF, half the
*   derivation's MIM. With the higher R1 the derivation's 11.55 pF put the second pole at 5.8 MHz at
*   ss_hot (high R and C), where the loop crosses at 2.2-2.4 MHz: phase margin 50-54 deg there. Four
*   units put it near 8.5 MHz (vtune's 3.2-3.7 pF through R3 adds to C2 at the crossover): 56.3 deg at
*   ss_hot, 60.1 at tt (signoff sim signoff/pinclock.toml model, each corner; pinclock: design failures,
*   the loop). C1/C2 = 34 (at least 20); C3/C2 = 0.43 against the plan's 0.2 (signoff/pending)
xc2 in vss sky130_fd_pr__cap_mim_m3_1 w=25.0 l=25.0 m=4
* R3 = 0.736 kohm: l = (736 - 221)/230.5 - 0.25
xr3 in vtune vss sky130_fd_pr__res_high_po w=1.41 l=1.98
* C3 = 2.31 pF at vtune: the varactors' and the window comparators' own, no capacitor added
*
* ---- hold (pinclock: architecture, section Changes after the first cut): a unity-gain buffer of
*      the ladder's vmid, biased from hold itself and switched by pgood_osc, drives vmb; transmission
*      gates tie C1, in and vtune to vmb. C1 no longer charges through R1 from the ladder's 5 kohm, which
*      sagged vmid to 0.35 V. With hold = 0 or pgood_osc = 0 the buffer draws nothing and vmb rests on
*      vmid through 200 kohm, so the open gates see about 0 V across them ----
xhi1 holdb hold vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhi2 holdb hold vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* bias: 51.8 kohm (0.717 k head + 997 ohm/um at w = 0.35) from hold into one unit device
*   (nfet_01v8 w=2 l=1): (1.80 - 0.75 V)/51.8 k = 20 uA at tt, 14-28 uA over the corners
xbr hold nb vss sky130_fd_pr__res_high_po w=0.35 l=51
xbd nb nb ns vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* tail: 120 units, 2.4 mA at tt: C1 at vmid before the band search's first window, 0.34 us after
*   pgood_osc (24 units slewed it in 2.1 us at ss_hot, and the first count saw vtune 0.32 V low)
xbt bt nb ns vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=120 ad=0.58 as=0.58 pd=4.58 ps=4.58
* enable: diode and tail share ns, so the switch's drop leaves the mirror's ratio; 100/0.15 at
*   Vgs = vosc: about 8 ohm, 20 mV at 2.4 mA. Off until vosc is up: vmb to vtune cannot reach the
*   varactor's p+ while its well is low
xbs ns pgood_osc vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
* pair, lvt 200/1 um: near weak inversion, so the whole tail through one side (slewing) still
*   leaves the tail node above the tail's saturation; the + input vmid, the - input vmb (unity gain)
xbp1 ba vmid bt vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 m=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xbp2 vmb vmb bt vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 m=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
* mirror, lvt 100/1 um: diode 0.6-1.05 V below vdd (ss_cold the most); both pair devices stay saturated
xbl1 ba ba vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 m=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xbl2 vmb ba vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 m=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
* vmb's rest with hold = 0: 200 kohm to vmid (0.9 V / 200 k = 4.5 uA at most from the ladder,
*   a 22 mV sag, while C1 charges from 0)
xbr2 vmb vmid vss sky130_fd_pr__res_high_po w=0.35 l=200
* gates, low-threshold: at ss_cold a regular pair leaves only the NMOS barely on at mid-rail
*   (Vgs - Vt about 0.08 V), and C1 (then 144 pF) crept its last 80 mV in 2 us. Open, each gate sees its terminals
*   near 0.9 V with its gate at the far rail (|Vgs| about 0.9 V), so low thresholds add no leakage.
*   4 um NMOS / 8 um PMOS: a few hundred ohm at mid-rail at every corner; C1's five times, for the
*   tail's current
xhn0 c1top hold vmb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 m=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhp0 c1top holdb vmb vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 m=5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xhn1 in hold vmb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhp1 in holdb vmb vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xhn2 vtune hold vmb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhp2 vtune holdb vmb vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
*
* ---- idle: vtune to vss while en_osc = 0 ----
xei enb en_osc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen enb en_osc vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* pull-down 1/1 um: about 3 kohm at Vgs = vdd against vmid's 200 kohm to vmb (vtune 14-29 mV in idle);
*   C1 through it in about 1 us. Off in lock: Vgs = 0 at l = 1, at most 25 pA and 0.7 fF on vtune
xpd vtune enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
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
* ---- wire loads, estimates until drawn: 0.1 fF/um + 0.05 fF a contact (device terminals on the net,
*      m counted, and the port); series stacks' inner nodes are shared diffusion, no wire ----
* c1top (30 um, 88 contacts: 7.5 fF) and in (30 um, 6 contacts: 3.6 fF) carry no capacitor: their wire is
*   under 0.01% of C1 and 0.04% of C2, and the model bench takes C1 and C2 as the one capacitor from each
*   of those nodes to vss (benches/pllbench/model.py, filter_elements)
* vtune: R3 to the oscillator core, the two window comparators and the idle pull-down: 150 um, 5 contacts
cw_vtune vtune vss 15.25f
* holdb: hold inverter to the PMOS hold switches: 5 um, 9 contacts
cw_holdb holdb vss 0.95f
* nb: bias diode to the buffer tail: 40 um, 123 contacts
cw_nb nb vss 10.15f
* ns: bias diode's and tail's sources to the enable switch: 40 um, 122 contacts
cw_ns ns vss 10.1f
* enb: idle inverter to the pull-down: 5 um, 3 contacts
cw_enb enb vss 0.65f
* bt: buffer tail: 40 um, 160 contacts
cw_bt bt vss 12f
* ba: buffer mirror: 30 um, 50 contacts
cw_ba ba vss 5.5f
* vmb: buffered vmid to the three hold switches: 60 um, 65 contacts
cw_vmb vmb vss 9.25f
* l2: ladder: 5 um, 2 contacts
cw_l2 l2 vss 0.6f
* l4: ladder: 5 um, 2 contacts
cw_l4 l4 vss 0.6f
* vmid: ladder tap to the buffer: 20 um, 24 contacts
cw_vmid vmid vss 3.2f
* vlo: ladder tap to the vt_lo comparator: 100 um, 3 contacts
cw_vlo vlo vss 10.2f
* vhi: ladder tap to the vt_hi comparator: 100 um, 3 contacts
cw_vhi vhi vss 10.2f
.ends lpf
