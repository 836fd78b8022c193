Sizing
======

``lougyr size`` turns a target into a filter. A centre frequency, a quality factor, the
capacitor budget (C1 and the total capacitance CF at X), the supply and estimates of the
capacitance that the layout will add at Z, P and X go in. The gyrator's gm and G, C1, C2, the
drawn CF, RF, the coupling capacitor CC, the bias current, the supply currents and every device
size of the vdba come out, in a table (``size.txt``), in a machine-readable file (``size.json``)
and as the netlists of every cell that exists for both kits. The model's figures are then
centred by simulation at the target (Centring), so that the netlists written land on it. The
vdba generator and the vdba bench take their sizes and bias current from ``lougyr/sizing.py``,
and the SKY130 layout script reads the generated netlist, so the three read one source.

Method
------

The gyrator is first sized with gm = G and C1 = C2, which cancels the series terms of

    Zin = 1/gm + s C1/(gm G) - C1/(C2 G)

and leaves L = C1/(gm G). The tank then gives f0 = 1/(2 pi sqrt(L CF)) and Q = RF sqrt(CF/L),
so gm = G = 2 pi f0 sqrt(C1 CF) and RF = Q sqrt(L/CF). C2 stays at gm C1/G whatever the
parasitics are. CC is placed so that its corner with RF, 1/(2 pi RF CC), falls at f0/10.

The parasitics are compensated on a small-signal model of the whole tank
(``lougyr/equations.py``, class Tank). The model holds the vdba as an ideal transconductor and
buffer, C1, C2, R, RDC from W to X, CF, RF, CC and the capacitances at Z and P. Those are the
target's layout estimates plus fixed estimates of the vdba's own capacitance, 0.2 pF at Z and
0.1 pF at P, which the schematic holds already and the ideal model lacks. It reads f0 at
the peak of abs(OUT/IN) and Q as f0 over the -3 dB bandwidth, as the ac bench will. A
fixed-point iteration scales the drawn CF by the square of the f0 error and RF by the Q error
until both are within 1e-6 of the target, and CC follows RF. The difference between the target
CF and the drawn one is the effective Cz. A capacitance at Z acts mainly as a shunt capacitor
at X and a parallel loss, which is why CF, not C2, takes it.

The currents follow gm. The pair's bias current is gm over the pair's gm/ID, each folded
branch carries 1/1.7 of it on SKY130 and half of it on SG13G2, and the flipped voltage follower carries 4 uA on SKY130 and 6 uA on
SG13G2 at the design target, scaled with the square root of gm for other targets, because its
output impedance falls with the square of its current and must stay below 1% of R. The supply
current counts every branch from VDD of the vdba, the two branches of the reference, and in the
fast-start window the timer's charging and inverter currents (a quarter of the pair's current)
and on SKY130 the boost of half the follower's current (the duty-cycle document). On SG13G2 each booster's tail and the bootstrap follower add
a third of the pair's current, and the nfet cascode's gate branch is dropped. A target whose
current at 85 C exceeds 30 uA is refused (Supply at 85 C).

Device widths come from the tool's own gm/ID tables. Every mirror and sink of one type runs at
the density (ID/W) that the kit's table gives at the chosen gm/ID and the family's length, so a
width is the device's current over that density. The pair's unit device is sized the same way
at its own gm/ID and L = 2 um, four units a side. The follower, the cascode and bias diodes, the
level shifter, the MOS capacitor and the switches keep the sizes of the first build, and so do
the SG13G2 nfet cascode, pfet mirror and cascode of the fold, the follower's source and cascode,
and the boosters' pairs and mirrors. Those of them that carry a branch or follower current are
scaled with that current from 1 uA a branch and the kit's follower current, so that their
density and Vgs stay where the headroom chain put them. On SG13G2 the mirrors that the tables
size are built of equal fingers, one for IBIAS/2 of an nfet and one for IBIAS/3 of a pfet, so
that each copies its diode finger for finger.

=================  ==============  ==============
choice             SKY130          SG13G2
=================  ==============  ==============
mirror length      2 um            4 um
nfet gm/ID         17.5 S/A        14.5 S/A
pfet gm/ID         13.0 S/A        15.0 S/A
pair gm/ID, L      13.5 S/A, 2 um  12.0 S/A, 2 um
follower current   4 uA            6 uA
=================  ==============  ==============

On SKY130 the pair's gm/ID is set by the tail's headroom at ss, -40 C. A denser pair needs more
Vsg and leaves the tail less room. On SG13G2 the tail has room to spare, and the pair runs at
the plan's 12 S/A. Its nfet mirrors run at 14.5 S/A, so that the nfet diodes keep 50 mV of Vgs
above their saturation voltage at ff, 85 C.

The ratio of RB to R in unit resistors is chosen by ``sizing.rb_units`` from the input pair's gm
times RB, simulated with the bias cell at tt and 27 C. Since the pair copies the reference's
density, gm scales as 1/RB, and the function returns the fewest units in R for which a whole
number of units in RB puts gm R within 1% of its target (1, or the value that centres the L
error). It is tested on the SKY130 figures of the plan's first review (gm RB = 0.833, 0.876 and
0.922). The simulated gm RB, the centred gm R, the whole units of the capacitors and the trims of
the simulated bandpass come from the centring below, and the filter document describes how they
move gm, G, RF and CC away from the first pass.

Centring
--------

The model leaves out most of the vdba, so the gm and RF trims and the gm R that centres the L
error come from simulating the sized filter at tt and 27 C on the schematic, and they differ
from one target to the next. ``lougyr size`` therefore runs the centring loop of
``lougyr/centre.py`` at the target it is given. Each step sizes the filter with the current
trims and runs three decks in its own folder: the passives and the bias reference (the unit
capacitor, the resistor's value per length), the zin bench's gyrator with its bias at R scaled
by 0.96, 1 and 1.04 (gm RB and the gm R where the signed L error crosses zero, held within 0.9
to 1.1), and the bandpass's ac response from f0/10 to 10 f0 (f0 at the peak and Q over the -3 dB
bandwidth). gm then takes two thirds of the f0 error and RF two thirds of the Q error. R and RB
are whole units drawn within 1% of their ratio, or within what 0.5% of L error allows at the
measured lever, so a new ratio inside that band is not taken, since it would only toggle the
unit counts and with them gm R by a few percent (a SKY130 target at 0.5 MHz and C1 = 10 pF
toggled between 6, 8, 14 and 26 units in R and did not settle in 12 steps before this rule). The
loop has settled when the ratio is held, the pair's gm is within 0.2% of the design's, f0 within
0.2% and Q within 1% of the target. The netlists written are those of the settled step, so they
are the ones simulated. A loop that has not settled after its step count (12, ``--steps``)
refuses the target with one line and writes nothing.

The zin and ac decks carry the target's estimates as capacitors from Z, P and X to ground, so that
the trims land the filter with the capacitance that its layout will add rather than undo the
compensation on the bare schematic. size.txt prints the simulated f0 and Q with the estimates
and on the bare schematic, which ``signoff sim ... ac --schematic`` reads, beside the model's.
The estimates are what the layout adds to the schematic. At the design target they are 20 fF at
Z and 20 fF at P, the layout's budget of 40 fF at Z plus 0.9 times P split evenly, and 57 fF at X
for C2's bottom plate, and they stand until the gyrator is extracted.

The design target's centring is committed in ``lougyr/tables/centre_KIT.json``. ``lougyr
centre`` writes it, and ``lougyr size`` reads it instead of running the loop where the kit and
every field of the target are those that the file records. The file also holds what ``lougyr
centre`` measures once the loop has settled: the currents at 85 C and the fast-start window
(below). A file that cannot be read, lacks a field or holds a field that is not a positive
number is refused, and so is a stale file, found at a bias current more than 0.2% from the one
that the target now sizes to, or for another design than the sizing now gives (the file keeps a
digest of every figure of the design that it centred). Either stops ``lougyr size`` and every
bench that reads the design target with one line that asks for ``lougyr centre``.
``--model-only`` skips the loop, applies the design target's trims and says in size.txt that its
figures are the model's.

The plan's first reading put 0.2 pF at Z and 0.1 pF at P into the target's estimates and so into
the simulated tank, on top of the vdba's own capacitance in the schematic. The loop then landed
the tank with them at 0.999 MHz and Q = 2.00, but the bare schematic read 1.085 MHz and Q = 2.58
on SKY130 and 1.080 MHz and 2.56 on SG13G2, where the Q rows at the corners would have failed, and
gm rose by 6 to 7% (``lougyr centre`` into a scratch folder, 2026-12-25). Those two figures are
now the model's estimate of the vdba's own capacitance.

Supply at 85 C
--------------

The supply row binds at 85 C, where the constant-gm bias runs above its 27 C current (1.73 uA at
tt, 27 C and 2.07 uA at tt, 85 C on the SKY130 schematic, and 8% more with res_xhigh_po's
coefficient). The ratios are taken over the sized currents of the model, which lie below the
simulated ones at 27 C.
The supply budget refuses a target on the sized currents times ratios measured at the design
target by ``lougyr centre``, at tt, ss and ff, 85 C, with the library that applies the resistors'
temperature coefficient (sky130.lib.spice on SKY130, whose combined library drops
res_xhigh_po's, and the kit's own on SG13G2):

==================  =================================================================  ======  ======
ratio               measured                                                           SKY130  SG13G2
==================  =================================================================  ======  ======
hot_steady          worst supply current at 85 C (supply bench) over the sized steady  1.481   1.192
hot_window          worst mean current over the second half of the fast-start window,  1.423   1.176
                    up to 0.1 us before its end (enable bench, ``fs_idd_settled``),
                    over the sized window current
hot_peak            worst 0.2 us peak in the window (``fs_idd_peak``) over the same    1.536   1.207
==================  =================================================================  ======  ======

A target is refused where the sized steady current times hot_steady or the sized window current
times hot_window exceeds 30 uA. The peak times hot_peak is printed against the project's
``fast_start_current`` row and refuses nothing. It holds the kick of P through C1 as the clamp
of W closes, which does not follow the branch currents, and the design target itself reads
31.1 uA there on SKY130 with the coefficient (``lougyr:miss:fast_start_coefficient``), so a
refusal on it would refuse the design target. At the design target SKY130 reads 26.4 uA steady
and 28.8 uA settled in the window, and SG13G2 26.5 and 26.6 uA. On SKY130 with C1 = 5 pF and
CF = 2 pF the budget ends near 1.04 MHz, and 1.3 MHz is refused, though its 27 C window current
is under 30 uA (``tests/test_sizing.py``).

Ready time
----------

size.txt prints the time from enable until the output is within 1% of its final amplitude as
the time from enable to the end of the fast-start window, which holds the bias's start, plus the
tank's ring-up to 1%, ln(100) 2Q/w0 = 1.47 Q/f0. The window is measured by ``lougyr centre`` with
the enable bench's power-up and rail cases at the design target, at tt, 27 C (4.59 us on SKY130,
4.16 us on SG13G2) and at ss, -40 C, where the nine-corner runs of the duty-cycle document put the
longest window (6.47 and 5.42 us). It is not scaled to the target: the timer's charging device and
capacitor keep their sizes, and the reference runs at a fixed current density, so the timer's
current does not follow gm. A target whose ss, -40 C figure passes 10 us is sized and printed as
not meeting the enable rows.

Inputs
------

============  ========================================  =====================
option        quantity                                  design target
============  ========================================  =====================
--kit         sky130 or sg13g2, repeated                both
--f0          centre frequency (Hz)                     1meg
--q           quality factor                            2
--c1          C1 = C2 (F)                               5p
--cf          all capacitance at X (F)                  2p
--supply      supply (V)                                the kit's, 1.8 or 1.2
--cz          layout's estimate at Z (F)                20f
--cp          layout's estimate at P (F)                20f
--cx          layout's estimate at X (F)                57f
--rdc         servo resistor (Ohm)                      chosen by area
--tables      folder of the gm/ID tables                lougyr/tables
--model-only  the model with the design target's trims  off
--steps       most centring steps                       12
--work        folder of the centring's runs             build/centre
--out         output folder                             build/size
============  ========================================  =====================

Values take SPICE scale suffixes (5p, 1meg). The layout's estimates of the design target stand
until the gyrator is extracted, when they are replaced by the extracted capacitances less the
schematic's. ``make`` runs ``lougyr size --out build/netlists`` at the design target.

The tool's range is f0 = 0.5 to 2 MHz, Q = 1 to 4, C1 = 2 to 10 pF and CF = 1 to 5 pF, ends
included. A target is refused with exit status 2, one line on standard error and no file written
when: f0, Q, C1, CF, RDC or the supply is not a positive number, an estimate is negative, f0, Q,
C1 or CF lies outside the range, the supply lies more than 10% from the kit's, C1, CF, the drawn
CF or CC is smaller than the kit's smallest MIM capacitor (a square of the least width of its
rules, 2.76 fF on SKY130 and 2.13 fF on SG13G2), the parasitics take all of CF, the supply
current at 85 C exceeds the budget, a device would be narrower than the kit's least width, the
centring does not settle, the committed centring is missing, garbled or stale, the kit is
unknown (``nokit``) or missing under ``PDK_ROOT``, or a gm/ID table is missing or garbled.

The area row of the specification is a stretch row, so it refuses nothing. A target whose area
estimate passes 30000 um2 even with RDC at its 2 MOhm floor is sized there, and the size report
prints the estimate as over the stretch row (``tests/test_sizing.py`` sizes SG13G2 with
C1 = 7 pF just under and just past it).

Results
-------

The design target on both kits, from ``make`` (``lougyr size --out build/netlists`` with the
committed centring of 2026-12-26, commit 57ed8e2), typed out by ``doc/sizing_tables.py design``:

===================================  ======  ======
quantity                             SKY130  SG13G2
===================================  ======  ======
gm (uS)                              20.52   21.4
gm R                                 1.111   1.104
R (kOhm)                             54.13   51.57
L (mH)                               13.12   12.04
C1 = C2 (pF)                         4.974   4.998
CF drawn (pF)                        1.492   1.499
CF target less CF drawn (pF)         0.451   0.444
RF (kOhm)                            187     177.9
RF without parasitics (kOhm)         159.2   159.2
CC (pF)                              8.456   8.996
RB (kOhm)                            54.13   64.46
RDC (MOhm)                           10      3.8
f0 uncompensated (MHz)               0.909   0.909
Q uncompensated                      1.619   1.619
L error at f0/10 from RDC (%)        0.102   0.697
pair gm/ID (S/A)                     13.5    12
IBIAS, pair a side (uA)              1.52    1.783
folded branch (uA)                   0.8943  0.8916
follower (uA)                        4.065   6.227
vdba (uA)                            14.62   18.71
bias reference (uA)                  3.041   3.567
supply, steady (uA)                  17.66   22.28
supply, fast-start window (uA)       20.07   22.72
supply at 85 C, steady (uA)          26.16   26.52
supply at 85 C, window settled (uA)  28.55   26.69
supply at 85 C, window peak (uA)     29.15   27.34
ready after enable, tt 27 C (us)     7.1     7.08
ready after enable, ss -40 C (us)    8.83    8.2
f0 simulated, estimates (MHz)        1       0.9996
Q simulated, estimates               2.01    1.992
f0 simulated, bare (MHz)             1.028   1.026
Q simulated, bare                    2.027   2.008
===================================  ======  ======

The tank's figures are the same on both kits, because the model holds the vdba ideal. After
compensation the model gives 1.000 MHz and Q = 2.000 on both. Uncompensated, with CF = 2 pF and
RF = 159.2 kOhm, the same parasitics (the vdba's own and the layout's estimates), RDC and CC give
0.909 MHz and Q = 1.62. The rows of the simulated f0 and Q come from the centring files, and the
currents at 85 C and the ready times from the sized currents and the centring's ratios and windows.

Device sizes (W / L in um, one unit of the pair a side):

============  ===============  ===============
device        SKY130 W/L (um)  SG13G2 W/L (um)
============  ===============  ===============
mnb           2.95 / 2         3.38 / 4
mnb2          2.95 / 2         3.38 / 4
mpb           5.77 / 2         14.73 / 4
mpbn          3.39 / 2         none
mnb3          1.73 / 2         1.69 / 4
pair          1.65 / 2         1.01 / 2
mpt           11.54 / 2        29.46 / 4
mn            4.68 / 2         5.07 / 4
mnc           1.73 / 1         7.13 / 1
mpm           3.39 / 2         0.94 / 4
mpc           3.39 / 1         7.13 / 2
mpf           15.43 / 2        31.13 / 2
mnr           1.52 / 20        1.69 / 4
mnf1          8.13 / 1         34.25 / 1
mnf2          4.07 / 2         4.15 / 1
mnls          3.58 / 1         0.45 / 8
mncc          4 / 3.5          3 / 3
mnbc          0.45 / 8         none
mpbc          0.94 / 8         0.36 / 3.72
nswitch       1 / 0.15         1 / 0.13
pswitch       1 / 0.15         1 / 0.13
ninv          1 / 0.15         1 / 0.13
pinv          1 / 0.15         1 / 0.13
mnfs          4 / 0.15         4 / 0.13
msp           0.42 / 2         0.15 / 20
msn           0.42 / 2         4 / 1
msi           4 / 1            1 / 1
zswitch_n     2 / 0.15         1 / 0.13
zswitch_p     2 / 0.15         1 / 0.13
clamp         1 / 0.15         1 / 0.13
slow_clamp    1 / 0.5          1 / 0.5
boost_switch  1 / 0.5          none
mtc           1.62 / 8         1 / 32
ctk           14 / 14          9.5 / 9.5
mtn           1 / 1            0.15 / 4
mpfb          7.72 / 2         none
mnf1b         4.07 / 1         none
mbt           none             4.91 / 4
mbsi          none             4.91 / 4
mnbx          none             3.57 / 8
mba           none             0.5 / 2
mbb           none             0.7 / 2
mbm           none             0.3 / 4
mbk           none             1.1 / 2
mbs           none             1.5 / 1
mnfc          none             49.81 / 1
============  ===============  ===============

The L error at f0/10 from RDC is a^2/(1 + a^2) with a = 1/(w C2 RDC): 2.47% at 2 MOhm and
0.10% at 10 MOhm. The plan quotes 0.5% at 10 MOhm, which does not follow from this expression.
A finite A0 lowers L at f0/10 by the fraction (f0/f)^2 CF/(C2 A0), 4% at A0 = 1000.

Schematic rows before and after
-------------------------------

The centring with the layout's estimates moved the design target's netlists. gm rose by 3% on
SKY130 and 2.5% on SG13G2, RF fell by 2.4% and 2.0%, and the bare schematic now reads f0 about
2.5% above 1 MHz and Q about 1% above 2, where the tank with the estimates lands on both. Every
row of both configurations was run again, with ``signoff run`` on a clean clone of commit 4c09f11
(before) and of commit 344b61e (after), 2026-12-25. The tables give each item's least and
greatest figure over its corners or samples, typed out by ``doc/sizing_tables.py rows`` from the
two runs' report.json files. Items without ``/schematic`` are judged after extraction.

SKY130:

============================  ================  ================
row                           before            after
============================  ================  ================
f0/schematic                  0.9772 to 1.011   1.004 to 1.038
q/schematic                   1.83 to 2.095     1.848 to 2.107
q_mismatch/schematic          1.449 to 2.401    1.464 to 2.416
supply_current/schematic      14.65 to 23.79    15 to 24.34
inductance_error/schematic    3.691 to 5.829    3.628 to 5.768
bias_settling/schematic       1.38 to 2.138     1.38 to 2.139
output_settling/schematic     7.245 to 9.425    7.174 to 9.669
powerdown_current/schematic   0.6129 to 0.8868  0.6131 to 0.887
vdba_a0                       7092 to 8047      7045 to 8015
vdba_rout                     273.6 to 321.9    268.2 to 315.2
vdba_margin                   121.4 to 221.7    120.8 to 219.6
vdba_margin_swing             80.1 to 186.2     80.3 to 184.8
vdba_buffer_gain              0.994 to 0.9944   0.994 to 0.9944
vdba_ringing                  0.1619 to 0.2007  0.1638 to 0.2026
vdba_margin_vcm               66.07 to 192.9    65.51 to 192.7
f0_in_offset/schematic        0.9772 to 1.011   1.004 to 1.038
q_in_offset/schematic         1.83 to 2.095     1.848 to 2.107
l_error_mismatch/schematic    1.039 to 8.826    1.142 to 8.78
fast_start_window/schematic   3.557 to 6.488    3.532 to 6.427
fast_start_slew/schematic     0.3934 to 0.4703  0.3935 to 0.4737
fast_start_current/schematic  17.44 to 28.27    17.84 to 28.72
============================  ================  ================

SG13G2:

============================  =================  =================
row                           before             after
============================  =================  =================
f0/schematic                  0.9686 to 1.033    0.9955 to 1.059
q/schematic                   1.812 to 2.296     1.825 to 2.317
q_mismatch/schematic          1.783 to 2.309     1.831 to 2.28
supply_current/schematic      15.9 to 25.77      16.3 to 26.49
inductance_error/schematic    0.6128 to 6.395    0.1222 to 6.164
bias_settling/schematic       1.091 to 1.765     1.093 to 1.752
output_settling/schematic     6.272 to 8.739     6.196 to 8.728
powerdown_current/schematic   0.9776 to 11.52    1.038 to 11.73
vdba_a0/schematic             9775 to 1.642e+04  9686 to 1.628e+04
vdba_rout/schematic           90.71 to 186.9     88.44 to 184.6
vdba_margin/schematic         51.82 to 72.31     51.81 to 74.19
vdba_margin_swing/schematic   -39.78 to 56.2     -40.6 to 55.92
vdba_buffer_gain/schematic    0.9975 to 0.9987   0.9975 to 0.9987
vdba_ringing/schematic        0.1791 to 0.2093   0.1793 to 0.2104
vdba_booster_pm/schematic     76.12 to 77.93     76.19 to 77.98
vdba_margin_vcm/schematic     51.74 to 71.59     51.73 to 71.48
f0_in_offset/schematic        0.9686 to 1.033    0.9955 to 1.059
q_in_offset/schematic         1.812 to 2.296     1.825 to 2.317
l_error_mismatch/schematic    0.2928 to 9.202    0.08188 to 6.541
fast_start_window/schematic   3.118 to 5.447     3.115 to 5.418
fast_start_slew/schematic     0.2027 to 0.3369   0.2022 to 0.3349
fast_start_current/schematic  17.35 to 26.63     17.72 to 27.43
============================  =================  =================

Every row that was met is still met on both kits. SG13G2's ``vdba_margin_swing`` stays out of
reach, at -40.6 mV against -39.8 mV before (``signoff/pending``). The tightest SKY130 rows moved
towards their limits: ``output_settling`` to 9.67 us (limit 10) in the case with EN tied to a
ramping supply at ss, -40 C, and ``fast_start_current`` to 28.7 uA. On SG13G2 the L error over
samples fell from 9.20 to 6.54%. The zin bench at ss_27 on SKY130 first landed on a latched
operating point with these netlists and now moves on to its next setting (the filter document,
Benches).

Targets away from the design target
------------------------------------

Three targets on both kits, each sized by ``lougyr size --kit KIT ... --out build/netlists`` in a
copy of the project at commit 7108898 and then run with ``signoff sim signoff/bpf_KIT.toml ac
--schematic`` at the nine corners (2026-12-25). The ac bench sweeps 100 kHz to 10 MHz, which holds
every band edge of these targets. The estimates are the command's defaults, 20 fF at Z and P and
C2's bottom plate at X. The table gives f0 (MHz) and Q with the estimates and on the bare
schematic at tt, 27 C from the size report, the L error at f0/10 with the estimates, and the
bare schematic's f0 and Q at each corner, typed out by ``doc/sizing_tables.py targets``.

===========  ==========================  ==========================  ==========================  ==========================  ===========================  ===========================
target       0.7 MHz, Q 1.5, 6 and 3 pF  0.7 MHz, Q 1.5, 6 and 3 pF  1.5 MHz, Q 3, 3 and 1.5 pF  1.5 MHz, Q 3, 3 and 1.5 pF  0.85 MHz, Q 2.5, 3 and 4 pF  0.85 MHz, Q 2.5, 3 and 4 pF
===========  ==========================  ==========================  ==========================  ==========================  ===========================  ===========================
kit          sky130                      sg13g2                      sky130                      sg13g2                      sky130                       sg13g2
estimates    0.6998, 1.498               0.6999, 1.493               1.5, 3.017                  1.499, 3.017                0.8502, 2.525                0.8508, 2.517
bare         0.7136, 1.5                 0.713, 1.496                1.547, 3.195                1.542, 3.187                0.8609, 2.656                0.8612, 2.638
L error (%)  3.33                        8.89                        7.77                        15.09                       -0.27                        -0.93
tt_m40       0.7033, 1.39                0.7216, 1.55                1.511, 2.81                 1.57, 3.37                  0.8501, 2.23                 0.8713, 2.86
tt_27        0.7136, 1.5                 0.713, 1.5                  1.547, 3.2                  1.542, 3.19                 0.8609, 2.66                 0.8612, 2.64
tt_85        0.7197, 1.55                0.7043, 1.46                1.566, 3.41                 1.516, 3.08                 0.8674, 2.9                  0.8509, 2.5
ss_m40       0.7019, 1.38                0.7119, 1.43                1.506, 2.77                 1.539, 2.94                 0.8487, 2.19                 0.8589, 2.39
ss_27        0.7123, 1.49                0.7046, 1.4                 1.543, 3.15                 1.515, 2.84                 0.8596, 2.6                  0.8504, 2.27
ss_85        0.7187, 1.54                0.6967, 1.38                1.563, 3.37                 1.492, 2.77                 0.8664, 2.85                 0.8411, 2.2
ff_m40       0.7046, 1.41                0.7317, 1.68                1.515, 2.86                 1.602, 3.95                 0.8514, 2.28                 0.8842, 3.58
ff_27        0.7148, 1.51                0.7216, 1.61                1.551, 3.24                 1.569, 3.62                 0.8622, 2.71                 0.872, 3.14
ff_85        0.7195, 1.55                0.7115, 1.55                1.565, 3.39                 1.539, 3.43                 0.8673, 2.89                 0.8599, 2.89
===========  ==========================  ==========================  ==========================  ==========================  ===========================  ===========================

Every target lands within 0.1% of f0 and 1% of Q at tt, 27 C with the estimates, and the bare
schematic reads f0 1.3 to 3.1% and Q up to 6.5% high. The corners move f0 by 2 to 4% and Q by 12
to 28% on SKY130. SG13G2's corners spread Q more at high Q and small capacitors (1.5 MHz, Q = 3:
2.77 to 3.95), and there the L error reads 15.1% at tt, 27 C, over the inductance_error row
(the design review, X1). None of these targets is the specification's, so its rows are not
applied to them.

Edges of the range
------------------

Each end of the range was run with the loop in the same copy (``lougyr size`` with the estimates'
defaults, 2026-12-25). Two targets are refused inside the range: SKY130 at 0.5 MHz with
C1 = 2 pF and CF = 1 pF, whose pair would be 0.35 um wide against the kit's least 0.42 um, and
SKY130 at 1 MHz with Q = 1, whose loop raised gm until the window's settled current at 85 C
reached 30.3 uA. The others land, typed out by ``doc/sizing_tables.py edges``:

=========================  ======  ====================  =============  ===========  ================  ==========  ============
target                     kit     f0, Q with estimates  bare           L error (%)  85 C window (uA)  ready (us)  C2/gm, CC/C2
=========================  ======  ====================  =============  ===========  ================  ==========  ============
0.5 MHz, Q 2, 2 and 1 pF   sg13g2  0.5002, 2.009         0.5191, 2.118  1.96         7.44              11          1.90, 0.83
2 MHz, Q 2, 2 and 1 pF     sky130  2.001, 1.993          2.094, 2.107   10.00        23                7.96        0.52, 1.03
2 MHz, Q 2, 2 and 1 pF     sg13g2  2.002, 1.999          2.083, 2.115   14.92        19.7              6.82        0.57, 1.25
1 MHz, Q 1, 5 and 2 pF     sg13g2  1.001, 0.9984         1.026, 0.992   10.67        27.7              6.82        0.96, 2.00
1 MHz, Q 1.2, 5 and 2 pF   sky130  1.001, 1.195          1.029, 1.19    5.30         29.8              8.26        0.96, 1.71
1 MHz, Q 1.2, 5 and 2 pF   sg13g2  1.001, 1.191          1.026, 1.187   10.55        27.3              7.1         0.97, 1.72
1 MHz, Q 4, 5 and 2 pF     sky130  0.9996, 3.998         1.028, 4.146   5.40         28.3              12.4        1.02, 0.47
1 MHz, Q 4, 5 and 2 pF     sg13g2  0.9985, 3.993         1.025, 4.144   7.55         26.1              11          1.02, 0.44
0.5 MHz, Q 2, 10 and 2 pF  sky130  0.5006, 2.006         0.5222, 1.957  4.53         20.9              12.4        2.93, 0.53
0.5 MHz, Q 2, 10 and 2 pF  sg13g2  0.5007, 1.983         0.5209, 1.931  5.61         19.8              11          2.83, 0.50
0.5 MHz, Q 2, 5 and 5 pF   sky130  0.5004, 2.005         0.5062, 2.044  0.78         23.6              12.4        1.26, 2.76
0.5 MHz, Q 2, 5 and 5 pF   sg13g2  0.5005, 1.999         0.506, 2.036   6.63         22.9              11          1.19, 2.67
=========================  ======  ====================  =============  ===========  ================  ==========  ============

Within the range the lowest bias currents meet the kit's least width on SKY130, and the highest
the supply at 85 C. The L error at tt, 27 C reaches 10.00% on SKY130 and 14.92% on SG13G2 at the
smallest C2 with the highest f0, and passes 10% on SG13G2 at Q = 1 and 1.2, which size.txt prints
as over the row (``lougyr:miss:l_error_away``). The
targets at 0.5 MHz need more than 10 us to be ready at ss, -40 C, and C2/gm or CC/C2 above the
design target's leaves the enable rows unshown.

Benchmark
---------

``python doc/size_benchmark.py sky130`` at commit 7108898 on an idle 8-core machine, one thread
a ngspice run (2026-12-25). Peak memory is the largest resident set of any one process of the
run.

====================================================  ==========  ===============
lougyr size --kit sky130                              wall time   peak memory
====================================================  ==========  ===============
design target, committed centring                     1.8 s       97 MB
f0 = 0.85 MHz, Q = 2.5, C1 = 3 pF, CF = 4 pF          98.1 s      147 MB
====================================================  ==========  ===============

The second centres in 6 steps of three ngspice runs each, one after the other, and runs the bare
schematic once more.

Published example
-----------------

The anchor circuit's published example ("VDBA-Based Lossless and Lossy Inductance Simulators
and its Filter Applications", section 3: C1 = C2 = 120 pF, R = 4.05 kOhm, gm = 246.913 uA/V,
and RF = 4 kOhm with CF = 100 pF in the voltage-mode bandpass) against ``lougyr.equations``
(``python doc/sizing_tables.py published``):

========  =========  =========
figure    equations  published
========  =========  =========
L (mH)    1.968      1.96
f0 (kHz)  358.7      337
Q         0.9016     0.4284
========  =========  =========

L agrees within 0.4% and is a test (``tests/test_equations.py``). The published f0 is 6% below
the ideal one, which the document puts down to the parasitic impedances of its CMOS VDBA. Its
Q of 0.4284 does not follow from the document's Q = RL CL/sqrt(Leq CL) with its element values,
which gives 0.90. Neither published figure is gated.

gm/ID tables
------------

``lougyr gmid`` sweeps nfet_01v8 and pfet_01v8 on SKY130 and sg13_lv_nmos and sg13_lv_pmos on
SG13G2 with ngspice, one run a device, each in its own folder under ``build/gmid`` with one
thread. Each device is 5 um wide in one finger, instantiated as the generator instantiates it,
with its source and body together, abs(VDS) at half the supply and abs(VGS) from 0 to the
supply in 10 mV steps, at L = 0.15 (SKY130) or 0.13 (SG13G2), 0.5, 1, 2, 4 and 8 um. The tables
in ``lougyr/tables`` (tt, 27 C) hold, for each length and VGS, ID, gm, gds, the total gate
capacitance with its overlaps, gm/ID, ID/W, gm/gds and fT. Rows below 1 pA are dropped. Other
corners are written on request (``lougyr gmid --process ss --temp -40``). ``make tables`` sweeps
them again into ``build/tables``, and the signoff configurations compare them with the
committed ones (``[[rebuilt]]``).

The sweep is ``lougyr/gmid.py``. Sizing reads the tables through ``lougyr/table.py``, which holds
the file format and the lookup and imports neither the generators nor ngspice.

A lookup interpolates on the part of a curve above the peak of gm/ID, where gm/ID falls and
ID/W rises with VGS. A gm/ID outside that part, or a length that was not swept, is refused.
The SKY130 pfet's gm/ID turns up briefly just above threshold (at 17.5 to 17.6 S/A for
L = 2 um), and a lookup that meets a gm/ID twice is refused as well.

The tables hold for devices 5 um wide. The kits' models change ID/W with width. At gm/ID = 12
and L = 2 um a 2 um device carries 0.89 (SKY130 nfet), 0.98 (SKY130 pfet), 0.98 (SG13G2 nfet)
and 1.05 (SG13G2 pfet) of the table's ID/W, and 0.84 to 1.36 of it at the table's VGS (the
operating-point deck of ``tests/test_gmid.py`` at W = 2 um, run for this document on
2026-12-25). The test at the table's VGS stands as a strict expected failure, listed as
``lougyr:miss:gmid_narrow_width``. Sweeps at the widths in use would remove it.

Checks
------

Each figure of the tool was compared once with a hand calculation or a second simulation.

=====================================  ====================================================  =====================
figure                                 compared with                                         test
=====================================  ====================================================  =====================
L, f0, Q, RF, gm, error terms          worked numbers of the design target and the example   test_equations.py
tank model, compensation               ngspice AC run of the same tank with ideal elements    test_compensation.py
                                       (f0 within 1% and Q within 2% after compensation,
                                       the uncompensated tank off by more)
gm/ID, ID/W                            ngspice operating point of a 5 um device, within 2%   test_gmid.py
total gate capacitance                 ngspice AC current into the gate, within 5%           test_gmid.py
bias current                           ngspice AC gm of one pair side at IBIAS, within 5%    test_sizing_sim.py
vdba supply current                    ngspice operating point of the vdba, within 10%       test_sizing_sim.py
smallest capacitor                     ngspice AC run of the kit's MIM device, within 10%    test_sizing_sim.py
widths                                 current over the table's density                      test_sizing.py
simulated f0 and Q of the netlists     a second ac run of the written netlist, with the      test_landing.py
written at a target                    estimates and bare, within 0.1% of the centring's,
                                       and f0 within 2% and Q within 3% of the target
L error with the estimates             the bare zin bench plus the linear model's share of   test_landing.py
                                       20 fF at Z and at P, within 25%
ready time at tt, 27 C                 the enable bench's power-up cases at a target away    test_landing.py
                                       from the design target, within 20%
settled current in the window          an operating point with FS held high, within 3%       test_landing.py
hot_steady                             signoff's supply row at 85 C times res_xhigh_po's     run, below
                                       63.09/58.29 kOhm
cold_f0                                signoff's f0 at ss, -40 C over tt, 27 C times         run, below
                                       63.09/70.04 kOhm
window from enable                     signoff's fs_window at tt, 27 C and ss, -40 C         run, below
=====================================  ====================================================  =====================

The last three were compared with ``signoff run signoff/bpf_sky130.toml`` at commit 344b61e,
whose combined library drops res_xhigh_po's coefficient, and the figures of ``lougyr centre``
at the same commit, which keep it. signoff's worst supply current at 85 C, 24.34 uA at ss, 85 C,
times 1.082 gives 26.34 uA against the 26.38 uA of the sized current times hot_steady. Its f0 of
1.0035 MHz at ss, -40 C over 1.0262 MHz at tt, 27 C, times 0.901, gives 0.881 against a cold_f0
of 0.877. Its fs_window reads 4.44 us at tt, 27 C and 6.43 us at ss, -40 C against 4.59 and
6.47 us, within 3%.

With 0.2 pF at Z and everything else ideal, ngspice reads 0.9486 MHz and Q = 1.765 before
compensation and 1.0000 MHz and Q = 2.000 after it (drawn CF 1.776 pF, RF 194.5 kOhm at
gm = 20 uS), as the model does (``tests/test_compensation.py``, 2026-12-25).

In the vdba, gm departs from G at tt, 27 C: the vdba bench reads 19.0 uS on SKY130 after
extraction and 20.7 uS on SG13G2 against 19.87 uS (``signoff run`` of both configurations,
2026-12-25). On the SKY130 schematic the tail carries 2.63 uA against the 2.95 uA sized
(``signoff sim signoff/bpf_sky130.toml vdba --schematic``), because its Vds differs from its
diode's. On SG13G2 the tail carries its sized 3.31 uA. The plain SG13G2 cell read 18.6 uS from
the same pair, and the boosted one reads 11% more. The bias cell sets gm R by the ratio of RB
to R, which takes up either.

Sizing runs
-----------

Each set of choices was run with ``signoff run`` of both configurations on 2026-12-25 (the
first two as scratch runs whose folders were not kept).

================================================  ==============================================
choices                                           result
================================================  ==============================================
SKY130 pfet gm/ID 13.5                            vdba_rout 502 Ohm at ss_85, against 500
SG13G2 pair gm/ID 15.5 (IBIAS 1.28 uA)            vdba_margin 22 to 27 mV at every corner: the
                                                  pfet mirror of the fold carries about 1 uA,
                                                  a third above its sized current
the choices of the table above (this release)     SKY130 meets every vdba row after extraction;
                                                  SG13G2 as listed in the vdba document
================================================  ==============================================
