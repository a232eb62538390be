import numpy as np


def delivered_power(v, i):
    # ngspice counts source current positive into the + node from the circuit
    return -np.asarray(v, dtype=float) * np.asarray(i, dtype=float)


def energy(t, p, t0, t1):
    t = np.asarray(t, dtype=float)
    p = np.asarray(p, dtype=float)
    if t.ndim != 1 or t.shape != p.shape or t.size < 2:
        raise ValueError("t and p must be 1-D and of equal length of at least 2")
    if not (np.isfinite(t).all() and np.isfinite(p).all()):
        raise ValueError("t or p holds NaN or infinity")
    if not (np.diff(t) > 0).all():
        raise ValueError("t is not strictly increasing")
    if not t[0] <= t0 < t1 <= t[-1]:
        raise ValueError(f"window {t0:g} to {t1:g} is empty or leaves {t[0]:g} to {t[-1]:g}")

    inside = (t > t0) & (t < t1)
    tw = np.concatenate(([t0], t[inside], [t1]))
    pw = np.interp(tw, t, p)
    return float(np.sum((pw[1:] + pw[:-1]) / 2 * np.diff(tw)))


def energy_per_bit_pj(joules, bits):
    if not np.isfinite(joules):
        raise ValueError(f"energy is not finite: {joules}")
    if isinstance(bits, bool) or int(bits) != bits or bits < 1:
        raise ValueError(f"bits must be a positive whole number, got {bits!r}")
    return joules / bits * 1e12
