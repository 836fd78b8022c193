"""The thd bench of the bandpass: distortion of a 100 mV peak-to-peak tone at f0 and at the two -3 dB edges.

Run by signoff as a command bench at each corner, with SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set.
"""

import argparse
import cmath
import math
import sys

from .. import kits, sizing
from .filter import OPTIONS, RETRIES, SERVO, deck, supplies
from .measure import BenchError, signoff_files, tried
from .settle import waveforms

AMPLITUDE = 0.05  # V, 100 mV peak-to-peak at IN
SETTLED, MEASURED = 10, 5  # periods of each tone
HARMONICS = 9
POINTS = 100  # time steps a period
TONES = ("low", "f0", "high")
LEAST = 1e-6  # V, least fundamental that a THD is taken of
# KLU is used in place of Sparse 1.3, which spent two thirds of an SG13G2 transient factoring the
# matrix of the rppd chains. KLU ran it three times as fast and gave the same THD within 2e-4 % at
# tt_27 and ss_m40 on both kits.
SOLVER = ".option klu"


def tones(f0, q):
    """{tone: frequency in Hz} of f0 and the -3 dB edges of a second-order bandpass."""
    middle, half = math.sqrt(1 + 1 / (4 * q * q)), 1 / (2 * q)
    return {"low": f0 * (middle - half), "f0": f0, "high": f0 * (middle + half)}


def thd(times, volts, frequency, periods, harmonics=HARMONICS):
    """(THD in %, {harmonic: amplitude in V}) over the last periods whole periods of a uniformly sampled waveform.

    Harmonics 2 to harmonics count toward the THD, harmonic 1 is the fundamental.
    """
    if len(times) != len(volts) or len(times) < 2:
        raise BenchError("the waveform has too few points or unequal numbers of times and values")
    if any(not math.isfinite(number) for number in (*times, *volts)):
        raise BenchError("the waveform has a point that is not finite")
    if not (frequency > 0 and math.isfinite(frequency)):
        raise BenchError("the frequency is not positive and finite")
    if not (isinstance(periods, int) and periods > 0 and isinstance(harmonics, int) and harmonics > 1):
        raise BenchError("the periods and harmonics are not whole numbers of at least 1 and 2")

    step = (times[-1] - times[0]) / (len(times) - 1)
    if not step > 0 or any(abs(later - earlier - step) > 1e-3 * step for earlier, later in zip(times, times[1:])):
        raise BenchError("the waveform is not uniformly sampled")
    count = periods / (frequency * step)
    if abs(count - round(count)) > 1e-3:
        raise BenchError(f"{periods} periods are not a whole number of samples of {step:.4g} s")
    count = round(count)
    if count > len(times) - 1:
        raise BenchError(f"the waveform spans {(times[-1] - times[0]) * frequency:.4g} periods, fewer than {periods}")
    if count < 2 * harmonics * periods + 1:
        raise BenchError(f"{count // periods} samples a period can't resolve harmonic {harmonics}")

    window = volts[-count:]
    amplitudes = {}
    for harmonic in range(1, harmonics + 1):
        turn = -2j * math.pi * harmonic * periods / count
        total = sum((volt * cmath.exp(turn * index) for index, volt in enumerate(window)), 0j)
        amplitudes[harmonic] = 2 * abs(total) / count
    if not amplitudes[1] > LEAST:
        raise BenchError(f"the waveform holds no fundamental, {amplitudes[1]:.3g} V")
    distortion = math.sqrt(sum(amplitudes[harmonic] ** 2 for harmonic in range(2, harmonics + 1)))
    return 100 * distortion / amplitudes[1], amplitudes


def worst(found):
    """(name, value) of the largest thd_TONE figure."""
    return max(((f"thd_{tone}", found[f"thd_{tone}"]) for tone in TONES), key=lambda item: item[1])


def analysis(kit, tone, frequency):
    """Control lines of one tone's transient, saved from a step before the settled periods to a step after."""
    step = 1 / (frequency * POINTS)
    start = SETTLED / frequency - step
    stop = (SETTLED + MEASURED) / frequency + step
    return [
        f"alter @vin[sin] = [ {kit.vcm:g} {AMPLITUDE:g} {frequency:.9g} ]",
        f"tran {step:.9g} {stop:.9g} {start:.9g} {step:.9g}",
        "linearize v(out) v(xf.xgyrator.w)",
        f"wrdata {tone}.txt v(out) v(xf.xgyrator.w)",
    ]


def thd_deck(kit, header, netlist, frequencies):
    """One deck of the three tones, a transient of each from its own operating point."""
    body = [SOLVER, *supplies(kit), f"vin in 0 dc {kit.vcm:g} sin({kit.vcm:g} {AMPLITUDE:g} {frequencies['f0']:.9g})",
            "xf in out vcm en vdd 0 gyrator_bpf"]
    control = [line for tone in TONES for line in analysis(kit, tone, frequencies[tone])]
    return deck("* bandpass distortion", header, netlist, body, control)


def reading(path, frequency, periods=MEASURED):
    """(THD in %, amplitudes) of OUT in a tone's file of OUT and W; a W standing off X is a latched servo."""
    times, (out, w) = waveforms(path, 2)
    # The first and last samples of a linearized record are dropped. On an ideal tank they came out
    # 50 and 13 uV off the periodic waveform, which read as 4e-4 % of THD.
    times, out, w = times[1:-1], out[1:-1], w[1:-1]
    offset = sum(after - before for before, after in zip(out, w)) / len(out)
    if abs(offset) > SERVO:
        raise BenchError(f"W stands {offset * 1e3:.4g} mV off X at {frequency * 1e-6:.4g} MHz: the servo is latched")
    return thd(times, out, frequency, periods)


def figures(folder, frequencies):
    found, amplitudes = {}, {}
    for tone in TONES:
        found[f"thd_{tone}"], amplitudes[tone] = reading(folder / f"{tone}.txt", frequencies[tone])
    found = {"thd": worst(found)[1], **found}
    for tone in TONES:
        found[f"out_{tone}"] = amplitudes[tone][1] * 1e3
    return found, amplitudes


def main(argv=None):
    parser = argparse.ArgumentParser(prog="lougyr.benches.thd")
    parser.add_argument("kit")
    args = parser.parse_args(argv)
    try:
        kit = kits.kit(args.kit)
        folder, netlist, header = signoff_files()
        target = sizing.design_target(kit.name).target
        frequencies = tones(target.f0, target.q)
        text = thd_deck(kit, header, netlist, frequencies)
        _, extra = tried(kit, text, folder, "thd", OPTIONS, RETRIES, lambda: figures(folder, frequencies))
        found, amplitudes = figures(folder, frequencies)
    except (BenchError, KeyError, OSError, ValueError, kits.KitError) as error:
        print(f"thd bench: {error}", file=sys.stderr)
        return 1
    if extra:
        print(f"* thd ran with {extra}")
    for tone in TONES:
        print(f"* {tone} at {frequencies[tone] * 1e-6:.6g} MHz: harmonics 2 to {HARMONICS} "
              + " ".join(f"{amplitudes[tone][harmonic] * 1e6:.4g}" for harmonic in range(2, HARMONICS + 1)) + " uV")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
