"""Figures of dq_logic's layout from the stock OpenROAD flow's own reports.

    python3 -m handrail.flow_report WORK_HOME

Reads the detailed router's log, the final report and the per-clock slack that logic/flow/clock_slack.tcl
writes beside it, and prints route_violations, setup_slack_ns and hold_slack_ns (worst of the slow and fast
corners), each clock's worst slack at each corner, the cell area, the utilisation and the CPU time of the flow's
steps.
"""
import re
import sys
from pathlib import Path

from handrail.cost import BENCH_CPU_LINE

CORNERS = ("slow", "fast")
CLOCKS = ("clk", "word_clk", "rx_word_clk")
NUMBER = r"([-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"


class FlowReportError(RuntimeError):
    pass


def flow_folders(work):
    """The flow's reports and logs folders for dq_logic on asap7."""
    tail = Path("asap7") / "dq_logic" / "base"
    return Path(work) / "reports" / tail, Path(work) / "logs" / tail


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowReportError(f"no report {path}: {error.strerror}") from None


def route_violations(log):
    """Violations left after the detailed router's last iteration."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log)
    if not counts:
        raise FlowReportError("the detailed router's log has no 'Number of violations' line")
    if "[INFO DRT-0198] Complete detail routing." not in log:
        raise FlowReportError("the detailed router's log does not end in complete detail routing")
    return int(counts[-1])


def sections(report):
    """The final report's sections, by the title under each ruled line."""
    parts = re.split(r"^=+\n", report, flags=re.M)
    found = {}
    for part in parts[1:]:
        title, _, body = part.partition("\n")
        body = re.sub(r"^-+\n", "", body, count=1)
        found[title.strip()] = body
    return found


def section(report, title):
    found = sections(report)
    if title not in found:
        raise FlowReportError(f"the final report has no section '{title}'")
    return found[title]


def worst_setup_ps(report):
    """Worst setup slack of the final report, in ps (the SDC's unit)."""
    body = section(report, "finish report_worst_slack")
    match = re.fullmatch(r"\s*worst slack max " + NUMBER + r"\s*", body)
    if not match:
        raise FlowReportError(f"unparsed worst slack section: {body.strip()[:80]!r}")
    return float(match.group(1))


def path_slacks_ps(report, check):
    """Slack of each path in the final report's report_checks section for max (setup) or min (hold)."""
    body = section(report, f"finish report_checks -path_delay {check}")
    slacks = [float(value) for value in re.findall(r"^\s*" + NUMBER + r"\s+slack \((?:MET|VIOLATED)\)\s*$", body, re.M)]
    if not slacks:
        raise FlowReportError(f"no slack line in the final report's report_checks -path_delay {check}")
    return slacks


def clock_slacks_ps(text):
    """{(check, corner, clock): worst slack in ps} from the per-clock report, every line parsed."""
    slacks = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = re.fullmatch(r"(setup|hold) (\w+) (\w+) " + NUMBER, line.strip())
        if not match:
            raise FlowReportError(f"unparsed line {number} of the per-clock slack report: {line!r}")
        check, corner, clock, value = match.groups()
        if corner not in CORNERS or clock not in CLOCKS:
            raise FlowReportError(f"line {number} names corner {corner} and clock {clock}, "
                                  f"not one of {CORNERS} and {CLOCKS}")
        key = (check, corner, clock)
        if key in slacks:
            raise FlowReportError(f"line {number} repeats {check} {corner} {clock}")
        slacks[key] = float(value)
    for check in ("setup", "hold"):
        for corner in CORNERS:
            if not any(key[:2] == (check, corner) for key in slacks):
                raise FlowReportError(f"the per-clock slack report has no {check} line at {corner}")
    return slacks


def worst(slacks, check):
    return min(value for key, value in slacks.items() if key[0] == check)


def design_area(log):
    """Cell area in um2 and utilisation in % from the final report's log."""
    matches = re.findall(r"^Design area " + NUMBER + r" um\^2 " + NUMBER + r"% utilization\.", log, re.M)
    if not matches:
        raise FlowReportError("the final report's log has no 'Design area' line")
    area, utilisation = matches[-1]
    return float(area), float(utilisation)


def figures(work):
    reports, logs = flow_folders(work)
    violations = route_violations(read(logs / "5_2_route.log"))
    final = read(reports / "6_finish.rpt")
    slacks = clock_slacks_ps(read(reports / "6_clock_slack.rpt"))
    area, utilisation = design_area(read(logs / "6_report.log"))

    setup = worst(slacks, "setup")
    hold = worst(slacks, "hold")
    reported_setup = worst_setup_ps(final)
    reported_hold = min(path_slacks_ps(final, "min"))
    if abs(setup - reported_setup) > 0.01 or abs(setup - min(path_slacks_ps(final, "max"))) > 0.01:
        raise FlowReportError(f"the per-clock setup slack, worst {setup} ps, differs from the final report's "
                              f"{reported_setup} ps")
    if abs(hold - reported_hold) > 0.01:
        raise FlowReportError(f"the per-clock hold slack, worst {hold} ps, differs from the final report's "
                              f"{reported_hold} ps")
    return {
        "violations": violations,
        "setup_ps": setup,
        "hold_ps": hold,
        "slacks": slacks,
        "area_um2": area,
        "utilisation_pct": utilisation,
    }


def print_figures(found):
    for (check, corner, clock), value in sorted(found["slacks"].items()):
        print(f"{check}_slack_{corner}_{clock}_ns = {value / 1000:.4f}")
    print(f"cell_area_um2 = {found['area_um2']:.1f}")
    print(f"utilisation_pct = {found['utilisation_pct']:.1f}")
    print(f"route_violations = {found['violations']}")
    print(f"setup_slack_ns = {found['setup_ps'] / 1000:.4f}")
    print(f"hold_slack_ns = {found['hold_ps'] / 1000:.4f}")


def flow_cpu_seconds(logs):
    """CPU seconds of every step of the flow, from the time line the flow writes at the end of each step's log."""
    steps = sorted(Path(logs).glob("*.log"))
    times = [(float(user), float(system)) for path in steps
             for user, system in re.findall(rf"CPU time: user {NUMBER} sys {NUMBER}", read(path))]
    if not times:
        raise FlowReportError(f"no step log in {logs} gives its CPU time")
    return sum(user + system for user, system in times)


def main(argv):
    if len(argv) != 1:
        sys.exit("usage: python3 -m handrail.flow_report WORK_HOME")
    try:
        found = figures(argv[0])
        seconds = flow_cpu_seconds(flow_folders(argv[0])[1])
    except FlowReportError as error:
        sys.exit(f"flow_report: {error}")
    print_figures(found)
    print(f"{BENCH_CPU_LINE} = {seconds:.1f}")


if __name__ == "__main__":
    main(sys.argv[1:])
