# ----------------------------------------------------------------------------
# test_detector_post.py    detector bench trips and residual on known logs
# ----------------------------------------------------------------------------

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "detector_post.py"
SPEC = importlib.util.spec_from_file_location("detector_post", SCRIPT)
detector_post = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(detector_post)

from txmeas import MeasureError  # noqa: E402

VDD = 1.14
SPAN_MV = 60.0


# ----------------------------------------------------------------------------
# Synthetic bench log
# ----------------------------------------------------------------------------

def search(state, threshold):
    """The deck's bisection on a comparator that trips at threshold mV.

    Swap A (state 0) decides high above its threshold, swap B below.
    """
    def high(dv):
        return dv > threshold if state == 0 else dv < threshold

    lines = []
    lo, hi = -SPAN_MV, SPAN_MV
    out_lo = None
    for step in range(detector_post.TRIALS_PER_STATE):
        dv = lo if step == 0 else hi if step == 1 else 0.5 * (lo + hi)
        decided = high(dv)
        lines.append(f"{state} {dv:.6g} {VDD if decided else 1e-7:.6g} {VDD}")
        if step == 0:
            out_lo = decided
        elif step > 1:
            if decided == out_lo:
                lo = dv
            else:
                hi = dv
    return lines


def log(offset, residual):
    """Both swap states of a detector with raw offset and chopped residual."""
    return (["# state dv_mv out_v vdd_v"]
            + search(0, offset + residual) + search(1, -offset + residual))


def offsets(lines):
    return detector_post.offsets(detector_post.read_trials(lines))


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_offset_and_residual_known():
    result = offsets(log(6.0, 1.0))
    bracket = SPAN_MV * 2 / 2 ** (detector_post.TRIALS_PER_STATE - 2)
    assert result["trip_a_mv"] == pytest.approx(7.0, abs=bracket)
    assert result["trip_b_mv"] == pytest.approx(-5.0, abs=bracket)
    assert result["raw_mv"] == pytest.approx(7.0, abs=bracket)
    # half the sum, not the sum
    assert result["residual_mv"] == pytest.approx(1.0, abs=bracket)


@pytest.mark.parametrize("residual", [0.8, -0.8])
def test_residual_sign_kept_and_magnitude_printed(residual):
    result = offsets(log(-4.0, residual))
    assert result["residual_signed_mv"] == pytest.approx(residual, abs=0.02)
    assert result["residual_mv"] == pytest.approx(abs(residual), abs=0.02)
    assert result["raw_mv"] == pytest.approx(abs(-4.0 + residual), abs=0.02)


def test_state_order_does_not_matter():
    lines = log(3.0, 0.5)
    body = [line for line in lines if not line.startswith("#")]
    reordered = body[detector_post.TRIALS_PER_STATE:] + body[:detector_post.TRIALS_PER_STATE]
    assert offsets(reordered) == offsets(lines)


def test_trial_order_within_state_does_not_matter():
    lines = log(-2.0, 0.3)
    assert offsets(list(reversed(lines))) == offsets(lines)


# ----------------------------------------------------------------------------
# Garbled or failed runs
# ----------------------------------------------------------------------------

def test_missing_state_fails():
    lines = [line for line in log(1.0, 0.0) if not line.startswith("1 ")]
    with pytest.raises(MeasureError):
        offsets(lines)


def test_short_state_fails():
    with pytest.raises(MeasureError):
        offsets(log(1.0, 0.0)[:-1])


def test_unresolved_level_fails():
    lines = log(1.0, 0.0)
    fields = lines[5].split()
    lines[5] = f"{fields[0]} {fields[1]} {VDD / 2} {VDD}"
    with pytest.raises(MeasureError):
        offsets(lines)


@pytest.mark.parametrize("line", ["0 1.0 1.14", "0 x 1.14 1.14", "2 1.0 1.14 1.14",
                                  "0 nan 1.14 1.14"])
def test_garbled_line_fails(line):
    lines = log(1.0, 0.0)
    lines[3] = line
    with pytest.raises(MeasureError):
        offsets(lines)


def test_non_monotonic_decisions_fail():
    trials = [(-1.0, True), (1.0, False), (2.0, True)]
    with pytest.raises(MeasureError):
        detector_post.trip(trials, rising=True)


def test_trip_outside_range_fails():
    trials = [(dv, True) for dv in (-60.0, 60.0, 0.0)]
    with pytest.raises(MeasureError):
        detector_post.trip(trials, rising=True)


def test_wide_bracket_fails():
    with pytest.raises(MeasureError):
        detector_post.trip([(-1.0, False), (1.0, True)], rising=True)


def test_script_fails_without_log(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    run = subprocess.run([sys.executable, str(SCRIPT)], env=environment,
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "residual_mv" not in run.stdout


def test_script_prints_figures(tmp_path):
    (tmp_path / detector_post.TRIALS).write_text("\n".join(log(5.0, -0.4)) + "\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    run = subprocess.run([sys.executable, str(SCRIPT)], env=environment,
                         capture_output=True, text=True)
    assert run.returncode == 0
    printed = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert float(printed["residual_mv"]) == pytest.approx(0.4, abs=0.02)
    assert float(printed["raw_mv"]) == pytest.approx(4.6, abs=0.02)
