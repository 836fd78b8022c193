import importlib
import io
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from lougyr import cli, hdl, kits, netlist, sizing
from lougyr.hdl import standin

ROOT = Path(__file__).resolve().parents[1]
REFERENCES = ROOT / "tests" / "cases" / "netlists"
FILES = ("vdba.spice", "gyrator.spice", "cgm_bias.spice", "gyrator_bpf.spice", "gmid_nmos.spice", "gmid_pmos.spice",
         "centring.spice")
KITS = tuple(kits.KITS)


def render(out, path, root=ROOT, command="netlist"):
    arguments = [sys.executable, "-m", "lougyr.cli", command, "--out", str(out)]
    if command == "netlist":
        arguments.append("--bench-cells")
    result = subprocess.run(arguments, cwd=root, env={**os.environ, hdl.VARIABLE: path}, capture_output=True, text=True,
                            timeout=300)
    assert result.returncode == 0, result.stderr
    return out


def references(kit):
    digest = cli.digest(sizing.design_target(kit))
    return {name: netlist.reference(REFERENCES / kit / name, digest) for name in FILES}


@pytest.fixture(scope="module")
def jinja2_render(tmp_path_factory):
    return render(tmp_path_factory.mktemp("jinja2"), "jinja2")


# the committed references

@pytest.mark.parametrize("kit", KITS)
def test_references_are_there_and_current(kit):
    found = references(kit)
    assert set(found) == set(FILES)


def test_reference_missing_fails(tmp_path):
    with pytest.raises(netlist.NetlistDifference, match="can't be read"):
        netlist.reference(tmp_path / "vdba.spice", "0" * 16)


def test_reference_stale_fails(tmp_path):
    digest = cli.digest(sizing.design_target("sky130"))
    text = (REFERENCES / "sky130" / "vdba.spice").read_text()
    stale = "0123456789abcdef" if digest != "0123456789abcdef" else "fedcba9876543210"
    (tmp_path / "vdba.spice").write_text(text.replace(digest, stale, 1))
    with pytest.raises(netlist.NetlistDifference, match="stale"):
        netlist.reference(tmp_path / "vdba.spice", digest)


@pytest.mark.parametrize("first", ["* vdba for sky130\n", "* vdba for sky130, written by lougyr through Jinja2 3.1.6 "
                                   "from lougyr/circuits with the sizes of lougyr/sizing.py, size report {digest}\n"],
                         ids=["no digest", "jinja2 path"])
def test_reference_header_must_name_hdl21_and_digest(tmp_path, first):
    digest = cli.digest(sizing.design_target("sky130"))
    body = (REFERENCES / "sky130" / "vdba.spice").read_text().split("\n", 1)[1]
    (tmp_path / "vdba.spice").write_text(first.format(digest=digest) + body)
    with pytest.raises(netlist.NetlistDifference):
        netlist.reference(tmp_path / "vdba.spice", digest)


# both paths against the references

@pytest.mark.parametrize("kit", KITS)
def test_jinja2_path_matches_the_references(kit, jinja2_render):
    for name, text in references(kit).items():
        rendered = (jinja2_render / kit / name).read_text()
        assert " through Jinja2 " in rendered.split("\n", 1)[0]
        netlist.compare(text, rendered, f"{kit}/{name}")


@pytest.mark.parametrize("kit", KITS)
def test_hdl21_path_matches_the_references(kit, tmp_path):
    try:
        importlib.import_module("hdl21")
    except ModuleNotFoundError:
        pytest.skip("Hdl21 is not installed here, so only the Jinja2 path is compared with the references")
    out = render(tmp_path, "hdl21")
    for name, text in references(kit).items():
        rendered = (out / kit / name).read_text()
        netlist.compare(text, rendered, f"{kit}/{name}")
        assert rendered == text


def test_size_reports_name_the_path(tmp_path):
    out = render(tmp_path, "jinja2", command="size")
    for kit in KITS:
        text = (out / kit / "size.txt").read_text()
        assert any(line.startswith("netlists written through") and line.split()[-2] == "Jinja2" for line in text.split("\n"))
        assert '"netlister": "Jinja2 ' in (out / kit / "size.json").read_text()


def test_c2_shrunk_reaches_the_jinja2_path(tmp_path):
    copy = tmp_path / "project"
    shutil.copytree(ROOT / "lougyr", copy / "lougyr", ignore=shutil.ignore_patterns("__pycache__"))
    patch = subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / "tests" / "faults" / "c2_shrunk.patch")], cwd=copy,
                           capture_output=True, text=True)
    assert patch.returncode == 0, patch.stdout + patch.stderr
    out = render(tmp_path / "out", "jinja2", root=copy)
    for kit in KITS:
        text = references(kit)["gyrator.spice"]
        rendered = (out / kit / "gyrator.spice").read_text()
        units = sizing.design_target(kit).passives.c2_units
        assert sum(line.startswith("xc2_") for line in rendered.split("\n")) == round(units * 0.7) < units
        with pytest.raises(netlist.NetlistDifference, match=rf"gyrator\.xc2_{round(units * 0.7)} is missing"):
            netlist.compare(text, rendered, f"{kit}/gyrator.spice")


# the comparison

def _reference():
    return (REFERENCES / "sky130" / "gyrator.spice").read_text()


def test_compare_passes_the_same_netlist_in_another_order():
    lines = _reference().split("\n")
    start, end = lines.index(".SUBCKT gyrator X VCM IBIAS EN FS VDD VSS") + 1, len(lines) - 2
    body = lines[start:end]
    netlist.compare(_reference(), "\n".join(lines[:start] + body[::-1] + lines[end:]))


@pytest.mark.parametrize("old, new, says", [
    ("xc1_3 p w  sky130_fd_pr__cap_mim_m3_1 w='15.62' l='15.62'", "xc1_3 p w  sky130_fd_pr__cap_mim_m3_1 w='15.62' l='15.63'",
     r"gyrator\.xc1_3 has l = 15.63, the reference 15.62"),
    ("xc1_3 p w  sky130_fd_pr__cap_mim_m3_1 w='15.62' l='15.62'", "xc1_3 w p  sky130_fd_pr__cap_mim_m3_1 w='15.62' l='15.62'",
     r"gyrator\.xc1_3 connects w p"),
    ("xc1_3 p w  sky130_fd_pr__cap_mim_m3_1 w='15.62' l='15.62'", "xc1_3 p w  sky130_fd_pr__cap_mim_m3_2 w='15.62' l='15.62'",
     r"gyrator\.xc1_3 is a sky130_fd_pr__cap_mim_m3_2"),
    ("xc1_3 p w  sky130_fd_pr__cap_mim_m3_1 w='15.62' l='15.62'", "", r"gyrator\.xc1_3 is missing"),
    ("xc1_3 p w  sky130_fd_pr__cap_mim_m3_1 w='15.62' l='15.62'",
     "xc1_3 p w  sky130_fd_pr__cap_mim_m3_1 w='15.62' l='15.62'\nxc1_99 p w  sky130_fd_pr__cap_mim_m3_1 w='15.62' l='15.62'",
     r"gyrator\.xc1_99 is not in the reference"),
    ("xc1_3 p w  sky130_fd_pr__cap_mim_m3_1 w='15.62' l='15.62'",
     "xc1_3 p w  sky130_fd_pr__cap_mim_m3_1 w='15.62' l='15.62' m='2'", r"gyrator\.xc1_3 has m = 2, the reference None"),
    ("xvdba p X z w IBIAS EN FS VDD VSS  vdba", "xvdba X p z w IBIAS EN FS VDD VSS  vdba", r"gyrator\.xvdba connects X p"),
    (".SUBCKT gyrator X VCM IBIAS EN FS VDD VSS", ".SUBCKT gyrator VCM X IBIAS EN FS VDD VSS", r"gyrator has ports VCM X"),
    (".SUBCKT gyrator X VCM IBIAS EN FS VDD VSS", ".SUBCKT gyrator2 X VCM IBIAS EN FS VDD VSS", r"subcircuit gyrator is missing"),
], ids=["parameter", "nets", "model", "missing element", "extra element", "extra parameter", "subcircuit nets", "ports",
        "subcircuit"])
def test_compare_names_the_first_difference(old, new, says):
    text = _reference()
    assert old in text
    with pytest.raises(netlist.NetlistDifference, match=says):
        netlist.compare(text, text.replace(old, new, 1))


@pytest.mark.parametrize("old, new", [
    ("xc1_3 p w  sky130_fd_pr__cap_mim_m3_1 w='15.62' l='15.62'", "xc1_3 p w  sky130_fd_pr__cap_mim_m3_1 w='15.62' l=15.62"),
    ("xc1_3 p w  sky130_fd_pr__cap_mim_m3_1 w='15.62' l='15.62'", "c1_3 p w  sky130_fd_pr__cap_mim_m3_1 w='15.62' l='15.62'"),
    ("xc1_3 p w  sky130_fd_pr__cap_mim_m3_1 w='15.62' l='15.62'", "xc1_3 sky130_fd_pr__cap_mim_m3_1 w='15.62' l='15.62'"),
    ("xc1_4 p w  sky130_fd_pr__cap_mim_m3_1 w='15.62' l='15.62'", "xc1_3 p w  sky130_fd_pr__cap_mim_m3_1 w='15.62' l='15.62'"),
    (".ENDS\n.SUBCKT gyrator", ".SUBCKT gyrator"),
], ids=["unquoted value", "no x", "no nets", "placed twice", "no ends"])
def test_compare_fails_a_garbled_netlist(old, new):
    text = _reference()
    assert old in text
    with pytest.raises(netlist.NetlistDifference):
        netlist.compare(text, text.replace(old, new, 1))


def test_compare_fails_an_empty_netlist():
    with pytest.raises(netlist.NetlistDifference, match="no subcircuit"):
        netlist.compare(_reference(), "* nothing\n")


# the stand-in

@pytest.mark.parametrize("value, text", [
    (2.0, "2"), (2, "2"), (0.100346, "0.100346"), (1e-7, "1E-7"), (1.5e-05, "0.000015"), (0.1 + 0.2, "0.30000000000000004"),
    (-0.5, "-0.5"), (3.47 * standin.prefix.µ, "3.47u"), (1.0 * standin.prefix.µ, "1u"), ("w/2", "w/2"),
], ids=lambda value: repr(value))
def test_stand_in_writes_numbers_as_hdl21(value, text):
    assert standin.value_text(standin.Scalar.convert(value)) == text


def test_stand_in_float_parameter_keeps_its_point():
    @standin.paramclass
    class Params:
        w = standin.Param(dtype=float)

    assert standin.value_text(Params(w=2).w) == "2.0"


@standin.paramclass
class DeviceParams:
    w = standin.Param(dtype=standin.Scalar, default=1)


def _module():
    device = standin.ExternalModule(name="dev", port_list=[standin.Port(name="a"), standin.Port(name="b")],
                                    paramtype=DeviceParams)
    module = standin.Module(name="top")
    module.a = standin.Port(name="a")
    return module, device


def test_stand_in_fails_an_unconnected_port():
    module, device = _module()
    module.u1 = device()(a=module.a)
    with pytest.raises(standin.StandInError, match="port b of u1"):
        standin.netlist(module, io.StringIO())


def test_stand_in_fails_an_unknown_port():
    module, device = _module()
    with pytest.raises(standin.StandInError, match="no port c"):
        module.u1 = device()(a=module.a, b=module.a, c=module.a)


def test_stand_in_fails_a_signal_outside_the_module():
    module, device = _module()
    module.u1 = device()(a=module.a, b=standin.Signal(name="stray"))
    with pytest.raises(standin.StandInError, match="outside the module"):
        standin.netlist(module, io.StringIO())


def test_stand_in_fails_two_modules_of_one_name():
    top = standin.Module(name="top")
    top.a = standin.Port(name="a")
    for label in ("u1", "u2"):
        cell = standin.Module(name="cell")
        cell.a = standin.Port(name="a")
        setattr(top, label, cell(a=top.a))
    with pytest.raises(standin.StandInError, match="two different modules are named cell"):
        standin.netlist(top, io.StringIO())


# the choice of path

def test_choice_forced_jinja2():
    assert hdl.choose({hdl.VARIABLE: "jinja2"}) == "jinja2"


def test_choice_of_a_wrong_name_fails():
    with pytest.raises(hdl.NetlisterError, match="neither"):
        hdl.choose({hdl.VARIABLE: "hdl22"})


def test_wrong_path_name_stops_lougyr_with_one_line(tmp_path):
    result = subprocess.run([sys.executable, "-m", "lougyr.cli", "netlist", "--out", str(tmp_path)], cwd=ROOT,
                            env={**os.environ, hdl.VARIABLE: "hdl22"}, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert result.stderr.splitlines() == ["lougyr: LOUGYR_NETLISTER=hdl22 is neither hdl21 nor jinja2"]
    assert list(tmp_path.iterdir()) == []


def test_stand_in_fails_parameters_of_another_class():
    _, device = _module()

    @standin.paramclass
    class DeviceParams:
        w = standin.Param(dtype=standin.Scalar, default=1)

    with pytest.raises(standin.StandInError, match="takes DeviceParams"):
        device(DeviceParams())


def test_choice_without_hdl21(monkeypatch):
    real = importlib.import_module

    def missing(name, *arguments):
        if name == "hdl21":
            raise ModuleNotFoundError("No module named 'hdl21'", name="hdl21")
        return real(name, *arguments)

    monkeypatch.setattr(hdl.importlib, "import_module", missing)
    assert hdl.choose({}) == "jinja2"
    with pytest.raises(hdl.NetlisterError, match="Hdl21 is not installed"):
        hdl.choose({hdl.VARIABLE: "hdl21"})


def test_centring_file_names_the_path(tmp_path):
    from lougyr import centre

    found = sizing.load_centre("sky130")
    point = {"l_error": 4.3, "l_signed": 4.3, "gm_r": 1.12, "gm": 20.1, "r": 55.9, "c1": 4.97, "l_sim": 14.4,
             "l_calc": 13.8, "ibias": 1.69e-6}
    landing = {"f0": 1e6, "q": 2.0, "f0_bare": 1.02e6, "q_bare": 2.02, "l_error": 4.3}
    path = centre.write(kits.kit("sky130"), found, [{"points": [point]}], landing, sizing.design_target_for("sky130"),
                        sizing.design_target("sky130"), tmp_path)
    assert json.loads(path.read_text())["netlister"] == hdl.name()
    assert sizing.load_centre("sky130", tmp_path) == found


def _hdl21():
    try:
        return importlib.import_module("hdl21")
    except ModuleNotFoundError:
        pytest.skip("Hdl21 is not installed here, so the stand-in can't be held to it")


@pytest.mark.parametrize("target", [["--f0", "1.03meg"], ["--f0", "500k", "--q", "1.5"], ["--c1", "3p", "--cf", "1.5p"],
                                    ["--rdc", "4meg"]], ids=" ".join)
def test_both_paths_agree_away_from_the_design_target(tmp_path, target):
    _hdl21()
    outs = {}
    for path in hdl.PATHS:
        out = tmp_path / path
        # the paths write the netlists; the centring's runs are the same on both and are left out
        result = subprocess.run([sys.executable, "-m", "lougyr.cli", "size", "--kit", "sky130", "--kit", "sg13g2", "--out",
                                 str(out), "--model-only", *target], cwd=ROOT, env={**os.environ, hdl.VARIABLE: path},
                                capture_output=True, text=True, timeout=300)
        assert result.returncode == 0, result.stderr
        outs[path] = out
    for kit in KITS:
        for name in FILES[:4]:
            want, got = ((outs[path] / kit / name).read_text().split("\n", 1)[1] for path in hdl.PATHS)
            assert got == want, f"{kit}/{name}"


def test_stand_in_numbers_against_hdl21():
    real = _hdl21()
    values = [2.0, 0.29, 1e-7, 1.5e-5, 123456789.0, 123456.789, 0.1 + 0.2, 7, 0, -3.25, 1e-12, 6.256, 198.127, 0.100346]

    @real.paramclass
    class Params:
        a = real.Param(dtype=real.Scalar, desc="")

    device = real.ExternalModule(name="dev", port_list=[real.Port(name="a")], paramtype=Params)
    module = real.Module(name="top")
    module.a = real.Port(name="a")
    numbers = [*values, *(value * real.prefix.µ for value in values if value)]
    for index, value in enumerate(numbers):
        setattr(module, f"u{index}", device(Params(a=value))(a=module.a))
    stream = io.StringIO()
    real.netlist(module, stream, fmt="spice")
    written = netlist.elements(re.sub(r"\n\+ ", " ", stream.getvalue()))["top"][1]

    own = [*values, *(value * standin.prefix.µ for value in values if value)]
    for index, value in enumerate(own):
        assert standin.value_text(standin.Scalar.convert(value)) == written[f"xu{index}"][2]["a"], value
