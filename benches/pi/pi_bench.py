#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# pi_bench.py  interpolator dnl, strobe duty and power benches
# ------------------------------------------------------------------------------

import argparse
import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from pi_measure import dnl_inl_lsb, duty_pct, read_measures

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))
from retime_tap import spice  # noqa: E402

EDGES = ("tap0_rise", "dqs_rise", "dqs_fall", "dqs_next", "idd_avg")
DUTY_CODES = (0, 16, 37)
SIGMA_VT = 0.015


# ------------------------------------------------------------------------------
# Deck rendering
# ------------------------------------------------------------------------------

def absolute_includes(text, folder):
    def fix(match):
        # kit paths stay as $PDK_ROOT/..., which ngspice expands
        if match.group(1).startswith("$"):
            return match.group(0)
        path = Path(match.group(1))
        return ".include " + str(path if path.is_absolute() else (folder / path).resolve())
    return re.sub(r"^\.include\s+(\S+)", fix, text, flags=re.M)


def render(corner, code, period, leaves=None):
    """One flat deck for a corner and code, with leaf files swapped in where given."""
    wrapper = (HERE / f"pi_{corner}.sp").read_text()
    core = (HERE / "pi_core.sp").read_text()
    core = re.sub(r"^\.param code=\S+", f".param code={code}", core, flags=re.M)
    core = re.sub(r"^\.param period=\S+", f".param period={period:.6g}", core, flags=re.M)
    deck = re.sub(r"^\.include\s+pi_core\.sp\s*$", lambda _: core, wrapper, flags=re.M)
    deck = absolute_includes(deck, HERE)
    for original, replacement in (leaves or {}).items():
        deck = deck.replace(str((ROOT / original).resolve()), str(replacement))
    return deck


def supply(corner):
    text = (HERE / f"pi_{corner}.sp").read_text()
    return float(re.search(r"\bvdd=([\d.]+)", text).group(1))


# ------------------------------------------------------------------------------
# Mismatch copies
# ------------------------------------------------------------------------------

def with_mismatch(text, rng, subckt_names=None):
    """Netlist text with a delvtrand of sigma 15 mV / sqrt(nfin) on every FinFET."""
    lines = []
    for line in text.splitlines():
        if re.match(r"^N\S*\s", line):
            nfin = int(re.search(r"\bnfin=(\d+)", line).group(1))
            shift = rng.normal(0.0, SIGMA_VT / np.sqrt(nfin))
            body, dollar, comment = line.partition(" $ ")
            line = f"{body} delvtrand={shift:.6e}" + (dollar + comment if dollar else "")
        for old, new in (subckt_names or {}).items():
            line = re.sub(rf"\b{old}\b", new, line)
        lines.append(line)
    return "\n".join(lines) + "\n"


def mismatch_leaves(seed, folder):
    """Independent draws for both slices and the strobe, written into folder."""
    rng = np.random.default_rng(seed)
    slice_text = (ROOT / "build/netlists/pislice.spice").read_text()
    files = {}
    for tag in ("a", "b"):
        path = folder / f"pislice_{tag}_{seed}.sp"
        path.write_text(with_mismatch(slice_text, rng, {"pislice": f"pislice_{tag}"}))
        files[tag] = path
    strobe = folder / f"strobe_{seed}.sp"
    strobe.write_text(with_mismatch((ROOT / "build/netlists/strobe.spice").read_text(), rng))
    pi_text = (ROOT / "spice/pi.sp").read_text()
    pi_text = re.sub(r"^(Xslice_a\s.*)\bpislice\s*$", r"\1pislice_a", pi_text, flags=re.M)
    pi_text = re.sub(r"^(Xslice_b\s.*)\bpislice\s*$", r"\1pislice_b", pi_text, flags=re.M)
    pi_path = folder / f"pi_{seed}.sp"
    pi_path.write_text(f".include {files['a']}\n.include {files['b']}\n" + pi_text)
    blank = folder / "empty.sp"
    blank.write_text("* slices come with the mismatched pi copy\n")
    return {"build/netlists/pislice.spice": blank, "build/netlists/strobe.spice": strobe, "spice/pi.sp": pi_path}


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run_deck(text, folder, name):
    values = read_measures(spice.run_in(folder, name, text), EDGES)
    settle = abs(values["dqs_next"] - values["dqs_rise"] - period_of(text))
    if settle > 0.1e-12:
        raise RuntimeError(f"{name}: strobe period off by {settle * 1e12:.3f} ps, not settled")
    return values


def period_of(text):
    value = re.search(r"^\.param period=(\S+)", text, re.M).group(1)
    return float(value)


def period_error_ps(results, period):
    """Largest difference of one strobe period from the input period, in ps."""
    return max(abs(r["dqs_next"] - r["dqs_rise"] - period) for r in results) * 1e12


def run_all(jobs, items):
    """items: (text, folder, name). Returns the measures in order and the CPU seconds."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(lambda item: run_deck(*item), items))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return results, (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

def bench_dnl(args, folder):
    period = 1.0 / args.freq
    items = [(render(args.corner, code, period), folder, f"dnl_{code}") for code in range(64)]
    results, cpu = run_all(args.jobs, items)
    phases = np.array([r["dqs_rise"] - r["tap0_rise"] for r in results])
    dnl, inl = dnl_inl_lsb(phases, period)
    np.savetxt(folder / "phases_ps.txt", phases * 1e12, fmt="%.4f")
    print(f"dnl_lsb = {dnl:.4f}")
    print(f"inl_lsb = {inl:.4f}")
    print(f"lsb_ps = {period / 64 * 1e12:.4f}")
    print(f"period_error_max_ps = {period_error_ps(results, period):.4f}")
    print(f"cpu_s = {cpu:.1f}")


def bench_duty(args, folder):
    period = 1.0 / args.freq
    items = [(render(args.corner, code, period), folder, f"duty_{code}") for code in DUTY_CODES]
    for seed in range(1, args.seeds + 1):
        leaves = mismatch_leaves(seed, folder)
        code = DUTY_CODES[seed % len(DUTY_CODES)]
        items.append((render(args.corner, code, period, leaves), folder, f"duty_seed{seed}"))
    results, cpu = run_all(args.jobs, items)
    duties = [duty_pct(r["dqs_rise"], r["dqs_fall"], period) for r in results]
    for code, duty in zip(DUTY_CODES, duties):
        print(f"duty_code{code}_pct = {duty:.3f}")
    print(f"duty_min_pct = {min(duties):.3f}")
    print(f"duty_max_pct = {max(duties):.3f}")
    print(f"seeds = {args.seeds}")
    print(f"period_error_max_ps = {period_error_ps(results, period):.4f}")
    print(f"cpu_s = {cpu:.1f}")


def bench_power(args, folder):
    period = 1.0 / args.freq
    [result], cpu = run_all(1, [(render(args.corner, 16, period), folder, "power_16")])
    print(f"power_mw = {-result['idd_avg'] * supply(args.corner) * 1e3:.4f}")
    print(f"cpu_s = {cpu:.1f}")


def main():
    parser = argparse.ArgumentParser(description="pi and strobe benches")
    parser.add_argument("bench", choices=("dnl", "duty", "power"))
    parser.add_argument("--corner", choices=("tt", "ss", "ff"), default="tt")
    parser.add_argument("--freq", type=float, default=3.2e9)
    parser.add_argument("--jobs", type=int, default=min(8, os.cpu_count() or 1))
    parser.add_argument("--seeds", type=int, default=20)
    parser.add_argument("--run-dir", type=Path, default=None)
    args = parser.parse_args()
    folder = spice.spiceinit(args.run_dir or Path(f"/tmp/rt_pi/{args.bench}_{args.corner}"))
    {"dnl": bench_dnl, "duty": bench_duty, "power": bench_power}[args.bench](args, folder)
    return 0


if __name__ == "__main__":
    sys.exit(main())
