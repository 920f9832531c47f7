# ----------------------------------------------------------------------------
# test_lane_swing.py    lane codes, swing pins and channel from the model
# ----------------------------------------------------------------------------

import importlib.util
import sys
import types
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.2


def load_lane():
    spec = importlib.util.spec_from_file_location("lane_bench", ROOT / "benches" / "lane.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


lane = load_lane()

# unequal codes, so a swapped pair shows
PICK = {"post": 7, "setting": 45, "pre": 2, "swing": 5}


def stub_model(**change):
    model = dict(PICK, figures={"target_eye_mv": 115.0, "eye_height_mv": 118.2},
                 cpu={"model_cpu_s": 60.0})
    model.update(change)
    return model


@pytest.fixture
def steps_stub(monkeypatch):
    """A stand-in for model.steps that records what the lane hands it."""
    calls = []

    def bench_run(bench, header, netlist, run_dir, vdd, duty, parts, needed, channel=None):
        calls.append({"bench": bench, "parts": parts, "needed": needed, "channel": channel})
        return stub_model()

    def pair_with_pre(state, least):
        calls.append({"least": least})
        return 9, 3, 4, 121.0

    def model_eye(state, bits, first_parity, post, setting, phase="centre", history=None, pre=0,
                  swing=None):
        calls.append({"post": post, "setting": setting, "pre": pre, "swing": swing})
        return 117.0

    stub = types.SimpleNamespace(bench_run=bench_run, pair_with_pre=pair_with_pre,
                                 model_eye=model_eye, OPTIONAL_PARTS=("real_load", "jitter"))
    import model
    monkeypatch.setitem(sys.modules, "model.steps", stub)
    monkeypatch.setattr(model, "steps", stub, raising=False)
    return calls


# ---- options ----

def test_codes_take_the_reset_swing_unless_given():
    assert lane.given_codes(lane.parse_args(["--codes", "9", "54"])) == (9, 54, 0, 11)
    args = lane.parse_args(["--codes", "9", "54", "--pre", "3", "--swing", "5"])
    assert lane.given_codes(args) == (9, 54, 3, 5)
    assert lane.RESET_CODES == (10, 32, 0, 11)


@pytest.mark.parametrize("extra", [["--swing", "5"], ["--pre", "2"], ["--swing", "11"]])
def test_swing_and_pre_need_codes(extra):
    with pytest.raises(SystemExit):
        lane.parse_args(extra)


def test_channel_path_is_absolute_from_the_project(monkeypatch):
    monkeypatch.chdir(ROOT)
    args = lane.parse_args(["--channel", "channel/short.sp"])
    assert args.channel == ROOT / "channel" / "short.sp"
    assert args.channel.is_absolute()
    assert lane.parse_args([]).channel == ROOT / "channel" / "channel.sp"


def test_codes_in_range_pass():
    lane.check_codes((15, 63, 7, 15))
    lane.check_codes((0, 0, 0, 0))


@pytest.mark.parametrize("codes", [(16, 32, 0, 11), (10, 64, 0, 11), (10, 32, 8, 11),
                                   (10, 32, 0, 16), (10, 32, 0, -1), (10, 32, 0)])
def test_codes_out_of_range_or_short_fail(codes):
    with pytest.raises(SystemExit):
        lane.check_codes(codes)


# ---- codes from the model ----

def test_model_codes_in_lane_order():
    assert lane.model_codes(stub_model()) == (7, 45, 2, 5)
    assert lane.model_codes(stub_model(swing=np.int64(13))) == (7, 45, 2, 13)


@pytest.mark.parametrize("change", [{"swing": None}, {"swing": 5.0}, {"swing": True}, {"pre": "2"}])
def test_model_codes_need_integers(change):
    with pytest.raises(SystemExit):
        lane.model_codes(stub_model(**change))


def test_model_without_a_swing_fails():
    model = stub_model()
    del model["swing"]
    with pytest.raises(SystemExit):
        lane.model_codes(model)


def test_pre_min_codes_take_the_pairs_own_swing(steps_stub):
    assert lane.pre_min_codes(stub_model(), 2) == (4, 45, 3, 9)
    assert steps_stub == [{"least": 2}]


def test_pre_min_failure_ends_the_bench(steps_stub, monkeypatch):
    def broken(state, least):
        raise KeyError("heights")
    monkeypatch.setattr(sys.modules["model.steps"], "pair_with_pre", broken)
    with pytest.raises(SystemExit):
        lane.pre_min_codes(stub_model(), 2)


def test_model_eye_at_the_lanes_swing(steps_stub):
    bits = [1, 0] * 140
    assert lane.model_eye_mv(stub_model(), bits, 0, (7, 45, 2, 5)) == 117.0
    assert steps_stub == [{"post": 7, "setting": 45, "pre": 2, "swing": 5}]


def test_model_trains_on_the_lanes_channel(steps_stub, tmp_path):
    short = ROOT / "channel" / "short.sp"
    lane.model_steps("h", "n", tmp_path, VDD, 0.45, channel=short)
    lane.model_steps("h", "n", tmp_path, VDD, 0.45, True, short)
    first, second = steps_stub
    assert first["channel"] == short and second["channel"] == short
    assert first["parts"] == () and second["parts"] == ("real_load", "jitter")
    assert {"swing_code", "target_eye_mv"} <= set(first["needed"])
    assert {"swing_code", "target_eye_mv", "energy_pj_per_bit"} <= set(second["needed"])


# ---- swing pins in the deck ----

def drivers(deck, pin):
    """Element lines whose nodes include pin."""
    found = []
    for line in deck.splitlines():
        words = line.split()
        if words and words[0][0].upper() in "VR" and pin in words[1:3]:
            found.append(words[0])
    return found


@pytest.mark.parametrize("extra, kind", [([], "R"), (["--bench-words"], "V"),
                                         (["--behavioural", "--local", "typical"], "V")])
def test_each_swing_pin_has_one_source(extra, kind):
    args = lane.parse_args(["--codes", "9", "57", *extra])
    deck, _ = lane.deck_text(args, Path("h"), Path("n"), VDD, 1e-7, Path("t"), (9, 57, 0, 6))
    for k in range(4):
        found = drivers(deck, f"swing{k}")
        assert len(found) == 1 and found[0][0] == kind, found
    if kind == "V":
        levels = {line.split()[0]: float(line.split()[3]) for line in deck.splitlines()
                  if line.startswith("Vswing")}
        assert levels == {"Vswing0": 0.0, "Vswing1": VDD, "Vswing2": VDD, "Vswing3": 0.0}


def test_deck_includes_the_channel_it_is_given():
    args = lane.parse_args(["--codes", "9", "57", "--channel", str(ROOT / "channel" / "short.sp")])
    deck, _ = lane.deck_text(args, Path("h"), Path("n"), VDD, 1e-7, Path("t"), (9, 57, 0, 11))
    assert f".include {ROOT / 'channel' / 'short.sp'}" in deck.splitlines()
    assert f".include {ROOT / 'channel' / 'channel.sp'}" not in deck.splitlines()


def test_logic_is_compiled_with_the_swing(tmp_path, monkeypatch):
    seen = []

    def call(command):
        seen.append(command)
        Path(command[command.index("-o") + 1]).write_text("")
        return 0
    monkeypatch.setattr(lane.subprocess, "call", call)
    lane.compile_logic(tmp_path, 7, 45, 2, 5)
    presets = [word for word in seen[0] if word.startswith("-Plane_logic.")]
    assert "-Plane_logic.SWING=5" in presets
    assert "-Plane_logic.PRE=2" in presets and "-Plane_logic.POST=7" in presets
    assert "-Plane_logic.DCC_SETTING=45" in presets


# ---- the whole bench up to ngspice ----

class Stop(Exception):
    pass


@pytest.fixture
def bench_run(tmp_path, monkeypatch, steps_stub):
    """main() with the model stubbed, stopped where ngspice would start."""
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("*\n")
    monkeypatch.setattr(lane.signoff_env, "read", lambda bench: (
        tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "run", VDD))
    seen = {}

    def compile_logic(run_dir, post, setting, pre, swing, bring_up=False):
        seen["compiled"] = (post, setting, pre, swing)

    def run_ngspice(run_dir, deck):
        seen["deck"] = deck
        raise Stop

    monkeypatch.setattr(lane, "compile_logic", compile_logic)
    monkeypatch.setattr(lane, "run_ngspice", run_ngspice)
    monkeypatch.setattr(lane.shutil, "which", lambda name: "/bin/true")
    return seen, steps_stub


def ic_levels(deck):
    line = next(x for x in deck.splitlines() if x.startswith(".ic "))
    return {item[2:].split(")=")[0]: float(item.split("=")[1]) for item in line.split()[1:]}


def test_model_codes_reach_the_logic_and_the_operating_point(bench_run, capsys):
    seen, calls = bench_run
    with pytest.raises(Stop):
        lane.main(["--channel", str(ROOT / "channel" / "short.sp")])
    assert seen["compiled"] == (7, 45, 2, 5)
    levels = ic_levels(seen["deck"])
    assert [levels[f"swing{k}"] for k in range(4)] == [VDD, 0.0, VDD, 0.0]
    assert calls[0]["channel"] == ROOT / "channel" / "short.sp"
    assert "target_eye_mv = 115" in capsys.readouterr().out


def test_pre_min_lane_runs_the_pairs_swing(bench_run):
    seen, _ = bench_run
    with pytest.raises(Stop):
        lane.main(["--pre-min", "2"])
    assert seen["compiled"] == (4, 45, 3, 9)
    levels = ic_levels(seen["deck"])
    assert [levels[f"swing{k}"] for k in range(4)] == [VDD, 0.0, 0.0, VDD]


def test_model_swing_out_of_range_ends_the_bench(bench_run, monkeypatch):
    seen, _ = bench_run
    monkeypatch.setattr(sys.modules["model.steps"], "bench_run",
                        lambda *args, **kwargs: stub_model(swing=16))
    with pytest.raises(SystemExit):
        lane.main([])
    assert "compiled" not in seen


def test_bring_up_runs_the_logic_reset_swing(bench_run, monkeypatch):
    seen, calls = bench_run
    with pytest.raises(Stop):
        lane.main(["--bring-up"])
    assert seen["compiled"] == (10, 32, 0, 11)
    assert calls == []
