#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# vwin_bench.py  window flag trips, offset and supply per corner
# ------------------------------------------------------------------------------

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from vwin_measure import offset_sigma, trip_margins

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))
from retime_tap import spice  # noqa: E402

PRESET_SHARE = 0.48    # preset level as a share of vdd, the ladder's design point

# name: kit corner, vdd, temperature, passive scale
CORNERS = {
    "tt":         ("TT", 0.700,  25, 1.0),
    "ss":         ("SS", 0.665, 125, 1.2),
    "ff":         ("FF", 0.735, -40, 0.8),
    "ss_cold":    ("SS", 0.665, -40, 1.2),
    "ff_hot":     ("FF", 0.665, 125, 0.8),
    "ss_fast_rc": ("SS", 0.665, 125, 0.8),
    "ff_slow_rc": ("FF", 0.735, -40, 1.2),
}
FIGURES = ("trip_lo_v", "return_lo_v", "trip_hi_v", "lo_pair_gm", "lo_load_gm", "lo_pair_nfin", "lo_load_nfin",
           "hi_pair_gm", "hi_load_gm", "hi_pair_nfin", "hi_load_nfin", "vwin_supply_ua", "ladder_ua",
           "buffer_ua", "comparators_ua", "vpre_level", "buffer_pair_gm", "buffer_load_gm", "buffer_pair_nfin",
           "buffer_load_nfin")


def render(name):
    kit, vdd, temp, scale = CORNERS[name]
    model = spice.kit_file(f"models/ngspice/7nm_{kit}.pm")
    return "\n".join([f"* window flags, {name}",
                      f".param res_scale={scale} cap_scale={scale} vdd={vdd}",
                      f'.include "{model}"', f".temp {temp}",
                      f'.include "{HERE / "flags_core.sp"}"', ".end", ""])


def run(name, folder):
    log = spice.run_in(folder, f"flags_{name}", render(name))
    found = spice.values(log)
    missing = [figure for figure in FIGURES if figure not in found]
    if missing:
        raise spice.SimulationError(f"flags_{name}: {', '.join(missing)} missing from the log")
    return found


def report(name, found):
    vdd = CORNERS[name][1]
    sigma_lo = offset_sigma(found["lo_pair_gm"], found["lo_load_gm"], found["lo_pair_nfin"], found["lo_load_nfin"])
    sigma_hi = offset_sigma(found["hi_pair_gm"], found["hi_load_gm"], found["hi_pair_nfin"], found["hi_load_nfin"])
    sigma_buffer = offset_sigma(found["buffer_pair_gm"], found["buffer_load_gm"], found["buffer_pair_nfin"],
                                found["buffer_load_nfin"])
    margins = trip_margins(found["trip_lo_v"], found["trip_hi_v"], sigma_lo, sigma_hi, vdd)
    lines = [("trip_lo_v", found["trip_lo_v"]), ("return_lo_v", found["return_lo_v"]),
             ("trip_hi_v", found["trip_hi_v"]), ("sigma_lo_mv", 1e3 * sigma_lo), ("sigma_hi_mv", 1e3 * sigma_hi),
             *margins.items(),
             ("vpre_error_mv", 1e3 * (found["vpre_level"] - PRESET_SHARE * vdd)), ("vpre_sigma_mv", 1e3 * sigma_buffer),
             ("vwin_supply_ua", found["vwin_supply_ua"]), ("comparators_ua", found["comparators_ua"]),
             ("ladder_ua", found["ladder_ua"]), ("buffer_ua", found["buffer_ua"])]
    for figure, value in lines:
        print(f"{name}_{figure} = {value:.4f}")


def main():
    parser = argparse.ArgumentParser(description="window flag trips and offset")
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS), help="repeat for several; default all")
    parser.add_argument("--run-dir", type=Path, default=Path("/tmp/rt_vwin"))
    args = parser.parse_args()
    folder = spice.spiceinit(args.run_dir)
    names = args.corner or list(CORNERS)
    with ThreadPoolExecutor(2) as pool:
        results = dict(zip(names, pool.map(lambda name: run(name, folder), names)))
    for name in names:
        report(name, results[name])


if __name__ == "__main__":
    spice.bench("vwin", main)
