# ----------------------------------------------------------------------------
# deemph.py    post-tap de-emphasis from levels and waveforms
# ----------------------------------------------------------------------------

import math

import numpy as np

from .errors import MeasureError, bit_list, positive, real, trace, vector, within

CODES = 16
LEAST_RUN = 3


def deemphasis_db(v_transition, v_steady):
    v_transition = positive(v_transition, "v_transition")
    v_steady = positive(v_steady, "v_steady")
    return 20.0 * math.log10(v_transition / v_steady)


def deemph_from_wave(t, v, t_first, ui, pattern):
    """De-emphasis of a differential waveform driven with a known bit pattern.

    Bit k of pattern is sampled at t_first + k*ui. The transition level is the
    mean |v| at the first bit after each change, the steady level the mean |v|
    at the last bit of each run of at least LEAST_RUN equal bits.
    """
    t, v = trace(t, v)
    t_first = real(t_first, "t_first")
    ui = positive(ui, "ui")
    pattern = bit_list(pattern, "pattern", least=LEAST_RUN + 1)

    # Bit positions of both levels
    transitions = [k for k in range(1, len(pattern)) if pattern[k] != pattern[k - 1]]
    steady = []
    run_start = 0
    for k in range(1, len(pattern) + 1):
        if k == len(pattern) or pattern[k] != pattern[run_start]:
            if k - run_start >= LEAST_RUN:
                steady.append(k - 1)
            run_start = k
    if not transitions:
        raise MeasureError("pattern holds no transition")
    if not steady:
        raise MeasureError(f"pattern holds no run of {LEAST_RUN} equal bits")

    # Levels at the bit centres
    centres = t_first + ui * np.arange(len(pattern))
    within(centres, t, "bit centres")
    level = np.abs(np.interp(centres, t, v))
    return deemphasis_db(level[transitions].mean(), level[steady].mean())


def steps(db_by_code):
    """(max_db, zero_db, step_max_db, step_min_db) over codes 0..15.

    max_db is the value at the highest code, zero_db at code 0, and the steps
    are the differences between adjacent codes (negative where not monotonic).
    """
    db = vector(db_by_code, "db_by_code")
    if db.size != CODES:
        raise MeasureError(f"{db.size} values, expected one for each of {CODES} codes")
    step = np.diff(db)
    return float(db[-1]), float(db[0]), float(step.max()), float(step.min())
