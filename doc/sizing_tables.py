"""Types out the result tables of doc/sizing.rst.

    python doc/sizing_tables.py design       after make (lougyr size at the design target)
    python doc/sizing_tables.py devices
    python doc/sizing_tables.py published
    python doc/sizing_tables.py rows BEFORE AFTER     two signoff report.json files of one configuration
    python doc/sizing_tables.py targets FOLDER...     projects where lougyr size wrote build/netlists at a target
                                                      and signoff sim ran the ac bench on the schematic
    python doc/sizing_tables.py edges FOLDER...       projects where lougyr size wrote build/netlists at a target
"""

import json
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "doc"))

from lougyr import equations  # noqa: E402
from vdba_tables import table  # noqa: E402

KITS = ("sky130", "sg13g2")
ROWS = [
    ("gm (uS)", lambda d: d["gm"] * 1e6, ".4g"),
    ("gm R", lambda d: d["gm_r"], ".4g"),
    ("R (kOhm)", lambda d: d["r"] / 1e3, ".4g"),
    ("L (mH)", lambda d: d["inductance"] * 1e3, ".4g"),
    ("C1 = C2 (pF)", lambda d: d["c1"] * 1e12, ".4g"),
    ("CF drawn (pF)", lambda d: d["cf"] * 1e12, ".4g"),
    ("CF target less CF drawn (pF)", lambda d: d["cz_effective"] * 1e12, ".3g"),
    ("RF (kOhm)", lambda d: d["rf"] / 1e3, ".4g"),
    ("RF without parasitics (kOhm)", lambda d: d["rf_plain"] / 1e3, ".4g"),
    ("CC (pF)", lambda d: d["cc"] * 1e12, ".4g"),
    ("RB (kOhm)", lambda d: d["rb"] / 1e3, ".4g"),
    ("RDC (MOhm)", lambda d: d["rdc"] / 1e6, ".3g"),
    ("f0 uncompensated (MHz)", lambda d: d["plain"][0] / 1e6, ".4g"),
    ("Q uncompensated", lambda d: d["plain"][1], ".4g"),
    ("L error at f0/10 from RDC (%)", lambda d: d["rdc_error"] * 100, ".3g"),
    ("pair gm/ID (S/A)", lambda d: d["pair_gm_id"], ".3g"),
    ("IBIAS, pair a side (uA)", lambda d: d["ibias"] * 1e6, ".4g"),
    ("folded branch (uA)", lambda d: d["branch"] * 1e6, ".4g"),
    ("follower (uA)", lambda d: d["follower"] * 1e6, ".4g"),
    ("vdba (uA)", lambda d: d["vdba_current"] * 1e6, ".4g"),
    ("bias reference (uA)", lambda d: d["bias_current"] * 1e6, ".4g"),
    ("supply, steady (uA)", lambda d: d["supply_current"] * 1e6, ".4g"),
    ("supply, fast-start window (uA)", lambda d: d["window_current"] * 1e6, ".4g"),
    ("supply at 85 C, steady (uA)", lambda d: d["supply_hot"] * 1e6, ".4g"),
    ("supply at 85 C, window settled (uA)", lambda d: d["window_hot"] * 1e6, ".4g"),
    ("supply at 85 C, window peak (uA)", lambda d: d["peak_hot"] * 1e6, ".4g"),
    ("ready after enable, tt 27 C (us)", lambda d: d["ready_typical"] * 1e6, ".3g"),
    ("ready after enable, ss -40 C (us)", lambda d: d["ready_longest"] * 1e6, ".3g"),
    ("f0 simulated, estimates (MHz)", lambda d: d["centring"]["f0"] / 1e6, ".4g"),
    ("Q simulated, estimates", lambda d: d["centring"]["q"], ".4g"),
    ("f0 simulated, bare (MHz)", lambda d: d["centring"]["f0_bare"] / 1e6, ".4g"),
    ("Q simulated, bare", lambda d: d["centring"]["q_bare"], ".4g"),
]


def load(kit):
    return json.loads((ROOT / f"build/netlists/{kit}/size.json").read_text())


def design():
    found = {kit: load(kit) for kit in KITS}
    rows = [["quantity", "SKY130", "SG13G2"]]
    rows += [[name, *(format(value(found[kit]), spec) for kit in KITS)] for name, value, spec in ROWS]
    return table(rows)


def devices():
    found = {kit: load(kit)["devices"] for kit in KITS}
    rows = [["device", "SKY130 W/L (um)", "SG13G2 W/L (um)"]]
    size = lambda kit, key: f"{found[kit][key]['w']:g} / {found[kit][key]['l']:g}" if key in found[kit] else "none"
    for key in dict.fromkeys([*found["sky130"], *found["sg13g2"]]):
        rows.append([key, *(size(kit, key) for kit in KITS)])
    return table(rows)


def published():
    found = equations.published_example()
    rows = [["figure", "equations", "published"],
            ["L (mH)", f"{found['inductance'] * 1e3:.4g}", f"{found['published_inductance'] * 1e3:.3g}"],
            ["f0 (kHz)", f"{found['f0'] / 1e3:.4g}", f"{found['published_f0'] / 1e3:.3g}"],
            ["Q", f"{found['q']:.4g}", f"{found['published_q']:.4g}"]]
    return table(rows)


def spread(report):
    """{item: 'least to greatest'} of the measured items of a signoff report, on the schematic or after extraction."""
    found = {}
    for item in json.loads(Path(report).read_text())["checks"]["spec"]["items"]:
        match = re.search(r"values from (\S+) to ([^,;\s]+)", item["text"])
        if "/" not in item["name"] and not match:
            # a row held on the schematic, whose figures are the next item's
            continue
        if not match:
            raise SystemExit(f"{report}: no spread in the item {item['name']}: {item['text']}")
        found[item["name"]] = f"{float(match[1]):.4g} to {float(match[2]):.4g}"
    return found


def rows(before, after):
    first, second = spread(before), spread(after)
    if set(first) != set(second):
        raise SystemExit(f"the reports hold other rows: {sorted(set(first) ^ set(second))}")
    return table([["row", "before", "after"], *([name, first[name], second[name]] for name in first)])


CORNERS = [f"{process}_{temp}" for process in ("tt", "ss", "ff") for temp in ("m40", "27", "85")]


def landed(folder):
    """(kit, size.json) of a project folder whose build/netlists holds one kit's sizing."""
    found = list(Path(folder).glob("build/netlists/*/size.json"))
    if len(found) != 1:
        raise SystemExit(f"{folder}: {len(found)} size reports, not one")
    return found[0].parent.name, json.loads(found[0].read_text())


def target_text(record):
    target = record["target"]
    return (f"{target['f0'] / 1e6:g} MHz, Q {target['q']:g}, {target['c1'] * 1e12:g} and "
            f"{target['cf'] * 1e12:g} pF")


def corner_figures(folder, kit):
    """{corner: (f0 in MHz, Q)} of the ac bench's run folders."""
    found = {}
    for corner in CORNERS:
        log = Path(folder) / f"build/signoff/bpf_{kit}.sim.ac/spec/ac/{corner}/command.log"
        table = dict(re.findall(r"(?m)^(\w+) = (\S+)$", log.read_text()))
        found[corner] = (float(table["f0"]), float(table["q"]))
    return found


def targets(*folders):
    rows = [["target", "kit", "estimates", "bare", "L error (%)", *CORNERS]]
    for folder in folders:
        kit, record = landed(folder)
        centring = record["centring"]
        figures = corner_figures(folder, kit)
        rows.append([target_text(record), kit, f"{centring['f0'] / 1e6:.4g}, {centring['q']:.4g}",
                     f"{centring['f0_bare'] / 1e6:.4g}, {centring['q_bare']:.4g}", f"{centring['l_error']:.2f}",
                     *(f"{figures[corner][0]:.4g}, {figures[corner][1]:.3g}" for corner in CORNERS)])
    # one column a row of the table, as the corners make it wide
    return table([list(column) for column in zip(*rows)])


def edges(*folders):
    rows = [["target", "kit", "f0, Q with estimates", "bare", "L error (%)", "85 C window (uA)", "ready (us)",
             "C2/gm, CC/C2"]]
    for folder in folders:
        kit, record = landed(folder)
        centring = record["centring"]
        rows.append([target_text(record), kit, f"{centring['f0'] / 1e6:.4g}, {centring['q']:.4g}",
                     f"{centring['f0_bare'] / 1e6:.4g}, {centring['q_bare']:.4g}", f"{centring['l_error']:.2f}",
                     f"{record['window_hot'] * 1e6:.3g}", f"{record['ready_longest'] * 1e6:.3g}",
                     f"{record['slew_ratio']:.2f}, {record['kick_ratio']:.2f}"])
    return table(rows)


if __name__ == "__main__":
    chosen = {"design": design, "devices": devices, "published": published, "rows": rows, "targets": targets,
              "edges": edges}
    if len(sys.argv) < 2 or sys.argv[1] not in chosen:
        raise SystemExit("usage: sizing_tables.py design|devices|published|rows")
    print(chosen[sys.argv[1]](*sys.argv[2:]))
