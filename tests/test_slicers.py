from concurrent.futures import ThreadPoolExecutor
from contextlib import contextmanager
from types import SimpleNamespace

import numpy as np
import pytest

from handrail import slicers
from handrail.lane import code_pins
from handrail.lanemodel import LINE_HIGH, LINE_LOW, sign_magnitude

MV = 1e-3
TT = SimpleNamespace(name="tt", vdd=0.7, vddq=0.7, res_scale=1.0, cap_scale=1.0)


class KnownSlicer:
    """A slicer with a known offset and gains, and a cal path that shifts its threshold by cal_shift."""

    def __init__(self, offset, gain_plus, gain_minus, cal_shift=0.0):
        self.offset, self.gain_plus, self.gain_minus, self.cal_shift = offset, gain_plus, gain_minus, cal_shift

    def threshold(self, code):
        return self.offset + code * (self.gain_plus if code > 0 else self.gain_minus)

    def cal_decision(self, code):
        return 1 if self.threshold(code) + self.cal_shift < 0 else 0

    def stepped_toggle(self):
        """The code the logic's one-step-at-a-time calibration stops at."""
        start = self.cal_decision(0)
        direction = 1 if start == 1 else -1
        for magnitude in range(1, slicers.TRIM_RANGE + 1):
            if self.cal_decision(direction * magnitude) != start:
                return direction * magnitude
        return None


def cal_decide(known, probes):
    def decide(number, codes):
        assert all(abs(code) <= slicers.TRIM_RANGE for code in codes)
        probes.append(list(codes))
        return [slicer.cal_decision(code) for slicer, code in zip(known, codes)]
    return decide


class KnownSearch:
    """Stands in for one search on the transistor bank: each slicer's threshold is its line's known one."""

    def __init__(self, known):
        self.known = known

    def data(self, offsets, pins):
        return np.array([1 if level > slicer.threshold(sign_magnitude(value, 6)) else 0
                         for slicer, level, value in zip(self.known, offsets, pins)])

    def cal(self, pins):
        return np.array([slicer.cal_decision(sign_magnitude(value, 6)) for slicer, value in zip(self.known, pins)])


class KnownBank:
    """Stands in for the transistor bank, and keeps the names of the searches run on it."""

    def __init__(self, line, known):
        self.refs = [line] * len(known)
        self.known = known
        self.searches = []

    @contextmanager
    def search(self, name):
        self.searches.append(name)
        yield KnownSearch(self.known)


def known_set(line):
    # offsets and gains drift with the line, as a capacitive trim's do with the pair's overdrive
    drift = (line - 0.5) / 0.2
    return [KnownSlicer(offset=(o + 2.0 * drift) * MV, gain_plus=(p + 0.3 * drift) * MV,
                        gain_minus=(m + 0.2 * drift) * MV, cal_shift=0.7 * MV)
            for o, p, m in [(31.3, 3.1, 3.6), (-45.2, 2.9, 3.4), (4.1, 3.3, 2.7), (-2.2, 3.0, 3.5),
                            (88.7, 3.2, 3.3), (-61.9, 4.1, 3.0), (17.6, 3.5, 3.9), (-9.4, 2.6, 3.1)]]


# pins

def test_sign_magnitude_pins():
    assert code_pins(-1, 6) == 0b100001
    assert sign_magnitude(0b100001, 6) == -1
    assert slicers.pin_levels(0b100001) == [1, 0, 0, 0, 0, 1]
    assert code_pins(5, 6) == 0b000101 and code_pins(-5, 6) == 0b100101
    assert code_pins(31, 6) == 31 and code_pins(-31, 6) == 63
    assert all(sign_magnitude(code_pins(code, 6), 6) == code for code in range(-31, 32))
    with pytest.raises(ValueError):
        code_pins(32, 6)
    with pytest.raises(ValueError):
        slicers.pin_levels(64)
    with pytest.raises(ValueError):
        slicers.pin_levels(-1)
    with pytest.raises(ValueError):
        slicers.pin_levels("100001")


def deck_parameters(deck):
    values = {}
    for line in deck.lines:
        if line.startswith(".param "):
            for item in line.split()[1:]:
                name, value = item.split("=")
                values[name] = float(value)
    return values


def test_raw_pins_drive_their_own_bits():
    pins = [0b100001, 0, 0b011110, 0, 0, 0, 0, 0b100000]
    deck = slicers.slicer_deck(TT, [0.5] * 8, [0.0] * 8, pins, 0)
    values = deck_parameters(deck)
    assert [values[f"pin0p{b}"] for b in range(6)] == [0.7, 0, 0, 0, 0, 0.7]
    assert [values[f"pin1p{b}"] for b in range(6)] == [0, 0.7, 0.7, 0.7, 0.7, 0]
    assert [values[f"pin3n{b}"] for b in range(6)] == [0, 0, 0, 0, 0, 0.7]
    assert sum(volts > 0 for name, volts in values.items() if name.startswith("pin")) == 7
    assert "vct3n5 t3n5_src 0 {pin3n5}" in deck.lines


def test_inputs_and_cal_are_parameters():
    deck = slicers.slicer_deck(TT, [0.5, 0.6] * 4, [0.01, -0.02] + [0.0] * 6, [0] * 8, 1)
    values = deck_parameters(deck)
    assert values["level0p"] == pytest.approx(0.51) and values["level0n"] == pytest.approx(0.58)
    assert values["level3n"] == pytest.approx(0.6) and values["calon"] == 0.7
    assert "vdq0n dqs0n 0 {level0n}" in deck.lines and "vccal cal_src 0 {calon}" in deck.lines


def test_residuals_refuse_garbled_pins(tmp_path):
    with pytest.raises(ValueError, match="8 lines"):
        slicers.residuals(TT, tmp_path, [0.5] * 7, [0] * 8)
    with pytest.raises(ValueError, match="6 bits"):
        slicers.residuals(TT, tmp_path, [0.5] * 8, [0] * 7 + [64])
    with pytest.raises(ValueError, match="integer"):
        slicers.residuals(TT, tmp_path, [0.5] * 8, [0] * 7 + [1.5])
    assert not any(tmp_path.iterdir())


def test_extraction_lines_span_the_training_range():
    assert slicers.extraction_codes() == [16, 40, 64, 88, 112]
    assert slicers.extraction_codes()[0] == LINE_LOW and slicers.extraction_codes()[-1] == LINE_HIGH
    lines = slicers.extraction_lines(0.7)
    taps = [0.4 * 0.7 + code * 0.6 * 0.7 / 127 for code in (16, 40, 64, 88, 112)]
    assert lines == pytest.approx(taps, abs=1e-12)
    assert lines[0] == pytest.approx(0.476 * 0.7, abs=0.5e-3)
    assert lines[-1] == pytest.approx(0.929 * 0.7, abs=0.5e-3)
    assert slicers.extraction_lines(0.665)[-1] == pytest.approx(0.929 * 0.665, abs=0.5e-3)


# searches

def test_bisection_finds_known_thresholds():
    thresholds = np.array([-97.3, -12.06, 0.0, 3.3, 44.4, 101.9, -0.2, 120.0]) * MV
    found = slicers.bisect(lambda step, levels: (levels > thresholds).astype(int), -0.128 * np.ones(8),
                           0.128 * np.ones(8), 10)
    assert np.abs(found - thresholds).max() <= 0.125 * MV + 1e-12


@pytest.mark.parametrize("threshold", [-130 * MV, 130 * MV, 127.9 * MV])
def test_bisection_fails_outside_its_span(threshold):
    thresholds = np.array([0.0] * 7 + [threshold])
    with pytest.raises(RuntimeError, match="3n"):
        slicers.bisect(lambda step, levels: (levels > thresholds).astype(int), -0.128 * np.ones(8),
                       0.128 * np.ones(8), 10)


def test_toggle_code_is_exact_for_both_signs():
    known = [KnownSlicer(offset, 3.3 * MV, 2.9 * MV) for offset in
             (10.5 * MV, -10.5 * MV, 1.0 * MV, -1.0 * MV, 88.0 * MV, -101.0 * MV, 0.2 * MV, -57.4 * MV)]
    expected = [-4, 4, -1, 1, -31, 31, -1, 18]
    assert [slicer.stepped_toggle() for slicer in known] == expected
    probes = []
    found, start = slicers.toggle_search(cal_decide(known, probes))
    assert found == expected
    assert list(start) == [0, 1, 0, 1, 0, 1, 0, 1]
    assert len(probes) == 6
    assert all(code * toggle >= 0 for codes in probes for code, toggle in zip(codes, expected))


def test_toggle_code_follows_every_offset_on_the_way():
    for offset in np.arange(-90.0, 90.0, 0.37) * MV:
        known = [KnownSlicer(offset, 3.1 * MV, 3.4 * MV, cal_shift=0.9 * MV)]
        found, _ = slicers.toggle_search(cal_decide(known, []), count=1)
        assert found == [known[0].stepped_toggle()]


@pytest.mark.parametrize("offset", [110 * MV, -110 * MV])
def test_toggle_search_fails_off_the_trim_range(offset):
    known = [KnownSlicer(0.0015, 3.3 * MV, 3.3 * MV)] * 7 + [KnownSlicer(offset, 3.3 * MV, 3.3 * MV)]
    with pytest.raises(RuntimeError, match="slicer 3n.*trim range"):
        slicers.toggle_search(cal_decide(known, []))


# extraction and the model built from it

def test_extraction_builds_the_known_slicers():
    lines = [0.45, 0.6, 0.5]
    banks = [KnownBank(line, known_set(line)) for line in lines]
    with ThreadPoolExecutor(max_workers=3) as pool:
        records = slicers.measure_lines(banks, pool)
    assert len(records) == 24
    for bank in banks:
        assert bank.searches[:2] == ["raw", "toggle"]
        assert sorted(bank.searches[2:]) == ["at_other", "at_toggle"]
    model = slicers.build_slicers(records)
    assert [slicer.line_volts for slicer in model] == [(0.45, 0.5, 0.6)] * 8

    for record in records:
        known = known_set(record["line"])[record["slicer"]]
        assert record["name"] == slicers.slicer_name(record["slicer"])
        assert record["toggle"] == known.stepped_toggle()
        assert record["raw"] == pytest.approx(known.offset, abs=0.125 * MV)
        assert record["at_toggle"] == pytest.approx(known.threshold(record["toggle"]), abs=0.125 * MV)
        assert np.sign(record["other"]) == -np.sign(record["toggle"])
        assert abs(record["other"]) >= max(abs(record["toggle"]), slicers.OTHER_LEAST)
        assert record["at_other"] == pytest.approx(known.threshold(record["other"]), abs=0.125 * MV)
        toggle_side = abs(record["toggle"])
        plus_codes = toggle_side if record["toggle"] > 0 else abs(record["other"])
        minus_codes = toggle_side if record["toggle"] < 0 else abs(record["other"])
        assert record["gain_plus"] == pytest.approx(known.gain_plus, abs=0.25 * MV / plus_codes)
        assert record["gain_minus"] == pytest.approx(known.gain_minus, abs=0.25 * MV / minus_codes)

        slicer = model[record["slicer"]]
        assert slicer.net_offset(0, record["line"]) == pytest.approx(record["raw"], abs=1e-12)
        assert slicer.net_offset(record["toggle"], record["line"]) == pytest.approx(record["at_toggle"], abs=1e-12)
        assert slicer.net_offset(record["other"], record["line"]) == pytest.approx(record["at_other"], abs=1e-12)


def test_model_between_lines_interpolates_records():
    records = []
    for line, raw, plus, minus in [(0.5, 20 * MV, 3.0 * MV, 3.6 * MV), (0.6, 30 * MV, 4.0 * MV, 4.4 * MV)]:
        for s in range(8):
            records.append({"slicer": s, "line": line, "raw": raw + s * MV, "gain_plus": plus, "gain_minus": minus})
    model = slicers.build_slicers(records)
    assert model[3].net_offset(0, 0.55) == pytest.approx(28 * MV)
    assert model[3].net_offset(-5, 0.55) == pytest.approx(28 * MV - 5 * 4.0 * MV)
    assert model[3].net_offset(5, 0.55) == pytest.approx(28 * MV + 5 * 3.5 * MV)


def test_model_refuses_missing_or_wrong_records():
    records = [{"slicer": s, "line": line, "raw": 0.0, "gain_plus": 3 * MV, "gain_minus": 3 * MV}
               for s in range(7) for line in (0.5, 0.6)]
    with pytest.raises(ValueError, match="slicer 3n"):
        slicers.build_slicers(records)
    records += [{"slicer": 7, "line": line, "raw": 0.0, "gain_plus": 3 * MV, "gain_minus": -3 * MV}
                for line in (0.5, 0.6)]
    with pytest.raises(ValueError, match="gain_minus"):
        slicers.build_slicers(records)


def test_extraction_fails_on_a_slicer_beyond_the_trim():
    known = known_set(0.5)
    known[7] = KnownSlicer(112 * MV, 3.3 * MV, 3.3 * MV)
    with ThreadPoolExecutor(max_workers=2) as pool:
        with pytest.raises(RuntimeError, match="slicer 3n.*trim range"):
            slicers.measure_lines([KnownBank(0.5, known)], pool)


# one search in one process, on a stand-in for ngspice

def write_raw(path, vectors, points):
    """An ascii raw file of real vectors, first one the scale, as ngspice writes it."""
    names = list(vectors)
    header = ["Title: stand-in", "Date: today", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{k}\t{name}\t{'time' if name == 'time' else 'voltage'}" for k, name in enumerate(names)]
    values = []
    for point in range(points):
        values.append(f" {point}\t{vectors[names[0]][point]:.12e}")
        values += [f"\t{vectors[name][point]:.12e}" for name in names[1:]]
    path.write_text("\n".join(header + ["Values:"] + values) + "\n")


NAMES = [slicers.slicer_name(s) for s in range(8)]
NODES = ["vdd_rx", "cal"] + [f"{node}{name}" for name in NAMES for node in ("dq", "dqs", "ref", "q", "qb")] + \
        [f"xrx.xsl{name}.{node}" for name in NAMES for node in ("inp", "inn")]


class StandIn:
    """Answers a search's commands as ngspice would, for slicers with known thresholds.

    A slicer decides 1 where its level lies above its threshold, and resolves 30 ps after the edge; slicers in
    resolve_at resolve at their own time after the edge, and slicers in stuck never do.
    """

    def __init__(self, folder, thresholds, resolve_at=None, stuck=()):
        self.folder, self.thresholds, self.stuck = folder, thresholds, set(stuck)
        self.resolve_at = resolve_at or {}
        self.parameters = {}
        self.sent = []

    def command(self, *lines):
        self.sent.append(lines)
        for line in lines:
            if line.startswith("alterparam "):
                name, value = line.split()[1].split("=")
                self.parameters[name] = float(value)
        written = [line.split()[1] for line in lines if line.startswith("write ")]
        stops = [float(line.split()[-1]) for line in lines if line.startswith("stop when time > ")]
        if "op" in lines:
            write_raw(self.folder / written[0], {f"v({node})": [0.3] for node in NODES}, 1)
        elif any(line.startswith("tran ") for line in lines) or "resume" in lines:
            self.transient(written[0], stops[0] + 0.5e-12 if stops else slicers.READ_AT + slicers.STEP)
        return []

    def transient(self, raw, end):
        time = np.array(sorted({0.0, slicers.SAMPLE_EDGE, end} |
                               {instant for instant in slicers.READ_INSTANTS if instant < end}))
        vectors = {"time": time}
        for s, name in enumerate(NAMES):
            above = self.parameters.get(f"level{name}", 0.5) > self.thresholds[s]
            resolved = slicers.SAMPLE_EDGE + self.resolve_at.get(name, 30e-12)
            swing = np.where((time >= resolved) & (name not in self.stuck), 0.7, 0.1)
            high, low = (0.35 + swing / 2, 0.35 - swing / 2) if above else (0.35 - swing / 2, 0.35 + swing / 2)
            for node, value in ((f"q{name}", high), (f"qb{name}", low), (f"xrx.xsl{name}.outp", high),
                                (f"xrx.xsl{name}.outn", low)):
                vectors[f"v({node})"] = value
        write_raw(self.folder / raw, vectors, time.size)


def stand_in_search(tmp_path, thresholds, nodes=NODES, **options):
    bank = SimpleNamespace(corner=TT, refs=[0.5] * 8, first=None)
    talk = StandIn(tmp_path, thresholds, **options)
    values = slicers.source_values(TT, bank.refs, np.zeros(8), [0] * 8, 0)
    values.update({f"ic{index}": 0.0 for index in range(len(nodes))})
    talk.parameters.update(values)
    return slicers.Search(bank, talk, tmp_path, nodes, values), talk


def test_a_search_bisects_in_one_process(tmp_path):
    thresholds = 0.5 + np.array([31.3, -45.2, 4.1, -2.2, 88.7, -61.9, 17.6, -9.4]) * MV
    search, talk = stand_in_search(tmp_path, thresholds)
    found = slicers.bisect(lambda step, levels: search.data(levels, [0] * 8), -0.128 * np.ones(8),
                           0.128 * np.ones(8), 10)
    assert np.abs(found - (thresholds - 0.5)).max() <= 0.125 * MV
    assert sum("op" in lines for lines in talk.sent) == 1
    assert sum(any(line.startswith("tran ") for line in lines) for lines in talk.sent) == 10
    assert not any("resume" in lines for lines in talk.sent)


def test_each_decision_starts_from_the_last_one(tmp_path):
    # slicer 0p above its threshold, 0n below: the latches of the second decision hold 1 and 0
    search, talk = stand_in_search(tmp_path, [0.49, 0.51] + [0.5] * 6)
    index = {node: f"ic{k}" for k, node in enumerate(NODES)}
    assert list(search.data(np.zeros(8), [0] * 8))[:2] == [1, 0]
    assert talk.parameters[index["q0p"]] == 0.3 and talk.parameters[index["qb0p"]] == 0.3
    search.data(np.zeros(8), [0] * 8)
    assert (talk.parameters[index["q0p"]], talk.parameters[index["qb0p"]]) == (0.7, 0.0)
    assert (talk.parameters[index["q0n"]], talk.parameters[index["qb0n"]]) == (0.0, 0.7)
    assert talk.parameters[index["dq0p"]] == 0.5 and talk.parameters[index["xrx.xsl0p.inp"]] == 0.5

    # the second decision changes only the latches, so only they are sent again
    changed = [line for line in talk.sent[-1] if line.startswith("alterparam")]
    assert len(changed) == 16


def test_cal_mode_ties_the_input_to_its_line(tmp_path):
    search, talk = stand_in_search(tmp_path, [0.49] * 8)
    search.cal([0b100011] * 8)
    index = {node: f"ic{k}" for k, node in enumerate(NODES)}
    assert talk.parameters["calon"] == 0.7 and talk.parameters[index["xrx.xsl2n.inp"]] == 0.5
    assert talk.parameters["pin2n0"] == 0.7 and talk.parameters["pin2n2"] == 0.0 and talk.parameters["pin2n5"] == 0.7
    search.cal([0b100011] * 8)
    search.cal([0] * 8)
    assert sum("op" in lines for lines in talk.sent) == 2


def test_a_slow_slicer_is_read_at_a_later_instant(tmp_path):
    search, talk = stand_in_search(tmp_path, [0.49] * 4 + [0.51] * 4, resolve_at={"2n": 40e-12})
    assert list(search.data(np.zeros(8), [0] * 8)) == [1, 1, 1, 1, 0, 0, 0, 0]
    assert "resume" in talk.sent[-1] and "stop when time > 1.45e-10" in talk.sent[-1]

    search, talk = stand_in_search(tmp_path, [0.49] * 4 + [0.51] * 4, resolve_at={"1p": 79e-12})
    assert list(search.data(np.zeros(8), [0] * 8)) == [1, 1, 1, 1, 0, 0, 0, 0]
    assert talk.sent[-1] == ("delete all", f"save {' '.join(slicers.decision_vectors())}", "resume",
                             "write step0.raw")


def test_decisions_read_at_the_first_instant_all_have_resolved(tmp_path):
    search, talk = stand_in_search(tmp_path, [0.49] * 8)
    search.data(np.zeros(8), [0] * 8)
    assert not any("resume" in lines for lines in talk.sent)
    assert "stop when time > 1.35e-10" in talk.sent[-1]


def test_an_undecided_slicer_fails(tmp_path):
    search, _ = stand_in_search(tmp_path, [0.49] * 8, stuck=["3p"])
    with pytest.raises(RuntimeError, match="slicer 3p .*undecided at the read instant"):
        search.data(np.zeros(8), [0] * 8)


def test_an_operating_point_without_the_decks_nodes_fails(tmp_path):
    search, talk = stand_in_search(tmp_path, [0.49] * 8, nodes=NODES + ["xrx.xsl0p.xsense.tail"])
    with pytest.raises(RuntimeError, match="does not hold the deck's nodes"):
        search.data(np.zeros(8), [0] * 8)


def test_a_truncated_transient_fails(tmp_path):
    search, talk = stand_in_search(tmp_path, [0.49] * 8)
    talk.transient = lambda raw, end: write_raw(tmp_path / raw, {"time": np.array([0.0, 50e-12]),
                                                                 **{vector: np.zeros(2) for vector in
                                                                    slicers.decision_vectors()}}, 2)
    with pytest.raises(ValueError, match="leave the waveform span"):
        search.data(np.zeros(8), [0] * 8)


def test_a_decision_run_without_a_slicers_vector_fails(tmp_path):
    search, talk = stand_in_search(tmp_path, [0.49] * 8)
    talk.transient = lambda raw, end: write_raw(tmp_path / raw, {"time": np.array([0.0, 200e-12]),
                                                                 **{vector: np.zeros(2) for vector in
                                                                    slicers.decision_vectors()[:-1]}}, 2)
    with pytest.raises(RuntimeError, match=r"lacks v\(xrx.xsl3n.outn\)"):
        search.data(np.zeros(8), [0] * 8)
