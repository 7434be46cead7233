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


def code_at(schedule, time):
    code = schedule[0][1]
    for when, value in schedule:
        if when <= time:
            code = value
    return code


def strobe(duty, schedule, stop, insertion):
    """Edges of a strobe whose rise follows tap k of its code by insertion + (code % 8) T/64, with the duty
    of the code in place over the whole window of its slices: from half a period before tap k rises to
    past tap k + 5; any other pulse reads 0%."""
    rises, falls = [], []
    for cycle in range(int(stop / PERIOD) + 1):
        for k in range(8):
            launch = cycle * PERIOD + TAP0 + k * PERIOD / 8
            window = [code_at(schedule, time) for time in np.linspace(launch - PERIOD / 2, launch + 0.7 * PERIOD, 50)]
            if len(set(window)) == 1 and window[0] // 8 == k:
                code = window[0]
                rises.append(launch + insertion + (code % 8) * PERIOD / 64)
                falls.append(rises[-1] + duty[code] / 100 * PERIOD)
    order = np.argsort(rises)
    return np.array(rises)[order], np.array(falls)[order]


def test_every_code_reads_its_own_settled_pulse():
    duty = load()
    schedule, stop, launches = duty.sweep(TAP0)
    assert sorted(duty.CODES) == list(range(0, 64, 4))
    wanted = {code: 50 + (code % 8) / 4 - (code // 8) / 8 for code in duty.CODES}
    for insertion in (0.38 * PERIOD, 0.5 * PERIOD, 0.66 * PERIOD):
        rises, falls = strobe(wanted, schedule, stop, insertion)
        found = matching.launched_duties(rises, falls, launches)
        assert found[:-1] == pytest.approx([wanted[code] for code in duty.CODES], abs=1e-9)
        assert found[-1] == pytest.approx(wanted[duty.CODES[-1]], abs=1e-9)
    assert stop > launches[-1] + PERIOD


def test_no_code_changes_before_the_trim_is_read():
    duty = load()
    schedule, _, _ = duty.sweep(TAP0)
    assert schedule[1][0] > matching.stop_time(TAP0)
