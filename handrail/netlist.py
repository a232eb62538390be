import hashlib
import re

import numpy as np

_INLINE_COMMENT = re.compile(r"\s[$;].*$")
_NODE_COUNT = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "b": 2, "n": 4}
_GROUND = {"0", "gnd"}
_MISMATCH_MODELS = {"nmos_lvt", "pmos_lvt"}


def _logical_lines(lines):
    """(text, verbatim) pairs, continuations joined, comments dropped."""
    logical, in_control = [], False
    for raw in lines:
        text = raw.rstrip("\r\n")
        keyword = text.strip().lower()

        # control blocks use $ for variables, so they pass untouched
        if in_control or keyword.startswith(".control"):
            in_control = not keyword.startswith(".endc")
            logical.append((text, True))
            continue

        text = _INLINE_COMMENT.sub("", text).strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not logical or logical[-1][1]:
                raise ValueError(f"continuation line with nothing to continue: {raw!r}")
            logical[-1] = (logical[-1][0] + " " + text[1:].strip(), False)
        else:
            logical.append((text, False))
    if in_control:
        raise ValueError(".control block has no .endc")
    return logical


def _split_deck(logical):
    subckts, top, current = {}, [], None
    for text, verbatim in logical:
        words = text.split()
        keyword = "" if verbatim else words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise ValueError(f"nested .subckt is not supported: {text!r}")
            ports = [w.lower() for w in words[2:]]
            if len(words) < 2 or any("=" in p or p == "params:" for p in ports):
                raise ValueError(f"subcircuit line without a name or with parameters: {text!r}")
            current = (words[1].lower(), ports, [])
        elif keyword == ".ends":
            if current is None:
                raise ValueError(".ends without .subckt")
            name, ports, body = current
            subckts.setdefault(name, (ports, body))  # ngspice keeps the first definition too
            current = None
        elif current is not None:
            if verbatim or keyword.startswith("."):
                raise ValueError(f"dot line inside subcircuit {current[0]}: {text!r}")
            current[2].append(text)
        else:
            top.append((text, verbatim))
    if current is not None:
        raise ValueError(f"subcircuit {current[0]} has no .ends")
    return subckts, top


def _element_name(name, path):
    # the name ngspice gives the device when it expands the hierarchy itself
    return f"{name[0]}.{path}.{name}" if path else name


def _expand(text, path, ports, subckts, stack):
    def node(local):
        local = local.lower()
        if local in _GROUND:
            return local
        if local in ports:
            return ports[local]
        return f"{path}.{local}" if path else local

    name = text.split()[0].lower()
    letter = name[0]

    # an expression can name nodes, which would be left unmapped inside a subcircuit
    if letter == "b" and path:
        raise ValueError(f"behavioural source inside a subcircuit: {text!r}")

    if letter in _NODE_COUNT:
        count = _NODE_COUNT[letter]
        words = text.split(maxsplit=count + 1)
        if len(words) < count + 2:
            raise ValueError(f"element needs {count} nodes and a value or model: {text!r}")
        return [" ".join([_element_name(name, path), *map(node, words[1:count + 1]), words[-1]])]

    if letter == "k":
        words = text.split(maxsplit=3)
        if len(words) < 4 or not all(w.lower().startswith("l") for w in words[1:3]):
            raise ValueError(f"coupling must name two inductors and a value: {text!r}")
        inductors = [_element_name(w.lower(), path) for w in words[1:3]]
        return [" ".join([_element_name(name, path), *inductors, words[3]])]

    if letter == "x":
        words = text.split()
        if len(words) < 2 or any("=" in w or w.lower() == "params:" for w in words):
            raise ValueError(f"instance without a subcircuit or with parameters: {text!r}")
        subname = words[-1].lower()
        if subname not in subckts:
            raise ValueError(f"instance {name} names unknown subcircuit {subname}")
        if subname in stack:
            raise ValueError(f"subcircuit {subname} instantiates itself")
        formals, body = subckts[subname]
        actuals = [node(w) for w in words[1:-1]]
        if len(actuals) != len(formals):
            raise ValueError(f"instance {name} gives {len(actuals)} nodes, {subname} has {len(formals)} ports")

        child = f"{path}.{name}" if path else name
        mapping = dict(zip(formals, actuals))
        flat = []
        for line in body:
            flat += _expand(line, child, mapping, subckts, stack | {subname})
        return flat

    raise ValueError(f"unknown element letter {letter!r}: {text!r}")


def flatten(lines):
    """Flat SPICE lines of a deck, subcircuits expanded.

    The first line is the title, as in any SPICE deck. Dot lines and .control
    blocks outside subcircuits pass through unchanged.
    """
    lines = list(lines)
    if not lines:
        raise ValueError("empty deck")
    subckts, top = _split_deck(_logical_lines(lines[1:]))

    flat = [lines[0].rstrip("\r\n")]
    for text, verbatim in top:
        if verbatim or text.startswith("."):
            flat.append(text)
        else:
            flat += _expand(text, "", {}, subckts, frozenset())
    return flat


def nodes(flat_lines):
    """Nodes of a flat deck's elements other than ground, in order of first use; the first line is the title."""
    found, in_control = {}, False
    for line in list(flat_lines)[1:]:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword in (".control", ".endc"):
            in_control = keyword == ".control"
            continue
        if in_control or not keyword or keyword[0] not in _NODE_COUNT:
            continue
        count = _NODE_COUNT[keyword[0]]
        if len(words) < count + 2:
            raise ValueError(f"element needs {count} nodes and a value or model: {line!r}")
        for node in words[1:count + 1]:
            node = node.lower()
            if node not in _GROUND:
                found.setdefault(node, None)
    return list(found)


def _threshold_shift(seed, path, sigma):
    digest = hashlib.sha256(f"{seed}:{path}".encode()).digest()
    return sigma * np.random.default_rng(int.from_bytes(digest, "big")).standard_normal()


def add_mismatch(flat_lines, seed, sigma=0.015):
    """Add a seeded threshold draw to every LVT device of a flat deck.

    Returns the new lines and a dict of device name -> threshold shift (volts,
    positive raises |Vth|). The instance gets delvtrand = -shift, because this
    BSIM-CMG build lowers |Vth| of both device types by delvtrand.
    """
    lines, shifts, in_control = [], {}, False
    for line in flat_lines:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword in (".control", ".endc"):
            in_control = keyword == ".control"
        if in_control or not keyword.startswith("n") or len(words) < 6 \
                or words[5].lower() not in _MISMATCH_MODELS:
            lines.append(line)
            continue

        if "delvtrand" in line.lower():
            raise ValueError(f"device already carries delvtrand: {line!r}")
        if keyword in shifts:
            raise ValueError(f"device {keyword} appears twice")
        shift = float(f"{_threshold_shift(seed, keyword, sigma):.6e}")
        shifts[keyword] = shift
        lines.append(f"{line} delvtrand={-shift:.6e}")
    return lines, shifts
