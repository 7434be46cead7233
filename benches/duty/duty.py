#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# duty.py  strobe duty over codes on the loaded line under mismatch
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from retime_tap import matching, measure, mismatch, spice, waves  # noqa: E402
from retime_tap.matching import PERIOD  # noqa: E402

WORKERS    = 3
CODES      = tuple(range(0, 64, 4))   # 8k and 8k+4
# A code change moves the strobe's rising edge only where it comes more than
# about 0.68 T ahead of it; at a third of a period ahead the edge still stands
# at the old code (the duty reads 56 to 57.5% at tt). Each code is therefore
# held for two periods and read at its second pulse.
SETTLE     = PERIOD * 4 / 3           # code change ahead of the rising edge of the pulse read
SPACING    = PERIOD * (2 + 4 / 64)    # two periods, and the strobe's move over four codes
RISE       = PERIOD / 2               # strobe rise after tap0 at code 0 (1 ps earlier at tt)
FIRST      = 3                        # cycle of the first pulse read, after the line settles
# The trim is interpolated over brackets up to 60 mV wide, which leaves fb -
# tap0 up to 1.15 ps off the period at tt (seed 2). Half of that error lies
# between taps k and k+4, so 1.5 ps moves the duty by at most 0.24%.
SPAN_LIMIT = 1.5e-12                  # fb - tap0 against the period over the sweep
VTRIM_LIMIT = 1e-5                    # V, the control section's trim against trim.one_period
WAVES      = "duty.txt"
VECTORS    = ["v(dqs_out)", "v(tap0)", "v(fb)"]
PS         = 1e12


def sweep(tap0):
    """Options of the trim run that steps the codes, and the segment bounds of the codes.

    The strobe rises about RISE + code T/64 after tap0, so a code held one
    SPACING and changed SETTLE before the pulse read rises has that pulse
    and one before it.
    """
    first_rise = (FIRST + 1) * PERIOD + tap0 + RISE
    schedule = matching.code_schedule(CODES, first_rise + SPACING - SETTLE, SPACING)
    changes = [first_rise - SETTLE] + [time for time, _ in schedule[1:]]
    changes.append(changes[-1] + SPACING)
    after = waves.wrdata_control(WAVES, VECTORS).splitlines()
    return {"schedule": schedule, "trim_stop": changes[-1], "after": after}, changes


def duties(corner, folder, changes):
    """{code: duty in percent} and fb - tap0 less the period over the sweep, s, from one run folder."""
    data = waves.read_wrdata(folder / WAVES, VECTORS)
    time, half = data["time"], corner.vdd / 2
    rises = measure.crossings(time, data["v(dqs_out)"], half, "rise")
    falls = measure.crossings(time, data["v(dqs_out)"], half, "fall")
    values = matching.segment_duties(rises, falls, changes, settle=SETTLE - PERIOD / 6)
    spans = matching.span_errors(measure.crossings(time, data["v(tap0)"], half, "rise"),
                                 measure.crossings(time, data["v(fb)"], half, "rise"), changes[0])
    return dict(zip(CODES, values)), spans


def checked(corner, name, log, first, changes, last):
    """The trim, the duties and the sweep's span error of one trim run, or None and the start of a run
    again where its points miss the period, or, unless last, where the sweep misses it by over
    SPAN_LIMIT."""
    low, high = matching.trim_points(log, first)
    if not matching.holds_period(low, high):
        return None, matching.secant(low, high)
    found = matching.trimmed(low, high)
    given = spice.values(log).get("vtrim")
    if given is None or abs(given - found.vctrl) > VTRIM_LIMIT:
        raise ValueError(f"{name}: the run's trim {given} V differs from {found.vctrl:.6f} V")
    by_code, spans = duties(corner, matching.run_folder(corner, name, log), changes)
    error = float(np.max(np.abs(spans)))
    if error > SPAN_LIMIT:
        if last:
            raise ValueError(f"{name}: fb - tap0 lies {error * PS:.3f} ps from the period over the sweep")
        # a bracket this wide bends; the run again brackets the corrected trim closely
        _, slope = matching.secant(low, high)
        return None, (found.vctrl - float(np.mean(spans)) / slope, slope)
    return (found, by_code, error), None


def main():
    corner = spice.Corner.from_environment()
    cells, count = matching.varied_cells(corner, corner.folder)
    print(f"# delvtrand on {count} FinFETs, seeds {mismatch.SEEDS[0]} to {mismatch.SEEDS[-1]}")

    vpre = matching.preset_level(corner)
    steady = ((0, CODES[0]),)
    band, start, band_folder = matching.pick_band(corner, vpre, schedule=steady, write_op=True)
    print(f"vpre = {vpre:.4f}")
    print(f"band = {band}")

    # ------------------------------------------------------------------------------
    # Nominal line, trimmed and swept
    # ------------------------------------------------------------------------------
    options, changes = sweep(start.edges["tap0"] - PERIOD)
    # At ff with code 0 the operating point at the trim failed without a
    # nodeset (singular matrix at inner nodes of the MOS capacitors), so the
    # trim run starts from the band run's operating point.
    nominal, log, folder = matching.nominal_trim(corner, band, start,
                                                 nodeset=matching.nodeset_lines(band_folder / matching.OP_NODES),
                                                 **options)
    nodeset = matching.nodeset_lines(folder / matching.OP_NODES)
    given = spice.values(log).get("vtrim")
    if given is None or abs(given - nominal.trim.vctrl) > VTRIM_LIMIT:
        raise ValueError(f"the nominal run's trim {given} V differs from {nominal.trim.vctrl:.6f} V")
    by_code, spans = duties(corner, folder, changes)
    error = float(np.max(np.abs(spans)))
    print(f"# nominal trim {nominal.trim.vctrl:.4f} V, fb - tap0 within {error * PS:.3f} ps over the sweep")
    for code, value in by_code.items():
        print(f"nominal_duty_c{code}_pct = {value:.3f}")

    # ------------------------------------------------------------------------------
    # Seeds, each trimmed and swept in one run
    # ------------------------------------------------------------------------------
    starts = {seed: (round(nominal.trim.vctrl, 6), nominal.slope) for seed in mismatch.SEEDS}
    results, spent, worst_span = {}, 0.0, error
    for attempt in range(2):
        names = {seed: f"seed{seed}" + ("_again" if attempt else "") for seed in starts}
        logs = spice.run_all(corner, {names[seed]: matching.trim_job(
            corner, band, first, slope, nominal.tap0, cells, seed, trim_point=True, nodeset=nodeset, **options)
            for seed, (first, slope) in starts.items()}, WORKERS)
        spent += spice.cpu_seconds(logs.values())
        missed = {}
        for seed, (first, _) in starts.items():
            result, again = checked(corner, names[seed], logs[names[seed]], first, changes, attempt == 1)
            if result is None:
                missed[seed] = (round(again[0], 6), again[1])
                print(f"# seed {seed}: trim or sweep misses the period, run again from {missed[seed][0]:.4f} V")
                continue
            found, by_code, error = result
            results[seed], worst_span = by_code, max(worst_span, error)
            print(f"# seed {seed:2d}: trim {found.vctrl:.4f} V, duty % " +
                  " ".join(f"{value:.2f}" for value in by_code.values()))
        starts = missed
        if not starts:
            break
    if starts:
        raise ValueError(f"seeds {' '.join(str(seed) for seed in starts)} do not trim")
    spread = np.array([list(by_code.values()) for by_code in results.values()])
    if np.max(np.ptp(spread, axis=0)) <= 1e-6:
        raise ValueError("every seed gives the same duties, so the mismatch did not apply")

    lowest, highest = matching.extreme(results, min), matching.extreme(results, max)
    print(f"seed_cpu_s = {spent:.1f}")
    print(f"trim_span_error_ps = {worst_span * PS:.3f}")
    print(f"duty_min_pct = {lowest[0]:.3f}")
    print(f"duty_min_seed = {lowest[1]}")
    print(f"duty_min_code = {lowest[2]}")
    print(f"duty_max_pct = {highest[0]:.3f}")
    print(f"duty_max_seed = {highest[1]}")
    print(f"duty_max_code = {highest[2]}")


if __name__ == "__main__":
    spice.bench("duty", main)
