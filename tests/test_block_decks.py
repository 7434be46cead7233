# ------------------------------------------------------------------------------
# test_block_decks.py  decks a bench leaves out, their stand-ins and part CPU
# ------------------------------------------------------------------------------

import dataclasses
import importlib.util
import inspect
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "benches" / "model"), str(ROOT / "benches" / "bandwidth"), str(ROOT)]
import bandwidth  # noqa: E402
import blocks  # noqa: E402
from retime_tap import model, spice, step  # noqa: E402

CASE_PARAMS = ROOT / "tests" / "cases" / "logic_params_tt.json"


def log(seconds):
    text = spice.Log("x = 1\n")
    text.cpu_s = seconds
    return text


# ------------------------------------------------------------------------------
# Decks left out
# ------------------------------------------------------------------------------

def test_no_deck_is_left_out_by_default():
    assert blocks.skipped_decks({}) == set()


def test_a_deck_is_left_out_when_all_its_parameters_are_given():
    given = {"sampler_offset": 0.0, "vpre": 0.35, "vlo": 0.2, "vhi": 0.5, "preset_ohms": 5e3}
    assert blocks.skipped_decks(given) == {"sampler", "window"}
    pfd = {"reset_delay": 0.0, "width_extra": 1.2e-12, "width_span": 10e-12}
    assert blocks.skipped_decks(pfd) == {"pfd"}


@pytest.mark.parametrize("given, message", [
    ({"vpre": 0.35}, "window"),
    ({"vpre": 0.35, "vlo": 0.2, "vhi": 0.5}, "window"),
    ({"reset_delay": 0.0}, "pfd"),
    ({"c_lf": 4.5e-13}, "not"),
    ({"delay": 1.0}, "not"),
])
def test_a_part_of_a_deck_or_a_measured_parameter_cannot_be_given(given, message):
    with pytest.raises(ValueError, match=message):
        blocks.skipped_decks(given)


def test_measure_blocks_refuses_a_partial_deck_before_any_run(tmp_path):
    corner = spice.Corner("tt", 0.7, 25.0, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    with pytest.raises(ValueError, match="window"):
        blocks.measure_blocks(corner, (3,), given={"vpre": 0.35})
    assert not any(tmp_path.iterdir())


# ------------------------------------------------------------------------------
# CPU of the deck groups
# ------------------------------------------------------------------------------

def test_part_cpu_sums_each_group():
    logs = {"line_b3_2000": log(10.0), "line_b3_2375": log(12.5), "pump": log(4.0), "pump_kick_b1": log(40.0),
            "bias_step_b1": log(45.0), "pfd": log(14.0), "window": log(11.0),
            "sampler": log(150.0)}
    assert blocks.part_cpu(logs) == {"line": 22.5, "pump": 4.0, "kick": 40.0, "bias_step": 45.0, "pfd": 14.0,
                                     "window": 11.0, "sampler": 150.0}


def test_part_cpu_refuses_an_unknown_run():
    with pytest.raises(ValueError, match="pumps"):
        blocks.part_cpu({"pumps": log(1.0)})


# ------------------------------------------------------------------------------
# Stand-ins that the model's step and bandwidth never read
# ------------------------------------------------------------------------------

def moved(params):
    """The parameter set with every stand-in field moved well away."""
    return dataclasses.replace(params, sampler_offset=params.sampler_offset + 20e-12, vpre=params.vpre - 0.1,
                               vlo=params.vlo - 0.05, vhi=params.vhi + 0.05, preset_ohms=3 * params.preset_ohms)


def test_bandwidth_does_not_read_its_stand_ins():
    params = model.Parameters.load(CASE_PARAMS)
    found = model.bandwidth_hz(params, 2.5e9, 3)
    assert model.bandwidth_hz(moved(params), 2.5e9, 3) == found
    given = dataclasses.replace(params, **bandwidth.stand_ins(params.vdd))
    assert model.bandwidth_hz(given, 2.5e9, 3) == found
    assert blocks.skipped_decks(bandwidth.stand_ins(params.vdd)) == {"sampler", "window"}


def test_bandwidth_follows_the_pump():
    params = model.Parameters.load(CASE_PARAMS)
    halved = dataclasses.replace(params, up=params.up * 0.5 if isinstance(params.up, np.ndarray) else
                                 {band: curve * 0.5 for band, curve in params.up.items()},
                                 down=params.down * 0.5 if isinstance(params.down, np.ndarray) else
                                 {band: curve * 0.5 for band, curve in params.down.items()})
    ratio = model.bandwidth_hz(halved, 2.5e9, 3) / model.bandwidth_hz(params, 2.5e9, 3)
    assert 0.4 < ratio < 0.6


def test_step_does_not_read_its_stand_ins():
    params = model.Parameters.load(CASE_PARAMS)
    before, after = step.model_step(params, 3, 2.5e9, 30e-12, 20)
    again = step.model_step(moved(params), 3, 2.5e9, 30e-12, 20)
    assert np.array_equal(before, again[0]) and np.array_equal(after, again[1])


def test_slowest_input_of_each_corner():
    assert bandwidth.slowest_input("tt") == (2.5e9, 3)
    assert bandwidth.slowest_input("ss") == (2.4e9, 2)
    with pytest.raises(ValueError, match="corner"):
        bandwidth.slowest_input("sf")


def test_loop_leaves_out_the_sampler_and_window_decks_and_keeps_the_pfd(monkeypatch):
    monkeypatch.delenv("LOOP_FREQUENCY_HZ", raising=False)
    spec = importlib.util.spec_from_file_location("loop_stand_ins", ROOT / "benches" / "loop" / "loop.py")
    loop = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(loop)
    given = loop.step_stand_ins(spice.Corner("tt", 0.7, 25.0, Path("h"), Path("n"), Path("f")), 0.337)
    assert blocks.skipped_decks(given) == {"sampler", "window"}
    assert given["vpre"] == 0.337 and given["vlo"] < given["vpre"] < given["vhi"]


def test_grid_kick_input_and_band_are_named_when_given(tmp_path):
    # a positional input frequency once landed on the grid's point count
    corner = spice.Corner("tt", 0.7, 25.0, tmp_path / "h", tmp_path / "n", tmp_path)
    with pytest.raises(TypeError):
        blocks.measure_blocks(corner, (3,), 1, {}, 3.2e9)
    kinds = inspect.signature(blocks.measure_blocks).parameters
    assert all(kinds[name].kind is inspect.Parameter.KEYWORD_ONLY for name in ("inside", "frequency", "kick_band"))


# ------------------------------------------------------------------------------
# Coarse grid of the logic bench
# ------------------------------------------------------------------------------

def test_logic_grid_is_every_other_point_of_the_model_grid():
    sys.path.insert(0, str(ROOT / "benches" / "logic"))
    import logic
    for vdd in (0.665, 0.7, 0.735):
        fine, coarse = blocks.control_grid(vdd), blocks.control_grid(vdd, logic.LINE_POINTS)
        assert coarse.size == 6 and fine.size == 10
        assert np.allclose(coarse, np.append(fine[:-1][::2], fine[-1]))
        assert coarse[0] == pytest.approx(blocks.WINDOW) and coarse[-2] == pytest.approx(vdd - blocks.WINDOW)
