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


def lock_decay(params, band, step_s=10e-12):
    """Decay of the model's step response from its peak, with its final value at the lock before the step."""
    before, after = model.step_response(params, FREQUENCY, band, step_s=step_s, lock=True)
    errors, lock = after * 1e12, np.mean(before[-16:]) * 1e12
    return measure.decay_fit(errors[int(np.argmax(np.abs(errors - lock))):], lock)


# ------------------------------------------------------------------------------
# Loop gain and bandwidth
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("icp", [50e-6, 100e-6, 200e-6])
def test_per_cycle_factor_is_one_minus_beta(icp):
    ratio = 1 - icp * KDL / C_LF
    decay = lock_decay(parameters(up=icp, down=icp), 0)
    assert decay.ratio == pytest.approx(ratio, abs=0.002)


@pytest.mark.parametrize("icp", [50e-6, 100e-6])
def test_bandwidth_matches_the_closed_form(icp):
    expected = measure.bandwidth_hz(1 - icp * KDL / C_LF, FREQUENCY)
    found = model.bandwidth_hz(parameters(up=icp, down=icp), FREQUENCY, band=0)
    assert found == pytest.approx(expected, rel=0.02)


@pytest.mark.parametrize("share", [0.5, 0.82])
def test_pump_share_scales_the_loop_gain(share):
    # a pump that gives share of its DC current over a pulse has share of the loop gain
    ratio = 1 - share * ICP * KDL / C_LF
    decay = lock_decay(parameters(pump_share=share), 0)
    assert decay.ratio == pytest.approx(ratio, abs=0.002)


def test_pump_share_survives_a_round_trip_and_old_files_load_without_it(tmp_path):
    parameters(pump_share=0.8).save(tmp_path / "p.json")
    assert model.Parameters.load(tmp_path / "p.json").pump_share == 0.8
    record = json.loads((tmp_path / "p.json").read_text())
    del record["pump_share"]
    (tmp_path / "old.json").write_text(json.dumps(record))
    assert model.Parameters.load(tmp_path / "old.json").pump_share == 1.0


@pytest.mark.parametrize("share", [0.0, -0.8, 0.1, 2.0, math.nan, "most", None])
def test_garbled_pump_share_fails(share):
    with pytest.raises(ValueError, match="pump_share"):
        parameters(pump_share=share)


def test_pump_current_of_the_band_in_use():
    # the pump ratio is set by band, so band 1 carries twice the current of band 0 here
    up = {band: np.full(VCTRL.size, ICP * (2 if band == 1 else 1)) for band in model.BANDS}
    params = parameters(up=up, down=up)
    decay = lock_decay(params, 1)
    assert decay.ratio == pytest.approx(1 - 2 * ICP * 1.3 * KDL / C_LF, abs=0.002)


def test_step_moves_the_line_by_beta_times_the_step():
    beta = ICP * KDL / C_LF
    errors = model.step_response(parameters(), FREQUENCY, 0, step_s=20e-12)
    peak = errors[np.argmax(np.abs(errors))]
    assert peak == pytest.approx(beta * 20e-12, rel=0.02)


def test_bandwidth_from_the_transfer_of_a_ringing_step():
    # a bias lag of three periods after two of dead time makes the model overshoot by about 7%
    params = parameters(bias_tau=3 * PERIOD, bias_delay=2 * PERIOD)
    before, after = model.step_response(params, FREQUENCY, 0, step_s=10e-12, lock=True)
    offsets = (after - np.mean(before[-16:])) * 1e12
    assert np.min(offsets) < -0.05 * np.max(offsets)
    found = model.bandwidth_hz(params, FREQUENCY, band=0)
    assert found == pytest.approx(measure.step_bandwidth_hz(offsets, 0.0, 10.0, FREQUENCY), rel=1e-9)
    assert 0.5 < found / measure.bandwidth_hz(1 - ICP * KDL / C_LF, FREQUENCY) < 2


def test_step_response_returns_the_locked_cycles_before_the_step():
    before, after = model.step_response(parameters(), FREQUENCY, 0, step_s=10e-12, settle=50, cycles=30, lock=True)
    assert before.size == 50 and after.size == 30
    assert np.ptp(before[-16:]) < 1e-15
    assert after == pytest.approx(model.step_response(parameters(), FREQUENCY, 0, step_s=10e-12, settle=50, cycles=30),
                                  abs=1e-18)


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


def test_search_keeps_the_slowest_band_between_half_and_eight_sevenths():
    period = PERIOD
    flat = lambda value: np.full(VCTRL.size, value)  # noqa: E731
    cases = [((0.70, 0.80, 0.95, 1.20), 2),     # band 3 long by over T/7, band 2 short
             ((0.60, 0.75, 0.90, 0.99), 3),
             ((0.70, 0.80, 0.95, 1.10), 3),     # band 3 long by under T/7 is kept
             ((0.80, 0.90, 1.10, 1.50), 2),     # so is band 2
             ((0.90, 1.12, 1.50, 2.00), 1),     # and band 1
             ((1.05, 1.30, 1.50, 1.80), 0),     # and band 0
             ((0.40, 0.45, 0.48, 0.50), None),  # every band under T/2, below reach
             ((1.20, 1.40, 1.60, 1.90), None)]  # above range
    for delays, band in cases:
        params = parameters(delay={b: flat(d * period) for b, d in enumerate(delays)})
        assert model.search_band(params, FREQUENCY) == band, delays


def test_search_limits_are_open():
    flat = lambda value: np.full(VCTRL.size, value)  # noqa: E731
    just_long = 8 / 7 * (1 + 1e-6)
    params = parameters(delay={b: flat(d * PERIOD) for b, d in enumerate((0.5, 0.5, 0.9, just_long))},
                        sampler_offset=0.0)
    assert model.search_band(params, FREQUENCY) == 2
    params = parameters(delay={b: flat(d * PERIOD) for b, d in enumerate((0.5, 0.5, 0.5, 0.5))}, sampler_offset=0.0)
    assert model.search_band(params, FREQUENCY) is None


def test_sampler_offset_moves_the_long_limit():
    # tap 7 lies at 7D/8, so an offset t_s keeps lines up to 8 (T + t_s) / 7
    offset = 3.5e-12
    inside, outside = 8 * (PERIOD + 0.9 * offset) / 7, 8 * (PERIOD + 1.1 * offset) / 7
    delays = {0: 0.5 * PERIOD, 1: 0.5 * PERIOD, 2: 0.9 * PERIOD}
    assert model.kept_band(delays | {3: inside}, PERIOD, offset) == 3
    assert model.kept_band(delays | {3: inside}, PERIOD, 0.0) == 2
    assert model.kept_band(delays | {3: outside}, PERIOD, offset) == 2


def test_kept_word_follows_the_decoder():
    assert model.kept_word(0b11100001) and model.kept_word(0b11110000) and model.kept_word(0b00000001)
    assert not model.kept_word(0b01110000) and not model.kept_word(0b00000000)
    with pytest.raises(ValueError):
        model.kept_word(256)
    with pytest.raises(ValueError):
        model.kept_band({0: PERIOD, 1: PERIOD}, PERIOD)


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


def test_bias_lag_survives_a_round_trip_and_old_files_load_without_it(tmp_path):
    for lag in (250e-12, {b: (b + 1) * 1e-10 for b in model.BANDS}):
        parameters(bias_tau=lag).save(tmp_path / "p.json")
        again = model.Parameters.load(tmp_path / "p.json")
        assert again.bias_tau == lag
        assert again.lag(2) == (lag[2] if isinstance(lag, dict) else lag)

    record = json.loads((tmp_path / "p.json").read_text())
    del record["bias_tau"]
    (tmp_path / "old.json").write_text(json.dumps(record))
    assert model.Parameters.load(tmp_path / "old.json").bias_tau == 0.0


@pytest.mark.parametrize("lag", [-1e-12, math.nan, math.inf, "slow", None, {0: 1e-10, 1: 1e-10, 2: 1e-10},
                                 {0: 1e-10, 1: 1e-10, 2: 1e-10, 3: -1e-10}])
def test_garbled_bias_lag_fails(tmp_path, lag):
    with pytest.raises(ValueError, match="bias_tau"):
        parameters(bias_tau=lag)
    parameters().save(tmp_path / "good.json")
    record = json.loads((tmp_path / "good.json").read_text())
    if isinstance(lag, float) and not math.isfinite(lag):
        return
    record["bias_tau"] = lag if not isinstance(lag, dict) else {str(b): v for b, v in lag.items()}
    (tmp_path / "bad.json").write_text(json.dumps(record))
    with pytest.raises(ValueError, match="bias_tau"):
        model.Parameters.load(tmp_path / "bad.json")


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


def width_log(blocks, extra=1.3e-12, span=11e-12, base=0.3e-12, drop=None):
    """Up and down widths of the width deck, fb late or early by each shift, the PFD adding extra (1 - exp(-e/span))."""
    lines = []
    for name, shift in blocks.width_cases().items():
        error = abs(shift)
        added = error + extra * (1 - math.exp(-error / span))
        difference = base + math.copysign(added, shift) if shift else base
        up, down = 60e-12 + difference / 2, 60e-12 - difference / 2
        lines += [f"up_width_{name} = {up * 1e12:.6f}", f"down_width_{name} = {down * 1e12:.6f}"]
    return "\n".join(line for line in lines if not (drop and line.startswith(drop))) + "\n"


@pytest.mark.parametrize("extra, span", [(1.3e-12, 11e-12), (2.3e-12, 15e-12), (-0.5e-12, 8e-12)])
def test_pfd_added_width_and_its_fit_known_answer(blocks, extra, span):
    added = blocks.pfd_extra_widths(width_log(blocks, extra, span))
    assert sorted(added) == sorted(blocks.WIDTH_SHIFTS)
    for error, value in added.items():
        assert value == pytest.approx(extra * (1 - math.exp(-error / span)), abs=1e-17)
    for order in (added, dict(reversed(list(added.items())))):
        found, found_span, misfit = blocks.fit_pfd_width(order)
        assert found == pytest.approx(extra, rel=0.02)
        assert found_span == pytest.approx(span, rel=0.03)
        assert misfit < 0.005e-12


def test_pfd_width_of_one_direction_alone_is_halved(blocks):
    # a PFD that widens only late fb pulses adds half of that to the mean of both directions
    log = width_log(blocks, extra=0.0)
    shifted = []
    for line in log.splitlines():
        name, value = line.split(" = ")
        if name.startswith("up_width_lag") and name != "up_width_lag0":
            value = f"{float(value) + 1.0:.6f}"
        shifted.append(f"{name} = {value}")
    added = blocks.pfd_extra_widths("\n".join(shifted))
    assert all(value == pytest.approx(0.5e-12, abs=1e-17) for value in added.values())


def test_pfd_width_fails_on_a_missing_line_or_no_curve(blocks):
    with pytest.raises(Exception, match="up_width_lead20"):
        blocks.pfd_extra_widths(width_log(blocks, drop="up_width_lead20"))
    with pytest.raises(ValueError, match="at least 3"):
        blocks.fit_pfd_width({2e-12: 0.1e-12, 5e-12: 0.2e-12})
    with pytest.raises(ValueError, match="no saturating curve"):
        blocks.fit_pfd_width({2e-12: 1e-12, 5e-12: -1e-12, 10e-12: 1e-12, 20e-12: -1e-12, 30e-12: 1e-12})
    with pytest.raises(ValueError):
        blocks.fit_pfd_width({2e-12: math.nan, 5e-12: 0.2e-12, 10e-12: 0.3e-12})


def test_pfd_width_deck_moves_fb_both_ways_and_prints_the_widths(tmp_path, blocks):
    from retime_tap import spice
    header, cells = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(".param vdd=0.7\n")
    cells.write_text("")
    text = blocks.pfd_width_deck(spice.Corner("tt", 0.7, 25.0, header, cells, tmp_path))
    for name in ("lag0", "lag10", "lead10", "lag2", "lead30"):
        assert f"print up_width_{name} down_width_{name}" in text and f"print overlap_{name}_ps" in text
    assert text.count(".endc") == 1 and text.index("print up_width_lag0") < text.index(".endc")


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


def test_pump_shares_take_the_currents_at_the_middle_of_each_kick(blocks):
    from types import SimpleNamespace
    grid = np.array([0.2, 0.3, 0.4])
    up = np.array([50e-6, 100e-6, 150e-6])
    down = np.array([150e-6, 100e-6, 50e-6])
    # the early kick runs from 0.252 to 0.248 V and the late one from 0.248 to 0.252 V, both about 0.25 V,
    # where the band gives 75 uA up and 125 uA down: 4 mV of 600 fF over 30 ps is 80 uA
    kick = SimpleNamespace(vctrl=(0.252, 0.248), kicks=(-4e-3, 4e-3))
    up_share, down_share = blocks.pump_shares(kick, grid, up, down, 600e-15)
    assert up_share == pytest.approx(80 / 75) and down_share == pytest.approx(80 / 125)
    # the same kicks 50 mV higher see 100 uA each way
    kick = SimpleNamespace(vctrl=(0.302, 0.298), kicks=(-4e-3, 4e-3))
    assert blocks.pump_shares(kick, grid, up, down, 600e-15) == pytest.approx((0.8, 0.8))
    with pytest.raises(ValueError):
        blocks.pump_shares(SimpleNamespace(vctrl=(0.3, 0.3), kicks=(4e-3, -4e-3)), grid, up, down, 600e-15)


def test_kick_point_is_the_lock_point_inside_the_window(blocks):
    params = parameters()
    assert blocks.kick_point(params, 0, FREQUENCY) == pytest.approx(LOCK, abs=1e-5)
    # band 0 at 2.9 GHz locks at 0.35 V - 32.3 ps / 600 ps/V, and at 2.4 GHz under the window
    assert blocks.kick_point(params, 0, 2.9e9) == pytest.approx(0.35 - (1 / 2.9e9 - PERIOD) / KDL, abs=1e-5)
    assert blocks.kick_point(params, 0, 2.4e9) == pytest.approx(blocks.WINDOW)
    # band 3 is over two periods long on the whole grid, so the kick goes to vpre
    assert blocks.kick_point(params, 3, 4.0e9) == pytest.approx(VPRE)


def test_loop_capacitor_follows_cap_scale(tmp_path, blocks):
    from retime_tap import spice
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=0.665\n.param res_scale=1.2\n.param cap_scale=1.2\n")
    corner = spice.Corner("ss", 0.665, 125.0, header, tmp_path / "cells.spice", tmp_path)
    assert blocks.loop_capacitor(corner) == pytest.approx(720e-15)
    header.write_text(".param vdd=0.665\n")
    with pytest.raises(Exception, match="cap_scale"):
        blocks.loop_capacitor(corner)


# ------------------------------------------------------------------------------
# Bias lag
# ------------------------------------------------------------------------------

def integrated_lag(vctrl, lagged, tau, span, steps=20000):
    """The lag dv/dt = (vctrl(t) - v)/tau in small steps, each towards vctrl at its middle."""
    dt = span / steps
    decay = math.exp(-dt / tau)
    for k in range(steps):
        target = vctrl((k + 0.5) * dt)
        lagged = target + (lagged - target) * decay
    return lagged


def test_no_lag_is_the_loop_as_before():
    prompt = model.step_response(parameters(), FREQUENCY, 0, step_s=20e-12)
    zero = model.step_response(parameters(bias_tau={b: 0.0 for b in model.BANDS}), FREQUENCY, 0, step_s=20e-12)
    assert np.array_equal(prompt, zero)
    loop = model.Loop(parameters(), FREQUENCY)
    for _ in range(12):
        loop.cycle(1, True, False)
    assert loop.lagged_vctrl == loop.vctrl


def test_lag_behind_a_slow_ramp_is_the_closed_form():
    # up held, so vctrl ramps at Icp / C_lf from 0.25 V, and the line lags by slope times tau
    tau, span, start = 300e-12, 2e-9, 0.25
    slope = ICP / C_LF
    loop = model.Loop(parameters(bias_tau=tau), FREQUENCY, vctrl=start)
    loop.band, loop.up = 0, True
    loop._advance(span)
    expected = start + slope * (span - tau) + slope * tau * math.exp(-span / tau)
    assert loop.vctrl == pytest.approx(start + slope * span, rel=1e-12)
    assert loop.lagged_vctrl == pytest.approx(expected, rel=1e-12)
    assert loop.lagged_vctrl == pytest.approx(integrated_lag(lambda t: start + slope * t, start, tau, span), abs=1e-8)
    assert loop.vctrl - loop.lagged_vctrl == pytest.approx(slope * tau, rel=0.002)

    # the line follows the lagged voltage, not vctrl
    assert loop.delay == pytest.approx(line()[0] + KDL * (VCTRL[0] - loop.lagged_vctrl), rel=1e-6)


def test_lag_behind_a_ramp_into_the_rail_holds_at_the_rail():
    tau, start = 300e-12, 0.60
    slope = ICP / C_LF
    reach = (0.7 - start) / slope
    loop = model.Loop(parameters(bias_tau=tau), FREQUENCY, vctrl=start)
    loop.band, loop.up = 0, True
    loop._advance(reach + 1e-9)
    assert loop.vctrl == 0.7
    expected = integrated_lag(lambda t: min(start + slope * t, 0.7), start, tau, reach + 1e-9)
    assert loop.lagged_vctrl == pytest.approx(expected, abs=1e-8)


@pytest.mark.parametrize("tau", [100e-12, 600e-15 * 5e3, 3e-9])
def test_lag_behind_the_preset_is_the_closed_form(tau):
    # the second case equals the preset time constant, where the general form divides by zero
    params = parameters(bias_tau=tau)
    preset_tau = params.preset_ohms * params.c_lf
    loop = model.Loop(params, FREQUENCY, vctrl=0.20)
    for _ in range(10):
        loop.cycle(1, True, False)
    pulled = lambda t: VPRE + (0.20 - VPRE) * math.exp(-t / preset_tau)  # noqa: E731
    assert loop.vctrl == pytest.approx(pulled(loop.time), abs=1e-9)
    assert loop.lagged_vctrl == pytest.approx(integrated_lag(pulled, 0.20, tau, loop.time), abs=1e-7)
    assert model.preset_lag(0.2, 0.2, VPRE, preset_tau, 1e-9, tau) == pytest.approx(
        integrated_lag(pulled, 0.20, tau, 1e-9), abs=1e-7)


def test_lag_by_band():
    lags = {0: 0.0, 1: 2e-9, 2: 0.0, 3: 0.0}
    params = parameters(bias_tau=lags)
    assert model.step_response(params, FREQUENCY, 0, step_s=20e-12) == pytest.approx(
        model.step_response(parameters(), FREQUENCY, 0, step_s=20e-12), abs=1e-18)
    slow = model.step_response(params, FREQUENCY, 1, step_s=20e-12)
    assert int(np.argmax(np.abs(slow))) > 2


def test_lagged_line_settles_to_the_same_lock():
    loop = model.Loop(parameters(bias_tau=500e-12), FREQUENCY)
    for _ in range(4):
        loop.cycle(0, True, False)
    errors = settle(loop, 0, 300)
    assert abs(errors[-1]) < 0.05e-12
    assert loop.lagged_vctrl == pytest.approx(loop.vctrl, abs=1e-5)


def ramp_in_steps(loop, span, steps):
    for k in range(1, steps + 1):
        loop._advance(k * span / steps)


@pytest.mark.parametrize("tau", [0.0, 300e-12])
def test_dead_time_delays_the_lag_behind_a_ramp(tau):
    dead, span, start = 150e-12, 2e-9, 0.25
    slope = ICP / C_LF
    loop = model.Loop(parameters(bias_tau=tau, bias_delay=dead), FREQUENCY, vctrl=start)
    loop.band, loop.up = 0, True
    ramp_in_steps(loop, 100e-12, 10)
    assert loop.lagged_vctrl == start
    ramp_in_steps(loop, span, 200)
    late = span - dead
    expected = start + slope * late if tau == 0 else (
        start + slope * (late - tau) + slope * tau * math.exp(-late / tau))
    assert loop.vctrl == pytest.approx(start + slope * span, rel=1e-12)
    assert loop.lagged_vctrl == pytest.approx(expected, rel=1e-12)


def test_dead_time_spans_and_history():
    params = parameters(bias_tau=200e-12, bias_delay=10e-12)
    loop = model.Loop(params, FREQUENCY, vctrl=LOCK)
    assert loop._tick(0) == 10e-12
    settle(loop, 0, 30)
    assert len(loop.history) < 10
    assert loop.history[0][0] <= loop.time - 10e-12 < loop.history[1][0]
    assert model.Loop(parameters(bias_tau=200e-12), FREQUENCY)._tick(0) == PERIOD / 16
    assert model.Loop(parameters(), FREQUENCY)._tick(0) is None


def test_dead_time_of_one_period_moves_the_first_response_one_cycle_on():
    prompt = model.step_response(parameters(bias_tau=100e-12), FREQUENCY, 0, step_s=20e-12)
    late = model.step_response(parameters(bias_tau=100e-12, bias_delay=PERIOD), FREQUENCY, 0, step_s=20e-12)
    assert prompt[1] > 1e-12
    assert abs(late[1]) < 0.01e-12
    assert late[2] == pytest.approx(prompt[1], rel=0.01)
    assert abs(late[-1]) < 0.01e-12


@pytest.mark.parametrize("delay", [-1e-12, math.nan, "late", {0: 1e-10}])
def test_garbled_dead_time_fails(tmp_path, delay):
    with pytest.raises(ValueError, match="bias_delay"):
        parameters(bias_delay=delay)
    parameters(bias_delay=1e-10).save(tmp_path / "p.json")
    record = json.loads((tmp_path / "p.json").read_text())
    assert model.Parameters.load(tmp_path / "p.json").bias_delay == 1e-10
    if isinstance(delay, float) and math.isnan(delay):
        return
    record["bias_delay"] = delay if not isinstance(delay, dict) else {str(b): v for b, v in delay.items()}
    (tmp_path / "bad.json").write_text(json.dumps(record))
    with pytest.raises(ValueError, match="bias_delay"):
        model.Parameters.load(tmp_path / "bad.json")
    del record["bias_delay"]
    (tmp_path / "old.json").write_text(json.dumps(record))
    assert model.Parameters.load(tmp_path / "old.json").bias_delay == 0.0


# ------------------------------------------------------------------------------
# Return of a kick
# ------------------------------------------------------------------------------

def kicked_levels(params, step_s, cycles=10):
    """vctrl at the end of each cycle of a line one period long at every vctrl, after a reference step.

    The line does not move with vctrl, so the step gives one pulse step_s wide
    and nothing after it but the return.
    """
    loop = model.Loop(params, FREQUENCY, vctrl=LOCK)
    settle(loop, 0, 8)
    start = loop.vctrl
    loop.step_input_phase(step_s)
    levels = []
    for _ in range(cycles):
        loop.cycle(0, False, True)
        levels.append(loop.vctrl - start)
    return np.array(levels)


@pytest.mark.parametrize("step_s", [30e-12, -30e-12])
@pytest.mark.parametrize("share, ratio", [(0.2, 0.5), (0.1, 0.0), (-0.1, 0.3)])
def test_kick_returns_its_share_over_the_following_resets(step_s, share, ratio):
    params = parameters(kdl=0.0, pump_share=0.8, return_share=share, return_ratio=ratio)
    levels = kicked_levels(params, step_s)
    kick = -math.copysign(0.8 * ICP * 30e-12 / C_LF, step_s)
    assert levels[0] == pytest.approx(kick, rel=1e-3)
    expected = [kick * (1 - share * (1 - ratio ** n)) for n in range(levels.size)]
    assert levels == pytest.approx(expected, rel=1e-3, abs=1e-7)


@pytest.mark.parametrize("step_s", [30e-12, -30e-12])
def test_pulses_each_way_return_their_own_share(step_s):
    # a late reference lowers vctrl and takes the falling pair, an early one the rising pair
    params = parameters(kdl=0.0, pump_share=0.8, return_share=0.3, return_ratio=0.5,
                        return_share_up=0.1, return_ratio_up=0.2)
    levels = kicked_levels(params, step_s)
    share, ratio = (0.3, 0.5) if step_s > 0 else (0.1, 0.2)
    expected = [levels[0] * (1 - share * (1 - ratio ** n)) for n in range(levels.size)]
    assert levels == pytest.approx(expected, rel=1e-3, abs=1e-7)
    assert params.kick_return(0) == (0.3, 0.5) and params.kick_return(0, rising=True) == (0.1, 0.2)


def test_rising_return_defaults_to_the_falling_one(tmp_path):
    params = parameters(return_share=0.2, return_ratio=0.4)
    assert params.kick_return(1, rising=True) == (0.2, 0.4)
    params.save(tmp_path / "p.json")
    record = json.loads((tmp_path / "p.json").read_text())
    assert record["return_share_up"] == 0.2 and record["return_ratio_up"] == 0.4


def test_no_return_leaves_the_kick_as_it_was():
    levels = kicked_levels(parameters(kdl=0.0, pump_share=0.8), 30e-12)
    assert levels == pytest.approx(np.full(levels.size, levels[0]), abs=1e-12)


def test_return_takes_the_band_in_use():
    shares = {0: 0.0, 1: 0.3, 2: 0.3, 3: 0.3}
    levels = kicked_levels(parameters(kdl=0.0, return_share=shares, return_ratio=0.5), 30e-12)
    assert levels[-1] == pytest.approx(levels[0], rel=1e-9)
    levels = kicked_levels(parameters(kdl=0.0, return_share={**shares, 0: 0.3}, return_ratio=0.5), 30e-12)
    assert levels[-1] == pytest.approx(levels[0] * (1 - 0.3 * (1 - 0.5 ** 9)), rel=1e-6)


def test_returned_share_lowers_the_loop_gain():
    # well inside the reference rate a pulse that gives back a quarter of itself a reset later is three quarters of it
    plain = model.bandwidth_hz(parameters(pump_share=0.8), FREQUENCY, band=0)
    slow = model.bandwidth_hz(parameters(pump_share=0.8, return_share=0.25, return_ratio=0.0), FREQUENCY, band=0)
    quarter_less = model.bandwidth_hz(parameters(pump_share=0.6), FREQUENCY, band=0)
    assert slow < 0.8 * plain
    assert slow == pytest.approx(quarter_less, rel=0.05)


def test_return_and_shares_by_band_survive_a_round_trip_and_old_files_load_without_them(tmp_path):
    shares = {0: 0.8, 1: 0.82, 2: 0.85, 3: 0.9}
    parameters(pump_share=shares, return_share=0.2, return_ratio={b: 0.1 * b for b in model.BANDS}).save(
        tmp_path / "p.json")
    loaded = model.Parameters.load(tmp_path / "p.json")
    assert loaded.pump_share == shares and loaded.return_share == 0.2
    assert loaded.kick_return(3) == (0.2, pytest.approx(0.3)) and loaded.share(2) == 0.85
    record = json.loads((tmp_path / "p.json").read_text())
    del record["return_share"], record["return_ratio"]
    (tmp_path / "old.json").write_text(json.dumps(record))
    assert model.Parameters.load(tmp_path / "old.json").kick_return(1) == (0.0, 0.0)


@pytest.mark.parametrize("name, value", [("return_share", 0.95), ("return_share", -0.6), ("return_share", math.nan),
                                         ("return_share", "some"), ("return_ratio", 1.0), ("return_ratio", -0.1),
                                         ("return_ratio", None), ("return_ratio", {0: 0.1, 1: 0.1}),
                                         ("return_share_up", 0.95), ("return_ratio_up", 1.0),
                                         ("pump_share", {0: 0.8, 1: 0.8, 2: 0.8, 3: 2.0})])
def test_garbled_return_fails(name, value):
    with pytest.raises(ValueError, match=name):
        parameters(**{name: value})


# ------------------------------------------------------------------------------
# Width the PFD adds
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("sign", [1, -1])
def test_pfd_width_leaves_the_kick_of_the_share_and_adds_to_smaller_ones(sign):
    extra, span = 1.2e-12, 12e-12
    plain = parameters(kdl=0.0, pump_share=0.8)
    wide = parameters(kdl=0.0, pump_share=0.8, width_extra=extra, width_span=span)
    assert kicked_levels(wide, sign * 30e-12)[0] == pytest.approx(kicked_levels(plain, sign * 30e-12)[0], rel=1e-6)
    width = (lambda error: error + extra * (1 - math.exp(-error / span)))
    gain = (width(3e-12) / 3e-12) / (width(30e-12) / 30e-12)
    assert gain == pytest.approx(1.05, abs=0.005)
    assert kicked_levels(wide, sign * 3e-12)[0] == pytest.approx(gain * kicked_levels(plain, sign * 3e-12)[0],
                                                                 rel=1e-4)


def test_pfd_width_and_return_together():
    wide = parameters(kdl=0.0, width_extra=1.2e-12, width_span=12e-12, return_share=0.2, return_ratio=0.5)
    levels = kicked_levels(wide, 5e-12)
    assert levels[-1] == pytest.approx(levels[0] * (1 - 0.2 * (1 - 0.5 ** 9)), rel=1e-6)


@pytest.mark.parametrize("changes, match", [({"width_extra": -2e-11, "width_span": 1e-11}, "width_extra"),
                                            ({"width_extra": 1e-12}, "width_span"),
                                            ({"width_span": math.nan}, "width_span"),
                                            ({"share_width": 0.0}, "share_width")])
def test_garbled_pfd_width_fails(changes, match):
    with pytest.raises(ValueError, match=match):
        parameters(**changes)


def test_pfd_width_survives_a_round_trip(tmp_path):
    parameters(width_extra=1.2e-12, width_span=12e-12).save(tmp_path / "p.json")
    loaded = model.Parameters.load(tmp_path / "p.json")
    assert (loaded.width_extra, loaded.width_span, loaded.share_width) == (1.2e-12, 12e-12, 30e-12)


# ------------------------------------------------------------------------------
# Strobe and dqsarb
# ------------------------------------------------------------------------------

def test_strobe_delay_known_answer():
    line = 300e-12
    assert model.strobe_delay(0, line, 150e-12) == pytest.approx(150e-12)
    assert model.strobe_delay(8, line, 150e-12) == pytest.approx(150e-12 + line / 8)
    assert model.strobe_delay(63, line, 0.0) == pytest.approx(63 * line / 64)
    assert model.strobe_delay(20, 2 * line, 0.0) == pytest.approx(2 * model.strobe_delay(20, line, 0.0))


@pytest.mark.parametrize("code", [64, -1, 1.5])
def test_strobe_delay_refuses_a_bad_code(code):
    with pytest.raises(ValueError):
        model.strobe_delay(code, 300e-12, 0.0)


def test_strobe_read_known_answer():
    period = 100e-12
    assert model.strobe_read(90e-12, period, 0.0) == 1
    assert model.strobe_read(10e-12, period, 0.0) == 0
    assert model.strobe_read(99e-12, period, 0.0) == 1
    assert model.strobe_read(99e-12, period, 2e-12) == 0
    assert model.strobe_read(97e-12, period, 2e-12) == 1
