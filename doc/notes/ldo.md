# Regulator notes: ldo

Cell `blocks/ldo.spice`; unit benches `benches/unit/ldo_dc.sp`, `ldo_tran.sp`, `ldo_ac.sp`, `ldo_noise.sp`,
`ldo_start.sp` (each prints its own ngspice CPU time as `cpu_min`, through `benches/unit/ldo_cpu.py`).
Every figure below names its run: `signoff sim build/ldo.toml BENCH --corner CORNER` from the project root,
where build/ldo.toml is a designer's configuration (not committed) that lists the cell ldo and the five
benches unit_ldo_dc, unit_ldo_tran, unit_ldo_ac, unit_ldo_noise and unit_ldo_start with the four corners of
the limits file; unit_ldo_start is also in signoff/pinclock.toml, where the row ldo_start_us judges it. The
loads are ideal current sources or resistors; vbn drives one client unit device (nfet_01v8 w=2 l=1, drain
at 0.9 V) in the dc bench and nothing else. The schematic was simulated; there is no layout, no device
carries junction areas and no net a wire load (see Open problems: what adding them does).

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
  vbn, and (2) an nfet connects 6.1 pF (MIM) from fb to vss, which makes the divider flat at its dc ratio
  (cff/(cff + 6.1 pF + 0.8 pF) = 0.544), so vout rises straight to its value. In regulation (pgb 0.1 V)
  both are off: the filter alone sets vref, and the 6.1 pF hangs from fb on an open switch, so the loop,
  the rejection and the noise are those of the cell without them (tables below).
- Error amplifier: five-transistor, lvt NMOS pair with the fb side 11 times wider than the vref side. In
  weak inversion this puts fb n*kT/q*ln(11) = 0.11 V below vref, a PTAT step that cancels the +0.26 mV/K of
  the unit device's Vgs (20 uA is above its zero-TC current): vout holds within 0.8% over the corners with
  no extra branch. Lag network (35.6 kohm + 4.05 pF MIM to vdd) for DC gain and a flat mid band (gain 6.6).
- Gate buffer: native nfet_03v3_nvt source follower (Vgs -0.2..+0.1 V) sunk by 3 units (60 uA), so the
  amplifier output stays inside 0.45..1.6 V while the pass gate spans 0.5 V (ss_cold, 10 mA) to vdd - 0.1 V.
- Pass: pfet_01v8 1000/0.15 (one instance, m = 200). Output capacitor: nfet_01v8 MOS capacitor, 238000 um2,
  1.84 nF at 1.4 V (one instance), the dominant pole.
- Divider: res_high_po 31.3 + 2.2 + 40.0 kohm (19 uA) with a tap for pgood; 8.2 pF across the top makes the
  divider flat above 0.6 MHz (removes the pole of the wide input device at fb, noise gain 1.84 -> 1).
- Supply feed-forward: 0.29 pF MIM from vdd to fb (3.2% of the ripple on fb). The loop then cancels the
  ripple that the pass and the follower let through; 1-10 MHz rejection goes from -27..-32 dB to below -40 dB.
- pgood: the tap against the Vgs of an nfet w=2 l=3 fed 2/11 of the core current from a mirror copy, then an
  inverter whose pull-up comes from vout (own well). pgood is undervoltage only, high level = vout.
- en = 0: a pfet pulls the amplifier output to vdd, the follower lifts the pass gate to vdd - 0.12 V; an
  nfet (w=9 l=9) on the comparator output pulls vout to 0 while vout is below the pgood threshold. Its
  0.62 pF gate also slows the comparator, so a 0.1 us droop does not reach pgood.

Instance count: 37 (26 MOS, one of them the output capacitor; 6 res_high_po; 5 MIM; no ideal element;
pass and output capacitor one instance each).

Area estimate (drawn devices only, no layout): MOS capacitor 238000 um2; MIM 14200 um2 (can sit over the
MOS capacitor); pass 200 devices of 5 um x 0.15 um.

Quiescent current (en = 1, `unit_ldo_dc`, tt, 181 uA): core 40 uA, fast-start replica 40 uA, amplifier
18 uA, follower 58 uA, divider 19 uA, comparator 3.6 uA, start-up pull-up 1.4 uA. With en = 0 the
reference, replica, amplifier and follower keep running (ioff_ua below). Both regulators: 0.65 mW from
1.8 V, against 0.6 mW in the architecture's power budget (the replica's 2 x 40 uA; see Open problems).

### Cold start, the figures the model needs

`signoff sim build/ldo.toml unit_ldo_start --corner C`: vdd ramps from 0 V in 1 us or 10 us; en rises (1 ns
edge) 0.1 us after vdd passes 1.6 V, as the sequencer raises it; loads 140 ohm (10 mA, ldo_clk) and
1.4 kohm (1 mA, ldo_osc before the oscillator runs). Times from vdd = 1.6 V to pgood (0.7 V), from en to
pgood, and from vdd = 1.6 V until vout stays within 1% of its settled value (an op with vdd up and en high).
Overshoot: largest vout above the settled value (negative: it stays below).

| figure (us) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| start_pgood_us (row ldo_start_us, at most 1.5) | 0.796 | 0.883 | 1.182 | 0.759 |
| ramp 1 us, 10 mA: vdd -> pgood / en -> pgood / vdd -> vout 1% | 0.796 / 0.696 / 0.643 | 0.883 / 0.783 / 0.827 | 1.182 / 1.081 / 0.924 | 0.759 / 0.658 / 0.515 |
| ramp 1 us, 1 mA | 0.673 / 0.573 / 0.513 | 0.712 / 0.612 / 0.630 | 0.997 / 0.897 / 0.763 | 0.662 / 0.562 / 0.429 |
| ramp 10 us, 10 mA | 0.748 / 0.647 / 0.655 | 0.818 / 0.717 / 0.765 | 1.128 / 1.027 / 0.873 | 0.708 / 0.608 / 0.562 |
| ramp 10 us, 1 mA | 0.619 / 0.518 / 0.505 | 0.628 / 0.527 / 0.555 | 0.938 / 0.837 / 0.703 | 0.608 / 0.508 / 0.450 |
| overshoot, mV (four cases) | 0.01 / 0.01 / -1.6 / -1.8 | -0.4 / -1.6 / -0.2 / -0.5 | 0.0 / 0.0 / 0.0 / 0.0 | 0.0 / 0.0 / -2.1 / -2.3 |
| cpu_min | 0.064 | 0.057 | 0.050 | 0.050 |

For the model's cold start: pgood comes 0.6-1.2 us after vdd passes 1.6 V (the slowest at ss_cold with the
1 us ramp and 10 mA), vout is within 1% 0.4-0.9 us after vdd passes 1.6 V, before pgood at every corner
(pgood lags by the comparator's slow edge, 0.06-0.26 us). With the reference already settled (en raised
later; `unit_ldo_tran`, below) pgood comes 0.54-1.03 us after en, and with en high from the start of a 1 us
ramp 0.68-1.17 us after vdd passes 1.6 V.

### Figures (schematic)

DC, `signoff sim build/ldo.toml unit_ldo_dc --corner C` (vout_err_pct: largest error against 1.40 V over
vdd 1.695..1.95 V x load 0.5..10 mA; line at 4 mA; load 0.5 -> 10 mA at the corner's vdd; headroom and
pass Vds/Vdsat at vdd = 1.695 V, 10 mA; line_1v695: slope there, proof that it still regulates; pgood_th:
vout at the pgood edge while vdd is lowered, below the nominal vout; off: en = 0, no load):

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| vout_nom_v (4 mA) | 1.3982 | 1.3941 | 1.3956 | 1.3965 |
| vout_min_v / vout_max_v | 1.3921 / 1.4060 | 1.3893 / 1.4079 | 1.3924 / 1.4043 | 1.3888 / 1.4011 |
| vout_err_pct | 0.57 | 0.76 | 0.54 | 0.80 |
| line_mv_per_v | 26.6 | 27.6 | 23.3 | 25.1 |
| load_mv | 6.9 | 10.9 | 6.3 | 5.4 |
| headroom_v (1.695 V, 10 mA; R7: at least 0.25) | 0.303 | 0.306 | 0.303 | 0.306 |
| pass_vds_v / pass_vdsat_v | 0.299 / 0.218 | 0.301 / 0.270 | 0.298 / 0.196 | 0.302 / 0.178 |
| ea_1v695_10ma_v (amplifier output) | 0.560 | 0.613 | 0.484 | 0.530 |
| line_1v695_mv_per_v | 37.0 | 45.9 | 30.8 | 32.8 |
| vout_1v6_v (4 mA) | 1.3921 | 1.3899 | 1.3925 | 1.3886 |
| iq_ua (4 mA) | 180.7 | 180.9 | 122.1 | 185.4 |
| ivbn_ua (unit device) | 19.84 | 20.28 | 12.98 | 19.88 |
| pgood_th_pct | 5.29 | 5.63 | 4.21 | 4.72 |
| pgood_on_v | 1.398 | 1.394 | 1.396 | 1.397 |
| vout_off_mv / pgood_off_v (en = 0) | 1.0 / 0 | 17.2 / 0 | 0.0 / 0 | 0.2 / 0 |
| ioff_ua / pass_off_ua (en = 0) | 160.6 / 0.31 | 166.2 / 3.29 | 104.9 / 0.0001 | 161.7 / 0.09 |
| cpu_min | 0.189 | 0.176 | 0.280 | 0.205 |

The reference: vout_nom within 0.25% of 1.40 V at 4 mA and vout_err_pct at most 0.80% over every corner,
supply and load above, inside the architecture's +-3% for the reference.

Loop and supply rejection, `signoff sim build/ldo.toml unit_ldo_ac --corner C`. Loop gain from two copies
at one operating point, T = Zout(amplifier output held by 1 F to vdd) / Zout(closed) - 1. PSRR = vout/vdd
with vdd at the corner's value (1.71 V at the ss corners):

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| loop fu MHz / PM deg, 0.5 mA | 3.26 / 77.5 | 2.28 / 77.5 | 3.64 / 78.6 | 4.17 / 77.5 |
| 4 mA | 16.9 / 70.8 | 13.0 / 71.9 | 17.1 / 68.3 | 20.1 / 71.2 |
| 10 mA | 27.8 / 60.1 | 21.3 / 62.3 | 26.3 / 58.1 | 32.5 / 61.1 |
| PSRR dB 1 / 3 / 10 / 50 MHz, 0.5 mA | -42.7 / -46.3 / -52.1 / -50.8 | -38.6 / -43.1 / -50.2 / -50.9 | -43.6 / -47.5 / -50.4 / -47.8 | -49.8 / -45.2 / -53.2 / -53.8 |
| 4 mA | -46.3 / -48.9 / -45.4 / -35.3 | -42.2 / -43.3 / -40.6 / -35.0 | -52.9 / -65.1 / -46.7 / -33.1 | -48.8 / -43.5 / -44.2 / -39.1 |
| 10 mA | -60.5 / -61.9 / -53.2 / -30.1 | -43.3 / -40.9 / -43.5 / -30.2 | -45.3 / -42.0 / -43.8 / -28.4 | -46.3 / -41.8 / -42.0 / -34.4 |
| worst 1-50 MHz, 0.5 / 4 / 10 mA | -42.7 / -35.5 / -30.5 | -38.7 / -35.0 / -30.4 | -43.7 / -33.2 / -28.7 | -45.1 / -39.8 / -35.4 |
| cpu_min | 0.011 | 0.011 | 0.014 | 0.014 |

Noise, `signoff sim build/ldo.toml unit_ldo_noise --corner C` (.noise, default solver; largest density
over 0.3-10 MHz, which is the 0.3 MHz point at every corner; rms over the band). Design review R8 asks for
at most 60 nV/rtHz from 0.3 to 10 MHz:

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| noise max nV/rtHz, 4 mA / 10 mA | 47.4 / 47.3 | 53.3 / 52.8 | 40.8 / 40.5 | 42.5 / 42.4 |
| at 10 MHz, 4 mA | 18.8 | 23.5 | 17.8 | 15.0 |
| rms 0.3-10 MHz uV, 4 mA | 67.3 | 82.4 | 60.9 | 56.4 |
| cpu_min | 0.007 | 0.007 | 0.007 | 0.008 |

At 0.3 MHz (ss_hot, first cut, the same amplifier and filter) the largest sources were the amplifier's
vref-side device (28 nV), the divider (23 and 22 nV), the fb-side device (21 nV), the unit device's flicker
through the filter (12 nV) and the filter resistor (11 nV); the fast start's switches are off there and
add nothing (the densities above are those of the first cut within 0.1 nV).

Transient, `signoff sim build/ldo.toml unit_ldo_tran --corner C` (start-up: vdd steady and the reference
settled, en 0 -> vdd in 100 ps; times from en; step: 1 mA (1.4 kohm) plus 9 mA in 1 ns, 2 us, then released;
settle: last time vout is 2 mV from its final value; power-up: vdd 0 -> corner value in 1 us with en high
from the start, time from vdd = 1.6 V; shut-down: en falls, 1.4 kohm load):

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| start, vout to 95%, 10 mA / 1 mA, us | 0.25 / 0.17 | 0.33 / 0.19 | 0.40 / 0.37 | 0.18 / 0.16 |
| start, pgood, 10 mA / 1 mA, us | 0.68 / 0.55 | 0.73 / 0.54 | 1.03 / 0.84 | 0.65 / 0.55 |
| start, vout at the pgood edge, V | 1.391 | 1.381 | 1.389 | 1.393 |
| start, overshoot mV | 0 | 0 | 0 | 0.05 |
| step droop mV | 46.4 | 61.4 | 47.1 | 37.9 |
| step overshoot after the droop (ringing) mV | 0.001 | 0.005 | 0.002 | 0 |
| step settle to 2 mV, ns | 755 | 1069 | 896 | 535 |
| step dc shift mV | 5.8 | 8.9 | 5.5 | 4.6 |
| release overshoot mV | 33.6 | 43.5 | 34.5 | 27.7 |
| pgood minimum during the step, V | 1.355 | 1.337 | 1.351 | 1.361 |
| power-up, pgood after vdd = 1.6 V, us | 0.73 | 0.83 | 1.17 | 0.68 |
| power-up, vout at 3 us / 6 us, V | 1.395 / 1.395 | 1.389 / 1.389 | 1.392 / 1.393 | 1.394 / 1.394 |
| shut-down, pgood low after en, us | 0.24 | 0.28 | 0.23 | 0.21 |
| shut-down, vout below 0.1 V after en, us | 3.30 | 3.90 | 2.89 | 2.80 |
| cpu_min | 0.117 | 0.096 | 0.121 | 0.097 |

After a fast load change the lag network leaves a tail of about 0.15 us time constant (settle times above).

CPU time: every regulator bench takes at most 0.28 CPU-minutes a corner (the cpu_min rows above, from runs
on a machine shared with four other jobs, load average about 3 on 8 cores).

### Design failures

In "pinclock: design failures", section "The regulator: ldo".

### Open problems

- PSRR meets -40 dB from 1 to 10 MHz at every corner and load except ss_hot 0.5 mA at 1 MHz (-38.6 dB);
  from 20 to 50 MHz it is -28.4 to -35.4 dB at 10 mA (the feed-forward over-corrects where the loop gain is
  gone). A larger output capacitor or a roll-off of the feed-forward (one resistor) would help above 20 MHz.
- vbn unit current is 13.0 uA at ss_cold (-35%; 19.8-20.3 uA elsewhere), the beta multiplier's
  1/(mu R^2). Client cells (CML tails, comparators, pump) see 35% less current at ss_cold.
- pgood is undervoltage only (trips 4.2-5.6% below vout; no overvoltage flag), and its high level is vout
  (1.40 V), not vdd. The interface table says 0/vdd and the behavioural stand-in flags a +-5% window.
- Quiescent current 181 uA at tt (122 at ss_cold), of which the fast start's replica takes 40 uA: both
  regulators draw 0.65 mW against the architecture's 0.6 mW budget line. The replica could be switched
  off in regulation, but then it must be running again before its switch closes on a droop; not done.
- Load step 1 -> 10 mA: droop 38-61 mV (2.7-4.4%) and a 0.5-1.1 us tail to within 2 mV; release overshoot
  28-44 mV. No ringing.
- The MOS output capacitor's channel resistance is not in the quasi-static model; the 10 um channel length
  should be checked once drawn (extraction or an RC ladder).
- The follower and the fast-start switch are 3.3 V native devices (nfet_03v3_nvt, l >= 0.5): thick-oxide and
  native layers in layout.
- With en = 0 the cell still draws 105-166 uA (reference, replica, amplifier, follower).
- Below 0.2 mA of load vout rises up to 2.3% at ss_hot (pass leakage against the follower's range).
- No junction areas or wire loads yet (the architecture's rule from the first-cut review, F6).

### Found in files this block group may not change

- "pinclock: block interfaces", section Levels: pgood listed as 0/vdd; the transistor cell gives 0/vout (1.40 V high).
- "pinclock: block interfaces", section Start-up (the sequencer's note): it asks the sequencer to hold en
  low about 50 us after power-up for the reference filter; with the fast start, pgood comes within 1.2 us
  of vdd passing 1.6 V with en raised 0.1 us later (unit_ldo_start), so that hold is no longer needed.
- views/behavioural/ldo.spice: pgood is a +-5% window at vdd level and vbn carries a fixed 20 uA; the cell
  flags undervoltage only, and its unit current is 13 uA at ss_cold.
- The common brief's device list does not mention nfet_03v3_nvt (used here; minimum length 0.5 um in the
  kit's bins).
