# Notes: the real-number model and the C bring-up

The model (`model/`) stands in for the whole analog deck, pin for pin (pinclock: block interfaces,
section Logic and model), so the logic's RTL runs against it unchanged in Verilator. It reads the
corner's measured table from `+table=FILE`; the table's keys are listed in the header comment of
`model/pinclock_model.sv`. The model bench (`python3 benches/pll.py model`, through
`signoff sim signoff/pinclock.toml model --corner CORNER`) measures the blocks at the corner, writes
the table, runs the model's cold start with the logic and the C bring-up, and prints the rows
loop_bandwidth, phase_margin, lock_time, codes_match, band_code and finger_code.

## Files

| File | What |
|---|---|
| `model/pinclock_loop_pkg.sv` | the loop's equations: the filter's state matrix (R1 C1 C2 R3 C3, the varactor's gate network Rg Cc Cv, the hold switches), its exact step expm(A h), the open-loop gain G(s), its crossover, margin and closed-loop -3 dB frequency |
| `model/pinclock_model.sv` | the deck: regulators, receivers, detector with its reset pulse and wide flag, pump with its output limits, filter, oscillator phase from the table, dividers (÷8 tap, ÷32), peak detector and the three comparators; its own assertions (no NaN, up and dn never both high past the reset pulse) |
| `model/pinclock_checks.sv` | the assertions that need the logic's flags: vtune in the window and the phase error within ±1 ns while locked (lock may lag by 8 reference cycles: comparator, synchroniser, the lock detector's wide count, output flop), band and finger code moving only in calibration (the finger code also up by one while locked: the amplitude watch) |
| `model/cold_tb.sv` | the cold start with the logic's RTL, then the open-loop gain's figures and the closed loop by phase modulation |
| `model/step_tb.sv` | the phase step from lock, for the loop bench's comparison |
| `model/decks/*.sp` | the model bench's decks: pump and filter (`model_blocks`), detector (`model_edges`), receiver and comparator (`model_cmp`), regulators (`model_ldo`), vtune's load and the gate network (`model_vtune`) |
| `model/tests/r1_unit_tb.sv` | the loop equations against cases worked by hand (design review R1); fails on a mismatch |
| `model/tests/smoke_tb.sv` | the model alone: rails up, a band held, the loop released; it must lock |
| `sw/pinclock_bringup.c`, `.h` | the bring-up routine: ID, CTRL (start, pll_en), STATUS2 polled at most 200 times a try, a new try after fail_bias (at most 10), BAND, FING, STATUS |
| `sw/harness.cpp`, `sw/bringup_top.sv` | Verilator harness: owns time, drives the serial port bit by bit (mode 0, 5 MHz), runs one case |
| `sw/run_cases.py` | every case, then `failures = N` and the names of the cases that failed |
| `benches/pllbench/model.py` | mode `model`, and `step_response` for the loop bench |
| `tests/cases/model_table_CORNER.txt` | each corner's table, written by `tests/cases/model_tables.py` (signoff sim of the model bench) |
| `tests/cases/model_case_*.txt` | the bring-up's case tables, written by `tests/cases/model_cases.py` from the tt table |
| `tests/faults/cp_reference_half.patch` | the model's fault: the pump's reference resistors at half length |

## Commands

    make model       # the loop equations' unit test (R1), then the smoke test at tt
    make bringup     # the C bring-up's cases against the logic's RTL and the model: failures = N
    python3 tests/cases/model_tables.py [CORNER ...]   # each corner's table from the model bench

The logic bench (mode `logic`) calls `make -C sw cases` and adds the `failures = N` it prints to its
own count; a build that fails, or a run that prints no count, is a failure there. Each case prints
`case NAME: pass` or `case NAME: FAIL (why)`; a case also fails on any model assertion.

## How the model advances

A tick of 25 ps (1/50 of the ÷8 tap's half period) and every input edge advance the state; inside a
step the next event (a ÷8 toggle, a divided edge, the end of the detector's reset pulse) splits it,
so the pump's charge is exact to the event's time: the filter is advanced by expm(A h) with the
pump's current constant over h, and the oscillator's phase by the trapezoid of f at both ends of h
(its error is below 1e-5 cycles a step at the pump's fastest slew). Outputs that the logic reads
(div8, wide, the comparators) change at the first tick after their event, within 25 ps; wide and the
comparators are scheduled at their own delays after it. One engine process does all of it, so
Verilator compiles the advance once (see "pinclock: design failures", the model and the bring-up,
item 1).

Where the model is simpler than the deck, and why that is enough:
- The detector's reference is the pin itself: its receiver's delay is common to every edge and
  only moves the phase error's zero, which the loop takes out.
- The band bank switches at once (the deck's bank settles through 46 kohm in about 25 ns); the
  logic waits six reference cycles after a band change before it counts.
- The pump's current is constant up to its output limits (measured) during the detector's pulses,
  and at the end of each reset pulse the pump's output node gets the charge by which the
  transistors' cycle at that phase error differs from those ideal pulses (the qcp rows, below), so
  each cycle carries the measured charge: the detector and pump's static offset, and their gain,
  which is not the DC current's. The filter's elements are linear, the varactor's gate network one
  lumped Rg, Cc, Cv fitted to the running oscillator.
- The amplitude margin vpk - vth follows the table's value for the finger code with one time
  constant, after a start delay from rest.

## What the bench measures (a corner)

| Key | How |
|---|---|
| band, finger code (transistors) | the logic's calibration (the sequence and decisions of benches/pllbench/calibrate.py) on the oscillator bench (benches/osc.sp: the oscillator on its regulator with its peak detector, comparator and tank buffer; `bench_calibration`): a band's count is its frequency at vmid over the logic's 640 ns window of the divide-by-8 tap, unquantised; each trim candidate from rest by the logic's rule. The searches on the whole deck run once a corner, in the loop bench, which compares their codes with the model's (row model_codes_agree) |
| freq rows | the oscillator bench's frequencies at vmid (every band and code the calibration visited) and the calibrated row at 0.4, 0.65, 0.9, 1.15, 1.4 V and 50 mV either side of where it meets 3.2 GHz; the bands not visited follow the tank's law, 1/f² linear in the band code (a binary MIM bank), fitted to the visited ones (its error at them is printed: fill_error_codeN_pct); each row's shape over vtune is the calibrated row's. In the loop bench's table (step_response with the deck's calibration) the visited points are the deck's counts and the calibrated row is scaled to the deck (deck_osc_spread_pct: how well the scaling holds) |
| icp_src, icp_snk, v_pump_lo, v_pump_hi | the pump on ldo_clk's vbn and vclk, its output held at the calibrated vtune: operating points with each side on; DC sweeps of its output for the limits |
| qcp rows | the detector, its level shifters and the pump (their instance lines from pinclock_analog) on ldo_clk with the clock path's load, the pump's output held at the calibrated vtune, 0/vclk inputs with 40 ps edges (model/decks/model_pump.sp): the charge into the output over one whole reference cycle at phase errors 0, ±30, ±100, ±200, ±300 and ±500 ps, one run a side, each error held two cycles and the second measured. The charge settles within 1 fC by the second cycle after a move; the first cycles after the detector leaves reset carry several pC (the pump's internal nodes), so neither side starts far from 0. Printed: pump_e_lock_ps (where the charge with the leak is zero, the model's e_lock) and pump_gain_lock_ua (its slope there over ±20 ps, the gain the model's open-loop figures use) against pump_gain_dc_ua |
| r1, c1, c2, r3 | the lpf's elements, found in the netlist by where they connect, each alone at the corner (resistors by an operating point, capacitors by AC at 10 MHz); c2 adds the pump's own output capacitance (AC) |
| g_c1, g_in, g_vt, vmid, vlo, vhi | the lpf as built, hold = 0 and hold = 1, its nodes held 20 mV above vmid |
| c3, rg, cc, cv | the oscillator running at the calibrated codes with both window comparators on vtune: two runs from rest, one with a 50 mV step of vtune; the charge from vtune's source and the frequency, cycle by cycle, fitted with one time constant |
| t_reset, wide_up, wide_dn, t_wide | the detector with wide's level shifter, ideal edges on vclk at the regulator's level: one phase a cycle, each after a cycle at phase 0 |
| t_rx_dig, t_cmp | the receiver on vdd and a comparator (its sixth edge after a start from rest: the receiver's coupling has not settled then) |
| t_ref_ready, t_pgood_osc, t_pgood_clk | both regulators with their loads: power-up with en high from the start, and en raised with the references settled |
| amp rows | vpk - vth at the calibrated band at every code the trims visited (their runs on the oscillator bench), and from rest on the oscillator bench at the code set (and the two below it where the trim did not visit them), which also gives the start time, the detector's time constant and the zero-amplitude level; the others linear in the code between measured codes, the nearest measured code's above the highest |

## The step for the loop bench

`benches/pllbench/model.py` gives the loop bench

    step_response(vdd, band, fing, vt0, step, cal=None, cycles=40, locked=6)

It measures the blocks at the corner as the model bench does (pump, filter, detector, regulators,
vtune's load, the gate network and the amplitude rows, which the step does not use but the cold start
on the same table does), takes the frequency
points of the caller's calibration on the deck (`cal`, what calibrate.search returned) and measures
on the oscillator bench the points it still needs (the calibrated row on VGRID; without `cal`, the
neighbouring bands at vmid too),
writes its own table in the run folder and runs `model/step_tb.sv`: the model starts in lock as the
detector sees it (rails up, the filter at vt0 everywhere, the divided edge at e_lock),
runs `locked` reference cycles, then every later reference edge is late by `step`. The divided edge
starts at e_lock after the reference edge, where the measured charge of a cycle is zero. It returns the
peak phase error and the settling time, both against the settled error (the mean of the last five
edges), with the same definitions as the transistor run (settling: until the error stays within
20% of the step), the settled error and each edge's error, and the table's path. About 1.8
CPU-minutes at tt without `cal` (a probe of it through signoff sim, the machine busy).

The loop bench then runs the model's cold start with the logic on that table (`codes_on_table`) and
prints model_codes_agree: 1 when the model picks the band and finger code that the searches on the
deck picked (design review F2; the project's row model_codes_agree). Until commit 3a0539e the model
bench ran the deck's searches itself and judged this as a fourth part of codes_match; the searches
took most of its CPU (the table below) and ran again in the loop bench and in the model's fault.

## Figures

### An earlier generation of the tables, on the first cut's filter

The committed tables (tests/cases/model_table_*.txt) were written again at commit 8c5df43 on the
merged cells and the re-derived filter, by the model bench as it then was (the deck's searches,
the table fitted to the deck's counts); that bench gave the figures of the CI run of commit
3a0539e: loop_bw_mhz 1.89, 1.83, 1.73, 1.99; phase_margin_deg 59.1, 58.4, 60.7, 58.4;
lock_time_us 16.3, 15.0, 17.5, 18.6 (tt, ss_hot, ss_cold, ff_cold). The table below is from the
generation before that one.

From `python3 tests/cases/model_tables.py` (that is, `signoff sim signoff/pinclock.toml model
--corner C` at each corner, one after the other), the run that wrote the tables then, on the
cells after the oscillator's flat gain and gate-network fix, the loop's calibration on the deck and
the regulators' fast start (the loop's filter is still the first cut's). Other runs shared the
machine (load average 2-3 on 8 cores). The closed loop by phase modulation was measured again by
the cold-start binary (model/cold_tb.sv) on the committed tables, with its points placed around
G's -3 dB frequency.

| Figure | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| loop_bw_mhz (unity gain of G) | 2.294 | 2.191 | 2.755 | 2.421 | 1.3-2.7 |
| closed-loop -3 dB from G, MHz | 4.086 | 3.915 | 4.961 | 4.279 | |
| closed-loop -3 dB by phase modulation, MHz | 3.803 | 3.690 | 4.652 | 3.917 | |
| the two apart, % | -6.9 | -5.8 | -6.2 | -8.5 | |
| phase_margin_deg | 54.49 | 52.60 | 51.55 | 54.88 | ≥ 55 |
| lock_time_us (power-up to the lock flag) | 16.27 | 15.02 | 17.54 | 18.61 | ≤ 20 |
| band_code, finger_code (model with the logic) | 8, 9 | 11, 12 | 4, 8 | 7, 7 | |
| band, finger code (the deck's searches) | 8, 9 | 10, 12 | 3, 8 | 7, 7 | |
| codes_match (a, b, c, d) | 1 (1 1 1 1) | 0 (1 1 1 0) | 0 (1 1 1 0) | 1 (1 1 1 1) | = 1 |
| Kvco at the model's locked vtune, MHz/V | -234.8 | -231.2 | -298.7 | -242.4 | |
| the deck's secant at its calibrated vtune, MHz/V | -237.0 | -220.5 | -240.0 | | |
| Icp (mean of source and sink), µA | 803.5 | 673.8 | 717.2 | 956.7 | |
| vtune where the model locks / the deck's calibrated vtune, V | 0.880 / 0.875 | 0.922 / 0.795 | 0.943 / 0.828 | 0.972 / 0.972 | |
| c2 (filter and pump), c3 (vtune's own, running), pF | 6.55, 2.44 | 7.27, 2.45 | 7.13, 1.92 | 5.90, 2.46 | |
| gate network: share of a step that comes late, its time constant | 0.091, 5.4 ns | 0.071, 7.0 ns | not seen | 0.101, 5.4 ns | |
| deck over oscillator bench, spread over the deck's points, % | 0.034 | 0.028 | 0.060 | 0.011 | |
| wide's threshold, divided clock late / early, ns | 1.088 / 1.067 | 1.212 / 1.192 | 1.202 / 1.181 | 0.952 / 0.932 | |
| regulators: pgood after power-up, µs | 1.61 | 1.76 | 2.08 | 1.52 | |
| R1 unit test failures, model assertions in the cold start | 0, 0 | 0, 0 | 0, 0 | 0, 0 | |
| CPU minutes (others sharing the machine) | 12.5 | 8.8 | 15.2 | 17.4 | 6 (R12) |
| of which the deck's searches | 10.4 | 6.0 | 12.1 | 14.8 | |

What the figures say:
- The filter (blocks/lpf.spice) was derived for |Kvco| 191 MHz/V and 1.31 pF on vtune. The flat
  gain now gives 231-299 MHz/V where the model locks and the varactors load vtune with 1.9-2.5 pF,
  so the crossover moved up (2.19-2.76 MHz, over 2.7 at ss_cold) and the margin down (51.5-54.9°
  against 55): C3/C2 is 0.27-0.42 against the plan's C3 ≤ C2/5. The filter's re-derivation from
  these figures is the loop's.
- The gate network is no longer near the crossover: a tenth of a vtune step comes after 5-7 ns.
- codes_match misses at ss_hot and ss_cold on near-ties between two bands (see "pinclock: design
  failures", the model and the bring-up, item 9); both codes lock.
- The regulators' fast start (pgood 1.5-2.1 µs after power-up) brings the cold start to 15-18.6 µs.
- The closed loop by phase modulation has a 6-8.5% lower -3 dB frequency than G(s): G takes the
  detector's sampling as a delay of half a period, which at a -3 dB frequency of fref/25 leaves
  that much.
- CPU: the deck's searches took most of the bench; the rest (blocks, the oscillator bench's points,
  Verilator) about 2.5 minutes a corner. The bench now calibrates on the oscillator bench instead
  (the section after this one).

### The model bench in the CI run of commit 9e9b6be

Calibrated on the oscillator bench (bench_calibration), every bench at once on 8 cores:

| Figure | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| loop_bw_mhz | 1.973 | 1.919 | 1.587 | 2.026 | 1.3-2.7 |
| phase_margin_deg | 58.82 | 57.24 | 60.54 | 58.66 | ≥ 55 |
| lock_time_us | 16.33 | 14.99 | 17.47 | 18.63 | ≤ 20 |
| the calibration on the oscillator bench: band, finger | 8, 9 | 11, 12 | 4, 8 | 6, 7 | |
| band_code, finger_code (model with the logic) | 9, 9 | 11, 12 | 3, 8 | 7, 7 | |
| codes_match (a, b, c) | 1 (1 1 1) | 1 (1 1 1) | 1 (1 1 1) | 1 (1 1 1) | = 1 |
| on the loop bench's deck-fitted table, the model's codes / the deck's searches | 8, 9 / 8, 9 | 11, 12 / 10, 12 | 3, 8 / 3, 8 | 7, 7 / 7, 7 | equal |
| CPU minutes (calibration) | 8.09 (3.43) | 5.44 (2.95) | 6.85 (3.26) | 8.33 (3.80) | 6 (R12) |

The model with the logic ends one band from the oscillator bench's own calibration at tt, ss_cold
and ff_cold: the logic decides on whole counts of 12.5 MHz, the bench on unquantised ones, and a
band step is about 25 MHz, so two bands that straddle 3.2 GHz can read 255 and 257 (at tt, code 9
at 0.9 V: band 8 3.6 MHz below, band 9 21.7 MHz above; the model locks on band 9 at 0.99 V). Both
codes reach 3.2 GHz inside 0.4-1.4 V and clear the trim as codes_match asks; design review R2
(r2_band_search_test) is the same effect.

### The model bench in the CI run of commit 00782f8

With the detector and pump's charge rows (qcp) and the pump at 1400 uA; every bench at once on 8
cores. The same figures came from `python3 tests/cases/model_tables.py` at each corner, which
wrote the committed tables.

| Figure | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| loop_bw_mhz | 1.906 | 1.984 | 1.323 | 1.817 | 1.3-2.7 |
| phase_margin_deg | 58.82 | 56.50 | 61.03 | 58.47 | ≥ 55 |
| lock_time_us | 16.31 | 14.98 | 17.46 | 18.61 | ≤ 20 |
| pump_gain_lock_ua / pump_gain_dc_ua | 1084.8 / 1399.0 | 986.7 / 1185.2 | 821.6 / 1245.4 | 1183.2 / 1652.3 | |
| pump_e_lock_ps (the charge's zero) | 35.3 | 47.4 | 60.0 | 25.9 | |
| band_code, finger_code (model with the logic) | 9, 9 | 11, 12 | 3, 8 | 7, 7 | |
| codes_match | 1 | 1 | 1 | 1 | = 1 |
| CPU minutes (calibration) | 6.83 (2.52) | 5.11 (2.27) | 6.15 (2.46) | 7.08 (2.74) | 6 (R12) |

The loop bench's comparison in the same run (the model's step on its deck-fitted table against
the transistors' 40 cycles): peak 0.3 / 3.1 / 7.9 / 1.5% apart and settling 7.7 / 8.3 / 18.7 /
12.5% (tt / ss_hot / ss_cold / ff_cold). At ss_cold the rest is the deck's oscillator drifting
with its regulator's output after the start from rest (signoff/pending, osc_pushing), which the
model does not have.

### The model bench on the drawn core

The whole PLL's benches simulate the drawn core's extraction, the cells carry junction areas and wire
loads, and the pump runs at 2000 uA with R1 = 1.77 kohm and four MIM units in C2 ("pinclock: design
failures", the loop, item 21). `python3 tests/cases/model_tables.py CORNER` at commit 2158bf4, the four
corners side by side with the loop benches on 8 cores, wrote the committed tables:

| Figure | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| loop_bw_mhz | 2.241 | 2.393 | 1.495 | 1.783 | 1.3-2.7 |
| phase_margin_deg | 60.06 | 56.27 | 64.06 | 61.34 | ≥ 55 |
| lock_time_us | 15.60 | 15.23 | 17.70 | 19.11 | ≤ 20 |
| pump_gain_lock_ua / pump_gain_dc_ua | 1232.0 / 1998.1 | 1185.3 / 1710.2 | 863.0 / 1774.5 | 1240.1 / 2340.9 | |
| pump_e_lock_ps (the charge's zero) | 82.8 | 98.2 | 202.8 | 91.4 | |
| band_code, finger_code (model with the logic) | 9, 8 | 11, 11 | 3, 7 | 7, 6 | |
| codes_match | 1 | 0 (part c) | 1 | 1 | = 1 |

The loop bench's comparison (`signoff sim signoff/pinclock.toml loop --corner C`, commit 2158bf4):
peak 7.5 / 11.1 / 14.9 / 4.7% apart and settling 25.0 / 22.2 / 35.7 / 33.3% (tt / ss_hot / ss_cold /
ff_cold): the model settles 20-60 ns sooner than the deck at every corner (signoff/pending,
model_settling).

## The phase-offset cases for the lock detector

`tests/cases/model_case_phase_p0p9.txt` and its kin carry the tt table's charge rows (qcp) moved
along the phase error so that their zero, where the locked loop sits, falls at the divided edge
0.9 or 1.1 ns late (p) or early (m) at the detector (tests/cases/model_cases.py; the logic bench's
R4 cases move the rows of each corner's table the same way). Until the charge rows, a leak into the
pump's output of ±0.09 and ±0.11 times the pump's current did this; the model now takes each
cycle's charge from the rows, which a leak would only shift along the charge. The cold-start
binary on them (model/cold_tb.sv, built from the present sources, run by hand): ±0.9 ns locks,
with the phase error at +900.00 and -900.00 ps; ±1.1 ns does not lock (wide's threshold at tt is
1.03 / 1.01 ns in the tt table), with no model assertion in any.

## Random jitter

After the cold start the bench takes every source of the noise budget to clk_out through the model's
open-loop gain at its locked point, which the cold start prints (`open_loop` lines), and prints rj_ps
and each source's part, all estimates. The method, the figures and their runs are in the noise budget's
notes, section The PLL's random jitter (`benches/pllbench/jitter.py`, `budget/pll.py`,
`budget/loop.py`, `model/decks/model_jitter_*.sp`).

## Supply jitter

The specification's supply jitter is 30 mV pp on vdd at 12 tones from 1 to 50 MHz, log-spaced,
and the worst peak-to-peak time error at clk_out. The model bench measures every path from vdd to
an edge on transistors, and the loop's transfers shape them (benches/pllbench/supply.py, at the end
of `run_model`; its decks are model/decks/model_supply*.sp). We add the paths per tone with their
phases, so paths that meet out of phase cancel in part.

What is measured, at the corner, at the calibrated band and finger code and the lock point's vtune:

| Symbol | What | How |
|---|---|---|
| H_osc(f), H_clk(f) | vosc/vdd and vclk/vdd | model_supply_ac.sp: AC at the operating point, ldo_osc loaded by the core as the two-block run measured it (its mean current, and the current's change with vosc as a conductance), ldo_clk by the clock path's 8 mA; at the corner's vdd and at the tone's trough (15 mV lower), the worse of the two per tone |
| K_vosc(f) | the oscillator's frequency against vosc, Hz/V | model_supply.sp on an ideal vosc: a 10 mV step of vosc against a run without it; the tank's crossings of the two runs, paired, give the time error x(u) after the step, fitted as the integral of a step response k(u) = k_end - sum b_i exp(-u/tau_i) with one or two time constants; K(f) = k_end - sum b_i j2pi f tau_i/(1 + j2pi f tau_i) |
| K_vdd(f) | the core's own vdd path, Hz/V: the band and finger bits, the regulator's en and the filter's hold drivers and ladder on vdd, with vosc held | the same deck, a 30 mV step of vdd |
| D_fb, D_out, D_ref | the delay from the tank to the divided clock, from the tank to clk_out (rising and falling), from the pin to the detector's reference input, against vclk, s/V | model_supply_path.sp: the cells' instance lines from pinclock_analog on an ideal tank at the two-block run's swing, vclk 10 mV up against a run at the regulator's level; each stage's delay traced back edge by edge |
| L_clk, L_dd | the detector, its shifters and the pump: the change of their charge in a cycle at the locked error, over the pump's gain in lock, as the divided clock's equivalent lateness, against vclk and against vdd, s/V | model_supply_pump.sp, started from hold high, the sixth cycle measured (the earlier ones carry the start), vclk 10 mV and vdd 30 mV up |

The loop's error transfer E = 1/(1 + G) and tracking transfer T = G/(1 + G) come from budget/loop.py
on the open-loop gain G(f) that the model's cold start prints at its locked point. With
f0 = 3.2 GHz and a tone of V volts peak on vdd, the time error at clk_out (s, positive late) is the
sum of these lines, each a complex amplitude at the tone:

    oscillator, regulator     x1 = -H_osc K_vosc V / (j 2 pi f f0) * E
    oscillator, core's vdd    x2 = -K_vdd V / (j 2 pi f f0) * E
    divider (vclk)            x3 = -D_fb H_clk V * T
    reference receiver        x4 = +D_ref H_clk V * T
    detector (vclk)           x5 = -L_clk H_clk V * T
    shifters and pump (vdd)   x6 = -L_dd V * T
    output path (vclk)        x7 = +D_out H_clk V

The oscillator's frequency deviation F is the integral's derivative, x = -(1/f0) times the integral
of F. A later divided clock makes the loop pull the oscillator earlier, hence -T on the feedback
side; a later reference pulls it later. tank_buf is in D_fb and in D_out, so it reaches clk_out
through 1 - T = E, as an edge common to both paths should. The figure is 2 |x1 + ... + x7| for
V = 15 mV, the worst over the tones and over clk_out's two edges (supply_jitter_ps); the bench also
prints every tone, the time error of the tank's edges alone (every line but x7), and each line
alone at the worst tone with its phase against the sum. The receiver on vdd (ref_dig) clocks the
logic and the comparators only, so it is on no path to clk_out; its delay against vdd is printed.

The two-block check. The same deck with ldo_osc on vosc and the tone itself on vdd (30 mV pp, the
corner's level, so the ss corners run at 1.71 V with its 1.695 V trough: design review R7) at 50 and
17.2 MHz, against a run without the tone: vosc's ripple and the tank's time error, each fitted with
a sine at the tone. It checks the composition H_osc K_vosc + K_vdd at those tones, where the
loop no longer acts. Below 10 MHz it stands on the AC rejection and the step fits, where a
transient would take a microsecond a tone.

Figures: `signoff sim signoff/pinclock.toml model --corner C` at commit 450df97, schematic cells
with the drawn core's extraction, two corners at a time on the 8 cores shared with other work
(load average 3-4.5). They are estimates: the paths are linearised and the loop is the model's.

| Figure | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| supply_jitter_ps, worst over the tones and clk_out's edges | 8.16 | 7.82 | not measured: clk_out does not swing | 12.44 | ≤ 3 |
| the tank's edges alone (supply_jitter_tank_ps) | 8.14 | 7.90 | 20.37 | 12.52 | |
| worst tone, MHz; clk_out's edge | 1.43; falling | 2.04; rising | 1.00; the tank's | 1.00; falling | |
| line x2, the core's own vdd path, ps pp at the worst tone | 8.51 | 8.13 | 22.64 | 3.92 | |
| line x1, ldo_osc's rejection times the pushing | 1.15 | 0.66 | 2.23 | 1.84 | |
| line x6, the shifters and the pump on vdd | 0.87 | 0.34 | 0.47 | 7.31 | |
| line x3, the divider on vclk | 0.10 | 0.29 | 0.30 | 0.21 | |
| lines x4, x5, x7: receiver, detector, output path | 0.005, 0.013, 0.036 | 0.012, 0.060, 0.080 | 0.015, 0.156, (none) | 0.011, 0.107, 0.083 | |
| the core's vdd path at DC (core_vdd_static_mhz_v), MHz/V | -11.9 | -11.7 | -21.6 | -4.2 | |
| pushing at DC (pushing_static_mhz_v), MHz/V | -373 | -227 | -589 | -492 | |
| pushing x rejection, worst over 1-5 MHz, MHz/V (design review D1: at most 1.2) | 1.79 | 1.19 | 2.13 | 3.41 | |
| the shifters and pump against vdd (pump_late_vdd_ps_v), ps/V | -26 | -10 | +15 | -204 | |
| two-block check, frequency modulation at 50 / 17.2 MHz, transient against the parts, % apart | -3.3 / +3.2 | -4.2 / -1.4 | -5.4 / +6.1 | -9.1 / +10.4 | |
| CPU-minutes: the supply's part / the whole model bench | 1.42 / 6.43 | 1.40 / 7.13 | 1.62 / 7.67 | 1.60 / 6.96 | 6 (design review R12) |

Since commit 3890325 the output path's converter carries a duty corrector (the CMOS clock-path
notes, section Duty corrector), and the path deck runs 46 ns instead of 16 so that it settles. At
ss_cold clk_out now swings there (1.52 V, 50.8%), and supply_jitter_ps is 19.22 ps pp (1.00 MHz,
clk_out's rising edge; line x2 20.73, x7 0.095). The other corners, on the same tree, which holds
the commits after 450df97 too: 8.49 (tt, 1.43 MHz), 6.28 (ss_hot, 2.91 MHz) and 3.74 ps pp (ff_cold,
2.04 MHz), where line x6 is now 1.87 ps pp against 7.31 (pump_late_vdd_ps_v +63 against -204). The
supply's part took 2.16-2.51 CPU-minutes, the path deck 0.53-0.72 of it, and the whole bench
9.5-11.8, on a machine loaded by other benches (`signoff sim signoff/pinclock.toml model --corner C
-j 1 --out /work/runs/duty_model_C`).

Since commit 8f7a034 the core levels its band and finger bits to vosc (the oscillator notes, section
The bits' levels), and the core's own vdd path is 0.09 (tt) and 0.46 ps pp (ss_cold) at the worst
tone: supply_jitter_ps is 1.72 (tt) and 1.36 ps pp (ss_cold), both at 1.00 MHz, led at tt by the
shifters and the pump (1.89; ldo_osc's line 1.29) and at ss_cold by ldo_osc's line (1.64) (`signoff sim
signoff/pinclock.toml model --corner C -j 1 --out /work/runs/bits_model_C_after2`, commit f139ac1).
At ss_hot and ff_cold the same bench gives 0.90 and 1.37 ps pp (the shifters and the pump 0.39 and
2.19, ldo_osc's line 0.77 and 1.95), so the row is met at every corner. The pushing rose by about a
tenth with the NMOS finger switches' gates on vosc (-409 MHz/V at tt, -243 at ss_hot, -649 at
ss_cold, -525 at ff_cold), and pushing x rejection over 1-5 MHz is 1.96, 1.17, 2.29 and 3.61 MHz/V.

What the figures say:
- The core's own vdd path leads at tt, ss_hot and ss_cold. It is the finger bits' switches, whose
  gates sit at vdd, with the band bits' switch junctions biased from vdd through 46 kohm (design
  review of the drawn core, D2). A designer's split at tt (band 9, finger code 8) gave -14 MHz/V
  from the finger bit at once, +1.9 MHz/V from the band bits with a 10-20 ns lag, and -0.15 MHz/V
  from the regulator's bias, en and the filter's vdd. Through the loop's error transfer it makes
  8-23 ps pp at 1-2 MHz, where the loop's error transfer is 0.6-0.9.
- At ff_cold the shifters and the pump are the largest part: their charge in a cycle moves as if the divided clock
  came 204 ps/V earlier, 6 ps pp in band, which the loop follows. At the other corners the same
  line is 10-26 ps/V.
- ldo_osc's rejection times the pushing, the line the architecture's split budgeted at 1.0 ps pp,
  is 0.7-2.2 ps pp; it meets the review's 1.2 MHz/V over 1-5 MHz only at ss_hot.
- Everything on vclk together stays under 0.5 ps pp: the clock path behind ldo_clk, clk_driver
  included since its last stage moved to vclk (the CMOS clock-path notes).
- At ss_cold clk_out does not swing in the path deck (0.14 V): the output path's cml2cmos gives 57.5%
  duty with ldo_clk's bias, and clk_driver passes only 50 +- less than 5% there (the CMOS clock-path
  notes, section clk_driver). The bench then prints the tank's edges' figure and leaves
  supply_jitter_ps out, so signoff finds it missing at that corner. Since commit 3890325 the
  converter's duty corrector lets clk_out swing there (the paragraph below the table).
- The two-block transients agree with the parts within 11% and 6 degrees at 50 and 17.2 MHz at
  every corner, vosc's ripple with the AC rejection within 1.8 dB (the regulator's notes).
- The step fits search their time constants up to the 45 ns that the runs observe after the step.
  Before commit f139ac1 they searched up to 300 ns: the pushing's slow part at ss_cold took 300 ns
  (about 4% of the static figure), and once the bits were levelled the core's small vdd path took a
  pair of 148 and 300 ns that cancelled within the run and read -27.6 MHz/V at DC, where a 300 ns run
  of the deck reads -0.2 to -0.3. The pushing's transfer at 1-5 MHz moves by less than 1% with it.
- CPU: the supply's part takes 1.4-1.6 minutes a corner (two-block runs 0.4, pushing runs 0.36, the
  pump's runs 0.5, the path runs 0.14, AC 0.02), against the 1 the plan gave it; the pump's runs
  measure their sixth cycle (design failures, the model, item 12), and a 10 ps step instead of 5
  moved their figures by up to a factor of three (a designer's run). With the random jitter's part
  the whole bench takes 6.4-7.7 minutes, over the 6 of design review R12 (signoff/pending,
  r12_cpu_model).

