import numpy as np


def _finite_vector(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise ValueError(f"{name} must be a non-empty 1-D sequence")
    if not np.isfinite(values).all():
        raise ValueError(f"{name} holds NaN or infinity")
    return values


def sample(t, v, instants):
    t = _finite_vector(t, "t")
    v = _finite_vector(v, "v")
    instants = _finite_vector(instants, "instants")
    if t.size != v.size or t.size < 2:
        raise ValueError(f"t and v must have the same length of at least 2, got {t.size} and {v.size}")
    if not (np.diff(t) > 0).all():
        raise ValueError("t is not strictly increasing")
    if instants.min() < t[0] or instants.max() > t[-1]:
        raise ValueError(f"instants from {instants.min():g} to {instants.max():g} "
                         f"leave the waveform span {t[0]:g} to {t[-1]:g}")

    return np.interp(instants, t, v)


def _bits(values, name, size):
    values = np.asarray(values)
    if values.shape != (size,) or not np.isin(values, (0, 1)).all():
        raise ValueError(f"{name} must hold {size} values of 0 or 1")
    return values.astype(bool)


def inner_eye(samples, bits, previous_bits, vrefp, vrefn):
    v = _finite_vector(samples, "samples")
    ones = _bits(bits, "bits", v.size)
    after_one = _bits(previous_bits, "previous_bits", v.size)
    vrefp = np.broadcast_to(np.asarray(vrefp, dtype=float), v.shape)
    vrefn = np.broadcast_to(np.asarray(vrefn, dtype=float), v.shape)
    if not (np.isfinite(vrefp).all() and np.isfinite(vrefn).all()):
        raise ValueError("vrefp or vrefn holds NaN or infinity")
    if ones.all() or not ones.any():
        raise ValueError("the eye needs at least one 1 and one 0")

    # the dfe picks the threshold from the previous decision
    threshold = np.where(after_one, vrefp, vrefn)
    one_margin = np.min(v[ones] - threshold[ones])
    zero_margin = np.min(threshold[~ones] - v[~ones])
    return {
        "height": float(one_margin + zero_margin),
        "one_margin": float(one_margin),
        "zero_margin": float(zero_margin),
    }
