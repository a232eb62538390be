import dataclasses
import json
import os
import random

import cocotb
from cocotb.triggers import ClockCycles, FallingEdge

from handrail.lanemodel import typical_parameters
from harness import BRING_UP_LIMIT, Lane, out_folder, signed

SEED = 7
CHECK_BITS = 4096
TRAINING_BUDGET_UI = 17800
TRAINING_LIMIT_UI = 20000
MISSION_WORDS = 64
LADDER_STEP = 0.6 * 0.7 / 127

# time-outs of bringup_seq in clk cycles at WIDTH 16; WIDTH 8 doubles each
TIMEOUTS_16 = {"duty": 512, "offset": 1024, "align": 256, "lock": 256, "lms": 2048, "offset2": 1024, "lms2": 1024,
               "check": 1024}


def with_cursors(params, cursors, **changes):
    slopes = tuple(params.cursor_slopes[:len(cursors)]) + (0.0,) * max(0, len(cursors) - len(params.cursor_slopes))
    return dataclasses.replace(params, cursors=cursors, cursor_slopes=slopes, **changes)


def record(case, passed, **detail):
    width = int(os.environ["WIDTH"])
    with open(os.path.join(out_folder(), "cases.jsonl"), "a") as handle:
        handle.write(json.dumps({"case": case, "width": width, "passed": bool(passed), **detail}) + "\n")


def phase_for(dut, rng):
    return rng.randrange(0, round(len(dut.tx_word) * 62.5))


async def normal_bring_up(dut, params, rotation, phase_ps, seed=SEED, tx_transform=None):
    lane = Lane(dut, params, rotation=rotation % len(dut.tx_word), seed=seed, phase_ps=phase_ps,
                tx_transform=tx_transform)
    await lane.start()
    status = await lane.bring_up(BRING_UP_LIMIT)
    return lane, status


async def delivered_ok(lane):
    delivered = await lane.collect(MISSION_WORDS)
    return lane.delivered_match(delivered) is not None


def step_mv(model, slicer, code, line_volts):
    neighbour = code + 1 if code < 31 else code - 1
    return abs(model.residual_mv(slicer, neighbour, line_volts) - model.residual_mv(slicer, code, line_volts))


def within_one(found, optimum):
    return all(abs(a - b) <= 1 for a, b in zip(found, optimum))


# normal operation

@cocotb.test()
async def normal(dut):
    """Typical model from reset: trained, codes at the optimum, words delivered, check clean."""
    rng = random.Random(SEED)
    width = len(dut.tx_word)
    lane, status = await normal_bring_up(dut, typical_parameters(), rng.randrange(width), phase_for(dut, rng))
    codes = lane.codes()
    trims = [signed(value, 6) for value in codes.trim]
    duty = signed(codes.duty, 5)
    best_trims = lane.model.optimum_trim(codes.code_p, codes.code_n)
    best_duty = lane.model.optimum_duty()
    best_p, best_n = lane.model.optimum_ladder()
    errors = await lane.read(0x02)
    bits = await lane.read(0x03)
    delivered = await delivered_ok(lane)
    if width == 16:
        lane.write_trace(os.path.join(out_folder(), "training_trace.csv"))

    checks = {
        "trained": status["trained"] == 1 and status["failed"] == 0,
        "trims within one step": within_one(trims, best_trims),
        "duty within one step": abs(duty - best_duty) <= 1,
        "code_p within one step": abs(codes.code_p - best_p) <= 1,
        "code_n within one step": abs(codes.code_n - best_n) <= 1,
        "check error-free": errors == 0 and bits >= CHECK_BITS,
        "delivered words equal sent words": delivered,
        "pin encoding": not lane.encoding_faults,
    }
    record("normal", all(checks.values()), outcome=lane.failure_text(status) if status["failed"] else "trained",
           training_ui=status["ui"], budget_ui=TRAINING_BUDGET_UI,
           limit_ui=TRAINING_LIMIT_UI, trims=trims, optimum_trims=best_trims, duty=duty, optimum_duty=best_duty,
           code_p=codes.code_p, code_n=codes.code_n, optimum_ladder=[best_p, best_n], errors=errors, bits=bits,
           missed=[name for name, ok in checks.items() if not ok], encoding_faults=lane.encoding_faults[:5])
    assert all(checks.values()), f"normal bring-up: {[name for name, ok in checks.items() if not ok]}"


# failures the sequencer must flag

@cocotb.test()
async def closed_eye(dut):
    """Main cursor buried in noise: bring-up fails with its cause."""
    params = with_cursors(typical_parameters(), (0.004, 0.002), noise_rms=0.030)
    lane, status = await normal_bring_up(dut, params, 3, 137)
    passed = status["failed"] == 1 and status["trained"] == 0 and status["cause"] != 0
    record("closed_eye", passed, outcome=lane.failure_text(status) if status["failed"] else "trained")
    assert passed, f"closed eye ended {status}"


@cocotb.test()
async def rare_isi(dut):
    """S1: medians well apart, inner eye closed by residual ISI and crosstalk on rare patterns.

    At full strength the closure can hit often enough that lock never succeeds; at 0.9 of it the errors are rare
    enough that lock passes on a clean stretch and only the PRBS check catches them.
    """
    outcomes = {}
    passed = True
    for strength in (1.0, 0.9):
        params = with_cursors(
            typical_parameters(),
            (0.060, 0.030) + tuple(strength * h for h in (0.014, -0.012, 0.010, -0.008, 0.006, 0.004)),
            crosstalk=((0.008 * strength, 0.003 * strength), (-0.008 * strength, -0.003 * strength)),
            noise_rms=0.003)
        lane, status = await normal_bring_up(dut, params, 5, 411)
        levels = await lane.levels()
        outcomes[strength] = {"outcome": lane.failure_text(status) if status["failed"] else "trained",
                              "levels": levels}
        passed &= status["failed"] == 1 and status["trained"] == 0
        if strength < 1.0:
            passed &= status["step"] == 8 and status["cause"] == 6
        lane.close()
    record("rare_isi", passed, outcomes=outcomes)
    assert passed, outcomes


@cocotb.test()
async def post_cursors(dut):
    """S3: h2 to h4 present, trained h1 within one code of the true h1."""
    params = with_cursors(typical_parameters(), (0.110, 0.030, 0.012, 0.006, 0.004))
    lane, status = await normal_bring_up(dut, params, 9, 250)
    levels = await lane.levels()
    codes = lane.codes()
    h1_codes = (codes.code_p - codes.code_n) / 2
    true_h1 = 0.030 / LADDER_STEP
    passed = status["trained"] == 1 and abs(h1_codes - true_h1) <= 1
    record("post_cursors", passed, h1_codes=h1_codes, true_h1_codes=round(true_h1, 2), code_p=codes.code_p,
           code_n=codes.code_n, levels=levels,
           outcome="trained" if status["trained"] else lane.failure_text(status))
    assert passed, f"trained h1 {h1_codes} codes against {true_h1:.2f}"


@cocotb.test()
async def stuck_patterns(dut):
    """R2: all zeros, all ones and inverted data each end with the failure flag."""
    width = len(dut.tx_word)
    mask = (1 << width) - 1
    outcomes = {}
    for name, transform in [("zeros", lambda word: 0), ("ones", lambda word: mask),
                            ("inverted", lambda word: ~word & mask)]:
        lane, status = await normal_bring_up(dut, typical_parameters(), 2, 300, tx_transform=transform)
        outcomes[name] = lane.failure_text(status) if status["failed"] else "trained"
        lane.close()
    passed = all(text.startswith("failed") for text in outcomes.values())
    record("stuck_patterns", passed, outcomes=outcomes)
    assert passed, outcomes


@cocotb.test()
async def rotations(dut):
    """R2: every word rotation ends with delivered words equal to sent words."""
    rng = random.Random(SEED + 1)
    width = len(dut.tx_word)
    missed = []
    for rotation in range(width):
        lane, status = await normal_bring_up(dut, typical_parameters(), rotation, phase_for(dut, rng),
                                             seed=SEED + rotation)
        if not (status["trained"] and await delivered_ok(lane)):
            missed.append({"rotation": rotation, "status": status})
        lane.close()
    record("rotations", not missed, rotations=width, missed=missed)
    assert not missed, missed


# clock domains

@cocotb.test()
async def stopped_word_clock(dut):
    """R4: rx_word_clk stops in offset calibration; the step times out at its count."""
    width = len(dut.tx_word)
    lane = Lane(dut, typical_parameters(), rotation=4, seed=SEED, phase_ps=190)
    await lane.start()
    while lane.step != 2:
        await FallingEdge(dut.clk)
    await ClockCycles(dut.clk, 20)
    lane.stop_rx_clock()
    status = await lane.bring_up(BRING_UP_LIMIT)
    expected = TIMEOUTS_16["offset"] * 16 // width
    taken = lane.failed_cycle - lane.step_started[2] if lane.failed_cycle is not None else None
    passed = status["failed"] == 1 and status["step"] == 2 and status["cause"] == 1 and taken == expected
    record("stopped_word_clock", passed, outcome=lane.failure_text(status), expected_cycles=expected,
           cycles_to_failure=taken)
    assert passed, f"{lane.failure_text(status)} after {taken} cycles, expected {expected}"


@cocotb.test()
async def word_clock_phases(dut):
    """R4: rx_word_clk at several start phases against clk."""
    period = round(len(dut.tx_word) * 62.5)
    phases = [0, 1, period // 2, period - 1, 13, period // 3]
    missed = []
    for index, phase in enumerate(phases):
        lane, status = await normal_bring_up(dut, typical_parameters(), index % len(dut.tx_word), phase,
                                             seed=SEED + 100 + index)
        if not (status["trained"] and await delivered_ok(lane)):
            missed.append({"phase_ps": phase, "status": status})
        lane.close()
    record("word_clock_phases", not missed, phases_ps=phases, missed=missed)
    assert not missed, missed


# calibration limits

@cocotb.test()
async def trim_out_of_range(dut):
    """A slicer offset beyond the trim range: offset calibration fails at the range end."""
    params = typical_parameters()
    slicers = list(params.slicers)
    slicers[5] = dataclasses.replace(slicers[5], offset=tuple(0.150 for _ in slicers[5].offset))
    params = dataclasses.replace(params, slicers=tuple(slicers))
    lane, status = await normal_bring_up(dut, params, 1, 77)
    trims = [signed(value, 6) for value in lane.codes().trim]
    passed = status["failed"] == 1 and status["step"] == 2 and status["cause"] == 2
    record("trim_out_of_range", passed, outcome=lane.failure_text(status), trims=trims)
    assert passed, status


@cocotb.test()
async def line_dependent_offsets(dut):
    """R16: h1 of 70 mV moves the lines 40 mV from their start, and trim gain follows the line by 5 % per 10 mV."""
    params = with_cursors(typical_parameters(), (0.085, 0.070, 0.007, 0.004, 0.0025))
    raw = (0.048, -0.055, 0.060, -0.045, 0.052, -0.062, 0.040, -0.050)
    slicers = []
    for slicer, offset in zip(params.slicers, raw):
        gains = tuple(3.3e-3 * (1 + 5.0 * (volts - params.mid)) for volts in slicer.line_volts)
        slicers.append(dataclasses.replace(slicer, offset=(offset,) * len(gains), gain_plus=gains, gain_minus=gains))
    params = dataclasses.replace(params, slicers=tuple(slicers))
    lane, status = await normal_bring_up(dut, params, 6, 333)

    first = next((row["trims"] for row in reversed(lane.trace) if row["step"] == 2), None)
    codes = lane.codes()
    final = [signed(value, 6) for value in codes.trim]
    vrefp, vrefn = lane.model.line_volts()
    lines = [vrefp if s % 2 == 0 else vrefn for s in range(8)]

    def residual_steps(trims):
        return [abs(lane.model.residual_mv(s, code, line)) / step_mv(lane.model, s, code, line)
                for s, (code, line) in enumerate(zip(trims, lines))]

    after_first = residual_steps(first) if first else None
    after_second = residual_steps(final)
    moved = first is not None and first != final
    passed = status["trained"] == 1 and moved and max(after_second) <= 1
    record("line_dependent_offsets", passed, outcome="trained" if status["trained"] else lane.failure_text(status),
           first_pass=first, second_pass=final, lines=[codes.code_p, codes.code_n],
           first_pass_residual_steps=[round(s, 2) for s in after_first] if after_first else None,
           residual_steps=[round(s, 2) for s in after_second])
    assert passed, f"first {first}, second {final}, residual steps {after_second}"


@cocotb.test()
async def line_dependent_raw_offsets(dut):
    """R16: raw offsets that follow the line by 0.2 mV a mV, at the typical channel and trim gains."""
    params = typical_parameters()
    slicers = []
    for index, slicer in enumerate(params.slicers):
        slope = 0.20 if index % 2 == 0 else -0.20
        middle = sum(slicer.line_volts) / len(slicer.line_volts)
        offsets = tuple(value + slope * (volts - middle) for value, volts in zip(slicer.offset, slicer.line_volts))
        slicers.append(dataclasses.replace(slicer, offset=offsets))
    params = dataclasses.replace(params, slicers=tuple(slicers))
    lane, status = await normal_bring_up(dut, params, 6, 333)

    first = next((row["trims"] for row in reversed(lane.trace) if row["step"] == 2), None)
    codes = lane.codes()
    final = [signed(value, 6) for value in codes.trim]
    vrefp, vrefn = lane.model.line_volts()
    lines = [vrefp if s % 2 == 0 else vrefn for s in range(8)]
    steps = [abs(lane.model.residual_mv(s, code, line)) / step_mv(lane.model, s, code, line)
             for s, (code, line) in enumerate(zip(final, lines))]
    moved = first is not None and first != final
    passed = status["trained"] == 1 and moved and max(steps) <= 1
    record("line_dependent_raw_offsets", passed,
           outcome="trained" if status["trained"] else lane.failure_text(status), first_pass=first,
           second_pass=final, lines=[codes.code_p, codes.code_n], residual_steps=[round(s, 2) for s in steps])
    assert passed, f"first {first}, second {final}, residual steps {steps}"
