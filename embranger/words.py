# ============================================================================
# words.py  Output word reconstruction and range arithmetic
# ============================================================================

"""Reconstruction of Embranger output words.

A word holds the range r in D[9:8] and the fine code k in D[7:0]. It stands
for V = (k + 1/2) T(r) / 256, with the range tops T below.
"""

# ---------------------------------------------------------------- ranges
RANGE_TOPS_MV = (64.0, 128.0, 256.0, 1024.0)
THRESHOLDS_MV = tuple(7.0 / 8.0 * top for top in RANGE_TOPS_MV[:3])
CODES = 256


class WordError(ValueError):
    """A word or range outside the converter's format."""


def lsb_mv(range_index):
    """Fine LSB of a range in millivolts."""
    if range_index not in range(len(RANGE_TOPS_MV)):
        raise WordError(f"no range {range_index!r}")
    return RANGE_TOPS_MV[range_index] / CODES


def reconstruct_mv(range_index, code):
    """Midpoint of the fine code's step in millivolts."""
    if not isinstance(code, int) or not 0 <= code < CODES:
        raise WordError(f"fine code {code!r} is outside 0 to {CODES - 1}")
    return (code + 0.5) * lsb_mv(range_index)


def split_word(word):
    """Range and fine code of a 10-bit word."""
    if not isinstance(word, int) or not 0 <= word < 4 * CODES:
        raise WordError(f"word {word!r} is not a 10-bit value")
    return word >> 8, word & (CODES - 1)


def word_mv(word):
    """Reconstruction of a 10-bit word in millivolts."""
    return reconstruct_mv(*split_word(word))


def range_of_input(vin_mv):
    """The range that an ideal converter chooses for an input."""
    for index, threshold in enumerate(THRESHOLDS_MV):
        if vin_mv < threshold:
            return index
    return len(RANGE_TOPS_MV) - 1


def linear_code(word):
    """Word in 0.25 mV units, the twelve-bit linear equivalent."""
    range_index, code = split_word(word)
    return code * round(RANGE_TOPS_MV[range_index] / RANGE_TOPS_MV[0])
