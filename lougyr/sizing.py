"""Sizes of the filter from a target f0, Q, capacitor budget and supply, for one kit."""

import dataclasses
import functools
import math

from . import equations, gmid, kits

PAIR_UNITS = 4  # unit devices a side, in one common-centroid row
PAIR_LENGTH = 2.0  # um, both kits
BRANCH_RATIO = 1.0 / 1.7  # folded branch over pair current
CORNER = 10.0  # f0 over the corner of RF and CC
SUPPLY_BUDGET = 30e-6  # A, the filter with its bias, in the fast-start window too
SUPPLY_RANGE = 0.1  # the supply may lie this fraction either side of the kit's nominal
RATIO_TOLERANCE = 0.01  # gm R within this of its target after rounding RB to units
RATIO_UNITS = 100  # most unit resistors in R

# On SG13G2 the nfet's output conductance moves the vbp branch by 20% between the diode's Vds
# and its own, so that branch is cascoded. On SKY130 both already sit near 0.65 V.
VBP_CASCODE = {"sky130": False, "sg13g2": True}
BOOSTED = {"sky130": False, "sg13g2": True}
BOOSTER = 1.0 / 3.0  # booster tail over IBIAS
BOOTSTRAP = 1.0 / 3.0  # bootstrap follower over IBIAS


class SizingError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Size:
    w: float
    l: float
    fingers: int = 0  # 0: as the generator splits it


@dataclasses.dataclass(frozen=True)
class Family:
    """Inversion levels and fixed devices of one kit's vdba.

    Every mirror and sink of one type runs at the density that the kit's table gives at its gm/ID,
    so that a width is the device's current over that density.
    """
    length: float  # um, mirrors and sinks
    nmos_gm_id: float  # S/A
    pmos_gm_id: float
    pair_gm_id: float
    follower: float  # A, flipped voltage follower at the design target, for rout below 1% of R
    fast_start: float  # A, replica and drive in the fast-start window at the design target
    fixed: dict  # devices not sized from the tables
    override: dict = dataclasses.field(default_factory=dict)
    branch_ratio: float = BRANCH_RATIO
    unit_fingers: tuple = ()  # (nmos, pmos) equal fingers a device carrying IBIAS, or none


FAMILIES = {
    "sky130": Family(
        length=2.0, nmos_gm_id=17.5, pmos_gm_id=13.0, pair_gm_id=13.5, follower=4e-6, fast_start=8e-6,
        fixed={"mnf1": Size(8, 1), "mnf2": Size(4, 2), "mnls": Size(4, 1), "mncc": Size(4, 3.5),
               "mnbc": Size(0.5, 8), "mpbc": Size(0.75, 8),
               "nswitch": Size(1, 0.15), "pswitch": Size(1, 0.15), "ninv": Size(1, 0.15), "pinv": Size(1, 0.15),
               "mnfs": Size(4, 0.15)}),
    "sg13g2": Family(
        length=4.0, nmos_gm_id=14.5, pmos_gm_id=15.0, pair_gm_id=12.0, follower=6e-6, fast_start=6e-6,
        fixed={"mnf1": Size(30, 1), "mnf2": Size(4, 1), "mnls": Size(0.45, 8), "mncc": Size(3, 3), "mpbc": Size(0.4, 3.65),
               "nswitch": Size(1, 0.13), "pswitch": Size(1, 0.13), "ninv": Size(1, 0.13), "pinv": Size(1, 0.13),
               "mnfs": Size(4, 0.13)},
        branch_ratio=0.5, unit_fingers=(2, 3),
        override={"mnc": Size(8, 1), "mpm": Size(1.0, 4), "mpc": Size(8, 2), "mpf": Size(30, 2),
                  "mnbx": Size(4, 8), "mba": Size(0.5, 2), "mbb": Size(0.6, 2), "mbm": Size(0.3, 4), "mbk": Size(1, 2), "mbs": Size(1.5, 1),
                  "mnfc": Size(48, 1)}),
}

# The fixed sizes were set with 1 uA in each folded branch and the family's follower current. A
# fixed device that carries either keeps its density, so its width follows the current and its
# Vgs stays where the headroom chain put it.
FIRST_BRANCH = 1.0e-6  # A
CARRIES = {"mnbc": "branch", "mpbc": "branch", "mnls": "branch", "mnc": "branch", "mpm": "branch", "mpc": "branch",
           "mnbx": "branch", "mnf1": "follower", "mnf2": "follower", "mnfc": "follower", "mpf": "follower"}

# design target: the plan's parasitic estimates stand until the gyrator is extracted
DESIGN_TARGET = {"f0": 1e6, "q": 2.0, "c1": 5e-12, "cf": 2e-12, "cz": 0.2e-12, "cp": 0.1e-12, "cx": 0.0, "rdc": 2e6}
DESIGN_GM = equations.gm_for_f0(DESIGN_TARGET["f0"], DESIGN_TARGET["c1"], DESIGN_TARGET["cf"])


@dataclasses.dataclass(frozen=True)
class Target:
    kit: str
    f0: float  # Hz
    q: float
    c1: float  # F
    cf: float  # F, all capacitance at X
    supply: float  # V
    cz: float = 0.0  # F, parasitic at Z
    cp: float = 0.0  # F, parasitic at P
    cx: float = 0.0  # F, parasitic at X
    rdc: float = 2e6  # Ohm


@dataclasses.dataclass(frozen=True)
class Design:
    target: Target
    gm: float  # S
    g: float  # S
    r: float  # Ohm
    inductance: float  # H
    c1: float
    c2: float
    cf: float  # F, drawn
    cz_effective: float  # F, taken from CF for Cz, Cp, CC and RDC
    rf: float  # Ohm
    rf_plain: float  # Ohm, RF for the target Q without parasitics
    cc: float  # F
    rdc: float
    model: tuple  # (f0, q) of the sized tank in the model
    plain: tuple  # (f0, q) with CF and RF of the plain equations
    series: float  # Ohm, residual series resistance
    a0_error_per_1000: float  # fraction of L lost at f0/10 for A0 = 1000
    rdc_error: float  # fraction of L lost at f0/10 to RDC
    ibias: float  # A, pair current a side and current into IBIAS
    branch: float  # A
    follower: float  # A
    vdba_current: float  # A
    bias_current: float  # A, the two branches of the reference
    fast_start_current: float  # A, during the window only
    supply_current: float  # A, steady
    window_current: float  # A, in the fast-start window
    pair_gm_id: float
    devices: dict

    @property
    def kit(self):
        return self.target.kit


def _capacitor_floor(kit, name, value):
    if value < kit.cap_least:
        raise SizingError(f"{name} = {value * 1e15:.3g} fF is below the smallest {kit.cap} of the kit "
                          f"({kit.cap_least * 1e15:.3g} fF)")


def check_target(target):
    kit = kits.kit(target.kit)
    kit.check_installed()
    for name in ("f0", "q", "c1", "cf", "supply", "rdc"):
        value = getattr(target, name)
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise SizingError(f"{name} must be a positive number, not {value}")
    for name in ("cz", "cp", "cx"):
        value = getattr(target, name)
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
            raise SizingError(f"{name} must be zero or positive, not {value}")
    low, high = kit.vdd * (1 - SUPPLY_RANGE), kit.vdd * (1 + SUPPLY_RANGE)
    if not low <= target.supply <= high:
        raise SizingError(f"a supply of {target.supply:g} V is outside {low:.3g} to {high:.3g} V, "
                          f"the range of the kit's {kit.vdd:g} V devices")
    _capacitor_floor(kit, "C1", target.c1)
    _capacitor_floor(kit, "CF", target.cf)
    return kit


def vdba_devices(kit_name, ibias, follower, tables):
    """Sizes of every vdba device in um for the pair current ibias and the follower current in A."""
    family = FAMILIES[kit_name]
    nmos, pmos = tables
    density_n = nmos.density(family.length, family.nmos_gm_id) * 1e6  # uA/um
    density_p = pmos.density(family.length, family.pmos_gm_id) * 1e6
    branch = ibias * family.branch_ratio
    width = lambda current, density: round(current * 1e6 / density, 2)

    def mirror(current, density, units):
        if not units:
            return Size(width(current, density), family.length)
        # mirrors of equal fingers, because the kit's current per width depends on the finger's width
        finger = width(ibias / units, density)
        count = max(1, round(current * units / ibias))
        return Size(round(count * finger, 2), family.length, count)

    n = lambda current: mirror(current, density_n, family.unit_fingers and family.unit_fingers[0])
    p = lambda current: mirror(current, density_p, family.unit_fingers and family.unit_fingers[1])
    cascode = family.length / 2
    pair = pmos.density(PAIR_LENGTH, family.pair_gm_id) * 1e6
    devices = {
        # bias from IBIAS
        "mnb": n(ibias), "mnb2": n(ibias), "mpb": p(ibias), "mpbn": p(branch), "mnb3": n(branch),
        # input pair, one unit a side
        "pair": Size(width(ibias / PAIR_UNITS, pair), PAIR_LENGTH),
        # folded cascode
        "mpt": p(2 * ibias), "mn": n(ibias + branch), "mnc": Size(n(branch).w, cascode),
        "mpm": p(branch), "mpc": Size(p(branch).w, cascode),
        # buffer
        "mpf": p(follower),
    }
    if BOOSTED[kit_name]:
        # the boosters' tails and the bootstrap follower's source replace the nfet cascode's gate branch
        del devices["mpbn"]
        devices |= {"mbt": p(ibias * BOOSTER), "mbsi": p(ibias * BOOTSTRAP)}
    scale = {"branch": branch / FIRST_BRANCH, "follower": follower / family.follower}
    for key, size in (family.fixed | family.override).items():
        factor = scale[CARRIES[key]] if key in CARRIES else 1.0
        devices[key] = Size(round(size.w * factor, 2), size.l)
    return devices


def rb_units(gm_rb, target=1.0, tolerance=RATIO_TOLERANCE, most=RATIO_UNITS):
    """(units in R, units in RB, gm R) with the fewest units in R that put gm R within tolerance of target.

    gm_rb is the input pair's gm times RB, simulated with the bias cell at tt and 27 C. The pair
    copies the reference's density, so gm scales as 1/RB and gm R = gm_rb R/RB.
    """
    for name, value in (("gm RB", gm_rb), ("the target gm R", target)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and 0.2 <= value <= 5):
            raise SizingError(f"{name} = {value} is outside 0.2 to 5")
    for r_units in range(1, most + 1):
        rb = max(1, round(gm_rb * r_units / target))
        found = gm_rb * r_units / rb
        if abs(found / target - 1) <= tolerance:
            return r_units, rb, found
    raise SizingError(f"no RB of at most {most} units in R puts gm R within {tolerance:.0%} of {target:g}")


def currents(kit_name, gm):
    """Branch and supply currents in A for a pair gm in S."""
    family = FAMILIES[kit_name]
    ibias = gm / family.pair_gm_id
    branch = ibias * family.branch_ratio
    follower = family.follower * math.sqrt(gm / DESIGN_GM)
    # from VDD: IBIAS, its mirror, two bias branches, tail, two folded branches, follower, level shifter
    vdba = 2 * ibias + 2 * branch + 2 * ibias + 2 * branch + follower + branch
    if BOOSTED[kit_name]:
        # the boosters replace the nfet cascode gate's branch
        vdba += 2 * ibias * BOOSTER + ibias * BOOTSTRAP - branch
    bias = 2 * ibias
    fast_start = family.fast_start * follower / family.follower
    return {"ibias": ibias, "branch": branch, "follower": follower, "vdba": vdba, "bias": bias,
            "fast_start": fast_start, "supply": vdba + bias, "window": vdba + bias + fast_start}


def _model(target, gm, c2, cf, rf, cc):
    return equations.Tank(gm=gm, g=gm, c1=target.c1, c2=c2, cf=cf, rf=rf, cc=cc, rdc=target.rdc,
                          cz=target.cz, cp=target.cp)


def size(target, table_folder=None):
    """The Design of one kit for a Target."""
    kit = check_target(target)
    family = FAMILIES[kit.name]
    folder = {} if table_folder is None else {"folder": table_folder}
    tables = (gmid.load(kit.name, "nmos", **folder), gmid.load(kit.name, "pmos", **folder))

    # gyrator and tank
    gm = equations.gm_for_f0(target.f0, target.c1, target.cf)
    inductance = equations.inductance(target.c1, gm, gm)
    c2 = target.c1  # C2 = gm C1 / G
    rf_plain = equations.rf_for_q(target.q, target.cf, inductance)
    cc = CORNER / (2 * math.pi * rf_plain * target.f0)
    tank = _model(target, gm, c2, target.cf - target.cx, rf_plain, cc)
    plain = tank.centre()
    for _ in range(equations.COMPENSATION_STEPS):
        # CC follows RF, so that its corner stays at f0/10
        tank = equations.compensate(tank, target.f0, target.q)
        cc = CORNER / (2 * math.pi * tank.rf * target.f0)
        if abs(cc / tank.cc - 1) < equations.COMPENSATED:
            break
        tank = dataclasses.replace(tank, cc=cc)
    else:
        raise SizingError("CC and RF did not settle together")
    _capacitor_floor(kit, "the drawn CF", tank.cf)
    _capacitor_floor(kit, "CC", tank.cc)

    found = currents(kit.name, gm)
    if found["window"] > SUPPLY_BUDGET:
        raise SizingError(f"the filter would draw {found['window'] * 1e6:.1f} uA in the fast-start window "
                          f"({found['supply'] * 1e6:.1f} uA steady), over the {SUPPLY_BUDGET * 1e6:.0f} uA budget")

    frequency = target.f0 / 10
    return Design(
        target=target, gm=gm, g=gm, r=1 / gm, inductance=inductance, c1=target.c1, c2=c2,
        cf=tank.cf, cz_effective=target.cf - target.cx - tank.cf, rf=tank.rf, rf_plain=rf_plain, cc=tank.cc,
        rdc=target.rdc, model=tank.centre(), plain=plain,
        series=equations.series_resistance(gm, gm, target.c1, c2),
        a0_error_per_1000=equations.a0_error(target.f0, frequency, target.cf, c2, 1000),
        rdc_error=equations.rdc_error(frequency, c2, target.rdc),
        ibias=found["ibias"], branch=found["branch"], follower=found["follower"], vdba_current=found["vdba"],
        bias_current=found["bias"], fast_start_current=found["fast_start"], supply_current=found["supply"],
        window_current=found["window"], pair_gm_id=family.pair_gm_id,
        devices=vdba_devices(kit.name, found["ibias"], found["follower"], tables))


def design_target_for(kit_name):
    return Target(kit=kit_name, supply=kits.kit(kit_name).vdd, **DESIGN_TARGET)


@functools.lru_cache(maxsize=None)
def design_target(kit_name):
    """The Design of the project's design target on one kit, which the generators and benches use."""
    return size(design_target_for(kit_name))
