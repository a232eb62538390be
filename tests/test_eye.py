import numpy as np
import pytest

from handrail.eye import inner_eye, inner_width, sample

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


# width in time

WIDTH_BITS = np.array([0, 0, 1, 0, 1, 1, 0, 0, 0, 1, 1, 1, 0, 1, 0, 0, 1, 0, 0])
MID, SWING = 0.5, 0.15
OFFSETS = 0.25e-12 * np.arange(-250, 251)


def edge_waveform(rise, fall):
    """Levels of MID +- SWING with no ISI, each change a linear ramp of rise or fall seconds from its bit's start."""
    level = MID + SWING * (2 * WIDTH_BITS - 1)
    t, v = [0.0], [level[0]]
    for n in range(1, WIDTH_BITS.size):
        if WIDTH_BITS[n] != WIDTH_BITS[n - 1]:
            t += [n * UI, n * UI + (rise if WIDTH_BITS[n] else fall)]
            v += [level[n - 1], level[n]]
    t.append(WIDTH_BITS.size * UI)
    v.append(level[-1])
    return np.array(t), np.array(v)


def width_of(rise, fall, vrefp, vrefn, order=slice(None)):
    t, v = edge_waveform(rise, fall)
    k = np.arange(2, WIDTH_BITS.size - 2)
    swept = (k * UI + UI / 2)[:, None] + OFFSETS[None, :]
    sweep = sample(t, v, swept.ravel()).reshape(k.size, OFFSETS.size)
    return inner_width(sweep[order], OFFSETS, WIDTH_BITS[k][order], WIDTH_BITS[k - 1][order], vrefp, vrefn)


def crossing(duration, threshold, rising):
    """Time into a ramp at which it passes threshold."""
    share = (threshold - (MID - SWING)) / (2 * SWING)
    return duration * (share if rising else 1 - share)


@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)])
@pytest.mark.parametrize("rise, fall", [(9e-12, 24e-12), (24e-12, 9e-12)])
def test_width_at_one_threshold(rise, fall, order):
    # a threshold 50 mV above the middle: a rise passes it two thirds in, a fall one third in
    threshold = MID + 0.05
    up, down = crossing(rise, threshold, True), crossing(fall, threshold, False)
    found = width_of(rise, fall, threshold, threshold, order)
    assert found["early"] == pytest.approx(max(up, down) - UI / 2, abs=0.05e-12)
    assert found["late"] == pytest.approx(UI / 2 + min(up, down), abs=0.05e-12)
    assert found["width"] == pytest.approx(UI - max(up, down) + min(up, down), abs=0.1e-12)


def test_swapped_edges_give_another_width():
    slow_fall = width_of(9e-12, 24e-12, MID + 0.05, MID + 0.05)
    slow_rise = width_of(24e-12, 9e-12, MID + 0.05, MID + 0.05)
    assert slow_fall["width"] == pytest.approx(60.5e-12, abs=0.1e-12)
    assert slow_rise["width"] == pytest.approx(49.5e-12, abs=0.1e-12)


def test_width_at_the_dfe_thresholds():
    # after a 1 the threshold sits 50 mV above the middle, after a 0 50 mV below, so every edge that starts a
    # bit passes its threshold one third in, and the early end follows the slower edge
    rise, fall = 9e-12, 24e-12
    found = width_of(rise, fall, MID + 0.05, MID - 0.05)
    assert found["early"] == pytest.approx(fall / 3 - UI / 2, abs=0.05e-12)
    assert found["late"] == pytest.approx(UI / 2 + rise / 3, abs=0.05e-12)

    # swapped, every threshold lies beyond the middle, two thirds into the edge that starts the bit
    swapped = width_of(rise, fall, MID - 0.05, MID + 0.05)
    assert swapped["early"] == pytest.approx(2 * fall / 3 - UI / 2, abs=0.05e-12)


def test_width_of_a_closed_eye_is_zero():
    found = width_of(9e-12, 24e-12, MID + SWING + 0.01, MID + SWING + 0.01)
    assert found == {"width": 0.0, "early": 0.0, "late": 0.0}


def test_garbled_width_input_fails():
    t, v = edge_waveform(9e-12, 24e-12)
    k = np.arange(2, WIDTH_BITS.size - 2)
    sweep = sample(t, v, ((k * UI + UI / 2)[:, None] + OFFSETS[None, :]).ravel()).reshape(k.size, OFFSETS.size)
    bits, previous = WIDTH_BITS[k], WIDTH_BITS[k - 1]

    broken = sweep.copy()
    broken[3, 40] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        inner_width(broken, OFFSETS, bits, previous, MID, MID)
    with pytest.raises(ValueError, match="one row"):
        inner_width(sweep[:, :-1], OFFSETS, bits, previous, MID, MID)
    with pytest.raises(ValueError, match="zero"):
        inner_width(sweep, OFFSETS + 0.1e-12, bits, previous, MID, MID)
    with pytest.raises(ValueError, match="rise"):
        inner_width(sweep, OFFSETS[::-1], bits, previous, MID, MID)
    with pytest.raises(ValueError):
        inner_width(sweep, OFFSETS, bits[:-1], previous, MID, MID)
    with pytest.raises(ValueError, match="one 1 and one 0"):
        inner_width(sweep, OFFSETS, np.ones_like(bits), previous, MID, MID)

    # a sweep too short to see the eye close is no measurement
    narrow = np.abs(OFFSETS) <= 10e-12
    with pytest.raises(ValueError, match="still open"):
        inner_width(sweep[:, narrow], OFFSETS[narrow], bits, previous, MID, MID)
