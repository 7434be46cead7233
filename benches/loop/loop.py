#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# loop.py  closed transistor loop, its lock and phase step
# ------------------------------------------------------------------------------

import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path[:0] = [str(ROOT), str(ROOT / "benches" / "model")]
import bias_step  # noqa: E402
import blocks  # noqa: E402
from retime_tap import measure, spice, step, waves  # noqa: E402
from retime_tap.line import TAPS, WINDOW, open_loop_job, open_name  # noqa: E402
from retime_tap.model import BANDS, kept_band  # noqa: E402

FREQUENCY     = float(os.environ.get("LOOP_FREQUENCY_HZ", "3.2e9"))
PERIOD        = 1.0 / FREQUENCY
# From the preset the slowest start at 3.2 GHz (tt, 37 ps) settles within 0.5 ps
# in 21 cycles; with the step at cycle 76 the 32 lock cycles before it drift
# by under 0.001 ps a cycle in the runs of every corner at cycle 100. A loop
# of half that bandwidth, as at 2.4 GHz, needs the step later: LOOP_STEP_CYCLE.
STEP_CYCLE    = int(os.environ.get("LOOP_STEP_CYCLE", "76"))   # first late edge of the clock source
AFTER         = 42            # cycles simulated from the step on, step.COMPARED of them read
CYCLES        = STEP_CYCLE + AFTER
if not 40 <= STEP_CYCLE <= 400:
    raise ValueError(f"LOOP_STEP_CYCLE must be 40 to 400, got {STEP_CYCLE}")
SHIFT         = 30e-12        # reference phase step, edges late
LOCK_CYCLES   = 32            # loop rows from the cycles before the step
SMALL_SIGNAL  = 3.0           # ps from the final error, where the decay fit starts
CODE          = 16            # strobe at tap 2
RELEASE_AT    = 4.1 * PERIOD  # preset released, then arm half a period later
ARM_AT        = 4.6 * PERIOD  # the PFD takes arm on the next ref falling edge
BAND_STEP_AT  = 0.6 * PERIOD  # stepped start: band bits leave band 3 under preset
STEPPED_HOLD  = 12            # stepped start: cycles more under preset after the band step
EDGE          = 20e-12
TIME_STEP     = 1.5e-12       # 208 points a 3.2 GHz cycle; edges within 0.09 ps of a 1 ps step
WORKERS       = 2             # line decks of the band pick
BLOCK_WORKERS = 1             # block benches, which end long before the transistor run

LEVELS  = ("spice/dline.sp", "spice/lf.sp", "spice/pi.sp", "spice/retime_tap.sp")
SAMPLES = [f"samp{k}" for k in range(8)]
TOP     = ("xdut ck_in ibias band0 band1 arm preset code0 code1 code2 code3 code4 code5 clk_div "
           + " ".join(SAMPLES) + " vlo vhi dqs_out cal_en samp_dqs vdd 0 retime_tap")


def exact(seconds):
    """A time with enough digits that a period stays exact over the run."""
    return f"{seconds:.15g}"


def forced_band():
    """LOOP_BAND, the band the loop starts in instead of the one the band pick keeps, or None."""
    text = os.environ.get("LOOP_BAND", "").strip()
    if not text:
        return None
    if text not in ("0", "1", "2", "3"):
        raise ValueError(f"LOOP_BAND must be 0 to 3, got {text!r}")
    return int(text)


# ------------------------------------------------------------------------------
# Stimulus as the logic drives it
# ------------------------------------------------------------------------------

def release_times(stepped=False):
    """Times at which preset falls and arm rises, later by STEPPED_HOLD cycles after a band step."""
    later = STEPPED_HOLD * PERIOD if stepped else 0.0
    return RELEASE_AT + later, ARM_AT + later


def stimulus(band, hold=False, solver=None, first=None):
    """Supplies, clock and logic levels through real source impedances.

    preset holds vctrl at vpre from t = 0 and falls at RELEASE_AT, and arm
    rises at ARM_AT. With hold, preset stays high and arm low throughout.
    With first, a band other than band, the band bits start in band first and
    step to band at BAND_STEP_AT under preset, as the search steps them, and
    preset and arm come STEPPED_HOLD cycles later.
    """
    bits = {"band0": band & 1, "band1": band >> 1}
    bits |= {f"code{k}": (CODE >> k) & 1 for k in range(6)}
    bits["cal_en"] = 0
    levels = {name: f"{{{bit}*vdd}}" for name, bit in bits.items()}
    stepped = first is not None and first != band
    if stepped:
        for name, before, after in (("band0", first & 1, band & 1), ("band1", first >> 1, band >> 1)):
            levels[name] = (f"pwl(0 {{{before}*vdd}} {exact(BAND_STEP_AT)} {{{before}*vdd}} "
                            f"{exact(BAND_STEP_AT + EDGE)} {{{after}*vdd}})")
    if hold:
        levels |= {"preset": "{vdd}", "arm": "0"}
    else:
        release, arm = release_times(stepped)
        levels["preset"] = f"pwl(0 {{vdd}} {exact(release)} {{vdd}} {exact(release + EDGE)} 0)"
        levels["arm"] = f"pwl(0 0 {exact(arm)} 0 {exact(arm + EDGE)} {{vdd}})"
    lines = ["Vdd vdd 0 {vdd}",
             f"Vck cksrc 0 pulse(0 {{vdd}} 0 {exact(EDGE)} {exact(EDGE)} {exact(PERIOD / 2 - EDGE)} {exact(PERIOD)})",
             "Rck cksrc ck_in 200",
             "Ibias ibias 0 10u"]
    for name, level in levels.items():
        lines += [f"V{name} l_{name} 0 {level}", f"R{name} l_{name} {name} 1k"]
    return lines + [TOP, "Cdqs dqs_out 0 {20f*cap_scale}", "Cclk clk_div 0 {5f*cap_scale}",
                    "Csamp_dqs samp_dqs 0 {1.5f*cap_scale}",
                    solver or SOLVERS[0], NODESET]


def clock_source(cycles, step_cycle, shift):
    """Vck as a PWL, with every edge from step_cycle on moved late by shift."""
    points = []
    for cycle in range(cycles + 1):
        start = cycle * PERIOD + (shift if cycle >= step_cycle else 0.0)
        points.append(f"+ {exact(start)} 0 {exact(start + EDGE)} {{vdd}} "
                      f"{exact(start + PERIOD / 2)} {{vdd}} {exact(start + PERIOD / 2 + EDGE)} 0")
    return ["Vck cksrc 0 pwl(", *points, "+ )"]


# The operating point is solved with preset held and the PFD disarmed, as after
# reset. KLU finds none at ff (-40 C), where every off FinFET leaves its node
# near open, and sparse with a shunt on every node does. At ff the first Newton
# run from all nodes at 0 V stalls in the clock entry (node ck_in), so noopiter
# goes straight to gmin stepping, and with the bias loop's gate capacitor gmin
# stepping needs the shunt at 100 Mohm (7 nA at most, 5 nA on vctrl against
# about 20 uA of pump current). The nodeset picks the disarmed state of the
# PFD's arm latch, which holds while ref is low, so Newton does not start
# between its two states. With the pump's wider up source, gmin stepping at ff
# found no operating point until vbp was given 0.3 V as its start. The closed
# loop does not solve its own operating point: it starts from the node voltages
# of the preset operating point in its own band, held as .ic while ngspice finds
# the rest, so every corner starts from the same solved state.
#
# On the 20 nm devices at ss and -40 C no one solver setting finds the preset
# operating point in every band (ngspice ends in its transient op, with the
# timestep lost at node ck_in): of 28 preset decks (tt, ss, ff and the four
# crossings, bands 0 to 3), each setting below solved some and failed others.
# The settings are tried in this order, the first that solves is used for the
# closed loop in that band too, and the run names the one it used. The first is
# the setting of every earlier run, so tt, ss and ff start as before.
SOLVERS = [".options sparse rshunt=1e8 noopiter",
           ".options sparse rshunt=1e9 noopiter gminsteps=0",
           ".options sparse rshunt=1e9 noopiter"]
NODESET = ".nodeset v(xdut.xpfd.arm_master)=0 v(xdut.xpfd.arm_slave)={vdd} v(xdut.xcp.vbp)=0.3"

NODE_FILE = "preset_nodes.ic"


def preset_deck(corner, band, solver=None):
    body = stimulus(band, hold=True, solver=solver)
    body += [".control", "op", "let vpre = v(xdut.vpre)", "let vstart = v(xdut.vctrl)", "print vpre vstart",
             f"wrnodev {NODE_FILE}", ".endc"]
    return spice.deck(corner, f"operating point with preset, band {band}", "\n".join(body), LEVELS)


def preset_level(corner, band=3):
    """vpre and vctrl at the operating point with preset held, its node voltages as .ic lines, and the
    solver setting that found it (the first of SOLVERS that does)."""
    solver, folder, log = spice.run_first(corner, f"preset_b{band}",
                                          lambda setting: preset_deck(corner, band, setting), SOLVERS)
    found = spice.values(log)
    if "vpre" not in found or "vstart" not in found:
        raise spice.SimulationError(f"{folder}: the preset operating point printed no vpre or vctrl")
    return found["vpre"], found["vstart"], start_lines(corner.folder / folder / NODE_FILE), solver


def start_lines(path):
    """The .ic lines that wrnodev wrote, without the PFD latch that NODESET sets."""
    if not path.is_file():
        raise spice.SimulationError(f"the preset operating point wrote no {path.name}")
    lines = [line for line in path.read_text().splitlines()
             if line.startswith(".ic v(") and "arm_master" not in line and "arm_slave" not in line]
    if not any(line.startswith(".ic v(xdut.vctrl)") for line in lines):
        raise spice.SimulationError(f"{path} holds no vctrl")
    return lines


# ------------------------------------------------------------------------------
# Start band
# ------------------------------------------------------------------------------

def line_delays(corner, points):
    jobs = {open_name(band, vctrl): open_loop_job(corner, band, vctrl, PERIOD) for band, vctrl in points}
    logs = spice.run_all(corner, jobs, workers=WORKERS)
    delays = {}
    for point, name in zip(points, jobs):
        found = spice.values(logs[name])
        if "delay" not in found:
            raise spice.SimulationError(f"{name}: no delay in the log")
        delays[point] = found["delay"]
    return delays


def pick_band(corner, vpre):
    """The band the product's search keeps at vpre, if its line reaches one period inside the window."""
    delays = line_delays(corner, [(band, vpre) for band in BANDS])
    table = ", ".join(f"band {b} {delays[(b, vpre)] * 1e12:.1f} ps" for b in reversed(BANDS))
    band = kept_band({b: delays[(b, vpre)] for b in BANDS}, PERIOD)
    if band is None:
        raise spice.SimulationError(f"no band lies between T/2 and 8T/7 at vpre {vpre:.3f} V: {table}")
    delays |= line_delays(corner, [(band, WINDOW), (band, round(corner.vdd - WINDOW, 4))])
    if not delays[(band, round(corner.vdd - WINDOW, 4))] <= PERIOD <= delays[(band, WINDOW)]:
        raise spice.SimulationError(f"band {band}, kept at vpre, does not reach one period inside the window: "
                                    f"{delays[(band, WINDOW)] * 1e12:.1f} to "
                                    f"{delays[(band, round(corner.vdd - WINDOW, 4))] * 1e12:.1f} ps; {table}")
    return band, delays


def given_band(corner, vpre, band):
    """A band named by LOOP_BAND, whose line must reach one period inside the window."""
    delays = line_delays(corner, [(band, vpre), (band, WINDOW)])
    if delays[(band, WINDOW)] < PERIOD:
        raise spice.SimulationError(f"band {band} reaches only {delays[(band, WINDOW)] * 1e12:.1f} ps "
                                    f"at {WINDOW} V, under the period")
    return band, delays


# At ss and -40 C on the 20 nm devices the preset operating point of band 0
# fails with every setting of SOLVERS, while that of band 3 solves. Where the
# kept band's operating point fails, the closed loop starts from band 3's
# instead, the band the search begins with, and its band bits step to the kept
# band under preset in the same transient, so no operating point of the kept
# band is needed. Preset is then held STEPPED_HOLD cycles longer for the bias to
# settle in the new band. Every start that solves its own band is unchanged.
def start_state(corner, band=None):
    """The product's start: vpre and vctrl with preset held, the band kept (or the one given), its
    open-loop delays, the .ic lines of the preset operating point the closed loop starts from, the
    solver setting that found it and the band of that operating point."""
    vpre, vstart, start, solver = preset_level(corner)
    band, delays = pick_band(corner, vpre) if band is None else given_band(corner, vpre, band)
    if band == 3:
        return vpre, vstart, band, delays, start, solver, 3
    try:
        _, _, own, own_solver = preset_level(corner, band)
    except spice.SimulationError as error:
        print(f"# {error}")
        print(f"# start from the preset operating point of band 3, band bits stepped to band {band} "
              f"at {BAND_STEP_AT * 1e12:.0f} ps under preset")
        return vpre, vstart, band, delays, start, solver, 3
    return vpre, vstart, band, delays, own, own_solver, band


def step_stand_ins(corner, vpre):
    """Model parameters that the model's step never reads, given in place of the sampler and window decks."""
    return blocks.stand_ins(corner.vdd, vpre)


# ------------------------------------------------------------------------------
# Closed loop
# ------------------------------------------------------------------------------

def loop_deck(corner, band, wave_file, start, time_step=TIME_STEP, solver=None, first=None):
    body = []
    for line in stimulus(band, solver=solver, first=first):
        body += clock_source(CYCLES, STEP_CYCLE, SHIFT) if line.startswith("Vck ") else [line]
    body += start
    vectors = ["v(xdut.ref)", "v(xdut.fb)"] + [f"v(xdut.{tap})" for tap in TAPS]
    vectors += ["v(dqs_out)", "v(xdut.vctrl)", "v(xdut.vpre)", "v(xdut.up)", "v(xdut.dn)", "v(clk_div)"]
    vectors += [f"v({sample})" for sample in SAMPLES] + ["i(Vdd)"]
    tick = exact(time_step)
    body += [".control", f"tran {tick} {exact(CYCLES * PERIOD)} 0 {tick}",
             waves.wrdata_control(wave_file.name, vectors), "rusage all", ".endc"]
    title = (f"closed loop band {band} at {FREQUENCY / 1e9:.3f} GHz, "
             f"{SHIFT * 1e12:.0f} ps step at cycle {STEP_CYCLE}")
    return spice.deck(corner, title, "\n".join(body), LEVELS), vectors


def transistor_run(corner, band, start, name="loop", time_step=TIME_STEP, solver=None, first=None):
    """The closed loop in its own folder; its wave file, vectors, CPU seconds and time points."""
    wave_file = corner.folder / name / f"{name}.txt"
    text, vectors = loop_deck(corner, band, wave_file, start, time_step, solver, first)
    seconds, points = spice.usage(spice.run(corner, name, text))
    return wave_file, vectors, seconds, points


def before_step(edges, cut):
    """Edge times before cut, at least one of them."""
    kept = np.asarray(edges)[np.asarray(edges) < cut]
    if kept.size == 0:
        raise ValueError(f"no edge before {cut * 1e9:.4f} ns")
    return kept


def held_errors(fb, errors_ps, since, until):
    """Phase errors of the fb edges between since and until, the cycles under preset after a band step."""
    fb = np.asarray(fb)
    held = np.asarray(errors_ps)[(fb > since) & (fb < until)]
    if held.size < 2:
        raise ValueError(f"{held.size} fb edges under preset after the band step, at least 2 needed")
    return held


def figures(corner, band, wave_file, vectors, stepped=False):
    """Loop rows from the LOCK_CYCLES before the step, phase errors after arming up to the step, and the
    step response from the step cycle on. A stepped start prints its line's phase error under preset."""
    release, arm = release_times(stepped)
    data = waves.read_wrdata(wave_file, vectors)
    time, half = data["time"], corner.vdd / 2
    edges = {name: measure.crossings(time, data[f"v(xdut.{name})"], half, "rise") for name in ["ref", "fb"] + TAPS}

    # The PFD arms on the first ref falling edge after arm rises
    falls = measure.crossings(time, data["v(xdut.ref)"], half, "fall")
    armed = falls[falls > arm + EDGE]
    if armed.size == 0:
        raise ValueError("no ref falling edge after arm")

    fb, errors, index = step.step_errors(edges["ref"], edges["fb"], PERIOD, STEP_CYCLE * PERIOD + SHIFT, SHIFT)
    launch = fb - errors - PERIOD
    errors_ps = errors * 1e12
    settling = errors_ps[:index][fb[:index] > armed[0]]
    response = errors_ps[index:]

    # The band step reaches fb about one line delay later
    if stepped:
        held = held_errors(fb[:index], errors_ps[:index], BAND_STEP_AT + 2 * PERIOD, release)
        print("# phase error under preset after the band step, ps: " + " ".join(f"{e:.3f}" for e in held))
        print(f"# change over the last held cycle {held[-1] - held[-2]:+.4f} ps")

    # The fb edge of the step cycle already feels the late ref edge through the
    # bias lines (0.1 to 0.3 ps), so the loop rows end one cycle earlier. Tap k
    # and the strobe of that cycle's ref edge come k/8 and CODE/64 of a period
    # after it, so each train is cut there. Power and vctrl are averaged over
    # whole source periods up to the first late clock edge.
    last, cut = fb[index - 1], launch[index]
    ref_before, fb_before = launch[:index], fb[:index]
    taps = [before_step(edges[tap], cut + (k - 0.5) * PERIOD / 8) for k, tap in enumerate(TAPS)]
    spacing = measure.tap_spacings_ps(taps + [fb_before], PERIOD, LOCK_CYCLES)
    strobe = measure.crossings(time, data["v(dqs_out)"], half, "rise")
    strobe = strobe[(strobe > last - LOCK_CYCLES * PERIOD) & (strobe < cut + CODE / 64 * PERIOD)]
    end = STEP_CYCLE * PERIOD
    window = (time > end - LOCK_CYCLES * PERIOD) & (time <= end)
    before = time < release

    word = measure.sample_word(time, [data[f"v({s})"] for s in SAMPLES], last - PERIOD / 4, half)
    word_core = word[0:3] + word[4:7]              # samp7..5 and samp3..1
    static = measure.static_error_ps(ref_before, fb_before, PERIOD, LOCK_CYCLES)
    result = {
        "band": band,
        "frequency_ghz": FREQUENCY / 1e9,
        "vctrl_start": float(np.mean(data["v(xdut.vctrl)"][before])),
        "start_error_ps": float(settling[0]),
        "static_error_ps": abs(static),
        "static_error_signed_ps": static,
        "jitter_pp_ps": measure.jitter_pp_ps(strobe, PERIOD),
        "duty_pct": measure.duty_pct(time[window], data["v(dqs_out)"][window], half),
        "power_mw": measure.average_power_mw(time, data["i(Vdd)"], corner.vdd, start=end - LOCK_CYCLES * PERIOD,
                                             stop=end),
        "settling_cycles": measure.settling_cycle(settling, 0.5),
        "locked": measure.locked(settling, word_core, "111000", LOCK_CYCLES),
        "error_pp_ps": float(np.ptp(settling[-LOCK_CYCLES:])),
        "drift_ps_per_cycle": measure.drift_ps_per_cycle(settling, LOCK_CYCLES),
        "vctrl_final": float(np.mean(data["v(xdut.vctrl)"][window])),
        "spacing_error_ps": spacing.spacing_error_ps,
    }
    for k, value in enumerate(spacing.spacings_ps):
        result[f"spacing{k}_ps"] = value
    return result, word, settling, response


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def show(values):
    for name, value in values.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


def decay_rows(settling, least_ps=1.0):
    """Bandwidth from the start, the loop settling from the preset into its lock.

    The transfer bandwidth takes the whole record from arming on. A decay with
    its final value fixed at the lock, from the cycle after which the error
    stays within SMALL_SIGNAL of it, is printed beside it as a cross-check.
    """
    try:
        _, lock = step.settled("start", settling)
        # A preset within about a picosecond of the lock leaves only the lock
        # ripple to read, which gives a figure with no meaning.
        if abs(settling[0] - lock) < least_ps:
            raise ValueError(f"the start lies {settling[0] - lock:+.3f} ps from the lock, under {least_ps:g} ps")
        bandwidth = measure.start_bandwidth_hz(settling, lock, FREQUENCY)
    except ValueError as error:
        # A start that gives no bandwidth is printed as a miss, and the other
        # figures stand on their own.
        print(f"# no start bandwidth: {error}")
        print("start_bandwidth_found = 0")
        return
    print("start_bandwidth_found = 1")
    print(f"bandwidth_mhz = {bandwidth / 1e6:.1f}")

    first = measure.settling_cycle(settling, SMALL_SIGNAL)
    try:
        check = step.decay_check_hz(settling[first:], lock, FREQUENCY)
    except ValueError as error:
        print(f"# no fixed-final decay from cycle {first}: {error}")
        return
    print(f"# cross-check: decay to the lock from cycle {first}, {check / 1e6:.1f} MHz")


def main():
    corner = spice.Corner.from_environment()
    given = forced_band()
    print(f"# loop at {FREQUENCY / 1e9:.4f} GHz, {CYCLES} cycles, {SHIFT * 1e12:.0f} ps step at cycle {STEP_CYCLE}")

    vpre, vstart, band, delays, start, solver, first = start_state(corner, given)
    print(f"# solver setting {solver!r}, preset operating point of band {first}")
    print(f"vpre = {vpre:.4f}")
    print(f"preset_vctrl = {vstart:.4f}")
    print(f"band_given = {int(given is not None)}")
    for (b, vctrl), delay in sorted(delays.items()):
        print(f"open_b{b}_v{round(vctrl * 1000)}_ps = {delay * 1e12:.2f}")

    # the transistor run needs nothing from the block benches, so they run beside it
    with ThreadPoolExecutor(1) as pool:
        run = pool.submit(transistor_run, corner, band, start, solver=solver, first=first)
        try:
            measured = blocks.measure_blocks(corner, (band,), BLOCK_WORKERS, step_stand_ins(corner, vpre),
                                             frequency=FREQUENCY)
        except (spice.SimulationError, ValueError) as error:
            measured = error
        wave_file, vectors, seconds, points = run.result()

    result, word, settling, response = figures(corner, band, wave_file, vectors, stepped=first != band)
    show(result)
    print(f"sample_word = {int(word, 2)}")
    print(f"# sample word samp7..samp0: {word}")
    print("# phase error by cycle after arming, ps: " + " ".join(f"{e:.3f}" for e in settling))
    show({"transistor_cpu_s": seconds, "transistor_points": points, "time_per_step_ms": 1e3 * seconds / points})
    decay_rows(settling)

    if isinstance(measured, Exception):
        raise measured
    params, block_figures = measured
    params.save(corner.folder / f"model_parameters_band{band}.json")
    gates = block_figures["line_gates"]
    print(f"# line starve gates: vbn {gates['vbn'][0]} fins, vbp {gates['vbp'][0]} fins, l={gates['vbn'][1]}")
    print(f"model_bias_tau_ps = {params.lag(band) * 1e12:.1f}")
    print(f"model_bias_delay_ps = {params.dead_time(band) * 1e12:.1f}")
    print(f"model_pump_share = {params.share(band):.4f}")
    for kicked, (_, kick) in sorted(block_figures["kicks"].items()):
        bias_step.print_kick(f"kick_b{kicked}_", kick)

    # Step response last, so a loop out of lock or a failed fit still leaves the rows above
    model_before, model_after = step.model_step(params, band, FREQUENCY, SHIFT, AFTER)
    for name, errors in (("transistor", response), ("model", model_after)):
        print(f"# {name} phase error from the step cycle, ps: " + " ".join(f"{e:.3f}" for e in errors[:step.COMPARED]))
    (corner.folder / "responses.json").write_text(json.dumps({
        "frequency_hz": FREQUENCY, "band": band, "step_ps": SHIFT * 1e12,
        "transistor_ps": [float(e) for e in response],
        "model_ps": [float(e) for e in model_after]}, indent=1) + "\n")

    transistor_drift, transistor_lock = step.settled("transistor", settling)
    model_drift, model_lock = step.settled("model", model_before)
    show({
        "transistor_lock_error_ps": transistor_lock,
        "model_lock_error_ps": model_lock,
        "transistor_drift_ps_per_cycle": transistor_drift,
        "model_drift_ps_per_cycle": model_drift,
    })
    show(agreement_rows(response, model_after, transistor_lock, model_lock))


def agreement_rows(response, model_after, transistor_lock, model_lock, frequency=FREQUENCY):
    """The step agreement figures, each record taken less its own lock before the step.

    A response that rings still gives its transfer bandwidth. A fixed-final
    decay of each is printed beside it as a cross-check where one fits.
    """
    found = step.agreement(response, model_after, transistor_lock, model_lock, frequency, SHIFT * 1e12)
    for name, errors, lock in (("transistor", response, transistor_lock), ("model", model_after, model_lock)):
        try:
            check = step.decay_check_hz(errors[:step.COMPARED], lock, frequency)
            print(f"# cross-check: {name} step decay to the lock, {check / 1e6:.1f} MHz")
        except ValueError as error:
            print(f"# cross-check: no {name} step decay to the lock: {error}")
    return {
        "transistor_bandwidth_mhz": found.transistor_hz / 1e6,
        "model_bandwidth_mhz": found.model_hz / 1e6,
        "step_difference_pct": found.difference_pct,
        "bandwidth_difference_pct": found.bandwidth_pct,
        "step_error_pct": found.step_error_pct,
    }


if __name__ == "__main__":
    spice.bench("loop", main)
