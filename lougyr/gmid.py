"""gm/ID tables of the kit MOS devices, from the tool's own ngspice DC sweeps."""

import argparse
import math
import sys
from pathlib import Path

from . import kits, spice
from .table import FLOOR, HEADER, TABLES, TYPES, WIDTH, GmidError, comment, corner, file_name, numbers, parse

WORK = Path("build/gmid")
STEP = 0.01  # V
LENGTHS = {"sky130": (0.15, 0.5, 1, 2, 4, 8), "sg13g2": (0.13, 0.5, 1, 2, 4, 8)}  # um

# operating-point names of each model
# The total gate capacitance adds the overlaps to the intrinsic cgg. On SKY130 the sum reads up to 3 %
# above an AC measurement of the gate where VGS exceeds VDS, and on SG13G2 it agrees within 0.1 %.
LETTER = {"sky130": "m", "sg13g2": "n"}
PROBES = {
    "sky130": {"id": ("id",), "gm": ("gm",), "gds": ("gds",), "cgg": ("cgg", "cgso", "cgdo", "cgbo")},
    "sg13g2": {"id": ("ids",), "gm": ("gm",), "gds": ("gds",), "cgg": ("cgg", "cgsol", "cgdol")},
}


# sweep decks

def _probe(kit, device_type, index, quantity):
    letter, model = LETTER[kit.name], getattr(kit, device_type)
    return f"@{letter}.xdut.xm{index}.{letter}{model}[{quantity}]"


def cell(kit, device_type, lengths=None, width=WIDTH):
    """One instance of the kit device a length, each with its own drain and gate ports, as SPICE text."""
    from .devices import Devices
    from .hdl import h
    from .netlist import spice as netlist_text

    lengths = LENGTHS[kit.name] if lengths is None else lengths
    make = getattr(Devices(kit.name), device_type)
    module = h.Module(name=f"gmid_{kit.name}_{device_type}")
    module.vss = h.Port(name="vss")
    for index, length in enumerate(lengths):
        drain, gate = h.Port(name=f"d{index}"), h.Port(name=f"g{index}")
        setattr(module, f"d{index}", drain)
        setattr(module, f"g{index}", gate)
        setattr(module, f"m{index}", make(kits.Size(width, length))(d=drain, g=gate, s=module.vss, b=module.vss))
    return netlist_text(module)


def deck(kit, device_type, process="tt", temp=27, lengths=None, width=WIDTH):
    """The DC sweep of one kit device, one instance a length, each with its own drain and gate sources."""
    from .benches.measure import subcircuit

    lengths = LENGTHS[kit.name] if lengths is None else lengths
    cell_name = f"gmid_{kit.name}_{device_type}"

    # the call follows the .subckt line, whichever path wrote it
    text = cell(kit, device_type, lengths, width).strip()
    ports, _ = subcircuit(text, cell_name)
    nets = " ".join("0" if port.lower() == "vss" else port for port in ports)

    # source and body at ground, so a pmos sees negative gate and drain voltages
    sign = 1 if device_type == "nmos" else -1
    sources = []
    for index in range(len(lengths)):
        sources += [f"vd{index} d{index} 0 {sign * kit.vdd / 2:g}", f"eg{index} g{index} 0 sweep 0 {sign}"]
    probes = [_probe(kit, device_type, index, name) for index in range(len(lengths))
              for quantity in PROBES[kit.name].values() for name in quantity]
    return "\n".join([
        f"* gm/ID sweep of {getattr(kit, device_type)} at {process}, {temp:g} C",
        *kit.models(process),
        f".temp {temp:g}",
        text,
        f"xdut {nets} {cell_name}",
        *sources,
        "vsweep sweep 0 0",
        ".control",
        "save " + " ".join(probes),
        f"dc vsweep 0 {kit.vdd:g} {STEP:g}",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        "wrdata sweep.txt " + " ".join(probes),
        ".endc",
        ".end",
    ]) + "\n"


def read_sweep(kit, device_type, path, lengths=None, width=WIDTH):
    """Table rows (tuples in COLUMNS order) from the wrdata file of a sweep deck."""
    lengths = LENGTHS[kit.name] if lengths is None else lengths
    lines = [line.split() for line in Path(path).read_text().split("\n") if line.strip()]
    if not lines:
        raise GmidError(f"{path} is empty")
    names = [(index, key, name) for index in range(len(lengths)) for key, quantity in PROBES[kit.name].items() for name in quantity]
    expected = ["v-sweep"] + [_probe(kit, device_type, index, name).lower() for index, _, name in names]
    if [word.lower() for word in lines[0]] != expected:
        raise GmidError(f"{path}: the vector names are not those of the deck")
    points = round(kit.vdd / STEP) + 1
    if len(lines) - 1 != points:
        raise GmidError(f"{path}: {len(lines) - 1} sweep points, expected {points}")

    table = []
    for number, words in enumerate(lines[1:]):
        found = numbers(words, len(expected), f"{path} line {number + 2}")
        if abs(abs(found[0]) - number * STEP) > 1e-9:
            raise GmidError(f"{path} line {number + 2}: VGS {found[0]:g} is off the {STEP:g} V grid")
        table.append(found)

    rows = []
    for index, length in enumerate(lengths):
        for number, found in enumerate(table):
            value = dict.fromkeys(PROBES[kit.name], 0.0)
            for column, (other, key, _) in enumerate(names, start=1):
                if other == index:
                    value[key] += found[column]
            current, gm, gds, cgg = (abs(value[key]) for key in ("id", "gm", "gds", "cgg"))
            if current < FLOOR:
                continue
            if min(gm, gds, cgg) == 0:
                raise GmidError(f"{path} line {number + 2}: a zero gm, gds or cgg at L {length:g} um")
            rows.append((length, round(number * STEP, 6), current, gm, gds, cgg,
                         gm / current, current / width, gm / gds, gm / (2 * math.pi * cgg)))
    return rows


def table_text(kit_name, device_type, process, temp, rows):
    lines = [comment(kit_name, device_type, process, temp), HEADER]
    lines += [",".join(f"{value:.6g}" for value in row) for row in rows]
    return "\n".join(lines) + "\n"


# the command

def add_arguments(parser):
    parser.add_argument("--kit", action="extend", nargs="+", help="kits to sweep (default: all)")
    parser.add_argument("--process", default="tt", help=f"process corner, one of {', '.join(kits.PROCESSES)} (default tt)")
    parser.add_argument("--temp", default="27", help="temperature in C (default 27)")
    parser.add_argument("--out", default=str(TABLES), help="folder of the tables (default: lougyr/tables)")


def _request(args):
    names = list(dict.fromkeys(args.kit or kits.KITS))
    chosen = []
    for name in names:
        kit = kits.kit(name)
        kit.check_installed()
        chosen.append(kit)
    process, temp = corner(args.process, args.temp)
    return chosen, process, temp, Path(args.out)


def sweep(chosen, process="tt", temp=27, work=WORK, workers=None):
    """{(kit name, device type): table text} from one ngspice run a kit device."""
    jobs, keys = [], []
    for kit in chosen:
        for device_type in TYPES:
            name = f"{kit.name}_{device_type}_{kit.corner_name(process, temp)}"
            jobs.append((kit, deck(kit, device_type, process, temp), Path(work) / name, "sweep"))
            keys.append((kit, device_type))
    spice.run_many(jobs, workers)

    texts = {}
    for (kit, device_type), job in zip(keys, jobs):
        content = table_text(kit.name, device_type, process, temp, read_sweep(kit, device_type, job[2] / "sweep.txt"))
        target = file_name(kit.name, device_type, process, temp)
        parse(target, content, kit.name, device_type, process, temp)
        texts[(kit.name, device_type)] = content
    return texts


def write(texts, folder, process="tt", temp=27):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for (kit_name, device_type), content in texts.items():
        path = folder / file_name(kit_name, device_type, process, temp)
        partial = path.with_name(path.name + ".part")
        partial.write_text(content)
        partial.replace(path)
        written.append(path)
    return written


def command(args):
    try:
        chosen, process, temp, out = _request(args)
    except (GmidError, kits.KitError) as error:
        print(f"lougyr gmid: {error}", file=sys.stderr)
        return 2
    try:
        for path in write(sweep(chosen, process, temp), out, process, temp):
            print(f"wrote {path}")
    except (GmidError, spice.SpiceError, OSError) as error:
        print(f"lougyr gmid: {error}", file=sys.stderr)
        return 1
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="lougyr gmid", description="write the gm/ID tables of the kit MOS devices")
    add_arguments(parser)
    return command(parser.parse_args(argv))


if __name__ == "__main__":
    sys.exit(main())
