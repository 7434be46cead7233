#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# loopgain.py  loop gain of the rbias loops over the window
# ------------------------------------------------------------------------------

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from retime_tap import spice  # noqa: E402
from retime_tap.loopgain import double_injection, margins, read_wrdata, worst  # noqa: E402

WINDOW   = 0.20
POINTS   = 7            # vctrl points over the window, both ends included
WORKERS  = int(os.environ.get("LOOPGAIN_WORKERS", "2"))
SWEEP    = "ac dec 20 1e3 1e11"

# Band 0 only: the band switches sit in series with the pump units, whose gates load vbp in
# every band, and a band 3 run gave the same margins within 0.1 degree.
BAND     = 0

# Each loop is broken at the gates of the devices it drives, where the driving node sees a far
# lower impedance than the gates: the follower for vbp, the pass devices for amp 1 and amp 2.
# Amp 2's copy into vbn stays on o2, since it lies outside that loop. Amp 2 forces the vdd
# divider across R2, so vctrl does not reach its loop, and it runs at the window ends only.
LOOPS = {
    "vbp":  {"node": "vg", "devices": re.compile(r"^nfol", re.I), "whole_window": True},
    "amp1": {"node": "o1", "devices": re.compile(r"^npp1", re.I), "whole_window": True},
    "amp2": {"node": "o2", "devices": re.compile(r"^npp2", re.I), "whole_window": False},
}

# routes between blocks, as on the top level
ROUTES = ["ck_line", "vbn", "vbp", "icp", "vpre", "vctrl", "kt0", "kt1", "kt2", "vlo", "vhi"]

# The operating point of a broken loop is found by source stepping at once,
# which solves most points; on the circuit with the band 0 to 2 pump unit at
# 10 fins it failed at tt (vbp, 0.45 V) and ff (amp 1, 0.31 V), where gmin
# stepping with the same 1 Gohm shunt solves. The settings are tried in order
# at each point, all with the same shunt, so each finds the same state.
SOLVERS = [".options sparse rshunt=1e9 gminsteps=0",
           ".options sparse rshunt=1e9",
           ".options sparse rshunt=1e9 noopiter"]


# ------------------------------------------------------------------------------
# Broken copy of rbias
# ------------------------------------------------------------------------------

def broken_rbias(netlist, loop):
    """The rbias subcircuit as rbias_open: the gates that the loop's node drives move to node_f, and
    both nodes become ports, so that the injection sources sit outside it."""
    found = re.search(r"(?ims)^\.subckt\s+rbias\s.*?^\.ends\b.*?$", netlist)
    if not found:
        raise spice.SimulationError("the netlist holds no rbias subcircuit")
    node, devices = LOOPS[loop]["node"], LOOPS[loop]["devices"]
    lines, moved = [], 0
    for line in found.group(0).splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            words[1] = "rbias_open"
            line = " ".join(words + [node, f"{node}_f"])
        elif words and devices.match(words[0]):
            if len(words) < 6 or words[2].lower() != node:
                raise spice.SimulationError(f"rbias device {words[0]} does not have its gate on {node}")
            words[2] = f"{node}_f"
            line = " ".join(words)
            moved += 1
        lines.append(line)
    if moved == 0:
        raise spice.SimulationError(f"rbias has no device that the {loop} loop drives")
    return "\n".join(lines)


def deck(corner, loop, band, vctrl, netlist, solver=None):
    bits = [(band >> k) & 1 for k in range(2)]
    body = f"""
{broken_rbias(netlist, loop)}
{solver or SOLVERS[0]}
Vdd vdd 0 {{vdd}}
Vss vss 0 0
Ibias ibias vss 10u
Vset vset 0 {vctrl:.4f}
Rset vset vctrl 100k
xlf vctrl vss lf
Vb0 b0_src 0 {bits[0] * corner.vdd:.4f}
Vb1 b1_src 0 {bits[1] * corner.vdd:.4f}
Rb0 b0_src band0 1k
Rb1 b1_src band1 1k
Vck ck_src 0 0
Rck ck_src ck_line 200
Vup up_src 0 0
Vupb upb_src 0 {corner.vdd:.4f}
Rup up_src up 1k
Rupb upb_src upb 1k
Vdn dn_src 0 0
Vdnb dnb_src 0 {corner.vdd:.4f}
Rdn dn_src dn 1k
Rdnb dnb_src dnb 1k
Vpreset preset 0 0
xkdec band0 band1 kt0 kt1 kt2 vdd vss banddec
xrb vctrl ibias kt0 kt1 kt2 vbn vbp icp vdd vss ret inj rbias_open
Vinj inj ret dc 0 ac 1
Iinj 0 inj dc 0 ac 0
xwin vctrl ibias vpre vlo vhi vdd vss vwin
xcp up upb dn dnb icp preset vpre vctrl vdd vss pump
xdl ck_line vbn vbp band0 band1 ref tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 fb vdd vss dline
{chr(10).join(f"Cw_{net} {net} vss {{1.5f*cap_scale}}" for net in ROUTES)}
.control
op
print v(xrb.t1) v(vbp) v(vbn) v(xrb.xp) v(xrb.rref) v(icp)
{SWEEP}
let vret = v(ret)
let vinj = v(inj)
alter vinj acmag = 0
alter iinj acmag = 1
{SWEEP}
let iret = i(vinj)
wrdata gain.txt ac1.vret ac1.vinj iret
.endc
"""
    return spice.deck(corner, f"{loop} loop gain, band {band}, vctrl {vctrl:.4f}", body,
                      levels=("spice/dline.sp", "spice/lf.sp"))


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def tail_voltage(log):
    found = re.search(r"(?im)^\s*v\(xrb\.t1\)\s*=\s*([-+0-9.eE]+)", log)
    if not found:
        raise spice.SimulationError("the amp 1 tail voltage was not printed")
    return float(found.group(1))


def main():
    corner = spice.Corner.from_environment()
    netlist = corner.netlist.read_text()
    grid = [round(float(v), 4) for v in np.linspace(WINDOW, corner.vdd - WINDOW, POINTS)]
    grids = {loop: grid if LOOPS[loop]["whole_window"] else [grid[0], grid[-1]] for loop in LOOPS}
    points = {f"{loop}_b{BAND}_{round(v * 1e4):04d}": (loop, v) for loop in LOOPS for v in grids[loop]}

    def point_run(name):
        loop, vctrl = points[name]
        return spice.run_first(corner, name, lambda solver: deck(corner, loop, BAND, vctrl, netlist, solver),
                               SOLVERS)

    with ThreadPoolExecutor(WORKERS) as pool:
        runs = dict(zip(points, pool.map(point_run, points)))
    logs = {name: log for name, (_, _, log) in runs.items()}

    results = {}
    for name, (_, folder, _) in runs.items():
        loop, band, point = name.split("_")
        frequency, (ret, inj, current) = read_wrdata(corner.folder / folder / "gain.txt", 3)
        result = margins(frequency, double_injection(ret, inj, current))
        results[(loop, int(band[1:]), int(point) / 1e4)] = result
        print(f"point {loop} b{band[1:]} vctrl {int(point) / 1e4:.4f} V: gain {result.dc_gain_db:.1f} dB, "
              f"ugf {result.ugf_hz / 1e6:.0f} MHz, pm {result.pm_deg:.1f} deg")
    tails = {v: tail_voltage(logs[f"amp1_b0_{round(v * 1e4):04d}"]) for v in grid}

    # figures
    for loop in LOOPS:
        mine = {key: value for key, value in results.items() if key[0] == loop}
        if len(mine) != len(grids[loop]):
            raise spice.SimulationError(f"{loop} loop: {len(mine)} points read for {len(grids[loop])} run")
        for end, vctrl in (("low", grid[0]), ("high", grid[-1])):
            at_end = worst([value for key, value in mine.items() if key[2] == vctrl])
            print(f"{loop}_pm_{end}_deg = {at_end.pm_deg:.1f}")
            print(f"{loop}_ugf_{end}_mhz = {at_end.ugf_min_hz / 1e6:.0f}")
        window = worst(list(mine.values()))
        print(f"{loop}_pm_deg = {window.pm_deg:.1f}")
        print(f"{loop}_gain_db = {window.dc_gain_db:.1f}")
        print(f"{loop}_ugf_min_mhz = {window.ugf_min_hz / 1e6:.0f}")
        print(f"{loop}_ugf_max_mhz = {window.ugf_max_hz / 1e6:.0f}")
    print(f"amp1_tail_low_mv = {tails[grid[0]] * 1e3:.1f}")


if __name__ == "__main__":
    spice.bench("loopgain", main)
