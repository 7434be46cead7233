#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# bands.py  line delay of every band over the control window
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from retime_tap import spice  # noqa: E402
from retime_tap.line import WINDOW, line_runs  # noqa: E402

SLOWEST = 1 / 2.4e9   # the line is clocked at the lowest input, whose wider pulse survives band 3
BANDS   = (0, 1, 2, 3)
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


def window_ends(vdd):
    """Each band at the bottom and the top of the control window, the only points that the rows read."""
    low, high = WINDOW, round(vdd - WINDOW, 4)
    return low, high, [(band, vctrl) for band in BANDS for vctrl in (low, high)]


def main():
    corner = spice.Corner.from_environment()
    low, high, points = window_ends(corner.vdd)
    delay, bias, logs = line_runs(corner, points, SLOWEST, WORKERS)

    # points
    for band, vctrl in points:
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

    print(f"fast_ps = {delay[(0, high)] * 1e12:.2f}")
    print(f"slow_ps = {delay[(3, low)] * 1e12:.2f}")
    print(f"overlap_pct = {min(shares) * 100:.1f}")
    print(f"line_cpu_s = {spice.cpu_seconds(logs.values()):.1f}")


if __name__ == "__main__":
    spice.bench("bands", main)
