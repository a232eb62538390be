import numpy as np


def crossings(t, v, level, direction="rise"):
    """Times where v crosses level, linearly interpolated."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size < 2 or t.size != v.size:
        raise ValueError("waveform needs matching time and value arrays of two points or more")
    if np.any(np.isnan(v)) or np.any(np.diff(t) <= 0):
        raise ValueError("waveform has NaN values or time that does not increase")

    above = v >= level
    if direction == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif direction == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    elif direction == "both":
        index = np.nonzero(above[:-1] != above[1:])[0]
    else:
        raise ValueError(f"unknown direction {direction!r}")

    v0, v1 = v[index], v[index + 1]
    return t[index] + (level - v0) / (v1 - v0) * (t[index + 1] - t[index])


def circular_mean(times, period):
    """Mean phase of event times modulo period, in [0, period)."""
    times = np.asarray(times, dtype=float)
    if times.size == 0:
        raise ValueError("no events to average")
    angle = 2 * np.pi * times / period
    mean = np.angle(np.mean(np.exp(1j * angle)))
    return (mean / (2 * np.pi) * period) % period

