import argparse
import math
import sys

import klayout.db as db

import stack


def centroid(rectangles):
    area = x = y = 0.0
    for x0, y0, x1, y1 in rectangles:
        weight = (x1 - x0) * (y1 - y0)
        area += weight
        x += weight * (x0 + x1) / 2.0
        y += weight * (y0 + y1) / 2.0
    if area <= 0.0:
        raise ValueError("no area to take a centroid of")
    return x / area, y / area


def centroid_distance(first, second):
    (x0, y0), (x1, y1) = centroid(first), centroid(second)
    return math.hypot(x1 - x0, y1 - y0)


# Shapes are cut into trapezoids, which are rectangles for the Manhattan shapes of this kit.
def rectangles(cell, region):
    return [cell.um(piece.bbox()) for piece in region.decompose_trapezoids_to_region().each()]


def is_dummy(layers, gate):
    net = layers.net({"poly": db.Region(gate)})
    terminals = layers.conductors["sd"].interacting(db.Region(gate))
    return not terminals.is_empty() and (terminals - net["sd"]).is_empty()


def end_dummies(layers, row, pair):
    count = 0
    for gate in row:
        if not pair.interacting(db.Region(gate)).is_empty() or not is_dummy(layers, gate):
            break
        count += 1
    return count


def check(cell, names, tolerance):
    gates = cell.gates()
    if gates.is_empty():
        return False, "no devices (poly over diff)"

    layers = stack.Stack(cell)
    sides = []
    for name in names:
        net = layers.labelled(name)
        if net is None:
            return False, f"no {name} label in the cell"
        side = gates.interacting(net["poly"])
        if side.is_empty():
            return False, f"no gates on {name}"
        sides.append(side)
    first, second = sides
    counts = f"{names[0]} {first.count()} gates, {names[1]} {second.count()} gates"
    if not (first & second).is_empty():
        return False, f"{counts}, some on both nets"

    # row: the gates of the pair's n-well level with the pair
    pair = first + second
    wells = cell.region(stack.NWELL).interacting(pair)
    if wells.count() != 1 or not (pair - wells).is_empty():
        return False, f"{counts}, not in one n-well"
    span = pair.bbox()
    band = db.Box(wells.bbox().left, span.bottom, wells.bbox().right, span.top)
    row = sorted(gates.inside(wells).interacting(db.Region(band)).each(), key=lambda gate: gate.bbox().center().x)
    left = end_dummies(layers, row, pair)
    right = end_dummies(layers, reversed(row), pair)

    distance = centroid_distance(rectangles(cell, first), rectangles(cell, second))
    figures = (f"{counts}, centroids {distance:.4f} um apart (tolerance {tolerance:.4f} um), "
               f"dummies {left} left {right} right")
    if distance > tolerance:
        return False, f"{figures}: centroids apart"
    if left == 0 or right == 0:
        return False, f"{figures}: row end without a dummy"
    return True, figures


def main():
    parser = argparse.ArgumentParser(description="common centroid and end dummies of a matched pair")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("--nets", nargs=2, default=["P", "N"])
    parser.add_argument("--tolerance", type=float, default=0.01, help="um")
    args = parser.parse_args()

    try:
        cell = stack.Cell(args.gds, args.cell)
    except stack.Unusable as problem:
        print(f"centroid {args.cell}: FAIL {problem}")
        return 2
    passed, figures = check(cell, args.nets, args.tolerance)
    print(f"centroid {args.cell}: {'PASS' if passed else 'FAIL'} {figures}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
