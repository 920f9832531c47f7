#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# lane.py    model steps, then the transistor lane with its logic
# ----------------------------------------------------------------------------
import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import signoff_env  # noqa: E402
from txmeas import cpu, energy, figures, link, prbs, wave  # noqa: E402
from txmeas.errors import MeasureError  # noqa: E402

# ============================================================================
# Bench settings
# ============================================================================

CLOCK_SWING      = 0.8        # V, open-circuit per side, through 50 ohm
CLOCK_EDGE_2080  = 60e-12     # s
CLOCK_DELAY      = 0.5e-9     # s, first bench clock edge
WORD_DIVIDE      = 8          # clk_word is the bench clock over 8, 156.25 MHz
WORD_DELAY       = 1.0e-9     # s, first clk_word rising edge
RESET_ASSERT     = 0.1e-9     # s, rst_n falls (bring-up)
RESET_RELEASE    = 2.6e-9     # s, rst_n rises, midway between two clk_word edges
RUN_RELEASE      = 0.6e-9     # s, rst_n rises ahead of the first clk_word edge (lane)
SER_RST_DELAY    = 1          # clk_word cycles to the ser_rst release, the clock runs from the operating point
FIRST_WORD_MAX   = 40e-9      # s, latest first PRBS7 bit at the far end that the run is sized for
BRING_UP_CYCLES  = 18         # clk_word cycles from rst_n release to en_drv, with one spare
DRV_SETTLE       = 16         # clk_word cycles from en_drv to ready in the sequencer
READY_SPARE      = 2          # clk_word cycles run after ready
# The driver's supply current falls with the transition density of the data.
# Over 24-bit windows of PRBS7 that spreads it by 2.4 % at slow_cold on the
# drawn driver, over the 2 % tolerance. 48-bit windows hold it to 0.8 %.
DRIVER_WINDOW    = 19.2e-9    # s, six clk_word periods
DRIVER_TOLERANCE = 0.02       # driver current against its final mean
DRIVER_TAIL      = 38.4e-9    # s, the final mean is taken over this end of the run
MIN_COMPARED     = 254        # two PRBS7 periods, so every pattern meets both half-rate paths
SPARE_BITS       = 16
PRBS7_PERIOD     = 127
PIN_OHMS         = 200        # real source impedance of every logic output and bench control
BRIDGE_DELAY     = 20e-12     # s, every bridge and the co-simulation, the XSPICE default is 1 ns
BRIDGE_EDGE      = 50e-12     # s, dac_bridge ramps, 0 to 100 %
PIN_LOAD         = 10e-15     # F, logic input pins on the lane side
TAP_PATH_MAX     = 10e-9      # s, MUX output to far end, well under one PRBS7 repeat
RESET_WORD       = 0x55       # word8 while the ck312 domain is in reset
RESET_CODES      = (10, 32, 0, 11)  # tx_logic's POST, DCC_SETTING, PRE and SWING reset values
PRE_MIN_TYPICAL  = 2          # least pre code of the second lane run, so the pre path carries data
LOGIC_FIRST_OUTPUT = BRIDGE_DELAY + BRIDGE_EDGE + 100e-12  # s, the pins follow the logic from here on

# behavioural lane, bench-fed words
BEHAVIOURAL_BITS = 360
BEHAVIOURAL_SETTLE = 20e-9    # s, after the serialiser's reset release

# ngspice skips a bad element line with a warning ending in "ignored" and
# still exits 0, so that warning fails the run as an error does.
LOG_FAILURES = ("error", "fatal", "doanalyses", "aborted", "timestep too small",
                "could not find", "unknown subckt", "no such", "not a valid", "ignored")

LANE_MODEL_FIGURES = ("eye_height_mv", "eye_width_ui", "dcc_code", "pre_code", "post_code",
                      "swing_code", "target_eye_mv", "evenodd_ps", "model_cpu_s")
MODEL_FIGURES = LANE_MODEL_FIGURES + ("ber_log10", "ber_rj_ps", "ber_noise_mv",
                                      "sv_eye_height_mv", "energy_pj_per_bit")

DOMAINS = ("bias", "clk", "ser", "mux", "pre", "drv")
CELLS = ("bias", "clkbuf", "dutydet", "serialiser", "mux", "predriver", "driver", "pad")

# Logic pins in the order of lane_logic's vectors, most significant bit first.
# d_cosim with Icarus stalls on a vector wider than 32 bits, so the swing
# code comes on a second output vector after pins_out.
LOGIC_INPUTS = ("clk_word", "rst_n", "ck312", "det_out")
LOGIC_OUTPUTS = (tuple(f"w{k}" for k in range(7, -1, -1))
                 + ("rst", "en_clk", "en_drv", "en_pre")
                 + tuple(f"dcc{k}" for k in range(4, -1, -1)) + ("dcc_half",)
                 + tuple(f"post{k}" for k in range(3, -1, -1))
                 + tuple(f"pre{k}" for k in range(2, -1, -1))
                 + ("det_clk", "det_swap", "ready", "dcc_fail", "timeout")
                 + tuple(f"swing{k}" for k in range(3, -1, -1)))
STATUS_PINS = ("ready", "dcc_fail", "timeout")
OPERATING_PINS = (("en_drv",) + tuple(f"dcc{k}" for k in range(4, -1, -1)) + ("dcc_half",)
                  + tuple(f"post{k}" for k in range(3, -1, -1))
                  + ("en_pre",) + tuple(f"pre{k}" for k in range(2, -1, -1))
                  + tuple(f"swing{k}" for k in range(3, -1, -1)))


def parse_args(argv):
    parser = argparse.ArgumentParser(description="model steps and transistor lane bench")
    parser.add_argument("--model-only", action="store_true",
                        help="run the model steps alone and print the model's figures")
    parser.add_argument("--rate", type=float, default=2.5e9, help="bit rate, b/s")
    parser.add_argument("--duty", type=float, default=0.45, help="input clock duty")
    parser.add_argument("--codes", type=int, nargs=2, metavar=("POST", "SETTING"),
                        help="skip the model and preset these codes; no comparison is printed")
    parser.add_argument("--pre", type=int, help="pre code with --codes, 0 by default")
    parser.add_argument("--swing", type=int,
                        help="swing code with --codes, the logic's reset code by default")
    parser.add_argument("--pre-min", type=int, metavar="CODE",
                        help="the model's best codes with pre at least CODE, at their own swing")
    parser.add_argument("--post-offset", type=int, default=0, metavar="STEPS",
                        help="the model's codes with the post code moved by STEPS")
    parser.add_argument("--folder", help="with --local, the run folder's name under build/")
    parser.add_argument("--extracted", action="store_true",
                        help="with --local, the extracted MUX of make extract")
    parser.add_argument("--bits", type=int, help="bits simulated, sized from the bring-up if absent")
    parser.add_argument("--channel", type=lambda text: Path(text).resolve(),
                        default=ROOT / "channel" / "channel.sp",
                        help="channel subcircuit file, for the model's training and the lane")
    parser.add_argument("--keep", action="store_true", help="keep the waveform file")
    parser.add_argument("--local", metavar="CORNER",
                        help="run outside signoff at this locked corner, in build/lane/CORNER")
    parser.add_argument("--behavioural", action="store_true",
                        help="with --local, the behavioural top of benches/behavioural, bench words")
    parser.add_argument("--bench-words", action="store_true",
                        help="transistor cells with PRBS7 words from the bench in place of the logic")
    parser.add_argument("--bring-up", action="store_true",
                        help="the lane from reset with the real sequencer and the logic's reset codes")
    args = parser.parse_args(argv)
    if args.bring_up and (args.behavioural or args.bench_words or args.model_only or args.codes):
        parser.error("--bring-up runs the logic's reset codes, with no model and no bench words")
    if args.behavioural and not args.local:
        parser.error("--behavioural needs --local")
    if args.bench_words and (args.behavioural or args.model_only or not args.codes):
        parser.error("--bench-words needs --codes, and runs neither the model nor the behavioural top")
    if (args.pre_min is not None or args.post_offset) and (args.codes or args.model_only
                                                            or args.bring_up or args.bench_words):
        parser.error("--pre-min and --post-offset take their codes from the model")
    if (args.folder or args.extracted) and not args.local:
        parser.error("--folder and --extracted need --local")
    if (args.pre is not None or args.swing is not None) and not args.codes:
        parser.error("--pre and --swing go with --codes")
    if args.behavioural and args.model_only:
        parser.error("the model needs the transistor cells, not the behavioural top")
    return args


# ============================================================================
# Model steps
# ============================================================================

def model_steps(header, netlist, run_dir, vdd, duty, model_bench=False, channel=None):
    """The model steps at this corner, in this bench's own run folder.

    A lane needs only the codes and the model's eye. The real-load, jitter,
    noise and SV data path steps feed figures that only the model bench
    prints, so the lanes leave them out. The model trains on the channel
    that the lane runs.
    """
    from model import steps

    options = {} if channel is None else {"channel": Path(channel)}
    if model_bench:
        return steps.bench_run("model", header, netlist, run_dir, vdd, duty,
                               steps.OPTIONAL_PARTS, MODEL_FIGURES, **options)
    return steps.bench_run("lane", header, netlist, run_dir, vdd, duty, (), LANE_MODEL_FIGURES,
                           **options)


def model_codes(model):
    """(post, setting, pre, swing) of the model's pick; each must be an integer."""
    codes = []
    for key in ("post", "setting", "pre", "swing"):
        value = model.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
            raise SystemExit(f"lane: the model steps gave no integer {key}")
        codes.append(int(value))
    return tuple(codes)


def pre_min_codes(model, least):
    """Codes of the model's best (swing, pre, post) with pre at least `least`."""
    from model import steps

    try:
        swing, pre, post, _ = steps.pair_with_pre(model, least)
    except Exception as error:  # a model failure must not pass as a missing figure
        raise SystemExit(f"lane: best pair with pre >= {least}: {type(error).__name__}: {error}")
    return (int(post), int(model["setting"]), int(pre), int(swing))


def model_eye_mv(model, compared, first_parity, codes):
    """Model eye over the compared bits, with the PRBS7 bits ahead of them as history."""
    from model import steps

    if len(compared) < PRBS7_PERIOD:
        raise MeasureError(f"{len(compared)} compared bits hold no whole PRBS7 period")
    history = compared[:PRBS7_PERIOD] * 2
    try:
        return steps.model_eye(model, compared, first_parity, int(codes[0]), int(codes[1]),
                               history=history, pre=int(codes[2]), swing=int(codes[3]))
    except Exception as error:  # a model failure must not pass as a missing figure
        raise MeasureError(f"model eye: {type(error).__name__}: {error}") from None


def given_codes(args):
    """(post, setting, pre, swing) of --codes, --pre and --swing."""
    pre = 0 if args.pre is None else args.pre
    swing = RESET_CODES[3] if args.swing is None else args.swing
    return (*args.codes, pre, swing)


def check_codes(codes):
    """Fail unless (post, setting, pre, swing) are all in range."""
    names = ("post", "setting", "pre", "swing")
    tops = (15, 63, 7, 15)
    if len(codes) != len(names):
        raise SystemExit(f"lane: {len(codes)} codes, expected {', '.join(names)}")
    for name, code, top in zip(names, codes, tops):
        if not 0 <= code <= top:
            raise SystemExit(f"lane: {name} code {code} outside 0..{top}")


# ============================================================================
# Deck
# ============================================================================

def level(bit, vdd):
    return vdd if bit else 0.0


def bench_clock(vdd, ui, duty):
    period = 2 * ui
    edge = CLOCK_EDGE_2080 / 0.6
    flat = duty * period - edge
    low = vdd - CLOCK_SWING
    return [
        "* host clock, CML with 50 ohm loads to vdd and a 16 mA tail",
        f"Vckp  ckp_src 0 PULSE({low} {vdd} {CLOCK_DELAY} {edge} {edge} {flat} {period})",
        f"Vckn  ckn_src 0 PULSE({vdd} {low} {CLOCK_DELAY} {edge} {edge} {flat} {period})",
        "Rckp  ckp_src ckin_p 50",
        "Rckn  ckn_src ckin_n 50",
    ]


def reset_levels(post, setting, pre, swing, enables_on):
    """Level of each logic output pin while tx_logic is in reset."""
    levels = {f"w{k}": (RESET_WORD >> k) & 1 for k in range(8)}
    levels.update({"rst": 1, "en_clk": int(enables_on), "en_drv": int(enables_on),
                   "dcc_half": setting & 1, "det_clk": 0, "det_swap": 0,
                   "ready": 0, "dcc_fail": 0, "timeout": 0})
    levels.update({f"dcc{k}": (setting >> (k + 1)) & 1 for k in range(5)})
    levels.update({f"post{k}": (post >> k) & 1 for k in range(4)})
    levels.update({f"pre{k}": (pre >> k) & 1 for k in range(3)})
    levels.update({f"swing{k}": (swing >> k) & 1 for k in range(4)})
    levels["en_pre"] = int(enables_on and pre != 0)
    return levels


def logic_sources(vdd, ui, levels=None):
    """tx_logic in d_cosim. With levels, rst_n is low from time zero and every
    logic pin starts at its reset level; without, the logic is reset after
    time zero as at power-up."""
    half = vdd / 2
    word_period = WORD_DIVIDE * 2 * ui
    inputs = " ".join(LOGIC_INPUTS)
    digital_in = " ".join(f"{name}_d" for name in LOGIC_INPUTS)
    digital_out = " ".join(f"{name}_d" for name in LOGIC_OUTPUTS)
    analog_out = " ".join(f"{name}_a" for name in LOGIC_OUTPUTS)
    lines = [
        "",
        "* word clock, locked to the bench clock",
        f"Vclkw clk_word 0 PULSE(0 {vdd} {WORD_DELAY} {BRIDGE_EDGE} {BRIDGE_EDGE} "
        f"{word_period / 2 - BRIDGE_EDGE} {word_period})",
    ]
    if levels is None:
        lines += [
            "",
            "* rst_n starts high so that the logic sees it fall. Held low from time",
            "* zero it gives Icarus no edge, and the flops would stay unknown.",
            f"Vrstn rst_n 0 PWL(0 {vdd} {RESET_ASSERT} {vdd} {RESET_ASSERT + BRIDGE_EDGE} 0 "
            f"{RESET_RELEASE} 0 {RESET_RELEASE + BRIDGE_EDGE} {vdd})",
        ]
    else:
        lines += [
            "",
            "* rst_n low from time zero resets the logic at Icarus' time zero, but",
            "* d_cosim's outputs reach the lane only after the first time step, so the",
            "* operating point is solved with the driver's enable and the codes held",
            "* at their reset levels. They dip for about 60 ps until the logic's first",
            "* outputs arrive. en_clk and rst are left low at the operating point as",
            "* the logic's outputs start: with the clock buffer on and the serialiser",
            "* in reset it fails every stepping method at slow_cold.",
            f"Vrstn rst_n 0 PWL(0 0 {RUN_RELEASE} 0 {RUN_RELEASE + BRIDGE_EDGE} {vdd})",
            ".ic " + " ".join(f"v({name})={level(levels[name], vdd)}" for name in OPERATING_PINS),
        ]
    lines += [
        "",
        "* logic in co-simulation, vector nets listed MSB first",
        f"Cck312 ck312 0 {PIN_LOAD}",
        f"Cdet   det_out 0 {PIN_LOAD}",
        f"alogic_in [{inputs}] [{digital_in}] logic_adc",
        f".model logic_adc adc_bridge(in_low={half} in_high={half} "
        f"rise_delay={BRIDGE_DELAY} fall_delay={BRIDGE_DELAY})",
        f"alogic [{digital_in}] [{digital_out}] null lane_logic",
        f'.model lane_logic d_cosim simulation="ivlng" sim_args=["lane_logic"] delay={BRIDGE_DELAY}',
        f"alogic_out [{digital_out}] [{analog_out}] logic_dac",
        f".model logic_dac dac_bridge(out_low=0 out_high={vdd} out_undef={half} input_load=1f "
        f"t_rise={BRIDGE_EDGE} t_fall={BRIDGE_EDGE})",
    ]
    lines += [f"Rl_{name} {name}_a {name} {PIN_OHMS}" for name in LOGIC_OUTPUTS]
    lines += [f"Cl_{name} {name} 0 {PIN_LOAD}" for name in STATUS_PINS]
    return lines


def word_sources(vdd):
    half = vdd / 2
    digital = " ".join(f"w{k}_d" for k in range(7, -1, -1))
    analog = " ".join(f"w{k}_a" for k in range(7, -1, -1))
    lines = [
        "",
        "* PRBS7 words from the bench, launched on ck312 as the logic's flops do",
        f"Cck312 ck312 0 {PIN_LOAD}",
        "awords_in [ck312] [ck312_d] words_adc",
        f".model words_adc adc_bridge(in_low={half} in_high={half} "
        f"rise_delay={BRIDGE_DELAY} fall_delay={BRIDGE_DELAY})",
        f"awords [ck312_d] [{digital}] null lane_words",
        f'.model lane_words d_cosim simulation="ivlng" sim_args=["lane_words"] delay={BRIDGE_DELAY}',
        f"awords_out [{digital}] [{analog}] words_dac",
        f".model words_dac dac_bridge(out_low=0 out_high={vdd} out_undef={half} input_load=1f "
        f"t_rise={BRIDGE_EDGE} t_fall={BRIDGE_EDGE})",
    ]
    lines += [f"Rl_w{k} w{k}_a w{k} {PIN_OHMS}" for k in range(8)]
    return lines


def static_sources(vdd, post, setting, pre, swing):
    dcc_bits = [(setting >> (k + 1)) & 1 for k in range(5)]
    post_bits = [(post >> k) & 1 for k in range(4)]
    pre_bits = [(pre >> k) & 1 for k in range(3)]
    swing_bits = [(swing >> k) & 1 for k in range(4)]
    lines = [
        "",
        "* serialiser reset and static controls",
        f"Vrst  rst_src 0 PWL(0 {vdd} {RESET_RELEASE} {vdd} {RESET_RELEASE + 100e-12} 0)",
        f"Rrst  rst_src rst {PIN_OHMS}",
        f"Ven   en_src 0 {vdd}",
        f"Renc  en_src en_clk {PIN_OHMS}",
        f"Rend  en_src en_drv {PIN_OHMS}",
        "Vlow  low_src 0 0",
        f"Rdetc low_src det_clk {PIN_OHMS}",
        f"Rdets low_src det_swap {PIN_OHMS}",
        f"Cdet  det_out 0 {PIN_LOAD}",
    ]
    lines += [f"Vdcc{k} dcc{k} 0 {level(bit, vdd)}" for k, bit in enumerate(dcc_bits)]
    lines.append(f"Vdcch dcc_half 0 {level(setting & 1, vdd)}")
    lines += [f"Vpost{k} post{k} 0 {level(bit, vdd)}" for k, bit in enumerate(post_bits)]
    lines += [f"Vpre{k}  pre{k} 0 {level(bit, vdd)}" for k, bit in enumerate(pre_bits)]
    lines += [f"Vswing{k} swing{k} 0 {level(bit, vdd)}" for k, bit in enumerate(swing_bits)]
    lines.append(f"Venp  en_pre 0 {level(pre != 0, vdd)}")
    return lines


def probes(behavioural, bench_words=False):
    names = ["farp", "farn", "outp", "outn"] + [f"i_{domain}" for domain in DOMAINS] + ["i_rx"]
    vectors = (["v(farp)", "v(farn)", "v(outp)", "v(outn)"]
               + [f"i(V{domain})" for domain in DOMAINS] + ["i(Vrx)"])
    if not behavioural:
        pins = ["en_drv", "ck312"] + [f"w{k}" for k in range(8)]
        pins += [] if bench_words else list(STATUS_PINS) + ["en_clk", "rst"]
        names += ["ckp", "main_p", "main_n"] + pins
        vectors += ["v(xlane.ckp)", "v(xlane.main_p)", "v(xlane.main_n)"]
        vectors += [f"v({name})" for name in pins]
    if bench_words:
        inner = ["ckn", "post_p", "post_n", "dmain_p", "dmain_n", "dpost_p", "dpost_n",
                 "mf", "mfb", "ms", "msb", "vsrc"]
        names += inner
        vectors += [f"v(xlane.{name})" for name in inner]
    return names, vectors


def deck_text(args, header, netlist, vdd, t_stop, top, codes):
    ui = 1.0 / args.rate
    step = ui / 20
    lines = [
        "hostside-cml-tx lane, PRBS7 through pads and channel",
        f".include {header}",
        f".include {netlist}",
        f".include {top}",
        f".include {args.channel}",
        "",
        "* one supply source a block, for the energy by block",
        *[f"V{domain:<5} vdd_{domain} 0 {vdd}" for domain in DOMAINS],
        f"Vrx    vddrx 0 {vdd}",
        "",
        *bench_clock(vdd, ui, args.duty),
        "",
        "* reference current into the bias cell",
        "Iref  vdd_bias iref 100u",
    ]
    if args.behavioural:
        lines += static_sources(vdd, *codes)
    elif args.bench_words:
        lines += static_sources(vdd, *codes) + word_sources(vdd)
    elif args.bring_up:
        lines += logic_sources(vdd, ui)
    else:
        lines += logic_sources(vdd, ui, reset_levels(*codes, enables_on=True))

    words = " ".join(f"w{k}" for k in range(8))
    names, vectors = probes(args.behavioural, args.bench_words)
    lines += [
        "",
        "* lane, channel and bench receiver",
        f"Xlane ckin_p ckin_n iref rst {words} ck312",
        "+ dcc0 dcc1 dcc2 dcc3 dcc4 dcc_half en_clk en_drv en_pre post0 post1 post2 post3",
        "+ pre0 pre1 pre2 swing0 swing1 swing2 swing3 det_clk det_swap det_out",
        "+ outp outn " + " ".join(f"vdd_{domain}" for domain in DOMAINS) + " 0 tx_lane",
        "Xchan outp outn farp farn channel",
        "Rrxp farp vddrx 50",
        "Rrxn farn vddrx 50",
        "Crxp farp 0 200f",
        "Crxn farn 0 200f",
        "",
        "* The logic needs no event accuracy (1.6 ns of word setup), so XSPICE's",
        "* trtol of 1 is lifted back to the analog default; it tripled the run time.",
        ".option xtrtol=7",
        "",
        "* Sparse 1.3 reorders the matrix again and again at slow_cold, where the",
        "* lane ran past an hour. KLU takes the same points and two thirds of the time.",
        ".option klu",
        ".option noinit",
        "",
        ".control",
        "set num_threads=1",
        # Only the written vectors are kept. Saving every node held 400 MB for 300 UI.
        "save " + " ".join(vectors),
        # The step stays capped at 20 ps. At 40 ps the far end moved by up to
        # 2.4 mV at the UI centres, and with the d_cosim delay under the cap the
        # steps rejected after an event sent Icarus back in time.
        f"tran {step} {t_stop} 0 {step}",
        "rusage all",
        "wrdata lane_wave.txt " + " ".join(vectors),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", names


# ============================================================================
# Runs
# ============================================================================

def compile_logic(run_dir, post, setting, pre, swing, bring_up=False):
    """tx_logic with the codes preset and calibration skipped. For the lane the
    clock buffer and the driver are on through reset; for the bring-up the
    sequencer starts them after reset as on a chip."""
    presets = {"PATTERN": 1, "MANUAL": 1, "SKIP_CAL": 1, "POST": post, "DCC_SETTING": setting,
               "PRE": pre, "SWING": swing}
    if bring_up:
        presets.update({"AUTOSTART": 1, "ENABLES_ON": 0})
    else:
        presets.update({"AUTOSTART": 0, "ENABLES_ON": 1, "SER_RST_DELAY": SER_RST_DELAY})
    sources = [ROOT / "benches" / "lane_logic.sv"] + sorted((ROOT / "rtl").glob("*.sv"))
    compiled = run_dir / "lane_logic"
    compiled.unlink(missing_ok=True)
    command = (["iverilog", "-g2012", "-s", "lane_logic", "-o", str(compiled)]
               + [f"-Plane_logic.{name}={value}" for name, value in presets.items()]
               + [str(source) for source in sources])
    code = subprocess.call(command)
    if code != 0 or not compiled.is_file():
        raise SystemExit("lane: iverilog failed on the logic")


def compile_behavioural(run_dir):
    serial = ROOT / "benches" / "behavioural" / "lane_serial.v"
    words = ROOT / "benches" / "lane_words.v"
    code = subprocess.call(["iverilog", "-o", str(run_dir / "lane_serial"), "-s", "lane_serial",
                            str(serial), str(words)])
    if code != 0:
        raise SystemExit("lane: iverilog failed on the behavioural serialiser")


def compile_words(run_dir):
    # The lane starts biased from the operating point, so the PRBS7 words
    # start at the first ck312 edge with no preamble and no bit is wasted.
    words = ROOT / "benches" / "lane_words.v"
    compiled = run_dir / "lane_words"
    compiled.unlink(missing_ok=True)
    code = subprocess.call(["iverilog", "-s", "lane_words", "-Plane_words.PREAMBLE=0",
                            "-o", str(compiled), str(words)])
    if code != 0 or not compiled.is_file():
        raise SystemExit("lane: iverilog failed on the bench word source")


def run_ngspice(run_dir, deck):
    (run_dir / "lane.sp").write_text(deck)
    with open(run_dir / "lane.log", "w") as log:
        code = subprocess.call(["ngspice", "-b", "lane.sp"], cwd=run_dir,
                               stdout=log, stderr=subprocess.STDOUT)
    text = (run_dir / "lane.log").read_text(errors="replace")
    if code != 0:
        raise SystemExit(f"lane: ngspice exited {code}, see {run_dir / 'lane.log'}")
    lowered = text.lower()
    for marker in LOG_FAILURES:
        if marker in lowered:
            raise SystemExit(f"lane: ngspice reported '{marker}', see {run_dir / 'lane.log'}")


def stop_time(args):
    ui = 1.0 / args.rate
    word_period = WORD_DIVIDE * 2 * ui
    if args.bits:
        return RESET_RELEASE + args.bits * ui
    if args.behavioural:
        return RESET_RELEASE + BEHAVIOURAL_BITS * ui
    if args.bring_up:
        return RESET_RELEASE + (BRING_UP_CYCLES + DRV_SETTLE + READY_SPARE) * word_period
    return FIRST_WORD_MAX + (MIN_COMPARED + SPARE_BITS) * ui


# ============================================================================
# Measurement
# ============================================================================

def logic_start(data, vdd):
    """Time en_drv passes vdd/2 at the lane pin, after checking the logic's status pins."""
    t = data["t"]
    for name in ("dcc_fail", "timeout"):
        if np.any(data[name] > vdd / 2):
            raise MeasureError(f"the logic raised {name}")
    if not data["ready"][-1] > vdd / 2:
        raise MeasureError("the logic never reached ready")
    rising = np.flatnonzero((data["en_drv"][1:] > vdd / 2) & (data["en_drv"][:-1] <= vdd / 2))
    if rising.size != 1:
        raise MeasureError(f"en_drv rose {rising.size} times, expected once")
    return float(t[rising[0] + 1])


def logic_running(data, vdd):
    """Check that the logic raised no fault and kept the driver on after its first output."""
    t = data["t"]
    for name in ("dcc_fail", "timeout"):
        if np.any(data[name] > vdd / 2):
            raise MeasureError(f"the logic raised {name}")
    driven = t >= LOGIC_FIRST_OUTPUT
    if not np.any(driven) or np.any(data["en_drv"][driven] < vdd / 2):
        raise MeasureError("en_drv fell during the run")


def first_word_arrival(data, found, vdd, ui, release):
    """Far-end time of the first PRBS7 bit, and the measured path from the MUX output.

    The first word leaves the serialiser a few ns after its rst falls at
    release, so its first bit is found on the MUX output and carried to the
    far end by the delay measured on a later, all-PRBS7 stretch of the run.
    The MUX output is read from the release on, because the clock buffer
    starts with en_clk and its first edges can be irregular while the
    serialiser is still in reset.
    """
    t = data["t"]
    tap = data["main_p"] - data["main_n"]
    parity = link.launch_parity(t, data["ckp"], tap, ui, found["first_centre"],
                                found["compared"], vdd / 2, TAP_PATH_MAX)
    samples, tapped, _, _ = link.tap_bits(t, data["ckp"], tap, ui, vdd / 2, release, t[-1])
    first_bit = link.first_copy(samples, tapped, prbs.prbs7(PRBS7_PERIOD))
    return first_bit + parity["path_delay"], parity["path_delay"]


def path_figures(data, found, pad, vdd, ui, model, codes):
    t = data["t"]
    tap = data["main_p"] - data["main_n"]
    far = data["farp"] - data["farn"]
    far_parity = link.launch_parity(t, data["ckp"], tap, ui, found["first_centre"],
                                    found["compared"], vdd / 2, TAP_PATH_MAX)
    pad_parity = link.launch_parity(t, data["ckp"], tap, ui, pad["first_centre"],
                                    pad["compared"], vdd / 2, TAP_PATH_MAX)
    setup, hold = link.word_timing(t, data["ck312"], [data[f"w{k}"] for k in range(8)], vdd / 2)

    results = {
        "word_setup_ns": setup * 1e9,
        "word_hold_ns": hold * 1e9,
        "first_parity": far_parity["parity"],
        "tap_to_far_ns": far_parity["path_delay"] * 1e9,
        "evenodd_lane_ps": link.even_odd(t, data["outp"] - data["outn"], pad["first_centre"], ui,
                                         pad["compared"], pad_parity["parity"]) * 1e12,
        "evenodd_far_ps": link.even_odd(t, far, found["first_centre"], ui, found["compared"],
                                        far_parity["parity"]) * 1e12,
    }
    if model is not None:
        model_eye = model_eye_mv(model, found["compared"], far_parity["parity"], codes)
        results["model_eye_mv"] = model_eye
        results["model_error_pct"] = link.model_error_pct(model_eye, found["eye_height"] * 1e3)
        if "evenodd_ps" in model["figures"]:
            results["model_evenodd_ps"] = model["figures"]["evenodd_ps"]
    return results


def compared_bits(args, t, v, settled, t_stop, least=MIN_COMPARED):
    """far_end of a stream against the PRBS7 that the bench or the logic sends.

    The behavioural top's words start from the seed, so they are found by
    alignment. The logic's and the bench's PRBS7 stream is compared from the
    given time at whatever phase it has, and a word ahead of the PRBS7 that is
    still inside that window counts as errors.
    """
    ui = 1.0 / args.rate
    begin = RUN_RELEASE if not (args.behavioural or args.bench_words) else RESET_RELEASE
    if args.behavioural:
        sent = prbs.prbs7(int(t_stop * args.rate) + 8)
        return link.far_end(t, v, ui, begin, settled, t_stop - ui, sent, least)
    return link.far_end(t, v, ui, begin, settled, t_stop - ui,
                        prbs.prbs7(PRBS7_PERIOD), least, period=PRBS7_PERIOD)


def driver_settled(data, t_from):
    return link.settle_time(data["t"], np.abs(data["i_drv"]), t_from, DRIVER_WINDOW,
                            DRIVER_TOLERANCE, DRIVER_TAIL)


def compare_window(args, data, vdd, t_stop):
    """Time from which bits are compared, the driver's settled time, and extra figures."""
    ui = 1.0 / args.rate
    t = data["t"]
    if args.behavioural:
        return RESET_RELEASE + BEHAVIOURAL_SETTLE, RESET_RELEASE + BEHAVIOURAL_SETTLE, {}
    # The lane starts at its operating point, so bits are compared from the
    # first PRBS7 bit at the far end, or from the settled time of the driver
    # current if that is later. The serialiser's start from the reset word
    # moves the driver current by about 2 % while its output common mode
    # follows the data, so the current can settle up to about 20 ns later.
    # The bench's words open with a 1010 preamble, which is not compared.
    if args.bench_words:
        release = RESET_RELEASE
    else:
        logic_running(data, vdd)
        release = ser_release(data, vdd)
    far = data["farp"] - data["farn"]
    late = compared_bits(args, t, far, t_stop - (PRBS7_PERIOD + 4) * ui, t_stop, PRBS7_PERIOD)
    arrival, _ = first_word_arrival(data, late, vdd, ui, release)
    settled = driver_settled(data, 0.0)
    extra = {"first_word_ns": arrival * 1e9,
             "ser_release_to_far_ns": (arrival - release) * 1e9}
    return max(arrival - ui / 2, settled), settled, extra


def ser_release(data, vdd):
    """Time the serialiser's rst pin falls through vdd/2, once after the logic's first output."""
    t, rst = data["t"], data["rst"]
    falling = np.flatnonzero((rst[1:] < vdd / 2) & (rst[:-1] >= vdd / 2) & (t[1:] > LOGIC_FIRST_OUTPUT))
    if falling.size != 1:
        raise MeasureError(f"ser_rst fell {falling.size} times, expected once")
    return float(t[falling[0] + 1])


def measure(args, run_dir, vdd, t_stop, names, model, codes):
    ui = 1.0 / args.rate
    data = wave.read_wrdata(run_dir / "lane_wave.txt", names)
    t = data["t"]
    far = data["farp"] - data["farn"]
    pad_v = data["outp"] - data["outn"]

    start, settled, extra = compare_window(args, data, vdd, t_stop)
    if start >= t_stop - ui:
        raise MeasureError("the run ends before the lane settles")

    found = compared_bits(args, t, far, start, t_stop)
    first, last = found["first_centre"], found["last_centre"]
    span = (t >= first - ui / 2) & (t <= last + ui / 2)
    low = min(data["outp"][span].min(), data["outn"][span].min())

    # every supply current of the slice, and the far-end termination's share
    # of the driver current, which the slice's tails set
    by_block = {name: energy.energy_pj_per_bit(t, data[f"i_{name}"], vdd, args.rate, first, last)
                for name in DOMAINS + ("rx",)}

    results = {
        "errors": found["errors"],
        "bits": found["bits"],
        "eye_height_mv": found["eye_height"] * 1e3,
        "eye_width_ui": found["eye_width_ui"],
        "energy_pj_per_bit": sum(by_block.values()),
        **{f"energy_{name}_pj_per_bit": value for name, value in by_block.items()},
        "latency_bits": found["latency_bits"],
        "settled_ns": settled * 1e9,
        "first_compared_ns": first * 1e9,
        "out_low_min_v": low,
        "post_code": codes[0],
        "dcc_code": codes[1],
        "pre_code": codes[2],
        "swing_code": codes[3],
        **extra,
    }
    if not args.behavioural:
        pad = compared_bits(args, t, pad_v, start, t_stop)
        results.update(path_figures(data, found, pad, vdd, ui, model, codes))

    np.savez_compressed(run_dir / "lane_eye.npz", t=t[span], far=far[span],
                        centre=first, ui=ui, bits=found["bits"], errors=found["errors"],
                        height=found["eye_height"], width=found["eye_width_ui"],
                        rate=args.rate, post=codes[0], dcc=codes[1] >> 1, setting=codes[1],
                        pre=codes[2], swing=codes[3],
                        corner=os.environ.get("SIGNOFF_CORNER", args.local or ""),
                        behavioural=args.behavioural)
    return results


# ============================================================================
# Main
# ============================================================================

def crossing(t, v, threshold, after, rising=True):
    """First time after `after` that v crosses threshold in the given sense."""
    above = v > threshold
    edges = (above[1:] & ~above[:-1]) if rising else (~above[1:] & above[:-1])
    found = np.flatnonzero(edges & (t[1:] > after))
    if found.size == 0:
        sense = "rises" if rising else "falls"
        raise MeasureError(f"no sample after {after * 1e9:.2f} ns where the pin {sense} "
                           f"through {threshold:.3g} V")
    k = int(found[0])
    return float(t[k] + (threshold - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k]))


def measure_bring_up(data, vdd):
    """Wake-up times of the lane from reset, and ready against the settled driver."""
    t = data["t"]
    for name in ("dcc_fail", "timeout"):
        if np.any(data[name] > vdd / 2):
            raise MeasureError(f"the logic raised {name}")
    en_clk = crossing(t, data["en_clk"], vdd / 2, RESET_ASSERT + BRIDGE_EDGE)
    ck312 = crossing(t, data["ck312"], vdd / 2, en_clk)
    en_drv = logic_start(data, vdd)
    ready = crossing(t, data["ready"], vdd / 2, en_drv)
    settled = driver_settled(data, en_drv)
    return {
        "en_clk_ns": en_clk * 1e9,
        "en_clk_to_ck312_ns": (ck312 - en_clk) * 1e9,
        "en_drv_ns": en_drv * 1e9,
        "en_drv_to_settled_ns": (settled - en_drv) * 1e9,
        "en_drv_to_ready_ns": (ready - en_drv) * 1e9,
        "ready_margin_ns": (ready - settled) * 1e9,
    }


def main(argv):
    args = parse_args(argv)
    if args.local:
        folder = "lane-behavioural" if args.behavioural else "lane"
        folder = "lane-words" if args.bench_words else folder
        folder = "bring-up" if args.bring_up else folder
        folder = args.folder or folder
        cells = [] if args.behavioural else CELLS
        extracted = signoff_env.EXTRACTED if args.extracted else None
        header, netlist, run_dir, vdd = signoff_env.local(folder, args.local, cells, extracted)
    else:
        header, netlist, run_dir, vdd = signoff_env.read("lane")
    run_dir.mkdir(parents=True, exist_ok=True)

    # model steps at the corner
    model = None
    if args.behavioural:
        codes = given_codes(args) if args.codes else RESET_CODES
    elif args.bring_up:
        codes = RESET_CODES
    elif args.codes:
        codes = given_codes(args)
    else:
        model = model_steps(header, netlist, run_dir, vdd, args.duty, args.model_only, args.channel)
        if args.model_only:
            for name, value in model["figures"].items():
                figures.emit(name, value)
            cpu.emit()
            return 0
        for name, value in model["cpu"].items():
            figures.emit(name, value)
        figures.emit("target_eye_mv", model["figures"]["target_eye_mv"])
        codes = model_codes(model)
        if args.pre_min is not None:
            codes = pre_min_codes(model, args.pre_min)
        codes = (codes[0] + args.post_offset, *codes[1:])
    check_codes(codes)

    # lane with its logic
    top = ROOT / "circuits" / "tx_lane.sp"
    if args.behavioural:
        top = ROOT / "benches" / "behavioural" / "tx_lane.sp"
        compile_behavioural(run_dir)
    elif args.bench_words:
        compile_words(run_dir)
    else:
        compile_logic(run_dir, *codes, bring_up=args.bring_up)
    if shutil.which("ngspice") is None:
        raise SystemExit("lane: ngspice not found")

    t_stop = stop_time(args)
    deck, names = deck_text(args, header, netlist, vdd, t_stop, top, codes)
    run_ngspice(run_dir, deck)
    try:
        if args.bring_up:
            results = measure_bring_up(wave.read_wrdata(run_dir / "lane_wave.txt", names), vdd)
        else:
            results = measure(args, run_dir, vdd, t_stop, names, model, codes)
    except MeasureError as error:
        raise SystemExit(f"lane: {error}")
    for name, value in results.items():
        figures.emit(name, value)
    if not args.keep:
        (run_dir / "lane_wave.txt").unlink(missing_ok=True)
    cpu.emit()
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
