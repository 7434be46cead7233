# ------------------------------------------------------------------------------
# locktime.py  cocotb run from power-up to the lock flag
# ------------------------------------------------------------------------------

import dataclasses
import json
import os

import cocotb

import harness
from harness import ClosedLoop


@cocotb.test()
async def lock_time(dut):
    """Power-up to the lock flag; the time goes to LOCK_RESULT."""
    params = harness.parameters()
    frequency = float(os.environ["LOCK_FREQUENCY_HZ"])
    params = dataclasses.replace(params, vpre=float(os.environ["LOCK_VPRE"]))
    limit = float(os.environ["LOCK_LIMIT_S"])

    bench = ClosedLoop(dut, params, frequency)
    await bench.power_up()
    edge = await bench.until(lambda e: e.locked or e.search_fail, limit)
    result = {"frequency_hz": frequency, "vpre": params.vpre, "locked": bool(edge and edge.locked),
              "time_s": edge.time if edge else None, "band": edge.band if edge else None,
              "state": harness.STATE_NAMES[edge.state] if edge else None,
              "line_error_s": edge.line_error if edge else None,
              "trace": [[e.time, e.band, e.preset, e.arm, e.locked, e.vctrl, e.line_error] for e in bench.trace]}
    with open(os.environ["LOCK_RESULT"], "w") as file:
        json.dump(result, file)
