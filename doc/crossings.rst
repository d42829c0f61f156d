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
pixel, OTA and sink are simulated from their extracted layouts, and the
figures below come from that target's run at commit 4cbe546.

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
     - 3.66 mV, missed
     - 2.49 mV, missed
     - 6.08 mV, missed
     - 37.2 mV, missed
     - 4.51 mV, missed
   * - photodiode overshoot from 0.6 V below, dark
     - at most 5 mV (budget)
     - 29.1 mV
     - 29.5 mV
     - 24.7 mV
     - 30.6 mV
     - 24.4 mV
   * - photodiode overshoot from 0.1 V below, dark
     - at most 5 mV (budget)
     - 41.4 mV
     - 25.2 mV
     - ends 85.9 mV low
     - 35.4 mV
     - ends 66.2 mV low
   * - OTA ceiling from the settle bench's own sweep
     - 
     - 1.61 V
     - 1.63 V
     - 1.61 V
     - 1.62 V
     - 1.82 V
   * - gate-bus peak under the ceiling, dark
     - 
     - 218 mV
     - 18 mV
     - 105 mV
     - -54 mV
     - 449 mV
   * - end-of-reset gate bus under the ceiling, full scale
     - at least 80 mV (budget)
     - 1323 mV
     - 969 mV
     - 1028 mV
     - 1088 mV
     - 1364 mV
   * - loop phase margin at the end of reset
     - at least 50 deg
     - 75.2 deg
     - no operating point at full scale
     - 75.8 deg
     - 75.4 deg
     - 76.4 deg
   * - loop gain at DC at the end of reset
     - at least 40 dB
     - 76.4 dB
     - no operating point at full scale
     - 79.9 dB
     - 56.3 dB
     - 77.1 dB
   * - reset noise, worst of dark and full scale
     - at most 12 e-
     - 11.3 e-
     - 9.54 e-
     - 11.2 e-
     - 9.75 e-
     - 10.9 e-
   * - largest voltage across the oxide after the step
     - at most 1.95 V
     - 1.84 V
     - 1.79 V
     - 1.67 V
     - 1.67 V
     - 2.09 V, missed
   * - standby current
     - at most 100 nA
     - 37.8 nA
     - 0.11 nA
     - 1.10 nA
     - 0.12 nA
     - 54.5 nA

No block stops working at these corners apart from one operating point. At
tt, 1.7 V and -20 C the loop bench found no operating point at full scale,
which that run's loop deck, without the column setup's later 1e16 ohm
shunt, could not reach, so its margin and gain there are not measured. The
settling misses follow the overshoot of the revised OTA, which the loop
pulls back through C_f only partly (design failures note, arrival of the
revised OTA). At ss with low passives the smaller step capacitor and the
colder corner leave the full-scale reset short of its level, and at ss,
1.7 V and 70 C and at ff with high passives a start 0.1 V below does not
arrive within the reset. The oxide misses at ff with high passives as it
does at ff_1v90_70c. These cases stand under ``crossings`` in
``signoff/pending``. The crossings were not rerun after the column setup
gained its 1e16 ohm shunt.
