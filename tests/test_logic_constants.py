import re
from pathlib import Path

import pytest

from handrail.lanemodel import LINE_HIGH, LINE_LOW

RTL = Path(__file__).resolve().parents[1] / "logic" / "rtl"

NUMBER = re.compile(r"^\s*localparam\s+logic\s*\[\d+:0\]\s*(\w+)\s*=\s*(?:\d+'d)?(\d+)\s*;", re.MULTILINE)


def number(text, name):
    """The value of a named decimal localparam, which must be written exactly once."""
    values = [int(value) for found, value in NUMBER.findall(text) if found == name]
    if len(values) != 1:
        raise ValueError(f"{name} is written {len(values)} times as a decimal localparam, not once")
    return values[0]


def test_line_bounds_match_the_model():
    text = (RTL / "vref_lms.sv").read_text()
    assert (number(text, "LINE_LOW"), number(text, "LINE_HIGH")) == (LINE_LOW, LINE_HIGH) == (16, 112)


def test_line_bounds_are_written_once_in_the_rtl():
    text = "".join(path.read_text() for path in sorted(RTL.glob("*.sv")))
    assert (number(text, "LINE_LOW"), number(text, "LINE_HIGH")) == (16, 112)


def test_bounds_read_with_or_without_a_size():
    text = "localparam logic [6:0] LINE_LOW  = 7'd16;\nlocalparam logic [6:0] LINE_HIGH = 112;\n"
    assert (number(text, "LINE_LOW"), number(text, "LINE_HIGH")) == (16, 112)


@pytest.mark.parametrize("text", [
    "",
    "localparam logic [6:0] LINE_LOW = 7'h10;\n",
    "localparam logic [6:0] LINE_LOW = 7'd16;\nlocalparam logic [6:0] LINE_LOW = 7'd20;\n",
    "// localparam logic [6:0] LINE_LOW = 7'd16;\n",
])
def test_missing_or_repeated_bound_fails(text):
    with pytest.raises(ValueError, match="LINE_LOW"):
        number(text, "LINE_LOW")
