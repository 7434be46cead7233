# ------------------------------------------------------------------------------
# measure.py  edge, delay, jitter, duty, power and bandwidth measurements
# ------------------------------------------------------------------------------

from typing import NamedTuple

import numpy as np

PS = 1e12
MW = 1e3


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------

def _vector(name, values, minimum=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a numeric array") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be a one-dimensional array")
    if array.size < minimum:
        raise ValueError(f"{name} has {array.size} values, at least {minimum} needed")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} contains NaN or infinite values")
    return array


def _increasing(name, values, minimum=1):
    array = _vector(name, values, minimum)
    step = np.diff(array)
    if np.any(step <= 0):
        index = int(np.argmax(step <= 0)) + 1
        raise ValueError(f"{name} does not increase at index {index}")
    return array


def _number(name, value, positive=False):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if not np.isfinite(number):
        raise ValueError(f"{name} is NaN or infinite")
    if positive and number <= 0:
        raise ValueError(f"{name} must be positive, got {number:g}")
    return number


def _count(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < 1:
        raise ValueError(f"{name} must be a positive integer, got {value!r}")
    return int(value)


def _waveform(time, values, name):
    time = _increasing("time", time, 2)
    values = _vector(name, values, 2)
    if values.size != time.size:
        raise ValueError(f"time has {time.size} points but {name} has {values.size}")
    return time, values


def _word(name, word):
    if not isinstance(word, str) or not word or set(word) - {"0", "1"}:
        raise ValueError(f"{name} must be a string of 0 and 1, got {word!r}")
    return word


# ------------------------------------------------------------------------------
# Edges and delays
# ------------------------------------------------------------------------------

def crossings(time, volts, level, edge):
    """Times where volts crosses level on the given edge ('rise' or 'fall')."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', got {edge!r}")
    time, volts = _waveform(time, volts, "volts")
    level = _number("level", level)

    # A sample exactly at the level counts as above, so rising and falling
    # crossings always alternate.
    above = volts >= level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    if index.size == 0:
        raise ValueError(f"no {edge} crossing of {level:g} V")

    t0, t1 = time[index], time[index + 1]
    v0, v1 = volts[index], volts[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def paired_edges(ref_edges, fb_edges, period):
    """Ref and fb edge times of every fb edge with a ref edge T/2 to 3T/2 before it.

    The ref edge taken is the latest one at least half a period before the fb
    edge, kept only when it is less than one and a half periods before.
    """
    ref = _increasing("ref_edges", ref_edges)
    fb = _increasing("fb_edges", fb_edges)
    period = _number("period", period, positive=True)

    index = np.searchsorted(ref, fb - 0.5 * period, side="right") - 1
    keep = index >= 0
    keep[keep] = fb[keep] - ref[index[keep]] < 1.5 * period
    if not np.any(keep):
        raise ValueError("no fb edge has a ref edge between T/2 and 3T/2 before it")
    return ref[index[keep]], fb[keep]


def delays(ref_edges, fb_edges, period):
    """Delay of each fb edge from its ref edge, in seconds, in fb edge order."""
    ref, fb = paired_edges(ref_edges, fb_edges, period)
    return fb - ref


def static_error_ps(ref_edges, fb_edges, period, last_cycles):
    """Signed mean of delay minus period over the last cycles, in ps."""
    count = _count("last_cycles", last_cycles)
    delay = delays(ref_edges, fb_edges, period)
    if delay.size < count:
        raise ValueError(f"only {delay.size} delays measured, {count} cycles requested")
    return float(np.mean(delay[-count:] - float(period)) * PS)


# ------------------------------------------------------------------------------
# Tap spacing
# ------------------------------------------------------------------------------

class TapSpacings(NamedTuple):
    spacings_ps: np.ndarray
    spacing_error_ps: float


def tap_spacings_ps(tap_edges, period, last_cycles, stages=8):
    """Mean delay from tap k to tap k+1 over the last cycles, and the worst error.

    tap_edges holds the edge trains of taps 0 to stages-1 followed by fb. Each
    edge of tap k+1 pairs with the latest tap k edge before it, and the error
    is the largest magnitude of spacing minus period/stages.
    """
    stages = _count("stages", stages)
    period = _number("period", period, positive=True)
    count = _count("last_cycles", last_cycles)
    trains = [_increasing(f"tap_edges[{k}]", edges) for k, edges in enumerate(tap_edges)]
    if len(trains) != stages + 1:
        raise ValueError(
            f"tap_edges holds {len(trains)} edge trains, {stages + 1} expected "
            f"(taps 0 to {stages - 1} and fb)"
        )

    spacings = np.empty(stages)
    for k in range(stages):
        early, late = trains[k], trains[k + 1]
        index = np.searchsorted(early, late, side="left") - 1
        keep = index >= 0
        if np.count_nonzero(keep) < count:
            raise ValueError(
                f"tap {k} to tap {k + 1} has {np.count_nonzero(keep)} edge pairs, "
                f"{count} cycles requested"
            )
        delay = (late[keep] - early[index[keep]])[-count:]
        if np.any(delay >= period):
            raise ValueError(
                f"tap {k} to tap {k + 1} delay exceeds one period, an edge is missing"
            )
        spacings[k] = np.mean(delay) * PS

    error = float(np.max(np.abs(spacings - period / stages * PS)))
    return TapSpacings(spacings, error)


# ------------------------------------------------------------------------------
# Jitter
# ------------------------------------------------------------------------------

def _edge_train(edges, period, minimum):
    train = _increasing("edges", edges, minimum)
    period = _number("period", period, positive=True)
    interval = np.diff(train)
    bad = (interval < 0.5 * period) | (interval > 1.5 * period)
    if np.any(bad):
        index = int(np.argmax(bad))
        raise ValueError(
            f"edge interval {interval[index] * PS:.2f} ps at index {index} is more than "
            f"half a period from {period * PS:.2f} ps, an edge is missing or extra"
        )
    return train, period


def jitter_pp_ps(edges, period):
    """Peak-to-peak time interval error against an ideal clock of the period, in ps."""
    train, period = _edge_train(edges, period, 2)
    error = train - np.arange(train.size) * period
    error -= np.mean(error)
    return float(np.ptp(error) * PS)


def period_jitter_pp_ps(edges, period):
    """Peak-to-peak spread of the periods between consecutive edges, in ps."""
    train, _ = _edge_train(edges, period, 3)
    return float(np.ptp(np.diff(train)) * PS)


# ------------------------------------------------------------------------------
# Duty cycle and power
# ------------------------------------------------------------------------------

def duty_pct(time, volts, level):
    """Mean high time over mean period, in percent, over whole rise-to-rise cycles."""
    rises = crossings(time, volts, level, "rise")
    falls = crossings(time, volts, level, "fall")
    if rises.size < 2:
        raise ValueError("fewer than two rising crossings, no whole cycle")

    inside = falls[(falls > rises[0]) & (falls < rises[-1])]
    if inside.size != rises.size - 1:
        raise ValueError("rising and falling crossings do not alternate")
    high = inside - rises[:-1]
    return float(np.mean(high) / np.mean(np.diff(rises)) * 100.0)


def average_power_mw(time, branch_current, volts, start=None, stop=None):
    """Mean power delivered by a supply source over a time span, in mW.

    branch_current is the source's ngspice branch current, i(vdd), unchanged.
    It is negative while the source delivers power, so the delivered power is
    -volts * branch_current. volts is the source voltage, a number or a
    waveform. The span runs from start to stop, by default the whole record.
    """
    time, current = _waveform(time, branch_current, "branch_current")
    if np.ndim(volts) == 0:
        voltage = np.full(time.size, _number("volts", volts))
    else:
        voltage = _vector("volts", volts, 2)
        if voltage.size != time.size:
            raise ValueError(f"time has {time.size} points but volts has {voltage.size}")
    power = -voltage * current

    # Span with interpolated end points
    begin = time[0] if start is None else _number("start", start)
    end = time[-1] if stop is None else _number("stop", stop)
    if not time[0] <= begin < end <= time[-1]:
        raise ValueError(
            f"span {begin:g} s to {end:g} s is empty or outside the record "
            f"({time[0]:g} s to {time[-1]:g} s)"
        )
    inside = (time > begin) & (time < end)
    span_time = np.concatenate(([begin], time[inside], [end]))
    span_power = np.concatenate(
        ([np.interp(begin, time, power)], power[inside], [np.interp(end, time, power)])
    )

    energy = np.sum(np.diff(span_time) * (span_power[1:] + span_power[:-1]) / 2.0)
    mean = energy / (end - begin)
    if mean < 0:
        raise ValueError(
            "mean delivered power is negative, pass the source's ngspice branch current unchanged"
        )
    return float(mean * MW)


# ------------------------------------------------------------------------------
# Settling and lock
# ------------------------------------------------------------------------------

FINAL_COUNT = 8


def settling_cycle(errors_ps, tolerance_ps):
    """First index from which every error stays within tolerance of the final value.

    The final value is the mean of the last eight errors, and all eight must
    lie within tolerance for the sequence to count as settled.
    """
    errors = _vector("errors_ps", errors_ps, FINAL_COUNT)
    tolerance = _number("tolerance_ps", tolerance_ps, positive=True)

    final = np.mean(errors[-FINAL_COUNT:])
    outside = np.flatnonzero(np.abs(errors - final) > tolerance)
    index = 0 if outside.size == 0 else int(outside[-1]) + 1
    if index > errors.size - FINAL_COUNT:
        raise ValueError(
            f"errors do not settle within {tolerance:g} ps of their final value {final:.3f} ps"
        )
    return index


def locked(errors_ps, word, expected_word, cycles=32, window_ps=1.0, drift_limit=0.005):
    """1 when the last cycles' errors span less than window_ps, drift by less than
    drift_limit ps a cycle, and the word matches, else 0."""
    count = _count("cycles", cycles)
    errors = _vector("errors_ps", errors_ps)
    if errors.size < count:
        raise ValueError(f"only {errors.size} errors, {count} cycles needed")
    window = _number("window_ps", window_ps, positive=True)
    limit = _number("drift_limit", drift_limit, positive=True)
    word = _word("word", word)
    expected_word = _word("expected_word", expected_word)
    if len(word) != len(expected_word):
        raise ValueError(f"word {word!r} and expected word {expected_word!r} differ in length")

    settled = np.ptp(errors[-count:]) < window and abs(drift_ps_per_cycle(errors, count)) < limit
    return int(settled and word == expected_word)


def drift_ps_per_cycle(errors_ps, cycles=32):
    """Slope of a straight line fitted to the last cycles' errors, in ps a cycle."""
    count = _count("cycles", cycles)
    if count < 3:
        raise ValueError(f"a drift needs at least 3 cycles, got {count}")
    errors = _vector("errors_ps", errors_ps)
    if errors.size < count:
        raise ValueError(f"only {errors.size} errors, {count} cycles needed")
    return float(np.polyfit(np.arange(count, dtype=float), errors[-count:], 1)[0])


# ------------------------------------------------------------------------------
# Loop dynamics
# ------------------------------------------------------------------------------

TRANSFER_POINTS = 8          # shortest record for a bandwidth
TAIL_CYCLES     = 4          # last cycles that must lie near the lock
TAIL_SHARE      = 0.03       # of the peak distance from the lock
DC_SHARE        = 0.05       # smallest |H(0)| against the sum of |h|
GRID_POINTS     = 4096       # frequency points from DC to the Nyquist frequency
HALF_POWER      = 1 / np.sqrt(2)


def transfer(impulse, frequency_hz, reference_hz):
    """H(f) = sum_n h[n] exp(-j 2 pi f n / fref) of a sampled impulse response."""
    impulse = _vector("impulse response", impulse)
    reference = _number("reference_hz", reference_hz, positive=True)
    phase = -2j * np.pi * np.outer(np.atleast_1d(frequency_hz) / reference, np.arange(impulse.size))
    return np.exp(phase) @ impulse


def transfer_bandwidth_hz(impulse, reference_hz):
    """Lowest frequency at which |H(f)| / |H(0)| falls to 1/sqrt(2).

    A response that rings may rise above its DC value first and still gives
    a figure. One that stays above 1/sqrt(2) up to the Nyquist frequency, or
    whose DC value nearly cancels, raises.
    """
    impulse = _vector("impulse response", impulse, TRANSFER_POINTS)
    reference = _number("reference_hz", reference_hz, positive=True)
    dc = float(np.sum(impulse))
    if abs(dc) <= DC_SHARE * float(np.sum(np.abs(impulse))):
        raise ValueError(f"the response has no DC value to refer to (H(0) = {dc:.3g})")

    def ratio(frequency):
        return np.abs(transfer(impulse, frequency, reference)) / abs(dc)

    grid = np.linspace(0.0, reference / 2, GRID_POINTS + 1)
    below = np.flatnonzero(ratio(grid) < HALF_POWER)
    if below.size == 0:
        raise ValueError("the response does not fall 3 dB below the Nyquist frequency")

    # Bisection inside the grid interval
    low, high = grid[below[0] - 1], grid[below[0]]
    for _ in range(60):
        middle = (low + high) / 2
        if ratio(middle)[0] < HALF_POWER:
            high = middle
        else:
            low = middle
    return float((low + high) / 2)


def _decayed(name, offsets):
    peak = float(np.max(np.abs(offsets)))
    if peak == 0:
        raise ValueError(f"the {name} never leaves its lock")
    tail = float(np.max(np.abs(offsets[-TAIL_CYCLES:])))
    if tail > TAIL_SHARE * peak:
        raise ValueError(f"the {name} has not decayed by its end: {tail:.3g} ps from the lock "
                         f"in its last {TAIL_CYCLES} cycles against a peak of {peak:.3g} ps")
    return peak


def step_bandwidth_hz(errors_ps, lock_ps, step_ps, reference_hz):
    """Bandwidth of the closed loop from its phase errors after a reference step.

    h[n] = (e[n] - lock) / step, with e[0] the step cycle and lock the mean
    error over the locked cycles before the step.
    """
    errors = _vector("step response", errors_ps, TRANSFER_POINTS)
    lock = _number("lock_ps", lock_ps)
    step = _number("step_ps", step_ps)
    if step == 0:
        raise ValueError("step_ps must not be zero")
    offsets = errors - lock
    _decayed("step response", offsets)
    return transfer_bandwidth_hz(offsets / step, reference_hz)


def start_bandwidth_hz(errors_ps, lock_ps, reference_hz):
    """Bandwidth of the closed loop from its phase errors as it settles from the preset.

    h[n] = (e[n-1] - e[n]) / (e[0] - lock) for n from 1, the fall of the error
    each cycle over the starting error, with lock the mean of its locked cycles.
    """
    errors = _vector("start record", errors_ps, TRANSFER_POINTS + 1)
    lock = _number("lock_ps", lock_ps)
    offsets = errors - lock
    peak = _decayed("start record", offsets)
    if abs(offsets[0]) < TAIL_SHARE * peak:
        raise ValueError(f"the start record begins {offsets[0]:.3g} ps from its lock, "
                         f"against a peak of {peak:.3g} ps")
    return transfer_bandwidth_hz(-np.diff(offsets) / offsets[0], reference_hz)


class Decay(NamedTuple):
    amplitude_ps: float
    ratio: float
    residual_ps: float


DECAY_POINTS = 8
DECAY_RATIOS = np.linspace(0.002, 0.998, 499)


def _decay_residual(offsets, ratio):
    basis = ratio ** np.arange(offsets.size)
    amplitude = float(basis @ offsets / (basis @ basis))
    residual = offsets - amplitude * basis
    return float(residual @ residual), amplitude


def decay_fit(errors_ps, lock_ps):
    """Least-squares fit of e(n) = lock + amplitude * ratio**n with the lock given.

    This is a cross-check beside the transfer bandwidth only. The final value
    is never fitted, because a record that still settles pulls a free final
    value off the lock and the ratio with it. For a trial ratio the amplitude
    is linear, so the ratio is searched on a grid and refined by golden
    section. A record that does not decay inside it, or that one decay does
    not describe (residual over 5% of its largest offset), raises.
    """
    errors = _vector("errors_ps", errors_ps, DECAY_POINTS)
    offsets = errors - _number("lock_ps", lock_ps)
    largest = float(np.max(np.abs(offsets)))
    if largest == 0:
        raise ValueError("errors stay at the lock, nothing decays")

    costs = [_decay_residual(offsets, ratio)[0] for ratio in DECAY_RATIOS]
    best = int(np.argmin(costs))
    if best == DECAY_RATIOS.size - 1:
        raise ValueError("errors do not decay within the record (ratio at its upper bound)")

    # Golden section between the grid neighbours
    low = DECAY_RATIOS[max(best - 1, 0)]
    high = DECAY_RATIOS[min(best + 1, DECAY_RATIOS.size - 1)]
    golden = (np.sqrt(5.0) - 1.0) / 2.0
    for _ in range(60):
        left, right = high - golden * (high - low), low + golden * (high - low)
        if _decay_residual(offsets, left)[0] < _decay_residual(offsets, right)[0]:
            high = right
        else:
            low = left
    ratio = (low + high) / 2.0
    cost, amplitude = _decay_residual(offsets, ratio)
    residual = float(np.sqrt(cost / offsets.size))

    if residual > 0.05 * largest:
        raise ValueError(f"errors are not a single decay to the lock (rms residual {residual:.3g} ps "
                         f"against {largest:.3g} ps)")
    return Decay(amplitude, float(ratio), residual)


def bandwidth_hz(ratio, reference_hz):
    """-3 dB frequency of the closed-loop phase transfer of the sampled first-order loop.

    cos(2 pi f / fref) = (4r - 1 - r^2) / (2r). Below r = 3 - 2 sqrt(2) the
    response never falls 3 dB below the Nyquist frequency, which raises.
    """
    ratio = _number("ratio", ratio)
    reference = _number("reference_hz", reference_hz, positive=True)
    if not 0 < ratio < 1:
        raise ValueError(f"ratio must lie between 0 and 1, got {ratio:g}")
    cosine = (4 * ratio - 1 - ratio ** 2) / (2 * ratio)
    if cosine < -1:
        raise ValueError(f"ratio {ratio:g} puts the -3 dB point beyond the Nyquist frequency")
    return float(np.arccos(cosine) * reference / (2 * np.pi))


# ------------------------------------------------------------------------------
# Sampled words
# ------------------------------------------------------------------------------

def sample_word(time, samples, at_times, level):
    """Logic levels of samples[0..n-1] at each instant, as strings with samples[n-1] first.

    level is the decision threshold, normally vdd/2. A value from 0.6 to 1.4
    times level (0.3 vdd to 0.7 vdd) is undecided and raises. A single instant
    gives one string, a sequence of instants a list of strings.
    """
    time = _increasing("time", time, 2)
    signals = [_vector(f"samples[{k}]", signal, 2) for k, signal in enumerate(samples)]
    if not signals:
        raise ValueError("no sample signals given")
    for k, signal in enumerate(signals):
        if signal.size != time.size:
            raise ValueError(f"time has {time.size} points but samples[{k}] has {signal.size}")
    level = _number("level", level, positive=True)

    single = np.ndim(at_times) == 0
    instants = _vector("at_times", np.atleast_1d(at_times))
    if np.any((instants < time[0]) | (instants > time[-1])):
        raise ValueError("a sampling instant lies outside the record")

    low, high = 0.6 * level, 1.4 * level
    words = []
    for instant in instants:
        bits = []
        for k in reversed(range(len(signals))):
            value = np.interp(instant, time, signals[k])
            if low <= value <= high:
                raise ValueError(
                    f"samples[{k}] reads {value:.3f} V at {instant * PS:.2f} ps, "
                    f"undecided between {low:.3f} V and {high:.3f} V"
                )
            bits.append("1" if value > level else "0")
        words.append("".join(bits))
    return words[0] if single else words
