# ----------------------------------------------------------------------------
# steps.py    model bench: block runs, SV training, budget
# ----------------------------------------------------------------------------
import argparse
import math
import resource
import sys
from pathlib import Path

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

# greatest gap, as a fraction of the LSB's step, where an upper code's short
# run joins the LSB's step
SHAPE_JOIN = 0.02

# steps that the codes and the eye do not need, all run by the model bench
OPTIONAL_PARTS = ("real_load", "jitter", "noise", "datapath")


class StepsError(RuntimeError):
    """A model step failed, or the calibration on the model did not finish."""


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
# Model bench
# ============================================================================

def responses_from_runs(edges, gains=None):
    """Edge responses, with each DAC's measured step and shape at its codes when gains are given."""
    runs = edges["runs"]
    edge = edges["edge"]
    found = {name: budget.step_from_wave(runs[name]["t"], runs[name]["v"], edge)
             for name in ("main", "post0", "post1", "pre0", "pre1")}
    feeds = {"post": found["post0"], "pre": found["pre0"]}
    lsbs = {"post": found["post1"] - found["post0"], "pre": found["pre1"] - found["pre0"]}
    if gains is None:
        return budget.Responses(budget.GRID_PS, found["main"], feeds["post"], lsbs["post"],
                                feeds["pre"], lsbs["pre"])

    shapes = {"post": {}, "pre": {}}
    for tap in shapes:
        # the DC sweep and the edge runs must see the LSB step the same way round
        step = gains[tap]["step_v"]
        if not (step[1] - step[0]) * lsbs[tap][-1] > 0:
            raise StepsError(f"{tap} LSB steps {lsbs[tap][-1]:.3g} mV at the edge's end but "
                             f"{(step[1] - step[0]) * 1e3:.3g} mV in the DC sweep")
    for name, tap, post, pre, _ in blocks.SHAPE_RUNS:
        code = post if tap == "post" else pre
        short = budget.step_from_wave(runs[name]["t"], runs[name]["v"], edge)
        shapes[tap][code] = spliced_shape(name, short, feeds[tap], lsbs[tap],
                                          gains[tap]["gain"][code])
    return budget.Responses(budget.GRID_PS, found["main"], feeds["post"], lsbs["post"],
                            feeds["pre"], lsbs["pre"], gains["post"]["gain"],
                            gains["pre"]["gain"], shapes["post"], shapes["pre"])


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


def tap_currents(edges, gains, pre, post):
    """Supply currents of the pre-drivers, driver, receiver and bias at the codes, A.

    The runs at code 0 give the base. The DC sweep gives each DAC's change
    with its code, and the pre tap's pre-driver, the gated mirrors and the
    pre DAC count only when pre is not 0, where en_pre is high.
    """
    runs = edges["runs"]
    base, pre_on = runs["main"]["currents"], runs["pre0"]["currents"]
    post_dc, pre_dc = gains["post"]["currents"], gains["pre"]["currents"]
    found = {}
    for domain in ("bias", "pre", "drv", "rx"):
        value = base[domain] + post_dc[post][domain] - post_dc[0][domain]
        if pre:
            value += pre_on[domain] - base[domain] + pre_dc[pre][domain] - pre_dc[0][domain]
        found[domain] = value
    return found


def energy_order(edges, gains):
    """Supply current of the taps at every (pre, post) pair, A, which breaks eye ties."""
    return {(pre, post): sum(tap_currents(edges, gains, pre, post).values())
            for pre in budget.PRE_CODES for post in budget.POST_CODES}


def block_currents(real, edges, gains, pre, post):
    """Supply current of each block at the codes, A.

    The real-load run has en_pre high, so its bias current holds the gated
    mirrors and vdd_muxc the pre core, and both are left out at pre code 0.
    """
    taps = tap_currents(edges, gains, pre, post)
    runs = edges["runs"]
    mirrors = runs["pre0"]["currents"]["bias"] - runs["main"]["currents"]["bias"]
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
                    parts=("jitter", "noise")):
    """Random jitter of the clock path and far-end noise at the picked codes.

    Both come from the netlists of this corner's run, the jitter by stage at
    the trained setting and the noise by .noise through the channel. Returns
    the figure of each part asked for and every figure of its run.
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
        far = outnoise.far_end_noise(header, netlist, folder, vdd, pre, post)
        cpu.lap("noise")
        if not isinstance(far, dict):
            raise StepsError("the noise run returned no figures")
        found["noise_mv"] = positive("noise_mv", far.get("noise_mv"))
        found["noise"] = dict(far)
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


def run(header, netlist, run_dir, vdd, duty=0.45, parts=OPTIONAL_PARTS):
    """Block simulations, calibration on the model and the budget at one corner.

    The training, the edge responses, the DAC gains and the budget's pick
    always run. parts names the optional steps: the clock path with its real
    next stages (energy and the table's load error), the random jitter and
    the far-end noise (the BER estimate needs both), and the SV data path.
    Neither the codes nor the eye depend on them.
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

    real = None
    if "real_load" in parts:
        real = blocks.real_load(header, netlist, run_dir, vdd, duty, setting)
        cpu.lap("real_load")
    edges = blocks.edge_responses(header, netlist, run_dir, vdd)
    cpu.lap("responses")
    gains = blocks.dac_gains(header, netlist, run_dir, vdd)
    cpu.lap("dac_gains")
    responses = responses_from_runs(edges, gains)
    responses.save(run_dir / STATE_FILE)

    order = energy_order(edges, gains)
    result = budget.run(responses, high, PERIOD_PS, energy=order)
    pre, post = result["pre_code"], result["post_code"]
    second = budget.best_pair(result["heights"], order, LEAST_PRE)
    cpu.lap("budget")

    spread = {}
    if parts & {"jitter", "noise"}:
        spread = measured_spread(header, netlist, run_dir, vdd, setting, pre, post, duty, cpu,
                                 tuple(name for name in ("jitter", "noise") if name in parts))
    cursors_path = params.write_cursors(
        run_dir / "model_cursors.txt", post, result["cursors"],
        notes=(f"far-end cursors, mV for a +-1 symbol, DCC setting {setting}, "
               f"sampled {result['delay_ps']:.0f} ps after an even UI start",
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

    tail = -2 * edges["runs"]["main"]["v"][0] * 1e3 - responses.main[-1]
    figures_out = {
        "eye_height_mv": result["eye_height_mv"],
        "eye_width_ui": result["eye_width_ui"],
    }
    if {"jitter", "noise"} <= parts:
        _, tub = budget.bathtub(responses, high, post, [0.0], jitter_ps=spread["rj_ps"],
                                noise_mv=spread["noise_mv"], pre=pre, period_ps=PERIOD_PS)
        figures_out.update(ber_log10=float(tub[0]), ber_rj_ps=spread["rj_ps"],
                           ber_noise_mv=spread["noise_mv"])
    figures_out.update({
        "dcc_code": setting,
        "pre_code": pre,
        "post_code": post,
        "pre2_pre_code": second[0],
        "pre2_post_code": second[1],
        "pre2_eye_height_mv": result["heights"][second],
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
        by_block, total = budget.energy_pj_per_bit(block_currents(real, edges, gains, pre, post),
                                                   vdd, BIT_RATE)
        figures_out["energy_pj_per_bit"] = total
        figures_out.update({f"energy_{name}_pj_per_bit": value for name, value in by_block.items()})
        figures_out["clock_load_error_ps"] = real["high_ps"] - high
    return {
        "figures": figures_out,
        "setting": setting,
        "pre": pre,
        "post": post,
        "params_path": trained["params_path"],
        "cursors_path": cursors_path,
        "responses": responses,
        "high_ps": high,
        "table": trained["table"],
        "heights": result["heights"],
        "energy_order": order,
        "jitter": spread.get("jitter"),
        "noise": spread.get("noise"),
        "cpu": cpu_figures(cpu),
    }


def bench_run(bench, header, netlist, run_dir, vdd, duty=0.45, parts=OPTIONAL_PARTS,
              needed=()):
    """run() for one bench, in the model folder of that bench's run folder."""
    import numpy as np

    try:
        result = run(header, netlist, Path(run_dir) / "model", vdd, duty=duty, parts=parts)
    except Exception as error:  # every failure of a step ends the bench non-zero
        raise SystemExit(f"{bench}: model steps: {type(error).__name__}: {error}") from None
    found = result.get("figures") if isinstance(result, dict) else None
    if not isinstance(found, dict):
        raise SystemExit(f"{bench}: the model steps returned no figures")
    missing = [name for name in needed if name not in found]
    if missing:
        raise SystemExit(f"{bench}: the model steps gave no {', '.join(missing)}")
    for key in ("pre", "post", "setting"):
        if not isinstance(result.get(key), (int, np.integer)):
            raise SystemExit(f"{bench}: the model steps gave no integer {key}")
    return result


def pair_with_pre(state, least=LEAST_PRE):
    """The best (pre, post) pair with pre at least least, and its eye height in mV.

    state is the dict that run() returns. A tie goes to the lower supply
    current, as in the model's own pick.
    """
    pair = budget.best_pair(state["heights"], state["energy_order"], least)
    return pair[0], pair[1], state["heights"][pair]


def model_eye(state, bits, first_parity, post, setting, phase="centre", history=None, pre=0):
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
        responses = budget.Responses.load(folder / STATE_FILE)
        values = params.read_params(folder / "model_params.txt")
        table = [values[f"dcc_high_ps_{s}"] for s in range(params.SETTINGS)]
    if isinstance(setting, bool) or not isinstance(setting, int) or not 0 <= setting < len(table):
        raise StepsError(f"DCC setting {setting!r} outside 0..63")
    return budget.model_eye(responses, bits, first_parity, post, table[setting], PERIOD_PS,
                            phase, history, pre)


# ============================================================================
# Command entry
# ============================================================================

def print_figures(result):
    print("# model estimates: block simulations at the corner, the logic calibrated on the "
          "SV model, and the PRBS7 superposition; the BER estimate takes the random jitter "
          "and noise measured on the schematic at the corner (ber_rj_ps, ber_noise_mv)",
          flush=True)
    for name, value in result["figures"].items():
        figures.emit(name, value)


def main(argv):
    parser = argparse.ArgumentParser(description="model bench steps at one corner")
    parser.add_argument("--local", metavar="CORNER",
                        help="run outside signoff at this locked corner, in build/model/CORNER")
    parser.add_argument("--duty", type=float, default=0.45, help="input clock duty")
    args = parser.parse_args(argv)
    if args.local:
        header, netlist, run_dir, vdd = signoff_env.local("model", args.local, CELLS)
    else:
        header, netlist, run_dir, vdd = signoff_env.read("model")
    try:
        result = run(header, netlist, run_dir, vdd, args.duty)
    except Exception as error:  # every failure ends the bench non-zero
        raise SystemExit(f"model: {type(error).__name__}: {error}")
    print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
