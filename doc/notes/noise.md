# Noise budget notes: the oscillator's phase noise (estimates)

Package `budget/` (the equations, the ISF from kicks, the source file, integrals), command bench `noise`
(`benches/pll.py noise`, module `benches/pllbench/noise.py`, on the oscillator bench's deck `benches/osc.sp`),
unit tests `budget/tests/` (`make budget-test`, inputs `tests/cases/budget_*`). Every figure below is an
estimate of the noise budget, not a measurement of a part, and names its run: "noise run" is
`signoff sim signoff/pinclock.toml noise --corner CORNER` at the commit named in the table. The bench
takes $SIGNOFF_NETLIST, which holds the drawn core's extraction.

## Method

1. **Codes.** The calibration as the logic does it, on the oscillator bench: the model bench's
   `bench_calibration` (band search at finger code 15, gain trim from rest with amp_ok in 8 of 8
   samples, band check at the trimmed code, the trim again where the band moved; the decisions of
   `benches/pllbench/calibrate.py`), imported, not copied. The budget runs at the band and finger
   code it picks, vtune at vmid (0.9 V), and again at code 15 for the trim's gain.
2. **ISF from kicks.** The oscillator bench's deck (its copy in the run folder has the regulator's output
   reach vosc through a 0 V source, for the pushing run, and the coil through one at each tank node, for the
   describing function of step 5) with a current source on each noise node, at a 1.4 ps step (214 steps a
   cycle at 3.33 GHz; 1.5 ps stalled in five of the eight model and noise runs of the CI run of commit
   d022fca). ngspice can stall at one kick's breakpoint at one step and not at another
   ("Timestep too small"); the code's kick runs are then all redone at 1.3 ps,
   and the bench prints the stall. From rest, 8 ns to full swing, then 20 triangular kicks of 16 ps, 4 cycles and 1/20 of a cycle apart, so that their
   phases sweep one cycle: one transient a node (tp, tn, the source of the largest finger that is on for
   the NMOS and for the PMOS side, and at the trimmed code vosc) and one reference run with the same sources at zero (the same
   breakpoints, so the same time steps until the first kick). Charges: 10 fC on a tank node, 20 fC on a
   finger's source, 200 fC on vosc. The difference of the zero crossings of v(tp) - v(tn) steps at
   each kick; the step is read over the last two rising and two falling crossings before the next
   kick, Gamma(phi) = q_max dphi / dq (budget/isf.py), phi = 0 at the rising zero crossing of the
   differential tank voltage. A kick's slow tail (a common-mode or a bias that relaxes over
   nanoseconds) falls into the following kicks' readings, so the ISF's mean over the kicks keeps it,
   but its shape is smeared; tails that outlast the run are lost.
3. **Device spectra at the cycle's bias points.** The same deck without KLU (KLU breaks .noise) and
   without its .save list; at 10 phases of the reference run's last cycle every noise node (tp, tn,
   vosc, each finger's two sources) is held at its value there through a noiseless 1 mohm resistor,
   and .noise (1 kHz to 10 GHz, 5 points a decade) gives the density of the current into each held
   node or group (the four NMOS finger sources together, the four PMOS ones together). The flicker
   part is the sum of the generators ngspice names `1overf`; the thermal part is the rest, taken at
   the carrier (where white noise folds into phase noise and where the coil's series loss appears as
   4kT/R_p). The varactor gates, the band bank's midpoints and vtune are not held: their DC operating
   point stands in for their swing.
4. **Slow sources.** The varactor's gate network (Rg, the va follower, the vd diode) and the supply
   change the frequency through a gain, over many cycles: a kick read a few cycles later cannot show
   them. Their voltage densities come from .noise at the cycle's mean bias (tank nodes held at their
   common mode): the common mode of each part's two gates with vosc held (so that the supply is not
   counted twice), their sum (for the two parts' cross-spectrum: vd feeds part B and, through the
   follower, va and part A), and vosc itself. Each part's gain from its gates, K_A and K_B, comes from
   two runs at the trimmed code with 30 uA into each gate of one part (through its Rg: 40-90 mV on the
   gates), solved for both parts since each run moves both; -(K_A + K_B) is the gates' share of Kvco
   (the diffusions' junctions on vtune tune too). The pushing comes from a run with vosc 10 mV below
   the regulator's output (the series source) against the same run without it, at both codes.
5. **Shift against finger code.** From a steady run at each of four codes (one below the trimmed code,
   the trimmed code, one halfway to 15, and 15; 22 ns from rest at the oscillator bench's 5.5 ps step):
   over its last 8 cycles, the harmonics of v(tp) - v(tn) and of the current that the coil's load (the
   core, the peak detector and the tank buffer) draws from the tank, (i_tp - i_tn)/2. They give the
   core's describing function (below), against the frequencies the oscillator bench itself measures at
   those codes (22 ns from rest, 8 periods from 18.5 ns, as the tuning bench counts them).

## Equations (budget/phase_noise.py)

For a noise node n with ISF Gamma_n(phi) and a stationary current density i_n^2/df, Hajimiri and Lee:

    L(df) = Gamma_rms,n^2 (i_n^2/df) / (2 q_max^2 (2 pi df)^2)

and for its flicker part the same with Gamma_dc,n, so that its 1/f^3 corner lies at
f_1/f (Gamma_dc/Gamma_rms)^2. The sources follow the cycle (their density at phase phi is the .noise
at that bias point), so each enters through its effective ISF:

    white:   Gamma_rms^2 i_n^2   ->  mean_phi( Gamma_n(phi)^2 S_th,n(phi) )
    flicker: Gamma_dc^2 i_f^2    ->  mean_phi( Gamma_n(phi) sqrt(S_fl,n(phi, df)) )^2

(Bonfanti, Pepe, Samori, Lacaita, "Flicker Noise Up-Conversion due to Harmonic Distortion in Van der
Pol CMOS Oscillators", section III: a slow tone times the modulating function, through the ISF's
mean.) q_max = C_tank V_1 (the differential tank capacitance against the coil's 1.5 nH at the
oscillation frequency, times the fundamental of v(tp) - v(tn)); it only normalises Gamma, since
Gamma/q_max = dphi/dq.

A slow source x through its gain K = df/dx (narrow-band FM, S_phi = K^2 S_x/df^2):

    L(df) = K^2 S_x(df) / (2 df^2)

**The frequency of a distorted swing.** Groszkowski's shift (same paper, section I, equation (1),
and section V) is an energy balance. Across a linear tank (L, C, G) a memoryless element i = g(v)
stores no energy over a cycle, <g(v) dv/dt> = 0. Multiplying the tank's node equation by dv/dt and averaging leaves
C <(dv/dt)^2> = <v^2>/L, so with V_n the harmonics of the differential tank voltage

    (f/f0)^2 = sum_n V_n^2 / sum_n n^2 V_n^2,   (f - f0)/f0 ~ -1/2 sum_{n>=2} (n^2 - 1) (V_n/V_1)^2

For Van der Pol's oscillator (third harmonic eps/8) this is the known -eps^2/16. The budget first
carried a factor 1/n in each term (the reactive power balanced harmonic by harmonic, without the
weight n that dv/dt gives it), which put the third harmonic's shift 3 times low.

The core is not memoryless: its devices' charge follows the swing. The same balance holds with the
capacitance that the core's current i into the tank's load shows over the cycle,

    C_core = <i dv/dt> / <(dv/dt)^2> = sum_n n Im(I_n V_n*) / (w sum_n n^2 |V_n|^2)

which is zero for a memoryless element and C for a capacitor C. So the core's large-signal describing
function gives the frequency

    f = sqrt(sum_n V_n^2 / sum_n n^2 V_n^2) / (2 pi sqrt(L_eff (C_coil + C_core)))

with the coil's 1.5 nH, its 12.5 fF differential capacitance and its series loss seen in parallel at
w, L_eff = L (1 + (R/wL)^2) (the coil cell's values, read from its netlist, and the corner's coil Q).
We use the energy-weighted C_core rather than the fundamental's quadrature current alone, Im(I_1/V_1)/w:
a memoryless element's fundamental has a quadrature part whenever the swing has harmonics, so that
figure would count Groszkowski's shift twice. The budget's shift between codes is the change of f; its
Groszkowski part is the change of the square root's factor, the rest is the change of C_core.

**The flicker path of the core's current.** A slow current of the core's devices moves the swing, and
the swing moves both parts of f, as a change of the core's current does between codes. With
s_G = df/dI_core between adjacent codes of step 5 (below the trimmed code and at it, or the two highest
for code 15), from the whole f, and the core's cycle-mean flicker current at the finger sources,
L(df) = s_G^2 S_fl,core(df) / (2 df^2) (the source core_groszkowski of noise_sources.txt, kind
groszkowski, keeps its name in the file's format).

The sources are taken as uncorrelated and their L added.

## What the budget leaves out or bounds (estimates)

- **The finger sources** are kicked at the largest finger that is on; the other fingers, scaled copies,
  are taken to have the same ISF, and their currents are summed into the same group.
- **Correlation.** A device between two noise nodes (a finger between tp and its source) injects
  correlated currents into both; the budget adds them as uncorrelated.
- **The gate network** is one source: K_A^2 S_A + K_B^2 S_B + 2 K_A K_B Re(S_AB), with the parts'
  gains from their gates at the trimmed code (used at code 15 too) and their cross-spectrum from the
  density of the sum, S_AB = (S_A+B - S_A - S_B)/2. The gains come from 40-90 mV steps of the gates:
  large signal, an estimate.
- **vosc's kick.** Its ISF is nearly constant (0.008-0.013 over the cycle): the kick reads the start
  of the pushing only, and the regulator holds a low-impedance node, so the supply enters the budget
  through the pushing and its voltage density; the kick's ISF is printed, not added.
- **The flicker path of the core's current and the ISF mean** describe one mechanism two ways (the
  paper's sections III and V); the budget adds both, which can count the harmonic up-conversion twice
  (conservative). The ISF's mean stays 10-13 dB under the total at 1 MHz; the path of the core's current
  no longer does (Results).
- **The path's slope between codes.** s_G is taken between finger codes, as the whole shift moves
  there. A code step also changes which devices carry the current (from code 7 to 8 every finger
  switches) and so the capacitance at any swing, which a slow current at one code does not. The local
  slopes over the four codes are printed, so the spread is seen (Results).
- **Bias points.** The varactor gates and the bank midpoints sit at their DC bias, not their swing;
  the tank nodes' common mode at the slow sources' bias is the cycle's mean.
- **Validity.** L(df) is the linear estimate (small phase deviations): it passes 0 dBc/Hz near 1 kHz
  for the free-running oscillator, where the loop (2 MHz) takes over; the figures below are at 100 kHz
  and above.

Checks of the method. The kick runs, with the bench's own kicks (its charge, width, spacing and phases,
`kick_pwl` and `kick_times`) and its reading (budget/isf.py), are run on an ideal differential tank in
ngspice (1.5 nH, 3.3 pF from each node to ground, 300 ohm, a tanh element of 6.7 mS limited at 2.4 mA,
about 0.9 V differential like the core's swing), kicked at tp. Its ISF is known: Gamma_dc is 0 by
symmetry and, for its near-sinusoid, Gamma = cos(phi)/2 against q_max = C_diff V_1 (Gamma_rms 0.354).
The unit test (`budget/tests/test_ideal_tank.py`) holds the bench's step to |Gamma_dc| < 0.005 and
Gamma_rms within 3%. Against the step (designer's runs of that test's `kick_run(step)`, 10 fC kicks):

| step ps | steps a cycle | Gamma_dc | Gamma_rms | largest error against cos(phi)/2 |
|---|---|---|---|---|
| 5.5 | 57 | +0.0731 | 0.3286 | 0.161 |
| 3.0 | 104 | -0.0019 | 0.3508 | 0.018 |
| 1.5 | 208 | -0.0039 | 0.3509 | 0.018 |
| 0.5 | 625 | -0.0034 | 0.3501 | 0.017 |

The 0.003 left at fine steps is the kick's own second order: it grows with the charge (-0.0062 at 20
fC, 1.5 ps) and is 0.010 at 10 fC when the tank swings 0.25 V (the kick then 1.2% of the swing, not
0.3%). On the drawn core at tt the finer step moves Gamma_dc of tp from -0.094 to -0.091.

The old checks (designer's runs at tt, band 8, code 9, with the bench's own deck code): the ISF
of tp with 5, 10 and 20 fC kicks agrees within 0.006 at every phase (Gamma_dc -0.153, -0.154, -0.158;
Gamma_rms 0.490-0.491), so the kicks are small; two kick sets a few picoseconds apart in phase give
Gamma_dc within about 0.01. The budget's own code is unit-tested on cases with known answers
(`make budget-test`: a kicked sinusoid whose ISF is known, harmonics with a known Groszkowski shift in
both orders (the third above the fifth and the fifth above the third), Van der Pol's oscillator
integrated directly (scipy) against its closed form -eps^2/16 at eps 0.1 and 0.3, a tank with a tanh
element integrated directly with odd harmonics and, offset, with the second above the third, the
describing function of the same tank with a nonlinear capacitor across it, the flicker corner below
and above the offset, flat spectra with known integrals, truncated inputs that must raise). On
those runs the energy balance gives Van der Pol's integrated frequency within 8e-8 and the tanh tank's
within 2e-7 (relative); the old form with its 1/n gives a third of Van der Pol's shift (-0.00187
against the integrated -0.00558 at eps 0.3). With the capacitor (c_n v^2, C_core 0.064 of the tank's)
the describing function gives the integrated frequency within 1e-8, where the harmonics alone miss it
by 3.1%.

## Results (estimates)

Noise runs `signoff sim signoff/pinclock.toml noise --corner CORNER --out /work/runs/budget_noise_CORNER_6d486dc
-j 1` at commit 6d486dc, on the drawn core's extraction, one corner after another (ss_hot, ss_cold,
ff_cold, tt) with other work on the machine (load average 3.5-6.7 on 8 cores). The same runs at commit
f62c4be (the kick runs' retry; folders budget_noise_CORNER_f62c4be) printed the same figures at every
corner, none stalled, and took 4.62-5.45 CPU-minutes. The design is main's as of
commit 8bc4844 (the regulator, the core's bits and the pushing are being changed beside this work). Phase
noise in dBc/Hz at the trimmed code at the band the calibration picks, vtune 0.9 V; "by kind" sums the
sources of a kind at 1 MHz (from each run's noise_sources.txt). "Core current" is the flicker path of the
core's current through s_G (the Equations).

| corner | band, code | f0 GHz | pn_1mhz_dbc | without the supply | thermal | flicker (ISF mean) | core current | gate network | supply | Kvco (gates) MHz/V | pushing MHz/V, trimmed / 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 9, 8 | 3.2070 | -101.14 | -107.39 | -118.3 | -131.2 | -107.8 | -125.9 | -102.3 | -164.6 | -382.3 / -284.4 |
| ss_hot | 12, 11 | 3.2219 | -104.20 | -110.23 | -118.0 | -131.7 | -111.4 | -122.7 | -105.4 | -168.2 | -239.6 / -187.4 |
| ss_cold | 4, 7 | 3.2193 | -99.14 | -109.71 | -118.3 | -128.2 | -110.5 | -127.8 | -99.5 | -174.2 | -603.5 / -429.4 |
| ff_cold | 7, 6 | 3.2053 | -99.78 | -107.49 | -118.4 | -131.0 | -107.9 | -129.6 | -100.6 | -150.4 | -507.4 / -383.9 |

The shift against finger code, from one code below the trimmed code to 15: the bench's, the budget's
(the describing function), its Groszkowski part (the harmonics' factor alone) and the change of the
load's capacitance over the cycle; the describing function against each steady run's own frequency;
s_G at the trimmed code (to the code below) and at 15 (to the code below it), and the local slopes
over the four codes in order.

| corner | codes | bench MHz | budget MHz | Groszkowski part MHz | C_core change fF | shift_error_pct | describing function against the run, MHz | s_G MHz/mA, trimmed / 15 | local slopes MHz/mA |
|---|---|---|---|---|---|---|---|---|---|
| tt | 7, 8, 11, 15 | 122.46 | 122.74 | 27.58 | -95.8 | 0.2 | +1.5 to +1.6 | -104.1 / -46.7 | -105, -68, -47 |
| ss_hot | 10, 11, 13, 15 | 66.97 | 67.14 | 11.19 | -54.8 | 0.3 | +1.5 to +1.7 | -68.5 / -49.5 | -69, -63, -49 |
| ss_cold | 6, 7, 11, 15 | 172.26 | 173.20 | 34.35 | -143.5 | 0.5 | +1.4 to +1.7 | -93.0 / -73.9 | -92, -92, -74 |
| ff_cold | 5, 6, 10, 15 | 177.35 | 177.69 | 52.83 | -126.3 | 0.2 | +1.4 to +1.7 | -103.1 / -46.8 | -103, -66, -47 |

| corner | pn at 100 kHz, trimmed / code 15 | trim_gain_100k_db | Gamma of tp, dc / rms, trimmed | CPU min: calibration / budget / total |
|---|---|---|---|---|
| tt | -70.90 / -73.97 | -3.07 | -0.091 / 0.449 | 2.12 / 2.84 / 4.96 |
| ss_hot | -74.85 / -77.00 | -2.15 | -0.050 / 0.406 | 1.98 / 3.08 / 5.07 |
| ss_cold | -69.43 / -71.95 | -2.52 | -0.116 / 0.517 | 1.93 / 3.05 / 4.98 |
| ff_cold | -68.62 / -71.29 | -2.68 | -0.136 / 0.495 | 2.45 / 2.96 / 5.41 |

Rows: shift_tracking (at most 25%) is met at every corner. phase_noise_1mhz (at most -110 dBc/Hz) is
missed at every corner, and so is the stretch row trim_noise_gain (at least 3 dB) (signoff/pending; the
design failures, the noise budget, items 3, 5 and 10). The phase noise by source at tt is in
`doc/plots/noise_tt.png` (drawn by `budget/plot.py` from that run's noise_sources.txt). Before the
correction (commit 7a47129, the same design) the budget gave -102.26, -105.37, -99.55 and -100.54 dBc/Hz
at 1 MHz, -116.6 to -117.8 without the supply, and its Groszkowski path -133.5 to -140.7.

With the quieter regulator (vosc's noise 7.0-9.1 nV/rtHz at 1 MHz; the regulator's notes, section A
quieter regulator) the bench before the correction above gave -112.01 (tt), -113.61 (ss_hot), -110.20
(ss_cold) and -110.60 dBc/Hz (ff_cold) at 1 MHz (`signoff sim signoff/pinclock.toml noise --corner C -j
1`, commit 7d183f8, a branch without the correction), with the supply's line at -113.5 (tt), -116.7
(ss_hot), -111.1 (ss_cold) and -111.5 dBc/Hz (ff_cold). With the correction the core's own terms alone
are -107.4 to -110.2, so the row stays missed; the tables above are of the earlier regulator.

What the figures say:
- **The describing function follows the bench.** Its frequency is 1.4-1.7 MHz above each steady run's
  own (0.05%), at every code. The budget's shift tracks the bench's within 0.2-0.5% of the span. Its
  C_core is measured on the same circuit, so the row checks the budget's model of the tank (the coil, the
  energy balance, the harmonics read at the bench's step), not a prediction from the devices' models. What
  it adds is the split into the harmonics' part and the capacitance's, and the slope of the flicker path.
  The 0.05% is about what the trapezoidal rule costs at the bench's 5.5 ps: it runs an LC slow by
  (wh)^2/12, 0.10% (3.3 MHz) at 3.2 GHz, against 0.008% at 1.5 ps. The same code at tt reads 3.2070 GHz in
  the 1.5 ps reference run and 3.2034 GHz in the 5.5 ps steady run. Between codes it cancels.
- **Most of the shift is the load's capacitance.** Over the span the capacitance that the core, the peak
  detector and the tank buffer show over the cycle grows by 55-144 fF (3-9% of the tank's) with the
  finger code. The harmonics' part, with the balance's corrected weights, is 17-30% of the span.
- **The core's current path now counts at 1 MHz.** s_G from the whole shift is -47 to -104 MHz/mA,
  15-30 times the old harmonic slope, so the path rises 24-30 dB: -107.8 to -111.4 dBc/Hz at 1 MHz by
  itself at the trimmed codes. Without the supply the budget is now -107.4 to -110.2 dBc/Hz, 6.3 (ss_hot)
  to 10.3 dB (ff_cold) worse than before. At tt and ff_cold this path alone misses the row.
- **Which devices.** A designer's .noise at tt (band 9, code 8, the ten bias points of the bench's
  cycle; only finger 3 on) splits the core's cycle-mean flicker current at 1 MHz: 51.1 pA/rtHz at the
  NMOS sources and 20.8 at the PMOS ones. Of the sum's power, finger 3's NMOS source switch
  (nfet_01v8 64/0.15, the kit's minimum length) gives 45%, its NMOS pair (lvt 112/0.15 a side) 40%, its
  PMOS pair (lvt 168/0.35 a side) 11% and its PMOS switch 1.4%.
- **The slope between codes is an upper estimate at the low codes.** From code 7 to 8 (tt) every finger
  switches, and the slope is -105 MHz/mA against -68 between codes 8 and 11. With the middle slope the
  path would be 3.7 dB lower at tt and 3.9 dB at ff_cold (-111.5 and -111.8 dBc/Hz), within 2 dB of the
  row.
- **The supply still leads the total** at every corner: -99.5 to -105.4 dBc/Hz at 1 MHz, through the
  pushing.
- **Trim**: the trimmed code is 2.2-3.1 dB noisier at 100 kHz than code 15, not 3 dB quieter. The core's
  current path adds to it: s_G is 1.3-2.2 times larger at the trimmed code than at 15.
- **The kick step**: at 1.5 ps Gamma_dc of tp at tt is -0.091 (-0.094 at 5.5 ps, commit 7a47129).

CPU (R12: 4 CPU-minutes a corner): 4.96-5.41, with other work on the machine. The calibration on the
oscillator bench takes 1.93-2.45 of it, the budget 2.84-3.08 (1.24-1.36 before). The budget's kick runs
(12 of 33-35 ns) now take 200 steps a cycle; the rest is 6 steady runs of 22 ns, 2 pushing and 2 gate
runs, 100 .noise runs of 36 points, 3 ngspice processes. On the extracted core the core's current is
read as vosc's whole load through the series source (the core and the peak detector's bias), since the
extracted devices carry no schematic names; only its differences between codes enter (s_G).

The designer's device split: `python3 /work/runs/budget_devices_tt/devices.py` on the tt run's header
and cells (the bench's KickDeck and NoiseDeck at band 9, code 8; .noise at 1 MHz at the ten bias points
of a 22 ns steady run, each 1overf generator into the held NMOS and PMOS source groups).

## Open

- phase_noise_1mhz: the supply's line leads (the pushing, osc_pushing, or the regulator's noise must fall),
  and the core's current path is now at the row by itself at tt and ff_cold: the core's flicker at its
  sources (the NMOS source switch and the NMOS pair, at 0.15 um) or the load capacitance's dependence on
  the swing must fall about 3 dB for the core's own terms to reach the row at tt and ff_cold, and more to
  leave the supply room.
  The quieter regulator puts the supply's line at -111.1 to -116.7 dBc/Hz (the regulator's notes, section
  A quieter regulator).
- trim_noise_gain (stretch): trim raises the noise here.
- CPU: the noise bench is 1.0-1.4 CPU-minutes over R12's 4 (r12_cpu_noise).
- The model bench's random jitter takes the oscillator's line from this budget: it has not been run with
  the corrected flicker path and the finer kicks. A designer's check of its oscillator line alone
  (`jitter.oscillator` at tt, band 9, code 8, vtune 0.915 V, the model's lock at commit 778d76f; on the
  tt noise run's header and cells, commit f62c4be) runs, after a stall at 1.5 ps redone at 1.4 ps: the
  free-running line without the supply is -78.5, -108.3 and -135.2 dBc/Hz at 100 kHz, 1 MHz and 10 MHz,
  and it took 1.9 CPU-minutes (0.48 in the model bench before), so r12_cpu_model will grow by about 1.4.
- The file noise_sources.txt of each run (budget/spectra.py's format) is for the loop's random jitter;
  the model bench does not read it yet.

## The PLL's random jitter (estimates)

The specification's random jitter is the output's phase noise, summed over every source of the budget
and integrated from 10 kHz to 50 MHz. We take each source at the corner to clk_out through the model's
loop at the point where the model locks, and add them as uncorrelated. The model bench does it after its
cold start (`benches/pllbench/jitter.py`, called at the end of `run_model`); the formulas are in
`budget/pll.py` and `budget/loop.py`, the decks in `model/decks/model_jitter_*.sp`. Every figure in this
section is an estimate, not a measurement of a part.

### The loop

The cold start prints its open-loop gain G(f) = Icp Z Kvco Hgate/(N s) exp(-s td), the one its bandwidth
and margin come from, at the codes and vtune it locked at, from 10 kHz to 1 GHz with 40 points a decade
(`open_loop F RE IM` lines in cold.log). `budget/loop.py` reads it and gives the tracking transfer
H = G/(1+G) and the error transfer E = 1/(1+G), with log|G| and its phase interpolated in log f. Its unit
test checks a second-order loop worked by hand (`budget/tests/test_loop.py`).

### The sources

| Source | What the bench measures | To the output |
|---|---|---|
| reference | nothing: the specification's crystal, -135 dBc/Hz at 1 kHz, -150 at 10 kHz, -158 from 100 kHz | N² \|H\|² |
| pump | .noise of the pump's output current, held at the locked vtune, on the clock regulator, with its source alone on and with its sink alone on (`model_jitter_pump.sp`): 1 kHz-100 MHz, and at k·fref for k = 1-100 | each side through its window in lock, then (2πN/icp)² \|H\|²/2 |
| filter | .noise of the varactor's voltage (vtune less its gate) from R1 and R3 as the lpf's netlist has them, with the table's capacitors and gate network, loop open | Kvco² S/(2f²) \|E\|² |
| divider and detector | the clock path's edges: one transient, then each signal node held at its crossing (below) | (2πf0)² S_t/2 \|H\|² |
| oscillator | the noise budget (this note's method) at the model's band, finger code and locked vtune: the tank, the fingers, the gate network and the flicker path of the core's current, without the supply | \|E\|² |
| regulator | the same budget's supply line: vosc's .noise through the pushing (design review R8) | \|E\|² |
| output buffer | the same edges, from the tank buffer to clk_out with the ADC's 200 fF | (2πf0)² S_t/2, directly |

The regulator and the oscillator come from one run of the budget, so vosc's noise is counted once, in
the regulator's line. The budget runs at the codes and vtune the model locked at (the noise bench's runs
are at vmid), with the kicks spaced for 3.2 GHz; it costs one kick run for each of tp, tn and the largest
finger's two sources, their reference run, 40 .noise runs, a steady run at the locked code (the base of
the pushing run and the two gate runs) and one at the next code down for the slope of the core's
current path (s_G).

**The pump's window.** The pump steers its current to the filter only while the detector's output is
on. In lock the detector's up, which drives the pump's sink, is on for the reset pulse plus the locked
phase error (e_lock, the divided clock late), and dn, which drives the source, for the reset pulse: 4.6%
and 3.7% of the period at tt, 7.1% and 5.1% at ss_cold. A stationary noise seen through a window of
duty d has the mean spectrum sum_k d² sinc²(kd) S(f - k fref). We take S at the offsets for k = 0 and
at the hundred lines k fref from the second .noise sweep, and the tail past them at the last line's
level. A white noise falls by d, a slow one (flicker, a bias line filtered below fref) by d². At tt the
source side gives 129 pA/rtHz at 1 MHz when on, about three quarters of it from the clock regulator's
bias unit device (xmn1, whose vbn_clk biases the pump); at 10 kHz the pump's own lvt mirror (xmnd, xmno)
leads, with its flicker (a designer's .noise of that deck at tt, source side on, by device).

**The edges.** A node that an edge moves at the slope s crosses its mid level late by v_n/s, with v_n the
voltage that the noise current leaves on it during the edge's window t_w (its swing over s). After the
transient (100 steps a cycle at 3.2 GHz; 200 gave the same figures within 1% at tt), every signal node
of the path (a node that drives a transistor's gate, a nested cell's port, or a net between cells) is
held at its value at one node's crossing through 1 mohm, with the tank, the supply and the bias at
theirs, and .noise of the current into that node, with its own hold as the input, gives the noise
density and the node's admittance: its conductance G at 10 kHz and its capacitance C at 100 GHz.
A stack's inner nodes and a pair's tail are left to the operating point, so that a stack's noise reaches
the node it drives. Then <v_n²> = S_i/(4C(G + C/(2 t_w))) for the white part and v_n = i/(G + C/t_w)
for the slow part (budget/pll.py). A path's nodes are those from which a change reaches its targets: the
pump's four switch nets for the divider and the detector, clk_out for the buffer. So the detector's wide
flag does not count, but its reset path does. Each node counts once a period of its path: once a
reference period for the divider and the detector (one edge of each stage makes the divided edge), once
an output period for the buffer. The tank buffer counts in both. The reference pin is the divided clock
delayed by 0.1 ns, brought to 0/vdd and fed through 50 ohm, and it starts at its mean, so that the
receiver's coupling starts charged as in a running loop. The first edge of each node in the read
window (2.5 ns before the first divided edge to 3 ns after it) is its edge; the first rising one where
there is one. A chain's nodes alternate, so this samples both kinds of edge along it.

### What it leaves out or bounds

- The edges are counted conservatively. Every node is taken as if in series with the edge that matters,
  with sensitivity 1. The detector's reset path counts too, although a reset common to both sides cancels
  in the net charge.
- The clock regulator's noise on the clock path's delays is not counted: the hold deck's vclk is a
  source. The pump's noise while both sides are off is not counted either.
- The tank buffer's noise is taken as independent in the divided clock and at clk_out.
- The oscillator's budget is this note's. The table below was made with the budget before its
  correction (kicks at 5.5 ps, the Groszkowski shift with its 1/n, and s_G from the harmonics alone). The
  corrected flicker path raises the oscillator's own line (Results above); the model bench has not been
  run with it.
- The reference receiver's input edge is the divided clock's through 50 ohm: its swing over its slope is
  95 ps at tt and 67-130 ps at ss_cold (falling, rising), against the loop deck's 100 ps crystal edges.

### Results (estimates)

Model runs `signoff sim signoff/pinclock.toml model --corner CORNER` at commit 778d76f, two corners at a
time with other work on the machine (load average 3-4 on 8 cores); the drawn core's extraction in every
oscillator deck. rms jitter in ps over 10 kHz to 50 MHz at clk_out, and the output's phase noise.

| corner | band, code | vtune V | rj_ps | reference | pump | filter | divider, detector | oscillator | regulator | buffer | L at 100 kHz / 1 MHz / 10 MHz, dBc/Hz |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 9, 8 | 0.915 | 0.570 | 0.063 | 0.259 | 0.063 | 0.217 | 0.094 | 0.440 | 0.022 | -105.8 / -107.6 / -124.6 |
| ss_hot | 11, 11 | 0.804 | 0.532 | 0.066 | 0.272 | 0.073 | 0.255 | 0.101 | 0.351 | 0.024 | -106.3 / -109.3 / -125.4 |
| ss_cold | 3, 7 | 0.807 | 0.996 | 0.051 | 0.401 | 0.059 | 0.240 | 0.112 | 0.869 | 0.035 | -99.7 / -101.7 / -124.4 |
| ff_cold | 7, 6 | 0.911 | 0.699 | 0.057 | 0.254 | 0.051 | 0.247 | 0.097 | 0.589 | 0.022 | -104.2 / -104.0 / -124.2 |

| corner | pump duty, sink / source | pushing MHz/V | divider and detector: nodes, edge rms fs | buffer: nodes, edge rms fs | CPU min: pump / oscillator / edges / the whole bench |
|---|---|---|---|---|---|
| tt | 0.046 / 0.037 | -375.9 | 57, 671 | 14, 121 | 0.01 / 0.48 / 0.41 / 4.63 |
| ss_hot | 0.053 / 0.043 | -258.7 | 57, 748 | 14, 131 | 0.01 / 0.47 / 0.42 / 5.21 |
| ss_cold | 0.071 / 0.051 | -627.9 | 57, 896 | 13, 179 | 0.01 / 0.48 / 0.43 / 5.48 |
| ff_cold | 0.042 / 0.032 | -497.4 | 58, 860 | 14, 123 | 0.01 / 0.49 / 0.43 / 4.88 |

Rows random_jitter (at most 1.5 ps) and random_jitter_stretch (at most 1.2 ps) are met at every corner;
the least room is at ss_cold (0.996 ps). The output's phase noise by source at tt is in
`doc/plots/pll_noise_tt.png` (drawn by `doc/plots/pll_noise.py` from that run's jitter_sources.txt),
beside `doc/plots/noise_tt.png`, the free-running oscillator's.

What the figures say:
- **The regulator leads** at every corner: vosc's noise through the pushing, peaked by the error
  transfer near the crossover. At ss_cold, where the pushing is -628 MHz/V, it is 0.87 of the 1.00 ps.
  The pushing (osc_pushing) is the lever: at the architecture's 80 MHz/V the line would fall about 5 to 8
  times.
- **The pump comes next** (0.25-0.40 ps), weighed by its on-time of 4-7% of the period. It is largest at
  ss_cold, where the reset pulse is longest and the loop's gain per ampere is lowest (icp 863 uA in lock).
- **The divider and the detector** give 0.22-0.25 ps, with every switching node counted in series.
- **The reference, the filter, the oscillator without its supply and the buffer** are under 0.12 ps each.
- CPU: the jitter adds 0.90-0.93 CPU-minutes a corner to the model bench, which ended at 4.63-5.48
  (design review R12: 6), measured under the load above.

The oscillator's own budget and these figures share the cause of phase_noise_1mhz's miss: the supply's
line.
