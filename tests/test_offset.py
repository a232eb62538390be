import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from contextlib import contextmanager
from pathlib import Path

import numpy as np
import pytest

from handrail import deck, offset
from handrail.lanemodel import LINE_HIGH, LINE_LOW

MV = 1e-3
GAIN = 3 * MV


def known_decide(offsets, probes=None):
    """Cal-mode decisions of slicers whose threshold is offset + 3 mV a code (1: threshold below the line)."""
    def decide(number, codes):
        if probes is not None:
            probes.append(list(codes))
        return [1 if value + GAIN * code < 0 else 0 for value, code in zip(offsets, codes)]
    return decide


def record(residual, slicer="0p", line_code=74, raw=0.0, seed="offset-1"):
    return {"seed": seed, "line_code": line_code, "line": 0.4 * 0.7 + line_code * 0.6 * 0.7 / 127, "slicer": slicer,
            "raw": raw, "code": 0, "residual": residual}


def test_calibration_keeps_the_code_before_the_turn():
    # -10 mV: codes 0 to 3 say below, 4 turns, 3 is kept; +7 mV: 0 to -2 say above, -3 turns, -2 is kept
    offsets = [-10 * MV, 7 * MV, 0.5 * MV, -1 * MV, 20 * MV, -44 * MV, 1.6 * MV, -2 * MV]
    probes = []
    codes, rounds = offset.calibrate(known_decide(offsets, probes))
    assert codes == [3, -2, 0, 0, -6, 14, 0, 0]
    assert rounds == 16


def test_calibration_steps_one_code_a_measurement():
    probes = []
    offset.calibrate(known_decide([-10 * MV] * 8, probes))
    assert [row[0] for row in probes] == [0, 1, 2, 3, 4]


def test_the_more_even_split_is_kept():
    # below the line at 0 to 2, then 9 of 16 at 3 (nearly even) and 2 of 16 at 4: 3 is kept
    search = offset.offset_cal()
    assert [next(search), search.send(16), search.send(16), search.send(16)] == [0, 1, 2, 3]
    assert search.send(9) == 4
    with pytest.raises(StopIteration) as done:
        search.send(2)
    assert done.value.value == 3

    # 15 of 16 at 3 and 7 of 16 at 4: 4 splits more evenly and is kept
    search = offset.offset_cal()
    next(search)
    for ones in (16, 16, 16):
        search.send(ones)
    search.send(15)
    with pytest.raises(StopIteration) as done:
        search.send(7)
    assert done.value.value == 4


def test_calibration_fails_at_the_end_of_the_range():
    with pytest.raises(RuntimeError, match="slicer 0n.*trim range"):
        offset.calibrate(known_decide([0.0, 0.2, 0, 0, 0, 0, 0, 0]))


def test_garbled_decisions_fail():
    with pytest.raises(RuntimeError, match="not one 0 or 1"):
        offset.calibrate(lambda number, codes: [2] * 8)
    with pytest.raises(RuntimeError, match="not one 0 or 1"):
        offset.calibrate(lambda number, codes: [1] * 7)
    with pytest.raises(ValueError, match="ones out of"):
        search = offset.offset_cal()
        next(search)
        search.send(17)


def test_worst_is_the_largest_magnitude_in_either_order():
    small, large = record(3 * MV, "0p"), record(-5 * MV, "3n")
    assert offset.worst([small, large]) is large
    assert offset.worst([large, small]) is large
    assert offset.worst([record(-2 * MV), record(4 * MV, "1p")])["slicer"] == "1p"


def test_largest_raw_offset_in_either_order():
    small, large = record(9 * MV, "0p", raw=-40 * MV), record(1 * MV, "2n", raw=61 * MV)
    assert offset.worst([small, large], "raw") is large
    assert offset.worst([large, small], "raw") is large
    assert offset.worst([small, large]) is small


def test_missing_or_garbled_results_fail():
    with pytest.raises(ValueError, match="no slicer results"):
        offset.worst([])
    with pytest.raises(ValueError, match="finite residual"):
        offset.worst([record(1 * MV), {"slicer": "2p"}])
    with pytest.raises(ValueError, match="finite residual"):
        offset.worst([record(np.nan)])
    with pytest.raises(ValueError, match="finite raw"):
        offset.worst([record(1 * MV, raw=np.nan)], "raw")
    with pytest.raises(ValueError, match="no slicer results"):
        offset.by_line([])


def test_records_grouped_by_line_lowest_first():
    records = [record(1 * MV, line_code=112), record(2 * MV, line_code=16), record(-7 * MV, "1n", line_code=112),
               record(3 * MV, line_code=74)]
    groups = offset.by_line(records)
    assert list(groups) == [16, 74, 112]
    assert [item["residual"] for item in groups[112]] == [1 * MV, -7 * MV]
    assert offset.worst(groups[112])["slicer"] == "1n"


def test_lines_span_the_training_range_through_vref():
    lines = offset.reference_lines(0.7)
    assert [code for code, _ in lines] == [16, 74, 112]
    assert lines[0][0] == LINE_LOW and lines[-1][0] == LINE_HIGH
    assert [volts for _, volts in lines] == pytest.approx([0.3329, 0.5247, 0.6504], abs=0.1 * MV)
    assert lines[-1][1] == pytest.approx(0.929 * 0.7, abs=0.5 * MV)


def test_worker_count():
    assert offset.worker_count({}) == 4
    assert offset.worker_count({offset.WORKERS_VARIABLE: "2"}) == 2
    for text in ("two", "0"):
        with pytest.raises(ValueError, match=offset.WORKERS_VARIABLE):
            offset.worker_count({offset.WORKERS_VARIABLE: text})


def test_bench_outside_the_signoff_tool_fails():
    result = subprocess.run([sys.executable, "-m", "handrail.offset"], capture_output=True, text=True,
                            env={"PATH": "/usr/bin:/bin"}, timeout=60,
                            cwd=Path(__file__).resolve().parent.parent)
    assert result.returncode != 0
    assert "SIGNOFF" in result.stderr


# the bench on known slicers

class KnownBank:
    """Slicers whose data-mode threshold is offset + 3 mV a code at every line."""

    def __init__(self, offsets):
        self.offsets = np.asarray(offsets)
        self.searches = []

    def thresholds(self, pins):
        return self.offsets + GAIN * np.array([-(value & 31) if value & 32 else value & 31 for value in pins])

    def data(self, levels, pins):
        return (np.asarray(levels) > self.thresholds(pins)).astype(int)

    def cal(self, pins):
        return (self.thresholds(pins) < 0).astype(int)

    @contextmanager
    def search(self, name):
        self.searches.append(name)
        yield self


def known_banks(monkeypatch, offsets):
    """The bench's banks replaced by known slicers, whose offsets follow the seed and line voltage."""
    banks = []

    def bank(corner, folder, refs, seed_name):
        assert seed_name == offset.SEED_NAME
        banks.append(KnownBank(offsets(corner.seed, refs[0])))
        return banks[-1]
    monkeypatch.setattr(offset.slicers, "Bank", bank)
    return banks


class FakeCorner:
    seed = "1"
    vddq = 0.7


SPREAD = np.array([-10, 7, 0.5, -1, 20, -44, 1.6, -2]) * MV
SPREAD_CODES = [3, -2, 0, 0, -6, 14, 0, 0]


def test_a_line_gives_each_slicers_code_and_residual(monkeypatch, tmp_path):
    banks = known_banks(monkeypatch, lambda seed, line: SPREAD)
    found = offset.trim_line(FakeCorner(), tmp_path, "2", 74, 0.5247)
    assert banks[0].searches == ["raw", "cal", "residual"]
    assert [item["code"] for item in found] == SPREAD_CODES
    assert [item["raw"] for item in found] == pytest.approx(SPREAD, abs=0.13 * MV)
    assert [item["residual"] for item in found] == pytest.approx(SPREAD + GAIN * np.array(SPREAD_CODES), abs=0.13 * MV)
    assert {item["seed"] for item in found} == {"offset-2"}
    assert {item["line_code"] for item in found} == {74}


@pytest.mark.parametrize("raw, reason", [(110 * MV, "trim range"), (150 * MV, "bisection span")])
def test_a_slicer_beyond_the_trim_range_fails_with_its_seed_and_line(monkeypatch, tmp_path, raw, reason):
    known_banks(monkeypatch, lambda seed, line: np.array([0, 0, raw, 0, 0, 0, 0, 0]))
    with pytest.raises(RuntimeError, match=f"offset-3, line 112 .*slicer 1p.*{reason}") as failed:
        offset.trim_line(FakeCorner(), tmp_path, "3", 112, 0.6504)
    if raw < offset.RAW_SPAN:
        listed = str(failed.value).split("raw offsets ")[1]
        assert float(listed.split("1p ")[1].split(",")[0]) == pytest.approx(110, abs=0.25)


def bench_environment(monkeypatch, tmp_path):
    monkeypatch.setattr(offset, "ProcessPoolExecutor", ThreadPoolExecutor)
    for name, value in {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "0.7", "SIGNOFF_VDDQ": "0.7", "SIGNOFF_RES_SCALE": "1",
                        "SIGNOFF_CAP_SCALE": "1", "SIGNOFF_HEADER": __file__, "SIGNOFF_NETLIST": __file__,
                        "SIGNOFF_DIR": str(tmp_path)}.items():
        monkeypatch.setenv(name, value)
    monkeypatch.setenv(offset.WORKERS_VARIABLE, "2")

    # one ngspice log of each of the 36 searches
    for number in range(36):
        (tmp_path / f"search{number}").mkdir()
        (tmp_path / f"search{number}" / "deck.log").write_text(f"{deck.CPU_LINE} = 12.25\n")


def growing_offsets(seed, line):
    """Offsets that double from the bottom line to the top one and rise 0.4 mV a seed."""
    return SPREAD * (1 + (line - 0.3329) / (0.6504 - 0.3329)) + int(seed) * 0.4 * MV


def test_the_bench_prints_every_line_and_the_worst(monkeypatch, tmp_path, capsys):
    bench_environment(monkeypatch, tmp_path)
    known_banks(monkeypatch, growing_offsets)
    offset.main()
    out = capsys.readouterr().out
    for code in (16, 74, 112):
        assert sum(line.startswith(f"line {code} (") for line in out.splitlines()) == 8 * len(offset.SEEDS) + 1
    figures = {name: float(value) for name, value in (line.split(" = ") for line in out.splitlines() if " = " in line)}
    assert figures["raw_offset_max_mv_line112"] == pytest.approx(88 - 0.4, abs=0.2)
    assert figures["raw_offset_max_mv_line16"] == pytest.approx(44 - 0.4, abs=0.2)
    assert figures["offset_after_trim_mv"] == max(figures[f"offset_after_trim_mv_line{code}"] for code in (16, 74, 112))
    assert figures["offset_after_trim_mv"] > 0
    assert figures["ngspice_cpu_s"] == 441

    # each run of a seed at a line: 10 raw steps, its calibration steps and 9 residual steps
    steps = [offset.calibrate(known_decide(growing_offsets(seed, volts)))[1]
             for _, volts in offset.reference_lines(0.7) for seed in offset.SEEDS]
    assert f"{12 * 19 + sum(steps)} decisions in 36 searches, one ngspice process each, {sum(steps)} of them " \
           "calibration steps" in out


def test_the_bench_fails_without_a_figure_when_a_line_fails(monkeypatch, tmp_path, capsys):
    bench_environment(monkeypatch, tmp_path)

    def offsets(seed, line):
        found = growing_offsets(seed, line)
        if seed == "3" and line > 0.6:
            found[5] = 115 * MV
        return found
    known_banks(monkeypatch, offsets)
    with pytest.raises(RuntimeError, match=r"1 of 12 runs(.|\n)*offset-3, line 112 .*slicer 2n.*trim range"):
        offset.main()
    out = capsys.readouterr().out
    assert "offset_after_trim_mv" not in out
    assert "line 112 (0.6504 V), offset-4, slicer 2n" in out
