Layout generators
=================

Every cell is drawn with klayout.db from its topology in ``bagrel/circuits`` and its sizes
in ``design/flash4.sizing.json``. The generators draw from the SKY130 layer numbers and
rules in ``bagrel/layout/tech.py``. No kit cell or PCell is used.

Devices
-------

``draw_mos`` in ``bagrel/layout/mos.py`` draws an nfet_01v8 or pfet_01v8 with vertical
gate fingers over one diffusion. Source and drain columns alternate between the fingers,
each with a stack of diffusion contacts and a li strip. Three met1 bars serve as the
device's terminals: the source bar below the diffusion joins the source columns on li,
the drain bar across the diffusion joins the drain columns through mcon, and the gate
bar lies on a poly bar above the diffusion that joins the fingers. ``draw_device`` adds a
tap strip with its met1 rail under the device and the well of a pfet.

==========================  ==========
Rule                        Value (um)
==========================  ==========
gate contact to diffusion   0.24
contact to gate             0.06
diffusion contact pitch     0.34
met1 bar height             0.26
column and track pitch      0.40
==========================  ==========

Rows and strips
---------------

``bagrel/layout/strips.py`` draws a row of transistors whose fingers share source and
drain columns in diffusion strips. Neighbouring devices share a column where their nets
meet, also between devices of unequal width, whose shared contacts then stay in the wider
diffusion. Gates are contacted on poly heads on one side of the row, the row's front, and
rise on li. The tap strip with its rail lies behind the row. Every terminal that is not
tied to the row's rail rises on met2 in a column to a met1 track of its net in the channel
in front of the row. A bar of met1 along a row carries a net that most of its devices share
(``tail``, ``foot``, ``hp`` in the latch). ``bagrel/layout/channel.py`` packs the channel's
tracks level by level, and ``bagrel/layout/routing.py`` takes a net that two channels need
through a shared column.

Mirrored cells
--------------

``bagrel/layout/mirror.py`` draws a cell whose matched pairs must see equal wiring. The
left half holds one device of each pair and half the fingers of each device without a
partner, and its mirror image about the axis gives the other side. A device without a
partner must therefore have an even finger count, and the generator refuses an odd one.
Nets that cross the axis as a cross-coupled pair change places at a crossover on the axis
(``bagrel/layout/crossover.py``). Each net of the pair runs on met1 and met2 together, with
via stacks at its ends, and the two nets take mirror-image paths up to a short stretch
where one runs on met2 over the other on met1, the one unequal piece of the cell. Other
columns keep clear of the axis and of the crossovers. ``tests/test_mirror.py`` checks that
every shape outside the crossovers equals its mirror image.

The latch
---------

``bagrel/layout/latch.py`` places ``flash4_latch`` in three rows about two channels, each
row listed from the cell's side to the axis:

=====================  =====  ===========================================================
Row                    Kind   Devices
=====================  =====  ===========================================================
bottom                 nfet   ``minb``, ``mina``, ``mbleed``, ``mtail`` on the axis
channel A                     ``xp``, ``xn``, the inputs, ``vbn``, the crossings of
                              ``clkb`` and ``clkd``
middle                 nfet   ``msr_nq1``, ``mdum_n``, ``msr_nq2``, ``mdly_n``, ``mclk_n``,
                              ``mdump``, ``miso``, ``mreg_n``, ``mfoot`` on the axis
channel B                     the clocks, then the crossover of ``q`` and ``qb`` under that
                              of ``lp`` and ``ln``, on the axis
top                    pfet   ``mdum_p``, ``msr_pq1``, ``msr_pq2``, ``mdly_p``, ``mhead``,
                              ``mclk_p``, ``mload``, ``mreset``, ``mreg_pp``
=====================  =====  ===========================================================

No clock track crosses the axis in channel B. ``clk`` crosses on the poly head of
``mfoot``, and ``clkb`` and ``clkd`` cross in channel A. The cell passes signoff's DRC,
LVS, extraction and LEF checks. ``bagrel coupling`` reads its extraction and compares each
coupling of ``lp``, ``xp`` and ``q`` with its mirror image (``doc/latch.rst``).
