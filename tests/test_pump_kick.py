# ------------------------------------------------------------------------------
# test_pump_kick.py  known answers for the pump kick measurement
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "pump"))
from kick import kick_record, later_edges  # noqa: E402

PERIOD = 312.5e-12


# ------------------------------------------------------------------------------
# Later switch edge
# ------------------------------------------------------------------------------

def test_later_edge_of_each_cycle_in_both_orders():
    starts = np.array([0.0, PERIOD, 2 * PERIOD])
    up = starts + np.array([40e-12, 10e-12, 25e-12])
    dn = starts + np.array([10e-12, 40e-12, 20e-12])
    assert later_edges(up, dn, starts, PERIOD) == pytest.approx(starts + np.array([40e-12, 40e-12, 25e-12]))
    assert later_edges(dn, up, starts, PERIOD) == pytest.approx(starts + np.array([40e-12, 40e-12, 25e-12]))


def test_missing_or_extra_edge_fails():
    starts = np.array([0.0, PERIOD])
    with pytest.raises(ValueError):
        later_edges([10e-12], [20e-12, PERIOD + 20e-12], starts, PERIOD)
    with pytest.raises(ValueError):
        later_edges([10e-12, 15e-12, PERIOD + 10e-12], [20e-12, PERIOD + 20e-12], starts, PERIOD)
    with pytest.raises(ValueError):
        later_edges([10e-12, PERIOD + 10e-12], [20e-12, float("nan")], starts, PERIOD)


# ------------------------------------------------------------------------------
# Kick and return
# ------------------------------------------------------------------------------

def record(kick, returns, offset_volts):
    """A vctrl that steps by kick at 1 ns and by each return a period later, over a still copy that drifts."""
    time = np.linspace(0, 4e-9, 4001)
    still = 0.35 + 1e3 * time * 1e-3
    vctrl = still + kick * (time >= 1e-9)
    for cycle, share in enumerate(returns, start=1):
        vctrl = vctrl + share * kick * (time >= 1e-9 + cycle * PERIOD)
    vdum = vctrl + offset_volts
    return time, vctrl, vdum, still


def test_kick_and_returned_share_with_sign():
    quiet = 0.9e-9 + PERIOD * np.arange(5)
    switch = 0.95e-9 + PERIOD * np.arange(3)
    for kick in (-0.012, 0.012):
        time, vctrl, vdum, still = record(kick, [-0.1, -0.05, -0.02], 0.002)
        found = kick_record(time, vctrl, vdum, still, switch, quiet)
        assert found.kick == pytest.approx(kick, rel=1e-9)
        assert found.returned == pytest.approx(0.17, abs=1e-9)
        assert found.steps == pytest.approx(np.array([-0.1, -0.05, -0.02]) * kick, rel=1e-6)
        assert found.offsets == pytest.approx(np.full(3, 0.002), abs=1e-12)


def test_growing_kick_gives_negative_share():
    time, vctrl, vdum, still = record(0.01, [0.04, 0.02, 0.0], 0.0)
    quiet = 0.9e-9 + PERIOD * np.arange(5)
    found = kick_record(time, vctrl, vdum, still, [1e-9], quiet)
    assert found.returned == pytest.approx(-0.06, abs=1e-9)


def test_no_kick_short_record_or_garbled_input_fails():
    time, vctrl, vdum, still = record(0.0, [], 0.0)
    quiet = 0.9e-9 + PERIOD * np.arange(5)
    with pytest.raises(ValueError):
        kick_record(time, vctrl, vdum, still, [1e-9], quiet)
    time, vctrl, vdum, still = record(0.01, [], 0.0)
    with pytest.raises(ValueError):
        kick_record(time, vctrl, vdum, still, [1e-9], quiet + 3e-9)
    with pytest.raises(ValueError):
        kick_record(time, vctrl, vdum[:-1], still, [1e-9], quiet)
    with pytest.raises(ValueError):
        kick_record(time, vctrl, vdum, still, [1e-9], quiet[:2])
