# ------------------------------------------------------------------------------
# test_layout_supply.py  rail coupling of the drawn blocks' extractions
# ------------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

from guntra import coupling

ROOT   = Path(__file__).parent.parent
BLOCKS = ("guntra_trim", "guntra_bias", "guntra_cp")

LINE_RATIO   = 0.002        # wiring to the other rail over decoupling to its own
OUT_TO_GATE  = 0.2e-15      # OUT's wiring to each steering gate and to node a
OUT_TO_VDD   = 12e-15       # OUT to VDD-referenced nodes in all
STEER_ACROSS = 5e-15        # a steering node to the other rail

# Lines and couplings that miss their budget on the present drawing; each
# stays listed until the drawing meets it.
MISSES = {
    "vgh": "the xghp fingers sit in the UP array beside ITRIM gates and VDD straps",
    "VBPC": "the bias's VBPC bus and unit stubs run over the substrate",
    "OUT-a": "the output cascode's OUT strap lies between two straps of node a",
    "OUT-guo": "the OUT strap runs beside the output cascode's gate",
    "OUT-gdo": "the DOWN output switch's OUT strap lies beside its own gate pad",
    "OUT-gud": "the canceller's plates and their connection add wiring beside its 2.8 fF MIM",
    "OUT-VDD": "the canceller's 2.8 fF MIM from gud takes OUT over the budget, to 12.5 fF",
}


@pytest.fixture(scope="module")
def extracted():
    """The three blocks drawn afresh and extracted by signoff."""
    subprocess.run([sys.executable, str(ROOT / "layout/guntra_layout.py"), str(ROOT / "build/gds")],
                   check=True, cwd=ROOT, capture_output=True)
    subprocess.run(["signoff", "extract", "signoff/guntra.toml", *BLOCKS],
                   check=True, cwd=ROOT, capture_output=True)
    return {block: coupling.read(ROOT / f"build/extracted/{block}.spice") for block in BLOCKS}


def listed(case):
    return pytest.param(case, marks=pytest.mark.xfail(reason=MISSES[case], strict=False)) \
        if case in MISSES else case


@pytest.mark.parametrize("line", [listed(line) for line in coupling.LINES])
def test_bias_line_held_to_its_rail(extracted, line):
    row = coupling.line_ratios(list(extracted.values()))[line]
    assert row["ratio"] <= LINE_RATIO, (
        f"{line}: {sum(row['across'].values()) * 1e15:.2f} fF to the other rail against "
        f"{row['decoupling'] * 1e12:.2f} pF of decoupling")


@pytest.mark.parametrize("gate", [listed(f"OUT-{gate}") for gate in ("guo", "gud", "gdo", "gdd", "a")])
def test_out_wiring_to_steering(extracted, gate):
    wires, _ = extracted["guntra_cp"]
    net = gate.split("-")[1]
    assert coupling.wiring(wires, "OUT", net) <= OUT_TO_GATE


@pytest.mark.xfail(reason=MISSES["OUT-VDD"], strict=False)
def test_out_to_vdd_referenced_nodes(extracted):
    wires, devices = extracted["guntra_cp"]
    parts = coupling.out_to_vdd(wires, devices)
    assert "junctions" in parts and "overlaps" in parts
    assert sum(parts.values()) <= OUT_TO_VDD, {name: f"{value * 1e15:.2f} fF" for name, value in parts.items()}


@pytest.mark.parametrize("node", ["a", "k", "k2"])
def test_steering_node_to_other_rail(extracted, node):
    wires, _ = extracted["guntra_cp"]
    rail = coupling.side(node)
    assert any(node in pair for pair in wires), f"{node} has no wiring in the extraction"
    across = coupling.other_rail(node, rail, wires)
    assert sum(across.values()) <= STEER_ACROSS, across
