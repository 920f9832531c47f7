#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# make_channel.py    fit and write the board channel ladders
# ----------------------------------------------------------------------------
import argparse
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, least_squares, lsq_linear

HERE = Path(__file__).resolve().parent
NETLIST = HERE / "channel.sp"
SHORT_NETLIST = HERE / "short.sp"

# ----------------------------------------------------------------------------
# Targets
# ----------------------------------------------------------------------------

Z0          = 50.0            # ohm, each line
F_NYQUIST   = 1.25e9          # Hz
LOSS_DB     = 9.25            # differential insertion loss at F_NYQUIST
SKIN_SHARE  = 0.5             # share of that loss in the series branches
FIT_BAND    = (10e6, 10e9)    # Hz, R(f) and G(f) fits
MATCH_BAND  = (10e6, 5e9)     # Hz, ladder and T line against the distributed line
MATCH_LIMIT = 0.01            # largest |S21 error| over MATCH_BAND
FIT_LIMIT   = 0.02            # largest relative error of R(f) and G(f)
C_BALL      = 150e-15         # F, ball and via at the board end of each package

# short channel: the same packages and stripline, cut to SHORT_LENGTH
SHORT_LENGTH   = 80e-3        # m
SHORT_SECTIONS = 10           # ladder sections of its stripline

# A skin share of one half makes R/L equal G/C at 1.25 GHz, where the ladder
# ahead of a lossless T line then follows the distributed line best. Shares
# of 0.3 or 0.7 double the error over MATCH_BAND.

# The short channel's ladder errors reach the far end with about 9 dB of
# loss at 5 GHz, not the long channel's 28 dB, so its stripline needs
# sections of 8 mm to stay inside MATCH_LIMIT. Four sections of 20 mm, as
# in the long line, leave an error of 0.015 at 5 GHz.

# Branch corners span half a decade beyond FIT_BAND on both sides, so the
# fitted R(f) and G(f) do not sag at the band edges.
CORNERS = np.logspace(6.5, 10.5, 7)


# ----------------------------------------------------------------------------
# Line segments
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Segment:
    tag:       str      # node and element prefix
    title:     str
    length:    float    # m
    delay:     float    # s/m
    rdc:       float    # ohm/m
    rs:        float    # ohm/m/sqrt(Hz)
    tan_delta: float
    sections:  int


# The stripline's rs and tan_delta are solved for LOSS_DB and SKIN_SHARE.
# Both come out three to four times those of a real FR4 stripline, which
# loses only about 3 dB over 25 cm at 1.25 GHz.
SEGMENTS = (
    Segment("a", "switch package trace",   8e-3, 6.0e-9, 45.0, 4.2e-3, 0.010, 1),
    Segment("b", "FR4 stripline",        250e-3, 6.75e-9, 10.0, 0.0,   0.0,   12),
    Segment("c", "retimer package trace",  5e-3, 6.0e-9, 45.0, 4.2e-3, 0.010, 1),
)
STRIPLINE = 1


# ----------------------------------------------------------------------------
# Per-metre networks
# ----------------------------------------------------------------------------

def fit_grid():
    return np.logspace(np.log10(FIT_BAND[0]), np.log10(FIT_BAND[1]), 241)


def branch_weights(target):
    """Non-negative branch values whose summed real parts follow target(f)."""
    f = fit_grid()
    x = f[:, None] / CORNERS[None, :]
    basis = x**2 / (1.0 + x**2)
    y = target(f)
    solution = lsq_linear(basis / y[:, None], np.ones_like(y), bounds=(0.0, np.inf), method="bvls")
    return solution.x


# Unit fits, scaled linearly by rs and by C*tan_delta
UNIT_SKIN = branch_weights(np.sqrt)
UNIT_DIELECTRIC = branch_weights(lambda f: 2 * np.pi * f)


def capacitance(segment):
    return segment.delay / Z0


def skin_branches(segment):
    """Series R || L branches, ohm/m and H/m."""
    r = segment.rs * UNIT_SKIN
    return r, r / (2 * np.pi * CORNERS)


def dielectric_branches(segment):
    """Shunt R-C branches as conductance and capacitance, S/m and F/m."""
    g = capacitance(segment) * segment.tan_delta * UNIT_DIELECTRIC
    return g, g / (2 * np.pi * CORNERS)


def z_series(segment, f):
    s = 2j * np.pi * np.asarray(f, dtype=float)[:, None]
    r, inductance = skin_branches(segment)
    return segment.rdc + np.sum(r * s * inductance / (r + s * inductance), axis=1)


def y_shunt(segment, f):
    s = 2j * np.pi * np.asarray(f, dtype=float)[:, None]
    g, c = dielectric_branches(segment)
    return np.sum(g * s * c / (g + s * c), axis=1)


def bulk(segment):
    """Bulk L and C, per metre, that set Z0 and the delay at F_NYQUIST."""
    omega = 2 * np.pi * F_NYQUIST
    z = z_series(segment, [F_NYQUIST])[0]
    y = y_shunt(segment, [F_NYQUIST])[0]
    inductance = Z0 * segment.delay - z.imag / omega
    c = capacitance(segment) - y.imag / omega
    if inductance <= 0 or c <= 0:
        raise ValueError(f"{segment.title}: branches hold more reactance than the line")
    return inductance, c


def fit_errors(segment):
    f = fit_grid()
    r = z_series(segment, f).real - segment.rdc
    g = y_shunt(segment, f).real
    skin = np.max(np.abs(r / (segment.rs * np.sqrt(f)) - 1)) if segment.rs else 0.0
    dielectric = (np.max(np.abs(g / (2 * np.pi * f * capacitance(segment) * segment.tan_delta) - 1))
                  if segment.tan_delta else 0.0)
    return skin, dielectric


# ----------------------------------------------------------------------------
# Two-port algebra
# ----------------------------------------------------------------------------

def cascade(first, second):
    a1, b1, c1, d1 = first
    a2, b2, c2, d2 = second
    return (a1 * a2 + b1 * c2, a1 * b2 + b1 * d2, c1 * a2 + d1 * c2, c1 * b2 + d1 * d2)


def through(f):
    one = np.ones(len(f), dtype=complex)
    return (one, 0 * one, 0 * one, one)


def shunt(y):
    return (np.ones_like(y), np.zeros_like(y), y, np.ones_like(y))


def s21(abcd):
    a, b, c, d = abcd
    return 2.0 / (a + b / Z0 + c * Z0 + d)


def distributed(segment, f):
    if np.any(np.asarray(f) <= 0):
        raise ValueError("the distributed line is evaluated above 0 Hz only")
    inductance, c = bulk(segment)
    s = 2j * np.pi * np.asarray(f, dtype=float)
    z = z_series(segment, f) + s * inductance
    y = y_shunt(segment, f) + s * c
    gamma_l = np.sqrt(z * y) * segment.length
    zc = np.sqrt(z / y)
    return (np.cosh(gamma_l), zc * np.sinh(gamma_l), np.sinh(gamma_l) / zc, np.cosh(gamma_l))


def t_line(f, delay):
    theta = 2 * np.pi * np.asarray(f, dtype=float) * delay
    return (np.cos(theta) + 0j, 1j * Z0 * np.sin(theta), 1j * np.sin(theta) / Z0, np.cos(theta) + 0j)


def lumped(segment, f, delay, l_bulk):
    """Ladder of series-then-shunt sections, then the lossless T line."""
    step = segment.length / segment.sections
    s = 2j * np.pi * np.asarray(f, dtype=float)
    z = z_series(segment, f) * step + s * l_bulk / segment.sections
    y = y_shunt(segment, f) * step
    section = (1 + z * y, z, y, np.ones_like(z))
    result = through(f)
    for _ in range(segment.sections):
        result = cascade(result, section)
    return cascade(result, t_line(f, delay))


# ----------------------------------------------------------------------------
# Delay split
# ----------------------------------------------------------------------------

def match_grid():
    return np.linspace(MATCH_BAND[0], MATCH_BAND[1], 250)


def fit_split(segment):
    """T line delay and the ladder's bulk inductance, fitted on S21 in MATCH_BAND.

    The branches hold part of the line's L and C (internal inductance and the
    dielectric's dispersion), so about a fifth of the stripline's delay stays
    in the ladder. The ladder gets no bulk capacitance, because the dielectric
    branches already hold more than its share.
    """
    f = match_grid()
    target = s21(distributed(segment, f))
    inductance, c = bulk(segment)
    delay = 0.97 * segment.length * min(inductance / Z0, c * Z0)
    start = [delay * 1e9, (inductance * segment.length - Z0 * delay) * 1e9]

    def residual(p):
        error = s21(lumped(segment, f, p[0] * 1e-9, p[1] * 1e-9)) - target
        return np.concatenate([error.real, error.imag])

    result = least_squares(residual, start, bounds=([0.0, 0.0], [np.inf, np.inf]))
    if not result.success:
        raise ValueError(f"{segment.title}: delay split did not converge")
    return result.x[0] * 1e-9, result.x[1] * 1e-9


# ----------------------------------------------------------------------------
# Whole channel, one line
# ----------------------------------------------------------------------------

def channel_abcd(segments, splits, f, model=True):
    f = np.asarray(f, dtype=float)
    ball = shunt(2j * np.pi * f * C_BALL)
    result = through(f)
    for index, segment in enumerate(segments):
        if model:
            part = lumped(segment, f, *splits[index])
        else:
            part = distributed(segment, f)
        result = cascade(result, part)
        if index < len(segments) - 1:
            result = cascade(result, ball)
    return result


def loss_db(segments, splits, frequency=F_NYQUIST):
    return -20 * np.log10(abs(s21(channel_abcd(segments, splits, [frequency]))[0]))


def attenuation(segments, frequency=F_NYQUIST):
    """Series and shunt attenuation in nepers at frequency, from the fitted branches."""
    series = sum(z_series(s, [frequency])[0].real * s.length / (2 * Z0) for s in segments)
    parallel = sum(y_shunt(s, [frequency])[0].real * s.length * Z0 / 2 for s in segments)
    return series, parallel


def skin_share(segments, frequency=F_NYQUIST):
    series, parallel = attenuation(segments, frequency)
    return series / (series + parallel)


def match_error(segments, splits):
    f = match_grid()
    error = np.abs(s21(channel_abcd(segments, splits, f)) - s21(channel_abcd(segments, splits, f, False)))
    return float(error.max()), float(f[error.argmax()])


# ----------------------------------------------------------------------------
# Solving the stripline
# ----------------------------------------------------------------------------

def stripline_for(segments, total):
    """Stripline rs and tan_delta for a total attenuation (Np) at F_NYQUIST."""
    others = [s for i, s in enumerate(segments) if i != STRIPLINE]
    series_others, parallel_others = attenuation(others)
    strip = segments[STRIPLINE]

    series = SKIN_SHARE * (total + series_others + parallel_others) - series_others
    parallel = total - series
    if series <= 0 or parallel <= 0:
        raise ValueError(f"no split of {total:.3f} Np gives a skin share of {SKIN_SHARE}")

    unit = replace(strip, rdc=0.0, rs=1.0, tan_delta=1.0)
    rs = (2 * Z0 * series / strip.length - strip.rdc) / z_series(unit, [F_NYQUIST])[0].real
    tan_delta = 2 * parallel / (Z0 * strip.length * y_shunt(unit, [F_NYQUIST])[0].real)
    result = list(segments)
    result[STRIPLINE] = replace(strip, rs=rs, tan_delta=tan_delta)
    return tuple(result)


def solve(segments=SEGMENTS):
    def excess(total):
        trial = stripline_for(segments, total)
        return loss_db(trial, [fit_split(s) for s in trial]) - LOSS_DB

    total = brentq(excess, 0.5, 1.5, xtol=1e-5)
    final = stripline_for(segments, total)
    return final, [fit_split(s) for s in final]


def shorten(segments, length=SHORT_LENGTH, sections=SHORT_SECTIONS):
    """The same channel with its solved stripline cut to length, split refitted."""
    result = list(segments)
    result[STRIPLINE] = replace(segments[STRIPLINE], length=length, sections=sections)
    result = tuple(result)
    return result, [fit_split(s) for s in result]


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def value(number):
    return f"{number:.6g}"


def line_elements(line, segments, splits):
    """Element rows (name, node, node, value) of one line, inp side first."""
    rows = []
    node = f"in{line}"
    for index, (segment, (delay, l_bulk)) in enumerate(zip(segments, splits)):
        step = segment.length / segment.sections
        r_skin, l_skin = skin_branches(segment)
        g_diel, c_diel = dielectric_branches(segment)
        for section in range(1, segment.sections + 1):
            base = f"{line}{segment.tag}{section}"
            rows.append((f"R{base}dc", node, f"{base}_0", value(segment.rdc * step)))
            rows.append((f"L{base}", f"{base}_0", f"{base}_1", value(l_bulk / segment.sections)))
            for k, (r, inductance) in enumerate(zip(r_skin, l_skin), 1):
                left, right = f"{base}_{k}", f"{base}_{k + 1}"
                rows.append((f"R{base}s{k}", left, right, value(r * step)))
                rows.append((f"L{base}s{k}", left, right, value(inductance * step)))
            node = f"{base}_{len(r_skin) + 1}"
            for k, (g, c) in enumerate(zip(g_diel, c_diel), 1):
                rows.append((f"R{base}d{k}", node, f"{base}d{k}", value(1.0 / (g * step))))
                rows.append((f"C{base}d{k}", f"{base}d{k}", "0", value(c * step)))
        last = index == len(segments) - 1
        far = f"out{line}" if last else f"{line}{segment.tag}t"
        rows.append((f"T{line}{segment.tag}", node, "0", far, "0",
                     f"z0={value(Z0)} td={value(delay)} rel=10"))
        if not last:
            rows.append((f"C{line}{segment.tag}ball", far, "0", value(C_BALL)))
        node = far
    return rows


def netlist(segments, splits, banner="channel.sp    board channel, two uncoupled 50 ohm lines"):
    lines = [
        "* generated by channel/make_channel.py; do not edit by hand",
        "* ----------------------------------------------------------------------------",
        f"* {banner}",
        "* ----------------------------------------------------------------------------",
        "",
    ]

    lines.append("* segments, each a ladder of series R || L and shunt R-C sections, then a T line")
    lines.append(f"* {'':22} {'length':>7} {'delay':>6} {'rdc':>6} {'rs':>9} {'tan_d':>7}"
                 f" {'sections':>8} {'t line':>8} {'ladder L':>8}")
    lines.append(f"* {'':22} {'mm':>7} {'ps/mm':>6} {'ohm/m':>6} {'ohm/m/rHz':>9} {'':>7}"
                 f" {'':>8} {'ps':>8} {'nH':>8}")
    for segment, (delay, l_bulk) in zip(segments, splits):
        lines.append(f"* {segment.title:22} {segment.length * 1e3:7.1f} {segment.delay * 1e9:6.2f}"
                     f" {segment.rdc:6.1f} {segment.rs:9.3e} {segment.tan_delta:7.4f}"
                     f" {segment.sections:8d} {delay * 1e12:8.2f} {l_bulk * 1e9:8.3f}")
    lines.append(f"* ball and via {C_BALL * 1e15:.0f} fF at the board end of each package trace")
    lines.append(f"* loss {loss_db(segments, splits):.3f} dB at 1.25 GHz, skin share {skin_share(segments):.3f}")
    lines.append("")

    lines.append(".subckt channel inp inn outp outn")
    for line in ("p", "n"):
        lines.append("")
        lines.append(f"* line {line}")
        rows = line_elements(line, segments, splits)
        for row in rows:
            name, *rest = row
            lines.append(f"{name:10} " + " ".join(f"{item:8}" for item in rest).rstrip())
    lines.append("")
    lines.append(".ends channel")
    return "\n".join(lines) + "\n"


def element_count(text):
    body = text.split(".subckt", 1)[1].split(".ends", 1)[0]
    return sum(1 for row in body.splitlines()[1:] if row[:1].isalpha())


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def build():
    """Both channels as {path: (segments, splits, netlist text)}."""
    segments, splits = solve()
    short, short_splits = shorten(segments)
    return {
        NETLIST: (segments, splits, netlist(segments, splits)),
        SHORT_NETLIST: (short, short_splits,
                        netlist(short, short_splits, f"short.sp    short board channel, "
                                f"{SHORT_LENGTH * 1e3:.0f} mm of the same stripline")),
    }


def report(path, segments, splits, text):
    """Print the fit of one channel; return its failures."""
    failures = []
    print(f"{path.name}")
    for segment in segments:
        skin, dielectric = fit_errors(segment)
        print(f"  {segment.title:22} R(f) fit {skin:.4f}  G(f) fit {dielectric:.4f}")
        if max(skin, dielectric) > FIT_LIMIT:
            failures.append(f"{path.name}, {segment.title}: fit error above {FIT_LIMIT}")
    error, at = match_error(segments, splits)
    print(f"  ladder against distributed line: |dS21| {error:.4f} at {at / 1e9:.2f} GHz")
    if error > MATCH_LIMIT:
        failures.append(f"{path.name}: ladder error {error:.4f} above {MATCH_LIMIT}")
    strip = segments[STRIPLINE]
    print(f"  stripline {strip.length * 1e3:.0f} mm, rs {strip.rs:.4g} ohm/m/sqrt(Hz), "
          f"tan_delta {strip.tan_delta:.4f}")
    print(f"  loss {loss_db(segments, splits):.4f} dB at 1.25 GHz, "
          f"{loss_db(segments, splits, F_NYQUIST / 2):.4f} dB at 625 MHz")
    print(f"  skin share {skin_share(segments):.4f}, elements {element_count(text)}")
    return failures


def main(argv):
    parser = argparse.ArgumentParser(description="fit and write channel/channel.sp and channel/short.sp")
    parser.add_argument("--check", action="store_true",
                        help="fail when a channel file differs from a fresh fit")
    args = parser.parse_args(argv)

    failures = []
    for path, (segments, splits, text) in build().items():
        failures += report(path, segments, splits, text)
        if args.check:
            if not path.is_file() or path.read_text() != text:
                failures.append(f"{path} differs from a fresh fit")
        else:
            path.write_text(text)

    for failure in failures:
        print(f"make_channel: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
