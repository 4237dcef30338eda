# ------------------------------------------------------------------------------
# test_coupling.py  rail coupling read from an extracted netlist
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from guntra import coupling

CASE = Path(__file__).parent / "cases/coupling_block.spice"


@pytest.fixture
def block():
    return coupling.read(CASE)


def test_wires_summed_by_pair(block):
    wires, _ = block
    assert coupling.wiring(wires, "ITRIM", "VBNC") == pytest.approx(3.0e-15)
    assert coupling.wiring(wires, "VBNC", "ITRIM") == pytest.approx(3.0e-15)


def test_decoupling_counts_caps_and_gates(block):
    wires, devices = block
    # MIM 100 um2 and 40 um of edge, the MOS capacitor whole, the mirror gate
    # two thirds, and the wire to VSS
    expected = (2.0e-15 * 100 + 0.19e-15 * 40 + coupling.COX * 100
                + 2 / 3 * coupling.COX * 10 + 5e-15)
    assert coupling.decoupling("VBNC", "VSS", devices, wires) == pytest.approx(expected)


def test_ratio_of_a_line(block):
    wires, devices = block
    table = coupling.line_ratios([block], {"VBNC": ("VSS", ("VBNC",))})
    row = table["VBNC"]
    assert row["across"] == pytest.approx({"ITRIM": 3.0e-15, "VDD": 0.5e-15})
    assert row["ratio"] == pytest.approx(3.5e-15 / coupling.decoupling("VBNC", "VSS", devices, wires))


def test_out_to_vdd_parts(block):
    wires, devices = block
    parts = coupling.out_to_vdd(wires, devices)
    assert parts["wire a"] == pytest.approx(0.3e-15)
    assert parts["wire VDD"] == pytest.approx(0.2e-15)
    assert "wire VSS" not in parts
    junction = coupling.PMOS_JUNCTION
    expected = (junction["area"][0] * junction["area"][1] * 2 + junction["side"][0] * junction["side"][1] * 14
                + junction["gate_edge"][0] * junction["gate_edge"][1] * 10)
    assert parts["junctions"] == pytest.approx(expected)
    assert parts["overlaps"] == pytest.approx(coupling.PMOS_OVERLAP * 10)
    assert parts["mims"] == pytest.approx(2.0e-15 + 0.19e-15 * 4)


def test_unknown_net_refused():
    with pytest.raises(coupling.CouplingError):
        coupling.side("mystery")


def test_garbled_netlist_refused(tmp_path):
    path = tmp_path / "garbled.spice"
    path.write_text(CASE.read_text().replace("Cw2 VBNC VDD 0.5f", "Cw2 VBNC VDD half"))
    with pytest.raises(coupling.CouplingError):
        coupling.read(path)


def test_missing_subcircuit_refused(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text("* nothing\n")
    with pytest.raises(coupling.CouplingError):
        coupling.read(path)


def test_line_in_no_block_refused(block):
    with pytest.raises(coupling.CouplingError):
        coupling.line_ratios([block], {"ng": ("VSS", ("ng",))})
