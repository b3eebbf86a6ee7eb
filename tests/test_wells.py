import importlib.util
import os
import re
import subprocess
from pathlib import Path

import gdstk
import pytest

from clavarn.leakage import WELL_DIODE, well_current, wells

ROOT = Path(__file__).parents[1]
GDS = ROOT / "build" / "gds" / "clavarn.gds"
KIT_CARD = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "ngspice" / "parasitics" \
    / "sky130_fd_pr__model__parasitic__diode_ps2nw.model.spice"
CARD_KEYS = {"js": "js", "jsw": "jsw", "n": "n", "eg": "eg", "xti": "xti", "tref": "tref"}

# Blocks that hold a floating well, and the line that places their wells in a deck
BLOCKS_WITH_WELLS = ("clavarn_fb", "clavarn_a2")


@pytest.fixture(scope="module")
def layout():
    spec = importlib.util.spec_from_file_location("clavarn_layout_wells", ROOT / "layout" / "clavarn.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    module.draw()
    return module


def kit_card():
    if not KIT_CARD.is_file():
        raise AssertionError(f"{KIT_CARD} is missing")
    values = {}
    for key, value in re.findall(r"^\+\s*(\w+)\s*=\s*([-+0-9.e]+)", KIT_CARD.read_text(), flags=re.M):
        values[key] = float(value)
    return values


# GENERATED FILES

def test_generated_files_are_the_layouts(layout):
    for path, text in layout.wells_files().items():
        assert (ROOT / path).read_text() == text, f"{path} differs from make layout's, rerun it"


def test_every_floating_well_is_in_the_netlist(layout):
    drawn = {f"{instance}.{node}" for instance, node in layout.WELLS}
    assert drawn == {node for _, node, _, _ in wells()}
    assert {"XFB.FA", "XA2.RA"} <= drawn
    assert not {"XFB.IA", "XFB.IC"} & drawn


def test_pr_in_wells_are_on_vref():
    text = (ROOT / "design" / "clavarn_fb.spice").read_text()
    bodies = re.findall(r"(?m)^XMI\d \S+ \S+ \S+ (\S+) ", text)
    assert bodies == ["VREF"] * 4


# DRAWN WELLS

def test_netlist_wells_are_the_drawn_ones(layout):
    """Each well's area and perimeter in the netlist are those of its merged n-well in the GDS."""
    assert GDS.is_file(), f"{GDS} is missing, run make layout"
    library = gdstk.read_gds(GDS)
    top = next(cell for cell in library.top_level() if cell.name == "clavarn")
    merged = gdstk.boolean(top.get_polygons(layer=layout.NWELL[0], datatype=layout.NWELL[1]), [], "or")
    placed = {}
    for reference in top.references:
        assert reference.rotation == 0 and not reference.x_reflection and reference.magnification == 1
        placed.setdefault(reference.cell.name, []).append(reference.origin)
    netlist = {node: (area, perimeter) for _, node, area, perimeter in wells()}
    for (instance, node), (cell, box) in layout.WELLS.items():
        assert len(placed.get(cell, [])) == 1, cell
        x, y = placed[cell][0]
        point = ((box[0] + box[2]) / 2 + x, (box[1] + box[3]) / 2 + y)
        found = [polygon for polygon in merged if polygon.contain(point)]
        assert len(found) == 1, f"{instance}.{node}"
        area, perimeter = netlist[f"{instance}.{node}"]
        assert found[0].area() == pytest.approx(area, abs=1e-3), f"{instance}.{node}"
        assert found[0].perimeter() == pytest.approx(perimeter, abs=1e-3), f"{instance}.{node}"


# KIT CARD

def test_card_parameters_are_the_kits(layout):
    card = kit_card()
    for key, kit_key in CARD_KEYS.items():
        assert WELL_DIODE[key] == card[kit_key], key
        assert layout.NWELL_DIODE[key] == card[kit_key], key
    assert "ns" not in card


@pytest.mark.parametrize("temp_c", [27.0, 70.0])
def test_junction_current_is_the_kit_diodes(tmp_path, temp_c):
    """The wells' current source, the kit's diode and clavarn.leakage agree in one ngspice run."""
    area, perimeter = 55.208, 85.08
    card = KIT_CARD.read_text()
    deck = tmp_path / "card.sp"
    deck.write_text("\n".join([
        "kit n-well diode against the wells' junction",
        ".param sky130_fd_pr__model__parasitic__diode_ps2nw__ajunction_mult=1",
        ".param sky130_fd_pr__model__parasitic__diode_ps2nw__pjunction_mult=1",
        card,
        (ROOT / "design" / "clavarn_wells.spice").read_text(),
        ".option scale=1.0u",
        "Vkit kit 0 0.6",
        f"Dkit 0 kit sky130_fd_pr__model__parasitic__diode_ps2nw area={area} pj={perimeter}",
        "Vown own 0 0.6",
        f"Xown own 0 nwell_junction area={area} perimeter={perimeter}",
        "Vkitf kitf 0 -0.1",
        f"Dkitf 0 kitf sky130_fd_pr__model__parasitic__diode_ps2nw area={area} pj={perimeter}",
        "Vownf ownf 0 -0.1",
        f"Xownf ownf 0 nwell_junction area={area} perimeter={perimeter}",
        ".options gmin=1e-30",
        f".temp {temp_c:g}",
        ".control", "op", "print i(vkit) i(vown) i(vkitf) i(vownf)", ".endc", ".end", ""]))
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    assert result.returncode == 0, result.stderr
    printed = {name: float(value) for name, value in re.findall(r"^i\((\w+)\) = (\S+)$", result.stdout, flags=re.M)}
    assert printed["vown"] == pytest.approx(printed["vkit"], rel=1e-3, abs=0)
    assert printed["vownf"] == pytest.approx(printed["vkitf"], rel=1e-3, abs=0)
    assert -printed["vkit"] == pytest.approx(well_current(area, perimeter, temp_c), rel=1e-3, abs=0)


# BENCHES

def places(text, cell):
    return re.search(rf"(?im)^x\S*\s.*\s{cell}\s*$", text) is not None


@pytest.mark.parametrize("deck", sorted(p.relative_to(ROOT).as_posix() for p in (ROOT / "benches").rglob("*.sp")))
def test_every_deck_with_floating_wells_places_them(deck):
    text = (ROOT / deck).read_text()
    if places(text, "clavarn"):
        template = deck.startswith("benches/model/")
        wanted = "@wells@" if template else ".include core_wells.inc"
        assert wanted in text.splitlines(), f"{deck} places clavarn without its wells"
    if any(places(text, block) for block in BLOCKS_WITH_WELLS):
        assert ".include block_wells.inc" in text.splitlines(), f"{deck} places a block without its wells"


def test_node_copies_carry_the_wells():
    """The own-conductance copies join every copied midpoint to its well's junction."""
    text = (ROOT / "benches" / "own_conductance.sp").read_text()
    line = re.search(r"(?m)^XWELLS (.*) 0 clavarn_wells$", text)
    assert line, "own_conductance.sp places no wells"
    copies = line[1].split()
    ports = re.search(r"(?m)^\.subckt clavarn_wells (.*) VSS$", (ROOT / "design" / "clavarn_wells.spice").read_text())[1]
    assert len(copies) == len(ports.split())
    for copy, port in zip(copies, ports.split()):
        assert copy == "n" + port.split("_", 1)[1].lower(), port
        assert re.search(rf"(?m)^X\w+ \w+ {copy} {copy} {copy} sky130_fd_pr__pfet", text), copy
