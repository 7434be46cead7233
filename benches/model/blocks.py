#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# blocks.py  block benches and fit of the loop model
# ------------------------------------------------------------------------------

import math
import re
import sys
from collections import Counter
from pathlib import Path
from typing import NamedTuple

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from retime_tap import measure, spice, waves  # noqa: E402
from retime_tap.line import WINDOW, band_jobs, loop_capacitor  # noqa: E402
from retime_tap.model import BANDS, PRESET_OHMS, Parameters, lock_vctrl, search_band  # noqa: E402
from retime_tap.netlist import GATE_LENGTH, NetlistError, finfets, number  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bias_step  # noqa: E402

WORKERS      = 2
# One band's bias path serves all four. At ss the rbias step fit fails in bands 2
# and 3, whose line holds over two edges of the 3.2 GHz clock at vdd/2.
BIAS_BAND    = 1
ABOVE        = 0.10             # highest grid point from vdd, over the vhi trip
INSIDE       = 9                # grid points across the window
LINE_PERIOD  = 1 / 2.4e9        # the line is clocked at the lowest input, whose wider pulse survives band 3
PFD_PERIOD   = 312.5e-12
DC_STEP      = 2.5e-3           # window sweeps, which read the trips
PUMP_STEP    = 12.5e-3          # pump sweeps, currents within 0.02% of a 2.5 mV sweep
DC_FROM      = 0.15             # V, pump sweeps start here; near 0 V the ff operating point fails
DC_LOW       = 0.08             # V, window sweeps end here, under the vlo trip
EDGE         = 20e-12
SHIFTS       = tuple(range(-2, 8))   # fb shifts at the sampler, ps
SHIFT_CYCLES = 8                # one gated capture in each shift
START_CYCLES = 8
SOURCE_OHMS  = 200
LINE_STAGES  = "spice/dline.sp"
KICK_INPUT   = 3.2e9            # input of the kick where the caller gives none

# With KLU the operating point of these decks fails at ff (-40 C), as for the line
SOLVER = ".options sparse rshunt=1e9"


def exact(seconds):
    return f"{seconds:.15g}"


def control_grid(vdd, inside=INSIDE):
    """vctrl points across the window, and one over the vhi trip.

    The grid stops at the bottom of the window, because below it band 3 of the
    2.4 GHz open-loop run loses its pulses at ss (0.175 V).
    """
    inside = np.linspace(WINDOW, vdd - WINDOW, inside)
    return np.round(np.append(inside, vdd - ABOVE), 4)


def found(log, name, keys):
    values = spice.values(log)
    missing = [key for key in keys if key not in values]
    if missing:
        raise spice.SimulationError(f"{name}: no {', '.join(missing)} in the log")
    return values


# ------------------------------------------------------------------------------
# Line delay against vctrl
# ------------------------------------------------------------------------------

def line_name(band, vctrl):
    return f"line_b{band}_{round(vctrl * 1e4)}"


def line_jobs(corner, grid, bands=BANDS):
    return band_jobs(corner, [(band, float(vctrl)) for band in bands for vctrl in grid], line_name, LINE_PERIOD)


def line_delays(logs, grid, bands=BANDS):
    return {band: np.array([found(logs[line_name(band, v)], line_name(band, v), ["delay"])["delay"] for v in grid])
            for band in bands}


# ------------------------------------------------------------------------------
# Pump currents against vctrl, icp from rbias in each band
# ------------------------------------------------------------------------------

def _subckt(text, name):
    found = re.findall(rf"(?ims)^\s*\.subckt\s+{name}\s.*?^\s*\.ends\b", text)
    if len(found) != 1:
        raise spice.SimulationError(f"{len(found)} definitions of {name}, one expected")
    return found[0]


class GateLoad(NamedTuple):
    fins: int       # summed over every gate of the net in the line
    length: str
    depth: int      # devices in series in each of the stage's stacks


def _stack_depth(stack, devices, pins, net):
    """Devices in series in each stack of the dstage gates on net; every stack must have the same depth."""
    names = {device.name for device in stack}
    elsewhere = {node for device in devices if device.name not in names for node in device.nodes}
    touching = {}
    for device in stack:
        for node in {device.nodes[0], device.nodes[2]} - set(pins):
            touching.setdefault(node, []).append(device.name)
    links = {node: pair for node, pair in touching.items() if len(pair) > 1}
    for node, pair in links.items():
        if len(pair) > 2 or node in elsewhere:
            raise spice.SimulationError(f"dstage net {node} joins the gates on {net} to more than one "
                                        "neighbour, so they are not series stacks")

    # stacks as the groups of devices joined by their links
    group = {name: name for name in names}

    def root(name):
        while group[name] != name:
            name = group[name]
        return name

    for node, (first, second) in links.items():
        if root(first) == root(second):
            raise spice.SimulationError(f"dstage gates on {net} close a loop at {node}")
        group[root(first)] = root(second)
    depths = set(Counter(root(name) for name in names).values())
    if len(depths) != 1:
        raise spice.SimulationError(f"dstage stacks on {net} have depths {sorted(depths)}, one expected")
    return depths.pop()


def starve_gates(netlist, levels):
    """FinFET gates of the whole line on vbn and vbp, as {net: GateLoad}.

    netlist holds the dstage leaf, levels the dline level that repeats it.
    The gates on a net must be 20 nm devices in series stacks of one depth, so
    that one stack of that depth and the same gate area can load the net in
    their place.
    """
    stage = _subckt(netlist, "dstage")
    pins = stage.split("\n", 1)[0].split()[2:]
    instances = [text.split("$")[0].split() for text in _subckt(levels, "dline").splitlines()]
    instances = [words[1:-1] for words in instances if words and words[0].lower().startswith("x")
                 and words[-1] == "dstage"]
    try:
        devices, garbled = finfets(stage)
    except NetlistError as error:
        raise spice.SimulationError(f"dstage: {error}") from None
    if garbled:
        raise spice.SimulationError("dstage: " + "; ".join(garbled))
    gates = {}
    for net in ("vbn", "vbp"):
        if net not in pins:
            raise spice.SimulationError(f"dstage has no pin {net}")
        count = sum(1 for nodes in instances if len(nodes) == len(pins) and nodes[pins.index(net)] == net)
        if count == 0:
            raise spice.SimulationError(f"dline holds no dstage on {net}")
        stack = [device for device in devices if device.nodes[1] == net]
        if not stack:
            raise spice.SimulationError(f"dstage has no gate on {net}")
        fins = 0
        for device in stack:
            nfin, length = device.params.get("nfin", ""), device.params.get("l")
            if not nfin.isdigit() or length is None:
                raise spice.SimulationError(f"dstage device {device.name} on {net} gives no nfin or l")
            value = number(length)
            if value is None or not math.isclose(value, GATE_LENGTH, rel_tol=1e-6):
                raise spice.SimulationError(f"dstage device {device.name} on {net} has l={length}, not 20n")
            fins += int(nfin)
        depth = _stack_depth(stack, devices, pins, net)
        if count * fins % depth:
            raise spice.SimulationError(f"the {count * fins} fins on {net} do not split into {depth} equal devices")
        gates[net] = GateLoad(count * fins, "20n", depth)
    return gates


def line_gates(corner):
    """Starve gates of the line from the corner's netlist and the dline level."""
    return starve_gates(corner.netlist.read_text(), (ROOT / LINE_STAGES).read_text())


def gate_stack(name, net, rail, model, load):
    """One series stack of load.depth devices from rail to rail, of the line's gate area on net."""
    nodes = [rail] + [f"line_{net}{k}_{name}" for k in range(1, load.depth)] + [rail]
    lines = [f"Nline_{net}{k + 1}_{name} {nodes[k + 1]} {net}_{name} {nodes[k]} {rail} {model} "
             f"l=20n nfin={load.fins // load.depth}" for k in range(load.depth)]
    return lines + [f"Cw_{node} {node} 0 {{0.15f*cap_scale}}" for node in nodes[1:-1]]


def bias_copy(name, band, vctrl, gates, preset="0"):
    """rbias, vwin and the pump as connected at the top, with the line's starve gates on vbn and vbp.

    gates is line_gates(corner): on each bias net one stack of the line's
    depth, with the fins of all its stacks, stands in for the stages.
    """
    n = name
    return [f"* {name}: band {band}",
            f"Ibias_{n} ibias_{n} 0 10u",
            f"Vb0_{n} lb0_{n} 0 {{{band & 1}*vdd}}", f"Rb0_{n} lb0_{n} b0_{n} 1k",
            f"Vb1_{n} lb1_{n} 0 {{{band >> 1}*vdd}}", f"Rb1_{n} lb1_{n} b1_{n} 1k",
            f"Vpre_{n} lpre_{n} 0 {preset}", f"Rpre_{n} lpre_{n} preset_{n} 1k",
            f"xkdec_{n} b0_{n} b1_{n} kt0_{n} kt1_{n} kt2_{n} vdd 0 banddec",
            f"xrb_{n} {vctrl} ibias_{n} kt0_{n} kt1_{n} kt2_{n} vbn_{n} vbp_{n} icp_{n} vdd 0 rbias",
            f"xwin_{n} {vctrl} ibias_{n} vpre_{n} vlo_{n} vhi_{n} vdd 0 vwin",
            *gate_stack(n, "vbn", "0", "nmos_lvt", gates["vbn"]),
            *gate_stack(n, "vbp", "vdd", "pmos_lvt", gates["vbp"]),
            *[f"Cw_{net}_{n} {net}_{n} 0 {{1.5f*cap_scale}}" for net in ("vbn", "vbp", "icp", "vpre", "kt0", "kt1", "kt2")]]


def pump_copy(name, band, up, down, gates, preset="0"):
    n = name
    levels = {"up": up, "upb": 1 - up, "dn": down, "dnb": 1 - down}
    lines = [f"V{s}_{n} l{s}_{n} 0 {{{bit}*vdd}}" for s, bit in levels.items()]
    lines += [f"R{s}_{n} l{s}_{n} {s}_{n} 1k" for s in levels]
    lines += [f"Vmeas_{n} vforce vctrl_{n} 0",
              f"xcp_{n} up_{n} upb_{n} dn_{n} dnb_{n} icp_{n} preset_{n} vpre_{n} vctrl_{n} vdd 0 pump"]
    return bias_copy(n, band, "vforce", gates, preset) + lines


def pump_deck(corner, grid, gates, bands=BANDS):
    body = [SOLVER, "Vdd vdd 0 {vdd}", "Vforce vforce 0 0.35"]
    for band in bands:
        body += pump_copy(f"u{band}", band, 1, 0, gates) + pump_copy(f"d{band}", band, 0, 1, gates)
    top = corner.vdd - WINDOW
    body += [".control", f"dc vforce {DC_FROM} {corner.vdd:.4f} {PUMP_STEP}"]
    for band in bands:
        body += [f"let iup{band} = -i(vmeas_u{band})", f"let idn{band} = i(vmeas_d{band})",
                 f"let inwin = (v(vforce) ge {WINDOW - 1e-6}) and (v(vforce) le {top + 1e-6})",
                 f"let imb{band} = inwin * 200 * abs(iup{band} - idn{band}) / (iup{band} + idn{band})",
                 f"let imbalance{band}_pct = vecmax(imb{band})", f"print imbalance{band}_pct"]
        for k, vctrl in enumerate(grid):
            body += [f"meas dc up{band}_{k} find iup{band} at={vctrl:.4f}",
                     f"meas dc dn{band}_{k} find idn{band} at={vctrl:.4f}"]
    body += [".endc"]
    title = "pump up and down currents against vctrl in band " + ", ".join(str(band) for band in bands)
    return spice.deck(corner, title, "\n".join(body), ())


def pump_currents(log, grid, bands=BANDS):
    keys = [f"{kind}{band}_{k}" for band in bands for kind in ("up", "dn") for k in range(len(grid))]
    keys += [f"imbalance{band}_pct" for band in bands]
    values = found(log, "pump", keys)
    up = {band: np.array([values[f"up{band}_{k}"] for k in range(len(grid))]) for band in bands}
    down = {band: np.array([values[f"dn{band}_{k}"] for k in range(len(grid))]) for band in bands}
    imbalance = {band: values[f"imbalance{band}_pct"] for band in bands}
    return up, down, imbalance


# ------------------------------------------------------------------------------
# Preset level and resistance, window trips
# ------------------------------------------------------------------------------

def window_deck(corner, gates):
    body = [SOLVER, "Vdd vdd 0 {vdd}", "Vforce vforce 0 0.35"]
    body += pump_copy("p", 0, 0, 0, gates, preset="{vdd}")
    for flag in ("vlo", "vhi"):
        body += [f"N{flag}_p {flag}_load {flag}_p vdd vdd pmos_lvt l=20n nfin=2",
                 f"N{flag}_n {flag}_load {flag}_p 0 0 nmos_lvt l=20n nfin=2",
                 f"Cw_{flag} {flag}_p 0 {{1.5f*cap_scale}}"]
    half = corner.vdd / 2
    body += [".control", f"dc vforce {DC_LOW} {corner.vdd:.4f} {DC_STEP}",
             "let ipre = -i(vmeas_p)",
             "meas dc vpre_level when ipre=0",
             f"meas dc vhi_trip when v(vhi_p)={half:.4f} rise=1",
             "let below = vpre_level - 0.01", "let above = vpre_level + 0.01",
             "meas dc ipre_below find ipre at=$&below", "meas dc ipre_above find ipre at=$&above",
             "let preset_ohms = 0.02 / (ipre_below - ipre_above)", "print preset_ohms",
             f"dc vforce {corner.vdd:.4f} {DC_LOW} -{DC_STEP}",
             f"meas dc vlo_trip when v(vlo_p)={half:.4f} rise=1",
             ".endc"]
    return spice.deck(corner, "preset level and resistance, window trips", "\n".join(body), ())


# ------------------------------------------------------------------------------
# PFD reset delay
# ------------------------------------------------------------------------------

def pulse(name, node, delay, period):
    return (f"V{name} {node} 0 pulse(0 {{vdd}} {exact(delay)} {exact(EDGE)} {exact(EDGE)} "
            f"{exact(period / 2 - EDGE)} {exact(period)})")


PFD_CASES = {"lag0": 0.0, "lag10": 10e-12, "lead10": -10e-12}


def pfd_deck(corner, cases=None):
    cases = PFD_CASES if cases is None else cases
    period = PFD_PERIOD
    body = [SOLVER, "Vdd vdd 0 pwl(0 0 50p {vdd})", "Vbuf vbuf 0 {vdd}", pulse("ref", "ref_src", 100e-12, period)]
    for name, shift in cases.items():
        body += [pulse(f"fb_{name}", f"fb_{name}_src", 100e-12 + 2 * period + shift, period),
                 f"Rref_{name} ref_src ref_pad_{name} {{{SOURCE_OHMS}*res_scale}}",
                 f"Rfb_{name} fb_{name}_src fb_pad_{name} {{{SOURCE_OHMS}*res_scale}}",
                 f"xbr_{name} ref_pad_{name} ref_{name} vbuf 0 tapbuf",
                 f"xbf_{name} fb_pad_{name} fb_{name} vbuf 0 tapbuf",
                 f"Cr_{name} ref_{name} 0 {{1.5f*cap_scale}}", f"Cf_{name} fb_{name} 0 {{1.5f*cap_scale}}",
                 f"xpfd_{name} ref_{name} fb_{name} vdd up_{name} upb_{name} dn_{name} dnb_{name} vdd 0 pfd",
                 *[f"xld_{s}_{name} {s}_{name} vbuf 0 pumpload" for s in ("up", "upb", "dn", "dnb")]]
    half = corner.vdd / 2
    start = 100e-12 + 6 * period - 20e-12
    body += [f".tran 0.2p {exact(100e-12 + 8 * period)} 0 1p uic", ".control", "run"]
    for name in cases:
        body += [f"meas tran ur_{name} when v(up_{name})={half:.4f} rise=1 td={exact(start)}",
                 f"meas tran dr_{name} when v(dn_{name})={half:.4f} rise=1 td={exact(start)}",
                 f"let from_{name} = max(ur_{name}, dr_{name})",
                 f"meas tran uf_{name} when v(up_{name})={half:.4f} fall=1 td=$&from_{name}",
                 f"meas tran df_{name} when v(dn_{name})={half:.4f} fall=1 td=$&from_{name}",
                 f"let overlap_{name}_ps = 1e12 * (min(uf_{name}, df_{name}) - from_{name})",
                 f"print overlap_{name}_ps"]
    body += [".endc"]
    return spice.deck(corner, "pfd reset overlap at 3.2 GHz", "\n".join(body), ("benches/pfd/fixture.sp",))


WIDTH_SHIFTS = (2e-12, 5e-12, 10e-12, 20e-12, 30e-12)     # fb late and early, for the width the PFD adds
SPAN_GRID    = np.geomspace(1e-12, 100e-12, 401)
WIDTH_MISFIT = 0.1e-12


def width_cases():
    """{name: fb shift} of the PFD width deck: on ref, and late and early by each of WIDTH_SHIFTS."""
    cases = {"lag0": 0.0}
    for shift in WIDTH_SHIFTS:
        cases |= {f"lag{round(shift * 1e12)}": shift, f"lead{round(shift * 1e12)}": -shift}
    return cases


def pfd_width_deck(corner):
    """The reset overlap deck with fb moved by each of WIDTH_SHIFTS, printing the up and down widths."""
    text = pfd_deck(corner, width_cases())
    lines = []
    for name in width_cases():
        lines += [f"let up_width_{name} = 1e12 * (uf_{name} - ur_{name})",
                  f"let down_width_{name} = 1e12 * (df_{name} - dr_{name})",
                  f"print up_width_{name} down_width_{name}"]
    head, tail = text.rsplit(".endc", 1)
    return head + "\n".join(lines) + "\n.endc" + tail


def pfd_extra_widths(log):
    """{edge error: width the PFD adds}, s, each the mean of fb late and early, less the width difference on ref."""
    names = [f"{kind}_width_{name}" for name in width_cases() for kind in ("up", "down")]
    values = found(log, "pfd width", names)
    width = {name: (values[f"up_width_{name}"] - values[f"down_width_{name}"]) * 1e-12 for name in width_cases()}
    extras = {}
    for shift in WIDTH_SHIFTS:
        label = round(shift * 1e12)
        late, early = width[f"lag{label}"] - width["lag0"], width["lag0"] - width[f"lead{label}"]
        extras[shift] = (late + early) / 2 - shift
    return extras


def fit_pfd_width(extras):
    """width_extra and width_span of the model from {edge error: width the PFD adds}, s.

    The added width is fitted as extra (1 - exp(-error / span)): span on a
    logarithmic grid from 1 to 100 ps, extra by least squares. A misfit over
    WIDTH_MISFIT rms fails.
    """
    if len(extras) < 3:
        raise ValueError(f"{len(extras)} edge errors, at least 3 needed")
    errors = np.array([measure._number("edge error", error, positive=True) for error in extras])
    added = np.array([measure._number("added width", value) for value in extras.values()])
    best = None
    for span in SPAN_GRID:
        shape = -np.expm1(-errors / span)
        extra = float(added @ shape / (shape @ shape))
        misfit = float(np.sqrt(np.mean((added - extra * shape) ** 2)))
        if best is None or misfit < best[2]:
            best = (extra, float(span), misfit)
    extra, span, misfit = best
    if misfit > WIDTH_MISFIT:
        raise ValueError(f"the added width is no saturating curve (rms misfit {misfit * 1e12:.3f} ps)")
    return extra, span, misfit


def reset_delay(log):
    values = found(log, "pfd", [f"overlap_{name}_ps" for name in PFD_CASES])
    overlaps = [values[f"overlap_{name}_ps"] for name in PFD_CASES]
    if min(overlaps) <= 0:
        raise spice.SimulationError(f"pfd: an up and down pair does not overlap ({overlaps} ps)")
    return float(np.mean(overlaps)) * 1e-12, overlaps


# ------------------------------------------------------------------------------
# Sampler decision instant
# ------------------------------------------------------------------------------

def fb_source(first, period, cycles, shifts):
    """fb as a PWL clock whose edges move by each shift in turn, SHIFT_CYCLES cycles each."""
    points = ["0 0"]
    for m in range(cycles):
        index = min(max(m - START_CYCLES, 0) // SHIFT_CYCLES, len(shifts) - 1)
        rise = first + m * period + shifts[index] * 1e-12
        fall = rise + period / 2
        points += [f"{exact(rise)} 0", f"{exact(rise + EDGE)} {{vdd}}", f"{exact(fall)} {{vdd}}",
                   f"{exact(fall + EDGE)} 0"]
    lines = [f"Vsrc8 src8 0 pwl({points[0]}"]
    lines += [f"+ {point}" for point in points[1:]]
    lines[-1] += ")"
    return lines


def sampler_cycles():
    return START_CYCLES + SHIFT_CYCLES * len(SHIFTS) + 4


def sampler_deck(corner, wave_file):
    period, lag = PFD_PERIOD, 60e-12
    first = period + lag
    cycles = sampler_cycles()
    body = [SOLVER, "Vdd vdd 0 {vdd}",
            f"Vck ck_src 0 pulse(0 {{vdd}} {exact(period)} {exact(EDGE)} {exact(EDGE)} "
            f"{exact(period / 2 - EDGE)} {exact(period)})",
            f"Rck ck_src ck_pad {{{SOURCE_OHMS}*res_scale}}",
            "Cpad ck_pad 0 {1.5f*cap_scale}",
            "xck ck_pad ck_line ck_div vdd 0 ckbuf",
            "Cline ck_line 0 {1.5f*cap_scale}", "Cdivin ck_div 0 {1.5f*cap_scale}",
            "xdiv ck_div clk_div vdd 0 div8", "Cclk clk_div 0 {1.5f*cap_scale}"]
    for k in range(8):
        body.append(pulse(f"src{k}", f"src{k}", first + k * period / 8, period))
    body += fb_source(first, period, cycles, SHIFTS)
    pins = ["ref"] + [f"tap{k}" for k in range(1, 8)] + ["fb"]
    for k, pin in enumerate(pins):
        body += [f"Rph{k} src{k} ph{k} {{{SOURCE_OHMS}*res_scale}}", f"xbuf{k} ph{k} {pin} vdd 0 tapbuf",
                 f"Croute{k} {pin} 0 {{1.5f*cap_scale}}"]
    samples = [f"samp{k}" for k in range(8)]
    body += ["xsamp " + " ".join(pins[:-1]) + " fb clk_div " + " ".join(samples) + " vdd 0 tapsamp"]
    body += [f"Cs{k} samp{k} 0 {{1f*cap_scale}}" for k in range(8)]
    vectors = ["v(ref)", "v(xsamp.gclk)", "v(samp0)"]
    body += [f".tran 2p {exact(first + cycles * period)}", ".control", "run",
             "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
             f"wrdata {wave_file} " + " ".join(vectors), ".endc"]
    return spice.deck(corner, "tap sampler decision instant against fb shift", "\n".join(body), ()), vectors


def sampler_readings(wave_file, vectors, vdd):
    """samp0 after each gated capture, by the fb shift in force at that capture."""
    data = waves.read_wrdata(wave_file, vectors)
    time, half, period = data["time"], vdd / 2, PFD_PERIOD
    captures = measure.crossings(time, data["v(xsamp.gclk)"], half, "rise")
    first = measure.crossings(time, data["v(ref)"], half, "rise")[0]
    readings = {}
    for capture in captures:
        index = int(round((capture - first) / period)) - START_CYCLES
        settled = capture + 7.5 * period
        if index < 0 or settled > time[-1]:
            continue
        shift = SHIFTS[min(index // SHIFT_CYCLES, len(SHIFTS) - 1)]
        value = np.interp(settled, time, data["v(samp0)"])
        if 0.3 * vdd < value < 0.7 * vdd:
            raise spice.SimulationError(f"sampler: samp0 undecided ({value:.3f} V) for a {shift} ps shift")
        readings[shift] = int(value > half)
    if len(readings) < len(SHIFTS) - 1:
        raise spice.SimulationError(f"sampler: captures for only {len(readings)} of {len(SHIFTS)} shifts")
    return readings


def decision_shift(readings):
    """Midpoint between the last fb shift read short (1) and the first read long (0), in ps."""
    if not readings:
        raise ValueError("no sampler readings")
    shifts = sorted(readings)
    bits = [readings[shift] for shift in shifts]
    if set(bits) - {0, 1}:
        raise ValueError(f"sampler readings must be 0 or 1: {readings}")
    if bits[0] != 1 or bits[-1] != 0 or any(later > earlier for earlier, later in zip(bits, bits[1:])):
        raise ValueError(f"samp0 does not turn once from 1 to 0 over the shifts: {readings}")
    last_short = max(shift for shift in shifts if readings[shift] == 1)
    first_long = min(shift for shift in shifts if readings[shift] == 0)
    return (last_short + first_long) / 2


# ------------------------------------------------------------------------------
# Parameters of the corner
# ------------------------------------------------------------------------------

def every_band(measured, name):
    """Curves or values of the measured bands, for Parameters, which takes all four.

    A bench that measures fewer bands repeats the first of them in the others,
    so its parameters must only be run in the bands it measured.
    """
    if not measured:
        raise ValueError(f"no band of {name} measured")
    stand_in = measured[min(measured)]
    return {band: measured.get(band, stand_in) for band in BANDS}


def pump_shares(kick, grid, up, down, c_lf):
    """Kick charge against the DC currents (up, down) of the kicked band, each at the middle of its kick.

    up and down are the kicked band's DC currents on grid.
    """
    middles = [vctrl + move / 2 for vctrl, move in zip(kick.vctrl, kick.kicks)]
    return bias_step.kick_shares(kick.kicks, float(np.interp(middles[1], grid, up)),
                                 float(np.interp(middles[0], grid, down)), c_lf)


def kick_point(params, band, frequency):
    """vctrl of the kick: the band's lock point at the input, kept inside the window, or vpre without one."""
    vctrl = lock_vctrl(params, band, frequency)
    if vctrl is None:
        return params.vpre
    return float(np.clip(vctrl, WINDOW, params.vdd - WINDOW))


def kick_parameters(corner, params, band, frequency, workers=None):
    """The kick run in a band at its lock point for the input, and its pump share and return.

    Returns the KickRun, the shares (up, down) and the logs of both runs.
    """
    vctrl = kick_point(params, band, frequency)
    point = {band: vctrl}
    logs = spice.run_all(corner, bias_step.kick_jobs(corner, point, 1 / frequency), workers=workers or WORKERS)
    kick = bias_step.kick_fits(corner, logs, point, 1 / frequency)[band]
    return kick, pump_shares(kick, params.vctrl, *params.pump(band), params.c_lf), logs


# deck groups whose CPU a bench prints, by the start of the run's name
PARTS = {"line": ("line_b",), "pump": ("pump",), "sampler": ("sampler",), "pfd": ("pfd",), "window": ("window",),
         "bias_step": ("bias_step_b",), "kick": ("pump_kick_b",)}


def part_cpu(logs):
    """CPU seconds of each deck group, {part: s}; every run must belong to one group."""
    seconds = {}
    for name, log in logs.items():
        part = next((part for part, starts in PARTS.items()
                     if any(name == start or (start.endswith("_b") and name.startswith(start)) for start in starts)),
                    None)
        if part is None:
            raise ValueError(f"run {name} belongs to no deck group")
        seconds[part] = seconds.get(part, 0.0) + log.cpu_s
    return seconds


# parameters that each optional deck alone measures
OPTIONAL_DECKS = {"sampler": ("sampler_offset",),
                  "window": ("vpre", "vlo", "vhi", "preset_ohms"),
                  "pfd": ("reset_delay", "width_extra", "width_span")}


def stand_ins(vdd, vpre):
    """Parameters of the sampler and window decks for a bench whose model step reads none of them.

    A step or bandwidth run starts armed at the lock point with preset low and
    reads no tap word and no flag, so the trips stand at the window ends.
    """
    return {"sampler_offset": 0.0, "vpre": vpre, "vlo": WINDOW, "vhi": round(vdd - WINDOW, 4),
            "preset_ohms": PRESET_OHMS}


def skipped_decks(given):
    """Optional decks whose every parameter is given in place of a measurement."""
    unknown = set(given) - {name for names in OPTIONAL_DECKS.values() for name in names}
    if unknown:
        raise ValueError(f"only {', '.join(sorted(OPTIONAL_DECKS))} parameters can be given, not {sorted(unknown)}")
    partial = [deck for deck, names in OPTIONAL_DECKS.items() if 0 < len(set(names) & set(given)) < len(names)]
    if partial:
        raise ValueError(f"give all parameters of the {', '.join(partial)} deck or none")
    return {deck for deck, names in OPTIONAL_DECKS.items() if set(names) <= set(given)}


def measure_blocks(corner, bands=BANDS, workers=None, given=None, *, inside=INSIDE, frequency=KICK_INPUT,
                   kick_band=None):
    """Parameters and the block figures behind them, with the line and pump of the given bands.

    The bias path is measured in one band, the lower of the slowest given band
    and BIAS_BAND, and serves every band. given holds parameters that a bench
    sets itself in place of the sampler, window or PFD deck, whose run is then
    left out; it must not use what it gives from anywhere else. The pump is
    kicked at the input frequency, in kick_band or else in the band the search
    keeps there, at that band's lock point, once the line and pump are known.
    """
    bands = tuple(sorted(set(bands)))
    if not bands or set(bands) - set(BANDS):
        raise ValueError(f"bands must be some of {BANDS}, got {bands}")
    if kick_band is not None and kick_band not in bands:
        raise ValueError(f"the kick band {kick_band} is not among the measured bands {bands}")
    given = dict(given or {})
    skipped = skipped_decks(given)
    bias_bands = (min(max(bands), BIAS_BAND),)
    grid = control_grid(corner.vdd, inside)
    gates = line_gates(corner)

    jobs = {"pump": pump_deck(corner, grid, gates, bands)}
    wave_file = corner.folder / "sampler" / "sampler.txt"
    if "sampler" not in skipped:
        jobs["sampler"], sampler_vectors = sampler_deck(corner, wave_file.name)
    if "pfd" not in skipped:
        jobs["pfd"] = pfd_width_deck(corner)
    if "window" not in skipped:
        jobs["window"] = window_deck(corner, gates)
    jobs |= line_jobs(corner, grid, bands)
    jobs |= bias_step.step_jobs(corner, bias_bands)
    logs = spice.run_all(corner, jobs, workers=workers or WORKERS)

    delay = line_delays(logs, grid, bands)
    up, down, imbalance = pump_currents(logs["pump"], grid, bands)
    measured = dict(given)
    figures = {"overlaps_ps": [], "sampler_readings": {}, "pfd_added_width": {}}
    if "window" not in skipped:
        window = found(logs["window"], "window", ["vpre_level", "preset_ohms", "vlo_trip", "vhi_trip"])
        measured |= {"vpre": window["vpre_level"], "vlo": window["vlo_trip"], "vhi": window["vhi_trip"],
                     "preset_ohms": window["preset_ohms"]}
    if "pfd" not in skipped:
        measured["reset_delay"], figures["overlaps_ps"] = reset_delay(logs["pfd"])
        figures["pfd_added_width"] = pfd_extra_widths(logs["pfd"])
        measured["width_extra"], measured["width_span"], _ = fit_pfd_width(figures["pfd_added_width"])
    if "sampler" not in skipped:
        figures["sampler_readings"] = sampler_readings(wave_file, sampler_vectors, corner.vdd)
        measured["sampler_offset"] = decision_shift(figures["sampler_readings"]) * 1e-12
    paths = bias_step.bias_fits(corner, logs, bias_bands)
    c_lf = loop_capacitor(corner)
    params = Parameters(corner=corner.name, vdd=corner.vdd, vctrl=grid, delay=every_band(delay, "delay"),
                        up=every_band(up, "up"), down=every_band(down, "down"), c_lf=c_lf,
                        bias_tau=bias_step.per_band("bias_tau", {band: path.lag.tau for band, path in paths.items()}),
                        share_width=bias_step.KICK, **measured)

    # the kick needs the lock point, so it runs once the line is known
    if kick_band is None:
        kick_band = bands[0] if len(bands) == 1 else search_band(params, frequency)
    kick, shares, kick_logs = kick_parameters(corner, params, kick_band, frequency, workers)
    for part, seconds in part_cpu(logs | kick_logs).items():
        print(f"{part}_cpu_s = {seconds:.1f}")
    lag, dead = bias_step.path_times(paths, kick)
    params.bias_tau, params.bias_delay = lag, dead
    params.pump_share = float(np.mean(shares))
    (params.return_share, params.return_ratio, _), (params.return_share_up, params.return_ratio_up, _) = kick.returns
    params = Parameters(**vars(params))
    figures |= {"imbalance_pct": imbalance, "line_gates": gates, "bands": bands, "pump_shares": shares,
                "kicks": {kick_band: (frequency, kick)}, "given": sorted(given)}
    return params, figures


def measure_parameters(corner, bands=BANDS, inside=INSIDE):
    """Model parameters of a corner from its block benches."""
    return measure_blocks(corner, bands, inside=inside)[0]
