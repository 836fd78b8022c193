import subprocess

import pytest

from lougyr import kits
from lougyr.benches import filter as bench
from lougyr.benches.measure import subcircuit, values
from lougyr.circuits import cgm_bias, gyrator
from lougyr.netlist import spice

FREQUENCY = 1e5


def copies(kit, lines, prefix, ends):
    """Copies of R or C1, each end on a source of its own, as the zin bench read them before."""
    found = []
    for line in lines:
        words = line.split()
        if not words[0].lower().startswith(prefix):
            continue
        count = 3 if bench.element_model(words) == kit.res.lower() else 2
        nodes = [ends.get(node.lower(), f"copy_{node}") for node in words[1:1 + count]]
        found.append(" ".join([f"xcopy_{words[0][1:]}", *nodes, *words[1 + count:]]))
    assert found
    return found


@pytest.mark.parametrize("name", ["sky130", "sg13g2"])
def test_readings_of_the_circuit_agree_with_copies(tmp_path, name):
    # at tt, 27 C without mismatch the circuit's R and C1 and copies of them must read alike
    kit = kits.kit(name)
    cells = spice(gyrator(name)) + spice(cgm_bias(name))
    netlist, header = tmp_path / "cells.spice", tmp_path / "header.spice"
    netlist.write_text(cells)
    header.write_text("\n".join(kit.models("tt") + [".temp 27", f".param vdd={kit.vdd}"]) + "\n")
    body, control, probes = bench.zin_circuit(kit, cells, FREQUENCY)
    _, lines = subcircuit(cells, "gyrator")
    body += [f"vrt rt 0 dc {kit.vcm} ac 1", f"vrq rq 0 dc {kit.vcm}",
             *copies(kit, lines, "xr_", {"p": "rt", "vcm": "rq", "vss": "0"}),
             f"vct ct 0 dc {kit.vcm} ac 1", f"vcq cq 0 dc {kit.vcm}",
             *copies(kit, lines, "xc1_", {"p": "ct", "w": "cq"})]
    control += ["let gcopy = real(i(vrq))", "let ccopy = imag(i(vcq))", "print gcopy ccopy"]
    (tmp_path / "deck.sp").write_text(bench.deck("* zin readings", header, netlist, body, control))
    (tmp_path / ".spiceinit").write_text(kit.spiceinit())
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env={"PATH": "/usr/local/bin:/usr/bin:/bin", "SPICE_USERINIT_DIR": str(tmp_path), **kit.environment()})
    assert done.returncode == 0, done.stdout[-2000:]
    table = values(done.stdout)
    assert table["gr"] == pytest.approx(table["gcopy"], rel=1e-3)
    assert table["ci"] == pytest.approx(table["ccopy"], rel=1e-3)
    # and the figures take them
    found = bench.zin_figures(table, probes, FREQUENCY)
    assert found["r"] == pytest.approx(1e-3 / table["gcopy"], rel=1e-3)
    assert found["c1"] == pytest.approx(table["ccopy"] / (2 * 3.141592653589793 * FREQUENCY) * 1e12, rel=1e-3)
