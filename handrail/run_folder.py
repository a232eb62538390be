import csv
import datetime
import hashlib
import json
import math
import re
import subprocess
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]


class RunError(ValueError):
    pass


@dataclass
class Row:
    name: str
    figure: str = ""
    about: str = ""
    unit: str = ""
    min: float = None
    max: float = None
    stretch: bool = False
    corners: list = field(default_factory=list)

    @property
    def bench(self):
        return self.figure.rpartition(".")[0]

    @property
    def quantity(self):
        return self.figure.rpartition(".")[2].lower()

    @property
    def limit_text(self):
        """The limit as the sign-off table writes it."""
        return ", ".join(f"at {word} {bar:.7g}" for word, bar in (("least", self.min), ("most", self.max))
                         if bar is not None) or "no limit"

    @property
    def limit(self):
        words = [f"{word} {number(bar)}" for word, bar in (("at least", self.min), ("at most", self.max))
                 if bar is not None]
        return ", ".join(words) + f" {self.unit}".rstrip()

    def margin(self, value):
        """Signed distance inside the limit, negative where the value misses it."""
        return min([sign * (value - bar) for sign, bar in ((1, self.min), (-1, self.max)) if bar is not None],
                   default=0.0)


@dataclass
class Config:
    name: str
    rows: dict
    corners: list
    benches: dict
    variables: dict
    spice_include: list


@dataclass
class Value:
    row: str
    where: str
    value: float
    unit: str
    netlist: str

    @property
    def corner(self):
        return self.where.split()[0]

    @property
    def conditions(self):
        return " ".join(self.where.split()[1:])


def number(value):
    if value == 0:
        return "0"
    if abs(value) >= 1000:
        return f"{value:,.0f}"
    return f"{value:.4g}"


def signed(value):
    value += 0.0
    if abs(value) >= 1000:
        return f"{value:+,.0f}"
    return f"{value:+.4g}"


# configuration

def read_config(path, root="."):
    root = Path(root)
    merged = {"spec": [], "corner": [], "bench": [], "vars": {}, "spice_include": []}
    seen = []

    def read(relative, top):
        if relative in seen:
            raise RunError(f"{relative} is included twice")
        seen.append(relative)
        try:
            data = tomllib.loads((root / relative).read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise RunError(f"configuration {relative}: {error}") from None
        included = data.pop("include", [])

        # the specification's file binds first, as signoff merges it
        for other in [included] if isinstance(included, str) else included:
            if "$" in other:
                raise RunError(f"{relative}: the include {other} holds a variable, which is not read here")
            read(other, False)
        for key in ("spec", "corner", "bench"):
            merged[key] += data.get(key, [])
        merged["vars"] |= data.get("vars", {})
        merged["spice_include"] += data.get("spice", {}).get("include", [])
        if top:
            merged["name"] = data.get("name", Path(relative).stem)

    read(str(path), True)
    rows = {}
    for entry in merged["spec"]:
        row = Row(**{key: entry[key] for key in ("name", "figure", "about", "unit", "min", "max", "stretch", "corners")
                     if key in entry})
        if row.name in rows:
            raise RunError(f"{path}: row {row.name} is defined twice")
        rows[row.name] = row
    abouts = [row.about or row.name for row in rows.values()]
    if doubled := sorted({about for about in abouts if abouts.count(about) > 1}):
        raise RunError(f"{path}: rows share the description {doubled[0]!r}, so the run's table can't name them")
    if not merged["corner"]:
        raise RunError(f"{path} names no corner")
    benches = {entry["name"]: entry for entry in merged["bench"]}
    return Config(merged["name"], rows, merged["corner"], benches, merged["vars"], merged["spice_include"])


# the run's own files

def read_text(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise RunError(f"no {what} {path}: {error.strerror}") from None


def read_report(folder, rows_only=False):
    """The run's report; a whole run unless rows_only, where the spec check alone will do."""
    path = Path(folder) / "report.json"
    try:
        report = json.loads(read_text(path, "report"))
    except json.JSONDecodeError as error:
        raise RunError(f"{path} is not JSON: {error}") from None
    missing = [key for key in ("verdict", "name", "checks", "inputs") if key not in report]
    if missing:
        raise RunError(f"{path} lacks {', '.join(missing)}")
    if rows_only:
        if "spec" in (report.get("not_run") or []) or "spec" not in report["checks"] or report.get("early"):
            raise RunError(f"{folder} did not run the specification's rows (verdict {report['verdict']})")
        return report
    if report.get("not_run") or report["verdict"] == "PARTIAL" or report.get("early"):
        raise RunError(f"{folder} is not a whole sign-off run (verdict {report['verdict']}, "
                       f"not run: {', '.join(report.get('not_run') or []) or 'none'})")
    return report


def shown_folder(folder):
    """A run folder as its own checkout names it, from its build folder on (else from the working folder, else by
    its name alone), so no machine's path is written."""
    folder = Path(folder)
    parts = folder.parts
    if "build" in parts:
        return Path(*parts[len(parts) - 1 - parts[::-1].index("build"):])
    try:
        return folder.resolve().relative_to(Path.cwd().resolve())
    except ValueError:
        return Path(folder.name)


def run_date(folder):
    stamp = (Path(folder) / "report.json").stat().st_mtime
    return datetime.date.fromtimestamp(stamp).isoformat()


def read_values(folder):
    path = Path(folder) / "spec" / "values.csv"
    lines = list(csv.reader(read_text(path, "values table").splitlines()))
    if not lines or lines[0] != VALUES_HEADER:
        raise RunError(f"{path} does not begin with the header {','.join(VALUES_HEADER)}")
    values = []
    for line_number, line in enumerate(lines[1:], start=2):
        try:
            row, where, text, unit, netlist = line
            value = float(text)
        except ValueError:
            raise RunError(f"{path} line {line_number} is garbled: {','.join(line)!r}") from None
        if not (row and where and math.isfinite(value)):
            raise RunError(f"{path} line {line_number} is garbled: {','.join(line)!r}")
        values.append(Value(row, where, value, unit, netlist))
    return values


def split_cells(line):
    cells = re.split(r"(?<!\\)\|", line.strip())
    if len(cells) < 3 or cells[0] or cells[-1]:
        return None
    return [cell.strip().replace(r"\|", "|") for cell in cells[1:-1]]


def read_table(folder):
    path = Path(folder) / "spec" / "table.md"
    lines = [line for line in read_text(path, "results table").splitlines() if line.strip()]
    if len(lines) < 2 or split_cells(lines[0]) != TABLE_HEADER or split_cells(lines[1]) != ["---"] * 8:
        raise RunError(f"{path} does not begin with the sign-off table's header")
    rows = []
    for line_number, line in enumerate(lines[2:], start=3):
        cells = split_cells(line)
        if cells is None or len(cells) != len(TABLE_HEADER):
            raise RunError(f"{path} line {line_number} is garbled: {line!r}")
        rows.append(dict(zip(TABLE_HEADER, cells)))
    return rows


def worst(row, values):
    """The value furthest outside (or least inside) the row's limit; the first one on a tie."""
    return min(values, key=lambda value: row.margin(value.value))


def by_row(config, values, path="values.csv"):
    """Each row's values, checked against the configuration's row and unit."""
    found = {}
    for value in values:
        row = config.rows.get(value.row)
        if row is None:
            raise RunError(f"{path}: row {value.row} is not in the configuration")
        if value.unit != row.unit:
            raise RunError(f"{path}: row {value.row} is in {value.unit!r}, and the configuration says {row.unit!r}")
        found.setdefault(value.row, []).append(value)
    return found


def worst_by_place(config, values, path="values.csv"):
    """{(row, where): worst value there}, for a row printed more than once at one place."""
    places = {}
    for name, row_values in by_row(config, values, path).items():
        for value in row_values:
            places.setdefault((name, value.where), []).append(value)
    return {place: worst(config.rows[place[0]], chosen) for place, chosen in places.items()}


# sources and commit

def differing_sources(report, root="."):
    """Files the run read that differ from, or are missing in, this checkout."""
    differing = []
    for relative, digest in sorted(report["inputs"].items()):
        path = Path(root) / relative
        if not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            differing.append(relative)
    return differing


def check_sources(report, folder, root="."):
    if not report["inputs"]:
        raise RunError(f"{folder}/report.json names no file that the run read")
    if differing := differing_sources(report, root):
        raise RunError(f"the run in {folder} read other versions of {', '.join(differing[:6])}"
                       + f" and {len(differing) - 6} more" * (len(differing) > 6) + " than this checkout holds")


def commit(root="."):
    try:
        done = subprocess.run(["git", "log", "-1", "--format=%h %cs"], cwd=root, capture_output=True, text=True,
                              check=True, timeout=30)
    except (OSError, subprocess.SubprocessError) as error:
        raise RunError(f"git can't name the commit: {error}") from None
    words = done.stdout.split()
    if len(words) != 2:
        raise RunError(f"git log printed {done.stdout!r}")
    return f"{words[0]} of {words[1]}"
