import argparse
import re
import sys
from pathlib import Path

from handrail.run_folder import (RunError, check_sources, commit, number, read_config, read_report, read_values,
                                 run_date, shown_folder, signed, worst_by_place)

ENERGY_ROW = "energy"
ENERGY_CORNER = "tt"
WIRE = "wire"


def wire_of(config, report, folder):
    """The wire load a run read, from the one [spice] include that holds $wire."""
    templates = [path for path in config.spice_include if f"${WIRE}" in path or f"${{{WIRE}}}" in path]
    if len(templates) != 1:
        raise RunError(f"the configuration's [spice] include names no single file by ${WIRE}")
    pattern = re.escape(templates[0]).replace(re.escape(f"${{{WIRE}}}"), "(.+)").replace(re.escape(f"${WIRE}"), "(.+)")
    loads = {match[1] for match in (re.fullmatch(pattern, path) for path in report["inputs"]) if match}
    if len(loads) != 1:
        raise RunError(f"the run in {folder} read {len(loads)} wire-load files ({templates[0]}), and one is needed")
    return loads.pop()


def run_command(config_path, config, folder, wire):
    words = ["signoff run", str(config_path)]
    if wire != config.variables.get(WIRE):
        words.append(f"-D {WIRE}={wire} --only spec")
    shown = shown_folder(folder)
    if shown != Path("build/signoff") / config.name:
        words.append(f"--out {shown}")
    return " ".join(words)


def compare(config, first, second, first_name="1x", second_name="2x"):
    """Table lines of every row and place of both runs, in the configuration's order."""
    # a run that gave a row no value misses it there, and the table says so
    if lacking := [place for place in second if place not in first]:
        raise RunError(f"row {lacking[0][0]} at {lacking[0][1]} is in the {second_name} run and not in the "
                       f"{first_name} run")

    order = {name: index for index, name in enumerate(config.rows)}
    corners = {corner["name"]: index for index, corner in enumerate(config.corners)}
    places = sorted(first, key=lambda place: (order[place[0]], corners.get(place[1].split()[0], len(corners)),
                                              place[1]))
    lines = [f"| Row | Corner | {first_name} | {second_name} | Unit | Limit | Margin at {second_name} | Note |",
             "|---|---|---|---|---|---|---|---|"]
    for place in places:
        row = config.rows[place[0]]
        low = first[place].value
        if place not in second:
            lines.append(f"| `{row.name}` | {place[1]} | {number(low)} | no value | {row.unit} | "
                         f"{row.limit.removesuffix(row.unit).strip()} | none (missed) | the {second_name} run gave "
                         f"no value, see its report |")
            continue
        high = second[place].value
        margin = row.margin(high)
        notes = ["stretch"] * row.stretch
        if margin < 0:
            notes.append("missed at both loads" if row.margin(low) < 0 else f"missed at {second_name}")
        elif row.margin(low) < 0:
            notes.append(f"missed at {first_name} only")
        lines.append(f"| `{row.name}` | {place[1]} | {number(low)} | {number(high)} | {row.unit} | "
                     f"{row.limit.removesuffix(row.unit).strip()} | {signed(margin)}"
                     + " (missed)" * (margin < 0) + f" | {', '.join(notes)} |")
    return lines


def energy_text(first, second):
    place = (ENERGY_ROW, ENERGY_CORNER)
    for name, run in (("1x", first), ("2x", second)):
        if place not in run:
            raise RunError(f"the {name} run has no row {ENERGY_ROW} at {ENERGY_CORNER}")
    low, high = first[place].value, second[place].value
    return (f"The energy per bit at {ENERGY_CORNER} is {number(low)} {first[place].unit} with the wire load of "
            f"the first run and {number(high)} {second[place].unit} with it doubled "
            f"({(high / low - 1) * 100:+.1f} %).")


def build(first_folder, second_folder, out, config_path="signoff/dq_slice.toml", root=".", commit_text=None):
    root = Path(root)
    config = read_config(config_path, root)
    runs = []
    for folder, expected in ((first_folder, "1x"), (second_folder, "2x")):
        if not Path(folder).is_dir():
            raise RunError(f"there is no run folder {folder}")
        report = read_report(folder, rows_only=expected == "2x")
        if report["name"] != config.name:
            raise RunError(f"{folder} is a run of {report['name']}, not of {config.name}")
        wire = wire_of(config, report, folder)
        if wire != expected:
            raise RunError(f"the run in {folder} read the wire load {wire}, and the {expected} run is wanted there")
        check_sources(report, folder, root)
        values = worst_by_place(config, read_values(folder), Path(folder) / "spec" / "values.csv")
        runs.append((folder, report, wire, values))
    commit_text = commit_text or commit(root)

    (first, first_report, _, first_values), (second, second_report, _, second_values) = runs
    lines = [f"Generated by `make wireload` (`python3 -m handrail.wireload`) from a whole sign-off run and a run of "
             f"every row with the wire load doubled, both of commit {commit_text}. Do not edit it by hand.", "",
             "# Margins with doubled wire load", "",
             "| Wire load | Command | Commit | Run date | Verdict |", "|---|---|---|---|---|"]
    for folder, report, wire, _ in runs:
        lines.append(f"| {wire} | `{run_command(config_path, config, folder, wire)}` | {commit_text} | "
                     f"{run_date(folder)} | `SIGNOFF {report['verdict']}` |")
    lines += ["", "Each row of either run's values is given at each place it was measured, with the worst value "
              "where a bench printed it more than once. The margin is the 2x value's distance inside its limit, "
              "negative where the row is missed. Stretch rows gate nothing.", ""]
    lines += compare(config, first_values, second_values)
    lines += ["", energy_text(first_values, second_values)]
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("\n".join(lines) + "\n")
    return out


def main():
    parser = argparse.ArgumentParser(description="every row's margin with the wire load doubled")
    parser.add_argument("first", help="the whole run at the usual wire load, e.g. build/signoff/dq_slice")
    parser.add_argument("second", help="the whole run with -D wire=2x")
    parser.add_argument("out", help="e.g. doc/wireload.md")
    parser.add_argument("--config", default="signoff/dq_slice.toml")
    parser.add_argument("--commit", help="the runs' commit, when the checkout has moved on since them")
    options = parser.parse_args()
    try:
        build(options.first, options.second, options.out, options.config, commit_text=options.commit)
    except RunError as error:
        print(f"wireload: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"wireload: wrote {options.out}")


if __name__ == "__main__":
    main()
