import dataclasses
import math
import re
from pathlib import Path

import pytest

from lougyr import kits, matching, sizing, table

# sigma over mean of zin.gm over the 30 samples of signoff's gm_mismatch row, signoff run of 2026-12-26 (doc/filter.rst, Mismatch)
SIMULATED = {"sky130": 0.0419}


@pytest.fixture(scope="module")
def designs():
    return {name: sizing.design_target(name) for name in kits.KITS}


@pytest.mark.parametrize("kit", ["sky130"])
def test_estimate_against_the_simulated_spread(designs, kit):
    found = matching.estimate(designs[kit])["total"]
    assert 1 / 1.5 <= found / SIMULATED[kit] <= 1.5


def test_estimate_terms_add_in_quadrature(designs):
    found = matching.estimate(designs["sky130"])
    mos = math.sqrt(sum(value ** 2 for key, value in found.items() if key not in ("mos", "rb", "total")))
    assert found["mos"] == pytest.approx(mos)
    assert found["total"] == pytest.approx(math.hypot(found["mos"], found["rb"]))


def test_larger_gates_spread_less(designs):
    design = designs["sky130"]
    doubled = {key: dataclasses.replace(size, w=size.w * 2, l=size.l * 2) for key, size in design.devices.items()}
    found = matching.estimate(dataclasses.replace(design, devices=doubled))
    # twice the length and width keep the density and quarter nothing but the mismatch's variance
    assert found["mos"] == pytest.approx(matching.estimate(design)["mos"] / 2, rel=0.05)


def test_long_device_read_at_the_longest_swept_length():
    curves = table.load("sky130", "nmos")
    longest = max(curves.lengths)
    assert matching.gm_id_at(curves, 2 * longest, 1e-7) == pytest.approx(matching.gm_id_at(curves, longest, 2e-7))


def test_missing_device_fails(designs):
    design = designs["sky130"]
    devices = {key: size for key, size in design.devices.items() if key != "mpt"}
    with pytest.raises(KeyError):
        matching.estimate(dataclasses.replace(design, devices=devices))


@pytest.mark.parametrize("kit, name, key", [
    ("sky130", "libs.tech/combined/continuous/models_global.spice", "sw_mm_vth0_sky130_fd_pr__nfet_01v8"),
    ("sky130", "libs.tech/combined/continuous/models_global.spice", "sw_mm_vth0_sky130_fd_pr__pfet_01v8"),
    ("sky130", "libs.tech/combined/continuous/models_global.spice", "sw_mm_sky130_fd_pr__res_xhigh_po"),
    ("sg13g2", "libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib", "sg13g2_lv_nmos_delvto_mm"),
    ("sg13g2", "libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib", "sg13g2_lv_pmos_delvto_mm"),
])
def test_constants_are_the_kits(kit, name, key):
    text = (Path(kits.kit(kit).check_installed()) / name).read_text()
    value = float(re.search(rf"{key}\s*=\s*([0-9.eE+-]+)", text).group(1))
    if "res" in key:
        ours = matching.RESISTOR[kit]
    else:
        ours = matching.THRESHOLD[kit]["nmos" if "nfet" in key or "nmos" in key else "pmos"]
    assert ours == pytest.approx(value)


# linear spread

DEVICES = [("xg.xvdba.xmpt", "pmos", 11.65, 2.0), ("xb.xmpr1_0", "pmos", 1.67, 2.0), ("xb.xmpr1_1", "pmos", 1.67, 2.0)]


def spread_log(base, moved, again=None):
    lines = "".join(f"moved {index} {value:g}\n" for index, value in enumerate(moved))
    return f"base {base:g}\n{lines}again {base if again is None else again:g}\n"


def test_spread_groups_units_and_adds_their_shares():
    found = matching.read_sensitivity(spread_log(20e-6, [20.2e-6, 19.9e-6, 19.9e-6]), DEVICES, "sky130")
    assert found["xmpt"][0] == 1 and found["xmpr1"][0] == 2
    # 1% of gm for 1 mV, against the tail's threshold sigma
    assert found["xmpt"][1] == pytest.approx(1.0)
    assert found["xmpt"][2] == pytest.approx(1.0 * 5.856 / math.sqrt(11.65 * 2.0), rel=1e-6)
    # two units of -0.5 %/mV each, each with its own sigma
    assert found["xmpr1"][1] == pytest.approx(-1.0)
    assert found["xmpr1"][2] == pytest.approx(math.sqrt(2) * 0.5 * 5.856 / math.sqrt(1.67 * 2.0), rel=1e-6)


@pytest.mark.parametrize("log", [spread_log(20e-6, [20.2e-6, 19.9e-6]), spread_log(20e-6, [20.2e-6, 19.9e-6, 19.9e-6], 20.1e-6),
                                 "moved 0 1e-5\n", ""])
def test_spread_with_a_missing_line_fails(log):
    with pytest.raises(ValueError):
        matching.read_sensitivity(log, DEVICES, "sky130")


@pytest.mark.parametrize("number, suffix, found", [("1.67", "", 1.67), ("1.01", "u", 1.01), ("1.01e-06", "", 1.01)])
def test_netlist_sizes_read_in_microns(number, suffix, found):
    assert matching.microns(number, suffix) == pytest.approx(found)
