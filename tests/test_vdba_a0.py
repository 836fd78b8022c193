import re
import subprocess

import pytest

from lougyr import kits
from lougyr.benches import vdba as bench
from lougyr.benches.measure import mos_devices, subcircuit, values
from lougyr.circuits import vdba
from lougyr.netlist import spice


def run(tmp_path, kit, extra, replace=()):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(spice(vdba(kit.name)))
    header = tmp_path / "header.spice"
    header.write_text("\n".join(kit.models("tt") + [".temp 27", f".param vdd={kit.vdd}"]) + "\n")
    devices = mos_devices(subcircuit(netlist.read_text(), "vdba")[1], {kit.nmos.lower(), kit.pmos.lower()})
    text = bench.deck(kit, header, netlist, devices).replace("op\n", "op\n" + "\n".join(extra) + "\n", 1)
    # the step response is not needed here, and a forced W makes it slow
    text = re.sub(r"(?m)^(tran|wrdata) .*\n", "", text)
    for old, new in replace:
        assert old in text
        text = text.replace(old, new, 1)
    (tmp_path / "deck.sp").write_text(text)
    (tmp_path / ".spiceinit").write_text(kit.spiceinit())
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env={"PATH": "/usr/local/bin:/usr/bin:/bin", "SPICE_USERINIT_DIR": str(tmp_path), **kit.environment()})
    assert done.returncode == 0, done.stdout[-2000:]
    return bench.figures(kit, done.stdout, devices)[0], values(done.stdout)


@pytest.mark.parametrize("name", ["sky130", "sg13g2"])
def test_a0_against_operating_point_conductances(tmp_path, name):
    kit = kits.kit(name)
    letter = bench.SATURATION[name][0]
    body = "gmbs" if name == "sky130" else "gmb"
    base = lambda device, model: f"@{letter}.xa.{device}.{letter}{model.lower()}"
    units = [f"xmp2_{unit}" for unit in range(4)]
    wanted = {"xmn2": kit.nmos, "xmnc2": kit.nmos, "xmpm2": kit.pmos, "xmpc2": kit.pmos, **dict.fromkeys(units, kit.pmos)}
    extra = [f"print {base(device, model)}[gm] {base(device, model)}[gds] {base(device, model)}[{body}]" for device, model in wanted.items()]
    found, table = run(tmp_path, kit, extra)
    get = lambda device, quantity: table[f"{base(device, wanted[device])}[{quantity}]".lower()]

    gm = sum(get(unit, "gm") for unit in units)
    sink = get("xmn2", "gds") + sum(get(unit, "gds") for unit in units)
    lower = get("xmnc2", "gds") * sink / (get("xmnc2", "gm") + get("xmnc2", body) + get("xmnc2", "gds") + sink)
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
