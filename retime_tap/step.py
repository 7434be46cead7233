# ------------------------------------------------------------------------------
# step.py  phase-step responses of the loop and their agreement
# ------------------------------------------------------------------------------

from typing import NamedTuple

import numpy as np

from . import measure, model

COMPARED     = 40         # cycles compared from the step cycle on
STEP_PS      = 30.0       # reference phase step of bench loop
DRIFT_CYCLES = 16
DRIFT_LIMIT  = 0.005      # ps a cycle, over the last cycles before the step
SPAN_LIMIT   = 1.0        # ps, peak to peak over the same cycles
MODEL_CYCLES = 400        # model cycles in lock before the step


# ------------------------------------------------------------------------------
# Step error
# ------------------------------------------------------------------------------

class Agreement(NamedTuple):
    difference_pct: float
    bandwidth_pct: float
    step_error_pct: float
    transistor_hz: float
    model_hz: float


def response(name, errors_ps, cycles):
    """The first cycles of a phase error record from the step on, all of them finite."""
    errors = list(errors_ps)
    if len(errors) < cycles:
        raise ValueError(f"the {name} response has {len(errors)} cycles, {cycles} needed")
    return measure._vector(f"{name} response", errors[:cycles], cycles)


def decay_check_hz(errors_ps, lock_ps, frequency_hz):
    """Bandwidth of a decay fitted from the record's peak on with its final value at the lock.

    A cross-check beside the transfer bandwidth, never a row. Raises where one
    decay does not describe the record.
    """
    errors = measure._vector("response", errors_ps, measure.DECAY_POINTS)
    lock_ps = measure._number("lock_ps", lock_ps)
    peak = int(np.argmax(np.abs(errors - lock_ps)))
    decay = measure.decay_fit(errors[peak:], lock_ps)
    return measure.bandwidth_hz(decay.ratio, frequency_hz)


def agreement(transistor_ps, model_ps, transistor_lock_ps, model_lock_ps, frequency_hz,
              step_ps=STEP_PS, cycles=COMPARED):
    """Step and bandwidth parts of the model's error on a reference phase step, in percent.

    Both records are phase errors fb - ref - T in ps from the step cycle on,
    the cycle in which the first late ref edge arrives, and each lock is the
    mean of its own record over the locked cycles before the step. The step
    part is the largest difference of the two changes (record less its lock)
    over the compared cycles, as a share of the transistors' peak change. A
    DLL sees the step as a one-cycle error, so that peak is near beta times
    the step. The bandwidth part is |f_model - f_transistor| / f_transistor,
    both from the closed-loop transfer of the compared cycles
    (measure.step_bandwidth_hz). step_error_pct is the larger part.
    """
    cycles = measure._count("cycles", cycles)
    frequency_hz = measure._number("frequency_hz", frequency_hz, positive=True)
    transistor = response("transistor", transistor_ps, cycles)
    modelled = response("model", model_ps, cycles)
    transistor = transistor - measure._number("transistor_lock_ps", transistor_lock_ps)
    modelled = modelled - measure._number("model_lock_ps", model_lock_ps)

    peak = float(np.max(np.abs(transistor)))
    if peak == 0:
        raise ValueError("the transistor response never leaves its lock")
    difference = float(np.max(np.abs(modelled - transistor)) / peak * 100)
    transistor_hz = measure.step_bandwidth_hz(transistor, 0.0, step_ps, frequency_hz)
    model_hz = measure.step_bandwidth_hz(modelled, 0.0, step_ps, frequency_hz)
    bandwidth = abs(model_hz - transistor_hz) / transistor_hz * 100
    return Agreement(difference, bandwidth, max(difference, bandwidth), transistor_hz, model_hz)


# ------------------------------------------------------------------------------
# Transistor records
# ------------------------------------------------------------------------------

def step_errors(ref_edges, fb_edges, period, source_edge, shift):
    """fb edges, phase errors fb - ref - T in s, and the index of the step cycle.

    The step cycle is the one in which the first late ref edge arrives. Its fb
    edge was launched by the last early ref edge, so the step shows in the
    errors from the next cycle on, as in the model. The launching edges on
    both sides of the step must lie one period and the shift apart.
    """
    launch, fb = measure.paired_edges(ref_edges, fb_edges, period)
    index = int(np.searchsorted(launch, source_edge, side="right")) - 1
    if not 0 <= index < launch.size - 1:
        raise ValueError(f"no launching ref edge on both sides of the step at {source_edge * 1e9:.4f} ns")
    interval = launch[index + 1] - launch[index]
    if abs(interval - period - shift) > 0.1 * shift:
        raise ValueError(f"the ref interval at the step is {interval * 1e12:.2f} ps, "
                         f"{(period + shift) * 1e12:.2f} ps expected")
    return fb, fb - launch - period, index


def settled(name, errors_ps):
    """Drift and mean of the last cycles before the step; raises unless the loop holds lock."""
    errors = measure._vector(f"{name} errors before the step", list(errors_ps)[-DRIFT_CYCLES:], DRIFT_CYCLES)
    drift = measure.drift_ps_per_cycle(errors, DRIFT_CYCLES)
    span = float(np.ptp(errors))
    if abs(drift) >= DRIFT_LIMIT or span >= SPAN_LIMIT:
        raise ValueError(f"the {name} loop is not in lock before the step: drift {drift:.4f} ps a cycle, "
                         f"span {span:.3f} ps over {DRIFT_CYCLES} cycles")
    return drift, float(np.mean(errors))


# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------

def model_step(params, band, frequency_hz, step_s, after):
    """Phase errors of the model in lock and from the step cycle on, in ps.

    The model starts at the band's lock point, runs MODEL_CYCLES in lock, moves
    every later reference edge by step_s and runs after cycles more.
    """
    after = measure._count("after", after)
    vctrl = model.lock_vctrl(params, band, frequency_hz)
    if vctrl is None:
        raise ValueError(f"band {band} of the model does not reach one period at {frequency_hz / 1e9:.4g} GHz")
    loop = model.Loop(params, frequency_hz, vctrl=vctrl)
    before = [loop.cycle(band, False, True) for _ in range(MODEL_CYCLES)]
    loop.step_input_phase(step_s)
    later = [loop.cycle(band, False, True) for _ in range(after)]
    return np.array(before) * measure.PS, np.array(later) * measure.PS
