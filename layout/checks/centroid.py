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


def parse_groups(words):
    groups = []
    for word in words:
        drain, colon, source = word.partition(":")
        if not colon or not drain or not source or ":" in source:
            raise ValueError(f"group {word} is not DRAIN:SOURCE")
        if any(sorted((drain, source)) == sorted(group) for group in groups):
            raise ValueError(f"group {word} is given twice")
        groups.append((drain, source))
    if len(groups) < 2:
        raise ValueError("group mode needs two groups or more")
    return groups


def terminal_nets(layers, gate, nets):
    found = []
    for terminal in layers.conductors["sd"].interacting(db.Region(gate)).each():
        on = [name for name, net in nets.items() if not net["sd"].interacting(db.Region(terminal)).is_empty()]
        if len(on) > 1:
            raise ValueError(f"nets {' and '.join(on)} are joined")
        found.append(on[0] if on else None)
    return found


# A row is a run of gates level with each other inside one n-well, or outside all of them, so that
# an array spread over the wells of its sides gets dummies at the ends of each well's run.
def array_rows(cell, gates, members):
    wells = [db.Region(well) for well in cell.region(stack.NWELL).each()]

    def well_of(gate):
        for index, well in enumerate(wells):
            if not well.overlapping(db.Region(gate)).is_empty():
                return index
        return -1

    homes = [well_of(gate) for gate in gates]
    rows = []
    for home in sorted(set(homes[index] for index in members)):
        bands = []
        for index in sorted((index for index in members if homes[index] == home),
                            key=lambda index: gates[index].bbox().bottom):
            box = gates[index].bbox()
            if bands and box.bottom < bands[-1][1]:
                bands[-1][1] = max(bands[-1][1], box.top)
            else:
                bands.append([box.bottom, box.top])
        for bottom, top in bands:
            row = [index for index, gate in enumerate(gates)
                   if homes[index] == home and gate.bbox().bottom < top and gate.bbox().top > bottom]
            rows.append(sorted(row, key=lambda index: gates[index].bbox().center().x))
    return sorted(rows, key=lambda row: (gates[row[0]].bbox().bottom, gates[row[0]].bbox().left))


# Dummies are counted outward from the array's outer units, so that other devices further along the
# well do not fail the row.
def outer_dummies(layers, gates, row, members):
    inner = [position for position, index in enumerate(row) if index in members]
    counts = []
    for outside in (reversed(row[:inner[0]]), row[inner[-1] + 1:]):
        count = 0
        for index in outside:
            if not is_dummy(layers, gates[index]):
                break
            count += 1
        counts.append(count)
    return counts


def check_groups(cell, gate_net, groups, tolerance):
    for layer, name in ((stack.DIFF, "diff"), (stack.POLY, "poly")):
        if cell.region(layer).is_empty():
            return False, f"no {name} ({layer[0]}/{layer[1]}) in the cell"
    gates = list(cell.gates().each())

    layers = stack.Stack(cell)
    nets = {}
    for name in [gate_net] + [name for group in groups for name in group]:
        if name not in nets:
            nets[name] = layers.labelled(name)
            if nets[name] is None:
                return False, f"no {name} label in the cell"

    # groups from terminal nets
    members = {group: [] for group in groups}
    others = 0
    for index, gate in enumerate(gates):
        if nets[gate_net]["poly"].interacting(db.Region(gate)).is_empty():
            continue
        try:
            terminals = sorted(terminal_nets(layers, gate, nets), key=str)
        except ValueError as problem:
            return False, str(problem)
        matches = [group for group in groups if terminals == sorted(group)]
        if matches:
            members[matches[0]].append(index)
        else:
            others += 1
    names = {group: ":".join(group) for group in groups}
    counts = ", ".join(f"{names[group]} {len(members[group])} gates" for group in groups)
    empty = [names[group] for group in groups if not members[group]]
    if empty:
        return False, f"gate {gate_net}, {counts}: no gates in {', '.join(empty)}"

    area = {group: rectangles(cell, db.Region([gates[index] for index in members[group]]))
            for group in groups}
    array = [rectangle for group in groups for rectangle in area[group]]
    distances = {group: centroid_distance(area[group], array) for group in groups}
    worst = max(groups, key=lambda group: distances[group])

    every = {index for group in groups for index in members[group]}
    rows = array_rows(cell, gates, every)
    ends = [outer_dummies(layers, gates, row, every) for row in rows]

    spread = ", ".join(f"{names[group]} {len(members[group])} gates {distances[group]:.4f} um"
                       for group in groups)
    figures = (f"gate {gate_net}, {spread} off the array centroid (tolerance {tolerance:.4f} um), "
               f"{others} other gates on {gate_net}, "
               f"{len(rows)} rows with dummies {', '.join(f'{left}/{right}' for left, right in ends)}"
               " (left/right)")
    if distances[worst] > tolerance:
        return False, f"{figures}: {names[worst]} beyond the tolerance"
    if any(left == 0 or right == 0 for left, right in ends):
        return False, f"{figures}: row end without a dummy"
    return True, figures


def main():
    parser = argparse.ArgumentParser(description="common centroid and end dummies of a matched pair or array")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("--nets", nargs=2)
    parser.add_argument("--groups", nargs="+", metavar="DRAIN:SOURCE")
    parser.add_argument("--gate", help="gate net of every group")
    parser.add_argument("--tolerance", type=float, default=0.01, help="um")
    args = parser.parse_args()

    groups = None
    if args.groups is not None:
        try:
            groups = parse_groups(args.groups)
            if args.gate is None:
                raise ValueError("group mode needs --gate")
            if args.nets is not None:
                raise ValueError("--nets and --groups are two modes")
        except ValueError as problem:
            print(f"centroid {args.cell}: FAIL {problem}")
            return 2
    elif args.gate is not None:
        print(f"centroid {args.cell}: FAIL --gate needs --groups")
        return 2

    try:
        cell = stack.Cell(args.gds, args.cell)
    except stack.Unusable as problem:
        print(f"centroid {args.cell}: FAIL {problem}")
        return 2
    if groups is None:
        passed, figures = check(cell, args.nets or ["P", "N"], args.tolerance)
    else:
        passed, figures = check_groups(cell, args.gate, groups, args.tolerance)
    print(f"centroid {args.cell}: {'PASS' if passed else 'FAIL'} {figures}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
