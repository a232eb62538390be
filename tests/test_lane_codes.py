import pytest

from handrail.lane import bench_pins, code_pins, ladder_code, ladder_volts


def test_code_pins_are_sign_magnitude():
    assert code_pins(5, 6) == 0b000101
    assert code_pins(-5, 6) == 0b100101
    assert code_pins(31, 6) == 0b011111
    assert code_pins(-7, 5) == 0b10111
    assert code_pins(0, 6) == 0
    with pytest.raises(ValueError):
        code_pins(32, 6)
    with pytest.raises(ValueError):
        code_pins(-16, 5)


def test_bench_pins_encode_every_signed_code():
    pins = bench_pins(-3, 90, 60, [1, -1, 0, 0, 0, 0, 0, -31], cal=1)
    assert pins["duty"] == 0b10011
    assert pins["trim"][:2] == [0b000001, 0b100001]
    assert pins["trim"][7] == 0b111111
    assert (pins["code_p"], pins["code_n"], pins["cal"], pins["force"], pins["odt_en"]) == (90, 60, 1, 0, 1)


def test_ladder_codes_round_trip_and_clamp():
    assert all(ladder_code(ladder_volts(code, 0.7), 0.7) == code for code in range(128))
    assert ladder_volts(127, 0.7) == pytest.approx(0.7)
    assert ladder_volts(0, 0.7) == pytest.approx(0.28)
    assert ladder_code(0.1, 0.7) == 0
    assert ladder_code(0.9, 0.7) == 127
