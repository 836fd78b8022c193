import math
import re
from pathlib import Path

import pytest

from lougyr import kits, sizing, spice
from lougyr.benches import enable
from lougyr.benches.measure import BenchError, values
from lougyr.benches.settle import LATE, waveforms
from lougyr.circuits.gyrator import cgm_bias, gyrator, gyrator_bpf
from lougyr.circuits.vdba import vdba
from lougyr.netlist import spice as netlist

ROOT = Path(__file__).resolve().parents[1]
KITS = list(kits.KITS)
FAST = {"FS", "fs", "fsb"}


def devices(text, name):
    body = re.search(rf"(?ms)^\.SUBCKT {name} .*?$\n(.*?)^\.ENDS", text)[1]
    found = {}
    for line in body.split("\n"):
        words = [word for word in line.split() if "=" not in word]
        if words:
            found[words[0]] = (words[1:-1], words[-1])
    return found


# structure

@pytest.mark.parametrize("name", KITS)
def test_fast_start_switches_touch_only_their_nodes(name):
    kit = kits.kit(name)
    touched = {}
    for cell, make in (("vdba", vdba), ("gyrator", gyrator), ("gyrator_bpf", gyrator_bpf)):
        for label, (nodes, model) in devices(netlist(make(name)), cell).items():
            if model in (kit.nmos, kit.pmos) and nodes[1] in FAST:
                touched[(cell, label)] = frozenset((nodes[0], nodes[2]))
    switches = {key: nodes for key, nodes in touched.items() if not nodes & {"VDD", "VSS"}}
    assert switches[("gyrator", "xmnxs")] == {"X", "VCM"}
    assert switches[("gyrator", "xmnws")] == {"w", "VCM"}
    assert switches[("gyrator_bpf", "xmnms")] == {"m", "VCM"}
    assert switches[("vdba", "xmnzs")] == switches[("vdba", "xmpzs")] == {"Z", "x1"}
    # nothing held at a rail, nothing on P
    for nodes in touched.values():
        assert "P" not in nodes and "p" not in nodes


@pytest.mark.parametrize("name", KITS)
def test_switches_open_with_fs_low(name):
    kit = kits.kit(name)
    for cell, make in (("vdba", vdba), ("gyrator", gyrator), ("gyrator_bpf", gyrator_bpf)):
        for label, (nodes, model) in devices(netlist(make(name)), cell).items():
            if model not in (kit.nmos, kit.pmos):
                continue
            if nodes[1] in ("FS", "fs"):
                assert model == kit.nmos or nodes[0] == "fsb", label
            if nodes[1] == "fsb":
                assert model == kit.pmos, label


@pytest.mark.parametrize("name", KITS)
def test_boost_diode_keeps_the_follower_density(name):
    design = sizing.design_target(name)
    size = design.devices
    if not sizing.FAMILIES[name].boost:
        assert "mpfb" not in size and "mnf1b" not in size
        return
    ratio = sizing.FAMILIES[name].boost
    assert size["mnf1b"].w / size["mnf1"].w == pytest.approx(ratio, rel=0.01)
    assert size["mnf1b"].l == size["mnf1"].l
    assert size["mpfb"].w / size["mpf"].w == pytest.approx(ratio, rel=0.01)


@pytest.mark.parametrize("name", KITS)
def test_timer_runs_from_the_bias(name):
    kit = kits.kit(name)
    found = devices(netlist(cgm_bias(name)), "cgm_bias")
    assert found["xmtc"] == (["t", "a", "VDD", "VDD"], kit.pmos)
    assert found["xmtu"] == (["uu", "a", "VDD", "VDD"], kit.pmos)
    assert found["xmtr"] == (["t", "enb", "VSS", "VSS"], kit.nmos)
    # the timer's capacitor holds nothing of the supply
    assert found["xctk"] == (["t", "VSS"], kit.cap)
    assert "xmnfs" not in found


def test_startup_fault_deletes_the_startup_device():
    patch = (ROOT / "tests" / "faults" / "startup_removed.patch").read_text().split("\n")
    assert patch[0].startswith("Deliberate test bug")
    removed = [line[1:] for line in patch if line.startswith("-") and not line.startswith("---")]
    added = [line[1:] for line in patch if line.startswith("+") and not line.startswith("+++")]
    assert added == [] and len(removed) == 1 and '"msi"' in removed[0]
    source = (ROOT / "lougyr" / "circuits" / "gyrator.py").read_text()
    assert source.count(removed[0] + "\n") == 1


# the timer against C V / I

def timer_decks(kit, cells, held):
    """A ramp of the timer after an enable, and its operating point with t held at held volts."""
    probe = re.sub(r"(?m)^(\.SUBCKT cgm_bias IBIAS FS EN VDD VSS)$", r"\1 t", cells)
    assert probe != cells
    models = "\n".join(kit.models("tt") + [".temp 27"])
    load = f"xload ib ib 0 0 {kit.nmos} " + ("w=2 l=2" if kit.name == "sky130" else "w=2u l=2u ng=1")
    ramp = "\n".join([
        "* timer ramp", models, cells,
        f"vdd vdd 0 {kit.vdd}", f"ven en 0 pwl(0 0 1u 0 1.01u {kit.vdd})", "vib ibias ib 0", load,
        "xb ibias fs en vdd 0 cgm_bias",
        ".control", "tran 2n 12u 0 10n", "wrdata ramp.txt v(fs) i(vib) v(xb.t)", ".endc", ".end"]) + "\n"
    # the charging current at the operating point, and all the capacitance at t from an AC point
    static = "\n".join([
        "* timer operating point", models, probe,
        f"vdd vdd 0 {kit.vdd}", f"ven en 0 {kit.vdd}", "vib ibias ib 0", load,
        f"vt t 0 dc {held:.6g} ac 1", "xb ibias fs en vdd 0 t cgm_bias",
        ".control", "op", "print i(vt)", "ac lin 1 1k 1k", "let capacitance = imag(i(vt)) / (2 * pi * 1e3)",
        "print capacitance", ".endc", ".end"]) + "\n"
    return ramp, static


@pytest.mark.parametrize("name", KITS)
def test_window_against_charge_over_current(tmp_path, name):
    # C and I from the operating point with t held at half the trip, the trip from the ramp itself
    kit = kits.kit(name)
    cells = netlist(cgm_bias(name))
    ramp, _ = timer_decks(kit, cells, 0.0)
    spice.run(kit, ramp, tmp_path / "ramp", "ramp")
    times, (fs, bias, held) = waveforms(tmp_path / "ramp" / "ramp.txt", 3)
    final = abs(bias[-1])
    up = next(time for time, value in zip(times, bias) if abs(value) > final / 2)
    fall = max(time for time, value in zip(times, fs) if value > kit.vdd / 2)
    trip = next(value for time, value in zip(times, held) if time >= fall)

    _, static = timer_decks(kit, cells, trip / 2)
    text = spice.run(kit, static, tmp_path / "static", "timer")
    current = abs(values(text.split("capacitance")[0])["i(vt)"])
    capacitance = abs(values(text)["capacitance"])
    calculated = capacitance * trip / current
    assert 0.2 < trip < kit.vdd - 0.2
    assert fall - up == pytest.approx(calculated, rel=0.15)


# enable bench

NETLIST = """\
.SUBCKT gyrator_bpf IN OUT VCM EN VDD VSS
xgyrator OUT VCM ibias EN fs VDD VSS gyrator
xbias ibias fs EN VDD VSS cgm_bias
.ENDS
"""


def test_probe_sits_in_series_with_the_bias_output():
    text = enable.probed(NETLIST)
    lines = text.split("\n")
    assert lines[0] == ".subckt gyrator_bpf_probe IN OUT VCM EN VDD VSS"
    assert "xbias ibias_probe fs EN VDD VSS cgm_bias" in lines
    assert "vprobe ibias_probe ibias 0" in lines
    assert "xgyrator OUT VCM ibias EN fs VDD VSS gyrator" in lines


def test_probe_needs_one_bias():
    with pytest.raises(BenchError):
        enable.probed(NETLIST.replace("xbias ibias fs EN VDD VSS cgm_bias\n", ""))
    with pytest.raises(BenchError):
        enable.probed(NETLIST.replace(".ENDS", "xbias2 ibias fs EN VDD VSS cgm_bias\n.ENDS"))


def test_every_case_of_the_bench_is_run():
    kit = kits.kit("sky130")
    groups = enable.decks(kit, Path("h.spice"), Path("n.spice"), enable.probed(NETLIST))
    names = [name for _, cases, _ in groups.values() for name in cases]
    assert names == ["ref", "first", "first_in_low", "first_in_high", "first_en_tied", "z_high", "z_low", "all_high",
                     "all_low", "duty"]
    assert "xf_first_en_tied in_first_en_tied out_first_en_tied vcm_first_en_tied vdd_first_en_tied" in groups["powerup"][0]
    rails = groups["rails"][0]
    assert ".ic v(out_z_low)=1.8 v(xf_z_low.m)=1.8 v(xf_z_low.xgyrator.z)=0" in rails
    assert ".ic v(out_z_high)=0 v(xf_z_high.m)=0 v(xf_z_high.xgyrator.z)=1.8" in rails
    assert " uic" in groups["powerup"][0] and " uic" not in rails
    assert "dc 0.1 sin(0.1 0.05 1e+06)" in groups["powerup"][0]
    assert "dc 1.7 sin(1.7 0.05 1e+06)" in groups["powerup"][0]
    duty = groups["duty"][0]
    assert "pwl(0 0 1e-06 0 1.01e-06 1.8 2.1e-05 1.8 2.101e-05 0 0.000201 0 0.00020101 1.8)" in duty
    assert groups["duty"][2] == pytest.approx(enable.ENABLE + enable.DUTY_PERIOD + enable.OBSERVE)


def test_running_mean_against_a_hand_sum():
    # 10 uA for 0.1 us on a 20 uA floor: the 0.2 us mean peaks at 25 uA
    times = [index * 1e-8 for index in range(300)]
    current = [30e-6 if 1e-6 <= time < 1.1e-6 else 20e-6 for time in times]
    assert enable.running_mean(times, current, 0.2e-6) == pytest.approx(25e-6, rel=0.01)
    assert enable.running_mean(times, current, 0.05e-6) == pytest.approx(30e-6, rel=0.01)


def test_settled_mean_against_a_hand_sum():
    # a ramp from 20 to 30 uA over 1 us: the mean of its second half is 27.5 uA
    times = [index * 1e-8 for index in range(101)]
    current = [20e-6 + 10e-6 * time / 1e-6 for time in times]
    assert enable.settled_mean(times, current, 0.5e-6, 1e-6) == pytest.approx(27.5e-6, rel=1e-6)
    assert enable.settled_mean(times, current, 0.0, 0.5e-6) == pytest.approx(22.5e-6, rel=1e-6)
    for start, end in ((2e-6, 3e-6), (0.5e-6, 0.5e-6), (0.6e-6, 0.5e-6)):
        with pytest.raises(BenchError, match="no samples"):
            enable.settled_mean(times, current, start, end)


def test_arrival_takes_the_last_excursion():
    times = [index * 1e-8 for index in range(400)]
    late = [1.0 if time < 1e-6 else (0.5 if 2e-6 < time < 2.2e-6 else 0.0) for time in times]
    early = [1.0 if time < 2.2e-6 else 0.0 for time in times]
    assert enable.arrival(times, late, 0.0, 3e-6) == pytest.approx(2.19e-6, abs=2e-8)
    assert enable.arrival(times, early, 0.0, 3e-6) == pytest.approx(2.19e-6, abs=2e-8)
    assert enable.arrival(times, [0.01] * 400, 0.0, 3e-6) == 0.0


def record(path, times, vectors):
    rows = []
    for index, time in enumerate(times):
        rows.append(" ".join(f"{time:.9e} {vector[index]:.9e}" for vector in vectors))
    path.write_text("\n".join(rows) + "\n")


def synthetic(kit, release, settle, bias_final):
    """A case's six vectors: FS high from the enable to release, then OUT rings up with time constant settle."""
    step, start = 5e-9, enable.ENABLE
    times = [index * step for index in range(int((start + enable.OBSERVE) / step) + 2)]
    out, z, fs, bias, idd, sink = [], [], [], [], [], []
    for time in times:
        after = time - start
        grown = 0.0 if time < release else (1 - math.exp(-(time - release) / settle))
        out.append(kit.vcm + 0.05 * grown * math.sin(2 * math.pi * enable.TONE * time))
        z.append(1.0 if time > start + 0.4 * (release - start) else 0.0)
        fs.append(kit.vdd if start <= time < release else 0.0)
        bias.append(-(bias_final if after > 0.3e-6 else 0.0))
        idd.append(-(20e-6 if after > 0 else 0.0) - (5e-6 if 0.5e-6 < after < 0.6e-6 else 0.0))
        sink.append(6e-6 if start <= time < release else 0.0)
    return times, [out, z, fs, bias, idd, sink]


def ring_up(settle, frequency=enable.TONE):
    # 1% of an exponential envelope, read at the end of a one-period mean
    return settle * math.log(100) + settle * math.log(settle * frequency * (math.exp(1 / (settle * frequency)) - 1))


GROUPS = {"reference": (None, ["ref"], 0), "rails": (None, ["z_low", "z_high"], 0)}
REFERENCE_LOG = "i(v.xf_ref.vprobe) = -1.6e-06\n"


def test_figures_take_the_worst_case(tmp_path):
    kit = kits.kit("sky130")
    start = enable.ENABLE
    record(tmp_path / "ref.txt", *synthetic(kit, start, 1e-9, 1.6e-6))

    # the later release sets the figures, in either order
    for slow, fast in (("z_low", "z_high"), ("z_high", "z_low")):
        record(tmp_path / f"{slow}.txt", *synthetic(kit, start + 4e-6, 0.3e-6, 1.6e-6))
        record(tmp_path / f"{fast}.txt", *synthetic(kit, start + 2e-6, 0.3e-6, 1.6e-6))
        worst, cases = enable.figures(kit, tmp_path, REFERENCE_LOG, GROUPS, 1.5e-6)
        assert worst["fs_window"] == pytest.approx(4.0, abs=0.01)
        assert worst["fs_window_least"] == pytest.approx(2.0, abs=0.01)
        assert worst["out_settle"] == pytest.approx(4.0 + ring_up(0.3e-6) * 1e6, abs=0.15)
        assert cases[slow]["out_settle"] > cases[fast]["out_settle"] + 1.9e-6
        # the step at 0.3 us reaches 95% of its 0.1 us mean 0.095 us later
        assert worst["bias_settle"] == pytest.approx(0.395, abs=0.01)
        assert worst["fs_idd_peak"] == pytest.approx(22.5, abs=0.1)
        assert worst["vcm_sink"] == pytest.approx(6.0, abs=0.05)
        assert worst["ibias_op"] == pytest.approx(1.6)
        # Z arrives at 40% of the window, the bias at 0.395 us
        share = (0.4 * 4.0 - 0.395) / (4.0 - 0.395)
        assert worst["fs_slew_share"] == pytest.approx(share, abs=0.01)


def test_dead_bias_and_stuck_output_read_late(tmp_path):
    kit = kits.kit("sky130")
    groups = {"reference": (None, ["ref"], 0), "rails": (None, ["z_low"], 0)}
    start = enable.ENABLE
    record(tmp_path / "ref.txt", *synthetic(kit, start, 1e-9, 1.6e-6))
    record(tmp_path / "z_low.txt", *synthetic(kit, start + enable.OBSERVE + 1e-6, 1e-9, 1e-12))
    late = (enable.OBSERVE + LATE) * 1e6
    worst, _ = enable.figures(kit, tmp_path, "i(v.xf_ref.vprobe) = -1e-12\n", groups, 1.5e-6)
    assert worst["bias_settle"] == pytest.approx(late)
    assert worst["out_settle"] == pytest.approx(late)
    assert worst["fs_window"] == pytest.approx(late, abs=0.01)
    assert worst["fs_slew_share"] == 1.0


def test_missing_or_garbled_runs_fail(tmp_path):
    kit = kits.kit("sky130")
    groups = {"reference": (None, ["ref"], 0), "rails": (None, ["z_low"], 0)}
    times, waves = synthetic(kit, enable.ENABLE, 1e-9, 1.6e-6)
    record(tmp_path / "ref.txt", times, waves)
    log = REFERENCE_LOG
    with pytest.raises(BenchError):
        enable.figures(kit, tmp_path, log, groups, 1.5e-6)
    (tmp_path / "z_low.txt").write_text((tmp_path / "ref.txt").read_text().replace("e-0", "x-0", 1))
    with pytest.raises(BenchError):
        enable.figures(kit, tmp_path, log, groups, 1.5e-6)
    record(tmp_path / "z_low.txt", times, waves)
    with pytest.raises(BenchError):
        enable.figures(kit, tmp_path, "no current printed\n", groups, 1.5e-6)


def test_a_dead_case_is_found_by_its_final_bias(tmp_path):
    kit = kits.kit("sky130")
    record(tmp_path / "z_low.txt", *synthetic(kit, enable.ENABLE + 3e-6, 0.3e-6, 1.6e-6))
    record(tmp_path / "z_high.txt", *synthetic(kit, enable.ENABLE + 3e-6, 0.3e-6, 0.7e-6))
    assert enable.dead(tmp_path, ["z_low", "z_high"], 1.5e-6) == ["z_high"]
    assert enable.dead(tmp_path, ["z_high", "z_low"], 1.5e-6) == ["z_high"]
    assert enable.dead(tmp_path, ["z_low"], 1.5e-6) == []
    with pytest.raises(BenchError):
        enable.dead(tmp_path, ["all_low"], 1.5e-6)


def test_a_case_outside_the_supply_is_refused(tmp_path):
    kit = kits.kit("sky130")
    times, waves = synthetic(kit, enable.ENABLE + 3e-6, 0.3e-6, 1.6e-6)
    record(tmp_path / "z_low.txt", times, waves)
    enable.physical(kit, tmp_path, ["z_low"])
    waves[0] = [value - 1.66 for value in waves[0]]
    record(tmp_path / "z_low.txt", times, waves)
    with pytest.raises(BenchError, match="OUT runs"):
        enable.physical(kit, tmp_path, ["z_low"])
