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

Figures from the CI run of commit 00782f8 on 2026-12-23 (`.ci/run` on a clean clone with an empty
HOME, which runs `make test`, that is `signoff run` on signoff/pinclock.toml and
signoff/osc_core.toml; schematics, no layout), called "the CI run" below. Its verdict: SIGNOFF
OPEN on both configurations, every failure on the pending list. "Pending" rows stand in
`signoff/pending` with their reason; the specification's limits are in
`signoff/pinclock.limits.toml`.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Run | Stands |
|---|---|---|---|---|---|---|---|
| tuning_low (GHz) | ≤ 3.12 | 2.943 | 2.841 | 2.996 | 3.008 | CI run, tuning | met |
| tuning_high (GHz) | ≥ 3.28 | 3.525 | 3.438 | 3.728 | 3.550 | CI run, tuning | met |
| band_overlap (MHz) | ≥ 10 | 151.5 | 137.3 | 178.5 | 153.3 | CI run, tuning | met |
| tuning_slope (MHz/V) | ≥ 25 | 95.8 | 116.9 | 46.2 | 65.7 | CI run, tuning | met |
| loop_bandwidth (MHz) | 1.3–2.7 | 1.91 | 1.98 | 1.32 | 1.82 | CI run, model | met; little room at ss_cold (pending: loop_gain_spread) |
| phase_margin (deg) | ≥ 55 | 58.8 | 56.5 | 61.0 | 58.5 | CI run, model | met; little room at ss_hot (pending: loop_gain_spread) |
| lock_time (µs) | ≤ 20 | 16.3 | 15.0 | 17.5 | 18.6 | CI run, model | met |
| random_jitter (ps) | ≤ 1.5 (stretch 1.2) | | | | | | pending: noise budget not built |
| supply_jitter (ps pp) | ≤ 3 | | | | | | pending: two-block supply bench not built |
| codes_match | = 1 | 1 | 1 | 1 | 1 | CI run, model | met |
| band_code, finger_code (printed) | | 9, 9 | 11, 12 | 3, 8 | 7, 7 | CI run, model | printed |
| phase_noise_1mhz (dBc/Hz) | ≤ -110 | | | | | | pending: budget not built |
| shift_tracking (%) | ≤ 25 | | | | | | pending: budget not built |
| trim_noise_gain (dB, stretch) | ≥ 3 | | | | | | pending: budget not built |
| reference_spur, reference_spur_mismatch (dBc) | ≤ -42 | | | | | | pending: spur bench not built |
| lock_typical | = 1 at tt | 1 | | | | CI run, loop | met |
| lock_hold | = 1 | 1 | 1 | 1 | 1 | CI run, loop | met |
| model_peak_error (%) | ≤ 20 | 0.3 | 3.1 | 7.9 | 1.5 | CI run, loop | met |
| model_settling (%) | ≤ 20 | 7.7 | 8.3 | 18.7 | 12.5 | CI run, loop | met |
| power (mW) | ≤ 36 at tt | 28.26 | 26.44 | 21.04 | 30.94 | CI run, loop | met (judged at tt) |
| logic_bench (failures) | 0 | 14 | | | | CI run, logic | pending: 8 of 313 cases miss |
| flow_* (slack, DRC, LVS, antenna) | ≥ 0 ns, 0 | | | | | | pending: the logic's flow not built |
| osc_core_area (µm², printed) | | 61877 (206.96 × 298.98 µm, every corner) | | | | `signoff run signoff/osc_core.toml -j 1`, commit cb53854 | printed |
| core_coverage (osc_core's own, MHz) | ≥ 0 | +83.2 | +85.7 | +229.8 | +34.5 | `signoff run signoff/osc_core.toml -j 1`, commit cb53854 | met |

The project's own rows (signoff/pinclock.toml), from the same run:

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Run | Stands |
|---|---|---|---|---|---|---|---|
| model_codes_agree (the model's codes on the deck-fitted table = the deck's searches) | = 1 | 1 | 0 | 1 | 1 | CI run, loop | pending: at ss_hot the model picks band 11, the deck's searches band 10 (a tie within 0.2 of a count) |
| case1_drift_hot_from_cold (V) | 0.4–1.4 | 0.456 | 0.544 | (ss_hot's case) | 0.468 | CI run, drift | met; at ss only by a 0.1 MHz tie between two bands (pending: case1_drift_band_tie) |
| case1_drift_cold_from_hot (V) | 0.4–1.4 | 1.334 | 1.324 | (ss_hot's case) | 1.270 | CI run, drift | met |
| case2_ref_dig_duty (%) | 45–55 | 50.01–50.08 over the four corners | | | | CI run, unit_ref_rx | met |
| case3_comparator_ripple (µV) | ≤ 1600 | 3.8–14.3 over the four corners | | | | CI run, unit_comparator_kick | met |
| f9_wide_margin (ps) | ≥ 200 | 1517–1690 over the four corners | | | | CI run, unit_pfd_wide | met |
| ldo_start_us (µs) | ≤ 1.5 | 0.76–1.17 over the four corners | | | | CI run, unit_ldo_start | met |

Both planted faults were caught in the CI run: pump_reference_half (the pump's reference
resistors at half length) moves loop_bandwidth to 3.24, 3.51 and 2.92 MHz at tt, ss_hot and
ff_cold (2.35 MHz at ss_cold, inside the limits), and logic_window_short fails the stand-in's
case cold_tt (make logic-standin).

The loop at tt in the CI run: band 8, finger code 9, calibrated vtune 0.877 V (-23 mV from vmid),
peak phase error 578 ps after the 0.5 ns step (503 ps against the error in lock before it), within
20% of the step after 130 ns (the model: 577 ps, 120 ns), worst edge over the last half 181 ps,
divided clock 99.995 MHz over the last half. The model carries the detector and pump's charge in a
cycle against the phase error, measured at each corner (the table's qcp rows; the pump's notes,
section Charge against phase error): the gain in lock is 0.66-0.83 of the pump's DC current, for
which the pump's current is 1400 uA. Both regulators keep ≥ 0.297 V across their pass devices at vdd = 1.695 V at every
corner (CI run, tuning: headroom_osc_v, headroom_clk_v; design review R7, which asks 0.25 V).

CPU a corner in the CI run (design review R12; every bench at once on 8 cores, so contention
inflates each figure): tuning 7.5–8.3 minutes against 2, model 5.1–7.1 against 6, loop
15.3–21.9 against 12, drift 2.7–2.8 (three corners), logic 2.5 once; the two faults 26.7 (their
benches' own cpu_min) against their 30. The CI run took 2185 s of wall time and 182.3 CPU-minutes
(user 180.8, system 1.5), against the architecture's 150 CPU-minutes for the whole run; pending
(r12_cpu_*, with what bounds each in "pinclock: design failures", the loop, item 20). The same
`.ci/run` of commit d167ef7 (documents only after 00782f8) held to two cores of this machine
(`taskset -c 0,1`) passed with the same verdicts in 6621 s of `make test` (1:50:21 in all) and
194.5 CPU-minutes: within CI's 120 minutes on 2 cores, by 10 minutes. The CI run of commit 9e9b6be took 2257 s and 199.3 CPU-minutes, that of
commit 3a0539e, before the model bench stopped repeating the deck's searches, 3265 s and 271.6.

## Sign-off

The project's sign-off is `signoff`, a tool that this project needs (it is on the machine's PATH;
`signoff help` explains it). `signoff run signoff/pinclock.toml` runs every row of the
specification at its corners through the project's benches and prints the verdict as its last
line; `signoff run signoff/osc_core.toml` does the same for the drawn oscillator core (DRC, LVS,
extraction and its own row, core_coverage, met at every corner). Only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is on
the pending list, `signoff/pending`, each with its reason; FAIL and ERROR mean a failure that is
not on it, or a configuration that cannot be read.

## Two commands

Each does its own set-up on a fresh machine (the Python packages of `requirements.txt`):

    make lock    # the main job: the whole loop on transistors at tt, and doc/plots/lock_tt.png
    make test    # the tests: signoff run on each configuration in signoff/, then signoff/pending

`make tuning` runs the tuning bench at tt and draws doc/plots/tuning_tt.png. CI (`.ci/run`)
installs what it uses and runs `make test`.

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
