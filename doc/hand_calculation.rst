.. ----------------------------------------------------------------------------
.. hand_calculation.rst: hand sizes of the storage-cell switches
.. ----------------------------------------------------------------------------

=========================================
Storage cell switches: hand calculation
=========================================

1. Design
=========

The storage cell ``sca_cell`` holds one sample on Cs between the signal plate
(SIG) and the reference plate (REF). Four switches connect it to the buses of
the channel.

.. table::

   ======  =============  ===========================================  ==================
   switch  type           connects                                     passed level
   ======  =============  ===========================================  ==================
   S1      transmission   write bus (WB) to SIG                        0.10 V to 0.60 V
   S2      NMOS           return bus (RET) to REF                      0.30 V
   S3      transmission   SIG to read output bus (RO)                  0.20 V to 0.70 V
   S4      NMOS           REF to bottom read bus (RB)                  0.40 V
   ======  =============  ===========================================  ==================

Every device uses L = 0.13 um, whole fingers of 0.3 um to 5 um on the 5 nm
grid, and equal NMOS and PMOS widths in a transmission gate. Gates are driven
to 1.2 V and 0 V, and the NMOS body is at VSS and the PMOS body at VDD.

S1 and S2 set the track settling, S3 and S4 sit in the feedback path of the
read amplifier, and S2 and S4 set the pedestal spread. S1 is sized for
settling alone. Its leakage does not change the charge of the reference plate
directly, but it moves both floating plates, and the level of the reference
plate sets the S2 and S4 leakage that does change the read value (case 2.1 of
doc/design_review.rst). S2 and S4 are given the smallest whole-finger size
that meets their share, which keeps the injected charge and the overlap
capacitance small.

2. Sizing equations and shares
==============================

2.1 Track
---------

The cell tracks the write bus through S1, Cs, S2 and the return-bus follower,
so the track time constant is

.. math::

   \tau_{cell} = \left(R_{on,S1} + R_{on,S2} + R_{out}\right) C_s
   \le 1.0\ \mathrm{ns}

at ss, 85 °C with Cs at +10 % (1.1 pF for cs1p0, 0.55 pF for cs0p5).
Ron(S1) is taken at its worst level in 0.10 V to 0.60 V, searched at every
sign-off corner. Rout of the return-bus follower is not designed yet and is
assumed to be 100 Ω. The table gives the shares of the resistance budget.

.. table::

   ===================  ==========  ==========
   term                 cs1p0       cs0p5
   ===================  ==========  ==========
   budget at ss         909 Ω       1818 Ω
   Rout (assumed)       100 Ω       100 Ω
   Ron(S1) share        500 Ω       1000 Ω
   Ron(S2) share        250 Ω       500 Ω
   sum of shares        850 Ω       1600 Ω
   τ of the shares      0.935 ns    0.88 ns
   ===================  ==========  ==========

The rest of the budget is left for the junction capacitance of the switches
on SIG and REF and for rounding to whole fingers.

2.2 Read
--------

During the read the amplifier output drives RO, and the feedback path runs
through S3, Cs and S4 to RB, which is loaded by Cp' = Cp + Cin. The switches
add a pole to the feedback factor,

.. math::

   \beta(s) = \frac{C_s}{C_s + C_p'} \cdot
   \frac{1}{1 + s \left(R_{on,S3} + R_{on,S4}\right) C_{ser}},
   \qquad C_{ser} = \frac{C_s C_p'}{C_s + C_p'}

The share of the switch term is τsw = (Ron(S3) + Ron(S4)) x Cser ≤ 0.5 ns,
5 % of the 10 ns read time constant, which costs about 3° of phase at the
crossover of a 10 ns loop. Cp' is assumed to be 0.30 pF (0.12 pF of bottom
read bus and up to 0.18 pF of amplifier input). S3 is taken at its worst
level in the output range 0.20 V to 0.70 V.

.. table::

   ====================  ==========  ==========
   term                  cs1p0       cs0p5
   ====================  ==========  ==========
   Cser at ss            0.236 pF    0.194 pF
   Ron(S3) + Ron(S4)     2.12 kΩ     2.58 kΩ
   Ron(S3) share         1500 Ω      1800 Ω
   Ron(S4) share         600 Ω       700 Ω
   ====================  ==========  ==========

2.3 Injected charge of S2
-------------------------

S2 opens first, on the quasi-constant return bus, so its charge does not
depend on the signal to first order. When it opens, its channel charge and
the overlap feedthrough of the 1.2 V gate swing leave through both terminals.
The part Q_REF that goes to the reference plate makes a step
ΔV = Q_REF / Cs on Cs while S1 still holds SIG. For a fast edge Q_REF is
close to half the total. The simulated figures are given in section 6.

3. On-resistance per width
==========================

Ron was simulated with 1 mV across each device while the passed level was
swept from 0.10 V to 0.70 V in 10 mV steps (decks ron_tt.sp, ron_ss.sp and
ron_ff.sp, run by benches/hand/run on 2026-12-19). The table gives Ron x W in
kΩ·um for one 4 um finger. For the transmission gate W is the width of each
device.

.. table::

   =======  =====  =====  =====  =====  =====  =====  =====  =====  =====
   level    tt n   tt p   tt TG  ss n   ss p   ss TG  ff n   ff p   ff TG
   =======  =====  =====  =====  =====  =====  =====  =====  =====  =====
   0.10 V   0.74   > 100  0.74   0.87   > 100  0.87   0.67   > 100  0.67
   0.20 V   0.90   > 100  0.90   1.08   > 100  1.08   0.80   > 100  0.80
   0.30 V   1.19   > 100  1.19   1.44   > 100  1.44   1.03   > 100  1.03
   0.40 V   1.76   > 100  1.76   2.16   > 100  2.15   1.46   > 100  1.45
   0.50 V   3.11   95.3   3.01   3.95   > 100  3.86   2.42   50.8   2.31
   0.60 V   7.80   18.8   5.51   10.75  28.6   7.81   5.37   12.4   3.75
   0.70 V   43.2   8.10   6.82   68.1   11.1   9.58   23.2   5.87   4.68
   =======  =====  =====  =====  =====  =====  =====  =====  =====  =====

The worst level of the transmission gate, searched in 10 mV steps, is given
below for each corner.

.. table::

   ======  ===================  ===========  ===================  ===========
   corner  write range worst    at level     read range worst     at level
   ======  ===================  ===========  ===================  ===========
   tt      5.51 kΩ·um           0.60 V       6.94 kΩ·um           0.68 V
   ss      7.81 kΩ·um           0.60 V       9.98 kΩ·um           0.67 V
   ff      3.75 kΩ·um           0.60 V       4.69 kΩ·um           0.69 V
   ======  ===================  ===========  ===================  ===========

In the write range the worst level is the top end, 0.60 V, at every corner.
In the read range it lies inside the range, 10 mV to 30 mV below 0.70 V.

Ron x W depends on the finger width, so the sizes below use the figure of
their own finger width. The table gives it at ss, 85 °C for the levels that
size the switches (same decks and date).

.. table::

   ============  ===========  ===========  ===========  ===========
   finger        TG 0.60 V    TG 0.70 V    n 0.30 V     n 0.40 V
   ============  ===========  ===========  ===========  ===========
   0.3 um        13.93        11.43        1.99         3.24
   0.5 um        12.41        10.74        1.92         3.08
   1 um          10.55        10.19        1.73         2.71
   2 um          9.11         9.90         1.56         2.40
   3 um          8.35         9.73         1.49         2.25
   4 um          7.81         9.58         1.44         2.16
   5 um          7.40         9.43         1.40         2.08
   ============  ===========  ===========  ===========  ===========

Figures are in kΩ·um. Wide fingers pass up to 1.9 times more conductance per
width than narrow ones, so S1 uses the widest finger allowed.

4. Chosen sizes
===============

The table gives the sizes written to specs/hand/cs1p0.toml and
specs/hand/cs0p5.toml. Every device has L = 0.13 um, and the transmission
gates use the same size for the NMOS and the PMOS.

.. table::

   ======  ==================  ===========  ==================  ===========
   switch  cs1p0 fingers       cs1p0 W      cs0p5 fingers       cs0p5 W
   ======  ==================  ===========  ==================  ===========
   S1      3 x 5.0 um, n + p   15.0 um      2 x 4.0 um, n + p   8.0 um
   S2      2 x 3.0 um          6.0 um       1 x 3.0 um          3.0 um
   S3      2 x 3.5 um, n + p   7.0 um       2 x 3.0 um, n + p   6.0 um
   S4      1 x 3.7 um          3.7 um       1 x 3.2 um          3.2 um
   ======  ==================  ===========  ==================  ===========

S2 is the smallest size that meets its share at ss. By the 3 um figure of
section 3, 2 x 2.95 um would give about 252 Ω for cs1p0, and 1 x 2.95 um about
504 Ω for cs0p5 (estimated, not simulated). S4 is the smallest 0.1 um step
that meets its share. The cs0p5 variant uses about half of S1 and S2, because
Cs is half. S3 and S4 shrink less, because Cser falls only from 0.236 pF to
0.194 pF.

5. Simulated on-resistance and cell time constant
=================================================

The sized switches were simulated inside the netlists rendered from the
specification files (decks cell_tt.sp, cell_ss.sp and cell_ff.sp, run by
benches/hand/run on 2026-12-19). S1 and S3 were measured in series through
the cell and separated by the SIG node voltage, and S2 and S4 in the same way
through REF. The table gives Ron at the worst level (S1, S3) or at the bus
level (S2, S4).

.. table::

   ========  ===========  ===========  ===========  ===========  ===========  ===========
   corner    cs1p0 S1     cs1p0 S2     cs1p0 S3     cs1p0 S4     cs0p5 S1     cs0p5 S2
   ========  ===========  ===========  ===========  ===========  ===========  ===========
   tt        351 Ω        206 Ω        1005 Ω       480 Ω        689 Ω        412 Ω
   ss        495 Ω        248 Ω        1450 Ω       589 Ω        978 Ω        496 Ω
   ff        241 Ω        176 Ω        677 Ω        397 Ω        469 Ω        353 Ω
   ========  ===========  ===========  ===========  ===========  ===========  ===========

The read switches of cs0p5 measure 1191 Ω (S3) and 567 Ω (S4) at tt,
1721 Ω and 697 Ω at ss, and 799 Ω and 468 Ω at ff. The worst level of S1 was
0.60 V for both variants at every corner, and that of S3 was 0.66 V to
0.69 V.

The predicted cell time constant uses the ss figures and the kit's Cs at
cap_wcs (1.105 pF and 0.552 pF). The same cells were then simulated with S1
and S2 closed and RET fed through 100 Ω, and τ was taken as
1/(2π f-3dB) of the voltage across Cs, at every 0.1 V from 0.10 V to 0.60 V.

.. table::

   =======  ==================  =================  ==========  ==========  ==========
   variant  predicted τ at ss   simulated τ at ss  tt          ff          budget
   =======  ==================  =================  ==========  ==========  ==========
   cs1p0    0.931 ns            0.940 ns           0.667 ns    0.473 ns    1.0 ns
   cs0p5    0.870 ns            0.883 ns           0.613 ns    0.424 ns    1.0 ns
   =======  ==================  =================  ==========  ==========  ==========

The simulated figures are the worst over the levels, which was 0.60 V in
every case. The junction capacitance of the switches adds 1 % to 1.5 % to the
prediction. Both variants meet the budget with 6 % (cs1p0) and 12 % (cs0p5)
to spare.

The read switch term τsw from the ss figures is 0.481 ns for cs1p0
(2039 Ω x 0.236 pF) and 0.470 ns for cs0p5 (2418 Ω x 0.194 pF), both inside
the 0.5 ns share.

6. Injected charge of S2
========================

The cells were tracked with S1 closed to an ideal source on WB and RET fed
through 100 Ω from 0.30 V. The S2 gate fell from 1.2 V to 0 V at 1 ns, and
the step on Cs was read at 2.9 ns, before S1 would open. Q_REF is the charge
that the WB source supplied to hold SIG, and the total adds the charge that
left through RET (decks cell_tt.sp, cell_ss.sp and cell_ff.sp, 2026-12-19).
The table gives the case with WB at 0.10 V and a 100 ps gate edge, which
gives the largest step.

.. table::

   =======  ======  ==============  ==============  ==============
   variant  corner  ΔV on Cs        Q_REF           total charge
   =======  ======  ==============  ==============  ==============
   cs1p0    tt      4.51 mV         −4.53 fC        −8.83 fC
   cs1p0    ss      3.88 mV         −4.28 fC        −8.40 fC
   cs1p0    ff      5.33 mV         −4.82 fC        −9.34 fC
   cs0p5    tt      5.06 mV         −2.54 fC        −5.12 fC
   cs0p5    ss      4.41 mV         −2.43 fC        −4.91 fC
   cs0p5    ff      5.90 mV         −2.67 fC        −5.38 fC
   =======  ======  ==============  ==============  ==============

ΔV is the rise of V(SIG) − V(REF), because the electrons left on REF pull
it down. About half of the total reaches REF with the 100 ps edge. With WB at
0.60 V the step is 0.26 mV to 0.43 mV smaller (3.58 mV for cs1p0 at ss),
because S1 holds SIG less firmly at the top of the range. A 500 ps edge
lowers the share on REF to about 43 % and the step at ss to 3.30 mV (cs1p0)
and 3.80 mV (cs0p5). The mean step is a pedestal common to all cells. Its
spread depends on the mismatch of S2, which was not simulated.

7. Runs
=======

Every figure above comes from one invocation of benches/hand/run on
2026-12-19. The script renders both cell netlists from specs/hand/ into
build/hand/ with ``python3 -m llascasizer netlist --sizes``, and
``llascasizer decks`` copies the decks and the kit's .spiceinit to
build/hand/, runs each deck with ``ngspice -b`` and one thread, at most two
at a time, and collects the ``name = value`` lines in
build/hand/figures.txt. It exits non-zero when ngspice fails, when
the log holds an error, a failed measure or an ignored line, or when a
figure is missing or not a finite number.

.. table::

   =============================  =============================================
   deck                           content
   =============================  =============================================
   ron_tt.sp, ron_ss.sp,          Ron x W of nmos, pmos and TG against level,
   ron_ff.sp (with ron.inc)       worst level, finger-width sweep
   cell_tt.sp, cell_ss.sp,        Ron of the sized switches, cell τ, S2
   cell_ff.sp (with cell.inc)     charge, for both variants
   =============================  =============================================

The corners are tt at 27 °C (cap_typ), ss at 85 °C (cap_wcs) and ff at
−20 °C (cap_bcs), all at VDD = 1.2 V.

8. Not simulated
================

The following were not simulated and remain to be covered by later work.

- Rout of the return-bus follower, assumed to be 100 Ω.
- The read loop itself. Cin of the read amplifier and Cp are assumed
  (0.30 pF together), and τsw is a hand figure from the simulated Ron.
- Large-signal settling of the cell. τ comes from an AC run at each level,
  with ideal sources on WB and RET.
- The sf and fs corners and −20 °C at ss.
- Mismatch of S2 and S4 charge and overlap, so the pedestal spread is not
  estimated.
- The junction capacitance that S1 adds to the write bus and S3 to the read
  output bus.
- Leakage of S2 and S4 at 85 °C, which case 2.1 of doc/design_review.rst
  takes up.
- Extracted parasitics. Every run uses the schematic netlist.
