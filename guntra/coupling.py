# ------------------------------------------------------------------------------
# coupling.py  rail coupling of bias lines and OUT in extracted blocks
# ------------------------------------------------------------------------------

import re
from collections import defaultdict
from pathlib import Path

# Kit figures used by the estimates (sky130 models, tt)
MIM_AREA    = 2.0e-15       # F/um2, cap_mim_m3_1
MIM_EDGE    = 0.19e-15      # F/um
COX         = 8.2e-15       # F/um2, 1.8 V gate oxide, 4.2 nm
PMOS_OVERLAP = (5.25e-11 + 0.95e-11 + 1.2e-11) * 1e-6     # F/um: cgdo + cgdl + cf
# p+ drain to n-well, zero bias, and the factor at 1 V of reverse bias (OUT at 0.8 V)
PMOS_JUNCTION = {"area": (0.738e-15, 0.726), "side": (0.0989e-15, 0.775), "gate_edge": (0.239e-15, 0.613)}

# Nets by the rail they follow. Logic swings between the rails, so it counts
# as the other rail for a line of either side. OUT and ATR follow neither.
VSS_SIDE = {"VSS", "VBN", "VBNC", "ng", "vgh", "nr", "k", "k2", "dmp", "ghm", "gdo", "gdd", "gdn", "gop",
            "ref1", "ref2", "IBIAS"}
VDD_SIDE = {"VDD", "VBPC", "ITRIM", "vbpcn", "a", "pr", "pc", "guo", "gud", "gut"}
LOGIC    = {"UP", "UPB", "DN", "DNB", "TEST", "testb", "TRIM0", "TRIM1", "TRIM2", "TRIM3"}
SIGNAL   = {"OUT", "ATR"}

# Bias lines, their rail and the nets that make them up. In normal mode the
# switch xvpn (about 0.2 kOhm) joins VBPC to vbpcn and its 9.8 pF within 2 ns,
# so the two are one line at the ripple's 50 MHz; vbpcn is also taken alone.
LINES = {"VBN": ("VSS", ("VBN",)), "VBNC": ("VSS", ("VBNC",)), "ng": ("VSS", ("ng",)),
         "vgh": ("VSS", ("vgh",)), "VBPC": ("VDD", ("VBPC", "vbpcn")),
         "ITRIM": ("VDD", ("ITRIM",)), "vbpcn": ("VDD", ("vbpcn",))}

SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)$")


class CouplingError(ValueError):
    pass


def _number(text):
    found = NUMBER.match(text)
    if not found:
        raise CouplingError(f"number not read: {text}")
    return float(found.group(1)) * SCALE[found.group(2)]


def side(net):
    """'VSS', 'VDD', 'logic' or 'signal'. An unnamed net of an extraction is
    an inner node of a leg or a resistor, as is a trim leg's own (u1, c1),
    all on the VSS side."""
    if net in VSS_SIDE or net.startswith("net_") or re.fullmatch(r"[uc]\d+", net):
        return "VSS"
    if net in VDD_SIDE:
        return "VDD"
    if net in LOGIC:
        return "logic"
    if net in SIGNAL:
        return "signal"
    raise CouplingError(f"net {net} belongs to no rail")


def read(path):
    """Wire capacitors by net pair and the devices of an extracted block."""
    text = Path(path).read_text()
    if not re.search(r"(?im)^\.subckt\s", text) or not re.search(r"(?im)^\.ends", text):
        raise CouplingError(f"{path}: no subcircuit")
    wires, devices = defaultdict(float), []
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*") or fields[0].startswith("."):
            continue
        if line.startswith("+"):
            raise CouplingError(f"{path}: continuation line not read: {line[:50]}")
        if fields[0][0] in "Cc":
            if len(fields) < 4:
                raise CouplingError(f"{path}: capacitor not read: {line}")
            a, b = fields[1], fields[2]
            if a != b:
                wires[frozenset((a, b))] += _number(fields[3])
        elif fields[0][0] in "Xx":
            model = next((f for f in fields if f.startswith("sky130_fd_pr__")), None)
            if model is None:
                raise CouplingError(f"{path}: device without a kit model: {fields[0]}")
            index = fields.index(model)
            values = {}
            for field in fields[index + 1:]:
                key, sep, value = field.partition("=")
                if not sep:
                    raise CouplingError(f"{path}: parameter not read: {field}")
                values[key.lower()] = _number(value)
            devices.append({"nets": fields[1:index], "model": model, **values})
    if not devices:
        raise CouplingError(f"{path}: no devices")
    return wires, devices


def decoupling(line, rail, devices, wires):
    """Capacitance from line to its own rail: MIMs and MOS gates across it, and
    the wiring. A MOS with both ends on the rail is a decoupling capacitor and
    counts whole; a saturated mirror device counts two thirds of its gate."""
    total = wires.get(frozenset((line, rail)), 0.0)
    for device in devices:
        nets, model = device["nets"], device["model"]
        if "cap_mim" in model and set(nets[:2]) == {line, rail}:
            w, l = device["w"], device["l"]
            total += MIM_AREA * w * l + MIM_EDGE * 2 * (w + l)
        elif "fet_01v8" in model and nets[1] == line:
            ends = {nets[0], nets[2]}
            gate = COX * device["w"] * device["l"] * device.get("m", 1.0)
            if ends == {rail}:
                total += gate
            elif rail in ends:
                total += 2 / 3 * gate
    return total


def other_rail(line, rail, wires):
    """Wiring from line to nets that follow the other rail, by net."""
    found = {}
    for pair, value in wires.items():
        if line in pair:
            (net,) = pair - {line} or {line}
            if net != line and side(net) not in (rail, "signal"):
                found[net] = found.get(net, 0.0) + value
    return found


def line_ratios(blocks, lines=LINES):
    """For each bias line, summed over the blocks it runs through: its
    decoupling, its wiring to the other rail and their ratio."""
    table = {}
    for line, (rail, members) in lines.items():
        own, across, seen = 0.0, {}, False
        for wires, devices in blocks:
            nets = {net for pair in wires for net in pair} | {n for d in devices for n in d["nets"]}
            for member in members:
                if member not in nets:
                    continue
                seen = True
                own += decoupling(member, rail, devices, wires)
                for net, value in other_rail(member, rail, wires).items():
                    if net not in members:
                        across[net] = across.get(net, 0.0) + value
        if not seen:
            raise CouplingError(f"bias line {line} is in no block")
        if own <= 0:
            raise CouplingError(f"bias line {line} has no decoupling")
        table[line] = {"decoupling": own, "across": across, "ratio": sum(across.values()) / own}
    return table


def pmos_junction(device, net):
    """Drain or source junction of a PMOS on net to its well, at 1 V reverse bias."""
    nets = device["nets"]
    fingers = device.get("m", 1.0)
    total = 0.0
    for end, area, perimeter in ((nets[0], "ad", "pd"), (nets[2], "as", "ps")):
        if end != net:
            continue
        width = device["w"]
        side_length = max(device.get(perimeter, 0.0) - width, 0.0)
        total += fingers * (PMOS_JUNCTION["area"][0] * PMOS_JUNCTION["area"][1] * device.get(area, 0.0)
                            + PMOS_JUNCTION["side"][0] * PMOS_JUNCTION["side"][1] * side_length
                            + PMOS_JUNCTION["gate_edge"][0] * PMOS_JUNCTION["gate_edge"][1] * width)
    return total


def out_to_vdd(wires, devices, net="OUT"):
    """OUT's capacitance to VDD-referenced nodes: its wiring to them, every
    MIM to one, and the junction to the n-well and gate overlap of every PMOS
    on OUT."""
    parts = {f"wire {n}": v for n, v in other_rail(net, "VSS", wires).items() if side(n) == "VDD"}
    for device in devices:
        nets = device["nets"]
        if "cap_mim" in device["model"] and net in nets[:2]:
            (other,) = set(nets[:2]) - {net} or {net}
            if side(other) == "VDD":
                w, l = device["w"], device["l"]
                parts["mims"] = parts.get("mims", 0.0) + MIM_AREA * w * l + MIM_EDGE * 2 * (w + l)
        if "pfet" in device["model"] and net in (nets[0], nets[2]):
            parts["junctions"] = parts.get("junctions", 0.0) + pmos_junction(device, net)
            if side(nets[1]) == "VDD":
                parts["overlaps"] = parts.get("overlaps", 0.0) + PMOS_OVERLAP * device["w"] * device.get("m", 1.0)
    return parts


def wiring(wires, a, b):
    return wires.get(frozenset((a, b)), 0.0)
