"""Reading ngspice logs and MOS operating points."""

import math
import re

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


def table_file(path):
    """(times, values) from an ngspice wrdata file of one vector."""
    times, found = [], []
    for line in path.read_text().split("\n"):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if len(words) != 2:
            raise BenchError(f"{path.name}: a line has {len(words)} columns")
        times.append(float(words[0]))
        found.append(float(words[1]))
    return times, found
