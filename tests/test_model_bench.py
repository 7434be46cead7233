# ------------------------------------------------------------------------------
# test_model_bench.py  lock margin, bias fixture and bands of bench model
# ------------------------------------------------------------------------------

import importlib.util
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "benches" / "model"), str(ROOT)]
spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)
blocks = bench.blocks
bias_step = bench.bias_step
from retime_tap import model, spice  # noqa: E402

PARAMS = SimpleNamespace(vdd=0.7)


def row(frequency, vctrl):
    return (frequency, 1, vctrl, 60e6)


def test_margin_near_the_top():
    margin, frequency = bench.lock_margin(PARAMS, [row(3.2e9, 0.35), row(2.4e9, 0.47)])
    assert margin == pytest.approx(0.03)
    assert frequency == 2.4e9


def test_margin_near_the_bottom_in_both_orders():
    rows = [row(3.2e9, 0.24), row(2.4e9, 0.44)]
    for ordered in (rows, rows[::-1]):
        margin, frequency = bench.lock_margin(PARAMS, ordered)
        assert margin == pytest.approx(0.04)
        assert frequency == 3.2e9


def test_lock_point_outside_the_window_is_negative():
    margin, _ = bench.lock_margin(PARAMS, [row(3.2e9, 0.52), row(2.4e9, 0.30)])
    assert margin == pytest.approx(-0.02)


def test_empty_scan_fails():
    with pytest.raises(ValueError):
        bench.lock_margin(PARAMS, [])


# ------------------------------------------------------------------------------
# Starve gates of the line on the bias nets
# ------------------------------------------------------------------------------

STAGE = """.subckt dstage in out vbn vbp band_t0 band_t1 band_t2 vdd vss
Npa1 pa1 vbp vdd vdd pmos_lvt l=20n nfin=32 asej={32*9.2e-16}
Npb1 sp1 vbp pa1 vdd pmos_lvt l=20n nfin=30
Npi1 mid in sp1 vdd pmos_lvt l=20n nfin=6
Nni1 mid in sn1 vss nmos_lvt l=20n nfin=4
Nnb1 sn1 vbn nb1 vss nmos_lvt l=20n nfin=16
Nnc1 nb1 vbn na1 vss nmos_lvt l=20n nfin=16
Nna1 na1 vbn vss vss nmos_lvt l=20n nfin=12
Nsw0m bm0 band_t0 vss vss nmos_lvt l=20n nfin=2
.ends
"""

LINE = """.subckt dline in vbn vbp band0 band1 ref fb vdd vss
xs0 in  s0  vbn vbp bt0 bt1 bt2 vdd vss dstage
xs1 s0  s1  vbn vbp bt0 bt1 bt2 vdd vss dstage
xs2 s1  s2  vbn vbp bt0 bt1 bt2 vdd vss dstage   $ dummy
xb0a s0 ref  vdd vss tapbuf
.ends dline
"""

SECOND_HALF = """Nnb2 sn2 vbn na2 vss nmos_lvt l=20n nfin=16
Nna2 na2 vbn vss vss nmos_lvt l=20n nfin=16
.ends
"""

RING = """Nring1 ra vbn rb vss nmos_lvt l=20n nfin=2
Nring2 rb vbn ra vss nmos_lvt l=20n nfin=2
.ends
"""


def test_starve_gates_known_count():
    gates = blocks.starve_gates(STAGE, LINE)
    assert gates == {"vbn": (3 * 44, "20n", 3), "vbp": (3 * 62, "20n", 2)}
    assert gates["vbn"].depth == 3


def test_starve_gates_count_only_stages_on_the_bias_nets():
    other = LINE.replace("xs2 s1  s2  vbn vbp", "xs2 s1  s2  vbn spare")
    assert blocks.starve_gates(STAGE, other) == {"vbn": (3 * 44, "20n", 3), "vbp": (2 * 62, "20n", 2)}
    spare = ".subckt spare a b\nN1 a vbn b b nmos_lvt l=20n nfin=99\n.ends\n"
    assert blocks.starve_gates(spare + STAGE, LINE)["vbn"] == (132, "20n", 3)


@pytest.mark.parametrize("stage, line, match", [
    (STAGE.replace("Nna1 na1 vbn vss vss nmos_lvt l=20n", "Nna1 na1 vbn vss vss nmos_lvt l=40n"), LINE, "l=40n, not 20n"),
    (STAGE.replace("nfin=12", "nf=12"), LINE, "no nfin"),
    (STAGE.replace("Nnc1 nb1 vbn na1 vss nmos_lvt", "Nnc1 nb1 vbn na1 vss"), LINE, "not a FinFET line"),
    (STAGE.replace(".ends\n", SECOND_HALF), LINE, "depths \\[2, 3\\]"),
    (STAGE.replace("Nni1 mid in sn1", "Nni1 mid in nb1"), LINE, "not series stacks"),
    (STAGE.replace(".ends\n", RING), LINE, "loop at r"),
    (STAGE.replace("nfin=30", "nfin=31"), LINE, "189 fins on vbp do not split into 2"),
    (STAGE.replace(" vbn vbp band_t0", " vbx vbp band_t0"), LINE, "no pin vbn"),
    (STAGE, LINE.replace("dstage", "other"), "no dstage"),
    (STAGE.replace(".subckt dstage", ".subckt other"), LINE, "0 definitions of dstage"),
    (STAGE + STAGE, LINE, "2 definitions of dstage"),
])
def test_starve_gates_garbled_netlist_fails(stage, line, match):
    with pytest.raises(spice.SimulationError, match=match):
        blocks.starve_gates(stage, line)


def test_bias_copy_loads_the_counted_gates():
    lines = blocks.bias_copy("u1", 1, "vforce", {"vbn": blocks.GateLoad(1280, "20n", 4),
                                                 "vbp": blocks.GateLoad(2560, "20n", 4)})
    assert "Nline_vbn1_u1 line_vbn1_u1 vbn_u1 0 0 nmos_lvt l=20n nfin=320" in lines
    assert "Nline_vbn4_u1 0 vbn_u1 line_vbn3_u1 0 nmos_lvt l=20n nfin=320" in lines
    assert "Nline_vbp1_u1 line_vbp1_u1 vbp_u1 vdd vdd pmos_lvt l=20n nfin=640" in lines
    assert "Nline_vbp4_u1 vdd vbp_u1 line_vbp3_u1 vdd pmos_lvt l=20n nfin=640" in lines
    assert "Cw_line_vbp3_u1 line_vbp3_u1 0 {0.15f*cap_scale}" in lines
    assert sum(line.startswith("Nline_") for line in lines) == 8


# ------------------------------------------------------------------------------
# Parameters of fewer bands
# ------------------------------------------------------------------------------

def test_every_band_repeats_the_first_measured():
    filled = blocks.every_band({2: "b2", 1: "b1"}, "delay")
    assert filled == {0: "b1", 1: "b1", 2: "b2", 3: "b1"}
    assert blocks.every_band({0: 1, 1: 2, 2: 3, 3: 4}, "delay") == {0: 1, 1: 2, 2: 3, 3: 4}
    with pytest.raises(ValueError, match="no band"):
        blocks.every_band({}, "delay")


@pytest.mark.parametrize("bands", [(), (4,), (0, 5)])
def test_measure_blocks_rejects_unknown_bands(tmp_path, bands):
    corner = spice.Corner("tt", 0.7, 25.0, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    with pytest.raises(ValueError, match="bands"):
        blocks.measure_blocks(corner, bands)


def test_every_band_takes_the_nearest_kick_the_higher_on_a_tie():
    for kicked in ({3: "a", 1: "b"}, {1: "b", 3: "a"}):
        assert bench.nearest_kicked(kicked) == {0: "b", 1: "b", 2: "a", 3: "a"}
    assert bench.nearest_kicked({0: "c", 2: "d"}) == {0: "c", 1: "d", 2: "d", 3: "d"}
    assert bench.nearest_kicked({2: "d"}) == {band: "d" for band in range(4)}


@pytest.mark.parametrize("kicked", [{}, {4: "a"}, {-1: "a", 2: "b"}])
def test_nearest_kick_without_a_kicked_band_fails(kicked):
    with pytest.raises(ValueError, match="kicked bands"):
        bench.nearest_kicked(kicked)


def kick_run(band, shares):
    """A kick run whose early and late kicks give back the returned shares given, with ratio 0.5."""
    levels = tuple((kick, kick * (1 - share)) for kick, share in zip((-8e-3, 7e-3), shares))
    return bias_step.KickRun(band, 0.33, (0.33, 0.33), (-8e-3, 7e-3), levels, ((0.02, 0.001), (-0.02, 0.001)),
                             70e-12, tuple((share, 0.5, 0.001) for share in shares), 90.0)


def test_kick_at_lowest_gives_each_band_the_nearest_kick_each_way(monkeypatch):
    params = model.Parameters.load(ROOT / "tests" / "cases" / "logic_params_tt.json")
    lowest = kick_run(0, (0.06, -0.01))
    monkeypatch.setattr(blocks, "kick_parameters", lambda corner, p, band, frequency: (lowest, (0.8, 0.9), {}))
    monkeypatch.setattr(blocks, "pump_shares", lambda run, *args: (0.8, 0.9) if run is lowest else (0.7, 0.7))
    figures = {"kicks": {3: (3.2e9, kick_run(3, (0.02, 0.03)))}}
    rows = [(3.2e9, 3, 0.35, 90e6), (2.4e9, 0, 0.30, 60e6)]
    found = bench.kick_at_lowest(None, params, figures, rows)
    assert sorted(figures["kicks"]) == [0, 3] and figures["pump_shares"] == (0.8, 0.9)
    assert found.kick_return(0) == (0.06, 0.5) and found.kick_return(0, rising=True) == (-0.01, 0.5)
    assert found.kick_return(1) == (0.06, 0.5) and found.kick_return(2, rising=True) == (0.03, 0.5)
    assert found.share(0) == pytest.approx(0.85) and found.share(2) == pytest.approx(0.7)


def test_kick_at_lowest_reuses_the_first_kick_at_its_own_input_and_band(monkeypatch, capsys):
    params = model.Parameters.load(ROOT / "tests" / "cases" / "logic_params_tt.json")
    first = kick_run(3, (0.02, 0.03))

    def no_run(*args):
        raise AssertionError("no second kick expected")

    monkeypatch.setattr(blocks, "kick_parameters", no_run)
    monkeypatch.setattr(blocks, "pump_shares", lambda run, *args: (0.7, 0.9))
    figures = {"kicks": {3: (3.2e9, first)}, "pump_shares": (0.7, 0.9)}
    rows = [(2.4e9, 3, 0.45, 90e6), (3.2e9, 3, 0.35, 60e6)]
    found = bench.kick_at_lowest(None, params, figures, rows)
    assert figures["kicks"] == {3: (3.2e9, first)} and "lowest_kick_cpu_s = 0.0" in capsys.readouterr().out
    assert found.share(0) == pytest.approx(0.8) and found.kick_return(1, rising=True) == (0.03, 0.5)


def test_kick_at_lowest_kicks_again_in_the_same_band_at_another_input(monkeypatch):
    params = model.Parameters.load(ROOT / "tests" / "cases" / "logic_params_tt.json")
    second = kick_run(3, (0.05, 0.04))
    monkeypatch.setattr(blocks, "kick_parameters", lambda corner, p, band, frequency: (second, (0.6, 0.6), {}))
    monkeypatch.setattr(blocks, "pump_shares", lambda run, *args: (0.6, 0.6))
    figures = {"kicks": {3: (3.2e9, kick_run(3, (0.02, 0.03)))}}
    rows = [(2.4e9, 3, 0.45, 60e6), (3.2e9, 3, 0.35, 90e6)]
    bench.kick_at_lowest(None, params, figures, rows)
    assert figures["kicks"] == {3: (2.4e9, second)} and figures["pump_shares"] == (0.6, 0.6)
