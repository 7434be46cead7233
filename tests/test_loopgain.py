# ------------------------------------------------------------------------------
# test_loopgain.py  loop margins and double injection against known answers
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest
from scipy.optimize import brentq

from retime_tap.loopgain import Margins, double_injection, margins, read_wrdata, worst
from retime_tap.spice import SimulationError

FREQUENCY = np.logspace(3, 11, 801)


def two_pole(frequency, gain, first, second):
    s = 1j * np.asarray(frequency)
    return gain / ((1 + s / first) * (1 + s / second))


# ------------------------------------------------------------------------------
# Margins
# ------------------------------------------------------------------------------

def test_single_pole():
    result = margins(FREQUENCY, 100 / (1 + 1j * FREQUENCY / 1e6))
    assert result.dc_gain_db == pytest.approx(40.0, abs=0.01)
    assert result.ugf_hz == pytest.approx(1e6 * math.sqrt(100 ** 2 - 1), rel=0.01)
    assert result.pm_deg == pytest.approx(180 - math.degrees(math.atan(math.sqrt(100 ** 2 - 1))), abs=0.2)


def test_two_poles_against_a_root_search():
    gain, first, second = 1000.0, 1e5, 1e8
    ugf = brentq(lambda f: abs(two_pole(f, gain, first, second)) - 1, 1e6, 1e10)
    phase = math.degrees(np.angle(two_pole(ugf, gain, first, second)))
    result = margins(FREQUENCY, two_pole(FREQUENCY, gain, first, second))
    assert result.ugf_hz == pytest.approx(ugf, rel=0.01)
    assert result.pm_deg == pytest.approx(180 + phase, abs=0.5)
    assert 40 < result.pm_deg < 60


def test_lowest_margin_of_two_crossings_in_either_order():
    # a notch takes |T| under one and back, so it crosses one three times
    base = two_pole(FREQUENCY, 1000.0, 1e5, 3e9)
    for centre, depth in ((1e7, 0.002), (3e6, 0.002)):
        s = 1j * FREQUENCY / centre
        notch = (s ** 2 + depth * s + 1) / (s ** 2 + 2 * s + 1)
        gain = base * notch
        level = np.log(np.abs(gain))
        downs = np.nonzero((level[:-1] > 0) & (level[1:] <= 0))[0]
        assert downs.size >= 2
        phases = [180 + math.degrees(np.unwrap(np.angle(gain))[k]) for k in downs]
        result = margins(FREQUENCY, gain)
        assert result.pm_deg == pytest.approx(min(phases), abs=3)


def test_positive_feedback_fails():
    with pytest.raises(SimulationError, match="not negative feedback"):
        margins(FREQUENCY, -two_pole(FREQUENCY, 1000.0, 1e5, 3e8))


def test_gain_under_one_fails():
    with pytest.raises(SimulationError, match="under one"):
        margins(FREQUENCY, two_pole(FREQUENCY, 0.5, 1e5, 3e8))


def test_no_crossing_fails():
    with pytest.raises(SimulationError, match="above one"):
        margins(FREQUENCY, two_pole(FREQUENCY, 1e9, 1e5, 3e8))


@pytest.mark.parametrize("frequency, gain", [
    (FREQUENCY[::-1], two_pole(FREQUENCY[::-1], 100.0, 1e5, 3e8)),
    (FREQUENCY, np.where(FREQUENCY > 1e8, np.nan, two_pole(FREQUENCY, 100.0, 1e5, 3e8))),
    (FREQUENCY[:-1], two_pole(FREQUENCY, 100.0, 1e5, 3e8)),
])
def test_garbled_records_fail(frequency, gain):
    with pytest.raises(SimulationError):
        margins(frequency, gain)


# ------------------------------------------------------------------------------
# Worst over the window
# ------------------------------------------------------------------------------

LOW_END = Margins(dc_gain_db=34.4, ugf_hz=5.5e8, pm_deg=84.8)
HIGH_END = Margins(dc_gain_db=55.6, ugf_hz=2.9e9, pm_deg=48.2)


@pytest.mark.parametrize("points", [[LOW_END, HIGH_END], [HIGH_END, LOW_END]])
def test_worst_takes_each_figure_from_its_own_point(points):
    result = worst(points)
    assert result.dc_gain_db == pytest.approx(34.4)
    assert result.pm_deg == pytest.approx(48.2)
    assert result.ugf_min_hz == pytest.approx(5.5e8)
    assert result.ugf_max_hz == pytest.approx(2.9e9)


def test_worst_of_margins_from_records():
    slow = margins(FREQUENCY, 100 / (1 + 1j * FREQUENCY / 1e6))
    fast = margins(FREQUENCY, two_pole(FREQUENCY, 1000.0, 1e6, 1e9))
    result = worst([fast, slow])
    assert result.ugf_min_hz == pytest.approx(slow.ugf_hz) and result.ugf_max_hz == pytest.approx(fast.ugf_hz)
    assert result.pm_deg == pytest.approx(fast.pm_deg) and result.dc_gain_db == pytest.approx(40.0, abs=0.01)


@pytest.mark.parametrize("points", [[], [LOW_END, None], [LOW_END, (30.0, 1e9)],
                                    [LOW_END, Margins(float("nan"), 1e9, 60.0)]])
def test_worst_of_a_missing_or_garbled_point_fails(points):
    with pytest.raises(SimulationError):
        worst(points)


# ------------------------------------------------------------------------------
# Double injection
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("forward, ratio", [(50 * np.exp(-1.2j), 3.0), (8 - 2j, 0.2 + 0.5j), (1000.0, 1e6)])
def test_double_injection_recovers_the_loaded_loop(forward, ratio):
    # driver of gain forward with its source impedance, load impedance ratio times it
    voltage_ratio = forward + 1 / ratio
    current_ratio = (forward + 1) * ratio
    injected = 1 / (1 + voltage_ratio)
    returned = -voltage_ratio * injected
    current = current_ratio / (1 + current_ratio)
    expected = forward * ratio / (1 + ratio)
    assert double_injection(returned, injected, current) == pytest.approx(expected, rel=1e-9)
    # the voltage injection alone is off by the impedance ratio
    if abs(ratio) < 10:
        assert abs(-returned / injected - expected) > 0.01 * abs(expected)


# ------------------------------------------------------------------------------
# wrdata files
# ------------------------------------------------------------------------------

def test_wrdata_columns(tmp_path):
    path = tmp_path / "gain.txt"
    frequency = np.array([1e3, 1e4, 1e5])
    rows = [[f, 1.0, 2.0, f, -3.0, 0.5] for f in frequency]
    np.savetxt(path, rows)
    read, (first, second) = read_wrdata(path, 2)
    assert np.allclose(read, frequency)
    assert np.allclose(first, 1 + 2j) and np.allclose(second, -3 + 0.5j)
    with pytest.raises(SimulationError, match="columns"):
        read_wrdata(path, 3)


def test_wrdata_missing_or_garbled(tmp_path):
    with pytest.raises(SimulationError):
        read_wrdata(tmp_path / "absent.txt", 1)
    path = tmp_path / "garbled.txt"
    path.write_text("1e3 1.0 nonsense\n")
    with pytest.raises(SimulationError):
        read_wrdata(path, 1)


# ------------------------------------------------------------------------------
# Bench bias: solver settings in order at each point
# ------------------------------------------------------------------------------

def bench_module():
    import importlib.util
    from pathlib import Path
    path = Path(__file__).resolve().parents[1] / "benches" / "rbias" / "loopgain.py"
    spec = importlib.util.spec_from_file_location("loopgain_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def fake_run(monkeypatch, solves):
    """spice.run that runs only the decks in solves; the (folder, deck) pairs it was given."""
    from retime_tap import spice
    tried = []

    def run(corner, name, text):
        tried.append((name, text))
        if text not in solves:
            raise SimulationError(f"{name}: Error: Transient op failed, timestep too small")
        return f"log of {text}"

    monkeypatch.setattr(spice, "run", run)
    return tried


def test_point_takes_the_first_setting_that_solves(monkeypatch):
    from retime_tap import spice
    tried = fake_run(monkeypatch, {"deck second", "deck third"})
    found = spice.run_first(None, "vbp_b0_4500", lambda setting: f"deck {setting}", ["first", "second", "third"])
    assert found == ("second", "vbp_b0_4500_s1", "log of deck second")
    assert tried == [("vbp_b0_4500", "deck first"), ("vbp_b0_4500_s1", "deck second")]


def test_point_that_no_setting_solves_fails(monkeypatch):
    from retime_tap import spice
    tried = fake_run(monkeypatch, set())
    with pytest.raises(SimulationError, match="no solver setting"):
        spice.run_first(None, "amp1_b0_3117", lambda setting: f"deck {setting}", ["first", "second"])
    assert [text for _, text in tried] == ["deck first", "deck second"]


def test_every_setting_keeps_the_same_shunt():
    module = bench_module()
    assert len(module.SOLVERS) >= 2 and all("rshunt=1e9" in solver for solver in module.SOLVERS)


# ------------------------------------------------------------------------------
# Bench bias: amp 2 broken at its pass devices
# ------------------------------------------------------------------------------

AMP2_NETLIST = """.subckt rbias vctrl vbn vdd vss
Npp2a a2 o2 npp2_1 vdd pmos_lvt l=20n nfin=8
Npp2b npp2_1 o2 vdd vdd pmos_lvt l=20n nfin=8
Npc2a vbn o2 npc2_1 vdd pmos_lvt l=20n nfin=8
.ends rbias
"""


def test_amp2_break_moves_the_pass_stack_only():
    lines = bench_module().broken_rbias(AMP2_NETLIST, "amp2").splitlines()
    assert lines[0].split()[:2] == [".subckt", "rbias_open"] and lines[0].split()[-2:] == ["o2", "o2_f"]
    assert [line.split()[2] for line in lines if line.startswith("Npp2")] == ["o2_f", "o2_f"]
    assert next(line for line in lines if line.startswith("Npc2a")).split()[2] == "o2"


def test_amp2_pass_device_off_o2_fails():
    netlist = AMP2_NETLIST.replace("Npp2b npp2_1 o2 ", "Npp2b npp2_1 a2 ")
    with pytest.raises(SimulationError, match="Npp2b"):
        bench_module().broken_rbias(netlist, "amp2")
