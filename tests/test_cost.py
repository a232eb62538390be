import os
import tomllib
from pathlib import Path

import pytest

from handrail import cost
from handrail.deck import CPU_LINE

REPO = Path(__file__).resolve().parents[1]


def job(run, relative, start, end, log_text, name="command.log", simulators=()):
    folder = run / relative
    folder.mkdir(parents=True)
    command = folder / f"{name}.cmd"
    command.write_text("cd . && python3 -m handrail.bench lane\n")
    log = folder / name
    log.write_text(log_text)
    for k, seconds in enumerate(simulators):
        deck = folder / f"lane{k}" / "deck.log"
        deck.parent.mkdir()
        deck.write_text(f"No. of Data Rows : 10\n{CPU_LINE} = {seconds}\n")
    os.utime(command, (start, start))
    os.utime(log, (end, end))


@pytest.fixture
def run(tmp_path):
    (tmp_path / "report.json").write_text("{}")
    job(tmp_path, "spec/lane/ss", 1000, 4000, f"{cost.BENCH_CPU_LINE} = 5400.0\n", simulators=(2000, 2500.5))
    job(tmp_path, "spec/lane/tt", 1060, 2860, f"{cost.BENCH_CPU_LINE} = 3000.0\n", simulators=(1200,))
    job(tmp_path, "spec/strongarm/ss", 1000, 1030, "settle = 1\n", name="run.log")
    job(tmp_path, "faults/strongarm_tail_fins/run/spec/strongarm/ss", 4100, 4190, "settle = 2\n", name="run.log")
    return tmp_path


def test_jobs_of_rows_and_faults(run):
    jobs = {(found.phase, found.bench, found.where): found for found in cost.read_run(run)}
    assert set(jobs) == {("rows", "lane", "ss"), ("rows", "lane", "tt"), ("rows", "strongarm", "ss"),
                         ("faults, strongarm_tail_fins", "strongarm", "ss")}
    lane = jobs["rows", "lane", "ss"]
    assert lane.cpu == 5400.0 and lane.simulator_cpu == 4500.5 and lane.wall == 3000
    assert jobs["rows", "strongarm", "ss"].cpu == 30


def test_summary_spans_and_sums(run):
    rows = cost.summary(cost.read_run(run))
    assert [(row["phase"], row["bench"]) for row in rows] == [
        ("rows", "lane"), ("rows", "strongarm"), ("faults, strongarm_tail_fins", "strongarm")]
    lane = next(row for row in rows if row["bench"] == "lane")
    assert lane["jobs"] == 2 and lane["cpu_s"] == 8400.0 and lane["wall_s"] == 3000
    assert lane["from_min"] == 0 and lane["to_min"] == 50
    fault = next(row for row in rows if row["phase"].startswith("faults"))
    assert fault["from_min"] == pytest.approx(3100 / 60) and fault["cpu_s"] == 90
    assert rows[-1] is fault
    assert "| all | | 4 | 8,520 | 3,190 | 0 to 53.2 |" in cost.table(rows)


def test_a_command_bench_without_its_cpu_line_fails(run):
    (run / "spec/lane/tt/command.log").write_text("prbs_errors = 0\n")
    with pytest.raises(ValueError, match="0 CPU times"):
        cost.read_run(run)


def test_a_job_without_its_log_fails(run):
    (run / "spec/strongarm/ss/run.log").unlink()
    with pytest.raises(ValueError, match="did not end"):
        cost.read_run(run)


def test_a_folder_without_a_report_fails(tmp_path):
    with pytest.raises(ValueError, match="no report.json"):
        cost.read_run(tmp_path)


def test_the_bench_cpu_line_reads_back(capsys):
    cost.print_bench_cpu()
    printed = cost.logged_cpu(capsys.readouterr().out, cost.BENCH_CPU_LINE)
    assert len(printed) == 1 and printed[0] > 0


def test_the_flow_report_sums_the_steps_cpu_time(tmp_path):
    from handrail.flow_report import FlowReportError, flow_cpu_seconds
    (tmp_path / "3_3_place_gp.log").write_text("Elapsed time: 1:10.32[h:]min:sec. CPU time: user 73.40 sys 12.33 "
                                               "(121%). Peak memory: 379956KB.\n")
    (tmp_path / "5_2_route.log").write_text("[INFO DRT-0198] Complete detail routing.\nElapsed time: 20:42.24[h:]min:"
                                            "sec. CPU time: user 4509.87 sys 86.66 (370%). Peak memory: 5301044KB.\n")
    assert flow_cpu_seconds(tmp_path) == pytest.approx(4682.26)
    (tmp_path / "3_3_place_gp.log").write_text("Elapsed time: garbled\n")
    assert flow_cpu_seconds(tmp_path) == pytest.approx(4596.53)
    for path in tmp_path.glob("*.log"):
        path.unlink()
    with pytest.raises(FlowReportError):
        flow_cpu_seconds(tmp_path)


def python_sources(command):
    """The Python files that a bench's command runs, as modules (-m handrail.x) or as scripts (x.py)."""
    words = command.replace('"', " ").split()
    modules = [words[k + 1] for k, word in enumerate(words[:-1]) if word == "-m"]
    return ([REPO / (module.replace(".", "/") + ".py") for module in modules] +
            [REPO / word for word in words if word.endswith(".py")])


def test_every_command_bench_prints_its_cpu_line():
    """The cost table reads one bench CPU line from each command bench's log, so each command must print it."""
    config = tomllib.loads((REPO / "signoff" / "dq_slice.toml").read_text())
    commands = {bench["name"]: bench["command"] for bench in config["bench"] if "command" in bench}
    assert {"lane", "model", "slicer_offset", "divider", "pair_map", "logic", "reset", "flow"} <= set(commands)
    for name, command in commands.items():
        sources = python_sources(command)
        assert sources, f"{name}: no Python file in its command"
        texts = [path.read_text() for path in sources]
        assert any("track()" in text or "BENCH_CPU_LINE}" in text for text in texts), \
            f"{name}: none of {[path.name for path in sources]} prints the bench's CPU line"
