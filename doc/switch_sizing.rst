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
                            overlap times the rest of the gate swing
   opening step             gate ramp rail to rail in the specified edge time
   =======================  =====================================================

The opening step follows the charge of each device along the gate ramp. While
a channel conducts, the charge it releases is split evenly between its ends
and flows back through the channel towards the held side, so a strongly
driven switch or a slow edge leaves less on the load. Once the channel is off
only the overlap couples. The load is Cs in series with the resistance of the
switch that holds the far plate. A fixed half share of the released charge
predicted an INL of 0.05 mV under the fault of section 6 where a simulation
of the cell gave 0.37 mV, and the ramp model replaced it.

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

   ======  ==============================================================  ===============
   switch  rule                                                            least of
   ======  ==============================================================  ===============
   S2      Ron(S2) x Cs ≤ s2_share x τ at VRET                             released charge
   S4      Ron(S4) x Cser ≤ s4_share x switch τ at VCMR                    released charge
   S3      (Ron(S3) + Ron(S4)) x Cser ≤ switch τ at the worst output level gate width
   S1      cell τ ≤ (1 − margin) x τ at the worst input level              gate width
   ======  ==============================================================  ===============

Cser is Cs Cp / (Cs + Cp). The cell time constant is
(Ron1 + Ron2 + Rout) x Cs, with the plate capacitance of the open S3 and S4
and of the plate sides of S1 and S2 each charged through the resistance
between it and a driven node. For each finger count the smallest finger width
that meets the rule is found by bisection, and the finger count of least cost
is kept, the fewer fingers on a tie.

5. Sizes and predicted figures
==============================

The table gives the sizes of ``llascasizer size`` for both variants, each
device with L = 0.13 um (run of 2026-12-20 on commit 14856b2).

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
charge. One finger that meets the same rule releases 6 % to 8 % more charge
at tt (S2 of cs1p0, 6.05 um, 10.47 fC against 9.65 fC).

The table gives the predicted figures of cs1p0 at each corner (same run).
Ron of S1 and S3 is at the worst level shown, the time constants are the
worst over their range, and the S2 step is with S1 holding 0.35 V.

.. table::

   ======  ===============  ======  ===============  ======  ========  ========  ========
   corner  S1               S2      S3               S4      cell τ    switch τ  S2 step
   ======  ===============  ======  ===============  ======  ========  ========  ========
   tt      367 Ω at 0.600   188 Ω   1022 Ω at 0.676  515 Ω   0.670 ns  0.355 ns  4.42 mV
   ff      252 Ω at 0.600   161 Ω   688 Ω at 0.690   421 Ω   0.473 ns  0.250 ns  5.16 mV
   ss      518 Ω at 0.600   226 Ω   1473 Ω at 0.668  636 Ω   0.948 ns  0.498 ns  3.83 mV
   sf      400 Ω at 0.600   201 Ω   986 Ω at 0.651   575 Ω   0.718 ns  0.361 ns  4.33 mV
   fs      323 Ω at 0.600   175 Ω   1058 Ω at 0.700  459 Ω   0.612 ns  0.351 ns  4.52 mV
   ======  ===============  ======  ===============  ======  ========  ========  ========

The table gives the same figures for cs0p5.

.. table::

   ======  ===============  ======  ===============  ======  ========  ========  ========
   corner  S1               S2      S3               S4      cell τ    switch τ  S2 step
   ======  ===============  ======  ===============  ======  ========  ========  ========
   tt      792 Ω at 0.600   366 Ω   1236 Ω at 0.672  613 Ω   0.647 ns  0.347 ns  4.75 mV
   ff      537 Ω at 0.600   310 Ω   829 Ω at 0.686   496 Ω   0.439 ns  0.239 ns  5.56 mV
   ss      1128 Ω at 0.600  445 Ω   1790 Ω at 0.664  763 Ω   0.944 ns  0.496 ns  4.12 mV
   sf      859 Ω at 0.600   396 Ω   1194 Ω at 0.647  690 Ω   0.697 ns  0.354 ns  4.65 mV
   fs      698 Ω at 0.600   338 Ω   1280 Ω at 0.700  542 Ω   0.584 ns  0.342 ns  4.86 mV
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
