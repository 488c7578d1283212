# pinclock: review table

One row per finding of "pinclock: design review" (R1 to R12) and per case of the second review of
the plan (the issue "Cases from a second review of the plan"; its cases that held are described in
"pinclock: second review"). Each row names the test or run that covers
the finding and where that test's result stands. "Pending" rows stand in signoff/pending with
their reason.

## Design review

| Finding | Test or run that covers it | Where it stands |
|---|---|---|
| R1 Loop filter misses the phase margin | design/loop_filter.py derives R1, C1, C2, R3, C3 and Icp on the exact filter impedance with the sampling delay and the vtune node's own capacitance (measured: 1.31 pF, not the plan's 0.15), from the Kvco that the tuning bench measured at tt (-191.35 MHz/V); the derivation stands in the comments of blocks/lpf.spice. Rows loop_bandwidth and phase_margin come with the model bench | derivation done: 1.95 MHz, 59.5 deg at tt on the exact impedance (57.2 deg at 1.3 times the gain); the model's rows and the unit test of the loop equations are pending (model not built) |
| R2 Band search decides with windows coarser than a band step | a logic test placing 3.2 GHz at each band's centre and midpoint; row codes_match | not built yet (the logic comes in a later issue); pending. The transistor benches search by frequency at vtune 0.9 V, nearest band (benches/pll.py) |
| R3 Trim after band search shifts the frequency out of the band | the loop bench's band check at the trimmed code (benches/pll.py, Oscillator.band_check), then row lock_typical from those codes; row lock_time with the model | band check run in every loop bench; lock_time pending (model not built) |
| R4 Lock detector cannot declare lock, and misses real losses | logic tests (locked at ±0.9 ns, slipping, dead divided clock, vtune at each rail) | the detector's wide output and the vtune window comparators are built (blocks/pfd.spice, blocks/comparator.spice); the logic tests are not built yet; pending |
| R5 The varactor's tuning curve turns back | row tuning_slope (smallest slope in the design's direction, every band, every corner) from the tuning bench | run at every corner (the CI run): 34.7, 23.7, 53.5, 54.1 MHz/V at tt, ss_hot, ss_cold, ff_cold; no band turns back, but ss_hot misses 25 MHz/V: pending |
| R6 Detector-side timing on the raw rail | every edge-timing stage on vclk; up and dn level-shifted to the pump (blocks/pinclock_analog.spice); the model bench's delay sensitivity of each clock-path stage (row supply_jitter) | wiring built; the sensitivities of each stage are in the cells' notes; supply_jitter pending (model not built) |
| R7 Regulators at their dropout at 1.71 V | the tuning bench prints both regulators' headroom at vdd = 1.695 V with full loads (headroom_osc_v, headroom_clk_v) at every corner; the two-block bench with the tone (row supply_jitter) comes later | headroom 0.300-0.306 V at every corner (the CI run); supply_jitter pending |
| R8 Regulator noise left out of random jitter | the budget's regulator .noise source (row random_jitter) | pending (budget not built); the regulator's output noise is in its notes |
| R9 Mode changes without a defined outcome | logic and bring-up cases (row logic_bench) | pending (logic not built) |
| R10 Gain trim never proves that its code starts | every tuning and loop run starts from rest at its code (benches/pll.py, Oscillator.start); the trim's binary search with 8 of 8 samples after 200 ns; logic tests for chatter | bench side run in every tuning and loop bench; logic tests pending |
| R11 Band plan misses 3.12 GHz at the fast corner | rows tuning_low, tuning_high, band_overlap at every corner | met at every corner (the CI run): lowest 2.868-3.051 GHz, highest 3.451-3.758 GHz, overlap at least 74 MHz |
| R12 No run-time split | each bench prints cpu_min (and the loop bench cpu_codes_min); CI's log shows them against the architecture's allocation | printed; over the allocation: tuning 5.1-5.2 CPU-minutes against 2, loop 13.4-15.7 against 12 (the CI run): pending |

## Second review of the plan

| Case | Test or run that covers it | Where it stands |
|---|---|---|
| 1 Drift over 165 °C after calibration | benches/unit/osc_core_drift.sp (f at fixed codes from -40 to 125 °C); a loop run at each temperature extreme with codes from the other comes with the fix | still open: -135 MHz at tt against 24-89 MHz each side of vmid; pending |
| 2 Start-up deadlock through the receiver's supply | ref_dig, a receiver on vdd, always on, clocks the comparators and the logic (blocks/pinclock_analog.spice); benches/unit/ref_rx.sp on both rails | fixed in the analog top level, kept as the project's row case2_ref_dig_duty (the receiver on vdd keeps 50.0-50.1% duty at every corner); the power-up test needs the sequencer: pending |
| 3 Window comparators kick vtune | benches/unit/comparator_kick.sp (ripple on a 7 kohm, 0.15 pF input) | fixed in the comparator (continuous preamplifier), kept as the project's row case3_comparator_ripple (at most 1600 uV; 3.8-14.3 uV over the corners); the spur bench with both comparators is pending |
