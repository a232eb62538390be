import os
import re
from pathlib import Path

import pytest

from handrail.deck import launch

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
TYPICAL = [
    f".include {PDK_ROOT}/asap7/models/ngspice/7nm_TT.pm",
    ".temp 25",
    ".param vdd=0.7 vddq=0.7 res_scale=1.0 cap_scale=1.0",
    f".include {ROOT}/circuits/wire_1x.spice",
]


def run_typical(tmp_path, bench, cells):
    """The bench at the typical corner, set up as the sign-off tool sets it up."""
    title, *body = (ROOT / "benches" / bench).read_text().splitlines()
    includes = [f".include {ROOT}/circuits/{cell}.sp" for cell in cells]
    (tmp_path / "deck.sp").write_text("\n".join([title, *TYPICAL, *includes, *body]) + "\n")
    (tmp_path / ".spiceinit").write_text(f"osdi {PDK_ROOT}/asap7/models/osdi/bsimcmg.osdi\nset num_threads=1\n")
    status = launch(tmp_path, "deck.sp", tmp_path / "deck.log", timeout=1800, environ={**os.environ, "ROOT": str(ROOT)})
    output = (tmp_path / "deck.log").read_text(errors="replace")
    figures = dict(re.findall(r"^(\w+) = (\S+)$", output, re.MULTILINE))
    if status != 0 or "error" in output.lower():
        raise RuntimeError(f"ngspice failed on {bench}:\n{output[-2000:]}")
    return {name: float(value) for name, value in figures.items()}


def test_termination_reads_its_own_branch_on_zeros(tmp_path):
    figures = run_typical(tmp_path, "term_zeros_tb.sp", ["tx_predriver", "pod_driver", "rx_term"])

    # 0.7 V across 40 + 40 ohm, drawn from the termination's own supply
    assert figures["term_power_mw"] == pytest.approx(6.1, rel=0.02)
    assert figures["rx_pad_v"] == pytest.approx(0.35, abs=0.02)
