import os
import shutil
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from handrail import slicers
from handrail.deck import Corner
from handrail.lane import ladder_volts

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "asap7/models/ngspice/7nm_TT.pm"
OSDI = PDK_ROOT / "asap7/models/osdi/bsimcmg.osdi"
VDDQ = 0.7

# halfway between the third and fourth of the five extraction taps, near VREF at tt
MIDDLE_CODE = 76


def lane_cells():
    """The lane bench's leaf cells, in the order the sign-off tool writes them."""
    config = tomllib.loads((ROOT / "signoff/dq_slice.toml").read_text())
    bench = next(bench for bench in config["bench"] if bench["name"] == "lane")
    pattern = config["library"]["schematic"]
    return "\n".join(["* The cells of bench lane"] +
                     [(ROOT / pattern.format(cell=cell)).read_text() for cell in bench["cell"]])


def tt_corner(folder):
    header = "\n".join(["* tt", f".include {MODELS}", ".option seed=1 ", ".temp 25", ".param vdd=0.7",
                        ".param vddq=0.7", ".param res_scale=1.0", ".param cap_scale=1.0",
                        f'.include "{ROOT / "circuits/wire_1x.spice"}"']) + "\n"
    (folder / "header.spice").write_text(header)
    (folder / "cells.spice").write_text(lane_cells())
    return Corner({"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "0.7", "SIGNOFF_VDDQ": str(VDDQ),
                   "SIGNOFF_RES_SCALE": "1.0", "SIGNOFF_CAP_SCALE": "1.0", "SIGNOFF_SEED": "1",
                   "SIGNOFF_HEADER": str(folder / "header.spice"), "SIGNOFF_NETLIST": str(folder / "cells.spice"),
                   "SIGNOFF_DIR": str(folder)})


def test_model_between_extraction_lines_matches_the_transistors(tmp_path, monkeypatch):
    assert shutil.which("ngspice"), "ngspice is not on the path"
    assert MODELS.is_file() and OSDI.is_file(), f"the ASAP7 models are missing under {PDK_ROOT}"
    init = tmp_path / "init"
    init.mkdir()
    (init / ".spiceinit").write_text(f"set num_threads=1\nosdi {OSDI}\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(init))

    corner = tt_corner(tmp_path)
    lines = slicers.extraction_lines(VDDQ)
    middle = ladder_volts(MIDDLE_CODE, VDDQ)
    assert lines[2] < middle < lines[3]
    with ThreadPoolExecutor(max_workers=6) as pool:
        records, _ = slicers.extract(corner, tmp_path / "extraction", [*lines, middle], pool)

    # the model from the five extraction lines alone, against the transistors at the line between two of them
    model = slicers.build_slicers([record for record in records if record["line"] != middle])
    measured = {record["slicer"]: record for record in records if record["line"] == middle}
    assert sorted(measured) == list(range(8))
    rows = []
    for s, slicer in enumerate(model):
        record = measured[s]
        for code, offset in ((0, record["raw"]), (record["toggle"], record["at_toggle"])):
            rows.append((record["name"], code, offset, slicer.net_offset(code, middle)))
    table = "\n".join(f"{name} code {code:+3d}: transistors {offset * 1e3:+7.2f} mV, model {model * 1e3:+7.2f} mV"
                      for name, code, offset, model in rows)
    assert max(abs(offset - model) for _, _, offset, model in rows) <= 1e-3, table
