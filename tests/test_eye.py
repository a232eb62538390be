import numpy as np
import pytest

from handrail.eye import inner_eye, sample

UI = 62.5e-12
BITS = np.array([0, 0, 0, 1, 0, 1, 1, 1, 0, 0])


def dq_levels():
    k = np.arange(2, BITS.size)
    level = 0.525 + 0.15 * (2 * BITS[k] - 1) + 0.05 * (2 * BITS[k - 1] - 1) + 0.01 * (2 * BITS[k - 2] - 1)
    return k, level


def dq_waveform():
    k, level = dq_levels()
    t = np.column_stack([k * UI + 20e-12, k * UI + 45e-12]).ravel()
    return t, np.repeat(level, 2)


def eye_of(vrefp, vrefn, order=slice(None)):
    k, _ = dq_levels()
    t, v = dq_waveform()
    samples = sample(t, v, k * UI + UI / 2)
    return inner_eye(samples[order], BITS[k][order], BITS[k - 1][order], vrefp, vrefn)


def test_sample_interpolates_linearly():
    assert np.allclose(sample([0, 1, 3], [0, 2, -2], [0.5, 2, 2.5, 3]), [1, 0, -1, -2], atol=1e-15)


@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)])
def test_inner_eye_by_hand(order):
    eye = eye_of(0.59, 0.47, order)
    assert eye["one_margin"] == pytest.approx(0.125, abs=1e-9)
    assert eye["zero_margin"] == pytest.approx(0.135, abs=1e-9)
    assert eye["height"] == pytest.approx(0.26, abs=1e-9)


def test_swapped_references():
    eye = eye_of(0.47, 0.59)
    assert eye["one_margin"] == pytest.approx(0.025, abs=1e-9)
    assert eye["zero_margin"] == pytest.approx(0.035, abs=1e-9)
    assert eye["height"] == pytest.approx(0.26 - 0.20, abs=1e-9)


def test_per_sample_reference():
    k, _ = dq_levels()
    vrefp = np.full(k.size, 0.59)
    vrefp[(BITS[k] == 1) & (BITS[k - 1] == 1) & (BITS[k - 2] == 0)] = 0.62
    assert eye_of(vrefp, 0.47)["one_margin"] == pytest.approx(0.095, abs=1e-9)


def test_closed_eye_is_negative():
    assert eye_of(0.40, 0.70)["height"] == pytest.approx(-0.12, abs=1e-9)


def test_garbled_input_raises():
    with pytest.raises(ValueError, match="strictly increasing"):
        sample([0, 1, 1], [0, 1, 2], [0.5])
    with pytest.raises(ValueError, match="leave"):
        sample([0, 1], [0, 1], [1.1])
    with pytest.raises(ValueError, match="NaN"):
        sample([0, 1], [0, np.nan], [0.5])
    with pytest.raises(ValueError, match="NaN"):
        sample([0, 1], [0, 1], [np.nan])
    with pytest.raises(ValueError, match="one 1 and one 0"):
        inner_eye([0.7, 0.6], [1, 1], [0, 1], 0.55, 0.5)
    with pytest.raises(ValueError):
        inner_eye([0.7, 0.3], [1, 0], [0], 0.55, 0.5)
    with pytest.raises(ValueError):
        inner_eye([], [], [], 0.55, 0.5)
