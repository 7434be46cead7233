# ------------------------------------------------------------------------------
# test_step.py  step error, step cycle and model step against known answers
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from retime_tap import model, step

REFERENCE = 3.2e9
PERIOD = 1 / REFERENCE


def step_response(ratio, first=4.0, final=0.4, cycles=40, build=()):
    """The step cycle at the lock error, an optional build-up, then a first-order decay."""
    rise = [final + value for value in build]
    decay = final + first * ratio ** np.arange(cycles - 1 - len(rise))
    return np.concatenate(([final], rise, decay))


def closed_form_hz(ratio):
    return np.arccos((4 * ratio - 1 - ratio ** 2) / (2 * ratio)) * REFERENCE / (2 * np.pi)


def ratio_of(bandwidth_hz):
    # inverse of closed_form_hz: r^2 - (4 - 2c) r + 1 = 0, the root under 1
    c = np.cos(2 * np.pi * bandwidth_hz / REFERENCE)
    return (2 - c) - np.sqrt((2 - c) ** 2 - 1)


def agree(transistor, modelled, transistor_lock=0.4, model_lock=0.4, **options):
    return step.agreement(transistor, modelled, transistor_lock, model_lock, REFERENCE, **options)


# ------------------------------------------------------------------------------
# Step part
# ------------------------------------------------------------------------------

def test_identical_responses_agree():
    response = step_response(0.85)
    result = agree(response, response.copy())
    assert result.difference_pct == 0
    assert result.bandwidth_pct == pytest.approx(0, abs=1e-9)
    assert result.step_error_pct == pytest.approx(0, abs=1e-9)
    assert result.transistor_hz == pytest.approx(closed_form_hz(0.85), rel=1e-3)


@pytest.mark.parametrize("transistor_lock, model_lock", [(-0.650, -0.007), (-0.007, -1.061), (0.4, 1.2)])
def test_records_that_differ_only_by_their_locks_agree(transistor_lock, model_lock):
    transistor = step_response(0.85, final=transistor_lock)
    modelled = step_response(0.85, final=model_lock)
    result = agree(transistor, modelled, transistor_lock, model_lock)
    assert result.difference_pct == pytest.approx(0, abs=1e-9)
    assert result.step_error_pct == pytest.approx(0, abs=1e-9)


def test_the_lock_offset_is_not_taken_as_step_error():
    # each record is taken less its own lock, never the other's
    transistor = step_response(0.85, final=-0.650)
    modelled = step_response(0.85, final=-0.007)
    assert agree(transistor, modelled, -0.650, -0.007).step_error_pct == pytest.approx(0, abs=1e-9)
    # taken against the model's lock, the transistor record ends 0.643 ps away and has not decayed
    with pytest.raises(ValueError, match="not decayed"):
        agree(transistor, modelled, -0.007, -0.007)


def test_a_response_20_percent_high_gives_20_percent():
    transistor, high = step_response(0.85, first=4.0), step_response(0.85, first=4.8)
    result = agree(transistor, high)
    assert result.difference_pct == pytest.approx(20.0, rel=1e-6)
    assert result.bandwidth_pct == pytest.approx(0, abs=1e-6)
    assert result.step_error_pct == pytest.approx(20.0, rel=1e-6)

    # swapped, the share is of the other peak
    backward = agree(high, transistor)
    assert backward.difference_pct == pytest.approx(0.8 / 4.8 * 100, rel=1e-6)


def test_a_model_with_almost_no_response_fails_by_far():
    result = agree(step_response(0.85, first=5.0), step_response(0.85, first=0.5))
    assert result.difference_pct == pytest.approx(90.0, rel=1e-6)
    assert result.step_error_pct >= 90.0


def test_a_model_of_inverted_sign_fails():
    transistor = step_response(0.85)
    inverted = 2 * 0.4 - transistor
    result = agree(transistor, inverted)
    # the transfer magnitude cannot see the sign, the step part does
    assert result.bandwidth_pct == pytest.approx(0, abs=1e-6)
    assert result.difference_pct == pytest.approx(200.0, rel=1e-6)
    assert result.step_error_pct > 20


def test_build_up_of_the_transistor_counts_in_the_step_part():
    # transistor: 1.0 and 2.5 ps before its 4.0 ps peak; model: peak in the first cycle, same decay
    transistor = step_response(0.85, build=(1.0, 2.5))
    prompt = step_response(0.85)
    result = agree(transistor, prompt)
    assert result.difference_pct == pytest.approx((4.0 - 1.0) / 4.0 * 100, rel=1e-6)
    assert result.model_hz == pytest.approx(closed_form_hz(0.85), rel=1e-3)


def test_negative_responses_use_the_size_of_the_change():
    transistor = step_response(0.85, first=-4.0, final=-0.3)
    modelled = step_response(0.85, first=-3.0, final=-0.3)
    assert agree(transistor, modelled, -0.3, -0.3).difference_pct == pytest.approx(25.0, rel=1e-6)


# ------------------------------------------------------------------------------
# Bandwidth part
# ------------------------------------------------------------------------------

def test_bandwidth_part_relative_to_the_transistors_in_both_orders():
    transistor, modelled = step_response(0.85), step_response(0.70)
    forward = agree(transistor, modelled)
    backward = agree(modelled, transistor)
    assert forward.bandwidth_pct == pytest.approx((closed_form_hz(0.70) / closed_form_hz(0.85) - 1) * 100, rel=1e-3)
    assert backward.bandwidth_pct == pytest.approx((1 - closed_form_hz(0.85) / closed_form_hz(0.70)) * 100, rel=1e-3)
    for result in (forward, backward):
        assert result.bandwidth_pct > result.difference_pct
        assert result.step_error_pct == result.bandwidth_pct


def test_right_peak_and_30_percent_lower_bandwidth_fails():
    # beta 0.14 at 3.2 GHz; the model has the same 4.2 ps peak and 0.7 of the bandwidth
    fast = 0.86
    slow = ratio_of(0.7 * closed_form_hz(fast))
    transistor = step_response(fast, first=4.2, cycles=120)
    modelled = step_response(slow, first=4.2, cycles=120)
    result = agree(transistor, modelled, cycles=120)
    assert result.difference_pct < 20
    assert result.bandwidth_pct == pytest.approx(30.0, rel=1e-3)
    assert result.step_error_pct > 20

    # over the compared 40 cycles the slower tail is cut, which reads it 3% high, and still fails
    compared = agree(transistor, modelled)
    assert compared.difference_pct < 20
    assert 25 < compared.bandwidth_pct < 30
    assert compared.step_error_pct > 20


def test_a_ringing_response_gives_figures():
    ringing = 0.4 + np.concatenate(([0.0], 4.0 * 0.8 ** np.arange(39) * np.cos(0.6 * np.arange(39))))
    for first, second in ((step_response(0.85), ringing), (ringing, step_response(0.85))):
        result = agree(first, second)
        assert np.isfinite(result.step_error_pct)
        assert result.transistor_hz > 0 and result.model_hz > 0


def test_only_the_compared_cycles_count():
    transistor = np.concatenate((step_response(0.85), [50.0]))
    modelled = np.concatenate((step_response(0.85), [-50.0]))
    assert agree(transistor, modelled).step_error_pct == pytest.approx(0, abs=1e-9)


def test_decay_cross_check_with_the_final_value_at_the_lock():
    assert step.decay_check_hz(step_response(0.85, final=-0.65), -0.65, REFERENCE) == pytest.approx(
        closed_form_hz(0.85), rel=1e-4)
    with pytest.raises(ValueError):
        step.decay_check_hz(0.4 + np.concatenate(([0.0], 4.0 * 0.8 ** np.arange(39) * np.cos(0.6 * np.arange(39)))),
                            0.4, REFERENCE)


# ------------------------------------------------------------------------------
# Garbled records
# ------------------------------------------------------------------------------

def test_missing_cycles_fail():
    response = step_response(0.85)
    with pytest.raises(ValueError, match="39 cycles, 40 needed"):
        agree(response, response[:39])
    with pytest.raises(ValueError, match="39 cycles, 40 needed"):
        agree(list(response[:39]), response)


def test_missing_edge_pair_fails():
    response, modelled = step_response(0.85), step_response(0.85)
    modelled[12] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        agree(response, modelled)
    with pytest.raises(ValueError, match="NaN"):
        agree(modelled, response)
    with pytest.raises(ValueError, match="NaN"):
        agree(response, response, np.nan, 0.4)


def test_flat_responses_fail():
    with pytest.raises(ValueError, match="never leaves its lock"):
        agree(np.full(40, 0.4), step_response(0.85))
    with pytest.raises(ValueError, match="never leaves its lock"):
        agree(step_response(0.85), np.full(40, 0.4))


def test_undecayed_responses_fail():
    slow = step_response(0.98)
    with pytest.raises(ValueError, match="not decayed"):
        agree(slow, step_response(0.85))
    with pytest.raises(ValueError, match="not decayed"):
        agree(step_response(0.85), slow)


def test_bad_arguments_fail():
    response = step_response(0.85)
    with pytest.raises(ValueError):
        step.agreement(response, response, 0.4, 0.4, -REFERENCE)
    with pytest.raises(ValueError):
        agree(response, response, cycles=0)
    with pytest.raises(ValueError):
        agree("garbled", response)
    with pytest.raises(ValueError):
        agree(response, response, "garbled", 0.4)
    with pytest.raises(ValueError):
        agree(response, response, step_ps=0.0)


# ------------------------------------------------------------------------------
# Step cycle
# ------------------------------------------------------------------------------

def edge_trains(errors, step_at, shift=30e-12, path=80e-12):
    """ref edges with a late step from edge step_at on, and fb edges one period plus an error after each."""
    count = len(errors) + 1
    ref = np.arange(count) * PERIOD + path + np.where(np.arange(count) >= step_at, shift, 0.0)
    return ref, ref[:-1] + PERIOD + np.asarray(errors)


def test_step_cycle_and_errors():
    errors = 0.4e-12 + 1e-12 * np.arange(30)
    ref, fb = edge_trains(errors, 12)
    found_fb, found, index = step.step_errors(ref, fb, PERIOD, 12 * PERIOD + 30e-12, 30e-12)
    assert index == 11
    assert found == pytest.approx(errors, abs=1e-18)
    assert found_fb == pytest.approx(fb, abs=1e-18)

    # The fb edge of the step cycle comes just before the first late ref edge
    assert fb[index] < ref[12] < fb[index + 1]


def test_step_errors_sign():
    for error in (2e-12, -2e-12):
        ref, fb = edge_trains(np.full(20, error), 12)
        _, found, _ = step.step_errors(ref, fb, PERIOD, 12 * PERIOD + 30e-12, 30e-12)
        assert found == pytest.approx(np.full(20, error), abs=1e-18)


def test_step_not_found_fails():
    ref, fb = edge_trains(np.zeros(30), 100)
    with pytest.raises(ValueError, match="ref interval at the step"):
        step.step_errors(ref, fb, PERIOD, 12 * PERIOD + 30e-12, 30e-12)
    ref, fb = edge_trains(np.zeros(30), 12, shift=15e-12)
    with pytest.raises(ValueError, match="ref interval at the step"):
        step.step_errors(ref, fb, PERIOD, 12 * PERIOD + 30e-12, 30e-12)
    with pytest.raises(ValueError, match="both sides"):
        step.step_errors(ref, fb, PERIOD, 40 * PERIOD, 30e-12)


def test_settled_rejects_a_drifting_loop():
    calm = 0.4 + 0.01 * 0.5 ** np.arange(60)
    drift, lock = step.settled("test", calm)
    assert abs(drift) < 0.005 and lock == pytest.approx(0.4, abs=1e-3)
    with pytest.raises(ValueError, match="not in lock"):
        step.settled("test", 0.4 + 0.01 * np.arange(60))
    with pytest.raises(ValueError, match="not in lock"):
        step.settled("test", 0.4 + 0.8 * (-1.0) ** np.arange(60))


def test_settled_reads_only_the_last_cycles():
    errors = 0.4 + 0.01 * 0.5 ** np.arange(60)
    errors[:3] = np.nan
    assert step.settled("test", errors)[1] == pytest.approx(0.4, abs=1e-3)
    errors[-4] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        step.settled("test", errors)
    with pytest.raises(ValueError, match="16 needed"):
        step.settled("test", np.full(15, 0.4))


# ------------------------------------------------------------------------------
# Model step
# ------------------------------------------------------------------------------

KDL, ICP, C_LF, LOCK = 600e-12, 100e-6, 600e-15, 0.35
VCTRL = np.linspace(0.10, 0.60, 11)


def line_parameters(bias_tau=0.0):
    delay = {band: (1.3 ** band) * (PERIOD + KDL * (LOCK - VCTRL)) for band in model.BANDS}
    current = np.full(VCTRL.size, ICP)
    return model.Parameters(corner="tt", vdd=0.7, vctrl=VCTRL, delay=delay, up=current, down=current,
                            c_lf=C_LF, reset_delay=40e-12, sampler_offset=1e-12, vpre=0.48, vlo=0.154,
                            vhi=0.546, bias_tau=bias_tau)


def test_model_step_moves_the_line_by_beta_times_the_step_late():
    beta = ICP * KDL / C_LF
    before, after = step.model_step(line_parameters(), 0, REFERENCE, 30e-12, 40)
    assert before.size == step.MODEL_CYCLES and after.size == 40
    assert abs(before[-1]) < 0.01 and abs(after[0]) < 0.01
    assert after[1] == pytest.approx(beta * 30, rel=0.02)
    assert after[2] == pytest.approx(beta * 30 * (1 - beta), rel=0.03)


def test_model_step_with_a_lag_peaks_later_and_lower():
    _, prompt = step.model_step(line_parameters(), 0, REFERENCE, 30e-12, 40)
    _, lagging = step.model_step(line_parameters(bias_tau=2 * PERIOD), 0, REFERENCE, 30e-12, 40)
    assert int(np.argmax(prompt)) == 1
    assert int(np.argmax(lagging)) > 1
    assert np.max(lagging) < np.max(prompt)
    assert lagging[1] < 0.5 * prompt[1]


def test_model_step_out_of_reach_fails():
    with pytest.raises(ValueError, match="does not reach one period"):
        step.model_step(line_parameters(), 3, 0.4e9, 30e-12, 40)
    with pytest.raises(ValueError, match="after"):
        step.model_step(line_parameters(), 0, REFERENCE, 30e-12, 0)
