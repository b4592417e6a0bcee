Ring core layout
================

The four-stage core (``ring_core``) is drawn by ``layout/ring_core.tcl`` in Magic from the kit's
device generators. You build it with ``make layout``, which writes ``build/layout/ring_core.gds`` and
the ``.mag`` files, and you plot it with ``make layout-plot``
(``doc/plots/layout_ring_core.png``).

Floorplan
---------

The four splice stages are one Magic cell placed four times in a row, left to right in ring order,
so stage 1 sits at the left edge. Inside a stage the rows are, from the bottom: the ``vss`` rail over
a p-tap row, the tails and steering switches, the ``vbn`` rail, the two input pairs, the routing
channel, the ``vbp`` rail, the loads in an n-well, and the ``vdd`` rail over an n-tap row. Each stage
is mirrored about its centre line. The pair row reads splice, main, main, splice, so the main pair's
common source sits in the middle, and the load row has the current source and the diode of each side
mirrored, with the two lift devices and the inverter's pfet between them. The tails are at the outer
ends of their row, the steering switches inside them, and the inverter's nfet at the left end.

Every transistor of 4 um or more is drawn as two fingers with its drain on the shared middle strip.
The schematic's ``nf``, ``ad``, ``as``, ``pd`` and ``ps`` follow that geometry, so the schematic and
the extracted netlist carry the same junctions.

The channel holds one metal2 track for each of the eight outputs, 1.2 um apart, and every track runs
48.3 um across the whole block. Each stage drops its outputs onto their tracks and takes its inputs
from the tracks on metal3 columns. The outputs end at the right edge, where the buffers will sit.
``sel14``, ``subn`` and ``subp`` enter from the left on three short tracks that reach stage 1 only.

The three dummy delay-cell inputs sit above stages 2 to 4 and share their ``vdd`` rail. The dummy on
``out1`` is above stage 2, whose input columns carry ``out1`` and continue up to the dummy's gates,
and likewise for ``out2`` and ``out3``. The dummies' ``vbn`` and ``vss`` rails join the stage rails
through two metal3 columns at the left edge, where ``vdd``, ``vss``, ``vbn`` and ``vbp`` are
labelled.

.. list-table:: Drawn core (extracted layout, ``signoff run signoff/ring_core.toml --only drc,lvs``
   and ``--only pex``)
   :header-rows: 1

   * - Figure
     - Value
   * - Outline
     - 50.8 um by 40.5 um
   * - ``ring_core.area_um2``
     - 2,056.9
   * - ``ring_core.wiring_fF`` (every net)
     - 329.1 fF
   * - Wire capacitance of ``out1p`` to ``out3n``
     - 21.7 to 23.2 fF
   * - Wire capacitance of ``out4p`` and ``out4n``
     - 18.7 and 20.4 fF

The ``out4`` nets carry less wire because the sub-ring that they also drive is outside the block.
The other outputs carry the columns up to the dummy inputs as well.

Results
-------

DRC is clean in the kit's KLayout deck and in Magic's full rules, and LVS matches. The ``core``
bench runs the extracted core with the bias generator at band 15 and ``vctrl`` 1.2 V, with every
output loaded by its buffers. Its runs are in ``build/work/layout/``.

.. list-table:: ``core.f4_highest_mhz`` (limit: at least 800 MHz), extracted layout, CI run of this
   revision
   :header-rows: 1

   * - Corner
     - Extracted layout
   * - tt
     - 1134.2
   * - ss_hot
     - 920.4
   * - ff_cold
     - 1386.6

Before the bias generator was re-centred on the extracted core, the same bench gave 1010.6, 832.5 and
1210.2 MHz (runs ``final_tt``, ``final_ss_hot`` and ``final_ff_cold``). At ss_hot the bench on the
schematic then gave 1146.5 MHz (run ``sch_ss2``), so the drawn core ran at 0.73 of its schematic and
had 4% of margin. The bias generator's tail diode now carries 0.92 of a ring tail's width, which
raises every band's current by about 9%, and the margin at ss_hot is 15%.

The planted fault ``ring_contact`` leaves out the via between the ``sel14`` track and stage 1's select
column. Built in a copy, its layout fails LVS because ``sel14`` reaches no gate, and the clean copy
matches.

Design failures
---------------

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - The first build had 159 errors in Magic's full rules: metal1 spacing at the gate contacts of
       the 0.15 um two-finger switches, li.5 in the tap rows and a metal3 width notch at the select
       columns.
     - The via stacks were centred on the switches' gate pads and came 0.115 um from the diffusion
       strips. The tap contacts had no local interconnect beyond their ends. The select columns
       ended inside the wire that turns off them.
     - The stacks sit 0.06 um further out than the pads, the tap rows carry local interconnect
       0.08 um past their contacts, and the inside corner is filled.
   * - A rebuild gave 303 errors, with every load pfet drawn the wrong way up.
     - Magic's ``load`` reads a ``.mag`` file left by the previous build, so the new cell was drawn
       on top of the old one.
     - The script deletes its ``.mag`` files and the GDS before it draws.
   * - The first match failed with no label for ``vdd`` and ``vbp`` on a shape of the top cell.
     - Both rails are drawn in the stage cell, and only labels on top-cell metal count.
     - Short stubs on the rails, drawn in the top cell, carry the two labels.
   * - LVS then found the dummy inputs' common source joined to ``vss``.
     - The metal2 from the dummy's lift pfet drain ran up beside its gate, whose via stack to ``vss``
       overlapped it.
     - The drain wire leaves to the right before it turns up.
   * - The first extracted core at ss_hot ran at 802.6 MHz (run ``core_ss``).
     - The output tracks were 0.6 um apart, and each coupled 5.4 fF to each neighbour, so each output
       carried about 23 fF of wire against the 6 fF of the schematic estimate.
     - The output tracks were moved 1.2 um apart. The core then ran at 832.6 MHz (run ``core_ss2``).
   * - At that first run the bench gave no figure (``t_last`` found nothing).
     - Its 16 ns window held fewer than 16 rising crossings at 800 MHz.
     - The window is 24 ns. The measures moved into the control block, where
       ``set num_threads=1`` is given, because a ``.meas`` parameter evaluated again after ``run``
       fails in ngspice.
