import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from handrail import plots
from handrail.deck import UI
from handrail.run_folder import (RunError, by_row, check_sources, commit, number, read_config, read_report,
                                 read_table, read_text, read_values, run_date, shown_folder, worst)

PLOT_CORNER = "tt"
POWER_CORNER = "tt"
MODEL_BENCH = "model"
LANE_BENCH = "lane"

# command benches by what they simulate, as every deck bench simulates transistors
SOURCES = {
    "model": "model",
    "lane": "transistors",
    "divider": "transistors",
    "slicer_offset": "transistors",
    "pair_map": "transistors",
    "logic": "RTL on the lane model",
    "reset": "RTL in Icarus",
    "flow": "layout, stock OpenROAD flow",
}

BRANCHES = {
    "tx_core": "TX core (16:4 stage, 4:1 mux, predriver)",
    "tx_driver": "TX driver, through its own sense source",
    "termination": "Termination",
    "rx_core": "RX core (slicers, DFE, deserializer)",
    "rx_clock": "RX clock path (WCK receiver, divider, buffers, duty detector)",
    "vref_ladder": "VREF ladder",
    "wck_share": "One eighth of the WCK drivers and terminations",
}

FIGURE_LINE = re.compile(r"^(\w+) = (.*)$")
EYE_LINE = re.compile(r"^estimated inner eye at (\S+): height (\S+) mV at the best phase, "
                      r"width (\S+) UI at the best threshold$")
BRING_UP_LINE = re.compile(r"^bring-up of dq_logic \(WIDTH 16, Icarus\) on this model: "
                           r"(trained|failed in step \d+, cause \d+) after (\d+) UI$")
ASSUMED_LINE = "assumed in the eye, each an estimate:"
JITTER_LINE = re.compile(r"^  random jitter (\S+) ps rms, Gaussian$")
PHASES_LINE = re.compile(r"^  phase offsets ((?:\S+ )+)ps$")
NOISE_LINE = re.compile(r"^  (\S.*): (\S+) mV rms$")
ENERGY_LINE = re.compile(r"^energy over (\d+) UI, one PRBS7 period after settling in each segment:$")
POWER_LINE = re.compile(r"^power (\w+) (\S+) mW$")
IMAGE = re.compile(r"!\[[^\]]*\]\(([^)\s]+)\)")


@dataclass
class ModelRun:
    figures: dict
    ber: str
    bring_up: str
    training_ui: int
    jitter_ps: float
    noise: dict
    phase_offsets: list
    latency: tuple = None


@dataclass
class PowerRun:
    figures: dict
    bits: int
    branches: dict = field(default_factory=dict)


def finite(text, where):
    try:
        value = float(text)
    except ValueError:
        raise RunError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise RunError(f"{where}: {text!r} is not finite")
    return value


def printed_figures(text, path):
    """Every 'name = number' line of a command's log, each name once."""
    figures = {}
    for line_number, line in enumerate(text.splitlines(), start=1):
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, value = match[1].lower(), finite(match[2].strip(), f"{path} line {line_number}")
        if name in figures and figures[name] != value:
            raise RunError(f"{path} prints {name} twice, as {number(figures[name])} and {number(value)}")
        figures[name] = value
    return figures


def only_match(pattern, lines, path, what):
    found = [match for match in map(pattern.match, lines) if match]
    if len(found) != 1:
        raise RunError(f"{path} holds {len(found)} lines of {what}, and one is needed")
    return found[0]


def read_model_log(path):
    text = read_text(path, "model bench log")
    lines = text.splitlines()
    figures = printed_figures(text, path)
    for name in ("eye_height_mv", "eye_width_ui", "training_ui"):
        if name not in figures:
            raise RunError(f"{path} prints no {name}")

    eye = only_match(EYE_LINE, lines, path, "the estimated eye")
    bring_up = only_match(BRING_UP_LINE, lines, path, "the bring-up's end")
    height, width = finite(eye[2], path), finite(eye[3], path)
    if abs(height - figures["eye_height_mv"]) > 0.051 or abs(width - figures["eye_width_ui"]) > 0.00051:
        raise RunError(f"{path}: the eye line reads {eye[2]} mV and {eye[3]} UI, the figures "
                       f"{figures['eye_height_mv']} mV and {figures['eye_width_ui']} UI")
    if int(bring_up[2]) != figures["training_ui"]:
        raise RunError(f"{path}: the bring-up took {bring_up[2]} UI and training_ui is {figures['training_ui']}")

    # the block of assumptions, every line of it read
    if lines.count(ASSUMED_LINE) != 1:
        raise RunError(f"{path} holds {lines.count(ASSUMED_LINE)} lines '{ASSUMED_LINE}', and one is needed")
    jitter, noise, phases = None, {}, None
    for line in lines[lines.index(ASSUMED_LINE) + 1:]:
        if not line.startswith("  "):
            break
        if match := JITTER_LINE.match(line):
            jitter = finite(match[1], path)
        elif match := PHASES_LINE.match(line):
            phases = [finite(word, path) for word in match[1].split()]
        elif match := NOISE_LINE.match(line):
            noise[match[1]] = finite(match[2], path)
        else:
            raise RunError(f"{path}: unparsed line among the eye's assumptions: {line!r}")
    if jitter is None or not noise or phases is None:
        raise RunError(f"{path}: the eye's assumptions lack the random jitter, a noise term or the phase offsets")

    latency = [(name, value) for name, value in figures.items() if name.startswith("detector_latency_")]
    if len(latency) > 1:
        raise RunError(f"{path} prints {len(latency)} detector latencies")
    latency = (latency[0][1], latency[0][0].rpartition("_")[2]) if latency else None
    return ModelRun(figures, eye[1], bring_up[1], int(bring_up[2]), jitter, noise, phases, latency)


def read_power_log(path):
    text = read_text(path, "lane bench log")
    lines = text.splitlines()
    figures = printed_figures(text, path)
    over = only_match(ENERGY_LINE, lines, path, "the energy window")
    run = PowerRun(figures, int(over[1]))
    for line in lines:
        if not line.startswith("power "):
            continue
        match = POWER_LINE.match(line)
        if not match:
            raise RunError(f"{path}: unparsed power line {line!r}")
        if match[1] not in BRANCHES:
            raise RunError(f"{path}: power branch {match[1]} has no description here")
        if match[1] in run.branches:
            raise RunError(f"{path} prints the power of {match[1]} twice")
        run.branches[match[1]] = finite(match[2], path)
    if not run.branches:
        raise RunError(f"{path} prints no power line")
    if "energy_pj_bit" not in figures:
        raise RunError(f"{path} prints no energy_pj_bit")

    # each branch is rounded to 1 uW, so the sum holds to well within 1 %
    summed = sum(run.branches.values()) * 1e-3 * UI * 1e12
    if not math.isclose(summed, figures["energy_pj_bit"], rel_tol=0.01):
        raise RunError(f"{path}: the branches add up to {summed:.4f} pJ/bit, and energy_pj_bit is "
                       f"{figures['energy_pj_bit']}")
    return run


# results

def cell(text):
    return " ".join(str(text).split()).replace("|", r"\|")


def source_of(config, row, values):
    bench = config.benches.get(row.bench)
    if bench is None:
        raise RunError(f"row {row.name} takes its figure from bench {row.bench}, which the configuration lacks")
    source = SOURCES.get(row.bench) or ("transistors" if "deck" in bench else None)
    if source is None:
        raise RunError(f"no source (transistors, model, RTL or layout) is known for bench {row.bench}")
    if source == "transistors" and values and all(value.netlist == "schematic" for value in values):
        source += ", schematic"
    return f"{source} (`{row.bench}`)"


def statuses_of(config, table):
    """Each row's status as the run's table gives it."""
    named = {row.about or row.name: row for row in config.rows.values()}
    statuses = {}
    for line in table:
        row = named.get(line["Row"])
        if row is None:
            raise RunError(f"the run's table holds a row {line['Row']!r} that the configuration lacks")
        if row.name in statuses:
            raise RunError(f"the run's table holds row {row.name} twice")
        statuses[row.name] = line["Status"].replace(" on the schematic", "")
    if lacking := [name for name in config.rows if name not in statuses]:
        raise RunError(f"the run's table lacks the rows {', '.join(lacking)}")
    return statuses


def spec_items(report):
    return {item["name"]: item for item in report["checks"].get("spec", {}).get("items", [])}


def results_table(config, values, statuses):
    corners = [corner["name"] for corner in config.corners]
    lines = ["| Row | Limit | " + " | ".join(corners) + " | Worst | Status | Source |",
             "|---|---|" + "---|" * len(corners) + "---|---|---|"]
    for row in config.rows.values():
        own = values.get(row.name, [])
        cells = {corner: [] for corner in corners}
        for value in own:
            if value.corner not in cells:
                raise RunError(f"row {row.name} was measured at {value.where}, outside the corners "
                               f"{', '.join(corners)}")
            text = number(value.value) + f" at {value.conditions}" * bool(value.conditions)
            cells[value.corner].append(text + " (missed)" * (row.margin(value.value) < 0))
        if own:
            chosen = worst(row, own)
            worst_text = f"{number(chosen.value)} at {chosen.where}"
        else:
            worst_text = "not measured"
        lines.append(f"| {row.about or row.name} (`{row.name}`) | {row.limit} | "
                     + " | ".join("; ".join(cells[corner]) for corner in corners)
                     + f" | {worst_text} | {statuses[row.name]} | {source_of(config, row, own)} |")
    return "\n".join(lines)


def not_met_table(config, values, statuses, report):
    items = spec_items(report)
    lines = ["| Row | Worst | Limit | Reason |", "|---|---|---|---|"]
    for row in config.rows.values():
        if statuses[row.name].split(" (")[0] == "met":
            continue
        item = items.get(row.name, {})
        own = values.get(row.name)
        if own:
            chosen = worst(row, own)
            figure = f"{number(chosen.value)} {row.unit} at {chosen.where}"
        else:
            figure = "not measured: " + (item.get("text") or "the run gives no reason")
        if row.stretch:
            reason = "a stretch row, which gates nothing"
        else:
            reason = item.get("pending") or "not on the pending list"
        lines.append(f"| {row.about or row.name} (`{row.name}`) | {cell(figure)} | {row.limit} | {cell(reason)} |")
    if len(lines) == 2:
        return "Every row was met in this run."
    return "\n".join(lines)


def read_pending(path):
    own = {}
    for line in read_text(path, "pending list").splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        if ":" not in key:
            own[key] = reason.strip()
    return own


def open_items_text(config, report, pending):
    lines = ["| Check | Item | Status | Finding | Pending reason |", "|---|---|---|---|---|"]
    for check, result in report["checks"].items():
        for item in result.get("items", []):
            if item["status"] == "pass" or (check == "spec" and item["name"] in config.rows):
                continue
            lines.append(f"| {check} | `{item['name']}` | {item['status']} | {cell(item.get('text', ''))} | "
                         f"{cell(item.get('pending', 'not on the pending list'))} |")
    parts = ["\n".join(lines) if len(lines) > 2 else "No other item of the run failed."]
    if pending:
        parts.append("The project's own open items, which the sign-off run does not judge:")
        parts.append("\n".join(["| Item | Reason |", "|---|---|"]
                               + [f"| `{key}` | {cell(reason)} |" for key, reason in pending.items()]))
    return "\n\n".join(parts)


# sections

def run_text(folder, report, command_text, commit_text, date):
    checks = report["checks"]
    lines = [f"The figures come from the whole sign-off run `{command_text}` in `{shown_folder(folder)}` of a "
             f"checkout of commit {commit_text}, dated {date}, which ended `SIGNOFF {report['verdict']}`.", "",
             "| Check | Status | Items passed |", "|---|---|---|"]
    for name, result in checks.items():
        items = result.get("items", [])
        passed = sum(item["status"] == "pass" for item in items)
        lines.append(f"| {name} | {result['status']} | {passed} of {len(items)} |")
    return "\n".join(lines)


def corners_text(config):
    lines = ["| Corner | Process | VDD and VDDQ (V) | Temperature (C) | Resistors | Capacitors |",
             "|---|---|---|---|---|---|"]
    for corner in config.corners:
        params = corner.get("params", {})
        vddq = params.get("vddq", corner["vdd"])
        supply = f"{corner['vdd']:g}" if vddq == corner["vdd"] else f"{corner['vdd']:g} and {vddq:g}"
        spread = [f"{(params.get(name, 1.0) - 1) * 100:+.0f} %" if params.get(name, 1.0) != 1 else "nominal"
                  for name in ("res_scale", "cap_scale")]
        lines.append(f"| {corner['name']} | {corner['process']} | {supply} | {corner['temp']:g} | "
                     f"{spread[0]} | {spread[1]} |")
    return "\n".join(lines)


def model_text(config, models):
    corners = list(models)
    bers = {model.ber for model in models.values()}
    if len(bers) != 1:
        raise RunError(f"the model bench estimated its eye at {', '.join(sorted(bers))} at different corners")
    ber = bers.pop()
    names = list(models[corners[0]].noise)
    for corner, model in models.items():
        if list(model.noise) != names:
            raise RunError(f"the model bench assumed other noise terms at {corner}: {', '.join(model.noise)}")

    def line(label, cells):
        return f"| {label} | " + " | ".join(cells) + " |"

    lines = ["| Figure | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners),
             line(f"Inner eye height at {ber} after the DFE, best phase (mV, estimate)",
                  [f"{model.figures['eye_height_mv']:.1f}" for model in models.values()]),
             line(f"Inner eye width at {ber} after the DFE, best threshold (UI, estimate)",
                  [f"{model.figures['eye_width_ui']:.3f}" for model in models.values()]),
             line("Random jitter assumed (ps rms)", [f"{model.jitter_ps:.2f}" for model in models.values()])]
    for name in names:
        lines.append(line(f"{name[:1].upper()}{name[1:]}, assumed (mV rms)",
                          [f"{model.noise[name]:.2f}" for model in models.values()]))
    lines.append(line("Phase offsets at the trained duty code (ps)",
                      [" ".join(f"{offset:+.2f}" for offset in model.phase_offsets) for model in models.values()]))
    lines.append(line("Duty detector latency", [f"{number(model.latency[0])} {model.latency[1]}" if model.latency
                                                else "not printed by the model bench"
                                                for model in models.values()]))
    return "\n".join(lines)


def training_text(models):
    lines = ["| Corner | Bring-up on the corner's model | Training (UI) | Training time (us) |", "|---|---|---|---|"]
    for corner, model in models.items():
        lines.append(f"| {corner} | {model.bring_up} | {model.training_ui:,} | {model.training_ui * UI * 1e6:.3f} |")
    return "\n".join(lines)


def power_text(power):
    lines = [f"Power by branch at {POWER_CORNER}, over {power.bits} UI (one PRBS7 period after settling in each "
             f"segment of the lane):", "", "| Branch | mW |", "|---|---|"]
    for branch, milliwatts in power.branches.items():
        lines.append(f"| {BRANCHES[branch]} | {milliwatts:.3f} |")
    total = sum(power.branches.values())
    lines.append(f"| Total | {total:.3f} |")
    lines += ["", f"The energy per bit is {power.figures['energy_pj_bit']:.4f} pJ/bit."]
    return "\n".join(lines)


WIRELOAD_FIRST = re.compile(r"^Generated by `make wireload` .*commit (\w+) of (\S+?)[.;,]")


def wireload_text(path, commit_text):
    lines = read_text(path, "wire-load table").splitlines()
    first = WIRELOAD_FIRST.match(lines[0]) if lines else None
    if not first:
        raise RunError(f"{path} does not begin by saying that make wireload generated it, and from which commit")
    body = [line for line in lines[1:] if not line.startswith("# ")]
    while body and not body[0].strip():
        body.pop(0)
    text = "\n".join(body)
    if f"{first[1]} of {first[2]}" != commit_text:
        text = (f"These runs are of commit {first[1]} of {first[2]}, not of the commit of this datasheet.\n\n"
                + text)
    return text


def fill(template, parts):
    found = re.findall(r"\{\{(\w+)\}\}", template)
    if unknown := sorted(set(found) - set(parts)):
        raise RunError(f"the template names unknown parts {', '.join(unknown)}")
    if missing := [name for name in parts if found.count(name) != 1]:
        raise RunError(f"the template must name each of {', '.join(missing)} once")
    return re.sub(r"\{\{(\w+)\}\}", lambda match: parts[match[1]], template)


def command_of(folder, config_path, config):
    shown = shown_folder(folder)
    return f"signoff run {config_path}" + f" --out {shown}" * (shown != Path("build/signoff") / config.name)


def build(run, out, config_path="signoff/dq_slice.toml", template="doc/datasheet.in.md", pending="signoff/pending",
          wireload="doc/wireload.md", root=".", commit_text=None):
    run, out, root = Path(run), Path(out), Path(root)
    config = read_config(config_path, root)
    report = read_report(run)
    if report["name"] != config.name:
        raise RunError(f"{run} is a run of {report['name']}, not of {config.name}")
    check_sources(report, run, root)
    commit_text = commit_text or commit(root)

    values = by_row(config, read_values(run), run / "spec" / "values.csv")
    statuses = statuses_of(config, read_table(run))

    corners = [corner["name"] for corner in config.corners]
    models = {}
    for corner in corners:
        path = run / "spec" / MODEL_BENCH / corner / "command.log"
        models[corner] = read_model_log(path)
    power_path = run / "spec" / LANE_BENCH / POWER_CORNER / "command.log"
    power = read_power_log(power_path)

    parts = {
        "run": run_text(run, report, command_of(run, config_path, config), commit_text, run_date(run)),
        "corners": corners_text(config),
        "results": results_table(config, values, statuses),
        "not_met": not_met_table(config, values, statuses, report),
        "open_items": open_items_text(config, report, read_pending(root / pending)),
        "model": model_text(config, models),
        "training": training_text(models),
        "power": power_text(power),
        "wireload": wireload_text(root / wireload, commit_text),
    }
    body = fill(read_text(root / template, "datasheet template"), parts)

    # plots of the run's own model at the typical corner
    try:
        data = plots.load(run / "spec" / MODEL_BENCH / PLOT_CORNER)
    except ValueError as error:
        raise RunError(str(error)) from None
    out.parent.mkdir(parents=True, exist_ok=True)
    label = (f"make datasheet, model bench at {PLOT_CORNER} of {command_of(run, config_path, config)} on commit "
             f"{commit_text}, run {run_date(run)}")
    plots.channel_loss(data, label, out.parent / f"channel_loss_{PLOT_CORNER}.png")
    plots.statistical_eye(data, label, out.parent / f"eye_{PLOT_CORNER}.png")
    plots.bathtub(data, label, out.parent / f"bathtub_{PLOT_CORNER}.png")
    if missing := [name for name in IMAGE.findall(body) if not (out.parent / name).is_file()]:
        raise RunError(f"the datasheet shows plots that are missing: {', '.join(missing)}")

    first = (f"Generated by `make datasheet` (`python3 -m handrail.datasheet`) from the sign-off run "
             f"`{command_of(run, config_path, config)}` of {run_date(run)}, which ended `SIGNOFF {report['verdict']}`, "
             f"on commit {commit_text}. Edit `{template}` or the generator, not this file.")
    out.write_text(first + "\n\n" + body.rstrip("\n") + "\n")
    return out


def results_only(run, config_path="signoff/dq_slice.toml", root="."):
    """The results table alone, every row at every corner, as the README carries it."""
    run, root = Path(run), Path(root)
    config = read_config(config_path, root)
    read_report(run)
    values = by_row(config, read_values(run), run / "spec" / "values.csv")
    return results_table(config, values, statuses_of(config, read_table(run)))


def main():
    parser = argparse.ArgumentParser(description="the slice's datasheet from a whole sign-off run")
    parser.add_argument("run", help="the run's folder, e.g. build/signoff/dq_slice")
    parser.add_argument("out", nargs="?", help="e.g. doc/datasheet.md; the plots are drawn beside it")
    parser.add_argument("--results", action="store_true", help="print the results table alone and write nothing")
    parser.add_argument("--commit", help="the run's commit, when the checkout has moved on since it")
    parser.add_argument("--config", default="signoff/dq_slice.toml")
    parser.add_argument("--template", default="doc/datasheet.in.md")
    parser.add_argument("--wireload", default="doc/wireload.md")
    options = parser.parse_args()
    if options.results:
        try:
            print(results_only(options.run, options.config))
        except RunError as error:
            print(f"datasheet: {error}", file=sys.stderr)
            sys.exit(1)
        return
    if options.out is None:
        parser.error("the datasheet needs an output file")
    try:
        build(options.run, options.out, options.config, options.template, wireload=options.wireload,
              commit_text=options.commit)
    except RunError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"datasheet: wrote {options.out}")


if __name__ == "__main__":
    main()
