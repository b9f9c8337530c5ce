# ============================================================================
# test_words.py  Reconstruction of output words
# ============================================================================

import pytest

from embranger import words


def test_midpoint_of_each_range():
    assert words.reconstruct_mv(0, 0) == pytest.approx(0.125)
    assert words.reconstruct_mv(1, 112) == pytest.approx(56.25)
    assert words.reconstruct_mv(2, 223) == pytest.approx(223.5)
    assert words.reconstruct_mv(3, 255) == pytest.approx(1022.0)


def test_word_fields():
    assert words.split_word(0b11_0011_1000) == (3, 56)
    assert words.word_mv(0b11_0011_1000) == pytest.approx(226.0)
    assert words.word_mv(0b01_0000_0000) == pytest.approx(0.25)


def test_linear_code_spans_twelve_bits():
    assert words.linear_code(0b00_1111_1111) == 255
    assert words.linear_code(0b11_1111_1111) == 4080
    assert words.linear_code(0b10_0000_0001) == 4


def test_range_of_input_at_thresholds():
    assert words.range_of_input(55.9) == 0
    assert words.range_of_input(56.0) == 1
    assert words.range_of_input(111.9) == 1
    assert words.range_of_input(224.1) == 3
    assert words.range_of_input(-20.0) == 0
    assert words.range_of_input(1100.0) == 3


@pytest.mark.parametrize("word", [-1, 1024, 3.0, None])
def test_garbled_word_fails(word):
    with pytest.raises(words.WordError):
        words.split_word(word)


@pytest.mark.parametrize("range_index, code", [(4, 0), (-1, 0), (0, 256), (0, -1)])
def test_outside_format_fails(range_index, code):
    with pytest.raises(words.WordError):
        words.reconstruct_mv(range_index, code)
