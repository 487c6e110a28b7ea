Design review
=============

The findings of the first review of the flash4 plan, in three parts (ordinary operation,
limits and mode changes, and budgets), come from the plan's own design review. A second
review of the plan and the specification followed, and one architecture change to the
latch follows from it. No limit was eased in any of them.

Each row gives the failing case, the fix and the test or run that covers it. A run that has
not been made yet is marked planned, with the step of the work that brings it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 18 8 30 22 18

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - Reference source drop missing from the threshold budget
     - serious
     - A 24 kOhm ladder behind two 200 ohm sources loses 1.6% of its span, so T_1 and T_15
       are off by 8.6 mV at tt and 10.3 mV at ff, 13 to 15 mV with the other terms.
     - Thresholds are judged against the source voltages. The ladder is at least 105 kOhm
       at its lowest corner, which holds the term within 2 mV, and the sizer carries it.
     - Planned: ladder sizing test against 525 mV x 400/(R + 400) (ladder step), end-tap
       error of the threshold bench against the same formula (bench step).
   * - 2
     - Decision bench stepped past the ideal threshold
     - serious
     - With up to 8 mV of static error, T_k + 3 mV can lie on the wrong side of the real
       threshold, so a healthy design reads correct = 0.
     - The decision bench finds each static threshold in the same run and steps 3 mV to
       either side of it.
     - Planned: decision bench on the schematic and the extracted block, with a bench test
       that shifts a threshold (bench step).
   * - 3
     - Kickback from a clocked latch input stage
     - serious
     - A clocked tail steps the input sources by about 0.4 V, about 4 fC per preamplifier
       output and 4 to 8 mV at INP against 4 mV.
     - The latch input stage is biased continuously. Isolation switches steer its current
       into the regenerating nodes while the clock is low and dump switches steer it to
       VDD while it is high, so the input devices see no clock step.
     - Charge per clock edge on the extracted latch, benches/latch.sp (doc/latch.rst).
       Planned: kickback bench on the block (bench step).
   * - 4
     - A bridged isolation switch cannot push the kickback row
     - serious
     - Shorting one latch's switches adds about 0.5 fC at one preamplifier output, only 0.1
       to 0.6 mV at INP.
     - The fault's target is chosen from the patched schematic. Until the block exists its
       entry stays pending.
     - Patched and clean latch schematics with the preamplifier stand-in (doc/latch.rst);
       the fault entry in signoff/flash4.toml, pending until the block's row is measured.
   * - 5
     - Preamplifier overload recovery at ss
     - serious
     - With R_L = 23.5 kOhm, recovery to the right sign for 3 mV takes 5.2 ns at ss, beyond
       the 5 ns reset phase.
     - The output time constant is at most 1.0 ns at ss, or TP and TN are equalised at the
       start of reset with the injection counted as kickback.
     - Planned: preamplifier recovery bench at ss (preamplifier step), decision bench.
   * - 6
     - Offset bench run time and CI budget
     - serious
     - 120 offset runs at 0.1 mV resolution take 50 to 150 s each by estimate, which does
       not fit the CI budget.
     - DC location of each threshold, then a clocked bisection of ±8 mV to 0.25 mV, at most
       20 s a run, with the time per period measured first.
     - Wall time of one clock period on the extracted latch, benches/latch.sp
       (doc/latch.rst). Planned: the same on the preamplifier.
   * - 7
     - nfet_01v8 mismatch is not one Pelgrom coefficient
     - serious
     - The kit's geometry factor makes small nfets 2 to 4 times worse than one coefficient
       predicts.
     - sigma(W, L) is fitted per device type and evaluated per drawn finger.
     - ``tests/test_mismatch.py`` holds the fit of ``bagrel mismatch`` to fresh 400-sample
       runs at 1/0.15 and 12/1 and to the kit's formula at 1/0.15 (``doc/tool.rst``).
       The predicted block offset against an extracted mismatch run is planned (bench
       step).
   * - 8
     - Tail headroom at the outer preamplifiers
     - minor
     - At 0.8375 V pair common mode and ss -40 °C an 8/1 pair leaves 74 mV across its sink.
     - A sizing constraint on pair VGS plus sink saturation voltage.
     - Planned: sizer constraint test and operating point check (preamplifier step),
       crossings run.
   * - 9
     - Planted faults that turn into crashes
     - minor
     - A doubled strip makes the sizer fail, and a halved input device moves its threshold
       outside the search, so neither is caught.
     - Fault builds run ``make netlist layout`` on the committed sizing. An unbracketed
       search prints a value beyond the limit.
     - ``make netlist layout`` is the build of the isolation_switch_bridged entry. Planned:
       bench cases for an unbracketed threshold (bench step).

Second review
-------------

The second review read the plan and the specification and simulated nothing. Each case
was then checked by the shortest run that shows it, where the part exists.

.. list-table::
   :header-rows: 1
   :widths: 4 20 30 28 18

   * - #
     - Case
     - Check
     - Fix
     - Status
   * - 1
     - The clocked threshold search clips an error at a window edge inside the limits
     - Held by reading. A window of ±8 mV around the DC crossing need not reach past the
       ±12 mV limit, so a 13 mV threshold can print as 11 mV, and a clipped offset
       search underreads sigma. Not simulated, since the threshold bench is not built.
     - A search that does not bracket its threshold widens its window until it does, and
       prints 1000 mV when the whole input range brackets nothing. The rule stands in the
       pending row of threshold_error. The latch's own offset bench already prints no
       figure for an unbracketed search.
     - Not built yet, listed in signoff/pending.
   * - 2
     - Even latches lose their gain at the threshold when each half has its own tail
     - Held. ``python3 benches/latch_interp.py`` (commit 19f7b1d) drives an even latch at
       T_2 with ±345 mV on its halves. One tail per half with a 1% wider tail moves the
       threshold by -65.1 mV at the preamplifier outputs (-14.2 mV at the input for a
       gain of 4.6), and the split latch sits 8.0 mV off with no mismatch. The shared
       tail with a 1% wider input device moves it by -0.56 mV.
     - Both halves share one tail (see below). The common-mode difference between
       neighbouring preamplifiers now enters the threshold at 1.00 mV per mV at the
       preamplifier outputs, about 0.22 mV per mV at the input, and is a term of the
       threshold and offset budgets.
     - Fixed in flash4_latch.
   * - 3
     - Ladder taps can neither hold nor settle after an input step
     - Held by reading. A preamplifier going from overload to balance moves about 10 fC
       of differential charge onto its taps, which 1 pF per tap turns into about 10 mV,
       and recovery through tens of kOhm takes tens of ns. Not simulated, since neither
       the ladder nor the preamplifier is built.
     - Every tap settles within the 5 ns reset phase through a lower ladder resistance,
       without large tap capacitors, with the end strips shortened to cancel the
       reference source resistors. The rule stands in the pending row of flash4_ladder.
     - Not built yet, listed in signoff/pending.

Third review
------------

The third review read the changed plan and ran short schematic runs of the drawn latch with
a stand-in DDA. Its findings and their status in this project:

.. list-table::
   :header-rows: 1
   :widths: 4 20 30 28 18

   * - #
     - Finding
     - Failing case
     - Fix
     - Status
   * - 10
     - The track phase does not close at ss
     - The drawn latch needs the preamplifier output to cross zero about 0.9 ns before the
       edge, and a 1.0 ns output pole crosses 4.9 to 5.3 ns after the step.
     - One serial budget at ss, the output right in sign 1.2 ns before the rising edge,
       met by an equaliser, a faster pole or a clamp.
     - ``bagrel size`` compares the three ways and runs its candidates on
       ``benches/preamp.sp`` at every odd threshold with the extracted latches as load
       until one crosses 1.2 ns before the edge at ss and decides right at every corner
       (``doc/sizing.rst``). The chosen pole crosses at least 1.79 ns before the edge at
       ss (findings 14 and 16). The front-end bench still shows wrong decisions at ss on
       ideal taps (finding 15), so the budget is not closed in the front end. Planned:
       the decision bench (bench step).
   * - 11
     - The single-tap settling rule neither holds nor bounds the decision error
     - The ladder's slowest mode is 3.1 ns, and the DDAs keep pulling charge while they
       recover, which costs about 0.7 mV of overdrive at ss.
     - The ladder is judged at the preamplifier output at the decision instant, within
       0.5 mV input-referred at ss, with all eight preamplifiers switching.
     - ``benches/front.sp`` measures it against ideal taps at tt, ss and ff. Not met: the
       least error found is 1.33 mV at ss, and the 0.5 mV is out of reach with
       compensated ends within the current share (``doc/sizing.rst``, Ladder).
   * - 12
     - Two terms missing from the offset budget at the even thresholds
     - The latch term grows to about 8.8 mV with its halves 170 mV apart, and strip
       mismatch adds about 0.9 mV.
     - Both terms are in the offset budget.
     - At an even threshold each half of the latch sees about A0 x 75 mV, +300 and
       -300 mV, not 170 mV between them, since the input is 75 mV from either
       neighbour's threshold. The latch offset at that spread is the signoff row
       latch_offset_even_sigma, 8.96 mV on the extracted latch (``doc/latch.rst``).
       ``bagrel size`` carries it over the gain at 37.5 mV from balance, and the
       common-mode difference of neighbours, which ``benches/preamp_offset.sp`` measures
       over 40 mismatch samples. Planned: the ladder term in the offset bench (bench
       step).

Preamplifier bias
-----------------

A fourth review came from the first run of the preamplifier sizer and changes the plan's
bias, so it is recorded here before the change was made.

.. list-table::
   :header-rows: 1
   :widths: 4 20 30 28 18

   * - #
     - Finding
     - Failing case
     - Fix
     - Status
   * - 13
     - Tails mirrored at the bias density of the drawn latch leave the outer pairs no
       headroom
     - The latch mirrors its tail 1:1 from a bias diode of two 2/1 um fingers at 10 uA
       (2.5 uA/um). A preamplifier tail of the same fingers saturates at 177 mV at ss and
       112 mV at ss and -40 C (BSIM ``vdsat``), above the source of any pair at 0.8375 V
       that also meets the output pole, and ``bagrel size`` finds no candidate on that
       diode. With a diode of 16 fingers (0.31 uA/um) the tails saturate at 88 and 54 mV.
       Moving the shared diode and the latch tail to 16 fingers was tried and dropped:
       the wider latch tail raised the extracted latch's hysteresis to 2.1 mV at ss and
       its offset sigma to 158 mV (``signoff run signoff/flash4.toml`` on the working tree
       of 281c2d7 with that change, not committed).
     - The preamplifiers get a bias diode of their own, 2/1 um fingers at 10 uA, fed by a
       copy of IBIAS through a pfet mirror in the block's bias. ``bagrel size`` chooses
       its finger count among 2, 4, 8 and 16. The latch keeps its diode of 2 fingers.
       The copy costs 20 uA of supply current, within the 20 uA bias budget.
     - The preamplifier is sized for it (``doc/sizing_preamp.rst``, 8 fingers) and
       ``benches/preamp.sp`` feeds it from its own diode. The bias cell is planned with
       the block.

Latch track phase
-----------------

A fifth review came from the preamplifier bench at ss, where both large steps ended in a
wrong decision although the preamplifier output had the right sign early enough. It
changes the latch, so it is recorded here before the change was made. The runs are
``benches/preamp.sp`` at ss on commit fe8af93, with the extracted latch netlist edited as
stated (not committed).

.. list-table::
   :header-rows: 1
   :widths: 4 20 30 28 18

   * - #
     - Finding
     - Failing case
     - Fix
     - Status
   * - 14
     - The latch input stage recovers from overload too slowly at ss
     - After the step from +600 mV to 522 mV the output crosses zero 2.30 ns before the
       edge, and the odd latch still decides wrong. While the preamplifier is
       overloaded one side of the latch input stage carries no current, so its node
       ``xn`` rises to the cut-off level of the isolation switch, 0.87 V, and the 5 uA
       of the turning-on input device then needs about 2 ns to pull it back to 0.37 V.
       Until then that side passes no current to ``ln``, and ``lp - ln`` is 1.3 mV of
       the wrong sign at the edge. The 0.42/1 um isolation and dump switches need about
       1.25 V of gate drive at ss, which makes the swing large. A shorter track load
       (0.42/0.15 um) changed nothing, and doubling the tail alone left the down step
       wrong.
     - A bleed sink of one tail unit (2/1 um, about 5 uA) on ``xp`` and on ``xn`` keeps
       both switches conducting, and the switches are shortened to 0.42/0.15 um. With
       both, all four steps decide right at tt, ss and ff, and at ss also at 1.5 mV past
       the threshold. The preamplifier's up step crosses 1.39 ns before the edge
       instead of 0.45 ns, because the latch inputs no longer swing between cut-off and
       conduction. The cost is 150 uA of supply for 15 latches and the bleed mismatch in
       the latch offset.
     - Applied to flash4_latch in commit b4ba98f (``doc/latch.rst``), and the preamplifier
       was sized again against the extracted latch (``doc/sizing.rst``).

Shared latch tail
-----------------

The plan split the latch input stage into two equal halves. Case 2 of the second review
showed that two separate tails fail at the even thresholds, so the latch was drawn from
the start with one tail for all four input devices. The consequences of that change are
set out here, and the simulation of case 2 above confirms it.

With one tail, an odd latch is unchanged, since both halves take the same preamplifier.
At an even threshold the higher output of one preamplifier competes with the higher
output of the next, so the gain at the threshold is A0 again and only the two
conducting input devices add offset. The cost is that a common-mode difference between
neighbouring preamplifiers shifts the even thresholds, at 0.22 mV per mV at the input.
The preamplifier sizing must hold that difference, from load and tail mismatch, within
the threshold and offset budgets, and the threshold bench measures it on the block. The
input stage still sees no clock step, so the kickback budget is unchanged.

Front end
---------

The first runs of the front-end bench gave a finding that changes no part of the plan yet.

.. list-table::
   :header-rows: 1
   :widths: 4 20 30 28 18

   * - #
     - Finding
     - Failing case
     - Fix
     - Status
   * - 15
     - The track phase does not close at ss in the front end, even on ideal taps
     - With eight preamplifiers and 15 latches on ideal taps at ss, the latch of the
       stepped threshold decides wrong after the steps from -600 mV to 3 mV above T_5 and
       T_7 to T_15, and from +600 mV to 3 mV below T_1 to T_14. At tt three steps from
       +600 mV decide wrong on ideal taps, and at ff none (``signoff run`` in the CI run
       of 2bd47fe). The preamplifier bench, with one preamplifier, passes the step to T_15
       with 1.32 ns to spare at ss.
     - Not chosen yet. With 1 mohm input sources instead of 200 ohm the ideal copy still
       decided wrong after 10 of the 15 steps from +600 mV (14 with 200 ohm), which then
       pointed away from the input node. Finding 16 showed that the preamplifier itself
       was short of margin at most thresholds. With the preamplifier sized again
       (commit aca169a), 9 of 60 steps decide wrong at ss on ideal taps, and in a
       reduced copy of the bench at ss every one of the eight steps from +600 mV decides
       right with 1 mohm sources and six decide wrong with 200 ohm. Separate bias diodes
       and even latches isolated from their neighbours change nothing. So the input node
       is the cause now: the eight preamplifiers put 5 to 16 mV of difference on INP and
       INN in the first 2 ns, and the crossing at T_1 comes 1.21 ns before the edge
       instead of 2.36 ns (``doc/sizing.rst``, Front end at ss). The charge comes from
       the INN devices of the overloaded preamplifiers, which their low output pulls into
       deep triode at ss. 1.2 times the tail current, or a symmetric latch with 1.1
       times, still leaves wrong decisions. Loads of 19.1 um instead of 24.5 um kept
       those devices out of deep triode and every step decided right, at 21% less A0,
       below 4.
     - Open, listed in the pending row of bagrel:tool:size_preamp.


Track phase at every threshold
------------------------------

A sixth review came from running ``benches/preamp.sp`` at every odd threshold instead of
T_15 alone. It moves current from the ladder's share to the preamplifiers, so it is
recorded here before the change was made. The runs are the bench at ss on commit 83d65ee
with the extracted latch of b4ba98f, with copies of the preamplifier and latch netlists
edited as stated (not committed).

.. list-table::
   :header-rows: 1
   :widths: 4 20 30 28 18

   * - #
     - Finding
     - Failing case
     - Fix
     - Status
   * - 16
     - The preamplifier was benched at one threshold, and the drawn latch needs about
       1.7 ns of the track phase at ss
     - At T_15 the step from +600 mV is only 78 mV, so the bench held one hard step. At
       T_7 to T_11 the sized preamplifier crossed zero 1.10 ns before the edge at ss,
       under the 1.2 ns, and the odd latch decided wrong after the step from +600 mV at
       T_1 to T_13 (margins 1.10 to 1.55 ns) and after the step from -600 mV at T_9 and
       T_11. With the schematic latch every decision was right. Copies of the
       preamplifier with tails and load conductance scaled alike, A0 unchanged, decided
       right at every threshold from a least margin of 1.72 ns (1.2 times the current),
       and one step still failed at 1.59 ns (1.15 times). The extracted latch also leans
       to d = 1. Four coupling capacitors on ``ln`` exceed their mirror images on ``lp``:
       to ``clk`` 1.629 against 1.607 fF, to ``qb`` 1.780 against 1.726 fF to ``q``, to
       ``vss`` 1.925 against 1.872 fF, and 0.04 fF from ``clk`` to ``xn`` with none to
       ``xp``. Averaged in a copy of the netlist, they take the latch offset at ss from
       -2.09 to -0.16 mV and make the failures symmetric. With every coupling averaged,
       1.1 times the current decided right at every threshold (least margin 1.42 ns). A
       faster ``clkb`` (``mclk_p`` at 0.15 um) made it worse, since the reset of the low
       node then ends early.
     - The bench and ``bagrel size`` run every odd threshold, and a candidate must decide
       right after every step, at every corner, with the extracted latch. The model
       screens at 1.45 ns. The eight preamplifiers may draw 1.45 mA, and the ladder's
       share goes back to the plan's 60 uA. The crossover of ``lp`` and ``ln`` at the
       latch's axis and the ``clk`` track beyond the end block are to be drawn
       symmetric.
     - The bench and the sizer run every threshold, and the preamplifier was sized
       again in commit aca169a (``doc/sizing.rst``): 1.40 mA and 709 um², with a least
       margin of 1.79 ns at ss and every decision right. The latch was sized by ``bagrel
       size --part latch`` and drawn again in commit e12c951: its mirror couplings are
       within 0.61%, its track lead is the same for both signs at ss, and the front end
       with the committed preamplifier decides all 60 steps right at ss on the ladder and
       on ideal taps, against 11 and 9 wrong with the first drawn latch
       (``doc/latch.rst``).

Fourth review: A0 left free and the latch drawn again
------------------------------------------------------

Front-end runs at ss on copies of the sizing file, with loads of 24.5 to 15 um and with 0.8
times the tail current, showed that the depth of the overload sets the ladder error, and
that the remaining wrong decisions are the first drawn latch's. The plan leaves A0 free
and draws the latch again. The review of that change found the faults below. The first
step of the change measures the latch where the block operates and brings CI within its
CPU budget, and the status column gives the run that covers each finding or the step that
brings its fix.

.. list-table::
   :header-rows: 1
   :widths: 4 20 30 28 18

   * - #
     - Finding
     - Failing case
     - Fix
     - Status
   * - 17
     - The block's kickback exceeds the row at ff with the first drawn latch
     - With eight committed preamplifiers and 15 extracted latches on ideal taps, the
       input held through 200 ohm and the clock running, the peak at INP is 3.50, 2.56
       and 4.60 mV at tt, ss and ff, and 2.29 mV at ff with the schematic latch. The
       budget said about 1 mV.
     - The redrawn latch carries a charge target of 0.5 fC an edge at each input, and the
       held-input kick at T_1 and T_15 is read on the front-end bench.
     - ``benches/front_kick.sp`` (``doc/sizing.rst``, Held-input kick). The redrawn latch
       of commit e12c951 draws 0.29 to 0.32 fC an edge against 0.99 to 1.30 fC, but the
       held-input kick at ff still misses the 4 mV row.
   * - 18
     - The latches' clocked current puts the block over 2.0 mA at ff
     - One extracted latch at ff draws 49.3 uA clocked against 30.4 uA stopped, with
       81.6 fC a period into clk, so 15 latches add 0.41 mA and the block 2.18 mA.
     - A target of 12 uA a latch from vdd and clk at ff, and tails near 70 uA.
     - The row latch_clocked_current on ``benches/latch.sp`` (``doc/latch.rst``). The
       redrawn latch of commit e12c951 draws 14.6 uA at ff against 30.8 uA, and misses
       12 uA. Dump switches on ``clk`` without the delay inverter gave 10.6 uA in an
       edited copy of one candidate's extraction, a change that needs its own review.
       The tail current comes with the preamplifier sized again.
   * - 19
     - The overload-depth floor and the latch's input range leave no common mode
     - Resistive loads need a common mode of at least 1.15 V at ss, where the first drawn
       latch's conducting inputs leave saturation, and every latch bench ran at
       ``vdd`` - 0.6 V.
     - The latch is drawn with its input drains higher, its input range is a target,
       every latch figure is measured at the preamplifier's common mode, and the sizer
       holds the common mode between the floor and the latch's ceiling.
     - Every latch bench takes its common mode from ``benches/common/preamp_cm.sp``, and
       ``benches/latch_cm.sp`` gives the input range (row latch_cm_headroom). With 1.26 um
       switches the redrawn latch of commit e12c951 keeps 30 mV of margin up to 228, 107
       and 220 mV above the common mode at tt, ss and ff, against 88, -86 and 110 mV, and
       ``bagrel size --part latch`` screens the margin on the tables (``doc/latch.rst``).
       The window in the preamplifier's sizer is the next step.
   * - 20
     - The CI CPU budget cannot hold the benches that the plan needs
     - The CI run of dfa5411 used 122 min of CPU, over the 100 min that a 2-core machine
       can give within 60 min, before any block bench.
     - One front end on the ladder in CI, the full set in a make target of its own, and
       a CPU budget of 100 min.
     - ``signoff/flash4.toml`` runs the front end on the ladder alone at ss and the
       preamplifier margins at ss, ``make characterise`` runs the rest, and the kit is
       read through its include files. The CI times stand in ``README.md``.
   * - 21
     - The ladder's 0.5 mV share does not close for A0 of 3 to 3.5
     - 0.76 mV at A0 of 3.41 and 0.71 mV at 3.08. Only A0 of 2.76 gets under 0.5 mV, with
       13 wrong decisions.
     - The budget carries about 0.8 mV for the ladder and 0.5 mV stays the stretch
       figure.
     - The row front_ladder_error stays at 0.5 mV in ``signoff/characterise.toml``. The
       least overdrive that stays right comes with the preamplifier sized again.
