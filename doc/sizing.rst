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
phase, and keeps the feasible candidate of least summed gate, switch and resistor area.
For each candidate the load is the shortest res_high_po strip that gives the gain target
at tt, ss and ff. The pair devices are looked up in the gm/ID tables at balance, with the
source where the tail holds the pair's current. The latch input capacitance, the drain
capacitance of a pair finger and the load strip's resistance are measured in one ngspice
run per corner, with the latch taken from its extraction (``signoff extract
signoff/flash4.toml flash4_latch``), so that the wiring of the drawn latch is in the load.

==================================  ==========================================================
Constraint                          Model
==================================  ==========================================================
A0 at tt, ss, ff                    gm (R_L || r_o / 2) at least 4
output common mode                  VDD - I_tail R_L at least 0.9 V at every corner
output pole at ss                   (R_L || r_o / 2) C at most 1.0 ns, C = 4 latch inputs, 2
                                    pair drains and half the strip's capacitance
crossing at ss                      slew of the far pair's source over 0.564 V, then
                                    tau ln((V0 + A0 x 3 mV) / (A0 x 3 mV)), at least 1.2 ns
                                    before the edge; V0 is the overload (pole), the closed
                                    equaliser's residue, or the clamp level
offset at an even threshold         root sum of squares of both pairs (2 sigma_vt per
                                    finger), the loads, 8.8 mV of latch over A0 at 37.5 mV
                                    from balance, and the common-mode difference of two
                                    neighbours (tail and load mismatch) over the same gain,
                                    at most 3.6 mV, leaving 0.9 mV of ladder within 4 mV
headroom at 0.8375 V                pair source less the tail's ``vdsat`` at least 30 mV at
                                    tt, ss, ff and ss at -40 C
current                             16 tails at most 1.62 mA, the 2.0 mA budget less the
                                    latches, clock, ladder and bias
kick at INP (equaliser only)        bound: seven preamplifiers' outputs returning to their
                                    common mode through the input devices' overlap onto the
                                    input gates, at most 2 mV of the 4 mV kickback row
==================================  ==========================================================

The report of the last run follows. The equaliser way misses its kick bound, and the pole
and clamp ways meet every constraint at the same area, so the pole is chosen, since it adds
no device.

.. include:: sizing_preamp.rst

The committed preamplifier
--------------------------

The preamp section of ``design/flash4.sizing.json`` was written by ``bagrel size`` at
commit e08cc72: the pole way, pairs of 16 fingers of 2/0.5 um, tails of 112 units on a
diode of 16 fingers (70 uA each), and loads of 1.41 x 29 um. That run's track-phase model
left the drain of the tail out of the slewing source node. With it in, as now, the same
candidate misses the crossing by 1.37 ns, and no candidate meets every constraint, so the
report above chooses nothing and the section is kept as written until the models and the
bench agree.

The operating point (``bagrel opcheck cells/flash4_preamp.spice``, on commit e08cc72) puts
every device within 2.2% of the tables at each corner. The mirror gives 67.3, 68.3 and
66.3 uA a tail at tt, ss and ff against the 70 uA of its ratio, because the tails sit at
0.35 to 0.39 V where the diode sits at its gate voltage, so the sizer's 34.7 uA a pair
device is 3 to 4% high.

=======  ==========  =========  ======  ======  ==========  =========
Corner   Device      id sim     id err  gm err  VGS (V)     VDS (V)
=======  ==========  =========  ======  ======  ==========  =========
tt       Xma_in      33.65 uA   -1.05%  -2.12%  0.734       0.966
tt       Xmtail_a    67.29 uA   -0.23%  -0.34%  0.596       0.366
ss       Xma_in      34.14 uA   -0.68%  -1.46%  0.707       0.728
ss       Xmtail_a    68.29 uA   -0.14%  -0.23%  0.554       0.393
ff       Xma_in      33.16 uA   -0.89%  -2.06%  0.753       1.181
ff       Xmtail_a    66.32 uA   -0.03%  -0.04%  0.625       0.347
=======  ==========  =========  ======  ======  ==========  =========

The other pair devices and tail equal these by symmetry.

Bench against prediction
------------------------

``benches/preamp.sp`` drives preamplifier 8 (threshold 15) on ideal taps with three
latches as its load, and ``signoff run signoff/flash4.toml`` runs it on the preamplifier's
schematic with the extracted latches. The figures below come from that run on commit
e08cc72, against the present model's prediction for the same candidate.

====================================  =============  =============  =============
Figure                                tt             ss             ff
====================================  =============  =============  =============
A0, bench (predicted)                 4.14 (4.18)    4.06 (4.12)    3.98 (4.06)
A0 at +-37.5 mV, bench                4.11, 4.11     4.04, 4.03     3.94, 3.93
output pole (ns), bench (predicted)   0.79 (0.59)    0.93 (0.75)    0.63 (0.48)
crossing before the edge (ns), up     1.26           0.45           1.98
crossing before the edge (ns), down   2.97           2.30           3.40
crossing, predicted (ns)              --             -0.17          --
decisions right after the 4 steps     4 of 4         2 of 4         4 of 4
charge from REFT, REFC (fC)           -8.1, +18.0    -26.4, +17.1   -6.9, +16.6
kick at INP (mV)                      1.72           0.92           2.67
wall time a period (s)                0.56           0.45           0.46
====================================  =============  =============  =============

A0 agrees within 2%, which holds equation 7 and the load strip. A0 sits just under 4 at
ff on the bench, because the mirror runs the tails 5% low. The pole is about 25% slower
than the model's, so the model misses about a quarter of the capacitance on the outputs.
The crossing model is pessimistic for the up step (from -600 mV, where pair B's source must
fall 0.56 V onto a wide tail) and knows nothing of the faster down step. At ss both large
steps end in a wrong decision although the output has the right sign 0.45 and 2.30 ns
before the edge. That points at the drawn latch rather than the preamplifier: on the
extracted latch its tail node swings by 0.43 to 0.64 V at each clock edge and steps the
common mode of TP and TN, which the schematic latch does less. The kick at INP here is the
latches' own, through the preamplifier, since the pole way clocks nothing.

Open
----

- No way closes the track phase at ss under the present model, and the committed candidate
  misses the 1.2 ns crossing margin on the bench for the up step (0.45 ns).
- The output pole and the crossing models disagree with the bench by 25% and by up to
  0.6 ns, and need the output capacitance and the step's own path measured, not estimated.
- The equaliser's kick bound (seven preamplifiers through their overlap) is coarse; a
  bench run of an equaliser netlist would set it.
- Both large-step decisions at ss are wrong with the extracted latches.
- The preamplifiers' own bias diode and its IBIAS copy are not drawn; they come with the
  block's bias.
