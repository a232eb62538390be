import pytest

from handrail import deck

RC = ["v1 a 0 sin(0 1 1g)", "r1 a b 1k", "c1 b 0 1p"]


def write(folder, name, lines):
    (folder / name).write_text("\n".join([f"{name} deck", *lines, ".end"]) + "\n")


def test_a_run_returns_zero_and_logs_its_cpu_time(tmp_path):
    write(tmp_path, "rc.sp", RC + [".tran 10p 2n"])
    assert deck.launch(tmp_path, "rc.sp", tmp_path / "deck.log", raw="rc.raw") == 0
    assert (tmp_path / "rc.raw").is_file()
    assert 0.0 <= deck.cpu_seconds(tmp_path) < 30


def test_a_failed_start_returns_its_exit_code(tmp_path):
    assert deck.launch(tmp_path, "missing.sp", tmp_path / "deck.log", raw="missing.raw") != 0
    assert deck.cpu_seconds(tmp_path) >= 0.0

    # a broken netlist with a raw file asked for exits 0, so the callers check the log as well
    write(tmp_path, "broken.sp", ["v1 a 0 1", "r1 a", ".tran 1p 1n"])
    assert deck.launch(tmp_path, "broken.sp", tmp_path / "deck.log") != 0


def test_a_run_past_its_time_out_is_killed_and_fails(tmp_path):
    write(tmp_path, "slow.sp", RC + [".tran 1f 1u 0 1f"])
    with pytest.raises(RuntimeError, match="within 1 s"):
        deck.launch(tmp_path, "slow.sp", tmp_path / "deck.log", raw="slow.raw", timeout=1)
    assert 0.5 < deck.cpu_seconds(tmp_path) < 10
