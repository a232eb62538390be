import re
from pathlib import Path

import numpy as np


def _header_fields(text):
    fields, names, types = {}, [], []
    lines = iter(text.splitlines())
    for line in lines:
        key, _, value = line.partition(":")
        if key.strip().lower() == "variables":
            break
        fields[key.strip().lower()] = value.strip()
    for line in lines:
        parts = line.split()
        if len(parts) < 3:
            raise ValueError(f"garbled variable line {line!r}")
        names.append(parts[1])
        types.append(parts[2])
    return fields, names, types


def _vector_name(name, kind):
    name = name.lower()
    if name.endswith("#branch"):
        return f"i({name[:-len('#branch')]})"
    if kind == "voltage" and not name.startswith("v("):
        return f"v({name})"
    return name


def _ascii_values(text, points, count):
    if not text.endswith("\n"):
        raise ValueError("ascii data ends inside a line (truncated)")
    tokens = text.split()
    if len(tokens) != points * (count + 1):
        raise ValueError(f"ascii data holds {len(tokens)} numbers, {points} points of {count} need "
                         f"{points * (count + 1)} (truncated or a second plot)")
    table = np.array(tokens, dtype=float).reshape(points, count + 1)
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise ValueError("ascii point indices are out of sequence")
    return table[:, 1:]


def _binary_values(data, points, count, complex_data=False):
    size = 16 if complex_data else 8
    need = points * count * size
    if len(data) != need:
        raise ValueError(f"binary data holds {len(data)} bytes, {points} points of {count} need {need} "
                         "(truncated or a second plot)")
    return np.frombuffer(data, dtype="<c16" if complex_data else "<f8").reshape(points, count)


def read_raw(path, complex_data=False):
    """Vectors of one ngspice plot, real (transient, operating point) or, with complex_data, complex (ac)."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no raw file at {path}")
    content = path.read_bytes()
    if not content.strip():
        raise ValueError(f"{path} is empty")

    found = re.search(rb"^(Binary|Values):\r?\n", content, re.MULTILINE)
    if not found:
        raise ValueError(f"{path} has no Binary: or Values: section")
    fields, names, types = _header_fields(content[:found.start()].decode("ascii", "replace"))

    flags = fields.get("flags", "").lower().split()
    if complex_data and "complex" not in flags:
        raise ValueError(f"{path} is not a complex plot (flags {fields.get('flags')!r})")
    if not complex_data and ("real" not in flags or "complex" in flags):
        raise ValueError(f"{path} is not a real plot (flags {fields.get('flags')!r})")
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError):
        raise ValueError(f"{path} lacks a readable variable or point count") from None
    if count < 1 or count != len(names):
        raise ValueError(f"{path} declares {count} variables and lists {len(names)}")
    if points < 1:
        raise ValueError(f"{path} holds no points")

    data = content[found.end():]
    if found.group(1) == b"Binary":
        table = _binary_values(data, points, count, complex_data)
    elif complex_data:
        raise ValueError(f"{path} holds a complex plot as text, which is not read here")
    else:
        table = _ascii_values(data.decode("ascii", "replace"), points, count)
    if not np.isfinite(table).all():
        raise ValueError(f"{path} holds NaN or infinite values")

    vectors = {}
    for k, (name, kind) in enumerate(zip(names, types)):
        key = _vector_name(name, kind)
        if key in vectors:
            raise ValueError(f"{path} lists {key} twice")
        vectors[key] = table[:, k].copy()
    return vectors


_FAILURE = re.compile(
    r"^\s*error\b(?!\s*=)|timestep too small|simulation\(s\) aborted|is not a valid .* line|"
    r"can't find model|unknown model type|unable to find definition|circuit not parsed|"
    r"no simulations run|\bmeas\b.* failed", re.IGNORECASE)
_ROWS = re.compile(r"^No\. of Data Rows : (\d+)")


def check_log(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no log at {path}")
    lines = path.read_text(errors="replace").splitlines()

    for line in lines:
        if _FAILURE.search(line):
            raise RuntimeError(f"{path}: ngspice failed: {line.strip()}")

    # an aborted transient prints its row count too, so the scan above must come first
    rows = [int(m.group(1)) for m in map(_ROWS.match, lines) if m]
    if not rows or min(rows) == 0:
        raise RuntimeError(f"{path}: no analysis ran to its end")


def read_reply(stream, mark, log=None):
    """Lines an interactive ngspice printed in reply to commands, up to the line that holds mark alone.

    Every line read is copied to log. A reply that reports an error or an aborted analysis fails, and so does
    output that ends before the mark.
    """
    lines = []
    for line in iter(stream.readline, ""):
        if log is not None:
            log.write(line)
        text = line.rstrip("\r\n")
        if text.strip() == mark:
            failed = [reply for reply in lines if _FAILURE.search(reply)]
            if failed:
                raise RuntimeError(f"ngspice failed: {failed[0].strip()}")
            return lines
        lines.append(text)
    raise RuntimeError(f"ngspice's output ended before it replied {mark}")
