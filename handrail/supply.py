import numpy as np

from handrail import prbs, waves
from handrail.deck import UI, Deck, simulate
from handrail.lane import NEIGHBOUR_STATES, add_channel, tx_initial

SUPPLY_BITS = 400
SETTLE_BITS = 100
VICTIM_STATE = 0x7F


def supply_block(corner, folder, bits=SUPPLY_BITS):
    """The eight drivers of the byte through the TX package: die rails against the board while they switch.

    The victim's own driver is fed by a predriver from a PRBS7 source here, not by its serializer, because only
    its current in the shared package matters.
    """
    if bits <= SETTLE_BITS + 127:
        raise ValueError(f"a supply run needs more than {SETTLE_BITS + 127} bits, got {bits}")
    deck = Deck("* supply")
    pad = f"{180e-15 * corner.cap_scale:.6g}"
    deck.supply("pkg", "vddq_board", corner.vddq)
    deck.supply("vcore", "vdd_v", corner.vdd)
    deck.bits("vin", "v_in", corner.vdd, prbs.prbs7(bits + 64, VICTIM_STATE), 40e-12, UI)
    deck.add("xpkg vddq_board 0 vddq_die vss_die tx_package",
             "xvpre v_in v_pun v_pd vdd_v 0 tx_predriver",
             "xvdrv v_pun v_pd dq_near vddq_die vss_die pod_driver",
             f"cpadtx dq_near 0 {pad}")
    neighbours = [prbs.prbs7(bits + 64, state) for state in NEIGHBOUR_STATES]
    add_channel(deck, corner, neighbours, 40e-12)
    deck.supply("termv", "vddq_t", corner.vddq)
    deck.add("xterm dq_far odt vddq_t 0 rx_term", f"vodt odt 0 {corner.vdd:.6g}")

    stop = 40e-12 + bits * UI
    data, _ = simulate(corner, deck, folder, stop, save=["v(vss_die)", "v(vddq_die)", "v(dq_far)"],
                       initial=tx_initial(corner))
    t, far = data["time"], data["v(dq_far)"]
    settled = t > 40e-12 + SETTLE_BITS * UI
    if np.count_nonzero(settled) < 100:
        raise RuntimeError("the supply run holds too few points after settling")
    middle = 0.5 * (far[settled].max() + far[settled].min())
    centre = (waves.circular_mean(waves.crossings(t[settled], far[settled], middle, "both"), UI) + UI / 2) % UI

    rails = data["v(vddq_die)"][settled] - data["v(vss_die)"][settled]
    return {"time": t, "ground": data["v(vss_die)"], "centre": centre, "first": 40e-12 + SETTLE_BITS * UI,
            "bits": bits - SETTLE_BITS, "ground_range": (float(data["v(vss_die)"][settled].min()),
                                                     float(data["v(vss_die)"][settled].max())),
            "rails_range": (float(rails.min()), float(rails.max()))}


def victim_noise(supply, pulse, step, ui):
    """Supply noise at the victim's far pad at its eye centre, one sample a bit.

    The die rails move together, so the victim's driver reference moves with the die ground whichever leg is on,
    and the far pad sees that movement through the victim's channel like a change of the source. Most of it is a
    spike at each edge, which the channel smooths, so the ground is filtered by the channel's step response (built
    from the one-UI pulse response) before it is sampled.
    """
    per_ui = round(ui / step)
    pulse = np.asarray(pulse, dtype=float)
    if pulse.ndim != 1 or pulse.size < 2 * per_ui or not np.isfinite(pulse).all():
        raise ValueError("the pulse response must be a finite 1-D array of two UI or more")
    time = np.asarray(supply["time"], dtype=float)
    ground = np.asarray(supply["ground"], dtype=float)
    if ground.size != time.size or not np.isfinite(ground).all():
        raise ValueError("the die ground samples are missing or not finite")

    # step response of the source-to-pad path
    response = np.zeros(pulse.size)
    for shift in range(0, pulse.size, per_ui):
        response[shift:] += pulse[:pulse.size - shift]

    grid = np.arange(supply["first"], time[-1], step)
    movement = np.interp(grid, time, ground)
    movement -= movement.mean()

    # the step response holds its last value past the end of the pulse
    final = response[-1]
    filtered = np.convolve(np.diff(movement, prepend=movement[0]), response - final)[:grid.size]
    filtered += final * movement

    # drop the filter's start, where the ground before the grid is missing
    begin = grid[0] + pulse.size * step
    first = begin + (supply["centre"] - begin) % ui
    instants = np.arange(first, grid[-1], ui)
    if instants.size < 64:
        raise ValueError(f"the supply run leaves {instants.size} bits after the filter's start, too few")
    return np.interp(instants, grid, filtered)
