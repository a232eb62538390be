import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from handrail import bench, lane, supply
from handrail.bench import ClockModel
from handrail.deck import QUARTER, SEED_VARIABLE, UI, Corner

NAMES = lane.PHASES


def rises(edges, count=8):
    return {name: edge + QUARTER * np.arange(count) for name, edge in zip(NAMES, edges)}


def clock_run(late):
    edges = [10e-12, 10e-12 + UI + late, 10e-12 + 2 * UI, 10e-12 + 3 * UI + late]
    found = rises(edges)
    return {"phases": lane.phase_offsets(found, 0.0), "spacing": lane.phase_spacing(found)}


# phase spacing and duty error

def test_spacing_of_even_phases():
    spacing = lane.phase_spacing(rises([5e-12 + k * UI for k in range(4)]))
    assert np.allclose(spacing, [UI] * 4, atol=1e-15)


def test_late_odd_phases_give_their_lateness_as_duty_error():
    found = rises([0.0, UI + 3e-12, 2 * UI, 3 * UI + 3e-12])
    spacing = lane.phase_spacing(found)
    assert np.allclose(spacing, [UI + 3e-12, UI - 3e-12, UI + 3e-12, UI - 3e-12], atol=1e-15)
    assert lane.duty_error(spacing) == pytest.approx(3e-12, abs=1e-15)


def test_early_odd_phases_give_a_negative_error():
    spacing = lane.phase_spacing(rises([0.0, UI - 2e-12, 2 * UI, 3 * UI - 2e-12]))
    assert lane.duty_error(spacing) == pytest.approx(-2e-12, abs=1e-15)


def test_spacing_wraps_at_the_last_phase():
    spacing = lane.phase_spacing(rises([3 * UI, 4 * UI + 1e-12, 5 * UI, 6 * UI]))
    assert spacing[0] == pytest.approx(UI + 1e-12, abs=1e-15)
    assert spacing[1] == pytest.approx(UI - 1e-12, abs=1e-15)
    assert sum(spacing) == pytest.approx(QUARTER, abs=1e-15)


# duty model from two clock runs

def test_clock_model_interpolates_the_duty_error():
    model = ClockModel({-8: clock_run(-6e-12), 8: clock_run(2e-12)})
    assert model.step == pytest.approx(0.5e-12, rel=1e-9)
    assert model.error(0) == pytest.approx(-2e-12, abs=1e-16)
    assert model.error(4) == pytest.approx(0.0, abs=1e-16)


def test_clock_model_offsets_follow_the_code():
    model = ClockModel({8: clock_run(2e-12), -8: clock_run(-6e-12)})
    offsets = model.offsets(4)
    assert np.allclose(offsets, 0.0, atol=1e-16)
    offsets = model.offsets(-8)
    assert offsets[1] - offsets[0] == pytest.approx(-6e-12, abs=1e-16)
    assert offsets.mean() == pytest.approx(0.0, abs=1e-16)


def test_clock_model_rejects_a_trim_of_the_wrong_sense():
    with pytest.raises(RuntimeError, match="does not lengthen"):
        ClockModel({-8: clock_run(2e-12), 8: clock_run(-6e-12)})


# pins

def test_code_pins_are_sign_magnitude():
    assert lane.code_pins(-1, 6) == 0b100001
    assert lane.code_pins(31, 6) == 0b011111
    assert lane.code_pins(-15, 5) == 0b11111
    with pytest.raises(ValueError):
        lane.code_pins(32, 6)


def test_rx_codes_take_the_pins_bit_for_bit():
    pins = {"trim": [0b100000, 0b000001, 0, 0, 0, 0, 0, 0b111111], "duty": 0b10011, "code_p": 0b1010101,
            "code_n": 3, "force": 0b10, "cal": 0, "odt_en": 1}
    codes = lane.rx_codes(pins)
    assert [codes[f"t0p{b}"] for b in range(6)] == [0, 0, 0, 0, 0, 1]
    assert [codes[f"t0n{b}"] for b in range(6)] == [1, 0, 0, 0, 0, 0]
    assert [codes[f"t3n{b}"] for b in range(6)] == [1] * 6
    assert [codes[f"duty{b}"] for b in range(5)] == [1, 1, 0, 0, 1]
    assert [codes[f"code_p{b}"] for b in range(7)] == [1, 0, 1, 0, 1, 0, 1]
    assert (codes["force0"], codes["force1"]) == (0, 1)


# supply noise at the victim

def ground_run(wave, bits=400):
    time = np.arange(0, bits * UI, 1e-12)
    return {"time": time, "ground": wave(time), "centre": 20e-12, "first": 100 * UI}


def test_slow_ground_reaches_the_pad_at_the_dc_gain():
    step = 0.5e-12
    per_ui = round(UI / step)
    pulse = np.zeros(20 * per_ui)
    pulse[:per_ui] = 0.48
    run = ground_run(lambda t: 0.05 * np.sin(2 * np.pi * 300e6 * t))
    noise = supply.victim_noise(run, pulse, step, UI)
    expected_rms = 0.48 * 0.05 / np.sqrt(2)
    assert np.std(noise) == pytest.approx(expected_rms, rel=0.1)
    assert np.max(np.abs(noise)) < 0.48 * 0.05 * 1.05


def test_a_longer_pulse_tail_does_not_scale_the_noise_twice():
    step = 0.5e-12
    per_ui = round(UI / step)
    pulse = np.zeros(20 * per_ui)
    pulse[:per_ui] = 0.4
    pulse[per_ui:2 * per_ui] = 0.1
    slow = supply.victim_noise(ground_run(lambda t: 0.02 * np.sin(2 * np.pi * 200e6 * t)), pulse, step, UI)
    assert np.std(slow) == pytest.approx(0.5 * 0.02 / np.sqrt(2), rel=0.1)


def test_garbled_ground_fails():
    run = ground_run(lambda t: 0.01 * np.sin(t * 1e9))
    run["ground"][50] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        supply.victim_noise(run, np.ones(2000), 0.5e-12, UI)


def test_a_short_pulse_fails():
    run = ground_run(lambda t: 0.01 * np.sin(t * 1e9))
    with pytest.raises(ValueError, match="two UI"):
        supply.victim_noise(run, np.ones(10), 0.5e-12, UI)


# deterministic inner eye, model against the lane's own measurement

def synthetic_model(step=0.5e-12):
    from handrail.bench import CornerModel
    time = np.arange(0, 30 * UI, step)
    victim = 0.11 * np.exp(-0.5 * ((time - 150e-12) / 22e-12) ** 2) + 0.02 * np.exp(-(time - 150e-12) / 90e-12) * (
        time > 150e-12)
    neighbour = 0.004 * np.exp(-0.5 * ((time - 140e-12) / 15e-12) ** 2)
    model = object.__new__(CornerModel)
    model.victim, model.aggressors, model.mid = victim, [neighbour, -0.5 * neighbour], 0.525
    return model


def test_model_eye_equals_the_lane_measurement_of_the_same_waveform():
    from handrail import eye, prbs, stateye
    step = 0.5e-12
    model = synthetic_model(step)
    words = 24
    sent = prbs.unpack_words(lane.tx_words(words), 16)
    lag = 3
    launch = {"launch_phase": 45e-12, "near_first_bit_time": 5e-12 + 40e-12 + UI / 2 + lag * UI}
    assert lane.neighbour_lag(launch) == lag

    # the lane's waveform: victim bit n launched at start + n UI, neighbour bit m at start + (m - lag) UI
    start = 0.8e-9
    times = np.arange(0, start + (len(sent) + 4) * UI, step)
    wave = model.mid + stateye.superpose(UI, step, model.victim, 2.0 * sent - 1.0, times - start)
    for stream, response in zip(lane.neighbour_streams(words)[:2], model.aggressors):
        wave += stateye.superpose(UI, step, response, 2.0 * stream[lag:] - 1.0, times - start)

    centre = model.eye_centre(sent)
    index = np.arange(40, len(sent) - 8)
    offsets = np.array([-3e-12, 1e-12, 4e-12, -2e-12])[index % 4]
    instants = start + centre + index * UI + offsets
    vrefp, vrefn = model.mid + 0.03, model.mid - 0.03
    samples = {"index": index, "offset": offsets, "vrefp": np.full(index.size, vrefp),
               "vrefn": np.full(index.size, vrefn), "bits": sent[index], "previous": sent[index - 1]}
    lane_eye = eye.inner_eye(eye.sample(times, wave, instants), sent[index], sent[index - 1], vrefp, vrefn)
    model_eye = model.deterministic_eye(launch, samples, sent)
    assert lane_eye["height"] > 0.1
    assert model_eye["height"] == pytest.approx(lane_eye["height"], abs=0.1e-3)

    swept = (instants[:, None] + lane.WIDTH_OFFSETS[None, :]).ravel()
    sweep = eye.sample(times, wave, swept).reshape(index.size, lane.WIDTH_OFFSETS.size)
    lane_width = eye.inner_width(sweep, lane.WIDTH_OFFSETS, sent[index], sent[index - 1], vrefp, vrefn)
    assert 0.3 * UI < lane_width["width"] < UI
    for end in ("early", "late", "width"):
        assert model_eye["inner_width"][end] == pytest.approx(lane_width[end], abs=0.05e-12)


def test_lane_model_cursors_run_to_the_end_of_the_pulse():
    step = 0.5e-12
    model = synthetic_model(step)
    model.phase = 151e-12
    instants = model.cursor_instants()
    end = (model.victim.size - 1) * step
    assert instants[0] == model.phase
    assert np.allclose(np.diff(instants), UI, rtol=0, atol=1e-18)
    assert instants[-1] <= end < instants[-1] + UI
    assert instants.size == 28


def test_model_eye_sees_a_neighbour_misaligned_by_one_bit():
    from handrail import eye, prbs, stateye
    step = 0.5e-12
    model = synthetic_model(step)
    model.aggressors = [20 * response for response in model.aggressors]
    sent = prbs.unpack_words(lane.tx_words(24), 16)
    right = {"launch_phase": 45e-12, "near_first_bit_time": 5e-12 + 40e-12 + UI / 2 + 3 * UI}
    wrong = dict(right, near_first_bit_time=right["near_first_bit_time"] + UI)
    index = np.arange(40, len(sent) - 8)
    samples = {"index": index, "offset": np.zeros(index.size), "vrefp": np.full(index.size, model.mid + 0.03),
               "vrefn": np.full(index.size, model.mid - 0.03), "bits": sent[index], "previous": sent[index - 1]}
    assert model.deterministic_eye(right, samples, sent)["height"] != pytest.approx(
        model.deterministic_eye(wrong, samples, sent)["height"], abs=1e-3)


# ladder settling

def ladder_wave(rise_tau, fall_tau, swing=0.1):
    from handrail import ladder
    t = np.arange(0, ladder.STOP, 0.5e-9)
    v = np.full(t.size, 0.5)
    up = (t > ladder.RISE_AT) & (t <= ladder.FALL_AT)
    v[up] += swing * (1 - np.exp(-(t[up] - ladder.RISE_AT) / rise_tau))
    top = 0.5 + swing * (1 - np.exp(-(ladder.FALL_AT - ladder.RISE_AT) / rise_tau))
    down = t > ladder.FALL_AT
    v[down] = 0.5 + (top - 0.5) * np.exp(-(t[down] - ladder.FALL_AT) / fall_tau)
    return t, v


def test_settling_reads_each_time_constant():
    from handrail import ladder
    found = ladder.settling(*ladder_wave(3e-9, 6e-9))
    assert found["rise_tau"] == pytest.approx(3e-9, abs=0.1e-9)
    assert found["fall_tau"] == pytest.approx(6e-9, abs=0.1e-9)
    assert found["tau"] == pytest.approx(6e-9, abs=0.1e-9)
    swapped = ladder.settling(*ladder_wave(6e-9, 3e-9))
    assert swapped["tau"] == pytest.approx(6e-9, abs=0.1e-9)
    assert swapped["rise_tau"] == pytest.approx(6e-9, abs=0.1e-9)


def test_settling_fails_on_a_line_that_does_not_move():
    from handrail import ladder
    t, v = ladder_wave(3e-9, 3e-9, swing=0.01)
    with pytest.raises(RuntimeError, match="moved"):
        ladder.settling(t, v)


def test_settling_fails_on_a_short_or_garbled_run():
    from handrail import ladder
    t, v = ladder_wave(3e-9, 3e-9)
    with pytest.raises(ValueError):
        ladder.settling(t[: t.size // 2], v[: t.size // 2])
    v[100] = np.nan
    with pytest.raises(ValueError):
        ladder.settling(t, v)


def test_model_without_a_block_run_fails():
    from handrail.bench import BLOCKS, CornerModel
    blocks = {name: {} for name in BLOCKS}
    del blocks["supply"]
    with pytest.raises(RuntimeError, match="misses the block runs supply"):
        CornerModel(None, blocks)
    blocks["supply"] = None
    with pytest.raises(RuntimeError, match="supply"):
        CornerModel(None, blocks)


def model_blocks(tmp_path, network, pull_up_ohm):
    from handrail.bench import BLOCKS
    blocks = {name: {} for name in BLOCKS}
    blocks["driver"] = {"pull_up_ohm": pull_up_ohm, "pull_down_chord_ohm": 40.0, "rise": 7e-12, "fall": 11e-12}
    blocks["termination"] = {"low_chord_ohm": 40.0, "high_ohm": 40.0}
    blocks["network"] = network
    corner = Corner({"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "0.7", "SIGNOFF_VDDQ": "0.7", "SIGNOFF_RES_SCALE": "1",
                     "SIGNOFF_CAP_SCALE": "1", "SIGNOFF_HEADER": __file__, "SIGNOFF_NETLIST": __file__,
                     "SIGNOFF_DIR": str(tmp_path)})
    return corner, blocks


def test_model_on_a_garbled_channel_file_fails(tmp_path):
    from handrail.bench import CornerModel
    corner, blocks = model_blocks(tmp_path, "tests/cases/channel_garbled.s4p", 40.0)
    with pytest.raises(ValueError, match="channel_garbled"):
        CornerModel(corner, blocks)


def test_model_on_a_nan_driver_figure_fails(tmp_path):
    import skrf
    from handrail.bench import CornerModel
    frequency = skrf.Frequency.from_f([0.0, 1e9, 2e9], unit="hz")
    through = np.zeros((3, 4, 4), dtype=complex)
    through[:, 0, 1] = through[:, 1, 0] = 0.9
    path = tmp_path / "through.s4p"
    skrf.Network(frequency=frequency, s=through, z0=40).write_touchstone(str(path), skrf_comment=False)
    corner, blocks = model_blocks(tmp_path, path, float("nan"))
    with pytest.raises(ValueError, match="driver_ohm"):
        CornerModel(corner, blocks)


# the mismatch draw

def corner_environ(tmp_path, **extra):
    return {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "0.7", "SIGNOFF_VDDQ": "0.7", "SIGNOFF_RES_SCALE": "1",
            "SIGNOFF_CAP_SCALE": "1", "SIGNOFF_HEADER": __file__, "SIGNOFF_NETLIST": __file__,
            "SIGNOFF_DIR": str(tmp_path), **extra}


def test_seed_from_signoff_then_the_project_then_one(tmp_path):
    assert Corner(corner_environ(tmp_path)).seed == "1"
    assert Corner(corner_environ(tmp_path, SIGNOFF_SEED="")).seed == "1"
    assert Corner(corner_environ(tmp_path, SIGNOFF_SEED="", **{SEED_VARIABLE: "7"})).seed == "7"
    assert Corner(corner_environ(tmp_path, **{SEED_VARIABLE: "12"})).seed == "12"
    assert Corner(corner_environ(tmp_path, SIGNOFF_SEED="3", **{SEED_VARIABLE: "7"})).seed == "3"


@pytest.mark.parametrize("text", ["", "two", "-1", "1.5", " 2"])
def test_a_garbled_seed_fails(tmp_path, text):
    with pytest.raises(ValueError, match=SEED_VARIABLE):
        Corner(corner_environ(tmp_path, SIGNOFF_SEED="", **{SEED_VARIABLE: text}))


def test_make_lane_passes_its_seed_to_the_bench():
    assert shutil.which("make"), "make is not on the path"
    root = Path(__file__).resolve().parent.parent
    environ = {name: value for name, value in os.environ.items() if name not in ("SEED", "CORNER", "MAKEFLAGS", "MAKELEVEL", "MFLAGS")}

    def dry_run(*settings):
        return subprocess.run(["make", "-n", "--no-print-directory", "lane", *settings], cwd=root, env=environ, capture_output=True,
                              text=True, check=True, timeout=30).stdout.strip()
    assert dry_run() == f"{SEED_VARIABLE}=1 signoff sim signoff/dq_slice.toml lane --corner tt"
    assert dry_run("SEED=5", "CORNER=ss") == f"{SEED_VARIABLE}=5 signoff sim signoff/dq_slice.toml lane --corner ss"


# worker count

def test_workers_from_the_command_line_then_the_environment_then_sixteen():
    assert bench.parse_options(["lane"], {}).workers == 16
    assert bench.parse_options(["lane"], {bench.WORKERS_VARIABLE: "2"}).workers == 2
    assert bench.parse_options(["model", "--workers", "3"], {bench.WORKERS_VARIABLE: "2"}).workers == 3


@pytest.mark.parametrize("text", ["", "two", "0", "-2", "1.5"])
def test_a_garbled_worker_count_fails(text):
    with pytest.raises(SystemExit):
        bench.parse_options(["lane"], {bench.WORKERS_VARIABLE: text})
