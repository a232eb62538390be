import json
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "logic" / "tb")]

import harness  # noqa: E402
import run  # noqa: E402

CASES = Path(__file__).parent / "cases"


def test_signed_reads_sign_magnitude():
    assert harness.signed(0b000101, 6) == 5
    assert harness.signed(0b100101, 6) == -5
    assert harness.signed(0b111111, 6) == -31
    assert harness.signed(0b10011, 5) == -3


def test_results_name_each_failure(tmp_path):
    shutil.copy(CASES / "cocotb_results_one_failed.xml", tmp_path / "results.xml")
    (tmp_path / "cases.jsonl").write_text(json.dumps({"case": "normal", "width": 16, "passed": True,
                                                      "training_ui": 100}) + "\n")
    outcomes, details = run.read_results(16, tmp_path)
    assert outcomes == {"normal": True, "closed_eye": False, "rotations": False}
    assert details["normal"]["training_ui"] == 100


def test_missing_results_fail(tmp_path):
    with pytest.raises(SystemExit):
        run.read_results(16, tmp_path)


def test_garbled_results_fail(tmp_path):
    (tmp_path / "results.xml").write_text("<testsuites><testsuite>")
    with pytest.raises(SystemExit):
        run.read_results(16, tmp_path)


def test_delivered_words_found_in_sent_words():
    lane = harness.Lane.__new__(harness.Lane)
    lane.sent = [1, 2, 3, 4, 5, 6, 7]
    assert lane.delivered_match([4, 5, 6]) == 3
    assert lane.delivered_match([4, 6]) is None
    assert lane.delivered_match([]) is None
