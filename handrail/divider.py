import argparse
import os
import sys
from concurrent.futures import ProcessPoolExecutor

import numpy as np

from handrail import cores, cost, lane
from handrail.deck import UI, Corner, Deck, simulate
from handrail.lane import PHASES, T0

SEEDS = 16
EXTRACTION_CODES = (-4, 4)
DUTY_RANGE = 15
SAMPLES = 4
REVERSALS = 2
WORKERS = "DIVIDER_WORKERS"

STEP = 1e-12
STOP = 5e-9
CHOP_RISE = 3.6e-9
WORD_CLOCK_RISE = 1e-9
SPACING_START = 2e-9
SETTLED = (2e-9, 5e-9)

# the comparator decides while ck is high and its flop shows the decision from the falling edge on, so
# each decision is read 900 ps after the rising edge that starts it, one in each chop state
DECISIONS = {0: 3e-9, 1: 4e-9}
DECISION_READ = 0.9e-9
AVERAGE_WINDOW = 0.3e-9

# each phase drives two slicer clock pins (3.35 fF each by input charge at tt) and 2 fF of dfe latches and wire
SLICER_LOAD = 6.7e-15
DFE_LOAD = 2e-15


def clock_deck(corner, duty, chop=None):
    """WCK bench source, trace, pads and terminations, wck_rx, clk_div2, four loaded clk_buf and duty_det.

    chop is the pwl of chop's source as (time, volts) pairs, one rise at CHOP_RISE if not given.
    """
    vdd, vddq = corner.vdd, corner.vddq
    deck = Deck("* divider")
    for name, node, volts in [("clk", "vdd_clk", vdd), ("core", "vdd_core", vdd), ("wckterm", "vddq_wck", vddq),
                              ("wckpre", "vdd_wckpre", vdd), ("wckdrv", "vddq_wckdrv", vddq)]:
        deck.supply(name, node, volts)

    # wck pair, driven and ended as dq
    lane.add_wck(deck, corner, T0)
    for name in ["wck", "wckb"]:
        deck.add(f"xterm{name} {name}_far odt_en vddq_wck 0 rx_term")

    pins = lane.code_pins(duty, 5)
    codes = {"odt_en": 1, **{f"duty{b}": (pins >> b) & 1 for b in range(5)}}
    for name, level in codes.items():
        deck.code(name, name, vdd, level)

    deck.add("xwck wck_far wckb_far duty0 duty1 duty2 duty3 duty4 ck8 ck8b vdd_clk 0 wck_rx",
             "xdiv ck8 ck8b i ib q qb vdd_clk 0 clk_div2")
    for phase, source in zip(PHASES, ["i", "q", "ib", "qb"]):
        load = SLICER_LOAD + DFE_LOAD * corner.cap_scale
        deck.add(f"xbuf{phase} {source} {phase} vdd_clk 0 clk_buf",
                 f"cload{phase} {phase} 0 {load:.6g}",
                 f"xinput{phase} {phase} {phase}_true {phase}_complement vdd_core 0 clock_input")

    # duty_det, its comparator on a bench word clock, chop raised while ck is low between the two decisions
    deck.clock("ckword", "ckword", vdd, 16 * UI, WORD_CLOCK_RISE)
    if chop is None:
        chop = [(0.0, 0.0), (CHOP_RISE, 0.0), (CHOP_RISE + 10e-12, vdd)]
    points = " ".join(f"{time:.6g} {volts:.6g}" for time, volts in chop)
    deck.add(f"vchop chop_src 0 pwl({points})",
             "rchop chop_src chop 1k",
             "xduty ck0 ck180 ck90 ck270 chop ckword up vdd_clk 0 duty_det",
             f"cup up 0 {2e-15 * corner.cap_scale:.6g}")
    return deck


def run_code(corner, folder, seed, duty):
    """One clock-path run at a duty code: phase spacings, duty error and duty_det in both chop states."""
    deck = clock_deck(corner, duty)
    save = [f"v({name})" for name in PHASES] + [f"v({name})" for name in DETECTOR_NODES]
    data, _ = simulate(corner, deck, folder, STOP, step=STEP, save=save, seed_name=f"divider-{seed}",
                       initial=lane.detector_initial(corner, "xduty"))
    return measure_run(data, corner.vdd)


DETECTOR_NODES = ["up", "xduty.inp", "xduty.inn", "xduty.pulse", "xduty.gap"]


def measure_run(data, vdd):
    """Every period checked, spacings after SPACING_START, and duty_det in each chop state.

    For each chop state: the comparator's input (inn less inp) before its decision, the decision, and the input
    that the averages settle to, from the mean of the gates' outputs over whole periods. The averages start at
    half the supply and are not settled within the run, so the extraction takes the decisions against the
    input they saw and the code dependence from the settled input.
    """
    missing = [name for name in ["time"] + [f"v({node})" for node in DETECTOR_NODES] + [f"v({p})" for p in PHASES]
               if name not in data]
    if missing:
        raise RuntimeError(f"the run saved no {', '.join(missing)}")
    t = data["time"]
    if t[-1] < STOP * 0.999:
        raise RuntimeError(f"the run stopped at {t[-1] * 1e9:.3f} ns, before {STOP * 1e9:.1f} ns")

    rises = {}
    for name in PHASES:
        edges = lane.checked_rises(t, data[f"v({name})"], vdd, name)
        rises[name] = edges[edges > SPACING_START]
    spacing = lane.phase_spacing(rises)

    settled = mean_over(t, data["v(xduty.gap)"] - data["v(xduty.pulse)"], *SETTLED)
    detector = {}
    difference = data["v(xduty.inn)"] - data["v(xduty.inp)"]
    for chop, instant in DECISIONS.items():
        window = (t > instant - AVERAGE_WINDOW) & (t <= instant)
        level = data["v(up)"][np.searchsorted(t, instant + DECISION_READ)]
        if vdd * 0.2 < level < vdd * 0.8:
            raise RuntimeError(f"up sits at {level:.2f} V after the decision at {instant * 1e9:.1f} ns")
        detector[chop] = {"input": float(np.mean(difference[window])), "up": int(level > vdd / 2),
                          "settled": settled if chop == 0 else -settled}
    return {"spacing": spacing, "duty_error": lane.duty_error(spacing), "detector": detector}


def mean_over(t, wave, start, stop):
    inside = (t >= start) & (t <= stop)
    if inside.sum() < 2:
        raise RuntimeError(f"no samples from {start * 1e9:.2f} to {stop * 1e9:.2f} ns")
    return float(np.trapezoid(wave[inside], t[inside]) / (t[inside][-1] - t[inside][0]))


class Extraction:
    """Duty error and duty_det's input, each linear in the code, from runs at two codes.

    The comparator decides up = 1 where its input (inn less inp) exceeds its own offset. The offset is taken as
    zero where the four observed decisions allow it, and otherwise as the value they allow nearest zero.
    """

    def __init__(self, runs):
        if len(runs) != 2:
            raise ValueError(f"the extraction needs runs at two codes, got {sorted(runs)}")
        (self.low, low), (self.high, high) = sorted(runs.items())
        span = self.high - self.low
        self.error_step = (high["duty_error"] - low["duty_error"]) / span
        self.error_low = low["duty_error"]
        self.input_low = {chop: low["detector"][chop]["settled"] for chop in (0, 1)}
        self.input_step = {chop: (high["detector"][chop]["settled"] - low["detector"][chop]["settled"]) / span
                           for chop in (0, 1)}

        above, below = [], []
        for run in (low, high):
            for chop in (0, 1):
                observed = run["detector"][chop]
                (above if observed["up"] else below).append(observed["input"])
        upper = min(above) if above else None
        lower = max(below) if below else None
        if upper is not None and lower is not None and lower >= upper:
            raise RuntimeError(f"duty_det's decisions contradict each other: up at {upper * 1e3:.1f} mV of input "
                               f"and not at {lower * 1e3:.1f} mV")
        self.offset = 0.0
        if lower is not None and lower > 0:
            self.offset = lower
        if upper is not None and upper < 0:
            self.offset = upper

    def duty_error(self, code):
        return self.error_low + self.error_step * (code - self.low)

    def detector_input(self, code, chop):
        return self.input_low[chop] + self.input_step[chop] * (code - self.low)

    def up(self, code, chop):
        return int(self.detector_input(code, chop) > self.offset)


def duty_calibration(up, duty_range=DUTY_RANGE):
    """The duty_cal loop with a noiseless detector: up(code, chop) -> 0 or 1.

    Returns (code, finished, codes visited). Each code takes SAMPLES decisions at chop 0 and SAMPLES at chop 1;
    up ^ chop asks for a higher code, a sum within one of SAMPLES is balanced, and the loop ends there or at its
    second reversal, and fails at either end of the range.
    """
    code, direction, reversals = 0, None, 0
    visited = [0]
    while True:
        total = SAMPLES * (up(code, 0) ^ 0) + SAMPLES * (up(code, 1) ^ 1)
        raise_code = total > SAMPLES + 1
        balanced = SAMPLES - 1 <= total <= SAMPLES + 1
        reversal = direction is not None and raise_code != direction
        if balanced or reversal and reversals == REVERSALS - 1:
            return code, True, visited
        if (code == duty_range) if raise_code else (code == -duty_range):
            return code, False, visited
        code += 1 if raise_code else -1
        direction = raise_code
        if reversal:
            reversals += 1
        visited.append(code)


def worst_error(spacings):
    """Largest distance of any phase spacing from one UI, and the index of the run that holds it."""
    if not spacings:
        raise ValueError("no spacings to judge")
    errors = [max(abs(value - UI) for value in spacing) for spacing in spacings]
    worst = int(np.argmax(errors))
    return errors[worst], worst


def extract(corner, folder, seed, code):
    return run_code(corner, folder / f"seed{seed:02d}" / f"code{code:+d}", seed, code)


def main():
    argparse.ArgumentParser(description="divider quadrature error with the duty loop, 16 mismatch seeds").parse_args()
    cost.track()
    corner = Corner()
    folder = corner.folder
    workers = int(os.environ.get(WORKERS, str(cores.cores())))
    seeds = range(1, SEEDS + 1)
    failures = []

    with ProcessPoolExecutor(max_workers=workers) as pool:
        jobs = {(seed, code): pool.submit(extract, corner, folder, seed, code)
                for seed in seeds for code in EXTRACTION_CODES}
        runs, found, checks = {}, {}, {}
        for seed in seeds:
            try:
                runs[seed] = {code: jobs[seed, code].result() for code in EXTRACTION_CODES}
                model = Extraction(runs[seed])
                code, finished, visited = duty_calibration(model.up)
                if not finished:
                    raise RuntimeError(f"the duty loop ran into the end of the range at {code:+d}")
                found[seed] = (code, visited, model)
                checks[seed] = pool.submit(extract, corner, folder, seed, code)
            except (RuntimeError, ValueError, OSError) as failure:
                failures.append(f"seed {seed}: {failure}")

        spacings = {}
        for seed, job in checks.items():
            try:
                check = job.result()
            except (RuntimeError, ValueError, OSError) as failure:
                failures.append(f"seed {seed}: check run: {failure}")
                continue
            spacings[seed] = check["spacing"]
            code, visited, model = found[seed]
            extracted = " ".join(f"{c:+d}: {runs[seed][c]['duty_error'] * 1e12:+.2f} ps up "
                                 f"{runs[seed][c]['detector'][0]['up']}{runs[seed][c]['detector'][1]['up']}"
                                 for c in EXTRACTION_CODES)
            agrees = all(check["detector"][chop]["up"] == model.up(code, chop) for chop in (0, 1))
            print(f"seed {seed:2d}: {extracted}; detector offset {model.offset * 1e3:+.1f} mV; loop "
                  f"{' '.join(f'{c:+d}' for c in visited)}; check at {code:+d}: duty error "
                  f"{check['duty_error'] * 1e12:+.2f} ps, up {check['detector'][0]['up']}{check['detector'][1]['up']}"
                  f"{'' if agrees else ' (model said otherwise)'}, spacings "
                  + " ".join(f"{value * 1e12:.2f}" for value in check["spacing"]) + " ps")

    for failure in failures:
        print(f"divider failed: {failure}", file=sys.stderr)
    if failures or not spacings:
        sys.exit(1)
    worst, index = worst_error(list(spacings.values()))
    print(f"worst seed {list(spacings)[index]}, {len(spacings)} seeds at {corner.name}, every period of every run checked")
    print(f"quadrature_error_ps = {worst * 1e12:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as failure:
        print(f"bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
