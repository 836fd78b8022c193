import argparse
import sys

import klayout.db as db

import stack


def check(cell, ground):
    gates = cell.gates()
    total = gates.count()
    if total == 0:
        return False, "no devices (poly over diff)"

    # A p+ tap inside a well is a body tie, not a substrate tap.
    wells = cell.region(stack.NWELL) + cell.region(stack.DNWELL)
    taps = ((cell.region(stack.TAP) & cell.region(stack.PSDM)) - wells).merged()
    best, enclosed = None, 0
    for ring in taps.each():
        if ring.holes() == 0:
            continue
        count = gates.inside(db.Region(ring).hulls()).count()
        if count > enclosed:
            best, enclosed = ring, count
    if best is None or enclosed < total:
        return False, f"no closed p+ tap ring around all {total} gates, the best one encloses {enclosed}"

    layers = stack.Stack(cell)
    net = layers.net({"tap": db.Region(best)})
    left, bottom, right, top = cell.um(best.bbox())
    size = f"{right - left:.2f} x {top - bottom:.2f} um"
    if not layers.labels(ground):
        return False, f"ring {size} around {total} gates, but no {ground} label in the cell"
    if not layers.touches(net, ground):
        return False, f"ring {size} around {total} gates is not connected to {ground} through li or metal"
    return True, f"ring {size} around all {total} gates, tied to {ground}"


def main():
    parser = argparse.ArgumentParser(description="p+ substrate tap ring around every device, tied to ground")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("--ground", default="VSS")
    args = parser.parse_args()

    try:
        cell = stack.Cell(args.gds, args.cell)
    except stack.Unusable as problem:
        print(f"guard ring {args.cell}: FAIL {problem}")
        return 2
    passed, figures = check(cell, args.ground)
    print(f"guard ring {args.cell}: {'PASS' if passed else 'FAIL'} {figures}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
