# ----------------------------------------------------------------------------
# test_lane_compare.py    lane-to-model comparison measurements
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from txmeas import MeasureError, link, prbs

UI = 400e-12
PERIOD = 2 * UI
RAMP = 60e-12
STEP = 5e-12
VDD = 1.2
TAP_DELAY = 40e-12
PATH = 2.3e-9


def boundaries(count, high, first_edge=1e-9, rising_first=True):
    """Clock edges, one a UI: high time `high` when the first edge rises."""
    low = PERIOD - high
    spans = [high, low] if rising_first else [low, high]
    edges = [first_edge]
    for k in range(count):
        edges.append(edges[-1] + spans[k % 2])
    return np.array(edges)


def square(t, edges, rising_first=True):
    """CMOS clock at VDD with its own edges, linear over RAMP."""
    level = np.zeros_like(t) if rising_first else np.full_like(t, VDD)
    state = not rising_first
    for edge in edges:
        state = not state
        fraction = np.clip((t - (edge - RAMP / 2)) / RAMP, 0.0, 1.0)
        level = level + (VDD if state else -VDD) * fraction
    return level


def nrz(t, bits, starts, amplitude=0.1):
    """Bit k from starts[k] to starts[k+1], linear ramps centred on each start."""
    signs = amplitude * (2 * np.asarray(bits) - 1)
    v = np.full_like(t, signs[0])
    for k in range(1, len(bits)):
        fraction = np.clip((t - (starts[k] - RAMP / 2)) / RAMP, 0.0, 1.0)
        v = v + (signs[k] - signs[k - 1]) * fraction
    return v


def lane(preamble, repeats=2, high=360e-12, rising_first=True):
    """Clock, MUX tap and far end for `preamble` alternating bits then PRBS7 repeats."""
    sent = prbs.prbs7(127) * repeats
    bits = [k % 2 for k in range(preamble)] + sent
    edges = boundaries(len(bits) + 1, high, rising_first=rising_first)
    t = np.arange(0.0, edges[-1] + PATH + UI, STEP)
    clock = square(t, edges, rising_first)
    tap = nrz(t, bits, edges + TAP_DELAY)
    far = nrz(t, bits, edges + TAP_DELAY + PATH)
    centres = (edges[:-2] + edges[1:-1]) / 2 + TAP_DELAY + PATH
    return t, clock, tap, far, centres, sent


def parity(t, clock, tap, t_first, sent):
    return link.launch_parity(t, clock, tap, UI, t_first, sent, VDD / 2, 10e-9)


# ---- launch parity ----

def test_first_bit_in_a_high_ui_is_even():
    t, clock, tap, far, centres, sent = lane(preamble=20)
    result = parity(t, clock, tap, centres[20], sent)
    assert result["parity"] == 0
    assert result["tap_errors"] == 0
    assert result["tap_delay"] == pytest.approx(TAP_DELAY, abs=2e-12)
    assert result["path_delay"] == pytest.approx(PATH, abs=UI / 4)


def test_first_bit_in_a_low_ui_is_odd():
    t, clock, tap, far, centres, sent = lane(preamble=21)
    assert parity(t, clock, tap, centres[21], sent)["parity"] == 1


def test_clock_starting_low_swaps_the_parity():
    t, clock, tap, far, centres, sent = lane(preamble=20, high=440e-12, rising_first=False)
    assert parity(t, clock, tap, centres[20], sent)["parity"] == 1


def test_later_repeat_is_taken_near_the_far_end_bit():
    # PRBS7 repeats after 127 bits, an odd count, so the wrong copy flips the answer
    t, clock, tap, far, centres, sent = lane(preamble=20, repeats=3)
    assert parity(t, clock, tap, centres[20], sent)["parity"] == 0
    assert parity(t, clock, tap, centres[147], sent)["parity"] == 1


def test_tap_that_does_not_carry_the_bits_fails():
    t, clock, tap, far, centres, sent = lane(preamble=20)
    with pytest.raises(MeasureError):
        parity(t, clock, -tap, centres[20], sent)


def test_flat_clock_or_no_tap_bits_in_reach_fails():
    t, clock, tap, far, centres, sent = lane(preamble=20)
    with pytest.raises(MeasureError):
        parity(t, np.zeros_like(clock), tap, centres[20], sent)
    with pytest.raises(MeasureError):
        link.launch_parity(t, clock, tap, UI, centres[20], sent, VDD / 2, 0.1e-9)
    with pytest.raises(MeasureError):
        parity(t, clock, tap, centres[20], [])


def test_first_copy_of_the_sequence_is_found_on_the_tap():
    t, clock, tap, far, centres, sent = lane(preamble=21, repeats=2)
    samples, received, parity, delay = link.tap_bits(t, clock, tap, UI, VDD / 2, 0.0, t[-1])
    found = link.first_copy(samples, received, sent[:127])
    assert found == pytest.approx(centres[21] - PATH, abs=2e-12)
    assert parity[np.argmin(np.abs(samples - found))] == 1


def test_first_copy_needs_an_exact_copy():
    t, clock, tap, far, centres, sent = lane(preamble=20, repeats=1)
    samples, received, parity, delay = link.tap_bits(t, clock, tap, UI, VDD / 2, 0.0, t[-1])
    flipped = list(received)
    flipped[60] ^= 1
    with pytest.raises(MeasureError):
        link.first_copy(samples, flipped, sent[:127])
    with pytest.raises(MeasureError):
        link.first_copy(samples[:-1], received, sent[:127])


# ---- even/odd UI widths ----

def test_even_ui_longer_by_eighty_ps():
    t, clock, tap, far, centres, sent = lane(preamble=20, high=440e-12)
    assert link.even_odd(t, far, centres[20], UI, sent, 0) == pytest.approx(80e-12, abs=1e-12)


def test_even_ui_shorter_by_eighty_ps_in_either_parity_order():
    t, clock, tap, far, centres, sent = lane(preamble=20, high=360e-12)
    assert link.even_odd(t, far, centres[20], UI, sent, 0) == pytest.approx(-80e-12, abs=1e-12)
    assert link.even_odd(t, far, centres[21], UI, sent[1:], 1) == pytest.approx(-80e-12, abs=1e-12)
    assert link.even_odd(t, far, centres[20], UI, sent, 1) == pytest.approx(80e-12, abs=1e-12)


def test_equal_uis_give_no_difference():
    t, clock, tap, far, centres, sent = lane(preamble=20, high=400e-12)
    assert link.even_odd(t, far, centres[20], UI, sent, 0) == pytest.approx(0.0, abs=1e-12)


def test_even_odd_needs_enough_bits_and_a_clean_trace():
    t, clock, tap, far, centres, sent = lane(preamble=20)
    with pytest.raises(MeasureError):
        link.even_odd(t, far, centres[20], UI, sent[:6], 0)
    with pytest.raises(MeasureError):
        link.even_odd(t, far, centres[20], UI, sent, 2)
    far[100] = np.nan
    with pytest.raises(MeasureError):
        link.even_odd(t, far, centres[20], UI, sent, 0)


# ---- far end over a repeating pattern ----

def test_repeat_compared_from_the_settled_time():
    t, clock, tap, far, centres, sent = lane(preamble=20, repeats=3)
    settled = centres[60] - UI / 2
    result = link.far_end(t, far, UI, 0.0, settled, centres[-1] + UI / 4, prbs.prbs7(127), 254,
                          period=127)
    assert result["errors"] == 0
    assert result["bits"] == len(centres) - 60
    assert result["first_centre"] == pytest.approx(centres[60], abs=1e-12)
    assert result["compared"][:10] == sent[40:50]
    # decisions start one UI apart from time zero, 8 of them ahead of the first bit
    assert result["latency_bits"] == 147 + int(centres[0] // UI)
    assert result["eye_height"] == pytest.approx(0.2, abs=1e-9)


def test_repeat_counts_a_flipped_bit():
    sent = prbs.prbs7(127) * 3
    bits = [k % 2 for k in range(20)] + sent
    bits[200] ^= 1
    edges = boundaries(len(bits) + 1, 400e-12)
    t = np.arange(0.0, edges[-1] + UI, STEP)
    far = nrz(t, bits, edges)
    last = (edges[-3] + edges[-2]) / 2
    result = link.far_end(t, far, UI, 0.0, 40 * UI, last + UI / 4, sent[:127], 254, period=127)
    assert result["errors"] == 1


def test_repeat_longer_than_sent_fails():
    t, clock, tap, far, centres, sent = lane(preamble=20, repeats=3)
    with pytest.raises(MeasureError):
        link.far_end(t, far, UI, 0.0, 30e-9, t[-1] - UI, prbs.prbs7(100), 254, period=127)


# ---- word timing ----

def word_pins(launch_delay, count=40):
    """ck312 at 3.2 ns, words launched launch_delay after each rising edge."""
    t = np.arange(0.0, count * 3.2e-9, 5e-12)
    edges = 1e-9 + 1.6e-9 * np.arange(2 * count)
    edges = edges[edges < t[-1] - 1e-9]
    clock = square(t, edges)
    words = prbs.pack_words(prbs.prbs7(8 * count))
    starts = edges[::2] + launch_delay
    pins = [nrz(t, [(word >> k) & 1 for word in words[:starts.size]], starts, amplitude=VDD / 2)
            + VDD / 2 for k in range(8)]
    return t, clock, pins


def test_word_setup_and_hold_known_answer():
    t, clock, pins = word_pins(launch_delay=150e-12)
    setup, hold = link.word_timing(t, clock, pins, VDD / 2)
    assert setup == pytest.approx(1.45e-9, abs=2e-12)
    assert hold == pytest.approx(1.75e-9, abs=2e-12)


def test_late_word_trades_setup_for_hold():
    t, clock, pins = word_pins(launch_delay=1.2e-9)
    setup, hold = link.word_timing(t, clock, pins, VDD / 2)
    assert setup == pytest.approx(0.4e-9, abs=2e-12)
    assert hold == pytest.approx(2.8e-9, abs=2e-12)


def test_word_timing_needs_pins_and_edges():
    t, clock, pins = word_pins(launch_delay=150e-12)
    with pytest.raises(MeasureError):
        link.word_timing(t, clock, [], VDD / 2)
    with pytest.raises(MeasureError):
        link.word_timing(t, np.zeros_like(clock), pins, VDD / 2)
    with pytest.raises(MeasureError):
        link.word_timing(t, clock, [np.zeros_like(t)], VDD / 2)


# ---- start-up ----

def approach(tau=10e-9, start=100e-9, stop=400e-9, ripple=0.0):
    t = np.arange(0.0, stop, 50e-12)
    v = np.where(t > start, 5e-3 * (1 - np.exp(-(t - start) / tau)), 0.0)
    return t, v * (1 + ripple * np.sin(2 * np.pi * t / 3.2e-9))


def test_exponential_settles_one_window_after_its_window_mean_comes_within_two_percent():
    # window mean of 1 - exp(-x/tau) is within tol once tau/W (1 - exp(-W/tau)) exp(-x/tau) <= tol
    t, v = approach()
    expected = 100e-9 + 10e-9 * np.log((1 - np.exp(-1)) / 0.02) + 10e-9
    found = link.settle_time(t, v, 90e-9, 10e-9, 0.02, 40e-9)
    assert found == pytest.approx(expected, abs=1.2e-9)
    assert np.interp(found, t, v) >= 0.98 * 5e-3


def test_signal_itself_is_settled_at_the_returned_time():
    # a slow tail that a window's mean hides at its start
    for tau in (5e-9, 10e-9, 20e-9):
        t, v = approach(tau=tau)
        found = link.settle_time(t, v, 90e-9, 9.6e-9, 0.02, 38.4e-9)
        assert np.interp(found, t, v) >= 0.98 * 5e-3


def test_slower_approach_settles_later_by_its_time_constant():
    t, fast = approach(tau=10e-9)
    t, slow = approach(tau=20e-9)
    early = link.settle_time(t, fast, 90e-9, 10e-9, 0.02, 40e-9)
    late = link.settle_time(t, slow, 90e-9, 10e-9, 0.02, 40e-9)
    assert late - early == pytest.approx(
        20e-9 * np.log(2 * (1 - np.exp(-0.5)) / 0.02) - 10e-9 * np.log((1 - np.exp(-1)) / 0.02),
        abs=1.5e-9)


def test_ripple_averaged_out_by_the_window():
    t, v = approach(ripple=0.05)
    clean = link.settle_time(t, approach()[1], 90e-9, 9.6e-9, 0.02, 38.4e-9)
    assert link.settle_time(t, v, 90e-9, 9.6e-9, 0.02, 38.4e-9) == pytest.approx(clean, abs=1e-9)


def test_settled_from_the_start_returns_the_start():
    t = np.arange(0.0, 200e-9, 50e-12)
    assert link.settle_time(t, np.full_like(t, 5e-3), 20e-9, 10e-9, 0.02, 40e-9) == 20e-9


def test_ramp_zero_or_garbled_current_fails():
    t = np.arange(0.0, 200e-9, 50e-12)
    with pytest.raises(MeasureError):
        link.settle_time(t, t * 1e3, 20e-9, 10e-9, 0.02, 40e-9)
    with pytest.raises(MeasureError):
        link.settle_time(t, np.zeros_like(t), 20e-9, 10e-9, 0.02, 40e-9)
    v = np.full_like(t, 5e-3)
    v[10] = np.nan
    with pytest.raises(MeasureError):
        link.settle_time(t, v, 20e-9, 10e-9, 0.02, 40e-9)
    with pytest.raises(MeasureError):
        link.settle_time(t, v[:100], 20e-9, 10e-9, 0.02, 40e-9)


# ---- model agreement ----

def test_model_error_known_answer_in_both_orders():
    assert link.model_error_pct(170.0, 160.0) == pytest.approx(6.25)
    assert link.model_error_pct(150.0, 160.0) == pytest.approx(6.25)
    assert link.model_error_pct(160.0, 170.0) == pytest.approx(100 * 10 / 170)


def test_model_error_catches_a_factor_of_two():
    assert link.model_error_pct(320.0, 160.0) == pytest.approx(100.0)
    assert link.model_error_pct(80.0, 160.0) == pytest.approx(50.0)


def test_model_error_needs_both_eyes():
    for model, lane_eye in ((None, 160.0), (160.0, None), (float("nan"), 160.0), (160.0, 0.0),
                            ("160", 160.0)):
        with pytest.raises(MeasureError):
            link.model_error_pct(model, lane_eye)
