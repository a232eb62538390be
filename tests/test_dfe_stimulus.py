import numpy as np
import pytest

from handrail import dfe_stimulus as stimulus
from handrail.dfe_stimulus import BAND, FORCE_N, FORCE_P, HIGH, LOW, NORMAL


def test_committed_bench_is_generated():
    assert stimulus.BENCH.read_text() == stimulus.bench_deck()


def test_decisions_of_each_class():
    p, n = stimulus.decisions([HIGH, LOW, BAND])
    assert p.tolist() == [1, 0, 0]
    assert n.tolist() == [1, 0, 1]


@pytest.mark.parametrize("previous, bits", [(0, [1, 0, 1, 0]), (1, [0, 1, 0, 1])])
def test_in_band_run_follows_the_previous_bit(previous, bits):
    p, n = stimulus.decisions([BAND] * 4)
    assert stimulus.expected(p, n, [NORMAL] * 4, previous=previous).tolist() == bits


def test_selection_picks_p_after_a_one_and_n_after_a_zero():
    p = [1, 0, 1, 0, 0]
    n = [1, 1, 1, 0, 1]
    assert stimulus.expected(p, n, [NORMAL] * 5).tolist() == [1, 0, 1, 0, 1]


def test_force_overrides_the_previous_bit():
    p, n = stimulus.decisions([BAND] * 3)
    assert stimulus.expected(p, n, [FORCE_N] * 3, previous=1).tolist() == [1, 1, 1]
    assert stimulus.expected(p, n, [FORCE_P] * 3, previous=0).tolist() == [0, 0, 0]


def test_bench_pattern_covers_each_lane_after_both_bits():
    sample_classes, modes, care = stimulus.bench_pattern()
    p, n = stimulus.decisions(sample_classes)
    bits = stimulus.expected(p, n, modes)
    assert min(stimulus.band_coverage(sample_classes, modes, care, bits).values()) >= 3
    for mode in (FORCE_N, FORCE_P):
        forced = (modes == mode) & (care == 1)
        assert np.count_nonzero(forced & (sample_classes == BAND)) >= 8


def test_band_runs_give_the_bits_back():
    bits = np.array([0, 0, 1, 0, 1, 0, 0, 1, 1, 0, 1, 0, 1, 1, 0, 1, 0, 1, 0], dtype=np.uint8)
    classes = stimulus.band_runs(bits)
    assert "".join("HLB"[c] for c in classes) == "LLBBBLLHHLHLHHBBBHL"
    p, n = stimulus.decisions(classes)
    assert np.array_equal(stimulus.expected(p, n, [NORMAL] * bits.size), bits)


def test_pwl_changes_at_its_instants():
    lines = stimulus.pwl([0, 1, 1, 0], [0.0, 100e-12, 200e-12, 300e-12], 10e-12)
    assert lines == ["+ 0p 0 95p 0 105p {vdd} 295p {vdd} 305p 0"]


@pytest.mark.parametrize("classes", [[], [HIGH, 3], [[HIGH, LOW]]])
def test_garbled_classes_raise(classes):
    with pytest.raises(ValueError):
        stimulus.decisions(classes)


def test_garbled_modes_raise():
    with pytest.raises(ValueError, match="modes"):
        stimulus.expected([1, 0], [1, 1], [NORMAL, 3])
    with pytest.raises(ValueError, match="one length"):
        stimulus.expected([1, 0], [1, 1], [NORMAL])
