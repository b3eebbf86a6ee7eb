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
    well: tuple = None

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


def _fet_core(pen, origin, kind, wf, l, nf, ends, sd=None):
    """Diffusion, implants, gates and the licon and li of every source and drain strip.

    l is one gate length for every finger, or a list of them from the left, and sd
    the lengths of the nf + 1 strips (SD_LENGTH each by default).
    """
    polarity, lvt = FETS[kind]
    x0, y0 = origin
    lengths = list(l) if isinstance(l, (list, tuple)) else [l] * nf
    sd = list(sd) if sd else [SD_LENGTH] * (nf + 1)
    if len(lengths) != nf or len(sd) != nf + 1:
        raise ValueError(f"{len(lengths)} gate lengths and {len(sd)} strips for {nf} fingers")
    width = sum(lengths) + sum(sd)
    diffusion = pen.rect(DIFF, (x0, y0, x0 + width, y0 + wf))
    pen.rect(PSDM if polarity == "p" else NSDM, grow(diffusion, IMPLANT_ENCLOSURE))
    if lvt:
        pen.rect(LVTN, grow(diffusion, LVTN_GATE_ENCLOSURE))

    starts = [snap(x0 + sum(lengths[:i]) + sum(sd[:i])) for i in range(nf + 1)]
    fingers = [(snap(starts[j] + sd[j]), snap(starts[j] + sd[j] + lengths[j])) for j in range(nf)]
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
    for x, length in zip(starts, sd):
        column = pen.cuts(LICON, (x + LICON_GATE_SPACING, y0 + LICON_DIFF_END,
                                  x + length - LICON_GATE_SPACING, y0 + wf - LICON_DIFF_END),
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


def tap(cell, box, kind, metal=True):
    """An n-tap or p-tap strip on box, contacted along its length to li and, with metal, to met1.

    Without metal the strip stops at li, so that met1 may cross it; it then joins its
    net through the well or the substrate alone.
    """
    pen = Pen(cell)
    pen.rect(TAP, box)
    pen.rect(NSDM if kind == "n" else PSDM, grow(box, IMPLANT_ENCLOSURE))
    if metal:
        _tap_contacts(pen, box, 0.0)
        top = Terminal(MET1, pen.rect(MET1, box), "tap")
    else:
        _tap_licons(pen, box)
        top = Terminal(LI, box, "tap")
    pen.rect(LI, box)
    return Drawn({"tap": top}, pen.box, diffusion=box)


def _tap_licons(pen, box):
    along_x = box[2] - box[0] >= box[3] - box[1]
    middle = center(box)
    half = LICON_SIZE / 2
    if along_x:
        row = (box[0] + LICON_TAP_END, snap(middle[1] - half), box[2] - LICON_TAP_END, snap(middle[1] - half) + LICON_SIZE)
    else:
        row = (snap(middle[0] - half), box[1] + LICON_TAP_END, snap(middle[0] - half) + LICON_SIZE, box[3] - LICON_TAP_END)
    pen.cuts(LICON, row, LICON_SIZE, LICON_SPACING)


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
def pseudo_resistor(cell, origin, lvt=False, w=0.42, l=2.0, driven_lvt=False, body_tap=False):
    """Two pfets in series on one diffusion; the midpoint ties both gates and, by default, their n-well.

    Terminals a and b are the ends, m the midpoint on its n-tap. driven_lvt makes the
    pfet on b alone an lvt one. With body_tap the n-tap is a terminal w of its own for a
    driven node, and m is the midpoint's li.
    """
    pen = Pen(cell)
    # An lvt gate beside a regular one needs lvtn's enclosure and spacing across the middle strip
    middle_length = SD_LENGTH
    if driven_lvt:
        middle_length = snap(LVTN_GATE_ENCLOSURE + LVTN_FET_SPACING + GRID)
    diffusion, strips, bars = _fet_core(pen, origin, "pfet_01v8_lvt" if lvt else "pfet_01v8", w, l, 2, "bottom",
                                        sd=[SD_LENGTH, middle_length, SD_LENGTH])
    if driven_lvt:
        gate_x = strips[1]["x"] + middle_length
        pen.rect(LVTN, (gate_x - LVTN_GATE_ENCLOSURE, diffusion[1] - LVTN_GATE_ENCLOSURE,
                        diffusion[2] + LVTN_GATE_ENCLOSURE, diffusion[3] + LVTN_GATE_ENCLOSURE))
    terminals = {}
    for name, strip in (("a", strips[0]), ("b", strips[2])):
        terminals[name] = Terminal(MET1, pen.rect(MET1, _strip_metal(pen, strip)), name)

    # midpoint ties gates, and tap unless driven
    tap_y = diffusion[3] + DIFF_SPACING
    tap_box = (diffusion[0], tap_y, diffusion[2], tap_y + TAP_WIDTH)
    ntap = tap(cell, tap_box, "n")
    middle = strips[1]["li"]
    well = pen.rect(NWELL, grow(union(diffusion, tap_box), NWELL_PDIFF_ENCLOSURE))
    if body_tap:
        terminals["m"] = Terminal(LI, pen.rect(LI, (middle[0], bars["bottom"][1], middle[2], middle[3])), "m")
        terminals["w"] = ntap["tap"]
    else:
        pen.rect(LI, (middle[0], bars["bottom"][1], middle[2], tap_y))
        terminals["m"] = ntap["tap"]

    end_area = round(SD_LENGTH * w, 4)
    end_perimeter = round(2 * (SD_LENGTH + w), 4)
    junctions = {"ad": end_area, "pd": end_perimeter,
                 "as": round(middle_length * w / 2, 4), "ps": round(middle_length + w, 4)}
    keepout = {NWELL: grow(well, NWELL_SPACING)}
    return Drawn(terminals, union(pen.box, ntap.box), diffusion, junctions, keepout=keepout, well=well)


# FLOATING WELLS
# Each pseudo-resistor element's midpoint n-well by schematic instance and node, with its cell
# and drawn box. make layout writes the junction of each to the substrate from this table.
WELLS = {}
WELLS_NETLIST = Path("design/clavarn_wells.spice")
WELLS_CORE = Path("benches/core_wells.inc")
WELLS_BLOCKS = Path("benches/block_wells.inc")

# The kit's n-well diode card, sky130_fd_pr__model__parasitic__diode_ps2nw, with area in um2 and perimeter in um
NWELL_DIODE = {"js": 4.21e-18, "jsw": 4.94e-18, "n": 1.0791, "eg": 1.17, "xti": 5.2, "tref": 30.0}
K_OVER_Q = 1.38064852e-23 / 1.6021766208e-19  # ngspice's constants
FORWARD_LIMIT = 10  # forward bias in units of n kT/q, about 0.28 V at 27 C


def floating_well(cell, instance, node, box):
    """Registers a well that no terminal drives, under the schematic name of its node."""
    if (instance, node) in WELLS:
        raise ValueError(f"well {instance}.{node} drawn twice")
    WELLS[(instance, node)] = (cell.name, box)


def well_size(box):
    """Area (um2) and perimeter (um) of a rectangular well."""
    width, height = box[2] - box[0], box[3] - box[1]
    return round(width * height, 4), round(2 * (width + height), 4)


def junction_current():
    """ngspice's diode current of the card from WELL to VSS, with area and perimeter as parameters.

    ngspice scales the sidewall term with an emission coefficient of 1 (the card gives no ns),
    and both terms follow the bias with n. Beyond FORWARD_LIMIT the exponential goes on as its
    tangent, since a current source has none of the diode's step limiting and Newton overflowed.
    """
    card = NWELL_DIODE
    nominal = card["tref"] + 273.15
    forward = f"(-v(WELL, VSS)*{1 / (card['n'] * K_OVER_Q):.8g}/(temper + 273.15))"
    bias = (f"(1 - ({forward} < {FORWARD_LIMIT} ? exp({forward})"
            f" : {math.exp(FORWARD_LIMIT):.8g}*({forward} - {FORWARD_LIMIT - 1})))")
    terms = []
    for density, size, emission in ((card["js"], "area", card["n"]), (card["jsw"], "perimeter", 1.0)):
        gap = card["eg"] / (emission * K_OVER_Q)
        terms.append(f"({{{size}}})*{density:g}*exp({gap:.8g}/{nominal:g} - {gap:.8g}/(temper + 273.15)"
                     f" + {card['xti'] / emission:.8g}*ln((temper + 273.15)/{nominal:g}))*{bias}")
    return " + ".join(terms)


def wells_files():
    """The wells' netlist and the lines that place it, by path."""
    wells = sorted(WELLS.items())
    ports = [f"{instance}_{node}" for (instance, node), _ in wells]
    netlist = [
        "* Clavarn floating n-wells to the substrate",
        "* Written by python3 layout/clavarn.py (make layout) from the drawn wells. Regenerate it, never edit it.",
        "",
        "* Magic's extraction gives each well its capacitance to VSS but no diode, so the junctions",
        "* are a cell of their own that every bench places beside the block by node name, in the",
        "* schematic runs and the extracted ones alike. They carry no capacitance for that reason.",
        ".subckt clavarn_wells " + " ".join(ports) + " VSS",
    ]
    for port, (_, (cell, box)) in zip(ports, wells):
        area, perimeter = well_size(box)
        netlist.append(f"X{port} {port} VSS nwell_junction area={area:g} perimeter={perimeter:g} ; drawn in {cell}")
    netlist += [
        ".ends clavarn_wells",
        "",
        "* N-WELL JUNCTION",
        "* The kit's n-well diode in DC, written as a current source, because ngspice puts gmin across",
        "* every diode, and at 0.6 V of reverse bias that draws ten times the junction's own current at 27 C.",
        ".subckt nwell_junction WELL VSS area=0 perimeter=0",
        "B1 WELL VSS I = " + junction_current(),
        ".ends nwell_junction",
        "",
    ]

    # A configuration that lists clavarn_wells as a cell takes its own copy in place of the included one.
    head = ["* Written by python3 layout/clavarn.py (make layout). Regenerate it, never edit it.",
            f".include ../{WELLS_NETLIST}"]
    nodes = [f"{instance}.{node}".lower() for (instance, node), _ in wells]
    return {
        WELLS_NETLIST: "\n".join(netlist),
        WELLS_CORE: "\n".join([*head, "XWELLS " + " ".join(f"xdut.{n}" for n in nodes) + " 0 clavarn_wells", ""]),
        WELLS_BLOCKS: "\n".join([*head, "XWELLS " + " ".join(nodes) + " 0 clavarn_wells", ""]),
    }


# POLY RESISTORS
def res_high_po(cell, origin, l):
    """One res_high_po of w = 0.35, its 66/13 marker exactly l long from origin upwards."""
    return res_high_po_series(cell, origin, l, 1)


def res_high_po_series(cell, origin, l, segments, tap=None):
    """res_high_po of w = 0.35: straight segments side by side, joined in series by met1 jumpers.

    origin is the lower left corner of the first segment's 66/13 marker, which is
    exactly l long in every segment. Terminal a is the first segment's lower head,
    b the last segment's free head, and tap the jumper after the first tap segments.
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
    jumpers = []
    for i in range(segments - 1):
        end = 1 if i % 2 == 0 else 0
        jumpers.append(pen.rect(MET1, union(heads[i][end], heads[i + 1][end])))
    last = 1 if segments % 2 == 1 else 0
    terminals = {"a": Terminal(MET1, heads[0][0], "a"), "b": Terminal(MET1, heads[-1][last], "b")}
    if tap is not None:
        terminals["tap"] = Terminal(MET1, jumpers[tap - 1], "tap")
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


# BLOCK ROUTING
TRACK = 0.32                      # band track and drop width, one via wide
TRACK_PITCH = 0.7
TRACK_SPACING = 0.3               # between device tracks inside a block
PIN_SIZE = 1.0
SHIELD_WIDTH = 2.0                # met1 guard under the IN route, on V_D
GUARD_WELL_WIDTH = 3.0            # V_D n-well under the guard


def via12(cell, at):
    return via_stack(cell, at, MET1, MET2)


def vbar(cell, layer, x, y0, y1, width=TRACK):
    """Vertical bar of width centred on x from y0 to y1."""
    return rect(cell, layer, (x - width / 2, min(y0, y1), x + width / 2, max(y0, y1)))


def hbar(cell, layer, y, x0, x1, width=TRACK):
    """Horizontal bar of width centred on y from x0 to x1."""
    return rect(cell, layer, (min(x0, x1), y - width / 2, max(x0, x1), y + width / 2))


class Band:
    """Horizontal met1 tracks across the top of a block, one a net, reached by met2 drops.

    A drop climbs on met2 from a via on a device terminal to its net's track. A pin
    climbs from its net's track (or from its own start, for a net with no track) to the
    block's top edge, where it ends in a square of PIN_SIZE.
    """

    def __init__(self, cell, nets, bottom):
        self.cell = cell
        self.y = {net: snap(bottom + TRACK / 2 + i * TRACK_PITCH) for i, net in enumerate(nets)}
        self.top = bottom + len(nets) * TRACK_PITCH
        self.drops = []
        self.pins = []

    def drop(self, net, x, y):
        self.drops.append((net, snap(x), snap(y)))

    def pin(self, name, net, x, y=None):
        self.pins.append((name, net, snap(x), None if y is None else snap(y)))

    def draw(self, top):
        bars = []
        for net, x, y in self.drops:
            bars.append((net, (x - TRACK / 2, min(y, self.y[net]) - TRACK / 2, x + TRACK / 2, max(y, self.y[net]) + TRACK / 2)))
        pins = {}
        xs = sorted(x for _, _, x, _ in self.pins)
        if any(b - a < PIN_SIZE + MET2_SPACING for a, b in zip(xs, xs[1:])):
            raise ValueError(f"pins closer than {PIN_SIZE + MET2_SPACING} at {xs}")
        for name, net, x, y in self.pins:
            start = self.y[net] if y is None else y
            bars.append((net, (x - TRACK / 2, start - TRACK / 2, x + TRACK / 2, top)))
            box = (x - PIN_SIZE / 2, top - PIN_SIZE, x + PIN_SIZE / 2, top)
            rect(self.cell, MET2, box)
            pins[name] = (MET2, (box[:2], box[2:]))
            label(self.cell, name, Terminal(MET2, box, name))
        for i, (net_a, a) in enumerate(bars):
            for net_b, b in bars[i + 1:]:
                if net_a != net_b and a[0] < b[2] + TRACK_SPACING and b[0] < a[2] + TRACK_SPACING \
                        and a[1] < b[3] + TRACK_SPACING and b[1] < a[3] + TRACK_SPACING:
                    raise ValueError(f"drops of {net_a} and {net_b} collide at {a} and {b}")
        for net, box in bars:
            rect(self.cell, MET2, box)

        # Two drops of one net closer than the met2 spacing are joined where they run side by side
        for i, (net_a, a) in enumerate(bars):
            for net_b, b in bars[i + 1:]:
                low, high = max(a[1], b[1]), min(a[3], b[3])
                gap = max(a[0], b[0]) - min(a[2], b[2])
                if net_a == net_b and high > low and 0 < gap < TRACK_SPACING:
                    rect(self.cell, MET2, (min(a[2], b[2]), low, max(a[0], b[0]), high))
        for net, y in self.y.items():
            xs = [x for n, x, _ in self.drops if n == net] + [x for _, n, x, y0 in self.pins if n == net and y0 is None]
            if not xs:
                continue
            hbar(self.cell, MET1, y, min(xs) - TRACK / 2, max(xs) + TRACK / 2)
            for x in xs:
                via12(self.cell, (x, y))
        return pins


def edge_pin(cell, pins, name, box):
    rect(cell, MET2, box)
    label(cell, name, Terminal(MET2, box, name))
    pins[name] = (MET2, (box[:2], box[2:]))


# A1
PAIR_FINGER = 6.25                # W/nf of MP1 and MP2, four fingers a unit, four units a device
PAIR_LENGTH = 4
PAIR_GAP = 1.0
MIRROR_GAP = 1.0


def _pair(cell, x0, y0):
    """MP1 (A, gate INP) and MP2 (B, gate INM) in ABBA over BAAB in the V_D well.

    A dummy finger closes each end of each row, its gate, source and drain on the
    ring. Each row has its gate and source tracks below and its drain tracks above;
    the near and far tracks swap between the rows, so both devices see the same
    wiring. Returns the well's ring, the west column of INP and the east exits.
    """
    rows = []
    y = y0
    for order in ("ABBA", "BAAB"):
        names = ["D"] + list(order) + ["D"]
        x = x0
        units = []
        for i, name in enumerate(names):
            side = "left" if i < len(names) // 2 else "right"
            if name == "D":
                device = pfet_01v8_lvt(cell, (x, y), PAIR_FINGER, PAIR_LENGTH, 1, gate_side=side)
            else:
                device = pfet_01v8_lvt(cell, (x, y), 4 * PAIR_FINGER, PAIR_LENGTH, 4, gate_side=side)
            units.append((name, side, device))
            x = device.diffusion[2] + PAIR_GAP
        source_y = units[1][2]["s"].center[1]
        near_gate = units[1][2]["s"].box[1] - TRACK_SPACING - TRACK / 2
        drain_top = units[1][2]["d"].box[3]
        near_drain = drain_top + TRACK_SPACING + TRACK / 2
        pitch = TRACK + TRACK_SPACING
        first, second = ("A", "B") if order == "ABBA" else ("B", "A")
        rows.append({"units": units, "y": y, "vs": source_y,
                     "gate": {first: near_gate, second: near_gate - pitch},
                     "drain": {first: near_drain, second: near_drain + pitch},
                     "bottom": near_gate - pitch - TRACK / 2, "top": near_drain + pitch + TRACK / 2})
        y = snap(near_drain + pitch + TRACK / 2 + 2 * TRACK_SPACING + (y - (near_gate - pitch - TRACK / 2)))

    left_dummy = rows[0]["units"][0][2]
    right_dummy = rows[0]["units"][-1][2]
    column_in = left_dummy["g"].box[0] - TRACK_SPACING - TRACK / 2
    east = right_dummy["g"].box[2] + TRACK_SPACING + TRACK / 2
    columns = {"INP": column_in}
    for i, net in enumerate(("INM", "VS", "N1", "N2")):
        columns[net] = snap(east + i * (TRACK + TRACK_SPACING))
    inner = (column_in - TRACK / 2 - TRACK_SPACING, rows[0]["bottom"] - TRACK_SPACING,
             columns["N2"] + TRACK / 2 + TRACK_SPACING, rows[1]["top"] + TRACK_SPACING)
    ring = tap_ring(cell, inner, "n", well=True)

    # exits and entry
    exits = {"N2": rows[0]["y"] + 1.5, "N1": rows[0]["y"] + 3.5,
             "INM": rows[1]["y"] + 1.5, "VS": rows[1]["y"] + 3.5, "INP": rows[0]["y"] + 3.1}

    # tracks and stubs
    spans = {net: [exits[net]] for net in columns}
    gate_net = {"A": "INP", "B": "INM"}
    drain_net = {"A": "N1", "B": "N2"}
    for row in rows:
        reach = {}
        for name, side, device in row["units"]:
            if name == "D":
                _tie_dummy(cell, device, side, inner, row is rows[0])
                continue
            pad = device["g"].box
            gate_y = row["gate"][name]
            rect(cell, MET1, (pad[0], gate_y - TRACK / 2, pad[2], pad[3]))
            via12(cell, (center(pad)[0], gate_y))
            reach.setdefault(gate_net[name], []).append(center(pad)[0])
            cx = center(device.diffusion)[0]
            drain_y = row["drain"][name]
            vbar(cell, MET1, cx, device["d"].box[1], drain_y + TRACK / 2)
            via12(cell, (cx, drain_y))
            reach.setdefault(drain_net[name], []).append(cx)
            via12(cell, (cx, row["vs"]))
            reach.setdefault("VS", []).append(cx)
        for net, xs in reach.items():
            y = {"INP": row["gate"]["A"], "INM": row["gate"]["B"], "N1": row["drain"]["A"],
                 "N2": row["drain"]["B"], "VS": row["vs"]}[net]
            ends = xs + [columns[net]]
            hbar(cell, MET2, y, min(ends) - TRACK / 2, max(ends) + TRACK / 2)
            via12(cell, (columns[net], y))
            spans[net].append(y)
    for net, x in columns.items():
        vbar(cell, MET1, x, min(spans[net]) - TRACK / 2, max(spans[net]) + TRACK / 2)
        via12(cell, (x, exits[net]))
    well = grow(ring.diffusion, NWELL_NTAP_ENCLOSURE)
    return {"ring": ring, "inner": inner, "well": well, "columns": columns, "exits": exits, "rows": rows}


def _tie_dummy(cell, device, side, inner, bottom_row):
    """Gate, source and drain of a dummy finger joined on met1 and run to the ring."""
    pad = device["g"].box
    if side == "left":
        x_low, x_high = pad[0], device.strips[0].box[2]
    else:
        x_low, x_high = device.strips[-1].box[0], pad[2]
    rect(cell, MET1, (x_low, device["s"].box[1], x_high, device["d"].box[3]))
    if bottom_row:
        rect(cell, MET1, (pad[0], inner[1] - 0.01, pad[2], device["s"].box[1]))
    else:
        rect(cell, MET1, (pad[0], device["d"].box[3], pad[2], inner[3] + 0.01))


def _mirror(cell, x0, y0):
    """MN3A/MN3B and MN4A/MN4B, each series pair crossed over two rows (3B 4B under 4A 3A).

    The rows are 20 um tall, so a li-only p-tap between them keeps every diffusion
    within TAP_REACH of a tap while the N3 and N4 crossings pass over it on met1.
    Returns the devices, the top of the bottom tap, the N1 via and the top tap.
    """
    pitch_x = 40 + 3 * SD_LENGTH + MIRROR_GAP
    row1 = y0 + 23.2                      # two tracks and the p-tap between the rows
    gate_reach = POLY_CONTACT_DIFF_SPACING + LICON_SIZE + LICON_POLY_ENCLOSURE
    m3b = nfet_01v8_lvt(cell, (x0, y0), 40, 20, 2)
    m4b = nfet_01v8_lvt(cell, (x0 + pitch_x, y0), 40, 20, 2)
    m4a = nfet_01v8_lvt(cell, (x0, row1), 40, 20, 2)
    m3a = nfet_01v8_lvt(cell, (x0 + pitch_x, row1), 40, 20, 2)

    # channel between the rows
    t1 = m3b["d"].box[3] + TRACK_SPACING + TRACK / 2
    t2 = t1 + TRACK + TRACK_SPACING
    tap_y = snap((t2 + row1 - gate_reach) / 2 - TAP_WIDTH / 2)
    tap(cell, (x0 - 0.435, tap_y, m3a.diffusion[2], tap_y + TAP_WIDTH), "p", metal=False)
    a, d = x0 + 15, x0 + 25
    c, b = x0 + pitch_x + 15, x0 + pitch_x + 25
    for x_from, x_to, y, low, high in ((a, b, t1, m3b, m3a), (c, d, t2, m4b, m4a)):
        vbar(cell, MET1, x_from, low["d"].box[1], y + TRACK / 2)
        via12(cell, (x_from, y))
        hbar(cell, MET2, y, x_from - TRACK / 2, x_to + TRACK / 2)
        via12(cell, (x_to, y))
        vbar(cell, MET1, x_to, y - TRACK / 2, high["s"].box[3])

    # gates and the diode on N2
    n2_y = m4a["d"].box[3] + TRACK_SPACING + TRACK / 2
    for low, high in ((m3b, m4a), (m4b, m3a)):
        pad = low["g"].box
        rect(cell, MET1, (pad[0], pad[1], pad[2], n2_y + TRACK / 2))
        via12(cell, (center(pad)[0], n2_y))
    diode_x = center(m3a.diffusion)[0] + 5
    vbar(cell, MET1, diode_x, m3a["d"].box[1], n2_y + TRACK / 2)
    via12(cell, (diode_x, n2_y))
    hbar(cell, MET2, n2_y, m3b["g"].box[0], diode_x + TRACK / 2)

    # N1 climbs past the N2 track on met1
    n1_x = center(m4a.diffusion)[0] + 5
    n1_y = n2_y + TRACK + TRACK_SPACING
    vbar(cell, MET1, n1_x, m4a["d"].box[1], n1_y + TRACK / 2)
    via12(cell, (n1_x, n1_y))

    # sources of the lower row on the bottom tap
    bottom = m3b["s"].box[1] - MET1_SPACING - 0.3
    for device in (m3b, m4b):
        rect(cell, MET1, (device["s"].box[0], bottom - 0.1, device["s"].box[2], device["s"].box[1]))
    top_tap_y = n1_y + TRACK / 2 + 0.45
    top_tap = tap(cell, (x0 - 0.435, top_tap_y, m3a.box[2] + 1.3, top_tap_y + TAP_WIDTH), "p")
    return {"m3a": m3a, "m3b": m3b, "m4a": m4a, "m4b": m4b, "bottom": bottom, "n1": (n1_x, n1_y),
            "top_tap": top_tap, "right": m3a.box[2]}


def draw_clavarn_a1(library):
    cell = library.new_cell("clavarn_a1")
    pins = {}

    # INPUT PAIR
    x0, y0 = 0.0, 0.0
    pair = _pair(cell, x0, y0)
    ring, well = pair["ring"], pair["well"]

    # west entry of INP over its shield
    entry_y = pair["exits"]["INP"]
    west = snap(well[0] - 2.0)
    hbar(cell, MET1, entry_y, west, ring["left"].box[2], width=SHIELD_WIDTH)
    hbar(cell, NWELL, entry_y, west, well[0] + 0.5, width=GUARD_WELL_WIDTH)
    hbar(cell, MET2, entry_y, west, pair["columns"]["INP"] + TRACK / 2)
    edge_pin(cell, pins, "INP", (west, entry_y - PIN_SIZE / 2, west + PIN_SIZE, entry_y + PIN_SIZE / 2))

    # east exits into the gap
    gap_x = {"VS": well[2] + 0.8, "INM": well[2] + 2.0, "N1": well[2] + 3.2}
    for net in ("VS", "INM", "N1"):
        hbar(cell, MET2, pair["exits"][net], pair["columns"][net], gap_x[net] + TRACK / 2)

    # TAIL AND LOAD
    depth = -pfet_01v8(gdstk.Cell("outline"), (0.0, 0.0), 64, 4, 8)["s"].box[1]
    ring_depth = depth + 0.3 + TAP_WIDTH + NWELL_NTAP_ENCLOSURE  # supply well below the load's diffusion
    load_origin = (x0 + 2.0, snap(well[3] + NWELL_SPACING + ring_depth + 0.3))
    load = pfet_01v8(cell, load_origin, 64, 4, 8)
    tail = pfet_01v8(cell, (load.diffusion[2] + 1.5, load_origin[1]), 32, 4, 4)
    supply_inner = (load["g"].box[0] - 0.3, load["s"].box[1] - 0.3, tail.box[2] + 0.3, load["d"].box[3] + 0.3)
    supply = tap_ring(cell, supply_inner, "n", well=True)
    for device in (load, tail):
        rect(cell, MET1, (device["s"].box[0], supply_inner[1] - 0.01, device["s"].box[2], device["s"].box[1]))

    # MIRROR
    mirror_x = snap(gap_x["N1"] + TRACK / 2 + TRACK_SPACING + 0.435 + 0.5)  # gate column clear of the gap
    mirror = _mirror(cell, mirror_x, y0)
    hbar(cell, MET2, pair["exits"]["N2"], pair["columns"]["N2"], mirror["m3b"]["g"].box[2])
    via12(cell, (center(mirror["m3b"]["g"].box)[0], pair["exits"]["N2"]))

    # SECOND STAGE
    stage_x = snap(mirror["right"] + 3.0)
    stage = nfet_01v8_lvt(cell, (stage_x, y0), 32, 8, 4)
    rect(cell, MET1, (stage["s"].box[0], mirror["bottom"] - 0.1, stage["s"].box[2], stage["s"].box[1]))
    tap_top = mirror["bottom"]
    bottom_tap = tap(cell, (mirror_x - 1.0, tap_top - TAP_WIDTH, stage.diffusion[2] + 1.0, tap_top), "p")

    # RZ AND CC
    rz = res_high_po_series(cell, (stage_x + 25.0, snap(stage["d"].box[3] + 3.0 + RES_HEAD)), 26.75, 4)
    cc_x = snap(stage.box[2] + 3.0)
    cc = cap_mim_m3_1(cell, (cc_x, y0 + 0.2), 44.7, 44.7)
    nz_y = snap(stage["d"].box[3] + 1.2)
    via_stack(cell, (center(cc["bottom"].box)[0], nz_y), MET2, MET3)
    nz_x = center(rz["b"].box)[0]
    hbar(cell, MET2, nz_y, nz_x - TRACK / 2, center(cc["bottom"].box)[0])
    vbar(cell, MET2, nz_x, nz_y - TRACK / 2, center(rz["b"].box)[1])
    via12(cell, rz["b"].center)
    via_stack(cell, (cc_x - 2.0, cc["top"].box[3] - 1.0), MET2, MET4)
    hbar(cell, MET4, cc["top"].box[3] - 1.0, cc_x - 2.0, cc["top"].box[0] + 1.0, width=1.0)

    # BAND
    block_top_devices = max(mirror["top_tap"].box[3], cc.box[3], supply.box[3])
    band = Band(cell, ["VSS", "VDD", "PBIAS", "OUT", "VS", "N1"], snap(block_top_devices + 1.0))
    top = snap(band.top + 2.0)

    vd_x = center(ring["left"].box)[0]
    via12(cell, (vd_x, center(ring["top"].box)[1]))
    band.pin("VD", "VD", vd_x, center(ring["top"].box)[1])

    for device in (load, tail):
        via12(cell, device["g"].center)
        band.drop("PBIAS", device["g"].center[0], device["g"].center[1])
    band.pin("PBIAS", "PBIAS", tail["g"].center[0])
    load_drain = (center(load.diffusion)[0], load["d"].center[1])
    via12(cell, load_drain)
    band.drop("OUT", *load_drain)
    tail_drain = (center(tail.diffusion)[0], tail["d"].center[1])
    via12(cell, tail_drain)
    band.drop("VS", *tail_drain)
    vdd_x = snap(center(load.diffusion)[0] + 8.0)
    via12(cell, (vdd_x, center(supply["top"].box)[1]))
    band.drop("VDD", vdd_x, center(supply["top"].box)[1])
    band.pin("VDD", "VDD", vdd_x)

    via12(cell, (gap_x["VS"], pair["exits"]["VS"]))
    band.drop("VS", gap_x["VS"], pair["exits"]["VS"])
    band.pin("VS", "VS", gap_x["VS"])
    via12(cell, (gap_x["INM"], pair["exits"]["INM"]))
    band.pin("INM", "INM", gap_x["INM"], pair["exits"]["INM"])
    via12(cell, (gap_x["N1"], pair["exits"]["N1"]))
    band.drop("N1", gap_x["N1"], pair["exits"]["N1"])
    band.drop("N1", *mirror["n1"])

    via12(cell, stage["g"].center)
    band.drop("N1", *stage["g"].center)
    band.drop("N1", cc_x - 2.0, cc["top"].box[3] - 1.0)
    stage_drain = (center(stage.diffusion)[0], stage["d"].center[1])
    via12(cell, stage_drain)
    band.drop("OUT", *stage_drain)
    via12(cell, rz["a"].center)
    band.drop("OUT", *rz["a"].center)
    band.pin("OUT", "OUT", stage_drain[0])

    vss_x = snap(mirror["right"] + 1.0)
    via12(cell, (vss_x, center(bottom_tap["tap"].box)[1]))
    via12(cell, (vss_x, center(mirror["top_tap"]["tap"].box)[1]))
    band.drop("VSS", vss_x, center(bottom_tap["tap"].box)[1])
    band.pin("VSS", "VSS", vss_x)
    pins.update(band.draw(top))
    return cell, pins


# GAIN NETWORK
UNIT_CAP = 22.3                   # 1 pF cap_mim_m3_1 unit
UNIT_PITCH = (25.5, 26.3)
C1_PLACE = (2, 1)                 # column and row of C1 in the 5 x 2 array


def _fb_input(library):
    """PR_in (two lvt elements) and S_in, beside the IN route at the pin end.

    IN is the pin on the south edge, which the route touches from below; VREF and
    SETB_IN face north. Each element and S_in has an n-well of its own, all on VREF.
    """
    cell = library.new_cell("clavarn_fb_input")
    pins = {}
    switch = pfet_01v8_lvt(cell, (2.0, 3.0), 0.42, 0.35)
    body = tap(cell, (switch.diffusion[0] - 1.6, switch["s"].box[1], switch.diffusion[0] - 1.31, switch.diffusion[3] + 0.5), "n")
    rect(cell, MET1, (body.diffusion[0], switch["s"].box[1], switch["s"].box[0] + 0.01, switch["s"].box[3]))
    switch_well = union(well_box(switch), grow(body.diffusion, NWELL_NTAP_ENCLOSURE))
    rect(cell, NWELL, switch_well)

    first_x = snap(switch_well[2] + NWELL_SPACING + NWELL_PDIFF_ENCLOSURE + 0.2)
    first = pseudo_resistor(cell, (first_x, 2.5), lvt=True, l=20, body_tap=True)
    second = pseudo_resistor(cell, (first_x, 2.5 + 3.2), lvt=True, l=20, body_tap=True)

    # IB joins the right ends
    via12(cell, first["b"].center)
    via12(cell, second["b"].center)
    vbar(cell, MET2, first["b"].center[0], first["b"].center[1], second["b"].center[1])

    # IN drops to the pin
    # The V_D well under the IN route keeps NWELL_SPACING from these wells.
    in_y = snap(min(switch_well[1], first.keepout[NWELL][1] + NWELL_SPACING) - 3.0)
    drain = (center(switch["d"].box)[0], switch["d"].center[1])
    via12(cell, drain)
    vbar(cell, MET2, drain[0], drain[1], in_y)
    via12(cell, first["a"].center)
    vbar(cell, MET2, first["a"].center[0], first["a"].center[1], in_y)
    hbar(cell, MET2, in_y, drain[0] - TRACK / 2, first["a"].center[0] + TRACK / 2)
    pin_x = snap((drain[0] + first["a"].center[0]) / 2)
    edge_pin(cell, pins, "IN", (pin_x - PIN_SIZE / 2, in_y - TRACK / 2, pin_x + PIN_SIZE / 2, in_y - TRACK / 2 + PIN_SIZE))

    # BAND
    band = Band(cell, ["VREF", "SETB_IN"], snap(second.box[3] + 1.0))
    vref = (center(body.diffusion)[0], switch.diffusion[3])
    via12(cell, vref)
    band.drop("VREF", *vref)
    via12(cell, second["a"].center)
    band.drop("VREF", *second["a"].center)

    # Both wells on VREF
    well_x = snap(center(first["w"].box)[0])
    for element in (first, second):
        via12(cell, (well_x, center(element["w"].box)[1]))
    band.drop("VREF", well_x, center(first["w"].box)[1])
    band.pin("VREF", "VREF", vref[0])
    via12(cell, switch["g"].center)
    band.pin("SETB_IN", "SETB_IN", switch["g"].center[0], switch["g"].center[1])
    pins.update(band.draw(snap(band.top + 2.0)))
    return cell, pins


FB_DRIVEN_LENGTH = 5.0   # PR_fb's lvt half on OUT, long against its off current in an overload


def _fb_array(library):
    """C1 and C2 as ten 1 pF units, C1 in the middle of the upper row, and PR_fb.

    Every unit has its INN strap on its north side and its bottom-plate tab on its
    east side, so each sees the same wiring. Bottom plates of C2 join on met2 under
    the plates.
    """
    cell = library.new_cell("clavarn_fb_array")
    pins = {}
    riser_x = -3.0
    vss_x = 4 * UNIT_PITCH[0] + UNIT_CAP + 1.2 + 1.5
    bus_ys = []
    c1_bottom = None
    for j in range(2):
        y = j * UNIT_PITCH[1]
        bus_y = y + UNIT_CAP + 1.7
        bus_ys.append(bus_y)
        for i in range(5):
            x = i * UNIT_PITCH[0]
            unit = cap_mim_m3_1(cell, (x, y), UNIT_CAP, UNIT_CAP)
            middle = x + UNIT_CAP / 2
            rect(cell, MET4, (middle - 0.5, unit["top"].box[3] - 1.0, middle + 0.5, bus_y))
            tab_x = center(unit["bottom"].box)[0]
            if (i, j) == C1_PLACE:
                c1_bottom = (tab_x, y + UNIT_CAP - 1.0)
                via_stack(cell, c1_bottom, MET2, MET3)
            else:
                via_stack(cell, (tab_x, y + 1.0), MET2, MET3)
        hbar(cell, MET4, bus_y, riser_x - 0.5, 4 * UNIT_PITCH[0] + UNIT_CAP / 2 + 0.5, width=1.0)
        hbar(cell, MET2, y + 1.0, UNIT_CAP + 0.7, vss_x + TRACK / 2)

    # INN riser and stack
    stack_y = bus_ys[1] + 2.5
    vbar(cell, MET4, riser_x, bus_ys[0] - 0.5, stack_y + 0.5, width=1.0)
    via_stack(cell, (riser_x, stack_y), MET2, MET4)

    # substrate tap under the VSS riser
    substrate = tap(cell, (vss_x - 2.0, -2.0, vss_x + 0.5, -2.0 + TAP_WIDTH), "p")
    via12(cell, (vss_x, center(substrate["tap"].box)[1]))

    # PR_FB
    element = pseudo_resistor(cell, (1.0, snap(stack_y + 2.0)), l=(2.0, FB_DRIVEN_LENGTH), driven_lvt=True)
    floating_well(cell, "XFB", "FA", element.well)

    # BAND
    band = Band(cell, ["VSS", "OUT", "INN"], snap(element.box[3] + 1.0))
    band.drop("VSS", vss_x, center(substrate["tap"].box)[1])
    band.pin("VSS", "VSS", vss_x)
    band.drop("INN", riser_x, stack_y)
    via12(cell, element["a"].center)
    band.drop("INN", *element["a"].center)
    band.pin("INN", "INN", riser_x)
    band.drop("OUT", *c1_bottom)
    via12(cell, element["b"].center)
    band.drop("OUT", *element["b"].center)
    band.pin("OUT", "OUT", c1_bottom[0])
    pins.update(band.draw(snap(band.top + 2.0)))
    return cell, pins


def draw_fb_parts(library):
    """The two parts of the gain network, which the top cell places apart."""
    return {"input": _fb_input(library), "array": _fb_array(library)}


def draw_clavarn_fb(library):
    """The gain network as one cell, its parts side by side, for the block's own check."""
    parts = draw_fb_parts(library)
    cell = library.new_cell("clavarn_fb")
    pins = {}
    x = 0.0
    for part in ("input", "array"):
        child, child_pins = parts[part]
        low, high = child.bounding_box()
        offset = (snap(x - low[0]), 0.0)
        cell.add(gdstk.Reference(child, offset))
        for name, (layer, (a, b)) in child_pins.items():
            box = (a[0] + offset[0], a[1], b[0] + offset[0], b[1])
            edge_pin(cell, pins, name, box)
        x += high[0] - low[0] + 10.0
    return cell, pins


# BLOCK PINS
# Every pin is a met2 rectangle on the block's south edge.
PIN_WIDTH = 1.0
PIN_HEIGHT = 1.2

# Drawn junction areas of each block's devices, by schematic instance, filled by the draw functions
JUNCTIONS = {}


def probe(draw, *args, **options):
    """A device drawn at the origin into a scratch cell, to measure it before placing it."""
    return draw(gdstk.Cell("probe"), (0.0, 0.0), *args, **options)


def south_pin(cell, pins, name, x):
    box = rect(cell, MET2, (x - PIN_WIDTH / 2, 0.0, x + PIN_WIDTH / 2, PIN_HEIGHT))
    label(cell, name, Terminal(MET2, box, name))
    pins[name] = (MET2, (tuple(round(v, 4) for v in box[:2]), tuple(round(v, 4) for v in box[2:])))


def add_junctions(table, name, device):
    totals = table.setdefault(name, {key: 0.0 for key in ("ad", "as", "pd", "ps")})
    for key in totals:
        totals[key] = round(totals[key] + device.junctions[key], 4)


def ring_side(inner, bottom, side):
    """Another side of a ring around inner, from the box of its bottom side."""
    gap = inner[1] - bottom[3]
    outer = grow(inner, gap + bottom[3] - bottom[1])
    return {
        "top": (outer[0], inner[3] + gap, outer[2], outer[3]),
        "left": (outer[0], inner[1], inner[0] - gap, inner[3]),
        "right": (inner[2] + gap, inner[1], outer[2], inner[3]),
    }[side]


# CLAVARN_A2
# Floor plan from west to east: PR_a2 and Cb, Ca, the pair in its deep n-well with the
# mirror above, the tail under C_AO, R_bw under C_BW. Origins are capm or diffusion corners.
A2_PR = (0.5, 6.5)
A2_CB = (1.2, 10.5)
A2_CA = (8.0, 3.4)
A2_PAIR_WEST = 43.0                # outer edges of the deep n-well's ring
A2_PAIR_SOUTH = 5.9                # keeps the deep n-well's spacing to other deep n-wells inside the block
A2_TAIL_X = 98.0
A2_CAO = (97.9, 4.0)
A2_RBW = (123.0, 3.6)
A2_CBW = (124.0, 4.2)
A2_RBW_SEGMENTS = 24               # 690 um as 24 x 28.75 um
A2_RBW_LENGTH = 28.75

A2_UNIT_PITCH = 12.0               # pair and mirror columns
A2_SIGNAL = 0.2                    # met2 signal width
A2_INM_Y = 1.7                     # INM runs west under Ca to its pin beside X
A2_INP_Y = 2.3
A2_AOUT_Y = 23.5                   # AOUT on met1 between the deep n-well and the mirror well
A2_TL_Y = 12.0
ISO_MARGIN = 0.35                  # devices to the inner edge of their tap ring
ISO_RING = TAP_WIDTH + PTAP_NWELL_SPACING + DNWELL_HOLE_ENCLOSURE + NWELL_DNWELL_OUTSIDE


def draw_clavarn_a2(library):
    cell = library.new_cell("clavarn_a2")
    pins = {}
    junctions = JUNCTIONS["clavarn_a2"] = {}

    # INPUT PAIR
    # ABBA in one row inside the isolated p-well, every gate to the south
    unit = probe(nfet_01v8, 10, 10).box
    pair_x = snap(A2_PAIR_WEST + ISO_MARGIN + ISO_RING - unit[0])
    pair_y = snap(A2_PAIR_SOUTH + ISO_MARGIN + ISO_RING - unit[1])
    order = ["XMN1", "XMN2", "XMN2", "XMN1"]
    pair = [nfet_01v8(cell, (pair_x + i * A2_UNIT_PITCH, pair_y), 10, 10) for i in range(4)]
    for name, device in zip(order, pair):
        add_junctions(junctions, name, device)
    inner = grow(union(*(device.box for device in pair)), ISO_MARGIN)
    iso = isolated_pwell(cell, inner)
    body = iso["body"].box
    for device in pair:
        source = device["s"].box
        rect(cell, MET1, (source[0], body[1], source[2], source[3]))
    rect(cell, MET1, (pair[1]["d"].box[2] - 0.01, pair[1]["d"].box[1], pair[2]["d"].box[0] + 0.01, pair[1]["d"].box[3]))

    # gates
    gates = {}
    for name, device in zip(order, pair):
        x, y = device["g"].center
        via_stack(cell, (x, y), MET1, MET2)
        wire(cell, MET2, [(x, y), (x, A2_INP_Y if name == "XMN1" else A2_INM_Y)], A2_SIGNAL)
        gates.setdefault(name, []).append(x)
    for x in gates["XMN1"]:
        via_stack(cell, (x, A2_INP_Y), MET1, MET2)
    wire(cell, MET1, [(gates["XMN1"][0], A2_INP_Y), (gates["XMN1"][1], A2_INP_Y)], PAD)
    inp_x = gates["XMN1"][1]
    wire(cell, MET2, [(inp_x, A2_INP_Y), (inp_x, PIN_HEIGHT)], A2_SIGNAL)
    south_pin(cell, pins, "INP", inp_x)

    # MIRROR
    # Columns over the pair, so that each drain rises straight into its mirror unit
    mirror_unit = probe(pfet_01v8_lvt, 16, 8, gate_ends="top")
    mirror_y = ceil_grid(iso.keepout[NWELL][3] + ISO_MARGIN + TAP_WIDTH + NWELL_NTAP_ENCLOSURE - mirror_unit.box[1])
    mirror_order = ["XMP3A", "XMP4A", "XMP4B", "XMP3B"]
    columns = [snap(pair_x + i * A2_UNIT_PITCH + center(pair[0].diffusion)[0] - pair[0].diffusion[0]) for i in range(4)]
    mirror_offset = center(mirror_unit.diffusion)[0]
    mirror = [pfet_01v8_lvt(cell, (x - mirror_offset, mirror_y), 16, 8, gate_ends="top") for x in columns]
    for name, device in zip(mirror_order, mirror):
        add_junctions(junctions, name, device)
    mirror_ring = tap_ring(cell, grow(union(*(device.box for device in mirror)), ISO_MARGIN), "n", well=True)
    for device in mirror:
        source = device["d"].box
        rect(cell, MET1, (source[0], source[1], source[2], mirror_ring["top"].box[3]))
    gate_y = mirror[0]["g"].center[1]
    for device in mirror:
        via_stack(cell, device["g"].center, MET1, MET2)
    wire(cell, MET2, [(mirror[0]["g"].center[0], gate_y), (columns[3], gate_y)], PAD)

    # DA rises to the mirror gates; AOUT stops at the mirror and meets its met1 run
    for i, x in enumerate(columns):
        low = pair[i]["d"].center[1]
        drain = mirror[i]["s"].center[1]
        via_stack(cell, (x, low), MET1, MET2)
        via_stack(cell, (x, drain), MET1, MET2)
        if order[i] == "XMN1":
            wire(cell, MET2, [(x, low), (x, gate_y)], A2_SIGNAL)
        else:
            wire(cell, MET2, [(x, low), (x, drain)], A2_SIGNAL)
            via_stack(cell, (x, A2_AOUT_Y), MET1, MET2)

    # VDD on both well rings
    vdd_x = columns[3] + 4.1
    well_top = ring_side(inner, iso["well"].box, "top")
    for y in (center(mirror_ring["bottom"].box)[1], center(well_top)[1]):
        via_stack(cell, (vdd_x, y), MET1, MET2)
    wire(cell, MET2, [(vdd_x, center(mirror_ring["bottom"].box)[1]), (vdd_x, center(well_top)[1])], 0.3)
    vdd_pin_x = vdd_x - 1.0
    via_stack(cell, (vdd_pin_x, center(iso["well"].box)[1]), MET1, MET2)
    wire(cell, MET2, [(vdd_pin_x, center(iso["well"].box)[1]), (vdd_pin_x, PIN_HEIGHT)], 0.3)
    south_pin(cell, pins, "VDD", vdd_pin_x)

    # GAIN DIVIDER
    # X leaves Ca's top plate at its south-west corner, straight down to its pin
    ca = cap_mim_m3_1(cell, A2_CA, 31.6, 31.6)
    x_stack = (snap(A2_CA[0] - 1.8), 4.4)
    via_stack(cell, x_stack, MET2, MET4)
    wire(cell, MET4, [x_stack, (A2_CA[0] + 1.0, x_stack[1])], 0.6)
    wire(cell, MET2, [x_stack, (x_stack[0], PIN_HEIGHT)], 0.3)
    south_pin(cell, pins, "X", x_stack[0])
    inm_x = x_stack[0] + 2.4
    wire(cell, MET2, [(gates["XMN2"][1], A2_INM_Y), (inm_x, A2_INM_Y), (inm_x, PIN_HEIGHT)], A2_SIGNAL)
    south_pin(cell, pins, "INM", inm_x)

    tab_x = center(ca["bottom"].box)[0]
    via_stack(cell, (tab_x, A2_AOUT_Y), MET1, MET3)
    aout_x = columns[3] + 9.3
    wire(cell, MET1, [(tab_x, A2_AOUT_Y), (aout_x, A2_AOUT_Y)], 0.3)

    cb = cap_mim_m3_1(cell, A2_CB, 2, 2)
    wire(cell, MET4, [center(cb["top"].box), (A2_CA[0] + 1.0, center(cb["top"].box)[1])], 0.6)
    cb_tab = center(cb["bottom"].box)
    via_stack(cell, cb_tab, MET1, MET3)

    # PR_A2
    pr = pseudo_resistor(cell, A2_PR, driven_lvt=True)
    floating_well(cell, "XA2", "RA", pr.well)
    for name in ("XMR1", "XMR2"):
        junctions[name] = dict(pr.junctions)
    pr_x, pr_aout = pr["a"].center, pr["b"].center
    under = snap(pr.box[1] - 0.4)
    via_stack(cell, pr_x, MET1, MET2)
    wire(cell, MET2, [pr_x, (pr_x[0], under), (x_stack[0], under), x_stack], A2_SIGNAL)
    via_stack(cell, pr_aout, MET1, MET2)
    via_stack(cell, (tab_x, pr_aout[1]), MET2, MET3)
    wire(cell, MET2, [pr_aout, (tab_x, pr_aout[1])], A2_SIGNAL)

    # TAIL
    # Two units stacked under C_AO, gates to the east, TL joined on the west
    tail_unit = probe(nfet_01v8, 4, 20, gate_side="right").box
    tap_east = A2_TAIL_X + tail_unit[2] + 0.6
    tap_low = (A2_TAIL_X, 2.47, tap_east, 2.47 + TAP_WIDTH)
    first = nfet_01v8(cell, (A2_TAIL_X, snap(tap_low[3] + 0.3 - tail_unit[1])), 4, 20, gate_side="right")
    tap_mid_y = first["d"].box[3] + 0.3
    tap_mid = (A2_TAIL_X, tap_mid_y, tap_east + 1.6, tap_mid_y + TAP_WIDTH)
    second = nfet_01v8(cell, (A2_TAIL_X, snap(tap_mid[3] + 0.3 - tail_unit[1])), 4, 20, gate_side="right")
    for name, device in (("XMT1", first), ("XMT2", second)):
        add_junctions(junctions, name, device)
    tap(cell, tap_low, "p")
    tap(cell, tap_mid, "p")
    rect(cell, MET1, (first["s"].box[0], tap_low[1], first["s"].box[2], first["s"].box[3]))
    rect(cell, MET1, (second["s"].box[0], tap_mid[1], second["s"].box[2], second["s"].box[3]))
    rect(cell, MET1, (tap_east - 0.3, tap_low[1], tap_east, tap_mid[3]))

    tl_x = A2_TAIL_X - 0.45
    for device in (first, second):
        bus = device["d"].box
        rect(cell, MET1, (tl_x - 0.15, bus[1], bus[0] + 0.01, bus[3]))
    wire(cell, MET1, [(tl_x, first["d"].box[1] + 0.15), (tl_x, second["d"].box[3] - 0.15)], 0.3)
    tl_start = (center(ring_side(inner, body, "right"))[0], A2_TL_Y)
    tl_out = (snap(iso.box[2] + 0.5), A2_TL_Y)
    via_stack(cell, tl_start, MET1, MET2)
    via_stack(cell, tl_out, MET1, MET2)
    wire(cell, MET2, [tl_start, tl_out], 0.3)
    wire(cell, MET1, [tl_out, (tl_x, A2_TL_Y)], 0.3)

    nbias_x = first["g"].center[0]
    for device in (first, second):
        via_stack(cell, device["g"].center, MET1, MET2)
    wire(cell, MET2, [second["g"].center, (nbias_x, PIN_HEIGHT)], 0.3)
    south_pin(cell, pins, "NBIAS", nbias_x)

    vss_x = A2_TAIL_X + 10.0
    via_stack(cell, (vss_x, center(tap_low)[1]), MET1, MET2)
    wire(cell, MET2, [(vss_x, center(tap_low)[1]), (vss_x, PIN_HEIGHT)], 0.5)
    south_pin(cell, pins, "VSS", vss_x)

    # COMPENSATION
    # AOUT reaches C_AO on met4 from the east end of its met1 run
    cao = cap_mim_m3_1(cell, A2_CAO, 22.3, 22.3)
    aout_stack = (aout_x, A2_AOUT_Y)
    via_stack(cell, aout_stack, MET1, MET4)
    wire(cell, MET4, [aout_stack, (A2_CAO[0] + 1.1, A2_AOUT_Y)], 0.6)
    wire(cell, MET2, [aout_stack, (aout_x, PIN_HEIGHT)], 0.3)
    south_pin(cell, pins, "AOUT", aout_x)
    cao_tab = (center(cao["bottom"].box)[0], center(tap_mid)[1])
    via_stack(cell, cao_tab, MET1, MET3)

    # WELL DRIVE BANDWIDTH
    # Both heads of R_bw to the south, their stacks clear of C_BW's met3 keepout
    rbw = res_high_po_series(cell, A2_RBW, A2_RBW_LENGTH, A2_RBW_SEGMENTS)
    head_y = center(rbw["a"].box)[1]
    rbw_aout = (snap(rbw["a"].box[0] - 0.6), head_y)
    rect(cell, MET1, (rbw_aout[0] - 0.3, head_y - 0.32, rbw["a"].box[2], head_y + 0.32))
    via_stack(cell, rbw_aout, MET1, MET4)
    into_y = cao["top"].box[1] + 0.8
    wire(cell, MET4, [rbw_aout, (rbw_aout[0], into_y), (cao["top"].box[2] - 1.6, into_y)], 0.6)
    cbw = cap_mim_m3_1(cell, A2_CBW, 30, 30)
    vdr = (snap(rbw["b"].box[2] + 0.65), head_y)
    rect(cell, MET1, (rbw["b"].box[0], head_y - 0.32, vdr[0] + 0.3, head_y + 0.32))
    via_stack(cell, vdr, MET1, MET4)
    wire(cell, MET4, [vdr, (vdr[0], cbw["top"].box[1] + 1.1)], 0.6)
    wire(cell, MET2, [vdr, (vdr[0], PIN_HEIGHT)], 0.3)
    south_pin(cell, pins, "VDR", vdr[0])
    cbw_tab = (center(cbw["bottom"].box)[0], cbw["bottom"].box[3] - 0.6)
    via_stack(cell, cbw_tab, MET1, MET3)

    # SUBSTRATE TIE
    # A p-tap along the north edge carries VSS to the bottom plates of Cb, C_AO and C_BW
    trunk_y = snap(mirror_ring.box[3] + 0.6)
    trunk = tap(cell, (0.3, trunk_y, cbw["bottom"].box[2], trunk_y + TAP_WIDTH), "p")["tap"].box
    for x, y in (cb_tab, cao_tab, cbw_tab):
        wire(cell, MET1, [(x, y), (x, center(trunk)[1])], 0.3)

    return cell, pins


# CLAVARN_BIAS
# The nfets sit in a row under a band of met1 tracks and the pfets in a row over it, each
# device as (instance, kind, w, l, nf, gate, drain, source). A group starts its nfets and
# pfets at one x, so that an inverter's gates and drains share their drops. Drains face the
# band; sources face the VSS rail below or the VDD rail above. The release detector follows the
# bias mirror, so that the block's pins keep their places. S_a2 sits in the nfet row in
# its own well with drain and source exchanged, so that X leaves its lower bus straight down
# to its pin. S_set's pfet sits in its own well on its midpoint sm, over its two nfets.
NFET, PFET, PFET_LVT = "nfet_01v8", "pfet_01v8", "pfet_01v8_lvt"
BIAS_GROUPS = [
    ([("XMENBN", NFET, 1, 0.5, 1, "EN", "enb", "VSS")], [("XMENBP", PFET, 2, 0.5, 1, "EN", "enb", "VDD")]),
    ([("XMENIN", NFET, 1, 0.5, 1, "enb", "eni", "VSS")], [("XMENIP", PFET, 2, 0.5, 1, "enb", "eni", "VDD")]),
    ([("XMTSBN", NFET, 1, 0.5, 1, "TEST", "testb", "VSS")], [("XMTSBP", PFET, 2, 0.5, 1, "TEST", "testb", "VDD")]),
    ([("XMTSIN", NFET, 1, 0.5, 1, "testb", "testi", "VSS")], [("XMTSIP", PFET, 2, 0.5, 1, "testb", "testi", "VDD")]),
    ([("XMDLBN", NFET, 1, 0.5, 1, "delayrc", "delayb", "VSS")],
     [("XMDLBP", PFET, 2, 0.5, 1, "delayrc", "delayb", "VDD")]),
    ([("XMDLIN", NFET, 1, 0.5, 1, "delayb", "delayed", "VSS")],
     [("XMDLIP", PFET, 2, 0.5, 1, "delayb", "delayed", "VDD")]),
    ([("XMXN1", NFET, 1, 0.5, 1, "testi", "pulse", "xn1")], [("XMXP1", PFET, 2, 0.5, 1, "testi", "xp1", "VDD")]),
    ([("XMXN2", NFET, 1, 0.5, 1, "delayed", "xn1", "VSS")], [("XMXP2", PFET, 2, 0.5, 1, "delayed", "xp1", "VDD")]),
    ([("XMXN3", NFET, 1, 0.5, 1, "testb", "pulse", "xn2")], [("XMXP3", PFET, 2, 0.5, 1, "testb", "pulse", "xp1")]),
    ([("XMXN4", NFET, 1, 0.5, 1, "delayb", "xn2", "VSS")], [("XMXP4", PFET, 2, 0.5, 1, "delayb", "pulse", "xp1")]),
    ([("XMRSTT", NFET, 4, 1, 1, "pulse", "timer", "VSS")], [("XMTIET", PFET, 2, 0.5, 1, "testb", "VD", "VDD")]),
    ([("XMRSTE", NFET, 4, 1, 1, "enb", "timer", "VSS")], [("XMTIEE", PFET, 2, 0.5, 1, "eni", "VD", "VDD")]),
    ([("XMSN1", NFET, 1, 1, 1, "timer", "window", "sn")], [("XMSP1", PFET, 2, 1, 1, "timer", "window", "sp")]),
    ([("XMSN2", NFET, 1, 1, 1, "timer", "sn", "VSS")], [("XMSP2", PFET, 2, 1, 1, "timer", "sp", "VDD")]),
    ([("XMSN3", NFET, 1, 1, 1, "window", "VDD", "sn")], [("XMSP3", PFET, 2, 1, 1, "window", "VSS", "sp")]),
    ([("XMWBN", NFET, 1, 0.5, 1, "window", "setb", "VSS")], [("XMWBP", PFET, 2, 0.5, 1, "window", "setb", "VDD")]),
    ([("XMVGN", NFET, 1, 0.5, 1, "eni", "vdgate", "vgn")], [("XMVGP", PFET, 2, 0.5, 1, "eni", "vdgate", "VDD")]),
    ([("XMVGN2", NFET, 1, 0.5, 1, "testb", "vgn", "VSS")], [("XMVGP2", PFET, 2, 0.5, 1, "testb", "vdgate", "VDD")]),
    ([("XMSOUT", NFET, 1, 0.5, 1, "enb", "OUT", "VREF")], [("XMSVD", PFET_LVT, 4, 1, 1, "vdgate", "VD", "VDR")]),
    ([("XMIOFF", NFET, 1, 0.5, 1, "enb", "IBIAS", "VSS"), ("XMVSOFF", NFET, 1, 0.5, 1, "enb", "VS", "VSS")],
     [("XMPOFF", PFET, 1, 0.5, 1, "eni", "PBIAS", "VDD")]),
    ([("XMNOFF", NFET, 1, 0.5, 1, "enb", "NBIAS", "VSS"), ("XMPASS", NFET, 1, 0.5, 1, "eni", "IBIAS", "NBIAS")],
     [("XMPDIO", PFET, 8, 4, 1, "PBIAS", "PBIAS", "VDD")]),
    ([("XMNDIO", NFET, 4, 20, 1, "NBIAS", "NBIAS", "VSS")], []),
    ([("XMNMIR", NFET, 4, 20, 1, "NBIAS", "PBIAS", "VSS")], []),
    ([("XMHN1", NFET, 1, 1, 1, "tap", "hold", "hn")], [("XMHP1", PFET, 2, 1, 1, "tap", "hold", "hp")]),
    ([("XMHN2", NFET, 1, 1, 1, "tap", "hn", "VSS")], [("XMHP2", PFET, 2, 1, 1, "tap", "hp", "VDD")]),
    ([("XMHN3", NFET, 1, 1, 1, "hold", "VDD", "hn")], [("XMHP3", PFET, 2, 1, 1, "hold", "VSS", "hp")]),
    ([("XMHBN", NFET, 1, 0.5, 1, "hold", "setb_in", "VSS")],
     [("XMHBP", PFET, 2, 0.5, 1, "hold", "setb_in", "VDD")]),
    ([("XMSETC", NFET, 1, 0.5, 1, "setb", "sm", "VREF"), ("XMSETO", NFET, 1, 0.5, 1, "window", "sm", "OUT")],
     [("XMSET", PFET_LVT, 0.42, 0.35, 1, "setb", "INN", "sm")]),
    ([("XMSA2", PFET_LVT, 2, 0.35, 1, "setb", "AOUT", "X")], []),
]
BIAS_OWN_WELLS = {"XMSET": "sm", "XMSA2": "AOUT"}   # pfets whose body is their source, each in its own n-well
BIAS_OWN_WELL_GAP = 1.0

# Band tracks from the nfet side up; every pair of drops that share a column keeps the nfet's track lower
BIAS_TRACKS = ["xn2", "xn1", "pulse", "xp1", "sn", "sp", "hn", "hp", "vgn", "enb", "eni", "vdgate", "testb",
               "timer", "tap", "OUT", "VD", "VS", "VREF", "VDR", "IBIAS", "NBIAS", "PBIAS", "VDD", "VSS", "EN", "TEST",
               "testi", "delayrc", "delayb", "delayed", "window", "hold", "sm", "setb", "setb_in", "INN", "AOUT"]
# SETB stays inside the block, where S_set and S_a2 sit; SETB_IN leaves it for S_in.
BIAS_PINS = ["VDD", "VSS", "IBIAS", "EN", "TEST", "VREF", "PBIAS", "NBIAS", "SETB_IN", "VD", "VS", "VDR",
             "INN", "OUT", "AOUT"]
PIN_TRACKS = {"SETB_IN": "setb_in"}
BIAS_PIN_PITCH = 2.5
# Drops of different nets side by side. Band refuses two drops exactly TRACK + TRACK_SPACING
# apart, since the sum rounds above the gap, so the pitch keeps a little more.
BIAS_DROP_PITCH = 0.65
BIAS_WEST = ["eni", "tap", "timer", "testi", "delayrc", "VSS"]   # resistor and MIM nets by their ends, west to east

TIMER_SEGMENTS = 124       # 12 x 490 um and 4 x 390 um as 124 x 60 um
TIMER_TAP = 98             # 12 x 490 um as 98 x 60 um
TIMER_LENGTH = 60.0
DELAY_SEGMENTS = 18        # 3 x 360 um as 18 x 60 um
DELAY_LENGTH = 60.0


def bias_slots(drawn):
    """Drop positions of a fet: its gate pad, then two places along its buses."""
    bus = drawn["s"].box
    gate = drawn["g"].center[0]
    left = max(bus[0] + PAD / 2, gate + BIAS_DROP_PITCH)
    right = max(bus[2] - PAD / 2, left + BIAS_DROP_PITCH)
    return gate, snap(left), snap(right)


def draw_clavarn_bias(library):
    cell = library.new_cell("clavarn_bias")
    pins = {}
    junctions = JUNCTIONS["clavarn_bias"] = {}

    # TIMER AND DELAY
    # Both resistors lie under their MIMs with every head to the south. Their nets jog east
    # under the heads to drops at the west end of the band, the westernmost end on the lowest
    # jog and the easternmost drop, so that no jog crosses another net's drop.
    res_y = 6.5
    timer_x = 1.5
    timer = res_high_po_series(cell, (timer_x, res_y), TIMER_LENGTH, TIMER_SEGMENTS, tap=TIMER_TAP)
    delay_x = snap(timer.box[2] + 2.0)
    delay = res_high_po_series(cell, (delay_x, res_y), DELAY_LENGTH, DELAY_SEGMENTS)
    timer_cap = cap_mim_m3_1(cell, (timer_x - 1.0, res_y), 70, 70)
    delay_capm_x = snap(timer_x - 1.0 + 70 + CAPM_TAB + CAPM_MET3_ENCLOSURE + CAPM_MET3_SPACING + 0.5)
    delay_cap = cap_mim_m3_1(cell, (delay_capm_x, res_y), 16, 16)
    drop_x = {net: snap(delay_cap.box[2] + 0.8 + i * BIAS_DROP_PITCH) for i, net in enumerate(reversed(BIAS_WEST))}
    vdd_tie_x = snap(max(drop_x.values()) + BIAS_DROP_PITCH)

    # PLACEMENT
    # Row 0 holds the nfets, gates up; row 1 the pfets, gates down
    x = snap(vdd_tie_x + BIAS_DROP_PITCH + 0.3)
    places = []
    well_right = None
    for group in BIAS_GROUPS:
        ends = [x]
        for row, devices in enumerate(group):
            cursor = x
            for device in devices:
                instance, kind = device[0], device[1]
                unit = probe(mosfet, kind, *device[2:5], gate_ends=("top", "bottom")[row])
                left = cursor - unit.box[0]
                if instance in BIAS_OWN_WELLS:
                    left += BIAS_OWN_WELL_GAP
                    if row == 1 and well_right is not None:
                        left = max(left, well_right + NWELL_SPACING + NWELL_PDIFF_ENCLOSURE)
                places.append((device, snap(left), row))
                cursor = ceil_grid(left + max(bias_slots(unit)[2] + BIAS_DROP_PITCH - PAD / 2, unit.box[2] + 0.3))
                if kind != NFET:
                    well_right = left + unit.diffusion[2] + NWELL_PDIFF_ENCLOSURE
            ends.append(cursor)
        x = max(ends)

    # ROWS
    boxes = [[probe(mosfet, d[1], *d[2:5], gate_ends=("top", "bottom")[r]).box for d, _, r in places if r == row]
             for row in (0, 1)]
    vss_top = snap(PIN_HEIGHT + 2.0 + TAP_WIDTH)
    nfet_y = snap(vss_top + 0.3 - min(b[1] for b in boxes[0]))
    band_bottom = snap(nfet_y + max(b[3] for b in boxes[0]) + 0.3)
    band = Band(cell, BIAS_TRACKS, band_bottom)
    pfet_y = ceil_grid(band.top + 0.3 - min(b[1] for b in boxes[1]))
    vdd_bottom = snap(pfet_y + max(b[3] for b in boxes[1]) + 0.3)

    drawn = {}
    for device, left, row in places:
        instance, kind, w, l, nf = device[:5]
        fet = mosfet(cell, (left, (nfet_y, pfet_y)[row]), kind, w, l, nf, gate_ends=("top", "bottom")[row])
        drawn[instance] = (device, fet, row)
        facing, away = ("d", "s") if row == 0 else ("s", "d")
        j = fet.junctions
        key = {"d": ("ad", "pd"), "s": ("as", "ps")}
        junctions[instance] = {"ad": j[key[facing][0]], "pd": j[key[facing][1]],
                               "as": j[key[away][0]], "ps": j[key[away][1]]}

    nfet_right = max(fet.box[2] for device, fet, row in drawn.values() if device[1] == NFET)
    vss_rail = tap(cell, (drop_x["VSS"] - 0.4, vss_top - TAP_WIDTH, nfet_right, vss_top), "p")["tap"].box
    main_right = max(fet.diffusion[2] for device, fet, row in drawn.values()
                     if row == 1 and device[0] not in BIAS_OWN_WELLS)
    vdd_rail = tap(cell, (vdd_tie_x - 0.4, vdd_bottom, main_right, vdd_bottom + TAP_WIDTH), "n")["tap"].box
    rect(cell, NWELL, (vdd_rail[0] - NWELL_NTAP_ENCLOSURE, pfet_y - NWELL_PDIFF_ENCLOSURE,
                       main_right + NWELL_PDIFF_ENCLOSURE, vdd_rail[3] + NWELL_NTAP_ENCLOSURE))

    # DROPS
    # Each drain rises or falls on its own drop; a source leaves through the rail or its own drop
    direct = {}
    for instance, (device, fet, row) in drawn.items():
        gate, drain, source = device[5:]
        gate_x, left_x, right_x = bias_slots(fet)
        facing, away = ("d", "s") if row == 0 else ("s", "d")
        rail = ("VSS", "VDD")[row]
        terminals = [(gate, gate_x, fet["g"]), (drain, right_x, fet[facing])]
        if instance in BIAS_OWN_WELLS:
            body = fet[facing if drain == BIAS_OWN_WELLS[instance] else away].box
            if body[1] > fet.diffusion[1]:
                own = (body[0], body[3], body[2], body[3] + TAP_WIDTH)
            else:
                own = (body[0], body[1] - TAP_WIDTH, body[2], body[1])
            tap(cell, own, "n")
            rect(cell, NWELL, grow(union(fet.diffusion, own), NWELL_PDIFF_ENCLOSURE))
            terminals.append((source, left_x, fet[away]))
        elif source == rail:
            bus = fet[away].box
            if row == 0:
                rect(cell, MET1, (bus[0], vss_rail[1], bus[2], bus[3]))
            else:
                rect(cell, MET1, (bus[0], bus[1], bus[2], vdd_rail[3]))
        else:
            terminals.append((source, left_x, fet[away]))
        for net, at_x, terminal in terminals:
            y = center(terminal.box)[1]
            via_stack(cell, (at_x, y), MET1, MET2)
            if net == "X":
                direct[net] = (at_x, y)
            else:
                band.drop(net, at_x, y)

    # RAIL TIES
    via_stack(cell, (vdd_tie_x, center(vdd_rail)[1]), MET1, MET2)
    band.drop("VDD", vdd_tie_x, center(vdd_rail)[1])
    via_stack(cell, (drop_x["VSS"], center(vss_rail)[1]), MET1, MET2)

    # WEST DROPS
    # Each MIM top plate meets its resistor's free head through a stack below the head
    stack_y = snap(res_y - RES_HEAD - 0.6)
    for cap, end in ((timer_cap, timer["b"]), (delay_cap, delay["b"])):
        head = end.box
        rect(cell, MET1, (head[0], stack_y - 0.245, head[2], head[3]))
        via_stack(cell, (center(head)[0], stack_y), MET1, MET4)
        plate = cap["top"].box
        into = min(center(head)[0], plate[2] - 1.0)
        wire(cell, MET4, [(center(head)[0], stack_y), (into, stack_y), (into, plate[1] + 1.0)], 0.6)
    ends = {"eni": timer["a"].center, "tap": timer["tap"].center, "timer": (timer["b"].center[0], stack_y),
            "testi": delay["a"].center, "delayrc": (delay["b"].center[0], stack_y)}
    for net in ("eni", "tap", "testi"):
        via_stack(cell, ends[net], MET1, MET2)
    join_y = res_y + 10.0
    timer_tab = center(timer_cap["bottom"].box)[0]
    delay_tab = center(delay_cap["bottom"].box)[0]
    for tab_x in (timer_tab, delay_tab):
        via_stack(cell, (tab_x, join_y), MET2, MET3)
    wire(cell, MET2, [(timer_tab, join_y), (delay_tab, join_y)], 0.3)
    ends["VSS"] = (delay_tab, join_y)
    jog_top = snap(stack_y - 0.245 - TRACK_SPACING - TRACK / 2)
    for i, net in enumerate(reversed(BIAS_WEST)):
        jog_y = snap(jog_top - i * BIAS_DROP_PITCH)
        end_x, end_y = ends[net]
        wire(cell, MET2, [(end_x, end_y), (end_x, jog_y), (drop_x[net], jog_y)], TRACK)
        band.drop(net, drop_x[net], jog_y)

    # PINS
    # Pins drop from their tracks between the drops of the long bias-mirror nfets; X falls straight from S_a2
    pin_zone = [fet for device, fet, row in drawn.values() if device[0] in ("XMNDIO", "XMNMIR")]
    busy = [x for net, x, y in band.drops if y < band_bottom]
    candidate = snap(pin_zone[0].diffusion[0] + 1.2)
    for name in BIAS_PINS:
        while any(abs(candidate - b) < PIN_WIDTH / 2 + TRACK_SPACING + TRACK / 2 for b in busy):
            candidate = snap(candidate + 0.5)
        band.drop(PIN_TRACKS.get(name, name), candidate, PIN_HEIGHT - TRACK / 2)
        south_pin(cell, pins, name, candidate)
        candidate = snap(candidate + BIAS_PIN_PITCH)
    x_at = direct["X"]
    wire(cell, MET2, [x_at, (x_at[0], PIN_HEIGHT)], TRACK)
    south_pin(cell, pins, "X", x_at[0])

    band.draw(band.top)
    return cell, pins


# TOP
# Ports of each block by the net of clavarn that they join
BLOCK_NETS = {
    "clavarn_a1": {"INP": "IN", "INM": "INN", "OUT": "OUT", "VD": "VD", "VS": "VS", "PBIAS": "PBIAS",
                   "VDD": "VDD", "VSS": "VSS"},
    "clavarn_a2": {"INP": "VS", "INM": "X", "AOUT": "AOUT", "X": "X", "VDR": "VDR", "NBIAS": "NBIAS",
                   "VDD": "VDD", "VSS": "VSS"},
    "clavarn_fb_input": {"IN": "IN", "VREF": "VREF", "SETB_IN": "SETB_IN"},
    "clavarn_fb_array": {"INN": "INN", "OUT": "OUT", "VSS": "VSS"},
    "clavarn_bias": {name: name for name in
                     "IBIAS EN TEST VREF INN OUT X AOUT VDR VD VS PBIAS NBIAS SETB_IN VDD VSS".split()},
}
NORTH_PORTS = ["VREF", "IBIAS", "EN", "TEST", "VDD", "VSS"]
CHANNEL_NETS = ["VSS", "VDD", "OUT", "INN", "VREF", "SETB_IN", "PBIAS", "VD", "VS", "NBIAS", "AOUT", "VDR", "X",
                "IBIAS", "EN", "TEST"]
ROUTE_WIDTH = 0.5                 # met2 drops and met3 channel tracks
CHANNEL_PITCH = 1.2
IN_ROUTE_Y = 6.0
TOP_GAP = 10.0
PORT_COLUMN = [6.0 + 2.0 * i for i in range(len(NORTH_PORTS))]


def _place(top, block, x, y):
    """References block's cell with its bounding box's lower left corner at (x, y)."""
    cell, pins = block
    low, _ = cell.bounding_box()
    offset = (snap(x - low[0]), snap(y - low[1]))
    top.add(gdstk.Reference(cell, offset))
    placed = {}
    for name, (layer, (a, b)) in pins.items():
        placed[name] = (a[0] + offset[0], a[1] + offset[1], b[0] + offset[0], b[1] + offset[1])
    box = tuple(v + offset[i % 2] for i, v in enumerate((*low, *cell.bounding_box()[1])))
    return {"pins": placed, "box": box}


def _capm_boxes(top):
    boxes = []
    for polygon in top.get_polygons(layer=CAPM[0], datatype=CAPM[1]):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        boxes.append((x0, y0, x1, y1))
    return boxes


def draw_clavarn(library, blocks):
    """The core: the bottom row from IN to OUT, the channel, and the bias and A2 blocks above.

    blocks maps clavarn_a1, clavarn_fb_input, clavarn_fb_array, clavarn_a2 and
    clavarn_bias to (cell, pins). Every net between blocks is a met3 track in the
    channel, reached by straight met2 drops from the pins; the north ports climb from
    their tracks in a column west of the top row.
    """
    top = library.new_cell("clavarn")

    # BOTTOM ROW
    fb_input = blocks["clavarn_fb_input"]
    in_pin = fb_input[1]["IN"][1]
    low, _ = fb_input[0].bounding_box()
    placed = {}
    placed["clavarn_fb_input"] = _place(top, fb_input, 2.0, low[1] + (IN_ROUTE_Y - TRACK / 2) - in_pin[0][1])
    a1 = blocks["clavarn_a1"]
    inp = a1[1]["INP"][1]
    low, _ = a1[0].bounding_box()
    a1_x = placed["clavarn_fb_input"]["box"][2] + 3.0
    placed["clavarn_a1"] = _place(top, a1, a1_x, IN_ROUTE_Y - (inp[0][1] + inp[1][1]) / 2 + low[1])
    a1_box = placed["clavarn_a1"]["box"]
    placed["clavarn_fb_array"] = _place(top, blocks["clavarn_fb_array"], a1_box[2] + 5.0, a1_box[1])
    bottom_top = max(p["box"][3] for p in placed.values())

    # IN ROUTE
    # The route runs over a met1 guard on V_D, which the V_D well follows, from the
    # pin to the well of the pair; PR_in and S_in sit above its west end.
    a1_in = placed["clavarn_a1"]["pins"]["INP"]
    hbar(top, MET2, IN_ROUTE_Y, 0.0, a1_in[0] + PIN_SIZE / 2, width=TRACK)
    hbar(top, MET1, IN_ROUTE_Y, 0.3, a1_box[0] + 0.2, width=SHIELD_WIDTH)
    hbar(top, NWELL, IN_ROUTE_Y, 0.3, a1_box[0] + 0.2, width=GUARD_WELL_WIDTH)
    in_port = rect(top, MET2, (0.0, IN_ROUTE_Y - PIN_SIZE / 2, PIN_SIZE, IN_ROUTE_Y + PIN_SIZE / 2))
    label(top, "IN", Terminal(MET2, in_port, "IN"))

    # CHANNEL
    channel_bottom = snap(bottom_top + 2.0)
    track_y = {net: snap(channel_bottom + ROUTE_WIDTH / 2 + i * CHANNEL_PITCH) for i, net in enumerate(CHANNEL_NETS)}
    channel_top = channel_bottom + len(CHANNEL_NETS) * CHANNEL_PITCH

    # TOP ROW
    # A2 keeps TOP_GAP from the bias block, so that its VDD drop clears the INN riser of the
    # gain network below it. The gap that clears it follows the bias block's width, and the
    # two met2 drops overlapped in the channel at 5, 7 and 8 um.
    row_y = snap(channel_top + 1.0)
    x = PORT_COLUMN[-1] + 4.0
    for name in ("clavarn_bias", "clavarn_a2"):
        placed[name] = _place(top, blocks[name], x, row_y)
        x = placed[name]["box"][2] + TOP_GAP
    north = snap(max(p["box"][3] for p in placed.values()) + 2.0)
    east = snap(max(p["box"][2] for p in placed.values()) + 2.0)

    # DROPS
    drops = []
    for name, place in placed.items():
        for port, box in place["pins"].items():
            net = BLOCK_NETS[name][port]
            if net == "IN":
                continue
            x = center(box)[0]
            if box[3] <= channel_bottom:
                drops.append((net, (x - ROUTE_WIDTH / 2, box[1], x + ROUTE_WIDTH / 2, track_y[net] + ROUTE_WIDTH / 2)))
            else:
                drops.append((net, (x - ROUTE_WIDTH / 2, track_y[net] - ROUTE_WIDTH / 2, x + ROUTE_WIDTH / 2, box[3])))
    for port, x in zip(NORTH_PORTS, PORT_COLUMN):
        drops.append((port, (x - ROUTE_WIDTH / 2, track_y[port] - ROUTE_WIDTH / 2, x + ROUTE_WIDTH / 2, north)))
        box = rect(top, MET2, (x - PIN_SIZE / 2, north - PIN_SIZE, x + PIN_SIZE / 2, north))
        label(top, port, Terminal(MET2, box, port))
    for i, (net_a, a) in enumerate(drops):
        for net_b, b in drops[i + 1:]:
            if net_a != net_b and a[0] < b[2] + TRACK_SPACING and b[0] < a[2] + TRACK_SPACING \
                    and a[1] < b[3] + TRACK_SPACING and b[1] < a[3] + TRACK_SPACING:
                raise ValueError(f"drops of {net_a} and {net_b} collide at {a} and {b}")

    # TRACKS
    spans = {}
    for net, box in drops:
        rect(top, MET2, box)
        x = center(box)[0]
        via_stack(top, (x, track_y[net]), MET2, MET3)
        spans.setdefault(net, []).append(x)
    spans["OUT"].append(east - PIN_SIZE / 2)
    for net, xs in spans.items():
        if len(xs) < 2:
            raise ValueError(f"{net} reaches the channel from one place only")
        hbar(top, MET3, track_y[net], min(xs) - ROUTE_WIDTH / 2, max(xs) + ROUTE_WIDTH / 2, width=ROUTE_WIDTH)
    out_port = (east - PIN_SIZE, track_y["OUT"] - ROUTE_WIDTH / 2, east, track_y["OUT"] + ROUTE_WIDTH / 2)
    label(top, "OUT", Terminal(MET3, out_port, "OUT"))

    # Channel met3 keeps the MIM spacing from every capm of the blocks.
    for box in _capm_boxes(top):
        for net, y in track_y.items():
            if net in spans and box[1] - CAPM_MET3_SPACING < y + ROUTE_WIDTH / 2 and y - ROUTE_WIDTH / 2 < box[3] + CAPM_MET3_SPACING:
                raise ValueError(f"channel track {net} within {CAPM_MET3_SPACING} of capm {box}")
    return top


def draw():
    library = gdstk.Library("clavarn")
    blocks = {"clavarn_a1": draw_clavarn_a1(library), "clavarn_a2": draw_clavarn_a2(library),
              "clavarn_bias": draw_clavarn_bias(library)}
    parts = draw_fb_parts(library)
    blocks["clavarn_fb_input"], blocks["clavarn_fb_array"] = parts["input"], parts["array"]
    draw_clavarn(library, blocks)
    return library


def main():
    library = draw()
    path = Path("build/gds/clavarn.gds")
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(path)
    for generated, text in wells_files().items():
        generated.write_text(text)


if __name__ == "__main__":
    main()
