Design review
=============

The architecture was reviewed before design work began, again after a second
reading of the plan, again after the first column and after the revised
end of reset, and twice more after the drawn first cut, on the cut itself
and on the revision of its OTA and benches. This table keeps each finding with the bench or run that covers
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
     - boost for the fast part, a rate capacitor that slows the arrival,
       C_f drawn at 2.6 % to 2.9 % of the photodiode node so that the loop
       pulls the overshoot back, judged against the closed-loop level
     - settle bench at every corner, printing the overshoot from 0.6 V,
       0.3 V and 0.1 V below beside ``error_mv``, and the ff crossing at
       1.7 V and 70 C. The loop bench prints the margin with M1 at 0.3 nA,
       3 nA and 30 nA where the loop gain allows. The overshoot is still over
       its budget at every corner.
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
     - the revised OTA of R21 and M2 at W 3 um
     - settle bench prints the gate-bus margin and the end-of-reset
       headroom under the ceiling it measures at every corner and crossing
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
   * - R21 boost device clamps the gate bus at ss
     - ss, 1.7 V, -20 C, full scale
     - high
     - boost pair folded by an nmos copy into the input of a 1:1 top mirror, so that no device conducts from the gate bus into a node below it
     - ``ota`` bench ceiling and offset at every corner, the settle bench's gate-bus margin and ``headroom_full_mv`` against the ceiling it measures itself
   * - R22 approach overshoots without the clamp
     - settle, extracted cells, dark, 0.6 V below
     - high
     - boost only while the column is far below vref, a rate capacitor from the column to the mirror input that cuts the pull-up while the column rises fast, and C_f raised so the loop pulls the rest back. The 5 mV overshoot budget is not met, see the design failures note
     - settle bench's overshoot from 0.6, 0.3 and 0.1 V below at every corner and crossing, ``reset_settle``, ``oxide_stress``
   * - R23 output folding sink and 1:5 mirror set the noise
     - noise at full scale
     - high
     - 1:1 mirror, folding sinks in strong inversion at W 2 um L 14 um fed from an in-cell diode that tracks the tail
     - noise bench device shares at every corner, ``reset_noise``
   * - R24 C_f is a MOS capacitor in depletion
     - reset_spread at tt
     - medium
     - M5 removed, C_f drawn as an ``rg`` plate on metal3 over the photodiode's metal2 landing
     - ``make spread-sensitivity`` (each pixel device's share of the spread at tt), spread bench, ``photodiode_coupling``
   * - R25 too little loop gain at DC
     - loop at full scale, 28.7 dB at tt, 5 dB at ss
     - high
     - OTA gain above 46 dB up to a ceiling near VDD minus 0.08 V, project row ``loop_gain`` of at least 40 dB
     - ``loop_gain`` at every corner, linearity, reset_spread
   * - R26 margin reported with no gain left
     - loop at ss
     - medium
     - the loop bench prints no margin where the DC loop gain is under 40 dB
     - loop bench at every corner
   * - R27 benches judge against assumed levels
     - OTA configuration with typed biases, settle against VDD minus 0.15 V
     - medium
     - the ``ota`` bench and the OTA's own bench take their biases from transistors, the settle bench sweeps its own copy of the column blocks for the ceiling
     - ``ota`` bench, ``ota_dc`` of the OTA configuration, settle bench
   * - R28 model and logic bench untested at their worst picks
     - max for min, a flipped step or a doubled C_f pass every test
     - medium
     - model tests with known block figures, unequal values in both orders, a factor of 2 and a sign; the logic bench moves ``mode`` two and three cycles before a frame start
     - ``tests/test_model.py``, logic bench (both synchroniser slips were caught by hand on copies)
   * - R29 the shunt sets the dark current at -20 C
     - noise and settle dark points
     - low
     - no global ``rshunt``, shunts only on the step plate, the unselected follower sources, the hold node and the reset gates of rows 1 to 15
     - noise, settle and loop benches printing M1's end-of-reset current at the dark point
   * - R30 figures that no run backs
     - datasheet, flow configuration, README
     - low
     - the quarter-width trial and the flow's hold-slack sentence removed, the step and drift statements taken from the sign-off run
     - the README and datasheet read against the last CI run
   * - R31 shaped arrival misses 5 mV and the ss ceiling
     - hand relation at 0.3 V/us and 120 fF
     - high
     - as R22, and the ceiling raised to VDD minus 0.08 V, so the end-of-reset level at ss sits under it
     - settle bench's overshoot, gate-bus peak and ``headroom_full_mv`` against the measured ceiling at every corner and crossing
   * - R32 a step that follows VDD cannot meet oxide and leakage
     - ff dark and ss full scale
     - high
     - C_s of two 1 um MIM squares, a 0.55 V step at ff and 0.68 V at ss, judged on the lowest transient ``rg``
     - settle bench's ``oxide_v`` and ``leakage_full_e`` at every corner
   * - R33 50 dB loop gain and a single output device
     - loop gain against the ceiling definition
     - high
     - ``loop_gain`` at 40 dB and the ceiling where the OTA's own gain falls to 46 dB
     - ``loop_gain`` and the ``ota`` sweep at every corner
   * - R34 9 e- out of reach at 15 uW
     - ff, 70 C, full scale
     - high
     - noise target of 11 e-, the power left under 15 uW on the pair (tail 2 uA). C_L, which the model bench measures at 92.5 fF to 97.5 fF with the precharge devices on the output, stands over the plan's 90 fF
     - ``reset_noise`` at every corner and crossing, ``column_power``
   * - R35 loop and noise benches judge a point the reset never reaches
     - noise and loop .op at 18 pA and 70 fA
     - high
     - the noise, loop and model benches run the reset as a transient, read M1's end-of-reset current, and take their operating point there. Where the pulled-back overshoot leaves M1 off, the point is taken at the dark current, and the bench says so
     - noise and loop benches printing ``m1_current_*_pa`` and ``m1_match_*_mv`` beside their figures
   * - R36 hit registered in a race with the decision
     - compare at cycle 24, hit one edge later
     - high
     - not built yet, the hit comparator and sparse readout are later work
     - none yet, listed as ``hit_comparator`` in ``signoff/pending``
   * - R37 first frame after standby reports every row
     - first frame after run rises
     - medium
     - not built yet, the hit comparator and sparse readout are later work
     - none yet, listed as ``hit_comparator`` in ``signoff/pending``
   * - R38 kickback onto the floating hold
     - compare on the edge where sample falls
     - high
     - not built yet, the hit comparator and sparse readout are later work
     - none yet, listed as ``hit_comparator`` in ``signoff/pending``
   * - R39 threshold rows that cannot fail
     - vhit midway between levels, offset at tt alone
     - medium
     - not built yet, the hit comparator and sparse readout are later work
     - none yet, listed as ``hit_comparator`` in ``signoff/pending``
   * - R40 reset mode with sparse on gives all rows or none
     - reset mode, vhit between the top two levels
     - medium
     - not built yet, the hit comparator and sparse readout are later work
     - none yet, listed as ``hit_comparator`` in ``signoff/pending``
   * - levels out of order by row
     - pixel p at level (5p + 3) mod 16, tt
     - high
     - a replica pixel precharges the gate bus until its column nears ``vref``
     - ``function_stride``, ``linearity_stride``, ``level_step``

Spread sensitivity
------------------

``make spread-sensitivity`` runs one reset-mode frame on the schematic at
tt_1v80_27c with one pixel device moved in each of seven pixels: the four
transistors by their threshold sigma from the kit's mismatch law, each half
of C_s by its MIM sigma, and C_f, which the kit gives no mismatch, by 1 %.
The schematic pixel carries the extracted 0.235 fF of the C_f plate from
the deck. The run at commit c2666b2 gave these changes of the reset level
at ``out``.

.. list-table::
   :header-rows: 1

   * - Device
     - Moved by
     - Change at ``out``
   * - M1
     - 11.9 mV
     - 0.058 mV
   * - M2
     - 4.5 mV
     - 0.023 mV
   * - M3
     - 9.5 mV
     - 0.005 mV
   * - M4
     - 28.4 mV
     - -0.029 mV
   * - C_s, half on ``rge``
     - 0.47 %
     - -0.068 mV
   * - C_s, half on ``rg``
     - 0.47 %
     - -0.022 mV
   * - C_f
     - 1 %
     - -0.089 mV

Their root sum of squares is 0.10 mV, and the nominal pixels of the same
frame spread over 0.18 mV. The first cut's run, with M5 as C_f, gave 1.02 mV
for M1 alone. Before the gate-bus precharge the spread bench on the
extracted cells gave 0.44 mV to 1.18 mV over its 8 samples, and with it
0.36 mV to 0.79 mV (sign-off run of ``.ci/run`` at 95148d7), so
``reset_spread`` is met. Neither run shows which part of the change moved
the spread.
