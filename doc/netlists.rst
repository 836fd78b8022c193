Netlists
========

Every netlist of the flow is written by the generators in ``lougyr/circuits``, ``lougyr/gmid.py``
and ``lougyr/centre.py``: the four cells of both kits (vdba, gyrator, cgm_bias and gyrator_bpf),
the cells of the gm/ID sweeps and the cell of the centring runs. The generators build their
modules through one interface, ``lougyr.hdl.h``, which is Hdl21 where it is installed and
otherwise a stand-in for the part of Hdl21 that the generators use. The stand-in renders the
modules with a Jinja2 template. Both paths run the same generator code, so a patch to a cell
(``c2_shrunk``, ``startup_removed``) reaches both.

Paths
-----

======  =====================================================  =========================================
path    what writes the netlist                                where
======  =====================================================  =========================================
Hdl21   Hdl21 7.0.0, sky130-hdl21 and ihp-hdl21 7.0.0,         Python 3.10 to 3.12
        netlisted by vlsirtools
Jinja2  ``lougyr/hdl/standin.py`` and ``lougyr/hdl/pdks.py``,  any Python from 3.10 up; the only path on
        rendered by ``lougyr/hdl/spice.j2``                    3.13 and later, where Hdl21 7 does not
                                                               install
======  =====================================================  =========================================

``make`` builds the venv with the newest of python3.12, python3.11 and python3.10 on the PATH and
installs Hdl21 and the kit packages with it. Where none of them runs, it takes the newest
Python from 3.13 up (python3.16 down to python3.13, then python3) and installs without Hdl21,
whose requirements carry the marker ``python_version < "3.13"``. ``make interpreter`` prints the
interpreter and the path.

The variable ``LOUGYR_NETLISTER`` forces a path, for ``make`` and for every lougyr command.

======================= ================================================================
value                   effect
======================= ================================================================
unset                   Hdl21 if it imports, else Jinja2
``hdl21``               Hdl21; make stops with one line where no Python 3.10 to 3.12
                        runs, and lougyr stops where Hdl21 is not installed
``jinja2``              Jinja2; make takes the newest Python from 3.10 up and installs
                        no Hdl21
any other value         make and lougyr stop with one line
======================= ================================================================

A change of interpreter or of ``LOUGYR_NETLISTER`` between two ``make`` runs builds the venv
again (``build/choice``).

Stand-in
--------

The stand-in covers Module, Port, Signal, ExternalModule, paramclass with float and Scalar
parameters, Literal defaults, the micro prefix and ``netlist``. It keeps Hdl21's port order (as
declared), instance order (as placed), module order (each module before the first module that
instantiates it) and number text: a float parameter is written as Python prints it, and a
Scalar goes through a Decimal of the float's text, so 2.0 becomes 2 and 3.47e-6 given as
3.47 times the micro prefix becomes 3.47u. The template writes vlsirtools' SPICE layout, one
continuation line each for ports, model and parameters, and ``lougyr/netlist.py`` folds both
paths' text the same way. Where Hdl21 stops, the stand-in stops too: a port left
unconnected, an unknown port name, two different modules of one name. It also stops on a
connection to a signal that the module does not hold.

The kit devices are stand-ins for the MOS modules of sky130-hdl21 (sky130_fd_pr__nfet_01v8 and
sky130_fd_pr__pfet_01v8, parameters w, l, nf, ad, As, pd, ps, nrd, nrs, sa, sb, sd, mult and m)
and of ihp-hdl21 (sg13_lv_nmos and sg13_lv_pmos, parameters w, l, ng and m), in the same order
and with the same defaults. The passives are external modules of ``lougyr/devices.py`` on both
paths.

References
----------

``make references`` writes the Hdl21 path's netlists of every cell of both kits, and of the
gm/ID sweep and centring cells, into ``tests/cases/netlists/KIT``. It runs ``lougyr netlist
--bench-cells`` with ``LOUGYR_NETLISTER=hdl21`` and needs a machine where Hdl21 installs. The
first line of each file names the path and its version, and the digest of the size report
(the first 16 hex digits of the SHA-256 of ``size.txt`` without its path line) that the sizes
came from.

``tests/test_netlist_paths.py`` holds the paths to the references.

* On every machine, the Jinja2 path is rendered and compared with each reference element by
  element: subcircuits, their ports, and for each element its nets, model and parameters. The
  first difference fails the test with the subcircuit, element and field.
* A reference that is missing, that names another path than Hdl21 or that carries another
  digest than the current sizes give fails, with the command that writes it again.
* Where Hdl21 is installed, a fresh Hdl21 render is compared with the references element by
  element and as text. ``lougyr size`` at four targets away from the design target (f0 of
  1.2 MHz, f0 of 500 kHz with Q of 1.5, C1 of 3 pF with CF of 1.5 pF, RDC of 4 MOhm) is written
  through both paths and compared as text, and the stand-in's text of 27 numbers, with and
  without the micro prefix, is compared with Hdl21's.
* ``c2_shrunk.patch`` is applied to a copy of the package, and the Jinja2 render of the copy
  must lose the C2 units that the patch removes.

Element order is not compared, because it does not change the circuit. Sizes that change
without ``make references`` show as a stale digest, and a topology that changes shows as the
first element that differs.

Reports
-------

Every report names the path that wrote its netlists, with the package's version.

=============================== ==============================================================
report                          where the path is named
=============================== ==============================================================
netlists (``build/netlists``)   first line: ``written by lougyr through Hdl21 7.0.0 ...``,
                                with the size report's digest
``size.txt``                    row ``netlists written through``
``size.json``                   keys ``netlister`` and ``size_report``
``centre_KIT.json``             key ``netlister``
=============================== ==============================================================

The committed centring files were written before the key existed, when Hdl21 was the only
path, and carry it from the next ``lougyr centre`` run.

Runs
----

On a machine with Python 3.11 and 3.13 (``make test`` on the Hdl21 path), both paths give the
same netlists of every cell of both kits, and of the gm/ID sweep and centring cells: the
references match the Jinja2 render element by element and the fresh Hdl21 render as text
(``tests/test_netlist_paths.py``).

With a PATH whose only python3 is 3.13.5 (every tool of the machine linked into one folder
without python3.10 to python3.12), an empty HOME and two cores, ``make`` and ``make test`` ran on
a clean clone of the commit that added the Jinja2 path (03d1119, 2026-12-25). ``make interpreter``
printed python3.13 and jinja2, and the venv got Jinja2 3.1.6 and no Hdl21.

=================================== =======================================================
step                                result
=================================== =======================================================
``make``                            exit 0 in 14 s; netlists, gm/ID sweeps and vdba layout
unit tests                          651 passed, 2 skipped (the Hdl21 comparison), 5 xfailed
``signoff run`` SKY130              SIGNOFF OPEN, ``c2_shrunk`` caught by spec:q (Q 3.33 to
                                    4.76), ``startup_removed`` and ``guard_ring_deleted``
                                    caught
``signoff run`` SG13G2              SIGNOFF OPEN, ``c2_shrunk`` caught by spec:q (Q 3.37 to
                                    6.84), ``startup_removed`` caught
``make test``                       exit 0, 30 min 5 s from the start of ``make``
=================================== =======================================================

The netlists' first lines, ``size.txt`` and ``size.json`` named Jinja2 3.1.6, and the
``c2_shrunk`` builds inside signoff wrote their netlists through Jinja2 3.1.6 with seven C2
units.

The same run on aa2a9e9 ended with exit 0 in 30 min 40 s, with 653 unit tests passed, 7
skipped (every Hdl21 comparison) and 5 xfailed, and the same faults caught with the same figures.

``lougyr centre`` in the same venv, written to a scratch folder, gave the same centring of both
kits as the same command in the Hdl21 venv, and its files named Jinja2 3.1.6 and Hdl21 7.0.0.

``.ci/run`` on a clean clone of 1b52308 took the Hdl21 path (python3.11, Hdl21 7.0.0)
and ended with exit 0 in 29 min 12 s on two cores, with 658 unit tests passed and 5 xfailed. Its
signoff reports and those of the Jinja2 run above give the same text for every spec item, 36 on
SKY130 and 45 on SG13G2, and the same figures.

