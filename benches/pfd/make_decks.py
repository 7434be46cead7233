#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# make_decks.py  writes the per-corner PFD bench decks
# ------------------------------------------------------------------------------
# python3 make_decks.py pulses|arm|recovery CORNER ../../build/netlists/pfd.spice > DECK
import sys
CORNERS = {
    "tt": dict(model="7nm_TT.pm", vdd="0.70", temp="25", res="1", cap="1"),
    "ss": dict(model="7nm_SS.pm", vdd="0.665", temp="125", res="1.2", cap="1.2"),
    "ff": dict(model="7nm_FF.pm", vdd="0.735", temp="-40", res="0.8", cap="0.8"),
}
import os
LAGS = [("lag0", 0), ("lag10", 10), ("lead10", -10), ("lag100", 100)]
if os.environ.get("QUICK"): LAGS = LAGS[:1]
T = 312.5
T0 = 100.0

def rule(title):
    return ["* " + "-" * 78, f"* {title}", "* " + "-" * 78]

def header(corner, pfdpath, title):
    c = CORNERS[corner]
    return [
        f"{title}",
        f".param res_scale={c['res']} cap_scale={c['cap']} vdd={c['vdd']}",
        f".temp {c['temp']}",
        f".include /opt/pdk/asap7/models/ngspice/{c['model']}",
        f".include fixture.sp",
        f".include {pfdpath}",
        "",
    ]

def end_check(tstop):
    return [
        "let end_time = time[length(time) - 1]",
        f"if end_time < {tstop*0.999e-12:g}",
        "  let failures = failures + 1",
        "  echo run stopped early",
        "end",
    ]

def check(names):
    out = []
    for n in names:
        out.append(f"if {n} {'>=' if n.startswith('idd') else '<='} 0")
        out.append(f"  let failures = failures + 1")
        out.append(f"  echo missing {n}")
        out.append("end")
    return out

def pulses(corner, pfdpath, cycle=6):
    L = []
    L.append("* " + "-" * 78)
    L.append(f"* pulses_{corner}.sp  pfd pulse widths at 3.2 GHz, {corner} corner")
    L.append("* " + "-" * 78)
    L.append("* Written by make_decks.py in this folder, which is the file to edit.")
    body = header(corner, pfdpath, f"pfd pulse widths at {corner}")
    L = [body[0]] + L + body[1:]
    L += rule("Sources and buffers")
    L.append("* fb starts two cycles after ref, once the arm flop has settled, so that every")
    L.append("* copy pairs ref with the fb edge that follows it.")
    pw = T / 2 - 20
    for name, lag in LAGS:
        L.append(f"Vdd_{name} vdd_{name} 0 PWL(0 0 50p {{vdd}})")
    L.append("Vbuf vbuf 0 PWL(0 0 50p {vdd})")
    L.append("Vss vss 0 0")
    L.append("")
    L.append(f"Vref ref_src 0 PULSE(0 {{vdd}} {T0:g}p 20p 20p {pw:g}p {T:g}p)")
    L.append("")
    for name, lag in LAGS:
        L.append(f"Vfb_{name} fb_src_{name} 0 PULSE(0 {{vdd}} {T0+2*T+lag:g}p 20p 20p {pw:g}p {T:g}p)")
        L.append(f"Rfb_{name} fb_src_{name} fb_pad_{name} 200")
        L.append(f"Xfb_buf_{name} fb_pad_{name} fb_{name} vbuf vss buffer_copy")
        L.append(f"Rref_{name} ref_src ref_pad_{name} 200")
        L.append(f"Xref_buf_{name} ref_pad_{name} ref_{name} vbuf vss buffer_copy")
    L.append("")
    L += rule("Detectors and pump loads")
    for name, lag in LAGS:
        L.append(f"Xpfd_{name} ref_{name} fb_{name} vdd_{name} up_{name} upb_{name} dn_{name} dnb_{name} vdd_{name} vss pfd")
        for o in ("up", "upb", "dn", "dnb"):
            L.append(f"Xload_{o}_{name} {o}_{name} vbuf vss pumpload")
        L.append("")
    L += rule("Run and measures")
    tstop = T0 + (cycle + 2) * T
    L.append(".options method=trap")
    L.append(f".tran 0.2p {tstop:g}p 0 1p uic")
    L.append("")
    L.append(".control")
    L.append("run")
    L.append("rusage totaltime")
    L.append("let failures = 0")
    L += end_check(tstop)
    L.append(f"let half = {float(CORNERS[corner]['vdd'])/2:g}")
    tw = T0 + cycle * T + 20
    L.append("")
    for name, lag in LAGS:
        L.append(f"* {name}")
        ms = []
        for sig, key in (("up", "u"), ("dn", "d")):
            for n, node, edge, start in ((f"{key}r_{name}", sig, "rise", f"{tw:g}p"),
                                         (f"{key}bf_{name}", f"{sig}b", "fall", f"{tw:g}p"),
                                         (f"{key}f_{name}", sig, "fall", f"$&{key}r_{name}"),
                                         (f"{key}br_{name}", f"{sig}b", "rise", f"$&{key}r_{name}")):
                L.append(f"let {n} = -1")
                L.append(f"meas tran {n} when v({node}_{name})=$&half {edge}=1 td={start}")
                ms.append(n)
        if name == "lag0":
            for n, sig in (("refr_lag0", "ref_lag0"), ("fbr_lag0", "fb_lag0")):
                L.append(f"let {n} = -1")
                L.append(f"meas tran {n} when v({sig})=$&half rise=1 td={tw:g}p")
                ms.append(n)
        L += check(ms)
        L.append("")
    # power on lag0
    L.append("let idd_lag0 = 1")
    L.append(f"meas tran idd_lag0 avg i(Vdd_lag0) from={T0 + 2*T:g}p to={T0 + (cycle+2)*T - 0.1:g}p")
    L += check(["idd_lag0"])
    L.append("")
    L.append("if failures > 0")
    L.append("  echo measure_failures = $&failures")
    L.append("  quit 1")
    L.append("end")
    L.append("")
    for name, lag in LAGS:
        L.append(f"let up_width_{name} = (uf_{name} - ur_{name})*1e12")
        L.append(f"let dn_width_{name} = (df_{name} - dr_{name})*1e12")
        L.append(f"let last_rise = (ur_{name} + dr_{name} + abs(ur_{name} - dr_{name}))/2")
        L.append(f"let first_fall = (uf_{name} + df_{name} - abs(uf_{name} - df_{name}))/2")
        L.append(f"let overlap_{name} = (first_fall - last_rise)*1e12")
        L.append(f"let up_skew_{name} = (abs(ur_{name} - ubf_{name}) + abs(uf_{name} - ubr_{name}) + abs(abs(ur_{name} - ubf_{name}) - abs(uf_{name} - ubr_{name})))/2*1e12")
        L.append(f"let dn_skew_{name} = (abs(dr_{name} - dbf_{name}) + abs(df_{name} - dbr_{name}) + abs(abs(dr_{name} - dbf_{name}) - abs(df_{name} - dbr_{name})))/2*1e12")
        L.append(f"let up_set_skew_{name} = (ur_{name} - ubf_{name})*1e12")
        L.append(f"let up_reset_skew_{name} = (uf_{name} - ubr_{name})*1e12")
        for q in ("up_width", "dn_width", "overlap", "up_skew", "dn_skew", "up_set_skew", "up_reset_skew"):
            L.append(f'echo "{q}_{name}_ps = $&{q}_{name}"')
        L.append("")
    L.append("let up_delay_lag0 = (ur_lag0 - refr_lag0)*1e12")
    L.append("let dn_delay_lag0 = (dr_lag0 - fbr_lag0)*1e12")
    L.append('echo "up_delay_lag0_ps = $&up_delay_lag0"')
    L.append('echo "dn_delay_lag0_ps = $&dn_delay_lag0"')
    L.append(f"let power_uw = -idd_lag0*{CORNERS[corner]['vdd']}*1e6")
    L.append('echo "power_lag0_uw = $&power_uw"')
    L.append(".endc")
    L.append(".end")
    return "\n".join(L) + "\n"

def tokens(line):
    out, depth, cur = [], 0, ""
    for ch in line:
        if ch in "({":
            depth += 1
        elif ch in ")}":
            depth -= 1
        if ch == " " and depth == 0:
            if cur:
                out.append(cur)
            cur = ""
        else:
            cur += ch
    if cur:
        out.append(cur)
    return out

def align(text):
    lines = text.split("\n")
    result, block = [], []
    def flush():
        letters = []
        for b in block:
            if b[0] not in letters:
                letters.append(b[0])
        for letter in letters:
            rows = [tokens(b) for b in block if b[0] == letter]
            width = max(len(r) for r in rows)
            w = [max((len(r[i]) for r in rows if i < len(r)), default=0) for i in range(width)]
            for r in rows:
                result.append(" ".join(t.ljust(w[i]) for i, t in enumerate(r)).rstrip())
        block.clear()
    in_control = False
    for line in lines:
        if line.startswith(".control"):
            in_control = True
        if not in_control and line[:1].isalpha() and not line.startswith("pfd "):
            block.append(line)
        else:
            flush()
            result.append(line)
        if line.startswith(".endc"):
            in_control = False
    flush()
    return "\n".join(result)

if __name__ == "__main__":
    kind, corner, pfdpath = sys.argv[1:4]
    if kind == "pulses":
        sys.stdout.write(align(pulses(corner, pfdpath)))

ARMS = [("lag55", 0.55, 0.25), ("lag60", 0.60, 0.25), ("lag65", 0.65, 0.25), ("lag70", 0.70, 0.25), ("lag70_late", 0.70, 0.75), ("lag90", 0.90, 0.25)]

def arm(corner, pfdpath, cycle=4):
    half = float(CORNERS[corner]["vdd"]) / 2
    L = []
    body = header(corner, pfdpath, f"pfd arming at {corner}")
    L = [body[0]] + ["* " + "-" * 78, f"* arm_{corner}.sp  first pfd response after arming, {corner} corner", "* " + "-" * 78, "* Written by make_decks.py in this folder, which is the file to edit."] + body[1:]
    L += rule("Sources and buffers")
    pw = T / 2 - 20
    for name, lag, phase in ARMS:
        L.append(f"Vdd_{name} vdd_{name} 0 PWL(0 0 50p {{vdd}})")
    L.append("Vbuf vbuf 0 PWL(0 0 50p {vdd})")
    L.append("Vss vss 0 0")
    L.append("")
    L.append(f"Vref ref_src 0 PULSE(0 {{vdd}} {T0:g}p 20p 20p {pw:g}p {T:g}p)")
    L.append("")
    for name, lag, phase in ARMS:
        ta = T0 + 10 + (cycle + phase) * T
        L.append(f"Varm_{name} arm_src_{name} 0 PWL(0 0 {ta:g}p 0 {ta+20:g}p {{vdd}})")
        L.append(f"Rarm_{name} arm_src_{name} arm_{name} 200")
        L.append(f"Vfb_{name} fb_src_{name} 0 PULSE(0 {{vdd}} {T0 + lag*T:g}p 20p 20p {pw:g}p {T:g}p)")
        L.append(f"Rfb_{name} fb_src_{name} fb_pad_{name} 200")
        L.append(f"Xfb_buf_{name} fb_pad_{name} fb_{name} vbuf vss buffer_copy")
        L.append(f"Rref_{name} ref_src ref_pad_{name} 200")
        L.append(f"Xref_buf_{name} ref_pad_{name} ref_{name} vbuf vss buffer_copy")
        L.append("")
    L += rule("Detectors and pump loads")
    for name, lag, phase in ARMS:
        L.append(f"Xpfd_{name} ref_{name} fb_{name} arm_{name} up_{name} upb_{name} dn_{name} dnb_{name} vdd_{name} vss pfd")
        for o in ("up", "upb", "dn", "dnb"):
            L.append(f"Xload_{o}_{name} {o}_{name} vbuf vss pumpload")
        L.append("")
    L += rule("Run and measures")
    tstop = T0 + (cycle + 4) * T
    L.append(".options method=trap")
    L.append(f".tran 0.2p {tstop:g}p 0 1p uic")
    L.append("")
    L.append(".control")
    L.append("run")
    L.append("rusage totaltime")
    L.append("let failures = 0")
    L += end_check(tstop)
    L.append(f"let half = {half:g}")
    L.append("")
    for name, lag, phase in ARMS:
        ta = T0 + 10 + (cycle + phase) * T
        L.append(f"* {name}")
        ms = []
        for n, expr in (
            (f"arm_at_{name}", f"when v(arm_{name})=$&half rise=1"),
            (f"ref_fall_{name}", f"when v(ref_{name})=$&half fall=1 td={ta:g}p"),
            (f"dn_rise_{name}", f"when v(dn_{name})=$&half rise=1 td={ta:g}p"),
            (f"dn_fall_{name}", f"when v(dn_{name})=$&half fall=1 td={ta:g}p"),
            (f"up_rise_{name}", f"when v(up_{name})=$&half rise=1 td={ta:g}p"),
            (f"up_fall_{name}", f"when v(up_{name})=$&half fall=1 td={ta:g}p"),
            (f"fb_rise_{name}", f"when v(fb_{name})=$&half rise=1 td=$&ref_fall_{name}"),
        ):
            L.append(f"let {n} = -1")
            L.append(f"meas tran {n} {expr}")
            ms.append(n)
        L.append(f"meas tran idle_{name} max v(up_{name}) from={T0 + 2*T:g}p to={ta:g}p")
        L.append(f"meas tran idle_dn_{name} max v(dn_{name}) from={T0 + 2*T:g}p to={ta:g}p")
        L += check(ms)
        for q, cond in (("first_is_fb", f"dn_rise_{name} < up_rise_{name}"),
                        ("pairs_next_ref", f"up_rise_{name} - dn_rise_{name} < {T*1e-12:g}"),
                        ("armed_after_ref_fall", f"dn_rise_{name} > ref_fall_{name}")):
            L.append(f"let {q}_{name} = 0")
            L.append(f"if {cond}")
            L.append(f"  let {q}_{name} = 1")
            L.append("end")
        L.append(f"let retime_wait_ps_{name} = (ref_fall_{name} - arm_at_{name})*1e12")
        L.append(f"let first_dn_delay_ps_{name} = (dn_rise_{name} - fb_rise_{name})*1e12")
        L.append(f"let first_dn_width_ps_{name} = (dn_fall_{name} - dn_rise_{name})*1e12")
        L.append(f"let first_up_width_ps_{name} = (up_fall_{name} - up_rise_{name})*1e12")
        L.append(f"let idle_max_mv_{name} = 1e3*(idle_{name} + idle_dn_{name} + abs(idle_{name} - idle_dn_{name}))/2")
        for q in ("first_is_fb", "pairs_next_ref", "armed_after_ref_fall", "retime_wait_ps", "first_dn_delay_ps", "first_dn_width_ps", "first_up_width_ps", "idle_max_mv"):
            L.append(f'echo "{q}_{name} = $&{q}_{name}"')
        L.append("")
    L.append("if failures > 0")
    L.append("  echo measure_failures = $&failures")
    L.append("  quit 1")
    L.append("end")
    L.append(".endc")
    L.append(".end")
    return "\n".join(L) + "\n"

if __name__ == "__main__" and sys.argv[1] == "arm":
    sys.stdout.write(align(arm(sys.argv[2], sys.argv[3])))

RECOVERY = {"tt": [150, 180, 190, 200, 210, 220, 230, 250], "ss": [120, 140, 150, 160, 170, 180, 190, 210], "ff": [180, 210, 220, 230, 240, 250, 260, 280]}

def recovery(corner, pfdpath, cycle=6, lags=None):
    half = float(CORNERS[corner]["vdd"]) / 2
    lags = lags or RECOVERY[corner]
    L = []
    body = header(corner, pfdpath, f"pfd reset recovery at {corner}")
    L = [body[0]] + ["* " + "-" * 78, f"* recovery_{corner}.sp  next ref edge just after the reset, {corner} corner", "* " + "-" * 78, "* Written by make_decks.py in this folder, which is the file to edit."] + body[1:]
    L += rule("Sources and buffers")
    L.append("* fb starts two cycles after ref, so each copy begins with ref leading.")
    pw = T / 2 - 20
    for lag in lags:
        L.append(f"Vdd_lag{lag} vdd_lag{lag} 0 PWL(0 0 50p {{vdd}})")
    L.append("Vbuf vbuf 0 PWL(0 0 50p {vdd})")
    L.append("Vss vss 0 0")
    L.append("")
    L.append(f"Vref ref_src 0 PULSE(0 {{vdd}} {T0:g}p 20p 20p {pw:g}p {T:g}p)")
    L.append("")
    for lag in lags:
        name = f"lag{lag}"
        L.append(f"Vfb_{name} fb_src_{name} 0 PULSE(0 {{vdd}} {T0+2*T+lag:g}p 20p 20p {pw:g}p {T:g}p)")
        L.append(f"Rfb_{name} fb_src_{name} fb_pad_{name} 200")
        L.append(f"Xfb_buf_{name} fb_pad_{name} fb_{name} vbuf vss buffer_copy")
        L.append(f"Rref_{name} ref_src ref_pad_{name} 200")
        L.append(f"Xref_buf_{name} ref_pad_{name} ref_{name} vbuf vss buffer_copy")
        L.append("")
    L += rule("Detectors and pump loads")
    for lag in lags:
        name = f"lag{lag}"
        L.append(f"Xpfd_{name} ref_{name} fb_{name} vdd_{name} up_{name} upb_{name} dn_{name} dnb_{name} vdd_{name} vss pfd")
        for o in ("up", "upb", "dn", "dnb"):
            L.append(f"Xload_{o}_{name} {o}_{name} vbuf vss pumpload")
        L.append("")
    L += rule("Run and measures")
    tstop = T0 + (cycle + 2) * T
    L.append(".options method=trap")
    L.append(f".tran 0.2p {tstop:g}p 0 1p uic")
    L.append("")
    L.append(".control")
    L.append("run")
    L.append("rusage totaltime")
    L.append("let failures = 0")
    L += end_check(tstop)
    L.append(f"let half = {half:g}")
    edge = T0 + cycle * T
    L.append("")
    for lag in lags:
        name = f"lag{lag}"
        L.append(f"* {name}")
        ms = []
        for n, expr in (
            (f"release_{name}", f"when v(xpfd_{name}.rstb)=$&half rise=1 td={edge - T + lag:g}p"),
            (f"clock_{name}", f"when v(xpfd_{name}.ref_ck)=$&half rise=1 td={edge:g}p"),
            (f"refr_{name}", f"when v(ref_{name})=$&half rise=1 td={edge:g}p"),
            (f"ur_{name}", f"when v(up_{name})=$&half rise=1 td={edge:g}p"),
        ):
            L.append(f"let {n} = -1")
            L.append(f"meas tran {n} {expr}")
            ms.append(n)
        L.append(f"let uf_{name} = -1")
        L.append(f"meas tran uf_{name} when v(up_{name})=$&half fall=1 td=$&ur_{name}")
        ms.append(f"uf_{name}")
        L += check(ms)
        L.append(f"let gap_ps_{name} = (clock_{name} - release_{name})*1e12")
        L.append(f"let up_delay_ps_{name} = (ur_{name} - refr_{name})*1e12")
        L.append(f"let up_width_ps_{name} = (uf_{name} - ur_{name})*1e12")
        L.append(f"let ref_leads_{name} = 0")
        L.append(f"if up_width_ps_{name} > {lag/2:g}")
        L.append(f"  let ref_leads_{name} = 1")
        L.append("end")
        for q in ("gap_ps", "up_delay_ps", "up_width_ps", "ref_leads"):
            L.append(f'echo "{q}_{name} = $&{q}_{name}"')
        L.append("")
    L.append("if failures > 0")
    L.append("  echo measure_failures = $&failures")
    L.append("  quit 1")
    L.append("end")
    L.append(".endc")
    L.append(".end")
    return "\n".join(L) + "\n"

if __name__ == "__main__" and sys.argv[1] == "recovery":
    sys.stdout.write(align(recovery(sys.argv[2], sys.argv[3])))
