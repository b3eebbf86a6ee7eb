import importlib.util
from pathlib import Path

import gdstk
import pytest

from clavarn.netlist import devices

ROOT = Path(__file__).parents[1]
KEYS = ("ad", "as", "pd", "ps")


@pytest.fixture(scope="module")
def drawn():
    spec = importlib.util.spec_from_file_location("clavarn_layout", ROOT / "layout" / "clavarn.py")
    layout = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(layout)
    library = gdstk.Library("junctions")
    layout.draw_clavarn_a2(library)
    layout.draw_clavarn_bias(library)
    return layout.JUNCTIONS


@pytest.mark.parametrize("cell", ["clavarn_a2", "clavarn_bias"])
def test_schematic_junctions_are_the_drawn_ones(drawn, cell):
    """Every fet of the block is drawn under its schematic name, with the schematic's ad, as, pd and ps."""
    schematic = {device.name: device for device in devices(ROOT / "design" / f"{cell}.spice", cell)
                 if "fet" in device.model}
    table = drawn[cell]
    assert sorted(table) == sorted(schematic)
    for name, device in schematic.items():
        written = {key: float(device.parameters[key]) for key in KEYS}
        assert written == pytest.approx(table[name], abs=1e-6), name
