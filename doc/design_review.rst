Design review
=============

The plan was reviewed before any design work. Each finding below has its failing case, its
severity, the fix taken and the test or run that covers it. A finding whose covering test does
not exist yet says so, and its open items stand on ``signoff/pending``. Severity is high where a
binding row of the specification fails, and medium where a row passes only by a gap in a bench.

First review
------------

R1, a cascoded mirror load alone cannot give A0 = 1000 (high)
   With only the load cascoded, A0 is the pair device's own gain, 67 to 129 for an nfet_01v8 of
   1/2 um, and L reads 30 to 40% low at f0/10. The pair's drains are cascoded too (folded
   cascode), with A0 of 2000 or more as the target. Covered by the rows ``vdba_a0`` at the nine
   corners of both kits (vdba bench). In ``signoff run`` of both configurations (2026-12-25)
   SKY130 gives 7097 to 8053 after extraction. SG13G2 gave 490 to 848 on the schematic with
   plain cascodes and gives 9588 to 15496 with the boosted ones (see the gain-boosting change),
   both with IBIAS from cgm_bias.
   The zin bench now gives the inductance error of the gyrator at every corner, 3.6 to 5.8% on
   SKY130 and 0.5 to 6.4% on SG13G2 on the schematic (``signoff run`` of both configurations,
   2026-12-25, and the filter document, Results).

R2, a level-shifting buffer leaves no room on SG13G2 (high)
   The plan's fix, a pfet follower driving an nfet flipped voltage follower, was worked through
   and replaced: see S5 of the second review and the change below.
   Covered by the headroom tables of the vdba document and the rows ``vdba_margin`` and
   ``vdba_margin_swing`` at the nine corners of both kits. SKY130 meets both after extraction.
   SG13G2 met the margin (52 mV at worst) at the size report's IBIAS. Once the vdba bench took
   IBIAS from cgm_bias it missed the margin at four corners (43.6 mV at ss_85), and two more
   sizing attempts for the bias's current over temperature meet it again (51.8 mV at worst, the
   vdba document, SG13G2 attempts). The swing row misses at 14 of 18 points (-39.8 mV at
   ff_85) and is out of reach on its stack (the vdba document, Headroom, and F2 below).

R3, a bias that never starts passes the enable rows (high, fixed)
   The enable bench compares the bias current with its operating-point value, and reads a
   reference whose operating-point value is below half the size report's IBIAS as one that never
   started, giving the observation window plus 1 us (15 us). The output is compared with a
   reference run, not with its own final value (T3). The fault ``startup_removed`` deletes msi
   from the bias generator and must fail ``spec:bias_settling``. It is caught on both kits in
   ``signoff run`` (2026-12-25), where a dead reference leaves FS low and the bias at leakage.
   ``tests/test_settle.py`` and ``tests/test_fast_start.py`` hold the measure to a dead bias and to
   a bias that stays at leakage after a healthy operating point.

R4, the beta multiplier does not give gm = G with RB = R (high)
   The bias is built, and the ratio of RB to R is chosen by simulation of the zin bench's
   circuit at tt and 27 C, not at gm R = 1. ``lougyr centre`` finds the gm R that centres the
   L error within 0.9 to 1.1, and ``sizing.rb_units`` takes the fewest units in R for which a
   whole number of units in RB lands there within 1%, or within 0.5% of L error at the measured
   lever (the filter document, Centring). ``tests/test_sizing.py`` still holds the function to
   the case's SKY130 figures (gm RB = 0.833, 0.876 and 0.922 give 6:5, 8:7 and 12:11). The
   simulated gm RB is 1.123 on SKY130 and 1.381 on SG13G2 (``lougyr centre``, 2026-12-25),
   against the case's 0.83 to 0.92, because the degenerated device now sits in its own well and
   the pair runs at gm/ID near 12 to 13.5 S/A. The zin bench prints gm_r at every corner, 1.06 to
   1.15 on SKY130 and 1.04 to 1.19 on SG13G2 (``signoff run`` of both configurations,
   2026-12-25, schematic). With gm R above 1 the c2_shrunk fault raises Q to 3.51 to 4.68 on
   SKY130 and 3.34 to 6.84 on SG13G2, and signoff catches it on both kits in ``.ci/run`` of this
   landing (the filter document, Fault).

R5, power-down that pulls Z to a rail settles too slowly (high, fixed)
   The vdba's power-down opens the currents only, and no switch touches P, N, Z or W
   (``tests/test_vdba_netlist.py`` checks that no gate on EN drives a switch onto those ports).
   The bias's power-down also opens currents only, by holding its reference in the zero-current
   state. ``tests/test_filter_netlist.py`` checks that no device gated by EN or its inverse
   touches X, OUT, IN, VCM, P, Z, W or M in any of the cells. The fast start sets X, M and Z at
   every enable, so no length of power-down is assumed, and the enable bench's second enable at
   10% duty and its starts from either rail cover it (the duty-cycle document). The standby bench
   counts the current from VCM with that from VDD: SKY130 0.89 nA and SG13G2 11.5 nA at ff, 27 C
   (``signoff sim`` of the standby bench on both configurations, 2026-12-25, schematic). The datasheet, which must state
   that no power-down length is assumed, is not written yet.

R6, RDC multiplies the input offset at Z (high)
   CC in series with RF removes the multiplication, because no DC current flows through RDC,
   and the pair's offset moves X and W by the offset alone. The row ``vdba_margin_swing`` holds
   the vdba with W 150 mV either side of its rest point. q_mismatch is met with 30 samples, 1.70
   to 2.60 on SKY130 and 1.86 to 2.14 on SG13G2 (``signoff run`` of both configurations,
   2026-12-25, schematic). The Monte Carlo run of the margin bench is still not built.

R7, the parasitic at Z was compensated on the wrong capacitor (high)
   ``lougyr size`` keeps C2 = gm C1/G, takes the effective Cz out of CF and raises RF, on a
   small-signal model of the whole tank with the parasitics at Z and P, RDC and CC. With 0.2 pF at
   Z an ngspice AC run of the same tank with ideal elements reads 0.9486 MHz and Q = 1.765 before
   compensation and 1.0000 MHz and Q = 2.000 after it (``tests/test_compensation.py``). At the
   design target, with 0.1 pF at P as well, the drawn CF is 1.626 pF and RF 219.8 kOhm (sizing
   document). With the capacitors drawn in units, CF takes the effective Cz and gm takes the
   rounding of CF to whole units (3 units, about 1.5 pF against the 1.626 pF of the model), with
   RF moved to hold Q (the filter document, Passives). The ac rows now run on the schematic at
   every corner, f0 0.979 to 1.013 MHz and Q 1.83 to 2.10 on SKY130, f0 0.969 to 1.034 MHz and Q
   1.80 to 2.29 on SG13G2 (``signoff run`` of both configurations, 2026-12-25). Extraction and
   the repeat of the compensation with the extracted capacitances wait for the layouts.

R8, CI time is near the 60 minute limit (medium)
   ``.ci/run`` prints its own time. A clean clone of the landing that adds the filter cells ran
   it in 12 min 46 s held to two cores, of which the unit tests took 1 min 53 s. The duty-cycle
   landing adds the enable bench, four ngspice runs a corner of up to 215 us each, its
   startup_removed fault and the standby bench, and a clean clone held to two cores ran in
   32 min 37 s (unit tests 2 min 27 s). In the fault run the enable bench stops after its first
   deck once a case shows a dead bias. The ac,
   zin and supply benches are one ngspice run for each of their points, 57 on ac with its 30
   samples and the IN offsets, 39 on zin and 9 on supply for each kit. The vdba bench
   is two ngspice runs for each of its 45 points on SKY130 and three on SG13G2, and the gm/ID
   sweeps are four runs.

Buffer change
-------------

The plan's buffer (a pfet follower driving an nfet flipped voltage follower) was replaced by an
nfet flipped voltage follower whose follower has its body tied to W, with a level shifter before
the shunt gate. Two faults forced it. A SKY130 pfet_01v8 needs 1.10 to 1.17 V of Vgs at 1.7 uA
at ss, -40 C (scratch operating-point runs of single devices of 4/1 to 40/2, not kept), so the
pfet follower at Z and the pfet pair share one ceiling, and with Z moving 150 mV no VCM fits.
And an nfet follower with its body at VSS has a gain near 0.8, which by a linear model puts a
series resistance of 0.63/G into the inductor at 1 MHz. The new buffer puts Z one nfet Vgs above
W, inside the folded cascode's window. The change was given for review, with the specification,
to a reviewer who had not seen the design. Its findings are in the third section.

Second review
-------------

Five cases, S1 to S5, came from a second reading of the plan. Each was worked on the part that
carries it where that part is built, and otherwise stands as a rule for it.

S1, after a long power-down the filter needs about 50 us (fixed)
   The vdba bench now powers one copy down with its ports held at their rest voltages and gives
   the leakage into Z and the drift of Z on 5 pF over 9 ms (stretch row ``vdba_hold``, 50 mV at
   most). In ``signoff run`` of both configurations (2026-12-25) SKY130 drifts 0.4 to 3.4 mV
   after extraction, so the case does not hold there. SG13G2
   leaks 0.40 nA at tt, 27 C and 10.8 nA at ff, 85 C, through the nfet cascode at Z with its gate at
   VSS, so Z runs to a rail within a 9 ms gap, and the case holds. The suggested hold of Z at VCM does not fit the new buffer, because Z rests at
   VCM plus a follower Vgs. The fast start now sets Z at every enable whatever it drifted to,
   and the enable bench starts Z at either rail with X and M at either rail, as well as the first
   enable after power-up and the second of a 10% duty, and reports the worst (the duty-cycle
   document). ``lougyr:miss:long_powerdown`` is dropped. The stretch row ``vdba_hold`` still
   reads the drift and stays missed on SG13G2.

S2, a few tens of millivolts between IN and VCM drive Z out of its window (fixed)
   The vdba bench with W moved 253 mV either side of rest (``signoff sim
   signoff/bpf_sky130.toml vdba --at wshift=-0.253,0.253``, extracted, 2026-12-25) kept A0
   above 3700 but left -7.1 mV of saturation margin at ss_85 and under 50 mV at twelve of
   eighteen points. gyrator_bpf is now built with CC in series with RF, so no DC current flows
   through RDC. The project's rows ``f0_in_offset`` and ``q_in_offset`` run the ac bench with IN
   50 mV either side of VCM at every corner, and X, W and Z read the same as with IN at VCM
   (``signoff run`` of both configurations, 2026-12-25, schematic). ``lougyr:miss:in_offset`` is
   dropped from the pending list.

S3, on SKY130 no nominal f0 fits 0.7 to 1.4 MHz once temperature is added (open, listed)
   The arithmetic holds: 0.776 x 0.91 = 0.706 and 1.337 x 1.09 = 1.457 of nominal, so the low
   limit needs 0.99 MHz and the high one 0.96 MHz. The passives and the ac bench are now built,
   and at the specification's nine corners, where the kits keep the passives typical, f0 stays
   within 0.979 to 1.013 MHz on SKY130 (``signoff run``, 2026-12-25, schematic). The crossing
   runs (the temperature document, The crossing runs) put the passives at their own corners. With
   sky130.lib.spice, which keeps the resistor's coefficient, slow passives at ss, -40 C read f0 =
   0.6994 MHz and fast passives at ff, 85 C with 1.62 V read 1.4412 MHz, so the low end needs a
   nominal of 1.018 MHz and the high end at most 0.988 MHz (``python -m lougyr.crossings``,
   2026-12-25). signoff's combined library, without the coefficient, reads 0.7805 and 1.3433 MHz.
   Listed as ``lougyr:miss:passive_corner_f0``, with a strict expected failure in
   ``tests/test_crossings.py``.

S4, the 15% gm/G budget breaks the 10% inductance row (fixed)
   A linear nodal model of the gyrator with RDC = 2 MOhm (``python doc/gyrator_linear.py``)
   gives Lsim/Lcalc of 0.975 at gm = G, 0.827 at gm = 1.15 G and 1.124 at gm = 0.85 G at
   100 kHz, as the case states. ``tests/test_gyrator_linear.py`` holds the model to the case's
   series formula. The bias and the centring are now built. RDC is as large as the area allows
   (10 MOhm on SKY130, 4 MOhm on SG13G2), and the RB-to-R ratio is set by simulation of the zin
   bench's circuit, at the edge of its window because the L error's zero lies beyond it (the
   filter document, Centring). The zin bench gives gm_r and l_error at every corner, l_error 3.6
   to 5.8% with gm R 1.06 to 1.15 on SKY130 and 0.5 to 6.4% with gm R 1.04 to 1.19 on SG13G2,
   and the row ``l_error_mismatch`` holds 30 samples at tt_27 to 10%, 8.9% at most on SKY130 and
   7.5% on SG13G2 (``signoff run`` of both configurations, 2026-12-25, schematic).
   ``lougyr:miss:gm_g_budget`` is dropped from the pending list.

S5, the headroom chain leaves out the buffer (fixed)
   It held for the plan's buffer on both kits, and on SKY130 no VCM fits at all. Fixed by the
   buffer change above. The row ``vdba_margin_swing`` simulates every corner with W, and so Z,
   150 mV either side of rest. It is met on SKY130 after extraction (100 mV at worst) and missed
   on SG13G2, where it is out of reach (listed with its three attempts).

Review of the buffer change
---------------------------

The changed plan was worked through by a reviewer with only the specification and the change,
using idealised sub-circuits of its own sizing. Four faults came back, and each was then run on
the project's vdba.

B1, the flipped follower's loop oscillates or rings (high, fixed)
   The reviewer's model oscillated near 130 MHz. On the project's schematic the loop did not
   oscillate but rang at about 80 MHz after a 1 uA step into W, each swing 0.93 of the one
   before at tt, 27 C (a scratch run of the same step on the schematic before the capacitor was
   added; that script was not kept). A MOS capacitor of about 0.12 pF at the follower's drain (4/3.5 on SKY130,
   3/3 on SG13G2) brings the ratio to 0.18 to 0.21 on SKY130 after extraction and 0.19 to 0.21
   on SG13G2 (``signoff run``, 2026-12-25). The output impedance at 1 MHz rises from 140 to
   180 Ohm (schematic, before the capacitor) to 237 to 374 Ohm on SKY130 after extraction. The row
   ``vdba_ringing`` (0.25 at most, about 45 degrees of phase margin) now holds every corner.

B2, the SG13G2 buffer gain misses the 1% rule (high, fixed)
   The project's SG13G2 buffer gave a gain of 0.959 to 0.975 at 1 MHz, as the reviewer found.
   SKY130 gives 0.994 after extraction (``signoff run``, 2026-12-25). The bootstrapped follower
   of the gain-boosting change gives 0.9975 to 0.9986 on SG13G2, which meets the row
   ``vdba_buffer_gain`` (0.99 at least).

B3, the SG13G2 windows at Z and W do not close with offset and swing (high, open, listed)
   It holds, and is the row ``vdba_margin_swing`` missed on SG13G2, out of reach after three
   topology attempts.

B4, VCM = 0.40 V leaves the SKY130 tail no headroom at ss, -40 C (wrong)
   The estimate took 0.2 V for the tail. The vdba with both inputs at 0.456 V, the peak of X with
   signal and offset, kept 52 mV of margin at ss_m40 after extraction at the size report's IBIAS
   and keeps 66 mV with IBIAS from cgm_bias. The row
   ``vdba_margin_vcm`` holds both inputs 56 mV either side of VCM at every corner.

The reviewer found these cases sound: the SKY130 window at Z with offset and swing, the SKY130
buffer gain, the SG13G2 pair's headroom at VCM = 0.35 V, the stacked-diode bias, the isolated
p-well on SG13G2 (the kit has an isolation pcell), the absence of a DC path from VCM in
power-down, and the polarity of start-up with Z low.

Gain-boosting change
--------------------

The SG13G2 vdba missed A0, the buffer gain, rout and the margins with its plain cascodes. Its
nfet cascodes are now regulated by pfet-input boosters that hold each folded node at vbn, and
the follower's drain rides a fixed voltage above W through a pfet follower and an nfet cascode
(the vdba document). A new row, ``vdba_booster_pm``, holds each booster's loop to 45 degrees of
phase margin. SKY130 keeps the plain cell. The change went, with only the
specification and the changed plan, to a fresh review that had not seen the design. Its findings
are in the next section.

Review of the gain-boosting change
----------------------------------

The review worked cases by hand and with ngspice benches of its own, on sizes assumed where
the plan gave none. Each finding was then checked on the project's cell, on the schematic
at the nine corners (``signoff sim signoff/bpf_sg13g2.toml vdba --schematic`` and scratch decks
on the same netlist, 2026-12-25).

G1, the swing row fails and re-centring Z cannot fix it at 85 C (high, open, listed)
   It holds. The stack at Z leaves 245 to 248 mV at 85 C for a swing of 300 mV (the vdba
   document, Headroom), and the row stands unmet with its three attempts as ``out_of_reach``
   records. The review's second limit, the bootstrap source at ss with W high, does not hold
   on the project's sizes (96 mV of margin at ss_m40, 109 mV at ss_85). No limit is changed.

G2, the booster's phase margin rests on the cascode's width (medium, fixed)
   It holds. The cascode's gate capacitance is bootstrapped by its source inside the loop, and
   the review's model fell to 7 to 13 degrees with a 2 um cascode. The project's 6.62 um
   cascode gave 58.6 to 62.4 degrees. A pfet MOS capacitor of 1/2 um on each booster's output
   now sets the pole, and the row ``vdba_booster_pm`` reads 75.2 to 77.6 degrees, crossing at
   9 to 15 MHz. The review's current step into the folded node was not run.

G3, the booster pair's offset is 15 to 22 mV and eats the sink's margin (medium, wrong)
   On the project's sizes the folded node sits 3.7 mV (ff_85) to 6.5 mV (ss_m40) below vbn in
   scratch operating-point decks on the run folders (not kept), and the sink keeps 59 mV at
   ff_85, which the margin figure includes. Booster mismatch moves it further; the margin rows are nominal, and the mismatch run of the
   margin bench is not built (R6).

G4, the booster's stack is tight at ss (medium, wrong)
   The booster's tail keeps 129 mV and its input device 100 mV at ss_m40 (headroom table of the
   vdba document). The skewed corners that the review also raised are not in the
   specification and were not run.

G5, W dips at each enable (medium, fixed)
   A scratch enable transient of the vdba in a gyrator of ideal passives, after 200 us off,
   shows W dipping to 0.30 V at tt_27, 0.16 V at ss_m40 and 0.24 V at ss_85 before it settles,
   and to 6 mV at ff_85, where Z has also leaked down. Holding bs at VDD in power-down, as the
   review proposed, made the dip deeper (0.10, 0.03 and 0.12 V), so the dip comes from the
   order in which the flipped follower's currents start and not from bs. The fast start now
   holds W at VCM for the window after the bias is up, and the enable bench judges what follows
   by the output's amplitude. W itself is not probed by the bench.

G6, Z leaks away in power-down (high, fixed by the fast start)
   It holds, as S1: 0.40 nA at tt_27 and 10.8 nA at ff_85 through the nfet cascode at Z. The fast
   start sets Z at every enable, so the leak no longer reaches the enable rows, and the review's
   remedy was not built. The stretch row ``vdba_hold`` still reads the drift.

G7, the 45-degree argument leans on the buffer's ringing row (remark, fixed)
   The booster's loop sits in the transconductor and the buffer's ringing row does not see it.
   The row stands on its own as the customary least margin of a local loop. The loop gain also
   crosses one on its way up near 50 Hz, where Z is open; the measure reads only crossings on
   the way down (``tests/test_booster_loop.py``).

The review found these cases sound: start-up from any Z has no wrong stable state, the new
nodes draw no current in power-down (12 pA more at ff_27), the booster's doublet costs 0.2 to
0.5% at f0, the booster's noise and offset reach the input scaled by about 0.07, the supply
arithmetic (22.0 uA for the filter with its bias), and the input pair's headroom at
VCM = 0.294 V. It also asked for the plan to state the cascode's width, the finger sizes and
the booster's well ties, which the sizing document's device table and the netlist give.

Review of the fast start, CC and RDC
------------------------------------

The plan's fast start, the coupling capacitor CC and the larger RDC went, with the
specification, to one review that worked them with a linear nodal model of the whole filter and
a large-signal sketch of its own. Three faults came back. All three concern the enable, so they
belong to the duty-cycle issue with the fast start and the enable bench, and none is built yet.

T1, the fast start leaves CC wrongly charged, and the recharge lands on C2 (high, fixed)
   After a long power-down M sits at X, and with X at VDD CC holds 1.4 V too much. Clamping X
   alone recharges CC through RF with RF CC = 1.6 us, which leaves 0.4 V after a 2 us window. At
   release that charge flows through RF into X and on into C2, and moves Z by CC/C2 times 0.4 V,
   about 0.8 V, which the servo removes only in 10 to 50 us. Output settling then fails for every
   window from 1 to 4 us. The plan switches M to VCM with X, through a switch that charges CC
   within a small fraction of the shortest window, and keeps CC no larger than its input corner
   needs. The enable bench must start X, M and Z at each rail and IN's DC at each end of its
   range. CC is built with its bottom plate at IN and is the fewest whole units that put its
   corner with RF at f0/10 (the filter document, CC). The switch at M (mnms, 1 um by the least
   length) charges CC while FS is high. The enable bench starts X, M and Z at each rail in both
   polarities and IN's DC at 0.1 V and VDD - 0.1 V, and every case settles within the row's
   10 us on both kits (the duty-cycle document).

T2, the replica cannot raise Z within the window (high, fixed, listed for the whole supply)
   A diode-connected replica sources only its own bias current. With X held, Z carries about
   5.2 pF, and 2 uA from the replica with 1.7 uA from the mirror slew it at 0.7 V/us, so Z needs
   1.4 to 2.6 us from VSS against a window of 1 to 4 us. An error of Z left at release decays
   only with the servo (10 mV is still 3.7 mV after 10 us at 2 MOhm). The plan runs the replica
   at several times the follower's current during the window, or copies its voltage with a
   class-AB stage. The shortest window must cover the worst slew and the longest must leave room
   for the bias start and the ring-up, and the supply row holds during the window. The build
   makes the follower itself the replica (the fast-start change below), so the drive is the
   follower's own current, with half of it more on SKY130. The row ``fast_start_slew`` holds the
   worst case that the bench runs, Z from about -0.5 V after the kick of X, within half of the
   window after the bias is up, and ``fast_start_current`` holds the peak supply current during
   the window to 30 uA (the duty-cycle document). The rule as the plan words it, the whole supply
   within half the shortest window, is not met on SKY130, where the drive covers 1.25 V of the
   1.8 V at ff, 85 C, and stands as ``lougyr:miss:z_slew_whole_supply``.

T3, the enable bench judges the output against its own final value (medium, fixed)
   A filter left in a wrong state for the whole run, a timer that never ends or a bias that
   settles at 55% of nominal all reach a steady value at once and pass. In the review's sketch
   Z released 0.6 V low at 10 MOhm held OUT at 10.2 mV for 30 us, where a correct start gave
   37.6 mV. The plan judges the output amplitude against a run that starts at the operating point
   with EN high, and the bias current against its operating-point value. The enable bench does
   so, and ``tests/test_settle.py`` reads a stuck output at 30% of the reference and a dead bias
   as the window plus 1 us.

The review found these sound: the RDC arithmetic and the zero of the L error near
gm = 0.975 G, the stability of the servo with CC for gm/G from 0.85 to 1.15 and with C2 at 70%,
both planted faults still failing their rows after the centring of gm R, the typical passives at
the kits' process corners, switch charge injection of 0.2 to 0.8 fC, the 3 us ring-up, and CC's
reactance taken from CF. The review noted that the centring must be repeated on the extracted
netlist, because 0.2 pF at Z and 0.1 pF at P move the L error by about 10% at 2 MOhm. On the
built cells the zero lies well above the linear model's, near gm R = 1.3 on SKY130, and the
centring stops at the edge of its window (the filter document, Centring).

Findings of the filter's runs
-----------------------------

F1, the bias's start-up pull-up stays on at -40 C (high, fixed)
   Found by the first signoff run of the filter, which read gm R = 0.56 and an L error of 15% at
   ss_m40 on SKY130. The pull-up's gate was on the inverted enable. It drew 0.54 uA at 27 C and
   left s high at -40 C, so msi kept drawing current from a into b and the reference ran at the
   wrong current. The gate is now on b, which starves the pull-up once the loop runs, and s sits
   below 1.3 mV at every temperature with 24 to 73 nA through msp (scratch operating-point runs
   of the bias alone at -40, 27 and 85 C, tt). Covered by the zin and ac rows at every corner,
   where ss_m40 now reads gm R = 1.058 and an L error of 5.72% (``signoff run
   signoff/bpf_sky130.toml``, 2026-12-25, schematic).

F2, the vdba rows were judged at a bias current that the filter never sees (high, fixed)
   The vdba bench fed every copy of the cell the size report's IBIAS (1.489 uA on SKY130,
   1.735 uA on SG13G2) at every corner, while cgm_bias holds gm and raises the current with
   temperature, from 1.29 to 2.03 uA on SKY130 over the corners (supply bench). Found by
   comparing the supply bench's bias current with the vdba bench's. The bench now takes IBIAS
   from a cgm_bias for each copy. On SKY130 this first left the swing row at 32.9 mV at ss_85
   with W 150 mV high, in the pfet cascode at Z, after extraction (``signoff sim
   signoff/bpf_sky130.toml vdba``, 2026-12-25). The cascode's bias diode mpbc was widened from
   0.75/8 to 1.05/8 (at 1 uA a branch), which raises vbpc and shares VDD - Z more evenly between
   the pfet mirror and its cascode. On SG13G2 the rows vdba_margin and vdba_margin_vcm then missed
   on the schematic, by 6.4 mV in the follower's current source at ss_85 and by up to 2.7 mV in
   the pfet mirror at -40 C. The level shifter, the cascode gate diode, the pfet mirror, the
   follower and the booster pair were resized for the bias's current over temperature (attempts
   4 and 5 of the vdba document), and both rows hold 51.7 mV or more at every point. Covered by
   the vdba rows at every corner of both kits.

F3, the SG13G2 filter's operating point at ss_m40 was an unsettled transient (medium, fixed)
   Found when the vdba sizes of this release made the ac, zin and supply benches at ss_m40 read
   W 2.5 mV off X and an idd of 18.1 uA where the other -40 C corners read 17.2 and 18.4 uA.
   Newton, gmin stepping and source stepping had all failed, and ngspice had taken the last point
   of its 10 us transient fallback, before the DC servo settles. Under different options the
   same deck read 14.0 to 18.4 uA by that fallback, against 15.90 uA after a 60 us transient from
   power-up (scratch decks on the signoff run's folder, 2026-12-25). ``lougyr/spice.py`` now
   fails any run that takes the fallback, and the filter benches retry with 100 uV of node
   tolerance, with which source stepping finishes at 15.90 uA and W within 0.01 mV of X. Covered by
   ``tests/test_spice.py`` (a deck that can only reach the fallback must fail) and
   ``tests/test_filter_bench.py`` (the retries), and by the SG13G2 ss_m40 figures of ``signoff
   run`` (2026-12-25).

Review of the layout step, the temperature study and the Jinja2 path
--------------------------------------------------------------------

After the filter was built and measured on the schematic, a reviewer read the specification, the
changed plan and the filter and vdba documents, and worked five cases through them. The plan took
each fix. What covers each finding is below, and where that is not built yet the item stands on
``signoff/pending``.

U1, the fast-start window breaks the 30 uA row at 85 C (high, fixed, listed with the coefficient)
   The window's drive reuses the follower's current, and the timer's inverter, its NAND and the
   FS pull-up are starved from copies of IBIAS (the fast-start change above). Covered by the
   project's row ``fast_start_current``, the enable bench's peak supply current over the window
   averaged over 0.2 us, at every corner of both kits: 28.3 uA at most on SKY130 and 26.6 uA on
   SG13G2 on the schematic (``signoff run`` of both configurations, 2026-12-25). With
   sky130.lib.spice, which applies res_xhigh_po's coefficient, scratch runs read 30.2 and 30.4 uA
   at ff and ss, 85 C (V1, ``lougyr:miss:fast_start_coefficient``). The temperature study gives
   the rows f0, q, supply_current and inductance_error at tt, ss and ff, -40 and 85 C from that
   library, all met, with supply_current at most 26.38 uA (``lougyr study temperature``,
   2026-12-25, the temperature document). The item stands as ``lougyr:tool:res_coefficient``.

U2, extracted capacitance at Z raises an L error that the centring can no longer move (high, open)
   The budget of 40 fF at Z from the layout is checked on the extracted netlist by a check of the
   layout issue, which is not built, and ``inductance_error`` and ``l_error_mismatch`` are then
   judged after extraction. Both rows stand on ``signoff/pending`` until the gyrator and
   cgm_bias layouts exist. The zin bench now reads G and C1 from the circuit's own devices, so its
   mismatch rows no longer carry the 1.4% sigma of a copy's own R. Over 100 samples at tt_27 on
   SKY130 the L error reads 0.43 to 9.19% (``signoff sim signoff/bpf_sky130.toml zin --schematic
   --corner tt_27 --samples 100``, 2026-12-25; the filter document, Mismatch).

U3, re-sizing the mirrors to a low gm/ID breaks the headroom (high, out of reach on the row)
   The headroom holds, and the gm spread stays above 2%. The plan's chain was not the largest
   share: a 1 mV step on each device's threshold in turn (``lougyr study matching``) put the
   reference's own nfet mirror first on SKY130, then its plain side, since the beta multiplier's
   drop across RB is only about 80 mV. The mirror now runs at a low gm/ID (two units of 1.5 by
   20 um a side) and RB is two strings of twice R's units, which took the SKY130 spread from 6.5%
   to 4.2% over the row's 30 samples. Gate area on the reference, on IBIAS or on vbp slows the
   bias's start and the fast start after an enable, and every attempt below 4% broke an enable
   row (the matching change below). The project's row ``gm_mismatch`` is listed as out of reach
   on both kits with its attempts, ``vdba_margin`` and ``vdba_margin_vcm`` are met on both kits
   with IBIAS from cgm_bias, and the vdba rows of SKY130 run on the extracted vdba and bias.

U4, the half_input_pair fault can pass the L row on the extracted netlist (high, open, listed)
   Lcalc on the extracted netlist must take gm from a schematic run at the same corner, which is
   not built. The zin bench finds R and C1 by the kit's model and the nets P and W, not by name,
   so the reading survives the renumbering of an extracted netlist as long as P and W keep their
   names. Covered by the fault ``half_input_pair`` failing ``spec:inductance_error`` at every
   corner, which stands as ``lougyr:fault:half_input_pair``. The resistor naming is settled:
   Magic writes RB's strips as ``sky130_fd_pr__res_xhigh_po_0p69`` with l only, signoff reads
   them as res_xhigh_po of 0.69 um and compares their length, and cgm_bias matches with the
   generators' naming (the layout document, Checks).

U5, the Jinja2 path's comparison has nothing to compare on the machine that uses it (high, fixed)
   The generators build their modules through ``lougyr.hdl.h``, which is Hdl21 or the stand-in
   of ``lougyr/hdl`` rendered by a Jinja2 template, so there is one description of each cell and
   a patch to a generator changes both paths (the netlist document). The Hdl21 path's netlists of
   every cell of both kits, and of the gm/ID sweep and centring cells, are committed in
   ``tests/cases/netlists`` with the digest of their size report. ``tests/test_netlist_paths.py``
   renders the Jinja2 path on every machine and compares it with them element by element, fails a
   missing, stale or non-Hdl21 reference, and where Hdl21 is installed compares a fresh Hdl21
   render as well. The same test applies ``c2_shrunk.patch`` to a copy of the package and finds
   the Jinja2 render short of three C2 units. With a PATH whose only python3 is 3.13, ``make
   test`` on a clean clone built the netlists through Jinja2 3.1.6, skipped only the Hdl21
   comparison, and signoff caught ``c2_shrunk`` on the Jinja2 path (the netlist document, Runs).

Fast-start change
-----------------

The plan drives Z from a separate diode-connected replica of the follower whose source sits at VCM.
Its pull-up is only its own bias current, which is current added in the window, while the supply
leaves about 4 uA of room at 85 C (U1). The build makes the follower itself the replica instead.
During the window the gyrator holds W at VCM, and a transmission gate in the vdba joins Z to the
follower's drain, so the follower is a diode from Z to VCM fed by its own current source. The drive
is then the follower's current, which already flows, and Z lands where the follower will hold W at
VCM. On SKY130 a second, diode-connected follower device of half the width takes half the follower's
current more, at the same density, during the window. The vdba gains the port FS. The timer charges
a MIM capacitor to VSS from a copy of the bias current up to the trip of an inverter starved by
another copy, and the logic after it is starved as well. The start-up of the reference was made
faster on SKY130 (msi 4/1 um, msn 0.42/2 um), because the bias took about 2 us to come up. The
switches at X and M are 0.5 um long (V9). The change went, with only the specification and the
changed plan, to a fresh review that had not seen the design. Its findings are in the next section.

Review of the fast-start change
-------------------------------

The review worked cases with ngspice models of its own on the kits' devices, with a follower of
assumed size and an ideal transconductor, and by hand. Each finding was then checked on the
project's cells on the schematic (``signoff sim`` of the enable bench on both configurations and
scratch decks on the same netlists, 2026-12-25).

V1, the supply peak in the window passes 30 uA on SKY130 at 85 C with the resistor's coefficient (medium, open, listed)
   The review added the boost, the starved inverter's crossing current and the 8% that
   res_xhigh_po's coefficient adds at 85 C to the 25.7 uA of the plan, about 30.5 uA. The
   project's schematic reads a peak of 27.7 to 28.3 uA at 85 C (``fast_start_current``, ``signoff
   run``, 2026-12-25), without the coefficient that signoff's library drops. Scratch runs of the
   enable bench with sky130.lib.spice read 30.2 uA at ff, 85 C and 30.4 uA at ss, 85 C, so the
   finding holds, and it stands as ``lougyr:miss:fast_start_coefficient``.

V2, no bench judges the supply during the window (high, wrong)
   The project's row ``fast_start_current`` does, and its first runs, 29.8 uA at ff, 85 C, led to
   the crossing current that the review describes: the NAND after the starved inverter drew up to 83 uA for about 50 ns as u fell, at
   ff, 85 C. Its pull-up and that of FS are now starved by copies of the bias current.

V3, the timer's latch is set only while EN is low (medium, fixed)
   It held, and worse. With EN wired to VDD the first build's MOS capacitor to VDD carried the
   supply's ramp into t, and FS never rose on SG13G2 (a scratch run of a 1 us ramp). The latch is
   gone: the inverter's pull-up is opened by t itself once t nears VDD. The capacitor is a MIM to
   VSS. The enable bench runs the first enable with EN wired to a supply that ramps in 1 us, and
   the duty-cycle document states the interface. Slower ramps were not run.

V4, VCM must sink the follower's current during the window (medium, stated)
   It holds: 6.7 to 9 uA in the cases that start at rest and 0.2 us means of up to 70 uA where
   X and M start at VDD (``vcm_sink`` of the enable bench). The duty-cycle document states it as
   an interface requirement, and the settling rows include the rise of VCM through its 1 kOhm.

V5, out_settle at -40 C grows with the resistor's coefficient (high, open, listed)
   With sky130.lib.spice at ss, -40 C, out_settle misses 10 us for some phases of the tone at the
   enable, and the slew share passes 0.5 (``lougyr:miss:fast_start_coefficient``). signoff's
   library, which drops the coefficient, meets the row.

V6, the start-up's release threshold rose with the new sizes (low, wrong)
   The supply bench prints the current of msi and the voltage of its gate s at every corner.
   msi carries less than 1e-19 A on SKY130 and at most 4.8 pA on SG13G2 (ff, 85 C), with s at 7 to
   24 mV and 1 to 2.2 mV (``signoff run`` of both configurations, 2026-12-25).

V7, the tone's value left on CC at release moves Z, and the bench tests one phase (low, open)
   It holds. Z stands 20 to 70 mV from its operating point 10 us after release. A sweep of the
   tone's phase in steps of 45 degrees at ss, -40 C on SG13G2 moved out_settle from 7.5 to
   8.0 us (scratch runs of the rails deck, 2026-12-25). The bench keeps one phase a corner, and
   the headroom chain does not yet carry the residual.

V8, the SG13G2 timer's MOS capacitor leaks through its gate in power-down (high, fixed)
   It held: SG13G2 read 23.2 nA at ff, 27 C with the first build's 1.1 pF MOS capacitor and
   14.2 nA with a smaller one (``signoff sim`` of the standby bench). With the MIM capacitor SG13G2
   reads 11.5 nA at ff, 27 C (``signoff sim`` of the standby bench, 2026-12-25).

V9, the kick of X forward-biases Z's junctions to the substrate (low, open)
   It holds on the schematic. The switches at X and M are now 0.5 um long, which spreads the
   charge over tens of nanoseconds, and Z still reaches -0.44 V at ss, -40 C and -0.24 V at
   ff, 85 C in the case with X at VDD and Z at VSS (``signoff run``, 2026-12-25). No row covers
   it. The guard rings of the layout issue must take the injected charge into account.

The review found these sound: the follower as its own replica, the capacitance that the gate and
the boost add at Z (0.4 fF with the gate open), charge injection at Z, X and M within 1 mV, the
gate's resistance at the final settling, the switch at M, power-down with every switch open and
no static current in the timer once it has run, and the startup_removed fault still caught in
the cases that enable from rest.

Review of the sizing loop at any target and the gyrator layout
--------------------------------------------------------------

A target away from the design target came out of ``lougyr size`` with SG13G2's Q 9% high, because
the tool applied the design target's trims. A reviewer read the specification, the changed plan
and the two planned steps (the sizing loop and the gyrator layout) and worked five cases by hand.
The plan took each fix. What covers each finding is below, and where that is not built yet the item
stands on ``signoff/pending``.

W1, over samples the extracted zin bench measures the bench, not the filter (high, open)
   On the extracted netlist the bench must read gm from the extracted pair in the same run, by
   model and gate net with the dummies left out, for ``l_error_mismatch``, and keep gm from a
   schematic run at the same corner for ``inductance_error``. Neither is built: the gyrator layout
   does not exist, and both rows are held on the schematic (``signoff/pending``). Covered, once
   built, by both readings within 0.5% on the clean layout at tt, 27 C and by ``l_error_mismatch``
   after extraction.

W2, re-sizing with the extracted capacitances undoes itself through the loop (high, fixed in the sizing, open after extraction)
   The centring's simulated tank carries the target's estimates at Z, P and X as capacitors from
   each node to ground, in its zin and ac decks, so the trims land the filter with the layout's
   capacitance and do not undo the compensation on the bare schematic. The target's estimates are
   what the layout adds to the schematic (the sizing change below). ``tests/test_landing.py`` runs
   ``lougyr size`` at a target away from the design target on each kit and simulates the written
   netlist again with the estimates (f0 within 2% and Q within 3% of the target) and bare. The
   replacement of the estimates by the extracted-less-schematic figures, and f0 and Q after
   extraction within 3% of the target, wait for the gyrator_bpf layout.

W3, targets that the loop cannot land, or that cannot be ready in 10 us, are accepted (high, fixed)
   ``lougyr size`` states its range (f0 = 0.5 to 2 MHz, Q = 1 to 4, C1 = 2 to 10 pF, CF = 1 to
   5 pF) in its help and in the sizing document and refuses outside it with exit 2 and one line.
   The centring's ac sweep and the ac bench run from f0/10 to 10 f0 of the target. size.txt prints
   the ready time after enable at tt, 27 C and at ss, -40 C, and a target past 10 us at ss, -40 C
   is sized and printed as not meeting the enable rows. Covered by ``tests/test_sizing.py`` (each
   end of the range just inside and just outside, the ready time of a slow target),
   ``tests/test_landing.py`` (the ready time against a simulated enable at a target away from the
   design target) and the edge targets of the sizing document.

W4, the supply refusal compares a 27 C model figure with a row that binds at 85 C (high, fixed, one reading of its own)
   The refusal multiplies the sized currents by ratios measured by ``lougyr centre`` at the design
   target at tt, ss and ff, 85 C, with sky130.lib.spice on SKY130: the worst steady supply current
   over the sized one, and the worst settled current in the fast-start window over the sized window
   current. The window's 0.2 us peak is printed with its own ratio against the
   ``fast_start_current`` row and refuses nothing, because the design target itself reads 31.1 uA
   there on SKY130 with the coefficient (``lougyr:miss:fast_start_coefficient``). A refusal on the
   peak would refuse the design target. Covered by ``tests/test_sizing.py``: SKY130 at 1.3 MHz with
   C1 = 5 pF and CF = 2 pF refused at 85 C and accepted by the 27 C figures alone, and a target
   just inside the 85 C budget sized while one just past it is refused.

W5, a 0.1 pF allowance at P costs more L error than Z's 40 fF (high, open)
   The one budget, the capacitance added at Z plus 0.9 times that added at P within 40 fF, is
   measured on the extracted gyrator by the gyrator layout issue, which is not built. The design
   target's estimates now spend that budget evenly (20 fF at Z and 20 fF at P), and the 0.1 pF at P
   is no longer a layout figure but part of the model's estimate of the vdba's own capacitance.

Sizing change
-------------

The build of W2 to W4 changed the plan in four places. The target's estimates at Z, P and X are
what the layout adds to the schematic (20, 20 and 57 fF at the design target), and the tank model
carries fixed estimates of the vdba's own capacitance (0.2 pF at Z and 0.1 pF at P) besides them,
because the plan's reading, with 0.2 and 0.1 pF as the target's estimates carried on top of the
schematic, left the bare schematic of both kits at Q = 2.56 to 2.58 (the sizing document,
Centring). The 85 C refusal takes the window's settled current rather than its 0.2 us peak, which
is printed and refuses nothing, because the peak refuses the design target itself (W4). The
ready time takes the window from enable as measured at the design target, not scaled to the
target. The committed centring is the cache of the design target only. The changed plan went,
with the specification, to a fresh review that had not seen the design. It worked cases with a
linear model of the gyrator and tank of its own, an ideal ring-up and hand figures.

Review of the sizing change
---------------------------

X1, away from the design target the loop settles at the gm R clamp with the L error unchecked (high, open, printed, listed)
   At C1 = C2 = 2 pF the review's model reads an L error of 13.6% at f0/10 on the schematic at the
   clamp of 1.1, because the finite-gain and Z terms grow as C2 falls, and the loop settles there.
   size.txt now prints the signed L error that the settled step simulated at tt, 27 C with the
   estimates, against the 10% of ``inductance_error``. The tool refuses nothing on it, since the
   design target itself sits on the clamp and the rows at the corners are not predicted. It held
   on SG13G2: 14.9% at 2 MHz with C1 = 2 pF and CF = 1 pF, 15.1% at 1.5 MHz with Q = 3, and 10.6
   to 10.7% at Q = 1 and 1.2, where SKY130 reads 10.0% and less (the sizing document, Targets away
   from the design target and Edges of the range). It stands as ``lougyr:miss:l_error_away``.

X2, the fast start is not checked away from the design target (high, open, printed)
   Z's slew in the window scales with C2/gm and its shift at release with CC/C2 = 10 CF/(Q C1),
   which is 2 at the design target and up to 25 in the range. size.txt prints both against the
   design target's, and the enable rows are called "not shown" where either is larger, since the
   enable bench has run only at the design target. The drive of Z and the switch at M are not sized
   for other targets.

X3, RDC falls to its floor for the stretch area row (high, fixed)
   Where the area estimate passes 30000 um2 at every RDC, the stretch row is lost anyway, and RDC
   now takes its 10 MOhm ceiling for the binding inductance row (``tests/test_sizing.py``, the
   stretch-area cases and ``choose_rdc``). Where the area fits at some RDC the plan's choice by
   area stands.

X4, the range and the refusals ignore the f0, q and q_mismatch rows (medium, stated)
   The specification's rows are the design target's. A target away from it is judged by its own
   f0 and Q at tt, 27 C, which the loop lands. The spread of f0 with the resistor's coefficient
   and of Q with gm/G at other targets is not predicted. The temperature study gives it at the
   design target (f0 from 0.90 to 1.16 MHz over -40 to 125 C on SKY130 with the coefficient).

X5, the stale check passes stale caches (medium, fixed in part)
   The cache is read only where every field of the target matches, estimates and RDC included, and
   the file carries a digest of the whole sized design, so a change of the gm/ID tables, of the
   sizing or of a trim refuses it (``tests/test_sizing.py``). The bias current must agree within
   0.2%. A change of a generator or of the kit's models is not caught, because the fault patches
   change the generators on purpose and must still build.

X6, the ready time at ss, -40 C takes f0 at 27 C (medium, fixed)
   ``lougyr centre`` simulates f0 and Q at ss, -40 C with the library that keeps the resistor's
   coefficient, and the ring-up at that corner uses their ratios to the landing's (0.88 and
   0.89 on SKY130).
   The enable bench takes the target's f0 as its tone where it runs away from the design target
   (``tests/test_landing.py``).

X7, whole units clash with the loop's tolerances (medium, fixed in part)
   It held. A SKY130 target at 0.5 MHz with C1 = 10 pF toggled between 6, 8, 14 and 26 units in R
   from step to step, and with them gm R by a few percent, and did not settle in 12 steps. The
   loop now keeps the RB-to-R ratio while a new one stays inside the band that whole units are
   drawn to, and the same target settles in 4 steps (the sizing document, Edges of the range). RF
   is drawn within 0.5% of its value by shortening the unit, within the loop's 1% on Q. CF's
   rounding to 0.5 pF units is taken up by gm, and the supply refusal applies to every step, the
   settled one included. A target whose units still make the loop toggle is refused after its
   step count.

X8, figures carried unscaled from the design target (low, fixed in part)
   ``--cx`` now defaults to C2's bottom plate, 57 fF at 5 pF, in proportion to C1. The estimates
   at Z and P are the layout's wiring and stay fixed. The window's peak is printed with the design
   target's ratio and is not scaled by C1. The even split of the Z budget spends 38 of its 40 fF.

The review found these sound: the design target's equations and ring-up, the 85 C ratios carried
to other targets while every branch comes from the bias at a fixed density, the fixed window
length, and the shift of f0 and Q between the bare schematic and the tank with the estimates.

Matching change
---------------

The plan sized the reference and its mirrors for a gm spread under 2% over mismatch and added the
project's row ``gm_mismatch`` (zin.gm, sigma over mean of 30 samples at tt_27, 0.02 at most) on
both kits. The change put to review scaled the reference's pfet unit by four in W and L, moved
every device on the gates of the chain from IBIAS to the tail to 8 um at the same W/L on SKY130,
gave the reference's nfet mirror two long units a side, and drew RB on SKY130 as two parallel
strings of twice R's unit count. The change went, with only the specification and the changed
plan, to a fresh review that had not seen the design. Its findings are in the next section, and
the attempts that followed are in the filter document, Matching.

Review of the matching change
-----------------------------

The review worked cases by hand and with ngspice decks of its own on the kits' devices, with
start-up, power-down and load devices of assumed size. Each finding was then checked on the
project's cells (``signoff sim`` of the enable, zin and vdba benches, and scratch runs of the
enable bench's power-up and rails decks at tt_27 and ss_m40, 2026-12-26).

Y1, the reference's gate area slows the enable (high, fixed by dropping the scale)
   It held. Node a carries every reference unit and the timer's copies, and at four times the
   unit's W and L its time constant grows about sixteenfold. On SG13G2 the change read
   bias_settling 8.83 us, output_settling 13.17 us and fast_start_window 8.51 us at tt_27. On
   SKY130 twice the unit alone gave 7.99 us of bias settling at tt_27 and 12.29 us at ss_m40.
   Both kits keep the pair's unit in the reference.

Y2, the timer's copy mtc was not scaled with the reference (medium, moot)
   A copy at another length than its diode is off by its threshold's length dependence. With the
   reference at the pair's unit again, mtc, mtu, mfss and mfsi copy it as before.

Y3, the SG13G2 estimate left out the nmos matching constant (high, held)
   The kit's 3.9 mV um for the nmos puts the reference's mirror at about 1.1% a side at 2 x
   1.69/8 um. With the reference at twice the unit, two units of 3.38/16 um a side and the IBIAS
   nfets at 8 um gave 1.42%, but the folded sink at 8 um left ``vdba_margin`` at 36.4 mV at ff_85. The nfet mirror's length moves
   IBIAS at 85 C, and with it the margin at Z, which stood at 52 mV. SG13G2 keeps its first sizes.

Y4, the long pfets' output resistance on the follower's node (low, moot)
   The vbp devices keep their length on both kits. On SKY130 the vbp gate at 8 um took the fast
   start's slew share to 0.95, and even 4 um on both gates left it at 0.518 (limit 0.5).

Y5, mpr2's well inside a common-centroid array (low, taken)
   mpr2 is one band in its own n-well with dummies at both ends, and the mpr1 and mpo rows mirror
   about it, so the well edges sit alike for every group.

Y6, RB as two strings (low, taken)
   LVS merges the strings and matches with sizes. The dummy strips are tied to VSS. RB is 22 units
   a string where R is 11, so the ratio keeps its whole-unit step.

Y7, area (low, measured)
   cgm_bias is 7400 um2 as drawn, most of it the nfet mirror's 20 um units and RB's 46 strips.

Y8, ``mult`` against ``m`` (low, not applicable)
   The project writes each unit as its own instance with ``mult = 1`` and ``m = 1``.

The review found these sound: the SKY130 headroom of the reference at 1.62 V (mnr1's Vds at least
0.39 V against 0.20 V of Vdsat), SG13G2's at 1.08 V, gm R tracking over corners, one length for
every device of a gate, the start-up with the new node b, and the power-down leakage.

The extraction of the bias then found what the review had not. The wiring on the start-up node s
and on a and b slowed the extracted bias's start to 5.27 us at ss_m40, and output_settling missed at
four corners. The start-up's pull-up msp went from 0.42/20 to 0.42/2 um and the timer's capacitor
from 14.7 to 14 um a side, after which every enable row is met with the extracted bias (the layout
document, Rows with the extracted bias).
