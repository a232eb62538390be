import operator

import numpy as np


def _lfsr(count, state, length, tap):
    # b[n] = b[n - tap] xor b[n - length], state bit 0 is the newest bit
    if count < 1:
        raise ValueError(f"count must be at least 1, got {count}")
    if not 0 < state < 1 << length:
        raise ValueError(f"state must be a nonzero {length}-bit value, got {state:#x}")

    bits = np.empty(length + count, dtype=np.uint8)
    bits[:length] = [(state >> (length - 1 - k)) & 1 for k in range(length)]

    # a block of tap bits depends only on earlier blocks
    for start in range(length, length + count, tap):
        stop = min(start + tap, length + count)
        bits[start:stop] = bits[start - tap:stop - tap] ^ bits[start - length:stop - length]
    return bits[length:]


def prbs7(count, state=0x7F):
    return _lfsr(count, state, 7, 6)


def prbs31(count, state=0x7FFFFFFF):
    return _lfsr(count, state, 31, 28)


def _check_width(width):
    if isinstance(width, bool) or not isinstance(width, (int, np.integer)) or not 1 <= width <= 64:
        raise ValueError(f"width must be an integer from 1 to 64, got {width!r}")


def pack_words(bits, width=16):
    _check_width(width)
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0:
        raise ValueError("bits must be a non-empty 1-D sequence")
    if not np.isin(bits, (0, 1)).all():
        raise ValueError("bits must be 0 or 1")
    if bits.size % width:
        raise ValueError(f"{bits.size} bits do not fill whole {width}-bit words")

    weights = [1 << k for k in range(width)]
    return [sum(w for w, b in zip(weights, word) if b) for word in bits.reshape(-1, width).tolist()]


def unpack_words(words, width=16):
    _check_width(width)
    words = [operator.index(w) for w in words]
    if not words:
        raise ValueError("no words to unpack")
    if any(not 0 <= w < 1 << width for w in words):
        raise ValueError(f"a word does not fit in {width} bits")

    return np.array([(w >> k) & 1 for w in words for k in range(width)], dtype=np.uint8)
