import tomllib
from pathlib import Path

import pytest

from clavarn.leakage import NODES, node_leakage, saturation_current

ROOT = Path(__file__).parents[1]


def test_nominal_current_is_area_and_perimeter_terms():
    assert saturation_current("pfet_01v8", 1.0, 0.0, 30.0) == pytest.approx(2.1483e-17, rel=1e-9)
    assert saturation_current("pfet_01v8_lvt", 0.0, 1.0, 30.0) == pytest.approx(1.4472e-16, rel=1e-9)
    assert saturation_current("pfet_01v8", 0.0, 1.0, 30.0) == pytest.approx(8.04e-16, rel=1e-9)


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
            assert leakage <= high <= 1.05 * leakage, row["name"]
    assert set(NODES) == set(parameters)
