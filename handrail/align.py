import numpy as np

PRBS7_PERIOD = 127


def _as_bits(bits, name):
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0:
        raise ValueError(f"{name} must be a non-empty 1-D sequence")
    if not np.isin(bits, (0, 1)).all():
        raise ValueError(f"{name} must hold only 0 and 1")
    return bits.astype(np.uint8)


def find_lag(sent_bits, received_bits, max_lag, skip_bits):
    """Lag L (bits) for which received[j] == sent[j - L] best, 0 <= L <= max_lag.

    Every lag is scored on the same received bits, j from max(skip_bits, max_lag)
    up to the end of the shorter stream, so mismatch counts compare directly.
    The best lag must have at most a quarter of the mismatches of the second
    best, otherwise the stream is taken as unaligned and an error is raised.
    """
    sent = _as_bits(sent_bits, "sent_bits")
    received = _as_bits(received_bits, "received_bits")
    if not 1 <= max_lag < PRBS7_PERIOD:
        raise ValueError(f"max_lag must lie in 1..{PRBS7_PERIOD - 1}, PRBS7 repeats after that")
    if skip_bits < 0:
        raise ValueError(f"skip_bits must not be negative, got {skip_bits}")

    first = max(skip_bits, max_lag)
    stop = min(received.size, sent.size)
    if stop - first < PRBS7_PERIOD:
        raise ValueError(f"only {max(stop - first, 0)} bits overlap, at least {PRBS7_PERIOD} are needed")

    window = received[first:stop]
    mismatches = np.array([np.count_nonzero(window != sent[first - lag:stop - lag])
                           for lag in range(max_lag + 1)])

    best, second = np.argsort(mismatches, kind="stable")[:2]
    if 4 * mismatches[best] > mismatches[second] or mismatches[second] == 0:
        raise ValueError(f"no clear lag: {mismatches[best]} mismatches at lag {best}, "
                         f"{mismatches[second]} at lag {second}")
    return int(best)


def compare(sent_bits, received_bits, lag, skip_bits, width=16):
    sent = _as_bits(sent_bits, "sent_bits")
    received = _as_bits(received_bits, "received_bits")
    if lag < 0 or skip_bits < 0 or width < 1:
        raise ValueError("lag and skip_bits must not be negative and width must be positive")

    # whole received words whose every bit has a sent bit
    first_word = -(-max(skip_bits, lag) // width)
    stop_word = min(received.size, sent.size + lag) // width
    if stop_word <= first_word:
        raise ValueError("no whole received word has a sent bit for every bit")

    j = np.arange(first_word * width, stop_word * width)
    return {
        "errors": int(np.count_nonzero(received[j] != sent[j - lag])),
        "bits": int(j.size),
        "latency_bits": int(lag),
        "rotation": int(lag % width),
        "latency_words": int(lag // width),
    }
