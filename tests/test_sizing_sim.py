import math

import pytest

from lougyr import kits, sizing, spice
from lougyr.benches import vdba as bench
from lougyr.benches.measure import mos_devices, subcircuit, values
from lougyr.circuits import cgm_bias, vdba
from lougyr.devices import Devices
from lougyr.hdl import h
from lougyr.netlist import spice as netlist

KITS = list(kits.KITS)
CAPACITOR = {"sky130": "xc top 0 sky130_fd_pr__cap_mim_m3_1 w={w} l={w}",
             "sg13g2": "xc top 0 cap_cmim w={w}u l={w}u"}


def header(kit):
    return "\n".join(kit.models("tt") + [".temp 27"])


def ac_point(kit, folder, title, elements, frequency, expression):
    """One AC point of a deck at tt, 27 C, and the value of expression there."""
    deck = "\n".join([f"* {title}", header(kit), *elements, ".control", f"ac lin 1 {frequency} {frequency}",
                      f"let found = {expression}", "print found", ".endc", ".end"]) + "\n"
    return values(spice.run(kit, deck, folder, "point"))["found"]


@pytest.mark.parametrize("name", KITS)
def test_smallest_capacitor_against_ngspice(tmp_path, name):
    kit = kits.kit(name)
    found = ac_point(kit, tmp_path, "smallest mim capacitor",
                     [CAPACITOR[name].format(w=kit.cap_width), "vin top 0 dc 0 ac 1"],
                     "1meg", "mag(i(vin)) / (2 * pi * 1e6)")
    assert found == pytest.approx(kit.cap_least, rel=0.1)


def _pair(name, size):
    devices = Devices(name)
    module = h.Module(name="pairside")
    for port in ("d", "g", "s"):
        setattr(module, port, h.Port(name=port))
    for unit in range(sizing.PAIR_UNITS):
        setattr(module, f"u{unit}", devices.pmos(size)(d=module.d, g=module.g, s=module.s, b=module.s))
    return netlist(module)


@pytest.mark.parametrize("name", KITS)
def test_pair_gm_at_the_sized_bias_is_g(tmp_path, name):
    # one side of the pair at IBIAS, its gate at VCM and its drain where the folded sink holds it
    kit = kits.kit(name)
    design = sizing.design_target(name)
    elements = [_pair(name, design.devices["pair"]), "x1 d g s pairside", f"vg g 0 dc {kit.vcm} ac 1",
                "vd d 0 dc 0.25", f"is 0 s dc {design.ibias:.6g}", "cs s 0 1"]
    found = ac_point(kit, tmp_path, "input pair side at the sized current", elements, 10, "mag(i(vd))")
    assert found == pytest.approx(design.gm, rel=0.05)


@pytest.mark.parametrize("name", KITS)
def test_vdba_supply_current_against_the_estimate(tmp_path, name):
    kit = kits.kit(name)
    design = sizing.design_target(name)
    cells = tmp_path / "cells.spice"
    cells.write_text(netlist(vdba(name)) + netlist(cgm_bias(name)))
    models = tmp_path / "header.spice"
    models.write_text(header(kit) + f"\n.param vdd={kit.vdd}\n")
    devices = mos_devices(subcircuit(cells.read_text(), "vdba")[1], {kit.nmos.lower(), kit.pmos.lower()})
    text = bench.deck(kit, models, cells, devices)
    text = text[:text.index("ac dec")] + ".endc\n.end\n"
    # the estimate counts IBIAS at the sized current, drawn from the cell's own supply
    bias = "xbiasa ia fsa en vdd 0 cgm_bias"
    assert bias in text
    text = text.replace(bias, f"iia vdda ia {design.ibias:.6g}")
    found = abs(values(spice.run(kit, text, tmp_path, "idd"))["i(vdda)"])
    assert found == pytest.approx(design.vdba_current, rel=0.1)
    assert not math.isclose(found, design.supply_current, rel_tol=0.1)
