# pinclock: datasheet (first cut)

3.2 GHz integer-N charge-pump PLL with an LC oscillator, for the sampling clock of a 3.2 GS/s ADC
on SKY130 (sky130A). Reference 100 MHz, N = 32. Schematic figures only: nothing is drawn or
extracted yet. Every figure names the run that made it; "the CI run" is `.ci/run` of commit
fb64cdc on 2026-12-21 (`signoff run signoff/pinclock.toml`; see the README's results).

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

## Codes the calibration picks, on transistors (the CI run)

| Corner | Finger code (tuning bench) | Band, finger (loop bench, after the band check) |
|---|---|---|
| tt | 9 | 8, 9 |
| ss_hot | 13 | 11, 13 |
| ss_cold | 7 | 5, 7 |
| ff_cold | 6 | 7, 6 |

## Figures

| Figure | Value | Run |
|---|---|---|
| tuning range over the 16 bands, tt, trimmed code | 2.965–3.540 GHz | the CI run, tuning |
| oscillator gain at the locked point, tt | -191 MHz/V | the CI run, tuning (kvco_lock_mhz_v) |
| loop crossover, phase margin (tt, exact impedance) | 1.95 MHz, 59.5° | design/loop_filter.py |
| power from vdd, locked, tt, with the 200 fF load | 25.18 mW | the CI run, loop |
| lock at tt after a 0.5 ns reference step | locked; peak 674 ps, within 20% of the step after 170 ns | the CI run, loop |
| regulator headroom at vdd = 1.695 V | ≥ 0.300 V, every corner | the CI run, tuning |
| area | not drawn yet | |

Not yet available: loop bandwidth and margin from the model, jitter, phase noise, spur, lock time
from cold, lock at ss_hot, ss_cold and ff_cold (see the pending list).
