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


# ------------------------------------------------------------------------------
# Jobs that wait for an earlier one
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("workers", [1, 2, 3])
def test_a_job_is_built_from_the_log_of_the_one_it_waits_for(fake_ngspice, workers):
    jobs = {"first": "* burn 0.2\n* say delay = 3e-10\n",
            "other": "* burn 0.1\n* say x = 1\n",
            "second": spice.After("first", lambda log: f"* say twice = {2 * spice.values(log)['delay']:g}\n"),
            "third": spice.After("second", lambda log: f"* say again = {spice.values(log)['twice'] / 3:g}\n")}
    logs = spice.run_all(corner(fake_ngspice), jobs, workers=workers)
    assert spice.values(logs["second"])["twice"] == pytest.approx(6e-10)
    assert spice.values(logs["third"])["again"] == pytest.approx(2e-10)


@pytest.mark.parametrize("order", [["second", "first"], ["second"]])
def test_a_job_that_waits_for_a_later_or_missing_one_fails_before_any_run(fake_ngspice, order):
    every = {"first": "* say x = 1\n", "second": spice.After("first", lambda log: "* say y = 2\n")}
    with pytest.raises(ValueError, match="not an earlier job"):
        spice.run_all(corner(fake_ngspice), {name: every[name] for name in order})
    assert not (fake_ngspice / "runs").exists()


def test_a_failed_first_job_fails_the_one_that_waits(fake_ngspice):
    jobs = {"first": "* say x = 1\n* exit 2\n", "second": spice.After("first", lambda log: "* say y = 2\n")}
    with pytest.raises(spice.SimulationError, match="first: ngspice exit code 2"):
        spice.run_all(corner(fake_ngspice), jobs, workers=2)


# ------------------------------------------------------------------------------
# Line decks of a band after its slowest point
# ------------------------------------------------------------------------------

PERIOD_2G4 = 1 / 2.4e9


def stop_time(deck):
    found = [text.split()[2] for text in deck.splitlines() if text.startswith("tran ")]
    assert len(found) == 1
    return float(found[0])


def test_short_tail_known_answers():
    # longer than a period: the delay and the margin; shorter: the period and the margin
    assert line.short_tail(902e-12, PERIOD_2G4) == pytest.approx(1.002e-9)
    assert line.short_tail(339e-12, PERIOD_2G4) == pytest.approx(PERIOD_2G4 + 100e-12)
    assert line.short_tail(1.45e-9, PERIOD_2G4) == pytest.approx(line.TAIL)


def test_slowest_point_of_each_band_runs_first_with_the_whole_tail(tmp_path):
    here = corner(tmp_path)
    points = [(band, vctrl) for band in (0, 3) for vctrl in (0.2, 0.35, 0.5)]
    jobs = line.band_jobs(here, points, line.open_name, PERIOD_2G4)
    assert list(jobs)[:2] == ["open_b0_2000", "open_b3_2000"]
    assert sorted(jobs) == sorted(line.open_name(*point) for point in points)
    for name in ("open_b0_2000", "open_b3_2000"):
        deck = jobs[name].make_deck(jobs[name].settings[0])
        assert stop_time(deck) == pytest.approx(line.CYCLES * PERIOD_2G4 + line.TAIL)
    waiting = {name: job for name, job in jobs.items() if isinstance(job, spice.After)}
    assert {job.first for job in waiting.values()} == {"open_b0_2000", "open_b3_2000"}
    assert waiting["open_b3_5000"].first == "open_b3_2000"


def test_faster_point_stops_after_the_slowest_and_falls_back_to_the_whole_tail(tmp_path):
    here = corner(tmp_path)
    jobs = line.band_jobs(here, [(3, 0.2), (3, 0.5)], line.open_name, PERIOD_2G4)
    job = jobs["open_b3_5000"].make_job(spice.Log("delay = 6.9e-10\n"))
    stops = [stop_time(job.make_deck(setting)) for setting in job.settings]
    short = line.CYCLES * PERIOD_2G4 + 790e-12
    full = line.CYCLES * PERIOD_2G4 + line.TAIL
    assert stops == pytest.approx([short, short, full, full])
    assert [setting[0] for setting in job.settings] == list(line.SOLVERS) * 2
    # the bias averages end one period after the read edge's cycle, inside the short run
    assert (line.CYCLES + 1) * PERIOD_2G4 < short


def test_faster_point_of_a_band_as_slow_as_the_tail_runs_whole(tmp_path):
    here = corner(tmp_path)
    job = line.faster_job(here, 3, 0.5, PERIOD_2G4, spice.Log("delay = 1.45e-9\n"))
    assert job.settings == line.SOLVERS


def test_faster_point_fails_without_the_slowest_delay(tmp_path):
    with pytest.raises(spice.SimulationError, match="no delay"):
        line.faster_job(corner(tmp_path), 3, 0.5, PERIOD_2G4, spice.Log("va1 = 0.2\n"))
