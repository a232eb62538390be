import re
import shutil

import numpy as np
import pytest

from handrail import dfe_stimulus as stimulus
from handrail.deck import launch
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


def test_no_let_line_holds_a_redirection():
    # ngspice reads > and < in a let line as file redirection, so a comparison there must be gt or lt
    lets = [line for line in stimulus.bench_deck().splitlines() if line.strip().startswith("let ")]
    assert lets and not [line for line in lets if re.search(r"[<>]", line)]


WINDOW_PATTERN = [1, 0, 0, 1, 1, 1, 0, 1, 0, 0, 0, 1, 0, 1, 1, 0]


def ramp_points(changes, start_level, edge=10e-12):
    points = [(0.0, start_level)]
    level = start_level
    for instant in changes:
        points += [(instant - edge / 2, level), (instant + edge / 2, 1 - level)]
        level = 1 - level
    return " ".join(f"{t * 1e12:g}p {0.7 * v:g}" for t, v in points)


def run_window(folder, rises, highs, firsts, stuck_bit=None, missing_word=None):
    """Run the bench's word window code on ideal sources.

    rx_word_clk rises at rises[m] and falls highs[m] later, and bit i of word m changes firsts[m] + i x 4 ps
    after its rise; words alternate between a pattern and its complement. The clock leaves out the pulse of
    missing_word, whose fall the code is still given. Returns ngspice's exit code and output.
    """
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    falls = [rise + high for rise, high in zip(rises, highs)]
    pulses = [m for m in range(len(rises)) if m != missing_word]
    clock = sorted([rises[m] for m in pulses] + [falls[m] for m in pulses])
    lines = ["word window test", f"Vclk rx_word_clk 0 PWL({ramp_points(clock, 0)})"]
    for i, bit in enumerate(WINDOW_PATTERN):
        changes = [] if i == stuck_bit else [rises[m] + firsts[m] + i * 4e-12 for m in range(1, len(rises))]
        lines.append(f"Vw{i} w{i} 0 PWL({ramp_points(changes, bit)})")
    lines += [f".tran 1p {falls[-1] + 300e-12:g}", ".control", "run", "let half = 0.35",
              f"let nwords = {len(rises)}", f"let falls = vector({len(rises)})",
              f"let got = vector({16 * len(rises)})"]
    for m, fall in enumerate(falls):
        lines.append(f"let falls[{m}] = {fall:g}")
        for i, bit in enumerate(WINDOW_PATTERN):
            lines.append(f"let got[{16 * m + i}] = {bit ^ (m % 2)}")
    lines += stimulus.WORD_WINDOW.splitlines()
    lines += [f'echo "{name} = $&{name}"' for name in ("word_settle_ps", "word_hold_ps", "word_fall_ps",
                                                       "word_fall_latest_ps")]
    lines += [".endc", ".end"]
    (folder / "window.sp").write_text("\n".join(lines) + "\n")
    status = launch(folder, "window.sp", folder / "window.log", timeout=1800)
    return status, (folder / "window.log").read_text(errors="replace")


RISES = [300e-12 + m * 1e-9 for m in range(4)]


@pytest.mark.parametrize("firsts, highs, settle, hold, fall, fall_latest", [
    ([0, 30e-12, 35e-12, 30e-12], [450e-12, 450e-12, 455e-12, 450e-12], 95, 30, 450, 455),
    ([0, 30e-12, 25e-12, 30e-12], [450e-12, 450e-12, 445e-12, 450e-12], 90, 25, 445, 450),
])
def test_word_window_against_each_rise(tmp_path, firsts, highs, settle, hold, fall, fall_latest):
    code, output = run_window(tmp_path, RISES, highs, firsts)
    assert code == 0, output[-2000:]
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", output, re.M)}
    assert figures["word_settle_ps"] == pytest.approx(settle, abs=0.2)
    assert figures["word_hold_ps"] == pytest.approx(hold, abs=0.2)
    assert figures["word_fall_ps"] == pytest.approx(fall, abs=0.2)
    assert figures["word_fall_latest_ps"] == pytest.approx(fall_latest, abs=0.2)


def test_word_window_fails_without_a_rise(tmp_path):
    code, output = run_window(tmp_path, RISES, [450e-12] * 4, [0, 30e-12, 30e-12, 30e-12], missing_word=2)
    assert code != 0
    assert "error: rx_word_clk does not rise" in output


def test_word_window_fails_on_a_stuck_bit(tmp_path):
    code, output = run_window(tmp_path, RISES, [450e-12] * 4, [0, 30e-12, 30e-12, 30e-12], stuck_bit=3)
    assert code != 0
    assert "error: w3 did not change before word 1" in output
