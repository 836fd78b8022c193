import subprocess
import sys

import pytest

from lougyr import kits
from conftest import ROOT


def test_unknown_kit_is_refused():
    with pytest.raises(kits.KitError, match="unknown kit 'nokit'"):
        kits.kit("nokit")


def test_cli_refuses_unknown_kit_with_one_line(tmp_path):
    done = subprocess.run([sys.executable, "-m", "lougyr.cli", "netlist", "--kit", "nokit", "--out", str(tmp_path)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 2
    assert done.stderr.strip().count("\n") == 0 and "nokit" in done.stderr
    assert not any(tmp_path.iterdir())


def test_missing_kit_under_pdk_root(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    for name in kits.KITS:
        with pytest.raises(kits.KitError, match="not installed"):
            kits.kit(name).models("tt")


@pytest.mark.parametrize("name, expected", [("sky130", "sky130.lib.spice tt"), ("sg13g2", "cornerMOSlv.lib mos_tt")])
def test_models_load_the_kits_libraries(name, expected):
    lines = kits.kit(name).models("tt")
    assert expected in lines[0]
    assert all((kits.kit(name).root / "libs.tech").as_posix() in line for line in lines)


def test_unknown_process_is_refused():
    with pytest.raises(kits.KitError):
        kits.kit("sky130").models("sf")


def test_nine_corners_named_as_in_the_specification():
    names = [kits.kit("sky130").corner_name(*corner) for corner in kits.kit("sky130").corners()]
    assert names == ["tt_m40", "tt_27", "tt_85", "ss_m40", "ss_27", "ss_85", "ff_m40", "ff_27", "ff_85"]


def test_sg13g2_spiceinit_loads_the_kits_compact_models():
    text = kits.kit("sg13g2").spiceinit()
    assert "psp103" in text and "num_threads=1" in text
