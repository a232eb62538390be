import operator
from concurrent.futures import FIRST_COMPLETED, wait
from contextlib import contextmanager
from pathlib import Path

import numpy as np

from handrail import eye, netlist, spiceio
from handrail.deck import QUARTER, Deck, flat_body, node_voltages, session
from handrail.lane import SLICERS, TRIM_RANGE, code_pins, ladder_volts
from handrail.lanemodel import LINE_HIGH, LINE_LOW, Slicer

EXTRACTION_LINES = 5
SAMPLE_EDGE = 100e-12
READ_AT = SAMPLE_EDGE + 80e-12

# a decision is read at the first of these instants by which every slicer has resolved, and the transient
# stops there, because once resolved a slicer holds its decision until the clock falls
READ_INSTANTS = (SAMPLE_EDGE + 35e-12, SAMPLE_EDGE + 45e-12, READ_AT)
STEP = 1e-12
CAL_PARAMETER = "calon"

GAIN_GUESS = 3.3e-3
RAW_SPAN = 0.128
RAW_STEPS = 10
NEAR_SPAN = 0.016
NEAR_STEPS = 7
OTHER_SPAN = 0.032
OTHER_STEPS = 8
OTHER_LEAST = 4
RESIDUAL_SPAN = 0.032
RESIDUAL_STEPS = 8


def extraction_codes():
    """Ladder codes evenly spread over the lines training uses, LINE_LOW to LINE_HIGH."""
    return [round(LINE_LOW + k * (LINE_HIGH - LINE_LOW) / (EXTRACTION_LINES - 1)) for k in range(EXTRACTION_LINES)]


def extraction_lines(vddq):
    """Ladder taps of the extraction codes, so the model never holds a slicer where training does not put it."""
    return [ladder_volts(code, vddq) for code in extraction_codes()]


def slicer_name(index):
    k, side = SLICERS[index]
    return f"{k}{side}"


# trim pins

def pin_levels(pins):
    """Levels of t0 to t5 for a raw 6-bit trim pin value, bit b on t{b}."""
    try:
        pins = operator.index(pins)
    except TypeError:
        raise ValueError(f"trim pins must be an integer, got {pins!r}") from None
    if not 0 <= pins < 64:
        raise ValueError(f"trim pins {pins} do not fit in 6 bits")
    return [(pins >> b) & 1 for b in range(6)]


# searches on any decision function

def bisect(decide, low, high, steps):
    """Threshold of each slicer by bisection within its span from low to high; the middle of the last interval.

    decide(step, levels) gives one decision per slicer, 1 where its level lies above its threshold.
    """
    low = np.array(low, dtype=float)
    high = np.array(high, dtype=float)
    first_low, first_high = low.copy(), high.copy()
    for step in range(steps):
        middle = 0.5 * (low + high)
        above = np.asarray(decide(step, middle)) == 1
        high = np.where(above, middle, high)
        low = np.where(above, low, middle)

    # an interval still touching its span's end leaves the threshold possibly outside the span
    outside = (high >= first_high) | (low <= first_low)
    if outside.any():
        names = ", ".join(f"{slicer_name(s)} ({first_low[s] * 1e3:+.1f} to {first_high[s] * 1e3:+.1f} mV)"
                          for s in np.flatnonzero(outside))
        raise RuntimeError(f"the offset of slicer {names} lies outside its bisection span")
    return 0.5 * (low + high)


def _toggle_search(start, limit):
    """Generator of probe codes, sent each probe's decision; returns the first code that differs from start."""
    direction = 1 if start == 1 else -1

    # halve the span from the known code 0 to one past the end of the range, which stands for no change
    near, far = 0, limit + 1
    while far - near > 1:
        probe = (near + far) // 2
        if (yield direction * probe) != start:
            far = probe
        else:
            near = probe
    if far > limit:
        raise RuntimeError(f"the decision does not change within the trim range (+-{limit})")
    return direction * far


def toggle_search(decide, count=len(SLICERS), limit=TRIM_RANGE):
    """Toggle code of each slicer: the first code from zero at which its cal-mode decision differs from code 0.

    decide(round, codes) gives one decision per slicer for a list of signed codes, 1 where the slicer's
    threshold lies below its input, so a positive code, which raises the threshold, turns a 1 into a 0. The
    trim is monotonic, so a binary search finds the code the logic's stepping stops at. Returns the toggle
    codes and the code-0 decisions.
    """
    start = np.asarray(decide(0, [0] * count))
    searches = [_toggle_search(int(decision), limit) for decision in start]
    probes = [next(search) for search in searches]
    found = [None] * count
    round_number = 1
    while any(code is None for code in found):
        codes = [probe if code is None else code for probe, code in zip(probes, found)]
        decided = np.asarray(decide(round_number, codes))
        round_number += 1
        for s, search in enumerate(searches):
            if found[s] is not None:
                continue
            try:
                probes[s] = search.send(int(decided[s]))
            except StopIteration as done:
                found[s] = done.value
            except RuntimeError as failure:
                raise RuntimeError(f"slicer {slicer_name(s)}: {failure}") from None
    return found, start


# the bank on transistors

def level_parameter(name):
    return f"level{name}"


def pin_parameter(name, bit):
    return f"pin{name}{bit}"


def source_values(corner, refs, offsets, pins, cal):
    """Deck parameters of the inputs, trim pins and cal of the bank."""
    values = {CAL_PARAMETER: corner.vdd if cal else 0.0}
    for (k, side), ref, offset, value in zip(SLICERS, refs, offsets, pins):
        name = f"{k}{side}"
        values[level_parameter(name)] = ref + offset
        for b, level in enumerate(pin_levels(value)):
            values[pin_parameter(name, b)] = corner.vdd * level
    return values


def slicer_deck(corner, refs, offsets, pins, cal):
    """Eight slicers at the lane's instance paths, each with its own input and reference.

    Inputs, trim pins and cal are deck parameters, so one process can step them with alterparam.
    """
    vdd = corner.vdd
    ports = []
    body = []
    for k, side in SLICERS:
        name = f"{k}{side}"
        ports += [f"dq{name}", f"ref{name}", f"ck{name}", f"q{name}", f"qb{name}"]
        body.append(f"xsl{name} ck{name} dq{name} ref{name} cal " + " ".join(f"t{name}{b}" for b in range(6)) +
                    f" q{name} qb{name} vdd vss rx_slicer")
    trim_ports = [f"t{k}{side}{b}" for k, side in SLICERS for b in range(6)]
    deck = Deck("* slicer extraction")
    deck.add(f".subckt slicer_bank {' '.join(ports + trim_ports)} cal vdd vss", *body, ".ends slicer_bank")

    values = source_values(corner, refs, offsets, pins, cal)
    deck.add(*(f".param {parameter}={value:.9g}" for parameter, value in values.items()))
    deck.supply("rxcore", "vdd_rx", vdd)
    deck.add(f"vccal cal_src 0 {{{CAL_PARAMETER}}}", "rccal cal_src cal 1k")
    for (k, side), ref in zip(SLICERS, refs):
        name = f"{k}{side}"
        deck.add(f"vref{name} refs{name} 0 {ref:.6g}", f"rref{name} refs{name} ref{name} 1k",
                 f"cref{name} ref{name} 0 {1e-12 * corner.cap_scale:.6g}",
                 f"vdq{name} dqs{name} 0 {{{level_parameter(name)}}}", f"rdq{name} dqs{name} dq{name} 20",
                 f"cdq{name} dq{name} 0 {180e-15 * corner.cap_scale:.6g}")
        deck.clock(f"ck{name}", f"ck{name}", vdd, QUARTER, SAMPLE_EDGE)
        for b in range(6):
            deck.add(f"vct{name}{b} t{name}{b}_src 0 {{{pin_parameter(name, b)}}}",
                     f"rct{name}{b} t{name}{b}_src t{name}{b} 1k")
    ports_top = " ".join(ports + trim_ports)
    deck.add(f"xrx {ports_top} cal vdd_rx 0 slicer_bank")
    return deck


def start_guess(base, corner, refs, pins, cal):
    """Node voltages near the operating point of a trim and cal setting, from the operating point of another.

    From this start the operating point converges at once; from a cold start it takes ten times as long.
    """
    vdd = corner.vdd
    guess = dict(base)
    guess["cal"] = guess["cal_src"] = vdd if cal else 0.0
    for (k, side), ref, value in zip(SLICERS, refs, pins):
        name = f"{k}{side}"
        inside = f"xrx.xsl{name}"
        sense = f"{inside}.xsense"
        guess.update({f"{inside}.inp": ref, f"{inside}.calb": 0.0 if cal else vdd})

        levels = pin_levels(value)
        negative = levels[5]
        guess[f"{sense}.t5b"] = 0.0 if negative else vdd
        for b, level in enumerate(levels):
            guess[f"t{name}{b}"] = guess[f"t{name}{b}_src"] = vdd * level
        for b in range(5):
            for side_name, on in (("p", levels[b] and not negative), ("n", levels[b] and negative)):
                guess[f"{sense}.xtrim{side_name}.enable{b}"] = 0.0 if on else vdd
                if on:
                    guess[f"{sense}.xtrim{side_name}.unit{b}"] = vdd
    return guess


def decision_vectors():
    return [f"v({node})" for k, side in SLICERS for node in
            (f"q{k}{side}", f"qb{k}{side}", f"xrx.xsl{k}{side}.outp", f"xrx.xsl{k}{side}.outn")]


def read_decisions(data, instant, vdd):
    """Each slicer's decision at instant, 1 where q is high, and the slicers still undecided there.

    A slicer has decided once q and qb, and the StrongARM's outputs, lie more than half the supply apart and
    agree.
    """
    missing = [vector for vector in ["time", *decision_vectors()] if vector not in data]
    if missing:
        raise RuntimeError(f"the decision run lacks {', '.join(missing)}")
    t = data["time"]
    decided, undecided = [], []
    for k, side in SLICERS:
        name = f"{k}{side}"
        q, qb, outp, outn = (eye.sample(t, data[vector], [instant])[0] for vector in
                             (f"v(q{name})", f"v(qb{name})", f"v(xrx.xsl{name}.outp)", f"v(xrx.xsl{name}.outn)"))
        if abs(q - qb) < 0.5 * vdd or abs(outp - outn) < 0.5 * vdd or (q > qb) != (outp > outn):
            undecided.append(f"slicer {name} (q {q:.3f} V, qb {qb:.3f} V, outp {outp:.3f} V, outn {outn:.3f} V)")
        decided.append(1 if q > qb else 0)
    return np.array(decided), undecided


class Search:
    """One search on the bank, every decision in one ngspice process.

    A decision starts from the operating point at its pins and cal, clock low and every input at its line, with
    its inputs stepped and each SR latch holding the slicer's previous decision in the search (the first from the
    operating point). ngspice takes no initial condition on the devices' internal nodes, so the drains and tails
    start near 0 V, as after an evaluation, and recover during the precharge before the edge. The edge time is
    therefore part of the measurement (an edge at 60 ps moves offsets by up to 1.4 mV); the read instant is not,
    once every slicer has resolved.
    """

    def __init__(self, bank, talk, folder, nodes, values):
        self.bank, self.talk, self.folder = bank, talk, Path(folder)
        self.nodes = nodes
        self.parameters = {node: f"ic{index}" for index, node in enumerate(nodes)}
        self.values = {name: f"{value:.9g}" for name, value in values.items()}
        self.rests = {}
        self.latest = None
        self.latches = [None] * len(SLICERS)
        self.count = 0

    def changes(self, values):
        """alterparam lines for the parameters whose values differ from those the process holds."""
        lines = []
        for name, value in values.items():
            text = f"{value:.9g}"
            if self.values.get(name) != text:
                lines.append(f"alterparam {name}={text}")
                self.values[name] = text
        return lines

    def initial(self, volts):
        return self.changes({self.parameters[node]: value for node, value in volts.items()})

    def rest(self, pins, cal):
        """Operating point at these pins and cal, from near the search's latest one, or the bank's first one.

        Starting near the latest, most of the deck's initial values stay as the process holds them. The bank's
        first operating point starts from zero.
        """
        key = (tuple(int(value) for value in pins), int(cal))
        if key not in self.rests:
            bank = self.bank
            base = self.latest if self.rests else bank.first
            guess = {} if base is None else start_guess(base, bank.corner, bank.refs, key[0], cal)
            lines = self.changes(source_values(bank.corner, bank.refs, np.zeros(len(SLICERS)), key[0], cal))
            lines += self.initial({node: guess.get(node, 0.0) for node in self.nodes})
            raw = f"rest{len(self.rests)}.raw"
            self.talk.command("destroy all", *lines, "reset", "delete all", "op", f"write {raw}")
            found = node_voltages(spiceio.read_raw(self.folder / raw))
            if set(found) != set(self.nodes):
                raise RuntimeError(f"the operating point in {self.folder / raw} does not hold the deck's nodes")
            self.rests[key] = self.latest = found
            if bank.first is None:
                bank.first = found
        return self.rests[key]

    def decide(self, offsets, pins, cal):
        bank = self.bank
        vdd = bank.corner.vdd
        state = dict(self.rest(pins, cal))
        for s, ((k, side), ref, offset) in enumerate(zip(SLICERS, bank.refs, offsets)):
            name = f"{k}{side}"
            state.update({f"ref{name}": ref, f"dq{name}": ref + offset, f"dqs{name}": ref + offset,
                          f"xrx.xsl{name}.inn": ref, f"xrx.xsl{name}.inp": ref if cal else ref + offset})
            if self.latches[s] is not None:
                state[f"q{name}"], state[f"qb{name}"] = (vdd, 0.0) if self.latches[s] else (0.0, vdd)
        lines = self.changes(source_values(bank.corner, bank.refs, offsets, pins, cal)) + self.initial(state)

        raw = f"step{self.count}.raw"
        self.count += 1
        vectors = " ".join(decision_vectors())
        lines = ["destroy all", *lines, "reset"]
        run = f"tran {STEP:.3g} {READ_AT + STEP:.6g} 0 {STEP:.3g} uic"
        for instant in READ_INSTANTS:
            stop = [f"stop when time > {instant:.6g}"] if instant < READ_AT else []
            self.talk.command(*lines, "delete all", f"save {vectors}", *stop, run, f"write {raw}")
            found, undecided = read_decisions(spiceio.read_raw(self.folder / raw), instant, vdd)
            if not undecided:
                break
            lines, run = [], "resume"
        else:
            raise RuntimeError(f"{', '.join(undecided)} undecided at the read instant in {self.folder / raw}")
        self.latches = list(found)
        return found

    def data(self, offsets, pins):
        """Decisions with each input at its line plus its offset (1: input above the threshold)."""
        return self.decide(np.asarray(offsets, dtype=float), pins, 0)

    def cal(self, pins):
        """Decisions with each input tied to its line (1: threshold below the line)."""
        return self.decide(np.zeros(len(SLICERS)), pins, 1)


class Bank:
    """The eight slicers on transistors, each at its own line, one ngspice process a search."""

    def __init__(self, corner, folder, refs, seed_name="lane"):
        if len(refs) != len(SLICERS):
            raise ValueError(f"the bank needs {len(SLICERS)} reference lines, got {len(refs)}")
        self.corner = corner
        self.folder = Path(folder)
        self.refs = [float(ref) for ref in refs]
        self.seed_name = seed_name
        self.first = None

    @contextmanager
    def search(self, name):
        """A search in its own folder and process, every node's initial condition a deck parameter."""
        zeros = np.zeros(len(SLICERS))
        deck = slicer_deck(self.corner, self.refs, zeros, [0] * len(SLICERS), 0)
        body, _ = flat_body(self.corner, deck, self.seed_name)
        nodes = netlist.nodes(body)
        parameters = [f"ic{index}=0" for index in range(len(nodes))]
        body += [".param " + " ".join(parameters[at:at + 20]) for at in range(0, len(parameters), 20)]
        body += [".nodeset " + " ".join(f"v({node})={{ic{index}}}" for index, node in enumerate(nodes)),
                 ".ic " + " ".join(f"v({node})={{ic{index}}}" for index, node in enumerate(nodes))]
        values = source_values(self.corner, self.refs, zeros, [0] * len(SLICERS), 0)
        values.update({f"ic{index}": 0.0 for index in range(len(nodes))})
        with session(self.folder / name, body) as talk:
            yield Search(self, talk, self.folder / name, nodes, values)


def bisect_offsets(bank, name, pins, centres, span, steps):
    """Data-mode offset of each slicer at the given trim pins, bisected within its centre +- span."""
    centres = np.asarray(centres, dtype=float)
    with bank.search(name) as search:
        return bisect(lambda step, levels: search.data(levels, pins), centres - span, centres + span, steps)


# extraction at one line

def first_pass(bank):
    """Raw offset at trim 0 in data mode, then the toggle codes in cal mode."""
    raw = bisect_offsets(bank, "raw", [0] * len(SLICERS), np.zeros(len(SLICERS)), RAW_SPAN, RAW_STEPS)
    with bank.search("toggle") as search:
        toggles, start = toggle_search(lambda number, codes: search.cal([code_pins(code, 6) for code in codes]))
    return {"raw": raw, "start": start, "toggle": toggles}


def other_codes(toggles):
    """Codes of the sign opposite to each toggle code, for the gain on that side."""
    return [-int(np.sign(code)) * max(abs(code), OTHER_LEAST) for code in toggles]


def offsets_at_toggle(bank, toggles):
    return bisect_offsets(bank, "at_toggle", [code_pins(code, 6) for code in toggles], np.zeros(len(SLICERS)),
                          NEAR_SPAN, NEAR_STEPS)


def offsets_at_other(bank, raw, toggles):
    # centred on the gain the raw offset and toggle code imply; the span allows the other side a gain a
    # quarter off at the largest codes
    codes = np.array(other_codes(toggles))
    implied = [abs(offset) / (abs(code) - 0.5) if abs(code) >= 3 else GAIN_GUESS
               for offset, code in zip(raw, toggles)]
    return bisect_offsets(bank, "at_other", [code_pins(code, 6) for code in codes], raw + np.array(implied) * codes,
                          OTHER_SPAN, OTHER_STEPS)


def line_records(line, first, at_toggle, at_other):
    """One record per slicer of a line's extraction, with the gains on both sides."""
    records = []
    for s, toggle in enumerate(first["toggle"]):
        other = other_codes([toggle])[0]
        toggle_gain = (at_toggle[s] - first["raw"][s]) / toggle
        other_gain = (at_other[s] - first["raw"][s]) / other
        records.append({
            "slicer": s, "name": slicer_name(s), "line": float(line), "raw": float(first["raw"][s]),
            "start": int(first["start"][s]), "toggle": int(toggle), "at_toggle": float(at_toggle[s]),
            "other": other, "at_other": float(at_other[s]),
            "gain_plus": float(toggle_gain if toggle > 0 else other_gain),
            "gain_minus": float(toggle_gain if toggle < 0 else other_gain),
        })
    return records


def build_slicers(records):
    """The eight lanemodel.Slicer objects of a set of line records, in slicer order."""
    model = []
    for s in range(len(SLICERS)):
        own = sorted((record for record in records if record["slicer"] == s), key=lambda record: record["line"])
        if not own:
            raise ValueError(f"no record of slicer {slicer_name(s)}")
        model.append(Slicer(line_volts=[record["line"] for record in own],
                              offset=[record["raw"] for record in own],
                              gain_plus=[record["gain_plus"] for record in own],
                              gain_minus=[record["gain_minus"] for record in own]))
    return model


def measure_lines(banks, pool):
    """Records of every bank's line, each line's chain in the pool: first pass, then the two offset bisections."""
    pending = {pool.submit(first_pass, bank): ("first", index) for index, bank in enumerate(banks)}
    results = {}
    try:
        while pending:
            done, _ = wait(pending, return_when=FIRST_COMPLETED)
            for job in done:
                kind, index = pending.pop(job)
                results[kind, index] = job.result()
                if kind == "first":
                    bank, first = banks[index], results[kind, index]
                    pending[pool.submit(offsets_at_toggle, bank, first["toggle"])] = ("toggle", index)
                    pending[pool.submit(offsets_at_other, bank, first["raw"], first["toggle"])] = ("other", index)
    except BaseException:
        for job in pending:
            job.cancel()
        raise

    records = []
    for index, bank in enumerate(banks):
        records += line_records(bank.refs[0], results["first", index], results["toggle", index],
                                results["other", index])
    return records


def extract(corner, folder, lines, pool):
    """Raw offset, toggle code and trim gains of the eight slicers at each line, and the model's slicers.

    Returns (records, slicers): a record per line per slicer, and the eight lanemodel.Slicer objects.
    """
    lines = [float(line) for line in lines]
    if len(lines) < 2 or len(set(lines)) != len(lines):
        raise ValueError(f"extraction needs at least two distinct line voltages, got {lines}")
    banks = [Bank(corner, Path(folder) / f"line{index}", [line] * len(SLICERS)) for index, line in enumerate(lines)]
    records = measure_lines(banks, pool)
    return records, build_slicers(records)


def residuals(corner, folder, lines, trim_pins):
    """Data-mode offset of each slicer at its own line and raw trim pins (bit b on t{b}), in volts."""
    if len(lines) != len(SLICERS) or len(trim_pins) != len(SLICERS):
        raise ValueError(f"residuals need {len(SLICERS)} lines and {len(SLICERS)} pin values, "
                         f"got {len(lines)} and {len(trim_pins)}")
    for value in trim_pins:
        pin_levels(value)
    pins = [int(value) for value in trim_pins]
    bank = Bank(corner, folder, lines)
    return bisect_offsets(bank, "residual", pins, np.zeros(len(SLICERS)), RESIDUAL_SPAN, RESIDUAL_STEPS)
