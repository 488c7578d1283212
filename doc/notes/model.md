# Notes: the real-number model and the C bring-up

The model (`model/`) stands in for the whole analog deck, pin for pin (pinclock: block interfaces,
section Logic and model), so the logic's RTL runs against it unchanged in Verilator. It reads the
corner's measured tables from `+table=FILE`; the table's keys are listed in the header comment of
`model/pinclock_model.sv`.

## Files

| File | What |
|---|---|
| `model/pinclock_loop_pkg.sv` | the loop's equations: the filter's state matrix (R1 C1 C2 R3 C3, the varactor's gate network Rg Cc Cv, the hold switches), its exact step expm(A h), the open-loop gain G(s), its crossover, margin and closed-loop -3 dB frequency |
| `model/pinclock_model.sv` | the deck: regulators, receivers, detector with its reset pulse and wide flag, pump, filter, oscillator phase from the table, dividers (÷8 tap, ÷32), peak detector and the three comparators; its own assertions (no NaN, up and dn never both high past the reset pulse) |
| `model/pinclock_checks.sv` | the assertions that need the logic's flags (vtune in the window and phase error within ±1 ns while locked; codes move only in calibration) |
| `model/tests/r1_unit_tb.sv` | the loop equations against cases worked by hand (design review R1); fails on a mismatch |
| `model/tests/smoke_tb.sv` | the model alone: rails up, a band held, the loop released; it must lock |

## Commands

    make -C model test      # unit test of the loop equations, then the smoke test at tt

## How the model advances

A tick of 25 ps (1/50 of the ÷8 tap's half period) and every input edge advance the state; inside a
step the next event (a ÷8 toggle, a divided edge, the end of the detector's reset pulse) splits it,
so the pump's charge is exact to the event's time: the filter is advanced by expm(A h) with the
pump's current constant over h, and the oscillator's phase by the trapezoid of f at both ends of h
(its error is below 1e-5 cycles a step at the pump's fastest slew). Outputs that the logic reads
(div8, wide, the comparators) change at the first tick after their event, within 25 ps.
