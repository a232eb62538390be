import numpy as np
import pytest

from handrail import deck, lane, prbs
from handrail.deck import QUARTER, UI, WORD

VDD = 0.7
MID = 0.525
SWING = 0.1
LAG = 34
FIRST_FALL = lane.T0 + 0.3e-9
FIRST_BIT = 150e-12
SUPPLIES = ["txcore", "sense_drv", "term", "rxcore", "rxclk", "ladder", "wckpre", "wckdrv", "wckterm"]


class Corner:
    vdd = VDD
    vddq = VDD


def square(t, first_fall, period):
    """Clock of the given period, high in the half before each fall."""
    return np.where(((t - first_fall) % period) >= period / 2, VDD, 0.0)


def segment_data(first_word, flip=(), term_ma=10.0, swing=SWING, shift=0.0, kink=0.0, delay=0.0):
    """A segment's saved vectors with a known latency, known bit errors, eye and termination current.

    The line sits kink higher on a 1 after a 1 than a linear channel would put it, and changes delay after the
    middle between two sampling instants.
    """
    words, _ = lane.segment_stimulus(first_word, lane.SEGMENT_WORDS)
    sent = prbs.unpack_words(words, 16)
    t = np.arange(0, lane.SEGMENT_STOP, 1e-12)
    data = {"time": t, "v(rx_word_clk)": square(t, FIRST_FALL, WORD)}

    received = np.concatenate([np.zeros(LAG, np.uint8), sent])
    received[list(flip)] ^= 1
    word = np.clip(np.floor((t - FIRST_FALL + WORD / 2) / WORD).astype(int), 0, None)
    for b in range(16):
        data[f"v(rw{b})"] = VDD * received[np.minimum(16 * word + b, received.size - 1)]

    bit = np.clip(np.floor((t - FIRST_BIT - delay + UI / 2) / UI).astype(int), 0, sent.size - 1)
    data["v(dq_far)"] = MID + shift + swing * (2.0 * sent[bit] - 1) + kink * sent[bit] * sent[np.maximum(bit - 1, 0)]
    data["v(xrx.vrefp)"] = np.full(t.size, MID + 0.03)
    data["v(xrx.vrefn)"] = np.full(t.size, MID - 0.03)
    for k, name in enumerate(lane.PHASES):
        data[f"v(xrx.{name})"] = square(t, FIRST_BIT + k * UI + QUARTER / 2, QUARTER)

    for name in SUPPLIES:
        data[f"i(v{name})"] = np.zeros(t.size)
    data["i(vterm)"] = np.full(t.size, -term_ma * 1e-3)
    for node in ["vddq_die", "vddq_drv", "vss_die"]:
        data[f"v({node})"] = np.full(t.size, 0.0 if node == "vss_die" else VDD)
    return words, data


LAUNCH = {"first_bit_time": FIRST_BIT}


# one segment

def test_segment_finds_its_latency_and_compares_eight_words_after_settling():
    words, data = segment_data(0)
    result = lane.measure_lane(Corner(), words, data, LAUNCH)
    assert result["latency_bits"] == LAG
    assert result["rotation"] == LAG % 16
    assert result["prbs_bits"] == 16 * lane.COMPARED_WORDS
    assert result["prbs_errors"] == 0
    assert result["simulated_ui"] == pytest.approx(lane.SEGMENT_STOP / UI, abs=0.1)


def test_segment_counts_its_time_points():
    words, data = segment_data(0)
    keep = np.ones(data["time"].size, bool)
    keep[1:-1:3] = False
    data = {name: values[keep] for name, values in data.items()}
    result = lane.measure_lane(Corner(), words, data, LAUNCH)
    assert result["time_points"] == int(keep.sum())
    assert result["time_points"] / result["simulated_ui"] == pytest.approx(2 / 3 * UI / 1e-12, rel=0.01)


def test_errors_count_only_after_settling():
    first = int(np.ceil((lane.T0 + lane.SETTLE - FIRST_FALL) / WORD))
    inside = [16 * first + 3, 16 * (first + 5) + 11]
    words, data = segment_data(0, flip=[16 * first - 2] + inside)
    assert lane.measure_lane(Corner(), words, data, LAUNCH)["prbs_errors"] == len(inside)


def test_eye_at_the_selected_threshold():
    words, data = segment_data(0)
    result = lane.measure_lane(Corner(), words, data, LAUNCH)
    assert result["inner_eye_mv"] == pytest.approx(2e3 * SWING - 60, abs=1e-6)
    assert result["eye_samples"]["index"].min() * UI + FIRST_BIT > lane.T0 + lane.SETTLE - UI


def test_eye_width_at_the_selected_threshold():
    # the line steps halfway between sampling instants, over one 1 ps point of the saved grid
    words, data = segment_data(0)
    width = lane.measure_lane(Corner(), words, data, LAUNCH)["inner_width"]
    assert width["early"] == pytest.approx(-UI / 2, abs=1e-12)
    assert width["late"] == pytest.approx(UI / 2, abs=1e-12)
    assert UI - 1.5e-12 < width["width"] < UI


def test_energy_over_one_period():
    words, data = segment_data(0)
    table = lane.measure_lane(Corner(), words, data, LAUNCH)["energy_table"]
    assert table["termination"] == pytest.approx(VDD * 10e-3 * lane.ENERGY_BITS * UI, rel=1e-9)
    assert table["rx_core"] == 0.0


def test_a_segment_too_short_to_settle_fails():
    words, data = segment_data(0)
    short = data["time"] < lane.T0 + lane.SETTLE + 4 * WORD
    data = {name: values[short] for name, values in data.items()}
    with pytest.raises(RuntimeError, match="after settling"):
        lane.measure_lane(Corner(), words, data, LAUNCH)


# the second segment continues the sequence

def test_second_segment_continues_victim_and_neighbours():
    first = lane.segment_starts()[1]
    words, neighbours = lane.segment_stimulus(first, lane.SEGMENT_WORDS)
    assert words == lane.tx_words(first + lane.SEGMENT_WORDS)[first:]
    whole = lane.neighbour_streams(first + lane.SEGMENT_WORDS)
    for stream, own in zip(whole, neighbours):
        assert np.array_equal(own, stream[16 * first:])
        assert own.size == 16 * lane.SEGMENT_WORDS + 64


def test_compared_words_follow_on_and_cover_two_periods():
    starts = lane.segment_starts()
    assert starts == [0, lane.COMPARED_WORDS]
    assert 16 * lane.COMPARED_WORDS * len(starts) >= 254


def test_second_segment_samples_carry_global_indices():
    first = lane.segment_starts()[1]
    words, data = segment_data(first)
    result = lane.measure_lane(Corner(), words, data, LAUNCH, first)
    sent = prbs.unpack_words(lane.tx_words(first + lane.SEGMENT_WORDS), 16)
    samples = result["eye_samples"]
    assert samples["index"].min() >= 16 * first
    assert np.array_equal(samples["bits"], sent[samples["index"]])
    assert np.array_equal(samples["previous"], sent[samples["index"] - 1])


# the corner from its segments

def joined(second_swing, second_flip=()):
    results = []
    for first, swing, flip in zip(lane.segment_starts(), [SWING, second_swing], [(), second_flip]):
        words, data = segment_data(first, flip=flip, swing=swing, term_ma=10.0 if first == 0 else 20.0)
        results.append(lane.measure_lane(Corner(), words, data, LAUNCH, first))
    return lane.join_segments(results), results


def test_join_adds_bits_errors_and_energy():
    first = int(np.ceil((lane.T0 + lane.SETTLE - FIRST_FALL) / WORD))
    result, _ = joined(SWING, second_flip=[16 * first + 7])
    assert result["prbs_bits"] == 2 * 16 * lane.COMPARED_WORDS
    assert result["prbs_errors"] == 1
    assert result["energy_bits"] == 2 * lane.ENERGY_BITS
    assert result["energy_pj_bit"] == pytest.approx(VDD * 15e-3 * UI * 1e12, rel=1e-9)
    assert result["time_points"] == 2 * int(np.arange(0, lane.SEGMENT_STOP, 1e-12).size)


@pytest.mark.parametrize("second", [0.08, 0.12])
def test_join_takes_the_smaller_eye_of_either_segment(second):
    result, parts = joined(second)
    assert result["inner_eye_mv"] == pytest.approx(2e3 * min(SWING, second) - 60, abs=1e-6)
    assert result["inner_eye_mv"] == pytest.approx(min(part["inner_eye_mv"] for part in parts), abs=1e-9)


@pytest.mark.parametrize("shift", [0.01, -0.01])
def test_join_takes_each_margin_from_the_segment_where_it_is_least(shift):
    results = []
    for first, offset in zip(lane.segment_starts(), [shift, -shift]):
        words, data = segment_data(first, shift=offset)
        results.append(lane.measure_lane(Corner(), words, data, LAUNCH, first))
    assert [result["inner_eye_mv"] for result in results] == pytest.approx([2e3 * SWING - 60] * 2, abs=1e-6)
    assert lane.join_segments(results)["inner_eye_mv"] == pytest.approx(2e3 * SWING - 80, abs=1e-6)


@pytest.mark.parametrize("delay", [6e-12, -6e-12])
def test_join_takes_each_end_of_the_width_from_its_own_segment(delay):
    results = []
    for first, own in zip(lane.segment_starts(), [delay, -delay]):
        words, data = segment_data(first, delay=own)
        results.append(lane.measure_lane(Corner(), words, data, LAUNCH, first))
    for result, own in zip(results, [delay, -delay]):
        assert result["inner_width"]["early"] == pytest.approx(own - UI / 2, abs=1e-12)
    width = lane.join_segments(results)["inner_width"]
    assert width["early"] == pytest.approx(abs(delay) - UI / 2, abs=1e-12)
    assert width["late"] == pytest.approx(UI / 2 - abs(delay), abs=1e-12)
    assert UI - 2 * abs(delay) - 1.5e-12 < width["width"] < UI - 2 * abs(delay)


def test_join_of_nothing_fails():
    with pytest.raises(ValueError):
        lane.join_segments([])


# levels and the derived L11

STEP_07 = 0.6 * 0.7 / 127


def level_samples(levels, count=40, seed=5):
    """Samples of each level (keyed previous bit, bit) spread evenly around it, in a shuffled order."""
    rng = np.random.default_rng(seed)
    spread = np.linspace(-4e-3, 4e-3, count)
    values, bits, previous = [], [], []
    for (p, b), volts in levels.items():
        values += list(volts + spread)
        bits += [b] * count
        previous += [p] * count
    order = rng.permutation(len(values))
    return {"values": np.array(values)[order], "bits": np.array(bits)[order], "previous": np.array(previous)[order]}


KNOWN_LEVELS = {(1, 1): 0.682, (0, 1): 0.541, (1, 0): 0.505, (0, 0): 0.371}


def test_derivation_error_is_a_known_number_of_codes():
    found = lane.l11_derivation(level_samples(KNOWN_LEVELS), 0.7)
    assert found["levels"] == pytest.approx(KNOWN_LEVELS, abs=1e-12)
    assert found["derived_l11"] == pytest.approx(0.675, abs=1e-12)
    assert found["codes"] == pytest.approx(7e-3 / STEP_07, abs=1e-9)
    assert found["codes"] == pytest.approx(2.117, abs=1e-3)


def test_derivation_error_keeps_its_sign():
    low = {**KNOWN_LEVELS, (1, 1): 0.668}
    assert lane.l11_derivation(level_samples(low), 0.7)["codes"] == pytest.approx(-7e-3 / STEP_07, abs=1e-9)


def test_levels_are_named_previous_bit_first():
    samples = level_samples(KNOWN_LEVELS)
    medians = lane.level_medians(samples["values"], samples["bits"], samples["previous"])
    assert medians[0, 1] == pytest.approx(0.541, abs=1e-12)
    assert medians[1, 0] == pytest.approx(0.505, abs=1e-12)
    swapped = lane.level_medians(samples["values"], samples["previous"], samples["bits"])
    assert swapped[0, 1] == pytest.approx(0.505, abs=1e-12)


def test_a_level_is_its_median_not_its_mean():
    samples = level_samples(KNOWN_LEVELS)
    outlier = np.flatnonzero((samples["previous"] == 0) & (samples["bits"] == 0))[0]
    samples["values"][outlier] = 0.1
    assert lane.l11_derivation(samples, 0.7)["levels"][0, 0] == pytest.approx(0.371, abs=0.3e-3)


def test_derivation_follows_the_supply():
    assert lane.l11_derivation(level_samples(KNOWN_LEVELS), 0.665)["codes"] == pytest.approx(
        7e-3 / (0.6 * 0.665 / 127), abs=1e-9)


@pytest.mark.parametrize("level", [(1, 1), (0, 1), (1, 0), (0, 0)])
def test_a_missing_level_fails(level):
    samples = level_samples(KNOWN_LEVELS)
    kept = ~((samples["previous"] == level[0]) & (samples["bits"] == level[1]))
    samples = {key: values[kept] for key, values in samples.items()}
    with pytest.raises(ValueError, match=f"L{level[0]}{level[1]}"):
        lane.l11_derivation(samples, 0.7)


def test_garbled_level_samples_fail():
    samples = level_samples(KNOWN_LEVELS)
    with pytest.raises(ValueError, match="not finite"):
        lane.level_medians(np.where(np.arange(samples["values"].size) == 3, np.nan, samples["values"]),
                           samples["bits"], samples["previous"])
    with pytest.raises(ValueError, match="shape"):
        lane.level_medians(samples["values"][:-1], samples["bits"], samples["previous"])
    with pytest.raises(ValueError, match="0 or 1"):
        lane.level_medians(samples["values"], samples["bits"] * 2, samples["previous"])


@pytest.mark.parametrize("kink", [0.0, 6.6e-3, -3.3e-3])
def test_derivation_over_the_joined_segments(kink):
    results = []
    for first in lane.segment_starts():
        words, data = segment_data(first, kink=kink)
        results.append(lane.measure_lane(Corner(), words, data, LAUNCH, first))
    found = lane.l11_derivation(lane.join_segments(results)["eye_samples"], VDD)
    assert found["levels"][0, 0] == pytest.approx(MID - SWING, abs=1e-9)
    assert found["levels"][1, 1] == pytest.approx(MID + SWING + kink, abs=1e-9)
    assert found["codes"] == pytest.approx(kink / STEP_07, abs=1e-6)


# cpu time from the log

def test_cpu_seconds_from_the_log(tmp_path):
    (tmp_path / "deck.log").write_text("No. of Data Rows : 20106\n\nTotal analysis time (seconds) = 2038.19\n\n"
                                       f"{deck.CPU_LINE} = 1612.25\n")
    assert deck.cpu_seconds(tmp_path) == pytest.approx(1612.25)


def test_cpu_seconds_missing_or_garbled(tmp_path):
    with pytest.raises(FileNotFoundError):
        deck.cpu_seconds(tmp_path)
    (tmp_path / "deck.log").write_text("Total analysis time (seconds) = 12.5\n")
    with pytest.raises(RuntimeError, match="0 CPU times"):
        deck.cpu_seconds(tmp_path)
    (tmp_path / "deck.log").write_text(f"{deck.CPU_LINE} = 1.0\n{deck.CPU_LINE} = 2.0\n")
    with pytest.raises(RuntimeError, match="2 CPU times"):
        deck.cpu_seconds(tmp_path)


def test_cpu_seconds_of_a_real_run(tmp_path, monkeypatch):
    corner = type("CornerStub", (), {"header": "", "cells": "", "seed": "1"})()
    work = deck.Deck("* cpu time")
    work.add("v1 a 0 1", "r1 a b 1k", "c1 b 0 1p")
    monkeypatch.setattr(deck, "library", lambda: "")
    data, _ = deck.simulate(corner, work, tmp_path, 2e-9, step=1e-12, save=["v(b)"], initial={"b": 0.0})
    assert data["v(b)"][-1] == pytest.approx(1 - np.exp(-2), abs=0.01)
    assert 0.0 <= deck.cpu_seconds(tmp_path) < 60
