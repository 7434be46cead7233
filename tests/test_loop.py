# ------------------------------------------------------------------------------
# test_loop.py  stimulus timing of the loop bench
# ------------------------------------------------------------------------------

import importlib.util
import re
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parents[1] / "benches" / "loop" / "loop.py"


def load(monkeypatch, frequency):
    monkeypatch.setenv("LOOP_FREQUENCY_HZ", repr(frequency))
    spec = importlib.util.spec_from_file_location(f"loop_{frequency:g}", BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def source(lines, name):
    found = [line for line in lines if line.split()[0] == name]
    assert len(found) == 1, f"{name} appears {len(found)} times"
    return re.search(r"\((.*)\)", found[0]).group(1).split()


@pytest.mark.parametrize("frequency", [2.4e9, 3.2e9])
def test_clock_period_is_exact(monkeypatch, frequency):
    loop = load(monkeypatch, frequency)
    pulse = source(loop.stimulus(1), "Vck")
    period, high, edge = float(pulse[6]), float(pulse[5]), float(pulse[3])
    # 90 cycles at four significant digits would drift 3 ps at 2.4 GHz
    assert period == pytest.approx(1 / frequency, abs=1e-24)
    assert high + edge == pytest.approx(0.5 / frequency, abs=1e-24)


def test_preset_falls_before_arm_rises(monkeypatch):
    loop = load(monkeypatch, 2.4e9)
    lines = loop.stimulus(2)
    preset = [float(value) for value in source(lines, "Vpreset")[0::2]]
    arm = [float(value) for value in source(lines, "Varm")[0::2]]
    assert preset[1] == pytest.approx(4.1 / 2.4e9, abs=1e-22)
    assert arm[1] == pytest.approx(4.6 / 2.4e9, abs=1e-22)
    assert preset[2] < arm[1]


def test_band_and_code_levels(monkeypatch):
    loop = load(monkeypatch, 3.2e9)
    lines = loop.stimulus(2)
    level = {line.split()[0]: line.split()[-1] for line in lines if line.startswith("V")}
    assert level["Vband0"] == "{0*vdd}" and level["Vband1"] == "{1*vdd}"
    code = [int(level[f"Vcode{k}"][1]) for k in range(6)]
    assert sum(bit << k for k, bit in enumerate(code)) == 16


def test_hold_keeps_preset_and_disarms(monkeypatch):
    loop = load(monkeypatch, 3.2e9)
    level = {line.split()[0]: line.split()[-1] for line in loop.stimulus(0, hold=True) if line.startswith("V")}
    assert level["Vpreset"] == "{vdd}" and level["Varm"] == "0"
