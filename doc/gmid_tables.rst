.. ----------------------------------------------------------------------------
.. gmid_tables.rst: gm/ID tables of the lv devices
.. ----------------------------------------------------------------------------

==============================
gm/ID tables of the lv devices
==============================

1. Design
=========

Every sizing step reads the small-signal and charge figures of ``sg13_lv_nmos``
and ``sg13_lv_pmos`` from tables instead of guessing them. ``llascasizer
tables`` runs one ngspice deck for each table. The deck loads one process
section of ``cornerMOSlv`` once, places one single-finger device of every L and
finger width of the grid for each kind, and sweeps VGS and VDS with a nested
DC sweep at each VSB. The operating-point values of each PSP instance are
saved to binary raw files and collected into build/tables/NAME.npz. Tables are
built by ``make`` and are never committed.

Each table is made at the temperature of the sign-off corner of its process,
as listed below. The ss process has a second table, ss_cold, at −20 °C,
because the sizer judges the VDS − VDSsat margin of the amplifier devices at
ss, ff and ss −20 °C (Design review of the SCA channel, section 1, R1).

.. table::

   ========  ===========  ===========
   table     section      temperature
   ========  ===========  ===========
   tt        ``mos_tt``   27 °C
   ss        ``mos_ss``   85 °C
   ff        ``mos_ff``   −20 °C
   sf        ``mos_sf``   27 °C
   fs        ``mos_fs``   27 °C
   ss_cold   ``mos_ss``   −20 °C
   ========  ===========  ===========

A table file (format 3) records its grid, its name, process and temperature,
and the kit it was made with. A load refuses a file whose name, process or
temperature is not that of the asked table, so the ss table copied to
ss_cold.npz is refused. A file of an older format, which lacks the body
transconductance and the drain transcapacitance of format 3 (format 2) or the
process and vdss as well (format 1), is refused with a request to rebuild the
tables. The kit is named by the
heading of its CHANGELOG.md and the SHA-256 digests of cornerMOSlv.lib,
sg13g2_moslv_mod.lib, sg13g2_moslv_parm.lib and psp103.osdi. A lookup given
the kit refuses a table made with other model files.

2. Grid
=======

The grid axes are listed below. Voltages are magnitudes with the source as
reference, so the pmos gate and drain are swept below its source and its well
is raised above it by VSB. Finger width is an axis of its own, because PSP
gives a narrow finger less current per width than a wide one.

.. table::

   ============  =====================================================  ======
   axis          points                                                 count
   ============  =====================================================  ======
   L             0.13, 0.15, 0.18, 0.22, 0.26, 0.38, 0.55, 0.8, 1.2,    10
                 2.0 um
   finger width  0.3, 0.5, 0.8, 1.3, 2.2, 3.6, 6.0, 10 um                8
   VSB           0 V to 1.2 V in 0.2 V steps                            7
   VDS           0 V to 37.5 mV in 12.5 mV steps, then 50 mV to 1.2 V   28
                 in 50 mV steps
   VGS           0 V to 1.2 V in 25 mV steps                            49
   ============  =====================================================  ======

VDS is swept finely below 50 mV, because the output conductance of a device
near threshold falls by a factor of about seven over the first two thermal
voltages.

3. Stored quantities
====================

Every quantity is stored as float32 over the five axes of the grid, and all
but vdss are stored per um of gate width. The table lists them.

.. table::

   ========  ==============================================================
   quantity  meaning
   ========  ==============================================================
   id        drain current
   gm        transconductance
   gds       output conductance
   gmb       body transconductance
   cgg       gate capacitance, intrinsic plus both overlaps
   cgd       gate-drain capacitance, intrinsic plus the drain overlap
   cdd       drain capacitance, intrinsic plus overlap and drain junction
   cdg       drain charge against the gate, −dQd/dVg, intrinsic plus the
             drain overlap
   qch       channel charge that flows into drain and source as the gate
             rises from 0 V, the integral of cdg + csg over VGS
   sid       thermal drain noise current density (A²/Hz)
   sfl       flicker drain noise current density at 1 Hz (A²/Hz)
   vdss      drain saturation voltage (V), PSP's ``vdss``
   ========  ==============================================================

The PSP operating-point values cgg, cgd and cdd are intrinsic only, so the
overlaps (cgsol, cgdol) and the drain junction (cjd) are added to them. PSP's
own unity-gain frequency ``fug`` equals gm / (2π cgg) with this cgg. In
saturation cdg is far larger than cgd, because the channel charge moves to the
drain with VGS while the gate hardly sees the drain (a third of cgg in the
2 um mirror of ``write_amp``), and the small-signal model of the amplifiers
uses the difference as a transcapacitance (doc/write_path.rst section 8).

vdss is a voltage of the device and does not scale with width. PSP's ``vsat``
output is VDS − vdss, so the saturation margin of a device is its VDS less the
looked-up vdss.

The overlap of a multi-finger device is less than the finger count times that
of one finger, because PSP adds a part of one finger's width only once. The
kit's drain area also follows the finger count. Neither depends on L. The
table therefore also holds the gate overlap, the drain overlap, the drain
junction and the overlap charge of one finger and of two fingers at
L = 0.13 um, over finger width, VSB, VDS and VGS.

4. Lookups
==========

``Table.lookup(kind, w_um, l_um, vgs, vds, vsb, fingers)`` returns the
quantities of a whole device of total width ``w_um`` built from ``fingers``
equal fingers. It reads the table at finger width ``w_um / fingers`` and
scales every quantity except vdss by ``w_um``. The result also gives gm/ID,
gm/gds, fT = gm / (2π Cgg), the overlap charge ``qov`` and each value per um.
Asking for vdss per um stops with a message. A ratio whose denominator is
zero stops with a message instead of returning infinity.

The lookup is a cubic through the four nearest grid points of every axis, on
log L and log finger width. The values are interpolated in log space wherever
all 1024 stencil values are positive, because currents and conductances
change by decades in weak inversion and with VSB. Where the stencil holds a
zero, as the channel charge does at VGS = 0, the cubic runs on the values
themselves. Drain current and gm vanish at VDS = 0, so the first VDS interval
is a straight line between the two planes and no cubic spans VDS = 0.

A request outside the grid stops with a message that names the axis and the
grid's range. Nothing is extrapolated.

The finger count enters through the two-finger arrays. The overlaps per um
follow a + b / fingers, which the one-finger and two-finger values fix. The
drain junction per um is the two-finger value for an even count, and
(jd1 + (n − 1) jd2) / n for an odd count n, as the kit's drain area gives.

5. Accuracy
===========

5.1 Prediction of untabulated devices
-------------------------------------

The prediction test (``llascasizer prediction``, also run by pytest) places
26 devices of two to four fingers whose L, finger width, VSB, VDS and VGS all
lie between grid points, spread over the six tables. Each is compared with a
fresh ngspice operating point of the same device, and gm, gds, fT and vdss
must lie within 10 %. A device that misses must be listed in signoff/pending
as ``llascasizer:gmid_prediction:DEVICE``, and a listed device that no longer
misses fails the test as well. The largest errors of the run of 2026-12-20
are given below.

.. table::

   =======  ========  ========  ========  ==================
   figure   largest   device    limit     misses
   =======  ========  ========  ========  ==================
   gm       +1.58 %   tt_n3     10 %      none
   gds      +1.50 %   ff_n2     10 %      none
   fT       +1.58 %   tt_n3     10 %      none
   vdss     −0.09 %   fs_n2     10 %      none
   =======  ========  ========  ========  ==================

Device tt_n3 (L = 0.165 um, VDS = 75 mV, VGS = 0.9625 V) is the short switch
in triode, where gm changes fastest with L. A random draw of 100 devices a
corner is a score and not a gate. It is made by ``llascasizer prediction
--draw 100 --seed 1 --corner C`` with L, finger width, one to four fingers,
VGS from 0.25 V, VDS from 5 mV and VSB all drawn over the grid. In the run of
2026-12-19, which compared gm, gds and fT at the five tables of that day, all
500 devices lay within 10 %. The largest error was in gds, +6.8 % at fs and
+1.9 % at ss.

5.2 Hand calculations and second simulations
--------------------------------------------

Each stored quantity is compared at one point with a hand calculation or a
second simulation in tests/test_gmid_checks.py. The figures below are from
the runs of 2026-12-19 at tt, except those of vdss, which are from the run of
2026-12-20 at ss_cold. The pmos rows of the operating-point and charge
checks test the sign handling of the pmos sweep.

.. table::

   ===========  =============================================  ==========  ==========  =========
   quantity     compared with                                  lookup      other       tolerance
   ===========  =============================================  ==========  ==========  =========
   fT           gm / (2π Cgg) by hand from one operating       6.504 GHz   6.502 GHz   3 %
                point, nmos 2 x 1 um, L = 0.5 um,
                VGS = VDS = 0.6 V
   gm/ID        1 / (n UT) in weak inversion with n from 1.1   30.8 /V     n = 1.26    bounds
                to 1.6, nmos L = 1 um, VGS = 0.15 V
   sid          4 k T gds of the channel at VDS = 0            1.018 x     by hand     5 %
   op values    one fresh operating point of a three-finger    −0.10 % to  op          5 %
                device of each kind, L = 0.3 um, VSB = 0.3 V   +0.62 %
   qch + qov    transient gate ramp of 1.2 V with drain and    11.71 fC    11.72 fC    3 %
                source held at 0 V, charge through the two     10.60 fC    10.60 fC
                sources, nmos and pmos
   sid + sfl/f  ``.noise`` through a noiseless 1 Ω resistor,   −0.13 %,    .noise      5 %
                at 100 MHz and 1 kHz                           +0.01 %
   vdss         one fresh operating point of each of the four  +0.000 %    op          10 %
                ss_cold devices of section 5.1, ss_cold_n1     to
                and ss_cold_p2 below PSP's vth, the other two  +0.009 %
                more than 0.1 V above it
   ===========  =============================================  ==========  ==========  =========

The operating-point row covers id, gm, gds, gmb, cgg, cgd, cdd, cdg and sid. The three-finger device also exercises the odd-count junction rule of section
4, because cdd there holds the kit's drain area of three fingers.

5.3 Planted fault
-----------------

tests/faults/gmid_swapped.patch makes the table loader read the nmos arrays
for the pmos and the other way round. Sign-off applies it to a copy of the
project as the ``[[fault]]`` entry ``gmid_swapped``, whose command is the
prediction test, and the test must fail. In the run of 2026-12-20 every one
of the 26 devices missed under the patch.

6. Curves at tt
===============

The figure shows gm/ID against current density, and fT and gm/gds against
gm/ID, for both kinds at tt, VDS = 0.6 V, VSB = 0 V and a finger width of
2.2 um. It is doc/figures/gmid_tt.png, generated by ``make figures``
(``llascasizer plot``) from build/tables/tt.npz.

.. figure:: figures/gmid_tt.png
   :width: 100 %

   gm/ID curves at tt, nmos solid and pmos dashed.

In the tt table of 2026-12-19 the nmos reaches a peak fT of 67 GHz at
L = 0.13 um and the pmos 33 GHz.
Weak-inversion gm/ID lies between 26.5 /V and 31.9 /V. Note that gm/gds of
the nmos stays between 20 and 50 even at L = 2 um, while the pmos reaches
several hundred. Gain stages that need more must use pmos or cascodes.

7. Cost
=======

The six tables were built on 2026-12-20 at commit 8db1759 with
``llascasizer tables --jobs 2`` on an AMD EPYC machine, one ngspice thread a
run. The ss_cold table was also built alone, as one ngspice run timed with
``time llascasizer tables --corner ss_cold``, on 2026-12-20 at commit 03e2e9a.
The table lists the result.

.. table::

   =======================================  ===============
   figure                                   value
   =======================================  ===============
   devices a table                          176 (160 one-finger, 16 two-finger)
   ngspice run a table                      56.5 s to 62.7 s
   ss_cold alone, wall time                 57.7 s (56.1 s in ngspice)
   wall time of six tables on 2 cores       185 s
   processor time, all tables               358 s
   size of one table                        66.4 MB
   size of six tables                       398 MB
   =======================================  ===============

The tables are part of ``make`` and so of every CI run. Their 3.1 minutes on
2 cores come out of the 8 minutes that architecture section 4.5 gives to
pytest, the own checks and the builds of both variants. The five tables of
2026-12-19, without vdss, had taken 155 s.

8. Running
==========

The tables are rebuilt by ``make`` whenever tables.py, decks.py or kit.py
changes.

.. code-block:: sh

   llascasizer tables                         # all six tables, two at a time
   llascasizer tables --corner ss_cold        # one table
   llascasizer prediction                     # the 26 test devices
   llascasizer prediction --draw 100 --seed 1 --corner ff
   make figures                               # doc/figures/gmid_tt.png

Each table runs in build/tables/run_NAME/, which keeps the deck and its
log. The raw files are deleted once the table is written.
