# ----------------------------------------------------------------------------
# test_model_blocks.py    block simulation decks and their measurements
# ----------------------------------------------------------------------------
import os
import shutil
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import blocks  # noqa: E402
from model.blocks import BlockError  # noqa: E402

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice not found")


# ----------------------------------------------------------------------------
# DCC settings
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("setting, bits", [
    (0, [0, 0, 0, 0, 0, 0]),
    (1, [0, 0, 0, 0, 0, 1]),       # half step only
    (2, [1, 0, 0, 0, 0, 0]),       # dcc 1
    (32, [0, 0, 0, 0, 1, 0]),      # mid-scale, dcc 16
    (33, [0, 0, 0, 0, 1, 1]),
    (63, [1, 1, 1, 1, 1, 1]),
])
def test_setting_bits(setting, bits):
    assert blocks.setting_bits(setting) == bits


def level_at(points, time):
    times, levels = zip(*points)
    return float(np.interp(time, times, levels))


def test_stepped_controls_hold_each_setting_in_its_window():
    settings = [5, 32, 63, 0]
    points = blocks.stepped_controls(1.2, settings)
    for index, setting in enumerate(settings):
        _, measure_from = blocks.setting_window(index)
        for pin, bit in enumerate(blocks.setting_bits(setting)):
            for time in (measure_from, measure_from + blocks.MEASURE_CYCLES * blocks.PERIOD):
                assert level_at(points[pin], time) == pytest.approx(1.2 * bit)


def test_code_changes_away_from_the_measured_cycles():
    points = blocks.stepped_controls(1.2, range(64))
    windows = []
    for index in range(64):
        _, measure_from = blocks.setting_window(index)
        windows.append((measure_from, measure_from + blocks.MEASURE_CYCLES * blocks.PERIOD))
    changes = [time for pin in points for time, _ in pin[1:]]
    assert changes
    for time in changes:
        assert not any(start <= time <= stop for start, stop in windows)


# ----------------------------------------------------------------------------
# High times
# ----------------------------------------------------------------------------

def clock(high, period=800e-12, cycles=6, edge=40e-12, offset=100e-12):
    t, v = [0.0], [0.0]
    for k in range(cycles):
        start = offset + k * period
        t += [start, start + edge, start + high, start + high + edge]
        v += [0.0, 1.2, 1.2, 0.0]
    t.append(offset + cycles * period)
    v.append(0.0)
    return np.array(t), np.array(v)


@pytest.mark.parametrize("high", [300e-12, 500e-12])
def test_high_times_known_duty(high):
    t, v = clock(high)
    highs = blocks.high_times(t, v, 0.6, 0.0, t[-1], 5)
    assert highs == pytest.approx(np.full(5, high), abs=1e-15)


def test_high_times_not_low_times():
    t, v = clock(300e-12)
    assert blocks.high_times(t, 1.2 - v, 0.6, 0.0, t[-1], 5) == pytest.approx(
        np.full(5, 500e-12), abs=1e-15)


def test_high_times_missing_cycles_fail():
    t, v = clock(300e-12, cycles=2)
    with pytest.raises(BlockError):
        blocks.high_times(t, v, 0.6, 0.0, t[-1], 3)


def pulse_train(high_from, high, period=800e-12, cycles=6, edge=40e-12, low=0.0, top=1.2):
    """A clock that is high for high seconds from high_from in every period."""
    t, v = [0.0], [low]
    for k in range(cycles):
        start = high_from + k * period
        t += [start - edge / 2, start + edge / 2, start + high - edge / 2, start + high + edge / 2]
        v += [low, top, top, low]
    t.append(cycles * period + high_from)
    v.append(low)
    return np.array(t), np.array(v)


def clock_pair(period=800e-12):
    """ckp high for 380 ps from 400 ps, ckn low for 390 ps from 395 ps, on one time grid."""
    t = np.linspace(0.0, 4.8e-9, 48001)
    tp, vp = pulse_train(400e-12, 380e-12, period)
    tn, vn = pulse_train(395e-12, 390e-12, period)
    return t, np.interp(t, tp, vp), 1.2 - np.interp(t, tn, vn)


def test_setting_pulses_known():
    t, ckp, ckn = clock_pair()
    high_p, high_n = blocks.setting_pulses(t, ckp, ckn, 0.6, 800e-12, 1800e-12)
    assert high_p == pytest.approx(380e-12, abs=1e-15)
    assert high_n == pytest.approx(410e-12, abs=1e-15)


def test_setting_pulses_swapped_pins_differ():
    t, ckp, ckn = clock_pair()
    high_p, high_n = blocks.setting_pulses(t, ckn, ckp, 0.6, 800e-12, 2100e-12)
    assert high_p == pytest.approx(410e-12, abs=1e-15)
    assert high_n == pytest.approx(380e-12, abs=1e-15)


def test_setting_pulses_past_the_next_change_fail():
    t, ckp, ckn = clock_pair()
    with pytest.raises(BlockError):
        blocks.setting_pulses(t, ckp, ckn, 0.6, 800e-12, 1500e-12)


def test_measured_cycle_ends_before_the_next_code_change():
    for index in range(blocks.SETTINGS):
        _, measure_from = blocks.setting_window(index)
        assert blocks.code_change(index) < measure_from
        assert blocks.code_change(index + 1) > measure_from + blocks.MEASURE_CYCLES * blocks.PERIOD


def test_mean_current():
    t = np.linspace(0, 1e-9, 11)
    assert blocks.mean_current(t, np.full(11, -3e-3)) == pytest.approx(3e-3)
    with pytest.raises(BlockError):
        blocks.mean_current(t[:1], np.array([1.0]))


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def test_decks_name_every_block_and_one_thread(tmp_path):
    header, netlist = tmp_path / "h.spice", tmp_path / "n.spice"
    netlist.write_text(".subckt dutydet ckp ckn det_clk det_swap det_out vdd vss\n.ends\n")
    decks = [blocks.clkbuf_table_deck(header, netlist, 1.2, 0.45),
             blocks.real_load_deck(header, netlist, 1.2, 0.45, 32),
             blocks.response_deck(header, netlist, 1.2),
             blocks.gain_deck(header, netlist, 1.2)]
    for text in decks:
        assert "set num_threads=1" in text
        assert f".include {header}" in text and f".include {netlist}" in text
        assert not text.startswith(".")
    assert "clkbuf" in decks[0] and "dutydet" in decks[0]
    assert "serialiser" in decks[1] and " mux" in decks[1]
    for text in decks[2:]:
        assert "channel" in text and "predriver" in text


def joined(text):
    return text.replace("\n+", " ")


def test_decks_use_the_three_tap_ports(tmp_path):
    header, netlist = tmp_path / "h.spice", tmp_path / "n.spice"
    netlist.write_text("* none\n")
    real = joined(blocks.real_load_deck(header, netlist, 1.2, 0.45, 32))
    serialiser = [line for line in real.splitlines() if line.startswith("Xser")][0].split()
    assert len(serialiser) == 28
    assert serialiser[-7:] == ["cf", "cfb", "cs", "csb", "vdd_ser", "0", "serialiser"]
    mux = [line for line in real.splitlines() if line.startswith("Xmux")][0].split()
    assert len(mux) == 27
    assert mux[4] == "en_pre" and mux[-4:] == ["vdd_mux", "vdd_muxc", "0", "mux"]
    for text in (blocks.response_deck(header, netlist, 1.2), blocks.gain_deck(header, netlist, 1.2)):
        text = joined(text)
        driver = [line for line in text.splitlines() if line.startswith("Xdrv")][0].split()
        assert len(driver) == 24 and driver[-1] == "driver"
        assert driver[5:13] == ["dpre_p", "dpre_n", "ib_drv_m", "ib_drv_p", "ib_drv_c",
                                "en_drv", "en_pre", "post0"]
        assert "Xprec in_cp in_cn ib_pre_c en_pre dpre_p dpre_n vdd_pre 0 predriver" in text
        assert "Xbias iref en_pre swing0 swing1 swing2 swing3 ib_clk" in text
        for k in range(4):
            assert f"Rswing{k} swing{k}_src swing{k} 200" in text


def test_response_runs_step_each_input_once():
    stepped = [run[1] for run in blocks.RESPONSE_RUNS]
    assert stepped == ["main", "post", "post", "pre", "pre"]
    # the pre tap is measured with en_pre high, main and post with it low
    assert [run[4] for run in blocks.RESPONSE_RUNS] == [0, 0, 0, 1, 1]
    assert blocks.code_params(9, 5, 1, 6) == {"post_b0": 1, "post_b1": 0, "post_b2": 0,
                                              "post_b3": 1, "pre_b0": 1, "pre_b1": 0,
                                              "pre_b2": 1, "en_pre_on": 1, "swing_b0": 0,
                                              "swing_b1": 1, "swing_b2": 1, "swing_b3": 0}


def test_response_plan_follows_only_the_main_step_long():
    plan = blocks.response_plan()
    assert len(plan) == 2 * (len(blocks.RESPONSE_RUNS) + len(blocks.SHAPE_RUNS))
    long_stop = blocks.RESPONSE_START + blocks.RESPONSE_SPAN
    short_stop = blocks.RESPONSE_START + blocks.SHAPE_SPAN
    for swing in (0, 15):
        runs = {run[0]: run for run in plan if run[5] == swing}
        assert runs["main"][6] == long_stop
        assert all(runs[name][6] == short_stop for name in runs if name != "main")
    full = blocks.response_plan((4, 8), full=True)
    assert {run[5] for run in full} == {4, 8}
    assert all(run[6] == long_stop for run in full if run[0] in ("main", "post0", "pre1"))
    assert all(run[6] == short_stop for run in full if run[0] in ("post8", "pre7"))


def test_response_deck_sets_each_run_at_its_swing_code(tmp_path):
    text = blocks.response_deck(tmp_path / "h", tmp_path / "n", 1.2, swings=(0, 13))
    blocks_of_runs = text.split("reset\n")
    assert len(blocks_of_runs) == 1 + 2 * (len(blocks.RESPONSE_RUNS) + len(blocks.SHAPE_RUNS))
    first_at_13 = [run for run in blocks_of_runs[1:] if "response_main_s13.txt" in run][0]
    # the alterparam lines of a run sit at the end of the block before it
    before = blocks_of_runs[blocks_of_runs.index(first_at_13) - 1]
    assert "alterparam swing_b0=1" in before and "alterparam swing_b1=0" in before
    assert "alterparam swing_b2=1" in before and "alterparam swing_b3=1" in before


@pytest.mark.parametrize("swing", [-1, 16, 2.0, True])
def test_swing_code_out_of_range_fails(swing):
    with pytest.raises(BlockError):
        blocks.code_params(0, 0, 0, swing)
    with pytest.raises(BlockError):
        blocks.bias_lines(1.2, ("bias",), swing=swing)


@pytest.mark.parametrize("swing, pins", [(0, "0 0 0 0"), (11, "vdd_bias vdd_bias 0 vdd_bias"),
                                          (15, "vdd_bias vdd_bias vdd_bias vdd_bias")])
def test_bias_lines_tie_the_swing_pins(swing, pins):
    line = [line for line in blocks.bias_lines(1.2, ("bias",), swing=swing)
            if line.startswith("Xbias")][0]
    assert f"Xbias iref 0 {pins} ib_clk" in line


def test_decks_include_the_channel_given(tmp_path):
    channel = tmp_path / "short.sp"
    channel.write_text(".subckt channel inp inn outp outn\n.ends\n")
    for text in (blocks.response_deck("h", "n", 1.2, channel=channel),
                 blocks.gain_deck("h", "n", 1.2, channel=channel)):
        assert f".include {channel}" in text
        assert f".include {blocks.CHANNEL}" not in text
    with pytest.raises(BlockError, match="no channel"):
        blocks.response_deck("h", "n", 1.2, channel=tmp_path / "none.sp")


# ---- DAC steps from the DC sweep ----

GAIN = {"post": [0.0, 1.0, 1.98, 2.94, 3.89, 4.83, 5.77, 6.69, 7.6, 8.51, 9.41, 10.3, 11.17,
                 12.03, 12.88, 13.72],
        "pre": [0.0, 1.0, 1.97, 2.92, 3.86, 4.78, 5.69, 6.58]}


def sweep_rows(tap, swap=False):
    """Rows as wrdata writes them: code, farp, farn, i_bias, i_pre, i_drv, i_rx."""
    rows = []
    for state in (1, 0) if swap else (0, 1):
        for code, gain in enumerate(GAIN[tap]):
            # 0.1 mV of feed-through, 13 mV an LSB, downwards when the input is high
            differential = (0.0001 - 0.013 * gain) * (1 if state else -1) / 2
            drv = -(4e-3 + 0.13e-3 * code) - 1e-6 * state
            rows.append([code, 1.1 + differential / 2, 1.1 - differential / 2,
                         -1.2e-3, -3.4e-3, drv, -3.9e-3])
    return rows


def swing_rows(swap=False, bend=0.0):
    """The main tap's sweep over the swept swing codes, its state the inner sweep: 130 mV
    at code 0 and 10 mV a code, less bend times code * (15 - code) volts."""
    rows = []
    for code in blocks.SHARE_CODES:
        for state in (1, 0) if swap else (0, 1):
            step = 0.130 + 0.010 * code - bend * code * (15 - code)
            differential = step * (1 if state else -1) / 2
            rows.append([state if not swap else 1 - state, 1.1 + differential / 2,
                         1.1 - differential / 2, -1.2e-3, -3.4e-3, -4e-3, -3.9e-3])
    return rows


def stand_in_sweep(monkeypatch, change=None, main=swing_rows):
    def run(run_dir, name, text):
        for swing in (0, 15):
            for tap in ("post", "pre"):
                rows = sweep_rows(tap)
                if change:
                    rows = change(tap, rows)
                np.savetxt(run_dir / f"dac_gain_{tap}_s{swing}.txt", rows)
        np.savetxt(run_dir / "dac_gain_main_sall.txt", main())
        return run_dir / "dac_gain.log"

    monkeypatch.setattr(blocks, "run_deck", run)


def test_dac_gains_from_the_sweep(tmp_path, monkeypatch):
    stand_in_sweep(monkeypatch)
    found = blocks.dac_gains("h", "n", tmp_path, 1.2)
    for swing in (0, 15):
        for tap in ("post", "pre"):
            end = found["ends"][swing][tap]
            assert end["gain"] == pytest.approx(GAIN[tap], abs=1e-9)
            assert end["step_v"][1] - end["step_v"][0] == pytest.approx(-0.013)
            assert end["currents"][3]["drv"] == pytest.approx(4.39e-3 + 0.5e-6)
            assert end["currents"][0]["rx"] == pytest.approx(3.9e-3)
    assert found["main_step_v"] == pytest.approx(0.130 + 0.010 * np.arange(16))


def test_main_step_between_swept_swing_codes_lies_on_lines(tmp_path, monkeypatch):
    stand_in_sweep(monkeypatch, main=lambda: swing_rows(bend=0.0002))
    found = blocks.dac_gains("h", "n", tmp_path, 1.2)["main_step_v"]
    assert len(found) == 16
    swept = {code: 0.130 + 0.010 * code - 0.0002 * code * (15 - code)
             for code in blocks.SHARE_CODES}
    for code, value in swept.items():
        assert found[code] == pytest.approx(value)
    assert found[2] == pytest.approx(swept[0] + 0.4 * (swept[5] - swept[0]))
    assert found[12] == pytest.approx(swept[10] + 0.4 * (swept[15] - swept[10]))


def test_dac_gains_with_the_states_swapped_change_sign(tmp_path, monkeypatch):
    stand_in_sweep(monkeypatch, lambda tap, rows: sweep_rows(tap, swap=True))
    found = blocks.dac_gains("h", "n", tmp_path, 1.2)["ends"][15]
    assert found["post"]["step_v"][1] - found["post"]["step_v"][0] == pytest.approx(0.013)
    assert found["post"]["gain"] == pytest.approx(GAIN["post"], abs=1e-9)


def test_main_sweep_of_the_wrong_sign_fails(tmp_path, monkeypatch):
    stand_in_sweep(monkeypatch, main=lambda: swing_rows(swap=True))
    with pytest.raises(BlockError, match="main tap"):
        blocks.dac_gains("h", "n", tmp_path, 1.2)


def test_gain_deck_sweeps_every_fifth_swing_code_once(tmp_path):
    text = blocks.gain_deck("h", "n", 1.2, swings=(0, 15))
    assert tuple(blocks.SHARE_CODES) == (0, 5, 10, 15)
    assert text.count("dc Vstate_main 0 1 1 Vcode_swing 0 15 5") == 1
    assert "alter Vcode_swing dc=0" in text and "alter Vcode_swing dc=15" in text
    assert text.index("alter Vcode_swing dc=15") < text.index("dac_gain_post_s15.txt")
    assert text.index("dac_gain_post_s0.txt") < text.index("alter Vcode_swing dc=15")


@pytest.mark.parametrize("change", [
    lambda tap, rows: rows[:-1],                                        # a point short
    lambda tap, rows: [row[:-1] for row in rows],                       # a column short
    lambda tap, rows: rows[1:] + rows[:1],                              # codes out of order
    lambda tap, rows: [[float("nan")] + row[1:] for row in rows],       # not a number
    lambda tap, rows: [[row[0], 1.1, 1.1] + row[3:] for row in rows],   # no step at all
])
def test_garbled_sweep_fails(tmp_path, monkeypatch, change):
    stand_in_sweep(monkeypatch, change)
    with pytest.raises(BlockError):
        blocks.dac_gains("h", "n", tmp_path, 1.2)


def test_mux_source_levels():
    lines = blocks.mux_source("m", "in_mp", "in_mn", 1.2, "step_main")
    fields = [line.replace("(", " ").replace(")", " ").split() for line in lines[:2]]
    assert fields[0][:4] == ["Vmp", "in_mp_src", "0", "PWL"]
    assert float(fields[0][5]) == pytest.approx(1.2 - 0.65)
    assert float(fields[0][-1]) == pytest.approx(1.2)
    assert float(fields[1][5]) == pytest.approx(1.2)
    assert float(fields[1][-1]) == pytest.approx(1.2 - 0.65)
    assert "rppd" in lines[2] and "rppd" in lines[3]


def test_missing_wave_file_fails(tmp_path):
    with pytest.raises(BlockError):
        blocks.read_wave(tmp_path / "none.txt", ["a"])
    (tmp_path / "bad.txt").write_text("0 1\n1e-12 x\n")
    with pytest.raises(BlockError):
        blocks.read_wave(tmp_path / "bad.txt", ["a"])


@needs_ngspice
def test_garbled_deck_fails(tmp_path):
    text = "garbled deck\nR1 a 0 1k\nQ1 a b\n.control\nset num_threads=1\nop\n.endc\n.end\n"
    with pytest.raises(BlockError):
        blocks.run_deck(tmp_path, "garbled", text)


@needs_ngspice
def test_clean_deck_runs(tmp_path):
    text = ("clean deck\nV1 a 0 1\nR1 a 0 1k\n.control\nset num_threads=1\nop\n"
            "print v(a)\n.endc\n.end\n")
    log = blocks.run_deck(tmp_path, "clean", text)
    assert "v(a) = 1" in log.read_text()


# ---- differential high time ----

def test_differential_high_takes_the_detectors_view():
    assert blocks.differential_high(410.0, 400.0) == pytest.approx(405.0)
    assert blocks.differential_high(400.0, 410.0) == pytest.approx(395.0)


def test_differential_high_drops_common_duty_error():
    # both phases 10 ps too long: the detector and the driver see no error
    assert blocks.differential_high(410.0, 410.0) == pytest.approx(400.0)
    assert blocks.differential_high(380.0, 420.0) == pytest.approx(380.0)
