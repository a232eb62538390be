import os
from pathlib import Path

import pytest

from handrail.deck import launch
from handrail.spiceio import check_log, read_raw

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "asap7/models/ngspice/7nm_TT.pm"
OSDI = PDK_ROOT / "asap7/models/osdi/bsimcmg.osdi"


@pytest.fixture
def spice(tmp_path):
    """Run a deck body through ngspice -b, check its log and return its vectors."""
    (tmp_path / ".spiceinit").write_text(f"osdi {OSDI}\nset num_threads=1\n")

    def run(name, body_lines, models=True):
        deck = [f"{name} deck"] + ([f".include {MODELS}"] if models else []) + list(body_lines) + [".end"]
        (tmp_path / f"{name}.sp").write_text("\n".join(deck) + "\n")
        launch(tmp_path, f"{name}.sp", tmp_path / f"{name}.log", raw=f"{name}.raw", timeout=1800)
        check_log(tmp_path / f"{name}.log")
        return read_raw(tmp_path / f"{name}.raw")

    run.folder = tmp_path
    return run
