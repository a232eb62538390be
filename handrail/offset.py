import copy
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from handrail import slicers
from handrail.deck import Corner
from handrail.lane import SLICERS, TRIM_RANGE, code_pins, ladder_code, ladder_volts

SEEDS = ("1", "2", "3", "4")
SEED_NAME = "offset"
LINE_SHIFTS = (-0.12, 0.0, 0.12)
WORKERS_VARIABLE = "SLICER_OFFSET_WORKERS"
DEFAULT_WORKERS = 4

DECISIONS = 16
HALF = DECISIONS // 2
RAW_SPAN = 0.128
RAW_STEPS = 10
RESIDUAL_SPAN = 0.064
RESIDUAL_STEPS = 9


def reference_lines(vddq):
    """Ladder taps nearest VREF - 120 mV, VREF and VREF + 120 mV, VREF at 0.75 x VDDQ."""
    return [ladder_volts(ladder_code(0.75 * vddq + shift, vddq), vddq) for shift in LINE_SHIFTS]


# the logic's offset calibration

def offset_cal(limit=TRIM_RANGE):
    """Generator of the codes offset_cal tries for one slicer, sent the count of ones out of 16 at each.

    From code 0 it steps one code a measurement, up while the majority says the threshold lies below the line,
    until the majority turns. Of the last two codes it keeps the one whose 16 decisions split more evenly, and
    the code before the turn when both split alike. Returns the code it keeps.
    """
    code, direction, spread = 0, None, None
    while True:
        ones = yield code
        if not 0 <= ones <= DECISIONS:
            raise ValueError(f"{ones} ones out of {DECISIONS} decisions")
        decision = ones > HALF
        distance = abs(ones - HALF)
        if direction is not None and decision != direction:
            if spread <= distance:
                code += -1 if direction else 1
            return code
        direction = decision if direction is None else direction
        if code == (limit if direction else -limit):
            raise RuntimeError(f"the decision does not turn within the trim range (+-{limit})")
        code += 1 if direction else -1
        spread = distance


def calibrate(decide, count=len(SLICERS), limit=TRIM_RANGE):
    """Codes the logic's calibration keeps for each slicer, all slicers measured together.

    decide(round, codes) gives one cal-mode decision per slicer for a list of signed codes, 1 where the
    threshold lies below the line. Transient simulation is noiseless, so one decision stands for all 16.
    Returns the codes and the number of measurements.
    """
    searches = [offset_cal(limit) for _ in range(count)]
    probes = [next(search) for search in searches]
    found = [None] * count
    rounds = 0
    while any(code is None for code in found):
        codes = [probe if code is None else code for probe, code in zip(probes, found)]
        decided = np.asarray(decide(rounds, codes))
        if decided.shape != (count,) or not np.isin(decided, (0, 1)).all():
            raise RuntimeError(f"measurement {rounds} gave {decided!r}, not one 0 or 1 per slicer")
        rounds += 1
        for s, search in enumerate(searches):
            if found[s] is not None:
                continue
            try:
                probes[s] = search.send(DECISIONS * int(decided[s]))
            except StopIteration as done:
                found[s] = done.value
            except RuntimeError as failure:
                raise RuntimeError(f"slicer {slicers.slicer_name(s)}: {failure}") from None
    return found, rounds


# one seed at one line on transistors

def trim_line(corner, folder, seed, line):
    """Raw offset, calibrated code and residual of the eight slicers at one line, with one mismatch draw."""
    corner = copy.copy(corner)
    corner.seed = seed
    bank = slicers.Bank(corner, folder, [line] * len(SLICERS), seed_name=SEED_NAME)
    zero = [0] * len(SLICERS)
    raw = slicers.bisect_offsets(bank, "raw", zero, np.zeros(len(SLICERS)), RAW_SPAN, RAW_STEPS)
    codes, rounds = calibrate(lambda number, codes: bank.cal(f"cal/step{number}",
                                                             [code_pins(code, 6) for code in codes]))
    pins = [code_pins(code, 6) for code in codes]
    residual = slicers.bisect_offsets(bank, "residual", pins, np.zeros(len(SLICERS)), RESIDUAL_SPAN,
                                      RESIDUAL_STEPS)
    return [{"seed": f"{SEED_NAME}-{seed}", "line": float(line), "slicer": slicers.slicer_name(s),
             "raw": float(raw[s]), "code": int(codes[s]), "residual": float(residual[s]), "rounds": rounds}
            for s in range(len(SLICERS))]


def worst(records):
    """The record of the largest residual magnitude."""
    if not records:
        raise ValueError("no slicer results")
    for record in records:
        if not np.isfinite(record.get("residual", np.nan)):
            raise ValueError(f"record without a finite residual: {record!r}")
    return max(records, key=lambda record: abs(record["residual"]))


def worker_count(environ=os.environ):
    text = environ.get(WORKERS_VARIABLE, str(DEFAULT_WORKERS))
    try:
        count = int(text)
    except ValueError:
        raise ValueError(f"{WORKERS_VARIABLE} must be a whole number, got {text!r}") from None
    if count < 1:
        raise ValueError(f"{WORKERS_VARIABLE} must be at least 1, got {count}")
    return count


def main():
    corner = Corner()
    lines = reference_lines(corner.vddq)
    jobs = [(seed, index, line) for seed in SEEDS for index, line in enumerate(lines)]
    with ProcessPoolExecutor(max_workers=worker_count()) as pool:
        futures = [pool.submit(trim_line, corner, corner.folder / f"seed{seed}" / f"line{index}", seed, line)
                   for seed, index, line in jobs]
        try:
            records = [record for future in futures for record in future.result()]
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise

    for record in records:
        print(f"{record['seed']}, line {record['line']:.4f} V, slicer {record['slicer']}: raw "
              f"{record['raw'] * 1e3:+.2f} mV, code {record['code']:+d}, residual {record['residual'] * 1e3:+.2f} mV")
    found = worst(records)
    print(f"worst: slicer {found['slicer']}, {found['seed']}, line {found['line']:.4f} V")
    print(f"offset_after_trim_mv = {abs(found['residual']) * 1e3:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as failure:
        sys.exit(f"slicer_offset: {failure}")
