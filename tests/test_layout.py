# ------------------------------------------------------------------------------
# test_layout.py  common centroids and end dummies of the drawn rows
# ------------------------------------------------------------------------------

import importlib.util
import re
from collections import Counter, defaultdict
from pathlib import Path

import pytest

ROOT      = Path(__file__).parent.parent
TOLERANCE = 0.01        # um

SPEC = importlib.util.spec_from_file_location("guntra_layout", ROOT / "layout/guntra_layout.py")
layout = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(layout)

DUMMY = layout.DUMMY


# -- Checks on a placement: rows of (group, x, y) ---------------------------------

def centroids(rows):
    positions = defaultdict(list)
    for row in rows:
        for name, x, y in row:
            positions[name].append((x, y))
    return {name: (sum(x for x, _ in spots) / len(spots), sum(y for _, y in spots) / len(spots))
            for name, spots in positions.items()}


def centroid_faults(rows, groups):
    """Groups of one matched set whose centroid is off the set's own."""
    found = centroids(rows)
    missing = [name for name in groups if name not in found]
    if missing:
        return [f"{name}: no finger placed" for name in missing]
    fingers = [(x, y) for row in rows for name, x, y in row if name in groups]
    centre = (sum(x for x, _ in fingers) / len(fingers), sum(y for _, y in fingers) / len(fingers))
    faults = []
    for name in groups:
        x, y = found[name]
        if abs(x - centre[0]) > TOLERANCE or abs(y - centre[1]) > TOLERANCE:
            faults.append(f"{name}: centroid ({x:.3f}, {y:.3f}) against ({centre[0]:.3f}, {centre[1]:.3f})")
    return faults


def end_dummy_faults(rows):
    faults = []
    for index, row in enumerate(rows):
        if len(row) < 3:
            faults.append(f"row {index}: {len(row)} slots")
            continue
        ordered = sorted(row, key=lambda slot: slot[1])
        for end, slot in (("left", ordered[0]), ("right", ordered[-1])):
            if slot[0] != DUMMY:
                faults.append(f"row {index}: {end} end is {slot[0]}, not a dummy")
    return faults


# -- The drawn blocks ------------------------------------------------------------

BLOCKS = sorted(layout.MATCHED)
LEG_BLOCKS = sorted(layout.ROWS)


def pump_fingers():
    """Fingers each pump group needs, from its schematic W and the drawn finger width."""
    text = (ROOT / "ip/guntra_cp.spice").read_text()
    widths = {name: float(w) for name, w in re.findall(r"(?m)^(x\w+)\s.*?\sw=([\d.]+)", text)}
    up = layout.finger_size(layout.UP_ROWS, layout.UP_FINGERS)[0]
    down = layout.finger_size(layout.DOWN_ROWS, layout.DOWN_FINGERS)[0]
    found = Counter()
    for group, device in layout.GROUPS.items():
        finger = up if layout.DEVICES[device]["model"].endswith("pfet_01v8") else down
        found[group] = widths[device] / finger
    return found


def schematic_groups(block):
    """Legs per gate net of the trim switches, units per drain of the bias, or
    fingers per device of the pump's mirrors."""
    if block == "guntra_cp":
        return pump_fingers()
    text = (ROOT / f"ip/{block}.spice").read_text()
    if block == "guntra_trim":
        gates = re.findall(r"(?m)^xs\d+\s+\S+\s+(\S+)", text)
        names = {"VDD": "fixed", "TRIM0": "trim0", "TRIM1": "trim1", "TRIM2": "trim2", "TRIM3": "trim3"}
        return Counter(names[gate] for gate in gates)
    return Counter({"reference": len(re.findall(r"(?m)^xref\d+\s", text)),
                    "vbpc": len(re.findall(r"(?m)^xbp\d+\s", text))})


@pytest.mark.parametrize("block", BLOCKS)
def test_every_unit_has_a_slot(block):
    placed = Counter(name for row in layout.placement(block) for name, _, _ in row if name != DUMMY)
    assert placed == schematic_groups(block)


@pytest.mark.parametrize("block", BLOCKS)
def test_matched_groups_share_one_centroid(block):
    for groups in layout.MATCHED[block]:
        assert centroid_faults(layout.placement(block), groups) == []


@pytest.mark.parametrize("block", BLOCKS)
def test_rows_end_in_dummies(block):
    assert end_dummy_faults(layout.placement(block)) == []


def test_trim_groups_centred_on_the_row():
    (row,) = layout.placement("guntra_trim")
    centre = (row[0][1] + row[-1][1]) / 2
    for name, (x, _) in centroids([row]).items():
        assert abs(x - centre) <= TOLERANCE, name
    assert [name for name, x, _ in row if abs(x - centre) <= TOLERANCE] == ["trim0"]


@pytest.mark.parametrize("block", LEG_BLOCKS)
def test_drawing_follows_the_placement(block):
    top = getattr(layout, block)()
    arrays = [ref for ref in top.references if ref.repetition.columns]
    assert len(arrays) == 1
    (array,) = arrays
    (row,) = layout.placement(block)
    assert array.repetition.columns == len(row)
    assert array.repetition.spacing[0] == pytest.approx(row[1][1] - row[0][1])
    assert array.origin[0] + layout.UNIT_W / 2 == pytest.approx(row[0][1])


def test_pump_rows_are_turned_copies():
    """Each mirror's second row is its first turned about the array's centre."""
    matched = {name for groups in layout.MATCHED["guntra_cp"] for name in groups}
    for first, second in (layout.UP_ROWS, layout.DOWN_ROWS):
        assert [name for name in second if name in matched] == [name for name in first if name in matched][::-1]


def test_pump_draws_its_placement():
    """The gates of the drawn mirror rows lie where the placement says."""
    top = layout.guntra_cp()
    gates = {(round(x, 2), round(y, 2)) for polygon in top.polygons if (polygon.layer, polygon.datatype) == (66, 20)
             for (x, y) in [tuple(sum(point) / 2 for point in zip(*polygon.bounding_box()))]}
    for row in layout.placement("guntra_cp"):
        for name, x, y in row:
            assert (round(x, 2), round(y, 2)) in gates, (name, x, y)


# -- The checks catch a bad placement ---------------------------------------------

def small_row(shift=0.0, right_dummy=True):
    row = [(DUMMY, 0.0, 0.0), ("a", 1.0, 0.0), ("b", 2.0, 0.0), ("b", 3.0, 0.0), ("a", 4.0 + shift, 0.0)]
    return row + [(DUMMY, 5.0, 0.0)] if right_dummy else row


def test_small_placement_passes():
    assert centroid_faults([small_row()], ("a", "b")) == []
    assert end_dummy_faults([small_row()]) == []


def test_shifted_finger_is_caught():
    faults = centroid_faults([small_row(shift=0.05)], ("a", "b"))
    assert faults and faults[0].startswith("a:")


def test_shift_within_tolerance_passes():
    assert centroid_faults([small_row(shift=0.01)], ("a", "b")) == []


def test_missing_end_dummy_is_caught():
    assert end_dummy_faults([small_row(right_dummy=False)]) == ["row 0: right end is a, not a dummy"]


def test_two_rows_share_a_centroid():
    top = [(DUMMY, 0.0, 0.0), ("a", 1.0, 0.0), ("b", 2.0, 0.0), (DUMMY, 3.0, 0.0)]
    bottom = [(DUMMY, 0.0, 1.0), ("b", 1.0, 1.0), ("a", 2.0, 1.0), (DUMMY, 3.0, 1.0)]
    assert centroid_faults([top, bottom], ("a", "b")) == []
    assert centroid_faults([top, top], ("a", "b")) != []
