# ------------------------------------------------------------------------------
# test_pi_measure.py  known answers for the pi measurements
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "pi"))
from pi_measure import code_steps, dnl_inl_lsb, duty_pct, read_measures  # noqa: E402

PERIOD = 312.5e-12
LSB = PERIOD / 64


def ideal(offset=100e-12):
    return (offset + np.arange(64) * LSB) % PERIOD


# ------------------------------------------------------------------------------
# Steps, dnl and inl
# ------------------------------------------------------------------------------

def test_ideal_phases_give_zero():
    dnl, inl = dnl_inl_lsb(ideal(), PERIOD)
    assert dnl < 1e-9 and inl < 1e-9


def test_wrap_step_is_counted():
    phases = ideal()
    phases[63] -= 0.4 * LSB
    steps = code_steps(phases, PERIOD) / LSB
    assert steps[62] == pytest.approx(0.6)
    assert steps[63] == pytest.approx(1.4)
    assert dnl_inl_lsb(phases, PERIOD)[0] == pytest.approx(0.4)


def test_one_late_code():
    phases = ideal()
    phases[10] += 0.3 * LSB
    dnl, inl = dnl_inl_lsb(phases, PERIOD)
    assert dnl == pytest.approx(0.3)
    assert inl == pytest.approx(0.3 - 0.3 / 64)


def test_alternating_steps_are_half_an_lsb():
    phases = ideal()
    phases[1::2] -= 0.5 * LSB
    assert dnl_inl_lsb(phases, PERIOD)[0] == pytest.approx(0.5)


@pytest.mark.parametrize("late, early", [(20, 40), (40, 20)])
def test_worst_code_in_either_order(late, early):
    phases = ideal()
    phases[late] += 0.2 * LSB
    phases[early] -= 0.35 * LSB
    assert dnl_inl_lsb(phases, PERIOD)[0] == pytest.approx(0.35)


def test_reversed_codes_fail_the_limit():
    assert dnl_inl_lsb(ideal()[::-1], PERIOD)[0] > 1.0


def test_bad_phases_raise():
    with pytest.raises(ValueError):
        dnl_inl_lsb([1e-12], PERIOD)
    with pytest.raises(ValueError):
        dnl_inl_lsb([1e-12, float("nan"), 3e-12], PERIOD)


# ------------------------------------------------------------------------------
# Duty
# ------------------------------------------------------------------------------

def test_duty_and_swapped_edges():
    assert duty_pct(100e-12, 193.75e-12, PERIOD) == pytest.approx(30.0)
    assert duty_pct(193.75e-12, 100e-12, PERIOD) == pytest.approx(70.0)
    assert duty_pct(100e-12, 100e-12 - PERIOD + 156.25e-12, PERIOD) == pytest.approx(50.0)


# ------------------------------------------------------------------------------
# Logs
# ------------------------------------------------------------------------------

LOG = "tap0_rise           =   9.80113e-10\ndqs_rise            =   1.24208e-09\n"


def test_reads_measures():
    values = read_measures(LOG, ("tap0_rise", "dqs_rise"))
    assert values["dqs_rise"] == pytest.approx(1.24208e-9)


@pytest.mark.parametrize("log", [
    LOG.replace("dqs_rise", "dqs_late"),
    LOG + "Error: measure  dqs_rise  when(WHEN) : out of interval\n",
    LOG.replace("1.24208e-09", "garbled"),
    LOG.replace("1.24208e-09", "nan"),
    LOG + "doAnalyses: TRAN:  Timestep too small\n",
    "",
])
def test_bad_logs_raise(log):
    with pytest.raises(ValueError):
        read_measures(log, ("tap0_rise", "dqs_rise"))
