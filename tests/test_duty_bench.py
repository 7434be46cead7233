# ------------------------------------------------------------------------------
# test_duty_bench.py  code sweep timing of bench duty
# ------------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from retime_tap import matching

BENCH = Path(__file__).resolve().parents[1] / "benches" / "duty" / "duty.py"
PERIOD = matching.PERIOD
TAP0 = 86e-12


def load():
    spec = importlib.util.spec_from_file_location("duty_bench", BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def strobe(duty, schedule, stop, offset=0.0, latency=0.0):
    """Edges of a strobe that rises RISE + code T/64 after tap0 in every cycle and stays high for its
    code's duty; a code takes effect latency after its change."""
    def code_at(base):
        for when, code in reversed(schedule):
            if when + latency <= base + code * PERIOD / 64:
                return code
        return schedule[0][1]
    rises, falls = [], []
    for cycle in range(int(stop / PERIOD) + 2):
        base = cycle * PERIOD + TAP0 + PERIOD / 2 + offset
        code = code_at(base)
        rises.append(base + code * PERIOD / 64)
        falls.append(rises[-1] + duty[code] / 100 * PERIOD)
    return np.array(rises), np.array(falls)


def test_every_code_reads_its_own_settled_pulse():
    duty = load()
    options, changes = duty.sweep(TAP0)
    wanted = {code: 50 + (code % 8) / 4 - (code // 8) / 8 for code in duty.CODES}
    for offset in (-20e-12, 0.0, 20e-12):
        rises, falls = strobe(wanted, options["schedule"], changes[-1], offset)
        found = matching.segment_duties(rises, falls, changes, settle=duty.SETTLE - PERIOD / 6)
        assert found == pytest.approx([wanted[code] for code in duty.CODES], abs=1e-9)
    assert options["trim_stop"] == changes[-1]
    assert options["schedule"][1][0] > matching.stop_time(TAP0)


def test_a_code_that_acts_late_is_still_read_settled():
    duty = load()
    options, changes = duty.sweep(TAP0)
    wanted = {code: 48 + code / 32 for code in duty.CODES}
    rises, falls = strobe(wanted, options["schedule"], changes[-1], latency=0.8 * PERIOD)
    found = matching.segment_duties(rises, falls, changes, settle=duty.SETTLE - PERIOD / 6)
    assert found == pytest.approx([wanted[code] for code in duty.CODES], abs=1e-9)
