"""Benches of the gyrator and the bandpass: ac (f0, q), zin (l_error, gm_r), supply (idd) and standby (ipd).

Run by signoff as command benches at each corner and sample, with SIGNOFF_HEADER, SIGNOFF_NETLIST and
SIGNOFF_DIR set, and SIGNOFF_INDC where a row moves IN's DC away from VCM.
"""

import argparse
import math
import os
import sys
from pathlib import Path

from .. import kits, sizing
from .measure import BenchError, mos_devices, need, signoff_files, subcircuit, tried, values
from .tank import centre, inductance_error, read_ac
from .vdba import CURRENT, SATURATION

SPAN = 10  # the ac sweep runs from f0 over this to f0 times this
VCM_SOURCE = "1k"  # the benches drive VCM through the largest source resistance allowed


def supplies(kit, vcm=None, enable="{vdd}"):
    return [
        "vdd vdd 0 {vdd}",
        f"ven en 0 {enable}",
        f"vcms vcms 0 {kit.vcm if vcm is None else vcm}",
        f"rvcm vcms vcm {VCM_SOURCE}",
    ]


def device_probe(kit, path, model, quantity):
    letter = SATURATION[kit.name][0]
    return f"@{letter}.{path}.{letter}{model}[{quantity}]"


def pair_devices(kit, netlist_text, vdba_path):
    """[(side, probe path, model)] of the input pair, side 1 on P and 2 on N."""
    _, lines = subcircuit(netlist_text, "vdba")
    found = []
    for device, nets, model in mos_devices(lines, {kit.pmos.lower()}):
        if nets[1] in ("p", "n"):
            found.append((1 if nets[1] == "p" else 2, f"{vdba_path}.{device}", model))
    if sorted(side for side, _, _ in found).count(1) != sizing.PAIR_UNITS or len(found) != 2 * sizing.PAIR_UNITS:
        raise BenchError(f"the vdba netlist has {len(found)} pair devices, not {2 * sizing.PAIR_UNITS}")
    return found


def instance_of(lines, cell):
    """The name of the one instance of cell among the element lines."""
    names = [line.split()[0].lower() for line in lines if [word for word in line.split() if "=" not in word][-1].lower() == cell]
    if len(names) != 1:
        raise BenchError(f"{len(names)} instances of {cell}")
    return names[0]


PROBED = "gyrator_probe"


def element_model(words):
    return [word for word in words if "=" not in word][-1].lower()


def probed_gyrator(kit, ports, lines):
    """The gyrator as gyrator_probe, with 0 V sources vgr into R and vgc into C1 at P.

    R and C1 are found by model and nets, so that the readings come from the circuit's own devices
    in every run, mismatch samples included.
    """
    body, resistors, capacitors = [], 0, 0
    for line in lines:
        words = line.split()
        model = element_model(words)
        nets = [net.lower() for net in words[1:3]]
        if model == kit.res.lower() and "p" in nets:
            words[1 + nets.index("p")] = "p_r"
            resistors += 1
        elif model == kit.cap.lower() and sorted(nets) == ["p", "w"]:
            words[1 + nets.index("p")] = "p_c1"
            capacitors += 1
        body.append(" ".join(words))
    if resistors != 1:
        raise BenchError(f"the gyrator has {resistors} {kit.res} elements on P, not one end of R")
    if not capacitors:
        raise BenchError(f"the gyrator has no {kit.cap} from P to W")
    return [f".subckt {PROBED} {' '.join(ports)}", *body, "vgr p p_r 0", "vgc p p_c1 0", f".ends {PROBED}"]


def zin_circuit(kit, netlist_text, frequency):
    """Deck lines of the gyrator and its bias with a current into X, and the probes of gm, G and C1."""
    ports, lines = subcircuit(netlist_text, "gyrator")
    vdba_path = f"xg.{instance_of(lines, 'vdba')}"
    # side 1's probes first, which zin_figures counts on
    pair = sorted(pair_devices(kit, netlist_text, vdba_path), key=lambda device: device[0])
    if [port.lower() for port in ports[:2]] != ["x", "vcm"]:
        raise BenchError("the gyrator's ports do not start with X and VCM")
    body = [
        *probed_gyrator(kit, ports, lines),
        *supplies(kit),
        "xb ibias fs en vdd 0 cgm_bias",
        f"xg x vcm ibias en fs vdd 0 {PROBED}",
        "iin 0 x dc 0 ac 1",
    ]
    probes = [device_probe(kit, path, model, "gm") for _, path, model in pair]
    control = [
        "op",
        *(f"print {probe}" for probe in probes),
        f"ac lin 1 {frequency:g} {frequency:g}",
        "let zr = real(v(x))",
        "let zi = imag(v(x))",
        # G and C1 from the currents into them over the voltages across them
        "let gr = real(i(v.xg.vgr) / (v(xg.p) - v(vcm)))",
        "let ci = imag(i(v.xg.vgc) / (v(xg.p) - v(xg.w)))",
        "print zr zi gr ci",
    ]
    return body, control, probes


BALANCE = 0.5  # least ratio of the pair's two sides' gm at a sound operating point


def zin_figures(table, probes, frequency):
    sides = [sum(need(table, probe) for probe in half) for half in (probes[:len(probes) // 2], probes[len(probes) // 2:])]
    # Newton can land with the servo latched and one side of the pair off, where Zin reads capacitive
    if min(sides) < BALANCE * max(sides):
        raise BenchError(f"the pair's sides read {sides[0] * 1e6:.3g} and {sides[1] * 1e6:.3g} uS of gm: the operating point "
                         "has the servo latched")
    gm = sum(sides) / 2
    g, c1 = need(table, "gr"), need(table, "ci") / (2 * math.pi * frequency)
    if g <= 0 or c1 <= 0:
        raise BenchError(f"R and C1 read {g:g} S and {c1:g} F, not positive")
    zin = complex(need(table, "zr"), need(table, "zi"))
    found = inductance_error(frequency, zin, gm, g, c1)
    return {"l_error": found["l_error"], "l_signed": found["signed"], "gm_r": gm / g, "gm": gm * 1e6,
            "r": 1e-3 / g, "c1": c1 * 1e12, "l_sim": found["l_sim"] * 1e3, "l_calc": found["l_calc"] * 1e3}


# Plain Newton from the initial guess fails at ss_m40 on SG13G2 with C2 shrunk, and the gmin
# stepping that follows from its last iterate lands nowhere; starting with gmin stepping finds the
# operating point that the other corners have.
OPTIONS = ".option noopiter"
# A run that fails is tried again with each of RETRIES added to OPTIONS. Dynamic gmin stepping
# overflowed the voltage term of one res_xhigh_po unit of RDC in sample 60 of a 100-sample SKY130 zin
# draw, and a smaller gmin factor steps past it to the same operating point. On SG13G2 at ss_m40
# every stepping failed, on nodes that only leakage holds (the timer's t, the NAND's stack), and with
# 100 uV of node tolerance source stepping finishes at the state where a transient from power-up
# settles (15.90 uA of supply current in both).
RETRIES = ("", "gminfactor=3", "vntol=1e-4")


def deck(title, header, netlist, body, control):
    return "\n".join([title, f".include {header}", f".include {netlist}", OPTIONS, *body, ".control", *control, ".endc",
                      ".end"]) + "\n"


def ac_sweep(f0):
    return f"ac dec 1000 {f0 / SPAN:.6g} {f0 * SPAN:.6g}"


def ac_deck(kit, header, netlist, f0, indc=0.0, extra=()):
    """The bandpass from IN to OUT over f0/10 to 10 f0, with extra elements beside it."""
    body = [*supplies(kit), f"vin in 0 dc {kit.vcm + indc:.6g} ac 1", "xf in out vcm en vdd 0 gyrator_bpf", *extra]
    control = ["op", "print v(out) v(xf.xgyrator.z) v(xf.xgyrator.w)", ac_sweep(f0), "wrdata ac.txt v(out)"]
    return deck("* bandpass response", header, netlist, body, control)


SERVO = 0.05  # V, most that W may stand off X at the operating point, where the servo holds them together


def servo_held(table):
    """Raises where the ac deck's operating point has W away from X, a latched servo."""
    offset = need(table, "v(xf.xgyrator.w)") - need(table, "v(out)")
    if abs(offset) > SERVO:
        raise BenchError(f"W stands {offset * 1e3:.4g} mV off X at the operating point: the servo is latched")


def ac_run(kit, folder, text):
    """(output, setting) of an ac deck, tried again where it fails or its servo is latched."""
    return tried(kit, text, folder, "ac", OPTIONS, RETRIES, lambda: servo_held(values((folder / "ac.log").read_text())))


def supply_deck(kit, header, netlist, output, startup):
    body = [*supplies(kit), f"vin in 0 dc {kit.vcm}", "xf in out vcm en vdd 0 gyrator_bpf"]
    probes = [device_probe(kit, f"xf.xbias.{device}", model, CURRENT[kit.name]) for device, _, model in output]
    injection = device_probe(kit, f"xf.xbias.{startup[0]}", startup[2], CURRENT[kit.name])
    control = ["op", "print i(vdd) v(xf.xbias.s)", *(f"print {probe}" for probe in [*probes, injection])]
    return deck("* supply current", header, netlist, body, control), probes, injection


# With EN low most nodes of the filter float, and the operating point of SG13G2 at ss_27 fell into a
# state drawing 248 nA that two 0 V probes in the supply lines made vanish. 1 TOhm from each node to
# ground settles them where their leakage puts them and adds at most 1.8 pA a node.
STANDBY_SHUNT = ".option rshunt=1e12"


def standby_deck(kit, header, netlist):
    body = [STANDBY_SHUNT, *supplies(kit, enable=0), f"vin in 0 dc {kit.vcm}", "xf in out vcm en vdd 0 gyrator_bpf"]
    return deck("* power-down current", header, netlist, body, ["op", "print i(vdd) i(vcms)"])


def bias_output(kit, netlist_text):
    """The bias cell's output devices on IBIAS and its start-up device msi, found by their nets, so that an
    extracted bias, whose devices are renumbered and whose drain and source may be swapped, is read as well."""
    _, lines = subcircuit(netlist_text, "cgm_bias")
    found = [device for device in mos_devices(lines, {kit.pmos.lower()})
             if device[1][1] == "a" and "ibias" in (device[1][0], device[1][2])]
    if len(found) != sizing.PAIR_UNITS:
        raise BenchError(f"the bias has {len(found)} output devices on IBIAS, not {sizing.PAIR_UNITS}")
    startup = [device for device in mos_devices(lines, {kit.nmos.lower()})
               if device[1][1] == "s" and {device[1][0], device[1][2]} == {"a", "b"}]
    if len(startup) != 1:
        raise BenchError(f"the bias has {len(startup)} start-up devices from a to b with the gate on s, not one")
    return found, startup[0]


def run(kit, folder, name, text):
    return tried(kit, text, folder, name, OPTIONS, RETRIES)[0]


def measure(kit, name, folder, header, netlist, indc=0.0):
    """(figures, setting) of one bench on the bandpass's netlist under a header of models and corner."""
    text = Path(netlist).read_text()
    design = sizing.design_target(kit.name)
    extra = ""
    if name == "ac":
        log, extra = ac_run(kit, folder, ac_deck(kit, header, netlist, design.target.f0, indc))
        f0, q = centre(*read_ac(folder / "ac.txt"))
        table = values(log)
        found = {"f0": f0 * 1e-6, "q": q, "z_dc": need(table, "v(xf.xgyrator.z)"), "w_dc": need(table, "v(xf.xgyrator.w)"),
                 "x_dc": need(table, "v(out)")}
    elif name == "zin":
        frequency = design.target.f0 / 10
        body, control, probes = zin_circuit(kit, text, frequency)
        text = deck("* gyrator input impedance", header, netlist, body, control)
        read = lambda: zin_figures(values((folder / "zin.log").read_text()), probes, frequency)
        _, extra = tried(kit, text, folder, "zin", OPTIONS, RETRIES, read)
        found = read()
    elif name == "standby":
        table = values(run(kit, folder, "standby", standby_deck(kit, header, netlist)))
        supply, reference = need(table, "i(vdd)"), need(table, "i(vcms)")
        # whatever flows from VCM counts as well, in either direction
        found = {"ipd": (abs(supply) + abs(reference)) * 1e9, "ipd_vdd": -supply * 1e9, "ipd_vcm": -reference * 1e9}
    elif name == "supply":
        deck_text, probes, injection = supply_deck(kit, header, netlist, *bias_output(kit, text))
        table = values(run(kit, folder, "supply", deck_text))
        found = {"idd": -need(table, "i(vdd)") * 1e6, "ibias": sum(abs(need(table, probe)) for probe in probes) * 1e6,
                 "startup_pa": abs(need(table, injection)) * 1e12, "startup_gate": need(table, "v(xf.xbias.s)") * 1e3}
    else:
        raise BenchError(f"no bench {name!r}")
    return found, extra


def main(argv=None):
    parser = argparse.ArgumentParser(prog="lougyr.benches.filter")
    parser.add_argument("bench", choices=("ac", "zin", "supply", "standby"))
    parser.add_argument("kit")
    args = parser.parse_args(argv)
    try:
        kit = kits.kit(args.kit)
        folder, netlist, header = signoff_files()
        found, extra = measure(kit, args.bench, folder, header, netlist, float(os.environ.get("SIGNOFF_INDC", "0")))
        if extra:
            print(f"* {args.bench} ran with {extra}")
    except (BenchError, KeyError, OSError, ValueError, kits.KitError) as error:
        print(f"{args.bench} bench: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
