import argparse
import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from lougyr import gmid, kits, spice
from lougyr.table import TABLES, TYPES, GmidError, file_name, load
from lougyr.benches.measure import need, values

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SHORTEST = {"sky130": 0.15, "sg13g2": 0.13}

# instance lines as the generator writes them, at L = 2 um
SKY130_SIDES = {2: "ad='0.58' As='0.58' pd='4.58' ps='4.58' nrd='0.145' nrs='0.145'",
                5: "ad='1.45' As='1.45' pd='10.58' ps='10.58' nrd='0.058' nrs='0.058'"}
FINGERS = {2: 1, 5: 1, 10: 2}


def instance(kit, device_type, width):
    model = getattr(kit, device_type)
    if kit.name == "sky130":
        return (f"xm d g 0 0 {model} w='{width}' l='2' nf='1' {SKY130_SIDES[width]} "
                "sa='0' sb='0' sd='0' mult='1' m='1'")
    return f"xm d g 0 0 {model} w='{width}u' l='2u' ng='{FINGERS[width]}' m='1'"


def operating_point(tmp_path, kit, device_type, width, vgs):
    """(ID/W in A/um, gm/ID in S/A) of one device from an op run."""
    sign = 1 if device_type == "nmos" else -1
    letter = gmid.LETTER[kit.name]
    base = f"@{letter}.xm.{letter}{getattr(kit, device_type)}"
    current = f"{base}[{gmid.PROBES[kit.name]['id'][0]}]"
    deck = "\n".join(["* table point", *kit.models("tt"), ".temp 27", instance(kit, device_type, width),
                      f"vd d 0 {sign * kit.vdd / 2:g}", f"vg g 0 {sign * vgs:g}",
                      ".control", "op", f"print {current} {base}[gm]", ".endc", ".end"]) + "\n"
    table = values(spice.run(kit, deck, tmp_path, "point"))
    drain, gm = abs(need(table, current)), abs(need(table, f"{base}[gm]"))
    return drain / width, gm / drain


def moderate(table, length=2, target=12.0):
    """The grid VGS whose gm/ID lies nearest the target."""
    peak_vgs = table.peak(length)[1]
    return min((row for row in table.rows(length) if row["vgs"] >= peak_vgs), key=lambda row: abs(row["gm_id"] - target))


def copy_case(tmp_path, case):
    shutil.copy(CASES / f"gmid_{case}.csv", tmp_path / "gmid_sky130_nmos.csv")
    return load("sky130", "nmos", folder=tmp_path)


ALL = [(name, device_type) for name in kits.KITS for device_type in TYPES]
NARROW = "the tables hold W = 5 um only; at the table's VGS a 2 um device has 0.84 to 1.36 of its ID/W"


# against direct simulation

@pytest.mark.parametrize("name, device_type", ALL)
def test_a_table_point_matches_an_operating_point(tmp_path, name, device_type):
    kit = kits.kit(name)
    row = moderate(load(name, device_type))
    density, ratio = operating_point(tmp_path, kit, device_type, 5, row["vgs"])
    assert density == pytest.approx(row["id_w"], rel=0.02)
    assert ratio == pytest.approx(row["gm_id"], rel=0.02)


@pytest.mark.parametrize("name, device_type, width", [
    ("sg13g2", "nmos", 10), ("sg13g2", "pmos", 10),
    *[pytest.param(name, device_type, 2, marks=pytest.mark.xfail(strict=True, reason=NARROW)) for name, device_type in ALL],
])
def test_a_table_point_holds_at_another_width(tmp_path, name, device_type, width):
    kit = kits.kit(name)
    row = moderate(load(name, device_type))
    density, ratio = operating_point(tmp_path, kit, device_type, width, row["vgs"])
    assert density == pytest.approx(row["id_w"], rel=0.02)
    assert ratio == pytest.approx(row["gm_id"], rel=0.02)


@pytest.mark.parametrize("name", list(kits.KITS))
def test_the_gate_capacitance_matches_an_ac_run(tmp_path, name):
    kit = kits.kit(name)
    length = SHORTEST[name]
    row = load(name, "nmos").row(length, kit.vdd)
    line = gmid.deck(kit, "nmos", lengths=(length,)).split("\n")
    device = next(text for text in line if text.startswith("xm0 "))
    assert "d0 g0 vss vss" in device
    deck = "\n".join(["* gate capacitance", *kit.models("tt"), ".temp 27", device.replace("d0 g0 vss vss", "d g 0 0"),
                      f"vd d 0 {kit.vdd / 2:g}", f"vg g 0 dc {kit.vdd:g} ac 1",
                      ".control", "ac lin 1 1meg 1meg", "let cgate = -imag(i(vg)) / (2 * pi * 1e6)", "print cgate",
                      ".endc", ".end"]) + "\n"
    found = values(spice.run(kit, deck, tmp_path, "gate"))
    assert row["cgg"] == pytest.approx(need(found, "cgate"), rel=0.05)


# the committed tables

@pytest.mark.parametrize("name, device_type", ALL)
def test_the_committed_tables_hold_every_length(name, device_type):
    table = load(name, device_type)
    assert table.lengths == pytest.approx(gmid.LENGTHS[name])
    for length in table.lengths:
        assert 20 < table.peak(length)[0] < 40

    # strong inversion at the shortest length
    row = table.row(SHORTEST[name], kits.kit(name).vdd)
    assert row["ft"] > 1e9
    assert row["gm_id"] < 10


@pytest.mark.parametrize("name, device_type", ALL)
def test_density_and_gm_id_are_inverse(name, device_type):
    table = load(name, device_type)
    for length in (2, 4):
        densities = [table.density(length, ratio) for ratio in (8, 10, 12, 14, 16)]
        assert densities == sorted(densities, reverse=True)
        for ratio, density in zip((8, 10, 12, 14, 16), densities):
            assert table.gm_id(length, density) == pytest.approx(ratio, rel=1e-9)
            assert table.at(length, ratio, "id_w") == density
            assert table.at(length, ratio, "gm_gds") > 1


@pytest.mark.parametrize("name, device_type", ALL)
def test_lookups_past_the_table_raise(name, device_type):
    table = load(name, device_type)
    peak, peak_vgs = table.peak(2)
    branch = [row for row in table.rows(2) if row["vgs"] >= peak_vgs]
    least = min(row["gm_id"] for row in branch)

    assert table.density(2, peak) == branch[0]["id_w"]
    with pytest.raises(GmidError, match="outside"):
        table.density(2, peak * (1 + 1e-6))
    assert table.density(2, least) == pytest.approx(branch[-1]["id_w"])
    with pytest.raises(GmidError, match="outside"):
        table.density(2, least * (1 - 1e-6))
    with pytest.raises(GmidError, match="outside"):
        table.gm_id(2, branch[0]["id_w"] * (1 - 1e-6))
    with pytest.raises(GmidError, match="outside"):
        table.gm_id(2, branch[-1]["id_w"] * (1 + 1e-6))


@pytest.mark.parametrize("length", [3, 0.3, 16])
def test_a_length_not_swept_raises(length):
    table = load("sky130", "nmos")
    for lookup in (lambda: table.density(length, 12), lambda: table.gm_id(length, 1e-6), lambda: table.peak(length),
                   lambda: table.at(length, 12, "ft")):
        with pytest.raises(GmidError, match="was not swept"):
            lookup()


def test_the_shortest_length_of_the_other_kit_is_not_swept():
    with pytest.raises(GmidError, match="was not swept"):
        load("sky130", "nmos").density(0.13, 12)
    with pytest.raises(GmidError, match="was not swept"):
        load("sg13g2", "nmos").density(0.15, 12)


def test_an_unknown_column_raises():
    with pytest.raises(GmidError, match="no column"):
        load("sky130", "nmos").at(2, 12, "vth")


# synthetic tables

@pytest.mark.parametrize("case, vgs", [("peak_first", 0.4), ("peak_last", 0.9)])
def test_the_peak_is_the_greatest_gm_id(tmp_path, case, vgs):
    table = copy_case(tmp_path, case)
    assert table.peak(2) == (25, pytest.approx(vgs))
    assert table.peak(4) == (25, pytest.approx(vgs))


def test_interpolation_between_rows(tmp_path):
    table = copy_case(tmp_path, "peak_first")
    assert table.density(2, 14) == pytest.approx(8e-8)
    assert table.at(2, 14, "vgs") == pytest.approx(0.65)
    assert table.gm_id(2, 8e-8) == pytest.approx(14)
    assert table.density(4, 14) == pytest.approx(4e-8)


def test_a_peak_at_the_last_row_leaves_one_point(tmp_path):
    table = copy_case(tmp_path, "peak_last")
    assert table.density(2, 25) == pytest.approx(5.2e-7)
    with pytest.raises(GmidError, match="outside"):
        table.density(2, 24)


def test_a_gm_id_met_twice_above_the_peak_raises(tmp_path):
    table = copy_case(tmp_path, "bump")
    assert table.density(2, 17) == pytest.approx(2e-8)
    assert table.density(2, 10) == pytest.approx(4e-7)
    with pytest.raises(GmidError, match="more than one VGS"):
        table.density(2, 15.5)
    assert table.gm_id(2, 1.6e-7) == pytest.approx(15)


@pytest.mark.parametrize("case, where, message", [
    ("first_line", "line 1", "generated-by comment"),
    ("header", "line 2", "header"),
    ("short_row", "line 5", "9 fields"),
    ("word", "line 6", "not a number"),
    ("nan", "line 4", "not a finite number"),
    ("negative_id", "line 7", "id is not positive"),
    ("zero_gm", "line 7", "gm is not positive"),
    ("vgs_not_rising", "line 5", "does not rise"),
    ("derived", "line 8", "gm_id 99 does not follow"),
    ("unphysical", "line 3", "above q/kT"),
    ("one_length", "", "at least two"),
])
def test_a_garbled_table_is_refused(tmp_path, case, where, message):
    with pytest.raises(GmidError) as refusal:
        copy_case(tmp_path, case)
    assert str(refusal.value).startswith(str(tmp_path / "gmid_sky130_nmos.csv"))
    assert where in str(refusal.value)
    assert message in str(refusal.value)


def test_a_missing_table_is_refused(tmp_path):
    with pytest.raises(GmidError, match="gmid_sky130_pmos_ss_85.csv"):
        load("sky130", "pmos", "ss", 85, folder=tmp_path)


@pytest.mark.parametrize("query", [("nokit", "nmos", "tt", 27), ("sky130", "cmos", "tt", 27), ("sky130", "nmos", "xx", 27),
                                   ("sky130", "nmos", "tt", 27.5)])
def test_a_bad_table_request_is_refused(query):
    with pytest.raises(GmidError):
        load(*query)


def test_the_table_of_another_device_is_refused(tmp_path):
    shutil.copy(TABLES / "gmid_sky130_pmos.csv", tmp_path / "gmid_sky130_nmos.csv")
    with pytest.raises(GmidError, match="line 1: not the generated-by comment"):
        load("sky130", "nmos", folder=tmp_path)


# the command

def arguments(*words):
    parser = argparse.ArgumentParser()
    gmid.add_arguments(parser)
    return parser.parse_args(list(words))


@pytest.mark.parametrize("words", [("--kit", "nokit"), ("--kit", "sky130", "nokit"), ("--process", "xx"), ("--temp", "warm")])
def test_the_command_refuses_a_bad_request(tmp_path, capsys, monkeypatch, words):
    monkeypatch.chdir(tmp_path)
    out = tmp_path / "tables"
    assert gmid.command(arguments(*words, "--out", str(out))) == 2
    error = capsys.readouterr().err
    assert len(error.strip().split("\n")) == 1
    assert not out.exists()
    assert list(tmp_path.iterdir()) == []


def test_the_command_refuses_a_kit_missing_under_pdk_root(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nothing"))
    assert gmid.command(arguments("--kit", "sg13g2", "--out", str(tmp_path / "tables"))) == 2
    assert "is not installed" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


def test_the_module_refuses_nokit(tmp_path):
    out = tmp_path / "tables"
    done = subprocess.run([sys.executable, "-m", "lougyr.gmid", "--kit", "nokit", "--out", str(out)],
                          cwd=tmp_path, capture_output=True, text=True, env={"PYTHONPATH": str(ROOT), "PATH": "/usr/bin:/bin"})
    assert done.returncode == 2
    assert len(done.stderr.strip().split("\n")) == 1
    assert "nokit" in done.stderr
    assert not out.exists()


def test_the_command_writes_the_committed_tables(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    out = tmp_path / "tables"
    assert gmid.command(arguments("--out", str(out))) == 0
    names = sorted(path.name for path in out.iterdir())
    assert names == sorted(file_name(name, device_type) for name, device_type in ALL)
    for name in names:
        assert (out / name).read_text() == (TABLES / name).read_text(), name

    # a sweep cut short or with other vectors is refused
    kit = kits.kit("sg13g2")
    sweep = tmp_path / "build" / "gmid" / "sg13g2_nmos_tt_27" / "sweep.txt"
    lines = sweep.read_text().split("\n")
    (tmp_path / "short.txt").write_text("\n".join(lines[:-10]) + "\n")
    with pytest.raises(GmidError, match="sweep points"):
        gmid.read_sweep(kit, "nmos", tmp_path / "short.txt")
    (tmp_path / "names.txt").write_text("\n".join([lines[0].replace("[ids]", "[ide]", 1)] + lines[1:]))
    with pytest.raises(GmidError, match="vector names"):
        gmid.read_sweep(kit, "nmos", tmp_path / "names.txt")
    with pytest.raises(GmidError, match="vector names"):
        gmid.read_sweep(kit, "pmos", sweep)
