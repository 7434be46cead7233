#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# swap.py  behavioural loop with chosen blocks as transistors
# ------------------------------------------------------------------------------

import argparse
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))
from retime_tap import measure, spice, waves  # noqa: E402

DECK        = HERE / "loop_tt.sp"
BLOCKS_FILE = HERE / "blocks.sp"
TOP         = ROOT / "spice" / "retime_tap.sp"
WAVE_FILE   = "loop_tt.txt"

PERIOD      = 312.5e-12
STOP        = 25e-9
HALF_SUPPLY = 0.35
LOCK_CYCLES = 32
LOCK_PP_PS  = 1.0

# The deck arms the PFD on the falling ref edge of cycle 3. Cycle 0 can carry
# a start-up edge of the transistor line, so the start error is read at 3.
ARM_CYCLE   = 3

# swap order, and the files each transistor block needs, leaves before levels
ORDER = ("lf", "pfd", "pump", "rbias", "ckbuf", "dline", "div8", "tapsamp", "pi", "strobe")
SOURCES = {
    "ckbuf":   ("build/netlists/ckbuf.spice",),
    "dline":   ("build/netlists/dstage.spice", "build/netlists/tapbuf.spice", "build/netlists/banddec.spice", "spice/dline.sp"),
    "pfd":     ("build/netlists/pfd.spice",),
    "pump":    ("build/netlists/pump.spice",),
    "lf":      ("spice/lf.sp",),
    "rbias":   ("build/netlists/rbias.spice",),
    "div8":    ("build/netlists/div8.spice",),
    "tapsamp": ("build/netlists/tapsamp.spice",),
    "pi":      ("build/netlists/pislice.spice", "spice/pi.sp"),
    "strobe":  ("build/netlists/strobe.spice",),
}
PASSIVE = {"lf"}

VECTORS = ["v(xdut.ref)", "v(xdut.fb)", "v(xdut.vctrl)"] + [f"v(samp{k})" for k in range(8)]


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def mixed_top(transistors):
    """The analog top as it stands, with every block not listed renamed to its _beh model."""
    lines = []
    seen = set()
    for line in TOP.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt" and fields[1] == "retime_tap":
            line = line.replace(" retime_tap ", " retime_tap_mix ", 1)
        elif fields and fields[0].lower() == ".ends":
            line = ".ends retime_tap_mix"
        elif fields and fields[0][0].lower() == "x":
            block = fields[-1]
            if block not in SOURCES:
                raise ValueError(f"{TOP}: instance {fields[0]} of unknown block {block}")
            seen.add(block)
            if block not in transistors:
                line = " ".join(fields[:-1] + [block + "_beh"])
        lines.append(line)
    missing = set(ORDER) - seen
    if missing:
        raise ValueError(f"{TOP} has no instance of {' '.join(sorted(missing))}")
    return "\n".join(lines) + "\n"


def loop_deck(transistors, top_file):
    text = DECK.read_text()
    include = re.compile(r"(?m)^\.include blocks\.sp$")
    instance = re.compile(r"(?m)\sretime_tap_beh$")
    if len(include.findall(text)) != 1 or len(instance.findall(text)) != 1:
        raise ValueError(f"{DECK}: expected one '.include blocks.sp' and one retime_tap_beh instance")

    includes = [f".include {BLOCKS_FILE}"]
    if set(transistors) - PASSIVE:
        includes.append(f".include {spice.kit_file('models/ngspice/7nm_TT.pm')}")
    for block in ORDER:
        if block in transistors:
            includes += [f".include {ROOT / path}" for path in SOURCES[block]]
    includes.append(f".include {top_file}")

    label = ", ".join(block for block in ORDER if block in transistors) or "none"
    text = include.sub(lambda _: "\n".join(includes), text)
    text = instance.sub(" retime_tap_mix", text)
    title, rest = text.split("\n", 1)
    return f"{title}, transistor blocks: {label}\n{rest}"


# ------------------------------------------------------------------------------
# Run and figures
# ------------------------------------------------------------------------------

def run(transistors, folder):
    spice.spiceinit(folder)
    top_file = folder / "retime_tap_mix.sp"
    top_file.write_text(mixed_top(transistors))
    wave = folder / WAVE_FILE
    wave.unlink(missing_ok=True)
    log = spice.run_in(folder, "loop", loop_deck(transistors, top_file))
    seconds, points = spice.usage(log)

    # An aborted run can still exit 0, so the record must reach the stop time.
    data = waves.read_wrdata(wave, VECTORS)
    time = data["time"]
    if time[-1] < STOP * (1 - 1e-6):
        raise spice.SimulationError(f"{folder}: record ends at {time[-1] * 1e9:.3f} ns")

    ref = measure.crossings(time, data["v(xdut.ref)"], HALF_SUPPLY, "rise")
    fb = measure.crossings(time, data["v(xdut.fb)"], HALF_SUPPLY, "rise")
    paired_ref, paired_fb = measure.paired_edges(ref, fb, PERIOD)
    errors = (paired_fb - paired_ref - PERIOD) * measure.PS
    if errors.size < LOCK_CYCLES:
        raise spice.SimulationError(f"{folder}: only {errors.size} paired edges")

    word = measure.sample_word(time, [data[f"v(samp{k})"] for k in range(8)], time[-1] - PERIOD / 4,
                               HALF_SUPPLY)
    spread = float(np.ptp(errors[-LOCK_CYCLES:]))
    return {
        "errors": errors,
        "locked": int(spread < LOCK_PP_PS),
        "error_pp_ps": spread,
        "static_error_ps": float(np.mean(errors[-LOCK_CYCLES:])),
        "start_error_ps": float(errors[ARM_CYCLE]),
        "vctrl_final": float(np.mean(data["v(xdut.vctrl)"][time > time[-1] - LOCK_CYCLES * PERIOD])),
        "sample_word": word,
        "cpu_s": seconds,
        "points": points,
    }


def report(name, result):
    print(f"# {name}")
    print("# phase error by cycle, ps")
    for cycle, error in enumerate(result["errors"]):
        print(f"{cycle:4d} {error:9.3f}")
    for key in ("locked", "error_pp_ps", "static_error_ps", "start_error_ps", "vctrl_final",
                "sample_word", "cpu_s", "points"):
        value = result[key]
        print(f"{key} = {value:.4g}" if isinstance(value, float) else f"{key} = {value}")
    sys.stdout.flush()


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="behavioural retime-tap loop with chosen blocks as transistors")
    parser.add_argument("blocks", nargs="*", help=f"blocks run as transistors, from: {' '.join(ORDER)}")
    parser.add_argument("--sequence", action="store_true",
                        help="swap the blocks in one at a time in the fixed order, keeping earlier swaps")
    parser.add_argument("--folder", type=Path, default=Path("/tmp/rt_behave"), help="run folder")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2), help="ngspice runs at once")
    args = parser.parse_args()

    unknown = set(args.blocks) - set(ORDER)
    if unknown:
        parser.error(f"unknown blocks: {' '.join(sorted(unknown))}")

    if args.sequence:
        steps = [("step00_none", ())]
        steps += [(f"step{k + 1:02d}_{block}", ORDER[:k + 1]) for k, block in enumerate(ORDER)]
    else:
        label = "_".join(block for block in ORDER if block in args.blocks) or "none"
        steps = [(f"run_{label}", tuple(args.blocks))]

    failures = 0
    results = {}
    with ThreadPoolExecutor(args.jobs) as pool:
        futures = [(name, pool.submit(run, set(blocks), args.folder / name)) for name, blocks in steps]
        for name, future in futures:
            try:
                results[name] = future.result()
            except (spice.SimulationError, ValueError) as error:
                print(f"# {name} failed: {error}")
                failures += 1
                continue
            report(name, results[name])

    if len(steps) > 1:
        print("# step                  locked  pp_ps  static_ps  start_ps  vctrl   cpu_s")
        for name, _ in steps:
            if name in results:
                r = results[name]
                print(f"{name:<24}{r['locked']:>4}  {r['error_pp_ps']:6.3f}  {r['static_error_ps']:8.3f}  "
                      f"{r['start_error_ps']:8.2f}  {r['vctrl_final']:.4f}  {r['cpu_s']:7.1f}")
            else:
                print(f"{name:<24}  failed")
    total = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"bench_cpu_s = {total.ru_utime + total.ru_stime:.1f}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
