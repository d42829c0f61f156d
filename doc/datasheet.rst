Urbisk pixel-column readout
===========================

Description
-----------

Urbisk reads one column of 16 pixels of a low-power image sensor in SKY130
at 1.8 V. Each photodiode is reset by column-level active reset. While a
row resets, its reset transistor M1 sits inside a feedback loop through the
pixel follower M2, the column line and a folded-cascode OTA, which holds the
column line at the 0.45 V reference. The loop multiplies the gate
capacitance C_f between the reset gate ``rg`` and the photodiode by the
OTA gain, so the kT/C noise of a hard reset (40 e- rms on 10 fF) falls to
the noise of the loop, and every pixel resets to the same column level
whatever its follower threshold. A transmission-gate sample-and-hold keeps
the column level on a 1 pF MIM capacitor, and a pfet follower drives the
1 pF output load. A SystemVerilog sequencer at 20 MHz drives the rows.

::

   diode[k] --+-- M1 (lvt) -- vdd          column line                   hold           out
              |    | gate                +-----------+   +----------+   +------+   +----------+
              |   rg -- M4 -- gate_bus <-+ OTA out   |   | TG S/H   +-->| 1 pF +-->| pfet     +--> 1 pF load
              |   rg -- C_s -- rge[k]    |           |   |          |   | MIM  |   | follower |
              +-- M2 (lvt) -- M3 --------+ in-   in+ |<--+          |   |      |   |          |
                   follower   sel[k]     +-----+-----+   +----------+   +------+   +----------+
                                   column -----+ vref 0.45 V
                                   sink -------+   bias bank <-- iref

The IP is delivered as xschem schematics of the six leaf cells, a SPICE
netlist of the column (``urbisk_column``), Magic scripts of the drawn pixel,
OTA and sink, the sequencer's RTL with its OpenROAD flow script, and a
real-number model of the column (``urbisk_column_model``).

Ports
-----

Column
~~~~~~

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``vdd``, ``vss``
     - supply
     - 1.7 V to 1.9 V, pixel drains included
   * - ``vref``
     - input
     - column reset level, 0.45 V
   * - ``iref``
     - input
     - bias reference, 0.5 uA sunk from the sensor's reference
   * - ``power_down``
     - input
     - high in idle rows and standby, cuts every branch current and clamps the gate bus
   * - ``standby``
     - input
     - high in standby only, opens ``iref`` and pulls the bias lines to their rails
   * - ``reset``
     - input
     - high closes the reset loop
   * - ``sample``
     - input
     - high tracks the column line on the hold capacitor
   * - ``sel[15:0]``
     - input
     - row select, active high
   * - ``rge_b[15:0]``
     - input
     - reset-gate enable, active low
   * - ``rge[15:0]``
     - input
     - reset-gate step, falls at the end of the row's reset
   * - ``diode[15:0]``
     - inout
     - photodiode nodes, 10 fF each in the benches
   * - ``out``
     - output
     - follower output into a 1 pF load

Control inputs are driven from ``vdd`` logic levels. The column netlist
holds one sky130_fd_sc_hd delay cell a row on ``rge``, so that ``rge[k]``
falls about 1 ns after ``rge_b[k]`` has opened M4 at the same clock edge.

Sequencer
~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``clock``
     - input
     - 20 MHz
   * - ``reset_n``
     - input
     - asynchronous reset, low active
   * - ``run``
     - input
     - low for standby, synchronised by two flip-flops
   * - ``mode``
     - input
     - 0 for signal mode, 1 for reset mode, synchronised by two flip-flops and taken at a frame start
   * - ``power_down``, ``standby``, ``reset``, ``sample``, ``sel[15:0]``, ``rge_b[15:0]``, ``rge[15:0]``
     - output
     - the column's control inputs, each from a flip-flop
   * - ``strobe``
     - output
     - output valid, one cycle a row

Timing
------

A row takes 5 us (100 cycles of the 20 MHz clock). A frame is 16 active
rows followed by 48 idle rows, 320 us in all, which is the exposure. In
signal mode the value held at the strobe is the exposure since the row's
previous reset. In reset mode it is the reset level, for dark calibration.

.. list-table::
   :header-rows: 1

   * - Event
     - Signal mode cycle
     - Reset mode cycle
   * - ``sel[k]`` high
     - 1 to 99
     - 1 to 99
   * - ``sample`` high
     - 4 to 23
     - 52 to 71
   * - ``reset`` high
     - 24 to 65
     - 4 to 45
   * - ``rge_b[k]`` low, loop closed (2.0 us)
     - 25 to 64
     - 5 to 44
   * - ``rge[k]`` rises
     - 26
     - 6
   * - ``rge[k]`` falls, with ``rge_b[k]`` rising at the same edge
     - 65
     - 45
   * - ``strobe``
     - 96
     - 96

In idle rows ``power_down`` is high, ``reset``, ``sample`` and every
``sel`` are low, and every ``rge_b`` stays high, so that each ``rg`` floats
from the end of its row's reset to its next reset. ``power_down`` falls for
the last 80 cycles of the last idle row, so that the branch currents are
running when row 0 starts. While ``run`` is low the sequencer holds
``standby`` and ``power_down`` high, every ``rge_b`` low and, one cycle
later, every ``rge`` high. When ``run`` rises it waits those 80 cycles,
raises every ``rge_b`` and starts row 0, and each ``rge[k]`` falls only at
the end of row k's first reset. A change of ``run`` or ``mode`` acts at the
third clock edge after it.

Operation
---------

A reset has three parts. The OTA first pulls the gate bus up fast through a
boost that acts while the column is far below the reference. A capacitor
from the column to the OTA's top mirror then cuts the pull-up while the
column rises fast, which slows the gate bus as the photodiode arrives. The
photodiode still overshoots its level by some tens of millivolts, and the
loop pulls it back through C_f by taking ``rg`` down, which leaves M1 off
at the end of reset. M1 can only source current, so every reset approaches
its level from below. The reset ends at one clock edge. ``rge_b[k]`` rises
and M4 opens, ``rge[k]`` falls about 1 ns later and steps ``rg`` down
through the step capacitor C_s, and one cycle later ``reset`` falls and the
OTA output is held low. The photodiode steps down by C_f / C_sum times the
``rg`` step, which is the same for every photocurrent and appears as a
pedestal at the output.

Full scale is one photocurrent, 18 pA, which takes the photodiode about
0.30 V below its reset level over a frame on its 19 fF.

Electrical characteristics
--------------------------

Every figure below comes from one sign-off run, ``signoff run
signoff/urbisk.toml`` as ``.ci/run`` runs it on a clean clone at commit
95892a6 (its ``build/signoff/urbisk/spec/values.csv`` and the run folders
beside it). The pixel, the OTA and the sink are simulated from their
extracted layouts, the bias bank, the sample-and-hold and the buffer from
their schematics, and the model figures come from the model bench of that
run. Minimum and maximum are taken over the three corners tt_1v80_27c (tt,
1.8 V, 27 C), ss_1v70_m20c (ss, 1.7 V, -20 C, high passives) and
ff_1v90_70c (ff, 1.9 V, 70 C, low passives). Typical is tt_1v80_27c.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Run
     - Source
   * - Supply voltage
     - 1.7
     - 1.8
     - 1.9
     - V
     - operating range, the corners' supplies
     -
   * - Temperature
     - -20
     - 27
     - 70
     - C
     - operating range, the corners' temperatures
     -
   * - Column power while reading rows, tt
     -
     - 10.9
     -
     - uW
     - power bench
     - extracted
   * - Power-down current, ff at 70 C
     -
     -
     - 54.5
     - nA
     - standby bench
     - extracted
   * - Full-scale photocurrent
     -
     - 18
     -
     - pA
     - every bench
     - definition
   * - Photocurrent levels read back in order
     - 16
     - 16
     - 16
     - levels
     - column bench
     - extracted
   * - Span of the sixteen levels at the column line
     - 362.9
     - 362.9
     - 368.5
     - mV
     - column bench
     - extracted
   * - Worst level from the corner's straight line
     - 1.94
     - 1.94
     - 9.64
     - mV
     - column bench
     - extracted
   * - Reset noise estimate, dark
     - 8.27
     - 9.94
     - 11.3
     - e- rms
     - noise bench
     - extracted
   * - Reset noise estimate, full scale
     - 11.9
     - 11.9
     - 20.1
     - e- rms
     - noise bench
     - extracted
   * - Flicker part of the reset noise, full scale
     - 3.91
     - 5.50
     - 6.26
     - e- rms
     - noise bench
     - extracted
   * - Reset noise of the model, dark
     - 9.36
     - 9.88
     - 11.1
     - e- rms
     - model bench
     - model
   * - Reset noise of the model, full scale
     - 10.9
     - 10.9
     - 17.8
     - e- rms
     - model bench
     - model
   * - Model against the transistors on reset noise
     - 6.76
     - 8.54
     - 13.0
     - %
     - model bench
     - model and extracted
   * - Hold sample noise, sqrt(kT/C_hold)
     - 55.4
     - 64.0
     - 72.8
     - uV rms
     - model bench parameters
     - schematic
   * - Conversion gain at ``out``
     - 8.87
     - 9.16
     - 9.30
     - uV/e-
     - model bench parameters
     - extracted
   * - Pedestal at ``out`` from the ``rg`` step, dark
     - -14.9
     - -13.8
     - -12.3
     - mV
     - model bench
     - model
   * - Photodiode step at the end of reset, dark
     - 16.9
     - 17.3
     - 18.1
     - mV
     - settle bench
     - extracted
   * - Settling error at the end of reset, from 0.6 V below
     - 0.41
     - 0.41
     - 42.3
     - mV
     - settle bench
     - extracted
   * - Photodiode start below its final level
     - 635.1
     - 636.2
     - 636.2
     - mV
     - settle bench
     - extracted
   * - Reset-level spread across the pixels, tt, 8 samples
     - 1.14
     -
     - 1.99
     - mV rms
     - spread bench
     - extracted
   * - Loop phase margin at the settled end-of-reset point
     - 65.6
     - 93.2
     - 96.1
     - deg
     - loop bench
     - extracted
   * - Drift of a dark ``rg`` from its reset to its next read
     - 0.20
     - 2.16
     - 2.42
     - mV
     - column bench
     - extracted
   * - Largest voltage across the oxide of M1 and M4 after the step
     - 0.97
     - 1.20
     - 2.47
     - V
     - settle bench
     - extracted
   * - Photodiode rise over the first reset after standby, ff at 70 C
     - 548.6
     -
     -
     - mV
     - wakeup bench
     - extracted

The conversion gain is q A_sf A_buf / (C_sum - A_sf C_gs2) from the model's
parameters, with A_sf the follower's gain and A_buf the output follower's.

Reset noise is an estimate. ngspice has no periodic noise analysis and its
devices are silent in transient, so the noise bench takes ``.noise`` of the
closed loop at its settled end-of-reset point and integrates the density of
v(diode) - k v(follower), k = C_gs2 / C_sum, from 1 Hz (a 2000-frame record
lasts 0.64 s) to 10 GHz, where the last decade adds less than 5 %. It is
referred to electrons by C_sum and reported as the worse of dark and full
scale. The hold sample is not part of it. The 1 pF hold capacitor leaves
sqrt(kT/C_hold) on every read, 64.0 uV rms at tt, which adds to the column's
own noise at the output.

Unmet rows
~~~~~~~~~~

The column is not signed off. These rows are missed and stand as open items
with their best figures and their recorded attempts:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Best and worst figures
     - Cause
   * - linearity
     - at most 3 mV
     - 1.94 mV at tt and ff, 9.64 mV at ss
     - at ss the gate bus runs out of headroom, and bright pixels reset 16 mV below dark ones
   * - reset_noise
     - at most 12 e-
     - 11.9 e- at tt, 15.2 e- at ff, 20.1 e- at ss
     - at ss M1 is left unsuppressed by the same headroom fault, at ff the OTA's folding sink leads
   * - reset_settle
     - at most 2 mV
     - 0.41 mV at tt, 6.82 mV at ff, 42.3 mV at ss
     - the OTA's top mirror leaves saturation near VDD minus 0.1 V at ss, and the approach overshoots at ff
   * - reset_spread
     - at most 1 mV in each sample
     - 1.14 mV to 1.99 mV
     - M1's threshold spread moves each pixel's photodiode step
   * - oxide_stress
     - at most 1.95 V
     - 1.20 V at tt, 2.47 V at ff
     - the overshoot at ff makes the loop take ``rg`` to 0.17 V before the step
   * - model_reset_noise_full
     - at most 12 e-
     - 10.9 e- at tt, 17.8 e- at ss
     - the model follows the transistors' full-scale miss

The stretch row of 8 e- at tt is missed at 11.9 e-, and the stretch row of
1 % linearity is met at 0.60 %. The attempts made on each unmet row are
recorded in the design failures note. Closing the slow corner needs a lower
reset level without more photodiode capacitance, or an OTA output that
sources its current up to the rail.

Curves
------

.. figure:: plot_transfer.png

   The sixteen-level transfer at ``out`` over the photocurrent level, dark
   (0) to full scale (15), and the residual from each corner's straight
   line (column bench, 95892a6).

.. figure:: plot_noise_density.png

   Noise density of v(diode) - k v(follower) at full scale, and the largest
   device shares of its integral at tt (noise bench, 95892a6). In the
   extracted pixel ``x0`` is M1 and ``x3`` is the follower M2.

.. figure:: plot_histograms.png

   Reset noise and reset level at ``out`` over 2000 frames of the column
   model, for the pixels at the worse of dark and full scale (model bench,
   95892a6).

.. figure:: plot_settling.png

   Photodiode and gate bus through a reset that starts 0.6 V below the
   closed-loop level at full scale (settle bench, 95892a6).

.. figure:: plot_loop_gain.png

   Loop gain at the gate bus by Tian's method at full scale (loop bench,
   95892a6).

Column model
------------

``model/urbisk_column_model.sv`` is a real-number SystemVerilog model of
the column with the control ports of ``urbisk_column``, a real photocurrent
input for each pixel (``photocurrent[16]``, in amperes, dark current
excluded) and a real output ``out`` in volts, which changes at the falling
edge of ``sample``. It runs in Icarus (``iverilog -g2012``) with the
sequencer.

.. list-table::
   :header-rows: 1

   * - Plusarg
     - Meaning
   * - ``+model_parameters=PATH``
     - the corner's parameter file, one ``name value`` a line, required
   * - ``+model_seed=N``
     - seed of the noise draws, 1 by default
   * - ``+model_record=PATH``
     - writes one CSV line a read: frame, row, photocurrent, the reset noise of that read in electrons, photodiode and ``out``

The model holds each photodiode as a voltage. A closed loop leaves it at
the closed-loop level plus one normal draw of the reset noise, the ``rg``
step moves it by C_f / C_sum times the step, and the photocurrent and the
dark current discharge it over C_sum. A read takes the column as the
follower's gain and offset applied to the photodiode, adds one draw of
sqrt(kT/C_hold), and applies the output follower's gain and offset. The
reset noise comes from the loop's transfer with the OTA as a
transconductance gm into C_L with output conductance g_out and M1 as gm1
and n gm1, at each pixel's settled current. Sources on the OTA side and
M1's noise current are referred to electrons by C_sum - A_sf C_gs2, those
on the follower side (M2, the select switch and the sink) by C_sum, and
M4's kT/C on ``rg`` is coupled through C_f. It also counts protocol faults
(two rows selected, a loop closed outside reset, ``rge`` falling while M4
is on) in ``violations``.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Block run that gives it, at the corner under test
   * - ``temperature_k``
     - the corner's temperature
   * - ``level_dark_v``, ``level_full_v``, ``follower_offset_v``
     - operating point of the closed loop at dark and full scale
   * - ``current_dark_a``, ``current_full_a``, ``dark_current_a``
     - M1's source transconductance times kT/q, with the photodiode, gate and drain held
   * - ``gm1_dark_s``, ``gm1_full_s``, ``slope_factor``, ``s_i_dark``, ``s_i_full``
     - M1 with the photodiode, gate and drain held, AC and ``.noise`` into the photodiode holder
   * - ``c_f_f``, ``c_rg_f``
     - M1 and C_f at 1 GHz with the photodiode and ``rg`` held
   * - ``c_sum_f``, ``c_gs2_f``
     - AC drives of the photodiode and the follower above the loop crossover in the closed loop
   * - ``gm_s``, ``g_out_dark_s``, ``g_out_full_s``, ``c_load_f``
     - the OTA with the column line and the gate bus held at their settled levels
   * - ``ota_white_v2``, ``ota_flicker_v2``
     - the OTA's input-referred ``.noise`` density in the same run, fitted as white plus flicker up to 1 MHz
   * - ``follower_gain``, ``follower_white_v2``, ``follower_flicker_v2``
     - the column line with the photodiode and the gate bus held, AC gain and ``.noise`` density fitted alike
   * - ``rg_step_v``
     - a transient of the end of reset from the settled loop
   * - ``buffer_gain``, ``buffer_offset_v``, ``c_hold_f``
     - the read with the photodiode held, and an AC drive of the hold node with ``sample`` low

The model bench (``python3 -m urbisk.model``, bench ``model``) runs these
block decks (``benches/model_blocks.sp``) and the noise bench's deck at the
corner under test through the sign-off's header and netlist, writes the
parameter file, records 2000 frames in reset mode with the even rows dark
and the odd rows at full scale, and compares the record's reset noise with
the transistors' at both points. It writes ``noise_histogram.csv`` and
``pedestal_histogram.csv`` into its run folder. The model's pixels are
matched, so the spread of their pedestals over the 2000 frames is what the
noise leaves. The untrimmed spread between pixels is the spread bench's.

At tt the model gives 9.88 e- at dark and 10.9 e- at full scale against
9.94 e- and 11.9 e- from the transistors, at ss 9.36 e- and 17.8 e- against
8.28 e- and 20.0 e-, and at ff 11.1 e- and 14.1 e- against 11.3 e- and
15.1 e-, which is 8.5 %, 13.0 % and 6.8 % at the worse point of each corner
against the 15 % allowed.
The model's run of 2000 frames takes about 100 s of Icarus.

Sequencer
---------

``rtl/urbisk_sequencer.sv`` is synthesised and routed in sky130_fd_sc_hd by
``flow/run.sh``, which runs the stock OpenROAD flow with the project's
configuration and constraints in ``build/flow`` and then times the routed
block with its extracted parasitics at ss_n40C_1v60 and ff_n40C_1v95, one
corner at a time, with a 5 % derate. Its outputs are held to a 10 ns output
delay into 50 fF. A self-checking bench in Icarus (``tb/logic_bench.sv``)
checks every output on every cycle against the row table in both modes,
through mode changes, standby in the middle of a row and the first frame
after it, and the column model's read-out at each strobe. A reset test
(``tb/logic_reset.sv``) counts output bits that are unknown after
``reset_n``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - clock
     - 20 MHz (50 ns)
     - constraints
   * - cells, tap cells included
     - 526 on a die of 96.6 um square
     - flow bench
   * - route violations
     - 0
     - flow bench
   * - worst setup slack, ss_n40C_1v60 with 5 % derate
     - 3.39 ns
     - flow bench
   * - worst hold slack, ff_n40C_1v95 with 5 % derate
     - 0.158 ns
     - flow bench
   * - mismatches against the row table
     - 0
     - logic bench
   * - output bits unknown after reset
     - 0
     - logic bench

The worst setup path is the 5 ns bound on the asynchronous ``reset_n``.
The worst path in the clock's group, into the ``rge`` outputs with their
10 ns output delay, keeps 36.3 ns at the slow corner.

.. figure:: urbisk_sequencer_routed.png

   The routed sequencer, metal 1 to metal 5 (flow bench, 95892a6).

Layout
------

The pixel is 10 um square and abuts into the column. The OTA's input pair
and folding sinks and the sink's mirror are common-centroid with dummies.
The drawn cells are described in the layout note.

.. figure:: urbisk_pixel_layout.png

   Pixel.

.. figure:: urbisk_ota_layout.png

   OTA.

.. figure:: urbisk_sink_layout.png

   Column sink.
