# ------------------------------------------------------------------------------
# test_gate_length.py  every FinFET of the leaves and benches at 20 nm
# ------------------------------------------------------------------------------

import ast
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "benches" / "model"), str(ROOT)]
import blocks  # noqa: E402
from retime_tap import netlist, spice  # noqa: E402

NETLISTS = ROOT / "build" / "netlists"
DECKS    = sorted([*ROOT.glob("benches/**/*.sp"), *ROOT.glob("spice/*.sp")])
SOURCES  = sorted([*ROOT.glob("benches/**/*.py"), *ROOT.glob("retime_tap/*.py")])
MODEL    = re.compile(r"(?m)^\s*\S+\s.*\b[np]mos_\w")


def listed(faults):
    return "FinFETs not drawn at l=20n:\n" + "\n".join(faults)


def built_netlists():
    netlists = sorted(NETLISTS.glob("*.spice"))
    if not netlists:
        pytest.fail(f"no leaf netlists in {NETLISTS.relative_to(ROOT)}; run `make netlists` first")
    return netlists


def device_strings(source):
    """String literals of a Python source with an nmos_ or pmos_ model after a name, as (line, text).

    A formatted field of an f-string reads as {}, so a length given by a
    field is reported as not 20n.
    """
    tree = ast.parse(source)
    parts = {id(part) for node in ast.walk(tree) if isinstance(node, ast.JoinedStr) for part in node.values}
    found = []
    for node in ast.walk(tree):
        if isinstance(node, ast.JoinedStr):
            text = "".join(part.value if isinstance(part, ast.Constant) else "{}" for part in node.values)
        elif isinstance(node, ast.Constant) and isinstance(node.value, str) and id(node) not in parts:
            text = node.value
        else:
            continue
        if MODEL.search(text):
            found.append((node.lineno, text))
    return found


# ------------------------------------------------------------------------------
# Leaves, decks and bench sources
# ------------------------------------------------------------------------------

def test_leaf_netlists():
    faults = [f"{path.name}: {fault}" for path in built_netlists() for fault in netlist.gate_faults(path.read_text())]
    assert not faults, listed(faults)


def test_bench_decks():
    assert DECKS
    faults = [f"{path.relative_to(ROOT)}: {fault}" for path in DECKS for fault in netlist.gate_faults(path.read_text())]
    assert not faults, listed(faults)


def test_device_strings_of_the_python_benches():
    faults = []
    for path in SOURCES:
        for row, text in device_strings(path.read_text()):
            faults += [f"{path.relative_to(ROOT)}:{row}: {fault}" for fault in netlist.gate_faults(text)]
    assert not faults, listed(faults)


def test_line_fixture_decks_of_the_model_bench(tmp_path):
    stage = NETLISTS / "dstage.spice"
    if not stage.is_file():
        pytest.fail(f"no dstage netlist in {NETLISTS.relative_to(ROOT)}; run `make netlists` first")
    corner = spice.Corner("tt", 0.7, 25.0, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    gates = blocks.starve_gates(stage.read_text(), (ROOT / blocks.LINE_STAGES).read_text())
    decks = [blocks.pump_deck(corner, blocks.control_grid(corner.vdd), gates), blocks.window_deck(corner, gates)]
    faults = [fault for deck in decks for fault in netlist.gate_faults(deck)]
    assert not faults, listed(faults)
    assert sum(len(netlist.finfets(deck)[0]) for deck in decks) > 0


# ------------------------------------------------------------------------------
# Reading of the Python sources
# ------------------------------------------------------------------------------

def test_device_strings_are_found_in_plain_and_formatted_literals():
    source = ('LOAD = "Nload a b c c nmos_lvt l=40n nfin=2"\n'
              'MODEL = "nmos_lvt"\n'
              'def stack(n, fins):\n'
              '    return [f"Nstack_{n} a b c c pmos_lvt l={fins} nfin={fins}", f"Cw_{n} a 0 {{0.15f}}"]\n')
    strings = device_strings(source)
    assert strings == [(1, "Nload a b c c nmos_lvt l=40n nfin=2"), (4, "Nstack_{} a b c c pmos_lvt l={} nfin={}")]
    assert [len(netlist.gate_faults(text)) for _, text in strings] == [1, 1]
