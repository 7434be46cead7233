# ------------------------------------------------------------------------------
# test_model.py  event-driven loop model against known answers
# ------------------------------------------------------------------------------

import json
import math

import numpy as np
import pytest

from retime_tap import measure, model

FREQUENCY = 3.2e9
PERIOD    = 1 / FREQUENCY
KDL       = 600e-12      # s/V
ICP       = 100e-6
C_LF      = 600e-15
RESET     = 40e-12
VPRE      = 0.48
VCTRL     = np.linspace(0.10, 0.60, 11)
LOCK      = 0.35


def line(scale=1.0, kdl=KDL):
    """A line of one period at LOCK in band 0, falling linearly with vctrl."""
    return scale * (PERIOD + kdl * (LOCK - VCTRL))


def parameters(up=ICP, down=ICP, kdl=KDL, vpre=VPRE, delay=None, **changes):
    delay = delay or {band: line(1.3 ** band, kdl) for band in model.BANDS}
    flat = (lambda current: current if isinstance(current, dict) else np.full(VCTRL.size, current))
    values = dict(corner="tt", vdd=0.7, vctrl=VCTRL, delay=delay, up=flat(up), down=flat(down), c_lf=C_LF, reset_delay=RESET, sampler_offset=1e-12,
                  vpre=vpre, vlo=0.154, vhi=0.546)
    values.update(changes)
    return model.Parameters(**values)


def settle(loop, band, cycles):
    return np.array([loop.cycle(band, False, True) for _ in range(cycles)])


# ------------------------------------------------------------------------------
# Loop gain and bandwidth
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("icp", [50e-6, 100e-6, 200e-6])
def test_per_cycle_factor_is_one_minus_beta(icp):
    ratio = 1 - icp * KDL / C_LF
    errors = model.step_response(parameters(up=icp, down=icp), FREQUENCY, 0, step_s=10e-12) * 1e12
    first = int(np.argmax(np.abs(errors)))
    decay = measure.decay_fit(errors[first:])
    assert decay.ratio == pytest.approx(ratio, abs=0.002)


@pytest.mark.parametrize("icp", [50e-6, 100e-6])
def test_bandwidth_matches_the_closed_form(icp):
    expected = measure.bandwidth_hz(1 - icp * KDL / C_LF, FREQUENCY)
    found = model.bandwidth_hz(parameters(up=icp, down=icp), FREQUENCY, band=0)
    assert found == pytest.approx(expected, rel=0.02)


def test_pump_current_of_the_band_in_use():
    # the pump ratio is set by band, so band 1 carries twice the current of band 0 here
    up = {band: np.full(VCTRL.size, ICP * (2 if band == 1 else 1)) for band in model.BANDS}
    params = parameters(up=up, down=up)
    errors = model.step_response(params, FREQUENCY, 1, step_s=10e-12) * 1e12
    decay = measure.decay_fit(errors[int(np.argmax(np.abs(errors))):])
    assert decay.ratio == pytest.approx(1 - 2 * ICP * 1.3 * KDL / C_LF, abs=0.002)


def test_step_moves_the_line_by_beta_times_the_step():
    beta = ICP * KDL / C_LF
    errors = model.step_response(parameters(), FREQUENCY, 0, step_s=20e-12)
    peak = errors[np.argmax(np.abs(errors))]
    assert peak == pytest.approx(beta * 20e-12, rel=0.02)


def test_bandwidth_in_the_band_the_search_keeps():
    params = parameters()
    band = model.search_band(params, FREQUENCY)
    assert band == 1
    kdl = 1.3 * KDL
    expected = measure.bandwidth_hz(1 - ICP * kdl / C_LF, FREQUENCY)
    assert model.bandwidth_hz(params, FREQUENCY) == pytest.approx(expected, rel=0.02)


# ------------------------------------------------------------------------------
# Static error from unequal pump currents
# ------------------------------------------------------------------------------

def static_error(up, down):
    loop = model.Loop(parameters(up=up, down=down), FREQUENCY, vctrl=LOCK)
    return float(np.mean(settle(loop, 0, 200)[-16:]))


def test_unequal_currents_move_the_static_error_with_the_right_sign():
    # With up over down the reset overlap adds charge, so fb must lead: e = -t_reset (up - down) / down
    high, low = 110e-6, 100e-6
    early = static_error(high, low)
    late = static_error(low, high)
    assert early == pytest.approx(-RESET * (high - low) / low, rel=0.05)
    assert late == pytest.approx(RESET * (high - low) / high, rel=0.05)
    assert abs(static_error(ICP, ICP)) < 0.01e-12


# ------------------------------------------------------------------------------
# Start-up, arming and false lock
# ------------------------------------------------------------------------------

def test_preset_settles_with_the_preset_time_constant():
    params = parameters()
    loop = model.Loop(params, FREQUENCY, vctrl=0.20)
    for _ in range(10):
        loop.cycle(1, True, False)
    tau = params.preset_ohms * params.c_lf
    expected = VPRE + (0.20 - VPRE) * math.exp(-loop.time / tau)
    assert loop.vctrl == pytest.approx(expected, abs=1e-6)


def test_armed_from_the_preset_the_line_approaches_one_period_from_below():
    loop = model.Loop(parameters(), FREQUENCY)
    for _ in range(4):
        loop.cycle(0, True, False)
    errors = settle(loop, 0, 120)
    errors = errors[~np.isnan(errors)]
    assert errors[0] == pytest.approx(KDL * (LOCK - VPRE), rel=0.01)
    assert np.all(errors < 1e-15)
    assert np.all(np.diff(errors) > -1e-15)
    assert abs(errors[-1]) < 0.1e-12


def test_start_preset_at_two_periods_locks_at_two_periods_without_the_logic():
    # band 0 is 2T - 20 ps at the preset, as a start that the search would reject
    delay = {band: 2 * PERIOD - 20e-12 + KDL * (VPRE - VCTRL) * 2.0 ** band for band in model.BANDS}
    loop = model.Loop(parameters(delay=delay), FREQUENCY)
    for _ in range(4):
        loop.cycle(0, True, False)
    settle(loop, 0, 400)
    assert loop.delay == pytest.approx(2 * PERIOD, abs=0.5e-12)
    assert abs(loop.delay - PERIOD) > 0.9 * PERIOD
    word = loop.divided(0, False, True).word
    assert not ((word >> 5) & 7 == 7 and (word >> 1) & 7 == 0)


def test_pfd_is_blind_while_disarmed():
    loop = model.Loop(parameters(), FREQUENCY, vctrl=0.30)
    for _ in range(20):
        loop.cycle(0, False, False)
    assert loop.vctrl == 0.30


def test_divided_reads_eight_cycles_and_the_flags():
    low = model.Loop(parameters(), FREQUENCY, vctrl=0.15)
    reads = low.divided(0, False, False)
    assert len(reads.errors) == 8
    assert (reads.vlo, reads.vhi) == (True, False)
    high = model.Loop(parameters(), FREQUENCY, vctrl=0.55)
    assert high.divided(0, False, False)[1:3] == (False, True)


def test_phase_step_after_lock_reads_back_in_the_word():
    loop = model.Loop(parameters(), FREQUENCY, vctrl=LOCK)
    settle(loop, 0, 50)
    assert loop.divided(0, False, True).word & 0b11101110 == 0b11100000


# ------------------------------------------------------------------------------
# Tap word and band search
# ------------------------------------------------------------------------------

def test_tap_word_at_one_period_and_its_sign_bit():
    assert model.tap_word(PERIOD, PERIOD, 1e-12) == 0b11100001
    assert model.tap_word(0.95 * PERIOD, PERIOD, 0.0) & 1 == 1
    assert model.tap_word(1.05 * PERIOD, PERIOD, 0.0) & 1 == 0
    assert model.tap_word(1.05 * PERIOD, PERIOD, 0.0) >> 5 == 0b111
    assert model.tap_word(1.2 * PERIOD, PERIOD, 0.0) >> 7 == 0


def test_search_keeps_the_slowest_short_band():
    period = PERIOD
    flat = lambda value: np.full(VCTRL.size, value)  # noqa: E731
    cases = [((0.70, 0.80, 0.95, 1.20), 2),     # band 2 is the slowest short band
             ((0.60, 0.75, 0.90, 0.99), 3),
             ((1.05, 1.30, 1.50, 1.80), 0),     # long, but under 8T/7
             ((1.20, 1.40, 1.60, 1.90), None)]  # above range
    for delays, band in cases:
        params = parameters(delay={b: flat(d * period) for b, d in enumerate(delays)})
        assert model.search_band(params, FREQUENCY) == band


# ------------------------------------------------------------------------------
# Parameter files
# ------------------------------------------------------------------------------

def test_parameters_survive_a_round_trip(tmp_path):
    params = parameters(up={b: np.full(VCTRL.size, ICP * (b + 1)) for b in model.BANDS})
    params.save(tmp_path / "p.json")
    again = model.Parameters.load(tmp_path / "p.json")
    assert np.array_equal(again.vctrl, params.vctrl)
    assert np.array_equal(again.pump(3)[0], params.pump(3)[0])
    assert again.reset_delay == params.reset_delay and again.preset_ohms == params.preset_ohms


def test_missing_or_garbled_parameter_files_raise(tmp_path):
    with pytest.raises(ValueError, match="no such"):
        model.Parameters.load(tmp_path / "absent.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"format": "retime-tap model par')
    with pytest.raises(ValueError, match="not a parameter file"):
        model.Parameters.load(garbled)

    parameters().save(tmp_path / "good.json")
    record = json.loads((tmp_path / "good.json").read_text())
    for change in ({"format": "other"}, {"version": 2}, {"c_lf": -1}, {"vctrl": record["vctrl"][::-1]},
                   {"delay": {"0": [1e-10] * 3}}, {"up": [1e-4] * (VCTRL.size - 1)}, {"vlo": 0.6}):
        broken = tmp_path / "broken.json"
        broken.write_text(json.dumps(record | change))
        with pytest.raises(ValueError):
            model.Parameters.load(broken)
    for name in ("delay", "c_lf", "vpre"):
        broken.write_text(json.dumps({key: value for key, value in record.items() if key != name}))
        with pytest.raises(ValueError, match=name):
            model.Parameters.load(broken)


def test_bad_inputs_to_the_loop_raise():
    with pytest.raises(ValueError):
        model.Loop(parameters(), -1.0)
    with pytest.raises(ValueError):
        model.Loop(parameters(), FREQUENCY).cycle(4, False, False)
    with pytest.raises(ValueError):
        parameters(delay={0: line()})


# ------------------------------------------------------------------------------
# Block bench measurements
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def blocks():
    import sys
    from pathlib import Path
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "model"))
    import blocks as module
    return module


def sampler_record(path, blocks, threshold_ps, vdd=0.7):
    """ref, gated clock and samp0 as tapsamp gives them, samp0 long from threshold_ps of fb shift on."""
    period, first, step = blocks.PFD_PERIOD, 400e-12, 1e-12
    cycles = blocks.sampler_cycles()
    time = np.arange(0, first + cycles * period, step)
    phase = (time - first) % period
    ref = np.where((time >= first) & (phase < period / 2), vdd, 0.0)
    gate = np.zeros_like(time)
    samp0 = np.zeros_like(time)
    for cycle in range(1, cycles, blocks.SHIFT_CYCLES):
        capture = first + cycle * period + 14e-12
        gate[(time >= capture) & (time < capture + 50e-12)] = vdd
        index = cycle - blocks.START_CYCLES
        if index >= 0:
            shift = blocks.SHIFTS[min(index // blocks.SHIFT_CYCLES, len(blocks.SHIFTS) - 1)]
            samp0[time >= capture + 1e-9] = vdd if shift < threshold_ps else 0.0
    np.savetxt(path, np.column_stack((time, ref, gate, samp0)), header="time v(ref) v(xsamp.gclk) v(samp0)",
               comments=" ")
    return ["v(ref)", "v(xsamp.gclk)", "v(samp0)"]


@pytest.mark.parametrize("threshold", [2.5, -1.5, 6.5])
def test_sampler_decision_from_a_known_record(tmp_path, blocks, threshold):
    vectors = sampler_record(tmp_path / "sampler.txt", blocks, threshold)
    readings = blocks.sampler_readings(tmp_path / "sampler.txt", vectors, 0.7)
    assert all(bit == int(shift < threshold) for shift, bit in readings.items())
    assert blocks.decision_shift(readings) == pytest.approx(threshold)


def test_sampler_decision_rejects_readings_that_do_not_turn_once(blocks):
    assert blocks.decision_shift({2: 0, -1: 1, 0: 1, 1: 0}) == 0.5
    for readings in ({}, {0: 1, 1: 1}, {0: 0, 1: 0}, {0: 0, 1: 1}, {0: 1, 1: 0, 2: 1, 3: 0}, {0: 1, 1: 2}):
        with pytest.raises(ValueError):
            blocks.decision_shift(readings)


def test_reset_delay_is_the_mean_overlap(blocks):
    log = "overlap_lag0_ps = 43.0\noverlap_lag10_ps = 41.0\noverlap_lead10_ps = 42.0\n"
    delay, overlaps = blocks.reset_delay(log)
    assert delay == pytest.approx(42e-12)
    with pytest.raises(Exception, match="overlap"):
        blocks.reset_delay(log.replace("41.0", "-1.0"))
    with pytest.raises(Exception, match="lead10"):
        blocks.reset_delay(log.splitlines()[0])


def test_pump_currents_keep_band_and_direction(blocks):
    grid = [0.2, 0.3, 0.4]
    lines = [f"imbalance{band}_pct = {band + 0.5}" for band in model.BANDS]
    for band in model.BANDS:
        for k in range(3):
            lines += [f"up{band}_{k} = {(band + 1) * (k + 1)}e-5", f"dn{band}_{k} = {(band + 1) * (k + 2)}e-5"]
    up, down, imbalance = blocks.pump_currents("\n".join(lines), grid)
    assert np.allclose(up[2], [3e-5, 6e-5, 9e-5]) and np.allclose(down[0], [2e-5, 3e-5, 4e-5])
    assert imbalance[3] == 3.5
    with pytest.raises(Exception, match="dn1_2"):
        blocks.pump_currents("\n".join(line for line in lines if not line.startswith("dn1_2")), grid)


def test_loop_capacitor_follows_cap_scale(tmp_path, blocks):
    from retime_tap import spice
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=0.665\n.param res_scale=1.2\n.param cap_scale=1.2\n")
    corner = spice.Corner("ss", 0.665, 125.0, header, tmp_path / "cells.spice", tmp_path)
    assert blocks.loop_capacitor(corner) == pytest.approx(720e-15)
    header.write_text(".param vdd=0.665\n")
    with pytest.raises(Exception, match="cap_scale"):
        blocks.loop_capacitor(corner)
