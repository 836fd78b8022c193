import json
import re
import subprocess
import sys

import pytest

from lougyr import centre, kits, sizing, spice
from lougyr.benches import enable
from lougyr.benches import filter as bench
from lougyr.benches.tank import centre as peak
from lougyr.benches.measure import tried, values
from lougyr.benches.tank import read_ac
from lougyr.circuits.gyrator import cgm_bias, gyrator
from lougyr.netlist import spice as netlist_text
from conftest import ROOT

# targets away from the design target, one a kit
TARGETS = {
    "sky130": {"f0": 0.8e6, "q": 2.5, "c1": 4e-12, "cf": 2.5e-12},
    "sg13g2": {"f0": 1.25e6, "q": 1.6, "c1": 3e-12, "cf": 1.5e-12},
}
UNSETTLED = ("sg13g2", {"f0": 0.7e6, "q": 3.0, "c1": 8e-12, "cf": 3e-12})


def words(values):
    return [word for key, value in values.items() for word in (f"--{key}", f"{value:.6g}")]


def size(name, values, folder, *extra):
    return subprocess.Popen([sys.executable, "-m", "lougyr.cli", "size", "--kit", name, *words(values), "--out",
                             str(folder / "out"), "--work", str(folder / "work"), *extra],
                            cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)


@pytest.fixture(scope="module")
def landed(tmp_path_factory):
    """{name: (folder, exit status, standard error)} of lougyr size at each target, the runs side by side."""
    runs = {}
    for name, values in TARGETS.items():
        folder = tmp_path_factory.mktemp(name)
        runs[name] = (folder, size(name, values, folder))
    folder = tmp_path_factory.mktemp("unsettled")
    runs["unsettled"] = (folder, size(UNSETTLED[0], UNSETTLED[1], folder, "--steps", "1"))
    found = {}
    for name, (folder, process) in runs.items():
        _, error = process.communicate()
        found[name] = (folder, process.returncode, error)
    return found


def estimated(values):
    """The target with the command's default estimates: the design target's at Z and P, C2's bottom plate at X."""
    return {**values, "cz": sizing.DESIGN_TARGET["cz"], "cp": sizing.DESIGN_TARGET["cp"], "cx": sizing.CX_PER_C1 * values["c1"]}


def simulated(kit, folder, netlist, values, bare=False):
    """(f0, Q) of a written gyrator_bpf at tt and 27 C, with the target's estimates unless bare."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text("\n".join(centre.header(kit)) + "\n")
    target = sizing.Target(kit=kit.name, supply=kit.vdd, cz=values["cz"], cp=values["cp"], cx=values["cx"],
                           **{key: values[key] for key in ("f0", "q", "c1", "cf")})
    extra = [] if bare else centre.estimates(target, "out", "xf.xgyrator.z", "xf.xgyrator.p")
    deck = bench.ac_deck(kit, folder / "header.spice", netlist, target.f0, extra=extra)
    bench.ac_run(kit, folder, deck)
    return peak(*read_ac(folder / "ac.txt"))


@pytest.mark.parametrize("name", list(TARGETS))
def test_written_netlists_land_on_the_target(landed, name):
    folder, status, error = landed[name]
    assert status == 0, error
    kit = kits.kit(name)
    record = json.loads((folder / "out" / name / "size.json").read_text())
    values = estimated(TARGETS[name])
    # a second run of the written netlist, apart from the centring's own
    f0, q = simulated(kit, folder / "check", folder / "out" / name / "gyrator_bpf.spice", values)
    assert f0 == pytest.approx(values["f0"], rel=0.02)
    assert q == pytest.approx(values["q"], rel=0.03)
    assert (f0, q) == (pytest.approx(record["centring"]["f0"], rel=1e-3), pytest.approx(record["centring"]["q"], rel=1e-3))
    report = (folder / "out" / name / "size.txt").read_text()
    assert "ran at this target in" in report and "f0, Q simulated with the estimates" in report
    assert "ready after enable, ss -40 C" in report


def test_bare_schematic_is_reported_apart(landed):
    folder, status, error = landed["sky130"]
    assert status == 0, error
    kit = kits.kit("sky130")
    record = json.loads((folder / "out" / "sky130" / "size.json").read_text())
    values = estimated(TARGETS["sky130"])
    f0, q = simulated(kit, folder / "bare", folder / "out" / "sky130" / "gyrator_bpf.spice", values, bare=True)
    assert (f0, q) == (pytest.approx(record["centring"]["f0_bare"], rel=1e-3), pytest.approx(record["centring"]["q_bare"], rel=1e-3))
    # without the estimates' capacitance at X the bare tank runs high
    assert f0 > record["centring"]["f0"]


def test_ready_time_against_a_simulated_enable(landed):
    folder, status, error = landed["sky130"]
    assert status == 0, error
    kit = kits.kit("sky130")
    record = json.loads((folder / "out" / "sky130" / "size.json").read_text())
    work = folder / "enable"
    work.mkdir()
    (work / "header.spice").write_text("\n".join(centre.header(kit)) + "\n")
    worst, *_ = enable.run(kit, work, work / "header.spice", folder / "out" / "sky130" / "gyrator_bpf.spice",
                           record["ibias"], TARGETS["sky130"]["f0"], ("powerup",))
    assert record["ready_typical"] * 1e6 == pytest.approx(worst["out_settle"], rel=0.2)

    # the window's settled current against an operating point with FS held high
    cells = (folder / "out" / "sky130" / "gyrator_bpf.spice").read_text()
    line = re.search(r"(?m)^xbias \S+ fs .*$", cells)
    assert line, "gyrator_bpf has no bias instance driving fs"
    held = cells.replace(line[0], line[0].replace(" fs ", " fs_timer ", 1) + "\nvfs fs VSS {vdd}", 1)
    (work / "held.spice").write_text(held)
    deck = "\n".join(["* window held", f".include {work / 'header.spice'}", f".include {work / 'held.spice'}",
                      bench.OPTIONS, *bench.supplies(kit), f"vin in 0 dc {kit.vcm}", "xf in out vcm en vdd 0 gyrator_bpf",
                      ".control", "op", "print i(vdd)", ".endc", ".end"]) + "\n"
    found = -values(spice.run(kit, deck, work / "held", "held"))["i(vdd)"]
    # the timer's charging current flows in the transient only
    assert worst["fs_idd_settled"] == pytest.approx(found * 1e6, rel=0.03)


def test_a_loop_that_does_not_settle_exits_with_one_line(landed):
    folder, status, error = landed["unsettled"]
    assert status == 2
    assert error.strip().count("\n") == 0 and "did not settle in 1 steps" in error
    assert not (folder / "out").exists()


def test_l_error_of_the_estimates_against_the_linear_model(tmp_path):
    # the committed L error carries the estimates at Z and P; the bare zin bench does not
    sys.path.insert(0, str(ROOT / "doc"))
    from gyrator_linear import loaded_error

    kit = kits.kit("sky130")
    design = sizing.design_target("sky130")
    committed = sizing.load_committed("sky130")
    cells = tmp_path / "cells.spice"
    cells.write_text(netlist_text(gyrator("sky130", design)) + netlist_text(cgm_bias("sky130", design)))
    (tmp_path / "header.spice").write_text("\n".join(centre.header(kit)) + "\n")
    frequency = design.target.f0 / 10
    body, control, probes = bench.zin_circuit(kit, cells.read_text(), frequency)
    text = bench.deck("* bare zin", tmp_path / "header.spice", cells, body, control)
    read = lambda: bench.zin_figures(values((tmp_path / "zin.log").read_text()), probes, frequency)
    tried(kit, text, tmp_path, "zin", bench.OPTIONS, bench.RETRIES, read)
    bare = read()

    # the vdba's own figures of the listed miss l_error_model, R with VCM's 1 kOhm
    gm, r, c1 = bare["gm"] * 1e-6, bare["r"] * 1e3, bare["c1"] * 1e-12
    base = dict(gm=gm * 0.983, g=1 / (r + 1e3), c1=c1, rdc=design.rdc, a0=7299.1, buffer_gain=0.99489,
                frequency=frequency, lcalc=bare["l_calc"] * 1e-3)
    own = {"cz": 5.27e-15, "cp": 31.3e-15}
    share = (loaded_error(cz=own["cz"] + design.target.cz, cp=own["cp"] + design.target.cp, **base)
             - loaded_error(**own, **base))
    # 20 fF at Z and at P: about 1% of L at RDC = 10 MOhm
    assert 0.5 < share < 1.5
    assert committed.l_error - bare["l_signed"] == pytest.approx(share, rel=0.25)


def _runs(supply, settled, peak):
    """Synthetic runs of hot_and_windows: the supply (A) and the window's settled and peak currents (uA) at tt, ss, ff 85 C."""
    found = {}
    for index, corner in enumerate(("tt_85", "ss_85", "ff_85")):
        found[f"supply_{corner}"] = supply[index]
        found[f"enable_{corner}"] = {"fs_idd_settled": settled[index], "fs_idd_peak": peak[index], "fs_window": 3.6}
    found["enable_tt_27"] = {"fs_window": 4.6, "fs_idd_settled": 21.0, "fs_idd_peak": 23.0}
    found["enable_ss_m40"] = {"fs_window": 6.5, "fs_idd_settled": 14.0, "fs_idd_peak": 16.0}
    found["ac_ss_m40"] = (0.88e6, 1.79)
    return found


def test_centre_fields_take_the_worst_hot_corner_in_any_order():
    kit, design = kits.kit("sky130"), sizing.design_target("sky130")
    landing = {"f0": 1e6, "q": 2.0}
    one = centre.fields(kit, _runs([24e-6, 26e-6, 25e-6], [28.0, 27.0, 29.0], [31.0, 30.0, 29.0]), design, landing)
    other = centre.fields(kit, _runs([26e-6, 25e-6, 24e-6], [29.0, 28.0, 27.0], [29.0, 31.0, 30.0]), design, landing)
    assert one == other
    assert one["hot_steady"] == pytest.approx(26e-6 / design.supply_current)
    assert one["hot_window"] == pytest.approx(29e-6 / design.window_current)
    assert one["hot_peak"] == pytest.approx(31e-6 / design.window_current)
    assert (one["window_typical"], one["window_longest"]) == (pytest.approx(4.6e-6), pytest.approx(6.5e-6))
    assert (one["cold_f0"], one["cold_q"]) == (pytest.approx(0.88), pytest.approx(0.895))
    # the typical and longest windows come from their own corners, not the hot ones
    assert one["window_longest"] > one["window_typical"] > 3.6e-6


def test_centre_fields_refuse_a_missing_run():
    kit, design = kits.kit("sky130"), sizing.design_target("sky130")
    found = _runs([24e-6] * 3, [28.0] * 3, [30.0] * 3)
    del found["enable_ss_85"]
    with pytest.raises(KeyError):
        centre.fields(kit, found, design, {"f0": 1e6, "q": 2.0})
