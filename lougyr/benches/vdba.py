"""The vdba alone: A0, gm, buffer output impedance, gain and ringing, Z-to-W shift, saturation margin,
the leakage into Z in power-down and, where the kit boosts its cascodes, the boosters' phase margin.

Run by signoff as a command bench at each corner, with SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set,
and SIGNOFF_WSHIFT and SIGNOFF_VCM where a row sets them.
"""

import argparse
import os
import sys

from .. import kits, sizing, spice
from .measure import (BenchError, complex_file, mos_devices, need, phase_margin, ringing, saturation_margin, signoff_files,
                      subcircuit, table_file, values)

LOGIC = ("en", "enb", "fs", "fsb")
HOLD = 9e-3  # s, power-down of a 1 ms burst in 10 ms
C2 = 5e-12  # F, design target
STEP, STEP_END, KICK, STEP_SETTLED = "0.05n", "0.6u", 0.2e-6, 0.5e-6
SATURATION = {"sky130": ("m", "vdsat"), "sg13g2": ("n", "vdss")}
CURRENT = {"sky130": "id", "sg13g2": "ids"}

# Each dut takes IBIAS from a cgm_bias of its own, so that its current follows the corner as in the
# filter; vdda feeds dut a alone, so idd leaves the bias out.
# dut a: open Z for A0; dut b: Z on a large capacitor for gm; dut c: current into W for rout.
# Each servo loop holds N at VCM and W at VCM + wshift, as the offset current through RDC does in the filter.
# dut d is powered down with its ports held at dut a's voltages, for the leakage that C2 must hold at Z.
DUTS = """\
vdda vdda 0 {vdd}
vdd vdd 0 {vdd}
vcm cm 0 {vcm}
ven en 0 {vdd}
xa pa na za wa ia en 0 vdda 0 vdba
vpa pa cm dc 0 ac 1
vsha wa wsa dc {wshift}
rla wsa na 1g
cla na cm 1
xbiasa ia fsa en vdd 0 cgm_bias
xb pb nb zb wb ib en 0 vdd 0 vdba
vpb pb cm dc 0 ac 1
vshb wb wsb dc {wshift}
rlb wsb nb 1g
clb nb cm 1
vsz zb zc 0
clz zc 0 1
xbiasb ib fsb en vdd 0 cgm_bias
xc pc nc zcc wc ic en 0 vdd 0 vdba
vpc pc cm dc 0
vshc wc wsc dc {wshift}
rlc wsc nc 1g
clc nc cm 1
clzc zcc 0 1
iw 0 wc dc 0 ac 1
xbiasc ic fsc en vdd 0 cgm_bias
xd pd nd zd wd id 0 0 vddd 0 vdba
vddd vddd 0 {vdd}
edp pd 0 cm 0 1
edn nd 0 cm 0 1
edw wd 0 wa 0 1
ezd zd 0 za 0 1
"""

# dut e drives the gyrator's C1 and R, with Z held, and takes a current step into W
STEP_DUT = """\
vdd vdd 0 {vdd}
vcm cm 0 {vcm}
ven en 0 {vdd}
xe pe ne ze we ie en 0 vdd 0 vdba
vpe pe cm dc 0
vshe we wse dc {wshift}
rle wse ne 1g
cle ne cm 1
cze ze 0 1
c1e we le 5p
rre le cm 50k
ike 0 we pulse(0 1u 200n 1n 1n 1u 10u)
xbiase ie fse en vdd 0 cgm_bias
"""


# dut l{side}: the booster of one side opened at its input gate, Z on C2; T = -v(fold)/v(brk).
# L closes the loop for the operating point, C injects the test signal; a replica of the opened
# gate stays on the folded node, so that the node keeps its load.
LOOP_DUT = """\
xl{side} pl{side} nl{side} zl{side} wl{side} il{side} en 0 vdd 0 injl{side} vdba_loop{side}
vpl{side} pl{side} cm dc 0
vshl{side} wl{side} wsl{side} dc {{wshift}}
rll{side} wsl{side} nl{side} 1g
cll{side} nl{side} cm 1
czl{side} zl{side} 0 {c2}
xbiasl{side} il{side} fsl{side} en vdd 0 cgm_bias
vinjl{side} injl{side} 0 dc 0 ac 1
"""
BOOSTER_INPUT = "xmpba{side}"
LOOP_SWEEP = "ac dec 40 10 10g"


def opened_loop(ports, lines, side):
    """The vdba subcircuit with the booster of one side opened at its input gate, as vdba_loop{side}."""
    device = BOOSTER_INPUT.format(side=side)
    found = [index for index, line in enumerate(lines) if line.split()[0].lower() == device]
    if len(found) != 1:
        raise BenchError(f"the vdba netlist has {len(found)} devices named {device}")
    words = lines[found[0]].split()
    if len(words) < 6:
        raise BenchError(f"{device} has too few nodes")
    _, gate, source, bulk = words[1:5]
    opened = [*words[:2], "brk", *words[3:]]
    replica = [f"{device}_load", source, gate, source, bulk, *words[5:]]
    body = [*lines[:found[0]], " ".join(opened), " ".join(replica), *lines[found[0] + 1:],
            f"lbrk brk {gate} 1g", "cbrk brk INJ 1"]
    return "\n".join([f".subckt vdba_loop{side} {' '.join(ports)} INJ", *body, f".ends vdba_loop{side}"]), gate


def loop_deck(kit, header, netlist, ports, lines, wshift=0.0, vcm=None):
    cells, probes = [], []
    for side in (1, 2):
        cell, gate = opened_loop(ports, lines, side)
        cells.append(cell)
        probes += [f"let loop{side} = -v(xl{side}.{gate})/v(xl{side}.brk)", f"wrdata loop{side}.txt loop{side}"]
    return "\n".join([
        "* vdba booster loops",
        f".include {header}",
        f".include {netlist}",
        *cells,
        f".param vcm={kit.vcm if vcm is None else vcm} wshift={wshift}",
        "vdd vdd 0 {vdd}",
        "vcm cm 0 {vcm}",
        "ven en 0 {vdd}",
        *(LOOP_DUT.format(side=side, c2=C2) for side in (1, 2)),
        ".control",
        LOOP_SWEEP,
        *probes,
        ".endc",
        ".end",
    ]) + "\n"


def booster_margin(folder):
    """Least phase margin in degrees of the two booster loops and its crossing in Hz."""
    return min(phase_margin(*complex_file(folder / f"loop{side}.txt")) for side in (1, 2))


def deck(kit, header, netlist, devices, wshift=0.0, vcm=None):
    letter, saturation = SATURATION[kit.name]
    probes = []
    for device, _, model in devices:
        base = f"@{letter}.xa.{device}.{letter}{model}"
        probes.append(f"print {base}[vds] {base}[{saturation}] {base}[{CURRENT[kit.name]}]")
    return "\n".join([
        "* vdba characterisation",
        f".include {header}",
        f".include {netlist}",
        f".param vcm={kit.vcm if vcm is None else vcm} wshift={wshift}",
        DUTS,
        ".control",
        "op",
        "print v(za) v(wa)",
        "print i(vdda) i(ezd)",
        *probes,
        "ac dec 20 1 10meg",
        "let gmb = mag(vsz#branch)",
        "meas ac a0 find vm(za) at=10",
        "meas ac gm find gmb at=10",
        "meas ac rout find vm(wc) at=1meg",
        "meas ac wgain find vm(wa) at=1meg",
        "meas ac zgain find vm(za) at=1meg",
        ".endc",
        ".end",
    ]) + "\n"


def step_deck(kit, header, netlist, wshift=0.0, vcm=None):
    return "\n".join([
        "* vdba step response",
        f".include {header}",
        f".include {netlist}",
        f".param vcm={kit.vcm if vcm is None else vcm} wshift={wshift}",
        STEP_DUT,
        ".control",
        f"tran {STEP} {STEP_END}",
        "wrdata step.txt v(we)",
        ".endc",
        ".end",
    ]) + "\n"


def figures(kit, text, devices, step=None, loop=None):
    table = values(text)
    letter, saturation = SATURATION[kit.name]
    current = CURRENT[kit.name]
    points = []
    for device, nets, model in devices:
        base = f"@{letter}.xa.{device}.{letter}{model}"
        points.append((device, nets, need(table, f"{base}[vds]"), need(table, f"{base}[{saturation}]"), need(table, f"{base}[{current}]")))
    margin, worst = saturation_margin(points, LOGIC)
    return {
        "a0": need(table, "a0"),
        "gm": need(table, "gm") * 1e6,
        "rout": need(table, "rout"),
        "shift": (need(table, "v(wa)") - need(table, "v(za)")) * 1e3,
        "idd": abs(need(table, "i(vdda)")) * 1e6,
        "margin": margin * 1e3,
        "z_leak": abs(need(table, "i(ezd)")) * 1e12,
        "z_drift": abs(need(table, "i(ezd)")) * HOLD / C2 * 1e3,
        "buffer_gain": need(table, "wgain") / need(table, "zgain"),
        **({"ringing": ringing(*step, KICK, STEP_SETTLED)} if step else {}),
        **({"booster_pm": loop[0], "booster_ugf": loop[1] * 1e-6} if loop else {}),
    }, worst


def main(argv=None):
    parser = argparse.ArgumentParser(prog="lougyr.benches.vdba")
    parser.add_argument("kit")
    args = parser.parse_args(argv)
    try:
        kit = kits.kit(args.kit)
        folder, netlist, header = signoff_files()
        ports, lines = subcircuit(netlist.read_text(), "vdba")
        devices = mos_devices(lines, {kit.nmos.lower(), kit.pmos.lower()})
        if not devices:
            raise BenchError("the vdba netlist has no kit MOS device")
        shift = float(os.environ.get("SIGNOFF_WSHIFT", "0"))
        level = float(os.environ["SIGNOFF_VCM"]) if "SIGNOFF_VCM" in os.environ else None
        # the bias comes in the bench's cells, extracted once it is drawn
        subcircuit(netlist.read_text(), "cgm_bias")
        logs = {}
        decks = [("vdba_char", deck(kit, header, netlist, devices, shift, level))]
        # the rows at a moved W or VCM read the margin alone, so the step and the loop run at rest only
        rest = shift == 0 and level is None
        if rest:
            decks.append(("vdba_step", step_deck(kit, header, netlist, shift, level)))
        if rest and sizing.BOOSTED[kit.name]:
            decks.append(("vdba_loop", loop_deck(kit, header, netlist, ports, lines, shift, level)))
        for name, text in decks:
            try:
                logs[name] = spice.run(kit, text, folder, name)
            except spice.SpiceError as error:
                raise BenchError(str(error)) from error
        loop = booster_margin(folder) if "vdba_loop" in logs else None
        step = table_file(folder / "step.txt") if "vdba_step" in logs else None
        found, worst = figures(kit, logs["vdba_char"], devices, step, loop)
    except (BenchError, KeyError, OSError, ValueError, kits.KitError) as error:
        print(f"vdba bench: {error}", file=sys.stderr)
        return 1
    nets = dict((device, nets) for device, nets, _ in devices)[worst]
    print(f"* least saturation margin in {worst} (d {nets[0]}, g {nets[1]}, s {nets[2]}, b {nets[3]})")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
