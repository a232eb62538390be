import shutil
import subprocess
from pathlib import Path

import pytest

from handrail import lanemodel, pair_map

ROOT = Path(__file__).resolve().parent.parent
CIRCUITS = ROOT / "circuits"
CASES = Path(__file__).parent / "cases"
AS_WIRED = [2, 3, 0, 1]


def patched(tmp_path, name):
    shutil.copytree(CIRCUITS, tmp_path / "circuits")
    subprocess.run(["patch", "-s", "-p1", "-d", str(tmp_path), "-i", str(CASES / name)], check=True)
    return tmp_path / "circuits"


def stated_maps():
    return {"RTL": pair_map.read_rtl_map(pair_map.RTL_SOURCE), "model": tuple(lanemodel.PAIR_OF_BIT)}


def map_mismatches(circuits):
    """Each word bit whose traced slicers differ from the RTL's map or the model's."""
    found = pair_map.trace(circuits)
    return [f"{owner}: {line}" for owner, stated in stated_maps().items()
            for line in pair_map.mismatches(found, stated)]


def named_bits(lines):
    return sorted({int(line.split("word bit ")[1].split(":")[0]) for line in lines})


# the product

def test_netlists_agree_with_the_rtl_and_the_model():
    assert map_mismatches(CIRCUITS) == []


def test_trace_gives_pairs_2_3_0_1_at_every_quarter():
    found = pair_map.trace(CIRCUITS)
    assert len(found) == 16
    for j in range(4):
        for m in range(4):
            slicers = found[4 * j + m]
            assert pair_map.slicer_pair(slicers["p"]) == (AS_WIRED[m], "p"), (j, m)
            assert pair_map.slicer_pair(slicers["n"]) == (AS_WIRED[m], "n"), (j, m)


def test_the_stated_maps_are_the_wiring():
    assert stated_maps() == {"RTL": tuple(AS_WIRED), "model": tuple(AS_WIRED)}


# planted wiring faults

@pytest.mark.parametrize("case, bits", [
    ("pair_map_des_swap.patch", [2, 3, 6, 7, 10, 11, 14, 15]),
    ("pair_map_des_latch_swap.patch", [5, 6]),
    ("pair_map_n_crossed.patch", [1, 3, 5, 7, 9, 11, 13, 15]),
    ("dfe_selector_swap.patch", [2, 6, 10, 14]),
])
def test_a_wiring_fault_names_its_bits(tmp_path, case, bits):
    lines = map_mismatches(patched(tmp_path, case))
    assert named_bits(lines) == bits
    assert len(lines) == 2 * len(bits)


def test_crossed_n_slicers_show_on_the_n_side_only(tmp_path):
    found = pair_map.trace(patched(tmp_path, "pair_map_n_crossed.patch"))
    assert [found[bit] for bit in (1, 3)] == [{"p": "xsl3p", "n": "xsl1n"}, {"p": "xsl1p", "n": "xsl3n"}]


def test_one_leg_crossed_is_no_decision(tmp_path):
    with pytest.raises(pair_map.TraceError, match=r"w1 with force 10 carries xsl1n .*xsl3n"):
        pair_map.trace(patched(tmp_path, "pair_map_n_half_crossed.patch"))


def test_a_pin_that_leads_nowhere_fails(tmp_path):
    with pytest.raises(pair_map.TraceError, match=r"w5 .*net w5 has no latch, selector or slicer output"):
        pair_map.trace(patched(tmp_path, "pair_map_open_pin.patch"))


def test_a_missing_cell_fails(tmp_path):
    circuits = shutil.copytree(CIRCUITS, tmp_path / "circuits")
    (circuits / "pn_sel2.sp").unlink()
    with pytest.raises(pair_map.TraceError, match="unknown subcircuit pn_sel2"):
        pair_map.trace(circuits)


# the rtl's constant

LINE = "localparam logic [7:0] PAIR_OF_BIT = {2'd1, 2'd0, 2'd3, 2'd2};"


def test_rtl_constant_read_low_bits_first():
    assert pair_map.rtl_pair_of_bit(f"module m;\n    {LINE}\nendmodule\n") == (2, 3, 0, 1)
    assert pair_map.rtl_pair_of_bit("localparam logic [7:0] PAIR_OF_BIT = {2'd0, 2'd1, 2'd2, 2'd3};") == (3, 2, 1, 0)


@pytest.mark.parametrize("text, message", [
    ("module m;\nendmodule\n", "0 times"),
    (f"// {LINE}\n", "0 times"),
    (f"/* {LINE} */\n", "0 times"),
    (f"{LINE}\n{LINE}\n", "2 times"),
    ("localparam logic [7:0] PAIR_OF_BIT = {2'd1, 2'd0, 2'd3};", "four 2'd values"),
    ("localparam logic [5:0] PAIR_OF_BIT = {2'd1, 2'd0, 2'd3, 2'd2};", "four 2'd values"),
    ("localparam logic [7:0] PAIR_OF_BIT = 8'h4e;", "four 2'd values"),
    ("localparam logic [7:0] PAIR_OF_BIT = {2'd1, 2'd0, 2'd3, 2'd3};", "each pair once"),
])
def test_missing_or_garbled_rtl_constant_fails(text, message):
    with pytest.raises(ValueError, match=message):
        pair_map.rtl_pair_of_bit(text)


def test_missing_rtl_source_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        pair_map.read_rtl_map(tmp_path / "decision_count.sv")
