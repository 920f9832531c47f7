# ----------------------------------------------------------------------------
# test_detector_post.py    detector bench trips and residual on known logs
# ----------------------------------------------------------------------------

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "detector_post.py"
SPEC = importlib.util.spec_from_file_location("detector_post", SCRIPT)
detector_post = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(detector_post)

from txmeas import MeasureError  # noqa: E402

VDD = 1.14
SPAN_MV = 60.0
HALF_SPAN_B_MV = 0.46875
STOP_MV = 0.02
RESOLUTION_MV = 2 * SPAN_MV / 2 ** 13


# ----------------------------------------------------------------------------
# Synthetic bench log
# ----------------------------------------------------------------------------

def search(state, threshold, centre=None):
    """The deck's search on a comparator that trips at threshold mV.

    Swap A (state 0) decides high above its threshold, swap B below. Swap B
    bisects about centre, runs an end of its bracket only when no trial has
    decided on that side, and opens a side that decides the wrong way out
    to SPAN_MV. Returns the log lines and the last bracket.
    """
    lines = []
    seen = set()

    def above(dv):
        decided = dv > threshold
        high = decided if state == 0 else not decided
        lines.append(f"{state} {dv:.6g} {VDD if high else 1e-7:.6g} {VDD}")
        seen.add(decided)
        return decided

    if centre is None:
        lo, hi, check_ends = -SPAN_MV, SPAN_MV, False
    else:
        lo, hi, check_ends = centre - HALF_SPAN_B_MV, centre + HALF_SPAN_B_MV, True
    while True:
        if hi - lo > STOP_MV:
            dv = float(f"{0.5 * (lo + hi):.6g}")
            if above(dv):
                hi = dv
            else:
                lo = dv
        elif check_ends and False not in seen:
            if above(lo):
                lo, hi, check_ends = -SPAN_MV, lo, False
        elif check_ends and True not in seen:
            if not above(hi):
                lo, hi, check_ends = hi, SPAN_MV, False
        else:
            return lines, lo, hi


def log(offset, residual):
    """Both swap states of a detector with raw offset and chopped residual."""
    lines_a, lo, hi = search(0, offset + residual)
    lines_b, _, _ = search(1, -offset + residual, centre=-0.5 * (lo + hi))
    return ["# state dv_mv out_v vdd_v"] + lines_a + lines_b


def offsets(lines):
    return detector_post.offsets(detector_post.read_trials(lines))


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_offset_and_residual_known():
    result = offsets(log(6.0, 0.1))
    assert result["trip_a_mv"] == pytest.approx(6.1, abs=RESOLUTION_MV)
    assert result["trip_b_mv"] == pytest.approx(-5.9, abs=RESOLUTION_MV)
    assert result["raw_mv"] == pytest.approx(6.1, abs=RESOLUTION_MV)
    # half the sum, not the sum
    assert result["residual_signed_mv"] == pytest.approx(0.1, abs=RESOLUTION_MV)


def test_swap_b_searches_about_swap_a():
    lines = log(-3.3, 0.02)
    assert sum(line.startswith("0 ") for line in lines) == 13
    assert sum(line.startswith("1 ") for line in lines) == 6


@pytest.mark.parametrize("residual", [1.0, -1.0])
def test_swap_b_outside_its_bracket_is_found(residual):
    lines = log(6.0, residual)
    assert sum(line.startswith("1 ") for line in lines) > 6
    result = offsets(lines)
    assert result["trip_b_mv"] == pytest.approx(-6.0 + residual, abs=RESOLUTION_MV)
    assert result["residual_signed_mv"] == pytest.approx(residual, abs=RESOLUTION_MV)


@pytest.mark.parametrize("residual", np.linspace(-0.3, 0.3, 61))
def test_swap_b_at_and_beyond_its_bracket_ends(residual):
    result = offsets(log(2.7, residual))
    assert result["trip_b_mv"] == pytest.approx(-2.7 + residual, abs=RESOLUTION_MV)


@pytest.mark.parametrize("residual", [0.8, -0.8])
def test_residual_sign_kept_and_magnitude_printed(residual):
    result = offsets(log(-4.0, residual))
    assert result["residual_signed_mv"] == pytest.approx(residual, abs=0.02)
    assert result["residual_mv"] == pytest.approx(abs(residual), abs=0.02)
    assert result["raw_mv"] == pytest.approx(abs(-4.0 + residual), abs=0.02)


def test_state_order_does_not_matter():
    lines = log(3.0, 0.5)
    body = [line for line in lines if not line.startswith("#")]
    first_b = next(k for k, line in enumerate(body) if line.startswith("1 "))
    reordered = body[first_b:] + body[:first_b]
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
    with pytest.raises(MeasureError):
        detector_post.trip([(0.0, False), (2 * RESOLUTION_MV, True)], rising=True)
    assert detector_post.trip([(0.0, False), (RESOLUTION_MV, True)], rising=True) == pytest.approx(
        RESOLUTION_MV / 2)


def test_script_fails_without_log(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    run = subprocess.run([sys.executable, str(SCRIPT)], env=environment,
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "residual_mv" not in run.stdout


def test_script_fails_without_cpu_time(tmp_path):
    (tmp_path / detector_post.TRIALS).write_text("\n".join(log(5.0, -0.4)) + "\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    run = subprocess.run([sys.executable, str(SCRIPT)], env=environment,
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "cpu_s" not in run.stdout


def test_script_prints_figures(tmp_path):
    (tmp_path / detector_post.TRIALS).write_text("\n".join(log(5.0, -0.4)) + "\n")
    (tmp_path / "ngspice_cpu.txt").write_text("pid = 4242\nutime_ticks = 1234\nstime_ticks = 66\nclk_tck = 100\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    run = subprocess.run([sys.executable, str(SCRIPT)], env=environment,
                         capture_output=True, text=True)
    assert run.returncode == 0
    printed = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert float(printed["residual_mv"]) == pytest.approx(0.4, abs=0.02)
    assert float(printed["raw_mv"]) == pytest.approx(4.6, abs=0.02)
    assert float(printed["cpu_s"]) == pytest.approx(13.0)
