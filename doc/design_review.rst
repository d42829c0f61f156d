Design review
=============

The architecture was reviewed before design work began. This table keeps each finding with the run that covers it now. A finding whose run does not exist yet says so.

.. list-table::
   :header-rows: 1

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1 reset overshoot
     - settle, dark, photodiode 0.6 V low, tt and ff
     - high
     - boost pair for the fast part, a 1 to 5 top mirror that limits the pull-up, drawn C_f
     - settle bench prints the overshoot beside ``error_mv``. The loop bench with M1 frozen is not built yet.
   * - R2 floating reset gate drifts to VDD
     - full-column benches and long standby
     - high
     - sequencer holds every ``rge_b`` low in power-down and the OTA clamps the gate bus
     - not covered yet. The column and spread benches and the wake-up run are not built.
   * - R3 gate-bus headroom at ss, 1.7 V, -20 C
     - settle at ss_1v70_m20c
     - high
     - not fixed yet, see the design failures note
     - settle bench prints the gate-bus margin to its ceiling
   * - R4 phase margin at full scale
     - loop bench at full scale
     - high
     - 320 us frame, drawn C_f
     - not covered yet. The loop bench is not built.
   * - R5 reset noise and M1's own noise
     - noise at full scale
     - high
     - dark and full-scale operating points in the noise bench
     - noise bench. Per-device shares are not printed yet.
   * - R6 end-of-reset step depends on photocurrent
     - column bench with a dark level
     - medium
     - fixed gate step through a capacitor after the OTA output is disconnected
     - settle bench prints the photodiode step for dark and full scale
   * - R7 reset-level spread
     - spread bench, worst of 8 samples
     - medium
     - fixed gate step, M2 with L of 0.5 um
     - not covered yet. The spread bench is not built.
   * - R8 two frames hide reset lag
     - column bench
     - medium
     - three frames, the last judged
     - not covered yet. The column bench is not built.
   * - R9 CI time
     - whole sign-off
     - medium
     - clock generated inside the Verilog wrapper
     - ``.ci/run`` logs its wall time. The column bench's time per simulated microsecond is not recorded yet.
