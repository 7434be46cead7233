#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# bands.py  line delay of every band at both window ends
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from retime_tap import spice  # noqa: E402
from retime_tap.line import line_delays  # noqa: E402

WINDOW = 0.20       # control window margin from each rail
SLOWEST = 1 / 2.4e9 # the line is clocked at the lowest input, whose wider pulse survives band 3
BANDS  = (0, 1, 2, 3)


def overlaps(delay, low, high):
    """Share of band b's span that band b+1 also covers, over the control window."""
    result = []
    for band in BANDS[:-1]:
        span = delay[(band, low)] - delay[(band, high)]
        if span <= 0:
            raise spice.SimulationError(f"band {band} is not slower at the bottom of the window")
        result.append((delay[(band, low)] - delay[(band + 1, high)]) / span)
    return result


def main():
    corner = spice.Corner.from_environment()
    low, high = WINDOW, corner.vdd - WINDOW
    delay, _ = line_delays(corner, [(band, vctrl) for band in BANDS for vctrl in (low, high)], SLOWEST)

    for band in BANDS:
        print(f"band{band}_top_ps = {delay[(band, high)] * 1e12:.2f}")
        print(f"band{band}_bottom_ps = {delay[(band, low)] * 1e12:.2f}")
    shares = overlaps(delay, low, high)
    for band, share in enumerate(shares):
        print(f"overlap{band}{band + 1}_pct = {share * 100:.1f}")
    print(f"fast_ps = {delay[(0, high)] * 1e12:.2f}")
    print(f"slow_ps = {delay[(3, low)] * 1e12:.2f}")
    print(f"overlap_pct = {min(shares) * 100:.1f}")


if __name__ == "__main__":
    spice.bench("bands", main)
