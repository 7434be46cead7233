# ------------------------------------------------------------------------------
# test_logic_bench.py  preset placement, results, reset count and lock time
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "logic"))
import cocotb_run  # noqa: E402
import harness  # noqa: E402
import logic  # noqa: E402
from retime_tap.model import Parameters  # noqa: E402

CASE_PARAMS = ROOT / "tests" / "cases" / "logic_params_tt.json"


def linear(vpre=0.48):
    """Every band falls linearly from 500 ps at 0.10 V to 300 ps at 0.60 V, times 1.2 per band."""
    grid = np.linspace(0.10, 0.60, 11)
    delay = {band: (500e-12 - 400e-12 * (grid - 0.10)) * 1.2 ** band for band in range(4)}
    current = np.full(grid.size, 100e-6)
    return Parameters(corner="tt", vdd=0.7, vctrl=grid, delay=delay, up=current, down=current, c_lf=600e-15,
                      reset_delay=50e-12, sampler_offset=2e-12, vpre=vpre, vlo=0.15, vhi=0.55)


# ------------------------------------------------------------------------------
# Preset placement
# ------------------------------------------------------------------------------

def test_vctrl_for_delay_known_answer():
    params = linear()
    # band 1: 600 ps at 0.10 V falling 480 ps/V, so 456 ps lies at 0.40 V
    assert harness.vctrl_for_delay(params, 1, 456e-12) == pytest.approx(0.40, abs=1e-5)
    assert harness.vctrl_for_delay(params, 0, 450e-12) == pytest.approx(0.225, abs=1e-5)


def test_vctrl_for_delay_outside_the_curve():
    params = linear()
    assert harness.vctrl_for_delay(params, 0, 250e-12) is None
    assert harness.vctrl_for_delay(params, 0, 550e-12) is None


def test_preset_at_two_periods():
    params = linear()
    # band 3 at 0.35 V is 400 ps * 1.728 = 691.2 ps, two periods of 2.8935 GHz
    frequency = 2 / 691.2e-12
    moved = harness.with_preset_periods(params, frequency, 2)
    assert moved.vpre == pytest.approx(0.35, abs=1e-5)
    assert harness.line_delay(moved, 3, moved.vpre) == pytest.approx(2 / frequency, abs=0.01e-12)
    assert params.vpre == 0.48


def test_preset_outside_the_trips_is_refused():
    params = linear()
    # band 3 reaches 850 ps only near 0.12 V, under the vlo trip
    with pytest.raises(ValueError, match="outside the trips"):
        harness.with_preset_periods(params, 2 / 850e-12, 2)
    with pytest.raises(ValueError, match="never reaches"):
        harness.with_preset_periods(params, 2 / 2e-9, 2)


# ------------------------------------------------------------------------------
# Case results
# ------------------------------------------------------------------------------

RESULTS = """<testsuites><testsuite name="cases">
<testcase name="lock_3g2" classname="cases"/>
<testcase name="above_range" classname="cases"><failure message="ended in fail_no_lock&#10;detail"/></testcase>
</testsuite></testsuites>"""


def test_case_results_lists_passes_and_misses(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS)
    assert logic.case_results(path) == {"lock_3g2": "", "above_range": "ended in fail_no_lock"}


@pytest.mark.parametrize("text", ["<testsuites><testsuite", "<testsuites></testsuites>"])
def test_case_results_garbled_fails(tmp_path, text):
    path = tmp_path / "results.xml"
    path.write_text(text)
    with pytest.raises(logic.BenchError):
        logic.case_results(path)


def test_case_results_missing_fails(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.case_results(tmp_path / "results.xml")


# ------------------------------------------------------------------------------
# Reset test
# ------------------------------------------------------------------------------

def test_reset_test_clean_design(tmp_path):
    count, names = logic.reset_unknown(tmp_path)
    assert count == 0 and names == []


def test_reset_test_counts_an_unreset_register(tmp_path):
    text = logic.RTL.read_text()
    line = "            code        <= 6'd0;\n"
    assert text.count(line) == 1
    copy = tmp_path / "dll_ctrl.sv"
    copy.write_text(text.replace(line, ""))
    count, names = logic.reset_unknown(tmp_path, copy)
    found = {name for name, _ in names}
    assert count == len(found)
    assert {f"code[{bit}]" for bit in range(6)} <= found
    assert not found & {"arm", "preset", "locked", "band[0]"}


def test_reset_test_missing_design_fails(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.reset_unknown(tmp_path, tmp_path / "none.sv")


# ------------------------------------------------------------------------------
# Lock time
# ------------------------------------------------------------------------------

def test_lock_time_bounds(tmp_path):
    frequency = 3.2e9
    record = cocotb_run.lock_run(CASE_PARAMS, frequency, folder=tmp_path)
    assert record["locked"]
    reads = record["time_s"] * frequency / 8
    # 64 reads after arming at least, and on a clk_div edge
    assert 64 < reads < 2e-6 * frequency / 8
    assert reads == pytest.approx(round(reads), abs=1e-6)
    assert cocotb_run.lock_time_s(CASE_PARAMS, frequency, None, folder=tmp_path) == pytest.approx(record["time_s"])


def test_lock_time_without_lock_raises(tmp_path):
    with pytest.raises(RuntimeError, match="no lock flag"):
        cocotb_run.lock_time_s(CASE_PARAMS, 6.4e9, None, folder=tmp_path)


def test_lock_time_missing_parameters(tmp_path):
    with pytest.raises(ValueError):
        cocotb_run.lock_time_s(tmp_path / "none.json", 3.2e9, 2)
