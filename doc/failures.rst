Design failures
===============

Reset overshoot with a fast gate bus
------------------------------------

The first loop trial at the typical corner (an exploratory deck, not a project bench) used a folded-cascode OTA whose output could source its whole 1 uA tail into the gate bus. The gate bus rose at about 8 V/us, M1 still carried tens of nanoamperes when the column reached the reference, and the photodiode went 37 mV above the level at which the column equals the reference. C_f could pull back only about 25 mV, so the column ended 8 mV high with the gate bus at its floor. This is the failure that the design review predicted for an untapered approach.

A second trial limited the pull-up by a 1 to 5 top mirror, so that the output sources at most about 0.2 uA (2 V/us on the gate bus). The overshoot stayed near 65 mV, because the input pair and the folding nodes recover slowly from full steering at these currents. The tapered approach still has to be built, with a fast first part and a limited pull-up that takes over near the reference.

Gate step too small for the charge that M4 injects
--------------------------------------------------

With a 3.5 um square step capacitor on the gate bus, the bus fell by only
0.43 V at the end of reset, and M4 then lifted ``rg`` by 0.19 V as ``rge_b``
rose. The reset gate ended 0.1 V above the photodiode, so M1 conducted as the
photodiode discharged and clipped the signal. A 6 um square capacitor gave a
0.86 V bus step, but M4 then cut off near its threshold, so ``rg`` ended at
M4's cut-off level and lost the correction that the loop had left on it. The
gate-bus step was removed. M4 now opens first, and the pixel's own step
capacitor C_s, two 0.8 fF finger capacitors driven from ``rge``, steps the
floating ``rg`` down by 0.88 V at tt (settle bench, schematic).

Gate-bus headroom at the slow cold corner
-----------------------------------------

At ss_1v70_m20c the settle bench ends 42.3 mV below the closed-loop level,
and the gate bus peaks 31 mV above its ceiling of VDD minus 0.15 V
(sign-off run of ``.ci/run``, extracted pixel, OTA and sink). The
follower needs about 0.7 V of gate-source voltage at 1.5 uA, so the
photodiode settles near 1.14 V and M1 needs a gate near 1.6 V. A trace of
the same bench on the schematic OTA shows the boost pair taking the gate bus to 1.61 V within 0.2 us.
The photodiode then reaches 1.09 V, and the bus sags to 1.57 V while the
photodiode creeps to 1.11 V over the last 1.5 us. This note first put the
sag on the 1 to 5 top mirror leaving saturation, and that cause was wrong.
The boost device on the column side had its drain on the OTA output, and
once the gate bus passed vref plus the reference-side boost device's
source-gate voltage (1.56 V at ss, 1.45 V at ff) it conducted from the gate
bus back into the boost tail. That clamp set the ceiling, and the same
device gave the OTA about +20 mV of offset. With it off the bus the ceiling
of the first cut was VDD minus 0.06 V. The loop bench shows the same fault
at full scale, where the loop keeps 5.0 dB of gain.

Each attempt below was a ``signoff sim`` of the settle and noise benches at
the three corners on a copy of the design with the schematic pixel.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Settling error at ss
     - What else it moved
   * - follower M2 widened from 2 um to 3 um
     - 19.1 mV
     - reset noise at tt 13.6 e-
   * - M2 at 4 um, and at 6 um
     - 13.0 mV, and 6.3 mV
     - C_sum grows from 16.5 fF to 26 fF at 6 um, reset noise at tt 14.7 e-
       and 16.7 e-, settling error at ff 24 mV and 44 mV
   * - M1 at W 0.84 um, and at W 1 um with L 0.35 um
     - 31.1 mV, and 36.8 mV
     - reset noise at tt 13.8 e-
   * - the pmos cascode of the OTA output shorted
     - 30.6 mV
     - none, so the top mirror sets the ceiling and not the cascode

The fix is the revised OTA, whose boost current reaches the gate bus only
through its 1:1 top mirror, so that no device conducts from the gate bus
into a node below it, together with M2 at 3 um (see the revised OTA's
arrival below for the figures).


Overshoot at the fast hot corner
--------------------------------

At ff_1v90_70c the photodiode overshoots its level by 35.4 mV from 0.6 V,
31.4 mV from 0.3 V and 25.5 mV from 0.1 V below (sign-off run of
``.ci/run``, extracted cells). The loop pulls the overshoot back through C_f
by taking ``rg`` down to 0.17 V, so the step then leaves ``rg`` at -0.54 V
and 2.47 V across the oxide of M1 and M4, against 1.95 V. The boost pair keeps sourcing
current too close to the reference at this corner.

.. list-table::
   :header-rows: 1

   * - Attempt (``signoff sim`` on a copy, schematic pixel)
     - Overshoot at ff
     - Settling error at ff
     - Oxide at ff
   * - gate-bus MIM from 2 um to 3 um square (kept)
     - 24.6 mV
     - 1.6 mV
     - 2.53 V
   * - gate-bus MIM of 4 um square
     - 26.2 mV
     - 2.4 mV
     - 2.55 V
   * - 6 um square with twice the tail current
     - 61 mV
     - 39.5 mV
     - 2.73 V

The overshoot hardly moves with the gate-bus load, so the approach rate is
not what sets it. The open fix is a boost pair that lets go earlier at the
fast corner.


Reset noise above its limit
---------------------------

The first column gave 16.7 e- at tt, 20.9 e- at ss and 20.6 e- at ff, with
the flicker noise of the OTA folding sink and of the bias reference in front.
The bias family (the reference diode, the bank's copies, the folding sinks
and the column sink) was then sized for flicker, W 16 um and L 4 um for each
unit in place of 4 um and 1 um, which took the flicker part at tt from
12.7 e- to 5.8 e-. The reference diode moved into the sink, beside the units
that copy it. The first drawn pixel added 1.7 fF of wiring to the photodiode node and took
the figure at tt to 12.5 e-. Its redraw keeps the node off metal, 0.53 fF of
wiring, and the sign-off run of ``.ci/run`` on the extracted pixel, OTA and
sink gives 11.9 e- at tt, 20.1 e- at ss and 15.2 e- at ff. At ss the
headroom fault above leaves M1 unsuppressed at full scale. The largest
shares at tt and full scale are M1 (27 %), the six fingers of the OTA
folding sink on the output side (21 %), the bias bank's copy into the pmos
diode (9 %) and the follower (6 %).

.. list-table::
   :header-rows: 1

   * - Attempt (``signoff sim`` on a copy, schematic pixel)
     - tt
     - ss
     - ff
   * - bias family at W 16 um, L 4 um (kept)
     - 12.0 e-
     - 19.3 e-
     - 15.5 e-
   * - and the gate-bus MIM at 3 um square (kept)
     - 11.8 e-
     - 19.3 e-
     - 15.0 e-
   * - gate-bus MIM at 6 um square, twice the tail current, M2 at 6 um
     - 15.0 e-
     - 12.7 e-
     - 16.8 e-
   * - M1 at W 0.84 um
     - 13.8 e-
     - 18.7 e-
     - 17.1 e-
   * - output folding sink narrowed to 12 um
     - 13.2 e-
     -
     - 15.3 e-

Narrowing the output folding sink moves the OTA's balance and the reset
level up by 45 mV, so it costs more in headroom than it gains. The white part
that remains is set by the OTA's excess noise over its input pair, which the
folded branch with its 1 to 5 mirror makes large.


Cosimulation errors in the column bench
---------------------------------------

The column bench runs three frames (726 us) with the sequencer in Icarus.
ngspice's Icarus shim reported about 90 time-reversal errors, so the sign-off
voided the run although it read all 16 levels in order at tt. The errors came
in pairs at the clock edges where the sequencer's outputs change. When Icarus
produced an output at a time that lay more than the d_cosim delay (then 1 ps)
before the end of the analog step in progress, d_cosim cut the step back to
that output. ngspice then rejected the shortened step and retried from an
earlier time, which Icarus had already passed. The d_cosim delay is now 25 ns
and every bench that runs the sequencer caps its time step at 20 ns, so each
output is scheduled without cutting a step. Every sequencer edge reaches the
column 25 ns after its clock edge. The column bench at tt then ran with no
error and read 16 levels (``signoff sim``, schematic).

Slow approach at the slow hot crossing
-------------------------------------

At ss, 1.7 V and 70 C, a crossing outside the locked corners, the settle
bench ends 20.4 mV below the closed-loop level although the gate bus stays
82 mV under its ceiling (``make crossings`` at commit 195e3da, extracted
pixel, OTA and sink). The limited
pull-up that follows the fast part of the approach does not bring the
photodiode to its level within the 2 us of the loop at this corner. The fix
is still open.

Operating points that fell back to a transient
----------------------------------------------

At ss_1v70_m20c the operating points of the column and settle benches failed
and ngspice fell back to a transient one. The unselected follower sources
and the hold node are held only by attoamperes of leakage at -20 C. The
settle bench then took its closed-loop level from that unsettled point and
gave 94 mV of settling error instead of 33 mV. The shared column setup now
sets ``rshunt`` to 1e15 ohm for every column bench, which stands in for that
leakage, and every operating point converges without the fallback. The loop
bench also turns the fallback off, so that a failed operating point stops
its point.

Nonlinear transfer at the slow cold corner
------------------------------------------

At ss_1v70_m20c the column bench reads 16 levels in order, but the worst
level lies 7.3 mV from the straight line (``signoff sim`` of ``column``,
schematic). The first reading put this on the column sink, which is in
triode at the brightest level. Lowering the full scale showed otherwise.

.. list-table::
   :header-rows: 1

   * - Attempt (``signoff sim`` of ``column`` on a copy)
     - Linearity at ss
     - Swing at tt
   * - full scale of 16 pA
     - 6.3 mV
     - 339 mV
   * - full scale of 15 pA
     - 6.0 mV
     - 318 mV
   * - bias family at W 16 um, L 4 um, full scale 18 pA
     - 7.3 mV
     - 379 mV

Bright pixels reset 16 mV below dark ones at ss (noise bench levels of
1.140 V and 1.125 V), because the loop runs out of gate bus there. So the
nonlinearity follows the headroom fault above, and the full scale stays at
18 pA.


Reset-level spread above its limit
----------------------------------

The spread bench gives 1.14 mV to 1.99 mV over its 8 fixed-seed samples at
tt, all of them over 1 mV (sign-off run of ``.ci/run``, extracted pixel, OTA
and sink). The first reading put the spread on a reset that ends short of
its level. The bias family's resizing then brought the settling error at tt
from 1.8 mV to 0.4 mV, and the spread stayed, so that reading was wrong.

.. list-table::
   :header-rows: 1

   * - Attempt (``signoff sim`` of ``spread``, 8 samples, schematic cells)
     - Spread over the 8 samples
     - Samples over 1 mV
   * - the design as it stands
     - 0.52 mV to 1.86 mV
     - 4
   * - M1 at W 0.84 um
     - 0.43 mV to 1.18 mV
     - 3
   * - M2 at W 4 um and L 1 um
     - 0.11 mV to 2.12 mV
     - 2

A wider M1 halves its threshold spread and helps most. M1's gate capacitance
to the photodiode changes with its threshold while ``rg`` steps down by
0.9 V, so each pixel's photodiode step differs. The wider M1 also adds to
C_f and C_sum and costs 1.8 e- of reset noise at tt, so the design keeps M1
at 0.42 um while the noise row is open.

With the gate-bus precharge (see levels out of order in steady operation) the spread bench gives
0.36 mV to 0.79 mV, every sample under 1 mV (sign-off run of ``.ci/run`` at
95148d7, extracted cells), and ``reset_spread`` is met.


Bias-line filters outside the loop band
---------------------------------------

The plan filters the bias lines with kit resistors and capacitors against
the flicker noise of the bias bank. Each of ``bias_n`` and ``bias_p`` now
passes a 20 kohm ``res_high_po_0p35`` into a 10 um square MIM, a pole near
37 MHz. The resistor makes noise as it should. ``make bias-filter``
(schematic, tt) gives 108 uV rms from the resistor of the 133 uV on the
filtered line up to 100 MHz. A pole inside the loop band, near 300 kHz,
would take about 2.6 Mohm on the same capacitor, and that resistor's own
noise would then lie on the folding sink's gate across the band. So the
filters only keep switching edges off the lines, and the flicker of the bias
family is handled by device area.

The bank now stays alive in idle rows so that its lines keep their level,
and it draws 1.5 uA besides the 0.5 uA reference, against 1.0 uA in the
plan's power budget. Column power stays at 11.2 uW at tt.

Step capacitor with no layout in the kit
----------------------------------------

The first C_s was two ``cap_vpp_01p8x01p8_m1m2_noshield`` finger
capacitors, which the kit models but does not draw, so the pixel could not
be laid out with them. C_s is now two 1.44 um square ``cap_mim_m3_1`` in
series on one shared bottom plate, about 2.5 fF. The drawn ``rg`` carries
about 3 fF besides C_s, so the step is 0.86 V at tt (``pixel_step`` bench,
extracted pixel). On the schematic, which has no ``rg`` wiring, the same
capacitors step ``rg`` by 1.3 V. The plate between the two capacitors
floats, so every column bench sets ``rshunt`` through the shared column
setup.

Settling at the fast corner on the extracted OTA
------------------------------------------------

The schematic OTA settled within 1.6 mV at ff_1v90_70c, and the drawn OTA
ends 6.8 mV high (sign-off run of ``.ci/run``, extracted cells). The drawn OTA's folding
nodes carry about 16 fF each where the schematic estimated 1 fF, and its
fingers fall in other width bins of the kit's models, which lowers its
offset by 8 mV to 11 mV and its transconductance by about 10 %
(``signoff run`` of ``urbisk_ota``). The pull-down that recovers the
overshoot is then slower. The attempts below changed one device in the run files
of an earlier ``signoff sim`` of ``settle`` on the first drawn pixel, where
the error at ff was 5.1 mV.

.. list-table::
   :header-rows: 1

   * - Attempt (the settle bench's run files with one device changed in the extracted netlist)
     - Settling error at ff
     - Overshoot at ff
     - What else it moved
   * - one of the two boost tail units cut off
     - 4.8 mV
     - 30.5 mV
     - ss error 53 mV
   * - boost pair 1 to 24 in place of 1 to 12
     - 4.7 mV
     - 32.1 mV
     - ss error 49 mV
   * - C_f doubled, M5 at W 0.84 um
     - 1.4 mV
     - 31.7 mV
     - reset noise 13.5 e- at tt and 17.2 e- at ff, photodiode coupling over 3 %
   * - M5 at W 0.6 um
     - 2.5 mV
     - 32.6 mV
     - reset noise 13.0 e- at tt

A larger C_f pulls the overshoot back faster and settles ff, but raises the
OTA's share of the reset noise in proportion. The design keeps M5 at
0.42 um.


Reset gate coupled to the gate bus in the first drawn pixel
-----------------------------------------------------------

The first drawn pixel put M4's ``rg`` and ``gate_bus`` contacts face to
face and ran the ``rg`` wiring near the gate-bus line, 64 aF between them
against about 5.5 fF on ``rg``. The gate bus swings by about 1.4 V in every
other row, so the column bench moved a dark pixel's ``rg`` by 13.6 mV
between the end of its reset and its next read (``signoff run`` of the
column bench, extracted cells), over the 10 mV of ``rg_drift``. M4 is now
drawn with its contacts in opposite corners and the gate bus reaches its
source from the side away from ``rg``, 9 aF between them, and the drift is
2.4 mV at most (sign-off run of ``.ci/run``).

Column model with an ideal integrator
-------------------------------------

The first cut of the column model took the OTA as an ideal integrator of
the column error onto C_L. At tt_1v80_27c it gave 10.1 e- at dark and
14.2 e- at full scale, against 9.94 e- and 11.9 e- from the closed-loop
``.noise`` of the same corner (model bench, ``signoff sim``, extracted
pixel, OTA and sink), so the full-scale figure was 20 % high. The loop
bench shows only 28.7 dB of loop gain at 0.1 Hz at full scale, where the
gate bus sits at 1.39 V. The OTA's output conductance there is 0.17 uS,
which puts a pole at 260 kHz, right at the loop crossover, and weakens the
gm1 path that the ideal integrator had made strong. The model bench now
measures the output conductance at dark and at full scale with the gate
bus held at its settled level, and the model takes it as the pole
g_out / C_L. The same runs then gave 9.88 e- and 10.9 e- at tt (0.6 % and
8.5 %), 9.36 e- and 17.8 e- at ss_1v70_m20c against 8.28 e- and 20.0 e-
(13.0 % and 11.3 %), and 11.1 e- and 14.1 e- at ff_1v90_70c against
11.3 e- and 15.1 e- (1.7 % and 6.8 %).


Arrival of the revised OTA
--------------------------

The plan shapes the arrival with a boost that lets go while the column is
still about 100 mV below vref and a limited pull-up of a few nanoamperes
after it, for an overshoot of at most 5 mV from 0.6 V, 0.3 V and 0.1 V
below. The attempts below were made on the run files of a ``signoff sim``
of the settle bench, with a scratch OTA netlist in place of the drawn one
and the extracted pixel, so they are schematic figures of the OTA. Each
gives the overshoot of a dark pixel at ff_1v90_70c from 0.6 V below unless
it says otherwise.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Overshoot
     - What it showed
   * - behavioural OTA with a 100 mV boost threshold, 20 nA pull-up and
       40 uS pull-down
     - 48 mV from 0.6 V, 13 mV from 0.1 V
     - even an ideal limited pull-up misses 5 mV; from 0.1 V below the
       column sits inside the let-go window while the gate bus still has
       to climb about 1.2 V from the clamp level
   * - transistor cut with a 1:1 mirror, folding current from an in-cell
       diode that tracks the tail, boost folded into the mirror input and a
       9 um MIM from the column to the mirror input
     - 52.8 mV, settling error 29.7 mV
     - the output-side folding node pinches at the tail while the column
       is low, and a DC sweep shows 135 nA to 220 nA of pull-up within
       5 mV of vref
   * - a catch from that node into the reference-side folding node
     - 63.5 mV
     - the pull-up near vref stays near twice the branch current plus the
       boost's share, and the node recovers only after the column has
       passed vref
   * - a 1 Mohm to 3 Mohm lead resistor in series with a 4 um to 6 um load
       MIM
     - 47 mV to 34.7 mV
     - the gate bus's own 40 fF to 50 fF stays ahead of the resistor
   * - boost pair 64:2 with the column device at L 4 um, rate MIM 15 um
     - 20 mV to 23 mV at every corner, settling error 4.5 mV to 6 mV
     - the remaining overshoot is the pinch recovery; with the branch
       current near zero a start 0.1 V below never arrives (98 mV short)
   * - the same with about 25 nA of branch current, and C_f raised to
       2.6 % to 2.9 % of the photodiode node
     - 21.6 mV to 23.5 mV from 0.6 V, 29 mV to 36.6 mV from 0.1 V
     - the loop pulls the overshoot back through the larger C_f: settling
       error 0.65 mV, 0.78 mV and 1.05 mV at ff, ss and tt, oxide 1.98 V,
       1.63 V and 1.81 V (kept)
   * - folding sinks at W 1 um L 20 um, or six tail units with a 1:2
       folding mirror
     - 18.7 mV, and 38.7 mV to 45 mV
     - a start 0.1 V below no longer arrives, or the overshoot doubles

The cause is structural. In a folded cascode whose output-side cascode cuts
off while the column is low, the pull-up near vref cannot fall below about
twice the output branch's balance current, and that branch current must
stay near 25 nA or more for the folding poles and the loop gain at the end
of reset. The design keeps the attempt marked kept. Drawn and extracted,
the same OTA overshoots by 26 mV to 29 mV from 0.6 V below and settles only
within 3.0 mV to 4.1 mV (sign-off run of ``.ci/run`` at 80dad62), since the
drawn cell's mirror input and folding nodes are slower, which left
reset_settle, linearity and the oxide row at ff open. The overshoot budget
of 5 mV stays unmet. The precharge of the next note starts the gate bus near
the level at which M1 conducts.


Linear C_f in the drawn pixel
-----------------------------

C_f is now an ``rg`` plate on metal3 over the photodiode's metal2 landing.
The first drawing, a metal2 diode plate over a metal1 ``rg`` plate of about
0.38 fF, gave 4.1 % to 4.5 % on ``photodiode_coupling`` (``signoff run`` of
the pixel's configuration), over its 3 % limit, and a 0.26 fF plate still
gave 3.3 % to 3.7 %. A 0.5 um landing gave 2.0 % to 2.3 %, but that left the
loop too little pull-back for the revised OTA's overshoot (see its arrival
above). A 0.9 um square landing met the vdd plate over the follower at
0.14 um (DRC, KLayout m2.2 and Magic met2.2). The landing now grows upward
from a fixed lower edge; at 0.9 um it gave 3.14 % at ff_1v90_70c, and the
design keeps 0.8 um, 2.60 % to 2.93 % over the three corners.

The schematic cannot carry an estimate of C_f, since the sign-off's LVS
refuses an ideal capacitor in a schematic that is drawn ("the schematic
holds ideal elements, which can't be drawn"). Runs with ``--schematic``
therefore have only M1's overlap between ``rg`` and the photodiode, and the
spread sensitivity run adds the extracted 0.235 fF of the plate in its deck.

Settle bench start clamped by M1
--------------------------------

With the step sized for the oxide limit (0.55 V at ff_1v90_70c), the settle
bench's old preparation, a loop closed at the operating point and then
opened and stepped before the photodiode was discharged, let M1 clamp the
photodiode 0.49 V to 0.60 V below its level, and ``reset_start`` read
494 mV at ff, 559 mV at tt and 597 mV at ss at full scale (``signoff sim``
of the settle bench, extracted cells). A pixel that is 0.6 V low in use has
left standby, where its reset gate is parked and unstepped. The bench now
discharges the photodiode with M4 on and the gate bus clamped, as the row
table leaves a pixel in standby, and the start is 667 mV at ff and 670 mV
at tt.

Column model on one shared point
--------------------------------

Where the pulled-back overshoot leaves M1 off at the end of reset, the
noise bench takes its dark and full-scale points at the dark current, and
the model's interpolation between the two points divided by zero. The
first model run of the revised design wrote NaN into its record
(``signoff sim`` of the model bench at tt). The model now gives every pixel
the shared point when the two coincide, and takes the full-scale
photocurrent for its exposure from the model bench's block run instead of
from the end-of-reset currents.

OTA sweep as a two-dimensional DC sweep
---------------------------------------

The ceiling sweep was first written as one ``.dc`` of the column and the
gate bus together. Under the sign-off's ngspice compatibility setting every
``.dc`` point runs a whole operating point, and the sweep took more than
10 minutes at one corner. The ``ota`` and settle benches now step the gate
bus in 10 mV levels, find each zero of the output current by Newton steps
of ``.op``, and take G_m and the output conductance from one AC run there.

Levels out of order in steady operation
---------------------------------------

In steady operation each reset starts from the pixel's exposed level. A
column bench with pixel p at level (5p + 3) mod 16 read 15 levels at
tt_1v80_27c, with a smallest step of -37.2 mV and 47.3 mV from the straight
line (``signoff sim`` of ``column_stride`` at tt, extracted cells, before
the fix). The gate bus started every reset from the clamp at vss. A start
40 mV to 130 mV below the reference at the column lay inside the boost's
let-go window, so the bus climbed on the branch current alone at about
0.6 V/us, and M1 conducted only in the last part of the reset. How short the
reset ended depended on its start and on the OTA's state after the previous
row, so a level's reading depended on its row. The first arrangement hid it,
because no short reset there crossed a neighbour, and showed it only as an
18.7 mV linearity miss.

The attempts below were ``signoff sim`` runs of ``column_stride`` and the
settle bench on copies of the design, with the OTA from its schematic and
the pixel and sink extracted, at tt unless the row says otherwise.

.. list-table::
   :header-rows: 1

   * - Attempt
     - ``column_stride``
     - What it showed
   * - the gate bus left at its end-of-reset level between resets, clamped
       in standby only, and ``reset`` raised with ``rge_b``
     - 15 levels, smallest step -21.1 mV, 36.1 mV from the line
     - after the pull-back the end-of-reset level lies 0.6 V to 0.9 V below
       M1's conduction level, and leakage through the idle rows takes row 0's
       bus down
   * - a replica of M1 and of the follower, with its own current sinks,
       on the boost tail beside the column device
     - 16 levels, smallest step 0.5 mV, 24.3 mV from the line, settling
       error 24.4 mV
     - the replica's column falls below its threshold as soon as the loop
       pulls the gate bus back, so the boost fights the pull-back and the
       closed-loop level moves up by 42 mV
   * - the replica's diode node without a sink, cleared between resets, so
       that it holds its peak, still through the boost's mirror
     - 16 levels, smallest step 1.4 mV, 16.1 mV from the line
     - the rate capacitor on the mirror input holds the mirror on for about
       0.2 us after the trip, and the gate bus runs 0.3 V past it
   * - the same replica with a mirror of its own into the output
     - 16 levels, smallest step 11.5 mV, 5.6 mV from the line
     - every row now arrives alike, and what is left is the overshoot of
       the arrival
   * - that design with the follower copy at W 6 um, the precharge device at
       W 0.42 um and L 16 um, and the output device at W 2 um
     - 16 levels at tt, ss and ff, smallest step 16.9 mV to 19.1 mV, 2.70 mV
       to 2.99 mV from the line
     - on the schematic OTA the linearity row is met at every corner

Drawn and extracted, the precharge device's length set how early it let go
and how much of the boost tail it could carry. Each trial below redrew the
OTA with that size and ran ``signoff sim`` on the extracted pixel, OTA and
sink.

.. list-table::
   :header-rows: 1

   * - Precharge device, output device
     - ``column_stride`` at tt
     - ``column_stride`` at ss, 1.7 V, 70 C
     - Settling error at tt
   * - L 16 um, W 2 um
     - 16 levels, step 11.7 mV, 9.80 mV from the line
     - 15 levels, step -7.2 mV, 22.5 mV from the line
     - 4.53 mV
   * - L 16 um, W 1 um
     - 16 levels, step 10.6 mV, 10.9 mV
     -
     - 4.22 mV
   * - L 8 um, W 2 um
     - 16 levels, step 15.2 mV, 5.00 mV
     - 16 levels, step 8.3 mV, 14.9 mV
     - 3.72 mV
   * - L 8 um, W 4 um
     - 16 levels, step 13.5 mV, 5.39 mV
     -
     - 2.93 mV
   * - L 4 um, W 2 um (kept)
     - 16 levels, step 14.7 mV, 4.72 mV
     - 16 levels, step 15.0 mV, 9.29 mV
     - 3.83 mV
   * - L 2 um, W 2 um
     - 15 levels, step -5.8 mV, 22.5 mV
     - 15 levels, step -36.5 mV, 44.6 mV
     -

A long device cannot carry the boost tail's current at the slow hot
crossing, so row 0 there still climbs slowly, and a short one lets go too
late. With L 4 um every arrangement read its sixteen levels in order at the
three corners and at the slow hot crossing.

The replica's diode node holds its peak only in a transient. An operating
point in reset puts it just below the gate bus, so the loop, noise and
``ota`` benches, which take operating points with the gate bus near 1 V,
saw the precharge partly on. At ss_1v70_m20c ``ota_offset_column`` read
10.05 mV against its 10 mV limit, and the loop gain at DC fell from 78.7 dB
to 55 dB to 59 dB. A window now turns the precharge off about 1 us into each
reset. A 3 um square MIM is set to ``vdd_ota`` between resets and run down
by a copy of the replica's bias current, and it drives a switch in the
source of the precharge copy. With it the schematic OTA gave 0.35 mV of
offset at ss_1v70_m20c and 16 levels with a 20.4 mV step (``signoff sim``
of ``ota`` and ``column_stride``, extracted pixel and sink).

The sign-off run of ``.ci/run`` at 95148d7, on the extracted cells, reads
16 levels in order at every corner in both arrangements. Linearity is met at
ss_1v70_m20c and missed at tt_1v80_27c and ff_1v90_70c (4.35 mV and
4.90 mV, 4.67 mV at ff in the second arrangement), the smallest step falls
to 13.4 mV at ff against 14 mV, and the settling error is 2.33 mV to
3.94 mV. The arrival still overshoots by 25 mV to 34 mV, and the part of it
that the loop does not pull back through C_f grows with the start, so these
rows stay open.
