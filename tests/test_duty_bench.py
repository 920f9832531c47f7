# ----------------------------------------------------------------------------
# test_duty_bench.py    tests of the duty bench's deck and figures
# ----------------------------------------------------------------------------
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import duty  # noqa: E402
from txmeas.errors import MeasureError  # noqa: E402


SETTINGS = {0.45: 41, 0.55: 22}


def pwl_points(lines, name):
    """(time, volts) points of one bench PWL source, continuation lines included."""
    index = next(k for k, x in enumerate(lines) if x.startswith(f"V{name} "))
    text = lines[index]
    for line in lines[index + 1:]:
        if not line.startswith("+"):
            break
        text += " " + line[1:]
    values = [float(x) for x in re.search(r"PWL\((.*)\)", text).group(1).split()]
    return list(zip(values[0::2], values[1::2]))


def pwl_level(lines, name, at):
    """Voltage of one bench PWL source at time at."""
    points = pwl_points(lines, name)
    level = points[0][1]
    for t, v in points:
        if t <= at:
            level = v
    return level


def deck_setting(lines, at):
    code = sum((pwl_level(lines, f"dcc{k}", at) > 0.6) << k for k in range(5))
    return 2 * code + (pwl_level(lines, "dcch", at) > 0.6)


def high_times(lines, name, vdd=1.2):
    """(rise, high time) of each pulse of a PWL clock, at mid-swing."""
    points = pwl_points(lines, name)
    t = [x for x, _ in points]
    v = [y for _, y in points]
    middle = (max(v) + min(v)) / 2
    crossings = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 - middle) * (v1 - middle) < 0:
            crossings.append((t0 + (middle - v0) * (t1 - t0) / (v1 - v0), v1 > v0))
    rises = [x for x, up in crossings if up]
    falls = [x for x, up in crossings if not up]
    return [(r, next(f for f in falls if f > r) - r) for r in rises if any(f > r for f in falls)]


# ---- plan and deck ---------------------------------------------------------

@pytest.mark.parametrize("s45, s55", [(41, 22), (22, 41)])
def test_plan_holds_every_segment(s45, s55):
    plan = duty.run_plan({0.45: s45, 0.55: s55})
    assert plan == [(0.50, 32), (0.45, s45), (0.45, s45 - 1), (0.45, s45 + 1), (0.45, 32),
                    (0.55, s55), (0.55, s55 - 1), (0.55, s55 + 1), (0.55, 32)]


@pytest.mark.parametrize("s45, s55", [(41, 22), (22, 41)])
def test_deck_steps_the_setting(s45, s55):
    plan = duty.run_plan({0.45: s45, 0.55: s55})
    lines = duty.deck_text(plan, Path("h"), Path("n"), 1.2).splitlines()
    for (_, expected), (_, start, end) in zip(plan, duty.windows(len(plan))):
        assert deck_setting(lines, start) == expected
        assert deck_setting(lines, end - 1e-12) == expected


def test_deck_starts_at_mid_scale():
    plan = duty.run_plan(SETTINGS)
    lines = duty.deck_text(plan, Path("h"), Path("n"), 1.2).splitlines()
    assert deck_setting(lines, 0.0) == 32
    with pytest.raises(duty.BenchError):
        duty.deck_text(plan[1:], Path("h"), Path("n"), 1.2)


@pytest.mark.parametrize("s45, s55", [(41, 22), (22, 41)])
def test_input_duty_in_every_window(s45, s55):
    plan = duty.run_plan({0.45: s45, 0.55: s55})
    lines = duty.deck_text(plan, Path("h"), Path("n"), 1.2).splitlines()
    highs_p = high_times(lines, "ckp")
    highs_n = dict(high_times(lines, "ckn"))
    for (input_duty, _), (change, start, end) in zip(plan, duty.windows(len(plan))):
        inside = [(rise, high) for rise, high in highs_p if change <= rise and rise + high <= end]
        assert len(inside) >= 5
        for rise, high in inside:
            assert high == pytest.approx(input_duty * duty.PERIOD, abs=0.01e-12)
            # ckn is low while ckp is high
            low_n = next(r for r in highs_n if r > rise) - (rise + high)
            assert low_n == pytest.approx(0.0, abs=0.01e-12)


def test_duty_changes_at_the_segment_start():
    plan = duty.run_plan(SETTINGS)
    spans = duty.windows(len(plan))
    periods, _ = duty.clock_edges([d for d, _ in plan], spans)
    for index in (1, 5):
        change = spans[index][0]
        assert plan[index][0] != plan[index - 1][0]
        before = [p for p in periods if p[1] < change]
        after = [p for p in periods if p[1] >= change]
        assert before[-1][2] == plan[index - 1][0]
        assert after[0][2] == plan[index][0]
        assert after[0][1] - change <= duty.PERIOD / 2


def test_late_duty_change_fails(monkeypatch):
    # half a period later, the first changed fall comes too late for the settling time
    monkeypatch.setattr(duty, "FIRST_WINDOW", duty.FIRST_WINDOW + duty.PERIOD / 2)
    with pytest.raises(duty.BenchError):
        duty.deck_text(duty.run_plan(SETTINGS), Path("h"), Path("n"), 1.2)


def test_windows_follow_the_code_changes():
    spans = duty.windows(9)
    for (change, start, end), (next_change, _, _) in zip(spans, spans[1:]):
        assert start - change >= duty.SETTLE - 1e-15
        assert end == pytest.approx(next_change)
    for _, start, end in spans:
        assert end - start >= (duty.LEAST_CYCLES + 1) * duty.PERIOD - 1e-15


def test_deck_word_is_1010():
    lines = duty.deck_text(duty.run_plan(SETTINGS), Path("h"), Path("n"), 1.2).splitlines()
    sources = {int(x.split()[0][2:]): x.split()[1] for x in lines if re.match(r"Rw\d ", x)}
    assert [sources[k] == "high_src" for k in range(8)] == [True, False] * 4


def test_deck_ties_the_swing_to_the_logic_reset_code():
    lines = duty.deck_text(duty.run_plan(SETTINGS), Path("h"), Path("n"), 1.2).splitlines()
    sources = {int(x.split()[0][6:]): x.split()[1] for x in lines if re.match(r"Rswing\d ", x)}
    # code 11 is 1011, LSB on swing0
    assert [sources[k] == "high_src" for k in range(4)] == [True, True, False, True]
    instance = " ".join(x[1:] if x.startswith("+") else x for x in lines
                        if x.startswith(("Xlane", "+")))
    pins = instance.split()
    assert pins.index("swing0") == pins.index("pre2") + 1
    assert pins[pins.index("swing0"):pins.index("swing0") + 4] == [f"swing{k}" for k in range(4)]


# ---- measurement of the run ------------------------------------------------

OUT_PS = [0.9, 1.4, -2.7, 5.5, -81.2, 1.3, -2.9, 5.3, 83.1]
TAP_PS = [-0.8, -0.6, -4.3, 4.0, -70.0, 0.1, -3.9, 4.2, 72.0]
VDD = 1.2
STEP = 2e-12
EDGE = 30e-12


def square(t, edges, low, high):
    """Trapezoid wave from alternating rise and fall times, starting low."""
    points_t, points_v = [0.0], [low]
    level = low
    for when in edges:
        target = high if level == low else low
        points_t += [when - EDGE / 2, when + EDGE / 2]
        points_v += [level, target]
        level = target
    return np.interp(t, points_t, points_v)


def segment_at(spans, when):
    return max(k for k, (change, _, _) in enumerate(spans) if change <= when)


def write_run(path, plan, data_from=8.3e-9, out_ps=OUT_PS, tap_ps=TAP_PS):
    """A wrdata file of the run with known figures in every segment."""
    spans = duty.windows(len(plan))
    t = np.arange(0.0, spans[-1][2] + 1e-12, STEP)
    out_edges, p_edges, n_edges = [], [], []
    when = data_from
    while when < t[-1]:
        k = segment_at(spans, when)
        high = duty.UI + out_ps[k] * 1e-12 / 2
        out_edges += [when, when + high]
        when += duty.PERIOD
    when = 0.6e-9
    while when < t[-1]:
        k = segment_at(spans, when)
        # ckp high less low is tap + common, ckn's is common - tap, common 0.5 ps
        p_high = duty.UI + (tap_ps[k] + 0.5) * 1e-12 / 2
        n_high = duty.UI + (0.5 - tap_ps[k]) * 1e-12 / 2
        p_edges += [when, when + p_high]
        n_edges += [when + duty.UI, when + duty.UI + n_high]
        when += duty.PERIOD
    out = square(t, out_edges, -0.2, 0.2)
    columns = [t, 0.9 + out / 2, t, 0.9 - out / 2,
               t, square(t, p_edges, 0.0, VDD), t, square(t, n_edges, 0.0, VDD)]
    np.savetxt(path, np.column_stack(columns), fmt="%.10e")


def test_measure_every_segment(tmp_path):
    plan = duty.run_plan(SETTINGS)
    write_run(tmp_path / "w.txt", plan)
    found = duty.measure(tmp_path / "w.txt", plan, VDD)
    assert [(f["duty"], f["setting"]) for f in found] == plan
    for segment, out, tap in zip(found, OUT_PS, TAP_PS):
        assert segment["out"] == pytest.approx(out, abs=0.05)
        assert segment["tap"] == pytest.approx(tap, abs=0.05)
        assert segment["common"] == pytest.approx(0.5, abs=0.05)
        assert segment["cycles"] >= duty.LEAST_CYCLES
    groups = duty.by_duty(found)
    assert [f["out"] for f in groups[0.45]] == pytest.approx(OUT_PS[1:5], abs=0.05)
    assert [f["out"] for f in groups[0.55]] == pytest.approx(OUT_PS[5:9], abs=0.05)
    assert len(groups[0.50]) == 1


def test_measure_late_word_fails(tmp_path):
    plan = duty.run_plan(SETTINGS)
    write_run(tmp_path / "w.txt", plan, data_from=duty.FIRST_WINDOW - 0.5e-9)
    with pytest.raises(duty.BenchError):
        duty.measure(tmp_path / "w.txt", plan, VDD)


def test_measure_missing_or_garbled_fails(tmp_path):
    plan = duty.run_plan(SETTINGS)
    with pytest.raises(MeasureError):
        duty.measure(tmp_path / "none.txt", plan, VDD)
    (tmp_path / "bad.txt").write_text("0 1 0 1 0 1\n1e-9 x 1e-9 1 1e-9 1\n")
    with pytest.raises(MeasureError):
        duty.measure(tmp_path / "bad.txt", plan, VDD)


# ---- detector ripple -------------------------------------------------------

def test_ripple_in_ps_of_even_odd():
    found = {"det_ripple_mv": -0.6, "det_gain_mv_per_ps": 0.5}
    assert duty.detector_ripple_ps(found, Path(".")) == pytest.approx(1.2)


def test_ripple_from_params_file(tmp_path):
    params = tmp_path / "model_params.txt"
    params.write_text("# corner typical\nvdd 1.2\ndet_gain_mv_per_ps 0.25\ndet_ripple_mv 0.3\n")
    assert duty.detector_ripple_ps({"params_path": str(params)}, tmp_path) == pytest.approx(1.2)


def test_ripple_missing_fails(tmp_path):
    with pytest.raises(duty.BenchError):
        duty.detector_ripple_ps({"setting": 40}, tmp_path)


def test_ripple_garbled_fails(tmp_path):
    params = tmp_path / "model_params.txt"
    params.write_text("det_gain_mv_per_ps x\ndet_ripple_mv 0.3\n")
    with pytest.raises(duty.BenchError):
        duty.detector_ripple_ps({"params_path": str(params)}, tmp_path)


# ---- parity check ----------------------------------------------------------

def segment(out, tap):
    return {"out": out, "tap": tap}


def test_parity_follows_the_tap():
    duty.check_parity([segment(2, 1), segment(-8, -9), segment(12, 11), segment(-80, -80)], "45")


@pytest.mark.parametrize("minus, plus", [(segment(8, -9), segment(-12, 11)),
                                         (segment(-8, 9), segment(12, -11))])
def test_parity_against_the_tap_fails(minus, plus):
    with pytest.raises(duty.BenchError):
        duty.check_parity([segment(0, 0), minus, plus, segment(-80, -80)], "45")


# ---- settings and CPU log --------------------------------------------------

def test_given_settings_in_duty_order():
    assert duty.given_settings("53,10") == {0.45: 53, 0.55: 10}
    assert duty.given_settings("10,53") == {0.45: 10, 0.55: 53}


@pytest.mark.parametrize("text", ["53", "53,x", "0,10", "53,63", "53,10,12"])
def test_given_settings_garbled_fail(text):
    with pytest.raises(duty.BenchError):
        duty.given_settings(text)


def test_cpu_parts_add_up(tmp_path):
    usage = duty.CpuParts()
    usage.add("model_45_table", 90.0)
    usage.add("transistors", 300.0)
    usage.add("transistors", 20.0)
    usage.write(tmp_path / "cpu.txt", 415.0)
    rows = dict(line.split() for line in (tmp_path / "cpu.txt").read_text().splitlines())
    assert float(rows["transistors"]) == pytest.approx(320.0)
    assert float(rows["rest"]) == pytest.approx(5.0)
    assert float(rows["total"]) == pytest.approx(415.0)


# ---- model settings --------------------------------------------------------

DETECTOR = {"det_gain_mv_per_ps": 0.25, "det_offset_mv": -1.5, "det_tau_ns": 40.0,
            "det_ripple_mv": 0.3, "det_cm_min_v": 0.5, "det_cm_max_v": 0.7,
            "det_stop_p_v": 0.1, "det_stop_n_v": 1.1}


def training_setup(tmp_path, monkeypatch, setting45=41, setting55=22, characterised=DETECTOR):
    """Stand-in training: the 45 % run characterises the detector and writes it."""
    from model import steps
    settings = {0.45: setting45, 0.55: setting55}
    trainings = []

    def train_dcc(header, netlist, folder, vdd, duty_in, detector=None, cpu=None):
        trainings.append((duty_in, detector))
        written = characterised if detector is None else detector
        params_path = Path(folder) / "model_params.txt"
        params_path.write_text("".join(f"{name} {value}\n" for name, value in written.items()))
        cpu.steps["training"] = 1.5
        return {"setting": settings[duty_in], "params_path": params_path,
                "detector": written, "dcc_fail": False, "timeout": False, "ready": True}

    monkeypatch.setattr(steps, "train_dcc", train_dcc)
    return trainings


def test_each_duty_trains_on_its_own_in_this_run(tmp_path, monkeypatch):
    trainings = training_setup(tmp_path, monkeypatch)
    usage = duty.CpuParts()
    settings, ripple = duty.model_settings("h", "n", tmp_path, 1.2, usage)
    assert settings == {0.45: 41, 0.55: 22}
    assert trainings == [(0.45, None), (0.55, DETECTOR)]
    assert ripple == pytest.approx(1.2)
    assert usage.parts == {"model_45_training": 1.5, "model_55_training": 1.5}
    assert (tmp_path / "model_45" / "model_params.txt").is_file()
    assert (tmp_path / "model_55" / "model_params.txt").is_file()


@pytest.mark.parametrize("setting45, setting55", [(0, 22), (63, 22), (41, 0), (41, 63)])
def test_model_setting_at_an_end_fails(tmp_path, monkeypatch, setting45, setting55):
    training_setup(tmp_path, monkeypatch, setting45, setting55)
    with pytest.raises(duty.BenchError):
        duty.model_settings("h", "n", tmp_path, 1.2, duty.CpuParts())


def test_training_without_detector_fails(tmp_path, monkeypatch):
    partial = {name: value for name, value in DETECTOR.items() if name != "det_tau_ns"}
    training_setup(tmp_path, monkeypatch, characterised=partial)
    with pytest.raises(duty.BenchError):
        duty.model_settings("h", "n", tmp_path, 1.2, duty.CpuParts())


@pytest.mark.parametrize("flag", ["dcc_fail", "timeout"])
def test_training_that_sets_a_fault_fails(tmp_path, monkeypatch, flag):
    from model import steps
    monkeypatch.setattr(steps, "train_dcc", lambda *a, **k: {"setting": 41, flag: True})
    with pytest.raises(duty.BenchError, match=flag):
        duty.model_settings("h", "n", tmp_path, 1.2, duty.CpuParts())
