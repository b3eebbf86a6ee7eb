import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from clavarn.mirror_currents import (SCHEMATIC, figures, find, flatten, groups, measured, others, percent_error,
                                     ports)
from clavarn.model_bench import BenchError
from clavarn.netlist import NetlistError, devices

CASES = Path(__file__).parent / "cases"
CASE = CASES / "mirror_core.spice"
ROOT = Path(__file__).parents[1]


def members(found, name):
    return [(device.name, index) for device, index in found[name][1]]


def test_groups_are_found_by_their_nets_in_either_order():
    found = groups(devices(CASE, "clavarn"), CASE)
    assert members(found, "a1_tail") == [("X1", 0), ("X2", 2)]
    # X13 has source and drain both on OUT, so it carries no current of the stage
    assert members(found, "a1_stage") == [("X3", 2), ("X4", 0), ("X5", 0)]
    assert members(found, "a2_tail") == [("X6", 0), ("X7", 2)]
    assert members(found, "nbias_diode") == [("X8", 0)]
    assert members(found, "pbias_branch") == [("X9", 0)]
    assert members(found, "pbias_diode") == [("X10", 2)]
    assert found["a1_tail"][0] == "p" and found["a2_tail"][0] == "n"


def test_drains_move_behind_sources_that_read_positive():
    parts = devices(CASE, "clavarn")
    found = groups(parts, CASE)
    text = measured(ports(CASE, "clavarn"), parts, others(CASE, "clavarn"), found)
    lines = text.splitlines()
    assert lines[0] == ".subckt clavarn IN OUT VREF IBIAS EN TEST VDD VSS"
    assert lines[-1] == ".ends clavarn"
    by_name = {line.split()[0]: line.split() for line in lines[1:-1]}
    assert by_name["X1"][1:5] == ["mirror_a1_tail", "pbias", "VDD", "VDD"]
    assert by_name["X2"][1:5] == ["VDD", "pbias", "mirror_a1_tail", "VDD"]
    assert by_name["X10"][1:5] == ["VDD", "pbias", "mirror_pbias_diode", "VDD"]
    assert by_name["X11"][1:5] == ["VDD", "xbias_eni", "pbias", "VDD"]
    assert "w=8" in by_name["X1"] and "ad=2.24" in by_name["X2"]
    # out of a pfet's drain into the net, out of the net into an nfet's drain
    assert by_name["vm_a1_tail"] == ["vm_a1_tail", "mirror_a1_tail", "vs", "0"]
    assert by_name["vm_a1_stage"] == ["vm_a1_stage", "mirror_a1_stage", "OUT", "0"]
    assert by_name["vm_a2_tail"] == ["vm_a2_tail", "xa2_tl", "mirror_a2_tail", "0"]
    assert by_name["Cw0"] == ["Cw0", "pbias", "VSS", "1.5e-15"]
    assert len(by_name) == 13 + 6 + 1


def test_schematic_flattens_with_the_extractors_net_names(monkeypatch):
    monkeypatch.chdir(ROOT)
    top, flat, extra = flatten(SCHEMATIC)
    assert top == ["IN", "OUT", "VREF", "IBIAS", "EN", "TEST", "VDD", "VSS"]
    assert extra == []
    found = groups(flat, "schematic")
    assert [device.name for device, _ in found["a1_tail"][1]] == [f"xa1_XMT{i}" for i in range(1, 5)]
    assert len(found["a1_stage"][1]) == 8
    assert [device.nodes for device, _ in found["a2_tail"][1]] == [("xa2_tl", "nbias", "VSS", "VSS")] * 2
    assert {device.parameters["w"] for name in ("a1_tail", "a1_stage", "pbias_diode")
            for device, _ in found[name][1]} == {"8"}


def test_percent_error():
    assert percent_error(3.28e-6, 4e-6) == pytest.approx(-18.0)
    assert percent_error(8.4e-6, 8e-6) == pytest.approx(5.0)
    with pytest.raises(BenchError, match="not positive"):
        percent_error(1e-6, 0.0)
    with pytest.raises(BenchError, match="not finite"):
        percent_error(math.nan, 1e-6)


def test_figures_need_every_group():
    currents = {"a1_tail": 4e-6, "a1_stage": 8e-6, "a2_tail": 2e-6, "nbias_diode": 1e-6,
                "pbias_branch": 1e-6, "pbias_diode": 1e-6}
    result = figures(dict(currents, a1_tail=3.28e-6), currents)
    assert result["a1_tail_error_pct"] == pytest.approx(-18.0)
    assert result["a1_tail_ua"] == pytest.approx(3.28)
    assert result["a1_tail_schematic_ua"] == pytest.approx(4.0)
    assert "pbias_diode_error_pct" not in result
    del currents["a2_tail"]
    with pytest.raises(BenchError, match="a2_tail"):
        figures(currents, currents)


def test_missing_file_fails(tmp_path):
    with pytest.raises(NetlistError, match="missing"):
        ports(tmp_path / "none.spice", "clavarn")
    with pytest.raises(NetlistError, match="missing"):
        flatten([tmp_path / "none.spice"])


def lacking_a2_tail(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text("".join(line for line in CASE.read_text().splitlines(keepends=True)
                            if not line.startswith(("X6 ", "X7 "))))
    return path


def test_netlist_lacking_a_group_fails(tmp_path):
    path = lacking_a2_tail(tmp_path)
    assert find(devices(path, "clavarn"), "nbias", "xa2_tl") == []
    with pytest.raises(NetlistError, match="gate on nbias and its drain on xa2_tl"):
        groups(devices(path, "clavarn"), path)


def run_bench(tmp_path, netlist):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    environment = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_DIR=str(tmp_path),
                       SIGNOFF_NETLIST=str(netlist))
    return subprocess.run([sys.executable, "-m", "clavarn.mirror_currents"], env=environment, cwd=ROOT,
                          capture_output=True, text=True)


def test_command_fails_without_a_group_or_a_netlist(tmp_path):
    result = run_bench(tmp_path, lacking_a2_tail(tmp_path))
    assert result.returncode != 0
    assert "drain on xa2_tl" in result.stderr
    assert result.stdout == ""

    result = run_bench(tmp_path, tmp_path / "none.spice")
    assert result.returncode != 0
    assert "missing" in result.stderr

    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "clavarn.mirror_currents"], env=environment, cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "must be set" in result.stderr


def test_command_fails_when_a_run_fails(tmp_path):
    # The header holds no models, so ngspice cannot run the deck.
    result = run_bench(tmp_path, CASE)
    assert result.returncode != 0
    assert "mirror_currents: " in result.stderr
    assert "_error_pct" not in result.stdout


def test_a_value_missing_from_the_run_fails(tmp_path, monkeypatch):
    from clavarn import mirror_currents

    printed = {"a1_tail_a": 4e-6, "a1_stage_a": 8e-6, "nbias_diode_a": 1e-6, "pbias_branch_a": 1e-6,
               "pbias_diode_a": 1e-6}
    monkeypatch.setattr(mirror_currents, "run", lambda name, deck, directory: dict(printed))
    parts = devices(CASE, "clavarn")
    with pytest.raises(BenchError, match="printed no a2_tail_a"):
        mirror_currents.simulate("extracted", ports(CASE, "clavarn"), parts, [], tmp_path / "h.spice", tmp_path)
    printed["a2_tail_a"] = 2e-6
    currents, counts = mirror_currents.simulate("extracted", ports(CASE, "clavarn"), parts, [],
                                                tmp_path / "h.spice", tmp_path)
    assert currents["a2_tail"] == 2e-6 and counts["a1_stage"] == 3
    assert "vm_a2_tail xa2_tl mirror_a2_tail 0" in (tmp_path / "mirrors_extracted.spice").read_text()


def test_flat_netlist_stays_as_it_is():
    top, flat, extra = flatten([CASE])
    assert top == ports(CASE, "clavarn")
    assert [(device.name, device.nodes) for device in flat] == [(device.name, device.nodes)
                                                               for device in devices(CASE, "clavarn")]
    assert extra == ["Cw0 pbias VSS 1.5e-15"]


def test_a_block_with_other_elements_fails(tmp_path):
    path = tmp_path / "blocks.spice"
    path.write_text(".subckt clavarn A B\nX1 A B blk\n.ends clavarn\n.subckt blk P Q\nC1 P Q 1f\n.ends blk\n")
    with pytest.raises(NetlistError, match="other than subcircuit calls"):
        flatten([path])
