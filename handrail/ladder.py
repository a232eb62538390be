import numpy as np

from handrail import waves
from handrail.deck import Deck, simulate
from handrail.lane import ladder_code

STEP_CODES = 30
RISE_AT = 20e-9
FALL_AT = 120e-9
STOP = 220e-9

CODE_EDGE = 10e-12

# points that hold a code for 300 ps after its edge, so the step stays short while the switch trees move; a run
# without them stops on a code node just after the step back
HOLD_POINTS = [20e-12 * k for k in range(1, 16)]


def code_source(deck, name, high, levels):
    """A code pin that takes levels[0] until RISE_AT, levels[1] until FALL_AT and levels[2] after."""
    points = [(0.0, levels[0])]
    for instant, (before, after) in ((RISE_AT, levels[:2]), (FALL_AT, levels[1:])):
        points += [(instant, before), (instant + CODE_EDGE, after)]
        points += [(instant + CODE_EDGE + hold, after) for hold in HOLD_POINTS]
    text = " ".join(f"{t:.6g} {high * level:.6g}" for t, level in points)
    deck.add(f"vc{name} {name}_src 0 pwl({text})", f"rc{name} {name}_src {name} 1k")


def ladder_block(corner, folder):
    """VREFP's settling after a 30-code step up and back, each as a 63 % time constant."""
    vddq = corner.vddq
    low = ladder_code(0.75 * vddq, vddq)
    high = low + STEP_CODES
    quiet = ladder_code(0.75 * vddq - 0.03, vddq)

    deck = Deck("* ladder settling")
    deck.supply("core", "vdd_rx", corner.vdd)
    deck.supply("ref", "vddq_ref", vddq)
    for b in range(7):
        code_source(deck, f"code_p{b}", corner.vdd, [(low >> b) & 1, (high >> b) & 1, (low >> b) & 1])
        deck.code(f"code_n{b}", f"code_n{b}", corner.vdd, (quiet >> b) & 1)
    pins = " ".join(f"code_p{b}" for b in range(7)) + " " + " ".join(f"code_n{b}" for b in range(7))
    deck.add(f"xrx.xref {pins} vrefp vrefn vdd_rx vddq_ref 0 vref_ladder",
             f"cslicersp vrefp 0 {12e-15 * corner.cap_scale:.6g}", f"cslicersn vrefn 0 {12e-15 * corner.cap_scale:.6g}")

    data, _ = simulate(corner, deck, folder, STOP, step=0.5e-9, save=["v(vrefp)"])
    return settling(data["time"], data["v(vrefp)"])


def settling(t, v):
    """63 % time constants of the step up at RISE_AT and back at FALL_AT."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size < 4 or t[-1] < STOP * 0.99 or not np.isfinite(v).all():
        raise ValueError("the ladder run is short or holds non-finite values")
    before, top, after = np.interp([RISE_AT - 1e-9, FALL_AT - 1e-9, STOP - 1e-9], t, v)
    if not top - before > 0.05:
        raise RuntimeError(f"VREFP moved {1e3 * (top - before):.1f} mV on a {STEP_CODES}-code step")
    rising = (t > RISE_AT) & (t < FALL_AT)
    falling = t > FALL_AT
    rise = waves.crossings(t[rising], v[rising], before + 0.632 * (top - before), "rise")
    fall = waves.crossings(t[falling], v[falling], top - 0.632 * (top - after), "fall")
    if rise.size == 0 or fall.size == 0:
        raise RuntimeError("VREFP does not reach 63 % of its step")
    return {"rise_tau": float(rise[0] - RISE_AT), "fall_tau": float(fall[0] - FALL_AT),
            "tau": float(max(rise[0] - RISE_AT, fall[0] - FALL_AT)), "swing": float(top - before)}
