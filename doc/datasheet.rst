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

A reset has three parts. The OTA first pulls the gate bus up fast. A replica
pixel inside the OTA, a copy of M1 whose source node the gate bus charges
and a copy of the follower, drives a precharge through a mirror of its own
until the replica's column comes within about 0.2 V of the reference, so
the gate bus starts every arrival from near the level at which M1 conducts,
whatever level the selected pixel starts from. The replica's node is
cleared between resets and only rises during one, and a window closes the
precharge about 1 us into the reset. A boost on the same tail acts while the
column itself is far below the reference. A capacitor from the column to
the OTA's top mirror then cuts the pull-up while the column rises fast,
which slows the gate bus as the photodiode arrives. The photodiode still
overshoots its level by some tens of millivolts, and the loop pulls it back
through C_f by taking ``rg`` down, which leaves M1 off at the end of reset. M1 can only source current, so every reset approaches
its level from below. The reset ends at one clock edge. ``rge_b[k]`` rises
and M4 opens, ``rge[k]`` falls about 1 ns later and steps ``rg`` down
through the step capacitor C_s, and one cycle later ``reset`` falls and the
OTA output is held low. The photodiode steps down by C_f / C_sum times the
``rg`` step, which is the same for every photocurrent and appears as a
pedestal at the output.

Full scale is one photocurrent, 18 pA, which takes the photodiode 416 mV
below its reset level over a frame at tt_1v80_27c (column bench, extracted
cells).

Electrical characteristics
--------------------------

Every figure below comes from one sign-off run, ``signoff run
signoff/urbisk.toml`` as ``.ci/run`` runs it on a clean clone at commit
95148d7 (its ``build/signoff/urbisk/spec/values.csv`` and the run folders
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
     - 12.6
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
   * - Photocurrent levels read back in order, either arrangement
     - 16
     - 16
     - 16
     - levels
     - column and column_stride benches
     - extracted
   * - Span of the sixteen levels at the column line
     - 352.5
     - 353.8
     - 352.8
     - mV
     - column bench
     - extracted
   * - Worst level from the corner's straight line
     - 2.46
     - 4.35
     - 4.90
     - mV
     - column bench
     - extracted
   * - Worst level from the straight line, pixel p at level (5p + 3) mod 16
     - 2.37
     - 3.59
     - 4.67
     - mV
     - column_stride bench
     - extracted
   * - Smallest step between neighbouring levels, pixel p at level (5p + 3) mod 16
     - 13.4
     - 14.8
     - 18.2
     - mV
     - column_stride bench
     - extracted
   * - Reset noise estimate at the end of reset, dark and full scale
     - 9.27
     - 10.0
     - 11.1
     - e- rms
     - noise bench
     - extracted
   * - Flicker part of the reset noise
     - 4.55
     - 4.71
     - 4.91
     - e- rms
     - noise bench
     - extracted
   * - Reset noise of the model, dark
     - 9.73
     - 10.5
     - 11.2
     - e- rms
     - model bench
     - model
   * - Reset noise of the model, full scale
     - 9.64
     - 10.4
     - 11.1
     - e- rms
     - model bench
     - model
   * - Model against the transistors on reset noise
     - 1.49
     - 4.10
     - 4.78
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
     - 8.63
     - 9.00
     - 9.22
     - uV/e-
     - model bench parameters
     - extracted
   * - Pedestal at ``out`` from the ``rg`` step, dark
     - -8.23
     - -7.18
     - -6.01
     - mV
     - model bench
     - model
   * - Photodiode step at the end of reset, dark
     - 13.0
     - 14.8
     - 16.5
     - mV
     - settle bench
     - extracted
   * - Settling error at the end of reset, from 0.6 V below
     - 2.33
     - 3.94
     - 3.94
     - mV
     - settle bench
     - extracted
   * - Photodiode start below its final level
     - 666.7
     - 670.6
     - 670.7
     - mV
     - settle bench
     - extracted
   * - Photodiode overshoot from 0.6 V below, dark
     - 25.1
     - 26.5
     - 26.5
     - mV
     - settle bench
     - extracted
   * - OTA ceiling, its own DC gain at 46 dB
     - 1.62
     - 1.72
     - 1.82
     - V
     - ota bench
     - extracted
   * - OTA offset with its column-side load
     - 0.36
     - 0.51
     - 0.76
     - mV
     - ota bench
     - extracted
   * - Reset-level spread across the pixels, tt, 8 samples
     - 0.36
     -
     - 0.79
     - mV rms
     - spread bench
     - extracted
   * - Loop phase margin at the end-of-reset point
     - 75.2
     - 75.4
     - 76.5
     - deg
     - loop bench
     - extracted
   * - Loop gain at DC at the end-of-reset point
     - 77.4
     - 79.8
     - 79.8
     - dB
     - loop bench
     - extracted
   * - Drift of a dark ``rg`` from its reset to its next read
     - 0.05
     - 0.59
     - 0.84
     - mV
     - column bench
     - extracted
   * - Largest voltage across the oxide of M1 and M4 after the step, settle bench
     - 1.62
     - 1.81
     - 2.00
     - V
     - settle bench
     - extracted
   * - Largest voltage across the oxide of M1 and M4 over the column run
     - 1.77
     - 1.93
     - 2.16
     - V
     - column bench
     - extracted
   * - Photodiode rise over the first reset after standby, ff at 70 C
     - 514.2
     -
     -
     - mV
     - wakeup bench
     - extracted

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
     - 2.46 mV at ss (met), 4.90 mV at ff
     - the part of the arrival's overshoot that the loop does not pull back through C_f grows with the start
   * - linearity_stride (project row)
     - at most 3 mV
     - 2.37 mV at ss (met), 4.67 mV at ff
     - as linearity, with pixel p at level (5p + 3) mod 16
   * - level_step (project row)
     - at least 14 mV
     - 18.2 mV at ss (met), 13.4 mV at ff
     - as linearity, and every level still reads in order
   * - reset_settle
     - at most 2 mV
     - 2.33 mV at ff, 3.94 mV at tt
     - the OTA overshoots by 25 mV to 34 mV, and the loop pulls the photodiode back through C_f only as far as ``rg`` can fall
   * - oxide_stress
     - at most 1.95 V
     - met at tt and ss, missed at ff with 2.00 V in the settle bench and 2.16 V over the column run
     - the pull-back of the overshoot leaves ``rg`` at 0.40 V before the step at ff; the column run, which the row does not judge, gives 1.93 V at tt and 1.77 V at ss

The stretch rows of 8 e- at tt and 1 % linearity are missed at 10.0 e- and
1.39 %. The attempts made on each unmet row are recorded in the design
failures note. Closing them needs an arrival with an overshoot near the
plan's 5 mV, which the OTA does not reach.

Curves
------

.. figure:: plot_transfer.png

   The sixteen-level transfer at ``out`` over the photocurrent level, dark
   (0) to full scale (15), and the residual from each corner's straight
   line (column bench, 95148d7).

.. figure:: plot_noise_density.png

   Noise density of v(diode) - k v(follower) at full scale, and the largest
   device shares of its integral at tt (noise bench, 95148d7).

.. figure:: plot_histograms.png

   Reset noise and reset level at ``out`` over 2000 frames of the column
   model, for the pixels at the worse of dark and full scale (model bench,
   95148d7).

.. figure:: plot_settling.png

   Photodiode and gate bus through a reset that starts 0.6 V below the
   closed-loop level at full scale (settle bench, 95148d7).

.. figure:: plot_loop_gain.png

   Loop gain at the gate bus by Tian's method at full scale (loop bench,
   95148d7).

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
and n gm1, at M1's current at the end of reset, which the noise bench's
deck finds at dark and at full scale. Where the pulled-back overshoot
leaves M1 off at both, the two points coincide and every pixel takes the
shared point, while the exposure still takes each pixel's photocurrent. Sources on the OTA side and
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
     - operating point of the closed loop at M1's end-of-reset current, dark and full scale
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

At tt the model gives 10.7 e- at dark and 10.6 e- at full scale against
10.2 e- from the transistors at both, at ss 9.94 e- and 9.86 e- against
9.45 e-, and at ff 11.5 e- and 11.4 e- against 11.3 e-, which is 4.4 %,
5.2 % and 1.7 % at the worse point of each corner against the 15 %
allowed.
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
