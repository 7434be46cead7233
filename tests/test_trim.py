# ------------------------------------------------------------------------------
# test_trim.py  vctrl trim of the line to one period
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from retime_tap import trim

PERIOD = 312.5e-12
NAMES = ["tap0"] + [f"tap{k}" for k in range(1, 8)] + ["fb"]


def line(vctrl, stage=40e-12, gain=-200e-12, extra=None):
    """Edges of a line whose every stage delay falls by gain per volt; one stage may be off."""
    delay = stage + gain * (vctrl - 0.35)
    offsets = np.zeros(8) if extra is None else np.asarray(extra)
    times = 100e-12 + np.concatenate(([0.0], np.cumsum(delay + offsets)))
    return {name: float(time) for name, time in zip(NAMES, times)}


def test_trim_known_answer():
    # 8 stages of 40 ps - 200 ps/V (v - 0.35) give one period at v = 0.35 + 7.5 ps / 1.6 ns/V
    low, high = (0.32, line(0.32)), (0.36, line(0.36))
    found = trim.one_period(low, high, PERIOD)
    assert found.vctrl == pytest.approx(0.35 + 7.5e-12 / 1.6e-9, abs=1e-9)
    assert found.edges["fb"] - found.edges["tap0"] == pytest.approx(PERIOD, abs=1e-18)
    assert 0 < found.share < 1
    # the same bracket given high first gives the same trim
    assert trim.one_period(high, low, PERIOD).vctrl == pytest.approx(found.vctrl, abs=1e-12)


def test_spacings_pick_out_one_long_stage():
    extra = [0, 0, 0, 2e-12, 0, 0, 0, 0]
    found = trim.one_period((0.32, line(0.32, extra=extra)), (0.36, line(0.36, extra=extra)), PERIOD)
    errors = trim.spacings(found.edges, NAMES, PERIOD)
    assert int(np.argmax(np.abs(errors))) == 3
    assert errors[3] == pytest.approx(1.75e-12, abs=1e-15)
    assert errors.sum() == pytest.approx(0.0, abs=1e-18)


def test_a_bracket_that_misses_the_period_or_an_edge_fails():
    with pytest.raises(ValueError, match="not around"):
        trim.one_period((0.36, line(0.36)), (0.40, line(0.40)), PERIOD)
    with pytest.raises(ValueError, match="spans"):
        trim.one_period((0.10, line(0.10)), (0.60, line(0.60)), PERIOD)
    with pytest.raises(ValueError, match="equal"):
        trim.one_period((0.32, line(0.32)), (0.32, line(0.36)), PERIOD)
    partial = line(0.36)
    del partial["tap5"]
    with pytest.raises(ValueError, match="different edges"):
        trim.one_period((0.32, line(0.32)), (0.36, partial), PERIOD)
    with pytest.raises(ValueError, match="rise in order"):
        trim.spacings({**line(0.35), "tap4": 0.0}, NAMES, PERIOD)
