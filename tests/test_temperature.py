import concurrent.futures
import math

import pytest

from lougyr import centre, kits, sizing, spice, study
from lougyr.benches import filter as bench
from lougyr.benches import temperature
from lougyr.benches.measure import BenchError
from lougyr.benches.tank import centre as response_centre
from lougyr.benches.tank import read_ac
from lougyr.circuits.gyrator import gyrator_bpf
from lougyr.netlist import spice as netlist_text

SKY130 = kits.kit("sky130")


def bandpass(frequencies, f0, q):
    """v(out)/v(in) of a second-order bandpass of unit peak."""
    gains = []
    for frequency in frequencies:
        s = 1j * frequency / f0
        gains.append((s / q) / (s * s + s / q + 1))
    return gains


def sweep_file(path, points):
    """An appended ac file as the sweep writes it, one bandpass a (f0, q)."""
    frequencies = [1e6 / 3 * 10 ** (index / temperature.POINTS) for index in range(int(temperature.POINTS * math.log10(9)) + 1)]
    lines = []
    for f0, q in points:
        lines += [f" {frequency:.8e} {gain.real:.8e} {gain.imag:.8e}" for frequency, gain in zip(frequencies, bandpass(frequencies, f0, q))]
    path.write_text("\n".join(lines) + "\n")
    return path


# drift

def test_drift_cold_end():
    found = {-40.0: (0.90e6, 2), 27.0: (1.0e6, 2), 125.0: (1.05e6, 2)}
    assert temperature.drift(found) == (pytest.approx(10.0), -40.0)


def test_drift_hot_end():
    found = {-40.0: (0.95e6, 2), 27.0: (1.0e6, 2), 125.0: (1.10e6, 2)}
    assert temperature.drift(found) == (pytest.approx(10.0), 125.0)


def test_drift_below_and_above_in_both_orders():
    assert temperature.drift({-40.0: (1.04e6, 2), 27.0: (1.0e6, 2), 125.0: (0.95e6, 2)})[1] == 125.0
    assert temperature.drift({-40.0: (0.95e6, 2), 27.0: (1.0e6, 2), 125.0: (1.04e6, 2)})[1] == -40.0


def test_drift_just_inside_and_past_the_row():
    # the bench prints; signoff judges the stretch row's 5 %
    assert temperature.drift({27.0: (1e6, 2), 125.0: (1.0499e6, 2)})[0] == pytest.approx(4.99)
    assert temperature.drift({27.0: (1e6, 2), 125.0: (1.0501e6, 2)})[0] == pytest.approx(5.01)


def test_drift_needs_its_reference():
    with pytest.raises(BenchError, match="27 C"):
        temperature.drift({-40.0: (1e6, 2), 125.0: (1.1e6, 2)})
    with pytest.raises(BenchError, match="one temperature"):
        temperature.drift({27.0: (1e6, 2)})


def test_figures_least_and_most():
    found = {-40.0: (0.9e6, 1.9), 27.0: (1.0e6, 2.0), 125.0: (1.2e6, 2.2)}
    result = temperature.figures(found)
    assert (result["f0_least"], result["f0_most"], result["q_least"], result["q_most"]) == pytest.approx((0.9, 1.2, 1.9, 2.2))
    assert result["f0_drift"] == pytest.approx(20.0) and result["f0_drift_at"] == 125.0


# reading the sweep

def test_responses_per_temperature(tmp_path):
    path = sweep_file(tmp_path / "sweep.txt", [(0.9e6, 1.8), (1.0e6, 2.0), (1.1e6, 2.2)])
    found = temperature.responses(path, (-40, 27, 85))
    assert list(found) == [-40.0, 27.0, 85.0]
    for (f0, q), (expected_f0, expected_q) in zip(found.values(), [(0.9e6, 1.8), (1.0e6, 2.0), (1.1e6, 2.2)]):
        assert f0 == pytest.approx(expected_f0, rel=1e-4)
        assert q == pytest.approx(expected_q, rel=2e-3)


def test_responses_count(tmp_path):
    path = sweep_file(tmp_path / "sweep.txt", [(0.9e6, 2), (1.0e6, 2)])
    with pytest.raises(BenchError, match="2 sweeps, not 3"):
        temperature.responses(path, (-40, 27, 85))


def test_responses_missing_and_garbled(tmp_path):
    with pytest.raises(BenchError, match="can't be read"):
        temperature.responses(tmp_path / "none.txt", (27,))
    path = sweep_file(tmp_path / "sweep.txt", [(1.0e6, 2)])
    path.write_text(path.read_text().replace("e+05", "x+05", 1))
    with pytest.raises(BenchError, match="not numbers"):
        temperature.responses(path, (27,))


def test_responses_unequal_sweeps(tmp_path):
    path = sweep_file(tmp_path / "sweep.txt", [(1.0e6, 2), (1.1e6, 2)])
    lines = path.read_text().split("\n")
    path.write_text("\n".join(lines[:-3]) + "\n")
    with pytest.raises(BenchError, match="unequal"):
        temperature.responses(path, (27, 85))


LOG = """point -40
v(out) = 4.0e-01
v(xf.xgyrator.w) = 4.01e-01
point 27
v(out) = 4.0e-01
v(xf.xgyrator.w) = {w}
"""


def test_operating_points_and_latch():
    points = temperature.operating_points(LOG.format(w="3.99e-01"), (-40, 27))
    temperature.held(points)
    latched = temperature.operating_points(LOG.format(w="1.2e-01"), (-40, 27))
    with pytest.raises(BenchError, match="27 C"):
        temperature.held(latched)


def test_operating_points_count_and_garble():
    with pytest.raises(BenchError, match="stepped 2 temperatures, not the 3"):
        temperature.operating_points(LOG.format(w="4e-01"), (-40, 27, 85))
    with pytest.raises(BenchError, match="no value"):
        temperature.operating_points(LOG.format(w="garbled"), (-40, 27))


# the study's row check

@pytest.mark.parametrize("value, least, most, expected", [
    (0.7001, 0.7, 1.4, "met"), (0.6999, 0.7, 1.4, "under"), (1.3999, 0.7, 1.4, "met"), (1.4001, 0.7, 1.4, "over"),
    (29.99, None, 30, "met"), (30.01, None, 30, "over"),
])
def test_verdict(value, least, most, expected):
    assert study.verdict(value, least, most) == expected


def test_study_csv_round_trip(tmp_path):
    found = {("sweep", "combined", "tt"): {-40.0: (1.0e6, 2.0), 27.0: (1.01e6, 2.01)},
             ("resistor", "combined", "typical"): {-40.0: 6811.0, 27.0: 6812.0},
             ("check", "coefficient", "tt_m40", "supply"): {"idd": 17.5}}
    path = study.write_csv(SKY130, found, tmp_path)
    read = study.read_csv(path)
    assert [row["name"] for row in read] == ["f0", "q", "f0", "q", "r", "r", "supply.idd"]
    assert read[-1]["temperature"] == "-40" and float(read[-1]["value"]) == 17.5


def test_study_csv_missing_and_garbled(tmp_path):
    with pytest.raises(study.StudyError, match="can't be read"):
        study.read_csv(tmp_path / "none.csv")
    path = tmp_path / "bad.csv"
    path.write_text("kind,library,corner,temperature,name,value\nsweep,combined,tt,cold,f0,1.0\n")
    with pytest.raises(study.StudyError, match="not numbers"):
        study.read_csv(path)
    path.write_text("kind,library\nsweep,combined\n")
    with pytest.raises(study.StudyError, match="no rows"):
        study.read_csv(path)
    path.write_text("kind,library,corner,temperature,name,value\nsweep,combined,tt,27,f0\n")
    with pytest.raises(study.StudyError, match="wrong length"):
        study.read_csv(path)


def test_resistor_corners_only_on_sg13g2():
    with pytest.raises(study.StudyError, match="no resistor corner"):
        study.header(SKY130, "combined", resistor="wcs")
    lines = study.header(kits.kit("sg13g2"), "kit", resistor="bcs")
    assert any(line.endswith("cornerRES.lib res_bcs") for line in lines)


# simulated

def _ac(kit, design, folder, temp):
    models, cells, _ = centre.prepared(kit, design, folder, "tt", temp, coefficient=True)
    bench.ac_run(kit, folder, bench.ac_deck(kit, models, cells, design.target.f0))
    return response_centre(*read_ac(folder / "ac.txt"))


def _loop(kit, design, folder):
    models, cells, _ = centre.prepared(kit, design, folder, "tt", 27, coefficient=True)
    return temperature.run(kit, folder, models, cells, design.target.f0, (27, 85))[0]


def test_drift_against_two_fixed_runs(tmp_path):
    """The sweep's drift at 85 C beside f0 from two ac runs of the ac bench at .temp 27 and .temp 85."""
    design = sizing.design_target("sky130")
    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
        loop = pool.submit(_loop, SKY130, design, tmp_path / "loop")
        cold = pool.submit(_ac, SKY130, design, tmp_path / "at27", 27)
        hot = pool.submit(_ac, SKY130, design, tmp_path / "at85", 85)
        found, (f0_27, _), (f0_85, _) = loop.result(), cold.result(), hot.result()
    from_two_runs = 100 * abs(f0_85 / f0_27 - 1)
    assert found[27.0][0] == pytest.approx(f0_27, rel=5e-4)
    assert found[85.0][0] == pytest.approx(f0_85, rel=5e-4)
    assert temperature.drift(found) == (pytest.approx(from_two_runs, abs=0.05), 85.0)
    # res_xhigh_po falls with temperature, so f0 rises by several percent
    assert f0_85 > f0_27 and from_two_runs > 4


def unit_from_coefficients(width, length, temp):
    """The kit's res_xhigh_po at temp: the body's tc1 and tc2 from TNOM = 27 C, the two heads' from their model's 25 C."""
    leff, weff = length - 0.0592, width - 0.056
    body = 2000.0 * leff / weff
    head = 188.2 / (weff + 1.41)
    hot, warm = temp - 27, temp - 25
    return body * (1 - 1.47e-3 * hot + 2.7e-6 * hot ** 2) + 2 * head * (1 - 4.3e-4 * warm - 1.3e-5 * warm ** 2)


def test_unit_resistor_follows_the_kit_coefficients(tmp_path):
    design = sizing.design_target("sky130")
    temperatures = (-40, 27, 85, 125)
    runs = []
    for library in ("coefficient", "combined"):
        lines = study.header(SKY130, library, "tt", -40)
        deck = study.resistor_deck(SKY130, lines, design, temperatures)
        runs.append((SKY130, deck, tmp_path / library, "resistor"))
    coefficient, combined = (study.read_resistor(log, temperatures) for log in spice.run_many(runs, workers=2))
    width, length = design.passives.res_width, design.passives.unit_length
    for temp in temperatures:
        expected = unit_from_coefficients(width, length, temp) / unit_from_coefficients(width, length, 27)
        assert coefficient[temp] / coefficient[27] == pytest.approx(expected, rel=1e-3)
    assert coefficient[27] == pytest.approx(unit_from_coefficients(width, length, 27), rel=2e-3)
    # the combined library drops the body's coefficient: under 0.5 % where the kit moves 10 %
    assert abs(combined[-40] / combined[27] - 1) < 0.005 and abs(combined[85] / combined[27] - 1) < 0.005
    assert coefficient[-40] / coefficient[27] > 1.09


def test_read_resistor_count():
    with pytest.raises(study.StudyError, match="1 temperatures, not 2"):
        study.read_resistor("x\npoint 27\nr = 6.8e3\n", (27, 85))


def test_rppd_follows_its_coefficient_at_every_resistor_corner(tmp_path):
    kit = kits.kit("sg13g2")
    design = sizing.design_target("sg13g2")
    temperatures = (-40, 27, 85)
    runs = [(kit, study.resistor_deck(kit, study.header(kit, "kit", "tt", 27, corner), design, temperatures), tmp_path / corner,
             "resistor") for corner in study.RESISTOR_CORNERS["sg13g2"]]
    found = [study.read_resistor(log, temperatures) for log in spice.run_many(runs, workers=3)]
    for points in found:
        # rppd's body rises by 170 ppm/K, less what the contacts lose
        assert 1.005 < points[85] / points[27] < 1.009
        assert 0.993 < points[-40] / points[27] < 0.997
    typical, bcs, wcs = (points[27] for points in found)
    assert bcs < 0.95 * typical and wcs > 1.05 * typical
