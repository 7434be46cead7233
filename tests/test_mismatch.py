# ------------------------------------------------------------------------------
# test_mismatch.py  threshold mismatch on a netlist
# ------------------------------------------------------------------------------

import re

import pytest

from retime_tap import mismatch

CELL = """.subckt inv in out vdd vss
Nn1 out in vss vss nmos_lvt l=20n nfin=4 asej={4*9.2e-16}
Np1 out in vdd vdd pmos_lvt l=20n nfin=16 $ starve device
Cw out vss {0.15f*cap_scale}
.ends inv
"""


def test_every_finfet_gets_its_own_sigma():
    text, count = mismatch.vary(CELL)
    assert count == 2
    sigmas = [float(found) for found in re.findall(r"agauss\(0, ([0-9.e-]+), 1\)", text)]
    # 15 mV over the root of 4 and of 16 fins, in the order of the lines
    assert sigmas == [pytest.approx(0.0075), pytest.approx(0.00375)]
    assert "Cw out vss {0.15f*cap_scale}" in text
    assert text.splitlines()[2].endswith("$ starve device")
    assert "delvtrand" not in text.splitlines()[2].split("$")[1]


def test_a_netlist_without_finfets_or_with_offsets_fails():
    with pytest.raises(mismatch.MismatchError, match="no FinFET"):
        mismatch.vary("Rload a b 1k\n")
    with pytest.raises(mismatch.MismatchError, match="already"):
        mismatch.vary(mismatch.vary(CELL)[0])
    with pytest.raises(mismatch.MismatchError, match="nfin"):
        mismatch.vary("Nn1 out in vss vss nmos_lvt l=20n nfin={fins}\n")


def test_seed_line():
    assert mismatch.seed_line(7) == ".option seed=7"
    for seed in (0, -1, 1.5, "3", True):
        with pytest.raises(mismatch.MismatchError):
            mismatch.seed_line(seed)
    assert mismatch.SEEDS == tuple(range(1, 21))
