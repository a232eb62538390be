import math

import numpy as np

from handrail import divider, lane, waves
from handrail.deck import EDGE, WORD, simulate

# registers between duty_det's up and duty_cal: meta and q of synchronizer.sv, instance up_sync of dq_logic.sv
SYNCHRONIZER_STAGES = 2

# estimates, because the flow leaves chop and up untimed (false paths): chop's register to duty_det's pin, and
# the setup and clock uncertainty of the synchronizer's first register
CHOP_LAUNCH = 100e-12
CAPTURE_SETUP = 50e-12

# each change reaches duty_det 50 ps before a rise of its word clock, a short lead that keeps the bound on the
# worst phase (the measured latency and a word) near the true worst; a missed rise shows as a word more. The
# rises count from the first, at divider.WORD_CLOCK_RISE, and the step is the divider bench's
LEAD = 50e-12
CHANGE_RISES = (3, 6)
STOP = divider.WORD_CLOCK_RISE + CHANGE_RISES[-1] * WORD + 1.9 * WORD
STEP = 1e-12

# up is read as a level only outside the middle of the swing
LOW_LEVEL = 0.2
HIGH_LEVEL = 0.8


def chop_wave(vdd):
    """Points of chop's source: 0, then a change ahead of each rise in CHANGE_RISES, alternating."""
    points = [(0.0, 0.0)]
    level = 0.0
    for rise in CHANGE_RISES:
        start = divider.WORD_CLOCK_RISE + rise * WORD - LEAD - EDGE / 2
        level = vdd - level
        points += [(start, vdd - level), (start + EDGE, level)]
    return points


def run(corner, folder, duty):
    """duty_det on the clock path at one duty code, chop changed twice; the latency of each change."""
    deck = divider.clock_deck(corner, duty, chop=chop_wave(corner.vdd))
    data, _ = simulate(corner, deck, folder, STOP, step=STEP, save=["v(chop)", "v(up)", "v(ckword)"],
                       initial=lane.detector_initial(corner, "xduty"))
    t = data["time"]
    if t[-1] < STOP * 0.999:
        raise RuntimeError(f"the chop run stopped at {t[-1] * 1e9:.3f} ns, before {STOP * 1e9:.2f} ns")
    result = measure(t, data["v(chop)"], data["v(up)"], data["v(ckword)"], corner.vdd)
    result["duty"] = duty
    return result


def level(t, wave, instant, vdd):
    value = float(np.interp(instant, t, wave))
    if value < LOW_LEVEL * vdd:
        return 0
    if value > HIGH_LEVEL * vdd:
        return 1
    return None


def measure(t, chop, up, word_clock, vdd, period=WORD):
    """Latency from each chop change to the up that shows the new chop state's decision, and the worst one.

    A change's window runs to the next change or the end of the run; up must sit at one level at the change and
    at the other at the window's end. up's last crossing in the window is when it shows the new decision, which
    started at the last word clock rise before the fall that precedes the crossing, after the change.

    A change that reaches duty_det at any other phase of the word clock meets its deciding rise at most a word
    later than the measured one, so the worst latency over clk's phase is the longest measured one plus a word.
    clk edge 0 changes chop; the synchronizer's first register takes up on the first edge a at least
    CHOP_LAUNCH + worst + CAPTURE_SETUP later, and up_synced shows it on edge a + SYNCHRONIZER_STAGES - 1.
    """
    arrays = [np.asarray(wave, dtype=float) for wave in (t, chop, up, word_clock)]
    t, chop, up, word_clock = arrays
    if any(array.ndim != 1 or array.size != t.size for array in arrays) or t.size < 2:
        raise ValueError("time, chop, up and word clock must be arrays of one length, two points or more")
    if not all(np.isfinite(array).all() for array in arrays) or np.any(np.diff(t) <= 0):
        raise ValueError("the waveforms hold values that are not finite, or time that does not increase")
    if not vdd > 0 or not period > 0:
        raise ValueError(f"vdd and the period must be positive, got {vdd} and {period}")

    middle = vdd / 2
    changes = waves.crossings(t, chop, middle, "both")
    if changes.size == 0:
        raise RuntimeError("chop does not change in the run")
    rises = waves.crossings(t, word_clock, middle, "rise")
    falls = waves.crossings(t, word_clock, middle, "fall")
    if rises.size < 2 or falls.size < 2:
        raise RuntimeError("duty_det's word clock does not toggle in the run")

    found = []
    ends = list(changes[1:]) + [t[-1]]
    for number, (change, end) in enumerate(zip(changes, ends), start=1):
        where = f"chop change {number} at {change * 1e9:.3f} ns"
        before, after = level(t, up, change, vdd), level(t, up, end, vdd)
        if before is None or after is None:
            raise RuntimeError(f"{where}: up sits between levels at the change or at {end * 1e9:.3f} ns")
        if after == before:
            raise RuntimeError(f"{where}: up does not flip, it holds {before} up to {end * 1e9:.3f} ns")

        first = max(int(np.searchsorted(t, change)) - 1, 0)
        last = int(np.searchsorted(t, end, side="right"))
        shown = waves.crossings(t[first:last], up[first:last], middle, "both")[-1]
        earlier_falls = falls[falls < shown]
        decisions = rises[rises < earlier_falls[-1]] if earlier_falls.size else rises[:0]
        if decisions.size == 0:
            raise RuntimeError(f"{where}: up turns at {shown * 1e9:.3f} ns with no word clock decision before it")
        decision = float(decisions[-1])
        if decision <= change:
            raise RuntimeError(f"{where}: up turns at {shown * 1e9:.3f} ns from a decision that started at "
                               f"{decision * 1e9:.3f} ns, before chop changed")
        found.append({"change": float(change), "rising": bool(after), "decision": decision, "shown": float(shown),
                      "lead": decision - change, "delay": shown - decision, "latency": shown - change})

    # a sum that lands on an edge within rounding takes that edge
    worst = max(change["latency"] for change in found) + period
    capture = math.ceil((CHOP_LAUNCH + worst + CAPTURE_SETUP) / period - 1e-9)
    return {"changes": found, "worst": worst, "period": period, "capture_edge": capture,
            "cycles": capture + SYNCHRONIZER_STAGES - 1, "pin_cycles": capture - 1,
            "slack": capture * period - CHOP_LAUNCH - worst - CAPTURE_SETUP}
