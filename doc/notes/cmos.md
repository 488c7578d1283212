# pinclock: CMOS clock-path notes

The cells div_tspc2 and clk_driver, their benches and figures. Ports and functions are those of
"pinclock: architecture", section Blocks; levels and loads those of "pinclock: block interfaces".

## How the figures were made

Every figure below comes from one of these commands, run from the project's root with the
configuration `build/cmos.toml` (it includes `signoff/pinclock.limits.toml`, lists the cells
div_tspc2 and clk_driver with `schematic = "blocks/{cell}.spice"`, and names the four benches):

    signoff sim build/cmos.toml unit_div_tspc2       --corner C   # benches/unit/div_tspc2.sp
    signoff sim build/cmos.toml unit_div_tspc2_chain --corner C   # benches/unit/div_tspc2_chain.sp
    signoff sim build/cmos.toml unit_div_tspc2_start --corner C   # benches/unit/div_tspc2_start.sp
    signoff sim build/cmos.toml unit_clk_driver      --corner C   # benches/unit/clk_driver.sp

with C = tt, ss_hot, ss_cold, ff_cold (all four were run for every bench). vclk is an ideal
source (1.40 V, and 1.36 and 1.44 V where named); the clocks into the cells are ideal 0/vclk
square waves of 50% duty with 50 ps linear ramps (40 ps 10-90%). Schematic only: no layout, no
mismatch samples. Loads are lumped (2 fF of wire on every q, 5 fF for the level shifter and the
detector, 200 fF on clk_out). Device junctions are in: every device carries ad/as/pd/ps for one
contacted strip a side (0.29 um). The sizes were searched with scratch decks outside the project
(coordinate searches over the clk_driver chain, at most one ngspice run at a time); only the
benches above give the figures.

## div_tspc2 (ports: vclk vss clk q)

Topology: a positive-edge TSPC flip-flop (a clocked p-stage, a precharged n-stage, a clocked
output stage) with its inverted output qb fed back to its input, and a static inverter from qb to
q. qb toggles on each rising clk; q is 0/vclk with a 50% duty cycle whatever the duty of clk.
Every node is driven within one clock period from any state, so there is no stuck state. The
PMOS pull-ups are two to three times the pull-downs because at ss_cold the PMOS threshold is
0.85 V on a 1.36 V rail. Instance count: 11 (9 flip-flop devices and the output inverter).

| Figure (bench) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| f_max, one stage, vclk 1.40 V, GHz (unit_div_tspc2) | 4.85 | 4.10 | 3.85 | 5.55 |
| f_max, one stage, vclk 1.36 V, GHz (unit_div_tspc2) | 4.50 | 3.85 | 3.45 | 5.15 |
| division errors, four in series at 1.6 GHz, vclk 1.40 / 1.36 / 1.44 V (unit_div_tspc2_chain) | 0 / 0 / 0 | 0 / 0 / 0 | 0 / 0 / 0 | 0 / 0 / 0 |
| q4 frequency, MHz | 100.0 | 100.0 | 100.0 | 100.0 |
| q4 duty cycle, % | 50.5 | 50.5 | 50.6 | 50.4 |
| q4 rise / fall 10-90%, ps | 79 / 48 | 92 / 61 | 105 / 53 | 70 / 39 |
| power of the four stages, mW | 0.108 | 0.113 | 0.103 | 0.103 |
| clk input capacitance of one stage, fF | 6.2 | 6.3 | 5.9 | 6.3 |
| delay clk -> q4 rising / falling, ps | 639 / 684 | 769 / 821 | 819 / 878 | 528 / 569 |
| delay sensitivity to vclk (clk -> q4 rising), ps/V | -1150 | -1230 | -2057 | -1008 |
| start cases / failures (unit_div_tspc2_start) | 33 / 0 | 33 / 0 | 33 / 0 | 33 / 0 |

- f_max is swept (0.2 GHz, then 0.25 GHz steps to the first failure, then 0.05 GHz steps): the
  highest frequency below which every point divides by 2 with full swing on every cycle. The
  requirement, at least 2.1 GHz at both ss corners for vclk 1.36-1.40 V, holds with 3.45 GHz or
  more. The stage divides at every swept point down to 0.2 GHz.
- The start bench holds each of the 16 combinations of n1, n2, qb and q at 0 or vclk at the
  operating point, with the clock starting low and starting high, plus a power-up ramp of vclk
  from 0 to 1.40 V in 2 ns with the clock running; every case divides correctly after 4 clock
  periods.
- Power: 0.11 mW for the four at tt, against the architecture's allocation of 1.5 mW.
- Divider delay on vclk: with the regulator's -40 dB, 30 mV pp on vdd gives 0.3 mV pp on vclk,
  so 0.35 ps pp (tt) to 0.62 ps pp (ss_cold) of delay modulation of the divided clock.

## clk_driver (ports: vclk vdd vss in out)

Topology: five inverters on vclk (b1, b2, b3, b4, a), then one last stage on vdd; out = in (six
inversions), 0/vdd into 200 fF. Fan-outs alternate light and heavy (1.35, 2.1, 1.37, 1.9, then
about 1 into the last stage) with PMOS/NMOS 3.3 to 4: at vclk 1.36 V and ss_cold a chain of
fan-out 2 or more loses its swing at 3.2 GHz, and the alternation balances the slow
PMOS-driven edges between the paths to the rising and the falling output edge. The last stage is
a 20 um NMOS and a 56 um pfet_01v8_hvt, both gates on node a (0/vclk). Instance count: 12.

The last PMOS and its 0.4 V: its gate swings only to vclk, so it keeps vdd - vclk of Vsg
(0.31 V at ss_hot with vclk 1.40 V to 0.53 V at ff_cold with vclk 1.36 V). The threshold is
shifted rather than the drive: the hvt |Vt| (0.75 V ss_hot, 0.86 tt, 0.92 ff_cold, 1.06 ss_cold)
is at least 0.39 V above that Vsg, so the PMOS is off (leakage at most 0.19 uA, below) while it
still gets the whole of vdd when on. Why it must be off: a pfet_01v8 of this width in that state
conducts 5.7 uA (tt), 11 uA (ss_hot) and 21.5 uA (ff_cold) at vclk 1.36 V (scratch operating
point, 60 um), a static current exponential in vdd - vclk that the ripple on vdd modulates.
The capacitive shift was built first; see Design failures 4 to 6 for why it was dropped.

| Figure (bench unit_clk_driver) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| duty cycle at out, vclk 1.40 V, % | 52.2 | 48.6 | 48.2 | 50.5 |
| duty cycle at out, vclk 1.36 V, % | 53.4 | 48.9 | 50.3 | 51.6 |
| out rise / fall 10-90%, vclk 1.40 V, ps | 66 / 70 | 75 / 85 | 84 / 71 | 69 / 54 |
| out rise / fall 10-90%, vclk 1.36 V, ps | 67 / 75 | 75 / 90 | 84 / 75 | 69 / 58 |
| out minimum / maximum, V (vdd) | -0.04 / 1.88 (1.80) | -0.04 / 1.75 (1.71) | -0.06 / 1.74 (1.71) | -0.04 / 1.98 (1.89) |
| power with the 200 fF load, vclk 1.40 V, mW (vdd part + vclk part) | 4.92 (2.61 + 2.31) | 4.60 (2.33 + 2.27) | 4.27 (2.28 + 1.99) | 5.20 (2.86 + 2.34) |
| power, vclk 1.36 V, mW | 4.73 | 4.40 | 4.05 | 5.03 |
| input capacitance, fF | 11.1 | 11.5 | 10.1 | 10.9 |
| delay in -> out, rising / falling out, ps | 297 / 304 | 333 / 328 | 360 / 355 | 254 / 256 |
| delay sensitivity to vdd, rising / falling out, ps/V | -49 / +31 | -60 / +47 | -105 / +66 | -46 / +21 |
| delay sensitivity to vclk, rising / falling out, ps/V | -342 / -426 | -313 / -350 | -481 / -633 | -348 / -426 |
| last PMOS leakage, out low, vclk 1.40 / 1.36 V, uA | 0.014 / 0.041 | 0.083 / 0.19 | 0.000002 / 0.000002 | 0.007 / 0.025 |

- Duty cycle 48.2-53.4% at every corner and both vclk values (limit 50 +- 5%); power at most
  5.20 mW (ff_cold), 4.92 mW at tt (limit 6 mW; the load alone is 2.07 mW at tt).
- Delay is measured from in crossing vclk/2 to out crossing vdd/2; sensitivities are static
  (vdd +- 30 mV around the corner's vdd; vclk 1.36 and 1.44 V).
- Supply jitter from the last stage, 30 mV pp on vdd: rising edge 1.48 (tt), 1.79 (ss_hot), 3.14
  (ss_cold), 1.37 (ff_cold) ps pp; falling edge 0.92, 1.40, 1.98, 0.64 ps pp. The architecture
  allocates 0.8 ps pp: not met (Open, 1). On vclk (0.3 mV pp after the regulator) the chain adds
  0.09 to 0.19 ps pp.

## Design failures

In "pinclock: design failures", section "The CMOS clock path: div_tspc2, clk_driver".

## Found in the plan and in other files

- "pinclock: architecture", section Supplies, reference and bias: "a CMOS chain moves about
  0.45 ps/V for each ps of delay". On vclk (1.4 V) chains the measured figure is 1.1-1.8 ps/V per
  ps (clk_driver -342 to -633 ps/V over 254-360 ps; four div_tspc2 -1008 to -2057 ps/V over
  528-878 ps).
- "pinclock: architecture", section Budgets: tspc 1.5 mW; the four stages take 0.11 mW at tt.
- "pinclock: architecture", section Budgets: clk_driver's last stage 0.8 ps pp of supply jitter.
  With the gate of the last PMOS on 0/vclk the last stage moves -45 to -105 ps/V on the rising
  edge and +21 to +66 ps/V on the falling edge (1.4-3.1 and 0.6-2.0 ps pp); the budget assumed a
  gate referred to vdd, which needs more devices than the 12 allowed (Open, 1).
- "pinclock: block interfaces", section Cell contracts: cml2cmos must drive clk_driver's input
  (10-11.5 fF) and the first div_tspc2 (6 fF) with 30-50 ps edges at ss_cold and vclk 1.36 V,
  where a CMOS stage of fan-out 2 gives about 110 ps (10-90%): its output stage must be sized
  for a fan-out near 1 into these loads. clk_driver is non-inverting (out = in); the contract
  does not say which polarity is expected.

## Open

1. clk_driver's supply sensitivity exceeds the 0.8 ps pp allocation at every corner on the
   rising edge (1.37-3.14 ps pp) and at three corners on the falling edge (0.92-1.98 ps pp; 0.64
   at ff_cold). The cause is a PMOS gate referred to ground: its turn-on moment and drive follow
   vdd. A last stage driven with an ideal source referred to vdd measured +4 to +5 ps/V (rising)
   and +15 ps/V (falling) at tt (scratch run). A capacitive shift needs a clamp that conducts
   only inside the coupling node's high phase (for example gated by a NAND of a and a delayed a:
   about six more devices, 18 in all); not built. The choices: allow more devices, take
   the falling edge as the sampling edge and re-allocate, or accept the present figures.
2. Extracted wiring is not in: the benches add 2 fF on each q and none inside the cells. With
   1 fF on every internal node of div_tspc2, f_max at ss_cold / 1.36 V falls from 3.4 to 2.8 GHz
   (scratch run), still above 2.1.
3. No mismatch samples were run for either cell.
