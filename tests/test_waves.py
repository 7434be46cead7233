# ------------------------------------------------------------------------------
# test_waves.py  wrdata reader and command tests
# ------------------------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from retime_tap import measure, waves

CASES = Path(__file__).parent / "cases"

HEADER = " time            v(a)            v(B)            v1#branch      "
ROWS = [
    " 0.00000000e+00  0.00000000e+00  0.00000000e+00  0.00000000e+00 ",
    " 1.00000000e-11  3.50000000e-01  1.00000000e-01 -2.50000000e-04 ",
    " 2.00000000e-11  7.00000000e-01  3.00000000e-01 -4.00000000e-04 ",
]


def write(tmp_path, lines, name="wave.txt"):
    path = tmp_path / name
    path.write_text("\n".join(lines) + "\n")
    return path


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def test_read_columns_by_ngspice_name(tmp_path):
    path = write(tmp_path, [HEADER, *ROWS])
    data = waves.read_wrdata(path, ["v(b)", "i(V1)", "a"])
    assert set(data) == {"time", "v(b)", "i(V1)", "a"}
    assert data["time"] == pytest.approx([0.0, 1e-11, 2e-11], abs=1e-20)
    assert data["a"] == pytest.approx([0.0, 0.35, 0.7])
    assert data["v(b)"] == pytest.approx([0.0, 0.1, 0.3])
    assert data["i(V1)"] == pytest.approx([0.0, -2.5e-4, -4e-4])


def test_read_single_name(tmp_path):
    path = write(tmp_path, [HEADER, *ROWS, "", ""])
    assert waves.read_wrdata(path, "v1#branch")["v1#branch"][2] == pytest.approx(-4e-4)


def test_read_stored_ngspice_case():
    data = waves.read_wrdata(CASES / "wrdata_singlescale.txt", ["v(a)", "v(b)", "i(v1)"])
    assert data["time"].size == 7
    assert data["time"][0] == pytest.approx(10.1e-12, abs=1e-20)
    assert data["i(v1)"] == pytest.approx(-(data["v(a)"] - data["v(b)"]) / 1e3, rel=1e-6)


GARBLED = {
    "empty":             ([], "empty"),
    "blank":             (["", "   "], "empty"),
    "header only":       ([HEADER], "no data"),
    "no header":         (ROWS, "wr_vecnames"),
    "several time":      ([" time v(a) time v(b)", " 0 0 0 0", " 1e-12 1 1e-12 1"], "wr_singlescale"),
    "wrong first name":  ([" v(a) time", *ROWS], "not time"),
    "short row":         ([HEADER, *ROWS, " 3.0e-11  7.0e-01"], "line 5"),
    "long row":          ([HEADER, ROWS[0] + " 1.0", *ROWS[1:]], "line 2"),
    "blank row":         ([HEADER, ROWS[0], "", *ROWS[1:]], "line 3"),
    "text value":        ([HEADER, *ROWS[:2], ROWS[2].replace("7.00000000e-01", "0.7V")], "non-numeric"),
    "nan value":         ([HEADER, *ROWS[:2], ROWS[2].replace("7.00000000e-01", "nan")], "NaN"),
    "time repeats":      ([HEADER, *ROWS, ROWS[2]], "line 5"),
    "time goes back":    ([HEADER, ROWS[0], ROWS[2], ROWS[1]], "line 4"),
}


@pytest.mark.parametrize("case", GARBLED)
def test_read_garbled(tmp_path, case):
    lines, message = GARBLED[case]
    path = write(tmp_path, lines)
    with pytest.raises(ValueError, match=message):
        waves.read_wrdata(path, ["v(a)"])


def test_read_missing(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        waves.read_wrdata(tmp_path / "absent.txt", ["v(a)"])
    path = write(tmp_path, [HEADER, *ROWS])
    with pytest.raises(ValueError, match="v\\(c\\)"):
        waves.read_wrdata(path, ["v(a)", "v(c)"])
    with pytest.raises(ValueError):
        waves.read_wrdata(path, [])


# ------------------------------------------------------------------------------
# Control lines
# ------------------------------------------------------------------------------

def test_wrdata_control():
    text = waves.wrdata_control("loop.txt", ["v(tap0)", "v(fb)", "i(vdd)"])
    assert text.splitlines() == [
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        "wrdata loop.txt v(tap0) v(fb) i(vdd)",
    ]


@pytest.mark.parametrize("path, vectors", [
    ("loop.txt", []),
    ("loop.txt", ["v(a)", "V(A)"]),
    ("loop.txt", ["v(a)", "time"]),
    ("loop.txt", ["v(a) v(b)"]),
    ("my loop.txt", ["v(a)"]),
    ("", ["v(a)"]),
])
def test_wrdata_control_raise(path, vectors):
    with pytest.raises(ValueError):
        waves.wrdata_control(path, vectors)


# ------------------------------------------------------------------------------
# ngspice round trip
# ------------------------------------------------------------------------------

DECK = """\
wrdata round trip
.param res_scale=1 cap_scale=1 vdd=0.7
V1 a 0 PULSE(0 0.7 10p 20p 20p 140p 312.5p)
R1 a b {{1k*res_scale}}
C1 b 0 {{20f*cap_scale}}
.options method=trap
.control
tran 1p 700p
{control}.endc
.end
"""


def test_ngspice_round_trip(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n")
    control = waves.wrdata_control("rc.txt", ["v(b)", "i(v1)", "v(a)"])
    (tmp_path / "rc.sp").write_text(DECK.format(control=control))
    run = subprocess.run([ngspice, "-b", "rc.sp"], cwd=tmp_path, capture_output=True,
                         text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "error" not in (run.stdout + run.stderr).lower()

    data = waves.read_wrdata(tmp_path / "rc.txt", ["v(a)", "v(b)", "i(v1)"])
    assert data["time"][-1] == pytest.approx(700e-12, rel=1e-9)
    assert data["i(v1)"] == pytest.approx(-(data["v(a)"] - data["v(b)"]) / 1e3, abs=1e-9)
    assert measure.average_power_mw(data["time"], data["i(v1)"], data["v(a)"]) > 0
