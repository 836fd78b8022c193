"""Types out the result tables of doc/duty_cycle.rst from signoff's run folders.

    python doc/duty_cycle_tables.py enable sky130     after signoff run signoff/bpf_sky130.toml
    python doc/duty_cycle_tables.py cases sky130      the same run, each kind of enable at one corner
    python doc/duty_cycle_tables.py standby sky130    after signoff sim signoff/bpf_sky130.toml standby --schematic
"""

import re
import sys
from pathlib import Path

from vdba_tables import CORNERS, ROOT, table

KITS = ("sky130", "sg13g2")


def read(kit, bench, corner, run=""):
    text = (ROOT / f"build/signoff/bpf_{kit}{run}/spec/{bench}/{corner}/command.log").read_text()
    return text, {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


def enable(kit):
    rows = [["corner", "bias (us)", "output (us)", "window (us)", "shortest (us)", "slew share", "peak (uA)",
             "VCM sink (uA)", "ramp peak (uA)"]]
    for corner in CORNERS:
        _, found = read(kit, "enable", corner)
        rows.append([corner, f"{found['bias_settle']:.2f}", f"{found['out_settle']:.2f}", f"{found['fs_window']:.2f}",
                     f"{found['fs_window_least']:.2f}", f"{found['fs_slew_share']:.2f}", f"{found['fs_idd_peak']:.1f}",
                     f"{found['vcm_sink']:.1f}", f"{found['ramp_idd_peak']:.1f}"])
    return table(rows)


def cases(kit, corner="ss_m40"):
    text, _ = read(kit, "enable", corner)
    rows = [["enable", "bias (us)", "output (us)", "window (us)", "Z arrives (us)", "slew share", "peak (uA)"]]
    for name, rest in re.findall(r"(?m)^\* (\w+): (.*)$", text):
        found = {key: float(value) for key, value in re.findall(r"(\w+) (\S+?)(?:,|$)", rest)}
        rows.append([name, f"{found['bias_settle']:.2f}", f"{found['out_settle']:.2f}", f"{found['window']:.2f}",
                     f"{found['z_arrival']:.2f}", f"{found['slew_share']:.2f}", f"{found['idd_peak']:.1f}"])
    return table(rows)


def standby(kit):
    rows = [["corner", "ipd (nA)", "from VDD (nA)", "from VCM (nA)"]]
    for corner in ("tt_27", "ss_27", "ff_27"):
        _, found = read(kit, "standby", corner, ".sim.standby")
        rows.append([corner, f"{found['ipd']:.3g}", f"{found['ipd_vdd']:.3g}", f"{found['ipd_vcm']:.3g}"])
    return table(rows)


if __name__ == "__main__":
    if len(sys.argv) != 3 or sys.argv[1] not in ("enable", "cases", "standby") or sys.argv[2] not in KITS:
        raise SystemExit("usage: duty_cycle_tables.py enable|cases|standby sky130|sg13g2")
    print({"enable": enable, "cases": cases, "standby": standby}[sys.argv[1]](sys.argv[2]))
