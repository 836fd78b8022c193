import re

import pytest

from lougyr import kits
from lougyr.circuits import vdba
from lougyr.circuits.vdba import PORTS
from lougyr.netlist import spice

OTHER = {"sky130": "sg13_lv_", "sg13g2": "sky130_fd_pr__"}


@pytest.fixture(scope="module", params=list(kits.KITS))
def netlist(request):
    return request.param, spice(vdba(request.param))


def test_port_order_is_the_documented_one(netlist):
    _, text = netlist
    head = re.search(r"(?m)^\.SUBCKT vdba (.*)$", text)[1].split()
    assert head == list(PORTS) == ["P", "N", "Z", "W", "IBIAS", "EN", "FS", "VDD", "VSS"]


def test_netlist_names_only_the_kits_devices(netlist):
    name, text = netlist
    kit = kits.kit(name)
    models = {line.split()[5] for line in text.split("\n") if line.startswith("x")}
    assert models == {kit.nmos, kit.pmos}
    assert OTHER[name] not in text


def test_no_own_subcircuit_carries_a_multiplier(netlist):
    _, text = netlist
    own = {match.lower() for match in re.findall(r"(?im)^\.subckt (\S+)", text)}
    for line in text.split("\n"):
        if line.startswith("x"):
            words = line.split()
            assert words[5].lower() not in own
            assert re.search(r"\bm='1'", line) and not re.search(r"\bm='(?!1')", line)


def test_input_pair_is_split_into_equal_units(netlist):
    _, text = netlist
    pair = [line for line in text.split("\n") if re.match(r"xmp[12]_\d", line)]
    assert len(pair) == 8
    assert len({re.search(r"w='([^']+)' l='([^']+)'", line).groups() for line in pair}) == 1


def test_power_down_touches_no_signal_port(netlist):
    _, text = netlist
    for line in text.split("\n"):
        words = line.split()
        if line.startswith("x") and words[2] in ("EN", "enb"):
            assert not {"P", "N", "Z", "W"} & set(words[1:5:2]), line


def devices(text):
    return {line.split()[0]: line.split()[1:5] for line in text.split("\n") if line.startswith("x")}


def test_sg13g2_cascodes_are_boosted_and_switched_off():
    found = devices(spice(vdba("sg13g2")))
    for side, fold, top in ((1, "f1", "d1"), (2, "f2", "Z")):
        drain, gate, source, _ = found[f"xmnc{side}"]
        assert (drain, source) == (top, fold)
        assert found[f"xmpba{side}"][:2] == [gate, fold]
        assert found[f"xmpbb{side}"][1] == "vbn"
        assert found[f"xmnsw_{gate}"] == [gate, "enb", "VSS", "VSS"]
    assert "vbnc" not in {net for nodes in found.values() for net in nodes}


def test_sg13g2_follower_drain_rides_on_w():
    found = devices(spice(vdba("sg13g2")))
    assert found["xmnf1"] == ["fd", "Z", "W", "W"]
    assert found["xmnfc"] == ["x1", "bs", "fd", "W"]
    assert found["xmpbs"] == ["VSS", "W", "bs", "bs"]


def test_sky130_keeps_its_plain_cascodes():
    found = devices(spice(vdba("sky130")))
    assert found["xmnc2"][1] == "vbnc" and found["xmnf1"][0] == "x1"
    assert not [name for name in found if name.startswith(("xmpba", "xmnfc", "xmpbs"))]
