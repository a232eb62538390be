import pytest

from handrail import bench, deck


def write_log(folder, seconds):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.log").write_text(f"No. of Data Rows : 5\n{deck.CPU_LINE} = {seconds}\n")


def model_logs(root):
    seconds = {"driver": 0.5, "termination": 0.25, "supply": 30.0, "ladder": 8.0, "clock-4": 90.0, "clock+4": 91.0,
               "chop": 40.0}
    for name, value in seconds.items():
        write_log(root / name, value)
    for port in range(1, 5):
        write_log(root / "channel" / f"port{port}", 0.5)
    for line in range(5):
        for search in ("raw", "toggle", "at_toggle", "at_other"):
            write_log(root / "slicers" / f"line{line}" / search, 3.0)


def test_every_block_run_and_the_total(tmp_path, capsys):
    model_logs(tmp_path)
    bench.print_cost(tmp_path, False, {"command": 41.0, "model": 12.5, "eye": 16.0, "bringup": 11.0})
    out = capsys.readouterr().out
    assert "channel, four port runs 2.0 s" in out and "slicer extraction 60.0 s" in out
    assert "clock path at duty -4 90.0 s, clock path at duty +4 91.0 s, chop 40.0 s" in out
    assert "bring-up (Icarus and cocotb, a process of its own) 11.0 s" in out
    assert out.splitlines()[-1] == "ngspice_cpu_s = 322"


def test_a_block_without_its_log_fails(tmp_path):
    model_logs(tmp_path)
    (tmp_path / "chop" / "deck.log").unlink()
    with pytest.raises(FileNotFoundError, match="chop"):
        bench.print_cost(tmp_path, False, {"command": 1.0, "model": 0.0, "eye": 0.0, "bringup": 0.0})
    with pytest.raises(FileNotFoundError, match="launch"):
        bench.print_cost(tmp_path, True, {"command": 1.0, "model": 0.0, "eye": 0.0, "bringup": 0.0})
