import numpy as np
import pytest

from handrail.waves import circular_mean, crossings


def ramp():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    return t, v


def test_rising_and_falling_crossings():
    t, v = ramp()
    assert crossings(t, v, 0.25, "rise") == pytest.approx([0.25])
    assert crossings(t, v, 0.25, "fall") == pytest.approx([2.75])
    assert crossings(t, v, 0.25, "both") == pytest.approx([0.25, 2.75])


def test_level_moves_crossing_the_right_way():
    t, v = ramp()
    assert crossings(t, v, 0.75, "rise")[0] > crossings(t, v, 0.25, "rise")[0]
    assert crossings(t, v, 0.75, "fall")[0] < crossings(t, v, 0.25, "fall")[0]


def test_circular_mean_wraps():
    phase = circular_mean([9.0, 11.0], 10.0)
    assert min(phase, 10.0 - phase) == pytest.approx(0.0, abs=1e-9)
    assert circular_mean([2.0, 4.0, 12.0, 24.0], 10.0) == pytest.approx(3.0)


@pytest.mark.parametrize("t, v", [
    ([0.0], [0.0]),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0], [0.0, np.nan]),
])
def test_garbled_waveform_fails(t, v):
    with pytest.raises(ValueError):
        crossings(t, v, 0.5)


def test_no_events_fails():
    with pytest.raises(ValueError):
        circular_mean([], 10.0)
    with pytest.raises(ValueError):
        crossings([0.0, 1.0], [0.0, 1.0], 0.5, "sideways")
