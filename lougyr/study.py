"""lougyr study temperature: f0 and Q of the bandpass from -40 to 125 C at tt, ss and ff, the unit resistor over
temperature, and the rows at -40 and 85 C from the library that applies the resistor's temperature coefficient.
lougyr study matching: each device's share of the input pair's gm spread over mismatch."""

import concurrent.futures
import csv
import io
import os
from pathlib import Path

from . import centre, kits, matching, sizing, spice
from .benches import filter as bench
from .benches import temperature
from .benches.measure import BenchError, need, values
from .devices import Devices
from .hdl import h
from .netlist import spice as netlist_text

WORK = Path("build/study")
OUT = Path("build/study")
GENERATED = "written by lougyr study temperature (lougyr/study.py)"
# combined: what signoff loads; coefficient: the kit's sky130.lib.spice, which applies res_xhigh_po's tc1 and tc2
LIBRARIES = {"sky130": ("combined", "coefficient"), "sg13g2": ("kit",)}
# the resistor corners of the crossing runs, beside typical
RESISTOR_CORNERS = {"sky130": ("typical",), "sg13g2": ("typical", "bcs", "wcs")}
CHECK_TEMPERATURES = (-40, 85)
CHECK_BENCHES = ("ac", "zin", "supply")
# the rows of the check, as (bench, figure, row, least, most)
ROWS = (("ac", "f0", "f0", 0.7, 1.4), ("ac", "q", "q", 1.4, 2.8), ("supply", "idd", "supply_current", None, 30.0),
        ("zin", "l_error", "inductance_error", None, 10.0))
FIELDS = ("kind", "library", "corner", "temperature", "name", "value")


class StudyError(Exception):
    pass


def coefficient(library):
    return library != "combined"


def header(kit, library, process="tt", temp=27, resistor="typical"):
    """Model lines, temperature, options and vdd of one run."""
    lines = centre.header(kit, process, temp, coefficient(library))
    if resistor == "typical":
        return lines
    if kit.name != "sg13g2":
        raise StudyError(f"{kit.name} has no resistor corner {resistor!r} in the study")
    typical = [line for line in lines if "cornerRES.lib" in line]
    if len(typical) != 1:
        raise StudyError("the header loads no cornerRES.lib section")
    return [line.replace(" res_typ", f" res_{resistor}") if line in typical else line for line in lines]


def resistor_cell(kit, design):
    """The design's unit resistor between ports A and B, its body on B."""
    module = h.Module(name="unit_resistor")
    for port in ("A", "B"):
        setattr(module, port, h.Port(name=port))
    module.r = Devices(kit.name).resistor(design.passives.res_width, design.passives.unit_length)(p=module.A, n=module.B,
                                                                                                   b=module.B)
    return netlist_text(module)


PROBE = 0.01  # V across the unit resistor


def resistor_deck(kit, lines, design, temperatures):
    control = [f"foreach temperature {' '.join(f'{value:g}' for value in temperatures)}", "option temp=$temperature", "op",
               f"echo {temperature.MARK} $temperature", f"let r = {-PROBE:g} / i(va)", "print r", "end"]
    return "\n".join(["* unit resistor over temperature", *lines, resistor_cell(kit, design), "xr a 0 unit_resistor",
                      f"va a 0 dc {PROBE:g}", ".control", *control, ".endc", ".end"]) + "\n"


def read_resistor(log, temperatures):
    """{temperature: Ohm} of a resistor run."""
    chunks = log.split(f"\n{temperature.MARK} ")[1:]
    found = {}
    for chunk in chunks:
        found[float(chunk.split()[0])] = need(values(chunk), "r")
    if list(found) != [float(value) for value in temperatures]:
        raise StudyError(f"the resistor run printed {len(found)} temperatures, not {len(temperatures)}")
    if any(value <= 0 for value in found.values()):
        raise StudyError("the resistor run read a resistance that is not positive")
    return found


def _sweep(kit, library, process, design, folder, temperatures):
    models, cells, _ = centre.prepared(kit, design, folder, process, coefficient=coefficient(library))
    found, _ = temperature.run(kit, folder, models, cells, design.target.f0, temperatures)
    return found


def _resistor(kit, library, corner, design, folder, temperatures):
    lines = header(kit, library, "tt", temperatures[0], corner)
    return read_resistor(spice.run(kit, resistor_deck(kit, lines, design, temperatures), folder, "resistor"), temperatures)


def _check(kit, library, process, temp, name, design, folder):
    models, cells, _ = centre.prepared(kit, design, folder, process, temp, coefficient(library))
    found, _ = bench.measure(kit, name, folder, models, cells)
    return found


def check_library(kit):
    """The library whose runs stand in for signoff's at -40 and 85 C: the one that applies the coefficient."""
    return LIBRARIES[kit.name][-1]


def jobs(kit, design, work, temperatures=temperature.TEMPERATURES):
    """{key: (function, arguments)} of every run of the study on one kit."""
    folder = Path(work).resolve() / kit.name
    found = {}
    for library in LIBRARIES[kit.name]:
        for process in kits.PROCESSES:
            found[("sweep", library, process)] = (_sweep, (kit, library, process, design, folder / f"sweep_{library}_{process}",
                                                           temperatures))
        for corner in RESISTOR_CORNERS[kit.name]:
            found[("resistor", library, corner)] = (_resistor, (kit, library, corner, design,
                                                                 folder / f"resistor_{library}_{corner}", temperatures))
    library = check_library(kit)
    for process in kits.PROCESSES:
        for temp in CHECK_TEMPERATURES:
            corner = kit.corner_name(process, temp)
            for name in CHECK_BENCHES:
                found[("check", library, corner, name)] = (_check, (kit, library, process, temp, name, design,
                                                                    folder / f"check_{corner}_{name}"))
    return found


def run(kit, work=WORK, workers=None, temperatures=temperature.TEMPERATURES):
    """{key: result} of every run of the study on one kit, side by side on workers threads."""
    design = sizing.design_target(kit.name)
    planned = jobs(kit, design, work, temperatures)
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers or os.cpu_count() or 1) as pool:
        futures = {key: pool.submit(function, *arguments) for key, (function, arguments) in planned.items()}
        concurrent.futures.wait(futures.values())
    failures = [f"{' '.join(key)}: {future.exception()}" for key, future in futures.items() if future.exception()]
    if failures:
        raise StudyError("; ".join(failures))
    return {key: future.result() for key, future in futures.items()}


def rows(found):
    """CSV rows of the study's results."""
    lines = []
    for key, result in found.items():
        kind, library, corner = key[:3]
        if kind == "sweep":
            for temp, (f0, q) in result.items():
                lines += [(kind, library, corner, f"{temp:g}", "f0", f"{f0 * 1e-6:.6g}"),
                          (kind, library, corner, f"{temp:g}", "q", f"{q:.6g}")]
        elif kind == "resistor":
            lines += [(kind, library, corner, f"{temp:g}", "r", f"{ohms * 1e-3:.6g}") for temp, ohms in result.items()]
        else:
            temp = corner.split("_")[1].replace("m", "-")
            lines += [(kind, library, corner, temp, f"{key[3]}.{name}", f"{value:.6g}") for name, value in result.items()]
    return lines


def write_csv(kit, found, out=OUT):
    text = io.StringIO()
    text.write(f"# {kit.name}, {GENERATED}; f0 in MHz, r in kOhm, idd in uA, l_error in %\n")
    writer = csv.writer(text, lineterminator="\n")
    writer.writerow(FIELDS)
    writer.writerows(rows(found))
    path = Path(out) / f"temperature_{kit.name}.csv"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text.getvalue())
    return path


def read_csv(path):
    """[{field: text}] of a study CSV; a missing, short or garbled file raises StudyError."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise StudyError(f"{path} can't be read ({error.strerror or error})") from error
    body = [line for line in lines if line and not line.startswith("#")]
    found = list(csv.DictReader(body))
    if not found or list(found[0]) != list(FIELDS):
        raise StudyError(f"{path} has no rows under the fields {', '.join(FIELDS)}")
    for row in found:
        if None in row or None in row.values():
            raise StudyError(f"{path} has a row of the wrong length")
        try:
            float(row["temperature"]), float(row["value"])
        except ValueError as error:
            raise StudyError(f"{path} has a row that is not numbers: {row}") from error
    return found


def summary(found):
    """[(library, process, f0 at 27 C, drift in %, at, least f0, most f0, least q, most q)] of the sweeps."""
    lines = []
    for key, result in found.items():
        if key[0] != "sweep":
            continue
        drift, at = temperature.drift(result)
        f0s, qs = [f0 for f0, _ in result.values()], [q for _, q in result.values()]
        lines.append((key[1], key[2], result[float(temperature.REFERENCE)][0], drift, at, min(f0s), max(f0s), min(qs), max(qs)))
    return lines


def verdict(value, least, most):
    if least is not None and value < least:
        return "under"
    if most is not None and value > most:
        return "over"
    return "met"


def printed(kit, found):
    """The study's results as plain text: the drift of each sweep, f0 and Q at each temperature, the resistor and the
    check rows."""
    out = [f"{kit.name}: drift of f0 against 27 C"]
    for library, process, f0, drift, at, least, most, q_least, q_most in summary(found):
        out.append(f"  {library:<11} {process}  f0(27 C) {f0 * 1e-6:.4f} MHz  drift {drift:.2f}% at {at:g} C  "
                   f"f0 {least * 1e-6:.4f} to {most * 1e-6:.4f} MHz  Q {q_least:.3f} to {q_most:.3f}")
    sweeps = {key[1:]: result for key, result in found.items() if key[0] == "sweep"}
    names = list(sweeps)
    out.append("")
    out.append("  T (C)  " + "  ".join(f"{library[:5]} {process} f0  Q    " for library, process in names))
    for temp in next(iter(sweeps.values())):
        cells = []
        for name in names:
            f0, q = sweeps[name][temp]
            base = sweeps[name][float(temperature.REFERENCE)][0]
            cells.append(f"{f0 * 1e-6:.4f} {q:.3f} {100 * (f0 / base - 1):+6.2f}%")
        out.append(f"  {temp:5g}  " + "  ".join(cells))
    out.append("")
    out.append(f"{kit.name}: unit resistor (kOhm)")
    for key, result in found.items():
        if key[0] == "resistor":
            out.append(f"  {key[1]:<11} {key[2]:<8} " + "  ".join(f"{temp:g} C {ohms * 1e-3:.3f}" for temp, ohms in result.items()
                                                                if temp in (-40, 27, 85, 125)))
    out.append("")
    out.append(f"{kit.name}: rows at -40 and 85 C with {check_library(kit)}")
    for key, result in found.items():
        if key[0] != "check":
            continue
        for bench_name, figure, row, least, most in ROWS:
            if bench_name == key[3]:
                out.append(f"  {key[2]:<7} {row:<17} {result[figure]:.4g}  {verdict(result[figure], least, most)}")
    return "\n".join(out) + "\n"


def matching_text(kit_name, found):
    groups, mos, rb, total, hand = found
    lines = [f"{kit_name}: gm sigma over mean at tt, 27 C, by linear spread of each device's threshold",
             f"  {'device':<10} {'units':>5} {'%/mV':>8} {'share %':>8}"]
    lines += [f"  {name:<10} {units:>5} {slope:>8.3f} {share:>8.3f}" for name, (units, slope, share) in groups.items()]
    lines += [f"  MOS {mos:.3f} %, RB {rb:.3f} %, total {total:.3f} %, hand estimate {hand:.3f} %"]
    return "\n".join(lines) + "\n"


def write_matching(kit_name, found, out):
    groups, mos, rb, total, hand = found
    path = Path(out) / f"matching_{kit_name}.csv"
    path.parent.mkdir(parents=True, exist_ok=True)
    rows = [f"{name},{units},{slope:.6g},{share:.6g}" for name, (units, slope, share) in groups.items()]
    rows += [f"mos,,,{mos:.6g}", f"rb,,,{rb:.6g}", f"total,,,{total:.6g}", f"hand,,,{hand:.6g}"]
    path.write_text(f"# {matching.GENERATED}\ngroup,units,per_mv,share\n" + "\n".join(rows) + "\n")
    return path


def command(args):
    names = args.kit or list(kits.KITS)
    if args.study == "matching":
        for name in names:
            try:
                found = matching.study(name, Path(args.work))
            except (BenchError, spice.SpiceError, ValueError) as error:
                raise StudyError(str(error)) from error
            print(matching_text(name, found))
            print(f"wrote {write_matching(name, found, args.out)}")
        return 0
    for name in names:
        kit = kits.kit(name)
        try:
            found = run(kit, Path(args.work), args.workers)
        except (BenchError, spice.SpiceError) as error:
            raise StudyError(str(error)) from error
        print(printed(kit, found))
        print(f"wrote {write_csv(kit, found, Path(args.out))}")
    return 0


def add_arguments(parser):
    parser.add_argument("study", choices=("temperature", "matching"))
    parser.add_argument("--kit", action="append", help="one kit (default: all)")
    parser.add_argument("--out", default=str(OUT), help="folder of the CSV")
    parser.add_argument("--work", default=str(WORK), help="folder of the runs")
    parser.add_argument("--workers", type=int, help="runs side by side (default: the machine's cores)")
