"""lougyr crossings: the bandpass on SKY130 at the corners where the transistors and the passives pull apart, with
the models loaded from the kit's libs.tech/ngspice pieces, which keep res_xhigh_po's temperature coefficient, and
from libs.tech/combined as signoff loads them."""

import argparse
import concurrent.futures
import csv
import dataclasses
import math
import os
import sys
import tomllib
from pathlib import Path

from . import kits, sizing, spice
from .benches import filter as bench
from .benches.measure import BenchError, need, values
from .circuits.gyrator import gyrator_bpf
from .devices import Devices
from .hdl import h
from .netlist import spice as netlist_text

WORK = Path("build/crossings")
GENERATED = "written by python -m lougyr.crossings (lougyr/crossings.py)"
LIMITS = Path(__file__).resolve().parents[1] / "signoff/bpf_sky130.limits.toml"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")  # the sections of sky130.lib.spice
PASSIVES = ("typical", "low", "high")
LIBRARIES = ("ngspice", "combined")
FIELDS = ("corner", "library", "f0", "q", "l_error", "idd", "r_unit", "c_unit")
PROBE = 0.01  # V across the unit resistor
PROBE_FREQUENCY = 1e5


class CrossingError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    supply: float  # of the kit's nominal
    passives: str


CORNERS = (
    Corner("tt_27", "tt", 27, 1.0, "typical"),
    Corner("slow_cold", "ss", -40, 1.0, "low"),
    Corner("fast_hot_low", "ff", 85, 0.9, "high"),
    Corner("slow_cold_slow_rc", "ss", -40, 1.0, "high"),
    Corner("fast_hot_low_fast_rc", "ff", 85, 0.9, "low"),
)
TYPICAL = "tt_27"
# the passive-corner f0 cases, slow passives at -40 C and fast ones at 85 C
LOW_CASE, HIGH_CASE = "slow_cold_slow_rc", "fast_hot_low_fast_rc"


def pieces(library, process, passives):
    """(parameters, files) of a section of the library's sky130.lib.spice, with the passives swapped in."""
    if library not in LIBRARIES:
        raise CrossingError(f"library {library!r} is not one of {', '.join(LIBRARIES)}")
    if process not in PROCESSES:
        raise CrossingError(f"process {process!r} is not one of {', '.join(PROCESSES)}")
    if passives not in PASSIVES:
        raise CrossingError(f"passives {passives!r} is not one of {', '.join(PASSIVES)}")
    rc = f"res_{passives}__cap_{passives}"
    if library == "ngspice":
        files = [f"corners/{process}.spice", f"r+c/{rc}.spice", f"r+c/{rc}__lin.spice", f"corners/{process}/specialized_cells.spice"]
        return ["mc_mm_switch=0", "mc_pr_switch=0"], files

    # the combined library's parameter files call typical nom
    level = "nom" if passives == "typical" else passives
    models = [f"continuous/models_{part}.spice" for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{level}.spice",
             f"continuous/parameters_cap_{level}.spice", *models, f"corners/{process}.spice",
             f"corners/{process}/specialized_cells.spice", f"rescap/{rc}.spice", f"rescap/{rc}__lin.spice"]
    parameters = ["MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1", "process_mc_factor=1", "mismatch_factor=1"]
    return parameters, files


def header(kit, corner, library="ngspice"):
    """Lines that load the models, temperature and supply of a Corner."""
    if kit.name != "sky130":
        raise CrossingError(f"the crossing headers are built from SKY130's libraries, not {kit.name}'s")
    parameters, files = pieces(library, corner.process, corner.passives)
    folder = kit.check_installed() / "libs.tech" / library
    missing = [name for name in files if not (folder / name).is_file()]
    if missing:
        raise CrossingError(f"{folder} lacks {', '.join(missing)}")
    return [*(f".param {parameter}" for parameter in parameters), *(f".include {folder / name}" for name in files),
            f".temp {corner.temp:g}", ".option reltol=1e-4", f".param vdd={kit.vdd * corner.supply:.6g}"]


def write_header(kit, corner, folder, library="ngspice"):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "header.spice"
    path.write_text("\n".join(header(kit, corner, library)) + "\n")
    return path


def units(kit, design):
    """A cell of one unit resistor and one unit capacitor of the design."""
    devices = Devices(kit.name)
    module = h.Module(name="units")
    for port in ("R", "C", "VSS"):
        setattr(module, port, h.Port(name=port))
    module.r = devices.resistor(design.passives.res_width, design.passives.unit_length)(p=module.R, n=module.VSS, b=module.VSS)
    module.c = devices.capacitor(design.passives.cap_side)(p=module.C, n=module.VSS)
    return netlist_text(module)


def units_deck(header_path, cells):
    body = ["xu r c 0 units", f"vr r 0 dc {PROBE:g}", "vc c 0 dc 0 ac 1"]
    control = ["op", "print i(vr)", f"ac lin 1 {PROBE_FREQUENCY:g} {PROBE_FREQUENCY:g}", "let ci = imag(i(vc))", "print ci"]
    return bench.deck("* unit resistor and capacitor", header_path, cells, body, control)


def read_units(text):
    """{r_unit in kOhm, c_unit in pF} from a units deck's output."""
    table = values(text)
    current, charge = abs(need(table, "i(vr)")), abs(need(table, "ci"))
    if current == 0 or charge == 0:
        raise BenchError("the unit resistor or capacitor carries no current")
    return {"r_unit": PROBE / current * 1e-3, "c_unit": charge / (2 * math.pi * PROBE_FREQUENCY) * 1e12}


BENCHES = {"ac": ("f0", "q"), "zin": ("l_error",), "supply": ("idd",)}


def corner_figures(kit, design, corner, library, folder, benches=tuple(BENCHES)):
    """{figure: value} of one Corner under one library: the filter's benches as signoff runs them, and the unit
    devices."""
    folder = Path(folder).resolve()
    header_path = write_header(kit, corner, folder, library)
    netlist = folder / "bpf.spice"
    netlist.write_text(netlist_text(gyrator_bpf(kit.name, design)))
    found = {}
    for name in benches:
        figures, _ = bench.measure(kit, name, folder / name, header_path, netlist)
        found |= {figure: figures[figure] for figure in BENCHES[name]}
    (folder / "units.spice").write_text(units(kit, design))
    log = spice.run(kit, units_deck(header_path, folder / "units.spice"), folder / "units", "units")
    return found | read_units(log)


def simulate(kit, design, cases, work=WORK, workers=None, benches=tuple(BENCHES)):
    """{(corner name, library): figures} of (Corner, library) cases, side by side on workers threads."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers or os.cpu_count() or 1) as pool:
        futures = {(corner.name, library): pool.submit(corner_figures, kit, design, corner, library,
                                                       Path(work) / library / corner.name, benches)
                   for corner, library in cases}
    return {key: future.result() for key, future in futures.items()}


def limits(path=LIMITS):
    """(least, most) f0 in MHz of the locked specification."""
    rows = [row for row in tomllib.loads(Path(path).read_text()).get("spec", []) if row.get("name") == "f0"]
    if len(rows) != 1 or "min" not in rows[0] or "max" not in rows[0]:
        raise CrossingError(f"{path} has no f0 row with min and max")
    return rows[0]["min"], rows[0]["max"]


def nominal_range(f0, least, most):
    """The nominal f0 that the passive-corner cases allow, from {corner: f0} in any one unit.

    r_low and r_high are the slow-passive cold and fast-passive hot f0 over the typical one. The low limit needs a
    nominal of at least least / r_low, and the high limit at most most / r_high.
    """
    for name in (TYPICAL, LOW_CASE, HIGH_CASE):
        if name not in f0:
            raise CrossingError(f"no f0 at {name}")
        if not (math.isfinite(f0[name]) and f0[name] > 0):
            raise CrossingError(f"f0 at {name} is {f0[name]!r}, not a positive number")
    low, high = f0[LOW_CASE] / f0[TYPICAL], f0[HIGH_CASE] / f0[TYPICAL]
    return {"r_low": low, "r_high": high, "least": least / low, "most": most / high, "met": least / low <= most / high}


def rc_ratio(figures, typical):
    """f0 over the typical corner's as 1/(R C) of the unit devices predicts it."""
    return typical["r_unit"] * typical["c_unit"] / (figures["r_unit"] * figures["c_unit"])


def write_csv(found, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as stream:
        stream.write(f"# {GENERATED}; f0 in MHz, l_error in %, idd in uA, r_unit in kOhm, c_unit in pF\n")
        table = csv.writer(stream)
        table.writerow(FIELDS)
        for (corner, library), figures in found.items():
            table.writerow([corner, library, *(f"{figures[name]:.6g}" for name in FIELDS[2:])])
    return path


def read_csv(path):
    """{(corner, library): figures} of a CSV that write_csv wrote."""
    found = {}
    with open(path, newline="") as stream:
        reader = csv.DictReader(line for line in stream if not line.startswith("#"))
        if tuple(reader.fieldnames or ()) != FIELDS:
            raise CrossingError(f"{path} has the columns {reader.fieldnames}, not {', '.join(FIELDS)}")
        for line in reader:
            key = (line["corner"], line["library"])
            if key in found:
                raise CrossingError(f"{path} has {key[0]} of {key[1]} twice")
            found[key] = {name: float(line[name]) for name in FIELDS[2:]}
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lougyr.crossings")
    parser.add_argument("--work", default=str(WORK), help="folder of the runs")
    parser.add_argument("--out", default=str(WORK / "crossings_sky130.csv"), help="CSV of the figures")
    parser.add_argument("--workers", type=int, help="ngspice runs at once (default: one a core)")
    args = parser.parse_args(argv)
    kit = kits.kit("sky130")
    try:
        design = sizing.design_target(kit.name)
        found = simulate(kit, design, [(corner, library) for library in LIBRARIES for corner in CORNERS], args.work,
                         args.workers)
        least, most = limits()
    except (CrossingError, BenchError, spice.SpiceError, sizing.SizingError, kits.KitError, OSError) as error:
        print(f"lougyr crossings: {error}", file=sys.stderr)
        return 1
    path = write_csv(found, args.out)
    for library in LIBRARIES:
        typical = found[(TYPICAL, library)]
        for corner in CORNERS:
            figures = found[(corner.name, library)]
            print(f"{library} {corner.name}: f0 {figures['f0']:.4f} MHz, q {figures['q']:.3f}, l_error {figures['l_error']:.2f} %, "
                  f"idd {figures['idd']:.2f} uA; f0 ratio {figures['f0'] / typical['f0']:.4f} against 1/(R C) "
                  f"{rc_ratio(figures, typical):.4f}")
        window = nominal_range({corner.name: found[(corner.name, library)]["f0"] for corner in CORNERS}, least, most)
        print(f"{library}: r_low {window['r_low']:.4f}, r_high {window['r_high']:.4f}; nominal f0 from "
              f"{window['least']:.4f} to {window['most']:.4f} MHz" + ("" if window["met"] else ", which is empty"))
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
