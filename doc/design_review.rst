.. ----------------------------------------------------------------------------
.. design_review.rst: review findings and the runs that cover them
.. ----------------------------------------------------------------------------

================================
Design review of the SCA channel
================================

1. First review
===============

The plan of the channel went through one design review before any design work,
by reviewers who worked concrete cases by hand and with a few operating points.
Each finding was fixed in the plan and no limit was eased. Most of the tests
that cover the findings do not exist yet, so the last column gives the step of
the order of work that adds each one. Steps 1 to 3 are built: the ``sca_cell``
netlist and layout, the hand calculation (doc/hand_calculation.rst), the
measured simulation rate (doc/simulation_rate.rst), the gm/ID tables
(doc/gmid_tables.rst) and the switch sizing (doc/switch_sizing.rst). Step 4
is built too: the write amplifier and the return-bus follower as netlists,
with the write and loop-gain benches and the settling model of the write path
(doc/write_path.rst).

The table lists the findings with their fix and the test or run that covers
them.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 32 23

   * - id
     - severity
     - failing case
     - fix
     - covered by (step)
   * - R1
     - high
     - A PMOS pair on a mirror load keeps every device saturated over only
       0.50 V of input common mode at ss 85 °C (0.41 V with the well at the
       source), so one end of the 0.10 V to 0.60 V range sits at the knee and
       costs 0.3 mV to 0.4 mV of INL.
     - Folded-cascode first stage with the pair's well tied to its common
       source. The sizer rejects any amplifier device with less than 50 mV of
       VDS − VDSsat at either end of the range at ss, ff and ss −20 °C. The
       write output NMOS may enter triode at 0.10 V and carries 0.1 mV of
       INL.
     - Sizer test with a design short of margin at one end, which must be
       rejected (4), built: ``llascasizer size`` refuses such a design, and
       tests/test_amplifier.py holds devices 1 mV short at 0.10 V and at
       0.60 V. With the tool sizes of 2026-12-20 the least margin is 50 mV
       (M6B of write_amp at ss, 0.10 V), and a fresh operating point agrees
       within 2.4 mV (doc/write_path.rst section 4). The rule decides the
       design: the tail at ss −20 °C and 0.60 V forces a weak-inversion pair
       (gm/ID 26), which fixes the ratio of bandwidth to slew rate, and a
       narrower pair or a larger Miller capacitor was refused by the rule.
       inl bench at three corners (5).
   * - R2
     - high
     - With S1 opened before S2, the charge S1 injects onto Cs falls almost
       linearly with the level (2.2 mV to 0.2 mV for a 15 um gate on 1.1 pF),
       so the best-fit line removes most of it and spec:inl passes under the
       fault.
     - The fault stays on spec:inl and the sizer predicts its INL. A goal
       holds write.sample_delay_ns between 0.6 ns and 1.6 ns at every corner,
       and a second entry of the same patch must fail it. A pass is listed as
       a miss. S1 is never widened and no edge is slowed.
     - Sizer prediction (3), built: 0.23 mV to 0.40 mV of INL under the
       fault at tt, ff and ss for both variants (0.045 % to 0.079 %), and
       0.28 mV in a simulation of the cell at ss (doc/switch_sizing.rst
       section 7). The fault is expected to pass spec:inl. Goal on the
       sample delay with the write bench (4). inl bench with and without the
       patch (5).
   * - R3
     - high
     - A quarter-width read pair at the same tail current loses at most 36 %
       of gm, so the read still settles in about 93 ns and
       spec:read_settle passes under the fault. A patch applied before the
       sizer derives Cc and the bias would leave no trace at all.
     - The patch changes only the emitted width of the pair and holds the
       tail current and Cc. The sizer prints the predicted settling of the
       faulted amplifier. A pass is listed as a miss and the margin is not
       cut.
     - read bench with and without the patch at ss, against the sizer
       prediction (5).
   * - R4
     - high
     - Without an explicit TMAX, ngspice steps no further than the print step
       (18,046 points for 3.6 us at 0.2 ns), so one variant's sign-off takes
       about 50 minutes on 2 cores and two variants do not fit in 60 minutes.
     - Explicit TMAX, coarse print step and ``.meas`` at fixed times. Short
       forms clock only the writes they need, the 1 us references are quiet
       runs of their own, and pedestal reads are the reset plus 100 ns. Every
       budget is restated from the measured rate.
     - Rate of a 16-cell row in doc/simulation_rate.rst (1, in part). It
       measured 15.6 s per simulated us for cs1p0, which puts one sign-off
       run of the channel at an estimated 70 min on 2 cores, so the budget
       stays open in signoff/pending. Rate with the column drivers (5), run
       times in every bench log (6), CI wall time on 2 cores after
       extraction (9).
   * - R5
     - medium
     - A cell holding one end of the range is connected to a write bus at the
       other end, and up to 0.55 pC through the return bus makes a follower
       with a 40 uA source path slew for 13.8 ns and pulls the bus below VSS,
       where the held cells' S2 leak 3 uV to 9 uV per write.
     - ret_buf sinks and sources the write charge (a source path of at least
       200 uA, or class AB), with an optional decoupling capacitor and a
       stability check in both load states. The budgets carry its slewing
       term and 220 uA. The write bench steps into a cell holding the
       opposite end, and the pattern bench inverts on every pass.
     - write bench in both directions at three corners (4), built: ret_buf
       is a class-AB follower whose output stage sources and sinks well
       beyond its 150 uA, with no decoupling capacitor, and its phase
       margins are 59° to 79° with S2 closed and open. In the signoff run of
       2026-12-20 (commit 6ce8c13) VRET ends each track within 2.2 mV of
       VREFW in both directions at tt, ff and ss for both variants
       (doc/write_path.rst section 5). The settling error of the same bench
       misses spec:write_settle through write_amp (section 6). The servoed
       follower that replaced it answers the falling step with its follower
       and the rising step with its shunt, and its model keeps the return
       bus at 0.139 V or more (cs1p0) and 0.170 V or more (cs0p5) during the
       write. The write bench meets spec:write_settle with it
       (doc/write_path.rst section 9, runs of 2026-12-20 at commit fb8da92).
       pattern bench (6). droop bench (12).
   * - R6
     - medium
     - The rms of N samples has a relative standard error of
       1/sqrt(2(N−1)), so a bench of 8 to 13 samples decides a 10 % kT/C
       check by its seed, and 16 reads let a 300 uV channel pass the 250 uV
       limit for about one seed in five.
     - The kT/C check has a bench of its own with at least 450 samples from
       many copies of the sized S2 and Cs. The short form of the noise bench
       reads at least 64 samples and prints N and the standard error.
     - kT/C bench against the hand script, and the noise bench (10).
   * - R7
     - low
     - A transmission gate at ss conducts least at 0.60 V (95 uS/um against
       121 uS/um at 0.55 V), so S1 sized at 0.55 V is 27 % too resistive at
       the top of the range.
     - The sizer searches the worst level over the range at each corner.
     - Switch-model test at 0.60 V at ss (3), built. The sizer finds the
       worst level of S1 at 0.60 V at every corner, and ``llascasizer
       switchcheck`` compares Ron of S1 at 0.60 V at ss with a transient of
       the cell (within 0.4 %). The review's figures belong to a 1 um finger,
       for which the tables give 95.0 uS/um at 0.60 V and 132 uS/um at 0.55 V.
   * - R8
     - low
     - With a shielded bottom read bus of about 0.12 pF the reset term
       sqrt(kT Cp)/Cs is 44 uV to 46 uV for 0.5 pF instead of 30 uV.
     - Noise budget corrected. Cp is taken from the extracted netlist and
       recorded with the sizes (9).
     - ``.noise`` of the read configuration against the budget term (10).
   * - R9
     - low
     - The plan traded S1 width against droop, although the read measures the
       charge of the reference plate.
     - Droop is modelled from S2 and S4 leakage and return-bus dips, and S1
       is sized for settling alone. Section 2.1 shows that S1 leakage still
       acts on the read through the level of the floating reference plate.
     - droop bench at 85 °C (12).

2. Second review
================

A second review of the plan was filed as an issue. It raised two cases from
hand reasoning, without simulation. The table lists them as C1 and C2 in the
form of section 1. C1 is treated below as case 2.1 and C2 as case 2.2.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 32 23

   * - id
     - severity
     - failing case
     - fix
     - covered by (step)
   * - C1
     - medium
     - A cell samples 0.60 V while the input falls 0.5 V in 3 ns, so both
       plates fall before S1 opens. The reference plate ends near VSS with
       0.30 V across S2. The planned droop bench held a quiet level and would
       not see this. With the hand sizes the case gave 0.59 mV at ss,
       2.83 mV at tt and 6.35 mV at ff, all at 85 °C, against 0.1 mV.
     - Section 4.4 of the plan is corrected. S1 leakage moves both plates
       and so sets the S2 and S4 leakage. The droop bench uses the falling
       input and writes into other cells during the hold.
     - Review decks (1), built: hold_ss85.sp, hold_tt85.sp and hold_ff85.sp
       in benches/review/ (section 2.1). droop bench (12).
   * - C2
     - medium
     - VREFW stood both for the return-bus level and for the gate of a
       flipped follower, whose VGS spans 423 mV to 494 mV over the corners.
       A fixed VREFW then moves VRET by about ±35 mV, and every row that
       removes an offset still passes.
     - VREFW is 0.30 V and ret_buf has unity gain. VRET must equal VREFW
       within 10 mV at every corner, and a goal holds write.vret_mv. No bench
       trims VREFW.
     - write bench with the goal on write.vret_mv (4), built: the largest
       deviation of VRET at the end of a track is 2.19 mV over both
       variants, directions and corners (signoff run of 2026-12-20, commit
       6ce8c13; section 2.2). A project row of the same bound judges the
       goal, which signoff cannot read.

Each case was run here on the shortest bench that shows it, with the cs1p0
cell rendered from specs/hand/cs1p0.toml. Its switches were S1 and S3
transmission gates of 15 um and 7 um, S2 of 6 um in 2 fingers (XM2) and S4 of
3.7 um, all at L = 0.13 um. The decks are in benches/review/ and
``benches/review/run`` renders the cell, copies the decks into build/review/
and runs them. Every figure in this section comes from that command, run on
2026-12-19.

The status of each case is one of: fixed, already handled, not built yet,
still open, or wrong.

.. table::

   ====  ===================================  ===============  ===========================
   case  subject                              status           decks
   ====  ===================================  ===============  ===========================
   2.1   stimulus of the droop bench          not built yet    hold_ss85.sp, hold_tt85.sp,
                                                               hold_ff85.sp
   2.2   meaning of VREFW and error of VRET   not built yet    follower_tt.sp,
                                                               follower_ss.sp,
                                                               follower_ff.sp
   ====  ===================================  ===============  ===========================

2.1 Stimulus of the droop bench
-------------------------------

The review holds that a droop bench with a quiet input misses the leakage that
real waveforms cause. A cell samples 0.60 V and the input then falls to
0.10 V. S1 is still closed for up to 1.6 ns after S2 opens, so both plates
fall by about 0.27 V and the reference plate ends near 0 V. S2 then has the
full return-bus level across it, while a quiet bench leaves it with almost
none. The limit of 0.1 mV on 1 pF over 2.5 us allows 40 pA. The review also
expects S1 leakage to pull both plates further down, towards −0.20 V on the
reference plate, and calls the statement of section 4.4 of the plan that S1
leakage is harmless wrong.

The leakage was taken from DC sweeps of a second cell with every switch open
and both plates forced. RET is at 0.30 V, RB and RO at VCMR (0.40 V) and WB at
0.10 V. The table gives the S2 and S4 currents into the reference plate at
85 °C.

.. table::

   =======  ======  ==========  ==========  ==========  ==========
   device   corner  REF 0.30 V  REF 0.03 V  REF 0 V     REF −0.20 V
   =======  ======  ==========  ==========  ==========  ==========
   S2       ss      0.1 pA      45 pA       115 pA      53.4 nA
   S2       tt      0.2 pA      499 pA      1.19 nA     358 nA
   S2       ff      0.7 pA      2.37 nA     5.53 nA     1.43 uA
   S4       ss      0.1 pA      36 pA       90 pA       40.4 nA
   S4       tt      0.4 pA      392 pA      924 pA      267 nA
   S4       ff      1.7 pA      1.84 nA     4.26 nA     1.05 uA
   =======  ======  ==========  ==========  ==========  ==========

At 0.03 V and below every current exceeds the 40 pA allowance, S2 at ss
included. With the reference plate at 0.30 V both stay under 2 pA.

The transient runs the cell alone with ideal buses. RET is held at 0.30 V and
RB at 0.40 V. The cell tracks 0.60 V, S2 opens at the sampling edge, and S1
opens 1.6 ns later. The read is an ideal amplifier that forces the reference
plate to VCMR with Cs in its feedback, so the read value depends on the charge
of the reference plate alone. Each case is read 10 ns after the sampling edge
and again 2.5 us later, and the droop is the difference. Four write-bus
stimuli were run:

* quiet: the bus stays at 0.60 V, as in the planned bench,
* fall: the bus falls to 0.10 V at 0.5 V per 3 ns from the sampling edge,
* write: as fall, then the bus toggles between 0.10 V and 0.60 V every 25 ns,
* sink: as fall, with an extra 200 pA drawn from the signal plate.

The table gives the reference-plate level and the change of the read value
over 2.5 us at 85 °C. A negative change is a lower VOUT.

.. table::

   ======  =========  ===========  ========  ========  ========  ========
   corner  REF after  REF after    quiet     fall      write     sink
           S1 opens   2.5 us
   ======  =========  ===========  ========  ========  ========  ========
   ss      −0.019 V   +0.003 V     −0.002    −0.59     −0.59     −0.69
   tt      −0.021 V   +0.050 V     +0.001    −2.83     −2.71     −3.06
   ff      −0.023 V   +0.078 V     −0.004    −6.35     −5.46     −6.69
   ======  =========  ===========  ========  ========  ========  ========

The droop figures are in mV and the REF columns are from the fall case. The
ss corner uses cap_wcs, tt cap_typ and ff cap_bcs. The decks set RELTOL to
1e-4, because the charge injected at the switch edges depends on the time
step at the default of 1e-3. Copies of hold_ss85.sp with these settings
changed read 0.53 mV to 0.55 mV in the fall case at the default, and 0.58 mV
to 0.59 mV at 1e-4, with TMAX of 0.1 ns or 1 ns.

The main claim of the review holds. The quiet bench reads less than 0.01 mV
at every corner and would pass, while the fall case exceeds the 0.1 mV limit
by a factor of about 6 at ss, 28 at tt and 64 at ff. The charge that flows
through S2 alone is 0.37 fC at ss and 1.6 fC at tt, and S4 adds the rest.
With an ideal return bus, writes into other cells lower the droop slightly,
because S1 leaks less out of the signal plate while the bus is at 0.60 V.
They still belong in the bench, because the real follower dips during writes
(R5).

The second part of the claim does not hold for this cell. The reference plate
reaches −0.02 V when S1 opens, mostly from the fall and the charge S2
injects, and it then rises in every case, because S2 and S4 leak into it
faster than S1 and S3 leak out of the signal plate. With the signal plate at
0.28 V, S1 and S3 together draw 62 pA out of it at tt and 0.74 nA at ff, and
at ss they drive 91 pA into it.

Section 4.4 of the plan is nevertheless wrong in its wording. After S1 and S2
open, the two plates float as one node pair, held only by their stray
capacitance. S1 leakage changes the charge of the signal plate and not that
of the reference plate, so it does not change the read value directly. It
does move the reference plate with the signal plate, and the level of the
reference plate sets the S2 and S4 leakage, which does change the read. The
sink case shows this. The 200 pA drawn from the signal plate (0.5 fC over
2.5 us) adds 0.10 mV of droop at ss, 0.23 mV at tt and 0.34 mV at ff. It
follows that a pair left long enough settles where S2 and S4 supply the same
current that S1 draws, and the read value then drifts at the full S1 leakage.

The status is not built yet. The droop bench is a stretch row of step 12,
and it must follow these rules:

* The cell samples 0.60 V and the input falls to 0.10 V at the slew limit of
  the write amplifier from the sampling edge, with S1 opening at the late end
  of its window (1.6 ns).
* Full-swing levels are written into the other cells for the 2.5 us hold,
  through the transistor-level return-bus follower.
* The droop is the read value after 2.5 us against a read of the same sample
  10 ns after the sampling edge, at 85 °C at every process corner.
* The quiet hold is kept as a second case, and the row is judged on the worse
  of the two.

Section 4.4 of the plan should say that S1 leakage moves both plates and acts
on the read through S2 and S4, and section 1 of doc/hand_calculation.rst now
says so. The droop model of the sizer must include the reference-plate level
after the worst fall and the S1 leakage. With the hand sizes the droop row
does not pass under this stimulus at any corner, so S2 and S4 were to be sized
against it in step 3. The sizer of step 3 sizes them for Ron and charge only
and weighs no leakage, and the tool sizes of S2 and S4 are as wide as the
hand sizes or wider, so the droop row stays open in signoff/pending.

2.2 Meaning of VREFW
--------------------

The review notes that VREFW has no fixed value. A unity-gain class-AB follower
needs VREFW = 0.30 V, whereas a flipped voltage follower with an NMOS input
gives VRET = VREFW − VGS and so needs about 0.7 V to 0.8 V, a value that moves
with process and temperature. VOUT = VIN + VCMR − VRET then moves by the full
change of VGS, and because the inl, pattern and pedestal rows all remove a
constant offset, no row sees it.

The run is an NMOS follower of 20 um / 0.5 um in 4 fingers at 200 uA, with
its source held at VRET = 0.30 V, its bulk at VSS and its drain at VDD. The
gate is swept and VREFW is read where the drain current reaches 200 uA. The
table gives VGS = VREFW − 0.30 V in mV.

.. table::

   ======  =======  ======  ======
   corner  −20 °C   27 °C   85 °C
   ======  =======  ======  ======
   tt      471      459     443
   ss      521      509     494
   ff      423      410     394
   ======  =======  ======  ======

The case holds. The required VREFW lies between 0.69 V and 0.82 V. At the
three sign-off corners (ff −20 °C, tt 27 °C, ss 85 °C) VGS spans 423 mV to
494 mV. A VREFW fixed at the tt value of 0.759 V therefore gives VRET from
0.265 V at ss to 0.336 V at ff, and the output range moves by −36 mV to
+35 mV with it. The sizer holds only 50 mV of VDS − VDSsat at the ends of the
output range, so most of that margin would be gone.

ret_buf and the write bench were added in step 4 and follow these rules. In
the signoff run of 2026-12-20 (commit 6ce8c13) the largest deviation of VRET at
the end of a track, in magnitude, was 2.19 mV (cs1p0) and 1.76 mV (cs0p5), both at ss, against
10 mV (doc/write_path.rst section 5). With the servoed follower it was 1.39 mV
and 4.58 mV, both at ss (signoff runs of 2026-12-20 at commit fb8da92), while
mismatch spreads it by 10 mV and 19 mV (doc/write_path.rst section 9.5). The
rules are:

* VREFW is 0.30 V in every bench and at every corner, and is never adjusted
  per corner.
* ret_buf has unity gain from VREFW to VRET. Any level shift inside it must be
  cancelled within the block, so an open-loop flipped follower with an NMOS
  input is not acceptable.
* VRET must equal VREFW within ±10 mV at every corner, after the write charge
  has settled. The tolerance is a fifth of the 50 mV saturation margin at the
  ends of the output range, so at least 40 mV of that margin is left.
* The write bench prints write.vret_mv, the magnitude of VRET − VREFW in mV
  at the end of each track, and a project goal with max = 10 holds it.
  signoff's goals check reads only the figures of its own rows, so a project
  row of the same bound judges it (the tool: row sca_channel:goals:write.vret_mv
  of signoff/pending).

The level table of the plan should list VREFW = 0.30 V beside VRET.

3. Review of the revised simulation budget
==========================================

The rate measured in step 1 showed that the simulation budget of section 4.5
of the plan did not close. Sections 2.3, 3, 4.4, 4.5, 7.1, 7.4 and 7.5 of the
plan were revised and then reviewed once more, by one reviewer who had only
the requirements and the plan. The reviewer recomputed the budget and ran a
few small ngspice decks. Each finding was fixed in the plan and no limit was
eased.

The table lists the findings with their fix and the step whose test or run
covers them.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 32 23

   * - id
     - severity
     - failing case
     - fix
     - covered by (step)
   * - B1
     - high
     - The time table priced one reference for each settling bench, although
       the write and read benches step in both directions. It priced the
       droop and PSRR benches as quiet, although both write, and charged
       cs0p5 0.8 of the cost of cs1p0, although both variants extract to the
       same instance count once every switch is one finger. Priced as
       written, CI needed about 70 min on 2 cores.
     - The table is restated with two quiet references for each settling
       bench (TMAX 10 ns once the step has settled), clocked droop and PSRR
       benches, equal variants, 12 instances for each column driver and
       noise reads of 50 ns. The restated estimate is 66 min on 2 cores
       against 60 min, and it stays in signoff/pending with its figure until
       a measured run closes it.
     - CI wall time on 2 cores under ``taskset`` after each step that adds
       simulation, built. Section 6 of doc/simulation_rate.rst gives the
       whole ``.ci/run`` of commits 172cd50, f254588 and 4c46c02, still
       without the channel, as 4 min 25 s, 5 min 11 s and 5 min 59 s. The
       CI-time row of signoff/pending keeps the budget open, with one
       sign-off run of the channel estimated at 70.6 min at the row rate
       against 29 min. Rate of the channel with its column drivers (5).
   * - B2
     - high
     - Every step of a trnoise source is a breakpoint. On a clocked cell row
       a step of 0.25 ns gave 7.7 times the points of the clocked run, and a
       check counted 1,762 points in 1 us without the source and 19,976 with
       it. Steps at round values that fell on gate edges stopped ngspice with
       a time step too small, and a step of twice the track time constant
       reproduced only 0.46 of the ``.noise`` variance.
     - Each sampled noise term is a single trnoise source that steps once a
       write period, which the track network passes whole, with its rms taken
       from ``.noise``. No step falls on a clock edge, and the noise bench is
       priced from a measured run.
     - Static trnoise against ``.noise`` within 10 %, and every noise deck
       run once through a full write and read at every corner (10), not
       built.
   * - B3
     - medium
     - While the schematic rows stay outside CI, a row before extraction can
       regress without failing any landing.
     - Not adopted as a CI gate, because the schematic runs would add about
       40 min on 2 cores. ``make characterise`` runs them at three corners,
       fails on a miss that signoff/pending does not list and names its run
       in the datasheet. It is run in every issue that changes a circuit.
     - ``make characterise`` (9), not built. Nothing runs the schematic rows
       yet, and signoff/pending lists them as an open item
       (``llascasizer:bench:schematic_rows``).
   * - B4
     - medium
     - Section 7.5 of the plan counted on a locked pending row
       ``llascasizer:*`` that the lock did not hold. The project had
       therefore marked all 48 of its own rows 'tool:', and signoff printed
       them as faults of signoff itself.
     - The locked list now holds ``llascasizer:*``, and 'tool:' is kept for
       faults of signoff.
     - ``signoff lock`` with the marks dropped (4), done. On 2026-12-20
       ``grep -c 'tool:' signoff/pending`` gave 0, and ``signoff lock``
       printed LOCK PASS with 0 of 1 locked files missing or changed and
       0 pending rows off the locked list.
   * - B5
     - medium
     - The droop bench read the held cell right after the write and again
       after the hold. The first read left the reference plate near 0.32 V,
       far from the level at which S2 and S4 leak, so the figure hardly moved
       with the hold (0.01 mV between 0.3 us and 2.5 us) and measured the
       read injection instead. It overstated ss by 4.6 times and understated
       ff by 42 %.
     - Three cells hold the same sample and each is read once, the first
       right after the writes, the second after 0.5 us and the third after
       2.5 us. A quiet case is run as well, and the worse figure counts.
     - droop bench at two hold times (12), not built.

The reviewer also checked the following points and found no fault:

* VREFW of 0.30 V into a unity-gain buffer with a PMOS input leaves at least
  0.36 V for the tail and 0.39 V across the pair at every corner.
* The pedestal read of 50 ns leaves 0.24 mV unsettled, which is common to
  every cell within about 1 uV.
* Seeding the pattern bench by ``.ic`` changes the reconnection charge by 1 %
  to 2 %.
* A single S1 finger of 15 um fits beside the array of 41 um.

One point is not confirmed. Under a layout fault a bench probes only nets
that are labelled in the top cell, and the write bench reads the gates of S1
and S2 for write.sample_delay_ns.

4. Review of the revised write path
===================================

The first write path missed the settling row and the power budget, so the plan
was revised: the amplifiers are sized by search on a settling model, the write
amplifier among three candidate topologies, and the return-bus follower
becomes a servoed source follower. One reviewer with only the requirements and
the plan worked cases through it by hand and with the project's gm/ID tables.
Each finding was fixed in the plan and no limit was eased.

The table lists the findings with their fix and the test or run that covers
them.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 32 23

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - D1
     - high
     - Moving the input range down to 0.05 V with VCMR and VRET fixed puts
       the read output at 0.15 V, where the output NMOS of the read
       amplifier keeps −6 mV to 21 mV of margin at ss 85 °C, against 50 mV.
     - VCMR moves with the floor (VCMR = VRET + 0.20 V − VIN low), so the read
       output starts at 0.20 V, and the read amplifier is checked at both new
       ends.
     - The range study of the write-amplifier search: ``llascasizer size``
       with the range from 0.05 V and, through ``--vin-low 0.10`` (``make
       study``), from 0.10 V, with VCMR moved with the floor in both
       (doc/write_path.rst section 3, runs of 2026-12-20 at commits f3225e4
       and 8d3892f). The chosen write amplifier draws 170 uA and 95 uA from
       0.05 V against 175 uA and 107 uA from 0.10 V, so the specification
       files keep 0.05 V and VCMR 0.45 V, and tests/test_spec.py holds the
       moved VCMR. The read amplifier's margin test at the new VCMR is not
       built, because the read amplifier is not (signoff/pending,
       ``llascasizer:review:d1_read_amp``).
   * - D2
     - high
     - A search that holds the predicted error at 23 ns to half the limit
       sits on that target. A bench 20 % slower than the model has 2.7 times
       the limit at 23 ns, yet a 20 % test of the time to settle passes.
     - The model is compared with the error itself at 15 ns, 19 ns and 23 ns
       on a bench with a 60 ns track, in both directions at three corners,
       within a factor of 1.4, and the slew time within 20 %. The worst ratio
       sets the design margin where it exceeds 2.
     - ``llascasizer writecheck`` on three designs of each variant at tt, ss
       and ff, built (doc/write_path.rst section 8, run of 2026-12-20 at
       commit 552a0f6). 34 of 108 errors and 7 of 36 slew times fall
       outside their bounds and stand in signoff/pending. The worst ratio of
       the errors has no bound, because the bench's ringing crosses zero
       near some read times, so the largest error from each read time on is
       compared as well. Its worst ratio at 23 ns is 0.664 (the bench 1.51
       times the model), under 2, so the margin of 2 stands. The write
       amplifier is now chosen by the search's screen, and on the chosen and
       rejected designs of commit f3225e4 the bench exceeds the screen by up
       to 9.1 times at 23 ns, which would make the margin 9.1; with 10 the
       search finds no feasible design, so the margin stays 2 and the finding
       stands in signoff/pending (doc/write_path.rst section 8.3).
   * - D3
     - medium
     - During RST the read amplifier's input follows its output to VCMR, and
       a 6.9 ns follower time constant leaves 8.2 mV at 30 ns, which R then
       puts on the bottom read bus as 1.46 mV at the output.
     - The sizer holds the reset residue at the output to 0.1 mV, and the
       read bench adds a read that follows a read of the other end.
     - Read bench with the opposite-end read at three corners, not built.
   * - D4
     - medium
     - A servoed source follower of 150 uA has about 0.2 pF of Cgs to the
       return bus and a gate held only by the servo's output, so the write
       charge moves the gate and leaves 1.1 mV to 5.9 mV at 23 ns.
     - The follower's model includes its gate node, and the gate capacitor
       and the servo's output stage are search variables.
     - The search of ``ret_buf`` judges every design on a large-signal model
       of the whole write path, both followers with their gate nodes, the
       servo's devices and the tracking cell, and varies the gate capacitor,
       the servo's gate stage and its Miller capacitor
       (doc/write_path.rst section 9). A first servo with a diode-loaded
       first stage and its gate held by CG alone left 21 mV to 41 mV of VRET
       offset in hand runs, and a two-stage servo with its Miller capacitor
       on the gate replaced it. The chosen designs drive the gate from a
       20 uA stage and take no gate capacitor (cs1p0) or 2 pF (cs0p5). The
       write bench with the new follower at tt, ss and ff in ``signoff run``
       (runs of 2026-12-20 at commit fb8da92) leaves at most
       0.050 mV (cs1p0) and 0.446 mV (cs0p5) at the end of the track, and
       ``llascasizer writecheck`` holds the model against the 60 ns bench;
       the points outside the factor of 1.4 stand in signoff/pending
       (``llascasizer:settle_model:VARIANT:design:path``).
   * - D5
     - medium
     - The margin rule applied to the RST, R and bus-reset switches and to a
       lead-compensation MOS, all at VDS near zero, so every read amplifier
       and every candidate C failed it.
     - The rule applies by device role, with switches and resistor-mode
       devices exempt and named in sizes.json.
     - The write amplifier's search applies the rule by role: its lead MOS
       (MC of candidate C) is exempt as a resistor and its output NMOS at the
       bottom of the range, both named in sizes.json (``exempt``).
       tests/test_search.py holds the lead MOS at VDS 0 as exempt and a
       saturated device 1 mV short of 50 mV as refused, and the search
       reports the refusal counts of every candidate, with candidate C
       feasible in both variants and A and B refused by their finger
       budget (doc/write_path.rst section 3). The switches of the read
       amplifier are not built.

5. Review of the sizer's choice
===============================

The write path sized by search met write_settle on its benches, but trials
outside those benches showed that the search had chosen against a model that
left out the bus wiring, INL and mismatch, and that nothing simulated its
choice. The plan was revised and reviewed once more, and no limit was eased.
E4, E5 and F1 (INL and mismatch in the search) belong to the next repair of
the sizer and are not built here.

The table lists the findings with their fix and the test or run that covers
them. The runs named ``size of 2026-12-21`` are ``llascasizer size`` of both
variants on the merged work of this repair (sizes.json ``last_stage``,
doc/write_path.rst section 10).

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 32 23

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - E1
     - high
     - A specification file of another Cs was refused because the code held a
       list of two variants, two benches included build/cs1p0/, and with the
       list extended a variant whose follower had no feasible design left
       ``llascasizer size`` with exit 0 and missed write_settle on the bench.
     - A variant is its specification file, whose ``variant`` field must equal
       its stem. Every bench is rendered into build/VARIANT/benches/. The tool
       stops with an error that names the variant, the block and the figure
       when a block has no feasible design or no simulated design meets its
       targets, unless signoff/pending lists ``llascasizer:size:VARIANT:FIGURE``.
     - tests/test_netlist.py renders every bench and the layout of a made-up
       variant from a committed sizes file without a search, and refuses a
       file whose variant differs from its stem. tests/test_laststage.py stops
       the tool on a block without a feasible design and on an unlisted miss
       of the last stage, and lets a listed one go on.
   * - E2
     - high
     - The sizer assumed 0.1 pF of wiring a bus and the write bench carried
       none. cs0p5's 0.446 mV at tt became 0.73 mV with 0.1 pF on each bus.
     - ``[buses]`` of the specification file holds a capacitance and a
       resistance a bus (0.1 pF and 100 ohm). The model carries the
       capacitance on each amplifier's output and the resistance in series
       with the far cell, and the write, loop, vret and powerup benches carry
       both as a ladder of four RC sections with the switched cells on the far
       tap.
     - tests/test_netlist.py sums the ladder of every rendered bench against
       the specification file (0.2 pF in, 0.2 pF out) and refuses a missing
       or doubled wiring line; tests/test_writepath.py holds the model's loads
       with the wiring against a hand calculation. The last stage runs the
       write and loop benches with the wiring at tt, ss and ff.
   * - E3
     - high
     - The linear screen that chooses the write amplifier underestimated the
       bench by up to 9.1 times, and cs0p5 sat at 0.446 mV, 11 % under the
       limit, before wiring and layout.
     - The search's last stage is ngspice. The cheapest pairs of both
       searches run in the write and loop benches with the wiring, ss first,
       and the first whose figures meet every target is taken.
     - tests/test_laststage.py: a first design just past and a second just
       within (the second is taken), the same in the other order, a miss at a
       later corner, and a missing, garbled or doubled figure (refused). Size
       of 2026-12-21: both variants took their first simulated design, with
       at most 0.091 mV (cs0p5) and 0.034 mV (cs1p0) at the end of the track.
   * - F2
     - high
     - A last stage held to the limit over a margin that grows with the
       model's worst ratio would ask the bench for 0.06 mV to 0.17 mV, and the
       cheapest designs, which sit on the model's target, would all miss.
     - The simulated error is held to the limit over the fixed settle_margin
       of 2. After a miss, the ratio of simulated to predicted figure rescales
       the model's target, and the next pair is the cheapest that meets it. A
       missed settling error is split with a run on an ideal return bus, so
       that each block's part rescales its own target, and the follower is
       searched again against its part where no option meets it.
     - tests/test_laststage.py: the rescaled target skips designs that sit on
       the old one, the split rescales the follower alone, and the searches
       of the follower and the simulated designs are limited by count. The
       record of every simulated design is in sizes.json.
   * - F3
     - high
     - Eight designs and a 9 to 14 minute search did not fit a sizer of
       minutes, and the whole CI came to 72 to 76 min on 2 cores.
     - Search on the model at most 2 min a variant on one core, the last
       stage priced at about 50 core-seconds a design, and the CI time
       measured on 2 cores.
     - doc/simulation_rate.rst section 7 and the CI-time row of
       signoff/pending.
   * - F4
     - medium
     - If ``make`` built every specification file but ``make check`` signed
       off two named variants, a new variant would land green without
       sign-off.
     - The Makefile's VARIANTS, every stem of ``specs/*.toml`` unless the command
       line names others, is the one list that is built and signed off.
     - tests/test_makefile.py runs ``make -n`` of the build and the sign-off
       loop with a made-up list and finds the same variants in both.
   * - F5
     - medium
     - Lumped wiring in decks shared with sign-off would be counted twice once
       the benches run the extracted channel, and inside a block it would fail
       LVS.
     - The wiring sits at the bench level between the cell instances and
       leaves the benches when they instantiate the extracted
       ``sca_channel`` (step 9).
     - The ladders are lines of the rendered benches, outside the netlists of
       the blocks that LVS compares, and tests/test_netlist.py reads them from
       the benches. Their removal belongs to step 9, not built.
   * - F6
     - high
     - The write path as built leaves more than the 250 uV rms of spec:noise
       across Cs at the sampling edge, before any read noise.
     - Not fixed. Neither search weighs the noise of its block.
     - Nothing yet. sca_channel:spec:noise stays in signoff/pending.
