Ring and reference buffers
==========================

The ring buffer (``buf_d2s``) turns one differential ring output into a CMOS clock. At 800 MHz the ring
swings only 0.22 V peak to peak on each side, around ``vdd`` - 0.12 V, and its differential slope at the
crossing is about 1.1 V/ns, so every millivolt of offset in the buffer is close to a picosecond of delay.
The buffer therefore removes its offsets instead of trying to make them small.

Two resistor-loaded NMOS preamplifiers (a 1/0.3 um pair at 20 uA, then a 2/0.3 um pair at 50 uA with
20 kOhm loads, res_high_po loads and tails) raise the swing at 800 MHz to about 0.4 V peak to peak at
``pa`` and 0.53 V at ``qa`` on each side. Two 18 fF MIM capacitors couple ``qa`` and ``qb`` to two
self-biased inverters (10/0.3 um PMOS, 3/0.6 um NMOS), each held at the mean of its own output by a
40 kOhm resistor. The coupling drops the DC level, and with it the offset of both preamplifiers and most
of the ring's own stage offsets. A weak latch (0.42/0.5 um) ties the two inverter outputs ``x`` and ``y``
into antiphase, which holds the duty cycle near 52%, and the 2.5/1.25 um inverter that drives ``out``
hangs on ``x``. The input pair is small on purpose, so each input loads the ring with only about 2.3 fF.
Note that the latch also holds each inverter input near the mean of a 50% wave, about vdd/2, and not at
the inverter's trip point (0.77 V at tt), so the trip-point spread of the inverters is not removed. That
spread, divided by the slope at the inverter inputs, sets most of the quadrature error below. The large
NMOS and the strong second preamplifier are there to shrink it.

In the fourteen-stage ring (``sel14`` high) the ring swings nearly rail to rail at 80 to 340 MHz, and
between its slow edges the self-bias would pull each inverter input back across its trip point. With the
latch inside the self-bias loop the cell is then a relaxation oscillator of its own, near 290 MHz at
ff_cold. ``sel14`` therefore switches an 80 fF MIM capacitor from each preamplifier output and a 170 fF
MIM capacitor to ``vss`` onto each inverter input. The self-bias loop then runs about five times slower
at the same coupled swing, and every edge of ``out`` follows a ring edge. With ``sel14`` low every
added capacitor floats behind its own switch (a 1/0.15 um PMOS on the preamplifier side, a 0.42/0.15 um
NMOS on the inverter side), so the four-stage path carries only one junction more on each node. The
rising delay at 800 MHz grows from 601 to 615 ps at tt, and the input capacitance is unchanged.

The reference buffer (``refbuf``) is two inverters. The input inverter is small, so a 500 Ohm source
barely slows the edge, and the second inverter drives the PFD clock pins.

.. list-table:: Ports of ``buf_d2s``
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``inp``, ``inn``
     - in
     - Differential ring output. ``out`` rises when ``inp`` rises through ``inn``.
   * - ``sel14``
     - in
     - High in the fourteen-stage ring. It slows the self-bias loop, see above.
   * - ``out``
     - out
     - CMOS clock, sized for 30 fF
   * - ``vdd``, ``vss``
     - supply
     -

Running the buffer bench
------------------------

You run the testbench at each corner with::

    signoff sim signoff/pigram.toml buffers --corner tt

and again with ``ss_hot`` and ``ff_cold``. Each ring-buffer case drives ``inp`` and ``inn`` with
antiphase sine waves through 1 kOhm each and loads ``out`` with 30 fF, except ``div800``, whose ``out``
drives the TSPC divide-by-two (``div2``) alone. ``sel14`` is high in ``wide200``, as in the
fourteen-stage ring, and low in every other case. Each reference case drives ``in`` with a 100 MHz pulse
through its source resistance and loads ``out`` with 20 fF. The run is 20 ns at a 5 ps step.

.. list-table:: Ring-buffer cases
   :header-rows: 1

   * - Case
     - Frequency
     - Common mode
     - Swing (peak to peak, each input)
   * - ``ring800``
     - 800 MHz
     - vdd - 0.12 V
     - 0.22 V
   * - ``top1000``
     - 1.0 GHz
     - vdd - 0.12 V
     - 0.3 V
   * - ``low1000``
     - 1.0 GHz
     - vdd - 0.45 V
     - 0.35 V
   * - ``small800``
     - 800 MHz
     - vdd - 0.12 V
     - 0.1 V
   * - ``wide800``
     - 800 MHz
     - vdd - 0.3 V
     - 0.6 V
   * - ``wide200``
     - 200 MHz
     - vdd - 0.3 V
     - 0.6 V
   * - ``div800``
     - 800 MHz
     - vdd - 0.12 V
     - 0.22 V

The delay runs from the crossing of ``inp`` and ``inn`` at the pins to the first following crossing of
``out`` through vdd/2, so it reads modulo one period. The duty cycle is the high time of ``out`` over its
period. The input capacitance is the charge into a pin over one input rise, divided by the pin's voltage
step, with the other input moving in antiphase. Power is the average supply power of the ``ring800``
buffer alone, its 30 fF load included. Edges are 10% to 90%.

Buffer bench results
--------------------

All figures below come from schematic simulation of the ``buffers`` bench, one run at each corner
without mismatch (``signoff sim`` with ``--corner``), with the present cell. Delays and edges are in ps.
A run took about 4 s of CPU at each corner. The reference buffer was not changed.

.. list-table:: Ring buffer at the ring's swing, 800 MHz
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Delay, rising ``out``
     - 615
     - 748
     - 458
   * - Delay, falling ``out``
     - 641
     - 767
     - 492
   * - Duty cycle (%)
     - 52.02
     - 51.51
     - 52.70
   * - Edge, rising
     - 210
     - 264
     - 175
   * - Edge, falling
     - 158
     - 224
     - 118
   * - Input capacitance, ``inp`` and ``inn`` (fF)
     - 2.30
     - 2.14
     - 2.50
   * - Power (uW)
     - 321
     - 285
     - 385

The power includes the 30 fF load. The previous cell (no ``sel14`` switches) was 14, 16 and 10 ps
faster on the rising edge at tt, ss_hot and ff_cold, and within 0.04 points of the same duty cycle.

.. list-table:: Ring buffer, duty cycle (%) and rising delay (ps) in every case
   :header-rows: 1

   * - Case
     - tt
     - ss_hot
     - ff_cold
   * - ``ring800``
     - 52.02, 615
     - 51.51, 748
     - 52.70, 458
   * - ``top1000``
     - 51.64, 642
     - 53.60, 739
     - 52.05, 497
   * - ``low1000``
     - 51.91, 647
     - 54.88, 740
     - 52.19, 503
   * - ``small800``
     - 52.15, 653
     - 53.00, 792
     - 52.46, 483
   * - ``wide800``
     - 52.31, 598
     - 51.42, 727
     - 52.83, 446
   * - ``wide200``
     - 51.24, 579
     - 50.86, 657
     - 51.46, 482
   * - ``div800``
     - 52.37, 535
     - 51.50, 649
     - 53.32, 392

In ``wide200`` (``sel14`` high) both edges of ``out`` follow the input, 579 ps after the rising and
637 ps after the falling crossing at tt, with a duty cycle of 51.2%. With ``sel14`` low the previous cell
rose 4.43 ns after the input rise at tt, because between the slow edges of a 200 MHz sine the self-bias
pulled each inverter input back across its trip point.

.. list-table:: Reference buffer
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Delay, rising, 50 Ohm and 100 ps source
     - 105
     - 132
     - 82
   * - Delay, falling, 50 Ohm and 100 ps source
     - 111
     - 134
     - 94
   * - Delay, rising, 500 Ohm and 300 ps source
     - 143
     - 177
     - 109
   * - Delay, falling, 500 Ohm and 300 ps source
     - 153
     - 175
     - 133
   * - Edge, rising, 500 Ohm source
     - 79
     - 95
     - 67
   * - Edge, falling, 500 Ohm source
     - 68
     - 92
     - 55

The quadrature bench
--------------------

The ``quadrature`` bench holds the specification's quadrature row. It runs the oscillator (``vco`` with
``ring_core``, ``subring`` and all eight buffers) at 800 MHz with the corner's mismatch sample, loads each
clock output with 30 fF and ``clkdiv`` with the four clock gates of ``div2`` and 2 fF of wire, and
measures the four rising-edge spacings CLK0 to CLK90, CLK90 to CLK180, CLK180 to CLK270 and CLK270 to
CLK0. You run it with::

    signoff sim signoff/pigram.toml quadrature --corner tt --samples 10 -j 2

``signoff`` runs ``python3 -m pigram.quadrature`` once for each sample. The model header that it hands
over sets ``MC_MM_SWITCH=1`` and ``.option seed=N`` with the sample number, so every device of the kit
draws its own threshold shift, and a deck that builds the same circuit in the same order draws the same
shifts. The bench relies on this: each sample is three ngspice runs of one netlist, which differ only in
the values of the DC sources.

1. A probe at code 7 and ``vctrl`` = 0.85 V measures the ring at the differential output of stage 1. It
   runs 6 periods of the band bench's guessed frequency, at a step of a fiftieth of a period of a ring 1.3
   times faster. The code whose frequency at the same ``vctrl`` lies nearest 800 MHz follows from f
   proportional to (8 + code)^0.7, and ``vctrl`` from a gain of 38% of f per volt.
2. A probe at that code and ``vctrl`` (6 periods) measures the ring again, and ``vctrl`` is corrected
   once more with the same gain.
3. The measured run (100 steps a cycle) settles for 8 ring periods and measures the last 7.

Each spacing is the mean phase of the later clock after the earlier one over every rising edge in the
last 7 periods, averaged on the circle and referred to the mean ring period. Each clock is taken at
vdd/2. The bench prints each spacing and ``spacing_error_deg``, the largest deviation of the four from
90 degrees. A clock with fewer than 6 rising edges in the window fails the sample, because a buffer that
does not switch has no spacing. The bench also prints:

.. list-table::
   :header-rows: 1

   * - Figure
     - Content
   * - ``divider_tap_switches``
     - 1 when ``clkdiv`` falls below 10% and rises above 90% of vdd in the window and rises once in
       every ring period (within one), else 0
   * - ``ring_spacing_error_deg``
     - as ``spacing_error_deg``, from the zero crossings of the differential outputs of stages 1 and 3
   * - ``frequency_mhz``, ``code``, ``vctrl_v``
     - the measured ring frequency and the band and ``vctrl`` that the bench found
   * - ``vco_power_mw``
     - average supply power of ``vco`` (bias, rings and eight buffers) in the window

The buffers settle for 5 to 8 ring periods after the start kick of the ring, because their coupling
capacitors must charge to the running level. In a run of the previous cell without mismatch at ss_hot
(code 15, 1.2 V) the
spacings were up to 5.5 degrees from 90 over periods 4 to 6, 0.7 over periods 6 to 8 and 0.1 over
periods 8 to 10.

Quadrature results
------------------

All figures come from the ``quadrature`` bench on the extracted ring core with ten mismatch samples at
each corner (``signoff sim`` with ``--corner`` and ``-j 1``). The bench's own CPU time was 249 s for the
ten samples at tt, 116 s for eight at ss_hot and 180 s for ten at ff_cold. At ss_hot the first probe of
samples 5 and 9 saw only 3 rising crossings of the ring, so those samples gave no figures. The same two
samples fail in the same way with the previous cell, and the ring's devices draw their mismatch ahead of
the buffers, so this is a fault of the ring at those draws and not of the buffer.

The present cell has ten more devices than the previous one, and the kit draws mismatch in netlist
order, so every buffer after the first draws other shifts than before. The previous cell's figures in
the table come from its last recorded quadrature runs, with its own draws. To compare the cells on the
same draws at tt, the previous cell was run through the bench's own script with the ten added devices
present but unconnected, on each sample's netlist and header from the run below (202 s of CPU). Its ten
samples differ from the present cell's by -0.08 to +0.23 degrees, with a worst sample of 4.96 degrees
against 5.06 and a spread of each spacing of 1.41 to 1.77 degrees rms against 1.44 to 1.85.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - ``spacing_error_deg``, worst sample
     - 5.06
     - 5.29 (8 samples)
     - 4.52
   * - Samples above the specification's 4 degrees
     - 2 of 10
     - 2 of 8
     - 2 of 10
   * - Spread of each spacing over the samples (degrees rms)
     - 1.44 to 1.85
     - 1.47 to 1.85
     - 1.35 to 1.70
   * - ``spacing_error_deg``, worst sample, previous cell
     - 4.35
     - 4.88
     - 5.48
   * - Spread of each spacing, previous cell
     - 1.6 to 2.1
     - 1.5 to 2.2
     - 1.6 to 2.5
   * - ``ring_spacing_error_deg``, worst sample
     - 4.61
     - 4.05
     - 5.91
   * - ``divider_tap_switches``
     - 1 in every sample
     - 1 in every sample
     - 1 in every sample
   * - ``vco_power_mw``
     - 3.91 to 4.17
     - 3.83 to 4.01
     - 4.32 to 4.67

The quadrature row is not met. Most of the remaining error is still the trip-point spread of the
self-biased inverters, which see about 1.1 V/ns at their inputs at tt (0.8 at ss_hot). In design runs of
16 to 48 buffers of the previous cell driven by 800 MHz sines with mismatch, the delay spread was 3.1 to
4.2 ps rms. With only one group of devices drawing mismatch, the inverters gave 2.8 ps, the latch and
driver 1.8 ps and both preamplifiers 1.0 ps. Note that the worst of ten samples moves by a few degrees
with the draws, so compare cells on the spread of the spacings as well.

Band figures with these buffers
-------------------------------

With the present cell the band bench (extracted core, no mismatch) gives ``clk0_error_pct`` of 0.23% at
tt, 0.23% at ss_hot and 0.13% at ff_cold, the larger of ``clk0_error_four_pct`` (0.08, 0.19 and 0.03%)
and ``clk0_error_fourteen_pct`` (0.23, 0.23 and 0.13%). The runs took 282, 120 and 254 s of CPU. The
rest of this section was measured with earlier cells.

With the present cell, short runs of the band bench's own ``pigram.bands.tuning`` at ss_hot without
mismatch (``vco`` with both cells in turn, the rest of the netlist as ``signoff`` builds it for the
quadrature bench) gave the figures below, in MHz. The frequency is read at ``clk0`` as the band bench
does, and the ring's own mean frequency over the whole run is given beside it.

.. list-table::
   :header-rows: 1

   * - Point at ss_hot
     - Present cell
     - Previous cell
   * - Four stages, code 15 at 1.2 V
     - 985.6 (ring 963.5)
     - 979.7 (ring 964.3)
   * - Four stages, code 0 at 0.5 V
     - 399.0 (ring 399.5)
     - 400.5 (ring 400.4)
   * - Fourteen stages, code 15 at 1.2 V
     - 223.2 (ring 223.0)
     - 223.1 (ring 223.0)

The figures below were measured with the previous cell, whose inputs load the ring with 0.06 fF less
(2.24 against 2.30 fF at tt). They come from the band bench's own functions (``pigram.bands.tuning``, ``stage_delays`` and
``overlap_pct``) run through a copy of the configuration, one corner at a time, without mismatch: the
corner codes at 0.5 and 1.2 V with code 7 at 0.85 V for the stage delays (36 to 44 s of CPU a corner),
and every code at 0.5 and 1.2 V in both modes for the overlap (135 to 290 s). Frequencies are in MHz and
delays in ps. The sub-ring needed no added load, because each buffer input grew by only about 1 fF.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Four stages, code 0 at 0.5 V
     - 475.2
     - 395.8
     - 561.8
   * - Four stages, code 0 at 1.2 V
     - 632.6
     - 520.5
     - 750.4
   * - Four stages, code 15 at 0.5 V
     - 924.1
     - 762.1
     - 1113
   * - Four stages, code 15 at 1.2 V
     - 1213
     - 972.5
     - 1441
   * - Fourteen stages, code 0 at 0.5 V
     - 82.6
     - 72.6
     - 92.1
   * - Fourteen stages, code 0 at 1.2 V
     - 119.8
     - 103.2
     - 134.4
   * - Fourteen stages, code 15 at 0.5 V
     - 195.3
     - 166.1
     - 227.2
   * - Fourteen stages, code 15 at 1.2 V
     - 264.3
     - 221.8
     - 308.4
   * - Core stage delay, fourteen stages, code 7 at 0.85 V
     - 212.1
     - 250.2
     - 186.7
   * - Sub-ring stage delay, same run
     - 213.3
     - 249.7
     - 186.5
   * - Sub-ring against core (%)
     - 0.53
     - -0.18
     - -0.11
   * - Least overlap of adjacent bands, four stages (%)
     - 22.8
     - 21.9
     - 22.3
   * - Least overlap of adjacent bands, fourteen stages (%)
     - 30.7
     - 28.9
     - 30.5

The band bench reads frequency at ``clk0`` over periods 2 to 6 after the kick, while the buffers are
still settling. Against the ring's own differential output over the same periods the reading was off by
-0.5% at tt (code 7, 0.85 V), +1.2% at ss_hot and +1.0% at ff_cold (code 15, 1.2 V), and -1.7% at
ff_cold at code 0 and 0.5 V, where the ring itself still runs 1.1% below its settled 579 MHz. After 8
periods both agree within 0.1%.

In the fourteen-stage ring, scratch decks of ``vco`` on the extracted core at ff_cold (the band bench's
deck without mismatch) put every rising edge of ``clk0`` 0.39 ns ahead of the ring's rising crossing at
code 0 and 0.5 V (101.1 MHz) and 0.55 to 0.7 ns behind it at code 15 and 1.2 V (337 MHz), from the first
ring period after the start kick. The previous cell ran ``clk0`` at 3.0 times the ring at ff_cold, code 0
and 0.5 V.

Corner crossings and limits
---------------------------

The crossings of the specification's ranges were not run with this buffer. Above about 1 GHz the loaded
clock outputs no longer swing rail to rail: at code 15 and 1.2 V ``clk0`` swings 0.66 to 1.75 V at tt
(1.18 GHz) and 0.59 to 1.84 V at ff_cold (1.43 GHz), while ``clkdiv`` swings within 0.05 V of both
rails. These are figures of single runs without mismatch of the same bench deck.
