# ----------------------------------------------------------------------------
# test_lane_bench.py    lane bench pin order and logic start-up check
# ----------------------------------------------------------------------------

import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

from txmeas import MeasureError

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.2


def load_lane():
    spec = importlib.util.spec_from_file_location("lane_bench", ROOT / "benches" / "lane.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


lane = load_lane()

# lane pin names of the wrapper's vector fields, widest bit first
FIELD_PINS = {
    "word8": [f"w{k}" for k in range(7, -1, -1)],
    "ser_rst": ["rst"],
    "dcc": [f"dcc{k}" for k in range(4, -1, -1)],
    "post": [f"post{k}" for k in range(3, -1, -1)],
}


def concatenation(name):
    text = (ROOT / "benches" / "lane_logic.sv").read_text()
    if name == "pins_in":
        match = re.search(r"assign\s*\{([^}]*)\}\s*=\s*pins_in", text)
    else:
        match = re.search(r"assign\s+pins_out\s*=\s*\{([^}]*)\}", text)
    assert match, f"no concatenation for {name} in lane_logic.sv"
    return [field.strip() for field in match.group(1).split(",")]


# ---- pin order ----

def test_deck_inputs_follow_the_wrapper_vector():
    assert list(lane.LOGIC_INPUTS) == concatenation("pins_in")


def test_deck_outputs_follow_the_wrapper_vector():
    pins = []
    for field in concatenation("pins_out"):
        pins += FIELD_PINS.get(field, [field])
    assert list(lane.LOGIC_OUTPUTS) == pins
    assert len(pins) == 26


def test_vector_widths_match_the_pin_lists():
    text = (ROOT / "benches" / "lane_logic.sv").read_text()
    assert re.search(r"input\s+logic\s+\[3:0\]\s+pins_in", text)
    assert re.search(r"output\s+logic\s+\[25:0\]\s+pins_out", text)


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

def test_run_holds_the_bring_up_and_two_prbs7_periods():
    args = lane.parse_args([])
    ui = 1.0 / args.rate
    bring_up = lane.BRING_UP_CYCLES * 16 * ui
    spare = lane.stop_time(args) - lane.RESET_RELEASE - bring_up - lane.SETTLE
    assert spare >= 254 * ui
    assert spare < (254 + 127) * ui
