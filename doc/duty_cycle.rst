Duty-cycled operation
=====================

The client powers the front end in bursts, so the filter must hold f0 and be ready within
10 us of every enable, the first one after power-up included, and draw at most 100 nA while it
is off. Power-down therefore switches only currents and leaves every signal node floating on its
capacitors. At each enable a fast start then sets the three nodes that hold the filter's slow
state, X, M and Z, to their rest voltages for a timed window, whatever they held before and
however long the filter was off. When the window ends the tank rings up to the input in about
3 us at Q = 2.

Power-down
----------

EN low switches the currents off and nothing else. In the vdba the nfet bias gates are pulled to
VSS, the pfet bias gates to VDD and the shunt path of W is opened. In cgm_bias the reference is
held in its zero-current state (a at VDD, b and s at VSS), and the fast-start timer is emptied
(t at VSS, u at VDD, FS low). No switch pulls P, N, Z, W, X, M, IN or VCM anywhere, so Z floats
on C2 and CC keeps its charge. ``tests/test_filter_netlist.py`` checks that no device gated by
EN or its inverse touches X, OUT, IN, VCM, P, Z, W or M, and ``tests/test_fast_start.py`` that
every switch of the fast start is open with FS low.

The start-up device msi injects current from a into b only while s is high, and s is high only
while b carries no current. In operation s sits within 24.5 mV of VSS and msi carries at most a
few picoamperes (Results). On SKY130 msi is 4/1 um and the device msn that turns it off once b
conducts is 0.42/2 um, so that the start-up keeps injecting until the loop carries current. With the
first build's 1/1 and 4/1 the bias took about 2 us to come up at tt, 27 C in a scratch enable
run, and now takes about 0.5 us.

Fast start
----------

During the window FS is high and:

- X is held at VCM by mnxs and W by mnws, both in the gyrator,
- M, the node between CC and RF, is held at VCM by mnms in gyrator_bpf, so that CC charges to
  IN's DC level through the switch and not through RF,
- a transmission gate in the vdba (mnzs and mpzs) joins Z to X1, the drain of the follower mnf1.

With its source held at VCM and its gate tied to its drain, the follower is itself the replica
that the plan asks for. Its current source mpf drives Z up and the follower, now a diode, pulls
Z down, so Z settles exactly where the follower will hold W at VCM once the switches open. No
current is added for the drive. The follower's current, less what the shunt mnf2 sinks at the
gate that X1 = Z now gives it, flows through mnws into VCM.

On SKY130 a boost adds half the follower's current while FS is high: mpfb (gate vbp, half of
mpf) feeds X1 through the switch mpfbs on the supply side and the gate mnxb/mpxb, and a second
follower device mnf1b, half of mnf1 and diode-connected, carries that current into W. The two
diodes run at one current density, so the boost moves Z's level by the two halves' mismatch
only. With FS low mpfb's source and mnf1b's drain float. SG13G2 has no boost, because its
follower already runs at 6 uA and the supply leaves about 3.4 uA of room at 85 C (the budget of
30 uA less the 26.65 uA that ``build/netlists/sg13g2/size.txt`` gives with the window settled).

Fast-start devices:

========  ===================  ======================  ======================  ===========
device    cell                 SKY130 W/L (um)         SG13G2 W/L (um)         gate
========  ===================  ======================  ======================  ===========
mnxs      gyrator, X to VCM    1/0.5                   1/0.5                   FS
mnws      gyrator, W to VCM    1/0.15                  1/0.13                  FS
mnms      gyrator_bpf, M       1/0.5                   1/0.5                   FS
mnzs      vdba, Z to X1        2/0.15                  1/0.13                  FS
mpzs      vdba, Z to X1        2/0.15                  1/0.13                  fsb
mpfbs     vdba, boost switch   1/0.5                   none                    fsb
mpfb      vdba, boost source   7.75/2                  none                    vbp
mnf1b     vdba, boost diode    4.08/1                  none                    its drain
mnxb      vdba, boost to X1    2/0.15                  none                    FS
mpxb      vdba, boost to X1    2/0.15                  none                    fsb
========  ===================  ======================  ======================  ===========

The vdba makes fsb from FS with an inverter of its own, so the cell has the port FS
(P N Z W IBIAS EN FS VDD VSS). The switches at X and M are 0.5 um long, so that the charge that X
and M give up at an enable, up to about 10 pC, reaches VCM over tens of nanoseconds rather than
a few. With minimum length the kick was sharper, and several SG13G2 transients lost their time
step on it. Z is still kicked below VSS (Not covered). Charge injection is small against the nodes'
capacitance. Half the channel charge of the 2/0.15 gate at Z, about 0.4 fC, moves Z by 0.08 mV on
C2, and half that of a 1/0.5 clamp, about 1.9 fC, moves M by 0.22 mV on CC and X by 0.29 mV on C2
and CF (hand figures from the kit's oxide capacitance, about 8.4 fF/um2 on SKY130).

Timer
-----

The window is timed in cgm_bias by a copy of the bias current charging a capacitor to the trip of
a starved inverter, so no clock is needed and the window follows the bias current, as the slew
of Z does.

======  =====================================  ==================  ===================
device  function                               SKY130 W/L (um)     SG13G2 W/L (um)
======  =====================================  ==================  ===================
mtc     charges t, gate a                      1.62/8              1.0/32
ctk     MIM capacitor, t to VSS                14 x 14             9.5 x 9.5
mtr     empties t while EN is low              1/0.15              1/0.13
mtn     trip device, gate t                    1/1                 0.15/4
mtu     starved pull-up of u, gate a           1.62/2              0.99/2
mts     opens mtu's path once t nears VDD      1/0.15              1/0.13
mtp     holds u at VDD while EN is low         1/0.15              1/0.13
mfss    starves the NAND's pull-up on u        1.62/2              0.99/2
mfsi    starves FS's pull-up                   1.62/2              0.99/2
======  =====================================  ==================  ===================

A NAND of EN and u gives fsb, and an inverter gives FS. When the bias comes up, the starved pull-ups
raise FS and the charging of t begins. FS falls when t passes the trip of mtn against mtu's current,
about 0.63 V on SKY130 and 0.41 to 0.55 V on SG13G2 (0.46 V at tt, 27 C). t then goes on to VDD,
where mts opens the pull-up, so the inverter draws no current once the window is over and u needs no
latch that a power-up could leave set. The pull-ups that u and fsb gate are starved by copies of the
bias current, because both nodes pass their thresholds slowly. A NAND of minimum devices drew up to
83 uA for about 50 ns as u fell, in a scratch run at ff, 85 C. A dead bias leaves FS low, so the
switches never close and the enable rows read the dead filter.

The capacitor is a MIM to VSS. A pfet MOS capacitor to VDD, the first build, carried the supply's
ramp into t when EN was tied high, so that the window had ended before the bias was up, and on
SG13G2 its gate leaked about 20 nA in power-down (the design review, V3 and V8).

The window was compared once with C V / I worked from the timer's operating point
(``tests/test_fast_start.py``, test of the window against charge over current). C is all the
capacitance at t from an AC point and I the charging current, both with t held at half the trip
at tt, 27 C, and V is the trip read from the same ramp. On SKY130 C V / I = 0.447 pF x 0.626 V /
93.0 nA = 3.00 us against 3.07 us measured from the bias current's half-way point to FS falling.
On SG13G2 it gives 0.144 pF x 0.463 V / 26.5 nA = 2.51 us against 2.87 us, where the 32 um
charging device's current falls as t rises and the starved logic adds its delay. The test holds
the two within 15% (a run of the test's decks, 2026-12-25).

Input
-----

IN's DC level may lie anywhere from 0.1 V to VDD - 0.1 V, because CC blocks it, and it must be
settled before the fast-start window ends. The enable bench runs the first enable with IN's DC
at both ends of that range.

A step of IN's DC while the filter runs is not covered by the fast start. The step reaches X
through CC and RF as a charge, which the servo removes in 10 to 50 us, and Z moves by about
CC/C2 times the step. Simulated once at tt, 27 C with a step of 0.3 V at 20 us under the 1 MHz
tone (``lougyr.benches.enable KIT --in-step`` on the schematic, in a scratch folder with
signoff's tt_27 header):

======  ================  ============================  =============================
kit     Z moves by (mV)   tone's amplitude off by (%)   back within 1% after (us)
======  ================  ============================  =============================
SKY130  -472              140                           37.7
SG13G2  -417              108                           22.7
======  ================  ============================  =============================

A user that moves IN's DC while the filter runs must allow that long, or enable the filter again.

Interface
---------

- EN may rise at any time after VDD is up, or be wired to VDD. With EN wired to VDD the window
  starts when the bias comes up on a supply that ramps in 1 us (the enable bench's tied case).
  Slower ramps were not run.
- VCM must sink the follower's current during the window, 7 to 11 uA over the corners in the
  cases that start at rest, and the charge that X and M give up at an enable, up to about 10 pC
  at the window's start (0.2 us means of 39 to 69 uA in the cases with X and M at VDD, the
  ``vcm_sink`` column below).
- VCM's source resistance of 1 kOhm lets it rise by that current times 1 kOhm during the window;
  the settling figures below include it.

Benches
-------

The enable bench (``lougyr/benches/enable.py``) runs the bandpass with a tone of 1 MHz and 50 mV
amplitude at IN from t = 0. Every case has its own supply and VCM source (1 kOhm), and the
bias output is measured through a 0 V source in series with the bias cell's IBIAS port. EN rises
at 1 us, and each case is observed for 14 us after its enable.

==============  ============================================================================
case            start
==============  ============================================================================
first           every node at VSS with the supply up, EN rises at 1 us
first_in_low    as first, IN's DC at 0.1 V
first_in_high   as first, IN's DC at VDD - 0.1 V
first_en_tied   every node at VSS, VDD ramps from 0 in 1 us, EN wired to VDD
z_high          the power-down operating point with X and M at VSS and Z at VDD
z_low           the same with X and M at VDD and Z at VSS
all_high        the same with X, M and Z at VDD
all_low         the same with X, M and Z at VSS
duty            the power-down operating point, EN 20 us high in 200 us, the second enable
==============  ============================================================================

A reference run starts at the operating point with EN high. Its operating point gives the bias
current's reference, and its last four periods give the output's reference amplitude.

=====================  ==========================================================================
figure                 definition
=====================  ==========================================================================
bias_settle (us)       time after which the bias current, averaged over 0.1 us, stays within 5%
                       of its operating-point value; a reference whose operating-point value is
                       below half the size report's IBIAS, or a current that never settles,
                       gives 15 us
out_settle (us)        time after which the amplitude of the tone at OUT, a one-period DFT at
                       1 MHz timed at the end of its period, stays within 1% of the reference;
                       never settling gives 15 us
fs_window (us)         longest time from an enable to FS's last fall
fs_window_least (us)   shortest of the same
fs_slew_share          greatest share of the window after the bias is up that Z takes to come
                       within 20 mV of its level 0.1 us before the window's end, ahead of the
                       switches' opening
fs_idd_peak (uA)       greatest mean over 0.2 us of the current from VDD within a window, the
                       tied case left out
ramp_idd_peak (uA)     the same in the tied case, whose window overlaps the supply's ramp
fs_idd_settled (uA)    greatest mean of the current from VDD over the second half of a window,
                       up to 0.1 us before its end, the tied case left out; ``lougyr centre``
                       reads it at 85 C for the sizing's supply refusal
vcm_sink (uA)          greatest mean over 0.2 us of the current into VCM's source within a window
=====================  ==========================================================================

The 0.1 us mean of the bias current leaves out the few nanoseconds of coupling and numerical
ringing when the switches open, which reached 5% at ss, -40 C. The supply's 0.2 us mean is long
against the logic's edges and short against the slew of Z. The settling measures of
``lougyr/benches/settle.py`` are tested on waveforms just inside and just outside each limit, a
stuck output, a dead bias, missing and garbled files, and a first-order step against
tau ln(100) (``tests/test_settle.py``), and the bench's figures on synthetic runs with both
orders of two cases (``tests/test_fast_start.py``).

The standby bench (``lougyr/benches/filter.py standby``) gives ipd as the magnitude of the
current from VDD plus that from VCM, at the operating point with EN low. Most nodes float in
power-down, and 1 TOhm from each node to ground settles them where their leakage puts them;
without it the operating point of SG13G2 at ss, 27 C fell into a state that drew 248 nA and that
two 0 V probes in the supply lines made vanish.

Rows
----

==================  ==========  ==================  ====================
row                 limit       points              figure
==================  ==========  ==================  ====================
bias_settling       10 us max   every corner        enable.bias_settle
output_settling     10 us max   every corner        enable.out_settle
powerdown_current   100 nA max  tt, ss, ff at 27 C  standby.ipd
fast_start_window   7 us max    every corner        enable.fs_window
fast_start_slew     0.5 max     every corner        enable.fs_slew_share
fast_start_current  30 uA max   every corner        enable.fs_idd_peak
==================  ==========  ==================  ====================

The last three are the project's own. The window's limit leaves 3 us of ring-up inside 10 us.
The slew row is the plan's rule that the drive covers its slew within half the shortest
window, taken on the worst case that the bench runs rather than on the whole supply.

Results
-------

Every row is met on the schematic of both kits. They stand on ``signoff/pending`` because the
SKY130 gyrator_bpf layout is not drawn yet and the SG13G2 layout belongs to the next release. The
tables were typed out by ``doc/duty_cycle_tables.py`` from the run folders of ``signoff run`` of
both configurations (2026-12-25, commit 344b61e, schematic) and, for the standby bench, of
``signoff sim signoff/bpf_KIT.toml standby --schematic`` after its shunt was added (2026-12-25).
Each enable figure is the worst of the nine cases.

SKY130:

======  =========  ===========  ===========  =============  ==========  =========  =============  ==============
corner  bias (us)  output (us)  window (us)  shortest (us)  slew share  peak (uA)  VCM sink (uA)  ramp peak (uA)
======  =========  ===========  ===========  =============  ==========  =========  =============  ==============
tt_m40  2.07       9.31         6.30         5.27           0.42        17.9       68.0           16.9
tt_27   1.61       7.78         4.44         3.51           0.40        23.8       67.0           22.5
tt_85   1.42       7.28         3.61         2.71           0.46        28.3       66.9           27.3
ss_m40  2.14       9.67         6.43         5.38           0.44        17.8       67.2           16.9
ss_27   1.68       8.17         4.56         3.60           0.41        23.9       64.9           22.6
ss_85   1.48       7.28         3.70         2.78           0.47        28.7       64.0           27.2
ff_m40  2.03       9.18         6.18         5.18           0.39        17.8       68.7           16.9
ff_27   1.56       7.71         4.35         3.42           0.40        23.7       68.7           22.6
ff_85   1.38       7.17         3.53         2.63           0.47        28.3       69.3           27.1
======  =========  ===========  ===========  =============  ==========  =========  =============  ==============

SG13G2:

======  =========  ===========  ===========  =============  ==========  =========  =============  ==============
corner  bias (us)  output (us)  window (us)  shortest (us)  slew share  peak (uA)  VCM sink (uA)  ramp peak (uA)
======  =========  ===========  ===========  =============  ==========  =========  =============  ==============
tt_m40  1.59       8.20         4.58         3.93           0.31        18.8       50.8           18.1
tt_27   1.58       7.61         4.16         3.56           0.25        23.2       45.8           22.5
tt_85   1.35       7.68         3.74         3.34           0.21        26.2       43.7           26.0
ss_m40  1.75       8.73         5.42         4.70           0.29        17.7       48.9           16.8
ss_27   1.74       7.37         4.85         4.22           0.25        22.2       44.4           21.2
ss_85   1.66       7.78         4.46         3.92           0.22        25.3       39.3           24.8
ff_m40  1.46       7.31         3.84         3.21           0.33        20.0       53.4           19.5
ff_27   1.36       7.22         3.48         2.97           0.26        24.3       49.2           24.0
ff_85   1.09       6.20         3.12         2.83           0.20        27.4       46.8           28.1
======  =========  ===========  ===========  =============  ==========  =========  =============  ==============

The longest output settling, 9.67 us on SKY130 and 8.73 us on SG13G2 at ss, -40 C, is the case
with EN wired to a supply that ramps for 1 us, timed from the start of the ramp. The cases that
enable from rest settle within 8.60 us on SKY130 and 8.18 us on SG13G2 at that corner. Within
the window the supply carries the follower's current, the boost on SKY130 and the timer's
current. The peak over 0.2 us falls just after the bias comes up, some 2 uA above the window's
steady current for about 0.3 us (scratch runs at 85 C).

The kinds of enable at ss, -40 C on SKY130:

=============  =========  ===========  ===========  ==============  ==========  =========
enable         bias (us)  output (us)  window (us)  Z arrives (us)  slew share  peak (uA)
=============  =========  ===========  ===========  ==============  ==========  =========
first          1.03       8.60         5.38         2.11            0.25        16.9
first_in_low   1.03       8.60         5.38         2.11            0.25        16.9
first_in_high  1.03       8.60         5.38         2.19            0.27        16.9
first_en_tied  2.14       9.67         6.43         3.23            0.25        16.9
z_high         1.02       8.59         5.38         1.13            0.02        17.8
z_low          1.03       8.59         5.38         2.95            0.44        16.9
all_high       1.02       8.59         5.38         2.27            0.29        16.9
all_low        1.02       8.59         5.38         1.93            0.21        17.5
duty           1.02       8.59         5.38         1.22            0.05        16.9
=============  =========  ===========  ===========  ==============  ==========  =========

Power-down current:

SKY130:

======  ========  =============  =============
corner  ipd (nA)  from VDD (nA)  from VCM (nA)
======  ========  =============  =============
tt_27   0.648     0.635          0.0128
ss_27   0.613     0.6            0.0128
ff_27   0.887     0.874          0.0129
======  ========  =============  =============

SG13G2:

======  ========  =============  =============
corner  ipd (nA)  from VDD (nA)  from VCM (nA)
======  ========  =============  =============
tt_27   3.23      3.2            0.035
ss_27   0.978     0.951          0.027
ff_27   11.5      11.4           0.0829
======  ========  =============  =============

The standby bench's 1 TOhm shunts add at most 1.8 pA a node, some 0.5 nA on SKY130, which the
figures include.

The start-up device msi carries less than 1e-19 A at every corner on SKY130, with its gate s at
6.1 to 24.5 mV, and at most 4.68 pA on SG13G2 at ff, 85 C, with s below 2.8 mV (the supply bench's
``startup_pa`` and ``startup_gate``, same runs).

With the kit's sky130.lib.spice, which applies res_xhigh_po's temperature coefficient that
signoff's combined library drops, the enable bench read a peak supply current of 30.2 uA at
ff, 85 C and 30.4 uA at ss, 85 C, and a slew share of 0.54 at ss, -40 C (scratch runs with a
header of that library, before the switches at X and M were lengthened and the SKY130 timer's
capacitor was widened by 5%). Output settling is met with signoff's combined library; with
res_xhigh_po's temperature coefficient it misses 10 us at ss, -40 C for some phases of the tone
at the enable. All three are listed, with later figures, in
``lougyr:miss:fast_start_coefficient`` until the temperature study runs that library.

Fault
-----

The fault ``startup_removed`` (``tests/faults/startup_removed.patch``) deletes msi from the bias
generator. It is built with ``make netlists`` and must fail ``spec:bias_settling``. Without
msi the reference stays at leakage after an enable from power-down, FS stays low, and the enable
bench reads 15 us for bias and output in the cases from rest. The bench runs the rails deck
first, and where a case's bias ends below half the size report's IBIAS it gives both settling
figures as 15 us and runs no other deck. At 85 C the reference creeps up through leakage over
several microseconds without msi, which the bench still reads as unsettled. Both configurations
catch the fault in the same runs.

Not covered
-----------

- The release leaves the tone's value at that instant on CC, which moves Z by up to CC/C2 times
  the tone's amplitude for the servo's 10 to 50 us. The bench takes one phase a corner. A sweep
  of the tone's phase in steps of 45 degrees on SG13G2 at ss, -40 C moved out_settle from 7.5 to
  8.0 us (scratch runs of the rails deck before the switches at X and M were lengthened).
- The kick of X at the window's start takes Z to -0.44 V at ss, -40 C and -0.24 V at ff, 85 C on
  SKY130 for tens of nanoseconds (z_low case), which forward-biases the junctions at Z.
- Supply ramps slower than 1 us with EN wired to VDD were not run.
