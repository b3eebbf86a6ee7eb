import os
import subprocess
import sys
from pathlib import Path

import pytest

from clavarn.netlist import NetlistError, capacitors, node_capacitance, spice_number

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parents[1]


def test_spice_numbers():
    assert spice_number("2.5f") == pytest.approx(2.5e-15)
    assert spice_number("3.1fF") == pytest.approx(3.1e-15)
    assert spice_number("1e-12") == pytest.approx(1e-12)
    assert spice_number("2meg") == pytest.approx(2e6)
    with pytest.raises(NetlistError):
        spice_number("f2")


def test_node_capacitance_of_one_subcircuit():
    elements = capacitors(CASES / "netlist_caps.spice", "clavarn")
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
        capacitors(CASES / "netlist_caps.spice", "clavarn_a1")


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "bad.spice"
    path.write_text(".subckt clavarn A B\nC1 A B twelve\n.ends clavarn\n")
    with pytest.raises(NetlistError):
        capacitors(path, "clavarn")


def run_wiring(netlist):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_NETLIST", None)
    if netlist is not None:
        environment["SIGNOFF_NETLIST"] = str(netlist)
    return subprocess.run([sys.executable, "-m", "clavarn.wiring_caps"], env=environment, cwd=ROOT,
                          capture_output=True, text=True)


def test_wiring_prints_extracted_beside_estimated():
    result = run_wiring(CASES / "netlist_caps.spice")
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["in_extracted_ff"]) == pytest.approx(16.0)
    assert float(printed["in_guard_extracted_ff"]) == pytest.approx(13.0)
    assert float(printed["x_vss_extracted_ff"]) == pytest.approx(2.2)
    # the estimates are the clavarn_wires subcircuit of the design
    assert float(printed["x_vss_estimated_ff"]) > 0


def test_wiring_without_a_netlist_fails(tmp_path):
    assert run_wiring(None).returncode != 0
    result = run_wiring(tmp_path / "none.spice")
    assert result.returncode != 0
    assert result.stdout == ""


def test_devices_keep_nodes_model_and_parameters():
    from clavarn.netlist import devices

    parts = devices(CASES / "netlist_stacks.spice", "clavarn")
    by_name = {device.name: device for device in parts}
    assert by_name["X1"].nodes == ("vs", "IN", "n1", "vd")
    assert by_name["X1"].model == "sky130_fd_pr__pfet_01v8_lvt"
    assert by_name["X6"].nodes == ("ic", "ic", "VREF", "ic")  # continued line
    assert by_name["X9"].nodes == ("inn", "VSS")
    assert by_name["X1"].parameters["w"] == "6.25"
    line = by_name["X3"].line("XR3", ["a", "b", "c", "d"])
    assert line.startswith("XR3 a b c d sky130_fd_pr__pfet_01v8_lvt ")
    assert "l=20" in line


def test_device_line_without_a_model_fails(tmp_path):
    from clavarn.netlist import devices

    path = tmp_path / "bad.spice"
    path.write_text(".subckt clavarn A B\nX1 A w=2\n.ends clavarn\n")
    with pytest.raises(NetlistError):
        devices(path, "clavarn")
