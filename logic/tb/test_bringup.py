import json
import os
from pathlib import Path

import cocotb

from handrail import bringup
from handrail.lanemodel import parameters_from_dict
from harness import BITS, BRING_UP_LIMIT, CAUSE_NAMES, ERRORS, STEP_NAMES, Lane, signed


def setting(key, default):
    name = bringup.ENVIRONMENT[key]
    text = os.environ.get(name)
    if text is None:
        return default
    try:
        return int(text)
    except ValueError:
        raise AssertionError(f"{name} must be an integer, got {text!r}") from None


def named(names, index, what):
    if index >= len(names):
        raise AssertionError(f"status {what} {index} has no name")
    return names[index]


@cocotb.test()
async def bring_up(dut):
    """Bring-up from reset on the model the environment names; trained or failed, the result is written."""
    width = len(dut.tx_word)
    source = Path(os.environ[bringup.ENVIRONMENT["parameters"]])
    params = parameters_from_dict(json.loads(source.read_text()))
    result_path = Path(os.environ[bringup.ENVIRONMENT["result"]])
    rotation, phase_ps = bringup.default_placement(width)
    rotation = setting("rotation", rotation)
    phase_ps = setting("phase_ps", phase_ps)
    seed = setting("seed", bringup.SEED)

    lane = Lane(dut, params, rotation=rotation, seed=seed, phase_ps=phase_ps)
    await lane.start()
    try:
        status = await lane.bring_up(BRING_UP_LIMIT)
    finally:
        lane.write_trace(bringup.trace_path(result_path))
    codes = lane.codes()
    levels = await lane.levels()
    errors = await lane.read(ERRORS)
    bits = await lane.read(BITS)
    lane.close()

    result = {
        "width": width, "rotation": rotation, "phase_ps": phase_ps, "seed": seed,
        "trained": bool(status["trained"]), "failed": bool(status["failed"]), "locked": bool(status["locked"]),
        "step": named(STEP_NAMES, status["step"], "step"), "cause": named(CAUSE_NAMES, status["cause"], "cause"),
        "training_cycles": status["cycles"], "training_ui": status["ui"],
        "pins": {"trim": list(codes.trim), "duty": codes.duty, "code_p": codes.code_p, "code_n": codes.code_n,
                 "force": codes.force, "cal": codes.cal, "odt_en": codes.odt_en},
        "trim_codes": [signed(pins, 6) for pins in codes.trim], "duty_code": signed(codes.duty, 5),
        "levels": levels, "errors": errors, "bits": bits,
        "optimum_trim": lane.model.optimum_trim(codes.code_p, codes.code_n),
        "optimum_duty": lane.model.optimum_duty(),
        "optimum_ladder": list(lane.model.optimum_ladder()),
        "encoding_faults": lane.encoding_faults[:5],
    }

    # one key a line; renamed into place, so a run stopped while writing leaves no result at all
    partial = result_path.with_name(result_path.name + ".partial")
    partial.write_text("{\n" + ",\n".join(f" {json.dumps(key)}: {json.dumps(value)}" for key, value in result.items())
                       + "\n}\n")
    os.replace(partial, result_path)
