import os
import shutil
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest
import skrf
from scipy import signal

from handrail import channel, spiceio
from handrail.deck import Corner

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))

UI = 62.5e-12
STEP = UI / 64
EDGE = 12e-12
DRIVER_OHM = 38.0
TERM_OHM = 43.0


def need_ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")


@pytest.fixture(scope="module")
def network(tmp_path_factory):
    need_ngspice()
    path = channel.channel_network(SimpleNamespace(cap_scale=1.0), tmp_path_factory.mktemp("network"))
    return channel.read_network(path)


@pytest.fixture(scope="module")
def transfers(network):
    return channel.loaded_transfers(network, DRIVER_OHM, TERM_OHM)


@pytest.fixture(scope="module")
def fitted(transfers):
    return channel.fit(transfers)


@pytest.fixture(scope="module")
def pulses(fitted):
    return channel.pulse_responses(fitted, UI, STEP, EDGE, span_ui=20)


def db(x):
    return 20 * np.log10(abs(x))


# network

def test_network_file(network):
    assert network.nports == 4
    assert np.all(network.z0 == 40)
    assert network.f[0] == 0 and network.f[1] == channel.FREQUENCY_STEP
    assert network.f[-1] == channel.FREQUENCY_STOP
    assert np.max(abs(network.s - network.s.transpose(0, 2, 1))) < 1e-9


def test_crosstalk_ports(network, pulses):
    s = network.s[np.argmin(abs(network.f - 8e9))]
    assert -8 < db(s[1, 0]) < -5
    # near end about -31 dB, far end about -40 dB (more with the pads); a swapped port lands outside
    for neighbour in (2, 3):
        assert -35 < db(s[neighbour, 0]) < -29
        assert -50 < db(s[1, neighbour]) < -38

    main = pulses.victim[pulses.cursor]
    assert 0.3 < main < 0.4
    for response in pulses.aggressors:
        assert 0.002 * main < np.max(abs(response)) < 0.03 * main
    assert np.allclose(pulses.neighbour_a, pulses.neighbour_b, atol=1e-3 * main)


def test_read_network_rejects_bad_files(tmp_path):
    with pytest.raises(ValueError, match="not a readable Touchstone"):
        channel.read_network(CASES / "channel_garbled.s4p")
    with pytest.raises(ValueError, match="NaN"):
        channel.read_network(CASES / "channel_nan.s4p")
    with pytest.raises(ValueError, match="2-port"):
        channel.read_network(CASES / "channel_two_port.s2p")
    with pytest.raises(ValueError, match="no channel network"):
        channel.read_network(tmp_path / "absent.s4p")


# renormalisation

def resistive_network():
    """Ports 1 and 2 joined by 10 ohm, 200 ohm from port 2 to ground, port 3 to port 2 by 500 ohm, port 4 alone."""
    y = np.zeros((4, 4))

    def branch(i, j, ohm):
        y[i, i] += 1 / ohm
        y[j, j] += 1 / ohm
        y[i, j] -= 1 / ohm
        y[j, i] -= 1 / ohm

    branch(0, 1, 10)
    branch(1, 2, 500)
    y[1, 1] += 1 / 200
    y[3, 3] += 1 / 100
    f = np.array([0, 1e9, 2e9])
    s = skrf.network.y2s(np.repeat(y[None].astype(complex), f.size, axis=0), z0=40)
    return skrf.Network(frequency=skrf.Frequency.from_f(f, unit="hz"), s=s, z0=40)


def parallel(*ohms):
    return 1 / sum(1 / r for r in ohms)


@pytest.mark.parametrize("driver, term", [(25.0, 60.0), (60.0, 25.0)])
def test_transfers_of_a_resistive_network(driver, term):
    paths = channel.loaded_transfers(resistive_network(), driver, term).paths

    load = parallel(200, term, 500 + driver)
    assert np.allclose(paths["victim"], load / (driver + 10 + load), atol=1e-12)
    load = parallel(200, term, 10 + driver)
    assert np.allclose(paths["neighbour_a"], load / (driver + 500 + load), atol=1e-12)
    assert np.allclose(paths["neighbour_b"], 0, atol=1e-12)


def test_transfer_in_its_own_reference():
    network = resistive_network()
    paths = channel.loaded_transfers(network, 40.0, 40.0).paths
    assert np.allclose(paths["victim"], network.s[:, 1, 0] / 2, atol=1e-12)


def test_transfers_reject_bad_resistances():
    for driver, term in ((0.0, 40.0), (40.0, float("nan")), (-5.0, 40.0)):
        with pytest.raises(ValueError):
            channel.loaded_transfers(resistive_network(), driver, term)


# fit and pulses

def test_fit_error(fitted):
    assert set(fitted.paths) == {"victim", "neighbour_a", "neighbour_b"}
    assert fitted.worst_error < 1e-4
    for path in fitted.paths.values():
        assert 60e-12 < path.delay < 90e-12
        assert np.all(path.poles.real < 0)


def test_fit_against_fft(transfers, pulses):
    main = pulses.victim[pulses.cursor]
    for name in channel.SOURCES:
        expected = channel.fft_pulse(transfers, name, UI, STEP, EDGE, pulses.time.size)
        assert np.max(abs(getattr(pulses, name) - expected)) < 0.01 * main


def test_fit_against_transient(pulses, tmp_path):
    need_ngspice()
    pad = f"{channel.PAD:.6g}"
    stop = 1.6e-9
    deck = "\n".join([
        "* channel pulse through ideal driver and termination resistances",
        f".include {channel.TRACE}",
        "xch a_near v_near b_near a_far v_far b_far 0 dq_trace3",
        f"vsource source 0 pwl(0 0 {EDGE:.6g} 1 {UI:.6g} 1 {UI + EDGE:.6g} 0)",
        f"rdriver source v_near {DRIVER_OHM:g}",
        f"rterm v_far 0 {TERM_OHM:g}",
        f"rdriver_a a_near 0 {DRIVER_OHM:g}",
        f"rdriver_b b_near 0 {DRIVER_OHM:g}",
        "rend_a a_far 0 40",
        "rend_b b_far 0 40",
        *[f"cpad_{node} {node} 0 {pad}" for node in ("v_near", "v_far", "a_near", "b_near", "a_far", "b_far")],
        ".options klu",
        ".control",
        "set num_threads=1",
        f"tran 0.1p {stop:.6g} 0 0.25p",
        "write deck.raw v(v_far)",
        ".endc",
        ".end",
    ]) + "\n"
    data = spiceio.read_raw(channel.run_ngspice(tmp_path, deck))

    inside = pulses.time <= stop
    simulated = np.interp(pulses.time[inside], data["time"], data["v(v_far)"])
    main = pulses.victim[pulses.cursor]
    assert np.max(abs(simulated - pulses.victim[inside])) < 0.005 * main


def test_pulse_grid(pulses):
    assert pulses.time[0] == 0
    assert np.allclose(np.diff(pulses.time), STEP)
    assert pulses.time.size % 64 == 0
    assert pulses.time[-1] >= pulses.time[pulses.cursor] + 20 * UI - STEP
    assert 140e-12 < pulses.time[pulses.cursor] < 170e-12

    assert abs(pulses.dc_gain["victim"] - TERM_OHM / (DRIVER_OHM + TERM_OHM + 0.4)) < 0.002
    assert abs(pulses.dc_gain["neighbour_a"]) < 1e-9


def test_cursors_add_up_to_the_dc_gain(fitted, pulses):
    # the skin-effect tail carries about 4 % of the dc gain past 20 UI, so the sum runs to 50 ns
    victim = fitted.paths["victim"]
    instants = pulses.time[pulses.cursor] + UI * np.arange(-2, 800)
    assert abs(channel.pulse(victim, instants, UI, EDGE).sum() - victim.dc_gain()) < 1e-3
    assert abs(pulses.cursors(pulses.victim).sum() - victim.dc_gain()) < channel.TAIL * pulses.victim[pulses.cursor]


def fft_cursor_gap(transfers, pulses):
    """The pulse's summed cursors less those of an FFT of the sampled transfer, in main cursors."""
    per_ui = round(UI / STEP)
    period = round(1 / (transfers.frequency[1] * STEP))
    expected = channel.fft_pulse(transfers, "victim", UI, STEP, EDGE, period)[pulses.cursor % per_ui::per_ui].sum()
    main = pulses.victim[pulses.cursor]
    return abs(pulses.cursors(pulses.victim).sum() - expected) / main, expected


def test_summed_cursors_against_the_fft(transfers, pulses):
    gap, expected = fft_cursor_gap(transfers, pulses)
    # over a whole period of the FFT the cursors add up to the transfer at DC
    assert expected == pytest.approx(transfers.paths["victim"][0].real, abs=1e-9)
    assert gap < 0.005
    assert 80 <= pulses.span_ui <= 160


def test_a_pulse_cut_at_24_ui_misses_the_fft(fitted, transfers):
    # a tail rule as loose as 0.2 stops at the floor, where about 0.05 of the main cursor is still to come
    short = channel.pulse_responses(fitted, UI, STEP, EDGE, span_ui=24, tail=0.2)
    assert short.span_ui == 24
    gap, _ = fft_cursor_gap(transfers, short)
    assert 0.03 < gap < 0.08


def test_pulse_grid_rules(fitted):
    with pytest.raises(ValueError, match="whole number"):
        channel.pulse_responses(fitted, UI, 1e-12, EDGE)
    with pytest.raises(ValueError, match="16 UI"):
        channel.pulse_responses(fitted, UI, STEP, EDGE, span_ui=10)
    with pytest.raises(ValueError):
        channel.pulse_responses(fitted, UI, STEP, 0.0)
    for tail in (0.0, -0.01, 1.5):
        with pytest.raises(ValueError, match="tail"):
            channel.pulse_responses(fitted, UI, STEP, EDGE, tail=tail)


def single_pole_fit(tau):
    path = channel.PathFit(delay=40e-12, poles=np.array([-1 / tau]), residues=np.array([1 / tau]), constant=0.0)
    return channel.ChannelFit({name: path for name in channel.SOURCES})


@pytest.mark.parametrize("tau, tail", [(4 * UI, 0.002), (4 * UI, 0.02), (12 * UI, 0.002)])
def test_pulse_runs_until_its_tail_is_under_the_limit(tau, tail):
    fit = single_pole_fit(tau)
    pulses = channel.pulse_responses(fit, UI, STEP, EDGE, tail=tail)
    main = pulses.victim[pulses.cursor]
    later = channel.pulse(fit.paths["victim"], pulses.time[pulses.cursor] + UI * np.arange(1, 3000), UI, EDGE)

    # the cursors past the grid's span are under the limit, and one more UI would not be
    span = pulses.span_ui
    assert span > 16
    assert later[span:].sum() < tail * main <= later[span - 1:].sum()
    assert pulses.time[-1] >= pulses.time[pulses.cursor] + span * UI - STEP


def test_a_tail_longer_than_the_reach_fails():
    # a 200 ns pole leaves most of its area past 2,000 UI
    with pytest.raises(RuntimeError, match="short of their DC gain"):
        channel.pulse_responses(single_pole_fit(200e-9), UI, STEP, EDGE)


def known_path():
    poles = np.array([-2 * np.pi * 5e9, 2 * np.pi * (-3e9 + 10e9j)])
    residues = np.array([2 * np.pi * 5e9 * 0.3, 2e9 - 4e9j])
    return channel.PathFit(delay=40e-12, poles=poles, residues=residues, constant=0.1)


def test_pulse_of_a_known_system():
    path = known_path()
    pair = np.concatenate([path.poles, np.conj(path.poles[1:])])
    weights = np.concatenate([path.residues, np.conj(path.residues[1:])])
    numerator, denominator = signal.invres(weights, pair, [path.constant])

    ui, edge, step = 62.5e-12, 10e-12, 0.05e-12
    t = step * np.arange(12000)
    source = np.interp(t, [0, edge, ui, ui + edge], [0, 1, 1, 0], right=0)
    _, expected, _ = signal.lsim((numerator.real, denominator.real), source, t)
    got = channel.pulse(path, t + path.delay, ui, edge)
    assert np.max(abs(got - expected)) < 1e-6

    # nothing arrives before the delay
    assert np.all(channel.pulse(path, t[t < path.delay], ui, edge) == 0)
    assert abs(path.dc_gain() - path.response([0.0])[0].real) < 1e-12
    assert abs(path.dc_gain() - (0.1 + 0.3 + 2 * (-path.residues[1] / path.poles[1]).real)) < 1e-12


def test_impulse_front_of_a_delayed_gaussian():
    # exp(-(f / f0)^2) has the impulse response exp(-(pi f0 t)^2), at 1 % of its peak sqrt(ln 100) / (pi f0) early
    f = np.arange(0, 150e9 + 1, 25e6)
    transfer = np.exp(-2j * np.pi * f * 50e-12 - (f / 30e9) ** 2)
    expected = 50e-12 - np.sqrt(np.log(100)) / (np.pi * 30e9)
    assert abs(channel.impulse_front(f, transfer) - expected) <= 1e-12
    with pytest.raises(ValueError, match="uniform"):
        channel.impulse_front(np.sqrt(f), transfer)


def test_fit_rejects_nan(transfers):
    broken = dict(transfers.paths)
    broken["victim"] = broken["victim"].copy()
    broken["victim"][10] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        channel.fit(channel.Transfers(transfers.frequency, broken))


# driver and termination figures

def driver_waveform(pull_up, pull_down, rise, fall, vddq=0.7):
    """A linear driver with ramps of full length rise and fall, probed as the driver bench does."""
    period = channel.DRIVER_PERIOD
    t = np.arange(0, 20 * period, 0.1e-12)
    high, low = vddq, vddq * pull_down / (pull_down + channel.LOAD)
    base = np.interp(t, [0, 4 * period, 4 * period + rise, 12 * period, 12 * period + fall, 20 * period],
                     [low, low, high, high, low, low])
    probe = np.zeros_like(t)
    for start, stop in (channel.HIGH_PROBE, channel.LOW_PROBE):
        probe += np.interp(t, [start * period, start * period + channel.PROBE_RAMP, stop * period,
                               stop * period + channel.PROBE_RAMP], [0, channel.PROBE, channel.PROBE, 0],
                           left=0, right=0)
    ohm = np.where(base > (high + low) / 2, parallel(pull_up, channel.LOAD), parallel(pull_down, channel.LOAD))
    return t, base - probe * ohm


@pytest.mark.parametrize("pull_up, pull_down, rise, fall", [(30.0, 45.0, 10e-12, 20e-12),
                                                             (45.0, 30.0, 20e-12, 10e-12)])
def test_driver_figures_of_a_linear_driver(pull_up, pull_down, rise, fall):
    t, pad = driver_waveform(pull_up, pull_down, rise, fall)
    figures = channel.driver_figures(t, pad, 0.7)
    assert abs(figures["pull_up_ohm"] - pull_up) < 0.05
    assert abs(figures["pull_down_ohm"] - pull_down) < 0.05
    assert abs(figures["pull_down_chord_ohm"] - pull_down) < 0.05
    assert abs(figures["low_volts"] - 0.7 * pull_down / (pull_down + 40)) < 1e-6
    assert abs(figures["rise"] - 0.6 * rise) < 0.2e-12
    assert abs(figures["fall"] - 0.6 * fall) < 0.2e-12


def test_driver_figures_reject_bad_waveforms():
    t, pad = driver_waveform(30.0, 45.0, 10e-12, 20e-12)
    with pytest.raises(ValueError, match="before the last reading"):
        channel.driver_figures(t[: t.size // 2], pad[: t.size // 2], 0.7)
    with pytest.raises(RuntimeError, match="not POD levels"):
        channel.driver_figures(t, np.full_like(pad, 0.35), 0.7)
    broken = pad.copy()
    broken[100] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        channel.driver_figures(t, broken, 0.7)


def test_termination_figures_of_a_known_termination():
    vddq = 0.7
    volts = np.array(channel.termination_levels(vddq))
    # 45 ohm around the low level (chord 42 ohm there) and 35 ohm at vddq
    middle = (vddq - vddq / 2) / 42
    amps = np.array([middle + 0.005 / 45, middle - 0.005 / 45, 0.010 / 35, 0.0])
    figures = channel.termination_figures(volts, amps, vddq)
    assert abs(figures["low_ohm"] - 45) < 1e-9
    assert abs(figures["high_ohm"] - 35) < 1e-9
    assert abs(figures["low_chord_ohm"] - 42) < 1e-9

    with pytest.raises(RuntimeError, match="do not fall"):
        channel.termination_figures(volts, -amps, vddq)
    with pytest.raises(ValueError, match="four finite"):
        channel.termination_figures(volts[:3], amps[:3], vddq)


def test_blocks_at_typical(tmp_path, monkeypatch):
    need_ngspice()
    models = PDK_ROOT / "asap7/models/ngspice/7nm_TT.pm"
    osdi = PDK_ROOT / "asap7/models/osdi/bsimcmg.osdi"
    for path in (models, osdi):
        if not path.is_file():
            pytest.fail(f"the kit file {path} is missing")

    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    header = tmp_path / "header.spice"
    header.write_text("\n".join(["* tt", f".include {models}", ".temp 25", ".param vdd=0.7", ".param vddq=0.7",
                                 ".param res_scale=1.0", ".param cap_scale=1.0",
                                 f'.include "{ROOT}/circuits/wire_1x.spice"']) + "\n")
    cells = tmp_path / "cells.spice"
    cells.write_text("".join((ROOT / "circuits" / name).read_text()
                             for name in ("tx_predriver.sp", "pod_driver.sp", "rx_term.sp")))
    corner = Corner({"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "0.7", "SIGNOFF_VDDQ": "0.7",
                     "SIGNOFF_RES_SCALE": "1.0", "SIGNOFF_CAP_SCALE": "1.0", "SIGNOFF_HEADER": str(header),
                     "SIGNOFF_NETLIST": str(cells), "SIGNOFF_DIR": str(tmp_path)})

    driver = channel.driver_block(corner, tmp_path / "driver")
    assert 30 < driver["pull_up_ohm"] < 50
    assert 30 < driver["pull_down_ohm"] < 55
    assert 0.3 < driver["low_volts"] < 0.4
    assert 3e-12 < driver["rise"] < 20e-12 and 3e-12 < driver["fall"] < 20e-12

    termination = channel.termination_block(corner, tmp_path / "termination")
    assert 34 < termination["low_ohm"] < 47
    assert 34 < termination["high_ohm"] < 47
