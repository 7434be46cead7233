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


# ------------------------------------------------------------------------------
# Step part
# ------------------------------------------------------------------------------

def test_identical_responses_agree():
    response = step_response(0.85)
    result = step.agreement(response, response.copy(), REFERENCE)
    assert result.difference_pct == 0
    assert result.bandwidth_pct == pytest.approx(0, abs=1e-6)
    assert result.step_error_pct == pytest.approx(0, abs=1e-6)
    assert result.transistor_hz == pytest.approx(closed_form_hz(0.85), rel=1e-4)


def test_step_part_is_a_share_of_the_transistor_peak_deviation():
    # peaks of 4.0 and 4.4 ps about the same settled error, 0.4 ps apart at the peak
    small, large = step_response(0.85, first=4.0), step_response(0.85, first=4.4)
    forward = step.agreement(small, large, REFERENCE)
    backward = step.agreement(large, small, REFERENCE)
    assert forward.difference_pct == pytest.approx(10.0, rel=1e-4)
    assert backward.difference_pct == pytest.approx(100 * 0.4 / 4.4, rel=1e-4)
    for result in (forward, backward):
        assert result.bandwidth_pct == pytest.approx(0, abs=1e-3)
        assert result.step_error_pct == result.difference_pct


def test_a_model_with_almost_no_response_fails_by_far():
    transistor = step_response(0.85, first=5.0)
    weak = step_response(0.85, first=0.5)
    result = step.agreement(transistor, weak, REFERENCE)
    assert result.difference_pct == pytest.approx(90.0, rel=1e-4)
    assert result.step_error_pct >= 90.0


def test_build_up_of_the_transistor_counts_in_the_step_part():
    # transistor: 1.0 and 2.5 ps before its 4.0 ps peak; model: peak in the first cycle, same decay
    transistor = step_response(0.85, build=(1.0, 2.5))
    prompt = step_response(0.85)
    result = step.agreement(transistor, prompt, REFERENCE)
    expected = np.max(np.abs(prompt - transistor)) / 4.0 * 100
    assert expected == pytest.approx((4.0 - 1.0) / 4.0 * 100)
    assert result.difference_pct == pytest.approx(expected, rel=1e-4)
    assert result.model_hz == pytest.approx(closed_form_hz(0.85), rel=1e-4)
    assert result.bandwidth_pct == pytest.approx(0, abs=1e-3)


def test_settled_error_is_the_fitted_final_value_not_the_last_cycle():
    # a slow decay still 0.07 ps from its final value at cycle 39, and a model 0.2 ps off throughout
    transistor = step_response(0.90)
    assert transistor[-1] - 0.4 > 0.05
    result = step.agreement(transistor, transistor + 0.2, REFERENCE)
    assert result.difference_pct == pytest.approx(0.2 / 4.0 * 100, rel=1e-4)

    fitted = step.fit_response("transistor", transistor, REFERENCE)
    assert fitted.settled_ps == pytest.approx(0.4, abs=1e-6)
    assert fitted.deviation_ps == pytest.approx(4.0, rel=1e-6)
    assert fitted.peak == 1


def test_negative_responses_use_the_size_of_the_deviation():
    transistor = step_response(0.85, first=-4.0, final=-0.3)
    model_ps = step_response(0.85, first=-3.0, final=-0.3)
    assert step.agreement(transistor, model_ps, REFERENCE).difference_pct == pytest.approx(25.0, rel=1e-4)


# ------------------------------------------------------------------------------
# Bandwidth part
# ------------------------------------------------------------------------------

def test_bandwidth_part_taken_when_larger():
    transistor, modelled = step_response(0.85), step_response(0.70)
    difference = np.max(np.abs(modelled - transistor)) / 4.0 * 100
    forward = step.agreement(transistor, modelled, REFERENCE)
    backward = step.agreement(modelled, transistor, REFERENCE)

    # Relative to the transistor loop, so the two orders differ
    assert forward.bandwidth_pct == pytest.approx((closed_form_hz(0.70) / closed_form_hz(0.85) - 1) * 100, rel=1e-3)
    assert backward.bandwidth_pct == pytest.approx((1 - closed_form_hz(0.85) / closed_form_hz(0.70)) * 100, rel=1e-3)
    for result in (forward, backward):
        assert result.difference_pct == pytest.approx(difference, rel=1e-4)
        assert result.bandwidth_pct > result.difference_pct
        assert result.step_error_pct == result.bandwidth_pct


def test_step_part_taken_when_larger():
    transistor = step_response(0.85)
    shifted = step_response(0.85, final=1.2)
    for first, second in ((transistor, shifted), (shifted, transistor)):
        result = step.agreement(first, second, REFERENCE)
        assert result.difference_pct == pytest.approx(20.0, rel=1e-4)
        assert result.bandwidth_pct < 0.01
        assert result.step_error_pct == result.difference_pct


def test_only_the_compared_cycles_count():
    transistor = np.concatenate((step_response(0.85), [50.0]))
    modelled = np.concatenate((step_response(0.85), [-50.0]))
    assert step.agreement(transistor, modelled, REFERENCE).step_error_pct == pytest.approx(0, abs=1e-6)


# ------------------------------------------------------------------------------
# Garbled records
# ------------------------------------------------------------------------------

def test_missing_cycles_fail():
    response = step_response(0.85)
    with pytest.raises(ValueError, match="39 cycles, 40 needed"):
        step.agreement(response, response[:39], REFERENCE)
    with pytest.raises(ValueError, match="39 cycles, 40 needed"):
        step.agreement(list(response[:39]), response, REFERENCE)


def test_missing_edge_pair_fails():
    response, modelled = step_response(0.85), step_response(0.85)
    modelled[12] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        step.agreement(response, modelled, REFERENCE)
    with pytest.raises(ValueError, match="NaN"):
        step.agreement(modelled, response, REFERENCE)


def test_flat_responses_fail():
    with pytest.raises(ValueError, match="transistor response has no step decay"):
        step.agreement(np.full(40, 0.4), step_response(0.85), REFERENCE)
    with pytest.raises(ValueError, match="model response has no step decay"):
        step.agreement(step_response(0.85), np.full(40, 0.4), REFERENCE)


def test_bad_arguments_fail():
    response = step_response(0.85)
    with pytest.raises(ValueError):
        step.agreement(response, response, -REFERENCE)
    with pytest.raises(ValueError):
        step.agreement(response, response, REFERENCE, cycles=0)
    with pytest.raises(ValueError):
        step.agreement("garbled", response, REFERENCE)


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
