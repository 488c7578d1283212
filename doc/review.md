# pinclock: review table

One row per finding of "pinclock: design review" (R1 to R12) and per case of the second review of
the plan (the issue "Cases from a second review of the plan"; its cases that held are described in
"pinclock: second review", doc/design_review.rst). Each row names the test or run that covers
the finding and where that test's result stands. "Pending" rows stand in signoff/pending with
their reason.

## Design review

| Finding | Test or run that covers it | Where it stands |
|---|---|---|
| R1 Loop filter misses the phase margin | design/loop_filter.py derives R1, C1, C2, R3, C3 and Icp on the exact filter impedance with the sampling delay and the vtune node's own capacitance, from the Kvco that the tuning bench measured at tt (derivation in the comments of blocks/lpf.spice); rows loop_bandwidth and phase_margin come with the model bench | derivation done (see blocks/lpf.spice); the model's rows are pending: the model bench is not built yet. The unit test of the loop equations against a hand-worked case comes with the model |
| R2 Band search decides with windows coarser than a band step | a logic test placing 3.2 GHz at each band's centre and midpoint; row codes_match | not built yet (the logic comes in a later issue); pending. The transistor benches search by frequency at vtune 0.9 V, nearest band (benches/pll.py) |
| R3 Trim after band search shifts the frequency out of the band | the loop bench's band check at the trimmed code (benches/pll.py, Oscillator.band_check), then row lock_typical from those codes; row lock_time with the model | band check run in every loop bench; lock_time pending (model not built) |
| R4 Lock detector cannot declare lock, and misses real losses | logic tests (locked at ±0.9 ns, slipping, dead divided clock, vtune at each rail) | the detector's wide output and the vtune window comparators are built (blocks/pfd.spice, blocks/comparator.spice); the logic tests are not built yet; pending |
| R5 The varactor's tuning curve turns back | row tuning_slope (smallest slope in the design's direction, every band, every corner) from the tuning bench | run in every tuning bench; see the README's results |
| R6 Detector-side timing on the raw rail | every edge-timing stage on vclk; up and dn level-shifted to the pump (blocks/pinclock_analog.spice); the model bench's delay sensitivity of each clock-path stage (row supply_jitter) | wiring built; the sensitivities of each stage are in the cells' notes; supply_jitter pending (model not built) |
| R7 Regulators at their dropout at 1.71 V | the tuning bench prints both regulators' headroom at vdd = 1.695 V (headroom_osc_v, headroom_clk_v) at every corner; the two-block bench with the tone (row supply_jitter) comes later | headroom printed at every corner; supply_jitter pending |
| R8 Regulator noise left out of random jitter | the budget's regulator .noise source (row random_jitter) | pending (budget not built); the regulator's output noise is in its notes |
| R9 Mode changes without a defined outcome | logic and bring-up cases (row logic_bench) | pending (logic not built) |
| R10 Gain trim never proves that its code starts | every tuning and loop run starts from rest at its code (benches/pll.py, Oscillator.start); the trim's binary search with 8 of 8 samples after 200 ns; logic tests for chatter | bench side run in every tuning and loop bench; logic tests pending |
| R11 Band plan misses 3.12 GHz at the fast corner | rows tuning_low, tuning_high, band_overlap at every corner | run in every tuning bench; see the README's results |
| R12 No run-time split | each bench prints cpu_min; CI's log shows them against the architecture's allocation | printed by both benches; see the README's results |
