import os
import re
import subprocess
import threading
from contextlib import contextmanager
from pathlib import Path

from handrail import cores, netlist, spiceio

UI = 62.5e-12
QUARTER = 4 * UI
WORD = 16 * UI
EDGE = 10e-12
CPU_LINE = "CPU time of ngspice (seconds, user and system)"

# signoff gives a command bench an empty seed on this kit, so the project names its own mismatch draw
SEED_VARIABLE = "HANDRAIL_SEED"
DEFAULT_SEED = "1"


class Corner:
    """Corner settings as the sign-off tool gives them to a command bench."""

    def __init__(self, environ=os.environ):
        try:
            self.name = environ["SIGNOFF_CORNER"]
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.vddq = float(environ["SIGNOFF_VDDQ"])
            self.res_scale = float(environ["SIGNOFF_RES_SCALE"])
            self.cap_scale = float(environ["SIGNOFF_CAP_SCALE"])
            self.header = Path(environ["SIGNOFF_HEADER"]).read_text()
            self.cells = Path(environ["SIGNOFF_NETLIST"]).read_text()
            self.folder = Path(environ["SIGNOFF_DIR"])
        except KeyError as missing:
            raise SystemExit(f"lane: {missing} is not set; run it through the sign-off tool") from None
        self.seed = environ.get("SIGNOFF_SEED") or project_seed(environ)


def project_seed(environ):
    """The mismatch draw named by HANDRAIL_SEED, a whole number, 1 when unset."""
    text = environ.get(SEED_VARIABLE, DEFAULT_SEED)
    if not re.fullmatch(r"[0-9]+", text):
        raise ValueError(f"{SEED_VARIABLE} must be a whole number, got {text!r}")
    return text


class Deck:
    """A flat ngspice deck assembled from sources and instances.

    With breakpoints False, clocks and bit streams are behavioural sources of the same waveforms, which set no
    breakpoints. ngspice cuts its step to a tenth at every corner of a pulse or pwl source and takes several
    points to grow it back.
    """

    def __init__(self, title, breakpoints=True):
        self.title = title
        self.lines = []
        self.breakpoints = breakpoints

    def add(self, *lines):
        self.lines.extend(lines)

    def supply(self, name, node, volts):
        self.add(f"v{name} {node} 0 {volts:.6g}")

    def code(self, name, node, high, level):
        volts = high if level else 0.0
        self.add(f"vc{name} {name}_src 0 {volts:.6g}", f"rc{name} {name}_src {node} 1k")

    def clock(self, name, node, high, period, first_rise, resistance=40):
        delay = first_rise - EDGE / 2
        while delay < 0:
            delay += period
        high, delay, width, period = (float(f"{value:.6g}") for value in (high, delay, period / 2 - EDGE, period))
        if self.breakpoints:
            source = f"v{name} {name}_src 0 pulse(0 {high:.6g} {delay:.6g} {EDGE:.3g} {EDGE:.3g} {width:.6g} {period:.6g})"
        else:
            source = f"b{name} {name}_src 0 v={pulse_expression(high, delay, width, period)}"
        self.add(source, f"r{name} {name}_src {node} {resistance}")

    def bits(self, name, node, high, bits, first_change, period, resistance=40):
        """Bit stream whose bit n is settled from first_change + n*period + EDGE/2 on."""
        points = [(0.0, high * bits[0])]
        for n in range(1, len(bits)):
            if bits[n] != bits[n - 1]:
                start = first_change + n * period - EDGE / 2
                points += [(start, high * bits[n - 1]), (start + EDGE, high * bits[n])]
        points = [(float(f"{t:.6g}"), float(f"{v:.6g}")) for t, v in points]
        if self.breakpoints:
            text = " ".join(f"{t:.6g} {v:.6g}" for t, v in points)
            source = f"v{name} {name}_src 0 pwl({text})"
        else:
            source = f"b{name} {name}_src 0 v={ramp_expression(points)}"
        self.add(source, f"r{name} {name}_src {node} {resistance}")


def ramp(start, length):
    """Behavioural expression that rises from 0 to 1 over length from start."""
    return f"min(max((time-{start:.10g})*{1 / length:.10g},0),1)"


def ramp_expression(points):
    """Behavioural expression of a pwl waveform, one ramp term a segment that changes the value."""
    if not points or any(later[0] <= earlier[0] for earlier, later in zip(points, points[1:])):
        raise ValueError("pwl points must be given in rising time, at least one")
    terms = [f"{points[0][1]:.10g}"]
    for (start, before), (end, after) in zip(points, points[1:]):
        if after != before:
            terms.append(f"{after - before:+.10g}*{ramp(start, end - start)}")
    return "(" + "".join(terms) + ")"


def pulse_expression(high, delay, width, period):
    """Behavioural expression of pulse(0 high delay EDGE EDGE width period)."""
    if delay < 0 or width < 0 or width + 2 * EDGE > period:
        raise ValueError(f"a pulse of {width:.3g} s high with {EDGE:.3g} s edges does not fit a {period:.3g} s period")
    phase = f"(time-{delay:.10g}-{period:.10g}*floor((time-{delay:.10g})*{1 / period:.10g}))"
    rise = f"min(max({phase}*{1 / EDGE:.10g},0),1)"
    fall = f"min(max(({phase}-{EDGE + width:.10g})*{1 / EDGE:.10g},0),1)"
    return f"({high:.10g}*({rise}-{fall})*u(time-{delay:.10g}))"


def library():
    """Upper levels and environment, included after the tool's cells."""
    root = Path(__file__).resolve().parent.parent
    files = ["circuits/dq_tx.sp", "circuits/dq_rx.sp", "channel/trace.sp", "channel/package.sp"]
    return "\n".join((root / name).read_text() for name in files)


@contextmanager
def ngspice(arguments, folder, interactive=False):
    """An ngspice process, batch or interactive, from its start, once a core is free, to its end.

    Yields the process. A batch run writes its output to deck.log in folder; an interactive one takes commands
    on its standard input, and whoever reads its replies copies them to process.log. The log ends with the
    process's CPU time.
    """
    log_path = Path(folder) / "deck.log"
    log = open(log_path, "w")
    try:
        if interactive:
            process = cores.start(["ngspice", *arguments], cwd=folder, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                  stderr=subprocess.STDOUT, text=True, bufsize=1)
        else:
            process = cores.start(["ngspice", *arguments], cwd=folder, stdin=subprocess.DEVNULL, stdout=log,
                                  stderr=subprocess.STDOUT)
    except BaseException:
        log.close()
        raise
    process.log = log
    try:
        yield process
    except BaseException:
        process.kill()
        raise
    finally:
        if interactive:
            try:
                process.stdin.close()
            except BrokenPipeError:
                pass
            log.write(process.stdout.read())
            process.stdout.close()
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        log.close()

        # ngspice's own analysis time follows the wall clock here, which other runs on the machine stretch,
        # so the log also gets the CPU time that the operating system counted, on a line of its own after
        # an interactive run's last prompt
        with open(log_path, "rb+") as tail:
            end = tail.seek(0, os.SEEK_END)
            if end:
                tail.seek(end - 1)
                if tail.read(1) != b"\n":
                    tail.write(b"\n")
            tail.write(f"{CPU_LINE} = {usage.ru_utime + usage.ru_stime:.2f}\n".encode())
    if process.returncode != 0:
        raise RuntimeError(f"ngspice exited {process.returncode}; see {log_path}")


class Session:
    """Commands to an interactive ngspice process, each batch answered before the next is sent."""

    def __init__(self, process):
        self.process = process
        self.count = 0

    def command(self, *lines):
        """Send lines and return what ngspice printed in reply."""
        self.count += 1
        mark = f"@@reply{self.count}"
        try:
            self.process.stdin.write("".join(f"{line}\n" for line in [*lines, f"echo {mark}"]))
            self.process.stdin.flush()
        except BrokenPipeError:
            raise RuntimeError("ngspice ended before it took its commands") from None
        return spiceio.read_reply(self.process.stdout, mark, self.process.log)


@contextmanager
def session(folder, lines):
    """An interactive ngspice process on the deck of lines, written to deck.sp in folder and loaded."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text("\n".join([*lines, ".end"]) + "\n")
    with ngspice(["-p", "deck.sp"], folder, interactive=True) as process:
        talk = Session(process)
        talk.command()
        yield talk


def flat_body(corner, deck, seed_name="lane", options=()):
    """Flat lines of a deck with the corner's models and cells and the seeded mismatch, without .end."""
    text = "\n".join([deck.title, corner.header, corner.cells, library(), *deck.lines])
    flat = netlist.flatten(text.splitlines())
    flat, draws = netlist.add_mismatch(flat, seed=f"{seed_name}-{corner.seed}", sigma=0.015)

    # switched-off trim units float on subthreshold leakage, which is too small for an operating point when cold
    body = [line for line in flat if line.strip().lower() != ".end"] + [".option rshunt=1e9"]
    body += [f".option {option}" for option in options]
    return body, draws


def simulate(corner, deck, folder, stop, step=3e-12, save=(), seed_name="lane", initial=None, options=()):
    """Flatten, add the seeded mismatch, run ngspice and return the saved vectors.

    With stop None the run is an operating point, and every node voltage comes back.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    body, draws = flat_body(corner, deck, seed_name, options)
    if save and stop is not None:
        body.append(".save " + " ".join(save))
    if stop is None:
        body += [".op", ".end"]
    elif initial:
        # start from the given node voltages and zero elsewhere, which is far cheaper than gmin stepping
        body.append(".ic " + " ".join(f"v({node})={volts:.6g}" for node, volts in initial.items()))
        body += [f".tran {step:.3g} {stop:.6g} 0 {step:.3g} uic", ".end"]
    else:
        body += [f".tran {step:.3g} {stop:.6g} 0 {step:.3g}", ".end"]
    (folder / "deck.sp").write_text("\n".join(body) + "\n")

    log_path = folder / "deck.log"
    status = launch(folder, "deck.sp", log_path, raw="deck.raw")
    if status != 0:
        raise RuntimeError(f"ngspice exited {status}; see {log_path}")
    spiceio.check_log(log_path)
    return spiceio.read_raw(folder / "deck.raw"), draws


def launch(folder, deck_name, log_path, raw=None, timeout=None, environ=None):
    """Run ngspice in batch mode on a deck in folder and return its exit code.

    Every ngspice process of the project starts here, once a core is free (handrail.cores). The log gets
    ngspice's output and then the CPU seconds of the process. A run that is still going after timeout seconds is
    killed and fails.
    """
    arguments = ["ngspice", "-b"] + (["-r", raw] if raw else []) + [deck_name]
    log_path = Path(log_path)
    with open(log_path, "w") as log:
        try:
            process = cores.start(arguments, environ or os.environ, cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                  env=environ)
        except FileNotFoundError:
            raise RuntimeError("ngspice is not on PATH") from None
        expired = threading.Event()

        def expire():
            expired.set()
            process.kill()

        timer = threading.Timer(timeout, expire) if timeout else None
        if timer:
            timer.start()
        try:
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            if timer:
                timer.cancel()
        process.returncode = os.waitstatus_to_exitcode(status)

    # ngspice's own analysis time follows the wall clock here, which other runs on the machine stretch,
    # so the log also gets the CPU time that the operating system counted
    ending = log_path.read_bytes()[-1:]
    with open(log_path, "a") as log:
        log.write(("" if ending in (b"", b"\n") else "\n") + f"{CPU_LINE} = {usage.ru_utime + usage.ru_stime:.2f}\n")
    if expired.is_set():
        raise RuntimeError(f"ngspice did not finish within {timeout:g} s; see {log_path}")
    return process.returncode


def node_voltages(vectors):
    """Node voltages of an operating point, for use as initial conditions."""
    return {name[2:-1]: float(value[0]) for name, value in vectors.items()
            if name.startswith("v(") and "#" not in name}


def cpu_seconds(folder):
    """CPU seconds of the ngspice process of a run, user and system, as its log ends."""
    log_path = Path(folder) / "deck.log"
    if not log_path.is_file():
        raise FileNotFoundError(f"no log at {log_path}")
    found = re.findall(rf"^{re.escape(CPU_LINE)} = ([0-9.]+)$", log_path.read_text(errors="replace"), re.MULTILINE)
    if len(found) != 1:
        raise RuntimeError(f"{log_path} gives {len(found)} CPU times of ngspice, not one")
    return float(found[0])


def cpu_total(folder):
    """CPU seconds of every ngspice process whose log lies in folder or below it."""
    logs = sorted(Path(folder).rglob("deck.log"))
    if not logs:
        raise FileNotFoundError(f"no ngspice log under {folder}")
    return sum(cpu_seconds(log.parent) for log in logs)
