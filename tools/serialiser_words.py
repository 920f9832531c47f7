#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# serialiser_words.py    word sources for the serialiser testbench
# ----------------------------------------------------------------------------
"""Write the PWL word sources of the serialiser testbenches.

Usage: tools/serialiser_words.py [OUTPUT]
       tools/serialiser_words.py --window FALL_DELAY_PS OUTPUT

The first form writes benches/blocks/serialiser_words.inc (the default
OUTPUT). The second writes the aperture sweep of serialiser_window_tb.sp,
timed from the corner's measured delay from ckp to the ck312 falling edge.
"""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# bench timing, ns
CLOCK_PERIOD = 0.8
FIRST_EDGE   = 0.22
RESET_FALL   = 3.0
CK312_DELAY  = 0.29
WORD_LAG     = 0.4
EDGE         = 0.04
SOURCE_OHMS  = 200

# ckp rising edges from the reset release to the first ck312 rise
RELEASE_EDGES = 3

LONE_ONE = 0x20

# aperture sweep, ps of setup or hold at the ck312 falling edge
SETUP_PS   = (40, 0, -40, -80, -120, -160)
HOLD_PS    = (320, 240, 160, 120, 80, 40)
LONG_PS    = 1000
SWEEP_WORD = 0x55


def prbs7_bits(count, seed=0x7F):
    register, bits = seed, []
    for _ in range(count):
        out = ((register >> 6) ^ (register >> 5)) & 1
        register = ((register << 1) | out) & 0x7F
        bits.append(out)
    return bits


def pack_words(bits):
    return [sum(bit << i for i, bit in enumerate(bits[k:k + 8])) for k in range(0, len(bits) - 7, 8)]


def bench_words():
    """Words in the order the bench presents them after reset."""
    return [0x00, LONE_ONE, 0x00] + pack_words(prbs7_bits(128)) + [0x00, 0x00]


def first_ck312_rise():
    """Expected ck312 rise: third ckp rising edge after the reset release."""
    edges_before = int((RESET_FALL - FIRST_EDGE) // CLOCK_PERIOD) + 1
    return FIRST_EDGE + (edges_before + RELEASE_EDGES - 1) * CLOCK_PERIOD + CK312_DELAY


def window_plan():
    """(word, background, setup ps, hold ps) for each ck312 falling edge after reset."""
    plan = [(0x00, 0x00, LONG_PS, LONG_PS)]
    for setup in SETUP_PS:
        plan += [(SWEEP_WORD, 0x00, setup, LONG_PS), (SWEEP_WORD, 0xFF, setup, LONG_PS)]
    for hold in HOLD_PS:
        plan += [(SWEEP_WORD, 0x00, LONG_PS, hold), (SWEEP_WORD, 0xFF, LONG_PS, hold)]
    return plan + [(0x00, 0x00, LONG_PS, LONG_PS)]


def window_lines(plan, fall_delay_ps):
    first_fall = first_ck312_rise() - CK312_DELAY + 2 * CLOCK_PERIOD + fall_delay_ps / 1000
    lines = []
    for bit in range(8):
        changes = []
        for index, (word, background, setup, hold) in enumerate(plan):
            fall = first_fall + index * 4 * CLOCK_PERIOD
            changes += [(fall - 2 * CLOCK_PERIOD, (background >> bit) & 1),
                        (fall - setup / 1000, (word >> bit) & 1),
                        (fall + hold / 1000, (background >> bit) & 1)]
        points, level = ["0 0"], 0
        for t, new in changes:
            if new != level:
                points.append(f"{t - EDGE / 2:.3f}n {{{level}*vdd}}")
                points.append(f"{t + EDGE / 2:.3f}n {{{new}*vdd}}")
                level = new
        lines.append(f"Vw{bit} sw{bit} 0 PWL({' '.join(points)})")
        lines.append(f"Rw{bit} sw{bit} w{bit} {SOURCE_OHMS}")
    return lines


def pwl_lines(words):
    start = first_ck312_rise() + WORD_LAG
    lines = []
    for bit in range(8):
        points, level = ["0 0"], 0
        for index, word in enumerate(words):
            new = (word >> bit) & 1
            if new != level:
                t = start + index * 4 * CLOCK_PERIOD
                points.append(f"{t - EDGE / 2:.3f}n {{{level}*vdd}}")
                points.append(f"{t + EDGE / 2:.3f}n {{{new}*vdd}}")
                level = new
        lines.append(f"Vw{bit} sw{bit} 0 PWL({' '.join(points)})")
        lines.append(f"Rw{bit} sw{bit} w{bit} {SOURCE_OHMS}")
    return lines


def main(argv):
    if len(argv) == 4 and argv[1] == "--window":
        target, body = Path(argv[3]), window_lines(window_plan(), float(argv[2]))
    elif len(argv) <= 2:
        target = Path(argv[1]) if len(argv) > 1 else ROOT / "benches/blocks/serialiser_words.inc"
        body = pwl_lines(bench_words())
    else:
        raise SystemExit(__doc__)
    header = ["* " + "-" * 76,
              f"* {target.name}    word sources for the serialiser testbench",
              "* " + "-" * 76,
              "* written by tools/serialiser_words.py", ""]
    target.write_text("\n".join(header + body) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
