# ------------------------------------------------------------------------------
# rig.py  ngspice runs for the command benches
# ------------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from guntra import measure, trim  # noqa: E402

VTUNE_LOCK = {850: 0.72, 858: 0.88}
F_REF = 2e6
PERIOD = 1 / F_REF
T_ALIGN = 20e-9
ICP_NOMINAL = 10e-6
C1_NOMINAL = 47e-12
C2_NOMINAL = 3.0e-12


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Environment from signoff
# ------------------------------------------------------------------------------
def signoff_env():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names}


def header_at(temp=None, vdd=None):
    """The corner's header, with temperature and supply overridden where given."""
    text = Path(signoff_env()["SIGNOFF_HEADER"]).read_text()
    if temp is not None:
        text, count = re.subn(r"(?m)^\.temp\s+\S+", f".temp {temp}", text)
        if count != 1:
            raise BenchError("header has no single .temp line")
    if vdd is not None:
        text, count = re.subn(r"(?m)^\.param\s+vdd\s*=\s*\S+", f".param vdd={vdd}", text)
        if count != 1:
            raise BenchError("header has no single .param vdd line")
    return text


def header_vdd(text):
    found = re.findall(r"(?m)^\.param\s+vdd\s*=\s*(\S+)", text)
    if len(found) != 1:
        raise BenchError("header has no single .param vdd line")
    return float(found[0])


BLOCKS = ("guntra_pfd", "guntra_bias", "guntra_trim", "guntra_cp", "guntra_lf")


def cells(merged=False):
    """The configuration's netlist, then the schematics of the blocks it leaves out.

    A configuration of one drawn block supplies that block alone, so the
    blocks around it come from ip/. A block the netlist defines is never
    taken from ip/, so a drawn block is always its extraction. With merged,
    the netlist's parallel fingers and then its identical series chains are
    joined first (merge_fingers, merge_chains).
    """
    netlist = Path(signoff_env()["SIGNOFF_NETLIST"])
    text = netlist.read_text()
    # a cell given by its netlist key comes as an .include of that file
    if re.search(r'(?im)^\.include\s', text):
        text = re.sub(r'(?im)^\.include\s+"?([^"\n]+?)"?\s*$', lambda found: Path(found.group(1)).read_text(), text)
        text = re.sub(r"(?m)\s\$.*$", "", text)
        netlist = Path(signoff_env()["SIGNOFF_DIR"]) / "cells_expanded.spice"
        netlist.write_text(text)
    defined = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", text)}
    around = [ROOT / f"ip/{block}.spice" for block in BLOCKS if block not in defined]
    if merged:
        netlist = Path(signoff_env()["SIGNOFF_DIR"]) / "cells_merged.spice"
        netlist.write_text(merge_chains(merge_fingers(text)))
    return "\n".join([
        f".include {netlist}",
        *(f".include {path}" for path in around),
        f".include {ROOT / 'ip/guntra.spice'}",
        f".include {ROOT / 'bench/vcodiv.spice'}",
    ])


MOS_MODEL = re.compile(r"sky130_fd_pr__[np]fet_01v8\w*$", re.I)
JUNCTION = ("ad", "as", "pd", "ps")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", re.I)


def spice_number(text):
    found = NUMBER.match(text)
    if not found:
        raise BenchError(f"number not read: {text}")
    return float(found.group(1)) * SCALE.get((found.group(2) or "").lower(), 1.0)


def merge_fingers(text):
    """The netlist with each set of parallel MOS fingers as one instance with m.

    An extraction lists every finger of a device on its own, and the lock run
    spent its time in the model evaluations of about 430 of them. Fingers of
    one model, w and l whose gate, bulk and drain and source nets are the same
    (either way round) become one instance with m set to their count, and the
    drain and source junction areas and perimeters of each net are summed and
    shared among the m. A junction is linear in its area and perimeter, so the
    merged instance carries the same currents and charges. A finger whose four
    nets are one carries nothing and is dropped: the end dummies. Every other
    line, the capacitors among them, is kept as it is.
    """
    lines, groups, order = [], {}, []

    def flush():
        for key in order:
            fingers = groups[key]
            name, model, w, l = fingers[0]["name"], key[0], key[4], key[5]
            first, second = fingers[0]["drain"], fingers[0]["source"]
            sums = {k: 0.0 for k in JUNCTION}
            for finger in fingers:
                swapped = finger["drain"] != first
                for k in JUNCTION:
                    side = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[k] if swapped else k
                    sums[k] += finger["values"].get(side, 0.0)
            count = len(fingers)
            junction = " ".join(f"{k}={sums[k] / count:.9g}" for k in JUNCTION)
            lines.append(f"{name} {first} {key[2]} {second} {key[3]} {model} w={w} l={l} {junction} m={count}")
        groups.clear()
        order.clear()

    inside = False
    for line in text.splitlines():
        fields = line.split()
        if line.lower().startswith(".subckt"):
            inside = True
        elif line.lower().startswith(".ends"):
            flush()
            inside = False
        elif line.startswith("+"):
            raise BenchError(f"netlist continuation line not read: {line[:60]}")
        elif inside and fields and fields[0][0] in "xX" and len(fields) > 5 and MOS_MODEL.match(fields[5]):
            values = {}
            for field in fields[6:]:
                key, sep, value = field.partition("=")
                if not sep or key.lower() not in ("w", "l") + JUNCTION:
                    raise BenchError(f"MOS parameter not read: {field} in {fields[0]}")
                values[key.lower()] = spice_number(value)
            if "w" not in values or "l" not in values:
                raise BenchError(f"MOS without w and l: {fields[0]}")
            drain, gate, source, bulk = fields[1:5]
            if drain == gate == source == bulk:
                continue
            key = (fields[5], frozenset((drain, source)), gate, bulk, f"{values['w']:g}", f"{values['l']:g}")
            if key not in groups:
                groups[key] = []
                order.append(key)
            groups[key].append({"name": fields[0], "drain": drain, "source": source, "values": values})
            continue
        lines.append(line)
    if inside:
        raise BenchError("netlist ends inside a subcircuit")
    return "\n".join(lines) + "\n"


def merge_chains(text):
    """The netlist with each set of identical series chains of MOS as one chain with m.

    A trim leg is a mirror, a switch and a cascode in series, and its two
    inner nodes belong to it alone. Legs of one group (the same models, sizes,
    gates and bulks in the same order between the same two nets) carry the
    same currents, so they become one leg whose devices have m set to the
    count. The inner nodes of the others are joined to the kept leg's, their
    capacitors with them, and the junctions of each position are summed and
    shared among the m. The kept leg's nodes then carry the legs' summed
    charge at their mean voltage, which leaves the currents at the chain's
    ends unchanged up to the spread of the legs' wiring capacitance. A chain
    node is one that no gate, bulk, port or other element touches and that
    joins the channels of exactly two devices. Run after merge_fingers.
    """
    out, lines, inside = [], [], False
    for line in text.splitlines():
        low = line.lower()
        if low.startswith(".subckt"):
            inside, lines = True, [line]
        elif low.startswith(".ends"):
            out += _merge_chains_in(lines) + [line]
            inside = False
        elif inside:
            lines.append(line)
        else:
            out.append(line)
    return "\n".join(out) + "\n"


def _merge_chains_in(lines):
    ports = set(lines[0].split()[2:])
    devices, others = [], []
    for line in lines[1:]:
        fields = line.split()
        if fields and fields[0][0] in "xX" and len(fields) > 5 and MOS_MODEL.match(fields[5]):
            values = {}
            for field in fields[6:]:
                key, sep, value = field.partition("=")
                if not sep:
                    raise BenchError(f"MOS parameter not read: {field} in {fields[0]}")
                values[key.lower()] = spice_number(value)
            devices.append({"name": fields[0], "nets": fields[1:5], "model": fields[5], "values": values})
        else:
            others.append(line)
    # nets an element other than a MOS channel or a capacitor touches
    fixed = set(ports)
    for device in devices:
        fixed.update(device["nets"][1::2])
    for line in others:
        fields = line.split()
        if fields and fields[0][0] in "cC":
            continue
        if fields and fields[0][0] in "xXrR":
            fixed.update(field for field in fields[1:] if "=" not in field)
    channel = {}
    for index, device in enumerate(devices):
        for net in (device["nets"][0], device["nets"][2]):
            channel.setdefault(net, []).append(index)
    inner = {net for net, users in channel.items()
             if net not in fixed and len(users) == 2 and users[0] != users[1]}

    # walk each chain from an end net; a device with no inner net is a chain of one
    seen, chains = set(), []
    for start, device in enumerate(devices):
        if start in seen:
            continue
        ends = [net for net in (device["nets"][0], device["nets"][2]) if net not in inner]
        if not ends:
            continue
        net, index, chain = ends[0], start, []
        while True:
            seen.add(index)
            drain, source = devices[index]["nets"][0], devices[index]["nets"][2]
            far = source if drain == net else drain
            chain.append((index, net, far))
            if far not in inner:
                break
            following = [user for user in channel[far] if user != index]
            net, index = far, following[0]
        chains.append(chain)

    def signature(chain):
        steps = []
        for index, near, far in chain:
            device = devices[index]
            v = device["values"]
            steps.append((device["model"], device["nets"][1], device["nets"][3],
                          f"{v['w']:g}", f"{v['l']:g}", f"{v.get('m', 1.0):g}"))
        return (chain[0][1], tuple(steps), chain[-1][2])

    def reverse(chain):
        return [(index, far, near) for index, near, far in reversed(chain)]

    groups = {}
    for chain in chains:
        if len(chain) < 2:
            continue
        forward, backward = signature(chain), signature(reverse(chain))
        if backward < forward:
            chain, forward = reverse(chain), backward
        groups.setdefault(forward, []).append(chain)

    rename, dropped, merged = {}, set(), {}
    for group in groups.values():
        if len(group) < 2:
            continue
        kept = group[0]
        for position, (index, near, far) in enumerate(kept):
            sums = {k: 0.0 for k in JUNCTION}
            count = 0.0
            for chain in group:
                other, other_near, _ = chain[position]
                v = devices[other]["values"]
                m = v.get("m", 1.0)
                count += m
                # the near side of each chain lies where the kept device's is
                kept_drain_near = devices[index]["nets"][0] == near
                other_drain_near = devices[other]["nets"][0] == other_near
                for k in JUNCTION:
                    side = k if kept_drain_near == other_drain_near else {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[k]
                    sums[k] += v.get(side, 0.0) * m
                if chain is not kept:
                    dropped.add(other)
                    if position:
                        rename[other_near] = near
            merged[index] = (sums, count)
    result = [lines[0]]
    for index, device in enumerate(devices):
        if index in dropped:
            continue
        v = dict(device["values"])
        if index in merged:
            sums, count = merged[index]
            v.update({k: sums[k] / count for k in JUNCTION})
            v["m"] = count
        params = " ".join(f"{k}={v[k]:.9g}" for k in ("w", "l", *JUNCTION, "m") if k in v)
        result.append(f"{device['name']} {' '.join(device['nets'])} {device['model']} {params}")
    for line in others:
        fields = line.split()
        if fields and fields[0][0] in "cC" and len(fields) >= 4:
            a, b = rename.get(fields[1], fields[1]), rename.get(fields[2], fields[2])
            if a == b:
                continue
            line = " ".join([fields[0], a, b, *fields[3:]])
        result.append(line)
    return result


# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=12\n"


def run(deck, name):
    folder = Path(signoff_env()["SIGNOFF_DIR"])
    path = folder / f"{name}.spice"
    path.write_text(deck)
    spiceinit = folder / ".spiceinit"
    if not spiceinit.exists():
        spiceinit.write_text(SPICEINIT)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + "\n" + result.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines()
           if re.search(r"\berror\b|timestep too small|singular matrix|aborted", line, re.I)]
    if result.returncode != 0 or bad:
        raise BenchError(f"ngspice failed in {name}: " + "; ".join(bad[:3] or [f"exit {result.returncode}"]))
    return log


def values(log, key):
    """Lines 'key NAME = number' printed by echo in a deck."""
    found = {}
    for match in re.finditer(rf"(?m)^{key}\s+(\S+)\s*=\s*(\S+)\s*$", log):
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError as error:
            raise BenchError(f"unparsed value in line '{match.group(0)}'") from error
    return found


def figure(name, value):
    print(f"{name} = {value:.6g}")


def bench_main(name, body):
    """Runs a bench; any failure exits non-zero with its reason and no figure."""
    try:
        body()
    except (BenchError, measure.MeasureError, trim.TrimError, ValueError) as error:
        sys.exit(f"{name}: {error}")


# ------------------------------------------------------------------------------
# Sources shared by the macro benches
# ------------------------------------------------------------------------------
def trim_sources(code):
    lines = []
    for bit in range(4):
        level = "{vdd}" if (code >> bit) & 1 else "0"
        lines.append(f"vtrim{bit} trim{bit}_drive 0 {level}")
        lines.append(f"rtrim{bit} trim{bit}_drive trim{bit} 1k")
    return "\n".join(lines)


def supply_sources(ripple=""):
    return "\n".join([
        f"vsupply supply 0 {ripple or '{vdd}'}",
        "rsupply supply vdd 1",
        "vdrv vdrv 0 {vdd}",
        "ibias vdd ibias 10u",
        "rbias vdd ibias 100meg",
        # a real source's drain couples IBIAS to VDD, which an ideal one hides
        "cbias vdd ibias 20f",
    ])


# ------------------------------------------------------------------------------
# Production trim at 27 C and 1.8 V on the run's own process corner
# ------------------------------------------------------------------------------
def macro_deck(header, code, control, ref="0", fb="0", test="0", title="guntra macro"):
    """The macro alone, VTUNE held at 0.8 V.

    Every deck of a trim run is this netlist with other source values, so a
    mismatch sample draws the same devices in each ngspice run of it.
    """
    return "\n".join([
        f"* {title}",
        header,
        cells(),
        "xdut vdd 0 ref fb ibias trim3 trim2 trim1 trim0 test vtune atest guntra",
        supply_sources(),
        trim_sources(code),
        f"vtest test 0 {test}",
        f"vref ref 0 {ref}",
        f"vfb fb 0 {fb}",
        "vtune vtune 0 dc 0.8 ac 1",
        ".control",
        *control,
        ".endc",
        ".end",
    ])


def trim_readings():
    control = []
    for code in trim.CODES:
        for bit in range(4):
            level = 1.8 if (code >> bit) & 1 else 0.0
            control.append(f"alter vtrim{bit} dc = {level}")
        control += ["op", f'echo "atest {code} = $&v(atest)"']
    deck = macro_deck(header_at(temp=27, vdd=1.8), 0, control, test="{vdd}",
                      title="guntra trim readings")
    log = run(deck, "trim_readings")
    readings = {int(code): value for code, value in values(log, "atest").items()}
    if len(readings) != len(trim.CODES):
        raise BenchError(f"read {len(readings)} of {len(trim.CODES)} trim codes")
    return readings


def production_code():
    readings = trim_readings()
    code, icp_r = trim.pick_code(readings)
    return code, readings


# ------------------------------------------------------------------------------
# Closed loop: macro, bench VCO and divider, kit buffers on REF and FB
# ------------------------------------------------------------------------------
# trtol=1 makes the step control resolve every clock edge. From 2.5 up the
# step guard of vcodiv.spice no longer holds the steps short ahead of an FB
# edge, and edges land up to 0.5 ns off (tests/test_vcodiv.py). KLU factors
# the loop's matrix faster than Sparse, and the loop decks run no .noise.
# chgtol=1e-13 halved the time points, but left the phase preset about
# 1.1 ppm off at some corners, over the 1 ppm the lock bench accepts, so the
# default stays (doc/failures.rst 4.6).
LOOP_OPTIONS = ".options reltol=1e-4 trtol=1 klu"

# The step guard shortens the steps ahead of every FB edge, so the limit only
# bounds the steps between edges. At 50 ns the steps jump the guard. The VCO
# phase has no error control of its own, because its charge is large, and
# 10 ns keeps the FB edges within 0.5 ps of a run at 0.5 ns and reltol=1e-5
# (20 ns: 0.8 ps).
LOOP_TMAX = 10e-9

# PFD idle state, both clocks low after a reset. An asserted UP is stable too,
# so without these the first cycle can start with a spurious pump pulse.
PFD_HIGH = ("refb", "fbb", "up_stateb", "dn_stateb", "up_armed", "dn_armed", "reset_b",
            "reset_d2", "reset_late_b", "up_pre", "dn_pre")
PFD_LOW = ("up_set", "dn_set", "up_armedb", "dn_armedb", "reset_d1", "reset_d3",
           "up_mid", "upb_pre", "dn_mid", "dnb_pre")


def pfd_idle(vdd):
    presets = {f"xdut.xpfd.{node}": vdd for node in PFD_HIGH}
    presets.update({f"xdut.xpfd.{node}": 0 for node in PFD_LOW})
    presets.update({"xdut.up": 0, "xdut.upb": vdd, "xdut.dn": 0, "xdut.dnb": vdd})
    return presets


def vco_lines(modulus, t_step=None, step_to=None):
    """Bench VCO and divider on VTUNE, FB at fbsrc; N steps over 1 ns at t_step."""
    if t_step is None:
        nmod = f"vnmod nmod 0 {modulus}"
    else:
        nmod = f"vnmod nmod 0 pwl(0 {modulus} {t_step:.12g} {modulus} {t_step + 1e-9:.12g} {step_to})"
    return [
        "vband band 0 1.708",
        nmod,
        f"xvco vtune band nmod fbsrc vdrv 0 vcodiv talign={T_ALIGN:.12g}",
    ]


def loop_transient(t_stop, save, tmax=LOOP_TMAX, state_file=None):
    """The transient; with state_file, every node goes into that binary raw
    file as well, for the next run to start from its last point."""
    return [
        LOOP_OPTIONS,
        ".control",
        "save all" if state_file else "save " + " ".join(save),
        f"tran 0.1n {t_stop:.12g} 0 {tmax:.12g}",
        "wrdata loop.txt " + " ".join(save),
        *([f"write {state_file}"] if state_file else []),
        "rusage traniter tranpoints",
        ".endc",
        ".end",
    ]


def loop_deck(header, code, modulus, t_stop, phi_ns, vtune, t_step=None, step_to=None,
              ripple="", tmax=LOOP_TMAX, save=("v(fb)", "v(vtune)"), state=None, state_file=None,
              title="guntra closed loop"):
    """The closed loop from the PFD's idle state, or from a state of calibrate_phase.

    A state sets every node of the macro. The filter is then moved as a
    whole to VTUNE = vtune, keeping the drop across R, so that the VCO starts
    on its lock frequency with the pump's own ripple already in the filter.
    """
    presets = pfd_idle(header_vdd(header))
    if state is None:
        presets.update({"vtune": vtune, "xdut.xlf.c1top": vtune})
    else:
        shift = vtune - state["xdut.xlf.c1top"]
        presets.update({node: value for node, value in state.items() if node != "xvco.phi"})
        presets.update({node: state[node] + shift for node in ("vtune", "xdut.xlf.c1top")})
    presets["xvco.phi"] = phi_ns
    pairs = [f"v({node})={value:.12g}" for node, value in presets.items()]
    ic = [".ic " + " ".join(pairs[:6])] + ["+ " + " ".join(pairs[i:i + 6]) for i in range(6, len(pairs), 6)]
    return "\n".join([
        f"* {title}",
        header,
        cells(merged=True),
        "xdut vdd 0 ref fb ibias trim3 trim2 trim1 trim0 test vtune atest guntra",
        supply_sources(ripple),
        trim_sources(code),
        "vtest test 0 0",
        f"vrefsrc refedge 0 pulse(0 {{vdd}} {T_ALIGN - 0.1e-9:.12g} 0.2n 0.2n 249.8n 500n)",
        "rrefsrc refedge refsrc 50",
        "crefsrc refsrc 0 1p",
        "xbufref refsrc 0 0 vdrv vdrv ref sky130_fd_sc_hd__buf_2",
        *vco_lines(modulus, t_step, step_to),
        "xbuffb fbsrc 0 0 vdrv vdrv fb sky130_fd_sc_hd__buf_2",
        *ic,
        *loop_transient(t_stop, save, tmax, state_file),
    ])


def transient_effort(log):
    """Newton iterations and time points of the transient in a loop deck's log."""
    found = [re.findall(rf"(?m)^{key}\s*=\s*(\d+)\s*$", log)
             for key in ("Transient iterations", "Transient timepoints")]
    if any(len(values) != 1 for values in found):
        raise BenchError("log holds no single transient iteration and time point count")
    return tuple(int(values[0]) for values in found)


def fb_edges(data, vdd):
    return measure.crossings(data[:, 0], data[:, 1], vdd / 2, rising=True)


def preset_run(header, code, modulus, phi, cycles, state=None, keep_state=False):
    """FB minus REF at the pins for each REF edge and the net filter charge of
    each cycle, with the state at the end when keep_state.

    The run starts 20 ns before a REF edge and ends 20 ns before the edge
    after its last, the point of the cycle at which every run starts. The
    charge of a cycle is taken between these quiet points from both
    capacitor voltages.
    """
    vdd = header_vdd(header)
    probes = ("v(vtune)", "v(xdut.xlf.c1top)", "v(ref)", "v(fb)")
    deck = loop_deck(header, code, modulus, cycles * PERIOD, phi, VTUNE_LOCK[modulus], save=probes,
                     state=state, state_file="state.raw" if keep_state else None,
                     title="guntra phase preset")
    run(deck, "phase_preset")
    folder = Path(signoff_env()["SIGNOFF_DIR"])
    data = measure.read_wrdata(folder / "loop.txt", 8)
    time = data[:, 0]
    ref = measure.crossings(time, data[:, 5], vdd / 2)
    fb = measure.crossings(time, data[:, 7], vdd / 2)
    if len(ref) != cycles or len(fb) != cycles:
        raise BenchError(f"phase preset run: {len(ref)} REF and {len(fb)} FB edges in {cycles} cycles")
    quiet = np.arange(cycles + 1) * PERIOD
    charge = (C1_NOMINAL * np.interp(quiet, time, data[:, 3])
              + C2_NOMINAL * np.interp(quiet, time, data[:, 1]))
    end = read_state(folder / "state.raw", quiet[-1]) if keep_state else None
    return fb - ref, np.diff(charge), end


def read_state(path, t_end):
    """Node voltages of the macro and the VCO phase at the last point of an
    ngspice binary raw file, which must lie at t_end."""
    blob = Path(path).read_bytes()
    head, sep, data = blob.partition(b"Binary:\n")
    if not sep:
        raise BenchError(f"{path}: no binary raw data")
    text = head.decode("ascii", "replace")
    found = re.search(r"No\. Variables:\s*(\d+)", text)
    names = re.findall(r"(?m)^\t\d+\t(\S+)\t\S+", text)
    if not found or len(names) != int(found.group(1)) or names[0] != "time":
        raise BenchError(f"{path}: variable list not read")
    table = np.frombuffer(data, dtype="<f8")
    if table.size == 0 or table.size % len(names):
        raise BenchError(f"{path}: {table.size} values for {len(names)} variables")
    last = table.reshape(-1, len(names))[-1]
    if abs(last[0] - t_end) > 1e-12:
        raise BenchError(f"{path}: ends at {last[0]:.6g} s, not {t_end:.6g} s")
    state = {}
    for name, value in zip(names, last):
        node = re.fullmatch(r"v\((xdut\.[^)#]+|vtune|atest|xvco\.phi)\)", name, re.I)
        if node:
            state[node.group(1).lower()] = float(value)
    for node in ("vtune", "xdut.xlf.c1top", "xvco.phi"):
        if node not in state:
            raise BenchError(f"{path}: node {node} not in the state")
    return state


# The warm run at the preset goes on until the net charge per cycle moves by
# less than WARM_SETTLED_C from one cycle to the next, in runs of WARM_CHUNK
# cycles, and fails after WARM_MOST cycles.
WARM_SETTLED_C = 0.005e-15
WARM_CHUNK = 3
WARM_MOST = 45


def calibrate_phase(header, code, modulus, cycles=4, spread=0.2, warm=6):
    """Start state and VCO phase preset for zero net pump charge per cycle.

    The pump's gate edges pull its bias lines: VBPC rises and VBNC falls by
    about 10 mV within 4 us of the first pulse (fast_hot), and meanwhile the
    net charge per cycle moves by 0.05 fC a cycle. A loop started from the
    idle PFD and the DC bias drifted over 1 ppm in its first ten cycles for
    that alone, so every loop run starts from a warm state.

    The first warm run, WARM cycles from the idle PFD at no preset, gives
    the bias lines a first state. From it two short runs start 200 ps
    apart; each cycle's net charge into the filter is paired with that
    cycle's FB minus REF time at the pins, and the line through the pairs
    gives the offset at which the charge is zero. The second warm run, from
    the same state at that preset, goes on until the bias lines and the
    filter's ripple have settled (warm_at_preset), and its last cycles
    correct the preset once more. The offset comes from buffer, PFD and pump
    mismatch and charge injection (about -160 ps at tt), and an error of
    3 ps is already 1 ppm. Returns the preset in ns and the state to start
    from.
    """
    _, _, state = preset_run(header, code, modulus, 0.0, warm, keep_state=True)
    starts, offsets, charges = [], [], []
    for phi in (0.0, spread):
        offset, charge, _ = preset_run(header, code, modulus, phi, cycles, state)
        starts.append(offset[0] + phi * 1e-9)
        offsets.extend(offset)
        charges.extend(charge)
    slope, intercept = np.polyfit(offsets, charges, 1)
    if not 0.5 * ICP_NOMINAL < slope < 2 * ICP_NOMINAL:
        raise BenchError(f"phase preset runs: charge slope {slope:.3g} A is not the pump's")

    # a later FB edge comes from a smaller phase preset
    phi = (np.mean(starts) + intercept / slope) * 1e9
    offset, charge, end = warm_at_preset(header, code, modulus, phi, state)
    # the last cycles, where the ripple has settled, give the zero-charge offset
    balance = np.mean(offset[-2:] - charge[-2:] / slope)
    return end["xvco.phi"] + (offset[-1] - balance) * 1e9, end


def warm_at_preset(header, code, modulus, phi, state):
    """Runs of WARM_CHUNK cycles, each from the last one's end, until the net
    charge per cycle settles; the offsets and charges of every cycle and the
    state at the end. Each run moves the filter back to the lock point
    (loop_deck), so the charges compared are those of one run.
    """
    offsets, charges = [], []
    while True:
        offset, charge, state = preset_run(header, code, modulus, phi, WARM_CHUNK, state,
                                           keep_state=True)
        offsets.extend(offset)
        charges.extend(charge)
        phi = state["xvco.phi"]
        changes = np.abs(np.diff(charge))
        if changes[-1] < WARM_SETTLED_C:
            break
        if len(charges) >= WARM_MOST:
            raise BenchError(f"warm-up: the net charge per cycle still moved by "
                             f"{changes[-1] * 1e15:.3g} fC after {len(charges)} cycles at the preset")
    print(f"warm-up: {len(charges)} cycles at the preset, net charge per cycle "
          + " ".join(f"{value * 1e15:.4f}" for value in charges) + " fC")
    return np.array(offsets), np.array(charges), state
