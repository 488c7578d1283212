* div_tspc2: true-single-phase-clock divide-by-2 on vclk (see pinclock: architecture, section 3)
* ports: vclk vss clk q
* A positive-edge TSPC flip-flop (precharged n-stage between two clocked stages) with its
* inverted output fed back to its input, and a static inverter on the output. qb toggles on each
* rising clk and q = not qb; q is 0/vclk with a 50% duty cycle whatever the duty of clk.
* Timing: clk low, n1 = not qb and n2 precharges; clk rises, n2 falls when n1 is high and qb takes
* not n2. Each node is driven within one clk period from any state, so no state is kept: the cell
* divides from any power-up state (bench div_tspc2_start).
* Loads: clk sees 6 um of gate (MP2, MP3, MN3, MN4); q drives the next stage's clk, the
* detector's div input or the level shifter. Sizes are set at ss_cold with vclk = 1.36 V, where
* the PMOS threshold is 0.85 V: the pull-ups are two to three times the pull-downs.
* Junction areas (house formula, as in osc_core): ad = ceil(nf/2)*(w/nf)*0.29, as = (floor(nf/2)+1)*(w/nf)*0.29
*   um2, pd/ps = 2*(w/nf + 0.29) um a stripe (drain on the inner stripes); with m the values are one
*   device's (m multiplies). 0.29 um is the gate-to-contact-centre pitch of the kit's Magic device
*   generator (0.145 um) twice, above the kit's minimum of 0.28 um (licon.11 + licon.1 + licon.11).
* Wire loads (estimates until drawn, at the end): 0.1 fF/um of wire plus 0.05 fF a contact, on every
*   internal net and output port; the rule and the lengths' floorplan in "pinclock: CMOS clock-path notes", section Wire loads.
.subckt div_tspc2 vclk vss clk q
* stage 1 (n1 = not qb while clk is low): two PMOS in series charge n1 (about 4 fF) in the
* clk-low half period; w=2 each doubles w=1, which stopped the first stage at 2.8 GHz at ss_cold
xmp1 s1 qb vclk vclk sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp2 n1 clk s1 vclk sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pull-down of n1: 0.5 um x 260 uA/um (ss_cold) = 130 uA discharges n1 (about 4 fF) in 40 ps
xmn1 n1 qb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* stage 2 (precharged): MP3 precharges n2 (gates of MP4 and MN5 and two drains, about 6 fF) in
* the clk-low half; w=2, as for the stage-1 pull-ups
xmp3 n2 clk vclk vclk sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* evaluate: two NMOS in series, w=1 each (0.5 um effective, 130 uA at ss_cold) discharge n2 in 60 ps
xmn2 n2 n1 s2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn3 s2 clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* stage 3 (qb = not n2 while clk is high): MP4 lifts qb (feedback gates and the output inverter,
* about 9 fF); w=2.5 is 2.5x the series pair below, the PMOS/NMOS current ratio at ss_cold is 1/4.5
xmp4 qb n2 vclk vclk sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmn4 qb clk s3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn5 s3 n2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* output inverter: keeps the dynamic node qb off the load; drives 8-13 fF (the next stage's clk,
* 2 fF of wire, and 5 fF more at the level shifter or the detector); w=3/1.4 cuts the four-stage
* delay from 729 to 639 ps at tt against w=1.5/0.7 and leaves f_max at ss_cold unchanged
xmp6 q qb vclk vclk sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmn6 q qb vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
* ---- wire loads, estimates until drawn: 0.1 fF/um + 0.05 fF a contact (device terminals on the net,
*      m counted, and the port); series stacks' inner nodes are shared diffusion, no wire ----
* n1: stage 1 to the evaluate gate: 4 um, 3 contacts
cw_n1 n1 vss 0.6f
* n2: precharge node to stage 3's two gates: 6 um, 4 contacts
cw_n2 n2 vss 0.8f
* qb: stage 3 to the feedback gates and the output inverter: 8 um, 6 contacts
cw_qb qb vss 1.1f
* q: to the next stage's clk: 20 um, 3 contacts (where q also runs on to the divide-by-8 tap's level
*   shifter or to the detector, pinclock_analog carries the 20 um more)
cw_q q vss 2.2f
.ends div_tspc2
