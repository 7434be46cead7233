# ------------------------------------------------------------------------------
# test_matching.py  loaded line decks, trim points and worst picking
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from retime_tap import matching, spice

PS = 1e-12
PERIOD = matching.PERIOD


def edges(vctrl, extra=None, start=400e-12):
    """ref and chain edges of a line of 8 stages, each 40 ps - 200 ps/V (vctrl - 0.35); one stage may be off."""
    stage = 40 * PS - 200 * PS * (vctrl - 0.35)
    offsets = np.zeros(8) if extra is None else np.asarray(extra)
    times = start + np.concatenate(([0.0], np.cumsum(stage + offsets)))
    found = {name: float(time) for name, time in zip(matching.CHAIN, times)}
    return found | {"ref": start - 1 * PS}


def point(vctrl, extra=None):
    return matching.Point(vctrl, edges(vctrl, extra))


def log_of(prefix, found):
    return "\n".join(f"{prefix}_{name} = {value:.6e}" for name, value in found.items())


# ------------------------------------------------------------------------------
# Deck text
# ------------------------------------------------------------------------------

def test_routes_take_every_route_capacitor_to_ground():
    text = "xa a b vss blk\nCw_ref     ref     vss {1.5f*cap_scale}\nCw_tap0 tap0 vss {1.5f*cap_scale}\n"
    assert matching.routes(text) == ["Cw_ref     ref     0 {1.5f*cap_scale}", "Cw_tap0 tap0 0 {1.5f*cap_scale}"]
    with pytest.raises(spice.SimulationError):
        matching.routes("xa a b vss blk\n")
    assert len(matching.routes()) >= 20


def test_code_sources_step_only_the_bits_that_change():
    lines = matching.code_sources([(0, 16), (1e-9, 20)])
    source = {row.split()[0]: row for row in lines}
    assert source["Vcode4"].endswith("{1*vdd}")
    assert source["Vcode0"].endswith("{0*vdd}")
    assert "pwl(0 {0*vdd} 1e-09 {0*vdd} 1.02e-09 {1*vdd})" in source["Vcode2"]
    assert all(f"Rcode{bit} l_code{bit} code{bit} 1k" in lines for bit in range(6))
    with pytest.raises(ValueError):
        matching.code_sources([(1e-9, 16)])


def test_circuit_loads_every_output_once():
    body = matching.circuit(1)
    assert sum(row.startswith("xpi ") for row in body) == 1
    assert sum(row.startswith("xts ") for row in body) == 1
    assert sum(row.startswith("xpfd ") for row in body) == 1
    assert not any(row.startswith("Vup") for row in body)
    assert any(row.startswith("Cw_tap7") for row in body)
    assert "Rck cksrc ck_in 200" in body


def test_seed_line_comes_before_the_header(tmp_path):
    header, netlist = tmp_path / "header.sp", tmp_path / "cells.spice"
    header.write_text(".option seed=1\n")
    netlist.write_text("")
    corner = spice.Corner("tt", 0.7, 25, header, netlist, tmp_path)
    text = matching.deck(corner, "title", "R1 a 0 1", tmp_path / "varied.spice", 7)
    assert text.index(".option seed=7") < text.index(str(header))
    assert str(tmp_path / "varied.spice") in text and str(netlist) not in text
    with pytest.raises(ValueError):
        matching.deck(corner, "title", "R1 a 0 1", tmp_path / "varied.spice", None)


def test_trim_control_predicts_the_second_point_and_runs_at_the_trim():
    corner = spice.Corner("tt", 0.7, 25, Path("h"), Path("n"), Path("."))
    lines = matching.trim_control(corner, 0.40, -0.5e-9, 90 * PS, trim_point=True, write_op=True)
    assert lines.count("reset") == 2
    assert lines.index("op") < lines.index(next(row for row in lines if row.startswith("tran")))
    assert "meas tran p1_fb when v(fb)=0.3500 rise=1 td=$&p1_tap7" in lines
    assert "meas tran pt_tap0 when v(tap0)=0.3500 rise=3" in lines
    assert "alterparam vctrl=$vsecond" in lines and "alterparam vctrl=$vtrim" in lines
    assert any(row.startswith("let vsecond = 0.400000 + 1.15 * move") for row in lines)


def test_nodeset_lines_leave_out_held_nodes(tmp_path):
    path = tmp_path / "op.ic"
    path.write_text(".ic v(vdd) = 0.7\n.ic v(xdl.s1) = 0.31\n.ic v(xpfd.arm_master) = 0\n.ic v(l_code0) = 0\n")
    assert matching.nodeset_lines(path) == [".nodeset v(xdl.s1)=0.31"]
    with pytest.raises(spice.SimulationError):
        matching.nodeset_lines(tmp_path / "none.ic")


# ------------------------------------------------------------------------------
# Reading points
# ------------------------------------------------------------------------------

def test_points_read_from_a_log_and_a_missing_edge_fails():
    found = edges(0.40)
    log = log_of("p0", found) + "\n" + log_of("p1", edges(0.42))
    low, high = matching.points(log, [0.40, 0.42])
    assert low.edges["fb"] == pytest.approx(found["fb"], rel=1e-6)
    assert matching.span(high) < matching.span(low)
    del found["tap5"]
    with pytest.raises(spice.SimulationError, match="p0_tap5"):
        matching.points(log_of("p0", found), [0.40])
    with pytest.raises(spice.SimulationError, match="vtrim"):
        matching.trim_point(log)


def test_trim_and_spacings_known_answer():
    extra = [0, 0, 0, 0, 0, 2 * PS, 0, 0]
    low, high = point(0.32, extra), point(0.36, extra)
    found = matching.trimmed(low, high)
    # 8 stages of 40 ps - 200 ps/V (v - 0.35) plus 2 ps give one period at v = 0.35 + 9.5 ps / 1.6 ns/V
    assert found.vctrl == pytest.approx(0.35 + 9.5 * PS / 1.6e-9, abs=1e-9)
    errors = matching.spacing_errors(found.edges)
    assert int(np.argmax(np.abs(errors))) == 5
    assert errors[5] == pytest.approx(1.75 * PS, abs=1e-16)
    assert matching.delay(low) == pytest.approx(matching.span(low) + 1 * PS)


def test_trim_mismatch_is_zero_on_a_straight_line_and_sees_a_bend():
    low, high = point(0.32), point(0.36)
    found = matching.trimmed(low, high)
    spacing, period_error = matching.trim_mismatch(found, point(found.vctrl))
    assert spacing == pytest.approx(0, abs=1e-18) and period_error == pytest.approx(0, abs=1e-17)
    bent = point(found.vctrl, [0, 0, 0.3 * PS, 0, 0, 0, 0, 0])
    spacing, period_error = matching.trim_mismatch(found, bent)
    assert spacing == pytest.approx(0.3 * PS - 0.3 * PS / 8, rel=1e-6)
    assert period_error == pytest.approx(0.3 * PS, rel=1e-6)


def test_secant():
    centre, slope = matching.secant(point(0.30), point(0.40))
    assert slope == pytest.approx(-1.6e-9)
    assert centre == pytest.approx(0.35 + 7.5 * PS / 1.6e-9)
    assert matching.holds_period(point(0.30), point(0.40))
    assert not matching.holds_period(point(0.36), point(0.40))
    with pytest.raises(spice.SimulationError):
        matching.secant(point(0.40), matching.Point(0.30, edges(0.40)))


def test_kept_band_limits():
    assert matching.kept(0.9 * PERIOD)
    assert matching.kept(1.1 * PERIOD)
    assert not matching.kept(1.3 * PERIOD)
    assert not matching.kept(0.4 * PERIOD)


# ------------------------------------------------------------------------------
# Over the seeds
# ------------------------------------------------------------------------------

def test_worst_spacing_in_either_order():
    small = np.array([0.1, -0.2, 0.3, 0, 0, 0, 0, 0]) * PS
    large = np.array([0, 0, 0, 0, 0, 0, -1.5, 0.4]) * PS
    assert matching.worst_spacing({3: small, 9: large}) == (9, 6)
    assert matching.worst_spacing({9: large, 3: small}) == (9, 6)
    assert matching.worst_spacing({5: -large, 2: small}) == (5, 6)
    with pytest.raises(ValueError):
        matching.worst_spacing({})


def test_seeds_that_agree_fail():
    same = {seed: np.full(8, 0.1 * PS) for seed in (1, 2, 3)}
    with pytest.raises(ValueError, match="same"):
        matching.seeds_differ({1: 0.41, 2: 0.41, 3: 0.41}, same)
    spread = {seed: np.full(8, seed * 0.1 * PS) for seed in (1, 2, 3)}
    matching.seeds_differ({1: 0.40, 2: 0.41, 3: 0.42}, spread)
    with pytest.raises(ValueError, match="fewer"):
        matching.seeds_differ({1: 0.40}, {1: np.zeros(8)})


# ------------------------------------------------------------------------------
# Strobe duty
# ------------------------------------------------------------------------------

def strobe(duties, delay=100 * PS, cycles=2, start=3 * PERIOD):
    """Rising and falling edges of a strobe held at each duty for cycles periods, its code changes and end."""
    changes = [start - cycles * PERIOD] + [start + k * cycles * PERIOD for k in range(len(duties))]
    rises, falls = [], []
    for cycle in range(int(changes[-1] / PERIOD) + 1):
        rise = cycle * PERIOD + delay
        index = max(0, int(np.searchsorted(changes, rise, side="right")) - 1)
        rises.append(rise)
        falls.append(rise + duties[min(index, len(duties) - 1)] / 100 * PERIOD)
    return np.array(rises), np.array(falls), changes


def test_code_schedule_starts_the_second_code_at_start():
    schedule = matching.code_schedule([0, 4, 8], 3 * PERIOD, 2 * PERIOD)
    assert [code for _, code in schedule] == [0, 4, 8]
    assert [time for time, _ in schedule] == pytest.approx([0, 3 * PERIOD, 5 * PERIOD], rel=1e-12)
    with pytest.raises(ValueError):
        matching.code_schedule([], 0, 2)


def test_segment_duties_known_answer():
    wanted = [50.0, 47.0, 53.5, 49.0]
    rises, falls, changes = strobe(wanted)
    assert matching.segment_duties(rises, falls, changes) == pytest.approx(wanted, abs=1e-9)
    # a strobe late in the period, whose pulse crosses into the next cycle
    rises, falls, changes = strobe(wanted, delay=290 * PS)
    assert matching.segment_duties(rises, falls, changes) == pytest.approx(wanted, abs=1e-9)


def test_segment_duties_fail_on_a_missing_edge():
    rises, falls, changes = strobe([50.0, 47.0, 53.5])
    keep = (rises < changes[2]) | (rises > changes[3])
    with pytest.raises(ValueError, match="segment 2"):
        matching.segment_duties(rises[keep], falls[keep], changes)
    with pytest.raises(ValueError):
        matching.segment_duties([], falls, changes)


def test_span_errors_pair_each_tap0_edge_with_the_next_fb_edge():
    tap0 = np.arange(6) * PERIOD + 50 * PS
    fb = tap0 + PERIOD + np.array([0.1, -0.2, 0.3, 0, 0, 0]) * PS
    errors = matching.span_errors(tap0, fb, 0)
    assert errors[:3] == pytest.approx(np.array([0.1, -0.2, 0.3]) * PS, abs=1e-18)
    assert matching.span_errors(tap0, fb, 2 * PERIOD)[0] == pytest.approx(0.3 * PS, abs=1e-18)
    with pytest.raises(ValueError):
        matching.span_errors(tap0, fb[:2], 3 * PERIOD)


def test_extreme_duty_in_either_order():
    low = {0: 49.0, 4: 46.5}
    high = {0: 53.0, 8: 50.0}
    assert matching.extreme({1: low, 2: high}, min) == (46.5, 1, 4)
    assert matching.extreme({2: high, 1: low}, min) == (46.5, 1, 4)
    assert matching.extreme({1: low, 2: high}, max) == (53.0, 2, 0)
    assert matching.extreme({2: high, 1: low}, max) == (53.0, 2, 0)
    with pytest.raises(ValueError):
        matching.extreme({}, min)


# ------------------------------------------------------------------------------
# One-point estimates and the seeds run at their trims
# ------------------------------------------------------------------------------

def test_extrapolated_reaches_the_period_along_the_slopes():
    slopes = matching.edge_slopes(point(0.32), point(0.36))
    found = matching.extrapolated(point(0.30, [0, 0, 0, 1 * PS, 0, 0, 0, 0]), slopes)
    # 8 stages of 40 ps - 200 ps/V (v - 0.35) plus 1 ps give one period at v = 0.35 + 8.5 ps / 1.6 ns/V
    assert found.vctrl == pytest.approx(0.35 + 8.5 * PS / 1.6e-9, abs=1e-9)
    assert matching.span(found) == pytest.approx(PERIOD, abs=1e-18)
    errors = matching.spacing_errors(found.edges)
    assert errors[3] == pytest.approx(0.875 * PS, abs=1e-16) and errors[0] == pytest.approx(-0.125 * PS, abs=1e-16)
    with pytest.raises(ValueError):
        matching.extrapolated(point(0.30), {name: -value for name, value in slopes.items()})
    with pytest.raises(ValueError):
        matching.edge_slopes(point(0.3), point(0.3))


def test_estimate_margin_grows_with_the_offset():
    assert matching.estimate_margin(-20 * PS, 0.06, 0.2 * PS) == pytest.approx(1.4 * PS)
    assert matching.estimate_margin(20 * PS, 0.06, 0.2 * PS) == pytest.approx(1.4 * PS)


def test_next_checks_take_the_highest_reach_until_none_can_pass():
    estimates = {1: 3.0, 2: 2.0, 3: 2.6, 4: 1.0}
    margins = {1: 0.2, 2: 1.5, 3: 0.1, 4: 0.1}
    assert matching.next_checks(estimates, margins, {}, 2) == [2, 1]
    assert matching.next_checks(estimates, margins, {2: 1.9, 1: 2.65}, 2) == [3]
    assert matching.next_checks(estimates, margins, {2: 1.9, 1: 2.8}, 2) == []
    assert matching.next_checks(estimates, margins, {2: 1.9, 1: 2.8, 3: 2.5}, 3) == []
    with pytest.raises(ValueError):
        matching.next_checks(estimates, {1: 0.1}, {}, 1)


def test_state_lines_leave_the_bias_free(tmp_path):
    path = tmp_path / "state.ic"
    path.write_text("* state\n.ic v(vdd) = 0.7\n.ic v(tap0) = 0.01\n.ic v(vbn) = 0.33\n.ic v(xrb.a1) = 0.2\n"
                    ".ic v(xdl.x1.mid) = 0.6\n.ic v(tap0) = 0.01\n.ic v(code3) = 0\n")
    assert matching.state_lines(path) == [".ic v(tap0)=0.01", ".ic v(xdl.x1.mid)=0.6"]
    nodeset = [".nodeset v(vbn)=0.33", ".nodeset v(tap0)=0.01", ".nodeset v(xcp.vbp)=0.3"]
    assert matching.bias_nodeset(nodeset) == [".nodeset v(vbn)=0.33", ".nodeset v(xcp.vbp)=0.3"]
    path.write_text(".ic v(vdd) = 0.7\n")
    with pytest.raises(spice.SimulationError):
        matching.state_lines(path)
    with pytest.raises(spice.SimulationError):
        matching.state_lines(tmp_path / "missing.ic")
