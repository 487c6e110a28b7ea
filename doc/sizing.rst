Preamplifier sizing
===================

The preamplifier of flash4 is a differential difference amplifier (equation 7 of "A 10b
100MS/s 27.2mW 0.8mm² 0.18um CMOS Pipeline ADC with Various Circuit Sharing Schemes",
section III.2). Pair A compares INP with REFT and pair B compares INN with REFC, each on its
own tail, and their drains cross onto two res_high_po loads, so that

    TP - TN = A0 [(INP - REFT) - (INN - REFC)],   A0 = gm (R_L || r_o / 2)

with gm the transconductance of one pair device at balance and r_o / 2 the two pair drains
on each output. The tails are mirror units (W = 2 um, L = 1 um) of a bias diode of the
preamplifiers' own, fed with 10 uA (``doc/design_review.rst``, finding 13). The topology is
in ``bagrel/circuits/preamp.py``, the sizes in ``design/flash4.sizing.json``.

==========  =========  ============================================================
Port        Direction  Description
==========  =========  ============================================================
vdd, vss    supply
vbn         input      gate of the preamplifiers' bias diode
inp, inn    input      differential input, 1.2 V p-p about a common mode of 1.1 V,
                       the middle of REFTOP and REFBOT
reft, refc  input      ladder taps V_k and V_(16-k)
tp, tn      output     to the latches
clk         input      only with the equaliser way
==========  =========  ============================================================

The thresholds are set at that common mode only, because away from it the two pairs of a
preamplifier are off balance at its threshold.

Sizing
------

``bagrel size`` (``bagrel/preamp.py``) searches pair length, finger count, tail current,
the finger count of the bias diode, the gain target and the way of closing the track
phase. Each candidate is first judged by a model built on the gm/ID tables, and the
candidates that the model passes are then run on the preamplifier bench in order of area.
The first that the bench passes is written to ``design/flash4.sizing.json``.

For each candidate the load is the shortest res_high_po strip that gives the gain target
at tt, ss and ff. The pair devices are looked up in the tables at balance, with the source
where the tail holds the pair's current, and each tail carries the current of its fingers
with its drain at that source, a few percent under the finger ratio. The latch input
capacitance, the drain capacitance of a pair finger and the load strip's resistance are
measured in one ngspice run per corner, with the latch taken from its extraction
(``signoff extract signoff/flash4.toml flash4_latch``), so that the wiring of the drawn
latch is in the load.

==================================  ==========================================================
Constraint                          Model
==================================  ==========================================================
A0 at tt, ss, ff                    gm (R_L || r_o / 2) at least 4
output common mode                  VDD - I_tail R_L at least 0.9 V at every corner
output pole at ss                   (R_L || r_o / 2) C at most 1.0 ns, with C = 1.22 times
                                    the sum of 4 latch inputs, 2 pair drains and half the
                                    strip's capacitance
crossing at ss (screen)             the far pair's source slews over 0.564 V while the
                                    output decays towards zero, then the output recovers
                                    towards A0 x 3 mV with the output pole; the crossing
                                    must come at least 1.45 ns before the edge
offset at an even threshold         root sum of squares of both pairs (2 sigma_vt per
                                    finger), the loads, 8.96 mV of latch over A0 at 75 mV
                                    from balance, and the common-mode difference of two
                                    neighbours (tail and load mismatch) over the same gain,
                                    at most 3.6 mV, leaving 0.9 mV of ladder within 4 mV
headroom at 0.8375 V                pair source less the tail's ``vdsat`` at least 30 mV at
                                    tt, ss, ff and ss at -40 C
current                             16 tails at most 1.45 mA, the 2.0 mA budget less the
                                    latch input stages with their bleed sinks (0.30 mA),
                                    latches and clock (0.15 mA), the ladder's share
                                    (0.06 mA) and bias (0.04 mA)
kick at INP (equaliser only)        bound: seven preamplifiers' outputs returning to their
                                    common mode through the input devices' overlap onto the
                                    input gates, at most 2 mV of the 4 mV kickback row
==================================  ==========================================================

The bench then decides. ``benches/preamp.sp`` runs each candidate at each odd threshold
with the extracted latches as load, first at ss and, if it passes there, at tt and ff. At
every threshold and corner it must give A0 of at least 4 and four right decisions, and at
ss an output time constant of at most 1.0 ns and a zero crossing at least 1.2 ns before
the rising edge for both large steps. At most 40 candidates are run, eight runs at a time,
one ngspice thread each.

On the candidate of commit e08cc72 with the bled latch, the bench's output pole was 1.23,
1.19 and 1.24 times the model's at tt, ss and ff, which sets the factor 1.22. The model
with that factor was then set against the bench on 16 candidates of the pole way, drawn
at random from the lengths 0.5, 0.75 and 1 um, 8 to 20 fingers, diodes of 8 and 16
fingers and tails of 50 to 90 uA, each run at ss. That study used the model of commit
7054fd6 and a script that is not in the repository. The model's time constant was within
8% of the bench's on every candidate. The crossing model was not usable as a
constraint. The bench crossed 0.5 to 2.5 ns earlier than the model, most for long pairs
on sparse diodes, and a slewing source does not delay the crossing as much as the model
takes. Every candidate that the bench passed had a model margin of at least 0.12 ns, so
the model screened at 0 ns.

That bench ran at T_15 alone, where the step from +600 mV is only 78 mV. Run at every odd
threshold, the candidate it had chosen crossed 1.10 ns before the edge at T_7 to T_11 and
the extracted latch decided wrong after nine of the 16 large steps at ss. The latch
decided right after every step only from a least margin of about 1.7 ns (finding 16 in
``doc/design_review.rst``), so the bench now runs every odd threshold and the screen
sits at 1.45 ns. The model's margin was 0.13 ns below the bench's least margin on the
candidate of commit 83d65ee and 0.30 ns below on the one chosen now.

The report of the last run follows.

.. include:: sizing_preamp.rst

The three ways
--------------

The equaliser misses its kick bound by a factor of 20 at every size, since the
overloaded outputs of seven preamplifiers swing back to their common mode through the
input devices' overlap at each rising edge. It would also need a clocked instance, which
the bench does not have, so it was not run.

The clamp costs one to four 2/0.15 um nfet pairs across TP and TN, 1 to 2 um² more than
the pole of the same pairs, tails and load, and no current. Its diodes conduct from about
0.7 V of output difference, so they cut little of the 1.2 V overload, and their
capacitance slows the pole. With the chosen pairs, tails and load, the clamp of one switch
finger crossed 1.77 ns before the edge at its worst threshold at ss against 1.79 ns for
the pole, and the clamp of two fingers 1.66 ns. A clamp of two pfets with their bodies on
their sources, 2/0.15 or 4/0.15 um, which conducts from about 0.5 V, was tried on a copy
of the netlist and gave no more margin either.

The pole way closes the track phase of the preamplifier bench at 90 uA a tail (87.6 uA
through the mirror at ss), 1.40 mA for the eight preamplifiers, on a bias diode of 16
fingers. It was the first candidate of least area in the model, 709 um², and the bench
passed it. The candidate of commit 83d65ee (408 um², 80 uA on an 8-finger diode) fails
the bench, as above. Most of the area is in the tails (576 um²), which the sparse
diode makes wide so that the outer pairs keep 30 mV of headroom at ss and -40 C.

The committed preamplifier
--------------------------

The preamp section of ``design/flash4.sizing.json`` was written by ``bagrel size --part
preamp`` on the working tree that became commit aca169a (11 min on 8 cores, 226,800
candidates in the model, three on the bench).

=================================  ====  ======  ======  =======  =====================
Devices                            Type  W (um)  L (um)  Fingers  Current at tt
=================================  ====  ======  ======  =======  =====================
ma_in, ma_ref, mb_in, mb_ref       nfet  2.0     0.5     16       43.2 uA at balance
mtail_a, mtail_b                   nfet  2.0     1.0     144      86.3 uA
bias diode (in the block's bias)   nfet  2.0     1.0     16       10 uA
rload_p, rload_n                   res   1.41    24.5             5.92 kOhm at tt
=================================  ====  ======  ======  =======  =====================

The gate area is 640 um² (pairs 64 um², tails 576 um²) and the load strips add 69 um².

The operating point (``bagrel opcheck cells/flash4_preamp.spice`` on commit aca169a) puts
every device within 2.7% of the tables at each corner. The tails carry 86.3, 87.6 and
85.1 uA at tt, ss and ff, 1.40 mA for 16 tails at ss, against 1.39 mA in the model.

=======  ==========  =========  ======  ======  ==========  =========
Corner   Device      id sim     id err  gm err  VGS (V)     VDS (V)
=======  ==========  =========  ======  ======  ==========  =========
tt       Xma_in      43.16 uA   -1.02%  -1.98%  0.746       0.934
tt       Xmtail_a    86.32 uA   -0.22%  -0.33%  0.596       0.354
ss       Xma_in      43.79 uA   -0.71%  -1.43%  0.721       0.696
ss       Xmtail_a    87.58 uA   -0.14%  -0.23%  0.554       0.379
ff       Xma_in      42.54 uA   -1.36%  -2.61%  0.763       1.150
ff       Xmtail_a    85.08 uA   -0.03%  -0.04%  0.625       0.337
=======  ==========  =========  ======  ======  ==========  =========

The other pair devices and tail equal these by symmetry.

Bench against prediction
------------------------

``benches/preamp.sp`` drives one preamplifier on ideal taps with three latches as its
load, at the threshold of its parameter k, and ``benches/preamp_offset.sp`` runs
preamplifiers 7 and 8 over 40 mismatch samples at tt. ``signoff run signoff/flash4.toml``
runs both on the preamplifier's schematic with the extracted latches, the crossing and
decision rows at every odd threshold and the others at T_15. The figures below come from
``signoff sim signoff/flash4.toml preamp preamp_offset`` on the working tree that became
commit aca169a, against the model's prediction for the same candidate.

====================================  =============  =============  =============
Figure                                tt             ss             ff
====================================  =============  =============  =============
A0, bench (predicted)                 4.30 (4.22)    4.19 (4.19)    4.14 (4.07)
A0 at -37.5 mV, +37.5 mV, bench       4.27, 4.26     4.17, 4.16     4.12, 4.10
A0 at -75 mV, +75 mV, bench           4.20, 4.18     4.12, 4.08     4.02, 3.99
A0 at 75 mV, predicted                4.11           4.12           3.93
output pole (ns), bench (predicted)   0.62 (0.60)    0.75 (0.75)    0.51 (0.48)
least crossing margin (ns), up        2.18 (T_15)    1.79 (T_9)     2.79 (T_15)
least crossing margin (ns), down      2.18 (T_1)     1.79 (T_7)     2.79 (T_1)
crossing, model screen (ns)           --             1.49           --
decisions right, 4 steps x 8          32 of 32       32 of 32       32 of 32
charge from REFT, REFC at T_15 (fC)   -10.0, +18.8   -33.2, +16.0   -7.8, +17.4
kick at INP (mV)                      1.50           0.87           2.38
wall time a period (s)                0.55           0.58           0.44
====================================  =============  =============  =============

A0 agrees within 2% and the output pole within 6%. At the even thresholds, 75 mV from
balance, A0 falls by 2% to 4% on the bench and the model follows it within 2.5%. At ss
the least crossing margin comes at the middle thresholds (T_7 and T_9), and the model's
screen is 0.30 ns below it.
The kick at INP is the latches' own, through the preamplifier, since the pole way clocks
nothing. The charge from REFT at ss is the largest per step and sizes the ladder.

==================================================  ===========  =========
Figure (tt, 40 mismatch samples)                    Bench sigma  Predicted
==================================================  ===========  =========
input offset of preamplifier 8 (``balance_mv``)     1.73 mV      2.27 mV
output common-mode difference of preamplifiers 7    2.95 mV      3.30 mV
and 8 at threshold 14 (``cm_difference_mv``)
the same at the input, over A0 at 75 mV             0.70 mV      0.84 mV
==================================================  ===========  =========

The predicted offset is the root sum of squares of the pairs (2.17 mV) and the loads
(0.68 mV). The common-mode difference is predicted at the outputs as the model's input
figure times its least gain at 75 mV (3.93 at ff), and the bench's is referred to the
input over its own gain at 75 mV at tt (4.19). The model is 12% to 31% pessimistic on
these, which keeps its offset total of 3.33 mV at an even threshold an upper estimate.

Ladder
------

The reference ladder (``bagrel/circuits/ladder.py``) is 16 res_high_po segments of W =
1.41 um in series from REFBOT to REFTOP, each of one or more strips in parallel, with a
dummy strip on vss beyond each end and a cap_mim_m3_2 bypass from REFTOP and from REFBOT to
vss. No tap carries a capacitor. The two end segments are shorter than a unit by the 200 ohm
source resistance at nominal, so that an end segment and its source equal one unit.

``bagrel size --part ladder`` (``bagrel/ladder.py``) measures the strip at each corner and
at the two resistor crossings, and searches unit lengths from 0.5 to 20 um with one to four
strips a segment, the end length following from the compensation. Its model holds:

=====================================  ==========================================================
Constraint                             Model
=====================================  ==========================================================
end strip                              at least the kit's 0.5 um
current                                at most 60 uA at every corner and crossing, the
                                       ladder's share of the 2.0 mA budget (the plan's 50 uA,
                                       60 uA at ff)
reference source residual              the worst threshold error of the unloaded ladder against
                                       the ideal source voltages within 3.6 mV at tt, ss and ff
offset                                 the ladder's worst strip-mismatch sigma, with the
                                       preamplifier's 3.23 mV at an even threshold in root sum
                                       of squares, at most the 4 mV stretch row
settling error at ss (screen)          0.45 mV x (R / 5.6 kOhm)^1.9 at most 1.0 mV, R the
                                       ladder at tt
=====================================  ==========================================================

Candidates that the model passes then run on ``benches/front.sp`` at ss in order of area,
at most four, where the error must stay within 0.5 mV and every decision must be right.
The residual, each threshold's strip-mismatch sigma and the current at every corner are
reported.

The front-end bench drives two copies of the front end from one input, each through its
own 200 ohm sources: eight preamplifiers and 15 latches on the ladder, and the same on ideal
taps that the control block sets to the ladder's own DC voltages, so that the difference
at the rising edge is the ladder's settling alone. The reference reaches the ladder through
200 ohm from ideal 1.4 V and 0.8 V sources. Each run steps the input from one end of the
range to 3 mV past the static threshold of each tap pair, one threshold after the other,
each case one period at the end and one at the target. It prints the error at each rising
edge referred to the input over A0 = 4, the decision of the stepped latch on both copies,
every junction voltage and the static threshold errors. The front end is one subcircuit
in ``benches/common/front_end.sp``. The ideal taps are a second transient of the same deck
(``ideal=1``), in which sources through 1 mohm hold the odd taps at the ladder's own DC
voltages, because any ``.if`` in the deck makes ngspice 45 fail on the kit's resistor and
capacitor models. CI runs ``signoff/flash4.toml``, where the front end runs on the ladder
alone at ss from both ends and on both sides (rows front_decisions and
front_tap_threshold). ``make characterise`` runs ``signoff/characterise.toml``, which adds
tt and ff and the run on ideal taps, and with it the rows front_ladder_error,
front_decisions_ideal and the other corners of the two CI rows.

Results
~~~~~~~

No ladder meets every constraint. Within the 60 uA share the ladder and its sources
cannot fall below about 10 kOhm at the low-resistance corners, and the closest ladder in the model, two strips of 5.3 um a segment
(the first estimate's resistance with half its strip mismatch), misses only the error
screen, at 1.79 mV (``doc/sizing_ladder.rst``, ``bagrel size --part ladder`` on commit
aca169a). The runs below come from the share of 0.21 mA that ``bagrel size`` allowed until
then, with the preamplifier of commit 83d65ee. They are ``bagrel size --part ladder`` and
single runs of the bench through ``bagrel.ladder.front_deck``, at ss with the extracted
latch, made on the uncommitted working tree after commit 3ccce24, before the residual
constraint was added. The sizer's runs stepped past the ideal thresholds, the two runs of
the last line past the static ones as the committed bench does.

=====================================  =========  ===========  ============  ================
Ladder                                 R at ss    Worst error  Residual at   Decisions wrong,
                                       (kOhm)     at ss (mV)   ss (mV)       ladder (ideal)
=====================================  =========  ===========  ============  ================
1 strip of 2.05 um, ends of 1.18 um    13.6       3.99 (T_11)  -3.02         9 (9)
2 strips of 2.25 um, ends of 0.513 um  7.0        1.83 (T_11)  -5.64         10 (not run)
3 strips of 3.15 um, ends of 0.545 um  5.8        1.50 (T_11)  -6.70         10 (not run)
4 strips of 4.0 um, ends of 0.526 um   5.2        1.33 (T_11)  -7.47         11 and 14 (10
                                                                             and 14)
=====================================  =========  ===========  ============  ================

The first line is the step from -600 mV to 3 mV above each threshold, and the last line's
decisions are that step and the one from +600 mV to 3 mV below. R is the sum of the 16
segments, and the residuals of the second and third lines are the model's. The error falls
slowly with the resistance, about as R^1.1 over these ladders, and the compensated ends keep the unit above 200 ohm whatever the number of strips,
so that the ladder cannot go below 3.2 kOhm at nominal (3.8 kOhm at ss); extrapolated
there the error is about 0.9 mV.
A ladder of several strips needs end strips of about 0.5 um, which are mostly head, and
the head does not follow the corner of the body, so the residual grows to 5 to 7.5 mV at ss
and ff, over its 3.6 mV budget. The 0.5 mV error is therefore out of reach with 200 ohm
sources and compensated ends, even with the larger share. The committed ladder stays the
first estimate of 750 ohm units.

Front end at ss
~~~~~~~~~~~~~~~

The front end decides wrong at ss with ideal taps too, after 9 of the 60 steps with the
preamplifier of commit aca169a: from +600 mV to 3 mV below T_1, T_3, T_4, T_5, T_7, T_9
and T_11, and from -600 mV to 3 mV above T_13 and T_15. The preamplifier bench, with one
preamplifier, passes every one of these steps with at least 1.79 ns to spare. The cause is
the input node (finding 15 in ``doc/design_review.rst``). Runs of a reduced copy of the
bench, ideal taps only and the eight steps from +600 mV to 3 mV below the odd thresholds,
gave:

===========================================================  ==============================
Change to the front end at ss                                Wrong decisions of 8
===========================================================  ==============================
none                                                         6 (T_1 to T_11)
input sources of 1 mohm instead of 200 ohm                   0
a bias diode for each preamplifier                           6
the even latches' second halves on a fixed source            6
every coupling of the extracted latch made symmetric         4 (T_1 to T_7)
tails and load conductance 1.1 times                         3 (T_1 to T_5)
tails and load conductance 1.2 times                         2 (T_1, T_3)
symmetric latch and 1.1 times                                1 (T_3)
capacitors of 6, 9 or 12 fF from each input to the           7 (T_1 to T_13)
opposite output, against the gate-drain overlap
the tails' drain junctions removed                           6
two 2/0.15 um pfets across the outputs, bodies on sources    4 (T_3 to T_9)
an nfet follower on each output, gate at an ideal 1.2 to     4 to 6
1.55 V, 2/0.15 or 8/0.15 um
===========================================================  ==============================

The decks and netlist copies were written in /tmp by a script, from the deck that
``signoff sim`` wrote on the working tree that became commit aca169a, and are not in the
repository. Behind the 200 ohm sources the eight preamplifiers draw enough charge from INP
and INN to put 5 to 16 mV of difference between them in the first 2 ns after the step,
against 3 mV of overdrive, decaying over about 2 ns. The charge was traced with a 0 V
probe at every preamplifier input and the BSIM gate charges, on copies of the deck in
/tmp. After the step to T_1 both pairs of preamplifiers 2 to 8 steer into ``tp``, which
falls to 0.43 to 0.50 V while INN sits at 1.364 V. In preamplifiers 3 to 8 the INN device
``mb_in`` is then in deep triode (VDS 0.03 to 0.07 V against a saturation voltage of 0.16
to 0.27 V), with about 100 fF from gate to channel, and ``tp`` and ``sb`` drift down
together for 1 to 3 ns. Their gate charge accounts for about 80% of the probe current,
55% of it through the drain side and 40% through the source side. The tails stay in
saturation and the bias moves by less than 4 mV. With only the INN inputs of
preamplifiers 3 to 8 on an ideal source, every step decides right.

Clamps take the charge away but slow the stepped preamplifier, whose pair source then
starts higher and has further to slew. Shorter loads keep ``tp`` higher: loads of 19.1 um
instead of 24.5 um (21% less gain, under the A0 of 4) decided right after every step, and
so did 1.2 times the tail current on loads of 15.9 um. Part of that improvement comes from the
latch, since those loads also raise the output common mode from 1.01 to 1.15 V, and with
the common mode held near 1.0 V one step failed again. At T_1 and T_3
At T_1 and T_3 the stepped preamplifier's output then crosses zero 1.21 ns before the
edge, against 2.36 and 2.01 ns on the preamplifier bench.

signoff runs the bench at every corner on the committed ladder, the first estimate.
``signoff sim signoff/flash4.toml front`` on the working tree that became commit aca169a
gave these figures, the worst over both sides of each start:

=======  ===================  ===================  ==========================  ==========
Corner   Worst error from     Worst error from     Wrong decisions, ladder     Time a
         -600 mV (mV)         +600 mV (mV)         (ideal taps), of 60         period (s)
=======  ===================  ===================  ==========================  ==========
tt       0.39 (T_15)          0.37 (T_3)           3 (0)                       11.0 to 11.5
ss       2.66 (T_11)          2.67 (T_5)           11 (9)                      10.3 to 11.4
ff       0.28 (T_11)          0.28 (T_5)           0 (0)                       10.1 to 10.4
=======  ===================  ===================  ==========================  ==========

The wrong decisions at tt all come after the steps from +600 mV to 3 mV below the
thresholds (T_3, T_4 and T_11), on the ladder only. Six runs shared the 8 cores, which
made a period slower than in the CI run of 2bd47fe (8.0 to 9.9 s).

Held-input kick
~~~~~~~~~~~~~~~

``benches/front_kick.sp`` holds the input through 200 ohm at threshold k of the ideal
source voltages, on the front end of ``benches/common/front_end.sp`` and the ladder, with
the clock running, and prints the peak deviation of INP and of INN from their sources over
the last three of six periods. The second and third periods after the start from the
operating point still lay up to 7% and 2.4% above the settled peak at ss. The figures are
for 50 ps clock edges at the clk pins, and slower edges give more kick. The deck's longest
step of 100 ps under-reads the peak. ``tests/test_front_kick.py`` holds the deviation
against 200 ohm times the current that a stand-in preamplifier draws from its inputs.

From ``make characterise`` on commit 8c07551, with the extracted latch of b4ba98f and the
committed preamplifier:

======  ====================  ====================  =========
Corner  T_1, INP / INN (mV)   T_15, INP / INN (mV)  Row limit
======  ====================  ====================  =========
tt      3.52 / 1.40           1.53 / 3.56           4
ss      2.57 / 2.08           2.27 / 2.58           4
ff      4.69 / 1.66           1.66 / 4.75           4
======  ====================  ====================  =========

The kick misses the 4 mV of the kickback row at ff, at INP with the input held at T_1 and
at INN at T_15, where the latches' charge per edge reaches about 1.0 fC at the common mode
of the preamplifiers (``doc/latch.rst``). A period of the front end on the ladder took
5.5 s to 6.3 s in that run, which shared the 8 cores.

The same run gave the front end's decisions and ladder error, referred over A0 = 4, with
the ideal taps as a second run. Wrong decisions of 60 on the ladder (on ideal taps) were
3 (0) at tt, 11 (9) at ss and 0 (0) at ff, and the worst error 0.39 mV at tt (T_15, from
-600 mV), 2.67 mV at ss (T_5, from +600 mV) and 0.29 mV at ff (T_11, from -600 mV), as in
the run of aca169a above. At ss the runs on the ladder alone, which CI makes, decided
exactly as the ladder half of the runs with ideal taps.

Open
----

- The outer preamplifier drives only one even latch in the block, and the bench loads it
  as an inner one.
- The preamplifiers' bias diode and its IBIAS copy are not drawn. They come with the
  block's bias.
- The headroom at ss and -40 C is 30 mV in the model, exactly the margin of the
  constraint. It rests on the tables alone until the crossings run (``bagrel:study:crossings``).
- The crossing model is only a screen. The bench is the constraint, so ``bagrel size``
  takes a few minutes of simulation after the search, and the search itself took about
  9 min on one core.
- The front end decides wrong at ss after large steps with ideal taps (finding 15). The
  INN devices of the overloaded preamplifiers sit in deep triode and draw charge from INN
  behind its 200 ohm source. The preamplifier bench, with one preamplifier, does not show
  it, so ``bagrel size`` does not see it either.
- No ladder meets the 0.5 mV settling error within the current share and the residual
  budget.
- The extracted latch leans towards d = 1 through four unequal coupling capacitors on
  ``ln`` (finding 16). The latch layout is not changed yet.
