import os
import subprocess
import sys

import pytest

from lougyr import kits
from lougyr.benches import vdba as bench
import math

from lougyr.benches.measure import BenchError, mos_devices, ringing, saturation_margin, subcircuit, table_file, values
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
    assert found["a0"] == pytest.approx(7860.93, rel=1e-4)
    assert found["rout"] == pytest.approx(292.104, rel=1e-4)
    assert found["gm"] == pytest.approx(21.5191, rel=1e-4)
    assert found["margin"] == pytest.approx(187.238, rel=1e-4)
    assert found["shift"] == pytest.approx(-609.766, rel=1e-4)
    assert worst == "xmn1"


def test_drift_is_the_leakage_over_the_hold_on_c2():
    found, _ = bench.figures(KIT, LOG, devices())
    # 0.219 pA for 9 ms on 5 pF
    assert found["z_leak"] == pytest.approx(0.219094, rel=1e-4)
    assert found["z_drift"] == pytest.approx(0.219094e-12 * 9e-3 / 5e-12 * 1e3, rel=1e-4)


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


STEP = FIXTURES / "vdba_sky130_tt_27.step.txt"


def test_recorded_gain_and_ringing():
    found, _ = bench.figures(KIT, LOG, devices(), table_file(STEP))
    assert found["buffer_gain"] == pytest.approx(0.99484, rel=1e-5)
    assert found["ringing"] == pytest.approx(0.148922, rel=0.03)


def damped(zeta, frequency=80e6, start=1e-6, points=4000, end=1.5e-6):
    times = [start - 1e-8 + index * (end - start + 1e-8) / points for index in range(points + 1)]
    omega = 2 * math.pi * frequency
    decay = zeta * omega / math.sqrt(1 - zeta ** 2)
    volts = [0.4 + (1e-3 * math.exp(-decay * (time - start)) * math.sin(omega * (time - start)) if time >= start else 0) for time in times]
    return times, volts


@pytest.mark.parametrize("zeta", [0.1, 0.4, 0.43, 0.6])
def test_ringing_of_a_damped_sine_against_its_formula(zeta):
    # successive opposite extrema of a damped sine shrink by exp(-pi zeta / sqrt(1 - zeta^2))
    times, volts = damped(zeta)
    expected = math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))
    assert ringing(times, volts, 1e-6, 1.4e-6) == pytest.approx(expected, rel=0.02)


def test_ringing_either_side_of_the_row():
    # 0.25 is reached at zeta of about 0.404
    assert ringing(*damped(0.40), 1e-6, 1.4e-6) > 0.25
    assert ringing(*damped(0.41), 1e-6, 1.4e-6) < 0.25


def test_a_response_that_never_turns_back_has_no_ringing():
    times = [index * 1e-9 for index in range(1500)]
    volts = [0.4 + 1e-3 * (1 - math.exp(-max(0.0, time - 1e-6) / 2e-8)) for time in times]
    assert ringing(times, volts, 1e-6, 1.4e-6) == 0.0


def test_an_output_that_does_not_move_fails():
    times = [index * 1e-9 for index in range(1500)]
    with pytest.raises(BenchError, match="less than"):
        ringing(times, [0.4] * len(times), 1e-6, 1.4e-6)


def test_a_short_or_garbled_step_response_fails(tmp_path):
    with pytest.raises(BenchError):
        ringing([0.0, 1.0], [0.0, 1.0], 0.5, 0.9)
    (tmp_path / "step.txt").write_text("1e-9 0.4 7\n")
    with pytest.raises(BenchError):
        table_file(tmp_path / "step.txt")
    with pytest.raises(BenchError):
        ringing(*damped(0.3, end=1.2e-6), 1e-6, 1.4e-6)


# runs at each point

def with_bias(folder):
    """The fixture's vdba with an empty cgm_bias beside it, as a bench's cells carry both."""
    path = folder / "cells.spice"
    path.write_text((FIXTURES / "vdba_sg13g2.spice").read_text() + "\n.subckt cgm_bias IBIAS FS EN VDD VSS\n.ends\n")
    return path


def test_cells_without_the_bias_fail(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    (tmp_path / "header.spice").write_text("* header\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(FIXTURES / "vdba_sg13g2.spice"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    assert bench.main(["sg13g2"]) == 1
    assert "cgm_bias" in capsys.readouterr().err


@pytest.mark.parametrize("environment, expected", [
    ({}, ["vdba_char", "vdba_step", "vdba_loop"]),
    ({"SIGNOFF_WSHIFT": "0.15"}, ["vdba_char"]),
    ({"SIGNOFF_VCM": "0.294"}, ["vdba_char"]),
])
def test_moved_points_run_the_operating_point_alone(tmp_path, monkeypatch, capsys, environment, expected):
    decks, handed = [], {}

    def fake_run(kit, text, folder, name):
        decks.append(name)
        return ""

    def fake_figures(kit, text, devices, step=None, loop=None):
        handed.update(step=step, loop=loop)
        return {"margin": 60.0}, devices[0][0]

    monkeypatch.setattr(bench.spice, "run", fake_run)
    monkeypatch.setattr(bench, "figures", fake_figures)
    monkeypatch.setattr(bench, "booster_margin", lambda folder: (70.0, 1e7))
    monkeypatch.setattr(bench, "table_file", lambda path: ([0.0], [0.0]))
    monkeypatch.chdir(ROOT)
    (tmp_path / "header.spice").write_text("* header\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(with_bias(tmp_path)))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    for name in ("SIGNOFF_WSHIFT", "SIGNOFF_VCM"):
        monkeypatch.delenv(name, raising=False)
    for name, value in environment.items():
        monkeypatch.setenv(name, value)
    assert bench.main(["sg13g2"]) == 0
    assert decks == expected
    assert (handed["step"] is None, handed["loop"] is None) == ((True, True) if environment else (False, False))
    assert "margin = 60" in capsys.readouterr().out


def test_a_deck_that_took_the_transient_fallback_fails(tmp_path, monkeypatch, capsys):
    def fake_run(words, cwd, capture_output, text, env):
        return subprocess.CompletedProcess(words, 0, stdout="a0 = 1\n", stderr="Note: Transient op started\n")

    monkeypatch.setattr(bench.spice.subprocess, "run", fake_run)
    monkeypatch.chdir(ROOT)
    (tmp_path / "header.spice").write_text("* header\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(with_bias(tmp_path)))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    assert bench.main(["sg13g2"]) == 1
    assert "transient fallback" in capsys.readouterr().err
