"""The whole loop on transistors (benches/loop.sp), mode `loop`: the calibration on the deck that runs,
then, in the same transient, the loop started in lock as the detector sees it, the reference's phase
step and 40 reference cycles (pinclock: specification, section Definitions, phase step and lock).

After the calibration (benches/pllbench/calibrate.py) the deck is paused with hold released and an ideal
preset holding vtune, the pump's output and C1 at the calibrated vtune; the detector runs, and the
preset takes the pump's charge. The bench then
1. places the reference so that the detector sees the divided clock E_TRIAL early and then late, two
   reference cycles each, and reads the pump's net charge per cycle from the preset's current: the
   phase error at which it is zero is the loop's static offset as the detector sees it (phi0), and
   the slope is the pump's current;
2. places the reference so that the detector sees phi0, releases the preset between two pump pulses,
   and runs LOCK_CYCLES cycles closed: the loop is in lock, its error the settled one;
3. moves every later reference edge STEP_S later (a move of the source's phase in the low half of
   the square, so the pin sees no glitch) and runs LOOP_CYCLES cycles.
Lock is judged as the specification defines it on transistors (the divided clock's edge within 1 ns of
the reference pin's edge over the last half, its mean frequency within 0.1% of 100 MHz); the peak phase
error and the settling are taken at the detector, against the settled error (the mean of the last five
cycles), as the model's phase error is and as the model's step function takes them. The same against
the error in lock before the step is printed beside them (peak_from_lock_ps, settling_from_lock_ns):
the last five cycles still carry the slow tail of the filter's zero.
The model's run of the same step uses a table whose frequencies are fitted to this deck's counts; on
that table the model's cold start with the logic's RTL picks its codes, which must be the deck's own
(model_codes_agree; design review F2).
"""

from concurrent.futures import ThreadPoolExecutor

import numpy as np

from .calibrate import SETTLE, report, search
from .spice import REF_PERIOD, SimulationFailed, read_columns, rising

STEP_S = 0.5e-9        # the phase step: the reference later by 0.5 ns
E_TRIAL = 0.2e-9       # the two placements that find the static offset
Q_CYCLES = 2           # cycles at each placement (the charge of the last is read)
LOCK_CYCLES = 3        # cycles closed and in lock before the step
LOOP_CYCLES = 40       # the run proper, from the step


def model_step(vdd, cal, step):
    """The model's run of the same step from the same codes and vtune (step_response in
    benches/pllbench/model.py), given this calibration on the deck, and the codes that the model's
    cold start with the logic picks on the same table (fitted to the deck's counts). Returns its peak
    phase error and settling (s) and those codes; a model run that fails raises, so the comparison is
    never left out."""
    from .model import codes_on_table, step_response
    result = step_response(vdd, cal.band, cal.finger, cal.vtune_cal, step, cal=cal, cycles=LOOP_CYCLES)
    return result["peak"], result["settling"], codes_on_table(result["table"])


class Reference:
    """The reference source's phase: its rising edges at ph + k 10 ns (benches/loop.sp)."""

    def __init__(self, deck, ph=3e-9):
        self.deck, self.ph = deck, ph

    def next_edge(self, t):
        """The source's first rising edge at or after t."""
        return self.ph + REF_PERIOD * np.ceil((t - self.ph) / REF_PERIOD)

    def shift(self, delta):
        """Move every rising edge after a switch point by delta (|delta| < 4.9 ns); the switch falls in the
        middle of the time that both the old and the new square are low, so the pin sees no glitch.
        Returns the first moved edge."""
        last = self.next_edge(self.deck.time) - REF_PERIOD
        switch = last + 7.55e-9 + delta / 2
        while switch <= self.deck.time + 0.1e-9:
            switch += REF_PERIOD
            last += REF_PERIOD
        self.deck.run(switch)
        self.ph = (self.ph + delta) % REF_PERIOD
        self.deck.set(ph=self.ph)
        return last + REF_PERIOD + delta

    def move(self, edge):
        """Make `edge` (at least 16 ns ahead) a rising edge of the source."""
        delta = ((edge - self.ph) % REF_PERIOD + REF_PERIOD / 2) % REF_PERIOD - REF_PERIOD / 2
        first = self.shift(delta)
        if first > edge + 1e-12:
            raise SimulationFailed(f"the reference cannot move to {edge * 1e9:.3f} ns by {self.deck.time * 1e9:.3f} ns")
        return first


def detector_edges(deck, start, count):
    """The reference's edges at the pin and at the detector, and the divided clock's, after start."""
    vdd, vclk = deck.vdd, deck.held["xdut.vclk"]
    pin = deck.edges("ref", vdd / 2, start, count)
    refc = deck.edges("xdut.refc", vclk / 2, start, count)
    div = deck.edges("xdut.div", vclk / 2, start, count)
    return np.array(pin), np.array(refc), np.array(div)


def loop(vdd):
    cal = search(vdd, keep=True)
    report(cal)
    step(vdd, cal)


def step(vdd, cal):
    """On the calibration's deck (cal.deck): the start in lock, the step and the run proper. The model's
    run of the same step needs only the calibration, so it runs beside the deck's."""
    with ThreadPoolExecutor(1) as pool:
        model = pool.submit(model_step, vdd, cal, STEP_S)
        deck_step(vdd, cal, model)


def deck_step(vdd, cal, model):
    deck = cal.deck
    # from rest at the calibrated codes, hold released, the preset holding vtune at the calibrated vtune:
    # the divided clock's period and phase there
    deck.start(cal.band, cal.finger, hold=0, preset=1, vpre=cal.vtune_cal)
    ref = Reference(deck)
    vclk = deck.held["xdut.vclk"]
    # as soon as the dividers run, the reference near the divided clock: long single-sided pulses would
    # take the pump's dummy node to a rail, from which its buffer is slow to return (the pump's notes)
    deck.run(24e-9)
    first_div = deck.edges("xdut.div", vclk / 2, 12e-9, 1)[0]
    ref.move(first_div + np.ceil((deck.time + 16e-9 - first_div) / REF_PERIOD) * REF_PERIOD - 100e-12)
    n, f = deck.count(max(SETTLE - deck.time, 0.0))
    print(f"start_error_ppm = {(f / 3.2e9 - 1) * 1e6:.0f}")
    period = 32 / f
    # the preset moved by what is left, at the calibration's slope (a third point of its secant)
    vpre = cal.vtune_cal + (3.2e9 - f) / cal.kvco_cal
    deck.set(vpre=vpre)
    # the pin's edge lags the source's phase (its 100 ps ramp, 50 ohm into the pin); the detector's
    # reference lags the pin by the receiver's delay
    pin, refc, div = detector_edges(deck, deck.time - REF_PERIOD - 1e-9, 1)
    lag = pin[0] - ref.next_edge(pin[0] - 1e-9)
    d_rx = refc[0] - pin[0]
    print(f"ref_rx_delay_ps = {d_rx * 1e12:.1f}")

    def place(e):
        """Move the reference so that the detector sees the divided clock e late at the next divided edge
        at least 16 ns ahead; returns that edge's predicted time."""
        k = int(np.ceil((deck.time + 16e-9 - div[-1]) / period))
        edge = div[-1] + k * period
        ref.move(edge - e - d_rx - lag)
        return edge

    # 1. the static offset: the pump's net charge in a cycle (into the filter) with the divided clock
    #    E_TRIAL late and early, read in the last of Q_CYCLES cycles at each placement
    trials = []
    for e in (E_TRIAL, -E_TRIAL):
        first = place(e)
        window = (first - 2e-9 + (Q_CYCLES - 1) * period, first - 2e-9 + Q_CYCLES * period)
        deck.run(window[1])
        charge = deck.average("i(vpre)", window) * (window[1] - window[0])
        pin, refc, div = detector_edges(deck, window[0], 1)
        trials.append((div[0] - refc[0], charge))
        print(f"offset_trial: detector error {(div[0] - refc[0]) * 1e12:.1f} ps, charge into the filter "
              f"{charge * 1e15:.1f} fC")
    (e1, q1), (e2, q2) = trials
    icp = -(q1 - q2) / (e1 - e2)
    phi0 = e1 + q1 / icp
    print(f"pump_gain_ua = {icp * 1e6:.1f}")
    print(f"static_offset_ps = {phi0 * 1e12:.1f}")
    # the divided clock's period now (the deck has run longer than the count's settling): vtune moved by
    # what the frequency has drifted since, at the calibration's slope
    pin, refc, div = detector_edges(deck, deck.time - 2 * REF_PERIOD - 1e-9, 2)
    period = div[1] - div[0]
    vpre += (3.2e9 - 32 / period) / cal.kvco_cal
    print(f"preset_drift_ppm = {(32 / period / 3.2e9 - 1) * 1e6:.0f}")
    print(f"vtune_start_v = {vpre:.4f}")
    deck.set(vpre=vpre)
    # 2. in lock as the detector sees it: the preset released 5 ns after a divided edge
    edge = place(phi0)
    deck.run(edge + 5e-9)
    deck.set(preset=0)
    lock_start = deck.time
    deck.run(edge + LOCK_CYCLES * period - 2e-9)
    # 3. the step: from the next reference edge on, every one STEP_S later
    step_edge = ref.shift(STEP_S) + lag
    stop = step_edge + (LOOP_CYCLES - 0.5) * REF_PERIOD
    deck.run(stop)
    deck.sim("wrdata loop.txt v(ref) v(xdut.refc) v(xdut.div) v(xdut.vtune) i(vdd) v(xdut.vosc) v(xdut.vclk)")
    cpu_deck = deck.sim.cpu_min()
    deck.close()
    t, (pin_v, refc_v, div_v, vtune, idd, vosc, vclk) = read_columns(deck.sim.folder / "loop.txt", 7)
    judge(t, pin_v, refc_v, div_v, vtune, idd, vdd, deck.held["xdut.vclk"], lock_start, step_edge, stop, cal,
          model.result())
    print(f"cpu_deck_min = {cpu_deck:.2f}")


def judge(t, pin_v, refc_v, div_v, vtune, idd, vdd, vclk, lock_start, step_edge, stop, cal, model):
    """Lock as the specification defines it on transistors, and the step's peak and settling; model:
    model_step's figures for the comparison."""
    pin = rising(t, pin_v, vdd / 2)
    refc = rising(t, refc_v, vclk / 2)
    div = rising(t, div_v, vclk / 2)
    pin = pin[(pin > lock_start) & (pin < stop - 1e-9)]
    if len(pin) < LOOP_CYCLES:
        raise SimulationFailed(f"only {len(pin)} reference edges after the loop closed")

    def nearest(edges, at):
        return np.array([edges[np.argmin(abs(edges - a))] for a in at])

    at_pin = nearest(div, pin) - pin                       # divided clock minus reference, at the pins
    at_det = nearest(div, pin) - nearest(refc, pin)        # the same at the detector's inputs
    after = pin >= step_edge - 1e-9
    middle = step_edge + LOOP_CYCLES / 2 * REF_PERIOD - 1e-9
    half = pin >= middle
    last = div[div >= middle]
    mean_f = (len(last) - 1) / (last[-1] - last[0]) if len(last) > 2 else 0.0
    locked = int(np.all(abs(at_pin[half]) <= 1e-9) and abs(mean_f / 100e6 - 1) <= 1e-3)
    before = at_det[~after]
    settled = at_det[-5:].mean()
    error = at_det[after] - settled
    peak = abs(error).max()
    outside = np.nonzero(abs(error) > 0.2 * STEP_S)[0]
    edges = pin[after]
    if not len(outside):
        settle = 0.0
    elif outside[-1] + 1 < len(edges):
        settle = edges[outside[-1] + 1] - step_edge
    else:
        settle = float("nan")
    # the same against the error in lock before the step (a type-II loop returns to it; the last five
    # cycles still carry the tail of the filter's zero, R1 C1 = 0.39 us)
    in_lock = before.mean()
    error_lock = at_det[after] - in_lock
    outside_lock = np.nonzero(abs(error_lock) > 0.2 * STEP_S)[0]
    if not len(outside_lock):
        settle_lock = 0.0
    elif outside_lock[-1] + 1 < len(edges):
        settle_lock = edges[outside_lock[-1] + 1] - step_edge
    else:
        settle_lock = float("nan")
    window = t >= middle
    power = -vdd * np.trapezoid(idd[window], t[window]) / (t[window][-1] - t[window][0])
    print(f"loop_closed_ns = {lock_start * 1e9:.2f}")
    print(f"step_at_ns = {step_edge * 1e9:.2f}")
    print(f"locked = {locked}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"div_frequency_mhz = {mean_f / 1e6:.5f}")
    print(f"error_before_step_ps = {' '.join(f'{e * 1e12:.1f}' for e in before)}")
    print(f"error_at_step_ps = {(at_det[after][0] - before[-1]) * 1e12:.1f}")
    print(f"phase_error_end_ps = {settled * 1e12:.1f}")
    print(f"pin_error_end_ps = {at_pin[-5:].mean() * 1e12:.1f}")
    print(f"peak_phase_error_ps = {peak * 1e12:.1f}")
    print(f"settling_ns = {settle * 1e9:.1f}")
    print(f"worst_edge_last_half_ps = {abs(at_pin[half]).max() * 1e12:.1f}")
    print(f"phase_error_in_lock_ps = {in_lock * 1e12:.1f}")
    print(f"peak_from_lock_ps = {abs(error_lock).max() * 1e12:.1f}")
    print(f"settling_from_lock_ns = {settle_lock * 1e9:.1f}")
    print("phase_errors_ps: " + " ".join(f"{e * 1e12:.0f}" for e in at_det))
    print(f"vtune_end_v = {vtune[-1]:.4f}")
    model_peak, model_settle, (model_band, model_finger) = model
    # the model's calibration on the table fitted to this deck against the deck's own searches
    # (design review F2): the same band and finger code
    print(f"model_band_on_deck_table = {model_band}")
    print(f"model_finger_on_deck_table = {model_finger}")
    print(f"model_codes_agree = {int((model_band, model_finger) == (cal.band, cal.finger))}")
    print(f"model_peak_error_ps = {model_peak * 1e12:.1f}")
    print(f"model_settling_ns = {model_settle * 1e9:.1f}")
    print(f"peak_error_diff_pct = {abs(model_peak - peak) / peak * 100:.1f}")
    print(f"settling_diff_pct = {abs(model_settle - settle) / settle * 100:.1f}")
