# ------------------------------------------------------------------------------
# test_spice_runs.py  ngspice runs, solver fallback and their CPU
# ------------------------------------------------------------------------------

import os
import stat
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from retime_tap import line, spice  # noqa: E402

# A stand-in ngspice: it burns CPU for the seconds the deck names, then prints
# the deck's own "say" lines, and exits with the code of its "exit" line.
FAKE = """#!/usr/bin/env python3
import sys, time
text = open(sys.argv[-1]).read()
burn = float(next((l.split()[2] for l in text.splitlines() if l.startswith("* burn")), "0"))
end = time.process_time() + burn
while time.process_time() < end:
    pass
for l in text.splitlines():
    if l.startswith("* say "):
        print(l[6:])
code = next((int(l.split()[2]) for l in text.splitlines() if l.startswith("* exit")), 0)
sys.exit(code)
"""


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text(FAKE)
    program.chmod(program.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    return tmp_path


def corner(folder):
    return spice.Corner("tt", 0.7, 25.0, folder / "header.spice", folder / "cells.spice", folder / "runs")


# ------------------------------------------------------------------------------
# One run
# ------------------------------------------------------------------------------

def test_run_gives_the_log_and_its_own_cpu(fake_ngspice):
    log = spice.run(corner(fake_ngspice), "one", "* burn 0.3\n* say delay = 1.5e-10\n")
    assert spice.values(log)["delay"] == pytest.approx(1.5e-10)
    assert 0.25 < log.cpu_s < 1.0


def test_runs_in_threads_each_count_their_own_cpu(fake_ngspice):
    jobs = {"short": "* burn 0.1\n* say x = 1\n", "long": "* burn 0.5\n* say x = 2\n"}
    logs = spice.run_all(corner(fake_ngspice), jobs, workers=2)
    assert logs["short"].cpu_s < 0.3 < logs["long"].cpu_s
    assert spice.cpu_seconds(logs.values()) == pytest.approx(logs["short"].cpu_s + logs["long"].cpu_s)


@pytest.mark.parametrize("deck, message", [
    ("* say doAnalyses: TRAN:  Timestep too small\n* say run simulation(s) aborted\n", "aborted|too small"),
    ("* say x = 1\n* exit 3\n", "exit code 3"),
    ("* say delay             failed!\n", "measure delay failed"),
])
def test_a_failed_run_raises_with_its_cpu(fake_ngspice, deck, message):
    with pytest.raises(spice.SimulationError, match=message) as raised:
        spice.run(corner(fake_ngspice), "bad", "* burn 0.1\n" + deck)
    assert raised.value.cpu_s > 0.05


# ------------------------------------------------------------------------------
# Solver settings in order
# ------------------------------------------------------------------------------

def attempts(bad):
    """Decks that abort for the settings in bad and print the setting's index otherwise."""
    settings = ("first", "second", "third")

    def make(setting):
        lines = ["* burn 0.05"]
        if setting in bad:
            lines.append("* say run simulation(s) aborted")
        else:
            lines.append(f"* say used = {settings.index(setting)}")
        return "\n".join(lines) + "\n"
    return spice.Attempts(make, settings)


def test_the_first_setting_that_solves_gives_the_log(fake_ngspice, capsys):
    here = corner(fake_ngspice)
    logs = spice.run_all(here, {"a": attempts({"first"}), "b": attempts(set())}, workers=2)
    assert spice.values(logs["a"])["used"] == 1 and spice.values(logs["b"])["used"] == 0
    assert (here.folder / "a" / "a.log").is_file() and (here.folder / "a_s1" / "a_s1.log").is_file()
    assert not (here.folder / "b_s1").exists()
    printed = capsys.readouterr().out
    assert "a: solved with 'second' after: first" in printed and "b:" not in printed
    # the failed attempt's CPU is counted with the run that solved
    assert logs["a"].cpu_s > logs["b"].cpu_s + 0.03


def test_no_setting_that_solves_fails(fake_ngspice):
    with pytest.raises(spice.SimulationError, match="no solver setting"):
        spice.run_all(corner(fake_ngspice), {"a": attempts({"first", "second", "third"})})


# ------------------------------------------------------------------------------
# Line decks
# ------------------------------------------------------------------------------

def test_line_decks_try_source_stepping_first_then_gmin_stepping(tmp_path):
    here = corner(tmp_path)
    job = line.open_loop_job(here, 2, 0.35, 1 / 2.4e9)
    decks = [job.make_deck(setting) for setting in job.settings]
    options = [[text for text in deck.splitlines() if text.startswith(".options sparse")] for deck in decks]
    assert options == [[line.SOLVERS[0]], [line.SOLVERS[1]]]
    assert "gminsteps=0" in line.SOLVERS[0] and "gminsteps" not in line.SOLVERS[1]
    # the decks differ in that line alone
    assert [a for a, b in zip(*(deck.splitlines() for deck in decks)) if a != b] == options[0]
