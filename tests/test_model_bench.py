# ------------------------------------------------------------------------------
# test_model_bench.py  lock margin of the bench model scan
# ------------------------------------------------------------------------------

import importlib.util
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "benches" / "model"), str(ROOT)]
spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

PARAMS = SimpleNamespace(vdd=0.7)


def row(frequency, vctrl):
    return (frequency, 1, vctrl, 60e6)


def test_margin_near_the_top():
    margin, frequency = bench.lock_margin(PARAMS, [row(3.2e9, 0.35), row(2.4e9, 0.47)])
    assert margin == pytest.approx(0.03)
    assert frequency == 2.4e9


def test_margin_near_the_bottom_in_both_orders():
    rows = [row(3.2e9, 0.24), row(2.4e9, 0.44)]
    for ordered in (rows, rows[::-1]):
        margin, frequency = bench.lock_margin(PARAMS, ordered)
        assert margin == pytest.approx(0.04)
        assert frequency == 3.2e9


def test_lock_point_outside_the_window_is_negative():
    margin, _ = bench.lock_margin(PARAMS, [row(3.2e9, 0.52), row(2.4e9, 0.30)])
    assert margin == pytest.approx(-0.02)


def test_empty_scan_fails():
    with pytest.raises(ValueError):
        bench.lock_margin(PARAMS, [])
