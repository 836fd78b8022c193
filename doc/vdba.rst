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

On SG13G2 the nfet cascodes are gain-boosted and the follower's drain is bootstrapped to W,
because the kit's nfet sink and cascode reach gm/gds of only 30 to 45 at 0.3 V of Vds and the
plain cell stopped at A0 of 490 to 848 and a buffer gain of 0.959 to 0.975. The kit option
``BOOSTED`` in ``lougyr/sizing.py`` switches both in, as ``VBP_CASCODE`` does the cascoded bias
branch, and SKY130 keeps the plain cell.

Each side has a booster whose output drives the gate of its nfet cascode. It is a pfet pair on a
tail of IBIAS/3 from vbp, loaded by an nfet mirror, with its input on the folded node and its
reference on vbn, the sinks' own gate. The booster holds the folded node at the sink's gate
voltage, 0.26 V at ff, 85 C to 0.36 V at ss, -40 C, so the sink's Vds stays put as Z moves. A
pfet pair works with its inputs this close to VSS. The reference device is 1.4 times as wide as
the input device, which sets the folded node 25 to 29 mV below vbn and leaves that much more room
to the cascode at Z. These voltages are the Vds of mnb, mn1 and mn2 in the bench's first copy at
tt_27, ff_85 and ss_m40, from ``signoff sim signoff/bpf_sg13g2.toml vdba --schematic --out
build/signoff/vdba_sg13g2_5`` (2026-12-25). The pfet cascode is not boosted, since A0 exceeds
10000 with the nfet side alone. A pfet MOS capacitor of 1.1/2 um from each booster's output to
VDD sets the booster's dominant pole. The cascode's own gate capacitance hardly loads that node, because its source
follows its gate inside the loop, so without the capacitor the phase margin rested on the
cascode's width and the wiring (58.6 to 62.4 degrees in a schematic run of all nine corners without it).

The follower's drain is held at a fixed voltage above W. An nfet cascode (mnfc) between X1 and
the follower's drain takes its gate from W plus one pfet Vsg, made by a pfet source follower
(mpbs) in an n-well of its own and biased at IBIAS/3 from vbp. The follower's Vds is then the
difference of two Vgs and does not follow W, which takes the follower's output conductance out of
the buffer gain. mnfc sits in the follower's p-well, tied to W.

The bias is taken from a current into IBIAS. An nfet diode makes the sink gate, a mirrored
branch makes the pfet gate, and a long pfet diode in strong inversion makes the pfet cascode
gate. On SKY130 a long nfet diode makes the nfet cascode gate, and on SG13G2 the boosters do.
On SG13G2 the branch that makes the pfet gate is cascoded, because the kit's nfet output
conductance moves a mirror by 20% between 0.25 V and 0.75 V of Vds. Its cascode gate comes from
a second diode stacked on the IBIAS diode, which leaves no loop through the pfet gate and so no
zero-current state.

Power-down opens the currents only. With EN low the nfet gates are pulled to VSS (on SG13G2 the
boosters' outputs as well), the pfet gates to VDD, which also turns off the boosters' tails and
the bootstrap follower's source, and the shunt path of W is opened. No switch touches P, N, Z or W.

While FS is high, a transmission gate joins Z to X1, the follower's drain, so that the follower,
whose source the gyrator then holds at VCM, is the diode that sets Z at every enable. On SKY130 a
second follower device of half the width, diode-connected on a node that its own switch joins to
X1, takes half the follower's current more from a source of half mpf's width, so that Z slews
faster at the same current density. The cell makes fsb from FS with an inverter of its own.
With FS low every one of these devices is off or floats (the duty-cycle document).

Ports
-----

=====  =========  ======================================================
port   direction  function
=====  =========  ======================================================
P      input      non-inverting input, at VCM through R in the gyrator
N      input      inverting input, the inductor node X
Z      output     current output, Iz = gm (Vp - Vn)
W      output     buffered copy of Z, one nfet Vgs lower
IBIAS  input      bias current into the cell, 1.52 uA (SKY130), 1.783 uA (SG13G2)
EN     input      high to enable
FS     input      fast start, high for the window after each enable
VDD    supply     1.8 V on SKY130, 1.2 V on SG13G2
VSS    supply     ground
=====  =========  ======================================================

The port order of the subcircuit is the order of this table.

Operating point
---------------

=========================  ===============  ===============
quantity                   SKY130           SG13G2
=========================  ===============  ===============
VCM, the DC level of P, N  0.40 V           0.35 V
IBIAS, sized               1.52 uA          1.783 uA
IBIAS from cgm_bias        1.32 to 2.07 uA  1.26 to 2.03 uA
input pair, each side      IBIAS            IBIAS
each folded branch         0.59 IBIAS       IBIAS/2
flipped voltage follower   4.1 uA           6.2 uA
each booster's tail        none             IBIAS/3
bootstrap follower         none             IBIAS/3
supply current             11.6 to 18.6 uA  12.6 to 20.5 uA
=========================  ===============  ===============

The sized currents are those of ``lougyr size``, from which the widths follow
(``build/netlists/KIT/size.txt`` at the design target, commit 344b61e). The bias holds gm
and not the current, so the current from cgm_bias rises with temperature (the supply bench's
ibias over the nine corners, ``signoff run`` of both configurations, 2026-12-25, commit 344b61e),
and the follower and the folded branches follow it.

Every mirror device of one kit has one length and one current density, so that each width is
its current over the density. The generator gives SG13G2 devices fingers of at most 5 um,
because the kit's model loses current on a single wider finger (in a scratch operating-point run
at tt, 27 C, not kept, a 27.2 um device carried 2.3 uA where two of 13.6 um carried 4.0 uA at the
same bias). On SG13G2 every mirror is also built of equal fingers, one finger for IBIAS/2 of an
nfet and one for IBIAS/3 of a pfet, because a sink of wider fingers than its diode was 12% off its
current in an earlier scratch run (tt, 27 C, not kept). The supply currents are the
vdba bench's idd over the nine corners, with IBIAS from cgm_bias and the bias's own branches
left out.

Headroom
--------

The chain that fixes VCM is worked at ss, -40 C and at ff, 85 C. The input pair needs the tail's
Vds and its own Vsg below VDD, which bounds VCM from above. W sits at VCM plus the servo's offset
term, and Z one follower Vgs above W. Z must leave the nfet sink and cascode saturated below it
and the pfet mirror and cascode saturated above it, and W must leave the shunt device saturated.
The tables give each device's Vds against its saturation voltage with W at rest, from
``signoff sim signoff/bpf_sky130.toml vdba --schematic`` and ``signoff sim
signoff/bpf_sg13g2.toml vdba --schematic`` (2026-12-26, the netlists of commit 9def548, schematic,
IBIAS from cgm_bias). ``doc/vdba_tables.py`` typed them out from those runs' folders,
and the tables of figures below from the folders of the signoff runs that those tables name.

SKY130:

======  =======================  ======================  =====================
device  role                     ss_m40 Vds / Vdsat (V)  ff_85 Vds / Vdsat (V)
======  =======================  ======================  =====================
Z       node                     1.059                   0.974
W       node                     0.400                   0.400
xmpt    tail, from VDD           0.224 / 0.095           0.407 / 0.146
xmp2_0  input pair (N side)      1.332 / 0.092           1.049 / 0.141
xmn2    folded sink              0.244 / 0.075           0.343 / 0.128
xmnc2   nfet cascode at Z        0.815 / 0.068           0.631 / 0.109
xmpc2   pfet cascode at Z        0.506 / 0.094           0.450 / 0.135
xmpm2   pfet mirror              0.234 / 0.118           0.375 / 0.170
xmnf1   follower, Z to W         1.095 / 0.054           0.926 / 0.091
xmnf2   shunt at W               0.399 / 0.088           0.398 / 0.155
xmpf    follower source into X1  0.305 / 0.094           0.474 / 0.145
xmnls   level shifter            1.083 / 0.049           1.148 / 0.081
======  =======================  ======================  =====================

SG13G2:

======  =======================  ======================  =====================
device  role                     ss_m40 Vds / Vdsat (V)  ff_85 Vds / Vdsat (V)
======  =======================  ======================  =====================
Z       node                     0.657                   0.473
W       node                     0.348                   0.334
xmpt    tail, from VDD           0.336 / 0.108           0.450 / 0.165
xmp2_0  input pair (N side)      0.527 / 0.121           0.519 / 0.185
xmn2    folded sink              0.336 / 0.111           0.231 / 0.179
xmnc2   nfet cascode at Z        0.321 / 0.087           0.242 / 0.132
xmpc2   pfet cascode at Z        0.296 / 0.097           0.350 / 0.148
xmpm2   pfet mirror              0.247 / 0.192           0.376 / 0.290
xmnf1   follower, Z to W         0.169 / 0.089           0.199 / 0.136
xmnf2   shunt at W               0.347 / 0.108           0.333 / 0.172
xmpf    follower source into X1  0.263 / 0.107           0.411 / 0.164
xmnls   level shifter            0.816 / 0.202           0.934 / 0.333
xmpbt2  booster tail             0.285 / 0.108           0.467 / 0.165
xmpba2  booster input            0.245 / 0.133           0.354 / 0.205
xmnbo2  booster output           0.670 / 0.131           0.378 / 0.211
xmnfc   follower cascode         0.420 / 0.087           0.257 / 0.133
xmpbs   bootstrap follower       0.826 / 0.103           0.679 / 0.158
xmpbsi  bootstrap source         0.374 / 0.108           0.521 / 0.165
======  =======================  ======================  =====================

On SKY130 the tail at ss, -40 C sets the ceiling (0.13 V of margin at VCM = 0.40 V), and every
other device keeps 0.1 V or more. The row ``vdba_margin_swing`` holds the cell with W moved
150 mV either side of its rest point, which covers the 70 mV signal swing at Z and the 82 mV that
a three-sigma offset of 6 mV gives through RDC.

On SG13G2 every conducting device keeps 50 mV with W at rest and with VCM moved, with IBIAS from
cgm_bias, but with little to spare at 85 C. The bias carries 1.87 uA at ss, 85 C against the
1.778 uA of the sizing, and 1.26 uA at ss, -40 C, so the sizes were set on its own current over
temperature (attempts 4 and 5 below). The level shifter (mnls) holds X1 low enough to leave the
follower's source (xmpf) saturated at ss, 85 C, where the nfet Vgs are largest, and the cascode
gate diode (mpbc) is long enough to give the pfet mirror its Vds at -40 C. The least margins are
51.8 mV in the sink (xmn2) at ff, 85 C and 51.9 mV in the pfet cascode at Z (xmpc2) at
ss, 85 C with VCM at 0.406 V. The swing row is out of reach. The four devices of the stack at Z, sink and cascode below it and
mirror and cascode above it, share VDD, so their Vds add up to 1.2 V at any Z. Less their four
saturation voltages and 50 mV each, what is left is the room that Z can move in, had each bias
been placed at its best:

======  =============  ===============  ===========
corner  Vdsat sum (V)  room for Z (mV)  needed (mV)
======  =============  ===============  ===========
ff_85   0.750          250              300
ss_85   0.746          254              300
tt_85   0.749          251              300
tt_27   0.629          371              300
ff_m40  0.499          501              300
======  =============  ===============  ===========

The sums are of the saturation voltages of xmn2, xmnc2, xmpc2 and xmpm2 in the same run, typed
out by ``doc/vdba_tables.py``. At 85 C the stack leaves 250 to 254 mV for a swing of 300 mV,
before the follower's cascode, which has 77 mV of room upward at ff, 85 C. The mirror holds most
of the shortfall. Its gate is its cascode's drain, so its Vsg must cover both devices' saturation
voltages and 100 mV, which keeps it in strong inversion with a saturation voltage of 0.29 V at
ff, 85 C against 0.16 V in weak inversion.

Figures
-------

The vdba bench (``lougyr/benches/vdba.py``) runs copies of the cell at each corner, each with
its DC loop closed from W to N through 1 GOhm and N held at VCM by 1 F. Each copy takes IBIAS
from a cgm_bias of its own (its schematic, ``build/netlists/KIT/cgm_bias.spice``), so that the
current follows the corner as it does in the filter, and idd leaves the bias out. The first has Z open and
gives A0 as the magnitude of v(Z)/v(P) at 10 Hz, and the buffer gain as that of v(W)/v(Z) at 1 MHz. The second holds Z on
1 F and gives gm from the current into it. The third holds Z on 1 F, injects an ac current into W
and gives the buffer's output impedance at 1 MHz. The fourth is powered down with its ports held
at the first one's voltages and gives the leakage into Z, and from it the drift of Z on
C2 = 5 pF over 9 ms of power-down. A second run drives the gyrator's C1 and R from W, holds Z,
and steps 1 uA into W; the ringing is the second extremum of W over the first. The saturation
margin is the least Vds - Vdsat over the conducting devices, leaving out the power-down switches,
the logic and the dummies. The bench takes the parameter ``wshift``, which moves W from its rest
point as the offset current through RDC does, and ``vcm``. At those points only the
first run is made, because their rows read the margin alone, and the step and the booster loops
run at rest.

On SG13G2 a third run opens each booster's loop in its own copy of the cell, with Z on
C2 = 5 pF. The booster's input gate is moved to a new node that reaches the folded node through
1 GH, for the operating point, and an ac source through 1 F. A copy of the input device's gate
stays on the folded node with its drain and source on the booster's tail, so the node keeps its
load. The loop gain is -v(fold)/v(gate) from 10 Hz to 10 GHz, and the booster's phase margin is
read where its magnitude falls through one, the lesser of the two sides. The Z-side loop is
below one at 10 Hz, because Z is open there and the cascode's current cannot change, and rises
to its mid-band gain of about 32 by 10 kHz (``tests/fixtures/vdba_sg13g2_tt_27.loop2.txt``,
recorded from the same run at tt_27).

Each figure was compared once with a second calculation (``tests/test_vdba_a0.py`` and
``tests/test_vdba_bench.py``). A0 agrees with gm over the conductance at Z worked from the
operating point within 25%, gm with the pair's operating-point gm within 10%, rout with a run
that forces W with a voltage within 5%, the buffer gain with a run that drives Z within 0.3%, and
the shift with the follower's Vgs within 2%. The ringing measure reproduces
exp(-pi zeta / sqrt(1 - zeta^2)) on damped sines, and the drift is the leakage times 9 ms over
5 pF. The phase-margin measure reads a two-pole loop of ideal elements, opened as the bench opens
a booster, within 0.5 degree and 2% of the margin and crossing worked from its poles
(``tests/test_booster_loop.py``), and the booster loop's mid-band gain in the cell agrees within
5% with the booster's gm over its output conductance times the cascode's follower gain, from the
operating point (``tests/test_vdba_a0.py``, 32.2 against 31.9 at tt, 27 C).

The rows of the cell, held at every corner, are:

=================  ===========  ===============================================
row                limit        condition
=================  ===========  ===============================================
vdba_a0            2000 min
vdba_rout          500 Ohm max  at 1 MHz
vdba_buffer_gain   0.99 min     at 1 MHz
vdba_ringing       0.25 max     about 45 degrees of phase margin
vdba_booster_pm    45 deg min   SG13G2, each booster's loop, Z on C2
vdba_margin        50 mV min    at rest
vdba_margin_swing  50 mV min    W 150 mV either side of rest
vdba_margin_vcm    50 mV min    both inputs 56 mV either side of VCM
vdba_hold          50 mV max    stretch row, drift of Z over 9 ms of power-down
=================  ===========  ===============================================

SKY130, on the extracted vdba with IBIAS from the extracted bias, from ``signoff run
signoff/bpf_sky130.toml`` (2026-12-26, the netlists of commit 9def548). The columns swing and VCM
give the least margin of the two conditions of each row.

======  ====  =======  ==========  =====  =======  ==========  ========  ===========  ==========  ========  ==========
corner  A0    gm (uS)  rout (Ohm)  gain   ringing  W - Z (mV)  idd (uA)  margin (mV)  swing (mV)  VCM (mV)  drift (mV)
======  ====  =======  ==========  =====  =======  ==========  ========  ===========  ==========  ========  ==========
tt_m40  7654  21.1     298         0.994  0.20     -653        11.7      132          132         77        1.1
tt_27   7811  21.4     277         0.994  0.18     -623        15.3      179          117         130       0.884
tt_85   7226  21.6     279         0.994  0.17     -600        18.2      204          82          178       2.99
ss_m40  7923  20.9     309         0.994  0.20     -670        11.8      119          119         63        1.22
ss_27   7987  21.3     286         0.994  0.18     -640        15.4      171          116         116       1.01
ss_85   7306  21.5     287         0.994  0.16     -618        18.3      185          81          162       2.16
ff_m40  7331  21.2     291         0.994  0.20     -636        11.7      139          139         90        0.982
ff_27   7570  21.6     271         0.994  0.18     -606        15.2      184          118         144       0.762
ff_85   7034  21.6     275         0.994  0.16     -583        18.0      218          84          179       4.39
======  ====  =======  ==========  =====  =======  ==========  ========  ===========  ==========  ========  ==========

SG13G2, on the schematic, from ``signoff run signoff/bpf_sg13g2.toml`` (2026-12-26, the netlists of commit 9def548):

======  =====  =======  ==========  =====  =======  ==========  ========  ===========  ==========  ========  ==========  ========
corner  A0     gm (uS)  rout (Ohm)  gain   ringing  W - Z (mV)  idd (uA)  margin (mV)  swing (mV)  VCM (mV)  drift (mV)  PM (deg)
======  =====  =======  ==========  =====  =======  ==========  ========  ===========  ==========  ========  ==========  ========
tt_m40  16335  22.0     101         0.999  0.21     -266        13.6      57           56          56        16.4        77
tt_27   13036  21.4     117         0.998  0.20     -222        16.9      71           23          70        747         77
tt_85   10357  20.9     138         0.998  0.19     -179        19.7      74           -24         71        7.36e+03    78
ss_m40  16180  20.8     118         0.999  0.21     -309        12.6      55           49          54        3.92        76
ss_27   12834  20.4     138         0.998  0.19     -264        15.9      69           0           68        203         77
ss_85   10190  20.0     180         0.997  0.18     -222        18.7      65           -41         52        2.42e+03    77
ff_m40  15959  23.1     88          0.999  0.21     -226        14.7      55           22          54        69.4        78
ff_27   12729  22.4     104         0.998  0.20     -182        17.9      67           -10         64        2.47e+03    78
ff_85   9709   21.7     123         0.998  0.19     -139        20.6      52           -41         52        1.99e+04    78
======  =====  =======  ==========  =====  =======  ==========  ========  ===========  ==========  ========  ==========  ========

SKY130 meets every row of the cell after extraction, with the pfet cascode's bias diode (mpbc)
widened from 0.75/8 to 1.05/8 for the current that the bias carries at 85 C. SG13G2 meets every
row on the schematic but the swing row, which is out of reach (see Headroom), and the stretch
row ``vdba_hold``. Its leakage into Z, 0.41 nA at tt, 27 C and 11.1 nA at ff, 85 C, flows
through the nfet cascode at Z with its gate at VSS. The booster loops keep 76.2 to 78.0 degrees
of phase margin at rest and cross unity at 9.7 to 11.4 MHz, 14 to 17 times above the vdba's own
unity gain with Z on C2 (gm/(2 pi C2), about 0.68 MHz), so the pole-zero doublet that a booster leaves in the
transconductor lies far above f0.

SG13G2 attempts
---------------

Each attempt was run with ``signoff sim signoff/bpf_sg13g2.toml vdba --schematic`` at the nine
corners, and the last of each kind also with ``signoff run signoff/bpf_sg13g2.toml``
(2026-12-25), which holds SG13G2 to the schematic. The first seven changed the sizes of the
plain cell. In the seventh, the sizing tool set the pair's current for gm = G, and gm at tt_27
fell from 24.9 uS to 19.0 uS, which lowered A0 with it.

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
=========================================================  ============  ============  ============

The nfet sink and cascode of this kit reach gm/gds of only 30 to 45 at 0.3 V of Vds, so sizes
alone could not lift A0. The three topology attempts below each record every row's figure in
``doc/attempts/vdba_sg13g2_1.txt`` to ``_3.txt``, with the sizes that differ from the committed
ones, and the row ``vdba_margin_swing`` names the three as its ``out_of_reach`` records. They ran
with IBIAS from a fixed source. Attempts 4 and 5 resized the cell after the bench took IBIAS
from cgm_bias, and record their runs (``--out build/signoff/vdba_sg13g2_4`` and ``_5``) in
``_4.txt`` and ``_5.txt``.

===============================================  ==============  ================  ============  =============  =============
change                                           A0              buffer gain       margin (mV)   swing (mV)     VCM (mV)
===============================================  ==============  ================  ============  =============  =============
1. boosted nfet cascodes, bootstrapped follower  8388 to 12339   0.9966 to 0.9986  -7.1 to 36.1  -67.8 to 40.7  -10.0 to 37.9
2. nfet mirrors at 14.5 S/A, buffer resized      10173 to 13646  0.9974 to 0.9986  50.6 to 65.8  -43.3 to 55.4  49.8 to 63.5
3. booster pair 1.2 to 1, mirror and follower    10086 to 13759  0.9975 to 0.9986  52.4 to 67.4  -41.7 to 55.7  51.5 to 65.7
resized, booster capacitors
4. IBIAS from cgm_bias, sizes for its current    9737 to 16378   0.9975 to 0.9987  51.8 to 72.9  -43.1 to 56.1  51.1 to 71.5
over temperature
5. attempt 4 with the follower at 33/1 and a     9775 to 16423   0.9975 to 0.9987  51.8 to 72.3  -39.8 to 56.2  51.7 to 71.6
wider mirror (this release)
6. attempt 5 with the follower at 30/1           9796 to 16414   0.9975 to 0.9987  51.8 to 71.6  -45.8 to 56.2  46.2 to 74.2
(abandoned)
===============================================  ==============  ================  ============  =============  =============

The first attempt met A0, rout, the buffer gain and the ringing at once, and missed the margins
at ff, 85 C, where the follower kept -7.1 mV and the nfet diodes and sinks less than 45 mV. The
second held the nfet mirrors at lower inversion and missed the VCM row by 0.2 mV at ff, -40 C in
the pfet mirror. The third lowered each folded node by the booster pair's offset, which gave the
cascode at Z room below, and a wider follower moved Z down into part of it, away from the pfet
cascode above. It also narrowed the pfet mirror for more Vsg and lengthened the cascode gate
diode to share that Vsg between mirror and cascode, and after the review of the change it put a
capacitor on each booster's output, which raised the least booster phase margin from 58.6 to 75.2
degrees.

With IBIAS from cgm_bias the sizes of attempt 3 missed 50 mV at rest at four corners, in the
follower's source at ss, 85 C (43.6 mV) and in the pfet mirror at -40 C (47.3 to 49.2 mV), and
with VCM moved at 8 of 18 points (40.6 mV). Attempt 4 widened the level shifter from 0.45/8 to
0.5/8, which lowers X1 by about 20 mV, lengthened the cascode gate diode from 0.4/3.65 to 0.4/3.8
for the mirror's Vds at -40 C, moved Z down at 85 C with a follower of 36/1, and lowered the
folded nodes with a booster pair of 1.4 to 1. It met both margin rows, but the ringing rose
from 0.210 to 0.219 and the least booster phase margin fell from 75.8 to 75.4 degrees. Attempt 5
took the follower back to 33/1, widened the pfet mirror from 1.0/4 to 1.05/4 and set the cascode
gate diode to 0.4/3.72, and a booster capacitor of 1.1/2 restored the phase margin. It meets both
margin rows and leaves every other row of the cell at or better than its figure with the sizes of
attempt 3 under the same bias. The widths are given as the family holds them, at 1 uA a branch
and the kit's follower current (the sizing document).

Of the filter's rows, attempt 5 leaves two a little worse than the sizes of attempt 3 under the
same benches: l_error_mismatch reads 9.20% against 9.15% (sample 1 of 30 at tt_27) and
output_settling 8.7388 us against 8.7379 us (ss_m40), both well within their rows (``signoff sim``
of the zin and enable benches on both sizings, 2026-12-25). Attempt 6 took the follower back to
30/1 (``doc/attempts/vdba_sg13g2_6.txt``, run kept as ``build/signoff/vdba_sg13g2_6``). It left
the L error at 9.20% and missed the VCM row at ss, 85 C (46.2 mV in the pfet cascode), so it was
abandoned. Scratch zin runs that took back one more change each (the booster pair at 0.6/2, the
pfet mirror at 1.0/4, the level shifter and the cascode gate diode together) read 9.19%, 9.18% and
9.20%, so the rise is shared by the changes that the margins need and is not held to the last
hundredth.

The swing row needs 300 mV of room at Z where the stack leaves 250 to 254 mV at 85 C, and stays
out of reach at -40.6 mV. The next attempt would free the pfet mirror's Vsg from its cascode, with
a plain diode on the reference side or a level shift before the mirror's gate, so that the mirror
can run in weak inversion.

Layout
------

The SKY130 layout is drawn by ``layout/sky130/vdba.tcl`` with Magic's device generators, from
the generated netlist, and written to ``build/gds/vdba.gds`` with its abstract in
``build/lef/vdba.lef``. Three rows are stacked: the
substrate nfets with the follower in its own deep n-well block, the pfets in one n-well ringed by
an n-tap on VDD, and the input pair in its own n-well ringed by an n-tap on the tail, ordered
D A B B A A B B A D. A P+ ring on VSS encloses the cell. Each terminal rises on metal2, each net
runs on metal3 tracks in the channels, and metal4 joins a net's channels. The ports are labelled
on metal3 in the top cell. The cell is 63.7 um by 48.4 um (3116 um2 by signoff's bounding box).
``signoff run signoff/bpf_sky130.toml`` (2026-12-25, commit 344b61e) found it clean in Magic and
KLayout DRC, matching in LVS with sizes, and extracted it with 375 fF of wiring capacitance, and
found the LEF true of the layout.

Two checks of the project's own run on the GDS with ``make check-layout``. The guard-ring check
(``layout/checks/guard_ring.py``) finds one closed p+ tap ring outside every well, around every
gate of the cell, on the VSS net; the fault ``guard_ring_deleted`` removes the ring from the
script and must fail it. The centroid check (``layout/checks/centroid.py``) finds the gates on P
and on N in the pair's well, requires their centroids within 0.01 um and a dummy at each end of
the row. On this layout the two centroids coincide within 0.0001 um (``make check-layout``, 2026-12-25).
