.. ----------------------------------------------------------------------------
.. write_path.rst: write amplifier and return-bus follower
.. ----------------------------------------------------------------------------

=========================================
Write amplifier and return-bus follower
=========================================

1. Design
=========

The write path holds the two plates of the tracking cell. ``write_amp``
buffers VIN onto the write bus, which carries the signal plate through S1,
and ``ret_buf`` holds the return bus at VREFW (0.30 V), which carries the
reference plate through S2. The input range runs from 0.05 V to 0.55 V, and
VCMR is 0.45 V, so the read output still starts at 0.20 V (design review D1).
The rows of the write path are met at tt 27 °C, ss 85 °C and ff −20 °C, at
1.2 V with 10 uA into each IB. At ss a write step of 0.5 V at the start of the
track fails spec:write_settle at −20 °C, with VDD 5 % low and with IB 20 % low
in both variants (hand runs of the write bench of 2026-12-21 on the designs
built at commit 9d37f1a, with the schematic cell), and in most mismatch
samples of cs1p0.

``write_amp`` is chosen by ``llascasizer size`` among three candidate
topologies from targets and budgets alone (section 2), and the cheapest
designs are then simulated before one is taken (section 10). With the bus
wiring in the model, the runs of 2026-12-21 took candidate B in both
variants: a folded cascode with its mirror at the NMOS fold, fixed PMOS
sources at the top and a class-AB output with Miller compensation. The runs
of commit fb8da92 had chosen candidate C, and sections 4 to 9 describe those
designs. Candidate C is a PMOS pair, its well on the common source, into an
NMOS mirror, a common-source NMOS output (MON) and a PMOS output source (MOP)
that mirrors the current of the pair's other half (M5, M8), as in the pseudo
class A amplifier of the HAMAC design note (section 2.2.3, figure 4). On a
rising step the pair hands its tail to the side that feeds M5, so MOP carries
up to twice its rest current, and on a falling step MON's gate is driven by
the first stage. A lead network, MC used as a resistor in series with the
MIM capacitor CC, runs from the first stage's output (N1) to OUT. The output
NMOS may enter triode at the bottom of the range (design review R1).

``ret_buf`` is a servoed NMOS source follower, chosen by its own search from
the targets and budgets of its specification section (section 9). Section 6
records the first design of both blocks, a folded-cascode class-AB follower.

The table lists the ports of both blocks. The channel ties INN to OUT for
``write_amp`` and to REP for ``ret_buf``, and the loop-gain bench breaks that
connection.

.. table::

   =====  =========  ===============================================================
   port   direction  function
   =====  =========  ===============================================================
   INP    input      VIN for ``write_amp``, VREFW for ``ret_buf``
   INN    input      inverting input, tied to OUT (``write_amp``) or REP (``ret_buf``)
   REP    output     replica's output, ``ret_buf`` only
   OUT    output     write bus (``write_amp``) or return bus (``ret_buf``)
   IB     input      10 uA bias current into the block, from the bias block
   VDD    supply     1.2 V
   VSS    supply     ground and substrate
   =====  =========  ===============================================================

2. Search
=========

The ``[write_amp]`` section of a specification file holds only targets and
budgets: the current from VDD at the worst corner with IB included
(250 uA), the drawn fingers (40, each at most 10 um), the least phase margin
(60°) and the design margin on settling (2). A field that names a current, a
capacitance or a gm/ID or L of a device role stops the tool and names the
field.

Each candidate is a list of devices, each with a role and a branch, a
compensation network and a netlist template
(llascasizer/templates/write_amp_a.spice.j2 and its siblings). The table
gives the options of every search variable, and the lengths are points of the
tables' grid. A device's width is its branch current over the current density
of its role's gm/ID and L in the tt table, in whole fingers, and devices that
share a gate share a role, so a mirror keeps the ratio of its currents.

.. table::

   ==========================  ==================================================
   variable                    options
   ==========================  ==================================================
   bias leg from IB            2.5, 5 or 10 uA
   tail                        10, 15, 20, 30, 40, 60, 80 or 120 uA
   cascode branch (A and B)    5, 8, 12, 20, 30 or 45 uA
   copy of the pair (C)        2.5, 5, 10, 20 or 40 uA
   output at rest              20, 30, 45, 60, 90, 130 or 180 uA
   compensation capacitor      0.05, 0.08, 0.12, 0.18, 0.27, 0.4, 0.6 or 0.9 pF
   lead MOS width (C)          0.3, 0.6, 1.2, 2.5, 5 or 10 um
   gm/ID of each role          6, 9, 12, 15, 18, 21 or 24
   L of each role              0.13, 0.18, 0.26, 0.38, 0.55, 0.8, 1.2 or 2 um
   ==========================  ==================================================

Every design is judged in a fixed order, and the first constraint it misses
is counted as its refusal: its sizes (a gm/ID that the role cannot reach),
the finger budget, an operating point, the margin rule, the current budget,
the phase margin and settling. The operating point of every node comes from
one Newton solver over the tables (llascasizer/dcop.py), at tt, ss, ff and ss
at −20 °C at both ends of the range, with INN tied to OUT. The search
interpolates the tables' own grid points, and the final check uses their
lookups. In the search the eight circuits of a design are solved side by
side, each from the last design's solution at the same corner and level. The
Newton steps take the slopes of the interpolation itself and converge
quadratically, so the last step leaves about 1e-15 A at a node, where the
table's own slopes left up to the 1e-11 A of the test. The margin rule of
design review R1 applies by role: MC is exempt as a resistor, and MON at the
bottom of the range, both named in sizes.json (``exempt``). The phase margin
comes from the loop broken at INN with the real load at tt, ss and ff at the
new level of each step. Settling is a screen: the linear closed loop with the
cell, free for the 2 ns before the track starts and then joined to both
buses, is delayed by the slew beyond its linear range (the step over the
lesser of the two stages' slew rates, less the loop's time constant). Its
largest error from 23 ns on must be at most the limit over the design margin,
0.25 mV.

The search is a coordinate descent over the options, from three fixed starts,
followed by 200 moves of two or three variables at once drawn from a fixed
seed, so two runs give the same design. A feasible design scores its current
over the budget, and a refused one 1 plus the sum of its shortfalls, each
relative to its bound, so the descent can cross a region that misses one
constraint. The table gives the settings of the descent
(llascasizer/search.py).

.. table::

   ==========  =====  ===================================================================
   setting     value  meaning
   ==========  =====  ===================================================================
   STARTS      3      gm/ID 15 and L 0.38 um, 21 and 0.8 um, 12 and 0.26 um (ret_buf the first two)
   PASSES      4      passes over every variable from each start
   JUMPS       200    seeded moves of two or three variables (100 for ret_buf)
   SEED        16     seed of the moves
   LEAST_GAIN  1e-6   fall of the score that counts as a gain
   RANKED      12     feasible designs of least current in the ranking, for the last stage
   ==========  =====  ===================================================================

A move is taken where its score lies below the lowest score of the start
plus LEAST_GAIN. A move that leaves the score level is therefore taken too,
so the descent crosses a stretch where a variable leaves the score as it is,
such as a capacitor at the same supply current, but it never climbs by more
than LEAST_GAIN in all. A pass ends the descent when none of its moves lowers
the score by more than LEAST_GAIN. Before the Newton steps took the slopes
of the interpolation, such level moves were taken or left by the parts in 1e8
of the supply current that the warm starts left in it.

A design is left as soon as it is refused by a constraint and its score
cannot come below that of a move, and it is counted as refused by that
constraint. A design within every budget so far whose current alone keeps
it from being a move is left before its loops and steps and counted as
unjudged. After the descent, the unjudged designs are judged in order of
current until the ranked feasible designs of least current are known, so the
ranking is the one that judging every design would give. The ranked designs
are checked again with the tables' lookups and go to the last stage of
section 10, which simulates them. sizes.json records for every candidate the count of designs
refused by each constraint, the feasible and the unjudged ones, its best
design with its figures, and the chosen design (``blocks.write_amp.search``).

The third start, at gm/ID 12 and L 0.26 um, was added when the bus wiring
entered the model: from the first two the search of cs1p0 found no feasible
design, although the design of 170 uA that it had chosen without the wiring
stayed feasible with it (hand runs of 2026-12-21).

3. Candidates and the input range
=================================

The search was run with the range from 0.05 V and from 0.10 V in both
variants, with the switches sized again at each range. The table gives the
best design of each candidate: its current at the worst corner, its fingers,
its least margin, its phase margin and its screened settling error. The runs
are those of ``make`` at commit f3225e4 (0.05 V) and of ``make study`` at
commit 8d3892f (0.10 V, ``llascasizer size --vin-low 0.10``), both on
2026-12-20.

.. table::

   =======  =====  =========  ========  ================  =======  =======  ==============  ======  ===========
   variant  range  candidate  designs   best design       current  fingers  least margin    PM      settling
                                                          (uA)              (mV)            (deg)   (mV)
   =======  =====  =========  ========  ================  =======  =======  ==============  ======  ===========
   cs1p0    0.05   A          1479      finger budget     163      46       51 (M4B)        67.1    0.202
   cs1p0    0.05   B          1549      finger budget     155      44       50 (MT)         70.9    0.204
   cs1p0    0.05   C          1287      feasible (24)     170      34       52 (MT)         70.9    0.098
   cs1p0    0.10   A          1852      finger budget     168      50       52 (M5B)        62.5    0.201
   cs1p0    0.10   B          1842      finger budget     218      51       48 (MT)         60.6    0.140
   cs1p0    0.10   C          1298      feasible (6)      175      36       53 (MT)         64.1    0.123
   cs0p5    0.05   A          1473      finger budget     248      65       19 (M6B)        57.7    0.007
   cs0p5    0.05   B          1846      feasible (35)     131      39       51 (M5B)        69.1    0.221
   cs0p5    0.05   C          1295      feasible (34)     95       25       52 (MT)         61.2    0.153
   cs0p5    0.10   A          1854      finger budget     143      46       51 (MT)         54.9    0.127
   cs0p5    0.10   B          1842      finger budget     164      49       48 (MT)         60.6    0.018
   cs0p5    0.10   C          1314      feasible (22)     107      25       53 (M1B)        65.1    0.099
   =======  =====  =========  ========  ================  =======  =======  ==============  ======  ===========

A refused best design is the one of least shortfall, and its figures are
those it reached. Candidates A and B need 44 to 65 fingers for their 29 devices,
because the margin rule at the top of the range leaves the pair only weak
inversion, so neither fits the 40 fingers with the range from 0.10 V, and
only B of cs0p5 does from 0.05 V. Candidate C, with 13 devices, meets every
constraint in both variants at both ranges. The current of the chosen design
falls from 175 uA to 170 uA (cs1p0) and from 107 uA to 95 uA (cs0p5) when
the range moves down to 0.05 V, so the specification files keep 0.05 V, and
VCMR moves to 0.45 V with it. The read amplifier's margin at the new VCMR is
checked when it is sized (signoff/pending, ``llascasizer:review:d1_read_amp``).

The search of the three candidates took 59 s (cs1p0) and 62 s (cs0p5) on
one core, of which C took 9.5 s and 11 s, and the whole sizing of a variant
172 s and 198 s (run 1 of ``llascasizer size`` at commit c14e4ea,
doc/simulation_rate.rst section 7). Under the heavier load of run 2 the
search took 101 s in both variants. The goal of 2 minutes is for both
searches of a variant together, with the follower's (section 9.2).

4. Chosen design
================

The table gives the devices of both variants as fingers × finger width / L in
um, from build/VARIANT/sizes.json of the same run, with the gm/ID that the
search chose for each role.

.. table::

   ======  ====  ========  ======================  ======================
   device  kind  role      cs1p0                   cs0p5
   ======  ====  ========  ======================  ======================
   MB1     nmos  mirror_n  1 × 7.90 / 0.38 (21)    2 × 6.15 / 0.26 (24)
   MB3     nmos  mirror_n  1 × 2.05 / 0.38         1 × 3.20 / 0.26
   MB2     pmos  mirror_p  1 × 2.15 / 0.18 (18)    1 × 7.15 / 0.13 (24)
   MT      pmos  mirror_p  4 × 8.75 / 0.18         5 × 8.50 / 0.13
   M1A/B   pmos  pair      2 × 9.20 / 0.38 (15)    1 × 6.55 / 0.18 (18)
   M3A/B   nmos  load_n    3 × 9.50 / 0.38 (24)    2 × 9.40 / 0.8 (24)
   M5      nmos  load_n    1 × 7.40 / 0.38         1 × 6.30 / 0.8
   M8      pmos  top_p     1 × 0.30 / 0.13 (6)     1 × 0.30 / 0.18 (6)
   MOP     pmos  top_p     1 × 3.40 / 0.13         1 × 2.55 / 0.18
   MON     nmos  out_n     13 × 9.80 / 0.38 (24)   6 × 9.05 / 0.26 (24)
   MC      nmos  lead      1 × 0.60 / 0.18         1 × 0.30 / 0.13
   CC      mim   lead      0.27 pF                 0.18 pF
   ======  ====  ========  ======================  ======================

The searched branch currents are a tail of 40 uA and 15 uA, a copy of 5 uA
and 2.5 uA and an output of 90 uA and 45 uA, with bias legs of 2.5 uA.
``write_amp`` is 34 fingers (cs1p0) and 25 (cs0p5). M8 is held at the
smallest finger of 0.3 um, so MOP carries less than the searched output; the
operating point gives the real currents, and every figure below comes from
it. The table gives the predicted currents and small-signal figures at
mid-range (0.30 V) and the current at the worst point of the search.

.. table::

   =======  ======  =========  ===========  ===========  ======  =======  ======
   variant  corner  tail (uA)  output (uA)  supply (uA)  PM      UGF      tau
                                                         (deg)   (MHz)    (ns)
   =======  ======  =========  ===========  ===========  ======  =======  ======
   cs1p0    tt      37.8       85.0         141          78.3    109      1.22
   cs1p0    ss      36.9       79.6         134          81.9    88       1.60
   cs1p0    ff      39.8       89.7         148          74.5    137      0.92
   cs0p5    tt      21.0       34.8         73           71.5    109      1.11
   cs0p5    ss      19.7       32.7         69           76.2    88       1.50
   cs0p5    ff      23.1       37.1         78           66.2    136      0.82
   =======  ======  =========  ===========  ===========  ======  =======  ======

The current at the worst point is 170 uA (cs1p0) and 95 uA (cs0p5), both at
ff with the input at 0.05 V, where MOP's VDS is largest. The least margin is
MT's, 51 mV at ss with the input at 0.55 V (cs1p0) and 52 mV at ss −20 °C
(cs0p5). The operating-point solver is compared with a fresh ngspice
operating point of the rendered ``write_amp`` of cs1p0 at ss −20 °C, 0.60 V
and ss, 0.10 V in tests/test_writepath.py: every node and every margin within
10 mV and the output current within 10 %.

5. Predicted and simulated figures
==================================

The loop-gain bench (benches/loop/loop.sp) breaks each follower at INN with an
L-C break and drives the real loads: 16 cells on the write bus with one
tracking for ``write_amp``, and for ``ret_buf`` the return bus with that cell's
S2 closed and with every S2 open. The write bench (benches/write/write.sp)
steps VIN over the full range in both directions into a cell that holds the
other end, with the gates from bench sources. ``llascasizer netlist`` writes
both benches, and the vret and powerup benches of section 9.5, into
build/VARIANT/benches/ at the levels and bus wiring of the specification file
(section 9.2), and ``signoff run`` runs them there. Both benches ran inside
``signoff run`` on 2026-12-20 at commit f3225e4, on the netlists of the two
blocks, with the first ``ret_buf`` of section 6, and the extracted
``sca_cell``; section 9.4 gives the runs with the servoed follower. The table gives the phase margins in
degrees, predicted at mid-range against the loop bench.

.. table::

   =======  ======  ===============  ===============  ===============
   variant  corner  write_amp        ret_buf, S2      ret_buf, S2
                    pred. / sim.     closed (sim.)    open (sim.)
   =======  ======  ===============  ===============  ===============
   cs1p0    tt      78.3 / 72.1      63.5             71.7
   cs1p0    ss      81.9 / 74.8      59.3             66.6
   cs1p0    ff      74.5 / 69.1      69.6             79.0
   cs0p5    tt      71.5 / 68.1      67.7             72.0
   cs0p5    ss      76.2 / 71.8      63.1             66.9
   cs0p5    ff      66.2 / 63.8      74.3             79.3
   =======  ======  ===============  ===============  ===============

Every margin meets its goal, 60° for ``write_amp`` and 45° for ``ret_buf``.
The predicted margin of ``write_amp`` lies 2.4° to 7.1° above the loop bench.

The write bench gives the settling error and the deviation of VRET from VREFW
at the end of each track, up step first, in mV.

.. table::

   =======  ======  ===============  ===============
   variant  corner  settling error   VRET − VREFW
   =======  ======  ===============  ===============
   cs1p0    tt      0.135 / 0.045    1.40 / 1.32
   cs1p0    ss      0.105 / 0.182    1.78 / 1.62
   cs1p0    ff      0.070 / 0.019    1.22 / 1.25
   cs0p5    tt      0.136 / 0.015    1.51 / 1.35
   cs0p5    ss      0.102 / 0.092    1.54 / 1.55
   cs0p5    ff      0.041 / 0.008    1.22 / 1.25
   =======  ======  ===============  ===============

spec:write_settle is met on the netlists in both variants at every corner,
with 0.182 mV at worst against 0.5 mV. It stays open in signoff/pending only
because the two blocks have no layout yet (step 7). VRET stays within 1.8 mV
of VREFW against the 10 mV of the goal.

The bench takes 10 s to 13 s of one thread a corner, and the loop-gain bench
5 s to 7 s. Its TMAX of 0.2 ns (2 ns in the quiet references) was checked once
at ss on cs1p0 with the first design against a run at one fifth of it: the
settling errors moved by 0.014 mV and 0.002 mV, inside 5 % of the limit
(0.025 mV). The loop-gain bench gives every node 1e12 Ω to ground
(``rshunt``, the size of the default gmin), because the three broken loops
together failed every gmin and source step.

6. The first design
===================

The first ``write_amp`` was candidate A sized from currents, a Miller
capacitance and a gm/ID and L for each role written into the specification
file, with the range from 0.10 V. It drew 493 uA at ss and was 323 fingers,
and the write bench left 1.1 mV to 2.7 mV at the end of the track. This
section records why, because the same mechanism bounds candidates A and B in
the search.


At tt ``write_amp`` overshoots the 0.5 V step by about 60 mV and rings with a
period of about 11 ns, and at the end of the 23 ns track it still lacks about
2 mV. A hand run of the write bench at tt on cs1p0 (2026-12-20) split the
error: the write bus ended 2.27 mV short of its 1 us value on the up step and
2.21 mV short on the down step, while VRET was within 0.27 mV of its own. The
residue is a slow tail of ``write_amp``, not of ``ret_buf``. Its source is the
low-voltage cascode mirror: M5A and M5B, of 171 um at L 2 um, load DA with
5.2 pF of gate capacitance, so with 0.81 mS of gm the mirror pole sits at
25 MHz (operating point of the tt table at 0.35 V), far below the crossover,
and its pole-zero doublet settles with a time constant of several
nanoseconds.
The design is caught between the margin rule and the settling budget. At ss
−20 °C with the input at 0.60 V the tail keeps about 0.13 V, which a PMOS pair
leaves only in weak inversion, so the pair runs at a gm/ID of 26. The ratio of
unity-gain frequency to slew rate is then gm/ID / 2, about 13 per volt, and a
slew rate of 170 V/us (3 ns for the range) puts the unity-gain frequency near
350 MHz, beyond what the output stage carries with 60° of phase margin into
1.6 pF. With 0.8 pF of Miller capacitance and a 150 uA tail the loop crosses
at 110 MHz to 160 MHz with 55° to 65°, and the closed loop overshoots by 10 % to
12 %.

Three further designs of the same topology were sized by the tool and run
through the write bench by hand on cs1p0 at tt and ss on 2026-12-20, with the
design itself for reference. Twelve others were refused by the margin rule.
The table gives the settling errors, up step first, in mV. Each change was
made in both blocks.

.. table::

   ================================  ===============  ===============
   change from the design            tt               ss
   ================================  ===============  ===============
   none (the design)                 2.20 / 2.26      0.97 / 2.65
   Miller capacitance 1.1 pF         0.12 / 1.97      6.03 / 0.72
   output 300 uA, out_n gm/ID 16     1.70 / 2.10      0.86 / 1.78
   output 220 uA, out_p gm/ID 12.5   1.91 / 2.15      0.16 / 2.12
   ================================  ===============  ===============

Among the refused designs were an output of 300 uA with out_n at gm/ID 17
(M4B just under 50 mV at ss, 0.60 V), the same with a 190 uA tail and 1.0 pF
(M4B 49 mV), an output of 220 uA alone (M6B 49 mV at ss, 0.10 V), output
gm/IDs of 12 and 11 (MFN −28 mV at ss −20 °C, 0.60 V), a pair at gm/ID 22 (MT
39 mV at ss −20 °C, 0.60 V) and 1.2 pF with a 220 uA tail (M5B 48 mV at ss
−20 °C). A shorter mirror moves the doublet up. At L 1 um the tool predicted 36° of
phase margin and the bench gave 2.25 mV and 6.10 mV at tt and 1.58 mV and
12.1 mV at ss, because the pole then falls near the crossover. At L 0.5 um,
where the pole would lie well above it, the mirror's VDSsat no longer fits
between the margins of M6B at ss and of M5B at ss −20 °C, and the margin rule
refused all ten designs with the mirror at L 0.5 um that were tried (mirror
gm/ID 9 to 13, with shift_p, cascode_p and out_p moved). No design of this topology at these currents
reached 0.5 mV at both corners, so the first design missed spec:write_settle
with 2.70 mV, its worst figure. A mirror whose pole clears the crossover
needs a topology that does not share the supply headroom of the output
branch, which led to the candidates B and C of the search.

7. Model against simulation
===========================

``llascasizer writecheck`` compares the small-signal predictions at ss with
AC runs of each variant: the closed loop with one cell tracking (the time
constant from the −3 dB bandwidth of the write bus), the output impedance of
``ret_buf`` at 100 MHz with every S2 open, and the three broken loops. Each
figure must agree within 20 % or stand in signoff/pending with both figures.
The table gives the run of 2026-12-20 at commit f3225e4, on the chosen
``write_amp`` of candidate C at mid-range (0.30 V).

.. table::

   ==========================  ======  ==========  =========  ==========  =========
   figure                      unit    cs1p0 pred  cs1p0 sim  cs0p5 pred  cs0p5 sim
   ==========================  ======  ==========  =========  ==========  =========
   write_amp time constant     ns      1.597       1.481      1.496       1.351
   write_amp phase margin      deg     81.9        76.8       76.2        72.9
   ret_buf output impedance    ohm     151.4       168.3      151.0       167.8
   ret_buf margin, S2 open     deg     67.9        66.9       68.0        67.0
   ret_buf margin, S2 closed   deg     62.1        59.5       65.1        63.2
   ==========================  ======  ==========  =========  ==========  =========

Every figure agrees within 20 %, the largest difference being +10.7 % on the
time constant of cs0p5. The same network, built from the general operating
point of section 2, holds candidate C as it held candidate A, whose figures
at commit 552a0f6 agreed within 10 %. The first model of candidate A, which held the
bias nodes as AC ground and no body effect or transcapacitance, missed the
time constant by 39 % and the output impedance by 25 % (run at commit 6ab093d).
Five additions brought the figures in, each checked against the AC runs of the
same day.

* The bias nodes became nodes of the model. Their diodes carry only the 10 uA
  reference, so they follow the signal near the crossover, and they hold the
  slow tail of the step (section 8).
* Each device carries gmb, read from format 3 of the tables, which matters
  for the cascodes and the stacked bias diodes.
* Each device carries the excess of cdg over cgd as a transcapacitance. In
  saturation cdg is a large part of cgg while cgd is almost only the overlap,
  so the gate of the 2 um mirror device M5B, the largest in the block, moves
  a large charge onto its drain. This addition moved the crossover most.
* The gate-bulk capacitance goes to the bulk, not to the source, which
  matters for every device whose source moves.
* The Miller capacitors follow the MIM corner, +10 % at ss.

The model's phase margin of ``write_amp`` is still 3° to 5° high at ss, and
2.4° to 7.1° high against the loop bench of section 5 at the three corners,
because it lacks a few degrees of phase lag near the crossover. The loop
bench gives the margin that the phase-margin row judges.

The write bench of the variant also runs once at ss, in a folder of its own.
Over its clocked run it measures the average current from the supply of
``write_amp``, ``ret_buf`` and their two 10 uA bias inputs
(``write.supply_ua``), which must lie within 10 % of the sum of the two
blocks' predicted supply currents at ss, or stand in signoff/pending as
``llascasizer:write_model:VARIANT:write_supply``.

8. Settling model
=================

``llascasizer size`` predicts the write of one cell from the operating points
of both blocks (``settling.py``). The write amplifier and the return-bus
follower are joined in one nodal network with the small-signal stamps of
section 2: the two buses with the open switches of 16 cells, and the tracking
cell with S1, Cs and Ron(S2) between the two outputs. The bias nodes are nodes
of this network, and they hold the slow tail of the step, because the diodes
that set them carry only the 10 uA reference. A first model with the bias
nodes as AC ground settled long before the end of the track, while the bench
was still about 2 mV short.

The large-signal part follows each device's own drain current against VGS
from the table, at its VDS and VSB and scaled to its operating current, with
gds linear in VDS and the current never below zero. The output devices follow
the table over VGS and VDS, because they leave saturation in a slew and the
output NMOS rests in triode at the bottom of the range. S1 takes its Ron at
the mean level of its two ends, from Ron(S1) over the input range at that
corner (sizes.json, ``ron_curve``). The pair therefore hands its whole tail to
one side, a mirror's gm falls with its current, and the class-AB output
carries what its gate drive gives.

The run follows the write bench. The input steps 2 ns before the track starts,
with the cell disconnected, and the cell, which holds the other end of the
range, then joins both buses. scipy's Radau integrates the network over 60 ns,
and the linear closed loop from the same start is run through
``scipy.signal.lsim`` for comparison. sizes.json holds, for tt, ss and ff and
both directions, the figures in the table below (key ``settling``).

.. table::

   =================  ==========================================================
   figure             meaning
   =================  ==========================================================
   error_mv           cell voltage less its settled value at 15, 19 and 23 ns
                      after the track starts, signed
   envelope_mv        the largest error from each of those times to 60 ns
   linear_error_mv    error_mv from the linear model alone
   return_share_mv    the part of the error on the reference plate
   slew_ns            (t70 − t30) / 0.4 of the step across Cs
   tau_ns             closed-loop time constant of the write bus
   settle_ns          last time outside 0.5 mV, none when still outside at 60 ns
   slew_limit_ns      range × Cc / tail current (first stage), and range × load /
                      output current at 0.3 V of gate overdrive (output stage)
   return_limit_ua    the follower's output current at 0.3 V of gate overdrive
   return_charge_ns   the write charge Cs × 0.5 V at that current
   return_zout_ohm    output impedance of the return bus with every S2 open, at
                      1 MHz to 300 MHz
   vret_end_mv        deviation of the return bus at 23 ns
   =================  ==========================================================

The slew limits are bounds, not the slew time. The output devices carry
0.97 mA to 2.0 mA at 0.3 V of overdrive (sizes.json at commit 552a0f6), but in
the step their gates are driven only by the cascode branches, so the run gives
the slew time.

8.1 Hand check
--------------

A follower built from one transconductor of gm = 1 mS, which carries at most
100 uA either way, into 2 pF reduces the model to one pole and a slew
segment. For a 0.5 V step it slews at 100 uA / 2 pF = 50 V/us until the error
is 100 uA / 1 mS = 0.1 V, which takes 0.4 V / 50 V/us = 8 ns, and then
decays with C/gm = 2 ns. The error is 0.1 V × exp(−(t − 8 ns) / 2 ns), which
is 3.02 mV at 15 ns, 0.409 mV at 19 ns and 0.0553 mV at 23 ns, and the slew
time is 0.5 V / 50 V/us = 10 ns. tests/test_settling.py runs this follower
through the model and holds the three errors and the slew time within 5 %.

8.2 Against the write bench
---------------------------

``llascasizer writecheck`` runs the write bench itself with a 60 ns track, one
run for each design, variant and corner, and reads the cell voltage against
its 1 us quiet reference at 15 ns, 19 ns and 23 ns after each track start.
Each error must agree with the model within a factor of 1.4, with the same
sign, or both lie within the bench's resolution of 0.025 mV. The slew time
must agree within 20 %. Two designs of each variant are run: the chosen
design of section 4, and a rejected one, the search's best of candidate A
alone (``llascasizer size --candidates A``, refused by its finger budget),
which ``make`` builds into build/designs/rejected/.

The table gives the run of 2026-12-20 at commit f3225e4 for the chosen
design with the first ``ret_buf``, as simulated / predicted in mV (slew time
in ns). A star marks a point outside its bound. Section 9.7 gives the run
with the servoed follower.

.. table::

   =======  ======  =====  ==================  ==================  ==================  ==============  ===============
   variant  corner  step   15 ns               19 ns               23 ns               23 ns envelope  slew (ns)
   =======  ======  =====  ==================  ==================  ==================  ==============  ===============
   cs1p0    tt      up     +0.58 / -0.29 *     +0.07 / +0.50 *     +0.06 / -0.26 *     0.06 / 0.26     8.15 / 6.50 *
   cs1p0    tt      down   -0.63 / -0.48       +0.16 / +0.19       -0.04 / -0.04       0.05 / 0.05     1.45 / 1.64
   cs1p0    ss      up     +8.96 / -21.14 *    +0.27 / +2.97 *     +0.11 / +0.74 *     0.16 / 0.74     9.41 / 7.49 *
   cs1p0    ss      down   -1.05 / -0.64 *     -0.19 / -0.30 *     +0.18 / +0.18       0.18 / 0.18     1.89 / 2.15
   cs1p0    ff      up     -0.30 / +3.88 *     +0.13 / +0.44 *     -0.05 / -0.02 *     0.05 / 0.05     7.04 / 5.61 *
   cs1p0    ff      down   +0.02 / +0.03 *     -0.02 / -0.02       -0.02 / -0.01       0.02 / 0.01     1.18 / 1.25
   cs0p5    tt      up     +8.24 / -55.23 *    -0.59 / +29.14 *    +0.14 / +1.61 *     0.14 / 7.67     9.66 / 8.82
   cs0p5    tt      down   -0.24 / -0.22       +0.07 / +0.06       -0.01 / -0.01       0.02 / 0.02     1.39 / 1.61
   cs0p5    ss      up     +26.20 / +115.68 *  +3.87 / -15.40 *    -0.03 / -0.06 *     0.06 / 8.69     11.23 / 9.90
   cs0p5    ss      down   -0.18 / +0.02 *     -0.02 / -0.10 *     +0.09 / +0.07       0.09 / 0.07     1.90 / 2.32 *
   cs0p5    ff      up     -2.21 / -4.26 *     +0.33 / -21.51 *    -0.05 / -6.82 *     0.06 / 8.80     8.26 / 7.71
   cs0p5    ff      down   +0.01 / +0.13 *     -0.01 / +0.07 *     -0.01 / +0.02       0.01 / 0.02     1.10 / 1.23
   =======  ======  =====  ==================  ==================  ==================  ==============  ===============

The down step of candidate C agrees within the factor at most points. On the
up step the model slews about 20 % faster than the bench and then rings
several times harder, up to 155 times the bench's envelope at 23 ns (cs0p5,
ff), while the bench settles with little ringing. The cause in the
large-signal model is not found. The rejected designs of candidate A miss as
well, with a down slew about 1.6 times slower than the bench's. Over the four
design runs 52 of 72 errors and 10 of 24 slew times fall outside their
bounds, against 34 of 108 and 7 of 36 for the first design and its two
variations (commit 552a0f6), on which the additions of section 8.4 had been
judged. Each (variant, design, kind) that misses stands in
signoff/pending as ``llascasizer:settle_model:VARIANT:DESIGN:KIND`` with its
worst point.

8.3 Design margin
-----------------

The large-signal model does not choose the design. The search chooses by the
screen of section 2, so the design margin is held against the screen. The
table gives the largest error at 23 ns and after, over tt, ss and ff and both
steps, of the screen in the search and of the 60 ns bench, from the runs of
sections 3 and 8.2.

.. table::

   =======  ====================  ==========  ==========  ===========
   variant  design                screen      bench       bench over
                                  (mV)        (mV)        screen
   =======  ====================  ==========  ==========  ===========
   cs1p0    chosen (C)            0.098       0.177       1.8
   cs0p5    chosen (C)            0.153       0.144       0.94
   cs1p0    rejected (A)          0.202       1.271       6.3
   cs0p5    rejected (A)          0.0066      0.060       9.1
   =======  ====================  ==========  ==========  ===========

The bench exceeds the screen by up to 9.1 times, on candidate A, whose
cascode mirror leaves a slow doublet (section 6) that the screen's single
slew delay does not hold. Architecture section 5.5 then makes the design
margin 9.1 instead of 2. With a margin of 10 the search found no feasible
design at either range (``llascasizer size`` with ``settle_margin = 10``, runs
of 2026-12-20 at commit f3225e4): the best, candidate C, was refused by the
margin rule at 239 uA to 253 uA. The margin therefore stays 2 and the
finding stands in signoff/pending (``llascasizer:search:settle_margin``). On
the chosen designs the bench lies within 1.8 times the screen, and the write
bench of section 5 leaves 2.7 to 3.7 times the limit in hand.

8.4 Attempts
------------

The model was brought to this state in steps, each judged by the same
comparison on all six design runs. A version with the bias nodes as AC ground,
run by hand before the first commit, settled long before 23 ns. The table
gives the misses of each committed step.

.. table::

   ========  ============================================================  ===========  ===========
   commit    model                                                          error        slew
                                                                            misses       misses
   ========  ============================================================  ===========  ===========
   c8620e3   bias nodes as nodes, each device's current over VGS            59 of 108    23 of 36
   79d16d7   with gmb, the drain transcapacitance, the MIM corner and       44 of 108    13 of 36
             Ron(S1) over the range
   9df0b76   with the output devices over VGS and VDS                       44 of 108    6 of 36
   552a0f6   with the gate-bulk capacitance on the bulk                     34 of 108    7 of 36
   ========  ============================================================  ===========  ===========

Surfaces over VDS for every device within 150 mV of the edge of saturation
were tried on top of 9df0b76 and gave 59 error misses and 5 slew misses, so
they were left out.

9. Return-bus follower
======================

9.1 Design
----------

``ret_buf`` holds the return bus at VREFW with an NMOS source follower MF and
its shunt MS, as in the HAMAC design note (section 2.2.3, figure 5). A replica
MR with MRS, one finger of each against the ``ratio`` fingers of MF and MS at
the same finger width, carries 1/ratio of the follower's current at the same
current density. A servo compares the replica's output REP with VREFW and
drives the shared gate VG, so VRET equals VREFW without the follower's VGS.
The servo is a PMOS pair, its well on the common source, into an NMOS mirror,
followed by a common-source NMOS MG against the PMOS source MGP, with the
Miller capacitor CC from VG to the first stage. CG holds the gate to VSS and
CD decouples the return bus, each drawn as cap_cmim units and each a search
variable that may be zero. MS and MRS mirror the 10 uA of IB.

The follower answers the write charge of a falling step, which pulls the
return bus down, by raising its own current. A rising step pushes the charge
into the bus, and MF can only lower its current, so the shunt current sets how
far the bus rises. A first servo with a diode-loaded first stage, whose only
slow node was the gate, left 21 mV to 41 mV of VRET offset at ss −20 °C on
the five designs tried in hand runs of 2026-12-20, because MG's drain sits
about 0.4 V above its diode's and the kit's NMOS carries 14 % more current
there even at L 2 um (lookup of the ss −20 °C table at 0.40 V and 0.76 V).
The mirror-loaded first stage divides that error by its gain.

9.2 Search
----------

The ``[ret_buf]`` section holds only targets and budgets, listed in the table.
A leftover current, capacitance, gm/ID or L of a role stops the tool, as for
``write_amp``.

.. table::

   =============  =====  ==============================================================
   field          value  meaning
   =============  =====  ==============================================================
   supply_ua      180    current from VDD at the worst corner, IB included
   max_fingers    20     drawn fingers of the follower, replica and servo
   max_finger_um  10     widest finger
   pm_deg         45     servo loop, with one cell tracking and with every S2 open
   vret_mv        5      VRET − VREFW at the operating point, every margin corner
   settle_share   0.5    share of the write amplifier's settling target
   =============  =====  ==============================================================

The wiring of both buses stands in a section of its own, ``[buses]``:
``write_pf`` and ``write_ohm`` for the write bus, ``return_pf`` and
``return_ohm`` for the return bus, 0.1 pF and 100 Ω each to start with (about
16 cells of Metal3 at 0.4 µm). The model adds the capacitance to its bus and
the resistance in series with the far cell's switch. The
write, loop, vret and powerup benches carry each bus as four equal RC sections
between the cell instances, the tracking cells at the far tap, from ``.param``
lines that ``llascasizer netlist`` sets from the specification file; the
wiring leaves them when they instantiate the extracted ``sca_channel``
(step 9).

The search (``llascasizer/retbuf.py``) is the coordinate descent of section 2
from its first two starts, followed by 100 seeded moves of two or three
variables, with the same level moves, designs left early and ranking. It
varies the bias leg, the servo's tail and gate-stage currents, the
follower's current, the ratio (2, 3, 4 or 6), CC, CG and CD, and gm/ID and L
of the five roles (sink_n, mirror_p, pair, load_n, follower). A design is
refused by the first constraint it misses in the order sizing, finger budget,
operating point, margin rule, current budget, VRET, phase margin and settling.
The operating point is that of section 2, with INN on REP and CG and CD on
their nodes, at ss, ff, ss −20 °C and tt with the input at VREFW.

Settling is judged on a large-signal model of the whole write path. The
chosen ``write_amp``, the follower and the tracking cell form one network,
and every device follows the table at each step, backward Euler with Newton.
The capacitances are those of every device at its operating point, with the
Miller, gate and decoupling capacitors, both buses and the cell. The Newton
steps take the slopes of the tables' interpolation, as those of the
operating points do (section 2). VIN steps 2 ns ahead of the track, and the
cell, holding the other end of the range, joins both buses at the track
start. The same run with an ideal return bus at VREFW gives the write
amplifier's own error, and the return bus's share is what the follower adds
to the largest error from 23 ns on. It must not exceed
settle_share of the write amplifier's target, 0.125 mV, at tt, ss and ff in
both directions. The model holds the follower's gate node with the servo's
devices, Cgs and CG (design review D4).

The screen runs on steps of 0.1 ns for 6 ns, then 0.2 ns, about 0.1 s a run
(hand run of 2026-12-21 at commit 5d7fd44, cs1p0 at ss on the rising step).
It runs only for a design that meets every other constraint or misses
them by at most 0.1 in total, relative to each bound, and stops at the first
corner and direction that misses. Any other design scores as a tenfold miss
of settling, so that the descent never prefers a design far over a budget to
one that meets it. The chosen design's figures come from steps of 0.025 ns
and 0.05 ns. On the chosen designs (hand runs of 2026-12-20 on the sizes of
commit fb8da92) the screen's share lay within 0.025 mV of the prediction's on
cs1p0 at every corner and direction where either exceeded 0.01 mV. On cs0p5
it lay 0.045 mV above it on the falling step at ss (0.126 mV against
0.083 mV), which is where the screen refused that design, and 0.047 mV below
it on the rising step at tt (0.350 mV against 0.397 mV).

9.3 Chosen design
-----------------

The search of cs1p0 found 9 feasible designs among 618 (``llascasizer size``,
``make`` run of 2026-12-20 at commit fb8da92, 103 s of its 586 s). The search
of cs0p5 found none among 600 in 135 s, and the design of least shortfall is
kept, refused by settling with a share of 0.126 mV at ss on the falling step
against 0.125 mV (section 9.6). The table gives the devices as fingers ×
finger width / L in um, with the gm/ID of each role.

.. table::

   ======  ====  =========  ======================  ======================
   device  kind  role       cs1p0                   cs0p5
   ======  ====  =========  ======================  ======================
   MB1     nmos  sink_n     1 × 0.70 / 0.38 (9)     1 × 1.35 / 0.38 (12)
   MB3     nmos  sink_n     1 × 0.35 / 0.38         1 × 0.35 / 0.38
   MB2     pmos  mirror_p   1 × 1.25 / 0.18 (12)    1 × 0.60 / 0.18 (12)
   MT      pmos  mirror_p   1 × 2.60 / 0.18         1 × 1.25 / 0.18
   M1A/B   pmos  pair       1 × 3.35 / 0.55 (12)    1 × 0.30 / 0.26 (6)
   M3A/B   nmos  load_n     1 × 0.90 / 0.55 (12)    1 × 2.05 / 0.8 (18)
   MG      nmos  load_n     1 × 3.55 / 0.55         2 × 7.90 / 0.8
   MGP     pmos  mirror_p   1 × 5.25 / 0.18         1 × 5.25 / 0.18
   MF      nmos  follower   4 × 6.80 / 0.8 (15)     3 × 1.20 / 0.55 (9)
   MS      nmos  sink_n     4 × 1.00 / 0.38         3 × 1.80 / 0.38
   MR      nmos  follower   1 × 6.80 / 0.8          1 × 1.20 / 0.55
   MRS     nmos  sink_n     1 × 1.00 / 0.38         1 × 1.80 / 0.38
   CC      mim              0.1 pF                  0.1 pF
   CG      mim              none                    2.0 pF
   CD      mim              0.5 pF                  0.5 pF
   ======  ====  =========  ======================  ======================

The searched currents are a bias leg of 5 uA and 2.5 uA, a tail of 10 uA and
5 uA, a gate stage of 20 uA and a follower of 60 uA and 40 uA, with a ratio of
4 and 3. ``ret_buf`` is 20 fingers (cs1p0) and 19 (cs0p5). The table gives
the figures predicted with the table's lookups at VREFW.

.. table::

   =======  ======  ===========  ========  ==========  ===========  ==========  =========
   variant  corner  supply (uA)  MF (uA)   PM closed   PM open      Zout        VRET −
                                           (deg)       (deg)        (ohm)       VREFW (mV)
   =======  ======  ===========  ========  ==========  ===========  ==========  =========
   cs1p0    tt      114.6        52.9      60.6        63.9         926         −1.04
   cs1p0    ss      111.3        53.0      62.4        65.4         1188        −1.36
   cs1p0    ff      118.7        52.6      57.8        61.6         773         −0.76
   cs0p5    tt      92.1         38.1      50.1        50.2         1671        −3.78
   cs0p5    ss      87.6         37.8      50.3        50.3         1722        −4.50
   cs0p5    ff      98.0         38.3      49.6        49.6         1606        −3.32
   =======  ======  ===========  ========  ==========  ===========  ==========  =========

Zout is the output impedance at 100 MHz with every S2 open. The least margin
is MS's, 73 mV at ss (cs1p0), and MT's, 80 mV at ss (cs0p5).

9.4 Figures on the benches
--------------------------

The write and loop-gain benches of section 5 run the new follower inside
``signoff run`` (runs of 2026-12-20 at commit fb8da92, both SIGNOFF OPEN). The
loop-gain bench breaks the servo loop between REP and INN, so the return bus
enters it only through the gate. The table gives the settling error and
VRET − VREFW at the end of each track, up step first, the write path's
current and the servo's phase margins.

.. table::

   =======  ======  ===============  ===============  ===========  ==========  ==========
   variant  corner  settling error   VRET − VREFW     write path   PM closed   PM open
                    (mV)             (mV)             (uA)         (deg)       (deg)
   =======  ======  ===============  ===============  ===========  ==========  ==========
   cs1p0    tt      0.050 / 0.012    1.04 / 1.03      259.0        60.0        63.7
   cs1p0    ss      0.046 / 0.025    0.77 / 1.39      248.3        61.8        65.1
   cs1p0    ff      0.002 / 0.000    0.76 / 0.76      271.3        57.3        61.5
   cs0p5    tt      0.446 / 0.121    4.04 / 3.68      169.0        50.1        50.1
   cs0p5    ss      0.158 / 0.014    3.36 / 4.58      159.9        50.3        50.3
   cs0p5    ff      0.128 / 0.030    3.44 / 3.35      180.6        49.6        49.6
   =======  ======  ===============  ===============  ===========  ==========  ==========

spec:write_settle is met in both variants at every corner, with 0.050 mV
(cs1p0) and 0.446 mV (cs0p5) at worst against 0.5 mV, and the write path
draws at most 271 uA against the 430 uA of its two budgets. The servo's
margins lie within 0.6° of the prediction. ``llascasizer writecheck``
compares the model with AC runs at ss and with the write bench's current
(section 7). The table gives the follower's figures of its run at commit
fb8da92.

.. table::

   ======================  ======  ==========  =========  ==========  =========
   figure                  unit    cs1p0 pred  cs1p0 sim  cs0p5 pred  cs0p5 sim
   ======================  ======  ==========  =========  ==========  =========
   output impedance        ohm     1188        1209       1722        1871
   margin, S2 open         deg     65.4        65.3       50.3        50.3
   margin, S2 closed       deg     62.4        61.9       50.3        50.3
   write path current      uA      245.7       248.2      156.6       159.8
   ======================  ======  ==========  =========  ==========  =========

The write path's current is the first measured figure of the power budget of
architecture section 4.3: 248 uA and 160 uA at ss, within 1.0 % and 2.0 % of
the sum of the two blocks' predictions.

9.5 Mismatch and power-up
-------------------------

The mismatch of the pair, the mirror, the gate stage and the follower and
shunt against their replicas moves VRET for every cell alike. The sizer
predicts its spread from the kit's Pelgrom coefficients
(sg13g2_moslv_mismatch.lib, 3.9 mV um and 2.2 mV um for VT), each device
carried to the servo's input or to the follower's VGS (``vret_sigma_mv`` in
sizes.json). The bench benches/vret/vret.sp gives VRET − VREFW at the
operating point of ``ret_buf`` alone, and ``signoff sim signoff/sca_channel.toml
vret --corner tt --samples 30`` ran it for 30 fixed-seed samples (runs of
2026-12-20 at commit fb8da92), read by ``python -m llascasizer.samples``. The
table gives the result.

.. table::

   =======  ============  ============  ===============  ==================
   variant  mean (mV)     sigma (mV)    worst (mV)       predicted sigma
                                                         (mV)
   =======  ============  ============  ===============  ==================
   cs1p0    −2.32         10.05         +20.71 (20)      9.39
   cs0p5    −2.00         19.06         +47.18 (20)      17.24
   =======  ============  ============  ===============  ==================

The prediction lies within 10 % of the samples' spread. The spread is far
beyond the 10 mV of the row vret, which signoff judges at the corners without
mismatch. It is dominated by the NMOS mirror of the servo and the shunt's
replica, whose areas are under 1 um2 in cs1p0 and 0.1 um2 in cs0p5's pair.
The search does not hold it, and signoff/pending lists it with the attempts
of section 9.6.

The bench benches/powerup/powerup.sp ramps VDD from 0 to 1.2 V over 1 us with
VREFW present and IB rising with VDD, with the row of 16 cells and every
switch open, and reads the last time VRET enters 10 mV of VREFW. ``signoff
sim`` ran it at each corner (runs of 2026-12-20 at commit fb8da92). The table
gives the time from the start of the ramp and VRET − VREFW at 3 us.

.. table::

   =======  ======  ============  ============
   variant  corner  time (ns)     VRET − VREFW
                                  (mV)
   =======  ======  ============  ============
   cs1p0    tt      573           −1.04
   cs1p0    ss      597           −1.36
   cs1p0    ff      543           −0.76
   cs0p5    tt      733           −3.78
   cs0p5    ss      774           −4.51
   cs0p5    ff      690           −3.32
   =======  ======  ============  ============

The servo reaches VREFW at every corner before VDD has reached 1.2 V.

9.6 Attempts and open figures
-----------------------------

Three changes of the search were run on cs0p5 to find a feasible design
(hand runs of 2026-12-20, each a change of the search of commit fb8da92 that
was not kept). With
200 moves instead of 100 the best design stayed the same. With the screen
run for designs within 0.2 of their bounds instead of 0.1, 54 of 652
designs were feasible, the best at 94 uA, but it takes a follower at gm/ID 6
and L 0.13 um whose VRET spreads by 33 mV (one sigma) and whose modelled write
path leaves 1.97 mV at 23 ns, and the same change chose a design of 52 mV
spread for cs1p0. The search therefore keeps 0.1.

Three bounds on the spread of VRET were tried as part of the VRET constraint,
in hand runs of 2026-12-20 of the same kind: the offset plus three sigmas within
10 mV, one sigma within 5 mV, and one sigma within 10 mV with the screen at
0.2. None found a feasible design in either variant. The best came to 22 and
23 fingers against 20 with a sigma of 3.1 mV and 5.2 mV, or missed settling.
The spread of VRET therefore stands in signoff/pending.

The switch sizes rest on a return-bus resistance of 100 ohm (``track.rout_ohm``
of the specification files). ``llascasizer size`` sizes the switches again
with the follower's own output impedance at 100 MHz at ss, 1032 ohm (cs1p0)
and 1014 ohm (cs0p5), and records the attempt in sizes.json
(``switches_again``, runs of 2026-12-21 at commit e5a6c35). For cs1p0 it finds
no size, because S1 cannot bring the cell time constant
(Ron(S1) + Ron(S2) + Rout) × Cs under 0.95 ns when Rout × Cs alone is about
1.0 ns. For cs0p5 it finds S1 of 5 fingers of 4.6 um against 1 finger of
4.7 um. A follower within 180 uA has a gm near 1 mS, so the term of
architecture section 4.1 cannot hold with a resistive Rout. The return bus's
capacitance carries the cell's charge at the cell's time constant, and the
write bench with the follower meets spec:write_settle, so the switches keep
their sizes and the finding stands in signoff/pending
(``llascasizer:stage:size_inputs``).

9.7 Model against the 60 ns bench
---------------------------------

``llascasizer writecheck`` holds the errors of the write path's model, with
the follower's prediction steps, against the same 60 ns runs of the write
bench as the settling model of section 8 (kind ``path``), within the factor
of 1.4. The table gives the run of 2026-12-20 at commit fb8da92 for the
chosen designs, as simulated / predicted in mV. A star marks a point outside
its bound.

.. table::

   =======  ======  =====  ==================  ==================  ==================
   variant  corner  step   15 ns               19 ns               23 ns
   =======  ======  =====  ==================  ==================  ==================
   cs1p0    tt      up     −0.70 / +0.43 *     +0.15 / +0.72 *     +0.06 / +0.20 *
   cs1p0    tt      down   −0.21 / −0.25       −0.04 / −0.04       −0.01 / −0.01
   cs1p0    ss      up     −10.86 / −14.51     −1.14 / −0.79 *     −0.04 / +0.05 *
   cs1p0    ss      down   +0.47 / +0.46       −0.05 / −0.09 *     −0.02 / −0.04 *
   cs1p0    ff      up     +0.28 / +1.57 *     +0.07 / +0.25 *     +0.00 / +0.01
   cs1p0    ff      down   −0.03 / −0.05 *     −0.00 / −0.00       +0.00 / +0.00
   cs0p5    tt      up     −1.89 / +6.89 *     +0.51 / +1.94 *     +0.38 / +0.84 *
   cs0p5    tt      down   +0.25 / +0.41 *     −0.09 / −0.07       −0.08 / −0.09
   cs0p5    ss      up     −16.47 / −14.51     −3.46 / −1.15 *     −0.28 / +0.40 *
   cs0p5    ss      down   +2.60 / +3.17       +0.54 / +0.77 *     +0.02 / +0.09 *
   cs0p5    ff      up     +1.42 / +5.14 *     +0.44 / +1.20 *     +0.11 / +0.23 *
   cs0p5    ff      down   −0.12 / −0.07 *     −0.05 / −0.06       +0.02 / +0.01
   =======  ======  =====  ==================  ==================  ==================

The model follows the bench's shape, the early excursion of the rising step
within 35 % at ss, but its write amplifier settles about 1.5 ns later on the
rising step, so it lies over the bench at 23 ns by up to 3.1 times (cs1p0)
and 2.2 times (cs0p5) at tt. It misses 10 and 12 of the 18 points, against
14 and 17 for the settling model of section 8 on the same runs. The misses stand in
signoff/pending as ``llascasizer:settle_model:VARIANT:design:path``. The
rejected designs, each with its own follower, miss 6 and 1 of 18.

10. Last stage
==============

The model ranks the designs, but the bench decides. ``llascasizer size``
renders the cheapest feasible designs of both searches, the write amplifier's
twelve of least current and the follower's, into the variant's own write and
loop benches with the bus wiring of ``[buses]``, and runs them in ngspice with
the corner's models in build/VARIANT/stage/. Pairs are tried in order of
their predicted supply current at the worst corner. Each pair runs ss first
and is dropped at its first miss, then tt and ff, and the first pair whose
simulated figures meet every target at the three corners is taken. At most
eight pairs a variant are simulated, and ``--jobs`` runs the benches of a
corner side by side. The table lists the targets.

.. table::

   ==================  =========================================  ===================
   figure              bench and measure                          target
   ==================  =========================================  ===================
   write_settle        write, error at the end of the track       0.5 mV / 2
   vret                write, VRET − VREFW at the far tap         ``vret_mv``, 5 mV
   write_supply        write, current of both blocks and IB       250 + 180 uA
   write_amp_pm        loop, write_amp with one cell tracking     60°
   ret_buf_closed_pm   loop, ret_buf with one cell tracking       45°
   ret_buf_open_pm     loop, ret_buf with every S2 open           45°
   ==================  =========================================  ===================

The design margin of 2 on settling is fixed by the specification file as an
allowance for layout and extraction, and no ratio of model to bench raises
it. After a miss, the ratio of the simulated to the predicted figure
rescales the model's target of that figure, and the next pair tried is the
cheapest whose predictions meet the rescaled targets, so the stage does not
walk through designs that sit on the old target. A missed settling error is
split between the blocks: the same write bench with an ideal source of VREFW
on the return bus gives the write amplifier's part, and the rest is the
follower's. Each part rescales its own block's target. Where no option of the
follower meets its rescaled part, the follower is searched again against it
with the write amplifier of the last pair, at most twice. A hand run of
cs0p5's earlier design at tt (2026-12-20 on main 285d651 with the stage of
this section) showed why the split is needed: 0.287 mV with the follower and
0.025 mV with an ideal return bus, so a rescaled target of the write
amplifier alone led the stage to dearer write amplifiers whose errors were
larger.

When no pair meets its targets, or a block has no feasible design, the tool
stops with an error that names the variant, the block, the figure and the
best simulated value, unless signoff/pending lists the miss as
``llascasizer:size:VARIANT:FIGURE``, where FIGURE is a figure of the table or
the refusal of a block (``ret_buf_settling``). The stage's record, every
simulated pair with its predicted and simulated figures at each corner, the
ratios and the rescaled targets, is ``blocks.last_stage`` of sizes.json, and
build/VARIANT/stage/record.json where the tool stops.

The table gives the record of both variants (``llascasizer size``, runs of
2026-12-21 at commit e5a6c35, in make and in .ci/run alike). Both took the first pair they simulated,
candidate B in both, so the model's ranking stood. Each design is named by its
rank among its block's options, with its drawn fingers in parentheses. The
write_settle figure is for the write bench's step, which VIN takes at the
previous cell's sampling edge, 2 ns before the track starts. A step at the
start of the track, which spec:write_settle also covers, leaves much less
margin at ss in both variants (the hand runs of section 1).

.. table::

   =======  ==========  ==========  ============  ==========  ============  ========  ========
   variant  write_amp   ret_buf     write_settle  vret        write_supply  write pm  ret pm
   =======  ==========  ==========  ============  ==========  ============  ========  ========
   cs1p0    B1 (37)     S1 (20)     0.034 mV ss   3.31 mV ss  206 uA ff     68.0° ff  80.4° ss
   cs0p5    B1 (34)     S2 (20)     0.091 mV ss   2.09 mV ss  176 uA ff     64.4° ff  66.8° ss
   =======  ==========  ==========  ============  ==========  ============  ========  ========

Each figure is the worst of tt, ss and ff, at the corner named. The model
predicted 0.142 mV and 0.289 mV of settling for the two pairs, the sum of the
write amplifier's screen and the follower's share, so at these designs it
lay over the bench. The benches of one pair at three corners took about 28 s
of ngspice, and the whole stage 16 s of wall time with two runs at once.

11. Open items
==============

signoff/pending holds the rows of this document. The two blocks have no
layout (step 7), so every row of the write path is held to their netlists,
where spec:write_settle, VRET, the write path's current and the phase margins
are met at the conditions of section 1. The goals on VRET and on the phase
margins are written, but signoff reads only the figures of its own rows, so
rows of the same bounds run the benches. The write bench prints no sample
delay until the column driver exists (step 5). The settling model and the
write path's model miss their bounds at the points of sections 8.2 and 9.7,
and the search of a variant takes longer than its 2 minute goal. VRET spread
by 10 mV to 19 mV with mismatch on the followers of commit fb8da92, the
searches bound neither INL nor mismatch yet, and the switch sizes rest on a
return bus of 100 ohm instead of the follower's own output impedance
(section 9.6).
