Sizing tool
===========

bagrel sizes from gm/ID tables of the kit's two 1.8 V devices, sky130_fd_pr__nfet_01v8 and
sky130_fd_pr__pfet_01v8, swept in ngspice at the process and temperature of every corner in
``signoff/flash4.limits.toml``. Each device of a cell is sized as a number of fingers of one
finger width, and the tables hold one finger.

gm/ID tables
------------

``bagrel tables`` (``make tables``) writes one table a device kind and corner to
``build/tables``, with an index ``tables.json`` that records the grid, the corners and the
build time. A table is built from one ngspice deck for each finger width, which holds one
instance of the device for every length on the grid, all on common gate, drain and body
sources, and steps the body through every VSB. ngspice spends more time on each device and
point in a large deck. Decks of two widths took 572 s of CPU for all tables against 921 s
for one deck of every width at each VSB (commit 9d760fc, ``bagrel tables --workers 3``), and
the build of one width a deck took 73.5 s on 8 cores in the CI run of d645cb5. Each deck runs nested
DC sweeps of VGS and VDS at each VSB and writes the saved operating point quantities to
binary raw files. The kit's transistor models are read through its include files, which
load in about 0.3 s where the ``.lib`` section takes 6 s to 11 s, with the same results. Jobs run on up
to ``--workers`` threads, each one ngspice process on one thread in its own run folder
under ``build/tables/runs``.

``bash .ci/run`` on a clean clone of commit 9cdc5ac built the seven tables in 124.1 s with 8
workers on 8 otherwise idle cores. With VSB up to 1.25 V the same command on commit 2bd47fe
took 144.1 s, while two other simulations ran on the machine.

Besides the corners of ``signoff/flash4.limits.toml``, the nfet is also swept at ss and
-40 C (``ss_cold``), where the input pairs of the outer preamplifiers have the least
headroom.

==================  ==================================================================
Axis                Grid
==================  ==================================================================
finger width (um)   0.42, 0.5, 0.5499, 0.55, 0.64, 0.75, 0.9999, 1, 1.5, 2, 2.9999, 3
length (um)         0.15, 0.16, 0.1799, 0.18, 0.2, 0.2499, 0.25, 0.3, 0.35, 0.4999, 0.5,
                    0.75, 0.9999, 1, 1.5, 1.9999, 2, 3, 3.9999, 4
VGS (V)             0 to 1 in 25 mV steps, 1.05 to 2 in 50 mV steps
VDS (V)             0 to 0.1 in 10 mV steps, 0.15 to 1 in 50 mV steps, 1.2 to 2 in
                    0.2 V steps
VSB (V)             0 to 1.25 in 0.25 V steps
==================  ==================================================================

The kit's models are binned (bin edges at widths of 0.55, 1 and 3 um and lengths of 0.18,
0.25, 0.5, 1, 2 and 4 um within the grid), and they are not continuous at the edges. At ss,
an nfet of W = 0.42 um with VGS = 0.65 V, VDS = 1.234 V and VSB = 0 carries 46% more
current at L = 0.18 um than at L = 0.1799 um (``tests/test_gmid.py``). Every edge is
therefore on the grid twice, at the edge and 0.1 nm below it, so that no interpolation
spans two bins. Fingers are at most 3 um wide, and each deck reads only the transistor
model files of the kit, which keeps the build within 3 minutes on 8 cores.

The kept quantities are ngspice's BSIM4 operating point values ``id``, ``gm``, ``gds``,
``gmbs``, ``cgg``, ``cgs``, ``cgd``, ``cdd``, ``vth`` and ``vdsat``. All are stored as
positive magnitudes in the sense of the device (VGS, VDS and VSB of an nfet, VSG, VSD and
VBS of a pfet), and all but ``vth`` and ``vdsat`` per um of width. The capacitances are the
intrinsic ones of the model, so the overlap and junction capacitances of a drawn device are
not in them. The instances carry no drain and source areas.

Lookups
-------

``load_tables(folder)`` reads the index, and ``table(kind, corner)`` loads one table.
``Table.at(w, l, vds, vsb, vgs=...)`` or ``Table.at(w, l, vds, vsb, gm_id=...)`` returns
every quantity of one finger of width ``w`` at that bias, together with ``vgs``, ``id_w``
and ``gm_id``. ``Table.width(current, l, vds, vsb, gm_id=..., finger=w)`` returns the total
width that carries a drain current with fingers of width ``finger``. A point outside the grid
raises ``ValueError``, and so does a gm/ID above the largest that the device reaches.

Between grid points the lookup interpolates linearly in 1/W and 1/L, as the bin terms of the
models run, and in VSB, with the currents and conductances taken as logarithms. Up to
0.1 V, VDS is interpolated linearly, since the current runs linearly with VDS there and
falls to zero with it. Above 0.1 V it is interpolated in the logarithm, which follows the
exponential pull of VDS on a short device in weak inversion. Along VGS the currents and conductances are again interpolated as logarithms,
which follows weak inversion exactly. A gm/ID target is met at the highest VGS at which
gm/ID still reaches it, which gives the most current for the target. The pfet's gm/ID is
not monotonic in weak inversion (``doc/figures/gmid_pfet.png``), so a search from the
weak-inversion side could stop at a lower crossing.

The example sizes one input device of a pair for 35 uA at ss with gm/ID = 15, L = 1 um,
fingers of 2 um, 0.5 V across the device and its source 0.3 V above the body:

.. code-block:: python

   from bagrel.gmid import load_tables

   table = load_tables("build/tables").table("nfet", "ss")
   point = table.at(w=2.0, l=1.0, vds=0.5, vsb=0.3, gm_id=15)
   width = table.width(35e-6, l=1.0, vds=0.5, vsb=0.3, gm_id=15, finger=2.0)

=================  ==========  ============
Result             ss          unit
=================  ==========  ============
``vgs``            0.670       V
``id_w``           0.686       uA/um
``vdsat``          0.114       V
``gm_id``          14.99       1/V
``gm / gds``       108
``width``          51.0        um, 26 fingers of 2 um
=================  ==========  ============

The same device needs 0.746 V and 1.43 uA/um at tt and 0.797 V and 2.50 uA/um at ff.

Accuracy
--------

``benches/table_accuracy.py`` measures the lookup error as the operating point check sees
it. It writes cells of single devices with the netlist writer, so every device line carries
drain and source areas and perimeters of the same form as in the latch netlist, and runs
each cell through the parser, deck writer, op and lookup of ``bagrel/opcheck.py``. The
``gds`` of every device is printed as well and compared in the same way. Each error is
predicted/simulated - 1.

A cell holds 400 devices of each kind with their sources grounded. Each kind has 100 gate,
100 drain and 100 body sources, each set at 20 to 80% of a random grid interval of VGS (0 to
2 V), VDS (0 to 2 V) or VSB (0 to 1 V), and each device is connected to one of each at
random. Every second device is listed with drain and source exchanged. With W and L on
nodes, the finger width and length are drawn from the nodes of the tables. Between nodes,
each is placed at 20 to 80% of a random grid interval, leaving out the intervals from just
below a model bin edge to the edge, so that every device lies inside one model bin. Two
cells of each placement run at each of tt, ss and ff, and at ss_cold with nfets only, from
seed 41. Each cell is one ngspice process on one thread in its own run folder under
``build/table_accuracy``, three at a time. The script prints the figures below and writes
every device to ``build/table_accuracy/rows.csv``.

A device is sorted into a region by its bias, with the ``vth`` of the table at that bias as
the threshold VTH.

=================  ==============================================
Region             Bias
=================  ==============================================
saturation         VDS >= max(VGS - VTH, 0) + 0.1 V
triode             below saturation, VDS >= 50 mV
low VDS, on        VDS < 50 mV, VGS - VTH > 0.3 V
low VDS, near VTH  VDS < 50 mV, VGS - VTH <= 0.3 V
=================  ==============================================

Devices whose simulated and predicted drain currents are both below the 1 nA floor of the
check are left out, 4083 of the 11200. The results come from
``.venv/bin/python benches/table_accuracy.py``, run on commit f150d40. The run took 236 s of
user CPU time and 92 s in all on 8 cores. The tables hold its printed figures, and the
statements on single devices are read from its ``build/table_accuracy/rows.csv``. Each
entry is the largest error in %, with the rms error in parentheses.

With W and L on table nodes:

=======  ====  =================  =======  ==========  ==========  ===========
Corner   Kind  Region             Devices  id          gm          gds
=======  ====  =================  =======  ==========  ==========  ===========
tt       nfet  saturation         258      2.4 (0.7)   2.8 (0.9)   6.8 (1.1)
tt       nfet  triode             240      3.7 (0.8)   4.6 (0.9)   9.4 (1.6)
tt       nfet  low VDS, on        50       0.5 (0.2)   0.1 (0.0)   0.2 (0.1)
tt       nfet  low VDS, near VTH  34       6.7 (2.3)   6.7 (2.6)   3.5 (1.6)
tt       pfet  saturation         250      2.7 (1.0)   5.3 (1.2)   14.2 (1.8)
tt       pfet  triode             210      3.2 (1.0)   5.7 (1.3)   8.5 (2.2)
tt       pfet  low VDS, on        22       0.6 (0.3)   0.2 (0.1)   0.4 (0.1)
tt       pfet  low VDS, near VTH  32       5.8 (1.9)   5.0 (1.9)   4.1 (2.0)
ss       nfet  saturation         295      2.5 (0.6)   2.5 (0.8)   11.2 (2.1)
ss       nfet  triode             214      2.7 (0.9)   4.1 (1.1)   5.6 (1.5)
ss       nfet  low VDS, on        55       0.8 (0.3)   0.3 (0.1)   0.4 (0.1)
ss       nfet  low VDS, near VTH  32       4.0 (1.3)   3.5 (1.4)   2.4 (1.2)
ss       pfet  saturation         302      1.7 (0.6)   2.6 (0.8)   15.2 (2.4)
ss       pfet  triode             183      3.2 (0.7)   4.4 (0.9)   10.4 (2.0)
ss       pfet  low VDS, on        30       0.9 (0.3)   0.2 (0.1)   0.4 (0.1)
ss       pfet  low VDS, near VTH  61       3.9 (1.8)   4.1 (1.5)   2.3 (0.7)
ff       nfet  saturation         257      3.3 (0.9)   3.8 (1.1)   10.3 (1.7)
ff       nfet  triode             207      4.1 (0.9)   6.1 (1.2)   8.4 (1.8)
ff       nfet  low VDS, on        23       1.1 (0.4)   0.2 (0.1)   0.3 (0.1)
ff       nfet  low VDS, near VTH  30       8.2 (2.4)   7.5 (2.5)   4.8 (2.3)
ff       pfet  saturation         160      3.7 (1.5)   5.2 (1.8)   9.2 (1.9)
ff       pfet  triode             116      4.4 (1.1)   8.1 (1.4)   12.4 (2.3)
ff       pfet  low VDS, on        20       0.8 (0.3)   0.2 (0.1)   0.2 (0.1)
ff       pfet  low VDS, near VTH  21       6.3 (2.5)   5.8 (2.4)   5.9 (2.8)
ss_cold  nfet  saturation         199      3.2 (1.0)   4.6 (1.3)   14.2 (1.6)
ss_cold  nfet  triode             248      4.0 (1.0)   4.9 (1.1)   9.1 (1.7)
ss_cold  nfet  low VDS, on        35       1.3 (0.5)   0.2 (0.1)   0.5 (0.2)
ss_cold  nfet  low VDS, near VTH  34       8.8 (2.8)   8.8 (3.0)   5.4 (2.3)
=======  ====  =================  =======  ==========  ==========  ===========

Drain current and gm stay within 3.7% and 5.3% in saturation, within 4.4% and 8.1% in
triode, and within 1.3% below 50 mV when the device is fully on. Near threshold below 50 mV
they reach 8.8%. The output conductance is less accurate wherever it changes fast with VDS,
up to 15.3% in saturation and 12.4% in triode.

With W and L between nodes:

=======  ====  =================  =======  ==========  ==========  ===========
Corner   Kind  Region             Devices  id          gm          gds
=======  ====  =================  =======  ==========  ==========  ===========
tt       nfet  saturation         238      5.2 (1.8)   5.2 (2.0)   10.5 (3.1)
tt       nfet  triode             254      5.6 (1.8)   6.2 (1.9)   8.0 (2.1)
tt       nfet  low VDS, on        35       2.9 (1.5)   2.3 (1.3)   2.2 (1.3)
tt       nfet  low VDS, near VTH  24       6.7 (3.8)   7.3 (3.5)   4.1 (2.1)
tt       pfet  saturation         236      15.8 (2.4)  17.4 (2.8)  27.8 (5.6)
tt       pfet  triode             154      5.0 (1.7)   7.1 (2.1)   15.6 (2.9)
tt       pfet  low VDS, on        20       2.7 (1.2)   2.2 (1.0)   2.7 (1.1)
tt       pfet  low VDS, near VTH  33       8.4 (3.2)   7.9 (3.1)   3.9 (1.8)
ss       nfet  saturation         248      4.8 (1.7)   4.7 (1.8)   10.5 (3.1)
ss       nfet  triode             233      6.4 (1.8)   7.2 (1.9)   12.3 (2.3)
ss       nfet  low VDS, on        59       3.2 (1.3)   2.1 (1.0)   2.3 (1.1)
ss       nfet  low VDS, near VTH  52       8.7 (3.4)   7.8 (3.2)   8.4 (2.1)
ss       pfet  saturation         278      9.9 (1.6)   10.1 (1.7)  24.8 (4.6)
ss       pfet  triode             207      4.8 (1.7)   6.5 (1.8)   9.2 (2.2)
ss       pfet  low VDS, on        35       2.7 (1.4)   2.2 (1.1)   2.3 (1.2)
ss       pfet  low VDS, near VTH  46       5.3 (2.6)   5.0 (2.6)   3.3 (1.7)
ff       nfet  saturation         215      11.9 (2.2)  11.4 (2.4)  19.1 (4.5)
ff       nfet  triode             221      5.8 (1.9)   7.4 (2.2)   7.2 (2.2)
ff       nfet  low VDS, on        47       2.2 (1.1)   3.5 (1.1)   2.2 (1.0)
ff       nfet  low VDS, near VTH  50       11.8 (4.2)  11.7 (4.2)  5.0 (2.7)
ff       pfet  saturation         193      24.4 (4.4)  25.2 (4.7)  69.8 (10.0)
ff       pfet  triode             133      5.8 (2.0)   8.9 (2.5)   10.6 (3.5)
ff       pfet  low VDS, on        13       2.1 (1.3)   1.9 (1.2)   2.0 (1.1)
ff       pfet  low VDS, near VTH  12       10.0 (3.8)  9.4 (3.9)   7.4 (4.8)
ss_cold  nfet  saturation         220      7.3 (1.9)   7.6 (2.1)   10.4 (2.9)
ss_cold  nfet  triode             188      13.0 (2.1)  13.1 (2.2)  9.8 (2.1)
ss_cold  nfet  low VDS, on        30       2.1 (1.1)   1.9 (1.1)   2.1 (1.1)
ss_cold  nfet  low VDS, near VTH  25       16.2 (5.3)  15.8 (5.1)  7.2 (2.6)
=======  ====  =================  =======  ==========  ==========  ===========

Sizes between nodes are less accurate, most of all in saturation, where ``id`` and ``gm``
reach 24% and 25% (a pfet at ff), and near threshold below 50 mV (16% at ss and -40 C).

``tests/test_gmid.py`` holds the lookup to 3% of a direct operating point on table widths
and lengths and to 10% between them, at one point in weak and one in strong inversion of
each kind at tt.

Mismatch
--------

The sizing tool takes the threshold and current factor mismatch of nfet_01v8 and
pfet_01v8 from fits over finger width and length. ``bagrel mismatch`` measures them on the
kit's tt include files with ``MC_MM_SWITCH=1``, the content of the ``tt_mm`` section of
``sky130.lib.spice`` without its legacy cells, which draws the same deviations for the same
``.option seed``, and writes the points and the fits to
``build/tables/mismatch.json``. ``load_mismatch`` in ``bagrel/mismatch.py`` reads that file
and returns ``sigma_vt(kind, w, l, fingers)`` in mV and ``sigma_beta(kind, w, l, fingers)``
in %. Extraction sees every finger as its own device with its own draw, so the fit is
evaluated at the finger width and divided by the square root of the finger count. A
lookup outside the measured widths and lengths is refused.

Each geometry of each kind is one ngspice deck with 200 instances on shared nodes. ngspice
draws the kit's ``AGAUSS`` term once for every instance while it reads the deck, so the
instances are 200 samples. The gate is swept at a fixed drain voltage, and every sample
gives two figures. The threshold is the gate voltage at which the drain current reaches a
constant current per square, found by log interpolation between sweep points. The
current factor is the current at the sample's own threshold plus a fixed overdrive,
relative to the mean of all samples. sigma_vt and sigma_beta are the sample standard
deviations. A sample whose current does not reach the threshold current within the sweep,
or whose overdrive point lies past its end, stops the run with an error.

==========================  ==========================================
Quantity                    Value
==========================  ==========================================
drain voltage               0.1 V (magnitude)
threshold current           100 nA x W/L
overdrive for the current   0.3 V
gate sweep                  0 to 1.8 V in 5 mV steps (magnitude)
temperature                 27 C
widths                      0.42, 1, 3, 16 um
lengths                     0.15, 0.3, 1, 4 um
samples per geometry        200
seeds                       1001 to 1032, one a deck in grid order
==========================  ==========================================

The seed is written into the deck as ``.option seed``. ngspice 45 ignores a ``rndseed`` set
in ``.spiceinit`` when it draws ``AGAUSS``, so two runs with only that setting gave
different samples. With the option in the deck, a rerun of a build point gives the same
sigma. Every deck has its own seed. Each deck also prints the ``delvto`` of every instance, and the
result file keeps its spread and the slope of threshold on ``delvto`` for each point.

Fit
~~~

sigma_vt of each kind is fitted as

.. math::

   \sigma_{V_T}(W, L) = \frac{A}{\sqrt{W L}}
   \left(1 + \frac{a}{L}\right) \left(1 + \frac{b}{W}\right) \left(1 + \frac{c}{W L}\right)

by Gauss-Newton on the log of sigma, with the step halved until the weighted sum of
squares falls. The kit's own geometry factor has this form, so the fit can reproduce it
exactly. A point is weighted by its sample count less one, because the variance of the log
of a sample standard deviation is 1/(2(N-1)). With 200 samples at every point the weights
are equal. sigma_beta is fitted as A_beta/sqrt(WL) with the same weights. A fit with fewer
points than parameters, with points that do not determine all four parameters, or that
does not converge in 100 iterations stops with an error. The kit row below is the
sw_mm_vth0 term of ``models_fet.spice`` written in the same form.

===============  =========  ========  ========  ========  ==========  =============
Kind             A (mV um)  a (um)    b (um)    c (um2)   rms of log  A_beta (% um)
===============  =========  ========  ========  ========  ==========  =============
nfet_01v8, fit   3.404      0.0422    0.1952    0.0715    0.037       0.0377
nfet_01v8, kit   3.209      0.0645    0.2539    0.0561
pfet_01v8, fit   5.953      -0.0115   -0.0068   0.0037    0.054       0.0470
pfet_01v8, kit   5.856      0         0         0
===============  =========  ========  ========  ========  ==========  =============

The rms of the log residual of the threshold fits is close to the 5 % standard error of a
sigma from 200 samples. The table compares the fit with the measured points and with the
kit's formula at the smallest, a typical and a large device.

=========  ===========  ==============  =========  ========
Kind       W/L (um)     measured (mV)   fit (mV)   kit (mV)
=========  ===========  ==============  =========  ========
nfet_01v8  0.42/0.15    55.28           54.35      55.45
nfet_01v8  1/0.15       20.21           19.88      20.41
nfet_01v8  16/1         0.909           0.902      0.871
pfet_01v8  0.42/0.15    23.85           22.81      23.33
pfet_01v8  1/0.15       13.86           14.45      15.12
pfet_01v8  16/1         1.514           1.471      1.464
=========  ===========  ==============  =========  ========

The nfet threshold follows ``delvto`` one for one (slope 0.985 to 1.021 at every point).
The pfet threshold moves by only 0.92 to 0.94 of ``delvto`` at L = 0.15 um and 0.96 to 0.99
at L = 0.3 um, so at L = 0.15 um its sigma is 6 to 8 % below the ``delvto`` sigma of the
same samples. At L = 1 um and longer the slope is 1 within 1.3 %.

Current factor
~~~~~~~~~~~~~~

The kit models no current factor mismatch, since the ``mulu0`` terms of both devices are
commented out. The measured sigma_beta is nevertheless not zero. It runs from 0.001 % to
1.9 % for the nfet (largest at 0.42/0.15) and from 0.001 % to 0.88 % for the pfet, and at
13 of the 16 points of each kind its correlation with the sample's threshold exceeds 0.99
in magnitude. The sign of that correlation depends on the geometry. The three other points
of each kind (3/0.3 and 16/0.3 for both, 1/0.3 for the pfet and 0.42/1 for the nfet) are
where the coupling is weakest, and there sigma_beta is below 0.02 %. The spread is
therefore the threshold draw seen a second time, through the way the model's current at a
fixed overdrive depends on its threshold, and not an independent draw. The A_beta/sqrt(WL)
form does not describe it: the rms of the log residual is 1.2 (nfet) and 1.6 (pfet), a
factor of 3 to 5. sigma_beta must not be added to sigma_vt as an independent term.

Note that the constant-current threshold moves with a change of the current factor, so
this method would see only part of a true current factor mismatch. On the synthetic
moderate-inversion curve of the unit test, a 1 % factor is seen as 0.69 %.

Run time
~~~~~~~~

The figures above come from ``bagrel mismatch --workers 3`` on a machine with 8 cores
shared with other work, where the 32 decks took 93.9 s in all. ``bash .ci/run`` on a clean
clone of commit 9cdc5ac, on 8 otherwise idle cores, gave the same fit from the same seeds
in 50.3 s with 8 workers.

Operating point check
---------------------

``bagrel opcheck NETLIST`` compares the drain current and gm that the tables predict for
every transistor of a sized cell with the ngspice operating point of that cell. At each
corner it runs the op of the cell in its operating point deck, reads the voltage of every
net and the ``id`` and ``gm`` of every device, and looks the device up in the table of its
kind and corner at its own VGS, VDS and VSB. The lookup gives one finger, so the prediction
is multiplied by the device's ``m``. ngspice reports ``id`` and ``gm`` of an instance with
``m=N`` for all N fingers together, so the simulated values are taken as printed.
``tests/test_opcheck.py`` runs a cell of an nfet with ``m=3`` and a pfet with ``m=2``
through the check at tt and requires it to pass. The error of each quantity is
predicted/simulated - 1.

.. code-block:: console

   bagrel opcheck cells/flash4_latch.spice [--bench DECK] [--tables build/tables]
                  [--limits signoff/flash4.limits.toml] [--corner NAME ...]

Without ``--corner`` every corner of the limits file is run, and ``make check`` runs the
latch at all of them. The cold slow table ``ss_cold`` is not a corner of the limits file,
so the check does not run it. Each corner is one ngspice process on one thread in its own
run folder, ``build/opcheck/CELL_CORNER``, which keeps the deck and its log. The command
exits with 0 when every compared device is within tolerance and with 1 otherwise. A check
that cannot run stops with an error that names the file, and exits with 1. This covers a
missing table folder or table, a netlist without ``.subckt``, a device line that cannot be
read, a model other than ``sky130_fd_pr__nfet_01v8``, ``sky130_fd_pr__pfet_01v8`` and
``sky130_fd_pr__res_high_po``, a finger width or length outside the tables, a bench that
lacks one of its required lines, an op that did not run at the corner temperature and a
value that ngspice did not print.

The netlist parser accepts comment lines, one ``.subckt`` with its ``.ends``, and device
lines of the form written by ``bagrel netlist``, continuation lines included. A device line
may carry ``L``, ``W``, ``m``, ``mult``, ``ad``, ``as``, ``pd`` and ``ps``, where ``W`` is
the finger width and ``m`` the number of fingers. A resistor line of
``sky130_fd_pr__res_high_po`` may carry ``W``, ``L`` and ``mult`` and must give ``W`` and
``L``. It is checked but not compared, since the tables hold no resistors, and the command
names it in a line before the rows. Every other line is an error.

Operating point deck
~~~~~~~~~~~~~~~~~~~~

The deck of a cell is ``benches/CELL_op.sp`` unless ``--bench`` names another. It must
contain exactly one ``.lib`` line, one ``.include`` line, one ``.param vdd=`` line and an
instance ``xdut`` of the cell with all of its ports, and no ``.control`` block. For each
corner the command replaces the ``.lib`` line by the corner's model files, with resistors
and capacitors at the corner's own passive corner, points the ``.include`` line at the given netlist and sets ``vdd`` to the corner's
supply. It then appends its own control block, which sets the temperature, runs ``op`` and
prints the voltage of every net and every device's ``id`` and ``gm`` with 12 digits. The
print default of 6 digits leaves steps of 10 uV on nets near the supply, which is too
coarse for the VDS of a device in triode.

``benches/flash4_latch_op.sp`` holds the latch in its track phase. The clock is low, 10 uA
flows into a bias diode of the tail's size (L = 1 um, W = 2 um, 2 fingers), and all four
inputs sit at vdd - 0.6 V (1.2 V at tt). The op has no history, and the cell is symmetric,
so the set-reset memory settles on its metastable point q = qb at every corner (0.81 V at
tt). The memory and the output inverters are compared at that point, which the cell passes
through but does not rest at.

``benches/flash4_preamp_op.sp`` holds the preamplifier at balance. 10 uA flows into its own
bias diode (L = 1 um, W = 2 um, 16 fingers), and both inputs and both reference taps sit at
1.1 V at every corner.

Output
~~~~~~

One row is printed for each device at each corner, then the worst device and its error,
then ``opcheck PASS`` or ``opcheck FAIL`` with the failing device and its error.

==============  ===================================================================
Column          Content
==============  ===================================================================
corner          corner name from the limits file
device          instance name in the netlist
kind            nfet or pfet
W/um, L/um      finger width and length
fingers         ``m`` of the instance
VGS, VDS, VSB   bias in the sense of the device (VSG, VSD and VBS of a pfet), with
                drain and source exchanged where the netlist lists them the other way
id sim, table   drain current of all fingers from ngspice and from the tables
gm sim, table   gm of all fingers from ngspice and from the tables
id err, gm err  predicted/simulated - 1
status          ok, FAIL, floor or FAIL outside
==============  ===================================================================

The worst device is the compared device with the largest error as a share of its
tolerance, and the first of equal ones.

Tolerance
~~~~~~~~~

A device is within tolerance when its drain current differs from ngspice by at most 5% and
its gm by at most 8% of the simulated value.

The tables and the check see the same model at the same corner, temperature and terminal
voltages, so three sources of difference remain. The first is the finger count, which the
check handles as described above. The second is the drain and source areas and perimeters
of the netlist, which the table sweep does not carry. ``bagrel netlist`` writes them as
``ad = as = 0.29 um x W`` and ``pd = ps = 2 (W + 0.29 um)``. The cells of the accuracy study
carry them in the same form, so their effect is part of its errors. The third is the
interpolation between grid nodes.

The two limits come from the errors with W and L on table nodes, over every corner and
every region but low VDS near VTH (see Accuracy). The run of ``benches/table_accuracy.py`` on
commit e08cc72 found at most 4.1% of ``id`` and 7.1% of ``gm``, which set 5% and 8%. The run
on commit f150d40, after the widths were cut to 3 um, drew other devices and found 4.4% and
8.1%: one pfet of 2.9999/0.4999 um at ff in triode (VSG = 1.18 V, VSD = 0.123 V, VBS =
0.34 V) is 8.1% low in ``gm`` and would fail the check. The limits were left at 5% and 8%,
and that device is a known miss. Every size of the latch and the preamplifier is a table
node. A device in triode near threshold with less than 50 mV across it can fail the check,
where the study found errors up to 8.8%. A device sized between table nodes can fail the
check although the lookup did what it should.

Floor
~~~~~

A device whose simulated and predicted drain currents are both below 1 nA is marked floor.
Its row is printed with its errors, but it is not compared, and it is never the worst
device. As soon as either current reaches 1 nA the device is compared, so a table that
predicts current where ngspice finds none, or the other way round, fails.

1 nA is 1e-4 of the 10 uA bias of the latch and 1000 times ngspice's absolute current
tolerance of 1 pA. Below it the latch holds only off devices and devices whose drain and
source sit at the same voltage to within a few microvolts at tt. Their relative errors run
from -5.6% to +2.2e11% at tt and measure nothing that a figure of the cell depends on. Some
of these devices are also outside the tables. The dump switches see VGS = -0.76 V at tt,
and the regeneration nfets a VSB of 1.31 V. A bias outside the tables is clamped onto them
for the prediction. Such a device whose simulated or predicted current reaches 1 nA is
marked FAIL outside and fails the check, since its prediction is not a lookup. A check in
which every device is below the floor fails, because it compared nothing.

The latch
~~~~~~~~~

The results below come from ``.venv/bin/python -m bagrel.cli opcheck
cells/flash4_latch.spice``, run on commit e08cc72 and again on f150d40 with the same
figures. The three corners took 30 s in all.

=======  ========  =====  ================  =================  =================
Corner   Compared  Floor  Worst             Largest id error   Largest gm error
=======  ========  =====  ================  =================  =================
tt       19        17     Xmout_p, gm       Xmout_p -0.73%     Xmout_p -1.18%
ss       23        13     Xmout_p, id       Xmout_p -2.14%     Xmout_p -2.07%
ff       19        17     Xmiso_p, id       Xmiso_p -1.00%     Xmina_p -1.57%
=======  ========  =====  ================  =================  =================

The check passes at every corner, and every compared device is within 2.14% of ``id`` and
2.07% of ``gm``. The lower nfets of the memory (Xmsr_nq1 and Xmsr_nb1) are on with VGS =
1.73 V at tt and carry the 7.3 uA of the metastable memory at a VDS of 6 mV, where the
tables step VDS by 10 mV. Their current is 0.33% low at tt and ss and 0.12% low at ff. At
ss the delay inverter (Xmdly_p and Xmdly_n) and the memory pfets held off by the
regeneration nodes (Xmsr_pq1 and Xmsr_pb1) leak between 1.4 and 5.4 nA and are compared as
well. The rows at tt:

.. csv-table::
   :header: "Device", "Kind", "W (um)", "L (um)", "Fingers", "VGS (V)", "VDS (V)", "VSB (V)", "id sim (A)", "id table (A)", "id error", "gm sim (S)", "gm table (S)", "gm error", "Status"

   Xmtail, nfet, 2, 1, 2, 0.721, 0.469, 0.000, 9.710e-06, 9.686e-06, -0.25%, 1.220e-04, 1.216e-04, -0.26%, ok
   Xmina_p, nfet, 2, 0.5, 2, 0.731, 0.295, 0.469, 2.427e-06, 2.415e-06, -0.53%, 4.983e-05, 4.930e-05, -1.08%, ok
   Xmina_n, nfet, 2, 0.5, 2, 0.731, 0.295, 0.469, 2.427e-06, 2.415e-06, -0.53%, 4.983e-05, 4.930e-05, -1.08%, ok
   Xminb_p, nfet, 2, 0.5, 2, 0.731, 0.295, 0.469, 2.427e-06, 2.415e-06, -0.53%, 4.983e-05, 4.930e-05, -1.08%, ok
   Xminb_n, nfet, 2, 0.5, 2, 0.731, 0.295, 0.469, 2.427e-06, 2.415e-06, -0.53%, 4.983e-05, 4.930e-05, -1.08%, ok
   Xmiso_p, nfet, 0.42, 1, 1, 1.036, 0.962, 0.764, 4.855e-06, 4.829e-06, -0.54%, 2.889e-05, 2.881e-05, -0.30%, ok
   Xmiso_n, nfet, 0.42, 1, 1, 1.036, 0.962, 0.764, 4.855e-06, 4.829e-06, -0.54%, 2.889e-05, 2.881e-05, -0.30%, ok
   Xmdump_p, nfet, 0.42, 1, 1, -0.764, 1.036, 0.764, 1.616e-25, 3.534e-16, +2.2e+11%, 4.548e-24, 9.946e-15, +2.2e+11%, floor
   Xmdump_n, nfet, 0.42, 1, 1, -0.764, 1.036, 0.764, 1.616e-25, 3.534e-16, +2.2e+11%, 4.548e-24, 9.946e-15, +2.2e+11%, floor
   Xmload_p, pfet, 0.42, 0.3, 1, 1.800, 0.074, 0.000, 4.855e-06, 4.854e-06, -0.02%, 4.202e-06, 4.202e-06, +0.01%, ok
   Xmload_n, pfet, 0.42, 0.3, 1, 1.800, 0.074, 0.000, 4.855e-06, 4.854e-06, -0.02%, 4.202e-06, 4.202e-06, +0.01%, ok
   Xmreg_np, nfet, 2, 0.3, 1, 0.414, 0.414, 1.312, 4.238e-12, 1.785e-11, +321.08%, 1.271e-10, 5.259e-10, +313.61%, floor
   Xmreg_nn, nfet, 2, 0.3, 1, 0.414, 0.414, 1.312, 4.238e-12, 1.785e-11, +321.08%, 1.271e-10, 5.259e-10, +313.61%, floor
   Xmreg_pp, pfet, 1, 0.15, 1, 0.000, 0.000, 0.074, 3.833e-19, 3.632e-19, -5.24%, 1.007e-17, 9.503e-18, -5.62%, floor
   Xmreg_pn, pfet, 1, 0.15, 1, 0.000, 0.000, 0.074, 3.833e-19, 3.632e-19, -5.24%, 1.007e-17, 9.503e-18, -5.62%, floor
   Xmhead_p, pfet, 2, 0.15, 1, 0.000, 0.074, 0.000, 2.387e-12, 2.386e-12, -0.05%, 6.174e-11, 6.170e-11, -0.05%, floor
   Xmhead_n, pfet, 2, 0.15, 1, 0.000, 0.074, 0.000, 2.387e-12, 2.386e-12, -0.05%, 6.174e-11, 6.170e-11, -0.05%, floor
   Xmreset_p, pfet, 1, 0.15, 1, 1.726, 0.000, 0.074, 2.610e-12, 2.597e-12, -0.51%, 2.018e-12, 2.023e-12, +0.28%, floor
   Xmreset_n, pfet, 1, 0.15, 1, 1.726, 0.000, 0.074, 2.610e-12, 2.597e-12, -0.51%, 2.018e-12, 2.023e-12, +0.28%, floor
   Xmfoot, nfet, 1, 0.15, 4, 0.000, 1.312, 0.000, 5.950e-13, 5.937e-13, -0.20%, 1.532e-11, 1.529e-11, -0.20%, floor
   Xmsr_pq1, pfet, 0.42, 0.15, 1, 0.074, 0.991, 0.000, 3.305e-11, 3.303e-11, -0.06%, 7.395e-10, 7.389e-10, -0.07%, floor
   Xmsr_pq2, pfet, 0.42, 0.15, 1, 0.991, 0.991, 0.000, 7.307e-06, 7.298e-06, -0.12%, 4.369e-05, 4.365e-05, -0.10%, ok
   Xmsr_nq1, nfet, 1, 0.15, 1, 1.726, 0.006, 0.000, 7.308e-06, 7.284e-06, -0.33%, 5.380e-06, 5.383e-06, +0.06%, ok
   Xmsr_nq2, nfet, 0.64, 0.15, 1, 0.803, 0.803, 0.006, 7.308e-06, 7.299e-06, -0.12%, 8.994e-05, 8.976e-05, -0.20%, ok
   Xmsr_pb1, pfet, 0.42, 0.15, 1, 0.074, 0.991, 0.000, 3.305e-11, 3.303e-11, -0.06%, 7.395e-10, 7.389e-10, -0.07%, floor
   Xmsr_pb2, pfet, 0.42, 0.15, 1, 0.991, 0.991, 0.000, 7.307e-06, 7.298e-06, -0.12%, 4.369e-05, 4.365e-05, -0.10%, ok
   Xmsr_nb1, nfet, 1, 0.15, 1, 1.726, 0.006, 0.000, 7.308e-06, 7.284e-06, -0.33%, 5.380e-06, 5.383e-06, +0.06%, ok
   Xmsr_nb2, nfet, 0.64, 0.15, 1, 0.803, 0.803, 0.006, 7.308e-06, 7.299e-06, -0.12%, 8.994e-05, 8.976e-05, -0.20%, ok
   Xmout_p, pfet, 2, 0.15, 1, 0.991, 0.224, 0.000, 1.899e-05, 1.885e-05, -0.73%, 1.226e-04, 1.212e-04, -1.18%, ok
   Xmout_n, nfet, 1, 0.15, 1, 0.809, 1.576, 0.000, 1.899e-05, 1.891e-05, -0.38%, 2.127e-04, 2.118e-04, -0.39%, ok
   Xmdum_p, pfet, 2, 0.15, 1, 0.991, 0.224, 0.000, 1.899e-05, 1.885e-05, -0.73%, 1.226e-04, 1.212e-04, -1.18%, ok
   Xmdum_n, nfet, 1, 0.15, 1, 0.809, 1.576, 0.000, 1.899e-05, 1.891e-05, -0.38%, 2.127e-04, 2.118e-04, -0.39%, ok
   Xmclk_p, pfet, 0.42, 0.5, 1, 1.800, 0.000, 0.000, 1.869e-12, 1.858e-12, -0.58%, 1.783e-12, 1.786e-12, +0.12%, floor
   Xmclk_n, nfet, 0.5, 0.15, 1, 0.000, 1.800, 0.000, 6.804e-14, 6.804e-14, +0.00%, 1.789e-12, 1.789e-12, -0.00%, floor
   Xmdly_p, pfet, 1, 0.15, 1, 0.000, 1.800, 0.000, 3.168e-10, 3.168e-10, -0.00%, 5.730e-09, 5.730e-09, -0.00%, floor
   Xmdly_n, nfet, 0.42, 0.5, 1, 1.800, 0.000, 0.000, 3.199e-10, 3.181e-10, -0.58%, 2.083e-10, 2.085e-10, +0.11%, floor

The preamplifier
~~~~~~~~~~~~~~~~

The results below come from ``.venv/bin/python -m bagrel.cli opcheck
cells/flash4_preamp.spice``, run on commit e08cc72. The three corners took 33 s in all. The
two load resistors (Xrload_p and Xrload_n) are listed as not compared.

=======  ========  ==============  ================
Corner   Compared  Worst           Error
=======  ========  ==============  ================
tt       6         Xma_in, gm      -2.12%
ss       6         Xmb_in, gm      -1.46%
ff       6         Xma_in, gm      -2.06%
=======  ========  ==============  ================

The check passes at every corner. The four input devices (Xma_in, Xma_ref, Xmb_in and
Xmb_ref) share one bias and print the same errors, and the tails are within 0.23% of ``id``
and 0.34% of ``gm``. No device is below the floor.

Plots
-----

``make figures`` draws the tables and the mismatch fit into ``doc/figures`` with matplotlib,
which only that target installs.

.. list-table::
   :header-rows: 1

   * - Figure
     - Shows
   * - ``gmid_nfet.png``, ``gmid_pfet.png``
     - gm/ID against ID/W, and gm/gds against gm/ID, at tt, ss and ff for L of 0.15, 0.5,
       1 and 4 um, W = 1 um, \|VDS\| = 0.9 V
   * - ``mismatch.png``
     - measured threshold sigma against 1/sqrt(WL) with the fitted sigma(W, L)
