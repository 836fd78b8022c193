vdba
====

The vdba is the transconductor and buffer of the active inductor. It delivers
Iz = gm (Vp - Vn) into its high-impedance output Z and copies Z to the low-impedance output W,
less one nfet Vgs. One Hdl21 generator, ``lougyr/circuits/vdba.py``, writes the cell for both
kits from the sizes that ``lougyr/sizing.py`` derives from the kits' gm/ID tables
(see the sizing document).

The transconductor is a pfet input pair folded into nfet cascodes, with a cascoded pfet mirror
on top. The pair sits in an n-well of its own tied to the tail, so that body effect does not
enter gm, and both the pair's drains and the load are cascoded, which puts A0 = gm/gz in the
thousands on SKY130. Each side of the pair is four equal unit devices in one common-centroid
row with a dummy at each end. The P side folds into the mirror's diode branch, so that a rise of
P drives current into Z.

The buffer is an nfet flipped voltage follower. Its follower device has its body tied to W in
an isolated p-well (deep n-well on SKY130), so the buffer's gain is one less only the device's
own conductance terms. A follower with its body at VSS would have a gain near 0.8, and a buffer
gain a puts a series resistance of about (1 - a) R into the inductor, which the tank cannot take.
A level shifter between the follower's drain and the shunt device's gate keeps the follower
saturated while W is only 0.35 to 0.4 V above VSS. The shunt device closes to VSS through a
series switch that opens in power-down. A MOS capacitor of about 0.12 pF at the follower's drain
(X1) sets the loop's dominant pole. Without it the loop rang at about 80 MHz, each swing 0.93 of
the one before, after a 1 uA step into W (a scratch run on the schematic at tt, 27 C, not kept).

The bias is taken from a current into IBIAS. An nfet diode makes the sink gate, a mirrored
branch makes the pfet gate, and long diodes in strong inversion make the two cascode gates.
On SG13G2 the branch that makes the pfet gate is cascoded, because the kit's nfet output
conductance moves a mirror by 20% between 0.25 V and 0.75 V of Vds. Its cascode gate comes from
a second diode stacked on the IBIAS diode, which leaves no loop through the pfet gate and so no
zero-current state.

Power-down opens the currents only. With EN low the nfet gates are pulled to VSS, the pfet gates
to VDD, and the shunt path of W is opened. No switch touches P, N, Z or W.

Ports
-----

=====  =========  ======================================================
port   direction  function
=====  =========  ======================================================
P      input      non-inverting input, at VCM through R in the gyrator
N      input      inverting input, the inductor node X
Z      output     current output, Iz = gm (Vp - Vn)
W      output     buffered copy of Z, one nfet Vgs lower
IBIAS  input      bias current into the cell, 1.47 uA (SKY130), 1.66 uA (SG13G2)
EN     input      high to enable
VDD    supply     1.8 V on SKY130, 1.2 V on SG13G2
VSS    supply     ground
=====  =========  ======================================================

The port order of the subcircuit is the order of this table.

Operating point
---------------

=========================  =============  =============
quantity                   SKY130         SG13G2
=========================  =============  =============
VCM, the DC level of P, N  0.40 V         0.35 V
IBIAS                      1.47 uA        1.66 uA
input pair, each side      1.47 uA        1.66 uA
each folded branch         0.87 uA        0.97 uA
flipped voltage follower   4 uA           6 uA
supply current             about 15 uA    about 18 uA
=========================  =============  =============

Every mirror device of one kit has one length and one current density, so that each width is
its current over the density. The generator gives SG13G2 devices fingers of at most 5 um,
because the kit's model loses current on a single wider finger (in a scratch operating-point run
at tt, 27 C, not kept, a 27.2 um device carried 2.3 uA where two of 13.6 um carried 4.0 uA at the
same bias).

Headroom
--------

The chain that fixes VCM is worked at ss, -40 C and at ff, 85 C. The input pair needs the tail's
Vds and its own Vsg below VDD, which bounds VCM from above. W sits at VCM plus the servo's offset
term, and Z one follower Vgs above W. Z must leave the nfet sink and cascode saturated below it
and the pfet mirror and cascode saturated above it, and W must leave the shunt device saturated.
The tables give each device's Vds against its saturation voltage with W at rest, from
``signoff sim signoff/bpf_sky130.toml vdba --schematic`` and
``signoff sim signoff/bpf_sg13g2.toml vdba --schematic`` (schematic, 2026-12-25). They and the
tables of figures below were typed out from those runs' folders by ``doc/vdba_tables.py``.

SKY130:

======  =======================  ======================  =====================
device  role                     ss_m40 Vds / Vdsat (V)  ff_85 Vds / Vdsat (V)
======  =======================  ======================  =====================
Z       node                     1.064                   0.958
W       node                     0.400                   0.400
xmpt    tail, from VDD           0.218 / 0.099           0.433 / 0.130
xmp2_0  input pair (N side)      1.319 / 0.097           1.064 / 0.127
xmn2    folded sink              0.262 / 0.079           0.303 / 0.115
xmnc2   nfet cascode at Z        0.802 / 0.071           0.655 / 0.099
xmpc2   pfet cascode at Z        0.447 / 0.100           0.457 / 0.121
xmpm2   pfet mirror              0.288 / 0.125           0.384 / 0.151
xmnf1   follower, Z to W         1.108 / 0.056           0.885 / 0.084
xmnf2   shunt at W               0.399 / 0.093           0.399 / 0.138
xmpf    follower source into X1  0.292 / 0.099           0.515 / 0.129
xmnls   level shifter            1.076 / 0.050           1.171 / 0.076
======  =======================  ======================  =====================

SG13G2:

======  =======================  ======================  =====================
device  role                     ss_m40 Vds / Vdsat (V)  ff_85 Vds / Vdsat (V)
======  =======================  ======================  =====================
Z       node                     0.675                   0.494
W       node                     0.348                   0.337
xmpt    tail, from VDD           0.316 / 0.117           0.462 / 0.161
xmp2_0  input pair (N side)      0.653 / 0.132           0.460 / 0.179
xmn2    folded sink              0.231 / 0.104           0.278 / 0.153
xmnc2   nfet cascode at Z        0.444 / 0.116           0.216 / 0.178
xmpc2   pfet cascode at Z        0.284 / 0.102           0.414 / 0.149
xmpm2   pfet mirror              0.241 / 0.173           0.292 / 0.240
xmnf1   follower, Z to W         0.616 / 0.091           0.359 / 0.138
xmnf2   shunt at W               0.347 / 0.100           0.336 / 0.147
xmpf    follower source into X1  0.237 / 0.117           0.504 / 0.161
xmnls   level shifter            0.838 / 0.237           1.003 / 0.320
======  =======================  ======================  =====================

On SKY130 the tail at ss, -40 C sets the ceiling (0.12 V of margin at VCM = 0.40 V), and every
other device keeps 0.1 V or more. The row ``vdba_margin_swing`` holds the cell with W moved
150 mV either side of its rest point, which covers the 70 mV signal swing at Z and the 82 mV that
a three-sigma offset of 6 mV gives through RDC. On SG13G2 the window at Z is about 0.45 to 0.8 V,
and the nfet cascode at Z leaves saturation at ff, 85 C when W moves 150 mV down.

Figures
-------

The vdba bench (``lougyr/benches/vdba.py``) runs copies of the cell at each corner, each with
its DC loop closed from W to N through 1 GOhm and N held at VCM by 1 F. The first has Z open and
gives A0 as the magnitude of v(Z)/v(P) at 10 Hz, and the buffer gain as that of v(W)/v(Z) at 1 MHz. The second holds Z on
1 F and gives gm from the current into it. The third holds Z on 1 F, injects an ac current into W
and gives the buffer's output impedance at 1 MHz. The fourth is powered down with its ports held
at the first one's voltages and gives the leakage into Z, and from it the drift of Z on
C2 = 5 pF over 9 ms of power-down. A second run drives the gyrator's C1 and R from W, holds Z,
and steps 1 uA into W; the ringing is the second extremum of W over the first. The saturation
margin is the least Vds - Vdsat over the conducting devices, leaving out the power-down switches,
the logic and the dummies. The bench takes the parameter ``wshift``, which moves W from its rest
point as the offset current through RDC does, and ``vcm``.

Each figure was compared once with a second calculation (``tests/test_vdba_a0.py`` and
``tests/test_vdba_bench.py``). A0 agrees with gm over the conductance at Z worked from the
operating point within 25%, gm with the pair's operating-point gm within 10%, rout with a run
that forces W with a voltage within 5%, the buffer gain with a run that drives Z within 0.3%, and
the shift with the follower's Vgs within 2%. The ringing measure reproduces
exp(-pi zeta / sqrt(1 - zeta^2)) on damped sines, and the drift is the leakage times 9 ms over
5 pF.

The rows of the cell, held at every corner, are:

=================  ===========  ===============================================
row                limit        condition
=================  ===========  ===============================================
vdba_a0            2000 min
vdba_rout          500 Ohm max  at 1 MHz
vdba_buffer_gain   0.99 min     at 1 MHz
vdba_ringing       0.25 max     about 45 degrees of phase margin
vdba_margin        50 mV min    at rest
vdba_margin_swing  50 mV min    W 150 mV either side of rest
vdba_margin_vcm    50 mV min    both inputs 56 mV either side of VCM
vdba_hold          50 mV max    stretch row, drift of Z over 9 ms of power-down
=================  ===========  ===============================================

SKY130, on the extracted layout, from ``signoff run signoff/bpf_sky130.toml`` (2026-12-25). The
columns swing and VCM give the least margin of the two conditions of each row.

======  ====  =======  ==========  =====  =======  ==========  ========  ===========  ==========  ========  ==========
corner  A0    gm (uS)  rout (Ohm)  gain   ringing  W - Z (mV)  idd (uA)  margin (mV)  swing (mV)  VCM (mV)  drift (mV)
======  ====  =======  ==========  =====  =======  ==========  ========  ===========  ==========  ========  ==========
tt_m40  8082  22.4     246         0.994  0.21     -659        14.4      120          120         65        0.571
tt_27   7967  19.0     301         0.994  0.19     -616        14.6      194          123         147       0.418
tt_85   7471  16.9     364         0.994  0.18     -584        14.8      213          101         196       2.02
ss_m40  8387  22.1     260         0.994  0.21     -675        14.4      108          107         52        0.63
ss_27   8227  18.8     311         0.994  0.19     -633        14.6      189          123         133       0.478
ss_85   7712  16.8     374         0.994  0.18     -600        14.7      207          100         195       1.16
ff_m40  7732  22.7     237         0.994  0.21     -642        14.4      133          133         78        0.511
ff_27   7656  19.2     293         0.994  0.19     -600        14.7      177          124         160       0.359
ff_85   7133  17.0     358         0.994  0.18     -567        14.8      192          102         192       3.43
======  ====  =======  ==========  =====  =======  ==========  ========  ===========  ==========  ========  ==========

SG13G2, on the schematic, from ``signoff run signoff/bpf_sg13g2.toml`` (2026-12-25):

======  ===  =======  ==========  =====  =======  ==========  ========  ===========  ==========  ========  ==========
corner  A0   gm (uS)  rout (Ohm)  gain   ringing  W - Z (mV)  idd (uA)  margin (mV)  swing (mV)  VCM (mV)  drift (mV)
======  ===  =======  ==========  =====  =======  ==========  ========  ===========  ==========  ========  ==========
tt_m40  835  22.2     257         0.973  0.21     -285        17.6      67           66          66        20.8
tt_27   663  19.0     381         0.967  0.20     -240        17.8      61           28          60        726
tt_85   536  16.9     522         0.962  0.19     -196        17.9      56           -79         11        6.3e+03
ss_m40  848  22.0     251         0.975  0.21     -328        17.4      68           29          67        5.9
ss_27   672  18.7     371         0.970  0.20     -282        17.6      63           16          62        254
ss_85   551  16.6     505         0.965  0.19     -238        17.8      59           -51         43        2.63e+03
ff_m40  823  22.5     266         0.971  0.21     -246        17.7      63           62          62        69.9
ff_27   654  19.3     395         0.965  0.20     -200        17.9      57           -3          56        1.93e+03
ff_85   490  17.2     542         0.959  0.19     -157        18.1      37           -106        -20       1.39e+04
======  ===  =======  ==========  =====  =======  ==========  ========  ===========  ==========  ========  ==========

SKY130 meets every row of the cell after extraction. SG13G2 misses A0 and the buffer gain at
every corner, rout at three corners, the margin at ff_85 and the swing and VCM rows at several
points, and these rows stand on ``signoff/pending`` with their best figures. Its leakage into Z,
0.40 nA at tt, 27 C, flows through the nfet cascode at Z with its gate at VSS.

SG13G2 attempts
---------------

Each attempt was run with ``signoff sim signoff/bpf_sg13g2.toml vdba --schematic`` at the nine
corners, the last with ``signoff run signoff/bpf_sg13g2.toml`` (2026-12-25), which holds SG13G2
to the schematic. In the last, the sizing tool set the pair's current for gm = G, and gm at
tt_27 fell from 24.9 uS to 19.0 uS, which lowered A0 with it.

=========================================================  ============  ============  ============
change                                                     A0            rout (Ohm)    margin (mV)
=========================================================  ============  ============  ============
SKY130 sizes at VCM = 0.45 V                               below 1       22k to 35k    not reached
SKY130 sizes at VCM = 0.35 V, long narrow shunt            306 to 977    2000 to 4200  not printed
mirrors at L = 4, fingers of 5 um at most                  528 to 909    1006 to 1852  -104 to 103
all mirrors at L = 8                                       493 to 1205   1043 to 1901  -23 to 14
level shifter before the shunt gate                        603 to 1074   444 to 819    16 to 29
pfet-gate branch cascoded, follower at 6 uA, wider         585 to 1088   244 to 523    30 to 69
follower and shunt, nfet cascode of 4/8
sizes from the gm/ID tables, gm = G, pair at 12 S/A        490 to 848    251 to 542    37 to 68
(this release)
=========================================================  ============  ============  ============

The nfet sink and cascode of this kit reach gm/gds of only 30 to 45 at 0.3 V of Vds, so the
conductance at Z comes from the nfet side. Longer sinks gain little and put their gate
capacitance on the folded node, where a load of about 0.9 pF at L = 8 puts a pole near 4 MHz by estimate. The
next attempt would raise the sink's Vds with a Z window widened by a lower-threshold follower, or
regulate the nfet cascode.

Layout
------

The SKY130 layout is drawn by ``layout/sky130/vdba.tcl`` with Magic's device generators, from
the generated netlist, and written to ``build/gds/vdba.gds`` with its abstract in
``build/lef/vdba.lef``. Three rows are stacked: the
substrate nfets with the follower in its own deep n-well block, the pfets in one n-well ringed by
an n-tap on VDD, and the input pair in its own n-well ringed by an n-tap on the tail, ordered
D A B B A A B B A D. A P+ ring on VSS encloses the cell. Each terminal rises on metal2, each net
runs on metal3 tracks in the channels, and metal4 joins a net's channels. The ports are labelled
on metal3 in the top cell. The cell is 58.0 um by 45.9 um (2689 um2 by signoff's bounding box).
``signoff run signoff/bpf_sky130.toml`` (2026-12-25) found it clean in Magic and KLayout DRC,
matching in LVS with sizes, and extracted it with 297 fF of wiring capacitance, and found the
LEF true of the layout.

Two checks of the project's own run on the GDS with ``make check-layout``. The guard-ring check
(``layout/checks/guard_ring.py``) finds one closed p+ tap ring outside every well, around every
gate of the cell, on the VSS net; the fault ``guard_ring_deleted`` removes the ring from the
script and must fail it. The centroid check (``layout/checks/centroid.py``) finds the gates on P
and on N in the pair's well, requires their centroids within 0.01 um and a dummy at each end of
the row. On this layout the two centroids coincide within 0.0001 um (``make check-layout``, 2026-12-25).
