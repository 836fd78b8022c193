import math
import re

import pytest

from lougyr import kits, spice
from lougyr.benches import thd as bench
from lougyr.benches.measure import BenchError, values
from lougyr.benches.settle import waveforms
from conftest import CASES

TONE = 1e6
VCM = 0.4
# 50 mV with its 2nd at 1 % and its 3rd at 0.3 %, amplitude and phase in rad
KNOWN = {1: (0.05, 0.3), 2: (0.5e-3, -1.1), 3: (0.15e-3, 0.7)}


def grid(periods, points=100, frequency=TONE):
    step = 1 / (frequency * points)
    return [index * step for index in range(round(periods * points) + 1)]


def tone(times, harmonics, frequency=TONE):
    return [VCM + sum(amplitude * math.sin(2 * math.pi * harmonic * frequency * time + phase)
                      for harmonic, (amplitude, phase) in harmonics.items()) for time in times]


# data reduction

def test_each_harmonic_of_a_known_tone():
    times = grid(10)
    total, amplitudes = bench.thd(times, tone(times, KNOWN), TONE, 10)
    for harmonic, (amplitude, _) in KNOWN.items():
        assert amplitudes[harmonic] == pytest.approx(amplitude, rel=1e-6)
    assert all(amplitudes[harmonic] < 1e-12 for harmonic in range(4, 10))
    assert sorted(amplitudes) == list(range(1, 10))
    assert total == pytest.approx(100 * math.hypot(0.01, 0.003), rel=1e-6)


# the bench only prints, and signoff judges thd.thd against the row's 1 %
@pytest.mark.parametrize("percent", [0.99, 1.01])
def test_a_tone_either_side_of_one_percent(percent):
    times = grid(5)
    harmonics = {1: (0.05, 0.0), 2: (0.05 * percent / 100 * 0.8, 0.4), 3: (0.05 * percent / 100 * 0.6, -0.2)}
    total, _ = bench.thd(times, tone(times, harmonics), TONE, 5)
    assert total == pytest.approx(percent, rel=1e-6)


def test_only_the_last_whole_periods_count():
    # three periods of a clipped start and a spoiled first sample, then ten of the known tone
    times = grid(13)
    volts = tone(times, KNOWN)
    volts = [min(volt, VCM + 0.02) if time < 3 / TONE else volt for time, volt in zip(times, volts)]
    volts[0] += 0.1
    total, amplitudes = bench.thd(times, volts, TONE, 10)
    assert amplitudes[2] == pytest.approx(0.5e-3, rel=1e-6)
    assert total == pytest.approx(100 * math.hypot(0.01, 0.003), rel=1e-6)


def test_an_edge_frequency_with_its_own_step():
    frequency = bench.tones(TONE, 2.0)["low"]
    times = grid(5, frequency=frequency)
    total, amplitudes = bench.thd(times, tone(times, KNOWN, frequency), frequency, 5)
    assert amplitudes[3] == pytest.approx(0.15e-3, rel=1e-6)
    assert total == pytest.approx(100 * math.hypot(0.01, 0.003), rel=1e-6)


def test_the_edges_are_3_db_down_on_the_target():
    found = bench.tones(1e6, 2.0)
    assert found["low"] == pytest.approx(0.780776e6, rel=1e-6)
    assert found["high"] == pytest.approx(1.280776e6, rel=1e-6)
    for edge in ("low", "high"):
        detuning = 2.0 * (found[edge] / 1e6 - 1e6 / found[edge])
        assert abs(detuning) == pytest.approx(1.0, rel=1e-12)


@pytest.mark.parametrize("values", [(0.2, 0.5, 0.3), (0.3, 0.5, 0.2), (0.5, 0.2, 0.3), (0.5, 0.3, 0.2),
                                    (0.2, 0.3, 0.5), (0.3, 0.2, 0.5)])
def test_the_worst_tone_in_any_order(values):
    found = {f"thd_{name}": value for name, value in zip(bench.TONES, values)}
    name, value = bench.worst(found)
    assert value == 0.5
    assert name == f"thd_{bench.TONES[values.index(0.5)]}"


# refusals

def test_fewer_periods_than_asked_raise():
    times = grid(9.5)
    with pytest.raises(BenchError, match="fewer than 10"):
        bench.thd(times, tone(times, KNOWN), TONE, 10)


def test_exactly_the_periods_asked_are_enough():
    times = grid(10)
    assert bench.thd(times, tone(times, KNOWN), TONE, 10)[0] == pytest.approx(1.04403, rel=1e-5)


@pytest.mark.parametrize("change, message", [
    ("uneven", "not uniformly sampled"),
    ("step", "not a whole number of samples"),
    ("coarse", "can't resolve harmonic 9"),
    ("flat", "no fundamental"),
    ("nan", "not finite"),
    ("lengths", "unequal numbers"),
])
def test_waveforms_that_can_not_be_read_raise(change, message):
    times = grid(10, points=97.5 if change == "step" else 16 if change == "coarse" else 100)
    volts = [VCM] * len(times) if change == "flat" else tone(times, KNOWN)
    if change == "uneven":
        times[500] += 0.3 * (times[1] - times[0])
    if change == "nan":
        volts[7] = math.nan
    if change == "lengths":
        volts = volts[:-1]
    with pytest.raises(BenchError, match=message):
        bench.thd(times, volts, TONE, 5 if change == "step" else 10)


# run files

def test_a_tone_file_without_its_ends():
    # the known tone over 5 periods and a sample either side, both of which are 50 uV off
    total, amplitudes = bench.reading(CASES / "thd_tone.txt", TONE, 5)
    assert amplitudes[1] == pytest.approx(0.05, rel=1e-6)
    assert amplitudes[2] == pytest.approx(0.5e-3, rel=1e-4)
    assert amplitudes[3] == pytest.approx(0.15e-3, rel=1e-4)
    assert total == pytest.approx(1.04403, rel=1e-4)


@pytest.mark.parametrize("name, message", [
    ("thd_missing.txt", "can't be read"),
    ("thd_word.txt", "not numbers"),
    ("thd_truncated.txt", "3 columns"),
    ("thd_short.txt", "spans 4 periods, fewer than 5"),
    ("thd_latched.txt", "servo is latched"),
])
def test_files_that_fail_raise(name, message):
    assert (CASES / name).exists() == (name != "thd_missing.txt")
    with pytest.raises(BenchError, match=message):
        bench.reading(CASES / name, TONE, 5)


def signoff_run(monkeypatch, folder, netlist, header):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    return bench.main(["sky130"])


# runs ngspice on an ideal tank of the design target in place of the cell
def test_the_bench_on_an_ideal_tank(tmp_path, monkeypatch, capsys):
    assert signoff_run(monkeypatch, tmp_path, CASES / "thd_tank.spice", CASES / "thd_header.spice") == 0
    found = values(capsys.readouterr().out)
    assert sorted(found) == sorted(["thd", *(f"{kind}_{name}" for kind in ("thd", "out") for name in bench.TONES)])
    assert found["thd"] < 1e-4
    assert found["thd"] == max(found[f"thd_{name}"] for name in bench.TONES)
    assert found["out_f0"] == pytest.approx(50, rel=1e-3)
    for name in ("low", "high"):
        assert found[f"out_{name}"] == pytest.approx(50 / math.sqrt(2), rel=2e-3)


# runs ngspice, which must itself refuse the missing header
def test_a_failed_run_exits_non_zero_with_one_line(tmp_path, monkeypatch, capsys):
    assert signoff_run(monkeypatch, tmp_path, CASES / "thd_tank.spice", tmp_path / "missing.spice") == 1
    printed = capsys.readouterr()
    assert printed.out == ""
    assert re.fullmatch(r"thd bench: thd failed with every setting: [^\n]*\n", printed.err)
    assert printed.err.count("Could not find include file") == len(bench.RETRIES)


def test_the_deck_runs_three_tones_from_the_operating_point(tmp_path):
    kit = kits.kit("sky130")
    frequencies = bench.tones(1e6, 2.0)
    text = bench.thd_deck(kit, tmp_path / "header.spice", tmp_path / "cells.spice", frequencies)
    assert "uic" not in text
    assert ".option klu" in text.split("\n")
    runs = re.findall(r"(?m)^tran (\S+) (\S+) (\S+) (\S+)$", text)
    assert len(runs) == 3
    for (step, stop, start, largest), name in zip(runs, bench.TONES):
        period = 1 / frequencies[name]
        assert float(step) == float(largest) == pytest.approx(period / bench.POINTS, rel=1e-8)
        assert float(start) == pytest.approx(bench.SETTLED * period - float(step), rel=1e-8)
        assert float(stop) == pytest.approx((bench.SETTLED + bench.MEASURED) * period + float(step), rel=1e-8)
        assert f"wrdata {name}.txt v(out) v(xf.xgyrator.w)" in text


# against ngspice's own fourier, on tones of known harmonics and on a tanh of them

FOURIER = """\
* tones of known harmonics
v1 a 0 sin(0.4 0.05 1meg 0 0 30)
v2 b a sin(0 0.5m 2meg 0 0 -60)
v3 c b sin(0 0.15m 3meg 0 0 45)
r1 c 0 1k
b1 d 0 v = 0.4 + 0.05 * tanh(20 * (v(c) - 0.4))
r2 d 0 1k
.control
tran 1n 12u 2u 1n
fourier 1meg v(c) v(d)
linearize v(c) v(d)
wrdata tone.txt v(c) v(d)
.endc
.end
"""


def fourier_tables(text):
    """{node: (THD in %, [magnitude of harmonics 0 to 9])} from ngspice's fourier output."""
    found = {}
    for node, total, rows in re.findall(r"Fourier analysis for v\((\w)\):\s*\n.*THD: (\S+) %.*\n(?:.*\n){3}((?:\s*\d+\s+.*\n){10})",
                                        text):
        found[node] = (float(total), [float(row.split()[2]) for row in rows.strip().split("\n")])
    return found


# runs ngspice, whose absence fails the run at collection (conftest)
def test_against_ngspice_fourier(tmp_path):
    text = spice.run(kits.kit("sky130"), FOURIER, tmp_path, "fourier")
    tables = fourier_tables(text)
    assert sorted(tables) == ["c", "d"]
    times, (c, d) = waveforms(tmp_path / "tone.txt", 2)

    total, amplitudes = bench.thd(times, c, TONE, 10)
    assert total == pytest.approx(100 * math.hypot(0.01, 0.003), rel=1e-4)
    for harmonic, expected in ((1, 0.05), (2, 0.5e-3), (3, 0.15e-3)):
        assert amplitudes[harmonic] == pytest.approx(expected, rel=1e-4)

    for wave, (theirs, magnitudes) in ((c, tables["c"]), (d, tables["d"])):
        total, amplitudes = bench.thd(times, wave, TONE, 10)
        assert total == pytest.approx(theirs, rel=1e-4)
        for harmonic in range(1, 10):
            assert amplitudes[harmonic] == pytest.approx(magnitudes[harmonic], rel=1e-4, abs=1e-8)
    # the tanh's own odd harmonics, 6.9 % in all
    assert tables["d"][0] > 5
