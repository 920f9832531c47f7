# ----------------------------------------------------------------------------
# bits.py    bit decisions and stream alignment
# ----------------------------------------------------------------------------

import numpy as np

from .errors import MeasureError, bit_list, integer, positive, real, trace, within

LEAST_COMPARED = 8


def sample(t, v, t_first, ui, count, threshold=0.0):
    """Decisions at t_first + k*ui for k in range(count): 1 where v > threshold."""
    t, v = trace(t, v)
    t_first = real(t_first, "t_first")
    ui = positive(ui, "ui")
    count = integer(count, "count", least=1)
    threshold = real(threshold, "threshold")

    times = t_first + ui * np.arange(count)
    within(times, t, "decision times")
    levels = np.interp(times, t, v)
    return [int(level > threshold) for level in levels]


def _overlap(received, sent, lag):
    return min(len(sent), len(received) - lag)


def _errors(received, sent, lag, compared):
    return int(np.count_nonzero(received[lag:lag + compared] != sent[:compared]))


def compare(received, sent, lag):
    """(errors, compared) for received[lag + j] against sent[j]."""
    received = np.array(bit_list(received, "received"), dtype=np.int8)
    sent = np.array(bit_list(sent, "sent"), dtype=np.int8)
    lag = integer(lag, "lag")
    compared = _overlap(received, sent, lag)
    if compared < LEAST_COMPARED:
        raise MeasureError(f"only {max(compared, 0)} bits overlap at lag {lag}, "
                           f"needs {LEAST_COMPARED}")
    return _errors(received, sent, lag, compared), compared


def align(received, sent, max_lag):
    """(lag, errors, compared) of the lag in 0..max_lag with fewest errors, earliest on ties.

    Every lag in the range must overlap by at least LEAST_COMPARED bits, so a
    short overlap at a large lag can never win with few errors.
    """
    received = np.array(bit_list(received, "received"), dtype=np.int8)
    sent = np.array(bit_list(sent, "sent"), dtype=np.int8)
    max_lag = integer(max_lag, "max_lag")
    if _overlap(received, sent, max_lag) < LEAST_COMPARED:
        raise MeasureError(
            f"{len(received)} received and {len(sent)} sent bits overlap by fewer than "
            f"{LEAST_COMPARED} at lag {max_lag}")

    best = None
    for lag in range(max_lag + 1):
        compared = _overlap(received, sent, lag)
        errors = _errors(received, sent, lag, compared)
        if best is None or errors < best[1]:
            best = (lag, errors, compared)
    return best
