import numpy as np
import pytest

from handrail import dfe_run
from handrail.dfe_stimulus import BAND
from handrail.prbs import prbs7

SENT = prbs7(208)


def delayed(lag):
    return np.concatenate([np.ones(lag, np.uint8), SENT])[:224]


def test_clean_words_and_rotation():
    result = dfe_run.compare_words(SENT, delayed(23))
    assert result["latency_bits"] == 23
    assert result["rotation"] == 7
    assert result["words"] == 11
    assert result["word_errors"] == 0
    assert result["first_sent_bit"] == 25


def test_one_flipped_bit_is_one_word_error():
    received = delayed(23)
    received[100] ^= 1
    result = dfe_run.compare_words(SENT, received)
    assert (result["word_errors"], result["bit_errors"]) == (1, 1)


def test_two_flips_in_one_word_and_one_in_another():
    received = delayed(40)
    received[[130, 131, 190]] ^= 1
    result = dfe_run.compare_words(SENT, received)
    assert (result["latency_bits"], result["rotation"]) == (40, 8)
    assert (result["word_errors"], result["bit_errors"]) == (2, 3)


def test_swapped_selection_reads_errors():
    sample_classes, p, n, bits = dfe_run.pattern(208)
    for lane in range(4):
        previous, out = 0, []
        for i in range(bits.size):
            pick_p = (previous == 1) != (i % 4 == lane)
            previous = int(p[i] if pick_p else n[i])
            out.append(previous)
        received = np.concatenate([np.ones(23, np.uint8), out])[:224]
        result = dfe_run.compare_words(bits, received)
        assert result["latency_bits"] == 23
        assert result["word_errors"] >= 2


def test_pattern_runs_of_three_in_band_samples():
    sample_classes, p, n, bits = dfe_run.pattern(208)
    assert np.array_equal(bits, SENT)
    text = "".join("x" if c == BAND else "." for c in sample_classes)
    runs = [len(run) for run in text.split(".") if run]
    assert runs and min(runs) >= 3
    assert sum(runs) >= 15


@pytest.mark.parametrize("received", [np.array([], np.uint8), np.zeros(224, np.uint8)])
def test_empty_or_dead_words_fail(received):
    with pytest.raises(ValueError):
        dfe_run.compare_words(SENT, received)


def test_garbled_words_fail():
    received = delayed(23)
    with pytest.raises(ValueError, match="whole"):
        dfe_run.compare_words(SENT, received[:-3])
    received[5] = 2
    with pytest.raises(ValueError, match="0 and 1"):
        dfe_run.compare_words(SENT, received)
    rng = np.random.default_rng(1)
    with pytest.raises(ValueError, match="no clear lag"):
        dfe_run.compare_words(SENT, rng.integers(0, 2, 224).astype(np.uint8))


def test_deck_holds_the_lane_paths():
    class Corner:
        vdd, res_scale, cap_scale = 0.7, 1.0, 1.0
    _, p, n, _ = dfe_run.pattern(32)
    lines = dfe_run.back_end_deck(Corner(), p, n).lines
    assert any(line.startswith("xdfe ") and line.endswith(" rx_dfe") for line in lines)
    assert any(line.startswith("xdes ") and line.endswith(" rx_des4to16") for line in lines)
    assert any(line.startswith("xrx ") and line.endswith(" rx_back_end") for line in lines)
    assert "vcforce0 force0_src 0 0" in lines and "vcforce1 force1_src 0 0" in lines
