"""Hand estimate of the input pair's gm spread over mismatch, from the kits' matching constants and the gate areas."""

import math
import re
from pathlib import Path

from . import centre, kits, sizing, spice, table
from .benches import filter as bench
from .benches.measure import mos_devices, subcircuit
from .benches.vdba import SATURATION

# threshold mismatch of one device, V um over sqrt(W L): SKY130's sw_mm_vth0_* in models_global.spice,
# SG13G2's *_delvto_mm in sg13g2_moslv_mismatch.lib
THRESHOLD = {"sky130": {"nmos": 3.356e-3, "pmos": 5.856e-3}, "sg13g2": {"nmos": 3.9e-3, "pmos": 2.2e-3}}
# relative body mismatch of one resistor, um over sqrt(W L): SKY130's sw_mm_sky130_fd_pr__res_xhigh_po
RESISTOR = {"sky130": 4.64e-2}

# (device, size key, type, units, current over IBIAS) of every device that sets the tail's current
SETTERS = [("mpr1", "pair", "pmos", sizing.PAIR_UNITS, 1.0),
           ("mpr2", "pair", "pmos", sizing.PAIR_UNITS * sizing.BIAS_K, 1.0),
           ("mnr1", "mnr", "nmos", sizing.MIRROR_UNITS, 1.0), ("mnr2", "mnr", "nmos", sizing.MIRROR_UNITS, 1.0),
           ("mpo", "pair", "pmos", sizing.PAIR_UNITS, 1.0),
           ("mnb", "mnb", "nmos", 1, 1.0), ("mnb2", "mnb2", "nmos", 1, 1.0), ("mpb", "mpb", "pmos", 1, 1.0),
           ("mpt", "mpt", "pmos", 1, 2.0)]


def gm_id_at(curves, length, density):
    """gm/ID in S/A of a device of one length at ID/W in A/um."""
    swept = max([known for known in curves.lengths if known <= length * (1 + 1e-6)] or [min(curves.lengths)])
    # a device between or beyond the swept lengths is taken as the next shorter one at the same ID per W/L
    density, length = density * length / swept, swept
    peak, _ = curves.peak(length)
    try:
        return curves.gm_id(length, density)
    except table.GmidError:
        return peak


def exponent(curves, length, density, step=0.05):
    """d ln gm / d ln ID at a density, from the table."""
    low, high = gm_id_at(curves, length, density / (1 + step)), gm_id_at(curves, length, density * (1 + step))
    return 1 + math.log(high / low) / math.log((1 + step) ** 2)


def estimate(design, tables=None):
    """{term: sigma of gm over its mean} for one Design, with 'mos', 'rb' and 'total'.

    Each device that sets the tail's current adds gm/ID times its threshold mismatch A/sqrt(W L)
    to the current's spread, and gm follows the current with the pair's exponent.
    """
    kit = design.kit
    nmos, pmos = tables or (table.load(kit, "nmos"), table.load(kit, "pmos"))
    curves = {"nmos": nmos, "pmos": pmos}
    pair = design.devices["pair"]
    pair_density = design.ibias / sizing.PAIR_UNITS / pair.w
    power = exponent(pmos, pair.l, pair_density)
    terms = {}
    for name, key, kind, units, share in SETTERS:
        size = design.devices[key]
        density = design.ibias * share / (size.w * units)
        spread = gm_id_at(curves[kind], size.l, density) * THRESHOLD[kit][kind] / math.sqrt(size.w * size.l * units)
        terms[name] = power * spread
    mos = math.sqrt(sum(value ** 2 for value in terms.values()))
    rb = 0.0
    if kit in RESISTOR:
        passive = design.passives
        units = passive.rb_units * sizing.RB_STRINGS[kit] ** 2
        rb = RESISTOR[kit] / math.sqrt(passive.res_width * passive.unit_length * units)
    return {**terms, "mos": mos, "rb": rb, "total": math.hypot(mos, rb)}



# linear spread: each device's threshold moved by STEP in turn, with the bias and the gyrator at tt, 27 C
STEP = 1e-3  # V
GENERATED = "written by lougyr study matching (lougyr/matching.py)"


def microns(number, suffix):
    """um from a netlist's size, written in um with or without a u, or in metres."""
    value = float(number)
    return value if suffix or value >= 1e-3 else value * 1e6


def sensitivity_deck(design, folder):
    """(deck text, [(device path, type, w, l)]) of the zin circuit at its operating point, with each MOS
    device of the vdba and the bias moved in turn and set back."""
    kit = kits.kit(design.kit)
    models, cells, text = centre.prepared(kit, design, folder, "tt", 27)
    body, _, probes = bench.zin_circuit(kit, text, design.target.f0 / 10)
    letter = SATURATION[kit.name][0]
    gm = " + ".join(probes)
    control = ["op", f"let base = ({gm}) / 2", "echo base $&base"]
    devices = []
    vdba_path = f"xg.{bench.instance_of(subcircuit(text, 'gyrator')[1], 'vdba')}"
    for cell, path in (("vdba", vdba_path), ("cgm_bias", "xb")):
        _, lines = subcircuit(text, cell)
        sizes = {line.split()[0].lower(): {key: microns(number, suffix) for key, number, suffix
                                           in re.findall(r"\b([wl])='?([0-9.eE+-]+)(u?)", line)} for line in lines}
        for device, _, model in mos_devices(lines, {kit.nmos.lower(), kit.pmos.lower()}):
            w, l = sizes[device]["w"], sizes[device]["l"]
            devices.append((f"{path}.{device}", "pmos" if model == kit.pmos.lower() else "nmos", w, l, model))
    # ngspice cannot read delvto back, so each device is set back to zero, and the run ends with the
    # operating point again, which must give the first gm where every nominal delvto is zero
    for index, (path, _, _, _, model) in enumerate(devices):
        shift = f"@{letter}.{path}.{letter}{model}[delvto]"
        control += [f"alter {shift} = {STEP:g}", "op", f"let found = ({gm}) / 2", f"echo moved {index} $&found",
                    f"alter {shift} = 0"]
    control += ["op", f"let found = ({gm}) / 2", "echo again $&found"]
    text = bench.deck("* gm against each device's threshold", models, cells, body, control)
    return text, [device[:4] for device in devices]


def read_sensitivity(log, devices, kit_name):
    """{group: (units, %/mV of all its units together, share of gm's sigma in %)} from the deck's log."""
    base = re.search(r"(?m)^base (\S+)", log)
    if not base:
        raise ValueError("the sensitivity run printed no base gm")
    base = float(base[1])
    again = re.search(r"(?m)^again (\S+)", log)
    if not again or abs(float(again[1]) / base - 1) > 1e-6:
        raise ValueError("the operating point did not come back to the first gm after the devices were set back")
    moved = {int(index): float(value) for index, value in re.findall(r"(?m)^moved (\d+) (\S+)", log)}
    if sorted(moved) != list(range(len(devices))):
        raise ValueError(f"the sensitivity run printed {len(moved)} of {len(devices)} devices")
    groups = {}
    for index, (path, kind, w, l) in enumerate(devices):
        per_volt = (moved[index] - base) / base / STEP
        sigma = THRESHOLD[kit_name][kind] / math.sqrt(w * l)
        name = re.sub(r"_\d+$", "", path.split(".")[-1])
        count, slope, variance = groups.get(name, (0, 0.0, 0.0))
        groups[name] = (count + 1, slope + per_volt, variance + (per_volt * sigma) ** 2)
    return {name: (count, slope * STEP * 100, math.sqrt(variance) * 100) for name, (count, slope, variance) in groups.items()}


def study(kit_name, work):
    """(groups by share, MOS share, RB's, total, hand estimate) of the design target, in %."""
    design = sizing.design_target(kit_name)
    kit = kits.kit(kit_name)
    folder = (Path(work) / kit_name / "matching").resolve()
    text, devices = sensitivity_deck(design, folder)
    groups = read_sensitivity(spice.run(kit, text, folder, "sensitivity"), devices, kit_name)
    mos = math.sqrt(sum(share ** 2 for _, _, share in groups.values()))
    hand = estimate(design)
    ordered = dict(sorted(groups.items(), key=lambda item: -item[1][2]))
    return ordered, mos, hand["rb"] * 100, math.hypot(mos, hand["rb"] * 100), hand["total"] * 100
