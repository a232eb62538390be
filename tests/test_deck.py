import shutil

import pytest

from handrail import deck, spiceio

RC = ["* rc", ".param level=1", "vin in 0 {level}", "r1 in out 1k", "c1 out 0 1p", "r2 out 0 1k"]


@pytest.fixture
def quiet_init(tmp_path, monkeypatch):
    assert shutil.which("ngspice"), "ngspice is not on the path"
    init = tmp_path / "init"
    init.mkdir()
    (init / ".spiceinit").write_text("set num_threads=1\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(init))


def test_a_session_steps_a_parameter_in_one_process(tmp_path, quiet_init):
    folder = tmp_path / "rc"
    with deck.session(folder, RC) as talk:
        talk.command("op", "write first.raw")
        talk.command("alterparam level=0.4", "reset", "op", "write second.raw")
        pid = talk.process.pid
    assert spiceio.read_raw(folder / "first.raw")["v(out)"][0] == pytest.approx(0.5)
    assert spiceio.read_raw(folder / "second.raw")["v(out)"][0] == pytest.approx(0.2)
    assert pid > 0 and 0 <= deck.cpu_seconds(folder) < 10
    assert (folder / "deck.sp").read_text().splitlines()[-1] == ".end"


def test_a_failed_command_ends_the_session(tmp_path, quiet_init):
    folder = tmp_path / "rc"
    with pytest.raises(RuntimeError, match="ngspice failed"):
        with deck.session(folder, RC) as talk:
            talk.command("write none.raw v(nowhere)")
    assert deck.cpu_seconds(folder) >= 0


def test_a_deck_that_does_not_load_fails(tmp_path, quiet_init):
    with pytest.raises(RuntimeError, match="ngspice failed"):
        with deck.session(tmp_path / "bad", ["* bad", "r1 a 0"]):
            pass


def test_cpu_total_adds_every_log(tmp_path):
    for name, seconds in (("a", 1.25), ("b/c", 2.5), ("b/d", 0.25)):
        (tmp_path / name).mkdir(parents=True)
        (tmp_path / name / "deck.log").write_text(f"No. of Data Rows : 3\n{deck.CPU_LINE} = {seconds}\n")
    assert deck.cpu_total(tmp_path) == pytest.approx(4.0)
    assert deck.cpu_total(tmp_path / "b") == pytest.approx(2.75)
    (tmp_path / "b/d/deck.log").write_text("No. of Data Rows : 3\n")
    with pytest.raises(RuntimeError, match="0 CPU times"):
        deck.cpu_total(tmp_path)
    with pytest.raises(FileNotFoundError):
        deck.cpu_total(tmp_path / "a" / "none")
