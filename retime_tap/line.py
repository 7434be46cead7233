# ------------------------------------------------------------------------------
# line.py  stimulus, open-loop delay runs and delay fits of the line
# ------------------------------------------------------------------------------

import re
from pathlib import Path

import numpy as np

from . import measure, spice

PERIOD      = 312.5e-12
TAPS        = [f"tap{k}" for k in range(8)]
LEVELS      = ("spice/dline.sp",)
LOOP_FILTER = "spice/lf.sp"
EDGE        = 20e-12
WINDOW      = 0.20              # control window margin from each rail
CYCLES      = 4           # open-loop cycles before the delay is read
TAIL        = 1.5e-9      # run after the read edge, over the longest line at the window's bottom
MARGIN      = 100e-12     # run after the longest line of the band, for its faster points


def seconds(value):
    """A time as a SPICE number with enough digits that a period stays exact over a run."""
    return f"{value:.15g}"


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

def levels(band, code, arm_at, preset=0, period=PERIOD):
    lines = [f"Vdd vdd 0 {{vdd}}",
             f"Vck cksrc 0 pulse(0 {{vdd}} 0 {seconds(EDGE)} {seconds(EDGE)} "
             f"{seconds(period / 2 - EDGE)} {seconds(period)})",
             "Rck cksrc ck_in 200",
             "Ibias ibias 0 10u"]
    bits = {"band0": band & 1, "band1": band >> 1, "preset": preset}
    bits |= {f"code{k}": (code >> k) & 1 for k in range(6)}
    for name, bit in bits.items():
        lines.append(f"V{name} l_{name} 0 {{{bit}*vdd}}")
        lines.append(f"R{name} l_{name} {name} 1k")
    if arm_at is None:
        lines += ["Varm l_arm 0 0", "Rarm l_arm arm 1k"]
    else:
        lines += [f"Varm l_arm 0 pwl(0 0 {seconds(arm_at)} 0 {seconds(arm_at + EDGE)} {{vdd}})", "Rarm l_arm arm 1k"]
    return lines


# ------------------------------------------------------------------------------
# Open loop: line delay against vctrl
# ------------------------------------------------------------------------------

# The pump is the real load of icp. Its switches idle (current steered into the
# dummy node), and its vctrl is the bench's, on the loop capacitor.
def pump_load():
    return ["Vvset vset 0 {vctrl}",
            "Rvset vset vctrl 100",
            f"Clf vctrl 0 {{{loop_capacitor_ff():g}f*cap_scale}}",
            "Rvpre vset vpre 100k",
            "Vup l_up 0 0",
            "Rup l_up up 1k",
            "Vupb l_upb 0 {vdd}",
            "Rupb l_upb upb 1k",
            "Vdn l_dn 0 0",
            "Rdn l_dn dn 1k",
            "Vdnb l_dnb 0 {vdd}",
            "Rdnb l_dnb dnb 1k",
            "xcp up upb dn dnb icp preset vpre vctrl vdd 0 pump"]


# routes between blocks, as on the top level
ROUTES = ["ck_line", "vbn", "vbp", "icp", "vctrl", "kt0", "kt1", "kt2"]


# the stage outputs from the line's input to fb, each through a tap buffer
CHAIN = ["ref", "tap1", "tap2", "tap3", "tap4", "tap5", "tap6", "tap7", "fb"]


def edge_chain(level, edge):
    """Control lines that set delay from ref's rising edge number edge to the fb edge it makes.

    fb's own edge count can differ from ref's by a pulse lost while the line
    starts, which would read one period too long. Each stage is shorter than
    a period, so the edge is followed stage by stage: each tap's first rise
    after the one before it.
    """
    lines = [f"meas tran e0 when v({CHAIN[0]})={level} rise={edge}"]
    lines += [f"meas tran e{index} when v({node})={level} rise=1 td=$&e{index - 1}"
              for index, node in enumerate(CHAIN[1:], start=1)]
    return lines + [f"let delay = e{len(CHAIN) - 1} - e0"]


# Sparse in place of KLU and a firmer shunt: with the pump on icp, KLU and 1e12 ohm
# find no operating point at ff. Source stepping at once (gminsteps=0) finds the
# operating point in a fifth of the time of gmin stepping, at the same delays, so
# it is tried first. A deck it cannot solve is run again with gmin stepping.
SOLVERS = (".options sparse rshunt=1e9 gminsteps=0",
           ".options sparse rshunt=1e9")


def open_loop_deck(corner, band, vctrl, period=PERIOD, cycles=CYCLES, solver=SOLVERS[0], tail=TAIL):
    body = levels(band, 16, None, period=period)
    body += [solver,
             f".param vctrl={vctrl:.5f}",
             "xck ck_in ck_line ck_div vdd 0 ckbuf",
             "xkdec band0 band1 kt0 kt1 kt2 vdd 0 banddec",
             "xrb vctrl ibias kt0 kt1 kt2 vbn vbp icp_rb vdd 0 rbias",
             "Vicp icp_rb icp 0",
             *pump_load(),
             "xdl ck_line vbn vbp band0 band1 ref tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 fb vdd 0 dline",
             "Cdiv ck_div 0 {5f*cap_scale}"]
    body += [f"C{net} {net} 0 {{4f*cap_scale}}" for net in ["ref", "fb"] + TAPS]
    body += [f"Cw_{net} {net} 0 {{1.5f*cap_scale}}" for net in ROUTES]
    level = f"{corner.vdd / 2:.4f}"
    start, stop = seconds(4 * period), seconds((cycles + 1) * period)
    body += [".control", f"tran 2p {seconds(cycles * period + tail)}", *edge_chain(level, cycles + 1),
             f"meas tran va1 avg v(xrb.a1) from={start} to={stop}",
             f"meas tran va2 avg v(xrb.a2) from={start} to={stop}",
             f"meas tran icp avg i(vicp) from={start} to={stop}",
             "print delay va1 va2 icp", ".endc"]
    return spice.deck(corner, f"open loop band {band} vctrl {vctrl:.4f} at {1e-9 / period:.2f} GHz",
                      "\n".join(body), LEVELS)


def open_loop_job(corner, band, vctrl, period=PERIOD):
    """The open-loop deck of one point for spice.run_all, with its solver settings in order."""
    return spice.Attempts(lambda solver: open_loop_deck(corner, band, vctrl, period, solver=solver), SOLVERS)


def short_tail(longest, period):
    """The tail of a point whose line is faster than longest, long enough for the bias averages too."""
    return min(TAIL, max(longest, period) + MARGIN)


def faster_job(corner, band, vctrl, period, log):
    """The open-loop job of a point that waits for the log of its band's slowest point.

    The run stops MARGIN after the slowest line. A point whose fb edge falls
    after that is run again with the whole tail, so a short run gives no
    figure of its own.
    """
    found = spice.values(log)
    if "delay" not in found:
        raise spice.SimulationError(f"band {band}: the slowest point printed no delay")
    tail = short_tail(found["delay"], period)
    if tail >= TAIL:
        return open_loop_job(corner, band, vctrl, period)
    settings = tuple((solver, length) for length in (tail, TAIL) for solver in SOLVERS)
    return spice.Attempts(lambda setting: open_loop_deck(corner, band, vctrl, period, solver=setting[0],
                                                         tail=setting[1]), settings)


def band_jobs(corner, points, name, period=PERIOD):
    """Open-loop jobs of some (band, vctrl) points for spice.run_all, as {name(band, vctrl): job}.

    The line is slowest at the lowest vctrl of its band, so that point runs
    with the whole tail, and the band's other points wait for its delay and
    stop soon after it. The slowest points come first, so no job waits long.
    """
    slowest = {}
    for band, vctrl in points:
        slowest[band] = min(vctrl, slowest.get(band, vctrl))
    jobs = {name(band, vctrl): open_loop_job(corner, band, vctrl, period) for band, vctrl in slowest.items()}
    for band, vctrl in points:
        if vctrl != slowest[band]:
            jobs[name(band, vctrl)] = spice.After(
                name(band, slowest[band]),
                lambda log, band=band, vctrl=vctrl: faster_job(corner, band, vctrl, period, log))
    return jobs


def open_name(band, vctrl):
    return f"open_b{band}_{round(vctrl * 1e4)}"


def line_delays(corner, points, period=PERIOD):
    delay, _, logs = line_runs(corner, points, period)
    return delay, logs


def line_runs(corner, points, period=PERIOD, workers=4):
    """Delay and bias currents at each (band, vctrl); the line current is I1 + I0 of rbias."""
    logs = spice.run_all(corner, band_jobs(corner, points, open_name, period), workers)
    res_scale = header_param(corner.header, "res_scale")
    first, second = rbias_resistors(corner.netlist.read_text())
    delay, bias = {}, {}
    for point in points:
        name = open_name(*point)
        found = spice.values(logs[name])
        missing = [key for key in ("delay", "va1", "va2", "icp") if key not in found]
        if missing:
            raise spice.SimulationError(f"{name}: no {', '.join(missing)} in the log")
        delay[point] = found["delay"]
        bias[point] = {"line": found["va1"] / (first * res_scale) + found["va2"] / (second * res_scale),
                       "icp": found["icp"]}
    return delay, bias, logs


def rbias_resistors(netlist):
    """R1 and R2 of rbias, before res_scale, from the netlist text.

    The line current is I1 + I0 = v(a1)/R1 + v(a2)/R2, the currents the two amplifiers force.
    """
    body = re.search(r"(?ims)^\s*\.subckt\s+rbias\s.*?^\s*\.ends", netlist)
    if not body:
        raise spice.SimulationError("the netlist has no rbias")
    values = []
    for name, node in (("R1", "a1"), ("R2", "a2")):
        found = re.findall(rf"(?im)^{name}\s+(?:{node}\s+vss|vss\s+{node})\s+\{{?\s*([0-9.]+)([kmegu]*)\s*\*\s*res_scale\s*\}}?\s*$",
                           body.group(0))
        if len(found) != 1:
            raise spice.SimulationError(f"rbias has {len(found)} lines for {name} from {node} to vss")
        number, unit = found[0]
        scale = {"": 1.0, "k": 1e3, "meg": 1e6}.get(unit.lower())
        if scale is None:
            raise spice.SimulationError(f"rbias {name} has the unit {unit!r}")
        values.append(float(number) * scale)
    return tuple(values)


def header_param(header, name):
    """A .param of the corner header, such as res_scale."""
    text = header.read_text() if hasattr(header, "read_text") else str(header)
    found = re.findall(rf"(?im)^\s*\.param\s+{name}\s*=\s*([-+0-9.eE]+)\s*$", text)
    if len(found) != 1:
        raise spice.SimulationError(f"the corner header sets {name} {len(found)} times")
    return float(found[0])


def loop_capacitor_ff(path=None):
    """C_lf of the loop filter deck in fF, before cap_scale."""
    text = Path(path or spice.ROOT / LOOP_FILTER).read_text()
    values = re.findall(r"(?im)^C\w*\s+vctrl\s+vss\s+\{\s*([0-9.]+)f\s*\*\s*cap_scale\s*\}\s*$", text)
    if len(values) != 1:
        raise spice.SimulationError(f"{LOOP_FILTER} holds {len(values)} loop capacitors, one expected")
    return float(values[0])


def loop_capacitor(corner):
    """C_lf in F at the corner's cap_scale."""
    return loop_capacitor_ff() * 1e-15 * header_param(corner.header, "cap_scale")


# ------------------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------------------

def fixed_delay_fit(current, delay):
    """Least-squares D = D0 + Q/I; returns (D0, Q)."""
    current = measure._vector("current", current)
    delay = measure._vector("delay", delay)
    if current.size != delay.size:
        raise ValueError(f"{current.size} currents against {delay.size} delays")
    if current.size < 3:
        raise ValueError(f"{current.size} points, at least 3 needed for a fit")
    if np.any(current <= 0):
        raise ValueError("a line current is not positive")
    inverse = 1 / current
    if np.ptp(inverse) <= 1e-9 * np.max(inverse):
        raise ValueError("the currents do not differ, so D0 and Q cannot be told apart")
    slope, intercept = np.polyfit(inverse, delay, 1)
    return float(intercept), float(slope)


def lock_point(vctrl, delay, period):
    """vctrl where the delay equals the period, and dD/dvctrl there, from a local quadratic.

    Returns None when the delay does not cross the period inside the points.
    """
    vctrl = measure._vector("vctrl", vctrl)
    delay = measure._vector("delay", delay)
    if vctrl.size != delay.size or vctrl.size < 2:
        raise ValueError("vctrl and delay need the same length of at least 2")
    order = np.argsort(vctrl)
    vctrl, delay = vctrl[order], delay[order]
    if np.any(np.diff(vctrl) <= 0):
        raise ValueError("a vctrl point repeats")
    above = delay - period
    crossing = np.nonzero(np.sign(above[:-1]) * np.sign(above[1:]) <= 0)[0]
    if crossing.size == 0:
        return None
    k = int(crossing[0])
    if vctrl.size == 2:
        slope = (delay[1] - delay[0]) / (vctrl[1] - vctrl[0])
        return float(vctrl[0] + (period - delay[0]) / slope), float(slope)
    first = min(k, vctrl.size - 3)
    span = slice(first, first + 3)
    a, b, c = np.polyfit(vctrl[span], delay[span], 2)
    roots = np.roots([a, b, c - period])
    roots = [r.real for r in roots if abs(r.imag) < 1e-12 and vctrl[k] - 1e-9 <= r.real <= vctrl[k + 1] + 1e-9]
    if not roots:
        slope = (delay[k + 1] - delay[k]) / (vctrl[k + 1] - vctrl[k])
        return float(vctrl[k] + (period - delay[k]) / slope), float(slope)
    lock = roots[0]
    return float(lock), float(2 * a * lock + b)


def interpolate(vctrl, values, at):
    vctrl = measure._vector("vctrl", vctrl)
    values = measure._vector("values", values)
    order = np.argsort(vctrl)
    if not vctrl[order][0] <= at <= vctrl[order][-1]:
        raise ValueError(f"{at:g} lies outside the points")
    return float(np.interp(at, vctrl[order], values[order]))


def window_margin(vctrl, low, high):
    """Distance of a lock point from the nearer end of the window, negative outside it."""
    return min(vctrl - low, high - vctrl)


def best_band(locks, low, high):
    """The band whose lock point lies deepest inside the window, with its margin.

    locks: {band: lock vctrl or None}. Returns (band, margin) or None where no band locks.
    """
    inside = {band: window_margin(lock, low, high) for band, lock in locks.items() if lock is not None}
    if not inside:
        return None
    band = max(inside, key=lambda b: (inside[b], -b))
    return band, inside[band]
