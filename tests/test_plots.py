import numpy as np
import pytest

from handrail import plots


def eye_data():
    phases = np.linspace(100e-12, 200e-12, 41)
    offsets = np.linspace(-0.1, 0.1, 21)
    distance = np.hypot((phases[:, None] - 150e-12) / 30e-12, offsets[None, :] / 0.06)
    log_ber = np.clip(-16 + 14 * distance, -16, -0.3)
    frequency = np.linspace(0, 40e9, 81)
    return {"phases": phases, "offsets": offsets, "log_ber": log_ber, "bathtub_time": log_ber[:, 10],
            "bathtub_volts": log_ber[20, :], "best_phase": 150e-12, "best_offset": 0.0, "height": 0.1,
            "width_ui": 0.6, "frequency": frequency, "measured": 0.5 * np.exp(-frequency / 20e9),
            "fitted": 0.5 * np.exp(-frequency / 20e9)}


def test_plots_are_drawn(tmp_path):
    np.savez(tmp_path / "eye.npz", **eye_data())
    data = plots.load(tmp_path)
    for draw, name in ((plots.channel_loss, "loss.png"), (plots.statistical_eye, "eye.png"),
                       (plots.bathtub, "bathtub.png")):
        draw(data, "test run", tmp_path / name)
        assert (tmp_path / name).stat().st_size > 5000


def test_missing_run_fails(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        plots.load(tmp_path)


def test_missing_field_fails(tmp_path):
    data = eye_data()
    del data["bathtub_time"]
    np.savez(tmp_path / "eye.npz", **data)
    with pytest.raises(ValueError, match="bathtub_time"):
        plots.load(tmp_path)


def test_nan_fails(tmp_path):
    data = eye_data()
    data["log_ber"][3, 4] = np.nan
    np.savez(tmp_path / "eye.npz", **data)
    with pytest.raises(ValueError, match="NaN"):
        plots.load(tmp_path)


def test_titles_wrap_to_the_figure():
    label = "make datasheet, model bench at tt of signoff run signoff/dq_slice.toml on commit 710eb7c of 2026-12-21"
    lines = plots.title(f"channel loss, {label}", 4.6).split("\n")
    assert len(lines) >= 2 and all(len(line) <= 4.6 * plots.TITLE_CHARACTERS_PER_INCH for line in lines)
    assert " ".join(lines) == f"channel loss, {label}"
    assert plots.title("short\nsecond line", 4.0) == "short\nsecond line"
