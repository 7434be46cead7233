#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# bands.py  line delay of every band over the control window
# ------------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from retime_tap import spice  # noqa: E402
from retime_tap.line import best_band, fixed_delay_fit, interpolate, line_runs, lock_point, loop_capacitor  # noqa: E402

WINDOW  = 0.20        # control window margin from each rail
SLOWEST = 1 / 2.4e9   # the line is clocked at the lowest input, whose wider pulse survives band 3
LOCKS   = (2.4e9, 3.2e9)
BANDS   = (0, 1, 2, 3)
POINTS  = 5           # vctrl points a band, both window ends included
PUMP    = 5           # pump output current over icp
WORKERS = 2


def overlaps(delay, low, high):
    """Share of band b's span that band b+1 also covers, over the control window.

    The search steps to band b+1 for a longer line, so band b+1 must reach
    further to the slow side than band b. A pair that does not is given the
    share of band b's span by which band b+1 falls short at the bottom of the
    window, which is zero or negative, as a gap is.
    """
    result = []
    for band in BANDS[:-1]:
        span = delay[(band, low)] - delay[(band, high)]
        if span <= 0:
            raise spice.SimulationError(f"band {band} is not slower at the bottom of the window")
        reach = delay[(band + 1, low)] - delay[(band, low)]
        if reach <= 0:
            result.append(reach / span)
        else:
            result.append((delay[(band, low)] - delay[(band + 1, high)]) / span)
    return result


def window_points(low, high):
    return [round(float(v), 4) for v in np.linspace(low, high, POINTS)]


def main():
    corner = spice.Corner.from_environment()
    low, high = WINDOW, round(corner.vdd - WINDOW, 4)
    grid = window_points(low, high)
    low, high = grid[0], grid[-1]
    delay, bias, _ = line_runs(corner, [(band, vctrl) for band in BANDS for vctrl in grid], SLOWEST, WORKERS)
    c_lf = loop_capacitor(corner)

    # points
    for band in BANDS:
        for vctrl in grid:
            point = (band, vctrl)
            print(f"point b{band} vctrl {vctrl:.4f} V: delay {delay[point] * 1e12:.2f} ps, "
                  f"line {bias[point]['line'] * 1e6:.2f} uA, icp {bias[point]['icp'] * 1e6:.2f} uA")

    # window ends and overlaps
    for band in BANDS:
        print(f"band{band}_top_ps = {delay[(band, high)] * 1e12:.2f}")
        print(f"band{band}_bottom_ps = {delay[(band, low)] * 1e12:.2f}")
        print(f"band{band}_span = {delay[(band, low)] / delay[(band, high)]:.3f}")
    shares = overlaps(delay, low, high)
    for band, share in enumerate(shares):
        print(f"overlap{band}{band + 1}_pct = {share * 100:.1f}")

    # lock points and loop gain of the best band at each frequency
    unlocked = []
    for frequency in LOCKS:
        period = 1 / frequency
        tag = f"{frequency / 1e9:.1f}".replace(".", "g")
        locks = {}
        for band in BANDS:
            found = lock_point(grid, [delay[(band, v)] for v in grid], period)
            locks[band] = found[0] if found else None
            where = f"{found[0]:.4f} V" if found else "outside the window"
            print(f"lock b{band} at {frequency / 1e9:.1f} GHz: {where}")
        best = best_band(locks, low, high)
        if best is None:
            unlocked.append(f"{frequency / 1e9:.1f} GHz")
            continue
        band, margin = best
        vctrl, slope = lock_point(grid, [delay[(band, v)] for v in grid], period)
        line = interpolate(grid, [bias[(band, v)]["line"] for v in grid], vctrl)
        icp = interpolate(grid, [bias[(band, v)]["icp"] for v in grid], vctrl)
        fixed, _ = fixed_delay_fit([bias[(band, v)]["line"] for v in grid], [delay[(band, v)] for v in grid])
        product = PUMP * icp * abs(slope)
        bandwidth = product / c_lf * frequency / (2 * math.pi)
        print(f"lock{tag}_band = {band}")
        print(f"lock{tag}_vctrl = {vctrl:.4f}")
        print(f"lock{tag}_margin_mv = {margin * 1e3:.1f}")
        print(f"lock{tag}_kdl_ps_per_v = {abs(slope) * 1e12:.1f}")
        print(f"lock{tag}_line_ua = {line * 1e6:.2f}")
        print(f"lock{tag}_icp_ua = {icp * 1e6:.2f}")
        print(f"lock{tag}_d0_ps = {fixed * 1e12:.1f}")
        print(f"lock{tag}_controlled = {1 - fixed / period:.3f}")
        print(f"lock{tag}_pump_kdl_ua_ps_per_v = {product * 1e18:.0f}")
        print(f"lock{tag}_bandwidth_estimate_mhz = {bandwidth / 1e6:.1f}")

    print(f"fast_ps = {delay[(0, high)] * 1e12:.2f}")
    print(f"slow_ps = {delay[(3, low)] * 1e12:.2f}")
    print(f"overlap_pct = {min(shares) * 100:.1f}")
    if unlocked:
        raise spice.SimulationError("no band locks inside the window at " + " and ".join(unlocked))


if __name__ == "__main__":
    spice.bench("bands", main)
