import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
CHECKS = ROOT / "layout" / "checks"
sys.path.insert(0, str(CHECKS))

from centroid import centroid_distance  # noqa: E402
from stack import CONDUCTORS, CUTS, DIFF, NWELL, POLY, POLY_RESISTOR, PSDM, TAP  # noqa: E402

LICON = CUTS["licon"]
MCON = CUTS["mcon"]
VIA = CUTS["via"]
LI = CONDUCTORS["li"]
MET1 = CONDUCTORS["met1"]
MET2 = CONDUCTORS["met2"]
LI_LABEL = (LI[0], 5)
MET1_LABEL = (MET1[0], 5)


def draw(path, boxes, labels=(), cell="vdba"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, box in boxes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    for layer, text, x, y in labels:
        top.shapes(layout.layer(*layer)).insert(db.DText(text, x, y))
    layout.write(str(path))
    return path


def run(check, gds, *options, cell="vdba"):
    result = subprocess.run([sys.executable, str(CHECKS / check), str(gds), cell, *options],
                            capture_output=True, text=True)
    return result.returncode, result.stdout


# guard ring

def device(x):
    return [(DIFF, (x, 0.0, x + 2.0, 1.0)), (POLY, (x + 0.8, -0.3, x + 1.2, 1.3))]


def ring(x0, y0, x1, y1, gap=0.0):
    width = 0.3
    middle = (x0 + x1) / 2.0
    sides = [(x0, y1 - width, x1, y1), (x0, y0, x0 + width, y1), (x1 - width, y0, x1, y1),
             (x0, y0, middle, y0 + width), (middle + gap, y0, x1, y0 + width)]
    tie = [(LICON, (x0 + 0.07, y0 + 0.07, x0 + 0.24, y0 + 0.24)), (LI, (x0, y0, x0 + 0.3, y0 + 0.3))]
    return [(TAP, side) for side in sides] + [(PSDM, side) for side in sides] + tie


VSS = [(LI_LABEL, "VSS", -1.85, -1.85)]


def test_closed_ring_passes(tmp_path):
    gds = draw(tmp_path / "ring.gds", device(0.0) + ring(-2.0, -2.0, 4.0, 3.0), VSS)
    code, line = run("guard_ring.py", gds)
    assert code == 0 and "PASS" in line and "tied to VSS" in line


def test_ring_with_gap_fails(tmp_path):
    gds = draw(tmp_path / "gap.gds", device(0.0) + ring(-2.0, -2.0, 4.0, 3.0, gap=0.001), VSS)
    code, line = run("guard_ring.py", gds)
    assert code == 1 and "no closed p+ tap ring" in line


def test_device_outside_ring_fails(tmp_path):
    gds = draw(tmp_path / "outside.gds", device(0.0) + device(4.001) + ring(-2.0, -2.0, 4.0, 3.0), VSS)
    code, line = run("guard_ring.py", gds)
    assert code == 1 and "the best one encloses 1" in line


def test_missing_ring_fails(tmp_path):
    gds = draw(tmp_path / "bare.gds", device(0.0) + [(LI, (-2.0, -2.0, -1.7, -1.7))], VSS)
    code, line = run("guard_ring.py", gds)
    assert code == 1 and "no closed p+ tap ring" in line


def test_ring_not_tied_fails(tmp_path):
    untied = [shape for shape in ring(-2.0, -2.0, 4.0, 3.0) if shape[0] != LICON]
    gds = draw(tmp_path / "untied.gds", device(0.0) + untied, VSS)
    code, line = run("guard_ring.py", gds)
    assert code == 1 and "not connected to VSS" in line


def test_ring_without_devices_fails(tmp_path):
    gds = draw(tmp_path / "empty.gds", ring(-2.0, -2.0, 4.0, 3.0), VSS)
    code, line = run("guard_ring.py", gds)
    assert code == 1 and "no devices" in line


@pytest.mark.parametrize("check", ["guard_ring.py", "centroid.py"])
def test_unusable_input_fails(tmp_path, check):
    good = draw(tmp_path / "good.gds", device(0.0) + ring(-2.0, -2.0, 4.0, 3.0), VSS)
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout\n" * 8)
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(good.read_bytes()[:200])
    for gds in (garbled, truncated, tmp_path / "missing.gds"):
        code, line = run(check, gds)
        assert code != 0 and "FAIL" in line, gds.name
    code, line = run(check, draw(tmp_path / "other.gds", device(0.0), cell="other"))
    assert code != 0 and "no cell vdba" in line


# centroid

def gate(x, net):
    boxes = [(DIFF, (x - 0.35, 0.0, x + 0.35, 1.0))]
    if net == "P":
        boxes += [(POLY, (x - 0.1, -0.8, x + 0.1, 1.2)), (LICON, (x - 0.085, -0.785, x + 0.085, -0.615))]
    elif net == "N":
        boxes += [(POLY, (x - 0.1, -0.2, x + 0.1, 1.8)), (LICON, (x - 0.085, 1.615, x + 0.085, 1.785))]
    elif net == "dummy":
        boxes += [(POLY, (x - 0.1, -0.5, x + 0.1, 1.2)), (LICON, (x - 0.085, -0.485, x + 0.085, -0.315)),
                  (LICON, (x - 0.3, 0.4, x - 0.13, 0.57)), (LICON, (x + 0.13, 0.4, x + 0.3, 0.57)),
                  (LI, (x - 0.35, -0.5, x + 0.35, 0.6))]
    else:
        boxes += [(POLY, (x - 0.1, -0.2, x + 0.1, 1.2))]
    return boxes


def pair_row(path, p_shift=0.0, n_shift=0.0, ends=("dummy", "dummy")):
    boxes = gate(0.0, ends[0])
    if ends[1]:
        boxes += gate(5.0, ends[1])
    for x, net in ((1.0, "P"), (2.0, "N"), (3.0, "N"), (4.0, "P")):
        boxes += gate(x + (p_shift if net == "P" else n_shift), net)
    boxes += [(LI, (0.7, -0.85, 4.3, -0.55)), (LI, (1.7, 1.55, 3.3, 1.85)), (NWELL, (-1.0, -1.5, 6.0, 2.5))]
    return draw(path, boxes, [(LI_LABEL, "P", 2.5, -0.7), (LI_LABEL, "N", 2.5, 1.7)])


def test_centroid_distance_is_symmetric():
    first = [(0.0, 0.0, 1.0, 1.0), (3.0, 0.0, 4.0, 1.0)]
    second = [(1.0, 0.0, 2.0, 1.0), (2.0, 0.0, 3.0, 2.0)]
    assert centroid_distance(first, second) == pytest.approx(centroid_distance(second, first))
    assert centroid_distance(first, second) == pytest.approx((1.0 / 36.0 + 1.0 / 9.0) ** 0.5)
    with pytest.raises(ValueError):
        centroid_distance(first, [])


@pytest.mark.parametrize("side", ["p_shift", "n_shift"])
@pytest.mark.parametrize("nets", [("P", "N"), ("N", "P")])
def test_centroids_within_tolerance_pass(tmp_path, side, nets):
    gds = pair_row(tmp_path / "near.gds", **{side: 0.009})
    code, line = run("centroid.py", gds, "--nets", *nets, "--tolerance", "0.01")
    assert code == 0 and "centroids 0.0090 um apart" in line and "dummies 1 left 1 right" in line


@pytest.mark.parametrize("side", ["p_shift", "n_shift"])
@pytest.mark.parametrize("nets", [("P", "N"), ("N", "P")])
def test_centroids_beyond_tolerance_fail(tmp_path, side, nets):
    gds = pair_row(tmp_path / "far.gds", **{side: 0.011})
    code, line = run("centroid.py", gds, "--nets", *nets, "--tolerance", "0.01")
    assert code == 1 and "centroids 0.0110 um apart" in line


@pytest.mark.parametrize("ends", [("dummy", None), ("dummy", "live")])
def test_row_end_without_dummy_fails(tmp_path, ends):
    code, line = run("centroid.py", pair_row(tmp_path / "ends.gds", ends=ends))
    assert code == 1 and "dummies 1 left 0 right" in line and "row end without a dummy" in line


def test_missing_pair_label_fails(tmp_path):
    code, line = run("centroid.py", pair_row(tmp_path / "row.gds"), "--nets", "P", "Q")
    assert code == 1 and "no Q label" in line


# centroid of groups

GROUPS = ["a:VDD", "b:rb", "IBIAS:VDD"]

# drain, source and gate of each unit; D is a dummy of its well's net, X a live device off the array
UNITS = {"A": ("a", "VDD", "a"), "B": ("b", "rb", "a"), "I": ("IBIAS", "VDD", "a"), "X": ("VDD", "VDD", "a")}

# rows of wells, each as its left unit's x, its net and its units a pitch apart, "." for none
SYMMETRIC = [[(0.0, "VDD", "DAIIAD")],
             [(-3.0, "VDD", "DID"), (1.0, "rb", "DBBD"), (6.0, "VDD", "DID")],
             [(0.0, "VDD", "DAIIAD")]]


def straps(nets, x0, x1, y, step):
    boxes = [(MET1, (x0, y + k * step - 0.15, x1, y + k * step + 0.15)) for k in range(len(nets))]
    labels = [(MET1_LABEL, net, x1 - 0.2, y + k * step) for k, net in enumerate(nets)]
    return boxes, labels, {net: y + k * step for k, net in enumerate(nets)}


def contact(x, y, layer=MCON):
    return (layer, (x - 0.085, y - 0.085, x + 0.085, y + 0.085))


def unit_row(y, wells, moves):
    units = []
    boxes = []
    for x0, net, kinds in wells:
        xs = [x0 + slot for slot, kind in enumerate(kinds) if kind != "."]
        boxes.append((NWELL, (min(xs) - 0.6, y - 0.3, max(xs) + 0.6, y + 1.3)))
        for slot, kind in enumerate(kinds):
            if kind != ".":
                x = x0 + slot + moves.get((y, x0 + slot), 0.0)
                units.append((x, (net, net, net) if kind == "D" else UNITS[kind]))
    left = min(x for x, _ in units) - 1.0
    right = max(x for x, _ in units) + 1.0
    terminals = sorted({net for _, nets in units for net in nets[:2]})
    above, labels, high = straps(terminals, left, right, y + 1.6, 0.5)
    below, more, low = straps(sorted({nets[2] for _, nets in units}), left, right, y - 1.4, -0.5)
    boxes += above + below
    labels += more

    # terminals up, gates down
    for x, (drain, source, gate) in units:
        boxes += [(DIFF, (x - 0.35, y, x + 0.35, y + 1.0)), (POLY, (x - 0.1, y - 0.8, x + 0.1, y + 1.2)),
                  contact(x, y - 0.7, LICON), (LI, (x - 0.085, low[gate] - 0.15, x + 0.085, y - 0.6)),
                  contact(x, low[gate])]
        for side, net in ((-1, drain), (1, source)):
            middle = x + side * 0.215
            boxes += [contact(middle, y + 0.485, LICON), contact(middle, high[net]),
                      (LI, (middle - 0.085, y + 0.4, middle + 0.085, high[net] + 0.15))]

    # nets above and below joined on metal2
    for k, net in enumerate(sorted(set(high) & set(low))):
        x = left + 0.3 + k * 0.5
        boxes += [(MET2, (x - 0.15, low[net] - 0.15, x + 0.15, high[net] + 0.15)),
                  contact(x, low[net], VIA), contact(x, high[net], VIA)]
    return boxes, labels


def array(path, rows=SYMMETRIC, moves=None, without=(), extra=(), more=()):
    boxes, labels = list(more), list(extra)
    for number, wells in enumerate(rows):
        row_boxes, row_labels = unit_row(8.0 * number, wells, moves or {})
        boxes += row_boxes
        labels += row_labels
    boxes = [(layer, box) for layer, box in boxes if layer not in without]
    labels = [label for label in labels if label[1] not in without]
    return draw(path, boxes, labels, cell="cgm_bias")


def run_groups(gds, *options, groups=GROUPS, cell="cgm_bias"):
    return run("centroid.py", gds, "--groups", *groups, "--gate", "a", *options, cell=cell)


def test_symmetric_array_passes(tmp_path):
    code, line = run_groups(array(tmp_path / "array.gds"))
    assert code == 0, line
    assert "a:VDD 4 gates 0.0000 um, b:rb 2 gates 0.0000 um, IBIAS:VDD 6 gates 0.0000 um" in line
    assert "5 rows with dummies 1/1, 1/1, 1/1, 1/1, 1/1" in line


def test_unit_moved_a_pitch_fails(tmp_path):
    rows = [[(0.0, "VDD", "DAII.AD")]] + SYMMETRIC[1:]
    code, line = run_groups(array(tmp_path / "moved.gds", rows))
    assert code == 1 and "beyond the tolerance" in line


# A b unit moved 24 nm takes its group's centroid 10 nm off the array's, an a unit moved as far 4 nm.
B_MOVED = {(8.0, 2.0): 0.024}
A_MOVED = {(0.0, 1.0): 0.024}


@pytest.mark.parametrize("tolerance, code", [("0.0101", 0), ("0.0099", 1)])
def test_group_centroid_at_the_tolerance(tmp_path, tolerance, code):
    found, line = run_groups(array(tmp_path / "near.gds", moves=B_MOVED), "--tolerance", tolerance)
    assert found == code and "b:rb 2 gates 0.0100 um" in line, line


@pytest.mark.parametrize("moves, worst", [(B_MOVED, "b:rb 2 gates 0.0100 um"),
                                          (A_MOVED, "a:VDD 4 gates 0.0040 um")])
@pytest.mark.parametrize("groups", [GROUPS, GROUPS[::-1]])
def test_worst_group_decides(tmp_path, moves, worst, groups):
    code, line = run_groups(array(tmp_path / "off.gds", moves=moves), "--tolerance", "0.003", groups=groups)
    assert code == 1 and worst in line, line
    assert line.rstrip().endswith(f": {worst.split()[0]} beyond the tolerance")


@pytest.mark.parametrize("row, wells, ends", [
    (0, [(0.0, "VDD", ".AIIAD")], "0/1"),
    (0, [(0.0, "VDD", "DAIIAX")], "1/0"),
    (1, [(-3.0, "VDD", "DID"), (1.0, "rb", "DBB."), (6.0, "VDD", "DID")], "1/0"),
])
def test_array_row_end_without_dummy_fails(tmp_path, row, wells, ends):
    rows = list(SYMMETRIC)
    rows[row] = wells
    code, line = run_groups(array(tmp_path / "ends.gds", rows))
    assert code == 1 and f" {ends}" in line and line.rstrip().endswith(": row end without a dummy"), line


@pytest.mark.parametrize("without, groups, reason", [
    (("a",), GROUPS, "no a label"),
    (("IBIAS",), GROUPS, "no IBIAS label"),
    ((), ["a:VDD", "b:rb", "IBIAS:rb"], "no gates in IBIAS:rb"),
    ((POLY,), GROUPS, "no poly (66/20)"),
])
def test_array_missing_input_fails(tmp_path, without, groups, reason):
    code, line = run_groups(array(tmp_path / "missing.gds", without=without), groups=groups)
    assert code == 1 and reason in line, line


def test_joined_group_nets_fail(tmp_path):
    # rb strap of the middle row, labelled b as well
    code, line = run_groups(array(tmp_path / "joined.gds", extra=[(MET1_LABEL, "b", 0.0, 11.1)]))
    assert code == 1 and "nets b and rb are joined" in line, line


# A poly resistor from the VDD strap of the middle row to its rb strap, right of the units.
def resistor(marked):
    boxes = [(POLY, (8.535, 9.95, 8.865, 11.25))]
    for y in (10.1, 11.1):
        boxes += [contact(8.7, y, LICON), contact(8.7, y), (LI, (8.535, y - 0.15, 8.865, y + 0.15))]
    if marked:
        boxes.append((POLY_RESISTOR, (8.535, 10.3, 8.865, 10.9)))
    return boxes


@pytest.mark.parametrize("marked, code", [(True, 0), (False, 1)])
def test_poly_resistor_keeps_its_ends_apart(tmp_path, marked, code):
    found, line = run_groups(array(tmp_path / "resistor.gds", more=resistor(marked)))
    assert found == code and ("nets VDD and rb are joined" in line) == (not marked), line


@pytest.mark.parametrize("options, reason", [
    (["--groups", "a-VDD", "b:rb", "--gate", "a"], "group a-VDD is not DRAIN:SOURCE"),
    (["--groups", "a:VDD", "VDD:a", "--gate", "a"], "group VDD:a is given twice"),
    (["--groups", "a:VDD", "--gate", "a"], "two groups or more"),
    (["--groups", "a:VDD", "b:rb"], "needs --gate"),
])
def test_unparsed_groups_fail(tmp_path, options, reason):
    code, line = run("centroid.py", array(tmp_path / "array.gds"), *options, cell="cgm_bias")
    assert code == 2 and "FAIL" in line and reason in line, line


def test_array_unusable_input_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout\n" * 8)
    for gds in (garbled, tmp_path / "missing.gds"):
        code, line = run_groups(gds)
        assert code == 2 and "FAIL" in line, gds.name
    code, line = run_groups(array(tmp_path / "array.gds"), cell="other")
    assert code == 2 and "no cell other" in line


# the real cell

@pytest.fixture(scope="module")
def vdba_gds():
    gds = ROOT / "build" / "gds" / "vdba.gds"
    if shutil.which("magic"):
        subprocess.run(["make", "layout"], cwd=ROOT, check=True, capture_output=True)
    elif not gds.exists():
        pytest.skip("magic is not installed and build/gds/vdba.gds has not been built")
    return gds


@pytest.mark.parametrize("check", ["guard_ring.py", "centroid.py"])
def test_vdba_layout_passes(vdba_gds, check):
    code, line = run(check, vdba_gds)
    assert code == 0, line
