from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import skrf
from skrf.vectorFitting import VectorFitting

from handrail import spiceio, waves
from handrail.deck import Deck, launch, simulate

ROOT = Path(__file__).resolve().parent.parent
TRACE = ROOT / "channel" / "trace.sp"

PAD = 180e-15
REFERENCE = 40.0
PORTS = ("v_near", "v_far", "a_near", "b_near")
SOURCES = {"victim": 0, "neighbour_a": 2, "neighbour_b": 3}

# 25 MHz steps give a 40 ns period, far past the skin-effect tail (below 1e-6 of the cursor after 20 ns).
# The loaded channel is below -80 dB from 150 GHz up, so a 1 ps grid is filled with zeros above the stop.
FREQUENCY_STEP = 25e6
FREQUENCY_STOP = 150e9

DRIVER_PERIOD = 62.5e-12
DRIVER_BITS = [0] * 4 + [1] * 8 + [0] * 8
# probe windows and read instants in bit periods. Each level is read after its probe has ended, because pu_n
# creeps toward ground for several bits after a rise (still 0.4 V one bit after it at tt).
HIGH_PROBE = (8.0, 10.5)
LOW_PROBE = (15.0, 17.5)
READ = {"low": 3.5, "high": 11.75, "high_probed": 10.25, "low_probed": 17.25, "low_again": 18.75}
EDGE_WINDOWS = {"rise": (3.5, 7.5), "fall": (11.5, 15.0)}
PROBE = 1e-3
PROBE_RAMP = 10e-12
LOAD = 40.0


def run_ngspice(folder, deck, timeout=3600):
    """Run a deck whose .control block writes deck.raw; returns the raw file after checking the log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck)
    log_path = folder / "deck.log"
    status = launch(folder, "deck.sp", log_path, timeout=timeout)
    if status != 0:
        raise RuntimeError(f"ngspice exited {status}; see {log_path}")
    spiceio.check_log(log_path)
    return folder / "deck.raw"


# driver and termination at the corner

def driver_deck(corner):
    period = DRIVER_PERIOD
    deck = Deck("* driver block")

    # instance names as in dq_tx, so every device gets the lane's own threshold draw
    deck.add(".subckt driver_block_tx in pad vdd vss vddq",
             "xpre in pu_n pd vdd vss tx_predriver",
             "xdrv pu_n pd pad vddq vss pod_driver",
             ".ends driver_block_tx")
    deck.supply("core", "vdd_tx", corner.vdd)
    deck.supply("drv", "vddq_drv", corner.vddq)
    deck.supply("load", "vddq_load", corner.vddq)
    deck.bits("in", "data_in", corner.vdd, DRIVER_BITS, 0.0, period)
    deck.add("xtx data_in pad vdd_tx 0 vddq_drv driver_block_tx",
             f"rload pad vddq_load {LOAD:g}")

    # probe current out of the pad, once in the high run and once in the low run
    points = [(0.0, 0.0)]
    for start, stop in (HIGH_PROBE, LOW_PROBE):
        points += [(start * period, 0.0), (start * period + PROBE_RAMP, PROBE), (stop * period, PROBE),
                   (stop * period + PROBE_RAMP, 0.0)]
    deck.add("iprobe pad 0 pwl(" + " ".join(f"{t:.6g} {i:.6g}" for t, i in points) + ")")
    return deck


def driver_figures(t, pad, vddq, period=DRIVER_PERIOD):
    """Output resistances, levels and 20-80 % pad edges from the driver bench's pad waveform."""
    t = np.asarray(t, dtype=float)
    pad = np.asarray(pad, dtype=float)
    if t.size < 2 or t.size != pad.size or not np.isfinite(pad).all():
        raise ValueError("the pad waveform is empty, uneven or holds NaN")
    if t[0] > 0 or t[-1] < max(READ.values()) * period:
        raise ValueError(f"the pad waveform ends at {t[-1]:.4g} s, before the last reading")

    level = {name: float(np.interp(bits * period, t, pad)) for name, bits in READ.items()}
    low, high, low_again = level["low"], level["high"], level["low_again"]
    if not (0.3 * vddq < low < 0.7 * vddq and high > 0.9 * vddq):
        raise RuntimeError(f"pad levels {low:.3f} V and {high:.3f} V are not POD levels at VDDQ {vddq:.3f} V")
    if abs(low_again - low) > 2e-3:
        raise RuntimeError(f"the low level moved from {low:.4f} V to {low_again:.4f} V")

    def output_ohm(before, after):
        # the probe current divides between the driver and the load
        return 1 / (PROBE / (before - after) - 1 / LOAD)

    swing = high - low
    edges = {}
    for name, window in EDGE_WINDOWS.items():
        inside = (t >= window[0] * period) & (t <= window[1] * period)
        times = [waves.crossings(t[inside], pad[inside], low + share * swing, name)
                 for share in ((0.2, 0.8) if name == "rise" else (0.8, 0.2))]
        if any(found.size != 1 for found in times):
            raise RuntimeError(f"the pad {name} does not cross 20 % and 80 % of the swing once each")
        edges[name] = float(times[1][0] - times[0][0])

    return {"pull_up_ohm": output_ohm(high, level["high_probed"]),
            "pull_down_ohm": output_ohm(low_again, level["low_probed"]),
            "pull_down_chord_ohm": LOAD * low / (vddq - low), "high_volts": high, "low_volts": low, **edges}


def driver_block(corner, folder):
    """tx_predriver and pod_driver into 40 ohm to VDDQ, no pad capacitance.

    A 1 mA probe drawn from the pad while each level is held gives the incremental output resistance
    there, so the pull-up is read near VDDQ, where the load alone carries no current. The chord
    pull-down resistance, which sets the low level, comes from the level itself.
    """
    stop = len(DRIVER_BITS) * DRIVER_PERIOD
    data, _ = simulate(corner, driver_deck(corner), folder, stop, step=1e-12, save=["v(pad)"], seed_name="lane")
    return driver_figures(data["time"], data["v(pad)"], corner.vddq)


TERMINATION_HOLD = 50e-12


def termination_levels(vddq):
    low = vddq / 2
    return [low - 0.005, low + 0.005, vddq - 0.010, vddq]


def termination_figures(volts, amps, vddq):
    """Resistance to VDDQ at the low level and at VDDQ, from pad volts and the current the termination sends."""
    volts = np.asarray(volts, dtype=float)
    amps = np.asarray(amps, dtype=float)
    if volts.shape != (4,) or amps.shape != (4,) or not (np.isfinite(volts).all() and np.isfinite(amps).all()):
        raise ValueError("the termination needs four finite pad voltages and currents")
    if amps[0] <= amps[1] or amps[2] <= amps[3] or amps[0] <= 0:
        raise RuntimeError(f"termination currents {amps} A do not fall as the pad rises toward VDDQ")
    return {"low_ohm": float((volts[1] - volts[0]) / (amps[0] - amps[1])),
            "high_ohm": float((volts[3] - volts[2]) / (amps[2] - amps[3])),
            "low_chord_ohm": float((vddq - volts[:2].mean()) / amps[:2].mean())}


def termination_block(corner, folder):
    """rx_term with odt_en high, the pad stepped through 10 mV pairs at VDDQ / 2 and at VDDQ."""
    levels = termination_levels(corner.vddq)
    hold = TERMINATION_HOLD

    deck = Deck("* termination block")
    deck.add(".subckt termination_block_rx pad odt_en vddq vss",
             "xterm pad odt_en vddq vss rx_term",
             ".ends termination_block_rx")
    deck.supply("term", "vddq_term", corner.vddq)
    deck.code("odt_en", "odt_en", corner.vdd, 1)
    points = [(0.0, levels[0])]
    for k in range(1, len(levels)):
        points += [(k * hold, levels[k - 1]), (k * hold + 10e-12, levels[k])]
    deck.add("vpad pad 0 pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")",
             "xrx pad odt_en vddq_term 0 termination_block_rx")

    stop = len(levels) * hold
    data, _ = simulate(corner, deck, folder, stop, step=1e-12, save=["v(pad)", "i(vpad)"], seed_name="lane")
    read = (np.arange(len(levels)) + 1) * hold - 5e-12
    volts = np.interp(read, data["time"], data["v(pad)"])
    # the termination's current enters the source at its positive node, so i(vpad) is positive
    amps = np.interp(read, data["time"], data["i(vpad)"])
    return termination_figures(volts, amps, corner.vddq)


# channel alone

def channel_deck(cap_scale, driven):
    """The trace with its six pads, the four ports ended in the reference, port driven (0 to 3) by 1 V AC."""
    pad = f"{PAD * cap_scale:.6g}"
    points = int(round(FREQUENCY_STOP / FREQUENCY_STEP)) + 1
    lines = [f"* channel, port {driven + 1} driven",
             f".include {TRACE}",
             "xch a_near v_near b_near a_far v_far b_far 0 dq_trace3",
             "vdrive drive 0 dc 0 ac 1"]
    for k, node in enumerate(PORTS):
        end = "drive" if k == driven else "0"
        lines += [f"rport{k + 1} {node} {end} {REFERENCE:g}", f"cpad{k + 1} {node} 0 {pad}"]

    # the neighbours' far ends as in the lane, 40 ohm to the memory-side vddq
    for node in ("a_far", "b_far"):
        lines += [f"rend_{node} {node} 0 40", f"cpad_{node} {node} 0 {pad}"]

    lines += [".options klu", ".control", "set num_threads=1",
              f"ac lin {points} 0 {FREQUENCY_STOP:.6g}",
              "write deck.raw " + " ".join(f"v({node})" for node in PORTS),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def channel_network(corner, folder):
    """Four-port of the channel and pads in a 40 ohm reference, written as Touchstone; returns the file's path.

    Ports: 1 victim near, 2 victim far, 3 neighbour a near, 4 neighbour b near. Only the pads follow the
    corner, through cap_scale.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    def column(driven):
        raw = run_ngspice(folder / f"port{driven + 1}", channel_deck(corner.cap_scale, driven))
        return spiceio.read_raw(raw, complex_data=True)

    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = list(pool.map(column, range(len(PORTS))))

    frequency = runs[0]["frequency"].real
    s = np.empty((frequency.size, len(PORTS), len(PORTS)), dtype=complex)
    for driven, vectors in enumerate(runs):
        if not np.array_equal(vectors["frequency"].real, frequency):
            raise RuntimeError("the port runs disagree on their frequency points")
        for k, node in enumerate(PORTS):
            # a 1 V source behind the reference: b = 2 V at a quiet port and 2 V - 1 at the driven one
            s[:, k, driven] = 2 * vectors[f"v({node})"] - (1.0 if k == driven else 0.0)

    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=REFERENCE, name="channel")
    path = folder / "channel.s4p"
    network.write_touchstone(str(path), skrf_comment=False)
    return path


def read_network(path):
    """The channel four-port from a Touchstone file, checked before use."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no channel network at {path}")
    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise ValueError(f"{path} is not a readable Touchstone file ({type(error).__name__}: {error})") from None

    if network.nports != len(PORTS):
        raise ValueError(f"{path} holds a {network.nports}-port, the channel is a {len(PORTS)}-port")
    f = network.f
    if f.size < 3 or not np.isfinite(f).all() or np.any(np.diff(f) <= 0):
        raise ValueError(f"{path} has fewer than three points or frequencies that do not rise")
    if not (np.isfinite(network.s).all() and np.isfinite(network.z0).all()):
        raise ValueError(f"{path} holds NaN or infinite values")
    if np.any(network.z0.real <= 0) or np.any(network.z0.imag != 0):
        raise ValueError(f"{path} has a reference impedance that is not a positive resistance")
    return network


@dataclass(frozen=True)
class Transfers:
    """Victim far-pad volts per volt of the Thevenin source on each path, on the network's frequencies."""
    frequency: np.ndarray
    paths: dict


def loaded_transfers(network, driver_ohm, term_ohm):
    """Transfers with every near port driven through driver_ohm and the victim's far pad ended in term_ohm."""
    for name, value in (("driver_ohm", driver_ohm), ("term_ohm", term_ohm)):
        if not (np.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be a positive resistance, got {value!r}")
    if network.nports != len(PORTS):
        raise ValueError(f"the channel is a {len(PORTS)}-port, the network has {network.nports}")

    loaded = network.copy()
    loaded.renormalize([driver_ohm, term_ohm, driver_ohm, driver_ohm])
    z = loaded.z0.real

    # a source Vs behind Z1 sends a1 = Vs / (2 sqrt Z1), and with a2 = 0 the far pad is V2 = sqrt(Z2) b2
    paths = {name: loaded.s[:, 1, port] * np.sqrt(z[:, 1] / z[:, port]) / 2 for name, port in SOURCES.items()}
    return Transfers(frequency=network.f.copy(), paths=paths)


# rational fit

def _uniform_step(frequency):
    frequency = np.asarray(frequency, dtype=float)
    if frequency.size < 3 or frequency[0] != 0:
        raise ValueError("the transfer must start at 0 Hz and hold at least three points")
    df = frequency[1]
    if np.max(np.abs(np.diff(frequency) - df)) > 1e-6 * df:
        raise ValueError("the transfer is not on a uniform frequency grid")
    return df


def impulse_front(frequency, transfer, step=1e-12, fraction=0.01):
    """First instant at which the impulse response reaches a fraction of its peak magnitude."""
    size = int(round(1 / (_uniform_step(frequency) * step)))
    impulse = np.abs(np.fft.irfft(transfer, size))
    return step * int(np.argmax(impulse >= fraction * impulse.max()))


@dataclass(frozen=True)
class PathFit:
    """H(s) = (constant + sum of residue / (s - pole) over the poles and their conjugates) exp(-s delay).

    As in scikit-rf, a complex pole stands for its conjugate pair.
    """
    delay: float
    poles: np.ndarray
    residues: np.ndarray
    constant: float
    worst_error: float = 0.0

    def _weights(self):
        return np.where(self.poles.imag == 0, 1.0, 2.0)

    def response(self, frequency):
        s = 2j * np.pi * np.asarray(frequency, dtype=float)[:, None]
        terms = self.residues / (s - self.poles)
        pairs = np.conj(self.residues) / (s - np.conj(self.poles))
        complex_pole = self.poles.imag != 0
        h = self.constant + terms.sum(axis=1) + pairs[:, complex_pole].sum(axis=1)
        return h * np.exp(-s[:, 0] * self.delay)

    def dc_gain(self):
        return float(self.constant + np.sum(self._weights() * (-self.residues / self.poles).real))

    def ramp(self, t):
        """Response to the unit ramp t u(t), delay left out: d t + sum of r (exp(p t) - 1 - p t) / p^2."""
        t = np.asarray(t, dtype=float)
        late = np.clip(t, 0, None)
        pt = np.outer(late, self.poles)
        terms = (np.expm1(pt) - pt) * (self.residues / self.poles**2)
        out = self.constant * late + (terms * self._weights()).real.sum(axis=1)
        return np.where(t > 0, out, 0.0)


@dataclass(frozen=True)
class ChannelFit:
    paths: dict

    @property
    def worst_error(self):
        """Largest distance between a fitted and a sampled transfer over the band, V/V."""
        return max(path.worst_error for path in self.paths.values())


FIT_DENSE_BELOW = 2e9
FIT_THINNING = 4
FRONT_FRACTION = 0.01
FRONT_GUARD = 5e-12


def fit(transfers, real_poles=2, complex_poles=20, tolerance=1e-3):
    """Vector fit of each transfer with its delay taken out. A fit that misses by more than tolerance fails."""
    frequency = transfers.frequency
    _uniform_step(frequency)

    # every point where the skin-effect tail lives, a quarter of them above
    chosen = (frequency <= FIT_DENSE_BELOW) | (np.arange(frequency.size) % FIT_THINNING == 0)
    grid = skrf.Frequency.from_f(frequency[chosen], unit="hz")

    paths = {}
    for name, transfer in transfers.paths.items():
        if not np.isfinite(transfer).all():
            raise ValueError(f"transfer {name} holds NaN or infinity")

        # the delay is where the impulse response first reaches 1 % of its peak, less a guard, so the rest
        # starts at once and has no precursor, which a stable rational function could not follow
        delay = max(impulse_front(frequency, transfer, fraction=FRONT_FRACTION) - FRONT_GUARD, 0.0)
        advanced = transfer * np.exp(2j * np.pi * frequency * delay)

        fitter = VectorFitting(skrf.Network(frequency=grid, s=advanced[chosen].reshape(-1, 1, 1), z0=1))
        fitter.vector_fit(n_poles_real=real_poles, n_poles_cmplx=complex_poles, init_pole_spacing="lin",
                          fit_constant=True, fit_proportional=False)
        if np.any(fitter.poles.real >= 0):
            raise RuntimeError(f"the fit of {name} has an unstable pole")

        path = PathFit(delay=delay, poles=fitter.poles.copy(), residues=fitter.residues[0].copy(),
                       constant=float(fitter.constant_coeff[0].real))
        error = float(np.max(np.abs(path.response(frequency) - transfer)))
        if error > tolerance:
            raise RuntimeError(f"the fit of {name} misses its transfer by {error:.3g} V/V, over {tolerance:g}")
        paths[name] = PathFit(delay, path.poles, path.residues, path.constant, error)
    return ChannelFit(paths)


# pulse responses

def _per_ui(ui, step, edge):
    if not (ui > 0 and step > 0 and 0 < edge < ui):
        raise ValueError(f"need ui > edge > 0 and step > 0, got ui {ui!r}, step {step!r}, edge {edge!r}")
    count = ui / step
    if abs(count - round(count)) > 1e-9 * count:
        raise ValueError(f"ui / step = {count:.9g} is not a whole number")
    return int(round(count))


def pulse(path, time, ui, edge):
    """Response to a 1 V pulse from t = 0, with linear edges of edge seconds (0 to 100 %) and a 50 % width of ui."""
    t = np.asarray(time, dtype=float) - path.delay
    return (path.ramp(t) - path.ramp(t - edge) - path.ramp(t - ui) + path.ramp(t - ui - edge)) / edge


@dataclass(frozen=True)
class Pulses:
    """Victim far-pad response to a 1 V source pulse on each path, volts per volt, on time = n step."""
    time: np.ndarray
    victim: np.ndarray
    neighbour_a: np.ndarray
    neighbour_b: np.ndarray
    cursor: int
    ui: float
    step: float
    dc_gain: dict
    span_ui: int

    @property
    def aggressors(self):
        return [self.neighbour_a, self.neighbour_b]

    def cursors(self, response):
        """Samples of a response one UI apart through the victim's main cursor."""
        per_ui = int(round(self.ui / self.step))
        return response[self.cursor % per_ui::per_ui]


# a pulse may leave out 0.005 of the main cursor past its end. It runs on to 0.002, some 25 UI more at tt, so that
# the fit's error and sampling phases off the peak stay inside that.
TAIL = 0.002
TAIL_REACH_UI = 2000


def tail_span(fit, ui, edge, peak, span_ui, tail):
    """Whole UI past the main cursor after which every path's cursors add up to less than tail of the main cursor.

    The cursors are summed in magnitude out to TAIL_REACH_UI, and their sum over every UI must reach the path's
    DC gain there, or the rest would be missed unseen.
    """
    if not 0 < tail < 1:
        raise ValueError(f"tail must lie between 0 and 1 of the main cursor, got {tail!r}")
    main = float(pulse(fit.paths["victim"], np.array([peak]), ui, edge)[0])
    before = int(np.floor(peak / ui))
    instants = peak + ui * np.arange(-before, TAIL_REACH_UI + 1)
    span = int(np.ceil(span_ui))
    for name, path in fit.paths.items():
        cursors = pulse(path, instants, ui, edge)
        missed = abs(cursors.sum() - path.dc_gain())
        if missed > 0.1 * tail * main:
            raise RuntimeError(f"{TAIL_REACH_UI} UI past the main cursor, the {name} cursors still add up to "
                               f"{missed / main:.2g} of the main cursor short of their DC gain")

        # left[k] is what the cursors past k UI add up to
        later = np.abs(cursors[before + 1:])
        left = np.cumsum(later[::-1])[::-1]
        if not left[-1] < tail * main:
            raise RuntimeError(f"the {name} cursors do not fall under {tail:g} of the main cursor in "
                               f"{TAIL_REACH_UI} UI")
        span = max(span, int(np.argmax(left < tail * main)))
    return span


def pulse_responses(fit, ui, step, edge, span_ui=16, tail=TAIL):
    """Pulse responses from the fit in closed form, t = 0 at the start of the first edge.

    edge is the full ramp (0 to 100 %), which is a 20-80 % time divided by 0.6. The grid runs at least span_ui UI
    past the victim's main cursor, and on until the cursors of each path past its end add up to less than tail of
    the main cursor.
    """
    per_ui = _per_ui(ui, step, edge)
    if span_ui < 16:
        raise ValueError(f"span_ui {span_ui} is short of the 16 UI that the tail needs")
    victim = fit.paths["victim"]

    # place the main cursor first, then run the grid past it
    coarse = np.arange(0, victim.delay + 4 * ui, step)
    peak = coarse[np.argmax(pulse(victim, coarse, ui, edge))]
    span = tail_span(fit, ui, edge, peak, span_ui, tail)
    count = (int(np.ceil(peak / ui)) + span + 1) * per_ui
    time = step * np.arange(count)

    responses = {name: pulse(fit.paths[name], time, ui, edge) for name in SOURCES}
    return Pulses(time=time, cursor=int(np.argmax(responses["victim"])), ui=ui, step=step,
                  dc_gain={name: fit.paths[name].dc_gain() for name in SOURCES}, span_ui=span, **responses)


def fft_pulse(transfers, name, ui, step, edge, count):
    """The same pulse by an inverse FFT of the sampled transfer, the check of the fit."""
    _per_ui(ui, step, edge)
    frequency = transfers.frequency
    df = _uniform_step(frequency)
    size = 1 / (df * step)
    if abs(size - round(size)) > 1e-6 or round(size) < max(2 * (frequency.size - 1), count):
        raise ValueError(f"a {step:g} s step does not divide the {1 / df:g} s period of the transfer's grid")
    size = int(round(size))

    # a trapezoid is a ui rectangle convolved with an edge rectangle, centred at (ui + edge) / 2
    centre = (ui + edge) / 2
    spectrum = ui * np.sinc(frequency * ui) * np.sinc(frequency * edge) * np.exp(-2j * np.pi * frequency * centre)
    return size * df * np.fft.irfft(transfers.paths[name] * spectrum, size)[:count]
