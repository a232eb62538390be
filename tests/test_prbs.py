import numpy as np
import pytest

from handrail.prbs import pack_words, prbs7, prbs31, unpack_words


def longest_run(bits, value):
    best = run = 0
    for bit in bits:
        run = run + 1 if bit == value else 0
        best = max(best, run)
    return best


def test_prbs7_period_and_runs():
    bits = prbs7(3 * 127)
    period = bits[:127]
    assert np.array_equal(bits[127:254], period)
    assert not any(np.array_equal(np.roll(period, k), period) for k in range(1, 127))
    assert period.sum() == 64
    assert longest_run(np.tile(period, 2), 1) == 7
    assert longest_run(np.tile(period, 2), 0) == 6


def test_prbs7_first_words_from_all_ones():
    assert pack_words(prbs7(32)) == [0x3040, 0x4F14]


def test_prbs7_state_bit_order():
    assert pack_words(prbs7(16, state=0x01)) == [0x2860]


def test_prbs31_first_words_from_all_ones():
    assert pack_words(prbs31(32)) == [0x0000, 0x7000]


def test_prbs31_recurrence():
    bits = prbs31(1 << 16).astype(int)
    assert np.array_equal(bits[31:], bits[3:-28] ^ bits[:-31])
    assert 0.49 < bits.mean() < 0.51


def test_pack_first_bit_is_bit_zero():
    assert pack_words([1] + [0] * 15) == [0x0001]
    assert pack_words([0] * 7 + [1], width=8) == [0x80]
    assert list(unpack_words([0x0001], width=4)) == [1, 0, 0, 0]


@pytest.mark.parametrize("width", [8, 16, 32])
def test_pack_round_trip(width):
    bits = prbs7(20 * width)
    assert np.array_equal(unpack_words(pack_words(bits, width), width), bits)


@pytest.mark.parametrize("width", [0, -16, 65, 2.5, True, "16"])
def test_bad_width_raises(width):
    with pytest.raises(ValueError):
        pack_words(prbs7(64), width)
    with pytest.raises(ValueError):
        unpack_words([1, 2], width)


def test_garbled_input_raises():
    with pytest.raises(ValueError):
        pack_words([])
    with pytest.raises(ValueError):
        unpack_words([])
    with pytest.raises(ValueError):
        pack_words(prbs7(20))
    with pytest.raises(ValueError):
        pack_words([2] + [0] * 15)
    with pytest.raises(ValueError):
        unpack_words([0x10000])
    with pytest.raises(TypeError):
        unpack_words([1.5])
    with pytest.raises(ValueError):
        prbs7(16, state=0)
    with pytest.raises(ValueError):
        prbs7(0)
