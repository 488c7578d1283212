"""The detector and pump's charge in a reference cycle against the phase error (the qcp rows of the
model's table, measured by model/decks/model_pump.sp): the locked loop sits where that charge,
the filter's leak included, is zero. The model bench's figures, the logic bench's conditions and
the bring-up's case tables all take that zero from here."""


def locked_error(points):
    """points: (phase error in s, net charge of a cycle in C, leak included), in rising error.
    Returns the one error at which the charge falls through zero, linear between rows; raises
    ValueError when the rows are fewer than three or cross zero other than once."""
    points = list(points)
    zeros = [e1 - q1 * (e2 - e1) / (q2 - q1) for (e1, q1), (e2, q2) in zip(points, points[1:]) if q1 > 0 >= q2]
    if len(points) < 3 or len(zeros) != 1:
        raise ValueError(f"the charge rows ({len(points)}) cross zero {len(zeros)} times, not once")
    return zeros[0]
