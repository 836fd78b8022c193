"""lougyr command line."""

import argparse
import dataclasses
import hashlib
import json
import sys
from pathlib import Path

from . import centre, equations, gmid, hdl, kits, sizing, spice

def quantity(text):
    """A number with an optional SPICE scale suffix: 1meg, 5p, 0.2e-12."""
    try:
        return spice.number(text)
    except ValueError as error:
        raise argparse.ArgumentTypeError(str(error)) from None


def _atomic(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_suffix(path.suffix + ".part")
    partial.write_text(text)
    partial.replace(path)


def digest(design):
    """The size report's digest, which every netlist's first line carries."""
    return hashlib.sha256(report(design).encode()).hexdigest()[:16]


def _written(design, source):
    return (f"for {design.kit}, written by lougyr through {hdl.name()} from {source} with the sizes of "
            f"lougyr/sizing.py, size report {digest(design)}\n")


def _netlists(design):
    """{file name: text} of every cell, for one Design."""
    from .circuits import cgm_bias, gyrator, gyrator_bpf, vdba
    from .netlist import spice

    kit = design.kit
    written = _written(design, "lougyr/circuits")
    core = vdba(kit, design.devices)
    return {
        "vdba.spice": "* vdba " + written + spice(core),
        "gyrator.spice": "* gyrator and its vdba " + written + spice(gyrator(kit, design, core=core)),
        "cgm_bias.spice": "* cgm_bias " + written + spice(cgm_bias(kit, design)),
        "gyrator_bpf.spice": "* gyrator_bpf and every cell under it " + written + spice(gyrator_bpf(kit, design)),
    }


def _bench_cells(design):
    """{file name: text} of the cells that the gm/ID sweeps and the centring build from the generators."""
    kit = kits.kit(design.kit)
    files = {}
    for device_type in ("nmos", "pmos"):
        files[f"gmid_{device_type}.spice"] = (f"* gm/ID sweep cell of {getattr(kit, device_type)} " + _written(design, "lougyr/gmid.py")
                                             + gmid.cell(kit, device_type))
    files["centring.spice"] = ("* centring cell " + _written(design, "lougyr/centre.py")
                               + centre.parts(kit, design, design.passives.unit_length))
    return files


def _sizes(design):
    table = {key: {"w": size.w, "l": size.l} for key, size in design.devices.items()}
    return json.dumps({"kit": design.kit, "vcm": kits.kit(design.kit).vcm, "ibias": design.ibias,
                       "pair_units": sizing.PAIR_UNITS, "devices": table}, indent=1) + "\n"


def report(design, netlister=None):
    """The design as a plain table, with the path that wrote the netlists where it is given."""
    target = design.target
    rows = [
        ("kit", design.kit, ""),
        ("f0 target", f"{target.f0 / 1e6:.4g}", "MHz"),
        ("Q target", f"{target.q:.4g}", ""),
        ("supply", f"{target.supply:.3g}", "V"),
        ("parasitics at Z, P, X", f"{target.cz * 1e12:.3g}, {target.cp * 1e12:.3g}, {target.cx * 1e12:.3g}", "pF"),
        ("gm", f"{design.gm * 1e6:.4g}", "uS"),
        ("R", f"{design.r / 1e3:.4g}", "kOhm"),
        ("L", f"{design.inductance * 1e3:.4g}", "mH"),
        ("C1", f"{design.c1 * 1e12:.4g}", "pF"),
        ("C2", f"{design.c2 * 1e12:.4g}", "pF"),
        ("CF drawn", f"{design.cf * 1e12:.4g}", "pF"),
        ("CF target less CF drawn", f"{design.cz_effective * 1e12:.4g}", "pF"),
        ("RF", f"{design.rf / 1e3:.4g}", "kOhm"),
        ("RF without parasitics", f"{design.rf_plain / 1e3:.4g}", "kOhm"),
        ("CC", f"{design.cc * 1e12:.4g}", "pF"),
        ("RDC", f"{design.rdc / 1e6:.4g}", "MOhm"),
        ("gm R set by the bias", f"{design.gm_r:.4g}", ""),
        ("RB", f"{design.rb / 1e3:.4g}", "kOhm"),
        ("unit resistor", f"{design.passives.unit_value / 1e3:.4g}", "kOhm"),
        ("units in R, RB, RF", f"{design.passives.r_units}, {design.passives.rb_units}, {design.passives.rf_units}", ""),
        ("unit capacitor", f"{design.passives.cap_unit * 1e12:.4g}", "pF"),
        ("units in C1, C2, CF, CC", f"{design.passives.c1_units}, {design.passives.c2_units}, {design.passives.cf_units}, {design.passives.cc_units}", ""),
        ("area estimate", f"{design.passives.area:.0f}", f"um2, {'over' if design.passives.area > sizing.AREA_LIMIT else 'within'} "
         f"the stretch row's {sizing.AREA_LIMIT:.0f}"),
        ("f0 in the model", f"{design.model[0] / 1e6:.4g}", "MHz"),
        ("Q in the model", f"{design.model[1]:.4g}", ""),
        ("gm and RF trims from the simulated bandpass", f"{design.gm_trim:.4g}, {design.rf_trim:.4g}", ""),
        ("f0 uncompensated", f"{design.plain[0] / 1e6:.4g}", "MHz"),
        ("Q uncompensated", f"{design.plain[1]:.4g}", ""),
        ("series resistance", f"{design.series:.3g}", "Ohm"),
        ("L error at f0/10 for A0 = 1000", f"{design.a0_error_per_1000 * 100:.3g}", "%"),
        ("L error at f0/10 from RDC", f"{design.rdc_error * 100:.3g}", "%"),
        ("pair gm/ID", f"{design.pair_gm_id:.3g}", "S/A"),
        ("bias current (IBIAS, pair a side)", f"{design.ibias * 1e6:.4g}", "uA"),
        ("folded branch", f"{design.branch * 1e6:.4g}", "uA"),
        ("follower", f"{design.follower * 1e6:.4g}", "uA"),
        ("vdba supply current", f"{design.vdba_current * 1e6:.4g}", "uA"),
        ("bias reference", f"{design.bias_current * 1e6:.4g}", "uA"),
        ("supply current, steady", f"{design.supply_current * 1e6:.4g}", "uA"),
        ("supply current, fast-start window", f"{design.window_current * 1e6:.4g}", "uA"),
    ]
    if netlister:
        rows.append(("netlists written through", netlister, ""))
    width = max(len(name) for name, _, _ in rows)
    lines = [f"{name:<{width}}  {value} {unit}".rstrip() for name, value, unit in rows]
    lines += ["", "device  W (um)  L (um)"]
    lines += [f"{key:<7} {size.w:>7g} {size.l:>7g}" for key, size in design.devices.items()]
    return "\n".join(lines) + "\n"


def record(design):
    found = {field.name: getattr(design, field.name) for field in dataclasses.fields(design)
             if field.name not in ("target", "devices", "passives")}
    found["passives"] = dataclasses.asdict(design.passives)
    found["target"] = dataclasses.asdict(design.target)
    found["devices"] = {key: {"w": size.w, "l": size.l} for key, size in design.devices.items()}
    found["pair_units"] = sizing.PAIR_UNITS
    found["netlister"] = hdl.name()
    found["size_report"] = digest(design)
    return json.dumps(found, indent=1) + "\n"


def size(args):
    names = args.kit or list(kits.KITS)
    designs = []
    for name in names:
        kit = kits.kit(name)
        values = {key: getattr(args, key) for key in sizing.DESIGN_TARGET}
        target = sizing.Target(kit=kit.name, supply=args.supply if args.supply is not None else kit.vdd, **values)
        designs.append(sizing.size(target, args.tables))

    files = {}
    for design in designs:
        folder = Path(args.out) / design.kit
        files[folder / "size.txt"] = report(design, hdl.name())
        files[folder / "size.json"] = record(design)
        files[folder / "vdba.sizes.json"] = _sizes(design)
        for name, text in _netlists(design).items():
            files[folder / name] = text
    for path, text in files.items():
        _atomic(path, text)
    for design in designs:
        print(report(design, hdl.name()))
    print(f"wrote {', '.join(sorted({str(path.parent) for path in files}))}")
    return 0


def netlist(args):
    for name in args.kit or list(kits.KITS):
        design = sizing.design_target(kits.kit(name).name)
        folder = Path(args.out) / design.kit
        files = _netlists(design)
        if args.bench_cells:
            files.update(_bench_cells(design))
        for file_name, text in files.items():
            _atomic(folder / file_name, text)
        print(f"wrote the netlists of {folder} through {hdl.name()}")
    return 0


class Parser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(2, f"{self.prog}: {message}\n")


def main(argv=None):
    parser = Parser(prog="lougyr")
    commands = parser.add_subparsers(dest="command", required=True, parser_class=Parser)

    one = commands.add_parser("size", help="size the filter for a target and write the netlists of every cell")
    one.add_argument("--kit", action="append", help="one kit (default: all)")
    target = sizing.DESIGN_TARGET
    one.add_argument("--f0", type=quantity, default=target["f0"], help="centre frequency in Hz")
    one.add_argument("--q", type=quantity, default=target["q"], help="quality factor")
    one.add_argument("--c1", type=quantity, default=target["c1"], help="C1 (= C2) in F")
    one.add_argument("--cf", type=quantity, default=target["cf"], help="all capacitance at X in F")
    one.add_argument("--supply", type=quantity, help="supply in V (default: the kit's)")
    one.add_argument("--cz", type=quantity, default=target["cz"], help="parasitic capacitance at Z in F")
    one.add_argument("--cp", type=quantity, default=target["cp"], help="parasitic capacitance at P in F")
    one.add_argument("--cx", type=quantity, default=target["cx"], help="parasitic capacitance at X in F")
    one.add_argument("--rdc", type=quantity, default=target["rdc"], help="servo resistor in Ohm (default: chosen against resistor area)")
    one.add_argument("--tables", help="folder of the gm/ID tables (default: lougyr/tables)")
    one.add_argument("--out", default="build/size")
    one.set_defaults(run=size)

    one = commands.add_parser("netlist", help="write the netlists of every cell at the design target")
    one.add_argument("--kit", action="append", help="one kit (default: all)")
    one.add_argument("--out", default="build/netlists")
    one.add_argument("--bench-cells", action="store_true", help="also the cells of the gm/ID sweeps and of the centring")
    one.set_defaults(run=netlist)

    one = commands.add_parser("centre", help="simulate the passives, RB and the RB-to-R ratio that centres the L error")
    centre.add_arguments(one)
    one.set_defaults(run=centre.command)

    one = commands.add_parser("gmid", help="sweep the gm/ID tables of each kit")
    gmid.add_arguments(one)
    one.set_defaults(run=gmid.command)

    args = parser.parse_args(argv)
    try:
        return args.run(args)
    except (kits.KitError, sizing.SizingError, gmid.GmidError, equations.EquationError, hdl.NetlisterError) as error:
        print(f"lougyr: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
