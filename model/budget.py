# ----------------------------------------------------------------------------
# budget.py    eye, FFE codes, BER estimate and energy from edge responses
# ----------------------------------------------------------------------------
import math

import numpy as np

from txmeas import eye, link, prbs
from txmeas.errors import MeasureError, bit_list

# ============================================================================
# Settings
# ============================================================================

PERIOD_PS     = 800.0
PRBS7_BITS    = 254      # two periods, every pattern on both half-rate paths
POST_CODES    = range(16)
PRE_CODES     = range(8)
SWING_CODES   = range(16)
GRID_PS       = 1.0
CURSOR_COUNT  = 60
FUTURE_BITS   = 16       # past the last bit, for its sampling delay and precursors

# The least-energy pick needs this superposed eye: the 110 mV own row plus
# 4 %, above the model's worst over-read on record (3.6 % at a crossing). A
# bench cannot know the model's error at pick time, so it is a constant.
TARGET_EYE_MV = 115.0


class BudgetError(ValueError):
    """Edge responses, table or bits that cannot give an eye."""


# ============================================================================
# Edge responses
# ============================================================================

class Responses:
    """Far-end differential step responses on a uniform grid from the source edge, mV.

    main is the main tap's 0 to 1 step. feed and lsb are the post input's
    step at code 0 and what one post LSB adds to it, of the sign the line
    shows, and pre_feed and pre_lsb the same for the pre input with en_pre
    high. pre_feed is left out at pre code 0, where en_pre is low.

    A tap at code c adds gain[c] times a step of one LSB's size, where
    post_gain and pre_gain hold the DAC's measured step at each code over
    its step at code 1. That step keeps the LSB's shape unless shapes are
    given: post_shapes and pre_shapes map a code above 1 to the tap's step
    at that code over its gain, and the shape between two measured codes is
    interpolated linearly in the code. Each response holds its last value
    beyond the grid.
    """

    NAMES = ("main", "feed", "lsb", "pre_feed", "pre_lsb")

    def __init__(self, step_ps, main, feed, lsb, pre_feed=None, pre_lsb=None,
                 post_gain=None, pre_gain=None, post_shapes=None, pre_shapes=None):
        self.step_ps = float(step_ps)
        if not self.step_ps > 0:
            raise BudgetError("response grid step must be positive")
        zero = np.zeros(np.asarray(main).shape)
        given = {"main": main, "feed": feed, "lsb": lsb,
                 "pre_feed": zero if pre_feed is None else pre_feed,
                 "pre_lsb": zero if pre_lsb is None else pre_lsb}
        for tap, shapes, codes in (("post", post_shapes, len(POST_CODES)),
                                   ("pre", pre_shapes, len(PRE_CODES))):
            for code, shape in sorted((shapes or {}).items()):
                if isinstance(code, bool) or not isinstance(code, (int, np.integer)) \
                        or not 1 < code < codes:
                    raise BudgetError(f"{tap} shape at code {code!r} is not between 2 and "
                                      f"{codes - 1}")
                given[f"{tap}_at_{int(code)}"] = shape
        self.arrays = {}
        for name, values in given.items():
            values = np.asarray(values, dtype=float)
            if values.ndim != 1 or values.size < 16 or not np.all(np.isfinite(values)):
                raise BudgetError(f"{name} response is not a finite 1-D array of 16 points or more")
            self.arrays[name] = values
        if len({a.size for a in self.arrays.values()}) != 1:
            raise BudgetError("the responses differ in length")
        self.main, self.feed, self.lsb, self.pre_feed, self.pre_lsb = (
            self.arrays[name] for name in self.NAMES)
        if abs(self.main[0]) > 1e-3 * max(abs(self.main[-1]), 1e-9):
            raise BudgetError("main response does not start from zero")
        if not self.main[-1] > 0:
            raise BudgetError("main response does not step upwards")
        self.post_gain = dac_gain("post", post_gain, len(POST_CODES))
        self.pre_gain = dac_gain("pre", pre_gain, len(PRE_CODES))
        self.knots = {"post": [(1, "lsb")], "pre": [(1, "pre_lsb")]}
        for name in self.arrays:
            for tap in ("post", "pre"):
                if name.startswith(f"{tap}_at_"):
                    self.knots[tap].append((int(name.rsplit("_", 1)[1]), name))
        for tap in self.knots:
            self.knots[tap].sort()
        self.span_ps = self.step_ps * (self.main.size - 1)

    def stream(self, name):
        """The stream that drives an array: main, post (bit n - 1) or pre (bit n + 1)."""
        if name == "main":
            return "main"
        return "pre" if name.startswith("pre") else "post"

    def main_terms(self, swing=None):
        no_swing(swing)
        return [("main", 1.0)]

    def terms(self, tap, code, swing=None):
        """(array name, weight) pairs whose sum is the tap's step at the code."""
        no_swing(swing)
        if tap == "post":
            codes, gain, feed = POST_CODES, self.post_gain, [("feed", 1.0)]
        elif tap == "pre":
            codes, gain, feed = PRE_CODES, self.pre_gain, [("pre_feed", float(code != 0))]
        else:
            raise BudgetError(f"no tap {tap!r}")
        if code not in codes:
            raise BudgetError(f"{tap} code {code!r} outside 0..{len(codes) - 1}")
        if code == 0:
            return feed
        knots = self.knots[tap]
        if code >= knots[-1][0]:
            below = above = knots[-1]
        else:
            index = max(i for i, (at, _) in enumerate(knots) if at <= code)
            below, above = knots[index], knots[index + 1]
        if below == above:
            return feed + [(below[1], gain[code])]
        weight = (code - below[0]) / (above[0] - below[0])
        return feed + [(below[1], gain[code] * (1 - weight)), (above[1], gain[code] * weight)]

    def step(self, which, code=0, swing=None):
        if which == "main":
            no_swing(swing)
            return self.main
        return sum(weight * self.arrays[name] for name, weight in self.terms(which, code))

    def shapes(self, tap):
        return {at: self.arrays[name] for at, name in self.knots[tap] if at > 1}

    def save(self, path):
        np.savez(path, step_ps=self.step_ps, post_gain=self.post_gain, pre_gain=self.pre_gain,
                 **self.arrays)

    @classmethod
    def load(cls, path):
        try:
            with np.load(path) as data:
                shapes = {tap: {int(name.rsplit("_", 1)[1]): data[name] for name in data.files
                                if name.startswith(f"{tap}_at_")} for tap in ("post", "pre")}
                return cls(float(data["step_ps"]), *(data[name] for name in cls.NAMES),
                           data["post_gain"], data["pre_gain"], shapes["post"], shapes["pre"])
        except (OSError, KeyError, ValueError) as error:
            raise BudgetError(f"cannot read edge responses {path}: {error}") from None


def dac_gain(name, gain, codes):
    """A DAC's step at each code over its step at code 1, linear when not given."""
    if gain is None:
        return np.arange(float(codes))
    gain = np.asarray(gain, dtype=float)
    if gain.shape != (codes,) or not np.all(np.isfinite(gain)):
        raise BudgetError(f"{name} DAC gain is not {codes} finite values")
    if gain[0] != 0.0 or abs(gain[1] - 1.0) > 1e-9:
        raise BudgetError(f"{name} DAC gain does not start 0, 1")
    return gain


def no_swing(swing):
    if swing is not None:
        raise BudgetError(f"responses of one swing code take no swing code, got {swing!r}")


class SwingResponses:
    """Responses measured at two swing codes, interpolated between them.

    The far end is linear in the responses, so swing code s takes
    (1 - a) r_low + a r_high for the main step and for every DAC code's step
    alike, and the waveform stays linear in a. shares holds a at every swing
    code, measured as the main tap's DC step's share of the way from the low
    code to the high one. Without it a = (s - low) / (high - low), as the
    swing DAC's design gives. Arrays are named s<code>_<name> after their end.
    """

    def __init__(self, ends, shares=None):
        if not isinstance(ends, dict) or len(ends) != 2:
            raise BudgetError("swing responses need exactly two end codes")
        for code, responses in ends.items():
            if isinstance(code, bool) or not isinstance(code, (int, np.integer)) \
                    or code not in SWING_CODES:
                raise BudgetError(f"end swing code {code!r} outside 0..15")
            if not isinstance(responses, Responses):
                raise BudgetError(f"swing code {code} holds no responses")
        self.low, self.high = sorted(int(code) for code in ends)
        self.ends = {int(code): responses for code, responses in ends.items()}
        low, high = self.ends[self.low], self.ends[self.high]
        if low.step_ps != high.step_ps or low.main.size != high.main.size:
            raise BudgetError("the two swing codes' responses differ in grid")
        self.step_ps, self.span_ps = high.step_ps, high.span_ps
        self.arrays = {f"s{code}_{name}": values for code, responses in self.ends.items()
                       for name, values in responses.arrays.items()}
        if shares is None:
            shares = [(code - self.low) / (self.high - self.low) for code in SWING_CODES]
        shares = np.asarray(shares, dtype=float)
        if shares.shape != (len(SWING_CODES),) or not np.all(np.isfinite(shares)):
            raise BudgetError(f"swing shares are not {len(SWING_CODES)} finite values")
        if shares[self.low] != 0.0 or shares[self.high] != 1.0:
            raise BudgetError(f"swing shares are {shares[self.low]!r} and {shares[self.high]!r} "
                              f"at the measured codes {self.low} and {self.high}, not 0 and 1")
        self.shares = shares

    @property
    def main(self):
        return self.ends[self.high].main

    def weights(self, swing):
        """(end code, weight) of both ends at a swing code."""
        if isinstance(swing, bool) or not isinstance(swing, (int, np.integer)) \
                or not self.low <= swing <= self.high:
            raise BudgetError(f"swing code {swing!r} outside {self.low}..{self.high}")
        share = float(self.shares[swing])
        return ((self.low, 1.0 - share), (self.high, share))

    def stream(self, name):
        return self.ends[self.low].stream(name.split("_", 1)[1])

    def end_terms(self, code, tap, tap_code):
        """(array name, weight) of a tap's step at one end code, or the main step."""
        if tap == "main":
            return [(f"s{code}_main", 1.0)]
        return [(f"s{code}_{name}", weight)
                for name, weight in self.ends[code].terms(tap, tap_code)]

    def main_terms(self, swing=None):
        return [(f"s{code}_main", share) for code, share in self.weights(swing)]

    def terms(self, tap, code, swing=None):
        return [(name, share * weight) for end, share in self.weights(swing)
                for name, weight in self.end_terms(end, tap, code)]

    def step(self, which, code=0, swing=None):
        if which == "main":
            found = self.main_terms(swing)
        else:
            found = self.terms(which, code, swing)
        return sum(weight * self.arrays[name] for name, weight in found)

    def save(self, path):
        values = {"swing_ends": np.array([self.low, self.high]), "swing_shares": self.shares}
        for code, responses in self.ends.items():
            values.update({f"s{code}__{name}": array for name, array in responses.arrays.items()})
            values.update({f"s{code}__step_ps": responses.step_ps,
                           f"s{code}__post_gain": responses.post_gain,
                           f"s{code}__pre_gain": responses.pre_gain})
        np.savez(path, **values)

    @classmethod
    def load(cls, path):
        try:
            with np.load(path) as data:
                ends = {}
                for code in (int(code) for code in data["swing_ends"]):
                    head = f"s{code}__"
                    names = {name[len(head):]: data[name] for name in data.files
                             if name.startswith(head)}
                    shapes = {tap: {int(name.rsplit("_", 1)[1]): values
                                    for name, values in names.items()
                                    if name.startswith(f"{tap}_at_")} for tap in ("post", "pre")}
                    ends[code] = Responses(float(names["step_ps"]),
                                           *(names[name] for name in Responses.NAMES),
                                           names["post_gain"], names["pre_gain"],
                                           shapes["post"], shapes["pre"])
                shares = data["swing_shares"]
        except (OSError, KeyError, ValueError) as error:
            raise BudgetError(f"cannot read swing responses {path}: {error}") from None
        return cls(ends, shares)


def load_responses(path):
    """Responses saved by either class, told apart by the end codes they hold."""
    try:
        with np.load(path) as data:
            swung = "swing_ends" in data.files
    except (OSError, ValueError) as error:
        raise BudgetError(f"cannot read edge responses {path}: {error}") from None
    return SwingResponses.load(path) if swung else Responses.load(path)


def step_from_wave(t, v, edge, step_ps=GRID_PS):
    """A step response resampled from the edge time to the end of the record, mV."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size < 2 or t.size != v.size or not edge > t[0] or not t[-1] > edge:
        raise BudgetError("edge time lies outside the record")
    grid = edge + np.arange(0.0, (t[-1] - edge) * 1e12, step_ps) * 1e-12
    before = np.interp(edge, t, v)
    return (np.interp(grid, t, v) - before) * 1e3


# ============================================================================
# Bit timing
# ============================================================================

def ui_widths(count, first_parity, high_ps, period_ps=PERIOD_PS):
    """UI widths, even = ckp high, from the first bit's parity on."""
    if first_parity not in (0, 1):
        raise BudgetError(f"first parity {first_parity!r} is neither 0 (even) nor 1 (odd)")
    if not 0 < high_ps < period_ps:
        raise BudgetError(f"high time {high_ps} ps outside the period")
    even, odd = high_ps, period_ps - high_ps
    parity = (first_parity + np.arange(count)) % 2
    return np.where(parity == 0, even, odd), parity


def superpose(responses, bits, first_parity, post, high_ps, period_ps=PERIOD_PS,
              history=None, future=None, pre=0, swing=None):
    """Far-end waveform of bits, mV on a grid from the first bit's UI start.

    Each bit adds its level (b - 1/2) times a pulse of its own UI width, made
    of two edge responses. The post stream carries bit n - 1 and the pre
    stream bit n + 1 in the slot of bit n. Bits before the first come from
    history and bits after the last from future, or else from bits repeated,
    as in a periodic pattern. The grid runs FUTURE_BITS past the last bit, so
    late bits can be sampled. The parts come back apart, so that other codes
    can be summed without a second pass.
    """
    bits = bit_list(bits, "bits", least=2)
    if first_parity not in (0, 1):
        raise BudgetError(f"first parity {first_parity!r} is neither 0 (even) nor 1 (odd)")
    back = int(math.ceil((responses.span_ps + period_ps) / (period_ps / 2))) + 2
    back += back % 2
    if history is None:
        reps = back // len(bits) + 1
        history = (bits * reps)[-back:]
    else:
        history = bit_list(history, "history", least=0)[-back:]
        if len(history) % 2:
            history = history[1:]
    if future is None:
        future = (bits * (FUTURE_BITS // len(bits) + 1))[:FUTURE_BITS]
    else:
        future = bit_list(future, "future", least=0)[:FUTURE_BITS]
    every = history + bits + future
    first = (first_parity + len(history)) % 2
    widths, _ = ui_widths(len(every), first, high_ps, period_ps)
    starts = np.concatenate(([0.0], np.cumsum(widths)[:-1]))
    origin = starts[len(history)]
    starts = starts - origin

    end = starts[len(history) + len(bits)] + (len(future) - 1) * period_ps / 2
    grid = np.arange(0.0, end + GRID_PS / 2, GRID_PS)
    parts = {name: np.zeros(grid.size) for name in responses.arrays}
    tau = np.arange(responses.main.size) * responses.step_ps
    streams = {"main": every, "post": [every[0]] + every[:-1], "pre": every[1:] + [every[-1]]}
    for index, (start, width) in enumerate(zip(starts, widths)):
        if start > end:
            break
        lo = np.searchsorted(grid, start)
        hi = np.searchsorted(grid, start + width + responses.span_ps + GRID_PS)
        if hi <= lo:
            continue
        local = grid[lo:hi] - start
        for name, step in responses.arrays.items():
            pulse = np.interp(local, tau, step) - np.interp(local - width, tau, step, left=0.0)
            parts[name][lo:hi] += (streams[responses.stream(name)][index] - 0.5) * pulse
    return grid, combine(responses, parts, pre, post, swing), parts


def combine(responses, parts, pre, post, swing=None):
    """Far-end waveform at the codes from the parts that superpose returns.

    en_pre is low at pre code 0, so the pre tap's feed-through is gone too.
    """
    total = np.zeros_like(next(iter(parts.values())))
    terms = responses.main_terms(swing) + responses.terms("post", post, swing) \
        + responses.terms("pre", pre, swing)
    for name, weight in terms:
        total += weight * parts[name]
    return total


def sample_times(count, delay_ps, period_ps=PERIOD_PS):
    """The receiver samples on a uniform grid, one UI apart."""
    return np.arange(count) * (period_ps / 2) + delay_ps


def main_peak(responses, width_ps, swing=None):
    """Time of the peak of one bit's pulse from its UI start, ps.

    Without a swing code the top end's main step is taken.
    """
    main = responses.main if swing is None else responses.step("main", swing=swing)
    tau = np.arange(main.size) * responses.step_ps
    pulse = main - np.interp(tau - width_ps, tau, main, left=0.0)
    return float(tau[int(np.argmax(pulse))])


# ============================================================================
# Eye
# ============================================================================

def eye_at(grid, v, bits, delay_ps, period_ps=PERIOD_PS):
    samples = np.interp(sample_times(len(bits), delay_ps, period_ps), grid, v)
    bits = np.asarray(bits)
    if not bits.any() or bits.all():
        raise BudgetError("eye height needs both 1 and 0 bits")
    return float(samples[bits == 1].min() - samples[bits == 0].max()), samples


def eye_heights(grid, v, bits, delays, period_ps=PERIOD_PS):
    """eye_at's height at each of an array of delays, in one pass."""
    bits = np.asarray(bits)
    if not bits.any() or bits.all():
        raise BudgetError("eye height needs both 1 and 0 bits")
    times = np.asarray(delays, dtype=float)[:, None] + np.arange(bits.size) * (period_ps / 2)
    samples = np.interp(times.ravel(), grid, v).reshape(times.shape)
    return samples[:, bits == 1].min(axis=1) - samples[:, bits == 0].max(axis=1)


def delay_range(grid, bits, peak_ps, period_ps=PERIOD_PS):
    """Sampling delays within half a UI of the pulse peak that fit the waveform, ps."""
    ui = period_ps / 2
    last = grid[-1] - (len(bits) - 1) * ui
    delays = np.arange(peak_ps - ui / 2, peak_ps + ui / 2, GRID_PS)
    delays = delays[(delays >= 0) & (delays <= last)]
    if delays.size == 0:
        raise BudgetError("no sampling delay fits inside the waveform")
    return delays


def best_delay(grid, v, bits, peak_ps, period_ps=PERIOD_PS):
    """Sampling delay from the first UI start that opens the eye most, ps."""
    delays = delay_range(grid, bits, peak_ps, period_ps)
    heights = eye_heights(grid, v, bits, delays, period_ps)
    best = int(np.argmax(heights))
    return float(delays[best]), float(heights[best])


def centre_delay(grid, v, bits, peak_ps, period_ps=PERIOD_PS):
    """Sampling delay by the lane's rule, half a UI after the mean zero crossing."""
    ui = period_ps / 2
    crossings = eye.crossing_times(grid, v)
    try:
        phase = link.centre_phase(crossings, ui)
    except MeasureError as error:
        raise BudgetError(str(error)) from None
    delay = peak_ps - ui / 2 + np.mod(phase - (peak_ps - ui / 2), ui)
    return float(delay)


def eye_width_ui(grid, v, bits, delay_ps, period_ps=PERIOD_PS):
    ui = period_ps / 2
    start, stop = delay_ps - ui / 2, delay_ps + (len(bits) - 0.5) * ui
    span = (grid >= max(start, 0.0)) & (grid <= stop)
    try:
        return eye.eye_width(eye.crossing_times(grid[span], v[span]), start, ui)
    except MeasureError as error:
        raise BudgetError(str(error)) from None


# ============================================================================
# BER estimate
# ============================================================================

def log10_q(x):
    """log10 of the Gaussian tail probability Q(x), accurate far into the tail."""
    if x < 20:
        return math.log10(0.5 * math.erfc(x / math.sqrt(2)))
    return (-x * x / 2 - math.log(x * math.sqrt(2 * math.pi))) / math.log(10)


def check_spread(jitter_ps, noise_mv, dj_ps=0.0):
    """Random jitter (ps rms) and noise (mV rms) of an estimate, both measured, and its
    deterministic jitter, ps between the two Diracs, which may be zero."""
    for name, value, zero in (("jitter", jitter_ps, False), ("noise", noise_mv, False),
                              ("deterministic jitter", dj_ps, True)):
        if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)) \
                or not math.isfinite(value) or value < 0 or (value == 0 and not zero):
            least = "zero or more" if zero else "a positive number"
            raise BudgetError(f"{name} of the BER estimate is {value!r}, not {least}")


def mean_log10(terms):
    top = max(terms)
    return top + math.log10(sum(10 ** (term - top) for term in terms) / len(terms))


def ber_log10(grid, v, bits, delay_ps, *, jitter_ps, noise_mv, dj_ps=0.0,
              period_ps=PERIOD_PS):
    """log10 of the mean error probability of the bits at the delay, a model estimate.

    The deterministic jitter is a dual Dirac: half the samples are taken
    dj_ps / 2 early and half as late, each with the random jitter and the
    noise around it. The waveform itself carries the even/odd UI difference.
    """
    check_spread(jitter_ps, noise_mv, dj_ps)
    slopes = np.gradient(v, grid)
    signs = 2 * np.asarray(bits) - 1
    shifts = (0.0,) if dj_ps == 0 else (-dj_ps / 2, dj_ps / 2)
    terms = []
    for shift in shifts:
        times = sample_times(len(bits), delay_ps + shift, period_ps)
        samples = np.interp(times, grid, v)
        slope = np.interp(times, grid, slopes)
        for margin, rate in zip(signs * samples, slope):
            sigma = math.hypot(noise_mv, rate * jitter_ps)
            terms.append(log10_q(margin / sigma))
    return mean_log10(terms)


def bathtub(responses, high_ps, post, offsets_ps, *, jitter_ps, noise_mv, dj_ps=0.0, pre=0,
            swing=None, period_ps=PERIOD_PS):
    """log10 BER estimate of two PRBS7 periods at each offset from the best delay, ps."""
    check_spread(jitter_ps, noise_mv, dj_ps)
    if post not in POST_CODES:
        raise BudgetError(f"post code {post!r} outside 0..15")
    offsets = np.asarray(offsets_ps, dtype=float)
    if offsets.ndim != 1 or offsets.size == 0 or not np.all(np.isfinite(offsets)):
        raise BudgetError("bathtub offsets must be a finite 1-D list")
    bits = prbs.prbs7(PRBS7_BITS)
    grid, v, _ = superpose(responses, bits, 0, post, high_ps, period_ps, pre=pre, swing=swing)
    centre, _ = best_delay(grid, v, bits, main_peak(responses, high_ps, swing), period_ps)
    last = grid[-1] - (len(bits) - 1) * period_ps / 2
    delays = centre + offsets
    if delays.min() - dj_ps / 2 < 0 or delays.max() + dj_ps / 2 > last:
        raise BudgetError("bathtub offsets run outside the waveform")
    values = [ber_log10(grid, v, bits, delay, jitter_ps=jitter_ps, noise_mv=noise_mv,
                        dj_ps=dj_ps, period_ps=period_ps) for delay in delays]
    return centre, np.asarray(values)


# ============================================================================
# Cursors for the model's data path
# ============================================================================

def cursors(responses, high_ps, delay_ps, period_ps=PERIOD_PS, count=CURSOR_COUNT,
            pre=0, post=None, swing=None):
    """Cursors in mV for a +-1 symbol, by the launching data bit's parity.

    Bit n is sampled at n UI + delay on a grid that starts at an even UI. The
    post tap of data bit n is the post stream's pulse in slot n + 1, so it
    sits under the data bit's own parity and k. The code-independent part of
    the post stream (feed-through at code 0) is folded into the main cursors.
    The post cursors are per code at the given post code, so that the code
    times them gives the tap's measured step there. The pre tap of data bit n
    is the pre stream's pulse in slot n - 1 at the given pre code, and pre
    cursor k is its part in sample n + k - 1.
    """
    if pre not in PRE_CODES:
        raise BudgetError(f"pre code {pre!r} outside 0..7")
    if post is not None and post not in POST_CODES:
        raise BudgetError(f"post code {post!r} outside 0..15")
    ui = period_ps / 2
    tau = np.arange(responses.main.size) * responses.step_ps
    widths = {0: high_ps, 1: period_ps - high_ps}
    start_shift = {0: 0.0, 1: ui - high_ps}
    main = responses.step("main", swing=swing)
    feed = responses.step("post", 0, swing)
    post_step = (responses.step("post", post or 1, swing) - feed) / (post or 1)
    pre_step = responses.step("pre", pre, swing)

    def pulse(step, width, at):
        return float(np.interp(at, tau, step, left=0.0) -
                     np.interp(at - width, tau, step, left=0.0))

    result = {}
    for parity, name in ((0, "even"), (1, "odd")):
        other = 1 - parity
        main_list, post_list, pre_list = [], [], []
        for k in range(count):
            at = k * ui + delay_ps + start_shift[parity]
            at_post = (k - 1) * ui + delay_ps + start_shift[other]
            at_pre = k * ui + delay_ps + start_shift[other]
            main_value = pulse(main, widths[parity], at)
            main_value += pulse(feed, widths[other], at_post)
            main_list.append(main_value / 2)
            post_list.append(pulse(post_step, widths[other], at_post) / 2)
            pre_list.append(pulse(pre_step, widths[other], at_pre) / 2)
        result[f"main_{name}"] = main_list
        result[f"post_{name}"] = post_list
        result[f"pre_{name}"] = pre_list
    return result


def peak_distortion_mv(cursor_lists, post):
    """Worst-case eye from the cursors: every other cursor against the main one, mV."""
    count = len(cursor_lists["main_even"])
    worst = None
    for parity in (0, 1):
        total = 0.0
        for k in range(-1, count):
            launch = ("even", "odd")[(parity + k) % 2]
            pre_list = cursor_lists.get(f"pre_{launch}", ())
            weight = pre_list[k + 1] if k + 1 < len(pre_list) else 0.0
            if k >= 0:
                weight += (cursor_lists[f"main_{launch}"][k]
                           + post * cursor_lists[f"post_{launch}"][k])
            total += weight if k == 0 else -abs(weight)
        worst = total if worst is None else min(worst, total)
    return 2 * worst


# ============================================================================
# Budget
# ============================================================================

def code_energy(pre, post):
    """Stand-in energy order when no currents are given: DAC LSBs, pre path last."""
    return (pre != 0, pre + post)


def best_pair(heights, energy=None, least_pre=0):
    """The (pre, post) pair of greatest eye height, the lower energy on a tie.

    energy maps a pair, or pre and post given apart, to a value that orders
    the pairs' supply energy.
    """
    if energy is None:
        energy = code_energy
    pairs = [pair for pair in heights if pair[0] >= least_pre]
    if not pairs:
        raise BudgetError(f"no (pre, post) pair with pre at least {least_pre}")
    for pair in pairs:
        if not math.isfinite(heights[pair]):
            raise BudgetError(f"eye height at {pair} is {heights[pair]!r}")
    cost = energy.get if isinstance(energy, dict) else lambda pair: energy(*pair)
    return min(pairs, key=lambda pair: (-heights[pair], cost(pair)))


def code_cost(energy):
    """A key function from an energy map, or from a function of the codes given apart."""
    if isinstance(energy, dict):
        def cost(key):
            if key not in energy or not math.isfinite(energy[key]):
                raise BudgetError(f"no finite supply current at {key}")
            return energy[key]
        return cost
    return lambda key: energy(*key)


def swing_energy(swing, pre, post):
    """Stand-in energy order when no currents are given: swing, pre path, DAC LSBs."""
    return (swing, pre != 0, pre + post)


def least_energy(heights, energy=None, target_mv=TARGET_EYE_MV, least_pre=0):
    """The (swing, pre, post) triple of least supply current whose eye reaches the target.

    A tie in current goes to the larger eye. Where no triple reaches the
    target, the pick is the top swing code with its largest eye, the lower
    current on a tie. Returns the triple and whether the target was met.
    energy maps a triple, or its codes given apart, to a value in the order
    of the slice current.
    """
    return least_energy_centred(heights, lambda key: (heights[key], None), energy, target_mv,
                                least_pre)


def centre_eye(responses, grid, parts, bits, high_ps, key, period_ps=PERIOD_PS):
    """Eye height and delay of one (swing, pre, post) triple by the lane's rule, mV and ps."""
    swing, pre, post = key
    v = combine(responses, parts, pre, post, swing)
    peak = main_peak(responses, high_ps, swing)
    delay = centre_delay(grid, v, bits, peak, period_ps)
    return eye_at(grid, v, bits, delay, period_ps)[0], delay


def least_energy_centred(heights, centre, energy=None, target_mv=TARGET_EYE_MV, least_pre=0):
    """least_energy() judged by the eye at the lane's sampling phase.

    heights holds each triple's eye at its best delay, which bounds its eye
    at the centre from above, so only triples that reach the target there are
    sampled again by centre(key), which returns (eye, delay). The lane's rows
    read the eye half a UI after the mean zero crossing, which at a low post
    code on a short channel sat 8.5 mV under the best delay's eye.
    """
    if energy is None:
        energy = swing_energy
    triples = [key for key in heights if key[1] >= least_pre]
    if not triples:
        raise BudgetError(f"no (swing, pre, post) triple with pre at least {least_pre}")
    for key in triples:
        if not math.isfinite(heights[key]):
            raise BudgetError(f"eye height at {key} is {heights[key]!r}")
    cost = code_cost(energy)
    for key in sorted((key for key in triples if heights[key] >= target_mv),
                      key=lambda key: (cost(key), -heights[key])):
        if centre(key)[0] >= target_mv:
            return key, True
    top = max(key[0] for key in triples)
    return min((key for key in triples if key[0] == top),
               key=lambda key: (-centre(key)[0], cost(key))), False


def sampled(grid, parts, bits, delays, period_ps=PERIOD_PS):
    """Each part at every sampling delay and bit, arrays of delays by bits."""
    times = np.asarray(delays, dtype=float)[:, None] + np.arange(len(bits)) * (period_ps / 2)
    return {name: np.interp(times.ravel(), grid, part).reshape(times.shape)
            for name, part in parts.items()}


def weighted(samples, terms):
    total = 0.0
    for name, weight in terms:
        total = total + weight * samples[name]
    return total


def open_eyes(values, ones):
    """Eye height over the last axis, bits, of sampled waveforms."""
    return values[..., ones].min(axis=-1) - values[..., ~ones].max(axis=-1)


def search(responses, high_ps, period_ps=PERIOD_PS, pre_codes=PRE_CODES, post_codes=POST_CODES,
           swing_codes=SWING_CODES):
    """PRBS7 eye height and best delay at every code, mV and ps.

    The keys are (pre, post) pairs for responses of one swing code and
    (swing, pre, post) triples for swing responses. Each part is sampled
    once, and a swing code's waveform is the two ends' sampled waveforms
    weighted, so the 2,048 triples cost little more than the 128 pairs.
    """
    bits = prbs.prbs7(PRBS7_BITS)
    swung = isinstance(responses, SwingResponses)
    peak = main_peak(responses, high_ps)
    grid, _, parts = superpose(responses, bits, 0, 0, high_ps, period_ps,
                               swing=responses.high if swung else None)
    delays = delay_range(grid, bits, peak, period_ps)
    samples = sampled(grid, parts, bits, delays, period_ps)
    ones = np.asarray(bits) == 1
    heights, best = {}, {}
    if not swung:
        for pre in pre_codes:
            for post in post_codes:
                found = open_eyes(weighted(samples, responses.main_terms()
                                           + responses.terms("post", post)
                                           + responses.terms("pre", pre)), ones)
                index = int(np.argmax(found))
                heights[(pre, post)] = float(found[index])
                best[(pre, post)] = float(delays[index])
        return bits, grid, parts, heights, best

    # The ones and the zeros are kept apart, so that each swing code's
    # samples are one multiply-add into a reused buffer.
    swing_codes = list(swing_codes)
    shares = np.array([dict(responses.weights(swing))[responses.high] for swing in swing_codes])
    groups = {name: (values[:, ones], values[:, ~ones]) for name, values in samples.items()}
    buffers = [np.empty((len(swing_codes), delays.size, count))
               for count in (int(ones.sum()), int((~ones).sum()))]
    for pre in pre_codes:
        for post in post_codes:
            extremes = []
            for side, (buffer, reduce) in enumerate(zip(buffers, (np.min, np.max))):
                low, high = (weighted({name: pair[side] for name, pair in groups.items()},
                                      responses.end_terms(end, "main", 0)
                                      + responses.end_terms(end, "post", post)
                                      + responses.end_terms(end, "pre", pre))
                             for end in (responses.low, responses.high))
                np.multiply(shares[:, None, None], (high - low)[None], out=buffer)
                buffer += low[None]
                extremes.append(reduce(buffer, axis=-1))
            found = extremes[0] - extremes[1]
            index = np.argmax(found, axis=1)
            for row, swing in enumerate(swing_codes):
                heights[(swing, pre, post)] = float(found[row, index[row]])
                best[(swing, pre, post)] = float(delays[index[row]])
    return bits, grid, parts, heights, best


def run(responses, high_ps, period_ps=PERIOD_PS, codes=POST_CODES, pre_codes=PRE_CODES,
        energy=None, swing_codes=SWING_CODES, target_mv=TARGET_EYE_MV):
    """PRBS7 eye at every code, the pick, and its figures.

    Responses of one swing code pick the (pre, post) pair of largest eye.
    Swing responses pick the triple of least current that reaches target_mv.
    """
    bits, grid, parts, heights, delays = search(responses, high_ps, period_ps, pre_codes, codes,
                                                swing_codes)
    centre = None
    if isinstance(responses, SwingResponses):
        found_centre = {}

        def centre(key):
            if key not in found_centre:
                found_centre[key] = centre_eye(responses, grid, parts, bits, high_ps, key,
                                               period_ps)
            return found_centre[key]

        key, met = least_energy_centred(heights, centre, energy, target_mv)
        swing, pre, post = key
        height, delay = centre(key)
    else:
        key, met, swing = best_pair(heights, energy), None, None
        pre, post = key
        height, delay = heights[key], delays[key]
    v = combine(responses, parts, pre, post, swing)
    found = cursors(responses, high_ps, delay, period_ps, pre=pre, post=post, swing=swing)
    return {
        "swing_code": swing,
        "pre_code": pre,
        "post_code": post,
        "target_met": met,
        "target_eye_mv": target_mv,
        "eye_height_mv": height,
        "eye_height_best_mv": heights[key],
        "eye_width_ui": eye_width_ui(grid, v, bits, delay, period_ps),
        "delay_ps": delay,
        "heights": heights,
        "centre": centre,
        "delays": delays,
        "evenodd_ps": 2 * high_ps - period_ps,
        "cursors": found,
        "pda_eye_height_mv": peak_distortion_mv(found, post),
    }


def model_eye(responses, bits, first_parity, post, high_ps, period_ps=PERIOD_PS,
              phase="centre", history=None, pre=0, swing=None):
    """Eye height over exactly these bits, mV, sampled by the lane's rule or at the best delay."""
    if post not in POST_CODES:
        raise BudgetError(f"post code {post!r} outside 0..15")
    if pre not in PRE_CODES:
        raise BudgetError(f"pre code {pre!r} outside 0..7")
    bits = bit_list(bits, "bits", least=8)
    grid, v, _ = superpose(responses, bits, first_parity, post, high_ps, period_ps, history,
                           pre=pre, swing=swing)
    peak = main_peak(responses, high_ps if first_parity == 0 else period_ps - high_ps, swing)
    if phase == "best":
        return best_delay(grid, v, bits, peak, period_ps)[1]
    if phase != "centre":
        raise BudgetError(f"phase {phase!r} is neither 'centre' nor 'best'")
    delay = centre_delay(grid, v, bits, peak, period_ps)
    return eye_at(grid, v, bits, delay, period_ps)[0]


# ============================================================================
# Energy
# ============================================================================

def energy_pj_per_bit(currents, vdd, rate=2.5e9):
    """Energy per bit of each supply current, pJ, and their sum."""
    by_block = {}
    for name, current in currents.items():
        if not isinstance(current, (int, float)) or not math.isfinite(current) or current < 0:
            raise BudgetError(f"current of {name} is {current!r}")
        by_block[name] = current * vdd / rate * 1e12
    return by_block, sum(by_block.values())
