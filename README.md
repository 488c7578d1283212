# pinclock

pinclock is a 3.2 GHz integer-N charge-pump PLL with an LC oscillator: the sampling clock of a
3.2 GS/s time-interleaved ADC on SKY130 (sky130A). It locks to a 100 MHz reference with N = 32 and
a 2 MHz loop bandwidth, and runs its oscillator and its clock path from regulators of their own,
because the ADC shares its 1.8 V supply with a large digital back end. "pinclock: specification"
is the specification and its rows; "pinclock: architecture" is the plan.

Every analog block is a hand-written transistor netlist, and the whole loop on transistors locks
at every corner from codes that its own calibration finds on the deck. The logic (sequencer, band
search, gain trim, lock detector, amplitude watch, serial registers) is synthesisable
SystemVerilog in `rtl/`, placed and routed on sky130hd by the kit's OpenROAD flow (`flow/`); the
real-number model of the loop in `model/` is built from the blocks measured at each corner, and
carries the random and supply jitter to clk_out; the C bring-up in `sw/` runs against it in
Verilator. The oscillator core is drawn (`layout/osc_core.tcl`, a Magic script with the kit's
device generators), DRC clean and matched, and every bench of the whole PLL simulates its
extraction; the other cells are schematics with junction areas and estimated wire loads. The noise
budget in `budget/` estimates the oscillator's phase noise from its impulse sensitivity and its
devices' spectra. Every row, cell and fault of the specification is built; what misses stands in
`signoff/pending` with its best figure and its reason.

"pinclock: datasheet" gives the pins, the registers, every row's figure at
every corner with the run that made it, the codes the calibration picks, the area and the plots.

## Results

Figures from the CI run of commit 7350879 on 2026-12-24 (`.ci/run` on a clean clone with an empty
HOME, which runs `make test`: the drawn core built and extracted, the noise budget's unit tests,
then `signoff run` on signoff/osc_core.toml and signoff/pinclock.toml), called "the CI run" below.
Its verdict: SIGNOFF PASS on signoff/osc_core.toml and SIGNOFF OPEN on signoff/pinclock.toml, every
failure on the pending list. The datasheet, section Figures at every corner, gives every row at
every corner from that run's values (written by doc/datasheet.py), with the codes the calibration
picks and the figures the benches print beside the rows; the specification's limits are in
`signoff/pinclock.limits.toml` and `signoff/osc_core.limits.toml`.

Every bench that holds the oscillator core simulates its extraction (tuning, model, loop, noise, pushing,
spur, drift, idle and the core's own benches). The other cells are schematics with junction areas and
estimated wire loads; signoff's table says "on the schematic" for those runs because of them.

Met at every corner where the row is judged: the four tuning rows; loop_bandwidth, the unity-gain
frequency of the open-loop gain (1.60-2.40 MHz; the closed-loop -3 dB frequency from the same gain
is 2.54-4.29 MHz in the model bench of the CI run of commit 037fd63),
phase_margin (56.1-63.7°), lock_time (14.9-19.1 µs); random_jitter (0.53-0.71 ps, an estimate,
its stretch row too); codes_match; shift_tracking (0.2-0.6%, an estimate); reference_spur (-52.3 to
-56.1 dBc) and reference_spur_mismatch (-54.0 to -56.5 dBc over ten samples at tt); lock_typical and
lock_hold; model_peak_error (5.4-10.0%); power (31.88 mW at tt); the flow's rows (setup slack
0.050 ns, hold slack 0.065 ns, DRC, LVS and antennas 0); the project's rows for the detector (F7,
F9), the reference receiver, the comparator's kickback, the regulator's start, clk_out's swing and
duty in the model's path deck, the oscillator's sensitivity to vdd with the bits levelled to vosc
(0-0.07 MHz/V against 0.5) and the largest forward bias of a junction in idle (0.13-0.16 V against
0.3). The drawn core passes DRC in KLayout's and Magic's decks and matches its schematic in LVS,
and its own row core_coverage is met.

Missed, each in `signoff/pending` with its best figure, reason and attempts: supply_jitter at
ss_cold (3.054 ps pp against 3, an estimate; 1.69-2.24 elsewhere), through the regulator's
rejection and the oscillator's pushing (-263 to -628 MHz/V); phase_noise_1mhz (-104.0 to -108.3
dBc/Hz against -110, an estimate), led by the core's own flicker up-converted through the
describing function's shift, then the supply; model_settling at tt, ss_cold and ff_cold (27.3-37.5%
against 20); logic_bench (23 failures from 11 of 313 cases); the project's model_codes_agree at
ss_hot, the drift rows case1_drift_* at tt, ss_hot and ff_cold, and clk_out's duty through
clk_driver at ss_cold with vclk 1.36 V and a ±5% input (unit_clk_out_duty_min, 41.4%); the
stretch row trim_noise_gain.

All four planted faults were caught in the CI run: bank_unit_open (one MIM unit of the core's band
bit 3 drawn without its top-plate tab) by LVS in the core's configuration; pump_reference_half
(the pump's reference resistors at half length) moves loop_bandwidth to 2.58-4.27 MHz, out of its 1.3-2.7 at three corners;
cp_dummy_wrong_node (the pump's dummy buffer's PMOS input device with its drain on the pump's
output) raises reference_spur to -41.37 dBc at tt and -37.41 dBc at ff_cold; logic_window_short
(every count window one cycle short) fails the stand-in's case cold_tt (make logic-standin, which
passes without it on its listed misses, tests/cases/logic_standin_misses.txt).

The loop at tt in the CI run: band 9, finger code 8, calibrated vtune 0.899 V, peak phase error
590 ps after the 0.5 ns step, within 20% of the step after 110 ns (the model: 80 ns). Both
regulators keep ≥ 0.298 V across their pass devices at vdd = 1.695 V at every corner (design
review R7, which asks 0.25 V).

CPU (design review R12): the CI run took 460.7 CPU-minutes (user 455.1, system 5.6) and 4984 s of
wall time on 8 cores (the sign-off rows 3263 s, the faults 1589 s), against the architecture's 150
CPU-minutes, which would let a 2-core machine finish in 120 minutes; on two cores this run would
need at least 230 minutes (an estimate: its CPU over two, not run there). A corner of the loop
bench takes 25-29 CPU-minutes, the model bench 12.6-13.7, the tuning bench 10.8-11.8, the noise
bench 7.1-8.2, the spur bench 4.5-5.5 a corner or sample (fourteen runs); each over its allocation
stands in the pending list (r12_cpu_*), as does the whole run.

The benches now share the runs that they repeated (benches/pllbench/store.py): the oscillator
bench's calibration, the regulators', detector's and vtune's runs and the oscillator's noise for
the jitter are made once a sign-off run, each kept by what it depends on, and the printed figures
at tt are the same. In the CI run of commit e8393f0, on a slower machine of 8 cores, the loop bench
took 43.3-53.1 CPU-minutes a corner, the model bench 22.8-24.8, the tuning bench 19.1-21.1, the noise
bench 6.8-7.2 and the spur bench 3.3-3.7 a corner and 8.0-9.7 a mismatch sample; the whole run took
677.4 CPU-minutes (user 670.4, system 7.0) and 6341 s of wall time (the sign-off rows 5237 s, the
faults 912 s against 2786 s in the run of commit 037fd63 on a machine as slow), exit 0: SIGNOFF PASS
osc_core, SIGNOFF OPEN pinclock (38 of 46 rows, the misses listed), faults 3 of 3.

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
- `doc/plots/pll_noise_tt.png`: the PLL output's phase noise by source at tt, shaped by the model's loop (an estimate).
- `doc/plots/noise_tt.png`: the oscillator's phase noise by source at tt, an estimate of the noise budget.
- `doc/plots/osc_core_layout.png`: the drawn oscillator core.

The first two come from `doc/plots/plot.py` on the run folder of their bench (the Makefile's `make
lock` and `make tuning` draw them), the third from `doc/plots/pll_noise.py` on the model bench's run
folder, the fourth from `budget/plot.py` on the noise bench's, the fifth from `doc/plots/layout.py`
on build/layout/osc_core.gds; each names in its title the run that made it. The datasheet's tables
come from `doc/datasheet.py` on the sign-off run's values.

## Where things are

| Path | What |
|---|---|
| `blocks/` | one leaf cell a file (SPICE subcircuits on sky130_fd_pr), and `pinclock_analog.spice`, the level above |
| `views/behavioural/` | a stand-in of each cell with the same ports (B sources, XSPICE with every delay given) |
| `benches/pll.py`, `benches/pllbench/` | the command benches that the rows name: the script and its modes, one module a mode |
| `build/runs/` | made by the benches, not committed: the runs they share, kept by what each depends on (`benches/pllbench/store.py`) |
| `benches/osc.sp`, `benches/loop.sp`, `benches/ldo_headroom.sp` | the decks those benches drive |
| `benches/unit/` | each cell's own unit benches (plain ngspice decks) |
| `benches/core.sp` | the drawn core alone on the coil (bench core of signoff/osc_core.toml) |
| `layout/` | the oscillator core's layout script (Magic) and the merge of its extraction's parallel devices |
| `budget/`, `budget/tests/` | the noise budget (ISF, spectra, phase noise, jitter integral, plot) and its unit tests |
| `design/loop_filter.py` | the loop filter and pump current from the measured oscillator gain |
| `design/swaps.py` | the swap sequence, stand-ins to transistors one cell at a time ("pinclock: the swap sequence") |
| `rtl/`, `rtl/tb/` | the logic (SystemVerilog) and its reset test and logic bench |
| `flow/` | the logic's flow: the kit's OpenROAD flow, then timing, antennas, LVS and DRC of the routed block |
| `model/` | the real-number model of the loop, its checks and its decks |
| `sw/` | the register map and the C bring-up, with its Verilator harness |
| `tests/cases/`, `tests/faults/` | self-written cases and tables (with their generators), and the planted faults |
| `signoff/` | the sign-off configurations, the locked limits, the pending list |
| `doc/` | datasheet, interfaces, review table, failures, each block's notes, plots |
| `doc/crossings/` | a designer's configuration of the cells' unit benches at crossings of the ranges, run outside CI (`make crossings`) |
| `doc/pushing/` | a designer's configuration of the pushing bench with the finger switches as current sources on an ideal bias, run outside CI (`signoff sim doc/pushing/tail.toml pushing_tail --corner C`) |
