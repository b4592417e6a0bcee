Controller design failures
==========================

These failures were met in the controller after its first routed version. The runs are the logic bench
(the RTL in Icarus around the loop model) and the drift runs of the ring bench page.

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - A band kept across a temperature change was never searched again when the loop could not lock
       on it. In the logic bench a valid code 0 written for 800 MHz left ``lock`` low for the 584 cycles
       of the case, with no search. At ss the loop of 125 C, taken to the tuning of -40 C in
       self-refresh, hunted for 171 cycles after a short exit before it held lock on band 15 at 0.438 V,
       in the flat part of the curve.
     - ``count_loss`` was the only path to a new search, and it judges a count window only while
       ``lock`` stayed high for the whole window. A band that no longer reaches the rate drops ``lock``
       within a few cycles, so the sequencer stayed in tracking with ``lock`` low until a write of
       recalibrate. The drift runs show why it happens: one code's frequency falls by 10 to 14% from
       -40 to 125 C, as much as a band tunes from ``vmid`` to the window's ends.
     - The sequencer drops the band and searches again when ``lock`` has been low for 64 consecutive
       cycles of tracking, except under band_override. The two cases now lock on bands 7 and 11, 297
       and 273 cycles after the write. The logic bench keeps both as cases, with four drift cases in
       lock, and the flow still routes with no violation and positive slack.
   * - The first drift table searched every end at a ``vmid`` of 0.85 V, and at ss and -40 C it kept
       code 10, which at 125 C reaches 800 MHz only at 1.24 V.
     - ``vmid`` comes from the bias generator and moves with the corner (0.810 to 0.896 V).
     - The drift run takes each end's ``vmid``, pump and filter from the model bench at the same end. At
       ss and -40 C the search then keeps code 11, as in the transistor loop bench, and that code reaches
       800 MHz at 125 C with ``vctrl`` at 1.139 V in the model.
   * - In the 200 MHz mode at ss and 125 C, on its correct band 15 after a rate change, the whole
       transistor loop rang for about 70 cycles, and the controller dropped the band 64 cycles after the
       pump-on in all four runs of the ``training`` bench (both signs, 8 and 15 clean cycles), then found
       band 15 again. The detector alone would have flagged lock at edges 81 to 95.
     - The 64-cycle wait was set from the 800 MHz restarts, which flag lock in 15 to 30 cycles. The
       fourteen-stage loop starts from ``vmid`` on a rate change and has little phase margin at ss_hot
       (loop notes).
     - The sequencer waits 128 cycles in the 200 MHz mode. With 128 cycles in every mode the self-refresh
       drift case at 800 MHz hunted on band 15 for 171 cycles and then held lock at 0.438 V, outside the
       window, without a search, so the 800 and 600 MHz modes keep 64. The logic bench judges each rate
       against its own wait and adds ``unreachable_band_200``, and the ``training`` bench drops no band
       at any corner.
