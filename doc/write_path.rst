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

A linear model built from the same operating points gives the loop gain with
the load broken at INN, the closed-loop bandwidth and the output impedance.
Every node of the block is a node of the model, the bias nodes included, and
each device contributes gm, gmb, gds, its gate, drain and gate-bulk
capacitances and the excess of cdg over cgd as a transcapacitance. The Miller capacitors follow the
MIM corner of the sign-off corner (+10 % at ss, −10 % at ff). The loads come
from the predicted switch figures: 16 times the capacitance of an open S1 (or
S2) on the bus, 0.1 pF of wiring, and Cs through Ron(S1) + Ron(S2) + 100 Ω
for the connected cell.

The write itself, with its slew, is predicted by the settling model of
section 8, which joins both blocks and the cell in one network. One variant,
with the settling model at three corners, takes about 140 s.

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
build/VARIANT/sizes.json written by ``make`` at commit 552a0f6, whose device
sizes are those of the benches. The table gives the phase margins in degrees.

.. table::

   =======  ======  ===============  ===============  ===============
   variant  corner  write_amp        ret_buf, S2      ret_buf, S2
                    pred. / sim.     closed           open
   =======  ======  ===============  ===============  ===============
   cs1p0    tt      62.5 / 58.2      66.2 / 63.4      72.8 / 71.7
   cs1p0    ss      59.7 / 54.9      62.0 / 59.0      67.9 / 66.6
   cs1p0    ff      65.8 / 62.0      71.9 / 69.7      79.5 / 79.0
   cs0p5    tt      67.3 / 64.7      69.6 / 68.1      72.9 / 72.0
   cs0p5    ss      64.0 / 61.0      65.1 / 63.3      68.0 / 66.9
   cs0p5    ff      71.1 / 69.2      75.9 / 75.0      79.7 / 79.3
   =======  ======  ===============  ===============  ===============

``write_amp`` of cs1p0 misses the 60° goal at ss and tt, and the row stands in
signoff/pending. Every margin of ``ret_buf`` exceeds its 45° goal. The model
of ``write_amp`` lies 1.9° to 4.8° above the loop bench (section 7), so a
search that holds the predicted margin to 60° must leave room for it.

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

``llascasizer writecheck`` compares the small-signal predictions at ss with
AC runs of each variant: the closed loop with one cell tracking (the time
constant from the −3 dB bandwidth of the write bus), the output impedance of
``ret_buf`` at 100 MHz with every S2 open, and the three broken loops. Each
figure must agree within 20 % or stand in signoff/pending with both figures.
The table gives the run of 2026-12-20 at commit 552a0f6.

.. table::

   ==========================  ======  ==========  =========  ==========  =========
   figure                      unit    cs1p0 pred  cs1p0 sim  cs0p5 pred  cs0p5 sim
   ==========================  ======  ==========  =========  ==========  =========
   write_amp time constant     ns      1.012       0.956      1.015       0.941
   write_amp phase margin      deg     59.7        55.6       64.0        61.8
   ret_buf output impedance    ohm     151.4       168.3      151.0       167.8
   ret_buf margin, S2 open     deg     67.9        66.8       68.0        67.0
   ret_buf margin, S2 closed   deg     62.1        59.3       65.1        63.5
   ==========================  ======  ==========  =========  ==========  =========

Every figure agrees within 20 %. The first model of this block, which held the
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

The model's phase margin of ``write_amp`` is still 2° to 4° high at ss,
because it lacks a few degrees of phase lag at 150 MHz to 300 MHz against the
loop bench. The
loop bench of section 5 gives the margin that the phase-margin row judges.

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
must agree within 20 %. Three designs of each variant are run: the design of
section 3, one with 1.1 pF of Miller capacitance (``miller1p1``) and one with
300 uA output stages and out_n at gm/ID 16 (``out300``), each sized by the
tool from a specification file in tests/cases/specs/. These are the designs
"Miller capacitance 1.1 pF" and "output 300 uA" of section 6.

The table gives the run of 2026-12-20 at commit 552a0f6 for the design of
section 3, as simulated / predicted in mV (slew time in ns). A star marks a
point outside its bound.

.. table::

   =======  ======  =====  ==================  ==================  ==================  ==============  ===============
   variant  corner  step   15 ns               19 ns               23 ns               23 ns envelope  slew (ns)
   =======  ======  =====  ==================  ==================  ==================  ==============  ===============
   cs1p0    tt      up     -12.34 / -14.55     +0.46 / +0.92 *     -2.20 / -2.24       2.58 / 2.68     5.45 / 4.51
   cs1p0    tt      down   +4.31 / +2.40 *     +3.27 / +2.72       +2.36 / +1.57 *     2.36 / 1.57     1.43 / 1.50
   cs1p0    ss      up     -3.25 / -5.48 *     -7.66 / -7.71       +0.97 / +1.14       2.45 / 2.42     6.17 / 5.20
   cs1p0    ss      down   +8.92 / +6.69       +0.69 / +0.14 *     +2.70 / +2.23       2.88 / 2.31     1.84 / 2.11
   cs1p0    ff      up     -2.79 / -3.81       -1.73 / -1.37       -2.11 / -1.95       2.11 / 1.95     4.59 / 3.64 *
   cs1p0    ff      down   +5.64 / +3.78 *     +3.38 / +2.65       +1.95 / +1.48       1.95 / 1.48     1.19 / 1.18
   cs0p5    tt      up     -9.15 / -11.00      -0.94 / -0.56 *     -1.96 / -1.97       2.20 / 2.25     5.71 / 4.74
   cs0p5    tt      down   +4.93 / +3.23 *     +2.99 / +2.41       +2.25 / +1.57 *     2.25 / 1.57     1.46 / 1.54
   cs0p5    ss      up     -0.63 / -2.72 *     -6.40 / -6.67       -0.44 / -0.13 *     2.00 / 2.05     6.46 / 5.43
   cs0p5    ss      down   +8.88 / +6.79       +1.82 / +1.12 *     +2.22 / +1.84       2.33 / 1.89     1.87 / 2.14
   cs0p5    ff      up     -3.18 / -4.00       -1.78 / -1.44       -2.05 / -1.90       2.05 / 1.90     4.83 / 3.89
   cs0p5    ff      down   +5.32 / +3.59 *     +3.20 / +2.55       +1.85 / +1.44       1.85 / 1.44     1.14 / 1.17
   =======  ======  =====  ==================  ==================  ==================  ==============  ===============

Over all six design runs, 34 of 108 errors fall outside the factor of 1.4: 16
at 15 ns, 10 at 19 ns and 8 at 23 ns. Seven of 36 slew times miss 20 %, six of
them on the down step of ``miller1p1`` and ``out300`` and one on the up step
of cs1p0 at ff. The model rings with the period of the bench, about 11 ns at
tt, and holds the slow tail, but for the design of section 3 its error at
15 ns is 1.2 to 4.3 times the bench's on the up step and 0.56 to 0.76 times on
the down step. Its loop phase margin is 2° to 4° high at ss (section 7). Its
early down step is slower, because the bench's write bus undershoots the new
level faster in the first 2 ns and the cell covers most of the 30 % to 70 %
of its step by charge sharing with that bus. Points near a zero crossing of
the ringing cannot agree within a factor at all. Each (variant, design, kind)
that misses stands in signoff/pending as
``llascasizer:settle_model:VARIANT:DESIGN:KIND`` with its worst point.

8.3 Design margin
-----------------

The worst ratio of the point errors has no bound. At cs0p5 ``miller1p1``, ss,
down step, 23 ns the bench gives +0.166 mV where the model gives −0.003 mV,
because the model's ringing crosses zero there. A settling target on the
point error would therefore get no usable margin from this comparison. The
largest error from each read time to 60 ns (the envelope) does not cross
zero. At 23 ns 34 of 36 envelope ratios lie within the factor of 1.4, and all
between 0.664 and 1.095 (34 of 36 within 1.4 at 19 ns, 26 of 36 at 15 ns).
The worst at the end of the track is the design of section 3 on cs1p0, tt,
down step, 1.57 mV predicted against 2.36 mV simulated, so the bench exceeds
the model by at most 1.51 times there. That lies under 2, so a search that
holds the predicted envelope at 23 ns to half the limit keeps the margin of
architecture section 5.5. ``llascasizer writecheck`` prints this ratio as the
worst envelope ratio at the end of the track.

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

9. Open items
=============

signoff/pending holds the rows of this document. The two blocks have no
layout (step 7), so every row of the write path is held to their netlists.
They draw 0.94 mA to 1.04 mA against the 500 uA of the power budget, and they
are 605 fingers against 90 extracted instances of the instance budget. The
goals on VRET and on the phase margins are written, but signoff reads only
the figures of its own rows, so rows of the same bounds run the benches. The
write bench prints no sample delay until the column driver exists (step 5).
The settling model misses its bounds at the points of section 8.2, and each
design and kind of miss stands in signoff/pending with its worst point.
