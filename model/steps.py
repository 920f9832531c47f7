# ----------------------------------------------------------------------------
# steps.py    model bench: block runs, SV training, budget
# ----------------------------------------------------------------------------
import argparse
import math
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import blocks, budget, params, signoff_env  # noqa: E402
from txmeas import figures  # noqa: E402

PERIOD_PS  = blocks.PERIOD * 1e12
BIT_RATE   = 2.0 / blocks.PERIOD
CELLS      = ("bias", "clkbuf", "dutydet", "serialiser", "mux", "predriver", "driver", "pad")
TRAIN_SEED = 1
STATE_FILE = "model_responses.npz"

# The SV data path sums the same cursors, cut after 60 bits and without the
# line's own pre-cursors, so it must land within a few tenths of a millivolt.
SV_AGREEMENT_MV = 2.0

# least pre code of the pair that the lane also runs at typical
LEAST_PRE = 2

# greatest gap where a short run joins the long step that carries it on, as a
# fraction of its tap's LSB step
SHAPE_JOIN = 0.02

# The post input's feed-through at code 0 comes through the pre-driver, whose
# swing does not follow the swing code, and 4 ns after the edge it still
# moves by 0.04 to 0.07 mV at both end codes at typical and slow_cold. A base
# run's join need not be closer than this, under 0.2 % of the target eye.
JOIN_FLOOR_MV = 0.15

# steps that the codes and the eye do not need, all run by the model bench
OPTIONAL_PARTS = ("real_load", "jitter", "noise", "supply", "datapath")

# least span of the main step from the bottom swing code to the top, as a
# fraction of the top's, for the interpolation to follow it; the design's
# currents span 58 %
SHARE_SPAN = 0.25

# The receiver's own input noise, which the bench receiver's 50 ohm and
# 200 fF leave out: a retimer's equaliser and slicer, taken as 1 mV rms
# referred to its input. The terminations' noise is in the measured figure.
RX_NOISE_MV = 1.0


class StepsError(RuntimeError):
    """A model step failed, or the calibration on the model did not finish."""


class JoinError(StepsError):
    """A short edge run does not join the main step's scaled tail."""


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    return own.ru_utime + own.ru_stime + blocks.child_cpu_seconds()


class CpuLog:
    """CPU seconds of each step, this process and its children."""

    def __init__(self):
        self.steps = {}
        self.mark = cpu_seconds()

    def lap(self, name):
        now = cpu_seconds()
        self.steps[name] = self.steps.get(name, 0.0) + now - self.mark
        self.mark = now

    def write(self, path):
        lines = [f"{name:<10} {seconds:8.1f}" for name, seconds in self.steps.items()]
        lines.append(f"{'total':<10} {sum(self.steps.values()):8.1f}")
        Path(path).write_text("\n".join(lines) + "\n")


# ============================================================================
# Detector and training
# ============================================================================

def detector_parameters(header, netlist, run_dir, vdd):
    from model import dutydet_char
    folder = Path(run_dir) / "detector"
    folder.mkdir(parents=True, exist_ok=True)
    values = dutydet_char.characterise(header, netlist, folder, vdd)
    missing = [key for key in params.DETECTOR_KEYS if key not in values]
    if missing:
        raise StepsError(f"detector characterisation gave no {', '.join(missing)}")
    return {key: float(values[key]) for key in params.DETECTOR_KEYS}


def train_dcc(header, netlist, run_dir, vdd, duty, detector=None, cpu=None):
    """DCC setting that the real logic finds on the model at this input duty."""
    from model import sim
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    cpu = cpu or CpuLog()

    table = blocks.clkbuf_table(header, netlist, run_dir, vdd, duty)
    cpu.lap("table")
    if detector is None:
        detector = detector_parameters(header, netlist, run_dir, vdd)
        cpu.lap("detector")
    values = {"vdd": vdd, "period_ps": PERIOD_PS, "input_duty": duty}
    values.update({f"dcc_high_ps_{s}": high for s, high in enumerate(table["high_ps"])})
    values.update(detector)
    params_path = params.write_params(
        run_dir / "model_params.txt", values,
        notes=("model parameters from block simulations at the corner",
               f"clock input duty {duty}, next stages as first-stage replicas"))

    exe = sim.build(run_dir)
    trained = sim.train(exe, params_path, run_dir, seed=TRAIN_SEED)
    cpu.lap("training")
    setting = trained["setting"]
    if not 0 <= setting < params.SETTINGS:
        raise StepsError(f"model calibration gave setting {setting}")
    high = table["high_ps"][setting]
    return {
        **trained,
        "params_path": params_path,
        "exe": exe,
        "table": table,
        "detector": detector,
        "high_ps": high,
        "evenodd_ps": 2 * high - PERIOD_PS,
    }


# ============================================================================
# Edge responses and currents
# ============================================================================

BASE_TAPS = {"post0": ("post", 0), "post1": ("post", 1), "pre0": ("pre", 0), "pre1": ("pre", 1)}


def swing_shares(gains, low, high):
    """Each swing code's share of the way from the low end code to the high one,
    and whether it was measured.

    The main tap's far-end DC step at every swing code gives it, so the
    interpolation follows the swing DAC as built. Where that step spans less
    than SHARE_SPAN of the top code's, as a slip in the swing DAC can leave
    it, the design's even steps are taken, so the model still picks and the
    eye rows judge the pick.
    """
    main = np.asarray(gains["main_step_v"], dtype=float)
    if main.shape != (len(blocks.SWING_CODES),) or not np.all(np.isfinite(main)):
        raise StepsError(f"main steps over the swing codes are {main!r}")
    if not main[high] - main[low] >= SHARE_SPAN * abs(main[high]):
        codes = np.arange(len(blocks.SWING_CODES), dtype=float)
        return (codes - low) / (high - low), False
    return (main - main[low]) / (main[high] - main[low]), True


def swing_weights(edges, gains, swing):
    """(end code, weight) of both measured swing codes at a swing code."""
    low, high = sorted(edges["runs"])
    if isinstance(swing, bool) or not isinstance(swing, (int, np.integer)) \
            or not low <= swing <= high:
        raise StepsError(f"swing code {swing!r} outside {low}..{high}")
    share = float(swing_shares(gains, low, high)[0][swing])
    return ((low, 1.0 - share), (high, share))


def continued(name, short, main, ratio, tolerance):
    """A short step carried on by the main step's tail, scaled by the DC ratio.

    At the join the short step must lie within tolerance (mV) of the scaled
    main step, or the short run ended before the edge had passed.
    """
    count = short.size
    if count < 16 or count >= main.size:
        raise StepsError(f"{name} holds {count} points against the main step's {main.size}")
    join = short[-1] - ratio * main[count - 1]
    if not abs(join) <= tolerance:
        raise JoinError(f"{name} ends {join:.3g} mV from the main step's scaled tail, "
                        f"more than {tolerance:.3g} mV")
    found = short[-1] + ratio * (main - main[count - 1])
    found[:count] = short
    return found


def code_responses(label, runs, edge, gains, main_step_v, full=False):
    """Responses at one swing code from its edge runs and DC sweep.

    Unless full, every base run but the main step is short and takes the
    main step's tail past its end, scaled by the ratio of the two DC steps.
    """
    found = {name: budget.step_from_wave(runs[name]["t"], runs[name]["v"], edge)
             for name in ("main",) + tuple(BASE_TAPS)}
    main_mv = main_step_v * 1e3
    for tap in ("post", "pre"):
        # the DC sweep and the edge runs must see the LSB step the same way round
        step = gains[tap]["step_v"]
        lsb_mv = (step[1] - step[0]) * 1e3
        ends = found[f"{tap}1"][-1] - found[f"{tap}0"][-1]
        if not lsb_mv * ends > 0:
            raise StepsError(f"{label}: {tap} LSB steps {ends:.3g} mV at the edge's end but "
                             f"{lsb_mv:.3g} mV in the DC sweep")
    if not full:
        for name, (tap, code) in BASE_TAPS.items():
            step = gains[tap]["step_v"]
            tolerance = max(SHAPE_JOIN * abs(step[1] - step[0]) * 1e3, JOIN_FLOOR_MV)
            found[name] = continued(f"{label}: {name}", found[name], found["main"],
                                    step[code] * 1e3 / main_mv, tolerance)
    size = min(values.size for values in found.values())
    found = {name: values[:size] for name, values in found.items()}
    feeds = {"post": found["post0"], "pre": found["pre0"]}
    lsbs = {"post": found["post1"] - found["post0"], "pre": found["pre1"] - found["pre0"]}

    shapes = {"post": {}, "pre": {}}
    for name, tap, post, pre, _ in blocks.SHAPE_RUNS:
        code = post if tap == "post" else pre
        short = budget.step_from_wave(runs[name]["t"], runs[name]["v"], edge)
        shapes[tap][code] = spliced_shape(f"{label}: {name}", short, feeds[tap], lsbs[tap],
                                          gains[tap]["gain"][code])
    return budget.Responses(budget.GRID_PS, found["main"], feeds["post"], lsbs["post"],
                            feeds["pre"], lsbs["pre"], gains["post"]["gain"],
                            gains["pre"]["gain"], shapes["post"], shapes["pre"])


def responses_from_runs(edges, gains):
    """Swing responses from the edge runs and DC sweeps at the two end swing codes."""
    codes = sorted(edges["runs"])
    if len(codes) != 2:
        raise StepsError(f"edge runs at swing codes {codes}, expected the two end codes")
    shares, _ = swing_shares(gains, *codes)
    ends = {code: code_responses(f"swing code {code}", edges["runs"][code], edges["edge"],
                                 gains["ends"][code], gains["main_step_v"][code],
                                 edges.get("full", False))
            for code in codes}
    return budget.SwingResponses(ends, shares)


def spliced_shape(name, short, feed, lsb, gain):
    """A tap's short step at one code over its gain, carried on by the LSB's step.

    At the join the two must agree within SHAPE_JOIN of the LSB's value, or
    the short run ended before the edge had passed.
    """
    count = short.size
    if count < 16 or count >= lsb.size:
        raise StepsError(f"{name} holds {count} points against the LSB's {lsb.size}")
    shape = lsb.copy()
    shape[:count] = (short - feed[:count]) / gain
    join = abs(shape[count - 1] - lsb[count - 1])
    if not join <= SHAPE_JOIN * abs(lsb[count - 1]):
        raise StepsError(f"{name} over its gain ends {join:.3g} mV from the LSB's step")
    return shape


def code_currents(runs, gains, pre, post):
    """Supply currents of the pre-drivers, driver, receiver and bias at one swing code, A.

    The runs at code 0 give the base. The DC sweep gives each DAC's change
    with its code, and the pre tap's pre-driver, the gated mirrors and the
    pre DAC count only when pre is not 0, where en_pre is high.
    """
    base, pre_on = runs["main"]["currents"], runs["pre0"]["currents"]
    post_dc, pre_dc = gains["post"]["currents"], gains["pre"]["currents"]
    found = {}
    for domain in blocks.DOMAINS:
        value = base[domain] + post_dc[post][domain] - post_dc[0][domain]
        if pre:
            value += pre_on[domain] - base[domain] + pre_dc[pre][domain] - pre_dc[0][domain]
        found[domain] = value
    return found


def tap_currents(edges, gains, pre, post, swing):
    """Supply currents of the pre-drivers, driver, receiver and bias at the codes, A,
    interpolated between the end swing codes as the responses are."""
    found = dict.fromkeys(blocks.DOMAINS, 0.0)
    for code, weight in swing_weights(edges, gains, swing):
        for domain, value in code_currents(edges["runs"][code], gains["ends"][code],
                                           pre, post).items():
            found[domain] += weight * value
    return found


def energy_order(edges, gains):
    """Supply current of the taps at every (swing, pre, post) triple, A, the pick's measure."""
    low, high = sorted(edges["runs"])
    shares, _ = swing_shares(gains, low, high)
    ends = {code: {(pre, post): sum(code_currents(edges["runs"][code], gains["ends"][code],
                                                  pre, post).values())
                   for pre in budget.PRE_CODES for post in budget.POST_CODES}
            for code in (low, high)}
    return {(swing, pre, post): (1 - shares[swing]) * ends[low][(pre, post)]
            + shares[swing] * ends[high][(pre, post)]
            for swing in blocks.SWING_CODES for pre in budget.PRE_CODES
            for post in budget.POST_CODES}


def block_currents(real, edges, gains, pre, post, swing):
    """Supply current of each block at the codes, A.

    The real-load run is at the swing code and has en_pre high, so its bias
    current holds the gated mirrors and vdd_muxc the pre core, and both are
    left out at pre code 0.
    """
    if real.get("swing") != swing:
        raise StepsError(f"the real-load run is at swing code {real.get('swing')!r}, "
                         f"not at {swing}")
    taps = tap_currents(edges, gains, pre, post, swing)
    mirrors = sum(weight * (edges["runs"][code]["pre0"]["currents"]["bias"]
                            - edges["runs"][code]["main"]["currents"]["bias"])
                  for code, weight in swing_weights(edges, gains, swing))
    return {
        "bias": real["currents"]["bias"] - (0.0 if pre else mirrors),
        "clk": real["currents"]["clk"],
        "ser": real["currents"]["ser"],
        "mux": real["currents"]["mux"] + (real["currents"]["muxc"] if pre else 0.0),
        "pre": taps["pre"],
        "drv": taps["drv"],
        "rx": taps["rx"],
    }


def positive(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) \
            or not math.isfinite(value) or value <= 0:
        raise StepsError(f"the measured {name} is {value!r}, not a positive number")
    return value


def measured_spread(header, netlist, run_dir, vdd, setting, pre, post, duty, cpu,
                    parts=("jitter", "noise", "supply"), swing=blocks.RESET_SWING,
                    channel=blocks.CHANNEL):
    """Random jitter and supply sensitivity of the clock path, and far-end noise.

    All come from the netlists of this corner's run: the jitter by stage at
    the trained setting, the clock path's delay against vdd_clk and vdd_mux
    at the same setting, and the noise by .noise through the channel at the
    picked codes. Returns the figure of each part asked for and every
    figure of its run.
    """
    from model import jitter, outnoise

    found = {}
    if "jitter" in parts:
        folder = Path(run_dir) / "jitter"
        folder.mkdir(parents=True, exist_ok=True)
        clock = jitter.clock_jitter(header, netlist, folder, vdd, setting,
                                    en_pre=int(pre != 0), duty=duty)
        cpu.lap("jitter")
        clock_figures = clock.get("figures") if isinstance(clock, dict) else None
        if not isinstance(clock_figures, dict):
            raise StepsError("the jitter run returned no figures")
        found["rj_ps"] = positive("rj_ps", clock_figures.get("rj_ps"))
        found["jitter"] = dict(clock_figures)
    if "noise" in parts:
        folder = Path(run_dir) / "noise"
        folder.mkdir(parents=True, exist_ok=True)
        far = outnoise.far_end_noise(header, netlist, folder, vdd, pre, post, swing=swing,
                                     channel=channel)
        cpu.lap("noise")
        if not isinstance(far, dict):
            raise StepsError("the noise run returned no figures")
        found["noise_mv"] = positive("noise_mv", far.get("noise_mv"))
        found["noise"] = dict(far)
    if "supply" in parts:
        folder = Path(run_dir) / "supply"
        folder.mkdir(parents=True, exist_ok=True)
        supply = jitter.supply_slopes(header, netlist, folder, vdd, setting,
                                      en_pre=int(pre != 0), duty=duty)
        cpu.lap("supply")
        if not isinstance(supply, dict):
            raise StepsError("the supply run returned no figures")
        found["ripple_ps"] = positive("supply_dj_ps", supply.get("supply_dj_ps"))
        found["supply"] = dict(supply)
    return found


def check_parts(parts):
    unknown = sorted(set(parts) - set(OPTIONAL_PARTS))
    if unknown:
        raise StepsError(f"no optional model step {', '.join(unknown)}")
    return set(parts)


def cpu_figures(cpu):
    """CPU seconds of the steps, in all and by step."""
    found = {"model_cpu_s": sum(cpu.steps.values())}
    found.update({f"model_cpu_{name}_s": seconds for name, seconds in cpu.steps.items()})
    return found


def ber_figures(responses, high, swing, pre, post, spread, evenodd_ps):
    """BER estimate at the pick and every figure it assumes.

    The random jitter and the far-end noise are measured. The receiver's
    own noise is added to the noise in quadrature. The supply ripple's
    jitter is a dual Dirac around the sampling instant. The even/odd UI
    difference left after trim is in the superposed waveform already, so it
    is printed but not added again.
    """
    noise = math.hypot(spread["noise_mv"], RX_NOISE_MV)
    _, tub = budget.bathtub(responses, high, post, [0.0], jitter_ps=spread["rj_ps"],
                            noise_mv=noise, dj_ps=spread["ripple_ps"], pre=pre, swing=swing,
                            period_ps=PERIOD_PS)
    supply = spread["supply"]
    return {
        "ber_log10": float(tub[0]),
        "ber_rj_ps": spread["rj_ps"],
        "ber_noise_mv": spread["noise_mv"],
        "ber_rx_noise_mv": RX_NOISE_MV,
        "ber_dj_evenodd_ps": evenodd_ps,
        "ber_ripple_mv": supply["ripple_mv"],
        "ber_clk_ps_per_mv": supply["clk_ps_per_mv"],
        "ber_mux_ps_per_mv": supply["mux_ps_per_mv"],
        "ber_ripple_ps": spread["ripple_ps"],
    }


def run(header, netlist, run_dir, vdd, duty=0.45, parts=OPTIONAL_PARTS, channel=blocks.CHANNEL):
    """Block simulations, calibration on the model and the budget at one corner.

    The training, the edge responses, the DAC gains and the budget's pick
    always run. parts names the optional steps: the clock path with its real
    next stages (energy and the table's load error), the random jitter, the
    far-end noise and the supply sensitivity (the BER estimate needs all
    three), and the SV data path. Neither the codes nor the eye depend on
    them. channel is the channel subcircuit that the far-end decks include.
    """
    from model import sim
    parts = check_parts(parts)
    cpu = CpuLog()
    run_dir = Path(run_dir)
    trained = train_dcc(header, netlist, run_dir, vdd, duty, cpu=cpu)
    if not trained["ready"] or trained["dcc_fail"] or trained["timeout"]:
        raise StepsError(f"calibration on the model ended with ready={trained['ready']}, "
                         f"dcc_fail={trained['dcc_fail']}, timeout={trained['timeout']}")
    setting = trained["setting"]
    high = trained["high_ps"]

    edges = blocks.edge_responses(header, netlist, run_dir, vdd, channel=channel)
    cpu.lap("responses")
    gains = blocks.dac_gains(header, netlist, run_dir, vdd, channel=channel)
    cpu.lap("dac_gains")
    # A short run that does not join the main step's tail, as a slip in a
    # pre-driver's bias can leave it, is run again whole with every other run.
    try:
        responses = responses_from_runs(edges, gains)
    except JoinError as error:
        print(f"# model steps: {error}; every edge run is run again whole", flush=True)
        edges = blocks.edge_responses(header, netlist, run_dir / "whole", vdd, full=True,
                                      channel=channel)
        cpu.lap("responses")
        responses = responses_from_runs(edges, gains)
    responses.save(run_dir / STATE_FILE)

    order = energy_order(edges, gains)
    result = budget.run(responses, high, PERIOD_PS, energy=order, target_mv=budget.TARGET_EYE_MV)
    swing, pre, post = result["swing_code"], result["pre_code"], result["post_code"]
    second, _ = budget.least_energy_centred(result["heights"], result["centre"], order,
                                            budget.TARGET_EYE_MV, LEAST_PRE)
    cpu.lap("budget")

    real = None
    if "real_load" in parts:
        real = blocks.real_load(header, netlist, run_dir, vdd, duty, setting, swing)
        cpu.lap("real_load")
    spread = {}
    if parts & {"jitter", "noise", "supply"}:
        spread = measured_spread(header, netlist, run_dir, vdd, setting, pre, post, duty, cpu,
                                 tuple(name for name in ("jitter", "noise", "supply")
                                       if name in parts), swing, channel)
    cursors_path = params.write_cursors(
        run_dir / "model_cursors.txt", post, result["cursors"],
        notes=(f"far-end cursors, mV for a +-1 symbol, DCC setting {setting}, "
               f"swing code {swing}, sampled {result['delay_ps']:.0f} ps after an even UI start",
               f"pre cursors at pre code {pre}, post cursors per code at post code {post}"),
        pre_code=pre)
    sv = None
    if "datapath" in parts:
        sv = sim.datapath(trained["exe"], trained["params_path"], cursors_path, run_dir,
                          bits=budget.PRBS7_BITS, setting=setting)
        cpu.lap("datapath")
    cpu.write(run_dir / "model_cpu.txt")
    if sv is not None and abs(sv["eye_height_mv"] - result["eye_height_mv"]) > SV_AGREEMENT_MV:
        raise StepsError(f"SV data path eye {sv['eye_height_mv']:.2f} mV against the budget's "
                         f"{result['eye_height_mv']:.2f} mV over the same bits")

    top = edges["runs"][max(edges["runs"])]["main"]
    tail = -2 * top["v"][0] * 1e3 - responses.main[-1]
    figures_out = {
        "eye_height_mv": result["eye_height_mv"],
        "eye_width_ui": result["eye_width_ui"],
        "eye_height_best_mv": result["eye_height_best_mv"],
    }
    if {"jitter", "noise", "supply"} <= parts:
        figures_out.update(ber_figures(responses, high, swing, pre, post, spread,
                                       trained["evenodd_ps"]))
    figures_out.update({
        "target_eye_mv": result["target_eye_mv"],
        "target_met": int(result["target_met"]),
        "swing_code": swing,
        "swing_shares_measured": int(swing_shares(gains, *sorted(edges["runs"]))[1]),
        "responses_whole": int(bool(edges.get("full", False))),
        "dcc_code": setting,
        "pre_code": pre,
        "post_code": post,
        "pick_current_ma": order[(swing, pre, post)] * 1e3,
        "pre2_swing_code": second[0],
        "pre2_pre_code": second[1],
        "pre2_post_code": second[2],
        "pre2_eye_height_mv": result["centre"](second)[0],
        "trip_a": trained["trip_a"],
        "trip_b": trained["trip_b"],
        "evenodd_ps": trained["evenodd_ps"],
        "pda_eye_height_mv": result["pda_eye_height_mv"],
    })
    if sv is not None:
        figures_out.update(sv_eye_height_mv=sv["eye_height_mv"], sv_errors=sv["errors"])
    figures_out.update({
        "sample_delay_ps": result["delay_ps"],
        "response_tail_mv": tail,
        **cpu_figures(cpu),
    })
    if real is not None:
        by_block, total = budget.energy_pj_per_bit(
            block_currents(real, edges, gains, pre, post, swing), vdd, BIT_RATE)
        figures_out["energy_pj_per_bit"] = total
        figures_out.update({f"energy_{name}_pj_per_bit": value for name, value in by_block.items()})
        figures_out["clock_load_error_ps"] = real["high_ps"] - high
    return {
        "figures": figures_out,
        "setting": setting,
        "swing": swing,
        "pre": pre,
        "post": post,
        "target_met": bool(result["target_met"]),
        "params_path": trained["params_path"],
        "cursors_path": cursors_path,
        "responses": responses,
        "high_ps": high,
        "table": trained["table"],
        "heights": result["heights"],
        "centre": result["centre"],
        "energy_order": order,
        "jitter": spread.get("jitter"),
        "noise": spread.get("noise"),
        "supply": spread.get("supply"),
        "cpu": cpu_figures(cpu),
    }


def bench_run(bench, header, netlist, run_dir, vdd, duty=0.45, parts=OPTIONAL_PARTS,
              needed=(), channel=blocks.CHANNEL):
    """run() for one bench, in the model folder of that bench's run folder."""
    try:
        result = run(header, netlist, Path(run_dir) / "model", vdd, duty=duty, parts=parts,
                     channel=channel)
    except Exception as error:  # every failure of a step ends the bench non-zero
        raise SystemExit(f"{bench}: model steps: {type(error).__name__}: {error}") from None
    found = result.get("figures") if isinstance(result, dict) else None
    if not isinstance(found, dict):
        raise SystemExit(f"{bench}: the model steps returned no figures")
    missing = [name for name in needed if name not in found]
    if missing:
        raise SystemExit(f"{bench}: the model steps gave no {', '.join(missing)}")
    for key in ("swing", "pre", "post", "setting"):
        if isinstance(result.get(key), bool) or not isinstance(result.get(key), (int, np.integer)):
            raise SystemExit(f"{bench}: the model steps gave no integer {key}")
    return result


def pair_with_pre(state, least=LEAST_PRE):
    """(swing, pre, post, eye height in mV) picked as the model picks, with pre at least least.

    state is the dict that run() returns. The least current that reaches
    the target eye wins, or else the top swing code's largest eye.
    """
    key, _ = budget.least_energy_centred(state["heights"], state["centre"],
                                         state["energy_order"], budget.TARGET_EYE_MV, least)
    return key[0], key[1], key[2], state["centre"](key)[0]


def model_eye(state, bits, first_parity, post, setting, phase="centre", history=None, pre=0, *,
              swing):
    """Model eye height in mV over exactly these far-end bits, a model estimate.

    state is the dict that run() returns or the run folder it worked in. By
    default the bits are sampled by the lane's rule, half a UI after the mean
    zero crossing; phase="best" takes the delay that opens the eye most.
    """
    if isinstance(state, dict):
        responses = state["responses"]
        table = state["table"]["high_ps"]
    else:
        folder = Path(state)
        responses = budget.load_responses(folder / STATE_FILE)
        values = params.read_params(folder / "model_params.txt")
        table = [values[f"dcc_high_ps_{s}"] for s in range(params.SETTINGS)]
    if isinstance(setting, bool) or not isinstance(setting, int) or not 0 <= setting < len(table):
        raise StepsError(f"DCC setting {setting!r} outside 0..63")
    return budget.model_eye(responses, bits, first_parity, post, table[setting], PERIOD_PS,
                            phase, history, pre, swing)


# ============================================================================
# Command entry
# ============================================================================

def print_figures(result):
    print("# model estimates: block simulations at the corner, the logic calibrated on the "
          "SV model, the PRBS7 superposition with swing responses interpolated between swing "
          "codes 0 and 15, and the least slice current whose eye reaches target_eye_mv. The BER "
          "estimate takes the random jitter and far-end noise measured on the corner's netlists "
          "(ber_rj_ps, ber_noise_mv), a stated receiver noise added in quadrature "
          "(ber_rx_noise_mv), the jitter of a stated supply ripple from the measured delay "
          "sensitivity as a dual Dirac (ber_ripple_mv, ber_ripple_ps), and the even/odd UI "
          "difference left after trim inside the waveform (ber_dj_evenodd_ps)", flush=True)
    for name, value in result["figures"].items():
        figures.emit(name, value)


# ============================================================================
# Middle swing codes against transistors
# ============================================================================

# Checked once outside CI: the model's interpolation against whole transistor
# runs at these codes, with equal even and odd UIs and no training.
CHECK_SWINGS = (4, 8, 11)


def swing_check(header, netlist, run_dir, vdd, codes=CHECK_SWINGS, channel=blocks.CHANNEL):
    """Rows comparing the interpolated eye and current with transistor runs at each code.

    The model side runs the end codes as the benches do. The transistor side
    runs every edge response of each code whole, so the comparison holds the
    short runs' tails as well as the interpolation.
    """
    run_dir = Path(run_dir)
    high = PERIOD_PS / 2
    edges = blocks.edge_responses(header, netlist, run_dir / "ends", vdd, channel=channel)
    gains = blocks.dac_gains(header, netlist, run_dir / "ends", vdd, channel=channel)
    responses = responses_from_runs(edges, gains)
    _, _, _, heights, _ = budget.search(responses, high, PERIOD_PS, swing_codes=codes)

    middle = blocks.edge_responses(header, netlist, run_dir / "middle", vdd, swings=codes,
                                   full=True, channel=channel)
    middle_gains = blocks.dac_gains(header, netlist, run_dir / "middle", vdd, swings=codes,
                                    channel=channel)
    rows = []
    for code in codes:
        measured = code_responses(f"swing code {code}", middle["runs"][code], middle["edge"],
                                  middle_gains["ends"][code], middle_gains["main_step_v"][code],
                                  full=True)
        found = budget.search(measured, high, PERIOD_PS)[3]
        pair = max(found, key=found.get)
        model_pair = max((key[1:] for key in heights if key[0] == code),
                         key=lambda key: heights[(code, *key)])
        model_current = sum(tap_currents(edges, gains, *pair, code).values())
        current = sum(code_currents(middle["runs"][code], middle_gains["ends"][code],
                                    *pair).values())
        rows.append({
            "swing": code, "model_pair": model_pair, "model_eye_mv": heights[(code, *model_pair)],
            "pair": pair, "eye_mv": found[pair],
            "model_eye_at_pair_mv": heights[(code, *pair)],
            "model_current_ma": model_current * 1e3, "current_ma": current * 1e3,
        })
    return rows


def check_table(corner, rows):
    """The swing check's rows as a Markdown table."""
    lines = [f"Swing check at {corner}: the model's interpolation between swing codes 0 and 15 "
             "against whole transistor runs at each code (equal UIs).",
             "",
             "| swing code | model best (pre, post) | model eye, mV | transistors' best (pre, post) "
             "| transistors' eye, mV | eye error, % | model current, mA | transistors' current, mA "
             "| current error, % |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        eye_error = 100 * (row["model_eye_mv"] / row["eye_mv"] - 1)
        current_error = 100 * (row["model_current_ma"] / row["current_ma"] - 1)
        lines.append(f"| {row['swing']} | {row['model_pair']} | {row['model_eye_mv']:.2f} "
                     f"| {row['pair']} | {row['eye_mv']:.2f} | {eye_error:+.2f} "
                     f"| {row['model_current_ma']:.3f} | {row['current_ma']:.3f} "
                     f"| {current_error:+.2f} |")
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(description="model bench steps at one corner")
    parser.add_argument("--local", metavar="CORNER",
                        help="run outside signoff at this locked corner, in build/model/CORNER")
    parser.add_argument("--duty", type=float, default=0.45, help="input clock duty")
    parser.add_argument("--channel", default=str(blocks.CHANNEL), help="channel subcircuit file")
    parser.add_argument("--swing-check", action="store_true",
                        help="with --local, the interpolated swing codes against transistor runs, "
                             "in build/swing_check/CORNER")
    args = parser.parse_args(argv)
    if args.swing_check:
        if not args.local:
            parser.error("--swing-check needs --local")
        header, netlist, run_dir, vdd = signoff_env.local("swing_check", args.local, CELLS,
                                                           signoff_env.EXTRACTED)
        start = cpu_seconds()
        try:
            rows = swing_check(header, netlist, run_dir, vdd, channel=args.channel)
        except Exception as error:  # every failure ends the check non-zero
            raise SystemExit(f"swing check: {type(error).__name__}: {error}")
        table = check_table(args.local, rows)
        table += f"\nCPU {cpu_seconds() - start:.0f} s, extracted MUX and driver.\n"
        (run_dir / "swing_check.md").write_text(table)
        print(table, end="")
        return 0
    if args.local:
        header, netlist, run_dir, vdd = signoff_env.local("model", args.local, CELLS,
                                                           signoff_env.EXTRACTED)
    else:
        header, netlist, run_dir, vdd = signoff_env.read("model")
    try:
        result = run(header, netlist, run_dir, vdd, args.duty, channel=args.channel)
    except Exception as error:  # every failure ends the bench non-zero
        raise SystemExit(f"model: {type(error).__name__}: {error}")
    print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
