.. ----------------------------------------------------------------------------
.. sca_cell.rst: storage cell, netlist and layout
.. ----------------------------------------------------------------------------

==============
Storage cell
==============

1. Design
=========

The storage cell holds one sample on Cs between the signal plate (SIG) and the
reference plate (REF). S1 connects SIG to the write bus and S2 connects REF to
the return bus while the cell tracks. S2 opens first at the sampling instant,
then S1. For the read, S3 connects SIG to the read output bus and S4 connects
REF to the bottom read bus, which places Cs in the feedback loop of the read
amplifier. Cs is built from equal cap_cmim units, so the 0.5 pF variant has
half the units of the 1 pF variant.

The table lists the ports of ``sca_cell`` in the order of the netlist.

.. table::

   =====  =========  ==================================================
   port   direction  function
   =====  =========  ==================================================
   WB     inout      write bus, S1 side
   RET    inout      return bus, S2 side
   RO     inout      read output bus, S3 side
   RB     inout      bottom read bus, S4 side
   P1     input      gate of the S1 NMOS, high closes
   P1B    input      gate of the S1 PMOS, low closes
   P2     input      gate of S2, high closes
   P3     input      gate of the S3 NMOS, high closes
   P3B    input      gate of the S3 PMOS, low closes
   P4     input      gate of S4, high closes
   VDD    supply     n+ ring of the PMOS well
   VSS    supply     p+ ring of the cell, substrate of the NMOS
   =====  =========  ==================================================

2. Sizes
========

The netlist and the layout read the sizes from build/VARIANT/sizes.json,
which ``llascasizer size specs/VARIANT.toml`` writes. The hand sizes of
doc/hand_calculation.rst stay in specs/hand/VARIANT.toml for the
hand-calculation and design-review decks, which render their own netlists
into build/hand/ and build/review/.

The table lists the sizes that ``llascasizer size`` chose (doc/switch_sizing.rst,
run of 2026-12-20), each device with L = 0.13 um.

.. table::

   ==============  ====================  ====================
   device          cs1p0                 cs0p5
   ==============  ====================  ====================
   Cs              8 x 9.1 um x 9.1 um   4 x 9.1 um x 9.1 um
   S1 NMOS, PMOS   3 x 4.80 um each      2 x 3.55 um each
   S2 NMOS         2 x 3.25 um           3 x 1.25 um
   S3 NMOS, PMOS   2 x 3.45 um each      2 x 2.90 um each
   S4 NMOS         2 x 1.90 um           3 x 1.15 um
   ==============  ====================  ====================

The nominal Cs from the kit's area and fringe terms of cap_cmim is 1.005 pF
and 0.503 pF. Every drawn finger is one extracted MOS instance, so the cell
extracts to 14 instances in both variants (13 and 10 with the hand sizes).

3. Netlist
==========

``llascasizer netlist --variant V`` renders build/V/sca_cell.spice from
build/V/sizes.json with the Jinja2 template
llascasizer/templates/sca_cell.spice.j2. ``--sizes PATH`` reads another
sizes.json or a hand TOML file instead, and ``--build DIR`` writes
DIR/V/sca_cell.spice and reads DIR/V/sizes.json by default. The header of the
netlist names the file that was read. Every unit capacitor is its own
cap_cmim instance with the top plate (REF) first, so the layout and the
schematic match device by device. A sizes file that is missing, is not JSON,
has another format number or holds another variant stops the command with a
message that names the file. A size that is missing, of the wrong type, off
the 5 nm grid or outside the drawn limits stops it with a message that names
the field.

4. Layout
=========

``llascasizer layout --variant V`` draws build/V/gds/sca_cell.gds with the
project's primitives. The switches stand in one row below the capacitor
array, with the NMOS devices on the left and the two PMOS devices in their
own well on the right. Each switch has its bus-side source and drain columns
joined by a Metal1 bar below the device and its plate-side columns joined by
a bar above it. The gates are strapped in GatPoly below the device and
contacted at its left end.

The bus and gate nets leave on Metal2 drops to one Metal3 track per net, and
each track carries the labelled pin of its port. The plate-side bars of S1
and S3 go up through Metal1 to Metal5 stacks into the Metal5 plate under the
MIM units, which is SIG. The bars of S2 and S4 go up through Metal1 to
TopMetal1 stacks into one TopMetal1 plate over every unit, which is REF.
A single plate is drawn because the gaps between the units' own TopMetal1
would be narrower than TM1.b.

The PMOS well is closed by an n+ ring on VDD, and the whole cell by a p+ ring
on VSS. Both rings carry a labelled Metal1 pin.

5. Sign-off
===========

The table gives what ``signoff run signoff/sca_channel.toml -D variant=V``
reported for the cell with the sizes of the tool on 2026-12-20. DRC uses the
kit's KLayout deck without density and antenna rules, and LVS uses Magic and
Netgen.

.. table::

   ============  ==========  ==========
   item          cs1p0       cs0p5
   ============  ==========  ==========
   drc           pass        pass
   lvs           pass        pass
   pex           pass        pass
   area          1755 um2    1119 um2
   ============  ==========  ==========

No bench measures the cell yet, so no row of the specification is judged on
it. The open items are in signoff/pending.
