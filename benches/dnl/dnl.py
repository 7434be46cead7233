#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# dnl.py  interpolator DNL over 64 codes through the tap buffers
# ------------------------------------------------------------------------------

import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from retime_tap import interpolator, measure, spice, waves  # noqa: E402

FREQUENCY = 3.2e9
PERIOD    = 1.0 / FREQUENCY
LSB       = PERIOD / interpolator.CODES
EDGE      = 20e-12
START     = 25e-12        # first tap 0 midpoint
COPIES    = 8             # copy k holds c[5:3] = k and steps the weight
ORDER     = (0, 1, 3, 2, 6, 7, 5, 4)   # weights in Gray order, one bit a change
DECKS     = 2             # copies split over decks that run side by side
SETTLE    = 4             # periods from the zero start before the first change
HOLD      = 2             # periods a code, the first of them to settle
QUIET     = 0.1           # code change after tap k rises, share of T
TIME_STEP = 1.5e-12
SOURCE    = 200           # ohm, every phase into its tap buffer
CODE_R    = "1k"
SETTLED   = 0.05          # LSB, largest change between the last two edges of a code held longer

TAPS = [f"tap{k}" for k in range(8)]


def exact(seconds):
    return f"{seconds:.15g}"


# ------------------------------------------------------------------------------
# Schedule
# ------------------------------------------------------------------------------

# A weight change moves the strobe edge in flight by up to an LSB, and the
# next edge by up to 0.3 LSB if it reaches the mixer after the taps' falling
# edges. Each change therefore comes just after tap k rises, and the edge read
# is launched by the next tap k rise, 1.1 periods ahead of the next change.
# The first and last holds run a period longer, so their last two edges show
# that a code has settled.

def holds():
    return [SETTLE] + [HOLD] * (len(ORDER) - 2) + [HOLD + 1]


def changes(copy):
    """Times where the copy's weight changes, from 0 to the end of its last hold."""
    times = [0.0, START + copy * PERIOD / 8 + (QUIET + SETTLE) * PERIOD]
    for length in holds()[1:]:
        times.append(times[-1] + length * PERIOD)
    return np.array(times)


def launches(copy):
    """Tap k rise that launches the strobe edge read in each hold, the second last of the hold."""
    return changes(copy)[1:] - (1 + QUIET) * PERIOD


def stop_time(copies):
    return max(launches(copy)[-1] for copy in copies) + PERIOD


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def phase_sources():
    """Eight ideal phases T/8 apart, tap k rising k/8 of a period after START."""
    lines = ["Vdd vdd 0 {vdd}"]
    for k in range(8):
        rise = START + (k % 4) * PERIOD / 8 - EDGE / 2
        low, high = ("0", "{vdd}") if k < 4 else ("{vdd}", "0")
        lines.append(f"Vph{k} ph{k} 0 pulse({low} {high} {exact(rise)} {exact(EDGE)} {exact(EDGE)} "
                     f"{exact(PERIOD / 2 - EDGE)} {exact(PERIOD)})")
    return lines


def weight_source(copy, bit):
    points = ["0", f"{{{bit_of(ORDER[0], bit)}*vdd}}"]
    times = changes(copy)
    for index in range(1, len(ORDER)):
        points += [exact(times[index]), f"{{{bit_of(ORDER[index - 1], bit)}*vdd}}",
                   exact(times[index] + EDGE), f"{{{bit_of(ORDER[index], bit)}*vdd}}"]
    return f"Vw{copy}_{bit} weight{copy}_{bit} 0 pwl({' '.join(points)})"


def bit_of(value, bit):
    return (value >> bit) & 1


def copy_lines(copy):
    """One interpolator and strobe with its own tap buffers and tap loads, as on the top level."""
    name = lambda net: f"{net}_{copy}"
    taps = " ".join(name(tap) for tap in TAPS)
    codes = " ".join(name(f"code{bit}") for bit in range(6))
    lines = [f"* copy {copy}, codes {copy * len(ORDER)} to {copy * len(ORDER) + len(ORDER) - 1}"]

    # tap buffers and routes
    for k, tap in enumerate(TAPS):
        lines += [f"Rph{k}_{copy} ph{k} {name(f'in{k}')} {SOURCE}",
                  f"Xtb{k}_{copy} {name(f'in{k}')} {name(tap)} vdd 0 tapbuf",
                  f"Cw_{tap}_{copy} {name(tap)} 0 {{1.5f*cap_scale}}"]

    # code bits: weight steps, k held
    for bit in range(3):
        lines.append(f"Rcode{bit}_{copy} weight{copy}_{bit} {name(f'code{bit}')} {CODE_R}")
    for bit in range(3, 6):
        rail = "vdd" if bit_of(copy, bit - 3) else "0"
        lines.append(f"Rcode{bit}_{copy} {rail} {name(f'code{bit}')} {CODE_R}")

    # interpolator and strobe
    lines += [f"Xpi_{copy} {taps} {codes} {name('ea')} {name('eb')} vdd 0 pi",
              f"Cw_ea_{copy} {name('ea')} 0 {{1.5f*cap_scale}}",
              f"Cw_eb_{copy} {name('eb')} 0 {{1.5f*cap_scale}}",
              f"Xstrobe_{copy} {name('ea')} {name('eb')} {name('dqs')} vdd 0 strobe",
              f"Cdqs_{copy} {name('dqs')} 0 {{20f*cap_scale}}"]

    # Tap samplers load taps 1 to 7 as on the top level. Their clk_div is held
    # low, so they never sample: their kick-back belongs to the jitter row.
    samples = " ".join(name(f"samp{k}") for k in range(8))
    lines += [f"Rref_{copy} ph0 {name('ref')} {SOURCE}",
              f"Rfb_{copy} ph0 {name('fb')} {SOURCE}",
              f"Rdiv_{copy} 0 {name('clk_div')} {CODE_R}",
              f"Xts_{copy} {name('ref')} {' '.join(name(tap) for tap in TAPS[1:])} {name('fb')} "
              f"{name('clk_div')} {samples} vdd 0 tapsamp",
              f"Cw_ref_{copy} {name('ref')} 0 {{1.5f*cap_scale}}",
              f"Cw_fb_{copy} {name('fb')} 0 {{1.5f*cap_scale}}",
              f"Cw_clk_div_{copy} {name('clk_div')} 0 {{1.5f*cap_scale}}"]
    return lines


def vectors(copies):
    return [f"v(dqs_{copy})" for copy in copies] + [f"v(tap0_{copy})" for copy in copies]


def dnl_deck(corner, copies, wave_file):
    body = phase_sources()
    for copy in copies:
        body += [weight_source(copy, bit) for bit in range(3)]
    for copy in copies:
        body += copy_lines(copy)
    tick = exact(TIME_STEP)

    # The run starts from zero node voltages with uic, because the operating
    # point at ff and -40 C does not converge.
    body += [".control", f"tran {tick} {exact(stop_time(copies))} 0 {tick} uic",
             waves.wrdata_control(wave_file.name, vectors(copies)), "rusage all", ".endc"]
    last = copies[-1] * len(ORDER) + len(ORDER) - 1
    title = f"interpolator codes {copies[0] * len(ORDER)} to {last} at 3.2 GHz"
    return spice.deck(corner, title, "\n".join(body), ("spice/pi.sp",))


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def copy_edges(strobe, copy):
    """Strobe edges read for each hold of a copy and the settling of the guarded holds."""
    read = interpolator.launched_edges(strobe, launches(copy), PERIOD)
    guarded = [0, len(ORDER) - 1]
    before = interpolator.launched_edges(strobe, launches(copy)[guarded] - PERIOD, PERIOD)
    return read, read[guarded] - before - PERIOD


def figures(edges):
    """Figures from {copy: (edges read, settling, tap 0 edges)} of every copy."""
    strobe = np.empty(interpolator.CODES)
    for copy in range(COPIES):
        for index, weight in enumerate(ORDER):
            strobe[copy * len(ORDER) + weight] = edges[copy][0][index]
    settling = np.concatenate([edges[copy][1] for copy in range(COPIES)])
    phases = (strobe - START) % PERIOD

    quarter_copy = interpolator.QUARTER // len(ORDER)
    share = interpolator.delay_after(edges[quarter_copy][2], strobe[interpolator.QUARTER], PERIOD) / PERIOD
    first = interpolator.delay_after(edges[0][2], strobe[0], PERIOD)
    return {
        "dnl_lsb": interpolator.dnl_lsb(phases, PERIOD),
        "inl_lsb": interpolator.inl_lsb(phases, PERIOD),
        "code16_share": share,
        "code16_error_lsb": interpolator.quarter_error_lsb(share),
        "code16_from_code0_lsb": interpolator.offset_from_code0_lsb(phases, PERIOD),
        "code0_delay_ps": first * 1e12,
        "settling_lsb": float(np.max(np.abs(settling)) / LSB),
        "steps_lsb": interpolator.code_steps(phases, PERIOD) / LSB,
    }


def main():
    corner = spice.Corner.from_environment()
    print(f"# {COPIES} copies, {SETTLE} settling and {HOLD} held periods a code, change at {QUIET:.3f} T, "
          f"step {TIME_STEP * 1e12:.2f} ps")
    groups = np.array_split(np.arange(COPIES), DECKS)
    jobs, files = {}, {}
    for index, group in enumerate(groups):
        name = f"dnl{index}"
        files[name] = (corner.folder / name / f"{name}.txt", [int(copy) for copy in group])
        jobs[name] = dnl_deck(corner, files[name][1], files[name][0])
    logs = spice.run_all(corner, jobs, workers=DECKS)

    edges, strobe = {}, {}
    for name, (wave_file, copies) in files.items():
        seconds, points = spice.usage(logs[name])
        print(f"# {name}: {seconds:.1f} s, {points} time points")
        data = waves.read_wrdata(wave_file, vectors(copies))
        for copy in copies:
            strobe[copy] = measure.crossings(data["time"], data[f"v(dqs_{copy})"], corner.vdd / 2, "rise")
            tap0 = measure.crossings(data["time"], data[f"v(tap0_{copy})"], corner.vdd / 2, "rise")
            edges[copy] = (*copy_edges(strobe[copy], copy), tap0)

    record = {copy: {"strobe_s": strobe[copy].tolist(), "changes_s": changes(copy).tolist(),
                     "weights": list(ORDER)} for copy in range(COPIES)}
    (corner.folder / "edges.json").write_text(json.dumps(record, indent=1))

    found = figures(edges)
    print("# inl against the least-squares line through all codes")
    print("# steps in LSB, code 0 to 63 and back to 0:")
    for row in range(0, interpolator.CODES, len(ORDER)):
        print("# " + " ".join(f"{step:6.3f}" for step in found["steps_lsb"][row:row + len(ORDER)]))
    print(f"lsb_ps = {LSB * 1e12:.4f}")
    for key in ("dnl_lsb", "inl_lsb", "code16_share", "code16_error_lsb", "code16_from_code0_lsb",
                "code0_delay_ps", "settling_lsb"):
        print(f"{key} = {found[key]:.4f}")
    if found["settling_lsb"] > SETTLED:
        raise ValueError(f"a code's last edge moved {found['settling_lsb']:.3f} LSB from the one "
                         f"before, over {SETTLED} LSB: the code has not settled")


if __name__ == "__main__":
    spice.bench("dnl", main)
