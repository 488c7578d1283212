# Oscillator notes: osc_core and peak_det

Cells `blocks/osc_core.spice` and `blocks/peak_det.spice`; command benches `tuning` and `drift`
(`benches/pll.py`, modules `benches/pllbench/oscillator.py` and `benches/pllbench/drift.py`, deck `benches/osc.sp`);
unit benches `benches/unit/osc_core_gain.sp`, `osc_core_gate.sp`, `osc_core_vtune.sp`, `peak_det_trim.sp`,
`peak_det_settle.sp`. Every figure below names its run. "Tuning run" is `signoff sim signoff/pinclock.toml tuning
--corner tt,ss_hot,ss_cold,ff_cold -j 1` and "drift run" the same for `drift` (drift at tt and ss_hot from the
run with `-j 2`), all at commit d7efb74 (tag osc-ready); "unit run NAME" is `signoff sim signoff/pinclock.toml
unit_NAME --corner CORNER`, same commit, on the schematics (the core is now drawn: section Layout). The unit benches put the core on the coil
with an ideal vosc of 1.40 V, 40 fF a tank node for tank_buf (or the real tank_buf) and the real peak_det; the
command benches run it on its regulator (ldo_osc) with tank_buf and the comparator, as the loop does.

The machine was shared with four other designers' runs while these ran (load average 2-6 on 8 cores), so the
CPU times below are from a busy machine, not a quiet one.

## osc_core

Ports (unchanged): `tp tn vosc vss vtune b0 b1 b2 b3 f0 f1 f2 f3`.

Topology:
- Complementary cross-coupled pair without tail, four binary fingers (m = 1, 2, 4, 8). Unit: NMOS pair
  nfet_01v8_lvt 14/0.15 (2 fingers of 7 um), PMOS pair pfet_01v8_lvt 21/0.35 (4 fingers of 5.25 um); NMOS source
  switch nfet_01v8 10/0.15 gated by f at vosc (two minimum inverters on vosc); PMOS source switch pfet_01v8_lvt
  36/0.35 driven by the first of them. These are the sizes re-centred for the drawn core (section Layout,
  "Re-centring"), with the NMOS switch widened from 8 um when its gate moved from vdd to vosc (section The bits'
  levels); the first cut's were NMOS 36/0.15, PMOS 14/0.35, switches 10 and 24 um, and the tables of this section
  up to Crossings are from those schematics.
- Band bank: 4 binary bits of a 68 fF MIM unit a side (5.7 x 5.7 um), differential nfet_01v8 20/0.15 switch per
  unit (30/0.15 before the re-centring), gated by the inverted bit and its drain and source biased by the bit
  through 46 kohm, both at vosc level from two minimum inverters on vosc (b = 0: gate at vosc, switch side at 0,
  unit in; b = 1: gate at 0, switch side at vosc, unit out). Band code up = frequency up.
- Varactor (F4, R5): inversion-mode pfet_01v8, L = 0.15, diffusions on vtune, well on vosc, gates AC-coupled, in
  two parts a side:
  - part A, 520 um, Cc = 2.40 pF (34.5 um MIM), Rg = 1.22 kohm to the bias node va;
  - part B, 440 um, Cc = 1.50 pF (27.2 um MIM), Rg = 1.41 kohm to the bias node vd.
  Large-signal capacitance of pfet_01v8 L = 0.15 with a 0.5 V gate swing (describing function of the
  small-signal C-V, which matched a direct 0.5 V drive within 0.002 fF/um): 0.54 to 1.35 fF per um of width, so
  part A spans 0.28-0.70 pF and part B 0.24-0.59 pF; through its Cc each part keeps 80-90% of the tank's swing on
  its gate.
- Varactor bias, inside the cell, from vosc: vd = vosc - Vsg of a pfet_01v8 diode (40/0.15, the varactor's own
  device, into 5.94 kohm: about 0.1 mA), which follows |Vtp| with process and temperature (vd 0.43 V at ss_cold,
  0.61 at tt, 0.73 at ss_hot: unit run osc_core_gate); va = vd - Vgs of an NMOS follower (nfet_01v8 100/0.15 into
  0.26 kohm): 0 V when cold (follower off), 0.03 V at tt, 0.09 V at ss_hot. Part B's C-V step stays near vtune
  1.3-1.4 V at every corner; part A's sits at its lowest place when cold and follows |Vtp| in the warm half.
- Tank DC path: 46 kohm from tp to vosc and from tn to vss. No fixed MIM.
- Every MOS device carries its junction areas and perimeters (F6; the rule is in the cell's header); the first
  cut's wire loads (20 fF a tank node, 10 fF on vtune) went when the core was drawn.

Instance count: 94 (66 MOS: 40 in the fingers with their inverters, 4 varactor parts, 4 bank switches and their 16
inverters, 2 bias; 12 MIM; 16 res_high_po). The three wire-load capacitors of the first cut are gone: the drawn core's extraction carries the
wiring (section Layout). Part A's coupling MIM is two units of 24.4 um (m = 2, 2 x 1191 um2 against 1190 for
one of 34.5 um): the kit's MIM generator draws at most 30 um a side.

### Excess gain (code 15, vtune 0.9 V, small signal at the start-up resonance; unit run osc_core_gain)

| corner | min over bands (band 0) | band 8 | band 15 | current at rest, code 15 |
|---|---|---|---|---|
| tt | 5.34 | 6.01 | 6.76 | 4.64 mA |
| ss_hot | 3.52 | 4.08 | 4.77 | 4.72 mA |
| ss_cold | 3.12 | 3.59 | 4.14 | 1.68 mA |
| ff_cold | 8.12 | 8.88 | 9.65 | 5.39 mA |

Band 0 is the worst because the coil's parallel loss grows as the frequency falls (4.10 mS at ss_cold band 0
against 3.09 mS at band 15). Wider fingers do not help there: they add capacitance in proportion to gm, and band 0
moves lower.

### Tuning (tuning run: static points, each from rest)

Every band at the trimmed code, vtune 0.4 to 1.4 V in steps of 0.1 V, each point a run from the operating point
with a kick (F14). Band search at code 15, trim, band search again at the trimmed code on the same points.

| corner | first search band | trimmed code | band | f_min GHz | f_max GHz | overlap MHz | kvco_min MHz/V | kvco_max | max/min, worst band | f(vmid) GHz | vtune at 3.2 GHz | Kvco there | Kvco at vmid | band step | half step / Kvco(vmid) | margin code 15 | CPU min |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 12 | 8 | 7 | 2.9440 | 3.5270 | 152.2 | 96.5 | 302.7 | 2.31 | 3.1996 | 0.898 | 239 | 244 | 25.1 MHz | 0.052 V | 103 mV | 6.05 |
| ss_hot | 12 | 12 | 11 | 2.8415 | 3.4387 | 137.6 | 117.7 | 273.0 | 1.70 | 3.2037 | 0.915 | 244 | 244 | 29.9 MHz | 0.061 V | 51 mV | 5.67 |
| ss_cold | 8 | 7 | 2 | 2.9987 | 3.7361 | 180.7 | 46.4 | 453.7 | 6.99 | 3.1894 | 0.857 | 249 | 272 | 28.5 MHz | 0.052 V | 141 mV | 6.78 |
| ff_cold | 12 | 6 | 4 | 3.0095 | 3.5527 | 154.2 | 65.9 | 318.1 | 3.76 | 3.1959 | 0.881 | 215 | 226 | 21.7 MHz | 0.048 V | 136 mV | 7.19 |

Rows tuning_low, tuning_high, band_overlap and tuning_slope are met at every corner; fail_amp = 0 and
no_margin = 0 at every corner; the regulators keep 0.301-0.304 V (vosc) and 0.303-0.306 V (vclk) across their
pass devices at vdd = 1.695 V (R7). The curves at tt are in `doc/plots/tuning_tt.png` (drawn by
`doc/plots/plot.py` from the tuning run's tt folder).

Kvco against vtune at the calibrated band (slope between adjacent static points, MHz/V, design's direction;
the points 0.4-0.5, 0.5-0.6, ..., 1.3-1.4 V; tuning run):

| corner, band | 0.45 | 0.55 | 0.65 | 0.75 | 0.85 | 0.95 | 1.05 | 1.15 | 1.25 | 1.35 |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, 7 | 110 | 147 | 186 | 216 | 239 | 249 | 246 | 227 | 202 | 176 |
| ss_hot, 11 | 146 | 177 | 208 | 231 | 244 | 244 | 234 | 214 | 191 | 165 |
| ss_cold, 2 | 48 | 85 | 143 | 204 | 249 | 295 | 322 | 311 | 274 | 218 |
| ff_cold, 4 | 70 | 108 | 151 | 187 | 215 | 237 | 250 | 243 | 215 | 185 |

For the loop: at the locked point (vtune 0.86-0.92 V) |Kvco| is 215-249 MHz/V over the four corners, within
+-7% of 232 MHz/V, so the loop-gain spread the architecture allows Kvco (+-20%) holds with room. F3: half a band
step over the gain at vmid is 0.048-0.061 V (at most 0.1 V). Band steps at vmid rise from 20 MHz (band 0,
ff_cold) to 40 MHz (band 15, ss_cold) as f^3.

The trim moves the frequency far: the first search (code 15) and the search at the trimmed code are 1 to 6 bands
apart (tt 12 to 7, ss_cold 8 to 2), about 25 MHz a code step. The fingers' capacitance grows with the swing (the
cross-coupled devices spend more of the cycle in triode at large swing): 0.9 fF a side per mV of differential
amplitude at tt (designer's branch-current runs, below). The second search at the trimmed code puts vtune back
near vmid; a second trim at the new band (the architecture's "trim again if the band moved") can move the code
by a step or two and the frequency by as many band steps. The benches stop after the second search.

### Flat gain (F4): what was reached and why not further

The spread of the gain over 0.4-1.4 V (largest over smallest slope, worst band) is 2.31 at tt and 1.70 at ss_hot,
against 7-8 for the first cut; at the -40 C corners it is 6.99 (ss_cold) and 3.76 (ff_cold), set by the lowest
segment, 0.4-0.5 V. The review asks for well under 2:1 at every corner: not met (pending). The cause is the
oxide, not the split: inversion of a pfet_01v8 channel at vtune 0.4 V needs the gate 1.1-1.15 V below it at
-40 C (|Vtp| with 1.0 V of body bias, as the well sits on vosc), that is a gate trough near -0.7 V; a part biased
there would see 2.1 V across its 1.8 V oxide when vtune is 1.4 V. With every gate at or above vss (1.9 V across
the oxide at most), the low end at -40 C rests on the tail of part A. Measured on the designer's large-signal C-V
of one device at each corner (describing function): with the gate at 0 V and 0.5 V of swing, the slope at
0.4-0.5 V is a fifth of the peak at ss at -40 C and half of it at tt at 27 C; a pfet_01v8_lvt part (L = 0.35) is
no better at ss_cold (2.5:1 for the part alone) and is not the device the specification names.

### Gate network (F12)

Unit run osc_core_gate: small signal at the operating point (band 8, code 9, vtune 0.9 V, tank at rest); H(f) =
1 - v(gate)/v(vtune) for each part, the share of a vtune change that reaches the varactor.

| corner | A: HF level / centre / gain, phase at 2 MHz | B: HF level / centre / gain, phase at 2 MHz |
|---|---|---|
| tt | 0.881 / 34.1 MHz / 0.9996, -0.44 deg | 0.964 / 32.0 MHz / 0.9999, -0.14 deg |
| ss_hot | 0.876 / 27.9 MHz / 0.9993, -0.56 deg | 0.961 / 24.9 MHz / 0.9997, -0.20 deg |
| ss_cold | 0.931 / 27.1 MHz / 0.9996, -0.31 deg | 0.970 / 27.3 MHz / 0.9998, -0.14 deg |
| ff_cold | 0.896 / 41.8 MHz / 0.9998, -0.31 deg | 0.963 / 42.3 MHz / 0.9999, -0.11 deg |

The centre (H halfway, geometric, between 1 and its high-frequency level) lies just above the pole; every pole
is above 24 MHz, ten times the 2 MHz crossover (first cut: 2.0-2.5 MHz). Each part is one pole-zero pair,
Kvco(s) = Kvco(0) (1 + s Rt Cc)/(1 + s Rt (Cc + Cv)), with Rt = Rg plus twice the bias node's resistance (va:
0.26 kohm, or the follower's 1/gm in parallel; vd: about 0.3 kohm): A: Rt about 1.7 kohm, Cc 2.40 pF; B: Rt
about 2.0 kohm, Cc 1.50 pF; Cv per part as above (its mean over the cycle when running). The running
oscillator agrees: unit run osc_core_vtune's gain 0.5-3 ns after a 20 mV step is 0.91-0.98 of its settled value.
The gate resistors load the tank: excess gain at ss_hot band 0 is 3.52, against 3.83 with 20 kohm gate resistors
(designer's run of the same bench on a copy of the core).

### vtune's own capacitance (unit run osc_core_vtune; band 8, code 9, oscillator running)

| vtune V | 0.4 | 0.6 | 0.8 | 1.0 | 1.2 | 1.4 |
|---|---|---|---|---|---|---|
| tt, pF | 1.36 | 1.69 | 2.02 | 2.49 | 3.19 | 3.86 |
| ss_hot | 1.45 | 1.76 | 2.21 | 2.79 | 3.46 | 4.13 |
| ss_cold | 1.26 | 1.53 | 1.90 | 2.36 | 2.97 | 3.70 |
| ff_cold | 1.25 | 1.53 | 1.85 | 2.25 | 2.88 | 3.57 |

About twice the first cut's 1.0-1.5 pF: the varactor is 2 x 960 um of channel against 2 x 630 um, and its
channel now tracks the tank at lower vtune. The loop filter's C3 must be re-derived with it.

### Current from vosc against finger code (unit run peak_det_trim; band 8, vtune 0.9 V, ideal vosc)

| corner | trimmed code there | current at it | code 15 | code 15: vpk - vth |
|---|---|---|---|---|
| tt | 9 | 4.33 mA | 5.68 mA | +97 mV |
| ss_hot | 13 | 5.26 mA | 5.69 mA | +44 mV |
| ss_cold | 8 | 3.09 mA | 4.49 mA | +131 mV |
| ff_cold | 7 | 4.11 mA | 6.03 mA | +134 mV |

(The tuning run trims at the band the first search finds, on the regulator: codes 8, 12, 7, 6.) The
architecture's budget is 3.6 mA (6.5 mW); 4.33 mA at tt is 7.8 mW from 1.8 V (pending). The varactor bias adds
0.1 mA (vd) and up to 0.1 mA (follower, at tt 0.1 mA, at 125 C up to 0.6 mA).

### Start-up and the length of a static point (F14)

Designer's runs of the bench's circuit from rest (band 8, code 9, vtune 0.9 V, 60 ns, 5.5 ps): the tank reaches
full swing within 3 ns (tt) and 5 ns (ss_cold); then the frequency rises by 11 MHz (tt) and 23 MHz (ss_cold) as
the varactor gates' common mode (stepped by the tank's own common-mode shift at start-up) relaxes through the gate
network and the regulator recovers from its dip (6.5 mV at tt, 17 mV at ss_cold). Left at 20 ns: 0.4 MHz below
the 58 ns value at tt, 3.3 MHz at ss_cold; at 25 ns 0.05 and 1.2 MHz. The benches run 22 ns and count 8 periods
from 18.5 ns (`FREQ_LENGTH`, `COUNT_FROM`), so each static point is within about 0.5 MHz (tt) and 3 MHz
(ss_cold) of its settled value, the same at neighbouring points. A shorter run was not taken: at 12 ns the
error is 2.6 MHz (tt) and 11 MHz (ss_cold). Curve runs use 50 steps a cycle of the band's highest frequency.

The trim's runs (with the comparator) settle 100 ns from rest before 8 samples 10 ns apart: vpk settles by 25 ns
and the comparator's decision took until 40 ns at ss_hot code 15 (+42 mV); a decision within a few mV of the
offset takes up to six reference edges (the pump and comparator notes). The logic waits 200 ns; 100 ns keeps the
rule (each candidate from rest, 8 of 8 samples) at half the cost.

CPU a corner (busy machine): tuning 5.7-7.2 minutes against 2 (R12; pending). 185 runs: 176 static points of
22 ns (about 1.7 s each), 5 search runs, 4 trim runs and one margin run of 180 ns with the comparator (about 12 s
each), the headroom operating point. The budget of 2 minutes allows 0.7 s a point, about 9 ns of simulated time,
less than the measured settling.

### Drift after calibration (second review, case 1; drift run)

At the corner's process and supply: calibrated at -40 C (coil Q 11.5), the vtune that gives 3.2 GHz at 125 C
(Q 8.5) with those codes, and the reverse. The temperature changes inside one ngspice run (`option temp` after
`reset`); the bias node vd moves with it (vd printed at both ends: 0.475 and 0.800 V at tt).

| corner (process) | calibrated cold: band, code | drift to 125 C | vtune at 125 C | calibrated hot: band, code | drift to -40 C | vtune at -40 C | CPU min |
|---|---|---|---|---|---|---|---|
| tt | 4, 7 | -88.6 MHz | 0.460 V | 13, 12 | +115.9 MHz | 1.339 V | 2.73 |
| ss_hot | 3, 7 | -93.8 MHz | 0.544 V | 11, 12 | +128.8 MHz | 1.324 V | 3.13 |
| ss_cold | (the same case as ss_hot) | | | | | | |
| ff_cold | 4, 6 | -71.4 MHz | 0.461 V | 15, 12 | +90.2 MHz | 1.274 V | 2.33 |

ss_hot and ss_cold run the same case (same process, supply, R and C). The tt and ff_cold rows are from the runs
at commit d7efb74; the ss row is from `signoff sim signoff/pinclock.toml drift --corner ss_hot` on the merged
cells (an idle machine). Both rows are met at every corner, but at ss only by a tie: at -40 C, code 7, band 2
gives 3.1858 GHz and band 3 3.2141 GHz (14.2 and 14.1 MHz from 3.2 GHz; runs of the drift bench's own
oscillator deck in signoff's ngspice set-up). The run at commit d7efb74 picked band 2 and needed 0.346 V; with
band 2 the present cells need 0.335 V. Band 3 reaches 99 MHz below vmid at 125 C (3.1203 GHz at vmid, 3.2196 at
0.4 V) against 94 MHz of drift, so the case holds only when the calibration's error at -40 C is above about
-7 MHz; the logic decides on whole counts of 12.5 MHz and may pick either band (pending: case1_drift_band_tie). The first cut drifted -135 MHz
at fixed codes against 24-89 MHz of tuning each side.

Where the drift comes from (designer's runs: the fundamental current of each branch of the core, through zero-volt
sources, over the tank voltage gives each branch's capacitance at the running frequency; tt, band 8, code 9,
-40 C with Q 11.5 against 125 C with Q 8.5, a side): first cut: fingers' PMOS +119 fF, fingers' NMOS -28 fF,
varactor +106 fF, bank 0 (-108 MHz); this core: PMOS +114 fF, NMOS -31 fF, varactor part A +59 fF, part B
+10 fF, bank 0 (-87 MHz).
The PMOS fingers' gate capacitance grows as |Vtp| falls (more of each cycle inverted); the NMOS fingers' falls
because the swing falls hot (0.9 fF a side per mV of swing, measured by changing the coil's Q at 27 C). The
|Vtp|-tracking bias removed most of the varactor's own drift (part B); part A tracks only above about 27 C, where
its follower turns on, because a part biased at vss cannot be moved lower when cold (section Flat gain). The
remaining drift is the fingers'. Attempts (design failures 7, 11): a steeper bias for part A (less drift, weaker
low end hot: net +0.03 V), a 1.3 times larger varactor (+0.1 V, but excess gain 2.8 at ss_cold and the top band
at ss_hot below 3.28 GHz), PMOS source degeneration (worse). At ss the hot curve gives about 80 MHz between vmid
and 0.4 V against 94 MHz of drift.

### Pushing by path (design review of the drawn core, D1; pushing run)

The core has no tail source, so its swing follows vosc, and vosc reaches the tank through several devices. We
split vosc into one ideal source a path and step each by 10 mV with the others held. The bench does this on
the drawn core's extraction (parallel devices merged): it sorts every extracted device with a terminal on vosc
by its terminals and gives that terminal its path's source. The wiring capacitors to vosc stay on the core's
own source (path wire). It runs the core alone on the coil at the trimmed code and vtune = vmid, with no
regulator, peak detector or tank buffer, each point a run from rest counted over 32 periods.

The paths:
- pair: the PMOS pairs' bodies (the pairs' sources sit on sp0-sp3, behind the finger switches);
- switch: the finger switches' sources and bodies, through which vosc feeds the pairs and sets the swing;
- inverter: the switches' gate inverters (with the bits levelled also the second ones, fv, which gate the NMOS
  switches);
- bias: the varactor's bias devices on vosc, the diode xpb (vd) and the follower xnf (va);
- well: the varactor's bodies;
- band: the band switches' gates (with the bits levelled the band bits' inverters, which put vosc on the gates
  of the units in and on the drains and sources of the units out);
- tank: the tank's DC resistor from tp to vosc.

`signoff sim signoff/pinclock.toml pushing --corner C --out /work/runs/push_paths2_C -j 1`, commit 7c4941a at tt
and ss_cold, commit 80249a4 at ss_hot and ff_cold (the same circuit), MHz/V:

| corner: band, code | switch | pair | bias | well | band | inverter, tank, wire | sum | all stepped | vd, va against vosc |
|---|---|---|---|---|---|---|---|---|---|
| tt: 9, 8 | -621.9 | +140.4 | +71.0 | +44.8 | -8.1 | +0.3, 0, 0 | -373.5 | -379.1 | 0.896, 0.315 |
| ss_hot: 12, 11 | -521.4 | +142.4 | +99.7 | +54.7 | -6.8 | +0.7, 0, 0 | -230.9 | -235.2 | 0.891, 0.476 |
| ss_cold: 4, 7 | -783.6 | +150.6 | +16.8 | +47.9 | -24.3 | +0.3, -0.3, 0 | -592.5 | -592.8 | 0.893, 0.001 |
| ff_cold: 7, 6 | -682.5 | +130.7 | +29.3 | +34.8 | -6.4 | 0, -0.3, 0 | -494.5 | -494.9 | 0.904, 0.141 |

With the bits levelled (section The bits' levels) the NMOS finger switches are gated from vosc through their
second inverters, and the inverter path carries their part: at tt -35.1 MHz/V (inverter), -5.2 (band), -620.5
(switch), +138.6 (pair), +69.0 (bias), +44.5 (well), sum -408.7, all stepped -410.4 (`signoff sim
signoff/pinclock.toml pushing --corner tt --out /work/runs/bits_pushing_tt -j 1`, commit 979fb06, 3.77
CPU-minutes); the other corners were not run.

The pushing falls as the core warms (tt's models: -547 at -40 C, -379 at 27 C, -221 MHz/V at 125 C; the
attempts below). The paths add up to the whole within 6 MHz/V. The whole matches the noise bench's pushing
on the regulator (-378.9 and -597.6 MHz/V at tt and ss_cold, `signoff sim signoff/pinclock.toml noise --corner C --out
/work/runs/push_noise_base_C -j 1`, commit 8bc4844). The switch path leads: a higher vosc gives a larger
swing, and the fingers' capacitance grows with the swing (design failures, the noise budget, item 4). The
PMOS pairs' bodies give back about a quarter of it (a higher well raises |Vtp|, so less of each cycle is
inverted). The varactor's own paths are positive, because its capacitance falls as its gates and well rise.

The bias path is small because part A, which holds the gain at vmid, barely moves. The noise bench's gate
gains at the same codes are 145.1 (part A) and 17.3 MHz/V (part B) at tt, 159.8 and 9.1 at ss_cold. Part B
sits on the flat side of its C-V step at vmid, so vd moving one to one with vosc brings only 15 MHz/V. Part A's
bias va comes from a follower into 0.26 kohm: in weak inversion at 27 C (va 0.03 V, slope 0.32) and off at
-40 C (va 0 V, slope 0).

The same bench then holds vd and va with ideal sources at their measured levels, vd at its measured slope and
va at a slope of 1, 2 and 3 against vosc (same runs), MHz/V:

| corner | va slope 1 | 2 | 3 |
|---|---|---|---|
| tt | -282.9 | -137.3 | +12.6 |
| ss_hot | -165.0 | -27.4 | +111.1 |
| ss_cold | -439.2 | -279.9 | -121.7 |
| ff_cold | -372.3 | -222.3 | -86.6 |

So part A's bias would need a slope of about 2.2 (tt), 1.5 (ss_hot), 3.1 (ss_cold) and 2.9 (ff_cold) to bring
the pushing to -100 MHz/V, about 1 + |pushing| / K_A as expected. One slope for every corner,
3, leaves +12.6, +111.1, -121.7 and -86.6 MHz/V: within the 150 MHz/V we aim for at every corner. The cold
corners need the most, at -40 C, where va sits at 0 V today.

Why the core's bias cannot give that slope. The core has only vosc and vss. A bias node with a slope k against
vosc is k times the distance between vosc and some reference inside the core, and any such reference is a
stack of thresholds (a PMOS Vsg, an NMOS Vgs). The gain k then multiplies the stack's drift with temperature
too: vd - Vgs rises about 3.5 mV/K, so k = 3 gives about 10 mV/K on va, where part A's tracking wants
about 1.5. The gain also multiplies the stack's noise. At K_A = 150 MHz/V, 10 nV/rtHz on va is already
-120 dBc/Hz at 1 MHz, and today's va node is 0.26 kohm to keep it that quiet.

Attempts: designer's runs of the pushing deck (commit c83a42a) on the split extraction with its bias devices
edited, under the tt and ss_cold models, at 27, 125 and -40 C; none kept, none drawn:

| attempt | tt, 27 C: pushing, va | tt, 125 C: pushing, va | tt, -40 C: pushing | ss_cold | verdict |
|---|---|---|---|---|---|
| as drawn | -379.1, 0.025 V | -221.2, 0.144 V | -547.4 | -592.8 | |
| xra 4 um (about 1 kohm): the follower nearer unity gain | -368.4, 0.040 V | -213.5, 0.180 V | | -584.1 | 3% at tt |
| xra 10 um (about 2.4 kohm) | -359.2, 0.055 V | -208.7, 0.211 V | -534.5 | -574.5 | 5% at tt, 3% at ss_cold, more noise on va |
| follower into 2.4 kohm, its current mirrored 5 times into 2.4 kohm (gain about 5) | -199.1, 0.151 V | -171.3, 0.652 V | -532.5 | -574.1 | see below |

The mirror with gain halves the pushing at tt, 27 C, but va reaches 0.65 V at 125 C, which moves part A's C-V
step about 0.5 V up in vtune. At -40 C the follower is still off (va slope 0.01), so ss_cold keeps -574 MHz/V.
Its noise at va (2.4 kohm and a mirror of gain 5, about 25 nV/rtHz by hand) would give about -112 dBc/Hz at
1 MHz by itself. We did not keep it.

What would meet the aim: either a bias of part A from a reference that does not come from vosc, or less
pushing at its source, the finger switches (the swing set by vosc). The first is va as today plus 3 times
vosc's departure from the regulator's reference, with its own noise under about 10 nV/rtHz at va up to 5
MHz: an amplifier and a new port of the core. With a gain of 3 its input-referred noise must stay under
about 3 nV/rtHz, a tenth of vosc's own 29 nV/rtHz at tt: a few mS of transconductance, 1-2 mA from vosc by
hand. Both lie outside the varactor's bias network.

Attempt on the fingers: the switches as current sources (an estimate with an ideal bias; not kept). The field's
usual cure for a swing that follows the supply is a tail current. In this core the PMOS source switches can be
that tail: in the on state their gate sits at vss, through the NMOS of their inverter, so they are triode
switches with Vsg = vosc. Mode pushing_tail of the pushing bench moves those four NMOS sources from vss to their
own port (path gate), an ideal source at vosc - Vbias that moves with vosc, so the on-state Vsg is Vbias. The
inverters' PMOS stay on vosc: they set only the off state. For each Vbias the bench gives, at the trimmed code,
the excess gain (Re(Y) at the start-up resonance, fingers on against off; at the trimmed code, where the row's
is at code 15), the current at rest, whether the core
starts from rest, its differential peak swing, its shift against the base, and the pushing by path. Where the
swing falls short of the base's, it also finds the lowest code that restores it, as a new trim would.

`signoff sim doc/pushing/tail.toml pushing_tail --corner C --out /work/runs/tail2_C -j 1` at tt and ss_cold,
commit 9756815 (doc/pushing/tail.toml is a designer's configuration, run outside CI). The base lines repeat the
pushing run to the digit. The trim's threshold lies between the base's swing one code below (1.066 V at tt,
0.992 V at ss_cold) and at the trimmed code. Pushing in MHz/V:

| corner, Vbias | excess gain | rest, mA | swing, V | shift, MHz | switch | gate | pair | all stepped | code that restores the swing: code, excess gain, all stepped |
|---|---|---|---|---|---|---|---|---|---|
| tt, base (code 8) | 3.63 | 2.67 | 1.128 | | -621.9 | | +140.4 | -379.1 | |
| tt, 0.55 V | 1.72 | 0.90 | 0.437 | +327 | -509.8 | +324.5 | +97.5 | +207.2 | none up to 15 |
| tt, 0.70 V | 2.62 | 1.62 | 0.836 | +175 | -1324.1 | +1004.8 | +134.6 | -94.0 | none up to 15 |
| tt, 0.85 V | 3.07 | 2.06 | 0.985 | +79 | -898.0 | +398.6 | +140.2 | -268.9 | 12, 4.41, -264.7 |
| tt, 1.00 V | 3.32 | 2.32 | 1.055 | +39 | -741.2 | +188.4 | +139.5 | -313.8 | 10, 4.06, -291.0 |
| tt, 1.15 V | 3.48 | 2.50 | 1.093 | +18 | -673.9 | +106.0 | +139.3 | -326.7 | 9, 3.87, -310.1 |
| ss_cold, base (code 7) | 1.67 | 0.70 | 1.072 | | -783.6 | | +150.6 | -592.8 | |
| ss_cold, 0.55 V | 0.16 | 0.05 | does not start | | | | | | none |
| ss_cold, 0.70 V | 0.84 | 0.30 | does not start | | | | | | none |
| ss_cold, 0.85 V | 1.34 | 0.53 | 0.644 | +161 | -1170.2 | +516.9 | +92.5 | -298.8 | 14, 2.60, -269.3 |
| ss_cold, 1.00 V | 1.52 | 0.62 | 0.952 | +68 | -1012.8 | +420.2 | +137.8 | -432.3 | 9, 1.93, -425.0 |
| ss_cold, 1.15 V | 1.60 | 0.67 | 1.024 | +27 | -865.8 | +182.9 | +148.9 | -504.1 | 8, 1.82, -484.6 |

The pushing against the swing at the trimmed code is in `doc/plots/pushing_tail.png` (`python3 doc/plots/plot.py
tail` on the two runs' folders).

The pushing falls only where the swing is given up. At tt, 0.70 V gives -94 MHz/V, but at 74% of the swing,
below the trim's threshold, and no code up to 15 restores the base's swing. At 0.55 V the sign turns (+207): the
switch's and the gate's paths, which cancel for a perfect source, leave -185, and the positive paths (the pairs'
bodies, the varactor's bias and well, +263) outweigh them. At ss_cold the core starts only from a Vbias between
0.70 and 0.85 V. The only Vbias that keeps the swing above the trim's threshold at the trimmed code, 1.15 V,
leaves -327 (tt) and -504 MHz/V (ss_cold), and the codes that restore the swing leave -265 to -310 (tt) and -269
to -485 MHz/V (ss_cold). The cause is headroom. vosc is 1.40 V and Vtn + |Vtp| of the pairs is near it when
cold, so at full swing the switch has no Vds left to act as a source: it falls back into triode, and the swing
follows vosc again. The sum of the paths misses the whole by up to 220 MHz/V at ss_cold, 0.85 V: the core is
then near its start-up limit and not linear over a 10 mV step.

These runs are of the core before its bits were levelled to vosc. On the levelled core the mode no longer
models the attempt: the NMOS finger switches are now gated by a second inverter from fb, and with fb's low
level at vosc - Vbias that inverter half-turns them off (inverter path -6400 MHz/V at 0.70 V, tt, and a
failed measure at the next Vbias; `signoff sim doc/pushing/tail.toml pushing_tail --corner tt -j 1`, commit
1c21377). Not mended; the mode would need the NMOS switches' gates driven from f directly.

What a real bias would take, none of it designed: a PMOS diode from vosc, a fraction of a switch's unit, fed
by a current mirrored from the regulator's vbn (35% low at ss_cold today); the diode would set the current
density rather than a Vbias, so it tracks the switch's threshold across the corners. The core gains a port for
vbn, and the four inverters' NMOS sources leave vss for the bias line. The bias line's noise reaches the
tank through the gate path: +106 to +1005 MHz/V above. At 400 MHz/V, -120 dBc/Hz at 1 MHz asks for under
3.5 nV/rtHz on the line, about a tenth of vosc's own. So the line needs an RC filter well under 1 MHz: for
example about 100 kohm and 10 pF of MIM, about 5000 um2 beside the PMOS switches' row (8% of the core's area).
A finger turning on then shares its switch's gate charge (up to about 0.8 pF for bit 3) with that capacitor.
Since the estimate leaves the pushing at -265 MHz/V or worse with the amplitude kept, we did not draw it.

### Crossings

We ran the core's, the coil's and the peak detector's shortest benches once at four crossings that the ranges
allow and the limits file does not pair: x_ss_cold_1v89 (ss, 1.89 V, -40 C, R and C high), x_ff_hot_1v71 (ff,
1.71 V, 125 C, low), x_ss_hot_lowrc (ss, 1.71 V, 125 C, low) and x_ff_cold_highrc (ff, 1.89 V, -40 C, high),
coil_q 11.5 at -40 C and 8.5 at 125 C. The configuration is doc/crossings/cross.toml, a designer's configuration
run outside CI (`make crossings`, or `doc/crossings/run.sh BENCH`); the core is the drawn one, extracted. The
spread beside each figure is the same bench at tt, ss_hot, ss_cold and ff_cold (`CONFIG=signoff/pinclock.toml
CORNERS="tt ss_hot ss_cold ff_cold" doc/crossings/run.sh BENCH`; the core bench from signoff/osc_core.toml). The
tuning bench's spread is the CI run of commit 6116005, whose cells are those that ran here. Every run is on the
cells of commit 7267345 (configuration of commit 255a606).

| Figure | four corners | x_ss_cold_1v89 | x_ff_hot_1v71 | x_ss_hot_lowrc | x_ff_cold_highrc |
|---|---|---|---|---|---|
| coil: Q at 3.2 GHz (unit_coil) | not run (ideal elements; coil_q as at the crossings) | 11.32 | 8.37 | 8.37 | 11.32 |
| excess gain, code 15, min over bands (unit_osc_core_gain) | 3.17-8.64 | 3.19 | 5.12 | 3.70 | 8.04 |
| start-up resonance, GHz (unit_osc_core_gain) | 3.377-3.688 | 3.689 | 3.341 | 3.406 | 3.391 |
| gate network centre, lowest part, MHz (unit_osc_core_gate) | 23.9-39.1 | 25.6 | 35.6 | 35.0 | 25.5 |
| vtune's capacitance, min / max, pF (unit_osc_core_vtune) | 1.83-2.12 / 4.17-4.91 | 1.91 / 4.44 | 2.01 / 4.68 | 2.13 / 4.97 | 1.84 / 4.12 |
| core alone, code 15, 1.40 V: f_min / f_max, GHz (core) | 2.810-2.890 / 3.315-3.512 | 2.888 / 3.509 | 2.828 / 3.237 | 2.927 / 3.392 | 2.763 / 3.289 |
| core_coverage, MHz (core; the core's row, at least 0) | 34.5-229.8 | +229.3 | **-42.9** | +111.8 | +9.2 |
| on the regulator: trimmed code; f_min / f_max, GHz (tuning) | 6-11; 2.844-2.995 / 3.409-3.662 | 6; 3.028 / 3.701 | 12; 2.828 / **3.232** | 13; 2.903 / 3.339 | 5; 2.932 / 3.541 |
| on the regulator: smallest overlap, MHz; kvco_min, MHz/V (tuning) | 130.8-161.2; 48.5-112.0 | 167.2; 46.5 | 104.0; 90.1 | 113.8; 84.5 | 140.9; 60.7 |
| on the regulator: calibrated band; vtune for 3.2 GHz, V (tuning) | | 8; 0.841 | 15; **0.660** | 13; 0.900 | 14; 0.884 |
| on the regulator: vosc at vdd 1.695 V, V (tuning) | | 1.398 | 1.473 | 1.602 | 1.311 |
| peak_det: lowest clearing code / trim code, band 8 (unit_peak_det_trim) | 5-11 / 6-12 | 6 / 7 | 12 / 13 | 13 / 14 | 4 / 5 |
| peak_det: vpk at code 15 / code 8, V (unit_peak_det_settle) | 0.750-0.808 / 0.661-0.750 | 0.769 / 0.703 | 0.791 / 0.716 | 0.721 / 0.645 | 0.848 / 0.783 |
| peak_det: settling from start / after a step down, ns (unit_peak_det_settle) | 11.0-22.4 / 10.3-16.9 | 18.3 / 13.3 | 14.3 / 12.5 | 16.1 / 13.4 | 14.6 / 12.3 |
| CPU a corner, minutes: core / tuning | 0.57-0.62 / | 0.61 / 6.76 | 0.57 / 5.99 | 0.60 / 6.15 | 0.63 / 6.57 |

What is new. At ff and 125 C (x_ff_hot_1v71) the top of the range is lost: the core alone at code 15 reaches
3.237 GHz, and on its regulator at the trimmed code 12 the highest band reaches 3.232 GHz against the
specification's 3.28 (row tuning_high; signoff/pending, x_ff_hot_tuning_top). The calibration still finds 3.2 GHz,
but in band 15 at vtune 0.66 V, 0.24 V from vmid, against the ±0.1 V of design review F3, with no band above. The
cause is the one of the drift section: the fingers' gate capacitance grows as the thresholds fall, and ff and
125 C together give the lowest thresholds; the limits file pairs ff with -40 C only. At the other end, ff with
high R and C at -40 C (x_ff_cold_highrc) leaves 9 MHz of the core's coverage and puts band 0's lowest point at
2.763 GHz, 47 MHz below the corners' lowest. Moving the range up by about 1.5% re-centres the core, which moves
the tuning, model and loop figures; it is not done here.

The trim climbs where Q is low and the devices are slow: trim code 14 at ss, 125 C with low R and C (lowest
clearing code 13, two above the corners' highest), and the regulator there sits at 1.60 V (its reference at the
crossings: the regulator notes), with 0.09 V left across its pass device. The trim still ends below 15, so no
crossing sets fail_amp or no_margin. Excess gain, the gate network and vtune's capacitance stay inside or at the
edge of the corners' spread (vtune's largest capacitance, 4.97 pF at x_ss_hot_lowrc, is 1% above the corners').


### The bits' levels (design review of the drawn core, D2)

The band and finger bits come from the logic at 0/vdd, while the core runs on vosc. Until commit 8bc4844 a band
bit at 1 held its off switch's drain and source at vdd through Rb, and the NMOS finger switches were gated at
vdd, so vdd reached the tank: with vosc held the oscillator moved 5 to 26 MHz/V with vdd. We now level every bit
to vosc inside the core with minimum inverters on vosc (nfet_01v8 0.42/0.15, pfet_01v8 0.84/0.15), so that no
node of the core is biased from vdd. Only the first inverters' gates see vdd. An inverter on vosc takes the 0/vdd
bit as it comes: at 1 its PMOS has its gate 0.3-0.5 V above its source and stays off.

In the band bank the first inverter gives bg, the inverted bit, which gates the unit's switch. The second gives
bv, the bit at vosc, which biases the plates' switch side through Rb. A unit in (b = 0) is as before: gate at
vosc, switch side at 0. A unit out (b = 1) has its gate at 0 and its switch side at vosc. Its switch then stays
off with 0.9 V to spare while the side swings with the tank, and its junctions stay reverse-biased. They sit at
vosc instead of vdd, 0.3-0.5 V lower, which adds a little capacitance. With the wider NMOS switches below and
the longer tracks, the top of band 15 falls 4-6 MHz at tt, ss_hot and ss_cold and rises 1 MHz at ff_cold (core run
below). Band code up = frequency up still holds.

For the fingers the PMOS switch keeps its inverter (fb), and a second inverter gives fv, the bit at vosc, which
gates the NMOS source switch. At Vgs = vosc an 8 um switch would have about 130 ohm against 99 at Vgs = vdd (tt),
and the excess gain at code 15, band 0 would fall 1.5% (ss_cold) and 2.1% (tt). At 10 um it has 104 ohm, and the
gain and the core's current stay within 0.4% of the switch gated at vdd (designer's runs of osc_core_gain's deck on
the schematics with coil Q 11.5, not benches). So the switch is 10 um.

The core's own path from vdd and the bank's plates (unit bench osc_core_vdd, `signoff sim signoff/pinclock.toml
unit_osc_core_vdd --corner C -j 1`, commit ee6cd6a; "before" is the same deck in its two-oscillator form on the
core of commit 8bc4844, run from a copy of that tree). The row osc_vdd_sensitivity asks for at most 0.5 MHz/V.

| corner | before: 2-12 ns after the step / settled / largest, MHz/V | after: largest, MHz/V | off switch: largest Vgs, V | units out: switch side's least, V | units in: switch side's least, V | tank node, pp at code 15, V |
|---|---|---|---|---|---|---|
| tt | -14.60 / -12.74 / 14.60 | 0.07 | -0.92 | 0.94 | -0.060 | 1.35 |
| ss_hot | -25.78 / -22.06 / 25.78 | 0 | -0.95 | 0.96 | -0.063 | 1.21 |
| ss_cold | -21.90 / -17.34 / 21.90 | 0 | -0.90 | 0.92 | -0.073 | 1.36 |
| ff_cold | -5.37 / -4.20 / 5.37 | 0 | -0.90 | 0.93 | -0.063 | 1.44 |

A 0 means that the two oscillators' windows agree to the last digit of the measure. Once the bits are levelled, a
bit's 10 mV reaches only an inverter's gate, whose output is held at its rail by a device that carries no
current. The 0.07 MHz/V at tt is the bench's floor: one window, about 10 as of crossing time. The units in dip
60-73 mV below vss at the trough, as before (that state did not change), so no junction conducts.

The whole oscillator on its regulator, in the model bench's supply part (`signoff sim signoff/pinclock.toml model
--corner C -j 1`; before: commit 8bc4844, the CI run's figures again; after: commit f139ac1). Every vdd-fed source
of the two-block deck carries the tone, the bits' drivers included (band 9: b0 and b3 at v(vdd), finger code 8:
f3 at v(vdd), at tt). The supply bench's step fits now search their time constants up to the 45 ns they observe:
with the core's vdd path this small, at ss_cold a pair of 148 and 300 ns cancelled within the run and extrapolated
to -27.6 MHz/V at DC (commit ee6cd6a), where the same deck run 300 ns reads -0.2 to -0.3 MHz/V from 5 to 275 ns
after the step (a designer's run of the bench's deck). The fits of the pushing move by less than 1% at 1 MHz.

| figure | tt: before / after | ss_cold: before / after |
|---|---|---|
| supply_jitter, ps pp at clk_out (row: at most 3) | 8.49 / 1.72 | 19.22 / 1.36 |
| worst tone, MHz | 1.43 / 1.00 | 1.00 / 1.00 |
| the core's own vdd path at the worst tone, ps pp | 8.00 / 0.09 | 20.73 / 0.46 |
| ldo_osc's rejection times the pushing, ps pp | 1.08 / 1.29 | 2.04 / 1.64 |
| the shifters and the pump on vdd, ps pp | 1.74 / 1.89 | 0.20 / 0.25 |
| the divider on vclk; the output path on vclk, ps pp | 0.10; 0.035 / 0.14; 0.046 | 0.32; 0.095 / 0.32; 0.099 |
| the core's vdd path at DC; its fast part, MHz/V | -11.91; -1.88 / -0.14; -0.41 | -21.60; -13.76 / -0.69; -0.50 |
| pushing at DC, MHz/V | -373.1 / -409.4 | -589.3 / -648.9 |
| pushing x rejection, worst over 1-5 MHz, MHz/V (design review D1: at most 1.2) | 1.79 / 1.96 | 2.13 / 2.29 |
| the model's band and code with the logic; loop bandwidth, MHz | 9, 8; 2.39 / 9, 8; 2.39 | 3, 7; 1.65 / 4, 7; 2.18 |
| CPU-minutes: the supply's part / the whole bench | 2.27 / 10.44, after 2.09 / 10.52 | 2.07 / 11.12, after 2.19 / 11.01 |

The core's own vdd path falls from 8.00 and 20.73 to 0.09 and 0.46 ps pp, and supply_jitter is met at both
corners. What remains is ldo_osc's line and, at tt, the shifters and the pump. The levelling moves the NMOS finger
switches' gates from vdd onto vosc, so the pushing grows by about a tenth: at tt -373 to -409 MHz/V (-373.4 with
the new fit on the old runs), at ss_cold -610 to -649 (-589 before with the old fit's 300 ns part). Through
ldo_osc's -46 to -49 dB over 1-5 MHz that costs 0.2 ps pp at tt, far less than the vdd path it replaces, but
pushing x rejection moves further from D1's 1.2 MHz/V. At ss_cold the model with the logic now ends in band 4, the
oscillator bench's band, where it ended one band lower before, and its loop crosses at 2.18 MHz instead of 1.65.
The same bench at ss_hot and ff_cold (same commit) gives 0.90 and 1.37 ps pp, against 6.28 and 3.74 in the CI run
of commit 5dd489d; the core's vdd path is 0.085 and 0.066 ps pp there (8.07 and 3.09 before), ldo_osc's line 0.77
and 1.95, the shifters and the pump 0.39 and 2.19. So supply_jitter is met at every corner.

The drawn core alone (bench core at finger code 15; before: the re-centred run above, commit cb53854; after: the
levelled run, commit 8f7a034), MHz:

| corner | band 15 at 0.4 V, GHz: before / after | core_coverage: before / after |
|---|---|---|
| tt | 3.3632 / 3.3589 | +83.2 / +78.9 |
| ss_hot | 3.3657 / 3.3595 | +85.7 / +79.5 |
| ss_cold | 3.5121 / 3.5067 | +229.8 / +226.7 |
| ff_cold | 3.3145 / 3.3156 | +34.5 / +35.6 |

band_order_misses = 0 at every corner. Excess gain at code 15, band 0, on the extracted core (`signoff sim
signoff/pinclock.toml unit_osc_core_gain --corner C -j 1`, commit ee6cd6a): 3.16 at ss_cold and 3.36 at ss_hot,
against 3.17 and 3.37 (commit 46e0299).

On the regulator (tuning bench, `signoff sim signoff/pinclock.toml tuning --corner C -j 1 --out
/work/runs/bits_tuning_C`; before: commit 8bc4844, after: commit ee6cd6a, the same loaded machine):

| figure | tt: before / after | ss_cold: before / after |
|---|---|---|
| first search band, trimmed code, calibrated band | 12, 8, 9 / 13, 8, 9 | 8, 7, 4 / 8, 7, 4 |
| f_min, GHz (tuning_low: at most 3.12) | 2.9283 / 2.9288 | 2.9947 / 2.9951 |
| f_max, GHz (tuning_high: at least 3.28) | 3.4598 / 3.4554 | 3.6620 / 3.6565 |
| smallest overlap, MHz (band_overlap: at least 10) | 135.72 / 136.07 | 161.16 / 161.41 |
| kvco_min, MHz/V (tuning_slope: at least 25) | 91.61 / 91.29 | 48.54 / 47.80 |
| f(vmid), GHz; vtune at lock, V | 3.2026, 0.9117 / 3.2016, 0.9072 | 3.2104, 0.9411 / 3.2105, 0.9417 |
| band steps at vmid, MHz | 14.3-35.6 / 14.3-35.0 | 18.6-45.5 / 18.6-44.8 |
| half a step over Kvco at vmid, V | 0.0487 / 0.0488 | 0.0609 / 0.0609 |
| amplitude margin at code 15, mV | 97.9 / 98.0 | 140.7 / 140.2 |
| CPU-minutes | 8.19 / 11.18 | 8.20 / 11.20 |

Every tuning row still holds, the calibrated codes are those of the CI run, and the steps are as uneven as before
(band_steps_uneven). The first search at tt ends one band higher (13 against 12), where two bands lie close at
code 15; the trimmed code and the band after it are unchanged. The CPU rose by about 37%: the merged extraction
holds 425 wiring capacitors against 297 (the bits' new tracks in gaps 0 and 4 and their risers) and 94 devices
against 70; both runs shared 8 cores with other designers' runs (load average 10-15).

## Layout

Script `layout/osc_core.tcl` (Magic, batch; `make layout` runs it in build/layout and writes
build/layout/osc_core.gds; `make test` builds it before the sign-off runs). Every device is the kit's generator
(sky130::*_draw through magic::gencell, the kit's magicrc); the wiring is straight metal painted by the script.
Sign-off: `signoff run signoff/osc_core.toml` (kind analog, the locked limits of the core), "core run" below:
that command at commit 9b5332d, the four corners at once on 8 cores with two other designers' runs (load
average 5-6).

Floorplan, bottom to top (picture `doc/plots/osc_core_layout.png`, drawn by `doc/plots/layout.py` from the
GDS of `make layout` at commit 8f7a034, the bits levelled):

| row | devices |
|---|---|
| 1 | NMOS source switches, the first inverters' NMOS and the second inverters (fv), bits 0-3 |
| 2 | NMOS pair, each bit as half of A, B, half of A (A: drain tp, gate tn; B the mirror) |
| 3 | PMOS pair, the same order |
| 4 | PMOS source switches and the inverters' PMOS |
| 5 | the bias diode, the four band switches each with its two inverters (bg, bv), the bias follower |
| 6 | resistors: gate resistors and the bank's bias resistors, tp side left, tn side right; the tank's DC-path resistors and the bias resistors next to the axis |
| 7 | varactors: part A and part B of the tp side left, their mirror right |
| 8 | band bit 3: 8 MIM units a side |
| 9 | band bits 2, 1, 0, mirrored about the axis |
| 10 | coupling MIMs: part A (2 x 24.4 um) and part B (27.2 um) a side |

Between two rows lies a gap of horizontal metal4 tracks, one a net; the lower tracks take the metal3 drops that
come up from the row below and the upper ones those that come down from the row above, so no two drops cross.
Inside a device: a metal1 gate comb (a bar over each row of gate contacts, joined left of the guard ring),
metal2 bars over the drain and source stripes (via1 on their own stripes), a metal1 strip with contacts on the
guard ring (NMOS rings and resistor rings to vss, n-well rings to vosc). Nets on more than one gap climb on
metal3 risers outside the rows: tp-side nets (gap, gbp, x0-x3) and the finger codes on the left, tn-side nets
(gan, gbn, y0-y3) and the supplies on the right.

Symmetry: the tank's axis is x = 0. Every tp-side part (coupling MIMs, varactor parts, bank units, gate and bank
resistors, DC-path resistor) has its tn-side twin at the mirrored place; the gm pairs are common-centroid bit by
bit (half of A, B, half of A, so A's and B's centroids coincide). Not mirrored: every MOS joins its gate comb on
its left and takes its ring's via stack on its right, on both sides of the axis.

Tank wiring: tp and tn run on metal4 tracks 2 um wide (2 um from their neighbours) in the gap between the pair
rows (four tracks: a lower and an upper for each node), in the resistors' gap and above each MIM row (one
track, tp left of the axis and tn right), joined by two metal5 straps 6 um wide (tp at x = -9 to -3 um, tn at
3 to 9 um) with three via4 on every tank track. The MIM top plates reach their track by metal4 tabs (1 um wide
for the bank units, 2 um for the coupling MIMs).

Size, re-centred (below): 206.96 x 298.98 um, 61877 um2 (osc_core.area_um2 of `signoff run
signoff/osc_core.toml -j 1` at commit cb53854, "re-centred run" below). The MIM rows set the width; the rows of
the pairs are now narrower (the NMOS pair's row has 60 fingers against 240) and the PMOS source switches' row
taller (9 um fingers). Before the re-centring: 207.0 x 292.7 um, 60583 um2 (core run).

With the bits levelled to vosc (section The bits' levels): 212.56 x 318.68 um, 67739 um2 (`signoff run
signoff/osc_core.toml` at commit 8f7a034, "levelled run"). The second finger inverters sit beside the NMOS source
switches in row 1 (gap 0 gains vosc and fv0-fv3), the band inverters beside their switches in row 5 (gap 4 gains
b0-b3, bg0-bg3 and bv0-bv3: 13 um of height), and bv0-bv3 climb to the bank resistors' gap on four risers on the
right (5.6 um of width). The bits' ports now sit on gap 4's tracks. The levelled run passes DRC in both decks, LVS,
the core's row and the fault (SIGNOFF PASS); its extracted netlist has 616 MOS, 36 MIM units, 16 resistors and
425 wiring capacitors.

DRC and LVS (re-centred run): no error in the kit's KLayout deck nor in Magic's full rules (antenna and density
rules not run, as the check notes); LVS matched; fault bank_unit_open caught by LVS. The extracted netlist
(parasitics "c", capacitance only, as the specification asks) has 592 MOS (one a finger), 36 MIM units, 16
resistors and 297 wiring capacitors (core run, before the re-centring: 772 MOS, 319 capacitors).

### The drawn core alone (bench core: mode core of benches/pll.py, deck benches/core.sp)

The extracted core on the coil with an ideal 1.40 V vosc, finger code 15, every band at vtune 0.4 and 1.4 V, each
point from rest. The bench merges the parallel devices of the extraction that signoff hands it (layout/
merge_parallel.py into its run folder) and runs the merged netlist: the same frequencies to the last digit as the
unmerged one (band 0 at 1.4 V and band 15 at 0.4 V, tt: 2.6567 and 3.0207 GHz both ways on the core before the
re-centring; `signoff sim signoff/osc_core.toml core --corner tt` at commits 69f72c4 and 0184f9e), at 0.6-0.8 CPU-minutes a corner for 32 points against 1.3-1.5 for 4 unmerged.

Before the re-centring (core run, bands 0 and 15 only, and the same bench on the schematic: `signoff sim
signoff/osc_core.toml core --schematic --corner tt,ss_hot,ss_cold,ff_cold -j 1`, same commit), GHz:

| corner | band 0, 1.4 V | band 15, 0.4 V | core_coverage (MHz) | schematic: band 0, 1.4 V | band 15, 0.4 V | margin | CPU min |
|---|---|---|---|---|---|---|---|
| tt | 2.6567 | 3.0207 | -259.3 | 2.8557 | 3.3950 | +115.0 | 1.36 |
| ss_hot | 2.6331 | 3.0397 | -240.4 | 2.8213 | 3.4102 | +130.2 | 1.33 |
| ss_cold | 2.6771 | 3.1130 | -167.0 | 2.8790 | 3.5291 | +241.0 | 1.46 |
| ff_cold | 2.6605 | 2.9755 | -304.5 | 2.8706 | 3.3455 | +65.5 | 1.38 |

The drawn core ran 6-7% below its schematic at band 0 and 11-12% below it at band 15: row core_coverage failed at
every corner, by 167-304 MHz at the top of the plan, while the bottom kept 443-487 MHz. The whole range had
to move up by about 11% (the tank's fixed capacitance down by about 20%) to cover 3.12-3.28 GHz again.
Where the frequency goes (band 15, 0.4 V, tt; a designer's runs of the core deck on the extracted netlist with
the wiring capacitors of chosen nets removed, not a bench): 3.020 GHz as drawn; 3.240 without those on tp and tn
(+220 MHz: tp-tn 89 fF, tp to vss 96 fF, to the pair's sources sn3 57 fF, sn2 29 fF); 3.087 without those on the
fingers' source nodes; 3.085 without those on the bank's plates; 3.066 without those on the varactor gates;
3.374 without any of these, against 3.395 on the schematic. Much of it lies inside the generators' multi-finger
devices (source and drain stripes side by side, 4.5 um long, in every finger) rather than in the tracks.

CPU then: 1.33-1.46 CPU-minutes a corner for 4 points on the unmerged netlist (core run): a run from rest on it
takes about 17 CPU-seconds against 1 on the schematic.

### Re-centring for the drawn core

Where to take the capacitance from (designer's runs, not benches: the core deck at tt on the merged extraction of
the core before the re-centring, with chosen devices' m scaled and the wiring left as drawn; excess gain from the
deck of unit bench osc_core_gain at ss_cold on the same netlists; band 15 at 0.4 V, then the gain's minimum, band
0): as drawn 3.021 GHz, 2.82; every finger halved 3.681 GHz; the NMOS pair at 0.8 times 3.149 GHz and 2.80; the
PMOS pair at 0.7 times 3.131 GHz and 2.33; the NMOS pair halved 3.383 GHz and 2.66; the NMOS pair at 0.375 and
the PMOS pair at 1.5 times 3.281 GHz and 3.04; the same with band switches at 0.67 and source switches scaled
3.300 GHz and 3.02. Without a tail the pair's current is set by the PMOS: the NMOS width past it (36 um a unit)
held about 1 pF of the tank's 1.85 pF (differential) and gave little gm. Shrinking the NMOS and widening the PMOS
moves the frequency up at the same excess gain; the layout's own wiring then shrinks with the NMOS row.

Kept (commit 46e0299, comments cb53854): NMOS pair unit 14/0.15 (2 x 7 um), PMOS pair unit 21/0.35 (4 x 5.25
um), NMOS source switch 8 um, PMOS source switch 36 um, band switch 20 um; bank unit, varactor, coupling MIMs and
gate resistors unchanged (Kvco and the gate network's poles as in the sections above: the total capacitance near
3.2 GHz is again about the first cut's schematic's). Re-centred run (bench core at every corner, commit cb53854;
the schematic columns from `signoff sim signoff/osc_core.toml core --schematic --corner tt,ss_hot,ss_cold,ff_cold
-j 2`, same commit, where the whole PLL's configuration no longer matters), GHz:

| corner | band 0, 0.4 / 1.4 V | band 15, 0.4 / 1.4 V | core_coverage (MHz) | low end, high end margin | schematic: band 0, 1.4 V / band 15, 0.4 V | CPU min |
|---|---|---|---|---|---|---|
| tt | 2.9923 / 2.8564 | 3.3632 / 3.1763 | +83.2 | 263.6, 83.2 | 3.0593 / 3.7950 | 0.76 |
| ss_hot | 2.9490 / 2.8097 | 3.3657 / 3.1684 | +85.7 | 310.3, 85.7 | 3.0004 / 3.7933 | 0.70 |
| ss_cold | 3.0430 / 2.8902 | 3.5121 / 3.2876 | +229.8 | 229.8, 232.1 | 3.1003 / 4.0221 | 0.82 |
| ff_cold | 3.0000 / 2.8759 | 3.3145 / 3.1503 | +34.5 | 244.1, 34.5 | 3.0879 / 3.7321 | 0.70 |

Row core_coverage is met at every corner, by 34.5 MHz at least (ff_cold, the top of the plan); band_order_misses = 0
at every corner. `signoff run signoff/osc_core.toml -j 2` at commit 3d9a6f2 (the same drawing and schematic)
gave the same figures to the last digit and SIGNOFF PASS (DRC in both decks, LVS, extraction, the row, the fault). The wiring now adds about 530 fF to each tank node (tp-tn 72 fF, tp to vss 71, to the pairs'
sources 22 (sn3) and 29 (sp3)) against 620 before. The schematic alone now runs 7-13% above the drawn core: it is
no longer the frequency plan, the extraction is (every bench of the whole PLL takes it).

Excess gain at code 15 on the extracted core (`signoff sim signoff/pinclock.toml unit_osc_core_gain --corner
tt,ss_hot,ss_cold,ff_cold -j 2`, commit 46e0299; vtune 0.9 V):

| corner | min (band 0) | band 8 | band 15 | band 0 start, GHz | current at rest, code 15 |
|---|---|---|---|---|---|
| tt | 5.35 | 6.11 | 7.12 | 3.005 | 5.29 mA |
| ss_hot | 3.37 | 3.96 | 4.82 | 2.928 | 5.12 mA |
| ss_cold | 3.17 | 3.76 | 4.66 | 3.129 | 1.65 mA |
| ff_cold | 8.64 | 9.62 | 10.77 | 3.069 | 6.85 mA |

The drawn core before the re-centring gave 2.82 at ss_cold and 3.15 at ss_hot (the same bench at commit 69f72c4). The current at
rest at code 15 rose with the PMOS (tt 4.64 mA before, on the schematic). At the trimmed code, band 8, vtune 0.9 V,
tt (`signoff sim signoff/pinclock.toml unit_peak_det_trim --corner tt`, commit ce86e61, on the drawn core): code
8, 4.42 mA (4.33 on the first cut's schematic, code 9), vpk - vth +23 mV there and +92 mV at code 15 (6.06 mA);
the other corners were not run.

The gate network on the drawn core (`signoff sim signoff/pinclock.toml unit_osc_core_gate --corner
tt,ss_hot,ss_cold,ff_cold -j 2`, commit 7085215; same operating point as section Gate network): centres of part A
31.7 / 25.9 / 25.6 / 39.1 MHz and of part B 30.5 / 23.9 / 25.9 / 39.9 MHz (tt / ss_hot / ss_cold / ff_cold), high-
frequency levels 0.88-0.93 (A) and 0.95-0.96 (B), phase at 2 MHz -0.14 to -0.60 deg: the gates' wiring moves the
lowest centre from 24.9 (schematic) to 23.9 MHz, still 12 times the loop's 2 MHz.

The whole PLL's tuning bench on the re-centred core (`signoff sim signoff/pinclock.toml tuning --corner tt` and
`--corner ss_cold`, commit 46e0299, one at a time; the curves at tt in `doc/plots/tuning_tt.png`):

| corner | first search band | trimmed code | band | f_min GHz | f_max GHz | overlap MHz | kvco_min MHz/V | f(vmid) GHz | vtune at 3.2 GHz | Kvco at vmid | band steps at vmid, MHz | half step / Kvco(vmid) | margin code 15 | CPU min |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 12 | 8 | 9 | 2.9283 | 3.4598 | 135.7 | 91.6 | 3.2026 | 0.912 | 215 | 14.3-35.6 (mean 23.8) | 0.049 V | 97.9 mV | 7.21 |
| ss_cold | 8 | 7 | 4 | 2.9947 | 3.6620 | 161.2 | 48.5 | 3.2104 | 0.941 | 235 | 18.6-45.5 (mean 30.6) | 0.061 V | 140.7 mV | 7.42 |

Rows tuning_low, tuning_high, band_overlap and tuning_slope are met at both; fail_amp = 0, no_margin = 0; ss_hot
and ff_cold were not run. The band steps are uneven: the step of bit 0 is 14-20 MHz where bit 1 is in and 22-32
MHz where it is out (tt). Bit 0's and bit 1's plate nets (x0, x1 and y0, y1) couple 30 fF through their tracks
and risers, 0.6 and 0.8 um apart, and the plate of bit 0 carries about 70 fF of wiring against its 68 fF unit, so
bit 0 weighs about half its share. Three drawings against it, not kept (`signoff sim signoff/osc_core.toml core
--corner tt,ff_cold -j 2` on each): the plates' tracks and risers 2 um apart halved the coupling (x0-x1 15 fF) but
grew the core to 226 x 333 um (75216 um2), lengthened the tank's tracks and straps with it, and took the top of
the plan down: core_coverage +69.4 (tt) and +21.6 MHz (ff_cold), with steps no more even; bits 0-2 and their
resistors in the reverse order (bit 0 next to its risers): +82.9 and +34.3 MHz, the same steps; the plates'
tracks alternating x and y (x0, y0, x1, ...): x0-x1 20 fF, the smallest step at ff_cold (0.4 V) 13.3 MHz against
12.1, core_coverage +79.9 and +31.5 MHz. The largest step sets the calibration's worst error: half of it over the calibrated band's Kvco
at vmid (tuning runs above) is 0.083 V at tt and 0.097 V at ss_cold (45.5 MHz between bands 11 and 12), against F3's 0.1 V.

## peak_det

Ports: `vosc vss tp tn vpk vth vbn` (vbn the seventh port, as in the first cut).

Unchanged but for two things: the divider's fraction k is 0.155 (62 and 338 um of res_high_po) instead of 0.175,
and every device carries its junction areas. With 0.175 the trip amplitude (about 1.10 V differential at ss_hot)
sat above this core's code-15 swing in band 0 at ss_hot (1.12 V): 7 mV of margin against the 30 mV (three times
the comparator's offset) asked for. With 0.155: +44 mV in band 8 (unit run peak_det_trim) and +51 mV in band 12
on the regulator (tuning run) at ss_hot, code 15. The trim then stops at 80-90% of the full swing, as before.

## Design failures

In "pinclock: design failures", section "The oscillator: osc_core, peak_det".

## Open problems

1. Drift after calibration: hot from cold at ss is met (0.544 V) only because the cold band search picks the
   upper of two bands that tie within 0.1 MHz; the lower gives 0.335 V. See the drift section.
2. Flat gain at -40 C: the gain's spread is 6.99 (ss_cold) and 3.76 (ff_cold), 2.31 at tt; the oxide limits the
   low end when cold. See the section Flat gain.
3. CPU: tuning 5.7-7.2 minutes a corner against 2; drift 2.3-2.7 against about 2 (busy machine).
4. Current: 4.42 mA from vosc at the trimmed code at tt on the drawn core (4.33 on the first cut's schematic)
   against 3.6 mA budgeted.
5. Trim shift: 1-6 bands between the searches at code 15 and at the trimmed code; a second trim after the second
   search can leave f(vmid) one or two band steps off (design failure 10).
6. vtune's own capacitance is 1.25-4.1 pF over 0.4-1.4 V: the filter's C3 must be re-derived.
7. The drawn core is re-centred (row core_coverage met, 34.5-232 MHz; section Layout), but its band steps are
   uneven (14-36 MHz at tt, 19-46 at ss_cold): bit 0's plate wiring and its coupling to bit 1's.
8. The re-centred core's excess gain is 3.17 at ss_cold (band 0), 0.17 above the row; the tuning bench ran at tt
   and ss_cold only, and the drift, loop and model benches were not run on it.
9. Pushing: -379 (tt) and -593 MHz/V (ss_cold) at the trimmed code against the plan's 80, led by the finger
   switches' path (-622 and -784 MHz/V). The varactor's bias from vosc cannot cancel it without a reference
   other than vosc, and the finger switches as current sources cut it only with the swing (section Pushing by
   path).

## Found wrong or inconsistent in the plan and in other files

- pinclock: architecture, section Changes after the first cut, asks for "trim again if the band moved" after the
  second search; with this core a code step moves the frequency by about one band step, so that step can leave
  the calibrated vtune off vmid. The logic needs a search after any trim that changed the code.
- pinclock: design review of the first cut, F4, asks for less than 2:1 at every corner: with pfet_01v8, its well
  on vosc (R5) and a 1.8 V oxide, the -40 C corners cannot reach it (section Flat gain).
- benches/pllbench/spice.py: the class Ngspice names its deck and log after the bench only, so two processes of
  one deck in a run folder overwrite each other's files; oscillator.py has its own subclass for that.
- benches/pll.py prints cpu_min = 0.00 when a mode stops with an error: its ngspice children are not waited for,
  and RUSAGE_CHILDREN counts only waited children.
- The architecture's power budget gives the oscillator 6.5 mW (3.6 mA); this core draws 4.33 mA at tt.
