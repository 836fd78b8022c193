"""The enable bench of the bandpass: bias and output settling after each kind of enable, the
fast-start window and the supply current during it.

Run by signoff as a command bench at each corner, with SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set.
"""

import argparse
import sys

from .. import kits, sizing, spice
from .filter import OPTIONS, VCM_SOURCE, instance_of
from .measure import BenchError, need, signoff_files, subcircuit, tried, values
from .settle import (LATE, amplitude, bias_settle, out_settle, reference_amplitude, settle_time, trailing_mean,
                     waveforms, window)

TONE = 1e6  # Hz, at the design target; f0 of the target elsewhere
TONE_AMPLITUDE = 0.05  # V
ENABLE = 1e-6  # s, EN rises here in every run
OBSERVE = 14e-6  # s after each enable
STEP, LONGEST = "5n", "20n"
DUTY_HIGH, DUTY_PERIOD = 20e-6, 200e-6  # 10% duty
EDGE = 10e-9  # s, rise and fall of EN
IN_MARGIN = 0.1  # V, IN's DC range ends this far inside the supply
ARRIVED = 0.02  # V, Z within this of its level at the window's end
RELEASE = 0.1e-6  # s, Z's level is read this long before FS falls, ahead of the switches' opening
MEAN = 0.2e-6  # s, the supply current is averaged over this before its peak is taken
# s, the bias current is averaged over this, since the switches' edges couple into IBIAS for a few ns
BIAS_MEAN = 0.1e-6
PROBE = "gyrator_bpf_probe"
# With EN high and FS low, M and the RF chain have no DC path but through CC's leakage, and the
# operating point of SG13G2 at ss_m40 found a singular matrix; 1 TOhm from each node to ground,
# 1 pA a volt, is far below the devices' own leakage. A current tolerance of 100 pA, far below the
# 30 nA that charges the timer, a charge tolerance of 0.1 fC and 1 fF from each node to ground
# carry most runs through the switches' edges. The SG13G2 transients still lost their time step
# in a few of 72 decks with any one setting, each time a different deck, so a deck that fails is
# run once more with the gear method and then with 10 fF a node. A relative tolerance of 0.1%
# is not among them: it let the operating point settle with X at -1.26 V. At the landing test's
# SKY130 target, dynamic gmin stepping put X at 278 V in every one of those, and a smaller gmin
# factor steps past it to X at VCM, as in the filter benches.
SHUNT = ".option rshunt=1e12 abstol=1e-10 chgtol=1e-13 cshunt=1e-15"
RETRIES = ("", "method=gear", "cshunt=1e-14", "gminfactor=3")
JUNCTION = 0.7  # V, no node of the filter lies further outside the supply

# kinds of enable: (name, deck, initial X, M and Z as a fraction of VDD, IN's DC as 'vcm', 'low' or 'high')
# 'powerup' decks start from every node at VSS, the others from the power-down operating point;
# in 'first_en_tied' EN is wired to VDD, which ramps up from 0 in RAMP
CASES = (
    ("first", "powerup", None, "vcm"),
    ("first_in_low", "powerup", None, "low"),
    ("first_in_high", "powerup", None, "high"),
    ("first_en_tied", "powerup", None, "vcm"),
    ("z_high", "rails", (0, 0, 1), "vcm"),
    ("z_low", "rails", (1, 1, 0), "vcm"),
    ("all_high", "rails", (1, 1, 1), "vcm"),
    ("all_low", "rails", (0, 0, 0), "vcm"),
    ("duty", "duty", None, "vcm"),
)
TIED = "first_en_tied"
RAMP = 1e-6  # s


def start_of(name):
    """When the enable of a case comes, in seconds."""
    return 0.0 if name == TIED else ENABLE + (DUTY_PERIOD if name == "duty" else 0.0)


def probed(netlist_text):
    """gyrator_bpf as gyrator_bpf_probe, with a 0 V source vprobe in series with the bias output."""
    ports, lines = subcircuit(netlist_text, "gyrator_bpf")
    bias = instance_of(lines, "cgm_bias")
    body = []
    for line in lines:
        words = line.split()
        if words[0].lower() == bias:
            body.append(" ".join([words[0], "ibias_probe", *words[2:]]))
            body.append(f"vprobe ibias_probe {words[1]} 0")
        else:
            body.append(line)
    return "\n".join([f".subckt {PROBE} {' '.join(ports)}", *body, f".ends {PROBE}"])


def in_level(kit, which):
    return {"vcm": kit.vcm, "low": IN_MARGIN, "high": kit.vdd - IN_MARGIN}[which]


def instance(kit, name, level, enable, supply="{vdd}", tone=TONE):
    """Sources and the filter of one case; each has its own supply and VCM source, so that none loads another."""
    return [
        f"vdd_{name} vdd_{name} 0 {supply}",
        f"vcms_{name} vcms_{name} 0 {kit.vcm}",
        f"rvcm_{name} vcms_{name} vcm_{name} {VCM_SOURCE}",
        f"vin_{name} in_{name} 0 dc {level:.6g} sin({level:.6g} {TONE_AMPLITUDE} {tone:g})",
        f"xf_{name} in_{name} out_{name} vcm_{name} {enable} vdd_{name} 0 {PROBE}",
    ]


def enable_source(kit, name, times):
    """A PWL source on EN that is low at 0 and toggles at each of times."""
    points, level = ["0 0"], 0
    for time in times:
        points.append(f"{time:.9g} {level}")
        level = 0 if level else kit.vdd
        points.append(f"{time + EDGE:.9g} {level}")
    return f"v{name} {name} 0 pwl({' '.join(points)})"


def vectors(name):
    return [f"out_{name}", f"xf_{name}.xgyrator.z", f"xf_{name}.fs", f"i(v.xf_{name}.vprobe)", f"i(vdd_{name})",
            f"i(vcms_{name})"]


def write(name):
    return f"wrdata {name}.txt " + " ".join(vector if vector.startswith("i(") else f"v({vector})" for vector in vectors(name))


def deck(kit, header, netlist, cells, title, body, control):
    return "\n".join([title, f".include {header}", f".include {netlist}", cells, OPTIONS, SHUNT, *body, ".control",
                      *control, ".endc", ".end"]) + "\n"


def decks(kit, header, netlist, cells, tone=TONE):
    """{deck name: (text, [case names], stop time)}"""
    found = {}
    stop = ENABLE + OBSERVE

    # reference: the operating point with EN high, its bias current printed
    body = [f"ven en 0 {kit.vdd}", *instance(kit, "ref", kit.vcm, "en", tone=tone)]
    control = ["op", "print i(v.xf_ref.vprobe)", f"tran {STEP} {stop:g} 0 {LONGEST}", write("ref")]
    found["reference"] = (deck(kit, header, netlist, cells, "* enable reference", body, control), ["ref"], stop)

    for group in ("powerup", "rails", "duty"):
        cases = [case for case in CASES if case[1] == group]
        body = []
        if group == "duty":
            times = [ENABLE, ENABLE + DUTY_HIGH, ENABLE + DUTY_PERIOD]
            end = ENABLE + DUTY_PERIOD + OBSERVE
        else:
            times, end = [ENABLE], stop
        body.append(enable_source(kit, "en", times))
        initial = []
        for name, _, rails, level in cases:
            if name == TIED:
                body += instance(kit, name, in_level(kit, level), f"vdd_{name}", f"pwl(0 0 {RAMP:g} {kit.vdd})", tone)
            else:
                body += instance(kit, name, in_level(kit, level), "en", tone=tone)
            if rails:
                x, m, z = (kit.vdd * fraction for fraction in rails)
                initial.append(f"v(out_{name})={x:g} v(xf_{name}.m)={m:g} v(xf_{name}.xgyrator.z)={z:g}")
        body += [f".ic {line}" for line in initial]
        analysis = f"tran {STEP} {end:g} 0 {LONGEST}" + (" uic" if group == "powerup" else "")
        control = [analysis, *(write(name) for name, *_ in cases)]
        found[group] = (deck(kit, header, netlist, cells, f"* enable {group}", body, control), [case[0] for case in cases], end)
    return found


def running_mean(times, values, span):
    """Largest mean of values over any span seconds."""
    return max(trailing_mean(times, values, span)[1])


def arrival(times, z, start, end):
    """Seconds from start after which Z stays within ARRIVED of its level at end."""
    final = None
    for time, value in zip(times, z):
        if time <= end:
            final = value
    late = [time for time, value in zip(times, z) if start <= time <= end and abs(value - final) > ARRIVED]
    return (late[-1] - start) if late else 0.0


def settled_mean(times, values, start, end):
    """Mean of values over start to end by the trapezoid rule."""
    points = [(time, value) for time, value in zip(times, values) if start <= time <= end]
    if len(points) < 2 or points[-1][0] <= points[0][0]:
        raise BenchError(f"no samples between {start:g} and {end:g} s")
    area = sum((after[0] - before[0]) * (after[1] + before[1]) / 2 for before, after in zip(points, points[1:]))
    return area / (points[-1][0] - points[0][0])


def case_figures(kit, times, waves, start, operating, nominal, amplitude, tone=TONE):
    out, z, fs, bias, idd, reference = waves
    smoothed = trailing_mean(times, bias, BIAS_MEAN)
    found = {
        "bias_settle": bias_settle(*smoothed, operating, nominal, start, OBSERVE),
        "out_settle": out_settle(times, out, amplitude, tone, start, OBSERVE),
        "window": window(times, fs, start, kit.vdd),
    }
    length = found["window"]
    if length and length < OBSERVE:
        inside = [index for index, time in enumerate(times) if start <= time <= start + length]
        chosen = [times[index] for index in inside]
        found["idd_peak"] = running_mean(chosen, [-idd[index] for index in inside], MEAN) * 1e6
        # the second half of the window, after the bias's start and Z's slew, up to the switches' opening
        found["idd_settled"] = settled_mean(times, [-value for value in idd], start + length / 2,
                                            start + length - RELEASE) * 1e6
        # current into VCM's source, which the held follower's current makes a sink
        found["vcm_sink"] = running_mean(chosen, [reference[index] for index in inside], MEAN) * 1e6
        found["z_arrival"] = arrival(times, z, start, start + max(length - RELEASE, 0.0))
        began = min(found["bias_settle"], length)
        found["slew_share"] = (found["z_arrival"] - began) / (length - began) if length > began else 1.0
    else:
        # a window that never ends, or never starts, leaves nothing to slew within
        found["idd_peak"] = -min(idd) * 1e6
        found["idd_settled"] = found["idd_peak"]
        found["vcm_sink"] = max(reference) * 1e6
        found["z_arrival"] = OBSERVE + LATE
        found["slew_share"] = 1.0
    return found


def figures(kit, folder, log_reference, groups, nominal, tone=TONE):
    """Per-case figures and the worst of each."""
    operating = need(values(log_reference), "i(v.xf_ref.vprobe)")
    times, waves = waveforms(folder / "ref.txt", len(vectors("ref")))
    amplitude = reference_amplitude(times, waves[0], tone)
    cases = {}
    for _, (_, names, _) in groups.items():
        for name in names:
            if name == "ref":
                continue
            times, waves = waveforms(folder / f"{name}.txt", len(vectors(name)))
            cases[name] = case_figures(kit, times, waves, start_of(name), operating, nominal, amplitude, tone)
    worst = {
        "bias_settle": max(case["bias_settle"] for case in cases.values()) * 1e6,
        "out_settle": max(case["out_settle"] for case in cases.values()) * 1e6,
        "fs_window": max(case["window"] for case in cases.values()) * 1e6,
        "fs_window_least": min(case["window"] for case in cases.values()) * 1e6,
        # the tied case's window overlaps the supply's ramp, whose charging current is the power-up's own
        "fs_idd_peak": max(case["idd_peak"] for name, case in cases.items() if name != TIED),
        "fs_idd_settled": max(case["idd_settled"] for name, case in cases.items() if name != TIED),
        "vcm_sink": max(case["vcm_sink"] for case in cases.values()),
        "fs_slew_share": max(case["slew_share"] for case in cases.values()),
        "ibias_op": abs(operating) * 1e6,
        "out_amplitude": amplitude * 1e3,
    }
    if TIED in cases:
        worst["ramp_idd_peak"] = cases[TIED]["idd_peak"]
    return worst, cases


STEP_AT, STEP_VOLTS, STEP_OBSERVE = 20e-6, 0.3, 200e-6  # s, V, s


def in_step(kit, folder, header, netlist):
    """IN's DC stepped while the filter runs: the shift of Z and how long the tone's amplitude is off by 1%."""
    level = kit.vcm
    body = [f"ven en 0 {kit.vdd}", *instance(kit, "step", level, "en")]
    # the tone and the step in series at IN
    body = [line for line in body if not line.startswith("vin_step")]
    body += [f"vinac in_ac 0 dc {level:.6g} sin({level:.6g} {TONE_AMPLITUDE} {TONE:g})",
             f"vinstep in_step in_ac pwl(0 0 {STEP_AT:g} 0 {STEP_AT + EDGE:g} {STEP_VOLTS})"]
    stop = STEP_AT + STEP_OBSERVE
    control = ["op", f"tran {STEP} {stop:g} 0 {LONGEST}", write("step")]
    text = deck(kit, header, netlist, probed(netlist.read_text()), "* step of IN's DC", body, control)
    try:
        spice.run(kit, text, folder, "in_step")
    except spice.SpiceError as error:
        raise BenchError(str(error)) from error
    times, (out, z, *_) = waveforms(folder / "step.txt", len(vectors("step")))
    before = [value for time, value in zip(times, z) if STEP_AT - 1e-6 <= time < STEP_AT]
    rest = sum(before) / len(before)
    shift = max((value - rest for time, value in zip(times, z) if time >= STEP_AT), key=abs)
    ends, found = amplitude(times, out, TONE)
    reference = sum(value for end, value in zip(ends, found) if STEP_AT - 4e-6 <= end < STEP_AT) / sum(
        1 for end in ends if STEP_AT - 4e-6 <= end < STEP_AT)
    error = max(abs(value / reference - 1) for end, value in zip(ends, found) if end >= STEP_AT)
    return {"z_shift": shift * 1e3, "out_error": error * 100,
            "out_recover": settle_time(ends, found, reference, 0.01, STEP_AT, STEP_OBSERVE) * 1e6}


def dead(folder, names, nominal):
    """The cases whose bias current ends below half of nominal, the design review's rule for a dead bias."""
    found = []
    for name in names:
        times, waves = waveforms(folder / f"{name}.txt", len(vectors(name)))
        if abs(waves[3][-1]) < nominal / 2:
            found.append(name)
    return found


def physical(kit, folder, names):
    """Raises where OUT or Z of a case leaves the supply by more than a junction's drop."""
    for name in names:
        _, waves = waveforms(folder / f"{name}.txt", len(vectors(name)))
        for label, wave in (("OUT", waves[0]), ("Z", waves[1])):
            if min(wave) < -JUNCTION or max(wave) > kit.vdd + JUNCTION:
                raise BenchError(f"{name}: {label} runs from {min(wave):.3g} to {max(wave):.3g} V, outside the supply")


def simulate(kit, folder, name, text, names):
    """Runs one deck, again with each of RETRIES where ngspice loses its time step or the result is not
    physical, and returns its output and the setting that carried it."""
    return tried(kit, text, folder, name, SHUNT, RETRIES, lambda: physical(kit, folder, names))


def run(kit, folder, header, netlist, nominal, tone=TONE, only=None):
    """(worst figures, per-case figures, dead cases, setting of each deck); the rails deck runs first, and where one of its
    cases has a dead bias the worst settling is settled and the other decks are not run. only names the decks to run
    besides the reference."""
    text = netlist.read_text()
    cells = probed(text)
    groups = decks(kit, header, netlist, cells, tone)
    if only is not None:
        groups = {name: deck for name, deck in groups.items() if name == "reference" or name in only}
    order = [*(["rails"] if "rails" in groups else []), *(name for name in groups if name != "rails")]
    logs, settings = {}, {}
    for name in order:
        logs[name], settings[name] = simulate(kit, folder, name, groups[name][0], groups[name][1])
        if name == "rails":
            found = dead(folder, groups[name][1], nominal)
            if found:
                never = (OBSERVE + LATE) * 1e6
                return {"bias_settle": never, "out_settle": never}, {}, found, settings
    return (*figures(kit, folder, logs["reference"], groups, nominal, tone), [], settings)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="lougyr.benches.enable")
    parser.add_argument("kit")
    parser.add_argument("--in-step", action="store_true", help="step IN's DC while the filter runs, once")
    args = parser.parse_args(argv)
    try:
        kit = kits.kit(args.kit)
        folder, netlist, header = signoff_files()
        if args.in_step:
            for name, value in in_step(kit, folder, header, netlist).items():
                print(f"{name} = {value:.6g}")
            return 0
        design = sizing.design_target(kit.name)
        worst, cases, lost, settings = run(kit, folder, header, netlist, design.ibias, design.target.f0)
    except (BenchError, KeyError, OSError, ValueError, kits.KitError) as error:
        print(f"enable bench: {error}", file=sys.stderr)
        return 1
    for name, extra in settings.items():
        if extra:
            print(f"* deck {name} ran with {extra}")
    if lost:
        print(f"* the bias never started in {', '.join(lost)}, so the other decks were not run "
              "and the window's figures are not given")
    for name, found in cases.items():
        print(f"* {name}: " + ", ".join(f"{key} {value * (1 if key in ('idd_peak', 'idd_settled', 'vcm_sink', 'slew_share') else 1e6):.4g}"
                                         for key, value in found.items()))
    for name, value in worst.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
