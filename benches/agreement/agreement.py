#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# agreement.py  model against the transistor loop on a phase step
# ------------------------------------------------------------------------------

import importlib.util
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import NamedTuple

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from retime_tap import measure, model, spice, waves  # noqa: E402


def load_bench(path, name):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


loop = load_bench("benches/loop/loop.py", "loop_bench")
blocks = load_bench("benches/model/blocks.py", "model_blocks")

FREQUENCY    = loop.FREQUENCY
PERIOD       = loop.PERIOD
STEP         = 30e-12     # input phase step, reference edges late
STEP_CYCLE   = 96         # first late edge of the clock source
AFTER        = 46         # cycles simulated from the step on
COMPARED     = 40         # cycles compared from the step on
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


def step_bandwidth_hz(errors_ps, frequency_hz):
    """Bandwidth of a step response, fitted from its largest disturbance on.

    On transistors the line follows vctrl through the bias loop, so the error
    builds up over a few cycles before it decays. The fit starts at the peak,
    as in the model bench, and the build-up counts in the step difference.
    """
    first = int(np.argmax(np.abs(errors_ps - errors_ps[-1])))
    return measure.bandwidth_hz(measure.decay_fit(errors_ps[first:]).ratio, frequency_hz)


def agreement(transistor_ps, model_ps, frequency_hz, cycles=COMPARED, step_ps=STEP * 1e12):
    """Largest model error on the step as a share of the step, and the relative bandwidth error.

    Both records are phase errors fb - ref - T in ps from the step cycle on,
    the cycle in which the first late ref edge arrives. The step error is the
    larger of the two parts, and the bandwidth part is taken relative to the
    transistor loop.
    """
    step_ps = measure._number("step_ps", step_ps, positive=True)
    transistor = response("transistor", transistor_ps, cycles)
    modelled = response("model", model_ps, cycles)
    difference = float(np.max(np.abs(modelled - transistor)) / step_ps * 100)
    transistor_hz = step_bandwidth_hz(transistor, frequency_hz)
    model_hz = step_bandwidth_hz(modelled, frequency_hz)
    bandwidth = abs(model_hz - transistor_hz) / transistor_hz * 100
    return Agreement(difference, bandwidth, max(difference, bandwidth), transistor_hz, model_hz)


# ------------------------------------------------------------------------------
# Transistor loop
# ------------------------------------------------------------------------------

def clock_source(cycles, step_cycle, shift):
    """Vck of bench loop as a PWL, with every edge from step_cycle on moved late by shift."""
    points = []
    for cycle in range(cycles + 1):
        start = cycle * PERIOD + (shift if cycle >= step_cycle else 0.0)
        points.append(f"+ {loop.exact(start)} 0 {loop.exact(start + loop.EDGE)} {{vdd}} "
                      f"{loop.exact(start + PERIOD / 2)} {{vdd}} {loop.exact(start + PERIOD / 2 + loop.EDGE)} 0")
    return ["Vck cksrc 0 pwl(", *points, "+ )"]


def step_deck(corner, band, start, wave_file):
    cycles = STEP_CYCLE + AFTER
    body = []
    for line in loop.stimulus(band):
        body += clock_source(cycles, STEP_CYCLE, STEP) if line.startswith("Vck ") else [line]
    if sum(line.startswith("Vck ") for line in body) != 1:
        raise spice.SimulationError("the loop stimulus has no single clock source Vck")

    body += start
    vectors = ["v(xdut.ref)", "v(xdut.fb)", "v(xdut.vctrl)"]
    body += [".control", f"tran {loop.STEP} {loop.exact(cycles * PERIOD)} 0 {loop.STEP}",
             waves.wrdata_control(wave_file.name, vectors), "rusage all", ".endc"]
    title = f"closed loop band {band} at {FREQUENCY / 1e9:.3f} GHz, {STEP * 1e12:.0f} ps step at cycle {STEP_CYCLE}"
    return spice.deck(corner, title, "\n".join(body), loop.LEVELS), vectors


def step_errors(ref_edges, fb_edges, period, source_edge, shift):
    """fb edges, phase errors fb - ref - T of bench loop in s, and the index of the step cycle.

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
    """Drift and span of the last cycles before the step; raises unless the loop holds lock."""
    errors = measure._vector(f"{name} errors before the step", list(errors_ps)[-DRIFT_CYCLES:], DRIFT_CYCLES)
    drift = measure.drift_ps_per_cycle(errors, DRIFT_CYCLES)
    span = float(np.ptp(errors))
    if abs(drift) >= DRIFT_LIMIT or span >= SPAN_LIMIT:
        raise ValueError(f"the {name} loop is not in lock before the step: drift {drift:.4f} ps a cycle, "
                         f"span {span:.3f} ps over {DRIFT_CYCLES} cycles")
    return drift, float(np.mean(errors))


def transistor_step(corner):
    """Band, vpre, phase errors in ps after arming and from the step cycle on, CPU seconds and time points.

    The start is that of bench loop: its preset operating point, band choice,
    release and arming.
    """
    vpre, _, band, _, start = loop.start_state(corner)

    wave_file = corner.folder / "step" / "step.txt"
    text, vectors = step_deck(corner, band, start, wave_file)
    log = spice.run(corner, "step", text)
    seconds, points = spice.usage(log)

    data = waves.read_wrdata(wave_file, vectors)
    time, half = data["time"], corner.vdd / 2
    ref = measure.crossings(time, data["v(xdut.ref)"], half, "rise")
    fb = measure.crossings(time, data["v(xdut.fb)"], half, "rise")
    falls = measure.crossings(time, data["v(xdut.ref)"], half, "fall")
    armed = falls[falls > loop.ARM_AT + loop.EDGE]
    if armed.size == 0:
        raise ValueError("no ref falling edge after arm")

    fb, errors, step = step_errors(ref, fb, PERIOD, STEP_CYCLE * PERIOD + STEP, STEP)
    before = errors[:step][fb[:step] > armed[0]] * 1e12
    return band, vpre, before, errors[step:] * 1e12, seconds, points


# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------

def model_step(params, band):
    """Phase errors of the model in lock and from the step cycle on, in ps."""
    vctrl = model.lock_vctrl(params, band, FREQUENCY)
    if vctrl is None:
        raise ValueError(f"band {band} of the model does not reach one period at {FREQUENCY / 1e9:.4g} GHz")
    loop_model = model.Loop(params, FREQUENCY, vctrl=vctrl)
    before = [loop_model.cycle(band, False, True) for _ in range(MODEL_CYCLES)]
    loop_model.step_input_phase(STEP)
    after = [loop_model.cycle(band, False, True) for _ in range(AFTER)]
    return np.array(before) * 1e12, np.array(after) * 1e12


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def show(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


def main():
    corner = spice.Corner.from_environment()
    print(f"# agreement at {FREQUENCY / 1e9:.4f} GHz, {STEP * 1e12:.0f} ps step at cycle {STEP_CYCLE}")

    # the transistor step needs nothing from the block benches, so both run at once
    with ThreadPoolExecutor(2) as pool:
        step = pool.submit(transistor_step, corner)
        params = blocks.measure_parameters(corner)
        band, vpre, transistor_before, transistor_after, seconds, points = step.result()
    params.save(corner.folder / "parameters.json")
    model_before, model_after = model_step(params, band)

    # Responses and run figures first, so a loop out of lock or a failed fit still leaves them
    show({"band": band, "frequency_ghz": FREQUENCY / 1e9, "vpre": vpre, "transistor_cpu_s": seconds,
          "transistor_points": points, "time_per_step_ms": 1e3 * seconds / points})
    for name, errors in (("transistor", transistor_after), ("model", model_after)):
        print(f"# {name} phase error from the step cycle, ps: " + " ".join(f"{e:.3f}" for e in errors[:COMPARED]))
    (corner.folder / "responses.json").write_text(json.dumps({
        "transistor_ps": [float(e) for e in transistor_after],
        "model_ps": [float(e) for e in model_after]}, indent=1) + "\n")

    transistor_drift, transistor_lock = settled("transistor", transistor_before)
    model_drift, model_lock = settled("model", model_before)
    result = agreement(transistor_after, model_after, FREQUENCY)
    show({
        "transistor_lock_error_ps": transistor_lock,
        "model_lock_error_ps": model_lock,
        "transistor_drift_ps_per_cycle": transistor_drift,
        "model_drift_ps_per_cycle": model_drift,
        "transistor_bandwidth_mhz": result.transistor_hz / 1e6,
        "model_bandwidth_mhz": result.model_hz / 1e6,
        "step_difference_pct": result.difference_pct,
        "bandwidth_difference_pct": result.bandwidth_pct,
        "step_error_pct": result.step_error_pct,
    })


if __name__ == "__main__":
    spice.bench("agreement", main)
