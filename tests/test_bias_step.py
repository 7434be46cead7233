# ------------------------------------------------------------------------------
# test_bias_step.py  lag fit of the vctrl step bench against known answers
# ------------------------------------------------------------------------------

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from retime_tap import model, spice

BENCH = Path(__file__).resolve().parents[1] / "benches" / "model" / "bias_step.py"
PERIOD = 312.5e-12
STAGE = 39e-12
GAIN = -75e-12 / 1.0      # stage delay change per volt, s/V


@pytest.fixture(scope="module")
def bench():
    spec = importlib.util.spec_from_file_location("bias_step_bench", BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def step_record(bench, tau, gain=GAIN, step=10e-3, rise=60e-12, start=0.33, dt=0.25e-12, dead=0.0):
    """vctrl through an RC edge, stepped up and back down, and the stage edges of a line whose
    every stage advances at 1/(STAGE + gain (v - v0)), v the vctrl dead late behind a lag tau."""
    up, down, end = bench.step_times(PERIOD)
    time = np.arange(0, end, dt)
    target = np.where((time >= up) & (time < down), step, 0.0)
    vctrl = np.empty_like(time)
    vctrl[0] = 0.0
    for k in range(1, time.size):
        vctrl[k] = target[k] + (vctrl[k - 1] - target[k]) * math.exp(-dt / rise)
    late = np.interp(time - dead, time, vctrl, left=0.0)
    line = np.empty_like(time)
    line[0] = 0.0
    for k in range(1, time.size):
        middle = (late[k] + late[k - 1]) / 2
        line[k] = middle + (line[k - 1] - middle) * (math.exp(-dt / tau) if tau > 0 else 0.0)

    # every edge crosses all eight stages, each stage at the rate of the lagged voltage
    rate = 1 / (STAGE + gain * line)
    progress = np.concatenate(([0.0], np.cumsum((rate[1:] + rate[:-1]) / 2 * dt)))
    launches = np.arange(0.1e-9, end - 9 * STAGE, PERIOD)
    edges = [[] for _ in bench.STAGE_NODES]
    for launch in launches:
        at = np.interp(launch, time, progress)
        for k in range(len(bench.STAGE_NODES)):
            edges[k].append(np.interp(at + k, progress, time))
    return time, vctrl + start, [np.array(train) for train in edges]


def fitted(bench, tau, **options):
    time, vctrl, edges = step_record(bench, tau, **options)
    first, _, _ = bench.step_times(PERIOD)
    transits = bench.stage_transits(edges, first, 2 * PERIOD)
    return bench.fit_lag(time, vctrl, transits, first, 2 * PERIOD)


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("tau, dead", [(150e-12, 0.0), (400e-12, 0.0), (900e-12, 0.0), (160e-12, 140e-12),
                                       (90e-12, 110e-12), (600e-12, 50e-12)])
def test_known_lag_dead_time_and_gain_are_found(bench, tau, dead):
    fit = fitted(bench, tau, dead=dead)
    assert fit.tau == pytest.approx(tau, rel=0.02)
    assert fit.delay == pytest.approx(dead, abs=2e-12)
    assert fit.gain == pytest.approx(GAIN, rel=0.01)
    assert fit.response == pytest.approx(abs(GAIN) * 10e-3, rel=0.02)
    assert fit.residual < 0.01 * fit.response


def test_line_that_follows_at_once_gives_no_lag(bench):
    fit = fitted(bench, 0.0)
    assert fit.tau < 2e-12 and fit.delay < 2e-12
    assert fit.gain == pytest.approx(GAIN, rel=0.01)


def test_dead_time_alone(bench):
    fit = fitted(bench, 0.0, dead=200e-12)
    assert fit.tau < 3e-12
    assert fit.delay == pytest.approx(200e-12, abs=3e-12)


def test_lag_is_not_the_source_edge(bench):
    # a slow vctrl edge through the source is in the record, so it is not counted as lag
    slow = fitted(bench, 300e-12, rise=200e-12)
    assert slow.tau == pytest.approx(300e-12, rel=0.02)
    assert slow.delay < 2e-12


def test_delay_rising_with_vctrl_fails(bench):
    with pytest.raises(ValueError, match="rises with vctrl"):
        fitted(bench, 300e-12, gain=-GAIN)


def test_record_without_a_step_fails(bench):
    time, vctrl, edges = step_record(bench, 300e-12)
    first, _, _ = bench.step_times(PERIOD)
    transits = bench.stage_transits(edges, first, 2 * PERIOD)
    with pytest.raises(ValueError, match="no step"):
        bench.fit_lag(time, np.full(time.size, 0.33), transits, first, 2 * PERIOD)
    garbled = vctrl.copy()
    garbled[100] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        bench.fit_lag(time, garbled, transits, first, 2 * PERIOD)


def test_response_that_is_no_lag_fails(bench):
    time, vctrl, edges = step_record(bench, 300e-12)
    first, _, _ = bench.step_times(PERIOD)
    transits = bench.stage_transits(edges, first, 2 * PERIOD)
    noise = np.random.default_rng(5).normal(0, 1e-12, transits.deviation.size)
    scrambled = transits._replace(deviation=noise)
    with pytest.raises(ValueError):
        bench.fit_lag(time, vctrl, scrambled, first, 2 * PERIOD)


def test_line_that_never_settles_fails(bench):
    with pytest.raises(ValueError, match="bound"):
        fitted(bench, 40e-9)


def test_missing_edges_fail(bench):
    time, vctrl, edges = step_record(bench, 300e-12)
    first, _, _ = bench.step_times(PERIOD)
    with pytest.raises(ValueError, match="edge trains"):
        bench.stage_transits(edges[:-1], first, 2 * PERIOD)
    late = [train[train > first] for train in edges]
    with pytest.raises(ValueError, match="before the step"):
        bench.stage_transits(late, first, 2 * PERIOD)


# ------------------------------------------------------------------------------
# Pieces of the fit
# ------------------------------------------------------------------------------

def test_lagged_record_is_the_closed_form_behind_each_ramp(bench):
    grid = np.arange(0, 2e-9, 0.5e-12)
    record = np.where(grid > 0.3e-9, 0.01, 0.0) + 2e6 * np.clip(grid - 1e-9, 0, None)
    tau = 250e-12
    expected = [record[0]]
    for k in range(1, grid.size):
        slope = (record[k] - record[k - 1]) / (grid[k] - grid[k - 1])
        expected.append(model.ramp_lag(expected[-1], record[k - 1], slope, grid[k] - grid[k - 1], tau))
    assert bench.lagged(grid, record, tau) == pytest.approx(np.array(expected), abs=1e-12)
    assert np.array_equal(bench.lagged(grid, record, 0.0), record)


def test_transit_means(bench):
    grid = np.arange(0, 1e-9, 0.5e-12)
    values = grid * 1e9
    transits = bench.Transits(np.array([0.1e-9, 0.5e-9]), np.array([0.3e-9, 0.6e-9]), np.zeros(2))
    assert bench.transit_means(grid, values, transits) == pytest.approx([0.2, 0.55], rel=1e-9)


def test_value_for_one_band_or_all_four(bench):
    assert bench.per_band("bias_tau", {1: 3e-10}) == 3e-10
    assert bench.per_band("bias_tau", {b: b * 1e-10 for b in (3, 2, 1, 0)}) == {0: 0.0, 1: 1e-10, 2: 2e-10, 3: 3e-10}
    assert bench.per_band("bias_delay", {2: 2e-10, 1: 1e-10}) == {0: 1e-10, 1: 1e-10, 2: 2e-10, 3: 1e-10}
    with pytest.raises(ValueError, match="bands 0 to 3"):
        bench.per_band("bias_delay", {4: 1e-10})
    with pytest.raises(ValueError, match="bands 0 to 3"):
        bench.per_band("bias_delay", {})
    with pytest.raises(ValueError):
        bench.per_band("bias_tau", {0: math.nan})


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def corner(tmp_path):
    header, cells = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(".param vdd=0.7\n")
    cells.write_text("")
    return spice.Corner("tt", 0.7, 25.0, header, cells, tmp_path)


def test_decks_step_vctrl_through_its_source(tmp_path, bench):
    points = {1: 0.322, 3: 0.40}
    jobs = bench.step_jobs(corner(tmp_path), points) | bench.kick_jobs(corner(tmp_path), points)
    assert sorted(jobs) == ["bias_step_b1", "bias_step_b3", "pump_kick_b1", "pump_kick_b3"]
    text = jobs["bias_step_b1"]
    for part in ("xrb vctrl ibias kt0 kt1 kt2 vbn vbp icp vdd 0 rbias", "xwin vctrl ibias vpre vlo vhi vdd 0 vwin",
                 "xlf vctrl 0 lf", "Rset vset vctrl", " dline", " pump", "0.32200", "0.33200", "rusage all"):
        assert part in text
    assert "{1*vdd}" in next(line for line in text.splitlines() if line.startswith("Vband0"))
    assert not any(line.split()[1:3] in (["vbn", "0"], ["vbp", "0"]) for line in text.splitlines()
                   if line.startswith("V"))


def test_plain_bands_step_at_the_window_middle(tmp_path, bench):
    assert bench.vctrl_points(corner(tmp_path), [0, 2]) == {0: 0.35, 2: 0.35}
    with pytest.raises(ValueError):
        bench.vctrl_points(corner(tmp_path), [4])
    with pytest.raises(ValueError, match="no room"):
        bench.vctrl_points(corner(tmp_path), {0: 0.695})
    with pytest.raises(ValueError):
        bench.vctrl_points(corner(tmp_path), [])


def test_missing_run_fails(tmp_path, bench):
    with pytest.raises(spice.SimulationError, match="no log"):
        bench.bias_fits(corner(tmp_path), {}, [1])
    with pytest.raises(spice.SimulationError, match="pump_kick_b1: no log"):
        bench.kick_fits(corner(tmp_path), {"bias_step_b1": "no figures"}, {1: 0.33})
    with pytest.raises(spice.SimulationError, match="rusage"):
        bench.bias_fits(corner(tmp_path), {"bias_step_b1": "no figures", "pump_kick_b1": "no figures"}, [1])
    with pytest.raises(spice.SimulationError, match="rusage"):
        bench.kick_fits(corner(tmp_path), {"pump_kick_b1": "no figures"}, {1: 0.33})


# ------------------------------------------------------------------------------
# Pump kick and its return
# ------------------------------------------------------------------------------

def kick_record(bench, delay, kick=-7e-3, share=0.2, ratio=0.4, cycle=8, ripple=0.3e-3, drift=0.05e-3,
                start=0.33, dt=0.5e-12):
    """Kicked and quiet vctrl with the same reset ripple and drift; the kick lands delay after the middle
    of its window and share of it comes back at the following resets, ratio of what is left staying."""
    period = PERIOD
    ref = np.arange(1, 20) * period + 20e-12
    fb = ref.copy()
    fb[cycle] += bench.KICK if kick > 0 else -bench.KICK
    time = np.arange(0, 20 * period, dt)
    quiet = start + drift * (time - ref[cycle]) / period
    for edge in ref:
        quiet += ripple * np.exp(-((time - edge - 30e-12) / 15e-12) ** 2)
    middle = (ref[cycle] + fb[cycle]) / 2
    kicked = quiet + kick / (1 + np.exp(-(time - middle - delay) / 8e-12))
    for n, edge in enumerate(ref[cycle + 1:], start=1):
        moved = -share * kick * (1 - ratio) * ratio ** (n - 1)
        kicked += moved / (1 + np.exp(-(time - edge - 40e-12) / 5e-12))
    return time, kicked, quiet, ref, fb, cycle


@pytest.mark.parametrize("delay, kick", [(60e-12, -7e-3), (25e-12, 7e-3), (0.0, -5e-3)])
def test_kick_delay_and_levels_known_answer(bench, delay, kick):
    time, kicked, quiet, ref, fb, cycle = kick_record(bench, delay, kick=kick)
    vctrl, found, levels = bench.kick_levels(time, kicked, quiet, ref, fb, cycle, PERIOD, 0.33)
    assert found == pytest.approx(delay, abs=0.5e-12)
    assert vctrl == pytest.approx(0.33, abs=1e-3)
    assert levels.size == bench.RETURN_CYCLES + 1
    assert levels[0] == pytest.approx(kick, rel=0.01)
    # 20% back, 60% of it at the first reset
    assert levels[1] - levels[0] == pytest.approx(-0.2 * 0.6 * kick, rel=0.01)
    assert levels[-1] == pytest.approx(kick * (1 - 0.2 * (1 - 0.4 ** 6)), rel=0.01)


def test_kick_away_from_its_set_point_fails(bench):
    time, kicked, quiet, ref, fb, cycle = kick_record(bench, 30e-12)
    vctrl = bench.kick_levels(time, kicked, quiet, ref, fb, cycle, PERIOD, 0.33)[0]
    for offset in (-4.5e-3, 4.5e-3):
        bench.kick_levels(time, kicked, quiet, ref, fb, cycle, PERIOD, vctrl + offset)
    for offset in (-5.5e-3, 5.5e-3):
        with pytest.raises(ValueError, match="from its set point"):
            bench.kick_levels(time, kicked, quiet, ref, fb, cycle, PERIOD, vctrl + offset)


def test_kick_without_its_fb_edge_or_move_fails(bench):
    time, kicked, quiet, ref, fb, cycle = kick_record(bench, 60e-12)
    with pytest.raises(ValueError, match="not about 30 ps"):
        bench.kick_levels(time, kicked, quiet, ref, ref, cycle, PERIOD, 0.33)
    with pytest.raises(ValueError, match="only"):
        bench.kick_levels(time, quiet, quiet, ref, fb, cycle, PERIOD, 0.33)
    with pytest.raises(ValueError, match="cycles after it"):
        bench.kick_levels(time, kicked, quiet, ref, fb, 15, PERIOD, 0.33)
    with pytest.raises(ValueError, match="NaN"):
        bench.kick_levels(time, np.where(time > 1e-9, np.nan, kicked), quiet, ref, fb, cycle, PERIOD, 0.33)
    with pytest.raises(ValueError):
        bench.kick_levels(time, kicked, quiet[:-5], ref, fb, cycle, PERIOD, 0.33)


def levels(kick, share, ratio, cycles=6):
    return np.array([kick * (1 - share * (1 - ratio ** n)) for n in range(cycles + 1)])


@pytest.mark.parametrize("share, ratio", [(0.2, 0.4), (0.05, 0.7), (-0.1, 0.3), (0.3, 0.0)])
def test_return_fit_known_answer_both_signs(bench, share, ratio):
    for records in ([levels(-7e-3, share, ratio), levels(6e-3, share, ratio)],
                    [levels(6e-3, share, ratio), levels(-7e-3, share, ratio)]):
        found, found_ratio, misfit = bench.fit_return(records)
        assert found == pytest.approx(share, abs=1e-3)
        assert found_ratio == pytest.approx(ratio, abs=2e-3)
        assert misfit < 1e-3


def test_return_fit_of_no_return(bench):
    found, _, misfit = bench.fit_return([levels(-7e-3, 0.0, 0.5), levels(7e-3, 0.0, 0.5)])
    assert found == pytest.approx(0.0, abs=1e-9) and misfit < 1e-9


def test_return_fit_of_two_unequal_kicks_lies_between(bench):
    found, _, _ = bench.fit_return([levels(-7e-3, 0.14, 0.4), levels(7e-3, 0.16, 0.4)])
    assert 0.14 < found < 0.16


@pytest.mark.parametrize("records, match", [
    ([], "no kick"),
    ([levels(0.0, 0.2, 0.4)], "no return"),
    ([levels(-7e-3, 0.2, 0.4)[:2]], "at least 3"),
    ([np.where(np.arange(7) == 3, np.nan, levels(-7e-3, 0.2, 0.4))], "NaN"),
    ([levels(-7e-3, 0.2, 0.4) * np.array([1, 1, 1.3, 0.7, 1.2, 0.8, 1.1])], "does not describe"),
    ([levels(-7e-3, 1.2, 0.4)], "outside"),
])
def test_garbled_return_fails(bench, records, match):
    with pytest.raises(ValueError, match=match):
        bench.fit_return(records)


def test_return_of_each_kick_alone(bench):
    # the early kick gives back 8% within two resets, the late one nothing
    early, late = levels(-8e-3, 0.08, 0.2), levels(6.7e-3, 0.0, 0.0)
    assert bench.fit_return([early])[:2] == (pytest.approx(0.08, abs=1e-3), pytest.approx(0.2, abs=2e-3))
    assert bench.fit_return([late])[0] == pytest.approx(0.0, abs=1e-3)
    with pytest.raises(ValueError, match="one ratio"):
        bench.fit_return([early, late])


def test_kick_deck_moves_one_fb_edge_each_way_after_a_quiet_window(tmp_path, bench):
    jobs = bench.kick_jobs(corner(tmp_path), {1: 0.322})
    assert sorted(jobs) == ["pump_kick_b1"]
    text = jobs["pump_kick_b1"]
    assert "xpfd refp fbp arm up upb dn dnb vdd 0 pfd" in text
    assert "xcp up upb dn dnb icp preset vpre vctrl vdd 0 pump" in text
    assert "Vhold vhold 0 0.32200" in text and "v(xcp.vdum)" in text
    assert ".ic v(vctrl)=0.32200 v(xcp.vdum)=0.32200" in text
    ref = bench.clock_edges(PERIOD, {})
    lines = text.splitlines()
    start = next(k for k, line in enumerate(lines) if line.startswith("Vfb"))
    end = next(k for k in range(start, len(lines)) if lines[k].endswith(")"))
    points = " ".join(line.lstrip("+") for line in lines[start:end + 1]).split("pwl(")[1].rstrip(")").split()
    times = [float(point) for point in points[::2]]
    shifts = {22: -30e-12, 30: 30e-12}
    for k, edge in enumerate(ref):
        assert any(abs(t - edge - shifts.get(k, 0.0)) < 1e-16 for t in times)
    # fb stays on ref through the quiet window
    assert bench.QUIET_CYCLE < min(shifts) and not any(abs(t - ref[14] + 30e-12) < 1e-16 for t in times)
    edges = bench.clock_edges(PERIOD, {8: -30e-12, 20: 30e-12})
    moved = [k for k, (a, b) in enumerate(zip(edges, ref)) if a != b]
    assert moved == [8, 20]
    assert edges[8] == pytest.approx(ref[8] - 30e-12) and edges[20] == pytest.approx(ref[20] + 30e-12)


def test_hold_opens_before_each_kick_and_closes_after_its_return(bench):
    for times in bench.kick_times(PERIOD):
        edge = PERIOD * (times.cycle + 1)
        assert edge - PERIOD < times.release < edge - bench.KICK
        assert times.hold > edge + bench.RETURN_CYCLES * PERIOD + 0.9 * PERIOD
    unread, quiet, first, second = bench.hold_windows(PERIOD)
    assert unread.cycle == bench.FIRST_CYCLE and unread.hold < quiet.release
    assert quiet.cycle == bench.QUIET_CYCLE and quiet.hold < first.release and first.hold < second.release
    # the quiet window that is read follows a window as the early kick does
    assert quiet.release - unread.release == pytest.approx(first.release - quiet.release)
    assert [first, second] == bench.kick_times(PERIOD)
    # every window is as long, so the quiet one moved on by whole periods covers each kick's
    assert first.hold - first.release == pytest.approx(quiet.hold - quiet.release)
    assert (first.release - quiet.release) / PERIOD == pytest.approx(round((first.release - quiet.release) / PERIOD))


def window_record(bench, kick=6e-3, cycle=22, drift=0.2e-3, ripple=0.4e-3, dt=0.5e-12):
    """vctrl with the same ripple and open-hold drift in every window and a step of kick in cycle's."""
    ref = PERIOD * (np.arange(38) + 1) + 25e-12
    time = np.arange(0.0, 39 * PERIOD, dt)
    vctrl = np.full(time.size, 0.33)
    for window in (bench.QUIET_CYCLE, cycle):
        opened = time >= ref[window] - PERIOD / 2
        vctrl = np.where(opened & (time < ref[window] + 6.95 * PERIOD),
                         0.33 + drift * (time - ref[window] + PERIOD / 2) / PERIOD, vctrl)
    for edge in ref:
        vctrl = vctrl + ripple * np.exp(-((time - edge - 30e-12) / 15e-12) ** 2)
    vctrl = vctrl + np.where((time > ref[cycle] + 40e-12) & (time < ref[cycle] + 6.95 * PERIOD), kick, 0.0)
    return time, vctrl, ref


def test_window_records_take_the_quiet_window_moved_on(bench):
    time, vctrl, ref = window_record(bench)
    span, window, quiet = bench.window_records(time, vctrl, ref, 22, PERIOD)
    assert span[0] >= ref[22] - PERIOD and span[-1] <= ref[28] + 0.9 * PERIOD
    difference = window - quiet
    # the ripple and the drift cancel; the kick alone is left, and none before it
    after = (span > ref[22] + 0.5 * PERIOD) & (span < ref[28])
    assert np.allclose(difference[after], 6e-3, atol=1e-6)
    assert np.allclose(difference[span < ref[22]], 0.0, atol=1e-6)
    # a quiet span that did not drift like the kick's leaves the drift in
    _, _, other = bench.window_records(time, vctrl, ref, 22, PERIOD, quiet_cycle=2)
    assert np.max(np.abs((window - other)[after] - 6e-3)) > 0.5e-3


def test_window_records_refuse_a_short_or_misordered_record(bench):
    time, vctrl, ref = window_record(bench)
    with pytest.raises(ValueError, match="quiet window"):
        bench.window_records(time, vctrl, ref, 14, PERIOD, quiet_cycle=14)
    with pytest.raises(ValueError, match="no ref edges"):
        bench.window_records(time, vctrl, ref, 33, PERIOD)
    keep = time < ref[26]
    with pytest.raises(ValueError, match="does not hold"):
        bench.window_records(time[keep], vctrl[keep], ref, 22, PERIOD)
    with pytest.raises(ValueError):
        bench.window_records(time, vctrl[:-3], ref, 22, PERIOD)


# ------------------------------------------------------------------------------
# Kick charge against the DC currents
# ------------------------------------------------------------------------------

def test_kick_shares_known_answer(bench):
    # 30 ps of 100 uA on 600 fF is 5 mV; the up kick gives 4 mV (0.8), the down kick -4.5 mV of 90 uA (1.0)
    up, down = bench.kick_shares((-4.5e-3, 4e-3), 100e-6, 90e-6, 600e-15, 30e-12)
    assert up == pytest.approx(0.8, rel=1e-9)
    assert down == pytest.approx(1.0, rel=1e-9)
    # the same currents the other way round swap the shares' order of size
    up, down = bench.kick_shares((-4.5e-3, 4e-3), 90e-6, 100e-6, 600e-15, 30e-12)
    assert up == pytest.approx(0.8 * 100 / 90, rel=1e-9)
    assert down == pytest.approx(0.9, rel=1e-9)


@pytest.mark.parametrize("kicks", [(4e-3, -4e-3), (0.0, 4e-3), (-4e-3, math.nan), ("low", 4e-3), (None, 4e-3)])
def test_kick_shares_refuse_swapped_or_garbled_kicks(bench, kicks):
    with pytest.raises(ValueError):
        bench.kick_shares(kicks, 100e-6, 100e-6, 600e-15)


@pytest.mark.parametrize("up, down, c_lf", [(0.0, 1e-4, 6e-13), (1e-4, -1e-4, 6e-13), (1e-4, 1e-4, 0.0)])
def test_kick_shares_refuse_missing_currents(bench, up, down, c_lf):
    with pytest.raises(ValueError):
        bench.kick_shares((-4e-3, 4e-3), up, down, c_lf)
