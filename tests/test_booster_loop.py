import cmath
import math

import pytest

from lougyr import kits, spice
from lougyr.benches import vdba as bench
from lougyr.benches.measure import BenchError, complex_file, mos_devices, phase_margin, subcircuit
from conftest import FIXTURES

NETLIST = (FIXTURES / "vdba_sg13g2.spice").read_text()
LOOP1 = FIXTURES / "vdba_sg13g2_tt_27.loop1.txt"
LOOP2 = FIXTURES / "vdba_sg13g2_tt_27.loop2.txt"
SWEEP = [10 ** (1 + index / 40) for index in range(361)]


def design(pm, crossing=20e6, first=1e6):
    """(a0, second pole in Hz) of the two-pole loop with this margin and crossing."""
    second = crossing / math.tan(math.radians(180 - pm) - math.atan(crossing / first))
    return math.hypot(1, crossing / first) * math.hypot(1, crossing / second), second


def two_pole(pm, frequencies=SWEEP, first=1e6):
    a0, second = design(pm, first=first)
    return [a0 / ((1 + 1j * f / first) * (1 + 1j * f / second)) for f in frequencies]


def shaped(knots):
    """Gains through (Hz, magnitude, degrees) knots, log-linear between them."""
    found = []
    for f in SWEEP:
        (f0, m0, p0), (f1, m1, p1) = next(pair for pair in zip(knots, knots[1:]) if pair[0][0] <= f <= pair[1][0])
        part = math.log(f / f0) / math.log(f1 / f0)
        found.append(m0 * (m1 / m0) ** part * cmath.exp(1j * math.radians(p0 + part * (p1 - p0))))
    return found


def write(path, gains, frequencies=SWEEP):
    path.write_text("* loop\n" + "".join(f" {f:.10e}  {g.real:.10e}  {g.imag:.10e} \n" for f, g in zip(frequencies, gains)))
    return path


def test_recorded_run_gives_its_figure(tmp_path):
    assert phase_margin(*complex_file(LOOP1)) == (pytest.approx(77.0417, rel=1e-4), pytest.approx(10.7078e6, rel=1e-4))
    assert phase_margin(*complex_file(LOOP2)) == (pytest.approx(77.0206, rel=1e-4), pytest.approx(11.0043e6, rel=1e-4))
    for side, path in ((1, LOOP1), (2, LOOP2)):
        (tmp_path / f"loop{side}.txt").write_text(path.read_text())
    assert bench.booster_margin(tmp_path) == (pytest.approx(77.0206, rel=1e-4), pytest.approx(11.0043e6, rel=1e-4))


def test_figures_carry_the_margin_in_mhz():
    text = (FIXTURES / "vdba_sky130_tt_27.ngspice.txt").read_text()
    kit = kits.kit("sky130")
    devices = mos_devices(subcircuit((FIXTURES / "vdba_sky130.spice").read_text(), "vdba")[1], {kit.nmos, kit.pmos})
    found, _ = bench.figures(kit, text, devices, loop=(61.0, 27.9e6))
    assert found["booster_pm"] == 61.0 and found["booster_ugf"] == pytest.approx(27.9)
    assert "booster_pm" not in bench.figures(kit, text, devices)[0]


@pytest.mark.parametrize("pm", [44.9, 45.1])
def test_margin_just_either_side_of_the_row(pm):
    found, crossing = phase_margin(SWEEP, two_pole(pm))
    assert (found < 45) == (pm < 45)
    assert found == pytest.approx(pm, abs=0.05)
    assert crossing == pytest.approx(20e6, rel=0.005)


@pytest.mark.parametrize("order", [1, -1])
def test_least_of_two_crossings_in_either_order(order):
    near, far = (-150, -120)[::order]
    knots = [(10, 10, 0), (1e5, 10, 0), (1e6, 5, near), (1e7, 0.5, near), (1e8, 2, far), (1e9, 0.1, far), (1e10, 0.1, far)]
    found, crossing = phase_margin(SWEEP, shaped(knots))
    assert found == pytest.approx(30)
    assert crossing == pytest.approx(5e6 if order == 1 else 1e8 * 10 ** (math.log10(2) / math.log10(20)))


def test_a_crossing_below_a_higher_later_peak_counts():
    knots = [(10, 10, 0), (1e6, 10, 0), (1e7, 0.5, -150), (1e9, 40, 0), (1e10, 0.1, -100)]
    found, crossing = phase_margin(SWEEP, shaped(knots))
    assert found == pytest.approx(180 - 150 * math.log(10) / math.log(20), abs=0.5) and crossing < 1e7


@pytest.mark.parametrize("worse", [1, 2])
def test_booster_margin_takes_the_worse_side(tmp_path, worse):
    for side in (1, 2):
        write(tmp_path / f"loop{side}.txt", two_pole(50 if side == worse else 70))
    assert bench.booster_margin(tmp_path) == (pytest.approx(50, abs=0.05), pytest.approx(20e6, rel=0.005))


def test_loop_open_at_dc_is_read_at_its_fall():
    # a zero at the origin, as where Z is open, adds atan(1 kHz / 20 MHz) to the margin
    gains = [gain * 1j * f / (1e3 + 1j * f) for f, gain in zip(SWEEP, two_pole(60))]
    assert abs(gains[0]) < 1
    assert phase_margin(SWEEP, gains) == (pytest.approx(60.003, abs=0.05), pytest.approx(20e6, rel=0.005))
    assert abs(complex_file(LOOP2)[1][0]) == pytest.approx(0.469, abs=0.001)


@pytest.mark.parametrize("line", [" 1e9 0.5", " 1e9 0.5 0.1 0.2"])
def test_a_line_of_other_columns_fails(tmp_path, line):
    path = write(tmp_path / "loop1.txt", two_pole(60))
    path.write_text(path.read_text() + line + "\n")
    with pytest.raises(BenchError, match="columns"):
        complex_file(path)


def test_missing_or_unreadable_files_raise_what_the_bench_catches(tmp_path):
    write(tmp_path / "loop1.txt", two_pole(60))
    with pytest.raises(FileNotFoundError):
        bench.booster_margin(tmp_path)
    write(tmp_path / "loop2.txt", two_pole(60)).write_text(" 1e1 0.5 nothing\n")
    with pytest.raises(ValueError):
        bench.booster_margin(tmp_path)


GOOD = two_pole(60)


@pytest.mark.parametrize("frequencies, gains, message", [
    (SWEEP[:9], GOOD[:9], "too few"),
    (SWEEP, GOOD[:-1], "too few"),
    (SWEEP[:100] + [SWEEP[98]] + SWEEP[101:], GOOD, "do not rise"),
    (SWEEP, GOOD[:50] + [complex(math.nan, 0)] + GOOD[51:], "not finite"),
    (SWEEP[:50] + [math.nan] + SWEEP[51:], GOOD, "positive and finite"),
    ([0.0] + SWEEP[1:], GOOD, "positive and finite"),
    (SWEEP, GOOD[:50] + [0j] + GOOD[51:], "zero"),
    (SWEEP, [gain / 100 for gain in GOOD], "never closes"),
    (SWEEP, [-gain for gain in GOOD], "not positive"),
    (SWEEP[:200], GOOD[:200], "does not fall"),
])
def test_a_bad_loop_fails(frequencies, gains, message):
    with pytest.raises(BenchError, match=message):
        phase_margin(frequencies, gains)


@pytest.mark.parametrize("side, other", [(1, 2), (2, 1)])
def test_opened_loop_breaks_one_booster(side, other):
    ports, lines = subcircuit(NETLIST, "vdba")
    text, gate = bench.opened_loop(ports, lines, side)
    head, *body, end = text.split("\n")
    assert head == f".subckt vdba_loop{side} P N Z W IBIAS EN VDD VSS INJ" and end == f".ends vdba_loop{side}"
    assert gate == f"f{side}" and len(body) == len(lines) + 3
    words = {line.split()[0]: line.split() for line in body}
    assert words[f"xmpba{side}"][1:5] == [f"vg{side}", "brk", f"t{side}", "VDD"]
    assert words[f"xmpba{side}_load"][1:] == [f"t{side}", f"f{side}", f"t{side}", "VDD", *words[f"xmpba{side}"][5:]]
    assert words["lbrk"] == ["lbrk", "brk", f"f{side}", "1g"] and words["cbrk"] == ["cbrk", "brk", "INJ", "1"]
    assert f"xmpba{other}_load" not in words
    assert next(line for line in lines if line.startswith(f"xmpba{other} ")) in body


@pytest.mark.parametrize("count", [0, 2])
def test_opened_loop_needs_one_booster_input(count):
    ports, lines = subcircuit(NETLIST, "vdba")
    device = next(line for line in lines if line.startswith("xmpba1 "))
    lines = [line for line in lines if line != device] + [device] * count
    with pytest.raises(BenchError, match=f"{count} devices named xmpba1"):
        bench.opened_loop(ports, lines, 1)


# the loop's first stage follows, its second inverts; each is 1 k on a capacitor
LOOP = """\
* two-pole loop opened as the bench opens a booster
g1 0 a brk 0 {gm1:.6g}
r1 a 0 1k
c1 a 0 {c1:.6g}
g2 fed 0 a 0 1m
r2 fed 0 1k
c2 fed 0 {c2:.6g}
lbrk brk fed 1g
cbrk brk inj 1
vinj inj 0 dc 0 ac 1
.control
ac dec 40 10 10g
let t = -v(fed)/v(brk)
wrdata loop.txt t
.endc
.end
"""


def test_spice_loop_against_its_poles(tmp_path):
    a0, second = design(60)
    deck = LOOP.format(gm1=a0 * 1e-3, c1=1 / (2 * math.pi * 1e3 * 1e6), c2=1 / (2 * math.pi * 1e3 * second))
    spice.run(kits.kit("sky130"), deck, tmp_path, "loop")
    frequencies, gains = complex_file(tmp_path / "loop.txt")
    assert len(frequencies) == 361
    assert phase_margin(frequencies, gains) == (pytest.approx(60, abs=0.5), pytest.approx(20e6, rel=0.02))
