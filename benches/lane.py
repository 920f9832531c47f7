#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# lane.py    whole transistor lane through pads and channel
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

from txmeas import energy, figures, link, prbs, wave  # noqa: E402
from txmeas.errors import MeasureError  # noqa: E402

# ---- bench settings ---------------------------------------------------------
CLOCK_SWING = 0.8          # V, open-circuit per side, through 50 ohm
CLOCK_EDGE_2080 = 60e-12   # s
RESET_RELEASE = 3.62e-9    # s, midway between two ckp rising edges at the serialiser
PREAMBLE_WORDS = 6         # 1010 words ahead of the first PRBS word
MIN_COMPARED = 254         # two PRBS7 periods, so every pattern meets both half-rate paths
WORD_SOURCE_OHMS = 200     # real source impedance of the word and control pins
BRIDGE_DELAY = 20e-12      # explicit; the XSPICE defaults are 1 ns

# ngspice skips a bad element line with a warning ending in "ignored" and
# still exits 0, so that warning fails the run as an error does.
LOG_FAILURES = ("error", "fatal", "doanalyses", "aborted", "timestep too small",
                "could not find", "unknown subckt", "no such", "not a valid", "ignored")


def parse_args(argv):
    parser = argparse.ArgumentParser(description="transistor lane bench")
    parser.add_argument("--rate", type=float, default=2.5e9, help="bit rate, b/s")
    parser.add_argument("--bits", type=int, default=360, help="bits simulated after reset")
    parser.add_argument("--duty", type=float, default=0.45, help="input clock duty")
    parser.add_argument("--post", type=int, default=10, help="post-tap code 0..15")
    parser.add_argument("--dcc", type=int, default=16, help="duty code 0..31")
    parser.add_argument("--settle", type=float, default=20e-9,
                        help="time after reset before bits are sampled, s")
    parser.add_argument("--channel", default=str(ROOT / "channel" / "channel.sp"),
                        help="channel subcircuit file")
    parser.add_argument("--keep", action="store_true", help="keep the waveform file")
    parser.add_argument("--local", metavar="CORNER",
                        help="run outside signoff at this locked corner, in build/lane/CORNER")
    parser.add_argument("--behavioural", action="store_true",
                        help="with --local, the behavioural top of benches/behavioural")
    return parser.parse_args(argv)


DOMAINS = ("bias", "clk", "ser", "mux", "pre", "drv")
CELLS = ("bias", "clkbuf", "serialiser", "mux", "predriver", "driver", "pad")


def local_environment(corner, behavioural):
    sys.path.insert(0, str(ROOT / "tools"))
    from corner import corner_header, spiceinit

    run_dir = ROOT / "build" / ("lane-behavioural" if behavioural else "lane") / corner
    run_dir.mkdir(parents=True, exist_ok=True)
    header_text, settings = corner_header(corner)
    header = run_dir / "header.spice"
    header.write_text(header_text)
    netlist = run_dir / "cells.spice"
    if behavioural:
        netlist.write_text("* behavioural top holds every cell\n")
    else:
        netlist.write_text("".join((ROOT / "circuits" / f"{cell}.sp").read_text() for cell in CELLS))
    (run_dir / ".spiceinit").write_text(spiceinit())
    return header, netlist, run_dir, float(settings["vdd"])


def environment():
    needed = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"lane: missing environment {', '.join(missing)}")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(os.environ[name]).is_file():
            raise SystemExit(f"lane: {name} names no file")
    return (Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
            Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]))


def level(bit, vdd):
    return vdd if bit else 0.0


def deck_text(args, header, netlist, vdd, t_stop, top):
    ui = 1.0 / args.rate
    period = 2 * ui
    edge = CLOCK_EDGE_2080 / 0.6
    high_time = args.duty * period
    flat = high_time - edge
    low = vdd - CLOCK_SWING
    delay = 0.5e-9
    step = ui / 20

    dcc_bits = [(args.dcc >> k) & 1 for k in range(5)]
    post_bits = [(args.post >> k) & 1 for k in range(4)]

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
        "* bench clock, 50 ohm per side",
        f"Vckp  ckp_src 0 PULSE({low} {vdd} {delay} {edge} {edge} {flat} {period})",
        f"Vckn  ckn_src 0 PULSE({vdd} {low} {delay} {edge} {edge} {flat} {period})",
        "Rckp  ckp_src ckin_p 50",
        "Rckn  ckn_src ckin_n 50",
        "",
        "* reference current into the bias cell",
        "Iref  vdd_bias iref 100u",
        "",
        "* reset and static controls",
        f"Vrst  rst_src 0 PWL(0 {vdd} {RESET_RELEASE} {vdd} {RESET_RELEASE + 100e-12} 0)",
        f"Rrst  rst_src rst {WORD_SOURCE_OHMS}",
        f"Ven   en_src 0 {vdd}",
        f"Renc  en_src en_clk {WORD_SOURCE_OHMS}",
        f"Rend  en_src en_drv {WORD_SOURCE_OHMS}",
    ]
    for index, bit in enumerate(dcc_bits):
        lines.append(f"Vdcc{index} dcc{index} 0 {level(bit, vdd)}")
    lines.append("Vdcch dcc_half 0 0")
    for index, bit in enumerate(post_bits):
        lines.append(f"Vpost{index} post{index} 0 {level(bit, vdd)}")

    half = vdd / 2
    word_nets = " ".join(f"wd{k}" for k in range(7, -1, -1))
    word_analog = " ".join(f"wa{k}" for k in range(7, -1, -1))
    word_source = [
        "",
        "* word source on ck312; d_cosim lists vector bits MSB first",
        "Cck312 ck312 0 20f",
        "aword_clk [ck312] [ck312_d] word_adc",
        f".model word_adc adc_bridge(in_low={half} in_high={half} "
        f"rise_delay={BRIDGE_DELAY} fall_delay={BRIDGE_DELAY})",
        f"aword [ck312_d] [{word_nets}] null word_source",
        f'.model word_source d_cosim simulation="ivlng" sim_args=["lane_words"] delay={BRIDGE_DELAY}',
        f"aword_dac [{word_nets}] [{word_analog}] word_dac",
        f".model word_dac dac_bridge(out_low=0 out_high={vdd} out_undef={half} "
        f"input_load=1f t_rise={CLOCK_EDGE_2080 / 0.6} t_fall={CLOCK_EDGE_2080 / 0.6})",
    ]
    word_source += [f"Rw{k} wa{k} w{k} {WORD_SOURCE_OHMS}" for k in range(8)]
    if not args.behavioural:
        lines += word_source

    words = " ".join(f"w{k}" for k in range(8))
    lines += [
        "",
        "* lane, channel and bench receiver",
        f"Xlane ckin_p ckin_n iref rst {words} ck312",
        "+ dcc0 dcc1 dcc2 dcc3 dcc4 dcc_half en_clk en_drv post0 post1 post2 post3",
        "+ outp outn " + " ".join(f"vdd_{domain}" for domain in DOMAINS) + " 0 tx_lane",
        "Xchan outp outn farp farn channel",
        "Rrxp farp vddrx 50",
        "Rrxn farn vddrx 50",
        "Crxp farp 0 200f",
        "Crxn farn 0 200f",
        "",
        "* The word source needs no event accuracy (1.6 ns of setup), so XSPICE's",
        "* trtol of 1 is lifted back to the analog default; it tripled the run time.",
        ".option xtrtol=7",
        "",
        ".control",
        "set num_threads=1",
        f"tran {step} {t_stop}",
        "rusage all",
        "wrdata lane_wave.txt v(farp) v(farn) v(outp) v(outn) "
        + " ".join(f"i(V{domain})" for domain in DOMAINS) + " i(Vrx)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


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


def measure(args, run_dir, vdd, t_stop):
    ui = 1.0 / args.rate
    data = wave.read_wrdata(run_dir / "lane_wave.txt",
                            ["farp", "farn", "outp", "outn"] + [f"i_{domain}" for domain in DOMAINS]
                            + ["i_rx"])
    t = data["t"]
    far = data["farp"] - data["farn"]

    words = int(t_stop * args.rate / 8) + 2
    sent = prbs.prbs7(8 * words)
    found = link.far_end(t, far, ui, RESET_RELEASE, RESET_RELEASE + args.settle, t_stop - ui,
                         sent, MIN_COMPARED)
    first, last = found["first_centre"], found["last_centre"]
    span = (t >= first - ui / 2) & (t <= last + ui / 2)
    low = min(data["outp"][span].min(), data["outn"][span].min())

    # every supply current of the slice, and the far-end termination's share
    # of the driver current, which the slice's tails set
    by_block = {name: energy.energy_pj_per_bit(t, data[f"i_{name}"], vdd, args.rate,
                                               first, last)
                for name in DOMAINS + ("rx",)}
    pj = sum(by_block.values())

    np.savez_compressed(run_dir / "lane_eye.npz", t=t[span], far=far[span],
                        centre=first, ui=ui, bits=found["bits"], errors=found["errors"],
                        height=found["eye_height"], width=found["eye_width_ui"],
                        rate=args.rate, post=args.post, dcc=args.dcc,
                        corner=os.environ.get("SIGNOFF_CORNER", args.local or ""),
                        behavioural=args.behavioural)
    return {
        "errors": found["errors"],
        "bits": found["bits"],
        "eye_height_mv": found["eye_height"] * 1e3,
        "eye_width_ui": found["eye_width_ui"],
        "energy_pj_per_bit": pj,
        **{f"energy_{name}_pj_per_bit": value for name, value in by_block.items()},
        "latency_bits": found["latency_bits"],
        "first_compared_ns": first * 1e9,
        "out_low_min_v": low,
    }


def main(argv):
    args = parse_args(argv)
    if args.local:
        header, netlist, run_dir, vdd = local_environment(args.local, args.behavioural)
    else:
        header, netlist, run_dir, vdd = environment()
    run_dir.mkdir(parents=True, exist_ok=True)
    top = ROOT / "circuits" / "tx_lane.sp"
    if args.behavioural:
        top = ROOT / "benches" / "behavioural" / "tx_lane.sp"
        code = subprocess.call(["iverilog", "-o", str(run_dir / "lane_serial"), "-s", "lane_serial",
                                str(ROOT / "benches" / "behavioural" / "lane_serial.v"),
                                str(ROOT / "benches" / "lane_words.v")])
        if code != 0:
            raise SystemExit("lane: iverilog failed on the behavioural serialiser")

    source = ROOT / "benches" / "lane_words.v"
    compiled = run_dir / "lane_words"
    code = subprocess.call(["iverilog", "-g2012", f"-Plane_words.PREAMBLE={PREAMBLE_WORDS}", "-o", str(compiled),
                            str(source)])
    if code != 0 or not compiled.is_file():
        raise SystemExit("lane: iverilog failed on the word source")
    if shutil.which("ngspice") is None:
        raise SystemExit("lane: ngspice not found")

    t_stop = RESET_RELEASE + args.bits / args.rate
    run_ngspice(run_dir, deck_text(args, header, netlist, vdd, t_stop, top))
    try:
        results = measure(args, run_dir, vdd, t_stop)
    except MeasureError as error:
        raise SystemExit(f"lane: {error}")
    for name, value in results.items():
        figures.emit(name, value)
    if not args.keep:
        (run_dir / "lane_wave.txt").unlink(missing_ok=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
