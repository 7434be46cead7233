#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# loop.py  closed transistor loop from the preset, locked figures
# ------------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from retime_tap import measure, spice, waves  # noqa: E402
from retime_tap.line import TAPS, open_loop_deck  # noqa: E402

FREQUENCY    = float(os.environ.get("LOOP_FREQUENCY_HZ", "3.2e9"))
PERIOD       = 1.0 / FREQUENCY
START_SHORT  = 30e-12       # the preset line must be at least this short of one period
WINDOW       = 0.20         # control window margin from each rail
CYCLES       = 100
LOCK_CYCLES  = 32
SMALL_SIGNAL = 3.0          # ps from the final error, where the decay fit starts
CODE         = 16           # strobe at tap 2
RELEASE_AT   = 4.1 * PERIOD # preset released, then arm half a period later
ARM_AT       = 4.6 * PERIOD # the PFD takes arm on the next ref falling edge
EDGE         = 20e-12
STEP         = "1p"
WORKERS      = 2

LEVELS  = ("spice/dline.sp", "spice/lf.sp", "spice/pi.sp", "spice/retime_tap.sp")
SAMPLES = [f"samp{k}" for k in range(8)]
TOP     = ("xdut ck_in ibias band0 band1 arm preset code0 code1 code2 code3 code4 code5 clk_div "
           + " ".join(SAMPLES) + " vlo vhi dqs_out vdd 0 retime_tap")


def exact(seconds):
    """A time with enough digits that a period stays exact over the run."""
    return f"{seconds:.15g}"


# ------------------------------------------------------------------------------
# Stimulus as the logic drives it
# ------------------------------------------------------------------------------

def stimulus(band, hold=False):
    """Supplies, clock and logic levels through real source impedances.

    preset holds vctrl at vpre from t = 0 and falls at RELEASE_AT, and arm
    rises at ARM_AT. With hold, preset stays high and arm low throughout.
    """
    bits = {"band0": band & 1, "band1": band >> 1}
    bits |= {f"code{k}": (CODE >> k) & 1 for k in range(6)}
    levels = {name: f"{{{bit}*vdd}}" for name, bit in bits.items()}
    if hold:
        levels |= {"preset": "{vdd}", "arm": "0"}
    else:
        levels["preset"] = f"pwl(0 {{vdd}} {exact(RELEASE_AT)} {{vdd}} {exact(RELEASE_AT + EDGE)} 0)"
        levels["arm"] = f"pwl(0 0 {exact(ARM_AT)} 0 {exact(ARM_AT + EDGE)} {{vdd}})"
    lines = ["Vdd vdd 0 {vdd}",
             f"Vck cksrc 0 pulse(0 {{vdd}} 0 {exact(EDGE)} {exact(EDGE)} {exact(PERIOD / 2 - EDGE)} {exact(PERIOD)})",
             "Rck cksrc ck_in 200",
             "Ibias ibias 0 10u"]
    for name, level in levels.items():
        lines += [f"V{name} l_{name} 0 {level}", f"R{name} l_{name} {name} 1k"]
    return lines + [TOP, "Cdqs dqs_out 0 {20f*cap_scale}", "Cclk clk_div 0 {5f*cap_scale}", *START]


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
START = [".options sparse rshunt=1e8 noopiter",
         ".nodeset v(xdut.xpfd.arm_master)=0 v(xdut.xpfd.arm_slave)={vdd} v(xdut.xcp.vbp)=0.3"]

NODE_FILE = "preset_nodes.ic"


def preset_deck(corner, band):
    body = stimulus(band, hold=True)
    body += [".control", "op", "let vpre = v(xdut.vpre)", "let vstart = v(xdut.vctrl)", "print vpre vstart",
             f"wrnodev {NODE_FILE}", ".endc"]
    return spice.deck(corner, f"operating point with preset, band {band}", "\n".join(body), LEVELS)


def preset_level(corner, band=3):
    """vpre and vctrl at the operating point with preset held, and its node voltages as .ic lines."""
    name = f"preset_b{band}"
    found = spice.values(spice.run(corner, name, preset_deck(corner, band)))
    if "vpre" not in found or "vstart" not in found:
        raise spice.SimulationError("the preset operating point printed no vpre or vctrl")
    return found["vpre"], found["vstart"], start_lines(corner.folder / name / NODE_FILE)


def start_lines(path):
    """The .ic lines that wrnodev wrote, without the PFD latch that START sets."""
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
    jobs = {f"open_b{band}_{round(vctrl * 1e4)}": open_loop_deck(corner, band, vctrl, PERIOD) for band, vctrl in points}
    logs = spice.run_all(corner, jobs, workers=WORKERS)
    delays = {}
    for point, name in zip(points, jobs):
        found = spice.values(logs[name])
        if "delay" not in found:
            raise spice.SimulationError(f"{name}: no delay in the log")
        delays[point] = found["delay"]
    return delays


def pick_band(corner, vpre):
    """The slowest band at least START_SHORT short at vpre, if its lock point lies inside the window.

    A faster band reaches one period only at a lower vctrl than that band, so
    when the lock point of the slowest short band lies under the window, no
    band can start that short and lock.
    """
    delays = line_delays(corner, [(band, vpre) for band in (3, 2, 1, 0)])
    short = [band for band in (3, 2, 1, 0) if delays[(band, vpre)] <= PERIOD - START_SHORT]
    table = ", ".join(f"band {b} {delays[(b, vpre)] * 1e12:.1f} ps" for b in (3, 2, 1, 0))
    if not short:
        raise spice.SimulationError(f"no band is {START_SHORT * 1e12:.0f} ps short at vpre {vpre:.3f} V: {table}")
    band = short[0]
    delays |= line_delays(corner, [(band, WINDOW)])
    if delays[(band, WINDOW)] < PERIOD:
        raise spice.SimulationError(f"band {band}, the slowest {START_SHORT * 1e12:.0f} ps short at vpre, "
                                    f"reaches only {delays[(band, WINDOW)] * 1e12:.1f} ps at {WINDOW} V: {table}")
    return band, delays


# ------------------------------------------------------------------------------
# Closed loop
# ------------------------------------------------------------------------------

def loop_deck(corner, band, wave_file, start):
    body = stimulus(band) + start
    vectors = ["v(xdut.ref)", "v(xdut.fb)"] + [f"v(xdut.{tap})" for tap in TAPS]
    vectors += ["v(dqs_out)", "v(xdut.vctrl)", "v(xdut.vpre)", "v(xdut.up)", "v(xdut.dn)", "v(clk_div)"]
    vectors += [f"v({sample})" for sample in SAMPLES] + ["i(Vdd)"]
    body += [".control", f"tran {STEP} {exact(CYCLES * PERIOD)} 0 {STEP}",
             waves.wrdata_control(wave_file.name, vectors), "rusage all", ".endc"]
    return spice.deck(corner, f"closed loop band {band} at {FREQUENCY / 1e9:.3f} GHz", "\n".join(body), LEVELS), vectors


def figures(corner, band, wave_file, vectors):
    data = waves.read_wrdata(wave_file, vectors)
    time, half = data["time"], corner.vdd / 2
    edges = {name: measure.crossings(time, data[f"v(xdut.{name})"], half, "rise") for name in ["ref", "fb"] + TAPS}
    ref, fb = edges["ref"], edges["fb"]

    # The PFD arms on the first ref falling edge after arm rises
    falls = measure.crossings(time, data["v(xdut.ref)"], half, "fall")
    armed = falls[falls > ARM_AT + EDGE]
    if armed.size == 0:
        raise ValueError("no ref falling edge after arm")
    paired_ref, paired_fb = measure.paired_edges(ref, fb, PERIOD)
    all_errors = (paired_fb - paired_ref - PERIOD) * 1e12
    errors = all_errors[paired_fb > armed[0]]
    last = paired_fb[-1]

    spacing = measure.tap_spacings_ps([edges[tap] for tap in TAPS] + [fb], PERIOD, LOCK_CYCLES)
    strobe = measure.crossings(time, data["v(dqs_out)"], half, "rise")
    strobe = strobe[strobe > last - LOCK_CYCLES * PERIOD]
    window = (time > last - LOCK_CYCLES * PERIOD) & (time <= last)
    before = time < RELEASE_AT

    sample_at = time[-1] - PERIOD / 4
    word = measure.sample_word(time, [data[f"v({s})"] for s in SAMPLES], sample_at, half)
    word_core = word[0:3] + word[4:7]              # samp7..5 and samp3..1
    result = {
        "band": band,
        "frequency_ghz": FREQUENCY / 1e9,
        "vctrl_start": float(np.mean(data["v(xdut.vctrl)"][before])),
        "start_error_ps": float(errors[0]),
        "static_error_ps": abs(measure.static_error_ps(ref, fb, PERIOD, LOCK_CYCLES)),
        "static_error_signed_ps": measure.static_error_ps(ref, fb, PERIOD, LOCK_CYCLES),
        "jitter_pp_ps": measure.jitter_pp_ps(strobe, PERIOD),
        "duty_pct": measure.duty_pct(time[window], data["v(dqs_out)"][window], half),
        "power_mw": measure.average_power_mw(time, data["i(Vdd)"], corner.vdd, start=time[window][0], stop=last),
        "settling_cycles": measure.settling_cycle(errors, 0.5),
        "locked": measure.locked(errors, word_core, "111000", LOCK_CYCLES),
        "error_pp_ps": float(np.ptp(errors[-LOCK_CYCLES:])),
        "drift_ps_per_cycle": measure.drift_ps_per_cycle(errors, LOCK_CYCLES),
        "vctrl_final": float(np.mean(data["v(xdut.vctrl)"][window])),
        "spacing_error_ps": spacing.spacing_error_ps,
    }
    for k, value in enumerate(spacing.spacings_ps):
        result[f"spacing{k}_ps"] = value
    return result, word, errors


def start_state(corner):
    """The product's start: vpre and vctrl with preset held, the band kept, its open-loop delays
    and the .ic lines of the preset operating point in that band."""
    vpre, vstart, start = preset_level(corner)
    band, delays = pick_band(corner, vpre)
    if band != 3:
        _, _, start = preset_level(corner, band)
    return vpre, vstart, band, delays, start


def main():
    corner = spice.Corner.from_environment()
    print(f"# loop at {FREQUENCY / 1e9:.4f} GHz, {CYCLES} cycles")

    vpre, vstart, band, delays, start = start_state(corner)
    print(f"vpre = {vpre:.4f}")
    print(f"preset_vctrl = {vstart:.4f}")
    for (b, vctrl), delay in sorted(delays.items()):
        print(f"open_b{b}_v{round(vctrl * 1000)}_ps = {delay * 1e12:.2f}")

    wave_file = corner.folder / "loop" / "loop.txt"
    text, vectors = loop_deck(corner, band, wave_file, start)
    log = spice.run(corner, "loop", text)
    seconds, points = spice.usage(log)
    result, word, errors = figures(corner, band, wave_file, vectors)

    for name, value in result.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"sample_word = {int(word, 2)}")
    print(f"# sample word samp7..samp0: {word}")
    print("# phase error by cycle after arming, ps: " + " ".join(f"{e:.3f}" for e in errors))
    print(f"loop_cpu_s = {seconds:.1f}")
    print(f"loop_points = {points}")
    print(f"time_per_step_ms = {1e3 * seconds / points:.3f}")

    # Loop dynamics last, so a failed fit still leaves the figures above. The
    # first cycles slew, with a loop gain that moves along vctrl, so the fit
    # takes the small-signal decay near lock.
    first = measure.settling_cycle(errors, SMALL_SIGNAL)
    print(f"decay_first_cycle = {first}")
    try:
        decay = measure.decay_fit(errors[first:])
    except ValueError as error:
        # A ringing or unsettled loop has no first-order bandwidth. It is printed as a
        # miss, and the locked figures above stand on their own.
        print(f"# no first-order decay: {error}")
        print("decay_first_order = 0")
        return
    print("decay_first_order = 1")
    print(f"decay_ratio = {decay.ratio:.4f}")
    print(f"decay_final_ps = {decay.final_ps:.4g}")
    print(f"decay_residual_ps = {decay.residual_ps:.3g}")
    print(f"bandwidth_mhz = {measure.bandwidth_hz(decay.ratio, FREQUENCY) / 1e6:.1f}")


if __name__ == "__main__":
    spice.bench("loop", main)
