#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# bias_step.py  line lag behind vctrl through rbias and the pump
# ------------------------------------------------------------------------------

import math
import os
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np
from scipy.optimize import minimize
from scipy.signal import lfilter

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from retime_tap import measure, spice, waves  # noqa: E402
from retime_tap.line import CHAIN as STAGE_NODES  # noqa: E402
from retime_tap.line import seconds as exact  # noqa: E402
from retime_tap.model import BANDS  # noqa: E402

PERIOD       = 312.5e-12
EDGE         = 20e-12
STEP_V       = 10e-3        # vctrl step, up and then back down
SETTLE       = 6            # periods before the first step
HOLD         = 16           # periods after each step
SOURCE_OHMS  = 100          # vctrl source, against C_lf
TIME_STEP    = "2p"
GRID_STEP    = 0.5e-12      # uniform time grid of the fit
TAU_LIMIT    = 5e-9
TAU_POINTS   = 33
DELAY_LIMIT  = 400e-12
DELAY_STEP   = 20e-12
WAVE_FILE    = "bias_step.txt"
KICK_FILE    = "pump_kick.txt"
KICK         = 30e-12       # fb edge early, then late, at the PFD
# One run holds four hold windows of the same length: two quiet ones, in which
# fb stays on ref, then the early and the late kick. The second quiet window
# gives the reset ripple and the drift of the open hold, so each kick window
# less that one, moved on by whole periods, is the kick alone. The first quiet
# window is not read: it gives the second the same history as the early kick
# (a window before it), since each window leaves the pump's dummy node a
# little off for many cycles (2.0 to 1.3 mV at ss). Read against a quiet
# window with only the hold before it, the kicks at ss came out 0.3 mV apart
# from those against a quiet twin run; read as here, within 0.04 mV at tt, ss
# and ff. The run starts with vctrl and the dummy node at the set point (.ic),
# which leaves the pump and rbias settled within 6 periods at ss; from the
# operating point of the 10 Mohm hold alone the dummy node starts 119 mV high
# at ss and takes about 12.
FIRST_CYCLE  = 6            # reference cycle of the first quiet window, not read
QUIET_CYCLE  = 14           # reference cycle of the quiet window that is read
KICK_CYCLES  = (22, 30)     # reference cycles of the two kicks
RETURN_CYCLES = 6           # cycles after each kick that the return is read over
KICK_END     = 38           # periods in the run, the last read ending 0.9 of a period after its ref edge
HOLD_OHMS    = 100          # vctrl hold of the kick run, against C_lf
HOLD_LIMIT   = 5e-3         # vctrl at a kick from its set point, V
RATIO_GRID   = np.linspace(0.0, 0.95, 951)
RETURN_RANGE = (-0.5, 0.9)
RETURN_MISFIT = 0.02        # rms misfit of the return, as a share of the kick
KICK_VECTORS = ("v(vctrl)", "v(refp)", "v(fbp)", "v(xcp.vdum)")

# routes between blocks, as on the top level
ROUTES = ["ck_line", "vbn", "vbp", "icp", "vpre", "vctrl", "kt0", "kt1", "kt2", "vlo", "vhi"]

# With KLU the operating point of the line with the pump fails at ff, as in the open-loop decks.
# Gmin stepping fails on the 20 nm bias at ss and leaves source stepping short of steps, so the
# operating point goes to source stepping at once.
SOLVER = ".options sparse rshunt=1e9 gminsteps=0"


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def step_times(period=PERIOD):
    """vctrl step up, step down and the end of the run, s."""
    up = SETTLE * period
    down = up + HOLD * period
    return up, down, down + HOLD * period


def vctrl_points(corner, bands):
    """{band: vctrl at which it is stepped}; a plain list of bands is stepped at the window middle."""
    if isinstance(bands, dict):
        points = {int(band): measure._number(f"vctrl of band {band}", vctrl) for band, vctrl in bands.items()}
    else:
        points = {int(band): corner.vdd / 2 for band in bands}
    if not points or set(points) - set(BANDS):
        raise ValueError(f"bands must be some of 0 to 3, got {sorted(points)}")
    for band, vctrl in points.items():
        if not STEP_V < vctrl < corner.vdd - STEP_V:
            raise ValueError(f"band {band}: vctrl {vctrl:g} V leaves no room for the step")
    return points


def job_name(band):
    return f"bias_step_b{band}"


def bias_deck(corner, band, vctrl, period=PERIOD):
    """rbias, banddec, vwin and the idle pump as at the top, the running line on vbn and vbp, vctrl stepped."""
    up, down, end = step_times(period)
    rise = 5e-12
    source = (f"pwl(0 {vctrl:.5f} {exact(up)} {vctrl:.5f} {exact(up + rise)} {vctrl + STEP_V:.5f} "
              f"{exact(down)} {vctrl + STEP_V:.5f} {exact(down + rise)} {vctrl:.5f})")
    bits = {"band0": band & 1, "band1": band >> 1, "preset": 0, "up": 0, "upb": 1, "dn": 0, "dnb": 1}
    body = [SOLVER, "Vdd vdd 0 {vdd}",
            f"Vck cksrc 0 pulse(0 {{vdd}} 0 {exact(EDGE)} {exact(EDGE)} {exact(period / 2 - EDGE)} {exact(period)})",
            "Rck cksrc ck_in 200",
            "Ibias ibias 0 10u"]
    for name, bit in bits.items():
        body += [f"V{name} l_{name} 0 {{{bit}*vdd}}", f"R{name} l_{name} {name} 1k"]
    body += [f"Vset vset 0 {source}",
             f"Rset vset vctrl {{{SOURCE_OHMS}*res_scale}}",
             "xck ck_in ck_line ck_div vdd 0 ckbuf",
             "xkdec band0 band1 kt0 kt1 kt2 vdd 0 banddec",
             "xrb vctrl ibias kt0 kt1 kt2 vbn vbp icp vdd 0 rbias",
             "xwin vctrl ibias vpre vlo vhi vdd 0 vwin",
             "xcp up upb dn dnb icp preset vpre vctrl vdd 0 pump",
             "xlf vctrl 0 lf",
             "xdl ck_line vbn vbp band0 band1 ref tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 fb vdd 0 dline",
             "Cdiv ck_div 0 {5f*cap_scale}"]
    body += [f"C{net} {net} 0 {{4f*cap_scale}}" for net in ["ref", "fb"] + [f"tap{k}" for k in range(8)]]
    body += [f"Cw_{net} {net} 0 {{1.5f*cap_scale}}" for net in ROUTES]
    vectors = ["v(vctrl)", "v(vbn)", "v(vbp)"] + [f"v({node})" for node in STAGE_NODES]
    body += [".control", f"tran {TIME_STEP} {exact(end)} 0 {TIME_STEP}",
             waves.wrdata_control(WAVE_FILE, vectors), "rusage all", ".endc"]
    title = f"vctrl step of {STEP_V * 1e3:.0f} mV at {vctrl:.4f} V, band {band}, line at {1e-9 / period:.2f} GHz"
    return spice.deck(corner, title, "\n".join(body), ("spice/dline.sp", "spice/lf.sp")), vectors


def kick_name(band):
    return f"pump_kick_b{band}"


class KickTimes(NamedTuple):
    cycle: int               # ref edge of the kick, counted from 0
    release: float           # hold opened, s
    hold: float              # hold closed again after the return, s


def window_times(cycle, period=PERIOD):
    edge = period * (cycle + 1)
    return KickTimes(cycle, edge - period / 2, edge + (RETURN_CYCLES + 0.95) * period)


def kick_times(period=PERIOD):
    """Cycle, release and re-hold of the early and the late kick."""
    return [window_times(cycle, period) for cycle in KICK_CYCLES]


def hold_windows(period=PERIOD):
    """Cycle, release and re-hold of the quiet windows and of each kick, in the order they come."""
    return [window_times(cycle, period) for cycle in (FIRST_CYCLE, QUIET_CYCLE, *KICK_CYCLES)]


def clock_edges(period, shifts):
    """Rising edge times of a clock, edge n moved by shifts.get(n, 0)."""
    return [period * (n + 1) + shifts.get(n, 0.0) for n in range(KICK_END)]


def pwl_clock(name, node, edges, period):
    points = ["0 0"]
    for rise in edges:
        points += [f"{exact(rise)} 0", f"{exact(rise + EDGE)} {{vdd}}", f"{exact(rise + period / 2)} {{vdd}}",
                   f"{exact(rise + period / 2 + EDGE)} 0"]
    return [f"V{name} {node} 0 pwl({points[0]}"] + [f"+ {point}" for point in points[1:-1]] + [f"+ {points[-1]})"]


def kick_deck(corner, band, vctrl, period=PERIOD):
    """PFD and pump as at the top, ref and fb through tap buffers; two quiet windows, then fb once early
    and once late, each window with the hold open."""
    first, second = KICK_CYCLES
    body = [SOLVER, "Vdd vdd 0 {vdd}", "Ibias ibias 0 10u"]
    body += pwl_clock("ref", "ref_src", clock_edges(period, {}), period)
    body += pwl_clock("fb", "fb_src", clock_edges(period, {first: -KICK, second: KICK}), period)
    bits = {"band0": band & 1, "band1": band >> 1, "preset": 0, "arm": 1}
    for name, bit in bits.items():
        body += [f"V{name} l_{name} 0 {{{bit}*vdd}}", f"R{name} l_{name} {name} 1k"]

    # Bench fixture, not part of the IP: a conductance of 1 S under hold_on, in
    # series with 100 ohm, holds vctrl at its set point and opens half a period
    # before each window, so that the net charge of the armed PFD's reset cannot
    # walk vctrl away between windows. The hold closes only after the operating
    # point, which 10 Mohm sets: with the hold closed no operating point is
    # found at ff, and with an ngspice switch in its place none at tt. The .ic
    # of vctrl and of the pump's dummy node at the set point gives the operating
    # point the levels of the locked cycle, so the run starts settled.
    control = ["0 0", f"{exact(EDGE)} 0", f"{exact(2 * EDGE)} 1"]
    for times in hold_windows(period):
        control += [f"{exact(times.release)} 1", f"{exact(times.release + EDGE)} 0",
                    f"{exact(times.hold)} 0", f"{exact(times.hold + EDGE)} 1"]
    body += [f"Vhold vhold 0 {vctrl:.5f}", f"Vhold_on hold_on 0 pwl({' '.join(control)})",
             "Bhold hold vctrl I = v(hold_on) * (v(hold) - v(vctrl))",
             f"Rhold vhold hold {{{HOLD_OHMS}*res_scale}}", "Rop vhold vctrl 10meg",
             f".ic v(vctrl)={vctrl:.5f} v(xcp.vdum)={vctrl:.5f}"]

    body += ["Rref ref_src ref_pad {200*res_scale}", "Rfb fb_src fb_pad {200*res_scale}",
             "xbr ref_pad refp vdd 0 tapbuf", "xbf fb_pad fbp vdd 0 tapbuf",
             "xpfd refp fbp arm up upb dn dnb vdd 0 pfd",
             "xkdec band0 band1 kt0 kt1 kt2 vdd 0 banddec",
             "xrb vctrl ibias kt0 kt1 kt2 vbn vbp icp vdd 0 rbias",
             "xwin vctrl ibias vpre vlo vhi vdd 0 vwin",
             "xcp up upb dn dnb icp preset vpre vctrl vdd 0 pump",
             "xlf vctrl 0 lf",
             "Vline line_src 0 0", "Rline line_src line_in {200*res_scale}",
             "xdl line_in vbn vbp band0 band1 lref ltap0 ltap1 ltap2 ltap3 ltap4 ltap5 ltap6 ltap7 lfb vdd 0 dline"]
    body += [f"C{net} {net} 0 {{4f*cap_scale}}" for net in ["lref", "lfb"] + [f"ltap{k}" for k in range(8)]]
    body += [f"Cw_{net} {net} 0 {{1.5f*cap_scale}}" for net in ROUTES[1:] + ["refp", "fbp", "up", "upb", "dn", "dnb"]]
    vectors = list(KICK_VECTORS)
    body += [".control", f"tran {TIME_STEP} {exact((KICK_END + 1) * period)} 0 {TIME_STEP}",
             waves.wrdata_control(KICK_FILE, vectors), "rusage all", ".endc"]
    title = f"pump kick of {KICK * 1e12:.0f} ps after quiet windows at {vctrl:.4f} V, band {band}, " \
        f"{1e-9 / period:.2f} GHz"
    return spice.deck(corner, title, "\n".join(body), ("spice/dline.sp", "spice/lf.sp")), vectors


def step_jobs(corner, bands, period=PERIOD):
    """{name: deck} of the vctrl steps, one a band, for spice.run_all."""
    return {job_name(band): bias_deck(corner, band, vctrl, period)[0]
            for band, vctrl in vctrl_points(corner, bands).items()}


def kick_jobs(corner, points, period=PERIOD):
    """{name: deck} of the pump kicks, one run a band at the given vctrl."""
    return {kick_name(band): kick_deck(corner, band, vctrl, period)[0]
            for band, vctrl in vctrl_points(corner, points).items()}


# ------------------------------------------------------------------------------
# Lag fit
# ------------------------------------------------------------------------------

class Transits(NamedTuple):
    start: np.ndarray        # edge enters the stage, s
    end: np.ndarray          # edge leaves it, s
    deviation: np.ndarray    # stage delay less its own delay before the step, s


class LagFit(NamedTuple):
    tau: float               # s
    delay: float             # dead time before the lag, s
    gain: float              # stage delay change per volt of lagged vctrl, s/V
    residual: float          # rms misfit, s
    response: float          # largest modelled deviation, s


def stage_transits(edges, first_step, settle_from):
    """Rising edges of ref, tap1..tap7 and fb as transits of the eight locked stages.

    edges: one increasing array of edge times per node, in STAGE_NODES order.
    A stage's own delay is its mean over the edges that leave it between
    settle_from and first_step.
    """
    if len(edges) != len(STAGE_NODES):
        raise ValueError(f"{len(edges)} edge trains, {len(STAGE_NODES)} expected")
    starts, ends, deviations = [], [], []
    for k in range(len(STAGE_NODES) - 1):
        entry = measure._increasing(f"{STAGE_NODES[k]} edges", edges[k], 2)
        leave = measure._increasing(f"{STAGE_NODES[k + 1]} edges", edges[k + 1], 2)
        index = np.searchsorted(entry, leave, side="left") - 1
        keep = index >= 0
        start, end = entry[index[keep]], leave[keep]
        delay = end - start
        before = (end >= settle_from) & (end < first_step)
        if np.count_nonzero(before) < 2:
            raise ValueError(f"stage {k + 1}: under two edges before the step to set its own delay")
        deviations.append(delay - np.mean(delay[before]))
        starts.append(start)
        ends.append(end)
    return Transits(np.concatenate(starts), np.concatenate(ends), np.concatenate(deviations))


def lagged(grid, vctrl, tau):
    """The first-order lag of a vctrl record on a uniform grid, settled at its first value.

    Between grid points vctrl is a straight line, so each step takes the
    closed form behind a ramp.
    """
    if tau == 0:
        return vctrl.copy()
    spacing = grid[1] - grid[0]
    decay = np.exp(-spacing / tau)
    slope = np.diff(vctrl) / spacing
    drive = vctrl[1:] - slope * tau - decay * (vctrl[:-1] - slope * tau)
    out, _ = lfilter([1.0], [1.0, -decay], drive, zi=[decay * vctrl[0]])
    return np.concatenate(([vctrl[0]], out))


def transit_means(grid, values, transits):
    """Mean of values over each transit, from the running trapezoid integral."""
    integral = np.concatenate(([0.0], np.cumsum((values[1:] + values[:-1]) / 2) * (grid[1] - grid[0])))
    span = transits.end - transits.start
    return (np.interp(transits.end, grid, integral) - np.interp(transits.start, grid, integral)) / span


def fit_lag(time, vctrl, transits, first_step, settle_from):
    """Dead time, lag tau and gain that best give each stage's delay change from the recorded vctrl.

    The line advances at the rate 1/D(v) of the lagged vctrl v, which follows
    vctrl one dead time late through a first-order lag. For a small step a
    stage's delay then moves by gain times the mean of v - v0 over its
    transit, where v0 is vctrl before the step. Transits that start before
    settle_from, while the line still starts up, are left out. For a trial
    dead time and tau the gain follows by least squares. Both are searched on
    a grid (dead time from 0 to DELAY_LIMIT, tau from 0.1 ps to TAU_LIMIT on
    a logarithmic scale) and refined by a simplex search. A tau at its upper
    bound, a delay that rises with vctrl, or an rms misfit over a tenth of
    the largest response raises.
    """
    time, vctrl = measure._waveform(time, vctrl, "vctrl")
    if not time[0] <= settle_from < first_step < time[-1]:
        raise ValueError("the settled span and the step must lie inside the record")
    for name in ("start", "end", "deviation"):
        measure._vector(f"transit {name}", getattr(transits, name), 8)
    inside = (transits.start >= settle_from) & (transits.end <= time[-1])
    transits = Transits(*(values[inside] for values in transits))

    grid = np.arange(time[0], time[-1], GRID_STEP)
    record = np.interp(grid, time, vctrl)
    rest = float(np.mean(record[(grid >= settle_from) & (grid < first_step)]))
    record = record - rest
    if np.ptp(record) < STEP_V / 4:
        raise ValueError(f"vctrl moves by only {np.ptp(record) * 1e3:.2f} mV, no step to fit")

    def solve(tau, delay):
        shifted = np.interp(grid - delay, grid, record, left=record[0])
        means = transit_means(grid, lagged(grid, shifted, tau), transits)
        gain = float(means @ transits.deviation / (means @ means))
        misfit = transits.deviation - gain * means
        return float(misfit @ misfit), gain, means

    def cost(point):
        tau, delay = np.exp(point[0]), point[1] * 1e-12
        if not 0 <= delay <= DELAY_LIMIT or tau > TAU_LIMIT:
            return math.inf
        return solve(tau, delay)[0]

    taus = np.geomspace(0.1e-12, TAU_LIMIT, TAU_POINTS)
    delays = np.arange(0.0, DELAY_LIMIT + DELAY_STEP / 2, DELAY_STEP)
    costs = np.array([[solve(tau, delay)[0] for delay in delays] for tau in taus])
    row, column = np.unravel_index(int(np.argmin(costs)), costs.shape)
    if row == taus.size - 1:
        raise ValueError(f"the lag reaches its bound of {TAU_LIMIT * 1e9:g} ns; the line does not settle in the run")
    start = np.array([np.log(taus[row]), delays[column] * 1e12])
    simplex = [start, start + [0.2, 0.0], start + [0.0, DELAY_STEP * 0.5e12]]
    found = minimize(cost, start, method="Nelder-Mead",
                     options={"initial_simplex": simplex, "xatol": 1e-3, "fatol": 0.0, "maxiter": 400})
    tau, delay = float(np.exp(found.x[0])), float(found.x[1] * 1e-12)
    if tau < taus[0]:
        tau = 0.0
    cost_found, gain, means = solve(tau, delay)

    residual = float(np.sqrt(cost_found / transits.deviation.size))
    response = float(np.max(np.abs(gain * means)))
    if gain >= 0:
        raise ValueError(f"the stage delay rises with vctrl (gain {gain * 1e12:.3g} ps/V)")
    if residual > 0.1 * response:
        raise ValueError(f"a lag with a dead time does not describe the step (rms misfit {residual * 1e12:.3f} ps "
                         f"against {response * 1e12:.3f} ps of response)")
    return LagFit(tau, delay, gain, residual, response)


def step_fit(folder, vdd, period=PERIOD):
    """Lag fit of one step run from its wave file."""
    vectors = ["v(vctrl)"] + [f"v({node})" for node in STAGE_NODES]
    data = waves.read_wrdata(Path(folder) / WAVE_FILE, vectors)
    time = data["time"]
    edges = [measure.crossings(time, data[f"v({node})"], vdd / 2, "rise") for node in STAGE_NODES]
    first_step, _, _ = step_times(period)
    settle_from = 2 * period
    transits = stage_transits(edges, first_step, settle_from)
    return fit_lag(time, data["v(vctrl)"], transits, first_step, settle_from)


# ------------------------------------------------------------------------------
# Pump kick and its return
# ------------------------------------------------------------------------------

class KickRun(NamedTuple):
    band: int
    set_point: float         # vctrl of the hold, V
    vctrl: tuple             # vctrl as each kick starts, V
    kicks: tuple             # kick window less quiet window at the end of each kick cycle, V
    levels: tuple            # the same at the end of the kick cycle and each of the following ones, V
    vdum: tuple              # vdum - vctrl of the kicked copy at the kick's largest and at each later ref edge, V
    delay: float             # mean kick delay after the middle of its PFD window, s
    returns: tuple           # (share, ratio, misfit) of the early kick, which lowers vctrl, and of the late one
    seconds: float


def cycle_levels(time, difference, edges, period):
    """Mean of a record over the quiet part of each cycle, from half to 0.9 of a period after its ref edge."""
    levels = []
    for edge in edges:
        inside = (time >= edge + 0.5 * period) & (time <= edge + 0.9 * period)
        if np.count_nonzero(inside) < 2:
            raise ValueError(f"the record holds no quiet span after the ref edge at {edge * 1e9:.3f} ns")
        levels.append(float(np.mean(difference[inside])))
    return np.array(levels)


def kick_levels(time, kicked, quiet, ref_edges, fb_edges, cycle, period, set_point, cycles=RETURN_CYCLES):
    """vctrl at the kick's start, the kick's delay, and the kicked less quiet copy at the end of each cycle.

    The kick's delay is the time at which the difference reaches half its
    value at the end of the kick cycle, less the middle of the edge pair. A
    kick that starts more than HOLD_LIMIT from the set point fails.
    """
    time, kicked = measure._waveform(time, kicked, "kicked vctrl")
    quiet = measure._waveform(time, quiet, "quiet vctrl")[1]
    ref = measure._increasing("ref edges", ref_edges, 2)
    fb = measure._increasing("fb edges", fb_edges, 2)
    if not 0 < cycle < ref.size - cycles:
        raise ValueError(f"no ref edge {cycle} with {cycles} cycles after it")
    edge = ref[cycle]
    partner = fb[np.argmin(np.abs(fb - edge))]
    if abs(abs(partner - edge) - KICK) > 0.5 * KICK:
        raise ValueError(f"the fb edge next to ref edge {cycle} is {abs(partner - edge) * 1e12:.1f} ps away, "
                         f"not about {KICK * 1e12:.0f} ps")
    start = min(edge, partner)
    vctrl = float(np.interp(start, time, kicked))
    if abs(vctrl - set_point) > HOLD_LIMIT:
        raise ValueError(f"vctrl is {vctrl:.4f} V at the kick, {abs(vctrl - set_point) * 1e3:.1f} mV from its "
                         f"set point of {set_point:.4f} V")

    difference = kicked - quiet
    levels = cycle_levels(time, difference, ref[cycle:cycle + cycles + 1], period)
    if abs(levels[0]) < 1e-4:
        raise ValueError(f"the kick moves vctrl by only {levels[0] * 1e3:.3f} mV")
    inside = (time >= start - period / 4) & (time <= edge + period / 2)
    level = difference[inside] / levels[0]
    crossing = measure.crossings(time[inside], level, 0.5, "rise")[0]
    return vctrl, float(crossing - (edge + partner) / 2), levels


def fit_return(records):
    """Returned share and per-reset ratio of kicks, from each kick's levels at the end of its cycle and after.

    A kick K comes back by -share K (1 - ratio^n) after n further resets, so
    each record, divided by its kick, is fitted as 1 - share (1 - ratio^n). The
    ratio is searched from 0 to RATIO_LIMIT and the share follows by least
    squares. Returns share, ratio and the rms misfit as a share of the kick.
    """
    normal = []
    for levels in records:
        levels = measure._vector("kick levels", levels, 3)
        if abs(levels[0]) < 1e-4:
            raise ValueError(f"a kick of {levels[0] * 1e3:.3f} mV has no return to fit")
        normal.append(levels / levels[0] - 1)
    if not normal:
        raise ValueError("no kick to fit")
    counts = np.concatenate([np.arange(1, values.size) for values in normal])
    moved = np.concatenate([values[1:] for values in normal])

    best = None
    for ratio in RATIO_GRID:
        shape = 1 - ratio ** counts
        share = -float(moved @ shape / (shape @ shape))
        misfit = float(np.sqrt(np.mean((moved + share * shape) ** 2)))
        if best is None or misfit < best[2]:
            best = (share, float(ratio), misfit)
    share, ratio, misfit = best
    if not RETURN_RANGE[0] <= share <= RETURN_RANGE[1]:
        raise ValueError(f"a returned share of {share:.3f} lies outside {RETURN_RANGE[0]:g} to {RETURN_RANGE[1]:g}")
    if misfit > max(RETURN_MISFIT, 0.25 * abs(share)):
        raise ValueError(f"a return with one ratio a reset does not describe the kicks (rms misfit {misfit:.3f} "
                         f"of the kick against a returned share of {share:.3f})")
    return share, ratio, misfit


def window_records(time, vctrl, ref_edges, cycle, period, quiet_cycle=QUIET_CYCLE, cycles=RETURN_CYCLES):
    """Time, vctrl and the quiet window's vctrl moved on to the kick window of cycle.

    The span runs from a period before the kick's ref edge to the end of the
    cycles read after it; the move is the time between the two windows' ref
    edges, whole periods of the source. A span that the record or its quiet
    copy does not hold fails.
    """
    time, vctrl = measure._waveform(time, vctrl, "vctrl")
    ref = measure._increasing("ref edges", ref_edges, 2)
    if not 0 <= quiet_cycle < cycle < ref.size - cycles:
        raise ValueError(f"no ref edges {quiet_cycle} and {cycle} to {cycle + cycles} for the quiet window and "
                         "the kick")
    start, stop = ref[cycle] - period, ref[cycle + cycles] + 0.9 * period
    shift = ref[cycle] - ref[quiet_cycle]
    if start - shift < time[0] or stop > time[-1]:
        raise ValueError(f"the record does not hold the quiet window and the kick window of cycle {cycle}")
    inside = (time >= start) & (time <= stop)
    return time[inside], vctrl[inside], np.interp(time[inside] - shift, time, vctrl)


def kick_run(folder, band, set_point, vdd, seconds, period=PERIOD):
    """Kicks, their delay and their return from the wave file of a kick run, each kick window less the
    quiet window."""
    data = waves.read_wrdata(Path(folder) / KICK_FILE, list(KICK_VECTORS))
    time = data["time"]
    ref = measure.crossings(time, data["v(refp)"], vdd / 2, "rise")
    fb = measure.crossings(time, data["v(fbp)"], vdd / 2, "rise")
    kicked = data["v(vctrl)"]
    offset = data["v(xcp.vdum)"] - kicked
    starts, delays, records, vdum = [], [], [], []
    for times in kick_times(period):
        span, window, quiet = window_records(time, kicked, ref, times.cycle, period)
        vctrl, delay, levels = kick_levels(span, window, quiet, ref, fb, times.cycle, period, set_point)
        cycle = (time >= ref[times.cycle] - KICK) & (time < ref[times.cycle + 1])
        largest = offset[cycle][np.argmax(np.abs(offset[cycle]))]
        later = np.interp(ref[times.cycle + 1:times.cycle + RETURN_CYCLES + 1], time, offset)
        starts.append(vctrl)
        delays.append(delay)
        records.append(levels)
        vdum.append(np.concatenate(([largest], later)))
    down, up = records[0][0], records[1][0]
    if not down < 0 < up:
        raise ValueError(f"fb early must lower vctrl and fb late raise it, got {down * 1e3:.2f} and {up * 1e3:.2f} mV")
    returns = tuple(fit_return([record]) for record in records)
    return KickRun(band, set_point, tuple(starts), (down, up), tuple(records), tuple(vdum),
                   float(np.mean(delays)), returns, seconds)


def kick_fits(corner, logs, points, period=PERIOD):
    """{band: KickRun} of the kick runs at points, {band: vctrl}."""
    fits = {}
    for band, vctrl in vctrl_points(corner, points).items():
        name = kick_name(band)
        if name not in logs:
            raise spice.SimulationError(f"{name}: no log")
        seconds = spice.usage(logs[name])[0]
        fits[band] = kick_run(corner.folder / name, band, vctrl, corner.vdd, seconds, period)
    return fits


# ------------------------------------------------------------------------------
# Lag of the corner
# ------------------------------------------------------------------------------

class BiasPath(NamedTuple):
    lag: LagFit              # vctrl step through rbias to the line
    seconds: float           # CPU of the step run


def bias_fits(corner, logs, bands, period=PERIOD):
    """{band: BiasPath} of the step runs."""
    fits = {}
    for band in vctrl_points(corner, bands):
        name = job_name(band)
        if name not in logs:
            raise spice.SimulationError(f"{name}: no log")
        seconds = spice.usage(logs[name])[0]
        fits[band] = BiasPath(step_fit(corner.folder / name, corner.vdd, period), seconds)
    return fits


def per_band(name, times):
    """A time of the bias path for Parameters: one band's value serves all four, or each band its own.

    Where some bands are measured and not all, the lowest measured band
    stands in for the rest, so the model must run only in the measured ones.
    """
    times = {int(band): measure._number(f"{name} of band {band}", time) for band, time in times.items()}
    if not times or set(times) - set(BANDS):
        raise ValueError(f"{name} of bands {sorted(times)}: bands 0 to 3 expected")
    if len(times) == 1:
        return next(iter(times.values()))
    return {band: times.get(band, times[min(times)]) for band in BANDS}


def path_times(paths, kick):
    """Parameters.bias_tau and Parameters.bias_delay of the fits of bias_fits and one kick run.

    The delay is the dead time of rbias and the delay of the pump's kick.
    """
    return (per_band("bias_tau", {band: path.lag.tau for band, path in paths.items()}),
            per_band("bias_delay", {band: max(path.lag.delay + kick.delay, 0.0) for band, path in paths.items()}))


def kick_shares(kicks, up, down, c_lf, kick=KICK):
    """Charge of a kick against the DC currents, as shares (up, down).

    A PFD pulse kick seconds longer moves vctrl by I kick / C_lf if the pump
    gives its DC current I for the whole of the added width. kicks are the
    moves of the early and the late fb edge (down, then up, in V); up and
    down the DC currents of the same band at the same vctrl, A.
    """
    down_v, up_v = (measure._number("kick", value) for value in kicks)
    if not down_v < 0 < up_v:
        raise ValueError(f"the early kick must lower vctrl and the late one raise it, got {down_v * 1e3:.3f} "
                         f"and {up_v * 1e3:.3f} mV")
    up, down = measure._number("up current", up, positive=True), measure._number("down current", down, positive=True)
    c_lf, kick = measure._number("C_lf", c_lf, positive=True), measure._number("kick", kick, positive=True)
    return up_v * c_lf / (up * kick), -down_v * c_lf / (down * kick)


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def requested_points(text):
    """BIAS_STEP_POINTS as band:vctrl pairs separated by commas, or bands alone."""
    pairs = [item.split(":") for item in text.split(",") if item.strip()]
    if all(len(pair) == 1 for pair in pairs):
        return [int(pair[0]) for pair in pairs]
    if any(len(pair) != 2 for pair in pairs):
        raise ValueError(f"BIAS_STEP_POINTS {text!r}: give band or band:vctrl items")
    return {int(band): float(vctrl) for band, vctrl in pairs}


def main():
    corner = spice.Corner.from_environment()
    bands = requested_points(os.environ.get("BIAS_STEP_POINTS", "0,1,2,3"))
    period = 1 / float(os.environ.get("BIAS_STEP_FREQUENCY_HZ", 1 / PERIOD))
    jobs = step_jobs(corner, bands, period) | kick_jobs(corner, bands, period)
    logs = spice.run_all(corner, jobs, workers=int(os.environ.get("BIAS_STEP_WORKERS", "2")))
    points = vctrl_points(corner, bands)
    kicks = kick_fits(corner, logs, bands, period)
    for band, path in bias_fits(corner, logs, bands, period).items():
        kick = kicks[band]
        print(f"band{band}_vctrl_v = {points[band]:.4f}")
        print(f"band{band}_bias_tau_ps = {path.lag.tau * 1e12:.1f}")
        print(f"band{band}_bias_dead_time_ps = {path.lag.delay * 1e12:.1f}")
        print(f"band{band}_stage_gain_ps_per_v = {path.lag.gain * 1e12:.1f}")
        print(f"band{band}_residual_ps = {path.lag.residual * 1e12:.4f}")
        print(f"band{band}_response_ps = {path.lag.response * 1e12:.3f}")
        print(f"band{band}_step_cpu_s = {path.seconds:.1f}")
        print_kick(f"band{band}_", kick)


def print_kick(prefix, kick):
    """Figures of one kick run, one a line."""
    print(f"{prefix}pump_delay_ps = {kick.delay * 1e12:.1f}")
    for name, vctrl, levels, vdum in zip(("early", "late"), kick.vctrl, kick.levels, kick.vdum):
        print(f"{prefix}{name}_kick_vctrl_v = {vctrl:.4f}")
        print(f"{prefix}{name}_kick_mv = {levels[0] * 1e3:.3f}")
        print(f"{prefix}{name}_vdum_offset_mv = {vdum[0] * 1e3:.2f}")
        print(f"# {prefix}{name} return by cycle, mV: " + " ".join(f"{v * 1e3:+.3f}" for v in np.diff(levels)))
        print(f"# {prefix}{name} vdum - vctrl at the following ref edges, mV: "
              + " ".join(f"{v * 1e3:.2f}" for v in vdum[1:]))
    for name, (share, ratio, misfit) in zip(("early", "late"), kick.returns):
        print(f"{prefix}{name}_return_share = {share:.4f}")
        print(f"{prefix}{name}_return_ratio = {ratio:.3f}")
        print(f"{prefix}{name}_return_misfit = {misfit:.4f}")
    print(f"{prefix}kick_cpu_s = {kick.seconds:.1f}")


if __name__ == "__main__":
    spice.bench("bias_step", main)
