.. ----------------------------------------------------------------------------
.. switch_sizing.rst: switch model and sizes of the storage cell
.. ----------------------------------------------------------------------------

====================================
Storage cell switches: tool sizing
====================================

1. Design
=========

``llascasizer size specs/VARIANT.toml`` sizes the four switches of
``sca_cell`` from the gm/ID tables and writes build/VARIANT/sizes.json with
every device and the predicted figures. The netlist and the layout of the
cell are rendered from that file. The hand sizes of
doc/hand_calculation.rst stay in specs/hand/ for the decks of that document
and of doc/design_review.rst.

S1 and S2 set the track settling of the cell, S3 and S4 add a pole to the
read loop, and S2 and S4 set the pedestal spread through the charge they
inject. S1 and S3 are transmission gates with equal NMOS and PMOS sizes, and
S2 and S4 are NMOS devices. Every device has the shortest L and whole fingers.

2. Switch model
===============

The model reads the tables of the five MOS corners at their sign-off
temperatures (tt at 27 °C, ff at −20 °C, ss at 85 °C, sf and fs at 27 °C).

.. table::

   =======================  =====================================================
   quantity                 taken from
   =======================  =====================================================
   Ron                      1 / gds at VDS = 0, the gate at the rail and the
                            body at VSS (NMOS) or VDD (PMOS), devices in parallel
   worst level              largest Ron over the passed range, scanned in 5 mV
                            steps and refined by a golden-section search
   bus capacitance          Cdd of the open device with the passed level across
                            it, overlap and junction included
   released charge          channel and overlap charge at the on bias, and the
                            overlap integrated over the rest of the gate swing
   opening step             gate ramp rail to rail in the specified edge time
   =======================  =====================================================

The opening step follows the charge of each device along the gate ramp. While
a channel conducts, the charge it releases is split evenly between its ends,
and the channel carries current between them as their voltages part. The far
end is the load, Cs in series with the resistance that holds the other plate,
and the near end is held at the level through its own resistance (Rout of
ret_buf for S2, none for S1, whose write bus is taken as ideal). Once the
channel is off only the overlap couples, and the overlap capacitance is
integrated over the rest of the swing, because it shrinks by about 10 % as the
region under it depletes. A strongly driven switch or a slow edge therefore
leaves less charge on the load than half of what it releases.

The model took three attempts, each compared with the 16-cell ramp of
section 6 (cs1p0 at ss). The table gives the error at the bottom of the range
and the INL of the ramp.

.. table::

   =================================================  ============  ========
   model                                              error 0.10 V  INL
   =================================================  ============  ========
   half of the released charge on the load            −3.36 mV      0.05 mV
   gate ramp, overlap at zero bias beyond the source  −1.44 mV      0.22 mV
   gate ramp, overlap integrated over the swing       −1.90 mV      0.23 mV
   simulation of the cell                             −2.19 mV      0.28 mV
   =================================================  ============  ========

benches/switch/opening_ss.sp opens a 3 x 4.8 um NMOS, PMOS and transmission
gate onto 1.1047 pF in series with 326 Ω at ss, at 0.10 V, 0.30 V and
0.60 V. The single devices agree with the last model within 1.5 % and the
transmission gate within 7 % (tests/test_switches.py, run of 2026-12-20).
The remaining difference comes from the two gates of a transmission gate
acting together while both edges run.

3. Specification file
=====================

The specification file holds the choices of one variant. Corners, supply,
temperatures, the input range and the bench timing come from the locked
limits file and are not repeated. A field that is missing, of the wrong type,
outside its physical range, off the 5 nm grid or unknown stops the tool with
a message that names it. The table lists the fields of the two files.

.. table::

   ======================  ========  ========  ===============================================
   field                   cs1p0     cs0p5     meaning
   ======================  ========  ========  ===============================================
   cells                   16        16        cells of the channel, levels of the inl ramp
   cs.value_pf             1.0       0.5       Cs, rounded to whole units
   cs.unit_um              9.1       9.1       side of one cap_cmim unit
   levels.vin_low_v        0.10      0.10      bottom of the input range
   levels.vret_v           0.30      0.30      return bus, passed by S2
   levels.vcmr_v           0.40      0.40      read reference, passed by S4
   timing.blank_ns         2.0       2.0       blanking, checked against the track time
   timing.gate_edge_ps     100       100       rail-to-rail gate edge (assumed)
   track.tau_ns            1.0       1.0       cell time constant budget
   track.rout_ohm          100       100       output resistance of ret_buf (assumed)
   track.s2_share          0.25      0.25      share of the budget for Ron(S2) x Cs
   track.margin            0.05      0.05      budget kept back from S1
   read.cp_pf              0.30      0.30      bottom read bus and amplifier input (assumed)
   read.switch_tau_ns      0.5       0.5       budget of (Ron3 + Ron4) x Cser
   read.s4_share           0.30      0.30      share of that budget for S4
   switches.l_um           0.13      0.13      channel length
   switches.max_finger_um  5.0       5.0       widest finger
   switches.max_fingers    8         8         most fingers of one device
   switches.step_um        0.05      0.05      finger width step
   switches.level_step_mv  5         5         scan step of the worst-level search
   ======================  ========  ========  ===============================================

4. Sizing
=========

The switches are sized in the order S2, S4, S3, S1, because each later rule
uses the devices before it. A rule must hold at every one of the five
corners, with Cs at the capacitor corner of the sign-off corner (cap_wcs at
ss, cap_bcs at ff, cap_typ elsewhere).

.. table::

   ======  ===============================================================  ===============
   switch  rule                                                             least of
   ======  ===============================================================  ===============
   S2      Ron(S2) x Cs ≤ s2_share x τ at VRET                              released charge
   S4      Ron(S4) x Cser ≤ s4_share x switch τ at VCMR                     released charge
   S3      (Ron(S3) + Ron(S4)) x Cser ≤ switch τ at the worst output level  gate width
   S1      cell τ ≤ (1 − margin) x τ at the worst input level               gate width
   ======  ===============================================================  ===============

Cser is Cs Cp / (Cs + Cp). The cell time constant is
(Ron1 + Ron2 + Rout) x Cs, with the plate capacitance of the open S3 and S4
and of the plate sides of S1 and S2 each charged through the resistance
between it and a driven node. For each finger count the smallest finger width
that meets the rule is found by bisection, and the finger count of least cost
is kept, the fewer fingers on a tie.

5. Sizes and predicted figures
==============================

The table gives the sizes of ``llascasizer size`` for both variants, each
device with L = 0.13 um (run of 2026-12-20 on commit 1e59677).

.. table::

   ======  ==========================  ==========================
   switch  cs1p0                       cs0p5
   ======  ==========================  ==========================
   Cs      8 units, 1.005 pF           4 units, 0.503 pF
   S1      3 x 4.80 um, NMOS and PMOS  2 x 3.55 um, NMOS and PMOS
   S2      2 x 3.25 um                 3 x 1.25 um
   S3      2 x 3.45 um, NMOS and PMOS  2 x 2.90 um, NMOS and PMOS
   S4      2 x 1.90 um                 3 x 1.15 um
   ======  ==========================  ==========================

S2 and S4 take two or three narrow fingers, because PSP gives a
multi-finger device less overlap per width, so the same Ron releases less
charge. One finger that meets the same rule releases 6 % to 9 % more charge
at tt (S2 of cs1p0, 6.05 um, 10.44 fC against 9.62 fC).

The table gives the predicted figures of cs1p0 at each corner (same run).
Ron of S1 and S3 is at the worst level shown, the time constants are the
worst over their range, and the S2 step is with S1 holding 0.35 V.

.. table::

   ======  ===============  ======  ===============  ======  ========  ========  ========
   corner  S1               S2      S3               S4      cell τ    switch τ  S2 step
   ======  ===============  ======  ===============  ======  ========  ========  ========
   tt      367 Ω at 0.600   188 Ω   1022 Ω at 0.676  515 Ω   0.670 ns  0.355 ns  4.72 mV
   ff      252 Ω at 0.600   161 Ω   688 Ω at 0.690   421 Ω   0.473 ns  0.250 ns  5.59 mV
   ss      518 Ω at 0.600   226 Ω   1473 Ω at 0.668  636 Ω   0.948 ns  0.498 ns  4.05 mV
   sf      400 Ω at 0.600   201 Ω   986 Ω at 0.651   575 Ω   0.718 ns  0.361 ns  4.59 mV
   fs      323 Ω at 0.600   175 Ω   1058 Ω at 0.700  459 Ω   0.612 ns  0.351 ns  4.87 mV
   ======  ===============  ======  ===============  ======  ========  ========  ========

The table gives the same figures for cs0p5.

.. table::

   ======  ===============  ======  ===============  ======  ========  ========  ========
   corner  S1               S2      S3               S4      cell τ    switch τ  S2 step
   ======  ===============  ======  ===============  ======  ========  ========  ========
   tt      792 Ω at 0.600   366 Ω   1236 Ω at 0.672  613 Ω   0.647 ns  0.347 ns  4.92 mV
   ff      537 Ω at 0.600   310 Ω   829 Ω at 0.686   496 Ω   0.439 ns  0.239 ns  5.81 mV
   ss      1128 Ω at 0.600  445 Ω   1790 Ω at 0.664  763 Ω   0.944 ns  0.496 ns  4.23 mV
   sf      859 Ω at 0.600   396 Ω   1194 Ω at 0.647  690 Ω   0.697 ns  0.354 ns  4.79 mV
   fs      698 Ω at 0.600   338 Ω   1280 Ω at 0.700  542 Ω   0.584 ns  0.342 ns  5.06 mV
   ======  ===============  ======  ===============  ======  ========  ========  ========

The worst level of S1 is the top of the input range at every corner, as
design review R7 expects. The worst level of S3 moves from 0.647 V at sf to
the top of the output range at fs. The ss corner sets every size, and the
cell τ of 0.948 ns (cs1p0) and 0.944 ns (cs0p5) sits under the 0.95 ns
target. The capacitance that one cell adds to each bus is given below at ss,
the larger of the two ends of the passed range.

.. table::

   =======  ===============  ================  ==================  ==================
   variant  write bus (S1)   return bus (S2)   read output (S3)    bottom read (S4)
   =======  ===============  ================  ==================  ==================
   cs1p0    18.3 fF          4.5 fF            8.3 fF              2.6 fF
   cs0p5    8.6 fF           2.7 fF            7.0 fF              2.5 fF
   =======  ===============  ================  ==================  ==================

Sixteen cells put 293 fF (cs1p0) and 138 fF (cs0p5) of S1 on the write bus,
without the wiring.

6. Comparison with simulation
=============================

``llascasizer switchcheck`` simulates each sized cell at ss (85 °C, cap_wcs)
in one ngspice run and compares the figures of sizes.json with it. The track
part closes S1 and S2, feeds RET through Rout from 0.30 V and steps WB from
0.59 V to 0.60 V. τ is half the time between the 1 − 1/e and 1 − e⁻³
crossings of V(SIG) − V(REF), and Ron is the voltage across each switch over
its current two predicted time constants after the step. The S2 part holds
WB at 0.35 V and opens S2 with a 100 ps edge. The R2 part is a ramp of 16
cells from 0.10 V to 0.60 V, each with S2 closed and its own RET resistor,
in which S1 opens first. A miss fails the command unless signoff/pending
lists it as ``llascasizer:switch_model:VARIANT:FIGURE``.

The table gives the run of 2026-12-20 on commit 1e59677 (ngspice 3.5 s and
3.0 s).

.. table::

   =======  ==========  ==========  ==========  =======  =====
   figure   cs1p0 sim   cs1p0 pred  cs0p5 sim   cs0p5    limit
                                                pred
   =======  ==========  ==========  ==========  =======  =====
   Ron S1   515.8 Ω     +0.36 %     1124 Ω      +0.40 %  10 %
   Ron S2   226.3 Ω     −0.02 %     444.8 Ω     −0.02 %  10 %
   cell τ   0.9435 ns   +0.50 %     0.9406 ns   +0.40 %  10 %
   S2 step  4.100 mV    −1.23 %     4.321 mV    −2.07 %  20 %
   R2 low   −2.187 mV   −13.3 %     −2.471 mV   −12.8 %  20 %
   R2 high  −0.838 mV   −4.67 %     −1.059 mV   −3.01 %  20 %
   R2 INL   0.278 mV    −18.1 %     0.273 mV    −14.8 %  30 %
   =======  ==========  ==========  ==========  =======  =====

The prediction columns give the error of the prediction against the
simulation. The tests compare the model with the decks of
doc/hand_calculation.rst as well. Ron x W of a 4 um finger agrees within 3 %
at tt, ss and ff, the hand sizes give Ron of all four switches within 3 % of
the simulated cell, and the total charge of S2 as it opens agrees within 5 %.
The write-bus capacitance of the open S1 of cs1p0 at ss, 18.32 fF at 0.10 V
and 18.11 fF at 0.60 V, agrees with an AC run of the cell to 0.01 %
(tests/test_switches.py, run of 2026-12-20). The S2 step of the
hand sizes at ss agrees within 9 % at both ends of the range and with a
500 ps edge.

One time constant was also worked by hand from the simulated Ron of cs1p0 at
ss: (515.8 Ω + 226.3 Ω + 100 Ω) x 1.1047 pF = 0.930 ns, 1.9 % under the
predicted 0.948 ns and 1.4 % under the simulated 0.9435 ns. The prediction
adds 16 ps for the plate capacitances, which the simulation shows as 13 ps.
The test of the hand sizes compares the model's τ with the 0.931 ns of
doc/hand_calculation.rst section 5 within 3 %.

7. S1 opened before S2
======================

Design review R2 expects that opening S1 first, which the S1 and S2 order
fault does, leaves the INL row passing. With S2 still closed, the charge S1
leaves on the signal plate stays on Cs and reaches the read value. It falls
with the level, because the NMOS of S1 carries less channel charge at the top
of the range, and the best-fit line removes most of it. The table gives the
predicted error at both ends of the inl ramp and the INL of the 16 levels
(``llascasizer size``, run of 2026-12-20 on commit 1e59677).

.. table::

   =======  ======  ============  ============  ========  =========
   variant  corner  error 0.10 V  error 0.60 V  INL       INL % of
                                                          0.5 V
   =======  ======  ============  ============  ========  =========
   cs1p0    tt      −2.22 mV      −0.88 mV      0.298 mV  0.060 %
   cs1p0    ff      −2.65 mV      −1.00 mV      0.383 mV  0.077 %
   cs1p0    ss      −1.90 mV      −0.80 mV      0.227 mV  0.045 %
   cs0p5    tt      −2.53 mV      −1.13 mV      0.306 mV  0.061 %
   cs0p5    ff      −3.02 mV      −1.28 mV      0.396 mV  0.079 %
   cs0p5    ss      −2.15 mV      −1.03 mV      0.232 mV  0.046 %
   =======  ======  ============  ============  ========  =========

The simulated INL at ss is 0.278 mV (cs1p0) and 0.273 mV (cs0p5), section 6.
Every figure stays under the 0.2 % limit of the inl row, so the fault is
expected to pass that row. The gate edges of the column driver, the write
amplifier's output impedance and the timing of the input are not in this
prediction.

8. Runs
=======

``make sizes`` runs ``llascasizer size`` for both variants, and ``make``
renders the netlists and layouts from the result. One variant takes 22 s to
26 s on one core, most of it in the worst-level searches of S1 and S3
inside the bisection. ``llascasizer switchcheck`` takes about 7 s of ngspice
for both variants, and pytest runs it once.

9. Not covered
==============

The following were not modelled or simulated here.

- Rout of ret_buf, Cp + Cin of the read loop and the gate edge are figures
  of the specification files until the blocks that set them are sized. The
  switches must be sized again from the blocks' own figures.
- The ss corner at −20 °C has no table, so it is not searched.
- Each switch device takes 2 or 3 fingers. The budget of architecture
  section 4.5 allows one finger a device, which needs finger widths up to
  about 15 um in the tables.
- Mismatch of the charge of S2 and S4, so the pedestal spread is not
  predicted.
- Leakage of the switches at 85 °C, which sets the droop row.
