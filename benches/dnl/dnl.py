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
DECIDED   = 40e-12        # dqsarb's decision read this long after half a period past the strobe edge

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
    """After the last edge read and dqsarb's decision on it."""
    return max(launches(copy)[-1] for copy in copies) + 2 * PERIOD + DECIDED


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
    lines += [f"Rref_{copy} ph0 {name('ref_in')} {SOURCE}",
              f"Xtb_ref_{copy} {name('ref_in')} {name('ref')} vdd 0 tapbuf",
              f"Rfb_{copy} ph0 {name('fb')} {SOURCE}",
              f"Rdiv_{copy} 0 {name('clk_div')} {CODE_R}",
              f"Xts_{copy} {name('ref')} {' '.join(name(tap) for tap in TAPS[1:])} {name('fb')} "
              f"{name('clk_div')} {samples} vdd 0 tapsamp",
              f"Cw_ref_{copy} {name('ref')} 0 {{1.5f*cap_scale}}",
              f"Cw_fb_{copy} {name('fb')} 0 {{1.5f*cap_scale}}",
              f"Cw_clk_div_{copy} {name('clk_div')} 0 {{1.5f*cap_scale}}"]

    # dqsarb on the strobe, with ref from phase 0 through a tap buffer and its dummy on fb
    lines += [f"Ren_{copy} vdd {name('cal_en')} {CODE_R}",
              f"Xarb_{copy} {name('ref')} {name('dqs')} {name('fb')} {name('cal_en')} {name('clk_div')} "
              f"{name('samp_dqs')} vdd 0 dqsarb",
              f"Cw_samp_dqs_{copy} {name('samp_dqs')} 0 {{1.5f*cap_scale}}",
              f"Cw_dqs_{copy} {name('dqs')} 0 {{1.5f*cap_scale}}"]
    return lines


def vectors(copies):
    return ([f"v(dqs_{copy})" for copy in copies] + [f"v(tap0_{copy})" for copy in copies]
            + [f"v(xarb_{copy}.cq)" for copy in copies])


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
# dqsarb decision instant
# ------------------------------------------------------------------------------

# Copies of dqsarb see ref from an ideal source through the source impedance and
# a tap buffer, as the copies of bench dnl do, and dqs straight from a source
# with the strobe's edge (25 ps from 20 to 80%, at tt), moved by a different
# delay in each copy. The
# decision flop's output (cq, high where ref wins) is read after the last of
# SKEW_CYCLES rising edges. The skew is where the copies change from strobe
# first to ref first, counted positive where dqs must lead ref.
SKEW_DELAYS = np.arange(-4e-12, 20.01e-12, 1e-12)
SKEW_CYCLES = 4
STROBE_EDGE = 42e-12      # 0 to 100% ramp of the strobe at tt


def skew_deck(corner, wave_file):
    lines = ["Vdd vdd 0 {vdd}",
             f"Vclk clk_src 0 pulse(0 {{vdd}} {exact(PERIOD)} {exact(EDGE)} {exact(EDGE)} "
             f"{exact(4 * PERIOD - EDGE)} {exact(8 * PERIOD)})",
             "Ven en_src 0 {vdd}"]
    for index, delay in enumerate(SKEW_DELAYS):
        name = lambda net: f"{net}_{index}"
        lines += [f"Vref{index} {name('ref_src')} 0 pulse(0 {{vdd}} {exact(START)} {exact(EDGE)} {exact(EDGE)} "
                  f"{exact(PERIOD / 2 - EDGE)} {exact(PERIOD)})",
                  f"Vdqs{index} {name('dqs_src')} 0 pulse(0 {{vdd}} {exact(START + delay + (EDGE - STROBE_EDGE) / 2)} "
                  f"{exact(STROBE_EDGE)} {exact(STROBE_EDGE)} {exact(PERIOD / 2 - STROBE_EDGE)} {exact(PERIOD)})",
                  f"Rdqs{index} {name('dqs_src')} {name('dqs')} {SOURCE}",
                  f"Cw_dqs{index} {name('dqs')} 0 {{1.5f*cap_scale}}"]
        for net in ("ref", "fb"):
            lines += [f"R{net}{index} {name('ref_src')} {name(net + '_in')} {SOURCE}",
                      f"Xtb_{net}{index} {name(net + '_in')} {name(net)} vdd 0 tapbuf",
                      f"Cw_{net}{index} {name(net)} 0 {{1.5f*cap_scale}}"]
        lines += [f"Ren{index} en_src {name('cal_en')} {CODE_R}",
                  f"Rdiv{index} clk_src {name('clk_div')} {CODE_R}",
                  f"Xarb{index} {name('ref')} {name('dqs')} {name('fb')} {name('cal_en')} {name('clk_div')} "
                  f"{name('samp_dqs')} vdd 0 dqsarb",
                  f"Cs{index} {name('samp_dqs')} 0 {{1.5f*cap_scale}}"]
    tick = exact(TIME_STEP)
    stop = START + (SKEW_CYCLES - 0.25) * PERIOD
    lines += [".control", f"tran {tick} {exact(stop)} 0 {tick} uic",
              waves.wrdata_control(wave_file.name, skew_vectors()), "rusage all", ".endc"]
    return spice.deck(corner, "dqsarb decision instant against strobe delay", "\n".join(lines), ())


def skew_vectors():
    return [f"v({net}_{index})" for index in range(SKEW_DELAYS.size) for net in ("ref", "dqs")] + \
        [f"v(xarb{index}.cq)" for index in range(SKEW_DELAYS.size)]


def skew_figures(data, vdd):
    """Strobe lead at dqsarb's pins where its decision changes, s, from the skew deck's waves."""
    delays, ref_first = [], []
    for index in range(SKEW_DELAYS.size):
        ref = measure.crossings(data["time"], data[f"v(ref_{index})"], vdd / 2, "rise")
        dqs = measure.crossings(data["time"], data[f"v(dqs_{index})"], vdd / 2, "rise")
        delays.append(dqs[-1] - ref[-1])
        ref_first.append(float(data[f"v(xarb{index}.cq)"][-1]) > vdd / 2)
    return decision_skew(delays, ref_first)


def decision_skew(delays, ref_first):
    """Strobe lead at which dqsarb's decision changes, s: one change from strobe first to ref first."""
    delays = measure._increasing("delays", delays)
    ref_first = [bool(value) for value in ref_first]
    if len(ref_first) != delays.size:
        raise ValueError(f"{len(ref_first)} decisions for {delays.size} delays")
    changes = [index for index in range(1, delays.size) if ref_first[index] != ref_first[index - 1]]
    if len(changes) != 1 or ref_first[0] or not ref_first[-1]:
        raise ValueError(f"the decisions do not change once from strobe first to ref first: {ref_first}")
    index = changes[0]
    return float(-(delays[index - 1] + delays[index]) / 2)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def copy_edges(strobe, copy):
    """Strobe edges read for each hold of a copy and the settling of the guarded holds."""
    read = interpolator.launched_edges(strobe, launches(copy), PERIOD)
    guarded = [0, len(ORDER) - 1]
    before = interpolator.launched_edges(strobe, launches(copy)[guarded] - PERIOD, PERIOD)
    return read, read[guarded] - before - PERIOD


def copy_decisions(time, decision, read, vdd):
    """dqsarb's decision on each edge read, 1 where the strobe came first.

    The decision flop (cq, high where ref wins) takes the strobe edge and the
    ref edge paired with it at most half a period later, and holds until the
    next pair, so it is read half a period and DECIDED after the strobe edge.
    """
    times = np.asarray(read) + PERIOD / 2 + DECIDED
    levels = np.interp(times, time, decision)
    if np.any(times > time[-1]) or np.any(np.abs(levels - vdd / 2) < vdd / 4):
        raise ValueError(f"dqsarb's decision is not settled at {times[np.abs(levels - vdd / 2) < vdd / 4] * 1e12} ps")
    return (levels < vdd / 2).astype(int)


def figures(edges, decided):
    """Figures from {copy: (edges read, settling, tap 0 edges)} and {copy: decisions} of every copy."""
    strobe = np.empty(interpolator.CODES)
    decisions = np.zeros(interpolator.CODES, dtype=int)
    for copy in range(COPIES):
        for index, weight in enumerate(ORDER):
            strobe[copy * len(ORDER) + weight] = edges[copy][0][index]
            decisions[copy * len(ORDER) + weight] = decided[copy][index]
    settling = np.concatenate([edges[copy][1] for copy in range(COPIES)])
    phases = (strobe - START) % PERIOD

    quarter_copy = interpolator.QUARTER // len(ORDER)
    share = interpolator.delay_after(edges[quarter_copy][2], strobe[interpolator.QUARTER], PERIOD) / PERIOD
    first = interpolator.delay_after(edges[0][2], strobe[0], PERIOD)

    # code 16 after calibration
    offset = interpolator.calibration_offset(decisions.tolist())
    if offset is None:
        raise ValueError(f"the calibration rule finds no offset in dqsarb's decisions {decisions.tolist()}")
    code = (interpolator.QUARTER + offset) % interpolator.CODES
    calibrated = interpolator.delay_after(edges[code // len(ORDER)][2], strobe[code], PERIOD) / PERIOD
    signed = interpolator.signed_quarter_error_lsb(calibrated)
    _, rises = interpolator.transitions(decisions.tolist())
    return {
        "offset": offset,
        "decisions": decisions,
        "half_codes": (rises[0] - offset) % interpolator.CODES,
        "code16_error_lsb": abs(signed),
        "code16_signed_error_lsb": signed,
        "code16_raw_share": share,
        "code16_raw_error_lsb": interpolator.quarter_error_lsb(share),
        "dnl_lsb": interpolator.dnl_lsb(phases, PERIOD),
        "inl_lsb": interpolator.inl_lsb(phases, PERIOD),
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
    skew_file = corner.folder / "skew" / "skew.txt"
    jobs["skew"] = skew_deck(corner, skew_file)
    logs = spice.run_all(corner, jobs, workers=DECKS)

    seconds, points = spice.usage(logs["skew"])
    print(f"# skew: {seconds:.1f} s, {points} time points")
    data = waves.read_wrdata(skew_file, skew_vectors())
    skew = skew_figures(data, corner.vdd)

    edges, strobe, decided = {}, {}, {}
    for name, (wave_file, copies) in files.items():
        seconds, points = spice.usage(logs[name])
        print(f"# {name}: {seconds:.1f} s, {points} time points")
        data = waves.read_wrdata(wave_file, vectors(copies))
        for copy in copies:
            strobe[copy] = measure.crossings(data["time"], data[f"v(dqs_{copy})"], corner.vdd / 2, "rise")
            tap0 = measure.crossings(data["time"], data[f"v(tap0_{copy})"], corner.vdd / 2, "rise")
            edges[copy] = (*copy_edges(strobe[copy], copy), tap0)
            decided[copy] = copy_decisions(data["time"], data[f"v(xarb_{copy}.cq)"], edges[copy][0], corner.vdd)

    record = {copy: {"strobe_s": strobe[copy].tolist(), "changes_s": changes(copy).tolist(),
                     "weights": list(ORDER)} for copy in range(COPIES)}
    (corner.folder / "edges.json").write_text(json.dumps(record, indent=1))

    found = figures(edges, decided)
    print("# inl against the least-squares line through all codes")
    print("# steps in LSB, code 0 to 63 and back to 0:")
    for row in range(0, interpolator.CODES, len(ORDER)):
        print("# " + " ".join(f"{step:6.3f}" for step in found["steps_lsb"][row:row + len(ORDER)]))
    print("# dqsarb decisions, code 0 to 63, 1 where the strobe comes first:")
    print("# " + "".join(str(read) for read in found["decisions"]))
    print(f"lsb_ps = {LSB * 1e12:.4f}")
    print(f"dqsarb_skew_ps = {skew * 1e12:.2f}")
    print(f"offset = {found['offset']}")
    print(f"half_codes = {found['half_codes']}")
    for key in ("dnl_lsb", "inl_lsb", "code16_error_lsb", "code16_signed_error_lsb", "code16_raw_share",
                "code16_raw_error_lsb", "code16_from_code0_lsb", "code0_delay_ps", "settling_lsb"):
        print(f"{key} = {found[key]:.4f}")
    if found["settling_lsb"] > SETTLED:
        raise ValueError(f"a code's last edge moved {found['settling_lsb']:.3f} LSB from the one "
                         f"before, over {SETTLED} LSB: the code has not settled")


if __name__ == "__main__":
    spice.bench("dnl", main)
