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

==========  =========  ========================================================
Port        Direction  Description
==========  =========  ========================================================
vdd, vss    supply
vbn         input      gate of the preamplifiers' bias diode
inp, inn    input      differential input
reft, refc  input      ladder taps V_k and V_(16-k)
tp, tn      output     to the latches
clk         input      only with the equaliser way
==========  =========  ========================================================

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
                                    must come at least 0 ns before the edge
offset at an even threshold         root sum of squares of both pairs (2 sigma_vt per
                                    finger), the loads, 8.96 mV of latch over A0 at 75 mV
                                    from balance, and the common-mode difference of two
                                    neighbours (tail and load mismatch) over the same gain,
                                    at most 3.6 mV, leaving 0.9 mV of ladder within 4 mV
headroom at 0.8375 V                pair source less the tail's ``vdsat`` at least 30 mV at
                                    tt, ss, ff and ss at -40 C
current                             16 tails at most 1.30 mA, the 2.0 mA budget less the
                                    latch input stages with their bleed sinks (0.30 mA),
                                    latches and clock (0.15 mA), the ladder's share
                                    (0.21 mA) and bias (0.04 mA)
kick at INP (equaliser only)        bound: seven preamplifiers' outputs returning to their
                                    common mode through the input devices' overlap onto the
                                    input gates, at most 2 mV of the 4 mV kickback row
==================================  ==========================================================

The bench then decides. ``benches/preamp.sp`` runs each candidate with the extracted
latches as load, first at ss and, if it passes there, at tt and ff. It must give A0 of at
least 4 and four right decisions at every corner, an output time constant of at most
1.0 ns at ss, and a zero crossing at least 1.2 ns before the rising edge at ss for both
large steps. At most 40 candidates are run, eight at a time, one ngspice thread each.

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
the model only screens at 0 ns, and the bench holds the 1.2 ns.

The report of the last run follows.

.. include:: sizing_preamp.rst

The three ways
--------------

The equaliser misses its kick bound by a factor of 20 at every size, since the
overloaded outputs of seven preamplifiers swing back to their common mode through the
input devices' overlap at each rising edge. It would also need a clocked instance, which
the bench does not have, so it was not run.

The clamp costs one to four 2/0.15 um nfet pairs across TP and TN, 1 to 2 um² more than
the pole of the same pairs, tails and load, and no current. On the bench every clamp
candidate crossed later than the pole of the same size: 1.10 ns against 1.32 ns before
the edge for the chosen sizes, and 0.76 ns against 1.01 ns for the smallest. The clamp's
capacitance on the outputs costs more than the smaller overload saves, and the clamp
candidates that decided right at ss missed the 1.2 ns.

The pole way closes the track phase with the bled latch of finding 14 at 80 uA a tail
(77 uA through the mirror), 1.24 mA for the eight preamplifiers. The first candidate of
least area that the bench passed is the pole at 408 um², against 600 um² for the
candidate of commit e08cc72. The four smaller pole candidates, at 65 to 75 uA, crossed
0.90 to 1.19 ns before the edge at ss, and three of them decided wrong there.

The committed preamplifier
--------------------------

The preamp section of ``design/flash4.sizing.json`` was written by ``bagrel size``
(``make size``) at commit 7054fd6, and the run of commit a83bfa5, with the latch offset
at +-300 mV and the gain at the even thresholds, chose the same candidate.

=================================  ====  ======  ======  =======  =====================
Devices                            Type  W (um)  L (um)  Fingers  Current at tt
=================================  ====  ======  ======  =======  =====================
ma_in, ma_ref, mb_in, mb_ref       nfet  2.0     0.5     20       38.4 uA at balance
mtail_a, mtail_b                   nfet  2.0     1.0     64       76.8 uA
bias diode (in the block's bias)   nfet  2.0     1.0     8        10 uA
rload_p, rload_n                   res   1.41    25.5             6.15 kOhm at tt
=================================  ====  ======  ======  =======  =====================

The gate area is 336 um² (pairs 80 um², tails 256 um²) and the load strips add 72 um².

The operating point (``bagrel opcheck cells/flash4_preamp.spice`` on commit 7054fd6) puts
every device within 2% of the tables at each corner. The tails carry 76.8, 77.8 and
75.9 uA at tt, ss and ff against 77.1, 77.8 and 76.5 uA in the model.

=======  ==========  =========  ======  ======  ==========  =========
Corner   Device      id sim     id err  gm err  VGS (V)     VDS (V)
=======  ==========  =========  ======  ======  ==========  =========
tt       Xma_in      38.42 uA   -0.88%  -1.90%  0.730       0.958
tt       Xmtail_a    76.83 uA   -0.39%  -0.53%  0.631       0.370
ss       Xma_in      38.90 uA   -0.49%  -1.19%  0.702       0.719
ss       Xmtail_a    77.79 uA   -0.13%  -0.20%  0.597       0.398
ff       Xma_in      37.95 uA   -0.57%  -1.64%  0.750       1.173
ff       Xmtail_a    75.89 uA   -0.43%  -0.60%  0.656       0.350
=======  ==========  =========  ======  ======  ==========  =========

The other pair devices and tail equal these by symmetry.

Bench against prediction
------------------------

``benches/preamp.sp`` drives preamplifier 8 (threshold 15) on ideal taps with three
latches as its load, and ``benches/preamp_offset.sp`` runs preamplifiers 7 and 8 over 40
mismatch samples at tt. ``signoff run signoff/flash4.toml`` runs both on the
preamplifier's schematic with the extracted latches. The figures below come from that run
on commit a83bfa5 (``make signoff``), against the model's prediction for the same
candidate.

====================================  =============  =============  =============
Figure                                tt             ss             ff
====================================  =============  =============  =============
A0, bench (predicted)                 4.23 (4.16)    4.13 (4.12)    4.07 (4.01)
A0 at -37.5 mV, +37.5 mV, bench       4.21, 4.19     4.12, 4.10     4.03, 4.02
A0 at -75 mV, +75 mV, bench           4.12, 4.09     4.05, 4.02     3.92, 3.89
A0 at 75 mV, predicted                4.08           4.07           3.87
output pole (ns), bench (predicted)   0.73 (0.70)    0.89 (0.88)    0.58 (0.55)
crossing before the edge (ns), up     1.78           1.32           2.49
crossing before the edge (ns), down   2.85           2.34           3.24
crossing, model screen (ns)           --             0.97           --
decisions right after the 4 steps     4 of 4         4 of 4         4 of 4
charge from REFT, REFC (fC)           -9.4, +22.5    -32.9, +21.2   -8.0, +20.8
kick at INP (mV)                      1.57           0.94           2.43
wall time a period (s)                0.72           0.76           0.81
====================================  =============  =============  =============

A0 agrees within 2% and the output pole within 6%, the latter after the factor of 1.22.
At the even thresholds, 75 mV from balance, A0 falls by 3% to 4% on the bench and the
model follows it within 1%. The wall time was 0.59 to 0.67 s a period in the run of
7054fd6 on a less loaded machine. The crossing comes 0.35 ns later than the model's screen at ss,
which is the pessimism that the study found. The kick at INP is the latches' own, through
the preamplifier, since the pole way clocks nothing. The charge from REFT at ss is the
largest per step and sizes the ladder.

==================================================  ===========  =========
Figure (tt, 40 mismatch samples)                    Bench sigma  Predicted
==================================================  ===========  =========
input offset of preamplifier 8 (``balance_mv``)     1.56 mV      2.04 mV
output common-mode difference of preamplifiers 7    3.48 mV      3.67 mV
and 8 at threshold 14 (``cm_difference_mv``)
the same at the input, over A0 at 75 mV             0.85 mV      0.95 mV
==================================================  ===========  =========

The predicted offset is the root sum of squares of the pairs (1.94 mV) and the loads
(0.63 mV). The common-mode difference is predicted at the outputs as the model's input
figure times its least gain at 75 mV (3.87 at ff), and the bench's is referred to the
input over its own gain at 75 mV at tt (4.1). The model is 5% to 30% pessimistic on
these, which keeps its offset total of 3.23 mV at an even threshold an upper estimate. Without mismatch the two common modes differ by
1.8 mV at threshold 14, because the tails of the two preamplifiers sit at different
drain voltages. That moves threshold 14 by about 0.5 mV and belongs to the threshold
budget, not the offset.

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
current                                at most 0.21 mA at every corner and crossing, the
                                       ladder's share of the 2.0 mA budget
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
every junction voltage and the static threshold errors. signoff runs it at tt, ss and ff
from both ends and on both sides (rows front_ladder_error, front_decisions and
front_tap_threshold).

Results
~~~~~~~

No ladder meets every constraint. The runs below are ``bagrel size --part ladder`` and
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
sources and compensated ends within the current share, on the present preamplifier. The
committed ladder stays the first estimate of 750 ohm units.

Front end at ss
~~~~~~~~~~~~~~~

The front end decides wrong at ss with ideal taps too. After the steps from -600 mV to
3 mV above the static thresholds T_5 and T_7 to T_15, and from +600 mV to 3 mV below T_1
to T_14, the latch of the stepped threshold decides wrong on both copies. The preamplifier
bench, with one preamplifier and its neighbours' halves on a fixed source, passes the same
kind of step at T_15 with
1.32 ns to spare. In the front end every preamplifier and latch switches at once, the
input node carries eight preamplifiers behind its 200 ohm source, and each even latch has
its other half on an overloaded neighbour. A run with 1 mohm input sources in place of
200 ohm (the first ladder, from +600 mV to 3 mV below each static threshold, same working
tree) still had 10 wrong decisions of 15 on ideal taps, against 14 with 200 ohm, so the
input node is not the main cause. Which of the others costs the margin at ss is not
measured yet (finding 15 in ``doc/design_review.rst``).

signoff runs the bench at every corner on the committed ladder, the first estimate. The
CI run of commit 2bd47fe gave these figures, the worst over both sides of each start:

=======  ===================  ===================  ==========================  ==========
Corner   Worst error from     Worst error from     Wrong decisions, ladder     Time a
         -600 mV (mV)         +600 mV (mV)         (ideal taps), of 60         period (s)
=======  ===================  ===================  ==========================  ==========
tt       0.52 (T_5)           0.52 (T_11)          8 (3)                       9.0 to 9.9
ss       4.03 (T_11)          4.01 (T_5)           20 (24)                     8.6 to 9.0
ff       0.25 (T_11)          0.25 (T_5)           0 (0)                       8.0 to 8.3
=======  ===================  ===================  ==========================  ==========

The wrong decisions at tt all come after the steps from +600 mV to 3 mV below the
thresholds.

Open
----

- The outer preamplifier drives only one even latch in the block, and the bench loads it
  as an inner one.
- The preamplifiers' bias diode and its IBIAS copy are not drawn. They come with the
  block's bias.
- The headroom at ss and -40 C is 30 mV in the model, exactly the margin of the
  constraint. It rests on the tables alone until the crossings run (``bagrel:study:crossings``).
- The crossing model is only a screen. The bench is the constraint, so ``bagrel size``
  takes a few minutes of simulation after the search.
- The front end decides wrong at ss after large steps with ideal taps (finding 15), and no
  ladder meets the 0.5 mV settling error within the current share and the residual budget.
