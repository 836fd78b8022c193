"""The temperature bench of the bandpass: f0 and Q from -40 to 125 C at the corner's process, and f0_drift.

Run by signoff as a command bench at each corner, with SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set. The
corner's own temperature is overridden, since the run steps the temperature inside its control block.
"""

import argparse
import re
import sys

from .. import kits, sizing
from .filter import OPTIONS, SERVO, deck, supplies
from .measure import BenchError, need, rows_of, signoff_files, tried, values
from .tank import centre

TEMPERATURES = tuple(sorted({*range(-40, 126, 5), 27}))
REFERENCE = 27  # C, the drift is taken against f0 here
SPAN = 3  # the sweep runs from f0 over this to f0 times this
POINTS = 200  # a decade
# The default dynamic gmin stepping takes about 2 s an operating point on SG13G2, and there are 35 a
# run. Its spice3 gmin stepping gives up at once and source stepping lands on the same point in a
# fraction of that, but at ss both failed at 6 of the 35 temperatures unless the node tolerance is
# 100 uV, which moved f0 by 4 ppm and Q by 40 ppm at tt. On SKY130 source stepping left the servo
# latched at 14 of the 35 temperatures at tt, so SKY130 keeps the plain options first.
RETRIES = {"sky130": ("", "gminfactor=3", "vntol=1e-4"),
           "sg13g2": ("gminsteps=10 vntol=1e-4", "", "gminfactor=3", "vntol=1e-4")}
OUTPUT = "sweep.txt"
MARK = "point"


def sweep_deck(kit, header, netlist, f0, temperatures=TEMPERATURES):
    """One run of the bandpass's ac response at each temperature, appended to one file."""
    body = [*supplies(kit), f"vin in 0 dc {kit.vcm:.6g} ac 1", "xf in out vcm en vdd 0 gyrator_bpf"]
    control = [
        "set appendwrite",
        f"foreach temperature {' '.join(f'{value:g}' for value in temperatures)}",
        "option temp=$temperature",
        "op",
        f"echo {MARK} $temperature",
        "print v(out) v(xf.xgyrator.w)",
        f"ac dec {POINTS} {f0 / SPAN:.6g} {f0 * SPAN:.6g}",
        f"wrdata {OUTPUT} v(out)",
        "end",
    ]
    return deck("* bandpass response over temperature", header, netlist, body, control)


def operating_points(log, temperatures):
    """{temperature: (X, W)} from the marks of a sweep's log, in the order the deck stepped them."""
    chunks = re.split(rf"(?m)^{MARK} ", log)[1:]
    found = [float(chunk.split()[0]) for chunk in chunks]
    if found != [float(value) for value in temperatures]:
        raise BenchError(f"the sweep stepped {len(found)} temperatures, not the {len(temperatures)} of the deck")
    points = {}
    for temperature, chunk in zip(found, chunks):
        table = values(chunk)
        points[temperature] = need(table, "v(out)"), need(table, "v(xf.xgyrator.w)")
    return points


def held(points):
    """Raises where W stands off X at any temperature, a latched servo."""
    for temperature, (x, w) in points.items():
        if abs(w - x) > SERVO:
            raise BenchError(f"W stands {(w - x) * 1e3:.4g} mV off X at {temperature:g} C: the servo is latched")


def responses(path, temperatures):
    """{temperature: (f0 in Hz, q)} from the appended ac file, one sweep a temperature."""
    rows = rows_of(path, 3)
    sweeps = [[]]
    for row in rows:
        if sweeps[-1] and row[0] <= sweeps[-1][-1][0]:
            sweeps.append([])
        sweeps[-1].append(row)
    if len(sweeps) != len(temperatures):
        raise BenchError(f"{path.name} holds {len(sweeps)} sweeps, not {len(temperatures)}")
    if len({len(sweep) for sweep in sweeps}) != 1:
        raise BenchError(f"{path.name} holds sweeps of unequal length")
    return {float(temperature): centre([row[0] for row in sweep], [complex(row[1], row[2]) for row in sweep])
            for temperature, sweep in zip(temperatures, sweeps)}


def drift(found, reference=REFERENCE):
    """(largest abs(f0(T) - f0(reference))/f0(reference) in %, its temperature) of {temperature: (f0, q)}."""
    if float(reference) not in found:
        raise BenchError(f"the sweep has no point at {reference:g} C")
    if len(found) < 2:
        raise BenchError("the sweep has one temperature only")
    base = found[float(reference)][0]
    if not base > 0:
        raise BenchError(f"f0 at {reference:g} C is {base:g} Hz")
    worst = max(found, key=lambda temperature: (abs(found[temperature][0] / base - 1), -temperature))
    return 100 * abs(found[worst][0] / base - 1), worst


def figures(found):
    worst, at = drift(found)
    f0s = [f0 for f0, _ in found.values()]
    qs = [q for _, q in found.values()]
    return {"f0_drift": worst, "f0_drift_at": at, "f0_27": found[float(REFERENCE)][0] * 1e-6,
            "f0_least": min(f0s) * 1e-6, "f0_most": max(f0s) * 1e-6, "q_least": min(qs), "q_most": max(qs)}


def run(kit, folder, header, netlist, f0, temperatures=TEMPERATURES):
    """({temperature: (f0, q)}, setting) of one sweep run in folder, tried again where it fails or latches."""
    text = sweep_deck(kit, header, netlist, f0, temperatures)

    def check():
        held(operating_points((folder / "temperature.log").read_text(), temperatures))
        responses(folder / OUTPUT, temperatures)

    # appendwrite adds to what a failed run left
    clear = lambda: (folder / OUTPUT).unlink(missing_ok=True)
    _, extra = tried(kit, text, folder, "temperature", OPTIONS, RETRIES[kit.name], check, clear)
    return responses(folder / OUTPUT, temperatures), extra


def main(argv=None):
    parser = argparse.ArgumentParser(prog="lougyr.benches.temperature")
    parser.add_argument("kit")
    args = parser.parse_args(argv)
    try:
        kit = kits.kit(args.kit)
        folder, netlist, header = signoff_files()
        design = sizing.design_target(kit.name)
        found, extra = run(kit, folder, header, netlist, design.target.f0)
        if extra:
            print(f"* temperature ran with {extra}")
        result = figures(found)
    except (BenchError, KeyError, OSError, ValueError, kits.KitError) as error:
        print(f"temperature bench: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
