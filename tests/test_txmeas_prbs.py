# ----------------------------------------------------------------------------
# test_txmeas_prbs.py    PRBS generators and word packing
# ----------------------------------------------------------------------------

import os
import sys

import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from txmeas import MeasureError
from txmeas.prbs import pack_words, prbs7, prbs15


# ----------------------------------------------------------------------------
# PRBS7
# ----------------------------------------------------------------------------

def test_prbs7_first_bits():
    # From r = 1111111 (r6..r0), out = r6^r5 and r = (r<<1 | out) & 0x7F:
    #   six steps give out = 0 while r6 = r5 = 1 (r: 1111110 ... 1000000),
    #   r = 1000000 gives 1, r = 0000001 -> 0000010 -> 0000100 -> 0001000
    #   -> 0010000 give five 0s, r = 0100000 gives 1, r = 1000001 gives 1,
    #   r = 0000011 and 0000110 give 0.
    assert prbs7(16) == [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1, 0, 0]


def test_prbs7_period_and_balance():
    bits = prbs7(3 * 127)
    assert bits[127:254] == bits[:127]
    assert bits[254:] == bits[:127]
    assert sum(bits[:127]) == 64

    # Every nonzero 7-bit window once a period
    windows = {tuple(bits[k:k + 7]) for k in range(127)}
    assert len(windows) == 127
    assert (0,) * 7 not in windows


def test_prbs7_recurrence():
    bits = prbs7(300)
    assert all(bits[n] == bits[n - 7] ^ bits[n - 6] for n in range(7, 300))


def test_prbs7_seed():
    assert prbs7(0) == []
    assert prbs7(20, state=0x01) != prbs7(20)
    for state in (0, 0x80, -1):
        with pytest.raises(MeasureError):
            prbs7(10, state=state)
    for n in (-1, 2.5, "8", None):
        with pytest.raises(MeasureError):
            prbs7(n)


# ----------------------------------------------------------------------------
# PRBS15
# ----------------------------------------------------------------------------

def test_prbs15_first_bits():
    # From all ones, r14 = r13 = 1 for the first 14 steps, then r = 1 << 14
    # gives 1 and r = 1 gives 0.
    assert prbs15(16) == [0] * 14 + [1, 0]


def test_prbs15_period_and_balance():
    period = 32767
    bits = prbs15(2 * period)
    assert bits[period:] == bits[:period]
    assert sum(bits[:period]) == 16384
    assert all(bits[n] == bits[n - 15] ^ bits[n - 14] for n in range(15, 2000))

    # No shorter period (32767 = 7 * 31 * 151)
    for divisor in (7, 31, 151, 217, 1057, 4681):
        assert bits[divisor:divisor + 1000] != bits[:1000]


def test_prbs15_seed():
    with pytest.raises(MeasureError):
        prbs15(10, state=0)
    with pytest.raises(MeasureError):
        prbs15(10, state=0x8000)


# ----------------------------------------------------------------------------
# Word packing
# ----------------------------------------------------------------------------

def test_pack_words_lsb_first():
    assert pack_words([1, 0, 0, 0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 0]) == [0x01, 0x02]
    assert pack_words([0, 0, 0, 0, 0, 0, 0, 1]) == [0x80]
    assert pack_words(prbs7(16)) == [0x40, 0x30]
    assert pack_words([1, 1, 0, 1, 0, 0, 1, 0], width=4) == [0xB, 0x4]


def test_pack_words_round_trip():
    bits = prbs7(127 * 8)
    words = pack_words(bits)
    unpacked = [(word >> position) & 1 for word in words for position in range(8)]
    assert unpacked == bits


def test_pack_words_bad_input():
    for bits in ([1, 0, 1], [2, 0, 0, 0, 0, 0, 0, 0], [0.5] * 8, ["1"] * 8, [], None):
        with pytest.raises(MeasureError):
            pack_words(bits)
    with pytest.raises(MeasureError):
        pack_words([0] * 8, width=0)
