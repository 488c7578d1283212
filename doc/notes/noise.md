# Noise budget notes: the oscillator's phase noise (estimates)

Package `budget/` (the equations, the ISF from kicks, the source file, integrals), command bench `noise`
(`benches/pll.py noise`, module `benches/pllbench/noise.py`, on the oscillator bench's deck `benches/osc.sp`),
unit tests `budget/tests/` (`make budget-test`, inputs `tests/cases/budget_*`). Every figure below is an
estimate of the noise budget, not a measurement of a part, and names its run: "noise run" is
`signoff sim signoff/pinclock.toml noise --corner CORNER` at the commit named in the table. Schematics;
the core is not drawn, so nothing here is extracted yet (the bench takes $SIGNOFF_NETLIST, which will
hold the extracted core once its layout key is set).

## Method

1. **Codes.** The calibration as the logic does it, on the oscillator bench: the model bench's
   `bench_calibration` (band search at finger code 15, gain trim from rest with amp_ok in 8 of 8
   samples, band check at the trimmed code, the trim again where the band moved; the decisions of
   `benches/pllbench/calibrate.py`), imported, not copied. The budget runs at the band and finger
   code it picks, vtune at vmid (0.9 V), and again at code 15 for the trim's gain.
2. **ISF from kicks.** The oscillator bench's deck (its copy in the run folder has the regulator's output
   reach vosc through a 0 V source, for the pushing run) with a current source on each noise node. From rest,
   8 ns to full swing, then 20 triangular kicks of 16 ps, 4 cycles and 1/20 of a cycle apart, so that their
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
5. **Groszkowski shift against finger code.** From the harmonics of v(tp) - v(tn) over the last 8
   cycles of a steady run at each of four codes (one below the trimmed code, the trimmed code, one
   halfway to 15, and 15), against the frequencies the oscillator bench itself measures at those
   codes (22 ns from rest, 8 periods from 18.5 ns, as the tuning bench counts them).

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

Groszkowski (same paper, section V: the reactive power of the harmonics balanced at the fundamental):

    (f - f0)/f0 = -1/2 sum_{n>=2} (n^2 - 1)/n (V_n/V_1)^2

and its flicker path: a slow current of the core's devices moves the harmonic content as a change of
the core's current does, so with s_G = d(f - f0)/dI_core (between adjacent codes of step 5: below the
trimmed code and at it, or the two highest for code 15) and the core's cycle-mean flicker current at
the finger sources, L(df) = s_G^2 S_fl,core(df) / (2 df^2).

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
- **The Groszkowski flicker path and the ISF mean** describe one mechanism two ways (the paper's
  sections III and V); the budget adds both, which can count the harmonic up-conversion twice
  (conservative). Both stay 10-20 dB under the total at 1 MHz.
- **Bias points.** The varactor gates and the bank midpoints sit at their DC bias, not their swing;
  the tank nodes' common mode at the slow sources' bias is the cycle's mean.
- **Validity.** L(df) is the linear estimate (small phase deviations): it passes 0 dBc/Hz near 1 kHz
  for the free-running oscillator, where the loop (2 MHz) takes over; the figures below are at 100 kHz
  and above.

Checks of the method (designer's runs at tt, band 8, code 9, with the bench's own deck code): the ISF
of tp with 5, 10 and 20 fC kicks agrees within 0.006 at every phase (Gamma_dc -0.153, -0.154, -0.158;
Gamma_rms 0.490-0.491), so the kicks are small; two kick sets a few picoseconds apart in phase give
Gamma_dc within about 0.01. The budget's own code is unit-tested on cases with known answers
(`make budget-test`: a kicked sinusoid whose ISF is known, harmonics with a known Groszkowski shift,
the flicker corner below and above the offset, flat spectra with known integrals, truncated inputs
that must raise).

## Results (estimates)

Noise runs `signoff sim signoff/pinclock.toml noise --corner CORNER` at commit 7a47129, on the drawn
core's extraction (re-centred; the whole PLL's configuration gives osc_core its layout), the four
corners side by side on 8 cores. Phase noise in dBc/Hz at the trimmed code at the band the calibration
picks, vtune 0.9 V; "by kind" sums the sources of a kind at 1 MHz (from each run's noise_sources.txt).

| corner | band, code | f0 GHz | pn_1mhz_dbc | without the supply | thermal | flicker (ISF mean) | Groszkowski | gate network | supply | Kvco (gates) MHz/V | pushing MHz/V, trimmed / 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 9, 8 | 3.2041 | -102.26 | -117.40 | -118.3 | -131.1 | -137.3 | -126.0 | -102.4 | -162.3 | -378.9 / -281.8 |
| ss_hot | 12, 11 | 3.2190 | -105.37 | -116.57 | -118.0 | -131.8 | -140.7 | -122.8 | -105.7 | -166.2 | -232.5 / -181.8 |
| ss_cold | 4, 7 | 3.2163 | -99.55 | -117.35 | -118.3 | -128.2 | -134.2 | -128.0 | -99.6 | -168.9 | -597.6 / -426.5 |
| ff_cold | 7, 6 | 3.2024 | -100.54 | -117.75 | -118.4 | -131.2 | -133.5 | -129.8 | -100.6 | -145.5 | -505.3 / -383.9 |

| corner | pn at 100 kHz, trimmed / code 15 | trim_gain_100k_db | shift span MHz (bench) | budget's Groszkowski shift over it MHz | shift_error_pct | Gamma of tp, dc / rms, trimmed | CPU min: calibration / budget / total |
|---|---|---|---|---|---|---|---|
| tt | -72.03 / -74.59 | -2.56 | 122.46 | 8.17 | 93.3 | -0.094 / 0.445 | 2.03 / 1.36 / 3.39 |
| ss_hot | -76.25 / -78.35 | -2.10 | 66.97 | 3.41 | 94.9 | -0.042 / 0.404 | 2.19 / 1.24 / 3.43 |
| ss_cold | -69.87 / -72.80 | -2.92 | 172.26 | 10.43 | 93.9 | -0.120 / 0.521 | 2.37 / 1.31 / 3.68 |
| ff_cold | -69.25 / -71.63 | -2.38 | 177.35 | 15.47 | 91.3 | -0.138 / 0.493 | 2.49 / 1.32 / 3.81 |

Rows: phase_noise_1mhz (at most -110 dBc/Hz) is missed at every corner, shift_tracking (at most 25%)
and the stretch row trim_noise_gain (at least 3 dB) too (signoff/pending; the design failures, the noise
budget, items 3-5). The phase noise by source at tt is in `doc/plots/noise_tt.png` (drawn by
`budget/plot.py` from that run's noise_sources.txt). On the first cut's schematic core (commit 746cff6)
the same bench gave -101.66 (tt), -104.34 (ss_hot) and -99.59 dBc/Hz (ss_cold) at 1 MHz.

With the quieter regulator (vosc's noise 7.0-9.1 nV/rtHz at 1 MHz; the regulator's notes, section A
quieter regulator) the same bench gives -112.01 (tt), -113.61 (ss_hot), -110.20 (ss_cold) and -110.60
dBc/Hz (ff_cold) at 1 MHz, and phase_noise_1mhz is met at every corner (`signoff sim
signoff/pinclock.toml noise --corner C -j 1`, commit 7d183f8). The supply's line is then -113.5 (tt),
-116.7 (ss_hot), -111.1 (ss_cold) and -111.5 dBc/Hz (ff_cold), still the largest term at tt, ss_cold and
ff_cold; the tables above are of the earlier regulator.

What the figures say:
- **The supply leads** at every offset from 10 kHz to 10 MHz: vosc's own noise (29 nV/rtHz at 1 MHz at
  tt, the regulator's; 2.8 uV/rtHz at 1 kHz, its flicker) through a pushing of -233 to -598 MHz/V at the
  trimmed codes. Without it the budget is -116.6 to -117.8 dBc/Hz at 1 MHz.
- **Next come the tank's thermal terms** (-118.0 to -118.4 dBc/Hz at 1 MHz) and the gate network
  (-122.8 to -129.8). The gate network's density comes from Rg's thermal noise and the bias node's, its
  flicker at 100 kHz from the bias devices.
- **Flicker through the ISF's mean** is 10-13 dB under the thermal terms at 1 MHz; the Groszkowski path
  is lower still (s_G = -2.3 to -6.1 MHz/mA).
- **Shift against finger code**: the Groszkowski shift is 3.4-15.5 MHz over the span between the codes,
  5-9% of what the bench measures; the rest is the fingers' capacitance following the swing.
- **Trim**: the trimmed code is 2.1-2.9 dB noisier at 100 kHz than code 15, not 3 dB quieter.

CPU (R12: 4 CPU-minutes a corner): 3.39-3.81 with the four corners and other benches running at once on
8 cores; the calibration on the oscillator bench takes 2.03-2.49 of them (band search at 15, trim, band
check, the trim again where the band moved), the budget 1.24-1.36 (12 kick runs of 33-35 ns, 8 runs of
22 ns, 100 .noise runs of 36 points, 3 ngspice processes). On the extracted core the core's current is
read as vosc's whole load through the series source (the core and the peak detector's bias), since the
extracted devices carry no schematic names; only its differences between codes enter (s_G).

## Open

- phase_noise_1mhz: met with the quieter regulator, 0.20 dB to spare at ss_cold; the supply's line leads there,
  and a lower pushing (osc_pushing) would give it room.
- shift_tracking: the budget's shift is the Groszkowski shift (the architecture's); the fingers' capacitance
  against the swing is not in it.
- trim_noise_gain (stretch): trim raises the noise here.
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
| oscillator | the noise budget (this note's method) at the model's band, finger code and locked vtune: the tank, the fingers, the gate network and the Groszkowski path, without the supply | \|E\|² |
| regulator | the same budget's supply line: vosc's .noise through the pushing (design review R8) | \|E\|² |
| output buffer | the same edges, from the tank buffer to clk_out with the ADC's 200 fF | (2πf0)² S_t/2, directly |

The regulator and the oscillator come from one run of the budget, so vosc's noise is counted once, in
the regulator's line. The budget runs at the codes and vtune the model locked at (the noise bench's runs
are at vmid), with the kicks spaced for 3.2 GHz; it costs one kick run for each of tp, tn and the largest
finger's two sources, their reference run, 40 .noise runs, the pushing run, two gate runs and one steady
run at the next code down for the Groszkowski slope.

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
- The oscillator's budget is this note's, with its known limits (above): 5.5 ps kick steps, and the
  Groszkowski shift from the tank's harmonics.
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
