"""lougyr centre: the passives' values, the bias's RB and the RB-to-R ratio that centres the L error.

Every run is at tt and 27 C. The ratio comes from the zin bench's circuit, the gyrator with its own
bias, with R swept about its sized value.
"""

import argparse
import dataclasses
import json
import math
import re
import sys
from pathlib import Path

from . import hdl, kits, sizing, spice
from .benches import filter as bench
from .benches.measure import BenchError, need, subcircuit, values
from .circuits.gyrator import cgm_bias, gyrator, gyrator_bpf
from .devices import Devices
from .hdl import h
from .netlist import spice as netlist_text

WORK = Path("build/centre")
SCALES = (0.96, 1.0, 1.04)  # R about its sized value
STEPS = 12
SETTLED = 0.002  # relative, of the pair's gm against the design's, of rho and of f0 against the target
Q_SETTLED = 0.01  # relative, of Q against the target, a little over what a unit of RF moves it
# f0 and Q move faster than gm and RF where gm R is above 1, since the series resistance is then
# negative, so each step takes back two thirds of the error
DAMPING = 2 / 3
# The L error's zero may lie beyond the gm/G error that the Q rows absorb, where the capacitance at Z
# and P and the gm of the folded pair below its devices' own outweigh the servo's small lever at a large
# RDC; the centring then stops at the window's edge.
WINDOW = (0.9, 1.1)
GENERATED = "written by lougyr centre (lougyr/centre.py) from ngspice runs at tt and 27 C"
DIGITS = 6


class CentreError(Exception):
    pass


def header(kit):
    return [*kit.models("tt"), ".temp 27", ".option reltol=1e-4", f".param vdd={kit.vdd:g}"]


def parts(kit, design, length):
    """A cell of the reference devices at ibias, one unit capacitor and two resistors of the unit's width."""
    devices = Devices(kit.name)
    pair = design.devices["pair"]
    module = h.Module(name="centring")
    for port in ("A1", "A2", "CT", "R1", "R2", "VDD", "VSS"):
        setattr(module, port, h.Port(name=port))
    for unit in range(sizing.PAIR_UNITS):
        setattr(module, f"mp1_{unit}", devices.pmos(pair)(d=module.A1, g=module.A1, s=module.VDD, b=module.VDD))
    for unit in range(sizing.PAIR_UNITS * sizing.BIAS_K):
        setattr(module, f"mp2_{unit}", devices.pmos(pair)(d=module.A2, g=module.A2, s=module.VDD, b=module.VDD))
    module.cu = devices.capacitor(design.passives.cap_side)(p=module.CT, n=module.VSS)
    width = design.passives.res_width
    module.r1 = devices.resistor(width, length)(p=module.R1, n=module.VSS, b=module.VSS)
    module.r2 = devices.resistor(width, 4 * length)(p=module.R2, n=module.VSS, b=module.VSS)
    return netlist_text(module)


def parts_deck(kit, design):
    length = design.passives.unit_length
    probes = [bench.device_probe(kit, f"xt.xmp1_{unit}", kit.pmos.lower(), "gm") for unit in range(sizing.PAIR_UNITS)]
    lines = [
        "* centring: passives and reference",
        *header(kit),
        parts(kit, design, length),
        "vdd vdd 0 {vdd}",
        "xt a1 a2 ct r1 r2 vdd 0 centring",
        f"i1 a1 0 {design.ibias:.6g}",
        f"i2 a2 0 {design.ibias:.6g}",
        "vct ct 0 dc 0 ac 1",
        "vr1 r1 0 dc 0.01",
        "vr2 r2 0 dc 0.01",
        ".control",
        "op",
        "print v(a1) v(a2) i(vr1) i(vr2)",
        *(f"print {probe}" for probe in probes),
        "ac lin 1 100k 100k",
        "let ci = imag(i(vct))",
        "print ci",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", probes, length


def read_parts(text, probes, length):
    table = values(text)
    r1, r2 = (0.01 / abs(need(table, f"i(vr{index})")) for index in (1, 2))
    slope = (r2 - r1) / (3 * length)
    gm = sum(need(table, probe) for probe in probes)
    drop = need(table, "v(a2)") - need(table, "v(a1)")
    return {"cap_unit": abs(need(table, "ci")) / (2 * math.pi * 1e5), "res_slope": slope, "res_end": r1 - slope * length,
            "gm": gm, "drop": drop}


def scaled(text, prefix="xr_"):
    """The netlist with the length of every element named prefix* in the gyrator scaled by rscale."""
    def scale(match):
        line = match[0]
        if not line.lower().startswith(prefix):
            return line
        return re.sub(r"\bl='?([^'\s]+)'?", lambda found: f"l={{{spice.number(found[1]):.9g}*rscale}}", line)
    return re.sub(r"(?m)^x\S+ .*$", scale, text)


def zin_deck(kit, design, folder):
    core = netlist_text(gyrator(kit.name, design)) + netlist_text(cgm_bias(kit.name, design))
    cells = folder / "cells.spice"
    cells.write_text(".param rscale=1\n" + scaled(core))
    (folder / "header.spice").write_text("\n".join(header(kit)) + "\n")
    frequency = design.target.f0 / 10
    body, control, probes = bench.zin_circuit(kit, scaled(core), frequency)
    output, _ = bench.bias_output(kit, core)
    currents = [bench.device_probe(kit, f"xb.{device}", model, bench.CURRENT[kit.name]) for device, _, model in output]
    # the loop's variable must not be named scale, which ngspice reads as its option
    loop = [f"foreach factor {' '.join(f'{value:g}' for value in SCALES)}", "alterparam rscale = $factor", "reset",
            "echo point $factor", *control, *(f"print {probe}" for probe in currents), "end"]
    text = bench.deck("* centring: gyrator input impedance", folder / "header.spice", cells, body, loop)
    return text, probes, currents, frequency


def ac_run(kit, design, folder):
    cells = folder / "bpf.spice"
    cells.write_text(netlist_text(gyrator_bpf(kit.name, design)))
    spice.run(kit, bench.ac_deck(kit, folder / "header.spice", cells), folder, "ac")
    return bench.centre(*bench.read_ac(folder / "ac.txt"))


def read_zin(text, probes, currents, frequency):
    chunks = re.split(r"(?m)^point ", text)[1:]
    if len(chunks) != len(SCALES):
        raise CentreError(f"the zin sweep printed {len(chunks)} points, not {len(SCALES)}")
    points = []
    for chunk in chunks:
        table = values(chunk)
        found = bench.zin_figures(table, probes, frequency)
        found["ibias"] = sum(abs(need(table, probe)) for probe in currents)
        points.append(found)
    return points


def zero(points):
    """gm R where the signed L error crosses zero, by the two points that bracket it or the nearest two."""
    pairs = sorted((point["gm_r"], point["l_signed"]) for point in points)
    for (x0, y0), (x1, y1) in zip(pairs, pairs[1:]):
        if y0 == 0:
            return x0
        if y0 * y1 < 0 or y1 == 0:
            return x0 + (x1 - x0) * y0 / (y0 - y1)
    (x0, y0), (x1, y1) = min(zip(pairs, pairs[1:]), key=lambda pair: min(abs(pair[0][1]), abs(pair[1][1])))
    if y0 == y1:
        raise CentreError("the L error does not move with gm R")
    return x0 + (x1 - x0) * y0 / (y0 - y1)


def centre_kit(kit, work=WORK, steps=STEPS):
    """The Centre of one kit, found by repeating the runs until the bias current and rho settle."""
    target = sizing.design_target_for(kit.name)
    fresh = False
    try:
        found = sizing.load_centre(kit.name)
    except sizing.SizingError:
        found, fresh = sizing.first_centre(kit.name, 1e-6), True
    history = []
    for step in range(steps):
        design = sizing.size(target, centre=found)
        folder = work / kit.name / f"step{step}"
        deck, probes, length = parts_deck(kit, design)
        part = read_parts(spice.run(kit, deck, folder, "parts"), probes, length)
        if fresh and step == 0:
            gm_rb = part["gm"] * part["drop"] / design.ibias
            found = dataclasses.replace(found, gm_rb=gm_rb, rho=sizing.RATIO_START / gm_rb)
        found = dataclasses.replace(found, cap_unit=part["cap_unit"], res_slope=part["res_slope"], res_end=part["res_end"])
        design = sizing.size(target, centre=found)

        text, probes, currents, frequency = zin_deck(kit, design, folder)
        points = read_zin(spice.run(kit, text, folder, "zin"), probes, currents, frequency)
        middle = points[SCALES.index(1.0)]
        rb = middle["r"] * 1e3 * design.passives.rb_units / design.passives.r_units
        gm_rb = middle["gm"] * 1e-6 * rb
        rho = min(max(zero(points), WINDOW[0]), WINDOW[1]) / gm_rb
        gm = middle["gm"] * 1e-6 / design.gm
        f0, q = ac_run(kit, design, folder)
        f0_error, q_error = f0 / target.f0, q / target.q
        history.append({"step": step, "ibias": design.ibias, "gm": gm, "rho": rho, "f0": f0, "q": q, "points": points})
        settled = all(abs(value - 1) < SETTLED for value in (gm, rho / found.rho, f0_error)) and abs(q_error - 1) < Q_SETTLED
        ends = sorted((point["gm_r"], point["l_signed"]) for point in points)
        lever = abs((ends[-1][1] - ends[0][1]) / (ends[-1][0] - ends[0][0]))
        found = dataclasses.replace(found, gm_rb=gm_rb, rho=rho, lever=lever, ibias=design.ibias,
                                    gm_trim=found.gm_trim / f0_error ** DAMPING, rf_trim=found.rf_trim / q_error ** DAMPING)
        if settled:
            return found, history
    raise CentreError(f"{kit.name}: the pair's gm and rho did not settle in {steps} steps")


def write(kit, found, history, folder=None):
    path = sizing.centre_path(kit.name, folder)
    record = {"generated": GENERATED, "netlister": hdl.name(), **{key: float(f"{value:.{DIGITS}g}") for key, value in dataclasses.asdict(found).items()},
              "points": [{key: float(f"{value:.{DIGITS}g}") for key, value in point.items()} for point in history[-1]["points"]]}
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record, indent=1) + "\n")
    return path


def command(args):
    try:
        chosen = [kits.kit(name) for name in (args.kit or list(kits.KITS))]
        for kit in chosen:
            kit.check_installed()
    except kits.KitError as error:
        print(f"lougyr centre: {error}", file=sys.stderr)
        return 2
    try:
        for kit in chosen:
            found, history = centre_kit(kit, Path(args.work))
            path = write(kit, found, history, args.out)
            last = history[-1]
            print(f"{kit.name}: gm R {found.rho * found.gm_rb:.4f}, gm RB {found.gm_rb:.4f}, pair gm {last['gm']:.4f} of "
                  f"the design's, f0 {last['f0'] / 1e6:.4f} MHz, Q {last['q']:.4f} after {len(history)} steps; wrote {path}")
    except (CentreError, BenchError, sizing.SizingError, spice.SpiceError, OSError) as error:
        print(f"lougyr centre: {error}", file=sys.stderr)
        return 1
    return 0


def add_arguments(parser):
    parser.add_argument("--kit", action="append", help="one kit (default: all)")
    parser.add_argument("--out", help="folder of the centring files (default: lougyr/tables)")
    parser.add_argument("--work", default=str(WORK), help="folder of the runs")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="lougyr centre")
    add_arguments(parser)
    return command(parser.parse_args(argv))


if __name__ == "__main__":
    sys.exit(main())
