# Regulator notes: ldo

Cell `blocks/ldo.spice`; unit benches `benches/unit/ldo_dc.sp`, `ldo_tran.sp`, `ldo_ac.sp`, `ldo_noise.sp`.
Every figure below names its run: `signoff sim build/ldo.toml BENCH --corner CORNER` from the project root
(build/ldo.toml lists the cell ldo and the four benches unit_ldo_dc, unit_ldo_tran, unit_ldo_ac,
unit_ldo_noise). The loads are ideal current sources or resistors; vbn drives one client unit device
(nfet_01v8 w=2 l=1, drain at 0.9 V) in the dc bench and nothing else. The schematic was simulated; there
is no layout.

## ldo

Ports (the architecture's order): `vdd vss vout vbn en pgood`; one parameter, `vout_v=1.40` (the length of
the top divider resistor follows it).

Topology:
- Reference: beta multiplier (nfet_01v8 unit w=2 l=1 and 8 units over 8.35 kohm of res_high_po, lvt PMOS
  mirror l=4), 20 uA at tt. Its diode device is the vbn unit device itself. It runs whenever vdd is up (en
  gates only the output). Start-up: an lvt pfet from the mirror gate into vbn, gated by the filtered
  reference, so it keeps feeding vbn until the filter has charged.
- vref = vbn through a 1.0 Mohm, 9.8 pF MIM filter (16 kHz).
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

Instance count: 30 (20 MOS, one of them the output capacitor; 6 res_high_po; 4 MIM; no ideal element;
pass and output capacitor one instance each).

Area estimate (drawn devices only, no layout): MOS capacitor 238000 um2; MIM 11200 um2 (can sit over the
MOS capacitor); pass 200 devices of 5 um x 0.15 um.

Quiescent current (en = 1, `unit_ldo_dc`, tt): core 40 uA, amplifier 18 uA, follower 58 uA, divider 19 uA,
comparator 3.6 uA. With en = 0 the reference, amplifier and follower keep running (ioff_ua below).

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
| line_mv_per_v | 26.6 | 28.2 | 23.3 | 25.1 |
| load_mv | 6.9 | 10.9 | 6.3 | 5.4 |
| headroom_v (1.695 V, 10 mA) | 0.303 | 0.306 | 0.303 | 0.306 |
| pass_vds_v / pass_vdsat_v | 0.299 / 0.218 | 0.301 / 0.270 | 0.298 / 0.196 | 0.302 / 0.178 |
| ea_1v695_10ma_v (amplifier output) | 0.560 | 0.613 | 0.484 | 0.530 |
| line_1v695_mv_per_v | 37.0 | 45.9 | 30.8 | 32.8 |
| vout_1v6_v (4 mA) | 1.3921 | 1.3899 | 1.3925 | 1.3886 |
| iq_ua (4 mA) | 139.7 | 139.3 | 95.3 | 143.8 |
| ivbn_ua (unit device) | 19.84 | 20.28 | 12.98 | 19.88 |
| pgood_th_pct | 5.29 | 5.63 | 4.21 | 4.72 |
| pgood_on_v | 1.398 | 1.394 | 1.396 | 1.397 |
| vout_off_mv / pgood_off_v (en = 0) | 1.0 / 0 | 17.2 / 0 | 0.0 / 0 | 0.2 / 0 |
| ioff_ua / pass_off_ua (en = 0) | 119.6 / 0.31 | 124.7 / 3.29 | 78.0 / 0.0001 | 120.1 / 0.09 |

Loop and supply rejection, `signoff sim build/ldo.toml unit_ldo_ac --corner C`. Loop gain from two copies
at one operating point, T = Zout(amplifier output held by 1 F to vdd) / Zout(closed) - 1. PSRR = vout/vdd
with vdd at the corner's value (1.71 V at the ss corners):

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| loop fu MHz / PM deg, 0.5 mA | 3.26 / 77.5 | 2.28 / 77.5 | 3.64 / 78.6 | 4.17 / 77.5 |
| 4 mA | 16.9 / 70.8 | 13.0 / 71.8 | 17.1 / 68.3 | 20.1 / 71.2 |
| 10 mA | 27.8 / 60.1 | 21.3 / 62.3 | 26.3 / 58.1 | 32.5 / 61.1 |
| PSRR dB 1 / 3 / 10 / 50 MHz, 0.5 mA | -42.8 / -46.4 / -52.5 / -51.0 | -38.7 / -43.3 / -50.5 / -51.1 | -43.8 / -47.7 / -50.9 / -48.0 | -49.8 / -45.1 / -52.8 / -54.2 |
| 4 mA | -46.4 / -49.1 / -45.9 / -35.6 | -42.2 / -43.6 / -41.0 / -35.2 | -53.4 / -67.5 / -47.5 / -33.4 | -48.7 / -43.4 / -43.9 / -39.6 |
| 10 mA | -61.0 / -61.0 / -54.5 / -30.4 | -43.2 / -40.7 / -43.0 / -30.4 | -45.1 / -41.9 / -43.7 / -28.7 | -46.2 / -41.7 / -41.8 / -34.8 |
| worst 1-50 MHz, 4 mA / 10 mA | -35.8 / -30.8 | -35.2 / -30.7 | -33.5 / -29.1 | -40.3 / -35.9 |

Noise, `signoff sim build/ldo.toml unit_ldo_noise --corner C` (.noise, default solver; largest density
over 0.3-10 MHz, which is the 0.3 MHz point at every corner; rms over the band):

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| noise max nV/rtHz, 4 mA / 10 mA | 47.5 / 47.3 | 53.3 / 52.8 | 40.8 / 40.5 | 42.6 / 42.4 |
| at 10 MHz, 4 mA | 18.8 | 23.6 | 17.9 | 15.0 |
| rms 0.3-10 MHz uV, 4 mA | 67.4 | 82.6 | 61.1 | 56.6 |

At 0.3 MHz (ss_hot) the largest sources are the amplifier's vref-side device (28 nV), the divider (23 and
22 nV), the fb-side device (21 nV), the unit device's flicker through the filter (12 nV) and the filter
resistor (11 nV).

Transient, `signoff sim build/ldo.toml unit_ldo_tran --corner C` (start-up: vdd steady and the reference
settled, en 0 -> vdd in 100 ps; times from en; step: 1 mA (1.4 kohm) plus 9 mA in 1 ns, 2 us, then released;
settle: last time vout is 2 mV from its final value; power-up: vdd 0 -> corner value in 1 us with en high
from the start, time from vdd = 1.6 V; shut-down: en falls, 1.4 kohm load):

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| start, vout to 95%, 10 mA / 1 mA, us | 0.73 / 0.68 | 0.97 / 0.88 | 1.06 / 0.99 | 0.57 / 0.53 |
| start, pgood, 10 mA / 1 mA, us | 0.82 / 0.72 | 0.91 / 0.76 | 1.24 / 1.09 | 0.77 / 0.69 |
| start, vout at the pgood edge, V | 1.348 | 1.319 | 1.356 | 1.370 |
| start, overshoot mV | 0 | 0 | 0 | 0 |
| step droop mV | 46.4 | 61.4 | 47.1 | 37.9 |
| step overshoot after the droop (ringing) mV | 0.001 | 0.005 | 0.003 | 0 |
| step settle to 2 mV, ns | 755 | 1067 | 896 | 535 |
| step dc shift mV | 5.8 | 8.9 | 5.5 | 4.6 |
| release overshoot mV | 33.6 | 43.5 | 34.5 | 27.7 |
| pgood minimum during the step, V | 1.355 | 1.337 | 1.351 | 1.361 |
| power-up, pgood after vdd = 1.6 V, us | 33.5 | 43.2 | 42.7 | 26.4 |
| power-up, vout at 20 us / 60 us, V | 1.168 / 1.391 | 1.023 / 1.373 | 1.082 / 1.382 | 1.274 / 1.394 |
| shut-down, pgood low after en, us | 0.24 | 0.27 | 0.23 | 0.21 |
| shut-down, vout below 0.1 V after en, us | 3.29 | 3.89 | 2.87 | 2.79 |

The regulator starts from .op in regulation and sits still from there; after a fast load change the lag
network leaves a tail of about 0.15 us time constant (settle times above).

### Design failures

In "pinclock: design failures", section "The regulator: ldo".

### Open problems

- PSRR meets -40 dB from 1 to 10 MHz at every corner and load except ss_hot 0.5 mA at 1 MHz (-38.7 dB);
  from 20 to 50 MHz it is -29 to -40 dB at 10 mA (the feed-forward over-corrects where the loop gain is
  gone). A larger output capacitor or a roll-off of the feed-forward (one resistor) would help above 20 MHz.
- vbn unit current is 13.0 uA at ss_cold (-35%; 19.8-20.3 uA elsewhere), the beta multiplier's
  1/(mu R^2). Client cells (CML tails, comparators, pump) see 35% less current at ss_cold.
- pgood is undervoltage only (trips 4.2-5.6% below vout; no overvoltage flag), and its high level is vout
  (1.40 V), not vdd. The interface table says 0/vdd and the behavioural stand-in flags a +-5% window.
- Power-up: with en high from the start, pgood comes 26-43 us after vdd reaches 1.6 V (the 16 kHz
  reference filter). The logic must hold en low for about 50 us after power-up, or the sequencer's 1.5 us
  pgood timeout fires at the first start. From en (reference settled) pgood takes 0.7-1.24 us.
- Load step 1 -> 10 mA: droop 38-61 mV (2.7-4.4%) and a 0.5-1.1 us tail to within 2 mV; release overshoot
  28-44 mV. No ringing.
- The MOS output capacitor's channel resistance is not in the quasi-static model; the 10 um channel length
  should be checked once drawn (extraction or an RC ladder).
- The follower is a 3.3 V native device (nfet_03v3_nvt, l >= 0.5): thick-oxide and native layers in layout.
- With en = 0 the cell still draws 78-125 uA (reference, amplifier, follower).
- Below 0.2 mA of load vout rises up to 2.3% at ss_hot (pass leakage against the follower's range).

### Found in files this block group may not change

- "pinclock: block interfaces", section Levels: pgood listed as 0/vdd; the transistor cell gives 0/vout (1.40 V high).
- views/behavioural/ldo.spice: pgood is a +-5% window at vdd level and vbn carries a fixed 20 uA; the cell
  flags undervoltage only, and its unit current is 13 uA at ss_cold.
- The common brief's device list does not mention nfet_03v3_nvt (used here; minimum length 0.5 um in the
  kit's bins).
