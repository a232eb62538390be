import pytest

from handrail.lane import ladder_code, ladder_volts, offset_cal, trim_bits


def test_trim_bits_are_sign_magnitude():
    assert trim_bits(5) == [1, 0, 1, 0, 0, 0]
    assert trim_bits(-5) == [1, 0, 1, 0, 0, 1]
    assert trim_bits(31) == [1, 1, 1, 1, 1, 0]
    with pytest.raises(ValueError):
        trim_bits(32)


def calibration_model(offset_mv, gain_mv):
    """Cal-mode decision of a slicer whose threshold sits at offset + gain x code."""
    return lambda code: 1 if offset_mv + gain_mv * code < 0 else 0


@pytest.mark.parametrize("offset_mv, code", [(10.0, -4), (-10.0, 4), (1.0, -1), (-1.0, 1)])
def test_calibration_stops_at_the_first_toggled_code(offset_mv, code):
    assert offset_cal(calibration_model(offset_mv, 3.0)) == code


def test_calibration_fails_at_the_end_of_the_range():
    with pytest.raises(RuntimeError):
        offset_cal(calibration_model(200.0, 3.0))
    with pytest.raises(RuntimeError):
        offset_cal(calibration_model(-200.0, 3.0))


def test_ladder_codes_round_trip_and_clamp():
    assert all(ladder_code(ladder_volts(code, 0.7), 0.7) == code for code in range(128))
    assert ladder_volts(127, 0.7) == pytest.approx(0.7)
    assert ladder_volts(0, 0.7) == pytest.approx(0.28)
    assert ladder_code(0.1, 0.7) == 0
    assert ladder_code(0.9, 0.7) == 127
