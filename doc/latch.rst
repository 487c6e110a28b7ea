flash4 latch
============

The latch cell ``flash4_latch`` decides on the rising clock edge whether the two
preamplifier outputs it sees are above or below zero, and holds the decision until the
next rising edge. Every one of the 15 latches of flash4 is this cell. An odd latch has
both input halves on one preamplifier, and an even latch takes half a from one
preamplifier and half b from the next.

Circuit
-------

The input stage is biased continuously. The tail ``mtail`` mirrors about 10 uA from the
block's bias diode on ``vbn``, and one tail feeds all four input devices. ``mina_p`` and
``minb_p`` draw their current from ``xp``, ``mina_n`` and ``minb_n`` from ``xn``. A
higher ``tpa`` or ``tpb`` draws more current from ``xp``.

While ``clk`` is low the latch tracks. The isolation switches ``miso_p`` and ``miso_n``
pass the input currents from the regenerating nodes ``lp`` and ``ln``, which the track
loads ``mload_p`` and ``mload_n`` hold below ``vdd``. The difference ``ln - lp`` is the
input difference times the track gain, which is the input transconductance of one side
over the load conductance.

The cross-coupled pfets ``mreg_pp`` and ``mreg_pn`` take their sources from the headers
``mhead_p`` and ``mhead_n``, gated by ``clkb``, so they are cut off while the latch tracks
and add no positive feedback to the track loads. The reset devices ``mreset_p`` and
``mreset_n``, gated by ``clk``, join ``lp`` to ``hp`` and ``ln`` to ``hn``. Between the
falling edge of ``clk`` and the rise of ``clkb`` the headers and the reset devices are
both on and pull the node that was low back to ``vdd``, so each track phase starts from
two equal nodes and not from the previous decision.

On the rising edge ``mfoot`` starts the cross-coupled pair, the track loads turn off and
``clkb`` turns the isolation switches off. The dump switches ``mdump_p`` and ``mdump_n``,
gated by ``clkd``, take over the input currents and return them to ``vdd``. The
isolation and dump switches are equal devices carrying the same current with their gates
at ``vdd``, so ``xp`` and ``xn`` sit at the same voltage in both phases and the input
devices see no clock step.
The pair regenerates from the difference stored on ``lp`` and ``ln``, with no help from
the inputs. The node that carried more input current falls, so a positive input pulls
``lp`` low.

The bleed sinks ``mbleed_p`` and ``mbleed_n`` draw a fixed current from ``xp`` and
``xn`` to ``vss``. Each is a 2/1 um nfet on ``vbn``, the size of one finger of
``mtail``, and takes the same 5 uA as a tail unit. While the latch tracks, the bleed
current flows through the isolation switches with the input current, so both switches
keep conducting even when an overloaded preamplifier turns one side of the input stage
off. That side then does not rise to the cut-off level of its switch. Without the sinks
it did, and at ss it needed about 2 ns of the track phase to return (finding 14 in
``doc/design_review.rst``). While the latch regenerates, the bleed current returns
through the dump switches. The sinks add 10 uA to each latch, and their mismatch adds to
the latch offset.

The NAND latch ``q = nand(lp, qb)``, ``qb = nand(ln, q)`` holds the decision while
``lp`` and ``ln`` are reset, and ``mout`` drives ``d`` from ``qb``. With ``lp`` low,
``q`` goes high, ``qb`` low and ``d`` high, so ``tpa > tna`` gives ``d = 1``. An equal
inverter ``mdum`` on ``q``, with its output ``dn`` left unloaded, gives ``q`` the load of
``qb`` and stands as the mirror image of ``mout`` in the layout.

``mclk_p`` and ``mclk_n`` make ``clkb`` from ``clk``, and ``mdly_p`` and ``mdly_n`` make
``clkd`` from ``clkb``, so the dump switches follow ``clk`` two inverters late. The delay
matters at the falling edge. One regenerating node is then near ``vss``, and when its
isolation switch turns on it pulls ``xp`` or ``xn`` down, which the input devices pass on
to the preamplifier outputs. With ``clkd`` the dump switches stay on until the isolation
switches are on and the track loads have lifted the low node to about 0.44 V at tt.
``xp`` then falls only to 0.54 V at tt, against 0.48 V with the dump switches on
``clk``, and the charge per edge is about half. At tt ``clkb`` rises 256 ps after
``clk`` falls and ``clkd`` falls 157 ps later. At the rising edge ``clkb`` falls 43 ps
after ``clk`` and ``clkd`` rises 37 ps after ``clkb``, so the hand-over from the
isolation to the dump switches takes about 40 ps. The levels and delays in this
paragraph date from commit c955820, with the 1 um switches, no bleed sinks and the slow
``mclk_p`` and ``mdly_n`` of the first drawn latch, and were not measured again. The
redrawn latch has fast clock inverters (Sizes).

In each NAND the device gated by the regenerating node is the lower one, with its source
on ``vss``. With that device on top, its channel charge depended on the held state,
which loaded ``lp`` and ``ln`` unequally and made the latch repeat its previous decision
at 15 mV input with a lower-gain track load. The two SR input pfets ``msr_pq1`` and
``msr_pb1`` are at minimum width because their Miller coupling from ``q`` and ``qb``
also carries the previous decision. In a trial with a lower-gain track load, 0.84 um
gave about 1.5 mV of hysteresis at tt and 0.42 um about 0.2 mV.

Ports
-----

========  =========  =====================================================
Port      Direction  Description
========  =========  =====================================================
vdd, vss  supply     1.62 V to 1.98 V
clk       input      tracks while low, regenerates and holds from the rising edge
vbn       input      gate of the tail, from the block's 10 uA bias diode
tpa, tna  input      half a, positive and negative preamplifier output
tpb, tnb  input      half b, positive and negative preamplifier output
d         output     1 when tpa - tna + tpb - tnb was above zero at the rising edge
========  =========  =====================================================

The input devices and the tail stay in saturation over the common-mode range of the
preamplifier outputs at each corner, which ``tests/test_latch_sim.py`` checks at an
operating point with all four inputs tied.

======  ==================  ====================================
Corner  Common mode (V)     Least margin above saturation (mV)
======  ==================  ====================================
ss      0.9 to 1.02         78 (tail at 0.9 V), 155 (inputs at 1.02 V)
tt      0.9 to 1.35         85 (tail at 0.9 V), 143 (inputs at 1.35 V)
ff      0.9 to 1.45         91 (tail at 0.9 V), 311 (inputs at 1.45 V)
======  ==================  ====================================

The margins are from commit b4ba98f, read from the logs of ``pytest
tests/test_latch_sim.py -k saturation``. At ss the isolation switches, each carrying the
input current of its side and the bleed current, hold ``xp`` and ``xn`` near 0.6 V, so
there the input devices leave saturation not far above the listed range. The block needs
a common mode of at least 1.15 V at ss, above that range, and there the conducting inputs
are out of saturation (Input common-mode range below). The test still checks only the
range of this table.

Sizes
-----

Widths are per finger. The sizes are in ``design/flash4.sizing.json``, written by ``bagrel
size --part latch --closest`` (Sizing below), from which ``bagrel netlist`` writes
``cells/flash4_latch.spice``.

==================================  ====  ======  ======  =======
Devices                             Type  W (um)  L (um)  Fingers
==================================  ====  ======  ======  =======
mtail                               nfet  2.0     1.0     2
mina_p, mina_n, minb_p, minb_n      nfet  2.0     0.35    2
miso_p, miso_n                      nfet  1.26    0.15    1
mdump_p, mdump_n                    nfet  1.26    0.15    1
mbleed_p, mbleed_n                  nfet  2.0     1.0     1
mload_p, mload_n                    pfet  0.42    0.3     1
mreg_np, mreg_nn                    nfet  2.0     0.15    1
mreg_pp, mreg_pn                    pfet  0.42    0.15    1
mhead_p, mhead_n                    pfet  0.42    0.15    1
mreset_p, mreset_n                  pfet  0.42    0.15    1
mfoot                               nfet  0.5     0.15    2
msr_pq1, msr_pq2, msr_pb1, msr_pb2  pfet  0.42    0.15    1
msr_nq1, msr_nb1                    nfet  1.0     0.15    1
msr_nq2, msr_nb2                    nfet  0.64    0.15    1
mout_p, mdum_p                      pfet  1.0     0.15    1
mout_n, mdum_n                      nfet  0.5     0.15    1
mclk_p                              pfet  0.42    0.15    2
mclk_n                              nfet  0.42    0.15    2
mdly_p                              pfet  0.5     0.15    2
mdly_n                              nfet  0.42    0.15    2
==================================  ====  ======  ======  =======

The 1.26 um isolation and dump switches need less gate drive for their current, so
``xp`` and ``xn`` sit higher and the conducting inputs stay saturated from the
preamplifier's common mode to 0.1 V above it. The switches are 0.15 um long for the same
reason. The devices without a partner (``mtail``, ``mfoot``, ``mclk`` and ``mdly``) have
two fingers, one each side of the layout's axis. The clock inverters are fast, so the dump
switches take over from the isolation switches within a few tens of picoseconds at both
edges. The track load sets both the gain and the settling of ``lp`` and ``ln`` within the
track phase, and the 0.3 um load gives more track gain than a 0.15 um one, which keeps the
offset without mismatch within 0.3 mV.

Sizing
------

``bagrel size --part latch`` sizes the latch for least drawn area. A candidate sets the
input devices (two fingers, width and length), the isolation and dump switches (one width
for all four, 0.15 um long), the regenerating nfets, the cross-coupled pfets, the length of
the track loads and the width of the foot. Every other device comes from the template in
``bagrel/latch.py``. The search in ``bagrel/search.py``, which the preamplifier sizer
shares, screens each candidate on the gm/ID tables, draws it with the latch generator for
its area, and runs those that pass on the latch benches after extraction, in order of area,
until one meets every limit.

The model screens the input range. With the halves A0 x 37.5 mV from balance (A0 = 3.3),
each conducting input device carries half of the 10 uA tail, and each switch that current
with the 5 uA of its bleed sink. ``xp`` then sits one gate-source voltage of the switch
below ``vdd``, with the switch's body effect, and the tail one gate-source voltage of the
conducting input below its gate. The margin is the input's drain-source voltage less its
saturation voltage, at the preamplifier's output common mode and 0.1 V above it, and must
be at least 30 mV at tt, ss and ff. The common mode comes from
``benches/common/preamp_cm.sp`` at each corner. The model also gives the input capacitance
and the input devices' share of the offset sigma, which the report lists.

Two figures of the model were compared once with a simulation. For the first drawn latch
(0.42 um switches) at ss the model's margin at 1.15 V is -45.5 mV, against -38.9 mV from
``benches/latch_cm.sp`` in the make characterise run of 8c07551. The model's gate
capacitance of one input at ``vdd`` - 0.6 V and tt is 9.60 fF, against 9.52 fF from the ac
run that the preamplifier sizer makes on the committed latch. Both comparisons are tests in
``tests/test_latch_sizing.py``.

Each candidate is drawn and netlisted in a folder of its own and extracted there by
``signoff extract``. Its benches run at ss first, and at tt and ff when ss misses at most
one limit. A candidate that meets every limit at the three corners then runs the offset
bench over 40 mismatch samples at tt, at an odd and an even threshold. At most 30
candidates are run. ``--closest`` writes the benched candidate with the fewest misses when
none meets every limit, and the command still exits 1. ``doc/sizing_latch.rst`` is its
report from ``bagrel size --part latch --closest --workers 4`` on commit b61a8ea, whose
sizer and generator are those of e12c951, which committed the result.

================================================  =============  ===========
Limit, extracted cell                             Corners        Value
================================================  =============  ===========
input margin above saturation, CM to CM + 0.1 V   tt, ss, ff     >= 30 mV
offset without mismatch, odd and even threshold   tt, ss, ff     within 0.3 mV
track lead                                        ss             <= 1.0 ns
delay at 15 mV                                    ss             <= 0.9 ns
charge per clock edge at each input               tt, ss, ff     <= 0.5 fC
clocked current from vdd and clk                  ff             <= 12 uA
hysteresis                                        tt, ss, ff     <= 1 mV
offset sigma, 40 samples, odd and even            tt             <= 12 mV
================================================  =============  ===========

The template's clock inverters have two 0.15 um fingers each. With the 1 um ``mclk_p`` and
``mdly_n`` of the first drawn latch, ``clkb`` rose and ``clkd`` fell slowly, the input
drains lost their path while the switches changed over, and the charge per edge at ss was
0.50 fC on the schematic of one candidate against 0.15 fC with the fast inverters (runs of
``benches/latch.sp`` through ``bagrel.latch.run_figures`` on commit 6641868, outside the
repository).

Benches
-------

Every latch bench drives the inputs around the output common mode of the preamplifiers
at the corner. ``benches/common/preamp_cm.sp`` holds a copy of the committed
preamplifier at balance on a supply and bias diode of its own, and its node ``cm`` is
that copy's output common mode, but never below 1.15 V, the floor that the depth of the
overload sets at ss. The committed preamplifier gives 1.289 V at tt and 1.559 V at ff,
and 1.000 V at ss, where the floor applies. The inputs of the latch therefore see the
levels where the block will use it, and follow the preamplifier when it is sized again.

``benches/latch.sp`` drives the latch from a 17 kOhm and 40 fF stand-in on each input,
with 15 mV of difference on both halves, a 100 MHz clock and 10 fF on ``d``. The input
alternates sign for the first three decisions and is then held for two periods of each
sign. ``benches/latch_post.py`` reads the log and prints the larger clock-to-``d`` delay
of the rising and falling decisions, the largest charge drawn by one input in one edge
window, the largest excursion of a stand-in node in one edge window, the clocked supply
current and the transient time per clock period. A wrong decision voids the run. The
charge is the peak of the running integral of the input current over the 5 ns window
after each held edge. The net charge over a window is far smaller, because the charge
drawn at the falling edge returns as ``xp`` and ``xn`` recover.

The clocked supply current is the mean current from ``vdd`` over the five periods from
10 ns to 60 ns, less its mean over the settled end of a track phase (53.5 ns to 54.9 ns),
plus the charge that the clock source delivers in the 5 ns after each rising edge over
the same five periods. In the block a clock buffer draws that charge from ``vdd``. The
idle current is not taken from the operating point, because the operating point leaves
``q`` and ``qb`` at the same level, where the SR latch draws crowbar current (140 uA at
ff against 29.8 uA in the settled track phase). ``tests/test_latch_sim.py`` checks the
figure on a stand-in with 20 fF on ``clk`` and a 4 uA load while ``clk`` is high against
the hand value of 5.6 uA.

``benches/latch_offset.sp`` finds the input-referred offset of one mismatch sample by a
clocked bisection of the differential input over ±64 mV, one clock period a step, to
0.0625 mV. The mismatch samples run with a longest time step of 50 ps and the offset
without mismatch with 10 ps. On the 80 samples of the two sigma rows the
50 ps step gave sigmas of 7.297 and 8.985 mV against 7.316 and 8.960 mV, and moved single
samples by up to 0.44 mV and the mean by -0.06 and -0.09 mV, at a quarter of the run time
(the 80 decks of the signoff run of dfa5411, run again with the longer step). The
hysteresis bench keeps 10 ps, since 50 ps read its figure 0.06 to 0.19 mV higher in the
same comparison. A search that saw only one decision prints no figure, so a run pinned at the
window edge counts as unmeasured. The result is then confirmed at 3 mV either side,
each point entered from a period at 32 mV the other way, so that the previous decision
is the opposite one. If either confirmation decides wrongly, the bench prints 1000 mV,
since a latch that holds its previous decision over more than the margin makes the
bisection end anywhere inside that span. ``tests/test_latch_offset.py`` runs the bench
on the stand-in ``tests/cases/sticky_latch.spice``, which holds its decision within a
set span of zero input.

``benches/latch_lead.sp`` measures the track lead of an odd latch, the time before the
rising edge by which its input difference must cross zero after an overload for the
decision to be right. Each preamplifier output is an ideal source behind 6 kOhm, which
stands for the load resistor, and both halves sit on it. The difference is held at the
overload swing of the preamplifier in ``benches/common/preamp_cm.sp``, twice its supply
less its output common mode, over at least one clock period and one rising edge. It then
recovers exponentially with 0.65 ns towards 9.9 mV (A0 x 3 mV for A0 of 3.3) on the other
side. For each sign a bisection of 8 steps over 0 to 5.12 ns finds the least lead at which
the latch still decides right, two clock periods a step in one transient. A search that
was right at every step is tried at zero lead, and one that was never right is tried at
5.12 ns, where a wrong decision prints 5.14 ns. ``lead_up_ns`` is the lead of a step up
from a negative overload, ``lead_down_ns`` that of a step down, and ``lead_ns`` the
larger. ``tests/test_latch_lead.py`` runs the bench on the stand-in
``tests/cases/lead_latch.spice``, which reads its input a set lead before each edge, and
checks the lead of the schematic latch at tt with one plain transient 60 ps to either side.

``benches/latch_cm.sp`` gives the input common-mode range. The halves sit A0 x 37.5 mV
from balance on opposite sides (123.75 mV for A0 of 3.3), so that ``mina_p`` and
``minb_n`` conduct, and a DC sweep moves their level from 0.4 V below ``cm`` to ``vdd``
in 5 mV steps, with ``clk`` low and then high. The extracted cell keeps its nets but not
its device names, so one finger of the input device in the bench, on the cell's gate,
``tail`` and drain voltages, gives the saturation voltage. ``benches/latch_cm_post.py``
takes the least of ``vds - vdsat`` over both devices and both phases and prints it at
``cm`` (``margin_mv``), the highest level at which it is still 30 mV (``cm_max_v``) and
that level less ``cm`` (``headroom_mv``). A margin that does not cross 30 mV inside the
sweep prints -1000 mV. ``tests/test_latch_cm.py`` holds the replica to the direct
reading of the schematic's devices within 2 mV at tt, ss and ff.

Measured figures
----------------

Redrawn latch
~~~~~~~~~~~~~

The extracted latch of commit e12c951 at the common mode of
``benches/common/preamp_cm.sp``, from ``signoff sim signoff/flash4.toml latch latch_lead
latch_cm latch_offset latch_hysteresis -j 4`` on that commit, beside the first drawn latch
from the run described in the next section. The sigmas are of 40 samples at tt.

=================================  ======================  ======================  =========
Figure                             Redrawn, tt / ss / ff   First drawn             Limit
=================================  ======================  ======================  =========
area (um²)                         263.1                   746.98                  450
headroom above the CM (mV)         228 / 107 / 220         88 / -86 / 110          100
margin at the CM (mV)              223 / 119 / 219         105 / -39 / 125
highest CM with 30 mV (V)          1.516 / 1.257 / 1.779   1.377 / 1.064 / 1.669
offset, no mismatch, odd (mV)      -0.28 / +0.09 / -0.28   -2.34 / -2.66 / -2.66   ±0.3
offset, no mismatch, even (mV)     -0.28 / +0.09 / -0.28   -2.66 / -6.16 / -2.66   ±0.3
track lead (ns)                    0.60 / 0.84 / 0.48      1.52 / 1.56 / 1.24      1.0 at ss
delay at 15 mV (ps)                607 / 898 / 420         1184 / 1764 / 808       900 at ss
charge per edge (fC)               0.29 / 0.31 / 0.32      0.99 / 1.30 / 1.01      0.5
clocked current (uA)               13.2 / 11.9 / 14.6      27.9 / 22.6 / 30.8      12 at ff
hysteresis (mV)                    0.13 / 0.06 / 0.06      0.50 / 0.81 / 0.31      1
offset sigma, odd (mV)             8.90                    7.59                    12
offset sigma, even (mV)            10.14                   11.76                   12
input capacitance, tt (fF)         6.56                    9.62
=================================  ======================  ======================  =========

The track lead is the same for both signs at ss and ff, and 0.58 and 0.60 ns up and down at
tt, so the lean towards d = 1 of the first drawn latch is gone. The limits of 900 ps and
1.0 ns are those of the sizing. The project's own rows ask for 300 ps of delay at every
corner, which neither latch meets. The delay at ss is 2 ps inside its limit. The input
capacitance is the model's gate capacitance of one input at the common mode. The clocked
current misses 12 uA at ff. The wiring of ``clk``, ``clkb`` and ``clkd``, 23.1 fF together,
swings once a period, which is 4.6 uA of the 14.6 uA at 1.98 V and 100 MHz. In a
copy of the extraction of one candidate (inputs 1.0/0.5 um, switches 1.26 um, regenerating
nfets 1.5/0.15 um, commit 7328fda, outside the repository), with the dump switches on
``clk``, ``mdly`` removed and the capacitors of ``clkd`` dropped, the clocked current at ff
went from 14.1 to 10.6 uA, with the delay, charge, offset and track lead as before. That
change of topology needs a review of its own and is not made here.

The offset sigma grows from 7.59 to 8.90 mV at an odd threshold, since the input devices
are 0.35 um long against 0.5 um, and falls from 11.76 to 10.14 mV at an even one. Behind
A0 of 3.3 the even-threshold sigma is 3.1 mV at the input.

Front end with the redrawn latch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``benches/front.sp`` at ss, on the ladder and on ideal taps, from each end of the range to
3 mV either side of each threshold (``signoff sim signoff/characterise.toml front --corner
ss --at ideal=1 --at start=-600m,600m --at past=3m,-3m -j 2``). The counts are the
``correct = 0`` and ``correct_ideal = 0`` lines of the four run logs. The committed
preamplifier has 24.5 um loads, and the copy has 19.1 um loads in a copy of the sizing
file. The preamplifier is not changed here.

===========================  ===================  ===================  ===================
Latch                        Preamplifier loads   Wrong of 60, ladder  Wrong of 60, ideal
===========================  ===================  ===================  ===================
first drawn                  24.5 um              11                   9
first drawn                  19.1 um              8                    2
redrawn                      24.5 um              0                    0
redrawn                      19.1 um              0                    0
===========================  ===================  ===================  ===================

The first row is from the make characterise run of 8c07551, the second from a run on a
copy of commit 970e5e8 with 19.1 um loads, and the last two from runs on commit e12c951
and a copy of it with 19.1 um loads. The worst ladder error of the same runs, referred over
A0 = 4, is 1.94 mV with 24.5 um loads and 0.76 mV with 19.1 um loads for the redrawn
latch, against 2.67 and 0.76 mV for the first drawn one.

``benches/front_kick.sp`` holds the input through 200 ohm at T_1 and at T_15 (``signoff sim
signoff/characterise.toml front_kick --corner tt,ss,ff -j 2``). The first drawn latch's
figures are from the make characterise run of 8c07551, the redrawn latch's from commit
e12c951.

=========  ======  =====================  =====================
Threshold  Corner  First drawn, INP / INN  Redrawn, INP / INN
=========  ======  =====================  =====================
T_1        tt      3.52 / 1.40 mV         2.93 / 1.39 mV
T_1        ss      2.57 / 2.08 mV         2.09 / 1.59 mV
T_1        ff      4.69 / 1.66 mV         3.83 / 1.69 mV
T_15       tt      1.53 / 3.56 mV         1.39 / 2.93 mV
T_15       ss      2.27 / 2.58 mV         1.59 / 2.09 mV
T_15       ff      1.66 / 4.75 mV         1.69 / 3.83 mV
=========  ======  =====================  =====================

The charge per edge fell to about a third, and the kick at ff only by 18% to 19%. The rest
of the kick is therefore not the latches' charge, and the preamplifier step has to find it.
The table was read with a longest step of 100 ps, which cuts off the peak that comes about
0.2 ns after the falling clock edge, and the held-input kick at ff still misses the 4 mV of
the kickback row.

First drawn latch at the preamplifier's common mode
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The extracted latch of commit b4ba98f at the common mode of
``benches/common/preamp_cm.sp``, from ``make characterise`` on commit 8c07551
(``signoff run signoff/characterise.toml --only spec``). The right-hand columns are the
same latch at ``vdd`` - 0.6 V from the run of b4ba98f described below. The time per
period is high because the run shared the 8 cores with up to 16 benches at once.

===================================  =======  =======  =======  =========  ======================
Figure                               tt       ss       ff       Row limit  At vdd - 0.6 V
===================================  =======  =======  =======  =========  ======================
common mode (V)                      1.289    1.150    1.559               1.20 / 1.02 / 1.38
delay_ps                             1183.6   1764.4   808.0    300        1184.6 / 1726.8 / 808.7
charge_fc                            0.989    1.298    1.011    0.5        0.865 / 1.051 / 0.802
kick_mv                              18.2     25.8     19.0                15.5 / 20.8 / 14.7
clocked_ua                           27.9     22.6     30.8     12 at ff   not measured
hysteresis_mv                        0.50     0.81     0.31     1          0.44 / 0.94 / 0.25
offset sigma (mV)                    7.59                       12         7.31
offset sigma, halves apart (mV)      11.76                      12         8.96 at 300 mV
offset_mv, no mismatch               -2.34    -2.66    -2.66    ±0.3       -2.34 / -2.09 / -2.66
offset_mv, no mismatch, apart        -2.66    -6.16    -2.66    ±0.3       -2.66 / -3.34 / -2.66
lead_up_ns                           1.20     1.20     0.86
lead_down_ns                         1.52     1.56     1.24
lead_ns                              1.52     1.56     1.24     1.0
margin_mv at the common mode         104.5    -38.9    124.6
cm_max_v                             1.377    1.064    1.669
headroom_mv                          87.8     -85.5    110.2    100
wall_s_per_period                    1.40     1.07     1.07     1.0        0.55 / 0.69 / 0.67
===================================  =======  =======  =======  =========  ======================

"Halves apart" is 247.5 mV across half a and -247.5 mV across half b, A0 x 75 mV for A0 of
3.3 as at an even threshold, where the earlier rows used 300 mV for A0 of 4. The sigmas are
of 40 samples at tt. A run at 300 mV apart at the new common mode (``signoff sim
signoff/flash4.toml latch_offset --samples 40 --corner tt --at spread=300m --at
maxstep=50p`` on the same commit) gave 10.86 mV over 39 samples, and sample 29 was not
bracketed within ±64 mV.

At the common mode where the block works, the latch misses the delay and charge rows as
before, and the new rows of clocked current, track lead, offset without mismatch and
headroom (at tt and ss) as well. At ss its conducting inputs are 39 mV inside triode with the halves
apart, the offset without mismatch reaches -6.16 mV there, and the headroom above the
common mode is short at tt and ss. The even-threshold sigma grows from 8.96 to 11.76 mV,
3.6 mV at the input behind A0 of 3.3, against the 2.7 mV of the offset budget. The charge
per edge rises by 14% to 24% and the clocked current is 30.8 uA at ff against 12 uA. The
track lead misses 1.0 ns at every corner, and a step down needs 0.32 to 0.38 ns more than a
step up, the lean towards d = 1 of finding 16. Delay and hysteresis barely move.

At ``vdd`` - 0.6 V
~~~~~~~~~~~~~~~~~~

The figures below are from commit b4ba98f, built with ``make rebuilt layout``. The
extracted ones come from one run of ``signoff run signoff/flash4.toml`` (the signoff step
of ``make test``), which extracts the layout and runs the benches at tt, ss and ff and
the offset bench over 40 mismatch samples at tt with both halves at the same input.
``kick_mv`` is printed by the post step of the bench in the same run but has no row in
``signoff/flash4.toml``. The offsets without mismatch come from ``signoff sim
signoff/flash4.toml latch_offset --samples 0`` on the same extraction, with the offset
bench of commit 78d2d48, which does not use the first decision of the search.

At an even threshold the input is 75 mV from the threshold of either neighbouring
preamplifier, so their outputs sit near +A0 x 75 mV and -A0 x 75 mV, about 300 mV each.
At that commit the row ``latch_offset_even_sigma`` put half a at +300 mV and half b at
-300 mV (``spread`` = 300 mV). It now uses 247.5 mV, for A0 of 3.3. Its figures, marked "halves at +-300 mV", come from ``signoff sim
signoff/flash4.toml latch_offset --samples 40 --corner tt --at spread=300m`` and the same
with ``--samples 0`` (and with ``--schematic``) on the same extraction and the bench of
78d2d48. The plan and the third review put the halves about 170 mV apart, which
understates the spread by a factor of about 3.5.

====================================  ======  ======  =====  =========  =====
Figure                                tt      ss      ff     Row limit  Met
====================================  ======  ======  =====  =========  =====
delay_ps                              1184.6  1726.8  808.7  300        no
charge_fc                             0.865   1.051   0.802  0.5        no
kick_mv                               15.5    20.8    14.7
wall_s_per_period                     0.55    0.69    0.67   1.0        yes
hysteresis_mv                         0.44    0.94    0.25   1.0        yes
offset sigma (mV)                     7.31                   12         yes
offset sigma, +-300 mV (mV)           8.96                   12         yes
offset_mv, no mismatch                -2.34   -2.09   -2.66
offset_mv, no mismatch, +-300 mV      -2.66   -3.34   -2.66
====================================  ======  ======  =====  =========  =====

On the schematic, from ``signoff sim`` with ``--schematic`` in a clone of the same commit:

====================================  =====  =====  =====  =========================================================================================
Figure                                tt     ss     ff     Command
====================================  =====  =====  =====  =========================================================================================
delay_ps                              365.4  528.5  252.4  ``signoff sim signoff/flash4.toml latch --schematic``
charge_fc                             0.326  0.432  0.293  same run
kick_mv                               6.75   8.31   6.29   same run
hysteresis_mv                         0.19   0.06   0.56   ``signoff sim signoff/flash4.toml latch_hysteresis --schematic``
offset_mv, no mismatch                -0.09  -0.16  0.03   ``signoff sim signoff/flash4.toml latch_offset --schematic --samples 0`` (78d2d48)
offset_mv, no mismatch, +-300 mV      -0.09  0.28   -0.03  ``signoff sim signoff/flash4.toml latch_offset --schematic --samples 0 --at spread=300m`` (78d2d48)
offset sigma (mV)                     7.09                 ``signoff sim signoff/flash4.toml latch_offset --schematic --samples 40 --corner tt``
offset sigma, +-300 mV (mV)           8.35                 the same with ``--at spread=300m`` (78d2d48)
====================================  =====  =====  =====  =========================================================================================

Note that ``--at`` sets ``spread`` for every row, so a run with ``--at spread=300m``
reports the row ``latch_offset_sigma`` at 300 mV as well.

Every sigma is over 40 mismatch samples with signoff's fixed seeds. Every sample
bracketed its offset and passed the confirmation. With both halves at the same input the
samples range from -13.3 mV to 13.8 mV on the schematic and from -17.3 mV to 13.3 mV
extracted, and with the halves at +-300 mV from -19.4 mV to 16.7 mV on the schematic and
from -21.3 mV to 18.3 mV extracted. The time per period is the processor time of the
transient on one thread. signoff runs the benches side by side, so it varies with the
load of the machine.

The extracted latch decides right at 15 mV at every corner and meets its hysteresis row
and both offset sigma rows. It misses the 300 ps delay row and the 0.5 fC charge row at
every corner. On the schematic the delay misses its row at tt and ss, since the headers
add series resistance to the cross-coupled pfets and turn on only after ``clkb`` falls,
and the charge meets its row at every corner. The wiring of the channel adds about 16 fF
to each of ``lp``, ``ln``, ``q`` and ``qb``, which is most of the difference between the
two views.

Against commit 262cc03, which had the 1 um switches and no bleed sinks, the same
commands gave an offset sigma of 6.25 mV extracted and 6.15 mV on the schematic, against
7.31 mV and 7.09 mV now. Finding 14 of the design review names the mismatch of the bleed
sinks as a cost in offset, and no run here separates it from the effect of the shorter
switches. The extracted hysteresis at ss rose from 0.69 mV to 0.94 mV, close to its 1 mV
row. The extracted charge per edge fell at every corner (1.038 fC to 0.865 fC at tt),
while on the schematic it rose at every corner (0.347 fC to 0.432 fC at ss). The delay
moved by less than 90 ps at every corner in both views.

``benches/latch_hysteresis.sp`` finds the threshold twice, from a previous 1 and from a
previous 0, each by a bisection of 9 steps over ±16 mV in which every test period
follows a period at 32 mV of the given sign. The hysteresis is the difference of the
two. The extracted offset without mismatch is -2.3 mV at tt, -2.1 mV at ss and -2.7 mV at
ff, and -2.7 to -3.3 mV with the halves at +-300 mV. On the schematic it stays within
0.3 mV, so it comes from the extracted wiring. Behind a preamplifier gain of 4 to 6 the
-3.3 mV is under 0.9 mV at the ADC input.

Four coupling capacitors carry that offset, each larger on ``ln`` than its mirror image
on ``lp`` in the extraction of commit b4ba98f: ``clk`` 1.629 against 1.607 fF, ``qb``
1.780 fF against 1.726 fF to ``q``, ``vss`` 1.925 against 1.872 fF, and 0.04 fF from
``clk`` to ``xn`` with none to ``xp``. Replacing each of these pairs by its mean in a copy
of the netlist took the offset at ss from -2.09 to -0.16 mV, and every other unequal
pair moved it by less than 0.07 mV (runs of ``benches/latch_offset.sp`` through
``bagrel.spice.corner_deck``, not in the repository). The crossover at the axis gives
``ln`` and ``qb`` the met3 bridge and an extra met2 column, which lies below the column
of ``qb``, and the ``clk`` track runs on past the outer columns of the n half towards the
end block. The offset also leans the latch towards d = 1 after large reversals of its
input at ss, which costs the preamplifier margin (finding 16 in
``doc/design_review.rst``).

The offset bench of commit b4ba98f read 0.03 mV at ff extracted, in both rows, while the
hysteresis bench of the same signoff run found thresholds of -2.66 mV and -2.41 mV there.
The first period of its search starts from the operating point and decided 0 at zero
input, every later step decided 1, and the bisection ended one step above zero. The
confirmation at 3 mV either side could not catch this, because the threshold lies within
3 mV of zero. The bench now reads its first decision one period later, and gives the
-2.66 mV in the table above.

Track lead after an overload
----------------------------

The lead figures in the table above come from the run of 8c07551, in which the overload
swing is that of a resistive load at the bench's common mode, 2 (``vdd`` - ``cm``): 1.022 V at
tt, 0.940 V at ss and 0.843 V at ff. Each run of 33.5 clock periods took 22 s to 29 s of one
core extracted and 11 s to 20 s on the schematic, run alone (commit f47cf16, where the ss
swing was still the preamplifier's own 1.24 V). On the schematic, ``signoff sim
signoff/flash4.toml latch_lead --schematic`` on commit e067841 gave 0.62, 0.98 and 0.52 ns
at tt, ss and ff, the same for both signs.

The extracted latch misses the row at every corner, and a step down needs 0.32 ns to 0.38 ns
more than a step up, which fits its lean towards d = 1. A plain transient of the same
waveform with the crossing 60 ps either side of each extracted lead decided as expected at
every corner (commit f47cf16, runs outside the repository). At ss the lead did not move
when the swing went from 1.24 V to 0.94 V.

Memory of the previous decision
-------------------------------

Before the headers, the extracted latch kept its previous decision. At ss the load
lifted the low node from 0.07 V to only 1.36 V within the 5 ns track phase while the
cross-coupled pfets held the other node, so ``lp`` ended below ``ln`` whatever the sign
of the input. A deck of the same method as the hysteresis bench, run outside the
repository, found 12.3 mV at tt and 1.5 mV at ff, and at ss the latch decided 1 over the
whole window. Three variants were run with that deck and dropped. Wider reset devices
(2 um) changed the hysteresis by less than 0.2 mV. A 0.15 um load brought the extracted
hysteresis at tt to 0.44 mV, but the offset at ss went beyond 16 mV. A tail of four
fingers (20 uA) with 0.84 um isolation and dump switches raised the hysteresis at ss to
8.2 mV.

A second path runs through the SR latch. Every clock edge couples a small, equal step
into ``q`` and ``qb``. The step reaches the node between the two nfets of a NAND, ``sq``
or ``sb``, only through the upper nfet that the held state turns on, and that node
couples to ``lp`` or ``ln``, so the regenerating pair gets a push that depends on the
previous decision. The lower nfets ``msr_nq1`` and ``msr_nb1`` are therefore 1.0 um wide,
which holds ``sq`` and ``sb`` at ``vss`` more firmly. With 0.64 um nfets and a layout that
put ``clk`` on the level just above the crossing block (1.5 fF to each of ``q`` and
``qb``), the extracted hysteresis was 1.56, 2.69 and 1.13 mV at tt, ss and ff (commit
5323108, ``signoff run signoff/flash4.toml``). The generator now leaves two empty levels
between that block and a clock track. Keeping the tracks of ``xp``, ``tpa`` and ``tpb``
off the levels beside the clock tracks took the coupling of ``xp`` to ``clkd`` from
1.81 fF to none, and the charge per edge from 1.68 fC to 1.03 fC at tt (commit 0a35541
against 5323108, same command).

Time per period and the offset bench
------------------------------------

One clock period of the extracted latch took 0.55 s to 0.69 s of one core in the signoff
run of commit b4ba98f and 0.27 s to 0.49 s in that of 262cc03. The figure depends on the
load of the machine. The block holds 15 latches, 8 preamplifiers and the ladder, about
20 times the devices of one latch, so one period of the extracted block will take
several seconds. Within the 20 s that one offset run may take, the block can be clocked
for only a few periods. Every latch sees the same input, so a clocked bisection of each
threshold in turn would need about 15 x 6 periods, which does not fit. The offset bench
of the block must therefore locate each threshold by the DC sweep of the continuously
biased stages with the clock held in reset, and spend its few clocked periods on a check
of all 15 decisions at once on either side of the located thresholds. The time of one
period on the extracted preamplifier and on the block will fix the count.

Extracted latch
---------------

The redrawn latch is 19.42 x 13.55 um, 263.1 um² (signoff's bounding box), against
746.98 um² as first drawn, in three rows mirrored about the axis (``doc/layout.rst``). Its
extraction on commit e12c951 (``signoff extract signoff/flash4.toml flash4_latch``) puts
the wiring below on the nets that decide, against the first drawn latch of commit b4ba98f.

==========  ==================  ===================
Net         First drawn (fF)    Redrawn (fF)
==========  ==================  ===================
lp / ln     17.78 / 17.91       5.66 / 5.66
xp / xn     9.55 / 9.55         2.13 / 2.13
q / qb      16.62 / 16.73       6.49 / 6.49
clk         19.74               5.69
clkb        17.82               9.96
clkd        18.61               7.40
tail        16.68               3.19
==========  ==================  ===================

``bagrel coupling`` reads the extraction and compares each coupling of ``lp``, ``xp`` and
``q`` with its mirror image: to ``clk``, ``clkb``, ``clkd``, ``vss`` and ``vdd``, to its
own partner, and to the nodes of the other two pairs, whose mirror images also swap sides.
It fails when any pair is more than 1% apart, when a node or its partner is missing, or on
a line it cannot read. A pair whose values are both under 0.01 fF is printed as floor and
not held to the limit. ``make test`` runs it after signoff. On commit e12c951 it printed:

==========  ========  =============  ========  ==========
Coupling    fF        Mirror image   fF        Difference
==========  ========  =============  ========  ==========
lp to clk   0.35004   ln to clk      0.35023   -0.05 %
lp to clkb  0.65166   ln to clkb     0.64940   +0.35 %
lp to clkd  0.27034   ln to clkd     0.27037   -0.01 %
lp to vss   0.90553   ln to vss      0.91077   -0.58 %
lp to vdd   0.76453   ln to vdd      0.76671   -0.28 %
lp to ln    1.14878   ln to lp       1.14878   0
xp to clk   0.00423   xn to clk      0.00423   floor
xp to clkb  0.15652   xn to clkb     0.15652   0
xp to clkd  0.33581   xn to clkd     0.33581   0
xp to vss   0.52476   xn to vss      0.52476   0
xp to vdd   0.08039   xn to vdd      0.08039   0
xp to xn    0.01320   xn to xp       0.01320   0
q to clk    0.37937   qb to clk      0.38156   -0.58 %
q to clkb   0.37413   qb to clkb     0.37186   +0.61 %
q to clkd   0.38880   qb to clkd     0.38883   -0.01 %
q to vss    1.13016   qb to vss      1.13625   -0.54 %
q to vdd    0.64209   qb to vdd      0.64208   0
q to qb     1.79667   qb to q        1.79667   0
lp to xp    0.07157   ln to xn       0.07157   0
lp to xn    0.00223   ln to xp       0.00223   floor
lp to q     0.61059   ln to qb       0.60833   +0.37 %
lp to qb    0.50653   ln to q        0.50652   0
xp to q     0.00167   xn to qb       0.00167   floor
xp to qb    0         xn to q        0         0
==========  ========  =============  ========  ==========

Magic writes one capacitor for each pair of nets, so the hand sum of a pair is one line.
``grep`` and ``awk`` over the C lines gave 3.5004e-16 F from ``lp`` to ``clk``, the tool's
0.35004 fF. On the first drawn latch the tool found 8 of 18 pairs apart, with ``q`` to
``clk`` 4.52% apart and 0.04 fF from ``clk`` to ``xn`` with none to ``xp``. The
pairs to the other pairs came in with the redrawn layout, whose first crossovers gave
``lp`` 0.888 fF to ``q`` against 0.785 fF from ``ln`` to ``qb`` and an offset without
mismatch of +0.53 to +0.66 mV at every corner. The crossovers now run each net on met1 and
met2 up to the short stretch where the two nets overlap, with ``q`` and ``qb`` under ``lp``
and ``ln``.

On the first drawn latch, its first layout coupled ``clk`` to ``lp`` with 4.06 fF against 1.19 fF to ``ln``, which
gave -28 mV to -37 mV of offset on the extracted latch.

The latch regenerates from the few tens of millivolts stored on ``lp`` and ``ln``, so
it is sensitive to any unequal capacitance on those nodes. ``python3
benches/latch_coupling.py`` adds 0.1 fF between a regenerating node and another net in
a copy of the netlist and measures the offset at tt. The figures are from commit 19f7b1d.

=========================  ================
Added capacitance          Offset (mV/fF)
=========================  ================
lp to clk                  93.1
ln to clk                  -93.8
lp to clkb                 2.5
lp to clkd                 23.1
lp to q                    21.2
lp to qb                   21.2
lp to vss                  21.2
=========================  ================

To stay within 1 mV of offset from the layout, the clock coupling of ``lp`` and ``ln``
must match within about 0.01 fF and their total capacitance within about 0.05 fF, which
calls for a mirror-symmetric layout of the regenerating pair, its loads and the routes
of ``clk``, ``clkb``, ``clkd``, ``q`` and ``qb`` past it.

Bridged isolation switch
------------------------

``tests/faults/isolation_switch_bridged.patch`` merges ``xp`` into ``lp`` and ``xn``
into ``ln``, which bridges both isolation switches of the cell from drain to source. A
clean and a patched clone of commit 262cc03 were built with ``bagrel netlist`` and run
with ``signoff sim signoff/flash4.toml latch --schematic``, ``signoff sim
signoff/flash4.toml latch_offset --schematic --samples 0`` and ``signoff sim
signoff/flash4.toml latch_hysteresis --schematic``. The decisions at 13.8 mV,
which is 3 mV at the ADC input times a preamplifier gain of 4.6, come from the same
decks with ``vin`` set to 13.8 mV and run with ngspice in the run folders.

====================  ===========================  ===========================
Figure                Clean (tt / ss / ff)         Bridged (tt / ss / ff)
====================  ===========================  ===========================
charge_fc             0.289 / 0.347 / 0.259        4.26 / 3.97 / 4.68
kick_mv               5.42 / 5.99 / 5.15           78.4 / 58.8 / 98.6
delay_ps              363.4 / 527.8 / 251.2        458.2 / 650.1 / 323.6
decisions at 13.8 mV  correct / correct / correct  correct / correct / correct
offset_mv             0.03 / 0.16 / -0.03          0.03 / 0.03 / -0.03
hysteresis_mv         0.44 / 0.44 / 0.69           0.81 / 1.06 / 0.94
====================  ===========================  ===========================

The bridge raises the charge per edge by a factor of 11 to 18 and the kick on the
stand-in by a factor of 10 to 19, because the input devices then see the full swing of
the regenerating nodes. The decisions stay correct and the offset does not move, so a
decision of the cell does not catch the bridge. The hysteresis about doubles but stays
near the 1 mV row. A row on ``latch.charge_fc`` or
``latch.kick_mv`` would catch it at the cell. On the block the kick reaches the
neighbouring latches through the shared preamplifier outputs, which is where the fault's
target row is decided.

Interpolating latch at T_2
--------------------------

``python3 benches/latch_interp.py`` runs ``benches/latch_interp.sp``, an even latch at
T_2 with half a at +345 mV and half b at -345 mV, and finds by bisection the shift of
both preamplifier outputs at which the decision flips. It compares one tail per half
(each tail one finger of ``mtail``) with the shared tail, each with a 1% wider device.
Shifts at the ADC input divide by the preamplifier gain of 4.6. The figures are from
commit 19f7b1d.

===================================  ===================  ==================
Case                                 Threshold shift      At the ADC input
===================================  ===================  ==================
one tail per half, tail a 1% wider   -65.1 mV             -14.2 mV
shared tail, mina_p 1% wider         -0.56 mV             -0.12 mV
===================================  ===================  ==================

With split tails both input pairs are fully steered at T_2, so the 1% difference of the
tails is balanced only after the outputs have moved by 65 mV and one pair starts to
share its current. The split latch is 8.0 mV off even without mismatch. With the
shared tail, ``mina_p`` of preamplifier 1 competes directly with ``minb_n`` of
preamplifier 2.

The same comparison makes the common-mode difference between the two preamplifiers part
of the threshold. The threshold moves by 1.00 mV per mV of ``cm_b - cm_a`` at the
preamplifier outputs, measured with 20 mV of difference either way, which is about
0.22 mV per mV at the ADC input.
