import argparse
import sys
from collections import Counter
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from handrail import align, energy, eye, prbs, waves
from handrail.deck import QUARTER, UI, WORD, Corner, Deck, node_voltages, simulate

T0 = 200e-12
LANE_WORDS = 26
MAX_LATENCY_BITS = 96
SLICERS = [(k, side) for k in range(4) for side in "pn"]
PHASES = ["ck0", "ck90", "ck180", "ck270"]
TRIM_RANGE = 31
NEIGHBOUR_STATES = [0x01, 0x13, 0x25, 0x37, 0x49, 0x5B, 0x6D]


def ladder_code(volts, vddq):
    code = round((volts - 0.4 * vddq) / (0.6 * vddq / 127))
    return int(min(max(code, 0), 127))


def ladder_volts(code, vddq):
    return 0.4 * vddq + code * 0.6 * vddq / 127


def trim_bits(code):
    magnitude = abs(int(code))
    if magnitude > TRIM_RANGE:
        raise ValueError(f"trim code {code} outside +-{TRIM_RANGE}")
    return [(magnitude >> b) & 1 for b in range(5)] + [1 if code < 0 else 0]


def duty_bits(code):
    magnitude = abs(int(code))
    return [(magnitude >> b) & 1 for b in range(4)] + [1 if code < 0 else 0]


# tx half and channel

def tx_words(count):
    return prbs.pack_words(prbs.prbs7(16 * count), 16)


def add_tx(deck, corner, words):
    vdd = corner.vdd
    for k, name in enumerate(PHASES):
        deck.clock(name, f"tck{k}", vdd, QUARTER, T0 + k * UI)
    deck.clock("wordclk", "word_clk", vdd, 16 * UI, T0)

    bits = np.array([prbs.unpack_words([w], 16) for w in words])
    for i in range(16):
        deck.bits(f"d{i}", f"d{i}", vdd, bits[:, i], T0 - WORD / 2, WORD)

    deck.supply("txcore", "vdd_tx", vdd)
    deck.supply("pkg", "vddq_board", corner.vddq)
    deck.add("xpkg vddq_board 0 vddq_die vss_die tx_package",
             "vsense_drv vddq_die vddq_drv 0",
             "xtx " + " ".join(f"d{i}" for i in range(16)) +
             " word_clk tck0 tck1 tck2 tck3 dq_near vdd_tx 0 vddq_drv vss_die dq_tx",
             f"cpadtx dq_near 0 {180e-15 * corner.cap_scale:.6g}")


def add_channel(deck, corner, neighbour_bits=None, launch=None):
    vdd, vddq = corner.vdd, corner.vddq
    pad = f"{180e-15 * corner.cap_scale:.6g}"
    deck.supply("mem", "vddq_mem", vddq)
    deck.add("xch a_near dq_near b_near a_far dq_far b_far 0 dq_trace3",
             f"cpadrx dq_far 0 {pad}")

    names = ["a", "b", "n3", "n4", "n5", "n6", "n7"]
    deck.supply("nbcore", "vdd_nb", vdd)
    for j, name in enumerate(names):
        near = f"{name}_near" if j < 2 else f"{name}_pad"
        if neighbour_bits is None:
            deck.add(f"vq{name} {name}_in 0 0")
        else:
            deck.bits(f"{name}in", f"{name}_in", vdd, neighbour_bits[j], launch, UI)
        deck.add(f"xnbpre{name} {name}_in {name}_pun {name}_pd vdd_nb 0 tx_predriver",
                 f"xnb{name} {name}_pun {name}_pd {near} vddq_die vss_die pod_driver",
                 f"cpad{name} {near} 0 {pad}")
        if j < 2:
            deck.add(f"rfar{name} {name}_far vddq_mem 40", f"cpadfar{name} {name}_far 0 {pad}")
        else:
            deck.add(f"rload{name} {near} vddq_mem 40")


# rx half

def rx_codes(settings):
    codes = {"odt_en": 1, "cal": settings.get("cal", 0)}
    for b, level in enumerate(duty_bits(settings["duty"])):
        codes[f"duty{b}"] = level
    for b in range(7):
        codes[f"code_p{b}"] = (settings["code_p"] >> b) & 1
        codes[f"code_n{b}"] = (settings["code_n"] >> b) & 1
    force = settings.get("force", 0)
    codes["force0"], codes["force1"] = force & 1, force >> 1
    for (k, side), code in zip(SLICERS, settings["trim"]):
        for b, level in enumerate(trim_bits(code)):
            codes[f"t{k}{side}{b}"] = level
    return codes


def add_rx(deck, corner, settings, wck_rise):
    vdd, vddq = corner.vdd, corner.vddq
    pad = f"{180e-15 * corner.cap_scale:.6g}"
    for name, node, volts in [("rxcore", "vdd_rx", vdd), ("rxclk", "vdd_clk", vdd), ("term", "vddq_term", vddq),
                              ("wckterm", "vddq_wck", vddq), ("ladder", "vddq_ref", vddq),
                              ("wckpre", "vdd_wckpre", vdd), ("wckdrv", "vddq_wckdrv", vddq)]:
        deck.supply(name, node, volts)

    # wck pair, driven and ended as dq
    deck.clock("wck", "wck_in", vdd, 2 * UI, wck_rise)
    deck.clock("wckb", "wckb_in", vdd, 2 * UI, wck_rise + UI)
    for name in ["wck", "wckb"]:
        deck.add(f"xpre{name} {name}_in {name}_pun {name}_pd vdd_wckpre 0 tx_predriver",
                 f"xdrv{name} {name}_pun {name}_pd {name}_near vddq_wckdrv 0 pod_driver",
                 f"cpad{name}n {name}_near 0 {pad}",
                 f"xtr{name} {name}_near {name}_far 0 wck_trace",
                 f"cpad{name}f {name}_far 0 {pad}")

    codes = rx_codes(settings)
    for name, level in codes.items():
        deck.code(name, name, vdd, level)

    trims = " ".join(f"t{k}{side}{b}" for k in range(4) for side in "pn" for b in range(6))
    ports = ("dq_far wck_far wckb_far odt_en duty0 duty1 duty2 duty3 duty4 cal " + trims + " " +
             " ".join(f"code_p{b}" for b in range(7)) + " " + " ".join(f"code_n{b}" for b in range(7)) +
             " force0 force1 " + " ".join(f"rw{b}" for b in range(16)) +
             " rx_word_clk vdd_rx vdd_clk vddq_term vddq_wck vddq_ref 0")
    deck.add(f"xrx {ports} dq_rx")
    for b in range(16):
        deck.add(f"cload{b} rw{b} 0 {2e-15 * corner.cap_scale:.6g}")


def rx_initial(corner, settings):
    """Start values of the reference lines, whose 1 pF would take tens of ns to charge."""
    return {"xrx.vrefp": ladder_volts(settings["code_p"], corner.vddq),
            "xrx.vrefn": ladder_volts(settings["code_n"], corner.vddq)}


def tx_initial(corner):
    return {"vddq_die": corner.vddq, "xpkg.vddq_via": corner.vddq, "xpkg.decap": 0.0}


# block runs

def run_launch(corner, folder):
    """TX launch: levels and eye crossings at the far pad, neighbours quiet."""
    words = tx_words(12)
    deck = Deck("* launch")
    add_tx(deck, corner, words)
    add_channel(deck, corner)
    deck.supply("termq", "vddq_t", corner.vddq)
    deck.add("xterm dq_far odt vddq_t 0 rx_term", f"vodt odt 0 {corner.vdd:.6g}")
    stop = T0 + 12 * WORD
    data, _ = simulate(corner, deck, folder, stop, save=["v(dq_far)", "v(dq_near)"], initial=tx_initial(corner))

    t, far, near = data["time"], data["v(dq_far)"], data["v(dq_near)"]
    settled = t > T0 + 3 * WORD
    middle = 0.5 * (far[settled].max() + far[settled].min())
    edges = waves.crossings(t[settled], far[settled], middle, "both")
    centre = (waves.circular_mean(edges, UI) + UI / 2) % UI

    near_middle = 0.5 * (near[settled].max() + near[settled].min())
    near_edges = waves.crossings(t[settled], near[settled], near_middle, "both")
    launch_phase = waves.circular_mean(near_edges, UI)

    # bits at the far pad against the sent stream
    sent = prbs.unpack_words(words, 16)
    first = T0 + ((centre - T0) % UI)
    instants = first + UI * np.arange(int((stop - first) / UI))
    values = eye.sample(t, far, instants)
    received = (values > middle).astype(np.uint8)
    lag = align.find_lag(sent, received, max_lag=60, skip_bits=0)
    index = np.arange(lag + 1, len(instants))
    bit, previous = sent[index - lag], sent[index - lag - 1]
    level = {(p, b): values[index][(previous == p) & (bit == b)].mean() for p in (0, 1) for b in (0, 1)}
    vref = 0.5 * (level[(1, 0)] + level[(0, 1)])
    h1 = 0.5 * (level[(1, 1)] - level[(0, 1)])
    return {"centre": centre, "launch_phase": launch_phase, "levels": level, "vref": vref, "h1": h1,
            "first_bit_time": instants[lag], "launch_errors": align.compare(sent, received, lag, lag)["errors"]}


def run_clock(corner, folder, settings):
    """RX clock path: slicer clock edges against the wck source edges."""
    deck = Deck("* clock")
    deck.supply("dqbias", "dq_bias", settings["vref"])
    deck.add("rdqbias dq_bias dq_far 40")
    add_rx(deck, corner, settings, wck_rise=T0)
    stop = T0 + 3e-9
    save = [f"v(xrx.{name})" for name in PHASES] + ["v(xrx.vrefp)", "v(xrx.vrefn)"]
    data, _ = simulate(corner, deck, folder, stop, save=save, initial=rx_initial(corner, settings))

    t = data["time"]
    late = t > stop - 1e-9
    phases = {}
    for name in PHASES:
        rises = waves.crossings(t[late], data[f"v(xrx.{name})"][late], corner.vdd / 2, "rise")
        if rises.size < 2:
            raise RuntimeError(f"slicer clock {name} does not toggle")
        phases[name] = waves.circular_mean(rises - T0, UI)
    return {"phases": phases, "vrefp": data["v(xrx.vrefp)"][-1], "vrefn": data["v(xrx.vrefn)"][-1]}


# slicer extraction on the lane's own receiver instances

def slicer_deck(corner, refs, offsets, trims, cal):
    """Eight slicers at the lane's instance paths, each with its own input and reference."""
    vdd = corner.vdd
    ports = []
    body = []
    for (k, side), code in zip(SLICERS, trims):
        name = f"{k}{side}"
        ports += [f"dq{name}", f"ref{name}", f"ck{name}", f"q{name}", f"qb{name}"]
        body.append(f"xsl{name} ck{name} dq{name} ref{name} cal " + " ".join(f"t{name}{b}" for b in range(6)) +
                    f" q{name} qb{name} vdd vss rx_slicer")
    trim_ports = [f"t{k}{side}{b}" for k, side in SLICERS for b in range(6)]
    deck = Deck("* slicer extraction")
    deck.add(f".subckt slicer_bank {' '.join(ports + trim_ports)} cal vdd vss", *body, ".ends slicer_bank")

    deck.supply("rxcore", "vdd_rx", vdd)
    deck.code("cal", "cal", vdd, cal)
    for (k, side), ref, offset, code in zip(SLICERS, refs, offsets, trims):
        name = f"{k}{side}"
        deck.add(f"vref{name} refs{name} 0 {ref:.6g}", f"rref{name} refs{name} ref{name} 1k",
                 f"cref{name} ref{name} 0 {1e-12 * corner.cap_scale:.6g}",
                 f"vdq{name} dqs{name} 0 {ref + offset:.6g}", f"rdq{name} dqs{name} dq{name} 20",
                 f"cdq{name} dq{name} 0 {180e-15 * corner.cap_scale:.6g}")
        deck.clock(f"ck{name}", f"ck{name}", vdd, QUARTER, SAMPLE_EDGE)
        for b, level in enumerate(trim_bits(code)):
            deck.code(f"t{name}{b}", f"t{name}{b}", vdd, level)
    ports_top = " ".join(ports + trim_ports)
    deck.add(f"xrx {ports_top} cal vdd_rx 0 slicer_bank")
    return deck


SAMPLE_EDGE = 100e-12
READ_AT = SAMPLE_EDGE + 150e-12


def decisions(corner, folder, refs, offsets, trims, cal, settled):
    """One evaluation of each slicer, started from its settled precharge state."""
    deck = slicer_deck(corner, refs, offsets, trims, cal)
    initial = dict(settled)
    for (k, side), ref, offset in zip(SLICERS, refs, offsets):
        name = f"{k}{side}"
        level = ref if cal else ref + offset
        initial.update({f"ref{name}": ref, f"dq{name}": ref + offset, f"dqs{name}": ref + offset,
                        f"xrx.xsl{name}.inn": ref, f"xrx.xsl{name}.inp": level})
    save = [f"v({node}{k}{side})" for k, side in SLICERS for node in ("q", "qb")]
    data, draws = simulate(corner, deck, folder, READ_AT + 10e-12, step=1e-12, save=save, initial=initial)
    t = data["time"]
    out = []
    for k, side in SLICERS:
        q = eye.sample(t, data[f"v(q{k}{side})"], [READ_AT])[0]
        qb = eye.sample(t, data[f"v(qb{k}{side})"], [READ_AT])[0]
        if abs(q - qb) < 0.5 * corner.vdd:
            raise RuntimeError(f"slicer {k}{side} undecided at the read instant ({q:.3f} V, {qb:.3f} V)")
        out.append(1 if q > qb else 0)
    return np.array(out)


def bisect_offsets(corner, folder, refs, trims, span, steps):
    """Input-referred offset of each slicer in data mode: dq - ref where its decision flips."""
    zero = np.zeros(len(SLICERS))
    settled, _ = simulate(corner, slicer_deck(corner, refs, zero, trims, 0), f"{folder}/op", None)
    settled = node_voltages(settled)

    low = np.full(len(SLICERS), -span)
    high = np.full(len(SLICERS), span)
    for step in range(steps):
        middle = 0.5 * (low + high)
        decided = decisions(corner, f"{folder}/step{step}", refs, middle, trims, 0, settled)
        high = np.where(decided == 1, middle, high)
        low = np.where(decided == 1, low, middle)
    if np.any(high >= span) or np.any(low <= -span):
        raise RuntimeError("a slicer offset lies outside the bisection span")
    return 0.5 * (low + high)


def offset_cal(decide, limit=TRIM_RANGE):
    """Step the trim one code at a time from zero until the cal-mode decision toggles."""
    code = 0
    start = decide(code)
    direction = 1 if start == 1 else -1
    while abs(code) < limit:
        code += direction
        if decide(code) != start:
            return code
    raise RuntimeError("offset calibration reached the end of the trim range")


def calibrate(corner, folder, refs, pool):
    """Raw offsets and trim gains by extraction, codes by the calibration loop on that model."""
    zero = [0] * 8
    plus = [16] * 8
    minus = [-16] * 8
    jobs = [pool.submit(bisect_offsets, corner, f"{folder}/{name}", refs, trims, 0.16, 8)
            for name, trims in (("code0", zero), ("plus16", plus), ("minus16", minus))]
    raw, at_plus, at_minus = (job.result() for job in jobs)
    gain_plus = (at_plus - raw) / 16
    gain_minus = (raw - at_minus) / 16

    codes = []
    for i in range(len(SLICERS)):
        def model_offset(code, i=i):
            gain = gain_plus[i] if code >= 0 else gain_minus[i]
            return raw[i] + gain * code
        codes.append(offset_cal(lambda code, f=model_offset: 1 if f(code) < 0 else 0))

    residual = bisect_offsets(corner, f"{folder}/residual", refs, codes, 0.04, 7)
    return {"raw": raw, "gain_plus": gain_plus, "gain_minus": gain_minus, "codes": codes, "residual": residual}


# the lane

def run_lane(corner, folder, settings, launch, count):
    words = tx_words(count)
    deck = Deck("* lane")
    add_tx(deck, corner, words)
    neighbours = [prbs.prbs7(16 * count + 64, state) for state in NEIGHBOUR_STATES]
    add_channel(deck, corner, neighbours, (launch["launch_phase"] - 40e-12) % UI)
    add_rx(deck, corner, settings, settings["wck_rise"])

    stop = T0 + (count + 2) * WORD
    supplies = ["txcore", "sense_drv", "term", "rxcore", "rxclk", "ladder", "wckpre", "wckdrv", "wckterm"]
    save = ([f"v(rw{b})" for b in range(16)] + ["v(rx_word_clk)", "v(dq_far)", "v(xrx.vrefp)", "v(xrx.vrefn)"] +
            [f"v(xrx.{name})" for name in PHASES] + [f"i(v{name})" for name in supplies] +
            ["v(vddq_die)", "v(vddq_drv)", "v(vss_die)"])
    initial = {**tx_initial(corner), **rx_initial(corner, settings)}
    data, draws = simulate(corner, deck, folder, stop, save=save, initial=initial)
    return words, data, draws


def measure_lane(corner, words, data, launch):
    t = data["time"]
    vdd = corner.vdd
    result = {}

    # words at the falling edges of the word clock
    falls = waves.crossings(t, data["v(rx_word_clk)"], vdd / 2, "fall")
    received = []
    for instant in falls:
        received += [int(eye.sample(t, data[f"v(rw{b})"], [instant])[0] > vdd / 2) for b in range(16)]
    received = np.array(received, dtype=np.uint8)
    sent = prbs.unpack_words(words, 16)
    lag = align.find_lag(sent, received, max_lag=MAX_LATENCY_BITS, skip_bits=0)
    compared = align.compare(sent, received, lag, skip_bits=lag + 16, width=16)
    result.update(prbs_errors=compared["errors"], prbs_bits=compared["bits"], rotation=compared["rotation"])
    result["latency_bits"] = lag
    result["latency_ps"] = (falls[lag // 16] - T0) * 1e12

    # inner eye at each slicer's sampling instant, against the selected threshold
    instants = []
    for name in PHASES:
        rises = waves.crossings(t, data[f"v(xrx.{name})"], vdd / 2, "rise")
        instants += list(rises[(rises > T0 + 4 * WORD) & (rises < t[-1] - WORD)])
    instants = np.sort(instants)
    index = np.rint((instants - launch["first_bit_time"]) / UI).astype(int)
    inside = (index >= 1) & (index < len(sent))
    instants, index = instants[inside], index[inside]
    values = eye.sample(t, data["v(dq_far)"], instants)
    vrefp = eye.sample(t, data["v(xrx.vrefp)"], instants)
    vrefn = eye.sample(t, data["v(xrx.vrefn)"], instants)
    inner = eye.inner_eye(values, sent[index], sent[index - 1], vrefp, vrefn)
    result["inner_eye_mv"] = inner["height"] * 1e3

    # energy over two whole prbs7 periods
    start = T0 + 6 * WORD
    stop = start + 254 * UI
    if stop > t[-1]:
        raise RuntimeError("lane too short for two whole PRBS7 periods after settling")
    branches = {
        "tx_core": ["txcore"], "tx_driver": ["sense_drv"], "termination": ["term"], "rx_core": ["rxcore"],
        "rx_clock": ["rxclk"], "vref_ladder": ["ladder"],
    }
    table = {}
    for branch, sources in branches.items():
        table[branch] = sum(source_energy(data, name, start, stop) for name in sources)
    table["wck_share"] = sum(source_energy(data, name, start, stop) for name in ["wckpre", "wckdrv", "wckterm"]) / 8
    result["energy_table"] = table
    result["energy_pj_bit"] = energy.energy_per_bit_pj(sum(table.values()), 254)
    return result


def source_energy(data, name, start, stop):
    t = data["time"]
    if name == "sense_drv":
        volts = data["v(vddq_drv)"] - data["v(vss_die)"]
        power = energy.delivered_power(volts, -data["i(vsense_drv)"])
    else:
        volts = SUPPLY_VOLTS[name]
        power = energy.delivered_power(volts, data[f"i(v{name})"])
    return energy.energy(t, power, start, stop)


SUPPLY_VOLTS = {}


def main():
    parser = argparse.ArgumentParser(description="lane bench: PRBS7 word to word on transistors")
    parser.add_argument("--words", type=int, default=LANE_WORDS, help="16-bit words sent in the lane run")
    options = parser.parse_args()
    corner = Corner()
    folder = corner.folder
    for name in ["txcore", "rxcore", "rxclk", "wckpre"]:
        SUPPLY_VOLTS[name] = corner.vdd
    for name in ["term", "ladder", "wckdrv", "wckterm"]:
        SUPPLY_VOLTS[name] = corner.vddq

    with ThreadPoolExecutor(max_workers=4) as pool:
        launch = run_launch(corner, folder / "launch")
        code_p = ladder_code(launch["vref"] + launch["h1"], corner.vddq)
        code_n = ladder_code(launch["vref"] - launch["h1"], corner.vddq)
        settings = {"duty": 0, "code_p": code_p, "code_n": code_n, "trim": [0] * 8, "vref": launch["vref"]}
        clock = pool.submit(run_clock, corner, folder / "clock", settings)

        refs = [ladder_volts(code_p if side == "p" else code_n, corner.vddq) for _, side in SLICERS]
        cal = calibrate(corner, folder / "slicers", refs, pool)
        clock = clock.result()

    # wck delay that puts the mean slicer edge on the eye centre
    edge = waves.circular_mean(list(clock["phases"].values()), UI)
    settings["trim"] = cal["codes"]
    settings["wck_rise"] = T0 + ((launch["centre"] - T0 - edge) % UI)

    words, data, draws = run_lane(corner, folder / "lane", settings, launch, options.words)
    result = measure_lane(corner, words, data, launch)

    report(corner, launch, clock, cal, settings, result, draws)


def report(corner, launch, clock, cal, settings, result, draws):
    print(f"lane at {corner.name}: {len(draws)} transistors, each with its own threshold draw (seed lane-{corner.seed})")
    blocks = Counter(".".join(name.split(".")[1:-1][:2]) for name in draws)
    for block, count in sorted(blocks.items()):
        print(f"  {block:16s} {count:5d} transistors")
    for (p, b), volts in sorted(launch["levels"].items()):
        print(f"level L{b}{p} (bit {b} after {p}) {volts * 1e3:.1f} mV")
    print(f"far-pad bits of the launch run against the sent stream: {launch['launch_errors']} errors")
    print(f"vref_mv = {launch['vref'] * 1e3:.2f}")
    print(f"h1_mv = {launch['h1'] * 1e3:.2f}")
    print(f"code_p = {settings['code_p']}")
    print(f"code_n = {settings['code_n']}")
    print(f"wck_delay_ps = {(settings['wck_rise'] - T0) * 1e12:.2f}")
    for name, phase in clock["phases"].items():
        print(f"clock {name} edge at {phase * 1e12:.2f} ps mod UI after the wck source edge")
    worst = 0.0
    for i, (k, side) in enumerate(SLICERS):
        residual = cal["residual"][i] * 1e3
        worst = max(worst, abs(residual))
        print(f"slicer {k}{side}: raw {cal['raw'][i] * 1e3:+.1f} mV, gain {cal['gain_plus'][i] * 1e3:.2f}/"
              f"{cal['gain_minus'][i] * 1e3:.2f} mV a step, code {cal['codes'][i]:+d}, residual {residual:+.2f} mV")
    print(f"worst_residual_mv = {worst:.2f}")
    print(f"latency_ps = {result['latency_ps']:.1f}")
    print(f"latency_bits = {result['latency_bits']}")
    print(f"rotation = {result['rotation']}")
    print(f"inner_eye_mv = {result['inner_eye_mv']:.1f}")
    for branch, joules in result["energy_table"].items():
        print(f"power {branch} {joules / (254 * UI) * 1e3:.3f} mW")
    print(f"energy_pj_bit = {result['energy_pj_bit']:.4f}")
    print(f"prbs_bits = {result['prbs_bits']}")
    print(f"prbs_errors = {result['prbs_errors']}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as failure:
        print(f"lane failed: {failure}", file=sys.stderr)
        sys.exit(1)
