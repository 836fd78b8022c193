import re
from collections import Counter
from pathlib import Path

import pytest

from lougyr import kits, sizing
from lougyr.circuits.gyrator import cgm_bias, gyrator, gyrator_bpf
from lougyr.circuits.vdba import PORTS as VDBA_PORTS
from lougyr.netlist import spice

ROOT = Path(__file__).resolve().parents[1]
OTHER = {"sky130": "sg13g2", "sg13g2": "sky130"}
OWN = {"vdba", "gyrator", "cgm_bias"}
SIGNALS = {"X", "OUT", "IN", "VCM", "p", "z", "w", "m"}
CELLS = {"gyrator": gyrator, "cgm_bias": cgm_bias, "gyrator_bpf": gyrator_bpf}
PORTS = {
    "gyrator": "X VCM IBIAS EN FS VDD VSS",
    "cgm_bias": "IBIAS FS EN VDD VSS",
    "gyrator_bpf": "IN OUT VCM EN VDD VSS",
}


@pytest.fixture(scope="module", params=list(kits.KITS))
def kit(request):
    return kits.kit(request.param)


@pytest.fixture(scope="module")
def design(kit):
    return sizing.design_target(kit.name)


@pytest.fixture(scope="module")
def netlists(kit):
    return {name: spice(make(kit.name)) for name, make in CELLS.items()}


def cell(text, name):
    found = re.search(rf"(?ms)^\.SUBCKT {name} (.*?)$\n(.*?)^\.ENDS", text)
    return found[1].split(), [line for line in found[2].split("\n") if line.strip()]


def elements(lines):
    found = {}
    for line in lines:
        words = [word for word in line.split() if "=" not in word]
        found[words[0]] = (words[1:-1], words[-1], dict(re.findall(r"(\w+)='([^']*)'", line)))
    return found


def flatten(text, name, nets=None, path=""):
    ports, lines = cell(text, name)
    nets = nets or {port: port for port in ports}
    for label, (nodes, model, params) in elements(lines).items():
        nodes = [nets.get(node, path + node) for node in nodes]
        if model in OWN:
            yield from flatten(text, model, dict(zip(cell(text, model)[0], nodes)), f"{path}{label}.")
        else:
            yield path + label, nodes, model, params


def um(kit, printed):
    # sg13g2 sizes are held in metres, so hdl21 prints them with a u suffix
    suffix = "u" if kit.name == "sg13g2" else ""
    assert printed.endswith(suffix) and re.fullmatch(r"[\d.]+", printed[:len(printed) - len(suffix)]), printed
    return float(printed[:len(printed) - len(suffix)])


def capacitors(kit, found):
    return Counter(tuple(nodes) for nodes, model, _ in found.values() if model == kit.cap)


def resistors(kit, found):
    return {label: (nodes, params) for label, (nodes, model, params) in found.items() if model == kit.res}


def walk(left, start, end, strings=1):
    """pop the resistors of one string from start to end, each inner node joining exactly two"""
    chain, node = [], start
    while node != end:
        steps = sorted(label for label, (nodes, _) in left.items() if node in nodes[:2])
        assert len(steps) == (strings if node == start else 1), f"{node} joins {len(steps)} resistors not yet walked"
        nodes, params = left.pop(steps[0])
        chain.append(params)
        node = nodes[1] if nodes[0] == node else nodes[0]
    return chain


def check_chain(kit, chain, count, width, length):
    assert len(chain) == count
    for params in chain:
        assert um(kit, params["w"]) == pytest.approx(width, abs=1e-4)
        assert um(kit, params["l"]) == pytest.approx(length, abs=1e-4)


# ports and devices

@pytest.mark.parametrize("name", list(PORTS))
def test_port_order(netlists, name):
    ports, _ = cell(netlists[name], name)
    assert ports == PORTS[name].split()


@pytest.mark.parametrize("name", list(CELLS))
def test_only_own_cells_and_kit_devices(kit, netlists, name):
    text = netlists[name]
    other = kits.kit(OTHER[kit.name])
    allowed = OWN | {kit.nmos, kit.pmos, kit.cap, kit.res}
    for subckt in re.findall(r"(?m)^\.SUBCKT (\S+)", text):
        _, lines = cell(text, subckt)
        assert all(line[0] == "x" for line in lines), subckt
        for label, (_, model, _) in elements(lines).items():
            assert model in allowed, label
    for device in (other.nmos, other.pmos, other.cap, other.res):
        assert device not in text


@pytest.mark.parametrize("name", list(CELLS))
def test_no_multiplier_but_one(netlists, name):
    for line in netlists[name].split("\n"):
        if line.startswith("x"):
            assert all(value == "1" for value in re.findall(r"\bm\s*=\s*'?([^'\s]*)", line)), line


# plates and chains

def test_gyrator_plates(kit, design, netlists):
    found = elements(cell(netlists["gyrator"], "gyrator")[1])
    passive = design.passives
    assert capacitors(kit, found) == {("p", "w"): passive.c1_units, ("z", "X"): passive.c2_units}


def test_bpf_plates(kit, design, netlists):
    found = elements(cell(netlists["gyrator_bpf"], "gyrator_bpf")[1])
    passive = design.passives
    assert capacitors(kit, found) == {("OUT", "VSS"): passive.cf_units, ("m", "IN"): passive.cc_units}


@pytest.mark.parametrize("name", list(CELLS))
def test_capacitors_are_the_unit_square(kit, design, netlists, name):
    found = elements(cell(netlists[name], name)[1])
    for label, (_, model, params) in found.items():
        # the fast-start timer's capacitor is no unit of the tank's
        side = design.devices["ctk"].w if label == "xctk" else design.passives.cap_side
        if model == kit.cap:
            assert um(kit, params["w"]) == um(kit, params["l"]) == pytest.approx(side, abs=1e-4)


# each cell's resistors, as (start, end, count field, length field) chains
CHAINS = {
    "gyrator": [("p", "VCM", "r_units", "unit_length"), ("w", "X", "rdc_segments", "rdc_length")],
    "cgm_bias": [("VDD", "rb", "rb_units", "unit_length")],
    "gyrator_bpf": [("m", "OUT", "rf_units", "unit_length")],
}


@pytest.mark.parametrize("name", list(CHAINS))
def test_resistor_chains(kit, design, netlists, name):
    left = resistors(kit, elements(cell(netlists[name], name)[1]))
    passive = design.passives
    assert {nodes[2] for nodes, _ in left.values()} == {"VSS"}

    # RB in parallel strings, each as many times RB's units long
    strings = sizing.RB_STRINGS[kit.name] if name == "cgm_bias" else 1
    for start, end, count, length in CHAINS[name]:
        for left_over in range(strings, 0, -1):
            check_chain(kit, walk(left, start, end, left_over), getattr(passive, count) * strings, passive.res_width,
                        getattr(passive, length))
    assert not left


# hierarchy

def test_vdba_sits_on_the_gyrator_nets(netlists):
    text = netlists["gyrator"]
    ports, _ = cell(text, "vdba")
    [nodes] = [nodes for nodes, model, _ in elements(cell(text, "gyrator")[1]).values() if model == "vdba"]
    assert ports == list(VDBA_PORTS)
    assert dict(zip(ports, nodes)) == {"P": "p", "N": "X", "Z": "z", "W": "w",
                                       "IBIAS": "IBIAS", "EN": "EN", "FS": "FS", "VDD": "VDD", "VSS": "VSS"}


def test_bpf_wires_the_bias_into_the_gyrator(netlists):
    found = elements(cell(netlists["gyrator_bpf"], "gyrator_bpf")[1])
    placed = {model: nodes for nodes, model, _ in found.values() if model in OWN}
    assert placed == {"gyrator": ["OUT", "VCM", "ibias", "EN", "fs", "VDD", "VSS"],
                      "cgm_bias": ["ibias", "fs", "EN", "VDD", "VSS"]}


# constant-gm bias

def test_bias_mirror_units(kit, design, netlists):
    text = netlists["cgm_bias"]
    found = elements(cell(text, "cgm_bias")[1])
    pmos = Counter(tuple(nodes) for nodes, model, _ in found.values() if model == kit.pmos)
    nmos = Counter(tuple(nodes) for nodes, model, _ in found.values() if model == kit.nmos)
    units = sizing.PAIR_UNITS

    assert pmos[("a", "a", "VDD", "VDD")] == units
    assert pmos[("b", "a", "rb", "rb")] == units * sizing.BIAS_K
    assert pmos[("IBIAS", "a", "VDD", "VDD")] == units
    assert nmos[("b", "b", "VSS", "VSS")] == sizing.MIRROR_UNITS
    assert nmos[("a", "b", "VSS", "VSS")] == sizing.MIRROR_UNITS


def test_bias_units_match_the_input_pair(kit, design, netlists):
    pair = design.devices["pair"]
    vdba_found = elements(cell(spice(gyrator(kit.name)), "vdba")[1])
    pair_sizes = {(params["w"], params["l"]) for label, (_, _, params) in vdba_found.items()
                  if re.fullmatch(r"xmp[12]_\d+", label)}
    assert len(pair_sizes) == 1

    found = elements(cell(netlists["cgm_bias"], "cgm_bias")[1])
    mirror = [params for nodes, model, params in found.values()
              if model == kit.pmos and nodes[1] == "a" and nodes[0] in ("a", "b", "IBIAS")]
    assert len(mirror) == sizing.PAIR_UNITS * (2 + sizing.BIAS_K)
    assert {(params["w"], params["l"]) for params in mirror} == pair_sizes
    w, l = pair_sizes.pop()
    assert um(kit, w) == pytest.approx(pair.w, abs=1e-4)
    assert um(kit, l) == pytest.approx(pair.l, abs=1e-4)


# power-down

@pytest.mark.parametrize("name", list(CELLS))
def test_power_down_switches_no_signal_node(kit, netlists, name):
    for label, nodes, model, _ in flatten(netlists[name], name):
        if model in (kit.nmos, kit.pmos) and (nodes[1] == "EN" or nodes[1].split(".")[-1] == "enb"):
            touched = {nodes[0].split(".")[-1], nodes[2].split(".")[-1]}
            assert not touched & SIGNALS, label


def test_bias_enable_low_holds_zero_current(kit, netlists):
    found = elements(cell(netlists["cgm_bias"], "cgm_bias")[1])
    switches = {(model, nodes[1], frozenset((nodes[0], nodes[2]))) for nodes, model, _ in found.values()
                if model in (kit.nmos, kit.pmos)}

    assert (kit.pmos, "EN", frozenset(("enb", "VDD"))) in switches
    assert (kit.nmos, "EN", frozenset(("enb", "VSS"))) in switches
    assert (kit.pmos, "EN", frozenset(("a", "VDD"))) in switches
    assert (kit.nmos, "enb", frozenset(("b", "VSS"))) in switches


# planted fault

def test_c2_fault_draws_seventy_percent(tmp_path, design):
    patch = (ROOT / "tests" / "faults" / "c2_shrunk.patch").read_text().split("\n")
    assert patch[0].startswith("Deliberate test bug")
    assert "+++ b/lougyr/circuits/gyrator.py" in patch
    removed = [line[1:] for line in patch if line.startswith("-") and not line.startswith("---")]
    added = [line[1:] for line in patch if line.startswith("+") and not line.startswith("+++")]
    assert len(removed) == len(added) == 1
    assert "* 0.7" in added[0]

    source = (ROOT / "lougyr" / "circuits" / "gyrator.py").read_text()
    assert source.count(removed[0] + "\n") == 1
    copy = tmp_path / "gyrator.py"
    copy.write_text(source.replace(removed[0] + "\n", added[0] + "\n"))

    # read the unit count straight off the c2 line rather than importing the copy
    drawn = re.compile(r'_capacitors\(module, devices, design, "c2", (.+), z, X\)')
    count = lambda text: eval(drawn.search(text)[1], {}, {"passive": design.passives})
    assert count(source) == design.passives.c2_units
    assert count(copy.read_text()) == round(design.passives.c2_units * 0.7)
    assert count(copy.read_text()) < design.passives.c2_units
