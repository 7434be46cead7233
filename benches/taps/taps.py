#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# taps.py  tap spacing of the loaded line under mismatch
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from retime_tap import matching, mismatch, spice  # noqa: E402

WORKERS    = 4
TRIM_LIMIT = 0.1e-12      # interpolated spacings against a run at the trim
PS         = 1e12


def largest(first, second):
    return float(np.max(np.abs(matching.spacing_errors(first) - matching.spacing_errors(second))))


def main():
    corner = spice.Corner.from_environment()
    cells, count = matching.varied_cells(corner, corner.folder)
    print(f"# delvtrand on {count} FinFETs, seeds {mismatch.SEEDS[0]} to {mismatch.SEEDS[-1]}")

    vpre = matching.preset_level(corner)
    band, start = matching.pick_band(corner, vpre)
    print(f"vpre = {vpre:.4f}")
    print(f"band = {band}")

    # ------------------------------------------------------------------------------
    # Nominal line
    # ------------------------------------------------------------------------------
    nominal, _, folder = matching.nominal_trim(corner, band, start)
    nodeset = matching.nodeset_lines(folder / matching.OP_NODES)
    errors = matching.spacing_errors(nominal.trim.edges)
    trim_error, span_error = matching.trim_mismatch(nominal.trim, nominal.run)
    print(f"# nominal trim {nominal.trim.vctrl:.4f} V, {nominal.slope / 1e3 * PS:.3f} ps/mV")
    print("# nominal spacing errors, ps: " + " ".join(f"{e * PS:+.3f}" for e in errors))
    print(f"nominal_trim_v = {nominal.trim.vctrl:.4f}")
    print(f"nominal_spacing_error_ps = {np.max(np.abs(errors)) * PS:.3f}")
    print(f"nominal_trim_check_ps = {trim_error * PS:.4f}")
    print(f"nominal_span_check_ps = {span_error * PS:.4f}")
    if trim_error > TRIM_LIMIT:
        raise ValueError(f"interpolated spacings differ by {trim_error * PS:.3f} ps from a run at the trim, "
                         f"over {TRIM_LIMIT * PS:g} ps")

    # ------------------------------------------------------------------------------
    # Seeds, each from the nominal trim, once more from its own estimate where it misses
    # ------------------------------------------------------------------------------
    starts = {seed: (round(nominal.trim.vctrl, 6), nominal.slope) for seed in mismatch.SEEDS}
    trims, spacing, spent = {}, {}, 0.0
    for attempt in range(2):
        names = {seed: f"seed{seed}" + ("_again" if attempt else "") for seed in starts}
        logs = spice.run_all(corner, {names[seed]: matching.trim_job(corner, band, first, slope, nominal.tap0,
                                                                     cells, seed, nodeset=nodeset)
                                      for seed, (first, slope) in starts.items()}, WORKERS)
        spent += spice.cpu_seconds(logs.values())
        missed = {}
        for seed, (first, _) in starts.items():
            low, high = matching.trim_points(logs[names[seed]], first)
            if not matching.holds_period(low, high):
                centre, slope = matching.secant(low, high)
                missed[seed] = (round(centre, 6), slope)
                print(f"# seed {seed}: {low.vctrl:.4f} and {high.vctrl:.4f} V give {matching.span(low) * PS:.2f} "
                      f"and {matching.span(high) * PS:.2f} ps, run again from {missed[seed][0]:.4f} V")
                continue
            found = matching.trimmed(low, high)
            trims[seed], spacing[seed] = found, matching.spacing_errors(found.edges)
            print(f"# seed {seed:2d}: trim {found.vctrl:.4f} V in {low.vctrl:.4f} to {high.vctrl:.4f} V, "
                  "spacing errors ps " + " ".join(f"{e * PS:+.3f}" for e in spacing[seed]))
        starts = missed
        if not starts:
            break
    if starts:
        raise ValueError(f"seeds {' '.join(str(seed) for seed in starts)} do not trim")
    matching.seeds_differ({seed: found.vctrl for seed, found in trims.items()}, spacing)
    seed, index = matching.worst_spacing(spacing)
    print(f"seed_cpu_s = {spent:.1f}")

    # ------------------------------------------------------------------------------
    # Worst seed again at its trim
    # ------------------------------------------------------------------------------
    vctrl = round(trims[seed].vctrl, 6)
    _, (again,) = matching.run_points(corner, "confirm", band, [vctrl], nominal.tap0, cells=cells, seed=seed,
                                         nodeset=nodeset)
    confirm = largest(trims[seed].edges, again.edges)
    print(f"# seed {seed} run at {vctrl:.4f} V: fb - tap0 {matching.span(again) * PS:.3f} ps, spacing errors ps " +
          " ".join(f"{e * PS:+.3f}" for e in matching.spacing_errors(again.edges)))
    print(f"confirm_check_ps = {confirm * PS:.4f}")
    if confirm > TRIM_LIMIT:
        raise ValueError(f"seed {seed}: interpolated spacings differ by {confirm * PS:.3f} ps from a run at its "
                         f"trim, over {TRIM_LIMIT * PS:g} ps")

    values = np.array([found.vctrl for found in trims.values()])
    print(f"spacing_error_ps = {abs(spacing[seed][index]) * PS:.3f}")
    print(f"worst_seed = {seed}")
    print(f"worst_spacing = {index}")
    print(f"trim_min_v = {values.min():.4f}")
    print(f"trim_max_v = {values.max():.4f}")
    print(f"trim_sigma_mv = {np.std(values, ddof=1) * 1e3:.2f}")
    print(f"trims_outside_window = {sum(not matching.inside_window(v, corner.vdd) for v in values)}")


if __name__ == "__main__":
    spice.bench("taps", main)
