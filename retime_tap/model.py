# ------------------------------------------------------------------------------
# model.py  event-driven model of the delay-locked loop
# ------------------------------------------------------------------------------
"""Event-driven DLL model with parameters from the block benches of one corner.

The method follows "Non-Linear Model of the Second Order Voltage and Current
Switched CP-PLLs" (Ali et al.): the PFD is the three-state machine of its
section 2.1, the current-switched pump delivers a current that is constant in
each state (section 2.2, equation 1), here its DC current times the share of
it that a pulse of the transistor pump delivers, so the charge on the single loop
capacitor is solved in closed form between events (section 2.3), and the next
event is the earlier of the reference and feedback events (section 2.5,
equations 6 to 10). In a DLL the feedback event is the line output, whose time
follows from the line delay at the control voltage as the bias path passes it
on, after a dead time and through a first-order lag that is also solved in
closed form. Unequal up and down currents move the settled state as in section
3.2 of the paper.
"""

import json
import math
from bisect import bisect_right
from collections import deque
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

from . import measure

BANDS            = (0, 1, 2, 3)
STAGES           = 8
DIVIDE           = 8
FORMAT           = "retime-tap model parameters"
VERSION          = 1
PRESET_OHMS      = 5e3        # used where a parameter set gives no preset resistance
TABLE_STEP       = 0.5e-3     # V, resolution of the tabulated curves
SETTLE_CYCLES    = 96
RESPONSE_CYCLES  = 120
STEP_S           = 10e-12
OPTIONAL         = ("preset_ohms", "bias_tau", "bias_delay", "pump_share", "return_share", "return_ratio",
                    "return_share_up", "return_ratio_up", "width_extra", "width_span", "share_width")
SHARE_RANGE      = (0.25, 1.5)    # a kick share outside this is a failed measurement
RETURN_RANGE     = (-0.5, 0.9)    # share of a kick that comes back over the following resets
LAG_STEP         = 1 / 16     # longest span between events under a bias lag, in periods


# ------------------------------------------------------------------------------
# Parameters of one corner
# ------------------------------------------------------------------------------

def _positive(name, value):
    return measure._number(name, value, positive=True)


def _curve(name, values, size):
    array = measure._vector(name, values)
    if array.size != size:
        raise ValueError(f"{name} has {array.size} values on a grid of {size}")
    return array


def _lag(name, value):
    value = measure._number(name, value)
    if value < 0:
        raise ValueError(f"{name} is negative ({value:g} s)")
    return value


def _lags(name, values):
    """A time of the bias path as one value or one a band, each finite and not negative."""
    return _per_band(name, values, _lag)


def _per_band(name, values, check):
    """A figure given as one value or one a band, each passed through check(name, value)."""
    if isinstance(values, dict):
        try:
            keys = {int(key) for key in values}
        except (TypeError, ValueError):
            raise ValueError(f"{name} must give bands 0 to 3, got {sorted(map(str, values))}") from None
        if keys != set(BANDS):
            raise ValueError(f"{name} must give bands 0 to 3, got {sorted(keys)}")
        return {band: check(f"{name}[{band}]", values.get(band, values.get(str(band)))) for band in BANDS}
    return check(name, values)


def _within(limits):
    def check(name, value):
        value = measure._number(name, value)
        if not limits[0] <= value <= limits[1]:
            raise ValueError(f"{name} {value:g} lies outside {limits[0]:g} to {limits[1]:g}")
        return value
    return check


def _ratio(name, value):
    value = measure._number(name, value)
    if not 0 <= value < 1:
        raise ValueError(f"{name} {value:g} must lie from 0 up to 1")
    return value


def _by_band(name, values, size):
    """A curve given for every band, or one curve that serves all four."""
    if isinstance(values, dict):
        keys = {int(key) for key in values}
        if keys != set(BANDS):
            raise ValueError(f"{name} must give bands 0 to 3, got {sorted(keys)}")
        return {band: _curve(f"{name}[{band}]", values.get(band, values.get(str(band))), size) for band in BANDS}
    return _curve(name, values, size)


@dataclass
class Parameters:
    corner: str
    vdd: float                         # V
    vctrl: np.ndarray                  # increasing grid, V
    delay: dict                        # band -> fb minus ref at the buffer outputs on the grid, s
    up: object                         # A into vctrl on the grid, one curve or one a band
    down: object                       # A out of vctrl on the grid, one curve or one a band
    c_lf: float                        # F
    reset_delay: float                 # up and down both high, s
    sampler_offset: float              # tap sampler decision after the ref edge, s
    vpre: float                        # V
    vlo: float                         # vlo trip, V
    vhi: float                         # vhi trip, V
    preset_ohms: float = PRESET_OHMS   # preset switch and vpre buffer
    bias_tau: object = 0.0             # s, lag of the line behind vctrl, one value or one a band
    bias_delay: object = 0.0           # s, dead time before the lag, one value or one a band
    pump_share: object = 1.0           # charge a second of PFD pulse gives, against the DC currents
    return_share: object = 0.0         # share of a pulse's charge that comes back over later resets
    return_ratio: object = 0.0         # part of the charge still to come back that stays after a reset
    return_share_up: object = None     # the same for a pulse that raises vctrl; None takes return_share
    return_ratio_up: object = None     # the same for a pulse that raises vctrl; None takes return_ratio
    width_extra: float = 0.0           # s, width the PFD adds to a one-sided pulse of a large edge error
    width_span: float = 0.0            # s, edge error over which that width builds up
    share_width: float = 30e-12        # s, edge error of the kick that gives pump_share

    def __post_init__(self):
        if not isinstance(self.corner, str) or not self.corner:
            raise ValueError(f"corner must be a name, got {self.corner!r}")
        self.vdd = _positive("vdd", self.vdd)
        self.vctrl = measure._increasing("vctrl", self.vctrl, 3)
        size = self.vctrl.size
        if not isinstance(self.delay, dict):
            raise ValueError("delay must map bands 0 to 3 to curves")
        self.delay = _by_band("delay", self.delay, size)
        if any(np.any(curve <= 0) for curve in self.delay.values()):
            raise ValueError("a line delay is not positive")
        self.up = _by_band("up", self.up, size)
        self.down = _by_band("down", self.down, size)
        for name in ("up", "down"):
            curves = getattr(self, name)
            for curve in (curves.values() if isinstance(curves, dict) else [curves]):
                if np.any(curve < 0):
                    raise ValueError(f"a {name} current is negative; give both as magnitudes")
        self.c_lf = _positive("c_lf", self.c_lf)
        self.reset_delay = measure._number("reset_delay", self.reset_delay)
        if self.reset_delay < 0:
            raise ValueError("reset_delay is negative")
        self.sampler_offset = measure._number("sampler_offset", self.sampler_offset)
        self.vpre = measure._number("vpre", self.vpre)
        self.vlo = measure._number("vlo", self.vlo)
        self.vhi = measure._number("vhi", self.vhi)
        self.preset_ohms = _positive("preset_ohms", self.preset_ohms)
        self.bias_tau = _lags("bias_tau", self.bias_tau)
        self.bias_delay = _lags("bias_delay", self.bias_delay)
        self.pump_share = _per_band("pump_share", self.pump_share, _within(SHARE_RANGE))
        self.return_share = _per_band("return_share", self.return_share, _within(RETURN_RANGE))
        self.return_ratio = _per_band("return_ratio", self.return_ratio, _ratio)
        if self.return_share_up is None:
            self.return_share_up = self.return_share
        if self.return_ratio_up is None:
            self.return_ratio_up = self.return_ratio
        self.return_share_up = _per_band("return_share_up", self.return_share_up, _within(RETURN_RANGE))
        self.return_ratio_up = _per_band("return_ratio_up", self.return_ratio_up, _ratio)
        self.width_extra = measure._number("width_extra", self.width_extra)
        self.width_span = _lag("width_span", self.width_span)
        self.share_width = _positive("share_width", self.share_width)
        if self.width_extra != 0 and (self.width_span == 0 or self.width_extra <= -self.width_span):
            raise ValueError(f"width_extra {self.width_extra:g} s needs a width_span over {abs(self.width_extra):g} s "
                             f"(got {self.width_span:g} s)")
        if not 0 < self.vlo < self.vhi < self.vdd:
            raise ValueError(f"trips must satisfy 0 < vlo < vhi < vdd, got {self.vlo:g}, {self.vhi:g}, {self.vdd:g}")
        if not 0 <= self.vpre <= self.vdd:
            raise ValueError(f"vpre {self.vpre:g} V lies outside the supply")

    def lag(self, band):
        """Time constant of the line's lag behind vctrl in a band, s."""
        return self.bias_tau[band] if isinstance(self.bias_tau, dict) else self.bias_tau

    def dead_time(self, band):
        """Dead time of the line's lag behind vctrl in a band, s."""
        return self.bias_delay[band] if isinstance(self.bias_delay, dict) else self.bias_delay

    def share(self, band):
        """Pump share of a band."""
        return self.pump_share[band] if isinstance(self.pump_share, dict) else self.pump_share

    def kick_return(self, band, rising=False):
        """Returned share and per-reset ratio of a band, of a pulse that lowers vctrl or of one that raises it."""
        pick = (lambda values: values[band] if isinstance(values, dict) else values)
        if rising:
            return pick(self.return_share_up), pick(self.return_ratio_up)
        return pick(self.return_share), pick(self.return_ratio)

    def pulse_width(self, error):
        """One-sided PFD pulse of an edge error, s: the error and the width the PFD adds,
        extra (1 - exp(-error / span))."""
        if self.width_extra == 0:
            return error
        return error + self.width_extra * -math.expm1(-error / self.width_span)

    def pump(self, band):
        """Up and down currents of a band on the grid."""
        pick = (lambda curves: curves[band] if isinstance(curves, dict) else curves)
        return pick(self.up), pick(self.down)

    # JSON
    def save(self, path):
        def listed(curves):
            if isinstance(curves, dict):
                return {str(band): curves[band].tolist() for band in BANDS}
            return curves.tolist()

        def listed_times(times):
            return {str(band): times[band] for band in BANDS} if isinstance(times, dict) else times

        record = {"format": FORMAT, "version": VERSION, "corner": self.corner, "vdd": self.vdd,
                  "vctrl": self.vctrl.tolist(), "delay": listed(self.delay), "up": listed(self.up),
                  "down": listed(self.down), "c_lf": self.c_lf, "reset_delay": self.reset_delay,
                  "sampler_offset": self.sampler_offset, "vpre": self.vpre, "vlo": self.vlo, "vhi": self.vhi,
                  "preset_ohms": self.preset_ohms,
                  "bias_tau": listed_times(self.bias_tau), "bias_delay": listed_times(self.bias_delay),
                  "pump_share": listed_times(self.pump_share), "return_share": listed_times(self.return_share),
                  "return_ratio": listed_times(self.return_ratio),
                  "return_share_up": listed_times(self.return_share_up),
                  "return_ratio_up": listed_times(self.return_ratio_up), "width_extra": self.width_extra,
                  "width_span": self.width_span, "share_width": self.share_width}
        Path(path).write_text(json.dumps(record, indent=1) + "\n")

    @classmethod
    def load(cls, path):
        path = Path(path)
        try:
            record = json.loads(path.read_text())
        except FileNotFoundError:
            raise ValueError(f"{path}: no such parameter file") from None
        except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
            raise ValueError(f"{path}: not a parameter file ({error})") from None
        if not isinstance(record, dict) or record.get("format") != FORMAT:
            raise ValueError(f"{path}: not a {FORMAT} file")
        if record.get("version") != VERSION:
            raise ValueError(f"{path}: version {record.get('version')!r}, {VERSION} expected")
        names = [name for name in cls.__dataclass_fields__]
        missing = [name for name in names if name not in record and name not in OPTIONAL]
        if missing:
            raise ValueError(f"{path}: {', '.join(missing)} missing")
        try:
            return cls(**{name: record[name] for name in names if name in record})
        except (TypeError, ValueError) as error:
            raise ValueError(f"{path}: {error}") from None


# ------------------------------------------------------------------------------
# Curves against vctrl
# ------------------------------------------------------------------------------

class Curve:
    """A monotone piecewise-cubic curve through the grid, held flat outside it."""

    def __init__(self, vctrl, values):
        self.low, self.high = float(vctrl[0]), float(vctrl[-1])
        points = max(int(round((self.high - self.low) / TABLE_STEP)) + 1, 2)
        self.grid = np.linspace(self.low, self.high, points)
        self.table = PchipInterpolator(vctrl, values)(self.grid)
        self.smooth = PchipInterpolator(vctrl, values)

    def __call__(self, volts):
        return float(np.interp(volts, self.grid, self.table))


class Curves:
    def __init__(self, params):
        self.delay = {band: Curve(params.vctrl, params.delay[band]) for band in BANDS}
        self.up, self.down = {}, {}
        # The pump gives only pump_share of its DC current over a pulse (its kick run)
        for band in BANDS:
            up, down = params.pump(band)
            self.up[band] = Curve(params.vctrl, up * params.share(band))
            self.down[band] = Curve(params.vctrl, down * params.share(band))


def tap_word(delay, period, offset):
    """samp[7:0] for a line of the given delay, sampled offset after the ref edge.

    Tap k trails ref by k/8 of the line and fb by all of it, and each carries
    the reference's square wave, so a tap reads high when its last rising edge
    lies less than half a period before the sampling instant.
    """
    word = 0
    for k in range(STAGES):
        position = delay if k == 0 else k * delay / STAGES
        if (offset - position) % period < period / 2:
            word |= 1 << k
    return word


# ------------------------------------------------------------------------------
# Strobe and its zero calibration
# ------------------------------------------------------------------------------

# Strobe at code 0 after tap 0 at 3.2 GHz, bench dnl (schematic, commit 27a7e54)
INSERTION_DELAY = {"tt": 154.8e-12, "ss": 203.9e-12, "ff": 118.3e-12}
DQSARB_SKEW     = 3.0e-12     # s, dqsarb decides this long before ref (bench dnl, tt)
CODES           = 64


def strobe_delay(code, line_delay, insertion):
    """Strobe rising edge after ref, s: taps k and k + 1 mixed by the weight, plus the insertion delay.

    Tap k trails ref by k/8 of the line and tap 8 is fb, a whole line later.
    """
    if not isinstance(code, (int, np.integer)) or not 0 <= code < CODES:
        raise ValueError(f"a code is 6 bits, got {code!r}")
    line_delay = _positive("line_delay", line_delay)
    insertion = measure._number("insertion", insertion)
    tap, weight = code >> 3, code & 7
    early, late = tap * line_delay / STAGES, (tap + 1) * line_delay / STAGES
    return insertion + ((STAGES - weight) * early + weight * late) / STAGES


def strobe_read(delay, period, skew=DQSARB_SKEW):
    """dqsarb's decision: 1 when the strobe rises in the half period before the instant skew ahead of ref."""
    period = _positive("period", period)
    delay = measure._number("delay", delay)
    skew = measure._number("skew", skew)
    return int((-skew - delay) % period < period / 2)


# ------------------------------------------------------------------------------
# Bias lag
# ------------------------------------------------------------------------------

def ramp_lag(lagged, start, slope, span, tau):
    """The lagged voltage span after now, behind a vctrl of start + slope t.

    The line follows vctrl through the first-order lag dv/dt = (vctrl - v)/tau,
    whose solution behind a ramp is start + slope (t - tau) + (lagged - start +
    slope tau) exp(-t/tau). A tau of 0 gives vctrl itself.
    """
    if tau == 0:
        return start + slope * span
    return start + slope * (span - tau) + (lagged - start + slope * tau) * math.exp(-span / tau)


def preset_lag(lagged, start, settled, preset_tau, span, tau):
    """The lagged voltage span after now, behind vctrl = settled + (start - settled) exp(-t/preset_tau)."""
    pulled = (start - settled) * math.exp(-span / preset_tau)
    if tau == 0:
        return settled + pulled
    offset = lagged - settled
    if abs(preset_tau - tau) <= 1e-9 * preset_tau:
        return settled + (offset + (start - settled) * span / tau) * math.exp(-span / tau)
    share = (start - settled) * preset_tau / (preset_tau - tau)
    return settled + share * math.exp(-span / preset_tau) + (offset - share) * math.exp(-span / tau)


# ------------------------------------------------------------------------------
# Loop
# ------------------------------------------------------------------------------

class Reads(NamedTuple):
    word: int
    vlo: bool
    vhi: bool
    errors: list


class Loop:
    """The loop from event to event: reference edges, line outputs, PFD reset and arming."""

    def __init__(self, params, frequency_hz, vctrl=None, phase_s=0.0, lagged_vctrl=None):
        self.params = params
        self.curves = Curves(params)
        self.period = _positive("frequency_hz", frequency_hz) ** -1
        phase = measure._number("phase_s", phase_s)
        if abs(phase) >= self.period / 2:
            raise ValueError("phase_s must lie within half a period")
        self.vctrl = params.vpre if vctrl is None else measure._number("vctrl", vctrl)
        self.lagged_vctrl = self.vctrl if lagged_vctrl is None else measure._number("lagged_vctrl", lagged_vctrl)
        self.time = 0.0
        self.next_rise = self.period / 2 + phase
        self.rises = deque(maxlen=4)
        self.flight = deque()
        self.band = None
        self.preset = False
        self.arm = False
        self.armed = False
        self.up = self.down = False
        self.reset_end = math.inf
        self.word = 0
        self.history = deque([(self.time, self.vctrl)])
        self.one_sided = 0.0
        self.one_sided_time = 0.0
        self.pending = [0.0, 0.0]

    # --------------------------------------------------------------------------
    # Line, pump and capacitor
    # --------------------------------------------------------------------------

    @property
    def delay(self):
        """Line delay at the present band and lagged vctrl."""
        return self.curves.delay[self.band if self.band is not None else 0](self.lagged_vctrl)

    def _fill_line(self, band):
        # The clock ran before the start, so the line holds the edges of earlier references
        delay = self.curves.delay[band](self.lagged_vctrl)
        for k in range(int(delay // self.period) + 2, 0, -1):
            launched = self.next_rise - k * self.period
            self.rises.append(launched)
            if self.time - launched < delay:
                self.flight.append((self.time - launched) / delay)

    def _pump_current(self):
        """Net current into vctrl in the present PFD state, A."""
        current = 0.0
        if self.up:
            current += self.curves.up[self.band](self.vctrl)
        if self.down:
            current -= self.curves.down[self.band](self.vctrl)
        return current

    def _trajectory(self, span):
        """vctrl and the lagged vctrl span after now, in the present PFD and preset state."""
        params = self.params
        current = self._pump_current()
        tau = params.lag(self.band)

        # preset pulls vctrl towards vpre through its switch, otherwise the pump ramps it
        if self.preset:
            preset_tau = params.preset_ohms * params.c_lf
            settled = params.vpre + current * params.preset_ohms
            vctrl = settled + (self.vctrl - settled) * math.exp(-span / preset_tau)
            lagged = preset_lag(self.lagged_vctrl, self.vctrl, settled, preset_tau, span, tau)
            return min(max(vctrl, 0.0), params.vdd), min(max(lagged, 0.0), params.vdd)

        slope = current / params.c_lf
        vctrl = self.vctrl + slope * span
        if 0.0 <= vctrl <= params.vdd:
            return vctrl, ramp_lag(self.lagged_vctrl, self.vctrl, slope, span, tau)

        # vctrl reaches a rail inside the span and stays there
        rail = params.vdd if vctrl > params.vdd else 0.0
        reach = min(max((rail - self.vctrl) / slope, 0.0), span)
        lagged = ramp_lag(self.lagged_vctrl, self.vctrl, slope, reach, tau)
        return rail, ramp_lag(lagged, rail, 0.0, span - reach, tau)

    def _delayed_lag(self, span):
        """The lagged voltage span after now, behind vctrl as it was one dead time earlier.

        Spans are no longer than the dead time, so the delayed vctrl is all in
        the history, a straight line between the ends of past spans.
        """
        params = self.params
        tau, dead = params.lag(self.band), params.dead_time(self.band)
        start, stop = self.time - dead, self.time + span - dead
        points = list(self.history)
        times = [time for time, _ in points]
        lagged, now = self.lagged_vctrl, start
        while now < stop:
            k = bisect_right(times, now) - 1
            if k < 0:
                value, slope, until = points[0][1], 0.0, times[0]
            elif k == len(points) - 1:
                value, slope, until = points[k][1], 0.0, math.inf
            else:
                (t0, v0), (t1, v1) = points[k], points[k + 1]
                slope = (v1 - v0) / (t1 - t0)
                value, until = v0 + slope * (now - t0), t1
            length = min(until, stop) - now
            lagged = ramp_lag(lagged, value, slope, length, tau)
            now += length
        return lagged

    def _advance(self, time):
        span = time - self.time
        if span <= 0:
            return
        params = self.params
        dead = params.dead_time(self.band)

        # Edges in the line advance at the delay of the lagged vctrl. Without a
        # lag vctrl moves only in the pump pulses and the start value serves; with
        # one, the middle of the span does, and spans are kept under LAG_STEP.
        if dead > 0:
            middle = self._delayed_lag(span / 2)
        elif params.lag(self.band) > 0:
            middle = self._trajectory(span / 2)[1]
        else:
            middle = self.lagged_vctrl
        delay = self.curves.delay[self.band](middle)

        vctrl, lagged = self._trajectory(span)
        if dead > 0:
            lagged = self._delayed_lag(span)
        if self.up != self.down and not self.preset:
            self.one_sided += vctrl - self.vctrl
            self.one_sided_time += span
        self.vctrl, self.lagged_vctrl = vctrl, lagged
        for index in range(len(self.flight)):
            self.flight[index] += span / delay
        self.time = time

        # vctrl history for the dead time, kept from the last point before it
        self.history.append((time, vctrl))
        while len(self.history) > 2 and self.history[1][0] <= time - dead:
            self.history.popleft()

    def _tick(self, band):
        """Longest span to the next event under a bias lag, or None without one."""
        params = self.params
        dead = params.dead_time(band)
        if dead > 0:
            return min(LAG_STEP * self.period, dead)
        return LAG_STEP * self.period if params.lag(band) > 0 else None

    def _next_output(self):
        if not self.flight:
            return math.inf
        return self.time + (1.0 - self.flight[0]) * self.curves.delay[self.band](self.lagged_vctrl)

    # --------------------------------------------------------------------------
    # Events
    # --------------------------------------------------------------------------

    def _set(self, flop):
        """A PFD edge: ignored while the PFD is disarmed or in reset."""
        if not self.armed or self.reset_end < math.inf:
            return
        setattr(self, flop, True)
        if self.up and self.down:
            self.reset_end = self.time + self.params.reset_delay
            self._kick_return()

    def _kick_return(self):
        """Width the PFD adds to the one-sided pulse, and charge of earlier pulses that comes back to vctrl.

        The pump share is measured with a kick of share_width, so it already
        holds the width the PFD adds there; a pulse of another width gets the
        rest as a step at the reset. Part of what a one-sided pulse moves vctrl
        by returns over the following resets, a fixed ratio of what is still to
        come at each. Pulses that lower and raise vctrl keep their own share,
        ratio and charge still to come.
        """
        params = self.params
        moved = self.one_sided
        if params.width_extra != 0 and self.one_sided_time > 0:
            gain = params.pulse_width(self.one_sided_time) / self.one_sided_time
            moved *= gain * params.share_width / params.pulse_width(params.share_width)
        step = moved - self.one_sided
        for rising in (False, True):
            share, ratio = params.kick_return(self.band, rising)
            returned = (1 - ratio) * self.pending[rising]
            step += returned
            self.pending[rising] -= returned
            if (moved > 0) == rising and moved != 0:
                self.pending[rising] -= share * moved
        self.one_sided = self.one_sided_time = 0.0
        if step == 0:
            return
        self.vctrl = min(max(self.vctrl + step, 0.0), params.vdd)
        if params.lag(self.band) == 0 and params.dead_time(self.band) == 0:
            self.lagged_vctrl = self.vctrl
        self.history.append((self.time, self.vctrl))

    def _reference(self):
        self.rises.append(self.time)
        self.flight.append(0.0)
        self.word = tap_word(self.curves.delay[self.band](self.lagged_vctrl), self.period, self.params.sampler_offset)
        self._set("up")
        self.next_rise += self.period

    def _output(self):
        self.flight.popleft()
        self._set("down")
        before = [rise for rise in self.rises if self.time - rise >= self.period / 2]
        if not before or self.time - before[-1] >= 1.5 * self.period:
            return math.nan
        return self.time - before[-1] - self.period

    def _reset(self):
        self.up = self.down = False
        self.reset_end = math.inf

    def _falling(self):
        # arm is retimed on the falling edge of ref; disarmed, the PFD is held in reset
        self.armed = self.arm
        if not self.armed:
            self._reset()

    # --------------------------------------------------------------------------
    # Steps as the logic sees them
    # --------------------------------------------------------------------------

    def cycle(self, band, preset, arm):
        """Advance one reference period; return this cycle's phase error fb - ref - T in s (nan if no edge pair)."""
        if band not in BANDS:
            raise ValueError(f"band must be 0 to 3, got {band!r}")
        if self.band is None:
            self._fill_line(band)
        self.band, self.preset, self.arm = band, bool(preset), bool(arm)

        # the cycle closes on the falling edge of ref after its next rising edge
        end = self.next_rise + self.period / 2
        error = math.nan
        while True:
            events = [(self.reset_end, 0), (self._next_output(), 1), (self.next_rise, 2), (end, 3)]
            tick = self._tick(band)
            if tick is not None:
                events.append((self.time + tick, 4))
            time, kind = min(events)
            self._advance(time)
            if kind == 4:
                continue
            if kind == 0:
                self._reset()
            elif kind == 1:
                found = self._output()
                if not math.isnan(found):
                    error = found
            elif kind == 2:
                self._reference()
            else:
                self._falling()
                return error

    def divided(self, band, preset, arm):
        """Advance 8 reference periods (one clk_div period) and return what dll_ctrl sees at the clk_div edge."""
        errors = [self.cycle(band, preset, arm) for _ in range(DIVIDE)]
        return Reads(self.word, self.vctrl < self.params.vlo, self.vctrl > self.params.vhi, errors)

    def step_input_phase(self, seconds):
        """Shift the reference edges by this much from now on (phase step)."""
        self.next_rise += measure._number("seconds", seconds)
        while self.next_rise <= self.time:
            self.next_rise += self.period


# ------------------------------------------------------------------------------
# Figures from the model
# ------------------------------------------------------------------------------

def lock_vctrl(params, band, frequency_hz):
    """vctrl where the band's line is one period long, or None outside the grid."""
    period = 1 / _positive("frequency_hz", frequency_hz)
    curve = Curves(params).delay[band].smooth
    low, high = params.vctrl[0], params.vctrl[-1]
    if (curve(low) - period) * (curve(high) - period) > 0:
        return None
    return float(brentq(lambda v: curve(v) - period, low, high, xtol=1e-7))


def search_band(params, frequency_hz):
    """The band the search keeps with vctrl at vpre, or None for an input out of the line's reach.

    From band 3 towards band 0, the first band whose tap word at vpre, taken at
    the sampler's decision instant, reads a line between T/2 and 8T/7. A line long
    by under T/7 is kept in every band, because the PFD still pairs its fb edge
    with the right ref edge after arming, and its lock point lies above the preset.
    """
    curves = Curves(params)
    return kept_band({band: curves.delay[band](params.vpre) for band in BANDS},
                     1 / _positive("frequency_hz", frequency_hz), params.sampler_offset)


def kept_word(word):
    """True where dll_ctrl's decoder reads the word as a short line or a line long by under T/7."""
    if not isinstance(word, (int, np.integer)) or not 0 <= word < 256:
        raise ValueError(f"a tap word is 8 bits, got {word!r}")
    fb, lower, upper = word & 1, (word >> 1) & 7, (word >> 5) & 7
    upper_rising = not upper & 1 and bool(upper & 4 or not upper & 2)
    short = fb and lower == 0 and (upper_rising or upper == 7)
    near_long = not fb and lower == 0 and upper == 7
    return bool(short or near_long)


def kept_band(delays, period, offset=0.0):
    """The search's band from the line delay of each band at the preset, s, or None.

    From band 3 towards band 0, the first band whose tap word, sampled offset
    after the ref edge, dll_ctrl keeps. With no offset that is a delay between
    T/2 and 8T/7.
    """
    if set(delays) != set(BANDS):
        raise ValueError(f"delays must give bands 0 to 3, got {sorted(delays)}")
    period = _positive("period", period)
    offset = measure._number("offset", offset)
    for band in reversed(BANDS):
        if kept_word(tap_word(_positive(f"delay of band {band}", delays[band]), period, offset)):
            return band
    return None


def step_response(params, frequency_hz, band, step_s=STEP_S, settle=SETTLE_CYCLES, cycles=RESPONSE_CYCLES,
                  lock=False):
    """Phase errors after a reference phase step, from a loop started in lock and armed.

    With lock set, the errors of the settle cycles before the step come first,
    as a pair (before, after).
    """
    vctrl = lock_vctrl(params, band, frequency_hz)
    if vctrl is None:
        raise ValueError(f"band {band} does not reach one period at {frequency_hz / 1e9:.4g} GHz on the grid")
    loop = Loop(params, frequency_hz, vctrl=vctrl)
    before = np.array([loop.cycle(band, False, True) for _ in range(settle)])
    loop.step_input_phase(step_s)
    after = np.array([loop.cycle(band, False, True) for _ in range(cycles)])
    return (before, after) if lock else after


LOCK_MEAN_CYCLES = 16      # cycles before the step that give the lock


def bandwidth_hz(params, frequency_hz, band=None, step_s=STEP_S):
    """-3 dB bandwidth of the closed loop from the transfer of its step response, as bench loop takes it."""
    band = search_band(params, frequency_hz) if band is None else band
    if band is None:
        raise ValueError(f"no band is kept at {frequency_hz / 1e9:.4g} GHz")
    before, after = step_response(params, frequency_hz, band, step_s, lock=True)
    lock = measure._vector("errors before the step", before[-LOCK_MEAN_CYCLES:] * measure.PS, LOCK_MEAN_CYCLES)
    return measure.step_bandwidth_hz(after * measure.PS, float(np.mean(lock)), step_s * measure.PS, frequency_hz)
