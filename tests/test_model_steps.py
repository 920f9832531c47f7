# ----------------------------------------------------------------------------
# test_model_steps.py    model bench glue with stand-in block runs
# ----------------------------------------------------------------------------
import os
import sys
import types
from pathlib import Path

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import blocks, budget, params, sim, steps  # noqa: E402
from txmeas import prbs  # noqa: E402

DETECTOR = {
    "det_gain_mv_per_ps": 1.5, "det_offset_mv": 0.2, "det_tau_ns": 200.0,
    "det_ripple_mv": -0.5, "det_cm_min_v": 0.25, "det_cm_max_v": 1.2,
    "det_stop_p_v": 0.0, "det_stop_n_v": 1.2,
}
TABLE = [280.0 + 2.5 * s for s in range(64)]


def stand_in_table(header, netlist, run_dir, vdd, duty):
    return {"settings": list(range(64)), "ckp_high_ps": TABLE,
            "ckn_high_ps": [800.0 - high for high in TABLE], "high_ps": TABLE, "i_clk": 9e-3}


@pytest.fixture
def stand_ins(monkeypatch):
    calls = {}

    def train(exe, params_path, run_dir, seed=1):
        calls["params"] = params.read_params(params_path)
        return {"setting": 48, "trip_a": 47, "trip_b": 48, "dcc_fail": False,
                "timeout": False, "ready": True, "cycles": 2400}

    monkeypatch.setattr(blocks, "clkbuf_table", stand_in_table)
    monkeypatch.setattr(sim, "build", lambda run_dir: run_dir / "stand_in.vvp")
    monkeypatch.setattr(sim, "train", train)
    return calls


# ----------------------------------------------------------------------------
# Training
# ----------------------------------------------------------------------------

def test_train_writes_the_table_and_detector(tmp_path, stand_ins):
    result = steps.train_dcc("h", "n", tmp_path, 1.2, 0.45, detector=DETECTOR)
    written = stand_ins["params"]
    assert written["dcc_high_ps_0"] == 280.0
    assert written["dcc_high_ps_63"] == pytest.approx(437.5)
    assert written["input_duty"] == 0.45
    assert written["period_ps"] == 800.0
    assert written["det_offset_mv"] == 0.2
    assert result["setting"] == 48
    assert result["high_ps"] == pytest.approx(400.0)
    assert result["evenodd_ps"] == pytest.approx(0.0)


def test_evenodd_sign_follows_the_setting(tmp_path, stand_ins, monkeypatch):
    monkeypatch.setattr(sim, "train", lambda *a, **k: {
        "setting": 40, "trip_a": 40, "trip_b": 40, "dcc_fail": False, "timeout": False,
        "ready": True, "cycles": 2400})
    result = steps.train_dcc("h", "n", tmp_path, 1.2, 0.45, detector=DETECTOR)
    # ckp high 380 ps: the even UI is 40 ps shorter than the odd
    assert result["evenodd_ps"] == pytest.approx(-40.0)


def test_detector_without_a_key_fails(tmp_path, monkeypatch):
    from model import dutydet_char
    partial = dict(DETECTOR)
    del partial["det_tau_ns"]
    monkeypatch.setattr(dutydet_char, "characterise", lambda *a: partial)
    with pytest.raises(steps.StepsError, match="det_tau_ns"):
        steps.detector_parameters("h", "n", tmp_path, 1.2)


# ----------------------------------------------------------------------------
# Edge responses and currents
# ----------------------------------------------------------------------------

POST_GAIN = np.array([0.0, 1.0, 1.98, 2.94, 3.89, 4.83, 5.77, 6.69, 7.6, 8.51, 9.41, 10.3,
                      11.17, 12.03, 12.88, 13.72])
PRE_GAIN = np.array([0.0, 1.0, 1.97, 2.92, 3.86, 4.78, 5.69, 6.58])


def stand_in_gains(lsb_sign=-1.0):
    """DC sweep with 0.13 mA of DAC current a code on drv and rx."""
    def currents(codes):
        return [{"bias": 0.0, "pre": 0.0, "drv": 1e-3 + 0.13e-3 * code,
                 "rx": 2e-3 + 0.13e-3 * code} for code in range(codes)]
    return {"post": {"step_v": lsb_sign * 0.013 * POST_GAIN, "gain": POST_GAIN,
                     "currents": currents(16)},
            "pre": {"step_v": lsb_sign * 0.013 * PRE_GAIN, "gain": PRE_GAIN,
                    "currents": currents(8)}}


def stand_in_edges():
    t = np.arange(0.0, 6e-9, 1e-12)
    edge = 1e-9
    shape = np.where(t > edge, 1 - np.exp(-(t - edge) / 150e-12), 0.0)
    runs = {
        "main": {"t": t, "v": -0.19 + 0.38 * shape,
                 "currents": {"bias": 0.9e-3, "pre": 3.4e-3, "drv": 4.0e-3, "rx": 3.9e-3}},
        "post0": {"t": t, "v": -0.19 + 0.001 * shape,
                  "currents": {"bias": 0.9e-3, "pre": 3.4e-3, "drv": 4.0e-3, "rx": 3.9e-3}},
        "post1": {"t": t, "v": -0.184 - 0.011 * shape,
                  "currents": {"bias": 0.9e-3, "pre": 3.4e-3, "drv": 4.13e-3, "rx": 4.03e-3}},
        "pre0": {"t": t, "v": -0.19 + 0.002 * shape,
                 "currents": {"bias": 1.1e-3, "pre": 5.0e-3, "drv": 4.0e-3, "rx": 3.9e-3}},
        "pre1": {"t": t, "v": -0.185 - 0.008 * shape,
                 "currents": {"bias": 1.1e-3, "pre": 5.0e-3, "drv": 4.13e-3, "rx": 4.03e-3}},
    }
    # upper codes: the LSB's size times the gain, on a slower edge, followed 2 ns
    short = t[t <= 3e-9]
    slow = np.where(short > edge, 1 - np.exp(-(short - edge) / 200e-12), 0.0)
    for name, feed, lsb, gain in (("post8", 0.001, -0.012, POST_GAIN[8]),
                                  ("post15", 0.001, -0.012, POST_GAIN[15]),
                                  ("pre4", 0.002, -0.010, PRE_GAIN[4]),
                                  ("pre7", 0.002, -0.010, PRE_GAIN[7])):
        runs[name] = {"t": short, "v": -0.19 + (feed + gain * lsb) * slow,
                      "currents": {"bias": 0.0, "pre": 0.0, "drv": 0.0, "rx": 0.0}}
    return {"edge": edge, "runs": runs}


def test_responses_from_runs():
    responses = steps.responses_from_runs(stand_in_edges(), stand_in_gains())
    assert responses.main[-1] == pytest.approx(380.0, rel=1e-3)
    assert responses.feed[-1] == pytest.approx(1.0, rel=1e-3)
    # code 1 less code 0
    assert responses.lsb[-1] == pytest.approx(-12.0, rel=1e-3)
    assert responses.pre_feed[-1] == pytest.approx(2.0, rel=1e-3)
    assert responses.pre_lsb[-1] == pytest.approx(-10.0, rel=1e-3)
    assert responses.main[0] == pytest.approx(0.0, abs=1e-9)
    assert np.array_equal(responses.post_gain, POST_GAIN)
    assert np.array_equal(responses.pre_gain, PRE_GAIN)
    assert np.array_equal(steps.responses_from_runs(stand_in_edges()).post_gain, np.arange(16.0))
    # the upper codes keep their own edge for 2 ns, then the LSB's step
    slow, fast = 1 - np.exp(-100 / 200), 1 - np.exp(-100 / 150)
    shape = responses.shapes("post")[15]
    assert shape[100] == pytest.approx(((1.0 - 12.0 * POST_GAIN[15]) * slow - fast)
                                       / POST_GAIN[15], rel=1e-3)
    assert shape[3000] == pytest.approx(responses.lsb[3000])
    assert sorted(responses.shapes("pre")) == [4, 7]
    # at a measured code the step is that run's own
    assert responses.step("post", 8)[100] == pytest.approx((1.0 - 12.0 * POST_GAIN[8]) * slow,
                                                           rel=1e-3)


def test_a_short_run_that_ends_on_the_edge_fails():
    edges = stand_in_edges()
    run = edges["runs"]["post15"]
    keep = run["t"] <= 1.3e-9
    edges["runs"]["post15"] = {**run, "t": run["t"][keep], "v": run["v"][keep]}
    with pytest.raises(steps.StepsError, match="post15"):
        steps.responses_from_runs(edges, stand_in_gains())


def test_responses_refuse_a_dc_step_of_the_other_sign():
    with pytest.raises(steps.StepsError, match="post LSB"):
        steps.responses_from_runs(stand_in_edges(), stand_in_gains(lsb_sign=1.0))


REAL = {"currents": {"bias": 1.3e-3, "clk": 9e-3, "ser": 0.6e-3, "mux": 6.9e-3, "muxc": 3.2e-3}}


@pytest.mark.parametrize("pre, post, drv, rx, pre_drivers, bias, mux", [
    (0, 0, 4.0e-3, 3.9e-3, 3.4e-3, 1.1e-3, 6.9e-3),
    (0, 10, 5.3e-3, 5.2e-3, 3.4e-3, 1.1e-3, 6.9e-3),
    (3, 0, 4.39e-3, 4.29e-3, 5.0e-3, 1.3e-3, 10.1e-3),
    (3, 10, 5.69e-3, 5.59e-3, 5.0e-3, 1.3e-3, 10.1e-3),
])
def test_block_currents_at_the_codes(pre, post, drv, rx, pre_drivers, bias, mux):
    currents = steps.block_currents(REAL, stand_in_edges(), stand_in_gains(), pre, post)
    assert currents["drv"] == pytest.approx(drv)
    assert currents["rx"] == pytest.approx(rx)
    assert currents["pre"] == pytest.approx(pre_drivers)
    assert currents["bias"] == pytest.approx(bias)
    assert currents["mux"] == pytest.approx(mux)
    assert currents["clk"] == 9e-3


def test_energy_order_counts_the_pre_path_once_on():
    order = steps.energy_order(stand_in_edges(), stand_in_gains())
    assert len(order) == 128
    # en_pre adds 0.2 mA of mirrors and 1.6 mA of pre-driver before any DAC code
    assert order[(1, 0)] - order[(0, 0)] == pytest.approx(1.8e-3 + 0.26e-3)
    assert order[(0, 5)] < order[(1, 5)] < order[(2, 5)]
    assert order[(0, 5)] < order[(0, 6)]


# ----------------------------------------------------------------------------
# Model eye for the lane
# ----------------------------------------------------------------------------

def test_model_eye_from_state_and_folder(tmp_path):
    responses = steps.responses_from_runs(stand_in_edges(), stand_in_gains())
    state = {"responses": responses, "table": {"high_ps": TABLE}}
    bits = prbs.prbs7(254)
    direct = budget.model_eye(responses, bits, 1, 3, TABLE[40])
    assert steps.model_eye(state, bits, 1, 3, 40) == pytest.approx(direct)

    values = {"vdd": 1.2, "period_ps": 800.0, "input_duty": 0.45, **DETECTOR}
    values.update({f"dcc_high_ps_{s}": high for s, high in enumerate(TABLE)})
    params.write_params(tmp_path / "model_params.txt", values)
    responses.save(tmp_path / steps.STATE_FILE)
    assert steps.model_eye(tmp_path, bits, 1, 3, 40) == pytest.approx(direct)
    assert steps.model_eye(str(tmp_path), bits, 1, 3, 48) != pytest.approx(direct)
    with_pre = budget.model_eye(responses, bits, 1, 3, TABLE[40], pre=4)
    assert steps.model_eye(state, bits, 1, 3, 40, pre=4) == pytest.approx(with_pre)
    assert with_pre != pytest.approx(direct)


def test_model_eye_bad_setting_or_folder_fails(tmp_path):
    state = {"responses": steps.responses_from_runs(stand_in_edges()),
             "table": {"high_ps": TABLE}}
    with pytest.raises(steps.StepsError):
        steps.model_eye(state, prbs.prbs7(254), 0, 3, 64)
    with pytest.raises(budget.BudgetError):
        steps.model_eye(tmp_path, prbs.prbs7(254), 0, 3, 40)


# ----------------------------------------------------------------------------
# Whole bench with stand-in runs
# ----------------------------------------------------------------------------

def cursor_eye(cursors_path, bits):
    """Eye of bits from a cursors file, by the SV data path's sum."""
    read = params.read_cursors(cursors_path)
    post = read["post_code"]
    samples = []
    for n in range(len(bits)):
        total = 0.0
        for k in range(read["cursor_count"]):
            parity = "even" if (n - k) % 2 == 0 else "odd"
            weight = read[f"main_{parity}"][k] + post * read[f"post_{parity}"][k]
            total += (1 if bits[(n - k) % len(bits)] else -1) * weight
            parity = "even" if (n + 1 - k) % 2 == 0 else "odd"
            total += (1 if bits[(n + 1 - k) % len(bits)] else -1) * read[f"pre_{parity}"][k]
        samples.append(total)
    samples = np.array(samples)
    ones = np.array(bits) == 1
    return float(samples[ones].min() - samples[~ones].max())


@pytest.fixture
def bench(stand_ins, monkeypatch):
    real = {"ckp_high_ps": 400.1, "ckn_high_ps": 399.9, "high_ps": 400.1, **REAL}
    monkeypatch.setattr(steps, "detector_parameters", lambda *a: dict(DETECTOR))
    monkeypatch.setattr(blocks, "real_load", lambda *a: real)
    monkeypatch.setattr(blocks, "edge_responses", lambda *a: stand_in_edges())
    monkeypatch.setattr(blocks, "dac_gains", lambda *a: stand_in_gains())
    monkeypatch.setattr(steps, "measured_spread",
                        lambda *a: {**SPREAD, "jitter": {"rj_ps": SPREAD["rj_ps"]},
                                    "noise": {"noise_mv": SPREAD["noise_mv"]}})


def test_run_gives_every_figure(tmp_path, bench, monkeypatch):
    monkeypatch.setattr(sim, "datapath", lambda exe, p, c, d, bits, setting: {
        "eye_height_mv": cursor_eye(c, prbs.prbs7(bits)), "errors": 0, "bits": bits})
    result = steps.run("h", "n", tmp_path, 1.2)
    found = result["figures"]
    for name in ("eye_height_mv", "eye_width_ui", "ber_log10", "dcc_code", "pre_code",
                 "post_code", "pre2_pre_code", "pre2_post_code", "pre2_eye_height_mv",
                 "energy_pj_per_bit", "trip_a", "trip_b", "evenodd_ps", "ber_rj_ps",
                 "ber_noise_mv", "sv_eye_height_mv"):
        assert name in found
    assert found["dcc_code"] == 48
    assert (found["ber_rj_ps"], found["ber_noise_mv"]) == (SPREAD["rj_ps"], SPREAD["noise_mv"])
    assert found["sv_eye_height_mv"] == pytest.approx(found["eye_height_mv"], abs=0.5)
    assert found["clock_load_error_ps"] == pytest.approx(0.1)
    pre, post = found["pre_code"], found["post_code"]
    assert result["heights"][(pre, post)] == max(result["heights"].values())
    assert found["pre2_pre_code"] >= 2
    second = (found["pre2_pre_code"], found["pre2_post_code"])
    assert found["pre2_eye_height_mv"] == max(height for pair, height in result["heights"].items()
                                              if pair[0] >= 2)
    assert steps.pair_with_pre(result) == (*second, found["pre2_eye_height_mv"])
    currents = steps.block_currents(REAL, stand_in_edges(), stand_in_gains(), pre, post)
    assert found["energy_drv_pj_per_bit"] == pytest.approx(currents["drv"] * 1.2 / 2.5e9 * 1e12)
    total = sum(value for name, value in found.items()
                if name.startswith("energy_") and name != "energy_pj_per_bit")
    assert found["energy_pj_per_bit"] == pytest.approx(total)
    assert params.read_cursors(result["cursors_path"])["post_code"] == post
    assert params.read_cursors(result["cursors_path"])["pre_code"] == pre


def test_run_without_the_real_load_keeps_the_codes_and_eye(tmp_path, bench, monkeypatch):
    monkeypatch.setattr(sim, "datapath", lambda exe, p, c, d, bits, setting: {
        "eye_height_mv": cursor_eye(c, prbs.prbs7(bits)), "errors": 0, "bits": bits})
    whole = steps.run("h", "n", tmp_path / "whole", 1.2)["figures"]

    def no_run(*args):
        raise AssertionError("the real-load run was started")

    monkeypatch.setattr(blocks, "real_load", no_run)
    short = steps.run("h", "n", tmp_path / "short", 1.2,
                      parts=("jitter", "noise", "datapath"))["figures"]
    assert not any(name.startswith("energy_") for name in short)
    assert "clock_load_error_ps" not in short
    for name in ("eye_height_mv", "eye_width_ui", "dcc_code", "pre_code", "post_code",
                 "pre2_post_code", "ber_log10"):
        assert short[name] == pytest.approx(whole[name])


def test_an_unknown_part_fails(tmp_path, bench):
    with pytest.raises(steps.StepsError, match="real_loads"):
        steps.run("h", "n", tmp_path, 1.2, parts=("real_loads",))


def test_run_fails_when_the_sv_eye_disagrees(tmp_path, bench, monkeypatch):
    monkeypatch.setattr(sim, "datapath", lambda exe, p, c, d, bits, setting: {
        "eye_height_mv": cursor_eye(c, prbs.prbs7(bits)) + 5.0, "errors": 0, "bits": bits})
    with pytest.raises(steps.StepsError, match="SV data path"):
        steps.run("h", "n", tmp_path, 1.2)


def test_run_fails_when_calibration_fails(tmp_path, bench, monkeypatch):
    monkeypatch.setattr(sim, "train", lambda *a, **k: {
        "setting": 0, "trip_a": 0, "trip_b": 0, "dcc_fail": True, "timeout": False,
        "ready": False, "cycles": 2400})
    with pytest.raises(steps.StepsError, match="dcc_fail=True"):
        steps.run("h", "n", tmp_path, 1.2)


# ----------------------------------------------------------------------------
# Measured jitter and noise
# ----------------------------------------------------------------------------

SPREAD = {"rj_ps": 0.7, "noise_mv": 0.4}


def stand_in_spread(monkeypatch, rj, noise):
    """Fake jitter and noise modules that record what they were asked."""
    asked = {}

    def clock_jitter(header, netlist, folder, vdd, setting, en_pre=0, duty=0.45):
        asked["jitter"] = (Path(folder).name, setting, en_pre, duty)
        return {"figures": {"rj_ps": rj, "rj_input_ps": rj}}

    def far_end_noise(header, netlist, folder, vdd, pre, post):
        asked["noise"] = (Path(folder).name, pre, post)
        return {"noise_mv": noise, "tx_noise_mv": noise}

    monkeypatch.setitem(sys.modules, "model.jitter", types.SimpleNamespace(clock_jitter=clock_jitter))
    monkeypatch.setitem(sys.modules, "model.outnoise",
                        types.SimpleNamespace(far_end_noise=far_end_noise))
    monkeypatch.delattr("model.jitter", raising=False)
    monkeypatch.delattr("model.outnoise", raising=False)
    return asked


def test_spread_is_taken_at_the_setting_and_codes(tmp_path, monkeypatch):
    asked = stand_in_spread(monkeypatch, 0.7, 0.4)
    found = steps.measured_spread("h", "n", tmp_path, 1.2, 51, 2, 9, 0.45, steps.CpuLog())
    assert (found["rj_ps"], found["noise_mv"]) == (0.7, 0.4)
    assert found["jitter"] == {"rj_ps": 0.7, "rj_input_ps": 0.7}
    assert found["noise"] == {"noise_mv": 0.4, "tx_noise_mv": 0.4}
    assert asked == {"jitter": ("jitter", 51, 1, 0.45), "noise": ("noise", 2, 9)}
    stand_in_spread(monkeypatch, 0.7, 0.4)
    assert steps.measured_spread("h", "n", tmp_path, 1.2, 51, 0, 9, 0.55,
                                 steps.CpuLog())["rj_ps"] == 0.7


@pytest.mark.parametrize("rj, noise", [(0.0, 0.4), (0.7, None), (float("nan"), 0.4),
                                       (0.7, -0.4), ("0.7", 0.4)])
def test_missing_or_bad_spread_fails(tmp_path, monkeypatch, rj, noise):
    stand_in_spread(monkeypatch, rj, noise)
    with pytest.raises(steps.StepsError, match="measured"):
        steps.measured_spread("h", "n", tmp_path, 1.2, 51, 0, 10, 0.45, steps.CpuLog())


def test_estimate_follows_the_measured_spread(tmp_path, bench, monkeypatch):
    monkeypatch.setattr(sim, "datapath", lambda exe, p, c, d, bits, setting: {
        "eye_height_mv": cursor_eye(c, prbs.prbs7(bits)), "errors": 0, "bits": bits})
    quiet = steps.run("h", "n", tmp_path / "quiet", 1.2)["figures"]
    monkeypatch.setattr(steps, "measured_spread", lambda *a: {"rj_ps": 0.7, "noise_mv": 4.0,
                                                               "jitter": {}, "noise": {}})
    noisy = steps.run("h", "n", tmp_path / "noisy", 1.2)["figures"]
    assert noisy["ber_noise_mv"] == 4.0
    assert noisy["ber_log10"] > quiet["ber_log10"] + 1.0
    assert noisy["eye_height_mv"] == pytest.approx(quiet["eye_height_mv"])


# ----------------------------------------------------------------------------
# Steps of the lane and of the model bench
# ----------------------------------------------------------------------------

def lane_bench():
    import importlib.util
    spec = importlib.util.spec_from_file_location("lane_for_steps",
                                                  Path(ROOT) / "benches" / "lane.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture
def optional_steps(stand_ins, monkeypatch):
    """Block stand-ins, with every optional step recorded or made to fail."""
    ran = []
    fail = {"on": False}

    def step(name, value):
        def stand_in(*args, **keywords):
            if fail["on"]:
                raise AssertionError(f"the {name} step was started")
            ran.append(name)
            return value
        return stand_in

    real = {"ckp_high_ps": 400.1, "ckn_high_ps": 399.9, "high_ps": 400.1, **REAL}
    monkeypatch.setattr(steps, "detector_parameters", lambda *a: dict(DETECTOR))
    monkeypatch.setattr(blocks, "edge_responses", lambda *a: stand_in_edges())
    monkeypatch.setattr(blocks, "dac_gains", lambda *a: stand_in_gains())
    monkeypatch.setattr(blocks, "real_load", step("real_load", real))
    monkeypatch.setitem(sys.modules, "model.jitter", types.SimpleNamespace(
        clock_jitter=step("jitter", {"figures": {"rj_ps": 0.7}})))
    monkeypatch.setitem(sys.modules, "model.outnoise", types.SimpleNamespace(
        far_end_noise=step("noise", {"noise_mv": 0.4})))
    monkeypatch.delattr("model.jitter", raising=False)
    monkeypatch.delattr("model.outnoise", raising=False)
    monkeypatch.setattr(sim, "datapath", step("datapath", None))
    return ran, fail


def test_lane_runs_no_optional_step(tmp_path, optional_steps):
    ran, fail = optional_steps
    fail["on"] = True
    model = lane_bench().model_steps("h", "n", tmp_path, 1.2, 0.45)
    assert ran == []
    found = model["figures"]
    assert model["setting"] == 48
    assert (model["pre"], model["post"]) == (found["pre_code"], found["post_code"])
    for name in ("ber_log10", "ber_rj_ps", "ber_noise_mv", "energy_pj_per_bit",
                 "sv_eye_height_mv", "model_cpu_real_load_s", "model_cpu_jitter_s"):
        assert name not in found
    assert model["cpu"]["model_cpu_s"] == found["model_cpu_s"]
    assert set(model["cpu"]) >= {"model_cpu_table_s", "model_cpu_responses_s",
                                 "model_cpu_budget_s"}
    assert (tmp_path / "model" / "model_cpu.txt").is_file()


def test_model_bench_runs_every_optional_step(tmp_path, optional_steps, monkeypatch):
    ran, _ = optional_steps
    monkeypatch.setattr(sim, "datapath", lambda exe, p, c, d, bits, setting: (
        ran.append("datapath") or {"eye_height_mv": cursor_eye(c, prbs.prbs7(bits)),
                                   "errors": 0, "bits": bits}))
    model = lane_bench().model_steps("h", "n", tmp_path, 1.2, 0.45, model_bench=True)
    assert ran == ["real_load", "jitter", "noise", "datapath"]
    found = model["figures"]
    assert (found["ber_rj_ps"], found["ber_noise_mv"]) == (0.7, 0.4)
    for name in ("ber_log10", "energy_pj_per_bit", "sv_eye_height_mv", "model_cpu_jitter_s",
                 "model_cpu_real_load_s"):
        assert name in found
