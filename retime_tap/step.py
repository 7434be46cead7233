# ------------------------------------------------------------------------------
# step.py  phase-step responses of the loop and their agreement
# ------------------------------------------------------------------------------

from typing import NamedTuple

import numpy as np

from . import measure, model

COMPARED     = 40         # cycles compared from the step cycle on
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


class NoDecay(ValueError):
    """A step response that is not one first-order decay from its peak on."""


class Response(NamedTuple):
    peak: int                 # index of the largest disturbance
    settled_ps: float         # final value of the decay fitted from the peak on
    deviation_ps: float       # largest distance from the settled error
    frequency_hz: float       # bandwidth of the fitted decay


def response(name, errors_ps, cycles):
    """The first cycles of a phase error record from the step on, all of them finite."""
    errors = list(errors_ps)
    if len(errors) < cycles:
        raise ValueError(f"the {name} response has {len(errors)} cycles, {cycles} needed")
    return measure._vector(f"{name} response", errors[:cycles], cycles)


def fit_response(name, errors_ps, frequency_hz):
    """Peak, settled error, peak deviation and bandwidth of one step response in ps.

    The peak is the cycle farthest from the last one. The decay from the peak
    on is fitted as e(n) = e_inf + A r^n (measure.decay_fit), e_inf is the
    settled error, and the bandwidth follows from r. On transistors the error
    builds up over a few cycles before it decays, and that build-up is judged
    by the step part, not by the fit.
    """
    errors = np.asarray(errors_ps, dtype=float)
    peak = int(np.argmax(np.abs(errors - errors[-1])))
    try:
        decay = measure.decay_fit(errors[peak:])
    except ValueError as error:
        raise NoDecay(f"the {name} response has no step decay: {error}") from None
    deviation = float(np.max(np.abs(errors - decay.final_ps)))
    return Response(peak, decay.final_ps, deviation, measure.bandwidth_hz(decay.ratio, frequency_hz))


def agreement(transistor_ps, model_ps, frequency_hz, cycles=COMPARED):
    """Step and bandwidth parts of the model's error on a reference phase step, in percent.

    Both records are phase errors fb - ref - T in ps from the step cycle on,
    the cycle in which the first late ref edge arrives. The step part is the
    largest |model - transistor| over the compared cycles, as a share of the
    transistor response's peak deviation, which is its largest distance from
    its settled error. The settled error is e_inf of the decay fit e(n) = e_inf
    + A r^n from the transistor response's peak on (fit_response). A DLL sees
    the step as a one-cycle error, so that peak is near beta times the step.
    The bandwidth part is |f_model - f_transistor| / f_transistor, both fitted
    the same way. step_error_pct is the larger part.
    """
    cycles = measure._count("cycles", cycles)
    frequency_hz = measure._number("frequency_hz", frequency_hz, positive=True)
    transistor = response("transistor", transistor_ps, cycles)
    modelled = response("model", model_ps, cycles)
    reference = fit_response("transistor", transistor, frequency_hz)
    fitted = fit_response("model", modelled, frequency_hz)

    difference = float(np.max(np.abs(modelled - transistor)) / reference.deviation_ps * 100)
    bandwidth = abs(fitted.frequency_hz - reference.frequency_hz) / reference.frequency_hz * 100
    return Agreement(difference, bandwidth, max(difference, bandwidth), reference.frequency_hz, fitted.frequency_hz)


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
