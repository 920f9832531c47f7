# ----------------------------------------------------------------------------
# link.py    far-end bit check and eye of a lane run
# ----------------------------------------------------------------------------

import numpy as np

from . import bits, eye
from .errors import MeasureError, bit_list, integer, positive, real, trace, vector, within

LEAST_CROSSINGS = 20


def centre_phase(crossings, ui):
    """Eye centre as a phase in [0, ui): half a UI after the circular mean crossing."""
    crossings = np.asarray(crossings, dtype=float)
    ui = positive(ui, "ui")
    if crossings.size < LEAST_CROSSINGS or not np.all(np.isfinite(crossings)):
        raise MeasureError(f"{crossings.size} usable crossings, needs {LEAST_CROSSINGS}")
    mean = np.angle(np.mean(np.exp(2j * np.pi * crossings / ui))) / (2 * np.pi) * ui
    return float(np.mod(mean + ui / 2, ui))


def far_end(t, v, ui, t_begin, t_settled, t_end, sent, least_compared, period=None):
    """Bit errors, bits compared, latency, eye height and width at the far end.

    Decisions start at the first eye centre after t_begin. The centre phase
    comes from the crossings after t_settled. Without a period the latency
    is the decision index of sent[0], found by alignment, and every figure
    covers the bits compared from there on.

    With a period, sent[:period] repeats and comparison starts at the first
    decision at or after t_settled, at the phase of the repeat with fewest
    errors. The latency is then the decision index of the first compared
    bit that starts a repeat.
    """
    t, v = trace(t, v)
    ui = positive(ui, "ui")
    t_begin, t_settled, t_end = (real(x, name) for x, name in
                                 ((t_begin, "t_begin"), (t_settled, "t_settled"), (t_end, "t_end")))
    sent = bit_list(sent, "sent")
    least_compared = integer(least_compared, "least_compared", least=8)
    if period is not None:
        period = integer(period, "period", least=2)
        if len(sent) < period:
            raise MeasureError(f"{len(sent)} sent bits hold no whole period of {period}")
    if not t[0] <= t_begin <= t_settled < t_end <= t[-1]:
        raise MeasureError("window must satisfy t0 <= begin <= settled < end <= last sample")

    settled = (t >= t_settled) & (t <= t_end)
    phase = centre_phase(eye.crossing_times(t[settled], v[settled]), ui)
    first = t_begin + np.mod(phase - t_begin, ui)
    count = int((t_end - first) // ui) + 1
    if count < least_compared + 1:
        raise MeasureError(f"{count} decisions, fewer than {least_compared}")

    received = bits.sample(t, v, first, ui, count)
    if period is None:
        lag, errors, compared = bits.align(received, sent, count - least_compared)
        expected = sent[:compared]
        latency = lag
    else:
        lag = max(0, int(np.ceil((t_settled - first) / ui - 1e-9)))
        lag, errors, compared, repeat_phase = _align_periodic(received, sent[:period], lag)
        expected = [sent[(repeat_phase + k) % period] for k in range(compared)]
        latency = lag + (period - repeat_phase) % period
    if compared < least_compared:
        raise MeasureError(f"{compared} bits compared, fewer than {least_compared}")

    centres = first + (lag + np.arange(compared)) * ui
    height = eye.eye_height(t, v, centres, expected)
    span = (t >= centres[0] - ui / 2) & (t <= centres[-1] + ui / 2)
    width = eye.eye_width(eye.crossing_times(t[span], v[span]), centres[0] - ui / 2, ui)
    return {
        "errors": errors,
        "bits": compared,
        "latency_bits": latency,
        "eye_height": height,
        "eye_width_ui": width,
        "first_centre": float(centres[0]),
        "last_centre": float(centres[-1]),
        "compared": expected,
    }


def _align_periodic(received, cycle, lag):
    """(lag, errors, compared, phase) of received[lag:] against cycle repeated."""
    received = np.array(received[lag:], dtype=np.int8)
    compared = received.size
    if compared < 1:
        return lag, 0, 0, 0
    period = len(cycle)
    tiled = np.tile(np.array(cycle, dtype=np.int8), compared // period + 2)
    errors = [int(np.count_nonzero(received != tiled[phase:phase + compared]))
              for phase in range(period)]
    phase = int(np.argmin(errors))
    return lag, errors[phase], compared, phase


# ----------------------------------------------------------------------------
# Launch parity and even/odd UI widths
# ----------------------------------------------------------------------------

def clock_edges(t, v, threshold):
    """(times, rising) of every pass of v through threshold, rising as booleans."""
    t, v = trace(t, v, "clock")
    threshold = real(threshold, "threshold")
    above = v > threshold
    index = np.flatnonzero(above[1:] != above[:-1])
    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    times = t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)
    return times, above[index + 1]


def tap_bits(t, clock, stream, ui, clock_threshold, t_from, t_to):
    """(sample times, bits, parity) of a stream that changes once after every clock edge.

    Each clock edge starts one UI of the stream, which is sampled half an
    edge spacing after the median delay from the clock edge to its
    crossings, so the tap must trail the clock by less than the shorter half
    period. Parity is 0 for a UI started by a rising edge (clock high).
    """
    t, clock = trace(t, clock, "clock")
    t, stream = trace(t, stream, "stream")
    ui = positive(ui, "ui")
    t_from, t_to = real(t_from, "t_from"), real(t_to, "t_to")

    window = (t >= t_from) & (t <= t_to)
    if np.count_nonzero(window) < 2:
        raise MeasureError("no samples in the tap window")
    edges, rising = clock_edges(t[window], clock[window], clock_threshold)
    if edges.size < LEAST_CROSSINGS:
        raise MeasureError(f"{edges.size} clock edges in the window, needs {LEAST_CROSSINGS}")
    if np.any(rising[1:] == rising[:-1]):
        raise MeasureError("clock edges do not alternate")
    spacing = np.diff(edges)
    if spacing.min() < ui / 4 or spacing.max() > 2 * ui:
        raise MeasureError(f"clock half periods {spacing.min():.3g}..{spacing.max():.3g} s "
                           f"are far from one UI")

    crossings = eye.crossing_times(t[window], stream[window])
    crossings = crossings[(crossings > edges[0]) & (crossings < edges[-1])]
    if crossings.size < LEAST_CROSSINGS:
        raise MeasureError(f"{crossings.size} stream crossings, needs {LEAST_CROSSINGS}")
    latest = edges[np.searchsorted(edges, crossings, side="right") - 1]
    delay = float(np.median(crossings - latest))

    samples = edges[:-1] + delay + spacing / 2
    keep = samples < t[window][-1]
    samples, parity = samples[keep], np.where(rising[:-1][keep], 0, 1)
    received = np.array([int(level > 0.0) for level in np.interp(samples, t, stream)])
    return samples, received, parity, delay


def launch_parity(t, clock, stream, ui, t_first, sent, clock_threshold, max_path,
                  least_matched=64):
    """Parity of sent[0] where the stream leaves the MUX: 0 in a clock-high UI, 1 in a low one.

    sent[0] is the far-end bit decided at t_first. The stream is read as
    tap_bits does. The copy of sent taken is the one that leaves the tap
    within max_path before t_first, which must be shorter than one repeat of
    the pattern.
    """
    t_first = real(t_first, "t_first")
    max_path = positive(max_path, "max_path")
    sent = bit_list(sent, "sent")
    least_matched = integer(least_matched, "least_matched", least=8)
    samples, received, parity, delay = tap_bits(t, clock, stream, ui, clock_threshold,
                                                t_first - max_path - 4 * ui,
                                                t_first + len(sent) * ui)

    best = None
    for start in np.flatnonzero((samples <= t_first) & (samples >= t_first - max_path)):
        matched = min(len(sent), received.size - start)
        if matched < least_matched:
            continue
        errors = int(np.count_nonzero(received[start:start + matched] != np.array(sent[:matched])))
        if best is None or errors < best[1]:
            best = (int(start), errors, matched)
    if best is None:
        raise MeasureError(f"no tap bit within {max_path:.3g} s before the far-end bit "
                           f"leaves {least_matched} bits to match")
    start, errors, matched = best
    if errors > matched // 8:
        raise MeasureError(f"tap stream matches the far-end bits with {errors} errors "
                           f"in {matched}")
    return {
        "parity": int(parity[start]),
        "tap_delay": delay,
        "path_delay": float(t_first - samples[start]),
        "tap_errors": errors,
    }


def first_copy(samples, received, sent):
    """Sample time of the first received bit from which sent follows without an error."""
    samples = vector(samples, "samples")
    received = np.array(bit_list(received, "received"), dtype=np.int8)
    sent = np.array(bit_list(sent, "sent", least=8), dtype=np.int8)
    if samples.size != received.size:
        raise MeasureError(f"{samples.size} sample times for {received.size} bits")
    for start in range(received.size - sent.size + 1):
        if np.array_equal(received[start:start + sent.size], sent):
            return float(samples[start])
    raise MeasureError(f"no copy of the {sent.size} sent bits among {received.size} received")


def even_odd(t, v, t_first, ui, sent, first_parity, least=8):
    """Mean width of even UIs less that of odd UIs, in seconds.

    Bit k of sent is decided at t_first + k*ui and has parity
    (first_parity + k) % 2, even being 0. Only bits with a change at both
    ends are measured, each between the crossings nearest its boundaries.
    """
    t, v = trace(t, v)
    t_first = real(t_first, "t_first")
    ui = positive(ui, "ui")
    sent = bit_list(sent, "sent", least=3)
    first_parity = integer(first_parity, "first_parity")
    if first_parity > 1:
        raise MeasureError(f"first_parity must be 0 or 1, got {first_parity}")
    least = integer(least, "least", least=1)
    within([t_first - ui, t_first + (len(sent) - 1) * ui + ui], t, "bits")

    crossings = eye.crossing_times(t, v)
    if crossings.size < 2:
        raise MeasureError(f"{crossings.size} crossings, needs at least 2")

    def nearest(boundary):
        index = int(np.clip(np.searchsorted(crossings, boundary), 1, crossings.size - 1))
        pick = crossings[index - 1:index + 1]
        found = pick[np.argmin(np.abs(pick - boundary))]
        return found if abs(found - boundary) < ui / 2 else None

    widths = ([], [])
    for k in range(1, len(sent) - 1):
        if sent[k - 1] == sent[k] or sent[k] == sent[k + 1]:
            continue
        centre = t_first + k * ui
        start, stop = nearest(centre - ui / 2), nearest(centre + ui / 2)
        if start is None or stop is None:
            raise MeasureError(f"no crossing near the edges of bit {k}")
        widths[(first_parity + k) % 2].append(stop - start)
    if min(len(widths[0]), len(widths[1])) < least:
        raise MeasureError(f"{len(widths[0])} even and {len(widths[1])} odd bits with a change "
                           f"at both ends, needs {least} each")
    return float(np.mean(widths[0]) - np.mean(widths[1]))


# ----------------------------------------------------------------------------
# Word timing at the serialiser
# ----------------------------------------------------------------------------

def word_timing(t, clock, pins, threshold, least=8):
    """(setup, hold) in seconds: least time from the last pin change to a falling
    clock edge, and from a falling clock edge to the next pin change."""
    t, clock = trace(t, clock, "clock")
    threshold = real(threshold, "threshold")
    least = integer(least, "least", least=1)
    if not pins:
        raise MeasureError("no word pins given")
    changes = np.sort(np.concatenate([clock_edges(t, trace(t, pin, "pin")[1], threshold)[0]
                                      for pin in pins]))
    edges, rising = clock_edges(t, clock, threshold)
    falls = edges[~rising]
    falls = falls[(falls > changes[0]) & (falls < changes[-1])] if changes.size else falls[:0]
    if falls.size < least:
        raise MeasureError(f"{falls.size} falling clock edges between pin changes, needs {least}")
    before = changes[np.searchsorted(changes, falls) - 1]
    after = changes[np.searchsorted(changes, falls, side="right")]
    return float(np.min(falls - before)), float(np.min(after - falls))


# ----------------------------------------------------------------------------
# Start-up
# ----------------------------------------------------------------------------

def settle_time(t, v, t_from, window, tolerance, tail):
    """Time after t_from by which v has settled: the end of the first window
    from which the mean of v over each later window stays within tolerance
    (relative) of its mean over the last tail seconds.

    The window's mean comes within tolerance while its first samples are
    still short of it, so the window's end and not its start is returned.
    """
    t, v = trace(t, v)
    t_from = real(t_from, "t_from")
    window = positive(window, "window")
    tolerance = positive(tolerance, "tolerance")
    tail = positive(tail, "tail")
    if not t[0] <= t_from < t[-1] - window - tail:
        raise MeasureError("no room for a window and the tail after t_from")

    area = np.concatenate(([0.0], np.cumsum(np.diff(t) * (v[1:] + v[:-1]) / 2)))

    def mean(start, stop):
        return (np.interp(stop, t, area) - np.interp(start, t, area)) / (stop - start)

    final = mean(t[-1] - tail, t[-1])
    if final == 0.0:
        raise MeasureError("the final mean is zero, so nothing settles")
    starts = np.arange(t_from, t[-1] - window, window / 10)
    outside = np.abs(mean(starts, starts + window) - final) > tolerance * abs(final)
    if not outside.any():
        return float(t_from)
    last = int(np.flatnonzero(outside)[-1])
    if last + 1 >= starts.size or starts[last + 1] + window > t[-1] - tail:
        raise MeasureError("v does not settle before the tail")
    return float(starts[last + 1] + window)


# ----------------------------------------------------------------------------
# Model agreement
# ----------------------------------------------------------------------------

def model_error_pct(model_eye, lane_eye):
    """Distance of the model's eye height from the lane's, in percent of the lane's."""
    model_eye = real(model_eye, "model_eye")
    lane_eye = real(lane_eye, "lane_eye")
    if lane_eye == 0.0:
        raise MeasureError("lane eye height is zero, so no relative error exists")
    return 100.0 * abs(model_eye - lane_eye) / abs(lane_eye)
