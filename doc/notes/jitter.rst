Jitter estimate notes
=====================

These notes keep what went wrong while the random jitter estimate of the ``model`` bench was built,
with cause and fix. Every figure here is an estimate from simulated impulse sensitivity and device
noise (``.noise``) on the schematic, never the jitter of a noiseless run. The development runs used
the parameters and netlists of a ``model`` bench run at ss_hot made with ``signoff sim`` on
22 December 2026 at 05:32 UTC (band 10, 0.800 V, Kvco 276.6 MHz/V, R 45.9 kOhm), with the cells of
that time.

Model checks stop the noise run
-------------------------------

The first run of the pump and filter noise deck by hand stopped with ``Fatal: Vsat at current
temperature = -36427.4 is not positive`` on a pump PMOS at ss and 125 C. The deck had been run
without the kit's start-up settings, which turn the model parameter checks off
(``set ng_nomodcheck``). Under ``signoff sim`` the bench gets them, and a hand run must point
``SPICE_USERINIT_DIR`` at the ``spice`` folder of a signoff run.

Bias generator noise weighted by the mean of one output's curve
---------------------------------------------------------------

The first version split the ring's noise into a white level and one low-frequency excess, and scaled
the whole excess by Hajimiri's flicker-corner rule, :math:`(\overline{h}/h_{rms})^2`, which is 0.041
at ss_hot (mean over rms of -0.20). It gave 13.9 ps, with the free ring at -81 dBc/Hz at 1 MHz.

A ``.noise`` summary by device at one point of the cycle showed that the excess from 1 to 10 MHz
comes mostly from the bias generator (its input and mirror devices), and the white level from 1 to
10 GHz from the ring's pairs, loads and tails. The bias generator's noise reaches every output alike
through ``vbn`` and ``vbp``. Summed over the eight outputs, whose curves are the same curve moved by
eighths of a cycle, its weight is nearly the same at every point of the cycle, so the weighted run
already carries the mean and the rule scaled it down a second time. An AC run on the same held ring,
1 V on ``vctrl`` at 100 kHz, gave a summed output that moved by only 1.6% over the 16 points, with a
mean of 0.424 per volt against 0.346 from the measured Kvco over 800 MHz.

The bench now runs the held ring twice, once with ``vbn`` and ``vbp`` held as well. The difference is
the bias generator's part and keeps its full weight, and only the ring's own excess takes the rule.
The same parameters then gave 47.8 ps, the free ring at -69.1 dBc/Hz at 1 MHz (white part alone
-86.3 dBc/Hz), and 49.7 ps with the rule left out. The AC check stays in the bench as
``isf_kvco_ratio`` (1.23 here), which says the sensitivity and the weighting read about 23% high
against the oscillator step, so the estimate errs high.

Pump density above the reference rate
-------------------------------------

The pump's output noise was 4.7 pA/√Hz at 1 and 10 MHz, 3.6 at 100 MHz and 5.1 at 1 GHz, so taking
the last point as the white level set its sidebands 30% high. The gated density now takes the mean of
the points at and above the reference rate for the sidebands. The pump then gave 1.9 ps, against
under 1 ps in the plan's budget.

Slow recovery after a kick
--------------------------

The fit of the edge trains leaves a worst residual of 0.28 ps, against a largest shift of 4.0 ps for
0.5 fC. After each kick the ring's period is short by about 0.15 ps for several nanoseconds, longer
than the 3 cycles between kicks, so part of each shift lands in the next stretches. More cycles
between kicks cost CPU time that the bench does not have, and ``isf_residual_ps`` prints the
residual with every run.

Operating point of the broken ring
----------------------------------

In the first bench runs (22 December 2026, from 05:41 UTC) the operating point of the broken ring
needed dynamic and then true gmin stepping at every one of the 16 points at tt and at ff_cold, with
the bias lines free. The noise runs took 39 s of CPU time at tt and 87 s at ff_cold, against 7 s at
ss_hot, which put ff_cold far over the bench's time. The bias generator's trim loop starts far from
its levels when the ring's outputs are held. A ``.nodeset`` of ``vbn`` and ``vbp`` at their mean over
the steady cycle of the impulse run fixed it. The tt deck then needed no stepping, ran in 3.8 s of
wall time, and gave the same densities to seven digits.

Extracted core
--------------

The ring core became the extracted netlist from Magic while this work went on. The bench ran on it
unchanged, because it probes only the core's ports and the nets of ``vco``. The oscillator and ring
points cost about twice as much at ff_cold on the extracted core, and the impulse run 76 s there.

Cells changed under a run
-------------------------

Two bench runs at tt and ff_cold stopped their impulse and noise runs with ``Too many parameters for
subcircuit type "buf_d2s"``. ``buf_d2s`` had gained a ``sel14`` pin after the runs started. signoff
copies the listed cells into the run folder at the start, but the bench includes the parents
(``vco``, ``subring``) from the work tree when each deck runs, so the new ``vco`` met the old buffer.
The bench printed ``jitter_ps not measured`` and failed, as it must, and the runs were made again.

What sets the figure
--------------------

The ring alone sets ``jitter_ps`` at ss_hot. Its white part (-86 dBc/Hz at 1 MHz) is about 10 dB
above the plan's -95 dBc/Hz, because each output swings only about 0.3 V, and the bias generator's noise on
``vbn`` and ``vbp`` adds about 17 dB more at 1 MHz. That noise,
referred to ``vctrl`` through the summed sensitivity, is about 1.5 µV/√Hz at 1 MHz and 9 µV/√Hz at
10 kHz. The loop takes out what lies below its bandwidth, but the band runs to 50 MHz. The row needs
a quieter bias generator (filtering of ``vbn`` and ``vbp`` near the ring, or a quieter replica
amplifier and mirror) and a larger swing or node charge in the ring. The charge pump and the filter
resistor are about 2 and 1 ps.

Bias generator noise
--------------------

A ``.noise`` run of the held ring with the bias lines free, one point of the cycle at ss_hot (band 13,
0.775 V, the netlists of the ``model`` run of 22 December 2026 at 05:50 UTC) and with the
contribution of every device printed, gave 1.35 µV/√Hz at 1 MHz referred to ``vctrl``, 82% of it
from the bias generator. Its tail diode, constant-current pair, unit diode and replica tail led (the
bias generator notes give the list). The bias generator was redesigned for current and area, and the
same run then gave 0.46 µV/√Hz from it at 1 MHz. The ``model`` bench at ss_hot (``signoff sim``,
22 December 2026 from 07:20 UTC, extracted ring core) gave 17.2 ps, with the free ring at -79.0 dBc/Hz
at 1 MHz and its white part at -89.0 dBc/Hz. A run with the first bias generator and the same bench
code and cells gave 39.8 ps and -71.2 dBc/Hz. All of these are estimates from simulated impulse
sensitivity and device noise.

Bench time
----------

The jitter runs took 68 to 140 CPU seconds a corner, against 90 s. The impulse run now puts 20 kicks
(was 24) after 7 ns of settling (was 10 ns), and the ring's noise is taken at 12 points of the cycle
(was 16). At ss_hot the jitter runs took 54 CPU seconds (impulse run 47 s). The change was not run
alone against the old settings on the same cells, so its effect on the figures is not isolated.
