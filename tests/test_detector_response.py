import numpy as np
import pytest

from handrail.bench import DetectorResponse


def relaxing_run(settled, tau=2e-9, start=0.3e-9):
    t = np.arange(0, 3.2e-9, 1e-12)
    values = np.where(t > start, settled * (1 - np.exp(-(t - start) / tau)), 0.0)
    return {"settled": settled, "time": t, "input": values}


@pytest.mark.parametrize("order", [1, -1])
def test_gain_systematic_and_time_constant(order):
    # 10 mV/ps with 1 mV of systematic input: -39 mV at +4 ps, 41 mV at -4 ps
    items = [(-4e-12, relaxing_run(0.041)), (4e-12, relaxing_run(-0.039))][::order]
    found = DetectorResponse(dict(items))
    assert found.gain == pytest.approx(10e-3, rel=1e-9)
    assert found.systematic == pytest.approx(1e-3, abs=1e-12)
    assert found.shift_ps == pytest.approx(-0.1, abs=1e-9)
    assert found.tau == pytest.approx(2e-9, rel=0.01)


def test_time_constant_of_a_fast_average():
    found = DetectorResponse({-4e-12: relaxing_run(0.04, tau=0.5e-9), 4e-12: relaxing_run(-0.04, tau=0.5e-9)})
    assert found.tau == pytest.approx(0.5e-9, rel=0.01)


@pytest.mark.parametrize("order", [1, -1])
def test_time_constant_from_the_run_farther_from_settling(order):
    # the run near its settled value wobbles across it, as the comparator's kicks make it do at ff
    wobbling = relaxing_run(-0.002, tau=0.3e-9)
    wobbling["input"] = wobbling["input"] + 0.004 * np.sin(2 * np.pi * wobbling["time"] / 0.5e-9)
    items = [(-4e-12, relaxing_run(0.078, tau=1.2e-9)), (4e-12, wobbling)][::order]
    found = DetectorResponse(dict(items))
    assert found.tau == pytest.approx(1.2e-9, rel=0.01)


def test_kicks_across_the_settled_value_are_left_out():
    kicked = relaxing_run(0.05, tau=1e-9)
    for instant in (1.9e-9, 2.9e-9):
        near = np.abs(kicked["time"] - instant) < 3e-12
        kicked["input"][near] = 0.06
    found = DetectorResponse({-4e-12: kicked, 4e-12: relaxing_run(-0.03, tau=1e-9)})
    assert found.tau == pytest.approx(1e-9, rel=0.02)


def test_input_that_moves_away_from_its_settled_value_fails():
    runs = {}
    for error, settled in ((-4e-12, 0.05), (4e-12, -0.03)):
        runs[error] = relaxing_run(settled)
        runs[error]["input"] = settled - 0.01 * np.exp(runs[error]["time"] / 1e-9)
    with pytest.raises(RuntimeError, match="does not relax"):
        DetectorResponse(runs)


def test_detector_of_the_wrong_sense_fails():
    with pytest.raises(RuntimeError, match="does not fall"):
        DetectorResponse({-4e-12: relaxing_run(-0.04), 4e-12: relaxing_run(0.04)})


def test_input_that_never_relaxes_fails():
    stuck = relaxing_run(0.04)
    stuck["input"] = np.zeros_like(stuck["time"])
    with pytest.raises(RuntimeError, match="does not relax"):
        DetectorResponse({-4e-12: stuck, 4e-12: relaxing_run(-0.04)})


def test_one_run_is_not_a_response():
    with pytest.raises(RuntimeError, match="two duty errors"):
        DetectorResponse({0.0: relaxing_run(0.04)})
