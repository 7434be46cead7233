# ------------------------------------------------------------------------------
# line.py  stimulus and open-loop delay runs of the line
# ------------------------------------------------------------------------------

from . import spice

PERIOD = 312.5e-12
TAPS   = [f"tap{k}" for k in range(8)]
LEVELS = ("spice/dline.sp",)


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

def levels(band, code, arm_at, preset=0, period=PERIOD):
    lines = [f"Vdd vdd 0 {{vdd}}",
             f"Vck cksrc 0 pulse(0 {{vdd}} 0 20p 20p {period / 2 - 20e-12:.4g} {period:.4g})",
             "Rck cksrc ck_in 200",
             "Ibias ibias 0 10u"]
    bits = {"band0": band & 1, "band1": band >> 1, "preset": preset}
    bits |= {f"code{k}": (code >> k) & 1 for k in range(6)}
    for name, bit in bits.items():
        lines.append(f"V{name} l_{name} 0 {{{bit}*vdd}}")
        lines.append(f"R{name} l_{name} {name} 1k")
    if arm_at is None:
        lines += ["Varm l_arm 0 0", "Rarm l_arm arm 1k"]
    else:
        lines += [f"Varm l_arm 0 pwl(0 0 {arm_at:.4g} 0 {arm_at + 20e-12:.4g} {{vdd}})", "Rarm l_arm arm 1k"]
    return lines


# ------------------------------------------------------------------------------
# Open loop: line delay against vctrl
# ------------------------------------------------------------------------------

def open_loop_deck(corner, band, vctrl, period=PERIOD):
    body = levels(band, 16, None, period=period)
    body += [f"Vvctrl vctrl 0 {vctrl:.5f}",
             "xck ck_in ck_line ck_div vdd 0 ckbuf",
             "xrb vctrl ibias vbn vbp icp vdd 0 rbias",
             "Vicp icp 0 {vdd/2}",
             "xdl ck_line vbn vbp band0 band1 ref tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 fb vdd 0 dline",
             "Cdiv ck_div 0 {5f*cap_scale}"]
    body += [f"C{net} {net} 0 {{4f*cap_scale}}" for net in ["ref", "fb"] + TAPS]
    body += [".control", f"tran 2p {10 * period + 1.5e-9:.4g}",
             f"meas tran delay trig v(ref) val={corner.vdd / 2:.4f} rise=11 targ v(fb) val={corner.vdd / 2:.4f} rise=11",
             "print delay", ".endc"]
    return spice.deck(corner, f"open loop band {band} vctrl {vctrl:.4f} at {1e-9 / period:.2f} GHz", "\n".join(body), LEVELS)


def line_delays(corner, points, period=PERIOD):
    jobs = {f"open_b{band}_{round(vctrl * 1e4)}": open_loop_deck(corner, band, vctrl, period) for band, vctrl in points}
    logs = spice.run_all(corner, jobs)
    return {point: spice.values(logs[name])["delay"] for point, name in zip(points, jobs)}, logs
