# pinclock: design failures

Each design failure met, with its cause and its fix: first the loop, its filter and its benches,
then each block (whose figures and open problems are in its notes, doc/notes/). Runs named
as `signoff sim build/BLOCK.toml BENCH` used a designer's own configuration of the same cells and
benches, which is not committed; the benches are in benches/unit/.

## The loop, its filter and its benches

1. **Behavioural loop pumped before its first reference edge.** The first run on stand-ins drove
   vtune to 1.67 V within 10 ns. Cause: with the reference starting later, dn rose at the first
   divided edge and stayed high until the first reference edge, a 20 ns pump pulse. Fix (bench):
   the reference copies the divided clock until a chosen divided edge, so the loop sees no error,
   and only later reference edges carry the step (benches/loop.sp).
2. **Stand-ins stuck in the second run of a session.** In run 2 the stand-in divider never
   toggled. Cause: XSPICE flip-flops keep their state from one transient to the next in one ngspice
   session. Fix (bench): `reset` before every run (benches/pll.py).
3. **Stand-in divider's event loop never settled.** "Too many analog/event-driven solution
   alternations" at the operating point. Cause: the stand-in's input bridge had its threshold at
   exactly the tank's balanced point (0 V difference). Fix (stand-in): 20 mV of hysteresis.
4. **The plan's filter cannot hold with this varactor.** The plan counts 0.15 pF at vtune
   (C3 ≤ C2/5 with C2 = 0.9 pF). Measured with the oscillator running: 1.02, 1.21, 1.49 pF at
   vtune 0.7, 0.9, 1.1 V (benches/unit/lpf_vtune_load.sp at tt), and the two window comparators
   add 0.10 pF (the pump's notes): each inversion-mode varactor's channel capacitance goes from
   vtune to a tank node, which is ground at the loop's frequencies. Cause: the plan counted only
   the diffusions and the well. Fix: the derivation (design review R1) keeps the plan's rules with
   C3 the node's own 1.31 pF: C2 = 6.55 pF (the pump's own 0.95 pF at 804 µA included), C1 = 144
   pF, R1 = 2.71 kohm, R3 = 1.30 kohm, and Icp = 804 µA for the crossover at the measured gain
   (blocks/lpf.spice). A first derivation with
   1.25 pF and -200 MHz/V (Icp 734 µA) is the one the first whole-loop lock at tt ran with.
5. **Loop started 0.3% off frequency.** The first whole transistor run locked only at the edge of
   the 0.1% frequency criterion, and its phase error crept for 300 ns. Cause: as the tank starts,
   the varactors take about 1.2 pC from vtune (a 0.16 V dip that C1 refills through R1 in about
   20 ns a time constant), and the whole deck does not run at exactly the oscillator bench's
   frequency at the found vtune. Fix (bench): run 1 is repeated (at most three runs), each repeat
   moving vtune by the last divided period's error over the measured gain, and the step comes at
   the 6th divided edge. A second try that also put the dip's charge on C2 and C3 beforehand (a
   separate initial condition on vtune) left the operating point without a solution and was dropped.
6. **Stand-in loop out of lock after the filter's re-derivation.** With the new filter the loop
   on stand-ins missed the 0.1% frequency criterion (99.886 MHz over the last half). Cause: the
   stand-in oscillator still had the plan's -100 MHz/V and no load on vtune, so its loop had half
   the derived gain. Fix (stand-in): -195 MHz/V, the gain measured on the transistor core at its
   locked point, and 1.25 pF on vtune.
7. **Operating point of the whole deck on a metastable state.** Swap steps with the transistor
   dividers stopped at their first time step ("timestep too small" at 0.06 ps on xdut.cp_up,
   bref, the divider's nodes). Cause: the TSPC dividers and the detector are dynamic logic with no
   operating point of their own; the solver left them at mid-rail, and the first step could not
   follow the snap. Fix (bench): .nodeset of the dividers, the detector and the pump's inputs to a
   clean digital state (benches/loop.sp).
8. **KLU lost the whole deck's operating point.** With the nodesets and KLU, the operating point
   failed at tt (gmin and source stepping both failed); with the default solver it converged.
   Cause: not found; KLU cannot add matrix entries for a node that only a voltage source stamps,
   which is what broke the stand-ins' nodesets. Fix: the loop deck uses the default solver (about
   a fifth slower; see signoff/pending, r12_cpu_loop), and the stand-ins' outputs that a nodeset
   names go through 1 kohm into 10 fF.
9. **The whole deck has no operating point at three corners (design review F1).** At ss_hot,
   ss_cold and ff_cold the loop bench ran from ngspice's transient fallback, which ignores .ic: at
   ff_cold vtune started at 0 V in place of 1.4 V. Cause: the dividers (TSPC), the detector and the
   comparators' flip-flops are dynamic logic, whose floating nodes make the whole deck's operating
   point an ill-conditioned problem; whether the solver found it was luck. Seen at ss_hot
   (build/dev runs, not committed): the deck's op fails (dynamic and true gmin stepping, source
   stepping); with any one of pfd, div_tspc2 or comparator replaced by its stand-in it converges.
   Fix (benches/loop.sp, benches/pllbench/calibrate.py): the operating point of the DC part alone
   (the deck with those three cells as their stand-ins) is taken first, and every node of it is
   held by .ic while the whole deck's own operating point is taken (only the dynamic cells' inner
   nodes, and the oscillator core's, which the codes set, are left to the solver); the transient
   starts from that. Two tries failed first: 10 and 11.
10. **The DC part's op carried with `uic`: time steps of 1e-18 s.** Starting the transient with
   uic from the DC part's node voltages stalled at 1e-14 s ("timestep too small") at finger code
   15, and crawled at 1e-15 s a step at other codes. Cause: uic leaves every node without .ic at
   0 V, the models' inner body nodes included (they are not nodes .ic can name): each PMOS's
   drain-to-body junction starts forward-biased through a body resistance of a few ohms, a
   femtosecond time constant. Fix: no uic; the .ic values are held during an operating point
   instead (item 9), which sets the inner nodes consistently.
11. **KLU with uic.** With uic and the .ic list, KLU aborted ("out of memory") or stalled. With the
   held operating point of item 9 KLU runs, and gives the same frequency as the default solver
   to 7 digits (3.136022 GHz, tt, band 8, code 15) in 17% less time; the deck now uses KLU for the
   transistor runs and the default solver for the DC part (stand-ins). Item 8's failure was the
   whole deck's own operating point, which no longer exists.
12. **The hold's buffer could not charge C1 at ss_cold (design review F11).** With vmid buffered
   (blocks/lpf.spice) C1 still took 2.1-2.3 us to come within 10 mV at ss_cold (1.35 us at tt).
   Cause: the hold's transmission gates of regular devices at mid-rail: at ss_cold the PMOS is off
   (|Vt| about 1.0 V against 0.85 V) and the NMOS has 80 mV of overdrive, several kohm in series with
   144 pF. Fix: low-threshold gates (their terminals sit near 0.9 V with the gate at the far rail
   when open, so they leak no more): 0.6-1.5 us over the corners with the first cut's 144 pF, and
   0.85-2.09 us with the re-derived 254 pF and a 24-unit tail (unit_lpf_hold); 0.20-0.50 us from
   pgood_osc with the 120-unit tail (item 23).
13. **Band decisions in one running transient read the wrong band.** The first calibration switched
   bands inside one transient with 20 ns of settling: the second search counted band 4 at 3.31 GHz,
   above band 8, and ended in band 4 (tt). Cause: the bank's switch biases move through 46 kohm; a
   bit switching in settles over about 100 ns (8 to 4: 3.35 GHz 20 ns after the change, 3.107 GHz
   after 100 ns; build/dev run at tt). Fix: each count runs from rest at its codes (a new operating
   point, item 9), counted 30 ns after the start. The bank's settling is in the edge-path notes, for
   the logic's settle time before its 640 ns count.
14. **The reference's placement missed by 75 ps.** The first start in lock placed the source's
   phase at the wanted pin edge; the detector saw the divided clock 75-104 ps away from the aim.
   Cause: the source's edge is a 100 ps ramp into 50 ohm, so the pin crosses vdd/2 50-70 ps after
   the phase. Fix (bench): the lag of the pin behind the source is measured at the start and added.
15. **The pfd's first edge after hold.** In unit_pfd, with hold falling 0.46 ns before a reference
   edge, that edge was missed (the first cycle's net width read -9.44 ns). Cause: each side's x node
   precharges through three series PMOS once hold falls, about 0.4 ns. Fix: none in the cell. hold
   comes from a flip-flop clocked by ref_dig's rising edge, so it falls while ref is high and x
   precharges in the low half that follows; the bench now releases hold 2 ns before the edge.
16. **A dead zone of +-75 ps at the pump (static offset, design review F5).** With the detector, its
   shifters and the pump together (unit_pfd_cp_offset, tt), the net charge stayed under 1 fC for
   phase errors from -50 to +50 ps and reached 12 fC at -100 ps; the reset pulse took the pump's
   switch gates only to 0.95 V (cp_upb) and 1.08 V (cp_dn) instead of 0 and 1.8 V. Cause: the level
   shifters were sized for 10 fF (the first cut's assumption, in the edge-path notes' list of what
   was not run), and the pump's switch gates at icp = 804 uA are 0.58 pF (up) and 0.12 pF (down):
   a 150 ps pulse died in the shifters' slow edges. In the whole loop the divided clock wandered
   inside that zone, which was most of the first cut's static offset at the pins. Fix: the shifter
   has two more stages, sized by parameters for its load (blocks/lvlshift.spice); the switch gates
   now swing rail to rail and the charge is linear through zero, with its zero at +8 to +33 ps
   over the corners at 0.9 V (the pump's notes).
17. **The offset bench's first corners read a pump that had not started.** At ss_cold the first
   run of unit_pfd_cp_offset gave -1.2 pC a cycle and an offset of -279 ps. Cause: the dynamic
   detector's own operating point was arbitrary (dnb low, so the pump's sink node floated at 0 V);
   the first reset pulse shared that node's charge with the dummy branch, which fell 0.6 V and
   recovered at about 10 mV/ns (ss_cold), slower than the bench's three cycles. Fix (bench): hold
   high for the first 2 ns, so the detector starts in reset and the pump with both currents in its
   dummy branch. The pump's slow recovery from such a kick stays an open problem (the pump's notes).
18. **Near lock the pump's gain was three times Icp at ss_hot.** With the tapered shifters
   (item 16) the charge against phase error was linear at tt, ss_cold and ff_cold, but at ss_hot
   its slope over +-30 ps was 2.9-3.6 mA (Icp about 0.95 mA there) and the up switches' gate fell
   only to 0.09-0.51 V in the reset pulse (unit_pfd_cp_offset). Cause: the reset pulse (161-200 ps
   at ss_hot) was shorter than the four-stage driver chain needs to bring 0.8 pF to a rail at
   125 C; a partly switched pulse makes the charge's slope steep where the pulses just get
   through. Larger last stages made it worse (7 and 40 units: the gate stayed above 1.29 V), as the
   second stage then drives more. Fix (pfd): two inverters in the reset path, 248-279 ps of reset
   pulse at tt; the gates swing rail to rail at every corner and the slope at 0.9 V is 0.85-1.10 mA,
   close to Icp; wide's timer 4% longer to keep its threshold near 1 ns at tt.

19. **The loop and model benches stopped at once after the merge ("list.remove(x): x not in list").**
   Cause: the shared driver keeps a list of its running ngspice processes, so that a mode that
   fails waits for them and counts their CPU time; the calibration's and the model's deck classes
   started their processes themselves and never joined the list, so their close() failed. Fix
   (benches): both go through the driver's constructor (a deck path may be given), and a second
   close does nothing.

20. **The benches over the plan's CPU allocations (design review R12; open).** Recorded attempts
   and what bounds them, each measured with one ngspice process on the machine unless said:
   - The model bench stopped repeating the deck's searches (commit 9e9b6be): 9.8-16.3 to 5.4-8.3
     CPU-minutes a corner in CI.
   - The drift rows run at tt, ss_hot and ff_cold: ss_cold ran the case of ss_hot again (the bench
     sets temperature and coil Q itself), about 3.3 CPU-minutes saved.
   - Shorter counts on the deck (30 to 20 ns from rest): rejected, the count at ss_cold reads 5.9
     MHz low 22.5 ns after the start (the edge-path notes), where tt reads 0.03 counts low at 20 ns.
   - Newton tolerances (vntol 1e-5, reltol 2e-3) on a tuning point: the same 3 iterations a time
     step and the same frequency; nothing saved. Verilator's C++ at -O1 and -O0: the cold start's
     build took 16.7 and 19.2 CPU-seconds against 16.0 (the headers dominate), its run 31 s at -O0.
   What bounds them: a tuning point is 4044 time steps of 5.5 ps (22 ns from rest, the start-up's
   length) at 3 iterations and about 0.16 ms an iteration for the oscillator, its regulator (a
   quarter), peak detector and tank buffer: 2.0 s, so the 176 static points of design review F14
   need about 6 CPU-minutes against the allocation's 2. A count on the whole deck (about 500
   devices) is 7638 steps of 6 ps at 3.6 iterations and 1.0 ms an iteration (0.71 of it the
   devices' load): 28 s; the loop
   bench at tt runs 13 counts and 2 preset trials and then about 590 ns of the step run, about 13
   CPU-minutes of deck against the allocation's 12 for the whole bench (17.6 measured for the
   bench at tt, the machine otherwise idle, before the pump's charge rows added about 40 s).
   - The CI run of commit 037fd63 on a slower machine of 8 cores took 8454 s, more than CI's 7200 s: 41580
     CPU-seconds of user time, every bench about twice its CPU of the run of commit 7350879, the loop
     bench past its 45-minute time-out at three corners and the faults 2786 s. Every corner ran the
     oscillator bench's calibration in the tuning, model, noise and spur benches (about 4 CPU-minutes
     each on that machine, half the spur bench), and the faults ran it again.
   - Fix: the benches keep what they make by what it depends on (benches/pllbench/store.py): the
     oscillator bench's runs, the regulators' and the detector's runs, vtune's load and the
     oscillator's noise for the jitter. A bench takes a run that another bench of the sign-off run has
     made, and a fault's copy of the project takes what its patch leaves alone. With the store in use
     the tuning, noise and spur benches at tt printed the same figures as without it (signoff sim
     signoff/pinclock.toml BENCH --corner tt -j 1, commit 52cfefb against the change, on a machine as
     slow as that one): the tuning and spur benches took 5 and 18 of their oscillator runs from it,
     the noise bench its whole calibration; the spur bench took 3.49 CPU-minutes against 7.31 and the
     noise bench 7.74 against 11.67. The model bench, making every run itself,
     printed the same figures as before up to its jitter (the run without the store was stopped
     there), and the same again with its jitter and supply tone side by side.
   - The model bench runs its random jitter and its supply tone side by side, and the loop bench its
     model step beside the deck's step and its gain trims ahead, beside the deck's counts, at the bands
     that the oscillator bench's calibration names. That shortens them, not their CPU: the loop bench
     at tt took 41.8 minutes with its model step beside the deck (45.8 CPU-minutes, 37.6 of them the
     deck's, at a load of 2 to 5 on 8 cores) and printed the same figures up to its model step as
     the run before, which passed its 45-minute time-out in the model step.
   - The first CI run with the store (commit 310b25f, stopped by hand after 50 minutes) lost four of
     the spur bench's ten mismatch samples to its 10-minute time-out: a sample took 9.3-9.7
     CPU-minutes with every core busy, its calibration its own (each sample's mismatch is its own).
     The time-outs guard against a hang and allocate nothing, so the spur bench's is now 20 minutes
     and the loop bench's 60; the CPU allocations stand as before, in the pending list.

21. **The loop's gain fell with the drawn core and the wire loads (rows loop_bandwidth and
   phase_margin).** With the core's extraction in every bench (re-centred) and the cells' wire loads, the
   model bench at icp = 1400 uA gave 1.50 (tt), 1.48 (ss_hot), 1.05 (ss_cold) and 1.22 MHz (ff_cold):
   the core's gain at the calibrated point is 186-221 MHz/V (199-246 before) and the detector and pump
   deliver 0.55-0.69 of their DC current per second of phase error in lock (0.66-0.83 before), least at
   ss_cold, where the detector's reset pulse is longest (460-493 ps) and the pump's zero sits at +149 ps.
   Attempts (`signoff sim signoff/pinclock.toml model --corner C` at each corner):
   (a) icp = 2000 uA with the shifters' last stages scaled by 80/56 and R1 1.15 times: 1.44-2.25 MHz,
   but 54.8 deg at tt and 50.0 at ss_hot: R1's rise brought the second pole (R1 with C2 and the pump's
   2.3-2.5 pF) down to 5.8 MHz at ss_hot, where R and C are high; the gain in lock at ss_cold rose only
   1.17 times for 1.43 times the current (unit_pfd_cp_offset, 1179 against 1008 uA at 0.9 V).
   (b) icp = 2000 uA, R1 as derived: ss_cold 1.29 MHz, ss_hot 53.8 deg. (c) R1 1.07 times: ss_hot 52.0 deg.
   (d) icp = 2000 uA, R1 1.15 times, C2's MIM halved (four units): 1.50-2.39 MHz and 56.3-64.1 deg, kept.
   The spread of the gain over the corners (1.6:1 in crossover) leaves ss_hot's phase margin 1.3 deg
   inside its limit; C3/C2 = 0.43 against the plan's 0.2 (signoff/pending, loop_gain_spread and
   lpf_c3_over_c2).

22. **In idle the hold buffer forward-biased the varactor (design review of the drawn core, D4).**
   With en_osc = 0 and hold = 1, the logic's idle, the buffer drove vtune to vmid while ldo_osc was
   off: the varactor's p+ on vtune stood 0.63 V above its well on vosc at tt, vosc was lifted to
   0.22 V through the junction, and the buffer's current went into the substrate (benches/unit/idle.sp
   on the filter of commit 8bc4844, a designer's run). Cause: the buffer was biased from hold alone,
   and nothing held vtune while the well was low. Fix: the buffer's bias diode and tail share a
   source switched by pgood_osc, and an NMOS on en_osc's inverse pulls vtune to vss (blocks/lpf.spice);
   row idle_forward_bias, 0.13-0.16 V at the four corners (the pump's notes, section Idle).
23. **Started with pgood_osc, the buffer left the first count 0.32 V low.** The band search's first
   window opens 0.34 us after pgood_osc, and the 24-unit tail slewed C1 from 0 V in 2.1 us at ss_hot:
   vtune's mean over that window was 319 mV below its held value (unit_lpf_hold at ss_hot, the
   buffer switched by pgood_osc). Before, the buffer had charged C1 in idle. Cause: C1 charges through
   the same node the count reads, and in and vtune reach C1 through R1 and R3, so no split of the
   buffer keeps vtune still while C1 charges. Fix: the buffer five times wider (tail, pair, mirror,
   C1's gate): C1 within 10 mV 0.20-0.50 us after pgood_osc, the first count within 5.2 mV, at
   2.2-4.5 mW while it holds (0.50-0.96 before); three and five times gave -29.5 and -5.2 mV at
   ss_hot (designer's runs).

## The oscillator: osc_core, peak_det

1. Varactor with its gate on the tank gave no tuning below vtune 0.9 V. Cause: pfet_01v8 |Vt| is 0.85-1.05 V
   with the well on vosc, and the tank's common mode is 0.66 V, so inversion needs vtune > 1.5 V; the
   large-signal capacitance moved 0.03 fF per 10 um from 0.4 to 0.65 V (ss_cold), so the slope row
   (>= 25 MHz/V at 0.4 V) was out of reach at any size. Fix: the gate is AC-coupled (2.3 pF) and held at vss;
   the C-V midpoint moves to vtune = |Vtp| and the swing spreads it over 0.4-1.4 V (still inversion mode,
   diffusions on vtune, well on vosc: R5 holds).
2. lvt pair at L = 0.35 for both devices: 1.6 pF of gate oxide a node, so the tank's capacitance followed the
   devices: trim from 15 to 9 moved f by +100 MHz, and f drifted -190 MHz from -40 to 125 C. Cause: the
   channel capacitance of a tail-less pair switches with the finger and follows Vt with temperature. Fix:
   nfet_01v8_lvt at L = 0.15 (the kit has lvt NMOS bins from 0.15 um; only pfet_01v8_lvt starts at 0.35),
   PMOS kept narrow; trim 15 to 9 now shifts +68 MHz (see Tuning) and the drift fell to -135 MHz.
3. Bank off state partly on. Cause: the bank midpoints floated near 0 V and swung 0.6 V below ground, so
   the "off" switch and its junctions conducted at each trough. Fix: the bit biases the midpoints at vdd
   through 46 kohm when off (and at 0 when on) with the switch gate on vosc.
4. AC bench conductance read twice its value (0.5 A into each side was taken as 1 A of port current);
   excess gain, a ratio, was right. Fix: Y = 0.5/(v(tp) - v(tn)).
5. ngspice control: vectors made after `op` live in the op plot and vanish after the next `tran`; a `meas`
   that fails keeps its old value. Fix: `setplot const` before making loop vectors; a point whose amplitude
   is under 0.2 V reads 0 GHz so it fails every figure that uses it.
6. First peak_det followers (1/0.5 um at 20 uA each) sat in strong inversion: vpk at zero amplitude 0.29 V
   (under the comparator's 0.3 V) and a detector gain of 0.13 V/V. Fix: 3/0.35 um at 10 uA each, 12 fF
   coupling; gain 0.32 V/V, vpk >= 0.44 V at every corner.
7. **Split varactor, first bias (parts A and B on vss and on a ladder tap).** Flat gain at 27 C only: at -40 C
   the gain at vtune 0.4-0.5 V was a fifth of its peak. Cause: inversion at vtune 0.4 V needs the gate 1.1-1.15 V
   below it (|Vtp| of pfet_01v8 with 1.0 V of body bias at -40 C), so a gate trough at -0.7 V; with the part's
   gate there, vtune 1.4 V puts 2.1 V across the 1.8 V oxide. No gate is biased below vss, so the low end at
   -40 C rests on the tail of the lowest part (measured by the large-signal C-V of one device, describing
   function, and on the core). Fix: none within the oxide's rating; the gain ratio at the cold corners stays
   in the pending list with its figure (see the notes, section Flat gain).
8. **Bias taps decoupled by 10 pF.** The first F12 fix put MIM capacitors on the bias taps so that a high-impedance
   tap could feed the gate resistors. From rest the frequency then crept by 9-11 MHz over 100 ns (tt, ss_cold):
   the tank's common-mode step at start-up charges the gates, and the tap gives that charge back through its own
   resistance (20-40 ns). Cause: a slow second pole-zero pair. Fix: no tap capacitors; taps of low resistance
   (the bias diode at 0.1 mA, the follower's 0.26 kohm load), so every pole of the gate network is above 24 MHz.
9. **Bank unit 4.6 um.** With the span at vmid at 9% the calibration at 125 C (tt) ran out of bands: band 15 at
   vmid gave 3.136 GHz. Cause: temperature (about 3.5% from -40 to 125 C), process and the trimmed code (the
   fingers' capacitance grows with the swing: 25 MHz a code step) move f at vmid by 10% between the conditions
   the calibration meets. Fix: unit 5.7 um (span at vmid 11-16%), fewer fixed femtofarads elsewhere (no fixed MIM,
   varactor Cc's smaller).
10. **Calibration with the trim again where the band moved.** Calibrated at -40 C (tt), the second trim moved
   the code from 5 to 7 after the second search had chosen band 2, leaving 3.148 GHz at vmid (52 MHz low).
   Cause: one code step moves the frequency by about one band step. Fix (bench): the drift and tuning benches
   calibrate by band search at 15, trim, band search again at the trimmed code, and stop there; the further
   step of the architecture is left to the logic, and written down in the notes.
11. **Drift compensation by the varactor bias (three attempts).** (a) Part A's bias from an NMOS follower (0 V when
   cold, rising with temperature) and part B's from the |Vtp| diode: drift -80 to -93 MHz calibrated cold,
   +114 to +132 MHz calibrated hot; (b) part A's bias from a stacked PMOS and NMOS diode (steeper with
   temperature): 20% less drift but a weaker low end at 125 C, net +0.03 V of margin, and the gain ratio
   3.3-7; (c) a 1.3 times larger varactor: +0.1 V of margin, but excess gain 2.8 at ss_cold and the top band at
   ss_hot below 3.28 GHz; (d) PMOS source degeneration (a narrower switch, so that its resistance grows with
   temperature): more drift and less gain. Cause: the fingers' PMOS gate capacitance grows 100-120 fF a side
   from -40 to 125 C as |Vtp| falls, and moving the varactor's C-V with its bias only trades range for drift.
   Kept: (a); the hot-from-cold case at ss stays unmet (notes, section Drift after calibration).
12. **Exploration runs in parallel shared one deck file.** Two variants of the excess-gain deck run at once wrote
   the same file name and printed identical figures. Fix: each designer's run writes its own file (process
   number in the name); the bench's two ngspice processes of benches/osc.sp use their own deck and log names.
13. **Frequency count past the end of the run.** The tuning bench at tt and ss_hot stopped with "tb out of
   interval": 9 rising edges from 19 ns do not fit in 22 ns below 3.0 GHz. Fix: the count starts at 18.5 ns.
14. **Drawn core far below the band plan (row core_coverage of the core's configuration).** On its
   extraction the core alone (bench core, finger code 15) reached 2.98-3.11 GHz at band 15 and vtune 0.4 V against
   3.35-3.53 GHz on the schematic: 167-304 MHz short of 3.28 GHz over the corners (`signoff run
   signoff/osc_core.toml`, commit 9b5332d), while band 0 sat 443-487 MHz below 3.12 GHz. Cause: the wiring's and
   the multi-finger devices' capacitance, about 650 fF on each tank node (89 fF of it between tp and tn) and
   100-260 fF on each varactor gate and bank plate, where the schematic allowed 20 fF a tank node; designer's runs
   with the capacitors of chosen nets removed put 220 MHz on tp and tn, 68 MHz on the fingers' sources, 65 MHz on
   the bank's plates and 46 MHz on the varactor gates. Attempts, in the layout (tt, band 15 at 0.4 V): the first
   drawing (risers of the tp-side nets right of the rows, tracks across the axis) gave 2.947 GHz; risers on each
   net's own side, tank tracks 2 um apart, narrower tracks and bottom plates joined by a strip 3.020 GHz; the
   DC-path resistors next to the axis 3.021 GHz. In the schematic (designer's runs on the merged extraction with
   chosen devices' m scaled, tt band 15 at 0.4 V and the excess gain at ss_cold band 0, 2.82 as drawn): every
   finger halved 3.681 GHz; the PMOS pair at 0.7 times 3.131 GHz, gain 2.33; the NMOS pair at 0.8 times 3.149 GHz,
   gain 2.80; halved 3.383 GHz, gain 2.66; the NMOS pair at 0.375 and the PMOS pair at 1.5 times 3.281 GHz, gain
   3.04. Without a tail the pair's current is set by the PMOS, so the NMOS width past it (36 um a unit) held
   capacitance and gave little gm. Fix (commit 46e0299): NMOS pair unit 14/0.15 in 2 fingers of 7 um, PMOS pair
   unit 21/0.35, source switches 8 and 36 um, band switches 20 um; the layout's wiring fell with the NMOS row
   (about 530 fF a tank node). Bench core, which now sweeps every band at both ends on the merged extraction:
   core_coverage +83.2 (tt), +85.7 (ss_hot), +229.8 (ss_cold), +34.5 MHz (ff_cold), `signoff run
   signoff/osc_core.toml -j 1`, commit cb53854, and the same with SIGNOFF PASS at commit 3d9a6f2; excess gain 3.17 at ss_cold, 3.37 at ss_hot (unit_osc_core_gain);
   the tuning bench meets its four rows at tt and ss_cold. Left uneven: the band steps (14-36 MHz at vmid at tt),
   as bit 0's and bit 1's plates couple 30 fF through tracks and risers side by side. Three drawings against that,
   not kept (`signoff sim signoff/osc_core.toml core --corner tt,ff_cold -j 2` on each): plates' tracks and
   risers 2 um apart: coupling 15 fF, but the core grew to 75216 um2 and core_coverage fell to +69.4 (tt) and
   +21.6 MHz (ff_cold) with the steps no more even; bits 0-2 of the bank and their resistors in the reverse order
   (bit 0 next to its risers): no change (+82.9, +34.3 MHz, the same steps); the plates' tracks alternating x
   and y: coupling 20 fF, the smallest step at ff_cold 12.1 to 13.3 MHz (0.4 V), core_coverage +79.9 and +31.5 MHz
   (the notes of the oscillator, section Layout).
15. **Drops crossing between the bars.** The first layout to match in LVS failed DRC on metal3 spacing in the PMOS pair row (2 places in KLayout's
   deck, 24 marks in Magic's):
   there the drain leaves downward from the upper metal2 bar and the source upward from the lower one, so their
   metal3 drops ran side by side, one stripe apart, between the bars. Fix: the bars swap (the bar of the terminal
   that leaves downward lies lower).
16. **Generators that centre their cell.** The MIM generator places its array centred on the box, the MOS and
   resistor generators at its corner: the coupling MIM arrays overlapped and shorted tp to tn. Fix: every
   generated cell is moved so that its box starts at the cursor. Moving a row's paint and cells together with an
   area selection left them apart; each row is now measured in a scratch cell first and drawn once, centred.
17. **An extracted run costs 17 times a schematic one.** The extracted core holds 772 transistors (one a finger)
   against 42 instances: a run from rest takes about 17 CPU-seconds against 1, so every band's ends (32 runs)
   would have taken about 9 CPU-minutes a corner against the bench's 2. Fix: first, bench core ran bands 0 and
   15 at both ends (1.3-1.5 CPU-minutes); now it merges the parallel devices of the extraction it is given
   (layout/merge_parallel.py, as `make extract` does for the whole PLL's benches) and sweeps every band at both
   ends in 0.70-0.82 CPU-minutes a corner (`signoff run signoff/osc_core.toml -j 1`, commit cb53854); the
   tuning bench on the merged core takes 7.2-7.4 (tt, ss_cold), as on the schematic.

18. **Top of the range lost at ff, 125 C (a crossing).** Run once outside CI at ff, 125 C, 1.71 V with R and C low
   (`signoff sim doc/crossings/cross.toml tuning --corner x_ff_hot_1v71`, cells of commit 7267345), the highest
   band reaches 3.232 GHz at the trimmed code against 3.28, and the calibration ends in band 15 at vtune 0.66 V.
   Cause: the fingers' gate capacitance grows as the thresholds fall, and ff with 125 C, which the limits file
   never pairs, gives the lowest thresholds. Fix: none yet; re-centring the range moves the loop's figures
   (signoff/pending, x_ff_hot_tuning_top).
19. **The drawn core's pushing is 5 to 7 times the plan's 80 MHz/V, and its varactor's bias cannot cancel
   it.** At the trimmed code the pushing is -379 (tt), -235 (ss_hot), -593 (ss_cold) and -495 MHz/V
   (ff_cold) (`signoff sim signoff/pinclock.toml pushing --corner C -j 1`, commits 7c4941a and 80249a4). Cause:
   without a tail source the swing follows vosc, and the fingers' capacitance follows the swing: the finger
   switches' path alone gives -521 to -784 MHz/V. The PMOS pairs' bodies (+131 to +151), the varactor's well
   (+35 to +55) and its bias (+17 to +100) give some back. Part A of the varactor holds the gain at vmid (145-160 MHz/V from its gates), but its bias va
   barely moves with vosc: 0.32 of vosc's step at tt and nothing at -40 C, where its follower is off. An ideal
   va with a slope of 2.2 (tt), 1.5 (ss_hot), 3.1 (ss_cold) or 2.9 (ff_cold) against vosc would bring the
   pushing to -100 MHz/V, and a slope of 3 leaves +13 to -122 MHz/V at every corner. Attempts on
   the bias (the oscillator notes, section Pushing by path): the follower into 1 and 2.4 kohm (-368 and -359
   MHz/V at tt, 3-5%); its current mirrored with a gain of 5 (-199 MHz/V at tt, 27 C, but va 0.65 V at 125 C,
   which moves part A's C-V step 0.5 V, -574 MHz/V at ss_cold, and about 25 nV/rtHz on va). Inside the core
   the only reference for a gain on vosc is a stack of thresholds, so the gain multiplies its temperature drift
   and its noise too. Fix: open, outside the bias network: part A's bias as today plus 3 times vosc's departure from
   the regulator's reference (an amplifier and a new port), or less swing dependence in the fingers.
20. **The finger switches as current sources do not cut the pushing at full swing.** With the PMOS source
   switches' on-state gate at vosc - Vbias on an ideal source that moves with vosc (mode pushing_tail of the
   pushing bench, `signoff sim doc/pushing/tail.toml pushing_tail --corner C -j 1`, commit 9756815, tt and
   ss_cold), the pushing falls only as the swing does: -94 MHz/V at tt with Vbias 0.70 V, but at 74% of the
   swing, below the trim's threshold, with no code up to 15 that restores the base's swing; at ss_cold the
   core does not start below a Vbias of 0.70-0.85 V. The one Vbias that keeps the swing above the threshold,
   1.15 V, leaves -327 (tt) and -504 MHz/V (ss_cold), and the codes that restore the base's swing leave -265
   to -310 and -269 to -485. Cause: headroom. On 1.40 V, with Vtn + |Vtp| of the pairs near vosc when cold,
   the switch has no Vds left at full swing and works in triode again. A real bias would add vbn as a port, a
   diode and an RC filter of about 10 pF on the gate line, whose noise reaches the tank at +106 to +1005
   MHz/V. Not kept, not drawn (the oscillator notes, section Pushing by path). Fix: open, as in item 19.
21. **vdd into the tank through the bits.** The band and finger bits come from the logic at 0/vdd and the core
   ran them as they came: a band bit at 1 held its off switch's drain and source at vdd through 46 kohm, and the
   NMOS finger switches were gated at vdd. With vosc held the oscillator moved 5.4 (ff_cold) to 25.8 MHz/V (ss_hot)
   with vdd, the largest line of the supply jitter (design review of the drawn core, D2). No bench saw it, as
   every one drove the bits from ideal sources. Fix: every bit levelled to vosc inside the core by minimum
   inverters on vosc (the band switch gated by the inverted bit, its drain and source biased by the bit at vosc;
   the NMOS finger switch gated by a second inverter, 10 um for the same Ron at Vgs = vosc); unit bench
   osc_core_vdd and row osc_vdd_sensitivity, 0 to 0.07 MHz/V at the four corners (the oscillator notes, section
   The bits' levels).

## The regulator: ldo

1. Reference core in triode, pg at 0.2-0.6 V. pfet_01v8 has |Vth| of 1.0-1.13 V at l >= 0.5 (0.69 at
   l = 0.15); the w=8 l=1 mirror could not carry 20 uA. Fix: pfet_01v8_lvt mirrors (|Vth| 0.34-0.67 V).
2. Reference 2.5% off over the corners. The unit device at 20 uA is above its zero-TC current (its Vgs
   rises 0.26 mV/K). A zero-TC core (12 uA) needed a separate vbn branch (2 devices more). Fix: fb side of the
   pair 11 times wider, a PTAT step of 0.11 V; vbn is the core's own device.
3. Follower out of range. An lvt NMOS follower needed the amplifier above vdd at ss_hot light load; a PMOS
   follower could not bring the pass gate down to 0.5 V at ss_cold. Fix: native nfet_03v3_nvt follower.
4. PSRR -17 dB at 1 MHz, 10 mA. Mid-band rejection is (gds/gm of the pass + follower deficit 1 - 0.89) /
   (mid-band loop gain), independent of the capacitor at a given crossover. A pfet injecting a supply-
   dependent current into the pass gate (gate on vbn) gained 10 dB at tt but its DC current exceeded the
   sink at ff_cold and killed the loop. Fix: 8.2 pF across the divider (loop gain up at high frequency) and
   0.29 pF from vdd to fb (capacitive divider at fb, frequency-flat above 1 MHz).
5. Noise 161 nV/rtHz at 0.3 MHz with a four-transistor amplifier: its tail flicker (and the unit device's,
   through the tail gate) reached the output. Fix: five-transistor amplifier (tail noise common mode).
6. Start-up took several us with a 13 pF feed-forward capacitor on a 280 kohm divider: fb followed vout
   (regulating it first near vref) and decayed with 0.9 us. Fix: 70 kohm divider, 8.2 pF.
7. PM 38 deg at 10 mA without the feed-forward capacitor: the 110 um input device and the 18 kohm divider
   made a 17 MHz pole at fb. Fix: 8.2 pF across the divider.
8. Start-up overshoot to 1.78 V: with en = 0 pulling the pass gate, the amplifier sat at its floor and
   released a fully-on pass. Fix: en = 0 pulls the amplifier output to vdd instead (soft start, 0 mV).
9. vout +4.5% at no load, ss_hot: the follower could lift the pass gate only to vdd - 0.12 V. Fix: follower
   4 times wider (+2.3% left below 0.2 mA, outside the 0.5-10 mA range).
10. vout 0.27-0.5 V with en = 0 at ss_hot, no load: pass leakage (3-10 uA) into the divider. Fix: nfet from
    vout to vss gated by the comparator output (vout 17 mV).
11. Start-up device: a regular pfet l=1 left the core at nA for over 10 us; an lvt l=0.35 on vbn leaked at
    ss_hot, 1.95 V (line 203 mV/V, vout +3.9%); a regular l=0.15 did not start ss_cold. Fix: lvt w=0.5 l=2
    gated by the filtered vref.
12. Filter bypass (pfet on en, then nfet on the comparator output) dumped the discharged filter capacitor
    into vbn at power-up and stalled the core at ss_cold for 5-25 us. Fix then: no bypass, and 26-43 us
    to pgood at power-up; since replaced by the fast start of items 15-18, which never loads vbn.
13. pgood high during power-up: the comparator output floats before the core runs, and the inverter's
    output followed vdd through its well. Fix: inverter pull-up from vout, own well.
14. pgood dropped during the 1 -> 10 mA step and rose at 83% of vout during start-up: above 0.6 MHz the
    tap follows vout one for one (feed-forward capacitor), so the comparator sees 1.8 times the droop.
    Fix: the discharge nfet's 0.62 pF gate loads the comparator (6 V/us).
15. Power-up 26-43 us to pgood (first-cut review F15): the 1 Mohm, 9.8 pF reference filter charged from
    vbn with its own time constant. A first fast start (a one-unit replica of the vbn branch tied to vref
    by a native switch on the comparator output) gave pgood 1.96 us after vdd passed 1.6 V at ss_cold
    (1 us ramp, 10 mA), against 1.5 us: three causes, found one by one in the runs below.
16. The start-up pfet (from the mirror gate pg into vbn, gate on vref) needed two PMOS thresholds of
    supply: during a 10 us ramp at ss_cold vbn stayed at 0.56 V (0.84 V running) until vdd reached
    1.7 V. An nfet
    from pg into vbn, gated by a sensor on vbn, did no better: its source sat on vbn and the body effect
    kept it off. Fix: the nfet pulls pg to vss (the mirror then feeds vbn once vdd passes 1.2-1.4 V).
17. The replica's switch on the comparator output could not close faster than that node rises (3.6 uA
    into the discharge nfet's 0.62 pF). A pfet switch gated by pgood did not close at all at ss_cold:
    before the core runs pgood floats at 0.3 V and the pfet had 0.5 V against a 0.67 V threshold.
    Fix: native nfet on the comparator output, replica of two units (vref charged in about 0.3 us).
18. After the reference was fast, vout still crept the last 40% of its rise for about 0.5 us: through
    the 8.2 pF across the top of the divider, fb follows vout 0.91:1 at high frequency against a dc
    ratio of 0.544, so the loop first sets vout to 0.83 V and the rest follows r1 * cff = 0.28 us. A wider
    pass (1500 and 2000 um) was tried first on the wrong diagnosis and changed nothing. Halving the
    divider's resistors halved that time but moved the divider's corner to 1.2 MHz, and the rejection at
    1 MHz fell from -43 to -32 dB (ss_hot, 10 mA); dropped. A second, low-resistance divider switched in
    at fb during the start (lvt switches at fb's level, gated by the comparator output) latched vout at
    vdd (1.73 V, tt): the switches' resistance followed the comparator output, which follows vout, so
    the divider's ratio fell as vout rose; dropped. Fix: while the comparator output is high, an nfet
    connects 6.1 pF from fb to vss, which makes the divider flat at its dc ratio; it moves no dc level,
    so nothing can latch, and it hangs on an open switch in regulation. pgood now comes 0.76-1.17 us
    after vdd passes 1.6 V over the four corners (`signoff sim build/ldo.toml unit_ldo_start`).
19. The first cut's amplifier was tuned on devices without junction areas (the kit's default is none).
    With ad/as/pd/ps on every device (first-cut review F6) and 5-20 fF of wire on its fast nodes, the
    11 drains of the wide input device on the mirror's node pulled the mirror's pole toward the loop's
    crossover: margin at 10 mA 58.1 -> 54.0 deg (ss_cold), 1-10 MHz rejection -40.9 -> -38.1 dB (ss_hot,
    4 mA), 20-50 MHz -28.7 -> -23.9 dB (ss_cold, 10 mA). Fix: mirror w=1.5 l=0.75 (was 2/2), whose
    offset moves fb 5 mV down (taken up in the divider, and r2 lengthened to keep the pgood threshold),
    and the feed-forward re-tuned; then the attempts in the regulator's notes (a roll-off resistor on the
    feed-forward, two MIM layers over the output capacitor) bring 20-50 MHz to -36.2 dB.
20. A capacitor from vdd to the amplifier output (20-100 fF), meant to make the follower's gate follow the
    supply above the lag network's corner, cost 5-19 deg of margin and made 50 MHz worse (-29.9 to
    -26.0 dB against -30.8 dB): the amplifier's output pole moved down onto the crossover. Dropped.
21. The unit current's spread (13 uA at ss_cold) looked like a resistor problem, so RB went to n+
    diffusion (+1.4e-3/K, +-5% over the corners): the current improved to 16 uA, but vout rose to
    1.439 V at ss_cold (+2.8%, vout_err 3.5%), because vref is vbn itself and the first cut's reference
    accuracy came from the balance of its threshold and its current over process. With the 8-unit device
    in lvt as well the current was flat to 2% over temperature and vout spread -3.1/+4.3%. Cause: vref
    and vbn are one node. A second core for vbn alone keeps the reference (attempt 3 in the notes).

22. The reference at the crossings: run once outside CI at crossings the limits file does not pair
    (`doc/crossings/run.sh unit_ldo_dc`, cells of commit 7267345), vout is 1.475-1.608 V with R low at 125 C
    and 1.317 V with R high at ff, -40 C, against +-0.8% at the corners. Cause: vref comes from the beta
    multiplier, whose unit current goes as 1/(mu R^2); the corners pair the resistor's corner with the
    process's, so the two cancel there. Fix: none yet (signoff/pending, ldo_reference_crossings).

23. vosc's noise at 1 MHz was 25-33 nV/rtHz at the oscillator's load, which with the oscillator's pushing
    set the supply's line in the phase noise (-99.6 to -105.7 dBc/Hz at 1 MHz). Cause: an amplifier of
    18 uA (the pair's thermal noise 18-26 nV), the divider's thermal noise with a noise gain above one at
    1 MHz (12-16 nV), a small mirror's flicker (9-11 nV) and the unit device's flicker reaching the tail
    through vbn. Fix: twelve tail units on vref, the pair 7/77 at l = 0.5, mirror w = 6, cff 32.8 pF, the
    follower's sink on vref: 7.0-9.1 nV (the regulator's notes, section A quieter regulator).
24. Five times the pair's width at the first cut's tail and mirror cut the rejection at 1 MHz from -46.4 to -32.7
    dB (tt) and the margin to 63.8 deg. Cause: the 55 drains on da kept the mirror's node from following
    vdd, and the feed-forward leans on it. Fix: the mirror widened with the current (w = 4, then 6).
25. The lag zero moved to 0.27 MHz (125 pF), to match fb's corner after cff grew, made the rejection flat
    but start_pgood_us 1.55-2.95 us against 1.5 (a tail boosted while pgb is high: 1.27-2.20 us). Cause:
    the slow pole-zero pair of the lag network leaves vout creeping after the fast start. Fix: the lag
    zero stays at 1.1 MHz (39.8 pF) and the feed-forward gets its own high-pass with the lag network's
    time constant (2 x 2.07 pF, 45.7 kohm): start_pgood_us 0.66-1.14 us.
26. With en = 0, vout sat at 267 mV at ss_hot (17 mV before). Cause: the amplifier, still running, sinks
    its eight-unit tail from ea, and the 2 um enable switch let ea fall to 1.37 V, so the pass conducted
    45 uA. Fix: the enable switch 20 um wide (16-18 mV).

## The CML clock path: tank_buf, div_cml2, cml2cmos

1. **div_cml2, standard-threshold stack.** First cut: track and hold pairs nfet_01v8 4/0.15 µm.
   Cause: at 0.75 mA such a pair needs Vgs 1.1-1.2 V, which puts its source at 0.16 V on a 1.36 V
   rail, with nothing left for the clock switch and the tail. Fix: low-threshold track and hold
   pairs (12 and 16 µm), source near 0.5 V.
2. **div_cml2 stuck at its symmetric point at ss_hot.** Second cut: track 12, hold 8 µm
   (low threshold). At ss_hot it did not divide at any input from 1 to 5 GHz except 5 GHz (ideal
   0.45 V clock): the outputs decayed to equal levels within 1 ns of a kick. Cause: with the tail at
   0.21 V (76% of its current) and the loads 19% high, the hold pair's loop gain was about 1.1, so
   the latch lost its state while the sinusoidal clock crossed over and the loop settled to the
   symmetric point. Fix: hold pair 16 µm (wider than the track pair); it then divides from 1 to 5 GHz
   at all four corners with the ideal clock, and from 2.6 to 4.0 GHz through tank_buf.
3. **cml2cmos as an NMOS pair with a PMOS mirror.** Cause: pfet_01v8's |Vt| is about 0.98 V at
   ss_cold, so a mirror diode carrying 0.25 mA in 4-10 µm sits 1.1-1.3 V below vclk, under the
   pair's source; a low-threshold 0.35 µm mirror is wide enough only with a pole near 20 ps
   (estimated from its gate capacitance and gm, not simulated), a 6% duty skew at 3.2 GHz. Dropped.
4. **cml2cmos as an AC-coupled self-biased inverter.** Cause: at its switching point on 1.36 V at
   ss_cold an inverter (1/3 µm) carries 0.7 µA, a low-threshold one 3 µA: no gain at 3.2 GHz.
   Dropped; the gain stage became an NMOS with a resistor pull-up.
5. **cml2cmos stopped at ss_cold with standard inverters.** The NMOS/resistor stage followed by
   inverters with pfet_01v8 did not toggle at ss_cold even at 1.6 GHz. Cause: x's low level of
   0.2 V leaves a standard PMOS 0.18 V of overdrive; the first inverter's output reached only
   0.74 V. Fix: low-threshold PMOS (|Vt| 0.66 V at ss_cold) in the first inverter.
6. **cml2cmos duty 22-40% with one output inverter.** Cause: x rested at the replica level
   (0.87-0.94 V, standard-threshold replica) while the inverter switches at 0.63-0.74 V; with a stage gain of 3 to 6 on a sine
   input of 0.15 V peak that offset alone moves the duty by 5-10%, and a single inverter's own
   rise/fall skew varies by ±4% over the corners (PMOS/NMOS current ratio 1/2.1 to 1/4.3). Fix: two
   inverters of similar fan-out, the first of threshold 0.75-0.80 V, and gain-stage resistor units
   2% longer than the replica's, so x rests at that threshold.
7. **cml2cmos latch (cross-coupled PMOS on AC-coupled NMOS).** Cause: the NMOS must overpower a
   fully-on PMOS while the PMOS alone must pull the other side up; at sizes where it flips, the
   latch toggled irregularly at 1.6 GHz at tt. Dropped.
8. **cml2cmos duty feedback from out to the gate bias.** A resistor from out to the gate, beside the
   one from the replica, pulls the duty toward vb/vclk (0.53-0.64) instead of 0.5; it gave 50-62%
   over the corners. The reference has to be vclk/2, which needs more instances than the 12
   allowed. Dropped.
9. **cml2cmos output path's duty at 39.6% with the junction areas and wire loads (design review
   F6).** With every device's junction areas and the estimated wire loads (commit 3ff6cca) the
   output path's duty fell from 45.6-50.1% to 39.6-48.0% at ss_cold over its seven cases (39.6%
   with a 0.6 V peak tank) and to 34.9% at ss_hot with the tank at 4.0 GHz (unit_cml2cmos). Cause:
   x rises through the gain stage's resistor units and falls through its NMOS; the units' drain
   junctions and x's 3.7 fF of wire slow the rise, so x spends less of each 3.2 GHz cycle above
   the first inverter's threshold, the more so with a larger input (the tries below: what speeds
   the rise helps). Tried, in copies of the tree, at ss_cold with a 0.6 V tank unless named: x
   resting 10 mV higher (resistor units 16.0 um): 40.4%; the 16 NMOS units as one 16-finger device
   (less drain junction): 38.3%, and its base case moved to 43.7% against 46.1%; a smaller first
   inverter: 27.3% at ss_hot, 4.0 GHz; 20 units: 42.1%; 20 units with a stronger first-inverter
   NMOS (2.5 um): 46.1%, but 58.3% at ss_hot; 20 units, a 6.5 um output PMOS and a 75 fF coupling
   capacitor: 44.9%. Fix: 24 units on the output path only (cell parameter u; the divider path at
   1.6 GHz keeps 16) and a 6.5 um output PMOS in both converters: 45.5-54.5% over the four corners
   and seven cases (commit 7eeaaf0), for 0.29 mA more.

10. **cml2cmos's duty at the crossings.** Run once outside CI at four crossings (`doc/crossings/run.sh
   unit_cml2cmos`, cells of commit 7267345), the duty left 50 +- 5% at three: 35.0% on the output path at ff,
   125 C with R low, 77.1% at ss, 125 C with R low (no output at vclk 1.36 V or a 4.0 GHz tank), 44.6% at ff,
   -40 C with R high. Cause: x's rest level follows a low-threshold NMOS and res_high_po, the first inverter's
   threshold a regular NMOS against a low-threshold PMOS; the corners move them together and the crossings part
   them, and with R low x swings only 0.69 V. Tried: the first inverter AC-coupled and held at the output of a
   quarter-size replica of itself with input and output tied (worse: 55.1-66.7% on the output path, stopped at
   ss_hot; its dynamic threshold is not its static one). Fix: the duty corrector (commit 1534bf8; the CMOS
   clock path, item 12): 49.4-51.3% on the output path in the base case at the four crossings; at ss, 125 C
   with R low and vclk 1.36 V still 53.3-55.1% (signoff/pending, cml2cmos_crossings).

## The CMOS clock path: div_tspc2, clk_driver

1. div_tspc2, first sizing (all PMOS 1-1.5 um): f_max 2.8 GHz at ss_cold and vclk 1.36 V, with
   little room for wiring. Cause: the two series PMOS of stage 1 and the n2 precharge and qb
   pull-ups, at 0.5 V of overdrive. Fix: 2/2/2/2.5 um; 3.4 GHz, and 2.8 GHz with 1 fF of wire
   added on every internal node (scratch run). A larger output inverter (3/1.4 um) then cut the
   four-stage delay from 729 to 639 ps at tt at the same f_max.
2. clk_driver, first tapers (fan-out about 3, then 2): the chain lost its swing at ss_cold and
   vclk 1.36 V (b2 stuck between 0.87 and 1.42 V, a stuck low). Cause: pfet_01v8 |Vt| 0.85 V on
   1.36 V; a uniform fan-out-2 chain already collapses at 3.2 GHz there (10-90% rise about 110 ps
   against a 156 ps half period). Fix: fan-outs 1.35-2.1, PMOS/NMOS 3.3-4, alternating.
3. clk_driver with four inverters before the last stage: duty 40.5-64.7% over the corners.
   Cause: an even chain cancels its own skews, leaving the last stage's corner skew (hvt PMOS on
   vdd against NMOS on vclk) alone. Fix: five inverters, whose left-over skew follows the last
   stage's with the opposite sign; 48.2-53.4%.
4. clk_driver, capacitive shift with the clamp gated by out: stuck state (tt, vclk 1.36 V: out
   between 0.94 and 1.95 V, the coupled gate's top at 1.5 V). Cause: positive feedback, the clamp
   needs out low and out low needs the clamp. Fix tried: clamp gated from the chain (failure 6).
5. clk_driver, capacitive shift, sizing: at Vsg about 1.2 V a pfet_01v8 gives 26 uA per fF of
   gate at ss_cold (lvt, l=0.35: 24) against 93 for an hvt driven with the whole vdd, so the
   coupled PMOS needs about four times the gate load; with a 125 um pfet_01v8 the output reached
   only 1.54 V at ss_cold. The version with an lvt PMOS (87 um, 1.92 pF of MIM, 4 inverters,
   12 devices) met duty and power in its first bench, which was too short (failure 6).
6. clk_driver, capacitive shift, clamp to vdd gated by b3 (one stage ahead of the coupling
   node): the first bench measured 2.5-4.4 ns after the start and showed duty 47.7-52.3% and
   +17 / -1 ps/V to vdd at tt, but the coupled gate is a slow node (about 2 pF through a small
   clamp). Run longer (scratch runs, tt): with the 1.6 um clamp its top settles 0.35-0.40 V above
   vdd after 40 ns and out reaches only 1.58 V; a clamp gated by out instead: 0.43-0.45 V above
   vdd, out 0.79-1.28 V; two clamp devices in series gated by b3 and by out: 0.25-0.37 V above
   vdd after 30-90 ns, out 1.49-1.79 V, duty 30-41%, worse with larger devices (out 1.44 V at
   12 um, 0.96 V at 30 um). The PMOS gate oxide then sees up to 2.2 V against a low out. Cause:
   each clamp conducts while the coupled gate is still low (before the coupling edge, after it,
   or through the series pair's middle node) and pumps charge onto it. Fix: dropped for the hvt
   threshold shift (DC-coupled, no slow node); an AC-coupled node is measured only after ten of
   its time constants.
7. Bench: `vector(5)` holds 0, 1, 2, 3, 4, not zeros: the first clk_driver sweep ran with vdd at
   2.8 and 3.8 V. Fix: `vector(5)*0`.
8. Bench: a vector first created after an analysis belongs to that run's plot and is gone after
   the next run. Fix: every figure and loop vector is created before the first analysis.
9. Bench: unit_divider_path failed at ss_cold ("the measure tb found nothing"), before the F6 loads
   as after them (commits 498d267 and 3ff6cca). Cause: it timed the 4th to the 8th rising edge of
   the divided clock, and at ss_cold the first edge comes at about 11.5 ns, so the 8th falls past
   the run's 80 ns. Fix: the 3rd to the 7th edge, still four periods; 10.000 ns at ss_hot and
   ss_cold (commit 7eeaaf0).
10. clk_driver's last stage on vdd: clk_out's rising edge moved 1.37-3.14 ps pp and its falling
   edge 0.64-1.98 ps pp for 30 mV pp on vdd (unit_clk_driver, -45 to -105 and +21 to +66 ps/V),
   more than the whole supply-jitter row once the other paths are added. Cause: the last PMOS's
   source is on vdd and its gate swings 0/vclk, so the moment it turns on and its drive follow vdd.
   Fix: the last stage on vclk with a pfet_01v8 of 84 um (commit 517d3f7): no device of the cell is
   on vdd, clk_out swings 0/vclk, and the chain moves -304 to -654 ps/V with vclk only, behind
   ldo_clk's rejection (the CMOS clock-path notes, section clk_driver).
11. clk_driver on vclk, first sizing (INV5's NMOS 22 um): duty 55.0% at the crossing ff, 1.71 V,
   125 C (unit_clk_driver on the designer's configuration of crossings), 53.7% at tt. Cause: that
   NMOS turns the last PMOS on, so a strong one brings the rising output edge forward. Fix: 20 um;
   48.5-53.8% over the four corners and the four crossings (commit b76176e).

12. clk_driver passes only an input of 50 +- less than 5% duty at the ss corners: with its
   input at 45% or 55% (vclk 1.36 V) out swings 5-9 mV at ss_cold and at ss_hot with 45%
   (unit_clk_driver, commit 7a84d95; the first cut's chain on vdd the same). In the supply bench's
   path deck at ss_cold (the tank an ideal sine at the two-block run's 0.52 V a side, band 4, code 7)
   the output path's cml2cmos gives 57.5% with ldo_clk's bias (vbn 13 uA there, signoff/pending
   vbn_ss_cold) and 46.5% with an ideal 20 uA, and clk_out does not toggle in either. Cause: at
   ss_cold on 1.36-1.40 V every stage's rising edge takes 80-90 ps against the 125-140 ps of the
   shorter half period, so the shorter pulse shrinks from stage to stage; geometric tapers of five
   and seven stages with PMOS/NMOS 3.5 and 4.5 (scratch runs) kept no more. Fix, in part: a duty
   corrector in cml2cmos (commit 1534bf8): out's mean against vclk/2 in a five-transistor integrator
   that sets the gain stage's gate bias. Over unit_cml2cmos's 15 cases (the input at 45 and 55%
   among them) out holds 49.6-51.8% at the four corners, and clk_out swings in every case at
   3.2 GHz with 45.6-54.7%, but for ss_cold at vclk 1.36 V with a 0.6 V tank and the input at 45 or
   55%: 43.1 and 41.4% (commit 3890325; the CMOS clock-path notes, section Duty corrector). There
   clk_driver passes only about 51-52.5%, so the rest needs a faster clk_driver (signoff/pending,
   unit_clk_out_duty_min). In the model bench's path deck at ss_cold clk_out now swings 1.52 V with 50.8% (commit 3890325),
   so supply_jitter has a figure there.
13. cml2cmos's duty corrector, first cuts (designer's scratch runs, the output path into clk_driver).
   (a) The integrator's output on the gain stage's gate through the old 40.8 kohm, out's mean through
   20 kohm on 200 fF, 0.5 pF on a 1.4 uA tail: 45.3 to 52.3% in 40 ns at ss_cold, too slow; the g
   node (6 ns) and the low-pass (4 ns) kept the loop from being made faster. (b) 10 kohm to g and
   100 fF on the low-pass: at ss_cold with 13 uA of CML bias and a 0.52 V tank the duty overshot to
   54-56% and rang with a period of 25-40 ns, and with a 3.5 uA tail clk_out stopped from 14 to 18 ns.
   Cause: the loop's gain is large (out's mean moves about 8 V for a volt of t) and moves with the
   corner and the tank. Fix: 20 kohm in series with the integrator's capacitor, a zero at 16 MHz.
   (c) 1 pF on a 0.7 uA tail, no zero: no ringing, but more than 60 ns to settle at ss_cold, where
   the amplifier slews at 0.7 mV/ns. (d) The mean taken from clk_out (a port more): clk_driver's
   300 ps and its steep duty transfer at ss_cold came inside the loop; out rang between 50 and 56%
   and clk_out stopped at ss_cold with a 0.6 V tank and the input at 45%. Dropped.

## Reference receiver, detector, level shifter: ref_rx, pfd, lvlshift

1. lvlshift, first sizing (stage 1 0.42/0.84 µm, stage 2 0.64/1.26 µm): 102/91 ps delay and a
   150 ps pulse out at 131 ps (tt). Cause: the first stage was too weak for the second's gate.
   Fix: both stages doubled: 77/71 ps, 144 ps.
2. ref_rx, first inverter 1/2.5 µm: 99/106 ps, -79 ps/V (tt). Cause: the first stage follows the
   pin's 18 mV/ps ramp into a fan-out-3 load (59 ps from g to o1). Fix: 2/5 µm: 76/82 ps, -64 ps/V.
3. pfd, reset from nand(up, dn) and an inverter: 350 ps reset pulse, 270 ps after upsizing
   (tt). Cause: five gates in the reset loop at 1.4 V, about 50 ps each. Fix: rst = nor(qbu, qbd),
   three gates in the loop, stronger pull-ups: 149-183 ps at tt.
4. wide lost its samples to the keeper: the clocked inverter fought an always-on weak keeper
   (l = 1, then l = 4) inside a ~100 ps window and lifted w only to 0.46 V; the l = 4 keeper also
   put 28 fF on wide. Fix: a clocked keeper, off while rst is high.
5. wide's sampling window was 15 ps: rstb from an inverter on rst opened the clocked inverter
   50 ps after rst rose. Fix: rstb = nand(up, dn), which falls with rst and rises after it.
6. wide's decision depended on its previous state: the clocked inverter read c directly and
   resolved slowly near its own threshold within the window. Fix: a separate threshold inverter
   (NMOS 5× PMOS, 0.59-0.62 V at all corners) before the sample.
7. wide's timer ran from a 0.42 µm NAND PMOS (~40 µA) instead of r: o sat at 0.4-0.9 V and c
   ramped at the PMOS's current, threshold 1.75-2 ns for any r. Fix: 2 µm PMOS (~2 kΩ against r).
8. up and upb crossed 45 ps apart at ss_cold with a minimum transmission gate. Cause: its NMOS
   passes little above vclk - Vtn at ss_cold, so upb rose late. Fix: gate PMOS 0.84 µm, inverter
   NMOS 0.9 µm: 3 ps at tt, at most 22 ps at any corner (28 ps at ss_cold, 1.36 V).
9. unit_pfd stopped with "timestep too small" at a divided-clock delay of 4.0125 ns (the two
   pulse sources' breakpoints). Fix: every delay carries 0.13 ps more than its phase.
10. unit_pfd read wide = -6e-8 V as "not measured" (sentinel test at 0 V). Fix: the sentinel is
   -1 V, tested against -0.5 V.
11. unit_pfd_cp_offset at ss_hot gave a net charge of -418 fC at +30 ps (vout 0.9 V) and a gain of
   -9118 uA with the junction areas and wire loads of design review F6 (commit 3ff6cca), against
   12.6 fC and -1227 uA before. Cause: the bench released hold 0.96 ns before the first edges; with
   the F6 loads the detector's x nodes precharge more slowly after hold (0.71 V at the first edge
   against 0.94 V before), so the reference side missed that edge and the divided-clock side
   fired 2.5 ns late, a dn pulse of 8 ns whose recovery in the pump still showed in the measured
   third cycle. The logic releases hold on a reference edge, so the detector has the reference's
   low half, 5 ns, to precharge. Fix: the bench releases hold at 1 ns, 2 ns before the first edges.
12. pfd, the static detector of NAND flip-flops (design review F7), first sizing: a reset pulse of
   970 ps at tt (a designer's run). Cause: the flip-flops were cleared through clrb alone, so q fell
   three gates after x (clrb, then qb and n2, then q), and four inverters delayed r1: nine gates at
   1.4 V, where a PMOS gives a third of an NMOS's current and each pull-up took 60-120 ps. Fix: x
   enters q's NAND directly (q falls one gate after x) and two inverters remain: 318-336 ps at tt.
13. pfd: the earlier side's pulse came out 8-20 ps too long, a gain of 1.19 at +-10 ps of phase
   error against 1.01 at +-1 ns (unit_pfd_gain, commit 06f7fe8). Cause: the outputs were driven from
   qb, the latch's NAND, loaded by the outputs, the OR of wide and q's own gate, so qb fell 170 ps
   after q; the later side's output was still rising when the reset reached its q, which slowed it.
   Fix: the outputs from their own inverter on q (qx), and the NMOS stacks of r1 and of the OR in
   two halves with their inputs in opposite order: the earlier side 4-6 ps long (a draft run at tt).
14. pfd: up and upb crossed 66 ps apart at ss_cold (upb rising late) and 42 ps at ss_hot (upb
   falling late) with a 0.84/0.42 um transmission gate. Cause: the pass devices and the inverter
   move differently with the corners. Fix: 1.68/0.5 um, within 28 ps at every corner.
15. pfd, wide timed against the reference's high half (an attempt, dropped): a replica RC charged
   while the reference is high, held on a second capacitor and compared with the timer by a clocked
   comparator, so that the threshold is a ratio of the reference period. The comparator's NMOS
   input pair, at 0.34 and 0.83 V, barely conducted on 1.4 V and did not decide within the reset at
   tt; the timer needed about 50 devices against 20. Kept: the RC timer (the next item).
16. pfd: wide's threshold spread 1.37:1 between ss_hot and ff_cold (0.78-1.07 ns, a designer's run)
   against the 1.33:1 that the logic's window (0.84-1.12 ns) allows. Cause: the OR's 4 um PMOS is a
   part of r's resistance that grows at ss_hot. Fix: r twice (29.5 um, 30 kohm) and c half (4 x 1 um),
   the threshold inverter's NMOS 3 um: 0.859-1.108 ns on the model bench (commit 4fb5c71); three
   times r widened the spread again (r's own capacitance), and so did the inverter's NMOS at 1 and 4 um.
17. unit_pfd stopped at ss_hot and ss_cold ("the measure t2 found nothing"). Cause: the static
   detector's reference-to-up delay is 570-640 ps there, and at +2 ns of phase error the last reset
   ended after the run's 26 ns. Fix: 27 ns runs.

## Charge pump and comparator: cp, comparator

1. cp, shared degeneration node: the main and reference sinks first shared one Rcp. With up held on,
   the unfed dummy node fell, the main sink went to triode, the OTA raised the common gate and the
   reference current with it: Iup read 716 uA. Fix: separate degeneration (Rcp, Rcpc), so the OTA sees
   only the reference.
2. Mismatch samples ignored m: the kit scales mismatch by sqrt(w*l*mult), not by m, so an m = 160
   device drew the mismatch of one unit and samples showed 20 % up/dn mismatch. Fix: mult = m on every
   multiplied device and resistor.
3. cp bench measured up on one pump and dn on another, so each sample compared two different draws.
   Fix: one pump, steady states set by alterparam.
4. cp up switches in regular PMOS: with out = 1.4 V the common node sits at 1.44 V, and at the 0.9 V
   crossing of up and upb both switches were off (|Vt| 1.0 V): the up pulse lost about 16 ps, -3..-5 fC
   a both-on pulse. Fix: lvt PMOS switches.
5. cp OTA offset 9 mV at ss_hot (7.6 % of Icp): the regular NMOS mirror's diode sat at 1.1 V and put
   one PMOS of the tail-less pair in triode. Fix: lvt mirror, diode at 0.74..0.79 V, offset within
   1.6 mV.
6. cp dn current fell 1.7 % at out = 0.4 V (ss_hot) with an l = 0.5 lvt cascode (DIBL). Fix: l = 1,
   wider sinks; 0.63 %.
7. ngspice PULSE with pw = 159p stopped a transient at 22 ns with "Timestep too small" (a breakpoint
   of two sources 1e-24 s apart); pw = 160p runs. Benches use round pulse widths.
8. comparator, first draft (two 5-transistor halves tied at one output): at common mode 0.25 V the
   output swung only 0.43..0.67 V and the next stage never switched; each half's output cannot pass
   its own pair's source. Fix: folded cascode.
9. comparator, second draft with a PMOS pair draining into the output node: Miller gain on the PMOS
   gate-drain capacitance put 180..640 fF on vtune. Fix: the PMOS pair's drains moved to the bottom
   cascodes' sources; the PMOS pair later gave way to the native pair (an off PMOS in accumulation still
   loaded vtune with about 150 fF).
10. comparator settling: large cascodes in triode added about 0.3 pF to the output at a rail, and a
   +5 mV decision after a -100 mV input took 155 to more than 200 ns. Fix: small cascodes; 3..6 edges.
11. comparator, native pair in triode at common mode 1.5..1.55 V at ss_hot shunted the folding nodes:
   offset 4.9 mV, +5 mV not decided. Fix: folding nodes raised to 0.16..0.23 V below vdd (Rc 30 kohm,
   wider sources).
12. Bench error: `(r1 > 0.9)` in a `let` is an output redirect in ngspice; the error count silently
   stayed 0. Fix: `gt`, checked by a deliberately wrong expected value (3 errors reported).
13. cp sized for 200 uA, run at the 742 uA of the first loop derivation with only its resistors
   following icp: current densities and switch drops 3.7 times higher, up/dn mismatch 13.2 % at
   ss_hot (2.5 % at tt). Fix: the m of every current-carrying device follows icp through u; at 742 uA
   the mismatch is 0.45..1.02 % over the corners.
14. Spur bench, first start: the deck's own operating point failed at tt (a singular matrix at the
   detector's and the filter's hold nodes; the clock regulator's enable was left floating, and the
   detector and the comparators are dynamic logic). Fix: the enable driven, and the deck started
   from its DC part with the detector and the comparators as their stand-ins, as the loop deck is;
   KLU would not take .ic on nodes that only a source of the deck drives, so only the cells' nodes
   are held.
15. Spur bench: the stand-in's phase node started 1.9 ns off: its operating point was the preset's
   microvolts times the 1e15 ohm that keeps the node defined. Fix: .ic v(th)=0.
16. Spur bench: both AC-coupled receivers started from an operating point with the pin at 0 V, so
   their input capacitors held the wrong charge; the first cycles misfired, the pump's first cycle
   carried 12 pC into the preset, and the receiver's delay crept 90 ps over the next cycles. Fix: the
   pin at vdd/2, the square's mean, at the operating point.
17. Spur bench: a preset on C1, the pump's output and vtune found the pump's zero at 83 ps (tt), but
   released there the loop drifted towards 155 ps: the charge in a cycle with the pump's output held
   is not the one with it rippling. Fix: the preset holds C1 alone while the divided clock is placed,
   and the charge is read in the pump's own output. A 1 fC (then 3 fC) tolerance on that charge was
   not met in six placements, because it wanders by several fC from cycle to cycle: three
   placements, and the closed loop does the rest.
18. Spur fault, first versions: the dummy buffer fed from the 0.12 V reference tap, or both of its
   PMOS devices on the pump's output, lost lock, which fails the bench instead of the row; fed from
   the pump's gate bias vgn, it left the spur at -54.5 dBc, inside the limit. The fault kept is the
   PMOS input device's drain on the output (the pump's notes, section The reference spur).

19. cp up/dn mismatch 5.74 % at ff, 125 C, 1.71 V with R and C low, a crossing run once outside CI
   (`signoff sim doc/crossings/cross.toml unit_cp_dc --corner x_ff_hot_1v71`, cells of commit 7267345; 0.29..0.95
   % at the corners): dn climbs 28.6 uA over out = 0.4..1.4 V, and at 0.4 V the main sink's lvt cascode has
   0.147 V across it, about 4kT/q at 125 C. Fix: none yet; the cascode's bias sets Icp at every corner
   (signoff/pending, cp_mismatch_ff_hot).
20. cp's Rs had a negative length at icp = 2000 uA: 0.5/icp is 250 ohm, under the 221 ohm of one
   w = 1.41 um resistor's heads, so l came to -0.12 um and ngspice set the body to 1 mohm ("resistance
   too low"); every bench since the pump's current was raised ran with Rs at about its heads, 221 ohm.
   The unit benches ran at 804 uA, where l is positive, so none showed it. Fix: Rs as u/4 parallel
   units of 5.00 kohm, a length that holds at any icp; the unit benches cp_dc and cp_charge take the
   built 2000 uA. At tt Icp moves under 0.5 uA (unit_cp_dc, 2000.6 to 2000.8 uA at out = 0.9 V).
21. Spur fault at ss_cold: the bench gave no value (CI run of commit 010b774: "Transient op
   started"), so the row did not go from pass to fail. With the dummy buffer's PMOS drain on the
   output, the NMOS mirror's diode bk carries no current and floats at a junction's leakage; at
   -40 C the deck's operating point found no solution by gmin or source stepping, and ngspice's
   transient fallback ignores the start's .ic. Fix: every node of the spur deck 1e13 ohm to ground
   (ngspice's rshunt, 0.1 pA a volt). With it the faulted pump gives -41.55 (tt), -46.63 (ss_hot),
   -50.99 (ss_cold) and -37.34 dBc (ff_cold), and the intact one -55.73 dBc at tt (-55.61 without;
   signoff sim signoff/pinclock.toml spur --corner C --samples 0, with and without the fault's
   patch, commit 010b774 with the option).

## The logic

1. **Package constant read as a floating net.** In Icarus the sequencer's state went to z on its way
   to "locked", and hold went to x in idle. Cause: `st == ST_LOCKED` in an instance's port
   connection was the constant's first use in the module, and Icarus 13 made it an implicit net
   (value z) rather than the imported constant; every later use in the module took that net.
   Verilator and Yosys read it right. Fix: the comparison moved to a signal of its own, and every
   RTL file starts with `default_nettype none`, so an implicit net is an error.
2. **The first band search failed a reachable target.** With 3.2 GHz placed at band 15's centre at
   the trimmed code, the calibration stopped with fail_band. Cause: the first search runs at finger
   15, where the frequency is 2.2% below the trimmed code's (68 MHz at tt), so 3.2 GHz lay beyond
   band 15 there. Fix: fail_band is judged only by the band check at the trimmed code.
3. **Bench: reset never happened.** Every flop stayed unknown in the first runs. Cause: the bench
   declared rst_n low at time 0, which makes no edge, and the flops reset on an edge. Fix: rst_n
   starts high and falls at 1 ns; the reset test starts from unknown, which does make an edge.
4. **Stand-in: every finger step while locked read as a loss of lock.** Cause: the stand-in put a
   3 ns phase error on any vtune away from its locked value, where the loop's peak error for a
   one-code step (about 11 MHz at the oscillator) is about 0.3 ns. Fix: while settling, the
   stand-in's phase error is 10 ns/V of vtune's distance from its locked value.
5. **A case asked for the wrong thing.** The slow-slip case (300 ppm) asked for lock = 0 at its end.
   Cause: the count stays within ±1 at 300 ppm, so only wide sees the slip, and lock comes back in the
   part of each 33 µs slip cycle where the phase error is inside 1 ns; the loss was flagged (lol).
   Fix: the case asks only for the sticky lol.
6. **The logic fault's own test failed without the fault.** In the CI run of commit 15a6131 signoff's
   faults check stopped: `make logic-standin` asked for failures = 0 against the stand-in, and four of
   R2's placements on the regenerated ff_cold table (the drawn core's, with band steps of 11-16 MHz)
   ended more than half a step from 3.2 GHz, three without the calibration ending in time. Cause: the
   design's band steps (signoff/pending, band_steps_uneven), not the test. Fix: the four cases stay in
   as listed misses (tests/cases/logic_standin_misses.txt); tests/listed_misses.py passes the target on
   exactly those and fails on any other failure, or when a listed case passes; the fault's cold_tt
   still fails it.
7. **The logic missed its clocks at the flow's slow corner.** The first run of the flow (ss_100C_1v60,
   the platform's adder map) ended with setup slack -4.95 ns in the reference domain and -2.86 ns in
   the div8 domain. Cause: the band search computed two counts' errors (a subtraction and an absolute
   value each, behind CALCFG's shift of the target) and compared them in one cycle, through ripple
   chains of full adders; the 14-bit counter's increment was a chain of half adders in one 2.5 ns
   cycle. Fix: the band search takes each count's error and side into flops as its window ends; the
   counter runs in three parts (4, 5, 5 bits) that step on flags set a cycle ahead; the Gray-to-binary
   conversion takes log2 levels; ABC maps the adders. The logic bench gives the same failures and the
   same figures for every case, and the new counter's Gray output is proven equal to the old one's.
8. **The flow repaired at the faster of the two slow libraries.** Repaired at ss_100C_1v60, the routed
   block missed setup by 0.015 ns at ss_n40C_1v60 (the lock detector's window count-down). Cause: at
   1.60 V the cells are slower cold than hot. Fix: the flow repairs at ss_n40C_1v60, and the flow's
   timing checks both slow libraries.
9. **Reset removal in the div8 domain.** The routed block missed removal by 0.037 ns at ss_n40C_1v60:
   there a flop needs its reset released 0.89 ns after its clock edge, about the synchroniser's own
   clock-to-output, and the flow's repair, on its own parasitics, saw no miss. Fix: the count's flops
   take the reset's release on div8's falling edge; the count's sequence is unchanged. At
   ss_n40C_1v60 their recovery keeps 0.11 ns, the block's least setup-side slack.
10. **Kit cells that fail the kit's DRC.** Magic's full DRC found 49 licon.8a errors inside
    sky130_fd_sc_hd__clkdlybuf4s15_1 and a2111oi_0, which the flow had used. Fix: the flow leaves out
    every cell of the kit's own list of cells that fail its DRC
    (libs.tech/openlane/sky130_fd_sc_hd/drc_exclude.cells).
11. **The flow padded wide for hold and broke its setup.** wide missed setup by 0.054-0.061 ns at
    ss_100C_1v60: the flow's hold repair after the clock tree put a delay cell of 1.12-1.15 ns on its
    input, where each corner on its own shows over 1.2 ns of hold slack with it. Cause: wide's window is
    1.2 ns either side of clk's falling edge, and in the flow's session of both corners the repair saw
    a hold miss that timing one corner at a time does not. Fix: the flow leaves wide's input nets
    untouched (flow/keep_wide.tcl); timed one corner at a time, wide keeps 0.31 ns of hold slack and
    1.12 ns of setup slack at the slow corner.

## The model and the bring-up

1. **The cold start's Verilator build took 107 CPU-seconds and 185 MB.** Cause: Verilator inlines
   every function at each call: the filter's expm (a 5 × 5 matrix product in a loop of twelve
   terms, and squarings) was copied into each of the model's nine processes that advanced the
   state. Fix: the package's pure functions (expm, the matrix algebra, the open-loop gain) carry
   `/*verilator no_inline_task*/`, and one engine process advances the state for the tick, every
   input and the regulators' starts: 14 CPU-seconds and 2.3 MB (model/pinclock_model.sv).
2. **Open-loop gain and closed loop disagreed by 10%.** G(s) gave a closed-loop -3 dB frequency of
   2.50 MHz against 2.78 MHz from the phase modulation, on the first tt table. Cause: Kvco for G was
   the table's slope over ±50 mV, which straddled a breakpoint of the table (-159 MHz/V), while the
   model's loop ran on the segment's own -188 MHz/V. Fix: Kvco is the interpolant's local slope
   (±1 mV); the two then agreed within 4.5% on that table.
3. **The phase modulation read the next edge's displacement.** The closed loop's magnitude rose to
   0.61 at 10 MHz. Cause: the reference's process advanced its edge count before the sampler woke
   on the same falling edge, so each phase error was paired with the next edge's displacement (36°
   at 10 MHz). Fix: the edge's index is kept at its rising edge (model/cold_tb.sv).
4. **vtune at -1.16 V in the dead-divider case.** With the divided clock stopped, the detector's up
   stayed high and the model's pump sank its current into a filter with no floor. Cause: the
   model's pump had no output limits. Fix: the bench measures where the pump's sink and source fall
   to half their current (v_pump_lo, v_pump_hi: 0.09 and 1.75 V at tt), and the model's pump gives
   nothing beyond them.
5. **The detector's wide threshold came out different in each run.** A run that tested several
   phases, one a cycle, read 1.0 ns as 0 after 0.9 ns and as 1 after 1.1 ns. Cause: near its
   threshold the detector's wide keeps the previous cycle's decision (its held node). Fix: a cycle
   at phase 0 (wide = 0) comes before each tested phase, so the bench gives the threshold from
   wide = 0, the case the lock detector meets.
6. **The detector's bench took 180 s at tt.** 24 runs of 22 ns at 2 ps steps with the regulator.
   Fix: six phases a side in one run, three runs narrowing the bracket, vclk an ideal source at the
   level the regulator gives, 10 ps steps: 17 s (model/decks/model_edges.sp).
7. **codes_match failed at ss_cold and ff_cold: the transistor search was not the logic's.** The
   bench's first search on transistors (the oscillator bench's band search, trim, and a band search
   again) gave band 3 at ss_cold and band 4 at ff_cold; the model with the logic's RTL gave 4 and 6.
   Cause: the logic checks the band at the trimmed code by moving to the nearer neighbour, trims
   again where the band moved, and checks once more where the code moved; the first search did
   none of the last two, and picked the highest band below 3.2 GHz where the logic picks the nearer
   count. Fix: the bench's searches followed the logic's sequence and its decisions on the ÷8 count;
   they are now the loop's searches on the deck that runs (benches/pllbench/calibrate.py), which
   follow the same sequence.
8. **The deck's points made the calibrated row jagged.** With the deck's own counts as the row's
   points at tt (0.881, 0.900 and 0.950 V), the slope between neighbours was -181 and -258 MHz/V,
   and the model's Kvco at its locked vtune (-213.6 MHz/V, a chord down to 0.65 V) differed from
   the deck's secant (-237 MHz/V) by 10%. Cause: each deck count times four periods of the ÷8 tap
   (10 ns); its scatter, about 1 MHz (0.034% between the deck and the oscillator bench over the
   three points), is a third of the step between points 20 mV apart. Fix: the row comes from the
   oscillator bench (30 ns runs) on VGRID and 50 mV either side of the lock point, scaled to pass
   through the deck's count at the held vtune; the deck's other points check the scaling.
9. **codes_match: the deck and the logic part at near-ties (open).** On the merged cells the model
   with the logic picks band 11 at code 12 (ss_hot) and band 4 at code 8 (ss_cold); the deck's
   searches pick 10 and 3. At ss_hot 3.2 GHz lies 13.6 MHz above band 10 and 15.7 MHz below band 11:
   the two counts are within 0.2 of a count of each other. Cause: the deck decides on the count of a
   settled frequency without its quantisation (benches/pllbench/calibrate.py), the logic on whole
   edges of the divide-by-8 tap counted over 64 cycles (12.5 MHz a count), whose start phase breaks
   the tie. With band steps of about 30 MHz, the two can part wherever 3.2 GHz lies within 0.21 of a
   step of the midpoint between two bands (|e1| - |e2| under one count): about 40% of the places the
   target can fall. Attempt 1 (the oscillator bench's search, item 7) and attempt 2 (the deck's
   searches) are recorded here; a longer band window (CALCFG) narrows the region by its factor but
   adds 0.64 µs a decision for each doubling to a cold start of 15-18.6 µs, against 20 µs.
10. **The lock assertion fired in the logic bench's drift cases.** With the phase error at -3 ns the
    lock flag stayed high for 9 reference cycles, one more than the checks allowed (8). Cause: the
    allowance was an estimate; the loss-of-lock rule (wide = 1 in 4 of 16 cycles) with its
    registers takes 9 cycles from the error to the pin (model/pinclock_checks.sv lists them).
    Fix: the allowance is that latency, 9 cycles, written out beside it.
11. **The model's loop ran faster than the transistors' after the step (model_settling 12.5-36.8%).**
    After the 0.5 ns step the model's error came back sooner (tt: -221 against -245 ps at the eighth
    edge, zero crossed five cycles earlier) and overshot less (69 against 87 ps). Cause: the model's
    pump delivered its DC currents (1124 uA at tt) for the pulses' width, where the detector and
    pump deliver less per picosecond of phase error and not in proportion: held at vtune 0.88 V at
    tt, each error two cycles, the charge of a cycle (model/decks/model_pump.sp, a designer's run)
    is +498, +337, +165, +68, +33, +5, -53, -131, -208 and -359 fC at -500, -300, -100, -30, 0, +30,
    +100, +200, +300 and +500 ps: a slope of 0.8 mA at large errors either side, 1.1-1.4 mA between
    -100 and 0 ps, and a static offset of +33 ps. With 850 uA the model's first ten edges after the
    step fell within 6 ps of the transistors'. Fix: the table carries that charge against the phase
    error (qcp rows); at each reset the model adds to the pump's output the charge by which the
    measured cycle differs from its ideal pulses, starts the step at the measured zero (e_lock), and
    takes its open-loop figures' pump gain from the charge's slope there. On the loop bench's tt
    table with those rows the model's edges after the step fell within 25 ps of the transistors' and
    settled at 119-122 ps against 119-120 (the transistors' "settled error" 80-130 ps from the error
    in lock is the loop's own slow tail through the filter's zero after this overshoot, which the
    model shows too; a designer's burst run of the detector and pump found no memory in the pump:
    the charge at the lock error is the same after 15 cycles of the step's errors within 0.02 fC).
    The gain in lock being 0.66-0.83 of the DC current, the model bench then put the crossover at
    1.13 MHz at ss_cold: the pump's current is now 1400 uA (the pump's notes, section
    Charge against phase error). With both, the loop bench (signoff sim, a designer's runs) gave
    peak and settling 0.3% and 7.7% apart at tt (120 against 130 ns) and 7.9% and 18.7% at ss_cold,
    where the deck's oscillator also drifts with its regulator's output while the step runs
    (signoff/pending, osc_pushing).

12. **The supply bench's pump runs did not settle.** The detector, shifters and pump started from
    hold high (the detector in reset) and measured their third cycle, as the model's pump runs do:
    at ss_hot the charge there was -852 fC, still moving by a pC a cycle (11.1, 0.19, -0.85, 0.06 pC,
    then 10, -1.9, -1.2 fC), so the vclk and vdd runs' differences were the start's (3428 ps/V
    against vclk). A start from hold low settled by the third cycle at tt and ss_hot but not at
    ss_cold and ff_cold (-4.3 and -2.0 pC there, falling by a fifth a cycle), and gave 2.5 ns/V.
    Cause: the pump's inner nodes carry the start into the next cycles, slowest at ss_hot. Fix: the
    start from hold high and the sixth cycle measured (2 fC from its end at ss_hot, 0.03-1.4 fC at
    ss_cold and ff_cold in 8-cycle designer's runs); the bench fails when the measured cycle holds
    more than 20 fC.
13. **The supply bench stopped at ss_cold: "crossings drifted apart".** The pushing runs paired
    the tank's crossings of two runs and refused a shift past a quarter period; a 10 mV step of vosc
    at ss_cold (about -600 MHz/V) moves the edges 84 ps in 45 ns, and the bench failed (exit 1, no
    figure). Cause: a check on the total shift, where only a slip (a crossing lost or gained, a jump
    of a period) makes the pairing wrong. Fix: the check is on the shift from one crossing to the
    next.

## The noise budget

Runs: `signoff sim signoff/pinclock.toml noise --corner CORNER` (the noise notes name each one's commit).
Every figure here is an estimate of the noise budget.

1. **.noise on the oscillator bench's deck saved nothing.** "no data saved for Noise analysis": the deck's
   `.save` list (kept short for its transients) leaves .noise no vector to keep; and .noise needs an input
   source with an AC value, which the deck has not. Fix (bench): the noise deck's copy leaves out the
   `.save` lines and KLU (KLU breaks .noise), and adds a dummy input (ac 1 into a noiseless 1 kohm).
2. **Pushing from a current drawn from vosc.** 5 mA drawn from vosc moved it by 1.8 mV at tt and 3.5 mV at
   ss_hot, but by 0.03 mV at ss_cold, where the regulator's output impedance after 22 ns is a few
   milliohm: the run stopped (no pushing to take). Fix (bench): the kick deck's copy of the oscillator bench
   puts a source in series with the regulator's output; the pushing run sets it to 10 mV, so vosc moves by
   -9.97 to -10.10 mV (the regulator's output follows its load a little) at every corner, and the pushing is
   the frequency's change over vosc's measured change. The first runs with it took the source's sign the wrong
   way (+564 MHz/V at ss_cold); their L figures, which square the gain, were not affected.
3. **Phase noise at 1 MHz misses -110 dBc/Hz at every corner: -102.3 (tt), -105.4 (ss_hot), -99.6
   (ss_cold), -100.5 (ff_cold) dBc/Hz** (the drawn core, commit 7a47129; the noise notes, Results). Cause: the
   supply. vosc's noise (about 29 nV/rtHz at 1 MHz at tt, within the regulator's own 60 nV/rtHz plan) moves
   the frequency through the oscillator's pushing, -233 to -598 MHz/V at the trimmed codes over the corners,
   against the architecture's 80 MHz/V (signoff/pending, osc_pushing), and gives -102.4 (tt) to -99.6
   (ss_cold) dBc/Hz by itself. Without the supply the budget gives -116.6 to -117.8 dBc/Hz: the tank, the
   fingers and the varactor's gate network alone would meet the row. At the plan's own figures (80 MHz/V, 60
   nV/rtHz) the regulator's line would be -109.4 dBc/Hz at 1 MHz by itself, so the row leaves the regulator
   little room even then. Fix: open; the pushing must fall about 5 times (the varactor's bias nodes, vd and
   va, follow vosc, and the fingers' capacitance follows the swing, which follows vosc), or vosc's noise by
   10-14 dB. With the budget corrected (items 8-10; commit 6d486dc) the row reads -101.1 (tt), -104.2 (ss_hot),
   -99.1 (ss_cold) and -99.8 dBc/Hz (ff_cold), and -107.4 to -110.2 without the supply: the tank, the
   fingers and the gate network alone no longer meet it at tt and ff_cold (item 10).
   The quieter regulator (the regulator's notes, section A quieter regulator, and its design failures,
   item 23) cuts vosc's noise at 1 MHz from 25-33 to 7.0-9.1 nV/rtHz: on the budget before its correction
   the row read -112.01 (tt), -113.61 (ss_hot), -110.20 (ss_cold), -110.60 dBc/Hz (ff_cold) (`signoff sim
   signoff/pinclock.toml noise --corner C -j 1`, commit 7d183f8), the supply's line -111.1 to -116.7; with the
   corrected core terms the row stays missed until the core's own flicker falls.
4. **The Groszkowski shift does not track the shift against finger code (error 91-95% of the span).** The
   oscillator bench moves 122.5 MHz (tt), 67.0 (ss_hot), 172.3 (ss_cold) and 177.4 MHz (ff_cold) from one code
   below the trimmed code to 15 on the drawn core; the budget's Groszkowski shift from the tank voltage's
   harmonics moves 8.2, 3.4, 10.4 and 15.5 MHz the same way.
   Cause: the shift against finger code is the fingers' capacitance, which grows with the swing (the
   oscillator notes), not the harmonic content. Fix (budget): the budget's frequency is the core's
   describing function, the harmonics with the capacitance that the load's current shows over the cycle
   (the noise notes, Equations). The shift then tracks the bench within 0.2-0.5% of the span at the four
   corners (commit 6d486dc), the harmonics' part being 17-30% of it. The flicker path takes its slope from
   that shift (item 10).
5. **Trim does not lower the phase noise at 100 kHz (stretch row: -2.56 dB at tt, -2.10 at ss_hot, -2.92 at
   ss_cold, -2.38 at ff_cold, against at least +3).** The trimmed code is the noisier one. Causes: at 100 kHz
   the supply (item 3) leads, and the pushing is larger at the trimmed code (-378.9 against -281.8 MHz/V at
   tt); the core's own terms are worse trimmed too (-117.4 against -119.0 dBc/Hz at 1 MHz without the supply,
   tt; the swing is smaller), and the ISF's mean grows as the gain falls (Gamma_dc of tp -0.094 at code 8,
   -0.034 at code 15, tt), the opposite of the paper's harmonic mechanism: the capacitive one of item 4 grows
   as the swing leaves the supply's limit. With the budget corrected (commit 6d486dc): -3.07 (tt), -2.15
   (ss_hot), -2.52 (ss_cold), -2.68 dB (ff_cold); the core's current path is larger at the trimmed code too
   (s_G 1.3-2.2 times that at 15). Fix: open (stretch).
6. **The edges' jitter read picoseconds on nodes that no device charges** (model bench, random jitter, a
   designer's run at tt). The first estimate took the edge's current as the current its hold carried at the
   crossing, and held every node of the path: the tank buffer's AC-coupled gates (xtb.gp, xtb.gn), the
   converters' coupled inputs and a stack node of the detector read 17-35 000 000 fs, since a capacitor, not a
   device, moves them. Every stack node also counted as an edge of its own. Fix (bench): the node's current is
   its capacitance (from its admittance in the same .noise) times its slope, its conductance bounds the noise
   it keeps (budget/pll.py), and only signal nodes are held and counted; a stack's inner nodes are left to the
   operating point. The detector's wide flag, which moves nothing that the pump sees, counted too (1.8 ps at
   ss_cold); a path now counts only the nodes from which a change reaches its targets.
7. **The reference receiver crossed slowly in the first cycle at ss_cold** (the same bench): refc took 920 ps
   through its mid level, 971 fs of the detector's 2.3 ps. The pin was static at the divided clock's operating
   level until the first divided edge, so the receiver's AC coupling (its 55 ns time constant) started off its
   running bias and the first rising edge only brought its input back to the threshold. Fix (deck): the pin
   sits at its mean at the operating point and steps to its level at once; refc's edge is then 74 ps.
8. **The Groszkowski shift was low by a factor n** (design review D5). The budget balanced the reactive power
   harmonic by harmonic, -1/2 sum (n^2-1)/n (V_n/V_1)^2; the energy balance of a memoryless element weighs
   each harmonic by n once more (dv/dt), f/f0 = sqrt(sum V_n^2 / sum n^2 V_n^2). The third harmonic's shift
   was 3 times low and its flicker path 9.5 dB low. The self-written test case had its answer from the
   same form, so it passed. Fix (budget): the energy balance, tested against Van der Pol's closed form and
   against tanks integrated directly (scipy), whose answers do not come from the budget's own formula.
9. **The ISF's kick runs at 5.5 ps biased Gamma_dc** (design review D6). On an ideal differential tank
   kicked at one node (Gamma_dc 0 by symmetry) the bench's kicks read +0.073 at 5.5 ps (57 steps a cycle),
   -0.002 to -0.004 from 3 ps down; the rest is the kick's own second order. Fix (bench): kick runs at
   1.5 ps; the ideal tank is a unit test. It costs the noise bench about 1.6 CPU-minutes a corner
   (r12_cpu_noise).
10. **The corrected flicker path of the core's current raises the core's own noise to the row** (the noise
   budget at commit 6d486dc, estimates). With s_G from the describing function's whole shift (-68 to -104
   MHz/mA at the trimmed codes, was -2.3 to -6.1 from the harmonics alone) the path gives -107.8 (tt),
   -111.4 (ss_hot), -110.5 (ss_cold) and -107.9 dBc/Hz (ff_cold) at 1 MHz by itself, and the budget without
   the supply is -107.4 to -110.2 dBc/Hz, 6.3 to 10.3 dB worse than before. Cause: the load's capacitance
   over the cycle follows the swing (55-144 fF over the codes), so a slow current of the core's devices
   moves the frequency 15-30 times more than its harmonics do. The flicker current comes from finger 3 at
   tt (code 8): its NMOS source switch (nfet_01v8 at the minimum 0.15 um) 45%, its NMOS pair (lvt, 0.15 um)
   40%, its PMOS pair 11% (a designer's .noise, the noise notes, Results). Fix: open. The switch and the
   pair need more area or length, or the capacitance's dependence on the swing must fall; about 3 dB
   brings the core's own terms to the row at tt and ff_cold, and the supply (item 3) still leads.
11. **ngspice stalled at a kick's breakpoint at 1.5 ps** (a designer's check of the model bench's oscillator
   line at tt, band 9, code 8, vtune 0.915 V). "Timestep too small" at 20.65 ns, a kick's edge, in the reference
   run; the same run passed at 1.4, 1.25 and 5.5 ps. The model bench spaces its kicks on 3.2 GHz's grid, so
   its breakpoints fall on round times; the noise bench's four corners did not stall. Fix (bench): a code's
   kick runs are redone together at 1.4 ps, then 1.3 ps, when one stalls (they must share their steps), and
   the bench prints it. In the CI run of commit d022fca the stall came at 1.5 ps in all four model runs and in
   the noise run at ss_hot; each retry at 1.4 ps ran, but signoff voids a command whose output holds
   ngspice's error, so every row of the model bench and two of the noise bench had no figure. Fix: the kick
   step itself is 1.4 ps (214 steps a cycle at 3.33 GHz), the retry at 1.3 ps kept; a stall still voids the
   run.
