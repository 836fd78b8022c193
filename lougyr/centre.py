"""lougyr centre: the passives, RB, the RB-to-R ratio and the trims that land a target, and at the design target the
currents at 85 C and the fast-start window."""

import argparse
import concurrent.futures
import dataclasses
import json
import math
import os
import re
import sys
from pathlib import Path

from . import hdl, kits, sizing, spice
from .benches import enable
from .benches import filter as bench
from .benches.measure import BenchError, need, subcircuit, tried, values
from .circuits.gyrator import cgm_bias, gyrator, gyrator_bpf
from .devices import Devices
from .hdl import h
from .netlist import spice as netlist_text

WORK = Path("build/centre")
SCALES = (0.96, 1.0, 1.04)  # R about its sized value
STEPS = 12
SETTLED = 0.002  # relative, of the pair's gm against the design's and of f0 against the target
Q_SETTLED = 0.01  # relative, of Q against the target, a little over what a unit of RF moves it
# f0 and Q move faster than gm and RF where gm R is above 1, since the series resistance is then
# negative, so each step takes back two thirds of the error
DAMPING = 2 / 3
# The L error's zero may lie beyond the gm/G error that the Q rows absorb, where the capacitance at Z
# and P and the gm of the folded pair below its devices' own outweigh the servo's small lever at a large
# RDC; the centring then stops at the window's edge.
WINDOW = (0.9, 1.1)
GENERATED = ("written by lougyr centre (lougyr/centre.py) from ngspice runs at tt and 27 C, and of the currents and the "
             "window at 85 C and at ss and -40 C")
DIGITS = 6


class CentreError(Exception):
    pass


# SKY130's combined library drops res_xhigh_po's temperature coefficient, and sky130.lib.spice keeps it
HOT = [("tt", 85), ("ss", 85), ("ff", 85)]
TYPICAL, LONGEST = ("tt", 27), ("ss", -40)  # where the nine-corner runs put the typical and the longest window
ENABLE_DECKS = ("powerup", "rails")


def header(kit, process="tt", temp=27, coefficient=False):
    models = kit.models(process)
    if coefficient and kit.name == "sky130":
        models = [f".lib {kit.check_installed()}/libs.tech/ngspice/sky130.lib.spice {process}"]
    return [*models, f".temp {temp:g}", ".option reltol=1e-4", f".param vdd={kit.vdd:g}"]


def estimates(target, x, z, p):
    """Capacitors of the parasitic estimates at X, Z and P, whose node names are given."""
    found = [(name, node, value) for name, node, value in (("x", x, target.cx), ("z", z, target.cz), ("p", p, target.cp))
             if value > 0]
    return [f"cest_{name} {node} 0 {value:.6g}" for name, node, value in found]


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
    body += estimates(design.target, "x", "xg.z", "xg.p")
    output, _ = bench.bias_output(kit, core)
    currents = [bench.device_probe(kit, f"xb.{device}", model, bench.CURRENT[kit.name]) for device, _, model in output]
    # the loop's variable must not be named scale, which ngspice reads as its option
    loop = [f"foreach factor {' '.join(f'{value:g}' for value in SCALES)}", "alterparam rscale = $factor", "reset",
            "echo point $factor", *control, *(f"print {probe}" for probe in currents), "end"]
    text = bench.deck("* centring: gyrator input impedance", folder / "header.spice", cells, body, loop)
    return text, probes, currents, frequency


def prepared(kit, design, folder, process="tt", temp=27, coefficient=False):
    """(header, netlist, netlist text) of the bandpass written into a run folder."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text("\n".join(header(kit, process, temp, coefficient)) + "\n")
    text = netlist_text(gyrator_bpf(kit.name, design))
    (folder / "bpf.spice").write_text(text)
    return folder / "header.spice", folder / "bpf.spice", text


def ac_run(kit, design, folder, bare=False, process="tt", temp=27, coefficient=False):
    """(f0, Q) of the bandpass, with the parasitic estimates unless bare."""
    models, cells, _ = prepared(kit, design, folder, process, temp, coefficient)
    extra = [] if bare else estimates(design.target, "out", "xf.xgyrator.z", "xf.xgyrator.p")
    bench.ac_run(kit, folder, bench.ac_deck(kit, models, cells, design.target.f0, extra=extra))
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


def centre_kit(kit, target=None, work=WORK, steps=STEPS, start=None, tables=None):
    """(Centre, history, landing) of one kit at a Target (default: the design target).

    The runs repeat until the pair's gm, rho, f0 and Q settle. The Centre returned is the one that the
    settled step was sized with, so that its netlists are the ones simulated, and landing holds their f0 and
    Q with the parasitic estimates and on the bare schematic.
    """
    target = target or sizing.design_target_for(kit.name)
    # decks include their files by path from their own folder
    work = Path(work).resolve()
    fresh = False
    found = start
    if found is None:
        try:
            found = sizing.load_centre(kit.name)
        except sizing.SizingError:
            found, fresh = sizing.first_centre(kit.name, 1e-6), True
    history = []
    for step in range(steps):
        design = sizing.size(target, tables, centre=found)
        folder = work / kit.name / f"step{step}"
        deck, probes, length = parts_deck(kit, design)
        part = read_parts(spice.run(kit, deck, folder, "parts"), probes, length)
        if fresh and step == 0:
            gm_rb = part["gm"] * part["drop"] / design.ibias
            found = dataclasses.replace(found, gm_rb=gm_rb, rho=sizing.RATIO_START / gm_rb)
        found = dataclasses.replace(found, cap_unit=part["cap_unit"], res_slope=part["res_slope"], res_end=part["res_end"])
        design = sizing.size(target, tables, centre=found)

        text, probes, currents, frequency = zin_deck(kit, design, folder)
        read = lambda: read_zin((folder / "zin.log").read_text(), probes, currents, frequency)
        tried(kit, text, folder, "zin", bench.OPTIONS, bench.RETRIES, read)
        points = read()
        middle = points[SCALES.index(1.0)]
        rb = middle["r"] * 1e3 * design.passives.rb_units / design.passives.r_units
        gm_rb = middle["gm"] * 1e-6 * rb
        rho = min(max(zero(points), WINDOW[0]), WINDOW[1]) / gm_rb
        ends = sorted((point["gm_r"], point["l_signed"]) for point in points)
        lever = abs((ends[-1][1] - ends[0][1]) / (ends[-1][0] - ends[0][0]))
        # R and RB are whole units, drawn within this of rho; a move inside it would only toggle the units
        held = abs(rho / found.rho - 1) <= max(sizing.RATIO_TOLERANCE, sizing.L_TOLERANCE / found.lever)
        if held:
            rho, lever = found.rho, found.lever
        gm = middle["gm"] * 1e-6 / design.gm
        f0, q = ac_run(kit, design, folder)
        f0_error, q_error = f0 / target.f0, q / target.q
        history.append({"step": step, "ibias": design.ibias, "gm": gm, "rho": rho, "f0": f0, "q": q, "points": points})
        settled = held and all(abs(value - 1) < SETTLED for value in (gm, f0_error)) and abs(q_error - 1) < Q_SETTLED
        if settled:
            used = dataclasses.replace(found, ibias=design.ibias)
            f0_bare, q_bare = ac_run(kit, design, folder / "bare", bare=True)
            return used, history, {"f0": f0, "q": q, "f0_bare": f0_bare, "q_bare": q_bare, "l_error": middle["l_signed"],
                                   "steps": step + 1}
        found = dataclasses.replace(found, gm_rb=gm_rb, rho=rho, lever=lever, ibias=design.ibias,
                                    gm_trim=found.gm_trim / f0_error ** DAMPING, rf_trim=found.rf_trim / q_error ** DAMPING)
    last = history[-1]
    raise CentreError(f"{kit.name}: the centring did not settle in {steps} steps (f0 {last['f0'] / 1e6:.4g} MHz, "
                      f"Q {last['q']:.4g} at the last, for {target.f0 / 1e6:.4g} MHz and {target.q:.4g})")


def _enable(kit, design, folder, process, temp):
    models, cells, _ = prepared(kit, design, folder, process, temp, coefficient=True)
    worst, *_ = enable.run(kit, folder, models, cells, design.ibias, design.target.f0, ENABLE_DECKS)
    return worst


def _supply(kit, design, folder, process, temp):
    models, cells, text = prepared(kit, design, folder, process, temp, coefficient=True)
    deck, _, _ = bench.supply_deck(kit, models, cells, *bench.bias_output(kit, text))
    return -need(values(bench.run(kit, folder, "supply", deck)), "i(vdd)")


def _cold(kit, design, folder, process, temp):
    return ac_run(kit, design, folder, process=process, temp=temp, coefficient=True)


def hot_and_windows(kit, design, landing, work=WORK, workers=None):
    """The Centre's fields measured at the design target: the ratios of the currents at 85 C over the sized ones,
    the window's end after enable at tt, 27 C and at ss, -40 C, and f0 and Q at ss, -40 C over those of the landing,
    all with the library that keeps the resistor's temperature coefficient."""
    folder = Path(work).resolve() / kit.name / "hot"
    jobs = {f"supply_{kit.corner_name(*corner)}": (_supply, corner) for corner in HOT}
    jobs |= {f"enable_{kit.corner_name(*corner)}": (_enable, corner) for corner in [*HOT, TYPICAL, LONGEST]}
    jobs[f"ac_{kit.corner_name(*LONGEST)}"] = (_cold, LONGEST)
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers or os.cpu_count() or 1) as pool:
        futures = {name: pool.submit(run, kit, design, folder / name, *corner) for name, (run, corner) in jobs.items()}
    found = {name: future.result() for name, future in futures.items()}
    return fields(kit, found, design, landing), found


def fields(kit, found, design, landing):
    """The Centre's measured fields from the runs of hot_and_windows, the worst of the 85 C corners for each ratio."""
    hot = [kit.corner_name(*corner) for corner in HOT]
    return {
        "hot_steady": max(found[f"supply_{name}"] for name in hot) / design.supply_current,
        "hot_window": max(found[f"enable_{name}"]["fs_idd_settled"] for name in hot) * 1e-6 / design.window_current,
        "hot_peak": max(found[f"enable_{name}"]["fs_idd_peak"] for name in hot) * 1e-6 / design.window_current,
        "window_typical": found[f"enable_{kit.corner_name(*TYPICAL)}"]["fs_window"] * 1e-6,
        "window_longest": found[f"enable_{kit.corner_name(*LONGEST)}"]["fs_window"] * 1e-6,
        "cold_f0": found[f"ac_{kit.corner_name(*LONGEST)}"][0] / landing["f0"],
        "cold_q": found[f"ac_{kit.corner_name(*LONGEST)}"][1] / landing["q"],
        "slew": design.c1 / design.gm,
        "kick": design.cc / design.c1,
    }


def write(kit, found, history, landing, target, design, folder=None):
    path = sizing.centre_path(kit.name, folder)
    number = lambda value: float(f"{value:.{DIGITS}g}")
    record = {"generated": GENERATED, "netlister": hdl.name(),
              "target": {key: value if value is None else number(value) for key, value in dataclasses.asdict(target).items()
                         if key != "kit"},
              **{key: number(value) for key, value in dataclasses.asdict(found).items()},
              **{key: number(landing[key]) for key in ("f0", "q", "f0_bare", "q_bare", "l_error")},
              "design": sizing.digest(design),
              "points": [{key: number(value) for key, value in point.items()} for point in history[-1]["points"]]}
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
            target = sizing.design_target_for(kit.name)
            found, history, landing = centre_kit(kit, target, Path(args.work))
            hot, _ = hot_and_windows(kit, sizing.size(target, centre=found), landing, Path(args.work))
            # the design is sized from the figures as the file keeps them, so that its digest is the one read back
            found = dataclasses.replace(found, **{key: float(f"{value:.{DIGITS}g}")
                                                  for key, value in {**dataclasses.asdict(found), **hot}.items()})
            design = sizing.size(target, centre=found)
            path = write(kit, found, history, landing, target, design, args.out)
            print(f"{kit.name}: gm R {found.rho * found.gm_rb:.4f}, gm RB {found.gm_rb:.4f}, f0 {landing['f0'] / 1e6:.4f} MHz, "
                  f"Q {landing['q']:.4f} with the estimates ({landing['f0_bare'] / 1e6:.4f} MHz, {landing['q_bare']:.4f} bare) "
                  f"after {landing['steps']} steps; at 85 C {design.supply_hot * 1e6:.1f} uA steady, "
                  f"{design.window_hot * 1e6:.1f} uA in the window, {design.peak_hot * 1e6:.1f} uA peak; "
                  f"window {found.window_typical * 1e6:.2f} to {found.window_longest * 1e6:.2f} us; f0 and Q at ss, -40 C "
                  f"{found.cold_f0:.4f} and {found.cold_q:.4f} of the landing's; wrote {path}")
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
