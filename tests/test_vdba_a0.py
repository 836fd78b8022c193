import re
import subprocess

import pytest

from lougyr import kits
from lougyr.benches import vdba as bench
from lougyr.benches.measure import mos_devices, subcircuit, values
from lougyr.circuits import cgm_bias, vdba
from lougyr.netlist import spice


def cells(tmp_path, kit):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(spice(vdba(kit.name)) + spice(cgm_bias(kit.name)))
    header = tmp_path / "header.spice"
    header.write_text("\n".join(kit.models("tt") + [".temp 27", f".param vdd={kit.vdd}"]) + "\n")
    return netlist, header


def simulate(tmp_path, kit, text):
    (tmp_path / "deck.sp").write_text(text)
    (tmp_path / ".spiceinit").write_text(kit.spiceinit())
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env={"PATH": "/usr/local/bin:/usr/bin:/bin", "SPICE_USERINIT_DIR": str(tmp_path), **kit.environment()})
    assert done.returncode == 0, done.stdout[-2000:]
    return done.stdout


def run(tmp_path, kit, extra, replace=()):
    netlist, header = cells(tmp_path, kit)
    devices = mos_devices(subcircuit(netlist.read_text(), "vdba")[1], {kit.nmos.lower(), kit.pmos.lower()})
    text = bench.deck(kit, header, netlist, devices).replace("op\n", "op\n" + "\n".join(extra) + "\n", 1)
    # the step response is not needed here, and a forced W makes it slow
    text = re.sub(r"(?m)^(tran|wrdata) .*\n", "", text)
    for old, new in replace:
        assert old in text
        text = text.replace(old, new, 1)
    output = simulate(tmp_path, kit, text)
    return bench.figures(kit, output, devices)[0], values(output)


@pytest.mark.parametrize("name", ["sky130", "sg13g2"])
def test_a0_against_operating_point_conductances(tmp_path, name):
    kit = kits.kit(name)
    letter = bench.SATURATION[name][0]
    body = "gmbs" if name == "sky130" else "gmb"
    base = lambda device, model: f"@{letter}.xa.{device}.{letter}{model.lower()}"
    units = [f"xmp2_{unit}" for unit in range(4)]
    wanted = {"xmn2": kit.nmos, "xmnc2": kit.nmos, "xmpm2": kit.pmos, "xmpc2": kit.pmos, **dict.fromkeys(units, kit.pmos)}
    boosted = name == "sg13g2"
    if boosted:
        wanted |= {"xmpba2": kit.pmos, "xmnbo2": kit.nmos}
    extra = [f"print {base(device, model)}[gm] {base(device, model)}[gds] {base(device, model)}[{body}]" for device, model in wanted.items()]
    found, table = run(tmp_path, kit, extra)
    get = lambda device, quantity: table[f"{base(device, wanted[device])}[{quantity}]".lower()]

    gm = sum(get(unit, "gm") for unit in units)
    sink = get("xmn2", "gds") + sum(get(unit, "gds") for unit in units)
    # a booster multiplies the cascode's gm by one plus its own gain, that of a mirror-loaded pair
    boost = 1 + get("xmpba2", "gm") / (get("xmpba2", "gds") + get("xmnbo2", "gds")) if boosted else 1
    lower = get("xmnc2", "gds") * sink / (get("xmnc2", "gm") * boost + get("xmnc2", body) + get("xmnc2", "gds") + sink)
    upper = get("xmpc2", "gds") * get("xmpm2", "gds") / (get("xmpc2", "gm") + get("xmpc2", body) + get("xmpc2", "gds") + get("xmpm2", "gds"))
    assert found["gm"] == pytest.approx(gm * 1e6, rel=0.1)
    assert found["a0"] == pytest.approx(gm / (lower + upper), rel=0.25)


@pytest.mark.parametrize("name", ["sky130", "sg13g2"])
def test_rout_and_shift_against_a_second_simulation(tmp_path, name):
    kit = kits.kit(name)
    letter = bench.SATURATION[name][0]
    follower = f"@{letter}.xa.xmnf1.{letter}{kit.nmos.lower()}[vgs]"
    found, table = run(tmp_path, kit, [f"print {follower}"])
    assert found["shift"] == pytest.approx(-1e3 * table[follower.lower()], rel=0.02)

    # force W of dut c with an ac voltage and read the current that it takes
    forced = [("iw 0 wc dc 0 ac 1", "vforce wf 0 dc 0 ac 1\ncforce wf wc 1"),
              ("meas ac rout find vm(wc) at=1meg", "let zforce = 1/mag(vforce#branch)\nmeas ac rout find zforce at=1meg")]
    (tmp_path / "forced").mkdir()
    second, _ = run(tmp_path / "forced", kit, [], forced)
    assert second["rout"] == pytest.approx(found["rout"], rel=0.05)


@pytest.mark.parametrize("name", ["sky130", "sg13g2"])
def test_buffer_gain_against_a_driven_z(tmp_path, name):
    kit = kits.kit(name)
    found, _ = run(tmp_path, kit, [])

    # drive Z of dut c through 1 F and read W
    driven = [("clzc zcc 0 1", "clzc zcc zdrive 1\nvzdrive zdrive 0 dc 0 ac 1"), ("iw 0 wc dc 0 ac 1", "iw 0 wc dc 0"),
              ("meas ac rout find vm(wc) at=1meg", "meas ac rout find vm(wc) at=1meg\nmeas ac driven find vm(wc) at=1meg")]
    (tmp_path / "driven").mkdir()
    _, table = run(tmp_path / "driven", kit, [], driven)
    assert table["driven"] == pytest.approx(found["buffer_gain"], rel=3e-3)


def test_booster_loop_gain_against_operating_point(tmp_path):
    kit = kits.kit("sg13g2")
    netlist, header = cells(tmp_path, kit)
    ports, lines = subcircuit(netlist.read_text(), "vdba")
    base = lambda device, model: f"@n.xl1.{device}.n{model.lower()}"
    wanted = {"xmpba1": kit.pmos, "xmnbo1": kit.nmos, "xmnc1": kit.nmos, "xmn1": kit.nmos,
              **{f"xmp1_{unit}": kit.pmos for unit in range(4)}}
    prints = [f"print {base(device, model)}[gm] {base(device, model)}[gds] {base(device, model)}[gmb]" for device, model in wanted.items()]
    text = bench.loop_deck(kit, header, netlist, ports, lines)
    text = text.replace(bench.LOOP_SWEEP, "op\n" + "\n".join(prints) + "\n" + bench.LOOP_SWEEP)
    text = text.replace(".endc", "let gain1 = mag(loop1)\nmeas ac mid find gain1 at=10k\n.endc")
    table = values(simulate(tmp_path, kit, text))
    get = lambda device, quantity: table[f"{base(device, wanted[device])}[{quantity}]".lower()]

    # mirror-loaded pair into the cascode's gate, then the cascode as a follower onto the folded node
    booster = get("xmpba1", "gm") / (get("xmpba1", "gds") + get("xmnbo1", "gds"))
    fold = get("xmn1", "gds") + sum(get(f"xmp1_{unit}", "gds") for unit in range(4))
    follower = get("xmnc1", "gm") / (get("xmnc1", "gm") + get("xmnc1", "gmb") + get("xmnc1", "gds") + fold)
    assert table["mid"] == pytest.approx(booster * follower, rel=0.05)
