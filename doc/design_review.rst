pinclock: second review
=======================

The cases of the second review of the plan (the issue "Cases from a second review of the plan")
that held for the plan, each in a few lines: what goes wrong, what shows it, and where it stands.
Each case is also a row of "pinclock: review table", and an open case stands in signoff/pending.

Case 1: temperature drift after calibration
-------------------------------------------

The plan budgets 30 MHz of drift for 80 °C after calibration, but the chip may be calibrated at
one end of -40 to 125 °C and run at the other with the codes kept. Every row calibrates and runs
at one temperature, so none of them sees it.

Held: at tt, band 8 and finger code 9, vtune 0.9 V, the oscillator moves -135 MHz from -40 to
125 °C (``signoff sim signoff/pinclock.toml unit_osc_core_drift --corner tt``, recorded in the
oscillator's notes). Tuning range each side of vmid is 24 to 89
MHz, so the loop would leave the vtune window; a larger varactor adds drift about as fast as it
adds range (its own gate capacitance follows the threshold). Still open, listed in
signoff/pending (``case1_temperature_drift``): the ways out are a varactor bias that tracks the
PMOS threshold, and a recalibration when the window comparators flag vtune; a run at each
temperature extreme with codes calibrated at the other comes with the fix.

Case 2: start-up deadlock through the reference receiver's supply
-----------------------------------------------------------------

The only reference receiver was on vclk, which is 0 V until the sequencer turns the clock
regulator on; a logic clocked from that receiver never gets the edge that would turn it on.

Held for the plan. Fixed in the analog top level: a second instance of the receiver on vdd,
always on, gives ref_dig, which clocks the three comparators and is the logic's clock
(blocks/pinclock_analog.spice); the receiver works on both rails (benches/unit/ref_rx.sp, both
rails, four corners), kept as the project's row ``case2_ref_dig_duty`` (its duty cycle on vdd within
45-55% at every corner). The rule that the logic runs from ref_dig is in "pinclock: block
interfaces". The power-up test with the vclk receiver silent until vclk is up needs the
sequencer, which is not built yet: listed in signoff/pending (``case2_power_up_test``).

Case 3: window comparators kick the tuning node
-----------------------------------------------

vt_lo and vt_hi sample vtune at 100 MHz; the charge that a latch kicks into its input at each
decision and reset lands on vtune as a reference-frequency ripple, and the planned spur bench
holds only the detector, pump and filter.

Held for the plan as written, which gave the comparator no isolation. In the design the
comparator's inputs drive a continuous folded preamplifier ahead of its flip-flop, so no decision
or clock edge reaches them (blocks/comparator.spice). On a 7 kohm, 0.15 pF input node it leaves at
most 14 uV pp of ripple, with a 100 MHz tone of 2.2 uV at most (benches/unit/comparator_kick.sp,
four corners, in the pump's notes), against the case's 16 mV peak; the project's row ``case3_comparator_ripple`` holds it under 1600 uV
at every corner. vtune is also a lower impedance
than the case assumed: the varactors and comparators put 1.31 pF on it, and the derived filter has
C2 = 6.55 pF and R3 = 1.30 kohm in place of 0.9 pF and 10 kohm. The spur bench is not built yet;
its rule, that it holds both window comparators clocked from ref_dig on vtune, is in "pinclock:
block interfaces", section Rules for parts not built yet, and the case stays in signoff/pending
(``case3_spur_bench_comparators``).
