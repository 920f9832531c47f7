# ----------------------------------------------------------------------------
# link.py    far-end bit check and eye of a lane run
# ----------------------------------------------------------------------------

import numpy as np

from . import bits, eye
from .errors import MeasureError, bit_list, integer, positive, real, trace

LEAST_CROSSINGS = 20


def centre_phase(crossings, ui):
    """Eye centre as a phase in [0, ui): half a UI after the circular mean crossing."""
    crossings = np.asarray(crossings, dtype=float)
    ui = positive(ui, "ui")
    if crossings.size < LEAST_CROSSINGS or not np.all(np.isfinite(crossings)):
        raise MeasureError(f"{crossings.size} usable crossings, needs {LEAST_CROSSINGS}")
    mean = np.angle(np.mean(np.exp(2j * np.pi * crossings / ui))) / (2 * np.pi) * ui
    return float(np.mod(mean + ui / 2, ui))


def far_end(t, v, ui, t_begin, t_settled, t_end, sent, least_compared):
    """Bit errors, bits compared, latency, eye height and width at the far end.

    Decisions start at the first eye centre after t_begin. The centre phase
    comes from the crossings after t_settled. The latency is the decision
    index of sent[0], found by alignment, and every figure covers the bits
    compared from there on.
    """
    t, v = trace(t, v)
    ui = positive(ui, "ui")
    t_begin, t_settled, t_end = (real(x, name) for x, name in
                                 ((t_begin, "t_begin"), (t_settled, "t_settled"), (t_end, "t_end")))
    sent = bit_list(sent, "sent")
    least_compared = integer(least_compared, "least_compared", least=8)
    if not t[0] <= t_begin <= t_settled < t_end <= t[-1]:
        raise MeasureError("window must satisfy t0 <= begin <= settled < end <= last sample")

    settled = (t >= t_settled) & (t <= t_end)
    phase = centre_phase(eye.crossing_times(t[settled], v[settled]), ui)
    first = t_begin + np.mod(phase - t_begin, ui)
    count = int((t_end - first) // ui) + 1
    if count < least_compared + 1:
        raise MeasureError(f"{count} decisions, fewer than {least_compared}")

    received = bits.sample(t, v, first, ui, count)
    lag, errors, compared = bits.align(received, sent, count - least_compared)
    if compared < least_compared:
        raise MeasureError(f"{compared} bits compared, fewer than {least_compared}")

    centres = first + (lag + np.arange(compared)) * ui
    height = eye.eye_height(t, v, centres, sent[:compared])
    span = (t >= centres[0] - ui / 2) & (t <= centres[-1] + ui / 2)
    width = eye.eye_width(eye.crossing_times(t[span], v[span]), centres[0] - ui / 2, ui)
    return {
        "errors": errors,
        "bits": compared,
        "latency_bits": lag,
        "eye_height": height,
        "eye_width_ui": width,
        "first_centre": float(centres[0]),
        "last_centre": float(centres[-1]),
    }
