# ----------------------------------------------------------------------------
# prbs.py    PRBS7 and PRBS15 sequences and word packing
# ----------------------------------------------------------------------------

from .errors import MeasureError, bit_list, integer


def _lfsr(n, state, length):
    """Fibonacci LFSR x^length + x^(length-1) + 1, output taken from the feedback."""
    n = integer(n, "n")
    mask = (1 << length) - 1
    state = integer(state, "state")
    if state == 0 or state > mask:
        raise MeasureError(f"state 0x{state:X} is not a nonzero {length}-bit value")

    bits = []
    register = state
    for _ in range(n):
        out = ((register >> (length - 1)) ^ (register >> (length - 2))) & 1
        bits.append(out)
        register = ((register << 1) | out) & mask
    return bits


def prbs7(n, state=0x7F):
    return _lfsr(n, state, 7)


def prbs15(n, state=0x7FFF):
    return _lfsr(n, state, 15)


def pack_words(bits, width=8):
    """Pack bits LSB first: bits[0] is bit 0 of word 0."""
    width = integer(width, "width", least=1)
    bits = bit_list(bits, "bits")
    if len(bits) % width:
        raise MeasureError(f"{len(bits)} bits do not fill whole {width}-bit words")

    words = []
    for start in range(0, len(bits), width):
        word = 0
        for position, bit in enumerate(bits[start:start + width]):
            word |= bit << position
        words.append(word)
    return words
