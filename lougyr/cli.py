"""lougyr command line."""

import argparse
import dataclasses
import hashlib
import json
import sys
from pathlib import Path

from . import centre, equations, gmid, hdl, kits, sizing, spice, study, table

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
    """The size report's digest, which every netlist's first line carries: the design's rows, without the centring's."""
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


@dataclasses.dataclass(frozen=True)
class Landing:
    """How a design's trims were found, and the f0 and Q that the centring simulated for its netlists."""
    source: str
    f0: float | None = None  # Hz, with the parasitic estimates at Z, P and X
    q: float | None = None
    f0_bare: float | None = None  # Hz, the bare schematic
    q_bare: float | None = None
    l_error: float | None = None  # %, signed, at f0/10 with the estimates

    @property
    def simulated(self):
        return self.f0 is not None


def landing_rows(design, landing):
    target = design.target
    rows = [("centring", landing.source, "")]
    if landing.simulated:
        rows += [
            ("f0, Q simulated with the estimates at Z, P, X", f"{landing.f0 / 1e6:.4g} MHz, {landing.q:.4g}",
             f"at tt 27 C, {(landing.f0 / target.f0 - 1) * 100:+.2f}% and {(landing.q / target.q - 1) * 100:+.2f}% off the target"),
            ("f0, Q simulated on the bare schematic", f"{landing.f0_bare / 1e6:.4g} MHz, {landing.q_bare:.4g}", "at tt 27 C"),
            ("L error at f0/10 simulated with the estimates", f"{landing.l_error:.2f}",
             f"%, at tt 27 C, {'over' if abs(landing.l_error) > sizing.L_ERROR_LIMIT else 'within'} the inductance_error "
             f"row's {sizing.L_ERROR_LIMIT:g}"),
        ]
    else:
        rows.append(("f0, Q simulated", "none", "the figures are the model's, not simulated"))
    return rows


def report(design, netlister=None, landing=None):
    """The design as a plain table, with the path that wrote the netlists and the centring where they are given."""
    target = design.target
    rows = [
        ("kit", design.kit, ""),
        ("f0 target", f"{target.f0 / 1e6:.4g}", "MHz"),
        ("Q target", f"{target.q:.4g}", ""),
        ("supply", f"{target.supply:.3g}", "V"),
        ("layout's estimates at Z, P, X", f"{target.cz * 1e12:.3g}, {target.cp * 1e12:.3g}, {target.cx * 1e12:.3g}", "pF"),
        ("vdba's own at Z, P in the model", f"{sizing.DEVICE_CZ * 1e12:.3g}, {sizing.DEVICE_CP * 1e12:.3g}", "pF"),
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
        ("supply current at 85 C, steady", f"{design.supply_hot * 1e6:.4g}", f"uA, budget {sizing.SUPPLY_BUDGET * 1e6:.0f}"),
        ("supply current at 85 C, window settled", f"{design.window_hot * 1e6:.4g}", f"uA, budget {sizing.SUPPLY_BUDGET * 1e6:.0f}"),
        ("supply current at 85 C, window peak", f"{design.peak_hot * 1e6:.4g}",
         f"uA, {'over' if design.peak_hot > sizing.SUPPLY_BUDGET else 'within'} the fast_start_current row's "
         f"{sizing.SUPPLY_BUDGET * 1e6:.0f}"),
        ("ready after enable, tt 27 C", f"{design.ready_typical * 1e6:.3g}", "us"),
        ("ready after enable, ss -40 C", f"{design.ready_longest * 1e6:.3g}",
         "us, " + ("within 10 us" if design.ready_longest <= sizing.READY_LIMIT else "over 10 us")),
        ("C2/gm and CC/C2 over the design target's", f"{design.slew_ratio:.3g}, {design.kick_ratio:.3g}", ""),
        ("enable rows", sizing.enable_verdict(design), ""),
    ]
    if landing:
        rows += landing_rows(design, landing)
    if netlister:
        rows.append(("netlists written through", netlister, ""))
    width = max(len(name) for name, _, _ in rows)
    lines = [f"{name:<{width}}  {value} {unit}".rstrip() for name, value, unit in rows]
    lines += ["", "device  W (um)  L (um)"]
    lines += [f"{key:<7} {size.w:>7g} {size.l:>7g}" for key, size in design.devices.items()]
    return "\n".join(lines) + "\n"


def record(design, landing=None):
    found = {field.name: getattr(design, field.name) for field in dataclasses.fields(design)
             if field.name not in ("target", "devices", "passives")}
    if landing:
        found["centring"] = dataclasses.asdict(landing)
    found["passives"] = dataclasses.asdict(design.passives)
    found["target"] = dataclasses.asdict(design.target)
    found["devices"] = {key: {"w": size.w, "l": size.l} for key, size in design.devices.items()}
    found["pair_units"] = sizing.PAIR_UNITS
    found["netlister"] = hdl.name()
    found["size_report"] = digest(design)
    return json.dumps(found, indent=1) + "\n"


def land(target, args):
    """(Design, Landing) of one target: the committed centring where it is of this target, the model with the
    committed trims where asked, and else the centring's loop at the target."""
    sizing.check_target(target)
    found = sizing.cached(target, args.tables)
    if found:
        design, committed = found
        return design, Landing(f"read from the committed {committed.path.name}", committed.f0, committed.q,
                               committed.f0_bare, committed.q_bare, committed.l_error)
    start = sizing.load_centre(target.kit)
    # refusals of the model first, so that no run starts for a target that the budget refuses
    design = sizing.size(target, args.tables, start)
    if args.model_only:
        return design, Landing("model only, with the trims of the design target")
    kit = kits.kit(target.kit)
    try:
        used, _, landed = centre.centre_kit(kit, target, Path(args.work), args.steps, start, args.tables)
    except (centre.CentreError, centre.BenchError, spice.SpiceError) as error:
        raise sizing.SizingError(str(error)) from error
    return (sizing.size(target, args.tables, used),
            Landing(f"ran at this target in {landed['steps']} steps", landed["f0"], landed["q"], landed["f0_bare"],
                    landed["q_bare"], landed["l_error"]))


def size(args):
    names = args.kit or list(kits.KITS)
    if args.steps < 1:
        raise sizing.SizingError(f"--steps {args.steps} is not a count of centring steps")
    landed = []
    for name in names:
        kit = kits.kit(name)
        values = {key: getattr(args, key) for key in sizing.DESIGN_TARGET}
        if values["cx"] is None:
            values["cx"] = sizing.CX_PER_C1 * values["c1"]
        target = sizing.Target(kit=kit.name, supply=args.supply if args.supply is not None else kit.vdd, **values)
        landed.append(land(target, args))

    files = {}
    for design, landing in landed:
        folder = Path(args.out) / design.kit
        files[folder / "size.txt"] = report(design, hdl.name(), landing)
        files[folder / "size.json"] = record(design, landing)
        files[folder / "vdba.sizes.json"] = _sizes(design)
        for name, text in _netlists(design).items():
            files[folder / name] = text
    for path, text in files.items():
        _atomic(path, text)
    for design, landing in landed:
        print(report(design, hdl.name(), landing))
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

    one = commands.add_parser(
        "size", help="size the filter for a target and write the netlists of every cell",
        description=f"Sizes the filter for a target within {sizing.range_text()}, and centres it by simulation at tt and "
                    "27 C unless the target is that of the committed centring.")
    one.add_argument("--kit", action="append", help="one kit (default: all)")
    target = sizing.DESIGN_TARGET
    one.add_argument("--f0", type=quantity, default=target["f0"], help="centre frequency in Hz")
    one.add_argument("--q", type=quantity, default=target["q"], help="quality factor")
    one.add_argument("--c1", type=quantity, default=target["c1"], help="C1 (= C2) in F")
    one.add_argument("--cf", type=quantity, default=target["cf"], help="all capacitance at X in F")
    one.add_argument("--supply", type=quantity, help="supply in V (default: the kit's)")
    one.add_argument("--cz", type=quantity, default=target["cz"], help="capacitance that the layout adds at Z in F")
    one.add_argument("--cp", type=quantity, default=target["cp"], help="capacitance that the layout adds at P in F")
    one.add_argument("--cx", type=quantity, help="capacitance that the layout adds at X in F (default: C2's bottom "
                     "plate, 57 fF at 5 pF)")
    one.add_argument("--rdc", type=quantity, default=target["rdc"], help="servo resistor in Ohm (default: chosen against resistor area)")
    one.add_argument("--tables", help="folder of the gm/ID tables (default: lougyr/tables)")
    one.add_argument("--model-only", action="store_true", help="the model with the design target's trims, not simulated")
    one.add_argument("--steps", type=int, default=centre.STEPS, help="most centring steps")
    one.add_argument("--work", default=str(centre.WORK), help="folder of the centring's runs")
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

    one = commands.add_parser("study", help="run a study of the design target: temperature or matching")
    study.add_arguments(one)
    one.set_defaults(run=study.command)

    one = commands.add_parser("gmid", help="sweep the gm/ID tables of each kit")
    gmid.add_arguments(one)
    one.set_defaults(run=gmid.command)

    args = parser.parse_args(argv)
    try:
        return args.run(args)
    except (kits.KitError, sizing.SizingError, table.GmidError, equations.EquationError, hdl.NetlisterError,
            study.StudyError) as error:
        print(f"lougyr: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
