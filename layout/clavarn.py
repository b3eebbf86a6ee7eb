import math
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

# LAYERS
NWELL = (64, 20)
DNWELL = (64, 18)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLY_RES = (66, 13)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
RPM = (86, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LVTN = (125, 44)
LABELS = {LI: (67, 5), MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

# RULES
# Values in um. Where the KLayout deck and Magic's full rules differ, the larger one is kept.
GRID = 0.005

NWELL_WIDTH = 0.84                # nwell.1
NWELL_SPACING = 1.27              # nwell.2a
NWELL_DNWELL_OUTSIDE = 0.4        # nwell.5a
DNWELL_HOLE_ENCLOSURE = 1.03      # nwell.6
NWELL_DNWELL_SPACING = 4.5        # nwell.7
DNWELL_WIDTH = 3.0                # dnwell.2
DNWELL_SPACING = 6.3              # dnwell.3

DIFF_SPACING = 0.27               # difftap.3
NWELL_PDIFF_ENCLOSURE = 0.18      # difftap.8
NDIFF_NWELL_SPACING = 0.34        # difftap.9
NWELL_NTAP_ENCLOSURE = 0.18       # difftap.10
PTAP_NWELL_SPACING = 0.13         # difftap.11
TAP_REACH = 15.0                  # LU.2, LU.3: every diffusion this close to a tap of its well
IMPLANT_ENCLOSURE = 0.125         # nsd.5a, psd.5a
IMPLANT_WIDTH = 0.38              # nsdm.2, psdm.2
LVTN_GATE_ENCLOSURE = 0.18        # lvtn.4b
LVTN_FET_SPACING = 0.415          # lvtn.3b, to a regular fet across its source and drain

POLY_WIDTH = 0.15                 # poly.1a
POLY_SPACING = 0.21               # poly.2
POLY_ENDCAP = 0.13                # poly.8
POLY_DIFF_SPACING = 0.075         # poly.4

LICON_SIZE = 0.17                 # licon.1
LICON_SPACING = 0.17              # licon.2
LICON_DIFF_END = 0.06             # licon.5c
LICON_TAP_END = 0.12              # licon.7
LICON_POLY_ENCLOSURE = 0.05       # licon.8
LICON_POLY_END = 0.08             # licon.8a
LICON_GATE_SPACING = 0.055        # licon.11
POLY_CONTACT_DIFF_SPACING = 0.235 # licon.9 + psdm.5a
NPC_LICON_ENCLOSURE = 0.1         # licon.15

LI_WIDTH = 0.17                   # li.1
LI_SPACING = 0.17                 # li.3
LI_LICON_END = 0.08               # li.5
LI_AREA = 0.0561                  # li.6

MCON_SIZE = 0.17                  # ct.1
MCON_SPACING = 0.19               # ct.2
MET1_MCON_ENCLOSURE = 0.03        # m1.4
MET1_MCON_END = 0.06              # m1.5
MET1_WIDTH = 0.14                 # m1.1
MET1_SPACING = 0.14               # m1.2
MET1_AREA = 0.083                 # m1.6

VIA_SIZE = 0.15                   # via.1a
VIA_SPACING = 0.17                # via.2
MET1_VIA_ENCLOSURE = 0.085        # via.5a, kept on all sides
MET2_VIA_ENCLOSURE = 0.085        # m2.5, kept on all sides
MET2_WIDTH = 0.14                 # m2.1
MET2_SPACING = 0.14               # m2.2
MET2_AREA = 0.0676                # m2.6

VIA2_SIZE = 0.2                   # via2.1a
VIA2_SPACING = 0.2                # via2.2
MET2_VIA2_ENCLOSURE = 0.085       # via2.4a, kept on all sides
MET3_VIA2_ENCLOSURE = 0.065       # m3.4
MET3_WIDTH = 0.3                  # m3.1
MET3_SPACING = 0.3                # m3.2
MET3_AREA = 0.24                  # m3.6

VIA3_SIZE = 0.2                   # via3.1
VIA3_SPACING = 0.2                # via3.2
MET3_VIA3_ENCLOSURE = 0.09        # via3.5, kept on all sides
MET4_VIA3_ENCLOSURE = 0.065       # m4.3
MET4_WIDTH = 0.3                  # m4.1
MET4_SPACING = 0.3                # m4.2
MET4_AREA = 0.24                  # m4.4a

RES_WIDTH = 0.35                  # the 0.35 um res_high_po
RES_HEAD = 2.16                   # licon.1c + li.5, poly beyond the marker at each end
RES_SLOT = (0.19, 2.0)            # licon.1b, licon.1c
RES_SLOT_INSET = 0.08             # licon.8a and li.5 around the slot
RES_SPACING = 0.21                # poly.2 between precision resistors
RES_POLY_SPACING = 0.48           # poly.9, to other poly and to diffusion
RES_NDIFF_SPACING = 0.525         # rpm.3 + rpm.6 + nsd.5a
RPM_ENCLOSURE = 0.2               # rpm.3
RPM_WIDTH = 1.27                  # rpm.1a
RES_NPC_ENCLOSURE = 0.095
RES_PSDM_ENCLOSURE = 0.11

CAPM_WIDTH = 1.0                  # capm.1
CAPM_SPACING = 0.84               # capm.2a
CAPM_MET3_ENCLOSURE = 0.2         # capm.3 asks 0.14
CAPM_VIA3_ENCLOSURE = 0.3         # capm.4 asks 0.14
CAPM_MET3_SPACING = 1.34          # capm.11 in Magic, where KLayout's capm.2b_a is 1.2
CAPM_TOP_INSET = 0.2              # met4 top plate inside capm
CAPM_TAB = 1.0                    # bottom plate met3 beside capm, where it is reached

# DERIVED SIZES
SD_LENGTH = LICON_SIZE + 2 * LICON_GATE_SPACING
STRIP_WIDTH = MCON_SIZE + 2 * MET1_MCON_ENCLOSURE
STRIP_INSET = (SD_LENGTH - STRIP_WIDTH) / 2
PAD = VIA_SIZE + 2 * MET1_VIA_ENCLOSURE
BUS_WIDTH = PAD
TAP_WIDTH = LICON_SIZE + 2 * LICON_DIFF_END

MIN_WIDTH = {LI: LI_WIDTH, MET1: MET1_WIDTH, MET2: MET2_WIDTH, MET3: MET3_WIDTH, MET4: MET4_WIDTH}
MIN_AREA = {LI: LI_AREA, MET1: MET1_AREA, MET2: MET2_AREA, MET3: MET3_AREA, MET4: MET4_AREA}
METALS = [LI, MET1, MET2, MET3, MET4]

# Cut between METALS[i] and METALS[i + 1]: layer, size, spacing, lower and upper enclosure
CUTS = [
    (MCON, MCON_SIZE, MCON_SPACING, 0.0, MET1_MCON_END),
    (VIA, VIA_SIZE, VIA_SPACING, MET1_VIA_ENCLOSURE, MET2_VIA_ENCLOSURE),
    (VIA2, VIA2_SIZE, VIA2_SPACING, MET2_VIA2_ENCLOSURE, MET3_VIA2_ENCLOSURE),
    (VIA3, VIA3_SIZE, VIA3_SPACING, MET3_VIA3_ENCLOSURE, MET4_VIA3_ENCLOSURE),
]

FETS = {
    "nfet_01v8": ("n", False),
    "nfet_01v8_lvt": ("n", True),
    "pfet_01v8": ("p", False),
    "pfet_01v8_lvt": ("p", True),
}


# GEOMETRY
def snap(value):
    return round(value / GRID) * GRID


def floor_grid(value):
    return math.floor(value / GRID + 1e-6) * GRID


def ceil_grid(value):
    return math.ceil(value / GRID - 1e-6) * GRID


def grow(box, dx, dy=None):
    dy = dx if dy is None else dy
    return (box[0] - dx, box[1] - dy, box[2] + dx, box[3] + dy)


def union(*boxes):
    return (min(b[0] for b in boxes), min(b[1] for b in boxes),
            max(b[2] for b in boxes), max(b[3] for b in boxes))


def center(box):
    return ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


def stretch(low, high, length):
    """Lengthens low..high to at least length about its middle, on the grid."""
    length = ceil_grid(length)
    if high - low >= length:
        return low, high
    low -= floor_grid((length - (high - low)) / 2)
    return low, low + length


@dataclass(frozen=True)
class Terminal:
    layer: tuple
    box: tuple
    name: str

    @property
    def center(self):
        return center(self.box)


@dataclass
class Drawn:
    terminals: dict
    box: tuple
    diffusion: tuple = None
    junctions: dict = None
    strips: list = field(default_factory=list)
    keepout: dict = field(default_factory=dict)

    def __getitem__(self, name):
        return self.terminals[name]


class Pen:
    """Draws rectangles into a cell and keeps their bounding box."""

    def __init__(self, cell):
        self.cell = cell
        self.box = None

    def rect(self, layer, box):
        box = tuple(snap(v) for v in box)
        if box[2] <= box[0] or box[3] <= box[1]:
            raise ValueError(f"empty rectangle {box} on {layer}")
        self.cell.add(gdstk.rectangle(box[:2], box[2:], layer=layer[0], datatype=layer[1]))
        self.box = box if self.box is None else union(self.box, box)
        return box

    def cuts(self, layer, box, size, spacing):
        """Fills box with the largest centred array of square cuts, returns the array's extent."""
        pitch = size + spacing
        box = (ceil_grid(box[0]), ceil_grid(box[1]), floor_grid(box[2]), floor_grid(box[3]))
        counts, starts = [], []
        for low, high in ((box[0], box[2]), (box[1], box[3])):
            count = math.floor((high - low + spacing) / pitch + 1e-6)
            if count < 1:
                raise ValueError(f"no {layer} cut fits in {box}")
            counts.append(count)
            starts.append(low + floor_grid((high - low - count * pitch + spacing) / 2))
        for i in range(counts[0]):
            for j in range(counts[1]):
                x, y = starts[0] + i * pitch, starts[1] + j * pitch
                self.rect(layer, (x, y, x + size, y + size))
        return (starts[0], starts[1],
                starts[0] + counts[0] * pitch - spacing, starts[1] + counts[1] * pitch - spacing)


def rect(cell, layer, box):
    return Pen(cell).rect(layer, box)


def wire(cell, layer, points, width=None):
    """Orthogonal wire through points, each segment a rectangle extended by half its width."""
    width = width or MIN_WIDTH[layer]
    half = width / 2
    pen = Pen(cell)
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        if xa != xb and ya != yb:
            raise ValueError(f"wire segment {(xa, ya)} to {(xb, yb)} is not orthogonal")
        pen.rect(layer, (min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half))
    return Terminal(layer, pen.box, "wire")


def label(cell, text, terminal):
    """Port text on the terminal's metal; it must be placed in the top cell."""
    layer, texttype = LABELS[terminal.layer]
    x, y = center(terminal.box)
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer, texttype=texttype))


# VIA STACKS
def via_stack(cell, at, bottom=LI, top=MET4, width=None, height=None):
    """Every metal from bottom to top on a rectangle centred at at, joined by cut arrays.

    The size defaults to the smallest square that the cuts and metal areas allow.
    """
    low, high = METALS.index(bottom), METALS.index(top)
    side = max(size + 2 * max(lower, upper) for _, size, _, lower, upper in CUTS[low:high])
    side = max([side] + [math.sqrt(MIN_AREA[m]) for m in METALS[low:high + 1]])
    half_x, half_y = (ceil_grid((size or side) / 2) for size in (width, height))
    x, y = snap(at[0]), snap(at[1])
    box = (x - half_x, y - half_y, x + half_x, y + half_y)
    pen = Pen(cell)
    terminals = {}
    for metal in METALS[low:high + 1]:
        if 2 * min(half_x, half_y) < MIN_WIDTH[metal] or 4 * half_x * half_y < MIN_AREA[metal]:
            raise ValueError(f"via stack {box} too small for {metal}")
        terminals[metal] = Terminal(metal, pen.rect(metal, box), "stack")
    for layer, size, spacing, lower, upper in CUTS[low:high]:
        pen.cuts(layer, grow(box, -max(lower, upper)), size, spacing)
    return Drawn(terminals, pen.box)


# TRANSISTORS
def _gate_end(pen, fingers, edge, direction):
    """Poly bar joining the fingers beyond one diffusion edge, with its licon row and li bar."""
    def span(near, far):
        a, b = edge + direction * near, edge + direction * far
        return min(a, b), max(a, b)

    licon_y = span(POLY_CONTACT_DIFF_SPACING, POLY_CONTACT_DIFF_SPACING + LICON_SIZE)
    poly_y = span(POLY_CONTACT_DIFF_SPACING - LICON_POLY_ENCLOSURE,
                  POLY_CONTACT_DIFF_SPACING + LICON_SIZE + LICON_POLY_ENCLOSURE)
    poly_x = stretch(fingers[0][0], fingers[-1][1], LICON_SIZE + 2 * LICON_POLY_END)
    pen.rect(POLY, (poly_x[0], poly_y[0], poly_x[1], poly_y[1]))
    for x_low, x_high in fingers:
        pen.rect(POLY, (x_low, min(edge, poly_y[0]), x_high, max(edge, poly_y[1])))
    row = pen.cuts(LICON, (poly_x[0] + LICON_POLY_END, licon_y[0], poly_x[1] - LICON_POLY_END, licon_y[1]),
                   LICON_SIZE, LICON_SPACING)
    pen.rect(NPC, grow(row, NPC_LICON_ENCLOSURE))
    return pen.rect(LI, (row[0] - LI_LICON_END, row[1], row[2] + LI_LICON_END, row[3]))


def _fet_core(pen, origin, kind, wf, l, nf, ends):
    """Diffusion, implants, gates and the licon and li of every source and drain strip."""
    polarity, lvt = FETS[kind]
    x0, y0 = origin
    width = nf * l + (nf + 1) * SD_LENGTH
    diffusion = pen.rect(DIFF, (x0, y0, x0 + width, y0 + wf))
    pen.rect(PSDM if polarity == "p" else NSDM, grow(diffusion, IMPLANT_ENCLOSURE))
    if lvt:
        pen.rect(LVTN, grow(diffusion, LVTN_GATE_ENCLOSURE))

    fingers = [(x0 + SD_LENGTH + j * (l + SD_LENGTH), x0 + (j + 1) * (l + SD_LENGTH)) for j in range(nf)]
    for x_low, x_high in fingers:
        low = y0 - POLY_ENDCAP if ends == "top" else y0
        high = y0 + wf + POLY_ENDCAP if ends == "bottom" else y0 + wf
        pen.rect(POLY, (x_low, low, x_high, high))
    bars = {}
    if ends in ("bottom", "both"):
        bars["bottom"] = _gate_end(pen, fingers, y0, -1)
    if ends in ("top", "both"):
        bars["top"] = _gate_end(pen, fingers, y0 + wf, 1)

    strips = []
    for i in range(nf + 1):
        x = x0 + i * (l + SD_LENGTH)
        column = pen.cuts(LICON, (x + LICON_GATE_SPACING, y0 + LICON_DIFF_END,
                                  x + SD_LENGTH - LICON_GATE_SPACING, y0 + wf - LICON_DIFF_END),
                          LICON_SIZE, LICON_SPACING)
        li_y = stretch(column[1] - LI_LICON_END, column[3] + LI_LICON_END, LI_AREA / LI_WIDTH + GRID)
        li = pen.rect(LI, (column[0], li_y[0], column[2], li_y[1]))
        strips.append({"x": x, "li": li})
    return diffusion, strips, bars


def _strip_metal(pen, strip):
    """mcon column and met1 strip over a source or drain li strip."""
    li = strip["li"]
    column = pen.cuts(MCON, li, MCON_SIZE, MCON_SPACING)
    x = strip["x"] + STRIP_INSET
    y = stretch(column[1] - MET1_MCON_END, column[3] + MET1_MCON_END, MET1_AREA / STRIP_WIDTH + GRID)
    return [x, y[0], x + STRIP_WIDTH, y[1]]


def _junctions(names, wf):
    """Drawn junction areas and perimeters, summed over the strips of each terminal."""
    drains, sources = names.count("d"), names.count("s")
    return {"ad": round(drains * SD_LENGTH * wf, 4), "as": round(sources * SD_LENGTH * wf, 4),
            "pd": round(drains * 2 * (SD_LENGTH + wf), 4), "ps": round(sources * 2 * (SD_LENGTH + wf), 4)}


def mosfet(cell, origin, kind, w, l, nf=1, gate_ends="bottom", gate_side="left", buses=True):
    """A fet of nf fingers with its diffusion's lower left corner at origin.

    Strips alternate source and drain from the left, starting with a source. The
    gate pads sit beyond the first strip (gate_side left) or the last, joined on
    met1 when gate_ends is both; the source bus runs below and the drain bus
    above, all on met1. Without buses, s and d are the first strips and strips
    lists them all. The caller draws the well and the body tap.
    """
    wf = snap(w / nf)
    if abs(wf * nf - w) > 1e-6:
        raise ValueError(f"W = {w} does not split into {nf} fingers on the grid")
    pen = Pen(cell)
    diffusion, strips, bars = _fet_core(pen, origin, kind, wf, l, nf, gate_ends)
    names = ["s" if i % 2 == 0 else "d" for i in range(nf + 1)]
    metal = [_strip_metal(pen, strip) for strip in strips]

    # gate pads
    if gate_side == "left":
        pad_x = (diffusion[0] + STRIP_INSET - MET1_SPACING - PAD, diffusion[0] + STRIP_INSET - MET1_SPACING)
    else:
        pad_x = (diffusion[2] - STRIP_INSET + MET1_SPACING, diffusion[2] - STRIP_INSET + MET1_SPACING + PAD)
    pads = {}
    for end, bar in bars.items():
        y = (bar[1] + bar[3]) / 2
        pad = (pad_x[0], y - PAD / 2, pad_x[1], y + PAD / 2)
        contact = grow(pad, -(PAD - MCON_SIZE) / 2)
        pen.rect(LI, union(bar, contact))
        pen.rect(MCON, contact)
        pads[end] = pad
    gate = pen.rect(MET1, union(*pads.values()))

    # source and drain buses
    terminals = {"g": Terminal(MET1, gate, "g")}
    if buses:
        for name, direction in (("s", -1), ("d", 1)):
            others = [m for m, n in zip(metal, names) if n != name] + list(pads.values())
            if direction < 0:
                edge = min(m[1] for m in others) - MET1_SPACING
                bus = (metal[0][0], edge - BUS_WIDTH, metal[-1][2], edge)
            else:
                edge = max(m[3] for m in others) + MET1_SPACING
                bus = (metal[0][0], edge, metal[-1][2], edge + BUS_WIDTH)
            for m, n in zip(metal, names):
                if n == name:
                    m[1], m[3] = min(m[1], bus[1]), max(m[3], bus[3])
            terminals[name] = Terminal(MET1, pen.rect(MET1, bus), name)
    strip_terminals = [Terminal(MET1, pen.rect(MET1, m), n) for m, n in zip(metal, names)]
    if not buses:
        terminals["s"] = strip_terminals[0]
        terminals["d"] = strip_terminals[1]
    return Drawn(terminals, pen.box, diffusion, _junctions(names, wf), strip_terminals)


def nfet_01v8(cell, origin, w, l, nf=1, **options):
    return mosfet(cell, origin, "nfet_01v8", w, l, nf, **options)


def nfet_01v8_lvt(cell, origin, w, l, nf=1, **options):
    return mosfet(cell, origin, "nfet_01v8_lvt", w, l, nf, **options)


def pfet_01v8(cell, origin, w, l, nf=1, **options):
    return mosfet(cell, origin, "pfet_01v8", w, l, nf, **options)


def pfet_01v8_lvt(cell, origin, w, l, nf=1, **options):
    return mosfet(cell, origin, "pfet_01v8_lvt", w, l, nf, **options)


def well_box(device):
    """The n-well that a pfet's diffusion needs."""
    return grow(device.diffusion, NWELL_PDIFF_ENCLOSURE)


# TAPS
def _tap_contacts(pen, box, end):
    """One licon and one mcon row along the long axis of a tap strip."""
    along_x = box[2] - box[0] >= box[3] - box[1]
    middle = center(box)
    for layer, size, spacing, margin in ((LICON, LICON_SIZE, LICON_SPACING, max(end, LICON_TAP_END)),
                                         (MCON, MCON_SIZE, MCON_SPACING, max(end, MET1_MCON_END))):
        half = size / 2
        if along_x:
            row = (box[0] + margin, snap(middle[1] - half), box[2] - margin, snap(middle[1] - half) + size)
        else:
            row = (snap(middle[0] - half), box[1] + margin, snap(middle[0] - half) + size, box[3] - margin)
        pen.cuts(layer, row, size, spacing)


def tap(cell, box, kind):
    """An n-tap or p-tap strip on box, contacted along its length to li and met1."""
    pen = Pen(cell)
    pen.rect(TAP, box)
    pen.rect(NSDM if kind == "n" else PSDM, grow(box, IMPLANT_ENCLOSURE))
    _tap_contacts(pen, box, 0.0)
    pen.rect(LI, box)
    metal = pen.rect(MET1, box)
    return Drawn({"tap": Terminal(MET1, metal, "tap")}, pen.box, diffusion=box)


def tap_ring(cell, inner, kind, width=TAP_WIDTH, well=False):
    """A tap ring whose inner edge is the box inner. With well, an n-well covers ring and inside."""
    pen = Pen(cell)
    outer = grow(inner, width)
    sides = {
        "bottom": (outer[0], outer[1], outer[2], inner[1]),
        "top": (outer[0], inner[3], outer[2], outer[3]),
        "left": (outer[0], inner[1], inner[0], inner[3]),
        "right": (inner[2], inner[1], outer[2], inner[3]),
    }
    terminals = {}
    for name, side in sides.items():
        pen.rect(TAP, side)
        pen.rect(NSDM if kind == "n" else PSDM, grow(side, IMPLANT_ENCLOSURE))
        pen.rect(LI, side)
        terminals[name] = Terminal(MET1, pen.rect(MET1, side), name)
        # Cuts keep LICON_TAP_END from the corner squares, so that mcons of adjacent sides stay MCON_SPACING apart.
        if name in ("bottom", "top"):
            _tap_contacts(pen, (inner[0], side[1], inner[2], side[3]), LICON_TAP_END)
        else:
            _tap_contacts(pen, side, LICON_TAP_END)
    if well:
        pen.rect(NWELL, grow(outer, NWELL_NTAP_ENCLOSURE))
    terminals["ring"] = terminals["bottom"]
    return Drawn(terminals, pen.box, diffusion=outer)


def isolated_pwell(cell, inner):
    """A p-well isolated by a deep n-well and its n-well ring.

    The p-tap ring (terminal body) has its inner edge on the box inner, which the
    NMOS devices keep their own spacing to. The n-tap ring (terminal well) sits in
    the middle of the n-well ring. Keep other n-wells NWELL_DNWELL_SPACING from the
    deep n-well and other deep n-wells DNWELL_SPACING.
    """
    pen = Pen(cell)
    body = tap_ring(cell, inner, "p")
    hole = grow(body.diffusion, PTAP_NWELL_SPACING)
    deep = grow(hole, DNWELL_HOLE_ENCLOSURE)
    if min(deep[2] - deep[0], deep[3] - deep[1]) < DNWELL_WIDTH:
        raise ValueError(f"deep n-well {deep} narrower than {DNWELL_WIDTH}")
    pen.rect(DNWELL, deep)
    ring = DNWELL_HOLE_ENCLOSURE + NWELL_DNWELL_OUTSIDE
    outer = grow(hole, ring)
    for side in ((outer[0], outer[1], outer[2], hole[1]), (outer[0], hole[3], outer[2], outer[3]),
                 (outer[0], hole[1], hole[0], hole[3]), (hole[2], hole[1], outer[2], hole[3])):
        pen.rect(NWELL, side)
    well = tap_ring(cell, grow(hole, snap((ring - TAP_WIDTH) / 2)), "n")
    terminals = {"body": body["ring"], "well": well["ring"]}
    keepout = {NWELL: grow(deep, NWELL_DNWELL_SPACING), DNWELL: grow(deep, DNWELL_SPACING)}
    return Drawn(terminals, union(pen.box, body.box, well.box), diffusion=deep, keepout=keepout)


# PSEUDO-RESISTOR
def pseudo_resistor(cell, origin, lvt=False, w=0.42, l=2.0):
    """Two pfets in series on one diffusion; the midpoint ties both gates and the element's own n-well.

    Terminals a and b are the ends, m the midpoint on its n-tap.
    """
    pen = Pen(cell)
    diffusion, strips, bars = _fet_core(pen, origin, "pfet_01v8_lvt" if lvt else "pfet_01v8", w, l, 2, "bottom")
    terminals = {}
    for name, strip in (("a", strips[0]), ("b", strips[2])):
        terminals[name] = Terminal(MET1, pen.rect(MET1, _strip_metal(pen, strip)), name)

    # midpoint ties gates and tap on li
    tap_y = diffusion[3] + DIFF_SPACING
    tap_box = (diffusion[0], tap_y, diffusion[2], tap_y + TAP_WIDTH)
    ntap = tap(cell, tap_box, "n")
    middle = strips[1]["li"]
    pen.rect(LI, (middle[0], bars["bottom"][1], middle[2], tap_y))
    well = pen.rect(NWELL, grow(union(diffusion, tap_box), NWELL_PDIFF_ENCLOSURE))
    terminals["m"] = ntap["tap"]

    end_area = round(SD_LENGTH * w, 4)
    end_perimeter = round(2 * (SD_LENGTH + w), 4)
    junctions = {"ad": end_area, "pd": end_perimeter, "as": round(end_area / 2, 4), "ps": round(end_perimeter / 2, 4)}
    keepout = {NWELL: grow(well, NWELL_SPACING)}
    return Drawn(terminals, union(pen.box, ntap.box), diffusion, junctions, keepout=keepout)


# POLY RESISTORS
def res_high_po(cell, origin, l):
    """One res_high_po of w = 0.35, its 66/13 marker exactly l long from origin upwards."""
    return res_high_po_series(cell, origin, l, 1)


def res_high_po_series(cell, origin, l, segments):
    """res_high_po of w = 0.35: straight segments side by side, joined in series by met1 jumpers.

    origin is the lower left corner of the first segment's 66/13 marker, which is
    exactly l long in every segment. Terminal a is the first segment's lower head,
    b the last segment's free head.
    """
    x0, y0 = origin
    pitch = RES_WIDTH + RES_SPACING
    pen = Pen(cell)
    heads = []
    for i in range(segments):
        x = x0 + i * pitch
        pen.rect(POLY, (x, y0 - RES_HEAD, x + RES_WIDTH, y0 + l + RES_HEAD))
        pen.rect(POLY_RES, (x, y0, x + RES_WIDTH, y0 + l))
        pair = []
        for low in (y0 - RES_HEAD, y0 + l):
            head = (x, low, x + RES_WIDTH, low + RES_HEAD)
            slot_x = x + (RES_WIDTH - RES_SLOT[0]) / 2
            slot_y = low + RES_SLOT_INSET
            pen.rect(LICON, (slot_x, slot_y, slot_x + RES_SLOT[0], slot_y + RES_SLOT[1]))
            pen.rect(LI, head)
            pen.cuts(MCON, grow(head, -(RES_WIDTH - MCON_SIZE) / 2, -MET1_MCON_END), MCON_SIZE, MCON_SPACING)
            pair.append(pen.rect(MET1, head))
        heads.append(pair)
    body = pen.box

    pen.rect(NPC, grow(body, RES_NPC_ENCLOSURE))
    pen.rect(PSDM, grow(body, RES_PSDM_ENCLOSURE))
    rpm = grow(body, RPM_ENCLOSURE)
    rpm_x = stretch(rpm[0], rpm[2], RPM_WIDTH)
    pen.rect(RPM, (rpm_x[0], rpm[1], rpm_x[1], rpm[3]))

    # series jumpers
    for i in range(segments - 1):
        end = 1 if i % 2 == 0 else 0
        pen.rect(MET1, union(heads[i][end], heads[i + 1][end]))
    last = 1 if segments % 2 == 1 else 0
    terminals = {"a": Terminal(MET1, heads[0][0], "a"), "b": Terminal(MET1, heads[-1][last], "b")}
    keepout = {POLY: grow(body, RES_POLY_SPACING), DIFF: grow(body, RES_POLY_SPACING),
               NSDM: grow(body, RES_NDIFF_SPACING)}
    return Drawn(terminals, pen.box, keepout=keepout)


# MIM CAPACITOR
def cap_mim_m3_1(cell, origin, w, l):
    """MIM unit of capm w x l with its lower left corner at origin.

    Terminal top is the met4 plate, which comes first in LVS; bottom is the met3
    tab to the right of capm, where via2 or via3 may land. Other met3 keeps out
    of keepout[MET3].
    """
    if min(w, l) < CAPM_WIDTH:
        raise ValueError(f"capm {w} x {l} under {CAPM_WIDTH}")
    x0, y0 = origin
    pen = Pen(cell)
    capm = pen.rect(CAPM, (x0, y0, x0 + w, y0 + l))
    plate = grow(capm, CAPM_MET3_ENCLOSURE)
    pen.rect(MET3, (plate[0], plate[1], plate[2] + CAPM_TAB, plate[3]))
    pen.cuts(VIA3, grow(capm, -CAPM_VIA3_ENCLOSURE), VIA3_SIZE, VIA3_SPACING)
    top = pen.rect(MET4, grow(capm, -CAPM_TOP_INSET))
    tab = (plate[2], plate[1], plate[2] + CAPM_TAB, plate[3])
    terminals = {"top": Terminal(MET4, top, "top"), "bottom": Terminal(MET3, tab, "bottom")}
    return Drawn(terminals, pen.box, keepout={MET3: grow(capm, CAPM_MET3_SPACING)})


# TOP
def main():
    library = gdstk.Library("clavarn")
    library.new_cell("clavarn")
    path = Path("build/gds/clavarn.gds")
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(path)


if __name__ == "__main__":
    main()
