import sys

import pytest

from handrail import cores

NGSPICE = "4242 (ngspice) R 4000 4242 4000 0 -1 4194304 1520 0 0 0 75 3 0 0 20 0 1 0 900 1 1"
ZOMBIE = "4243 (ngspice) Z 4000 4243 4000 0 -1 4194308 0 0 0 0 0 0 0 0 20 0 1 0 900 0 0"
ROUTER = "5100 (openroad.bin) S 5000 5100 5000 0 -1 4194304 9 0 0 0 1 0 0 0 20 0 7 0 950 1 1"
SHELL = "5000 (make) S 1 5000 5000 0 -1 4194304 9 0 0 0 1 0 0 0 20 0 1 0 940 1 1"
ROUTER_THREADS = [f"{5100 + k} (openroad.bin) {letter} 5000 5100 5000 0 -1 4194304 9 0 0 0 1 0 0 0 20 0 7 0 950 1 1"
                  for k, letter in enumerate("RSRRSS")]


def fake_proc(root, processes):
    for pid, (stat, threads) in processes.items():
        folder = root / str(pid)
        folder.mkdir()
        (folder / "stat").write_text(stat)
        for k, line in enumerate(threads):
            task = folder / "task" / str(pid + k)
            task.mkdir(parents=True)
            (task / "stat").write_text(line)
    (root / "self").mkdir()
    return root


def test_cores_from_the_variable_and_else_the_affinity():
    assert cores.cores({"HANDRAIL_CORES": "3"}) == 3
    assert cores.cores({}) >= 1


@pytest.mark.parametrize("text", ["0", "-2", "four", "2.5", ""])
def test_a_garbled_core_count_fails(text):
    with pytest.raises(ValueError):
        cores.cores({"HANDRAIL_CORES": text})


def test_weights_of_simulators_and_others():
    assert cores.weight(NGSPICE) == 1
    assert cores.weight(ZOMBIE) == 0
    assert cores.weight(ROUTER, ROUTER_THREADS) == 3
    assert cores.weight(ROUTER, ROUTER_THREADS[1:2]) == 1
    assert cores.weight(ROUTER) == 1
    assert cores.weight(SHELL, ROUTER_THREADS) == 0


def test_a_garbled_stat_line_fails():
    with pytest.raises(ValueError):
        cores.weight("not a stat line")
    with pytest.raises(ValueError):
        cores.weight(ROUTER, ["garbled"])


def test_busy_adds_the_weights(tmp_path):
    proc = fake_proc(tmp_path, {4242: (NGSPICE, []), 4243: (ZOMBIE, []), 5100: (ROUTER, ROUTER_THREADS),
                                5000: (SHELL, [])})
    assert cores.busy(proc) == 4


def test_start_waits_for_a_free_core(tmp_path, monkeypatch):
    counts = iter([2, 2, 1])
    monkeypatch.setattr(cores, "busy", lambda: next(counts))
    monkeypatch.setattr(cores, "POLL", 0.01)
    environ = {"HANDRAIL_CORES": "2", "TMPDIR": str(tmp_path)}
    process = cores.start([sys.executable, "-c", "pass"], environ)
    assert process.wait() == 0
    with pytest.raises(StopIteration):
        next(counts)


def test_start_goes_at_once_below_the_limit(tmp_path, monkeypatch):
    counts = iter([0, 5])
    monkeypatch.setattr(cores, "busy", lambda: next(counts))
    process = cores.start([sys.executable, "-c", "pass"], {"HANDRAIL_CORES": "1", "TMPDIR": str(tmp_path)})
    assert process.wait() == 0
    assert next(counts) == 5


def test_shares_of_the_cores():
    assert cores.share(0.5, {"HANDRAIL_CORES": "8"}) == 4
    assert cores.share(0.5, {"HANDRAIL_CORES": "3"}) == 2
    assert cores.share(0.25, {"HANDRAIL_CORES": "2"}) == 1
    with pytest.raises(ValueError):
        cores.share(0, {"HANDRAIL_CORES": "8"})
