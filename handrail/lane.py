import numpy as np

from handrail import align, energy, eye, prbs, waves
from handrail.deck import QUARTER, UI, WORD, Deck, simulate

T0 = 200e-12

# clk leads word_clk by a quarter word and dq_logic launches tx_word on the clk rise, which centres the change
# in the serializer's capture window at ss and ff (tx_window_tb.sp)
TX_LAUNCH_LEAD = WORD / 4
MAX_LATENCY_BITS = 96
SLICERS = [(k, side) for k in range(4) for side in "pn"]
PHASES = ["ck0", "ck90", "ck180", "ck270"]
TRIM_RANGE = 31
NEIGHBOUR_STATES = [0x01, 0x13, 0x25, 0x37, 0x49, 0x5B, 0x6D]


def ladder_step(vddq):
    return 0.6 * vddq / 127


def ladder_code(volts, vddq):
    code = round((volts - 0.4 * vddq) / ladder_step(vddq))
    return int(min(max(code, 0), 127))


def ladder_volts(code, vddq):
    return 0.4 * vddq + code * 0.6 * vddq / 127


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
        deck.bits(f"d{i}", f"d{i}", vdd, bits[:, i], T0 - TX_LAUNCH_LEAD, WORD)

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

def code_pins(code, bits):
    """Sign-magnitude pin value of a signed code, as the bench's own searches drive it."""
    magnitude = abs(int(code))
    if magnitude >= 1 << (bits - 1):
        raise ValueError(f"code {code} does not fit in {bits} sign-magnitude bits")
    return magnitude | ((1 << (bits - 1)) if code < 0 else 0)


def bench_pins(duty, code_p, code_n, trim, cal=0, force=0, chop=0):
    return {"trim": [code_pins(code, 6) for code in trim], "duty": code_pins(duty, 5), "code_p": code_p,
            "code_n": code_n, "force": force, "cal": cal, "odt_en": 1, "chop": chop}


def rx_codes(pins):
    """Level of every code pin of dq_rx, each bit taken as is from the pin values."""
    codes = {"odt_en": pins["odt_en"] & 1, "cal": pins["cal"] & 1, "chop": pins.get("chop", 0) & 1}
    for b in range(5):
        codes[f"duty{b}"] = (pins["duty"] >> b) & 1
    for b in range(7):
        codes[f"code_p{b}"] = (pins["code_p"] >> b) & 1
        codes[f"code_n{b}"] = (pins["code_n"] >> b) & 1
    codes["force0"], codes["force1"] = pins["force"] & 1, (pins["force"] >> 1) & 1
    for s, (k, side) in enumerate(SLICERS):
        for b in range(6):
            codes[f"t{k}{side}{b}"] = (pins["trim"][s] >> b) & 1
    return codes


def add_wck(deck, corner, wck_rise):
    """WCK pair from the bench source, driven as dq and carried by its own traces to wck_far and wckb_far."""
    pad = f"{180e-15 * corner.cap_scale:.6g}"
    deck.clock("wck", "wck_in", corner.vdd, 2 * UI, wck_rise)
    deck.clock("wckb", "wckb_in", corner.vdd, 2 * UI, wck_rise + UI)
    for name in ["wck", "wckb"]:
        deck.add(f"xpre{name} {name}_in {name}_pun {name}_pd vdd_wckpre 0 tx_predriver",
                 f"xdrv{name} {name}_pun {name}_pd {name}_near vddq_wckdrv 0 pod_driver",
                 f"cpad{name}n {name}_near 0 {pad}",
                 f"xtr{name} {name}_near {name}_far 0 wck_trace",
                 f"cpad{name}f {name}_far 0 {pad}")


def add_rx(deck, corner, pins, wck_rise):
    vdd, vddq = corner.vdd, corner.vddq
    for name, node, volts in [("rxcore", "vdd_rx", vdd), ("rxclk", "vdd_clk", vdd), ("term", "vddq_term", vddq),
                              ("wckterm", "vddq_wck", vddq), ("ladder", "vddq_ref", vddq),
                              ("wckpre", "vdd_wckpre", vdd), ("wckdrv", "vddq_wckdrv", vddq)]:
        deck.supply(name, node, volts)

    add_wck(deck, corner, wck_rise)

    codes = rx_codes(pins)
    for name, level in codes.items():
        deck.code(name, name, vdd, level)

    trims = " ".join(f"t{k}{side}{b}" for k in range(4) for side in "pn" for b in range(6))
    ports = ("dq_far wck_far wckb_far odt_en duty0 duty1 duty2 duty3 duty4 cal " + trims + " " +
             " ".join(f"code_p{b}" for b in range(7)) + " " + " ".join(f"code_n{b}" for b in range(7)) +
             " force0 force1 " + " ".join(f"rw{b}" for b in range(16)) +
             " rx_word_clk chop up vdd_rx vdd_clk vddq_term vddq_wck vddq_ref 0")
    deck.add(f"xrx {ports} dq_rx")
    for b in range(16):
        deck.add(f"cload{b} rw{b} 0 {2e-15 * corner.cap_scale:.6g}")
    deck.add(f"cloadup up 0 {2e-15 * corner.cap_scale:.6g}")


def rx_initial(corner, pins):
    """Start values of the reference lines, whose 1 pF would take tens of ns to charge, and of duty_det's averages."""
    initial = {"xrx.vrefp": ladder_volts(pins["code_p"], corner.vddq),
               "xrx.vrefn": ladder_volts(pins["code_n"], corner.vddq)}
    initial.update(detector_initial(corner, "xrx.xduty"))
    return initial


def detector_initial(corner, path):
    """Half the supply on each node of duty_det's averages, where they settle at zero duty error."""
    nodes = [f"{path}.{side}average" for side in ("pulse", "gap")]
    nodes += [f"{path}.xaverage{side}.{node}" for side in ("pulse", "gap") for node in ("first", "second")]
    return {node: corner.vdd / 2 for node in nodes}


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

    # the same bits at the near pad, where the neighbours' edges are lined up with the victim's
    near_first = T0 + ((launch_phase + UI / 2 - T0) % UI)
    near_instants = near_first + UI * np.arange(int((stop - near_first) / UI))
    near_bits = (eye.sample(t, near, near_instants) > near_middle).astype(np.uint8)
    near_lag = align.find_lag(sent, near_bits, max_lag=60, skip_bits=0)
    return {"centre": centre, "launch_phase": launch_phase, "levels": level,
            "first_bit_time": instants[lag], "near_first_bit_time": near_instants[near_lag],
            "launch_errors": align.compare(sent, received, lag, lag)["errors"]}


PERIOD_TOLERANCE = 2e-12
LANE_OPTIONS = ("klu",)

# a 2 ps step, because at ff a 2.5 or 3 ps step across a fast slicer-clock edge can make the newton iteration diverge,
# and the kit's devices start every retry from the diverged iterate, so no smaller step recovers
LANE_STEP = 2e-12

CLOCK_SETTLE = 1.5e-9


def checked_rises(t, wave, vdd, name, start=CLOCK_SETTLE):
    """Rising edges of a quarter-rate phase after start, once every period from start on has been checked.

    A divider that slips gives a short or long period somewhere, not necessarily in the window that is measured.
    """
    inside = t > start
    if not inside.any():
        raise RuntimeError(f"slicer clock {name}: the run ends before {start * 1e9:.2f} ns")
    wave, times = wave[inside], t[inside]
    rises = waves.crossings(times, wave, vdd / 2, "rise")
    if rises.size < 2:
        raise RuntimeError(f"slicer clock {name} does not toggle after {start * 1e9:.2f} ns")
    periods = np.diff(rises)
    worst = int(np.argmax(np.abs(periods - QUARTER)))
    swing = wave.max() - wave.min()
    if abs(periods[worst] - QUARTER) > PERIOD_TOLERANCE or swing < 0.8 * vdd:
        raise RuntimeError(f"slicer clock {name} has a {periods[worst] * 1e12:.1f} ps period at "
                           f"{rises[worst] * 1e9:.3f} ns and {swing:.2f} V of swing, not a quarter-rate clock")
    return rises


def run_clock(corner, folder, pins, bias):
    """RX clock path: slicer clock edges against the wck source edges, at the lane's step and solver."""
    deck = Deck("* clock")
    deck.supply("dqbias", "dq_bias", bias)
    deck.add("rdqbias dq_bias dq_far 40", f"cpadrx dq_far 0 {180e-15 * corner.cap_scale:.6g}")
    add_rx(deck, corner, pins, wck_rise=T0)
    stop = T0 + 3e-9
    save = [f"v(xrx.{name})" for name in PHASES] + [f"v(xrx.xduty.{node})" for node in DETECTOR_NODES]
    data, _ = simulate(corner, deck, folder, stop, step=LANE_STEP, save=save, initial=rx_initial(corner, pins),
                       options=LANE_OPTIONS)

    t = data["time"]
    phases = {}
    for name in PHASES:
        rises = checked_rises(t, data[f"v(xrx.{name})"], corner.vdd, name)
        phases[name] = rises[rises > stop - 1e-9]

    # duty_det at chop 0: the input its averages settle to, from the gates over whole periods, and its input
    # as it relaxes from the initial half supply
    late = t > stop - 1e-9
    pulse, gap = data["v(xrx.xduty.pulse)"], data["v(xrx.xduty.gap)"]
    settled = float(np.trapezoid((gap - pulse)[late], t[late]) / (t[late][-1] - t[late][0]))
    detector = {"settled": settled, "time": t, "input": data["v(xrx.xduty.inn)"] - data["v(xrx.xduty.inp)"]}
    return {"phases": phase_offsets(phases, T0), "spacing": phase_spacing(phases), "detector": detector}


DETECTOR_NODES = ("pulse", "gap", "inp", "inn")


def phase_spacing(rises):
    """Spacing from each phase's rising edges to the next phase's, ck270 to ck0 last, in seconds."""
    means = [waves.circular_mean(rises[name], QUARTER) for name in PHASES]
    return [((means[(k + 1) % 4] - means[k]) % QUARTER) for k in range(4)]


def phase_offsets(rises, origin):
    """Edge of each phase mod UI after origin."""
    return {name: waves.circular_mean(np.asarray(rises[name]) - origin, UI) for name in PHASES}


def duty_error(spacing):
    """Lateness of phases 1 and 3 against 0 and 2: the high time of ck8 less its half period."""
    return (spacing[0] - spacing[1] + spacing[2] - spacing[3]) / 4


# the lane

NEIGHBOUR_DELAY = 40e-12


def neighbour_launch(launch):
    """First change of the neighbours' bench sources, so their pad edges line up with the victim's."""
    return (launch["launch_phase"] - NEIGHBOUR_DELAY) % UI


def neighbour_lag(launch):
    """Index of the neighbour bit that leaves its pad with victim bit 0."""
    return int(round((launch["near_first_bit_time"] - neighbour_launch(launch) - NEIGHBOUR_DELAY - UI / 2) / UI))


def neighbour_streams(count):
    return [prbs.prbs7(16 * count + 64, state) for state in NEIGHBOUR_STATES]


# segments

SEGMENTS = 2
SETTLE = 100 * UI
COMPARED_WORDS = 8
SEGMENT_STOP = T0 + SETTLE + COMPARED_WORDS * WORD + 50e-12
SEGMENT_WORDS = int(np.ceil(SEGMENT_STOP / WORD)) + 1
ENERGY_BITS = align.PRBS7_PERIOD


def segment_stimulus(first_word, count):
    """Victim words and neighbour bits of a segment that starts first_word words into the sequence."""
    words = tx_words(first_word + count)[first_word:]
    neighbours = [stream[16 * first_word:] for stream in neighbour_streams(first_word + count)]
    return words, neighbours


def segment_starts(segments=SEGMENTS):
    """First word of each segment, so that the compared words of one continue those of the one before."""
    return [k * COMPARED_WORDS for k in range(segments)]


def run_lane(corner, folder, pins, wck_rise, launch, first_word=0):
    words, neighbours = segment_stimulus(first_word, SEGMENT_WORDS)
    # sources without breakpoints, so the step stays at LANE_STEP through their edges
    deck = Deck("* lane", breakpoints=False)
    add_tx(deck, corner, words)
    add_channel(deck, corner, neighbours, neighbour_launch(launch))
    add_rx(deck, corner, pins, wck_rise)

    stop = SEGMENT_STOP
    supplies = ["txcore", "sense_drv", "term", "rxcore", "rxclk", "ladder", "wckpre", "wckdrv", "wckterm"]
    save = ([f"v(rw{b})" for b in range(16)] + ["v(rx_word_clk)", "v(dq_far)", "v(xrx.vrefp)", "v(xrx.vrefn)"] +
            [f"v(xrx.{name})" for name in PHASES] + [f"i(v{name})" for name in supplies] +
            ["v(vddq_die)", "v(vddq_drv)", "v(vss_die)"])
    initial = {**tx_initial(corner), **rx_initial(corner, pins)}
    data, draws = simulate(corner, deck, folder, stop, step=LANE_STEP, save=save, initial=initial,
                           options=LANE_OPTIONS)
    return words, data, draws


# sampling offsets over which the inner eye's width is read, one UI either side in 0.25 ps
WIDTH_OFFSETS = UI / 250 * np.arange(-250, 251)


# rx_des4to16 changes its word some 30 ps after rx_word_clk rises, so dq_logic captures rx_word on the fall,
# half a word later, and the lane reads the words there too
WORD_EDGE = "fall"


def settled_words(falls, received, stop):
    """Received bits of the compared words: the first COMPARED_WORDS whole words taken after SETTLE.

    Returns the received bits up to the last compared word and the index of the first compared bit.
    """
    first = int(np.searchsorted(falls, T0 + SETTLE))
    last = first + COMPARED_WORDS
    if last > len(falls):
        raise RuntimeError(f"the segment holds {len(falls) - first} words after settling up to "
                           f"{stop * 1e9:.2f} ns, {COMPARED_WORDS} are compared")
    return received[:16 * last], 16 * first


def measure_lane(corner, words, data, launch, first_word=0):
    t = data["time"]
    vdd = corner.vdd
    result = {}

    # words at the edge where dq_logic captures them
    falls = waves.crossings(t, data["v(rx_word_clk)"], vdd / 2, WORD_EDGE)
    received = []
    for instant in falls:
        received += [int(eye.sample(t, data[f"v(rw{b})"], [instant])[0] > vdd / 2) for b in range(16)]
    received = np.array(received, dtype=np.uint8)
    sent = prbs.unpack_words(words, 16)
    received, skip = settled_words(falls, received, t[-1])
    lag = align.find_lag(sent, received, max_lag=MAX_LATENCY_BITS, skip_bits=0)
    if lag > skip:
        raise RuntimeError(f"latency of {lag} bits reaches past the settling of {skip} bits")
    compared = align.compare(sent, received, lag, skip_bits=skip, width=16)
    if compared["bits"] != 16 * COMPARED_WORDS:
        raise RuntimeError(f"{compared['bits']} bits compared, {16 * COMPARED_WORDS} expected")
    result.update(prbs_errors=compared["errors"], prbs_bits=compared["bits"], rotation=compared["rotation"])
    result["latency_bits"] = lag
    result["latency_ps"] = (falls[lag // 16] - T0) * 1e12
    result["simulated_ui"] = (t[-1] - t[0]) / UI
    result["time_points"] = t.size

    # inner eye at each slicer's sampling instant, against the selected threshold
    instants = []
    rises = {}
    for name in PHASES:
        edges = waves.crossings(t, data[f"v(xrx.{name})"], vdd / 2, "rise")
        rises[name] = edges[(edges > T0 + SETTLE) & (edges < t[-1] - WORD)]
        instants += list(rises[name])
    result["rises"] = rises
    result["spacing"] = phase_spacing(rises)
    instants = np.sort(instants)
    index = np.rint((instants - launch["first_bit_time"]) / UI).astype(int)
    inside = (index >= 1) & (index < len(sent))
    instants, index = instants[inside], index[inside]
    values = eye.sample(t, data["v(dq_far)"], instants)
    vrefp = eye.sample(t, data["v(xrx.vrefp)"], instants)
    vrefn = eye.sample(t, data["v(xrx.vrefn)"], instants)
    inner = eye.inner_eye(values, sent[index], sent[index - 1], vrefp, vrefn)
    result["inner_eye_mv"] = inner["height"] * 1e3

    # the same samples moved together in time, each against its own threshold
    swept = (instants[:, None] + WIDTH_OFFSETS[None, :]).ravel()
    sweep = eye.sample(t, data["v(dq_far)"], swept).reshape(instants.size, WIDTH_OFFSETS.size)
    result["inner_width"] = eye.inner_width(sweep, WIDTH_OFFSETS, sent[index], sent[index - 1], vrefp, vrefn)
    result["eye_samples"] = {"index": index + 16 * first_word,
                             "offset": instants - launch["first_bit_time"] - index * UI,
                             "vrefp": vrefp, "vrefn": vrefn, "bits": sent[index], "previous": sent[index - 1],
                             "values": values, "sweep": sweep}

    # energy over one whole prbs7 period after settling
    start = T0 + SETTLE
    stop = start + ENERGY_BITS * UI
    if stop > t[-1]:
        raise RuntimeError("lane segment too short for a whole PRBS7 period after settling")
    branches = {
        "tx_core": ["txcore"], "tx_driver": ["sense_drv"], "termination": ["term"], "rx_core": ["rxcore"],
        "rx_clock": ["rxclk"], "vref_ladder": ["ladder"],
    }
    table = {}
    for branch, sources in branches.items():
        table[branch] = sum(source_energy(corner, data, name, start, stop) for name in sources)
    table["wck_share"] = sum(source_energy(corner, data, name, start, stop)
                             for name in ["wckpre", "wckdrv", "wckterm"]) / 8
    result["energy_table"] = table
    return result


def join_segments(results):
    """Figures of the corner from its segments: bits and errors added, energy over every segment's period,
    and the eye over the samples of all."""
    if not results:
        raise ValueError("no lane segment to join")
    joined = {"prbs_errors": sum(result["prbs_errors"] for result in results),
              "prbs_bits": sum(result["prbs_bits"] for result in results),
              "simulated_ui": sum(result["simulated_ui"] for result in results),
              "time_points": sum(result["time_points"] for result in results)}

    bits = ENERGY_BITS * len(results)
    table = {branch: sum(result["energy_table"][branch] for result in results) for branch in results[0]["energy_table"]}
    joined["energy_table"] = table
    joined["energy_bits"] = bits
    joined["energy_pj_bit"] = energy.energy_per_bit_pj(sum(table.values()), bits)

    rises = {name: np.concatenate([result["rises"][name] for result in results]) for name in PHASES}
    joined["spacing"] = phase_spacing(rises)

    samples = {key: np.concatenate([result["eye_samples"][key] for result in results])
               for key in results[0]["eye_samples"]}
    inner = eye.inner_eye(samples["values"], samples["bits"], samples["previous"], samples["vrefp"], samples["vrefn"])
    joined["inner_eye_mv"] = inner["height"] * 1e3
    joined["inner_width"] = eye.inner_width(samples["sweep"], WIDTH_OFFSETS, samples["bits"], samples["previous"],
                                            samples["vrefp"], samples["vrefn"])
    joined["eye_samples"] = samples
    return joined


CORE_SUPPLIES = ("txcore", "rxcore", "rxclk", "wckpre")


def source_energy(corner, data, name, start, stop):
    t = data["time"]
    if name == "sense_drv":
        volts = data["v(vddq_drv)"] - data["v(vss_die)"]
        power = energy.delivered_power(volts, -data["i(vsense_drv)"])
    else:
        volts = corner.vdd if name in CORE_SUPPLIES else corner.vddq
        power = energy.delivered_power(volts, data[f"i(v{name})"])
    return energy.energy(t, power, start, stop)


# levels at the sampling instants

LEVELS = ((1, 1), (0, 1), (1, 0), (0, 0))


def level_medians(values, bits, previous):
    """Median of the sampled line for each level, keyed (previous bit, bit) as LEVEL11 to LEVEL00 name them."""
    values, bits, previous = (np.asarray(array) for array in (values, bits, previous))
    if not values.ndim == bits.ndim == previous.ndim == 1 or not values.size == bits.size == previous.size:
        raise ValueError(f"level samples differ in shape: {values.shape}, {bits.shape}, {previous.shape}")
    if not np.isfinite(values).all():
        raise ValueError("level samples hold values that are not finite")
    if not (np.isin(bits, (0, 1)).all() and np.isin(previous, (0, 1)).all()):
        raise ValueError("bits and previous bits must be 0 or 1")
    medians = {}
    for level in LEVELS:
        chosen = values[(previous == level[0]) & (bits == level[1])]
        if chosen.size == 0:
            raise ValueError(f"no sample of level L{level[0]}{level[1]}")
        medians[level] = float(np.median(chosen))
    return medians


def l11_derivation(samples, vddq):
    """Level medians and the error of L11 derived as L01 + L10 - L00 against its own median, in ladder codes."""
    medians = level_medians(samples["values"], samples["bits"], samples["previous"])
    derived = medians[0, 1] + medians[1, 0] - medians[0, 0]
    return {"levels": medians, "derived_l11": derived, "codes": (medians[1, 1] - derived) / ladder_step(vddq)}
