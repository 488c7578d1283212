# Oscillator notes: osc_core and peak_det

Cells `blocks/osc_core.spice` and `blocks/peak_det.spice`; unit benches `benches/unit/osc_core_gain.sp`,
`osc_core_tune.sp`, `osc_core_drift.sp`, `peak_det_trim.sp`, `peak_det_settle.sp`. Every figure below names its
run: `signoff sim build/osc.toml BENCH --corner CORNER` from the project root (build/osc.toml lists the cells
coil, osc_core, peak_det and the five benches). All benches put the core on the coil with vosc an ideal 1.40 V,
40 fF a tank node standing in for tank_buf, the real peak_det on the tank, and vbn_osc from an ideal 20 uA into
one diode-connected unit device. The schematic was simulated (no layout exists).

## osc_core

Ports (the architecture's order): `tp tn vosc vss vtune b0 b1 b2 b3 f0 f1 f2 f3`.

Topology:
- Complementary cross-coupled pair without tail, four binary fingers (m = 1, 2, 4, 8). Unit: NMOS pair
  nfet_01v8_lvt 30/0.15, PMOS pair pfet_01v8_lvt 16/0.35; NMOS source switch nfet_01v8 8/0.15 on f; PMOS
  source switch pfet_01v8_lvt 24/0.35 whose gate comes from a minimum inverter on vosc.
- Band bank, 4 binary bits of a 65 fF MIM unit a side (5.7 x 5.7 um) and a differential nfet_01v8 15/0.15
  switch per unit. The switch gate sits on vosc; the bit drives the switch's drain and source through 46 kohm:
  b = 0 pulls them to 0 (switch on, capacitance in), b = 1 pulls them to vdd (switch off and reverse-biased
  over the whole swing). Band code up = frequency up, with no inverter.
- Varactor: inversion-mode pfet_01v8 630/0.15 per side, diffusions on vtune, well on vosc (R5), gate
  AC-coupled through a 2.3 pF MIM and held at vss by 28 kohm. Capacitance rises with vtune: Kvco < 0.
- Fixed MIM 169 fF across the tank; 46 kohm from tp to vosc and from tn to vss (the tank's DC path at
  every code, code 0 included: with the coil it rests at vosc/2); 20 fF a node of wire load until drawn.

Instance count: 63 (38 MOS: 32 in the fingers, 2 varactors, 4 bank switches; 11 MIM; 12 res_high_po; 2 ideal
wire-load capacitors). The brief's limit of 40 is not met; see Open problems.

### Figures (schematic)

Excess gain at finger code 15, vtune 0.9 V, small-signal at the start-up resonance
(`unit_osc_core_gain`), minimum over bands 0, 4, 8, 12, 15 (the minimum is always band 0):

| corner | excess gain min (band 0) | band 8 | band 15 |
|---|---|---|---|
| tt | 5.93 | 7.09 | 8.66 |
| ss_hot | 3.65 | 4.49 | 5.77 |
| ss_cold | 3.46 | 4.28 | 5.55 |
| ff_cold | 9.60 | 11.13 | 12.96 |

Amplitude (differential peak), vpk - vth and current from vosc against finger code, band 8, vtune 0.9 V, each
code from rest, 100 ns (`unit_peak_det_trim`):

| code | tt amp V / vpk-vth mV / mA | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| 15 | 1.348 / +91 / 5.17 | 1.203 / +33 / 5.16 | 1.351 / +126 / 4.18 | 1.441 / +127 / 5.43 |
| 14 | 1.326 / +83 / 5.01 | 1.173 / +23 / 4.98 | 1.330 / +118 / 4.08 | 1.423 / +120 / 5.27 |
| 13 | 1.300 / +74 / 4.84 | 1.139 / +13 / 4.77 | | |
| 12 | 1.271 / +64 / 4.67 | 1.101 / +1 / 4.55 | 1.282 / +100 / 3.76 | 1.381 / +104 / 4.93 |
| 11 | 1.239 / +53 / 4.46 | 1.058 / -12 / 4.31 | | |
| 10 | 1.202 / +40 / 4.25 | 1.009 / -26 / 4.04 | | |
| 9 | 1.158 / +26 / 3.99 | 0.953 / -42 / 3.73 | 1.179 / +63 / 3.23 | 1.294 / +72 / 4.31 |
| 8 | 1.107 / +11 / 3.71 | 0.886 / -61 / 3.40 | 1.132 / +48 / 3.02 | 1.253 / +58 / 4.05 |
| 7 | 1.047 / -8 / 3.41 | 0.807 / -82 / 3.01 | 1.076 / +29 / 2.74 | 1.205 / +42 / 3.78 |
| 6 | 0.973 / -29 / 3.04 | 0.707 / -109 / 2.55 | 1.006 / +6 / 2.42 | 1.145 / +23 / 3.46 |
| 5 | 0.880 / -56 / 2.61 | 0.559 / -144 / 2.00 | 0.910 / -25 / 2.04 | 1.069 / +1 (7 of 8) / 3.09 |
| 4 | 0.757 / -91 / 2.08 | 0.340 / -186 / 1.41 | 0.640 / -113 / 1.28 | 0.969 / -29 / 2.62 |

(blank cells: printed by the bench, left out here for length; the full table is the bench's output.)
Codes 3 and below at ss_hot and 3 and below at ss_cold do not start (amplitude under 0.06 V).

Trimmed code (the rule applied to the table: lowest code clearing in 8 of 8 samples, plus one):
tt 9, ss_hot 13, ss_cold 7, ff_cold 7. The table was read, not searched: the binary search of the logic
picks the same code because clearing is monotonic in the code at every corner above. Current from vosc at
the trimmed code: tt 3.99 mA (7.2 mW from 1.8 V through ldo_osc), ss_hot 4.77, ss_cold 2.74, ff_cold 3.78 mA.

Tuning, every band from rest, vtune 0.4 / 0.9 / 1.4 V (`unit_osc_core_tune`, tt; finger code 9 = tt's trim):

| band | trim f(0.4) | f(0.9) | f(1.4) GHz | range MHz | Kvco(0.9) MHz/V | code 15 f(0.4) / f(1.4) GHz |
|---|---|---|---|---|---|---|
| 0 | 3.071 | 2.992 | 2.951 | 120 | -170 | 2.994 / 2.879 |
| 4 | 3.176 | 3.089 | 3.044 | 132 | -187 | 3.096 / 2.969 |
| 8 | 3.291 | 3.197 | 3.145 | 146 | -206 | 3.209 / 3.068 |
| 12 | 3.420 | 3.315 | 3.256 | 163 | -229 | 3.334 / 3.177 |
| 15 | 3.525 | 3.413 | 3.347 | 178 | -248 | 3.437 / 3.266 |

At tt (trimmed code 9): f_min 2.951 GHz, f_max 3.525 GHz (code 15: 2.879-3.437); every band >= 120 MHz;
smallest overlap of adjacent bands 97.6 MHz (81% of a band; code 15: 93.5 MHz); all 16 bands monotonic, band
steps 25-36 MHz rising with f. Smallest slope in the design's direction, as the mean over each half of the
range: 81 MHz/V (band 0, 0.9-1.4 V); the local slope falls toward 1.4 V (at ss_hot the varactor's C-V has
moved down, so its top half is flattest there). Band nearest 3.2 GHz: band 8, f(0.9) = 3.197 GHz,
Kvco(0.9) = -206 MHz/V, half-ranges +95 MHz (to 0.4 V) and -52 MHz (to 1.4 V).
Trim shift: code 15 to code 9 raises f by 68 MHz in band 8 (3.129 to 3.197 GHz at 0.9 V), 2.4 band steps.
The bench also prints all 16 bands, the half-ranges and both slopes of every band.

Not run in this session at ss_hot, ss_cold, ff_cold (the deck is ready and takes about 7 CPU-minutes a
corner): the tuning table, the corner coverage of 3.12-3.28 GHz under MIM +-11.5%, and Kvco there.

Temperature drift, second review case 1 (`unit_osc_core_drift`, tt models; codes finger 9, band 8; only the
temperature changes between runs):

| | -40 C | 125 C |
|---|---|---|
| f at vtune 0.9 V | 3.260 GHz | 3.125 GHz |
| half-range to 0.4 V | +82 MHz | +89 MHz |
| half-range to 1.4 V | -81 MHz | -24 MHz |
| Kvco at 0.9 V | -225 MHz/V | -120 MHz/V |

Drift -40 to 125 C: -135 MHz. Needed each side: 135 + 16.5 = 151 MHz; the worst available half-range is
82 MHz (calibrated hot, run cold: toward 1.4 V at -40 C) and 89 MHz (calibrated cold, run hot: toward 0.4 V at
125 C); margin -70 MHz. It cannot be covered by sizing the varactor: about 85 MHz of the drift comes from
the fingers' channel capacitance (measured with the varactor replaced by a fixed 250 fF) and about 50 MHz
from the varactor itself, whose C-V moves with |Vtp|; a larger varactor adds drift as fast as range (its
hot upper half-range is only about a third of its span). Not run at the other corners in this session.

## peak_det

Ports: `vosc vss tp tn vpk vth vbn` (vbn added as the last port: see the list at the end).

Topology: each tank node is coupled through 12 fF (2.45 x 2.45 um MIM) to the gate of an nfet_01v8_lvt 3/0.35
source follower; both followers share vpk, a 1 pF hold MIM and a 20 uA sink (one unit vbn device). The
follower gates are biased at vb = (1 - k) vosc through 93 kohm from a res_high_po divider (k = 0.175, one
width, so k holds at every corner). The replica is the same follower (two in parallel at the sink's 20 uA,
so the current density matches the detector's 10 uA a device) with its gate at vosc = vb + k vosc, driving
vth, with 200 fF against the comparator's kickback. At zero amplitude vpk - vth = -k vosc less the replica's
extra body effect; vpk rises 0.32 V per V of differential amplitude, so amp_ok trips at a differential peak
amplitude of about 1.08 V (tt), 1.10 V (ss_hot), 1.00 V (ss_cold), 1.07 V (ff_cold).

Instance count: 13 (5 MOS, 4 MIM, 4 res_high_po).

Figures:
- Load on a tank node at 3.2 GHz: 5.1 fF and 276 kohm in parallel (`unit_peak_det_settle`, tt).
- Settling: from rest at code 15, vpk within 5 mV of its final value after 16.4 ns; after a step from code
  15 to code 8 at 150 ns, within 5 mV after 11.9 ns (`unit_peak_det_settle`, tt).
- Levels: vth 0.694 V (tt), 0.703 (ss_hot), 0.638 (ss_cold), 0.690 (ff_cold); vpk from 0.478 V (zero
  amplitude, tt) to 0.817 V (code 15, ff_cold); both inside 0.3-1.4 V (`unit_peak_det_trim`).

### The threshold and why
k = 0.175 puts the trip point at about 80% of the code-15 amplitude at tt. The table shows no sharp knee: in
band 8 the amplitude falls by 0.02-0.03 V a code from 15 to 11 (the swing is pinned near vosc: voltage
limited) and by 0.05-0.12 V a code below 8 (current limited). The trimmed code lands on the bend: tt 9
(amplitude 86% of full gain), ss_cold 7 and ff_cold 7 (80-84%), ss_hot 13 (95%: at Q 8.5 the core never
pins at vosc). Excess gain at the trimmed code scales about as code/15: tt 7.1 x 9/15 = 4.3 against 7.1 at
full gain, which is the reduction the stretch row trim_noise_gain asks the budget to turn into 3 dB at
100 kHz ("Flicker Noise Up-Conversion due to Harmonic Distortion in Van der Pol CMOS Oscillators", Bonfanti
et al., sections V-VI: up-conversion falls with excess gain). A higher threshold would leave code 15 at
ss_hot with less than the 33 mV it has now (3 x the comparator's 10 mV offset); a lower one would trim tt
and the cold corners into the current-limited regime, with more frequency shift from the trim and less
amplitude margin against Q falling with temperature after calibration (R10).

## Design failures

In "pinclock: design failures", section "The oscillator: osc_core, peak_det".

## Open problems

1. Instance count: osc_core has 63 instances against the brief's 40. The structure asked for needs at least
   32 in the fingers alone (4 x [2 NMOS + 2 PMOS + 2 source switches + a 2-device inverter]); a symmetric
   MIM bank with NMOS switches and a defined off state needs 5 a bit (20); the varactor 6; tank bias 2. The
   MOS count (38) is what sets the cost per time step; the 25 passives are linear.
2. Temperature drift (case 1): -135 MHz at tt from -40 to 125 C at fixed codes against half-ranges of
   24-89 MHz: margin -70 MHz. Ways out, for the lead: recalibrate when the window comparators flag vtune
   (auto_recal), or bias the varactor gates from a |Vtp|-tracking voltage instead of vss (cancels the
   varactor's 50 MHz and centres its C-V at every corner), and keep the finger capacitance down.
3. Trim shift: +68 MHz from code 15 to the trimmed code at tt (2.4 band steps), more at the corners that trim
   lower (ss_cold and ff_cold trim to 7). The band check (at most two moves) leaves vtune off centre.
4. Power: 3.99 mA from vosc at the trimmed code at tt (7.2 mW from 1.8 V) against 3.6 mA budgeted; 4.77 mA at
   ss_hot (code 13); 5.2-5.4 mA at code 15.
5. Tuning at tt sits 0.7-1.6% above the plan at the trimmed code (2.95-3.53 GHz against 2.93-3.47); the
   code-15 table is 2.88-3.44 GHz. The tuning, overlap and slope figures at ss_hot, ss_cold and ff_cold, and
   the drift there, were not run (see above); excess gain, amplitude and trim were run at all four.
6. Margin of code 15 at ss_hot: vpk - vth = +33 mV in band 8; lower bands at ss_hot have lower amplitude
   (excess gain 3.65 in band 0 against 4.49 in band 8) and were not run through the detector.
7. peak_det has a seventh port, vbn (see below); the top level must wire it.

## Found wrong or inconsistent in files this group may not touch

- pinclock: architecture, section Blocks, gives peak_det the ports `vosc vss tp tn vpk vth`, but the same
  document (section Supplies) and pinclock: block interfaces (section Bias) feed peak_det from vbn_osc. The
  cell adds `vbn` as a seventh, last port; pinclock_analog must connect it to ldo_osc's vbn.
- The common brief's note "lvt lengths from 0.35 um" holds for pfet_01v8_lvt only; nfet_01v8_lvt has model
  bins from L = 0.15 um (sky130A models_fet.spice).
- pinclock: specification, section 1 ("a small pfet_01v8 varactor") and architecture R5 (gate on the tank
  node) cannot meet row tuning_slope at vtune 0.4 V with a tail-less complementary core (tank common mode
  0.66 V): see failure 1. The cell keeps R5's inversion mode but AC-couples the gate.
- pinclock: design review R3 estimates 80 fF a node for switching off half the fingers; the measured trim
  shift (see Tuning) is larger than two band moves of the band check can absorb at every corner.
- The architecture's power budget gives the oscillator 6.5 mW (3.6 mA from vosc); the trimmed current is
  3.99 mA at tt (7.2 mW).
