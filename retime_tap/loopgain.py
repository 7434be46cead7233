# ------------------------------------------------------------------------------
# loopgain.py  stability margins of a broken loop
# ------------------------------------------------------------------------------

import math
from typing import NamedTuple

import numpy as np

from retime_tap.spice import SimulationError


class Margins(NamedTuple):
    dc_gain_db: float
    ugf_hz: float
    pm_deg: float


def margins(frequency, gain):
    """DC gain, unity-gain frequency and phase margin of a loop gain T(f) = -v(return)/v(injected).

    A negative-feedback loop has T real and positive at the lowest frequency. Where |T| crosses one
    more than once, the lowest margin of all crossings is returned with its frequency."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or frequency.size < 3 or frequency.shape != gain.shape:
        raise SimulationError("loop gain: frequency and gain must be one-dimensional and of one length")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain))):
        raise SimulationError("loop gain: the record holds a value that is not finite")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise SimulationError("loop gain: frequencies must be positive and rising")

    magnitude = np.abs(gain)
    phase = np.unwrap(np.angle(gain))
    if abs(phase[0]) > math.radians(30):
        raise SimulationError(f"loop gain: phase {math.degrees(phase[0]):.0f} deg at the lowest frequency, "
                              "so the loop is not negative feedback there")
    phase -= 2 * math.pi * round(phase[0] / (2 * math.pi))
    if magnitude[0] <= 1:
        raise SimulationError(f"loop gain: |T| is {magnitude[0]:.3g} at the lowest frequency, under one")

    # unity crossings, in log frequency
    level = np.log(magnitude)
    crossings = np.nonzero((level[:-1] > 0) & (level[1:] <= 0))[0]
    if crossings.size == 0:
        raise SimulationError("loop gain: |T| stays above one over the whole sweep")
    worst = None
    for k in crossings:
        share = level[k] / (level[k] - level[k + 1])
        ugf = math.exp(math.log(frequency[k]) + share * (math.log(frequency[k + 1]) - math.log(frequency[k])))
        pm = 180.0 + math.degrees(phase[k] + share * (phase[k + 1] - phase[k]))
        if worst is None or pm < worst[1]:
            worst = (ugf, pm)
    return Margins(20 * math.log10(magnitude[0]), worst[0], worst[1])


class Window(NamedTuple):
    dc_gain_db: float
    pm_deg: float
    ugf_min_hz: float
    ugf_max_hz: float


def worst(points):
    """Lowest DC gain, lowest phase margin and the range of unity-gain frequencies over a list of
    Margins, one for each point of a sweep."""
    points = list(points)
    if not points:
        raise SimulationError("loop gain: no point to take the worst of")
    if not all(isinstance(point, Margins) for point in points):
        raise SimulationError("loop gain: a point holds no margins")
    values = np.array(points, dtype=float)
    if not np.all(np.isfinite(values)):
        raise SimulationError("loop gain: a point holds a margin that is not finite")
    return Window(values[:, 0].min(), values[:, 2].min(), values[:, 1].min(), values[:, 1].max())


def double_injection(returned, injected, current):
    """Return ratio from a voltage and a current injection at one break (Middlebrook's double
    injection), exact whatever the impedances on the two sides.

    returned, injected: voltages of the driving side and the driven side with a 1 V series source;
    current: the current through that source, from the driven side to the driving side, with
    1 A injected into the driven side."""
    returned, injected, current = (np.asarray(x, dtype=complex) for x in (returned, injected, current))
    voltage_ratio = -returned / injected
    current_ratio = current / (1 - current)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def read_wrdata(path, columns):
    """Complex vectors from an ngspice wrdata file of complex vectors: each vector gives
    frequency, real and imaginary columns, and only the first frequency column is kept."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SimulationError(f"{path}: {error}") from None
    if data.shape[1] != 3 * columns or data.shape[0] < 3:
        raise SimulationError(f"{path}: {data.shape[1]} columns for {columns} complex vectors")
    frequency = data[:, 0]
    vectors = [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(columns)]
    return frequency, vectors
