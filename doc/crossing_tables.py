"""Types out the crossing study's tables from signoff's sim folders and the CSV of lougyr crossings.

    python doc/crossing_tables.py signoff sky130     after signoff sim signoff/crossings_sky130.toml ac, zin and supply --schematic
    python doc/crossing_tables.py own                the SKY130 run with the coefficient, from doc/study/crossings_sky130.csv
    python doc/crossing_tables.py passives           the same run, f0 over tt_27's against 1/(R C) of the unit devices
    python doc/crossing_tables.py nominal            after all three, the nominal f0 that the passive-corner cases allow

own, passives and nominal take the CSV as a further argument where lougyr crossings was run with --out.
"""

import csv
import sys

from vdba_tables import ROOT, table

from lougyr import crossings

KITS = ("sky130", "sg13g2")
CSV = ROOT / "doc/study/crossings_sky130.csv"
# (row of values.csv, bench, heading, digits)
FIGURES = [("f0", "ac", "f0 (MHz)", 4), ("q", "ac", "q", 3), ("inductance_error", "zin", "l_error (%)", 2),
           ("supply_current", "supply", "idd (uA)", 2)]
NAMES = {"f0": "f0", "q": "q", "inductance_error": "l_error", "supply_current": "idd"}


def described(corner):
    supply = "nominal" if corner.supply == 1 else f"{corner.supply:.0%}"
    passives = {"typical": "typical", "low": "fast", "high": "slow"}[corner.passives]
    return f"{corner.process}, {corner.temp:g} C, {supply} supply, {passives} passives"


def signoff_values(kit):
    """{corner: {f0, q, l_error, idd}} of the three sims of signoff/crossings_KIT.toml."""
    found = {}
    for row, bench, _, _ in FIGURES:
        path = ROOT / f"build/signoff/crossings_{kit}.sim.{bench}/spec/values.csv"
        with open(path, newline="") as stream:
            for line in csv.DictReader(stream):
                if line["row"] == row:
                    found.setdefault(line["where"], {})[NAMES[row]] = float(line["value"])
    for corner in crossings.CORNERS:
        if sorted(found.get(corner.name, {})) != sorted(NAMES.values()):
            raise SystemExit(f"the {kit} sims lack figures at {corner.name}")
    return found


def own_values(path=CSV, library="ngspice"):
    found = {corner: figures for (corner, other), figures in crossings.read_csv(path).items() if other == library}
    for corner in crossings.CORNERS:
        if corner.name not in found:
            raise SystemExit(f"{path} has no {library} row at {corner.name}")
    return found


def figures_table(found):
    rows = [["corner", "conditions", *(heading for _, _, heading, _ in FIGURES)]]
    for corner in crossings.CORNERS:
        figures = found[corner.name]
        rows.append([corner.name, described(corner),
                     *(f"{figures[NAMES[row]]:.{digits}f}" for row, _, _, digits in FIGURES)])
    return table(rows)


def passives(path=CSV):
    rows = [["corner", "library", "R unit (kOhm)", "C unit (pF)", "f0 ratio", "1/(R C) ratio", "f0 over 1/(R C)"]]
    for library in crossings.LIBRARIES:
        found = own_values(path, library)
        typical = found[crossings.TYPICAL]
        for corner in crossings.CORNERS[1:]:
            figures = found[corner.name]
            ratio, predicted = figures["f0"] / typical["f0"], crossings.rc_ratio(figures, typical)
            rows.append([corner.name, library, f"{figures['r_unit']:.3f}", f"{figures['c_unit']:.4f}", f"{ratio:.4f}",
                         f"{predicted:.4f}", f"{ratio / predicted:.4f}"])
    return table(rows)


def nominal(path=CSV):
    least, most = crossings.limits()
    cases = [("SKY130 with the coefficient", own_values(path)), ("SKY130 as signoff runs it", signoff_values("sky130")),
             ("SG13G2", signoff_values("sg13g2"))]
    rows = [["case", "f0 tt_27 (MHz)", "r_low", "r_high", "least nominal (MHz)", "most nominal (MHz)"]]
    for label, found in cases:
        window = crossings.nominal_range({name: figures["f0"] for name, figures in found.items()}, least, most)
        rows.append([label, f"{found[crossings.TYPICAL]['f0']:.4f}", f"{window['r_low']:.4f}", f"{window['r_high']:.4f}",
                     f"{window['least']:.4f}", f"{window['most']:.4f}"])
    return table(rows)


if __name__ == "__main__":
    arguments = sys.argv[1:]
    if len(arguments) == 2 and arguments[0] == "signoff" and arguments[1] in KITS:
        print(figures_table(signoff_values(arguments[1])))
    elif 1 <= len(arguments) <= 2 and arguments[0] in ("own", "passives", "nominal"):
        path = arguments[1] if len(arguments) == 2 else CSV
        print({"own": lambda: figures_table(own_values(path)), "passives": lambda: passives(path),
               "nominal": lambda: nominal(path)}[arguments[0]]())
    else:
        raise SystemExit("usage: crossing_tables.py signoff sky130|sg13g2, or crossing_tables.py own|passives|nominal [CSV]")
