from types import SimpleNamespace

import numpy as np
import pytest

from handrail import chop_latency, divider
from handrail.bench import CHOP_DISTANCE, chop_code
from handrail.chop_latency import measure

VDD = 0.7
PERIOD = 1e-9
STEP = 1e-12
STOP = 8.9e-9


def steps(t, events, start=0.0, edge=10e-12):
    """A 0 to VDD wave that starts at start and toggles at each event (its mid-swing crossing)."""
    times, levels = [0.0], [start]
    level = start
    for instant in events:
        times += [instant - edge / 2, instant + edge / 2]
        levels += [level, VDD - level]
        level = VDD - level
    return np.interp(t, times + [t[-1] + 1.0], levels + [level])


def waves(chop_changes=(3.95e-9, 6.95e-9), up_turns=(4.54e-9, 7.54e-9), up_start=0.0):
    t = np.arange(0.0, STOP, STEP)
    rises = 1e-9 + PERIOD * np.arange(8)
    clock_events = np.sort(np.concatenate([rises, rises + PERIOD / 2]))
    return t, steps(t, chop_changes), steps(t, up_turns, start=up_start), steps(t, clock_events)


def test_known_latency():
    # each change leads a rise by 50 ps and up turns 40 ps after the fall that follows: 590 ps, and at worst
    # 1590 ps; 100 + 1590 + 50 ps reaches into the second clk cycle, so the first register takes it on edge 2
    found = measure(*waves(), VDD)
    assert [change["rising"] for change in found["changes"]] == [True, False]
    for change, rise in zip(found["changes"], (4e-9, 7e-9)):
        assert change["decision"] == pytest.approx(rise, abs=1e-13)
        assert change["lead"] == pytest.approx(50e-12, abs=1e-13)
        assert change["delay"] == pytest.approx(540e-12, abs=1e-13)
        assert change["latency"] == pytest.approx(590e-12, abs=1e-13)
    assert found["worst"] == pytest.approx(1590e-12, abs=1e-13)
    assert (found["capture_edge"], found["cycles"], found["pin_cycles"]) == (2, 3, 1)
    assert found["slack"] == pytest.approx(260e-12, abs=1e-13)


def test_up_starting_high_turns_low_then_high():
    found = measure(*waves(up_start=VDD), VDD)
    assert [change["rising"] for change in found["changes"]] == [False, True]
    assert found["cycles"] == 3


def test_a_missed_rise_costs_a_word_and_a_cycle():
    # the second change is decided a rise later: 1590 ps, 2590 ps at worst, edge 3, up_synced on edge 4
    found = measure(*waves(up_turns=(4.54e-9, 8.54e-9)), VDD)
    second = found["changes"][1]
    assert second["decision"] == pytest.approx(8e-9, abs=1e-13)
    assert second["lead"] == pytest.approx(1050e-12, abs=1e-13)
    assert found["worst"] == pytest.approx(2590e-12, abs=1e-13)
    assert (found["capture_edge"], found["cycles"], found["pin_cycles"]) == (3, 4, 2)


@pytest.mark.parametrize("turn, cycles", [(4.80e-9, 3), (4.81e-9, 4)])
def test_cycle_count_at_the_edge_of_a_cycle(turn, cycles):
    # 850 ps of latency puts 100 + 1850 + 50 ps exactly on edge 2; 10 ps more needs edge 3
    found = measure(*waves(chop_changes=(3.95e-9,), up_turns=(turn,)), VDD)
    assert found["cycles"] == cycles


@pytest.mark.parametrize("turns", [(4.54e-9, 7.65e-9), (4.65e-9, 7.54e-9)])
def test_worst_is_the_longer_change_in_either_order(turns):
    found = measure(*waves(up_turns=turns), VDD)
    assert found["worst"] == pytest.approx(1700e-12, abs=1e-13)


def test_an_early_glitch_is_not_the_decision():
    # up touches the new level after the fall before the deciding rise and returns; the settled turn counts
    found = measure(*waves(up_turns=(3.6e-9, 3.7e-9, 4.54e-9, 7.54e-9)), VDD)
    assert found["changes"][0]["latency"] == pytest.approx(590e-12, abs=1e-13)


def test_no_flip_fails():
    t, chop, _, clock = waves()
    with pytest.raises(RuntimeError, match="does not flip"):
        measure(t, chop, np.zeros_like(t), clock, VDD)


def test_second_change_without_flip_fails():
    with pytest.raises(RuntimeError, match="change 2 .* does not flip"):
        measure(*waves(up_turns=(4.54e-9,)), VDD)


def test_turn_from_a_decision_begun_before_the_change_fails():
    # chop changes 300 ps into a decision and up turns at its fall, which no clean decision explains
    with pytest.raises(RuntimeError, match="before chop changed"):
        measure(*waves(chop_changes=(4.3e-9,), up_turns=(4.54e-9,)), VDD)


def test_turn_before_the_change_fails():
    with pytest.raises(RuntimeError, match="does not flip"):
        measure(*waves(chop_changes=(3.95e-9,), up_turns=(3.54e-9,)), VDD)


def test_up_between_levels_fails():
    t, chop, up, clock = waves()
    up = np.where(t > 6.5e-9, VDD / 2, up)
    with pytest.raises(RuntimeError, match="between levels"):
        measure(t, chop, up, clock, VDD)


def test_still_chop_fails():
    t, _, up, clock = waves()
    with pytest.raises(RuntimeError, match="chop does not change"):
        measure(t, np.zeros_like(t), up, clock, VDD)


def test_still_word_clock_fails():
    t, chop, up, _ = waves()
    with pytest.raises(RuntimeError, match="word clock does not toggle"):
        measure(t, chop, up, np.full_like(t, VDD), VDD)


@pytest.mark.parametrize("garble", ["nan", "short", "time"])
def test_garbled_waves_fail(garble):
    t, chop, up, clock = waves()
    if garble == "nan":
        up[4000] = np.nan
    elif garble == "short":
        up = up[:-1]
    else:
        t = t[::-1].copy()
    with pytest.raises(ValueError):
        measure(t, chop, up, clock, VDD)


def test_chop_source_leads_each_rise():
    points = chop_latency.chop_wave(VDD)
    t = np.arange(0.0, chop_latency.STOP, STEP)
    wave = np.interp(t, [time for time, _ in points] + [1.0], [volts for _, volts in points] + [points[-1][1]])
    changes = np.nonzero(np.diff(wave >= VDD / 2))[0]
    rises = [divider.WORD_CLOCK_RISE + rise * PERIOD for rise in chop_latency.CHANGE_RISES]
    assert t[changes + 1] == pytest.approx(np.array(rises) - chop_latency.LEAD, abs=2 * STEP)


def clock_at(null, step_ps=1.0):
    """Clock-path model whose detector reads zero at the given code."""
    return SimpleNamespace(low=-4, errors={-4: (-4 - null) * step_ps * 1e-12}, step=step_ps * 1e-12,
                           detector=SimpleNamespace(shift_ps=0.0))


@pytest.mark.parametrize("null, code", [(0.0, 10), (-3.4, 7), (3.4, -7), (8.0, -2), (-8.0, 2), (9.0, -1)])
def test_chop_code_lies_away_from_the_null(null, code):
    assert chop_code(clock_at(null)) == code
    assert abs(code - null) >= CHOP_DISTANCE - 0.5


@pytest.mark.parametrize("null, step_ps, code", [(-27.0, 1.0, -15), (27.0, 1.0, 15), (96.0, 0.2, 15)])
def test_chop_code_stays_in_range(null, step_ps, code):
    assert chop_code(clock_at(null, step_ps)) == code


def test_chop_code_reads_the_shift():
    # -4.2 ps at code 0, 1 ps a code, and a shift of +1.2 ps: the detector reads zero at code 3
    clock = SimpleNamespace(low=-4, errors={-4: -8.2e-12}, step=1e-12, detector=SimpleNamespace(shift_ps=1.2))
    assert chop_code(clock) == -7


def test_chop_code_needs_the_detector():
    with pytest.raises(RuntimeError, match="no duty_det response"):
        chop_code(SimpleNamespace(low=-4, errors={-4: 0.0}, step=1e-12, detector=None))
