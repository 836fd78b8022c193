Layout
======

The SKY130 cells are drawn by Magic Tcl scripts from the generated netlists, with the kit's own
device generators, so a change of size or count in ``lougyr size`` reaches the layout at the next
``make layout``. ``layout/sky130/common.tcl`` holds what every cell uses: the netlist reader, the
device items, the substrate and n-well rows, the common-centroid ordering, the channel router on
metal2 to metal4 and the labels, GDS and LEF output. ``vdba.tcl`` and ``cgm_bias.tcl`` source it and
add their own floorplans. The GDS and LEF go to ``build/gds`` and ``build/lef``.

==========================  ===============================================================
file                        contents
==========================  ===============================================================
layout/sky130/common.tcl    netlist reader, rows, centroid order, router, labels and output
layout/sky130/vdba.tcl      vdba floorplan: isolated follower block, pair row, guard rings
layout/sky130/cgm_bias.tcl  bias floorplan: reference array, nfet mirror, RB array
layout/sky130/layout.mk     one rule for any cell's GDS and LEF, and ``make check-layout``
layout/checks/              the project's own checks, in KLayout Python
doc/layout_picture.py       renders a cell of a GDS to PNG
==========================  ===============================================================

cgm_bias
--------

.. image:: cgm_bias_layout.png

The picture is rendered from ``build/gds/cgm_bias.gds`` by ``python doc/layout_picture.py
build/gds/cgm_bias.gds cgm_bias doc/cgm_bias_layout.png --width 900``. The cell is 90.03 by
81.72 um (7357 um2 in Magic's report, 7400 um2 as ``cgm_bias.area_um2`` of ``signoff run``).
Rows from the bottom:

===  ======================================================================================
row  contents
===  ======================================================================================
1    RB: 44 vertical strips of the unit resistor with a dummy strip at each end, tied to VSS,
     beside the plain nfets and the timer's capacitor ctk
2    nfet mirror, first row: dummy, mnr1, mnr2, dummy
3    nfet mirror, second row: dummy, mnr2, mnr1, dummy
4    reference array, lower VDD well: dummy, mpr1, mpo, mpo, mpr1, dummy
5    reference array, rb well: dummy, the 16 units of mpr2, dummy
6    reference array, upper VDD well: row 4 in reverse order
7    the start-up, power-down and timer pfets, in a VDD well of their own
===  ======================================================================================

The reference's plain side (mpr1, four units), its degenerated side (mpr2, sixteen units) and the
output units (mpo, four) form one array whose rows mirror about its centre in x and y, so that each
group's centroid is the array's. mpr2 sits in an n-well of its own tied to rb, between two n-wells
on VDD. Every row of the array ends in a dummy tied to its well. The mirror's units (1.52 by 20 um)
are two a side in two rows, crossed, with a dummy at each end of each row. RB is two strings of 22
units each, drawn as one array in the orientation that R will have in the gyrator's own array. The
start-up, power-down and timer devices sit outside the arrays. IBIAS, FS, EN, VDD and VSS are
labelled on metal3 in the top cell, and so are the inner nets.

An odd count of mpr1, mpo or of the mirror's units a side stops the script with a message, because
those arrays are built by halves.

Checks
------

``signoff run signoff/bpf_sky130.toml`` (2026-12-26, the netlists of commit 57ed8e2) gives for
cgm_bias:

=====  ===============================================================
check  result
=====  ===============================================================
drc    no violation, in Magic's full rules and the kit's KLayout deck
lvs    96 devices and 5 ports match, port order as configured
pex    498.2 fF of wiring
lef    5 pins, 90.03 by 81.735 um, no metal outside a PIN or OBS
=====  ===============================================================

Magic writes each 0.69 um strip of res_xhigh_po as the kit's fixed-width device
``sky130_fd_pr__res_xhigh_po_0p69`` with its length only. signoff reads it as res_xhigh_po of
0.69 um and compares its length, so the generators keep ``sky130_fd_pr__res_xhigh_po`` with w and
l. A copy of the netlist written with the fixed-width name matched as well, and one with 2.2 um in
place of 2.16 um failed on the length (scratch runs of ``signoff extract``, not kept).

``make check-layout`` runs the project's checks on both cells. ``layout/checks/centroid.py``
finds each device from the layout's own connectivity and labels: a group is the gates on one gate
net whose two terminals lie on the group's drain and source nets.

=========  ===========================  =========================================================
array      groups (gate, drain:source)  result
=========  ===========================  =========================================================
reference  a; a:VDD, b:rb, IBIAS:VDD    4, 16 and 4 gates, each 0.0000 um off the array's
                                        centroid, 3 rows with a dummy at each end
mirror     b; a:VSS, b:VSS              2 and 2 gates, each 0.0000 um off the centroid, 2 rows
                                        with a dummy at each end
=========  ===========================  =========================================================

Each line is ``layout/checks/centroid.py build/gds/cgm_bias.gds cgm_bias --gate GATE --groups
DRAIN:SOURCE ...``. The tolerance is 0.01 um. A unit moved by one pitch, a row without its end dummy, a missing label,
net, layer or cell, and two groups joined by a wire each fail (``tests/test_layout_checks.py``).

Rows with the extracted bias
----------------------------

Once cgm_bias is drawn, signoff gives each bench that lists it the extracted netlist. The vdba
bench takes its IBIAS from the extracted bias as well as the extracted vdba, the zin bench takes the
extracted bias with the gyrator's schematic, and the benches of gyrator_bpf list cgm_bias too. Their
cells then carry the extracted bias first and gyrator_bpf's own file after it, and ngspice keeps the
first definition of a subcircuit and ignores the schematic copy with a warning. From the run above:

==================  ==============  ==============================  ==========
row                 limit           result                          extracted
==================  ==============  ==============================  ==========
vdba_a0             2000 min        7034 (ff_85) to 7987            vdba, bias
vdba_rout           500 Ohm max     271 to 309 Ohm (ss_m40)         vdba, bias
vdba_margin         50 mV min       118.6 mV (ss_m40) to 217.9 mV   vdba, bias
vdba_margin_swing   50 mV min       80.8 mV (ss_85, W 150 mV low)   vdba, bias
vdba_margin_vcm     50 mV min       63.4 mV (ss_m40, VCM 0.456 V)   vdba, bias
vdba_buffer_gain    0.99 min        0.99399 (ff_m40) to 0.99443     vdba, bias
vdba_ringing        0.25 max        0.164 to 0.203 (ff_m40)         vdba, bias
inductance_error    10% max         4.10 to 5.90% (ff_m40)          bias
l_error_mismatch    10% max         2.40 to 8.83% over 30 samples   bias
gm_mismatch         0.02 max        0.0419 over 30 samples          bias
f0                  0.7 to 1.4 MHz  1.012 (ss_m40) to 1.038 MHz     bias
q                   1.4 to 2.8      1.895 (ss_m40) to 2.080         bias
q_mismatch          1.4 to 2.8      1.709 to 2.536 over 30 samples  bias
supply_current      30 uA max       15.06 to 24.03 uA (ss_85)       bias
powerdown_current   100 nA max      0.87 to 1.23 nA (ff_27)         bias
bias_settling       10 us max       1.78 to 2.46 us (ss_m40)        bias
output_settling     10 us max       7.27 to 9.68 us (ss_m40)        bias
fast_start_window   7 us max        3.65 to 6.39 us (ss_m40)        bias
fast_start_slew     0.5 max         0.323 to 0.385 (ff_85)          bias
fast_start_current  30 uA max       17.29 to 27.99 uA (ff_85)       bias
==================  ==============  ==============================  ==========

The first drawing of the bias started too slowly once extracted. With the start-up pull-up msp at
0.42/20 um and ctk at 14.7 by 14.7 um, the extracted bias settled in 5.27 us at ss_m40 against
2.48 us at most on the schematic, and the fast-start window, which the bias current times, ended
later with it, so output_settling missed at four corners (12.79 us at ss_m40) and the window at the
three -40 C corners (``signoff sim signoff/bpf_sky130.toml ac supply standby enable``, 2026-12-26,
the netlists of commit 9def548). The extraction adds 26 fF of wiring on the start-up node s and 80
and 99 fF on a and b, and msp, starved so that it cannot hold s high once the loop runs, charged s
slowly. Scratch runs of the enable bench at ss_m40 on that extracted netlist with some of its
capacitors left out, or with msp changed, read:

===============================================  ================  ===============  ===========
netlist                                          bias_settle (us)  out_settle (us)  window (us)
===============================================  ================  ===============  ===========
as extracted                                     5.27              12.79            9.51
without the wiring on s                          3.06              10.43            7.31
without the wiring on a and b                    3.81              10.85            8.12
without any wiring                               2.21              8.89             6.14
as extracted, msp 0.42/2 um in place of 0.42/20  2.53              9.85             6.81
as extracted, msp 0.42/0.5 um                    2.06              9.64             6.36
===============================================  ================  ===============  ===========

msp is now 0.42/2 um and ctk 14 by 14 um, which shortens the window by about 9%. The bias then
settles in 2.46 us and the output in 9.68 us at ss_m40, and s rests at 3.8 mV at tt_27 and
11.9 mV at ff_85, where msi carries 0.11 nA (the table above and the supply bench's
``startup_gate`` and ``startup_pa``). The output's 10 us leaves 0.32 us at ss_m40.

RB against R
------------

The body of a res_xhigh_po unit varies as 4.64% um over the square root of its drawn area
(``sw_mm_sky130_fd_pr__res_xhigh_po`` in the kit's combined models). The unit of R, RB and RF is
0.69 by 1.561 um, 1.077 um2, so one unit spreads 4.47%. R is 11 units in series, 11.85 um2, and
spreads 1.35%. RB is two parallel strings of 22 units, 44 units and 47.39 um2, and spreads 0.674%.
gm follows 1/RB and G is 1/R, so gm/G spreads sqrt(1.35^2 + 0.674^2) = 1.51% from the resistors
alone, against 1.91% with RB of 11 units like R. Each unit's two heads add 92 Ohm with 6.3% over
the square root of the width, about 0.2% of the unit and 0.06% of R, and are left out. The 30
samples of the zin bench read R's spread as 1.54% (``signoff sim signoff/bpf_sky130.toml zin
--schematic --samples 30``, 2026-12-26), within the 13% that a sigma of 30 samples carries.
