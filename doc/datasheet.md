# pinclock: datasheet

3.2 GHz integer-N charge-pump PLL with an LC oscillator, for the sampling clock of a 3.2 GS/s ADC
on SKY130 (sky130A). Reference 100 MHz, N = 32. The oscillator core is drawn (layout/osc_core.tcl)
and every bench that holds it simulates its extraction (Magic's capacitance-only netlist, parallel
devices merged); the other cells are schematics with junction areas and estimated wire loads.
Every figure names the run that made it; "the CI run" is `.ci/run` of commit 6116005 on 2026-12-23
(`signoff run` on signoff/pinclock.toml and signoff/osc_core.toml; see the README's results).

## Pins of pinclock_analog

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.8 V ± 5% | the only supply; both regulators run from it |
| ref | in | 100 MHz, 0/vdd | reference, AC-coupled inside |
| clk_out | out | 0/vdd, 3.2 GHz | the ADC's sampling clock; 200 fF load |
| en_osc, en_clk | in | 0/vdd | enable of the oscillator's and the clock path's regulators |
| pgood_osc, pgood_clk | out | 0/1.40 V | regulator output above 95% of 1.40 V |
| b0–b3 | in | 0/vdd | band code, b0 least significant; up = frequency up |
| f0–f3 | in | 0/vdd | finger code, 15 = full gain |
| hold | in | 0/vdd | ties the filter to 0.9 V during calibration |
| amp_ok | out | 0/vdd | oscillator amplitude above its threshold, sampled at each reference edge |
| vt_lo, vt_hi | out | 0/vdd | vtune below 0.3 V, above 1.5 V, sampled at each reference edge |
| wide_out | out | 0/vdd | up or dn lasted more than about 1 ns in the last cycle |
| div8_out | out | 0/vdd | the tank divided by 8 (400 MHz), for the band-search counter |
| ref_dig | out | 0/vdd | the reference on vdd, always on: the logic's clock |

## Codes the calibration picks (the CI run)

| Corner | Trimmed code, oscillator bench (tuning) | Band, finger: model with the logic | Band, finger: searches on the transistor deck | Calibrated vtune on the deck |
|---|---|---|---|---|
| tt | 8 | 9, 8 | 9, 8 | 0.903 V |
| ss_hot | 11 | 11, 11 | 12, 12 | 0.909 V |
| ss_cold | 7 | 3, 7 | 3, 7 | 0.827 V |
| ff_cold | 6 | 7, 6 | 7, 6 | 0.883 V |

Each trims at the band that its own search at finger code 15 found; the oscillator bench (no
divider, ideal vclk) and the deck read slightly different frequencies, so their searches can end
on different bands, and the trim there on another code. The model decides on the logic's whole
counts of 12.5 MHz, against the drawn core's band steps of 11-46 MHz (uneven: pending,
band_steps_uneven), and at ss_hot ends one band below the transistors' unquantised choice; there
the code it keeps is not one above the lowest that clears on transistors (pending, codes_match).

## Figures

| Figure | Value | Run |
|---|---|---|
| tuning range over the 16 bands, trimmed code (extracted core) | 2.928–3.460 GHz (tt); 2.844–3.662 GHz over the corners | the CI run, tuning |
| oscillator gain at the locked point, tt | -222 MHz/V (tuning bench), -219 MHz/V (deck) | the CI run, tuning (kvco_lock_mhz_v) and loop (kvco_cal_mhz_v) |
| smallest gain over vtune 0.4–1.4 V | 48.5 MHz/V (ss_cold) | the CI run, tuning |
| loop bandwidth, phase margin | 1.50–2.39 MHz, 56.3–64.1° over the corners | the CI run, model |
| detector and pump: gain in lock, static offset | 863–1240 µA, 0.49–0.69 of the pump's DC current (its parameter icp = 2000 µA); +83 to +203 ps | the CI run, model (pump_gain_lock_ua, pump_e_lock_ps) |
| lock time from cold, both calibrations | 15.2–19.1 µs over the corners | the CI run, model |
| power from vdd, locked, with the 200 fF load | 31.42 mW (tt); 21.73–34.61 mW over the corners | the CI run, loop |
| lock after a 0.5 ns reference step | locked at every corner; peak 601–645 ps, within 20% of the step after 90–180 ns | the CI run, loop |
| drift after calibration at one temperature extreme | vtune for 3.2 GHz at the other 0.211–1.507 V (pending: case1_drift_*) | the CI run, drift |
| regulator headroom at vdd = 1.695 V | ≥ 0.297 V, every corner | the CI run, tuning |
| oscillator phase noise at 1 MHz, trimmed code (estimate) | -102.3 dBc/Hz (tt); -99.6 to -105.4 over the corners (pending: phase_noise_1mhz) | the CI run, noise |
| area of the oscillator core (drawn, layout/osc_core.tcl) | 206.96 × 298.98 µm, 61877 µm² | the CI run, signoff/osc_core.toml (osc_core.area_um2) |

Not yet available: jitter, spur, the area of the whole PLL (see the pending list).

## Plots

- `doc/plots/tuning_tt.png`: the tuning curves of the 16 bands at tt (extracted core).
- `doc/plots/lock_tt.png`: the lock transient at tt.
- `doc/plots/noise_tt.png`: the oscillator's phase noise by source at tt, an estimate.
- `doc/plots/osc_core_layout.png`: the drawn core.
