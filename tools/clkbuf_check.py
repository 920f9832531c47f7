#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# clkbuf_check.py    duty, edges and current from clkbuf bench runs
# ----------------------------------------------------------------------------
"""Usage: tools/clkbuf_check.py RUNDIR [RUNDIR ...]
       tools/clkbuf_check.py --enable RUNDIR

Reads the wave files that benches/blocks/clkbuf_tb.sp (or clkbuf_enable.sp)
writes into each run folder and prints the duty figures per DCC setting and a
summary per folder. Exits non-zero when a file is missing, garbled or has too
few edges.
"""
import re
import sys
from pathlib import Path

import numpy as np

PERIOD = 800e-12
SETTINGS = range(64)
MID = 32
DUTIES = ("0.45", "0.55")


class WaveError(Exception):
    pass


# ---- reading ---------------------------------------------------------------

def read_wave(path):
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: missing")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise WaveError(f"{path}: too short")
    names = lines[0].split()
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as err:
        raise WaveError(f"{path}: {err}") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise WaveError(f"{path}: ragged columns")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise WaveError(f"{path}: bad time axis or values")
    return {name: data[:, i] for i, name in enumerate(names)}


# ---- edges -----------------------------------------------------------------

def crossings(t, v, level, rising):
    """Times where v crosses level in one direction, by linear interpolation."""
    above = v >= level
    if rising:
        idx = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        idx = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1, v0, v1 = t[idx], t[idx + 1], v[idx], v[idx + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def half_periods(t, v, vdd):
    """Mean high and low time at vdd/2 over whole periods."""
    rise = crossings(t, v, vdd / 2, True)
    fall = crossings(t, v, vdd / 2, False)
    if len(rise) < 3 or len(fall) < 3:
        raise WaveError("fewer than three edges of each kind")
    rise = rise[rise < fall[-1]]
    highs = [fall[fall > r][0] - r for r in rise]
    fall = fall[fall < rise[-1]]
    lows = [rise[rise > f][0] - f for f in fall]
    return float(np.mean(highs)), float(np.mean(lows))


def transition_time(t, v, vdd, rising):
    """Mean 20-80 % time of the edges in one direction."""
    lo = crossings(t, v, 0.2 * vdd, rising)
    hi = crossings(t, v, 0.8 * vdd, rising)
    start, end = (lo, hi) if rising else (hi, lo)
    spans = [end[end > s][0] - s for s in start if np.any(end > s)]
    spans = [x for x in spans if x < PERIOD / 2]
    if not spans:
        raise WaveError("no whole edge")
    return float(np.mean(spans))


def skew(t, ckp, ckn, vdd):
    """Worst mean offset of a ckp edge from the opposite ckn edge, signed."""
    worst = 0.0
    for rising in (True, False):
        a = crossings(t, ckp, vdd / 2, rising)
        b = crossings(t, ckn, vdd / 2, not rising)
        if len(a) == 0 or len(b) == 0:
            raise WaveError("no edge for skew")
        offsets = [b[np.argmin(abs(b - x))] - x for x in a]
        mean = float(np.mean(offsets))
        if abs(mean) > abs(worst):
            worst = mean
    return worst


def whole_periods(t, n_min=3):
    span = t[-1] - t[0]
    count = int(span // PERIOD)
    if count < n_min:
        raise WaveError("fewer than three periods")
    return t[-1] - count * PERIOD, t[-1]


def mean_over(t, y, start, end):
    keep = (t >= start) & (t <= end)
    return float(np.trapezoid(y[keep], t[keep]) / (t[keep][-1] - t[keep][0]))


def figures(wave, vdd):
    t = wave["time"]
    fig = {}
    for name, key in (("ckp", "v(ckp)"), ("ckn", "v(ckn)")):
        if key not in wave:
            raise WaveError(f"no column {key}")
        high, low = half_periods(t, wave[key], vdd)
        fig[f"{name}_diff_ps"] = (high - low) * 1e12
        fig[f"{name}_duty_pct"] = 100 * high / (high + low)
        fig[f"{name}_swing_v"] = float(wave[key].max() - wave[key].min())
        fig[f"{name}_rise_ps"] = transition_time(t, wave[key], vdd, True) * 1e12
        fig[f"{name}_fall_ps"] = transition_time(t, wave[key], vdd, False) * 1e12
    fig["common_ps"] = (fig["ckp_diff_ps"] + fig["ckn_diff_ps"]) / 2
    fig["tap_ps"] = (fig["ckp_diff_ps"] - fig["ckn_diff_ps"]) / 2
    fig["skew_ps"] = skew(t, wave["v(ckp)"], wave["v(ckn)"], vdd) * 1e12
    start, end = whole_periods(t)
    core = -wave["i(vdd)"] - wave["i(vckp)"] - wave["i(vckn)"]
    fig["supply_ma"] = mean_over(t, core, start, end) * 1e3
    return fig


# ---- sweep summary ---------------------------------------------------------

def vdd_of(rundir):
    text = (Path(rundir) / "run.sp").read_text()
    match = re.search(r"^\.param vdd=([0-9.eE+-]+)", text, re.M)
    if not match:
        raise WaveError(f"{rundir}: no vdd in run.sp")
    return float(match.group(1))


def best_setting(diffs):
    """Setting whose difference is nearest zero, the lower one on a tie."""
    settings = sorted(diffs)
    return min(settings, key=lambda s: (abs(diffs[s]), s))


def trim_step(diffs, best):
    """Larger of the two half steps beside the best setting."""
    near = [abs(diffs[c] - diffs[best]) for c in (best - 1, best + 1) if c in diffs]
    return float(max(near))


def steps(diffs, stride=1):
    """Signed steps between settings stride apart, from setting 0 up."""
    settings = sorted(diffs)[::stride]
    return [diffs[b] - diffs[a] for a, b in zip(settings, settings[1:])]


def duty_reach(diffs):
    """Least duty change from mid-scale to either end, in percent."""
    down = diffs[MID] - diffs[min(diffs)]
    up = diffs[max(diffs)] - diffs[MID]
    return float(min(down, up)) / (2 * PERIOD * 1e12) * 100


def summary(rundir):
    vdd = vdd_of(rundir)
    out = {"vdd": vdd}
    for duty in DUTIES:
        diffs, common = {}, {}
        for setting in SETTINGS:
            fig = figures(read_wave(Path(rundir) / f"wave_{duty}_{setting}.txt"), vdd)
            diffs[setting] = fig["tap_ps"]
            common[setting] = fig["common_ps"]
            swing = min(fig["ckp_swing_v"], fig["ckn_swing_v"])
            out["swing_min_v"] = min(out.get("swing_min_v", swing), swing)
            if setting == MID:
                out[f"d{duty}"] = fig
        best = best_setting(diffs)
        out[f"diffs_{duty}"] = diffs
        out[f"common_{duty}"] = common
        out[f"best_{duty}"] = best
        out[f"residual_{duty}"] = diffs[best]
        out[f"common_best_{duty}"] = common[best]
        out[f"steps_{duty}"] = steps(diffs)
        out[f"code_steps_{duty}"] = steps(diffs, 2)
        out[f"trim_step_{duty}"] = trim_step(diffs, best)
    half_steps = out["steps_0.45"] + out["steps_0.55"]
    code_steps = out["code_steps_0.45"] + out["code_steps_0.55"]
    out["step_mean_ps"] = float(np.mean(half_steps))
    out["step_min_ps"] = float(min(half_steps))
    out["step_max_ps"] = float(max(half_steps))
    out["code_step_min_ps"] = float(min(code_steps))
    out["code_step_max_ps"] = float(max(code_steps))
    out["monotonic"] = all(s > 0 for s in half_steps)
    out["range_pct"] = min(duty_reach(out[f"diffs_{d}"]) for d in DUTIES)
    out["half_step_ps"] = out["diffs_0.45"][MID + 1] - out["diffs_0.45"][MID]
    out["half_ratio"] = out["half_step_ps"] / (out["diffs_0.45"][MID + 2] - out["diffs_0.45"][MID])
    out["mid_error_ps"] = (out["diffs_0.45"][MID] + out["diffs_0.55"][MID]) / 2
    off = read_wave(Path(rundir) / "wave_off.txt")
    out["off_ckp_v"] = float(np.max(off["v(ckp)"]))
    out["off_ckn_v"] = float(np.min(off["v(ckn)"]))
    out["off_supply_ua"] = float(np.mean(-off["i(vdd)"] - off["i(vckp)"] - off["i(vckn)"])) * 1e6
    return out


def report(rundir, out):
    print(f"# {rundir}  vdd = {out['vdd']}")
    print("setting   tap45_ps    tap55_ps  common45_ps  common55_ps")
    for setting in SETTINGS:
        print(f"{setting:7d} {out['diffs_0.45'][setting]:11.2f} {out['diffs_0.55'][setting]:11.2f}"
              f" {out['common_0.45'][setting]:12.2f} {out['common_0.55'][setting]:12.2f}")
    for duty in DUTIES:
        fig = out[f"d{duty}"]
        tag = duty[2:]
        print(f"mid_tap_{tag}_ps = {fig['tap_ps']:.2f}")
        print(f"mid_duty_{tag}_pct = {fig['ckp_duty_pct']:.3f}")
        print(f"best_setting_{tag} = {out[f'best_{duty}']}")
        print(f"residual_{tag}_ps = {out[f'residual_{duty}']:.2f}")
        print(f"common_best_{tag}_ps = {out[f'common_best_{duty}']:.2f}")
        print(f"trim_step_{tag}_ps = {out[f'trim_step_{duty}']:.2f}")
        for key in ("ckn_diff_ps", "common_ps", "ckp_rise_ps", "ckp_fall_ps", "ckn_rise_ps", "ckn_fall_ps",
                    "skew_ps", "supply_ma"):
            print(f"{key}_{tag} = {fig[key]:.3f}")
    print(f"step_mean_ps = {out['step_mean_ps']:.2f}")
    print(f"step_min_ps = {out['step_min_ps']:.2f}")
    print(f"step_max_ps = {out['step_max_ps']:.2f}")
    print(f"code_step_min_ps = {out['code_step_min_ps']:.2f}")
    print(f"code_step_max_ps = {out['code_step_max_ps']:.2f}")
    print(f"monotonic = {int(out['monotonic'])}")
    print(f"swing_min_v = {out['swing_min_v']:.3f}")
    print(f"range_pct = {out['range_pct']:.2f}")
    print(f"half_step_ps = {out['half_step_ps']:.2f}")
    print(f"half_ratio = {out['half_ratio']:.3f}")
    print(f"mid_error_ps = {out['mid_error_ps']:.2f}")
    print(f"off_ckp_max_v = {out['off_ckp_v']:.3f}")
    print(f"off_ckn_min_v = {out['off_ckn_v']:.3f}")
    print(f"off_supply_ua = {out['off_supply_ua']:.1f}")


# ---- enable ----------------------------------------------------------------

def enable_figures(wave, vdd, on, off):
    """Parked levels before on and after off, and the wake-up time."""
    t, ckp, ckn = wave["time"], wave["v(ckp)"], wave["v(ckn)"]
    before = t < on
    after = t > off + 5e-9
    if not before.any() or not after.any():
        raise WaveError("run does not cover both parked spans")
    rise = crossings(t, ckp, vdd / 2, True)
    rise = rise[(rise > on) & (rise < off)]
    if len(rise) < 3:
        raise WaveError("no clock after enable")
    return {
        "parked_ckp_max_v": float(max(ckp[before].max(), ckp[after].max())),
        "parked_ckn_min_v": float(min(ckn[before].min(), ckn[after].min())),
        "wake_ns": float(rise[0] - on) * 1e9,
    }


def main(argv):
    if len(argv) < 2:
        print(__doc__, file=sys.stderr)
        return 2
    if argv[1] == "--enable":
        try:
            rundir = argv[2]
            fig = enable_figures(read_wave(Path(rundir) / "wave_enable.txt"), vdd_of(rundir), 5e-9, 45e-9)
        except (WaveError, OSError, IndexError) as err:
            print(f"clkbuf_check: {err}", file=sys.stderr)
            return 1
        for key, value in fig.items():
            print(f"{key} = {value:.3f}")
        return 0
    status = 0
    for rundir in argv[1:]:
        try:
            report(rundir, summary(rundir))
        except (WaveError, OSError) as err:
            print(f"clkbuf_check: {err}", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
