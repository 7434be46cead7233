# ------------------------------------------------------------------------------
# test_loop.py  stimulus, step source and figures of the loop bench
# ------------------------------------------------------------------------------

import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

from retime_tap import measure, spice

BENCH = Path(__file__).resolve().parents[1] / "benches" / "loop" / "loop.py"
VDD = 0.7


def load(monkeypatch, frequency, band=None, step_cycle=None):
    monkeypatch.setenv("LOOP_FREQUENCY_HZ", repr(frequency))
    if step_cycle is None:
        monkeypatch.delenv("LOOP_STEP_CYCLE", raising=False)
    else:
        monkeypatch.setenv("LOOP_STEP_CYCLE", step_cycle)
    if band is None:
        monkeypatch.delenv("LOOP_BAND", raising=False)
    else:
        monkeypatch.setenv("LOOP_BAND", band)
    spec = importlib.util.spec_from_file_location(f"loop_{frequency:g}", BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def source(lines, name):
    found = [line for line in lines if line.split()[0] == name]
    assert len(found) == 1, f"{name} appears {len(found)} times"
    return re.search(r"\((.*)\)", found[0]).group(1).split()


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("frequency", [2.4e9, 3.2e9])
def test_clock_period_is_exact(monkeypatch, frequency):
    loop = load(monkeypatch, frequency)
    pulse = source(loop.stimulus(1), "Vck")
    period, high, edge = float(pulse[6]), float(pulse[5]), float(pulse[3])
    # 90 cycles at four significant digits would drift 3 ps at 2.4 GHz
    assert period == pytest.approx(1 / frequency, abs=1e-24)
    assert high + edge == pytest.approx(0.5 / frequency, abs=1e-24)


def test_preset_falls_before_arm_rises(monkeypatch):
    loop = load(monkeypatch, 2.4e9)
    lines = loop.stimulus(2)
    preset = [float(value) for value in source(lines, "Vpreset")[0::2]]
    arm = [float(value) for value in source(lines, "Varm")[0::2]]
    assert preset[1] == pytest.approx(4.1 / 2.4e9, abs=1e-22)
    assert arm[1] == pytest.approx(4.6 / 2.4e9, abs=1e-22)
    assert preset[2] < arm[1]


def test_band_and_code_levels(monkeypatch):
    loop = load(monkeypatch, 3.2e9)
    lines = loop.stimulus(2)
    level = {line.split()[0]: line.split()[-1] for line in lines if line.startswith("V")}
    assert level["Vband0"] == "{0*vdd}" and level["Vband1"] == "{1*vdd}"
    code = [int(level[f"Vcode{k}"][1]) for k in range(6)]
    assert sum(bit << k for k, bit in enumerate(code)) == 16


def test_hold_keeps_preset_and_disarms(monkeypatch):
    loop = load(monkeypatch, 3.2e9)
    level = {line.split()[0]: line.split()[-1] for line in loop.stimulus(0, hold=True) if line.startswith("V")}
    assert level["Vpreset"] == "{vdd}" and level["Varm"] == "0"


def test_clock_source_moves_edges_from_the_step(monkeypatch):
    loop = load(monkeypatch, 3.2e9)
    lines = loop.clock_source(20, step_cycle=12, shift=30e-12)
    assert lines[0].startswith("Vck cksrc 0 pwl(") and lines[-1] == "+ )"
    tokens = " ".join(line[1:] for line in lines[1:-1]).split()
    assert tokens[1::2] == ["0", "{vdd}", "{vdd}", "0"] * 21
    times = np.array([float(value) for value in tokens[0::2]]).reshape(-1, 4)
    expected = np.arange(21) * loop.PERIOD + np.where(np.arange(21) >= 12, 30e-12, 0.0)
    assert times[:, 0] == pytest.approx(expected, abs=1e-22)
    assert np.all(np.diff(times.ravel()) > 0)
    assert times[:, 2] - times[:, 0] == pytest.approx(np.full(21, loop.PERIOD / 2), abs=1e-22)


def test_loop_deck_has_one_stepped_clock(monkeypatch, tmp_path):
    loop = load(monkeypatch, 3.2e9)
    corner = spice.Corner("tt", VDD, 25.0, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    text, vectors = loop.loop_deck(corner, 1, tmp_path / "loop" / "loop.txt", [".ic v(xdut.vctrl)=0.4"], 1.5e-12)
    assert len(re.findall(r"(?m)^Vck ", text)) == 1 and "pulse(" not in text.split("Vck", 1)[1].split("\n", 1)[0]
    assert re.search(r"(?m)^tran 1\.5e-12 3\.6875e-08 0 1\.5e-12$", text)
    assert "i(Vdd)" in vectors and len([v for v in vectors if v.startswith("v(samp")]) == 8


def test_step_cycle_from_the_environment(monkeypatch):
    assert load(monkeypatch, 3.2e9).STEP_CYCLE == 76
    loop = load(monkeypatch, 2.4e9, step_cycle="100")
    assert loop.STEP_CYCLE == 100 and loop.CYCLES == 100 + loop.AFTER
    for text in ("12", "1000", "seventy"):
        with pytest.raises(ValueError):
            load(monkeypatch, 2.4e9, step_cycle=text)


@pytest.mark.parametrize("text, band", [("", None), ("2", 2), (" 0 ", 0)])
def test_loop_band_from_the_environment(monkeypatch, text, band):
    loop = load(monkeypatch, 2.8e9, text)
    assert loop.forced_band() == band


@pytest.mark.parametrize("text", ["4", "-1", "one", "1.0"])
def test_garbled_loop_band_fails(monkeypatch, text):
    loop = load(monkeypatch, 2.8e9, text)
    with pytest.raises(ValueError, match="LOOP_BAND"):
        loop.forced_band()


# ------------------------------------------------------------------------------
# Figures from a known record
# ------------------------------------------------------------------------------

PATH     = 80e-12        # clock source to ref at the line
RAMP     = 10e-12
DT       = 2.5e-12
LOCK_PS  = 0.4
START_PS = -40.0
RATIO    = 0.85
START_RATIO = 0.75     # the start settles inside the cycles before the step
KICK_PS  = 5.0
NUDGE_PS = 0.3


def launch_errors(loop):
    """fb - ref - T in ps by launching ref edge: a decay from the start, then from the step on."""
    cycles = loop.CYCLES
    errors = np.full(cycles, START_PS)
    for k in range(5, loop.STEP_CYCLE):
        errors[k] = LOCK_PS + (START_PS - LOCK_PS) * START_RATIO ** (k - 5)
    for k in range(loop.STEP_CYCLE, cycles):
        errors[k] = LOCK_PS + KICK_PS * RATIO ** (k - loop.STEP_CYCLE)
    # the fb edge of the step cycle feels the late ref edge
    errors[loop.STEP_CYCLE - 1] += NUDGE_PS
    return errors


def square(time, rises, high):
    """A 0 to VDD wave with linear edges rising at rises and falling high later."""
    wave = np.zeros_like(time)
    for rise in rises:
        up = np.clip((time - rise) / RAMP + 0.5, 0, 1)
        down = np.clip((time - rise - high) / RAMP + 0.5, 0, 1)
        wave = np.maximum(wave, up - down)
    return wave * VDD


def record(loop, path, word_before="11100001", word_after="00011110"):
    period, cycles = loop.PERIOD, loop.CYCLES
    time = np.arange(0, cycles * period, DT)
    step_at = loop.STEP_CYCLE * period + loop.SHIFT
    ref = np.arange(cycles) * period + PATH + np.where(np.arange(cycles) >= loop.STEP_CYCLE, loop.SHIFT, 0.0)
    errors = launch_errors(loop) * 1e-12
    fb = ref + period + errors
    columns = {"v(xdut.ref)": square(time, ref, period / 2), "v(xdut.fb)": square(time, fb, period / 2)}
    for k in range(8):
        columns[f"v(xdut.tap{k})"] = square(time, ref + k * (period + errors) / 8, period / 2)

    # strobe TIE of +-0.1 ps before the step, 20 ps off after it
    strobe = ref + 100e-12 + np.where(np.arange(cycles) % 2, 0.1e-12, -0.1e-12)
    strobe[ref > step_at] += 20e-12
    columns["v(dqs_out)"] = square(time, strobe, period / 2)
    columns["v(xdut.vctrl)"] = np.where(time < loop.RELEASE_AT, 0.45, 0.30)
    for name in ("v(xdut.vpre)", "v(xdut.up)", "v(xdut.dn)", "v(clk_div)"):
        columns[name] = np.zeros_like(time)
    for k in range(8):
        before, after = int(word_before[7 - k]) * VDD, int(word_after[7 - k]) * VDD
        columns[f"v(samp{k})"] = np.where(time < step_at, before, after)
    columns["i(Vdd)"] = np.where(time < step_at, -1.7e-3, -5e-3)

    vectors = list(columns)
    np.savetxt(path, np.column_stack([time] + [columns[name] for name in vectors]),
               header="time " + " ".join(vectors), comments="")
    return vectors


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    monkeypatch = pytest.MonkeyPatch()
    loop = load(monkeypatch, 3.2e9)
    folder = tmp_path_factory.mktemp("loop")
    corner = spice.Corner("tt", VDD, 25.0, folder / "header.spice", folder / "cells.spice", folder)
    vectors = record(loop, folder / "loop.txt")
    yield loop, loop.figures(corner, 1, folder / "loop.txt", vectors)
    monkeypatch.undo()


def test_rows_come_from_the_cycles_before_the_step(figures):
    loop, (result, word, settling, response) = figures
    assert result["static_error_ps"] == pytest.approx(LOCK_PS, abs=2e-3)
    assert result["static_error_signed_ps"] > 0
    assert result["jitter_pp_ps"] == pytest.approx(0.2, abs=2e-3)
    assert result["power_mw"] == pytest.approx(1.7e-3 * VDD * 1e3, rel=1e-6)
    assert result["locked"] == 1
    assert word == "11100001"
    assert result["spacing_error_ps"] == pytest.approx(LOCK_PS / 8, abs=1e-3)
    assert abs(result["drift_ps_per_cycle"]) < 1e-3


def test_settling_from_arming_to_the_step_cycle(figures):
    loop, (result, _, settling, _) = figures
    expected = launch_errors(loop)
    # arm takes effect on ref falling edge 4, before the fb edge launched by ref edge 4,
    # and the last cycle is the one before the step cycle
    assert settling.size == loop.STEP_CYCLE - 1 - 4
    assert settling == pytest.approx(expected[4:loop.STEP_CYCLE - 1], abs=2e-3)
    assert result["start_error_ps"] == pytest.approx(START_PS, abs=2e-3)


def test_response_from_the_step_cycle(figures):
    loop, (_, _, _, response) = figures
    expected = launch_errors(loop)[loop.STEP_CYCLE - 1:-1]
    assert response.size == loop.AFTER
    assert response[0] == pytest.approx(LOCK_PS + NUDGE_PS, abs=2e-3)
    assert response == pytest.approx(expected, abs=2e-3)


def test_unlocked_word_before_the_step(tmp_path, monkeypatch):
    loop = load(monkeypatch, 3.2e9)
    corner = spice.Corner("tt", VDD, 25.0, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    vectors = record(loop, tmp_path / "loop.txt", word_before="11010001", word_after="11100001")
    result, word, _, _ = loop.figures(corner, 1, tmp_path / "loop.txt", vectors)
    assert word == "11010001" and result["locked"] == 0


def test_record_without_the_step_fails(tmp_path, monkeypatch):
    loop = load(monkeypatch, 3.2e9)
    corner = spice.Corner("tt", VDD, 25.0, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    vectors = record(loop, tmp_path / "loop.txt")
    text = (tmp_path / "loop.txt").read_text().splitlines()
    keep = int(len(text) * 0.6)
    (tmp_path / "short.txt").write_text("\n".join(text[:keep]) + "\n")
    with pytest.raises(ValueError):
        loop.figures(corner, 1, tmp_path / "short.txt", vectors)


def test_garbled_record_fails(tmp_path, monkeypatch):
    loop = load(monkeypatch, 3.2e9)
    corner = spice.Corner("tt", VDD, 25.0, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    vectors = record(loop, tmp_path / "loop.txt")
    lines = (tmp_path / "loop.txt").read_text().splitlines()
    lines[500] = lines[500].replace(lines[500].split()[3], "nan", 1)
    (tmp_path / "bad.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="NaN"):
        loop.figures(corner, 1, tmp_path / "bad.txt", vectors)
    with pytest.raises(ValueError, match="no such file"):
        loop.figures(corner, 1, tmp_path / "missing.txt", vectors)


# ------------------------------------------------------------------------------
# Preset operating point: solver settings in order
# ------------------------------------------------------------------------------

def fake_runs(monkeypatch, module, tmp_path, solved):
    """spice.run that solves only with the settings in solved; the settings it was given, in order."""
    tried = []

    def run(corner, name, text):
        solver = next(line for line in text.splitlines() if line.startswith(".options sparse"))
        tried.append(solver)
        if solver not in solved:
            raise spice.SimulationError(f"{name}: Error: Transient op failed, timestep too small")
        folder = corner.folder / name
        folder.mkdir(parents=True)
        (folder / module.NODE_FILE).write_text(".ic v(xdut.vctrl)=0.33\n.ic v(xdut.xpfd.arm_master)=0\n")
        return "vpre = 3.3e-01\nvstart = 3.2e-01\n"

    monkeypatch.setattr(module.spice, "run", run)
    return tried


def test_preset_takes_the_first_setting_that_solves(monkeypatch, tmp_path):
    module = load(monkeypatch, 3.2e9)
    corner = spice.Corner("ss", 0.665, -40.0, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    tried = fake_runs(monkeypatch, module, tmp_path, {module.SOLVERS[2], module.SOLVERS[1]})
    vpre, vstart, start, solver = module.preset_level(corner, 1)
    assert tried == module.SOLVERS[:2] and solver == module.SOLVERS[1]
    assert (vpre, vstart) == (pytest.approx(0.33), pytest.approx(0.32))
    assert start == [".ic v(xdut.vctrl)=0.33"]


def test_preset_uses_the_first_setting_alone_when_it_solves(monkeypatch, tmp_path):
    module = load(monkeypatch, 3.2e9)
    corner = spice.Corner("tt", 0.7, 25.0, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    tried = fake_runs(monkeypatch, module, tmp_path, set(module.SOLVERS))
    assert module.preset_level(corner)[3] == module.SOLVERS[0] and tried == module.SOLVERS[:1]


def test_preset_fails_when_no_setting_solves(monkeypatch, tmp_path):
    module = load(monkeypatch, 3.2e9)
    corner = spice.Corner("ss", 0.665, -40.0, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    tried = fake_runs(monkeypatch, module, tmp_path, set())
    with pytest.raises(spice.SimulationError, match="no solver setting"):
        module.preset_level(corner, 0)
    assert tried == module.SOLVERS


def test_loop_deck_carries_the_setting_of_its_preset(monkeypatch, tmp_path):
    module = load(monkeypatch, 3.2e9)
    corner = spice.Corner("tt", 0.7, 25.0, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    text, _ = module.loop_deck(corner, 1, tmp_path / "loop" / "loop.txt", [".ic v(xdut.vctrl)=0.4"], 1.5e-12,
                               module.SOLVERS[2])
    assert [line for line in text.splitlines() if line.startswith(".options sparse")] == [module.SOLVERS[2]]


# ------------------------------------------------------------------------------
# Step agreement
# ------------------------------------------------------------------------------

def decay(peak, ratio, final=0.0, cycles=40, build=(0.0, 0.5)):
    return list(build) + [final + (peak - final) * ratio ** n for n in range(cycles)]


def test_agreement_rows_of_two_decays(monkeypatch):
    bench = load(monkeypatch, 3.2e9)
    # the model 10% high at the peak with the same decay: the step part is 10%, the bandwidth part 0
    rows = bench.agreement_rows(decay(3.0, 0.8), decay(3.3, 0.8), 0.0, 0.0)
    assert rows["step_difference_pct"] == pytest.approx(10.0, abs=0.1)
    assert rows["bandwidth_difference_pct"] == pytest.approx(0.0, abs=0.1)
    assert rows["step_error_pct"] == pytest.approx(10.0, abs=0.1)
    # a faster model decay reads as a higher model bandwidth, in either order of the records
    rows = bench.agreement_rows(decay(3.0, 0.8), decay(3.0, 0.7), 0.0, 0.0)
    assert rows["model_bandwidth_mhz"] > rows["transistor_bandwidth_mhz"]
    assert rows["step_error_pct"] == rows["bandwidth_difference_pct"] > 10
    rows = bench.agreement_rows(decay(3.0, 0.7), decay(3.0, 0.8), 0.0, 0.0)
    assert rows["model_bandwidth_mhz"] < rows["transistor_bandwidth_mhz"]


def test_agreement_rows_take_each_record_less_its_own_lock(monkeypatch):
    bench = load(monkeypatch, 3.2e9)
    transistor = decay(3.0, 0.8, final=-0.65, build=(-0.65, -0.15))
    modelled = decay(3.643, 0.8, final=-0.007, build=(-0.007, 0.493))
    rows = bench.agreement_rows(transistor, modelled, -0.65, -0.007)
    assert rows["step_error_pct"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("ringing", ["model", "transistor"])
def test_agreement_rows_of_a_ringing_response_give_figures(monkeypatch, capsys, ringing):
    bench = load(monkeypatch, 3.2e9)
    ring = [0.0, 0.5] + [4.0 * 0.8 ** n * np.cos(0.6 * n) for n in range(40)]
    good = decay(3.0, 0.8)
    rows = bench.agreement_rows(good if ringing == "model" else ring, ring if ringing == "model" else good, 0.0, 0.0)
    assert set(rows) == {"transistor_bandwidth_mhz", "model_bandwidth_mhz", "step_difference_pct",
                         "bandwidth_difference_pct", "step_error_pct"}
    assert all(np.isfinite(value) and value > 0 for value in rows.values())
    assert f"no {ringing} step decay to the lock" in capsys.readouterr().out


def test_agreement_rows_of_a_short_or_undecayed_record_fail(monkeypatch):
    bench = load(monkeypatch, 3.2e9)
    with pytest.raises(ValueError):
        bench.agreement_rows(decay(3.0, 0.8)[:5], decay(3.0, 0.8), 0.0, 0.0)
    with pytest.raises(ValueError, match="not decayed"):
        bench.agreement_rows(decay(3.0, 0.98), decay(3.0, 0.8), 0.0, 0.0)


def test_start_rows_from_the_preset(monkeypatch, capsys):
    bench = load(monkeypatch, 3.2e9)
    settling = list(0.65 + 37.0 * 0.85 ** np.arange(99))
    bench.decay_rows(settling)
    out = capsys.readouterr().out
    expected = measure.bandwidth_hz(0.85, 3.2e9) / 1e6
    assert "start_bandwidth_found = 1" in out
    assert f"bandwidth_mhz = {expected:.1f}" in out
    assert "cross-check: decay to the lock" in out


def test_start_rows_of_a_loop_out_of_lock_print_a_miss(monkeypatch, capsys):
    bench = load(monkeypatch, 3.2e9)
    bench.decay_rows(list(0.65 + 37.0 * 0.99 ** np.arange(99)))
    out = capsys.readouterr().out
    assert "start_bandwidth_found = 0" in out
    assert "bandwidth_mhz" not in out


def test_start_rows_of_a_start_at_the_lock_print_a_miss(monkeypatch, capsys):
    # ss keeps band 0 at the preset and starts about a picosecond from its lock
    bench = load(monkeypatch, 3.2e9)
    bench.decay_rows(list(-1.06 + 0.06 * 0.85 ** np.arange(99) + 0.003 * (-1.0) ** np.arange(99)))
    out = capsys.readouterr().out
    assert "start_bandwidth_found = 0" in out
    assert "from the lock, under 1 ps" in out
    assert "bandwidth_mhz" not in out


# ------------------------------------------------------------------------------
# Start stepped from band 3 under preset
# ------------------------------------------------------------------------------

def test_stepped_start_moves_the_band_bits_under_preset(monkeypatch):
    loop = load(monkeypatch, 3.2e9)
    lines = loop.stimulus(0, first=3)
    for name in ("Vband0", "Vband1"):
        times = [float(value) for value in source(lines, name)[0::2]]
        levels = source(lines, name)[1::2]
        assert levels == ["{1*vdd}", "{1*vdd}", "{0*vdd}"]
        assert times[1] == pytest.approx(loop.BAND_STEP_AT, abs=1e-22)
    preset = [float(value) for value in source(lines, "Vpreset")[0::2]]
    arm = [float(value) for value in source(lines, "Varm")[0::2]]
    later = loop.STEPPED_HOLD * loop.PERIOD
    assert preset[1] == pytest.approx(loop.RELEASE_AT + later, abs=1e-22)
    assert arm[1] == pytest.approx(loop.ARM_AT + later, abs=1e-22)
    assert loop.BAND_STEP_AT + loop.EDGE < loop.RELEASE_AT


def test_stepped_start_to_band_2_changes_band0_alone(monkeypatch):
    loop = load(monkeypatch, 3.2e9)
    lines = loop.stimulus(2, first=3)
    assert source(lines, "Vband0")[1::2] == ["{1*vdd}", "{1*vdd}", "{0*vdd}"]
    assert source(lines, "Vband1")[1::2] == ["{1*vdd}", "{1*vdd}", "{1*vdd}"]


def test_start_in_its_own_band_keeps_the_timing(monkeypatch):
    loop = load(monkeypatch, 3.2e9)
    assert loop.stimulus(2) == loop.stimulus(2, first=2)
    assert loop.release_times(False) == (loop.RELEASE_AT, loop.ARM_AT)


def test_held_errors_take_the_cycles_between(monkeypatch):
    loop = load(monkeypatch, 3.2e9)
    fb = np.arange(10) * 1e-9
    errors = np.arange(10) * 1.5
    assert list(loop.held_errors(fb, errors, 2.5e-9, 6.5e-9)) == [4.5, 6.0, 7.5, 9.0]
    with pytest.raises(ValueError, match="under preset"):
        loop.held_errors(fb, errors, 2.5e-9, 3.5e-9)


def test_start_steps_from_band_3_where_the_kept_band_fails(monkeypatch, tmp_path):
    module = load(monkeypatch, 3.2e9)
    corner = spice.Corner("ss", 0.665, -40.0, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)

    def preset_level(corner, band=3):
        if band == 0:
            raise spice.SimulationError("preset_b0: no solver setting finds the operating point")
        return 0.32, 0.31, [f".ic v(xdut.vctrl)=0.3{band}"], module.SOLVERS[band % 3]

    monkeypatch.setattr(module, "preset_level", preset_level)
    monkeypatch.setattr(module, "pick_band", lambda corner, vpre: (0, {}))
    *_, band, _, start, solver, first = module.start_state(corner)
    assert (band, first, start, solver) == (0, 3, [".ic v(xdut.vctrl)=0.33"], module.SOLVERS[0])

    monkeypatch.setattr(module, "pick_band", lambda corner, vpre: (1, {}))
    *_, band, _, start, solver, first = module.start_state(corner)
    assert (band, first, start, solver) == (1, 1, [".ic v(xdut.vctrl)=0.31"], module.SOLVERS[1])
