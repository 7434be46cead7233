# ------------------------------------------------------------------------------
# test_vwin_measure.py  known answers for the window flag margins
# ------------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "vwin"))
from vwin_measure import offset_sigma, trip_margins  # noqa: E402


# ------------------------------------------------------------------------------
# Offset sigma
# ------------------------------------------------------------------------------

def test_equal_gm_adds_pair_and_load():
    expected = math.sqrt(2 * 0.015 ** 2 / 32 + 2 * 0.015 ** 2 / 16)
    assert offset_sigma(40e-6, 40e-6, 32, 16) == pytest.approx(expected, rel=1e-12)
    assert offset_sigma(40e-6, 40e-6, 32, 16) == pytest.approx(6.495e-3, abs=1e-6)


def test_load_term_scales_with_gm_ratio_and_order_matters():
    weak_load = offset_sigma(40e-6, 20e-6, 32, 16)
    strong_load = offset_sigma(20e-6, 40e-6, 32, 16)
    assert weak_load == pytest.approx(4.593e-3, abs=1e-6)
    assert strong_load == pytest.approx(11.25e-3, abs=1e-6)


def test_fins_and_gm_must_be_positive_numbers():
    for bad in ((0, 40e-6, 32, 16), (40e-6, 40e-6, 0, 16), (40e-6, float("nan"), 32, 16),
                (40e-6, 40e-6, 32, None), (40e-6, "4e-5", 32, 16)):
        with pytest.raises(ValueError):
            offset_sigma(*bad)


# ------------------------------------------------------------------------------
# Trip margins
# ------------------------------------------------------------------------------

def test_margins_in_sigma_on_each_side():
    margins = trip_margins(0.17, 0.53, 0.005, 0.010, 0.70)
    assert margins["lo_outside_sigma"] == pytest.approx(6.0)
    assert margins["hi_outside_sigma"] == pytest.approx(3.0)
    assert margins["lo_lock_sigma"] == pytest.approx(16.0)
    assert margins["hi_lock_sigma"] == pytest.approx(8.0)


def test_trip_inside_the_window_is_negative():
    margins = trip_margins(0.206, 0.49, 0.018, 0.018, 0.735)
    assert margins["lo_outside_sigma"] < 0
    assert margins["hi_outside_sigma"] < 0


def test_swapped_or_missing_trips_fail():
    with pytest.raises(ValueError):
        trip_margins(0.55, 0.15, 0.005, 0.005, 0.70)
    with pytest.raises(ValueError):
        trip_margins(float("nan"), 0.55, 0.005, 0.005, 0.70)
    with pytest.raises(ValueError):
        trip_margins(0.15, 0.55, 0.0, 0.005, 0.70)
