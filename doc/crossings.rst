Crossings outside the locked corners
====================================

The locked corners pair the slow process with low supply and cold, and the
fast process with high supply and heat, with the passives on the side of the
MOS process. The benches of the reset loop were also run once at three
crossings of supply and temperature and at two corners where the passives
(the MIM capacitors and poly resistors) take the side opposite to the MOS
process. ``make crossings`` runs them with ``signoff sim`` on the
configuration ``signoff/crossings.toml``, which adds these corners to the
sign-off configuration, and writes each run under ``build/crossings``. The
pixel, OTA and sink are simulated from their extracted layouts. The figures
below come from that target's run at commit 195e3da.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ff, 1.7 V, 70 C
     - tt, 1.7 V, -20 C
     - ss, 1.7 V, 70 C
     - ss, 1.7 V, -20 C, passives low
     - ff, 1.9 V, 70 C, passives high
   * - reset settling error, worst of dark and full scale
     - at most 2 mV
     - 2.55 mV, missed
     - 9.05 mV, missed
     - 20.4 mV, missed
     - 42.1 mV, missed
     - 5.98 mV, missed
   * - photodiode overshoot from 0.6 V below, dark
     - about half of the pull-back range
     - 16.9 mV
     - none, ends 9.1 mV low
     - none, ends 20.4 mV low
     - none, ends 42.1 mV low
     - 34.2 mV
   * - gate-bus margin under VDD minus 0.15 V, dark
     - at least 50 mV
     - 98 mV
     - -24 mV, missed
     - 82 mV
     - -32 mV, missed
     - 261 mV
   * - loop phase margin, worst of dark and full scale
     - at least 50 deg
     - 69.9 deg
     - 93.7 deg
     - 101.4 deg
     - 96.0 deg
     - 64.8 deg
   * - loop gain at full scale
     -
     - 42.3 dB
     - 15.6 dB
     - 13.0 dB
     - 5.0 dB
     - 48.1 dB
   * - reset noise, worst of dark and full scale
     - at most 12 e-
     - 14.8 e-, missed
     - 13.3 e-, missed
     - 15.5 e-, missed
     - 20.1 e-, missed
     - 15.1 e-, missed
   * - largest voltage across the oxide after the step
     - at most 1.95 V
     - 1.60 V
     - 0.90 V
     - 1.12 V
     - 0.73 V
     - 2.63 V, missed
   * - standby current
     - at most 100 nA
     - 37.8 nA
     - 0.06 nA
     - 1.10 nA
     - 0.05 nA
     - 54.5 nA

No block stops working at these corners. Every miss is one of the locked
rows that also misses at a locked corner, for the causes in the design
failures note. At tt, 1.7 V and -20 C and at ss with low passives the gate
bus runs out of headroom, as at ss_1v70_m20c. At ss, 1.7 V and 70 C the
gate bus stays under its ceiling, but the reset still ends 20 mV short,
because the limited pull-up is too slow at this corner to finish within the
2 us of the loop. The fast corner with high passives overshoots as
ff_1v90_70c does, and slightly more, since its larger MIM capacitors slow the
pull-down. These cases stand under ``crossings`` in ``signoff/pending``.
