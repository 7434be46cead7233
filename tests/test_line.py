# ------------------------------------------------------------------------------
# test_line.py  line stimulus, delay fits and lock points
# ------------------------------------------------------------------------------

import re
from pathlib import Path

import numpy as np
import pytest

from retime_tap import line, spice

PS = 1e-12
R = 6.2e3
D0 = 120 * PS
Q = 1.5e-14
VCTRL = np.array([0.20, 0.275, 0.35, 0.425, 0.50])


def current(vctrl):
    return vctrl / R + 0.35 / (8 * R)


def delay(vctrl):
    return D0 + Q / current(vctrl)


# ------------------------------------------------------------------------------
# Stimulus written exactly
# ------------------------------------------------------------------------------

def test_period_written_exactly():
    period = 1 / 2.4e9
    source = next(text for text in line.levels(0, 16, None, period=period) if text.startswith("Vck"))
    numbers = re.search(r"pulse\((.*)\)", source).group(1).split()
    assert float(numbers[-1]) == pytest.approx(period, rel=1e-14, abs=0)
    assert float(numbers[-2]) == pytest.approx(period / 2 - line.EDGE, rel=1e-13, abs=0)


def test_arm_time_written_exactly():
    arm_at = 4.6 / 2.4e9
    source = next(text for text in line.levels(1, 0, arm_at) if text.startswith("Varm"))
    assert float(source.split()[5]) == pytest.approx(arm_at, rel=1e-14, abs=0)


def test_open_loop_deck_loads_icp_with_the_pump(tmp_path):
    corner = spice.Corner("tt", 0.7, 25.0, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    deck = line.open_loop_deck(corner, 2, 0.35, 1 / 2.4e9)
    assert re.search(r"(?m)^xcp up upb dn dnb icp preset vpre vctrl vdd 0 pump$", deck)
    assert re.search(r"(?m)^xkdec band0 band1 kt0 kt1 kt2 vdd 0 banddec$", deck)
    assert re.search(r"(?m)^xrb vctrl ibias kt0 kt1 kt2 vbn vbp icp_rb vdd 0 rbias$", deck)
    held = [text for text in deck.splitlines() if re.match(r"(?i)^[vi]\S*\s+(icp\S*\s+0|0\s+icp\S*)\s", text)]
    assert held == []
    assert "Vicp icp_rb icp 0" in deck
    assert re.search(r"(?m)^Vband0 l_band0 0 \{0\*vdd\}$", deck)
    assert re.search(r"(?m)^Vband1 l_band1 0 \{1\*vdd\}$", deck)


def test_open_loop_deck_reads_the_fifth_edge_on_the_loop_capacitor(tmp_path):
    corner = spice.Corner("tt", 0.7, 25.0, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    deck = line.open_loop_deck(corner, 1, 0.3, 1 / 2.4e9)
    assert line.CYCLES == 4
    assert re.search(r"(?m)^meas tran e0 when v\(ref\)=0\.3500 rise=5$", deck)
    assert re.search(r"(?m)^meas tran e1 when v\(tap1\)=0\.3500 rise=1 td=\$&e0$", deck)
    assert re.search(r"(?m)^meas tran e8 when v\(fb\)=0\.3500 rise=1 td=\$&e7$", deck)
    assert re.search(r"(?m)^let delay = e8 - e0$", deck)
    # every stage of the line is one hop, in order
    hops = re.findall(r"(?m)^meas tran e(\d) when v\((\w+)\)", deck)
    assert hops == [(str(index), node) for index, node in enumerate(line.CHAIN)]
    assert line.CHAIN[0] == "ref" and line.CHAIN[-1] == "fb" and len(line.CHAIN) == 9
    assert re.search(r"(?m)^Clf vctrl 0 \{520f\*cap_scale\}$", deck)


# ------------------------------------------------------------------------------
# Loop capacitor
# ------------------------------------------------------------------------------

def test_loop_capacitor_from_the_filter_deck(tmp_path):
    assert line.loop_capacitor_ff() == pytest.approx(520)
    deck = tmp_path / "lf.sp"
    deck.write_text(".subckt lf vctrl vss\nClf vctrl vss {500f*cap_scale}\n.ends lf\n")
    assert line.loop_capacitor_ff(deck) == pytest.approx(500)
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=0.665\n.param res_scale=1.2\n.param cap_scale=1.2\n")
    corner = spice.Corner("ss", 0.665, 125.0, header, tmp_path / "cells.spice", tmp_path)
    assert line.loop_capacitor(corner) == pytest.approx(540e-15)


@pytest.mark.parametrize("text", [
    ".subckt lf vctrl vss\n.ends lf\n",
    ".subckt lf vctrl vss\nClf vctrl vss {600f*cap_scale}\nC2 vctrl vss {100f*cap_scale}\n.ends lf\n",
    ".subckt lf vctrl vss\nClf vctrl vss 600f\n.ends lf\n",
])
def test_garbled_loop_filter_fails(tmp_path, text):
    deck = tmp_path / "lf.sp"
    deck.write_text(text)
    with pytest.raises(spice.SimulationError, match="loop capacitors"):
        line.loop_capacitor_ff(deck)


def test_loop_capacitor_needs_cap_scale(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=0.665\n")
    corner = spice.Corner("ss", 0.665, 125.0, header, tmp_path / "cells.spice", tmp_path)
    with pytest.raises(spice.SimulationError, match="cap_scale"):
        line.loop_capacitor(corner)


# ------------------------------------------------------------------------------
# Corner header
# ------------------------------------------------------------------------------

def test_header_param(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ss\n.temp 125\n.param vdd=0.665\n.param res_scale=1.2\n.param cap_scale=0.8\n")
    assert line.header_param(header, "res_scale") == pytest.approx(1.2)
    assert line.header_param(header, "cap_scale") == pytest.approx(0.8)


def test_header_param_missing_or_repeated_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=0.7\n")
    with pytest.raises(spice.SimulationError):
        line.header_param(header, "res_scale")
    header.write_text(".param res_scale=1.0\n.param res_scale=1.2\n")
    with pytest.raises(spice.SimulationError):
        line.header_param(header, "res_scale")


# ------------------------------------------------------------------------------
# Fixed delay fit
# ------------------------------------------------------------------------------

def test_fixed_delay_fit_known_answer():
    fixed, charge = line.fixed_delay_fit(current(VCTRL), delay(VCTRL))
    assert fixed == pytest.approx(D0, rel=1e-9)
    assert charge == pytest.approx(Q, rel=1e-9)


def test_fixed_delay_fit_order_does_not_matter():
    order = [3, 0, 4, 1, 2]
    fixed, charge = line.fixed_delay_fit(current(VCTRL)[order], delay(VCTRL)[order])
    assert fixed == pytest.approx(D0, rel=1e-9) and charge == pytest.approx(Q, rel=1e-9)


@pytest.mark.parametrize("currents, delays", [
    ([1e-5, 2e-5], [3e-10, 2e-10]),
    ([1e-5, 2e-5, np.nan], [3e-10, 2e-10, 1.5e-10]),
    ([1e-5, 2e-5, 3e-5], [3e-10, 2e-10]),
    ([1e-5, 1e-5, 1e-5], [3e-10, 3e-10, 3e-10]),
    ([1e-5, -2e-5, 3e-5], [3e-10, 2e-10, 1e-10]),
    (["a", "b", "c"], [3e-10, 2e-10, 1e-10]),
])
def test_fixed_delay_fit_bad_input_fails(currents, delays):
    with pytest.raises(ValueError):
        line.fixed_delay_fit(currents, delays)


# ------------------------------------------------------------------------------
# Lock point
# ------------------------------------------------------------------------------

def test_lock_point_known_answer():
    target = 0.31
    period = delay(target)
    lock, slope = line.lock_point(VCTRL, delay(VCTRL), period)
    exact_slope = -Q / current(target) ** 2 / R
    assert lock == pytest.approx(target, abs=2e-3)
    assert slope == pytest.approx(exact_slope, rel=0.05)
    assert slope < 0


def test_lock_point_unsorted_input():
    period = delay(0.45)
    order = [4, 2, 0, 3, 1]
    lock, _ = line.lock_point(VCTRL[order], delay(VCTRL)[order], period)
    assert lock == pytest.approx(0.45, abs=2e-3)


def test_lock_point_outside_window_is_none():
    assert line.lock_point(VCTRL, delay(VCTRL), delay(0.19)) is None
    assert line.lock_point(VCTRL, delay(VCTRL), delay(0.51)) is None


def test_lock_point_bad_input_fails():
    with pytest.raises(ValueError):
        line.lock_point(VCTRL, delay(VCTRL)[:4], delay(0.3))
    with pytest.raises(ValueError):
        line.lock_point([0.2, 0.2, 0.3], [3e-10, 2.9e-10, 2e-10], 2.5e-10)
    with pytest.raises(ValueError):
        line.lock_point([0.2, np.nan, 0.3], [3e-10, 2.9e-10, 2e-10], 2.5e-10)


# ------------------------------------------------------------------------------
# Best band and interpolation
# ------------------------------------------------------------------------------

def test_best_band_deepest_in_either_order():
    assert line.best_band({0: 0.25, 1: 0.40, 2: None, 3: None}, 0.2, 0.5) == (1, pytest.approx(0.10))
    assert line.best_band({0: None, 1: 0.45, 2: 0.33, 3: 0.21}, 0.2, 0.5) == (2, pytest.approx(0.13))
    assert line.best_band({0: 0.33, 1: 0.45, 2: None, 3: 0.21}, 0.2, 0.5) == (0, pytest.approx(0.13))


def test_best_band_none_locks():
    assert line.best_band({0: None, 1: None}, 0.2, 0.5) is None


def test_interpolate():
    assert line.interpolate([0.2, 0.4], [10.0, 30.0], 0.25) == pytest.approx(15.0)
    assert line.interpolate([0.4, 0.2], [30.0, 10.0], 0.35) == pytest.approx(25.0)
    with pytest.raises(ValueError):
        line.interpolate([0.2, 0.4], [10.0, 30.0], 0.45)


def test_seconds_round_trip():
    for value in (1 / 2.4e9, 1 / 3.2e9, 4.6 / 2.4e9, 2e-12):
        assert float(line.seconds(value)) == pytest.approx(value, rel=1e-14, abs=0)


def test_levels_module_has_its_deck():
    assert Path(spice.ROOT / line.LEVELS[0]).is_file()


# ------------------------------------------------------------------------------
# rbias resistors
# ------------------------------------------------------------------------------

RBIAS = """.subckt rbias vctrl ibias band_t0 band_t1 band_t2 vbn vbp icp vdd vss
Rd1 vss rmid {250k*res_scale}
R1 a1 vss {6.2k*res_scale}
R2 a2 vss {62k*res_scale}
.ends
"""


def test_rbias_resistors_known_answer():
    assert line.rbias_resistors(RBIAS) == (pytest.approx(6.2e3), pytest.approx(62e3))
    swapped = RBIAS.replace("R1 a1 vss {6.2k", "R1 a1 vss {62k").replace("R2 a2 vss {62k", "R2 a2 vss {6.2k")
    assert line.rbias_resistors(swapped) == (pytest.approx(62e3), pytest.approx(6.2e3))


@pytest.mark.parametrize("text", [
    RBIAS.replace("R2 a2 vss {62k*res_scale}\n", ""),
    RBIAS.replace("{62k*res_scale}", "{62m*res_scale}"),
    RBIAS.replace("{6.2k*res_scale}", "{6.2k}"),
    RBIAS.replace(".subckt rbias", ".subckt other"),
    RBIAS.replace("R1 a1 vss {6.2k*res_scale}", "R1 a1 vss {6.2k*res_scale}\nR1 a1 vss {7k*res_scale}"),
])
def test_rbias_resistors_bad_netlist_fails(text):
    with pytest.raises(spice.SimulationError):
        line.rbias_resistors(text)


def test_rbias_resistors_ignore_other_cells():
    other = ".subckt spare a b vss\nR1 a1 vss {1k*res_scale}\nR2 a2 vss {2k*res_scale}\n.ends\n"
    assert line.rbias_resistors(other + RBIAS) == (pytest.approx(6.2e3), pytest.approx(62e3))
