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
reference plate through S2. Both blocks are the same two-stage follower with
their own currents. The first stage is a folded cascode with a PMOS pair whose
well is tied to its common source, an NMOS fold and a low-voltage PMOS
cascode mirror. The output is a push-pull pair driven by a floating class-AB
control, so both blocks can source and sink far more than their quiescent
current. Two cascoded Miller capacitors of cap_cmim run from the fold nodes
(FB and SB) to the output. Each block makes its own bias voltages from the
current into IB, and the class-AB references are two stacked diodes on each
side. The output NMOS of ``write_amp`` is allowed to enter triode at the
bottom of the range (design review R1). No decoupling capacitor is drawn on
the return bus, because ``ret_buf`` meets its phase margins and holds VRET
within 2.2 mV of VREFW without one. The specification field
``ret_buf.decoupling_pf`` adds MIM units on the return bus when it is not
zero.

The table lists the ports of both blocks. The channel ties INN to OUT; the
loop-gain bench breaks that connection.

.. table::

   =====  =========  ===============================================================
   port   direction  function
   =====  =========  ===============================================================
   INP    input      VIN for ``write_amp``, VREFW for ``ret_buf``
   INN    input      inverting input, tied to OUT in the channel
   OUT    output     write bus (``write_amp``) or return bus (``ret_buf``)
   IB     input      10 uA bias current into the block, from the bias block
   VDD    supply     1.2 V
   VSS    supply     ground and substrate
   =====  =========  ===============================================================

2. Sizing
=========

``llascasizer size specs/VARIANT.toml`` sizes both blocks after the cell
switches. The specification file gives, for each block, the branch currents,
the Miller capacitance and a gm/ID and L for each of twelve device roles. The
sizer reads the current density of each role from the tt table at that gm/ID
and builds every device from whole fingers of at most 10 um. Mirror outputs
sit at other VDS than their references, so the tail, the fold sinks and the
class-AB reference pair are then scaled until the tt table gives their own
current at mid-range (the tail and the cascode branches within 1 %, the output
within 1 %).

An operating-point model then solves every node of each block from the tables
at ss, ff and ss at −20 °C, at both ends of the input range for
``write_amp`` (0.10 V and 0.60 V) and at 0.30 V for ``ret_buf``, whose input
never moves. Each mirror output carries the current that the table gives at
its own VDS, and the class-AB loop is closed by searching the quiescent
current. The margin rule of design review R1 refuses a design in which any
device keeps less than 50 mV of VDS − VDSsat (VDSsat is PSP's ``vdss``, stored
in the tables) at any of those points, except the output NMOS of
``write_amp`` at 0.10 V. The message names the device, the corner and the
level.

A linear model built from the gm, gds and capacitances of the same operating
points gives the loop gain with the load broken at INN, the closed-loop
bandwidth and the output impedance. The loads come from the predicted switch
figures: 16 times the capacitance of an open S1 (or S2) on the bus, 0.1 pF of
wiring, and Cs through Ron(S1) + Ron(S2) + 100 Ω for the connected cell. One
variant takes about 65 s.

The slew time is predicted for ``write_amp`` only, as the range times the
Miller capacitance over the tail current. The input of ``ret_buf`` never
moves, and the write charge reaches it as a load step that its class-AB output
answers; the model holds no limit of that output, so no slew time of
``ret_buf`` is predicted, and the write bench's VRET figure stands for it.

3. Device sizes
===============

Both variants use the same specification sections and get the same devices.
The table gives fingers × finger width / L in um from
build/cs1p0/sizes.json that ``make`` wrote on 2026-12-20 with the code of
commit 0f86ae6. The roles share a gm/ID: mirror_n 24.6, mirror_p
21.7, pair 25.9, cascode_n 19.8, source_p 12.5, cascode_p 17, float_n and
float_p 24, out_n 15, out_p 13, shift_n 28.5, shift_p 5.

.. table::

   ======  ====  ==============  ===================  ===================
   device  kind  role            write_amp            ret_buf
   ======  ====  ==============  ===================  ===================
   MB1     nmos  mirror_n        2 × 9.95 / 0.5       2 × 9.95 / 0.5
   MB3     nmos  mirror_n        2 × 9.95 / 0.5       2 × 9.95 / 0.5
   MB7     nmos  mirror_n        2 × 9.95 / 0.5       2 × 9.95 / 0.5
   MB9     nmos  mirror_n        2 × 9.95 / 0.5       2 × 9.95 / 0.5
   MB2     pmos  mirror_p        4 × 9.95 / 0.5       4 × 9.95 / 0.5
   MB5     pmos  mirror_p        4 × 9.95 / 0.5       4 × 9.95 / 0.5
   MB8     pmos  mirror_p        4 × 9.95 / 0.5       4 × 9.95 / 0.5
   MB4A    nmos  cascode_n       1 × 4.95 / 0.26      1 × 4.95 / 0.26
   MB4B    nmos  shift_n         11 × 9.15 / 1        11 × 9.15 / 1
   MB6     pmos  shift_p         1 × 2.05 / 1         1 × 2.05 / 1
   MR1     nmos  float_n         2 × 6.05 / 0.26      2 × 6.05 / 0.26
   MR2     nmos  out_n           1 × 3.40 / 0.18      1 × 3.10 / 0.18
   MR3     pmos  float_p         5 × 8.10 / 0.26      5 × 8.10 / 0.26
   MR4     pmos  out_p           1 × 7.05 / 0.18      1 × 6.40 / 0.18
   MT      pmos  mirror_p        37 × 9.75 / 0.5      36 × 9.95 / 0.5
   M1A/B   pmos  pair            51 × 9.90 / 0.26     51 × 9.90 / 0.26
   M3A/B   nmos  mirror_n        29 × 9.90 / 0.5      24 × 9.85 / 0.5
   M4A/B   nmos  cascode_n       4 × 8.05 / 0.26      2 × 9.90 / 0.26
   M5A/B   pmos  source_p        18 × 9.50 / 2        11 × 9.60 / 2
   M6A/B   pmos  cascode_p       7 × 9.30 / 0.26      4 × 10.00 / 0.26
   MFP     pmos  float_p         14 × 9.40 / 0.26     9 × 9.00 / 0.26
   MFN     nmos  float_n         4 × 9.80 / 0.26      3 × 8.05 / 0.26
   MOP     pmos  out_p           5 × 9.90 / 0.18      5 × 9.90 / 0.18
   MON     nmos  out_n           3 × 7.90 / 0.18      3 × 7.90 / 0.18
   CCN/P   mim   Miller          16.275 × 16.275      16.275 × 16.275
   ======  ====  ==============  ===================  ===================

``write_amp`` is 323 fingers and ``ret_buf`` 282. The pair is this wide
because the margin rule at ss −20 °C with the input at 0.60 V leaves the tail
about 0.13 V, which a PMOS pair meets only in weak inversion.

4. Bias currents and margins
============================

The table gives the branch currents and the current drawn from VDD that the
sizer predicts at mid-range (0.35 V for ``write_amp``), from the same
build/cs1p0/sizes.json. The supply current includes the 10 uA
into IB.

.. table::

   =========  ======  =========  ============  ===========  ===========
   block      corner  tail (uA)  cascode (uA)  output (uA)  supply (uA)
   =========  ======  =========  ============  ===========  ===========
   write_amp  tt      150        65.1          149          512
   write_amp  ss      147        65.7          134          493
   write_amp  ff      156        63.5          172          542
   ret_buf    tt      150        40.8          148          462
   ret_buf    ss      146        41.6          133          443
   ret_buf    ff      156        38.9          173          493
   =========  ======  =========  ============  ===========  ===========

Together the two blocks draw 0.94 mA to 1.04 mA, more than the 1 mW of the
whole channel (spec:power) and more than the 280 uA and 220 uA of the power
budget. The tail of 150 uA is what the slew needs with 0.8 pF of Miller
capacitance, and the six bias legs of each block carry about 15 uA each.
Both stand in signoff/pending (llascasizer:budget:power_write_path).

The least VDS − VDSsat of each point of the margin rule is listed below, from
the same run. The output NMOS of ``write_amp`` at 0.10 V is exempt and is
given apart.

.. table::

   ==========  =====  ======================  ===============================
   block       input  corner                  least margin (device, mV)
   ==========  =====  ======================  ===============================
   write_amp   0.10   ss, 85 °C               M6B 50, MON −62 (exempt)
   write_amp   0.60   ss, 85 °C               MB4B 62
   write_amp   0.10   ff, −20 °C              M6A 82, MON −41 (exempt)
   write_amp   0.60   ff, −20 °C              M4B 80
   write_amp   0.10   ss, −20 °C              M5B 62, MON −19 (exempt)
   write_amp   0.60   ss, −20 °C              M5A 55
   ret_buf     0.30   ss, 85 °C               MB4B 62
   ret_buf     0.30   ff, −20 °C              M4B 83
   ret_buf     0.30   ss, −20 °C              M5B 54
   ==========  =====  ======================  ===============================

The operating-point model was compared with a fresh ngspice operating point of
the rendered ``write_amp`` (tests/test_writepath.py). At ss −20 °C and 0.60 V
every node agrees within 10 mV and every margin within 10 mV. At ss 85 °C and
0.10 V, the point of the least margin, the worst node differs by 1.8 mV, the
worst margin by 2.4 mV (M6A) and the output current by 1.2 %. The pair and the
tail of the margin rule (MT) leave 59 mV at ss −20 °C and 0.60 V.

5. Predicted and simulated figures
==================================

The loop-gain bench (benches/loop/loop.sp) breaks each follower at INN with an
L-C break and drives the real loads: 16 cells on the write bus with one
tracking for ``write_amp``, and for ``ret_buf`` the return bus with that cell's
S2 closed and with every S2 open. The write bench (benches/write/write.sp)
steps VIN over the full range in both directions into a cell that holds the
other end, with the gates from bench sources. Both benches ran inside
``signoff run`` on 2026-12-20 at commit 6ce8c13, on the netlists of the two
blocks and the extracted ``sca_cell``, and the CI run of commit d3c9d51 gave
the same worst figures. The predictions are those of
build/VARIANT/sizes.json of the same day. The table gives the phase margins in
degrees.

.. table::

   =======  ======  ===============  ===============  ===============
   variant  corner  write_amp        ret_buf, S2      ret_buf, S2
                    pred. / sim.     closed           open
   =======  ======  ===============  ===============  ===============
   cs1p0    tt      57.6 / 58.2      62.0 / 63.4      69.6 / 71.7
   cs1p0    ss      57.2 / 54.9      61.3 / 59.0      68.4 / 66.6
   cs1p0    ff      58.1 / 62.0      63.2 / 69.7      71.1 / 79.0
   cs0p5    tt      62.6 / 64.7      66.0 / 68.1      69.9 / 72.0
   cs0p5    ss      62.1 / 61.0      65.0 / 63.3      68.7 / 66.9
   cs0p5    ff      63.4 / 69.2      67.4 / 75.0      71.3 / 79.3
   =======  ======  ===============  ===============  ===============

``write_amp`` of cs1p0 misses the 60° goal at ss and tt, and the row stands in
signoff/pending. Every margin of ``ret_buf`` exceeds its 45° goal.

The write bench gives the settling error and the deviation of VRET from VREFW
at the end of each track, up step first, in mV.

.. table::

   =======  ======  ===============  ===============
   variant  corner  settling error   VRET − VREFW
   =======  ======  ===============  ===============
   cs1p0    tt      2.22 / 2.27      1.09 / 1.34
   cs1p0    ss      1.10 / 2.70      2.19 / 1.95
   cs1p0    ff      2.11 / 1.93      1.25 / 1.24
   cs0p5    tt      1.97 / 2.18      1.28 / 1.36
   cs0p5    ss      0.35 / 2.15      1.76 / 1.67
   cs0p5    ff      2.06 / 1.84      1.25 / 1.25
   =======  ======  ===============  ===============

VRET stays within 2.2 mV of VREFW, well inside the 10 mV of the goal. The
sizer predicts only the static part, −0.04 mV to −0.08 mV from the loop gain
of 72 dB to 78 dB, so most of the deviation is the write charge that the
follower has not yet returned. The settling error misses the 0.5 mV of
spec:write_settle by four to five times in both variants (section 6).

The bench takes 10 s to 13 s of one thread a corner, and the loop-gain bench
5 s to 7 s. Its TMAX of 0.2 ns (2 ns in the quiet references) was checked once
at ss on cs1p0 against a run at one fifth of it: the settling errors moved by
0.014 mV and 0.002 mV, inside 5 % of the limit (0.025 mV). The loop-gain bench
gives every node 1e12 Ω to ground (``rshunt``, the size of the default gmin),
because the three broken loops together failed every gmin and source step.
Single copies without it gave the same margins within 0.001°.

6. Write settling
=================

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
reached 0.5 mV at both corners, so spec:write_settle stands in
signoff/pending as missed with 2.70 mV, its worst figure. The next attempt
needs a mirror whose pole clears the crossover, for example one that does
not share the supply headroom of the output branch.

7. Model against simulation
===========================

``llascasizer writecheck`` compares the predictions at ss with one run of
each variant: a full-range step with one cell tracking (the slew rate between
30 % and 70 % of the step), an AC run of the closed loop (the time constant
from the −3 dB bandwidth), the output impedance of ``ret_buf`` at 100 MHz with
every S2 open, and the three broken loops. Each figure must agree within 20 %
or stand in signoff/pending with both figures. The table gives the run of
2026-12-20 at commit 6ab093d.

.. table::

   ==========================  ======  ==========  =========  ==========  ======
   figure                      unit    cs1p0 pred  cs1p0 sim  cs0p5 pred  cs0p5
                                                                          sim
   ==========================  ======  ==========  =========  ==========  ======
   write_amp slew time         ns      2.73        6.26       2.73        6.38
   write_amp time constant     ns      0.584       0.956      0.496       0.941
   write_amp phase margin      deg     57.2        55.6       62.1        61.8
   ret_buf output impedance    ohm     127         168        127         168
   ret_buf margin, S2 open     deg     68.4        66.9       68.7        67.0
   ret_buf margin, S2 closed   deg     61.3        59.3       65.0        63.5
   ==========================  ======  ==========  =========  ==========  ======

The phase margins agree within 4 % here, and within 10 % of the loop-gain
bench at every corner of section 5, where the model is low at ff. The slew time, the time constant and the output
impedance miss. The slew model takes the tail current into the Miller
capacitors, but with the full load the class-AB output carries little more
than its quiescent current while it slews, so the rate is 80 V/us instead of
180 V/us. The bandwidth and the output impedance miss by 25 % to 47 % although
the crossover agrees, which points at the capacitance of the output node and
of the wide output devices. The misses stand in signoff/pending as
``llascasizer:write_model:VARIANT:FIGURE``.

8. Open items
=============

signoff/pending holds the rows of this document. The two blocks have no
layout (step 7), so every row of the write path is held to their netlists.
They draw 0.94 mA to 1.04 mA against the 500 uA of the power budget, and they
are 605 fingers against 90 extracted instances of the instance budget. The
goals on VRET and on the phase margins are written, but signoff reads only
the figures of its own rows, so rows of the same bounds run the benches. The
write bench prints no sample delay until the column driver exists (step 5).
