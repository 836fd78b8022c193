Temperature
===========

The constant-gm bias holds the input pair's gm at a fixed multiple of 1/RB, and RB is built of
the same unit resistor as R, so gm R stays put and f0 follows 1/(R C). Over temperature f0
therefore moves with the resistor's coefficient and with what is left of the bias's tracking. On
SKY130 res_xhigh_po falls by about 0.15% per kelvin, so f0 rises with temperature by 12 to 14%
from 27 to 125 C. On SG13G2 rppd rises by about 0.017% per kelvin, and f0 falls by about 2.4%
over the same span. The bias current rises with temperature to hold gm, and with it the supply
current.

The temperature study and the crossing runs of this document are not part of CI. The two benches
that CI runs at every corner, temperature (f0_drift) and thd, are described here and in the
filter document.

The temperature study
---------------------

``lougyr study temperature [--kit KIT] [--out DIR] [--work DIR] [--workers N]`` runs the ac
response of gyrator_bpf on the schematic of the design target from -40 to 125 C in steps of
5 C, with 27 C added, at tt, ss and ff. Each process corner is one ngspice run that steps the
temperature inside its control block (``option temp``), solves the operating point and sweeps
f0/3 to 3 f0 at 200 points a decade at each temperature. f0 and Q are read from each sweep as
the ac bench reads them. The command also runs the design's unit resistor over the same
temperatures, and the ac, zin and supply benches at tt, ss and ff, -40 and 85 C with the library
that applies the resistor's coefficient. It prints every figure and writes
``DIR/temperature_KIT.csv``.

SKY130 is run twice, with the combined library that signoff loads and with the kit's
``libs.tech/ngspice/sky130.lib.spice``, for the reason given under The unit resistor. SG13G2 is
run with the kit's own library, which signoff loads as well.

The tables of this document are typed out by ``doc/temperature_tables.py`` from
``doc/study/temperature_sky130.csv`` and ``doc/study/temperature_sg13g2.csv``, which
``lougyr study temperature --workers 3`` wrote at the design target at commit 195f56a (both kits
in 3 min 18 s).

Drift of f0 from -40 to 125 C, against f0 at 27 C:

======  ================  =======  ================  ========  ===========  ============  ======  =======  ==========
kit     library           process  f0 at 27 C (MHz)  least f0  greatest f0  f0_drift (%)  at (C)  least Q  greatest Q
======  ================  =======  ================  ========  ===========  ============  ======  =======  ==========
sky130  combined          tt       1.0262            1.0062    1.0417       1.95          -40     1.868    2.121
sky130  combined          ss       1.0237            1.0035    1.0417       1.97          -40     1.848    2.122
sky130  combined          ff       1.0285            1.0088    1.0374       1.91          -40     1.887    2.101
sky130  sky130.lib.spice  tt       1.0167            0.9047    1.1569       13.78         125     1.860    2.034
sky130  sky130.lib.spice  ss       1.0091            0.8990    1.1485       13.82         125     1.812    1.966
sky130  sky130.lib.spice  ff       1.0231            0.9104    1.1509       12.49         125     1.908    2.066
sg13g2  kit's own         tt       1.0246            1.0002    1.0387       2.38          125     1.932    2.095
sg13g2  kit's own         ss       1.0076            0.9851    1.0192       2.24          125     1.791    1.911
sg13g2  kit's own         ff       1.0417            1.0107    1.0588       2.98          125     2.061    2.317
======  ================  =======  ================  ========  ===========  ============  ======  =======  ==========

With the resistor's coefficient SKY130 misses the f0_drift stretch row (at most 5%) at every
process corner, by a factor of about 2.7. Over the specification's -40 to 85 C its f0 spans 0.90
to 1.11 MHz, which is still inside the f0 row's 0.7 to 1.4 MHz. The row is out of reach on SKY130 until the next release's
temperature-tracking gm control (signoff/pending, lougyr:stretch:f0_drift). SG13G2 meets it with
2.24 to 2.98%. The combined library's 1.9% on SKY130 is the transistors' share alone.

f0 and Q on SKY130 with sky130.lib.spice, every 15 C with 27 and 85 C added (the CSV holds every
5 C):

=====  ===========  =====  ===========  =====  ===========  =====
T (C)  tt f0 (MHz)  tt Q   ss f0 (MHz)  ss Q   ff f0 (MHz)  ff Q
=====  ===========  =====  ===========  =====  ===========  =====
-40    0.9047       1.860  0.8990       1.812  0.9104       1.908
-25    0.9307       1.898  0.9246       1.847  0.9366       1.949
-10    0.9561       1.930  0.9496       1.876  0.9623       1.983
5      0.9811       1.958  0.9741       1.900  0.9874       2.012
20     1.0055       1.981  0.9981       1.920  1.0119       2.035
27     1.0167       1.990  1.0091       1.928  1.0231       2.044
35     1.0294       1.999  1.0215       1.935  1.0357       2.052
50     1.0528       2.014  1.0444       1.947  1.0587       2.063
65     1.0755       2.025  1.0666       1.956  1.0806       2.066
80     1.0974       2.032  1.0882       1.962  1.1012       2.060
85     1.1045       2.033  1.0953       1.963  1.1077       2.056
95     1.1184       2.034  1.1092       1.965  1.1200       2.044
110    1.1383       2.032  1.1293       1.966  1.1368       2.015
125    1.1569       2.024  1.1485       1.965  1.1509       1.973
=====  ===========  =====  ===========  =====  ===========  =====

f0 and Q on SKY130 with the combined library:

=====  ===========  =====  ===========  =====  ===========  =====
T (C)  tt f0 (MHz)  tt Q   ss f0 (MHz)  ss Q   ff f0 (MHz)  ff Q
=====  ===========  =====  ===========  =====  ===========  =====
-40    1.0062       1.868  1.0035       1.848  1.0088       1.887
-25    1.0116       1.911  1.0089       1.890  1.0142       1.930
-10    1.0164       1.949  1.0137       1.929  1.0189       1.968
5      1.0207       1.983  1.0180       1.963  1.0231       2.002
20     1.0245       2.014  1.0220       1.994  1.0269       2.033
27     1.0262       2.028  1.0237       2.007  1.0285       2.045
35     1.0280       2.042  1.0255       2.022  1.0302       2.058
50     1.0313       2.066  1.0288       2.046  1.0330       2.079
65     1.0341       2.086  1.0319       2.068  1.0353       2.094
80     1.0367       2.102  1.0347       2.086  1.0368       2.101
85     1.0375       2.107  1.0356       2.092  1.0372       2.101
95     1.0389       2.114  1.0373       2.102  1.0374       2.098
110    1.0406       2.120  1.0396       2.114  1.0368       2.082
125    1.0417       2.119  1.0417       2.122  1.0343       2.049
=====  ===========  =====  ===========  =====  ===========  =====

f0 and Q on SG13G2:

=====  ===========  =====  ===========  =====  ===========  =====
T (C)  tt f0 (MHz)  tt Q   ss f0 (MHz)  ss Q   ff f0 (MHz)  ff Q
=====  ===========  =====  ===========  =====  ===========  =====
-40    1.0387       2.095  1.0192       1.911  1.0588       2.317
-25    1.0357       2.075  1.0168       1.899  1.0551       2.284
-10    1.0326       2.055  1.0143       1.887  1.0513       2.254
5      1.0294       2.037  1.0117       1.876  1.0475       2.227
20     1.0261       2.021  1.0089       1.866  1.0436       2.201
27     1.0246       2.014  1.0076       1.861  1.0417       2.190
35     1.0228       2.006  1.0061       1.856  1.0396       2.178
50     1.0194       1.992  1.0031       1.847  1.0356       2.156
65     1.0158       1.978  0.9999       1.837  1.0314       2.135
80     1.0122       1.966  0.9966       1.828  1.0270       2.115
85     1.0110       1.962  0.9955       1.825  1.0254       2.108
95     1.0084       1.954  0.9931       1.818  1.0222       2.096
110    1.0045       1.943  0.9893       1.806  1.0169       2.078
125    1.0002       1.932  0.9851       1.791  1.0107       2.061
=====  ===========  =====  ===========  =====  ===========  =====

Q stays within 1.79 to 2.32 everywhere, inside the q row's 1.4 to 2.8.

The unit resistor
-----------------

The design's unit resistor (0.69 x 2.16 um of res_xhigh_po on SKY130, 0.5 x 3.963 um of rppd on
SG13G2) was run from -40 to 125 C, on SG13G2 at the resistor corners res_typ, res_bcs and
res_wcs, which the crossing runs use:

======  ================  =======  ============  =====  =====  =====  ============  ===========
kit     library           corner   -40 C (kOhm)  27 C   85 C   125 C  -40 C / 27 C  85 C / 27 C
======  ================  =======  ============  =====  =====  =====  ============  ===========
sky130  combined          typical  6.806         6.811  6.798  6.779  0.9993        0.9981
sky130  sky130.lib.spice  typical  7.539         6.811  6.293  5.997  1.1069        0.9239
sg13g2  kit's own         typical  2.142         2.152  2.167  2.181  0.9952        1.0069
sg13g2  kit's own         bcs      1.943         1.951  1.964  1.975  0.9957        1.0065
sg13g2  kit's own         wcs      2.341         2.354  2.371  2.386  0.9948        1.0073
======  ================  =======  ============  =====  =====  =====  ============  ===========

In the combined library the body of res_xhigh_po is a resistor whose value is an equation, and
its tc1 and tc2 stand on a ``.model`` card that ngspice does not apply to such a resistor, so the
resistor is flat over temperature. In sky130.lib.spice the same body carries tc1 = -1.47e-3/K and
tc2 = 2.7e-6/K^2 on the instance line, which ngspice applies. The kit's issue tracker records the
behaviour for every resistor with an equation for r ("ngspice does not apply tc1, tc2 to
resistors with equation for r", google/skywater-pdk). ``tests/test_temperature.py`` compares the
sky130.lib.spice readings at -40, 85 and 125 C, within 0.1%, with the value that the kit's equations
for the body and the two heads give with their tc1 and tc2.

A silicon part follows sky130.lib.spice. Both libraries carry the same measured coefficients for
the part, and the combined library loses them only to a simulator rule, so its flat resistor is
an artefact and not a property of the device. Every figure of this design that depends on R at
-40 or 85 C is therefore taken from sky130.lib.spice as well (next section).

SG13G2's rppd follows its coefficient at all three resistor corners, which
``tests/test_temperature.py`` checks as well. Its drift from 27 to 85 C is +0.65% at bcs, +0.69%
at typical and +0.73% at wcs. The small spread comes from the contacts, whose coefficient is
negative and whose share of the unit falls as the sheet resistance rises (234, 260 and 286 Ohm a
square).

The rows at -40 and 85 C from the library with the coefficient
---------------------------------------------------------------

signoff's SKY130 runs load the combined library, so its figures of f0, q, inductance_error and
supply_current at -40 and 85 C, and its f0_drift, miss the resistor's drift. These rows are
given once more at the six corners from sky130.lib.spice, as the study's own check. The item
stands in signoff/pending as lougyr:tool:res_coefficient.

SKY130 with sky130.lib.spice, beside the f0 of the combined library at the same corner:

======  ========  ============  =====  ===================  ====================  ====
corner  f0 (MHz)  f0, combined  q      supply_current (uA)  inductance_error (%)  rows
======  ========  ============  =====  ===================  ====================  ====
tt_m40  0.9047    1.006         1.86   13.18                7.032                 met
tt_85   1.104     1.038         2.033  26.33                4.833                 met
ss_m40  0.899     1.003         1.812  13.3                 7.122                 met
ss_85   1.095     1.036         1.963  26.38                5.285                 met
ff_m40  0.9104    1.009         1.908  13.23                6.957                 met
ff_85   1.108     1.037         2.056  26.34                4.713                 met
======  ========  ============  =====  ===================  ====================  ====

SG13G2 with its own library, which is what signoff runs:

======  ========  =====  ===================  ====================  ====
corner  f0 (MHz)  q      supply_current (uA)  inductance_error (%)  rows
======  ========  =====  ===================  ====================  ====
tt_m40  1.039     2.095  17.59                1.094                 met
tt_85   1.011     1.962  25.35                3.774                 met
ss_m40  1.019     1.911  16.3                 4.233                 met
ss_85   0.9955    1.825  24.18                6.164                 met
ff_m40  1.059     2.317  18.9                 2.235                 met
ff_85   1.025     2.108  26.49                1.469                 met
======  ========  =====  ===================  ====================  ====

Every row is met at the six corners on both kits. The two SKY130 libraries also differ at 27 C,
where sky130.lib.spice gives f0 0.9% lower (1.0167 against 1.0262 MHz) and an L error of 5.68%
against 4.31% (the crossing runs, tt_27). The unit resistor is the same there and the unit
capacitor differs by 0.18%, so part of the difference lies in the transistor models of the two
libraries.

The f0_drift bench
------------------

The temperature bench (``lougyr/benches/temperature.py``) is the study's sweep as a command bench
of both configurations: at each corner it runs the sweep at the corner's process, with signoff's
models and netlist, and prints f0_drift, the largest abs(f0(T) - f0(27 C))/f0(27 C) from -40 to
125 C in percent, with the temperature where it falls. The corner's own temperature is
overridden. Each operating point is checked for a latched servo (W more than 50 mV off X), and a
run that fails or latches is run again with the next solver setting. On SG13G2 the first setting
is spice3 gmin stepping with a node tolerance of 100 uV, which solves in about a third of the
time of the default and moved f0 by 4 ppm at tt. On SKY130 source stepping latched the servo at
14 of 35 temperatures, so SKY130 keeps the default first.

f0_drift at the nine corners (``signoff sim signoff/bpf_KIT.toml temperature --schematic``,
2026-12-25), the same at the three temperatures of each process:

======  =======  =======  =======
kit     tt (%)   ss (%)   ff (%)
======  =======  =======  =======
sky130  1.95     1.97     1.91
sg13g2  2.38     2.24     2.98
======  =======  =======  =======

These equal the study's sweeps with signoff's libraries. The SKY130 figures are the combined
library's and miss the resistor's drift (lougyr:tool:res_coefficient).

``tests/test_temperature.py`` compares the sweep once with two runs of the ac bench's deck at
.temp 27 and .temp 85 on SKY130 with sky130.lib.spice: f0 agrees within 0.05% and the drift
within 0.05 points.

The crossing runs
-----------------

The crossing runs put the transistors at one process and temperature extreme and the passives at
their opposite corner. ``signoff/crossings_sky130.toml`` and ``signoff/crossings_sg13g2.toml``
are signoff configurations of their own, not run by CI, with the cells and the ac, zin and supply
benches of the main configurations and the rows f0, q, supply_current and inductance_error at the
specification's limits. Their corners set signoff's res and cap keys together (SKY130 takes typ,
low or high, SG13G2 typ, bcs or wcs, and low and bcs are the low-resistance, low-capacitance
corners):

====================  =======  ======  ======================  ==========================
corner                process  T (C)   supply (SKY130, SG13G2)  passives (SKY130, SG13G2)
====================  =======  ======  ======================  ==========================
tt_27                 tt       27      1.8 V, 1.2 V            typ, typ
slow_cold             ss       -40     1.8 V, 1.2 V            low, bcs (fast)
fast_hot_low          ff       85      1.62 V, 1.08 V          high, wcs (slow)
slow_cold_slow_rc     ss       -40     1.8 V, 1.2 V            high, wcs (slow)
fast_hot_low_fast_rc  ff       85      1.62 V, 1.08 V          low, bcs (fast)
====================  =======  ======  ======================  ==========================

slow_cold and fast_hot_low are the crossings proper. slow_cold_slow_rc and fast_hot_low_fast_rc
are the passive-corner f0 cases, where the passives and the temperature push f0 the same way.
signoff asks for a typical corner, which is also the reference of the ratios below. On SKY130
the runs are repeated by ``python -m lougyr.crossings`` (``lougyr/crossings.py``), which builds
the same corners from the kit's libs.tech/ngspice pieces so that the resistor keeps its
coefficient. Run with the combined library's pieces it reproduces signoff's SKY130 figures to
the last printed digit.

The tables are typed out by ``doc/crossing_tables.py`` from ``signoff sim signoff/crossings_KIT.toml
ac|zin|supply --schematic``, run on 2026-12-25 with the design target's netlists, unchanged since
commit 2beeed3, and from ``doc/study/crossings_sky130.csv``, which ``python -m lougyr.crossings``
wrote on the same day. A run of ``python -m lougyr.crossings`` at the commit that routes its decks
through the filter benches' own code reproduced that file to the last digit.

SKY130, signoff sim (combined library, no resistor drift):

====================  ==========================================  ========  =====  ===========  ========
corner                conditions                                  f0 (MHz)  q      l_error (%)  idd (uA)
====================  ==========================================  ========  =====  ===========  ========
tt_27                 tt, 27 C, nominal supply, typical passives  1.0262    2.028  4.31         20.10
slow_cold             ss, -40 C, nominal supply, fast passives    1.3270    1.825  5.44         18.35
fast_hot_low          ff, 85 C, 90% supply, slow passives         0.7943    1.982  5.19         19.69
slow_cold_slow_rc     ss, -40 C, nominal supply, slow passives    0.7805    1.869  5.91         12.78
fast_hot_low_fast_rc  ff, 85 C, 90% supply, fast passives         1.3433    1.891  3.93         28.11
====================  ==========================================  ========  =====  ===========  ========

SKY130, lougyr.crossings with sky130.lib.spice's pieces:

====================  ==========================================  ========  =====  ===========  ========
corner                conditions                                  f0 (MHz)  q      l_error (%)  idd (uA)
====================  ==========================================  ========  =====  ===========  ========
tt_27                 tt, 27 C, nominal supply, typical passives  1.0167    1.990  5.68         19.88
slow_cold             ss, -40 C, nominal supply, fast passives    1.1932    1.782  7.13         16.20
fast_hot_low          ff, 85 C, 90% supply, slow passives         0.8491    1.946  6.36         21.47
slow_cold_slow_rc     ss, -40 C, nominal supply, slow passives    0.6994    1.836  7.15         11.29
fast_hot_low_fast_rc  ff, 85 C, 90% supply, fast passives         1.4412    1.855  4.62         30.67
====================  ==========================================  ========  =====  ===========  ========

SG13G2, signoff sim:

====================  ==========================================  ========  =====  ===========  ========
corner                conditions                                  f0 (MHz)  q      l_error (%)  idd (uA)
====================  ==========================================  ========  =====  ===========  ========
tt_27                 tt, 27 C, nominal supply, typical passives  1.0246    2.014  2.65         21.75
slow_cold             ss, -40 C, nominal supply, fast passives    1.2282    1.847  4.39         18.40
fast_hot_low          ff, 85 C, 90% supply, slow passives         0.8529    2.048  4.01         22.44
slow_cold_slow_rc     ss, -40 C, nominal supply, slow passives    0.8598    1.978  4.27         14.61
fast_hot_low_fast_rc  ff, 85 C, 90% supply, fast passives         1.2160    1.895  3.78         28.02
====================  ==========================================  ========  =====  ===========  ========

In signoff's runs every case meets every row on both kits. With the resistor's coefficient three
SKY130 figures fail, all at the passive-corner cases:

- f0 at slow_cold_slow_rc, 0.6994 MHz against the row's 0.7 MHz,
- f0 at fast_hot_low_fast_rc, 1.4412 MHz against 1.4 MHz,
- supply_current at fast_hot_low_fast_rc, 30.67 uA against 30 uA, because R is 21% below
  typical there and the bias raises every branch to hold gm R.

Each stands in signoff/pending (lougyr:miss:passive_corner_f0 and
lougyr:miss:passive_corner_supply_current) and as a strict expected failure in
``tests/test_crossings.py``. The crossings proper meet every row in all three runs.

The passive-corner f0 case
~~~~~~~~~~~~~~~~~~~~~~~~~~

With r_low and r_high the ratios of f0 at slow_cold_slow_rc and at fast_hot_low_fast_rc to f0 at
tt_27, the f0 row's low end needs a nominal f0 of at least 0.7 MHz / r_low and its high end at
most 1.4 MHz / r_high:

===========================  ==============  ======  ======  ===================  ==================
case                         f0 tt_27 (MHz)  r_low   r_high  least nominal (MHz)  most nominal (MHz)
===========================  ==============  ======  ======  ===================  ==================
SKY130 with the coefficient  1.0167          0.6878  1.4175  1.0177               0.9877
SKY130 as signoff runs it    1.0262          0.7606  1.3090  0.9204               1.0696
SG13G2                       1.0246          0.8392  1.1868  0.8341               1.1796
===========================  ==============  ======  ======  ===================  ==================

On SKY130 with the coefficient the window is empty: no nominal f0 meets both ends, by 30 kHz,
until the next release's bias trim. The budget's estimate was 0.99 and 0.96 MHz, from a span of
0.706 to 1.457 of nominal, and the measured span is 0.688 to 1.418. SG13G2 leaves a window of
0.83 to 1.18 MHz. The arithmetic assumes that the ratios hold when the nominal moves.

With gm R held by the bias, f0 should follow 1/(R C) of the unit devices. At the four corners
the simulated f0 ratio is 0.968 to 0.999 of the 1/(R C) ratio of a unit resistor and a unit
capacitor run at the same corner, in both SKY130 libraries alike (``doc/crossing_tables.py
passives``), so the resistor accounts for the difference between the libraries and the bias
holds gm R to within 3.2%.

The reference document's table
------------------------------

The reference document on VDBA inductance simulators (its section 4, Table 2) gives its
bandpass at 27, 109 and 191 C: f0 125.7, 114.5 and 45.85 kHz and Q 0.1606, 0.1455 and 0.058. It
is cited as context only. Its f0 falls with temperature because its VDBA is biased at a fixed
current, so gm falls with the carriers' mobility while R and C stay put. Here the constant-gm
bias holds gm R, so f0 moves with the resistor's coefficient instead, upward on SKY130 and
slightly downward on SG13G2, and Q moves by at most 8% from its value at 27 C over -40 to
125 C.

CI time
-------

The temperature and thd benches run at every corner of both configurations, 9 corners each, as one
ngspice run a corner and bench, so they add 36 runs to CI's signoff runs. A temperature run solves
35 operating points and sweeps 191 frequencies at each, which took about 27 s on SKY130 and 29 s on
SG13G2 on one core. A thd run of three transients took 8.3 s on SKY130 and 15.3 s on SG13G2 (the
filter document, Distortion). Together they come to about 12 min of one core, or 6 min of a 2-core
machine. A clean-clone run of ``.ci/run`` on 2 cores of this machine took 38 min 27 s at commit
36404b7, against 30 min 16 s at the previous landing (2beeed3). ``tests/test_temperature.py`` adds 8
ngspice runs, ``tests/test_crossings.py`` the two passive-corner cases and the unit-device runs, and
``tests/test_thd.py`` one run of an ideal tank and one of ngspice's ``fourier``.
