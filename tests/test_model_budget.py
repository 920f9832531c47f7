# ----------------------------------------------------------------------------
# test_model_budget.py    superposition, FFE codes, BER and energy
# ----------------------------------------------------------------------------
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import budget  # noqa: E402
from model.budget import BudgetError  # noqa: E402
from txmeas import MeasureError, prbs  # noqa: E402

SPREAD = {"jitter_ps": 2.0, "noise_mv": 2.0}

# DAC steps at each code over the step at code 1, compressed at the top
POST_GAIN = [0.0, 1.0, 1.98, 2.94, 3.89, 4.83, 5.77, 6.69, 7.6, 8.51, 9.41, 10.3, 11.17,
             12.03, 12.88, 13.72]
PRE_GAIN = [0.0, 1.0, 1.97, 2.92, 3.86, 4.78, 5.69, 6.58]

# ---- single-pole channel ----
# A step of AMPLITUDE through one pole TAU, no delay. Within a bit the line
# moves toward the bit's level (+-AMPLITUDE/2) as exp(-t/TAU), which gives the
# hand recursion below.
AMPLITUDE = 400.0   # mV
TAU = 150.0         # ps
SPAN = 3000         # ps of response, 20 TAU
PERIOD = 800.0


def single_pole(amplitude=AMPLITUDE, tau=TAU, post_lsb=0.0, feed=0.0):
    t = np.arange(SPAN + 1.0)
    shape = 1 - np.exp(-t / tau)
    return budget.Responses(1.0, amplitude * shape, feed * shape, post_lsb * shape)


def hand_samples(bits, first_parity, high, delay, amplitude=AMPLITUDE, tau=TAU, periods=4):
    """Level of each bit at start + delay, first-order recursion over a repeated pattern."""
    count = len(bits)
    widths = [high if (first_parity + n) % 2 == 0 else PERIOD - high for n in range(count)]
    starts = np.concatenate(([0.0], np.cumsum(widths)[:-1]))
    ui = PERIOD / 2
    level = 0.0
    samples = None
    for _ in range(periods):
        samples = []
        for n, bit in enumerate(bits):
            target = amplitude * (bit - 0.5)
            at = n * ui + delay - starts[n]
            assert 0 <= at <= widths[n]
            samples.append(target + (level - target) * math.exp(-at / tau))
            level = target + (level - target) * math.exp(-widths[n] / tau)
    return np.array(samples)


def hand_eye(bits, samples):
    bits = np.array(bits)
    return samples[bits == 1].min() - samples[bits == 0].max()


BITS = prbs.prbs7(254)


# ----------------------------------------------------------------------------
# Known eyes
# ----------------------------------------------------------------------------

def test_single_pole_equal_uis():
    grid, v, _ = budget.superpose(single_pole(), BITS, 0, 0, 400.0)
    height, samples = budget.eye_at(grid, v, BITS, 400.0)
    expected = hand_samples(BITS, 0, 400.0, 400.0)
    assert samples == pytest.approx(expected, abs=0.05)
    assert height == pytest.approx(hand_eye(BITS, expected), abs=0.1)
    # an isolated bit after long runs: 400 (1 - 2 exp(-400/150)) in closed form
    assert height == pytest.approx(AMPLITUDE * (1 - 2 * math.exp(-400 / TAU)), abs=2.0)


@pytest.mark.parametrize("first_parity", [0, 1])
def test_single_pole_unequal_uis_both_parities(first_parity):
    high = 360.0
    delay = 355.0
    grid, v, _ = budget.superpose(single_pole(), BITS, first_parity, 0, high)
    height, samples = budget.eye_at(grid, v, BITS, delay)
    expected = hand_samples(BITS, first_parity, high, delay)
    assert samples == pytest.approx(expected, abs=0.05)
    assert height == pytest.approx(hand_eye(BITS, expected), abs=0.1)


def test_parities_differ_when_uis_differ():
    high = 340.0
    grid0, v0, _ = budget.superpose(single_pole(), BITS, 0, 0, high)
    grid1, v1, _ = budget.superpose(single_pole(), BITS, 1, 0, high)
    even = budget.eye_at(grid0, v0, BITS, 330.0)[0]
    odd = budget.eye_at(grid1, v1, BITS, 330.0)[0]
    assert even == pytest.approx(hand_eye(BITS, hand_samples(BITS, 0, high, 330.0)), abs=0.1)
    assert odd == pytest.approx(hand_eye(BITS, hand_samples(BITS, 1, high, 330.0)), abs=0.1)
    assert abs(even - odd) > 5.0


def test_factor_of_two_slips_are_caught():
    grid, v, _ = budget.superpose(single_pole(), BITS, 0, 0, 400.0)
    height = budget.eye_at(grid, v, BITS, 400.0)[0]
    right = hand_eye(BITS, hand_samples(BITS, 0, 400.0, 400.0))
    # a full swing in place of a half, or the clock period in place of the UI
    assert abs(height - hand_eye(BITS, 2 * hand_samples(BITS, 0, 400.0, 400.0))) > 100
    assert abs(height - AMPLITUDE * (1 - 2 * math.exp(-800 / TAU))) > 20
    assert height == pytest.approx(right, abs=0.1)


def test_best_delay_is_the_ui_end_for_one_pole():
    grid, v, _ = budget.superpose(single_pole(), BITS, 0, 0, 400.0)
    peak = budget.main_peak(single_pole(), 400.0)
    assert peak == pytest.approx(400.0)
    delay, height = budget.best_delay(grid, v, BITS, peak)
    assert delay == pytest.approx(400.0)
    assert height == pytest.approx(hand_eye(BITS, hand_samples(BITS, 0, 400.0, 400.0)), abs=0.1)


def test_eye_width_of_a_clean_line_is_one_ui_less_duty_error():
    grid, v, _ = budget.superpose(single_pole(tau=20.0), BITS, 0, 0, 400.0)
    assert budget.eye_width_ui(grid, v, BITS, 400.0) == pytest.approx(1.0, abs=0.01)
    grid, v, _ = budget.superpose(single_pole(tau=20.0), BITS, 0, 0, 360.0)
    # crossings fall on the UI grid or 40 ps early
    assert budget.eye_width_ui(grid, v, BITS, 360.0) == pytest.approx(0.9, abs=0.01)


# ----------------------------------------------------------------------------
# Cursors against the superposition
# ----------------------------------------------------------------------------

def cursor_samples(cursors, bits, post):
    """sample_n = sum_k a_(n-k) (main_p_k + post * post_p_k) + a_(n+1-k) pre_p_k, a = +-1."""
    count = len(cursors["main_even"])
    samples = []
    for n in range(len(bits)):
        total = 0.0
        for k in range(count):
            index = (n - k) % len(bits)
            parity = "even" if (n - k) % 2 == 0 else "odd"
            weight = cursors[f"main_{parity}"][k] + post * cursors[f"post_{parity}"][k]
            total += (1 if bits[index] else -1) * weight
            index = (n + 1 - k) % len(bits)
            parity = "even" if (n + 1 - k) % 2 == 0 else "odd"
            total += (1 if bits[index] else -1) * cursors[f"pre_{parity}"][k]
        samples.append(total)
    return np.array(samples)


def test_single_pole_cursors_in_closed_form():
    cursors = budget.cursors(single_pole(), 400.0, 400.0, count=6)
    alpha = math.exp(-400 / TAU)
    for k in range(6):
        expected = AMPLITUDE * (1 - alpha) * alpha ** k / 2
        assert cursors["main_even"][k] == pytest.approx(expected, rel=1e-3)
        assert cursors["main_odd"][k] == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("post", [0, 7])
def test_cursors_match_superposition(post):
    high, delay = 370.0, 365.0
    responses = single_pole(post_lsb=-12.0, feed=0.8)
    grid, v, _ = budget.superpose(responses, BITS, 0, post, high)
    _, samples = budget.eye_at(grid, v, BITS, delay)
    cursors = budget.cursors(responses, high, delay, count=40)
    assert cursor_samples(cursors, BITS, post) == pytest.approx(samples, abs=0.05)


def shaped_responses():
    """Single pole with compressed DACs whose upper codes are slower."""
    t = np.arange(SPAN + 1.0)
    shape = 1 - np.exp(-t / TAU)
    slower = 1 - np.exp(-t / (1.3 * TAU))
    return budget.Responses(1.0, AMPLITUDE * shape, 0.8 * shape, -12.0 * shape,
                            0.5 * shape, -9.0 * shape, POST_GAIN, PRE_GAIN,
                            {8: -12.0 * slower, 15: -12.0 * slower ** 1.2},
                            {4: -9.0 * slower})


@pytest.mark.parametrize("pre, post", [(0, 7), (3, 0), (5, 11), (7, 15)])
def test_cursors_match_superposition_with_pre_and_gains(pre, post):
    high, delay = 370.0, 365.0
    responses = shaped_responses()
    grid, v, _ = budget.superpose(responses, BITS, 0, post, high, pre=pre)
    _, samples = budget.eye_at(grid, v, BITS, delay)
    cursors = budget.cursors(responses, high, delay, count=40, pre=pre, post=post)
    assert cursor_samples(cursors, BITS, post) == pytest.approx(samples, abs=0.05)


def test_peak_distortion_of_one_pole():
    # main cursor less every post-cursor: 400 (1 - 2 exp(-400/150))
    cursors = budget.cursors(single_pole(), 400.0, 400.0, count=7)
    alpha = math.exp(-400 / TAU)
    assert budget.peak_distortion_mv(cursors, 0) == pytest.approx(
        AMPLITUDE * (1 - 2 * alpha), abs=0.05)


def test_peak_distortion_takes_the_worse_parity():
    cursors = {"main_even": [100.0, 10.0], "main_odd": [80.0, 30.0],
               "post_even": [0.0, 0.0], "post_odd": [0.0, 0.0]}
    # even bit after an odd one: 100 - 30; odd after even: 80 - 10
    assert budget.peak_distortion_mv(cursors, 0) == pytest.approx(140.0)
    swapped = {"main_even": [80.0, 30.0], "main_odd": [100.0, 10.0],
               "post_even": [0.0, 0.0], "post_odd": [0.0, 0.0]}
    assert budget.peak_distortion_mv(swapped, 0) == pytest.approx(140.0)
    cursors["main_odd"][1] = 45.0
    assert budget.peak_distortion_mv(cursors, 0) == pytest.approx(110.0)


# ----------------------------------------------------------------------------
# Post code
# ----------------------------------------------------------------------------

def test_post_code_is_the_best_eye():
    # one LSB of 12 mV: the best code cancels most of the first post-cursor
    result = budget.run(single_pole(tau=300.0, post_lsb=-12.0), 400.0)
    assert result["eye_height_mv"] == max(result["heights"].values())
    pair = max(result["heights"], key=result["heights"].get)
    assert (result["pre_code"], result["post_code"]) == pair
    assert result["pre_code"] == 0
    assert 3 <= result["post_code"] <= 15


def test_post_code_choice_both_ways():
    # a weak LSB wants the top code and a strong one a low code
    weak = budget.run(single_pole(tau=300.0, post_lsb=-2.0), 400.0)
    strong = budget.run(single_pole(tau=300.0, post_lsb=-40.0), 400.0)
    assert weak["post_code"] == 15
    assert strong["post_code"] <= 3
    assert strong["heights"][(0, strong["post_code"])] > strong["heights"][(0, 15)]


def test_no_post_helps_a_clean_line():
    result = budget.run(single_pole(tau=20.0, post_lsb=-12.0), 400.0)
    assert result["post_code"] == 0


# ----------------------------------------------------------------------------
# BER estimate
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("x, expected", [(0.0, 0.5), (1.0, 0.158655), (7.0, 1.279813e-12)])
def test_q_function(x, expected):
    assert budget.log10_q(x) == pytest.approx(math.log10(expected), abs=1e-4)


def test_q_function_continuous_into_the_tail():
    assert budget.log10_q(19.999) == pytest.approx(budget.log10_q(20.0), abs=0.01)


def test_ber_of_a_flat_eye():
    # every sample 14 mV from the threshold, flat line, 2 mV noise: Q(7)
    bits = [0, 1] * 20
    grid = np.arange(0.0, 20000.0)
    v = np.full(grid.size, 14.0)
    ones_only = [1] * 40
    assert budget.ber_log10(grid, v, ones_only, 100.0, jitter_ps=5.0, noise_mv=2.0) == \
        pytest.approx(math.log10(1.279813e-12), abs=1e-3)
    # the zeros sit 14 mV on the wrong side: half the bits fail
    assert budget.ber_log10(grid, v, bits, 100.0, jitter_ps=5.0, noise_mv=2.0) == \
        pytest.approx(math.log10(0.5), abs=1e-3)


def test_jitter_counts_through_the_slope():
    # 1 mV/ps slope and 2 ps jitter with no noise is 2 mV rms
    grid = np.arange(0.0, 20000.0)
    v = 14.0 + (grid - 100.0) * 1.0
    value = budget.ber_log10(grid, v, [1], 100.0, jitter_ps=2.0, noise_mv=1e-9)
    assert value == pytest.approx(math.log10(1.279813e-12), abs=1e-3)


# ----------------------------------------------------------------------------
# Energy
# ----------------------------------------------------------------------------

def test_energy_per_bit():
    by_block, total = budget.energy_pj_per_bit({"drv": 10e-3, "pre": 5e-3}, 1.2, 2.5e9)
    assert by_block["drv"] == pytest.approx(4.8)
    assert total == pytest.approx(7.2)


def test_energy_refuses_a_bad_current():
    with pytest.raises(BudgetError):
        budget.energy_pj_per_bit({"drv": float("nan")}, 1.2)
    with pytest.raises(BudgetError):
        budget.energy_pj_per_bit({"drv": -1e-3}, 1.2)


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

def test_garbled_responses_fail():
    t = np.arange(100.0)
    with pytest.raises(BudgetError):
        budget.Responses(1.0, np.full(100, np.nan), t * 0, t * 0)
    with pytest.raises(BudgetError):
        budget.Responses(1.0, t, t[:50], t)
    with pytest.raises(BudgetError):
        budget.Responses(1.0, -t, t * 0, t * 0)
    with pytest.raises(BudgetError):
        budget.Responses(0.0, t, t * 0, t * 0)


def test_bad_bits_and_codes_fail():
    with pytest.raises(MeasureError):
        budget.superpose(single_pole(), [0, 1, 2, 1], 0, 0, 400.0)
    with pytest.raises(BudgetError):
        budget.superpose(single_pole(), BITS, 2, 0, 400.0)
    with pytest.raises(BudgetError):
        budget.superpose(single_pole(), BITS, 0, 0, 800.0)
    with pytest.raises(BudgetError):
        budget.model_eye(single_pole(), BITS, 0, 16, 400.0)
    with pytest.raises(BudgetError):
        budget.model_eye(single_pole(), BITS, 0, 5, 400.0, phase="late")


def test_saved_responses_round_trip(tmp_path):
    responses = single_pole(post_lsb=-12.0)
    responses.save(tmp_path / "r.npz")
    again = budget.Responses.load(tmp_path / "r.npz")
    assert np.array_equal(again.lsb, responses.lsb)
    (tmp_path / "bad.npz").write_text("not an archive")
    with pytest.raises(BudgetError):
        budget.Responses.load(tmp_path / "bad.npz")


def test_model_eye_by_lane_rule_and_best():
    responses = single_pole()
    best = budget.model_eye(responses, BITS, 0, 0, 400.0, phase="best")
    centre = budget.model_eye(responses, BITS, 0, 0, 400.0)
    assert best == pytest.approx(hand_eye(BITS, hand_samples(BITS, 0, 400.0, 400.0)), abs=0.1)
    # one pole crosses zero about TAU ln 2 into a bit, so the lane's centre
    # lies between the UI middle and the UI end
    assert hand_eye(BITS, hand_samples(BITS, 0, 400.0, 200.0)) < centre < best - 1.0


# ---- bathtub ----

def test_bathtub_centre_matches_the_flat_eye():
    responses = single_pole(tau=5.0)
    centre, values = budget.bathtub(responses, 400.0, 0, [0.0], **SPREAD)
    # a settled +-200 mV line against 2 mV of noise: Q(100), exactly
    assert values[0] == pytest.approx(budget.log10_q(100.0), rel=1e-3)
    _, doubled = budget.bathtub(responses, 400.0, 0, [0.0], jitter_ps=2.0, noise_mv=4.0)
    assert doubled[0] == pytest.approx(budget.log10_q(50.0), rel=1e-3)


def test_bathtub_walls_rise_towards_both_edges():
    responses = single_pole(tau=20.0)
    offsets = np.arange(-180.0, 181.0, 20.0)
    centre, values = budget.bathtub(responses, 400.0, 0, offsets, **SPREAD)
    middle = int(np.argmin(values))
    assert values[0] > values[middle] and values[-1] > values[middle]
    assert np.all(np.diff(values[:middle + 1]) <= 1e-9)
    assert np.all(np.diff(values[middle:]) >= -1e-9)


def test_bathtub_refuses_bad_input():
    responses = single_pole()
    with pytest.raises(BudgetError):
        budget.bathtub(responses, 400.0, 16, [0.0], **SPREAD)
    with pytest.raises(BudgetError):
        budget.bathtub(responses, 400.0, 0, [], **SPREAD)
    with pytest.raises(BudgetError):
        budget.bathtub(responses, 400.0, 0, [float("nan")], **SPREAD)
    with pytest.raises(BudgetError):
        budget.bathtub(responses, 400.0, 0, [-1e6], **SPREAD)


def test_estimate_refuses_a_missing_or_bad_spread():
    responses = single_pole()
    with pytest.raises(TypeError):
        budget.bathtub(responses, 400.0, 0, [0.0])
    for jitter, noise in ((0.0, 2.0), (2.0, -1.0), (float("nan"), 2.0), (2.0, None),
                          (True, 2.0), ("2", 2.0)):
        with pytest.raises(BudgetError):
            budget.bathtub(responses, 400.0, 0, [0.0], jitter_ps=jitter, noise_mv=noise)
    grid = np.arange(0.0, 2000.0)
    with pytest.raises(BudgetError):
        budget.ber_log10(grid, np.full(grid.size, 14.0), [1], 100.0, jitter_ps=2.0, noise_mv=0.0)


def test_jitter_and_noise_are_not_swapped():
    # flat eye: the noise alone counts; a steep slope: the jitter dominates
    grid = np.arange(0.0, 20000.0)
    flat = np.full(grid.size, 14.0)
    assert budget.ber_log10(grid, flat, [1], 100.0, jitter_ps=50.0, noise_mv=2.0) == \
        pytest.approx(budget.log10_q(7.0), abs=1e-3)
    steep = 14.0 + (grid - 100.0) * 1.0
    assert budget.ber_log10(grid, steep, [1], 100.0, jitter_ps=2.0, noise_mv=0.01) == \
        pytest.approx(budget.log10_q(7.0), abs=1e-2)
    assert budget.ber_log10(grid, steep, [1], 100.0, jitter_ps=4.0, noise_mv=0.01) == \
        pytest.approx(budget.log10_q(3.5), abs=1e-2)


# ----------------------------------------------------------------------------
# (pre, post) search
# ----------------------------------------------------------------------------

# Pulses that are flat over whole UIs, so every cursor is one number. The main
# pulse holds MAIN_PULSE in the UI before its peak, at the peak and after it.
# An LSB of a tap is the main pulse times its ratio. The post tap of bit n
# lands one UI later and the pre tap one UI earlier, so the cursors of bit n
# at offsets -2..2 are sums of these, and the PRBS7 eye is the cursor at 0
# less the magnitudes of the other four.
MAIN_PULSE = (8.0, 100.0, 24.0)   # mV
FIR_DELAY = 100.0                 # ps
FIR_RAMP = 20.0                   # ps


def flat_step(pulse, ratio=1.0, span=4000):
    t = np.arange(span + 1.0)
    level = np.zeros_like(t)
    total = 0.0
    for j, value in enumerate(pulse):
        start = FIR_DELAY + j * 400.0
        level += ratio * value * np.clip((t - start) / FIR_RAMP, 0.0, 1.0)
        total += value
    return level


def fir_responses(post_ratio, pre_ratio):
    zero = np.zeros(4001)
    return budget.Responses(1.0, flat_step(MAIN_PULSE), zero, flat_step(MAIN_PULSE, post_ratio),
                            zero, flat_step(MAIN_PULSE, pre_ratio))


def fir_eye(post_ratio, pre_ratio, pre, post):
    m = MAIN_PULSE
    q, r = post * post_ratio, pre * pre_ratio
    taps = {-2: r * m[0], -1: m[0] + r * m[1], 0: m[1] + r * m[2] + q * m[0],
            1: m[2] + q * m[1], 2: q * m[2]}
    return taps[0] - sum(abs(value) for k, value in taps.items() if k != 0)


@pytest.mark.parametrize("post_ratio, pre_ratio, expected",
                         [(-0.02, -0.028, (3, 12)), (-0.048, -0.08, (1, 5))])
def test_search_finds_the_known_best_pair(post_ratio, pre_ratio, expected):
    result = budget.run(fir_responses(post_ratio, pre_ratio), 400.0)
    hand = {(pre, post): fir_eye(post_ratio, pre_ratio, pre, post)
            for pre in range(8) for post in range(16)}
    assert max(hand, key=hand.get) == expected
    assert (result["pre_code"], result["post_code"]) == expected
    assert result["eye_height_mv"] == pytest.approx(hand[expected], abs=0.01)
    assert result["heights"][(0, 0)] == pytest.approx(hand[(0, 0)], abs=0.01)
    assert result["heights"][(7, 15)] == pytest.approx(hand[(7, 15)], abs=0.01)


def test_pre_stream_leads_the_data():
    # bit n's pre pulse must land one UI before its main pulse, not after it
    ratio = -0.12
    responses = fir_responses(0.0, ratio)
    grid, v, _ = budget.superpose(responses, BITS, 0, 0, 400.0, pre=1)
    delay, height = budget.best_delay(grid, v, BITS, budget.main_peak(responses, 400.0))
    _, samples = budget.eye_at(grid, v, BITS, delay)
    m = MAIN_PULSE
    taps = {-2: ratio * m[0], -1: m[0] + ratio * m[1], 0: m[1] + ratio * m[2], 1: m[2]}
    count = len(BITS)
    hand = [sum(value * (BITS[(n - k) % count] - 0.5) for k, value in taps.items())
            for n in range(count)]
    assert samples == pytest.approx(hand, abs=0.01)
    assert height == pytest.approx(fir_eye(0.0, ratio, 1, 0), abs=0.01)


def test_best_pair_with_a_least_pre():
    heights = {(0, 9): 170.0, (1, 9): 168.0, (2, 8): 165.0, (3, 9): 166.0}
    assert budget.best_pair(heights) == (0, 9)
    assert budget.best_pair(heights, least_pre=2) == (3, 9)
    heights[(2, 8)] = 167.0
    assert budget.best_pair(heights, least_pre=2) == (2, 8)
    with pytest.raises(BudgetError):
        budget.best_pair(heights, least_pre=4)


def test_tie_goes_to_the_lower_energy_both_ways():
    # a pre tap with no response leaves every pre row equal
    responses = fir_responses(-0.02, 0.0)
    plain = budget.run(responses, 400.0)
    assert (plain["pre_code"], plain["post_code"]) == (0, 12)
    favour = budget.run(responses, 400.0, energy=lambda pre, post: abs(pre - 4) + post)
    assert (favour["pre_code"], favour["post_code"]) == (4, 12)
    table = {(pre, post): 10.0 - pre + post for pre in range(8) for post in range(16)}
    assert budget.best_pair(plain["heights"], table) == (7, 12)
    table = {(pre, post): 10.0 + pre + post for pre in range(8) for post in range(16)}
    assert budget.best_pair(plain["heights"], table) == (0, 12)


def test_pre_feed_only_while_the_pre_tap_is_on():
    t = np.arange(SPAN + 1.0)
    shape = 1 - np.exp(-t / TAU)
    zero = 0 * shape
    responses = budget.Responses(1.0, AMPLITUDE * shape, zero, zero, 30.0 * shape, zero)
    bare = budget.Responses(1.0, AMPLITUDE * shape, zero, zero)
    _, off, _ = budget.superpose(responses, BITS, 0, 0, 400.0, pre=0)
    _, clean, _ = budget.superpose(bare, BITS, 0, 0, 400.0)
    _, on, _ = budget.superpose(responses, BITS, 0, 0, 400.0, pre=1)
    assert np.array_equal(off, clean)
    assert np.abs(on - clean).max() > 10.0


def test_measured_gain_replaces_the_code():
    t = np.arange(SPAN + 1.0)
    shape = 1 - np.exp(-t / TAU)
    gained = budget.Responses(1.0, AMPLITUDE * shape, 0.8 * shape, -12.0 * shape,
                              post_gain=POST_GAIN, pre_gain=PRE_GAIN)
    for post in (1, 6, 15):
        scaled = single_pole(post_lsb=-12.0 * POST_GAIN[post] / post, feed=0.8)
        _, v, _ = budget.superpose(gained, BITS, 0, post, 400.0)
        _, expected, _ = budget.superpose(scaled, BITS, 0, post, 400.0)
        assert v == pytest.approx(expected, abs=1e-9)
    _, linear, _ = budget.superpose(single_pole(post_lsb=-12.0, feed=0.8), BITS, 0, 15, 400.0)
    assert np.abs(v - linear).max() > 1.0


def test_garbled_gains_and_pre_responses_fail(tmp_path):
    t = np.arange(100.0)
    with pytest.raises(BudgetError):
        budget.Responses(1.0, t, t * 0, t * 0, post_gain=POST_GAIN[:15])
    with pytest.raises(BudgetError):
        budget.Responses(1.0, t, t * 0, t * 0, pre_gain=[0.0, 1.0] + [float("nan")] * 6)
    with pytest.raises(BudgetError):
        budget.Responses(1.0, t, t * 0, t * 0, post_gain=[0.0, 1.1] + POST_GAIN[2:])
    with pytest.raises(BudgetError):
        budget.Responses(1.0, t, t * 0, t * 0, pre_lsb=t[:60])
    with pytest.raises(BudgetError):
        budget.run(single_pole(), 400.0, pre_codes=[])
    np.savez(tmp_path / "two_taps.npz", step_ps=1.0, main=t, feed=t * 0, lsb=t * 0)
    with pytest.raises(BudgetError):
        budget.Responses.load(tmp_path / "two_taps.npz")
    with pytest.raises(BudgetError):
        budget.model_eye(single_pole(), BITS, 0, 5, 400.0, pre=8)


def test_saved_pre_responses_and_gains_round_trip(tmp_path):
    t = np.arange(100.0)
    responses = budget.Responses(1.0, t, 0.1 * t, -0.2 * t, 0.05 * t, -0.3 * t,
                                 POST_GAIN, PRE_GAIN)
    responses.save(tmp_path / "r.npz")
    again = budget.Responses.load(tmp_path / "r.npz")
    assert np.array_equal(again.pre_lsb, responses.pre_lsb)
    assert np.array_equal(again.post_gain, responses.post_gain)
    assert np.array_equal(again.pre_gain, responses.pre_gain)


# ----------------------------------------------------------------------------
# Shapes at upper codes
# ----------------------------------------------------------------------------

def test_shape_between_measured_codes_is_linear_in_the_code():
    responses = shaped_responses()
    lsb, at8, at15 = responses.lsb, responses.shapes("post")[8], responses.shapes("post")[15]
    step = responses.step("post", 4)
    assert step == pytest.approx(responses.feed + POST_GAIN[4] * (4 / 7 * lsb + 3 / 7 * at8))
    step = responses.step("post", 13)
    assert step == pytest.approx(responses.feed + POST_GAIN[13] * (2 / 7 * at8 + 5 / 7 * at15))
    assert responses.step("post", 15) == pytest.approx(responses.feed + POST_GAIN[15] * at15)
    # above the last measured code the pre tap keeps that code's shape
    pre_at4 = responses.shapes("pre")[4]
    assert responses.step("pre", 6) == pytest.approx(responses.pre_feed + PRE_GAIN[6] * pre_at4)
    assert responses.step("pre", 0) == pytest.approx(0 * pre_at4)


def test_shapes_move_the_eye_against_code():
    shaped = shaped_responses()
    plain = budget.Responses(1.0, shaped.main, shaped.feed, shaped.lsb, shaped.pre_feed,
                             shaped.pre_lsb, POST_GAIN, PRE_GAIN)
    _, v, _ = budget.superpose(shaped, BITS, 0, 15, 400.0)
    _, w, _ = budget.superpose(plain, BITS, 0, 15, 400.0)
    assert np.abs(v - w).max() > 1.0
    _, v, _ = budget.superpose(shaped, BITS, 0, 1, 400.0)
    _, w, _ = budget.superpose(plain, BITS, 0, 1, 400.0)
    assert v == pytest.approx(w, abs=1e-9)


def test_garbled_shapes_fail(tmp_path):
    t = np.arange(100.0)
    for post_shapes in ({1: t}, {16: t}, {8: t[:60]}, {8: t * np.nan}, {"8": t}):
        with pytest.raises(BudgetError):
            budget.Responses(1.0, t, t * 0, t * 0, post_shapes=post_shapes)
    with pytest.raises(BudgetError):
        budget.Responses(1.0, t, t * 0, t * 0, pre_shapes={8: t})


def test_saved_shapes_round_trip(tmp_path):
    responses = shaped_responses()
    responses.save(tmp_path / "r.npz")
    again = budget.Responses.load(tmp_path / "r.npz")
    assert sorted(again.shapes("post")) == [8, 15]
    assert np.array_equal(again.shapes("pre")[4], responses.shapes("pre")[4])
    assert np.array_equal(again.step("post", 11), responses.step("post", 11))


# ----------------------------------------------------------------------------
# Swing responses
# ----------------------------------------------------------------------------

def swing_pair(shares=None, low_amplitude=150.0, high_amplitude=450.0):
    """Single-pole lines at the two end codes, each with a post LSB of 1/30 of the main."""
    ends = {code: single_pole(amplitude, post_lsb=-amplitude / 30, feed=amplitude / 900)
            for code, amplitude in ((0, low_amplitude), (15, high_amplitude))}
    return budget.SwingResponses(ends, shares)


def test_swing_steps_interpolate_between_the_ends():
    pair = swing_pair()
    for code, amplitude in ((0, 150.0), (15, 450.0), (5, 250.0), (12, 390.0)):
        assert pair.step("main", swing=code)[-1] == pytest.approx(amplitude, rel=1e-6)
        assert pair.step("post", 7, code)[-1] == pytest.approx(amplitude / 900
                                                               - 7 * amplitude / 30, rel=1e-6)
    assert pair.main is pair.ends[15].main


def test_measured_shares_replace_the_code_fraction():
    shares = (np.arange(16) / 15.0) ** 2
    pair = swing_pair(shares)
    assert pair.step("main", swing=5)[-1] == pytest.approx(150.0 + 300.0 / 9)
    (low, low_weight), (high, high_weight) = pair.weights(5)
    assert (low, high) == (0, 15)
    assert (low_weight, high_weight) == pytest.approx((8 / 9, 1 / 9))


@pytest.mark.parametrize("shares", [np.arange(15) / 14.0, np.full(16, np.nan),
                                    np.linspace(0.1, 1.0, 16), np.linspace(0.0, 0.9, 16)])
def test_bad_shares_fail(shares):
    with pytest.raises(BudgetError):
        swing_pair(shares)


@pytest.mark.parametrize("swing", [None, -1, 16, 3.0, True])
def test_swing_code_out_of_range_fails(swing):
    with pytest.raises(BudgetError):
        swing_pair().step("main", swing=swing)


def test_one_code_responses_refuse_a_swing_code():
    with pytest.raises(BudgetError):
        single_pole().terms("post", 3, 7)
    with pytest.raises(BudgetError):
        budget.model_eye(single_pole(), BITS, 0, 0, 400.0, swing=7)


def test_swing_responses_need_two_ends():
    with pytest.raises(BudgetError):
        budget.SwingResponses({0: single_pole()})
    with pytest.raises(BudgetError):
        budget.SwingResponses({0: single_pole(), 16: single_pole()})
    with pytest.raises(BudgetError):
        budget.SwingResponses({0: single_pole(), 15: "responses"})


def test_saved_swing_responses_round_trip(tmp_path):
    pair = swing_pair((np.arange(16) / 15.0) ** 1.1)
    pair.save(tmp_path / "swing.npz")
    back = budget.load_responses(tmp_path / "swing.npz")
    assert isinstance(back, budget.SwingResponses)
    assert back.shares == pytest.approx(pair.shares)
    assert back.step("post", 9, 6) == pytest.approx(pair.step("post", 9, 6))
    single_pole().save(tmp_path / "one.npz")
    assert isinstance(budget.load_responses(tmp_path / "one.npz"), budget.Responses)
    (tmp_path / "bad.npz").write_bytes(b"not a zip")
    with pytest.raises(BudgetError):
        budget.load_responses(tmp_path / "bad.npz")
    with pytest.raises(BudgetError):
        budget.load_responses(tmp_path / "none.npz")


def test_swing_search_matches_the_superposition_at_each_code():
    pair = swing_pair()
    bits, grid, parts, heights, delays = budget.search(pair, 400.0, pre_codes=[0],
                                                       post_codes=[0, 6], swing_codes=[0, 4, 15])
    assert sorted(heights) == [(0, 0, 0), (0, 0, 6), (4, 0, 0), (4, 0, 6), (15, 0, 0),
                               (15, 0, 6)]
    for key in heights:
        swing, pre, post = key
        _, v, _ = budget.superpose(pair, bits, 0, post, 400.0, pre=pre, swing=swing)
        assert heights[key] == pytest.approx(budget.eye_at(grid, v, bits, delays[key])[0],
                                             abs=1e-9)
        single = budget.Responses(1.0, pair.step("main", swing=swing),
                                  pair.step("post", 0, swing),
                                  pair.step("post", 1, swing) - pair.step("post", 0, swing))
        assert heights[key] == pytest.approx(budget.model_eye(single, bits, 0, post, 400.0,
                                                              phase="best"), abs=1e-6)
    # a single pole at 150 ps keeps 2 exp(-400/150) of the step as intersymbol interference
    assert heights[(15, 0, 0)] == pytest.approx(450.0 * (1 - 2 * math.exp(-400 / 150)),
                                                rel=0.02)
    assert heights[(15, 0, 0)] / heights[(0, 0, 0)] == pytest.approx(3.0, rel=1e-6)


# ---- least-energy pick ----

def triple_heights():
    # eye rises with swing and with post up to 3; current rises with both
    return {(swing, 0, post): 60.0 + 6.0 * swing + 4.0 * min(post, 3) - 2.0 * max(post - 3, 0)
            for swing in range(16) for post in range(6)}


def triple_current(swing, pre, post):
    return 10.0 + swing + 0.1 * post + 2.0 * pre


def test_least_energy_takes_the_least_current_over_the_target():
    heights = triple_heights()
    key, met = budget.least_energy(heights, triple_current, 115.0)
    # 60 + 6 s + 4 post reaches 115 first at s = 8 with post 2, the least current there
    assert (key, met) == ((8, 0, 2), True)
    assert heights[key] >= 115.0 and heights[(15, 0, 3)] > heights[key]
    # at 100 mV swing code 5 with post 3 costs less than code 6 with post 1
    assert budget.least_energy(heights, triple_current, 100.0)[0] == (5, 0, 3)


def test_least_energy_tie_goes_to_the_larger_eye_both_orders():
    heights = {(3, 0, 0): 120.0, (3, 0, 1): 130.0, (4, 0, 0): 140.0}
    energy = {(3, 0, 0): 5.0, (3, 0, 1): 5.0, (4, 0, 0): 6.0}
    assert budget.least_energy(heights, energy, 115.0) == ((3, 0, 1), True)
    heights = {(3, 0, 0): 130.0, (3, 0, 1): 120.0, (4, 0, 0): 140.0}
    assert budget.least_energy(heights, energy, 115.0) == ((3, 0, 0), True)


def test_least_energy_order_of_current_both_ways():
    heights = {(3, 0, 0): 120.0, (3, 0, 1): 118.0}
    assert budget.least_energy(heights, {(3, 0, 0): 5.0, (3, 0, 1): 4.0})[0] == (3, 0, 1)
    assert budget.least_energy(heights, {(3, 0, 0): 4.0, (3, 0, 1): 5.0})[0] == (3, 0, 0)


def test_unreachable_target_takes_the_top_code_and_its_largest_eye():
    heights = triple_heights()
    key, met = budget.least_energy(heights, triple_current, 500.0)
    assert (key, met) == ((15, 0, 3), False)
    # a tie in eye at the top goes to the lower current, both orders
    heights = {(15, 0, 2): 90.0, (15, 0, 5): 90.0, (14, 0, 1): 95.0}
    assert budget.least_energy(heights, triple_current, 115.0) == ((15, 0, 2), False)
    assert budget.least_energy(heights, lambda s, c, p: -p, 115.0) == ((15, 0, 5), False)


def test_least_energy_with_a_least_pre():
    heights = {(5, 0, 3): 120.0, (6, 2, 3): 118.0, (5, 2, 3): 110.0, (15, 2, 3): 112.0}
    assert budget.least_energy(heights, triple_current, 115.0, least_pre=2) == ((6, 2, 3), True)
    assert budget.least_energy(heights, triple_current, 119.0, least_pre=2) == ((15, 2, 3),
                                                                              False)
    with pytest.raises(BudgetError):
        budget.least_energy(heights, triple_current, 115.0, least_pre=3)


def test_least_energy_refuses_bad_heights_or_currents():
    with pytest.raises(BudgetError):
        budget.least_energy({(3, 0, 0): float("nan")}, triple_current)
    with pytest.raises(BudgetError):
        budget.least_energy({(3, 0, 0): 120.0, (4, 0, 0): 121.0}, {(3, 0, 0): 1.0})
    with pytest.raises(BudgetError):
        budget.least_energy({(3, 0, 0): 120.0}, {(3, 0, 0): float("nan")})


def test_run_picks_by_current_and_flags_a_missed_target():
    pair = swing_pair(low_amplitude=60.0, high_amplitude=300.0)
    energy = {(swing, pre, post): swing + 0.01 * post + pre
              for swing in range(16) for pre in range(8) for post in range(16)}
    result = budget.run(pair, 400.0, codes=range(4), pre_codes=[0], energy=energy)
    assert result["target_met"] is True and result["target_eye_mv"] == 115.0
    swing = result["swing_code"]
    assert result["eye_height_mv"] >= 115.0
    assert result["eye_height_mv"] <= result["eye_height_best_mv"] + 1e-9
    below = [key for key in result["heights"] if key[0] == swing - 1]
    assert max(result["centre"](key)[0] for key in below) < 115.0
    missed = budget.run(pair, 400.0, codes=range(4), pre_codes=[0], energy=energy,
                        target_mv=1000.0)
    assert (missed["swing_code"], missed["target_met"]) == (15, False)


# ---- the pick judged at the lane's sampling phase ----

def centred(table):
    """A centre() stand-in from a table of eyes at the lane's phase, counting its calls."""
    calls = []

    def centre(key):
        calls.append(key)
        return table[key], 0.0
    return centre, calls


def test_centred_pick_skips_a_triple_that_misses_at_the_centre():
    best = {(3, 0, 0): 120.0, (4, 0, 0): 125.0, (5, 0, 0): 130.0}
    centre, calls = centred({(3, 0, 0): 112.0, (4, 0, 0): 118.0, (5, 0, 0): 128.0})
    key, met = budget.least_energy_centred(best, centre, triple_current)
    assert (key, met) == ((4, 0, 0), True)
    assert calls == [(3, 0, 0), (4, 0, 0)]


def test_centred_pick_never_samples_a_triple_under_the_target_at_its_best():
    best = {(3, 0, 0): 110.0, (4, 0, 0): 125.0}
    centre, calls = centred({(3, 0, 0): 200.0, (4, 0, 0): 116.0})
    assert budget.least_energy_centred(best, centre, triple_current) == ((4, 0, 0), True)
    assert calls == [(4, 0, 0)]


def test_centred_fallback_takes_the_top_code_largest_centre_eye_either_order():
    best = {(15, 0, 1): 114.0, (15, 0, 2): 113.0, (14, 0, 1): 112.0}
    for first, second in ((100.0, 105.0), (105.0, 100.0)):
        centre, _ = centred({(15, 0, 1): first, (15, 0, 2): second, (14, 0, 1): 111.0})
        key, met = budget.least_energy_centred(best, centre, triple_current)
        assert met is False
        assert key == ((15, 0, 2) if second > first else (15, 0, 1))


def test_centred_pick_refuses_bad_or_missing_input():
    centre, _ = centred({(3, 0, 0): 120.0})
    with pytest.raises(BudgetError):
        budget.least_energy_centred({(3, 0, 0): float("nan")}, centre, triple_current)
    with pytest.raises(BudgetError):
        budget.least_energy_centred({}, centre, triple_current)
    with pytest.raises(BudgetError):
        budget.least_energy_centred({(3, 0, 0): 120.0, (4, 0, 0): 121.0}, centre,
                                    {(3, 0, 0): 1.0})


def test_centre_eye_of_a_triple_is_the_model_eye_at_the_centre():
    pair = swing_pair(low_amplitude=60.0, high_amplitude=300.0)
    result = budget.run(pair, 400.0, codes=range(4), pre_codes=[0])
    key = (result["swing_code"], result["pre_code"], result["post_code"])
    bits = budget.prbs.prbs7(budget.PRBS7_BITS)
    assert result["centre"](key)[0] == pytest.approx(
        budget.model_eye(pair, bits, 0, key[2], 400.0, pre=key[1], swing=key[0]), abs=1e-6)


# ---- deterministic jitter in the estimate ----

def ramp_eye(slope=1.0):
    """A straight line through 14 mV at 100 ps, rising slope mV a ps."""
    grid = np.arange(0.0, 20000.0)
    return grid, 14.0 + (grid - 100.0) * slope


def test_zero_dj_is_the_estimate_without_it():
    grid, v = ramp_eye()
    without = budget.ber_log10(grid, v, [1, 1], 100.0, jitter_ps=2.0, noise_mv=0.5)
    assert budget.ber_log10(grid, v, [1, 1], 100.0, jitter_ps=2.0, noise_mv=0.5,
                            dj_ps=0.0) == without
    _, tub = budget.bathtub(single_pole(tau=20.0), 400.0, 0, [0.0, 50.0], **SPREAD)
    _, same = budget.bathtub(single_pole(tau=20.0), 400.0, 0, [0.0, 50.0], **SPREAD, dj_ps=0.0)
    assert np.array_equal(tub, same)


def test_dj_is_a_dual_dirac_around_the_sample():
    # 1 mV/ps: a DJ of 8 ps puts the two halves 4 ps early (10 mV) and late (18 mV)
    grid, v = ramp_eye()
    value = budget.ber_log10(grid, v, [1], 100.0, jitter_ps=1e-9, noise_mv=1.0, dj_ps=8.0)
    expected = math.log10(0.5 * (10 ** budget.log10_q(10.0) + 10 ** budget.log10_q(18.0)))
    assert value == pytest.approx(expected, abs=1e-6)
    # the early half dominates, so the estimate is far worse than without the DJ
    assert value > budget.ber_log10(grid, v, [1], 100.0, jitter_ps=1e-9, noise_mv=1.0) + 15


def alternating_line(count=40, level=100.0, ramp=20.0):
    """1010 at 400 ps a bit, +-level, each transition a linear ramp of +-ramp ps about its
    UI edge, so the eye is open from ramp to 400 - ramp ps after each UI start."""
    bits = [1, 0] * (count // 2)
    times, values = [-400.0], [-level]
    for k, bit in enumerate(bits):
        times += [k * 400.0 - ramp, k * 400.0 + ramp]
        values += [values[-1], level if bit else -level]
    grid = np.arange(0.0, count * 400.0 + 400.0)
    return grid, np.interp(grid, times + [count * 400.0 + 400.0],
                           values + [values[-1]]), bits


def walls(dj, level=-12.0):
    """Delays where the estimate crosses level on each side of the open eye, ps."""
    grid, v, bits = alternating_line()
    delays = np.arange(0.0, 400.0, 0.25)
    values = np.array([budget.ber_log10(grid, v, bits, delay, jitter_ps=2.0, noise_mv=2.0,
                                        dj_ps=dj) for delay in delays])
    middle = delays.size // 2
    left = np.interp(level, values[:middle][::-1], delays[:middle][::-1])
    right = np.interp(level, values[middle:], delays[middle:])
    return left, right


@pytest.mark.parametrize("dj", [10.0, 30.0])
def test_dj_moves_each_bathtub_wall_by_half(dj):
    left, right = walls(0.0)
    # 100 mV in 20 ps: 5 mV/ps, so sigma is hypot(2, 10) mV and the wall at
    # Q(7.03) sits 7.03 sigma / 5 mV/ps from the crossing at 0 and 400 ps
    sigma = math.hypot(2.0, 5.0 * 2.0)
    assert left == pytest.approx(7.034 * sigma / 5.0, abs=0.3)
    assert right == pytest.approx(400.0 - 7.034 * sigma / 5.0, abs=0.3)
    # the half of the samples nearer the crossing sets each wall, which
    # moves in by dj / 2 and a little more for that half's factor of 2
    left_dj, right_dj = walls(dj)
    assert left_dj - left == pytest.approx(dj / 2, abs=0.5)
    assert right - right_dj == pytest.approx(dj / 2, abs=0.5)


def test_bad_dj_fails():
    grid, v = ramp_eye()
    for dj in (-1.0, float("nan"), None, "3"):
        with pytest.raises(BudgetError):
            budget.ber_log10(grid, v, [1], 100.0, jitter_ps=2.0, noise_mv=1.0, dj_ps=dj)
    with pytest.raises(BudgetError):
        budget.bathtub(single_pole(), 400.0, 0, [0.0], **SPREAD, dj_ps=-2.0)
