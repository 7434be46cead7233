#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_loop.py  lock transient of a loop bench run
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from retime_tap import measure, waves  # noqa: E402

PERIOD = 312.5e-12


def main():
    parser = argparse.ArgumentParser(description="plot the lock transient of a loop bench run")
    parser.add_argument("waves", type=Path, help="loop.txt written by the loop bench")
    parser.add_argument("output", type=Path)
    parser.add_argument("--vdd", type=float, default=0.7)
    parser.add_argument("--title", default="closed loop, tt, 3.2 GHz (schematic)")
    args = parser.parse_args()

    names = ["v(xdut.ref)", "v(xdut.fb)", "v(xdut.vctrl)", "v(xdut.up)", "v(xdut.dn)"]
    data = waves.read_wrdata(args.waves, names)
    time = data["time"]
    ref = measure.crossings(time, data["v(xdut.ref)"], args.vdd / 2, "rise")
    fb = measure.crossings(time, data["v(xdut.fb)"], args.vdd / 2, "rise")
    paired_ref, paired_fb = measure.paired_edges(ref, fb, PERIOD)
    errors = (paired_fb - paired_ref - PERIOD) * 1e12
    filled = paired_ref > 2 * PERIOD                # the line fills during the first cycles
    paired_fb, errors = paired_fb[filled], errors[filled]

    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(7, 6.5), sharex=True)
    top.plot(paired_fb * 1e9, errors, "o-", markersize=3)
    top.axhline(0, color="gray", linewidth=0.8)
    top.set_ylabel("phase error (ps)")
    top.set_title(args.title)
    middle.plot(time * 1e9, data["v(xdut.vctrl)"] * 1e3)
    middle.set_ylabel("vctrl (mV)")
    bottom.plot(time * 1e9, data["v(xdut.up)"], label="up", linewidth=0.8)
    bottom.plot(time * 1e9, data["v(xdut.dn)"] - 0.8, label="dn (offset -0.8 V)", linewidth=0.8)
    bottom.set_ylabel("PFD (V)")
    bottom.set_xlabel("time (ns)")
    bottom.legend(loc="upper right", fontsize=8)
    for axis in (top, middle, bottom):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.output, dpi=90)
    print(f"wrote {args.output}: {len(errors)} cycles, last error {errors[-1]:.2f} ps, "
          f"peak to peak of the last 32 {np.ptp(errors[-32:]):.2f} ps")


if __name__ == "__main__":
    main()
