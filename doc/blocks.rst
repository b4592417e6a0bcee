Blocks and ports
================

PIGRAM is built from the leaf blocks below, one hand-written SPICE subcircuit a file under ``cells/``.
The parents (``subring``, ``vco`` and ``pll_core``) only wire leaf blocks together and are included by
the testbenches. ``ring_core`` holds the four splice cells and three dummy delay-cell inputs, and it is
the one drawn block: the benches simulate its extracted netlist, built from the Magic layout by
``make layout``. Digital controls are CMOS levels between ``vss`` and ``vdd`` and are active
high. Every subcircuit ends its port list with ``vdd vss``.

Leaf blocks
-----------

.. list-table::
   :header-rows: 1

   * - Subcircuit
     - Ports
     - Function
   * - ``splice_cell``
     - ``inp inn auxp auxn outp outn vbn vbp sel vdd vss``
     - Core ring stage. Two NMOS input pairs share one symmetric load (diode-connected plus
       current-source PMOS, gates on ``vbp``). With ``sel`` low the main pair (``inp``, ``inn``)
       takes the tail current, with ``sel`` high the splice pair (``auxp``, ``auxn``). The tails are
       mirrors of ``vbn``. Inverting: ``inp`` above ``inn`` pulls ``outp`` low.
   * - ``delay_cell``
     - ``inp inn outp outn vbn vbp en vdd vss``
     - Sub-ring stage. Same polarity as the core stage, tail on while ``en`` is high. Its delay equals the
       core stage delay within 5% at the same band code.
   * - ``bias_gen``
     - ``vctrl b0 b1 b2 b3 ring_en vbn vbp vmid icp vdd vss``
     - V-to-I of ``vctrl`` into ``I_unit``, binary band DAC so that each tail carries
       ``I_unit * (8 + band)``, replica bias for ``vbp``, the preset level ``vmid`` (0.85 V) and the
       pump reference current ``icp`` (28 uA sourced into the pump), both set through res_high_po.
       With ``ring_en`` low ``vbn`` is pulled to ``vss`` and every tail is off.
   * - ``buf_d2s``
     - ``inp inn sel14 out vdd vss``
     - Differential-to-CMOS buffer. ``out`` is high while ``inp`` is above ``inn``. Two
       resistor-loaded preamplifiers, coupling capacitors into a replica-biased resistor-loaded pair, a
       second coupling into a self-biased inverter and the output driver. With ``sel14`` high, switched
       capacitors hold the coupled levels through the fourteen-stage ring's slow edges. About 2.3 fF at
       each input.
   * - ``refbuf``
     - ``in out vdd vss``
     - Reference input buffer, non-inverting.
   * - ``pfd``
     - ``ref fb rst up dn win vdd vss``
     - Reset-DFF phase-frequency detector with its own precharged flip-flops and a delay in the reset
       path. ``up`` is high while ``ref`` leads. ``rst`` (``div_rst``) clears both flip-flops. ``win`` is
       sampled once a reference cycle and is high when the rising edges of ``ref`` and ``fb`` lie more
       than 200 ps apart, sensed from the edges themselves.
   * - ``cpump``
     - ``up dn en icp out vdd vss``
     - Charge pump. ``up`` sources and ``dn`` sinks the current taken in at ``icp`` (1:1) into ``out``;
       the currents are steered into a unity-gain replica of ``out`` while off. ``en`` (``cp_en``) low
       keeps both off.
   * - ``loop_filter``
     - ``vctrl vmid preset hold vdd vss``
     - R (about 39 kOhm, res_high_po), C1 (about 4.4 pF) and C2 (about 0.07 pF, both
       cap_mim_m3_1), at tt. The pump and the bias generator bring ``vctrl`` to about 0.16 pF. ``preset`` (``vc_preset``) ties ``vctrl`` and the top plate of C1 to ``vmid``. ``hold`` (``int_hold``)
       opens C1 and drives the far end of R from a follower of C1's voltage.
   * - ``div2``
     - ``clk rst out vdd vss``
     - TSPC divide-by-two on the ring clock; ``rst`` high holds ``out`` low.
   * - ``div34``
     - ``clk rst div3 bypass out vdd vss``
     - Divide by 3 (``div3`` high) or 4; ``bypass`` high passes ``clk`` through for the ratio of 2.
   * - ``div2c``
     - ``clk rst out vdd vss``
     - Divide-by-two of the feedback clock for the band counter.

Parents
-------

.. list-table::
   :header-rows: 1

   * - Subcircuit
     - Ports
     - Contents
   * - ``ring_core``
     - ``subp subn vbn vbp sel14 out1p out1n out2p out2n out3p out3n out4p out4n vdd vss``
     - Four ``splice_cell`` stages in ring order and, on ``out1`` to ``out3``, the input pair, switch and
       tail of a disabled delay cell, so every output drives the load that ``out4`` drives into the
       sub-ring. Drawn in Magic (``layout/ring_core.tcl``).
   * - ``vco``
     - ``vctrl b0 b1 b2 b3 ring_en sel14 clk0 clk90 clk180 clk270 clkdiv vmid icp vdd vss``
     - ``bias_gen``, the four-stage ``ring_core``, the ten-stage ``subring`` and every ring buffer.
   * - ``pll_core``
     - ``ref b0 b1 b2 b3 ring_en sel14 div3 bypass34 cp_en vc_preset int_hold div_rst clk0 clk90 clk180
       clk270 fb fbc win vctrl vdd vss``
     - ``refbuf``, ``pfd``, ``cpump``, ``loop_filter``, ``vco``, ``div2``, ``div34`` and ``div2c``.
