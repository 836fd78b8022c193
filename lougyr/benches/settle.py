"""Settling of the bias current and the output tone after the filter's enable."""

import cmath
import math
from pathlib import Path

from lougyr.benches.measure import BenchError, rows_of

LATE = 1e-6  # s, added to the window of a figure that never settles
STEP = 2e-9  # s, grid of the amplitude


def _waveform(times, values, what):
    if len(times) != len(values):
        raise BenchError(f"{what} has unequal numbers of times and values")
    if len(times) < 10:
        raise BenchError(f"{what} has too few points")
    if any(not math.isfinite(number) for number in (*times, *values)):
        raise BenchError(f"{what} has a point that is not finite")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise BenchError(f"{what}'s times do not rise")


def _positive(value, name):
    if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
        raise BenchError(f"{name} is not positive and finite")


def _inside(times, values, start, observe, what):
    """(time, value) of the samples in [start, start + observe]."""
    _waveform(times, values, what)
    _positive(observe, "the observation window")
    if not math.isfinite(start):
        raise BenchError("the start is not finite")
    end = start + observe
    if times[-1] < end - 1e-9 * observe:
        raise BenchError(f"{what} ends {(end - times[-1]) * 1e6:.3g} us before the observation window does")
    inside = [(time, value) for time, value in zip(times, values) if start <= time <= end]
    if not inside:
        raise BenchError(f"{what} has no sample in the observation window")
    return inside


def waveforms(path, count):
    """(times, [values of each vector]) of an ngspice 'wrdata FILE a b ...' file of count vectors."""
    path = Path(path)
    if not (isinstance(count, int) and count > 0):
        raise BenchError("the count of vectors is not a positive whole number")
    rows = rows_of(path, 2 * count)
    if any(row[column] != row[0] for row in rows for column in range(2, 2 * count, 2)):
        raise BenchError(f"{path.name}: the vectors have different times")
    return [row[0] for row in rows], [[row[column] for row in rows] for column in range(1, 2 * count, 2)]


def resample(times, values, grid):
    """values linearly interpolated at each time of a rising grid."""
    found, index = [], 0
    for time in grid:
        while index < len(times) - 2 and times[index + 1] < time:
            index += 1
        part = min(max((time - times[index]) / (times[index + 1] - times[index]), 0.0), 1.0)
        found.append(values[index] + part * (values[index + 1] - values[index]))
    return found


def trailing_mean(times, values, span, step=STEP):
    """(grid, mean of values over the span before each grid time), the grid laid back from the last sample."""
    _waveform(times, values, "the waveform")
    _positive(span, "the span")
    count = int((times[-1] - times[0]) / step) + 1
    size = max(1, round(span / step))
    if count < size:
        raise BenchError(f"the waveform spans less than {span * 1e6:.3g} us")
    grid = [times[-1] - (count - 1 - index) * step for index in range(count)]
    resampled = resample(times, values, grid)
    total = sum(resampled[:size - 1])
    ends, means = [], []
    for index in range(size - 1, count):
        total += resampled[index]
        ends.append(grid[index])
        means.append(total / size)
        total -= resampled[index - size + 1]
    return ends, means


def amplitude(times, values, frequency, step=STEP):
    """(window ends, amplitudes) of the tone at frequency, each over the one period before its end.

    The grid is laid back from the last sample, so the last window ends where the record does.
    """
    _waveform(times, values, "the waveform")
    _positive(frequency, "the frequency")
    _positive(step, "the step")
    span = times[-1] - times[0]
    if span < 1 / frequency:
        raise BenchError(f"the waveform spans {span * 1e6:.3g} us, less than one period")
    size = round(1 / (frequency * step))
    count = int(span / step) + 1
    if size < 2 or count < size:
        raise BenchError("the step does not fit the period")

    grid = [times[-1] - (count - 1 - index) * step for index in range(count)]
    resampled = resample(times, values, grid)

    # sliding single-bin dft
    terms = [value * cmath.exp(-2j * math.pi * frequency * (time - grid[0])) for time, value in zip(grid, resampled)]
    total = sum(terms[:size - 1], 0j)
    ends, found = [], []
    for index in range(size - 1, count):
        total += terms[index]
        ends.append(grid[index])
        found.append(2 * abs(total) / size)
        total -= terms[index - size + 1]
    return ends, found


def settle_time(times, values, reference, tolerance, start, observe):
    """Seconds from start after which values stay within tolerance of reference, over [start, start + observe].

    The time is read where the last excursion crosses back into the band, linear between its
    samples, since ngspice steps widely once a waveform is quiet. A waveform still outside at the
    window's last sample gives observe + 1 us.
    """
    _positive(reference, "the reference")
    _positive(tolerance, "the tolerance")
    inside = _inside(times, values, start, observe, "the waveform")
    errors = [value / reference - 1 for _, value in inside]
    outside = [index for index, error in enumerate(errors) if abs(error) > tolerance]
    if not outside:
        return 0.0
    last = outside[-1]
    if last == len(inside) - 1:
        return observe + LATE
    (time, _), (later, _) = inside[last], inside[last + 1]
    error, next_error = errors[last], errors[last + 1]
    part = (error - math.copysign(tolerance, error)) / (error - next_error)
    return time + part * (later - time) - start


def bias_settle(times, current, operating, nominal, start, observe, tolerance=0.05):
    """Seconds from start after which |current| stays within tolerance of |operating|.

    An operating value below half of nominal is a reference that never started, whose leakage is
    as steady as a good bias, so it gives observe + 1 us.
    """
    _positive(nominal, "the nominal current")
    if not math.isfinite(operating):
        raise BenchError("the operating-point current is not finite")
    magnitudes = [abs(value) for value in current]
    if abs(operating) < nominal / 2:
        _inside(times, magnitudes, start, observe, "the bias current")
        return observe + LATE
    return settle_time(times, magnitudes, abs(operating), tolerance, start, observe)


def out_settle(times, out, reference_amplitude, frequency, start, observe, tolerance=0.01):
    """Seconds from start after which the tone's amplitude stays within tolerance of the reference.

    Each amplitude is timed at the end of its window, so the figure runs late by up to a period.
    """
    return settle_time(*amplitude(times, out, frequency), reference_amplitude, tolerance, start, observe)


def reference_amplitude(times, out, frequency, periods=4):
    """Mean amplitude of the tone over the last periods whole periods of a run that starts settled."""
    if not (isinstance(periods, int) and periods > 0):
        raise BenchError("the count of periods is not a positive whole number")
    ends, found = amplitude(times, out, frequency)
    if times[-1] - times[0] < (periods + 1) / frequency:
        raise BenchError(f"the reference run is shorter than {periods + 1} periods")
    since = ends[-1] - periods / frequency
    chosen = [value for end, value in zip(ends, found) if end >= since]
    mean = sum(chosen) / len(chosen)
    if not mean > 0:
        raise BenchError("the reference run has no tone")
    return mean


def window(times, fs, start, high):
    """Seconds from start to the last fall of fs through high/2.

    An fs still high at the record's end gives the span after start plus 1 us, and one never high
    after start gives 0.
    """
    _waveform(times, fs, "the fast-start signal")
    _positive(high, "the logic high")
    if not math.isfinite(start):
        raise BenchError("the start is not finite")
    if times[-1] < start:
        raise BenchError("the fast-start signal ends before the start")
    level = high / 2
    raised = [index for index, time in enumerate(times) if time >= start and fs[index] > level]
    if not raised:
        return 0.0
    last = raised[-1]
    if last == len(times) - 1:
        return times[-1] - start + LATE
    part = (fs[last] - level) / (fs[last] - fs[last + 1])
    return times[last] + part * (times[last + 1] - times[last]) - start
