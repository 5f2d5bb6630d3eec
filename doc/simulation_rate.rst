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

The last stage of the sizer, the bus wiring in the benches, the faster
search and the committed rejected design (doc/write_path.rst sections 2 and
10) came next. The run of commit facb381 on 2026-12-21 took 12 min 58 s with
1541 tests, both ``signoff run`` ending SIGNOFF OPEN with only listed items.
The table lists its parts that the log times. A run of commit e5a6c35 the
same day, with the same designs and the solver before Newton's own steps,
took 12 min 38 s.

.. table::

   ==============================================================  ==========
   part                                                            facb381
   ==============================================================  ==========
   gm/ID tables, two at a time                                      156.4 s
   sizing of cs1p0 and cs0p5 at the same time, last stage included  313.3 s
   pytest                                                           80.8 s
   settling runs of ``llascasizer writecheck``, two at a time       49.3 s
   whole ``.ci/run``                                                12 min 58 s
   ==============================================================  ==========

The rejected design of the comparison is now the committed sizes file of
cs0p5 (``make rejected``), so CI renders it without a search.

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

``llascasizer size`` runs on one thread. The search of one variant on the
model, that of the write amplifier among candidates A, B and C and then that
of the return-bus follower, has a goal of 2 minutes on one core. The table
gives two runs of each variant at commit c14e4ea on 2026-12-21, both
variants at once, each pinned to its own core with ``taskset -c 2`` and
``taskset -c 3``. Jobs of other sessions ran on the other cores all the
while (load average about 3), and during run 2 they built gm/ID tables with
ngspice and sized variants of their own. Run 2 wrote to another build folder,
and its sizes.json equal run 1's apart from the times.

.. table::

   =======  ====  =========  ===============  ==============  ==========  ========
   variant  run   whole (s)  write_amp        ret_buf search  search (s)  peak
                             search (s)       (s)                         memory
   =======  ====  =========  ===============  ==============  ==========  ========
   cs1p0    1     172        58.9             30.3            89.2        2.2 GB
   cs0p5    1     198        61.6             32.7            94.3        2.2 GB
   cs1p0    2     264        101.4            49.6            150.9       2.2 GB
   cs0p5    2     271        100.8            51.8            152.6       2.2 GB
   =======  ====  =========  ===============  ==============  ==========  ========

The same design costs up to 70 % more time in run 2, because most of the
time goes into small gathers from about 0.5 GB of stacked tables, which the
other jobs evict from the shared cache. The goal is therefore met on a
machine with light load and missed under heavy load, and it stays in
signoff/pending (``llascasizer:search:run_time``). Before these changes the
``make`` run of 2026-12-20 at commit 285d651, both variants at once, took
621 s and 708 s for the whole sizing, of which the write amplifier's search
took 394 s and 444 s and the follower's 131 s and 174 s.

The table gives the search of each candidate in run 1 of cs1p0: the designs
judged, the time and the time a design.

.. table::

   =========  =======  ========  ==========
   candidate  designs  time (s)  a design
   =========  =======  ========  ==========
   A          1852     26.4      14 ms
   B          1716     22.9      13 ms
   C          1246     9.5       8 ms
   ret_buf    615      30.3      49 ms
   =========  =======  ========  ==========

A design of the write amplifier still costs eight operating points, and one
that reaches them six loop-gain sweeps and six step screens. The time was
cut as follows, each step checked against the one before it on the same
inputs.

- The eight circuits of a design are solved side by side in one Newton
  (``dcop.solve_many``): their devices are evaluated in one call and their
  equations solved in one call, with the same states, steps and failures as
  one circuit after another to the last bit.
- Newton's Jacobian holds the slopes of the grid's own interpolation in place
  of the table's gm, gds and gmb, so a warm start converges in about five
  steps instead of eight.
- Once the largest residual lies below 1e-8 A the steps are Newton's own.
  The pseudo-transient's step had shrunk for good near some solutions, and in
  the search of candidate A on cs1p0 the warm starts that ran out of steps
  fell from 134 to 19 and the restarts from the guess from 142 to 27 (hand
  runs of 2026-12-21).
- Every field of both kinds is stacked once a table, so one gather reads the
  points of every device. This costs about 0.5 GB of memory: a sizing now
  peaks at 2.2 GB (``/usr/bin/time``), against 1.7 GB resident during the run
  of 285d651 (``ps``).
- The small-signal networks stamp all transistors in one sum per matrix, in
  the order of one device after another, with the same matrices to the last
  bit. The settling screen takes its states from powers of its step in
  blocks of 16, within 3e-13 V of one step after another.
- A design is left as soon as a constraint refuses it and its score cannot
  come below the design in hand, and one within every budget whose current
  alone keeps it out is judged only where the ranking needs it
  (doc/write_path.rst section 2).
- The follower's screen assembles both blocks in one sum and takes the same
  slopes in its Newton steps, about 0.1 s a run against 0.35 s. The return
  bus's share of the chosen design of cs1p0 moved by at most 0.00004 mV.

The descent now takes level moves (doc/write_path.rst section 2), so its
designs differ from those of the run of 285d651. The table gives the chosen
designs of run 1 and of that run, with the feasible designs of each search,
judged and unjudged.

.. table::

   =======  =========  ======================  ======================  ==========================
   variant  block      285d651                 c14e4ea                 feasible (unjudged),
                                                                       285d651 / c14e4ea
   =======  =========  ======================  ======================  ==========================
   cs1p0    write_amp  C, 170.1 uA, 0.098 mV   C, 139.9 uA, 0.140 mV   24 / 7 (30)
   cs0p5    write_amp  C, 95.4 uA, 0.153 mV    C, 95.4 uA, 0.153 mV    35 and 34 / 15 and 15 (65)
   cs1p0    ret_buf    119.0 uA, 0.102 mV      121.3 uA, 0.058 mV      9 / 6 (16)
   cs0p5    ret_buf    none, 0.126 mV          135.9 uA, 0.114 mV      0 / 18 (84)
   =======  =========  ======================  ======================  ==========================

The current is the supply at the worst corner and the settling figure that of
the search's screen (``settle_mv``). In cs0p5 the write amplifier's feasible
designs are those of B and C.

The runs above searched on a model without the bus wiring's resistance and
from two starts. With the wiring in the model and the third start of the
write amplifier's descent (doc/write_path.rst section 2), and with the last
stage of doc/write_path.rst section 10 after the searches, the table gives
the sizing of the ``.ci/run`` of 2026-12-21 at commit facb381, both variants
at once on 2 cores (``taskset -c 0,1``).

.. table::

   =======  =========  ================  ==============  ==========  ==========
   variant  whole (s)  write_amp         ret_buf search  search (s)  last stage
                       search (s)        (s)                         (s)
   =======  =========  ================  ==============  ==========  ==========
   cs1p0    313        115.5             62.4            177.9       24.5
   cs0p5    292        97.0              44.3            141.3       23.5
   =======  =========  ================  ==============  ==========  ==========

The search misses its goal of 2 minutes by 58 s and 21 s, and it stays in
signoff/pending (``llascasizer:search:run_time``). The same code sized both
variants in 125 s and 107 s of search in a hand run with less load on the
other cores. The whole sizing stays within 6 minutes. The last stage
simulated one pair a variant, whose write and loop benches at three corners
took 44 s and 39 s of ngspice with two runs at once. The rest of the sizing
is the switches, the tables' loading, the predictions of the chosen designs
and the settling model of section 8 of doc/write_path.rst.

The search first kept the grid planes of every finger width it met, and a
search of candidate A alone on cs1p0 grew to 2.7 GB. The evaluator now reads
the table's own arrays at each device's two neighbouring finger widths, with
the same figures to the last bit, and the same search peaked at 0.87 GB in
2 min 26 s (``/usr/bin/time``, hand runs of 2026-12-20 before and after the
change, most of the 0.87 GB being the four tables themselves).
