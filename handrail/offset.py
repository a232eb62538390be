import copy
import os
import sys
from concurrent.futures import ProcessPoolExecutor

import numpy as np

from handrail import cost, slicers
from handrail.deck import Corner, cpu_total
from handrail.lane import SLICERS, TRIM_RANGE, code_pins, ladder_volts
from handrail.lanemodel import LINE_HIGH, LINE_LOW

SEEDS = ("1", "2", "3", "4")
SEED_NAME = "offset"
WORKERS_VARIABLE = "SLICER_OFFSET_WORKERS"
DEFAULT_WORKERS = 4

# VREF between the start codes 83 and 65, the middle of the swing
VREF_CODE = 74
LINE_CODES = (LINE_LOW, VREF_CODE, LINE_HIGH)

DECISIONS = 16
HALF = DECISIONS // 2
RAW_SPAN = 0.128
RAW_STEPS = 10
RESIDUAL_SPAN = 0.064
RESIDUAL_STEPS = 9


def reference_lines(vddq):
    """Ladder code and voltage of each line: the bottom and top of the training range, and VREF."""
    return [(code, ladder_volts(code, vddq)) for code in LINE_CODES]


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

def trim_line(corner, folder, seed, line_code, line):
    """Raw offset, calibrated code and residual of the eight slicers at one line, with one mismatch draw.

    A slicer whose offset the trim cannot reach fails the line, naming the seed and line, with the raw offsets.
    """
    corner = copy.copy(corner)
    corner.seed = seed
    where = f"{SEED_NAME}-{seed}, line {line_code} ({line:.4f} V)"
    bank = slicers.Bank(corner, folder, [line] * len(SLICERS), seed_name=SEED_NAME)
    raw = None
    try:
        raw = slicers.bisect_offsets(bank, "raw", [0] * len(SLICERS), np.zeros(len(SLICERS)), RAW_SPAN, RAW_STEPS)
        with bank.search("cal") as search:
            codes, rounds = calibrate(lambda number, codes: search.cal([code_pins(code, 6) for code in codes]))
        residual = slicers.bisect_offsets(bank, "residual", [code_pins(code, 6) for code in codes],
                                          np.zeros(len(SLICERS)), RESIDUAL_SPAN, RESIDUAL_STEPS)
    except RuntimeError as failure:
        known = "" if raw is None else "; raw offsets " + ", ".join(
            f"{slicers.slicer_name(s)} {raw[s] * 1e3:+.2f}" for s in range(len(SLICERS))) + " mV"
        raise RuntimeError(f"{where}: {failure}{known}") from None
    return [{"seed": f"{SEED_NAME}-{seed}", "line_code": int(line_code), "line": float(line),
             "slicer": slicers.slicer_name(s), "raw": float(raw[s]), "code": int(codes[s]),
             "residual": float(residual[s]), "rounds": rounds}
            for s in range(len(SLICERS))]


# results

def checked(records):
    if not records:
        raise ValueError("no slicer results")
    for record in records:
        for key in ("residual", "raw"):
            if not np.isfinite(record.get(key, np.nan)):
                raise ValueError(f"record without a finite {key}: {record!r}")
    return records


def worst(records, key="residual"):
    """The record of the largest magnitude of key, residual unless told."""
    return max(checked(records), key=lambda record: abs(record[key]))


def by_line(records):
    """Records grouped by ladder code, lowest line first."""
    groups = {}
    for record in checked(records):
        groups.setdefault(record["line_code"], []).append(record)
    return dict(sorted(groups.items()))


def worker_count(environ=os.environ):
    text = environ.get(WORKERS_VARIABLE, str(DEFAULT_WORKERS))
    try:
        count = int(text)
    except ValueError:
        raise ValueError(f"{WORKERS_VARIABLE} must be a whole number, got {text!r}") from None
    if count < 1:
        raise ValueError(f"{WORKERS_VARIABLE} must be at least 1, got {count}")
    return count


def print_records(records):
    """Each slicer's raw offset, code and residual, line by line, so the distance to the trim range shows."""
    for line_code, own in by_line(records).items():
        for record in own:
            print(f"line {line_code} ({record['line']:.4f} V), {record['seed']}, slicer {record['slicer']}: raw "
                  f"{record['raw'] * 1e3:+.2f} mV, code {record['code']:+d} of +-{TRIM_RANGE}, residual "
                  f"{record['residual'] * 1e3:+.2f} mV")


def print_summary(records):
    for line_code, own in by_line(records).items():
        residual, raw, code = worst(own), worst(own, "raw"), worst(own, "code")
        print(f"line {line_code} ({own[0]['line']:.4f} V): worst residual {residual['residual'] * 1e3:+.2f} mV "
              f"(slicer {residual['slicer']}, {residual['seed']}), largest raw offset {raw['raw'] * 1e3:+.2f} mV "
              f"(slicer {raw['slicer']}, {raw['seed']}), largest code {code['code']:+d} of +-{TRIM_RANGE} "
              f"(slicer {code['slicer']}, {code['seed']})")
        print(f"offset_after_trim_mv_line{line_code} = {abs(residual['residual']) * 1e3:.2f}")
        print(f"raw_offset_max_mv_line{line_code} = {abs(raw['raw']) * 1e3:.2f}")

    found = worst(records)
    print(f"worst: slicer {found['slicer']}, {found['seed']}, line {found['line_code']} ({found['line']:.4f} V)")
    print(f"offset_after_trim_mv = {abs(found['residual']) * 1e3:.2f}")


def main():
    cost.track()
    corner = Corner()
    jobs = [(seed, code, line) for code, line in reference_lines(corner.vddq) for seed in SEEDS]
    records, failures = [], []
    with ProcessPoolExecutor(max_workers=worker_count()) as pool:
        futures = [pool.submit(trim_line, corner, corner.folder / f"seed{seed}" / f"line{code}", seed, code, line)
                   for seed, code, line in jobs]
        try:
            for future in futures:
                try:
                    records += future.result()
                except RuntimeError as failure:
                    failures.append(str(failure))
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise

    if records:
        print_records(records)

    # no figure after a failed run, because the worst would rest on the other runs alone
    if failures:
        raise RuntimeError(f"{len(failures)} of {len(jobs)} runs of a seed at a line failed:\n" + "\n".join(failures))
    print_summary(records)
    rounds = {(record["seed"], record["line_code"]): record["rounds"] for record in records}
    decisions = sum(RAW_STEPS + count + RESIDUAL_STEPS for count in rounds.values())
    print(f"{decisions} decisions in {3 * len(rounds)} searches, one ngspice process each, "
          f"{sum(rounds.values())} of them calibration steps")
    print(f"ngspice_cpu_s = {cpu_total(corner.folder):.0f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as failure:
        sys.exit(f"slicer_offset: {failure}")
