"""Linear nodal model of the gyrator with RDC: Lsim/Lcalc at f0/10 for a few gm/G ratios.

    python doc/gyrator_linear.py
"""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lougyr.equations import solve  # noqa: E402

C1 = C2 = 5e-12
R = 50e3
RDC = 2e6
FREQUENCY = 100e3


def inductance_ratio(gm, frequency=FREQUENCY):
    """Im(Zin)/w over C1/(gm G), with an ideal buffer, Z open but for C2, and X driven."""
    s = 2j * math.pi * frequency
    g = 1 / R
    # unknowns Vx, Vz, Vp for 1 A into X; W = Z
    rows = [
        [s * C2 + 1 / RDC, -(s * C2 + 1 / RDC), 0, 1],
        [gm - s * C2, s * C2, -gm, 0],
        [0, s * C1, -(s * C1 + g), 0],
    ]
    vx = solve(rows)[0]
    return (vx.imag / (2 * math.pi * frequency)) / (C1 / (gm * g))


if __name__ == "__main__":
    for ratio in (1.0, 1.15, 0.85):
        print(f"gm = {ratio:.2f} G: Lsim/Lcalc = {inductance_ratio(ratio / R):.3f}")


def loaded_error(gm, g, c1, rdc, a0, buffer_gain, frequency, lcalc, cz=0.0, cp=0.0):
    """Signed error in % of Im(Zin)/w against lcalc, with the vdba's finite A0 and buffer gain and C2 = C1."""
    from lougyr.equations import Tank

    tank = Tank(gm=gm, g=g, c1=c1, c2=c1, cf=1e-12, rf=1e5, rdc=rdc, cz=cz, cp=cp, a0=a0, buffer_gain=buffer_gain)
    return (tank.zin(frequency).imag / (2 * math.pi * frequency) / lcalc - 1) * 100
