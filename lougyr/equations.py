"""Closed-form equations of the gyrator-C bandpass and a small-signal model of its tank, in SI units."""

import dataclasses
import math

SEARCH_STEPS = 200
TOLERANCE = 1e-9  # relative, of every frequency search
GRID = 200  # points a decade when a search scans for its bracket
SPAN = 10.0  # a search reaches this factor either side of its estimate
COMPENSATION_STEPS = 50
COMPENSATED = 1e-6  # relative, of f0 and q after compensation


class EquationError(ValueError):
    pass


def _check(name, value, least=0.0, strict=True):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise EquationError(f"{name} must be a number, not {value!r}")
    if not math.isfinite(value):
        raise EquationError(f"{name} must be finite, not {value}")
    if value < least or (strict and value == least):
        relation = "greater than" if strict else "at least"
        raise EquationError(f"{name} must be {relation} {least:g}, not {value:g}")
    return float(value)


def _positive(**named):
    for name, value in named.items():
        _check(name, value)


# closed forms

def inductance(c1, gm, g):
    """L = C1 / (gm G), in H."""
    _positive(c1=c1, gm=gm, g=g)
    return c1 / (gm * g)


def series_resistance(gm, g, c1, c2):
    """Rs = 1/gm - C1 / (C2 G), in Ohm. Negative when gm > G with C1 = C2."""
    _positive(gm=gm, g=g, c1=c1, c2=c2)
    return 1 / gm - c1 / (c2 * g)


def zin(frequency, gm, g, c1, c2):
    """Impedance of the ideal gyrator at X, Rs + j w L, in Ohm."""
    _positive(frequency=frequency)
    return complex(series_resistance(gm, g, c1, c2), 2 * math.pi * frequency * inductance(c1, gm, g))


def resonance(inductance, cf):
    """f0 = 1 / (2 pi sqrt(L CF)), in Hz."""
    _positive(inductance=inductance, cf=cf)
    return 1 / (2 * math.pi * math.sqrt(inductance * cf))


def quality(rf, cf, inductance):
    """Q = RF sqrt(CF / L)."""
    _positive(rf=rf, cf=cf, inductance=inductance)
    return rf * math.sqrt(cf / inductance)


def rf_for_q(q, cf, inductance):
    """RF = Q sqrt(L / CF), in Ohm."""
    _positive(q=q, cf=cf, inductance=inductance)
    return q * math.sqrt(inductance / cf)


def gm_for_f0(f0, c1, cf):
    """gm (= G) that places f0 with CF, in S: L = 1 / (w0^2 CF) and gm = sqrt(C1 / L)."""
    _positive(f0=f0, c1=c1, cf=cf)
    return 2 * math.pi * f0 * math.sqrt(c1 * cf)


def a0_error(f0, frequency, cf, c2, a0):
    """Fraction by which a finite VDBA gain A0 lowers L read at a frequency.

    The output conductance at Z puts a capacitance of C2 A0 in series with L.
    """
    _positive(f0=f0, frequency=frequency, cf=cf, c2=c2, a0=a0)
    return (f0 / frequency) ** 2 * cf / (c2 * a0)


def _rdc_term(frequency, c2, rdc):
    _positive(frequency=frequency, c2=c2, rdc=rdc)
    return 1 / (2 * math.pi * frequency * c2 * rdc)


def rdc_ratio(frequency, inductance, series, c2, rdc):
    """Lsim / L with RDC across C2, from Zin = (Rs + sL) sC2 / (sC2 + 1/RDC). series is Rs in Ohm, of either sign."""
    _positive(inductance=inductance)
    _check("series", series, least=-math.inf)
    a = _rdc_term(frequency, c2, rdc)
    return (1 + a * series / (2 * math.pi * frequency * inductance)) / (1 + a * a)


def rdc_error(frequency, c2, rdc):
    """Fraction by which RDC lowers L at Rs = 0, a^2 / (1 + a^2) with a = 1 / (w C2 RDC)."""
    a = _rdc_term(frequency, c2, rdc)
    return a * a / (1 + a * a)


# published example of "VDBA-Based Lossless and Lossy Inductance Simulators and its Filter
# Applications", section 3: the lossless inductor and its voltage-mode bandpass
PUBLISHED = {"c1": 120e-12, "c2": 120e-12, "r": 4.05e3, "gm": 246.913e-6, "rf": 4e3, "cf": 100e-12,
             "published_inductance": 1.96e-3, "published_f0": 337e3, "published_q": 0.4284}


def published_example():
    """The published element values and figures beside L, f0 and Q from the equations here."""
    found = dict(PUBLISHED)
    found["inductance"] = inductance(found["c1"], found["gm"], 1 / found["r"])
    found["f0"] = resonance(found["inductance"], found["cf"])
    found["q"] = quality(found["rf"], found["cf"], found["inductance"])
    return found


# linear solve

def solve(rows):
    """Solution of a complex linear system given as augmented rows, by Gaussian elimination with partial pivoting."""
    size = len(rows)
    if size == 0 or any(len(row) != size + 1 for row in rows):
        raise EquationError("the system must have n rows of n + 1 entries")
    rows = [list(map(complex, row)) for row in rows]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if rows[pivot][column] == 0:
            raise EquationError(f"the system is singular at column {column}")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(size):
            if row != column:
                factor = rows[row][column] / rows[column][column]
                rows[row] = [a - factor * b for a, b in zip(rows[row], rows[column])]
    found = [rows[index][size] / rows[index][index] for index in range(size)]
    if not all(math.isfinite(value.real) and math.isfinite(value.imag) for value in found):
        raise EquationError("the system has no finite solution")
    return found


# frequency searches

def _grid(start, end):
    """Frequencies from start to end, in either direction, GRID a decade on a log scale."""
    count = max(2, math.ceil(GRID * abs(math.log10(end / start)))) + 1
    ratio = (end / start) ** (1 / (count - 1))
    return [start * ratio ** index for index in range(count)]


def peak(function, low, high):
    """Frequency of the greatest value of function between low and high, in Hz.

    A log grid picks the greatest point and a golden-section search refines it between its neighbours.
    """
    _positive(low=low, high=high)
    if low >= high:
        raise EquationError(f"the search needs low < high, not {low:g} and {high:g}")
    frequencies = _grid(low, high)
    gains = [function(frequency) for frequency in frequencies]
    best = max(range(len(gains)), key=gains.__getitem__)
    if best in (0, len(gains) - 1):
        raise EquationError(f"the peak is not inside {low:g} Hz to {high:g} Hz")

    left, right = math.log(frequencies[best - 1]), math.log(frequencies[best + 1])
    golden = (math.sqrt(5) - 1) / 2
    inner_left, inner_right = right - golden * (right - left), left + golden * (right - left)
    value_left, value_right = function(math.exp(inner_left)), function(math.exp(inner_right))
    for _ in range(SEARCH_STEPS):
        if right - left < TOLERANCE:
            return math.exp((left + right) / 2)
        if value_left >= value_right:
            right, inner_right, value_right = inner_right, inner_left, value_left
            inner_left = right - golden * (right - left)
            value_left = function(math.exp(inner_left))
        else:
            left, inner_left, value_left = inner_left, inner_right, value_right
            inner_right = left + golden * (right - left)
            value_right = function(math.exp(inner_right))
    raise EquationError(f"the peak search did not converge in {SEARCH_STEPS} steps")


def crossing(function, level, inside, outside):
    """Frequency nearest inside, towards outside, at which function falls to level, in Hz.

    function must be above level at inside.
    """
    _positive(level=level, inside=inside, outside=outside)
    if function(inside) <= level:
        raise EquationError(f"the search starts at {inside:g} Hz, which is not above the level")
    frequencies = _grid(inside, outside)
    below = next((index for index, frequency in enumerate(frequencies) if function(frequency) < level), None)
    if below is None:
        raise EquationError(f"no crossing of the level between {inside:g} Hz and {outside:g} Hz")

    above, below = math.log(frequencies[below - 1]), math.log(frequencies[below])
    for _ in range(SEARCH_STEPS):
        if abs(below - above) < TOLERANCE:
            return math.exp((above + below) / 2)
        middle = (above + below) / 2
        if function(math.exp(middle)) < level:
            below = middle
        else:
            above = middle
    raise EquationError(f"the edge search did not converge in {SEARCH_STEPS} steps")


# small-signal tank

@dataclasses.dataclass(frozen=True)
class Tank:
    """The bandpass around the gyrator: conductances in S, capacitances in F, resistances in Ohm.

    cc = None shorts IN to M, rdc = None leaves W to X open and a0 = None gives the VDBA no output
    conductance (gz = gm / a0 otherwise). buffer_gain is W / Z.
    """
    gm: float
    g: float
    c1: float
    c2: float
    cf: float
    rf: float
    cc: float | None = None
    rdc: float | None = None
    cz: float = 0.0
    cp: float = 0.0
    a0: float | None = None
    buffer_gain: float = 1.0

    def __post_init__(self):
        _positive(gm=self.gm, g=self.g, c1=self.c1, c2=self.c2, cf=self.cf, rf=self.rf,
                  buffer_gain=self.buffer_gain)
        for name in ("cc", "rdc", "a0"):
            if getattr(self, name) is not None:
                _check(name, getattr(self, name))
        _check("cz", self.cz, strict=False)
        _check("cp", self.cp, strict=False)

    def _gyrator(self, s):
        """Rows of X, Z and P over (Vx, Vz, Vp) with the right side left at zero."""
        a = self.buffer_gain
        rdc = 0.0 if self.rdc is None else 1 / self.rdc
        gz = 0.0 if self.a0 is None else self.gm / self.a0
        return [
            [s * self.c2 + rdc, -s * self.c2 - a * rdc, 0, 0],
            [self.gm - s * self.c2, s * (self.c2 + self.cz) + gz, -self.gm, 0],
            [0, -a * s * self.c1, s * (self.c1 + self.cp) + self.g, 0],
        ]

    def response(self, frequency):
        """v(OUT) / v(IN), OUT being X."""
        _positive(frequency=frequency)
        s = 2j * math.pi * frequency
        rf = 1 / self.rf
        # unknowns Vm, Vx, Vz, Vp with v(IN) = 1
        if self.cc is None:
            top = [1, 0, 0, 0, 1]
        else:
            top = [s * self.cc + rf, -rf, 0, 0, s * self.cc]
        x, z, p = self._gyrator(s)
        x = [-rf, x[0] + rf + s * self.cf, *x[1:]]
        return solve([top, x, [0, *z], [0, *p]])[1]

    def zin(self, frequency):
        """Impedance into X of the gyrator alone, in Ohm."""
        _positive(frequency=frequency)
        rows = self._gyrator(2j * math.pi * frequency)
        rows[0][3] = 1
        return solve(rows)[0]

    def estimate(self):
        """f0 of the ideal equations, in Hz."""
        return resonance(inductance(self.c1, self.gm, self.g), self.cf)

    def centre(self):
        """(f0 in Hz, q) as the ac bench reads them: f0 at the peak of |OUT/IN| and q = f0 over the -3 dB width."""
        gain = lambda frequency: abs(self.response(frequency))
        estimate = self.estimate()
        low, high = estimate / SPAN, estimate * SPAN
        f0 = peak(gain, low, high)
        level = gain(f0) / math.sqrt(2)
        lower, upper = crossing(gain, level, f0, low), crossing(gain, level, f0, high)
        return f0, f0 / (upper - lower)


def compensate(tank, f0, q):
    """A copy of tank with cf and rf moved so that its centre() is f0 in Hz and q.

    cf is scaled by the square of the f0 error and rf by the q error until both settle.
    """
    _positive(f0=f0, q=q)
    for _ in range(COMPENSATION_STEPS):
        try:
            found_f0, found_q = tank.centre()
        except EquationError as error:
            raise EquationError(f"compensation lost the response at cf = {tank.cf:g} F ({error}), "
                                "so the parasitic capacitance may exceed CF") from error
        if abs(found_f0 / f0 - 1) < COMPENSATED and abs(found_q / q - 1) < COMPENSATED:
            return tank
        cf = tank.cf * (found_f0 / f0) ** 2
        if not cf > 0:
            raise EquationError("cf fell to zero, so the parasitic capacitance exceeds CF")
        tank = dataclasses.replace(tank, cf=cf, rf=tank.rf * q / found_q)
    raise EquationError(f"compensation did not settle in {COMPENSATION_STEPS} steps "
                        f"(cf is {tank.cf:g} F, and the parasitic capacitance may exceed CF)")


def compensate_gm(tank, f0, q):
    """A copy of tank with gm, g and rf moved so that its centre() is f0 in Hz and q.

    g keeps its ratio to gm, so f0 follows gm and rf takes the q error.
    """
    _positive(f0=f0, q=q)
    for _ in range(COMPENSATION_STEPS):
        found_f0, found_q = tank.centre()
        if abs(found_f0 / f0 - 1) < COMPENSATED and abs(found_q / q - 1) < COMPENSATED:
            return tank
        scale = f0 / found_f0
        tank = dataclasses.replace(tank, gm=tank.gm * scale, g=tank.g * scale, rf=tank.rf * q / found_q)
    raise EquationError(f"gm and rf did not settle in {COMPENSATION_STEPS} steps")
