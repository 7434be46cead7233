# ------------------------------------------------------------------------------
# matching.py  loaded line under mismatch, trimmed to one period
# ------------------------------------------------------------------------------

import dataclasses
import re
from typing import NamedTuple

import numpy as np

from . import line, measure, mismatch, model, spice, trim

PERIOD      = line.PERIOD
CODE        = 16                  # strobe at tap 2, as in the loop bench
WINDOW      = line.WINDOW
TOP         = "spice/retime_tap.sp"
LEVELS      = ("spice/dline.sp", "spice/pi.sp")
CHAIN       = ["tap0", "tap1", "tap2", "tap3", "tap4", "tap5", "tap6", "tap7", "fb"]
SAMPLES     = " ".join(f"samp{k}" for k in range(8))
OP_NODES    = "op_nodes.ic"
SECOND_STEP = 0.03                # V, from vpre towards the nominal trim
TAP0_GUESS  = 150e-12             # tap0 after its clock edge, over its value at every corner

# From the operating point the line and its bias need two cycles to settle:
# at tt the first edge reads fb - tap0 10 ps long and the second moves the
# spacings by up to 0.45 ps, where the third lies within 0.02 ps of the fifth.
# Every run therefore reads the third edge.
READ_EDGE = 3
TIME_STEP = 2.5e-12           # spacings within 0.03 ps of a 1 ps step, 0.18 ps at 4 ps
OVERSHOOT = 0.15              # the second point goes this share past the predicted trim
OVER_SPAN = 2e-12             # and moves fb - tap0 at least this much past it
LONGEST   = 1.15 * PERIOD     # fb - tap0 that a run holds

# Sparse with a shunt, source stepping first, as the open-loop line decks, and
# the loop's setting for a deck that neither solves. The nodeset picks the
# disarmed state of the PFD's arm latch.
SOLVERS = line.SOLVERS + (".options sparse rshunt=1e8 noopiter",)
NODESET = ".nodeset v(xpfd.arm_master)=0 v(xpfd.arm_slave)={vdd} v(xcp.vbp)=0.3"


# ------------------------------------------------------------------------------
# Circuit
# ------------------------------------------------------------------------------

def routes(text=None):
    """The route capacitors of the top level, with vss as node 0."""
    text = (spice.ROOT / TOP).read_text() if text is None else text
    found = [re.sub(r"\bvss\b", "0", row.strip()) for row in text.splitlines() if re.match(r"\s*Cw_\w+\s", row)]
    if not found:
        raise spice.SimulationError(f"{TOP} holds no route capacitor")
    return found


def vctrl_source():
    """vctrl from a source through 100 ohm on the loop capacitor; vpre from the same level through 100 kohm."""
    return ["Vvset vset 0 {vctrl}",
            "Rvset vset vctrl 100",
            f"Clf vctrl 0 {{{line.loop_capacitor_ff():g}f*cap_scale}}",
            "Rvpre vset vpre 100k"]


def code_sources(schedule):
    """Code bits through 1 kohm, from [(time, code), ...]; one entry gives a steady code.

    Each change takes one clock edge time, so a bit moves like a logic output.
    """
    if not schedule or schedule[0][0] != 0:
        raise ValueError("the code schedule must start at time 0")
    lines = []
    for bit in range(6):
        levels = [(schedule[0][1] >> bit) & 1]
        points = [f"0 {{{levels[0]}*vdd}}"]
        for time, code in schedule[1:]:
            level = (code >> bit) & 1
            if level != levels[-1]:
                points += [f"{line.seconds(time)} {{{levels[-1]}*vdd}}",
                           f"{line.seconds(time + line.EDGE)} {{{level}*vdd}}"]
                levels.append(level)
        source = f"pwl({' '.join(points)})" if len(points) > 1 else points[0].split(" ", 1)[1]
        lines += [f"Vcode{bit} l_code{bit} 0 {source}", f"Rcode{bit} l_code{bit} code{bit} 1k"]
    return lines


def circuit(band, schedule=((0, CODE),)):
    """The line with the loads of its outputs as on the top level, the PFD disarmed.

    The PFD stays disarmed so the pump's switches idle and vctrl holds its
    source level; its inputs still load ref and fb.
    """
    body = [row for row in line.levels(band, schedule[0][1], None) if not re.match(r"[VR]code\d", row)]
    body += code_sources(list(schedule))
    body += vctrl_source()
    body += ["xck   ck_in ck_line ck_div vdd 0 ckbuf",
             "xdiv  ck_div clk_div vdd 0 div8",
             "xkdec band0 band1 kt0 kt1 kt2 vdd 0 banddec",
             "xrb   vctrl ibias kt0 kt1 kt2 vbn vbp icp vdd 0 rbias",
             "xcp   up upb dn dnb icp preset vpre vctrl vdd 0 pump",
             "xpfd  ref fb arm up upb dn dnb vdd 0 pfd",
             "xdl   ck_line vbn vbp band0 band1 ref tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 fb vdd 0 dline",
             f"xts   ref tap1 tap2 tap3 tap4 tap5 tap6 tap7 fb clk_div {SAMPLES} vdd 0 tapsamp",
             "xpi   tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 code0 code1 code2 code3 code4 code5 ea eb vdd 0 pi",
             "xstb  ea eb dqs_out vdd 0 strobe",
             "xarb  ref dqs_out fb cal_en clk_div samp_dqs vdd 0 dqsarb",
             "Vcal  cal_level 0 0",
             "Rcal  cal_level cal_en 1k",
             "Cdqs  dqs_out 0 {20f*cap_scale}",
             "Cclk  clk_div 0 {5f*cap_scale}"]
    return body + routes() + [NODESET]


# ------------------------------------------------------------------------------
# Mismatch and decks
# ------------------------------------------------------------------------------

def varied_cells(corner, folder):
    """A copy of the corner's cells with a delvtrand on every FinFET, and the count of FinFETs."""
    text, count = mismatch.vary(corner.netlist.read_text())
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "cells_varied.spice"
    path.write_text(text)
    return path, count


def deck(corner, title, body, cells=None, seed=None):
    """A deck of the given body; with a seed, on the varied cells, its seed line before the header.

    ngspice takes the first .option seed it reads, and the header holds its own.
    """
    if (cells is None) != (seed is None):
        raise ValueError("a varied deck needs both its cells and its seed")
    if cells is None:
        return spice.deck(corner, title, body, LEVELS)
    text = spice.deck(dataclasses.replace(corner, netlist=cells), title, body, LEVELS)
    first, rest = text.split("\n", 1)
    return f"{first}\n{mismatch.seed_line(seed)}\n{rest}"


def edge_lines(prefix, level, edge, names=CHAIN):
    """Measures of ref's and the first name's rising edge number edge, then each next name's edge after it."""
    lines = [f"meas tran {prefix}_ref when v(ref)={level} rise={edge}",
             f"meas tran {prefix}_{names[0]} when v({names[0]})={level} rise={edge}"]
    lines += [f"meas tran {prefix}_{name} when v({name})={level} rise=1 td=$&{prefix}_{before}"
              for before, name in zip(names, names[1:])]
    return lines


def stop_time(tap0, edge=READ_EDGE, longest=LONGEST):
    """Run length that holds the fb edge of rising edge number edge, tap0 after the clock edge."""
    return (edge - 1) * PERIOD + tap0 + longest + 20e-12


def span_lines(prefix):
    """Control lines that keep fb - tap0 of a point in a variable, which survives the next run."""
    return [f"let span_{prefix} = {prefix}_fb - {prefix}_tap0", f'set span_{prefix} = "$&span_{prefix}"']


def run_lines(corner, prefix, stop, edge=READ_EDGE, vctrl=None):
    """One transient of a control section, after alterparam and reset where vctrl is given."""
    lines = [f"alterparam vctrl={vctrl}", "reset"] if vctrl is not None else []
    return lines + [f"tran {line.seconds(TIME_STEP)} {line.seconds(stop)}",
                    *edge_lines(prefix, f"{corner.vdd / 2:.4f}", edge), *span_lines(prefix)]


def second_lines(first, slope, period=PERIOD):
    """vctrl of the second point: past the trim that the first point and the slope (s/V) predict."""
    over = OVER_SPAN / abs(slope)
    return [f"let move = ({line.seconds(period)} - $span_p0) / ({slope:.6e})",
            f"let vsecond = {first:.6f} + {1 + OVERSHOOT} * move + (2 * (move ge 0) - 1) * {over:.6f}",
            'set vsecond = "$&vsecond"', "print vsecond"]


def trim_lines(period=PERIOD):
    """The vctrl where fb - tap0 is one period on the straight line through p0 and p1."""
    return [f"let vtrim = $vfirst + ({line.seconds(period)} - $span_p0) * ($vsecond - $vfirst) / "
            f"($span_p1 - $span_p0)", 'set vtrim = "$&vtrim"', "print vtrim"]


def trim_control(corner, first, slope, tap0, trim_point=False, trim_stop=None, after=(), write_op=False):
    """Control lines of a trim run: p0 at vctrl first, p1 past the trim it predicts, and with trim_point a
    run at the trim of the two, read as pt, of trim_stop if longer, followed by the lines of after. With
    write_op the operating point at first is written to OP_NODES before."""
    stop = stop_time(tap0)
    lines = [".control", f'set vfirst = "{first:.6f}"', *(["op", f"wrnodev {OP_NODES}"] if write_op else []),
             *run_lines(corner, "p0", stop),
             *second_lines(first, slope), *run_lines(corner, "p1", stop, vctrl="$vsecond")]
    if trim_point:
        lines += [*trim_lines(), *run_lines(corner, "pt", max(stop, trim_stop or 0), vctrl="$vtrim"), *after]
    return lines + [".endc"]


def trim_deck(corner, band, first, slope, tap0, solver, cells=None, seed=None, schedule=((0, CODE),),
              nodeset=(), **options):
    body = [solver, f".param vctrl={first:.6f}", *circuit(band, schedule), *nodeset,
            *trim_control(corner, first, slope, tap0, **options)]
    sample = "nominal" if seed is None else f"seed {seed}"
    return deck(corner, f"loaded line trimmed, band {band}, {sample}, from vctrl {first:.4f}", "\n".join(body),
                cells, seed)


def trim_job(corner, band, first, slope, tap0, cells=None, seed=None, **options):
    return spice.Attempts(lambda solver: trim_deck(corner, band, first, slope, tap0, solver, cells, seed,
                                                   **options), SOLVERS)


def points_deck(corner, band, vctrls, tap0, solver, cells=None, seed=None, edge=READ_EDGE, longest=LONGEST,
                schedule=((0, CODE),), nodeset=(), write_op=False):
    """Runs at each vctrl, each read as p0, p1, ...; with write_op the operating point at the first is
    written to OP_NODES before."""
    stop = stop_time(tap0, edge, longest)
    lines = [".control", *(["op", f"wrnodev {OP_NODES}"] if write_op else [])]
    for index, vctrl in enumerate(vctrls):
        lines += run_lines(corner, f"p{index}", stop, edge, f"{vctrl:.6f}" if index else None)
    body = [solver, f".param vctrl={vctrls[0]:.6f}", *circuit(band, schedule), *nodeset, *lines, ".endc"]
    sample = "nominal" if seed is None else f"seed {seed}"
    title = f"loaded line, band {band}, {sample}, vctrl " + " ".join(f"{v:.4f}" for v in vctrls)
    return deck(corner, title, "\n".join(body), cells, seed)


def points_job(corner, band, vctrls, tap0, cells=None, seed=None, **options):
    return spice.Attempts(lambda solver: points_deck(corner, band, vctrls, tap0, solver, cells, seed, **options),
                          SOLVERS)


def run_folder(corner, name, log):
    """The folder of the attempt of job name whose log run_all returned."""
    for index in range(len(SOLVERS)):
        folder = corner.folder / (name + (f"_s{index}" if index else ""))
        if (folder / f"{folder.name}.log").is_file() and (folder / f"{folder.name}.log").read_text(errors="replace") == log:
            return folder
    raise spice.SimulationError(f"no run folder of {name} holds its log")


def run_points(corner, name, band, vctrls, tap0, **options):
    """One run of points_job in its own folder: its log and its points."""
    log = spice.run_all(corner, {name: points_job(corner, band, vctrls, tap0, **options)}, 1)[name]
    return log, points(log, vctrls)


# ------------------------------------------------------------------------------
# Reading a run
# ------------------------------------------------------------------------------

class Point(NamedTuple):
    vctrl: float
    edges: dict               # {name: edge time, s}, ref and the chain


def points(log, vctrls, prefixes=None):
    """The points of a run from its log; a missing edge fails."""
    found = spice.values(log)
    prefixes = [f"p{k}" for k in range(len(vctrls))] if prefixes is None else prefixes
    result = []
    for prefix, vctrl in zip(prefixes, vctrls):
        keys = [f"{prefix}_{name}" for name in ["ref"] + CHAIN]
        missing = [key for key in keys if key not in found]
        if missing:
            raise spice.SimulationError(f"the log gives no {', '.join(missing)}")
        result.append(Point(vctrl, {name: found[f"{prefix}_{name}"] for name in ["ref"] + CHAIN}))
    return result


def trim_point(log):
    """vctrl and edges of the run at the control section's own trim."""
    found = spice.values(log)
    if "vtrim" not in found:
        raise spice.SimulationError("the log gives no vtrim")
    return points(log, [found["vtrim"]], ["pt"])[0]


def span(point):
    return point.edges["fb"] - point.edges["tap0"]


def delay(point):
    """fb after ref, the delay that the product's search reads."""
    return point.edges["fb"] - point.edges["ref"]


def trimmed(low, high, period=PERIOD):
    """trim.one_period on two points, over the chain's edges."""
    pick = lambda point: (point.vctrl, {name: point.edges[name] for name in CHAIN})
    return trim.one_period(pick(low), pick(high), period)


def spacing_errors(edges, period=PERIOD):
    """Each spacing tap0 to tap1 ... tap7 to fb, less T/8, s."""
    return trim.spacings(edges, CHAIN, period)


def edge_slopes(low, high):
    """Each edge's move against vctrl between two points, s/V."""
    if low.vctrl == high.vctrl:
        raise ValueError("the two points lie at one vctrl")
    return {name: (high.edges[name] - low.edges[name]) / (high.vctrl - low.vctrl) for name in low.edges}


def extrapolated(point, slopes, period=PERIOD):
    """The point moved along the given edge slopes to the vctrl where fb - tap0 is one period."""
    gain = slopes["fb"] - slopes["tap0"]
    if not gain < 0:
        raise ValueError(f"fb - tap0 does not fall with vctrl: {gain * 1e9:.1f} ps/mV")
    move = (period - span(point)) / gain
    return Point(point.vctrl + move, {name: point.edges[name] + move * slopes[name] for name in point.edges})


def trim_mismatch(found, point, period=PERIOD):
    """Largest difference of a spacing between the interpolated trim and a run at it, and of fb - tap0 from
    the period at that run, s."""
    spacing = np.max(np.abs(spacing_errors(found.edges, period) - spacing_errors(point.edges, period)))
    return float(spacing), float(abs(span(point) - period))


# ------------------------------------------------------------------------------
# Band and bracket
# ------------------------------------------------------------------------------

def kept(delay_s, period=PERIOD):
    """True where the product's search keeps a band whose line reads delay_s at the preset."""
    return model.kept_word(model.tap_word(delay_s, period, 0.0))


def secant(first, second, period=PERIOD):
    """vctrl where fb - tap0 is one period on the straight line through two points, and the slope, s/V."""
    slope = (span(second) - span(first)) / (second.vctrl - first.vctrl)
    if not slope < 0:
        raise spice.SimulationError(f"fb - tap0 does not fall with vctrl: {slope * 1e9:.1f} ps/mV")
    return first.vctrl + (period - span(first)) / slope, slope


def inside_window(vctrl, vdd):
    return WINDOW <= vctrl <= vdd - WINDOW


def pick_band(corner, vpre, schedule=((0, CODE),), write_op=False):
    """The band the search keeps at vpre, from band 3 down, with the nominal line's point there and the
    folder of its run, which holds its operating point where write_op is given."""
    for band in (3, 2, 1, 0):
        log, (point,) = run_points(corner, f"band{band}", band, [vpre], TAP0_GUESS, edge=2, longest=2.6 * PERIOD,
                                   schedule=schedule, write_op=write_op)
        print(f"# band {band} at vpre {vpre:.4f} V: fb {delay(point) * 1e12:.2f} ps after ref")
        if kept(delay(point)):
            return band, point, run_folder(corner, f"band{band}", log)
    raise spice.SimulationError(f"no band is kept at vpre {vpre:.4f} V")


def nodeset_lines(path):
    """.nodeset lines from a wrnodev file, without the nodes that sources or NODESET hold.

    With a mismatch sample, source stepping alone can fail to find the
    operating point at tt, so the samples start from the nominal one.
    """
    if not path.is_file():
        raise spice.SimulationError(f"no operating point file {path}")
    held = set(re.findall(r"v\(([^)]+)\)", NODESET))
    lines = []
    for row in path.read_text().splitlines():
        found = re.match(r"(?i)^\.ic\s+v\(([^)]+)\)\s*=\s*(\S+)\s*$", row.strip())
        if found and found.group(1) not in held and not re.match(r"(?i)^(vdd|cksrc|vset|l_\w+)$", found.group(1)):
            lines.append(f".nodeset v({found.group(1)})={found.group(2)}")
    if not lines:
        raise spice.SimulationError(f"{path} holds no node voltage")
    return lines


# The bias network, the control input and everything that sources hold, which
# a run started from a line state solves at its own operating point.
BIAS = re.compile(r"(?i)^(vdd|cksrc|vset|l_\w+|vctrl|vpre|vbn|vbp|icp|ibias|kt\d|band\d|preset|arm|code\d|up|upb|dn|dnb|"
                  r"x(rb|kdec|cp)\.\S+)$")
LINE_STATE = "line_state.ic"


def state_lines(path):
    """.ic lines of every node of a line state written by wrnodev at a clock edge, but the bias network's.

    A run started from them solves its own bias, mismatch and vctrl, and
    takes the line's edges in flight from the state, so its first edge is
    close to settled.
    """
    if not path.is_file():
        raise spice.SimulationError(f"no line state file {path}")
    lines = {}
    for row in path.read_text().splitlines():
        found = re.match(r"(?i)^\.ic\s+v\(([^)]+)\)\s*=\s*(\S+)\s*$", row.strip())
        if found and not BIAS.match(found.group(1)):
            lines[found.group(1)] = f".ic v({found.group(1)})={found.group(2)}"
    if not lines:
        raise spice.SimulationError(f"{path} holds no node voltage")
    return list(lines.values())


def bias_nodeset(lines):
    """The .nodeset lines of nodeset_lines for the nodes that a line state leaves free."""
    return [row for row in lines if BIAS.match(re.match(r"\.nodeset v\(([^)]+)\)", row).group(1))]


def trim_points(log, first):
    """The two points of a trim run."""
    found = spice.values(log)
    if "vsecond" not in found:
        raise spice.SimulationError("the log gives no vsecond")
    return points(log, [first, found["vsecond"]])


class Nominal(NamedTuple):
    trim: trim.Trim           # interpolated between the two points of the trim run
    slope: float              # fb - tap0 against vctrl there, s/V
    run: Point                # the run at the trim
    tap0: float               # tap0 after its clock edge, s
    slopes: dict              # {name: edge move against vctrl, s/V}


def nominal_trim(corner, band, start, tries=3, schedule=((0, CODE),), **options):
    """The nominal line trimmed, from start and one more point; a bracket that misses the period is tried
    again from its second point. options go to the trim run."""
    tap0 = start.edges["tap0"] - PERIOD
    step = SECOND_STEP if span(start) > PERIOD else -SECOND_STEP
    _, (other,) = run_points(corner, "nominal_second", band, [round(start.vctrl + step, 6)], tap0, edge=2,
                             schedule=schedule)
    first, slope = secant(start, other)
    for attempt in range(tries):
        name = f"nominal_trim{attempt}"
        log = spice.run_all(corner, {name: trim_job(corner, band, round(first, 6), slope, tap0, schedule=schedule,
                                                    trim_point=True, write_op=True, **options)}, 1)[name]
        low, high = trim_points(log, round(first, 6))
        if holds_period(low, high):
            slope = (span(high) - span(low)) / (high.vctrl - low.vctrl)
            return (Nominal(trimmed(low, high), slope, trim_point(log), tap0, edge_slopes(low, high)), log,
                    run_folder(corner, name, log))
        first, slope = secant(low, high)
        print(f"# nominal bracket {low.vctrl:.4f} to {high.vctrl:.4f} V gives {span(low) * 1e12:.2f} and "
              f"{span(high) * 1e12:.2f} ps, tried again from {first:.4f} V")
    raise spice.SimulationError(f"the nominal line does not trim in {tries} runs")


def holds_period(low, high, period=PERIOD):
    spans = sorted([span(low), span(high)])
    return spans[0] <= period <= spans[1]


# ------------------------------------------------------------------------------
# Preset level
# ------------------------------------------------------------------------------

def preset_deck(corner, solver):
    """rbias, vwin and the pump with preset held, as the top level before the search."""
    body = [solver,
            "Vdd vdd 0 {vdd}",
            "Ibias ibias 0 10u",
            "Vpreset l_preset 0 {vdd}", "Rpreset l_preset preset 1k",
            "Vb0 l_b0 0 0", "Rb0 l_b0 band0 1k",
            "Vb1 l_b1 0 {vdd}", "Rb1 l_b1 band1 1k",
            *[f"V{name} l_{name} 0 {level}" for name, level in
              (("up", "0"), ("upb", "{vdd}"), ("dn", "0"), ("dnb", "{vdd}"))],
            *[f"R{name} l_{name} {name} 1k" for name in ("up", "upb", "dn", "dnb")],
            "xkdec band0 band1 kt0 kt1 kt2 vdd 0 banddec",
            "xrb   vctrl ibias kt0 kt1 kt2 vbn vbp icp vdd 0 rbias",
            "xwin  vctrl ibias vpre vlo vhi vdd 0 vwin",
            "xcp   up upb dn dnb icp preset vpre vctrl vdd 0 pump",
            f"Clf   vctrl 0 {{{line.loop_capacitor_ff():g}f*cap_scale}}",
            ".nodeset v(xcp.vbp)=0.3",
            ".control", "op", "let vpre = v(vpre)", "let vstart = v(vctrl)", "print vpre vstart", ".endc"]
    return spice.deck(corner, "preset level with preset held", "\n".join(body), ())


def preset_level(corner):
    """vpre with preset held, as the band search starts; vctrl must sit on it."""
    _, folder, log = spice.run_first(corner, "preset", lambda solver: preset_deck(corner, solver), SOLVERS)
    found = spice.values(log)
    if "vpre" not in found or "vstart" not in found:
        raise spice.SimulationError(f"{folder}: no vpre or vctrl in the log")
    if abs(found["vpre"] - found["vstart"]) > 5e-3:
        raise spice.SimulationError(f"{folder}: preset holds vctrl at {found['vstart']:.4f} V, "
                                    f"not at vpre {found['vpre']:.4f} V")
    return found["vpre"]


# ------------------------------------------------------------------------------
# Over the seeds
# ------------------------------------------------------------------------------

def worst_spacing(errors):
    """(seed, spacing index) of the largest spacing error magnitude in {seed: errors}; the first seed and
    spacing where two are equal."""
    if not errors:
        raise ValueError("no seed given")
    best = None
    for seed, values in errors.items():
        values = np.abs(measure._vector(f"seed {seed} errors", values))
        index = int(np.argmax(values))
        if best is None or values[index] > best[2]:
            best = (seed, index, values[index])
    return best[0], best[1]


def estimate_margin(offset, share, floor):
    """Largest error of a seed's spacings estimated from one point whose fb - tap0 lies offset from the
    period: share of that offset, and floor for the early edge read."""
    return share * abs(offset) + floor


def next_checks(estimates, margins, checked, count):
    """Seeds to run at their trims next, by largest estimate plus margin, while any left out could reach
    the largest checked figure; an empty list where none can.

    estimates, margins: {seed: largest spacing error magnitude and its margin}; checked: {seed: figure}.
    """
    if not estimates or set(margins) != set(estimates) or count < 1:
        raise ValueError("every seed needs an estimate and a margin, and count must be at least 1")
    reached = max(checked.values(), default=float("-inf"))
    left = sorted((seed for seed in estimates if seed not in checked and estimates[seed] + margins[seed] >= reached),
                  key=lambda seed: -(estimates[seed] + margins[seed]))
    return left[:count]


def seeds_differ(trims, errors, least_v=1e-5, least_s=1e-14):
    """Fails where the seeds give one trim or one set of spacings, as an unvaried netlist would."""
    values = np.array(list(trims.values()), dtype=float)
    spread = np.array([np.asarray(e, dtype=float) for e in errors.values()])
    if values.size < 2:
        raise ValueError("fewer than two seeds")
    if np.ptp(values) < least_v or np.max(np.ptp(spread, axis=0)) < least_s:
        raise ValueError(f"the {values.size} seeds give the same trim and spacings, so the mismatch did not apply")


# ------------------------------------------------------------------------------
# Strobe duty over codes
# ------------------------------------------------------------------------------

def code_schedule(codes, start, spacing):
    """[(time, code), ...]: the first code from time 0, the second from start, and each next one spacing
    after the one before."""
    if not codes or spacing <= 0 or start < 0:
        raise ValueError("a schedule needs codes, a start at or after 0 and a positive spacing")
    return [(0, codes[0])] + [(start + index * spacing, code) for index, code in enumerate(codes[1:])]


def segment_duties(rises, falls, changes, period=PERIOD, settle=0.5 * PERIOD):
    """Duty in percent of each code segment from the strobe's edges.

    changes holds the time each segment's code is applied and, last, the
    end of the run. A segment gives the last high pulse that rises at least
    settle after its code change and falls before the next change, as high
    time over the period. A segment without one fails.
    """
    rises = measure._increasing("rises", rises)
    falls = measure._increasing("falls", falls)
    changes = measure._increasing("changes", changes, 2)
    period = measure._number("period", period, positive=True)
    duties = []
    for index, (begin, end) in enumerate(zip(changes[:-1], changes[1:])):
        pulses = []
        for rise in rises[(rises >= begin + settle) & (rises < end)]:
            after = falls[falls > rise]
            if after.size and after[0] < end:
                pulses.append(after[0] - rise)
        if not pulses:
            raise ValueError(f"segment {index} from {begin * 1e9:.4f} ns holds no whole high pulse "
                             f"{settle * 1e12:.0f} ps after its code change")
        if not 0 < pulses[-1] < period:
            raise ValueError(f"segment {index}: a high pulse of {pulses[-1] * 1e12:.1f} ps, an edge is missing")
        duties.append(100.0 * pulses[-1] / period)
    return np.array(duties)


def span_errors(tap0, fb, begin, period=PERIOD):
    """fb - tap0 less the period, s, for each tap0 edge from begin whose fb edge lies half a period to one and
    a half periods after it."""
    tap0 = measure._increasing("tap0 edges", tap0)
    fb = measure._increasing("fb edges", fb)
    errors = []
    for edge in tap0[tap0 >= begin]:
        later = fb[(fb > edge + 0.5 * period) & (fb < edge + 1.5 * period)]
        if later.size == 1:
            errors.append(later[0] - edge - period)
    if not errors:
        raise ValueError("no tap0 edge has its fb edge one period later")
    return np.array(errors)


def extreme(duties, pick):
    """(value, seed, code) of the lowest (pick=min) or highest (pick=max) duty in {seed: {code: duty}};
    the first where two are equal."""
    if pick not in (min, max):
        raise ValueError("pick must be min or max")
    best = None
    for seed, by_code in duties.items():
        for code, value in by_code.items():
            value = measure._number(f"seed {seed} code {code} duty", value)
            if best is None or pick(value, best[0]) != best[0]:
                best = (value, seed, code)
    if best is None:
        raise ValueError("no duty given")
    return best
