import math
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "doc"))

from gyrator_linear import C1, C2, FREQUENCY, R, RDC, inductance_ratio  # noqa: E402
from lougyr.equations import Tank  # noqa: E402


@pytest.mark.parametrize("ratio", [0.85, 1.0, 1.15])
def test_model_against_the_series_formula(ratio):
    # Zin = (Rs + sL) sC2 / (sC2 + 1/RDC), so Lsim/L = (1 + a Rs/(wL)) / (1 + a^2) with a = 1/(w C2 RDC)
    gm, g, omega = ratio / R, 1 / R, 2 * math.pi * FREQUENCY
    inductance = C1 / (gm * g)
    series = 1 / gm - C1 / (C2 * g)
    a = 1 / (omega * C2 * RDC)
    assert inductance_ratio(gm) == pytest.approx((1 + a * series / (omega * inductance)) / (1 + a * a), rel=1e-6)


@pytest.mark.parametrize("ratio", [0.85, 1.0, 1.15])
def test_model_against_the_tank_model(ratio):
    gm, g, omega = ratio / R, 1 / R, 2 * math.pi * FREQUENCY
    tank = Tank(gm=gm, g=g, c1=C1, c2=C2, cf=2e-12, rf=1e5, rdc=RDC)
    assert inductance_ratio(gm) == pytest.approx(tank.zin(FREQUENCY).imag / omega / (C1 / (gm * g)), rel=1e-9)
