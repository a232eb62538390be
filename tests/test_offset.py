import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from handrail import offset

MV = 1e-3
GAIN = 3 * MV


def known_decide(offsets, probes=None):
    """Cal-mode decisions of slicers whose threshold is offset + 3 mV a code (1: threshold below the line)."""
    def decide(number, codes):
        if probes is not None:
            probes.append(list(codes))
        return [1 if value + GAIN * code < 0 else 0 for value, code in zip(offsets, codes)]
    return decide


def record(residual, slicer="0p"):
    return {"seed": "offset-1", "line": 0.525, "slicer": slicer, "raw": 0.0, "code": 0, "residual": residual}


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


def test_missing_or_garbled_results_fail():
    with pytest.raises(ValueError, match="no slicer results"):
        offset.worst([])
    with pytest.raises(ValueError, match="finite residual"):
        offset.worst([record(1 * MV), {"slicer": "2p"}])
    with pytest.raises(ValueError, match="finite residual"):
        offset.worst([record(np.nan)])


def test_lines_sit_on_ladder_taps_around_vref():
    lines = offset.reference_lines(0.7)
    assert lines[1] == pytest.approx(0.525, abs=2 * MV)
    assert lines[0] == pytest.approx(0.405, abs=2 * MV)
    assert lines[2] == pytest.approx(0.645, abs=2 * MV)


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
