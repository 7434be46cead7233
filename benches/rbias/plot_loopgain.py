#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_loopgain.py  vbp loop gain plot from bias bench runs
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from retime_tap.loopgain import double_injection, margins, read_wrdata  # noqa: E402
from retime_tap.spice import SimulationError  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Plot the vbp loop gain at both window ends from the run "
                                                 "folders of bench bias, one folder a corner.")
    parser.add_argument("runs", nargs="+", type=Path, help="corner run folders, named by their corner")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "plots" / "vbp_loop_gain.png")
    args = parser.parse_args()

    figure, (gain_axes, phase_axes) = plt.subplots(2, 1, figsize=(7, 5.5), sharex=True)
    for folder in args.runs:
        points = sorted(folder.glob("vbp_b0_*/gain.txt"))
        if len(points) < 2:
            raise SimulationError(f"{folder}: no vbp loop-gain runs")
        for path, style in ((points[0], "-"), (points[-1], "--")):
            frequency, (returned, injected, current) = read_wrdata(path, 3)
            gain = double_injection(returned, injected, current)
            result = margins(frequency, gain)
            vctrl = int(path.parent.name.split("_")[-1]) / 1e4
            label = f"{folder.name}, vctrl {vctrl:.3f} V: {result.pm_deg:.0f} deg at {result.ugf_hz / 1e6:.0f} MHz"
            line, = gain_axes.semilogx(frequency, 20 * np.log10(np.abs(gain)), style, label=label)
            phase_axes.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))), style, color=line.get_color())

    gain_axes.axhline(0, color="grey", linewidth=0.6)
    gain_axes.set_ylabel("|T| (dB)")
    gain_axes.legend(fontsize=7)
    phase_axes.axhline(-180, color="grey", linewidth=0.6)
    phase_axes.set_ylabel("phase of T (deg)")
    phase_axes.set_xlabel("frequency (Hz)")
    phase_axes.set_xlim(1e5, 1e11)
    gain_axes.set_title("vbp loop gain, broken at the follower's gate (schematic, bench bias)", fontsize=9)
    figure.tight_layout()
    args.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out, dpi=90)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    try:
        main()
    except SimulationError as error:
        print(f"plot_loopgain: {error}", file=sys.stderr)
        sys.exit(1)
