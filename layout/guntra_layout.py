#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# guntra_layout.py  GDS of the trim bank and bias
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
}


def slots(row, y=0.0):
    """(group, x, y) of each leg's unit centre."""
    return [(name, index * PITCH + UNIT_W / 2, y + UNIT_L / 2 + END_REGION) for index, name in enumerate(row)]


def placement(block):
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
    # only VBN, static bits and VSS cross the unit gates; ITRIM lies between
    # VBNC and VDD
    buses = bus_rows(["VSS", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "VBN"], ["VBNC", "ITRIM", "VDD"])
    leg_row(cell, TRIM_ROW, buses, trim_wiring)
    width = len(TRIM_ROW) * PITCH - PITCH + UNIT_W
    inner = ring_box(width, buses)
    outer = tap_ring(cell, inner)
    edge = outer[0] - 0.5
    draw_buses(cell, buses, {net: (edge, inner[2]) for net in buses})
    via(cell, outer[0] + TAP_WIDTH / 2, buses["VSS"], "met1", "met2")
    for net, y in buses.items():
        label(cell, "met2", net, edge + 0.2, y)
    return cell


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
    wire(column, landing(cell, diode["nodes"][1], column), "VBNC")
    pad = diode["pads"][0]
    wire(middle(pad), landing(cell, pad, middle(pad)), "VBNC")

    # n-well: VBPC decoupling, VBPC diode and the PMOS copy into the VBNC diode;
    # its n-tap row ties to VDD at the right
    well_left = left + DIODE_W + 1.2
    tap_bottom, tap_top = 0.05, 0.05 + TAP_WIDTH
    left = well_left + 0.82
    decap = mos(cell, left, tap_top + TAP_GAP, DECAP_W, [DECAP_L], kind="p", pads=[("left", 10.0, "y")])
    rect(cell, "li", left + 0.2, tap_bottom, left + DECAP_W - 0.2, decap["nodes"][0][3])
    column = left + DECAP_W + 0.3
    wire(column, landing(cell, decap["nodes"][1], column), "VDD")
    pad = decap["pads"][0]
    wire(middle(pad), landing(cell, pad, middle(pad)), "VBPC")
    left += DECAP_W + 1.2
    for drain in ("VBPC", "VBNC"):
        device = mos(cell, left, 8.63, PMOS_W, [PMOS_L], kind="p")
        wire(left + PMOS_W + 0.7, landing(cell, device["nodes"][0], left + PMOS_W + 0.7), "VDD")
        wire(left + PMOS_W + 0.3, landing(cell, device["nodes"][1], left + PMOS_W + 0.3), drain)
        pad = device["pads"][0]
        wire(middle(pad), landing(cell, pad, middle(pad)), "VBPC")
        left += PMOS_W + 2.0
    well_right = left
    tap_strip(cell, (well_left + 0.5, tap_bottom, well_right - 0.5, tap_top), kind="n")
    wire(well_right - 0.8, (tap_bottom + tap_top) / 2, "VDD")
    rect(cell, "nwell", well_left, -0.15, well_right, 11.6)
    return well_right, reach


def guntra_bias():
    cell = gdstk.Cell("guntra_bias")
    buses = bus_rows(["VSS", "VBN", "ref1", "ref2", "IBIAS"], ["VBNC", "VSS_upper", "VDD", "VBPC"])
    leg_row(cell, BIAS_ROW, buses, bias_wiring)
    array = len(BIAS_ROW) * PITCH - PITCH + UNIT_W
    right, reach = bias_devices(cell, array + 2.0, buses)
    inner = ring_box(right, buses)
    outer = tap_ring(cell, inner)
    edge = outer[0] - 0.5

    # each bus ends where its last device joins it; the VSS pair spans the block
    spans = {net: (edge, reach.get(net, inner[2])) for net in buses}
    spans.update({net: (0.0, array) for net in ("ref1", "ref2")})
    spans.update({net: (edge, inner[2]) for net in ("VSS", "VSS_upper")})
    draw_buses(cell, buses, spans)
    for net in ("VSS", "VSS_upper"):
        via(cell, outer[0] + TAP_WIDTH / 2, buses[net], "met1", "met2")
    for net in ["VSS", "IBIAS", "VDD", "VBNC", "VBN", "VBPC"]:
        label(cell, "met2", net, edge + 0.2, buses[net])
    return cell


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
    folder.mkdir(parents=True, exist_ok=True)
    for build in (guntra_trim, guntra_bias):
        top = build()
        library = gdstk.Library("guntra", unit=1e-6, precision=1e-9)
        library.add(top, *top.dependencies(True))
        library.write_gds(folder / f"{top.name}.gds")


if __name__ == "__main__":
    main()
