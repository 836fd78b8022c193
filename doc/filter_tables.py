"""Types out the result tables of doc/filter.rst from signoff's run folders.

    python doc/filter_tables.py results sky130     after signoff run signoff/bpf_sky130.toml
    python doc/filter_tables.py extremes           after both signoff runs, least and greatest of each row
"""

import csv
import sys

from duty_cycle_tables import read as read_log
from vdba_tables import CORNERS, ROOT, table

KITS = ("sky130", "sg13g2")
ROWS = [("f0", "f0 (MHz)", 3), ("q", "q", 2), ("q_mismatch", "q_mismatch", 2), ("supply_current", "supply_current (uA)", 1),
        ("inductance_error", "inductance_error (%)", 2), ("f0_in_offset", "f0_in_offset (MHz)", 3),
        ("q_in_offset", "q_in_offset", 2), ("l_error_mismatch", "l_error_mismatch (%)", 2)]


def read(kit, bench, corner):
    return read_log(kit, bench, corner)[1]


def results(kit):
    rows = [["corner", "f0 (MHz)", "q", "l_error (%)", "gm_r", "idd (uA)", "ibias (uA)"]]
    for corner in CORNERS:
        ac, zin, supply = (read(kit, bench, corner) for bench in ("ac", "zin", "supply"))
        rows.append([corner, f"{ac['f0']:.3f}", f"{ac['q']:.2f}", f"{zin['l_error']:.2f}", f"{zin['gm_r']:.3f}",
                     f"{supply['idd']:.1f}", f"{supply['ibias']:.2f}"])
    return table(rows)


def extremes():
    found = {}
    for kit in KITS:
        with open(ROOT / f"build/signoff/bpf_{kit}/spec/values.csv") as file:
            for line in csv.DictReader(file):
                found.setdefault((kit, line["row"]), []).append((float(line["value"]), line["where"]))
    rows = [["row", "SKY130 least", "SKY130 greatest", "SG13G2 least", "SG13G2 greatest"]]
    for row, label, digits in ROWS:
        cells = []
        for kit in KITS:
            points = found[(kit, row)]
            for value, where in (min(points), max(points)):
                place = "" if "sample" in where else " " + where.split()[0]
                cells.append(f"{value:.{digits}f}{place}")
        rows.append([label, *cells])
    return table(rows)


if __name__ == "__main__":
    if sys.argv[1:2] == ["extremes"] and len(sys.argv) == 2:
        print(extremes())
    elif len(sys.argv) == 3 and sys.argv[1] == "results" and sys.argv[2] in KITS:
        print(results(sys.argv[2]))
    else:
        raise SystemExit("usage: filter_tables.py results sky130|sg13g2, or filter_tables.py extremes")
