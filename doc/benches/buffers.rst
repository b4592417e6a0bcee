Ring and reference buffers
==========================

The ring buffer (``buf_d2s``) turns one differential ring output into a CMOS clock. At 800 MHz the ring
swings only 0.22 V peak to peak on each side, around ``vdd`` - 0.12 V, and its differential slope at the
crossing is about 1.1 V/ns, so every millivolt of offset in the buffer is close to a picosecond of delay.
The buffer therefore removes its offsets instead of trying to make them small, and none of its gain
rests on the sum of an NMOS and a PMOS threshold.

Two resistor-loaded NMOS preamplifiers (a 1/0.3 um pair at 20 uA, then a 2/0.3 um pair at 50 uA with
20 kOhm loads, res_high_po loads and tails) take the ring's common mode directly. Two 18 fF MIM
capacitors couple ``qa`` and ``qb`` to the third pair, an 8/0.5 um NMOS pair with 17 kOhm loads and a
2.2 kOhm tail. Its gates are held through 20 kOhm at ``vb``, the gate of a diode-connected replica of the
same kind plus its own tail drop, so the pair carries its 85 uA (tt) at every corner and its gain is
gm x R. Its output ``xa`` rests at 1.04 V and swings 0.66 to 1.32 V at 800 MHz (tt). An 18 fF capacitor
couples ``xa`` to the output inverter, whose input ``ia`` is held at the inverter's own trip point by
40 kOhm from its output ``x``. The first coupling removes the DC level of the preamplifiers and most of
the ring's own stage offsets, and the second removes the DC errors of the third pair, its loads and its
replica. The self-bias removes the inverter's trip-point spread. The inverter's PMOS is a low-threshold
device, so it still carries 16 uA at its trip point at ss_cold, and the output driver's PMOS is one as
well, so the driver trips near the rest level of ``x`` (0.99 V at tt) and the duty cycle stays near 50%.
``xb`` carries a matching capacitor and a 9 fF MIM load, so both outputs of the third pair see the same
load. The input pair is small on purpose, so each input loads the ring with only about 2.3 fF.

In the fourteen-stage ring (``sel14`` high) the ring swings nearly rail to rail at 70 to 340 MHz, and
between its slow edges the bias resistors would pull ``ga``, ``gb`` and ``ia`` back to their rest levels,
so the clock would fall early. ``sel14`` therefore switches an 80 fF MIM capacitor from the driving node
(``qb``, ``qa`` or ``xa``) and a 170 fF MIM capacitor to ``vss`` onto each of the three nodes, which
holds each level about five times longer. With ``sel14`` low every added capacitor floats behind its own
switch (a 1/0.15 um PMOS on the driving side, a 0.42/0.15 um NMOS on the other), so each node carries
only one junction more.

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
     - High in the fourteen-stage ring. It holds the coupled levels between slow edges, see above.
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

and again with ``ss_hot``, ``ff_cold`` and ``ss_cold``. Each ring-buffer case drives ``inp`` and ``inn`` with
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
without mismatch (``signoff sim`` with ``--corner``, runs ``buf2_tt``, ``buf2_ss_hot``,
``buf2_ff_cold`` and ``buf2_ss_cold`` under ``build/buffer/``), with the present cell. Delays and edges are
in ps. A run took about 5 s of CPU at each corner. The reference buffer was not changed.

.. list-table:: Ring buffer at the ring's swing, 800 MHz
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
   * - Delay, rising ``out``
     - 548
     - 757
     - 381
     - 650
   * - Delay, falling ``out``
     - 551
     - 747
     - 384
     - 668
   * - Duty cycle (%)
     - 50.29
     - 49.16
     - 50.23
     - 51.47
   * - Edge, rising
     - 216
     - 339
     - 152
     - 245
   * - Edge, falling
     - 157
     - 260
     - 119
     - 166
   * - Input capacitance, ``inp`` and ``inn`` (fF)
     - 2.31
     - 2.14
     - 2.51
     - 2.26
   * - Power (uW)
     - 483
     - 385
     - 625
     - 365

The power includes the 30 fF load. At tt the buffer draws 268 uA, against 178 uA for the previous cell
(self-biased inverters), whose rising delay was 615, 748 and 458 ps at tt, ss_hot and ff_cold and which
gave no edge at ss_cold.

.. list-table:: Ring buffer, duty cycle (%) and rising delay (ps) in every case
   :header-rows: 1

   * - Case
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
   * - ``ring800``
     - 50.29, 548
     - 49.16, 757
     - 50.23, 381
     - 51.47, 650
   * - ``top1000``
     - 49.84, 564
     - 46.49, 755
     - 50.29, 406
     - 49.79, 665
   * - ``low1000``
     - 49.91, 567
     - 46.15, 760
     - 50.54, 408
     - 49.61, 670
   * - ``small800``
     - 50.25, 565
     - 47.76, 793
     - 50.23, 389
     - 51.04, 673
   * - ``wide800``
     - 50.49, 533
     - 49.43, 740
     - 50.49, 371
     - 51.67, 634
   * - ``wide200``
     - 49.46, 602
     - 49.74, 801
     - 48.76, 476
     - 51.08, 611
   * - ``div800``
     - 51.53, 467
     - 51.95, 640
     - 50.79, 324
     - 53.60, 550

In ``wide200`` (``sel14`` high) both edges of ``out`` follow the input. The reference buffer reads as
before at tt, ss_hot and ff_cold (105 to 177 ps of delay, 55 to 95 ps edges), and at ss_cold 129 and
136 ps from the 50 Ohm source and 178 and 196 ps from the 500 Ohm source.

At the crossings (``make crossings`` with ``--bench buffers``, runs under ``build/crossings/runs/``)
every case switches. The ``ring800`` duty cycle is 48.97% at ff_hot_low, 48.83% at ss_passives_low and
50.07% at ff_passives_high, and the lowest of any case is 45.92% (``low1000`` at ss_passives_low).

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
draws its own threshold shift. Each sample is three runs of one netlist in one ngspice session (ngspice
in pipe mode, ``quadrature.sp`` and ``quadrature.log`` in the sample's folder), so the netlist is parsed
and its shifts drawn once, and the runs differ only in the values of the DC sources that the bench
alters between them. The session keeps only the vectors that the bench writes.

1. A probe at code 7 and ``vctrl`` = 0.85 V measures the ring at the differential output of stage 1. It
   runs 6 periods of the band bench's guessed frequency, at a step of a fiftieth of a period of a ring 1.3
   times faster. The code whose frequency at the same ``vctrl`` lies nearest 800 MHz follows from f
   proportional to (8 + code)^0.7, and ``vctrl`` from a gain of 38% of f per volt.
2. A probe at that code and ``vctrl`` (6 periods) measures the ring again, and ``vctrl`` is corrected
   once more with the same gain.
3. The measured run (100 steps a cycle) settles for 8 ring periods and measures the last 7.

The two probes go to source stepping as soon as Newton alone misses their operating point, which takes
a third to a quarter of the iterations of the gmin ladder. ngspice's transient operating point is
turned off for them, because where source stepping fails it ran for minutes (ss_cold sample 3). A probe
whose source stepping fails runs again on the ladder. The measured run keeps the ladder, because the
operating point of these decks is not unique. The coupling capacitors of the buffers float behind their
open ``sel14`` switches, source stepping leaves those nodes about 1 V from where the ladder leaves them,
and the measured run's spacings moved by up to 0.07 degree with them. Source stepping in the probes
alone shifts the measured ``vctrl`` by up to 0.83 mV.

Each spacing is the mean phase of the later clock after the earlier one over every rising edge in the
last 7 periods, averaged on the circle and referred to the mean ring period. Each clock is taken at
vdd/2. The bench prints each spacing and ``spacing_error_deg``, the largest deviation of the four from
90 degrees. It also prints the duty cycle of each clock (``duty_0_pct`` and the three others), its high
time at vdd/2 over the whole periods in the same window, and ``duty_error_pct``, the largest distance of
the four from 50%, which the project row ``duty_cycle`` holds within 3 points in every sample at all four
corners. A clock with fewer than 6 rising edges in the window fails the sample, because a buffer that
does not switch has no spacing and no duty cycle. The bench also prints:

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

The buffers settle for a few ring periods after the start kick of the ring, because their coupling
capacitors must charge to the running level. The bench settles for 8 periods before it measures.

The bench with the session was run on the extracted ring core at each corner with ten samples
(``signoff sim`` with ``-j 1``, runs ``quad2_tt``, ``quad2_ss_hot``, ``quad2_ff_cold`` and
``quad2_ss_cold`` under ``build/cpu_bands/``, design runs on the machine shared with other designers).
Codes and ``divider_tap_switches`` are those
of the CI run of d558b92 in every sample. The other figures of every sample lie within 0.031% in
frequency, 0.013 degree in phase and 0.002 points in duty cycle of that run, and where both probes fell
back on the ladder (ss_cold sample 3) they are the same.

.. list-table:: Quadrature bench CPU time, ten samples
   :header-rows: 1

   * - Run
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
   * - CI run of d558b92, benches side by side on 8 cores
     - 244 s
     - 182 s
     - 217 s
     - 227 s
   * - Bench before the session, design run (``base_quadrature_tt`` and ``base_quadrature_ss_hot``
       under ``build/cpu_bands/oldtree/build/``)
     - 176.1 s
     - 140.8 s
     -
     -
   * - Bench with the session, design run
     - 142.3 s
     - 112.8 s
     - 132.4 s
     - 138.3 s

On the same machine the session takes about a fifth off (19% at tt and 20% at ss_hot, and 25% in three
alternating runs of tt sample 1 with each bench, 19.9 against 14.9 s on average). Each sample still
parses its deck once, solves the measured run on the ladder (about 2 s) and runs its three transients
(about 10 s).

Quadrature results
------------------

All figures come from the ``quadrature`` bench on the extracted ring core with ten mismatch samples at
each corner (``signoff sim`` with ``--corner``, ``--samples 10`` and ``-j 1``, runs ``q2_tt``,
``q2_ss_hot``, ``q2_ff_cold`` and ``q2_ss_cold`` under ``build/buffer/``). The bench's own CPU time was
212, 157, 180 and 185 s for the ten samples at tt, ss_hot, ff_cold and ss_cold.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
   * - ``spacing_error_deg``, worst sample
     - 6.01
     - 7.31
     - 5.65
     - 10.25
   * - Samples above the specification's 4 degrees
     - 1 of 10
     - 1 of 10
     - 4 of 10
     - 2 of 10
   * - ``spacing_error_deg``, worst sample, previous cell (CI run)
     - 3.76
     - 3.25
     - 4.93
     - no edge
   * - ``duty_error_pct``, worst sample
     - 1.43
     - 2.42
     - 2.09
     - 2.90
   * - ``ring_spacing_error_deg``, worst sample
     - 5.74
     - 4.40
     - 7.38
     - 6.74
   * - ``divider_tap_switches``
     - 1 in every sample
     - 1 in every sample
     - 1 in every sample
     - 1 in every sample
   * - ``vco_power_mw``
     - 5.87 to 6.08
     - 5.38 to 5.55
     - 6.88 to 7.16
     - 4.52 to 4.74

The quadrature row is not met, and the duty-cycle row is met at all four corners. Sample 6 is the worst
at every corner, with CLK270 late (96.0 to 100.3 degrees from CLK180). The spread of the buffers' delay
sets the figure, 5.4 to 6.6 ps rms in design runs of 48 buffers against 3.0 to 4.4 ps for the previous
cell, and most of it comes from the low-threshold PMOS of the output inverter and driver (see the buffer
design notes). The ``vco`` power at tt is about 1.9 mW above the previous cell's 3.91 to 4.17 mW. The
``loop`` bench at tt with this cell (run ``loop_tt`` under ``build/buffer/``, 562 s of CPU) reads
``power_typical`` as 6.49 mW, against 5.17 mW with the previous cell and the 7.5 mW allowed for the
loop, and settles in 17 cycles with a static phase error of 44.4 ps and a model agreement of 14.2%, as
before.

Band figures with these buffers
-------------------------------

The band bench on the extracted core without mismatch (runs ``b2_tt``, ``b2_ss_hot``, ``b2_ff_cold`` and
``b2_ss_cold`` under ``build/buffer/``) gives:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
   * - ``clk0_error_four_pct``
     - 1.17
     - 1.88
     - 1.02
     - 3.47
   * - ``clk0_error_fourteen_pct``
     - 0.13
     - 0.13
     - 0.12
     - 0.88
   * - ``f4_highest_mhz`` (``band_800_four_stage``)
     - 1119
     - 908.5
     - 1368
     - 1064
   * - ``quad_error_deg`` (one run, no mismatch)
     - 0.65
     - 1.58
     - 0.76
     - 0.34

``clock_follows_ring`` is met at tt, ss_hot and ff_cold and missed at ss_cold, at code 15 and 1.2 V,
where the buffer's delay still drifts after the start kick (see the buffer design notes). No edge is
lost there. The top four-stage band at ss_hot is 908.5 MHz, as with the previous cell, because the input
pair is unchanged. Every band row is printed at ss_cold, where the previous cell gave none.
