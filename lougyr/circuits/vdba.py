"""Voltage differencing buffered amplifier: Iz = gm (Vp - Vn) into Z, and W copies Z."""

from .. import sizing
from ..devices import Devices
from ..hdl import h

PORTS = ("P", "N", "Z", "W", "IBIAS", "EN", "FS", "VDD", "VSS")
NETS = ("vbn", "vbp", "b2", "vbnc", "vbpc", "tail", "f1", "f2", "d1", "k1", "k2", "x1", "g2", "foot", "enb", "fsb", "xb", "yb")
BOOSTER_NETS = ("vg1", "vg2", "t1", "t2", "m1", "m2", "fd", "bs")


def vdba(kit, sizes=None, name="vdba"):
    """The vdba cell of one kit, as an Hdl21 module."""
    devices = Devices(kit)
    size = sizes or sizing.design_target(devices.kit.name).devices
    module = h.Module(name=name)
    for port in PORTS:
        setattr(module, port, h.Port(name=port))
    cascoded = sizing.VBP_CASCODE[devices.kit.name]
    boosted = sizing.BOOSTED[devices.kit.name]
    for net in NETS:
        if (cascoded or net not in ("vbn", "b2")) and not (boosted and net == "vbnc") and (net not in ("xb", "yb") or "mpfb" in size):
            setattr(module, net, h.Signal(name=net))
    if boosted:
        for net in BOOSTER_NETS:
            setattr(module, net, h.Signal(name=net))
    net = lambda label: getattr(module, label)
    P, N, Z, W, IBIAS, EN, FS, VDD, VSS = (net(port) for port in PORTS)
    vbn, vbp, b2, vbnc, vbpc, tail, f1, f2, d1, k1, k2, x1, g2, foot, enb, fsb, xb, yb = (getattr(module, label, None) for label in NETS)

    def nmos(label, key, d, g, s, b=VSS):
        setattr(module, label, devices.nmos(size[key])(d=d, g=g, s=s, b=b))

    def pmos(label, key, d, g, s, b=VDD):
        setattr(module, label, devices.pmos(size[key])(d=d, g=g, s=s, b=b))

    # bias from the current into IBIAS
    if cascoded:
        # the stacked diode gives the cascode gate of the vbp branch without a loop through vbp
        nmos("mnbx", "mnbx", IBIAS, IBIAS, vbn)
        nmos("mnb2", "mnb2", b2, vbn, VSS)
        nmos("mnb2c", "mnbx", vbp, IBIAS, b2)
    else:
        vbn = IBIAS
        nmos("mnb2", "mnb2", vbp, vbn, VSS)
    nmos("mnb", "mnb", vbn, vbn, VSS)
    pmos("mpb", "mpb", vbp, vbp, VDD)
    if not boosted:
        pmos("mpbn", "mpbn", vbnc, vbp, VDD)
        nmos("mnbc", "mnbc", vbnc, vbnc, VSS)
    pmos("mpbc", "mpbc", vbpc, vbpc, VDD)
    nmos("mnb3", "mnb3", vbpc, vbn, VSS)

    # input pair, common centroid, in a well of its own tied to the tail
    pmos("mpt", "mpt", tail, vbp, VDD)
    for unit in range(sizing.PAIR_UNITS):
        pmos(f"mp1_{unit}", "pair", f1, P, tail, tail)
        pmos(f"mp2_{unit}", "pair", f2, N, tail, tail)
    pmos("mpd_0", "pair", tail, tail, tail, tail)
    pmos("mpd_1", "pair", tail, tail, tail, tail)

    # folded cascode with a cascoded mirror on top
    nmos("mn1", "mn", f1, vbn, VSS)
    nmos("mn2", "mn", f2, vbn, VSS)
    if boosted:
        # regulated cascodes: each booster holds its folded node at vbn, the sinks' own gate
        vg1, vg2, t1, t2, m1, m2 = (net(label) for label in BOOSTER_NETS[:6])
        for side, fold, gate, tail_b, mirror in ((1, f1, vg1, t1, m1), (2, f2, vg2, t2, m2)):
            pmos(f"mpbt{side}", "mbt", tail_b, vbp, VDD)
            pmos(f"mpba{side}", "mba", gate, fold, tail_b)
            pmos(f"mpbb{side}", "mbb", mirror, vbn, tail_b)
            nmos(f"mnbd{side}", "mbm", mirror, mirror, VSS)
            nmos(f"mnbo{side}", "mbm", gate, mirror, VSS)
            # the cascode's own gate capacitance is bootstrapped by its source, so the booster's pole needs a capacitor
            pmos(f"mpbk{side}", "mbk", VDD, gate, VDD)
        nmos("mnc1", "mnc", d1, vg1, f1)
        nmos("mnc2", "mnc", Z, vg2, f2)
    else:
        nmos("mnc1", "mnc", d1, vbnc, f1)
        nmos("mnc2", "mnc", Z, vbnc, f2)
    pmos("mpm1", "mpm", k1, d1, VDD)
    pmos("mpm2", "mpm", k2, d1, VDD)
    pmos("mpc1", "mpc", d1, vbpc, k1)
    pmos("mpc2", "mpc", Z, vbpc, k2)

    # flipped voltage follower, follower in an isolated p-well tied to W;
    # a level shifter before the shunt gate keeps the follower saturated
    pmos("mpf", "mpf", x1, vbp, VDD)
    if boosted:
        # the follower's drain rides on W through a pfet follower and a cascode, so its Vds stays put
        fd, bs = net("fd"), net("bs")
        nmos("mnf1", "mnf1", fd, Z, W, W)
        nmos("mnfc", "mnfc", x1, bs, fd, W)
        pmos("mpbs", "mbs", VSS, W, bs, bs)
        pmos("mpbsi", "mbsi", bs, vbp, VDD)
    else:
        nmos("mnf1", "mnf1", x1, Z, W, W)
    nmos("mnf2", "mnf2", W, g2, foot)
    nmos("mnls", "mnls", VDD, x1, g2)
    nmos("mnlsb", "mnb3", g2, vbn, VSS)
    # the follower's loop rings near 80 MHz with only its own capacitance at x1
    nmos("mncc", "mncc", VSS, x1, VSS)
    nmos("mnfs", "mnfs", foot, EN, VSS)

    # fast start: the follower, its source held at VCM outside, becomes the diode that sets Z
    pmos("mpfsi", "pinv", fsb, FS, VDD)
    nmos("mnfsi", "ninv", fsb, FS, VSS)
    nmos("mnzs", "zswitch_n", Z, FS, x1)
    pmos("mpzs", "zswitch_p", Z, fsb, x1)
    if "mpfb" in size:
        # a second diode at the follower's density takes the boost while Z slews
        # the switch sits on the supply side, so that the idle source conducts no leakage of its own
        yb = net("yb")
        pmos("mpfbs", "boost_switch", yb, fsb, VDD)
        pmos("mpfb", "mpfb", xb, vbp, yb)
        nmos("mnf1b", "mnf1b", xb, xb, W, W)
        nmos("mnxb", "zswitch_n", x1, FS, xb)
        pmos("mpxb", "zswitch_p", x1, fsb, xb)

    # power-down opens the currents only
    pmos("mpinv", "pinv", enb, EN, VDD)
    nmos("mninv", "ninv", enb, EN, VSS)
    nmos("mnsw_vbn", "nswitch", vbn, enb, VSS)
    if boosted:
        nmos("mnsw_vg1", "nswitch", net("vg1"), enb, VSS)
        nmos("mnsw_vg2", "nswitch", net("vg2"), enb, VSS)
    else:
        nmos("mnsw_vbnc", "nswitch", vbnc, enb, VSS)
    pmos("mpsw_vbp", "pswitch", vbp, EN, VDD)
    pmos("mpsw_vbpc", "pswitch", vbpc, EN, VDD)
    return module
