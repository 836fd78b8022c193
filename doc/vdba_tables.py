"""Types out the figure and headroom tables of doc/vdba.rst from signoff's run folders.

    python doc/vdba_tables.py figures sky130      after signoff run signoff/bpf_sky130.toml
    python doc/vdba_tables.py headroom sky130     after signoff sim signoff/bpf_sky130.toml vdba --schematic
    python doc/vdba_tables.py room sg13g2         after the same sim, the room that the stack at Z leaves

headroom and room take the sim's folder as a third argument where it was run with --out.
"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lougyr.benches.measure import values  # noqa: E402

CORNERS = ["tt_m40", "tt_27", "tt_85", "ss_m40", "ss_27", "ss_85", "ff_m40", "ff_27", "ff_85"]
VCM_POINTS = {"sky130": ("0.344", "0.456"), "sg13g2": ("0.294", "0.406")}
CHAIN = [("xmpt", "tail, from VDD"), ("xmp2_0", "input pair (N side)"), ("xmn2", "folded sink"),
         ("xmnc2", "nfet cascode at Z"), ("xmpc2", "pfet cascode at Z"), ("xmpm2", "pfet mirror"),
         ("xmnf1", "follower, Z to W"), ("xmnf2", "shunt at W"), ("xmpf", "follower source into X1"),
         ("xmnls", "level shifter")]
BOOSTED = [("xmpbt2", "booster tail"), ("xmpba2", "booster input"), ("xmnbo2", "booster output"),
           ("xmnfc", "follower cascode"), ("xmpbs", "bootstrap follower"), ("xmpbsi", "bootstrap source")]


def table(rows):
    widths = [max(len(row[index]) for row in rows) for index in range(len(rows[0]))]
    rule = "  ".join("=" * width for width in widths)
    line = lambda row: "  ".join(word.ljust(width) for word, width in zip(row, widths)).rstrip()
    return "\n".join([rule, line(rows[0]), rule, *map(line, rows[1:]), rule])


def figures(kit):
    base = ROOT / f"build/signoff/bpf_{kit}/spec/vdba"

    def read(folder):
        text = (base / folder / "command.log").read_text()
        return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}

    boosted = kit == "sg13g2"
    rows = [["corner", "A0", "gm (uS)", "rout (Ohm)", "gain", "ringing", "W - Z (mV)", "idd (uA)",
             "margin (mV)", "swing (mV)", "VCM (mV)", "drift (mV)", *(["PM (deg)"] if boosted else [])]]
    for corner in CORNERS:
        found = read(corner)
        swing = min(read(f"{corner}_wshift_{shift}")["margin"] for shift in ("-0.15", "0.15"))
        level = min(read(f"{corner}_vcm_{vcm}")["margin"] for vcm in VCM_POINTS[kit])
        rows.append([corner, f"{found['a0']:.0f}", f"{found['gm']:.1f}", f"{found['rout']:.0f}",
                     f"{found['buffer_gain']:.3f}", f"{found['ringing']:.2f}", f"{found['shift']:.0f}",
                     f"{found['idd']:.1f}", f"{found['margin']:.0f}", f"{swing:.0f}", f"{level:.0f}",
                     f"{found['z_drift']:.3g}", *([f"{found['booster_pm']:.0f}"] if boosted else [])])
    return table(rows)


def sim_folder(kit, folder=None):
    return Path(folder).resolve() if folder else ROOT / f"build/signoff/bpf_{kit}.sim.vdba"


def headroom(kit, folder=None):
    saturation = "vdsat" if kit == "sky130" else "vdss"
    found = {corner: values((sim_folder(kit, folder) / f"spec/vdba/{corner}/vdba_char.log").read_text())
             for corner in ("ss_m40", "ff_85")}

    def device(corner, name, quantity):
        matches = [value for key, value in found[corner].items() if re.match(rf"@[mn]\.xa\.{name}\.\w+\[{quantity}\]$", key)]
        if len(matches) != 1:
            raise SystemExit(f"{name} {quantity} is not in the {corner} log")
        return abs(matches[0])

    rows = [["device", "role", "ss_m40 Vds / Vdsat (V)", "ff_85 Vds / Vdsat (V)"],
            ["Z", "node", *(f"{found[corner]['v(za)']:.3f}" for corner in found)],
            ["W", "node", *(f"{found[corner]['v(wa)']:.3f}" for corner in found)]]
    for name, role in CHAIN + (BOOSTED if kit == "sg13g2" else []):
        rows.append([name, role, *(f"{device(corner, name, 'vds'):.3f} / {device(corner, name, saturation):.3f}" for corner in found)])
    return table(rows)


def room(kit, folder=None, corners=("ff_85", "ss_85", "tt_85", "tt_27", "ff_m40"), swing=0.3, margin=0.05):
    saturation = "vdsat" if kit == "sky130" else "vdss"
    rows = [["corner", "Vdsat sum (V)", "room for Z (mV)", "needed (mV)"]]
    for corner in corners:
        found = values((sim_folder(kit, folder) / f"spec/vdba/{corner}/vdba_char.log").read_text())
        total = 0.0
        for name in ("xmn2", "xmnc2", "xmpc2", "xmpm2"):
            matches = [value for key, value in found.items() if re.match(rf"@[mn]\.xa\.{name}\.\w+\[{saturation}\]$", key)]
            if len(matches) != 1:
                raise SystemExit(f"{name} {saturation} is not in the {corner} log")
            total += abs(matches[0])
        vdd = {"sky130": 1.8, "sg13g2": 1.2}[kit]
        rows.append([corner, f"{total:.3f}", f"{(vdd - total - 4 * margin) * 1e3:.0f}", f"{swing * 1e3:.0f}"])
    return table(rows)


if __name__ == "__main__":
    if (len(sys.argv) not in (3, 4) or sys.argv[1] not in ("figures", "headroom", "room") or sys.argv[2] not in VCM_POINTS
            or (len(sys.argv) == 4 and sys.argv[1] == "figures")):
        raise SystemExit("usage: vdba_tables.py figures|headroom|room sky130|sg13g2 [sim folder]")
    print({"figures": figures, "headroom": headroom, "room": room}[sys.argv[1]](*sys.argv[2:]))
