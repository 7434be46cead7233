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

WORKERS = 3

# ------------------------------------------------------------------------------
# Sweep
# ------------------------------------------------------------------------------

# Slice A makes the rise of a code's pulse from taps k and k+1, and its mix
# node still carries the weights of the taps' fall half a period before, so
# the code must be in place before that fall. Slice B makes the fall from taps
# k+4 and k+5. Each code therefore holds from half a period ahead of tap k's
# rise to past tap k+5's rise. Stepping k by three, every next pulse is
# launched 11/8 of a period after the one before, which leaves a quarter period
# between the two. A change that reaches a mix node while it moves shifts its
# edge by up to an LSB, and one that comes after the next taps' fall by up to
# 0.3 LSB, so the change starts late in that quarter.
CODES      = (0, 24, 48, 8, 32, 56, 16, 40, 4, 28, 52, 12, 36, 60, 20, 44)
SPACING    = PERIOD * 11 / 8      # launch of one pulse read to the next
CHANGE     = PERIOD * 3 / 4       # code change after the launch of the pulse read before it
FIRST      = 3                    # cycle of the first pulse read, after the trim's reads of edge 3
SETTLED    = 0.05                 # %, the last code read again a period later
SPAN_LIMIT = 1.5e-12              # fb - tap0 against the period over the sweep
VEST_LIMIT = 1e-5                 # V, the control section's estimate against the bench's
EARLY_EDGE = 2
WAVES      = "duty.txt"
VECTORS    = ["v(dqs_out)", "v(tap0)", "v(fb)"]
PS         = 1e12


def sweep(tap0):
    """Code schedule, run length and the launches read: one for each code, and the last code again a
    period later."""
    cycles = matching.read_cycles(CODES, FIRST, SPACING)
    launches = [cycle * PERIOD + tap0 + (code // 8) * PERIOD / 8 for cycle, code in zip(cycles, CODES)]
    schedule = [(0, CODES[0])] + [(launch + CHANGE, code) for launch, code in zip(launches, CODES[1:])]
    launches.append(launches[-1] + PERIOD)
    return schedule, launches[-1] + 1.5 * PERIOD, launches


def after_lines():
    return waves.wrdata_control(WAVES, VECTORS).splitlines()


def duties(corner, folder, launches, begin):
    """{code: duty in percent}, the last code's change when read a period later, and the largest
    |fb - tap0 - T| from begin, from one run folder."""
    data = waves.read_wrdata(folder / WAVES, VECTORS)
    time, half = data["time"], corner.vdd / 2
    values = matching.launched_duties(measure.crossings(time, data["v(dqs_out)"], half, "rise"),
                                      measure.crossings(time, data["v(dqs_out)"], half, "fall"), launches)
    spans = matching.span_errors(measure.crossings(time, data["v(tap0)"], half, "rise"),
                                 measure.crossings(time, data["v(fb)"], half, "rise"), begin)
    return dict(zip(CODES, values[:-1])), float(values[-1] - values[-2]), spans


def checked(name, by_code, again, spans):
    """The largest span error of a sweep; a code that moves when held longer fails."""
    if abs(again) > SETTLED:
        raise ValueError(f"{name}: code {CODES[-1]} moves by {again:+.3f}% when held a period longer, "
                         f"over {SETTLED}%")
    return float(np.max(np.abs(spans)))


def main():
    corner = spice.Corner.from_environment()
    cells, count = matching.varied_cells(corner, corner.folder)
    print(f"# delvtrand on {count} FinFETs, seeds {mismatch.SEEDS[0]} to {mismatch.SEEDS[-1]}")

    vpre = matching.preset_level(corner)
    steady = ((0, CODES[0]),)
    band, start = matching.pick_band(corner, vpre, schedule=steady)
    print(f"vpre = {vpre:.4f}")
    print(f"band = {band}")

    # ------------------------------------------------------------------------------
    # Nominal line, trimmed and swept
    # ------------------------------------------------------------------------------
    schedule, stop, launches = sweep(start.edges["tap0"] - PERIOD)
    level = f"{corner.vdd / 2:.4f}"
    nominal, log, folder = matching.nominal_trim(corner, band, start, schedule=schedule, trim_stop=stop,
                                                 after=[*after_lines(), *matching.edge_lines("pe", level, EARLY_EDGE)])
    (early,) = matching.points(log, [nominal.run.vctrl], ["pe"])
    correction = matching.span(nominal.run) - matching.span(early)
    nodeset = matching.nodeset_lines(folder / matching.OP_NODES)
    by_code, again, spans = duties(corner, folder, launches, launches[0])
    error = checked("nominal", by_code, again, spans)
    print(f"# nominal trim {nominal.trim.vctrl:.4f} V, fb - tap0 within {error * PS:.3f} ps over the sweep, "
          f"code {CODES[-1]} held a period longer moves {again:+.4f}%")
    for code in sorted(by_code):
        print(f"nominal_duty_c{code}_pct = {by_code[code]:.3f}")

    # ------------------------------------------------------------------------------
    # Seeds: one run at the nominal trim sets the vctrl of the sweep in the same ngspice run
    # ------------------------------------------------------------------------------
    first = round(nominal.trim.vctrl, 6)
    after = after_lines()
    logs = spice.run_all(corner, {f"seed{seed}": matching.sweep_job(
        corner, band, first, nominal.tap0, stop, after, cells, seed, schedule=schedule, nodeset=nodeset,
        estimate=(nominal.slope, correction), edge=EARLY_EDGE) for seed in mismatch.SEEDS}, WORKERS)
    spent = spice.cpu_seconds(logs.values())
    results, worst_span, again_worst, missed = {}, error, abs(again), {}
    for seed in mismatch.SEEDS:
        name, log = f"seed{seed}", logs[f"seed{seed}"]
        (point,) = matching.points(log, [first])
        vest = first + (PERIOD - matching.span(point) - correction) / nominal.slope
        given = spice.values(log).get("vest")
        if given is None or abs(given - vest) > VEST_LIMIT:
            raise ValueError(f"{name}: the run's estimate {given} V differs from {vest:.6f} V")
        by_code, again, spans = duties(corner, matching.run_folder(corner, name, log), launches, launches[0])
        error = checked(name, by_code, again, spans)
        if error > SPAN_LIMIT:
            gain = nominal.slope
            if abs(given - first) > 1e-3:
                gain = (float(np.mean(spans)) + PERIOD - matching.span(point) - correction) / (given - first)
            missed[seed] = round(given - float(np.mean(spans)) / gain, 6)
            print(f"# seed {seed}: fb - tap0 {np.mean(spans) * PS:+.3f} ps from the period at {given:.4f} V, "
                  f"swept again at {missed[seed]:.4f} V")
            continue
        results[seed], worst_span, again_worst = by_code, max(worst_span, error), max(again_worst, abs(again))
        print(f"# seed {seed:2d}: vctrl {given:.4f} V, fb - tap0 within {error * PS:.3f} ps, duty % " +
              " ".join(f"{by_code[code]:.2f}" for code in sorted(by_code)))

    # ------------------------------------------------------------------------------
    # Seeds whose estimate missed, swept again from the line through both points
    # ------------------------------------------------------------------------------
    logs = spice.run_all(corner, {f"seed{seed}_again": matching.sweep_job(
        corner, band, vctrl, nominal.tap0, stop, after, cells, seed, schedule=schedule, nodeset=nodeset)
        for seed, vctrl in missed.items()}, WORKERS)
    spent += spice.cpu_seconds(logs.values())
    for seed, vctrl in missed.items():
        name = f"seed{seed}_again"
        by_code, again, spans = duties(corner, matching.run_folder(corner, name, logs[name]), launches, launches[0])
        error = checked(name, by_code, again, spans)
        if error > SPAN_LIMIT:
            raise ValueError(f"{name}: fb - tap0 lies {error * PS:.3f} ps from the period over the sweep")
        results[seed], worst_span, again_worst = by_code, max(worst_span, error), max(again_worst, abs(again))
        print(f"# seed {seed:2d}: vctrl {vctrl:.4f} V, fb - tap0 within {error * PS:.3f} ps, duty % " +
              " ".join(f"{by_code[code]:.2f}" for code in sorted(by_code)))

    spread = np.array([[by_code[code] for code in CODES] for by_code in results.values()])
    if np.max(np.ptp(spread, axis=0)) <= 1e-6:
        raise ValueError("every seed gives the same duties, so the mismatch did not apply")
    lowest, highest = matching.extreme(results, min), matching.extreme(results, max)
    print(f"seed_cpu_s = {spent:.1f}")
    print(f"seeds_swept_again = {len(missed)}")
    print(f"trim_span_error_ps = {worst_span * PS:.3f}")
    print(f"held_longer_pct = {again_worst:.4f}")
    print(f"duty_min_pct = {lowest[0]:.3f}")
    print(f"duty_min_seed = {lowest[1]}")
    print(f"duty_min_code = {lowest[2]}")
    print(f"duty_max_pct = {highest[0]:.3f}")
    print(f"duty_max_seed = {highest[1]}")
    print(f"duty_max_code = {highest[2]}")


if __name__ == "__main__":
    spice.bench("duty", main)
