# ----------------------------------------------------------------------------
# energy.py    supply energy per bit over a window
# ----------------------------------------------------------------------------

import numpy as np

from .errors import MeasureError, positive, real, trace

PICO = 1e12


def _abs_integral(t, i):
    """Exact integral of |i| for i linear between samples."""
    dt = np.diff(t)
    i0, i1 = i[:-1], i[1:]
    same_side = i0 * i1 >= 0.0
    magnitude = np.abs(i0) + np.abs(i1)
    safe = np.where(magnitude > 0.0, magnitude, 1.0)
    area = np.where(same_side, 0.5 * magnitude, 0.5 * (i0 * i0 + i1 * i1) / safe)
    return float(np.sum(area * dt))


def energy_pj_per_bit(t, i_supply, vdd, bit_rate, t_start, t_stop):
    """Mean |supply current| over t_start..t_stop times vdd, per bit, in pJ.

    The sign of i_supply is ignored because ngspice reports the current of a
    supply source as negative.
    """
    t, i_supply = trace(t, i_supply, "i_supply")
    vdd = positive(vdd, "vdd")
    bit_rate = positive(bit_rate, "bit_rate")
    t_start = real(t_start, "t_start")
    t_stop = real(t_stop, "t_stop")
    if not t_stop > t_start:
        raise MeasureError(f"window {t_start:.6g}..{t_stop:.6g} s is empty")
    if t_start < t[0] or t_stop > t[-1]:
        raise MeasureError(f"window {t_start:.6g}..{t_stop:.6g} s lies outside the data "
                           f"{t[0]:.6g}..{t[-1]:.6g} s")

    # Window with interpolated end points
    inside = (t > t_start) & (t < t_stop)
    ends = np.interp([t_start, t_stop], t, i_supply)
    t_window = np.concatenate(([t_start], t[inside], [t_stop]))
    i_window = np.concatenate(([ends[0]], i_supply[inside], [ends[1]]))

    current = _abs_integral(t_window, i_window) / (t_stop - t_start)
    return current * vdd / bit_rate * PICO
