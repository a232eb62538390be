import dataclasses
import math

import numpy as np
from scipy import fft, ndimage, special

LANE_COUNT = 4
NOISE_SIGMAS = 10
JITTER_SIGMAS = 8
CHUNK_ROWS = 128

# the fft's rounding leaves about 1e-16 everywhere, so the map stops above it
BER_FLOOR = 1e-15


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise ValueError(f"{name} must be a number, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} must be finite, got {value}")
    return value


def _positive(name, value):
    value = _number(name, value)
    if value <= 0:
        raise ValueError(f"{name} must be positive, got {value}")
    return value


def _not_negative(name, value):
    value = _number(name, value)
    if value < 0:
        raise ValueError(f"{name} must not be negative, got {value}")
    return value


def _vector(name, values, least=1):
    if isinstance(values, (str, bytes)):
        raise ValueError(f"{name} must be a sequence of numbers, got {values!r}")
    try:
        values = np.array(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a sequence of numbers") from None
    if values.ndim != 1 or values.size < least:
        raise ValueError(f"{name} must be a 1-D sequence of at least {least} values, got shape {values.shape}")
    if not np.isfinite(values).all():
        raise ValueError(f"{name} holds NaN or infinity")
    values.flags.writeable = False
    return values


def _name(owner, name):
    if not isinstance(name, str) or not name.strip():
        raise ValueError(f"{owner} needs a name to print, got {name!r}")
    return name


def _points_per_ui(ui, step):
    ratio = ui / step
    points = round(ratio)
    if points < 1 or abs(ratio - points) > 1e-6 * ratio:
        raise ValueError(f"ui / step must be a whole number, got {ratio:.9g}")
    return points


@dataclasses.dataclass(frozen=True)
class Lane:
    """One sampling phase: its instant's offset from the nominal one (s) and its two slicers' net offsets (V)."""

    phase: float = 0.0
    residual_p: float = 0.0
    residual_n: float = 0.0

    def __post_init__(self):
        for name in ("phase", "residual_p", "residual_n"):
            object.__setattr__(self, name, _number(f"Lane.{name}", getattr(self, name)))


@dataclasses.dataclass(frozen=True)
class Gaussian:
    """Gaussian voltage noise at the slicer input."""

    name: str
    rms: float

    def __post_init__(self):
        _name("Gaussian", self.name)
        object.__setattr__(self, "rms", _not_negative(f"Gaussian {self.name!r} rms", self.rms))

    @property
    def peak(self):
        return None


@dataclasses.dataclass(frozen=True, eq=False)
class Sampled:
    """Voltage noise at the slicer input as the empirical distribution of simulated values.

    The values enter as they are, so a mean other than zero moves the eye; rms is taken about zero. The
    distribution ends at the largest value, so at a low rate it acts as a bounded, worst-case term.
    """

    name: str
    values: np.ndarray

    def __post_init__(self):
        _name("Sampled", self.name)
        object.__setattr__(self, "values", _vector(f"Sampled {self.name!r} values", self.values))

    @property
    def rms(self):
        return float(np.sqrt(np.mean(self.values ** 2)))

    @property
    def peak(self):
        return float(np.max(np.abs(self.values)))


@dataclasses.dataclass(frozen=True, eq=False)
class Eye:
    """A statistical eye: log_ber[i, j] is log10 BER at sampling instant phases[i] (s, on the responses' time
    origin) and threshold offset offsets[j] (V), floored at log10(BER_FLOOR).

    heights[i] is the height at phases[i], widths[j] the width at offsets[j]; bathtub_time is log10 BER along
    phases at best_offset, bathtub_volts along offsets at best_phase. The rates are estimates under the jitter
    rj_rms and the noise terms, each held as (name, rms, peak), peak None for a Gaussian; lanes are the
    four lanes as given.
    """

    ui: float
    phases: np.ndarray
    offsets: np.ndarray
    log_ber: np.ndarray
    ber: float
    height: float
    best_phase: float
    width: float
    width_ui: float
    best_offset: float
    heights: np.ndarray
    widths: np.ndarray
    bathtub_time: np.ndarray
    bathtub_volts: np.ndarray
    rj_rms: float
    noise: tuple
    lanes: tuple

    def assumptions(self):
        terms = []
        for name, rms, peak in self.noise:
            text = f"{name} {rms * 1e3:.2f} mV rms"
            if peak is not None:
                text += f" (sampled, peak {peak * 1e3:.2f} mV)"
            terms.append(text)
        return f"random jitter {self.rj_rms * 1e12:.2f} ps rms; noise " + (", ".join(terms) or "none")

    def report_lines(self):
        return [
            f"eye height {self.height * 1e3:.1f} mV at {self.ber:.0e}, estimate",
            f"eye width {self.width_ui:.3f} UI ({self.width * 1e12:.2f} ps) at {self.ber:.0e}, estimate",
            f"assumed: {self.assumptions()}",
        ]


def opening(axis, log_ber, log_limit):
    """Largest interval (start, end) of axis with log_ber <= log_limit, or None if nothing passes.

    Each end is the crossing of log_limit interpolated in log10 BER between the last passing and the first
    failing point; a run that reaches the end of the axis stops there.
    """
    axis = _vector("axis", axis)
    log_ber = np.asarray(log_ber, dtype=float)
    if log_ber.shape != axis.shape or np.isnan(log_ber).any():
        raise ValueError(f"log_ber must hold {axis.size} numbers, one for each axis point")
    passing = log_ber <= log_limit
    if not passing.any():
        return None

    edges = np.flatnonzero(np.diff(np.concatenate(([0], passing.astype(np.int8), [0]))))
    best = None
    for first, last in zip(edges[::2], edges[1::2] - 1):
        start, end = axis[first], axis[last]
        if first > 0:
            share = (log_limit - log_ber[first]) / (log_ber[first - 1] - log_ber[first])
            start += share * (axis[first - 1] - axis[first])
        if last < axis.size - 1:
            share = (log_limit - log_ber[last]) / (log_ber[last + 1] - log_ber[last])
            end += share * (axis[last + 1] - axis[last])
        if best is None or end - start > best[1] - best[0]:
            best = (float(start), float(end))
    return best


def _middle_of_best(values, tolerance):
    """Index in the middle of the longest run within tolerance of the maximum, for a flat top."""
    best = values >= values.max() - tolerance
    edges = np.flatnonzero(np.diff(np.concatenate(([0], best.astype(np.int8), [0]))))
    first, stop = max(zip(edges[::2], edges[1::2]), key=lambda run: run[1] - run[0])
    return int((first + stop - 1) // 2)


def _cursors(response, step, instants, ui):
    """response(instants + k ui) for every k that puts an instant on the grid, zero off it; (rows, k) and k."""
    grid = step * np.arange(response.size)
    first = math.floor(-instants.max() / ui) - 1
    last = math.ceil((grid[-1] - instants.min()) / ui) + 1
    k = np.arange(first, last + 1)
    times = instants[:, None] + k[None, :] * ui
    values = np.interp(times, grid, response, left=0.0, right=0.0)
    return values, k


def _noise_pmf(noise, volt_step):
    """Probability of each voltage bin (bin j centred on j volt_step) and the first bin's index."""
    pmf, first = np.ones(1), 0
    for term in noise:
        if isinstance(term, Gaussian):
            # gaussian, cell masses
            if term.rms == 0:
                continue
            half = math.ceil(NOISE_SIGMAS * term.rms / volt_step)
            j = np.arange(1, half + 1)
            side = special.ndtr(-(j - 0.5) * volt_step / term.rms) - special.ndtr(-(j + 0.5) * volt_step / term.rms)
            middle = special.erf(0.5 * volt_step / term.rms / math.sqrt(2))
            term_pmf, term_first = np.concatenate((side[::-1], [middle], side)), -half
        else:
            # sampled, mean kept
            position = term.values / volt_step
            low = np.floor(position).astype(np.int64)
            share = position - low
            term_first = int(low.min())
            size = int(low.max()) - term_first + 2
            term_pmf = (np.bincount(low - term_first, weights=1 - share, minlength=size)
                        + np.bincount(low - term_first + 1, weights=share, minlength=size)) / term.values.size
        pmf = np.convolve(pmf, term_pmf)
        first += term_first
    return pmf, first


def _jitter_kernel(rj_rms, time_step):
    half = math.ceil(JITTER_SIGMAS * rj_rms / time_step)
    j = np.arange(1, half + 1)
    side = special.ndtr(-(j - 0.5) * time_step / rj_rms) - special.ndtr(-(j + 0.5) * time_step / rj_rms)
    middle = special.erf(0.5 * time_step / rj_rms / math.sqrt(2))
    return np.concatenate((side[::-1], [middle], side))


def _error_rates(cursors, main, post, places, lanes, centre, dfe_h1, noise_pmf, noise_first, u, volt_step):
    """Error rate over u of each lane at each tau, the mean over the four (bit, previous bit) conditions.

    cursors, main and post hold one row a sampling instant; places[lane, row] is the tau index at which that
    lane samples at that instant, -1 where it does not. Returns rates[lane, tau, u].
    """
    rows = cursors.shape[0]
    magnitude = np.abs(cursors) / volt_step
    whole = np.floor(magnitude).astype(np.int64)
    share = magnitude - whole
    spread = int(np.ceil(magnitude).sum(axis=1).max()) if cursors.size else 0

    # fft grid and noise spectrum
    size = fft.next_fast_len(2 * spread + noise_pmf.size, real=True)
    frequencies = size // 2 + 1
    turns = np.arange(frequencies)
    ring = np.cos(2 * np.pi / size * np.arange(size))
    placed = np.zeros(size)
    placed[spread:spread + noise_pmf.size] = noise_pmf
    noise_spectrum = fft.rfft(placed)

    # bin i of a row holds D = (i - spread + noise_first) volt_step, its edges half a bin either side
    bins = 2 * spread + noise_pmf.size
    lower_edge = (noise_first - spread - 0.5) * volt_step
    steps = (u - u[0]) / volt_step
    rates = np.empty((len(lanes), places.max() + 1, u.size))

    for start in range(0, rows, CHUNK_ROWS):
        chunk = slice(start, min(start + CHUNK_ROWS, rows))
        count = chunk.stop - chunk.start

        # isi spectrum, cursor by cursor
        spectrum = np.broadcast_to(noise_spectrum, (count, frequencies)).copy()
        for column in range(cursors.shape[1]):
            n, f = whole[chunk, column], share[chunk, column]
            if not n.any():
                if f.any():
                    spectrum *= 1 - f[:, None] * (1 - ring[turns])[None, :]
                continue

            # cos(2 pi n m / size) read from one period, so the table stays one fft long
            near = (n[:, None] * turns[None, :]) % size
            far = near + turns[None, :]
            far[far >= size] -= size
            spectrum *= ring[near] * (1 - f)[:, None] + ring[far] * f[:, None]
        pmf = fft.irfft(spectrum, n=size)[:, :bins]

        # each tail summed from its own end, so that 1e-12 keeps its digits
        below = np.zeros((count, bins + 1))
        np.cumsum(pmf, axis=1, out=below[:, 1:])
        above = np.zeros((count, bins + 1))
        np.cumsum(pmf[:, ::-1], axis=1, out=above[:, 1:])
        above = above[:, ::-1]

        for number, lane in enumerate(lanes):
            mine = np.flatnonzero(places[number, chunk] >= 0)
            if not mine.size:
                continue
            c0, c1 = main[chunk][mine], post[chunk][mine]

            # lost bits over u
            total = np.zeros((mine.size, u.size))
            for previous, residual in ((1, lane.residual_p), (-1, lane.residual_n)):
                for bit, edges in ((1, below), (-1, above)):
                    point = u[0] + residual - centre - bit * c0 - previous * (c1 - dfe_h1)
                    position = np.clip((point - lower_edge)[:, None] / volt_step + steps[None, :], 0, bins)
                    index = np.minimum(np.floor(position).astype(np.int64), bins - 1)
                    low = np.take_along_axis(edges[mine], index, axis=1)
                    high = np.take_along_axis(edges[mine], index + 1, axis=1)
                    total += low + (position - index) * (high - low)
            rates[number, places[number, chunk][mine]] = np.clip(total / 4, 0, 1)
    return rates


def statistical_eye(*, ui, step, victim, aggressors, centre, dfe_h1, lanes, noise, rj_rms, ber=1e-12,
                    time_step=0.25e-12, volt_step=0.1e-3):
    """Statistical inner eye after a loop-unrolled one-tap DFE, worst of four sampling lanes.

    Slicer input, symbols s_n, a_n = +-1, independent and equiprobable, bit n launched at n ui:
        v(t) = mid + sum_n s_n victim(t - n ui) + sum_a sum_n a_n aggressor_a(t - n ui) + noise
    The bit sampled at tau sees cursors c_k = victim(tau + k ui) for each k on the grid (k < 0 pre-cursors,
    c_1 the previous bit's). A decision compares v with
        threshold = (VREFP + VREFN)/2 + s_prev dfe_h1 + residual(lane, side) + u
    with side p after a 1 and n after a 0, and centre = mid - (VREFP + VREFN)/2. So for lane L at
    t = tau + L.phase, with D the sum of every other victim cursor, every aggressor cursor and the noise:
        v - threshold = centre + s0 c0 + s_prev (c1 - dfe_h1) + D - residual - u
        BER_L(tau, u) = mean over (s0, s_prev) of P(v - threshold <= 0) for s0 = 1, P(> 0) for s0 = -1
    D's distribution is built on a voltage grid of volt_step and multiplied with the noise in the frequency
    domain. Each cursor is shared between its two nearest bins, which keeps its mean but may cost a noiseless
    eye up to a bin a cursor at each edge. Random jitter convolves each lane's BER in tau with a Gaussian of
    rj_rms. The eye's BER(tau, u) is the worst lane's.

    Height at tau: the longest interval in u with BER <= ber; height is its maximum over tau (at best_phase).
    Width at u: the longest interval in tau with BER <= ber; width is its maximum over u (at best_offset). A
    closed eye gives 0. tau (Eye.phases) spans +-1 UI around the victim's peak in steps of time_step, and u
    (Eye.offsets) a range that reaches past both rails of the victim. With no ISI, one Gaussian sigma and no
    offsets, the outer conditions never fail and each inner one carries half the rate, so
    height = 2 c0 - 2 sigma Q^-1(2 ber).
    """
    # checks
    ui = _positive("ui", ui)
    step = _positive("step", step)
    _points_per_ui(ui, step)
    victim = _vector("victim", victim, least=2)
    if isinstance(aggressors, (str, bytes)) or not hasattr(aggressors, "__len__"):
        raise ValueError("aggressors must be a list of responses")
    aggressors = [_vector(f"aggressors[{a}]", response, least=2) for a, response in enumerate(aggressors)]
    for a, response in enumerate(aggressors):
        if response.size != victim.size:
            raise ValueError(f"aggressors[{a}] has {response.size} points, victim {victim.size}: "
                             "the responses must share one grid")
    centre = _number("centre", centre)
    dfe_h1 = _number("dfe_h1", dfe_h1)
    if isinstance(lanes, (str, bytes)) or not hasattr(lanes, "__len__") or len(lanes) != LANE_COUNT:
        raise ValueError(f"lanes must hold {LANE_COUNT} Lane entries, got {lanes!r}")
    for k, lane in enumerate(lanes):
        if not isinstance(lane, Lane):
            raise ValueError(f"lanes[{k}] must be a Lane, got {type(lane).__name__}")
    if isinstance(noise, (str, bytes)) or not hasattr(noise, "__iter__"):
        raise ValueError("noise must be a list of Gaussian and Sampled terms")
    noise = list(noise)
    for k, term in enumerate(noise):
        if not isinstance(term, (Gaussian, Sampled)):
            raise ValueError(f"noise[{k}] must be Gaussian or Sampled, got {type(term).__name__}")
    rj_rms = _not_negative("rj_rms", rj_rms)
    ber = _number("ber", ber)
    if not 0 < ber < 0.5:
        raise ValueError(f"ber must lie between 0 and 0.5, got {ber}")
    time_step = _positive("time_step", time_step)
    volt_step = _positive("volt_step", volt_step)
    if victim.max() <= 0:
        raise ValueError("victim has no positive main cursor")

    # sampling instants
    top = np.flatnonzero(victim == victim.max())
    peak = step * top[top.size // 2]
    half = round(ui / time_step)
    margin = math.ceil(JITTER_SIGMAS * rj_rms / time_step) if rj_rms > 0 else 0
    tau_wide = peak + time_step * np.arange(-half - margin, half + margin + 1)
    tau = tau_wide[margin:tau_wide.size - margin]

    # u reaches past both rails: there one (bit, previous bit) condition fails at least half the time
    reach = (victim.max() + abs(centre) + max(max(abs(lane.residual_p), abs(lane.residual_n)) for lane in lanes)
             + sum(term.peak for term in noise if isinstance(term, Sampled)) + 1e-3)
    u_half = math.ceil(reach / volt_step)
    u = volt_step * np.arange(-u_half, u_half + 1)

    # cursors of every distinct sampling instant; equal lanes share their rates
    distinct = list(dict.fromkeys(lanes))
    phases = np.array([lane.phase for lane in distinct])
    instants, slot = np.unique(np.round((tau_wide[None, :] + phases[:, None]) / 1e-18).ravel(),
                               return_inverse=True)
    instants = instants * 1e-18
    slot = slot.reshape(len(distinct), tau_wide.size)
    places = np.full((len(distinct), instants.size), -1)
    for number in range(len(distinct)):
        places[number, slot[number]] = np.arange(tau_wide.size)

    values, k = _cursors(victim, step, instants, ui)
    main = values[:, k == 0][:, 0]
    post = values[:, k == 1][:, 0]
    others = [values[:, (k != 0) & (k != 1)]]
    others += [_cursors(response, step, instants, ui)[0] for response in aggressors]
    others = np.concatenate(others, axis=1)
    others = others[:, np.abs(others).max(axis=0) > 0]

    # each lane's rate over tau, then jitter
    noise_pmf, noise_first = _noise_pmf(noise, volt_step)
    rates = _error_rates(others, main, post, places, distinct, centre, dfe_h1, noise_pmf, noise_first, u,
                         volt_step)
    if margin:
        rates = ndimage.correlate1d(rates, _jitter_kernel(rj_rms, time_step), axis=1, mode="constant")
        rates = rates[:, margin:tau_wide.size - margin]

    # height and width
    log_ber = np.log10(np.maximum(rates.max(axis=0), BER_FLOOR))
    limit = math.log10(ber)
    heights = np.array([_length(opening(u, row, limit)) for row in log_ber])
    widths = np.array([_length(opening(tau, column, limit)) for column in log_ber.T])
    best_tau = _middle_of_best(heights, 0.05 * volt_step)
    best_u = _middle_of_best(widths, 0.05 * time_step)

    return Eye(
        ui=ui,
        phases=tau,
        offsets=u,
        log_ber=log_ber,
        ber=ber,
        height=float(heights[best_tau]),
        best_phase=float(tau[best_tau]),
        width=float(widths[best_u]),
        width_ui=float(widths[best_u] / ui),
        best_offset=float(u[best_u]),
        heights=heights,
        widths=widths,
        bathtub_time=log_ber[:, best_u].copy(),
        bathtub_volts=log_ber[best_tau].copy(),
        rj_rms=rj_rms,
        noise=tuple((term.name, term.rms, term.peak) for term in noise),
        lanes=tuple(lanes),
    )


def _length(interval):
    return 0.0 if interval is None else interval[1] - interval[0]


def superpose(ui, step, response, symbols, instants):
    """sum_n symbols[n] response(t - n ui) at each instant t, the response linear between grid points."""
    ui = _positive("ui", ui)
    step = _positive("step", step)
    _points_per_ui(ui, step)
    response = _vector("response", response, least=2)
    symbols = _vector("symbols", symbols)
    instants = _vector("instants", instants)

    grid = step * np.arange(response.size)
    reach = math.ceil(grid[-1] / ui) + 1
    newest = np.floor(instants / ui).astype(np.int64)
    total = np.zeros(instants.size)
    for back in range(-1, reach + 1):
        n = newest - back
        inside = (n >= 0) & (n < symbols.size)
        total[inside] += symbols[n[inside]] * np.interp(instants[inside] - n[inside] * ui, grid, response,
                                                        left=0.0, right=0.0)
    return total
