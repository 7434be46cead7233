#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# kick.py  dummy node and vctrl through one-sided pump kicks
# ------------------------------------------------------------------------------

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import NamedTuple

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from retime_tap import measure, spice, waves  # noqa: E402
from retime_tap.line import seconds as exact  # noqa: E402

PERIOD      = 312.5e-12
EDGE        = 20e-12
KICK        = 30e-12
RELEASE     = 6            # reference cycle whose middle opens the vctrl hold
KICK_CYCLE  = 9            # reference cycle whose fb edge moves
END_CYCLE   = 17
FOLLOWING   = 5            # cycles printed after the kick
TIME_STEP   = "1p"
HOLD_OHMS   = 100
COPIES      = ("still", "early", "late")

# res_scale and cap_scale, vdd, model file, temperature
CORNERS = {
    "tt": (1.0, 0.700, "7nm_TT.pm", 25),
    "ss": (1.2, 0.665, "7nm_SS.pm", 125),
    "ff": (0.8, 0.735, "7nm_FF.pm", -40),
}

CELLS = ("pfd", "tapbuf", "pump", "rbias", "banddec", "vwin")

# tried in order; the operating point at ff needs the vbp start value or gmin stepping
SOLVERS = [".options method=trap sparse rshunt=1e9 gminsteps=0",
           ".options method=trap sparse rshunt=1e9 gminsteps=0\n.nodeset {vbp}",
           ".options method=trap sparse rshunt=1e9 noopiter\n.nodeset {vbp}"]


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def ref_edges(period=PERIOD, cycles=END_CYCLE):
    return [period * (n + 1) for n in range(cycles)]


def pwl_clock(name, node, edges, period):
    points = ["0 0"]
    for rise in edges:
        points += [f"{exact(rise)} 0", f"{exact(rise + EDGE)} {{vdd}}", f"{exact(rise + period / 2)} {{vdd}}",
                   f"{exact(rise + period / 2 + EDGE)} 0"]
    return [f"V{name} {node} 0 pwl({points[0]}"] + [f"+ {point}" for point in points[1:-1]] + [f"+ {points[-1]})"]


def header(corner, pump=None):
    scale, vdd, models, temp = CORNERS[corner]
    kit = spice.kit_file(f"models/ngspice/{models}")
    lines = [f".param res_scale={scale} cap_scale={scale} vdd={vdd}", f'.include "{kit}"', f".temp {temp}"]
    netlists = {cell: ROOT / "build" / "netlists" / f"{cell}.spice" for cell in CELLS}
    netlists["pump"] = pump or netlists["pump"]
    lines += [f'.include "{path}"' for path in netlists.values()]
    lines += [f'.include "{ROOT / "spice" / "lf.sp"}"', f'.include "{ROOT / "benches" / "pump" / "fixture.sp"}"']
    return lines


def kick_deck(corner, vctrl, copy, period=PERIOD, pump=None, solver=SOLVERS[0]):
    """PFD, pump, rbias, vwin and loop capacitor with no kick, fb early or fb late.

    Each copy runs in its own deck, since the three together find no operating
    point at ff.
    """
    edges = ref_edges(period)
    shifts = {"still": 0.0, "early": -KICK, "late": KICK}
    release = (RELEASE + 1.5) * period
    start = f"v(xbias_{copy}.vbp)=0.3"
    body = [*header(corner, pump), solver.format(vbp=start),
            "Vdd vdd 0 {vdd}", "Varm arm_src 0 {vdd}", "Rarm arm_src arm 1k"]
    body += pwl_clock("ref", "ref_src", edges, period)

    # The hold is bench fixture, not part of the pump: a 100 ohm conductance
    # that sets vctrl for the operating point and ramps open one and a half
    # cycles before the kick cycle. A switch element there stops the operating
    # point solving, and so does a control source, which source stepping scales.
    body += [f"Vhold vhold 0 {vctrl:.5f}"]
    if copy not in COPIES:
        raise ValueError(f"copy {copy!r}, one of {', '.join(COPIES)} expected")
    moved = [edge + (shifts[copy] if n == KICK_CYCLE else 0.0) for n, edge in enumerate(edges)]
    body += pwl_clock(f"fb_{copy}", f"fb_src_{copy}", moved, period)
    body += [f"Rref_{copy} ref_src ref_pad_{copy} {{200*res_scale}}",
             f"Rfb_{copy} fb_src_{copy} fb_pad_{copy} {{200*res_scale}}",
             f"Xbr_{copy} ref_pad_{copy} refp_{copy} vdd 0 tapbuf",
             f"Xbf_{copy} fb_pad_{copy} fbp_{copy} vdd 0 tapbuf",
             f"Xpfd_{copy} refp_{copy} fbp_{copy} arm up_{copy} upb_{copy} dn_{copy} dnb_{copy} vdd 0 pfd",
             f"Xbias_{copy} vctrl_{copy} icp_{copy} vpre_{copy} vdd 0 pump_bias",
             f"Xpump_{copy} up_{copy} upb_{copy} dn_{copy} dnb_{copy} icp_{copy} 0 vpre_{copy} vctrl_{copy} vdd 0 pump",
             f"Xlf_{copy} vctrl_{copy} 0 lf",
             f"Bhold_{copy} vhold vctrl_{copy} i=(v(vhold)-v(vctrl_{copy}))/{HOLD_OHMS:g}"
             f"*max(0,min(1,({exact(release + EDGE)}-time)/{exact(EDGE)}))"]
    body += [f"Cw_{net}_{copy} {net}_{copy} 0 {{1.5f*cap_scale}}"
             for net in ("refp", "fbp", "up", "upb", "dn", "dnb")]
    vectors = vector_names(copy)
    body += [".control", f"tran {TIME_STEP} {exact((END_CYCLE + 1) * period)} 0 {TIME_STEP}",
             waves.wrdata_control(wave_file(copy), vectors), "rusage all", ".endc", ".end", ""]
    title = f"* pump kick, {copy}, of {KICK * 1e12:.0f} ps at {vctrl:.4f} V, {corner}, {1e-9 / period:.2f} GHz"
    return "\n".join([title, *body])


def vector_names(copy):
    return [f"v(vctrl_{copy})", f"v(xpump_{copy}.vdum)", f"v(up_{copy})", f"v(dn_{copy})"]


def wave_file(copy):
    return f"pump_kick_{copy}.txt"


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

class KickRecord(NamedTuple):
    offsets: np.ndarray      # vdum - vctrl as the later switch of each cycle turns on, V
    steps: np.ndarray        # vctrl less the unkicked copy's, change over each cycle, V
    kick: float              # vctrl less the unkicked copy's after the kick cycle, V
    returned: float          # share of the kick that comes back over the following cycles


def later_edges(up_edges, dn_edges, cycle_starts, period):
    """The later of the up and dn rising edges in each cycle, one a cycle start.

    A cycle runs from its start for one period; each must hold exactly one up
    and one dn rising edge.
    """
    up_edges = measure._increasing("up edges", up_edges)
    dn_edges = measure._increasing("dn edges", dn_edges)
    starts = measure._increasing("cycle starts", cycle_starts)
    period = measure._number("period", period, positive=True)
    later = []
    for start in starts:
        up = up_edges[(up_edges >= start) & (up_edges < start + period)]
        dn = dn_edges[(dn_edges >= start) & (dn_edges < start + period)]
        if up.size != 1 or dn.size != 1:
            raise ValueError(f"cycle from {start * 1e12:.1f} ps holds {up.size} up and {dn.size} dn edges, "
                             "one of each expected")
        later.append(max(up[0], dn[0]))
    return np.array(later)


def kick_record(time, vctrl, vdum, still, switch_times, quiet_times):
    """Offsets of vdum at the switch times and the kick less the unkicked copy.

    quiet_times holds one quiet instant before the kick cycle's edges and one
    after each cycle from the kick on. The share returned is the change from
    the first quiet instant after the kick to the last, against the kick, with
    a positive share for charge that comes back against the kick.
    """
    time, vctrl = measure._waveform(time, vctrl, "vctrl")
    vdum = measure._waveform(time, vdum, "vdum")[1]
    still = measure._waveform(time, still, "unkicked vctrl")[1]
    quiet = measure._increasing("quiet times", quiet_times, 3)
    switch = measure._increasing("switch times", switch_times)
    if quiet[0] < time[0] or quiet[-1] > time[-1] or switch[0] < time[0] or switch[-1] > time[-1]:
        raise ValueError("a sample time lies outside the record")

    offsets = np.interp(switch, time, vdum) - np.interp(switch, time, vctrl)
    moved = np.interp(quiet, time, vctrl) - np.interp(quiet, time, still)
    kick = moved[1] - moved[0]
    if abs(kick) < 1e-4:
        raise ValueError(f"kick of {kick * 1e3:.3f} mV, too small to take a share of")
    returned = (moved[1] - moved[-1]) / kick
    return KickRecord(offsets, np.diff(moved[1:]), kick, returned)


def analyse(folder, vdd, period=PERIOD):
    still = waves.read_wrdata(Path(folder) / "still" / wave_file("still"), vector_names("still"))
    starts = np.array(ref_edges(period))[KICK_CYCLE:KICK_CYCLE + FOLLOWING] - 2 * KICK
    quiet = np.array(ref_edges(period))[KICK_CYCLE:] - period / 4
    records = {}
    for copy in ("early", "late"):
        data = waves.read_wrdata(Path(folder) / copy / wave_file(copy), vector_names(copy))
        time = data["time"]
        if time[-1] < quiet[-1] or still["time"][-1] < quiet[-1]:
            raise ValueError(f"{copy}: the record ends at {min(time[-1], still['time'][-1]) * 1e9:.3f} ns, "
                             f"before {quiet[-1] * 1e9:.3f} ns")
        unkicked = np.interp(time, still["time"], still["v(vctrl_still)"])
        up = measure.crossings(time, data[f"v(up_{copy})"], vdd / 2, "rise")
        dn = measure.crossings(time, data[f"v(dn_{copy})"], vdd / 2, "rise")
        switch = later_edges(up, dn, starts, period)
        records[copy] = kick_record(time, data[f"v(vctrl_{copy})"], data[f"v(xpump_{copy}.vdum)"],
                                    unkicked, switch, quiet)
    lock, time = quiet[0], still["time"]
    still_offset = np.interp(lock, time, still["v(xpump_still.vdum)"]) - np.interp(lock, time, still["v(vctrl_still)"])
    return records, still_offset


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def run_copy(folder, corner, vctrl, copy, pump):
    """One copy's deck in folder/copy with the first solver setting that runs."""
    place = spice.spiceinit(Path(folder) / copy)
    failures = []
    for solver in SOLVERS:
        try:
            log = spice.run_in(place, f"kick_{copy}", kick_deck(corner, vctrl, copy, pump=pump, solver=solver))
        except spice.SimulationError as error:
            failures.append(str(error))
            continue
        if failures:
            print(f"# {copy}: solved with {solver!r} after {len(failures)} failed settings")
        return log
    raise spice.SimulationError(f"{copy}: no solver setting runs: " + "; ".join(failures))


def main():
    parser = argparse.ArgumentParser(description="pump kicks at one corner and vctrl")
    parser.add_argument("corner", choices=sorted(CORNERS))
    parser.add_argument("--vctrl", type=float, default=0.35)
    parser.add_argument("--folder", type=Path, default=None)
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--pump", type=Path, default=None, help="pump netlist in place of the built one")
    arguments = parser.parse_args()
    vdd = CORNERS[arguments.corner][1]
    name = f"kick_{arguments.corner}_{arguments.vctrl * 1e3:.0f}"
    folder = arguments.folder or ROOT / "build" / "benches" / name
    pump = arguments.pump and arguments.pump.resolve()
    with ThreadPoolExecutor(arguments.workers) as pool:
        logs = list(pool.map(lambda copy: run_copy(folder, arguments.corner, arguments.vctrl, copy, pump), COPIES))
    seconds = sum(spice.usage(log)[0] for log in logs)
    records, still_offset = analyse(folder, vdd)

    print(f"corner = {arguments.corner}  vctrl = {arguments.vctrl:.4f}")
    print(f"dummy_offset_mv = {still_offset * 1e3:.2f}")
    for copy, record in records.items():
        offsets = " ".join(f"{value * 1e3:.2f}" for value in record.offsets)
        steps = " ".join(f"{value * 1e3:.3f}" for value in record.steps)
        print(f"# {copy}: vdum - vctrl at the later switch, kick cycle on, mV: {offsets}")
        print(f"# {copy}: vctrl change a cycle after the kick, mV: {steps}")
        print(f"{copy}_kick_mv = {record.kick * 1e3:.3f}")
        print(f"{copy}_kick_offset_mv = {record.offsets[0] * 1e3:.2f}")
        print(f"{copy}_next_offset_mv = {record.offsets[1] * 1e3:.2f}")
        print(f"{copy}_returned_pct = {record.returned * 100:.2f}")
    print(f"transistor_cpu_s = {seconds:.1f}")


if __name__ == "__main__":
    spice.bench("pump kick", main)
