#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# driver_post.py    de-emphasis, pre-shoot, levels and currents of the driver bench
# ----------------------------------------------------------------------------

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from txmeas import MeasureError, cpu, deemph, eye, figures, wave  # noqa: E402
from txmeas.errors import bit_list, positive, real, trace, vector, within  # noqa: E402

UI = 400e-12
PATTERN = [1] * 5 + [0] * 5
EDGE_SPACING = 5 * UI
LEAD = 400e-12  # first data edge, the deck's lead
PERIODS = 2
CODES = 16
PRE_CODES = 8
BIT_RATE = 2.5e9
NAMES = ["vdiff", "outp", "outn"]
POINT_FILE = "pre_points.txt"
SUPPLY_FILE = "pre_supply.txt"
OFF_PARTS = ("predriver", "dac", "mirror")
SENSED_PARTS = ("predriver", "mirror")
SUPPLY_STATES = ("on", "off", "base")
SUPPLY_PARTS = ("predriver", "driver", "bias")
SWING_CODES = 16
RESET_SWING = 11
SWING_FILE = "swing_main.txt"
SWING_NAMES = ["i_drv", "i_far", "vdd_far", "outp", "outn"]
VALUE_LINE = re.compile(r"([a-z0-9_]+) = (\S+)")


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def output_delay(t, v, t_from, edge_spacing=EDGE_SPACING):
    """Delay of the output's zero crossings behind the input edges.

    Input edges fall on t_from and every edge_spacing after it, so each
    crossing after t_from gives the delay modulo that spacing. The crossings
    must agree to a quarter UI, or the waveform is not the driven pattern.
    """
    crossings = eye.crossing_times(t, v)
    crossings = crossings[crossings >= t_from]
    if crossings.size < 2:
        raise MeasureError(f"{crossings.size} output crossings after {t_from:.3g} s, needs 2")
    offsets = np.mod(crossings - t_from, edge_spacing)
    if offsets.max() - offsets.min() > UI / 4:
        raise MeasureError(f"crossing offsets spread over {np.ptp(offsets) * 1e12:.0f} ps")
    return float(np.median(offsets))


def steady_amplitude(t, v, t_first, ui, pattern):
    """Mean |v| at the last bit of each run of at least three equal bits."""
    steady = []
    start = 0
    for k in range(1, len(pattern) + 1):
        if k == len(pattern) or pattern[k] != pattern[start]:
            if k - start >= 3:
                steady.append(k - 1)
            start = k
    if not steady:
        raise MeasureError("pattern holds no run of three equal bits")
    centres = t_first + ui * np.array(steady)
    return float(np.mean(np.abs(wave.resample(t, v, centres))))


def least_level(t, outp, outn, t_from):
    """Least single-ended level of either output after t_from."""
    keep = t >= t_from
    if not keep.any():
        raise MeasureError(f"no samples after {t_from:.3g} s")
    return float(min(outp[keep].min(), outn[keep].min()))


# ----------------------------------------------------------------------------
# Pre-shoot, operating points and supply currents
# ----------------------------------------------------------------------------

def preshoot_from_wave(t, v, t_first, ui, pattern):
    """Pre-shoot of a differential waveform driven with a known bit pattern.

    Bit k of pattern is sampled at t_first + k*ui. The pre-shoot level is the
    mean |v| at the last bit before each change, the steady level the mean |v|
    at the bits whose neighbours both equal them.
    """
    t, v = trace(t, v)
    t_first = real(t_first, "t_first")
    ui = positive(ui, "ui")
    pattern = bit_list(pattern, "pattern", least=3)

    # Bit positions of both levels
    before = [k for k in range(len(pattern) - 1) if pattern[k + 1] != pattern[k]]
    steady = [k for k in range(1, len(pattern) - 1)
              if pattern[k - 1] == pattern[k] == pattern[k + 1]]
    if not before:
        raise MeasureError("pattern holds no transition")
    if not steady:
        raise MeasureError("pattern holds no bit inside a run of three")

    # Levels at the bit centres
    centres = t_first + ui * np.arange(len(pattern))
    within(centres, t, "bit centres")
    level = np.abs(np.interp(centres, t, v))
    return deemph.deemphasis_db(level[before].mean(), level[steady].mean())


def code_steps(db_by_code, codes):
    """(max_db, zero_db, step_max_db, step_min_db) over codes 0..codes-1."""
    db = vector(db_by_code, "db_by_code")
    if db.size != codes:
        raise MeasureError(f"{db.size} values, expected one for each of {codes} codes")
    step = np.diff(db)
    return float(db[-1]), float(db[0]), float(step.max()), float(step.min())


def read_values(path, names):
    """The named values of a file of "name = number" lines, each given once."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = VALUE_LINE.fullmatch(line.strip())
        if not match:
            raise MeasureError(f"{path.name} line {number} is not 'name = number': {line!r}")
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"{path.name} line {number}: {text!r} is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path.name} line {number}: {name} is not finite")
        if name in values:
            raise MeasureError(f"{path.name} gives {name} twice")
        values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"{path.name} lacks {', '.join(missing)}")
    return {name: values[name] for name in names}


def dac_currents(points):
    """Pre DAC current with en_pre high and low, from the driver's supply.

    Both states run pre code 7, and the base state pre code 0 with en_pre
    low, where the DAC's switches are open. A drawn driver's devices cannot
    be read by name, so the DAC's current is the supply current above the
    base state's.
    """
    base = positive(points["base_supply_ma"], "base_supply_ma")
    return {state: real(points[f"{state}_supply_ma"], f"{state}_supply_ma") - base
            for state in ("on", "off")}


def off_percent(points):
    """Off current of each gated part of the pre path against its on current."""
    dac = dac_currents(points)
    currents = dict(points, on_dac_ma=dac["on"], off_dac_ma=dac["off"])
    result = {}
    for part in OFF_PARTS:
        on = positive(currents[f"on_{part}_ma"], f"on_{part}_ma")
        off = real(currents[f"off_{part}_ma"], f"off_{part}_ma")
        result[part] = 100.0 * abs(off) / on
    return result


def pre_energy(supply, vdd, bit_rate=BIT_RATE):
    """Energy per bit that pre codes 1 and up add to code 0, in pJ."""
    vdd = positive(vdd, "vdd")
    total = [sum(real(supply[f"pre{code}_{part}_ma"], f"pre{code}_{part}_ma")
                 for part in SUPPLY_PARTS)
             for code in range(PRE_CODES)]
    return [(total[code] - total[0]) * 1e-3 * vdd / bit_rate * 1e12
            for code in range(1, PRE_CODES)]


# ----------------------------------------------------------------------------
# Swing code
# ----------------------------------------------------------------------------

def read_sweep(path, names, codes=SWING_CODES):
    """Columns of a dc sweep over codes 0..codes-1, in that order."""
    data = wave.read_wrdata(path, names)
    code = data.pop("t")
    if code.size != codes or np.abs(code - np.arange(codes)).max() > 1e-6:
        raise MeasureError(f"{Path(path).name} does not hold codes 0..{codes - 1} in order")
    return data


def main_tap(data):
    """Main-tap current (A), off-side share and output level at every swing code.

    The main pair steers into outn, so the load drops below the far-end
    supply give the share of the tail that the off side still carries.
    """
    current = -(data["i_drv"] + data["i_far"])
    on = data["vdd_far"] - data["outn"]
    off = data["vdd_far"] - data["outp"]
    if not np.all(current > 0.0):
        raise MeasureError("the main tap draws no current at some swing code")
    if not np.all(on > off):
        raise MeasureError("outn is not the lower output at every swing code")
    return current, off / (on + off), on - off


def swing_figures(main, deemph_by_swing, reset=RESET_SWING):
    """Main-tap current over the swing code, and post code 15 de-emphasis at the codes run.

    deemph_by_swing maps swing codes to de-emphasis in dB, and must hold
    both end codes.
    """
    current, share, level = main_tap(main)
    last = current.size - 1
    missing = [code for code in (0, last) if code not in deemph_by_swing]
    if missing:
        raise MeasureError(f"no de-emphasis at swing code {missing[0]}")
    db = vector(list(deemph_by_swing.values()), "deemph_by_swing", least=2)
    rise = np.diff(current)
    return {
        "swing_main_code0_ma": current[0] * 1e3,
        f"swing_main_code{last}_ma": current[-1] * 1e3,
        "swing_current_rise_min_ua": rise.min() * 1e6,
        "swing_current_rise_max_ua": rise.max() * 1e6,
        "swing_step_max_pct": 100.0 * rise.max() / current[reset],
        "swing_off_share_max_pct": 100.0 * share.max(),
        "swing_main_code0_mv": level[0] * 1e3,
        f"swing_main_code{last}_mv": level[-1] * 1e3,
        "deemph15_swing0_db": deemph_by_swing[0],
        f"deemph15_swing{last}_db": deemph_by_swing[last],
        "deemph15_spread_db": float(db.max() - db.min()),
    }


# ----------------------------------------------------------------------------
# Bench figures
# ----------------------------------------------------------------------------

def wave_start(data):
    t, v = data["t"], data["vdiff"]
    return t, v, LEAD + output_delay(t, v, LEAD) + UI / 2


def measure(folder):
    folder = Path(folder)
    pattern = PATTERN * PERIODS

    # ---- post sweep, pre tap off ----
    db_by_code = []
    for code in range(CODES):
        data = wave.read_wrdata(folder / f"wave_code{code:02d}.txt", NAMES)
        t, v, t_first = wave_start(data)
        db_by_code.append(deemph.deemph_from_wave(t, v, t_first, UI, pattern))
        if code == 0:
            amplitude = steady_amplitude(t, v, t_first, UI, pattern)
            # Pre code 0 is this run, with en_pre low as the logic sets it
            pre_db_by_code = [preshoot_from_wave(t, v, t_first, UI, pattern)]
        if code == CODES - 1:
            vlow = least_level(t, data["outp"], data["outn"], LEAD)

    # ---- post code 15 at the end swing codes, code 11 from the sweep ----
    deemph_by_swing = {RESET_SWING: db_by_code[-1]}
    for swing in (0, SWING_CODES - 1):
        t, v, t_first = wave_start(wave.read_wrdata(folder / f"wave_swing{swing:02d}.txt", NAMES))
        deemph_by_swing[swing] = deemph.deemph_from_wave(t, v, t_first, UI, pattern)

    # ---- pre sweep, post tap at code 0 ----
    for code in range(1, PRE_CODES):
        data = wave.read_wrdata(folder / f"wave_pre{code}.txt", NAMES)
        t, v, t_first = wave_start(data)
        pre_db_by_code.append(preshoot_from_wave(t, v, t_first, UI, pattern))

    # ---- operating points and supply currents ----
    point_names = ["pre_post_outp_v", "pre_post_outn_v"]
    point_names += [f"{state}_{part}_ma" for state in ("on", "off") for part in SENSED_PARTS]
    point_names += [f"{state}_supply_ma" for state in SUPPLY_STATES]
    points = read_values(folder / POINT_FILE, point_names)
    supply_names = ["vdd_v"] + [f"pre{code}_{part}_ma"
                                for code in range(PRE_CODES) for part in SUPPLY_PARTS]
    supply = read_values(folder / SUPPLY_FILE, supply_names)
    off = off_percent(points)
    energy = pre_energy(supply, supply["vdd_v"])
    main_sweep = read_sweep(folder / SWING_FILE, SWING_NAMES)

    max_db, zero_db, step_max, step_min = deemph.steps(db_by_code)
    pre_max, pre_zero, pre_step_max, pre_step_min = code_steps(pre_db_by_code, PRE_CODES)
    results = {
        "deemph_max_db": max_db,
        "deemph_zero_db": zero_db,
        "deemph_step_max_db": step_max,
        "deemph_step_min_db": step_min,
        "deemph_code10_db": db_by_code[10],
        "vlow_min_v": vlow,
        "amplitude_mv": amplitude * 1e3,
        "preshoot_max_db": pre_max,
        "preshoot_zero_db": pre_zero,
        "preshoot_step_max_db": pre_step_max,
        "preshoot_step_min_db": pre_step_min,
        "vlow_pre_post_v": min(points["pre_post_outp_v"], points["pre_post_outn_v"]),
        "pre_dac_on_ma": dac_currents(points)["on"],
    }
    for part in OFF_PARTS:
        results[f"pre_off_{part}_pct"] = off[part]
    results["pre_off_pct"] = max(off.values())
    for code, value in enumerate(energy, 1):
        results[f"pre_energy_code{code}_pj"] = value
    results.update(swing_figures(main_sweep, deemph_by_swing))
    return results


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or Path.cwd())
    try:
        results = measure(folder)
        for name, value in results.items():
            figures.emit(name, value)
        cpu.emit_ngspice(folder)
    except MeasureError as error:
        print(f"driver_post: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
