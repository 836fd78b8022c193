import math
import re
import sys

import pytest

from lougyr import kits, sizing
from lougyr.benches import filter as bench
from lougyr.benches.measure import BenchError, values
from lougyr import spice as ngspice
from lougyr.centre import SCALES, read_zin, scaled, zero
from lougyr.circuits import cgm_bias, gyrator
from lougyr.netlist import spice
from conftest import FIXTURES, ROOT

sys.path.insert(0, str(ROOT / "doc"))

from gyrator_linear import loaded_error  # noqa: E402

KIT = kits.kit("sky130")
FREQUENCY = 1e5


@pytest.fixture(scope="module")
def cells():
    return spice(gyrator("sky130")) + spice(cgm_bias("sky130"))


@pytest.fixture(scope="module")
def recorded(cells):
    _, _, probes = bench.zin_circuit(KIT, cells, FREQUENCY)
    return values((FIXTURES / "zin_sky130_tt_27.ngspice.txt").read_text()), probes


# a recorded zin run: signoff sim signoff/bpf_sky130.toml zin --schematic --corner tt_27

def test_l_error_by_hand(recorded):
    table, probes = recorded
    gm = sum(table[probe.lower()] for probe in probes) / 2
    g = table["gr"]
    c1 = table["ci"] / (2 * math.pi * FREQUENCY)
    l_calc = c1 / (gm * g)
    l_sim = table["zi"] / (2 * math.pi * FREQUENCY)
    # 4 x 5.032 uS a side, 55.84 kOhm, 4.974 pF: 13.80 mH against 14.40 mH simulated
    assert gm == pytest.approx(20.13e-6, rel=1e-3)
    assert l_calc == pytest.approx(13.80e-3, rel=1e-3)
    found = bench.zin_figures(table, probes, FREQUENCY)
    assert found["l_calc"] == pytest.approx(l_calc * 1e3, rel=1e-9)
    assert found["l_error"] == pytest.approx(abs(l_sim / l_calc - 1) * 100, rel=1e-9)
    assert found["gm_r"] == pytest.approx(gm / g, rel=1e-9)
    printed = values((FIXTURES / "zin_sky130_tt_27.out").read_text())
    for name in ("l_error", "gm_r", "l_calc", "l_sim"):
        assert printed[name] == pytest.approx(found[name], rel=1e-5)


@pytest.mark.xfail(strict=True, reason="listed miss l_error_model: the model reads 1.6% against 4.3% simulated")
def test_l_error_against_the_linear_model(recorded):
    # the vdba's own figures at the bias's tt_27 current of 1.692 uA (schematic vdba bench, and an ac
    # deck of the vdba alone for the capacitance at Z and P; scratch runs), R with VCM's 1 kOhm
    table, probes = recorded
    found = bench.zin_figures(table, probes, FREQUENCY)
    model = loaded_error(gm=19.794e-6, g=1 / (found["r"] * 1e3 + 1e3), c1=found["c1"] * 1e-12, rdc=10e6, a0=7299.1,
                         buffer_gain=0.99489, frequency=FREQUENCY, lcalc=found["l_calc"] * 1e-3, cz=5.27e-15, cp=31.3e-15)
    assert model == pytest.approx(1.63, abs=0.01)
    assert found["l_signed"] == pytest.approx(model, abs=1.0)


def test_zin_figures_refuse_garbled_and_missing_values(recorded):
    table, probes = recorded
    for name in ("zr", "zi", "gr", "ci", probes[0]):
        broken = dict(table)
        del broken[name.lower()]
        with pytest.raises(BenchError, match="no value"):
            bench.zin_figures(broken, probes, FREQUENCY)
    with pytest.raises(BenchError):
        bench.zin_figures({**table, "zi": math.nan}, probes, FREQUENCY)
    with pytest.raises(BenchError):
        bench.zin_figures({**table, "zi": -table["zi"]}, probes, FREQUENCY)
    # a reading of the wrong sense is a broken probe
    for name in ("gr", "ci"):
        with pytest.raises(BenchError, match="not positive"):
            bench.zin_figures({**table, name: -table[name]}, probes, FREQUENCY)
    with pytest.raises(BenchError):
        bench.zin_figures({**table, "gr": math.nan}, probes, FREQUENCY)
    text = (FIXTURES / "zin_sky130_tt_27.ngspice.txt").read_text()
    garbled = re.sub(r"(?m)^gr = (\S+)$", r"gr = \1x", text)
    assert garbled != text
    with pytest.raises(BenchError, match="no value for gr"):
        bench.zin_figures(values(garbled), probes, FREQUENCY)


def test_a_latched_servo_is_refused(recorded):
    # a signoff zin run at ss_27 whose operating point left one side of the pair off
    table, probes = recorded
    latched = values((FIXTURES / "zin_sky130_ss_27_latched.ngspice.txt").read_text())
    with pytest.raises(BenchError, match="latched"):
        bench.zin_figures(latched, probes, FREQUENCY)
    side = len(probes) // 2
    for low, high in ((probes[:side], probes[side:]), (probes[side:], probes[:side])):
        for ratio, sound in ((0.51, True), (0.49, False)):
            changed = {**table, **{probe.lower(): table[probe.lower()] * ratio for probe in low}}
            if sound:
                bench.zin_figures(changed, probes, FREQUENCY)
            else:
                with pytest.raises(BenchError, match="latched"):
                    bench.zin_figures(changed, probes, FREQUENCY)


def test_a_servo_off_x_is_refused():
    for offset, held in ((0.0499, True), (0.0501, False), (-0.0499, True), (-0.0501, False)):
        table = {"v(out)": 0.4, "v(xf.xgyrator.w)": 0.4 + offset}
        if held:
            bench.servo_held(table)
        else:
            with pytest.raises(BenchError, match="latched"):
                bench.servo_held(table)
    with pytest.raises(BenchError, match="no value"):
        bench.servo_held({"v(out)": 0.4})


def test_l_error_just_inside_and_past_the_row(recorded):
    table, probes = recorded
    calc = bench.zin_figures(table, probes, FREQUENCY)["l_calc"] * 1e-3
    for ratio, inside in ((1.0999, True), (1.1001, False), (0.9001, True), (0.8999, False)):
        zi = ratio * calc * 2 * math.pi * FREQUENCY
        assert (bench.zin_figures({**table, "zi": zi}, probes, FREQUENCY)["l_error"] <= 10) == inside


# deck building

def test_probes_sit_at_the_circuits_own_r_and_c1(cells):
    ports, lines = bench.subcircuit(cells, "gyrator")
    found = bench.probed_gyrator(KIT, ports, lines)
    design = sizing.design_target("sky130")
    assert found[0].split()[:2] == [".subckt", bench.PROBED] and found[-1] == f".ends {bench.PROBED}"
    assert "vgr p p_r 0" in found and "vgc p p_c1 0" in found
    assert sum(line.split()[1] == "p_c1" for line in found) == design.passives.c1_units
    assert [line.split()[0] for line in found if "p_r" in line.split()[1:3]] == ["xr_0", "vgr"]
    # nothing else moved
    assert len(found) == len(lines) + 4


def test_probes_refuse_a_netlist_without_their_devices(cells):
    ports, lines = bench.subcircuit(cells, "gyrator")
    without_r = [line for line in lines if not line.startswith("xr_0 ")]
    with pytest.raises(BenchError, match="0 .* on P"):
        bench.probed_gyrator(KIT, ports, without_r)
    twice = lines + [line.replace("xr_0 ", "xr_9x ", 1) for line in lines if line.startswith("xr_0 ")]
    with pytest.raises(BenchError, match="2 .* on P"):
        bench.probed_gyrator(KIT, ports, twice)
    with pytest.raises(BenchError, match="from P to W"):
        bench.probed_gyrator(KIT, ports, [line for line in lines if not line.startswith("xc1_")])


def test_instance_and_pair_lookups_fail_loudly(cells):
    _, lines = bench.subcircuit(cells, "gyrator")
    assert bench.instance_of(lines, "vdba") == "xvdba"
    with pytest.raises(BenchError):
        bench.instance_of(lines + lines, "vdba")
    with pytest.raises(BenchError):
        bench.instance_of(lines, "cgm_bias")
    with pytest.raises(BenchError, match="pair devices"):
        bench.pair_devices(KIT, cells.replace(" P tail ", " q tail "), "xg.xvdba")
    with pytest.raises(BenchError, match="output devices"):
        bench.bias_output(KIT, cells.replace("xmpo_0 IBIAS", "xmpo_0 a"))
    with pytest.raises(BenchError, match="start-up"):
        bench.bias_output(KIT, cells.replace("xmsi a s b", "xmsi a sp b"))


def test_bias_devices_found_by_nets_as_extracted(cells):
    # renumbered, with drain and source swapped as Magic may write them
    extracted = cells.replace("xmsi a s b", "x40 b s a")
    for unit in range(4):
        extracted = extracted.replace(f"xmpo_{unit} IBIAS a VDD", f"x{19 + unit} VDD a IBIAS")
    output, startup = bench.bias_output(KIT, extracted)
    assert sorted(device for device, _, _ in output) == ["x19", "x20", "x21", "x22"]
    assert startup[0] == "x40"


# centring

def test_zero_crossing_in_both_orders_and_beyond():
    points = [{"gm_r": 1.0, "l_signed": 2.0}, {"gm_r": 1.1, "l_signed": -2.0}, {"gm_r": 1.05, "l_signed": 0.5}]
    assert zero(points) == pytest.approx(1.05 + 0.05 * 0.5 / 2.5)
    assert zero(list(reversed(points))) == pytest.approx(zero(points))
    # no crossing inside: the nearest two extrapolate
    beyond = [{"gm_r": 1.0, "l_signed": 6.0}, {"gm_r": 1.1, "l_signed": 4.0}, {"gm_r": 1.05, "l_signed": 5.0}]
    assert zero(beyond) == pytest.approx(1.3)
    with pytest.raises(Exception, match="does not move"):
        zero([{"gm_r": 1.0, "l_signed": 3.0}, {"gm_r": 1.1, "l_signed": 3.0}])


def test_scaled_lengths_only_of_r():
    text = "xr_0 p r_n1 VSS  sky130_fd_pr__res_xhigh_po w='0.69' l='4.128'\nxrdc_0 w n VSS  rppd w='0.5u' l='190u'\n"
    done = scaled(text)
    assert "l={4.128*rscale}" in done and "l='190u'" in done
    assert ngspice.number("12.5u") == pytest.approx(12.5e-6)
    with pytest.raises(ValueError):
        ngspice.number("12.5x")


def test_zin_sweep_needs_every_point(recorded):
    table, probes = recorded
    text = "".join(f"point {scale}\n" + "\n".join(f"{key} = {value}" for key, value in table.items()) + "\n"
                   for scale in SCALES)
    assert len(read_zin(text + "\n", probes, [probes[0]], FREQUENCY)) == len(SCALES)
    with pytest.raises(Exception, match="points"):
        read_zin(text.split("point ")[0] + "point " + text.split("point ")[1], probes, [probes[0]], FREQUENCY)



# retries

@pytest.mark.parametrize("failures", [1, 2])
def test_a_failed_run_is_tried_again_with_the_next_setting(monkeypatch, tmp_path, failures):
    decks = []

    def fake(kit, text, folder, name):
        decks.append(text)
        if len(decks) <= failures:
            raise ngspice.SpiceError("Error: out of range for ^")
        return "done"

    monkeypatch.setattr(ngspice, "run", fake)
    assert bench.run(KIT, tmp_path, "zin", f"* t\n{bench.OPTIONS}\n.end\n") == "done"
    settings = [bench.OPTIONS, f"{bench.OPTIONS} gminfactor=3", f"{bench.OPTIONS} vntol=1e-4"]
    assert [deck.splitlines()[1] for deck in decks] == settings[:failures + 1]


def test_a_run_that_fails_every_setting_fails(monkeypatch, tmp_path):
    def fake(kit, text, folder, name):
        raise ngspice.SpiceError(text.splitlines()[1])

    monkeypatch.setattr(ngspice, "run", fake)
    with pytest.raises(BenchError, match="every setting.*noopiter; .*gminfactor=3; .*vntol=1e-4"):
        bench.run(KIT, tmp_path, "zin", f"* t\n{bench.OPTIONS}\n.end\n")


def test_a_check_that_fails_moves_on_to_the_next_setting(monkeypatch, tmp_path):
    checks = []

    def check():
        checks.append(1)
        if len(checks) == 1:
            raise BenchError("OUT runs outside the supply")

    monkeypatch.setattr(ngspice, "run", lambda kit, text, folder, name: text.splitlines()[1])
    log, setting = bench.tried(KIT, f"* t\n{bench.OPTIONS}\n.end\n", tmp_path, "rails", bench.OPTIONS, ("", "method=gear"), check)
    assert (log, setting) == (f"{bench.OPTIONS} method=gear", "method=gear")
