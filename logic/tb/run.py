import argparse
import json
import os
import re
import shutil
import sys
import xml.etree.ElementTree as ElementTree
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "logic" / "tb"
SOURCES = sorted((ROOT / "logic" / "rtl").glob("*.sv"))
WIDTHS = (16, 8)


def fail(message):
    print(f"logic bench: {message}", file=sys.stderr)
    sys.exit(1)


def run_width(width, folder, cases):
    from handrail.bringup import build

    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cases.jsonl").unlink(missing_ok=True)
    runner = build(folder / "build", width, folder / "build.log")
    environment = {"WIDTH": str(width), "LOGIC_OUT": str(folder)}
    runner.test(test_module="test_dq_logic", hdl_toplevel="dq_logic", build_dir=folder / "build", test_dir=folder,
                extra_env=environment, results_xml=str(folder / "results.xml"), log_file=folder / "sim.log",
                seed=1, testcase=cases)
    return read_results(width, folder)


def read_results(width, folder):
    xml = folder / "results.xml"
    if not xml.exists():
        fail(f"no results at WIDTH {width}; the simulation did not finish (see {folder / 'sim.log'})")
    try:
        tree = ElementTree.parse(xml)
    except ElementTree.ParseError as garbled:
        fail(f"results at WIDTH {width} can't be read: {garbled}")
    outcomes = {}
    for case in tree.iter("testcase"):
        failed = case.find("failure") is not None or case.find("error") is not None
        outcomes[case.get("name")] = not failed
    details = {}
    lines = folder / "cases.jsonl"
    if lines.exists():
        for line in lines.read_text().splitlines():
            entry = json.loads(line)
            details[entry["case"]] = entry
    return outcomes, details


def describe(case, width, passed, detail):
    text = f"case {case:28s} WIDTH {width:2d}  {'passed' if passed else 'FAILED'}"
    if detail is None:
        return text + "  (no record: the case stopped before it reported)"
    extra = {key: value for key, value in detail.items() if key not in ("case", "width", "passed")}
    return text + "  " + json.dumps(extra)


def main():
    parser = argparse.ArgumentParser(description="cocotb bench of dq_logic around the lane model")
    parser.add_argument("--cases", nargs="+", help="run only these cases (default: all)")
    parser.add_argument("--widths", nargs="+", type=int, default=list(WIDTHS), choices=WIDTHS)
    options = parser.parse_args()
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        fail("Icarus Verilog (iverilog, vvp) is not installed on this machine")
    if not SOURCES:
        fail("no RTL sources in logic/rtl")
    try:
        import cocotb_tools.runner  # noqa: F401
    except ImportError:
        fail("cocotb is not installed (python3 -m pip install -r requirements.txt)")

    top = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    # the runner hands its own sys.path to the simulator's Python
    sys.path[:0] = [str(ROOT), str(BENCH)]
    from handrail.cost import track
    track()
    with ThreadPoolExecutor(max_workers=len(options.widths)) as pool:
        jobs = {width: pool.submit(run_width, width, top / f"width{width}", options.cases) for width in options.widths}
        results = {width: job.result() for width, job in jobs.items()}

    defined = re.findall(r"@cocotb\.test\(\)\nasync def (\w+)\(", (BENCH / "test_dq_logic.py").read_text())
    expected = options.cases or defined
    cases = failures = 0
    for width, (outcomes, details) in results.items():
        missing = sorted(set(expected) - set(outcomes))
        if missing:
            fail(f"cases {', '.join(missing)} did not run at WIDTH {width}")
        for case, passed in outcomes.items():
            cases += 1
            failures += not passed
            print(describe(case, width, passed, details.get(case)))

    if options.cases is None or "normal" in options.cases:
        for width, (outcomes, details) in results.items():
            normal = details.get("normal")
            if normal is None:
                print(f"training from reset at WIDTH {width}: not recorded, the normal case stopped before it reported")
                continue
            print(f"training from reset at WIDTH {width}: {normal['training_ui']} UI, budget {normal['budget_ui']} "
                  f"UI, stretch limit {normal['limit_ui']} UI")
            if width == 16:
                print(f"training_ui = {normal['training_ui']}")
    print(f"cases = {cases}")
    print(f"failures = {failures}")


if __name__ == "__main__":
    main()
