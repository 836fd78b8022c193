"""Device sizes of the vdba, in um, until the sizing tool derives them.

Every mirror and sink runs at one current density, so a device's width is its current over
that density at the family's length. The input pair carries 1.7 uA a side in moderate
inversion, which gives gm near the 20 uS of the design target at tt and 27 C on SKY130 (about
25 uS on SG13G2, where the bias cell will set the current). Each folded
branch carries 1 uA. The cascode gates come from long diodes in strong inversion, which
leaves 0.2 to 0.3 V across each sink. The flipped voltage follower carries 4 uA on SKY130 and
6 uA on SG13G2, because its output impedance at 1 MHz falls with the square of its current. Its
compensation is a MOS capacitor of about 0.12 pF (8.4 fF/um2 on SKY130, 4/3.5).
"""

import dataclasses

IBIAS = 1.7e-6  # A, into IBIAS at the design's nominal point
PAIR_UNITS = 4  # unit devices a side, in one common-centroid row
PAIR = 1.7e-6  # A, a side
BRANCH = 1.0e-6  # A, each folded branch
FOLLOWER = 4.0e-6  # A, flipped voltage follower


@dataclasses.dataclass(frozen=True)
class Size:
    w: float
    l: float


def family(density_n, density_p, length, pair, follower, diode, switch, follower_current=FOLLOWER, **override):
    """density_* in A/um at the given length."""
    n = lambda current: Size(round(current / density_n, 2), length)
    p = lambda current: Size(round(current / density_p, 2), length)
    return {
        # bias from IBIAS
        "mnb": n(IBIAS), "mnb2": n(IBIAS), "mpb": p(IBIAS),
        "mpbn": p(BRANCH), "mnbc": diode["n"], "mnb3": n(BRANCH), "mpbc": diode["p"],
        # input pair, one unit of each side
        "pair": pair,
        # folded cascode
        "mpt": p(2 * PAIR), "mn": n(PAIR + BRANCH), "mnc": Size(n(BRANCH).w, length / 2),
        "mpm": p(BRANCH), "mpc": Size(p(BRANCH).w, length / 2),
        # buffer
        "mpf": p(follower_current), **follower,
        # power-down
        "nswitch": switch["n"], "pswitch": switch["p"], "ninv": switch["n"], "pinv": switch["p"], "mnfs": switch["series"],
    } | override


SKY130 = family(
    0.5e-6, 0.25e-6, 2, pair=Size(2, 2),
    follower={"mnf1": Size(8, 1), "mnf2": Size(4, 2), "mnls": Size(4, 1), "mncc": Size(4, 3.5)},
    diode={"n": Size(0.5, 8), "p": Size(0.75, 8)},
    switch={"n": Size(1, 0.15), "p": Size(1, 0.15), "series": Size(4, 0.15)})

SG13G2 = family(
    0.25e-6, 0.125e-6, 4, pair=Size(2, 2), follower_current=6e-6,
    follower={"mnf1": Size(16, 1), "mnf2": Size(8, 1), "mnls": Size(0.5, 8), "mncc": Size(3, 3)},
    diode={"n": Size(0.5, 12), "p": Size(0.5, 3)},
    mnc=Size(4, 8), mpm=Size(2, 4), mpc=Size(8, 2),
    switch={"n": Size(1, 0.13), "p": Size(1, 0.13), "series": Size(4, 0.13)})

SIZES = {"sky130": SKY130, "sg13g2": SG13G2}

# On SG13G2 the nfet's output conductance moves the vbp branch by 20% between the diode's Vds
# and its own, so that branch is cascoded. On SKY130 both already sit near 0.65 V.
VBP_CASCODE = {"sky130": False, "sg13g2": True}
