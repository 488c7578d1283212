pinclock: review table
======================

The one review table of the project: every finding of every review, its severity, its fix (or
the reason for none) and the test or run that covers it, with where that test stands. The
findings come from three reviews: "pinclock: design review" (R1 to R12, on the first plan, by
reading), the second review of the plan (cases 1 to 4, by reading the plan and the
specification), and "pinclock: design review", section Review of the first cut (F1 to F16, on
the first cut that locked at tt). Severity: **high**, a row of the specification fails or the
loop loses lock; **medium**, a margin or a budget of the plan is lost, or a row holds only by
luck; **low**, a document or a bench, not the circuit. An open item stands in signoff/pending
with its reason. "The CI run" is the run named in the README's results.

Design review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 6 26 36

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run, and where it stands
   * - R1
     - The first filter crossed at 1.69 MHz with 48 degrees (44 with the sampling delay)
     - high
     - Derive on the exact impedance with the sampling delay and vtune's own capacitance;
       C1/C2 >= 20, C3 <= C2/5
     - The filter is derived in blocks/lpf.spice's header on the measured |Kvco| and vtune's capacitance, with the detector and pump's gain in lock (their charge against the phase error, 0.49-0.69 of the pump's DC current with the drawn core and the wire loads; the pump's current raised to 2000 uA, R1 to 1.77 kohm and C2's MIM halved for it, "pinclock: design failures", the loop, item 21); rows loop_bandwidth and phase_margin from the model bench at every corner, whose table carries that charge (qcp rows); the thin room at ss_cold and ss_hot is listed (loop_gain_spread)
   * - R2
     - Band search windows coarser than a band step; the outcome depended on the start phase
     - high
     - Count the ÷8 tap over 64 reference cycles, using the count's value; oscillator enabled
       on a reference edge
     - The logic's band search counts the ÷8 tap (rtl/); the logic bench's band-placement cases around the model; rows codes_match and band_code from the model bench; the cases at the other corners' tables are listed (r2_band_search_test); the ÷8 counter closes at 400 MHz at the standard cells' slow corner (bench flow, rows flow_setup_slack and flow_hold_slack, met), so the ÷16 fall-back is not used
   * - R3
     - The trim after the band search shifts the frequency out of the band
     - high
     - A band check at the trimmed code (replaced by F3's second band search)
     - Replaced by F3: the logic and the deck's calibration search the band again at the trimmed code; rows codes_match and lock_time from the model bench
   * - R4
     - The lock detector could not declare lock and missed real losses
     - high
     - wide from the detector, a count of the ÷8 tap over 256 cycles, a watchdog, vtune
       window comparators
     - The detector's wide, the ÷8 count, the watchdog and the window comparators are built; the logic bench's lock-detector cases run around the model at tt and the stand-in; the other corners are listed (r4_lock_detector_tests)
   * - R5
     - The varactor's tuning curve turned back inside 0.4-1.4 V
     - high
     - Inversion-mode varactor, Kvco < 0, the pump wired to match, the model carries the sign
     - Row tuning_slope, tuning bench, every band at every corner
   * - R6
     - Detector-side timing on the raw rail
     - medium
     - Receiver and detector on vclk; up and dn level-shifted to the pump
     - Built in blocks/pinclock_analog.spice; the model bench measures every clock-path stage's delay on its own rail and the detector, shifters and pump's charge against vclk and against vdd (benches/pllbench/supply.py; the model's notes, section Supply jitter, commit 450df97): the vclk side stays under 0.5 ps pp in all, but the shifters and pump on vdd give 0.34-0.87 ps pp and 7.31 at ff_cold, where the up and down shifters' widths do not move alike; row supply_jitter, which missed (led by the core's vdd path, D2), is met at every corner with the bits levelled, the shifters and pump there 0.25-2.19 ps pp at the worst tone (the model bench at commit f139ac1)
   * - R7
     - Regulators at their dropout at 1.71 V
     - medium
     - vosc and vclk at 1.40 V (>= 0.25 V headroom), a MOS-only reference within 3%
     - The tuning bench prints both regulators' headroom at 1.695 V with full loads at every corner; the model bench's two-block deck runs the tone on vdd at the corner's level, 1.71 V with its 1.695 V trough at the ss corners, and its transient rejection agrees with the AC within 1.8 dB at 50 and 17.2 MHz (commit 450df97; the regulator's notes, section The rejection in the two-block bench); rejection short of the plan above 20 MHz is listed (ldo_psrr)
   * - R8
     - Regulator noise left out of the random jitter
     - medium
     - vosc noise <= 60 nV/rtHz from 0.3 to 10 MHz; a regulator line of 0.4 ps in the budget
     - The model bench's random jitter counts vosc's .noise through the oscillator's pushing as the regulator's line (the noise budget at the locked codes and vtune, its supply line kept apart from the oscillator's), shaped by the model's loop: rj_regulator_ps 0.440 (tt), 0.351 (ss_hot), 0.869 (ss_cold), 0.589 (ff_cold) of rj_ps 0.570, 0.532, 0.996, 0.699 (row random_jitter, met; signoff sim of the model bench at commit 778d76f, estimates; the noise budget's notes, section The PLL's random jitter); the regulator's line is over the plan's 0.4 ps at three corners, through the pushing (osc_pushing)
   * - R9
     - Mode changes (writes while busy, reset mid-sequence) had no defined outcome
     - medium
     - Writes while busy ignored and flagged; reset returns to idle at finger 15 with hold on
     - The logic's reset test (Icarus) and the logic bench's mode-change cases; row logic_bench
   * - R10
     - The gain trim never proved that its code starts, and tracked nothing afterwards
     - high
     - Binary search, each candidate from rest, 8 of 8 samples; threshold from a
       zero-amplitude replica; amplitude watch while locked
     - The logic's binary trim with 8 of 8 samples and the amplitude watch (rtl/); every tuning and loop run starts from rest at its code; the logic bench's trim cases
   * - R11
     - The band plan missed 3.12 GHz at the fast corner
     - high
     - Cover 2.93-3.47 GHz at tt, steps rising as f^3, overlap >= 50% of a band
     - Rows tuning_low, tuning_high and band_overlap, tuning bench, every corner, on the drawn core's extraction (met in the CI run); bench core of the core's configuration (row core_coverage); the drawn core's steps are uneven: listed (band_steps_uneven)
   * - R12
     - No run-time split: CI could pass 150 CPU-minutes
     - medium
     - A CPU allocation for each bench, which prints its own CPU time
     - Every bench prints cpu_min; the benches share the runs that they would repeat (benches/pllbench/store.py: the oscillator bench's calibration, the regulators', detector's and vtune's runs, the oscillator's noise for the jitter), each kept by what it depends on, with the same printed figures at tt (the design failures, the loop, item 20); every bench over its allocation is listed (r12_cpu_*), and so is the whole run (r12_cpu_whole); attempts and what bounds the tuning and loop benches in "pinclock: design failures", the loop, item 20

Second review of the plan
-------------------------

Each case was read against the plan and then run as the shortest simulation that shows it; a
case that held for the plan is described in a line of its own before the table.

- Case 1 held: every row calibrates and runs at one temperature, but a chip calibrated at one
  end of -40 to 125 °C may run at the other with its codes kept, and the plan budgeted 30 MHz of
  drift for 80 °C only.
- Case 2 held: the only reference receiver was on vclk, which stays at 0 V until the sequencer
  turns the clock regulator on, so logic clocked from it would never get the edge that turns it on.
- Case 3 held for the plan as written, whose comparator had no isolation: the charge that a latch
  kicks into vtune at each decision and reset would make a reference-frequency ripple, and the
  spur bench held only the detector, pump and filter.
- Case 4 held: wide was to be read and cleared by the detector on the same reference edge at
  which the logic samples it, so the logic could read 0 every cycle.

.. list-table::
   :header-rows: 1
   :widths: 6 26 6 26 36

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and where it stands
   * - 1
     - Codes calibrated at one temperature extreme leave 3.2 GHz outside vtune 0.4-1.4 V at the
       other
     - high
     - A split varactor on gate biases that track the PMOS threshold, which takes most of the drift; the calibration searches the band again after the trim
     - Drift bench, rows case1_drift_hot_from_cold and case1_drift_cold_from_hot at every corner; both met at every corner, but at ss only because the band search at -40 C picks the upper of two bands that tie within 0.1 MHz (the lower needs 0.335 V): still open, listed as case1_drift_band_tie, with the attempts in the design failures
   * - 2
     - Start-up deadlock through the reference receiver's supply
     - high
     - ref_dig: a second receiver on vdd, always on, clocks the logic and the comparators;
       ref_rx on vclk serves the detector alone
     - Fixed: row case2_ref_dig_duty (the receiver on vdd at every corner); the logic bench's power-up case with ref_rx silent until vclk is up
   * - 3
     - Clocked window comparators kick vtune every reference cycle
     - medium
     - A continuous preamplifier ahead of the comparator's latch; the spur bench holds both
       window comparators, clocked
     - Fixed: row case3_comparator_ripple at every corner; the spur bench holds both window comparators on vtune, clocked from ref_dig, with the detector, shifters, pump and filter in lock, and row reference_spur is met at every corner (-56.96, -57.29, -51.29, -56.21 dBc at tt, ss_hot, ss_cold, ff_cold against -42; signoff sim signoff/pinclock.toml spur, commit 40f605d), row reference_spur_mismatch in its ten samples at tt (-58.22 to -55.92 dBc); the spur's fault (cp_dummy_wrong_node) fails the row; the bench's CPU over its allocation is listed (r12_cpu_spur)
   * - 4
     - The wide flag is cleared on the edge at which the logic reads it
     - high
     - The logic samples wide on the falling edge of ref_dig, where it is stable (F9)
     - Fixed: row f9_wide_margin (detector and both receivers on transistors) and the logic's falling-edge sample (rtl/)

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 6 26 36

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run, and where it stands
   * - F1
     - The whole deck had no operating point at ss_hot and ss_cold, so the loop bench stopped
     - high
     - The deck's operating point from its DC part with the dynamic cells as stand-ins, held by .ic; a run whose operating point falls back to ngspice's transient op fails
     - Loop bench at every corner (rows lock_typical, lock_hold)
   * - F2
     - Codes from the oscillator bench; the whole deck ran 0.2% off and did not lock at ff_cold
     - high
     - The band and finger codes searched on the whole deck that runs (benches/pllbench/calibrate.py), by the logic's rules
     - Loop bench at every corner; row model_codes_agree (loop bench) compares them with the codes the model and the logic pick on a table fitted to the same deck
   * - F3
     - The trim shifted several bands; vtune landed at 1.12-1.22 V where the gain had fallen
     - high
     - The band searched again at the trimmed code, in the logic and in the deck's calibration
     - Loop bench's calibrated vtune at every corner; row codes_match
   * - F4
     - The oscillator's gain varied fivefold over vtune; tuning_slope missed at ss_hot
     - high
     - A varactor in two parts on gate biases that track |Vtp|
     - Row tuning_slope met at every corner on the drawn core; the spread over vtune is 2.10 at tt and above 2:1 at the -40 °C corners: listed (f4_gain_flatness)
   * - F5
     - The run did not start from the loop's own equilibrium: a 0.68 ns step, not 0.5 ns
     - medium
     - The loop is started in lock as the detector sees it (its static offset measured on the deck first), then the 0.5 ns step; the model starts at its own zero of the measured charge (e_lock) and takes each cycle's charge from the same measurement
     - Loop bench at every corner (static_offset_ps, error_at_step_ps, peak_error_diff_pct, settling_diff_pct); the error after the step overshoots and is still on the filter's slow tail in the last five cycles, in the deck and in the model alike; at ss_cold the deck's oscillator also drifts with its regulator's output, which the model does not have (osc_pushing)
   * - F6
     - No junction areas; wire loads in osc_core only
     - medium
     - Areas and perimeters on every device by one formula; an estimated wire load (0.1 fF/um plus 0.05 fF a contact, from an assumed floorplan) on every internal net and output port of every schematic cell; the oscillator core drawn and simulated from its extraction in every bench that holds it
     - The cells' unit benches at every corner (commit 69f72c4; the notes of the edge path, the pump and the regulator, sections Wire loads); cml2cmos resized for its duty with the loads (its notes); the core's configuration (DRC, LVS, bench core); the whole PLL's benches on the extracted core (signoff/pinclock.toml, cell osc_core)
   * - F7
     - The detector is a dynamic precharge design, not the specification's tristate NAND
     - medium
     - A static NAND detector with a delay in its reset
     - Built: two NAND D flip-flops with a shared clear through two inverters (blocks/pfd.spice). unit_pfd_gain at every corner: no dead zone, the gain at +-10 and +-20 ps 1.04-1.06 times the gain at +-200 ps (rows pfd_dead_zone, pfd_gain_near_zero), reset pulse 381-621 ps (rows pfd_reset_pulse_min, _max); unit_pfd_cp_offset: the pulse reaches the pump's switch gates whole (row pfd_reset_whole); f9_wide_margin 988-1396 ps; lock_hold from the loop bench at every corner with it; the edge path's notes, section pfd. The reset pulse against the plan's 150 ps is listed (pfd_reset_pulse)
   * - F8
     - The reference came from an ideal source
     - low
     - The reference from a 50 ohm source with a 100 ps edge into ref_rx's pin
     - Loop bench at every corner; benches/unit/ref_rx.sp
   * - F9
     - Second review case 4 was not covered
     - high
     - The logic samples wide on ref_dig's falling edge
     - Row f9_wide_margin (benches/unit/pfd_wide.sp) at every corner; the logic's reset and logic benches
   * - F10
     - Two review tables, neither the specification's; project files spoke of how the work was organised, not in the project's terms
     - low
     - This table, the only one; the project's files speak in its own terms
     - This table
   * - F11
     - Hold could not hold vtune: the pump ran into the hold switches during every count
     - high
     - vmid buffered onto C1 through the hold switches; the pump held off while hold is high
     - benches/unit/lpf_hold.sp; C1's settling from a discharged filter is listed (lpf_hold_settle)
   * - F12
     - The varactor's gate network put a pole-zero pair on the crossover: 52-55 degrees
     - high
     - Low-resistance taps on the varactor's gate network, its pole-zero pair above 24 MHz, and the network in the filter's derivation
     - The oscillator's gate bench (benches/unit/; on the drawn core the lowest pole is 23.9 MHz, at ss_hot); rows phase_margin and loop_bandwidth from the model bench, met at every corner with the pump at 2000 µA, R1 1.77 kohm and C2's MIM halved ("pinclock: design failures", the loop, item 21); ss_hot keeps 1.3 degrees: listed (loop_gain_spread)
   * - F13
     - The trim ran at another band than the one kept: codes_match (c) failed at ff_cold
     - high
     - The trim runs at the band that is kept (the search after the trim)
     - Row codes_match (model bench) at every corner; on the drawn core part (c) misses at ss_hot, where the model ends one band below the oscillator bench's and its amplitude rows come from that other band: listed under its row
   * - F14
     - The tuning sweep outran the varactor's gate: curves 6-9 MHz high, slopes wrong
     - medium
     - Static tuning points, each from rest, long enough for the gate network
     - Rows tuning_low, tuning_high, band_overlap and tuning_slope at every corner; its CPU time over the allocation is listed (r12_cpu_tuning)
   * - F15
     - The regulators' reference filter settled in 26-43 us against 20 us of lock from cold
     - high
     - A fast start of the regulators' reference
     - Row ldo_start_us (unit_ldo_start) at every corner
   * - F16
     - `make lock` exited 2 on a fresh machine although the loop locked; no plot
     - medium
     - `make lock` reads the loop bench's own figures and draws the lock plot
     - `make lock` on a clean clone
   * - clk_driver
     - The clock driver's last stage on vdd alone moves 1.4-3.1 ps pp, more than the whole
       supply_jitter row
     - high
     - The last stage moved to vclk (commit 517d3f7): no device of the cell is on vdd, clk_out swings 0/vclk
     - unit_clk_driver at every corner (0 ps/V against vdd, -304 to -654 ps/V against vclk, commit 7a84d95); the model bench's output-path line, 0.04-0.08 ps pp at the worst tone (commit 450df97); the chain's narrow tolerance of its input's duty at the ss corners, which left clk_out without a swing at ss_cold, is met by a duty corrector in cml2cmos (commit 1534bf8): clk_out swings at the four corners in unit_cml2cmos and in the model bench's path deck (commit 3890325); ss_cold at vclk 1.36 V with a 0.6 V tank and the input at 45 or 55% is listed (pinclock:spec:unit_clk_out_duty_min)
   * - F7, spur
     - The detector's spur with the pump and filter in lock was not measured: the review ties F7 to the spur bench
     - medium
     - The spur bench: the detector, its shifters, the pump, the filter and both window comparators on transistors in lock, the oscillator bench's gain and vtune load at the calibrated codes, the oscillator and divider a phase-domain stand-in
     - Rows reference_spur (every corner) and reference_spur_mismatch (ten samples at tt), met with the first cut's dynamic detector (signoff sim signoff/pinclock.toml spur, commit 40f605d; the pump's notes, section The reference spur) and with the static detector at tt (-55.61 dBc; ten samples -56.82 to -54.23), the other corners in the CI run; the fault cp_dummy_wrong_node fails reference_spur at tt and ff_cold (-41.55 and -37.34 dBc; the design failures, the pump, item 21)

Review of the drawn core
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 6 26 36

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run, and where it stands
   * - D1
     - 30 mV pp on vdd through ldo_osc's rejection and the core's pushing, peaked by the loop's error transfer, with clk_driver and the divider: about 3.1-5.0 ps pp against 3
     - high
     - |pushing x rejection| at most 1.2 MHz/V over 1-5 MHz; supply_jitter measured with every vdd-fed pin carrying the tone. Done here: clk_driver's last stage on vclk, and the supply bench with the tone on the regulator and on every vdd-fed pin of the deck (the band and finger bits, en, hold and the filter's vdd); the pushing and the bits are the core's; the regulator: a quieter amplifier (twelve tail units on vref, cff 32.8 pF) and a feed-forward with its own high-pass (commits 4eb5480, 470e032, 7d183f8)
     - Row supply_jitter from the model bench (benches/pllbench/supply.py, commit 450df97): 8.16 (tt), 7.82 (ss_hot), 12.44 ps pp (ff_cold), not measured at ss_cold where clk_out did not swing (20.37 ps pp at the tank's edges); with the duty corrector in cml2cmos 8.49 (tt), 6.28 (ss_hot), 19.22 (ss_cold) and 3.74 ps pp (ff_cold) (commit 3890325); led by the core's own vdd path (D2) and at ff_cold by the shifters and pump; |pushing x rejection| over 1-5 MHz 1.19-3.41 MHz/V, met at ss_hot only. The pushing by path at the trimmed code (benches/pllbench/pushing.py, commit 7c4941a at tt and ss_cold, 80249a4 at ss_hot and ff_cold): the finger switches lead, -521 to -784 MHz/V, the varactor's bias gives +17 to +100; a bias of the varactor from vosc alone cannot cancel it (the oscillator notes, section Pushing by path). The finger switches as current sources on an ideal bias (mode pushing_tail, signoff sim doc/pushing/tail.toml pushing_tail, commit 9756815, tt and ss_cold): -94 MHz/V at tt only at 74% of the swing; with the swing kept -265 to -327 (tt) and -269 to -504 MHz/V (ss_cold); not kept (the design failures, the oscillator, item 20). With the bits levelled (D2; commit f139ac1) supply_jitter is 0.90-1.72 ps pp, met at every corner, and |pushing x rejection| 1.17-3.61 MHz/V, met at ss_hot only. The regulator's part: vosc's noise at 1 MHz 25-33 -> 7.0-9.1 nV/rtHz at the oscillator's load and the rejection over 5-50 MHz -35.1..-43.1 -> -39.9..-44.3 dB (unit_ldo_noise and unit_ldo_ac, commit 7d183f8); over 1-5 MHz -42.6..-48.7 dB, about where it was; in the model bench (commit 7d183f8) |pushing x rejection| 2.00 (tt), 1.43 (ss_hot), 2.46 (ss_cold), 3.07 MHz/V (ff_cold) (1.79, 1.19, 2.13, 3.41 before), ldo_osc -40 dB over 1-50 MHz met at every corner (-41.64 dB at worst), the regulator's random-jitter line 0.120-0.286 ps (0.351-0.869 before), supply_jitter 7.77, 6.52, 21.27, 59.54 ps pp (8.49, 6.28, 19.22, 3.74 before; at ff_cold the core's own vdd path's step fit, 58.93 ps pp, with the regulator's line 2.13, where the same tree with the first cut's regulator gives 3.743: the fit moved on tens of fs of the deck's edges; its time constants are bounded by the span after the step since commit f139ac1); the noise bench's pn_1mhz -112.01 to -110.20 dBc/Hz at the four corners (met on the budget before its correction for D5-D7; with it the core's own terms alone give -107.4 to -110.2, so the row stays missed), the supply's line -111.1 to -116.7 dBc/Hz against the aim of -120 (the regulator's notes, section A quieter regulator). In the CI run of commit 7350879 (bits levelled, the quieter regulator): supply_jitter 1.686 (tt), 2.109 (ss_hot), 3.054 (ss_cold) and 2.242 ps pp (ff_cold), missed at ss_cold; |pushing x rejection| over 1-5 MHz 2.22, 1.58, 2.63 and 3.26 MHz/V; the pushing at the trimmed codes -416, -263, -628 and -540 MHz/V. Listed: pinclock:spec:supply_jitter, pinclock:spec:phase_noise_1mhz, d1_pushing_rejection, osc_pushing
   * - D2
     - The band and finger bits carried raw vdd into the tank: a band bit at 1 biased its switch's junctions at vdd through 46 kohm, and the NMOS finger switches were gated at vdd; every bench drove the bits from ideal sources, so none saw it
     - high
     - Every bit levelled to vosc inside the core by minimum inverters on vosc: the band switch gated by the inverted bit, its drain and source biased by the bit at vosc; the NMOS finger switch gated by a second inverter (10 um for the same Ron at Vgs = vosc); drawn in the core's layout (SIGNOFF PASS of signoff/osc_core.toml at commit 8f7a034). The supply bench ripples every vdd-fed source of its deck, the bits' drivers included, and its step fits no longer extrapolate past the span they observe
     - Row osc_vdd_sensitivity (unit bench osc_core_vdd, vdd alone stepped 10 mV at the calibrated codes of tt, vosc held): 0.07 (tt) and 0 MHz/V (ss_hot, ss_cold, ff_cold) at commit ee6cd6a, against 14.6, 25.8, 21.9 and 5.4 MHz/V on the core of commit 8bc4844; the same bench shows the off band switches at Vgs -0.90 V or lower over the whole swing and no junction below -73 mV. Row supply_jitter from the model bench (commit f139ac1): 1.72 (tt), 0.90 (ss_hot), 1.36 (ss_cold) and 1.37 ps pp (ff_cold), met at every corner, against 8.49, 6.28, 19.22 and 3.74 in the CI run of commit 5dd489d; the core's vdd path 0.07-0.46 ps pp against 3.09-20.73 (the oscillator notes, section The bits' levels); tuning rows and band steps unchanged at tt and ss_cold (tuning bench)
   * - D3
     - Calibrated at -40 C the trim keeps about 6% of amplitude margin; at 125 C the coil's Q is 26% lower, the amplitude watch misses and, with amp_track, steps the finger code inside the running loop (about -25 MHz a step), so vtune moves 0.11-0.14 V towards vt_lo and the loop reports a loss of lock
     - high
     - Not built yet: the trim keeps margin for the whole temperature range; no code changes while locked except through hold and a band check; a logic case and a transistor run of the step
     - None yet; listed in signoff/pending (d3_trim_margin)
   * - D4
     - Idle (en_osc = 0, hold = 1): the hold buffer drove vtune to vmid while vosc, the varactor's well, sat near 0 V: about 570 um2 of p+ forward-biased into its well
     - high
     - The hold buffer's bias and tail switched by pgood_osc; a 1/1 um NMOS pulls vtune (and with hold = 1, C1 and in) to vss while en_osc = 0; lpf's ports en_osc and pgood_osc. The buffer made five times wider, so that C1 still reaches vmid before the band search's first window now that it starts with pgood_osc ("pinclock: design failures", the loop, items 22 and 23)
     - Row idle_forward_bias from the idle bench (benches/unit/idle.sp: the whole analog part from vdd = 0 in idle, every junction of the core and the filter, every corner): 0.148 (tt), 0.132 (ss_hot), 0.145 (ss_cold), 0.156 V (ff_cold), met (signoff sim signoff/pinclock.toml unit_idle --corner C, commit 38a91ec); the filter before the fix gives 0.629 V at tt on the same deck (a designer's run). unit_lpf_hold: the first count's vtune within 5.2 mV of its held value at every corner (commit 87bcfb3); at tt the spur and loop benches give the CI run's figures (reference_spur -55.73 dBc; lock_typical, lock_hold; 31.22 mW), and the model bench lock_time 16.33 us (15.6) and supply_jitter 8.569 ps pp (8.494) (commit 38a91ec; the pump's notes, section Idle)
   * - D5
     - The budget's Groszkowski shift was -1/2 sum (n^2-1)/n (Vn/V1)^2: the third harmonic's shift 3 times low, Van der Pol's -eps^2/48 for -eps^2/16
     - medium
     - The energy balance of a memoryless element across the tank, f/f0 = sqrt(sum Vn^2 / sum n^2 Vn^2) (budget/phase_noise.py; the noise notes, Equations)
     - make budget-test (budget/tests/test_budget.py, Groszkowski): synthetic harmonics with the third above the fifth and the fifth above the third; Van der Pol integrated directly at eps 0.1 and 0.3 against -eps^2/16 and against the balance on its harmonics (within 8e-8); a tank with a tanh element integrated directly, odd harmonics and, offset, the second above the third (within 2e-7); the case budget_groszkowski now rests on the balance. Passes
   * - D6
     - ISF kick runs at a 5.5 ps step bias Gamma_dc on an ideal tank kicked at one node (+0.073 on the test's tank, exact 0)
     - medium
     - Kick runs at 1.4 ps, 214 steps a cycle at 3.33 GHz (benches/pllbench/noise.py; 1.5 ps stalled at a kick's breakpoint in five of eight runs of the CI run of commit d022fca), redone together at 1.3 ps when ngspice stalls (the design failures, the noise budget, item 11); the steady runs stay at the oscillator bench's 5.5 ps
     - make budget-test (budget/tests/test_ideal_tank.py): the bench's kicks and reading on an ideal differential tank in ngspice (a tanh B-source across an ideal LC, 0.9 V swing), |Gamma_dc| < 0.005 and Gamma_rms within 3% of 0.354 at the bench's step: -0.0039 and 0.351; passes. On the drawn core at tt Gamma_dc of tp moves from -0.094 to -0.091. The noise bench's CPU rose from 3.4-3.8 to 4.6-5.5 CPU-minutes a corner (R12: 4; the noise notes, Results), listed in signoff/pending (r12_cpu_noise)
   * - D7
     - The oscillator bench moves 67-177 MHz between finger codes, the budget's Groszkowski shift 3-16 MHz (shift_tracking 91-95%); the flicker path's slope from the harmonics alone
     - high
     - The budget's frequency is the core's large-signal describing function: the harmonics and the capacitance that the load's current (the coil's current, measured) shows over the cycle, <i dv/dt>/<(dv/dt)^2>; the flicker path's slope s_G from that whole shift between codes
     - Row shift_tracking from the noise bench at the four corners (signoff sim signoff/pinclock.toml noise, commit 6d486dc, the same at f62c4be): 0.2 (tt), 0.3 (ss_hot), 0.5 (ss_cold), 0.2% (ff_cold), met; the describing function is within 1.7 MHz of each run's own frequency. The corrected path raises the core's own noise at 1 MHz by 6-10 dB, to -107.4 to -110.2 dBc/Hz without the supply (phase_noise_1mhz, still missed; the design failures, the noise budget, item 10). make budget-test checks the describing function on a directly integrated tank with a nonlinear capacitor
