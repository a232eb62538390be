import dataclasses
import json
import os
import random

import cocotb
from cocotb.triggers import ClockCycles, FallingEdge

from handrail.chop_latency import SYNCHRONIZER_STAGES
from handrail.lanemodel import LINE_HIGH, typical_parameters
from harness import BRING_UP_LIMIT, STATUS, Lane, out_folder, signed

SEED = 7
CHECK_BITS = 4096
TRAINING_BUDGET_UI = 17800
TRAINING_LIMIT_UI = 20000
MISSION_WORDS = 64
LADDER_STEP = 0.6 * 0.7 / 127

# registers, CTRL bits and the STATUS lock bit
CTRL = 0x00
ERRORS = 0x02
BITS = 0x03
CHECK_BITS_REGISTER = 0x04
TRIM_FIRST = 0x08
DUTY = 0x10
CODE_P = 0x11
CODE_N = 0x12
MODE = 0x13
START = 0x1
PRBS31 = 0x2
USER = 0x4
OVERRIDE = 0x8
LOCKED = 0x8

# the recurrences, as the bits n - a and n - b that give bit n
PRBS7_TAPS = (6, 7)
PRBS31_TAPS = (28, 31)

LARGEST_CHECK_BITS = 0xFFFF
SWITCH_READS = 128

# ERRORS and BITS take the checker's totals through a repeating handshake of a few cycles, so a count read
# after a wait can lag it by one round trip
SNAPSHOT_CYCLES = 16

# detector_latency_cycles at ss, whose chop run is the slowest (1601.6 ps at clk's worst phase), from
# `signoff sim signoff/dq_slice.toml model --corner ss` on 2026-12-21; tt and ff give 3 as well
DETECTOR_LATENCY_CYCLES = 3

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


def pin_faults(*lanes):
    return [fault for lane in lanes for fault in lane.pin_faults()]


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
    errors = await lane.read(ERRORS)
    bits = await lane.read(BITS)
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
        "pins": not lane.pin_faults(),
    }
    record("normal", all(checks.values()), outcome=lane.failure_text(status) if status["failed"] else "trained",
           training_ui=status["ui"], budget_ui=TRAINING_BUDGET_UI,
           limit_ui=TRAINING_LIMIT_UI, trims=trims, optimum_trims=best_trims, duty=duty, optimum_duty=best_duty,
           code_p=codes.code_p, code_n=codes.code_n, optimum_ladder=[best_p, best_n], errors=errors, bits=bits,
           missed=[name for name, ok in checks.items() if not ok], pin_faults=lane.pin_faults()[:5])
    assert all(checks.values()), f"normal bring-up: {[name for name, ok in checks.items() if not ok]}"


# failures the sequencer must flag

@cocotb.test()
async def closed_eye(dut):
    """Main cursor buried in noise: bring-up fails with its cause."""
    params = with_cursors(typical_parameters(), (0.004, 0.002), noise_rms=0.030)
    lane, status = await normal_bring_up(dut, params, 3, 137)
    faults = pin_faults(lane)
    passed = status["failed"] == 1 and status["trained"] == 0 and status["cause"] != 0 and not faults
    record("closed_eye", passed, outcome=lane.failure_text(status) if status["failed"] else "trained",
           training_ui=status["ui"], pin_faults=faults[:5])
    assert passed, f"closed eye ended {status}"


@cocotb.test()
async def rare_isi(dut):
    """S1: medians well apart, inner eye closed by residual ISI and crosstalk on rare patterns.

    At full strength the closure can hit often enough that lock never succeeds; at 0.9 of it the errors are rare
    enough that lock passes on a clean stretch and only the PRBS check catches them.
    """
    outcomes = {}
    passed = True
    lanes = []
    for strength in (1.0, 0.9):
        params = with_cursors(
            typical_parameters(),
            (0.060, 0.030) + tuple(strength * h for h in (0.014, -0.012, 0.010, -0.008, 0.006, 0.004)),
            crosstalk=((0.008 * strength, 0.003 * strength), (-0.008 * strength, -0.003 * strength)),
            noise_rms=0.003)
        lane, status = await normal_bring_up(dut, params, 5, 411)
        levels = await lane.levels()
        outcomes[strength] = {"outcome": lane.failure_text(status) if status["failed"] else "trained",
                              "levels": levels, "training_ui": status["ui"]}
        passed &= status["failed"] == 1 and status["trained"] == 0
        if strength < 1.0:
            passed &= status["step"] == 8 and status["cause"] == 6
        lane.close()
        lanes.append(lane)
    faults = pin_faults(*lanes)
    passed &= not faults
    record("rare_isi", passed, outcomes=outcomes, pin_faults=faults[:5])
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
    faults = pin_faults(lane)
    passed = status["trained"] == 1 and abs(h1_codes - true_h1) <= 1 and not faults
    record("post_cursors", passed, h1_codes=h1_codes, true_h1_codes=round(true_h1, 2), code_p=codes.code_p,
           code_n=codes.code_n, levels=levels,
           outcome="trained" if status["trained"] else lane.failure_text(status), training_ui=status["ui"],
           pin_faults=faults[:5])
    assert passed, f"trained h1 {h1_codes} codes against {true_h1:.2f}"


@cocotb.test()
async def stuck_patterns(dut):
    """R2: all zeros, all ones and inverted data each end with the failure flag."""
    width = len(dut.tx_word)
    mask = (1 << width) - 1
    outcomes = {}
    training_ui = {}
    lanes = []
    for name, transform in [("zeros", lambda word: 0), ("ones", lambda word: mask),
                            ("inverted", lambda word: ~word & mask)]:
        lane, status = await normal_bring_up(dut, typical_parameters(), 2, 300, tx_transform=transform)
        outcomes[name] = lane.failure_text(status) if status["failed"] else "trained"
        training_ui[name] = status["ui"]
        lane.close()
        lanes.append(lane)
    faults = pin_faults(*lanes)
    passed = all(text.startswith("failed") for text in outcomes.values()) and not faults
    record("stuck_patterns", passed, outcomes=outcomes, training_ui=training_ui, pin_faults=faults[:5])
    assert passed, outcomes


@cocotb.test()
async def rotations(dut):
    """R2: every word rotation ends with delivered words equal to sent words."""
    rng = random.Random(SEED + 1)
    width = len(dut.tx_word)
    missed = []
    training_ui = []
    lanes = []
    for rotation in range(width):
        lane, status = await normal_bring_up(dut, typical_parameters(), rotation, phase_for(dut, rng),
                                             seed=SEED + rotation)
        training_ui.append(status["ui"])
        if not (status["trained"] and await delivered_ok(lane)):
            missed.append({"rotation": rotation, "status": status})
        lane.close()
        lanes.append(lane)
    faults = pin_faults(*lanes)
    record("rotations", not missed and not faults, rotations=width, missed=missed, training_ui=training_ui,
           pin_faults=faults[:5])
    assert not missed and not faults, (missed, faults[:5])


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
    faults = pin_faults(lane)
    passed = (status["failed"] == 1 and status["step"] == 2 and status["cause"] == 1 and taken == expected
              and not faults)
    record("stopped_word_clock", passed, outcome=lane.failure_text(status), expected_cycles=expected,
           cycles_to_failure=taken, training_ui=status["ui"], pin_faults=faults[:5])
    assert passed, f"{lane.failure_text(status)} after {taken} cycles, expected {expected}"


@cocotb.test()
async def word_clock_phases(dut):
    """R4: rx_word_clk at several start phases against clk."""
    period = round(len(dut.tx_word) * 62.5)
    phases = [0, 1, period // 2, period - 1, 13, period // 3]
    missed = []
    training_ui = []
    lanes = []
    for index, phase in enumerate(phases):
        lane, status = await normal_bring_up(dut, typical_parameters(), index % len(dut.tx_word), phase,
                                             seed=SEED + 100 + index)
        training_ui.append(status["ui"])
        if not (status["trained"] and await delivered_ok(lane)):
            missed.append({"phase_ps": phase, "status": status})
        lane.close()
        lanes.append(lane)
    faults = pin_faults(*lanes)
    record("word_clock_phases", not missed and not faults, phases_ps=phases, missed=missed, training_ui=training_ui,
           pin_faults=faults[:5])
    assert not missed and not faults, (missed, faults[:5])


@cocotb.test()
async def detector_latency(dut):
    """R24: up as late as on transistors at the worst corner, and a cycle later: trained, duty at the optimum."""
    delay = DETECTOR_LATENCY_CYCLES - SYNCHRONIZER_STAGES
    outcomes = {}
    passed = True
    lanes = []
    for cycles in (delay, delay + 1):
        params = dataclasses.replace(typical_parameters(), detector_delay_cycles=cycles)
        lane, status = await normal_bring_up(dut, params, 11, 377)
        duty = signed(lane.codes().duty, 5)
        best = lane.model.optimum_duty()
        duty_cycles = lane.step_started.get(2, 0) - lane.step_started.get(1, 0)
        outcomes[cycles] = {"outcome": lane.failure_text(status) if status["failed"] else "trained", "duty": duty,
                            "optimum_duty": best, "duty_cycles": duty_cycles, "training_ui": status["ui"]}
        passed &= status["trained"] == 1 and abs(duty - best) <= 1
        lane.close()
        lanes.append(lane)
    faults = pin_faults(*lanes)
    passed &= not faults
    record("detector_latency", passed, latency_cycles=DETECTOR_LATENCY_CYCLES, delays=outcomes, pin_faults=faults[:5])
    assert passed, (outcomes, faults[:5])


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
    faults = pin_faults(lane)
    passed = status["failed"] == 1 and status["step"] == 2 and status["cause"] == 2 and not faults
    record("trim_out_of_range", passed, outcome=lane.failure_text(status), trims=trims, training_ui=status["ui"],
           pin_faults=faults[:5])
    assert passed, status


@cocotb.test()
async def line_bounds(dut):
    """Main cursor 180 mV puts L01 above code 112 and L00 below 16: VREFP stops at 112, a ladder clamp in lms."""
    params = with_cursors(typical_parameters(), (0.180, 0.035, 0.007, 0.004, 0.0025))
    lane, status = await normal_bring_up(dut, params, 4, 289)
    codes = [(row["code_p"], row["code_n"]) for row in lane.trace if row["step"] == 5]
    reached = [max(p for p, _ in codes), min(n for _, n in codes)] if codes else None
    faults = pin_faults(lane)
    passed = (status["failed"] == 1 and status["step"] == 5 and status["cause"] == 4 and reached is not None
              and reached[0] == LINE_HIGH and not faults)
    record("line_bounds", passed, outcome=lane.failure_text(status) if status["failed"] else "trained",
           lms_codes_reached=reached, training_ui=status["ui"], pin_faults=faults[:5])
    assert passed, f"{lane.failure_text(status)}, lms codes reached {reached}, {faults[:5]}"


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
    faults = pin_faults(lane)
    passed = status["trained"] == 1 and moved and max(after_second) <= 1 and not faults
    record("line_dependent_offsets", passed, outcome="trained" if status["trained"] else lane.failure_text(status),
           first_pass=first, second_pass=final, lines=[codes.code_p, codes.code_n], levels=await lane.levels(),
           training_ui=status["ui"],
           first_pass_residual_steps=[round(s, 2) for s in after_first] if after_first else None,
           residual_steps=[round(s, 2) for s in after_second], pin_faults=faults[:5])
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
    faults = pin_faults(lane)
    passed = status["trained"] == 1 and moved and max(steps) <= 1 and not faults
    record("line_dependent_raw_offsets", passed,
           outcome="trained" if status["trained"] else lane.failure_text(status), first_pass=first,
           second_pass=final, lines=[codes.code_p, codes.code_n], residual_steps=[round(s, 2) for s in steps],
           training_ui=status["ui"], pin_faults=faults[:5])
    assert passed, f"first {first}, second {final}, residual steps {steps}"


# register modes

def follows(words, width, taps):
    bits = [(word >> j) & 1 for word in words for j in range(width)]
    return all(bits[n] == bits[n - taps[0]] ^ bits[n - taps[1]] for n in range(taps[1], len(bits)))


def run_of(words, run):
    """Offset at which run appears in words, or None."""
    for first in range(len(words) - len(run) + 1):
        if words[first:first + len(run)] == run:
            return first
    return None


@cocotb.test()
async def prbs31_user_data(dut):
    """CTRL bits 1 and 2: bring-up on PRBS31, then tx_word carries tx_data and rx_data delivers it."""
    width = len(dut.tx_word)
    rng = random.Random(SEED + 200)
    lane = Lane(dut, typical_parameters(), rotation=rng.randrange(width), seed=SEED + 200,
                phase_ps=phase_for(dut, rng))
    await lane.start()

    # the registers leave reset two clk edges after rst_n
    await ClockCycles(dut.clk, 4)
    await lane.write(CTRL, PRBS31 | START)
    status = await lane.bring_up(BRING_UP_LIMIT)
    errors = await lane.read(ERRORS)
    bits = await lane.read(BITS)
    control = await lane.read(CTRL)
    checked = lane.sent[-CHECK_BITS // width:]

    # user words on tx_data from here on
    user_words = []

    async def drive_user_words():
        while True:
            await FallingEdge(dut.clk)
            word = rng.getrandbits(width)
            user_words.append(word)
            dut.tx_data.value = word

    driver = cocotb.start_soon(drive_user_words())
    await lane.write(CTRL, PRBS31 | USER)
    control_user = await lane.read(CTRL)
    await ClockCycles(dut.clk, 16)
    delivered = await lane.collect(MISSION_WORDS)
    carried = lane.sent[-MISSION_WORDS:]
    driver.cancel()

    faults = pin_faults(lane)
    checks = {
        "trained": status["trained"] == 1,
        "PRBS31 read back": control == PRBS31,
        "PRBS31 sent": follows(checked, width, PRBS31_TAPS) and any(checked),
        "check error-free": errors == 0 and bits >= CHECK_BITS,
        "user data read back": control_user == PRBS31 | USER,
        "tx_word carries tx_data": run_of(user_words, carried) is not None,
        "rx_data delivers tx_data": len(delivered) == MISSION_WORDS and run_of(user_words, delivered) is not None,
        "pins": not faults,
    }
    record("prbs31_user_data", all(checks.values()),
           outcome=lane.failure_text(status) if status["failed"] else "trained", training_ui=status["ui"],
           errors=errors, bits=bits, missed=[name for name, ok in checks.items() if not ok], pin_faults=faults[:5])
    assert all(checks.values()), [name for name, ok in checks.items() if not ok]


@cocotb.test()
async def override(dut):
    """CTRL bit 3: the code pins carry the written override values and read back; clearing it returns the loops'."""
    lane = Lane(dut, typical_parameters(), rotation=3, seed=SEED + 300, phase_ps=211)
    await lane.start()
    await ClockCycles(dut.clk, 16)

    # values no loop gives this early, the lines outside the training bounds
    trims = [0b000101, 0b100011, 0b011111, 0b111111, 0b000000, 0b100001, 0b010000, 0b101010]
    values = {DUTY: 0b10110, CODE_P: 120, CODE_N: 9, MODE: 0b0110}
    for slicer, value in enumerate(trims):
        await lane.write(TRIM_FIRST + slicer, value)
    for address, value in values.items():
        await lane.write(address, value)
    await lane.write(CTRL, OVERRIDE)
    await ClockCycles(dut.clk, 2)
    codes = lane.codes()
    read_back = {address: await lane.read(address) for address in [CTRL, *values]}
    read_trims = [await lane.read(TRIM_FIRST + slicer) for slicer in range(8)]

    # the loops still sit at their start codes with the termination on
    await lane.write(CTRL, 0)
    await ClockCycles(dut.clk, 2)
    after = lane.codes()

    faults = pin_faults(lane)
    checks = {
        "trim pins": list(codes.trim) == trims,
        "duty pins": codes.duty == values[DUTY],
        "code pins": (codes.code_p, codes.code_n) == (values[CODE_P], values[CODE_N]),
        "mode pins": (codes.force, codes.cal, codes.odt_en) == (0b10, 1, 0),
        "read back": read_trims == trims and read_back == {CTRL: OVERRIDE, **values},
        "loops' pins after": (after.code_p, after.code_n, after.odt_en) == (83, 65, 1),
        "pins": not faults,
    }
    record("override", all(checks.values()), read_back={hex(address): value for address, value in read_back.items()},
           read_trims=read_trims, missed=[name for name, ok in checks.items() if not ok], pin_faults=faults[:5])
    assert all(checks.values()), [name for name, ok in checks.items() if not ok]


# mode changes and long checks

async def lock_reads(lane, wanted, reads):
    """Cycle at which STATUS first reads the checker's lock as wanted, within reads reads, or None."""
    for _ in range(reads):
        if bool(await lane.read(STATUS) & LOCKED) == wanted:
            return lane.cycle
    return None


@cocotb.test()
async def prbs_mode_switch(dut):
    """R28: PRBS31, then PRBS7 again, written into CTRL after a PRBS7 bring-up: the checker relocks, no errors."""
    width = len(dut.tx_word)
    rng = random.Random(SEED + 400)
    lane, status = await normal_bring_up(dut, typical_parameters(), rng.randrange(width), phase_for(dut, rng),
                                         seed=SEED + 400)
    errors_trained = await lane.read(ERRORS)
    switches = {}
    passed = status["trained"] == 1 and errors_trained == 0
    for name, control, taps in (("PRBS31", PRBS31, PRBS31_TAPS), ("PRBS7", 0, PRBS7_TAPS)):
        written = lane.cycle
        await lane.write(CTRL, control)
        dropped = await lock_reads(lane, False, SWITCH_READS)
        relocked = await lock_reads(lane, True, SWITCH_READS) if dropped is not None else None
        bits_relocked = await lane.read(BITS)
        await ClockCycles(dut.clk, CHECK_BITS // width + SNAPSHOT_CYCLES)
        errors = await lane.read(ERRORS)
        bits = await lane.read(BITS)
        control_read = await lane.read(CTRL)
        sent = lane.sent[-CHECK_BITS // width:]
        delivered = await delivered_ok(lane)
        checks = {
            "mode read back": control_read == control,
            "mode sent": follows(sent, width, taps) and any(sent),
            "lock dropped": dropped is not None,
            "relocked": relocked is not None,
            "bits counted after the relock": bits - bits_relocked >= CHECK_BITS,
            "no errors counted": errors == 0,
            "delivered words equal sent words": delivered,
        }
        switches[name] = {"dropped_after_cycles": None if dropped is None else dropped - written,
                          "relocked_after_cycles": None if relocked is None else relocked - written,
                          "errors": errors, "bits": bits, "bits_after_relock": bits - bits_relocked,
                          "missed": [check for check, ok in checks.items() if not ok]}
        passed &= all(checks.values())
    faults = pin_faults(lane)
    passed &= not faults
    record("prbs_mode_switch", passed, outcome=lane.failure_text(status) if status["failed"] else "trained",
           training_ui=status["ui"], errors_trained=errors_trained, switches=switches, pin_faults=faults[:5])
    assert passed, (switches, faults[:5])


@cocotb.test()
async def longest_check(dut):
    """R29: CHECK_BITS at 65535, the most it holds: the check outlasts the default's time-out and trains."""
    width = len(dut.tx_word)
    rng = random.Random(SEED + 500)
    lane = Lane(dut, typical_parameters(), rotation=rng.randrange(width), seed=SEED + 500,
                phase_ps=phase_for(dut, rng))
    await lane.start()

    # the registers leave reset two clk edges after rst_n, and the check reads CHECK_BITS when it begins
    await ClockCycles(dut.clk, 4)
    await lane.write(CHECK_BITS_REGISTER, LARGEST_CHECK_BITS)
    read_back = await lane.read(CHECK_BITS_REGISTER)
    status = await lane.bring_up(BRING_UP_LIMIT)
    await ClockCycles(dut.clk, SNAPSHOT_CYCLES)
    errors = await lane.read(ERRORS)
    bits = await lane.read(BITS)
    check_cycles = lane.ended_cycle - lane.step_started[8] if 8 in lane.step_started else None
    least_cycles = LARGEST_CHECK_BITS // width

    faults = pin_faults(lane)
    checks = {
        "read back": read_back == LARGEST_CHECK_BITS,
        "trained": status["trained"] == 1 and status["failed"] == 0,
        "whole count checked": check_cycles is not None and check_cycles >= least_cycles,
        "check error-free": errors == 0 and bits == LARGEST_CHECK_BITS,
        "pins": not faults,
    }
    record("longest_check", all(checks.values()),
           outcome=lane.failure_text(status) if status["failed"] else "trained", training_ui=status["ui"],
           check_bits=read_back, check_cycles=check_cycles, default_timeout_cycles=TIMEOUTS_16["check"] * 16 // width,
           errors=errors, bits=bits, missed=[name for name, ok in checks.items() if not ok], pin_faults=faults[:5])
    assert all(checks.values()), [name for name, ok in checks.items() if not ok]
