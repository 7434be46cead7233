#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# loop.py  closed transistor loop at 3.2 GHz, locked figures
# ------------------------------------------------------------------------------

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from retime_tap import measure, spice, waves  # noqa: E402
from retime_tap.line import PERIOD, TAPS, levels, line_delays  # noqa: E402

START_SHORT  = 30e-12       # preset line delay short of one period
START_ROOM   = 5e-12
CYCLES       = 90
LOCK_CYCLES  = 32
PRESET_BELOW = 0.22         # vpre sits this far under vdd
WINDOW       = 0.20         # control window margin from each rail
CODE         = 16           # strobe at tap 2
ARM_AT       = 4.6 * PERIOD # after the logic nodes settle, on the next ref falling edge
STEP         = "1p"

SAMPLES = [f"samp{k}" for k in range(8)]


def find_start(corner):
    preset = corner.vdd - PRESET_BELOW
    at_preset, logs = line_delays(corner, [(band, preset) for band in (3, 2, 1, 0)])
    # The slowest band whose top reaches the start delay with some room, so the loop starts
    # 30 ps short inside the window. The band search would keep the slowest band that is
    # merely short, which can leave less than 30 ps of range above the lock point.
    short = [band for band in (3, 2, 1, 0) if at_preset[(band, preset)] < PERIOD - START_SHORT - START_ROOM]
    if not short:
        # No band leaves 30 ps of range above the lock point, so the loop starts at the preset of
        # the fastest band that is short at all, with whatever error that gives.
        if at_preset[(0, preset)] >= PERIOD:
            raise spice.SimulationError(f"no band reaches one period at {corner.name}: " + ", ".join(
                f"band {b} {d * 1e12:.1f} ps" for (b, _), d in at_preset.items()))
        return 0, preset, {preset: at_preset[(0, preset)]}, None, logs
    band = short[0]
    low, middle = WINDOW, (WINDOW + preset) / 2
    more, more_logs = line_delays(corner, [(band, low), (band, middle)])
    logs |= more_logs
    curve = {vctrl: delay for (b, vctrl), delay in (at_preset | more).items() if b == band}
    target = PERIOD - START_SHORT
    volts = np.array(sorted(curve))
    delay = np.array([curve[v] for v in volts])
    if not delay.min() < target < delay.max():
        raise spice.SimulationError(f"band {band} does not span {target * 1e12:.1f} ps at {corner.name}")
    fit = np.polyfit(volts, delay, 2)
    roots = [r.real for r in np.roots(fit - np.array([0, 0, target])) if abs(r.imag) < 1e-9 and low <= r.real <= preset]
    if not roots:
        raise spice.SimulationError("no control voltage gives the start delay")
    slope = np.polyval(np.polyder(fit), roots[0])
    return band, roots[0], curve, slope, logs


# ------------------------------------------------------------------------------
# Closed loop
# ------------------------------------------------------------------------------

BIAS_NETS = {"vbn", "vbp", "icp", "vpre", "vctrl"}


def bias_deck(corner, vstart):
    """Operating point of rbias and pump alone, with vctrl held at the start."""
    body = ["Vdd vdd 0 {vdd}", "Ibias ibias 0 10u", f"Vvctrl vctrl 0 {vstart:.5f}",
            "Vup up 0 0", "Vupb upb 0 {vdd}", "Vdn dn 0 0", "Vdnb dnb 0 {vdd}", "Vpreset preset 0 0",
            "xrb vctrl ibias vbn vbp icp vdd 0 rbias", "xwin vctrl ibias vpre vlo vhi vdd 0 vwin",
            "xcp up upb dn dnb icp preset vpre vctrl vdd 0 pump",
            ".control", "op", "print all", ".endc"]
    return spice.deck(corner, "bias operating point", "\n".join(body), ())


def bias_conditions(log):
    """.ic lines that start the loop's analog nodes at their operating point."""
    lines = []
    for name, volts in re.findall(r"(?m)^([a-z][\w.]*) = (\S+)$", log):
        if name.startswith(("xrb.", "xcp.")):
            lines.append(f".ic v(xdut.{name})={float(volts):.6g}")
        elif name in BIAS_NETS:
            lines.append(f".ic v(xdut.{name})={float(volts):.6g}")
    if not any("xdut.xrb." in line for line in lines) or not any("xdut.xcp." in line for line in lines):
        raise spice.SimulationError("the bias operating point printed no rbias or pump nodes")
    return lines


def loop_deck(corner, band, conditions, wave_file, cold):
    # A cold start (uic from the bias operating point) serves where the latches leave the whole
    # loop without a DC solution, as at ff. Its first cycles disturb vctrl, so it is a fallback.
    body = levels(band, CODE, arm_at=ARM_AT)
    body += ["xdut ck_in ibias band0 band1 arm preset code0 code1 code2 code3 code4 code5 clk_div "
             + " ".join(SAMPLES) + " vlo vhi dqs_out vdd 0 retime_tap",
             "Cdqs dqs_out 0 {20f*cap_scale}",
             "Cclk clk_div 0 {5f*cap_scale}", *conditions]
    uic = " uic" if cold else ""
    vectors = ["v(xdut.ref)", "v(xdut.fb)"] + [f"v(xdut.{tap})" for tap in TAPS]
    vectors += ["v(dqs_out)", "v(xdut.vctrl)", "v(xdut.up)", "v(xdut.dn)", "v(clk_div)"]
    vectors += [f"v({sample})" for sample in SAMPLES] + ["i(Vdd)"]
    body += [".control", f"tran {STEP} {CYCLES * PERIOD:.5g} 0 {STEP}{uic}",
             waves.wrdata_control(wave_file.name, vectors), "rusage all", ".endc"]
    return spice.deck(corner, f"closed loop band {band}", "\n".join(body)), vectors


def figures(corner, band, wave_file, vectors):
    data = waves.read_wrdata(wave_file, vectors)
    time, half = data["time"], corner.vdd / 2
    edges = {name: measure.crossings(time, data[f"v(xdut.{name})"], half, "rise") for name in ["ref", "fb"] + TAPS}
    ref, fb = edges["ref"], edges["fb"]

    paired_ref, paired_fb = measure.paired_edges(ref, fb, PERIOD)
    errors = (paired_fb - paired_ref - PERIOD) * 1e12
    errors = errors[paired_ref > 3 * PERIOD]
    last = paired_fb[-1]

    spacing = measure.tap_spacings_ps([edges[tap] for tap in TAPS] + [fb], PERIOD, LOCK_CYCLES)
    strobe = measure.crossings(time, data["v(dqs_out)"], half, "rise")
    strobe = strobe[strobe > last - LOCK_CYCLES * PERIOD]
    window = (time > last - LOCK_CYCLES * PERIOD) & (time <= last)

    sample_at = time[-1] - PERIOD / 4
    word = measure.sample_word(time, [data[f"v({s})"] for s in SAMPLES], sample_at, half)
    word_core = word[0:3] + word[4:7]              # samp7..5 and samp3..1
    result = {
        "band": band,
        "static_error_ps": abs(measure.static_error_ps(ref, fb, PERIOD, LOCK_CYCLES)),
        "static_error_signed_ps": measure.static_error_ps(ref, fb, PERIOD, LOCK_CYCLES),
        "start_error_ps": errors[0],
        "jitter_pp_ps": measure.jitter_pp_ps(strobe, PERIOD),
        "duty_pct": measure.duty_pct(time[window], data["v(dqs_out)"][window], half),
        "power_mw": measure.average_power_mw(time, data["i(Vdd)"], corner.vdd, start=time[window][0], stop=last),
        "settling_cycles": measure.settling_cycle(errors, 0.5),
        "locked": measure.locked(errors, word_core, "111000", LOCK_CYCLES),
        "error_pp_ps": float(np.ptp(errors[-LOCK_CYCLES:])),
        "vctrl_final": float(np.mean(data["v(xdut.vctrl)"][window])),
        "spacing_error_ps": spacing.spacing_error_ps,
    }
    for k, value in enumerate(spacing.spacings_ps):
        result[f"spacing{k}_ps"] = value
    return result, word, errors


def main():
    corner = spice.Corner.from_environment()
    band, vstart, curve, slope, logs = find_start(corner)
    for vctrl, delay in sorted(curve.items()):
        print(f"open_b{band}_v{round(vctrl * 1000)}_ps = {delay * 1e12:.2f}")
    print(f"start_vctrl = {vstart:.4f}")
    if slope is not None:
        print(f"delay_gain_ps_per_v = {slope * 1e12:.1f}")

    wave_file = corner.folder / "loop" / "loop.txt"
    text, vectors = loop_deck(corner, band, [f".ic v(xdut.vctrl)={vstart:.5f}"], wave_file, cold=False)
    try:
        log = spice.run(corner, "loop", text)
        print("# start: operating point")
    except spice.SimulationError as error:
        if "aborted" not in str(error).lower() and "timestep too small" not in str(error).lower():
            raise
        conditions = bias_conditions(spice.run(corner, "bias", bias_deck(corner, vstart)))
        text, vectors = loop_deck(corner, band, conditions, wave_file, cold=True)
        log = spice.run(corner, "loop", text)
        print("# start: cold, from the bias operating point")
    seconds, points = spice.usage(log)
    result, word, errors = figures(corner, band, wave_file, vectors)

    for name, value in result.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"sample_word = {int(word, 2)}")
    print(f"# sample word samp7..samp0: {word}")
    print("# phase error by cycle, ps: " + " ".join(f"{e:.2f}" for e in errors))
    print(f"loop_cpu_s = {seconds:.1f}")
    print(f"loop_points = {points}")
    print(f"time_per_step_ms = {1e3 * seconds / points:.3f}")


if __name__ == "__main__":
    spice.bench("loop", main)
