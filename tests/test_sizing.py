import dataclasses
import functools
import json
import math
import shutil
import subprocess
import sys

import pytest

from lougyr import equations, kits, sizing, table
from lougyr.circuits import vdba
from lougyr.netlist import spice
from conftest import CASES, ROOT

KITS = list(kits.KITS)


def target(name, **changed):
    return dataclasses.replace(sizing.design_target_for(name), **changed)


@pytest.mark.parametrize("name", KITS)
def test_design_target_tank(name):
    design = sizing.design_target(name)
    centre = sizing.load_centre(name)
    passive = design.passives
    # whole unit capacitors, C2 = C1, CC near the corner with RF at f0/10
    assert passive.c1_units == passive.c2_units == 10
    assert design.c1 == design.c2 == pytest.approx(10 * centre.cap_unit)
    assert design.cf == pytest.approx(passive.cf_units * centre.cap_unit)
    assert design.cc == pytest.approx(passive.cc_units * centre.cap_unit)
    assert 1 / (2 * math.pi * design.rf * design.cc) == pytest.approx(0.1e6, rel=0.05)
    # R, RB and RF of one unit; gm R as the centring set it
    assert design.r == pytest.approx(passive.r_units * passive.unit_value)
    assert design.rb == pytest.approx(passive.rb_units * passive.unit_value)
    assert design.rf == pytest.approx(passive.rf_units * passive.unit_value)
    assert design.gm_r == pytest.approx(design.gm * design.r)
    assert design.gm_r == pytest.approx(centre.gm_rb * passive.r_units / passive.rb_units)
    assert design.rb == pytest.approx(centre.gm_rb / design.gm)
    # L = C1/(gm G) and the series term 1/gm - C1/(C2 G), negative for gm R above 1
    assert design.inductance == pytest.approx(design.c1 * design.r / design.gm)
    assert design.series == pytest.approx((1 - design.gm_r) / design.gm)
    # the model before the trims that the simulated bandpass asked of gm and RF
    assert design.model == (pytest.approx(1e6, rel=1e-4), pytest.approx(2, rel=1e-4))
    assert (design.gm_trim, design.rf_trim) == (centre.gm_trim, centre.rf_trim)
    assert design.plain[0] < 0.99e6 and design.plain[1] < 1.96


@pytest.mark.parametrize("name, top", [("sky130", True), ("sg13g2", False)])
def test_rdc_chosen_against_area(name, top):
    # xhigh_po has 2 kOhm a square and fits 10 MOhm; rppd has 260 Ohm and runs out of area first
    design = sizing.design_target(name)
    assert (design.rdc == sizing.RDC_RANGE[1]) == top
    assert design.passives.area <= sizing.AREA_LIMIT
    if not top:
        # one step more of RDC's strip would pass the area
        pitch = sizing.RES_WIDTH[name] + sizing.RES_SPACE[name]
        step = sizing.RDC_STEP / sizing.load_centre(name).res_slope * pitch
        assert design.passives.area + step > sizing.AREA_LIMIT


def test_choose_rdc_just_inside_and_past_the_area():
    centre = sizing.load_centre("sg13g2")
    found = sizing.choose_rdc("sg13g2", 38, 18.26, 3.3e5, centre)
    pitch = sizing.RES_WIDTH["sg13g2"] + sizing.RES_SPACE["sg13g2"]
    used = sizing.ACTIVE_AREA + sizing.CAP_FILL * 38 * 18.26 ** 2 + (3.3e5 + found) / centre.res_slope * pitch
    more = used + sizing.RDC_STEP / centre.res_slope * pitch
    assert used <= sizing.AREA_LIMIT < more
    # over the stretch row even at the floor: sized with the largest RDC, for the inductance row
    assert sizing.choose_rdc("sg13g2", 60, 18.26, 3.3e5, centre) == sizing.RDC_RANGE[1]
    # just inside the area at the floor: sized at the floor
    floor = sizing.RDC_RANGE[0] / centre.res_slope * pitch
    cap = (sizing.AREA_LIMIT - sizing.ACTIVE_AREA - 3.3e5 / centre.res_slope * pitch - floor) / (sizing.CAP_FILL * 18.26 ** 2)
    assert sizing.choose_rdc("sg13g2", int(cap), 18.26, 3.3e5, centre) == sizing.RDC_RANGE[0]
    assert sizing.choose_rdc("sky130", 10, 15.0, 3.3e5, sizing.load_centre("sky130")) == sizing.RDC_RANGE[1]


@pytest.mark.parametrize("name", KITS)
def test_committed_centring_is_of_this_design(name):
    committed = sizing.load_committed(name)
    assert sizing.same_target(committed.target, sizing.design_target_for(name))
    assert committed.centre.ibias == pytest.approx(sizing.design_target(name).ibias, rel=sizing.STALE)


def _centring(tmp_path, **changed):
    found = json.loads(sizing.centre_path("sky130").read_text())
    (tmp_path / "centre_sky130.json").write_text(json.dumps({**found, **changed}))
    return found


def test_missing_or_garbled_centring_is_refused(tmp_path):
    with pytest.raises(sizing.SizingError, match="lougyr centre"):
        sizing.load_centre("sky130", tmp_path)
    for key, value in (("rho", "x"), ("gm_rb", -1.0), ("lever", float("nan")), ("hot_window", 0.0), ("q_bare", None),
                       ("target", "design"), ("design", "abc"), ("design", 7), ("l_error", float("nan")), ("cold_f0", -0.9)):
        _centring(tmp_path, **{key: value})
        with pytest.raises(sizing.SizingError, match="lougyr centre"):
            sizing.load_centre("sky130", tmp_path)
    for key in ("rf_trim", "hot_steady", "window_longest", "f0", "target", "design", "l_error", "kick"):
        found = _centring(tmp_path)
        del found[key]
        (tmp_path / "centre_sky130.json").write_text(json.dumps(found))
        with pytest.raises(sizing.SizingError, match=key):
            sizing.load_centre("sky130", tmp_path)
    (tmp_path / "centre_sky130.json").write_text(sizing.centre_path("sky130").read_text()[:-40])
    with pytest.raises(sizing.SizingError, match="lougyr centre"):
        sizing.cached(sizing.design_target_for("sky130"), folder=tmp_path)


def test_stale_centring_is_refused(tmp_path):
    found = json.loads(sizing.centre_path("sky130").read_text())
    for factor in (1 - 1.2 * sizing.STALE, 1 + 1.2 * sizing.STALE):
        _centring(tmp_path, ibias=found["ibias"] * factor)
        with pytest.raises(sizing.SizingError, match="stale"):
            sizing.cached(sizing.design_target_for("sky130"), folder=tmp_path)
    for factor in (1 - 0.5 * sizing.STALE, 1 + 0.5 * sizing.STALE):
        _centring(tmp_path, ibias=found["ibias"] * factor)
        assert sizing.cached(sizing.design_target_for("sky130"), folder=tmp_path)


def test_centring_of_another_design_is_stale(tmp_path):
    found = json.loads(sizing.centre_path("sky130").read_text())
    _centring(tmp_path, design="0123456789abcdef")
    with pytest.raises(sizing.SizingError, match="another design"):
        sizing.cached(sizing.design_target_for("sky130"), folder=tmp_path)
    # a trim moved in its sixth digit changes the design
    _centring(tmp_path, rf_trim=found["rf_trim"] * 1.00001)
    with pytest.raises(sizing.SizingError, match="another design"):
        sizing.cached(sizing.design_target_for("sky130"), folder=tmp_path)


def test_centring_of_another_target_is_no_cache(tmp_path):
    found = json.loads(sizing.centre_path("sky130").read_text())
    _centring(tmp_path, target={**found["target"], "cz": 0.3e-12})
    assert sizing.cached(sizing.design_target_for("sky130"), folder=tmp_path) is None
    assert sizing.cached(target("sky130", q=2.1), folder=tmp_path) is None


def test_same_target_compares_every_field():
    one = sizing.design_target_for("sky130")
    assert sizing.same_target(one, dataclasses.replace(one, f0=one.f0 * (1 + 1e-12)))
    for change in ({"f0": 1.001e6}, {"rdc": 2e6}, {"kit": "sg13g2"}, {"cx": 1e-15}):
        assert not sizing.same_target(one, dataclasses.replace(one, **change))
        assert not sizing.same_target(dataclasses.replace(one, **change), one)


def test_rf_plain_is_q_sqrt_l_over_cf():
    design = sizing.design_target("sky130")
    assert design.rf_plain == pytest.approx(2 * math.sqrt(12.665e-3 / 2e-12), rel=1e-3)


@pytest.mark.parametrize("name", KITS)
def test_widths_are_currents_over_table_densities(name):
    design = sizing.design_target(name)
    family = sizing.FAMILIES[name]
    nmos, pmos = table.load(name, "nmos"), table.load(name, "pmos")
    density_p = pmos.density(family.length, family.pmos_gm_id) * 1e6
    density_n = nmos.density(family.length, family.nmos_gm_id) * 1e6
    pair = pmos.density(sizing.PAIR_LENGTH, family.pair_gm_id) * 1e6
    # each finger is rounded to 0.01 um where the mirrors are built of equal fingers
    rounding = 0.006 * max(1, design.devices["mpt"].fingers)
    assert design.devices["mpt"].w == pytest.approx(2 * design.ibias * 1e6 / density_p, abs=rounding)
    assert design.devices["mnb"].w == pytest.approx(design.ibias * 1e6 / density_n, abs=rounding)
    assert design.devices["pair"].w * sizing.PAIR_UNITS == pytest.approx(design.ibias * 1e6 / pair, abs=0.03)
    assert design.ibias == pytest.approx(design.gm / family.pair_gm_id)


def test_generator_takes_its_sizes_from_the_sizing():
    text = spice(vdba("sky130"))
    design = sizing.design_target("sky130")
    tail = next(line for line in text.split("\n") if line.startswith("xmpt "))
    assert f"w='{design.devices['mpt'].w:g}'" in tail and f"l='{design.devices['mpt'].l:g}'" in tail


def test_sg13g2_mirrors_are_equal_fingers():
    design = sizing.design_target("sg13g2")
    nfinger, pfinger = (design.devices[key].w / design.devices[key].fingers for key in ("mnb", "mpb"))
    counts = {"mnb": 2, "mnb2": 2, "mn": 3, "mnb3": 1, "mpb": 3, "mpt": 6, "mbt": 1, "mbsi": 1}
    for key, count in counts.items():
        size = design.devices[key]
        assert size.fingers == count, key
        assert size.w / count == pytest.approx(nfinger if key.startswith("mn") else pfinger, abs=1e-9), key
    text = spice(vdba("sg13g2"))
    sink = next(line for line in text.split("\n") if line.startswith("xmn2 "))
    assert "ng='3'" in sink


def test_boosters_only_on_sg13g2():
    assert {"mbt", "mbsi"} <= set(sizing.design_target("sg13g2").devices)
    assert "mpbn" not in sizing.design_target("sg13g2").devices
    assert not {"mbt", "mbsi"} & set(sizing.design_target("sky130").devices)


def test_sg13g2_supply_by_hand():
    found = sizing.currents("sg13g2", 19.869e-6)
    ibias = 19.869e-6 / 12
    # IBIAS and its mirror, two bias branches, tail, two folded branches, follower, level shifter,
    # two booster tails and the bootstrap at ibias/3, less the removed cascode-gate branch
    vdba = 2 * ibias + ibias + 2 * ibias + ibias + 6e-6 + ibias / 2 + ibias - ibias / 2
    assert found["vdba"] == pytest.approx(vdba, rel=1e-4)
    assert found["vdba"] == pytest.approx(17.59e-6, rel=1e-3)


def test_currents_add_up():
    found = sizing.currents("sky130", 20e-6)
    assert found["supply"] == pytest.approx(found["vdba"] + found["bias"])
    assert found["window"] == pytest.approx(found["supply"] + found["fast_start"])
    assert found["bias"] == pytest.approx(2 * found["ibias"])


def _limit_f0(name, **changed):
    """f0 at which the 85 C supply figure reaches the budget, by bisection over the sized design."""
    low, high = sizing.TARGET_RANGE["f0"]
    for _ in range(22):
        middle = (low + high) / 2
        try:
            sizing.size(target(name, f0=middle, **changed))
            low = middle
        except sizing.SizingError as error:
            assert "at 85 C" in str(error)
            high = middle
    return low


@pytest.mark.parametrize("name", KITS)
def test_supply_budget_just_inside_and_just_past(name):
    limit = _limit_f0(name)
    design = sizing.size(target(name, f0=limit * 0.999))
    assert max(design.supply_hot, design.window_hot) < 30e-6
    with pytest.raises(sizing.SizingError, match="at 85 C .* over the 30 uA budget"):
        sizing.size(target(name, f0=limit * 1.001))


@pytest.mark.parametrize("name", KITS)
def test_hot_figures_are_the_sized_currents_times_the_ratios(name):
    design, centre = sizing.design_target(name), sizing.load_centre(name)
    assert design.supply_hot == pytest.approx(design.supply_current * centre.hot_steady)
    assert design.window_hot == pytest.approx(design.window_current * centre.hot_window)
    assert design.peak_hot == pytest.approx(design.window_current * centre.hot_peak)
    # the ratios carry the bias's rise with temperature: 1.29 to 2.03 uA from -40 to 85 C on SKY130
    assert 1.1 < centre.hot_steady < 1.7 and 1.1 < centre.hot_window < 1.8 and centre.hot_peak >= centre.hot_window


def test_sky130_at_1_3_mhz_is_refused_at_85_c():
    with pytest.raises(sizing.SizingError, match="at 85 C"):
        sizing.size(target("sky130", f0=1.3e6, c1=5e-12, cf=2e-12))
    # the 27 C figures alone would let it through
    design = sizing.size(target("sky130", f0=1.3e6, c1=5e-12, cf=2e-12),
                         centre=dataclasses.replace(sizing.load_centre("sky130"), hot_steady=1.0, hot_window=1.0))
    assert design.window_current < 30e-6


@pytest.mark.parametrize("key", list(sizing.TARGET_RANGE))
def test_target_range_just_inside_and_just_outside(key):
    least, greatest = sizing.TARGET_RANGE[key]
    # a budget that keeps the supply out of the way at either end
    base = {"f0": 0.6e6, "q": 2.0, "c1": 3e-12, "cf": 1.5e-12}
    for value in (least * 1.001, greatest * 0.999):
        sizing.check_target(target("sky130", **{**base, key: value}))
    for value in (least * 0.999, greatest * 1.001):
        with pytest.raises(sizing.SizingError, match="outside the tool's range"):
            sizing.check_target(target("sky130", **{**base, key: value}))


def test_enable_verdict_at_each_edge():
    design = sizing.design_target("sky130")
    assert sizing.enable_verdict(design).startswith("expected to be met")
    assert sizing.enable_verdict(dataclasses.replace(design, ready_longest=10.01e-6)).startswith("not met")
    assert sizing.enable_verdict(dataclasses.replace(design, ready_longest=9.99e-6)).startswith("expected")
    for slew, kick in ((1.002, 0.5), (0.5, 1.002)):
        found = dataclasses.replace(design, slew_ratio=slew, kick_ratio=kick)
        assert sizing.enable_verdict(found).startswith("not shown")
    assert sizing.enable_verdict(dataclasses.replace(design, slew_ratio=0.999, kick_ratio=0.5)).startswith("expected")


def test_fast_start_ratios_follow_c2_gm_and_cc_c2():
    design = sizing.design_target("sky130")
    assert design.slew_ratio == pytest.approx(1, abs=1e-5) and design.kick_ratio == pytest.approx(1, abs=1e-5)
    # twice C1 at the same gm: f0 falls by sqrt(2) and C2/gm doubles
    found = sizing.size(target("sky130", c1=10e-12, f0=1e6 / 2 ** 0.5))
    # the ratio is taken against the centring file's C2/gm, which the design target meets to six digits
    assert found.slew_ratio == pytest.approx(found.c1 / found.gm / (design.c1 / design.gm) * design.slew_ratio, rel=1e-6)
    assert 1.7 < found.slew_ratio < 2.3


def test_ready_time_is_the_window_and_the_ring_up():
    design, centre = sizing.design_target("sky130"), sizing.load_centre("sky130")
    # ln(100) 2Q/w0 at Q = 2 and 1 MHz is 2.93 us, and at ss, -40 C the tank's own f0 and Q set it
    assert design.ready_typical - centre.window_typical == pytest.approx(2.931e-6, rel=1e-3)
    assert design.ready_longest - centre.window_longest == pytest.approx(2.931e-6 * centre.cold_q / centre.cold_f0, rel=1e-3)
    slow = sizing.size(target("sky130", f0=0.5e6, q=3.5, c1=3e-12, cf=1.5e-12))
    assert slow.ready_longest == pytest.approx(centre.window_longest + sizing.RING_UP * 3.5 * centre.cold_q
                                               / (0.5e6 * centre.cold_f0))
    assert slow.ready_longest > sizing.READY_LIMIT


@pytest.mark.parametrize("name", KITS)
def test_supply_voltage_just_inside_and_just_past(name):
    vdd = kits.kit(name).vdd
    for factor in (0.901, 1.099):
        sizing.check_target(target(name, supply=vdd * factor))
    for factor in (0.899, 1.101):
        with pytest.raises(sizing.SizingError, match="outside"):
            sizing.check_target(target(name, supply=vdd * factor))


@pytest.mark.parametrize("name", KITS)
def test_capacitor_below_the_kits_smallest(name):
    least = kits.kit(name).cap_least
    # the kit's floor lies far under the tool's range, which refuses just above it
    for field in ("c1", "cf"):
        with pytest.raises(sizing.SizingError, match="outside the tool's range"):
            sizing.check_target(target(name, **{field: least * 1.01}))
        with pytest.raises(sizing.SizingError, match="below the smallest"):
            sizing.check_target(target(name, **{field: least * 0.99}))


@pytest.mark.parametrize("field, value", [("f0", 0), ("q", -2), ("c1", math.nan), ("rdc", 0), ("cz", -1e-15)])
def test_non_positive_targets_refused(field, value):
    with pytest.raises(sizing.SizingError):
        sizing.check_target(target("sky130", **{field: value}))


def test_parasitics_beyond_cf_are_refused():
    with pytest.raises((sizing.SizingError, equations.EquationError)):
        sizing.size(target("sky130", cz=2.5e-12))


# RB-to-R ratio, from the simulated gm RB of R4's SKY130 runs

@pytest.mark.parametrize("gm_rb, units", [(0.876, (8, 7)), (0.833, (6, 5)), (0.922, (12, 11)), (1.0, (1, 1))])
def test_rb_units_fewest_that_fit(gm_rb, units):
    r_units, rb_units, gm_r = sizing.rb_units(gm_rb)
    assert (r_units, rb_units) == units
    assert gm_r == pytest.approx(gm_rb * r_units / rb_units)
    assert abs(gm_r - 1) <= 0.01
    for fewer in range(1, r_units):
        assert abs(gm_rb * fewer / max(1, round(gm_rb * fewer)) - 1) > 0.01


def test_rb_units_centred_target():
    r_units, rb_units, gm_r = sizing.rb_units(0.876, target=0.975)
    assert abs(gm_r / 0.975 - 1) <= 0.01


def test_rb_units_tolerance_just_inside_and_past():
    assert sizing.rb_units(1.0099)[:2] == (1, 1)
    assert sizing.rb_units(1.0101)[:2] != (1, 1)


def test_rb_units_out_of_reach_and_bad_input():
    with pytest.raises(sizing.SizingError, match="no RB"):
        sizing.rb_units(0.876, most=7)
    for bad in (0.0, -1, math.nan, 6.0):
        with pytest.raises(sizing.SizingError):
            sizing.rb_units(bad)


# the command

def run(*words, env=None, cwd=ROOT):
    return subprocess.run([sys.executable, "-m", "lougyr.cli", *words], cwd=cwd, capture_output=True, text=True,
                          env=env)


def test_size_writes_report_netlists_and_json(tmp_path):
    done = run("size", "--out", str(tmp_path))
    assert done.returncode == 0, done.stderr
    for name in KITS:
        found = json.loads((tmp_path / name / "size.json").read_text())
        assert found["gm"] == pytest.approx(sizing.design_target(name).gm)
        assert set(found["devices"]) >= {"pair", "mpt", "mn", "mnf1"}
        assert (tmp_path / name / "vdba.spice").read_text().count(".SUBCKT vdba") == 1
        assert "RF" in (tmp_path / name / "size.txt").read_text()
    assert not list(tmp_path.rglob("*.part"))


def test_size_takes_spice_suffixes(tmp_path):
    done = run("size", "--kit", "sky130", "--f0", "900k", "--c1", "5p", "--cz", "0", "--model-only", "--out", str(tmp_path))
    assert done.returncode == 0, done.stderr
    assert json.loads((tmp_path / "sky130" / "size.json").read_text())["model"][0] == pytest.approx(0.9e6, rel=1e-4)


def _garbled_tables(tmp_path):
    folder = tmp_path / "tables"
    shutil.copytree(ROOT / "lougyr" / "tables", folder)
    text = (CASES / "gmid_word.csv").read_text()
    (folder / "gmid_sky130_nmos.csv").write_text(text)
    return folder


BAD = [
    (["--f0", "0"], "f0"),
    (["--q", "-2"], "q"),
    (["--f0", "abc"], "not a number"),
    (["--c1", "1f"], "below the smallest"),
    (["--f0", "2meg"], "budget"),
    (["--f0", "0.4995meg", "--c1", "3p"], "range"),
    (["--f0", "2.002meg", "--c1", "2p", "--cf", "1p"], "range"),
    (["--q", "0.999"], "range"),
    (["--q", "4.004"], "range"),
    (["--c1", "1.998p"], "range"),
    (["--c1", "10.01p"], "range"),
    (["--cf", "0.999p"], "range"),
    (["--cf", "5.005p", "--c1", "2p", "--f0", "0.6meg"], "range"),
    (["--kit", "nokit"], "nokit"),
    (["--steps", "0"], "steps"),
]


@pytest.mark.parametrize("words, says", BAD)
def test_size_refuses_with_one_line_and_writes_nothing(tmp_path, words, says):
    done = run("size", *words, "--out", str(tmp_path / "out"))
    assert done.returncode == 2
    assert done.stderr.strip().count("\n") == 0 and says in done.stderr
    assert not (tmp_path / "out").exists()


def test_size_refuses_a_missing_kit(tmp_path):
    env = {"PATH": "/usr/bin:/bin", "PDK_ROOT": str(tmp_path)}
    done = run("size", "--kit", "sg13g2", "--out", str(tmp_path / "out"), env=env)
    assert done.returncode == 2 and "not installed" in done.stderr
    assert done.stderr.strip().count("\n") == 0
    assert not (tmp_path / "out").exists()


def test_size_refuses_a_garbled_table(tmp_path):
    folder = _garbled_tables(tmp_path)
    done = run("size", "--tables", str(folder), "--out", str(tmp_path / "out"))
    assert done.returncode == 2 and "gmid_sky130_nmos.csv" in done.stderr
    assert done.stderr.strip().count("\n") == 0
    assert not (tmp_path / "out").exists()


# the area row is a stretch row; the supply budget is binding

@functools.lru_cache(maxsize=None)
def _area_edge():
    """{side: f0 in Hz} of sg13g2 with C1 = 7 pF just under and just past the stretch area at RDC's floor."""
    under, past = 0.7e6, 0.55e6
    while under - past > 1.0:
        middle = (under + past) / 2
        # the command's --cx follows C1 as C2's bottom plate
        if sizing.size(target("sg13g2", c1=7e-12, cx=7e-12 * sizing.CX_PER_C1, f0=middle)).passives.area <= sizing.AREA_LIMIT:
            under = middle
        else:
            past = middle
    return {"under": round(under, 1) + 0.1, "past": round(past, 1) - 0.1}


@pytest.mark.parametrize("side", ["under", "past"])
def test_size_at_the_stretch_area_sizes_both_sides(tmp_path, side):
    done = run("size", "--kit", "sg13g2", "--c1", "7p", "--f0", f"{_area_edge()[side]:.1f}", "--model-only",
               "--out", str(tmp_path))
    assert done.returncode == 0, done.stderr
    record = json.loads((tmp_path / "sg13g2" / "size.json").read_text())
    assert record["rdc"] == sizing.RDC_RANGE[0 if side == "under" else 1]
    area = record["passives"]["area"]
    assert (area <= sizing.AREA_LIMIT) == (side == "under")
    word = "within" if side == "under" else "over"
    report = (tmp_path / "sg13g2" / "size.txt").read_text()
    assert f"um2, {word} the stretch row's 30000" in report
    assert "the figures are the model's, not simulated" in report


def test_size_just_past_the_supply_budget_is_refused(tmp_path):
    limit = _limit_f0("sky130", c1=5e-12, cf=2e-12)
    inside, past = limit * 0.9999, limit * 1.0001
    design = sizing.size(target("sky130", f0=inside))
    assert sizing.SUPPLY_BUDGET * 0.999 < max(design.supply_hot, design.window_hot) <= sizing.SUPPLY_BUDGET
    done = run("size", "--kit", "sky130", "--f0", f"{past:.1f}", "--out", str(tmp_path / "out"))
    assert done.returncode == 2 and "at 85 C" in done.stderr and "30 uA" in done.stderr
    assert done.stderr.strip().count("\n") == 0
    assert not (tmp_path / "out").exists()
    done = run("size", "--kit", "sky130", "--f0", f"{inside:.1f}", "--model-only", "--out", str(tmp_path / "out"))
    assert done.returncode == 0, done.stderr
    assert "supply current at 85 C" in (tmp_path / "out" / "sky130" / "size.txt").read_text()


@pytest.mark.parametrize("words", [["--f0", "0.5005meg", "--c1", "3p"], ["--q", "3.996"], ["--c1", "9.99p", "--f0", "0.6meg"],
                                   ["--cf", "1.001p", "--f0", "1.2meg"]])
def test_size_just_inside_the_range_is_sized(tmp_path, words):
    done = run("size", "--kit", "sg13g2", *words, "--model-only", "--out", str(tmp_path))
    assert done.returncode == 0, done.stderr
    assert (tmp_path / "sg13g2" / "gyrator_bpf.spice").is_file()


def test_estimate_at_x_follows_c1(tmp_path):
    done = run("size", "--kit", "sg13g2", "--c1", "10p", "--f0", "0.6meg", "--model-only", "--out", str(tmp_path))
    assert done.returncode == 0, done.stderr
    record = json.loads((tmp_path / "sg13g2" / "size.json").read_text())
    assert record["target"]["cx"] == pytest.approx(0.114e-12)
    done = run("size", "--kit", "sg13g2", "--c1", "10p", "--f0", "0.6meg", "--cx", "0", "--model-only", "--out", str(tmp_path))
    assert json.loads((tmp_path / "sg13g2" / "size.json").read_text())["target"]["cx"] == 0


def test_narrowest_device_in_both_orders():
    one, other = {"a": kits.Size(0.3, 1), "b": kits.Size(0.2, 1), "c": kits.Size(1, 1)}, {}
    other = {"b": kits.Size(0.2, 1), "a": kits.Size(0.3, 1), "c": kits.Size(1, 1)}
    assert sizing.narrowest(one, 0.42) == sizing.narrowest(other, 0.42) == "b"
    assert sizing.narrowest({"a": kits.Size(0.42, 1)}, 0.42) is None
    assert sizing.narrowest({"a": kits.Size(0.4199, 1)}, 0.42) == "a"


def test_least_width_just_inside_and_past():
    # the lowest gm of the range puts the SKY130 pair under the kit's least width
    low, high = sizing.TARGET_RANGE["f0"][0], 1e6
    for _ in range(22):
        middle = (low + high) / 2
        try:
            sizing.size(target("sky130", f0=middle, c1=2e-12, cf=1e-12))
            high = middle
        except sizing.SizingError as error:
            assert "narrower than the kit's least" in str(error)
            low = middle
    assert sizing.size(target("sky130", f0=high * 1.001, c1=2e-12, cf=1e-12)).devices["pair"].w >= 0.42
    with pytest.raises(sizing.SizingError, match="pair would be .* narrower than the kit's least 0.42 um"):
        sizing.size(target("sky130", f0=low * 0.999, c1=2e-12, cf=1e-12))
