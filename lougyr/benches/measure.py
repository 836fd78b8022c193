"""Reading ngspice logs and MOS operating points."""

import math
import os
import re
from pathlib import Path

from .. import spice

RESPONSE = 1e-5  # V, least excursion of a step response
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BenchError(Exception):
    pass


def values(text):
    """{name: value} of every 'name = number' line; a name printed twice keeps its last value."""
    found = {}
    for name, word in re.findall(rf"(?m)^\s*([@\w.\[\]#()]+)\s*=\s*({NUMBER})\s*$", text):
        found[name.lower()] = float(word)
    return found


def signoff_files():
    """(run folder, netlist, header) that signoff hands a command bench."""
    return Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_HEADER"])


def tried(kit, text, folder, name, anchor, settings, check=lambda: None, before=lambda: None):
    """(output, setting) of the first of settings, added to the anchor line, under which the deck runs and check passes.

    before runs ahead of each attempt.
    """
    failures = []
    for extra in settings:
        before()
        try:
            log = spice.run(kit, text.replace(anchor, f"{anchor} {extra}".rstrip(), 1), folder, name)
            check()
            return log, extra
        except (spice.SpiceError, BenchError) as error:
            failures.append(str(error))
    raise BenchError(f"{name} failed with every setting: " + "; ".join(failures))


def need(table, name):
    if name.lower() not in table:
        raise BenchError(f"ngspice printed no value for {name}")
    value = table[name.lower()]
    if not math.isfinite(value):
        raise BenchError(f"{name} is not finite")
    return value


def subcircuit(text, name):
    """The element lines of one .subckt, continuation lines joined."""
    text = re.sub(r"\n\+", " ", text)
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s+([^\n]*)\n(.*?)^\.ends", text)
    if not match:
        raise BenchError(f"the netlist has no .subckt {name}")
    ports = [word for word in match[1].split() if "=" not in word]
    lines = [line.strip() for line in match[2].split("\n") if line.strip() and line.strip()[0] not in "*."]
    return ports, lines


def mos_devices(lines, models):
    """(instance, [d, g, s, b], model) of each kit MOS device among the lines."""
    found = []
    for line in lines:
        words = [word for word in line.split() if "=" not in word]
        if words[0][0].lower() not in "xm" or len(words) < 6:
            continue
        model = words[5].lower()
        if model in models:
            found.append((words[0].lower(), [net.lower() for net in words[1:5]], model))
    return found


def saturation_margin(points, excluded_gates=()):
    """(least Vds - Vdsat in V, device) over devices that conduct and whose gate is no logic net.

    points holds (device, nets, vds, vdsat, id).
    """
    chosen = [(abs(vds) - abs(vdsat), device) for device, nets, vds, vdsat, current in points
              if nets[1] not in excluded_gates and len(set(nets[:3])) > 1 and abs(current) > 1e-9]
    if not chosen:
        raise BenchError("no conducting device to judge")
    return min(chosen)


def ringing(times, volts, start, settled):
    """|second extremum| / |first extremum| of a step response about its settled value.

    Extrema are taken after start; the settled value is the mean after settled. A response that
    never turns back gives 0.
    """
    if len(times) != len(volts) or len(times) < 10:
        raise BenchError("the step response has too few points")
    tail = [volt for time, volt in zip(times, volts) if time >= settled]
    if not tail or not any(time > start for time in times):
        raise BenchError("the step response does not reach its window")
    final = sum(tail) / len(tail)
    seen = [volt - final for time, volt in zip(times, volts) if start <= time < settled]
    if max(map(abs, seen), default=0) < RESPONSE:
        raise BenchError("the step moved the output by less than 10 uV")
    extrema = [seen[index] for index in range(1, len(seen) - 1)
               if (seen[index] - seen[index - 1]) * (seen[index + 1] - seen[index]) < 0]
    if not extrema:
        return 0.0
    first = max(extrema[:3], key=abs)
    later = extrema[extrema.index(first) + 1:]
    opposite = [value for value in later if value * first < 0 and abs(value) > 0.01 * abs(first)]
    return abs(opposite[0] / first) if opposite else 0.0


def _columns(path, count):
    """Rows of numbers of an ngspice wrdata file, each of exactly count columns."""
    rows = []
    for line in path.read_text().split("\n"):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if len(words) != count:
            raise BenchError(f"{path.name}: a line has {len(words)} columns")
        rows.append([float(word) for word in words])
    return rows


def rows_of(path, count):
    """Rows of an ngspice wrdata file, each of count numbers; a missing, garbled or empty file is a BenchError."""
    path = Path(path)
    try:
        rows = _columns(path, count)
    except OSError as error:
        raise BenchError(f"{path.name} can't be read ({error.strerror or error})") from error
    except ValueError as error:
        raise BenchError(f"{path.name} has a line that is not numbers") from error
    if not rows:
        raise BenchError(f"{path.name} holds no points")
    return rows


def table_file(path):
    """(times, values) from an ngspice wrdata file of one vector."""
    rows = _columns(path, 2)
    return [row[0] for row in rows], [row[1] for row in rows]


def complex_file(path):
    """(frequencies, complex values) from an ngspice wrdata file of one complex vector."""
    rows = _columns(path, 3)
    return [row[0] for row in rows], [complex(row[1], row[2]) for row in rows]


def phase_margin(frequencies, gains):
    """(least phase margin in degrees, its crossing in Hz) of a loop gain T, taken where |T| falls through 1.

    T is the return ratio, positive where its magnitude peaks for a negative-feedback loop. The phase
    is followed continuously over the sweep, counted from its value at the peak, and read by
    log-linear interpolation at each crossing. A loop whose gain is low at DC, as where the cascode's
    drain is open, rises to its peak first.
    """
    if len(frequencies) != len(gains) or len(gains) < 10:
        raise BenchError("the loop gain has too few points")
    if any(not math.isfinite(frequency) or frequency <= 0 for frequency in frequencies):
        raise BenchError("the loop gain has a frequency that is not positive and finite")
    if any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
        raise BenchError("the loop gain's frequencies do not rise")
    if any(not (math.isfinite(gain.real) and math.isfinite(gain.imag)) or gain == 0 for gain in gains):
        raise BenchError("the loop gain has a point that is zero or not finite")
    peak = max(range(len(gains)), key=lambda index: abs(gains[index]))
    if abs(gains[peak]) <= 1:
        raise BenchError(f"the loop gain peaks at {abs(gains[peak]):.3g}, so the loop never closes")
    if gains[peak].real <= 0:
        raise BenchError("the loop gain is not positive at its peak, so the loop is not a negative feedback")
    phases = [math.degrees(math.atan2(gains[0].imag, gains[0].real))]
    for gain in gains[1:]:
        step = math.degrees(math.atan2(gain.imag, gain.real)) - phases[-1]
        phases.append(phases[-1] + step - 360 * round(step / 360))
    turns = 360 * round(phases[peak] / 360)
    crossings = []
    for index in range(len(gains) - 1):
        high, low = abs(gains[index]), abs(gains[index + 1])
        if high >= 1 > low:
            part = math.log(high) / math.log(high / low)
            frequency = math.exp(math.log(frequencies[index]) + part * math.log(frequencies[index + 1] / frequencies[index]))
            phase = phases[index] + part * (phases[index + 1] - phases[index]) - turns
            crossings.append((180 + phase, frequency))
    if not crossings:
        raise BenchError("the loop gain does not fall through 1 within the sweep")
    return min(crossings)
