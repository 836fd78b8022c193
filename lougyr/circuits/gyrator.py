"""The gyrator, its constant-gm bias and the bandpass around them."""

from .. import sizing
from ..devices import Devices
from ..hdl import h
from .vdba import vdba

GYRATOR_PORTS = ("X", "VCM", "IBIAS", "EN", "FS", "VDD", "VSS")
BIAS_PORTS = ("IBIAS", "FS", "EN", "VDD", "VSS")
BPF_PORTS = ("IN", "OUT", "VCM", "EN", "VDD", "VSS")


def _module(name, ports, nets=()):
    module = h.Module(name=name)
    for port in ports:
        setattr(module, port, h.Port(name=port))
    for net in nets:
        setattr(module, net, h.Signal(name=net))
    return module


def _capacitors(module, devices, design, label, count, top, bottom):
    for unit in range(count):
        setattr(module, f"{label}_{unit}", devices.capacitor(design.passives.cap_side)(p=top, n=bottom))


def _chain(module, devices, label, width, length, count, start, end, bulk):
    """count resistors of one width and length in series from start to end."""
    nodes = [start] + [h.Signal(name=f"{label}_n{index}") for index in range(1, count)] + [end]
    for index in range(1, count):
        setattr(module, f"{label}_n{index}", nodes[index])
    for index in range(count):
        setattr(module, f"{label}_{index}", devices.resistor(width, length)(p=nodes[index], n=nodes[index + 1], b=bulk))


def gyrator(kit, design=None, name="gyrator", core=None):
    """vdba, C1 and C2, R to VCM and the servo resistor RDC from W to X."""
    devices = Devices(kit)
    design = design or sizing.design_target(devices.kit.name)
    passive = design.passives
    core = core or vdba(kit, design.devices)
    module = _module(name, GYRATOR_PORTS, ("p", "z", "w"))
    X, VCM, IBIAS, EN, FS, VDD, VSS = (getattr(module, port) for port in GYRATOR_PORTS)
    p, z, w = module.p, module.z, module.w

    module.vdba = core(P=p, N=X, Z=z, W=w, IBIAS=IBIAS, EN=EN, FS=FS, VDD=VDD, VSS=VSS)
    # fast start: X and W held at VCM, so that the follower sets Z. The switch at X is long, so that
    # the charge that X gives up at an enable reaches VCM over tens of nanoseconds.
    module.mnxs = devices.nmos(design.devices["slow_clamp"])(d=X, g=FS, s=VCM, b=VSS)
    module.mnws = devices.nmos(design.devices["clamp"])(d=w, g=FS, s=VCM, b=VSS)
    # top plates on the high-impedance nodes, bottom plates on W and X
    _capacitors(module, devices, design, "c1", passive.c1_units, p, w)
    _capacitors(module, devices, design, "c2", passive.c2_units, z, X)
    _chain(module, devices, "r", passive.res_width, passive.unit_length, passive.r_units, p, VCM, VSS)
    _chain(module, devices, "rdc", passive.res_width, passive.rdc_length, passive.rdc_segments, w, X, VSS)
    return module


def cgm_bias(kit, design=None, name="cgm_bias"):
    """PMOS beta multiplier of K = 4 with start-up and power-down; IBIAS sources the pair's current."""
    devices = Devices(kit)
    design = design or sizing.design_target(devices.kit.name)
    size = design.devices
    passive = design.passives
    module = _module(name, BIAS_PORTS, ("a", "b", "s", "sp", "rb", "enb", "t", "u", "uu", "fsb", "nd", "su", "sf"))
    IBIAS, FS, EN, VDD, VSS = (getattr(module, port) for port in BIAS_PORTS)
    a, b, s, sp, rb, enb = module.a, module.b, module.s, module.sp, module.rb, module.enb
    t, u, uu, fsb, nd, su, sf = (getattr(module, net) for net in ("t", "u", "uu", "fsb", "nd", "su", "sf"))

    def nmos(label, key, d, g, s, bulk=VSS):
        setattr(module, label, devices.nmos(size[key])(d=d, g=g, s=s, b=bulk))

    def pmos(label, key, d, g, s, bulk=VDD):
        setattr(module, label, devices.pmos(size[key])(d=d, g=g, s=s, b=bulk))

    # reference at the pair's density, the degenerated side K times wider in a well of its own
    for unit in range(sizing.PAIR_UNITS):
        pmos(f"mpr1_{unit}", "pair", a, a, VDD)
    for unit in range(sizing.PAIR_UNITS * sizing.BIAS_K):
        pmos(f"mpr2_{unit}", "pair", b, a, rb, rb)
    strings = sizing.RB_STRINGS[devices.kit.name]
    for string in range(strings):
        label = f"rb{string}" if strings > 1 else "rb"
        _chain(module, devices, label, passive.res_width, passive.unit_length, passive.rb_units * strings, VDD, rb, VSS)
    for unit in range(sizing.MIRROR_UNITS):
        nmos(f"mnr1_{unit}", "mnr", a, b, VSS)
        nmos(f"mnr2_{unit}", "mnr", b, b, VSS)

    # output into the vdba's IBIAS
    for unit in range(sizing.PAIR_UNITS):
        pmos(f"mpo_{unit}", "pair", IBIAS, a, VDD)

    # start-up: s stays high while b carries no current, and msi then pulls a down into b. The
    # pull-up's gate on b starves it once the loop runs, so msn holds s low at -40 C as well.
    pmos("mspe", "pswitch", sp, enb, VDD)
    pmos("msp", "msp", s, b, sp)
    nmos("msn", "msn", s, b, VSS)
    nmos("msi", "msi", a, s, b)

    # power-down holds the zero-current state
    pmos("mpinv", "pinv", enb, EN, VDD)
    nmos("mninv", "ninv", enb, EN, VSS)
    pmos("mpsw_a", "pswitch", a, EN, VDD)
    nmos("mnsw_b", "nswitch", b, enb, VSS)
    nmos("mnsw_s", "nswitch", s, enb, VSS)

    # fast-start timer: a copy of the bias current charges the capacitor at t, and FS falls when the
    # starved inverter mtn/mtu trips. t goes on to VDD, where mts opens the pull-up, so the inverter
    # draws nothing afterwards and u needs no latch that power-up could leave set. The capacitor
    # is a MIM to VSS: a MOS capacitor to VDD carried the supply's ramp into t when EN is tied
    # high, and on SG13G2 its gate leaked about 20 nA in power-down.
    pmos("mtc", "mtc", t, a, VDD)
    module.ctk = devices.capacitor(size["ctk"].w)(p=t, n=VSS)
    nmos("mtr", "nswitch", t, enb, VSS)
    pmos("mtu", "pair", uu, a, VDD)
    pmos("mts", "pswitch", u, t, uu)
    nmos("mtn", "mtn", u, t, VSS)
    pmos("mtp", "pswitch", u, EN, VDD)
    # u and fsb pass their thresholds slowly, so the pull-ups that they gate are starved by bias copies
    pmos("mnap", "pinv", fsb, EN, VDD)
    pmos("mfss", "pair", su, a, VDD)
    pmos("mnbp", "pinv", fsb, u, su)
    nmos("mnan", "ninv", fsb, EN, nd)
    nmos("mnbn", "ninv", nd, u, VSS)
    pmos("mfsi", "pair", sf, a, VDD)
    pmos("mfsp", "pinv", FS, fsb, sf)
    nmos("mfsn", "ninv", FS, fsb, VSS)
    return module


def gyrator_bpf(kit, design=None, name="gyrator_bpf"):
    """The bandpass: IN through CC and RF to X, CF from X to VSS, and the bias."""
    devices = Devices(kit)
    design = design or sizing.design_target(devices.kit.name)
    passive = design.passives
    module = _module(name, BPF_PORTS, ("m", "ibias", "fs"))
    IN, OUT, VCM, EN, VDD, VSS = (getattr(module, port) for port in BPF_PORTS)
    m, ibias, fs = module.m, module.ibias, module.fs

    module.gyrator = gyrator(kit, design)(X=OUT, VCM=VCM, IBIAS=ibias, EN=EN, FS=fs, VDD=VDD, VSS=VSS)
    module.bias = cgm_bias(kit, design)(IBIAS=ibias, FS=fs, EN=EN, VDD=VDD, VSS=VSS)
    _capacitors(module, devices, design, "cf", passive.cf_units, OUT, VSS)
    _capacitors(module, devices, design, "cc", passive.cc_units, m, IN)
    _chain(module, devices, "rf", passive.res_width, passive.unit_length, passive.rf_units, m, OUT, VSS)
    # fast start: CC charges to IN's DC through this switch, not through RF
    module.mnms = devices.nmos(design.devices["slow_clamp"])(d=m, g=fs, s=VCM, b=VSS)
    return module
