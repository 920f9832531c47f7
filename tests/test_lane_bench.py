# ----------------------------------------------------------------------------
# test_lane_bench.py    lane bench pin order and logic start-up check
# ----------------------------------------------------------------------------

import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

from txmeas import MeasureError, prbs

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.2


def load_lane():
    spec = importlib.util.spec_from_file_location("lane_bench", ROOT / "benches" / "lane.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


lane = load_lane()


def load_synthetic():
    spec = importlib.util.spec_from_file_location("lane_synthetic",
                                                  ROOT / "tests" / "test_lane_compare.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


synthetic = load_synthetic()

# lane pin names of the wrapper's vector fields, widest bit first
FIELD_PINS = {
    "word8": [f"w{k}" for k in range(7, -1, -1)],
    "ser_rst": ["rst"],
    "dcc": [f"dcc{k}" for k in range(4, -1, -1)],
    "post": [f"post{k}" for k in range(3, -1, -1)],
    "pre": [f"pre{k}" for k in range(2, -1, -1)],
    "swing": [f"swing{k}" for k in range(3, -1, -1)],
}


# d_cosim with Icarus stalls on a vector wider than this (a 33-bit counter
# in a deck of its own ran no further than its first time step)
WIDEST_VECTOR = 32


def wrapper_text():
    return (ROOT / "benches" / "lane_logic.sv").read_text()


def concatenation(name):
    text = wrapper_text()
    if name == "pins_in":
        match = re.search(r"assign\s*\{([^}]*)\}\s*=\s*pins_in", text)
    else:
        match = re.search(rf"assign\s+{name}\s*=\s*\{{([^}}]*)\}}", text)
        if not match:
            match = re.search(rf"assign\s+{name}\s*=\s*(\w+)\s*;", text)
    assert match, f"no concatenation for {name} in lane_logic.sv"
    return [field.strip() for field in match.group(1).split(",")]


def output_ports():
    """(name, width) of every output vector of the wrapper, in port order."""
    ports = re.findall(r"output\s+logic\s+\[(\d+):0\]\s+(\w+)", wrapper_text())
    assert ports, "no output vectors in lane_logic.sv"
    return [(name, int(top) + 1) for top, name in ports]


# ---- pin order ----

def test_deck_inputs_follow_the_wrapper_vector():
    assert list(lane.LOGIC_INPUTS) == concatenation("pins_in")


def test_deck_outputs_follow_the_wrapper_vectors():
    pins = []
    for port, width in output_ports():
        fields = []
        for field in concatenation(port):
            fields += FIELD_PINS.get(field, [field])
        assert len(fields) == width, f"{port} is {width} bits wide but carries {len(fields)}"
        pins += fields
    assert list(lane.LOGIC_OUTPUTS) == pins
    assert len(pins) == 34


def test_no_wrapper_vector_is_wider_than_d_cosim_takes():
    for port, width in output_ports():
        assert width <= WIDEST_VECTOR, f"{port} is {width} bits wide"
    assert re.search(r"input\s+logic\s+\[3:0\]\s+pins_in", wrapper_text())


# ---- logic start-up ----

def status(en_drv_at=100e-9, ready_at=100e-9, stop=200e-9, extra=None):
    t = np.linspace(0.0, stop, 2001)
    data = {
        "t": t,
        "en_drv": np.where(t >= en_drv_at, VDD, 0.0),
        "ready": np.where(t >= ready_at, VDD, 0.0),
        "dcc_fail": np.zeros_like(t),
        "timeout": np.zeros_like(t),
    }
    data.update(extra or {})
    return data


def test_en_drv_rise_is_found():
    assert lane.logic_start(status(en_drv_at=113e-9), VDD) == pytest.approx(113e-9, abs=0.2e-9)


def test_logic_that_never_gets_ready_fails():
    with pytest.raises(MeasureError):
        lane.logic_start(status(ready_at=1.0), VDD)


def test_timeout_or_dcc_fail_fails():
    t = np.linspace(0.0, 200e-9, 2001)
    for name in ("timeout", "dcc_fail"):
        with pytest.raises(MeasureError):
            lane.logic_start(status(extra={name: np.where(t > 50e-9, VDD, 0.0)}), VDD)


def test_en_drv_that_never_rises_or_rises_twice_fails():
    with pytest.raises(MeasureError):
        lane.logic_start(status(en_drv_at=1.0), VDD)
    data = status()
    data["en_drv"][1200:1300] = 0.0
    with pytest.raises(MeasureError):
        lane.logic_start(data, VDD)


# ---- run length ----

def test_lane_run_holds_the_first_word_and_two_prbs7_periods():
    args = lane.parse_args([])
    ui = 1.0 / args.rate
    spare = lane.stop_time(args) - lane.FIRST_WORD_MAX
    assert spare >= 254 * ui
    assert spare < (254 + 127) * ui


def test_bring_up_run_ends_after_ready():
    args = lane.parse_args(["--bring-up"])
    word = 16 / args.rate
    ready = lane.RESET_RELEASE + (lane.BRING_UP_CYCLES + lane.DRV_SETTLE) * word
    assert ready < lane.stop_time(args) <= ready + 4 * word


def test_bring_up_takes_no_codes_model_or_bench_words():
    for extra in (["--codes", "9", "54"], ["--model-only"], ["--bench-words", "--codes", "9", "54"]):
        with pytest.raises(SystemExit):
            lane.parse_args(["--bring-up"] + extra)


# ---- reset levels at the operating point ----

def test_reset_levels_hold_the_codes_and_the_reset_word():
    levels = lane.reset_levels(9, 54, 5, 6, enables_on=True)
    assert set(levels) == set(lane.LOGIC_OUTPUTS)
    assert [levels[f"post{k}"] for k in range(4)] == [1, 0, 0, 1]
    assert [levels[f"dcc{k}"] for k in range(5)] == [1, 1, 0, 1, 1]
    assert levels["dcc_half"] == 0
    assert [levels[f"pre{k}"] for k in range(3)] == [1, 0, 1] and levels["en_pre"] == 1
    assert [levels[f"swing{k}"] for k in range(4)] == [0, 1, 1, 0]
    assert [levels[f"w{k}"] for k in range(8)] == [1, 0, 1, 0, 1, 0, 1, 0]
    assert (levels["rst"], levels["en_clk"], levels["en_drv"]) == (1, 1, 1)
    assert lane.reset_levels(9, 55, 5, 6, enables_on=False)["en_drv"] == 0
    assert lane.reset_levels(9, 55, 5, 6, enables_on=False)["en_pre"] == 0
    assert lane.reset_levels(9, 55, 0, 6, enables_on=False)["dcc_half"] == 1
    assert lane.reset_levels(9, 55, 0, 6, enables_on=True)["en_pre"] == 0


@pytest.mark.parametrize("swing, bits", [(1, [1, 0, 0, 0]), (8, [0, 0, 0, 1]), (11, [1, 1, 0, 1])])
def test_reset_levels_put_the_swing_lsb_on_swing0(swing, bits):
    levels = lane.reset_levels(0, 32, 0, swing, enables_on=True)
    assert [levels[f"swing{k}"] for k in range(4)] == bits


def test_operating_point_deck_holds_the_driver_enable_and_the_codes():
    lines = lane.logic_sources(VDD, 400e-12, lane.reset_levels(9, 54, 2, 12, enables_on=True))
    ic = [line for line in lines if line.startswith(".ic ")]
    assert len(ic) == 1
    assert f"v(en_drv)={VDD}" in ic[0] and "v(post1)=0.0" in ic[0]
    assert f"v(en_pre)={VDD}" in ic[0] and f"v(pre1)={VDD}" in ic[0] and "v(pre0)=0.0" in ic[0]
    assert "v(swing0)=0.0" in ic[0] and "v(swing1)=0.0" in ic[0]
    assert f"v(swing2)={VDD}" in ic[0] and f"v(swing3)={VDD}" in ic[0]
    assert ic[0].count("v(") == 19
    assert "v(en_clk)" not in ic[0] and "v(rst)" not in ic[0]
    assert not any(line.startswith(".ic") for line in lane.logic_sources(VDD, 400e-12))


# ---- logic kept running ----

def running(stop=100e-9, extra=None):
    t = np.linspace(0.0, stop, 1001)
    data = {"t": t, "en_drv": np.full_like(t, VDD), "dcc_fail": np.zeros_like(t),
            "timeout": np.zeros_like(t)}
    data.update(extra or {})
    return data


def test_driver_on_throughout_passes_and_a_dip_before_the_first_output_is_ignored():
    lane.logic_running(running(), VDD)
    data = running()
    data["en_drv"][1] = 0.0
    lane.logic_running(data, VDD)


def test_en_drv_falling_later_or_a_fault_fails():
    data = running()
    data["en_drv"][500:510] = 0.0
    with pytest.raises(MeasureError):
        lane.logic_running(data, VDD)
    t = np.linspace(0.0, 100e-9, 1001)
    for name in ("timeout", "dcc_fail"):
        with pytest.raises(MeasureError):
            lane.logic_running(running(extra={name: np.where(t > 50e-9, VDD, 0.0)}), VDD)


def test_ser_rst_falls_once():
    t = np.linspace(0.0, 100e-9, 1001)
    assert lane.ser_release({"t": t, "rst": np.where(t < 20e-9, VDD, 0.0)}, VDD) == \
        pytest.approx(20e-9, abs=0.2e-9)
    with pytest.raises(MeasureError):
        lane.ser_release({"t": t, "rst": np.full_like(t, VDD)}, VDD)
    twice = np.where((t < 20e-9) | ((t > 40e-9) & (t < 60e-9)), VDD, 0.0)
    with pytest.raises(MeasureError):
        lane.ser_release({"t": t, "rst": twice}, VDD)


# ---- bring-up figures ----

def bring_up(en_clk=20e-9, ck312=40e-9, en_drv=110e-9, settle_tau=4e-9, ready=212e-9, stop=240e-9):
    t = np.linspace(0.0, stop, 24001)
    current = np.where(t >= en_drv, 8e-3 * (1 - np.exp(-np.clip(t - en_drv, 0, None) / settle_tau)),
                       0.0)
    return {
        "t": t,
        "en_clk": np.where(t >= en_clk, VDD, 0.0),
        "ck312": np.where((t >= ck312) & (np.mod(t - ck312, 3.2e-9) < 1.6e-9), VDD, 0.0),
        "en_drv": np.where(t >= en_drv, VDD, 0.0),
        "ready": np.where(t >= ready, VDD, 0.0),
        "dcc_fail": np.zeros_like(t),
        "timeout": np.zeros_like(t),
        "i_drv": -current,
    }


def window_settle_ns(tau_ns):
    """End of the first window whose mean of 1 - exp(-x/tau) is within 2 % of 1."""
    window = lane.DRIVER_WINDOW * 1e9
    start = -tau_ns * np.log(lane.DRIVER_TOLERANCE * window / tau_ns
                             / (1 - np.exp(-window / tau_ns)))
    return start + window


def test_bring_up_known_times():
    found = lane.measure_bring_up(bring_up(), VDD)
    assert found["en_clk_ns"] == pytest.approx(20.0, abs=0.05)
    assert found["en_clk_to_ck312_ns"] == pytest.approx(20.0, abs=0.05)
    assert found["en_drv_ns"] == pytest.approx(110.0, abs=0.05)
    assert found["en_drv_to_ready_ns"] == pytest.approx(102.0, abs=0.05)
    # within one step of the window search, a tenth of a window
    assert found["en_drv_to_settled_ns"] == pytest.approx(window_settle_ns(4.0),
                                                          abs=lane.DRIVER_WINDOW * 1e9 / 10)
    assert found["ready_margin_ns"] == pytest.approx(102.0 - found["en_drv_to_settled_ns"], abs=0.05)


def test_slower_driver_leaves_less_margin_in_either_order():
    fast = lane.measure_bring_up(bring_up(settle_tau=2e-9), VDD)
    slow = lane.measure_bring_up(bring_up(settle_tau=8e-9), VDD)
    assert slow["en_drv_to_settled_ns"] - fast["en_drv_to_settled_ns"] == \
        pytest.approx(window_settle_ns(8.0) - window_settle_ns(2.0), abs=1.5)
    assert slow["ready_margin_ns"] < fast["ready_margin_ns"]


def test_ready_before_the_driver_settles_gives_a_negative_margin():
    found = lane.measure_bring_up(bring_up(settle_tau=8e-9, ready=140e-9), VDD)
    assert found["ready_margin_ns"] == pytest.approx(30.0 - window_settle_ns(8.0),
                                                     abs=lane.DRIVER_WINDOW * 1e9 / 10)
    assert found["ready_margin_ns"] < 0


def test_bring_up_without_ck312_ready_or_with_a_fault_fails():
    data = bring_up()
    data["ck312"] = np.zeros_like(data["t"])
    with pytest.raises(MeasureError):
        lane.measure_bring_up(data, VDD)
    with pytest.raises(MeasureError):
        lane.measure_bring_up(bring_up(ready=1.0), VDD)
    data = bring_up()
    data["timeout"] = np.where(data["t"] > 150e-9, VDD, 0.0)
    with pytest.raises(MeasureError):
        lane.measure_bring_up(data, VDD)


# ---- saved vectors ----

@pytest.mark.parametrize("extra", [[], ["--bench-words"], ["--behavioural", "--local", "typical"]])
def test_deck_saves_exactly_the_written_vectors(extra):
    args = lane.parse_args(["--codes", "9", "57", *extra])
    deck, _ = lane.deck_text(args, Path("h"), Path("n"), VDD, 1e-7, Path("t"), (9, 57, 0, 11))
    lines = deck.splitlines()
    saved = [line.split()[1:] for line in lines if line.startswith("save ")]
    written = [line.split()[2:] for line in lines if line.startswith("wrdata ")]
    assert len(saved) == 1 and saved == written
    assert lines.index(next(line for line in lines if line.startswith("save "))) \
        < lines.index(next(line for line in lines if line.startswith("tran ")))


# ---- compare window of the lane from its operating point ----

def operating_point_lane(preamble=40, settle_tau=None, drop_en_drv=False, clock_start=None):
    """Clock, MUX tap, far end and pins of a lane that sends `preamble`
    alternating bits, then three PRBS7 periods, with the far end PATH behind
    the tap. The driver current is steady, or settles with settle_tau."""
    ui = synthetic.UI
    bits = [k % 2 for k in range(preamble)] + prbs.prbs7(127) * 3
    edges = synthetic.boundaries(len(bits) + 1, 400e-12)
    t = np.arange(0.0, edges[-1] + synthetic.PATH + ui, synthetic.STEP)
    tap = synthetic.nrz(t, bits, edges + synthetic.TAP_DELAY)
    far = synthetic.nrz(t, bits, edges + synthetic.TAP_DELAY + synthetic.PATH)
    current = np.full_like(t, -5e-3)
    if settle_tau is not None:
        current = -5e-3 * (1 - 0.5 * np.exp(-t / settle_tau))
    data = {
        "t": t, "ckp": synthetic.square(t, edges),
        "main_p": 0.9 + tap / 2, "main_n": 0.9 - tap / 2,
        "farp": 1.1 + far / 2, "farn": 1.1 - far / 2,
        "en_drv": np.full_like(t, VDD), "dcc_fail": np.zeros_like(t),
        "timeout": np.zeros_like(t), "rst": np.where(t < 5e-9, VDD, 0.0),
        "i_drv": current,
    }
    if drop_en_drv:
        data["en_drv"][len(t) // 2] = 0.0
    if clock_start is not None:
        # clock buffer starting: a 60 ps pulse, then a 560 ps low
        data["ckp"][(t >= clock_start) & (t < clock_start + 40e-12)] = 0.0
        data["ckp"][(t >= clock_start + 40e-12) & (t < clock_start + 100e-12)] = VDD
        data["ckp"][(t >= clock_start + 100e-12) & (t < clock_start + 660e-12)] = 0.0
    first_far_centre = (edges[preamble] + edges[preamble + 1]) / 2 + synthetic.TAP_DELAY \
        + synthetic.PATH
    return data, first_far_centre


def test_window_opens_at_the_first_prbs7_bit_with_a_steady_driver():
    data, first = operating_point_lane()
    args = lane.parse_args([])
    start, settled, extra = lane.compare_window(args, data, VDD, data["t"][-1])
    assert settled == pytest.approx(0.0)
    assert extra["first_word_ns"] == pytest.approx(first * 1e9, abs=0.03)
    assert start == pytest.approx(first - 200e-12, abs=30e-12)
    assert extra["ser_release_to_far_ns"] == pytest.approx(first * 1e9 - 5.0, abs=0.05)


def test_window_opens_later_when_the_driver_settles_after_the_first_bit():
    early, first = operating_point_lane()
    late, _ = operating_point_lane(settle_tau=8e-9)
    args = lane.parse_args([])
    start_early, _, _ = lane.compare_window(args, early, VDD, early["t"][-1])
    start_late, settled, extra = lane.compare_window(args, late, VDD, late["t"][-1])
    assert settled > first
    assert start_late == pytest.approx(settled)
    assert start_late > start_early
    assert extra["first_word_ns"] == pytest.approx(first * 1e9, abs=0.03)


def test_window_with_a_longer_preamble_moves_by_its_length():
    short, first_short = operating_point_lane(preamble=40)
    longer, first_long = operating_point_lane(preamble=60)
    args = lane.parse_args([])
    start_short, _, _ = lane.compare_window(args, short, VDD, short["t"][-1])
    start_long, _, _ = lane.compare_window(args, longer, VDD, longer["t"][-1])
    assert start_long - start_short == pytest.approx(20 * 400e-12, abs=30e-12)


def test_window_fails_on_a_dropped_enable_or_a_tap_without_prbs7():
    args = lane.parse_args([])
    data, _ = operating_point_lane(drop_en_drv=True)
    with pytest.raises(MeasureError):
        lane.compare_window(args, data, VDD, data["t"][-1])
    data, _ = operating_point_lane()
    data["main_p"], data["main_n"] = data["main_n"], data["main_p"]
    with pytest.raises(MeasureError):
        lane.compare_window(args, data, VDD, data["t"][-1])


def test_irregular_clock_start_before_the_release_is_not_read():
    args = lane.parse_args([])
    clean, first = operating_point_lane()
    early, _ = operating_point_lane(clock_start=2e-9)
    _, _, extra_clean = lane.compare_window(args, clean, VDD, clean["t"][-1])
    _, _, extra_early = lane.compare_window(args, early, VDD, early["t"][-1])
    assert extra_early["first_word_ns"] == pytest.approx(extra_clean["first_word_ns"], abs=1e-6)
    assert extra_early["first_word_ns"] == pytest.approx(first * 1e9, abs=0.03)
    late, _ = operating_point_lane(clock_start=8e-9)
    with pytest.raises(MeasureError, match="half periods"):
        lane.compare_window(args, late, VDD, late["t"][-1])


# ---- compare window of the lane on bench words ----

BENCH_WORDS = ["--bench-words", "--codes", "9", "51"]


def bench_word_lane(preamble=40):
    """The same lane with the bench's words, which has no rst probe and
    releases the serialiser at RESET_RELEASE."""
    data, first = operating_point_lane(preamble=preamble)
    for name in ("rst", "en_drv", "dcc_fail", "timeout"):
        del data[name]
    return data, first


def test_bench_words_window_opens_at_the_first_prbs7_bit_after_the_preamble():
    data, first = bench_word_lane()
    args = lane.parse_args(BENCH_WORDS)
    start, settled, extra = lane.compare_window(args, data, VDD, data["t"][-1])
    assert settled == pytest.approx(0.0)
    assert extra["first_word_ns"] == pytest.approx(first * 1e9, abs=0.03)
    assert start == pytest.approx(first - 200e-12, abs=30e-12)
    release = lane.RESET_RELEASE * 1e9
    assert extra["ser_release_to_far_ns"] == pytest.approx(first * 1e9 - release, abs=0.05)


def test_bench_words_window_moves_with_the_preamble():
    args = lane.parse_args(BENCH_WORDS)
    short, first_short = bench_word_lane(preamble=40)
    longer, first_long = bench_word_lane(preamble=80)
    start_short, _, _ = lane.compare_window(args, short, VDD, short["t"][-1])
    start_long, _, _ = lane.compare_window(args, longer, VDD, longer["t"][-1])
    assert start_long - start_short == pytest.approx(40 * 400e-12, abs=30e-12)
    assert start_long == pytest.approx(first_long - 200e-12, abs=30e-12)


def test_bench_words_window_fails_without_prbs7_on_the_tap():
    args = lane.parse_args(BENCH_WORDS)
    data, _ = bench_word_lane()
    data["main_p"], data["main_n"] = data["main_n"], data["main_p"]
    with pytest.raises(MeasureError):
        lane.compare_window(args, data, VDD, data["t"][-1])
