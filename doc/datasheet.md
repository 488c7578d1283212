# pinclock: datasheet

3.2 GHz integer-N charge-pump PLL with an LC oscillator, the sampling clock of a 3.2 GS/s ADC on
SKY130 (sky130A). Reference 100 MHz, N = 32, loop bandwidth near 2 MHz. Two regulators of 1.40 V
from the 1.8 V supply feed the oscillator (vosc) and the clock path (vclk). The analog part,
pinclock_analog, is a transistor netlist; the oscillator core is drawn (layout/osc_core.tcl) and
every bench that holds it simulates its extraction; the other cells are schematics with junction
areas and estimated wire loads. The logic, pinclock_logic, is synthesisable SystemVerilog, placed
and routed on sky130hd by the kit's OpenROAD flow.

Every figure names the run that made it. "The CI run" is the one named above the tables below
(`signoff run` on signoff/pinclock.toml and signoff/osc_core.toml through `.ci/run`); the README's
Results gives its verdict. What a figure is: "transistors" for a bench that simulates the cells'
netlists, "model from transistor blocks" for the real-number model of the loop built from the
blocks measured at that corner (random and supply jitter too: estimates), "noise budget" for the
oscillator's phase-noise estimate, "extracted core" where the drawn core's extraction ran. Rows not
met are on the pending list (signoff/pending), each with its reason.

## Pins of pinclock_analog

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.8 V ± 5% | the only supply; both regulators run from it |
| ref | in | 100 MHz, 0/vdd | reference, AC-coupled inside |
| clk_out | out | 0/vclk (1.40 V), 3.2 GHz | the ADC's sampling clock, into 200 fF; the ADC's clock input takes a 0/vclk swing |
| en_osc, en_clk | in | 0/vdd | enable of the oscillator's and the clock path's regulators; en_osc = 0 also holds vtune at vss |
| pgood_osc, pgood_clk | out | 0/1.40 V | regulator output above 95% of 1.40 V; pgood_osc also starts the filter's hold buffer |
| b0–b3 | in | 0/vdd | band code, b0 least significant; up = frequency up; levelled to vosc inside the oscillator core |
| f0–f3 | in | 0/vdd | finger code, 15 = full gain; 0 stops the oscillator; levelled to vosc inside the oscillator core |
| hold | in | 0/vdd | ties the filter to vmid (vdd/2) once pgood_osc is high, and holds the detector cleared, during calibration |
| amp_ok | out | 0/vdd | oscillator amplitude above its threshold, sampled at each reference edge |
| vt_lo, vt_hi | out | 0/vdd | vtune below vdd/6, above 5 vdd/6, sampled at each reference edge |
| wide_out | out | 0/vdd | up or dn lasted more than about 1 ns in the last cycle |
| div8_out | out | 0/vdd | the tank divided by 8 (400 MHz), for the band-search counter |
| ref_dig | out | 0/vdd | the reference on vdd, always on: the logic's clock |

## Pins of pinclock_logic

| Pin | Direction | Connects to | Function |
|---|---|---|---|
| clk | in | ref_dig | 100 MHz, always on |
| rst_n | in | power-on reset | asynchronous assert, synchronous release; reset gives idle at once |
| div8 | in | div8_out | the ÷8 tap, 400 MHz, counted for the band search |
| pgood_osc, pgood_clk, amp_ok, vt_lo, vt_hi | in | the same pins | each through two flops |
| wide | in | wide_out | taken on clk's falling edge, then its rising edge |
| sclk, csn, sdi | in | serial master | SPI mode 0, sclk ≤ 10 MHz, sampled by clk |
| sdo | out | serial master | read data, 0 otherwise |
| en_osc, en_clk | out | the same pins | regulators on |
| band[3:0], fing[3:0] | out | b3–b0, f3–f0 | band and finger code |
| hold | out | hold | 1 during calibration and in idle |
| lock | out | the ADC | 1 while the loop is locked |

## Registers

Serial, SPI mode 0: a frame is 16 bits, most significant first, while csn is low: bit 15 R/W
(1 = read), bits 14–8 the address, bits 7–0 the data. A write takes effect at the 16th rising
edge; a shorter frame does nothing. The logic's notes, section Registers, give the timing.

| Addr | Name | Bits | Reset | Notes |
|---|---|---|---|---|
| 0x00 | ID | 0x32 | 0x32 | read only |
| 0x01 | CTRL | 0 start, 1 pll_en, 2 manual, 3 auto_recal, 4 amp_track | 0x00 | start (with pll_en) runs the sequence and reads 0; pll_en = 0 stops everything (idle) |
| 0x02 | BAND | 3-0 | 8 | written: manual band; read: the band at the pins (the chosen band) |
| 0x03 | FING | 3-0 | 15 | written: manual finger code; read: the code at the pins |
| 0x04 | STATUS | 0 lock, 1 lol, 2 fail_amp, 3 fail_band, 4 fail_lock, 5 fail_bias, 6 no_margin, 7 amp_low | 0x00 | lol and amp_low: write 1 to clear; a start clears all but lock |
| 0x05 | CALCFG | 1-0 settle, 3-2 band window, 5-4 lock window | 0x00 | each step doubles: settle 200 ns << k, band window 64 cycles << k (target 256 << k), lock window 256 cycles << k (target 1024 << k) |
| 0x06 | STATUS2 | 0 busy, 1 busy_write, 2 no_clk, 3 cal_done, 7-4 step | 0x00 | STATUS's flags past 8 bits; busy_write: write 1 to clear |

## Figures at every corner

The corners: tt (27 C, 1.80 V), ss_hot (125 C, 1.71 V), ss_cold (-40 C, 1.71 V), ff_cold (-40 C,
1.89 V), each with its resistor and capacitor corner and the coil's Q at that temperature (the
specification, section Corners). The oscillator's drift rows set their own temperatures.

The row loop_bandwidth is the unity-gain frequency of the open-loop gain Icp·Z(s)·Kvco/(N·s), and
the closed-loop -3 dB frequency from the same gain is 4.159 (tt), 4.287 (ss_hot), 2.536 (ss_cold)
and 3.352 MHz (ff_cold) (closed_loop_3db_mhz of the model bench in the CI run of commit 037fd63,
whose model bench gave the loop_bandwidth figures below).

<!-- tables written by doc/datasheet.py: do not edit by hand -->
Figures of the CI run of commit 7350879; a dash: the row is not judged at that corner; "no value": the run gave none.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Netlist |
|---|---|---|---|---|---|---|
| tuning_low | ≤ 3.12 GHz | 2.9285 | 2.8431 | 2.9957 | 2.9863 | transistors, extracted core |
| tuning_high | ≥ 3.28 GHz | 3.4548 | 3.4019 | 3.6577 | 3.4629 | transistors, extracted core |
| band_overlap | ≥ 10 MHz | 135.89 | 130.75 | 161.81 | 132.08 | transistors, extracted core |
| tuning_slope | ≥ 25 MHz/V | 90.79 | 110.81 | 47.58 | 67.2 | transistors, extracted core |
| loop_bandwidth | 1.3 to 2.7 MHz | 2.3945 | 2.404 | 1.595 | 2.0641 | model from transistor blocks, extracted core |
| phase_margin | ≥ 55 deg | 59.203 | 56.056 | 63.674 | 61.078 | model from transistor blocks, extracted core |
| lock_time | ≤ 20 us | 16.28 | 14.93 | 17.53 | 19.09 | model from transistor blocks, extracted core |
| random_jitter | ≤ 1.5 ps | 0.5298 | 0.5744 | 0.7073 | 0.5482 | model from transistor blocks, extracted core |
| random_jitter_stretch (stretch) | ≤ 1.2 ps | 0.5298 | 0.5744 | 0.7073 | 0.5482 | model from transistor blocks, extracted core |
| supply_jitter | ≤ 3 ps | 1.686 | 2.109 | 3.054 | 2.242 | model from transistor blocks, extracted core |
| codes_match | ≥ 1 | 1 | 1 | 1 | 1 | model from transistor blocks, extracted core |
| band_code (stretch) | printed | 9 | 12 | 3 | 7 | model from transistor blocks, extracted core |
| finger_code (stretch) | printed | 8 | 11 | 7 | 6 | model from transistor blocks, extracted core |
| phase_noise_1mhz | ≤ -110 dBc/Hz | -105.23 | -108.29 | -105.93 | -104.04 | noise budget (estimate), extracted core |
| shift_tracking | ≤ 25 % | 0.2 | 0.2 | 0.6 | 0.2 | noise budget (estimate), extracted core |
| trim_noise_gain (stretch) | ≥ 3 dB | -3.48 | -2.27 | -2.18 | -2.96 | noise budget (estimate), extracted core |
| reference_spur | ≤ -42 dBc | -55.83 | -54.49 | -52.32 | -56.11 | transistors, extracted core |
| lock_typical | ≥ 1 | 1 | — | — | — | transistors, extracted core |
| lock_hold | ≥ 1 | 1 | 1 | 1 | 1 | transistors, extracted core |
| model_peak_error | ≤ 20 % | 6.3 | 10 | 8.9 | 5.4 | model against the transistor deck, extracted core |
| model_settling | ≤ 20 % | 27.3 | 11.1 | 33.3 | 37.5 | model against the transistor deck, extracted core |
| power | ≤ 36 mW | 31.878 | — | — | — | transistors, extracted core |
| logic_bench | ≤ 0 | 23 | — | — | — | RTL |
| flow_setup_slack | ≥ 0 ns | 0.05 | — | — | — | routed layout |
| flow_hold_slack | ≥ 0 ns | 0.065 | — | — | — | routed layout |
| flow_drc | ≤ 0 | 0 | — | — | — | routed layout |
| flow_lvs | ≤ 0 | 0 | — | — | — | routed layout |
| flow_antenna | ≤ 0 | 0 | — | — | — | routed layout |
| osc_core_area (stretch) | printed | 67739 (the bounding box of osc_core) |  |  |  | drawn layout |
| model_codes_agree | ≥ 1 | 1 | 0 | 1 | 1 | model against the transistor deck, extracted core |
| clk_out_swing | ≥ 0.9 | 1.123 | 1.095 | 1.091 | 1.131 | model from transistor blocks, extracted core |
| clk_out_duty | 45 to 55 % | 53.08 | 52.51 | 50.86 | 51.49 | model from transistor blocks, extracted core |
| case1_drift_hot_from_cold | 0.4 to 1.4 V | 0.2679 | 0.3798 | — | 0.2337 | transistors, extracted core |
| case1_drift_cold_from_hot | 0.4 to 1.4 V | 1.4734 | 1.4986 | — | 1.1776 | transistors, extracted core |
| f9_wide_margin | ≥ 200 ps | 1306.1 | 1206.1 | 988.31 | 1395.8 | transistors (unit bench) |
| pfd_dead_zone | ≥ 0.8 | 1.0471 | 1.0382 | 1.0414 | 1.0608 | transistors (unit bench) |
| pfd_gain_near_zero | ≤ 1.25 | 1.0483 | 1.0408 | 1.0447 | 1.063 | transistors (unit bench) |
| pfd_reset_pulse_min | ≥ 250 ps | 454.03 | 544.44 | 588.32 | 380.98 | transistors (unit bench) |
| pfd_reset_pulse_max | ≤ 700 ps | 479.54 | 572.23 | 621.42 | 405.11 | transistors (unit bench) |
| pfd_reset_whole | ≥ 95 % | 100.84 | 100.73 | 101.95 | 101.02 | transistors (unit bench) |
| case2_ref_dig_duty | 45 to 55 % | 50.045 | 50.101 | 49.964 | 50.035 | transistors (unit bench) |
| case3_comparator_ripple | ≤ 1600 uV | 5.573 | 6.7406 | 0.76949 | 5.349 | transistors (unit bench) |
| osc_vdd_sensitivity | ≤ 0.5 MHz/V | 0.067887 | 0 | 0 | 0 | transistors (unit bench) |
| cml2cmos_out_duty_min | ≥ 45 % | 50.239 | 49.63 | 50.712 | 50.582 | transistors (unit bench) |
| cml2cmos_out_duty_max | ≤ 55 % | 50.789 | 50.253 | 51.848 | 51.156 | transistors (unit bench) |
| unit_clk_out_swing | ≥ 0.9 | 1.1221 | 1.0655 | 0.99165 | 1.1326 | transistors (unit bench) |
| unit_clk_out_duty_min | ≥ 45 % | 51.488 | 45.563 | 41.355 | 50.439 | transistors (unit bench) |
| unit_clk_out_duty_max | ≤ 55 % | 53.358 | 52.886 | 54.651 | 51.697 | transistors (unit bench) |
| idle_forward_bias | ≤ 0.3 V | 0.14918 | 0.13317 | 0.14625 | 0.15728 | transistors (unit bench) |
| ldo_start_us | ≤ 1.5 us | 0.77332 | 0.86768 | 1.2533 | 0.729 | transistors (unit bench) |
| reference_spur_mismatch | ≤ -42 dBc | -56.49 to -54.04 over 10 samples | | | | transistors, extracted core |

The codes that the calibration picks, in the same run:

| Corner | Oscillator bench: band, trimmed finger code | Model with the logic: band, finger code | Transistor deck's searches: band, finger code | Calibrated vtune on the deck (V) |
|---|---|---|---|---|
| tt | 9, 8 | 9, 8 | 9, 8 | 0.8993 |
| ss_hot | 12, 11 | 12, 11 | 12, 12 | 0.8920 |
| ss_cold | 4, 7 | 3, 7 | 3, 7 | 0.8301 |
| ff_cold | 7, 6 | 7, 6 | 7, 6 | 0.8919 |

Figures that the benches print beside the rows, in the same run:

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| oscillator gain at the locked point, oscillator bench, in the design's direction (MHz/V) | 220.8 | 226.9 | 253.9 | 202.4 |
| oscillator gain at the calibrated point, deck (MHz/V) | -218.60 | -225.82 | -213.66 | -189.61 |
| ldo_osc across its pass device at vdd 1.695 V (V) | 0.2986 | 0.3004 | 0.2998 | 0.3028 |
| ldo_clk across its pass device at vdd 1.695 V (V) | 0.3023 | 0.3055 | 0.3029 | 0.3058 |
| detector and pump: charge a second of error in lock (uA) | 1327.8 | 1124.3 | 925.19 | 1456.5 |
| detector and pump: static phase offset in lock (ps) | 69.798 | 92.743 | 137.09 | 73.409 |
| power from vdd, locked, 200 fF on clk_out (mW) | 31.878 | 30.223 | 23.914 | 34.825 |
| peak phase error after a 0.5 ns reference step, deck (ps) | 589.6 | 601.4 | 599.6 | 608.3 |
| settling within 20% of the step, deck (ns) | 110.0 | 90.0 | 120.0 | 160.0 |
| clk_out's swing in the supply bench's path deck (V) | 1.572 | 1.527 | 1.523 | 1.581 |
| oscillator gain at the spur bench's locked point (MHz/V) | -217.46 | -225.92 | -253.65 | -195.29 |
| static phase offset in the spur bench's lock (ps) | 131.73 | 164.89 | 184.01 | 132.74 |
| vtune's ripple over a reference period, drift removed (mV pp) | 6.2546 | 6.5851 | 7.5872 | 7.4482 |
<!-- end of the tables written by doc/datasheet.py -->

## Area

| Part | Size | Run |
|---|---|---|
| osc_core, drawn | 212.56 × 318.68 µm, 67739 µm² (bounding box) | the CI run (row osc_core_area); the sides from the CI run of commit 037fd63 (the bounding box of its build/layout/osc_core.gds, read with KLayout) |
| pinclock_logic, routed on sky130hd | 285.77 × 285.77 µm die, 28238 µm² of cells | the CI run, flow bench (die_width_um, die_height_um, cell_area_um2) |
| the other cells | not drawn | |

## Plots

- doc/plots/tuning_tt.png: the 16 bands against vtune at the trimmed finger code, tt (extracted core).
- doc/plots/lock_tt.png: the lock transient at tt on transistors, vtune and the phase error edge by edge.
- doc/plots/pll_noise_tt.png: the PLL output's phase noise by source at tt, shaped by the model's loop (an estimate).
- doc/plots/noise_tt.png: the free-running oscillator's phase noise by source at tt (the noise budget, an estimate).
- doc/plots/osc_core_layout.png: the drawn oscillator core.

Each names in its title the run that made it.
