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

    names = ["v(xdut.ref)", "v(xdut.fb)", "v(xdut.vctrl)", "v(xdut.up)", "v(xdut.dn)", "v(dqs_out)"]
    data = waves.read_wrdata(args.waves, names)
    time = data["time"]
    ref = measure.crossings(time, data["v(xdut.ref)"], args.vdd / 2, "rise")
    fb = measure.crossings(time, data["v(xdut.fb)"], args.vdd / 2, "rise")
    paired_ref, paired_fb = measure.paired_edges(ref, fb, PERIOD)
    errors = (paired_fb - paired_ref - PERIOD) * 1e12
    filled = paired_ref > 2 * PERIOD                # the line fills during the first cycles
    paired_fb, errors = paired_fb[filled], errors[filled]

    figure, (top, middle, bottom, strobe) = plt.subplots(
        4, 1, figsize=(7, 8.4), gridspec_kw={"height_ratios": [1, 1, 1, 0.9]})
    top.sharex(bottom)
    middle.sharex(bottom)
    top.plot(paired_fb * 1e9, errors, "o-", markersize=3)
    top.axhline(0, color="gray", linewidth=0.8)
    top.set_ylabel("phase error (ps)")
    top.set_title(args.title)
    middle.plot(time * 1e9, data["v(xdut.vctrl)"] * 1e3)
    middle.set_ylabel("vctrl (mV)")
    for name in ("up", "dn"):
        volts = data[f"v(xdut.{name})"]
        rises = measure.crossings(time, volts, args.vdd / 2, "rise")
        falls = measure.crossings(time, volts, args.vdd / 2, "fall")
        falls = falls[falls > rises[0]][: rises.size]
        bottom.plot(rises[: falls.size] * 1e9, (falls - rises[: falls.size]) * 1e12, "o-",
                    markersize=2, label=name)
    bottom.set_ylabel("PFD pulse width (ps)")
    bottom.legend(loc="upper right", fontsize=8)

    # the strobe over the last four periods, against the reference tap it is placed from
    shown = time > time[-1] - 4 * PERIOD
    strobe.plot(time[shown] * 1e9, data["v(dqs_out)"][shown], label="dqs_out (20 fF)")
    strobe.plot(time[shown] * 1e9, data["v(xdut.ref)"][shown], label="ref", linewidth=0.8, alpha=0.7)
    duty = measure.duty_pct(time[shown], data["v(dqs_out)"][shown], args.vdd / 2)
    strobe.set_title(f"strobe over the last four periods, duty {duty:.1f}%", fontsize=9)
    strobe.set_ylabel("V")
    strobe.set_xlabel("time (ns)")
    strobe.legend(loc="upper right", fontsize=8)
    for axis in (top, middle, bottom, strobe):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.output, dpi=90)
    print(f"wrote {args.output}: {len(errors)} cycles, last error {errors[-1]:.2f} ps, "
          f"peak to peak of the last 32 {np.ptp(errors[-32:]):.2f} ps")


if __name__ == "__main__":
    main()
