import argparse
import fcntl
import os
import re
import subprocess
import sys
import time
from pathlib import Path

CORES_VARIABLE = "HANDRAIL_CORES"
LOCK_NAME = "handrail-cores.lock"
POLL = 0.25

# processes that keep a core busy while they live; a multithreaded flow step counts its threads that are running
SIMULATORS = ("ngspice", "vvp", "ivl", "iverilog", "yosys", "yosys.bin", "yosys-abc", "verilator_bin",
              "openroad", "openroad.bin", "klayout")
THREADED = ("openroad", "openroad.bin")


def cores(environ=os.environ):
    """Cores the run may use: HANDRAIL_CORES, else every core this process may run on."""
    text = environ.get(CORES_VARIABLE)
    if text is None:
        return len(os.sched_getaffinity(0))
    if not re.fullmatch(r"[0-9]+", text.strip()) or int(text) < 1:
        raise ValueError(f"{CORES_VARIABLE} must be a whole number of at least 1, got {text!r}")
    return int(text)


def state(stat):
    """Name and state letter of a /proc stat line."""
    found = re.match(r"^[0-9]+ \((.*)\) (\S)", stat)
    if not found:
        raise ValueError(f"garbled /proc stat line {stat[:80]!r}")
    return found.groups()


def weight(stat, threads=()):
    """Cores one process keeps busy, from its /proc stat line and its threads' stat lines; 0 for other processes.

    A flow step's threads wait on each other between parallel loops, so it counts the threads running now, and
    at least one while it lives.
    """
    name, letter = state(stat)
    if name not in SIMULATORS or letter in "ZTtXx":
        return 0
    if name not in THREADED:
        return 1
    return max(1, sum(state(line)[1] == "R" for line in threads))


def read_or_none(path):
    try:
        return path.read_text()
    except (FileNotFoundError, ProcessLookupError, PermissionError):
        return None


def busy(proc=Path("/proc")):
    """Cores that simulators and flow tools on this machine keep busy now."""
    total = 0
    for entry in Path(proc).iterdir():
        if not entry.name.isdigit():
            continue
        stat = read_or_none(entry / "stat")
        if stat is None:
            continue
        threads = []
        if state(stat)[0] in THREADED:
            tasks = entry / "task"
            names = sorted(tasks.iterdir()) if tasks.is_dir() else []
            threads = [line for line in (read_or_none(task / "stat") for task in names) if line is not None]
        total += weight(stat, threads)
    return total


def lock_path(environ=os.environ):
    return Path(environ.get("TMPDIR") or "/tmp") / LOCK_NAME


def start(args, environ=os.environ, **popen):
    """Popen of a simulator once a core is free, so side-by-side benches never run more than the cores.

    The lock is held from the first count to the start, so two benches never take the same free core and one
    waiter at a time reads /proc. Processes that others start (a deck that the sign-off tool runs, the flow) are
    counted but not held back.
    """
    limit = cores(environ)
    with open(lock_path(environ), "a") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        try:
            # only the holder of the lock counts, so the other waiters sleep in flock and cost no CPU
            while busy() >= limit:
                time.sleep(POLL)
            return subprocess.Popen(args, **popen)
        finally:
            fcntl.flock(lock, fcntl.LOCK_UN)


def worker_count(text):
    """A pool width from the command line: a whole number of at least 1."""
    try:
        count = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"workers must be a whole number, got {text!r}") from None
    if count < 1:
        raise argparse.ArgumentTypeError(f"workers must be at least 1, got {count}")
    return count


def share(fraction, environ=os.environ):
    """Whole cores for a multithreaded tool: the fraction of the run's cores, at least one."""
    if not 0 < fraction <= 1:
        raise ValueError(f"a share of the cores lies in (0, 1], got {fraction}")
    return max(1, int(cores(environ) * fraction + 0.5))


def main():
    parser = argparse.ArgumentParser(description="core count of the run and the simulators' load")
    parser.add_argument("what", choices=["cores", "busy", "share"])
    parser.add_argument("fraction", nargs="?", type=float, default=0.5)
    options = parser.parse_args()
    print({"cores": cores, "busy": busy, "share": lambda: share(options.fraction)}[options.what]())


if __name__ == "__main__":
    try:
        main()
    except ValueError as failure:
        sys.exit(f"cores: {failure}")
