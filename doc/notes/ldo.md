# Regulator notes: ldo

Cell `blocks/ldo.spice`; unit benches `benches/unit/ldo_dc.sp`, `ldo_tran.sp`, `ldo_ac.sp`, `ldo_noise.sp`,
`ldo_start.sp` (each prints its own ngspice CPU time as `cpu_min`, through `benches/unit/ldo_cpu.py`).
Every figure below names its run: `signoff sim build/ldo.toml BENCH --corner CORNER` from the project root,
where build/ldo.toml is a designer's configuration (not committed) that lists the cell ldo and the five
benches unit_ldo_dc, unit_ldo_tran, unit_ldo_ac, unit_ldo_noise and unit_ldo_start with the four corners of
the limits file; unit_ldo_start is also in signoff/pinclock.toml, where the row ldo_start_us judges it. The
loads are ideal current sources or resistors; vbn drives one client unit device (nfet_01v8 w=2 l=1, drain
at 0.9 V) in the dc bench and nothing else. The schematic was simulated; there is no layout. Every MOS
device carries its junction areas by the house formula (section Wire loads; until commit 3ff6cca a device
of m > 1 carried half a stripe, w * 0.145 um and w + 0.29 um), and every internal net and output port but
vout an estimated wire load (section Wire loads), as the architecture asks since the first-cut review
(F6). The figures below were made before that change unless a figure names a later commit.

## ldo

Ports (the architecture's order): `vdd vss vout vbn en pgood`; one parameter, `vout_v=1.40` (the length of
the top divider resistor follows it).

Topology:
- Reference: beta multiplier (nfet_01v8 unit w=2 l=1 and 8 units over 8.35 kohm of res_high_po, lvt PMOS
  mirror l=4), 20 uA at tt. Its diode device is the vbn unit device itself. It runs whenever vdd is up (en
  gates only the output).
- Start-up: a node su, pulled up by a long pfet (1-2 uA) and pulled down by a quarter-unit sensor on vbn,
  drives an nfet from the mirror gate pg to vss. While vbn is low, su is high and the nfet pulls pg down,
  so the mirror feeds vbn as soon as vdd carries one PMOS and one NMOS threshold (1.2-1.4 V at ss_cold).
  Once the core carries 4-8 uA the sensor pulls su to 0.05 V and the nfet is off (below 1e-21 A in the op
  at every corner).
- vref = vbn through a 1.0 Mohm, 9.8 pF MIM filter (16 kHz), a decade below the 0.3 MHz edge of the noise
  band (design review R8).
- Fast start (first-cut review F15): while vout is below the pgood threshold or en = 0 (the comparator
  output pgb high), (1) a native switch ties vref to a replica of the vbn branch (two units of the same
  mirror device and diode, 26-40 uA), which charges the filter capacitor in about 0.3 us without loading
  vbn, and (2) an nfet connects 24.3 pF (MIM) from fb to vss, which makes the divider flat at its dc ratio
  (cff/(cff + 24.3 pF + the rest of fb) = 0.54), so vout rises straight to its value. In regulation (pgb 0.1 V)
  both are off: the filter alone sets vref, and the 24.3 pF hangs from fb on an open switch, so the loop,
  the rejection and the noise are those of the cell without them (tables below).
- Error amplifier: five-transistor, lvt NMOS pair (l = 0.5) with the fb side 11 times wider than the vref
  side (77 and 7 devices of 10 um). In weak inversion this puts fb n*kT/q*ln(11) = 0.11 V below vref, a PTAT
  step that cancels the +0.26 mV/K of the unit device's Vgs (20 uA is above its zero-TC current): vout holds
  within 1.1% over the corners with no extra branch. The tail is twelve units (212 uA at tt), for the
  pair's noise (section A quieter regulator), and its gate is vref, so that the reference filter keeps the
  unit device's flicker out of the pair. Lag network (3.55 kohm + 39.8 pF MIM to vdd, zero at 1.1 MHz) for
  DC gain and a flat mid band. The mirror (lvt w=6 l=0.75) keeps da following vdd with the 77 drains of
  the wide device on it.
- Gate buffer: native nfet_03v3_nvt source follower (Vgs -0.2..+0.1 V) sunk by 3 units (60 uA) on vref, so
  the amplifier output stays inside 0.45..1.6 V while the pass gate spans 0.5 V (ss_cold, 10 mA) to vdd -
  0.1 V.
- Pass: pfet_01v8 1000/0.15 (one instance, m = 200). Output capacitor: nfet_01v8 MOS capacitor, 238000 um2,
  1.84 nF at 1.4 V (one instance), and two MIM layers stacked over it (cap_mim_m3_1 and cap_mim_m3_2,
  480 pF each): 2.8 nF, the dominant pole.
- Divider: res_high_po 31.6 + 2.4 + 40.0 kohm (19 uA) with a tap for pgood; fb regulates at 0.7622 V; 32.8
  pF across the top makes fb capacitive above 0.25 MHz (noise gain 1 at 1 MHz, and the divider's thermal
  noise small there).
- Supply feed-forward: two 2.07 pF MIM in series from vdd to fb (2.9% of the ripple on fb), their middle
  node on 45.7 kohm to vss, then 2.95 kohm into fb. The loop then cancels the ripple that the pass and the
  follower let through. The middle node's resistor makes the feed-forward a high-pass with the lag
  network's time constant, so that it follows the amplifier's gain, which rises below the lag zero. The
  series resistor turns it 45 deg near 50 MHz, where the loop gain is gone and the whole feed-forward would
  over-correct.
- pgood: the tap against the Vgs of an nfet w=2 l=3 fed 2/11 of the core current from a mirror copy, then an
  inverter whose pull-up comes from vout (own well). pgood is undervoltage only, high level = vout.
- en = 0: a pfet (w=20) pulls the amplifier output to vdd against the tail, the follower lifts the pass gate to vdd - 0.12 V; an
  nfet (w=9 l=9) on the comparator output pulls vout to 0 while vout is below the pgood threshold. Its
  0.62 pF gate also slows the comparator, so a 0.1 us droop does not reach pgood.

Instance count: 42 devices (26 MOS, one of them the output capacitor; 8 res_high_po; 8 MIM; pass and output
capacitors one instance each) and 18 ideal capacitors, the wire-load estimates.

Area estimate (drawn devices only, no layout): MOS capacitor 238000 um2, with the two output MIM layers
over it; other MIM 55300 um2 (14300 before the quieter amplifier: the lag network's 19900, cff's 16400 and
the fast start's 12100 of it); pass 200 devices of 5 um x 0.15 um.

Quiescent current (en = 1, `unit_ldo_dc`, tt, 375 uA): core 40 uA, fast-start replica 40 uA, amplifier
212 uA, follower 58 uA, divider 19 uA, comparator 3.6 uA, start-up pull-up 1.4 uA. With en = 0 the
reference, replica, amplifier and follower keep running (351 uA at tt). Both regulators: 1.35 mW from
1.8 V, against 0.6 mW in the architecture's power budget (the amplifier's 2 x 212 uA and the replica's 2 x
40 uA; see Open problems).

### Cold start, the figures the model needs

`signoff sim build/ldo.toml unit_ldo_start --corner C`: vdd ramps from 0 V in 1 us or 10 us; en rises (1 ns
edge) 0.1 us after vdd passes 1.6 V, as the sequencer raises it; loads 140 ohm (10 mA, ldo_clk) and
1.4 kohm (1 mA, ldo_osc before the oscillator runs). Times from vdd = 1.6 V to pgood (0.7 V), from en to
pgood, and from vdd = 1.6 V until vout stays within 1% of its settled value (an op with vdd up and en high).
Overshoot: largest vout above the settled value (negative: it stays below).

| figure (us) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| start_pgood_us (row ldo_start_us, at most 1.5) | 0.793 | 0.882 | 1.166 | 0.756 |
| ramp 1 us, 10 mA: vdd -> pgood / en -> pgood / vdd -> vout 1% | 0.793 / 0.692 / 0.656 | 0.882 / 0.781 / 0.841 | 1.166 / 1.066 / 0.941 | 0.756 / 0.656 / 0.525 |
| ramp 1 us, 1 mA | 0.653 / 0.553 / 0.481 | 0.689 / 0.589 / 0.583 | 0.957 / 0.857 / 0.693 | 0.646 / 0.546 / 0.409 |
| ramp 10 us, 10 mA | 0.746 / 0.645 / 0.672 | 0.816 / 0.715 / 0.775 | 1.113 / 1.012 / 0.890 | 0.710 / 0.610 / 0.584 |
| ramp 10 us, 1 mA | 0.604 / 0.503 / 0.455 | 0.611 / 0.510 / 0.478 | 0.902 / 0.801 / 0.630 | 0.596 / 0.496 / 0.424 |
| overshoot, mV (the four cases in that order) | 0.0 / 0.1 / -1.6 / -1.6 | -0.4 / -1.6 / -0.1 / -0.3 | 0.0 / 0.1 / 0.0 / 0.1 | 0.0 / 0.0 / -2.1 / -2.2 |
| cpu_min | 0.045 | 0.045 | 0.044 | 0.050 |

For the model's cold start: pgood comes 0.60-1.17 us after vdd passes 1.6 V (the slowest at ss_cold with
the 1 us ramp and 10 mA), 0.50-1.07 us after en; vout is within 1% 0.41-0.94 us after vdd passes 1.6 V,
before pgood at every corner (pgood lags by the comparator's slow edge, 0.04-0.26 us). With the reference
already settled (en raised later; `unit_ldo_tran`, below) pgood comes 0.52-1.02 us after en, and with en
high from the start of a 1 us ramp 0.67-1.15 us after vdd passes 1.6 V.

### Figures (schematic)

These tables are of the first cut's cell, before the quieter amplifier of commit 4eb5480; the present
cell's figures are in section A quieter regulator.

DC, `signoff sim build/ldo.toml unit_ldo_dc --corner C` (vout_err_pct: largest error against 1.40 V over
vdd 1.695..1.95 V x load 0.5..10 mA; line at 4 mA; load 0.5 -> 10 mA at the corner's vdd; headroom and
pass Vds/Vdsat at vdd = 1.695 V, 10 mA; line_1v695: slope there, proof that it still regulates; pgood_th:
vout at the pgood edge while vdd is lowered, below the nominal vout; off: en = 0, no load):

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| vout_nom_v (4 mA) | 1.4006 | 1.3954 | 1.3992 | 1.3992 |
| vout_min_v / vout_max_v | 1.3932 / 1.4103 | 1.3894 / 1.4109 | 1.3951 / 1.4099 | 1.3900 / 1.4051 |
| vout_err_pct | 0.73 | 0.78 | 0.71 | 0.71 |
| line_mv_per_v | 30.2 | 31.2 | 26.5 | 29.1 |
| load_mv | 9.1 | 13.3 | 8.3 | 7.3 |
| headroom_v (1.695 V, 10 mA; R7: at least 0.25) | 0.302 | 0.306 | 0.300 | 0.305 |
| pass_vds_v / pass_vdsat_v | 0.297 / 0.218 | 0.301 / 0.270 | 0.296 / 0.196 | 0.301 / 0.178 |
| ea_1v695_10ma_v (amplifier output) | 0.560 | 0.613 | 0.483 | 0.530 |
| line_1v695_mv_per_v | 41.6 | 51.5 | 34.9 | 37.4 |
| vout_1v6_v (4 mA) | 1.3937 | 1.3905 | 1.3957 | 1.3901 |
| iq_ua (4 mA) | 180.6 | 180.8 | 122.1 | 185.2 |
| ivbn_ua (unit device) | 19.84 | 20.28 | 12.98 | 19.88 |
| pgood_th_pct | 5.25 | 5.52 | 4.23 | 4.72 |
| pgood_on_v | 1.401 | 1.395 | 1.399 | 1.399 |
| vout_off_mv / pgood_off_v (en = 0) | 1.0 / 0 | 17.2 / 0 | 0.0 / 0 | 0.2 / 0 |
| ioff_ua / pass_off_ua (en = 0) | 160.6 / 0.31 | 166.2 / 3.29 | 104.9 / 0.0001 | 161.7 / 0.09 |
| cpu_min | 0.149 | 0.243 | 0.250 | 0.171 |

The reference: vout_nom within 0.33% of 1.40 V at 4 mA and vout_err_pct at most 0.78% over every corner,
supply and load above, inside the architecture's +-3% for the reference.

Loop and supply rejection, `signoff sim build/ldo.toml unit_ldo_ac --corner C`. Loop gain from two copies
at one operating point, T = Zout(amplifier output held by 1 F to vdd) / Zout(closed) - 1. PSRR = vout/vdd
with vdd at the corner's value (1.71 V at the ss corners):

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| loop fu MHz / PM deg, 0.5 mA | 2.17 / 74.8 | 1.50 / 74.0 | 2.31 / 76.7 | 2.89 / 75.3 |
| 4 mA | 11.3 / 77.2 | 8.3 / 78.0 | 11.0 / 76.0 | 14.0 / 77.2 |
| 10 mA | 19.2 / 70.2 | 14.1 / 72.5 | 17.7 / 69.2 | 23.4 / 70.3 |
| PSRR dB 1 / 3 / 10 / 50 MHz, 0.5 mA | -43.1 / -49.1 / -58.5 / -58.1 | -39.3 / -46.7 / -56.5 / -57.3 | -44.1 / -50.4 / -59.3 / -54.0 | -48.5 / -45.9 / -54.0 / -63.6 |
| 4 mA | -46.8 / -49.7 / -51.2 / -43.1 | -43.4 / -45.1 / -47.4 / -41.8 | -54.1 / -68.0 / -62.2 / -39.8 | -47.7 / -43.1 / -43.4 / -50.4 |
| 10 mA | -57.2 / -57.9 / -56.0 / -38.6 | -41.8 / -39.7 / -40.2 / -38.4 | -44.8 / -41.6 / -42.1 / -36.2 | -45.4 / -41.6 / -41.1 / -46.2 |
| worst 1-10 MHz, 0.5 / 4 / 10 mA | -43.2 / -46.9 / -55.7 | -39.5 / -43.5 / -39.5 | -44.2 / -54.7 / -41.4 | -45.4 / -42.6 / -40.9 |
| worst 20-50 MHz, 0.5 / 4 / 10 mA | -58.1 / -43.1 / -38.6 | -57.3 / -41.8 / -38.4 | -54.0 / -39.8 / -36.2 | -61.7 / -47.8 / -43.2 |
| cpu_min | 0.007 | 0.006 | 0.008 | 0.007 |

Noise, `signoff sim build/ldo.toml unit_ldo_noise --corner C` (.noise, default solver; largest density
over 0.3-10 MHz, which is the 0.3 MHz point at every corner; rms over the band). Design review R8 asks for
at most 60 nV/rtHz from 0.3 to 10 MHz:

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| noise max nV/rtHz, 4 mA / 10 mA | 49.6 / 49.4 | 55.9 / 55.3 | 43.9 / 43.5 | 44.5 / 44.4 |
| at 10 MHz, 4 mA | 16.9 | 19.3 | 15.9 | 14.1 |
| rms 0.3-10 MHz uV, 4 mA | 67.2 | 79.8 | 61.1 | 57.2 |
| cpu_min | 0.004 | 0.004 | 0.004 | 0.004 |

At 0.3 MHz (ss_hot, first cut, with the mirror at l = 2) the largest sources were the amplifier's vref-side
device (28 nV), the divider (23 and 22 nV), the fb-side device (21 nV), the unit device's flicker through
the filter (12 nV) and the filter resistor (11 nV). The shorter mirror adds its flicker noise: 53.3 ->
55.9 nV at ss_hot. The fast start's switches are off there and add nothing (with the first cut's mirror
and no junctions, the cell with the fast start gave the first cut's densities within 0.1 nV).

Transient, `signoff sim build/ldo.toml unit_ldo_tran --corner C` (start-up: vdd steady and the reference
settled, en 0 -> vdd in 100 ps; times from en; step: 1 mA (1.4 kohm) plus 9 mA in 1 ns, 2 us, then released;
settle: last time vout is 2 mV from its final value; power-up: vdd 0 -> corner value in 1 us with en high
from the start, time from vdd = 1.6 V; shut-down: en falls, 1.4 kohm load, 12 us):

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| start, vout to 95%, 10 mA / 1 mA, us | 0.24 / 0.20 | 0.32 / 0.22 | 0.42 / 0.40 | 0.19 / 0.18 |
| start, pgood, 10 mA / 1 mA, us | 0.67 / 0.53 | 0.73 / 0.52 | 1.02 / 0.80 | 0.65 / 0.53 |
| start, vout at the pgood edge, V | 1.391 | 1.380 | 1.390 | 1.394 |
| start, overshoot mV | 0 | 0 | 0 | 0 |
| step droop mV | 43.1 | 57.1 | 42.8 | 35.2 |
| step overshoot after the droop (ringing) mV | 0.001 | 0.005 | 0.002 | 0 |
| step settle to 2 mV, ns | 751 | 1064 | 890 | 531 |
| step dc shift mV | 7.6 | 11.0 | 7.2 | 6.1 |
| release overshoot mV | 30.4 | 38.9 | 31.1 | 25.2 |
| pgood minimum during the step, V | 1.361 | 1.344 | 1.360 | 1.367 |
| power-up, pgood after vdd = 1.6 V, us | 0.73 | 0.83 | 1.15 | 0.67 |
| power-up, vout at 3 us / 6 us, V | 1.397 / 1.397 | 1.389 / 1.390 | 1.395 / 1.396 | 1.396 / 1.396 |
| shut-down, pgood low after en, us | 0.34 | 0.40 | 0.32 | 0.28 |
| shut-down, vout below 0.1 V after en, us | 5.99 | 7.24 | 5.72 | 4.90 |
| cpu_min | 0.088 | 0.084 | 0.081 | 0.077 |

After a fast load change the lag network leaves a tail of about 0.15 us time constant (settle times above).

In the whole loop: `signoff sim signoff/pinclock.toml loop --corner tt` with this cell (the loop's
bench, run once) locks (locked = 1, power_mw = 25.4, cpu_min = 6.39); both regulators at vdd = 1.695 V
with 5.4 and 10 mA (benches/ldo_headroom.sp, run by hand as an op with signoff's header of each corner) hold 0.300-0.305 V across the
pass of ldo_clk.

CPU time: every regulator bench takes at most 0.25 CPU-minutes a corner (the cpu_min rows above, from runs
on a machine shared with four other jobs, load average about 3 on 8 cores).

### The rejection in the two-block bench

This section's table is of the first cut's cell; the present cell's two-block figures are in section A
quieter regulator.

The model bench now measures ldo_osc with the drawn core on its coil as its load, at the calibrated
band and finger code (benches/pllbench/supply.py; the model's notes, section Supply jitter). We take
the rejection by AC at the operating point, where the core is replaced by what the two-block
transient measured of it: its mean current at vosc and the change of that current with vosc (a
conductance of 7.1-9.6 mS). A transient of the whole two-block deck with the tone on vdd at the
corner's level (30 mV pp, so 1.695 V at the trough of the ss corners: design review R7) checks it at
50 and 17.2 MHz. The AC runs at the corner's vdd and at the trough, and the worse of the two stands.
ldo_clk is loaded by the clock path's 8 mA as a resistor.

`signoff sim signoff/pinclock.toml model --corner C` at commit 7a84d95 (ldo_osc_psrr_*, ldo_clk_psrr_worst_db,
check_*_vosc_db), schematic regulator, the drawn core's extraction:

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| core's load: mean current, mA; its change with vosc, mS | 4.34; 8.5 | 4.90; 9.6 | 3.02; 7.1 | 4.14; 8.2 |
| ldo_osc vosc/vdd at 1, 2.0, 4.2, 8.5 MHz, dB | -46.4 / -48.3 / -49.0 / -46.7 | -45.7 / -47.4 / -47.2 / -44.7 | -49.1 / -52.3 / -49.6 / -44.4 | -47.9 / -44.9 / -43.3 / -43.6 |
| ldo_osc at 17.2, 35.0, 50 MHz, dB | -43.1 / -39.7 / -38.2 | -41.3 / -38.1 / -37.1 | -40.5 / -37.9 / -37.1 | -46.3 / -47.1 / -43.4 |
| ldo_osc worst over 1-5 MHz / 1-50 MHz, dB | -46.4 / -38.2 | -45.7 / -37.1 | -49.1 / -37.1 | -43.3 / -43.3 |
| two-block transient at 50 / 17.2 MHz, dB (AC beside it) | -38.8 / -42.8 (-38.2 / -43.1) | -37.3 / -40.3 (-37.1 / -41.3) | -38.8 / -40.9 (-37.1 / -40.5) | -44.3 / -46.0 (-43.4 / -46.5) |
| ldo_clk vclk/vdd, worst over 1-50 MHz, dB | -34.9 | -35.0 | -32.3 | -39.8 |

The transient and the AC agree within 1.8 dB at the eight checked points, the trough included, so
the regulator stays linear at the ss corners' 1.695 V. ldo_osc meets the architecture's -40 dB from
1 to about 20 MHz at every corner and misses it above, -37.1 dB at 50 MHz at ss_hot and ss_cold, as
the unit bench's 20-50 MHz figures foresaw. In the supply jitter the regulator's line is small
beside the core's own vdd path (the model's notes, section Supply jitter), because the loop's
error transfer and the 1/f of frequency to time shrink what passes above 10 MHz.

### Attempts on the plan's figures the first cut missed

Rejection from 20 to 50 MHz at 10 mA (the architecture's -40 dB; first cut -28.7 dB at ss_cold, and
-26.1 dB once the junctions were in, `signoff sim build/ldo.toml unit_ldo_ac`, worst over the corners):
1. A resistor in series with the feed-forward capacitor (ideal 8-40 kohm, then res_high_po): 10.4 kohm
   gives -30.8 dB (ss_cold) with 1-10 MHz unchanged (-39.1 dB worst, against -39.2); 20 kohm gains 1.3-1.9
   dB more above 20 MHz and loses up to 3.6 dB from 1 to 10 MHz, 40 kohm loses 8 dB there. Kept (10.4
   kohm).
2. A capacitor from vdd to the amplifier output (20, 50, 100 fF), so that the follower's gate follows the
   supply above the lag network's corner: margin at 10 mA 58 -> 53 / 46 / 39 deg and 20-50 MHz -29.9 /
   -29.4 / -26.0 dB, worse; dropped.
3. Two MIM layers stacked over the MOS output capacitor (cap_mim_m3_1 and cap_mim_m3_2, 480 pF each):
   -33.9 dB with one, -36.2 dB with both (ss_cold; tt -38.6, ss_hot -38.4, ff_cold -43.2), margin 69
   deg, 1-10 MHz unchanged; kept. At 4 mA (ldo_osc) 20-50 MHz is now -39.8 dB at worst.
Best: -36.2 dB at ss_cold, 10 mA, at 50 MHz. Analysis: above the loop's crossover (14-23 MHz at 10 mA) the
rejection is the pass's feed-through (its gds plus its gm times the native follower's 10% gain deficit,
about 20 mS at 10 mA) against the output capacitor's admittance; -40 dB at 50 MHz needs 2 pi 50 MHz C >=
2 S, C >= 6.4 nF, 2.3 times the 2.8 nF here (the MOS capacitor's 0.24 mm2 again more than doubled), or a
follower without body effect, which the kit's native device (on the substrate) cannot give. Estimate, not
a simulation: with the architecture's 80 MHz/V of pushing, -36 dB at 20 MHz on 15 mV of ripple moves the
oscillator by 19 kHz, 1 mrad or 0.1 ps pp at clk_out before the loop, against 3 ps pp for the whole
supply-jitter row; that row (the model bench) judges it.

Unit current at ss_cold (the architecture's 20 uA a unit; first cut 12.98 uA, -35%; the unit current is
the beta multiplier's, I ~ 1/(mu R^2), and res_high_po is +13% at the high corner and rises only
0.5e-3/K, so the current rises 0.5%/K and sits lowest at ss with high R and cold). Scratch copies,
`signoff sim build/cand.toml unit_ldo_dc` and an op over -40, 27, 125 C at each corner's process:
1. RB in n+ diffusion (res_generic_nd w=1 l=70.7: +1.4e-3/K, +-5% over the corners): 16.0-20.0 uA
   (-20%), but vref = vbn lost the balance between its threshold and its current over process: vout
   1.439 V at ss_cold, vout_err 3.5% against the reference's +-3%; dropped.
2. RB in n+ diffusion (l=113) and the 8-unit device in lvt, so that the current is set by the two
   thresholds' difference: 17.8-21.9 uA (-11%/+10%) and flat within 2% from -40 to 125 C; but vbn is then
   temperature-flat and the amplifier's PTAT step over-compensates: vout 1.357-1.460 V (-3.1/+4.3%);
   dropped.
3. A second core of attempt 2 for the vbn port alone, the first core kept for vref and the regulator's
   own bias: unit current 17.8-21.9 uA (ss_hot 18.0, ss_cold 17.8, tt 20.0, ff_cold 21.9), every figure
   of the regulator unchanged (vout, rejection, start, noise), 41 uA and 8 devices more (iq 222 uA at
   tt). Not adopted: it moves every client's bias (CML tails, comparators, pump) by -11% at ss_hot,
   +37% at ss_cold and +10% at ff_cold against what those cells were designed and calibrated with, and
   it raises the regulators' quiescent power to 0.80 mW. It is ready as a change that the client cells'
   owners re-check together.

### A quieter regulator (design review D1)

The oscillator's frequency moves with vosc by several hundred MHz/V, so vosc's noise at 1 MHz and the
rejection from 1 to 5 MHz set the supply's line in the phase noise and in the supply jitter. The first
cut gave 25-33 nV/rtHz at 1 MHz with the oscillator's load. We found its sources with ngspice's .noise and
its per-device contributions (the unit bench now prints them in groups). The input pair led (18-26 nV),
then the divider's thermal noise (12-16 nV), the mirror (9-12 nV) and the bias (6-8 nV), most of it the
unit device's flicker reaching the tail through vbn.

We gave the pair twelve tail units (212 uA at tt) and kept it in weak inversion (7 and 77 devices of 10 um
at l = 0.5, the same 11:1 ratio and PTAT step). The tail and the follower's sink now take their gate from
vref, which the reference filter keeps quiet above 16 kHz. cff grew from 8.2 to 32.8 pF, so fb is
capacitive above 0.25 MHz: the noise gain is one at 1 MHz and the divider's noise current meets a larger
capacitor. The fast start's capacitor grew with it (24.3 pF), so the divider stays flat at its dc ratio
during the start. The lag network scales with the pair's gm (3.55 kohm, 39.8 pF), so its zero stays at
1.1 MHz and the loop keeps its crossover.

The rejection from 1 to 5 MHz comes from the supply feed-forward, and the feed-forward has to follow the
amplifier's gain. That gain rises below the lag zero, with its phase. In the first cut, fb's own corner
(the divider against fb's capacitance) sat near the lag zero and gave the feed-forward the same shape.
With cff four times larger, fb's corner moved to 0.25 MHz. We gave the feed-forward its own high-pass
instead: two 2.07 pF capacitors in series, their middle node on 45.7 kohm to vss, a time constant near
the lag network's. Its size was swept at the four corners (w = 31-34 um, 35-60 um of resistor).

The cost: 194 uA more a regulator at tt (375 against 181 uA), 0.70 mW for the two, and 41000 um2 more of
MIM a regulator (the lag network, cff and the fast start's capacitor), about 17% of the output capacitor's
area. The enable switch is 20 um wide, so that it holds ea at vdd against the larger tail when en = 0.
The loop bench's power row reads 31.92 mW at tt, against 31.22 mW before and at most 36 (`signoff sim
signoff/pinclock.toml loop --corner tt -j 1`, commit 7d183f8, run /work/runs/ldo_loop_tt; locked).

What is left: the rejection from 1 to 5 MHz is about where it was (-42.6 to -48.7 dB against -43.5 to
-49.2). Its limit is the spread over the corners of what the feed-forward must cancel. The pass's gds,
which grows with the corner's vdd, is two thirds of it (4.3 mS at ss_hot, 10.1 mS at ff_cold at the
oscillator's load), and the follower's 6-8% loss of gain the rest. A feed-forward sized for ss_hot leaves
ff_cold about 4 dB short, and the other way round. The aims of design review D1 (-120 dBc/Hz for the
regulator's line; |pushing x rejection| at most 1.2 MHz/V) are not reached with today's pushing.

Unit benches at the oscillator's load (4.4 mA and 8.5 mS, tt's figures from the model bench), before
(`signoff sim signoff/pinclock.toml unit_ldo_noise --corner C` and `unit_ldo_ac`, benches of commit
738bf91 on the cell of commit 8bc4844, runs /work/runs/ldo_noise_before_C and ldo_ac_before_C) and after
(the same benches, commit 2b4a06c, runs /work/runs/ldo_r_noise_C and ldo_r_ac_C; the feed-forward's resistors
from unit_ldo_noise at commit 3041a91, runs /work/runs/ldo_r2_noise_C):

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| vout's noise at 1 MHz, nV/rtHz, before / after | 29.2 / 8.0 | 33.0 / 9.1 | 25.3 / 7.0 | 26.6 / 7.5 |
| by source after: pair / mirror / divider | 5.2 / 2.5 / 4.5 | 6.7 / 2.9 / 4.3 | 4.7 / 2.7 / 3.4 | 4.1 / 2.2 / 4.9 |
| by source after: bias (reference, filter, tail, sink) / lag resistor / follower and pass / feed-forward's resistors | 2.9 / 0.8 / 0.6 / 1.1 | 3.0 / 1.2 / 0.9 / 1.2 | 2.3 / 0.9 / 0.6 / 0.9 | 3.1 / 0.5 / 0.4 / 1.0 |
| by source before: pair / mirror / divider / bias | 21.2 / 10.0 / 15.7 / 7.0 | 25.8 / 11.5 / 15.5 / 5.6 | 18.4 / 10.4 / 12.3 / 5.5 | 17.8 / 9.0 / 15.5 / 7.8 |
| largest density 0.3-10 MHz at 4 mA, nV/rtHz (R8: at most 60), before / after | 49.6 / 20.6 | 55.8 / 20.3 | 43.9 / 16.0 | 44.5 / 21.7 |
| rms 0.3-10 MHz at 4 mA, uV, before / after | 67.3 / 19.4 | 79.9 / 22.8 | 61.3 / 17.5 | 57.3 / 17.1 |
| rejection at 1 / 2 / 5 MHz, dB, before | -46.4 / -48.3 / -48.7 | -43.8 / -45.1 / -45.0 | -53.0 / -58.2 / -49.2 | -48.2 / -45.3 / -43.5 |
| rejection at 1 / 2 / 5 MHz, dB, after | -45.4 / -49.1 / -52.3 | -42.6 / -43.7 / -45.2 | -48.7 / -55.2 / -51.0 | -45.2 / -47.6 / -44.1 |
| rejection at 10 / 20 / 50 MHz, dB, before | -45.9 / -42.4 / -38.2 | -43.3 / -40.8 / -37.8 | -43.2 / -38.7 / -35.1 | -44.2 / -47.2 / -43.1 |
| rejection at 10 / 20 / 50 MHz, dB, after | -51.6 / -48.7 / -44.3 | -46.2 / -46.0 / -43.6 | -46.6 / -42.8 / -39.9 | -43.9 / -45.0 / -47.0 |
| worst over 1-5 / 5-50 MHz, dB, before | -46.4 / -38.2 | -43.8 / -37.8 | -49.2 / -35.1 | -43.5 / -43.1 |
| worst over 1-5 / 5-50 MHz, dB, after | -45.4 / -44.3 | -42.6 / -43.6 | -48.7 / -39.9 | -44.1 / -43.8 |
| loop crossover MHz / margin deg, before | 11.9 / 78.7 | 8.7 / 80.3 | 11.6 / 77.3 | 14.8 / 78.5 |
| loop crossover MHz / margin deg, after | 13.1 / 81.6 | 9.1 / 82.9 | 13.0 / 80.6 | 16.7 / 81.6 |

The same benches at the other loads, after: margin 70.0-74.3 deg at 0.5 mA, 78.9-80.2 at 4 mA and 74.9-77.7
at 10 mA (crossover 14.6-26.2 MHz); at 10 mA the rejection at 50 MHz is -40.6 (tt), -43.0 (ss_hot), -37.0
(ss_cold), -42.2 dB (ff_cold), where it was -33.9, -34.6, -31.6 and -38.9 dB.

DC, transient and start, after (`signoff sim signoff/pinclock.toml unit_ldo_dc`, `unit_ldo_tran`,
`unit_ldo_start --corner C`, commit 2b4a06c, runs /work/runs/ldo_r_dc_C, ldo_r_tran_C, ldo_r_start_C):

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| vout_nom_v (4 mA) / vout_err_pct | 1.401 / 0.81 | 1.397 / 1.10 | 1.397 / 0.56 | 1.399 / 0.77 |
| line_mv_per_v / load_mv | 29.5 / 10.7 | 29.6 / 18.0 | 26.6 / 9.4 | 29.9 / 8.0 |
| headroom_v (1.695 V, 10 mA; R7: at least 0.25) | 0.302 | 0.306 | 0.303 | 0.306 |
| iq_ua (4 mA) / with en = 0 | 375 / 351 | 378 / 356 | 249 / 230 | 381 / 354 |
| vout with en = 0, mV | 1.1 | 17.6 | 0.0 | 0.2 |
| pgood_th_pct (4.23-5.52 before) | 5.30 | 5.67 | 4.06 | 4.75 |
| step 1 -> 10 mA: droop / settle to 2 mV, mV / ns | 38.1 / 405 | 52.8 / 548 | 37.1 / 489 | 30.4 / 298 |
| pgood's minimum during the step, V | 1.367 | 1.352 | 1.363 | 1.372 |
| start_pgood_us (row ldo_start_us, at most 1.5), before / after | 0.80 / 0.77 | 0.89 / 0.87 | 1.21 / 1.25 | 0.76 / 0.73 |

Both regulators at vdd = 1.695 V with 5.4 and 10 mA (benches/ldo_headroom.sp, run by hand as an op with
signoff's header of each corner, commit 7d183f8, whose divider has the same r1 + r2): vclk 1.391-1.394 V,
0.301-0.304 V across the pass.

In the system, the noise bench (`signoff sim signoff/pinclock.toml noise --corner C --out
/work/runs/ldo_noise_bench2_C -j 1`, commit 7d183f8) and the model bench (`model`, the same commit, runs
/work/runs/ldo_model2_C), both at the four corners. Commit 2b4a06c after them moves only the
pgood threshold (r2 shorter, r1 longer by as much), not the regulation. Before: the CI run of commit 5dd489d (the
datasheet's tables; the noise bench's figures as at commit 7a47129) and the model bench at commit 450df97
for the rejection and its product with the pushing:

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| pn_1mhz_dbc (row phase_noise_1mhz, at most -110), before / after | -102.26 / -112.01 | -105.37 / -113.61 | -99.55 / -110.20 | -100.54 / -110.60 |
| the supply's line at 1 MHz (noise_sources.txt), dBc/Hz, after | -113.50 | -116.67 | -111.13 | -111.53 |
| without the supply, dBc/Hz, after | -117.39 | -116.58 | -117.38 | -117.77 |
| pushing at the trimmed code, MHz/V (noise bench) | -381.5 | -235.7 | -569.4 | -505.9 |
| supply_jitter, ps pp (at most 3), before / after | 8.49 / 7.77 | 6.28 / 6.52 | 19.22 / 21.27 | 3.74 / 59.54 |
| pushing_x_psrr_1_5mhz_mhz_v (D1: at most 1.2), before / after | 1.79 / 2.00 | 1.19 / 1.43 | 2.13 / 2.46 | 3.41 / 3.07 |
| ldo_osc in the two-block deck: worst over 1-5 / 1-50 MHz, dB, before | -46.4 / -38.2 | -45.7 / -37.1 | -49.1 / -37.1 | -43.3 / -43.3 |
| the same, after | -45.35 / -44.26 | -44.03 / -42.97 | -47.80 / -41.64 | -44.21 / -43.57 |
| ldo_osc at 1 / 4.15 / 17.2 / 50 MHz, dB, after | -45.35 / -51.92 / -49.29 / -44.26 | -44.03 / -47.12 / -46.43 / -42.97 | -47.80 / -53.52 / -44.85 / -41.64 | -45.15 / -44.21 / -44.59 / -47.19 |
| two-block transient at 50 / 17.2 MHz, dB, after | -44.37 / -48.58 | -42.94 / -45.32 | -43.13 / -44.18 | -47.49 / -45.26 |
| ldo_clk, worst over 1-50 MHz, dB, before / after | -34.9 / -41.31 | -35.0 / -42.00 | -32.3 / -37.47 | -39.8 / -41.59 |
| random_jitter, ps, before / after; the regulator's line after | 0.619 / 0.473; 0.141 | 0.640 / 0.538; 0.120 | 0.985 / 0.655; 0.286 | 0.677 / 0.462; 0.185 |
| cpu_min, noise / model, after | 3.43 / 9.05 | 2.97 / 9.67 | 3.47 / 10.17 | 3.54 / 9.72 |

The noise bench of these runs predates the noise budget's correction for design review D5-D7; with it
the core's own terms alone give -107.4 to -110.2 dBc/Hz at 1 MHz (the noise notes, Results), so
phase_noise_1mhz stays missed whatever the regulator does.

The phase noise at 1 MHz now meets -110 dBc/Hz at the four corners, with 0.20 dB to spare at ss_cold. The
supply's line is still the largest term there (-111.1 dBc/Hz at ss_cold), 9 dB above the aim of -120, with
the oscillator's pushing of -236 to -569 MHz/V: -120 at every corner needs about 2.5 nV/rtHz at ss_cold's
pushing, or the pushing near 150-200 MHz/V with today's 7-9 nV. The regulator's line in the random jitter fell
from 0.351-0.869 ps to 0.120-0.286 ps, inside the plan's 0.40 at every corner. The supply jitter
moved the other way at ss_cold (19.22 -> 21.27 ps pp at its 1 MHz tone): ldo_osc's rejection at 1 MHz there
is -47.8 dB against -49.1 before, and |pushing x rejection| over 1-5 MHz is 2.00 (tt) and 2.46 MHz/V
(ss_cold) against 1.79 and 2.13 (1.43 and 3.07 at ss_hot and ff_cold, against 1.19 and 3.41). The
rejection's worst over 1-50 MHz is 0.3-6 dB better in the two-block deck (-41.6 dB at worst, the
architecture's -40 dB now met by ldo_osc at every corner) and ldo_clk's 1.8-7.0 dB better. At ff_cold the
supply jitter reads 59.54 ps pp: the core's own vdd path, 58.93 ps pp at 1 MHz, its step response fitted
with two slow terms of opposite sign, one at the fit's 300 ns bound (core_vdd_static_mhz_v -229.9 MHz/V
against -4.2 at commit 450df97). The regulator's line there is 2.13 ps pp. The same tree with the first
cut's regulator gives 3.743 ps pp at ff_cold, its core's vdd path fitted with one term (2.68 MHz/V at 14.8
ns; `signoff sim signoff/pinclock.toml model --corner ff_cold -j 1`, run
/work/runs/ldo_model_before_ff_cold). The two bench runs' vdd-step time errors differ by 30-40 fs, and a
rerun by hand of the deck's supply_push.sp with each regulator gives them within 2 fs (and the windowed
frequencies within 2 kHz): the step fit turns numerical noise of tens of fs into that figure, not the
regulator.

Attempts, in order (unit benches at the oscillator's load; figures at tt unless named):
1. The pair five times wider at the first cut's tail: the 55 drains on da kept it from following vdd,
   and the rejection at 1 MHz fell to -32.7 dB, margin 63.8 deg. Not kept; a wider mirror (w = 3-6)
   brought it back.
2. Five tail units on vbn with the lag network scaled: the pair 21.2 -> 10.3 nV, but the unit device's
   flicker reached the tail (9.2 nV, xmn1). The tail and the follower's sink on vref: kept.
3. cff four times larger: the divider 15.7 -> 4.5 nV; kept, with the fast start's capacitor scaled.
4. The lag zero moved to 0.27 MHz (125 pF), to match fb's new corner: the rejection flat over 1-50 MHz,
   -43.9 to -53.3 dB over 1-5 MHz, noise 7.5-9.8 nV; but start_pgood_us 1.55-2.95 us, against 1.5: the
   slow pole-zero pair leaves vout creeping. A tail boosted 16 or 32 units while pgb is high gave 1.27-2.20
   us. Not kept.
5. The divider four times lower in resistance (76 uA) with cff 32.8 pF, so that fb's corner stays at the
   lag zero: noise 9.9-12.8 nV (the noise gain at 1 MHz is 1.4 again), worst over 1-5 MHz -39.6 dB
   (ff_cold). Not kept.
6. The high-pass feed-forward, eight tail units (commit 4eb5480): noise 7.8-10.3 nV, worst over 1-5 MHz
   -43.0 to -47.9 dB. Kept. With fb at 0.7622 V (the pair's offset moved), the pgood threshold moved to
   4.9-6.4% below vout; r2 re-trimmed to 5.20% of r3 (commit 2b4a06c) brings it to 4.1-5.7%.
7. A longer pass (l = 0.3, 2000 um, and the follower doubled), to cut its gds: worst over 1-5 MHz -43.3
   dB at the best feed-forward; with l = 0.2 the four corners came within 1.1 dB of each other (-44.5 to
   -45.6 dB), but 5-50 MHz fell to -35.7 dB. Not kept.
8. More mid-band gain (Rz 1.7 times, the follower doubled): worst over 1-5 MHz -41.3 to -42.6 dB, 5-50
   MHz -32 to -37 dB; twice the gain with twice the output capacitor (5.6 nF, 0.24 mm2 more a regulator):
   -42.0 dB at the best of two sizes. Not kept.
9. A pfet from vdd into the pass gate (gate on vref, 45 uA, the sink raised to match), so that the gate
   follows vdd by more than the follower's gain: worst over 1-5 MHz -33 to -40 dB. Not kept (as in the
   first cut, design failures item 4).
10. Twelve tail units and the pair 7/77 (commit 7d183f8): noise 7.0-9.1 nV, worst over 1-5 MHz -42.6 to
    -48.7 dB. Kept. A larger feed-forward (w = 33 um) trades ss_hot and tt for ff_cold (-40.4 and -43.0
    against -45.6 dB); weighted by the pushing it would lower the worst |pushing x rejection| from 3.07 to
    2.68 MHz/V, which is within the spread between this bench and the model's; not changed.

### Crossings outside the limits file's corners

We ran the regulator's shortest benches once at four crossings that the ranges allow and the limits file does
not pair: x_ss_cold_1v89 (ss, 1.89 V, -40 C, R and C high), x_ff_hot_1v71 (ff, 1.71 V, 125 C, low),
x_ss_hot_lowrc (ss, 1.71 V, 125 C, low) and x_ff_cold_highrc (ff, 1.89 V, -40 C, high). The configuration is
doc/crossings/cross.toml, a designer's configuration run outside CI (`make crossings`, or
`doc/crossings/run.sh unit_ldo_dc unit_ldo_ac unit_ldo_start`), on the cells of commit 7267345 (configuration
of commit 255a606). The spread is the same benches at tt, ss_hot, ss_cold and ff_cold (`CONFIG=signoff/pinclock.toml
CORNERS="tt ss_hot ss_cold ff_cold" doc/crossings/run.sh BENCH`, same cells).

| Figure | four corners | x_ss_cold_1v89 | x_ff_hot_1v71 | x_ss_hot_lowrc | x_ff_cold_highrc |
|---|---|---|---|---|---|
| vout_nom_v, 4 mA (unit_ldo_dc) | 1.395-1.401 | 1.404 | **1.475** | **1.608** | **1.317** |
| vout_err_pct, worst over load and supply (unit_ldo_dc) | 0.71-0.78 | 0.71 | **6.97** | **16.72** | **6.57** |
| ivbn_ua (unit_ldo_dc) | 13.0-20.3 | 13.3 | 32.3 | 34.9 | 12.8 |
| iq_ua (unit_ldo_dc) | 122-185 | 126 | 286 | 309 | 121 |
| headroom_v, 1.695 V and 10 mA (unit_ldo_dc) | 0.300-0.306 | 0.300 | 0.228 | 0.122 | 0.387 |
| vout with en = 0, mV; pass leakage, uA (unit_ldo_dc) | 0.0-17.2; 0.0-3.3 | 0.0; 0.0 | 337; 59.0 | 28.6; 5.6 | 0.1; 0.1 |
| PSRR worst, 0.5 / 10 mA, dB (unit_ldo_ac) | -46.4..-39.1 / -38.9..-31.6 | -40.5 / -30.0 | -43.5 / -26.0 | -27.9 / -4.4 | -40.6 / -34.4 |
| loop margin at 10 mA, deg (unit_ldo_ac) | 68.7-72.0 | 67.6 | 78.8 | 150.9 | 66.9 |
| start_pgood_us (unit_ldo_start; row ldo_start_us, at most 1.5) | 0.76-1.21 | 1.25 | 0.46 | 0.51 | 1.44 |
| cpu_min, dc / ac / start | 0.12-0.21 / 0.007-0.013 / 0.044-0.051 | 0.20 / 0.008 / 0.053 | 0.08 / 0.006 / 0.049 | 0.07 / 0.007 / 0.048 | 0.16 / 0.007 / 0.047 |

What they show. The start holds everywhere (at most 1.44 us, at ff with high R and C, 0.06 us inside the row).
The reference does not: its +-0.8% at the four corners rests on the limits file pairing high R with ss and low R
with ff. With R low and hot, the beta multiplier's unit current reaches 32-35 uA and vout 1.475-1.608 V (+5 to
+15%); at ss, 125 C the output sits 0.12 V under the 1.695 V trough, the pass device leaves saturation at
10 mA, and the rejection collapses to -4.4 dB (the amplifier's loop crosses at 2 MHz, its margin reading 151 deg
because the loop gain is gone). With R high at ff, vout falls to 1.317 V (-6.6%). These are the figures the
earlier run on the first cut gave (1.475-1.617 V and 1.287-1.317 V), so nothing there is new; the tuning bench at
the crossings shows what it does downstream (vosc 1.602 V at x_ss_hot_lowrc; the oscillator notes, Crossings).
New is the leakage with en = 0 at ff, 125 C: 59 uA through the pass device holds vout at 337 mV, against at most
17 mV at the corners. The varactor's well then sits at 0.34 V while vtune is pulled to vss (design review D4),
so its p+ stays reverse-biased; 59 uA is 0.1 mW of idle current from vdd. An earlier
run at two further crossings (ss, -40 C, 1.71 V, R and C low; ff, 125 C, 1.71 V, high) gave 1.490 and 1.287 V. A
reference that does not lean on the resistor corner (for example vref from its own core, as attempt 3 above
does for vbn, with a ratio of resistors setting it) is not designed yet (signoff/pending,
ldo_reference_crossings).

### Wire loads

Design review F6 ("pinclock: design review", F6). Every MOS device carries its junction areas and
perimeters by the house formula, as osc_core does: ad = ceil(nf/2)·(w/nf)·0.29 µm², as =
(floor(nf/2)+1)·(w/nf)·0.29 µm², pd/ps = 2·(w/nf + 0.29) µm a stripe, the drain on the inner
stripes; with m the values are one device's (m multiplies). The 0.29 µm stripe is twice the
gate-to-contact-centre distance of the kit's Magic device generator (0.145 µm); the kit's rules
allow 0.28 µm between two gates (licon.11 0.055 + licon.1 0.17 + licon.11 0.055 µm) and 0.265 to
0.285 µm at a device's end (licon.5a, licon.5c), so the formula is at most 4% above the smallest
drawable diffusion.

Every internal net and every output port carries a capacitor to vss, an estimate until the cells
are drawn: **0.1 fF per µm of wire plus 0.05 fF a contact** (each device terminal on the net, m
counted, and the port), rounded to 0.1 fF. 0.1 fF/µm: metal1 and metal2 at their minimum width
(0.14 µm) over field have 0.085 and 0.078 fF/µm to the substrate by the kit's Magic extraction
rules (metal1 25.8 aF/µm² and 40.6 aF/µm of fringe a side, metal2 17.5 and 37.8), and about 0.02
fF/µm more stands for neighbours and crossings; 0.05 fF a contact is its li1 pad and mcon (li1 37
aF/µm², 40.7 aF/µm of fringe). The inner nodes of series stacks are shared diffusion and carry
none; input ports carry none (the driving cell's output port carries the wire); supply nets carry
none. Each capacitor's comment names its net, the length and the contacts.

Lengths come from a floorplan assumed until the blocks are drawn ("pinclock: architecture",
section Loop, gives their order; no floorplan with dimensions exists): tank_buf beside the core, with
div_cml2 and the output path's cml2cmos on either side of it (30 µm to each); the divider's
cml2cmos, the four div_tspc2 and the detector in a row (20 µm from one stage's q to the next's clk,
40 µm where q also feeds the divide-by-8 tap's shifter or the detector); clk_driver abutting its
cml2cmos; the level shifters between the detector and the pump (30 µm from the detector, 100 µm
to the pump's switch gates with the bus along its switch array, or to the logic); the pump and
filter beside the core's vtune (150 µm from the filter to the core and the window comparators);
the logic, the digital back end, 150 to 200 µm away (ref_dig 200 µm). Inside a cell a net runs 3 to
20 µm, 50 to 150 µm on the pump's and the regulator's device arrays. The estimates give 0.5 to 3
fF on local nets and 3 to 25 fF on nets that cross between blocks.

The cell's nets: the pass gate gp 150 µm along the 200 pass devices (25.4 fF, 20 fF before by a
rougher estimate), the amplifier's ea 20 µm (2.4 fF, was 5), da and tail 10 µm (1.7 and 1.6 fF, were
5), the reference's pg 20 µm (5.3 fF), vref 20 µm (2.2 fF), the divider's fb 20 µm (2.8 fF) and tap
10 µm, the pgood comparator's pgb 20 µm (2.4 fF), the small nodes 5-10 µm (0.6-2.4 fF); the outputs
vbn 200 µm to the client cells' mirrors (21.4 fF) and pgood 150 µm to the logic (15.2 fF). vout is a
supply (2.8 nF) and carries none.

Unit benches with the wire loads, at commit 69f72c4 (`signoff sim signoff/pinclock.toml BENCH --corner CORNER`, each bench at each of the four corners):

| Bench | Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| unit_ldo_dc | quiescent current (uA); vout's error over load and line (%) | 180.6; 0.73 | 180.8; 0.78 | 122.1; 0.71 | 185.2; 0.71 |
| unit_ldo_ac | loop phase margin at 0.5 / 4 / 10 mA (deg) | 74.8 / 76.9 / 69.9 | 73.9 / 77.7 / 72.0 | 76.6 / 75.6 / 68.7 | 75.3 / 77.1 / 70.2 |
| unit_ldo_ac | PSRR worst over 1-10 MHz at 0.5 / 4 mA (dB) | -42.5 / -45.9 | -39.1 / -42.8 | -43.4 / -43.4 | -46.4 / -43.3 |
| unit_ldo_ac | PSRR at 50 MHz, 10 mA (dB) | -33.9 | -34.6 | -31.6 | -38.9 |
| unit_ldo_start | start to pgood, worst of the four cases (us) (row ldo_start_us) | 0.80 | 0.89 | 1.21 | 0.76 |

The rejection at 20-50 MHz fell with the wire loads: at 10 mA it is -31.6 dB at 50 MHz at ss_cold,
where the worst over 20-50 MHz was -36.2 dB before them (signoff/pending, ldo_psrr).

### Design failures

In "pinclock: design failures", section "The regulator: ldo".

### Open problems

- PSRR at the oscillator's load is -42.6 (ss_hot) to -48.7 dB (ss_cold) over 1-5 MHz and -39.9 to -44.3 dB
  over 5-50 MHz; at 10 mA, 50 MHz, -37.0 dB at ss_cold (section A quieter regulator). The feed-forward
  cancellation is sharp: its capacitors swept from w = 31 to 34 um move the worst point between ff_cold
  and ss_hot by 3-5 dB, because the pass's gds, which it cancels, grows with the corner's vdd. With
  today's pushing, |pushing x rejection| over 1-5 MHz is 2.00-2.46 MHz/V (model bench, tt and ss_cold)
  against design review D1's 1.2.
- The reference's accuracy rests on the limits file's pairing of the resistor corner with process and
  temperature: at crossings (R low and 125 C) vout reaches 1.608 V (see Crossings).
- vbn unit current is 13.0 uA at ss_cold (-35%; 19.8-20.3 uA elsewhere), the beta multiplier's
  1/(mu R^2). Client cells (CML tails, comparators, pump) see 35% less current at ss_cold. Attempt 3
  above brings it to 17.8-21.9 uA but is not adopted (it moves every client's bias).
- pgood is undervoltage only (trips 4.1-5.7% below vout; no overvoltage flag), and its high level is vout
  (1.40 V), not vdd. The interface table says 0/vdd and the behavioural stand-in flags a +-5% window.
- Quiescent current 375 uA at tt (249 at ss_cold), of which the amplifier takes 212 uA (for its noise) and
  the fast start's replica 40 uA: both regulators draw 1.35 mW against the architecture's 0.6 mW budget
  line. The replica could be switched
  off in regulation, but then it must be running again before its switch closes on a droop; not done.
- Shut-down with a 1.4 kohm load: vout takes 4.9-7.2 us to fall below 0.1 V (2.8 nF on the output).
- Load step 1 -> 10 mA: droop 30-53 mV (2.2-3.8%) and a 0.3-0.55 us tail to within 2 mV; release overshoot
  19-33 mV. No ringing.
- The MOS output capacitor's channel resistance is not in the quasi-static model; the 10 um channel length
  should be checked once drawn (extraction or an RC ladder).
- The follower and the fast-start switch are 3.3 V native devices (nfet_03v3_nvt, l >= 0.5): thick-oxide and
  native layers in layout.
- With en = 0 the cell still draws 105-166 uA (reference, replica, amplifier, follower).
- Below 0.2 mA of load vout rises up to 2.3% at ss_hot (pass leakage against the follower's range).
- Junction areas (F6) cost the first-cut amplifier about 2 deg of margin and 3 dB of rejection (a copy
  with the junctions alone, `signoff sim build/cand.toml unit_ldo_ac`: 10 mA margin 55.8 deg at ss_cold,
  1-10 MHz -38.1 dB at ss_hot 4 mA, 20-50 MHz -25.5 dB at ss_cold, against 58.1, -40.9 and -28.7); the
  shorter mirror and the re-tuned feed-forward win most of it back, the attempts above go further. The
  wire loads are estimates until the cell is drawn.

### Found in the plan and in other files

- "pinclock: block interfaces", section Levels: pgood listed as 0/vdd; the transistor cell gives 0/vout (1.40 V high).
- "pinclock: block interfaces", section Start-up (the sequencer's note): it asks the sequencer to hold en
  low about 50 us after power-up for the reference filter; with the fast start, pgood comes within 1.2 us
  of vdd passing 1.6 V with en raised 0.1 us later (unit_ldo_start), so that hold is no longer needed.
- views/behavioural/ldo.spice: pgood is a +-5% window at vdd level and vbn carries a fixed 20 uA; the cell
  flags undervoltage only, and its unit current is 13 uA at ss_cold. The stand-in starts at once; the cell
  takes the times of "Cold start" above.
- "pinclock: block interfaces", section Cell contracts, ldo: "en = 0: vout falls to 0" holds, but with a
  1.4 kohm load it takes 4.9-7.2 us to fall below 0.1 V (2.8 nF on the output).
