import bisect
import dataclasses
import math
import operator
from collections import deque

import numpy as np

from handrail.lane import TRIM_RANGE, ladder_code, ladder_volts
from handrail.prbs import prbs7

SLICER_COUNT = 8
DUTY_RANGE = 15
NOISE_BLOCK = 1024

# slicer pair of word bit 4j + m, as rx_des4to16 is wired; decision_count.sv holds the same map
PAIR_OF_BIT = (2, 3, 0, 1)

# ladder codes between which training puts a line; vref_lms.sv holds the same bounds
LINE_LOW = 16
LINE_HIGH = 112


def _number(owner, name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise ValueError(f"{owner}.{name} must be a number, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{owner}.{name} must be finite, got {value}")
    return value


def _numbers(owner, name, values, least=0):
    if isinstance(values, (str, bytes)) or not hasattr(values, "__len__"):
        raise ValueError(f"{owner}.{name} must be a list of numbers, got {values!r}")
    if len(values) < least:
        raise ValueError(f"{owner}.{name} needs at least {least} values, got {len(values)}")
    return tuple(_number(owner, f"{name}[{k}]", value) for k, value in enumerate(values))


def _moments(points, values):
    """Second derivatives of the natural cubic spline through the points (zero at both ends)."""
    count = len(points)
    moments = [0.0] * count
    if count < 3:
        return moments
    widths = [b - a for a, b in zip(points, points[1:])]
    slopes = [(values[k + 1] - values[k]) / widths[k] for k in range(count - 1)]

    # tridiagonal system for the inner moments, by elimination
    diagonal = [2 * (widths[k - 1] + widths[k]) for k in range(1, count - 1)]
    right = [6 * (slopes[k] - slopes[k - 1]) for k in range(1, count - 1)]
    for row in range(1, count - 2):
        factor = widths[row] / diagonal[row - 1]
        diagonal[row] -= factor * widths[row]
        right[row] -= factor * right[row - 1]
    inner = [0.0] * (count - 2)
    for row in range(count - 3, -1, -1):
        above = widths[row + 1] * inner[row + 1] if row + 1 < count - 2 else 0.0
        inner[row] = (right[row] - above) / diagonal[row]
    moments[1:-1] = inner
    return moments


def _interpolate(points, values, moments, x):
    # the end values hold outside the table
    if x <= points[0]:
        return values[0]
    if x >= points[-1]:
        return values[-1]
    k = bisect.bisect_right(points, x)
    width = points[k] - points[k - 1]
    before, after = (points[k] - x) / width, (x - points[k - 1]) / width
    return (before * values[k - 1] + after * values[k]
            + width ** 2 / 6 * ((before ** 3 - before) * moments[k - 1] + (after ** 3 - after) * moments[k]))


def sign_magnitude(pins, bits):
    """Signed code of a sign-magnitude pin value: the top bit is the sign (1 negative)."""
    magnitude = pins & ((1 << (bits - 1)) - 1)
    return -magnitude if pins >> (bits - 1) else magnitude


@dataclasses.dataclass(frozen=True)
class Slicer:
    """One slicer's raw offset and trim gains (volts, volts a step) at a few line voltages.

    net offset(code, V) = raw(V) + code x gain(V), gain_plus for positive codes and gain_minus for negative
    ones, each a natural cubic spline in V through the table points and held at the end values outside the table.
    A slicer's offset bends between table points by about a millivolt, which a straight line between points misses.
    """

    line_volts: tuple
    offset: tuple
    gain_plus: tuple
    gain_minus: tuple

    def __post_init__(self):
        for name in ("line_volts", "offset", "gain_plus", "gain_minus"):
            object.__setattr__(self, name, _numbers("Slicer", name, getattr(self, name), least=2))
        lengths = {name: len(getattr(self, name)) for name in ("line_volts", "offset", "gain_plus", "gain_minus")}
        if len(set(lengths.values())) > 1:
            raise ValueError(f"Slicer lists differ in length: {lengths}")
        if any(b <= a for a, b in zip(self.line_volts, self.line_volts[1:])):
            raise ValueError(f"Slicer.line_volts must increase strictly, got {self.line_volts}")
        for name in ("gain_plus", "gain_minus"):
            if min(getattr(self, name)) <= 0:
                raise ValueError(f"Slicer.{name} must be positive (a positive code raises the threshold)")
        object.__setattr__(self, "_moments", {name: _moments(self.line_volts, getattr(self, name))
                                              for name in ("offset", "gain_plus", "gain_minus")})

    def _curve(self, name, line):
        return _interpolate(self.line_volts, getattr(self, name), self._moments[name], line)

    def raw_offset(self, line):
        return self._curve("offset", line)

    def gain(self, code, line):
        return self._curve("gain_plus" if code > 0 else "gain_minus", line)

    def net_offset(self, code, line):
        return self.raw_offset(line) + code * self.gain(code, line)


@dataclasses.dataclass(frozen=True, kw_only=True)
class Parameters:
    """Everything the lane model needs, in volts, seconds and picoseconds as named.

    cursors: h0 (main), h1, h2, ... in volts; cursor_slopes: dh_k/dt in volts a ps at the sampling instant;
    crosstalk: the cursor lists of the two neighbours; noise_rms at the slicer input, slicer_noise_rms at
    each decision; detector_gain in volts a ps of duty error, detector_tau the time constant of its average,
    detector_shift_ps the duty error that the detector reads when the phases are in quadrature,
    detector_delay_cycles the whole clk cycles by which up lags the chop state and duty code that it decides on.
    """

    vddq: float = None
    mid: float = None
    cursors: tuple = None
    cursor_slopes: tuple = None
    crosstalk: tuple = None
    noise_rms: float = None
    slicer_noise_rms: float = None
    slicers: tuple = None
    ladder_tau: float = None
    duty_error_ps: float = None
    duty_step_ps: float = None
    detector_gain: float = None
    detector_offset: float = None
    detector_noise_rms: float = None
    detector_tau: float = None
    detector_shift_ps: float = 0.0
    detector_delay_cycles: int = None
    pipeline_words: int = 2
    ui: float = 62.5e-12

    def __post_init__(self):
        missing = [field.name for field in dataclasses.fields(self) if getattr(self, field.name) is None]
        if missing:
            raise ValueError(f"Parameters misses {', '.join(missing)}")

        def put(name, value):
            object.__setattr__(self, name, value)

        for name in ("mid", "duty_error_ps", "detector_offset", "detector_shift_ps"):
            put(name, _number("Parameters", name, getattr(self, name)))
        for name in ("vddq", "ladder_tau", "duty_step_ps", "detector_gain", "detector_tau", "ui"):
            put(name, _number("Parameters", name, getattr(self, name)))
            if getattr(self, name) <= 0:
                raise ValueError(f"Parameters.{name} must be positive, got {getattr(self, name)}")
        for name in ("noise_rms", "slicer_noise_rms", "detector_noise_rms"):
            put(name, _number("Parameters", name, getattr(self, name)))
            if getattr(self, name) < 0:
                raise ValueError(f"Parameters.{name} must not be negative, got {getattr(self, name)}")
        if not 0 < self.mid < self.vddq:
            raise ValueError(f"Parameters.mid must lie between 0 and vddq, got {self.mid}")

        # channel
        put("cursors", _numbers("Parameters", "cursors", self.cursors, least=1))
        if self.cursors[0] <= 0:
            raise ValueError(f"Parameters.cursors[0] (the main cursor) must be positive, got {self.cursors[0]}")
        put("cursor_slopes", _numbers("Parameters", "cursor_slopes", self.cursor_slopes))
        if len(self.cursor_slopes) != len(self.cursors):
            raise ValueError(f"Parameters.cursor_slopes has {len(self.cursor_slopes)} values, "
                             f"cursors {len(self.cursors)}")
        if isinstance(self.crosstalk, (str, bytes)) or not hasattr(self.crosstalk, "__len__") \
                or len(self.crosstalk) != 2:
            raise ValueError(f"Parameters.crosstalk must hold two cursor lists, got {self.crosstalk!r}")
        put("crosstalk", tuple(_numbers("Parameters", f"crosstalk[{k}]", cursors)
                               for k, cursors in enumerate(self.crosstalk)))

        # slicers
        if isinstance(self.slicers, (str, bytes)) or not hasattr(self.slicers, "__len__") \
                or len(self.slicers) != SLICER_COUNT:
            count = len(self.slicers) if hasattr(self.slicers, "__len__") else self.slicers
            raise ValueError(f"Parameters.slicers must hold {SLICER_COUNT} slicers, got {count!r}")
        for k, slicer in enumerate(self.slicers):
            if not isinstance(slicer, Slicer):
                raise ValueError(f"Parameters.slicers[{k}] must be a Slicer, got {type(slicer).__name__}")
        put("slicers", tuple(self.slicers))

        for name, unit in (("pipeline_words", "words"), ("detector_delay_cycles", "cycles")):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < 0:
                raise ValueError(f"Parameters.{name} must be a whole number of {unit}, got {value!r}")
            put(name, int(value))


SLICER_FIELDS = ("line_volts", "offset", "gain_plus", "gain_minus")


def check_keys(owner, data, names):
    """Fails unless data is a mapping with exactly the given keys."""
    if not isinstance(data, dict):
        raise ValueError(f"{owner} must be a mapping, got {type(data).__name__}")
    missing = [name for name in names if name not in data]
    if missing:
        raise ValueError(f"{owner} misses {', '.join(missing)}")
    unknown = sorted(str(key) for key in data if key not in names)
    if unknown:
        raise ValueError(f"{owner} has unknown keys {', '.join(unknown)}")


def _number_list(owner, name, value):
    if not isinstance(value, (list, tuple)):
        raise ValueError(f"{owner}.{name} must be a list, got {value!r}")
    return _numbers(owner, name, value)


def _slicer_from_dict(owner, data):
    check_keys(owner, data, SLICER_FIELDS)
    values = {name: _number_list(owner, name, data[name]) for name in SLICER_FIELDS}
    try:
        return Slicer(**values)
    except ValueError as error:
        raise ValueError(f"{owner}: {error}") from None


def parameters_to_dict(params):
    """Parameters as plain lists, floats and integers, ready for json.dumps(allow_nan=False)."""
    if not isinstance(params, Parameters):
        raise ValueError(f"params must be Parameters, got {type(params).__name__}")
    data = {}
    for field in dataclasses.fields(Parameters):
        value = getattr(params, field.name)
        if field.name == "slicers":
            value = [{name: list(getattr(slicer, name)) for name in SLICER_FIELDS} for slicer in value]
        elif field.name == "crosstalk":
            value = [list(cursors) for cursors in value]
        elif isinstance(value, tuple):
            value = list(value)
        data[field.name] = value
    return data


def parameters_from_dict(data):
    """Parameters from parameters_to_dict's form; every key must be there and no other."""
    names = [field.name for field in dataclasses.fields(Parameters)]
    check_keys("Parameters", data, names)
    values = {}
    for name in names:
        value = data[name]
        if name == "slicers":
            if not isinstance(value, (list, tuple)):
                raise ValueError(f"Parameters.slicers must be a list, got {value!r}")
            if len(value) != SLICER_COUNT:
                raise ValueError(f"Parameters.slicers must hold {SLICER_COUNT} slicers, got {len(value)}")
            value = tuple(_slicer_from_dict(f"Parameters.slicers[{k}]", entry) for k, entry in enumerate(value))
        elif name == "crosstalk":
            if not isinstance(value, (list, tuple)) or len(value) != 2:
                raise ValueError(f"Parameters.crosstalk must hold two cursor lists, got {value!r}")
            value = tuple(_number_list("Parameters", f"crosstalk[{k}]", cursors) for k, cursors in enumerate(value))
        elif name in ("cursors", "cursor_slopes"):
            value = _number_list("Parameters", name, value)
        elif name in ("pipeline_words", "detector_delay_cycles"):
            if isinstance(value, bool) or not isinstance(value, int):
                raise ValueError(f"Parameters.{name} must be an integer, got {value!r}")
        else:
            value = _number("Parameters", name, value)
        values[name] = value
    return Parameters(**values)


def _pin(name, value, bits):
    try:
        value = operator.index(value)
    except TypeError:
        raise ValueError(f"Codes.{name} must be an integer pin value, got {value!r}") from None
    if not 0 <= value < 1 << bits:
        raise ValueError(f"Codes.{name} = {value} does not fit in {bits} bits")
    return value


@dataclasses.dataclass(frozen=True)
class Codes:
    """Pin values as the logic drives them: trim 8 x 6 bits and duty 5 bits sign-magnitude, the rest binary."""

    trim: tuple
    duty: int
    code_p: int
    code_n: int
    force: int
    cal: int
    odt_en: int

    def __post_init__(self):
        if isinstance(self.trim, (str, bytes)) or not hasattr(self.trim, "__len__") \
                or len(self.trim) != SLICER_COUNT:
            raise ValueError(f"Codes.trim must hold {SLICER_COUNT} pin values, got {self.trim!r}")
        object.__setattr__(self, "trim", tuple(_pin(f"trim[{s}]", pins, 6) for s, pins in enumerate(self.trim)))
        for name, bits in (("duty", 5), ("code_p", 7), ("code_n", 7), ("force", 2), ("cal", 1), ("odt_en", 1)):
            object.__setattr__(self, name, _pin(name, getattr(self, name), bits))


class LaneModel:
    """Bit-level model of the slice's receive lane, one word per step.

    Channel, for RX bit i (TX bit i - L, L = rotation + 2 WIDTH, unpushed TX bits read 0):
        v[i] = mid + sum_k h_k (2 b[i-L-k] - 1) + sum_k x_k (2 a[i-L-k] - 1) + sum_k y_k (2 c[i-L-k] - 1) + n[i]
    with a, c the two neighbours' PRBS7 streams and n gaussian noise. Word bit j is decided by slicer pair
    PAIR_OF_BIT[j mod 4]. Pairs 1 and 3 sample late by the duty error e = e0 + step x duty, which to first
    order moves each of their cursors to h_k + slope_k x e.

    Slicers, s = 2 pair + side, each at its own line (VREFP for p, VREFN for n):
        data mode  decision = v - V_line > raw(V_line) + code x gain(V_line) + slicer noise
        cal mode   decision = slicer noise > raw(V_line) + code x gain(V_line)
    DFE: d[i] = d[i-1] ? sp[i] : sn[i]; force 11 takes sp, force 10 takes sn; d[i-1] carries across words.

    Ladder: each step V += (tap(code) - V)(1 - exp(-T_word / tau)); the lines start at their first codes' taps.
    Duty detector, each up: A += (e + shift - A)(1 - exp(-T_word / tau_det)),
        decision = s (-A) gain + offset + noise > 0, s = +1 at chop 0 and -1 at chop 1,
    and up returns the decision made detector_delay_cycles calls earlier, 0 before the first.
    odt_en is taken as on: the channel above is the terminated one.
    """

    def __init__(self, params, width=16, rotation=0, seed=0):
        if not isinstance(params, Parameters):
            raise ValueError(f"params must be Parameters, got {type(params).__name__}")
        if isinstance(width, bool) or width not in (8, 16):
            raise ValueError(f"width must be 8 or 16, got {width!r}")
        if isinstance(rotation, bool) or not isinstance(rotation, (int, np.integer)) or not 0 <= rotation < width:
            raise ValueError(f"rotation must be an integer from 0 to {width - 1}, got {rotation!r}")
        if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)) or seed < 0:
            raise ValueError(f"seed must be a non-negative integer, got {seed!r}")

        self.params = params
        self.width = width
        self.rotation = int(rotation)
        self.latency = self.rotation + 2 * width
        word_time = width * params.ui
        self._ladder_move = 1 - math.exp(-word_time / params.ladder_tau)
        self._detector_move = 1 - math.exp(-word_time / params.detector_tau)

        # channel
        self._cursors = np.array(params.cursors)
        self._slopes = np.array(params.cursor_slopes)
        self._pairs = np.array([PAIR_OF_BIT[j % 4] for j in range(width)])
        self._late = np.where(self._pairs % 2 == 1, 1.0, 0.0)
        self._reach = len(params.cursors) - 1
        self._taps = np.arange(width)[:, None] + self._reach - np.arange(len(params.cursors))[None, :]
        self._symbols = np.array([-1.0, 1.0])
        self._cursor_error = None
        self._word_cursors = None
        self._pad = self.latency + self._reach + width
        self._tx = bytearray(self._pad)
        self._byte_bits = [bytes((value >> b) & 1 for b in range(8)) for value in range(256)]

        # named draws
        channel, slicer, detector, neighbours = np.random.SeedSequence(int(seed)).spawn(4)
        self._channel_draws = np.random.default_rng(channel)
        self._slicer_draws = np.random.default_rng(slicer)
        self._detector_draws = np.random.default_rng(detector)
        states = np.random.default_rng(neighbours).integers(1, 128, size=2)
        self._crosstalk = self._crosstalk_period([prbs7(127, int(state)) for state in states])
        self._channel_noise = self._slicer_noise = self._detector_noise = None
        self._channel_row = self._slicer_row = self._detector_row = NOISE_BLOCK

        # state
        self._words = 0
        self._previous = 0
        self._pipeline = deque([0] * params.pipeline_words)
        self._vrefp = self._vrefn = None
        self._average = None
        self._decisions = deque([0] * params.detector_delay_cycles)
        self._decoded_codes = None
        self._decoded = None
        self._offset_key = None
        self._offsets = None

    def _crosstalk_period(self, streams):
        # both neighbours repeat every 127 bits, so one period serves the whole run
        total = np.zeros(127)
        for stream, cursors in zip(streams, self.params.crosstalk):
            symbols = 2.0 * stream - 1.0
            for k, x in enumerate(cursors):
                total += x * np.roll(symbols, k)
        return np.concatenate([total, total[:self.width]])

    # pins

    def _decode(self, codes):
        if codes is self._decoded_codes or codes == self._decoded_codes:
            return self._decoded
        if not isinstance(codes, Codes):
            raise ValueError(f"codes must be Codes, got {type(codes).__name__}")
        vddq = self.params.vddq
        self._decoded_codes = codes
        self._decoded = (tuple(sign_magnitude(pins, 6) for pins in codes.trim), sign_magnitude(codes.duty, 5),
                         ladder_volts(codes.code_p, vddq), ladder_volts(codes.code_n, vddq), codes.force,
                         codes.cal)
        return self._decoded

    def _duty_error_ps(self, duty_code):
        return self.params.duty_error_ps + self.params.duty_step_ps * duty_code

    def _bit_cursors(self, error):
        """Cursors of each word bit: h_k, and h_k + slope_k x e on the bits of pairs 1 and 3."""
        if error != self._cursor_error:
            self._cursor_error = error
            self._word_cursors = self._cursors + error * self._late[:, None] * self._slopes
        return self._word_cursors

    def _net_offsets(self, trims):
        key = (self._vrefp, self._vrefn, trims)
        if key != self._offset_key:
            slicers = self.params.slicers
            p = [slicers[2 * k].net_offset(trims[2 * k], self._vrefp) for k in range(4)]
            n = [slicers[2 * k + 1].net_offset(trims[2 * k + 1], self._vrefn) for k in range(4)]
            self._offset_key = key
            self._offsets = (np.array(p)[self._pairs], np.array(n)[self._pairs])
        return self._offsets

    # noise in blocks

    def _next_channel_noise(self):
        if self._channel_row == NOISE_BLOCK:
            self._channel_noise = self._channel_draws.standard_normal((NOISE_BLOCK, self.width))
            self._channel_row = 0
        self._channel_row += 1
        return self._channel_noise[self._channel_row - 1]

    def _next_slicer_noise(self):
        if self._slicer_row == NOISE_BLOCK:
            self._slicer_noise = self._slicer_draws.standard_normal((NOISE_BLOCK, 2, self.width))
            self._slicer_row = 0
        self._slicer_row += 1
        return self._slicer_noise[self._slicer_row - 1]

    def _next_detector_noise(self):
        if self._detector_row == NOISE_BLOCK:
            self._detector_noise = self._detector_draws.standard_normal(NOISE_BLOCK).tolist()
            self._detector_row = 0
        self._detector_row += 1
        return self._detector_noise[self._detector_row - 1]

    # clocked calls

    def push_tx(self, word):
        word = operator.index(word)
        if not 0 <= word < 1 << self.width:
            raise ValueError(f"TX word {word:#x} does not fit in {self.width} bits")
        for shift in range(0, self.width, 8):
            self._tx += self._byte_bits[(word >> shift) & 0xFF]

    def _samples(self, duty_code):
        params = self.params
        width, reach = self.width, self._reach
        first = self._words * width - self.latency - reach + self._pad
        window = self._tx[first:first + width + reach]
        if len(window) < width + reach:
            window += bytes(width + reach - len(window))
        symbols = self._symbols[np.frombuffer(window, dtype=np.uint8)]

        # symbols[taps[j, k]] is 2 b - 1 of TX bit i - L - k for word bit j
        v = params.mid + (symbols[self._taps] * self._bit_cursors(self._duty_error_ps(duty_code))).sum(axis=1)
        start = (self._words * width - self.latency) % 127
        v += self._crosstalk[start:start + width]
        noise = self._next_channel_noise()
        if params.noise_rms:
            v += params.noise_rms * noise
        return v

    def step(self, codes):
        """One rx_word_clk cycle: returns the word decided pipeline_words steps earlier."""
        trims, duty_code, tap_p, tap_n, force, cal = self._decode(codes)
        params = self.params

        # ladder
        if self._vrefp is None:
            self._vrefp, self._vrefn = tap_p, tap_n
        else:
            self._vrefp += (tap_p - self._vrefp) * self._ladder_move
            self._vrefn += (tap_n - self._vrefn) * self._ladder_move

        # slicers
        offset_p, offset_n = self._net_offsets(trims)
        v = self._samples(duty_code)
        noise_p, noise_n = params.slicer_noise_rms * self._next_slicer_noise()
        if cal:
            sp = noise_p > offset_p
            sn = noise_n > offset_n
        else:
            sp = v - self._vrefp > offset_p + noise_p
            sn = v - self._vrefn > offset_n + noise_n

        # dfe
        if force == 3:
            decided = sp.tolist()
        elif force == 2:
            decided = sn.tolist()
        else:
            decided = []
            previous = self._previous
            for p, n in zip(sp.tolist(), sn.tolist()):
                previous = p if previous else n
                decided.append(previous)
        self._previous = decided[-1]
        word = 0
        for j, bit in enumerate(decided):
            if bit:
                word |= 1 << j

        self._words += 1
        self._pipeline.append(word)
        return self._pipeline.popleft()

    def up(self, codes, chop):
        """One clk cycle of the duty detector: returns up (0 or 1)."""
        if chop not in (0, 1):
            raise ValueError(f"chop must be 0 or 1, got {chop!r}")
        params = self.params
        error = self._duty_error_ps(self._decode(codes)[1]) + params.detector_shift_ps
        if self._average is None:
            self._average = error
        else:
            self._average += (error - self._average) * self._detector_move

        sign = 1 if chop == 0 else -1
        level = (sign * -self._average * params.detector_gain + params.detector_offset
                 + params.detector_noise_rms * self._next_detector_noise())
        self._decisions.append(1 if level > 0 else 0)
        return self._decisions.popleft()

    # helpers

    def optimum_trim(self, code_p, code_n):
        """Signed trim code of each slicer that brings its net offset nearest zero at its line."""
        lines = [ladder_volts(code_p, self.params.vddq), ladder_volts(code_n, self.params.vddq)]
        codes = []
        for s, slicer in enumerate(self.params.slicers):
            line = lines[s % 2]
            codes.append(min(range(-TRIM_RANGE, TRIM_RANGE + 1),
                             key=lambda code: (abs(slicer.net_offset(code, line)), abs(code))))
        return codes

    def optimum_duty(self):
        return min(range(-DUTY_RANGE, DUTY_RANGE + 1), key=lambda code: (abs(self._duty_error_ps(code)), abs(code)))

    def optimum_ladder(self):
        params = self.params
        h1 = params.cursors[1] if len(params.cursors) > 1 else 0.0
        return ladder_code(params.mid + h1, params.vddq), ladder_code(params.mid - h1, params.vddq)

    def residual_mv(self, slicer, trim_code, line_volts):
        if isinstance(slicer, bool) or not isinstance(slicer, (int, np.integer)) or not 0 <= slicer < SLICER_COUNT:
            raise ValueError(f"slicer must be an index from 0 to {SLICER_COUNT - 1}, got {slicer!r}")
        if isinstance(trim_code, bool) or not isinstance(trim_code, (int, np.integer)) \
                or abs(trim_code) > TRIM_RANGE:
            raise ValueError(f"trim code must be an integer within +-{TRIM_RANGE}, got {trim_code!r}")
        line = _number("residual_mv", "line_volts", line_volts)
        return 1e3 * self.params.slicers[slicer].net_offset(int(trim_code), line)

    def line_volts(self):
        if self._vrefp is None:
            raise RuntimeError("the ladder lines have no voltage before the first step")
        return self._vrefp, self._vrefn


def typical_parameters():
    """The typical set the logic bench runs on.

    It is an estimate: the channel and detector figures are typed in from the first lane at tt and the design
    review, and the slicers are drawn, until the model is built from block runs at each corner.
    """
    vddq = 0.7
    mid = 0.525  # middle of the 350 mV POD swing below VDDQ

    # main cursor and h1 as in the design review (S2); the later cursors and the crosstalk add up to 21.6 mV, so
    # 2 (h0 - 21.6 mV) is the 176.7 mV inner eye of the first lane at tt
    cursors = (110e-3, 35e-3, 7.0e-3, 4.0e-3, 2.5e-3, 1.5e-3, 1.0e-3, 0.6e-3, 0.4e-3)
    crosstalk = ((1.6e-3, -0.7e-3), (1.4e-3, -0.9e-3))

    # estimate: main cursor just past the pulse's peak, h1 on its falling edge
    cursor_slopes = (-0.5e-3, -1.5e-3, -0.4e-3, -0.2e-3, -0.1e-3, 0.0, 0.0, 0.0, 0.0)

    # slicers at five lines over the ladder codes that training uses, as the bench extracts them: raw offsets
    # of about 25 mV sigma (design review, R1), drifting a few mV over the range, and a 3.3 mV trim step at mid
    # that follows the line by +-20 % (design review, R3)
    lines = tuple(ladder_volts(code, vddq) for code in range(LINE_LOW, LINE_HIGH + 1, (LINE_HIGH - LINE_LOW) // 4))
    span = lines[-1] - lines[0]
    draws = np.random.default_rng(41)
    slicers = []
    for _ in range(SLICER_COUNT):
        raw = draws.normal(0.0, 25e-3)
        drift = draws.normal(0.0, 3e-3)
        spread_plus, spread_minus = draws.normal(1.0, 0.03, size=2)
        gain = [3.3e-3 * (1 + 0.4 * (line - mid) / span) for line in lines]
        slicers.append(Slicer(line_volts=lines,
                              offset=tuple(raw + drift * (line - mid) / span for line in lines),
                              gain_plus=tuple(spread_plus * g for g in gain),
                              gain_minus=tuple(spread_minus * g for g in gain)))

    return Parameters(
        vddq=vddq,
        mid=mid,
        cursors=cursors,
        cursor_slopes=cursor_slopes,
        crosstalk=crosstalk,
        noise_rms=2e-3,
        slicer_noise_rms=0.5e-3,
        slicers=tuple(slicers),
        ladder_tau=8.0e-9,  # benches/ladder_settle_tb.sp at ss, the worst 30-code step
        duty_error_ps=-4.2,  # a little over one sigma of wck_rx's offset, 3.8 ps (design review, R6)
        duty_step_ps=1.0,  # the duty trim's step
        detector_gain=11.2e-3,  # 2 VDD / 125 ps: i xor q against its complement, before the average's loss
        detector_offset=3e-3,  # estimate for the detector's StrongARM
        detector_noise_rms=0.5e-3,  # as the slicers
        detector_tau=2e-9,  # estimate of the average's RC
        # detector_latency_cycles at tt (model bench, 2026-12-21) less the synchronizer's two registers
        detector_delay_cycles=1,
        pipeline_words=2,
        ui=62.5e-12,
    )
