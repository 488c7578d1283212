# pinclock: block interfaces

How the leaf cells meet: supplies, levels, loads and bias. Ports and functions are those of
"pinclock: architecture", section Blocks; this page fixes what that table leaves to the designer,
so that cells designed apart connect without a stage between them. Figures measured on the cells
replace the targets here as the cells land; each names the run that gave it.

## Supplies

| Net | Level | Tolerance the cells must take | Feeds |
|---|---|---|---|
| vdd | 1.80 V (1.71 at ss, 1.89 at ff) | ±5%, with a 30 mV pp tone | ldo ×2, cp, comparator ×3, lvlshift (out side), the logic's receiver |
| vosc | 1.40 V from ldo_osc | 1.36 to 1.44 V | osc_core, peak_det |
| vclk | 1.40 V from ldo_clk | 1.36 to 1.44 V | ref_rx (detector path), pfd, tank_buf, div_cml2, cml2cmos ×2, div_tspc2 ×4, clk_driver, cp's vref ladder (20-29 µA); lvlshift's input side draws nothing from it |
| vss | 0 V | | everything; one substrate ground |

## Bias

`vbn` is the gate of the unit NMOS mirror device, **sky130_fd_pr__nfet_01v8 w=2 l=1 with its
source on vss, carrying 20 µA**. Each ldo drives its own: `vbn_clk` from ldo_clk serves tank_buf,
div_cml2, cp and the comparators; `vbn_osc` from ldo_osc serves peak_det. A cell copies the
current with `m` units of that device (or with its own mirror fed from one unit); it never loads
vbn with more than gate capacitance. A unit bench makes vbn with an ideal 20 µA into one
diode-connected unit device.

## Levels

| Signal | Level | Notes |
|---|---|---|
| b0–b3, f0–f3, hold, en | 0 / vdd | from the logic; b0 and f0 are the least significant bits |
| amp_ok, vt_lo, vt_hi, wide_out, div8_out, ref_dig | 0 / vdd | to the logic |
| pgood | 0 / vout (1.40 V), undervoltage only | to the logic, which reads 1.40 V as high (the regulator's notes) |
| tp, tn | common mode about vosc/2, each node swinging up to the rails of vosc | the tank |
| tank_buf op/on, div_cml2 op/on | CML on vclk, 0.41–0.60 V single-ended swing below vclk (tank_buf), 0.40–0.55 V (div_cml2) | the CML clock-path notes |
| CMOS signals of the clock path | 0 / vclk | cml2cmos out, div_tspc2 q, ref_rx out, pfd outputs, lvlshift in |
| ref pin | 100 MHz, 0 / vdd square with 100 ps edges (a CMOS crystal oscillator) through 50 Ω; every bench that drives the pin drives it so (design review F8) | AC-coupled inside ref_rx; the pin crosses vdd/2 50-70 ps after the source's edge starts |
| clk_out | 0 / vclk, 3.2 GHz, into 200 fF | the ADC's clock input takes a 0 / vclk swing (threshold near vclk/2) |

## Connections (pinclock_analog)

- ref → ref_rx (on vclk) → pfd.ref; ref → a second ref_rx on vdd → ref_dig, always on: it clocks
  the three comparators and the logic, so that nothing that starts the regulators depends on vclk
  (second review, case 2).
- tank tp/tn → tank_buf → div_cml2 → cml2cmos → div_tspc2 ×4 → pfd.div (100 MHz). The second
  div_tspc2's q (÷8 of the tank, 400 MHz) → lvlshift → div8_out.
- tank_buf → a second cml2cmos → clk_driver → clk_out.
- pfd up/upb/dn/dnb → lvlshift ×4 → cp. The oscillator's gain is negative (the varactor's
  capacitance rises with vtune), so pfd.up (reference early, divided clock late) drives cp.dn,
  which sinks Icp and lowers vtune, and pfd.dn drives cp.up (design review R5). These four shifters
  drive the pump's switch gates (0.17 pF on cp.dn and cp.dnb, 0.80 pF on cp.up and cp.upb at icp =
  1125 µA): their last stages are sized for it (lvlshift k3, k4 = 2, 7 and 5, 28).
- hold (from the logic) → pfd.hold and lpf.hold: the detector held in reset, the filter at a
  buffered vmid. The buffer runs only while ldo_osc's pgood is high (pgood_osc → lpf.pgood_osc),
  and en_osc → lpf.en_osc pulls vtune to vss while it is 0, so that the varactor's p+ on vtune is
  never above its well on vosc (design review of the drawn core, D4).
- cp.out → lpf.in; lpf.vtune → osc_core.vtune and the window comparators.
- peak_det vpk, vth → comparator amp_ok (inp = vpk, inn = vth).
- vt_lo: comparator with inp = vlo, inn = vtune (1 when vtune is below 0.3 V); vt_hi: inp = vtune,
  inn = vhi (1 when vtune is above 1.5 V).
- cp.vref takes vclk: vclk is the regulators' reference times a fixed ratio, so Icp = k·vclk/Rcp
  is the architecture's k·Vref/Rcp with another k.
- peak_det takes vbn_osc as a seventh port, after the architecture's six: the architecture's bias
  table feeds the detector from vbn, and its port list has no pin for it.
- lpf takes en_osc and pgood_osc as its ninth and tenth ports, after the architecture's eight: its
  section Changes after the drawn core asks for the hold buffer on pgood_osc and vtune at vss while
  en_osc = 0, and its port list has no pin for either.

## Rules for parts not built yet

- The logic and everything it clocks run from ref_dig, the receiver on vdd, never from the vclk
  receiver (second review, case 2). With their fast start the regulators give pgood within 1.2 µs
  of vdd passing 1.6 V, with en raised 0.1 µs later (row ldo_start_us), inside the sequencer's
  1.5 µs pgood timeout; the sequencer needs no wait before it raises en.
- hold falls from a flip-flop on ref_dig's rising edge, while ref is high; the detector has nothing to
  precharge, and the first cycle after hold falls is within 11 ps of its phase error (unit_pfd).
- A change of band settles in about 100 ns (a bank bit switching in: its switch biases move
  through 46 kΩ; the edge-path notes): the logic's settle before a count sets how much of that
  transient its 640 ns count sees.
- wide's threshold is 0.844-1.106 ns over the corners: the logic and the model take a phase error
  under 0.84 ns as wide = 0 and over 1.12 ns as wide = 1 at every corner (the bisection's 13 ps
  included), and nothing in between; a "locked" test case at ±0.9 ns sets wide at ff_cold. The logic samples wide_out on ref_dig's
  falling edge; for phase errors from -3 to +3 ns wide_out changes at least 0.98 ns from that edge at
  every corner (0.99 ns at ss_cold; unit_pfd_wide, row f9_wide_margin).
- The spur bench holds both window comparators on vtune, clocked from ref_dig, besides the
  detector, pump and filter (second review, case 3).

## Cell contracts

| Cell | Drives, is driven by | Contract |
|---|---|---|
| coil | tank | 1.5 nH, series R = ωL/coil_q, 25 fF at each end; ideal elements |
| osc_core | coil, tank_buf, peak_det | band code up = frequency up; 2.93–3.47 GHz over the bands at tt; each band ≥ 100 MHz over vtune 0.4–1.4 V; excess gain ≥ 3 at code 15 at every corner |
| ldo | | vout = 1.40 V (subcircuit parameter); ldo_osc about 4 mA, ldo_clk up to 10 mA with switching loads; ≥ 0.25 V across the pass device at vdd = 1.695 V; en = 0: vout falls to 0 (4.9-7.2 µs to 0.1 V into 1.4 kohm, the regulator's notes), pgood = 0 |
| ref_rx | ref pin | works on vclk and on vdd; duty cycle kept; delay insensitive to its rail's level |
| pfd | ref_rx, last div_tspc2, hold | rising-edge detector of two static NAND flip-flops; reset pulse 381-621 ps over the corners (the plan's ≈ 150 ps was too short for the pump's switch drivers); ref to up and div to dn 381-606 ps; hold = 1 holds it cleared (up = dn = 0), and after hold falls each side fires on its next rising edge; wide rewritten at each of the detector's resets, 0.55-0.93 ns after the later input edge, and held until the next; its threshold is 0.844-1.106 ns of phase error over the corners ("pinclock: edge-path cells", section pfd) |
| lvlshift | pfd, div_tspc2 | 0/vclk in, 0/vdd out; passes 150 ps pulses and 400 MHz; equal delay for up and dn paths; parameters k3, k4 size its last two stages for the load (1, 1 for 10 fF) |
| cp | lvlshift | up = 1 sources Icp into out, dn = 1 sinks it; Icp set by the subcircuit parameter icp (the loop derivation in blocks/lpf.spice sets it at the top level); mismatch ≤ 2% over out = 0.4–1.4 V |
| lpf | cp, osc_core | R1 C1 C2 R3 C3 derived from the measured gain and the vtune node's own capacitance (blocks/lpf.spice); hold = 1 ties C1, in and vtune to a buffered copy of vmid (within 3.6 mV; the buffer starts with pgood_osc, and C1 from 0 V settles within 0.20-0.50 µs of it over the corners, unit_lpf_hold); the buffer draws 2.2-4.5 mW while hold = 1 and pgood_osc = 1, and nothing otherwise; en_osc = 0 pulls vtune to vss (about 3 kΩ; unit_idle); vmid = vdd/2, vlo = vdd/6, vhi = 5 vdd/6 |
| tank_buf | tank | ≤ 40 fF on each tank node |
| div_cml2 | tank_buf | divides 2.6–4.0 GHz at every corner |
| cml2cmos | CML | 0/vclk, duty 50 ± 5% at 1.6 and 3.2 GHz |
| div_tspc2 | cml2cmos or div_tspc2 | first stage toggles to ≥ 2.1 GHz at both ss corners |
| clk_driver | cml2cmos | 0/vclk into 200 fF at 3.2 GHz |
| peak_det | tank | vpk − vth crosses 0 at the threshold amplitude; vth from a zero-amplitude replica plus a fixed fraction of vosc |
| comparator | ref_dig | out = (inp > inn) sampled at each rising clk, held until the next; input common mode 0.25–1.55 V; offset ≤ 10 mV; kickback into a 7 kΩ, 0.15 pF node ≪ 16 mV |

## Simulation cost

The loop bench runs the whole deck on transistors at 6 ps a step for about 1.1 µs of simulated
time a corner: 12 to 15 counts of the calibration from rest (40 ns each), two preset points, and
the loop's start, step and 40 cycles (about 560 ns); with the gain trim on the oscillator bench it
took 11.8-17.8 CPU-minutes a corner on a machine shared with four other benches, against design
review R12's 12. A device instance costs about 10 µs a time step, so every cell keeps
its instance count low: parallel devices are one instance with `m`, and no cell adds a node
without a DC path.

## Logic and model

The logic (`rtl/`) and the real-number model (`model/`) meet at the pins of pinclock_analog: the
model stands in for the whole analog deck, pin for pin, so the logic runs unchanged against
either. Digital pins are `logic`; the model's observation outputs are `real`. Time is in seconds
where a value is `real`; `timescale 1ps/1fs` in every file.

    module pinclock_logic (            // rtl/pinclock_logic.sv, clocked by ref_dig
      input  logic clk,                // ref_dig, 100 MHz, always on
      input  logic rst_n,              // power-on reset, asynchronous assert, synchronous release
      input  logic div8,               // div8_out: the tank divided by 8, 400 MHz (band-search counter)
      input  logic pgood_osc, pgood_clk,
      input  logic amp_ok, vt_lo, vt_hi, wide,
      input  logic sclk, csn, sdi,     // serial port, mode 0, sampled by clk
      output logic sdo,
      output logic en_osc, en_clk,
      output logic [3:0] band,         // b3..b0
      output logic [3:0] fing,         // f3..f0; 0 stops the oscillator
      output logic hold,               // 1: filter tied to vmid, detector held in reset (pump off)
      output logic lock);

    module pinclock_model (            // model/pinclock_model.sv
      input  logic ref_pin,            // the reference pin, 100 MHz
      input  logic en_osc, en_clk,
      input  logic [3:0] band, fing,
      input  logic hold,
      output logic pgood_osc, pgood_clk, amp_ok, vt_lo, vt_hi, wide, div8, ref_dig,
      output real  vtune,              // V
      output real  phase_error,        // s: divided-clock edge minus reference edge, at the detector
      output real  f_osc);             // Hz

The model reads the corner's measured tables from a text file named by the plusarg
`+table=FILE` (its format is in the model's header comment); benches/pll.py writes that file from
the transistor benches, and tests/cases/ keeps each corner's copy for the logic bench, with their
generator.
