import numpy as np
import pytest

from handrail import deck, netlist
from handrail.deck import EDGE, QUARTER, UI

VDD = 0.7
BITS = [0, 1, 1, 0, 1, 0, 0, 0, 1, 1, 0, 1]
FIRST_CHANGE = 37.3e-12
STOP = 1.2e-9


def sources(breakpoints, prefix):
    work = deck.Deck("* sources", breakpoints=breakpoints)
    work.clock(f"{prefix}ck", f"{prefix}ck", VDD, QUARTER, 150e-12)
    work.clock(f"{prefix}late", f"{prefix}late", VDD, QUARTER, 400e-12)
    work.bits(f"{prefix}data", f"{prefix}data", VDD, BITS, FIRST_CHANGE, UI)
    for name in ("ck", "late", "data"):
        work.add(f"c{prefix}{name} {prefix}{name} 0 10f")
    return work.lines


def run(spice, name, lines):
    flat = netlist.flatten([f"{name} deck", *lines])
    return spice(name, flat[1:] + [f".tran 2p {STOP:g} 0 2p"], models=False)


def rising(t, wave):
    above = wave > VDD / 2
    index = np.flatnonzero(~above[:-1] & above[1:])
    return t[index] + (VDD / 2 - wave[index]) / (wave[index + 1] - wave[index]) * (t[index + 1] - t[index])


@pytest.fixture
def both(spice):
    return run(spice, "both", sources(True, "p") + sources(False, "b"))


@pytest.mark.parametrize("name", ["ck_src", "late_src", "data_src"])
def test_behavioural_sources_give_the_pulse_and_pwl_waveforms(both, name):
    # the pulse and pwl corners put time points on every corner, so the two agree point for point
    assert both[f"v(p{name})"].max() == pytest.approx(VDD)
    assert np.abs(both[f"v(b{name})"] - both[f"v(p{name})"]).max() < 1e-6


def test_behavioural_clock_rises_where_asked(both):
    t = both["time"]
    assert rising(t, both["v(bck_src)"]) == pytest.approx(150e-12 + QUARTER * np.arange(5), abs=0.01e-12)

    # quiet before a first rise later than a period
    late = rising(t, both["v(blate_src)"])
    assert late[0] == pytest.approx(400e-12, abs=0.01e-12)
    assert np.abs(both["v(blate_src)"][t < 400e-12 - EDGE]).max() < 1e-9

    # high for half the period less an edge
    wave = both["v(bck_src)"]
    high = (t > 150e-12 + EDGE / 2 + 1e-13) & (t < 150e-12 + QUARTER / 2 - EDGE / 2 - 1e-13)
    assert np.allclose(wave[high], VDD)


def test_behavioural_bits_change_in_the_middle_of_each_edge(both):
    t, wave = both["time"], both["v(bdata_src)"]
    changes = [n for n in range(1, len(BITS)) if BITS[n] != BITS[n - 1]]
    for n in changes:
        settled = FIRST_CHANGE + n * UI + EDGE / 2
        assert np.interp(settled, t, wave) == pytest.approx(VDD * BITS[n], abs=1e-6)
        assert np.interp(settled - EDGE / 2, t, wave) == pytest.approx(VDD / 2, abs=1e-6)
    assert np.interp(FIRST_CHANGE + 1.5 * UI, t, wave) == pytest.approx(VDD * BITS[1], abs=1e-6)


def test_behavioural_sources_set_no_breakpoints(spice):
    pulses = run(spice, "pulses", sources(True, "p"))
    behavioural = run(spice, "behavioural", sources(False, "b"))
    grid = STOP / 2e-12
    assert grid <= behavioural["time"].size < 1.02 * grid
    assert pulses["time"].size > 1.1 * grid


def test_ramps_reject_points_out_of_order():
    with pytest.raises(ValueError, match="rising time"):
        deck.ramp_expression([(0.0, 0.0), (2e-12, 0.7), (1e-12, 0.0)])
    with pytest.raises(ValueError, match="rising time"):
        deck.ramp_expression([])


def test_pulse_that_does_not_fit_its_period_fails():
    with pytest.raises(ValueError, match="does not fit"):
        deck.pulse_expression(VDD, 0.0, QUARTER - EDGE, QUARTER)
    with pytest.raises(ValueError, match="does not fit"):
        deck.pulse_expression(VDD, -1e-12, QUARTER / 2 - EDGE, QUARTER)
