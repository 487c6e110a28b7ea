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

Rows and channel
----------------

``bagrel/layout/rows.py`` places a row of nfets over a substrate tap and a row of pfets
under a well tap, facing each other across a routing channel. Every terminal that is not
tied to its row's rail rises on met2 in a column to a met1 track of its net in the
channel. Columns sit on a 0.40 um grid. Where an nfet column and a pfet column share a
grid position with different nets, the nfet net's track must lie two levels below the
pfet net's, and the tracks are packed level by level by the left-edge rule under those
constraints. A pfet slot moves right until the constraints have no cycle.

Mirrored cells
--------------

``bagrel/layout/mirror.py`` draws a cell whose matched pairs must see equal wiring. The
left half holds one device of each pair and half the fingers of each split device, and
its mirror image about the axis gives the other side. Nets that cross the axis as a
cross-coupled pair (``lp``, ``ln`` and ``q``, ``qb`` in the latch) take levels of their
own with empty levels around them, and change places at a crossover on the axis. There
one net of the pair climbs on met2 and the other bridges over it on met3, which is the
only unequal piece of the core. Unpaired devices sit in an end block to the right, 1.5 um
away from the core. ``tests/test_mirror.py`` checks that the diffusion, poly, met1 and
met2 of the core equal their mirror image outside the crossovers.

The latch
---------

``bagrel/layout/latch.py`` lists the halves of ``flash4_latch``: the input devices, the
shared tail and foot, the switches, the regenerating pair and the SR latch in the core,
the output driver on ``qb`` mirrored by an equal driver on ``q``, and the two clock
inverters in the end block. The layout passes signoff's DRC, LVS, extraction and LEF
checks.
