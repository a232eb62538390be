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


# duty_cal's waits against duty_det's latency

INTEGER = re.compile(r"^\s*localparam\s+int\s+(\w+)\s*=\s*([^;]+);", re.MULTILINE)
MEASURED = re.compile(r"^DETECTOR_LATENCY_CYCLES = (\d+)\s", re.MULTILINE)


def integers(text, width):
    """Every localparam int in order, evaluated at this WIDTH in integer arithmetic."""
    values = {"WIDTH": width}
    for name, expression in INTEGER.findall(text):
        if not re.fullmatch(r"[\w\s+\-*/()]+", expression):
            raise ValueError(f"{name} = {expression} is not plain arithmetic")
        python = re.sub(r"\b[A-Z_]+\b", lambda found: str(values[found.group()]), expression).replace("/", "//")
        values[name] = eval(python, {"__builtins__": {}})
    return values


def measured_latency(text):
    found = MEASURED.findall(text)
    if len(found) != 1:
        raise ValueError(f"DETECTOR_LATENCY_CYCLES is typed in {len(found)} times, not once")
    return int(found[0])


@pytest.mark.parametrize("width", [16, 8])
def test_duty_cal_waits_a_cycle_past_the_detector_latency(width):
    latency = measured_latency((RTL.parent / "tb" / "test_dq_logic.py").read_text())
    values = integers((RTL / "duty_cal.sv").read_text(), width)
    # the worst over clk's phase is longer than a word, so no latency below 3 can come from the bench
    assert latency >= 3
    assert values["CHOP_SETTLE"] >= latency + 1
    assert values["CODE_SETTLE"] >= latency + 1


def test_waits_evaluate_at_each_width():
    text = "localparam int CODE_SETTLE = 96 / WIDTH + 2;\n    localparam int CHOP_SETTLE = CODE_SETTLE - 5;\n"
    assert integers(text, 16) == {"WIDTH": 16, "CODE_SETTLE": 8, "CHOP_SETTLE": 3}
    assert integers(text, 8) == {"WIDTH": 8, "CODE_SETTLE": 14, "CHOP_SETTLE": 9}


@pytest.mark.parametrize("text", ["", "DETECTOR_LATENCY_CYCLES = 3  # a\nDETECTOR_LATENCY_CYCLES = 4  # b\n",
                                  "# DETECTOR_LATENCY_CYCLES = 3\n"])
def test_missing_or_repeated_latency_fails(text):
    with pytest.raises(ValueError, match="DETECTOR_LATENCY_CYCLES"):
        measured_latency(text)
