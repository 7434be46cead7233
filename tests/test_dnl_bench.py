# ------------------------------------------------------------------------------
# test_dnl_bench.py  deck and figures of the interpolator DNL bench
# ------------------------------------------------------------------------------

import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

from retime_tap import spice

BENCH = Path(__file__).resolve().parents[1] / "benches" / "dnl" / "dnl.py"


@pytest.fixture(scope="module")
def dnl():
    spec = importlib.util.spec_from_file_location("dnl_bench", BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def deck(dnl, tmp_path_factory):
    folder = tmp_path_factory.mktemp("dnl")
    corner = spice.Corner("tt", 0.7, 25, folder / "header.sp", folder / "cells.sp", folder)
    return dnl.dnl_deck(corner, list(range(dnl.COPIES)), folder / "dnl.txt").splitlines()


def instances(lines, cell):
    return [line.split() for line in lines if line.startswith("X") and line.split()[-1] == cell]


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def test_every_tap_has_one_buffer_fed_through_the_source_impedance(dnl, deck):
    buffers = [fields for fields in instances(deck, "tapbuf") if fields[2].startswith("tap")]
    assert len(buffers) == 8 * dnl.COPIES
    driven = [fields[2] for fields in buffers]
    assert len(set(driven)) == len(driven)
    resistors = {fields[2]: fields for fields in (line.split() for line in deck if line.startswith("Rph"))}
    for fields in buffers:
        source = resistors[fields[1]]
        assert source[1] == f"ph{fields[2][3]}" and float(source[3]) == 200


def test_taps_carry_the_top_level_loads(dnl, deck):
    samplers = instances(deck, "tapsamp")
    interpolators = instances(deck, "pi")
    assert len(samplers) == len(interpolators) == dnl.COPIES
    for copy in range(dnl.COPIES):
        assert interpolators[copy][1:9] == [f"tap{k}_{copy}" for k in range(8)]
        assert samplers[copy][2:9] == [f"tap{k}_{copy}" for k in range(1, 8)]
        for k in range(8):
            assert f"Cw_tap{k}_{copy} tap{k}_{copy} 0 {{1.5f*cap_scale}}" in deck
        assert f"Cdqs_{copy} dqs_{copy} 0 {{20f*cap_scale}}" in deck


def test_phases_are_an_eighth_of_a_period_apart(dnl, deck):
    rises = []
    for k in range(8):
        line = next(line for line in deck if line.startswith(f"Vph{k} "))
        fields = re.search(r"pulse\((.*)\)", line).group(1).split()
        delay, width, period = float(fields[2]), float(fields[5]), float(fields[6])
        assert period == pytest.approx(dnl.PERIOD)
        rise = delay + dnl.EDGE / 2 + (0 if fields[0] == "0" else width + dnl.EDGE)
        rises.append(rise)
    assert np.allclose(np.diff(rises), dnl.PERIOD / 8)


def level_at(line, time):
    values = re.search(r"pwl\((.*)\)", line).group(1).split()
    times = np.array([float(value) for value in values[0::2]])
    levels = np.array([float(re.match(r"\{(\d)\*vdd\}", value).group(1)) for value in values[1::2]])
    return np.interp(time, times, levels)


def test_each_code_is_held_once_when_its_edge_is_launched(dnl, deck):
    seen = []
    for copy in range(dnl.COPIES):
        changes, launches = dnl.changes(copy), dnl.launches(copy)
        high = [next(line.split() for line in deck if line.startswith(f"Rcode{bit}_{copy} "))[1] == "vdd"
                for bit in range(3, 6)]
        for index, launch in enumerate(launches):
            assert changes[index] < launch - dnl.PERIOD / 2 and launch < changes[index + 1]
            bits = [level_at(next(line for line in deck if line.startswith(f"Vw{copy}_{bit} ")), launch)
                    for bit in range(3)]
            seen.append(sum(int(bit) << position for position, bit in enumerate(bits + high)))
    assert sorted(seen) == list(range(64))


def test_weights_change_one_bit_at_a_time(dnl):
    for before, after in zip(dnl.ORDER, dnl.ORDER[1:]):
        assert bin(before ^ after).count("1") == 1


def test_changes_come_a_quarter_period_after_tap_k(dnl):
    for copy in range(dnl.COPIES):
        offset = (dnl.changes(copy)[1:] - dnl.START - copy * dnl.PERIOD / 8) / dnl.PERIOD
        assert np.allclose(offset - np.round(offset), dnl.QUIET)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_each_copy_has_a_dqsarb_on_its_strobe(dnl, deck):
    arbiters = instances(deck, "dqsarb")
    assert len(arbiters) == dnl.COPIES
    lines = [line.split() for line in deck]
    for copy, fields in enumerate(arbiters):
        assert fields[1:7] == [f"ref_{copy}", f"dqs_{copy}", f"fb_{copy}", f"cal_en_{copy}", f"clk_div_{copy}",
                               f"samp_dqs_{copy}"]
        assert [f"Xtb_ref_{copy}", f"ref_in_{copy}", f"ref_{copy}", "vdd", "0", "tapbuf"] in lines
        assert [f"Rref_{copy}", "ph0", f"ref_in_{copy}", "200"] in lines
        assert [f"Ren_{copy}", "vdd", f"cal_en_{copy}", dnl.CODE_R] in lines


def synthetic_decisions(dnl, delay, shift=None):
    """1 where the strobe of synthetic_edges rises in the half period before a tap 0 edge."""
    shift = np.zeros(64) if shift is None else shift
    phases = (np.arange(64) * dnl.LSB + delay + shift) % dnl.PERIOD
    decisions = (phases > dnl.PERIOD / 2).astype(int)
    return {copy: [decisions[copy * len(dnl.ORDER) + weight] for weight in dnl.ORDER] for copy in range(dnl.COPIES)}


def synthetic_edges(dnl, delay, shift=None, settling=0.0):
    """Edges of copies whose strobe lies delay after its code's ideal phase, with shift[code] added."""
    shift = np.zeros(64) if shift is None else shift
    edges = {}
    for copy in range(dnl.COPIES):
        codes = [copy * len(dnl.ORDER) + weight for weight in dnl.ORDER]
        read = dnl.launches(copy) + dnl.START + np.array([code * dnl.LSB + shift[code] for code in codes]) \
            - (dnl.START + copy * dnl.PERIOD / 8) + delay
        taps = dnl.START + np.arange(30) * dnl.PERIOD
        edges[copy] = (read, np.array([0.0, settling]), taps)
    return edges


def test_ideal_codes_give_the_insertion_delay_only(dnl):
    found = dnl.figures(synthetic_edges(dnl, 60e-12), synthetic_decisions(dnl, 60e-12))
    assert found["dnl_lsb"] < 1e-6 and found["inl_lsb"] < 1e-6
    assert found["code16_raw_share"] == pytest.approx(0.25 + 60e-12 / dnl.PERIOD)
    assert found["code16_raw_error_lsb"] == pytest.approx(60e-12 / dnl.LSB)
    assert found["offset"] == 52 and found["half_codes"] == 32
    calibrated = (4 * dnl.LSB + 60e-12) / dnl.PERIOD
    assert found["code16_signed_error_lsb"] == pytest.approx((calibrated - 0.25) * 64)
    assert found["code16_error_lsb"] == pytest.approx(abs(found["code16_signed_error_lsb"]))
    assert found["code16_from_code0_lsb"] == pytest.approx(0.0, abs=1e-6)
    assert found["code0_delay_ps"] == pytest.approx(60.0)


@pytest.mark.parametrize("code", [7, 8, 63, 2, 4])
def test_a_late_code_at_any_place_of_the_order(dnl, code):
    shift = np.zeros(64)
    shift[code] = 0.3 * dnl.LSB
    found = dnl.figures(synthetic_edges(dnl, 40e-12, shift), synthetic_decisions(dnl, 40e-12))
    assert found["dnl_lsb"] == pytest.approx(0.3)


def test_a_copy_out_of_place_is_seen(dnl):
    shift = np.zeros(64)
    shift[24:32] = 0.7 * dnl.LSB
    found = dnl.figures(synthetic_edges(dnl, 40e-12, shift), synthetic_decisions(dnl, 40e-12))
    assert found["dnl_lsb"] == pytest.approx(0.7)


@pytest.mark.parametrize("settling", [0.2e-12, -0.3e-12])
def test_settling_is_the_largest_magnitude(dnl, settling):
    found = dnl.figures(synthetic_edges(dnl, 40e-12, settling=settling), synthetic_decisions(dnl, 40e-12))
    assert found["settling_lsb"] == pytest.approx(abs(settling) / dnl.LSB)


def test_copy_edges_read_the_launched_edge_and_its_settling(dnl):
    tap = dnl.START + 3 * dnl.PERIOD / 8
    strobe = tap + np.arange(40) * dnl.PERIOD + 150e-12
    read_cycles = np.round((dnl.launches(3) - tap) / dnl.PERIOD).astype(int)
    strobe[read_cycles[2]] += 0.7e-12
    strobe[read_cycles[-1] - 1] += 0.4e-12
    read, settling = dnl.copy_edges(strobe, 3)
    expected = np.full(read.size, 150e-12)
    expected[2] += 0.7e-12
    assert np.allclose(read - dnl.launches(3), expected, atol=1e-15)
    assert settling[0] == pytest.approx(0.0, abs=1e-15)
    assert settling[1] == pytest.approx(-0.4e-12)


def test_copy_edges_fail_on_a_missing_edge(dnl):
    strobe = dnl.START + np.arange(12) * dnl.PERIOD + 150e-12
    with pytest.raises(ValueError, match="no edge"):
        dnl.copy_edges(strobe, 0)


# ------------------------------------------------------------------------------
# dqsarb
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("delay", [10e-12, 150e-12, 300e-12])
def test_calibrated_code16_lies_within_one_lsb_of_a_quarter(dnl, delay):
    found = dnl.figures(synthetic_edges(dnl, delay), synthetic_decisions(dnl, delay))
    assert found["code16_error_lsb"] <= 1.0
    assert found["code16_raw_error_lsb"] == pytest.approx(
        abs(((delay / dnl.PERIOD + 0.5) % 1.0 - 0.5) * 64))


def test_figures_fail_without_a_calibration(dnl):
    decided = {copy: [0] * len(dnl.ORDER) for copy in range(dnl.COPIES)}
    with pytest.raises(ValueError, match="no offset"):
        dnl.figures(synthetic_edges(dnl, 40e-12), decided)


def test_decision_skew_known_answer(dnl):
    delays = np.arange(-4e-12, 4.01e-12, 1e-12)
    assert dnl.decision_skew(delays, delays > -2.5e-12) == pytest.approx(3e-12)
    assert dnl.decision_skew(delays, delays > 1.5e-12) == pytest.approx(-1e-12)


@pytest.mark.parametrize("ref_first", [[0, 0, 0, 0, 0], [1, 1, 1, 1, 1], [1, 1, 0, 0, 0], [0, 1, 0, 1, 1],
                                       [0, 1, 1, 1]])
def test_decision_skew_refuses_what_is_not_one_change(dnl, ref_first):
    with pytest.raises(ValueError):
        dnl.decision_skew(np.arange(5) * 1e-12, ref_first)


def test_copy_decisions_known_answer(dnl):
    time = np.linspace(0, 4e-9, 4001)
    decision = np.where((time > 1e-9) & (time < 2e-9), 0.7, 0.0)
    read = np.array([0.6e-9, 1.2e-9 - dnl.PERIOD / 2, 2.5e-9])
    assert dnl.copy_decisions(time, decision, read, 0.7).tolist() == [1, 0, 1]


def test_copy_decisions_fail_on_an_unsettled_or_missing_read(dnl):
    time = np.linspace(0, 4e-9, 4001)
    with pytest.raises(ValueError):
        dnl.copy_decisions(time, np.full(time.size, 0.35), np.array([1e-9]), 0.7)
    with pytest.raises(ValueError):
        dnl.copy_decisions(time, np.zeros(time.size), np.array([3.9e-9]), 0.7)
