import subprocess

import pytest

from lougyr import equations
from lougyr.benches.measure import BenchError, need, values
from lougyr.equations import EquationError, Tank, compensate, inductance, rf_for_q

F0, Q = 1e6, 2.0
GM = G = 20e-6
C1 = C2 = 5e-12
CF = 2e-12
RF = rf_for_q(Q, CF, inductance(C1, GM, G))
FULL = {"cz": 0.2e-12, "cp": 0.1e-12, "rdc": 2e6, "cc": 10e-12, "a0": 6000, "buffer_gain": 0.994}
HALF_POWER = 0.5 ** 0.5


def tank(**changes):
    return Tank(**{"gm": GM, "g": G, "c1": C1, "c2": C2, "cf": CF, "rf": RF, **changes})


def deck(tank, start=0.2e6, stop=5e6, points=48001):
    """AC deck of the tank with an ideal VDBA: a G element into Z and an E element for the buffer."""
    lines = ["* gyrator-c bandpass tank with an ideal vdba", "vin in 0 dc 0 ac 1"]
    if tank.cc is None:
        lines.append(f"rf in out {tank.rf:.12g}")
    else:
        lines += [f"cc in m {tank.cc:.12g}", f"rf m out {tank.rf:.12g}"]
    lines += [f"cf out 0 {tank.cf:.12g}",
              f"c2 out z {tank.c2:.12g}",
              f"gvdba 0 z p out {tank.gm:.12g}",
              f"ebuffer w 0 z 0 {tank.buffer_gain:.12g}",
              f"c1 w p {tank.c1:.12g}",
              f"r p 0 {1 / tank.g:.12g}"]
    if tank.cz:
        lines.append(f"cz z 0 {tank.cz:.12g}")
    if tank.cp:
        lines.append(f"cp p 0 {tank.cp:.12g}")
    if tank.a0 is not None:
        lines.append(f"rz z 0 {tank.a0 / tank.gm:.12g}")
    if tank.rdc is not None:
        lines.append(f"rdc w out {tank.rdc:.12g}")
    # Z floats at DC without a0, and the deck is linear, so the operating point is left out.
    # The edges are found by direction: cross=last would return the lower edge when the sweep
    # stops short of the upper one.
    lines += [".option noopac",
              ".control",
              f"ac lin {points} {start:.12g} {stop:.12g}",
              "let gain = mag(v(out)/v(in))",
              "meas ac peak max gain",
              "meas ac f0 max_at gain",
              "let ratio = gain/peak",
              f"meas ac lower when ratio={HALF_POWER:.12g} rise=1",
              f"meas ac upper when ratio={HALF_POWER:.12g} fall=last",
              "print f0",
              "print lower",
              "print upper",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, tank, **sweep):
    """(f0 in Hz, q) of the tank in ngspice."""
    (folder / "tank.sp").write_text(deck(tank, **sweep))
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "tank.sp"], cwd=folder, capture_output=True, text=True,
                          env={"PATH": "/usr/local/bin:/usr/bin:/bin", "SPICE_USERINIT_DIR": str(folder)})
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    table = values(done.stdout)
    f0, lower, upper = need(table, "f0"), need(table, "lower"), need(table, "upper")
    assert lower < f0 < upper
    return f0, f0 / (upper - lower)


# model alone

def test_compensation_at_the_design_target():
    found = compensate(tank(cz=0.2e-12), F0, Q)
    assert found.centre() == (pytest.approx(F0, rel=1e-4), pytest.approx(Q, rel=1e-4))
    assert found.cf < CF and found.rf > RF
    assert (found.c2, found.cz, found.gm) == (C2, 0.2e-12, GM)


def test_compensation_of_the_full_model():
    found = compensate(tank(**FULL), F0, Q)
    assert found.centre() == (pytest.approx(F0, rel=1e-4), pytest.approx(Q, rel=1e-4))


def test_compensation_of_an_ideal_tank_moves_cf_alone():
    # 1.006584 MHz down to 1 MHz needs CF x 1.006584^2 and RF = 2 sqrt(L / CF) at the new CF
    found = compensate(tank(), F0, Q)
    assert found.cf == pytest.approx(CF * 1.0065842 ** 2, rel=1e-5)
    assert found.rf == pytest.approx(rf_for_q(Q, found.cf, inductance(C1, GM, G)), rel=1e-5)


def test_compensation_fails_when_cz_exceeds_cf():
    # 1 pF at Z still settles; 3 pF would need CF below zero
    assert compensate(tank(cz=1e-12), F0, Q).cf > 0
    with pytest.raises(EquationError, match="exceed CF"):
        compensate(tank(cz=3e-12), F0, Q)


def test_compensation_that_runs_out_of_steps_fails(monkeypatch):
    monkeypatch.setattr(equations, "COMPENSATION_STEPS", 2)
    with pytest.raises(EquationError, match="did not settle in 2 steps"):
        compensate(tank(cz=0.2e-12), F0, Q)


@pytest.mark.parametrize("f0, q", [(0, Q), (F0, -1.0), (float("nan"), Q), (F0, None)])
def test_compensation_refuses_a_bad_target(f0, q):
    with pytest.raises(EquationError, match="must be"):
        compensate(tank(), f0, q)


# against ngspice

def test_ngspice_reads_the_ideal_tank(tmp_path):
    assert simulate(tmp_path, tank()) == (pytest.approx(1.006584e6, rel=2e-4), pytest.approx(Q, rel=1e-3))


def test_compensated_tank_in_ngspice(tmp_path):
    (tmp_path / "plain").mkdir()
    (tmp_path / "compensated").mkdir()
    plain = tank(cz=0.2e-12)
    f0, q = simulate(tmp_path / "plain", plain)
    assert abs(f0 / F0 - 1) > 0.01 or abs(q / Q - 1) > 0.02

    f0, q = simulate(tmp_path / "compensated", compensate(plain, F0, Q))
    assert f0 == pytest.approx(F0, rel=0.01)
    assert q == pytest.approx(Q, rel=0.02)


@pytest.mark.parametrize("compensated", [False, True])
def test_full_model_against_ngspice(tmp_path, compensated):
    model = tank(**FULL)
    if compensated:
        model = compensate(model, F0, Q)
    f0, q = simulate(tmp_path, model)
    expected_f0, expected_q = model.centre()
    assert f0 == pytest.approx(expected_f0, rel=0.005)
    assert q == pytest.approx(expected_q, rel=0.01)


def test_sweep_short_of_the_upper_edge_fails(tmp_path):
    # the upper edge of the plain tank is near 1.25 MHz
    with pytest.raises(BenchError, match="upper"):
        simulate(tmp_path, tank(cz=0.2e-12), stop=1.2e6, points=10001)
