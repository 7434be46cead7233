#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# taps.py  tap spacing of the loaded line under mismatch
# ------------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from retime_tap import matching, mismatch, spice  # noqa: E402

WORKERS    = 3
TRIM_LIMIT = 0.1e-12      # nominal interpolated spacings against a run at the trim
# A run at a seed's estimated trim is moved to its own trim along the line
# through it and the seed's first run, or along the nominal slopes where the
# two lie closer than NEAR.
SPAN_LIMIT = 5e-12        # fb - tap0 against the period in a run at a seed's estimated trim
NEAR       = 2e-3         # V
# Each seed is estimated from one run at the nominal trim, started from the
# nominal line's state, read at the first edge and moved along the nominal
# slopes. On the tt line a one-point estimate was off by up to 2.7% of the
# seed's fb - tap0 offset from the period (seed 7, 28 ps off, 0.75 ps), so
# its margin is twice that share, plus the first edge's own error (0.15 ps
# for seed 16).
SHARE      = 0.06
FLOOR      = 0.2e-12
# From the nominal state the second edge lies within 0.03 ps of the fifth.
CONFIRM_EDGE = 2
PS         = 1e12


def largest(first, second):
    return float(np.max(np.abs(matching.spacing_errors(first) - matching.spacing_errors(second))))


def listed(values):
    return " ".join(f"{value * PS:+.3f}" for value in values)


def main():
    corner = spice.Corner.from_environment()
    cells, count = matching.varied_cells(corner, corner.folder)
    print(f"# delvtrand on {count} FinFETs, seeds {mismatch.SEEDS[0]} to {mismatch.SEEDS[-1]}")

    vpre = matching.preset_level(corner)
    band, start, _ = matching.pick_band(corner, vpre)
    print(f"vpre = {vpre:.4f}")
    print(f"band = {band}")

    # ------------------------------------------------------------------------------
    # Nominal line, its state kept at a clock edge after its run at the trim
    # ------------------------------------------------------------------------------
    tap0 = start.edges["tap0"] - matching.PERIOD
    snapshot = math.ceil(matching.stop_time(tap0) / matching.PERIOD) * matching.PERIOD
    nominal, _, folder = matching.nominal_trim(corner, band, start, trim_stop=snapshot,
                                               after=[f"wrnodev {matching.LINE_STATE}"])
    begin = [*matching.bias_nodeset(matching.nodeset_lines(folder / matching.OP_NODES)),
             *matching.state_lines(folder / matching.LINE_STATE)]
    errors = matching.spacing_errors(nominal.trim.edges)
    trim_error, span_error = matching.trim_mismatch(nominal.trim, nominal.run)
    print(f"# nominal trim {nominal.trim.vctrl:.4f} V, {nominal.slope / 1e3 * PS:.3f} ps/mV")
    print("# nominal spacing errors, ps: " + listed(errors))
    print(f"nominal_trim_v = {nominal.trim.vctrl:.4f}")
    print(f"nominal_spacing_error_ps = {np.max(np.abs(errors)) * PS:.3f}")
    print(f"nominal_trim_check_ps = {trim_error * PS:.4f}")
    print(f"nominal_span_check_ps = {span_error * PS:.4f}")
    if trim_error > TRIM_LIMIT:
        raise ValueError(f"interpolated spacings differ by {trim_error * PS:.3f} ps from a run at the trim, "
                         f"over {TRIM_LIMIT * PS:g} ps")

    # ------------------------------------------------------------------------------
    # Seeds, each run once at the nominal trim from its state and estimated at its own
    # ------------------------------------------------------------------------------
    first = round(nominal.trim.vctrl, 6)
    logs = spice.run_all(corner, {f"seed{seed}": matching.points_job(corner, band, [first], nominal.tap0, cells, seed,
                                                                     edge=1, nodeset=begin)
                                  for seed in mismatch.SEEDS}, WORKERS)
    spent = spice.cpu_seconds(logs.values())
    trims, spacing, margins, starts = {}, {}, {}, {}
    for seed in mismatch.SEEDS:
        (point,) = matching.points(logs[f"seed{seed}"], [first])
        starts[seed] = point
        trims[seed] = matching.extrapolated(point, nominal.slopes)
        spacing[seed] = matching.spacing_errors(trims[seed].edges)
        margins[seed] = matching.estimate_margin(matching.span(point) - matching.PERIOD, SHARE, FLOOR)
        print(f"# seed {seed:2d}: fb - tap0 {matching.span(point) * PS:.2f} ps at {first:.4f} V, estimate "
              f"{trims[seed].vctrl:.4f} V, spacing errors ps {listed(spacing[seed])} (within {margins[seed] * PS:.2f})")
    matching.seeds_differ({seed: found.vctrl for seed, found in trims.items()}, spacing)

    # ------------------------------------------------------------------------------
    # Seeds that could hold the largest error, run at their trims
    # ------------------------------------------------------------------------------
    estimates = {seed: float(np.max(np.abs(errors))) for seed, errors in spacing.items()}
    checked, confirm = {}, 0.0
    while batch := matching.next_checks(estimates, margins, checked, WORKERS):
        vctrls = {seed: round(trims[seed].vctrl, 6) for seed in batch}
        logs = spice.run_all(corner, {f"confirm{seed}": matching.points_job(corner, band, [vctrls[seed]], nominal.tap0,
                                                                            cells, seed, edge=CONFIRM_EDGE,
                                                                            nodeset=begin)
                                      for seed in batch}, WORKERS)
        spent += spice.cpu_seconds(logs.values())
        for seed in batch:
            (again,) = matching.points(logs[f"confirm{seed}"], [vctrls[seed]])
            off = abs(matching.span(again) - matching.PERIOD)
            if off > SPAN_LIMIT:
                raise ValueError(f"seed {seed}: fb - tap0 lies {off * PS:.3f} ps from the period at its estimated "
                                 f"trim, over {SPAN_LIMIT * PS:g} ps")
            near = abs(again.vctrl - first) < NEAR
            found = matching.extrapolated(again, nominal.slopes if near else matching.edge_slopes(starts[seed], again))
            moved = largest(trims[seed].edges, found.edges)
            confirm = max(confirm, moved)
            trims[seed], spacing[seed] = found, matching.spacing_errors(found.edges)
            checked[seed] = float(np.max(np.abs(spacing[seed])))
            print(f"# seed {seed} run at {again.vctrl:.4f} V: fb - tap0 {matching.span(again) * PS:.3f} ps, trim "
                  f"{found.vctrl:.4f} V, spacing errors ps {listed(spacing[seed])}, {moved * PS:.3f} ps from "
                  "its estimate")
            if moved > margins[seed]:
                raise ValueError(f"seed {seed}: the run at its trim differs by {moved * PS:.3f} ps from its "
                                 f"estimate, over its margin of {margins[seed] * PS:.3f} ps")
    seed, index = matching.worst_spacing(spacing)
    if seed not in checked:
        raise ValueError(f"seed {seed} holds the largest spacing error but was not run at its trim")
    print(f"seed_cpu_s = {spent:.1f}")
    print(f"confirm_seeds = {len(checked)}")
    print(f"confirm_check_ps = {confirm * PS:.4f}")

    values = np.array([found.vctrl for found in trims.values()])
    print(f"spacing_error_ps = {abs(spacing[seed][index]) * PS:.3f}")
    print(f"worst_seed = {seed}")
    print(f"worst_spacing = {index}")
    print(f"rms_spacing_error_ps = {np.sqrt(np.mean(np.square(list(spacing.values())))) * PS:.3f}")
    print(f"trim_min_v = {values.min():.4f}")
    print(f"trim_max_v = {values.max():.4f}")
    print(f"trim_sigma_mv = {np.std(values, ddof=1) * 1e3:.2f}")
    print(f"trims_outside_window = {sum(not matching.inside_window(v, corner.vdd) for v in values)}")


if __name__ == "__main__":
    spice.bench("taps", main)
