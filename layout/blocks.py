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
    mirror_order = ["XMP3", "XMP4", "XMP4", "XMP3"]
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
    pr = pseudo_resistor(cell, A2_PR)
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
# band; sources face the VSS rail below or the VDD rail above. S_a2 sits in the nfet row in
# its own well with drain and source exchanged, so that X leaves its lower bus straight down
# to its pin.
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
    ([("XMIOFF", NFET, 1, 0.5, 1, "enb", "IBIAS", "VSS")], [("XMPOFF", PFET, 1, 0.5, 1, "eni", "PBIAS", "VDD")]),
    ([("XMNOFF", NFET, 1, 0.5, 1, "enb", "NBIAS", "VSS"), ("XMPASS", NFET, 1, 0.5, 1, "eni", "IBIAS", "NBIAS")],
     [("XMPDIO", PFET, 8, 4, 2, "PBIAS", "PBIAS", "VDD")]),
    ([("XMNDIO", NFET, 4, 20, 1, "NBIAS", "NBIAS", "VSS")], []),
    ([("XMNMIR", NFET, 4, 20, 1, "NBIAS", "PBIAS", "VSS")], []),
    ([], [("XMSET", PFET_LVT, 2, 0.35, 1, "setb", "INN", "OUT")]),
    ([("XMSA2", PFET_LVT, 2, 0.35, 1, "setb", "AOUT", "X")], []),
]
BIAS_OWN_WELLS = {"XMSET": "OUT", "XMSA2": "AOUT"}   # pfets whose body is their source, each in its own n-well
BIAS_OWN_WELL_GAP = 1.0

# Band tracks from the nfet side up; every pair of drops that share a column keeps the nfet's track lower
BIAS_TRACKS = ["xn2", "xn1", "pulse", "xp1", "sn", "sp", "vgn", "enb", "eni", "vdgate", "testb", "timer",
               "OUT", "VD", "VREF", "VDR", "IBIAS", "NBIAS", "PBIAS", "VDD", "VSS", "EN", "TEST",
               "testi", "delayrc", "delayb", "delayed", "window", "setb", "INN", "AOUT"]
BIAS_PINS = ["VDD", "VSS", "IBIAS", "EN", "TEST", "VREF", "PBIAS", "NBIAS", "SETB", "VD", "VDR",
             "INN", "OUT", "AOUT"]
BIAS_PIN_PITCH = 2.5
# Drops of different nets side by side. Band refuses two drops exactly TRACK + TRACK_SPACING
# apart, since the sum rounds above the gap, so the pitch keeps a little more.
BIAS_DROP_PITCH = 0.65
BIAS_WEST = ["eni", "timer", "testi", "delayrc", "VSS"]   # resistor and MIM nets by their ends, west to east

TIMER_SEGMENTS = 128       # 16 x 480 um as 128 x 60 um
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
    timer = res_high_po_series(cell, (timer_x, res_y), TIMER_LENGTH, TIMER_SEGMENTS)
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
    ends = {"eni": timer["a"].center, "timer": (timer["b"].center[0], stack_y),
            "testi": delay["a"].center, "delayrc": (delay["b"].center[0], stack_y)}
    for net in ("eni", "testi"):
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
        band.drop(name if name != "SETB" else "setb", candidate, PIN_HEIGHT - TRACK / 2)
        south_pin(cell, pins, name, candidate)
        candidate = snap(candidate + BIAS_PIN_PITCH)
    x_at = direct["X"]
    wire(cell, MET2, [x_at, (x_at[0], PIN_HEIGHT)], TRACK)
    south_pin(cell, pins, "X", x_at[0])

    band.draw(band.top)
    return cell, pins
