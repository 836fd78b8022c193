"""Reading f0, Q and the simulated inductance of the gyrator-C tank from ngspice ac runs."""

import cmath
import math

from lougyr.benches.measure import BenchError, rows_of

HALF_POWER = 10 * math.log10(2)  # dB, 3.0103


def _decibels(gain):
    return 20 * math.log10(abs(gain))


def _check_sweep(frequencies, gains):
    if len(frequencies) != len(gains):
        raise BenchError("the sweep has unequal numbers of frequencies and gains")
    if len(gains) < 10:
        raise BenchError("the sweep has too few points")
    if any(not math.isfinite(frequency) or frequency <= 0 for frequency in frequencies):
        raise BenchError("the sweep has a frequency that is not positive and finite")
    if any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
        raise BenchError("the sweep's frequencies do not rise")
    if any(not cmath.isfinite(gain) or gain == 0 for gain in gains):
        raise BenchError("the sweep has a gain that is zero or not finite")


def _vertex(frequencies, gains, index):
    """(f0 in Hz, peak in dB) of the parabola through three points in log f and dB."""
    points = [(math.log(frequencies[at]), _decibels(gains[at])) for at in (index - 1, index, index + 1)]
    (x0, y0), (x1, y1), (x2, y2) = points
    rising, falling = (y1 - y0) / (x1 - x0), (y2 - y1) / (x2 - x1)
    curvature = (falling - rising) / (x2 - x0)
    if curvature >= 0:
        return frequencies[index], y1
    x = (x0 + x1) / 2 - rising / (2 * curvature)
    return math.exp(x), y1 + (x - x1) * (rising + curvature * (x - x0))


def _edge(frequencies, gains, level, start, step):
    """Frequency where dB falls through level, nearest start going by step, log-linear between samples."""
    index = start
    while _decibels(gains[index]) >= level:
        index += step
        if not 0 <= index < len(gains):
            side = "low" if step < 0 else "high"
            raise BenchError(f"the gain does not fall 3 dB below its peak on the {side} side")
    inside, outside = index - step, index
    high, low = _decibels(gains[inside]), _decibels(gains[outside])
    part = (high - level) / (high - low)
    return math.exp(math.log(frequencies[inside]) + part * math.log(frequencies[outside] / frequencies[inside]))


def edges(frequencies, gains):
    """(f0, lower -3 dB edge, upper -3 dB edge), all in Hz."""
    _check_sweep(frequencies, gains)
    index = max(range(len(gains)), key=lambda at: abs(gains[at]))
    if index in (0, len(gains) - 1):
        raise BenchError("the gain peaks at an end of the sweep, not inside it")

    f0, peak = _vertex(frequencies, gains, index)
    level = peak - HALF_POWER
    # a parabola more than 3 dB over its sample means the sweep is too coarse to find the edges
    if _decibels(gains[index]) < level:
        raise BenchError("the sweep is too coarse around the peak")
    return f0, _edge(frequencies, gains, level, index, -1), _edge(frequencies, gains, level, index, 1)


def centre(frequencies, gains):
    """(f0 in Hz, q) of a bandpass v(OUT)/v(IN): f0 at the peak of |gain| and q = f0 over the -3 dB width."""
    f0, lower, upper = edges(frequencies, gains)
    return f0, f0 / (upper - lower)


def _positive(**named):
    for name, value in named.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise BenchError(f"{name} must be a positive finite number, not {value!r}")


def inductance_error(frequency, zin, gm, g, c1):
    """Simulated L = Im(Zin)/w beside L = C1/(gm G): both in H, and the error in percent."""
    _positive(frequency=frequency, gm=gm, g=g, c1=c1)
    if not isinstance(zin, (int, float, complex)) or isinstance(zin, bool) or not cmath.isfinite(zin):
        raise BenchError(f"zin must be a finite complex number, not {zin!r}")
    if complex(zin).imag <= 0:
        raise BenchError(f"zin has a reactance of {complex(zin).imag:g} ohm, which is not inductive")

    l_sim = complex(zin).imag / (2 * math.pi * frequency)
    l_calc = c1 / (gm * g)
    signed = 100 * (l_sim - l_calc) / l_calc
    return {"l_sim": l_sim, "l_calc": l_calc, "signed": signed, "l_error": abs(signed)}


def read_ac(path):
    """(frequencies, complex gains) of an ngspice 'wrdata FILE v(out)' file of an ac run."""
    rows = rows_of(path, 3)
    return [row[0] for row in rows], [complex(row[1], row[2]) for row in rows]
