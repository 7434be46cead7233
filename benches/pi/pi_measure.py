# ------------------------------------------------------------------------------
# pi_measure.py  interpolator step, duty and log measurements
# ------------------------------------------------------------------------------

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from retime_tap.interpolator import code_steps  # noqa: E402,F401

# Any of these in an ngspice log means the run did not finish cleanly, even
# where ngspice still exits with code 0.
FATAL = ("timestep too small", "simulation(s) aborted", "doanalyses", "fatal", "cannot open")


def read_measures(text, names):
    """Values of the named .meas results in an ngspice batch log."""
    lowered = text.lower()
    for marker in FATAL:
        if marker in lowered:
            raise ValueError(f"ngspice log reports '{marker}'")
    values = {}
    for name in names:
        if re.search(rf"error: measure\s+{re.escape(name)}\b", lowered):
            raise ValueError(f"measure {name} failed")
        found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", text, re.M | re.I)
        if not found:
            raise ValueError(f"measure {name} missing from the log")
        try:
            values[name] = float(found[-1])
        except ValueError:
            raise ValueError(f"measure {name} is not a number: {found[-1]!r}") from None
        if not np.isfinite(values[name]):
            raise ValueError(f"measure {name} is not finite")
    return values


def dnl_inl_lsb(phases, period):
    """Largest |step - LSB| and largest deviation from the best line, in LSB.

    The LSB is the mean step, which is period / codes because the wrap from
    the last code back to code 0 one period later is one of the steps.
    """
    steps = code_steps(phases, period)
    lsb = steps.mean()
    dnl = np.max(np.abs(steps - lsb)) / lsb
    error = np.concatenate(([0.0], np.cumsum(steps[:-1] - lsb)))
    inl = np.max(np.abs(error - error.mean())) / lsb
    return float(dnl), float(inl)


def duty_pct(rise, fall, period):
    """High time from a rising edge to the next falling edge, in percent of period."""
    if not period > 0:
        raise ValueError("period must be positive")
    return float(100.0 * ((fall - rise) % period) / period)
