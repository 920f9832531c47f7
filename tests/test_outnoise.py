# ----------------------------------------------------------------------------
# test_outnoise.py    output noise and supply sensitivity arithmetic
# ----------------------------------------------------------------------------
import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import outnoise  # noqa: E402
from txmeas.errors import MeasureError  # noqa: E402

KELVIN = 300.15
needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice not installed")


def noise_run(folder, body, start, stop):
    deck = "\n".join([
        "noise arithmetic check",
        *body,
        ".temp 27",
        ".control",
        "set num_threads=1",
        "set filetype=ascii",
        f"noise v(out) Vin dec 20 {start:g} {stop:g} 1",
        "setplot noise1",
        "write check.raw all",
        ".endc",
        ".end",
    ]) + "\n"
    outnoise.run_ngspice(folder, "check", deck)
    return outnoise.read_noise_plot(folder / "check.raw")


# ---- integration ----

def test_integral_exact_for_power_laws():
    f = np.logspace(6, 9, 61)
    assert outnoise.integrate_psd(f, 1e-18 * np.ones_like(f)) == pytest.approx(1e-18 * (1e9 - 1e6))
    assert outnoise.integrate_psd(f, 1e-18 * (1e6 / f) ** 2) == pytest.approx(1e-18 * 1e6 * (1 - 1e-3))
    assert outnoise.integrate_psd(f, 1e-18 * (1e6 / f)) == pytest.approx(1e-18 * 1e6 * math.log(1e3))


def test_integral_of_one_pole():
    pole = 1e9
    f = np.logspace(3, 15, 241)
    psd = 1e-18 / (1 + (f / pole) ** 2)
    exact = 1e-18 * pole * (math.atan(f[-1] / pole) - math.atan(f[0] / pole))
    assert outnoise.integrate_psd(f, psd) == pytest.approx(exact, rel=1e-3)


def test_integral_refuses_bad_vectors():
    f = np.logspace(6, 9, 10)
    with pytest.raises(MeasureError):
        outnoise.integrate_psd(f[::-1], np.ones(10))
    with pytest.raises(MeasureError):
        outnoise.integrate_psd(f, -np.ones(10))
    with pytest.raises(MeasureError):
        outnoise.integrate_psd(f, np.ones(9))


@needs_ngspice
def test_resistor_into_capacitor_gives_kt_over_c(tmp_path):
    # 1 kohm and 1 pF, pole at 159 MHz, band four decades either side
    f, vectors = noise_run(tmp_path, ["Vin in 0 0 ac 1", "R1 in out 1k", "C1 out 0 1p"], 1e4, 1e13)
    total, groups = outnoise.noise_shares(f, vectors)
    expected = math.sqrt(outnoise.BOLTZMANN * KELVIN / 1e-12)
    assert total == pytest.approx(expected, rel=0.01)
    assert groups == {"bench": pytest.approx(total)}
    rms, last_decade = outnoise.band_figures(f, vectors["onoise_spectrum"])
    assert rms == pytest.approx(total)
    assert last_decade < 0.1


@needs_ngspice
def test_matched_fifty_ohms_share_the_density(tmp_path):
    body = ["Vin in 0 0 ac 1", "Rsrc in out 50", "Rrxp out 0 50", "Rquiet out 0 1meg noisy=0"]
    f, vectors = noise_run(tmp_path, body, 1e6, 1e9)
    load = 1 / (1 / 50 + 1 / 1e6)
    expected = math.sqrt(4 * outnoise.BOLTZMANN * KELVIN * 50 * load ** 2 / (50 + load) ** 2 * 2)
    expected_source = math.sqrt(4 * outnoise.BOLTZMANN * KELVIN * 50) * load / (50 + load)
    assert vectors["onoise_spectrum"] == pytest.approx(np.full(f.size, expected), rel=1e-3)
    total, groups = outnoise.noise_shares(f, vectors)
    assert set(groups) == {"bench", "far_end"}
    band = math.sqrt(f[-1] - f[0])
    assert groups["far_end"] == pytest.approx(expected_source * band, rel=1e-3)
    assert groups["bench"] == pytest.approx(expected_source * band, rel=1e-3)
    assert total == pytest.approx(expected * band, rel=1e-3)


def test_groups_by_instance_path():
    assert outnoise.group_of("r.xdrv.xrp.rr1") == "driver"
    assert outnoise.group_of("n.xdrv.xmmt.nsg13_lv_nmos") == "driver"
    assert outnoise.group_of("n.xprec.xm1t.nsg13_lv_nmos") == "predriver"
    assert outnoise.group_of("rrxn") == "far_end"
    assert outnoise.group_of("r.xchan.rpa1dc") == "channel"
    assert outnoise.group_of("rsrc") == "bench"


def test_device_totals_drop_their_sources():
    vectors = {"onoise_spectrum": np.array([5.0]), "onoise_r1": np.array([3.0]),
               "onoise_r1_thermal": np.array([3.0]), "onoise_r1_1overf": np.array([0.0]),
               "onoise_r2": np.array([4.0])}
    assert sorted(outnoise.device_totals(vectors)) == ["r1", "r2"]


def test_shares_that_miss_the_total_fail():
    f = np.logspace(6, 8, 5)
    vectors = {"frequency": f, "onoise_spectrum": np.full(5, 5.0), "onoise_r1": np.full(5, 3.0)}
    with pytest.raises(MeasureError):
        outnoise.noise_shares(f, vectors)


# ---- ngspice output ----

def test_missing_raw_fails(tmp_path):
    with pytest.raises(MeasureError):
        outnoise.read_noise_plot(tmp_path / "none.raw")


def raw_text(points=3, values=None):
    lines = ["Title: t", "Plotname: Noise Spectral Density Curves", "Flags: real",
             "No. Variables: 2", f"No. Points: {points}", "Variables:",
             "\t0\tfrequency\tfrequency grid=3", "\t1\tonoise_spectrum\tvoltage-density", "Values:"]
    for k in range(points):
        lines += [f" {k}\t{10 ** (6 + k):e}", f"\t{(values or [1e-9] * points)[k]}", ""]
    return "\n".join(lines) + "\n"


def test_raw_reads_and_refuses_garbled(tmp_path):
    path = tmp_path / "n.raw"
    path.write_text(raw_text())
    f, vectors = outnoise.read_noise_plot(path)
    assert f == pytest.approx([1e6, 1e7, 1e8])
    assert vectors["onoise_spectrum"] == pytest.approx([1e-9] * 3)

    path.write_text(raw_text()[:-30])
    with pytest.raises(MeasureError):
        outnoise.read_noise_plot(path)
    path.write_text(raw_text(values=["1e-9", "nan", "1e-9"]))
    with pytest.raises(MeasureError):
        outnoise.read_noise_plot(path)
    path.write_text(raw_text(values=["1e-9", "x", "1e-9"]))
    with pytest.raises(MeasureError):
        outnoise.read_noise_plot(path)
    path.write_text(raw_text().replace("Noise Spectral Density Curves", "Integrated Noise"))
    with pytest.raises(MeasureError):
        outnoise.read_noise_plot(path)


@needs_ngspice
def test_failed_ngspice_run_fails(tmp_path):
    deck = "bad\nXbad a b nosuchcell\nR1 a 0 1k\n.control\nop\n.endc\n.end\n"
    with pytest.raises(MeasureError):
        outnoise.run_ngspice(tmp_path, "bad", deck)


# ---- crossings and supply slopes ----

PERIOD = 0.8e-9
WINDOW = (2e-9, 7.5e-9)


def wave(delay_rise, delay_fall, stop=8e-9, step=1e-12):
    """Clock and a 1010 far end whose rising and falling crossings trail the
    clock's by the given delays."""
    t = np.arange(0, stop, step)
    clock = np.sin(2 * np.pi * t / PERIOD)
    rise, fall = delay_rise % PERIOD, (PERIOD / 2 + delay_fall) % PERIOD
    since_rise, since_fall = np.mod(t - rise, PERIOD), np.mod(t - fall, PERIOD)
    to_rise, to_fall = PERIOD - since_rise, PERIOD - since_fall
    high = since_rise < since_fall

    # linear ramps of 20 ps either side of each edge, flat between
    ramp = 20e-12
    far = np.where(high, np.minimum.reduce([np.ones_like(t), since_rise / ramp, to_fall / ramp]),
                   -np.minimum.reduce([np.ones_like(t), since_fall / ramp, to_rise / ramp]))
    return t, clock, far


def delays_of(delay_rise, delay_fall):
    t, clock, far = wave(delay_rise, delay_fall)
    ck = outnoise.crossings(t, clock, 1e-9, 7.5e-9)
    fe = outnoise.crossings(t, far, 2e-9, 7.5e-9)
    return outnoise.path_delays(ck, fe, PERIOD)


def test_crossings_interpolate_and_tell_the_sense():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    times, senses = outnoise.crossings(t, np.array([-1.0, 3.0, 1.0, -1.0]), 0, 3)
    assert times == pytest.approx([0.25, 2.5])
    assert list(senses) == [1, -1]


def test_path_delays_by_sense():
    found = delays_of(0.731e-9, 0.752e-9)
    assert found[1][1] == pytest.approx(np.full(found[1][1].size, 0.731e-9), abs=0.02e-12)
    assert found[-1][1] == pytest.approx(np.full(found[-1][1].size, 0.752e-9), abs=0.02e-12)
    assert np.all(np.diff(found[1][0]) == pytest.approx(PERIOD))


@pytest.mark.parametrize("shift", [3e-12, -3e-12])
def test_slope_has_the_sign_of_the_shift(shift):
    nominal = delays_of(0.731e-9, 0.752e-9)
    up = delays_of(0.731e-9 + shift, 0.752e-9 + shift / 2)
    down = delays_of(0.731e-9 - shift, 0.752e-9 - shift / 2)
    found, drift = outnoise.slopes({0: nominal, 1: up, -1: down}, 10.0, PERIOD, WINDOW)
    assert drift < 0.05
    assert found[1] == pytest.approx((shift * 1e11, shift * 1e11), abs=1e-3)
    assert found[-1] == pytest.approx((shift * 0.5e11, shift * 0.5e11), abs=1e-3)


def test_shift_wraps_across_the_period():
    times = 3e-9 + PERIOD * np.arange(6)
    nominal = (times, np.full(6, 0.799e-9))
    moved = (times + 3e-12, np.full(6, 0.002e-9))
    assert outnoise.delay_shift(nominal, moved, PERIOD, WINDOW)[0] == pytest.approx(3e-12)
    assert outnoise.delay_shift(moved, nominal, PERIOD, WINDOW)[0] == pytest.approx(-3e-12)


def test_shift_pairs_by_time_and_ignores_extra_crossings():
    times = 3e-9 + PERIOD * np.arange(6)
    nominal = (times, np.full(6, 0.7e-9))
    moved = (np.concatenate([[times[0] - PERIOD], times]), np.full(7, 0.702e-9))
    assert outnoise.delay_shift(nominal, moved, PERIOD, WINDOW)[0] == pytest.approx(2e-12)


def test_shift_that_still_moves_or_lacks_crossings_fails():
    times = 3e-9 + PERIOD * np.arange(6)
    nominal = (times, np.full(6, 0.7e-9))
    moved = (times, nominal[1] + np.array([1, 1, 1, 3, 3, 3]) * 1e-12)
    with pytest.raises(MeasureError):
        outnoise.delay_shift(nominal, moved, PERIOD, WINDOW)
    with pytest.raises(MeasureError):
        outnoise.delay_shift(nominal, (times[:3], nominal[1][:3]), PERIOD, WINDOW)
    with pytest.raises(MeasureError):
        outnoise.delay_shift((times[:3], nominal[1][:3]), nominal, PERIOD, WINDOW)


def test_dj_takes_the_worse_sense_and_both_supplies():
    clk = {1: (0.3, 0.3), -1: (-0.1, -0.1)}
    mux = {1: (-0.2, -0.2), -1: (0.05, 0.05)}
    assert outnoise.supply_dj(clk, mux, 10.0) == pytest.approx(2 * 10 * 0.5)
    assert outnoise.supply_dj(mux, clk, 10.0) == pytest.approx(2 * 10 * 0.5)


def test_wave_file_read_and_garbled(tmp_path):
    t, clock, far = wave(0.731e-9, 0.752e-9)
    path = tmp_path / "supply_wave.txt"
    half = clock / 2
    table = np.column_stack([t, 1 + half, t, 1 - half, t, 1 + far / 2, t, 1 - far / 2])
    np.savetxt(path, table)
    read_t, read_clock, read_far = outnoise.read_wave(path)
    assert read_clock == pytest.approx(clock, abs=1e-9)
    assert read_far == pytest.approx(far, abs=1e-9)

    path.write_text(path.read_text().replace("e", "x", 5))
    with pytest.raises(MeasureError):
        outnoise.read_wave(path)
    np.savetxt(path, table[:, :6])
    with pytest.raises(MeasureError):
        outnoise.read_wave(path)
    with pytest.raises(MeasureError):
        outnoise.read_wave(tmp_path / "none.txt")


# ---- starting state and linearity ----

def netlist_file(folder, text):
    path = folder / "cells.spice"
    path.write_text(text)
    return path


EXTRACTED = ".subckt mux ckp ckn vsrc\nX0 xmain_l2n xmain_l1p xmain_xl2_ss vss sg13_lv_nmos\n.ends\n"
SCHEMATIC = ".subckt mux_core fp fn sp sn qp qn cka ckb vsrc vdd vss\n.ends mux_core\n"


def ic_levels(lines):
    levels = {}
    for line in lines:
        assert line.startswith(".ic ")
        for part in line.split()[1:]:
            name, _, value = part.partition("=")
            levels[name[2:-1]] = float(value)
    return levels


@pytest.mark.parametrize("text, separator", [(EXTRACTED, "_"), (SCHEMATIC, ".")])
def test_latches_start_at_their_held_bits(tmp_path, text, separator):
    levels = ic_levels(outnoise.starting_state(netlist_file(tmp_path, text), 1.2, 0))
    main, post = f"xmux.xmain{separator}", f"xmux.xpost{separator}"
    # main core first-out high, second-out low, the post core the opposite
    for latch in (1, 2):
        assert levels[f"{main}l{latch}p"] == pytest.approx(1.2)
        assert levels[f"{main}l{latch}n"] == pytest.approx(0.6)
        assert levels[f"{post}l{latch}p"] == pytest.approx(0.6)
    for latch in (3, 4, 5):
        assert levels[f"{main}l{latch}n"] == pytest.approx(1.2)
        assert levels[f"{main}l{latch}p"] == pytest.approx(0.6)
        assert levels[f"{post}l{latch}p"] == pytest.approx(1.2)
    assert not any("xpre" in name or not name.startswith("xmux.") for name in levels)
    assert len(levels) == 2 * 2 * 5


def test_pre_core_starts_resolved_only_when_clocked(tmp_path):
    levels = ic_levels(outnoise.starting_state(netlist_file(tmp_path, EXTRACTED), 1.2, 3))
    assert levels["xmux.xpre_l1n"] == pytest.approx(1.2)
    assert levels["xmux.xpre_l5p"] == pytest.approx(1.2)
    assert levels["xmux.xpre_l2p"] == pytest.approx(0.6)
    assert len(levels) == 3 * 2 * 5


def test_starting_state_needs_a_known_mux_netlist(tmp_path):
    with pytest.raises(MeasureError):
        outnoise.starting_state(tmp_path / "none.spice", 1.2, 0)
    with pytest.raises(MeasureError):
        outnoise.starting_state(netlist_file(tmp_path, "* nokit cells\n.subckt other a b\n.ends\n"),
                                1.2, 0)
    with pytest.raises(MeasureError):
        outnoise.starting_state(netlist_file(tmp_path, EXTRACTED + SCHEMATIC), 1.2, 0)


def test_supply_deck_starts_resolved_and_runs_past_the_settling(tmp_path):
    netlist = netlist_file(tmp_path, EXTRACTED)
    deck = outnoise.supply_deck(tmp_path / "header.spice", netlist, 1.2, 33, 0, 10, 10.0, 0.0)
    assert ".ic v(xmux.xmain_l1p)=1.2 v(xmux.xmain_l1n)=0.6" in deck
    assert "Vclk   vdd_clk 0 PWL(0 1.2 2e-10 1.2 1.2e-09 1.21)" in deck
    assert "Vmux   vdd_mux 0 1.2\n" in deck
    down = outnoise.supply_deck(tmp_path / "header.spice", netlist, 1.2, 33, 0, 10, 0.0, -10.0)
    assert "Vmux   vdd_mux 0 PWL(0 1.2 2e-10 1.2 1.2e-09 1.19)" in down
    assert outnoise.STEP_RAMP[1] < outnoise.SETTLE / 10
    assert f"tran {outnoise.STEP_MAX} {outnoise.SETTLE + outnoise.MEASURE}" in deck
    assert outnoise.SETTLE >= 48e-9


def test_linearity_gate():
    outnoise.check_linearity(outnoise.mismatch_pct((0.30, 0.33)))
    outnoise.check_linearity(outnoise.mismatch_pct((-0.30, -0.33)))
    assert outnoise.mismatch_pct((0.30, 0.33)) == pytest.approx(outnoise.mismatch_pct((0.33, 0.30)))
    for bad in (outnoise.mismatch_pct((0.20, 0.30)), outnoise.mismatch_pct((0.30, -0.30)),
                math.inf, math.nan):
        with pytest.raises(MeasureError):
            outnoise.check_linearity(bad)


def test_run_in_another_state_fails_linearity():
    # the +step run moves rising and falling crossings apart, the -step run does not
    nominal = delays_of(0.731e-9, 0.752e-9)
    up = delays_of(0.731e-9 + 14e-12, 0.752e-9 - 21e-12)
    down = delays_of(0.731e-9 - 1e-12, 0.752e-9 - 1e-12)
    found, _ = outnoise.slopes({0: nominal, 1: up, -1: down}, 10.0, PERIOD, WINDOW)
    linearity = max(outnoise.mismatch_pct(pair) for pair in found.values())
    assert linearity == pytest.approx(220, abs=0.1)
    with pytest.raises(MeasureError):
        outnoise.check_linearity(linearity)


@pytest.mark.parametrize("swing, pins", [(0, "0 0 0 0"), (9, "vdd_bias 0 0 vdd_bias"),
                                          (15, "vdd_bias vdd_bias vdd_bias vdd_bias")])
def test_decks_set_the_swing_code_and_the_channel(tmp_path, swing, pins):
    channel = tmp_path / "short.sp"
    netlist = netlist_file(tmp_path, EXTRACTED)
    noise = outnoise.noise_deck("h", netlist, 1.2, 0, 10, channel=channel, swing=swing)
    supply = outnoise.supply_deck("h", netlist, 1.2, 33, 0, 10, 10.0, 0.0, channel=channel,
                                  swing=swing)
    for deck in (noise, supply):
        assert f"xbias iref en_pre {pins} ib_clk" in deck
        assert f".include {channel}\n" in deck and "channel.sp" not in deck
    with pytest.raises(Exception, match="swing code"):
        outnoise.noise_deck("h", netlist, 1.2, 0, 10, swing=16)


def test_far_end_noise_passes_its_codes_to_the_deck(tmp_path, monkeypatch):
    decks = []

    def run(run_dir, name, deck):
        decks.append(deck)
        raise MeasureError("stopped after the deck")

    monkeypatch.setattr(outnoise, "run_ngspice", run)
    with pytest.raises(MeasureError, match="stopped"):
        outnoise.far_end_noise("h", "n", tmp_path, 1.2, 2, 7, swing=5, channel="short.sp")
    assert "xbias iref en_pre vdd_bias 0 vdd_bias 0 ib_clk" in decks[0]
    assert ".include short.sp" in decks[0] and "Vpre1  pre1 0 1.2" in decks[0]
