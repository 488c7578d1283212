# pinclock: edge-path cells (ref_rx, pfd, lvlshift)

Designer's notes for the reference receiver, the phase-frequency detector and the level shifter
(pinclock: architecture, section Blocks; pinclock: block interfaces). Every figure below was
printed by a unit bench run through signoff at the named corner:

    signoff sim build/edges.toml unit_ref_rx  --corner CORNER    (benches/unit/ref_rx.sp)
    signoff sim build/edges.toml unit_pfd     --corner CORNER    (benches/unit/pfd.sp)
    signoff sim build/edges.toml unit_lvlshift --corner CORNER   (benches/unit/lvlshift.sp)

`build/edges.toml` (not committed) includes `signoff/pinclock.limits.toml`, lists the cells
`ref_rx`, `pfd`, `lvlshift` with `schematic = "blocks/{cell}.spice"`, and names the three benches
above; the same three `[[bench]]` entries can go into `signoff/pinclock.toml` unchanged. vclk is an
ideal 1.40 V source (and 1.36 V where a figure says so), vdd is the corner's: tt 1.80 V 27 °C,
ss_hot 1.71 V 125 °C, ss_cold 1.71 V -40 °C, ff_cold 1.89 V -40 °C. Schematics only: no layout,
no mismatch samples, no extraction.

## Summary

| Cell | Ports | Instances (limit) | Power, tt |
|---|---|---|---|
| ref_rx | vclk vss in out | 6 (8) | 17 µW on vclk, 40 µW as ref_dig on vdd (50 fF load) |
| pfd | vclk vss ref div up upb dn dnb wide | 48 (50) | 21 µW at zero phase error |
| lvlshift | vclk vdd vss in out | 4 (8) | 6.0 µW at 100 MHz into 10 fF |

All three draw far less than the brief's "about 0.3 mW" (ref_rx, pfd) and 0.03 mW (lvlshift):
with two receivers, the detector and six shifters the edge path takes about 0.11 mW of the 0.8 mW
that pinclock: architecture, section Budgets, allocates to it.

## ref_rx

Topology: the pin couples through a 0.5 pF MIM capacitor onto g; an inverter (NMOS 2 µm, PMOS
5 µm) with a 100 kΩ res_high_po from its output back to g biases itself at its own threshold, and
g's mean settles at the output's mean (half the rail at 50% duty), so the coupled edge crosses the
threshold at the pin's mid-point whatever the rail. A second inverter (3 / 7.5 µm) drives out.
Same polarity as the pin. The coupling time constant is 50 ns: after power-up, or after the pin
starts, g needs about 250 ns to centre (edges are passed before that, the swing being ±0.9 V).
Without a pin signal g sits at the threshold and the cell draws its idle current (table).

Bench: pin 100 MHz, 0/vdd, 100 ps edges (0 to 100%), held at the corner's vdd while the rails are
moved; rx on vclk into 10 fF; dig (the second instance, vclk port on vdd) into 50 fF. Delays from
the pin at vdd/2 to out at half its rail; the last two periods of 200 ns.

| Figure (unit_ref_rx) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| rx delay rise / fall, ps (vclk 1.40) | 75.7 / 81.6 | 86.5 / 91.9 | 93.5 / 99.7 | 65.2 / 70.7 |
| rx delay rise / fall, ps (vclk 1.36) | 78.5 / 84.2 | 89.2 / 94.9 | 99.0 / 103.4 | 67.9 / 72.9 |
| rx duty, % (1.40 / 1.36) | 50.06 / 50.06 | 50.05 / 50.06 | 50.06 / 50.04 | 50.06 / 50.05 |
| rx sensitivity to vclk, ps/V (1.36-1.44 V) | -64.4 | -68.1 | -107.5 | -59.4 |
| rx power, µW (1.40 V) | 17.3 | 15.7 | 16.3 | 19.3 |
| rx idle power without a pin signal, µW | 16.2 | 46.6 | 0.6 | 6.8 |
| dig delay rise / fall, ps | 86.7 / 92.0 | 105.8 / 114.0 | 109.1 / 110.3 | 69.1 / 74.1 |
| dig duty, % | 50.05 | 50.08 | 50.01 | 50.05 |
| dig sensitivity to vdd, ps/V (±30 mV) | -55.0 | -66.7 | -88.3 | -45.8 |
| dig power, µW | 39.9 | 34.3 | 34.9 | 46.5 |

The duty cycle stays within 0.1% of 50% on both rails at every corner (limit ±5%).

## pfd

Topology: two true-single-phase set stages (one per input): x precharges while the input is low,
the rising input pulls qb low through x (up or dn = 1), and rst = nor(qbu, qbd), high when both
are set, discharges x, which pulls qb high. The reset loop is three gates (qb, rst, x), which
gives the overlap of up and dn (the reset pulse) without added delay. up = not qb; upb = qb through
an always-on transmission gate sized to cross up together; dn, dnb likewise.
wide: o = nand(qbu, qbd) = up or dn charges c (a 67 fF NMOS channel) through r (16 kΩ
res_high_po); while rst is high (up and dn are about to end) a clocked inverter samples c against a
threshold inverter (NMOS 5× PMOS, switch point 0.59-0.62 V at all corners) into a node held by a
clocked keeper; wide is its buffered output. The length of r is set so that wide turns at 1.0 ns
of phase error at tt. wide is rewritten once a reference cycle, at the detector's reset, and
holds until the next reset; it changes 0.29-0.44 ns after the later of the two input edges.

Bench: ref and div 0/vclk with 40 ps edges, each output into a lvlshift and 10 fF; phase error
ph = div's delay after ref; third cycle of 26 ns measured. "net" = up width - dn width; "reset" =
the shorter of the two (the overlap).

| Figure (unit_pfd, vclk 1.40 V) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| net at ph = -2, -1, -0.5 ns, ps | -2007.6, -1006.9, -506.8 | -2013.2, -1012.7, -512.6 | -2006.3, -1005.5, -505.1 | -2004.4, -1003.9, -503.6 |
| net at ph = -0.2, -0.1, -0.05 ns, ps | -206.5, -105.7, -55.6 | -211.9, -110.6, -59.7 | -204.7, -103.9, -54.1 | -203.4, -103.0, -52.8 |
| net at ph = 0 (static offset), ps | -1.2 | -3.1 | -0.2 | -0.1 |
| net at ph = +0.05, +0.1, +0.2 ns, ps | 52.5, 104.6, 205.8 | 52.2, 105.4, 208.2 | 51.5, 102.3, 203.7 | 52.5, 103.9, 204.3 |
| net at ph = +0.5, +1, +2 ns, ps | 505.9, 1006.0, 2006.2 | 509.0, 1009.1, 2009.4 | 503.9, 1003.8, 2003.9 | 504.3, 1004.3, 2004.4 |
| gain (net(+1) - net(-1)) / 2 ns | 1.006 | 1.011 | 1.005 | 1.004 |
| largest \|net - ph\| over -2..+2 ns, ps | 7.6 | 13.2 | 6.3 | 4.4 |
| reset pulse at ph = 0, ps (1.40 / 1.36 V) | 183 / 199 | 199 / 213 | 243 / 276 | 165 / 182 |
| reset pulse, least over the 15 phases, ps | 149 | 161 | 207 | 133 |
| ref to up, div to dn, ps | 122, 118 | 145, 138 | 146, 141 | 102, 99 |
| ref to up, div to dn at 1.36 V, ps | 131, 127 | 154, 147 | 160, 154 | 109, 107 |
| sensitivity of ref to up, div to dn, ps/V (1.36-1.44 V) | -208, -201 | -224, -214 | -322, -313 | -177, -173 |
| upb falls - up rises, upb rises - up falls, ps | -2.8, 0.9 | 13.4, -7.6 | -16.9, 22.1 | -9.0, 6.6 |
| the same at 1.36 V, ps | -2.5, 1.7 | 15.8, -8.0 | -19.7, 27.6 | -10.0, 8.3 |
| dnb falls - dn rises, dnb rises - dn falls, ps | -3.8, -0.3 | 9.5, -9.4 | -16.1, 21.1 | -9.1, 5.6 |
| wide at ph = -1.1, -0.9, +0.9, +1.1 ns | 1, 0, 0, 1 | 0, 0, 0, 0 | 0, 0, 0, 0 | 1, 1, 1, 1 |
| wide at the same phases, vclk 1.36 V | 1, 0, 0, 1 | 0, 0, 0, 0 | 0, 0, 0, 0 | 1, 1, 0, 1 |
| wide's threshold, dn side / up side, ns (bisection, 13 ps) | 0.981 / 1.006 | 1.156 / 1.169 | 1.119 / 1.144 | 0.869 / 0.894 |
| wide turns 0 -> 1 / 1 -> 0 after the later input edge, ps | 337 / 334 | 394 / 385 | 442 / 431 | 289 / 286 |
| power at ph = 0, µW (1.40 / 1.36 V) | 21.3 / 20.1 | 21.4 / 20.2 | 20.2 / 19.2 | 21.1 / 20.0 |

The widths are linear through zero with no dead zone (the reset pulse never falls below 133 ps);
near zero the small-signal gain is about 1.05 (net 52.5 ps at 50 ps), from 0.1 ns outwards 1.006.
The delays are common to up and dn within 4-9 ps and 6-10 ps/V, so in the net charge only the
difference counts. The reset pulse is "about 150 ps" at tt and ff_cold, 207-243 ps at ss_cold.

## lvlshift

Topology: two inverters on vdd. The first has a pfet_01v8_hvt pull-up: vdd - vclk is at most
0.53 V (1.89 - 1.36), below its threshold at every corner (leakage 5 nA/µm at ff_cold, against
0.6 µA/µm for pfet_01v8), so a 0/vclk input switches it fully without a cross-coupled latch. The
rising and falling paths are the same two gates, pulses keep their width, and out is a defined 0
while vclk is off. The vclk port feeds no device.

Bench: input 0/vclk with 30 ps edges, out into 10 fF; a 150 ps high pulse (up and dn during
reset), a 150 ps low pulse (upb, dnb), edges, 400 MHz (the ÷8 tap) and 100 MHz (power). Delays from
in at vclk/2 to out at vdd/2.

| Figure (unit_lvlshift) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| delay rise / fall, ps (vclk 1.40) | 76.7 / 70.8 | 92.3 / 88.7 | 91.1 / 91.9 | 64.4 / 59.8 |
| delay rise / fall, ps (vclk 1.36) | 79.9 / 70.5 | 96.2 / 88.4 | 95.2 / 91.7 | 66.8 / 59.5 |
| out width for a 150 ps high pulse, ps (1.40 / 1.36) | 143.6 / 140.0 | 144.1 / 139.4 | 148.5 / 143.7 | 145.3 / 142.6 |
| out width for a 150 ps low pulse, ps (1.40 / 1.36) | 155.9 / 159.4 | 153.0 / 157.2 | 148.7 / 152.9 | 154.6 / 157.3 |
| 400 MHz: out high time, ps (1250 in) / swing, V | 1244 / 1.95 | 1246 / 1.86 | 1251 / 1.89 | 1245 / 2.03 |
| sensitivity of the mean delay to vdd (±30 mV), ps/V | -43.6 | -54.2 | -91.1 | -34.7 |
| sensitivity to vclk (1.36-1.44 V), ps/V | -33.8 | -41.7 | -43.8 | -24.8 |
| power at 100 MHz into 10 fF, µW | 6.0 | 5.5 | 5.3 | 6.5 |

The swing above vdd is ringing from the 30 ps input edge through the stages' gate-drain
capacitance (about ±75 mV into the ideal 10 fF load). up and dn go through equal cells, so their
delays match by construction; the rise-fall difference (up to 9.5 ps) shortens a high pulse and
lengthens a low one by the same amount, which moves up against upb at the pump by that much.

## Design failures

In "pinclock: design failures", section "Reference receiver, detector, level shifter: ref_rx, pfd, lvlshift".

## Open problems

- wide's 1 ns holds only at tt. Its threshold is 0.87-0.89 ns at ff_cold and 1.12-1.17 ns at the
  ss corners, so the decision at 0.9 ns is wrong at ff_cold (wide = 1) and at 1.1 ns wrong at
  ss_hot and ss_cold (wide = 0). Cause: the timer is r·c; res_high_po moves ±14% with its sheet
  and +0.05%/K, and nothing in the cell's ports is a time reference (no bias, no trim, no clock
  faster than ref). A tighter window needs a trim of r from the logic, or a delay counted on the
  ÷8 tap; either changes the ports.
- wide is sampled at each detector reset, not "latched, read and cleared at the next reference
  edge": it changes once a cycle, 0.29-0.44 ns after the later input edge (so at least that long
  after the reference edge), and holds for the cycle. With a dead divided clock there is no reset
  and wide keeps its last value; the lock detector's watchdog covers that case (design review,
  R4). The logic samples wide on ref_dig: it should take it through a two-flop synchroniser, or
  check its hold margin at that edge against ref_rx on vclk + pfd + lvlshift (about 0.4-0.65 ns
  from the pin, from the tables here).
- Reset pulse at ss_cold: 207-243 ps (276 ps at 1.36 V), against "about 150 ps".
- Not run: the cells together with ref_rx and div_tspc2 driving the pfd, and the real pump
  switches as the shifters' load (10 fF assumed); mismatch samples; a start-up transient from
  vclk = 0; layout.

## Found in files outside these cells

- pinclock: architecture, section Blocks, and the brief put wide's 1 ns on "up or dn stayed high",
  the OR's width, which includes the reset pulse (133-243 ps); design review R4 tests "a locked loop
  at ±0.9 ns". This cell puts the 1 ns on the phase error (the OR's width is then about 1.15 ns at
  tt). The architecture should say which; the model's wide should follow the same choice.
- The pfd's behavioural stand-in differs from this cell in three ways that the model and the
  logic see: its wide turns at 1 ns of the OR's width (about 0.85 ns of phase error), this cell's
  at 1.0 ns of phase error (tt); its wide is read at each reference edge, this cell's is written
  at each detector reset (0.29-0.44 ns after the later edge); with a dead divided clock its wide
  reads 1 every cycle, this cell's keeps its last value.
- pinclock: block interfaces, section Supplies, lists lvlshift's input side on vclk; this
  lvlshift draws nothing from vclk.
- pinclock: architecture, section Budgets: "ref_rx+pfd+shifters 0.8 mW" against about 0.11 mW
  measured (two receivers 57 µW, detector 21 µW, six shifters 36 µW, tt).
