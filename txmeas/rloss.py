# ----------------------------------------------------------------------------
# rloss.py    differential return loss from impedance
# ----------------------------------------------------------------------------

import numpy as np

from .errors import MeasureError, positive, real, vector

# A matched load reflects nothing, so the return loss is clipped to a
# finite ceiling instead of returning inf.
CEILING_DB = 100.0

# Band edges are matched to within a part per million of frequency, which
# covers the nine digits ngspice prints.
BAND_TOLERANCE = 1e-6


def return_loss_db(freq, z_diff, z0=100.0):
    """-20*log10(|(z - z0)/(z + z0)|) at each frequency, clipped to CEILING_DB."""
    freq = vector(freq, "freq")
    z_diff = vector(z_diff, "z_diff", dtype=complex)
    if freq.size != z_diff.size:
        raise MeasureError(f"{freq.size} frequencies for {z_diff.size} impedances")
    z0 = positive(z0, "z0")
    if np.any(z_diff + z0 == 0):
        raise MeasureError("impedance equals -z0")

    gamma = np.abs((z_diff - z0) / (z_diff + z0))
    floor = 10.0 ** (-CEILING_DB / 20.0)
    return -20.0 * np.log10(np.maximum(gamma, floor))


def min_return_loss(freq, z_diff, f_lo, f_hi, z0=100.0):
    """(least return loss, its frequency) over f_lo..f_hi inclusive."""
    rl = return_loss_db(freq, z_diff, z0)
    freq = vector(freq, "freq")
    if np.any(np.diff(freq) <= 0.0):
        raise MeasureError("frequency is not strictly increasing")
    f_lo = real(f_lo, "f_lo")
    f_hi = real(f_hi, "f_hi")
    if not f_hi >= f_lo:
        raise MeasureError(f"band {f_lo:.6g}..{f_hi:.6g} Hz is empty")

    lo = f_lo * (1.0 - BAND_TOLERANCE)
    hi = f_hi * (1.0 + BAND_TOLERANCE)
    if freq[0] > f_lo * (1.0 + BAND_TOLERANCE) or freq[-1] < f_hi * (1.0 - BAND_TOLERANCE):
        raise MeasureError(f"data {freq[0]:.6g}..{freq[-1]:.6g} Hz does not cover "
                           f"{f_lo:.6g}..{f_hi:.6g} Hz")
    band = (freq >= lo) & (freq <= hi)
    if not band.any():
        raise MeasureError(f"no frequency point lies in {f_lo:.6g}..{f_hi:.6g} Hz")
    worst = np.flatnonzero(band)[np.argmin(rl[band])]
    return float(rl[worst]), float(freq[worst])
