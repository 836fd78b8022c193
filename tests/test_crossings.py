import re
import shutil
import subprocess
import tomllib

import pytest

from lougyr import crossings, kits, sizing, spice
from lougyr.benches.filter import measure
from lougyr.centre import prepared
from lougyr.crossings import Corner, CrossingError
from conftest import ROOT

KITS = ("sky130", "sg13g2")
ROWS = ("f0", "q", "supply_current", "inductance_error")
SKY130 = kits.kit("sky130")
# the kits' names for fast and slow passives
PASSIVE_NAMES = {"sky130": {"low": "low", "high": "high"}, "sg13g2": {"low": "bcs", "high": "wcs"}}


def configuration(kit):
    return tomllib.loads((ROOT / f"signoff/crossings_{kit}.toml").read_text())


def locked(kit):
    return tomllib.loads((ROOT / f"signoff/bpf_{kit}.limits.toml").read_text())


# the signoff configurations

@pytest.mark.parametrize("kit", KITS)
def test_configuration_validates(kit):
    program = shutil.which("signoff")
    assert program, "signoff is not on the PATH"
    done = subprocess.run([program, "validate", f"signoff/crossings_{kit}.toml"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


@pytest.mark.parametrize("kit", KITS)
def test_rows_carry_the_locked_limits(kit):
    found = configuration(kit)
    assert "include" not in found
    assert found["kit"] == locked(kit)["kit"]
    bars = {row["name"]: row for row in locked(kit)["spec"]}
    rows = {row["name"]: row for row in found["spec"]}
    assert sorted(rows) == sorted(ROWS)
    for name, row in rows.items():
        assert {key: row.get(key) for key in ("figure", "min", "max", "unit")} == \
            {key: bars[name].get(key) for key in ("figure", "min", "max", "unit")}, name


@pytest.mark.parametrize("kit", KITS)
def test_every_corner_sets_the_passives(kit):
    for corner in configuration(kit)["corner"]:
        assert {"res", "cap"} <= corner.keys(), corner["name"]
        assert corner["res"] == corner["cap"], corner["name"]


@pytest.mark.parametrize("kit", KITS)
def test_configured_corners_are_the_study_corners(kit):
    names = {"typical": "typ", **PASSIVE_NAMES[kit]}
    nominal = kits.kit(kit).vdd
    configured = {corner["name"]: corner for corner in configuration(kit)["corner"]}
    assert sorted(configured) == sorted(corner.name for corner in crossings.CORNERS)
    for corner in crossings.CORNERS:
        entry = configured[corner.name]
        assert (entry["process"], entry["temp"], entry["res"]) == (corner.process, corner.temp, names[corner.passives])
        assert entry["vdd"] == pytest.approx(nominal * corner.supply, abs=1e-9)


# the header writer

def section(path, name):
    """(parameters, included files) of a section of a kit library."""
    text = re.search(rf"(?ms)^\.lib {name}\s*$(.*?)^\.endl", path.read_text())[1]
    parameters = re.findall(r"(?m)^\.param (\S+)", text)
    files = [word.strip("\"'") for word in re.findall(r"(?m)^\.include (\S+)", text)]
    return parameters, files


@pytest.mark.parametrize("library", crossings.LIBRARIES)
def test_pieces_are_the_kit_sections(library):
    path = SKY130.check_installed() / "libs.tech" / library / "sky130.lib.spice"
    for process in crossings.PROCESSES:
        assert crossings.pieces(library, process, "typical") == section(path, process), process
    for name, passives in (("ll", "low"), ("hh", "high")):
        assert crossings.pieces(library, "tt", passives) == section(path, name), name


def kit_tree(root, library="ngspice", left_out=()):
    folder = root / "sky130A" / "libs.tech" / library
    _, files = crossings.pieces(library, "ss", "low")
    for name in files:
        if name not in left_out:
            (folder / name).parent.mkdir(parents=True, exist_ok=True)
            (folder / name).write_text("* piece\n")
    return folder


def test_header_lines(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    folder = kit_tree(tmp_path)
    lines = crossings.header(SKY130, Corner("slow", "ss", -40, 0.9, "low"))
    assert lines == [".param mc_mm_switch=0", ".param mc_pr_switch=0", f".include {folder}/corners/ss.spice",
                     f".include {folder}/r+c/res_low__cap_low.spice", f".include {folder}/r+c/res_low__cap_low__lin.spice",
                     f".include {folder}/corners/ss/specialized_cells.spice", ".temp -40", ".option reltol=1e-4",
                     ".param vdd=1.62"]
    path = crossings.write_header(SKY130, Corner("slow", "ss", -40, 0.9, "low"), tmp_path / "run")
    assert path.read_text() == "\n".join(lines) + "\n"


def test_a_missing_kit_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    kit_tree(tmp_path, left_out=["r+c/res_low__cap_low__lin.spice"])
    with pytest.raises(CrossingError, match="res_low__cap_low__lin.spice"):
        crossings.header(SKY130, Corner("slow", "ss", -40, 1.0, "low"))
    with pytest.raises(CrossingError, match="specialized_cells"):
        crossings.header(SKY130, Corner("fast", "ff", 85, 1.0, "low"))


def test_a_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kits.KitError):
        crossings.header(SKY130, Corner("slow", "ss", -40, 1.0, "low"))


@pytest.mark.parametrize("corner, library, word", [
    (Corner("x", "slow", -40, 1.0, "low"), "ngspice", "process"),
    (Corner("x", "SS", -40, 1.0, "low"), "ngspice", "process"),
    (Corner("x", "leak", -40, 1.0, "low"), "ngspice", "process"),
    (Corner("x", "ss", -40, 1.0, "nom"), "ngspice", "passives"),
    (Corner("x", "ss", -40, 1.0, "low"), "continuous", "library"),
])
def test_a_wrong_name_fails(corner, library, word):
    with pytest.raises(CrossingError, match=word):
        crossings.header(SKY130, corner, library)


def test_only_sky130():
    with pytest.raises(CrossingError, match="sg13g2"):
        crossings.header(kits.kit("sg13g2"), Corner("x", "ss", -40, 1.0, "low"))


# figures

def test_unit_readings():
    found = crossings.read_units("i(vr) = -1.468186e-06\nci = 3.130668e-07\n")
    assert found["r_unit"] == pytest.approx(0.01 / 1.468186e-06 * 1e-3)
    assert found["c_unit"] == pytest.approx(0.49826, rel=1e-5)
    with pytest.raises(crossings.BenchError, match="ci"):
        crossings.read_units("i(vr) = -1.468186e-06\n")
    with pytest.raises(crossings.BenchError, match="no current"):
        crossings.read_units("i(vr) = 0\nci = 3.1e-07\n")


def test_rc_ratio():
    typical = {"r_unit": 6.811108, "c_unit": 0.49826}
    # 0.85 of R at 85 C, where it reads 6.293068 kOhm, and C low: 1 / (0.7854 x 0.8767)
    fast = {"r_unit": 5.34911, "c_unit": 0.43682}
    assert crossings.rc_ratio(fast, typical) == pytest.approx(1.4524, abs=1e-4)
    assert crossings.rc_ratio(typical, typical) == 1


def test_nominal_range():
    found = crossings.nominal_range({"tt_27": 1.0, "slow_cold_slow_rc": 0.7, "fast_hot_low_fast_rc": 1.4, "slow_cold": 9.0},
                                    0.7, 1.4)
    assert found == {"r_low": 0.7, "r_high": 1.4, "least": 1.0, "most": 1.0, "met": True}
    found = crossings.nominal_range({"tt_27": 2.0, "slow_cold_slow_rc": 1.4, "fast_hot_low_fast_rc": 2.9}, 0.7, 1.4)
    assert found["least"] == pytest.approx(1.0) and found["most"] == pytest.approx(1.4 / 1.45)
    assert not found["met"]


@pytest.mark.parametrize("f0, word", [
    ({"tt_27": 1.0, "slow_cold_slow_rc": 0.7}, "fast_hot_low_fast_rc"),
    ({"tt_27": 0.0, "slow_cold_slow_rc": 0.7, "fast_hot_low_fast_rc": 1.4}, "tt_27"),
    ({"tt_27": 1.0, "slow_cold_slow_rc": float("nan"), "fast_hot_low_fast_rc": 1.4}, "slow_cold_slow_rc"),
])
def test_nominal_range_needs_three_numbers(f0, word):
    with pytest.raises(CrossingError, match=word):
        crossings.nominal_range(f0, 0.7, 1.4)


def test_limits_are_the_locked_ones():
    row = next(row for row in locked("sky130")["spec"] if row["name"] == "f0")
    assert crossings.limits() == (row["min"], row["max"])


def test_limits_without_an_f0_row(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "f0"\nmin = 0.7\n')
    with pytest.raises(CrossingError, match="no f0 row"):
        crossings.limits(path)


def test_csv_round_trip(tmp_path):
    found = {("tt_27", "ngspice"): dict(zip(crossings.FIELDS[2:], (1.01674, 1.98999, 5.68095, 19.8815, 6.81111, 0.49826)))}
    path = crossings.write_csv(found, tmp_path / "crossings.csv")
    assert crossings.read_csv(path) == found
    path.write_text("corner,library,f0\ntt_27,ngspice,1.0\n")
    with pytest.raises(CrossingError, match="columns"):
        crossings.read_csv(path)


# against the kit's own library

def run_units(tmp_path, corners):
    design = sizing.design_target("sky130")
    text = crossings.units(SKY130, design)
    jobs = []
    for corner in corners:
        folder = tmp_path / corner.name
        header = crossings.write_header(SKY130, corner, folder)
        (folder / "cells.spice").write_text(text)
        jobs.append((SKY130, crossings.units_deck(header, folder / "cells.spice"), folder, "units"))
    return {corner.name: crossings.read_units(log) for corner, log in zip(corners, spice.run_many(jobs, 3))}


def test_passive_pieces_move_the_unit_resistor(tmp_path):
    corners = [Corner(f"{passives}_{temp}", "tt", temp, 1.0, passives)
               for passives, temp in (("typical", 27), ("low", 27), ("high", 27), ("typical", -40), ("typical", 85))]
    found = run_units(tmp_path, corners)
    typical = found["typical_27"]["r_unit"]
    # res_xhigh_po__var_mult is -0.15 and 0.15 in the low and high pieces
    assert found["low_27"]["r_unit"] / typical == pytest.approx(0.85, abs=1e-3)
    assert found["high_27"]["r_unit"] / typical == pytest.approx(1.15, abs=1e-3)
    # the design's unit, and its temperature coefficient as the temperature study read it on the
    # 0.69 x 2.16 um unit (7.539, 6.811 and 6.293 kOhm), less the heads' larger share of a shorter unit
    assert typical * 1e3 == pytest.approx(sizing.design_target("sky130").passives.unit_value, rel=1e-3)
    assert found["typical_-40"]["r_unit"] / typical == pytest.approx(7.539 / 6.811, rel=2e-3)
    assert found["typical_85"]["r_unit"] / typical == pytest.approx(6.293 / 6.811, rel=2e-3)
    assert found["low_27"]["c_unit"] < found["typical_27"]["c_unit"] < found["high_27"]["c_unit"]


def test_header_reproduces_the_ss_section(tmp_path):
    design = sizing.design_target("sky130")
    corner = Corner("ss_27", "ss", 27, 1.0, "typical")
    pieces = crossings.simulate(SKY130, design, [(corner, "ngspice")], tmp_path / "pieces", benches=("ac",))
    models, cells, _ = prepared(SKY130, design, tmp_path / "section", "ss", 27, coefficient=True)
    section, _ = measure(SKY130, "ac", tmp_path / "section", models, cells)
    assert pieces[("ss_27", "ngspice")]["f0"] == pytest.approx(section["f0"], rel=1e-3)


@pytest.fixture(scope="module")
def passive_cases(tmp_path_factory):
    design = sizing.design_target("sky130")
    chosen = [(corner, "ngspice") for corner in crossings.CORNERS if corner.name in (crossings.LOW_CASE, crossings.HIGH_CASE)]
    found = crossings.simulate(SKY130, design, chosen, tmp_path_factory.mktemp("crossings"), 3, benches=("ac", "supply"))
    return {name: figures for (name, _), figures in found.items()}


@pytest.mark.xfail(strict=True, reason="with res_xhigh_po's temperature coefficient f0 reads 0.6994 MHz at slow_cold_slow_rc "
                                       "and 1.441 MHz at fast_hot_low_fast_rc, and no nominal meets both before the bias trim")
def test_passive_corner_f0(passive_cases):
    least, most = crossings.limits()
    for name, figures in passive_cases.items():
        assert least <= figures["f0"] <= most, name


@pytest.mark.xfail(strict=True, reason="with res_xhigh_po's temperature coefficient the filter and its bias draw 30.67 uA at "
                                       "fast_hot_low_fast_rc, where R is 21% below typical")
def test_passive_corner_supply_current(passive_cases):
    bar = next(row for row in locked("sky130")["spec"] if row["name"] == "supply_current")["max"]
    for name, figures in passive_cases.items():
        assert figures["idd"] <= bar, name
