Controller flow
===============

The controller is taken from RTL to a routed layout by the stock OpenROAD flow scripts (ORFS) of the
machine, on the sky130hd platform. ``flow/config.mk`` holds the design's settings, ``flow/constraint.sdc``
its constraints, and three short Tcl hooks close the gaps between the stock flow and the specification's
corners. The flow times the controller at the kit's slow and fast Liberty corners together, with a 5%
derate, and repairs both.

Running the flow
----------------

You run the flow and read its figures with::

    make flow

which runs ``python3 -m flow.bench``. The same command is the ``flow`` bench in ``signoff/pigram.toml``,
so ``signoff sim signoff/pigram.toml flow`` judges the three flow rows. The bench empties its work folder
first and runs the flow from synthesis to the final report (``make finish`` of ORFS), with four threads.
The work folder is ``build/flow/``, or ``flow/`` under ``$SIGNOFF_DIR`` when signoff runs the bench. The
flow's own log is ``flow.log`` in that folder, and its reports, logs and results follow the usual ORFS
layout below it.

The bench needs ``make``, ``openroad``, ``yosys``, ``klayout`` and ``signoff`` on the path, ``FLOW_HOME``
pointing at the flow scripts and ``PDK_ROOT`` holding sky130A. It stops with an error when any of them is
missing, when the flow stops, or when a report it reads is missing or cannot be parsed.

Settings
--------

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Reason
   * - ``SYNTH_HDL_FRONTEND``
     - ``slang``
     - the RTL is SystemVerilog, read from ``rtl/controller.f``
   * - ``CORNERS``
     - ``slow fast``
     - the flow repairs every corner it loads, and only those
   * - ``SLOW_LIB_FILES``
     - ``sky130_fd_sc_hd__ss_100C_1v60.lib``
     - the slow sky130hd corner that signoff uses
   * - ``FAST_LIB_FILES``
     - ``sky130_fd_sc_hd__ff_n40C_1v95.lib``
     - the fast sky130hd corner that signoff uses
   * - ``HOLD_SLACK_MARGIN``
     - 0.1 ns
     - hold is repaired on estimated wires, and the extracted layout loses a little of it
   * - ``CORE_UTILIZATION``
     - 40%
     -
   * - ``PLACE_DENSITY``
     - 0.45
     - at 0.6 the detailed router needed six iterations and 270 s to reach no violation, at 0.45 it
       needs four and 180 s
   * - ``OR_SEED``
     - 1
     - fixed seed of the detailed router
   * - ``SKIP_CTS_REPAIR_TIMING``
     - 1
     - timing after the tree is repaired in ``flow/post_cts.tcl`` instead
   * - ``NUM_CORES``
     - 4
     - a design run with four threads wrote the same final DEF as the one-thread flow of the sign-off run of d558b92, in 147 s of wall time against 387 s

Synthesis uses the typical Liberty of the platform. Every step after it loads the slow and the fast
Liberty, and the final report extracts the routed wires with the platform's OpenRCX rules.

The hooks do the following:

- ``flow/post_cts.tcl`` reads the SDC again once the clock tree is built, so that every port delay
  counts from the mean clock arrival at the registers (through signoff's ``at_mean_arrival``). It then
  repairs timing and legalises the placement.
- ``flow/padding.tcl`` pads ``sky130_fd_sc_hd__conb_1`` by one site on each side before every step that
  legalises the placement, because the tie cell can break the kit's npc.2 rule beside some neighbours.
- ``flow/corner_slack.tcl`` writes the worst setup and hold slack at each corner on its own to
  ``6_corner_slack.rpt``, because the stock report gives only the worst over both corners.

Constraints
-----------

Both clocks have a period of 10 ns. ``fbc`` is its own clock, asynchronous to ``ref_clk``, because its
counts and open flags reach the REF domain only through two-flop synchronisers (see the controller's
Clocks and crossings section). The clock uncertainty is 0.2 ns for setup and 0.05 ns for hold. Every
cell and net is derated by 0.95 early and 1.05 late.

Every input is driven by a kit ``buf_2`` and every output has a 10 fF load. The port delays are given
against ``ref_clk``:

.. list-table::
   :header-rows: 1

   * - Ports
     - Delay (min, max)
     - Why
   * - ``rst_n``, ``reg_addr``, ``reg_wdata``, ``reg_we``
     - input 0.5, 4.0 ns
     - launched by the memory controller's flip-flops on REF and routed across the chip
   * - ``reg_rdata``, ``lock``
     - output 0.0, 4.0 ns
     - captured by the memory controller on REF, with the same route back
   * - ``win``
     - input 0.1, 2.0 ns
     - registered by a kit flip-flop in the detector on the REF edge, behind the reference buffer
   * - ``band``, ``sel14``, ``div3``, ``bypass34``, ``ring_en``, ``cp_en``, ``vc_preset``,
       ``int_hold``, ``div_rst``
     - output 0.0, 2.0 ns
     - each passes a kit buffer into the analog core, and ``div_rst`` must clear the detector's reset
       before the next rising REF edge

Results
-------

The figures below come from the ``flow`` bench in the CI run of b3973a7, with the layout routed and
extracted by the flow. The analysis of the derate comes from an earlier ``signoff sim`` run of the bench
on the controller before its pump-on moved half a cycle earlier.

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow corner
     - Fast corner
     - Limit
   * - Worst setup slack
     - 1.216 ns
     - 2.350 ns
     -
   * - Worst hold slack
     - 0.529 ns
     - 0.125 ns
     -
   * - Worst slack (``slow_slack_ns``, ``fast_slack_ns``)
     - 0.529 ns
     - 0.125 ns
     - at least 0
   * - Routing violations (``route_violations``)
     - 0
     -
     - at most 0

``route_violations`` adds the detailed router's DRC errors (0) to the nets that fail the antenna check
after routing (0). The bench checks the router's DRC count against the violations listed in its DRC
report. The final report also shows no slew, capacitance or fanout violation.

In the CI run of d58143e the slow setup path was the band search's path from ``below`` to ``fail``. The fast hold paths are the
removal check of the synchronised reset at the register block and the synchroniser of an ``fbc``
counter's open flag, both at 0.12 ns. In the earlier run, with the derate removed, the same
routed design gave 1.369 and 0.424 ns at the slow corner and 2.368 and 0.135 ns at the fast one
against 1.297, 0.328, 2.346 and 0.114 ns with it, so the derate is active in the final report.

.. list-table::
   :header-rows: 1

   * - Size
     - Value
   * - Standard cells (fill cells left out)
     - 1375
   * - Flip-flops
     - 182
   * - Cell area
     - 11,300 um2
   * - Core area
     - 23,753 um2 (48% used)

The run took 509 s of CPU time (user and system, every tool included) and 365 s of wall time with four
threads, beside the other benches of the CI run. In the CI run of d58143e global routing took 98 s of CPU
and detailed routing 185 s, three optimisation iterations to reach no violation.

Design failures
---------------

No design failure was met. The first run of the flow, with a placement density of 0.6, already met
the three rows (0.274 ns at the slow corner, 0.084 ns at the fast one, no violation). The density was
lowered only to shorten detailed routing.
