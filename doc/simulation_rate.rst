.. ----------------------------------------------------------------------------
.. simulation_rate.rst: transient cost of an extracted cell row
.. ----------------------------------------------------------------------------

==========================================
Simulation rate of an extracted cell row
==========================================

1. Design
=========

The rate is measured on a row of 16 ``sca_cell`` instances taken from the
Magic-extracted netlist that sign-off simulates, wiring capacitance included.
The cells share the write bus, the return bus, the read output bus and the
bottom read bus. The column drivers, the amplifiers and the follower do not
exist yet, so the buses and every gate are driven by the bench's own sources.
The table lists them.

.. table::

   ==========  ==================================================================
   net         driven by
   ==========  ==================================================================
   WB          PWL source through 100 Ω, one level a write period (0.10 V,
               0.60 V, 0.225 V, 0.475 V, then the same mirrored about 0.35 V)
   RET         0.30 V through 100 Ω
   RB          VCMR (0.40 V) through 100 Ω
   RO          1 pF to VSS, pulled to VCMR through 100 Ω while RST is high
   P1, P1B     pulse sources of each cell, high from 2 ns to 26 ns of its period
   P2          pulse source of each cell, high from 2 ns to 25 ns of its period
   P3, P3B     pulse sources of each cell, high from 52 ns to 200 ns of its read
   P4          tied to P3
   ==========  ==================================================================

Each write period is 25 ns and each cell tracks for 23 ns. The first 400 ns
write all 16 cells once. Four read periods of 200 ns follow (RST high 0 ns to
50 ns, RSEL high 52 ns to 200 ns), in which cells 0 to 3 are read while the
write ring continues through cells 4 to 15. A cell that is written again
300 ns later steps across the 0.5 V range from the level it holds.

The deck (benches/rate/row.sp) runs at tt, 27 °C, with ``mos_tt`` and
``cap_typ``, the options of the PDK's ``.spiceinit`` and no option of its
own. The transient is ``.tran 5n 1.2u 0 1n`` (print step 5 ns, TMAX 1 ns).

2. Measured rate
================

The figures below come from one run of ``benches/rate/run`` on 2026-12-19,
on an Intel(R) Xeon(R) Processor @ 2.00GHz, one ngspice thread for each
variant, with the two variants running at the same time. The run time is
the transient analysis time that ngspice reports with ``rusage``.

.. table::

   =====================================  ==========  ==========
   figure                                 cs1p0       cs0p5
   =====================================  ==========  ==========
   simulated time                         1.2 us      1.2 us
   TMAX                                   1 ns        1 ns
   print step                             5 ns        5 ns
   accepted time points                   2968        2947
   rejected time points                   28          14
   transient analysis time                18.70 s     14.25 s
   of which device load                   16.59 s     12.50 s
   seconds per simulated us               15.59       11.87
   ngspice process, wall clock            19.84 s     15.04 s
   MOS instances, extracted (PSP)         208         160
   MOS in the schematic                   96          96
   cap_cmim units                         128         64
   =====================================  ==========  ==========

About 88 % of the transient time is spent evaluating the devices. The
cs0p5 row has 0.77 times the MOS instances of the cs1p0 row and took
0.76 times as long at nearly the same number of time points, so the cost
grows with the extracted device count. The extractor writes every finger as
an instance of its own, which is why the row holds more MOS instances than
the schematic. The row takes about 2500 points a simulated microsecond,
against the 1000 that TMAX alone sets, because every gate edge is a
breakpoint.

Three runs of the cs1p0 deck made while it was written took 22.6 s to
25.1 s on the same machine, so a single run can differ by about a third.

The figures above are of the hand sizes. With the sizes of
``llascasizer size`` (doc/switch_sizing.rst) every switch device has 2 or 3
fingers, and the row of either variant extracts to 224 MOS instances. The
``.ci/run`` of section 6 on 2026-12-20 (commit f254588) measured 8.79 s per
simulated us for cs1p0 and 8.69 s for cs0p5 with 2962 and 2961 time points,
against 9.48 s and 6.16 s for the hand sizes in the run of 2026-12-19 on the
same machine. The run of commit 4c46c02 measured 10.62 s and 11.00 s for the
same row, so runs on this machine differ by about a fifth. The
row deck now sets a nodeset on every plate and on the read output bus,
because with the new sizes the gmin steps of the cs1p0 operating point
failed and only source stepping found it.

3. Bench checks
===============

The bench checks that it wrote and read the cells. Just before S2 opens,
the voltage across Cs (SIG minus REF) must equal the written level minus
VRET within 1 mV. Cells 0 and 1 are first writes, cell 4 is rewritten from
0.60 V to 0.10 V and cell 8 from 0.10 V to 0.60 V while cell 0 is read.
During the read of cell 0, REF must sit within 5 mV of VCMR, which fails
when S4 does not close, because REF then stays near VRET. The table gives
the values of the run in section 2.

.. table::

   ===================  ================  ==============  ==============
   check                expected          error, cs1p0    error, cs0p5
   ===================  ================  ==============  ==============
   cell 0 at 24.9 ns    -0.200 V          -0.0007 mV      -0.0012 mV
   cell 1 at 49.9 ns    0.300 V           0.0021 mV       0.0000 mV
   cell 4 at 424.9 ns   -0.200 V          0.0016 mV       -0.0006 mV
   cell 8 at 524.9 ns   0.300 V           -0.0003 mV      0.0012 mV
   REF of cell 0        0.400 V           0.0019 mV       0.0003 mV
   ===================  ================  ==============  ==============

4. Budgets at the measured rate
===============================

The budgets of the channel are restated below as simulated time times the
measured rate. A read is taken as 152 ns (a 50 ns reset, 2 ns to RSEL and
the 100 ns that the read row uses), and every 1 us reference is a quiet run
of its own. The sign-off time of one variant adds up the transients at
three corners of write, read, inl, pattern and noise, 30 pedestal samples
and one rerun of the inl, write and read benches for the faults, spread
over 2 cores. DRC, LVS and extraction are not included.

.. table::

   ====================================  ==================================  =========  =========  =========  =========  ========
   item                                  simulated time                      row        row        channel    channel    budget
                                                                             cs1p0      cs0p5      cs1p0      cs0p5
                                                                                                   estimate   estimate
   ====================================  ==================================  =========  =========  =========  =========  ========
   pedestal sample                       16 × 25 ns + 16 × 152 ns = 2.83 us  44 s       34 s       156 s      119 s      30 s
   short-form inl or pattern bench       2.83 us                             44 s       34 s       156 s      119 s      60 s
   short-form write bench                8 × 25 ns + 2 × 1 us = 2.20 us      34 s       26 s       121 s      92 s       60 s
   short-form read bench                 50 ns + 2 × 152 ns + 2 × 1 us       37 s       28 s       130 s      99 s       60 s
                                         = 2.35 us
   noise bench                           16 × 25 ns + 64 × 152 ns = 10.1 us  158 s      120 s      559 s      426 s      150 s
   one ``signoff run`` on 2 cores        153 us                              19.9 min   15.2 min   70.6 min   53.7 min   20 min
   pytest on 2 cores                     no transient of the row             n/a        n/a        n/a        n/a        8 min
   ====================================  ==================================  =========  =========  =========  =========  ========

The whole ``.ci/run`` holds both sign-off runs and pytest. On 2 cores that is
43.1 min at the row rate and about 132 min by the channel estimate, against
a budget of 50 min.

At the rate of the bare row, a pedestal sample and the noise bench already
exceed their budgets, and one sign-off run of cs1p0 uses its whole 20 min
before DRC, LVS and extraction.
The budget does not close, and it stays open in signoff/pending. The cost
follows the count of extracted instances rather than the drawn width, so
the finger counts of the switches are one lever, because a cell drawn with
single-finger switches would extract to 6 MOS instances instead of 13.

The row does not contain the column drivers, the amplifiers or the
follower. The full channel has about 340 PSP devices against the 96 MOS of
this row's schematic, and the channel columns above scale the row rate by
that ratio (3.54). They are an estimate by device count only. They leave
out the extra time points that the amplifiers' own settling will add and
the finger count of the new devices. The rate must be measured again once
the column drivers exist, and this table updated with that run.

5. Running the bench
====================

The bench is run from the top of the repository with ``PDK_ROOT`` set:

.. code-block:: sh

   benches/rate/run              # every variant of specs/
   benches/rate/run cs0p5        # one variant

For each variant the runner renders the netlist and the layout, extracts
``sca_cell`` with ``signoff extract`` into build/rate/VARIANT/, copies the
deck and the PDK's ``.spiceinit`` beside it and runs ``ngspice -b`` with one
thread, two variants at a time at most. ``PYTHON`` selects the interpreter
that renders the cell (``python3`` by default). The figures are printed as
``name = value`` lines and written to build/rate/figures.txt. The runner
exits non-zero when ngspice exits non-zero, when the log holds an error line
or a failed measure, when a figure is missing or not a number, or when a
check of section 3 is outside its limit.

6. Measured CI time
===================

The whole ``.ci/run`` is run on a fresh clone, pinned to 2 cores with
``taskset -c 0,1``, with an empty HOME and ``CI=true``, on an AMD EPYC, not
the machine of section 2. The table lists the parts of five runs: one of
commit 172cd50 on 2026-12-19, and four on 2026-12-20, of commits f254588 and
4c46c02, which add the switch sizing of both variants and ``llascasizer
switchcheck``, and of commits 246b7e3 and d3c9d51, which add the sixth gm/ID
table, the sizing of ``write_amp`` and ``ret_buf``, ``llascasizer
writecheck``, and the write and loop-gain benches at three corners in both
``signoff run``. Commit d3c9d51 runs ``make -j2 check``, so the two variants
are sized at the same time.

.. table::

   ================================  ==========  ==========  ==========  ==========  ==========
   part                              172cd50     f254588     4c46c02     246b7e3     d3c9d51
   ================================  ==========  ==========  ==========  ==========  ==========
   gm/ID tables, two at a time       156.5 s     128.5 s     143.6 s     137.1 s     122.4 s
   everything else                   108 s       182 s       215 s       346 s       303 s
   whole ``.ci/run``                 4 min 25 s  5 min 11 s  5 min 59 s  8 min 3 s   7 min 5 s
   ================================  ==========  ==========  ==========  ==========  ==========

The tables are five corners in the first three runs and six in the last two.
Sizing one variant takes 60 s to 72 s, most of it in the operating points of
the two amplifiers.

The settling model of the write path and its comparison with the write bench
(doc/write_path.rst section 8) were added next. Three runs of 2026-12-20, of
commits 5731b98, fa68ad9 and 62c7341, took 16 min 56 s, 16 min 10 s and
17 min 3 s, with 1083, 1095 and 1095 tests. The table lists the parts of the
run of commit 62c7341.

.. table::

   ==============================================================  ==========
   part                                                            62c7341
   ==============================================================  ==========
   gm/ID tables, two at a time                                      201.9 s
   sizing of cs1p0 and cs0p5 at the same time                      152.6 s
   sizing of the four case designs of the comparison, two at a      153.1 s and
   time                                                            138.9 s
   pytest                                                           68.8 s
   settling runs of ``llascasizer writecheck``, two at a time       97.4 s
   whole ``.ci/run``                                                17 min 3 s
   ==============================================================  ==========

Sizing one variant now takes 131 s to 153 s on a shared core, of which the
settling model at three corners takes about half, most of it in its
large-signal runs. From commit 609a1b6 on, the rate of those runs is computed
without its Jacobian, and one corner of cs1p0 took 22.5 s on an idle core (a
hand run of ``settling.predict``). The search of the next step sizes many
designs a variant, so it needs the model faster still.

The write amplifier's search (doc/write_path.rst section 2) came next. The run
of commit 8d3892f on 2026-12-20 took 19 min 38 s with 1137 tests. The table
lists its parts.

.. table::

   ==============================================================  ==========
   part                                                            8d3892f
   ==============================================================  ==========
   gm/ID tables, two at a time                                      156.2 s
   sizing of cs1p0 and cs0p5 at the same time                      518.3 s
   sizing of the two rejected designs (candidate A alone)          231.2 s
   pytest                                                           53.3 s
   settling runs of ``llascasizer writecheck``, two at a time       59.4 s
   whole ``.ci/run``                                                19 min 38 s
   ==============================================================  ==========

Sizing one variant now takes 489 s to 518 s, most of it in the search
(section 7).

The return-bus follower's search (doc/write_path.rst section 9) came next.
The run of commit 125342d on 2026-12-20 took 29 min 38 s with 1341 tests,
both ``signoff run`` ending SIGNOFF OPEN with only listed items. The table
lists its parts. The tables ran while other jobs shared the machine, so they
took longer than before.

.. table::

   ==============================================================  ==========
   part                                                            125342d
   ==============================================================  ==========
   gm/ID tables, two at a time                                      276.2 s
   sizing of cs1p0 and cs0p5 at the same time                      610.6 s
   sizing of the two rejected designs (candidate A alone)          529.6 s
   pytest                                                           89.3 s
   settling runs of ``llascasizer writecheck``, two at a time       46.6 s
   whole ``.ci/run``                                                29 min 38 s
   ==============================================================  ==========

Sizing one variant now takes 575 s to 611 s, of which the follower's search
takes 107 s and 129 s.

The runs hold the builds, pytest (393, 659, 667, 900 and 900 tests), the hand
and review decks, the rate bench and both ``signoff run``, of ``sca_cell``
alone in the first three runs. The rate
bench of the first run measured 9.48 s per simulated us for cs1p0 and
6.16 s for cs0p5 with the hand sizes, and that of the second 8.79 s and
8.69 s with the sizes of the tool, the two variants sharing the 2 cores.
These are lower than the figures of section 2, which were made on the other
machine.

The budgets of section 4 were set before architecture section 4.5 was
revised. The revised budget gives one sign-off run of a variant 29 min on
2 cores, pytest with the own checks and both builds 8 min, and the whole
``.ci/run`` 60 min. The six gm/ID tables take 2.0 min to 2.3 min of those 8 min. Section 4
is restated once the rate of the channel with its column drivers has been
measured (order of work step 5).

7. Run time of the sizer
========================

``llascasizer size`` runs on one thread. With the search of the write
amplifier it sized cs1p0 in 489 s and cs0p5 in 495 s in the ``make`` run of
2026-12-20 at commit f3225e4, four sizings sharing four cores. A run of cs1p0
alone pinned to 2 cores with ``taskset -c 6,7`` took 480 s, 8 min 2 s of wall time (commit
8d3892f). The goal of the write amplifier's search is 2 minutes a variant,
so it stands in signoff/pending (``llascasizer:search:run_time``).

The table gives the search of each candidate in the run of cs1p0: the designs
judged, the time, and the time a design.

.. table::

   =========  =======  ========  ==========
   candidate  designs  time (s)  a design
   =========  =======  ========  ==========
   A          1479     167       113 ms
   B          1549     142       92 ms
   C          1287     70        54 ms
   =========  =======  ========  ==========

A design costs eight operating points (tt, ss, ff and ss at −20 °C at both
ends of the range), six loop-gain sweeps and six step screens, and the cost
grows with the devices of the candidate (29 in A and B, 13 in C). The rest
of the sizing, about 110 s, is the switch sizing, the check of the chosen
design with the tables' lookups and the large-signal settling model at three
corners. The rejected design of the settling comparison (candidate A alone)
takes 251 s a variant, and the range study at 0.10 V (``make study``, not in
``.ci/run``) 557 s and 572 s.

The search of the return-bus follower (doc/write_path.rst section 9) runs
after the write amplifier's, and each design that reaches its screen costs up
to six large-signal runs of the whole write path, about 0.35 s each. The
table gives the ``make`` run of 2026-12-20 at commit fb8da92, four sizings
sharing four cores.

.. table::

   ================  ==============  ===============  ================  ===========
   sizing            whole (s)       write_amp        ret_buf search    ret_buf
                                     search (s)       (s)               designs
   ================  ==============  ===============  ================  ===========
   cs1p0             586             400              103               618
   cs0p5             646             424              135               600
   rejected, cs1p0   396             166              129               526
   rejected, cs0p5   613             165              358               653
   ================  ==============  ===============  ================  ===========

The follower's search takes longest where many designs come close to their
bounds, because each of them runs the screen. In ``.ci/run`` on 2 cores the
four sizings took about 6.5 minutes longer than before it (section 6).

The search first kept the grid planes of every finger width it met, and a
search of candidate A alone on cs1p0 grew to 2.7 GB. The evaluator now reads
the table's own arrays at each device's two neighbouring finger widths, with
the same figures to the last bit, and the same search peaks at 0.87 GB in
2 min 26 s (``/usr/bin/time``, hand runs of 2026-12-20 before and after the
change, most of the 0.87 GB being the four tables themselves).
