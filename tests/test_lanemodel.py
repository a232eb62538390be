import dataclasses
import math

import numpy as np
import pytest

from handrail import lanemodel
from handrail.lane import code_pins, ladder_code, ladder_volts
from handrail.lanemodel import (LINE_HIGH, LINE_LOW, PAIR_OF_BIT, Codes, LaneModel, Parameters, Slicer, sign_magnitude,
                                typical_parameters)
from handrail.prbs import pack_words, prbs7, unpack_words


def flat_slicer(offset_mv=0.0, plus_mv=3.3, minus_mv=3.3):
    return Slicer(line_volts=(0.3, 0.8), offset=(offset_mv * 1e-3,) * 2, gain_plus=(plus_mv * 1e-3,) * 2,
                  gain_minus=(minus_mv * 1e-3,) * 2)


def clean(**changes):
    """Main cursor only, no crosstalk, no noise, slicers without offset, up without delay."""
    quiet = dict(cursors=(0.11,), cursor_slopes=(0.0,), crosstalk=((), ()), noise_rms=0.0, slicer_noise_rms=0.0,
                 detector_noise_rms=0.0, detector_delay_cycles=0, slicers=(flat_slicer(),) * 8)
    return dataclasses.replace(typical_parameters(), **{**quiet, **changes})


def pins(trim=(0,) * 8, duty=0, code_p=83, code_n=65, force=0, cal=0):
    return Codes(trim=list(trim), duty=duty, code_p=code_p, code_n=code_n, force=force, cal=cal, odt_en=1)


def trim_pins(code):
    return code_pins(code, 6)


def first_toggle(decide, limit=31):
    """Step the trim from zero until the cal-mode decision toggles, as the logic's offset calibration does."""
    code = 0
    start = decide(code)
    direction = 1 if start == 1 else -1
    while abs(code) < limit:
        code += direction
        if decide(code) != start:
            return code
    raise AssertionError("no toggle within the trim range")


def duty_pins(code):
    return abs(code) | (16 if code < 0 else 0)


def pair_bits(pair, width=16):
    return [j for j in range(width) if PAIR_OF_BIT[j % 4] == pair]


def decided_bits(model, codes, words):
    """Bits decided at each step, the pipeline taken out."""
    returned = []
    for word in list(words) + [0] * model.params.pipeline_words:
        model.push_tx(word)
        returned.append(model.step(codes))
    return unpack_words(returned[model.params.pipeline_words:], model.width)


# offset calibration

@pytest.mark.parametrize("slicer, force", [(0, 3), (3, 2)])
@pytest.mark.parametrize("offset_mv, code", [(23.0, -8), (-23.0, 7)])
def test_offset_calibration_finds_the_known_code(slicer, force, offset_mv, code):
    # 23 - 8 x 2.9 < 0 on the negative gain, -23 + 7 x 3.3 > 0 on the positive one
    slicers = [flat_slicer()] * 8
    slicers[slicer] = flat_slicer(offset_mv, plus_mv=3.3, minus_mv=2.9)
    model = LaneModel(clean(slicers=tuple(slicers)), width=16, rotation=0, seed=1)
    bits = pair_bits(slicer // 2)

    def decide(trim_code):
        trim = [0] * 8
        trim[slicer] = trim_pins(trim_code)
        for _ in range(model.params.pipeline_words + 1):
            word = model.step(pins(trim=trim, force=force, cal=1))
        return int(sum((word >> j) & 1 for j in bits) > 2)

    assert first_toggle(decide) == code


# vref and h1 by sign-sign lms

class Training:
    def __init__(self, model):
        self.model = model
        self.sent = prbs7(16 * 4000)
        self.steps = 0

    def decisions(self, codes, pattern, count=16):
        """Decisions on bits whose sent (previous, bit) is the pattern, all decided at these codes."""
        model, width = self.model, self.model.width
        first = self.steps
        picked = []
        while len(picked) < count:
            model.push_tx(pack_words(self.sent[self.steps * width:(self.steps + 1) * width], width)[0])
            word = model.step(codes)
            decided = self.steps - model.params.pipeline_words
            self.steps += 1
            if decided < first:
                continue
            for j in range(width):
                t = decided * width + j - model.latency
                if t >= 1 and (self.sent[t - 1], self.sent[t]) == pattern:
                    picked.append((word >> j) & 1)
        return sum(picked[:count]) > count // 2

    def level(self, pattern, side, code):
        step, turns, history = 4, 0, []
        last = None
        while turns < 12:
            codes = pins(code_p=code, force=3) if side == "p" else pins(code_n=code, force=2)
            raise_code = self.decisions(codes, pattern)
            if last is not None and raise_code != last:
                step = 1
            if step == 1:
                turns += 1
                history.append(code)
            last = raise_code
            code += step if raise_code else -step
        return np.mean(history[-8:])


def test_lms_finds_vref_and_h1_with_h2_to_h4_present():
    params = clean(cursors=(0.11, 0.03, 0.012, 0.006, 0.004), cursor_slopes=(0.0,) * 5, noise_rms=2e-3,
                   slicer_noise_rms=0.5e-3, ladder_tau=1e-12)
    training = Training(LaneModel(params, width=16, rotation=3, seed=1))
    level = {"11": training.level((1, 1), "p", 83), "01": training.level((0, 1), "p", 83),
             "00": training.level((0, 0), "n", 65), "10": training.level((1, 0), "n", 65)}

    # with only the level before, (L11 - L01) / 2 would read h1 + h2 + h3 + h4 = 52 mV
    code_volts = 0.6 * 0.7 / 127
    vref = (level["10"] + level["01"]) / 2
    h1 = (level["11"] - level["01"]) / 2
    assert abs(vref - (0.525 - 0.28) / code_volts) <= 1
    assert abs(h1 - 0.03 / code_volts) <= 1


# pin encoding

def test_twos_complement_trim_reads_as_another_code():
    slicers = (flat_slicer(3.5),) + (flat_slicer(),) * 7
    model = LaneModel(clean(slicers=slicers), width=16, rotation=0, seed=1)

    def word(trim0):
        for _ in range(3):
            result = model.step(pins(trim=(trim0,) + (0,) * 7, force=3, cal=1))
        return result

    # 3.5 - 3.3 mV stays positive at -1; 3.5 - 31 x 3.3 mV does not
    assert sign_magnitude(0b100001, 6) == -1 and sign_magnitude(0b111111, 6) == -31
    assert word(0b100001) == 0x0000
    assert word(0b111111) == 0x4444
    line = ladder_volts(83, 0.7)
    assert model.residual_mv(0, -31, line) - model.residual_mv(0, -1, line) == pytest.approx(-30 * 3.3)
    assert model.residual_mv(0, -1, line) == pytest.approx(0.2)


# pair map

@pytest.mark.parametrize("pair, word, force", [(2, 0x1111, 3), (3, 0x2222, 3), (0, 0x4444, 2), (1, 0x8888, 2)])
def test_word_bits_come_from_the_pairs_of_the_deserializer(pair, word, force):
    # one slicer of the pair below its threshold in cal mode decides 1, every other decides 0
    side = 0 if force == 3 else 1
    slicers = [flat_slicer(5.0)] * 8
    slicers[2 * pair + side] = flat_slicer(-5.0)
    model = LaneModel(clean(slicers=tuple(slicers), pipeline_words=0), width=16, rotation=0, seed=1)
    assert model.step(pins(force=force, cal=1)) == word


def test_pair_map_is_the_deserializer_wiring():
    assert PAIR_OF_BIT == (2, 3, 0, 1)
    assert pair_bits(2) == [0, 4, 8, 12] and pair_bits(0) == [2, 6, 10, 14]


# dfe

def test_dfe_selection_in_cal_mode():
    # p slicers of pairs 0 and 2 and n slicers of pairs 1 and 3 decide 1
    slicers = tuple(flat_slicer(-5.0 if (s // 2) % 2 == s % 2 else 5.0) for s in range(8))
    model = LaneModel(clean(slicers=slicers, pipeline_words=0), width=16, rotation=0, seed=1)
    # d starts 0: bits 4j to 4j + 3 take sn2 = 0, sn3 = 1, sp0 = 1, sp1 = 0
    assert model.step(pins(force=0, cal=1)) == 0x6666
    assert model.step(pins(force=3, cal=1)) == 0x5555
    assert model.step(pins(force=0, cal=1)) == 0x6666
    # after a word ending in 1: sp2 = 1, sp3 = 0, sn0 = 0, sn1 = 1
    assert model.step(pins(force=2, cal=1)) == 0xAAAA
    assert model.step(pins(force=0, cal=1)) == 0x9999


def test_dfe_carries_the_last_decision_across_words():
    slicers = tuple(flat_slicer(-5.0 if s % 2 == 0 else 5.0) for s in range(8))
    model = LaneModel(clean(slicers=slicers, pipeline_words=0), width=16, rotation=0, seed=1)
    assert model.step(pins(force=0, cal=1)) == 0x0000
    assert model.step(pins(force=3, cal=1)) == 0xFFFF
    assert model.step(pins(force=0, cal=1)) == 0xFFFF
    assert model.step(pins(force=2, cal=1)) == 0x0000
    assert model.step(pins(force=0, cal=1)) == 0x0000


def test_dfe_on_an_isi_pattern():
    # h1 above h0: a 0 after a 1 sits 20 mV above mid, between VREFN and VREFP
    params = clean(cursors=(0.04, 0.06), cursor_slopes=(0.0, 0.0))
    code_p, code_n = ladder_code(0.585, 0.7), ladder_code(0.465, 0.7)
    sent = prbs7(16 * 40)
    words = pack_words(sent, 16)
    for force, expected in [(0, sent), (3, sent & np.r_[0, sent[:-1]]), (2, sent | np.r_[0, sent[:-1]])]:
        model = LaneModel(params, width=16, rotation=7, seed=1)
        bits = decided_bits(model, pins(code_p=code_p, code_n=code_n, force=force), words)
        assert np.array_equal(bits[model.latency:], expected[:bits.size - model.latency]), force


# duty error on pairs 1 and 3

@pytest.mark.parametrize("duty, expected", [(4, 0xAAAA), (-4, 0x0000), (0, 0x0000)])
def test_duty_error_moves_the_cursors_of_pairs_1_and_3(duty, expected):
    # all ones: 0.665 V on the bits of pairs 0 and 2, 0.665 V + 5 mV/ps x e on those of pairs 3 and 1 (bits 4j + 1
    # and 4j + 3), against VREFP at 0.6735 V
    params = clean(cursors=(0.11, 0.03), cursor_slopes=(5e-3, 0.0), duty_error_ps=0.0, duty_step_ps=1.0)
    model = LaneModel(params, width=16, rotation=0, seed=1)
    bits = decided_bits(model, pins(duty=duty_pins(duty), code_p=119, force=3), [0xFFFF] * 6)
    assert pack_words(bits[-16:], 16) == [expected]


def test_late_bits_follow_the_pair_not_the_bit(monkeypatch):
    # with pairs 1 and 3 moved to bits 4j and 4j + 2, those bits are the late ones
    monkeypatch.setattr(lanemodel, "PAIR_OF_BIT", (1, 2, 3, 0))
    params = clean(cursors=(0.11, 0.03), cursor_slopes=(5e-3, 0.0), duty_error_ps=0.0, duty_step_ps=1.0)
    model = LaneModel(params, width=16, rotation=0, seed=1)
    bits = decided_bits(model, pins(duty=duty_pins(4), code_p=119, force=3), [0xFFFF] * 6)
    assert pack_words(bits[-16:], 16) == [0x5555]


# latency and rotation

@pytest.mark.parametrize("width", [8, 16])
def test_latency_is_rotation_plus_two_words(width):
    sent = prbs7(width * 30)
    for rotation in range(width):
        model = LaneModel(clean(), width=width, rotation=rotation, seed=1)
        bits = decided_bits(model, pins(), pack_words(sent, width))
        latency = rotation + 2 * width
        assert model.latency == latency
        assert np.array_equal(bits, np.r_[np.zeros(latency, dtype=np.uint8), sent][:bits.size]), rotation


def test_pipeline_delays_the_word():
    model = LaneModel(clean(pipeline_words=2), width=16, rotation=0, seed=1)
    slicers_low = pins(cal=1, trim=(trim_pins(-1),) * 8)
    assert [model.step(slicers_low) for _ in range(4)] == [0, 0, 0xFFFF, 0xFFFF]


# ladder

@pytest.mark.parametrize("width, steps", [(16, 8), (8, 16)])
def test_ladder_reaches_63_percent_after_tau(width, steps):
    # 8 ns is 8 words of 1 ns at 16 bits and 16 of 0.5 ns at 8 bits
    model = LaneModel(clean(ladder_tau=8e-9), width=width, rotation=0, seed=1)
    model.step(pins(code_p=83, code_n=65))
    start, target = ladder_volts(83, 0.7), ladder_volts(113, 0.7)
    fractions = []
    for _ in range(steps + 1):
        model.step(pins(code_p=113, code_n=65))
        vrefp, vrefn = model.line_volts()
        fractions.append((vrefp - start) / (target - start))
        assert vrefn == pytest.approx(ladder_volts(65, 0.7))
    assert fractions[steps - 2] < 0.632 <= fractions[steps - 1]
    assert fractions[steps - 1] == pytest.approx(1 - math.exp(-1))


# line voltage interpolation

def test_slicer_interpolates_in_line_voltage_and_holds_its_ends():
    # natural spline through 10, 20, 0 mV at h = 0.1 V: (2h/3) M1 = (0 - 20 - 20 + 10) mV / h, so M1 = -4.5 V/V^2,
    # and at each half interval S = mean - h^2 / 16 x M1 = mean + 2.8125 mV; the linear gains stay linear
    slicer = Slicer(line_volts=(0.4, 0.5, 0.6), offset=(10e-3, 20e-3, 0.0), gain_plus=(3e-3, 4e-3, 5e-3),
                    gain_minus=(2e-3, 2e-3, 2e-3))
    assert slicer.net_offset(0, 0.45) == pytest.approx(17.8125e-3)
    assert slicer.net_offset(2, 0.55) == pytest.approx(12.8125e-3 + 2 * 4.5e-3)
    assert slicer.net_offset(-2, 0.45) == pytest.approx(17.8125e-3 - 2 * 2e-3)
    assert slicer.net_offset(0, 0.5) == pytest.approx(20e-3)
    assert slicer.net_offset(0, 0.3) == pytest.approx(10e-3)
    assert slicer.net_offset(1, 0.7) == pytest.approx(5e-3)

    model = LaneModel(clean(slicers=(slicer,) * 8), width=16, rotation=0, seed=1)
    assert model.residual_mv(0, 2, 0.55) == pytest.approx(21.8125)


def test_slicer_spline_follows_a_bend_that_a_straight_line_misses():
    lines = (0.40, 0.45, 0.50, 0.55, 0.60)
    curve = [0.01 + 2.0 * (line - 0.5) ** 2 for line in lines]
    slicer = Slicer(line_volts=lines, offset=curve, gain_plus=(3e-3,) * 5, gain_minus=(3e-3,) * 5)
    # the parabola is 11.25 mV at 0.475 V, the chord from 0.45 to 0.5 V 12.5 mV
    assert slicer.raw_offset(0.475) == pytest.approx(11.25e-3, abs=0.2e-3)
    assert abs(slicer.raw_offset(0.475) - 12.5e-3) > 1e-3


def test_cal_decision_follows_the_line_voltage():
    # offset +10 mV at 0.4 V to -10 mV at 0.6 V: +5.1 mV at code 51 (0.449 V), -6.1 mV at code 85 (0.561 V)
    slicer = Slicer(line_volts=(0.4, 0.6), offset=(10e-3, -10e-3), gain_plus=(3.3e-3,) * 2, gain_minus=(3.3e-3,) * 2)
    for code_p, expected in [(51, 0x0000), (85, 0xFFFF)]:
        model = LaneModel(clean(slicers=(slicer,) * 8, pipeline_words=0), width=16, rotation=0, seed=1)
        assert model.step(pins(code_p=code_p, force=3, cal=1)) == expected


# duty detector

def settled_up(model, duty, chop, cycles=30):
    for _ in range(cycles):
        up = model.up(pins(duty=duty_pins(duty)), chop)
    return up


def test_up_follows_the_duty_error_and_flips_with_chop():
    model = LaneModel(clean(detector_offset=3e-3), width=16, rotation=0, seed=1)
    # e = -4.2 ps at code 0 and -7.2 at -3: ck8 high time short, raise; +3.8 ps at +8: lower
    assert [settled_up(model, duty, chop) for duty in (0, -3, 8) for chop in (0, 1)] == [1, 0, 1, 0, 0, 1]
    assert model.optimum_duty() == 4


def test_chop_cancels_the_detector_offset():
    def fractions(error_ps):
        model = LaneModel(clean(duty_error_ps=error_ps, detector_offset=3e-3, detector_noise_rms=1e-3),
                          width=16, rotation=0, seed=2)
        settled_up(model, 0, 0)
        chop0 = [model.up(pins(), 0) for _ in range(2000)]
        chop1 = [model.up(pins(), 1) ^ 1 for _ in range(2000)]
        return np.mean(chop0), np.mean(chop0 + chop1)

    # with no error chop 0 alone says raise, both states together neither
    alone, both = fractions(0.0)
    assert alone > 0.95 and abs(both - 0.5) < 0.05
    # +0.2 ps is 2.24 mV against the 3 mV offset: chop 0 alone raises, both together lower
    alone, both = fractions(0.2)
    assert alone > 0.6 and both < 0.45


@pytest.mark.parametrize("shift, expected", [(0.0, [1, 1, 0, 0]), (2.5, [1, 0, 0, 0]), (-2.5, [1, 1, 1, 1])])
def test_detector_shift_moves_the_null(shift, expected):
    # e = -4.2 + duty: -3.2, -2.2, +0.8 and +1.8 ps at codes 1, 2, 5 and 6; the detector reads e + shift
    model = LaneModel(clean(detector_offset=0.0, detector_shift_ps=shift), width=16, rotation=0, seed=1)
    assert [settled_up(model, duty, 0) for duty in (1, 2, 5, 6)] == expected


def test_detector_average_follows_its_time_constant():
    # from -4.2 ps to +3.8 ps with 2 ns at 1 ns a word: 3.8 - 8 exp(-1/2) < 0 < 3.8 - 8 exp(-1)
    model = LaneModel(clean(detector_offset=0.0, detector_tau=2e-9), width=16, rotation=0, seed=1)
    settled_up(model, 0, 0)
    assert [model.up(pins(duty=8), 0) for _ in range(3)] == [1, 0, 0]


@pytest.mark.parametrize("delay", [0, 1, 3])
def test_up_follows_chop_by_the_delay(delay):
    # far from the null (-4.2 ps at code 0) chop 0 raises and chop 1 lowers, so up is chop's complement
    model = LaneModel(clean(detector_offset=0.0, detector_delay_cycles=delay), width=16, rotation=0, seed=1)
    chops = [0] * 6 + [1] * 6 + [0] * 6 + [1, 0, 1, 1, 0, 0]
    ups = [model.up(pins(), chop) for chop in chops]
    assert ups == [0] * delay + [1 - chop for chop in chops[:len(chops) - delay]]


def test_up_follows_a_duty_step_by_the_delay():
    # the decision of a code step arrives as late as a chop change does
    model = LaneModel(clean(detector_offset=0.0, detector_tau=1e-12, detector_delay_cycles=2), width=16, rotation=0,
                      seed=1)
    ups = [model.up(pins(duty=duty_pins(duty)), 0) for duty in (0, 0, 0, 10, 10, 10, 10)]
    assert ups == [0, 0, 1, 1, 1, 0, 0]


# garbled input

def without(name):
    params = typical_parameters()
    return {field.name: getattr(params, field.name) for field in dataclasses.fields(params) if field.name != name}


@pytest.mark.parametrize("changes, name", [
    (dict(slicers=typical_parameters().slicers[:7]), "slicers"),
    (dict(slicers=typical_parameters().slicers[:7] + ("0p",)), r"slicers\[7\]"),
    (dict(noise_rms=-1e-3), "noise_rms"),
    (dict(slicer_noise_rms=-1e-3), "slicer_noise_rms"),
    (dict(ladder_tau=-8e-9), "ladder_tau"),
    (dict(detector_tau=0.0), "detector_tau"),
    (dict(cursors=(0.11, math.nan, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0)), r"cursors\[1\]"),
    (dict(mid="0.525"), "mid"),
    (dict(cursor_slopes=(0.0,)), "cursor_slopes"),
    (dict(crosstalk=((1e-3,),)), "crosstalk"),
    (dict(pipeline_words=1.5), "pipeline_words"),
    (dict(detector_delay_cycles=-1), "detector_delay_cycles"),
    (dict(detector_delay_cycles=1.0), "detector_delay_cycles"),
    (dict(detector_delay_cycles=True), "detector_delay_cycles"),
])
def test_garbled_parameters_raise(changes, name):
    with pytest.raises(ValueError, match=name):
        dataclasses.replace(typical_parameters(), **changes)


@pytest.mark.parametrize("name", ["ladder_tau", "detector_delay_cycles"])
def test_missing_parameter_raises(name):
    with pytest.raises(ValueError, match=name):
        Parameters(**without(name))


@pytest.mark.parametrize("lists, name", [
    (dict(line_volts=(0.4, 0.4, 0.6)), "line_volts"),
    (dict(offset=(0.0, 0.0)), "differ in length"),
    (dict(gain_plus=(3e-3, -3e-3, 3e-3)), "gain_plus"),
    (dict(gain_minus=(3e-3, None, 3e-3)), "gain_minus"),
])
def test_garbled_slicer_raises(lists, name):
    table = dict(line_volts=(0.4, 0.5, 0.6), offset=(0.0,) * 3, gain_plus=(3e-3,) * 3, gain_minus=(3e-3,) * 3)
    with pytest.raises(ValueError, match=name):
        Slicer(**{**table, **lists})


@pytest.mark.parametrize("changes, name", [
    (dict(trim=[64] + [0] * 7), r"trim\[0\]"), (dict(trim=[0] * 7 + [-1]), r"trim\[7\]"),
    (dict(trim=[0] * 7), "trim"), (dict(duty=32), "duty"), (dict(code_p=128), "code_p"),
    (dict(code_n=-1), "code_n"), (dict(force=4), "force"), (dict(cal=2), "cal"), (dict(odt_en=1.0), "odt_en"),
])
def test_out_of_range_pins_raise(changes, name):
    codes = dict(trim=[0] * 8, duty=0, code_p=83, code_n=65, force=0, cal=0, odt_en=1)
    with pytest.raises(ValueError, match=name):
        Codes(**{**codes, **changes})


# seeds

def noisy_words(seed, with_up=False):
    model = LaneModel(dataclasses.replace(typical_parameters(), noise_rms=30e-3), width=16, rotation=0, seed=seed)
    words = []
    for word in pack_words(prbs7(16 * 60), 16):
        model.push_tx(word)
        if with_up:
            model.up(pins(), 0)
        words.append(model.step(pins()))
    return words


def test_seed_names_the_draws():
    assert noisy_words(1) == noisy_words(1)
    assert noisy_words(1) == noisy_words(1, with_up=True)
    assert noisy_words(1) != noisy_words(2)


# the typical set

def test_typical_set_decodes_at_its_optimum_codes():
    params = typical_parameters()
    residual = sum(params.cursors[2:]) + sum(abs(x) for cursors in params.crosstalk for x in cursors)
    assert 2 * (params.cursors[0] - residual) == pytest.approx(0.1767, abs=0.5e-3)

    model = LaneModel(params, width=16, rotation=5, seed=1)
    code_p, code_n = model.optimum_ladder()
    trim = [trim_pins(code) for code in model.optimum_trim(code_p, code_n)]
    codes = pins(trim=trim, duty=duty_pins(model.optimum_duty()), code_p=code_p, code_n=code_n)
    assert (code_p, code_n) == (85, 64)
    assert all(abs(model.residual_mv(s, code, ladder_volts(code_p if s % 2 == 0 else code_n, 0.7))) < 2.1
               for s, code in enumerate(model.optimum_trim(code_p, code_n)))

    sent = prbs7(16 * 500)
    bits = decided_bits(model, codes, pack_words(sent, 16))
    assert np.array_equal(bits[model.latency:], sent[:bits.size - model.latency])


def test_typical_slicers_span_the_training_lines():
    lines = typical_parameters().slicers[0].line_volts
    assert len(lines) == 5
    assert lines[0] == pytest.approx(ladder_volts(LINE_LOW, 0.7)) and lines[0] == pytest.approx(0.3329, abs=1e-4)
    assert lines[-1] == pytest.approx(ladder_volts(LINE_HIGH, 0.7)) and lines[-1] == pytest.approx(0.6504, abs=1e-4)
    assert [ladder_code(volts, 0.7) for volts in lines] == [16, 40, 64, 88, 112]
