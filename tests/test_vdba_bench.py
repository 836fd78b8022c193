import os
import subprocess
import sys

import pytest

from lougyr import kits
from lougyr.benches import vdba as bench
from lougyr.benches.measure import BenchError, mos_devices, saturation_margin, subcircuit, values
from conftest import FIXTURES, ROOT

LOG = (FIXTURES / "vdba_sky130_tt_27.ngspice.txt").read_text()
NETLIST = (FIXTURES / "vdba_sky130.spice").read_text()
KIT = kits.kit("sky130")


def devices():
    return mos_devices(subcircuit(NETLIST, "vdba")[1], {KIT.nmos, KIT.pmos})


def point(name, vds, vdsat, current=1e-6, gate="g"):
    return (name, ["d", gate, "s", "b"], vds, vdsat, current)


def test_recorded_run_gives_its_figures():
    found, worst = bench.figures(KIT, LOG, devices())
    assert found["a0"] == pytest.approx(7929.78, rel=1e-4)
    assert found["rout"] == pytest.approx(156.54, rel=1e-3)
    assert found["gm"] == pytest.approx(21.519, rel=1e-3)
    assert found["margin"] == pytest.approx(124.06, rel=1e-3)
    assert found["shift"] == pytest.approx(-609.77, rel=1e-3)


def test_margin_just_either_side_of_the_row():
    assert saturation_margin([point("a", 0.149, 0.1)])[0] == pytest.approx(0.049)
    assert saturation_margin([point("a", 0.151, 0.1)])[0] == pytest.approx(0.051)


@pytest.mark.parametrize("order", [1, -1])
def test_margin_picks_the_least_in_either_order(order):
    points = [point("wide", 0.9, 0.1), point("narrow", 0.2, 0.12)][::order]
    assert saturation_margin(points) == (pytest.approx(0.08), "narrow")


def test_pmos_signs_are_taken_as_magnitudes():
    assert saturation_margin([point("p", -0.3, -0.1)])[0] == pytest.approx(0.2)


def test_logic_dummies_and_off_devices_are_left_out():
    points = [point("switch", 0.0, 0.3, gate="enb"), point("dummy", 0.0, 0.1),
              point("off", 0.0, 0.1, current=0.9e-9), point("on", 0.5, 0.1, current=1.1e-9)]
    points[1] = ("dummy", ["t", "t", "t", "t"], 0.0, 0.1, 0.0)
    assert saturation_margin(points, ("enb",)) == (pytest.approx(0.4), "on")


def test_nothing_to_judge_fails():
    with pytest.raises(BenchError):
        saturation_margin([point("switch", 0.0, 0.3, gate="en")], ("en",))


def test_a_missing_device_line_fails():
    cut = "\n".join(line for line in LOG.split("\n") if "xmnf1" not in line)
    with pytest.raises(BenchError, match="xmnf1"):
        bench.figures(KIT, cut, devices())


def test_a_garbled_figure_fails():
    broken = "\n".join(line for line in LOG.split("\n") if not line.startswith("a0"))
    with pytest.raises(BenchError, match="a0"):
        bench.figures(KIT, broken + "\na0 = 1.2.3\n", devices())


def test_a_netlist_without_the_cell_fails():
    with pytest.raises(BenchError):
        subcircuit(".subckt other a b\n.ends\n", "vdba")


def test_bench_without_its_environment_exits_nonzero(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "lougyr.benches.vdba", "sky130"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode == 1 and "vdba bench" in done.stderr


def test_bench_on_a_garbled_netlist_exits_nonzero(tmp_path):
    (tmp_path / "cells.spice").write_text("this is not spice\n")
    (tmp_path / "header.spice").write_text("* empty\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_NETLIST=str(tmp_path / "cells.spice"),
                       SIGNOFF_HEADER=str(tmp_path / "header.spice"))
    done = subprocess.run([sys.executable, "-m", "lougyr.benches.vdba", "sky130"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode == 1
