# Regulator notes: ldo

Cell `blocks/ldo.spice`; unit benches `benches/unit/ldo_dc.sp`, `ldo_tran.sp`, `ldo_ac.sp`, `ldo_noise.sp`,
`ldo_start.sp` (each prints its own ngspice CPU time as `cpu_min`, through `benches/unit/ldo_cpu.py`).
Every figure below names its run: `signoff sim build/ldo.toml BENCH --corner CORNER` from the project root,
where build/ldo.toml is a designer's configuration (not committed) that lists the cell ldo and the five
benches unit_ldo_dc, unit_ldo_tran, unit_ldo_ac, unit_ldo_noise and unit_ldo_start with the four corners of
the limits file; unit_ldo_start is also in signoff/pinclock.toml, where the row ldo_start_us judges it. The
loads are ideal current sources or resistors; vbn drives one client unit device (nfet_01v8 w=2 l=1, drain
at 0.9 V) in the dc bench and nothing else. The schematic was simulated; there is no layout. Every MOS
device carries its junction areas (w * 0.29 um and 2 * (w + 0.29) um; a device of m > 1 fingers shares
its diffusions, w * 0.145 um and w + 0.29 um a finger), and the amplifier's nodes and the pass gate carry
estimated wire loads (5-20 fF), as the architecture asks since the first-cut review (F6).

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
  The mirror is short (lvt w=1.5 l=0.75) so that its pole stays near 100 MHz with the junctions of the
  wide device's 11 drains on its node; its offset moves fb 5 mV down, which the divider takes up.
- Gate buffer: native nfet_03v3_nvt source follower (Vgs -0.2..+0.1 V) sunk by 3 units (60 uA), so the
  amplifier output stays inside 0.45..1.6 V while the pass gate spans 0.5 V (ss_cold, 10 mA) to vdd - 0.1 V.
- Pass: pfet_01v8 1000/0.15 (one instance, m = 200). Output capacitor: nfet_01v8 MOS capacitor, 238000 um2,
  1.84 nF at 1.4 V (one instance), the dominant pole.
- Divider: res_high_po 31.6 + 2.4 + 40.0 kohm (19 uA) with a tap for pgood; fb regulates at 0.7561 V; 8.2 pF
  across the top makes the divider flat above 0.6 MHz (removes the pole of the wide input device at fb,
  noise gain 1.84 -> 1).
- Supply feed-forward: 0.30 pF MIM from vdd to fb (3.3% of the ripple on fb). The loop then cancels the
  ripple that the pass and the follower let through; 1-10 MHz rejection goes from -27..-32 dB to -39..-62 dB.
- pgood: the tap against the Vgs of an nfet w=2 l=3 fed 2/11 of the core current from a mirror copy, then an
  inverter whose pull-up comes from vout (own well). pgood is undervoltage only, high level = vout.
- en = 0: a pfet pulls the amplifier output to vdd, the follower lifts the pass gate to vdd - 0.12 V; an
  nfet (w=9 l=9) on the comparator output pulls vout to 0 while vout is below the pgood threshold. Its
  0.62 pF gate also slows the comparator, so a 0.1 us droop does not reach pgood.

Instance count: 37 devices (26 MOS, one of them the output capacitor; 6 res_high_po; 5 MIM; pass and output
capacitor one instance each) and 4 ideal capacitors, the wire-load estimates.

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
| start_pgood_us (row ldo_start_us, at most 1.5) | 0.809 | 0.906 | 1.191 | 0.768 |
| ramp 1 us, 10 mA: vdd -> pgood / en -> pgood / vdd -> vout 1% | 0.809 / 0.709 / 0.674 | 0.906 / 0.805 / 0.866 | 1.191 / 1.091 / 0.962 | 0.768 / 0.668 / 0.539 |
| ramp 1 us, 1 mA | 0.676 / 0.576 / 0.553 | 0.721 / 0.620 / 0.679 | 0.995 / 0.895 / 0.816 | 0.663 / 0.563 / 0.459 |
| ramp 10 us, 10 mA | 0.762 / 0.661 / 0.693 | 0.840 / 0.739 / 0.805 | 1.138 / 1.037 / 0.912 | 0.722 / 0.622 / 0.600 |
| ramp 10 us, 1 mA | 0.624 / 0.523 / 0.555 | 0.637 / 0.536 / 0.609 | 0.937 / 0.836 / 0.758 | 0.614 / 0.514 / 0.497 |
| overshoot, mV (the four cases in that order) | 0.0 / 0.0 / -1.6 / -1.7 | -0.3 / -1.5 / -0.2 / -0.4 | 0.0 / 0.0 / 0.0 / 0.0 | 0.0 / 0.0 / -2.1 / -2.2 |
| cpu_min | 0.049 | 0.072 | 0.077 | 0.051 |

For the model's cold start: pgood comes 0.61-1.19 us after vdd passes 1.6 V (the slowest at ss_cold with
the 1 us ramp and 10 mA), 0.51-1.09 us after en; vout is within 1% 0.46-0.96 us after vdd passes 1.6 V,
before pgood at every corner (pgood lags by the comparator's slow edge, 0.03-0.23 us). With the reference
already settled (en raised later; `unit_ldo_tran`, below) pgood comes 0.55-1.04 us after en, and with en
high from the start of a 1 us ramp 0.69-1.18 us after vdd passes 1.6 V.

### Figures (schematic)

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
| loop fu MHz / PM deg, 0.5 mA | 3.21 / 78.1 | 2.30 / 77.9 | 3.58 / 79.2 | 4.11 / 78.2 |
| 4 mA | 16.9 / 71.8 | 13.0 / 72.6 | 17.2 / 69.0 | 20.2 / 72.4 |
| 10 mA | 28.4 / 60.3 | 21.8 / 62.4 | 27.0 / 57.7 | 33.3 / 61.6 |
| PSRR dB 1 / 3 / 10 / 50 MHz, 0.5 mA | -43.3 / -46.8 / -51.1 / -49.5 | -39.1 / -43.3 / -49.5 / -49.4 | -44.3 / -47.3 / -47.8 / -45.9 | -48.4 / -44.9 / -51.7 / -52.9 |
| 4 mA | -46.7 / -48.9 / -42.7 / -33.6 | -43.5 / -44.3 / -39.5 / -33.3 | -53.4 / -52.9 / -40.8 / -30.8 | -47.3 / -43.3 / -42.9 / -37.5 |
| 10 mA | -54.3 / -54.8 / -44.9 / -28.2 | -41.6 / -39.8 / -40.5 / -28.8 | -44.5 / -41.6 / -40.2 / -26.1 | -45.1 / -41.7 / -41.2 / -32.8 |
| worst 1-10 MHz, 0.5 / 4 / 10 mA | -43.4 / -43.1 / -45.4 | -39.2 / -39.9 / -39.7 | -44.4 / -41.3 / -40.4 | -44.8 / -42.6 / -41.0 |
| worst 20-50 MHz, 0.5 / 4 / 10 mA | -49.5 / -33.6 / -28.2 | -49.4 / -33.3 / -28.8 | -45.9 / -30.8 / -26.1 | -52.9 / -37.5 / -32.8 |
| cpu_min | 0.010 | 0.008 | 0.007 | 0.009 |

Noise, `signoff sim build/ldo.toml unit_ldo_noise --corner C` (.noise, default solver; largest density
over 0.3-10 MHz, which is the 0.3 MHz point at every corner; rms over the band). Design review R8 asks for
at most 60 nV/rtHz from 0.3 to 10 MHz:

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| noise max nV/rtHz, 4 mA / 10 mA | 49.5 / 49.3 | 55.6 / 55.1 | 43.7 / 43.4 | 44.4 / 44.3 |
| at 10 MHz, 4 mA | 18.9 | 23.5 | 18.0 | 15.1 |
| rms 0.3-10 MHz uV, 4 mA | 68.5 | 83.7 | 62.7 | 57.6 |
| cpu_min | 0.004 | 0.006 | 0.005 | 0.007 |

At 0.3 MHz (ss_hot, first cut, with the mirror at l = 2) the largest sources were the amplifier's vref-side
device (28 nV), the divider (23 and 22 nV), the fb-side device (21 nV), the unit device's flicker through
the filter (12 nV) and the filter resistor (11 nV). The shorter mirror adds its flicker noise: 53.3 ->
55.6 nV at ss_hot. The fast start's switches are off there and add nothing (with the first cut's mirror
and no junctions, the cell with the fast start gave the first cut's densities within 0.1 nV).

Transient, `signoff sim build/ldo.toml unit_ldo_tran --corner C` (start-up: vdd steady and the reference
settled, en 0 -> vdd in 100 ps; times from en; step: 1 mA (1.4 kohm) plus 9 mA in 1 ns, 2 us, then released;
settle: last time vout is 2 mV from its final value; power-up: vdd 0 -> corner value in 1 us with en high
from the start, time from vdd = 1.6 V; shut-down: en falls, 1.4 kohm load):

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| start, vout to 95%, 10 mA / 1 mA, us | 0.26 / 0.17 | 0.34 / 0.20 | 0.40 / 0.37 | 0.18 / 0.16 |
| start, pgood, 10 mA / 1 mA, us | 0.69 / 0.55 | 0.75 / 0.55 | 1.04 / 0.84 | 0.66 / 0.55 |
| start, vout at the pgood edge, V | 1.391 | 1.380 | 1.390 | 1.394 |
| start, overshoot mV | 0 | 0 | 0 | 0 |
| step droop mV | 46.2 | 61.0 | 46.8 | 37.5 |
| step overshoot after the droop (ringing) mV | 0.001 | 0.005 | 0.003 | 0 |
| step settle to 2 mV, ns | 751 | 1064 | 890 | 531 |
| step dc shift mV | 7.6 | 11.0 | 7.2 | 6.1 |
| release overshoot mV | 32.3 | 41.5 | 33.2 | 26.6 |
| pgood minimum during the step, V | 1.358 | 1.340 | 1.356 | 1.365 |
| power-up, pgood after vdd = 1.6 V, us | 0.74 | 0.85 | 1.18 | 0.69 |
| power-up, vout at 3 us / 6 us, V | 1.397 / 1.397 | 1.389 / 1.390 | 1.395 / 1.396 | 1.396 / 1.396 |
| shut-down, pgood low after en, us | 0.25 | 0.28 | 0.24 | 0.21 |
| shut-down, vout below 0.1 V after en, us | 3.31 | 3.91 | 2.90 | 2.81 |
| cpu_min | 0.132 | 0.095 | 0.098 | 0.097 |

After a fast load change the lag network leaves a tail of about 0.15 us time constant (settle times above).

CPU time: every regulator bench takes at most 0.25 CPU-minutes a corner (the cpu_min rows above, from runs
on a machine shared with four other jobs, load average about 3 on 8 cores).

### Design failures

In "pinclock: design failures", section "The regulator: ldo".

### Open problems

- PSRR from 1 to 10 MHz is -39.2..-39.9 dB at ss_hot (0.5, 4 and 10 mA) and -40.2 dB or better elsewhere,
  against -40 dB; the first cut, without junctions, missed only at ss_hot 0.5 mA, 1 MHz (-38.7 dB). The
  feed-forward cancellation is sharp: its capacitor swept from w = 11.6 to 12.6 um moves the worst point
  between ff_cold and ss_hot by 2-4 dB. From 20 to 50 MHz it is -26.1..-32.8 dB at 10 mA and
  -30.8..-37.5 dB at 4 mA (the loop gain is gone there); see the attempts below.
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
- Junction areas and wire loads (F6) cost the first-cut amplifier 2-4 deg of margin and 1-3 dB of
  rejection (a copy with the junctions alone, `signoff sim build/cand.toml unit_ldo_ac`: 10 mA margin
  55.8 deg at ss_cold, 1-10 MHz -38.1 dB at ss_hot 4 mA, 20-50 MHz -25.5 dB at ss_cold); the shorter
  mirror and the feed-forward re-tuned win most of it back (tables above). The wire loads are estimates.

### Found in files this block group may not change

- "pinclock: block interfaces", section Levels: pgood listed as 0/vdd; the transistor cell gives 0/vout (1.40 V high).
- "pinclock: block interfaces", section Start-up (the sequencer's note): it asks the sequencer to hold en
  low about 50 us after power-up for the reference filter; with the fast start, pgood comes within 1.2 us
  of vdd passing 1.6 V with en raised 0.1 us later (unit_ldo_start), so that hold is no longer needed.
- views/behavioural/ldo.spice: pgood is a +-5% window at vdd level and vbn carries a fixed 20 uA; the cell
  flags undervoltage only, and its unit current is 13 uA at ss_cold.
- The common brief's device list does not mention nfet_03v3_nvt (used here; minimum length 0.5 um in the
  kit's bins).
