import math

import pytest

from lougyr.benches.measure import BenchError, table_file
from lougyr.benches.settle import (amplitude, bias_settle, out_settle, reference_amplitude, settle_time, waveforms,
                                   window)

TONE = 1e6
NOMINAL = 1.5e-6
OBSERVE = 40e-6


def grid(end=OBSERVE, step=10e-9):
    return [index * step for index in range(round(end / step) + 1)]


def tone(times, envelope, offset=0.0, phase=0.3):
    return [offset + envelope(time) * math.sin(2 * math.pi * TONE * time + phase) for time in times]


# settling against the band

@pytest.mark.parametrize("offset", [0.9, -0.9, 1.1, -1.1])
def test_bias_just_either_side_of_five_percent(offset):
    tau, times = 1e-6, grid()
    current = [-NOMINAL * (1 + offset * 0.05 + 0.5 * math.exp(-time / tau)) for time in times]
    found = bias_settle(times, current, -NOMINAL, NOMINAL, 0.0, OBSERVE)
    if abs(offset) < 1:
        assert found == pytest.approx(tau * math.log(0.5 / (0.05 - offset * 0.05)), rel=0.01)
    else:
        assert found == OBSERVE + 1e-6


@pytest.mark.parametrize("offset", [0.9, -0.9, 1.1, -1.1])
def test_output_just_either_side_of_one_percent(offset):
    # a window of one period ending at t averages the envelope over the period before it
    tau, times = 2e-6, grid(step=1e-9)
    out = tone(times, lambda time: 0.04 * (1 + offset * 0.01 + 0.5 * math.exp(-time / tau)), offset=0.6)
    found = out_settle(times, out, 0.04, TONE, 0.0, OBSERVE)
    if abs(offset) < 1:
        delay = tau * math.log(tau * TONE * (math.exp(1 / (tau * TONE)) - 1))
        assert found == pytest.approx(tau * math.log(0.5 / (0.01 - offset * 0.01)) + delay, rel=0.01)
    else:
        assert found == OBSERVE + 1e-6


def test_first_order_step_by_hand():
    # 1 - exp(-t/tau) enters 1% at tau ln(100) = 4.605 tau
    tau, times = 1e-6, grid(20e-6)
    response = [1 - math.exp(-time / tau) for time in times]
    assert settle_time(times, response, 1.0, 0.01, 0.0, 20e-6) == pytest.approx(4.605e-6, rel=0.01)


def test_time_is_counted_from_the_start():
    tau, times = 1e-6, grid()
    response = [1 - math.exp(-max(0.0, time - 5e-6) / tau) for time in times]
    assert settle_time(times, response, 1.0, 0.01, 5e-6, 30e-6) == pytest.approx(4.605e-6, rel=0.01)


def test_a_settled_waveform_reads_zero():
    times = grid()
    assert settle_time(times, [1.0 + 0.001 * math.sin(time * 1e6) for time in times], 1.0, 0.01, 0.0, OBSERVE) == 0.0


@pytest.mark.parametrize("order", [1, -1])
def test_the_later_of_two_excursions_sets_the_time_in_either_order(order):
    # a bump h exp(-((t - c)/w)^2) leaves 5% at c + w sqrt(ln(h / 0.05))
    width, times = 0.3e-6, grid(20e-6)
    heights = [0.5, 0.08][::order]
    current = [NOMINAL * (1 + sum(height * math.exp(-((time - centre) / width) ** 2)
                                  for height, centre in zip(heights, (2e-6, 6e-6)))) for time in times]
    expected = 6e-6 + width * math.sqrt(math.log(heights[1] / 0.05))
    assert bias_settle(times, current, NOMINAL, NOMINAL, 0.0, 20e-6) == pytest.approx(expected, rel=1e-3)


# stuck and dead

def test_a_stuck_output_never_settles():
    times = grid(step=1e-9)
    assert out_settle(times, tone(times, lambda time: 0.3 * 0.04, 0.6), 0.04, TONE, 0.0, 30e-6) == 30e-6 + 1e-6


def test_a_dead_bias_never_settles():
    # a reference that never started reads steady leakage at its operating point too
    times = grid()
    assert bias_settle(times, [1e-9] * len(times), 1e-9, NOMINAL, 0.0, 30e-6) == 30e-6 + 1e-6


def test_a_bias_left_at_leakage_never_settles():
    times = grid()
    assert bias_settle(times, [1e-9] * len(times), NOMINAL, NOMINAL, 0.0, 30e-6) == 30e-6 + 1e-6


def test_half_of_nominal_is_the_dead_bias_limit():
    times = grid()
    assert bias_settle(times, [0.51 * NOMINAL] * len(times), 0.51 * NOMINAL, NOMINAL, 0.0, 30e-6) == 0.0
    assert bias_settle(times, [0.49 * NOMINAL] * len(times), 0.49 * NOMINAL, NOMINAL, 0.0, 30e-6) == 30e-6 + 1e-6


# amplitude

@pytest.mark.parametrize("offset", [0.0, 0.6])
def test_amplitude_of_a_known_sine(offset):
    times = grid(10e-6, step=7e-9)
    ends, found = amplitude(times, tone(times, lambda time: 0.05, offset), TONE)
    assert min(found) == pytest.approx(0.05, rel=1e-3) and max(found) == pytest.approx(0.05, rel=1e-3)
    assert not any(value == pytest.approx(0.1, rel=0.1) or value == pytest.approx(0.025, rel=0.1) for value in found)
    assert ends[-1] == times[-1] and ends[0] == pytest.approx(times[0] + 1 / TONE, abs=2e-9)


def test_a_dc_level_reads_no_amplitude():
    times = grid(5e-6)
    assert max(amplitude(times, [0.6] * len(times), TONE)[1]) < 1e-9


def test_amplitude_is_timed_at_the_window_end():
    times = grid(10e-6, step=1e-9)
    ends, found = amplitude(times, tone(times, lambda time: 0.05 * (time >= 5e-6)), TONE)
    read = dict(zip((round(end * 1e9) for end in ends), found))
    assert read[5000] == pytest.approx(0, abs=1e-4)
    assert read[5500] == pytest.approx(0.025, rel=0.01)
    assert read[6000] == pytest.approx(0.05, rel=1e-3)


def test_reference_amplitude_is_the_mean_of_the_last_periods():
    times = grid(10e-6, step=1e-9)
    out = tone(times, lambda time: 0.04 * (1 + 0.5 * (time >= 2e-6)), 0.6)
    assert reference_amplitude(times, out, TONE) == pytest.approx(0.06, rel=1e-3)
    assert reference_amplitude(times[:7001], out[:7001], TONE) == pytest.approx(0.06, rel=1e-3)
    assert reference_amplitude(times[:7001], out[:7001], TONE, periods=6) < 0.059
    with pytest.raises(BenchError, match="shorter than 5 periods"):
        reference_amplitude(times[:4990], out[:4990], TONE)
    with pytest.raises(BenchError, match="no tone"):
        reference_amplitude(times, [0.0] * len(times), TONE)


BASE = grid(5e-6)
LEVEL = [0.6] * len(BASE)


@pytest.mark.parametrize("times, values, frequency, message", [
    (BASE, LEVEL[:-1], TONE, "unequal"),
    (BASE[:9], LEVEL[:9], TONE, "too few"),
    ([], [], TONE, "too few"),
    (BASE[:100] + [BASE[98]] + BASE[101:], LEVEL, TONE, "do not rise"),
    (BASE, LEVEL[:50] + [math.nan] + LEVEL[51:], TONE, "not finite"),
    (BASE, LEVEL, 0.0, "frequency"),
    (BASE, LEVEL, math.inf, "frequency"),
    (BASE[:90], LEVEL[:90], TONE, "less than one period"),
])
def test_bad_amplitude_inputs_fail(times, values, frequency, message):
    with pytest.raises(BenchError, match=message):
        amplitude(times, values, frequency)


# bad settling inputs

STEP = [1 - math.exp(-time / 1e-6) for time in BASE]


@pytest.mark.parametrize("times, values, reference, start, observe, message", [
    ([], [], 1.0, 0.0, 4e-6, "too few"),
    (BASE, STEP[:50] + [math.nan] + STEP[51:], 1.0, 0.0, 4e-6, "not finite"),
    (BASE[:100] + [BASE[98]] + BASE[101:], STEP, 1.0, 0.0, 4e-6, "do not rise"),
    (BASE, STEP, 1.0, 0.0, 6e-6, "before the observation window"),
    (BASE, STEP, 1.0, 2e-6, 4e-6, "before the observation window"),
    (BASE, STEP, 0.0, 0.0, 4e-6, "reference"),
    (BASE, STEP, -1.0, 0.0, 4e-6, "reference"),
    (BASE, STEP, math.nan, 0.0, 4e-6, "reference"),
    (BASE, STEP, 1.0, 0.0, 0.0, "observation window"),
])
def test_bad_settling_inputs_fail(times, values, reference, start, observe, message):
    with pytest.raises(BenchError, match=message):
        settle_time(times, values, reference, 0.01, start, observe)


def test_a_dead_bias_still_needs_a_whole_record():
    with pytest.raises(BenchError, match="before the observation window"):
        bias_settle(BASE, [1e-9] * len(BASE), 1e-9, NOMINAL, 0.0, 6e-6)
    with pytest.raises(BenchError, match="nominal"):
        bias_settle(BASE, [1e-9] * len(BASE), 1e-9, 0.0, 0.0, 4e-6)


# fast-start window

PULSE = [0.0, 0.1995e-6, 0.2005e-6, 2.9995e-6, 3.0005e-6, 3.2e-6, 3.4e-6, 3.6e-6, 3.8e-6, 4e-6]


def test_window_of_a_pulse():
    assert window(PULSE, [0, 0, 1.8, 1.8, 0, 0, 0, 0, 0, 0], 0.2e-6, 1.8) == pytest.approx(2.8e-6, rel=1e-9)


def test_window_stuck_high_never_ends():
    assert window(PULSE, [0, 0] + [1.8] * 8, 0.2e-6, 1.8) == pytest.approx(3.8e-6 + 1e-6, rel=1e-9)


def test_window_never_high_is_empty():
    assert window(PULSE, [0.0] * 10, 0.2e-6, 1.8) == 0.0
    assert window(PULSE, [1.8, 1.8] + [0.0] * 8, 1e-6, 1.8) == 0.0


# files

def test_waveforms_gives_back_each_vector(tmp_path):
    path = tmp_path / "enable.txt"
    lines = [f" {time:.10e}  {index:.6e}  {time:.10e}  {-index:.6e} \n" for index, time in enumerate(BASE)]
    path.write_text("".join(lines))
    times, (first, second) = waveforms(path, 2)
    assert times == pytest.approx(BASE) and first == list(range(len(BASE))) and second == [-value for value in first]


@pytest.mark.parametrize("text, message", [
    (None, "can't be read"),
    ("", "no points"),
    (" 1e-9 0.5 1e-9 0.1\n 2e-9 0.5 2e-9\n", "columns"),
    (" 1e-9 0.5 1e-9 0.1\n 2e-9 0.5 2e-9 nothing\n", "not numbers"),
    (" 1e-9 0.5 1e-9 0.1\n 2e-9 0.5 3e-9 0.1\n", "different times"),
])
def test_a_bad_file_fails(tmp_path, text, message):
    path = tmp_path / "enable.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(BenchError, match=message):
        waveforms(path, 2)


def test_a_line_of_other_columns_fails_in_table_file(tmp_path):
    (tmp_path / "bias.txt").write_text(" 1e-9 1.5e-6\n 2e-9 1.5e-6 7\n")
    with pytest.raises(BenchError, match="columns"):
        table_file(tmp_path / "bias.txt")
