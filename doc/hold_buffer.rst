Sample-and-hold and output buffer
=================================

Design
------

The sample-and-hold ``urbisk_sample_hold`` copies the column line onto a
1 pF MIM capacitor through a transmission gate and keeps it there until the
output valid strobe. The output buffer ``urbisk_buffer`` is a pfet source
follower that drives the 1 pF output load from the held value. Both cells are
xschem schematics netlisted to ``build/netlists``, and each has a symbol beside
its schematic (``xschem/urbisk_sample_hold.sym`` and
``xschem/urbisk_buffer.sym``). The netlister takes the port order of the
``.subckt`` line from the symbol, so the column netlist and the block bench,
which instantiate the subcircuits by name, keep their order.

Over the hold range of 0.15 V to 0.45 V the nfet of the transmission gate does
all of the conduction. The pfet stays below its threshold there and adds only
its overlap charge, which its own dummy cancels. The complementary phase
``sample_b`` comes from an inverter inside the cell. Each switch has a dummy of
half its width on the ``hold`` side, with drain and source shorted and the gate
on the opposite phase. The dummy takes up the half of the channel charge and
the overlap charge that the switch releases onto ``hold`` as it opens.

The hold capacitor is a ``sky130_fd_pr__cap_mim_m3_1`` of 22.21 um by
22.21 um. The kit model adds 0.15 um to each side and uses 2 fF/um2 at every
corner, which gives 1.00 pF.

The follower has its n-well on its source, so it has no body effect. Its
current of 1.5 uA comes from three separate bias units (pfet_01v8, W = 2 um,
L = 2 um) with their gates on ``bias_p``. A pfet switch in series between the
current source and ``out`` opens while ``power_down`` is high. Its gate is
driven by ``power_down`` directly, so the cell needs no complement.

Ports
-----

The ports are listed in the order of the subcircuit and of the symbol pins.

.. list-table:: ``urbisk_sample_hold``
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``vdd``, ``vss``
     - supply
     - 1.7 V to 1.9 V
   * - ``column``
     - input
     - column line, 0.15 V to 0.45 V
   * - ``sample``
     - input
     - full-swing logic, high tracks ``column``
   * - ``hold``
     - output
     - held value on the 1 pF capacitor

.. list-table:: ``urbisk_buffer``
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``vdd``, ``vss``
     - supply
     - 1.7 V to 1.9 V
   * - ``hold``
     - input
     - follower gate
   * - ``out``
     - output
     - follower output into the 1 pF load
   * - ``bias_p``
     - input
     - gate of the bias units, 0.5 uA each
   * - ``power_down``
     - input
     - full-swing logic, high opens the current path

Device sizes
------------

.. list-table::
   :header-rows: 1

   * - Device
     - W / L (um)
     - Reason
   * - ``Mswitch_n``
     - 1 / 0.15
     - under 1 kOhm on, small beside the 26 kOhm column, and about 0.8 mV
       of injection before cancellation
   * - ``Mswitch_p``
     - 0.84 / 0.15
     - twice the minimum width, so that its dummy can be drawn at the minimum
   * - ``Mdummy_n``, ``Mdummy_p``
     - 0.5 / 0.15, 0.42 / 0.15
     - half of the matching switch
   * - ``Minverter_p``, ``Minverter_n``
     - 0.84 / 0.15, 0.42 / 0.15
     - minimum inverter for about 5 fF of gate and wire load
   * - ``Chold``
     - 22.21 / 22.21
     - 1.00 pF, 64 uV rms of kT/C
   * - ``Mfollower``
     - 2 / 0.15
     - 0.65 V source-gate voltage at 1.5 uA and typical, which keeps ``out``
       below 1.3 V at ss, 1.7 V, -20 C
   * - ``Msource_1`` to ``Msource_3``
     - 2 / 2
     - the bias unit of the column bias bank
   * - ``Mswitch``
     - 1 / 0.5
     - 56 mV drop at ss, 1.7 V, -20 C and about 1 pA off at ff, 70 C
       (at L = 0.15 um it leaks 4 nA)

Only L = 0.15 um gives the follower the 0.65 V to 0.85 V of source-gate
voltage that the output range needs. At L = 0.2 um it needs 0.82 V at typical
and 0.96 V at ss, -20 C. The short channel has a DIBL of about 0.1 V/V, and the
follower's drain-source voltage moves with ``out``. The buffer gain is therefore
0.85 to 0.92, not near 1. The gain is linear to within 0.05 mV, so the straight
line fit of the column takes it up at each corner.

Every net carries an estimated wire load of 2 fF to 4 fF to ``vss`` (the
``Cwire`` capacitors), since the cells are not drawn. Every MOS keeps the kit
symbol's junction area and perimeter expressions.

Operation
---------

While ``sample`` is high the hold node follows the column through the nfet.
With the 26 kOhm column source and 1 pF the time constant is about 30 ns, and a
falling step of 0.3 V is limited by the 1.5 uA column sink to about 200 ns. The
1 us sample window covers both. When ``sample`` falls the switch and its dummy
exchange their charge within the edge, and ``hold`` keeps the sampled level up
to the strobe, 3.6 us later in the row timing and 3.7 us later in the bench.
During that time the column is pulled to the 0.45 V reset level. The hold node
then leaks about 3 pA into the pfet's n-well junctions, which is 10 uV over the
hold time.

The output sits at ``hold`` plus the follower's source-gate voltage, from
0.82 V to 1.08 V at typical, 0.99 V to 1.26 V at ss, 1.7 V, -20 C, and 0.64 V to
0.90 V at ff, 1.9 V, 70 C. At the top of the ss range 0.38 V remains across the
current source, above the 0.2 V that it needs. The output rises at the 1.5 V/us
that the current source allows into the load, and falls faster through the
follower.

Power-down
----------

While ``power_down`` is high ``Mswitch`` is off and the current source pulls
its drain to ``vdd``. The supply current is then the switch's off current and
junction leakage, 7 pA at ff, 1.9 V, 70 C against a budget of 5 nA. The figure
is taken with ``bias_p`` still biased, so the switch alone stops the current.
The gate pull of ``bias_p`` to ``vdd`` in the bias bank can only lower it.
``out`` drifts down while the buffer is off. The bench does not show the return
from power-down.

Block bench
-----------

``benches/hold_buffer.sp`` drives the column from a pixel follower
(nfet_01v8_lvt, W = 4 um, L = 0.5 um) and an nfet mirror sink of 1.5 uA, which
give 26 kOhm at the column at typical. The line itself is 200 fF. ``bias_p``
comes from one diode-connected bias unit fed by 0.5 uA. ``sample`` and
``power_down`` come from ``sky130_fd_sc_hd__buf_2`` cells on their own supply,
each with 50 fF of route, which gives a 130 ps fall time on ``sample``. The
output is loaded by a 1 pF MIM capacitor.

A DC sweep first finds the pixel gate voltage for nine column levels from
0.15 V to 0.45 V. Each level then gets its own transient. The column starts at
the far end of the range for a previous-row sample, moves to the level, is
sampled for 1 us, and is pulled to 0.45 V two cycles after ``sample`` falls.
The strobe is 3.7 us after ``sample`` falls. ``power_down`` rises at 7 us and
the standby current is averaged from 11 us to 12 us.

.. list-table:: Bench figures
   :header-rows: 1

   * - Figure
     - Definition
   * - ``hold_error_mv``
     - worst of ``hold`` at the strobe minus the column just before
       ``sample`` falls
   * - ``hold_error_spread_mv``
     - largest minus smallest of those errors
   * - ``inl_mv``
     - worst deviation of ``out`` at the strobe from its least-squares line
       against the column level
   * - ``out_span_mv``
     - ``out`` at 0.45 V minus ``out`` at 0.15 V
   * - ``gain``
     - slope of that line
   * - ``buffer_ua``
     - buffer supply current before the strobe, worst level
   * - ``standby_na``
     - buffer supply current in power-down, worst level

Results
-------

The netlists and the run at typical are made from the project root by::

   make netlists
   make hold-buffer

``make hold-buffer`` runs the bench with ngspice in batch mode on one thread,
after the two netlists, and keeps the log in ``build/hold_buffer.log``. It fails
when the log reports an ngspice error or a failed measure, or when one of the
seven figures is missing, and it prints the figures at the end. One run takes
about 9 s.

The other corners were run by hand on the same netlists, with the
``.param vdd``, ``.lib`` section and ``.temp`` lines of the deck changed. All
figures below are from the schematic.

.. list-table:: Schematic figures
   :header-rows: 1

   * - Corner
     - ``hold_error_mv``
     - ``hold_error_spread_mv``
     - ``inl_mv``
     - ``out_span_mv``
     - ``gain``
     - ``buffer_ua``
     - ``standby_na``
   * - tt, 1.8 V, 27 C (``make hold-buffer``, schematic, tt)
     - 0.0227
     - 0.0189
     - 0.0302
     - 266.6
     - 0.889
     - 1.490
     - 0.0069
   * - ss, 1.7 V, -20 C
     - 0.0236
     - 0.0183
     - 0.0138
     - 274.8
     - 0.916
     - 1.483
     - 0.0065
   * - ff, 1.9 V, 70 C
     - 0.0279
     - 0.0164
     - 0.0493
     - 255.3
     - 0.851
     - 1.495
     - 0.0070
   * - ff, 1.7 V, 70 C
     - 0.0171
     - 0.0126
     - 0.0484
     - 255.3
     - 0.851
     - 1.491
     - 0.0071
   * - ss, 1.7 V, 70 C
     - 0.0222
     - 0.0168
     - 0.0295
     - 274.7
     - 0.916
     - 1.489
     - 0.0081
   * - tt, 1.7 V, -20 C
     - 0.0195
     - 0.0181
     - 0.0148
     - 266.5
     - 0.888
     - 1.484
     - 0.0061

Every corner meets the goals of an INL well under 1 mV, a hold error that
changes by less than 1 mV across the levels, and a standby current under 5 nA.
Two further runs at typical check the bench itself. With the dummies
disconnected the hold error is -0.83 mV to -0.64 mV, and with 300 fF on
``sample`` (650 ps fall time) it is at most 0.12 mV with a spread of 0.08 mV.

Not run
-------

* No mismatch run was made. The cancellation assumes that each dummy matches
  half of its switch and that both phases switch together, so the hold error
  with mismatch is larger than the figures above.
* The kT/C noise of the hold capacitor does not appear in a transient.
* The kit's MOS models include no n-well to substrate diode, so the standby
  figure omits the well leakage of the bias units and the follower. The
  figure is close to the level of ngspice's gmin.
* The cells are not drawn, so the wire loads are estimates and no extracted
  netlist was simulated.
* The return from power-down was not simulated.
* The cells were not run inside the column netlist.
