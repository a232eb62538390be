import argparse
import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

STEPS = ["idle", "duty", "offset", "align", "lock", "lms", "offset2", "lms2", "check", "done"]


def read_trace(path):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise ValueError(f"{path} holds no trace rows")
    columns = ["ui", "step", "code_p", "code_n", "duty"] + [f"trim{s}" for s in range(8)]
    missing = [name for name in columns if name not in rows[0]]
    if missing:
        raise ValueError(f"{path} lacks the columns {', '.join(missing)}")
    return {name: [int(row[name]) for row in rows] for name in columns}


def plot(trace, path):
    figure, (ladder, trims) = plt.subplots(2, 1, figsize=(7.0, 4.6), sharex=True, dpi=110)
    ui = trace["ui"]
    ladder.step(ui, trace["code_p"], where="post", label="code_p (VREFP)")
    ladder.step(ui, trace["code_n"], where="post", label="code_n (VREFN)")
    ladder.set_ylabel("ladder code")
    for slicer in range(8):
        name = f"{slicer // 2}{'pn'[slicer % 2]}"
        trims.step(ui, trace[f"trim{slicer}"], where="post", linewidth=0.9, label=name)
    trims.step(ui, trace["duty"], where="post", color="black", linewidth=1.4, label="duty")
    trims.set_ylabel("trim and duty code")
    trims.set_xlabel("UI from reset release")

    # step boundaries
    for axis in (ladder, trims):
        previous = None
        for x, step in zip(ui, trace["step"]):
            if step != previous and previous is not None:
                axis.axvline(x, color="0.8", linewidth=0.6, zorder=0)
            previous = step
    starts = [(x, step) for index, (x, step) in enumerate(zip(ui, trace["step"]))
              if index == 0 or trace["step"][index - 1] != step]
    for x, step in starts:
        if 0 < step < len(STEPS):
            ladder.text(x, 1.02, STEPS[step], transform=ladder.get_xaxis_transform(), fontsize=6, rotation=45)

    ladder.legend(fontsize=7, loc="lower right")
    trims.legend(fontsize=6, ncol=5, loc="lower right")
    figure.tight_layout()
    figure.savefig(path)


def main():
    parser = argparse.ArgumentParser(description="training trace from the logic bench's normal bring-up")
    parser.add_argument("trace", help="training_trace.csv written by the bench")
    parser.add_argument("png")
    options = parser.parse_args()
    try:
        plot(read_trace(options.trace), options.png)
    except (OSError, ValueError) as failure:
        print(f"plot_training: {failure}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
