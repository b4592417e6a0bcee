Ring and bands
==============

The ring is four ``splice_cell`` stages in a differential loop with one crossing. Each stage is an NMOS
pair (12/0.3 um) on a symmetric load, a 1/0.3 um diode-connected PMOS beside an 8/0.3 um PMOS current
source whose gate is ``vbp``. A second, identical pair shares the load, and ``sel`` steers the tail to one
pair or the other through a 4/0.15 um switch above the 6/0.3 um tail mirror of ``vbn``. In stage 1 the
second pair takes the output of the ten-stage sub-ring (``subring``, ten ``delay_cell`` stages) from stage 4,
so ``sel14`` high makes a fourteen-stage ring. In stages 2 to 4 the second pair is idle, with its gates at
``vdd`` as stage 1's are when the sub-ring is off, so all four stages carry the same drains.

Every core output drives the next stage, one more delay-cell input and two ``buf_d2s`` inputs. A sub-ring
output drives one delay-cell input, so each ``delay_cell`` carries its own load on its outputs: an idle
copy of the input pair and a 2/0.15 um gate for the two buffer inputs. ``vco`` holds ``bias_gen``,
``ring_core``, ``subring`` and eight buffers. Stage 1 feeds CLK0 and CLK180, stage 3 CLK90 and CLK270,
stage 2 the divider buffer and a dummy, and stage 4 two dummies.

The replica in ``bias_gen`` puts the low level at ``vdd`` - 0.6 V with the whole tail current in one side.
The stage gain is about 2, so in four-stage mode the outputs swing only 0.2 to 0.35 V and the waveform is
nearly sinusoidal. In fourteen-stage mode the ring switches fully. Frequency then rises as about the 0.7
power of the tail current, not in proportion, and the fourteen-stage ring runs at 0.72 of four fourteenths
of the four-stage frequency.

Running the band bench
----------------------

You run the bench at one corner with::

    signoff sim signoff/pigram.toml bands --corner tt

and again with ``ss_hot`` and ``ff_cold``. It drives ``vctrl`` and the band bits from DC sources, loads
each clock output with 30 fF, ``clkdiv`` with 5 fF and ``icp`` with a diode-connected 4/1 um nfet_01v8,
and leaves ``vmid`` open. Every code in each ring length is run at ``vctrl`` = 0.5, 0.85 and 1.2 V in one
ngspice process, started from an ``.ic`` kick on the core outputs. Frequency is taken at ``clk0`` over
the last 4 periods of about 6, at 50 steps a cycle or finer. One long point of each mode runs first and
scales the guessed tuning, so the sweep runs only a little longer than it needs. A point that ran too
short or too coarse is run again.

The figures are defined as follows:

- ``overlap_min_pct`` is the least of (f(c, 1.2 V) - f(c+1, 0.5 V)) / f(c+1, 0.5 V) over both ring
  lengths, in percent.
- ``core_delay_ps`` is an eighth of the four-stage period at code 7 and 0.85 V.
- ``core_delay_fourteen_ps`` and ``subring_delay_ps`` come from the fourteen-stage run at code 7 and
  0.85 V, as a third of the time from a stage-1 output crossing to the next stage-4 crossing, and a tenth
  of the time from there to the next sub-ring output crossing. ``subring_mismatch_pct`` compares these
  two, so both delays are taken with the same waveform.
- ``spacing_0_90_deg`` and the three others are the mean spacings of the rising edges of the four clock
  outputs, at the band nearest 800 MHz with ``vctrl`` interpolated to 800 MHz, at 100 steps a cycle and
  without mismatch. ``quad_error_deg`` is the largest deviation from 90 degrees.

The loop bench calls ``tuning(folder, mode, codes, vctrls)`` for frequencies at any band and voltage,
and ``kick_lines(prefix, vdd)`` for the kick. You draw the tuning curves of a finished run with::

    python -m pigram.bands --plot build/signoff/pigram.sim.bands/spec/bands/tt doc/plots/tuning_tt.png

Results
-------

All figures come from the schematic, with junction areas and estimated wire loads, in the CI run of
this revision (``signoff run signoff/pigram.toml``). At ss_hot the fourteen-stage ring misses 200 MHz
at code 15 (see the ring design notes).

.. list-table:: Band bench, schematic
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - Limit
   * - ``f4_lowest_mhz``
     - 488
     - 404
     - 580
     - at most 600
   * - ``f4_highest_mhz``
     - 1189
     - 923
     - 1442
     - at least 800
   * - ``f14_lowest_mhz``
     - 82.5
     - 72.6
     - 93.8
     - at most 200
   * - ``f14_highest_mhz``
     - 263
     - 189.8
     - 310
     - at least 200
   * - ``overlap_min_pct``
     - 22.3
     - 12.3
     - 21.6
     - at least 5
   * - ``core_delay_ps``
     - 149.8
     - 183.0
     - 125.0
     - 
   * - ``core_delay_fourteen_ps``
     - 209.5
     - 245.7
     - 181.8
     - 
   * - ``subring_delay_ps``
     - 213.8
     - 250.5
     - 187.3
     - 
   * - ``subring_mismatch_pct``
     - 2.1
     - 1.9
     - 3.0
     - within 5
   * - ``quad_error_deg``
     - 0.07
     - 0.02
     - 0.18
     - 


At tt the band search of the loop bench keeps code 6 for 800 MHz, which locks at 0.84 V. Code 0 at
0.5 V runs at 580 MHz at ff_cold, so 600 MHz is covered there with a margin of 3%. The four-stage
overlap is the smaller of the two modes at tt and ff_cold, and the fourteen-stage overlap at ss_hot,
where the top codes are cut short.

The tuning curves at tt are in ``doc/plots/tuning_tt.png``.

.. image:: ../plots/tuning_tt.png

CPU time
--------

One band run at one code and one voltage takes about 7.5 s in four-stage mode (about 340 steps) and
12 s in fourteen-stage mode (about 570 steps, because the full-swing edges force shorter steps). The
whole bench took 988 s at tt and 2,311 s at ff_cold in the CI run, as listed in the bench CPU time
record.
