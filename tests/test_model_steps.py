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

# the main step at the two end swing codes, mV, and each code's measured share
MAIN_MV = {0: 90.0, 15: 230.0}
SHARES = (np.arange(16) / 15.0) ** 1.2
SIZE = {0: MAIN_MV[0] / MAIN_MV[15], 15: 1.0}
# feed-through and LSB of each tap at the top code, mV
TAPS_MV = {"post": (1.0, -9.0), "pre": (2.0, -7.0)}
EDGE = 1e-9
SHORT_END = 3e-9

# supply currents at the top code, A; drv and rx scale with the swing
CURRENTS = {
    "main":  {"bias": 0.9e-3, "pre": 3.4e-3, "drv": 4.0e-3, "rx": 3.9e-3},
    "post0": {"bias": 0.9e-3, "pre": 3.4e-3, "drv": 4.0e-3, "rx": 3.9e-3},
    "post1": {"bias": 0.9e-3, "pre": 3.4e-3, "drv": 4.13e-3, "rx": 4.03e-3},
    "pre0":  {"bias": 1.1e-3, "pre": 5.0e-3, "drv": 4.0e-3, "rx": 3.9e-3},
    "pre1":  {"bias": 1.1e-3, "pre": 5.0e-3, "drv": 4.13e-3, "rx": 4.03e-3},
}
BIAS_AT_0 = {"main": 0.7e-3, "pre0": 0.8e-3}


def run_currents(name, swing):
    found = dict(CURRENTS.get(name, dict.fromkeys(("bias", "pre", "drv", "rx"), 0.0)))
    if swing == 0 and name in CURRENTS:
        found["drv"] *= SIZE[0]
        found["rx"] *= SIZE[0]
        found["bias"] = BIAS_AT_0["pre0" if name.startswith("pre") else "main"]
    return found


def tap_step_v(tap, swing, lsb_sign=-1.0):
    feed, lsb = TAPS_MV[tap]
    gain = POST_GAIN if tap == "post" else PRE_GAIN
    return SIZE[swing] * (feed + lsb_sign * abs(lsb) * gain) * 1e-3


def stand_in_gains(lsb_sign=-1.0):
    """DC sweeps at both end codes, 0.13 mA of DAC current a code on drv and rx at the top."""
    def currents(codes, swing):
        return [{"bias": 0.0, "pre": 0.0, "drv": SIZE[swing] * (1e-3 + 0.13e-3 * code),
                 "rx": SIZE[swing] * (2e-3 + 0.13e-3 * code)} for code in range(codes)]
    ends = {swing: {"post": {"step_v": tap_step_v("post", swing, lsb_sign), "gain": POST_GAIN,
                             "currents": currents(16, swing)},
                    "pre": {"step_v": tap_step_v("pre", swing, lsb_sign), "gain": PRE_GAIN,
                            "currents": currents(8, swing)}}
            for swing in (0, 15)}
    main = (MAIN_MV[0] + SHARES * (MAIN_MV[15] - MAIN_MV[0])) * 1e-3
    return {"ends": ends, "main_step_v": main}


def stand_in_edges(short_end=SHORT_END, base_end=None):
    """Edge runs at both end codes: the main step long, every other run short.

    Every step has the main step's shape and the size of its DC step, so
    carrying a short step on by the main step's tail is exact.
    """
    t = np.arange(0.0, 6e-9, 1e-12)
    fast = np.where(t > EDGE, 1 - np.exp(-(t - EDGE) / 150e-12), 0.0)
    slow = np.where(t > EDGE, 1 - np.exp(-(t - EDGE) / 200e-12), 0.0)
    short = t <= short_end
    base = t <= (base_end or short_end)
    runs = {}
    for swing in (0, 15):
        sizes = {"main": MAIN_MV[swing]}
        for tap in ("post", "pre"):
            steps_v = tap_step_v(tap, swing) * 1e3
            sizes[f"{tap}0"], sizes[f"{tap}1"] = steps_v[0], steps_v[1]
        found = {}
        for name, size in sizes.items():
            keep = slice(None) if name == "main" else base
            found[name] = {"t": t[keep], "v": -0.1 + size * 1e-3 * fast[keep],
                           "currents": run_currents(name, swing)}
        # upper codes: the DC step's size on a slower edge, followed 2 ns
        for name, tap, code in (("post8", "post", 8), ("post15", "post", 15),
                                ("pre4", "pre", 4), ("pre7", "pre", 7)):
            size = tap_step_v(tap, swing)[code] * 1e3
            found[name] = {"t": t[short], "v": -0.1 + size * 1e-3 * slow[short],
                           "currents": run_currents(name, swing)}
        runs[swing] = found
    return {"edge": EDGE, "full": False, "runs": runs}


def test_responses_from_runs():
    responses = steps.responses_from_runs(stand_in_edges(), stand_in_gains())
    assert isinstance(responses, budget.SwingResponses)
    assert (responses.low, responses.high) == (0, 15)
    assert responses.shares == pytest.approx(SHARES)
    for swing in (0, 15):
        end = responses.ends[swing]
        assert end.main[-1] == pytest.approx(MAIN_MV[swing], rel=1e-3)
        assert end.main[0] == pytest.approx(0.0, abs=1e-9)
        # carried on past the short run's end by the main step's tail
        assert end.main.size == end.lsb.size == end.pre_feed.size
        assert end.feed[-1] == pytest.approx(SIZE[swing] * 1.0, rel=1e-3)
        assert end.lsb[-1] == pytest.approx(SIZE[swing] * -9.0, rel=1e-3)
        assert end.pre_feed[-1] == pytest.approx(SIZE[swing] * 2.0, rel=1e-3)
        assert end.pre_lsb[-1] == pytest.approx(SIZE[swing] * -7.0, rel=1e-3)
        assert end.lsb[4000] == pytest.approx(SIZE[swing] * -9.0 * (1 - np.exp(-4000 / 150)),
                                              rel=1e-3)
        assert np.array_equal(end.post_gain, POST_GAIN)
        assert sorted(end.shapes("pre")) == [4, 7]
    # a middle code takes its measured share of the way, not s/15
    middle = responses.step("main", swing=6)
    assert middle[-1] == pytest.approx(MAIN_MV[0] + SHARES[6] * (MAIN_MV[15] - MAIN_MV[0]),
                                       rel=1e-3)
    assert SHARES[6] != pytest.approx(6 / 15, rel=1e-2)
    # the upper codes keep their own edge for 2 ns, then the LSB's step
    shape = responses.ends[15].shapes("post")[15]
    slow, fast = 1 - np.exp(-100 / 200), 1 - np.exp(-100 / 150)
    assert shape[100] == pytest.approx(((1.0 - 9.0 * POST_GAIN[15]) * slow - fast)
                                       / POST_GAIN[15], rel=1e-3)
    assert shape[3000] == pytest.approx(responses.ends[15].lsb[3000])


def test_full_runs_are_not_carried_on():
    edges = stand_in_edges(base_end=6e-9)
    edges["full"] = True
    responses = steps.responses_from_runs(edges, stand_in_gains())
    assert responses.ends[15].lsb[-1] == pytest.approx(-9.0, rel=1e-3)


@pytest.mark.parametrize("short_end", [1.05e-9, 1.3e-9])
def test_a_short_run_that_ends_on_the_edge_fails(short_end):
    with pytest.raises(steps.StepsError, match="swing code 0"):
        steps.responses_from_runs(stand_in_edges(short_end), stand_in_gains())


def test_a_short_run_that_strays_from_the_main_tail_fails():
    edges = stand_in_edges()
    run = edges["runs"][15]["post1"]
    edges["runs"][15]["post1"] = {**run, "v": run["v"] - 0.5e-3 * (run["t"] > 2e-9)}
    with pytest.raises(steps.StepsError, match="post1 ends"):
        steps.responses_from_runs(edges, stand_in_gains())


@pytest.mark.parametrize("stray, fails", [(0.1e-3, False), (0.2e-3, True)])
def test_a_feed_join_need_not_beat_the_floor(stray, fails):
    # 2 % of the bottom code's 3.5 mV LSB is 0.07 mV, under the 0.15 mV floor;
    # the feed-through's slow tail is in every run of the post input
    edges = stand_in_edges()
    for name in ("post0", "post1", "post8", "post15"):
        run = edges["runs"][0][name]
        edges["runs"][0][name] = {**run, "v": run["v"] + stray * (run["t"] > 2e-9)}
    if fails:
        with pytest.raises(steps.StepsError, match="post0 ends"):
            steps.responses_from_runs(edges, stand_in_gains())
    else:
        steps.responses_from_runs(edges, stand_in_gains())


def test_responses_refuse_a_dc_step_of_the_other_sign():
    with pytest.raises(steps.StepsError, match="post LSB"):
        steps.responses_from_runs(stand_in_edges(), stand_in_gains(lsb_sign=1.0))


@pytest.mark.parametrize("change", ["short", "nan"])
def test_bad_swing_sweep_fails(change):
    gains = stand_in_gains()
    main = gains["main_step_v"]
    gains["main_step_v"] = {"short": main[:15],
                            "nan": np.where(np.arange(16) == 3, np.nan, main)}[change]
    with pytest.raises(steps.StepsError, match="main step"):
        steps.responses_from_runs(stand_in_edges(), gains)


@pytest.mark.parametrize("top, measured", [(0.125, True), (0.115, False), (0.090, False)])
def test_a_main_step_that_hardly_follows_the_swing_takes_even_shares(top, measured):
    # 25 % of the top code's step is the least span that is followed
    gains = stand_in_gains()
    gains["main_step_v"] = np.linspace(0.09, top, 16)
    shares, found = steps.swing_shares(gains, 0, 15)
    assert found is measured
    if not measured:
        assert shares == pytest.approx(np.arange(16) / 15)


REAL = {"swing": 15,
        "currents": {"bias": 1.3e-3, "clk": 9e-3, "ser": 0.6e-3, "mux": 6.9e-3, "muxc": 3.2e-3}}


@pytest.mark.parametrize("pre, post, drv, rx, pre_drivers, bias, mux", [
    (0, 0, 4.0e-3, 3.9e-3, 3.4e-3, 1.1e-3, 6.9e-3),
    (0, 10, 5.3e-3, 5.2e-3, 3.4e-3, 1.1e-3, 6.9e-3),
    (3, 0, 4.39e-3, 4.29e-3, 5.0e-3, 1.3e-3, 10.1e-3),
    (3, 10, 5.69e-3, 5.59e-3, 5.0e-3, 1.3e-3, 10.1e-3),
])
def test_block_currents_at_the_codes(pre, post, drv, rx, pre_drivers, bias, mux):
    currents = steps.block_currents(REAL, stand_in_edges(), stand_in_gains(), pre, post, 15)
    assert currents["drv"] == pytest.approx(drv)
    assert currents["rx"] == pytest.approx(rx)
    assert currents["pre"] == pytest.approx(pre_drivers)
    assert currents["bias"] == pytest.approx(bias)
    assert currents["mux"] == pytest.approx(mux)
    assert currents["clk"] == 9e-3


def test_block_currents_follow_the_swing():
    edges, gains = stand_in_edges(), stand_in_gains()
    low = steps.block_currents({**REAL, "swing": 0}, edges, gains, 0, 10, 0)
    assert low["drv"] == pytest.approx(SIZE[0] * 5.3e-3)
    # the gated mirrors at swing code 0 are 0.1 mA
    assert low["bias"] == pytest.approx(1.3e-3 - 0.1e-3)
    middle = steps.tap_currents(edges, gains, 0, 10, 9)
    top = steps.tap_currents(edges, gains, 0, 10, 15)
    bottom = steps.tap_currents(edges, gains, 0, 10, 0)
    assert middle["drv"] == pytest.approx(bottom["drv"] + SHARES[9] * (top["drv"] - bottom["drv"]))
    with pytest.raises(steps.StepsError, match="real-load run"):
        steps.block_currents(REAL, edges, gains, 0, 10, 9)
    with pytest.raises(steps.StepsError, match="swing code 16"):
        steps.tap_currents(edges, gains, 0, 10, 16)


def test_energy_order_counts_the_pre_path_once_on():
    order = steps.energy_order(stand_in_edges(), stand_in_gains())
    assert len(order) == 16 * 128
    # en_pre adds 0.2 mA of mirrors and 1.6 mA of pre-driver before any DAC code
    assert order[(15, 1, 0)] - order[(15, 0, 0)] == pytest.approx(1.8e-3 + 0.26e-3)
    assert order[(15, 0, 5)] < order[(15, 1, 5)] < order[(15, 2, 5)]
    assert order[(15, 0, 5)] < order[(15, 0, 6)]
    # every swing code costs more than the one below it
    assert all(order[(swing, 2, 7)] < order[(swing + 1, 2, 7)] for swing in range(15))
    assert order[(7, 0, 3)] == pytest.approx(
        (1 - SHARES[7]) * order[(0, 0, 3)] + SHARES[7] * order[(15, 0, 3)])


# ----------------------------------------------------------------------------
# Model eye for the lane
# ----------------------------------------------------------------------------

def test_model_eye_from_state_and_folder(tmp_path):
    responses = steps.responses_from_runs(stand_in_edges(), stand_in_gains())
    state = {"responses": responses, "table": {"high_ps": TABLE}}
    bits = prbs.prbs7(254)
    direct = budget.model_eye(responses, bits, 1, 3, TABLE[40], swing=9)
    assert steps.model_eye(state, bits, 1, 3, 40, swing=9) == pytest.approx(direct)

    values = {"vdd": 1.2, "period_ps": 800.0, "input_duty": 0.45, **DETECTOR}
    values.update({f"dcc_high_ps_{s}": high for s, high in enumerate(TABLE)})
    params.write_params(tmp_path / "model_params.txt", values)
    responses.save(tmp_path / steps.STATE_FILE)
    assert steps.model_eye(tmp_path, bits, 1, 3, 40, swing=9) == pytest.approx(direct)
    assert steps.model_eye(str(tmp_path), bits, 1, 3, 48, swing=9) != pytest.approx(direct)
    assert steps.model_eye(state, bits, 1, 3, 40, swing=10) > direct
    with_pre = budget.model_eye(responses, bits, 1, 3, TABLE[40], pre=4, swing=9)
    assert steps.model_eye(state, bits, 1, 3, 40, pre=4, swing=9) == pytest.approx(with_pre)
    assert with_pre != pytest.approx(direct)


def test_model_eye_bad_setting_swing_or_folder_fails(tmp_path):
    state = {"responses": steps.responses_from_runs(stand_in_edges(), stand_in_gains()),
             "table": {"high_ps": TABLE}}
    with pytest.raises(steps.StepsError):
        steps.model_eye(state, prbs.prbs7(254), 0, 3, 64, swing=9)
    with pytest.raises(TypeError):
        steps.model_eye(state, prbs.prbs7(254), 0, 3, 40)
    with pytest.raises(budget.BudgetError):
        steps.model_eye(state, prbs.prbs7(254), 0, 3, 40, swing=16)
    with pytest.raises(budget.BudgetError):
        steps.model_eye(tmp_path, prbs.prbs7(254), 0, 3, 40, swing=9)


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


SPREAD = {"rj_ps": 0.7, "noise_mv": 0.4, "ripple_ps": 9.0}
SUPPLY = {"clk_ps_per_mv": -0.3, "mux_ps_per_mv": -0.15, "ripple_mv": 10.0, "supply_dj_ps": 9.0}


def spread_stand_in(*args, **keywords):
    return {**SPREAD, "jitter": {"rj_ps": SPREAD["rj_ps"]},
            "noise": {"noise_mv": SPREAD["noise_mv"]}, "supply": dict(SUPPLY)}


@pytest.fixture
def bench(stand_ins, monkeypatch):
    monkeypatch.setattr(steps, "detector_parameters", lambda *a: dict(DETECTOR))
    monkeypatch.setattr(blocks, "real_load", lambda *a: {
        "ckp_high_ps": 400.1, "ckn_high_ps": 399.9, "high_ps": 400.1, "swing": a[-1],
        "currents": REAL["currents"]})
    monkeypatch.setattr(blocks, "edge_responses", lambda *a, **k: stand_in_edges())
    monkeypatch.setattr(blocks, "dac_gains", lambda *a, **k: stand_in_gains())
    monkeypatch.setattr(steps, "measured_spread", spread_stand_in)
    monkeypatch.setattr(sim, "datapath", lambda exe, p, c, d, bits, setting: {
        "eye_height_mv": cursor_eye(c, prbs.prbs7(bits)), "errors": 0, "bits": bits})


def test_run_gives_every_figure(tmp_path, bench):
    result = steps.run("h", "n", tmp_path, 1.2)
    found = result["figures"]
    for name in ("eye_height_mv", "eye_width_ui", "ber_log10", "dcc_code", "swing_code",
                 "pre_code", "post_code", "target_eye_mv", "target_met", "pick_current_ma",
                 "pre2_swing_code", "pre2_pre_code", "pre2_post_code", "pre2_eye_height_mv",
                 "energy_pj_per_bit", "trip_a", "trip_b", "evenodd_ps", "ber_rj_ps",
                 "ber_noise_mv", "ber_rx_noise_mv", "ber_dj_evenodd_ps", "ber_ripple_mv",
                 "ber_ripple_ps", "ber_clk_ps_per_mv", "ber_mux_ps_per_mv", "sv_eye_height_mv"):
        assert name in found
    assert found["dcc_code"] == 48
    assert found["target_eye_mv"] == 115.0 and found["swing_shares_measured"] == 1
    assert (found["ber_rj_ps"], found["ber_noise_mv"]) == (SPREAD["rj_ps"], SPREAD["noise_mv"])
    assert found["ber_ripple_ps"] == SPREAD["ripple_ps"]
    assert found["ber_rx_noise_mv"] == steps.RX_NOISE_MV
    assert found["ber_dj_evenodd_ps"] == found["evenodd_ps"]
    assert found["sv_eye_height_mv"] == pytest.approx(found["eye_height_mv"], abs=0.5)
    assert found["clock_load_error_ps"] == pytest.approx(0.1)

    # the least current whose eye reaches the target, a middle swing code here
    key = (found["swing_code"], found["pre_code"], found["post_code"])
    heights, order = result["heights"], result["energy_order"]
    assert result["swing"] == found["swing_code"] and 0 < result["swing"] < 15
    centre = result["centre"]
    assert found["target_met"] == 1 and centre(key)[0] >= 115.0
    assert found["eye_height_mv"] == centre(key)[0]
    assert found["eye_height_best_mv"] == heights[key] >= found["eye_height_mv"]
    assert not [other for other in heights if heights[other] >= 115.0
                and order[other] < order[key] and centre(other)[0] >= 115.0]
    assert found["pick_current_ma"] == pytest.approx(order[key] * 1e3)
    second = (found["pre2_swing_code"], found["pre2_pre_code"], found["pre2_post_code"])
    assert second[1] >= 2 and centre(second)[0] >= 115.0
    assert found["pre2_eye_height_mv"] == centre(second)[0]
    assert not [other for other in heights if other[1] >= 2 and heights[other] >= 115.0
                and order[other] < order[second] and centre(other)[0] >= 115.0]
    assert steps.pair_with_pre(result) == (*second, found["pre2_eye_height_mv"])

    currents = steps.block_currents({**REAL, "swing": key[0]}, stand_in_edges(),
                                    stand_in_gains(), *key[1:], key[0])
    assert found["energy_drv_pj_per_bit"] == pytest.approx(currents["drv"] * 1.2 / 2.5e9 * 1e12)
    total = sum(value for name, value in found.items()
                if name.startswith("energy_") and name != "energy_pj_per_bit")
    assert found["energy_pj_per_bit"] == pytest.approx(total)
    assert params.read_cursors(result["cursors_path"])["post_code"] == key[2]
    assert params.read_cursors(result["cursors_path"])["pre_code"] == key[1]
    saved = budget.load_responses(tmp_path / steps.STATE_FILE)
    assert (saved.low, saved.high) == (0, 15)


def test_an_unreachable_target_takes_the_top_swing_code(tmp_path, bench, monkeypatch):
    monkeypatch.setattr(budget, "TARGET_EYE_MV", 400.0)
    result = steps.run("h", "n", tmp_path, 1.2)
    found = result["figures"]
    assert (found["target_met"], found["target_eye_mv"], found["swing_code"]) == (0, 400.0, 15)
    top = [key for key in result["heights"] if key[0] == 15]
    assert found["eye_height_mv"] == max(result["centre"](key)[0] for key in top)
    assert steps.pair_with_pre(result)[0] == 15


def test_a_swing_dac_slip_still_gives_a_pick(tmp_path, bench, monkeypatch):
    # every tap at the bottom code as at the top, so the main step spans nothing
    monkeypatch.setitem(MAIN_MV, 0, MAIN_MV[15])
    monkeypatch.setitem(SIZE, 0, 1.0)
    assert np.ptp(stand_in_gains()["main_step_v"]) == 0
    found = steps.run("h", "n", tmp_path, 1.2)["figures"]
    assert found["swing_shares_measured"] == 0
    assert 0 <= found["swing_code"] <= 15 and found["target_met"] in (0, 1)


def test_run_without_the_real_load_keeps_the_codes_and_eye(tmp_path, bench, monkeypatch):
    whole = steps.run("h", "n", tmp_path / "whole", 1.2)["figures"]

    def no_run(*args):
        raise AssertionError("the real-load run was started")

    monkeypatch.setattr(blocks, "real_load", no_run)
    short = steps.run("h", "n", tmp_path / "short", 1.2,
                      parts=("jitter", "noise", "supply", "datapath"))["figures"]
    assert not any(name.startswith("energy_") for name in short)
    assert "clock_load_error_ps" not in short
    for name in ("eye_height_mv", "eye_width_ui", "dcc_code", "swing_code", "pre_code",
                 "post_code", "pre2_post_code", "ber_log10"):
        assert short[name] == pytest.approx(whole[name])


def test_the_channel_reaches_every_far_end_step(tmp_path, bench, monkeypatch):
    asked = []
    monkeypatch.setattr(blocks, "edge_responses", lambda *a, **k: (
        asked.append(("edges", k["channel"])) or stand_in_edges()))
    monkeypatch.setattr(blocks, "dac_gains", lambda *a, **k: (
        asked.append(("gains", k["channel"])) or stand_in_gains()))

    def spread(*args, **keywords):
        asked.append(("spread", args[-1], args[-2]))
        return spread_stand_in()

    monkeypatch.setattr(steps, "measured_spread", spread)
    result = steps.run("h", "n", tmp_path, 1.2, channel="short.sp")
    assert asked == [("edges", "short.sp"), ("gains", "short.sp"),
                     ("spread", "short.sp", result["swing"])]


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


def test_bench_run_needs_an_integer_swing(tmp_path, bench, monkeypatch):
    real_run = steps.run
    monkeypatch.setattr(steps, "run", lambda *a, **k: {**real_run(*a, **k), "swing": None})
    with pytest.raises(SystemExit, match="integer swing"):
        steps.bench_run("lane", "h", "n", tmp_path, 1.2)


# ----------------------------------------------------------------------------
# Measured jitter, noise and supply sensitivity
# ----------------------------------------------------------------------------

def stand_in_spread(monkeypatch, rj, noise, dj=9.0):
    """Fake jitter and noise modules that record what they were asked."""
    asked = {}

    def clock_jitter(header, netlist, folder, vdd, setting, en_pre=0, duty=0.45):
        asked["jitter"] = (Path(folder).name, setting, en_pre, duty)
        return {"figures": {"rj_ps": rj, "rj_input_ps": rj}}

    def supply_slopes(header, netlist, folder, vdd, setting, en_pre=0, duty=0.45):
        asked["supply"] = (Path(folder).name, setting, en_pre, duty)
        return {**SUPPLY, "supply_dj_ps": dj}

    def far_end_noise(header, netlist, folder, vdd, pre, post, swing, channel):
        asked["noise"] = (Path(folder).name, pre, post, swing, channel)
        return {"noise_mv": noise, "tx_noise_mv": noise}

    monkeypatch.setitem(sys.modules, "model.jitter", types.SimpleNamespace(
        clock_jitter=clock_jitter, supply_slopes=supply_slopes))
    monkeypatch.setitem(sys.modules, "model.outnoise",
                        types.SimpleNamespace(far_end_noise=far_end_noise))
    monkeypatch.delattr("model.jitter", raising=False)
    monkeypatch.delattr("model.outnoise", raising=False)
    return asked


def test_spread_is_taken_at_the_setting_and_codes(tmp_path, monkeypatch):
    asked = stand_in_spread(monkeypatch, 0.7, 0.4)
    found = steps.measured_spread("h", "n", tmp_path, 1.2, 51, 2, 9, 0.45, steps.CpuLog(),
                                  swing=7, channel="short.sp")
    assert (found["rj_ps"], found["noise_mv"], found["ripple_ps"]) == (0.7, 0.4, 9.0)
    assert found["jitter"] == {"rj_ps": 0.7, "rj_input_ps": 0.7}
    assert found["noise"] == {"noise_mv": 0.4, "tx_noise_mv": 0.4}
    assert found["supply"]["clk_ps_per_mv"] == -0.3
    assert asked == {"jitter": ("jitter", 51, 1, 0.45), "noise": ("noise", 2, 9, 7, "short.sp"),
                     "supply": ("supply", 51, 1, 0.45)}
    stand_in_spread(monkeypatch, 0.7, 0.4)
    assert steps.measured_spread("h", "n", tmp_path, 1.2, 51, 0, 9, 0.55,
                                 steps.CpuLog())["rj_ps"] == 0.7


@pytest.mark.parametrize("rj, noise, dj", [(0.0, 0.4, 9.0), (0.7, None, 9.0),
                                           (float("nan"), 0.4, 9.0), (0.7, -0.4, 9.0),
                                           ("0.7", 0.4, 9.0), (0.7, 0.4, None),
                                           (0.7, 0.4, 0.0)])
def test_missing_or_bad_spread_fails(tmp_path, monkeypatch, rj, noise, dj):
    stand_in_spread(monkeypatch, rj, noise, dj)
    with pytest.raises(steps.StepsError, match="measured"):
        steps.measured_spread("h", "n", tmp_path, 1.2, 51, 0, 10, 0.45, steps.CpuLog())


def test_estimate_follows_the_measured_spread(tmp_path, bench, monkeypatch):
    quiet = steps.run("h", "n", tmp_path / "quiet", 1.2)["figures"]
    for change in ({"noise_mv": 4.0}, {"ripple_ps": 60.0}):
        monkeypatch.setattr(steps, "measured_spread",
                            lambda *a, change=change: {**spread_stand_in(), **change})
        noisy = steps.run("h", "n", tmp_path / "noisy", 1.2)["figures"]
        assert noisy["ber_log10"] > quiet["ber_log10"] + 1.0
        assert noisy["eye_height_mv"] == pytest.approx(quiet["eye_height_mv"])
    assert noisy["ber_ripple_ps"] == 60.0


def test_estimate_takes_the_receiver_noise_in_quadrature(tmp_path, bench, monkeypatch):
    found = steps.run("h", "n", tmp_path / "a", 1.2)
    responses, swing = found["responses"], found["swing"]
    pre, post = found["pre"], found["post"]
    _, expected = budget.bathtub(responses, found["high_ps"], post, [0.0], jitter_ps=0.7,
                                 noise_mv=float(np.hypot(0.4, steps.RX_NOISE_MV)), dj_ps=9.0,
                                 pre=pre, swing=swing)
    assert found["figures"]["ber_log10"] == pytest.approx(float(expected[0]))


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
            return value(*args) if callable(value) else value
        return stand_in

    monkeypatch.setattr(steps, "detector_parameters", lambda *a: dict(DETECTOR))
    monkeypatch.setattr(blocks, "edge_responses", lambda *a, **k: stand_in_edges())
    monkeypatch.setattr(blocks, "dac_gains", lambda *a, **k: stand_in_gains())
    monkeypatch.setattr(blocks, "real_load", step("real_load", lambda *a: {
        "ckp_high_ps": 400.1, "ckn_high_ps": 399.9, "high_ps": 400.1, "swing": a[-1],
        "currents": REAL["currents"]}))
    monkeypatch.setitem(sys.modules, "model.jitter", types.SimpleNamespace(
        clock_jitter=step("jitter", {"figures": {"rj_ps": 0.7}}),
        supply_slopes=step("supply", dict(SUPPLY))))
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
    assert model["swing"] == found["swing_code"]
    for name in ("ber_log10", "ber_rj_ps", "ber_noise_mv", "energy_pj_per_bit",
                 "sv_eye_height_mv", "model_cpu_real_load_s", "model_cpu_jitter_s",
                 "model_cpu_supply_s"):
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
    assert ran == ["real_load", "jitter", "noise", "supply", "datapath"]
    found = model["figures"]
    assert (found["ber_rj_ps"], found["ber_noise_mv"]) == (0.7, 0.4)
    for name in ("ber_log10", "ber_ripple_ps", "energy_pj_per_bit", "sv_eye_height_mv",
                 "model_cpu_jitter_s", "model_cpu_real_load_s", "model_cpu_supply_s"):
        assert name in found


# ---- a short run that does not join is run again whole ----

def test_a_short_run_off_the_tail_is_run_again_whole(tmp_path, bench, monkeypatch):
    calls = []

    def edges(*args, **kwargs):
        calls.append(kwargs.get("full", False))
        found = stand_in_edges()
        found["full"] = kwargs.get("full", False)
        return found

    built = steps.responses_from_runs

    def responses(found, gains):
        if not found["full"]:
            raise steps.JoinError("post1 ends 0.192 mV from the main step's scaled tail")
        # the stand-in runs are short either way, so they are joined as short ones
        return built({**found, "full": False}, gains)

    monkeypatch.setattr(blocks, "edge_responses", edges)
    monkeypatch.setattr(steps, "responses_from_runs", responses)
    result = steps.run("h", "n", tmp_path, 1.2)
    assert calls == [False, True]
    assert result["figures"]["responses_whole"] == 1


def test_whole_runs_that_still_fail_end_the_step(tmp_path, bench, monkeypatch):
    def responses(found, gains):
        raise steps.JoinError("post1 ends 0.3 mV from the main step's scaled tail")

    monkeypatch.setattr(steps, "responses_from_runs", responses)
    with pytest.raises(steps.JoinError):
        steps.run("h", "n", tmp_path, 1.2)


def test_short_runs_that_join_are_not_run_again(tmp_path, bench, monkeypatch):
    calls = []

    def edges(*args, **kwargs):
        calls.append(kwargs.get("full", False))
        return stand_in_edges()

    monkeypatch.setattr(blocks, "edge_responses", edges)
    assert steps.run("h", "n", tmp_path, 1.2)["figures"]["responses_whole"] == 0
    assert calls == [False]
