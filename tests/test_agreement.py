# ------------------------------------------------------------------------------
# test_agreement.py  step error, step cycle and step source of the bench
# ------------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import numpy as np
import pytest

BENCH = Path(__file__).resolve().parents[1] / "benches" / "agreement" / "agreement.py"
REFERENCE = 3.2e9
PERIOD = 1 / REFERENCE


@pytest.fixture(scope="module")
def bench():
    spec = importlib.util.spec_from_file_location("agreement_bench", BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def step_response(ratio, first=4.0, final=0.4, cycles=40):
    """The step cycle at the lock error, then a first-order decay back to it."""
    decay = final + first * ratio ** np.arange(cycles - 1)
    return np.concatenate(([final], decay))


def closed_form_hz(ratio):
    return np.arccos((4 * ratio - 1 - ratio ** 2) / (2 * ratio)) * REFERENCE / (2 * np.pi)


# ------------------------------------------------------------------------------
# Step error
# ------------------------------------------------------------------------------

def test_identical_responses_agree(bench):
    response = step_response(0.85)
    result = bench.agreement(response, response.copy(), REFERENCE)
    assert result.difference_pct == 0
    assert result.bandwidth_pct == pytest.approx(0, abs=1e-6)
    assert result.step_error_pct == pytest.approx(0, abs=1e-6)
    assert result.transistor_hz == pytest.approx(closed_form_hz(0.85), rel=1e-4)


def test_scaled_response_gives_ten_percent(bench):
    response = step_response(0.85, first=30.0, final=0.0)
    result = bench.agreement(response, 1.1 * response, REFERENCE)
    assert result.difference_pct == pytest.approx(10.0, rel=1e-9)
    assert result.bandwidth_pct == pytest.approx(0, abs=1e-4)
    assert result.step_error_pct == pytest.approx(10.0, rel=1e-4)


def test_bandwidth_part_taken_when_larger(bench):
    transistor, model = step_response(0.85), step_response(0.70)
    difference = np.max(np.abs(model - transistor)) / 30 * 100
    forward = bench.agreement(transistor, model, REFERENCE)
    backward = bench.agreement(model, transistor, REFERENCE)

    # Relative to the transistor loop, so the two orders differ
    assert forward.bandwidth_pct == pytest.approx(
        (closed_form_hz(0.70) / closed_form_hz(0.85) - 1) * 100, rel=1e-3)
    assert backward.bandwidth_pct == pytest.approx(
        (1 - closed_form_hz(0.85) / closed_form_hz(0.70)) * 100, rel=1e-3)
    for result in (forward, backward):
        assert result.difference_pct == pytest.approx(difference, rel=1e-9)
        assert result.bandwidth_pct > 5 * result.difference_pct
        assert result.step_error_pct == result.bandwidth_pct


def test_difference_part_taken_when_larger(bench):
    transistor = step_response(0.85)
    model = transistor + 6.0
    model[5] -= 0.05
    for first, second in ((transistor, model), (model, transistor)):
        result = bench.agreement(first, second, REFERENCE)
        assert result.difference_pct == pytest.approx(20.0, rel=1e-9)
        assert result.bandwidth_pct < 5
        assert result.step_error_pct == result.difference_pct


def test_decay_fitted_from_the_peak(bench):
    transistor = step_response(0.85)
    lagging = transistor.copy()
    lagging[1:] = np.concatenate(([0.4 + 0.5, 0.4 + 2.0], transistor[1:-2]))
    result = bench.agreement(transistor, lagging, REFERENCE)
    assert result.model_hz == pytest.approx(closed_form_hz(0.85), rel=1e-4)
    assert result.bandwidth_pct == pytest.approx(0, abs=1e-3)
    assert result.difference_pct == pytest.approx((4.0 - 0.5) / 30 * 100, rel=1e-9)


def test_only_the_compared_cycles_count(bench):
    transistor = np.concatenate((step_response(0.85), [50.0]))
    model = np.concatenate((step_response(0.85), [-50.0]))
    assert bench.agreement(transistor, model, REFERENCE).step_error_pct == pytest.approx(0, abs=1e-6)


def test_missing_cycles_fail(bench):
    response = step_response(0.85)
    with pytest.raises(ValueError, match="39 cycles, 40 needed"):
        bench.agreement(response, response[:39], REFERENCE)
    with pytest.raises(ValueError, match="39 cycles, 40 needed"):
        bench.agreement(list(response[:39]), response, REFERENCE)


def test_missing_edge_pair_fails(bench):
    response, model = step_response(0.85), step_response(0.85)
    model[12] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        bench.agreement(response, model, REFERENCE)


def test_response_without_decay_fails(bench):
    with pytest.raises(ValueError, match="constant"):
        bench.agreement(step_response(0.85), np.full(40, 0.4), REFERENCE)


# ------------------------------------------------------------------------------
# Step cycle and step source
# ------------------------------------------------------------------------------

def edge_trains(errors, step_at, shift=30e-12, path=80e-12):
    """ref edges with a late step from edge step_at on, and fb edges one period plus an error after each."""
    count = len(errors) + 1
    ref = np.arange(count) * PERIOD + path + np.where(np.arange(count) >= step_at, shift, 0.0)
    return ref, ref[:-1] + PERIOD + np.asarray(errors)


def test_step_cycle_and_errors(bench):
    errors = 0.4e-12 + 1e-12 * np.arange(30)
    ref, fb = edge_trains(errors, 12)
    found_fb, found, index = bench.step_errors(ref, fb, PERIOD, 12 * PERIOD + 30e-12, 30e-12)
    assert index == 11
    assert found == pytest.approx(errors, abs=1e-18)
    assert found_fb == pytest.approx(fb, abs=1e-18)

    # The fb edge of the step cycle comes just before the first late ref edge
    assert fb[index] < ref[12] < fb[index + 1]


def test_step_errors_sign(bench):
    for error in (2e-12, -2e-12):
        ref, fb = edge_trains(np.full(20, error), 12)
        _, found, _ = bench.step_errors(ref, fb, PERIOD, 12 * PERIOD + 30e-12, 30e-12)
        assert found == pytest.approx(np.full(20, error), abs=1e-18)


def test_step_not_found_fails(bench):
    ref, fb = edge_trains(np.zeros(30), 100)
    with pytest.raises(ValueError, match="ref interval at the step"):
        bench.step_errors(ref, fb, PERIOD, 12 * PERIOD + 30e-12, 30e-12)
    ref, fb = edge_trains(np.zeros(30), 12, shift=15e-12)
    with pytest.raises(ValueError, match="ref interval at the step"):
        bench.step_errors(ref, fb, PERIOD, 12 * PERIOD + 30e-12, 30e-12)
    with pytest.raises(ValueError, match="both sides"):
        bench.step_errors(ref, fb, PERIOD, 40 * PERIOD, 30e-12)


def test_clock_source_moves_edges_from_the_step(bench):
    lines = bench.clock_source(20, step_cycle=12, shift=30e-12)
    assert lines[0].startswith("Vck cksrc 0 pwl(") and lines[-1] == "+ )"
    tokens = " ".join(line[1:] for line in lines[1:-1]).split()
    assert tokens[1::2] == ["0", "{vdd}", "{vdd}", "0"] * 21
    times = np.array([float(value) for value in tokens[0::2]]).reshape(-1, 4)
    starts = times[:, 0]
    expected = np.arange(21) * bench.PERIOD + np.where(np.arange(21) >= 12, 30e-12, 0.0)
    assert starts == pytest.approx(expected, abs=1e-22)
    assert np.all(np.diff(times.ravel()) > 0)
    assert times[:, 2] - times[:, 0] == pytest.approx(np.full(21, bench.PERIOD / 2), abs=1e-22)


def test_settled_rejects_a_drifting_loop(bench):
    calm = 0.4 + 0.01 * 0.5 ** np.arange(60)
    drift, lock = bench.settled("test", calm)
    assert abs(drift) < 0.005 and lock == pytest.approx(0.4, abs=1e-3)
    with pytest.raises(ValueError, match="not in lock"):
        bench.settled("test", 0.4 + 0.01 * np.arange(60))
    with pytest.raises(ValueError, match="not in lock"):
        bench.settled("test", 0.4 + 0.8 * (-1.0) ** np.arange(60))


def test_settled_reads_only_the_last_cycles(bench):
    errors = 0.4 + 0.01 * 0.5 ** np.arange(60)
    errors[:3] = np.nan
    assert bench.settled("test", errors)[1] == pytest.approx(0.4, abs=1e-3)
    errors[-4] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        bench.settled("test", errors)
