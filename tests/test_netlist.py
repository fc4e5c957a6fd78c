"""Known answers of the merge of parallel extracted transistors."""
import pytest

from corvid_ramp import netlist

CELL = """* two units, one flipped, a dummy and a lone device
.subckt demo a b c vss
X0 a b c vss sg13_hv_nmos ad=0.34p pd=2.68u as=0.17p ps=1.68u w=1u l=2u pre_layout=0
X1 c b a vss sg13_hv_nmos ad=0.17p pd=1.68u as=0.34p ps=2.68u w=1u
+ l=2u pre_layout=0
X2 vss vss vss vss sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X3 a b c vss sg13_hv_nmos ad=0.34p pd=2.68u as=0.17p ps=1.68u w=1u l=1u pre_layout=0
X4 a c cap_cmim w=10u l=10u
.ends demo
"""


def test_units_with_the_same_nodes_become_one_device():
    text, given, written = netlist.merge(CELL)
    devices = [line for line in text.splitlines() if line.startswith("X") and "mos" in line]
    assert (given, written) == (4, 2)
    assert any(line.endswith("m=2") and "l=2u" in line for line in devices)
    assert any("l=1u" in line and "m=" not in line for line in devices)
    assert "X4 a c cap_cmim w=10u l=10u" in text


def test_flipped_unit_keeps_its_areas_with_its_nodes():
    text, _, _ = netlist.merge(CELL)
    merged = [line for line in text.splitlines() if "m=2" in line][0].split()
    values = dict(word.split("=") for word in merged[6:])
    sides = {merged[1]: (values["ad"], values["pd"]), merged[3]: (values["as"], values["ps"])}
    assert sides == {"a": ("0.34p", "2.68u"), "c": ("0.17p", "1.68u")}


def test_an_existing_multiplicity_adds_up():
    cell = (".subckt demo a b vss\n"
            "X0 a b vss vss sg13_hv_pmos w=1u l=1u m=3\n"
            "X1 a b vss vss sg13_hv_pmos w=1u l=1u\n.ends\n")
    text, given, written = netlist.merge(cell)
    assert (given, written) == (2, 1)
    assert "m=4" in text


def test_unreadable_value_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.merge(".subckt demo a b vss\nX0 a b vss vss sg13_hv_nmos w=1u l\n.ends\n")


def test_open_subcircuit_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.merge(".subckt demo a b vss\nX0 a b vss vss sg13_hv_nmos w=1u l=1u\n")
