# pinclock: datasheet

3.2 GHz integer-N charge-pump PLL with an LC oscillator, for the sampling clock of a 3.2 GS/s ADC
on SKY130 (sky130A). Reference 100 MHz, N = 32. Schematic figures only: nothing is drawn or
extracted yet. Every figure names the run that made it; "the CI run" is `.ci/run` of commit
00782f8 on 2026-12-23 (`signoff run signoff/pinclock.toml`; see the README's results).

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
| tt | 8 | 9, 9 | 8, 9 | 0.877 V |
| ss_hot | 12 | 11, 12 | 10, 12 | 0.794 V |
| ss_cold | 7 | 3, 8 | 3, 8 | 0.822 V |
| ff_cold | 6 | 7, 7 | 7, 7 | 0.972 V |

Each trims at the band that its own search at finger code 15 found; the oscillator bench (no
divider, ideal vclk) and the deck read slightly different frequencies, so their searches can end
on different bands, and the trim there on another code. The model (with the
logic's whole counts of 12.5 MHz against band steps of about 25 MHz) can end one band from the
transistors' unquantised choice: at tt it locks on band 9 at 0.99 V. On a table fitted to the
deck's own counts it picks the deck's codes at tt, ss_cold and ff_cold; at ss_hot bands 10 and
11 tie within 0.2 of a count (pending: model_codes_agree).

## Figures

| Figure | Value | Run |
|---|---|---|
| tuning range over the 16 bands, trimmed code | 2.943–3.525 GHz (tt); 2.841–3.728 GHz over the corners | the CI run, tuning |
| oscillator gain at the locked point, tt | -237 MHz/V (tuning bench), -238 MHz/V (deck) | the CI run, tuning (kvco_lock_mhz_v) and loop (kvco_cal_mhz_v) |
| smallest gain over vtune 0.4–1.4 V | 46 MHz/V (ss_cold) | the CI run, tuning |
| loop bandwidth, phase margin | 1.32–1.98 MHz, 56.5–61.0° over the corners | the CI run, model |
| detector and pump: gain in lock, static offset | 822–1183 µA, 0.66–0.83 of the pump's DC current (its parameter icp = 1400 µA); +26 to +60 ps | the CI run, model (pump_gain_lock_ua, pump_e_lock_ps) |
| lock time from cold, both calibrations | 15.0–18.6 µs over the corners | the CI run, model |
| power from vdd, locked, with the 200 fF load | 28.26 mW (tt); 21.04–30.94 mW over the corners | the CI run, loop |
| lock after a 0.5 ns reference step | locked at every corner; peak 572–617 ps, within 20% of the step after 120–160 ns | the CI run, loop |
| drift after calibration at one temperature extreme | vtune for 3.2 GHz at the other 0.456–1.334 V | the CI run, drift |
| regulator headroom at vdd = 1.695 V | ≥ 0.297 V, every corner | the CI run, tuning |
| area of the oscillator core (drawn, layout/osc_core.tcl) | 206.96 × 298.98 µm, 61877 µm² | `signoff run signoff/osc_core.toml -j 1`, commit cb53854 (osc_core.area_um2) |

Not yet available: jitter, phase noise, spur, the area of the whole PLL (see the pending list).
