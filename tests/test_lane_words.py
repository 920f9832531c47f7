# ----------------------------------------------------------------------------
# test_lane_words.py    lane bench on bench-fed PRBS7 words
# ----------------------------------------------------------------------------

import importlib.util
import subprocess
from pathlib import Path

import numpy as np
import pytest

from txmeas import MeasureError, prbs

ROOT = Path(__file__).resolve().parent.parent
RATE = 3.0e9
UI = 1.0 / RATE
PREAMBLE = 30
SENT = 300
HIGH = 0.1


def load_lane():
    spec = importlib.util.spec_from_file_location("lane_bench", ROOT / "benches" / "lane.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


lane = load_lane()


def words_args():
    return lane.parse_args(["--bench-words", "--rate", str(RATE), "--codes", "9", "51"])


def stream(bits, edge=0.3 * UI):
    """Differential NRZ of bits from t = 0, linear edges centred on the boundaries."""
    levels = np.where(np.array(bits) > 0, HIGH, -HIGH)
    corners_t, corners_v = [0.0], [levels[0]]
    for k in range(1, len(levels)):
        corners_t += [k * UI - edge / 2, k * UI + edge / 2]
        corners_v += [levels[k - 1], levels[k]]
    t = np.arange(0.0, len(levels) * UI, UI / 20)
    return t, np.interp(t, corners_t, corners_v)


def preamble_then_prbs7(flip=None):
    bits = [1, 0] * (PREAMBLE // 2) + prbs.prbs7(SENT)
    if flip is not None:
        bits[PREAMBLE + flip] ^= 1
    return bits


# ---- options ----

def test_bench_words_needs_codes():
    with pytest.raises(SystemExit):
        lane.parse_args(["--bench-words"])


def test_bench_words_excludes_the_behavioural_top_and_the_model():
    for extra in (["--behavioural", "--local", "typical"], ["--model-only"]):
        with pytest.raises(SystemExit):
            lane.parse_args(["--bench-words", "--codes", "9", "55"] + extra)


def test_lane_default_has_no_bench_words():
    assert not lane.parse_args([]).bench_words


# ---- deck ----

def test_probes_leave_out_the_logic_status_pins():
    names, vectors = lane.probes(False, True)
    assert len(names) == len(vectors)
    assert not set(lane.STATUS_PINS) & set(names)
    for name in ["ck312", "ckp", "main_p", "dmain_p"] + [f"w{k}" for k in range(8)]:
        assert name in names


def test_logic_probes_are_unchanged():
    names, _ = lane.probes(False)
    assert set(lane.STATUS_PINS) <= set(names)
    assert "dmain_p" not in names


def test_word_vector_is_listed_msb_first():
    lines = lane.word_sources(1.2)
    cosim = next(line for line in lines if line.startswith("awords "))
    outputs = cosim.split("[")[2].split("]")[0].split()
    assert outputs == [f"w{k}_d" for k in range(7, -1, -1)]
    for k in range(8):
        assert f"Rl_w{k} w{k}_a w{k} {lane.PIN_OHMS}" in lines


def test_word_source_sends_prbs7_from_the_seed_lsb_first(tmp_path):
    compiled = tmp_path / "lane_words_tb"
    subprocess.run(["iverilog", "-s", "lane_words_tb", "-o", str(compiled),
                    str(ROOT / "tests" / "cases" / "lane_words_tb.v"),
                    str(ROOT / "benches" / "lane_words.v")], check=True)
    shown = subprocess.run(["vvp", "-n", str(compiled)], check=True, capture_output=True,
                           text=True).stdout.split()
    received = [int(word[7 - k]) for word in shown for k in range(8)]
    assert received == prbs.prbs7(32)


# ---- comparison ----

SETTLED = (PREAMBLE + 5) * UI


def test_clean_stream_has_no_error_and_the_known_count_and_eye():
    t, v = stream(preamble_then_prbs7())
    found = lane.compared_bits(words_args(), t, v, SETTLED, t[-1])
    # decisions start at the settled time and end one UI before the stop
    assert found["errors"] == 0
    assert found["bits"] == SENT - 5 - 1
    assert found["eye_height"] == pytest.approx(2 * HIGH, rel=0.02)
    assert found["first_centre"] == pytest.approx((PREAMBLE + 5.5) * UI, abs=0.05 * UI)


def test_one_flipped_bit_is_one_error():
    t, v = stream(preamble_then_prbs7(flip=100))
    found = lane.compared_bits(words_args(), t, v, SETTLED, t[-1])
    assert found["errors"] == 1


def test_inverted_stream_fails_half_the_bits():
    t, v = stream(preamble_then_prbs7())
    found = lane.compared_bits(words_args(), t, -v, SETTLED, t[-1])
    assert found["errors"] > found["bits"] // 3


def test_preamble_inside_the_compared_window_counts_as_errors():
    t, v = stream(preamble_then_prbs7())
    found = lane.compared_bits(words_args(), t, v, 10 * UI, t[-1])
    assert found["errors"] > 0


def test_flat_or_garbled_stream_fails():
    t, v = stream(preamble_then_prbs7())
    with pytest.raises(MeasureError):
        lane.compared_bits(words_args(), t, np.full_like(v, HIGH), SETTLED, t[-1])
    v[400] = np.nan
    with pytest.raises(MeasureError):
        lane.compared_bits(words_args(), t, v, SETTLED, t[-1])
