import tomllib
from pathlib import Path

import pytest

from conftest import ROOT

CONFIGS = ["bpf_sky130", "bpf_sg13g2"]


def load(path):
    """The configuration with its included files, [[spec]], [[bench]] and [[cell]] lists joined."""
    path = Path(path)
    found = tomllib.loads(path.read_text())
    included = found.pop("include", None)
    if included:
        base = load(path.parent.parent / included)
        for key in ("spec", "bench", "cell"):
            found[key] = base.get(key, []) + found.get(key, [])
    return found


def unbuilt_stretch_rows(config_path, root):
    """Names of the stretch rows whose bench deck or layout is missing."""
    config = load(config_path)
    benches = {bench["name"]: bench for bench in config.get("bench", [])}
    cells = {cell["name"]: cell for cell in config.get("cell", [])}
    found = []
    for row in config.get("spec", []):
        if not row.get("stretch"):
            continue
        source, _, figure = row["figure"].partition(".")
        if figure == "area_um2":
            if source not in cells:
                raise ValueError(f"row {row['name']} reads the area of {source}, which is no cell")
            built = bool(cells[source].get("layout"))
        elif source in benches:
            bench = benches[source]
            built = "command" in bench or (root / bench.get("deck", "")).is_file()
        else:
            raise ValueError(f"row {row['name']} reads bench {source}, which the configuration lacks")
        if not built:
            found.append(row["name"])
    return found


def pending_rows(path, name):
    """{row: reason} of the configuration's own spec rows."""
    rows = {}
    for line in Path(path).read_text().splitlines():
        if not line.strip():
            continue
        key, _, reason = line.partition(" ")
        if key.startswith(f"{name}:spec:"):
            rows[key.split(":", 2)[2]] = reason.strip()
    return rows


def stretch_rows(path, kit):
    """Names of the rows listed as lougyr:stretch:ROW with a reason that starts with the kit's name."""
    found = []
    for line in Path(path).read_text().splitlines():
        key, _, reason = line.partition(" ")
        if key.startswith("lougyr:stretch:") and reason.strip().startswith(f"{kit}:"):
            found.append(key.split(":", 2)[2])
    return found


@pytest.mark.parametrize("name", CONFIGS)
def test_every_unbuilt_stretch_row_is_listed(name):
    kit = name.removeprefix("bpf_")
    unbuilt = unbuilt_stretch_rows(ROOT / "signoff" / f"{name}.toml", ROOT)
    assert sorted(unbuilt) == ["area"]
    listed = stretch_rows(ROOT / "signoff" / "pending", kit)
    for row in unbuilt:
        assert row in listed, f"lougyr:stretch:{row} is not listed for {kit}"


@pytest.mark.parametrize("name", CONFIGS)
def test_no_tool_row_stands_for_a_stretch_row(name):
    rows = pending_rows(ROOT / "signoff" / "pending", name)
    for row in ("thd", "f0_drift", "area"):
        assert not rows.get(row, "").startswith("tool:"), f"{name}:spec:{row} stands as a tool: row"


def test_a_row_of_another_kit_does_not_count(tmp_path):
    path = tmp_path / "pending"
    path.write_text("lougyr:stretch:thd  sg13g2: no bench\nlougyr:stretch:area  sky130 area\n")
    assert stretch_rows(path, "sky130") == []
    assert stretch_rows(path, "sg13g2") == ["thd"]


def _config(tmp_path, deck=False, layout=""):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "x.limits.toml").write_text(
        '[[spec]]\nname = "thd"\nfigure = "thd.thd"\nmax = 1\nstretch = true\n'
        '[[spec]]\nname = "area"\nfigure = "top.area_um2"\nmax = 9\nstretch = true\n'
        '[[spec]]\nname = "f0"\nfigure = "ac.f0"\nmax = 2\n')
    (tmp_path / "signoff" / "x.toml").write_text(
        f'include = "signoff/x.limits.toml"\n[[cell]]\nname = "top"\nlayout = "{layout}"\n'
        '[[bench]]\nname = "thd"\ndeck = "benches/thd.sp"\n[[bench]]\nname = "ac"\ncommand = "true"\n')
    if deck:
        (tmp_path / "benches").mkdir()
        (tmp_path / "benches" / "thd.sp").write_text("* thd\n.end\n")
    return tmp_path / "signoff" / "x.toml"


def test_built_rows_leave_the_list(tmp_path):
    assert unbuilt_stretch_rows(_config(tmp_path), tmp_path) == ["thd", "area"]


def test_a_deck_and_a_layout_build_their_rows(tmp_path):
    assert unbuilt_stretch_rows(_config(tmp_path, deck=True, layout="build/gds/top.gds"), tmp_path) == []


def test_a_row_of_an_unknown_bench_or_cell_fails(tmp_path):
    path = _config(tmp_path)
    path.write_text(path.read_text().replace('name = "thd"\ndeck', 'name = "noise"\ndeck'))
    with pytest.raises(ValueError, match="bench thd"):
        unbuilt_stretch_rows(path, tmp_path)
    path.write_text(path.read_text().replace('name = "top"', 'name = "core"'))
    with pytest.raises(ValueError):
        unbuilt_stretch_rows(path, tmp_path)


def test_a_garbled_configuration_fails(tmp_path):
    path = _config(tmp_path)
    path.write_text(path.read_text() + "[[bench]\n")
    with pytest.raises(tomllib.TOMLDecodeError):
        unbuilt_stretch_rows(path, tmp_path)
