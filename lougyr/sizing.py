"""Sizes of the filter from a target f0, Q, capacitor budget and supply, for one kit."""

import dataclasses
import functools
import hashlib
import json
import math
from pathlib import Path

from . import equations, kits, table
from .kits import Size

PAIR_UNITS = 4  # unit devices a side, in one common-centroid row
PAIR_LENGTH = 2.0  # um, both kits
BRANCH_RATIO = 1.0 / 1.7  # folded branch over pair current
CORNER = 10.0  # f0 over the corner of RF and CC
SUPPLY_BUDGET = 30e-6  # A, the filter with its bias, in the fast-start window too, at 85 C
SUPPLY_RANGE = 0.1  # the supply may lie this fraction either side of the kit's nominal
RATIO_TOLERANCE = 0.01  # gm R within this of its target after rounding RB to units
RATIO_UNITS = 100  # most unit resistors in R
L_TOLERANCE = 0.5  # %, L error that the rounding of RB to R may cost at the centring's lever
RF_TOLERANCE = 0.005  # RF within this of its value after rounding to units

BIAS_K = 4  # degenerated reference device over the plain one
MIRROR_UNITS = 2  # units a side of the reference's nfet mirror, crossed in two rows
FIRST_IBIAS = 1.5e-6  # A, where the reference mirror's fixed size was set
# parallel strings of RB; on SKY130 they give RB four times R's area, for its share of the gm spread
RB_STRINGS = {"sky130": 2, "sg13g2": 1}

# passives
CAP_UNIT = 0.5e-12  # F, unit of C1, C2, CF and CC
RES_WIDTH = {"sky130": 0.69, "sg13g2": 0.5}  # um, unit of R, RB, RF and RDC
RDC_RANGE = (2e6, 10e6)  # Ohm
RDC_STEP = 0.1e6  # Ohm
RDC_SEGMENT = 200.0  # um, longest strip of RDC
RATIO_START = 0.975  # gm R where the linear model puts the L error's zero, before the first centring

# targets that the centring lands, (least, greatest) of each
TARGET_RANGE = {"f0": (0.5e6, 2e6), "q": (1.0, 4.0), "c1": (2e-12, 10e-12), "cf": (1e-12, 5e-12)}
TARGET_UNITS = {"f0": (1e6, "MHz"), "q": (1, ""), "c1": (1e-12, "pF"), "cf": (1e-12, "pF")}
READY_LIMIT = 10e-6  # s, after enable
L_ERROR_LIMIT = 10.0  # %, the inductance_error row
FAST_START_REACH = 1.001  # C2/gm and CC/C2 over the design target's, where the enable bench has run
RING_UP = math.log(100) / math.pi  # Q/f0 times this is the tank's ring-up to 1%, ln(100) 2Q/w0
STALE = 0.002  # relative, of the sized bias current against the one a centring was found at
CX_PER_C1 = 0.057e-12 / 5e-12  # C2's bottom plate at X, over C2

# area estimate for the choice of RDC, against the specification's area row
AREA_LIMIT = 30000.0  # um2
ACTIVE_AREA = 4000.0  # um2, vdba (3116 um2 drawn on SKY130) and bias
CAP_FILL = 1.25  # drawn area over plate area
RES_SPACE = {"sky130": 1.2, "sg13g2": 0.6}  # um beside each strip

CENTRE_FOLDER = Path(__file__).parent / "tables"

# On SG13G2 the nfet's output conductance moves the vbp branch by 20% between the diode's Vds
# and its own, so that branch is cascoded. On SKY130 both already sit near 0.65 V.
VBP_CASCODE = {"sky130": False, "sg13g2": True}
BOOSTED = {"sky130": False, "sg13g2": True}
LEAST_WIDTH = {"sky130": 0.42, "sg13g2": 0.15}  # um, narrowest device of the models' bins
BOOSTER = 1.0 / 3.0  # booster tail over IBIAS
BOOTSTRAP = 1.0 / 3.0  # bootstrap follower over IBIAS


class SizingError(ValueError):
    pass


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
    boost: float  # follower current added while the fast start slews Z, as a fraction of the follower's
    fixed: dict  # devices not sized from the tables
    override: dict = dataclasses.field(default_factory=dict)
    branch_ratio: float = BRANCH_RATIO
    unit_fingers: tuple = ()  # (nmos, pmos) equal fingers a device carrying IBIAS, or none


# SKY130's reference mirror (mnr) runs at a low gm/ID, 20 um long, because its threshold mismatch
# reaches the pair's gm about twice over through the bias loop.
FAMILIES = {
    "sky130": Family(
        length=2.0, nmos_gm_id=17.5, pmos_gm_id=13.0, pair_gm_id=13.5, follower=4e-6, boost=0.5,
        fixed={"mnf1": Size(8, 1), "mnf2": Size(4, 2), "mnls": Size(4, 1), "mncc": Size(4, 3.5), "mnr": Size(1.5, 20),
               "mnbc": Size(0.5, 8), "mpbc": Size(1.05, 8),
               "nswitch": Size(1, 0.15), "pswitch": Size(1, 0.15), "ninv": Size(1, 0.15), "pinv": Size(1, 0.15),
               "mnfs": Size(4, 0.15), "msp": Size(0.42, 2), "msn": Size(0.42, 2), "msi": Size(4, 1),
               "zswitch_n": Size(2, 0.15), "zswitch_p": Size(2, 0.15), "clamp": Size(1, 0.15), "slow_clamp": Size(1, 0.5), "boost_switch": Size(1, 0.5),
               "mtc": Size(1.62, 8), "ctk": Size(14, 14), "mtn": Size(1, 1)}),
    "sg13g2": Family(
        length=4.0, nmos_gm_id=14.5, pmos_gm_id=15.0, pair_gm_id=12.0, follower=6e-6, boost=0.0,
        fixed={"mnf1": Size(33, 1), "mnf2": Size(4, 1), "mnls": Size(0.5, 8), "mncc": Size(3, 3), "mpbc": Size(0.4, 3.72),
               "nswitch": Size(1, 0.13), "pswitch": Size(1, 0.13), "ninv": Size(1, 0.13), "pinv": Size(1, 0.13),
               "mnfs": Size(4, 0.13), "msp": Size(0.15, 20), "msn": Size(4, 1), "msi": Size(1, 1),
               "zswitch_n": Size(1, 0.13), "zswitch_p": Size(1, 0.13), "clamp": Size(1, 0.13), "slow_clamp": Size(1, 0.5),
               "mtc": Size(1.0, 32), "ctk": Size(9.5, 9.5), "mtn": Size(0.15, 4)},
        branch_ratio=0.5, unit_fingers=(2, 3),
        override={"mnc": Size(8, 1), "mpm": Size(1.05, 4), "mpc": Size(8, 2), "mpf": Size(30, 2),
                  "mnbx": Size(4, 8), "mba": Size(0.5, 2), "mbb": Size(0.7, 2), "mbm": Size(0.3, 4), "mbk": Size(1.1, 2), "mbs": Size(1.5, 1),
                  "mnfc": Size(48, 1)}),
}

# The fixed sizes were set with 1 uA in each folded branch and the family's follower current. A
# fixed device that carries either keeps its density, so its width follows the current and its
# Vgs stays where the headroom chain put it.
FIRST_BRANCH = 1.0e-6  # A
CARRIES = {"mnr": "ibias", "mnbc": "branch", "mpbc": "branch", "mnls": "branch", "mnc": "branch", "mpm": "branch", "mpc": "branch",
           "mnbx": "branch", "mnf1": "follower", "mpfb": "follower", "mnf2": "follower", "mnfc": "follower", "mpf": "follower"}

# The model's vdba is ideal, so the tank model also carries the vdba's own capacitance at Z and P, which
# the schematic holds already; the trims take up the rest of the difference.
DEVICE_CZ, DEVICE_CP = 0.2e-12, 0.1e-12  # F

# The target's estimates are what the layout will add to the schematic, which the centring's tank carries
# as capacitors: the 40 fF budget of Z plus 0.9 times P split evenly between them, and C2's bottom plate
# at X. They stand until the gyrator is extracted. RDC is chosen by area.
DESIGN_TARGET = {"f0": 1e6, "q": 2.0, "c1": 5e-12, "cf": 2e-12, "cz": 0.02e-12, "cp": 0.02e-12, "cx": 0.057e-12,
                 "rdc": None}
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
    rdc: float | None = None  # Ohm, or chosen against resistor area


@dataclasses.dataclass(frozen=True)
class Centre:
    """What the centring simulations of one kit found at tt and 27 C (lougyr centre)."""
    cap_unit: float  # F, one unit capacitor
    res_slope: float  # Ohm/um, unit-width resistor
    res_end: float  # Ohm, the same at zero length
    gm_rb: float  # the pair's gm times RB, simulated with the bias
    rho: float  # R over RB where the simulated L error crosses zero, or at the window's edge
    lever: float  # %, change of the simulated L error for a change of gm R by 1
    gm_trim: float  # the simulated bandpass's f0 error, taken back by gm
    rf_trim: float  # and its Q error, taken back by RF
    ibias: float  # A, the pair current that these were found at
    # measured at the design target by lougyr centre, and carried to every other target
    hot_steady: float  # worst steady supply current at 85 C over the sized one
    hot_window: float  # worst settled current in the fast-start window at 85 C over the sized one
    hot_peak: float  # worst 0.2 us peak in the window at 85 C over the sized window current
    window_typical: float  # s, enable to the window's end at tt, 27 C
    window_longest: float  # s, the same at ss, -40 C
    cold_f0: float  # f0 at ss, -40 C over f0 at tt, 27 C
    cold_q: float  # and Q
    slew: float  # s, C2/gm, the time scale of Z's slew in the window
    kick: float  # CC/C2, Z's shift at release per volt left on CC


@dataclasses.dataclass(frozen=True)
class Committed:
    """A committed centring file: its Centre, the Target it was found at and the simulated f0 and Q there."""
    centre: Centre
    target: Target
    f0: float  # Hz, with the parasitic estimates at Z, P and X
    q: float
    f0_bare: float  # Hz, the bare schematic
    q_bare: float
    l_error: float  # %, signed, at f0/10 with the estimates
    design: str  # digest of the Design that the settled step sized
    path: Path


@dataclasses.dataclass(frozen=True)
class Passives:
    cap_side: float  # um, square unit capacitor
    cap_unit: float  # F
    c1_units: int
    c2_units: int
    cf_units: int
    cc_units: int
    res_width: float  # um
    unit_length: float  # um, unit of R, RB and RF
    unit_value: float  # Ohm
    r_units: int
    rb_units: int
    rf_units: int
    rdc_segments: int
    rdc_length: float  # um, each segment
    area: float  # um2, estimate of the filter with its bias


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
    model: tuple  # (f0, q) of the sized tank in the model, before the trims
    gm_trim: float
    rf_trim: float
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
    supply_hot: float  # A, steady at 85 C, from the centring's ratio
    window_hot: float  # A, settled in the window at 85 C
    peak_hot: float  # A, 0.2 us peak in the window at 85 C
    ready_typical: float  # s, after enable at tt, 27 C
    ready_longest: float  # s, at ss, -40 C
    slew_ratio: float  # C2/gm over the design target's
    kick_ratio: float  # CC/C2 over the design target's
    pair_gm_id: float
    rb: float  # Ohm
    gm_r: float  # gm R that the bias is set for
    passives: Passives
    devices: dict

    @property
    def kit(self):
        return self.target.kit


def _capacitor_floor(kit, name, value):
    if value < kit.cap_least:
        raise SizingError(f"{name} = {value * 1e15:.3g} fF is below the smallest {kit.cap} of the kit "
                          f"({kit.cap_least * 1e15:.3g} fF)")


def range_text():
    """The target range in words."""
    names = {"f0": "f0", "q": "Q", "c1": "C1", "cf": "CF"}
    parts = []
    for key, (least, greatest) in TARGET_RANGE.items():
        scale, unit = TARGET_UNITS[key]
        parts.append(f"{names[key]} = {least / scale:g} to {greatest / scale:g}{' ' + unit if unit else ''}")
    return ", ".join(parts[:-1]) + " and " + parts[-1]


def check_target(target):
    kit = kits.kit(target.kit)
    kit.check_installed()
    names = ("f0", "q", "c1", "cf", "supply") + (() if target.rdc is None else ("rdc",))
    for name in names:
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
    for name, (least, greatest) in TARGET_RANGE.items():
        value = getattr(target, name)
        if not least <= value <= greatest:
            scale, unit = TARGET_UNITS[name]
            raise SizingError(f"{name} = {value / scale:.6g} {unit} is outside the tool's range of "
                              f"{least / scale:g} to {greatest / scale:g} {unit}".replace("  ", " "))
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
        # each unit of the reference's nfet mirror, where the family fixes none
        "mnr": n(ibias / MIRROR_UNITS),
    }
    if BOOSTED[kit_name]:
        # the boosters' tails and the bootstrap follower's source replace the nfet cascode's gate branch
        del devices["mpbn"]
        devices |= {"mbt": p(ibias * BOOSTER), "mbsi": p(ibias * BOOTSTRAP)}
    scale = {"branch": branch / FIRST_BRANCH, "follower": follower / family.follower, "ibias": ibias / FIRST_IBIAS}
    for key, size in (family.fixed | family.override).items():
        factor = scale[CARRIES[key]] if key in CARRIES else 1.0
        devices[key] = Size(max(LEAST_WIDTH[kit_name], round(size.w * factor, 2)), size.l)
    if family.boost:
        # a second follower diode at the same density carries the boost, so Z lands where the follower sets it
        devices["mpfb"] = p(follower * family.boost)
        devices["mnf1b"] = Size(round(devices["mnf1"].w * family.boost, 2), devices["mnf1"].l)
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
    # the boost, and the timer's charging source and starved inverter
    fast_start = follower * family.boost + ibias / PAIR_UNITS
    return {"ibias": ibias, "branch": branch, "follower": follower, "vdba": vdba, "bias": bias,
            "fast_start": fast_start, "supply": vdba + bias, "window": vdba + bias + fast_start}


def centre_path(kit_name, folder=None):
    return Path(folder or CENTRE_FOLDER) / f"centre_{kit_name}.json"


def load_centre(kit_name, folder=None):
    """The committed centring of one kit."""
    return load_committed(kit_name, folder).centre


def load_committed(kit_name, folder=None):
    """The committed centring file of one kit, refused where any of it is missing or garbled."""
    path = centre_path(kit_name, folder)
    try:
        found = json.loads(path.read_text())
        centre = Centre(**{field.name: float(found[field.name]) for field in dataclasses.fields(Centre)})
        recorded = found["target"]
        target = Target(kit=kit_name, rdc=None if recorded["rdc"] is None else float(recorded["rdc"]),
                        **{key: float(recorded[key]) for key in ("f0", "q", "c1", "cf", "supply", "cz", "cp", "cx")})
        simulated = [float(found[key]) for key in ("f0", "q", "f0_bare", "q_bare", "l_error")]
        design = found["design"]
        if not isinstance(design, str) or len(design) != 16:
            raise ValueError(f"the design's digest is {design!r}")
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
        raise SizingError(f"{path}: no centring of {kit_name} can be read ({error}); run lougyr centre") from error
    numbers = [(field.name, getattr(centre, field.name)) for field in dataclasses.fields(Centre)]
    numbers += list(zip(("f0", "q", "f0_bare", "q_bare"), simulated))
    for name, value in numbers:
        # a resistor's end may read slightly negative where the fit of two lengths lands near zero
        if not math.isfinite(value) or (value <= 0 and name != "res_end"):
            raise SizingError(f"{path}: {name} = {value} is not a positive number; run lougyr centre")
    if not math.isfinite(simulated[-1]):
        raise SizingError(f"{path}: l_error = {simulated[-1]} is not a number; run lougyr centre")
    return Committed(centre, target, *simulated, design, path)


def digest(design):
    """A digest of every figure of a Design, to nine digits."""
    def rounded(value):
        if isinstance(value, float):
            return float(f"{value:.9g}")
        if isinstance(value, dict):
            return {key: rounded(item) for key, item in value.items()}
        if isinstance(value, (list, tuple)):
            return [rounded(item) for item in value]
        return value
    text = json.dumps(rounded(dataclasses.asdict(design)), sort_keys=True)
    return hashlib.sha256(text.encode()).hexdigest()[:16]


def same_target(one, other):
    """Whether two Targets are equal, their numbers to 1e-9."""
    for field in dataclasses.fields(Target):
        first, second = getattr(one, field.name), getattr(other, field.name)
        if isinstance(first, float) and isinstance(second, float):
            if not math.isclose(first, second, rel_tol=1e-9, abs_tol=1e-24):
                return False
        elif first != second:
            return False
    return True


def cached(target, table_folder=None, folder=None):
    """(Design, Committed) where a committed centring is of this target, or None.

    A file found at another bias current, or for another design, than the target now sizes to is
    stale and refused.
    """
    committed = load_committed(target.kit, folder)
    if not same_target(committed.target, target):
        return None
    design = size(target, table_folder, committed.centre)
    if abs(design.ibias / committed.centre.ibias - 1) > STALE:
        raise SizingError(f"{committed.path} is stale: it was found at a bias current of "
                          f"{committed.centre.ibias * 1e6:.4g} uA, and the target now sizes to {design.ibias * 1e6:.4g} uA; "
                          "run lougyr centre")
    if digest(design) != committed.design:
        raise SizingError(f"{committed.path} is stale: the sizing now gives another design than the one it centred "
                          f"(digest {digest(design)}, not {committed.design}); run lougyr centre")
    return design, committed


def first_centre(kit_name, ibias):
    """A starting point for lougyr centre: the kit's typical passives and the linear model's zero."""
    sheet = {"sky130": 2000.0, "sg13g2": 260.0}[kit_name]
    gm_rb = 0.85
    # the ratios at 85 C and the windows are measured once the loop has settled
    return Centre(cap_unit=CAP_UNIT, res_slope=sheet / RES_WIDTH[kit_name], res_end=0.0, gm_rb=gm_rb,
                  rho=RATIO_START / gm_rb, lever=100.0, gm_trim=1.0, rf_trim=1.0, ibias=ibias,
                  hot_steady=1.0, hot_window=1.0, hot_peak=1.0, window_typical=1e-6, window_longest=1e-6,
                  cold_f0=1.0, cold_q=1.0, slew=1e-6, kick=1.0)


def cap_side(kit):
    """Side in um of the square MIM unit of CAP_UNIT by the kit's typical area and fringe."""
    area, fringe = kit.cap_area, kit.cap_perimeter
    return round((-4 * fringe + math.sqrt(16 * fringe ** 2 + 4 * area * CAP_UNIT)) / (2 * area), 2)


def _length(value, centre):
    length = (value - centre.res_end) / centre.res_slope
    if length <= 0:
        raise SizingError(f"a resistor of {value:.4g} Ohm is shorter than the kit's contacts")
    return round(length, 3)


def _strips(kit_name, lengths):
    return sum(lengths) * (RES_WIDTH[kit_name] + RES_SPACE[kit_name])


def choose_rdc(kit_name, cap_units, cap_side_um, other_resistance, centre):
    """The largest RDC in RDC_RANGE whose estimated filter area stays within AREA_LIMIT, or the range's ceiling.

    RDC costs L at f0/10 and turns gm/G error into L error less as it grows, so it is taken as
    large as the area allows. The area row is a stretch row, so a filter over it even at the floor
    is sized with the largest RDC, and the size report prints its estimate against the row.
    """
    fixed = ACTIVE_AREA + CAP_FILL * cap_units * cap_side_um ** 2 + _strips(kit_name, [other_resistance / centre.res_slope])
    steps = round((RDC_RANGE[1] - RDC_RANGE[0]) / RDC_STEP)
    for step in range(steps, -1, -1):
        rdc = RDC_RANGE[0] + step * RDC_STEP
        if fixed + _strips(kit_name, [rdc / centre.res_slope]) <= AREA_LIMIT:
            return rdc
    # the stretch row is lost at any RDC, so RDC serves the binding inductance row
    return RDC_RANGE[1]


def narrowest(devices, least):
    """The name of the narrowest device under the least width, or None."""
    narrow = {key: size.w for key, size in devices.items() if size.w < least}
    return min(narrow, key=narrow.get) if narrow else None


def _tank(target, gm, ratio, c1, cf, rf, cc, rdc):
    return equations.Tank(gm=gm, g=gm / ratio, c1=c1, c2=c1, cf=cf, rf=rf, cc=cc, rdc=rdc, cz=DEVICE_CZ + target.cz,
                          cp=DEVICE_CP + target.cp)


def size(target, table_folder=None, centre=None):
    """The Design of one kit for a Target, with the centring of lougyr centre (default: the committed one)."""
    kit = check_target(target)
    family = FAMILIES[kit.name]
    folder = {} if table_folder is None else {"folder": table_folder}
    tables = (table.load(kit.name, "nmos", **folder), table.load(kit.name, "pmos", **folder))
    centre = centre or load_centre(kit.name)
    ratio = centre.rho * centre.gm_rb

    # first pass with gm = G, the drawn CF continuous
    gm = equations.gm_for_f0(target.f0, target.c1, target.cf)
    inductance = equations.inductance(target.c1, gm, gm)
    rf_plain = equations.rf_for_q(target.q, target.cf, inductance)
    cc = CORNER / (2 * math.pi * rf_plain * target.f0)
    rdc = target.rdc or RDC_RANGE[0]
    tank = equations.Tank(gm=gm, g=gm, c1=target.c1, c2=target.c1, cf=target.cf - target.cx, rf=rf_plain, cc=cc,
                          rdc=rdc, cz=DEVICE_CZ + target.cz, cp=DEVICE_CP + target.cp)
    plain = tank.centre()
    tank = equations.compensate(tank, target.f0, target.q)
    _capacitor_floor(kit, "the drawn CF", tank.cf)

    # whole unit capacitors; CC no smaller than its corner at f0/10 needs
    side = cap_side(kit)
    unit = centre.cap_unit
    c1_units = max(1, round(target.c1 / CAP_UNIT))
    cf_units = max(1, round(tank.cf / unit))
    cc_units = max(1, math.ceil(CORNER / (2 * math.pi * tank.rf * centre.rf_trim * target.f0) / unit))
    c1 = c1_units * unit
    if target.rdc is None:
        # R, RB and RF as the trims will draw them
        others = centre.gm_rb * (1 + centre.rho) / (gm * centre.gm_trim) + tank.rf * centre.rf_trim
        rdc = choose_rdc(kit.name, 2 * c1_units + cf_units + cc_units, side, others, centre)

    # gm R as whole units of RB and R allow it
    r_units, rb_count, ratio = rb_units(centre.gm_rb, ratio, max(RATIO_TOLERANCE, L_TOLERANCE / centre.lever))

    # gm, G = gm/(gm R) and RF place f0 and Q with the drawn capacitors
    tank = _tank(target, gm, ratio, c1, cf_units * unit, tank.rf, cc_units * unit, rdc)
    try:
        tank = equations.compensate_gm(tank, target.f0, target.q)
    except equations.EquationError as error:
        raise SizingError(f"gm and RF do not place f0 and Q with {cf_units} units in CF ({error})") from error
    model = tank.centre()
    # what the model leaves out of the vdba, as the simulated bandpass at tt and 27 C reads it
    tank = dataclasses.replace(tank, gm=tank.gm * centre.gm_trim, g=tank.g * centre.gm_trim, rf=tank.rf * centre.rf_trim)
    gm = tank.gm

    found = currents(kit.name, gm)
    hot = {"steady": found["supply"] * centre.hot_steady, "window": found["window"] * centre.hot_window}
    if max(hot.values()) > SUPPLY_BUDGET:
        raise SizingError(f"the filter would draw {hot['steady'] * 1e6:.1f} uA steady and {hot['window'] * 1e6:.1f} uA in "
                          f"the fast-start window at 85 C ({found['supply'] * 1e6:.1f} and {found['window'] * 1e6:.1f} uA "
                          f"at 27 C), over the {SUPPLY_BUDGET * 1e6:.0f} uA budget")

    # R and RB of one unit, RF of the same unit, RDC of strips of its width
    rb = centre.gm_rb / gm
    # more units of a shorter unit until RF is close to a whole number of them
    for _ in range(RATIO_UNITS):
        units = tank.rf * rb_count / rb
        if abs(round(units) / units - 1) <= RF_TOLERANCE or r_units + rb_count > RATIO_UNITS:
            break
        common = math.gcd(r_units, rb_count)
        r_units, rb_count = r_units + r_units // common, rb_count + rb_count // common
    unit_value = rb / rb_count
    r = r_units * unit_value
    rf_units = max(1, round(tank.rf / unit_value))
    segments = max(1, math.ceil(rdc / centre.res_slope / RDC_SEGMENT))
    passives = Passives(
        cap_side=side, cap_unit=unit, c1_units=c1_units, c2_units=c1_units, cf_units=cf_units, cc_units=cc_units,
        res_width=RES_WIDTH[kit.name], unit_length=_length(unit_value, centre), unit_value=unit_value,
        r_units=r_units, rb_units=rb_count, rf_units=rf_units, rdc_segments=segments,
        rdc_length=_length(rdc / segments, centre),
        area=ACTIVE_AREA + CAP_FILL * (2 * c1_units + cf_units + cc_units) * side ** 2
        + _strips(kit.name, [(r + rb * RB_STRINGS[kit.name] ** 2 + rf_units * unit_value + rdc) / centre.res_slope]))

    devices = vdba_devices(kit.name, found["ibias"], found["follower"], tables)
    key = narrowest(devices, LEAST_WIDTH[kit.name])
    if key:
        raise SizingError(f"{key} would be {devices[key].w:g} um wide at a bias current of {found['ibias'] * 1e6:.3g} uA, "
                          f"narrower than the kit's least {LEAST_WIDTH[kit.name]:g} um")

    frequency = target.f0 / 10
    return Design(
        target=target, gm=gm, g=1 / r, r=r, inductance=equations.inductance(c1, gm, 1 / r), c1=c1, c2=c1,
        cf=tank.cf, cz_effective=target.cf - target.cx - tank.cf, rf=rf_units * unit_value, rf_plain=rf_plain, cc=tank.cc,
        rdc=rdc, model=model, plain=plain, gm_trim=centre.gm_trim, rf_trim=centre.rf_trim,
        series=equations.series_resistance(gm, 1 / r, c1, c1),
        a0_error_per_1000=equations.a0_error(target.f0, frequency, target.cf, c1, 1000),
        rdc_error=equations.rdc_error(frequency, c1, rdc),
        ibias=found["ibias"], branch=found["branch"], follower=found["follower"], vdba_current=found["vdba"],
        bias_current=found["bias"], fast_start_current=found["fast_start"], supply_current=found["supply"],
        window_current=found["window"], supply_hot=hot["steady"], window_hot=hot["window"],
        peak_hot=found["window"] * centre.hot_peak, ready_typical=centre.window_typical + RING_UP * target.q / target.f0,
        ready_longest=centre.window_longest + RING_UP * target.q * centre.cold_q / (target.f0 * centre.cold_f0),
        slew_ratio=c1 / gm / centre.slew, kick_ratio=tank.cc / c1 / centre.kick, pair_gm_id=family.pair_gm_id, rb=rb, gm_r=gm * r, passives=passives,
        devices=devices)


def enable_verdict(design):
    """Whether a Design meets the enable rows, as far as the design target's runs reach."""
    if design.ready_longest > READY_LIMIT:
        return "not met: ready after 10 us at ss, -40 C"
    if max(design.slew_ratio, design.kick_ratio) > FAST_START_REACH:
        return ("not shown: Z slews longer or moves more at release than at the design target, where the enable "
                "bench runs; run it at this target")
    return "expected to be met: within 10 us, and within the design target's slew of Z and its shift at release"


def design_target_for(kit_name):
    return Target(kit=kit_name, supply=kits.kit(kit_name).vdd, **DESIGN_TARGET)


@functools.lru_cache(maxsize=None)
def design_target(kit_name):
    """The Design of the project's design target on one kit, which the generators and benches use."""
    found = cached(design_target_for(kit_name))
    if found is None:
        raise SizingError(f"{centre_path(kit_name)} was not found at the design target; run lougyr centre")
    return found[0]
