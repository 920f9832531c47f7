#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# driver_post.py    de-emphasis, levels and amplitude of the driver bench
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from txmeas import MeasureError, cpu, deemph, eye, figures, wave  # noqa: E402

UI = 400e-12
PATTERN = [1] * 5 + [0] * 5
EDGE_SPACING = 5 * UI
LEAD = 400e-12  # first data edge, the deck's lead
PERIODS = 2
CODES = 16
NAMES = ["vdiff", "outp", "outn"]


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def output_delay(t, v, t_from, edge_spacing=EDGE_SPACING):
    """Delay of the output's zero crossings behind the input edges.

    Input edges fall on t_from and every edge_spacing after it, so each
    crossing after t_from gives the delay modulo that spacing. The crossings
    must agree to a quarter UI, or the waveform is not the driven pattern.
    """
    crossings = eye.crossing_times(t, v)
    crossings = crossings[crossings >= t_from]
    if crossings.size < 2:
        raise MeasureError(f"{crossings.size} output crossings after {t_from:.3g} s, needs 2")
    offsets = np.mod(crossings - t_from, edge_spacing)
    if offsets.max() - offsets.min() > UI / 4:
        raise MeasureError(f"crossing offsets spread over {np.ptp(offsets) * 1e12:.0f} ps")
    return float(np.median(offsets))


def steady_amplitude(t, v, t_first, ui, pattern):
    """Mean |v| at the last bit of each run of at least three equal bits."""
    steady = []
    start = 0
    for k in range(1, len(pattern) + 1):
        if k == len(pattern) or pattern[k] != pattern[start]:
            if k - start >= 3:
                steady.append(k - 1)
            start = k
    if not steady:
        raise MeasureError("pattern holds no run of three equal bits")
    centres = t_first + ui * np.array(steady)
    return float(np.mean(np.abs(wave.resample(t, v, centres))))


def least_level(t, outp, outn, t_from):
    """Least single-ended level of either output after t_from."""
    keep = t >= t_from
    if not keep.any():
        raise MeasureError(f"no samples after {t_from:.3g} s")
    return float(min(outp[keep].min(), outn[keep].min()))


# ----------------------------------------------------------------------------
# Bench figures
# ----------------------------------------------------------------------------

def measure(folder):
    pattern = PATTERN * PERIODS
    db_by_code = []
    for code in range(CODES):
        data = wave.read_wrdata(folder / f"wave_code{code:02d}.txt", NAMES)
        t, v = data["t"], data["vdiff"]
        t_first = LEAD + output_delay(t, v, LEAD) + UI / 2
        db_by_code.append(deemph.deemph_from_wave(t, v, t_first, UI, pattern))
        if code == 0:
            amplitude = steady_amplitude(t, v, t_first, UI, pattern)
        if code == CODES - 1:
            vlow = least_level(t, data["outp"], data["outn"], LEAD)

    max_db, zero_db, step_max, step_min = deemph.steps(db_by_code)
    return {
        "deemph_max_db": max_db,
        "deemph_zero_db": zero_db,
        "deemph_step_max_db": step_max,
        "deemph_step_min_db": step_min,
        "deemph_code10_db": db_by_code[10],
        "vlow_min_v": vlow,
        "amplitude_mv": amplitude * 1e3,
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or Path.cwd())
    try:
        results = measure(folder)
        for name, value in results.items():
            figures.emit(name, value)
        cpu.emit_ngspice(folder)
    except MeasureError as error:
        print(f"driver_post: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
