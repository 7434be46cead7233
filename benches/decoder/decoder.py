#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# decoder.py  tap word decoder of dll_ctrl over every line
# ------------------------------------------------------------------------------

import json
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LOGIC = ROOT / "benches" / "logic"
sys.path[:0] = [str(ROOT), str(LOGIC)]
from retime_tap import spice  # noqa: E402

RTL    = ROOT / "rtl" / "dll_ctrl.sv"
TOP    = "dll_ctrl"
CASES  = "cases"
CASE   = "decoder_sweep"
RESULT = "decoder.json"


def sweep(folder, rtl=RTL):
    """The decoder sweep case of the logic bench in Icarus; its record of words and misreads."""
    from cocotb_tools.runner import get_runner

    result = folder / RESULT
    result.unlink(missing_ok=True)
    log = folder / "decoder.log"
    runner = get_runner("icarus")
    try:
        runner.build(sources=[rtl], hdl_toplevel=TOP, build_dir=folder / "sim_build", timescale=("1ps", "1ps"),
                     log_file=folder / "build.log", always=True)
        # the case fails where it misreads, and the bench still reads its count
        runner.test(test_module=CASES, hdl_toplevel=TOP, build_dir=folder / "sim_build", test_dir=folder,
                    results_xml=str(folder / "results.xml"), log_file=log, testcase=CASE,
                    extra_env={"DECODER_RESULT": str(result)})
    except SystemExit as stop:
        raise spice.SimulationError(f"the cocotb run stopped (exit {stop.code}); see {log}") from None
    except subprocess.CalledProcessError as error:
        raise spice.SimulationError(f"the Icarus build failed ({error}); see {folder / 'build.log'}") from None
    return read_result(result)


def read_result(path):
    """words and misreads from the sweep's record; a missing or garbled record fails."""
    try:
        record = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise spice.SimulationError(f"the decoder sweep wrote no readable record ({error})") from None
    if not isinstance(record, dict):
        raise spice.SimulationError(f"{path} holds no record of the sweep")
    words, misreads = record.get("words"), record.get("misreads")
    if not isinstance(words, int) or not isinstance(misreads, int) or words <= 0 or not 0 <= misreads <= words:
        raise spice.SimulationError(f"{path} gives no count of words and misreads")
    return record


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "decoder").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    record = sweep(folder)
    for text in record.get("first", []):
        print(f"# misread: {text}")
    print(f"words = {record['words']}")
    print(f"misreads = {record['misreads']}")


if __name__ == "__main__":
    spice.bench("decoder", main)
