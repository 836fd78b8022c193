Filter
======

The filter is the vdba closed into a grounded inductor and placed in a parallel tank. In the
gyrator cell C1 runs from the vdba's P input to W, C2 from Z to the inductor node X, R from P to
VCM and the servo resistor RDC from W to X. The bandpass adds CF from X to VSS and feeds X from
IN through the coupling capacitor CC and RF in series, and OUT is X. A PMOS beta multiplier
(cgm_bias) sources the input pair's current into IBIAS and holds the pair's gm at a fixed
multiple of 1/RB, where RB is built of the same unit resistor as R, so gm R stays put over
process and temperature. The generators ``gyrator``, ``cgm_bias`` and ``gyrator_bpf`` in
``lougyr/circuits/gyrator.py`` write the three cells for both kits from the design of
``lougyr size``. Every capacitor and resistor is a whole number of one kit device, and no cell
contains an ideal element.

Ports
-----

The port order of each subcircuit is the order of its table. VDD is 1.8 V on SKY130 and 1.2 V on
SG13G2.

gyrator:

=====  =========  ==================================================
port   direction  function
=====  =========  ==================================================
X      inout      inductor node, the vdba's N input
VCM    input      common-mode reference, the far end of R
IBIAS  input      bias current of the vdba
EN     input      high to enable
FS     input      fast start, high for the window after each enable
VDD    supply     supply
VSS    supply     ground
=====  =========  ==================================================

cgm_bias:

=====  =========  ==================================================
port   direction  function
=====  =========  ==================================================
IBIAS  output     the pair's bias current, sourced into the vdba
FS     output     fast start, high for a timed window after each
                  enable once the bias is up
EN     input      high to enable
VDD    supply     supply
VSS    supply     ground
=====  =========  ==================================================

gyrator_bpf:

=====  =========  ==================================================
port   direction  function
=====  =========  ==================================================
IN     input      filter input, through CC and RF to OUT
OUT    output     bandpass output, the inductor node X. The rows
                  hold with OUT unloaded, and a capacitance on OUT
                  adds to CF, so it lowers f0 and raises Q
VCM    input      common-mode reference, at most 1 kOhm of source
                  resistance
EN     input      high to enable
VDD    supply     supply
VSS    supply     ground
=====  =========  ==================================================

Gyrator
-------

The vdba is placed with P on the net p, N on X, Z on z and W on w. C1 is 10 unit capacitors with
the top plate at P and the bottom plate at W, and C2 is 10 units with the top plate at Z and the
bottom plate at X, so that the bottom-plate capacitance lands on the low-impedance nodes. R is a
chain of unit resistors from P to VCM. RDC is a chain of strips of the unit resistor's width from
W to X, each at most 200 um long. Every resistor has its body terminal on VSS. While FS is high, mnxs and mnws hold X and W at
VCM and the vdba joins Z to its follower's drain (the duty-cycle document).

Bias
----

The reference is a PMOS beta multiplier with K = 4. Its plain side is four diode-connected
copies of the input pair's unit device, which is what one side of the pair is built of, so the
reference runs at the pair's current density and the pair copies its gm/ID. The degenerated side
is 16 units with their n-well tied to their own source (node rb), so that body effect does not
move gm RB. RB is built of R's unit resistor from VDD to rb. On SKY130 it is two parallel strings,
each of twice RB's unit count, which gives it four times R's area for the same unit ratio. An nfet
mirror closes the loop, with mnr2 a diode on b and mnr1 from a with its gate on b, each two units
for a crossed layout. On SKY130 they are 1.5 um wide (at 1.5 uA of IBIAS) and 20 um long, so
that they run at a low gm/ID, because their mismatch reaches gm about twice over through the
loop. Four more pair units from VDD with their gate on a source the output current into IBIAS,
and the vdba's mirrors carry it to the tail. The pair's gm R is then the reference's gm RB times
the unit ratio R/RB.

The start-up and power-down devices:

=======  ============  =====  ==================================================
device   drain/source  gate   function
=======  ============  =====  ==================================================
mpinv    enb, VDD      EN     inverter making enb
mninv    enb, VSS      EN
mspe     sp, VDD       enb    enables the pull-up
msp      s, sp         b      pulls s up while b carries no current
msn      s, VSS        b      pulls s low once the loop conducts
msi      a, b          s      pulls a down into b while s is high
mpsw_a   a, VDD        EN     power-down, turns the reference's pfets off
mnsw_b   b, VSS        enb    power-down, turns the nfet mirror off
mnsw_s   s, VSS        enb    power-down, holds the start-up off
=======  ============  =====  ==================================================

The fast-start timer, which drives FS, is described in the duty-cycle document.

While the loop is in its zero-current state b carries no current and sits near VSS, so msp pulls s
high and msi draws current from a into b, which starts both branches. Once the loop conducts, b
rises, msn pulls s low and msi turns off. With its gate on b the pull-up is starved once the loop
runs. A first build had the pull-up's gate on the inverted enable. It drew 0.54 uA at 27 C and left
s high at -40 C, where msi stole current from the loop and gm R fell to 0.56 at ss_m40 on SKY130.
With the gate on b, s sat below 1.3 mV at every temperature and msp carried 24 to 73 nA (scratch
operating-point runs of the bias alone at -40, 27 and 85 C, tt, with the first sizes of msi and
msn). The supply bench prints the gate of msi (``startup_gate``) and its current (``startup_pa``)
at every corner, and the duty-cycle document gives them for the present sizes. On SKY130 the
extracted bias's wiring on s slowed the start-up enough to break the output's 10 us (the layout
document), so msp is now 0.42/2 um in place of 0.42/20 um and the timer's capacitor ctk 14 by
14 um in place of 14.7 by 14.7 um. With them s sits at 3.8 mV at tt_27 and 11.9 mV at ff_85 and
msi carries at most 0.11 nA (``signoff sim signoff/bpf_sky130.toml supply``, 2026-12-26).

With EN low, a is pulled to VDD and b and s to VSS, and mspe is off, so the reference holds its
zero-current state and the start-up acts again at each enable. As in the vdba, power-down opens
the currents only. No device gated by EN or enb in any of the three cells touches X, OUT, IN,
VCM, P, Z, W or M, which ``tests/test_filter_netlist.py`` checks on the netlists.

Passives
--------

Capacitors are units of the kit's MIM device (sky130_fd_pr__cap_mim_m3_1 on SKY130, cap_cmim on
SG13G2), squares of 0.5 pF nominal whose side comes from the kit's typical area and fringe
capacitance, about 15.6 um on SKY130 and 18.3 um on SG13G2. Resistors are strips of one width,
0.69 um of sky130_fd_pr__res_xhigh_po on SKY130 and 0.5 um of rppd on SG13G2. R, RB and RF are
whole numbers of one unit resistor whose length is continuous, and the length follows from the
slope and end resistance that the centring measures. RDC is built of strips of the same width.
In gyrator_bpf, CF is whole units with the top plate at OUT and the bottom plate at VSS, CC is
whole units with the top plate at M and the bottom plate at IN, and RF is a chain of unit
resistors from M to OUT.

``lougyr size`` at the design target with the committed centring gives:

===========================  ===============  ===============
quantity                     SKY130           SG13G2
===========================  ===============  ===============
unit capacitor (pF)          0.4974           0.4998
units in C1, C2, CF, CC      10, 10, 3, 17    10, 10, 3, 18
CF drawn (pF)                1.492            1.499
CC (pF)                      8.456            8.996
unit resistor (kOhm)         6.812            2.153
units in R, RB, RF           8, 8, 27         24, 30, 83
R (kOhm)                     54.50            51.66
RB (kOhm)                    54.50            64.58
RF (kOhm)                    183.9            178.7
RDC (MOhm)                   10               3.8
gm (uS)                      20.72            21.34
gm R set by the bias         1.129            1.102
gm and RF trims              1.001, 0.8561    1.043, 0.8208
area estimate (um2)          22370            29850
===========================  ===============  ===============

The sizing runs in four steps. First the compensation of the sizing document (Method) runs with a
continuous CF. Then C1 = C2 is set to 10 units, CF is rounded to whole units (3 units, about
1.5 pF, where the model asked for 1.626 pF) and CC is rounded up to the units that put its corner
with RF near f0/10. Third, gm, with G = gm/(gm R), and RF are moved on the small-signal model so
that f0 and Q land on the target with the drawn capacitors (``equations.compensate_gm``). This is
why gm is no longer the 19.87 uS that the plain equations give. Last, the trims of the simulated
bandpass at tt, 27 C scale gm and RF. RB is then gm RB/gm, and the unit resistor follows from RB
and its unit count.

RDC
---

``sizing.choose_rdc`` takes the largest RDC from 2 to 10 MOhm, in steps of 0.1 MOhm, whose
estimated filter area stays within the 30000 um2 of the area row, with R, RB and RF as the trims
will draw them. The area row is a stretch row, so a target that passes 30000 um2 even at 2 MOhm
is sized with RDC at 10 MOhm, since the stretch row is lost at any RDC and the binding inductance
row gains, and the size report prints the estimate as over the stretch row. RDC costs L at f0/10
(0.10% at 10 MOhm, 0.70% at 3.8 MOhm), and the larger it is the less it turns a gm/G error into
L error, so it is taken as large as the area allows. The estimate counts 4000 um2 for the vdba and the bias
(the SKY130 vdba is 3116 um2 as drawn), the capacitors' plate area times 1.25, and the resistor
strips at their width plus 1.2 um of spacing on SKY130 and 0.6 um on SG13G2. SKY130's
res_xhigh_po of about 2 kOhm per square reaches 10 MOhm within about 22400 um2. SG13G2's rppd of
about 260 Ohm per square runs out of area at 3.8 MOhm.

CC
--

CC is the fewest whole units that put its corner with RF, 1/(2 pi RF CC), at f0/10 or just
below, and no more, because the charge that CC holds at the end of a fast-start window reaches Z
through C2. Its bottom plate is at IN, so that the plate's capacitance to the substrate loads
the source that drives IN and not the node M. The tank model carries CC, so its reactance near f0
is taken into the compensation with the parasitics. CC blocks every DC current into RF and RDC,
so IN's DC level does not reach X or W.

Centring
--------

gm R is not set to 1. The ratio of RB to R is set to centre the simulated L error at f0/10 within a
window, by the centring loop of the sizing document (Centring). ``lougyr centre`` runs it at the
design target and writes ``lougyr/tables/centre_KIT.json``, which ``lougyr size`` reads there, and
``lougyr size`` runs it at any other target. The files are committed with their generator. A file
found at another bias current or for another design than the current sizing gives is refused, and
the centring must then be run again.

Every run is at tt and 27 C. Each step of the centring:

1. measures the unit capacitor, the unit resistor at two lengths (slope and end) and, for a first
   RB, the reference's Vsg difference at the design current,
2. runs the zin bench's circuit (the gyrator with its own cgm_bias and VCM through 1 kOhm) with R
   scaled by 0.96, 1.0 and 1.04 and reads the signed L error against the pair's gm times R,
3. runs the ac bench on gyrator_bpf from f0/10 to 10 f0.

The zin and ac decks carry the layout's estimates at Z, P and X (20, 20 and 57 fF at the design
target) as capacitors to ground.

From these it updates gm RB from the simulated pair gm and RB and the ratio rho = R/RB, and moves
the gm and RF trims by two thirds of the f0 and Q errors. It repeats until rho stays within the
band that whole units of R and RB are drawn to, the pair's gm moves less than 0.2%, f0 less than
0.2% and Q less than 1%. ``sizing.rb_units`` then takes the
fewest units in R whose whole number of units in RB puts gm R within 1% of the centred value, or
within what 0.5% of L error allows at the measured lever. SKY130's lever of about 17.4% per unit of
gm R allows R = RB, 8 and 8 units.

The zero of the L error lies outside the window that the centring allows. The centring clamps
gm R to 0.9 to 1.1 (``WINDOW`` in ``lougyr/centre.py``), and both kits stop at the upper edge.
At RDC = 10 MOhm the L error moves only about 0.18% per 1% of gm R, and on SKY130 it is about +5%
near gm R = 1. The error is made of:

- the pair's effective gm, 1.7% below its devices' own (vdba bench gm 16.51 uS against 16.79 uS
  of device gm in a scratch run),
- the 1 kOhm source resistance of VCM, +1.6% of L (a scratch run with it at 1 mOhm),
- RDC's own distributed capacitance, +0.7% (a scratch run with an ideal RDC),
- the capacitance at Z and at P, about 0.05 pF each by the linear model.

Reaching zero would need gm R near 1.3, which puts a large negative series resistance into the
inductor. gm R is therefore set at the window's edge, which whole units put at 1.111 on SKY130
(R = RB) and 1.104 on SG13G2, and the residual L error at tt, 27 C with the layout's estimates is
5.7% and 3.9%. On the bare schematic the zin bench reads less (the Results).

The last step of each kit, with the estimates (``lougyr centre``, 2026-12-26):

=========================  ===============  ===============
quantity                   SKY130           SG13G2
=========================  ===============  ===============
gm RB                      1.111            1.379
rho = R/RB                 0.9741           0.8023
lever (% per unit gm R)    17.39            51.23
gm trim                    1.003            1.045
RF trim                    0.8535           0.8178
design IBIAS (uA)          1.520            1.783
L error at gm R (%)        6.50 at 1.066    6.02 at 1.061
                           5.68 at 1.110    3.86 at 1.103
                           4.92 at 1.155    1.84 at 1.145
=========================  ===============  ===============

Benches
-------

The benches are command benches in ``lougyr/benches/filter.py``, which signoff runs at each
corner and sample. Every bench drives VCM through 1 kOhm, the largest source resistance allowed.

=======  ===========  ==================  ==================================================
bench    cell         figure              definition
=======  ===========  ==================  ==================================================
ac       gyrator_bpf  f0 (MHz), q         f0 at the peak of abs(OUT/IN), q as f0 over the
                                          -3 dB width
zin      gyrator,     l_error (%), gm_r   abs(Lsim - Lcalc)/Lcalc at f0/10, and gm/G
         cgm_bias
supply   gyrator_bpf  idd (uA), ibias     current from VDD, and the bias's output current
=======  ===========  ==================  ==================================================

The ac bench holds IN at VCM, or at VCM plus ``SIGNOFF_INDC`` for the rows with IN off VCM, and
sweeps f0/10 to 10 f0 of the design target, 100 kHz to 10 MHz, at 1000 points a decade. f0 is refined from the peak sample by a
parabola in log f and dB, and the -3 dB edges are interpolated log-linearly
(``lougyr/benches/tank.py``). The bench also prints the DC voltages of Z, W and X (z_dc, w_dc,
x_dc).

The zin bench drives 1 A ac into X at f0/10 = 100 kHz, with Lsim = Im(Zin)/w. Lcalc = C1/(gm G)
takes gm as the sum of the pair's device gm over both sides, halved, at the operating point. G
and C1 are read from the circuit's own R and C1, in every run, corner and mismatch sample alike.
The bench instantiates the gyrator as ``gyrator_probe``, a copy of its subcircuit with a 0 V source
between P and the one resistor of the kit's model on P (the end of R), and another between P and
every capacitor of the kit's model from P to W (C1). G is the real part of the first source's
current over V(P) - V(VCM), and C1 the imaginary part of the second's over V(P) - V(W), divided by
w. The devices are found by model and nets, not by name. gm_r is gm/G. The bench also prints the
signed error, gm, R, C1, Lsim and Lcalc.

Until this release G and C1 came from copies of R and C1 driven in the same deck. In a mismatch
run each copy drew mismatch of its own, so about 2% sigma of the L error over samples belonged to
the bench and not to the filter. At tt, 27 C without mismatch the two readings agree within 0.1% on
both kits (``tests/test_zin_reading.py``, which builds both in one deck), and on SKY130 both give
55.8402 kOhm and 4.97386 pF.

The supply bench gives idd with EN high, and ibias as the sum of the drain currents of the bias's
four output devices.

Every deck carries ``.option noopiter``. Plain Newton from the initial guess failed at ss_m40 on
SG13G2 with C2 shrunk, and the gmin stepping that followed from its last iterate did not recover.
A scratch run with gminsteps=20 instead found a second state at the same point, with Z at
0.525 V where every other attempt gave 0.664 V. That state is not explained and stands as an open
observation.

A deck whose run fails is run again with ``gminfactor=3`` added to that option, and then with
``vntol=1e-4``. In sample 60 of a 100-sample SKY130 zin draw, dynamic gmin stepping evaluated the
voltage term of one res_xhigh_po unit of RDC out of range, and ngspice printed the error before
true gmin stepping recovered. With the smaller factor the same deck converges without an error to
the same operating point (a reactance of 8.636156 kOhm in both, scratch runs of that sample's
deck, 2026-12-25). On SG13G2 at ss_m40, with the
vdba sizes of this release, Newton, gmin stepping and source stepping all failed on nodes that only
leakage holds (the timer's t and the stack of its NAND). ngspice then falls back to 10 us of
transient and takes its last point, before the DC servo has settled, and that fallback read 14.0
to 18.4 uA of supply current under different options. With 100 uV of node tolerance source
stepping finishes at 15.90 uA, where a 60 us transient from power-up settles, with W within
0.01 mV of X (scratch decks on the supply and ac run folders of ``signoff run
signoff/bpf_sg13g2.toml``, 2026-12-25, not kept). ``lougyr/spice.py`` therefore fails every run that takes the fallback, and
``tests/test_spice.py`` and ``tests/test_filter_bench.py`` hold the fallback and the retries.

A run that converges can still land in a latched state. With the netlists of this release the zin
bench at ss_27 on SKY130 found an operating point with one side of the input pair off and read a
capacitive Zin of -157 Ohm at f0/10 (``signoff run signoff/bpf_sky130.toml`` on a scratch copy,
2026-12-25). With ``gminfactor=3`` the same deck lands where the other corners do, both sides at
5.1 uS a device and Lsim = 13.74 mH. The zin bench therefore fails a run whose pair's two sides
differ by more than a factor of two, and the ac bench one whose W stands more than 50 mV off X,
where the servo holds them within 0.1 mV, and both move on to the next setting. The bench's
output names the setting that carried it. ``tests/test_filter_bench.py`` holds the recorded
latched run and both checks just inside and past their limits.

Results
-------

Rows of the filter:

================  ==============  ===================================  ======
row               limit           points                               bench
================  ==============  ===================================  ======
f0                0.7 to 1.4 MHz  every corner                         ac
q                 1.4 to 2.8      every corner                         ac
q_mismatch        1.4 to 2.8      30 samples at tt_27                  ac
supply_current    30 uA at most   every corner                         supply
inductance_error  10% at most     every corner                         zin
f0_in_offset      0.7 to 1.4 MHz  every corner, IN 50 mV either side   ac
                                  of VCM
q_in_offset       1.4 to 2.8      every corner, IN 50 mV either side   ac
                                  of VCM
l_error_mismatch  10% at most     30 samples at tt_27                  zin
gm_mismatch       0.02 at most    sigma/mean of 30 samples at tt_27    zin
================  ==============  ===================================  ======

The last four are the project's own. Every row but gm_mismatch is met on both kits, on the
schematic and on SKY130 with the extracted bias (the layout document, Rows with the extracted bias).
The rows stand on ``signoff/pending`` because the layouts do not exist. The SKY130 gyrator_bpf
layout is not drawn yet, and the SG13G2 layout belongs to the next release.

The tables of this section are typed out from the runs' folders by ``doc/filter_tables.py``.

SKY130, from ``signoff run signoff/bpf_sky130.toml`` (2026-12-26, the netlists of commit 57ed8e2), schematic of the gyrator and extracted bias:

======  ========  ====  ===========  =====  ========  ==========
corner  f0 (MHz)  q     l_error (%)  gm_r   idd (uA)  ibias (uA)
======  ========  ====  ===========  =====  ========  ==========
tt_m40  1.013     1.90  5.79         1.069  15.2      1.33
tt_27   1.028     2.03  4.64         1.110  20.0      1.72
tt_85   1.038     2.08  4.14         1.127  23.9      2.03
ss_m40  1.012     1.90  5.71         1.065  15.3      1.34
ss_27   1.027     2.02  4.62         1.106  20.1      1.73
ss_85   1.037     2.07  4.10         1.125  24.0      2.05
ff_m40  1.014     1.91  5.90         1.074  15.1      1.33
ff_27   1.029     2.03  4.70         1.114  19.8      1.71
ff_85   1.036     2.06  4.31         1.123  23.8      2.00
======  ========  ====  ===========  =====  ========  ==========

SG13G2, from ``signoff run signoff/bpf_sg13g2.toml`` (2026-12-26, the netlists of commit 9def548), schematic:

======  ========  ====  ===========  =====  ========  ==========
corner  f0 (MHz)  q     l_error (%)  gm_r   idd (uA)  ibias (uA)
======  ========  ====  ===========  =====  ========  ==========
tt_m40  1.041     2.09  1.13         1.127  17.6      1.36
tt_27   1.026     2.01  2.68         1.103  21.8      1.68
tt_85   1.012     1.96  3.79         1.087  25.4      1.95
ss_m40  1.021     1.91  4.27         1.069  16.3      1.27
ss_27   1.009     1.86  5.34         1.053  20.6      1.59
ss_85   0.996     1.82  6.17         1.043  24.2      1.87
ff_m40  1.061     2.31  2.21         1.188  19.0      1.45
ff_27   1.043     2.18  0.10         1.155  23.0      1.76
ff_85   1.026     2.10  1.49         1.132  26.5      2.03
======  ========  ====  ===========  =====  ========  ==========

The bias sets gm, not the current. At tt_27 it delivers 1.72 uA on SKY130 and 1.68 uA on SG13G2,
where the size report's IBIAS is 1.52 uA and 1.783 uA.
Since the bias holds gm and not the current, the current rises with temperature, from 1.33 uA at
-40 C to 2.05 uA at 85 C on SKY130 (supply bench). The vdba bench therefore feeds each copy of
the cell from a cgm_bias of its own (the vdba document, Figures). Its first runs with the fixed
IBIAS of the size report had hidden the hot corners' extra current.

Least and greatest of each row over its points, from the same two runs but for the mismatch rows:

====================  ============  ===============  ============  ===============
row                   SKY130 least  SKY130 greatest  SG13G2 least  SG13G2 greatest
====================  ============  ===============  ============  ===============
f0 (MHz)              1.012 ss_m40  1.038 tt_85      0.996 ss_85   1.061 ff_m40
q                     1.90 ss_m40   2.08 tt_85       1.82 ss_85    2.31 ff_m40
q_mismatch            1.71          2.54             1.80          2.19
supply_current (uA)   15.1 ff_m40   24.0 ss_85       16.3 ss_m40   26.5 ff_85
inductance_error (%)  4.10 ss_85    5.90 ff_m40      0.10 ff_27    6.17 ss_85
f0_in_offset (MHz)    1.012 ss_m40  1.038 tt_85      0.996 ss_85   1.061 ff_m40
q_in_offset           1.90 ss_m40   2.08 tt_85       1.82 ss_85    2.31 ff_m40
l_error_mismatch (%)  2.40          8.83             0.30          5.51
====================  ============  ===============  ============  ===============

With CC in place IN's DC does not reach X or W. X, W and Z read the same with IN at VCM and at
VCM plus or minus 50 mV at every corner (the ac bench's z_dc, w_dc and x_dc), and the offset rows
give the same extremes as f0 and q.

Mismatch
--------

The gm of the input pair spreads with every device that sets the tail's current: the reference's
plain and degenerated sides, its nfet mirror, the output units, and the vdba's mirrors from IBIAS
to the tail. Each stage's current error is its gm/ID times its threshold mismatch, and the
reference's own errors reach the current over the small drop across RB, about 80 mV. RB's own
mismatch reaches gm directly, since gm RB is what the loop holds. ``lougyr study matching`` moves
each device's threshold by 1 mV in turn with the bias and the gyrator at tt, 27 C, and weighs
each step by the kit's matching constant over the square root of the device's area (SKY130
3.356 mV um for the nfet and 5.856 mV um for the pfet, SG13G2 3.9 and 2.2 mV um). The largest
shares, in percent of gm, before the change (first sizes, scratch run of the same steps) and
after (``doc/study/matching_KIT.csv``, 2026-12-26):

=========================  ==============  =============  ======
device                     SKY130 before   SKY130 after   SG13G2
=========================  ==============  =============  ======
mnr1 (nfet mirror, a)      3.18            0.39           1.86
mnr2 (nfet mirror, b)      3.17            0.39           1.80
mpr1 (plain side)          3.11            3.12           1.18
mnb, mnb2 (each)           1.62            1.71           0.92
mpo (output)               1.58            1.55           0.60
mpb                        1.56            1.63           0.27
mpt (tail)                 1.25            1.17           0.19
mpr2 (degenerated side)    0.78            0.79           0.30
all devices                6.50            4.79           3.22
RB                         1.34            0.67           not known
hand estimate              not run         4.13           2.08
=========================  ==============  =============  ======

RB's share comes from the kit's constant for res_xhigh_po (the layout document, RB against R);
SG13G2's rppd carries its mismatch inside its model, and R's spread over 30 samples is 0.29%
there. The hand estimate adds gm/ID times the kit's constant over the square root of the area for
each of the nine devices above, with the pair's gm following the current at the table's exponent
(``lougyr/matching.py``). It leaves out the loop's gain on the reference's own errors, which is
why it reads low. SG13G2 ends with its first sizes, so its column is both before and after.

The nfet mirror of the SKY130 reference now runs at a low gm/ID (two units of 1.5 by 20 um a side)
and RB is two strings, and those two leave the plain side, the output units and the vdba's
mirrors as the larger shares. Each of those needs gate area on node a, IBIAS or vbp, which are
driven by about 1.5 uA, and every attempt that added it broke an enable row:

======  ==============================  ==============  ====================================
kit     attempt                         gm spread       enable and vdba rows
======  ==============================  ==============  ====================================
both    reference unit 4 times in W     1.5% (linear,   SG13G2: bias_settling 8.83 us,
        and L, the chain's gates at 8   SKY130)         output_settling 13.17 us, window
        um on SKY130                                    8.51 us at tt_27
SKY130  reference unit 2 times          2.12% (linear)  bias settling 7.99 us at tt_27,
                                                        12.29 us at ss_m40
SKY130  reference unit 1.5 times, msn   4.1% (linear)   fast_start_slew 0.512 at ss_m40
        0.42/8 um
SKY130  IBIAS nfets at 8 um             4.26% (linear)  fast_start_slew 0.57 at ss_m40
SKY130  IBIAS nfets and vbp pfets at 4  3.93% (linear)  fast_start_slew 0.518 at ss_m40
        um
SKY130  mirror units 8 um long in       5.0% (linear)   fast_start_window 7.03 us at ss_m40
        place of 20 um
SG13G2  reference unit 2 times, mirror  1.42%           vdba_margin 36.4 mV at ff_85
        3.38/16 um, IBIAS nfets at 8
        um
SG13G2  reference unit 2 times, mirror  1.67%           bias_settling 13.36 us at ss_m40,
        6.76/32 um                                      vdba_margin_vcm 40.2 mV at ss_85
SG13G2  mirror 3.38/16 um               2.05%           vdba_margin_vcm 43.2 mV at ss_85
======  ==============================  ==============  ====================================

The SKY130 attempts were scratch runs of the linear steps and of the enable bench's power-up and
rails decks at tt_27 and ss_m40 on the schematic, with the centring of the first sizes. The SG13G2
attempts were centred and run with ``signoff sim signoff/bpf_sg13g2.toml zin enable vdba
--schematic --samples 30`` (2026-12-26), where the spread is signoff's statistic over 30 samples.
SG13G2's margin rows stood at 52 mV, and any change of the bias's nfet mirror moved IBIAS at 85 C
enough to break them, so SG13G2 keeps its first sizes with the mirror split into two units a side.
The row ``gm_mismatch`` stands as out of reach on both kits with these attempts, until the next
release's bias changes the trade of gate area against the enable time.

Over the rows' 30 samples, before (``signoff run`` of both configurations, 2026-12-25, and
``signoff sim ... zin --schematic --samples 30`` for gm, which had no row yet) and after (``signoff run`` of both configurations, 2026-12-26, SKY130 with the netlists of commit 57ed8e2 and the extracted bias, SG13G2 with those of commit 9def548):

====================  ==============  =============  ==============  =============
figure                SKY130 before   SKY130 after   SG13G2 before   SG13G2 after
====================  ==============  =============  ==============  =============
gm sigma/mean         0.065           0.0419         0.031           0.0307
q_mismatch            1.46 to 2.42    1.71 to 2.54   1.83 to 2.28    1.80 to 2.19
l_error_mismatch (%)  1.14 to 8.78    2.40 to 8.83   0.08 to 6.54    0.30 to 5.51
====================  ==============  =============  ==============  =============

A larger draw of 100 samples at tt_27 was run on both kits after the zin bench took G and C1 from
the circuit's own devices (``signoff sim signoff/bpf_KIT.toml zin --schematic --corner tt_27
--samples 100`` and the same for ac, 2026-12-25, SG13G2 with the vdba sizes of this release):

==============  ================  ================  ======  =================  ================  ======  ==========
figure          SKY130 least      SKY130 greatest   sigma   SG13G2 least       SG13G2 greatest   sigma   limit
==============  ================  ================  ======  =================  ================  ======  ==========
l_error (%)     0.43              9.19 (sample 63)  2.14    0.16               9.20 (sample 1)   1.84    10 at most
gm_r            0.964             1.356             0.086   1.007              1.189             0.037
R (kOhm)        53.82             57.68             0.70    52.62              53.52             0.15
q               1.449 (sample 5)  2.639             0.253   1.720 (sample 95)  2.330             0.123   1.4 to 2.8
f0 (MHz)        0.919             1.070             0.031   0.964              1.027             0.013   0.7 to 1.4
==============  ================  ================  ======  =================  ================  ======  ==========

Every one of the 100 samples meets both rows on both kits, so no miss is listed. The draw predates
the present netlists, whose centring carries the layout's estimates, so its first 30 samples are
those that the signoff runs drew on the previous design. R's spread is that of the circuit's own
R, which Lcalc now uses, so R's mismatch reaches the L error only through gm R, where it meets
the mismatch of RB.

Distortion
----------

The thd bench (``lougyr/benches/thd.py``) drives IN with a sine of 50 mV amplitude, 100 mV peak to
peak, about VCM. EN is high and VCM is fed through 1 kOhm as in the other benches. The tones are
f0 of the design target and its two -3 dB edges, f0 (sqrt(1 + 1/(4 Q^2)) -/+ 1/(2 Q)), which are
0.7808 MHz and 1.2808 MHz for 1 MHz and Q = 2. Each tone has a transient of its own from the
operating point, and the three run one after another in one ngspice deck.

Every transient runs 10 periods of its tone before the 5 periods that are measured. The
envelope's time constant 2Q/(2 pi f0) is 0.64 us at the target, so the shortest settling, 7.8 us
at the upper edge, is 12 time constants. The largest time step is a hundredth of the tone's period
(10 ns at f0), and ngspice's ``linearize`` puts OUT on that grid. The first and last samples of the
record are dropped, because on an ideal tank they came out up to 50 uV off the periodic waveform.
THD is the rms sum of harmonics 2 to 9 over the fundamental, taken by a DFT over exactly the 5
measured periods. The bench prints thd, the worst of the three tones, with thd_low, thd_f0 and
thd_high in % and the fundamental at OUT (out_low, out_f0, out_high) in mV. thd is judged by
signoff against the 1% of the stretch row, which gates nothing.

A run in which W stands more than 50 mV off X is failed as a latched servo, and a failed run is
run again with the settings of the other benches. On SG13G2 at tt_m40 and ss_m40 the first two
settings fail and the deck runs with ``vntol=1e-4``. At tt_m40 the first tone's operating point is
not found. At tt_27, where every setting converges, ``vntol=1e-4`` gives the same figures to six
digits. The deck selects the KLU solver, because Sparse 1.3 spent two thirds of an SG13G2
transient factoring the matrix of the rppd chains. KLU gives the same THD as Sparse 1.3 within
0.0002% at tt_27 and ss_m40 on both kits, and at SG13G2 ss_m40 Sparse 1.3 also needs
``vntol=1e-4``.

The following checks of the settings were scratch runs of the bench on 2026-12-25. At tt_27 an
eighth of the time step moved every figure by less than 0.001% (0.0008% at most, SG13G2 thd_low).
Twenty settled periods in place of ten moved them by less than 0.0002% at ss_m40 on SKY130 and at
ff_m40 on SG13G2, whose Q of 2.32 is the largest of either kit. With an ideal tank of the design
target in place of the cell the bench reads 1.1e-5%, and its DFT agrees with ngspice's
``fourier`` within a relative 1e-4 on each harmonic (``tests/test_thd.py``). One corner takes
8.3 s on SKY130 and 15.3 s on SG13G2 with one ngspice process (``signoff sim`` at tt_27 alone).

SKY130, from ``signoff sim signoff/bpf_sky130.toml thd --schematic -j 3`` (2026-12-25), schematic:

======  ============  ===========  =============  ===========
corner  thd_low (%)   thd_f0 (%)   thd_high (%)   out_f0 (mV)
======  ============  ===========  =============  ===========
tt_m40  0.375         0.281        0.122          50.8
tt_27   0.239         0.196        0.0840         54.2
tt_85   0.179         0.153        0.0669         55.7
ss_m40  0.385         0.286        0.125          50.4
ss_27   0.241         0.195        0.0846         53.8
ss_85   0.179         0.152        0.0667         55.4
ff_m40  0.371         0.279        0.119          51.2
ff_27   0.239         0.197        0.0838         54.5
ff_85   0.179         0.153        0.0666         55.5
======  ============  ===========  =============  ===========

SG13G2, from ``signoff sim signoff/bpf_sg13g2.toml thd --schematic -j 3`` (2026-12-25), schematic:

======  ============  ===========  =============  ===========
corner  thd_low (%)   thd_f0 (%)   thd_high (%)   out_f0 (mV)
======  ============  ===========  =============  ===========
tt_m40  0.494         0.416        0.169          54.2
tt_27   0.368         0.295        0.124          53.0
tt_85   0.305         0.237        0.0991         52.1
ss_m40  0.511         0.395        0.163          50.8
ss_27   0.376         0.282        0.120          50.0
ss_85   0.294         0.216        0.0931         49.2
ff_m40  0.465         0.433        0.175          57.9
ff_27   0.354         0.307        0.127          56.2
ff_85   0.352         0.305        0.113          55.1
======  ============  ===========  =============  ===========

Every corner of both kits is within the 1% of the stretch row. The lower edge is the worst tone
at every corner, and THD is largest at -40 C, 0.385% on SKY130 and 0.511% on SG13G2, both at
ss_m40.

Fault
-----

The fault ``c2_shrunk`` (``tests/faults/c2_shrunk.patch``) draws C2 with 7 of its 10 units. It is
built with ``make netlists`` and must fail ``spec:q``. In the fault runs of the two signoff runs
(2026-12-25, commit 344b61e) Q reads 3.40 to 4.83 on SKY130 (4.32 at tt_27, 4.83 at tt_85,
3.40 at ss_m40) and 3.40 to 6.98 on SG13G2 (4.40 at tt_27, 3.40 at ss_85, 6.98 at ff_m40),
against the limit of 2.8, so both runs caught it at all nine corners (faults 3 of 3 on SKY130
and 2 of 2 on SG13G2, with startup_removed and, on SKY130, guard_ring_deleted). An earlier SG13G2
fault run lost its operating point at ss_m40, before the convergence option was added.

Not built
---------

These parts of the filter are not built yet: the layouts of gyrator, cgm_bias and gyrator_bpf,
and with them the repeat of the compensation and the centring with the extracted capacitances.
Enable, power-down and the fast start are built and are described in the duty-cycle document.
