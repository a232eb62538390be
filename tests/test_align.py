import numpy as np
import pytest

from handrail.align import compare, find_lag
from handrail.prbs import prbs7

SENT = prbs7(600)


def delayed(lag, junk=1):
    return np.concatenate([np.full(lag, junk, np.uint8), SENT[:SENT.size - lag]])


def test_known_latency_and_rotation():
    received = delayed(37)
    assert find_lag(SENT, received, max_lag=100, skip_bits=50) == 37
    assert compare(SENT, received, 37, skip_bits=50) == {
        "errors": 0, "bits": (37 - 4) * 16, "latency_bits": 37, "rotation": 5, "latency_words": 2}


def test_flipped_bits_counted_exactly():
    received = delayed(37)
    received[[10, 100, 201, 399]] ^= 1
    assert find_lag(SENT, received, max_lag=100, skip_bits=50) == 37
    assert compare(SENT, received, 37, skip_bits=50)["errors"] == 3


def test_all_zero_stream_never_passes():
    received = np.zeros(600, np.uint8)
    with pytest.raises(ValueError, match="no clear lag"):
        find_lag(SENT, received, max_lag=100, skip_bits=50)
    result = compare(SENT, received, 37, skip_bits=50)
    assert 0.4 < result["errors"] / result["bits"] < 0.6


@pytest.mark.parametrize("major, minor", [(5, 40), (40, 5)])
def test_best_lag_in_both_orders(major, minor):
    received = delayed(major)
    received[540:] = delayed(minor)[540:]
    assert find_lag(SENT, received, max_lag=60, skip_bits=0) == major


def test_clarity_rule():
    received = delayed(5)
    received[500:] = delayed(40)[500:]
    assert find_lag(SENT, received, max_lag=60, skip_bits=0) == 5
    received[440:] = delayed(40)[440:]
    with pytest.raises(ValueError, match="74 mismatches at lag 5, 192 at lag 40"):
        find_lag(SENT, received, max_lag=60, skip_bits=0)


def test_overlap_limit():
    received = delayed(37)
    assert find_lag(SENT[:201], received[:201], max_lag=40, skip_bits=74) == 37
    with pytest.raises(ValueError, match="overlap"):
        find_lag(SENT[:200], received[:200], max_lag=40, skip_bits=74)
    with pytest.raises(ValueError, match="whole received word"):
        compare(SENT[:40], received[:40], 37, skip_bits=0)


def test_garbled_input_raises():
    with pytest.raises(ValueError, match="max_lag"):
        find_lag(SENT, delayed(37), max_lag=127, skip_bits=0)
    with pytest.raises(ValueError):
        find_lag(SENT, delayed(37, junk=2), max_lag=100, skip_bits=50)
    with pytest.raises(ValueError):
        compare(SENT, [], 37, skip_bits=0)
