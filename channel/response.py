# ----------------------------------------------------------------------------
# response.py    channel loss, delay and pulse measurements
# ----------------------------------------------------------------------------
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from txmeas.errors import MeasureError, positive, trace, vector, within  # noqa: E402

# Pulse check limits. On this channel the transient and the inverse FFT agree
# to a few parts in 1e5 of the peak. 1 % of the peak and 2 ps leave room for
# another ngspice release and still fail a ladder or T line that behaves
# differently in the time domain.
PULSE_TOLERANCE     = 0.01      # of the peak, for the peak and every post-cursor
PEAK_TIME_TOLERANCE = 2e-12     # s
POST_CURSORS        = 3


# ----------------------------------------------------------------------------
# Frequency domain
# ----------------------------------------------------------------------------

def sweep(f, h, name="s21"):
    """Checked frequency and complex response arrays."""
    f = vector(f, "frequency", least=2)
    h = vector(h, name, least=2, dtype=complex)
    if f.size != h.size:
        raise MeasureError(f"frequency has {f.size} points but {name} has {h.size}")
    if np.any(np.diff(f) <= 0.0) or f[0] < 0.0:
        raise MeasureError("frequency must rise from 0 Hz or above")
    return f, h


def differential_s21(v_p, v_n, emf):
    """S21dd with 50 ohm per side at both ends, from the far-end nodes and the driving EMF."""
    emf = positive(emf, "emf")
    v_p = vector(v_p, "v_p", dtype=complex)
    v_n = vector(v_n, "v_n", dtype=complex)
    if v_p.size != v_n.size:
        raise MeasureError(f"v_p has {v_p.size} points but v_n has {v_n.size}")
    return 2.0 * (v_p - v_n) / emf


def insertion_loss_db(f, s21, at):
    """Insertion loss in dB (positive) at frequency at, interpolated in dB."""
    f, s21 = sweep(f, s21)
    at = positive(at, "frequency")
    within([at], f, "frequency")
    magnitude = np.abs(s21)
    if np.any(magnitude <= 0.0):
        raise MeasureError("s21 is zero at some frequency")
    return float(-np.interp(at, f, 20.0 * np.log10(magnitude)))


def phase_delay(f, s21, at):
    """Phase delay at frequency at, with the phase unwrapped from the first point."""
    f, s21 = sweep(f, s21)
    at = positive(at, "frequency")
    within([at], f, "frequency")
    phase = np.angle(s21)
    if abs(phase[0]) > np.pi / 2:
        raise MeasureError(f"phase {phase[0]:.3f} rad at {f[0]:.4g} Hz is too large to start unwrapping")
    steps = np.angle(s21[1:] / s21[:-1])
    if np.any(np.abs(steps) > np.pi / 2):
        raise MeasureError("the sweep is too coarse to unwrap the phase")
    unwrapped = np.concatenate([[phase[0]], phase[0] + np.cumsum(steps)])
    return float(-np.interp(at, f, unwrapped) / (2 * np.pi * at))


# ----------------------------------------------------------------------------
# Ladder netlist
# ----------------------------------------------------------------------------

ROW = re.compile(r"^([RLC])(p[a-z]\d+)(dc|s\d+|d\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.IGNORECASE)


def series_share(path, frequency, z0=50.0):
    """Share of line p's attenuation in its series branches at frequency.

    Rows named R<line><segment><section>dc, R/L ...s<k> (series R || L) and
    R/C ...d<k> (shunt R-C) are read. Bulk L, ball C and T lines are lossless.
    """
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    frequency = positive(frequency, "frequency")
    s = 2j * np.pi * frequency

    values = {}
    for row in text.splitlines():
        match = ROW.match(row)
        if match:
            kind, base, branch = match.group(1).upper(), match.group(2), match.group(3)
            try:
                values[(kind, base, branch)] = float(match.group(6))
            except ValueError:
                raise MeasureError(f"{path}: bad value in {row!r}") from None

    series = 0.0
    shunt = 0.0
    for (kind, base, branch), number in values.items():
        if number <= 0.0 or not np.isfinite(number):
            raise MeasureError(f"{path}: {kind}{base}{branch} is {number}")
        if kind != "R":
            continue
        if branch == "dc":
            series += number
        elif branch.startswith("s"):
            inductance = values.get(("L", base, branch))
            if inductance is None:
                raise MeasureError(f"{path}: R{base}{branch} has no inductor")
            series += (number * s * inductance / (number + s * inductance)).real
        else:
            c = values.get(("C", base, branch))
            if c is None:
                raise MeasureError(f"{path}: R{base}{branch} has no capacitor")
            shunt += (1.0 / (number + 1.0 / (s * c))).real
    if series <= 0.0 or shunt <= 0.0:
        raise MeasureError(f"{path} holds no series and shunt loss branches for line p")

    series_np = series / (2 * z0)
    shunt_np = shunt * z0 / 2
    return series_np / (series_np + shunt_np)


# ----------------------------------------------------------------------------
# Pulse through S21
# ----------------------------------------------------------------------------

def trapezoid_spectrum(f, amplitude, delay, edge, flat):
    """Spectrum of a PULSE(0 amplitude delay edge edge flat) source."""
    f = np.asarray(f, dtype=float)
    width = edge + flat
    return (amplitude * width * np.sinc(f * width) * np.sinc(f * edge)
            * np.exp(-2j * np.pi * f * (delay + edge + flat / 2)))


def pulse_response(f, h, amplitude, delay, edge, flat, t_stop, dt):
    """Pulse through transfer h(f) by inverse FFT, on a grid of step dt up to t_stop.

    f must run from 0 Hz in equal steps. Above the last point h is taken as 0.
    """
    f, h = sweep(f, h, "h")
    if f[0] != 0.0:
        raise MeasureError(f"the sweep starts at {f[0]:.4g} Hz, not 0 Hz")
    df = f[1] - f[0]
    if np.max(np.abs(np.diff(f) - df)) > 1e-6 * df:
        raise MeasureError("the sweep is not in equal steps")
    t_stop = positive(t_stop, "t_stop")
    dt = positive(dt, "dt")
    if t_stop >= 0.5 / df:
        raise MeasureError(f"t_stop {t_stop:.4g} s needs a finer sweep than {df:.4g} Hz")

    points = max(2 * (f.size - 1), int(np.ceil(1.0 / (df * dt))))
    points += points % 2
    spectrum = h * trapezoid_spectrum(f, amplitude, delay, edge, flat)
    v = np.fft.irfft(spectrum, points) * points * df
    t = np.arange(points) / (points * df)
    keep = t <= t_stop
    return t[keep], v[keep]


# ----------------------------------------------------------------------------
# Cursors
# ----------------------------------------------------------------------------

def cursors(t, v, ui, count=POST_CURSORS):
    """Peak, its time and count post-cursors at the peak time plus k UI."""
    t, v = trace(t, v)
    ui = positive(ui, "ui")
    index = int(np.argmax(v))
    if index == 0 or index == t.size - 1:
        raise MeasureError("the pulse peaks at the edge of the data")

    # Vertex of a parabola through the greatest sample and its neighbours
    near = slice(max(index - 2, 0), min(index + 3, t.size))
    centre = t[index]
    a, b, c = np.polyfit(t[near] - centre, v[near], 2)
    if a < 0.0 and abs(b / (2 * a)) < t[near][-1] - t[near][0]:
        t_peak = centre - b / (2 * a)
        peak = c - b * b / (4 * a)
    else:
        t_peak, peak = centre, v[index]
    if peak <= 0.0:
        raise MeasureError("the pulse has no positive peak")

    times = t_peak + ui * np.arange(1, count + 1)
    within(times, t, "post-cursor time")
    return {"peak": float(peak), "t_peak": float(t_peak), "post": [float(x) for x in np.interp(times, t, v)]}


def pulse_mismatch(reference, other):
    """Worst cursor difference as a fraction of the reference peak, its cursor and the peak time difference."""
    for name, item in (("reference", reference), ("other", other)):
        if set(item) != {"peak", "t_peak", "post"}:
            raise MeasureError(f"{name} is not a cursor set")
    if len(reference["post"]) != len(other["post"]) or not reference["post"]:
        raise MeasureError("the cursor sets differ in length")
    scale = positive(reference["peak"], "reference peak")

    names = ["peak"] + [f"post{k}" for k in range(1, len(reference["post"]) + 1)]
    first = [reference["peak"]] + list(reference["post"])
    second = [other["peak"]] + list(other["post"])
    errors = [abs(x - y) / scale for x, y in zip(first, second)]
    worst = int(np.argmax(errors))
    return errors[worst], names[worst], abs(reference["t_peak"] - other["t_peak"])
