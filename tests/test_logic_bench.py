# ------------------------------------------------------------------------------
# test_logic_bench.py  preset placement, results, reset test, traces and lock time
# ------------------------------------------------------------------------------

import dataclasses
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "logic"))
import cocotb_run  # noqa: E402
import harness  # noqa: E402
import logic  # noqa: E402
from retime_tap.model import Parameters, tap_word  # noqa: E402

CASE_PARAMS = ROOT / "tests" / "cases" / "logic_params_tt.json"


def linear(vpre=0.48, ratio=1.2, up=100e-6, down=100e-6):
    """Every band falls linearly from 500 ps at 0.10 V to 300 ps at 0.60 V, times ratio per band."""
    grid = np.linspace(0.10, 0.60, 11)
    delay = {band: (500e-12 - 400e-12 * (grid - 0.10)) * ratio ** band for band in range(4)}
    return Parameters(corner="tt", vdd=0.7, vctrl=grid, delay=delay, up=np.full(grid.size, up),
                      down=np.full(grid.size, down), c_lf=600e-15, reset_delay=50e-12, sampler_offset=2e-12,
                      vpre=vpre, vlo=0.15, vhi=0.55)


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


def test_above_range_period_known_answer():
    params = linear()
    # band 0 348 ps and band 3 601.344 ps at 0.48 V: midway between 601.344 / 2.5 and 348 * 7 / 8
    period = harness.above_range_period(params)
    assert period == pytest.approx(272.5188e-12, abs=0.001e-12)
    assert harness.line_delay(params, 0, params.vpre) / period > 8 / 7
    assert harness.line_delay(params, 3, params.vpre) / period < 2.5


def test_above_range_period_refused_where_band_3_passes_5t2():
    # 1.35 cubed is 2.46, beyond 2.5 * 7 / 8
    with pytest.raises(ValueError, match="5T/2"):
        harness.above_range_period(linear(ratio=1.35))


def test_beyond_reach_period_known_answer():
    params = linear()
    # band 1 at vhi 0.55 V: 320 ps * 1.2
    assert harness.beyond_reach_period(params, 1, 0.9) == pytest.approx(345.6e-12, abs=1e-16)
    assert harness.beyond_reach_period(params, 3, 0.5) == pytest.approx(276.48e-12, abs=1e-16)
    for fraction in (0, 1, -0.5, float("nan")):
        with pytest.raises(ValueError):
            harness.beyond_reach_period(params, 1, fraction)


def test_scaled_pump_scales_each_current_on_its_own():
    params = linear(up=100e-6, down=80e-6)
    weak = harness.scaled_pump(params, 1e-3)
    for band in range(4):
        up, down = weak.pump(band)
        assert up == pytest.approx(np.full(11, 100e-9)) and down == pytest.approx(np.full(11, 80e-9))
    assert params.pump(0)[0][0] == pytest.approx(100e-6)
    assert weak.delay[2] == pytest.approx(params.delay[2]) and weak.vpre == params.vpre


def test_scaled_pump_by_band():
    params = linear()
    params = dataclasses.replace(params, up={band: np.full(11, (band + 1) * 10e-6) for band in range(4)})
    weak = harness.scaled_pump(params, 0.5)
    assert weak.pump(3)[0] == pytest.approx(np.full(11, 20e-6))
    assert weak.pump(0)[0] == pytest.approx(np.full(11, 5e-6))
    assert weak.pump(1)[1] == pytest.approx(np.full(11, 50e-6))
    for scale in (0, -1, float("nan")):
        with pytest.raises(ValueError):
            harness.scaled_pump(params, scale)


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
    line = "            code <= 6'd0;\n"
    assert text.count(line) == 1
    copy = tmp_path / "dll_ctrl.sv"
    copy.write_text(text.replace(line, ""))
    count, names = logic.reset_unknown(tmp_path, copy)
    found = {name for name, _ in names}
    assert count == len(found)
    assert {f"code[{bit}]" for bit in range(6)} <= found
    assert not found & {"arm", "preset", "locked", "band[0]"}


def mutated(tmp_path, old, new):
    text = logic.RTL.read_text()
    assert text.count(old) == 1
    copy = tmp_path / "dll_ctrl.sv"
    copy.write_text(text.replace(old, new))
    return copy


def test_reset_test_counts_an_unreset_internal_register(tmp_path):
    # near_votes is cleared before every vote, so no output ever shows it
    text = "            near_votes  <= '0;\n            far_votes"
    copy = mutated(tmp_path, text, "            far_votes")
    count, names = logic.reset_unknown(tmp_path, copy)
    assert count == 4
    assert {name for name, _ in names} == {f"near_votes[{bit}]" for bit in range(4)}


def test_reset_test_counts_a_register_fed_unknown_tap_samples(tmp_path):
    # votes taken while the preset settles, when the tap samples are still unknown
    settle = ("                            count <= count + 1'b1;\n"
              "                        end\n                    end\n")
    voting = ("                            count      <= count + 1'b1;\n"
              "                            near_votes <= near_total;\n"
              "                        end\n                    end\n")
    copy = mutated(tmp_path, settle + "\n                    // majority", voting + "\n                    // majority")
    count, names = logic.reset_unknown(tmp_path, copy)
    assert count == 4
    assert {name for name, _ in names} == {f"near_votes[{bit}]" for bit in range(4)}


def test_reset_test_counts_flag_synchronisers_fed_unknown_flags(tmp_path):
    copy = mutated(tmp_path, "        end else if (preset) begin\n            vlo_sync <= 2'b00;\n"
                             "            vhi_sync <= 2'b00;\n", "")
    count, names = logic.reset_unknown(tmp_path, copy)
    found = {name for name, _ in names}
    assert count == 4
    assert found == {"vlo_sync[0]", "vlo_sync[1]", "vhi_sync[0]", "vhi_sync[1]"}


def test_reset_test_missing_design_fails(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.reset_unknown(tmp_path, tmp_path / "none.sv")


def test_reset_test_garbled_design_fails(tmp_path):
    copy = tmp_path / "dll_ctrl.sv"
    copy.write_text(logic.RTL.read_text()[:2000])
    with pytest.raises(logic.BenchError):
        logic.reset_unknown(tmp_path, copy)


# ------------------------------------------------------------------------------
# Register list
# ------------------------------------------------------------------------------

SMALL = """module dll_ctrl (input logic clk, input logic rst_n, input logic [1:0] d, output logic q);
    logic [3:2] held;
    logic       alias_bit;
    assign alias_bit = held[3];
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) held <= '0;
        else        held <= d;
    always_ff @(posedge clk) q <= alias_bit;
endmodule
"""


def test_register_bits_known_answer(tmp_path):
    rtl = tmp_path / "small.sv"
    rtl.write_text(SMALL)
    assert logic.register_bits(rtl, tmp_path) == ["held[2]", "held[3]", "q"]


def test_register_bits_of_the_design(tmp_path):
    bits = logic.register_bits(logic.RTL, tmp_path)
    assert len(bits) == len(set(bits))
    assert {"state[2]", "near_votes[0]", "vlo_sync[1]", "reset_sync[1]", "loss_of_lock", "rdata[7]"} <= set(bits)
    assert "reset_n" not in bits and "flag_low" not in bits


def test_register_bits_without_registers_fails(tmp_path):
    rtl = tmp_path / "small.sv"
    rtl.write_text("module dll_ctrl (input logic a, output logic b);\n    assign b = a;\nendmodule\n")
    with pytest.raises(logic.BenchError, match="no registers"):
        logic.register_bits(rtl, tmp_path)


def test_register_bits_garbled_fails(tmp_path):
    rtl = tmp_path / "small.sv"
    rtl.write_text(SMALL[:120])
    with pytest.raises(logic.BenchError):
        logic.register_bits(rtl, tmp_path)


# ------------------------------------------------------------------------------
# Trace checks
# ------------------------------------------------------------------------------

def edge(index, locked, loss_of_lock):
    return harness.Edge(index, 0.0, 2, 0, 1, locked, loss_of_lock, 0, 4, 0, 0, False, False, 0.4, 0.0)


def test_silent_exits_known_answer():
    flags = [(0, 0), (1, 0), (1, 0), (0, 0), (0, 0), (1, 0), (0, 1), (1, 1), (0, 1)]
    trace = [edge(k, *pair) for k, pair in enumerate(flags)]
    assert [e.index for e in harness.silent_exits(trace)] == [3]
    # the same falls the other way round: only the one without loss_of_lock counts
    flags = [(1, 0), (0, 1), (1, 0), (0, 0)]
    trace = [edge(k, *pair) for k, pair in enumerate(flags)]
    assert [e.index for e in harness.silent_exits(trace)] == [3]
    assert harness.silent_exits([]) == []


def test_reads_one_long_from_the_taps():
    period = 1.0
    for line, long in ((1.05, True), (1.12, True), (0.95, False), (1.2, False), (0.7, False), (2.0, False)):
        word = tap_word(line * period, period, 1e-6)
        assert harness.reads_one_long(word) == long, (line, f"{word:08b}")
    assert harness.reads_one_long(0b11100000)
    assert not harness.reads_one_long(0b11100001)
    assert not harness.reads_one_long(0b11100010)
    assert not harness.reads_one_long(0b01100000)


def test_reads_one_period_from_the_taps():
    period = 1.0
    for line, one in ((0.85, True), (1.1, True), (0.75, False), (1.2, False), (1.9, False), (0.4, False)):
        word = tap_word(line * period, period, 1e-6)
        assert harness.reads_one_period(word) == one, (line, f"{word:08b}")
    assert harness.reads_one_period(0b11100001) and harness.reads_one_period(0b11110000)
    assert not harness.reads_one_period(0b11100100)
    assert not harness.reads_one_period(0b01100000)


def words(sequence):
    return [harness.Edge(k, 0.0, 2, 0, 1, 1, 0, 0, 4, 0, word, False, False, 0.4, 0.0)
            for k, word in enumerate(sequence)]


def test_bad_reads_known_answer():
    good, bad = 0b11100001, 0b10011001
    assert harness.bad_reads(words([good, bad, bad, good, bad, bad, bad, good])) == (5, 3)
    # the same runs the other way round
    assert harness.bad_reads(words([good, bad, bad, bad, good, bad, bad, good])) == (5, 3)
    assert harness.bad_reads(words([bad] * 4)) == (4, 4)
    assert harness.bad_reads(words([good] * 4)) == (0, 0)
    assert harness.bad_reads([]) == (0, 0)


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
