import numpy as np
import pytest

from handrail import divider
from handrail.deck import UI

VDD = 0.665


def detector_run(duty_error, gain=10e-3, offset=3e-3):
    """A run of a linear detector: inn less inp is -gain x error at chop 0 and its negative at chop 1."""
    detector = {}
    for chop, sign in ((0, 1), (1, -1)):
        level = sign * -gain * duty_error * 1e12
        detector[chop] = {"input": level, "settled": level, "up": int(level > offset)}
    return {"duty_error": duty_error, "detector": detector, "spacing": [UI] * 4}


def extraction(error_at_zero, step=1e-12, offset=3e-3):
    return divider.Extraction({code: detector_run(error_at_zero + step * code, offset=offset) for code in (-4, 4)})


@pytest.mark.parametrize("error_at_zero, expected", [(-4.2e-12, 4), (4.2e-12, -4), (-9.6e-12, 9), (6.3e-12, -6)])
def test_loop_stops_where_the_detector_offset_takes_over(error_at_zero, expected):
    # 3 mV of offset at 10 mV/ps: the loop stops at the first code within 0.3 ps
    model = extraction(error_at_zero)
    code, finished, visited = divider.duty_calibration(model.up)
    assert finished
    assert code == expected
    assert visited[0] == 0 and abs(visited[-1]) == abs(expected)


def test_extraction_places_the_offset_between_the_decisions():
    model = extraction(-4.2e-12)
    assert model.duty_error(0) == pytest.approx(-4.2e-12)
    assert model.error_step == pytest.approx(1e-12)
    assert model.offset == pytest.approx(2e-3)


def test_loop_fails_at_the_end_of_the_range():
    model = extraction(-20e-12)
    code, finished, _ = divider.duty_calibration(model.up)
    assert not finished and code == 15


def test_loop_ends_on_its_second_reversal():
    # a detector that answers raise at even codes and lower at odd ones turns at every step
    code, finished, visited = divider.duty_calibration(lambda code, chop: (code % 2 == 0) ^ chop)
    assert finished and visited == [0, 1, 0]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_picks_the_largest_error_in_either_order(order):
    spacings = [[UI + 0.4e-12, UI - 0.4e-12, UI, UI], [UI, UI - 2.1e-12, UI + 2.1e-12, UI]][::order]
    worst, index = divider.worst_error(spacings)
    assert worst == pytest.approx(2.1e-12)
    assert index == (1 if order == 1 else 0)


def waves_run(late=0.0, slip=False):
    t = np.arange(0, 5.0e-9 + 0.5e-12, 0.5e-12)
    data = {"time": t}
    for k, name in enumerate(["ck0", "ck90", "ck180", "ck270"]):
        delay = k * UI + (late if k % 2 else 0.0)
        data[f"v({name})"] = VDD * (((t - delay) % (4 * UI)) < 2 * UI)
    if slip:
        data["v(ck0)"] = np.where((t > 3.15e-9) & (t < 3.2e-9), VDD, data["v(ck0)"])
    data["v(up)"] = np.where(t < 4.5e-9, 0.0, VDD)
    data["v(xduty.inn)"] = np.full_like(t, 0.34)
    data["v(xduty.inp)"] = np.where(t < 3.6e-9, 0.36, 0.32)
    # pulses 10 % of the time against 90 %: the settled input is 0.8 vdd
    data["v(xduty.pulse)"] = VDD * ((t % 125e-12) < 12.5e-12)
    data["v(xduty.gap)"] = VDD - data["v(xduty.pulse)"]
    return data


def test_run_gives_the_lateness_of_the_odd_phases_and_both_decisions():
    measured = divider.measure_run(waves_run(late=1.5e-12), VDD)
    assert measured["duty_error"] == pytest.approx(1.5e-12, abs=0.05e-12)
    assert measured["detector"][0] == {"input": pytest.approx(-0.02), "up": 0, "settled": pytest.approx(0.8 * VDD, rel=0.01)}
    assert measured["detector"][1] == {"input": pytest.approx(0.02), "up": 1, "settled": pytest.approx(-0.8 * VDD, rel=0.01)}


def test_a_slip_anywhere_in_the_run_fails():
    with pytest.raises(RuntimeError, match="ck0"):
        divider.measure_run(waves_run(slip=True), VDD)


def test_missing_vector_fails():
    data = waves_run()
    del data["v(up)"]
    with pytest.raises(RuntimeError, match="v\\(up\\)"):
        divider.measure_run(data, VDD)


def test_short_run_fails():
    data = {name: values[:6000] for name, values in waves_run().items()}
    with pytest.raises(RuntimeError, match="stopped"):
        divider.measure_run(data, VDD)


def test_one_code_is_not_an_extraction():
    with pytest.raises(ValueError, match="two codes"):
        divider.Extraction({4: detector_run(0.0)})


def test_contradicting_decisions_fail():
    runs = {-4: detector_run(-4e-12), 4: detector_run(4e-12)}
    runs[4]["detector"][1]["up"] = 0
    runs[-4]["detector"][1]["up"] = 1
    with pytest.raises(RuntimeError, match="contradict"):
        divider.Extraction(runs)
