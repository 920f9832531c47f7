#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# detector_post.py    trips and chopped residual of the duty detector
# ----------------------------------------------------------------------------

import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from txmeas import MeasureError, cpu, figures  # noqa: E402

TRIALS = "detector_trials.txt"
LEVEL_MARGIN = 0.2
MAX_BRACKET_MV = 0.02  # the deck's last bracket, 0.0146 mV


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read_trials(lines):
    """Trials by swap state: {state: [(dv_mv, high), ...]} in run order."""
    trials = {0: [], 1: []}
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split()
        if len(fields) != 4:
            raise MeasureError(f"trial line {number} has {len(fields)} fields: {text!r}")
        try:
            state = int(fields[0])
            dv_mv, out_v, vdd_v = (float(field) for field in fields[1:])
        except ValueError:
            raise MeasureError(f"trial line {number} is not numeric: {text!r}") from None
        if state not in trials:
            raise MeasureError(f"trial line {number} has swap state {state}")
        if not all(math.isfinite(value) for value in (dv_mv, out_v, vdd_v)) or vdd_v <= 0.0:
            raise MeasureError(f"trial line {number} holds a bad value: {text!r}")

        # det_out must sit near a rail, or the decision is unresolved
        if out_v > (1.0 - LEVEL_MARGIN) * vdd_v:
            high = True
        elif out_v < LEVEL_MARGIN * vdd_v:
            high = False
        else:
            raise MeasureError(f"trial line {number}: det_out at {out_v:.3f} V is no logic level")
        trials[state].append((dv_mv, high))
    return trials


# ----------------------------------------------------------------------------
# Trip of one swap state
# ----------------------------------------------------------------------------

def trip(trials, rising):
    """Differential input in mV where det_out changes.

    rising is True where det_out is high above the trip (swap A) and False
    where it is high below it (swap B). Every trial must agree with one
    threshold, and the trials on either side must close within
    MAX_BRACKET_MV.
    """
    if len(trials) < 2:
        raise MeasureError(f"{len(trials)} trials cannot bracket a trip")
    below = [dv for dv, high in trials if high != rising]
    above = [dv for dv, high in trials if high == rising]
    if not below or not above:
        raise MeasureError("the trip lies outside the searched range")
    upper_below = max(below)
    lower_above = min(above)
    if upper_below >= lower_above:
        raise MeasureError(
            f"decisions are not monotonic: {upper_below:.4f} mV decides as below "
            f"and {lower_above:.4f} mV as above")
    if lower_above - upper_below > MAX_BRACKET_MV:
        raise MeasureError(
            f"the trip is bracketed only to {lower_above - upper_below:.4f} mV")
    return 0.5 * (upper_below + lower_above)


def offsets(trials):
    """Trip in each state, raw offset and chopped residual, in mV."""
    trip_a = trip(trials[0], rising=True)
    trip_b = trip(trials[1], rising=False)

    # Swap B sees the input reversed, so its trip carries the raw offset
    # with the opposite sign and the mean leaves the chopped residual.
    residual = 0.5 * (trip_a + trip_b)
    return {
        "trip_a_mv": trip_a,
        "trip_b_mv": trip_b,
        "raw_mv": abs(trip_a),
        "residual_signed_mv": residual,
        "residual_mv": abs(residual),
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or Path.cwd())
    try:
        path = folder / TRIALS
        if not path.is_file():
            raise MeasureError(f"{path} is missing")
        result = offsets(read_trials(path.read_text().splitlines()))
        for name in ("trip_a_mv", "trip_b_mv", "raw_mv", "residual_signed_mv", "residual_mv"):
            figures.emit(name, result[name], "%.4f")
        cpu.emit_ngspice(folder)
    except MeasureError as error:
        print(f"detector_post: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
