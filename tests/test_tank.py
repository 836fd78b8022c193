import math

import pytest

from lougyr import spice
from lougyr.benches.measure import BenchError
from lougyr.benches.tank import centre, edges, inductance_error, read_ac
from lougyr.equations import Tank

SWEEP = [10 ** (4 + index / 200) for index in range(801)]
IDEAL = {"gm": 19.87e-6, "g": 19.87e-6, "c1": 5e-12, "c2": 5e-12, "cf": 1.626e-12, "rf": 219.8e3,
         "cc": 7.241e-12, "rdc": 2e6, "cz": 0.2e-12, "cp": 0.1e-12}


def bandpass(f0=1e6, q=2.0, frequencies=SWEEP, gain=1.0):
    found = []
    for frequency in frequencies:
        s = 1j * frequency / f0
        found.append(gain * (s / q) / (s * s + s / q + 1))
    return found


def write(path, gains, frequencies=SWEEP):
    path.write_text("".join(f" {f:.10e}  {g.real:.10e}  {g.imag:.10e} \n" for f, g in zip(frequencies, gains)))
    return path


# synthetic bandpass

@pytest.mark.parametrize("f0", [1e6, 1.0057e6])
def test_bandpass_gives_its_centre_and_q(f0):
    # the second lies half a step between samples, where only the parabola finds it
    found, q = centre(SWEEP, bandpass(f0=f0))
    assert found == pytest.approx(f0, rel=1e-3)
    assert q == pytest.approx(2.0, rel=5e-3)


@pytest.mark.parametrize("q, limit", [(1.39, 1.4), (1.41, 1.4), (2.79, 2.8), (2.81, 2.8)])
def test_q_just_either_side_of_its_limit(q, limit):
    found = centre(SWEEP, bandpass(q=q))[1]
    assert (found < limit) == (q < limit)


@pytest.mark.parametrize("f0, limit", [(0.69e6, 0.7e6), (0.71e6, 0.7e6), (1.39e6, 1.4e6), (1.41e6, 1.4e6)])
def test_f0_just_either_side_of_its_limit(f0, limit):
    found = centre(SWEEP, bandpass(f0=f0))[0]
    assert (found < limit) == (f0 < limit)


@pytest.mark.parametrize("order", [1, -1])
def test_higher_of_two_peaks_in_either_order(order):
    low, high = (1.0, 0.5)[::order]
    gains = [a + b for a, b in zip(bandpass(1e5, 10, gain=low), bandpass(1e6, 10, gain=high))]
    assert centre(SWEEP, gains)[0] == pytest.approx(1e5 if low > high else 1e6, rel=0.01)


def test_edges_of_a_lopsided_response():
    # bandpass times a lowpass at 1.5 MHz, so the upper edge moves in more than the lower one
    response = lambda frequency: abs(bandpass(frequencies=[frequency])[0] / (1 + 1j * frequency / 1.5e6))
    fine = [10 ** (5 + index / 100000) for index in range(200001)]
    magnitudes = [response(frequency) for frequency in fine]
    top = max(range(len(fine)), key=magnitudes.__getitem__)
    level = magnitudes[top] / math.sqrt(2)
    lower = next(fine[index] for index in range(top, -1, -1) if magnitudes[index] < level)
    upper = next(fine[index] for index in range(top, len(fine)) if magnitudes[index] < level)

    gains = [gain / (1 + 1j * frequency / 1.5e6) for frequency, gain in zip(SWEEP, bandpass())]
    f0, found_lower, found_upper = edges(SWEEP, gains)
    assert f0 == pytest.approx(fine[top], rel=1e-3)
    assert (found_lower, found_upper) == (pytest.approx(lower, rel=1e-3), pytest.approx(upper, rel=1e-3))
    assert upper / fine[top] < fine[top] / lower
    assert centre(SWEEP, gains)[1] == pytest.approx(fine[top] / (upper - lower), rel=2e-3)


# bad sweeps

GOOD = bandpass()
INSIDE = [frequency for frequency in SWEEP if 0.9e6 <= frequency <= 1.1e6]


@pytest.mark.parametrize("frequencies, gains, message", [
    (SWEEP[:9], GOOD[:9], "too few"),
    (SWEEP, GOOD[:-1], "unequal"),
    (SWEEP[:100] + [SWEEP[98]] + SWEEP[101:], GOOD, "do not rise"),
    ([0.0] + SWEEP[1:], GOOD, "positive and finite"),
    (SWEEP, GOOD[:50] + [complex(math.nan, 0)] + GOOD[51:], "not finite"),
    (SWEEP, GOOD[:50] + [0j] + GOOD[51:], "zero"),
    (SWEEP[401:], GOOD[401:], "end of the sweep"),
    (SWEEP[:400], GOOD[:400], "end of the sweep"),
    (SWEEP[380:], GOOD[380:], "low side"),
    (SWEEP[:420], GOOD[:420], "high side"),
])
def test_a_bad_sweep_fails(frequencies, gains, message):
    with pytest.raises(BenchError, match=message):
        centre(frequencies, gains)


def test_sweep_ends_just_past_the_edges():
    lower, upper = edges(SWEEP, GOOD)[1:]
    inside = [index for index, frequency in enumerate(SWEEP) if lower < frequency < upper]
    start, end = inside[0] - 1, inside[-1] + 2
    assert centre(SWEEP[start:end], GOOD[start:end])[1] == pytest.approx(2.0, rel=5e-3)
    with pytest.raises(BenchError, match="low side"):
        centre(SWEEP[start + 1:end], GOOD[start + 1:end])
    with pytest.raises(BenchError, match="high side"):
        centre(SWEEP[start:end - 1], GOOD[start:end - 1])


# simulated inductance

def test_inductance_by_hand():
    found = inductance_error(1e5, 1 + 2j * math.pi * 1e5 * 12.5e-3, 20e-6, 20e-6, 5e-12)
    assert found["l_calc"] == pytest.approx(12.5e-3) and found["l_sim"] == pytest.approx(12.5e-3)
    assert found["l_error"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("ratio", [1.0999, 1.1001, 0.9001, 0.8999])
def test_inductance_error_just_either_side_of_ten_percent(ratio):
    zin = 2j * math.pi * 1e5 * 12.5e-3 * ratio
    found = inductance_error(1e5, zin, 20e-6, 20e-6, 5e-12)
    assert (found["l_error"] < 10) == (0.9 < ratio < 1.1)
    assert found["signed"] == pytest.approx(100 * (ratio - 1)) and found["l_error"] == abs(found["signed"])


@pytest.mark.parametrize("frequency, zin, gm, g, c1, message", [
    (1e5, 100j, 0.0, 20e-6, 5e-12, "gm"),
    (1e5, 100j, 20e-6, -20e-6, 5e-12, "g "),
    (1e5, 100j, 20e-6, 20e-6, 0.0, "c1"),
    (0.0, 100j, 20e-6, 20e-6, 5e-12, "frequency"),
    (math.inf, 100j, 20e-6, 20e-6, 5e-12, "frequency"),
    (1e5, -100j, 20e-6, 20e-6, 5e-12, "not inductive"),
    (1e5, complex(math.nan, 100), 20e-6, 20e-6, 5e-12, "finite complex"),
])
def test_bad_inductance_inputs_fail(frequency, zin, gm, g, c1, message):
    with pytest.raises(BenchError, match=message):
        inductance_error(frequency, zin, gm, g, c1)


# files

def test_read_ac_gives_back_what_was_written(tmp_path):
    frequencies, gains = read_ac(write(tmp_path / "out.txt", GOOD))
    assert frequencies == pytest.approx(SWEEP, rel=1e-9)
    assert [abs(a - b) < 1e-9 for a, b in zip(gains, GOOD)] == [True] * len(GOOD)


@pytest.mark.parametrize("text, message", [
    (None, "can't be read"),
    ("", "no points"),
    ("* only a title\n", "no points"),
    (" 1e5 0.5 0.1\n 2e5 0.5\n", "columns"),
    (" 1e5 0.5 0.1\n 2e5 0.5 nothing\n", "not numbers"),
])
def test_a_bad_file_fails(tmp_path, text, message):
    path = tmp_path / "out.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(BenchError, match=message):
        read_ac(path)


# ngspice with ideal elements

DECK = """* gyrator-c bandpass, ideal elements
vin in 0 dc 0 ac 1
cc in m 7.241p
rf m x {rf}
cf x 0 1.626p
c2 x z 5p
gz 0 z p x 19.87u
ew w 0 z 0 1
c1 w p 5p
r p 0 50.33k
rdc w x 2meg
cz z 0 0.2p
cp p 0 0.1p
.control
ac dec 1000 100k 10meg
wrdata out.txt v(x)
.endc
.end
"""


class Ideal:
    """Stands in for a kit: no models, one thread."""

    def spiceinit(self):
        return "set num_threads=1\n"

    def environment(self):
        return {}


def simulate(folder, rf):
    spice.run(Ideal(), DECK.format(rf=rf), folder, "tank")
    return read_ac(folder / "out.txt")


def test_ideal_tank_in_ngspice_matches_the_model(tmp_path):
    # ngspice pushes gm (v(p) - v(x)) into z from ground, the same sense as the model's row at Z
    f0, q = centre(*simulate(tmp_path / "single", 219.8e3))
    model_f0, model_q = Tank(**IDEAL).centre()
    assert model_f0 == pytest.approx(1e6, rel=0.01) and model_q == pytest.approx(2.0, rel=0.01)
    assert f0 == pytest.approx(model_f0, rel=2e-3)
    assert q == pytest.approx(model_q, rel=5e-3)

    # cc and rdc load the tank as well, so twice the rf gives 5/3 of the q rather than 2
    doubled = centre(*simulate(tmp_path / "double", 439.6e3))[1]
    assert doubled == pytest.approx(Tank(**{**IDEAL, "rf": 439.6e3}).centre()[1], rel=5e-3)
    assert 1.6 < doubled / q < 2.0
