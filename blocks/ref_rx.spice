* ref_rx: reference receiver, AC-coupled and self-biased (see pinclock: architecture, section Blocks)
* ports: vclk vss in out
* in: the 100 MHz pin, 0/vdd with 100 ps edges. out: 0/vclk, same polarity. The pin is coupled
* through a MIM capacitor onto g; a resistor from o1 back to g holds g's mean at o1's mean, so
* the coupled edge crosses the first inverter's own threshold at the pin's mid-point whatever
* the rail. Instanced twice: on vclk for the detector, and with its vclk port on vdd (ref_dig).
* Junction areas (house formula, as in osc_core): ad = ceil(nf/2)*(w/nf)*0.29, as = (floor(nf/2)+1)*(w/nf)*0.29
*   um2, pd/ps = 2*(w/nf + 0.29) um a stripe (drain on the inner stripes); with m the values are one
*   device's (m multiplies). 0.29 um is the gate-to-contact-centre pitch of the kit's Magic device
*   generator (0.145 um) twice, above the kit's minimum of 0.28 um (licon.11 + licon.1 + licon.11).
* Wire loads (estimates until drawn, at the end): 0.1 fF/um of wire plus 0.05 fF a contact, on every
*   internal net and output port; the rule and the lengths' floorplan in "pinclock: edge-path cells", section Wire loads.
.subckt ref_rx vclk vss in out lo=40
* coupling: 0.5 pF (16 x 16 um at 2 fF/um2) against ~12 fF of gate and resistor on g passes 98%
* of the pin's swing; the bottom plate (c1) takes the pin, the top plate the high-impedance node
xcc g in sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* bias: 100 kohm (99.4 um of poly, 0.326 um wide after etch, at 325 ohm/sq, plus a 0.7 kohm
* head); with 0.5 pF, 50 ns, five reference periods: g droops 0.7 V x 5 ns / 50 ns = 70 mV in
* each half period, the same in both halves, so the duty cycle is kept
xrf g o1 vss sky130_fd_pr__res_high_po w=0.35 l=99.4
* first inverter, biased at its threshold: PMOS 2.5x NMOS puts that threshold near vclk/2,
* where the feedback holds g's mean (o1's mean at 50% duty). The pin's edge moves g at
* 18 mV/ps, so this stage follows the ramp: at 1 um it took 59 ps from g to o1 alone; at 2 um
* the cell takes 76/82 ps (rise/fall, unit_ref_rx, tt).
* Without a pin signal it sits at its threshold: 12 uA at tt, 33 uA at ss_hot (unit_ref_rx).
xp1 o1 g vclk vclk sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 m=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xn1 o1 g vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* output inverter: fan-out 1.5 from the first; drives the detector's ref input or, as ref_dig,
* the logic's clock input and the comparators (up to ~50 fF) in ~30 ps
xp2 out o1 vclk vclk sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 nf=1 m=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xn2 out o1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 m=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* ---- wire loads, estimates until drawn: 0.1 fF/um + 0.05 fF a contact (device terminals on the net,
*      m counted, and the port); series stacks' inner nodes are shared diffusion, no wire ----
* g: coupling MIM plate to the first inverter and the feedback resistor: 5 um, 4 contacts
cw_g g vss 0.7f
* o1: first inverter to the output inverter and the resistor: 5 um, 5 contacts
cw_o1 o1 vss 0.8f
* out: lo = 40 um to the detector's ref input (the default), 200 um as ref_dig to the logic's clock
*   input and the three comparators (pinclock_analog); 3 contacts
cw_out out vss {(0.1*lo+0.15)*1f}
.ends ref_rx
