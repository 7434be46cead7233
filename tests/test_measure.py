# ------------------------------------------------------------------------------
# test_measure.py  known-answer tests of the measurement library
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from retime_tap import measure

PS = 1e-12
PERIOD = 312.5 * PS
VDD = 0.7
EXACT = 1e-4 * PS


# ------------------------------------------------------------------------------
# Synthetic waveforms
# ------------------------------------------------------------------------------

def ramp_wave(rises, falls, rise_time, fall_time, stop, start_high=False, seed=1):
    """Ramp-edged clock sampled on an uneven grid, ramps starting at the given times."""
    points = [(0.0, VDD if start_high else 0.0)]
    for begin in rises:
        points += [(begin, 0.0), (begin + rise_time, VDD)]
    for begin in falls:
        points += [(begin, VDD), (begin + fall_time, 0.0)]
    points.sort()
    corner_time, corner_volts = np.array(points).T

    step = np.random.default_rng(seed).uniform(0.3, 1.0, int(stop / (0.3 * PS)) + 2) * PS
    time = np.concatenate(([0.0], np.cumsum(step)))
    time = time[time <= stop]
    return time, np.interp(time, corner_time, corner_volts)


def edge_trains(spacings_ps, cycles, first=50 * PS):
    """Tap 0 to 7 and fb edges for a line with the given stage delays."""
    offsets = np.concatenate(([0.0], np.cumsum(spacings_ps))) * PS
    starts = first + np.arange(cycles) * PERIOD
    return [starts + offset for offset in offsets]


# ------------------------------------------------------------------------------
# crossings
# ------------------------------------------------------------------------------

def test_crossings_mid_level():
    rises = 10 * PS + np.arange(4) * PERIOD
    falls = rises + 150 * PS
    time, volts = ramp_wave(rises, falls, 20 * PS, 30 * PS, 4 * PERIOD)
    assert measure.crossings(time, volts, VDD / 2, "rise") == pytest.approx(rises + 10 * PS, abs=EXACT)
    assert measure.crossings(time, volts, VDD / 2, "fall") == pytest.approx(falls + 15 * PS, abs=EXACT)


def test_crossings_quarter_level():
    rises = 10 * PS + np.arange(3) * PERIOD
    falls = rises + 150 * PS
    time, volts = ramp_wave(rises, falls, 20 * PS, 40 * PS, 3 * PERIOD)
    assert measure.crossings(time, volts, VDD / 4, "rise") == pytest.approx(rises + 5 * PS, abs=EXACT)
    assert measure.crossings(time, volts, VDD / 4, "fall") == pytest.approx(falls + 30 * PS, abs=EXACT)


@pytest.mark.parametrize("edge", ["rising", "up", "", None])
def test_crossings_bad_edge(edge):
    time, volts = ramp_wave([10 * PS], [], 20 * PS, 20 * PS, 100 * PS)
    with pytest.raises(ValueError):
        measure.crossings(time, volts, VDD / 2, edge)


def test_crossings_bad_input():
    time, volts = ramp_wave([10 * PS], [], 20 * PS, 20 * PS, 100 * PS)
    bad = volts.copy()
    bad[5] = np.nan
    with pytest.raises(ValueError):
        measure.crossings(time, bad, VDD / 2, "rise")
    with pytest.raises(ValueError):
        measure.crossings(time, volts[:-1], VDD / 2, "rise")
    with pytest.raises(ValueError):
        measure.crossings(time[::-1], volts, VDD / 2, "rise")
    with pytest.raises(ValueError):
        measure.crossings([], [], VDD / 2, "rise")
    with pytest.raises(ValueError, match="no fall"):
        measure.crossings(time, volts, VDD / 2, "fall")


# ------------------------------------------------------------------------------
# delays and static error
# ------------------------------------------------------------------------------

def test_delays_aligned_with_fb_edges():
    ref = np.arange(20) * PERIOD
    error = np.linspace(30, -2, 19) * PS
    fb = np.concatenate(([0.3 * PERIOD], ref[:-1] + PERIOD + error))
    delay = measure.delays(ref, fb, PERIOD)
    assert delay.size == 19
    assert delay - PERIOD == pytest.approx(error, abs=EXACT)


@pytest.mark.parametrize("fraction", [0.6, 1.0, 1.4])
def test_delays_pick_the_locking_edge(fraction):
    ref = np.arange(12) * PERIOD
    fb = ref[2:] + fraction * PERIOD
    assert measure.delays(ref, fb, PERIOD) == pytest.approx(fraction * PERIOD, abs=EXACT)


def test_delays_drop_edges_beyond_one_and_a_half_periods():
    ref = np.array([0.0, 1.0]) * PERIOD
    fb = np.array([1.2, 2.7]) * PERIOD
    assert measure.delays(ref, fb, PERIOD) == pytest.approx([1.2 * PERIOD], abs=EXACT)
    with pytest.raises(ValueError, match="no fb edge"):
        measure.delays([0.0], [1.6 * PERIOD], PERIOD)


def test_delays_raise():
    ref = np.arange(5) * PERIOD
    with pytest.raises(ValueError, match="no fb edge"):
        measure.delays(ref, [0.2 * PERIOD], PERIOD)
    with pytest.raises(ValueError):
        measure.delays(ref, [], PERIOD)
    with pytest.raises(ValueError):
        measure.delays(ref, ref + PERIOD, 0.0)
    with pytest.raises(ValueError):
        measure.delays(ref, [np.nan], PERIOD)


@pytest.mark.parametrize("settled, cycles, expected", [
    (-2.5, 16, -2.5),
    (-2.5, 20, 4.0),
    (1.25, 16, 1.25),
])
def test_static_error_sign_and_window(settled, cycles, expected):
    ref = np.arange(41) * PERIOD
    error = np.concatenate((np.full(24, 30.0), np.full(16, settled))) * PS
    fb = ref[:-1] + PERIOD + error
    assert measure.static_error_ps(ref, fb, PERIOD, cycles) == pytest.approx(expected, abs=1e-4)


def test_static_error_too_few_cycles():
    ref = np.arange(10) * PERIOD
    with pytest.raises(ValueError):
        measure.static_error_ps(ref, ref[:-1] + PERIOD, PERIOD, 32)
    with pytest.raises(ValueError):
        measure.static_error_ps(ref, ref[:-1] + PERIOD, PERIOD, 0)


# ------------------------------------------------------------------------------
# tap spacings
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("first, second, expected", [
    (3.0, -1.0, 3.0),
    (-1.0, 3.0, 3.0),
    (1.0, -3.0, 3.0),
    (-3.0, 1.0, 3.0),
])
def test_tap_spacings_worst(first, second, expected):
    nominal = PERIOD / PS / 8
    spacings = np.full(8, nominal)
    spacings[3] += first
    spacings[6] += second
    early = edge_trains(spacings + 4.0, 12)
    late = edge_trains(spacings, 8, first=50 * PS + 12 * PERIOD)
    trains = [np.concatenate((a, b)) for a, b in zip(early, late)]

    # Run stops mid-line, so taps 0 to 4 carry one edge more than the rest
    extra = edge_trains(spacings, 1, first=50 * PS + 20 * PERIOD)
    trains = [np.append(train, extra[k]) if k <= 4 else train for k, train in enumerate(trains)]

    result = measure.tap_spacings_ps(trains, PERIOD, 8)
    assert result.spacings_ps == pytest.approx(spacings, abs=1e-6)
    assert result.spacing_error_ps == pytest.approx(expected, abs=1e-6)


def test_tap_spacings_raise():
    spacings = np.full(8, PERIOD / PS / 8)
    trains = edge_trains(spacings, 10)
    with pytest.raises(ValueError, match="9 expected"):
        measure.tap_spacings_ps(trains[:-1], PERIOD, 8)
    with pytest.raises(ValueError):
        measure.tap_spacings_ps(trains, PERIOD, 11)
    missing = list(trains)
    missing[4] = np.delete(missing[4], 7)
    with pytest.raises(ValueError, match="missing"):
        measure.tap_spacings_ps(missing, PERIOD, 8)
    empty = list(trains)
    empty[2] = []
    with pytest.raises(ValueError):
        measure.tap_spacings_ps(empty, PERIOD, 8)


# ------------------------------------------------------------------------------
# jitter
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("offsets, tie_pp, period_pp", [
    ([0.0, 0.9, -0.3, 0.2], 1.2, 2.1),
    ([0.2, -0.3, 0.9, 0.0], 1.2, 2.1),
    ([0.0, 0.0, 0.5, 0.5, 0.0], 0.5, 1.0),
])
def test_jitter(offsets, tie_pp, period_pp):
    edges = 7 * PS + np.arange(len(offsets)) * PERIOD + np.array(offsets) * PS
    assert measure.jitter_pp_ps(edges, PERIOD) == pytest.approx(tie_pp, abs=1e-6)
    assert measure.period_jitter_pp_ps(edges, PERIOD) == pytest.approx(period_pp, abs=1e-6)


def test_jitter_raise():
    edges = np.arange(10) * PERIOD
    with pytest.raises(ValueError, match="missing"):
        measure.jitter_pp_ps(np.delete(edges, 4), PERIOD)
    with pytest.raises(ValueError, match="missing"):
        measure.period_jitter_pp_ps(np.delete(edges, 4), PERIOD)
    with pytest.raises(ValueError):
        measure.jitter_pp_ps(edges[:1], PERIOD)
    with pytest.raises(ValueError):
        measure.period_jitter_pp_ps(edges[:2], PERIOD)
    with pytest.raises(ValueError):
        measure.jitter_pp_ps(edges, -PERIOD)


# ------------------------------------------------------------------------------
# duty cycle
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("duty", [47.5, 52.5])
@pytest.mark.parametrize("ends_low", [False, True])
def test_duty_whole_cycles_only(duty, ends_low):
    rise_time, fall_time = 20 * PS, 30 * PS
    rises = 40 * PS + np.arange(6) * PERIOD
    high = duty / 100 * PERIOD
    ends = rises if ends_low else rises[:-1]
    falls = np.concatenate(([5 * PS], ends + rise_time / 2 + high - fall_time / 2))
    stop = rises[-1] + (250 if ends_low else 100) * PS
    time, volts = ramp_wave(rises, falls, rise_time, fall_time, stop, start_high=True)
    assert measure.duty_pct(time, volts, VDD / 2) == pytest.approx(duty, abs=1e-4)


def test_duty_uneven_cycles():
    rises = np.array([10.0, 310.0, 710.0]) * PS
    falls = rises[:2] + np.array([150.0, 100.0]) * PS
    time, volts = ramp_wave(rises, falls, 20 * PS, 20 * PS, 800 * PS)
    assert measure.duty_pct(time, volts, VDD / 2) == pytest.approx(125 / 350 * 100, abs=1e-4)


def test_duty_raise():
    time, volts = ramp_wave([10 * PS], [150 * PS], 20 * PS, 20 * PS, 300 * PS)
    with pytest.raises(ValueError, match="whole cycle"):
        measure.duty_pct(time, volts, VDD / 2)
    with pytest.raises(ValueError):
        measure.duty_pct(time, np.zeros(time.size), VDD / 2)


# ------------------------------------------------------------------------------
# power
# ------------------------------------------------------------------------------

NS = 1e-9
POWER_TIME = np.array([0.0, 1.0, 3.0, 4.0]) * NS
POWER_CURRENT = np.array([-1.0, -3.0, -3.0, -1.0]) * 1e-3


def test_power_trapezoid_on_uneven_grid():
    assert measure.average_power_mw(POWER_TIME, POWER_CURRENT, VDD) == pytest.approx(1.75, abs=1e-9)
    volts = np.full(4, VDD)
    assert measure.average_power_mw(POWER_TIME, POWER_CURRENT, volts) == pytest.approx(1.75, abs=1e-9)


def test_power_span():
    power = measure.average_power_mw(POWER_TIME, POWER_CURRENT, VDD, start=0.5 * NS, stop=3.5 * NS)
    assert power == pytest.approx(8.5 / 3 * VDD, abs=1e-9)


def test_power_raise():
    with pytest.raises(ValueError, match="negative"):
        measure.average_power_mw(POWER_TIME, -POWER_CURRENT, VDD)
    with pytest.raises(ValueError):
        measure.average_power_mw(POWER_TIME, POWER_CURRENT[:-1], VDD)
    with pytest.raises(ValueError):
        measure.average_power_mw(POWER_TIME, POWER_CURRENT, np.nan)
    with pytest.raises(ValueError):
        measure.average_power_mw(POWER_TIME, POWER_CURRENT, VDD, start=2 * NS, stop=5 * NS)


# ------------------------------------------------------------------------------
# settling and lock
# ------------------------------------------------------------------------------

def test_settling_decay():
    errors = -2.0 + 30.0 * 0.7 ** np.arange(70)
    assert measure.settling_cycle(errors, 0.5) == 12


def test_settling_late_excursion():
    errors = np.zeros(30)
    errors[:3] = [20.0, 8.0, 2.0]
    errors[7] = -0.6
    assert measure.settling_cycle(errors, 0.5) == 8
    assert measure.settling_cycle(errors, 1.0) == 3


def test_settling_raise():
    with pytest.raises(ValueError, match="settle"):
        measure.settling_cycle(np.arange(40.0), 0.5)
    with pytest.raises(ValueError):
        measure.settling_cycle(np.zeros(7), 0.5)
    with pytest.raises(ValueError):
        measure.settling_cycle(np.zeros(20), 0.0)


def lock_errors(spread, slope=0.0):
    """Seven start cycles, then 32 cycles alternating over the spread on a slope."""
    swing = spread / 2 * np.resize([1.0, -1.0], 32)
    return np.concatenate((np.full(7, 25.0), -1.0 + swing + slope * np.arange(32)))


def test_locked():
    assert measure.locked(lock_errors(0.9), "11100000", "11100000") == 1
    assert measure.locked(lock_errors(0.9), "11100001", "11100000") == 0
    assert measure.locked(lock_errors(1.2), "11100000", "11100000") == 0
    early = lock_errors(0.9)
    early[-32] += 2.0
    assert measure.locked(early, "11100000", "11100000") == 0


@pytest.mark.parametrize("slope, expected", [(0.004, 1), (-0.004, 1), (0.006, 0), (-0.006, 0)])
def test_locked_needs_small_drift(slope, expected):
    # a ramp of 0.006 ps a cycle spans 0.19 ps over 32 cycles, inside the 1 ps window
    assert measure.locked(lock_errors(0.0, slope), "111", "111") == expected


def test_locked_raise():
    with pytest.raises(ValueError, match="32"):
        measure.locked(np.zeros(31), "11100000", "11100000")
    with pytest.raises(ValueError):
        measure.locked(np.zeros(40), "111x0000", "11100000")
    with pytest.raises(ValueError):
        measure.locked(np.zeros(40), "1110000", "11100000")
    with pytest.raises(ValueError):
        measure.locked(np.zeros(40), "111", "111", drift_limit=0.0)


# ------------------------------------------------------------------------------
# drift, decay fit and bandwidth
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("slope", [0.02, -0.013])
def test_drift_recovers_slope(slope):
    noise = np.random.default_rng(3).normal(0.0, 0.002, 90)
    errors = -2.5 + 40.0 * 0.5 ** np.arange(90) + slope * np.arange(90) + noise
    assert measure.drift_ps_per_cycle(errors, 32) == pytest.approx(slope, abs=5e-4)


def test_drift_uses_last_cycles_only():
    errors = np.concatenate((np.linspace(30.0, 5.0, 20), np.full(32, -1.0)))
    assert measure.drift_ps_per_cycle(errors, 32) == pytest.approx(0.0, abs=1e-12)
    assert measure.drift_ps_per_cycle(errors, 33) < -0.01


def test_drift_raise():
    with pytest.raises(ValueError, match="32 cycles"):
        measure.drift_ps_per_cycle(np.zeros(31), 32)
    with pytest.raises(ValueError):
        measure.drift_ps_per_cycle(np.zeros(40), 2)
    with pytest.raises(ValueError):
        measure.drift_ps_per_cycle(np.array([0.0] * 39 + [np.nan]), 32)


# ------------------------------------------------------------------------------
# Closed-loop transfer bandwidth
# ------------------------------------------------------------------------------

def half_power_hz(numerator, denominator, reference=3.2e9, points=2_000_001):
    """-3 dB point of N(z)/D(z) relative to DC, read off a fine grid, with z = exp(j w)."""
    w = np.linspace(0.0, np.pi, points)
    z = np.exp(1j * w)
    gain = np.abs(np.polyval(numerator, 1 / z) / np.polyval(denominator, 1 / z))
    gain /= abs(np.polyval(numerator, 1.0) / np.polyval(denominator, 1.0))
    index = int(np.argmax(gain < 1 / np.sqrt(2)))
    assert index > 0
    return w[index] / (2 * np.pi) * reference


@pytest.mark.parametrize("ratio", [0.5, 0.8, 0.86, 0.92, 0.97])
def test_first_order_transfer_matches_the_closed_form(ratio):
    n = np.arange(600)
    expected = measure.bandwidth_hz(ratio, 3.2e9)
    step = -0.65 + 4.0 * ratio ** n
    assert measure.step_bandwidth_hz(step, -0.65, 30.0, 3.2e9) == pytest.approx(expected, rel=1e-3)
    start = 1.1 - 37.0 * ratio ** n
    assert measure.start_bandwidth_hz(start, 1.1, 3.2e9) == pytest.approx(expected, rel=1e-3)


def test_sign_and_size_of_the_response_do_not_matter():
    n = np.arange(80)
    expected = measure.bandwidth_hz(0.85, 2.4e9)
    for amplitude, step in ((4.0, 30.0), (-4.0, 30.0), (2.0, -30.0)):
        found = measure.step_bandwidth_hz(amplitude * 0.85 ** n, 0.0, step, 2.4e9)
        assert found == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("first, second", [(0.5, 0.86), (0.86, 0.5), (0.3, 0.86), (0.7, 0.9)])
def test_two_real_poles(first, second):
    # h[n] = (p1^(n+1) - p2^(n+1)) / (p1 - p2), so H(z) = 1 / ((1 - p1/z)(1 - p2/z))
    n = np.arange(800)
    impulse = (first ** (n + 1) - second ** (n + 1)) / (first - second)
    expected = half_power_hz([1.0], np.convolve([-first, 1.0], [-second, 1.0]))
    assert measure.transfer_bandwidth_hz(impulse, 3.2e9) == pytest.approx(expected, rel=1e-4)
    assert measure.step_bandwidth_hz(0.3 + 1.7 * impulse, 0.3, 30.0, 3.2e9) == pytest.approx(expected, rel=1e-4)
    # the pole at 0.5 a cycle lowers the bandwidth of the loop alone
    assert expected < measure.bandwidth_hz(max(first, second), 3.2e9)


def test_a_ringing_response_gives_its_transfer_bandwidth():
    # complex poles 0.8 exp(+-0.6j): the response overshoots and the gain peaks above DC first
    radius, angle = 0.8, 0.6
    n = np.arange(400)
    impulse = radius ** n * np.sin(angle * (n + 1)) / np.sin(angle)
    denominator = [radius ** 2, -2 * radius * np.cos(angle), 1.0]
    expected = half_power_hz([1.0], denominator)
    assert np.min(np.diff(np.sign(impulse))) < 0
    assert measure.transfer_bandwidth_hz(impulse, 3.2e9) == pytest.approx(expected, rel=1e-4)
    gain = np.abs(measure.transfer(impulse, [0.0, 0.05 * 3.2e9], 3.2e9))
    assert gain[1] > gain[0]


def test_transfer_of_a_delta_and_a_delay():
    impulse = np.zeros(10)
    impulse[3] = 2.0
    frequency = np.array([0.0, 0.1, 0.25]) * 3.2e9
    assert measure.transfer(impulse, frequency, 3.2e9) == pytest.approx(2.0 * np.exp(-2j * np.pi * 3 * frequency / 3.2e9))


def test_a_response_that_never_falls_3_db_fails():
    n = np.arange(60)
    with pytest.raises(ValueError, match="Nyquist"):
        measure.step_bandwidth_hz(4.0 * 0.1 ** n, 0.0, 30.0, 3.2e9)
    impulse = np.zeros(20)
    impulse[0] = 1.0
    with pytest.raises(ValueError, match="Nyquist"):
        measure.transfer_bandwidth_hz(impulse, 3.2e9)


def test_undecayed_records_fail():
    n = np.arange(40)
    with pytest.raises(ValueError, match="not decayed"):
        measure.step_bandwidth_hz(-0.65 + 4.0 * 0.98 ** n, -0.65, 30.0, 3.2e9)
    with pytest.raises(ValueError, match="not decayed"):
        measure.start_bandwidth_hz(1.1 - 37.0 * 0.98 ** n, 1.1, 3.2e9)
    # a record that ends on a level of its own, off the lock given
    with pytest.raises(ValueError, match="not decayed"):
        measure.step_bandwidth_hz(0.5 + 4.0 * 0.8 ** n, 0.0, 30.0, 3.2e9)


def test_short_garbled_and_non_finite_records_fail():
    n = np.arange(40)
    good = 4.0 * 0.8 ** n
    with pytest.raises(ValueError, match="at least 8"):
        measure.step_bandwidth_hz(good[:7], 0.0, 30.0, 3.2e9)
    with pytest.raises(ValueError, match="at least 9"):
        measure.start_bandwidth_hz(good[:8], 0.0, 3.2e9)
    with pytest.raises(ValueError, match="NaN"):
        measure.step_bandwidth_hz(np.where(n == 5, np.nan, good), 0.0, 30.0, 3.2e9)
    with pytest.raises(ValueError, match="NaN"):
        measure.start_bandwidth_hz(np.where(n == 0, np.inf, good), 0.0, 3.2e9)
    with pytest.raises(ValueError, match="numeric"):
        measure.step_bandwidth_hz(["4.0", "x"] * 10, 0.0, 30.0, 3.2e9)
    with pytest.raises(ValueError):
        measure.step_bandwidth_hz(good, np.nan, 30.0, 3.2e9)
    with pytest.raises(ValueError):
        measure.step_bandwidth_hz(good, 0.0, 0.0, 3.2e9)
    with pytest.raises(ValueError):
        measure.step_bandwidth_hz(good, 0.0, 30.0, -3.2e9)
    with pytest.raises(ValueError, match="never leaves"):
        measure.step_bandwidth_hz(np.full(40, 0.3), 0.3, 30.0, 3.2e9)


def test_a_start_at_its_lock_or_a_cancelling_response_fails():
    n = np.arange(40)
    with pytest.raises(ValueError, match="begins"):
        measure.start_bandwidth_hz(np.concatenate(([0.0], 4.0 * 0.8 ** n)), 0.0, 3.2e9)
    with pytest.raises(ValueError, match="DC"):
        measure.transfer_bandwidth_hz(np.concatenate(([1.0, -0.98], np.zeros(10))), 3.2e9)


@pytest.mark.parametrize("lock, amplitude, ratio", [
    (-0.35, -30.0, 0.85),
    (2.5, 28.0, 0.63),
    (-2.46, -1.3, 0.98),
])
def test_decay_fit_to_the_lock_recovers(lock, amplitude, ratio):
    n = np.arange(86)
    noise = np.random.default_rng(5).normal(0.0, 0.003, n.size)
    fit = measure.decay_fit(lock + amplitude * ratio ** n + noise, lock)
    assert fit.ratio == pytest.approx(ratio, abs=2e-3)
    assert fit.amplitude_ps == pytest.approx(amplitude, rel=0.02)


def test_decay_fit_counts_from_the_first_error():
    n = np.arange(60)
    full = -0.2 - 30.0 * 0.8 ** n
    fit = measure.decay_fit(full[4:], -0.2)
    assert fit.ratio == pytest.approx(0.8, abs=1e-6)
    assert fit.amplitude_ps == pytest.approx(-30.0 * 0.8 ** 4, rel=1e-6)


def test_decay_fit_keeps_the_final_value_at_the_lock():
    # a record that still settles: with the lock given, the ratio is not pulled by a free final value
    n = np.arange(37)
    fit = measure.decay_fit(-1.83 + 2.1 * 0.93 ** n, -1.83)
    assert fit.ratio == pytest.approx(0.93, abs=1e-6)


def test_decay_fit_raise():
    n = np.arange(60)
    with pytest.raises(ValueError):
        measure.decay_fit(-30.0 * 0.8 ** np.arange(7), 0.0)
    with pytest.raises(ValueError, match="lock"):
        measure.decay_fit(np.full(40, -1.0), -1.0)
    with pytest.raises(ValueError, match="decay"):
        measure.decay_fit(-1.0 * 1.05 ** n, 0.0)
    with pytest.raises(ValueError, match="decay"):
        measure.decay_fit(np.random.default_rng(2).normal(0.0, 1.0, 60), 0.0)
    with pytest.raises(ValueError, match="single decay"):
        measure.decay_fit(-30.0 * 0.8 ** n + np.resize([3.0, -3.0], n.size), 0.0)
    with pytest.raises(ValueError):
        measure.decay_fit(np.concatenate((-30.0 * 0.8 ** n[:-1], [np.nan])), 0.0)
    with pytest.raises(ValueError):
        measure.decay_fit(-30.0 * 0.8 ** n, np.nan)


def test_decay_fit_after_slewing():
    # slews 3 ps a cycle from -40 ps, then decays by 0.8 a cycle from -3.3 ps onto -0.3 ps
    errors = np.concatenate((np.arange(-40.0, -4.0, 3.0), -0.3 - 3.0 * 0.8 ** np.arange(60)))
    start = measure.settling_cycle(errors, 3.0)
    assert start == 12
    fit = measure.decay_fit(errors[start:], -0.3)
    assert fit.ratio == pytest.approx(0.8, abs=1e-6)


@pytest.mark.parametrize("ratio, expected_mhz", [
    (0.85, 82.953),
    (0.63, 239.615),
    (0.98, 10.290),
])
def test_bandwidth_sampled_loop(ratio, expected_mhz):
    # cos(2 pi f / fref) = (4r - 1 - r^2) / (2r), at fref = 3.2 GHz
    assert measure.bandwidth_hz(ratio, 3.2e9) / 1e6 == pytest.approx(expected_mhz, abs=0.01)


def test_bandwidth_small_step_limit():
    approximate = (1 - 0.995) * 2.4e9 / (2 * np.pi)
    assert measure.bandwidth_hz(0.995, 2.4e9) == pytest.approx(approximate, rel=0.01)


def test_bandwidth_raise():
    for ratio in (0.0, 1.0, 1.2, -0.5, 0.1, np.nan):
        with pytest.raises(ValueError):
            measure.bandwidth_hz(ratio, 3.2e9)
    with pytest.raises(ValueError):
        measure.bandwidth_hz(0.85, 0.0)


# ------------------------------------------------------------------------------
# sampled words
# ------------------------------------------------------------------------------

def word_signals():
    time = np.linspace(0.0, 1.0 * NS, 1001)
    final = [0, 0, 0, 0, 0, 1, 1, 1]
    signals = [np.interp(time, [0, 0.4 * NS, 0.42 * NS, 1 * NS], [0, 0, bit * VDD, bit * VDD])
               for bit in final]
    signals[0] = np.interp(time, [0, 0.4 * NS, 0.42 * NS, 1 * NS], [VDD, VDD, 0, 0])
    return time, signals


def test_sample_word():
    time, signals = word_signals()
    assert measure.sample_word(time, signals, 0.8 * NS, VDD / 2) == "11100000"
    assert measure.sample_word(time, signals, [0.2 * NS, 0.8 * NS], VDD / 2) == ["00000001", "11100000"]


def test_sample_word_raise():
    time, signals = word_signals()
    with pytest.raises(ValueError, match="undecided"):
        measure.sample_word(time, signals, 0.407 * NS, VDD / 2)
    with pytest.raises(ValueError):
        measure.sample_word(time, signals, 1.5 * NS, VDD / 2)
    with pytest.raises(ValueError):
        measure.sample_word(time, signals[:3] + [signals[3][:-1]], 0.8 * NS, VDD / 2)
    with pytest.raises(ValueError):
        measure.sample_word(time, [], 0.8 * NS, VDD / 2)
