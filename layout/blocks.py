# BLOCK PINS
# Every pin is a met2 rectangle on the block's south edge.
PIN_WIDTH = 1.0
PIN_HEIGHT = 1.2

# Drawn junction areas of each block's devices, by schematic instance, filled by the draw functions
JUNCTIONS = {}


def outline(draw, *args, **options):
    """Box of a device drawn at the origin, measured in a scratch cell."""
    return draw(gdstk.Cell("outline"), (0.0, 0.0), *args, **options).box


def block_pin(cell, pins, name, x, top=PIN_HEIGHT):
    box = rect(cell, MET2, (x - PIN_WIDTH / 2, 0.0, x + PIN_WIDTH / 2, top))
    terminal = Terminal(MET2, box, name)
    label(cell, name, terminal)
    pins[name] = (MET2, (box[:2], box[2:]))
    return terminal


def add_junctions(table, name, device):
    totals = table.setdefault(name, {key: 0.0 for key in ("ad", "as", "pd", "ps")})
    for key in totals:
        totals[key] = round(totals[key] + device.junctions[key], 4)


def ring_side(inner, bottom, side):
    """A side of a symmetric ring around inner whose bottom side is the box bottom."""
    width = bottom[3] - bottom[1]
    gap = inner[1] - bottom[3]
    outer = grow(inner, gap + width)
    return {
        "top": (outer[0], inner[3] + gap, outer[2], outer[3]),
        "left": (outer[0], inner[1], inner[0] - gap, inner[3]),
        "right": (inner[2] + gap, inner[1], outer[2], inner[3]),
    }[side]


# CLAVARN_A2
A2_UNIT_PITCH = 12.0      # pair and mirror columns
A2_SIGNAL = 0.2           # met2 signal width
A2_INM_Y = 1.7            # INM run to its pin, below the pair and Ca
A2_INP_Y = 2.3            # INP join on met1
A2_AOUT_Y = 20.5          # AOUT on met1 between the deep n-well and the mirror well
A2_TL_Y = 12.0


def draw_clavarn_a2(library):
    cell = library.new_cell("clavarn_a2")
    pins = {}
    junctions = JUNCTIONS["clavarn_a2"] = {}

    # INPUT PAIR
    # ABBA in one row inside the isolated p-well, every gate to the south
    unit = outline(nfet_01v8, 10, 10)
    pair_x = snap(43.0 + 2.2 - unit[0])
    pair_y = snap(2.9 + 2.2 - unit[1])
    order = ["XMN1", "XMN2", "XMN2", "XMN1"]
    pair = [nfet_01v8(cell, (pair_x + i * A2_UNIT_PITCH, pair_y), 10, 10) for i in range(4)]
    for name, device in zip(order, pair):
        add_junctions(junctions, name, device)
    inner = grow(union(*(device.box for device in pair)), 0.35)
    iso = isolated_pwell(cell, inner)
    body = iso["body"].box
    for device in pair:
        source = device["s"].box
        rect(cell, MET1, (source[0], body[1], source[2], source[3]))
    rect(cell, MET1, (pair[1]["d"].box[2] - 0.01, pair[1]["d"].box[1], pair[2]["d"].box[0] + 0.01, pair[1]["d"].box[3]))

    # Gates: INP joins the outer units on met1, INM runs west on met2 to its pin beside X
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
    block_pin(cell, pins, "INP", inp_x)

    # MIRROR
    # Columns over the pair, so each drain rises straight into its mirror unit
    mirror_unit = outline(pfet_01v8_lvt, 16, 8, gate_ends="top")
    mirror_y = ceil_grid(iso.keepout[NWELL][3] + 0.35 + TAP_WIDTH + NWELL_NTAP_ENCLOSURE - mirror_unit[1])
    mirror_order = ["XMP3", "XMP4", "XMP4", "XMP3"]
    columns = [snap(pair_x + i * A2_UNIT_PITCH + 5.28) for i in range(4)]
    mirror = [pfet_01v8_lvt(cell, (x - 4.28, mirror_y), 16, 8, gate_ends="top") for x in columns]
    for name, device in zip(mirror_order, mirror):
        add_junctions(junctions, name, device)
    mirror_inner = grow(union(*(device.box for device in mirror)), 0.35)
    mirror_ring = tap_ring(cell, mirror_inner, "n", well=True)
    for device in mirror:
        source = device["d"].box
        rect(cell, MET1, (source[0], source[1], source[2], mirror_ring["top"].box[3]))
    gate_y = mirror[0]["g"].center[1]
    for device in mirror:
        via_stack(cell, device["g"].center, MET1, MET2)
    wire(cell, MET2, [(mirror[0]["g"].center[0], gate_y), (columns[3], gate_y)], PAD)

    # Drains: DA rises to the mirror gates, AOUT stops at the mirror and meets its met1 run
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

    # VDD joins the mirror ring and the deep n-well ring
    vdd_x = columns[3] + 4.1
    well_top = ring_side(inner, iso["well"].box, "top")
    for y in (center(mirror_ring["bottom"].box)[1], center(well_top)[1]):
        via_stack(cell, (vdd_x, y), MET1, MET2)
    wire(cell, MET2, [(vdd_x, center(mirror_ring["bottom"].box)[1]), (vdd_x, center(well_top)[1])], 0.3)
    vdd_pin_x = vdd_x - 1.0
    via_stack(cell, (vdd_pin_x, center(iso["well"].box)[1]), MET1, MET2)
    wire(cell, MET2, [(vdd_pin_x, center(iso["well"].box)[1]), (vdd_pin_x, PIN_HEIGHT)], 0.3)
    block_pin(cell, pins, "VDD", vdd_pin_x)

    # GAIN DIVIDER
    # X leaves Ca's top plate at the south-west corner, straight down to its pin
    ca = cap_mim_m3_1(cell, (8.0, 3.4), 31.6, 31.6)
    capm_x = 8.0
    x_stack = (snap(capm_x - 1.8), 4.4)
    via_stack(cell, x_stack, MET2, MET4)
    wire(cell, MET4, [x_stack, (capm_x + 1.0, x_stack[1])], 0.6)
    wire(cell, MET2, [x_stack, (x_stack[0], PIN_HEIGHT)], 0.3)
    block_pin(cell, pins, "X", x_stack[0])
    inm_x = x_stack[0] + 2.4
    wire(cell, MET2, [(gates["XMN2"][1], A2_INM_Y), (inm_x, A2_INM_Y), (inm_x, PIN_HEIGHT)], A2_SIGNAL)
    block_pin(cell, pins, "INM", inm_x)

    tab_x = center(ca["bottom"].box)[0]
    via_stack(cell, (tab_x, A2_AOUT_Y), MET1, MET3)
    aout_east = columns[3] + 9.3
    wire(cell, MET1, [(tab_x, A2_AOUT_Y), (aout_east, A2_AOUT_Y)], 0.3)

    cb = cap_mim_m3_1(cell, (1.2, 10.5), 2, 2)
    wire(cell, MET4, [center(cb["top"].box), (capm_x + 1.0, center(cb["top"].box)[1])], 0.6)
    cb_tab = center(cb["bottom"].box)
    via_stack(cell, cb_tab, MET1, MET3)

    # PR_A2
    pr = pseudo_resistor(cell, (0.5, 6.5))
    for name in ("XMR1", "XMR2"):
        junctions[name] = dict(pr.junctions)
    pr_x, pr_aout = pr["a"].center, pr["b"].center
    via_stack(cell, pr_x, MET1, MET2)
    wire(cell, MET2, [pr_x, (pr_x[0], 5.6), (x_stack[0], 5.6), x_stack], A2_SIGNAL)
    via_stack(cell, pr_aout, MET1, MET2)
    via_stack(cell, (tab_x, pr_aout[1]), MET2, MET3)
    wire(cell, MET2, [pr_aout, (tab_x, pr_aout[1])], A2_SIGNAL)

    # TAIL
    # Two units stacked under C_AO, gates to the east, TL joined on the west
    tail_x = 98.0
    tail_unit = outline(nfet_01v8, 4, 20, gate_side="right")
    tap_low = (tail_x, 2.47, 119.6, 2.47 + TAP_WIDTH)
    first_y = snap(tap_low[3] + 0.3 - tail_unit[1])
    first = nfet_01v8(cell, (tail_x, first_y), 4, 20, gate_side="right")
    tap_mid_y = first["d"].box[3] + 0.3
    tap_mid = (tail_x, tap_mid_y, 121.2, tap_mid_y + TAP_WIDTH)
    second = nfet_01v8(cell, (tail_x, snap(tap_mid[3] + 0.3 - tail_unit[1])), 4, 20, gate_side="right")
    for name, device in (("XMT1", first), ("XMT2", second)):
        add_junctions(junctions, name, device)
    tap(cell, tap_low, "p")
    tap(cell, tap_mid, "p")
    rect(cell, MET1, (first["s"].box[0], tap_low[1], first["s"].box[2], first["s"].box[3]))
    rect(cell, MET1, (second["s"].box[0], tap_mid[1], second["s"].box[2], second["s"].box[3]))
    rect(cell, MET1, (119.3, tap_low[1], 119.6, tap_mid[3]))

    tl_x = tail_x - 0.45
    for device in (first, second):
        bus = device["d"].box
        rect(cell, MET1, (tl_x - 0.15, bus[1], bus[0] + 0.01, bus[3]))
    wire(cell, MET1, [(tl_x, first["d"].box[1] + 0.15), (tl_x, second["d"].box[3] - 0.15)], 0.3)
    body_right = ring_side(inner, body, "right")
    tl_start = (center(body_right)[0], A2_TL_Y)
    tl_out = (snap(iso.box[2] + 0.5), A2_TL_Y)
    via_stack(cell, tl_start, MET1, MET2)
    via_stack(cell, tl_out, MET1, MET2)
    wire(cell, MET2, [tl_start, tl_out], 0.3)
    wire(cell, MET1, [tl_out, (tl_x, A2_TL_Y)], 0.3)

    nbias_x = first["g"].center[0]
    for device in (first, second):
        via_stack(cell, device["g"].center, MET1, MET2)
    wire(cell, MET2, [second["g"].center, (nbias_x, PIN_HEIGHT)], 0.3)
    block_pin(cell, pins, "NBIAS", nbias_x)

    vss_x = tail_x + 10.0
    via_stack(cell, (vss_x, center(tap_low)[1]), MET1, MET2)
    wire(cell, MET2, [(vss_x, center(tap_low)[1]), (vss_x, PIN_HEIGHT)], 0.5)
    block_pin(cell, pins, "VSS", vss_x)

    # COMPENSATION
    # C_AO sits over the tail; AOUT reaches it on met4 from the end of its met1 run
    cao = cap_mim_m3_1(cell, (97.9, 4.0), 22.3, 22.3)
    aout_stack = (aout_east, A2_AOUT_Y)
    via_stack(cell, aout_stack, MET1, MET4)
    wire(cell, MET4, [aout_stack, (99.0, A2_AOUT_Y)], 0.6)
    wire(cell, MET2, [aout_stack, (aout_east, PIN_HEIGHT)], 0.3)
    block_pin(cell, pins, "AOUT", aout_east)
    cao_tab = (center(cao["bottom"].box)[0], center(tap_mid)[1])
    via_stack(cell, cao_tab, MET1, MET3)

    # WELL DRIVE BANDWIDTH
    # R_bw under C_BW, both heads to the south, clear of C_BW's met3 keepout
    rbw = res_high_po_series(cell, (123.0, 3.6), 28.75, 24)
    head_y = center(rbw["a"].box)[1]
    rbw_aout = (122.4, head_y)
    rect(cell, MET1, (rbw_aout[0] - 0.3, head_y - 0.32, rbw["a"].box[2], head_y + 0.32))
    via_stack(cell, rbw_aout, MET1, MET4)
    wire(cell, MET4, [rbw_aout, (rbw_aout[0], 5.0), (119.0, 5.0)], 0.6)
    cbw = cap_mim_m3_1(cell, (124.0, 4.2), 30, 30)
    vdr = (snap(rbw["b"].box[2] + 0.65), head_y)
    rect(cell, MET1, (rbw["b"].box[0], head_y - 0.32, vdr[0] + 0.3, head_y + 0.32))
    via_stack(cell, vdr, MET1, MET4)
    wire(cell, MET4, [vdr, (vdr[0], 5.5)], 0.6)
    wire(cell, MET2, [vdr, (vdr[0], PIN_HEIGHT)], 0.3)
    block_pin(cell, pins, "VDR", vdr[0])
    cbw_tab = (center(cbw["bottom"].box)[0], cbw["bottom"].box[3] - 0.6)
    via_stack(cell, cbw_tab, MET1, MET3)

    # SUBSTRATE TIE
    # A p-tap along the north edge carries VSS to the bottom plates of Cb, C_AO and C_BW
    trunk_y = snap(mirror_ring.box[3] + 0.6)
    trunk = tap(cell, (0.3, trunk_y, cbw["bottom"].box[2], trunk_y + TAP_WIDTH), "p")["tap"].box
    for x, y in ((cb_tab[0], cb_tab[1]), (cao_tab[0], cao_tab[1]), (cbw_tab[0], cbw_tab[1])):
        wire(cell, MET1, [(x, y), (x, center(trunk)[1])], 0.3)

    return cell, pins
