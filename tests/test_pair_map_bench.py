import numpy as np
import pytest

from handrail import pair_map
from handrail.deck import WORD

VDD = 0.7
MAP = (2, 3, 0, 1)


def words_of(pairs):
    """Words of runs b = 0 and 1 for a pair in each word bit."""
    return [[(pair >> bit) & 1 for pair in pairs] for bit in (0, 1)]


# trims

def test_trims_code_bit_0_on_the_p_side():
    assert pair_map.side_trims("p", 0) == [31, -31, -31, 31, 31, -31, -31, 31]


def test_trims_code_bit_1_on_the_n_side():
    assert pair_map.side_trims("n", 1) == [-31, 31, -31, 31, 31, -31, 31, -31]


# decoding

def test_decode_the_wired_map():
    first, second = words_of(MAP * 4)
    assert first == [0, 1, 0, 1] * 4
    assert second == [1, 1, 0, 0] * 4
    assert pair_map.decode(first, second) == list(MAP * 4)


def test_a_crossed_selection_reads_the_complement_index():
    first, second = words_of(MAP * 4)
    crossed = pair_map.decode([1 - value for value in first], [1 - value for value in second])
    assert crossed == [3 - pair for pair in MAP * 4]
    assert pair_map.disagreeing_bits({"p": crossed, "n": list(MAP * 4)}, MAP) == 16


@pytest.mark.parametrize("first, second", [([0] * 15, [0] * 16), ([0] * 16, [0] * 15 + [2])])
def test_decode_refuses_a_garbled_word(first, second):
    with pytest.raises(ValueError, match="16 bits of 0 or 1"):
        pair_map.decode(first, second)


# counting

def test_no_disagreement_on_the_map():
    assert pair_map.disagreeing_bits({"p": list(MAP * 4), "n": list(MAP * 4)}, MAP) == 0


@pytest.mark.parametrize("one, other", [(5, 6), (6, 5)])
def test_a_swapped_pair_counts_two_bits_on_its_side(one, other):
    swapped = list(MAP * 4)
    swapped[one], swapped[other] = swapped[other], swapped[one]
    assert pair_map.disagreeing_bits({"p": swapped, "n": list(MAP * 4)}, MAP) == 2
    assert pair_map.disagreeing_bits({"p": list(MAP * 4), "n": swapped}, MAP) == 2
    assert pair_map.disagreeing_bits({"p": swapped, "n": swapped}, MAP) == 4


def test_the_map_is_taken_per_quarter_not_per_bit():
    assert pair_map.disagreeing_bits({"p": list(MAP * 4), "n": list(MAP * 4)}, (0, 1, 2, 3)) == 32


def test_table_has_a_row_per_word_bit():
    lines = pair_map.table({"p": list(MAP * 4), "n": [0] + list(MAP * 4)[1:]}, MAP)
    assert len(lines) == 17
    assert lines[1].split() == ["0", "2", "0", "2"]
    assert lines[16].split() == ["15", "1", "1", "1"]


# words from levels

def test_levels_to_bits():
    levels = np.full((2, 16), 0.02)
    levels[:, 3] = 0.69
    levels[1, 9] = 0.6
    assert pair_map.word_bits(levels, VDD).tolist() == [[0, 0, 0, 1] + [0] * 12, [0, 0, 0, 1] + [0] * 5 + [1] + [0] * 6]


@pytest.mark.parametrize("value", [0.35, 0.2, np.nan])
def test_an_unknown_level_fails(value):
    levels = np.full((3, 16), 0.68)
    levels[2, 7] = value
    with pytest.raises(ValueError, match="word 2 bit 7 .*neither level"):
        pair_map.word_bits(levels, VDD)


def test_a_short_word_fails():
    with pytest.raises(ValueError, match="rows of 16 levels"):
        pair_map.word_bits(np.zeros((2, 15)), VDD)


def test_a_repeated_word_is_returned():
    word = [1, 0] * 8
    assert pair_map.repeated_word([word, word, word]) == word


def test_a_word_that_does_not_repeat_fails():
    word = [1, 0] * 8
    other = list(word)
    other[4] = 0
    with pytest.raises(ValueError, match="word 1 differs from word 0 in bits 4"):
        pair_map.repeated_word([word, other])


@pytest.mark.parametrize("count", [0, 1])
def test_too_few_words_fail(count):
    with pytest.raises(ValueError, match=f"{count} whole words read, 2 needed"):
        pair_map.repeated_word(np.zeros((count, 16), dtype=int))


# sampling at the word clock's falls

def word_clock_and_bits(period=WORD, words=4):
    """Word clock rising at 0.5 + n ns and falling at 1 + n ns; bit b changes 30 ps after each rise, so word n
    holds n + b odd as its bit b."""
    t = np.arange(0, words * period + 0.2e-9, 1e-12)
    phase = (t - 0.5e-9) % period
    clock = np.where(phase < period / 2, VDD, 0.0)
    index = np.floor((t - 0.5e-9 - 30e-12) / period)
    bits = [np.where((index + b) % 2 == 1, VDD, 0.0) for b in range(16)]
    return t, bits, clock


def test_words_are_read_at_the_falls():
    t, bits, clock = word_clock_and_bits()
    levels = pair_map.captured_words(t, bits, clock, VDD, start=0.0)
    assert pair_map.word_bits(levels, VDD).tolist() == [[(n + b) % 2 for b in range(16)] for n in range(4)]


def test_a_word_clock_off_its_period_fails():
    t, bits, clock = word_clock_and_bits(period=1.2 * WORD)
    with pytest.raises(ValueError, match="not one word"):
        pair_map.captured_words(t, bits, clock, VDD, start=0.0)
