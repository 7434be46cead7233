# ------------------------------------------------------------------------------
# cocotb_run.py  lock time of dll_ctrl closing the loop model
# ------------------------------------------------------------------------------

import json
import math
import sys
import tempfile
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
for path in (str(HERE), str(ROOT)):
    if path not in sys.path:
        sys.path.insert(0, path)
from cocotb_tools.runner import get_runner  # noqa: E402
from harness import with_preset_periods  # noqa: E402
from retime_tap.model import Parameters  # noqa: E402

RTL     = ROOT / "rtl" / "dll_ctrl.sv"
TOP     = "dll_ctrl"
LIMIT_S = 20e-6


def lock_run(params_json_path, frequency_hz, start_preset_periods=None, folder=None, limit_s=LIMIT_S):
    """dll_ctrl in Icarus around the model from power-up (vctrl at 0 V) to the lock flag.

    With start_preset_periods, the preset level is moved so that band 3, where
    the search starts, is that many periods long at the preset. A ValueError
    says where that cannot be done between the window trips. Returns the run's
    record: locked, time_s, band, state and the trace of clk_div edges.
    """
    params_path = Path(params_json_path).resolve()
    params = Parameters.load(params_path)
    if not frequency_hz > 0 or not math.isfinite(frequency_hz):
        raise ValueError(f"frequency_hz must be positive, got {frequency_hz!r}")
    if start_preset_periods is not None:
        params = with_preset_periods(params, frequency_hz, start_preset_periods)
    folder = Path(folder or tempfile.mkdtemp(prefix="lock_time_")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    result = folder / "lock_time.json"
    result.unlink(missing_ok=True)

    env = {"LOGIC_PARAMS": str(params_path), "LOCK_FREQUENCY_HZ": repr(float(frequency_hz)),
           "LOCK_VPRE": repr(params.vpre),
           "LOCK_LIMIT_S": repr(float(limit_s)), "LOCK_RESULT": str(result)}
    runner = get_runner("icarus")
    try:
        runner.build(sources=[RTL], hdl_toplevel=TOP, build_dir=folder / "sim_build", timescale=("1ps", "1ps"),
                     log_file=folder / "build.log")
        runner.test(test_module="locktime", hdl_toplevel=TOP, build_dir=folder / "sim_build", test_dir=folder,
                    results_xml=str(folder / "results.xml"), log_file=folder / "lock_time.log", extra_env=env)
    except SystemExit as stop:
        raise RuntimeError(f"the cocotb lock run stopped (exit {stop.code}); see {folder / 'lock_time.log'}") from None
    try:
        return json.loads(result.read_text())
    except (OSError, ValueError):
        raise RuntimeError(f"the cocotb lock run wrote no result; see {folder / 'lock_time.log'}") from None


def lock_time_s(params_json_path, frequency_hz, start_preset_periods, folder=None):
    """Time from power-up to the lock flag, s; raises when the flag never rises."""
    record = lock_run(params_json_path, frequency_hz, start_preset_periods, folder)
    if not record["locked"]:
        raise RuntimeError(f"no lock flag at {frequency_hz / 1e9:.4g} GHz within {LIMIT_S * 1e6:g} us "
                           f"(state {record['state']})")
    return record["time_s"]
