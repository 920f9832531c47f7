# ----------------------------------------------------------------------------
# budget.py    eye, post code, BER estimate and energy from edge responses
# ----------------------------------------------------------------------------
import math

import numpy as np

from txmeas import eye, link, prbs
from txmeas.errors import MeasureError, bit_list

# ============================================================================
# Assumptions of the BER estimate
# ============================================================================

# ngspice transient is noiseless, so both are assumed, never measured.
RANDOM_JITTER_PS = 2.0   # rms, bench clock source and clock buffer, twice a clean 1.25 GHz PLL
NOISE_MV         = 2.0   # rms, input-referred noise of the retimer's receiver, differential

PERIOD_PS     = 800.0
PRBS7_BITS    = 254      # two periods, every pattern on both half-rate paths
POST_CODES    = range(16)
GRID_PS       = 1.0
CURSOR_COUNT  = 60
FUTURE_BITS   = 16       # past the last bit, for its sampling delay and precursors


class BudgetError(ValueError):
    """Edge responses, table or bits that cannot give an eye."""


# ============================================================================
# Edge responses
# ============================================================================

class Responses:
    """Far-end differential step responses on a uniform grid from the source edge, mV.

    main is the main tap's 0 to 1 step, feed the post input's step at code 0
    and lsb what one post LSB adds to it, of the sign the line shows. Each
    holds its last value beyond the grid.
    """

    def __init__(self, step_ps, main, feed, lsb):
        self.step_ps = float(step_ps)
        if not self.step_ps > 0:
            raise BudgetError("response grid step must be positive")
        arrays = []
        for name, values in (("main", main), ("feed", feed), ("lsb", lsb)):
            values = np.asarray(values, dtype=float)
            if values.ndim != 1 or values.size < 16 or not np.all(np.isfinite(values)):
                raise BudgetError(f"{name} response is not a finite 1-D array of 16 points or more")
            arrays.append(values)
        if len({a.size for a in arrays}) != 1:
            raise BudgetError("main, feed and lsb responses differ in length")
        self.main, self.feed, self.lsb = arrays
        if abs(self.main[0]) > 1e-3 * max(abs(self.main[-1]), 1e-9):
            raise BudgetError("main response does not start from zero")
        if not self.main[-1] > 0:
            raise BudgetError("main response does not step upwards")
        self.span_ps = self.step_ps * (self.main.size - 1)

    def step(self, which, post=0):
        if which == "main":
            return self.main
        return self.feed + post * self.lsb

    def save(self, path):
        np.savez(path, step_ps=self.step_ps, main=self.main, feed=self.feed, lsb=self.lsb)

    @classmethod
    def load(cls, path):
        try:
            with np.load(path) as data:
                return cls(float(data["step_ps"]), data["main"], data["feed"], data["lsb"])
        except (OSError, KeyError, ValueError) as error:
            raise BudgetError(f"cannot read edge responses {path}: {error}") from None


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
              history=None, future=None):
    """Far-end waveform of bits, mV on a grid from the first bit's UI start.

    Each bit adds its level (b - 1/2) times a pulse of its own UI width, made
    of two edge responses. The post stream carries bit n - 1 in the slot of
    bit n. Bits before the first come from history and bits after the last
    from future, or else from bits repeated, as in a periodic pattern. The
    grid runs FUTURE_BITS past the last bit, so late bits can be sampled.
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
    main = np.zeros(grid.size)
    feed = np.zeros(grid.size)
    lsb = np.zeros(grid.size)
    tau = np.arange(responses.main.size) * responses.step_ps
    post_bits = [every[0]] + every[:-1]
    for index, (start, width) in enumerate(zip(starts, widths)):
        if start > end:
            break
        lo = np.searchsorted(grid, start)
        hi = np.searchsorted(grid, start + width + responses.span_ps + GRID_PS)
        if hi <= lo:
            continue
        local = grid[lo:hi] - start
        for target, step, level in ((main, responses.main, every[index]),
                                    (feed, responses.feed, post_bits[index]),
                                    (lsb, responses.lsb, post_bits[index])):
            pulse = np.interp(local, tau, step) - np.interp(local - width, tau, step, left=0.0)
            target[lo:hi] += (level - 0.5) * pulse
    return grid, main + feed + post * lsb, (main, feed, lsb)


def sample_times(count, delay_ps, period_ps=PERIOD_PS):
    """The receiver samples on a uniform grid, one UI apart."""
    return np.arange(count) * (period_ps / 2) + delay_ps


def main_peak(responses, width_ps):
    """Time of the peak of one bit's pulse from its UI start, ps."""
    tau = np.arange(responses.main.size) * responses.step_ps
    pulse = responses.main - np.interp(tau - width_ps, tau, responses.main, left=0.0)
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


def best_delay(grid, v, bits, peak_ps, period_ps=PERIOD_PS):
    """Sampling delay from the first UI start that opens the eye most, ps."""
    ui = period_ps / 2
    last = grid[-1] - (len(bits) - 1) * ui
    delays = np.arange(peak_ps - ui / 2, peak_ps + ui / 2, GRID_PS)
    delays = delays[(delays >= 0) & (delays <= last)]
    if delays.size == 0:
        raise BudgetError("no sampling delay fits inside the waveform")
    heights = [eye_at(grid, v, bits, delay, period_ps)[0] for delay in delays]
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


def ber_log10(grid, v, bits, delay_ps, period_ps=PERIOD_PS,
              jitter_ps=RANDOM_JITTER_PS, noise_mv=NOISE_MV):
    """log10 of the mean error probability of the bits at the delay, a model estimate."""
    times = sample_times(len(bits), delay_ps, period_ps)
    samples = np.interp(times, grid, v)
    slopes = np.gradient(v, grid)
    slope = np.interp(times, grid, slopes)
    signs = 2 * np.asarray(bits) - 1
    terms = []
    for margin, rate in zip(signs * samples, slope):
        sigma = math.hypot(noise_mv, rate * jitter_ps)
        terms.append(log10_q(margin / sigma))
    top = max(terms)
    return top + math.log10(sum(10 ** (term - top) for term in terms) / len(terms))


def bathtub(responses, high_ps, post, offsets_ps, period_ps=PERIOD_PS,
            jitter_ps=RANDOM_JITTER_PS, noise_mv=NOISE_MV):
    """log10 BER estimate of two PRBS7 periods at each offset from the best delay, ps."""
    if post not in POST_CODES:
        raise BudgetError(f"post code {post!r} outside 0..15")
    offsets = np.asarray(offsets_ps, dtype=float)
    if offsets.ndim != 1 or offsets.size == 0 or not np.all(np.isfinite(offsets)):
        raise BudgetError("bathtub offsets must be a finite 1-D list")
    bits = prbs.prbs7(PRBS7_BITS)
    grid, v, _ = superpose(responses, bits, 0, post, high_ps, period_ps)
    centre, _ = best_delay(grid, v, bits, main_peak(responses, high_ps), period_ps)
    last = grid[-1] - (len(bits) - 1) * period_ps / 2
    delays = centre + offsets
    if delays.min() < 0 or delays.max() > last:
        raise BudgetError("bathtub offsets run outside the waveform")
    values = [ber_log10(grid, v, bits, delay, period_ps, jitter_ps, noise_mv) for delay in delays]
    return centre, np.asarray(values)


# ============================================================================
# Cursors for the model's data path
# ============================================================================

def cursors(responses, high_ps, delay_ps, period_ps=PERIOD_PS, count=CURSOR_COUNT):
    """Cursors in mV for a +-1 symbol, by the launching data bit's parity.

    Bit n is sampled at n UI + delay on a grid that starts at an even UI. The
    post tap of data bit n is the post stream's pulse in slot n + 1, so it
    sits under the data bit's own parity and k. The code-independent part of
    the post stream (feed-through at code 0) is folded into the main cursors.
    """
    ui = period_ps / 2
    tau = np.arange(responses.main.size) * responses.step_ps
    widths = {0: high_ps, 1: period_ps - high_ps}
    start_shift = {0: 0.0, 1: ui - high_ps}

    def pulse(step, width, at):
        return float(np.interp(at, tau, step, left=0.0) -
                     np.interp(at - width, tau, step, left=0.0))

    result = {}
    for parity, name in ((0, "even"), (1, "odd")):
        other = 1 - parity
        main_list, post_list = [], []
        for k in range(count):
            at = k * ui + delay_ps + start_shift[parity]
            at_post = (k - 1) * ui + delay_ps + start_shift[other]
            main_value = pulse(responses.main, widths[parity], at)
            main_value += pulse(responses.feed, widths[other], at_post)
            main_list.append(main_value / 2)
            post_list.append(pulse(responses.lsb, widths[other], at_post) / 2)
        result[f"main_{name}"] = main_list
        result[f"post_{name}"] = post_list
    return result


def peak_distortion_mv(cursor_lists, post):
    """Worst-case eye from the cursors: every other cursor against the main one, mV."""
    worst = None
    for parity, name in ((0, "even"), (1, "odd")):
        total = 0.0
        for k in range(len(cursor_lists["main_even"])):
            launch = ("even", "odd")[(parity + k) % 2]
            weight = cursor_lists[f"main_{launch}"][k] + post * cursor_lists[f"post_{launch}"][k]
            total += weight if k == 0 else -abs(weight)
        worst = total if worst is None else min(worst, total)
    return 2 * worst


# ============================================================================
# Budget
# ============================================================================

def run(responses, high_ps, period_ps=PERIOD_PS, codes=POST_CODES):
    """PRBS7 eye at every post code, the best code, and its figures."""
    bits = prbs.prbs7(PRBS7_BITS)
    peak = main_peak(responses, high_ps)
    grid, _, (main, feed, lsb) = superpose(responses, bits, 0, 0, high_ps, period_ps)
    heights = {}
    delays = {}
    for code in codes:
        delays[code], heights[code] = best_delay(grid, main + feed + code * lsb, bits, peak,
                                                 period_ps)
    post = max(codes, key=lambda code: (heights[code], -code))
    v = main + feed + post * lsb
    delay = delays[post]
    found = cursors(responses, high_ps, delay, period_ps)
    return {
        "post_code": post,
        "eye_height_mv": heights[post],
        "eye_width_ui": eye_width_ui(grid, v, bits, delay, period_ps),
        "ber_log10": ber_log10(grid, v, bits, delay, period_ps),
        "delay_ps": delay,
        "heights": heights,
        "evenodd_ps": 2 * high_ps - period_ps,
        "cursors": found,
        "pda_eye_height_mv": peak_distortion_mv(found, post),
    }


def model_eye(responses, bits, first_parity, post, high_ps, period_ps=PERIOD_PS,
              phase="centre", history=None):
    """Eye height over exactly these bits, mV, sampled by the lane's rule or at the best delay."""
    if post not in POST_CODES:
        raise BudgetError(f"post code {post!r} outside 0..15")
    bits = bit_list(bits, "bits", least=8)
    grid, v, _ = superpose(responses, bits, first_parity, post, high_ps, period_ps, history)
    peak = main_peak(responses, high_ps if first_parity == 0 else period_ps - high_ps)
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
