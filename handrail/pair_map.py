import argparse
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from handrail import cost, lane
from handrail.cores import worker_count
from handrail.deck import WORD, Corner, Deck, cpu_seconds, simulate

ROOT = Path(__file__).resolve().parent.parent
RTL_SOURCE = ROOT / "logic" / "rtl" / "decision_count.sv"

WORD_BITS = 16
PAIRS = 4
TOP = "dq_rx"
DESERIALIZER = "rx_des4to16"
SLICER = "rx_slicer"
SELECTOR = "pn_sel2"
SLICER_NAME = re.compile(r"xsl(\d+)([pn])")

# each output port of a latch or selector with the input ports it repeats, True where the input arrives
# inverted; a selector's are keyed by the side it takes, a latch's by None
LATCH = {"q": {None: [("d", False)]}, "qb": {None: [("d", True)]}}
PATHS = {
    "pass_latch": LATCH,
    "pass_latch_strong": LATCH,
    "cinv_latch": {"q": {None: [("d", False)]}},
    "pn_latch": {"q": {None: [("d", False), ("db", True)]}, "qb": {None: [("db", False), ("d", True)]}},
    SELECTOR: {"y": {"a": [("a", False), ("ab", True)], "b": [("b", False), ("bb", True)]},
               "yb": {"a": [("ab", False), ("a", True)], "b": [("bb", False), ("b", True)]}},
}
SLICER_OUTPUTS = {"q": False, "qb": True}

# the selector takes a while s is high and sb low
SELECT = ("s", "sb")

# force 11 makes every lane take its p slicer and force 10 its n slicer
FORCE = {"p": {"force1": 1, "force0": 1}, "n": {"force1": 1, "force0": 0}}


class TraceError(ValueError):
    pass


# netlist

@dataclass
class Cell:
    ports: list
    instances: list = field(default_factory=list)
    devices: list = field(default_factory=list)


@dataclass
class Leaf:
    path: str
    cell: str
    nets: dict


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = re.sub(r"\s[$;].*$", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise TraceError(f"continuation line with nothing to continue: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_cells(folder):
    """Every subcircuit of the folder's .sp files by name, with its ports, instances and transistors."""
    cells, origin = {}, {}
    paths = sorted(Path(folder).glob("*.sp"))
    if not paths:
        raise TraceError(f"no .sp files in {folder}")
    for path in paths:
        current = None
        for line in _logical_lines(path.read_text()):
            words = line.lower().split()
            if words[0] == ".subckt":
                if current is not None or len(words) < 2:
                    raise TraceError(f"{path.name}: .subckt inside {current} or without a name")
                current = words[1]
                if current in cells:
                    raise TraceError(f"subcircuit {current} is defined in {origin[current]} and {path.name}")
                cells[current], origin[current] = Cell(words[2:]), path.name
            elif words[0] == ".ends":
                current = None
            elif current is None:
                raise TraceError(f"{path.name}: {line!r} lies outside a subcircuit")
            elif words[0].startswith("x"):
                cells[current].instances.append((words[0], words[1:-1], words[-1]))
            elif words[0].startswith("n"):
                if len(words) < 6:
                    raise TraceError(f"{path.name}: transistor without four nodes and a model: {line!r}")
                cells[current].devices.append((words[0], dict(zip("dgsb", words[1:5])), words[5]))
        if current is not None:
            raise TraceError(f"{path.name}: subcircuit {current} has no .ends")
    return cells


class Circuit:
    """A subcircuit expanded down to its latches, selectors and slicers, which stay whole."""

    def __init__(self, cells, top):
        if top not in cells:
            raise TraceError(f"no subcircuit {top}")
        self.cells = cells
        self.top = top
        self.leaves = []
        self.blocks = []
        self.devices = []
        self._expand(top, "", {port: port for port in cells[top].ports})

        self.drivers = {}
        for leaf in self.leaves:
            outputs = SLICER_OUTPUTS if leaf.cell == SLICER else PATHS[leaf.cell]
            for port in outputs:
                self.drivers.setdefault(leaf.nets[port], []).append((leaf, port))

    def _expand(self, name, path, mapping):
        def net(local):
            if local in ("0", "gnd"):
                return local
            return mapping.get(local, f"{path}.{local}" if path else local)

        for instance, nodes, cell in self.cells[name].instances:
            if cell not in self.cells:
                raise TraceError(f"instance {path}.{instance} names unknown subcircuit {cell}")
            ports = self.cells[cell].ports
            if len(nodes) != len(ports):
                raise TraceError(f"instance {path}.{instance} gives {len(nodes)} nodes, {cell} has {len(ports)} ports")
            child = f"{path}.{instance}" if path else instance
            nets = {port: net(node) for port, node in zip(ports, nodes)}
            if cell in PATHS or cell == SLICER:
                needed = set(SLICER_OUTPUTS) if cell == SLICER else _ports_of(PATHS[cell])
                if cell == SELECTOR:
                    needed |= set(SELECT)
                missing = sorted(needed - set(ports))
                if missing:
                    raise TraceError(f"cell {cell} has no port {', '.join(missing)}")
                self.leaves.append(Leaf(child, cell, nets))
            else:
                self.blocks.append(Leaf(child, cell, nets))
                self._expand(cell, child, nets)
        for device, nodes, model in self.cells[name].devices:
            nets = {key: net(node) for key, node in nodes.items()}
            self.devices.append((f"{path}.{device}" if path else device, nets, model))

    def driver(self, net):
        found = self.drivers.get(net, [])
        if not found:
            raise TraceError(f"net {net} has no latch, selector or slicer output on it")
        if len(found) > 1:
            names = ", ".join(f"{leaf.path}.{port}" for leaf, port in found)
            raise TraceError(f"net {net} is driven by {names}")
        return found[0]

    def level(self, net, force):
        """Static level of a net that force alone sets: a force pin, a selector of such nets, or an inverter."""
        if net in force:
            return force[net]
        if net in self.drivers:
            leaf, port = self.driver(net)
            if leaf.cell == SELECTOR:
                source, inverted = PATHS[SELECTOR][port][self.taken(leaf, force)][0]
                return self.level(leaf.nets[source], force) ^ inverted
        gate = self._inverter_input(net)
        if gate is None:
            raise TraceError(f"net {net} is not set by the force pins alone")
        return 1 - self.level(gate, force)

    def _inverter_input(self, net):
        touching = [(nodes, model) for _, nodes, model in self.devices if net in (nodes["d"], nodes["s"])]
        models = sorted(model for _, model in touching)
        if len(touching) != 2 or not (models[0].startswith("nmos") and models[1].startswith("pmos")):
            return None
        gates = {nodes["g"] for nodes, _ in touching}
        rails = {nodes["s"] if nodes["d"] == net else nodes["d"] for nodes, _ in touching}
        if len(gates) != 1 or len(rails) != 2 or not rails <= set(self.cells[self.top].ports) | {"0"}:
            return None
        return gates.pop()

    def taken(self, selector, force):
        """Side of a selector under the force pins, 'a' or 'b'."""
        s, sb = (self.level(selector.nets[port], force) for port in SELECT)
        if s == sb:
            raise TraceError(f"selector {selector.path} gets s and sb both at {s}")
        return "a" if s else "b"

    def sources(self, net, force, inverted=False, passed=frozenset()):
        """Slicers whose decisions reach a net through latches and selectors, with True where inverted."""
        leaf, port = self.driver(net)
        if leaf.cell == SLICER:
            return {(leaf.path, inverted != SLICER_OUTPUTS[port])}
        if (leaf.path, port) in passed:
            raise TraceError(f"the path from net {net} comes round to {leaf.path} again")
        side = self.taken(leaf, force) if leaf.cell == SELECTOR else None
        found = set()
        for source, flips in PATHS[leaf.cell][port][side]:
            found |= self.sources(leaf.nets[source], force, inverted != flips, passed | {(leaf.path, port)})
        return found


def _ports_of(paths):
    ports = set(paths)
    for choices in paths.values():
        for inputs in choices.values():
            ports |= {port for port, _ in inputs}
    return ports


def word_nets(circuit):
    """Net of each w pin of the one deserializer in the circuit, w0 first."""
    found = [block for block in circuit.blocks if block.cell == DESERIALIZER]
    if len(found) != 1:
        raise TraceError(f"{circuit.top} holds {len(found)} instances of {DESERIALIZER}, not one")
    pins = sorted((int(port[1:]), net) for port, net in found[0].nets.items() if re.fullmatch(r"w\d+", port))
    if [bit for bit, _ in pins] != list(range(WORD_BITS)):
        raise TraceError(f"{DESERIALIZER} has w pins {[bit for bit, _ in pins]}, not w0 to w{WORD_BITS - 1}")
    return [net for _, net in pins]


def trace(folder):
    """Slicer reached from each word bit with force 11 ('p') and 10 ('n'), one dict a bit, w0 first."""
    circuit = Circuit(read_cells(folder), TOP)
    missing = [pin for force in FORCE.values() for pin in force if pin not in circuit.cells[TOP].ports]
    if missing:
        raise TraceError(f"{TOP} has no port {', '.join(sorted(set(missing)))}")
    found = []
    for bit, net in enumerate(word_nets(circuit)):
        slicers = {}
        for side, force in FORCE.items():
            try:
                reached = circuit.sources(net, force)
            except TraceError as failure:
                raise TraceError(f"word bit w{bit} with force {force['force1']}{force['force0']}: {failure}") from None
            names = sorted({name for name, _ in reached})
            if len(names) != 1 or any(inverted for _, inverted in reached):
                legs = ", ".join(f"{name} ({'inverted' if inverted else 'true'})" for name, inverted in sorted(reached))
                raise TraceError(f"word bit w{bit} with force {force['force1']}{force['force0']} carries {legs}, "
                                 "not one slicer's decision")
            slicers[side] = names[0]
        found.append(slicers)
    return found


def slicer_pair(name):
    """Pair and side of a slicer instance xsl{k}p or xsl{k}n."""
    named = SLICER_NAME.fullmatch(name)
    if not named:
        raise TraceError(f"slicer instance {name} is not named xsl{{k}}p or xsl{{k}}n")
    return int(named[1]), named[2]


def mismatches(found, pair_of_bit):
    """A line for each word bit whose slicers are not both of the pair the map gives it."""
    if len(pair_of_bit) != PAIRS:
        raise ValueError(f"a pair map has {PAIRS} entries, got {pair_of_bit!r}")
    lines = []
    for bit, slicers in enumerate(found):
        pair = pair_of_bit[bit % PAIRS]
        if slicers != {side: f"xsl{pair}{side}" for side in FORCE}:
            lines.append(f"word bit {bit}: p side from {slicers['p']}, n side from {slicers['n']}, "
                         f"the map gives pair {pair}")
    return lines


# the rtl's constant

PAIR_DECLARATION = re.compile(r"\bPAIR_OF_BIT\s*=")
PAIR_LINE = re.compile(r"localparam\s+logic\s*\[\s*7\s*:\s*0\s*\]\s*PAIR_OF_BIT\s*=\s*\{" +
                       r"\s*,".join([r"\s*2'd([0-3])"] * PAIRS) + r"\s*\}\s*;")


def rtl_pair_of_bit(text):
    """Pair of word bits 4j+m for m = 0 to 3 from the RTL's PAIR_OF_BIT, whose bits [2m+1:2m] hold it."""
    code = re.sub(r"//.*", "", re.sub(r"/\*.*?\*/", "", text, flags=re.DOTALL))
    count = len(PAIR_DECLARATION.findall(code))
    if count != 1:
        raise ValueError(f"the RTL sets PAIR_OF_BIT {count} times, not once")
    found = PAIR_LINE.search(code)
    if not found:
        raise ValueError("PAIR_OF_BIT is not a localparam logic [7:0] of four 2'd values")
    pairs = tuple(int(value) for value in reversed(found.groups()))
    if sorted(pairs) != list(range(PAIRS)):
        raise ValueError(f"PAIR_OF_BIT gives pairs {pairs}, not each pair once")
    return pairs


def read_rtl_map(path=RTL_SOURCE):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no RTL source at {path}")
    try:
        return rtl_pair_of_bit(path.read_text())
    except ValueError as failure:
        raise ValueError(f"{path}: {failure}") from None


# decoding the words of the bench

LOW = 0.2
HIGH = 0.8
LEAST_WORDS = 2


def side_trims(side, bit):
    """Trim codes in slicer order: pair k on the side decides bit b of k, the other side its complement.

    A positive code raises the threshold, so the full positive code gives decision 0 and the full negative 1.
    """
    codes = []
    for k, slicer_side in lane.SLICERS:
        decision = (k >> bit) & 1
        if slicer_side != side:
            decision = 1 - decision
        codes.append(-lane.TRIM_RANGE if decision else lane.TRIM_RANGE)
    return codes


def word_bits(levels, vdd):
    """Bits of words sampled in volts, a row a word; a level between 20 and 80 % of the supply is unknown."""
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 2 or levels.shape[1] != WORD_BITS:
        raise ValueError(f"words must be rows of {WORD_BITS} levels, got shape {levels.shape}")
    unknown = ~np.isfinite(levels) | ((levels > LOW * vdd) & (levels < HIGH * vdd))
    if unknown.any():
        word, bit = np.argwhere(unknown)[0]
        raise ValueError(f"word {word} bit {bit} sits at {levels[word, bit]:.3f} V, neither level")
    return (levels >= HIGH * vdd).astype(int)


def repeated_word(words, least=LEAST_WORDS):
    """The word that every row repeats."""
    words = np.asarray(words)
    if words.ndim != 2 or words.shape[0] < least:
        raise ValueError(f"{0 if words.ndim != 2 else words.shape[0]} whole words read, {least} needed")
    differ = np.flatnonzero((words != words[0]).any(axis=1))
    if differ.size:
        bits = np.flatnonzero(words[differ[0]] != words[0])
        raise ValueError(f"word {differ[0]} differs from word 0 in bits {', '.join(map(str, bits))}, "
                         "so the word does not repeat")
    return [int(value) for value in words[0]]


def decode(first, second):
    """Pair in each word bit from the words of runs b = 0 and 1, whose bits carry bit b of the pair."""
    for word in (first, second):
        if len(word) != WORD_BITS or any(value not in (0, 1) for value in word):
            raise ValueError(f"a word is {WORD_BITS} bits of 0 or 1, got {word!r}")
    return [low + 2 * high for low, high in zip(first, second)]


def disagreeing_bits(decoded, pair_of_bit):
    """Word bits, counted on each side, whose decoded pair is not the one the map gives."""
    return sum(pairs[bit] != pair_of_bit[bit % PAIRS] for pairs in decoded.values() for bit in range(WORD_BITS))


def table(decoded, pair_of_bit):
    lines = ["word bit  pair, p side  pair, n side  pair by the map"]
    for bit in range(WORD_BITS):
        lines.append(f"{bit:8d}  {decoded['p'][bit]:12d}  {decoded['n'][bit]:12d}  {pair_of_bit[bit % PAIRS]:15d}")
    return lines


# the bench on transistors

START_CODE_P = 83
START_CODE_N = 65

# the words are read from one word after the slicer clocks settle, which lets the dfe and the deserializer
# fill, and the run holds two or three falls of the word clock after that
SETTLED = lane.CLOCK_SETTLE + WORD
STOP = SETTLED + 2.5 * WORD
WORD_TOLERANCE = 5e-12
WORKERS = "PAIR_MAP_WORKERS"
DEFAULT_WORKERS = 4


def falling_edges(t, wave, level):
    above = wave >= level
    index = np.flatnonzero(above[:-1] & ~above[1:])
    return t[index] + (level - wave[index]) / (wave[index + 1] - wave[index]) * (t[index + 1] - t[index])


def captured_words(t, words, clock, vdd, start=SETTLED):
    """Levels of the word bits at each fall of the word clock after start, one row a fall."""
    falls = falling_edges(t, clock, vdd / 2)
    falls = falls[(falls > start) & (falls < t[-1])]
    if falls.size > 1:
        periods = np.diff(falls)
        worst = int(np.argmax(np.abs(periods - WORD)))
        if abs(periods[worst] - WORD) > WORD_TOLERANCE:
            raise ValueError(f"rx_word_clk falls {periods[worst] * 1e12:.1f} ps apart at {falls[worst] * 1e9:.3f} ns, "
                             "not one word")
    return np.array([[np.interp(instant, t, wave) for wave in words] for instant in falls]).reshape(-1, WORD_BITS)


def run_side(corner, folder, side, bit):
    """dq_rx in cal mode with the force of one side and the trims that code bit b of each pair: the word read."""
    force = FORCE[side]
    pins = lane.bench_pins(0, START_CODE_P, START_CODE_N, side_trims(side, bit), cal=1,
                           force=2 * force["force1"] + force["force0"])
    deck = Deck("* pair map")
    deck.supply("dqbias", "dq_bias", 0.75 * corner.vddq)
    deck.add("rdqbias dq_bias dq_far 40", f"cpadrx dq_far 0 {180e-15 * corner.cap_scale:.6g}")
    lane.add_rx(deck, corner, pins, wck_rise=lane.T0)
    save = [f"v(rw{b})" for b in range(WORD_BITS)] + ["v(rx_word_clk)"] + [f"v(xrx.{name})" for name in lane.PHASES]
    data, _ = simulate(corner, deck, folder, STOP, step=lane.LANE_STEP, save=save,
                       initial=lane.rx_initial(corner, pins), options=lane.LANE_OPTIONS)

    t = data["time"]
    if t[-1] < STOP * 0.999:
        raise RuntimeError(f"{folder}: the run stopped at {t[-1] * 1e9:.3f} ns, before {STOP * 1e9:.2f} ns")
    for name in lane.PHASES:
        lane.checked_rises(t, data[f"v(xrx.{name})"], corner.vdd, name)
    levels = captured_words(t, [data[f"v(rw{b})"] for b in range(WORD_BITS)], data["v(rx_word_clk)"], corner.vdd)
    try:
        return repeated_word(word_bits(levels, corner.vdd)), cpu_seconds(folder)
    except ValueError as failure:
        raise RuntimeError(f"{folder}: {failure}") from None


def main():
    parser = argparse.ArgumentParser(description="pair of slicers in each bit of the receive word, on transistors")
    parser.add_argument("--workers", type=worker_count, default=os.environ.get(WORKERS, str(DEFAULT_WORKERS)),
                        help=f"simulations run side by side (default ${WORKERS} or {DEFAULT_WORKERS})")
    options = parser.parse_args()
    started = time.monotonic()
    cost.track()
    corner = Corner()
    pair_of_bit = read_rtl_map()

    runs = [(side, bit) for side in FORCE for bit in (0, 1)]
    with ThreadPoolExecutor(max_workers=options.workers) as pool:
        jobs = {run: pool.submit(run_side, corner, corner.folder / f"{run[0]}{run[1]}", *run) for run in runs}
        try:
            words = {run: job.result() for run, job in jobs.items()}
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise

    for (side, bit), (word, cpu) in words.items():
        force = FORCE[side]
        print(f"force {force['force1']}{force['force0']}, index bit {bit}: word bits 0 to 15 read "
              f"{''.join(map(str, word))} ({cpu:.0f} CPU s)")
    decoded = {side: decode(words[side, 0][0], words[side, 1][0]) for side in FORCE}
    for line in table(decoded, pair_of_bit):
        print(line)
    cpu = sum(run_cpu for _, run_cpu in words.values())
    print(f"{len(runs)} runs of dq_rx at {corner.name}, mismatch draw lane-{corner.seed}, {STOP * 1e9:.2f} ns each, "
          f"{cpu:.0f} CPU s of ngspice, {time.monotonic() - started:.0f} s of wall time")
    print(f"word_bits_read = {sum(len(pairs) for pairs in decoded.values())}")
    print(f"disagreeing_bits = {disagreeing_bits(decoded, pair_of_bit)}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as failure:
        print(f"pair_map failed: {failure}", file=sys.stderr)
        sys.exit(1)
