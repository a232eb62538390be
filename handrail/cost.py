import argparse
import atexit
import re
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

from handrail.deck import CPU_LINE

BENCH_CPU_LINE = "CPU time of this bench (seconds, user and system, with every process it waited for)"


def bench_cpu_seconds():
    """CPU seconds of this process and every child it has waited for, ngspice, Icarus and pool workers alike."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def print_bench_cpu():
    print(f"{BENCH_CPU_LINE} = {bench_cpu_seconds():.1f}", flush=True)


def track():
    """The bench's CPU time printed as the process exits, whether it passed or failed."""
    atexit.register(print_bench_cpu)


@dataclass
class Job:
    """One run of a bench at one corner, as the sign-off tool leaves it in its folder."""
    bench: str
    where: str
    phase: str
    start: float
    end: float
    cpu: float
    simulator_cpu: float

    @property
    def wall(self):
        return self.end - self.start


def logged_cpu(text, line):
    found = re.findall(rf"^{re.escape(line)} = ([0-9.]+)$", text, re.MULTILINE)
    return [float(value) for value in found]


def read_job(command_file, run):
    """The job whose command the sign-off tool wrote to command_file (its log is the same name less .cmd).

    A deck's ngspice is the whole job, so its CPU time is taken as its wall time. A command bench prints its own
    CPU time, and the ngspice runs it made each leave theirs in their logs.
    """
    log = command_file.with_suffix("")
    if not log.is_file():
        raise ValueError(f"{command_file} has no log beside it, so the job did not end")
    parts = command_file.parent.relative_to(run).parts
    if "spec" not in parts or len(parts) < parts.index("spec") + 3:
        raise ValueError(f"{command_file.parent} is not a bench's corner folder")
    at = len(parts) - 1 - parts[::-1].index("spec")
    phase = "rows" if at == 0 else "faults, " + parts[1] if parts[0] == "faults" else "/".join(parts[:at])
    start, end = command_file.stat().st_mtime, log.stat().st_mtime
    simulators = sum(value for path in command_file.parent.rglob("*.log") if path != log
                     for value in logged_cpu(path.read_text(errors="replace"), CPU_LINE))
    if log.name == "command.log":
        printed = logged_cpu(log.read_text(errors="replace"), BENCH_CPU_LINE)
        if len(printed) != 1:
            raise ValueError(f"{log} gives {len(printed)} CPU times of the bench, not one")
        cpu = printed[0]
    else:
        cpu = end - start
    return Job(bench=parts[at + 1], where="/".join(parts[at + 2:]), phase=phase, start=start, end=end, cpu=cpu,
               simulator_cpu=simulators)


def read_run(run):
    run = Path(run)
    if not (run / "report.json").is_file():
        raise ValueError(f"{run} holds no report.json, so it is no sign-off run")
    jobs = [read_job(path, run) for path in sorted(run.rglob("*.log.cmd"))
            if "spec" in path.parent.relative_to(run).parts]
    if not jobs:
        raise ValueError(f"{run} holds no bench runs")
    return jobs


def summary(jobs):
    """Per phase and bench: jobs, CPU and wall seconds, and the minutes of the run it spanned."""
    origin = min(job.start for job in jobs)
    groups = {}
    for job in jobs:
        groups.setdefault((job.phase, job.bench), []).append(job)
    rows = []
    for (phase, bench), own in groups.items():
        rows.append({"phase": phase, "bench": bench, "jobs": len(own), "cpu_s": sum(job.cpu for job in own),
                     "wall_s": max(job.end for job in own) - min(job.start for job in own),
                     "from_min": (min(job.start for job in own) - origin) / 60,
                     "to_min": (max(job.end for job in own) - origin) / 60})
    return sorted(rows, key=lambda row: (row["phase"] != "rows", row["phase"], row["from_min"], row["bench"]))


def table(rows):
    lines = ["| Phase | Bench | Runs | CPU s | Wall s | Minutes of the run |", "|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['phase']} | `{row['bench']}` | {row['jobs']} | {row['cpu_s']:,.0f} | "
                     f"{row['wall_s']:,.0f} | {row['from_min']:.1f} to {row['to_min']:.1f} |")
    total = sum(row["cpu_s"] for row in rows)
    span = max(row["to_min"] for row in rows)
    lines.append(f"| all | | {sum(row['jobs'] for row in rows)} | {total:,.0f} | {span * 60:,.0f} | 0 to "
                 f"{span:.1f} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="CPU and wall time of every bench of a sign-off run")
    parser.add_argument("run", type=Path, help="the run's folder, for example build/signoff/dq_slice")
    options = parser.parse_args()
    print(table(summary(read_run(options.run))))


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError) as failure:
        sys.exit(f"cost: {failure}")
