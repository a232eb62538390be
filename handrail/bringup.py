import argparse
import importlib.util
import json
import os
import random
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from handrail.lane import TRIM_RANGE
from handrail.lanemodel import DUTY_RANGE, SLICER_COUNT, Codes, check_keys, parameters_to_dict, sign_magnitude

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "logic" / "tb"
RTL = ROOT / "logic" / "rtl"
WIDTHS = (16, 8)
UI_PS = 62.5
SEED = 7
TEST_MODULE = "test_bringup"
TEST_NAME = "bring_up"
BUILD_FAILED = 3

STEP_NAMES = ["idle", "duty", "offset", "align", "lock", "lms", "offset2", "lms2", "check", "done"]
CAUSE_NAMES = ["none", "time-out", "trim range", "duty clamp", "ladder clamp", "small opening", "prbs errors"]
LEVEL_NAMES = ("L11", "L01", "L10", "L00")

PARAMETERS_FILE = "parameters.json"
RESULT_FILE = "bringup.json"
ENVIRONMENT = {"parameters": "BRINGUP_PARAMETERS", "result": "BRINGUP_RESULT", "rotation": "BRINGUP_ROTATION",
               "phase_ps": "BRINGUP_PHASE_PS", "seed": "BRINGUP_SEED"}

RESULT_KEYS = ("width", "rotation", "phase_ps", "seed", "trained", "failed", "locked", "step", "cause",
               "training_cycles", "training_ui", "pins", "trim_codes", "duty_code", "levels", "errors", "bits",
               "optimum_trim", "optimum_duty", "optimum_ladder", "encoding_faults")
PIN_BITS = {"duty": 5, "code_p": 7, "code_n": 7, "force": 2, "cal": 1, "odt_en": 1}


def period_ps(width):
    return round(width * UI_PS)


def default_placement(width):
    """Rotation and rx_word_clk phase (ps) the logic bench's normal case draws at this width."""
    draws = random.Random(SEED)
    return draws.randrange(width), draws.randrange(0, period_ps(width))


def trace_path(result_path):
    result_path = Path(result_path)
    return result_path.with_name(result_path.stem + "_trace.csv")


def build(build_dir, width, log_file):
    """dq_logic at this WIDTH in Icarus; returns the runner that built it."""
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    runner.build(sources=sorted(RTL.glob("*.sv")), hdl_toplevel="dq_logic", parameters={"WIDTH": width},
                 build_dir=build_dir, timescale=("1ps", "1ps"), always=True, log_file=log_file)
    return runner


# result file

def _integer(name, value, low, high):
    if isinstance(value, bool) or not isinstance(value, int) or not low <= value <= high:
        raise ValueError(f"{name} must be an integer from {low} to {high}, got {value!r}")
    return value


def _integers(name, values, count, low, high):
    if not isinstance(values, list) or len(values) != count:
        raise ValueError(f"{name} must be a list of {count} integers, got {values!r}")
    for k, value in enumerate(values):
        _integer(f"{name}[{k}]", value, low, high)
    return values


def _name(name, value, names):
    if value not in names:
        raise ValueError(f"{name} must be one of {', '.join(names)}, got {value!r}")


def _refuse_constant(text):
    raise ValueError(f"{text} is not a number a result may hold")


def check_result(result):
    """Raises ValueError naming the first key that is missing, unknown, of the wrong type or inconsistent."""
    check_keys("the result", result, RESULT_KEYS)

    # placement
    width = result["width"]
    if isinstance(width, bool) or width not in WIDTHS:
        raise ValueError(f"width must be one of {WIDTHS}, got {width!r}")
    _integer("rotation", result["rotation"], 0, width - 1)
    _integer("phase_ps", result["phase_ps"], 0, period_ps(width) - 1)
    _integer("seed", result["seed"], 0, 2 ** 63)

    # outcome
    for key in ("trained", "failed", "locked"):
        if not isinstance(result[key], bool):
            raise ValueError(f"{key} must be true or false, got {result[key]!r}")
    if result["trained"] == result["failed"]:
        raise ValueError(f"exactly one of trained and failed must hold, got trained {result['trained']} "
                         f"and failed {result['failed']}")
    _name("step", result["step"], STEP_NAMES)
    _name("cause", result["cause"], CAUSE_NAMES)
    if result["trained"] and (result["step"], result["cause"]) != ("done", "none"):
        raise ValueError(f"a trained result must end in step done with cause none, got {result['step']}, "
                         f"{result['cause']}")
    if result["failed"] and result["cause"] == "none":
        raise ValueError(f"a failed result must name its cause, got none in step {result['step']}")
    cycles = _integer("training_cycles", result["training_cycles"], 0, 0xFFFF)
    if _integer("training_ui", result["training_ui"], 0, 0xFFFF * width) != cycles * width:
        raise ValueError(f"training_ui must be training_cycles x width = {cycles * width}, "
                         f"got {result['training_ui']!r}")

    # pins
    pins = result["pins"]
    if not isinstance(pins, dict) or sorted(pins) != sorted(["trim", *PIN_BITS]):
        raise ValueError(f"pins must hold trim, {', '.join(PIN_BITS)}, got {pins!r}")
    trim = _integers("pins.trim", pins["trim"], SLICER_COUNT, 0, 63)
    for name, bits in PIN_BITS.items():
        _integer(f"pins.{name}", pins[name], 0, (1 << bits) - 1)
    duty = pins["duty"]
    decoded = [sign_magnitude(pins, 6) for pins in trim]
    _integers("trim_codes", result["trim_codes"], SLICER_COUNT, -TRIM_RANGE, TRIM_RANGE)
    if result["trim_codes"] != decoded:
        raise ValueError(f"trim_codes must be the trim pins read as sign-magnitude, {decoded}, "
                         f"got {result['trim_codes']!r}")
    _integer("duty_code", result["duty_code"], -DUTY_RANGE, DUTY_RANGE)
    if result["duty_code"] != sign_magnitude(duty, 5):
        raise ValueError(f"duty_code must be the duty pins read as sign-magnitude, {sign_magnitude(duty, 5)}, "
                         f"got {result['duty_code']!r}")

    # registers and the model's optimum
    levels = result["levels"]
    if not isinstance(levels, dict) or sorted(levels) != sorted(LEVEL_NAMES):
        raise ValueError(f"levels must hold {', '.join(LEVEL_NAMES)}, got {levels!r}")
    for name in LEVEL_NAMES:
        _integer(f"levels.{name}", levels[name], 0, 127)
    _integer("errors", result["errors"], 0, 0xFFFF)
    _integer("bits", result["bits"], 0, 0xFFFF)
    _integers("optimum_trim", result["optimum_trim"], SLICER_COUNT, -TRIM_RANGE, TRIM_RANGE)
    _integer("optimum_duty", result["optimum_duty"], -DUTY_RANGE, DUTY_RANGE)
    _integers("optimum_ladder", result["optimum_ladder"], 2, 0, 127)
    faults = result["encoding_faults"]
    if not isinstance(faults, list) or not all(isinstance(fault, str) for fault in faults):
        raise ValueError(f"encoding_faults must be a list of texts, got {faults!r}")


def read_result(path):
    """The checked result JSON of one bring-up; RuntimeError names the file when it is missing or garbled."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise RuntimeError(f"bring-up result {path} can't be read: {error.strerror}") from None
    try:
        result = json.loads(text, parse_constant=_refuse_constant)
        check_result(result)
    except ValueError as error:
        raise RuntimeError(f"bring-up result {path} is garbled: {error}") from None
    return result


def result_codes(result):
    """The pins a result ends with, as the lane model takes them."""
    return Codes(**result["pins"])


# simulation

def check_cocotb_results(xml, log):
    try:
        tree = ElementTree.parse(xml)
    except FileNotFoundError:
        raise RuntimeError(f"no cocotb results at {xml}; the simulation did not finish (see {log})") from None
    except ElementTree.ParseError as garbled:
        raise RuntimeError(f"cocotb results {xml} can't be read: {garbled} (see {log})") from None
    cases = list(tree.iter("testcase"))
    names = [case.get("name") for case in cases]
    if names != [TEST_NAME]:
        raise RuntimeError(f"cocotb results {xml} hold {names}, not the one test {TEST_NAME} (see {log})")
    if cases[0].find("failure") is not None or cases[0].find("error") is not None:
        raise RuntimeError(f"the bring-up test failed: neither trained nor failed within its limit, or it crashed "
                           f"(see {log})")


def run(params, folder, width=16, rotation=None, phase_ps=None, seed=SEED):
    """RTL bring-up from reset on the lane model of params, simulated in Icarus inside folder.

    rotation and phase_ps default to the normal case's draws at the width. Returns the checked result with
    the training trace's path under "trace". A bring-up that ends failed is a result; RuntimeError, naming the
    log to read, means there is none: a missing tool, a failed build or test, or a missing or garbled result.
    """
    if isinstance(width, bool) or width not in WIDTHS:
        raise ValueError(f"width must be one of {WIDTHS}, got {width!r}")
    default_rotation, default_phase = default_placement(width)
    rotation = _integer("rotation", default_rotation if rotation is None else rotation, 0, width - 1)
    phase_ps = _integer("phase_ps", default_phase if phase_ps is None else phase_ps, 0, period_ps(width) - 1)
    seed = _integer("seed", seed, 0, 2 ** 63)
    parameters = json.dumps(parameters_to_dict(params), indent=1, allow_nan=False)

    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"Icarus Verilog's {tool} is not on PATH, so the bring-up can't run")
    if importlib.util.find_spec("cocotb") is None or importlib.util.find_spec("cocotb_tools") is None:
        raise RuntimeError("cocotb is not installed (python3 -m pip install -r requirements.txt)")

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    result_path = folder / RESULT_FILE
    for stale in (result_path, trace_path(result_path), folder / "results.xml"):
        stale.unlink(missing_ok=True)
    (folder / PARAMETERS_FILE).write_text(parameters + "\n")

    # a process of its own: the runner takes the simulator's Python path from sys.path, lets the caller's
    # environment override the test's, and exits the caller when the simulator does
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith(("BRINGUP_", "COCOTB_", "PYTEST_")) and key not in ("WAVES", "GUI")}
    inherited = [entry for entry in os.environ.get("PYTHONPATH", "").split(os.pathsep) if entry]
    environment.update({"PYTHONPATH": os.pathsep.join([str(ROOT), str(BENCH)] + inherited),
                        "PYTHONDONTWRITEBYTECODE": "1",
                        ENVIRONMENT["parameters"]: str(folder / PARAMETERS_FILE),
                        ENVIRONMENT["result"]: str(result_path), ENVIRONMENT["rotation"]: str(rotation),
                        ENVIRONMENT["phase_ps"]: str(phase_ps), ENVIRONMENT["seed"]: str(seed)})
    log = folder / "bringup.log"
    with open(log, "w") as handle:
        finished = subprocess.run([sys.executable, "-m", "handrail.bringup", str(folder), str(width)], cwd=folder,
                                  env=environment, stdout=handle, stderr=subprocess.STDOUT, check=False)
    if finished.returncode == BUILD_FAILED:
        raise RuntimeError(f"dq_logic did not build at WIDTH {width} (see {folder / 'build.log'})")
    if finished.returncode != 0:
        raise RuntimeError(f"the bring-up simulation exited with {finished.returncode} (see {log} and "
                           f"{folder / 'sim.log'})")
    check_cocotb_results(folder / "results.xml", folder / "sim.log")

    try:
        result = read_result(result_path)
    except RuntimeError as error:
        raise RuntimeError(f"{error} (see {folder / 'sim.log'})") from None
    asked = {"width": width, "rotation": rotation, "phase_ps": phase_ps, "seed": seed}
    ran = {key: result[key] for key in asked}
    if ran != asked:
        raise RuntimeError(f"bring-up result {result_path} ran {ran}, not {asked} (see {folder / 'sim.log'})")
    if not trace_path(result_path).is_file():
        raise RuntimeError(f"the bring-up wrote no trace at {trace_path(result_path)} (see {folder / 'sim.log'})")
    result["trace"] = str(trace_path(result_path))
    return result


def _simulate(folder, width):
    try:
        runner = build(folder / "build", width, folder / "build.log")
    except RuntimeError as error:
        print(f"build failed: {error}", file=sys.stderr)
        sys.exit(BUILD_FAILED)
    runner.test(test_module=TEST_MODULE, hdl_toplevel="dq_logic", build_dir=folder / "build", test_dir=folder,
                results_xml=str(folder / "results.xml"), log_file=folder / "sim.log", seed=1,
                testcase=TEST_NAME)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="build dq_logic and run the bring-up test in one folder")
    parser.add_argument("folder", type=Path)
    parser.add_argument("width", type=int, choices=WIDTHS)
    options = parser.parse_args()
    _simulate(options.folder, options.width)
