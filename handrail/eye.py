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


def inner_width(sweep, offsets, bits, previous_bits, vrefp, vrefn):
    """Span of sampling offset around zero over which every sample lies on its side of its selected threshold.

    sweep[i, j] is the line of sample i at offsets[j] from its own sampling instant, and offsets rise through
    zero. Each end is where the worst margin over the samples crosses zero, interpolated between offsets. A
    sample already on the wrong side at zero gives a width of 0; an eye still open at either end of the sweep
    fails, because its end is not seen.
    """
    offsets = _finite_vector(offsets, "offsets")
    if offsets.size < 3 or not (np.diff(offsets) > 0).all():
        raise ValueError("offsets must rise and hold at least three values")
    zero = np.flatnonzero(offsets == 0)
    if zero.size != 1:
        raise ValueError("offsets must hold zero")
    sweep = np.asarray(sweep, dtype=float)
    if sweep.ndim != 2 or sweep.shape[1] != offsets.size or sweep.shape[0] == 0:
        raise ValueError(f"sweep must hold one row of {offsets.size} values a sample, got shape {sweep.shape}")
    if not np.isfinite(sweep).all():
        raise ValueError("sweep holds NaN or infinity")
    count = sweep.shape[0]
    ones = _bits(bits, "bits", count)
    after_one = _bits(previous_bits, "previous_bits", count)
    vrefp = np.broadcast_to(np.asarray(vrefp, dtype=float), (count,))
    vrefn = np.broadcast_to(np.asarray(vrefn, dtype=float), (count,))
    if not (np.isfinite(vrefp).all() and np.isfinite(vrefn).all()):
        raise ValueError("vrefp or vrefn holds NaN or infinity")
    if ones.all() or not ones.any():
        raise ValueError("the eye needs at least one 1 and one 0")

    # worst margin at each offset
    threshold = np.where(after_one, vrefp, vrefn)[:, None]
    margin = np.where(ones[:, None], sweep - threshold, threshold - sweep).min(axis=0)
    centre = int(zero[0])
    if margin[centre] <= 0:
        return {"width": 0.0, "early": 0.0, "late": 0.0}

    closed = np.flatnonzero(margin <= 0)
    before, after = closed[closed < centre], closed[closed > centre]
    if before.size == 0 or after.size == 0:
        raise ValueError(f"the eye is still open at the end of the sweep, {offsets[0]:g} to {offsets[-1]:g}")

    def crossing(shut, open_):
        share = margin[open_] / (margin[open_] - margin[shut])
        return float(offsets[open_] + share * (offsets[shut] - offsets[open_]))

    early = crossing(before[-1], before[-1] + 1)
    late = crossing(after[0], after[0] - 1)
    return {"width": late - early, "early": early, "late": late}
