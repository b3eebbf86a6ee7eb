import os
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

from clavarn import leakage
from clavarn.leakage import (MULTIPLES, NODES, WELL_DIODE, check_run, deck_lines, injection, main, node_leakage,
                             saturation_current, spice_lines, well_current, wells)
from posts import assert_refused, printed_figures, run_post

ROOT = Path(__file__).parents[1]


def test_nominal_current_is_area_and_perimeter_terms():
    assert saturation_current("pfet_01v8", 1.0, 0.0, 30.0) == pytest.approx(2.1483e-17, rel=1e-9, abs=0)
    assert saturation_current("pfet_01v8_lvt", 0.0, 1.0, 30.0) == pytest.approx(1.4472e-16, rel=1e-9, abs=0)
    assert saturation_current("pfet_01v8", 0.0, 1.0, 30.0) == pytest.approx(8.04e-16, rel=1e-9, abs=0)


def test_temperature_factor():
    # Eg/Vt falls from 42.66 at 30 C to 37.30 at 70 C, xtis ln(T/Tnom) adds 0.645,
    # and exp(5.998 / 1.3632) = 81.4.
    hot = saturation_current("pfet_01v8", 1.0, 1.0, 70.0)
    nominal = saturation_current("pfet_01v8", 1.0, 1.0, 30.0)
    assert hot / nominal == pytest.approx(81.4, rel=0.01)
    cold = saturation_current("pfet_01v8", 1.0, 1.0, 0.0)
    assert hot / cold == pytest.approx(4800, rel=0.02)


def test_refuses_bad_input():
    with pytest.raises(ValueError):
        saturation_current("nfet_01v8", 1.0, 1.0, 70.0)
    with pytest.raises(ValueError):
        saturation_current("pfet_01v8", -1.0, 1.0, 70.0)
    with pytest.raises(ValueError):
        node_leakage("OUT")


def test_injection_rows_carry_the_node_leakage():
    config = tomllib.loads((ROOT / "signoff" / "clavarn.toml").read_text())
    parameters = {"IN": "inj_in", "INN": "inj_inn", "X": "inj_x"}
    for node, parameter in parameters.items():
        rows = [row for row in config["spec"] if row.get("at", {}).get(parameter, [0]) != [0]]
        assert rows, f"no injection row for {node}"
        leakage = node_leakage(node)
        for row in rows:
            low, high = row["at"][parameter]
            assert low == -high
            assert leakage <= high, row["name"]
    assert set(NODES) == set(parameters)


# OWN TEMPERATURE

def test_node_currents_at_the_corner_temperatures():
    # 7 aA at 0 C, 0.29 fA at 27 C and 34 fA at 70 C on IN.
    assert node_leakage("IN", 0.0) == pytest.approx(7.06e-18, rel=0.01, abs=0)
    assert node_leakage("IN", 27.0) == pytest.approx(2.86e-16, rel=0.01, abs=0)
    assert node_leakage("IN", 70.0) == pytest.approx(3.39e-14, rel=0.01, abs=0)
    assert node_leakage("INN", 27.0) == pytest.approx(9.31e-16, rel=0.01, abs=0)
    assert node_leakage("X", 0.0) == pytest.approx(3.09e-17, rel=0.01, abs=0)


def test_injection_is_ten_times_on_in_and_once_elsewhere():
    assert injection("IN", 27.0) == pytest.approx(10 * node_leakage("IN", 27.0), rel=1e-12, abs=0)
    assert injection("INN", 70.0) == pytest.approx(node_leakage("INN", 70.0), rel=1e-12, abs=0)
    assert injection("X", 0.0) == pytest.approx(node_leakage("X", 0.0), rel=1e-12, abs=0)
    with pytest.raises(ValueError):
        injection("OUT", 27.0)


def test_printed_table_holds_the_asked_temperature(capsys):
    assert main(["--temp", "27"]) == 0
    table = capsys.readouterr().out
    assert "IN      27 C 2.864e-16 A       10 2.864e-15 A" in table
    assert " 70 C 3.387e-14" not in table


def test_deck_holds_the_generated_lines():
    assert deck_lines(ROOT / "benches" / "inject_own.sp") == spice_lines()


def test_deck_lines_refuse_a_deck_without_them(tmp_path):
    deck = tmp_path / "plain.sp"
    deck.write_text("title\n.end\n")
    with pytest.raises(ValueError):
        deck_lines(deck)


def test_ngspice_gives_the_same_currents(tmp_path):
    sources = []
    for node in NODES:
        name = node.lower()
        sources += [f"B{name} 0 n{name} I = {{saturation_{name}}} * leak_scale(temper + 273.15)",
                    f"R{name} n{name} 0 1"]
    for temp_c in (0.0, 27.0, 70.0):
        deck = tmp_path / f"law_{temp_c:g}.sp"
        deck.write_text("\n".join(["law of the saturation current", *spice_lines(), *sources,
                                   f".temp {temp_c:g}", ".control", "op",
                                   *[f"print v(n{node.lower()})" for node in NODES],
                                   ".endc", ".end", ""]))
        result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
        assert result.returncode == 0, result.stderr
        printed = dict(re.findall(r"^v\(n(\w+)\) = (\S+)$", result.stdout, flags=re.M))
        for node in NODES:
            assert float(printed[node.lower()]) == pytest.approx(node_leakage(node, temp_c), rel=1e-5, abs=0)


def test_check_run_compares_each_injected_current():
    current = injection("IN", 27.0)
    log = f"injected_in_a = {current:.5e}\ninjected_inn_a = 0\ninjected_x_a = 0\n"
    assert check_run(log, 27.0, {"IN": 10, "INN": 0, "X": 0}) == pytest.approx(0, abs=1e-3)
    assert check_run(log, 27.0, {"IN": 5, "INN": 0, "X": 0}) == pytest.approx(100, rel=1e-3)
    assert check_run(log, 27.0, {"IN": -10, "INN": 0, "X": 0}) == pytest.approx(200, rel=1e-3)
    assert check_run(log, 0.0, {"IN": 10, "INN": 0, "X": 0}) > 1000


def test_check_run_refuses_missing_or_stray_currents():
    current = injection("X", 70.0)
    log = f"injected_in_a = 0\ninjected_x_a = {current:.5e}\n"
    with pytest.raises(ValueError):
        check_run(log, 70.0, {"IN": 0, "INN": 0, "X": 1})
    stray = f"injected_in_a = 1e-15\ninjected_inn_a = 0\ninjected_x_a = {current:.5e}\n"
    with pytest.raises(ValueError):
        check_run(stray, 70.0, {"IN": 0, "INN": 0, "X": 1})
    with pytest.raises(ValueError):
        check_run("injected_in_a = 0\ninjected_inn_a = 0\ninjected_x_a = 0\n", 70.0, {"IN": 0, "INN": 0, "X": 0})


def test_post_reads_the_run_folder(tmp_path):
    current = injection("INN", 0.0)
    (tmp_path / "run.log").write_text(f"injected_in_a = 0\ninjected_inn_a = {-current:.5e}\ninjected_x_a = 0\n")
    environment = dict(os.environ, SIGNOFF_TEMP="0", SIGNOFF_MULTIPLE_IN="0",
                       SIGNOFF_MULTIPLE_INN="-1", SIGNOFF_MULTIPLE_X="0")
    result = run_post("clavarn.leakage", tmp_path, ["--post"], environment)
    assert result.returncode == 0, result.stderr
    assert printed_figures(result)["current_error_pct"] < 0.01
    hot = dict(environment, SIGNOFF_TEMP="70")
    assert printed_figures(run_post("clavarn.leakage", tmp_path, ["--post"], hot))["current_error_pct"] > 99


def test_post_refuses_a_missing_log(tmp_path):
    environment = dict(os.environ, SIGNOFF_TEMP="27", SIGNOFF_MULTIPLE_IN="10",
                       SIGNOFF_MULTIPLE_INN="0", SIGNOFF_MULTIPLE_X="0")
    assert_refused(run_post("clavarn.leakage", tmp_path, ["--post"], environment), "run.log")


def test_own_temperature_rows_carry_the_multiples():
    config = tomllib.loads((ROOT / "signoff" / "clavarn.toml").read_text())
    rows = [row for row in config["spec"] if row["figure"].startswith("inject_own.")]
    for node, multiple in MULTIPLES.items():
        parameter = f"multiple_{node.lower()}"
        driven = [row for row in rows if row["at"][parameter] != [0]]
        assert len(driven) == 7, node
        for row in driven:
            assert row["at"][parameter] == [-multiple, multiple], row["name"]
            assert all(row["at"][other] == [0] for other in row["at"] if other != parameter), row["name"]


def test_check_run_takes_the_worse_node_in_either_order():
    exact_in, exact_x = injection("IN", 70.0), injection("X", 70.0)
    for scale_in, scale_x in ((1.0, 1.5), (1.5, 1.0)):
        log = f"injected_in_a = {scale_in * exact_in:.6e}\ninjected_inn_a = 0\ninjected_x_a = {scale_x * exact_x:.6e}\n"
        assert check_run(log, 70.0, {"IN": 10, "INN": 0, "X": 1}) == pytest.approx(50, rel=1e-4)


# FLOATING WELLS

def test_well_current_known_answer():
    # One PR_in well, 55.208 um2 and 85.08 um, as ngspice gives the kit's n-well diode at 0.6 V.
    assert well_current(55.208, 85.08, 27.0) == pytest.approx(4.0135e-16, rel=1e-3, abs=0)
    assert well_current(55.208, 85.08, 70.0) == pytest.approx(2.0145e-13, rel=1e-3, abs=0)
    assert well_current(55.208, 85.08, 0.0) == pytest.approx(3.2599e-18, rel=1e-3, abs=0)


def test_well_current_catches_a_factor_of_two(monkeypatch):
    single = well_current(55.208, 85.08, 70.0)
    assert well_current(2 * 55.208, 2 * 85.08, 70.0) == pytest.approx(2 * single, rel=1e-12, abs=0)
    doubled = dict(WELL_DIODE, js=2 * WELL_DIODE["js"], jsw=2 * WELL_DIODE["jsw"])
    monkeypatch.setitem(leakage.__dict__, "WELL_DIODE", doubled)
    assert well_current(55.208, 85.08, 70.0) != pytest.approx(2.0145e-13, rel=0.5, abs=0)


def test_well_current_refuses_bad_input():
    with pytest.raises(ValueError):
        well_current(-1.0, 1.0, 27.0)
    with pytest.raises(ValueError):
        well_current(1.0, 1.0, -300.0)


def test_wells_are_listed_with_their_sizes():
    listed = {node: (area, perimeter) for _, node, area, perimeter in wells()}
    assert set(listed) == {"XFB.FA", "XA2.RA"}
    assert all(area > 0 and perimeter > 0 for area, perimeter in listed.values())


def test_wells_refuse_a_netlist_without_them(tmp_path):
    empty = tmp_path / "wells.spice"
    empty.write_text(".subckt clavarn_wells VSS\n.ends\n")
    with pytest.raises(ValueError):
        wells(empty)
    with pytest.raises(ValueError):
        wells(tmp_path / "missing.spice")


def test_printed_table_lists_the_wells(capsys):
    assert main([]) == 0
    table = capsys.readouterr().out
    for name, node, _, _ in wells():
        assert re.search(rf"^{name} +{re.escape(node)} ", table, flags=re.M), name
