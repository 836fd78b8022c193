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
from stack import CONDUCTORS, CUTS, DIFF, NWELL, POLY, PSDM, TAP  # noqa: E402

LICON = CUTS["licon"]
LI = CONDUCTORS["li"]
LI_LABEL = (LI[0], 5)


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


def run(check, gds, *options):
    result = subprocess.run([sys.executable, str(CHECKS / check), str(gds), "vdba", *options],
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
