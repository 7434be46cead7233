# ------------------------------------------------------------------------------
# test_interpolator.py  known answers for the code phase measurements
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from retime_tap import interpolator

PERIOD = 312.5e-12
LSB    = PERIOD / 64


def ideal(offset=100e-12):
    return (offset + np.arange(64) * LSB) % PERIOD


# ------------------------------------------------------------------------------
# Steps and DNL
# ------------------------------------------------------------------------------

def test_ideal_codes_give_zero():
    assert interpolator.dnl_lsb(ideal(), PERIOD) < 1e-9
    assert interpolator.inl_lsb(ideal(), PERIOD) < 1e-9


def test_steps_add_up_to_one_period_across_the_wrap():
    steps = interpolator.code_steps(ideal(300e-12), PERIOD)
    assert steps.sum() == pytest.approx(PERIOD)
    assert np.allclose(steps, LSB)


def test_wrap_step_counts():
    phases = ideal()
    phases[63] -= 0.4 * LSB
    steps = interpolator.code_steps(phases, PERIOD) / LSB
    assert steps[62] == pytest.approx(0.6)
    assert steps[63] == pytest.approx(1.4)
    assert interpolator.dnl_lsb(phases, PERIOD) == pytest.approx(0.4)


def test_one_late_code_gives_its_own_shift():
    phases = ideal()
    phases[10] += 0.3 * LSB
    assert interpolator.dnl_lsb(phases, PERIOD) == pytest.approx(0.3)


def test_step_of_twice_the_lsb_is_one_lsb_of_dnl():
    phases = ideal()
    phases[33:] += LSB
    phases[34:] -= LSB
    assert interpolator.dnl_lsb(phases, PERIOD) == pytest.approx(1.0)


@pytest.mark.parametrize("late, early", [(20, 40), (40, 20)])
def test_worst_code_in_either_order(late, early):
    phases = ideal()
    phases[late] += 0.2 * LSB
    phases[early] -= 0.35 * LSB
    assert interpolator.dnl_lsb(phases, PERIOD) == pytest.approx(0.35)


def test_backward_step_is_more_than_one_lsb():
    phases = ideal()
    phases[5] -= 1.5 * LSB
    assert interpolator.code_steps(phases, PERIOD)[4] / LSB == pytest.approx(-0.5)
    assert interpolator.dnl_lsb(phases, PERIOD) == pytest.approx(1.5)


def test_codes_of_twice_the_lsb_show_in_the_wrap_step():
    phases = (100e-12 + np.arange(64) * 2 * LSB) % PERIOD
    steps = interpolator.code_steps(phases, PERIOD)
    assert steps.sum() == pytest.approx(PERIOD)
    assert interpolator.dnl_lsb(phases, PERIOD) > 60


# ------------------------------------------------------------------------------
# INL from the best straight line
# ------------------------------------------------------------------------------

def test_inl_of_a_bow():
    bow = 0.4 * LSB * np.sin(np.pi * np.arange(64) / 63)
    phases = ideal() + bow
    inl = interpolator.inl_lsb(phases, PERIOD)
    assert 0.2 < inl < 0.4


def test_inl_ignores_a_uniform_gain_error():
    phases = 50e-12 + np.arange(64) * LSB * 0.9
    assert interpolator.inl_lsb(phases, PERIOD) < 1e-9


def test_inl_of_one_late_code():
    phases = ideal()
    phases[20] += 0.5 * LSB
    assert interpolator.inl_lsb(phases, PERIOD) == pytest.approx(0.5, abs=0.02)


# ------------------------------------------------------------------------------
# Edges launched by the taps
# ------------------------------------------------------------------------------

def test_first_edge_after_each_launch():
    edges = np.array([12, 30, 45, 61]) * 1e-12
    found = interpolator.launched_edges(edges, np.array([40, 10, 50]) * 1e-12, 20e-12)
    assert np.allclose(found, np.array([45, 12, 61]) * 1e-12)


def test_an_edge_at_the_launch_belongs_to_the_one_before():
    found = interpolator.launched_edges([10e-12, 25e-12], [10e-12], 20e-12)
    assert found[0] == pytest.approx(25e-12)


def test_launch_without_an_edge_within_a_period_fails():
    with pytest.raises(ValueError, match="launch at 30.00 ps"):
        interpolator.launched_edges([12e-12, 55e-12], [10e-12, 30e-12], 20e-12)
    with pytest.raises(ValueError):
        interpolator.launched_edges([12e-12], [20e-12], 20e-12)


def test_garbled_edges_fail():
    with pytest.raises(ValueError):
        interpolator.launched_edges([5e-12, np.nan], [0.0], 10e-12)
    with pytest.raises(ValueError):
        interpolator.launched_edges([15e-12, 5e-12], [0.0], 10e-12)
    with pytest.raises(ValueError):
        interpolator.code_steps([], PERIOD)


# ------------------------------------------------------------------------------
# Quarter-period code
# ------------------------------------------------------------------------------

def test_delay_after_takes_the_latest_start():
    starts = np.array([0, 312.5, 625]) * 1e-12
    assert interpolator.delay_after(starts, 700e-12, PERIOD) == pytest.approx(75e-12)


def test_delay_after_needs_a_start_within_a_period():
    with pytest.raises(ValueError):
        interpolator.delay_after([0.0], 400e-12, PERIOD)
    with pytest.raises(ValueError):
        interpolator.delay_after([500e-12], 400e-12, PERIOD)


@pytest.mark.parametrize("share, lsb", [(0.25, 0.0), (0.25 + 1 / 64, 1.0), (0.25 - 2 / 64, 2.0),
                                        (0.75, 32.0), (0.25 + 1.0, 0.0)])
def test_quarter_error(share, lsb):
    assert interpolator.quarter_error_lsb(share) == pytest.approx(lsb)


@pytest.mark.parametrize("shift, error", [(0.4, 0.4), (-0.3, -0.3)])
def test_code16_from_code0(shift, error):
    phases = ideal(280e-12)
    phases[16] += shift * LSB
    assert interpolator.offset_from_code0_lsb(phases, PERIOD) == pytest.approx(error)
    phases = ideal(280e-12)
    phases[0] -= shift * LSB
    assert interpolator.offset_from_code0_lsb(phases, PERIOD) == pytest.approx(error)


# ------------------------------------------------------------------------------
# Strobe zero calibration
# ------------------------------------------------------------------------------

def test_calibration_offset_known_answer():
    assert interpolator.calibration_offset([1] * 20 + [0] * 32 + [1] * 12) == 20
    assert interpolator.calibration_offset([0] * 5 + [1] * 31 + [0] * 28) == 36


def test_calibration_offset_both_orders():
    decisions = [1] * 20 + [0] * 32 + [1] * 12
    inverted = [1 - read for read in decisions]
    assert interpolator.calibration_offset(decisions) == 20
    assert interpolator.calibration_offset(inverted) == 52


@pytest.mark.parametrize("decisions", [
    [0] * 64,
    [1] * 64,
    [1] * 10 + [0] * 10 + [1] * 10 + [0] * 34,
    [1] * 36 + [0] * 28,
    [1] * 28 + [0] * 36,
])
def test_calibration_offset_refused_sweeps(decisions):
    assert interpolator.calibration_offset(decisions) is None


def test_calibration_offset_edges_of_the_half_window():
    assert interpolator.calibration_offset([1] * 29 + [0] * 35) == 29
    assert interpolator.calibration_offset([1] * 35 + [0] * 29) == 35


@pytest.mark.parametrize("decisions", [[1] * 32 + [0] * 31, [1] * 32 + [0] * 31 + [2], [1] * 32 + [0] * 31 + [None],
                                       [1] * 32 + [0] * 31 + [0.5]])
def test_calibration_offset_garbled_fails(decisions):
    with pytest.raises(ValueError):
        interpolator.calibration_offset(decisions)


def test_signed_quarter_error_known_answer():
    assert interpolator.signed_quarter_error_lsb(0.25 + 1 / 64) == pytest.approx(1.0)
    assert interpolator.signed_quarter_error_lsb(0.25 - 2 / 64) == pytest.approx(-2.0)
    assert interpolator.signed_quarter_error_lsb(1.25 + 0.5 / 64) == pytest.approx(0.5)
