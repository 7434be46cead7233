# ------------------------------------------------------------------------------
# test_netlist.py  FinFET lines and their gate length
# ------------------------------------------------------------------------------

import pytest

from retime_tap import netlist

GOOD = """* two inverters
.subckt pair in out vdd vss
Nup mid in vdd vdd pmos_lvt l=20n nfin=2 asej={2*9.2e-16}
Ndown mid in vss vss nmos_lvt
+ l=20n nfin=2 $ continued
Nup2 out mid vdd vdd pmos_lvt l = 2e-8 nfin=2
Ndown2 out mid vss vss nmos_lvt l=0.02u nfin=2 psej={2 * (2*27e-9 + 34e-9)}
Cw_mid mid vss {0.15f*cap_scale}
.ends
.control
noise v(out) vin dec 10 1k 1g
.endc
"""


def test_only_20n_gates_pass():
    assert netlist.gate_faults(GOOD) == []
    devices, faults = netlist.finfets(GOOD)
    assert [device.name for device in devices] == ["Nup", "Ndown", "Nup2", "Ndown2"]
    assert devices[1].params["l"] == "20n" and devices[1].nodes == ["mid", "in", "vss", "vss"]
    assert faults == []


def test_longer_gate_fails_and_names_the_device():
    faults = netlist.gate_faults(GOOD.replace("Nup2 out mid vdd vdd pmos_lvt l = 2e-8", "Nup2 out mid vdd vdd pmos_lvt l=40n"))
    assert len(faults) == 1
    assert "Nup2" in faults[0] and "l=40n" in faults[0] and faults[0].startswith("line 6:")


def test_device_without_length_fails():
    faults = netlist.gate_faults(GOOD.replace("+ l=20n nfin=2", "+ nfin=2"))
    assert faults == ["line 4: Ndown has no l"]


def test_length_from_a_parameter_fails():
    faults = netlist.gate_faults(GOOD.replace("l=0.02u", "l={gate}"))
    assert faults == ["line 7: Ndown2 has l={gate}, not 20n"]


@pytest.mark.parametrize("line", [
    "Nbad mid in vss vss l=20n nfin=2",
    "Nbad mid in vss vss resistor l=20n nfin=2",
    "Nbad mid in nmos_lvt l=20n nfin=2",
    "Nbad mid in vss vss nmos_lvt l=20n stray",
    "Nbad mid in vss vss nmos_lvt l={20n nfin=2",
])
def test_garbled_device_line_fails(line):
    faults = netlist.gate_faults(GOOD.replace("Cw_mid", line + "\nCw_mid"))
    assert len(faults) == 1 and "Nbad" in faults[0]


def test_continuation_without_a_line_fails():
    with pytest.raises(netlist.NetlistError, match="continuation"):
        netlist.finfets("+ l=20n\n")


def test_numbers_with_scale_suffixes():
    assert netlist.number("20n") == pytest.approx(20e-9)
    assert netlist.number("20nm") == pytest.approx(20e-9)
    assert netlist.number("1meg") == pytest.approx(1e6)
    assert netlist.number("2e-8") == pytest.approx(20e-9)
    assert netlist.number("{gate}") is None
