#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# logic.py  bench logic: cocotb cases and the reset test
# ------------------------------------------------------------------------------

import argparse
import json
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

# The cases need each band's line across the window, not the fine slope that
# the model's bandwidth rows read, so the line is measured at every other point
# of the model's grid. On the tt parameters this moves no kept band over 2.4 to
# 3.2 GHz and no lock point by more than 0.3 mV.
LINE_POINTS = 5


class BenchError(spice.SimulationError):
    pass


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

def measured_parameters(folder):
    """The model parameters of this corner from the model's block benches, saved beside the run."""
    from blocks import measure_parameters

    corner = spice.Corner.from_environment()
    params = measure_parameters(corner, inside=LINE_POINTS)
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

def register_bits(rtl, folder):
    """Every flop output bit of dll_ctrl by its name in the RTL, from the yosys netlist."""
    netlist = folder / "registers.json"
    script = f"read_slang {rtl}; hierarchy -top {TOP}; proc; flatten; write_json {netlist}"
    ran = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True, timeout=TIMEOUT_S,
                         env={**os.environ, "TMPDIR": "/tmp"})
    (folder / "registers.log").write_text(ran.stdout + ran.stderr)
    try:
        module = json.loads(netlist.read_text())["modules"][TOP]
    except (OSError, ValueError, KeyError) as error:
        raise BenchError(f"yosys gave no netlist of {TOP} ({error}); see {folder / 'registers.log'}") from None
    if ran.returncode != 0:
        raise BenchError(f"yosys failed on {rtl}; see {folder / 'registers.log'}")

    # the widest public name of each bit, so that an alias such as reset_n gives way to its register
    names = {}
    for name, net in sorted(module["netnames"].items(), key=lambda item: (-len(item[1]["bits"]), item[0])):
        if net.get("hide_name") or not re.fullmatch(r"[A-Za-z_][\w.]*", name):
            continue
        if net.get("upto"):
            raise BenchError(f"{name} is declared ascending, which the reset test does not name")
        offset, width = net.get("offset", 0), len(net["bits"])
        for k, bit in enumerate(net["bits"]):
            names.setdefault(bit, name if width == 1 else f"{name}[{offset + k}]")

    bits = []
    for cell in module["cells"].values():
        if "dff" not in cell["type"] and "dlatch" not in cell["type"]:
            continue
        for bit in cell["connections"]["Q"]:
            if bit not in names:
                raise BenchError(f"a {cell['type']} output of {TOP} has no name in the RTL")
            bits.append(names[bit])
    if not bits:
        raise BenchError(f"yosys found no registers in {TOP}")
    return sorted(set(bits))


def write_register_list(bits, path):
    """registers.svh for the reset test: the register bits as one vector and their names."""
    lines = ["// registers.svh  flops of dll_ctrl from its netlist, written by bench logic",
             f"localparam int REGISTERS = {len(bits)};", "",
             "logic [REGISTERS-1:0] registers;", "",
             "assign registers = {"]
    lines += [f"    dut.{name}{',' if k else ''}" for k, name in reversed(list(enumerate(bits)))]
    lines += ["};", "", "function automatic string register_name(int k);", "    case (k)"]
    lines += [f'        {k}: return "{name}";' for k, name in enumerate(bits)]
    lines += ['        default: return "none";', "    endcase", "endfunction", ""]
    path.write_text("\n".join(lines))


def reset_unknown(folder, rtl=RTL):
    """Output and register bits that were X or Z at a clk_div edge after reset, from the Icarus reset test."""
    write_register_list(register_bits(rtl, folder), folder / "registers.svh")
    image = folder / "reset_test.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "reset_test", "-I", str(folder), str(rtl),
                            str(RESET_BENCH)], capture_output=True, text=True)
    (folder / "reset_build.log").write_text(built.stdout + built.stderr)
    if built.returncode != 0:
        raise BenchError(f"iverilog failed on the reset test; see {folder / 'reset_build.log'}")
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder, timeout=TIMEOUT_S)
    (folder / "reset_test.log").write_text(ran.stdout + ran.stderr)

    counts = {}
    for key in ("reset_edges", "reset_unknown_input_edges", "reset_unknown_bits"):
        found = re.findall(rf"(?m)^{key} = (\d+)$", ran.stdout)
        if len(found) != 1:
            raise BenchError(f"the reset test gave no {key}; see {folder / 'reset_test.log'}")
        counts[key] = int(found[0])
    unknown = re.findall(r"(?m)^unknown (?:output|register) (\S+) at (\d+)$", ran.stdout)
    if ran.returncode != 0 or counts["reset_edges"] == 0 or len(unknown) != counts["reset_unknown_bits"]:
        raise BenchError(f"the reset test gave no usable count; see {folder / 'reset_test.log'}")
    if counts["reset_unknown_input_edges"] == 0:
        raise BenchError("the reset test never drove unknown tap samples or flags after a release")

    # an output is a register too, so each bit is counted once, at its first report
    names = {}
    for name, time in unknown:
        names[name] = min(names.get(name, int(time)), int(time))
    return len(names), [(name, str(time)) for name, time in sorted(names.items(), key=lambda item: (item[1], item[0]))]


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
