# ----------------------------------------------------------------------------
# eye.py    eye height and width of a sampled waveform
# ----------------------------------------------------------------------------

import numpy as np

from .errors import MeasureError, bit_list, positive, real, trace, vector, within

LEAST_CROSSINGS = 5


def eye_height(t, v, t_centres, bits):
    """Least v at the centres of 1 bits less the greatest v at the centres of 0 bits."""
    t, v = trace(t, v)
    t_centres = vector(t_centres, "t_centres")
    bits = np.array(bit_list(bits, "bits"))
    if bits.size != t_centres.size:
        raise MeasureError(f"{t_centres.size} centres for {bits.size} bits")
    if not bits.any() or bits.all():
        raise MeasureError("eye height needs both 1 and 0 bits")
    within(t_centres, t, "t_centres")

    levels = np.interp(t_centres, t, v)
    return float(levels[bits == 1].min() - levels[bits == 0].max())


def crossing_times(t, v, threshold=0.0):
    """Linear-interpolated times where v passes through threshold.

    A sample lying exactly on the threshold counts as below it, so a touch
    without a change of side gives no crossing.
    """
    t, v = trace(t, v)
    threshold = real(threshold, "threshold")

    above = v > threshold
    edges = np.flatnonzero(above[1:] != above[:-1])
    t0, t1 = t[edges], t[edges + 1]
    v0, v1 = v[edges], v[edges + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def eye_width(crossings, t_ref, ui):
    """One UI less the peak-to-peak spread of the crossing phases, in UI.

    Phases are folded into one UI from t_ref and unwrapped around their
    circular mean, so a cluster astride the UI boundary is not split.
    """
    crossings = vector(crossings, "crossings", least=0)
    if crossings.size < LEAST_CROSSINGS:
        raise MeasureError(f"{crossings.size} crossings, needs at least {LEAST_CROSSINGS}")
    t_ref = real(t_ref, "t_ref")
    ui = positive(ui, "ui")

    phase = np.mod((crossings - t_ref) / ui, 1.0)
    angle = 2.0 * np.pi * phase
    centre = np.arctan2(np.sin(angle).mean(), np.cos(angle).mean()) / (2.0 * np.pi)
    offset = np.mod(phase - centre + 0.5, 1.0) - 0.5
    return float(1.0 - (offset.max() - offset.min()))
