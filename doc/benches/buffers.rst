Ring and reference buffers
==========================

The ring buffer (``buf_d2s``) turns one differential ring output into a CMOS clock. An NMOS pair with a
res_high_po tail and diode-connected PMOS loads feeds two push-pull branches built from 1:1 current
mirrors. Each branch drives a minimum inverter, a minimum cross-coupled pair ties the two inverter outputs
into antiphase, and a 2.5/1.25 um inverter drives ``out``. The second branch ends in a dummy driver with an
open output, so both halves carry the same load. Every edge of ``out`` reaches it through one path with a
single PMOS mirror and one with a PMOS and an NMOS mirror, and the cross-coupled pair averages the two,
so the duty cycle stays near 50% without trimming. The cell has no bias port. Its tail current
(14 uA at tt with the inputs balanced at 1.5 V) follows the input common mode, which all eight buffers on
the ring share.

The reference buffer (``refbuf``) is two inverters. The input inverter is small, so a 500 Ohm source
barely slows the edge, and the second inverter drives the PFD clock pins.

Running the bench
-----------------

You run the testbench at each corner with::

    signoff sim signoff/pigram.toml buffers --corner tt

and again with ``ss_hot`` and ``ff_cold``. Each ring-buffer case drives ``inp`` and ``inn`` with
antiphase sine waves through 1 kOhm each and loads ``out`` with 30 fF, except ``div800``, whose
``out`` drives the TSPC divide-by-two (``div2``) alone. Each reference case drives ``in``
with a 100 MHz pulse through its source resistance and loads ``out`` with 20 fF.

.. list-table:: Ring-buffer cases
   :header-rows: 1

   * - Case
     - Frequency
     - Common mode
     - Swing (peak to peak, each input)
   * - ``nom800``
     - 800 MHz
     - vdd - 0.3 V
     - 0.6 V
   * - ``nom1200``
     - 1.2 GHz
     - vdd - 0.3 V
     - 0.6 V
   * - ``low1000``
     - 1.0 GHz
     - vdd - 0.45 V
     - 0.35 V
   * - ``high800``
     - 800 MHz
     - vdd - 0.15 V
     - 0.35 V
   * - ``wide800``
     - 800 MHz
     - vdd - 0.35 V
     - 0.7 V
   * - ``nom200``
     - 200 MHz
     - vdd - 0.3 V
     - 0.6 V
   * - ``div800``
     - 800 MHz
     - vdd - 0.3 V
     - 0.6 V

The delay runs from the crossing of ``inp`` and ``inn`` at the pins to ``out`` at vdd/2. The duty cycle
is the high time of ``out`` over its period. The input capacitance is the charge into a pin over one
input rise, divided by the pin's voltage step, with the other input moving in antiphase. Power is the
average supply power of the ``nom800`` buffer alone, its 30 fF load included. Edges are 10% to 90%.

Results
-------

All figures below come from schematic simulation of the ``buffers`` bench. Delays and edges are in ps.

.. list-table:: Ring buffer, nominal swing at 800 MHz
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Delay, rising ``out``
     - 480
     - 609
     - 376
   * - Delay, falling ``out``
     - 486
     - 616
     - 378
   * - Duty cycle (%)
     - 50.41
     - 50.53
     - 50.18
   * - Edge, rising
     - 160
     - 187
     - 142
   * - Edge, falling
     - 105
     - 150
     - 81
   * - Input capacitance, ``inp`` and ``inn`` (fF)
     - 1.16
     - 1.10
     - 1.24
   * - Power (uW)
     - 240
     - 208
     - 290

``inp`` and ``inn`` load the ring equally (the two figures agree to 0.01 fF at every corner).

.. list-table:: Ring buffer, duty cycle (%) in every case
   :header-rows: 1

   * - Case
     - tt
     - ss_hot
     - ff_cold
   * - ``nom800``
     - 50.41
     - 50.53
     - 50.18
   * - ``nom1200``
     - 50.33
     - 50.35
     - 50.17
   * - ``low1000``
     - 50.04
     - 49.80
     - 50.03
   * - ``high800``
     - 50.29
     - 50.43
     - 50.11
   * - ``wide800``
     - 50.43
     - 50.55
     - 50.19
   * - ``nom200``
     - 50.07
     - 50.12
     - 50.02
   * - ``div800``
     - 51.25
     - 50.50
     - 51.24

.. list-table:: Ring buffer, rising delay in every case
   :header-rows: 1

   * - Case
     - tt
     - ss_hot
     - ff_cold
   * - ``nom800``
     - 480
     - 609
     - 376
   * - ``nom1200``
     - 457
     - 572
     - 364
   * - ``low1000``
     - 523
     - 676
     - 402
   * - ``high800``
     - 481
     - 609
     - 380
   * - ``wide800``
     - 482
     - 609
     - 377
   * - ``nom200``
     - 561
     - 724
     - 442
   * - ``div800``
     - 423
     - 545
     - 325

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

Corner crossings
----------------

The ``div800`` case was added after the crossings below were run, which therefore show no figure for it.
The bench was also run once at the two crossings of the specification's ranges, through
``--at temp=-40`` on ``ss_hot`` (slow, 1.71 V, -40 C) and ``--at temp=125 --at vdd=1.71`` on
``ff_cold`` (fast, 1.71 V, 125 C, res and cap low). These are schematic figures of the ``buffers``
bench.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, 1.71 V, -40 C
     - ff, 1.71 V, 125 C
   * - Duty cycle, ``nom800`` (%)
     - 51.67
     - 50.43
   * - Duty cycle, ``nom1200`` (%)
     - 57.03
     - 50.54
   * - Duty cycle, ``low1000`` (%)
     - 55.74
     - 50.18
   * - Delay, rising, ``nom800``
     - 637
     - 436
   * - Power, ``nom800`` (uW)
     - 182
     - 256
   * - Reference edge, rising, 500 Ohm source
     - 95
     - 80

At the slow and cold crossing the duty cycle holds within 50 +- 3% at 800 MHz but not at 1.0 or 1.2 GHz.
The falling delay grows faster than the rising delay there (645 against 586 ps at 1.2 GHz).

Not covered
-----------

The bench runs no mismatch samples, so the spread of delay between instances is not measured here. The specification's quadrature row holds
the buffers together with the ring, with mismatch.
