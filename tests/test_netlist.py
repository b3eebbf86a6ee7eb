from pathlib import Path

import pytest

from clavarn.netlist import NetlistError, capacitors, node_capacitance, spice_number

CASES = Path(__file__).parent / "cases"


def test_spice_numbers():
    assert spice_number("2.5f") == pytest.approx(2.5e-15)
    assert spice_number("3.1fF") == pytest.approx(3.1e-15)
    assert spice_number("1e-12") == pytest.approx(1e-12)
    assert spice_number("2meg") == pytest.approx(2e6)
    with pytest.raises(NetlistError):
        spice_number("f2")


def test_node_capacitance_of_one_subcircuit():
    elements = capacitors(CASES / "extracted_caps.spice", "clavarn")
    into_in = node_capacitance(elements, "in")
    assert into_in["VD"] == pytest.approx(13e-15)
    assert into_in["VSS"] == pytest.approx(3e-15)
    assert sum(into_in.values()) == pytest.approx(16e-15)

    # the MIM device and a capacitor from X to itself are not wiring
    assert node_capacitance(elements, "X") == {"VSS": pytest.approx(2.2e-15)}


def test_missing_file_and_subcircuit_fail(tmp_path):
    with pytest.raises(NetlistError, match="missing"):
        capacitors(tmp_path / "none.spice", "clavarn")
    with pytest.raises(NetlistError, match="no subcircuit"):
        capacitors(CASES / "extracted_caps.spice", "clavarn_a1")


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "bad.spice"
    path.write_text(".subckt clavarn A B\nC1 A B twelve\n.ends clavarn\n")
    with pytest.raises(NetlistError):
        capacitors(path, "clavarn")
