#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# guntra_layout.py  GDS of the charge pump, trim bank and bias
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import gdstk

LAYERS = {
    "nwell": (64, 20), "diff":  (65, 20), "tap":   (65, 44),
    "nsdm":  (93, 44), "psdm":  (94, 20), "npc":   (95, 20),
    "poly":  (66, 20), "licon": (66, 44), "li":    (67, 20),
    "mcon":  (67, 44), "met1":  (68, 20), "via1":  (68, 44),
    "met2":  (69, 20), "via2":  (69, 44), "met3":  (70, 20),
    "via3":  (70, 44), "met4":  (71, 20), "capm":  (89, 44),
    "polyres": (66, 13), "rpm": (86, 20),
}
LABELS = {"met1": (68, 5), "met2": (69, 5)}

# ------------------------------------------------------------------------------
# Rules used by the drawing (um)
# ------------------------------------------------------------------------------
CONTACT       = 0.17        # licon and mcon
CONTACT_PITCH = 0.34
END_REGION    = 0.29        # contacted source or drain at a strip end
INNER_REGION  = 0.30        # contacted node between two gates
ENDCAP        = 0.13        # poly past diffusion
PAD_GAP       = {"n": 0.19, "p": 0.235}    # poly contact to diffusion
IMPLANT       = 0.13        # nsdm or psdm past diffusion
TAP_WIDTH     = 0.29
TAP_GAP       = 0.34        # diffusion to tap
STUB          = 0.26        # met1 that takes a via1
BUS           = 0.50        # met2 bus width
GRID          = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def rect(cell, layer, x0, y0, x1, y1):
    box = tuple(map(snap, (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))))
    cell.add(gdstk.rectangle(box[:2], box[2:], *LAYERS[layer]))
    return box


def middle(box):
    return snap((box[0] + box[2]) / 2)


def grow(box, dx, dy=None):
    dy = dx if dy is None else dy
    return (box[0] - dx, box[1] - dy, box[2] + dx, box[3] + dy)


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (x, y), layer=LABELS[layer][0], texttype=LABELS[layer][1]))


def contacts(cell, layer, box, size=CONTACT, pitch=CONTACT_PITCH):
    """Squares on a grid, centred in box."""
    x0, y0, x1, y1 = box
    columns = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
    rows = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
    left = snap((x0 + x1 - (columns - 1) * pitch - size) / 2)
    bottom = snap((y0 + y1 - (rows - 1) * pitch - size) / 2)
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * pitch, bottom + row * pitch
            rect(cell, layer, x, y, x + size, y + size)


# ------------------------------------------------------------------------------
# Vias and stubs
# ------------------------------------------------------------------------------
# cut, its size and pitch, and the enclosure below and above (sides, ends)
VIAS = {
    "mcon": ("li", "met1", 0.17, 0.36, (0.0, 0.0), (0.03, 0.06)),
    "via1": ("met1", "met2", 0.15, 0.32, (0.055, 0.085), (0.055, 0.085)),
    "via2": ("met2", "met3", 0.20, 0.40, (0.04, 0.085), (0.065, 0.065)),
    "via3": ("met3", "met4", 0.20, 0.40, (0.06, 0.09), (0.065, 0.065)),
}
STACK = ["li", "met1", "met2", "met3", "met4"]
MIN_AREA = {"li": 0.0561, "met1": 0.083, "met2": 0.0676, "met3": 0.24, "met4": 0.24}


def via(cell, x, y, bottom, top, columns=1, rows=1):
    """Cuts centred at (x, y) from layer bottom up to layer top, with landings."""
    for name, (below, above, size, pitch, enclose_below, enclose_above) in VIAS.items():
        if STACK.index(below) < STACK.index(bottom) or STACK.index(above) > STACK.index(top):
            continue
        width = (columns - 1) * pitch + size
        height = (rows - 1) * pitch + size
        x0, y0 = snap(x - width / 2), snap(y - height / 2)
        cut = (x0, y0, x0 + width, y0 + height)
        contacts(cell, name, cut, size, pitch)
        for layer, (side, end) in ((below, enclose_below), (above, enclose_above)):
            box = grow(cut, side, end)
            short = MIN_AREA[layer] / (box[2] - box[0]) - (box[3] - box[1])
            rect(cell, layer, *grow(box, 0, max(0.0, short / 2 + GRID)))


def landing(cell, li, x):
    """mcon and met1 landing at column x, level with li, which is widened to
    reach it; returns the landing's y."""
    y = snap((li[1] + li[3]) / 2)
    rect(cell, "li", min(li[0], x - 0.085), y - 0.085, max(li[2], x + 0.085), y + 0.085)
    rect(cell, "mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    rect(cell, "met1", x - STUB / 2, y - 0.2, x + STUB / 2, y + 0.145)
    return y


def drop(cell, x, y, bus):
    """met1 stub from a landing at y to a bus centred at bus, with its via."""
    rect(cell, "met1", x - STUB / 2, min(y, bus - 0.16), x + STUB / 2, max(y, bus + 0.16))
    via(cell, x, bus, "met1", "met2")


# ------------------------------------------------------------------------------
# MOS strip: one diffusion, current along y, gates across it
# ------------------------------------------------------------------------------
def mos(cell, x, y, w, lengths, kind="n", regions=None, pads=None):
    """Diffusion x..x+w from y up, a gate of each length in turn.

    regions gives (length, contacted) for the diffusion before, between and
    after the gates; by default every node is contacted. pads gives each
    gate's poly contact as (side, y, along) with side "left" or "right", y
    its centre (None for the gate's) and along the direction its li runs.
    Returns the li of each contacted node (None where uncontacted), the li
    of each gate pad, and the diffusion's box.
    """
    if regions is None:
        regions = [(END_REGION, True)] + [(INNER_REGION, True)] * (len(lengths) - 1) + [(END_REGION, True)]
    if pads is None:
        pads = [("left", None, "y")] * len(lengths)
    plus = "psdm" if kind == "p" else "nsdm"

    nodes, gates, top = [], [], y
    for index, (length, contacted) in enumerate(regions):
        box = (x, top, x + w, top + length)
        top += length
        if contacted:
            cut = grow(box, -0.04, -(length - CONTACT) / 2)
            rows = (cut[0], cut[1], cut[2], cut[1] + CONTACT)
            contacts(cell, "licon", rows)
            count = max(1, int((rows[2] - rows[0] - CONTACT) / CONTACT_PITCH + 1e-6) + 1)
            span = (count - 1) * CONTACT_PITCH + CONTACT
            centre = x + w / 2
            nodes.append(rect(cell, "li", centre - span / 2 - 0.08, rows[1], centre + span / 2 + 0.08, rows[3]))
        else:
            nodes.append(None)
        if index < len(lengths):
            gate = (x - ENDCAP, top, x + w + ENDCAP, top + lengths[index])
            rect(cell, "poly", *gate)
            gates.append(gate)
            top += lengths[index]
    diffusion = rect(cell, "diff", x, y, x + w, top)
    rect(cell, plus, *grow(diffusion, IMPLANT))

    pad_li = []
    for gate, pad in zip(gates, pads):
        if pad is None:
            pad_li.append(None)
            continue
        side, centre, along = pad
        centre = (gate[1] + gate[3]) / 2 if centre is None else centre
        cut_x = x - PAD_GAP[kind] - CONTACT if side == "left" else x + w + PAD_GAP[kind]
        cut = (cut_x, centre - CONTACT / 2, cut_x + CONTACT, centre + CONTACT / 2)
        # the pad reaches the endcap, and keeps 0.11 from the diffusion
        if side == "left":
            rect(cell, "poly", cut[0] - 0.08, cut[1] - 0.05, x - 0.11, cut[3] + 0.05)
        else:
            rect(cell, "poly", x + w + 0.11, cut[1] - 0.05, cut[2] + 0.08, cut[3] + 0.05)
        pad_li.append(poly_contact(cell, cut, along))
    return {"nodes": nodes, "pads": pad_li, "gates": gates, "diff": diffusion}


def poly_contact(cell, cut, along="y"):
    """licon on poly with npc; returns its li, longer along x or y."""
    rect(cell, "licon", *cut)
    rect(cell, "npc", *grow(cut, 0.10))
    return rect(cell, "li", *(grow(cut, 0.08, 0.0) if along == "x" else grow(cut, 0.0, 0.08)))


# ------------------------------------------------------------------------------
# Taps, resistor and MIM unit
# ------------------------------------------------------------------------------
def tap_strip(cell, box, kind="p", margin=0.12):
    """Tap with contacts, li and met1 over it, contacts kept margin from its ends."""
    rect(cell, "tap", *box)
    rect(cell, "psdm" if kind == "p" else "nsdm", *grow(box, IMPLANT))
    along_x = box[2] - box[0] > box[3] - box[1]
    inner = grow(box, -margin, -0.06) if along_x else grow(box, -0.06, -margin)
    contacts(cell, "licon", inner)
    rect(cell, "li", *box)
    contacts(cell, "mcon", inner, pitch=0.36)
    return rect(cell, "met1", *box)


def tap_ring(cell, inner, kind="p"):
    """Tap ring just outside inner; returns the outer box of the ring."""
    x0, y0, x1, y1 = inner
    t = TAP_WIDTH
    tap_strip(cell, (x0 - t, y0 - t, x1 + t, y0), kind)
    tap_strip(cell, (x0 - t, y1, x1 + t, y1 + t), kind)
    # the side strips keep their contacts clear of the corner ones
    tap_strip(cell, (x0 - t, y0, x0, y1), kind, margin=0.25)
    tap_strip(cell, (x1, y0, x1 + t, y1), kind, margin=0.25)
    return (x0 - t, y0 - t, x1 + t, y1 + t)


RESISTOR_HEAD  = 2.08
RESISTOR_WIDTH = 0.35


def resistor(cell, x, y, length):
    """res_high_po_0p35 body of length along y from y; returns the met1 of both heads."""
    width, head = RESISTOR_WIDTH, RESISTOR_HEAD
    total = length + 2 * head
    poly = rect(cell, "poly", x, y, x + width, y + total)
    rect(cell, "polyres", x, y + head, x + width, y + head + length)
    rect(cell, "npc", *grow(poly, 0.095))
    rect(cell, "psdm", *grow(poly, 0.11))
    rect(cell, "rpm", x + width / 2 - 0.635, y - 0.2, x + width / 2 + 0.635, y + total + 0.2)
    heads = []
    for bottom in (y + 0.08, y + head + length):
        cut = (x + 0.08, bottom, x + width - 0.08, bottom + 2.0)
        rect(cell, "licon", *cut)
        rect(cell, "li", x, bottom - 0.08, x + width, bottom + 2.08)
        contacts(cell, "mcon", (x + 0.09, bottom + 0.05, x + width - 0.09, bottom + 1.95), pitch=0.36)
        heads.append(rect(cell, "met1", x + 0.05, bottom - 0.03, x + width - 0.05, bottom + 2.03))
    return heads


def mim(cell, x, y, width, height):
    """cap_mim_m3_1 of width by height top plate; returns the met3 and met4 boxes."""
    top = (x, y, x + width, y + height)
    rect(cell, "capm", *top)
    bottom = rect(cell, "met3", *grow(top, 0.2))
    contacts(cell, "via3", grow(top, -0.3), size=0.2, pitch=0.4)
    plate = rect(cell, "met4", *grow(top, -0.195))
    return bottom, plate


# ------------------------------------------------------------------------------
# Leg: unit nfet, series switch and cascode on one diffusion
# ------------------------------------------------------------------------------
UNIT_W, UNIT_L     = 2.0, 12.0
SWITCH_W, SWITCH_L = 0.42, 0.15
CASCODE_L          = 0.50
NECK               = 0.20       # narrow diffusion below the switch gate
PITCH              = 2.80       # leg pitch along a row
LEG_LEFT           = -0.44      # the unit's gate pad, left of its diffusion
DUMMY              = "dummy"

# nodes of a leg, left to right, each with a met1 landing where a stub can
# drop from it to its bus
NODES = ["unit_gate", "unit_drain", "switch_gate", "middle", "cascode_gate", "drain"]
NODE_X = {name: -0.275 + 0.4 * index for index, name in enumerate(NODES)}


def leg_cell():
    """The leg and the y of each node's landing."""
    cell = gdstk.Cell("guntra_leg")
    unit = mos(cell, 0, 0, UNIT_W, [UNIT_L], pads=[("left", 11.95, "y")])
    stack_x = (UNIT_W - SWITCH_W) / 2
    # the switch gate sits 0.2 up the narrow diffusion, so that its pad contact
    # clears the wide diffusion by 0.19 and the pad spans the whole gate
    stack = mos(cell, stack_x, unit["diff"][3], SWITCH_W, [SWITCH_L, CASCODE_L],
                regions=[(NECK, False), (INNER_REGION, True), (END_REGION, True)],
                pads=[("left", None, "y"), ("right", None, "x")])

    # source li down to the tap row below the legs
    source = unit["nodes"][0]
    rect(cell, "li", 0.2, -TAP_GAP - 0.01, UNIT_W - 0.2, source[3])

    ends = dict(zip(NODES, [unit["pads"][0], unit["nodes"][1], stack["pads"][0],
                            stack["nodes"][1], stack["pads"][1], stack["nodes"][2]]))
    landings = {name: landing(cell, li, NODE_X[name]) for name, li in ends.items()}
    return cell, landings


def leg_height():
    return UNIT_L + 2 * END_REGION + NECK + SWITCH_L + INNER_REGION + CASCODE_L + END_REGION


# ------------------------------------------------------------------------------
# Placement: one row of leg slots, named by the group each leg belongs to
# ------------------------------------------------------------------------------
def row_from_offsets(groups, half):
    """Slots at offsets -half..half from the centre, end dummies added."""
    slots = {}
    for name, offsets in groups.items():
        for offset in offsets:
            if offset in slots:
                raise ValueError(f"slot {offset} taken twice")
            slots[offset] = name
    span = range(-half, half + 1)
    missing = [offset for offset in span if offset not in slots]
    if missing or len(slots) != len(span):
        raise ValueError(f"slots not filled: {missing}")
    return [DUMMY] + [slots[offset] for offset in span] + [DUMMY]


def pairs(*offsets):
    return [sign * offset for offset in offsets for sign in (-1, 1)]


# TRIM0 is a single leg, so it takes the centre slot. The row then needs an
# odd slot count, and three inner dummies whose offsets sum to zero keep the
# fixed legs' centroid on the centre.
TRIM_ROW = row_from_offsets({
    "trim0": [0],
    "trim1": pairs(12),
    "trim2": pairs(7, 16),
    "trim3": pairs(4, 9, 14, 19),
    DUMMY: [-2, -1, 3],
    "fixed": [-21, -20, -18, -17, -15, -13, -11, -10, -8, -6, -5, -3,
              1, 2, 5, 6, 8, 10, 11, 13, 15, 17, 18, 20, 21],
}, 21)

# VBPC units 2.5, 7.5, 12.5 and 17.5 slots either side of the centre
BIAS_ROW = [DUMMY] + [
    "vbpc" if abs(2 * index - 39) in (5, 15, 25, 35) else "reference" for index in range(40)
] + [DUMMY]

ROWS = {"guntra_trim": [TRIM_ROW], "guntra_bias": [BIAS_ROW]}
MATCHED = {
    "guntra_trim": [("fixed", "trim0", "trim1", "trim2", "trim3")],
    "guntra_bias": [("reference", "vbpc")],
    "guntra_cp":   [("pr", "pc", "pu"), ("nr", "nd")],
}


def slots(row, y=0.0):
    """(group, x, y) of each leg's unit centre."""
    return [(name, index * PITCH + UNIT_W / 2, y + UNIT_L / 2 + END_REGION) for index, name in enumerate(row)]


def placement(block):
    if block == "guntra_cp":
        return placement_cp()
    return [slots(row) for row in ROWS[block]]


# ------------------------------------------------------------------------------
# Row of legs with met2 buses and a via per stub where it joins its net
# ------------------------------------------------------------------------------
def leg_row(cell, row, buses, wiring):
    """Legs at the origin; wiring(group) maps a node to its bus, and a met1
    stub drops from the node's landing to that bus."""
    leg, landings = leg_cell()
    cell.add(gdstk.Reference(leg, (0, 0), columns=len(row), rows=1, spacing=(PITCH, 0)))
    for name, x, _ in slots(row):
        for node, net in wiring(name).items():
            drop(cell, x - UNIT_W / 2 + NODE_X[node], landings[node], buses[net])
    return leg


BUS_PITCH   = 1.2
UPPER_PITCH = 0.9


def bus_rows(lower, upper):
    """Bus centres: lower over the unit gates from the bottom, upper above the legs."""
    rows = {net: 1.0 + index * BUS_PITCH for index, net in enumerate(lower)}
    base = leg_height() + 0.8
    rows.update({net: base + index * UPPER_PITCH for index, net in enumerate(upper)})
    return rows


def draw_buses(cell, buses, spans):
    for net, y in buses.items():
        rect(cell, "met2", spans[net][0], y - BUS / 2, spans[net][1], y + BUS / 2)


def ring_box(width, buses, margin=0.6):
    return (LEG_LEFT - margin, -TAP_GAP, width + margin, max(buses.values()) + BUS / 2 + margin)


def dummy_wiring():
    return {node: "VSS" for node in NODES}


# ------------------------------------------------------------------------------
# guntra_trim
# ------------------------------------------------------------------------------
TRIM_GATES = {"fixed": "VDD", "trim0": "TRIM0", "trim1": "TRIM1", "trim2": "TRIM2", "trim3": "TRIM3"}


def trim_wiring(group):
    if group == DUMMY:
        return dummy_wiring()
    return {"unit_gate": "VBN", "switch_gate": TRIM_GATES[group], "cascode_gate": "VBNC", "drain": "ITRIM"}


def guntra_trim():
    cell = gdstk.Cell("guntra_trim")
    # Only VSS-side buses cross the unit gates, and VBNC lies last among them
    # with a VSS bus between it and VBN, so its stubs cross nothing. The
    # VDD-side and logic buses lie above the legs.
    buses = bus_rows(["VSS", "VBN", "VSS_shield", "VBNC"], ["ITRIM", "VDD", "TRIM0", "TRIM1", "TRIM2", "TRIM3"])
    leg_row(cell, TRIM_ROW, buses, trim_wiring)
    width = len(TRIM_ROW) * PITCH - PITCH + UNIT_W
    inner = ring_box(width, buses)
    outer = tap_ring(cell, inner)
    edge = outer[0] - 0.5
    draw_buses(cell, buses, {net: (edge, inner[2]) for net in buses})
    for net in ("VSS", "VSS_shield"):
        via(cell, outer[0] + TAP_WIDTH / 2, buses[net], "met1", "met2")
    vbnc_decoupling(cell, (0.5, buses["VSS"] - 0.3, width - 2.0, leg_height()),
                    buses, inner[2], rail=("VSS", "VSS_shield"))
    for net, y in buses.items():
        if not net.startswith("VSS_"):
            label(cell, "met2", net, edge + 0.2, y)
    return cell


def vbnc_decoupling(cell, box, buses, right, rail, net="VBNC"):
    """MIM from net to its rail over a leg row: the bottom plate takes via2s
    onto the rail's buses at the left, the top plate drops to net's bus at
    the right, past the bottom plate."""
    x0, y0, x1, y1 = box
    bottom, plate = mim(cell, x0 + 1.2, y0 + 0.2, x1 - x0 - 1.4, y1 - y0 - 0.4)
    rect(cell, "met3", x0, bottom[1], bottom[2], bottom[3])
    for name in rail:
        via(cell, x0 + 0.45, buses[name], "met2", "met3")
    end = (snap(max(bottom[2] + 2.0, right - 0.6)), buses[net])
    plate_drop(cell, (plate[2] - 1.0, buses[net]), end)
    return bottom, plate


# ------------------------------------------------------------------------------
# guntra_bias
# ------------------------------------------------------------------------------
def bias_wiring(group):
    if group == DUMMY:
        return dummy_wiring()
    if group == "reference":
        return {"unit_gate": "IBIAS", "unit_drain": "ref1", "switch_gate": "VDD", "middle": "ref2",
                "cascode_gate": "VBNC", "drain": "IBIAS"}
    # a VBPC unit's own switch and cascode are shorted to its drain and drop out
    return {"unit_gate": "VBN", "unit_drain": "VBPC", "switch_gate": "VBPC", "middle": "VBPC",
            "cascode_gate": "VBPC", "drain": "VBPC"}


DECAP_W = DECAP_L = 10.0
PMOS_W, PMOS_L = 1.5, 2.0
DIODE_W, DIODE_L = 0.45, 2.0
RESISTOR_L = 10.0


def bias_devices(cell, x, buses):
    """Resistor, decoupling, diodes and PMOS copy right of x. Returns the n-well's
    right edge and how far right each bus must reach."""
    reach = {}

    def wire(column, y, net):
        drop(cell, column, y, buses[net])
        reach[net] = max(reach.get(net, column), column + 0.5)

    # VBN filter resistor, IBIAS at its top head. The decoupling beside it
    # keeps 0.525 from its body to n-diffusion and 0.4 to other poly.
    bottom, top = resistor(cell, x, 0.3, RESISTOR_L)
    wire(x + 0.175, bottom[1] + 0.9, "VBN")
    wire(x + 0.175, top[1] + 0.3, "IBIAS")

    # NMOS decoupling of VBN and VBNC, sources into the tap row, drains by met1
    left = x + 1.95
    for net, pad_y in (("VBN", 2.0), ("VBNC", 10.0)):
        device = mos(cell, left, 0, DECAP_W, [DECAP_L], pads=[("left", pad_y, "y")])
        rect(cell, "li", left + 0.2, -TAP_GAP - 0.01, left + DECAP_W - 0.2, device["nodes"][0][3])
        column = left + DECAP_W + 0.3
        wire(column, landing(cell, device["nodes"][1], column), "VSS")
        pad = device["pads"][0]
        wire(middle(pad), landing(cell, pad, middle(pad)), net)
        left += DECAP_W + 1.2

    # VBNC diode, high in the block so that its drain and gate stubs are short
    diode = mos(cell, left, 10.0, DIODE_W, [DIODE_L])
    column = left + DIODE_W + 0.3
    wire(column, landing(cell, diode["nodes"][0], column), "VSS")
    wire(column + 0.5, landing(cell, diode["nodes"][1], column + 0.5), "VBNC")
    pad = diode["pads"][0]
    wire(middle(pad), landing(cell, pad, middle(pad)), "VBNC")

    # n-well: the PMOS copy into the VBNC diode first, so that the VBNC bus
    # ends at the well's edge, then the VBPC diode and decoupling; the n-tap
    # row ties to VDD at the right
    well_left = left + DIODE_W + 1.7
    tap_bottom, tap_top = 0.05, 0.05 + TAP_WIDTH
    left = well_left + 0.82
    for drain in ("VBNC", "VBPC"):
        device = mos(cell, left, 8.63, PMOS_W, [PMOS_L], kind="p")
        wire(left + PMOS_W + 0.7, landing(cell, device["nodes"][0], left + PMOS_W + 0.7), "VDD")
        wire(left + PMOS_W + 0.3, landing(cell, device["nodes"][1], left + PMOS_W + 0.3), drain)
        pad = device["pads"][0]
        wire(middle(pad), landing(cell, pad, middle(pad)), "VBPC")
        left += PMOS_W + 2.0
    left += 0.5
    decap = mos(cell, left, tap_top + TAP_GAP, DECAP_W, [DECAP_L], kind="p", pads=[("left", 10.0, "y")])
    rect(cell, "li", left + 0.2, tap_bottom, left + DECAP_W - 0.2, decap["nodes"][0][3])
    column = left + DECAP_W + 0.3
    wire(column, landing(cell, decap["nodes"][1], column), "VDD")
    pad = decap["pads"][0]
    wire(middle(pad), landing(cell, pad, middle(pad)), "VBPC")
    left += DECAP_W + 1.7
    well_right = left
    tap_strip(cell, (well_left + 0.5, tap_bottom, well_right - 0.5, tap_top), kind="n")
    wire(well_right - 0.8, (tap_bottom + tap_top) / 2, "VDD")
    rect(cell, "nwell", well_left, -0.15, well_right, 11.6)
    return well_right, reach


def guntra_bias():
    cell = gdstk.Cell("guntra_bias")
    # VBNC lies last over the units, past a VSS bus, so that no stub of
    # another rail crosses it; only VDD and VBPC lie above the legs
    buses = bus_rows(["VSS", "VBN", "ref1", "ref2", "IBIAS", "VSS_shield", "VBNC"], ["VDD", "VBPC"])
    leg_row(cell, BIAS_ROW, buses, bias_wiring)
    array = len(BIAS_ROW) * PITCH - PITCH + UNIT_W
    right, reach = bias_devices(cell, array + 2.0, buses)
    inner = ring_box(right, buses)
    outer = tap_ring(cell, inner)
    edge = outer[0] - 0.5

    # each bus ends where its last device joins it; the VSS pair spans the block
    spans = {net: (edge, reach.get(net, inner[2])) for net in buses}
    spans.update({net: (0.0, array) for net in ("ref1", "ref2")})
    spans.update({net: (edge, inner[2]) for net in ("VSS", "VSS_shield")})
    draw_buses(cell, buses, spans)
    for net in ("VSS", "VSS_shield"):
        via(cell, outer[0] + TAP_WIDTH / 2, buses[net], "met1", "met2")
    vbnc_decoupling(cell, (0.5, buses["VSS"] - 0.3, array - 2.0, leg_height()), buses, array,
                    rail=("VSS", "VSS_shield"))
    for net in ["VSS", "IBIAS", "VDD", "VBNC", "VBN", "VBPC"]:
        label(cell, "met2", net, edge + 0.2, buses[net])
    return cell


# ------------------------------------------------------------------------------
# guntra_cp: device sizes and terminals from the schematic
# ------------------------------------------------------------------------------
PUMP = Path(__file__).resolve().parent.parent / "ip/guntra_cp.spice"


def schematic(path=PUMP):
    """Terminals, model, w and l of each device in the pump's netlist."""
    devices = {}
    for line in path.read_text().splitlines():
        fields = line.split("$")[0].split()
        if not fields or fields[0][0] not in "xX":
            continue
        model = next(index for index, field in enumerate(fields) if field.startswith("sky130_fd_pr__"))
        values = dict(field.split("=") for field in fields[model + 1:])
        devices[fields[0]] = {"nodes": fields[1:model], "model": fields[model],
                              **{key: float(values[key]) for key in ("w", "l") if key in values}}
    return devices


DEVICES = schematic()


def kind_of(device):
    return "p" if "pfet" in DEVICES[device]["model"] else "n"


def level(box):
    """y centre of a box, or of a pair (y0, y1)."""
    y0, y1 = (box[1], box[3]) if len(box) == 4 else box
    return snap((y0 + y1) / 2)


# ------------------------------------------------------------------------------
# Drawing a quarter turn
# ------------------------------------------------------------------------------
class Turned:
    """Stands in for a cell and draws into it a quarter turn clockwise: a
    local (x, y) lands at (x0 + y, y0 - x)."""

    def __init__(self, cell, x0, y0):
        self.cell, self.x0, self.y0 = cell, x0, y0

    def box(self, box):
        x0, y0, x1, y1 = box
        return (snap(self.x0 + y0), snap(self.y0 - x1), snap(self.x0 + y1), snap(self.y0 - x0))

    def add(self, *shapes):
        for shape in shapes:
            (x0, y0), (x1, y1) = shape.bounding_box()
            box = self.box((x0, y0, x1, y1))
            self.cell.add(gdstk.rectangle(box[:2], box[2:], layer=shape.layer, datatype=shape.datatype))


def turned_mos(cell, x, top, width, lengths, kind, sides):
    """MOS strip with its gates along x from x and its diffusion from top - width
    to top; sides gives each gate's pad, "up" or "down". Boxes are the cell's."""
    frame = Turned(cell, x, top)
    pads = [("left" if side == "up" else "right", None, "y") for side in sides]
    device = mos(frame, 0, 0, width, lengths, kind, pads=pads)
    return {key: [frame.box(box) if box else None for box in value] if isinstance(value, list) else frame.box(value)
            for key, value in device.items()}


def gate_centres(x, lengths):
    centres, left = [], x + END_REGION
    for length in lengths:
        centres.append(snap(left + length / 2))
        left += length + INNER_REGION
    return centres


def strap(cell, li):
    """mcons along an upright contact column's li and met1 over it that takes via1."""
    x = middle(li)
    contacts(cell, "mcon", (x - 0.085, li[1] + 0.06, x + 0.085, li[3] - 0.06), pitch=0.36)
    return rect(cell, "met1", x - STUB / 2, li[1], x + STUB / 2, li[3])


def pad_drop(cell, li, bus):
    """mcon on a gate pad's li and a met1 stub from it to the bus at y = bus."""
    x, y = middle(li), snap((li[1] + li[3]) / 2)
    rect(cell, "mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    rect(cell, "met1", x - STUB / 2, y - 0.145, x + STUB / 2, y + 0.145)
    drop(cell, x, y, bus)


def via1_flat(cell, x, y):
    """via1 on a horizontal met1 strip 0.26 high, its landings long along x."""
    rect(cell, "via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    for layer in ("met1", "met2"):
        rect(cell, layer, x - 0.16, y - 0.13, x + 0.16, y + 0.13)


def wire(cell, layer, points, width):
    """Manhattan wire through points."""
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        rect(cell, layer, min(x0, x1) - width / 2, min(y0, y1) - width / 2,
             max(x0, x1) + width / 2, max(y0, y1) + width / 2)


# ------------------------------------------------------------------------------
# Matched arrays: two rows of finger pairs that share a drain
# ------------------------------------------------------------------------------
# Pairs left to right. The second row is the first turned about the array's
# centre, so that every device's centroid lies there. xghp fills out the
# first UP row and a dummy pair the second.
UP_ROWS      = [["pr", "pc", "pu", "pr", "pc", "pu", "ghp"],
                ["pu", "pc", "pr", "pu", "pc", "pr", DUMMY]]
DOWN_ROWS    = [["nr", "nd"], ["nd", "nr"]]
UP_FINGERS   = 8            # fingers of each UP mirror device
DOWN_FINGERS = 4
GROUPS       = {"pr": "xpr", "pc": "xpc", "pu": "xpu", "ghp": "xghp", "nr": "xnr", "nd": "xnd"}
ROW_GAP      = 1.75         # between the two rows of an array, with a tap
RING_GAP     = 0.65         # diffusion to a tap across the gates, past their pads
END_GAP      = 0.40         # the same at the row ends


def finger_size(rows, fingers):
    device = GROUPS[rows[0][0]]
    return DEVICES[device]["w"] / fingers, DEVICES[device]["l"]


def row_groups(pairs):
    return [DUMMY] + [name for name in pairs for _ in (0, 1)] + [DUMMY]


def row_nets(pairs, rail):
    """Net of each contacted region: rail at every source and dummy."""
    nets = [rail, rail]
    for name in pairs:
        nets += [DEVICES[GROUPS[name]]["nodes"][0] if name != DUMMY else rail, rail]
    return nets + [rail]


def array_rows(rows, fingers, x, bottom):
    """(group, x, y) of each gate's centre."""
    width, length = finger_size(rows, fingers)
    placed = []
    for index, pairs in enumerate(rows):
        groups = row_groups(pairs)
        y = snap(bottom + index * (width + ROW_GAP) + width / 2)
        placed.append([(group, gx, y) for group, gx in zip(groups, gate_centres(x, [length] * len(groups)))])
    return placed


def array_box(rows, fingers, x, bottom):
    """Diffusion extent of both rows."""
    width, length = finger_size(rows, fingers)
    gates = max(len(row_groups(pairs)) for pairs in rows)
    right = x + 2 * END_REGION + gates * length + (gates - 1) * INNER_REGION
    return (x, bottom, snap(right), snap(bottom + 2 * width + ROW_GAP))


def matched_array(cell, rows, fingers, x, bottom, kind):
    """Both rows with their straps. Matched gates are contacted on the outer
    side of each row, on an li plate with met1 over it; dummies face a tap
    between the rows, which keeps every finger within the latch-up distance
    of a tap. Returns each row's straps by net, the two plates' met1 and the
    ring's outer box."""
    width, length = finger_size(rows, fingers)
    rail = "VDD" if kind == "p" else "VSS"
    for name in {name for pairs in rows for name in pairs} - {DUMMY}:
        assert DEVICES[GROUPS[name]]["w"] == 2 * width * sum(pairs.count(name) for pairs in rows), name
    extent = array_box(rows, fingers, x, bottom)
    tap = "n" if kind == "p" else "p"
    inner = grow(extent, END_GAP, RING_GAP)
    middle_tap = (inner[0], bottom + width + RING_GAP, inner[2], bottom + width + ROW_GAP - RING_GAP)
    tap_strip(cell, middle_tap, tap)
    straps, plates = [], []
    for index, pairs in enumerate(rows):
        groups = row_groups(pairs)
        top = bottom + width + index * (width + ROW_GAP)
        outward, inward = ("down", "up") if index == 0 else ("up", "down")
        device = turned_mos(cell, x, top, width, [length] * len(groups), kind,
                            [inward if group == DUMMY else outward for group in groups])
        found = {}
        for li, net in zip(device["nodes"], row_nets(pairs, rail)):
            found.setdefault(net, []).append(strap(cell, li))
        straps.append(found)
        pads = []
        for group, li in zip(groups, device["pads"]):
            if group == DUMMY:
                edge = middle_tap[3] if index == 0 else middle_tap[1]
                rect(cell, "li", li[0], min(li[1], edge), li[2], max(li[3], edge))
            else:
                pads.append(li)
        plate = (min(li[0] for li in pads), pads[0][1], max(li[2] for li in pads), pads[0][3])
        rect(cell, "li", *plate)
        contacts(cell, "mcon", grow(plate, -0.06, 0), pitch=0.36)
        centre = snap((plate[1] + plate[3]) / 2)
        plates.append(rect(cell, "met1", plate[0], centre - 0.13, plate[2], centre + 0.13))
    outer = tap_ring(cell, inner, kind=tap)
    return straps, plates, outer


def array_buses(cell, straps, row_top, width, buses, spans):
    """met2 buses over a row at their offsets from its bottom, with a via1
    on every strap of the bus's net; spans gives each bus's x extent."""
    found = {}
    for net, offset in buses:
        y = snap(row_top - width + offset)
        x0, x1 = spans(net, offset)
        if net not in ("VDD", "VSS") and straps.get(net):
            x0 = max(x0, min(metal[0] for metal in straps[net]) - 0.2)
        rect(cell, "met2", x0, y - BUS / 2, x1, y + BUS / 2)
        for metal in straps.get(net, []):
            via(cell, middle(metal), y, "met1", "met2")
        found.setdefault(net, []).append(y)
    return found


# ------------------------------------------------------------------------------
# Logic bands: strips either side of a channel of met2 tracks
# ------------------------------------------------------------------------------
# Strips left to right, each below (0) or above (1) its band's channel, with
# its regions bottom to top (None for the node between two series gates,
# which needs no contact) and the device of each gate. The drivers of the
# steering gates come last, next to the cascodes and switches they drive.
UP_LOGIC = [
    (0, ["testb", "VSS"], ["xtbn"]), (1, ["testb", "VDD"], ["xtbp"]),
    (0, ["gut", "VBPC"], ["xgtn"]), (0, ["vbpcn", "VBPC"], ["xvpn"]), (1, ["vbpcn", "VDD", "gut"], ["xvpp", "xgtp"]),
    (0, ["guo", "vbpcn", "gud"], ["xguon", "xgudn"]), (1, ["guo", "VDD"], ["xguop"]), (1, ["VDD", "gud"], ["xgudp"]),
]
DOWN_LOGIC = [
    (0, ["gdd", "vgh", "gdd"], ["xgdp1", "xgdp2"]), (1, ["gdd", None, "VSS"], ["xgdn1", "xgdn2"]),
    (0, ["vgh", None, "gdo"], ["xgop1", "xgop2"]), (1, ["gdo", "VSS", "gdo"], ["xgon1", "xgon2"]),
]
# tracks top to bottom; the UP band's own nets lie over the n-well
UP_TRACKS   = ["guo", "gud", "gut", "vbpcn", "VBPC", "UP", "UPB", "TEST", "testb"]
DOWN_TRACKS = ["TEST", "testb", "DN", "DNB", "gdd", "VBNC", "gdo", "vgh", "VDD"]
TRACK_PITCH = 0.80
TRACK_W     = 0.30
PAD_PITCH   = 0.48          # gate pitch that keeps pads on one side apart
LOGIC_PAD_GAP = 0.30        # strip diffusion to its gates' poly contacts
COLUMN      = 0.40          # met1 column pitch beside a strip
STRIP_GAP   = 0.50          # channel edge to the strips either side


def logic_pad(cell, x, gate):
    """Poly contact left of a strip at x, far enough out that its li clears
    the li of the nodes either side of a short gate."""
    centre = level(gate)
    cut = (x - LOGIC_PAD_GAP - CONTACT, centre - CONTACT / 2, x - LOGIC_PAD_GAP, centre + CONTACT / 2)
    rect(cell, "poly", cut[0] - 0.08, cut[1] - 0.05, x - 0.11, cut[3] + 0.05)
    return poly_contact(cell, cut, "x")


def strip_regions(nets, gates):
    """End regions, then inner ones long enough for the gate pitch; a node
    between series gates (None) takes no contact."""
    regions = [(END_REGION, True)]
    for net, gate in zip(nets[1:-1], gates):
        shortest = 0.21 if net is None else INNER_REGION
        regions.append((snap(max(shortest, PAD_PITCH - DEVICES[gate]["l"])), net is not None))
    return regions + [(END_REGION, True)]


def strip_height(nets, gates):
    return sum(length for length, _ in strip_regions(nets, gates)) + sum(DEVICES[gate]["l"] for gate in gates)


def gate_nets(nets, gates):
    """Each gate's net from the schematic, checking the strip's regions."""
    found = []
    for index, gate in enumerate(gates):
        drain, net, source = DEVICES[gate]["nodes"][:3]
        ends = {nets[index], nets[index + 1]} - {None}
        assert ends <= {drain, source}, (gate, ends)
        found.append(net)
    return found


def band_heights(logic, tracks):
    lower = max(strip_height(nets, gates) for row, nets, gates in logic if row == 0)
    upper = max(strip_height(nets, gates) for row, nets, gates in logic if row == 1)
    return lower, upper, lower + 2 * STRIP_GAP + len(tracks) * TRACK_PITCH + upper


def strip_nets(nets, gates):
    """Nets of a strip's left (gate) and right (node) columns."""
    return (list(dict.fromkeys(gate_nets(nets, gates))),
            list(dict.fromkeys(net for net in nets if net is not None)))


def band_width(logic):
    width = 0.0
    for _, nets, gates in logic:
        left, right = strip_nets(nets, gates)
        width += COLUMN * (len(left) + len(right) - 2) + 1.3 + DEVICES[gates[0]]["w"] + 0.15 + 0.6
    return snap(width)


def logic_band(cell, x, bottom, logic, tracks, rails):
    """Strips from x, each below or above the channel. A node's met1 column
    runs to its net's track, or to rails[net] (a y) for a supply. Returns
    the track centres, the columns that reach each track, and the band's
    right end."""
    lower, upper, height = band_heights(logic, tracks)
    channel = bottom + lower + STRIP_GAP
    centres = {net: snap(channel + (len(tracks) - 0.5 - index) * TRACK_PITCH) for index, net in enumerate(tracks)}
    reach, left = {net: [] for net in tracks}, x
    for row, nets, gates in logic:
        # gate pads on the left under one npc, nodes on the right
        gates_on = gate_nets(nets, gates)
        left_nets, right_nets = strip_nets(nets, gates)
        diff_x = snap(left + 0.15 + COLUMN * (len(left_nets) - 1) + 0.65)
        width = DEVICES[gates[0]]["w"]
        y = bottom + lower - strip_height(nets, gates) if row == 0 else bottom + height - upper
        device = mos(cell, diff_x, snap(y), width, [DEVICES[gate]["l"] for gate in gates], kind_of(gates[0]),
                     regions=strip_regions(nets, gates), pads=[None] * len(gates))
        device["pads"] = [logic_pad(cell, diff_x, gate) for gate in device["gates"]]
        cut_x = diff_x - LOGIC_PAD_GAP
        rect(cell, "npc", cut_x - CONTACT - 0.1, device["pads"][0][1] - 0.1, cut_x + 0.1, device["pads"][-1][3] + 0.1)
        columns = {net: snap(diff_x - 0.65 - COLUMN * index) for index, net in enumerate(left_nets)}
        columns.update({net: snap(diff_x + width + 0.65 + COLUMN * index) for index, net in enumerate(right_nets)})
        for pad, net in zip(device["pads"], gates_on):
            land(cell, pad, columns[net], net, centres, rails, reach)
        for li, net in zip(device["nodes"], nets):
            if net is not None:
                land(cell, li, columns[net], net, centres, rails, reach)
        left = max(columns.values()) + 0.6
    return centres, reach, left


def land(cell, li, column, net, centres, rails, reach):
    y = landing(cell, li, column)
    if net in rails:
        rect(cell, "met1", column - STUB / 2, min(y, rails[net]), column + STUB / 2, max(y, rails[net]))
    else:
        drop(cell, column, y, centres[net])
        reach.setdefault(net, []).append(column)


def draw_tracks(cell, centres, reach):
    for net, y in centres.items():
        if reach[net]:
            rect(cell, "met2", min(reach[net]) - 0.2, y - TRACK_W / 2, max(reach[net]) + 0.2, y + TRACK_W / 2)


# ------------------------------------------------------------------------------
# guntra_cp floorplan
# ------------------------------------------------------------------------------
# Bottom to top: the DOWN array in its p-tap ring, the switch-rail resistor,
# the DOWN logic, the UP logic and the UP array in its n-tap ring. Cascodes,
# switches and ports are at the right, where OUT comes down outside the
# n-well and the MIMs.
ARRAY_X         = 1.50
DOWN_BOTTOM     = 1.70
RESISTOR_UNITS  = 3         # series units of xghr, merged again by LVS
RESISTOR_X      = 4.00
UNIT_PITCH      = 2.20
RISER_PITCH     = 0.50
# met2 buses over each row, as offsets from the row's bottom
UP_BUSES = [
    [("VDD", 1.0), ("a", 3.0), ("pc", 5.0), ("VDD", 7.0), ("pr", 9.0), ("VDD", 11.0), ("vgh", 13.0),
     ("VDD", 15.0), ("VDD", 18.5), ("VDD", 21.5)],
    [("VDD", 1.0), ("a", 3.5), ("VDD", 5.5), ("pc", 7.5), ("VDD", 9.5), ("pr", 11.5), ("VDD", 13.5),
     ("VDD", 17.0), ("VDD", 20.5)],
]
DOWN_BUSES = [
    [("VSS", 1.5), ("k", 4.0), ("VSS", 6.5), ("nr", 9.0), ("VSS", 11.5), ("VSS", 14.5)],
    [("VSS", 1.5), ("VSS", 4.5), ("VSS", 7.5), ("nr", 10.0), ("VSS", 11.4), ("k", 12.8), ("VSS", 14.5)],
]
# risers right of the UP ring, left to right; the VSS riser keeps the
# VSS-side lines vgh and ng away from the VDD-side ones
RISERS = ["a", "pc", "pr", "ITRIM", "VBPC", "VDD", "VSS", "vgh", "ng"]


def pump_plan():
    """Lower left corners and levels of the blocks, from the sizes."""
    plan = {"down": (ARRAY_X, DOWN_BOTTOM)}
    down = array_box(DOWN_ROWS, DOWN_FINGERS, ARRAY_X, DOWN_BOTTOM)
    plan["down_ring"] = grow(down, END_GAP + TAP_WIDTH, RING_GAP + TAP_WIDTH)
    plan["resistor"] = snap(plan["down_ring"][3] + 1.4 + RESISTOR_WIDTH / 2)
    plan["down_tap"] = snap(plan["resistor"] + (RESISTOR_UNITS - 1) * UNIT_PITCH + 1.3)
    plan["down_band"] = snap(plan["down_tap"] + TAP_WIDTH + TAP_GAP)
    plan["shared_tap"] = snap(plan["down_band"] + band_heights(DOWN_LOGIC, DOWN_TRACKS)[2] + TAP_GAP)
    plan["up_band"] = snap(plan["shared_tap"] + TAP_WIDTH + TAP_GAP)
    up_ring = snap(plan["up_band"] + band_heights(UP_LOGIC, UP_TRACKS)[2] + TAP_GAP)
    plan["up"] = (ARRAY_X, snap(up_ring + TAP_WIDTH + RING_GAP))
    return plan


def placement_cp():
    plan = pump_plan()
    return array_rows(DOWN_ROWS, DOWN_FINGERS, *plan["down"]) + array_rows(UP_ROWS, UP_FINGERS, *plan["up"])


def cascode(cell, x, top, regions, gates, side):
    """Turned strip of cascode fingers with straps; returns the straps by net
    and the gate pads' li."""
    width = DEVICES[gates[0]]["w"] / gates.count(gates[0])
    for gate in set(gates):
        assert DEVICES[gate]["w"] == width * gates.count(gate), gate
    device = turned_mos(cell, x, top, width, [DEVICES[gate]["l"] for gate in gates], kind_of(gates[0]),
                        [side] * len(gates))
    straps = {}
    for li, net in zip(device["nodes"], regions):
        straps.setdefault(net, []).append(strap(cell, li))
    gate_nets(regions, gates)
    return straps, list(zip(device["pads"], [DEVICES[gate]["nodes"][1] for gate in gates])), device


def gate_bus(cell, plate, right):
    """met2 along a gate plate's met1, with a via1 every 10 um, to x = right."""
    y = level((plate[1], plate[3]))
    rect(cell, "met2", plate[0], y - 0.13, right, y + 0.13)
    for x in range(int(plate[0]) + 1, int(plate[2]), 10):
        via1_flat(cell, x + 0.5, y)


def bus(cell, y, x0, x1, width=BUS):
    return rect(cell, "met2", x0, y - width / 2, x1, y + width / 2)


def tie(cell, metal, y):
    """via1 from an upright met1 strap onto a bus at y."""
    via(cell, middle(metal), y, "met1", "met2")


def riser(cell, x, y0, y1, stops):
    """met1 column from y0 to y1 with a via1 at each y in stops."""
    rect(cell, "met1", x - STUB / 2, min(y0, y1) - 0.16, x + STUB / 2, max(y0, y1) + 0.16)
    for y in stops:
        via(cell, x, y, "met1", "met2")


def plate_drop(cell, start, end):
    """met4 straight from a top plate at start to end, then via3, a met3
    island and via2 down to met2 there."""
    wire(cell, "met4", [start, end], 0.8)
    via(cell, *end, "met2", "met4", columns=2, rows=2)


def guntra_cp():
    cell = gdstk.Cell("guntra_cp")
    plan = pump_plan()

    # DOWN array
    n_width = finger_size(DOWN_ROWS, DOWN_FINGERS)[0]
    down = array_box(DOWN_ROWS, DOWN_FINGERS, *plan["down"])
    n_straps, ng_plates, down_ring = matched_array(cell, DOWN_ROWS, DOWN_FINGERS, *plan["down"], "n")
    n_tops = [plan["down"][1] + n_width, down[3]]

    # UP array
    p_width = finger_size(UP_ROWS, UP_FINGERS)[0]
    up = array_box(UP_ROWS, UP_FINGERS, *plan["up"])
    p_straps, itrim_plates, up_ring = matched_array(cell, UP_ROWS, UP_FINGERS, *plan["up"], "p")
    p_tops = [plan["up"][1] + p_width, up[3]]
    risers = {net: snap(up_ring[2] + 0.6 + RISER_PITCH * index) for index, net in enumerate(RISERS)}

    # UP cascodes right of the risers
    column = snap(risers[RISERS[-1]] + 0.9)
    row1, row2 = plan["up"][1], plan["up"][1] + p_width + ROW_GAP
    up_straps, up_pads, up_device = cascode(
        cell, column, row1 + 10.0, ["a", "ATR", "a", "dmp", "a", "OUT", "a"],
        ["xput", "xput", "xpud", "xpud", "xpuo", "xpuo"], "down")
    up_right = up_device["diff"][2]
    prc_straps, prc_pads, prc_device = cascode(cell, column, row2 + 16.0, ["ITRIM", "pr", "ITRIM"],
                                               ["xprc", "xprc"], "down")
    pcc_x = snap(prc_device["diff"][2] + 0.7)
    pcc_straps, pcc_pads, pcc_device = cascode(cell, pcc_x, row2 + 16.0, ["ng", "pc", "ng"],
                                               ["xpcc", "xpcc"], "down")
    edge = snap(up_right + 2.4)
    out_x, vss_x = snap(up_right + 1.0), snap(up_right + 1.6)

    # Buses over the UP rows and their risers
    reach = {"a": up_right, "pc": middle(pcc_device["diff"]), "pr": middle(prc_device["diff"])}
    stops = {net: [] for net in RISERS}
    vdd_buses, vss_buses = [], []
    for index, (straps, offsets) in enumerate(zip(p_straps, UP_BUSES)):
        def span(net, offset, index=index):
            if net == "VDD":
                return (up_ring[0], up_ring[2])
            if net == "vgh" or index == 0 and net in ("pc", "pr"):
                return (up[0], risers[net] + 0.2)
            return (up[0], reach.get(net, risers[net]) + 0.2)
        found = array_buses(cell, straps, p_tops[index], p_width, offsets, span)
        vdd_buses += found["VDD"]
        for y in found["VDD"]:
            for side in (up_ring[0] + TAP_WIDTH / 2, up_ring[2] - TAP_WIDTH / 2):
                via(cell, side, y, "met1", "met2")
        for net in ("a", "pc", "pr", "vgh"):
            stops[net] += found.get(net, [])
        for net, metals in list(up_straps.items()) + list(prc_straps.items()) + list(pcc_straps.items()):
            for y in found.get(net, []) if net in reach else []:
                for metal in metals:
                    if metal[1] < y < metal[3]:
                        tie(cell, metal, y)
    vdd_top = found["VDD"][-1]

    # ITRIM along both gate plates, out to the edge
    for plate in itrim_plates:
        gate_bus(cell, plate, edge if plate is itrim_plates[-1] else risers["ITRIM"] + 0.2)
        stops["ITRIM"].append(level((plate[1], plate[3])))
    itrim_port = stops["ITRIM"][-1]

    # Cascode buses and gate stubs
    local = {"OUT": row1 + 1.0, "dmp": row1 + 5.0, "ATR": row1 + 7.0}
    dd_x = snap(edge + 1.6)
    dmp_x, dd_vss_x = snap(dd_x + DEVICES["xdd"]["w"] + 0.6), snap(dd_x - 0.9)
    ends = {"OUT": out_x + 0.2, "dmp": dmp_x + 0.2, "ATR": edge}
    for net, y in local.items():
        bus(cell, y, min(m[0] for m in up_straps[net]) - 0.2, ends[net])
        for metal in up_straps[net]:
            tie(cell, metal, y)
    prc_local = {"ITRIM": row2 + 9.5, "ng": row2 + 13.5, "VBPC": row2 + 4.5}
    for net, straps in (("ITRIM", prc_straps["ITRIM"]), ("ng", pcc_straps["ng"])):
        y = prc_local[net]
        bus(cell, y, risers[net] - 0.2, max(m[2] for m in straps) + 0.2)
        for metal in straps:
            tie(cell, metal, y)
        stops[net].append(y)
    for li, net in prc_pads + pcc_pads:
        pad_drop(cell, li, prc_local["VBPC"])
    bus(cell, prc_local["VBPC"], risers["VBPC"] - 0.2, max(li[2] for li, _ in pcc_pads) + 0.2, TRACK_W)
    stops["VBPC"].append(prc_local["VBPC"])

    # Logic bands
    shared = snap(plan["shared_tap"] + TAP_WIDTH / 2)
    up_rails = {"VDD": snap(up_ring[1] + TAP_WIDTH / 2), "VSS": shared}
    up_x, down_x = (snap(up_ring[2] - band_width(logic)) for logic in (UP_LOGIC, DOWN_LOGIC))
    up_tracks, up_reach, up_end = logic_band(cell, up_x, plan["up_band"], UP_LOGIC, UP_TRACKS, up_rails)
    down_tracks, down_reach, down_end = logic_band(cell, down_x, plan["down_band"], DOWN_LOGIC, DOWN_TRACKS,
                                                   {"VSS": shared})
    for li, net in up_pads:
        pad_drop(cell, li, up_tracks[net])
        up_reach[net].append(middle(li))

    # Band taps and the links left of the bands: the DOWN n-tap to the vgh
    # track, for the switch drivers' pull-ups sit in a well of their own at
    # vgh; the shared p-tap to the DOWN ring; TEST and testb across
    links = dict(zip(["well", "VSS", "TEST", "testb"], [snap(min(up_x, down_x) - 0.3 - 0.5 * i) for i in range(4)]))
    down_tap = (links["well"] - 0.13, plan["down_tap"], down_end, plan["down_tap"] + TAP_WIDTH)
    tap_strip(cell, down_tap, kind="n")
    tap_strip(cell, (links["VSS"] - 0.13, plan["shared_tap"], up_end, plan["shared_tap"] + TAP_WIDTH))
    drop(cell, links["well"], level((down_tap[1], down_tap[3])), down_tracks["vgh"])
    down_reach["vgh"].append(links["well"])
    rect(cell, "met1", links["VSS"] - STUB / 2, down_ring[3] - TAP_WIDTH, links["VSS"] + STUB / 2, shared)
    for net in ("TEST", "testb"):
        riser(cell, links[net], up_tracks[net], down_tracks[net], [up_tracks[net], down_tracks[net]])
        up_reach[net].append(links[net])
        down_reach[net].append(links[net])

    # Risers that end in the bands
    stops["VBPC"].append(up_tracks["VBPC"])
    up_reach["VBPC"] += [risers["VBPC"], edge - 0.2]
    stops["vgh"].append(down_tracks["vgh"])
    down_reach["vgh"].append(risers["vgh"])
    stops["VDD"] += [vdd_top, down_tracks["VDD"]]
    down_reach["VDD"].append(risers["VDD"])
    for net in ("UP", "UPB", "TEST"):
        up_reach[net].append(edge - 0.2)
    for net in ("DN", "DNB", "VBNC"):
        down_reach[net].append(edge - 0.2)

    # DOWN buses, risers and cascodes
    n_risers = {"k": snap(down_ring[2] + 0.6), "nr": snap(down_ring[2] + 1.1)}
    n_top = n_tops[1]
    nrc_straps, nrc_pads, nrc_device = cascode(cell, snap(n_risers["nr"] + 0.8), n_top, ["ng", "nr", "ng"],
                                               ["xnrc", "xnrc"], "up")
    ndc_straps, ndc_pads, ndc_device = cascode(cell, column, n_top, ["k", "k2", "k"], ["xndc", "xndc"], "up")
    switch_x = snap(ndc_device["diff"][2] + 0.7)
    sw_straps, sw_pads, sw_device = cascode(cell, switch_x, n_top, ["VDD", "k2", "OUT"], ["xndd", "xndo"], "up")
    n_reach = {"k": ndc_device["diff"][2], "nr": middle(nrc_device["diff"])}
    n_stops = {"k": [], "nr": []}
    for index, (straps, offsets) in enumerate(zip(n_straps, DOWN_BUSES)):
        def span(net, offset, index=index):
            if net == "VSS":
                return (down_ring[0], vss_x + 0.2 if (index, offset) == (1, DOWN_BUSES[1][0][1]) else down_ring[2])
            return (down[0], (n_reach[net] if index == 1 else n_risers[net]) + 0.2)
        found = array_buses(cell, straps, n_tops[index], n_width, offsets, span)
        vss_buses += found["VSS"]
        for y in found["VSS"]:
            for side in (down_ring[0] + TAP_WIDTH / 2, down_ring[2] - TAP_WIDTH / 2):
                via(cell, side, y, "met1", "met2")
        for net in n_stops:
            n_stops[net] += found[net]
        if index == 1:
            for net, metals in (("k", ndc_straps["k"]), ("nr", nrc_straps["nr"])):
                for y in found[net]:
                    for metal in metals:
                        tie(cell, metal, y)
            vss_low = found["VSS"][0]
            k_bus = found["k"][0]
    for net, x in n_risers.items():
        riser(cell, x, min(n_stops[net]), max(n_stops[net]), n_stops[net])

    # ng plates and xnrc to the riser from xpcc
    for plate in ng_plates:
        gate_bus(cell, plate, risers["ng"] + 0.2)
        stops["ng"].append(level((plate[1], plate[3])))
    ng_local = snap(n_top - 1.5)
    bus(cell, ng_local, nrc_device["diff"][0] - 0.2, risers["ng"] + 0.2)
    for metal in nrc_straps["ng"]:
        tie(cell, metal, ng_local)
    stops["ng"].append(ng_local)

    # k2, OUT and VDD of the switches
    k2_y = snap(n_top - 1.0)
    bus(cell, k2_y, middle(ndc_straps["k2"][0]) - 0.2, middle(sw_straps["k2"][0]) + 0.2, TRACK_W)
    tie(cell, ndc_straps["k2"][0], k2_y)
    tie(cell, sw_straps["k2"][0], k2_y)
    out_low = snap(n_top - 0.5)
    rect(cell, "met1", sw_straps["OUT"][0][0], out_low - 0.15, out_x + STUB / 2, out_low + 0.15)
    # The dump switch's drain steps left off its strap before it rises, clear
    # of the gate stubs.
    vdd_strap = sw_straps["VDD"][0]
    vdd_x = snap(vdd_strap[0] - 0.45)
    rect(cell, "met1", vdd_x - STUB / 2, vdd_strap[3] - 0.26, vdd_strap[2], vdd_strap[3])
    drop(cell, vdd_x, vdd_strap[3] - 0.13, down_tracks["VDD"])
    down_reach["VDD"].append(vdd_x)

    # p-tap under the DOWN cascode and switches
    tap = tap_strip(cell, (ndc_device["diff"][0], ndc_device["diff"][1] - TAP_GAP - TAP_WIDTH,
                           sw_device["diff"][2], ndc_device["diff"][1] - TAP_GAP))
    rect(cell, "met1", tap[2] - STUB, vss_low - 0.16, tap[2], tap[3])
    via(cell, tap[2] - STUB / 2, vss_low, "met1", "met2")
    # Both cascodes' VBNC stubs meet on a bus just above them, which rises
    # once, right of the DOWN band's n-tap that the stubs would cross.
    vbnc_y = snap(n_top + 0.95)
    for li, net in nrc_pads + ndc_pads:
        pad_drop(cell, li, vbnc_y)
    bus(cell, vbnc_y, nrc_pads[0][0][0], ndc_pads[-1][0][2], TRACK_W)
    riser(cell, middle(ndc_pads[-1][0]), vbnc_y, down_tracks["VBNC"], [down_tracks["VBNC"]])
    down_reach["VBNC"].append(middle(ndc_pads[-1][0]))
    for li, net in sw_pads:
        pad_drop(cell, li, down_tracks[net])
        down_reach[net].append(middle(li))

    # Kick canceller right of the ports: its bottom plate reaches back over
    # OUT's column in met3 to the end of the gud track, and its top plate
    # reaches back to OUT's column above the UP band.
    cnc_y = snap(up_tracks["guo"] + 0.95)
    size = DEVICES["xcnc"]["w"]
    cnc_bottom, cnc_plate = mim(cell, snap(edge + 1.45), snap(cnc_y - size / 2), size, DEVICES["xcnc"]["l"])
    gud_x = snap(max(up_reach["gud"]))
    up_reach["gud"].append(gud_x)
    via(cell, gud_x, up_tracks["gud"], "met2", "met3")
    rect(cell, "met3", gud_x - 0.3, up_tracks["gud"] - 0.15, cnc_bottom[2], up_tracks["gud"] + 0.15)
    rect(cell, "met3", cnc_bottom[0], up_tracks["gud"] - 0.15, cnc_bottom[2], cnc_bottom[1] + 0.6)
    wire(cell, "met4", [(middle(cnc_plate), level(cnc_plate)), (out_x, level(cnc_plate))], 0.5)
    via(cell, out_x, level(cnc_plate), "met1", "met4")

    # Supply balance right of the ports: the bottom plate reaches back whole
    # to the DOWN band's VDD track, run on past the columns and clear of the
    # port tracks' ends, and the top plate comes down in met4 to k's bus
    # over the DOWN array.
    size = DEVICES["xbal"]["w"]
    bal_via = snap(edge + 0.6)
    bal_x = snap(bal_via + 1.2)
    bal_bottom, bal_plate = mim(cell, bal_x, snap(down_tracks["VDD"] - size / 2), size, DEVICES["xbal"]["l"])
    down_reach["VDD"].append(bal_via)
    via(cell, bal_via, down_tracks["VDD"], "met2", "met3")
    rect(cell, "met3", bal_via - 0.3, bal_bottom[1], bal_bottom[2], bal_bottom[3])
    k_x = snap(ndc_device["diff"][2] - 0.3)
    wire(cell, "met4", [(middle(bal_plate), level(bal_plate)), (middle(bal_plate), k_bus), (k_x, k_bus)], 0.5)
    via(cell, k_x, k_bus, "met2", "met4")

    # UP dump diode right of the ports, level with the cascodes: its drain
    # and gate go up to the dump bus, its source and the p-tap below it down
    # to a VSS bus that the VSS column brings under the dump bus.
    dd_vss = snap(row1 + 3.0)
    dd_y = snap(local["dmp"] - 1.3)
    dd = mos(cell, dd_x, dd_y, DEVICES["xdd"]["w"], [DEVICES["xdd"]["l"]], "n", pads=[("left", None, "x")])
    gate_nets(["VSS", "dmp"], ["xdd"])
    for li in (dd["nodes"][1], dd["pads"][0]):
        drop(cell, dmp_x, landing(cell, li, dmp_x), local["dmp"])
    drop(cell, dd_vss_x, landing(cell, dd["nodes"][0], dd_vss_x), dd_vss)
    dd_tap = tap_strip(cell, (dd_x, dd_y - TAP_GAP - TAP_WIDTH, dd_x + DEVICES["xdd"]["w"], dd_y - TAP_GAP))
    rect(cell, "met1", dd_vss_x - STUB / 2, dd_tap[1], dd_tap[2], dd_tap[3])
    bus(cell, dd_vss, vss_x - 0.2, dd_vss_x + 0.2)

    # Switch-rail resistor and its replica switch
    length = DEVICES["xghr"]["l"] / RESISTOR_UNITS
    heads = []
    for unit in range(RESISTOR_UNITS):
        top = snap(plan["resistor"] + unit * UNIT_PITCH + RESISTOR_WIDTH / 2)
        frame = Turned(cell, RESISTOR_X, top)
        heads.append([frame.box(head) for head in resistor(frame, 0, 0, length)])
    # Units in series up the stack, joined at alternate ends: VSS at the
    # right of the lowest, ghm at the free end of the highest.
    for unit in range(RESISTOR_UNITS - 1):
        end = unit % 2
        rect(cell, "met1", heads[unit][end][0], heads[unit][end][1], heads[unit][end][2], heads[unit + 1][end][3])
    first = heads[0][1]
    rect(cell, "met1", first[0], down_ring[3] - TAP_WIDTH, first[2], first[3])
    ghm = heads[-1][(RESISTOR_UNITS - 1) % 2]
    ghs_x = snap(ghm[0] - 1.6 - DEVICES["xghs"]["w"])
    ghs = mos(cell, ghs_x, snap(level(ghm) - END_REGION / 2), DEVICES["xghs"]["w"],
              [DEVICES["xghs"]["l"]], "n", pads=[("left", None, "x")])
    gate_nets(["ghm", "vgh"], ["xghs"])
    source = ghs["nodes"][0]
    rect(cell, "li", source[0], source[1], ghm[0] + 0.3, source[3])
    vgh_column = snap(ghs_x + DEVICES["xghs"]["w"] + 0.6)
    for li in (ghs["nodes"][1], ghs["pads"][0]):
        drop(cell, vgh_column, landing(cell, li, vgh_column), down_tracks["vgh"])
    down_reach["vgh"].append(vgh_column)

    # MIM decoupling over the mirrors
    # The vbpcn plate starts over the n-well and the vgh plate over the DOWN
    # array. Each bottom plate reaches right over its rail's buses for its via2s.
    well_bottom = level((up_tracks["VBPC"], up_tracks["UP"]))
    bottom_plate, plate = mim(cell, ARRAY_X + 0.5, snap(well_bottom + 0.55), DEVICES["xdvpn"]["w"], DEVICES["xdvpn"]["l"])
    rect(cell, "met3", bottom_plate[2] - 1.0, row1, bottom_plate[2] + 3.0, bottom_plate[3])
    for y in vdd_buses:
        via(cell, bottom_plate[2] + 1.5, y, "met2", "met3", columns=3)
    stack_x = snap(bottom_plate[2] + 1.6)
    plate_drop(cell, (plate[2] - 1.0, up_tracks["vbpcn"]), (stack_x, up_tracks["vbpcn"]))
    up_reach["vbpcn"].append(stack_x)

    gh_bottom, gh_plate = mim(cell, ARRAY_X + 2.0, plan["down"][1] + 2.0, DEVICES["xcgh"]["w"], DEVICES["xcgh"]["l"])
    rect(cell, "met3", gh_bottom[2] - 1.0, gh_bottom[1], gh_bottom[2] + 3.0, gh_bottom[3])
    for y in vss_buses:
        if gh_bottom[1] + 0.5 < y < gh_bottom[3] - 0.5:
            via(cell, gh_bottom[2] + 1.5, y, "met2", "met3", columns=3)
    gh_x = snap(gh_plate[2] - 2.0)
    plate_drop(cell, (gh_x, gh_plate[3] - 1.0), (gh_x, down_tracks["vgh"]))
    down_reach["vgh"].append(gh_x)

    # Risers, OUT and VSS columns, tracks
    # The VSS riser spans those of vgh and ng, and takes VSS from the shared
    # tap through a met2 bridge under the other risers.
    shield = stops["vgh"] + stops["ng"]
    rect(cell, "met1", risers["VSS"] - STUB / 2, min(shield + [shared]) - 0.16,
         risers["VSS"] + STUB / 2, max(shield + [shared]) + 0.16)
    bus(cell, shared, up_end - 0.6, risers["VSS"] + 0.2, TRACK_W)
    via(cell, up_end - 0.5, shared, "met1", "met2")
    via(cell, risers["VSS"], shared, "met1", "met2")
    for net, x in risers.items():
        if net != "VSS":
            riser(cell, x, min(stops[net]), max(stops[net]), stops[net])
    rect(cell, "met1", out_x - STUB / 2, out_low - 0.15, out_x + STUB / 2, local["OUT"] + 0.16)
    via(cell, out_x, local["OUT"], "met1", "met2")
    rect(cell, "met1", vss_x - STUB / 2, vss_low - 0.16, vss_x + STUB / 2, dd_vss + 0.16)
    for y in (dd_vss, vss_low):
        via(cell, vss_x, y, "met1", "met2")
    draw_tracks(cell, up_tracks, up_reach)
    draw_tracks(cell, down_tracks, down_reach)

    # Wells
    # The UP well runs on under the whole MIM, so that its top plate has VDD
    # below it.
    rect(cell, "nwell", up_ring[0] - 0.18, well_bottom, snap(up_right + 0.3), max(up_ring[3] + 0.18, bottom_plate[3] + 1.0))
    rect(cell, "nwell", down_tap[0] - 0.18, down_tap[1] - 0.18, down_tap[2] + 0.18,
         level((down_tracks["vgh"], down_tracks["VBNC"])))

    # Ports on the right edge
    ports = {"ITRIM": itrim_port, "ATR": local["ATR"], "VBPC": up_tracks["VBPC"], "UP": up_tracks["UP"],
             "UPB": up_tracks["UPB"], "TEST": up_tracks["TEST"], "DN": down_tracks["DN"],
             "DNB": down_tracks["DNB"], "VBNC": down_tracks["VBNC"]}
    vdd_port = snap(p_tops[1] - p_width + 20.5)
    bus(cell, vdd_port, up_ring[2] - 0.3, edge)
    via(cell, up_ring[2] - TAP_WIDTH / 2, vdd_port, "met1", "met2")
    ports["VDD"] = vdd_port
    out_port = snap((down_tracks["VDD"] + n_top) / 2 - 0.8)
    bus(cell, out_port, out_x - 0.2, edge)
    via(cell, out_x, out_port, "met1", "met2")
    ports["OUT"] = out_port
    vss_port = snap(out_port - 1.2)
    bus(cell, vss_port, vss_x - 0.2, edge)
    via(cell, vss_x, vss_port, "met1", "met2")
    ports["VSS"] = vss_port
    for net, y in ports.items():
        label(cell, "met2", net, edge - 0.1, y)
    return cell


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
    folder.mkdir(parents=True, exist_ok=True)
    for build in (guntra_trim, guntra_bias, guntra_cp):
        top = build()
        library = gdstk.Library("guntra", unit=1e-6, precision=1e-9)
        library.add(top, *top.dependencies(True))
        library.write_gds(folder / f"{top.name}.gds")


if __name__ == "__main__":
    main()
