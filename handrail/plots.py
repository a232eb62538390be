import argparse
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

FIELDS = ("phases", "offsets", "log_ber", "bathtub_time", "bathtub_volts", "best_phase", "best_offset", "height",
          "width_ui", "frequency", "measured", "fitted")


def load(run_folder):
    path = Path(run_folder) / "eye.npz"
    if not path.exists():
        raise ValueError(f"{path} is missing; run the model bench first")
    data = dict(np.load(path))
    missing = [name for name in FIELDS if name not in data]
    if missing:
        raise ValueError(f"{path} lacks {', '.join(missing)}")
    for name in FIELDS:
        if not np.all(np.isfinite(np.real(data[name])) | np.isneginf(np.real(data[name]))):
            raise ValueError(f"{path}: {name} holds NaN")
    return data


# characters of an 8 pt title line that fit across a figure this many inches wide
TITLE_CHARACTERS_PER_INCH = 13


def title(text, width_inches):
    """Title text broken into lines that fit the figure."""
    width = int(width_inches * TITLE_CHARACTERS_PER_INCH)
    return "\n".join(textwrap.fill(line, width) for line in text.split("\n"))


def channel_loss(data, label, path):
    figure, axis = plt.subplots(figsize=(5.5, 3.4), dpi=100)
    gigahertz = data["frequency"] / 1e9
    axis.plot(gigahertz, 20 * np.log10(np.abs(data["measured"])), label="SPICE channel, loaded")
    axis.plot(gigahertz, 20 * np.log10(np.abs(data["fitted"])), "--", label="vector fit")
    axis.axvline(8, color="grey", linewidth=0.6)
    axis.set_xlim(0, 40)
    axis.set_ylim(-40, 0)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("victim transfer (dB)")
    axis.set_title(title(f"channel loss, {label}", 4.6), fontsize=8)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def statistical_eye(data, label, path):
    figure, axis = plt.subplots(figsize=(5.5, 3.8), dpi=100)
    picoseconds = data["phases"] * 1e12
    millivolts = data["offsets"] * 1e3
    levels = np.arange(-16, 1, 1)
    shown = np.clip(data["log_ber"].T, -16, 0)
    mesh = axis.contourf(picoseconds, millivolts, shown, levels=levels, cmap="viridis")
    axis.contour(picoseconds, millivolts, data["log_ber"].T, levels=[-12], colors="white", linewidths=1.2,
                 linestyles="solid")
    figure.colorbar(mesh, ax=axis, label="log10 BER")
    axis.set_xlabel("sampling instant (ps)")
    axis.set_ylabel("threshold offset (mV)")
    axis.set_title(title(f"statistical eye after the DFE, 1e-12 contour in white (estimate)\n{label}", 4.0),
                   fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def bathtub(data, label, path):
    figure, (timing, voltage) = plt.subplots(1, 2, figsize=(7, 3.2), dpi=100)
    timing.plot(data["phases"] * 1e12, np.clip(data["bathtub_time"], -18, 0))
    timing.axhline(-12, color="grey", linewidth=0.6)
    timing.set_xlabel("sampling instant (ps)")
    timing.set_ylabel("log10 BER")
    timing.set_title(f"width {float(data['width_ui']):.3f} UI at the best threshold", fontsize=8)
    voltage.plot(data["offsets"] * 1e3, np.clip(data["bathtub_volts"], -18, 0))
    voltage.axhline(-12, color="grey", linewidth=0.6)
    voltage.set_xlabel("threshold offset (mV)")
    voltage.set_title(f"height {float(data['height']) * 1e3:.1f} mV at the best phase", fontsize=8)
    figure.suptitle(title(f"bathtubs (estimate), {label}", 6.6), fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="channel, eye and bathtub plots from a model bench run")
    parser.add_argument("run_folder")
    parser.add_argument("out_folder")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--label", required=True, help="the run that made the data, printed on each plot")
    options = parser.parse_args()
    try:
        data = load(options.run_folder)
    except ValueError as failure:
        print(f"plots: {failure}", file=sys.stderr)
        sys.exit(1)
    out = Path(options.out_folder)
    out.mkdir(parents=True, exist_ok=True)
    channel_loss(data, options.label, out / f"channel_loss_{options.corner}.png")
    statistical_eye(data, options.label, out / f"eye_{options.corner}.png")
    bathtub(data, options.label, out / f"bathtub_{options.corner}.png")


if __name__ == "__main__":
    main()
