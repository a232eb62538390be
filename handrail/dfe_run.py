import sys

import numpy as np

from handrail import align, dfe_stimulus, eye, prbs, waves
from handrail.deck import QUARTER, UI, WORD, Corner, Deck, simulate

PHASES = ["ck0", "ck90", "ck180", "ck270"]
T0 = dfe_stimulus.T0
WORDS = 13
MAX_LATENCY_BITS = 64
STOP = T0 + (WORDS + 1.5) * WORD
DECISION_RESISTANCE = 300
LOGIC_LOAD = 2e-15

# the lane's own rx_dfe and rx_des4to16, at its instance paths xrx.xdfe and xrx.xdes
BACK_END = [
    ".subckt rx_back_end " + " ".join(f"s{k}{side} s{k}{side}b" for k in range(4) for side in "pn") +
    " force0 force1 ck0 ck90 ck180 ck270 " + " ".join(f"w{b}" for b in range(16)) + " rx_word_clk vdd vss",
    "xdfe s0p s0pb s1p s1pb s2p s2pb s3p s3pb s0n s0nb s1n s1nb s2n s2nb s3n s3nb force0 force1 "
    "ck0 ck90 ck180 ck270 d0 d1 d2 d3 vdd vss rx_dfe",
    "xdes d0 d1 d2 d3 ck0 " + " ".join(f"w{b}" for b in range(16)) + " rx_word_clk vdd vss rx_des4to16",
    ".ends rx_back_end",
]


def pattern(count):
    """PRBS7 bits, and slicer pair decisions that give them only through the selection by the previous bit."""
    bits = prbs.prbs7(count)
    sample_classes = dfe_stimulus.band_runs(bits)
    p, n = dfe_stimulus.decisions(sample_classes)
    if not np.array_equal(dfe_stimulus.expected(p, n, np.full(count, dfe_stimulus.NORMAL), previous=bits[0]), bits):
        raise RuntimeError("the in-band pattern does not give its own bits")
    return sample_classes, p, n, bits


def back_end_deck(corner, p, n):
    vdd = corner.vdd
    deck = Deck("* in-band dfe run")
    deck.add(*BACK_END)
    deck.supply("rxcore", "vdd_rx", vdd)
    for k, name in enumerate(PHASES):
        deck.clock(name, name, vdd, QUARTER, T0 + k * UI)

    # each decision pair changes 65 ps after its sampling edge, as the sr latches give it
    resistance = f"{DECISION_RESISTANCE * corner.res_scale:.6g}"
    for k in range(4):
        first = T0 + k * UI + dfe_stimulus.DECIDED
        for side, decided in (("p", p), ("n", n)):
            lane = decided[k::4]
            deck.bits(f"s{k}{side}", f"s{k}{side}", vdd, lane, first, QUARTER, resistance)
            deck.bits(f"s{k}{side}b", f"s{k}{side}b", vdd, 1 - lane, first, QUARTER, resistance)

    deck.code("force0", "force0", vdd, 0)
    deck.code("force1", "force1", vdd, 0)
    ports = (" ".join(f"s{k}{side} s{k}{side}b" for k in range(4) for side in "pn") +
             " force0 force1 " + " ".join(PHASES) + " " + " ".join(f"rw{b}" for b in range(16)) +
             " rx_word_clk vdd_rx 0")
    deck.add(f"xrx {ports} rx_back_end")
    for b in range(16):
        deck.add(f"cload{b} rw{b} 0 {LOGIC_LOAD * corner.cap_scale:.6g}")
    return deck


def received_bits(data, vdd):
    """Word bits read at each falling edge of rx_word_clk, as the lane reads them."""
    t = data["time"]
    falls = waves.crossings(t, data["v(rx_word_clk)"], vdd / 2, "fall")
    if falls.size == 0:
        raise RuntimeError("rx_word_clk never falls")
    words = [[int(eye.sample(t, data[f"v(rw{b})"], [instant])[0] > vdd / 2) for b in range(16)]
             for instant in falls]
    return np.array(words, dtype=np.uint8).reshape(-1)


def compare_words(sent, received, max_lag=MAX_LATENCY_BITS, width=16):
    """Latency and rotation found as the lane finds them, then whole received words compared with the sent bits."""
    sent = np.asarray(sent)
    received = np.asarray(received)
    if received.ndim != 1 or received.size == 0 or received.size % width:
        raise ValueError(f"received bits must be whole {width}-bit words, got {received.size} bits")
    lag = align.find_lag(sent, received, max_lag=max_lag, skip_bits=0)
    compared = align.compare(sent, received, lag, skip_bits=lag + width, width=width)

    # the same whole words as align.compare counts
    first = -(-(lag + width) // width) * width
    stop = compared["bits"] + first
    wrong = (received[first:stop] != sent[first - lag:stop - lag]).reshape(-1, width).any(axis=1)
    return {"words": int(wrong.size), "word_errors": int(np.count_nonzero(wrong)), "bits": compared["bits"],
            "bit_errors": compared["errors"], "latency_bits": lag, "rotation": compared["rotation"],
            "first_sent_bit": first - lag}


def run(corner, folder):
    """In-band run of the lane's rx_dfe and rx_des4to16 at this corner, with force at normal decisions."""
    sample_classes, p, n, sent = pattern(16 * WORDS)
    deck = back_end_deck(corner, p, n)
    save = [f"v(rw{b})" for b in range(16)] + ["v(rx_word_clk)"]
    data, _ = simulate(corner, deck, folder, STOP, save=save)
    result = compare_words(sent, received_bits(data, corner.vdd))

    # in-band samples among the bits compared, each decided only by the previous bit
    first = result["first_sent_bit"]
    result["band_samples"] = int(np.count_nonzero(sample_classes[first:first + result["bits"]] == dfe_stimulus.BAND))
    return result


def main():
    corner = Corner()
    result = run(corner, corner.folder / "dfe_in_band")
    for name, value in result.items():
        print(f"dfe_{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
