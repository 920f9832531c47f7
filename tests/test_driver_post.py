# ----------------------------------------------------------------------------
# test_driver_post.py    driver bench measurements on known waveforms
# ----------------------------------------------------------------------------

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("driver_post", ROOT / "benches" / "driver_post.py")
driver_post = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(driver_post)

from txmeas import MeasureError  # noqa: E402

UI = 400e-12
STOP = 9.2e-9
RAMP = 80e-12
EDGE = 4.4e-9


def levels(t, delay):
    """The bench pattern as +-1, first rising at one UI, edges delay after each bit boundary."""
    first = int(np.floor((t.min() - delay) / UI)) - 2
    last = int(np.ceil((t.max() - delay) / UI)) + 2
    knots, values = [], []
    for n in range(first, last):
        level = 1.0 if 1 <= n % 10 <= 5 else -1.0
        start = n * UI + delay
        knots += [start + RAMP / 2, start + UI - RAMP / 2]
        values += [level, level]
    return np.interp(t, knots, values)


def two_tap(main, post, delay=150e-12, step=5e-12):
    """Main tap less the post tap one UI later, as the driver sums them."""
    return three_tap(main, post, 0.0, delay, step)


def three_tap(main, post, pre, delay=150e-12, step=5e-12):
    """Main tap less the post tap one UI later and the pre tap one UI earlier."""
    t = np.arange(0.0, STOP + step / 2, step)
    v = main * levels(t, delay) - post * levels(t, delay + UI) - pre * levels(t, delay - UI)
    return t, v


def write_wave(path, t, vdiff, common=1.0):
    table = np.column_stack([t, vdiff, t, common + vdiff / 2, t, common - vdiff / 2])
    np.savetxt(path, table, fmt="%.10e")


def write_points(folder, outp=1.2, outn=0.78, on=(1.7, 1.75, 0.2), off=(1e-5, 3e-5, 1e-7),
                 base=5.38):
    """Points file as the deck prints it: the DAC's on and off currents ride on the base supply."""
    lines = [f"pre_post_outp_v = {outp}", f"pre_post_outn_v = {outn}"]
    for state, (predriver, dac, mirror) in (("on", on), ("off", off)):
        lines += [f"{state}_predriver_ma = {predriver:.6g}", f"{state}_mirror_ma = {mirror:.6g}"]
    for state, dac in (("on", on[1]), ("off", off[1])):
        lines.append(f"{state}_supply_ma = {base + dac:.12e}")
    lines.append(f"base_supply_ma = {base:.12e}")
    (folder / driver_post.POINT_FILE).write_text("\n".join(lines) + "\n")


def write_supply(folder, vdd=1.2, added_ma_per_code=0.5):
    # The pre-driver and the mirrors switch on with code 1, the DAC adds per code
    lines = [f"vdd_v = {vdd}"]
    for code in range(8):
        predriver = 1.7 if code else 0.0
        bias = 1.35 if code else 1.15
        driver = 10.0 + added_ma_per_code * code
        lines += [f"pre{code}_predriver_ma = {predriver}", f"pre{code}_driver_ma = {driver}",
                  f"pre{code}_bias_ma = {bias}"]
    (folder / driver_post.SUPPLY_FILE).write_text("\n".join(lines) + "\n")


def swing_currents(first=2.85e-3, step=220e-6):
    """Main-tap current at every swing code, one step short at code 3 and one long at code 13."""
    current = first + step * np.arange(16)
    current[3:] -= 5e-6
    current[13:] += 16e-6
    return current


def write_sweep(folder, current=None, share=0.003, vdd=1.2, load=25.0, codes=None):
    """Swing sweep file as wrdata writes it, each vector beside its own copy of the code."""
    current = swing_currents() if current is None else np.asarray(current)
    codes = np.arange(current.size) if codes is None else np.asarray(codes, dtype=float)
    columns = [-current * 0.4, -current * 0.6, np.full(current.size, vdd),
               vdd - share * current * load, vdd - (1 - share) * current * load]
    table = np.column_stack([part for column in columns for part in (codes, column)])
    np.savetxt(folder / driver_post.SWING_FILE, table, fmt="%.12e")


def write_codes(folder, main=0.2, delay=150e-12, swing_post=(15.3, 14.6)):
    for code in range(16):
        t, v = two_tap(main, main * code / 32, delay)
        write_wave(folder / f"wave_code{code:02d}.txt", t, v)
    for code in range(1, 8):
        t, v = three_tap(main, 0.0, main * code / 32, delay)
        write_wave(folder / f"wave_pre{code}.txt", t, v)
    for swing, post in zip((0, 15), swing_post):
        t, v = two_tap(main, main * post / 32, delay)
        write_wave(folder / f"wave_swing{swing:02d}.txt", t, v)
    write_points(folder)
    write_supply(folder)
    write_sweep(folder)


def preshoot(code):
    return 20 * math.log10((1 + code / 32) / (1 - code / 32))


def deemphasis(post):
    return preshoot(post)


# ----------------------------------------------------------------------------
# Output delay
# ----------------------------------------------------------------------------

def test_delay_known_answer():
    t, v = two_tap(0.2, 0.0, delay=137e-12)
    assert driver_post.output_delay(t, v, EDGE) == pytest.approx(137e-12, abs=2e-12)


def test_delay_with_post_tap():
    # The held post level moves the zero crossing up the ramp by post/main
    # of its half width, 18 ps earlier here.
    t, v = two_tap(0.2, 0.09, delay=211e-12)
    expected = 211e-12 - 0.09 / 0.2 * RAMP / 2
    assert driver_post.output_delay(t, v, EDGE) == pytest.approx(expected, abs=2e-12)


def test_delay_needs_two_crossings():
    t = np.linspace(0.0, STOP, 1000)
    with pytest.raises(MeasureError):
        driver_post.output_delay(t, np.full_like(t, 0.2), 4e-9)


def test_delay_rejects_scattered_crossings():
    t = np.linspace(0.0, STOP, 2561)
    v = np.sin(2 * np.pi * t / 1.3e-9)
    with pytest.raises(MeasureError):
        driver_post.output_delay(t, v, EDGE)


# ----------------------------------------------------------------------------
# Steady amplitude
# ----------------------------------------------------------------------------

def test_steady_amplitude_known_answer():
    # Transition bits reach 0.25 V, steady bits 0.15 V
    t, v = two_tap(0.2, 0.05, delay=150e-12)
    pattern = driver_post.PATTERN * 2
    amplitude = driver_post.steady_amplitude(t, v, driver_post.LEAD + 150e-12 + UI / 2, UI, pattern)
    assert amplitude == pytest.approx(0.15, abs=1e-6)


def test_steady_amplitude_needs_a_run():
    t, v = two_tap(0.2, 0.0)
    with pytest.raises(MeasureError):
        driver_post.steady_amplitude(t, v, 4.35e-9, UI, [0, 1, 0, 1, 1, 0])


# ----------------------------------------------------------------------------
# Least level
# ----------------------------------------------------------------------------

def test_least_level_either_output():
    t = np.linspace(0.0, 10e-9, 11)
    high = np.full(11, 0.86)
    low = np.full(11, 0.83)
    assert driver_post.least_level(t, low, high, 4e-9) == pytest.approx(0.83)
    assert driver_post.least_level(t, high, low, 4e-9) == pytest.approx(0.83)


def test_least_level_skips_start_up():
    t = np.linspace(0.0, 10e-9, 11)
    outp = np.full(11, 0.9)
    outp[1] = 0.5
    assert driver_post.least_level(t, outp, np.full(11, 1.0), 4e-9) == pytest.approx(0.9)


# ----------------------------------------------------------------------------
# Pre-shoot
# ----------------------------------------------------------------------------

def start(delay=150e-12):
    return driver_post.LEAD + delay + UI / 2


def test_preshoot_known_answer():
    t, v = three_tap(0.2, 0.0, 0.2 * 5 / 32)
    pattern = driver_post.PATTERN * 2
    assert driver_post.preshoot_from_wave(t, v, start(), UI, pattern) == pytest.approx(
        preshoot(5), abs=0.005)


def test_preshoot_reads_the_bit_before_the_edge():
    # A post tap of the same size raises the bit after the edge, not the bit
    # before it, so it shows no pre-shoot.
    t, v = three_tap(0.2, 0.2 * 5 / 32, 0.0)
    pattern = driver_post.PATTERN * 2
    assert driver_post.preshoot_from_wave(t, v, start(), UI, pattern) == pytest.approx(0.0, abs=0.005)


def test_preshoot_sign():
    # A pre tap that adds the next bit lowers the level before each edge
    t, v = three_tap(0.2, 0.0, -0.2 * 5 / 32)
    pattern = driver_post.PATTERN * 2
    assert driver_post.preshoot_from_wave(t, v, start(), UI, pattern) == pytest.approx(
        -preshoot(5), abs=0.005)


def test_preshoot_needs_a_run_of_three():
    t, v = three_tap(0.2, 0.0, 0.0)
    with pytest.raises(MeasureError):
        driver_post.preshoot_from_wave(t, v, start(), UI, [0, 0, 1, 1, 0, 0, 1, 1])


def test_preshoot_needs_samples_over_the_pattern():
    t, v = three_tap(0.2, 0.0, 0.02)
    with pytest.raises(MeasureError):
        driver_post.preshoot_from_wave(t, v, start() + 2e-9, UI, driver_post.PATTERN * 2)


def test_code_steps_picks_in_both_orders():
    rising = [0.0, 0.9, 1.2, 1.5, 1.8, 2.1, 2.4, 2.5]
    assert driver_post.code_steps(rising, 8) == pytest.approx((2.5, 0.0, 0.9, 0.1))
    falling = [0.0, 0.1, 0.4, 0.7, 1.0, 1.3, 1.6, 2.5]
    assert driver_post.code_steps(falling, 8) == pytest.approx((2.5, 0.0, 0.9, 0.1))


def test_code_steps_negative_where_not_monotonic():
    db = [0.0, 0.5, 1.0, 1.5, 1.2, 1.7, 2.2, 2.7]
    assert driver_post.code_steps(db, 8)[3] == pytest.approx(-0.3)


def test_code_steps_needs_every_code():
    with pytest.raises(MeasureError):
        driver_post.code_steps([0.0, 0.5, 1.0], 8)


# ----------------------------------------------------------------------------
# Operating points and supply currents
# ----------------------------------------------------------------------------

def test_read_values(tmp_path):
    path = tmp_path / "values.txt"
    path.write_text("a_v = 1.5\n\nb_ma = -2.5E-05\n")
    assert driver_post.read_values(path, ["b_ma", "a_v"]) == {"b_ma": -2.5e-5, "a_v": 1.5}


def test_read_values_keeps_twelve_digits(tmp_path):
    # ngspice's print with numdgt = 12, which the supply differences need
    path = tmp_path / "values.txt"
    path.write_text("on_supply_ma = 5.382754184321e+00\nbase_supply_ma = 5.382730123457e+00\n")
    values = driver_post.read_values(path, ["on_supply_ma", "base_supply_ma"])
    assert values["on_supply_ma"] - values["base_supply_ma"] == pytest.approx(2.4060864e-5, rel=1e-6)


@pytest.mark.parametrize("text", [
    "a_v = 1.5\n",
    "a_v = 1.5\nb_ma = $&b_ma\n",
    "a_v = 1.5\nb_ma = nan\n",
    "a_v = 1.5\nb_ma 2\n",
    "a_v = 1.5\nb_ma = 2\nb_ma = 3\n",
])
def test_read_values_rejects(tmp_path, text):
    path = tmp_path / "values.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        driver_post.read_values(path, ["a_v", "b_ma"])


def test_read_values_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        driver_post.read_values(tmp_path / "none.txt", ["a_v"])


def off_points(on_supply=7.13, off_supply=5.380035, base=5.38, predriver=(2.0, 0.01),
               mirror=(0.2, 0.0)):
    return {"on_predriver_ma": predriver[0], "off_predriver_ma": predriver[1],
            "on_mirror_ma": mirror[0], "off_mirror_ma": mirror[1],
            "on_supply_ma": on_supply, "off_supply_ma": off_supply, "base_supply_ma": base}


def test_dac_currents_known_answer():
    dac = driver_post.dac_currents(off_points())
    assert dac["on"] == pytest.approx(1.75, rel=1e-9)
    assert dac["off"] == pytest.approx(3.5e-5, rel=1e-6)


def test_dac_currents_keep_the_sign():
    # A leak below the base state's reads negative, and off_percent takes its size
    assert driver_post.dac_currents(off_points(off_supply=5.3799965))["off"] == pytest.approx(
        -3.5e-6, rel=1e-6)


def test_off_percent_known_answer():
    assert driver_post.off_percent(off_points()) == pytest.approx(
        {"predriver": 0.5, "dac": 0.002, "mirror": 0.0})


def test_off_percent_negative_leak_counts():
    assert driver_post.off_percent(off_points(off_supply=5.3799965))["dac"] == pytest.approx(
        0.0002, rel=1e-6)


def test_off_percent_needs_an_on_current():
    with pytest.raises(MeasureError):
        driver_post.off_percent(off_points(predriver=(0.0, 0.0)))


def test_off_percent_needs_the_dac_on():
    # Supplies of the on state no higher than the base state's: the DAC never ran
    with pytest.raises(MeasureError):
        driver_post.off_percent(off_points(on_supply=5.38))
    with pytest.raises(MeasureError):
        driver_post.off_percent(off_points(on_supply=5.2))


def test_off_percent_needs_a_base_supply():
    with pytest.raises(MeasureError):
        driver_post.off_percent(off_points(base=0.0))


def test_pre_energy_known_answer():
    # 1 mA more at 1.2 V and 2.5 Gb/s is 0.48 pJ a bit
    supply = {}
    for code in range(8):
        supply.update({f"pre{code}_predriver_ma": 0.0, f"pre{code}_bias_ma": 1.0,
                       f"pre{code}_driver_ma": 10.0 + code})
    energy = driver_post.pre_energy(supply, 1.2)
    assert energy == pytest.approx([0.48 * code for code in range(1, 8)])


# ----------------------------------------------------------------------------
# Swing code
# ----------------------------------------------------------------------------

def test_read_sweep_known_answer(tmp_path):
    write_sweep(tmp_path)
    data = driver_post.read_sweep(tmp_path / driver_post.SWING_FILE, driver_post.SWING_NAMES)
    assert sorted(data) == sorted(driver_post.SWING_NAMES)
    assert -(data["i_drv"] + data["i_far"]) == pytest.approx(swing_currents(), rel=1e-9)


@pytest.mark.parametrize("codes", [np.arange(15), np.arange(1, 17), np.arange(15, -1, -1)])
def test_read_sweep_needs_every_code_in_order(tmp_path, codes):
    write_sweep(tmp_path, current=swing_currents()[:codes.size], codes=codes)
    with pytest.raises(MeasureError):
        driver_post.read_sweep(tmp_path / driver_post.SWING_FILE, driver_post.SWING_NAMES)


def test_read_sweep_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        driver_post.read_sweep(tmp_path / driver_post.SWING_FILE, driver_post.SWING_NAMES)


def sweep(current=None, share=0.003, vdd=1.2, load=25.0):
    current = swing_currents() if current is None else np.asarray(current)
    return {"i_drv": -current * 0.4, "i_far": -current * 0.6, "vdd_far": np.full(current.size, vdd),
            "outp": vdd - share * current * load, "outn": vdd - (1 - share) * current * load}


def test_main_tap_known_answer():
    current, share, level = driver_post.main_tap(sweep(share=0.02))
    assert current == pytest.approx(swing_currents(), rel=1e-12)
    assert share == pytest.approx(np.full(16, 0.02))
    assert level == pytest.approx(0.96 * swing_currents() * 25.0)


def test_main_tap_rejects_swapped_outputs():
    data = sweep()
    data["outp"], data["outn"] = data["outn"], data["outp"]
    with pytest.raises(MeasureError):
        driver_post.main_tap(data)


def test_main_tap_needs_current():
    data = sweep()
    data["i_far"][5] = -data["i_drv"][5]
    with pytest.raises(MeasureError):
        driver_post.main_tap(data)


def test_swing_figures_known_answer():
    results = driver_post.swing_figures(sweep(share=0.004), {0: 8.7, 11: 8.6, 15: 8.4})
    current = swing_currents()
    assert results["swing_main_code0_ma"] == pytest.approx(2.85)
    assert results["swing_main_code15_ma"] == pytest.approx(current[15] * 1e3)
    assert results["swing_current_rise_min_ua"] == pytest.approx(215.0)
    assert results["swing_current_rise_max_ua"] == pytest.approx(236.0)
    assert results["swing_step_max_pct"] == pytest.approx(100 * 236e-6 / current[11])
    assert results["swing_off_share_max_pct"] == pytest.approx(0.4)
    assert results["swing_main_code0_mv"] == pytest.approx(0.992 * 2.85e-3 * 25.0 * 1e3)
    assert results["deemph15_swing0_db"] == pytest.approx(8.7)
    assert results["deemph15_swing15_db"] == pytest.approx(8.4)
    assert results["deemph15_spread_db"] == pytest.approx(0.3)


def test_swing_figures_pick_in_both_orders():
    # Steps of 215 and 236 uA, first at low codes, then at high codes
    current = swing_currents()
    reversed_steps = np.concatenate(([current[0]], current[0] + np.cumsum(np.diff(current)[::-1])))
    for values in (current, reversed_steps):
        results = driver_post.swing_figures(sweep(current=values), {0: 8.5, 15: 8.9})
        assert results["swing_current_rise_min_ua"] == pytest.approx(215.0)
        assert results["swing_current_rise_max_ua"] == pytest.approx(236.0)
    rising = driver_post.swing_figures(sweep(), {0: 8.5, 11: 8.8, 15: 8.9})
    falling = driver_post.swing_figures(sweep(), {0: 8.9, 11: 8.6, 15: 8.5})
    assert rising["deemph15_spread_db"] == pytest.approx(0.4)
    assert falling["deemph15_spread_db"] == pytest.approx(0.4)


def test_swing_figures_middle_code_counts_in_the_spread():
    results = driver_post.swing_figures(sweep(), {0: 8.5, 11: 9.1, 15: 8.6})
    assert results["deemph15_spread_db"] == pytest.approx(0.6)


def test_swing_figures_falling_current_reads_negative():
    current = swing_currents()
    current[8:] -= 300e-6
    results = driver_post.swing_figures(sweep(current=current), {0: 8.5, 15: 8.6})
    assert results["swing_current_rise_min_ua"] == pytest.approx(-80.0)


@pytest.mark.parametrize("deemph", [{0: 8.5, 11: 8.6}, {11: 8.6, 15: 8.7}])
def test_swing_figures_need_both_end_codes(deemph):
    with pytest.raises(MeasureError):
        driver_post.swing_figures(sweep(), deemph)


# ----------------------------------------------------------------------------
# Whole bench
# ----------------------------------------------------------------------------

def test_measure_known_answer(tmp_path):
    write_codes(tmp_path)
    results = driver_post.measure(tmp_path)

    expected_max = 20 * math.log10((1 + 15 / 32) / (1 - 15 / 32))
    assert results["deemph_max_db"] == pytest.approx(expected_max, abs=0.01)
    assert results["deemph_zero_db"] == pytest.approx(0.0, abs=0.01)
    step_first = 20 * math.log10((1 + 1 / 32) / (1 - 1 / 32))
    step_last = expected_max - 20 * math.log10((1 + 14 / 32) / (1 - 14 / 32))
    assert results["deemph_step_min_db"] == pytest.approx(step_first, abs=0.01)
    assert results["deemph_step_max_db"] == pytest.approx(step_last, abs=0.01)
    assert results["amplitude_mv"] == pytest.approx(200.0, abs=0.1)
    assert results["vlow_min_v"] == pytest.approx(1.0 - 0.2 * (1 + 15 / 32) / 2, abs=1e-4)

    assert results["preshoot_max_db"] == pytest.approx(preshoot(7), abs=0.01)
    assert results["preshoot_zero_db"] == pytest.approx(0.0, abs=0.01)
    assert results["preshoot_step_min_db"] == pytest.approx(preshoot(1), abs=0.01)
    assert results["preshoot_step_max_db"] == pytest.approx(preshoot(7) - preshoot(6), abs=0.01)
    assert results["vlow_pre_post_v"] == pytest.approx(0.78)
    assert results["pre_off_predriver_pct"] == pytest.approx(1e-5 / 1.7 * 100)
    assert results["pre_off_pct"] == pytest.approx(3e-5 / 1.75 * 100, rel=1e-6)
    assert results["pre_dac_on_ma"] == pytest.approx(1.75, rel=1e-9)
    # Code 1 adds the pre-driver, the mirrors and one LSB: 2.4 mA
    assert results["pre_energy_code1_pj"] == pytest.approx(2.4 * 1.2 * 0.4)
    assert results["pre_energy_code7_pj"] == pytest.approx(5.4 * 1.2 * 0.4)

    # Swing sweep, and post code 15 at swing codes 0 and 15 with code 11 from the post sweep
    assert results["swing_current_rise_min_ua"] == pytest.approx(215.0, rel=1e-6)
    assert results["swing_off_share_max_pct"] == pytest.approx(0.3, rel=1e-6)
    assert results["deemph15_swing0_db"] == pytest.approx(deemphasis(15.3), abs=0.01)
    assert results["deemph15_swing15_db"] == pytest.approx(deemphasis(14.6), abs=0.01)
    assert results["deemph15_spread_db"] == pytest.approx(
        deemphasis(15.3) - deemphasis(14.6), abs=0.01)


def test_measure_spread_includes_reset_code(tmp_path):
    write_codes(tmp_path, swing_post=(14.8, 14.6))
    assert driver_post.measure(tmp_path)["deemph15_spread_db"] == pytest.approx(
        deemphasis(15) - deemphasis(14.6), abs=0.01)


@pytest.mark.parametrize("outp, outn", [(0.78, 1.2), (1.2, 0.78)])
def test_measure_low_level_either_output(tmp_path, outp, outn):
    write_codes(tmp_path)
    write_points(tmp_path, outp=outp, outn=outn)
    assert driver_post.measure(tmp_path)["vlow_pre_post_v"] == pytest.approx(0.78)


def test_measure_worst_off_part_in_either_place(tmp_path):
    write_codes(tmp_path)
    write_points(tmp_path, off=(0.017, 1e-5, 1e-7))
    assert driver_post.measure(tmp_path)["pre_off_pct"] == pytest.approx(1.0)
    write_points(tmp_path, off=(1e-5, 0.0175, 1e-7))
    assert driver_post.measure(tmp_path)["pre_off_pct"] == pytest.approx(1.0, rel=1e-6)
    write_points(tmp_path, off=(1e-5, 1e-7, 0.002))
    assert driver_post.measure(tmp_path)["pre_off_pct"] == pytest.approx(1.0)


@pytest.mark.parametrize("name", ["wave_pre4.txt", "pre_points.txt", "pre_supply.txt",
                                  "wave_swing00.txt", "wave_swing15.txt", "swing_main.txt"])
def test_main_fails_on_missing_pre_file(tmp_path, monkeypatch, name):
    write_codes(tmp_path)
    (tmp_path / "ngspice_cpu.txt").write_text("pid = 4242\nutime_ticks = 1234\nstime_ticks = 66\nclk_tck = 100\n")
    (tmp_path / name).unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert driver_post.main() != 0


def test_main_fails_on_unexpanded_value(tmp_path, monkeypatch):
    # A failed meas leaves its vector undefined, and ngspice echoes nothing for it
    write_codes(tmp_path)
    (tmp_path / "ngspice_cpu.txt").write_text("pid = 4242\nutime_ticks = 1234\nstime_ticks = 66\nclk_tck = 100\n")
    text = (tmp_path / "pre_supply.txt").read_text()
    assert "pre3_driver_ma = 11.5\n" in text
    (tmp_path / "pre_supply.txt").write_text(text.replace("pre3_driver_ma = 11.5", "pre3_driver_ma = "))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert driver_post.main() != 0


@pytest.mark.parametrize("line", ["base_supply_ma", "off_supply_ma"])
def test_main_fails_without_a_supply_state(tmp_path, monkeypatch, line):
    write_codes(tmp_path)
    (tmp_path / "ngspice_cpu.txt").write_text("pid = 4242\nutime_ticks = 1234\nstime_ticks = 66\nclk_tck = 100\n")
    path = tmp_path / driver_post.POINT_FILE
    kept = [text for text in path.read_text().splitlines() if not text.startswith(line)]
    path.write_text("\n".join(kept) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert driver_post.main() != 0


def test_main_fails_on_missing_file(tmp_path, monkeypatch):
    write_codes(tmp_path)
    (tmp_path / "wave_code07.txt").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert driver_post.main() != 0


def test_main_fails_on_garbled_file(tmp_path, monkeypatch):
    write_codes(tmp_path)
    (tmp_path / "wave_code03.txt").write_text("1e-12 0.1 1e-12\nsegmentation fault\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert driver_post.main() != 0


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    write_codes(tmp_path)
    (tmp_path / "ngspice_cpu.txt").write_text("pid = 4242\nutime_ticks = 1234\nstime_ticks = 66\nclk_tck = 100\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert driver_post.main() == 0
    printed = capsys.readouterr().out
    for name in ("deemph_max_db", "deemph_zero_db", "deemph_step_max_db",
                 "deemph_step_min_db", "vlow_min_v", "amplitude_mv", "preshoot_max_db",
                 "preshoot_zero_db", "preshoot_step_max_db", "preshoot_step_min_db",
                 "vlow_pre_post_v", "pre_off_pct", "pre_energy_code7_pj"):
        assert f"{name} = " in printed
    assert "cpu_s = 13.00\n" in printed


def test_main_fails_without_cpu_time(tmp_path, monkeypatch):
    write_codes(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert driver_post.main() != 0
