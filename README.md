# pinclock

pinclock is a 3.2 GHz integer-N charge-pump PLL with an LC oscillator: the sampling clock of a
3.2 GS/s time-interleaved ADC on SKY130 (sky130A). It locks to a 100 MHz reference with N = 32 and
a 2 MHz loop bandwidth, and runs its oscillator and its clock path from regulators of their own,
because the ADC shares its 1.8 V supply with a large digital back end. "pinclock: specification"
is the specification and its rows; "pinclock: architecture" is the plan.

Every analog block is a hand-written transistor netlist, and the whole loop on transistors locks
at every corner from codes that its own calibration finds on the deck. The logic (sequencer, band
search, gain trim, lock detector, amplitude watch, serial registers) is synthesisable
SystemVerilog in `rtl/`; the real-number model of the loop in `model/` is built from the blocks
measured at each corner; the C bring-up in `sw/` runs against it in Verilator. The oscillator
core is drawn (`layout/osc_core.tcl`, a Magic script with the kit's device generators), DRC clean
and matched, and every bench of the whole PLL simulates its extraction; the other cells are
schematics with junction areas and estimated wire loads. The noise budget in `budget/` estimates
the oscillator's phase noise from its impulse sensitivity and its devices' spectra. The spur and
supply benches, random and supply jitter through the model, the static detector and the logic's
flow are not built yet; what they will judge stands in `signoff/pending` with its reason.

## Results

Figures from the CI run of commit 6116005 on 2026-12-23 (`.ci/run` on a clean clone with an empty
HOME, which runs `make test`: the drawn core built and extracted, the noise budget's unit tests,
then `signoff run` on signoff/osc_core.toml and signoff/pinclock.toml), called "the CI run" below.
Its verdict: SIGNOFF PASS on signoff/osc_core.toml and SIGNOFF OPEN on signoff/pinclock.toml, every
failure on the pending list. "Pending" rows stand in `signoff/pending` with their reason; the
specification's limits are in `signoff/pinclock.limits.toml` and `signoff/osc_core.limits.toml`.

Every bench that holds the oscillator core simulates its extraction (tuning, model, loop, noise,
drift and the core's own bench): the tuning rows, core_coverage, lock_hold and the noise rows are
figures of the drawn core. The other cells are schematics with junction areas and estimated wire
loads; signoff's table says "on the schematic" for those runs because of them.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Run | Stands |
|---|---|---|---|---|---|---|---|
| tuning_low (GHz) | ≤ 3.12 | 2.928 | 2.844 | 2.995 | 2.984 | CI run, tuning | met |
| tuning_high (GHz) | ≥ 3.28 | 3.460 | 3.409 | 3.662 | 3.465 | CI run, tuning | met |
| band_overlap (MHz) | ≥ 10 | 135.7 | 130.8 | 161.2 | 131.7 | CI run, tuning | met; the band steps are uneven (pending: band_steps_uneven) |
| tuning_slope (MHz/V) | ≥ 25 | 91.6 | 112.0 | 48.5 | 68.2 | CI run, tuning | met |
| loop_bandwidth (MHz) | 1.3–2.7 | 2.24 | 2.39 | 1.50 | 1.78 | CI run, model | met |
| phase_margin (deg) | ≥ 55 | 60.1 | 56.3 | 64.1 | 61.3 | CI run, model | met; little room at ss_hot (pending: loop_gain_spread) |
| lock_time (µs) | ≤ 20 | 15.6 | 15.2 | 17.7 | 19.1 | CI run, model | met |
| random_jitter (ps) | ≤ 1.5 (stretch 1.2) | | | | | | pending: the model does not shape the budget's sources yet |
| supply_jitter (ps pp) | ≤ 3 | | | | | | pending: two-block supply bench not built |
| codes_match | = 1 | 1 | 0 | 1 | 1 | CI run, model | pending at ss_hot: part (c) |
| band_code, finger_code (printed) | | 9, 8 | 11, 11 | 3, 7 | 7, 6 | CI run, model | printed |
| phase_noise_1mhz (dBc/Hz, estimate) | ≤ -110 | -102.3 | -105.4 | -99.6 | -100.5 | CI run, noise | pending: the supply's line through the pushing |
| shift_tracking (%, estimate) | ≤ 25 | 93.3 | 94.9 | 93.9 | 91.3 | CI run, noise | pending: the shift is the fingers' capacitance, not Groszkowski's |
| trim_noise_gain (dB, stretch, estimate) | ≥ 3 | -2.56 | -2.10 | -2.92 | -2.38 | CI run, noise | stretch, unmet (listed) |
| reference_spur, reference_spur_mismatch (dBc) | ≤ -42 | | | | | | pending: spur bench not built |
| lock_typical | = 1 at tt | 1 | | | | CI run, loop | met |
| lock_hold | = 1 | 1 | 1 | 1 | 1 | CI run, loop | met |
| model_peak_error (%) | ≤ 20 | 7.5 | 11.1 | 14.9 | 4.7 | CI run, loop | met |
| model_settling (%) | ≤ 20 | 25.0 | 22.2 | 35.7 | 33.3 | CI run, loop | pending: the model settles sooner |
| power (mW) | ≤ 36 at tt | 31.42 | 29.52 | 21.73 | 34.61 | CI run, loop | met (judged at tt) |
| logic_bench (failures) | 0 | 17 | | | | CI run, logic | pending: 9 of 313 cases miss |
| flow_* (slack, DRC, LVS, antenna) | ≥ 0 ns, 0 | | | | | | pending: the logic's flow not built |
| osc_core_area (µm², printed) | | 61877 (206.96 × 298.98 µm) | | | | CI run, signoff/osc_core.toml | printed |
| core_coverage (osc_core's own, MHz) | ≥ 0 | +83.2 | +85.7 | +229.8 | +34.5 | CI run, signoff/osc_core.toml | met |

The drawn core passes DRC in KLayout's and Magic's decks and matches its schematic in LVS (CI run,
signoff/osc_core.toml).

The project's own rows (signoff/pinclock.toml), from the same run:

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Run | Stands |
|---|---|---|---|---|---|---|---|
| model_codes_agree (the model's codes on the deck-fitted table = the deck's searches) | = 1 | 1 | 0 | 1 | 0 | CI run, loop | pending: the logic's whole counts against band steps of 11-16 MHz |
| case1_drift_hot_from_cold (V) | 0.4–1.4 | 0.286 | 0.408 | (ss_hot's case) | 0.211 | CI run, drift | pending at tt and ff_cold |
| case1_drift_cold_from_hot (V) | 0.4–1.4 | 1.494 | 1.507 | (ss_hot's case) | 1.218 | CI run, drift | pending at tt and ss_hot |
| case2_ref_dig_duty (%) | 45–55 | 49.96–50.10 over the four corners | | | | CI run, unit_ref_rx | met |
| case3_comparator_ripple (µV) | ≤ 1600 | 0.77–6.74 over the four corners | | | | CI run, unit_comparator_kick | met |
| f9_wide_margin (ps) | ≥ 200 | 1203–1514 over the four corners | | | | CI run, unit_pfd_wide | met |
| ldo_start_us (µs) | ≤ 1.5 | 0.76–1.21 over the four corners | | | | CI run, unit_ldo_start | met |

All three planted faults were caught in the CI run: bank_unit_open (one MIM unit of the core's band
bit 3 drawn without its top-plate tab) by LVS in the core's configuration; pump_reference_half (the
pump's reference resistors at half length) moves loop_bandwidth to 2.79-4.12 MHz at the four
corners; logic_window_short fails the stand-in's case cold_tt (make logic-standin, which passes
without it on its listed misses, tests/cases/logic_standin_misses.txt).

The loop at tt in the CI run: band 9, finger code 8, calibrated vtune 0.903 V (+3 mV from vmid),
peak phase error 601 ps after the 0.5 ns step (503 ps against the error in lock before it), within
20% of the step after 120 ns (the model: 557 ps, 90 ns). The model carries the detector and pump's
charge in a cycle against the phase error, measured at each corner (the table's qcp rows; the
pump's notes, section Charge against phase error): the gain in lock is 0.49-0.69 of the pump's DC
current, for which the pump's current is 2000 uA. Both regulators keep ≥ 0.297 V across their
pass devices at vdd = 1.695 V at every corner (CI run, tuning: headroom_osc_v, headroom_clk_v;
design review R7, which asks 0.25 V).

CPU a corner in the CI run (design review R12; every bench at once on 8 cores, so contention
inflates each figure): tuning 7.1–7.9 minutes against 2, model 4.7–5.8 against 6, loop 13.8–16.0
against 12, noise 3.1–3.5 against 4, drift 2.4–2.5 (three corners), the drawn core's bench 0.7–0.8,
logic 2.5 once; the faults' checks took 322 s. The CI run took 1846 s of `make test` (30:46 in all)
and 166.6 CPU-minutes (user 164.9, system 1.8), against the architecture's 150 CPU-minutes for the
whole run; pending (r12_cpu_*, with what bounds each in "pinclock: design failures", the loop, item
20). It was not run held to two cores this time: the same run of commit d167ef7 (182.3 CPU-minutes on
8 cores) took 194.5 CPU-minutes and 1:50:21 on two; at that ratio this run would need about 1:41 on
two cores, an estimate. The first CI run of this work (commit 15a6131, the same benches and figures)
took 2001 s and 178.4 CPU-minutes and failed only in the logic fault's own test (design failures,
the logic, item 6).

## Sign-off

The project's sign-off is `signoff`, a tool that this project needs (it is on the machine's PATH;
`signoff help` explains it). `signoff run signoff/pinclock.toml` runs every row of the
specification at its corners through the project's benches and prints the verdict as its last
line; `signoff run signoff/osc_core.toml` does the same for the drawn oscillator core (DRC, LVS,
extraction and its own row, core_coverage). Only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is on
the pending list, `signoff/pending`, each with its reason; FAIL and ERROR mean a failure that is
not on it, or a configuration that cannot be read.

## Two commands

Each does its own set-up on a fresh machine (the Python packages of `requirements.txt`):

    make lock    # the main job: the whole loop on transistors at tt, and doc/plots/lock_tt.png
    make test    # the tests: the drawn core and its extraction, the noise budget's unit tests,
                 # signoff run on each configuration in signoff/, then signoff/pending

`make tuning` runs the tuning bench at tt and draws doc/plots/tuning_tt.png; `make layout` builds
the drawn core (build/layout/osc_core.gds) and `make extract` its extraction, which `make lock`,
`make tuning` and `make test` build first. CI (`.ci/run`) installs what it uses and runs `make test`.

## Plots

- `doc/plots/tuning_tt.png`: the 16 bands at the trimmed finger code, tt (extracted core).
- `doc/plots/lock_tt.png`: the lock transient at tt, vtune and the phase error edge by edge.
- `doc/plots/noise_tt.png`: the oscillator's phase noise by source at tt, an estimate of the noise budget.
- `doc/plots/osc_core_layout.png`: the drawn oscillator core.

The first two come from `doc/plots/plot.py`, run by the Makefile on the run folder of their bench,
the third from `budget/plot.py` on the noise bench's run folder, the fourth from
`doc/plots/layout.py` on build/layout/osc_core.gds; each names in its title the run that made it.

## Where things are

| Path | What |
|---|---|
| `blocks/` | one leaf cell a file (SPICE subcircuits on sky130_fd_pr), and `pinclock_analog.spice`, the level above |
| `views/behavioural/` | a stand-in of each cell with the same ports (B sources, XSPICE with every delay given) |
| `benches/pll.py`, `benches/pllbench/` | the command benches that the rows name: the script and its modes, one module a mode |
| `benches/osc.sp`, `benches/loop.sp`, `benches/ldo_headroom.sp` | the decks those benches drive |
| `benches/unit/` | each cell's own unit benches (plain ngspice decks) |
| `benches/core.sp` | the drawn core alone on the coil (bench core of signoff/osc_core.toml) |
| `layout/` | the oscillator core's layout script (Magic) and the merge of its extraction's parallel devices |
| `budget/`, `budget/tests/` | the noise budget (ISF, spectra, phase noise, jitter integral, plot) and its unit tests |
| `design/loop_filter.py` | the loop filter and pump current from the measured oscillator gain |
| `design/swaps.py` | the swap sequence, stand-ins to transistors one cell at a time ("pinclock: the swap sequence") |
| `rtl/`, `rtl/tb/` | the logic (SystemVerilog) and its reset test and logic bench |
| `model/` | the real-number model of the loop, its checks and its decks |
| `sw/` | the register map and the C bring-up, with its Verilator harness |
| `tests/cases/`, `tests/faults/` | self-written cases and tables (with their generators), and the planted faults |
| `signoff/` | the sign-off configurations, the locked limits, the pending list |
| `doc/` | datasheet, interfaces, review table, failures, each block's notes, plots |
