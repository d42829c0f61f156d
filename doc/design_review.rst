Design review
=============

The architecture was reviewed before design work began, again after a second
reading of the plan, and again after the first column and after the revised
end of reset. This table keeps each finding with the bench or run that covers
it now. The figures of these runs are in the results table of the README.
Cases 1 to 4 of the second reading of the plan are R10 to R13 below.

.. list-table::
   :header-rows: 1
   :widths: 10 24 8 30 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1 reset overshoot that C_f cannot pull back
     - settle, dark, photodiode 0.6 V low, tt and ff
     - high
     - boost pair for the fast part, a 1 to 5 top mirror that limits the
       pull-up, C_f of about 0.2 fF drawn, judged against the closed-loop
       level
     - settle bench at every corner, printing the overshoot from 0.6 V,
       0.3 V and 0.1 V below beside ``error_mv``, and the ff crossing at
       1.7 V and 70 C. The loop bench prints the margin with M1 at 0.3 nA,
       3 nA and 30 nA. The overshoot at ff is still over its budget.
   * - R2 floating reset gate drifts to VDD
     - full-column benches and long standby
     - high
     - standby holds every ``rge_b`` low with the gate bus clamped, and
       every ``rge_b`` rises after the bias wait, just before row 0
     - column and spread benches start in standby and print ``diode0`` and
       ``rg0`` at its end and after the first reset. The wakeup bench at
       ff_1v90_70c presets every ``rg`` to 1.5 V and holds the rise of
       every photodiode over its first reset to at least 100 mV
       (``wakeup_from_below``).
   * - R3 gate-bus headroom at ss, 1.7 V, -20 C
     - settle at ss_1v70_m20c
     - high
     - not fixed yet, see the design failures note
     - settle bench prints the gate-bus margin to its ceiling at every
       corner, and the tt crossing at 1.7 V and -20 C
   * - R4 phase margin at full scale
     - loop bench at full scale
     - high
     - 320 us frame, drawn C_f, full scale of one photocurrent
     - loop bench at dark and full scale at every corner, and the ff
       crossing at 1.7 V and 70 C
   * - R5 reset noise and M1's own noise
     - noise at full scale
     - high
     - dark and full-scale points in the noise bench, kT at the corner
       temperature, the hold sample kept out of the figure
     - noise bench at every corner, printing each device's share at dark
       and full scale
   * - R6 end-of-reset step depends on photocurrent
     - column bench with a dark level
     - medium
     - the step is made by the pixel's C_s after M4 has opened (R11), so it
       does not depend on where ``rg`` settled
     - column bench with a dark level at every corner, and the settle bench
       printing the photodiode step for dark and full scale
   * - R7 reset-level spread
     - spread bench, worst of 8 samples
     - medium
     - capacitor step after M4 opens, M2 with L of 0.5 um
     - spread bench, 8 fixed-seed samples at tt. The spread is still over
       its limit, see the design failures note.
   * - R8 two frames hide reset lag
     - column bench
     - medium
     - three frames, the last judged
     - column bench
   * - R9 CI time
     - whole sign-off
     - medium
     - clock generated inside the Verilog wrapper, faults aimed at short
       benches
     - ``.ci/run`` logs its wall time, and the README records the column
       bench's CPU time per simulated microsecond
   * - R10 idle-row clamp undoes the noise correction
     - signal mode, dark pixel, ``rg`` pulled to M4's threshold in the idle
       rows
     - high
     - every ``rge_b`` stays high in idle rows and only standby clamps
       ``rg``
     - sequencer timing bench (idle rows), column bench printing ``rg`` of
       the dark pixel 2 at the end of its reset and at its next read
   * - R11 gate-bus step through M4 cuts off at its threshold
     - settle, dark and full scale
     - high
     - M4 opens first and C_s from ``rge`` steps the floating ``rg`` down
     - settle bench printing ``rg`` before and after the step and the
       photodiode step, the spread bench
   * - R12 rows needed after extraction judged on schematics
     - gate bus extracted at 120 fF instead of 75 fF
     - high
     - the pixel, OTA and sink are drawn by one Magic script each and enter
       the sign-off through their layout keys, without wire estimates, and
       each has a configuration of kind analog with one row of its own
     - every bench of the sign-off on the extracted pixel, OTA and sink,
       and ``signoff run`` of ``urbisk_pixel``, ``urbisk_ota`` and
       ``urbisk_sink`` for DRC, LVS and their rows. The extracted cells miss
       the settling row at ff, which the schematic met. The first drawn
       pixel also missed the ``rg`` drift row through 64 aF from ``rg`` to
       the gate bus, and its redraw meets it.
   * - R13 no 45 degree margin for the approach
     - approach with M1 at 0.3 nA and 3 nA
     - medium
     - the approach is judged by its overshoot from 0.6 V, 0.3 V and 0.1 V
       below, the 50 degree row at the settled point
     - settle bench overshoot figures, loop bench frozen-M1 margins
   * - R14 noise estimate did not converge
     - noise at tt, v(diode) still flat at 10 GHz
     - high
     - the estimate integrates v(diode) - k v(follower) to a bound where
       the last decade adds less than 5%
     - noise bench printing each decade's share and the last decade's,
       which ``urbisk.noise`` refuses to pass at 5% or more
   * - R15 flicker and bias-line noise dominate
     - noise at tt, folding sink and bias reference
     - high
     - the bias family (reference, copies, folding sinks, column sink) at
       W 16 um and L 4 um, which took the flicker part at tt from 12.7 e- to
       5.8 e-. The 20 kohm and 200 fF filters on ``bias_n`` and ``bias_p``
       sit at 37 MHz, above the loop band, see the design failures note.
     - noise bench device shares, ``make bias-filter`` for the resistor's
       own noise
   * - R16 column bench voided by cosimulation errors
     - column bench at tt, about 90 time-reversal errors
     - high
     - d_cosim output delay of 25 ns with every time step capped at 20 ns
     - column bench at every corner with no ngspice error, printing
       ``sequencer_edge_errors`` for the edges of row 0 against the row
       table
   * - R17 fixed-ratio step overstresses the oxide
     - ff, 1.9 V, 70 C, dark pixel
     - high
     - C_s of two 1.44 um square MIM capacitors in series, about 2.4 fF
       against about 3 fF on the rest of the drawn ``rg``, a step of 0.87 V
       at tt
     - settle and column benches printing the lowest ``rg`` and the voltage
       across the oxide. The ff overshoot still drives it over the limit.
   * - R18 idle rows empty the filtered bias lines
     - row 0 after the idle rows
     - high
     - a ``standby`` line from the sequencer alone pulls the bias lines and
       opens ``iref``, so the bank stays alive in idle rows and only the
       branch currents are cut by ``power_down``
     - sequencer timing bench (standby in both standbys and low in idle
       rows), column bench printing each bias line's change at row 0 after
       the idle rows and the column level at the end of reset of row 0
       against row 15
   * - R19 full scale judged at 12 pA
     - loop, noise and settle at 12 pA while the column runs to 18 pA
     - medium
     - one full-scale photocurrent, ``full_scale`` in the column setup,
       used by every bench
     - loop, noise and settle benches
   * - R20 k read as the follower gain
     - noise estimate 3.6 times low
     - medium
     - k from an AC drive at the follower node at 1 GHz with the node's
       charge held
     - noise bench printing k and the ratio for a source at ``vref``, and
       the ``urbisk.noise`` tests
