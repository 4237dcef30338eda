# ------------------------------------------------------------------------------
# test_rig.py  merging of parallel fingers for the closed-loop benches
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import rig  # noqa: E402

CASE = (ROOT / "tests/cases/fingers.spice").read_text()


def devices(text):
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0][0] in "xX" and "fet_01v8" in line:
            found[fields[0]] = (fields[1:5], dict(field.split("=") for field in fields[6:]))
    return found


def test_fingers_become_one_instance_with_summed_junctions():
    merged = devices(rig.merge_fingers(CASE))
    assert sorted(merged) == ["X0", "X4"]
    nodes, values = merged["X0"]
    assert nodes == ["a", "g", "s", "VSS"] and values["m"] == "3"
    # net a: 1.5 + 0 + 1.5 um2 and 10.3 + 0 + 10.3 um; net s: 2.9 + 1.5 + 2.9 and 20.58 + 10.3 + 20.58
    assert float(values["ad"]) * 3 == pytest.approx(3.0)
    assert float(values["pd"]) * 3 == pytest.approx(20.6)
    assert float(values["as"]) * 3 == pytest.approx(7.3)
    assert float(values["ps"]) * 3 == pytest.approx(51.46)


def test_other_lines_kept_and_dummy_dropped():
    text = rig.merge_fingers(CASE)
    assert "X5 a VDD sky130_fd_pr__cap_mim_m3_1 l=2 w=2" in text
    assert "C0 a VSS 1.2f" in text
    assert "X3 " not in text
    nodes, values = devices(text)["X4"]
    assert nodes == ["a", "g", "s", "VSS"] and values["l"] == "1" and values["m"] == "1"


def test_unread_lines_refused():
    with pytest.raises(rig.BenchError):
        rig.merge_fingers(CASE.replace("w=10 l=0.5\nX1", "w=10 l=0.5 nf=2\nX1"))
    with pytest.raises(rig.BenchError):
        rig.merge_fingers(CASE.replace("X1 s g a VSS", "+ X1 s g a VSS"))
    with pytest.raises(rig.BenchError):
        rig.merge_fingers(CASE.replace(".ends pair", ""))


CHAINS = (ROOT / "tests/cases/chains.spice").read_text()


def test_identical_legs_become_one_leg_with_m():
    text = rig.merge_chains(rig.merge_fingers(CHAINS))
    merged = devices(text)
    # the t0 legs (X0 to X2 and X5 to X3) are one; the t1 leg and the legs
    # whose inner node a gate or a resistor touches stay as they are
    assert sorted(merged) == ["X0", "X1", "X10", "X11", "X12", "X2", "X6", "X7", "X8", "X9"]
    for name in ("X0", "X1", "X2"):
        assert merged[name][1]["m"] == "2"
    for name in ("X6", "X7", "X8", "X9", "X10", "X11", "X12"):
        assert merged[name][1]["m"] == "1"
    # the reversed leg's junctions land on the same sides
    nodes, values = merged["X2"]
    assert nodes == ["out", "vc", "m1", "VSS"]
    assert float(values["ad"]) == pytest.approx(0.12) and float(values["as"]) == pytest.approx(0.06)
    nodes, values = merged["X0"]
    assert float(values["ad"]) == pytest.approx(0.33) and float(values["ps"]) == pytest.approx(4.6)


def test_inner_nodes_joined_with_their_capacitors():
    text = rig.merge_chains(rig.merge_fingers(CHAINS))
    assert "C0 m1 VSS 0.5f" in text
    assert "C1 m1 VSS 0.7f" in text
    assert "C2 " not in text          # m1 to m2 is now a node to itself
    assert "C3 n1 out 0.1f" in text
    assert "X13 r1 VSS VSS sky130_fd_pr__res_high_po_0p35 l=50" in text


def test_chain_merge_refuses_unread_parameters():
    with pytest.raises(rig.BenchError):
        rig.merge_chains(CHAINS.replace("w=0.42 l=0.15\nX2", "w=0.42 l=0.15 nf\nX2"))


# -- Warm-up at the phase preset -------------------------------------------------

def warm_runs(monkeypatch, charges):
    """warm_at_preset over preset runs whose net charges per cycle are charges."""
    calls = []

    def preset_run(header, code, modulus, phi, cycles, state=None, keep_state=False):
        start = len(calls) * cycles
        calls.append(phi)
        chunk = np.array(charges[start:start + cycles])
        return np.zeros(cycles), chunk, {"xvco.phi": phi + 1.0}

    monkeypatch.setattr(rig, "preset_run", preset_run)
    return calls


def test_warm_up_stops_once_charge_settles(monkeypatch):
    # 1 fC decaying by 0.7 a cycle: 0.0059 fC from cycle 11 to 12, 0.0042 fC
    # from 12 to 13, so the run of cycles 12 to 14 is the last
    charges = [1e-15 * 0.7 ** k for k in range(60)]
    calls = warm_runs(monkeypatch, charges)
    _, charge, state = rig.warm_at_preset("", 7, 858, 0.0, {})
    assert len(charge) == 15
    assert charge[-1] == pytest.approx(1e-15 * 0.7 ** 14)
    # each run goes on from the phase at which the last one ended
    assert calls == [0.0, 1.0, 2.0, 3.0, 4.0] and state["xvco.phi"] == 5.0


def test_warm_up_judges_the_change_not_the_level(monkeypatch):
    warm_runs(monkeypatch, [2e-15] * 60)
    _, charge, _ = rig.warm_at_preset("", 7, 858, 0.0, {})
    assert len(charge) == rig.WARM_CHUNK


def test_warm_up_fails_when_charge_keeps_moving(monkeypatch):
    warm_runs(monkeypatch, [0.01e-15 * k for k in range(200)])
    with pytest.raises(rig.BenchError, match="still moved"):
        rig.warm_at_preset("", 7, 858, 0.0, {})
