import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "logic" / "tb" / "reset_tb.sv"
SOURCES = sorted((ROOT / "logic" / "rtl").glob("*.sv"))
WIDTHS = (8, 16)
LEAST_CYCLES = 16

SUMMARY = re.compile(r"^reset_tb: width (\d+) output_bits (\d+) cycles (\d+)$")
UNKNOWN = re.compile(r"^reset_tb: unknown (\w+\[\d+\]) = \S+ at cycle (\d+)$")
TOTAL = re.compile(r"^reset_tb: unknown_bits (\d+)$")


def fail(message):
    print(f"reset test: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, folder, what):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        fail(f"{what} exited with {result.returncode}:\n{result.stdout}{result.stderr}")
    return result.stdout


def run_width(width, folder):
    image = folder / f"reset_tb_{width}.vvp"
    run(["iverilog", "-g2012", "-s", "reset_tb", f"-Preset_tb.WIDTH={width}", "-o", str(image), str(BENCH)]
        + [str(source) for source in SOURCES], folder, f"iverilog at WIDTH {width}")
    output = run(["vvp", "-n", str(image)], folder, f"vvp at WIDTH {width}")
    (folder / f"reset_tb_{width}.log").write_text(output)

    summary = total = None
    unknown = []
    for line in output.splitlines():
        if not line.startswith("reset_tb:"):
            continue
        if match := SUMMARY.match(line):
            summary = tuple(int(value) for value in match.groups())
        elif match := UNKNOWN.match(line):
            unknown.append(match.group(1))
        elif match := TOTAL.match(line):
            total = int(match.group(1))
        else:
            fail(f"unparsed testbench line at WIDTH {width}: {line!r}")

    if summary is None or total is None:
        fail(f"the testbench at WIDTH {width} ended without its summary (see {folder / f'reset_tb_{width}.log'})")
    printed_width, bits, cycles = summary
    if printed_width != width:
        fail(f"the testbench ran at WIDTH {printed_width}, asked for {width}")
    if cycles < LEAST_CYCLES or bits == 0:
        fail(f"the testbench at WIDTH {width} checked {bits} bits over {cycles} cycles")
    if total != len(unknown):
        fail(f"the testbench at WIDTH {width} counted {total} unknown bits but named {len(unknown)}")
    return bits, unknown


def main():
    sys.path.insert(0, str(ROOT))
    from handrail.cost import track
    track()
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not installed on this machine")
    if not SOURCES:
        fail("no RTL sources in logic/rtl")
    if not BENCH.exists():
        fail(f"testbench {BENCH} is missing")

    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "reset")
    folder.mkdir(parents=True, exist_ok=True)

    checked = unknown = 0
    for width in WIDTHS:
        bits, names = run_width(width, folder)
        print(f"WIDTH {width:2d}: {bits} output bits checked, unknown: {', '.join(names) if names else 'none'}")
        checked += bits
        unknown += len(names)

    print(f"unknown_outputs = {unknown}")
    print(f"checked_outputs = {checked}")


if __name__ == "__main__":
    main()
