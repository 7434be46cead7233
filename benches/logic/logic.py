#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# logic.py  bench logic: cocotb cases and the reset test
# ------------------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path[:0] = [str(HERE), str(ROOT), str(ROOT / "benches" / "model")]
from retime_tap import spice  # noqa: E402
from retime_tap.model import Parameters  # noqa: E402

RTL         = ROOT / "rtl" / "dll_ctrl.sv"
RESET_BENCH = HERE / "reset_test.sv"
TOP         = "dll_ctrl"
CASES       = "cases"
TIMEOUT_S   = 1800


class BenchError(spice.SimulationError):
    pass


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

def measured_parameters(folder):
    """The model parameters of this corner from the model's block benches, saved beside the run."""
    from blocks import measure_parameters

    corner = spice.Corner.from_environment()
    params = measure_parameters(corner)
    path = folder / f"params_{corner.name}.json"
    params.save(path)
    return path


# ------------------------------------------------------------------------------
# cocotb cases
# ------------------------------------------------------------------------------

def run_cases(params_path, folder, only=None, rtl=RTL):
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    build = folder / "sim_build"
    log = folder / "cases.log"
    results = folder / "results.xml"
    try:
        runner.build(sources=[rtl], hdl_toplevel=TOP, build_dir=build, timescale=("1ps", "1ps"),
                     log_file=folder / "build.log", always=True)
        runner.test(test_module=CASES, hdl_toplevel=TOP, build_dir=build, test_dir=folder,
                    results_xml=str(results), log_file=log, testcase=only,
                    extra_env={"LOGIC_PARAMS": str(params_path)})
    except SystemExit as stop:
        raise BenchError(f"the cocotb run stopped (exit {stop.code}); see {log}") from None
    except subprocess.CalledProcessError as error:
        raise BenchError(f"the Icarus build failed ({error}); see {folder / 'build.log'}") from None
    return case_results(results)


def case_results(path):
    """{case: failure text or ''} from the cocotb results file."""
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise BenchError(f"no readable cocotb results in {path} ({error})") from None
    outcome = {}
    for case in tree.iter("testcase"):
        failure = case.find("failure")
        if failure is None:
            failure = case.find("error")
        text = "" if failure is None else (failure.get("message") or failure.text or "failed").strip().splitlines()[0]
        outcome[case.get("name")] = text
    if not outcome:
        raise BenchError(f"{path} lists no cases")
    return outcome


# ------------------------------------------------------------------------------
# Reset test
# ------------------------------------------------------------------------------

def reset_unknown(folder, rtl=RTL):
    """Output bits that were X or Z at a clk_div edge after reset, from the Icarus reset test."""
    image = folder / "reset_test.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "reset_test", str(rtl), str(RESET_BENCH)],
                           capture_output=True, text=True)
    (folder / "reset_build.log").write_text(built.stdout + built.stderr)
    if built.returncode != 0:
        raise BenchError(f"iverilog failed on the reset test; see {folder / 'reset_build.log'}")
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder, timeout=TIMEOUT_S)
    (folder / "reset_test.log").write_text(ran.stdout + ran.stderr)
    found = re.findall(r"(?m)^reset_unknown = (\d+)$", ran.stdout)
    edges = re.findall(r"(?m)^reset_edges = (\d+)$", ran.stdout)
    if ran.returncode != 0 or len(found) != 1 or len(edges) != 1 or int(edges[0]) == 0:
        raise BenchError(f"the reset test gave no count; see {folder / 'reset_test.log'}")
    names = re.findall(r"(?m)^unknown (\S+) at (\d+)", ran.stdout)
    return int(found[0]), names


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="dll_ctrl against the loop model, and the reset test")
    parser.add_argument("--params", type=Path, help="a saved parameter set in place of the block benches")
    parser.add_argument("--run-dir", type=Path, help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--case", action="append", help="run only these cases")
    parser.add_argument("--rtl", type=Path, default=RTL)
    args = parser.parse_args()

    folder = args.run_dir or (Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else None)
    if folder is None:
        raise BenchError("no run folder: give --run-dir or run under signoff")
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)

    if args.params:
        params_path = args.params.resolve()
        Parameters.load(params_path)
        print(f"# model parameters from {params_path}")
    else:
        params_path = measured_parameters(folder)
        print(f"# model parameters measured by the block benches, saved in {params_path}")

    outcome = run_cases(params_path, folder, args.case, args.rtl.resolve())
    unknown, names = reset_unknown(folder, args.rtl.resolve())

    misses = {case: text for case, text in outcome.items() if text}
    for case, text in outcome.items():
        print(f"# case {case}: {'miss, ' + text if text else 'pass'}")
    for name, time in names:
        print(f"# reset test: {name} unknown at {time} ps")
    print(f"failures = {len(misses)}")
    print(f"cases = {len(outcome)}")
    print(f"reset_unknown = {unknown}")


if __name__ == "__main__":
    spice.bench("logic", main)
