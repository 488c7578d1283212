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
measured at each corner; the C bring-up in `sw/` runs against it in Verilator. The noise budget,
the spur and supply benches and the drawn oscillator core are not built yet; what they will judge
stands in `signoff/pending` with its reason.

## Block diagram

```
 ref ─► ref_rx (vclk) ─► pfd ─up/dn─► lvlshift ×4 ─► cp ──► lpf ──vtune──► osc_core ══ coil (pi, Q)
   │                      ▲  └ wide ─► lvlshift ─► logic      (R1 C1 C2 R3 C3, │ tp/tn
   └► ref_rx (vdd) ─► ref_dig: logic, comparators              hold, window)   │ fingers f[3:0], bank b[3:0]
                          │                                                    │
 div_tspc2 ×4 ◄─ cml2cmos ◄─ div_cml2 ◄─────────────────────── tank_buf ◄──────┤
 (÷8 tap ─► lvlshift ─► logic)                                     └► cml2cmos ─► clk_driver ─► clk_out (200 fF)
                                              peak_det ─► comparator (amp_ok); vtune ─► comparators (vt_lo, vt_hi)
 ldo_osc ─► vosc: osc_core, peak_det        ldo_clk ─► vclk: ref_rx, pfd, tank_buf, dividers, converters, driver
 vdd (1.8 V): ldos, cp, comparators, lvlshift outputs, ref_dig, clk_driver's last stage
```

The oscillator's gain is negative (its inversion-mode varactors' capacitance rises with vtune), so
the detector's up drives the pump's sink (design review R5). `blocks/pinclock_analog.spice` wires
the cells; "pinclock: block interfaces" gives the levels, the bias and the
rules between them.

## Results

The table below holds the figures of the CI run of commit fb64cdc on 2026-12-21, before the
logic, the model, the bring-up and the filter's re-derivation went in; the rows those added are
judged by `make test` as it stands, whose printout and `signoff/pending` give their present
figures. Figures from the CI run of commit fb64cdc on 2026-12-21 (`.ci/run` on a clean clone with an empty
HOME, which runs `make test`, that is `signoff run signoff/pinclock.toml`; schematics, no layout),
called "the CI run" below, and from the filter's derivation where a row has no bench yet.
"Pending" rows stand in `signoff/pending` with their reason; the specification's limits are in
`signoff/pinclock.limits.toml`. The verdict of the CI run: SIGNOFF OPEN.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Run | Stands |
|---|---|---|---|---|---|---|---|
| tuning_low (GHz) | ≤ 3.12 | 2.965 | 2.868 | 3.039 | 3.051 | CI run, tuning | met |
| tuning_high (GHz) | ≥ 3.28 | 3.540 | 3.451 | 3.758 | 3.601 | CI run, tuning | met |
| band_overlap (MHz) | ≥ 10 | 93.6 | 74.1 | 113.4 | 106.4 | CI run, tuning | met |
| tuning_slope (MHz/V) | ≥ 25 | 34.7 | 23.7 | 53.5 | 54.1 | CI run, tuning | pending: ss_hot misses |
| loop_bandwidth (MHz) | 1.3–2.7 | 1.95 (derivation) | | | | design/loop_filter.py | pending: model not built |
| phase_margin (deg) | ≥ 55 | 59.5 (derivation) | | | | design/loop_filter.py | pending: model not built |
| lock_time (µs) | ≤ 20 | | | | | | pending: model not built |
| random_jitter (ps) | ≤ 1.5 (stretch 1.2) | | | | | | pending: model and budget not built |
| supply_jitter (ps pp) | ≤ 3 | | | | | | pending: model and two-block bench not built |
| codes_match | = 1 | | | | | | pending: model, logic, bring-up not built |
| band_code, finger_code (printed) | | 8, 9 | 11, 13 | 5, 7 | 7, 6 | CI run, loop (transistor search) | pending: the model prints them |
| phase_noise_1mhz (dBc/Hz) | ≤ -110 | | | | | | pending: budget not built |
| shift_tracking (%) | ≤ 25 | | | | | | pending: budget not built |
| trim_noise_gain (dB, stretch) | ≥ 3 | | | | | | pending: budget not built |
| reference_spur (dBc) | ≤ -42 | | | | | | pending: spur bench not built |
| lock_typical | = 1 at tt | 1 | | | | CI run, loop | met |
| lock_hold | = 1 | 1 | no value | no value | 0 | CI run, loop | pending: no operating point at ss_hot and ss_cold; ff_cold starts 0.2% off and does not lock in 40 cycles |
| model_peak_error, model_settling (%) | ≤ 20 | | | | | | pending: model not built |
| power (mW) | ≤ 36 at tt | 25.18 | | | | CI run, loop | met |
| logic_bench, flow_* | 0 failures, slack ≥ 0, 0 violations | | | | | | pending: logic not built |
| osc_core_area (µm², printed) | | | | | | | pending: core not drawn |
| case2_ref_dig_duty (project's, %) | 45–55 | 50.01–50.08 over the four corners | | | | signoff sim signoff/pinclock.toml unit_ref_rx, 2026-12-21 | met |
| case3_comparator_ripple (project's, µV) | ≤ 1600 | 3.8–14.3 over the four corners | | | | signoff sim signoff/pinclock.toml unit_comparator_kick, 2026-12-21 | met |

The loop at tt in the CI run: band 8, finger code 9, vtune 1.000 V at the start (154 ppm off
3.2 GHz), peak phase error 674 ps after the 0.5 ns step, within 20% of the step after 170 ns,
worst edge over the last half 206 ps, divided clock 99.983 MHz over the last half. Both regulators
keep ≥ 0.30 V across their pass devices at vdd = 1.695 V at every corner (CI run, tuning:
headroom_osc_v, headroom_clk_v; design review R7). CPU a corner (design review R12): tuning
5.1–5.2 minutes against 2, loop 13.4 (tt) and 15.7 (ff_cold) minutes against 12; pending. The CI
run took 951 s of wall time and 56.8 CPU-minutes on this 8-core machine.

## Sign-off

The project's sign-off is `signoff`, a tool that this project needs (it is on the machine's PATH;
`signoff help` explains it). `signoff run signoff/pinclock.toml` runs every row of the
specification at its corners through the project's benches and prints the verdict as its last
line; `signoff run signoff/osc_core.toml` does the same for the drawn oscillator core's own row
(the core is not drawn yet, so that row is pending). Only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is on
the pending list, `signoff/pending`, each with its reason; FAIL and ERROR mean a failure that is
not on it, or a configuration that cannot be read.

## Two commands

Each does its own set-up on a fresh machine (the Python packages of `requirements.txt`):

    make lock    # the main job: the whole loop on transistors at tt, and doc/plots/lock_tt.png
    make test    # the tests: signoff run on each configuration in signoff/, then signoff/pending

`make tuning` runs the tuning bench at tt and draws doc/plots/tuning_tt.png. CI (`.ci/run`)
installs what it uses and runs `make test`.

## Plots

- `doc/plots/tuning_tt.png`: the 16 bands at the trimmed finger code, tt.
- `doc/plots/lock_tt.png`: the lock transient at tt, vtune and the phase error edge by edge.

Both come from `doc/plots/plot.py`, run by the Makefile on the run folder of their bench.

## Where things are

| Path | What |
|---|---|
| `blocks/` | one leaf cell a file (SPICE subcircuits on sky130_fd_pr), and `pinclock_analog.spice`, the level above |
| `views/behavioural/` | a stand-in of each cell with the same ports (B sources, XSPICE with every delay given) |
| `benches/pll.py`, `benches/pllbench/` | the command benches that the rows name: the script and its modes, one module a mode |
| `benches/osc.sp`, `benches/loop.sp`, `benches/ldo_headroom.sp` | the decks those benches drive |
| `benches/unit/` | each cell's own unit benches (plain ngspice decks) |
| `design/loop_filter.py` | the loop filter and pump current from the measured oscillator gain |
| `design/swaps.py` | the swap sequence, stand-ins to transistors one cell at a time ("pinclock: the swap sequence") |
| `rtl/`, `rtl/tb/` | the logic (SystemVerilog) and its reset test and logic bench |
| `model/` | the real-number model of the loop, its checks and its decks |
| `sw/` | the register map and the C bring-up, with its Verilator harness |
| `tests/cases/`, `tests/faults/` | self-written cases and tables (with their generators), and the planted faults |
| `signoff/` | the sign-off configurations, the locked limits, the pending list |
| `doc/` | datasheet, interfaces, review table, failures, each block's notes, plots |
