"""Types out the tables of doc/temperature.rst from the CSV files of lougyr study temperature in doc/study.

    python doc/temperature_tables.py drift          f0 at 27 C, its least and greatest and the drift, every sweep
    python doc/temperature_tables.py sweep sky130 combined   f0 and Q of one library at every 15 C, 27 C and 85 C
    python doc/temperature_tables.py resistor       the unit resistor at -40, 27, 85 and 125 C
    python doc/temperature_tables.py check sky130   the rows at -40 and 85 C from the library with the coefficient
"""

import sys
from pathlib import Path

from vdba_tables import ROOT, table

sys.path.insert(0, str(ROOT))

from lougyr import study  # noqa: E402
from lougyr.benches import temperature  # noqa: E402

KITS = ("sky130", "sg13g2")
FOLDER = ROOT / "doc/study"
NAMES = {"combined": "combined", "coefficient": "sky130.lib.spice", "kit": "kit's own"}
SHOWN = sorted({*range(-40, 126, 15), 27, 85, 125})


def read(kit):
    return study.read_csv(FOLDER / f"temperature_{kit}.csv")


def sweeps(rows):
    """{(library, process): {temperature: (f0 in MHz, q)}}"""
    found = {}
    for row in rows:
        if row["kind"] == "sweep":
            point = found.setdefault((row["library"], row["corner"]), {}).setdefault(float(row["temperature"]), {})
            point[row["name"]] = float(row["value"])
    return {key: {temp: (point["f0"], point["q"]) for temp, point in points.items()} for key, points in found.items()}


def drift():
    lines = [["kit", "library", "process", "f0 at 27 C (MHz)", "least f0", "greatest f0", "f0_drift (%)", "at (C)",
              "least Q", "greatest Q"]]
    for kit in KITS:
        for (library, process), points in sweeps(read(kit)).items():
            worst, at = temperature.drift(points)
            f0s, qs = [f0 for f0, _ in points.values()], [q for _, q in points.values()]
            lines.append([kit, NAMES[library], process, f"{points[27.0][0]:.4f}", f"{min(f0s):.4f}", f"{max(f0s):.4f}",
                          f"{worst:.2f}", f"{at:g}", f"{min(qs):.3f}", f"{max(qs):.3f}"])
    return table(lines)


def sweep(kit, library):
    found = {key: points for key, points in sweeps(read(kit)).items() if key[0] == library}
    if not found:
        raise SystemExit(f"doc/study/temperature_{kit}.csv has no sweep of the {library} library")
    keys = list(found)
    lines = [["T (C)", *(f"{process} {name}" for _, process in keys for name in ("f0 (MHz)", "Q"))]]
    for temp in SHOWN:
        lines.append([f"{temp:g}", *(f"{value:.4f}" if index == 0 else f"{value:.3f}"
                                     for key in keys for index, value in enumerate(found[key][float(temp)]))])
    return table(lines)


def resistor():
    lines = [["kit", "library", "corner", "-40 C (kOhm)", "27 C", "85 C", "125 C", "-40 C / 27 C", "85 C / 27 C"]]
    for kit in KITS:
        found = {}
        for row in read(kit):
            if row["kind"] == "resistor":
                found.setdefault((row["library"], row["corner"]), {})[float(row["temperature"])] = float(row["value"])
        for (library, corner), points in found.items():
            lines.append([kit, NAMES[library], corner, *(f"{points[temp]:.3f}" for temp in (-40.0, 27.0, 85.0, 125.0)),
                          f"{points[-40.0] / points[27.0]:.4f}", f"{points[85.0] / points[27.0]:.4f}"])
    return table(lines)


def check(kit):
    rows = read(kit)
    found = {}
    for row in rows:
        if row["kind"] == "check":
            found.setdefault(row["corner"], {})[row["name"]] = float(row["value"])
    combined = sweeps(rows).get
    lines = [["corner", "f0 (MHz)", "q", "supply_current (uA)", "inductance_error (%)", "rows"]]
    if kit == "sky130":
        lines[0].insert(2, "f0, combined")
    for corner, figures in found.items():
        cells, verdicts = [], []
        for bench, figure, row, least, most in study.ROWS:
            value = figures[f"{bench}.{figure}"]
            cells.append(f"{value:.4g}")
            verdicts.append(study.verdict(value, least, most))
        if kit == "sky130":
            process, temp = corner.split("_")
            cells.insert(1, f"{combined(('combined', process))[float(temp.replace('m', '-'))][0]:.4g}")
        failed = [f"{row} {verdict}" for (_, _, row, _, _), verdict in zip(study.ROWS, verdicts) if verdict != "met"]
        lines.append([corner, *cells, ", ".join(failed) or "met"])
    return table(lines)


if __name__ == "__main__":
    arguments = sys.argv[1:]
    if arguments in (["drift"], ["resistor"]):
        print(drift() if arguments == ["drift"] else resistor())
    elif len(arguments) == 3 and arguments[0] == "sweep" and arguments[1] in KITS:
        print(sweep(arguments[1], arguments[2]))
    elif len(arguments) == 2 and arguments[0] == "check" and arguments[1] in KITS:
        print(check(arguments[1]))
    else:
        raise SystemExit("usage: temperature_tables.py drift | resistor | sweep KIT LIBRARY | check KIT")
