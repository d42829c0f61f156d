Layout
======

The pixel, the OTA and the sink are drawn, each by one short Magic script in
``layout``. The scripts place the kit's own devices through Magic's sky130
device generators and draw every wire by its coordinates. ``make layouts``
runs them and writes ``build/layout/CELL.gds``, which is not committed.
Each cell has a configuration of kind analog, ``signoff/CELL.toml``, that
checks DRC in KLayout and Magic, LVS against the schematic, and one row of
its own on the extracted cell. The sign-off configuration takes the three
cells through their layout keys, so every bench of the column simulates
their extracted netlists. ``make pictures`` writes the PNG of each layout in
``doc`` with ``layout/picture.py``, which generates them.

Pixel
-----

The pixel is 10 um square and abuts into the column of 16. The vertical
lines run on metal2 across the whole height, the horizontal lines on metal3
across the whole width, at the same place on opposite edges.

.. list-table::
   :header-rows: 1

   * - Net
     - Layer
     - Place
   * - ``column``
     - metal2
     - x 0.25 um to 0.59 um
   * - ``gate_bus``
     - metal2
     - x 0.85 um to 1.19 um
   * - ``vdd``
     - metal2
     - x 3.75 um to 4.15 um
   * - ``vss``
     - metal2
     - x 7.70 um to 8.10 um
   * - ``sel``
     - metal3
     - y 0.25 um to 0.65 um
   * - ``rge``
     - metal3
     - y 0.95 um to 1.35 um
   * - ``rge_b``
     - metal3
     - y 7.75 um to 8.15 um

M3 sits at the bottom left on the ``sel`` line. The follower M2 lies along
x above it with its gate contact at the right end, so a wider M2 grows to
the left. M1 stands on the follower's drain, which is also its own drain,
and a short column of local interconnect joins the follower gate to M1's
source. C_f is an ``rg`` plate on metal3 over the photodiode's metal2
landing at the top of that column, 0.3 um larger on every side, and the
photodiode pin is on that landing. The landing grows upward from a fixed
lower edge, which keeps it clear of a vdd plate on metal2 that covers the
follower and keeps the ``rge`` line's fringe off its gate. M4 sits under
the ``rge_b`` line in its own n-well. C_s is two 1 um square MIM capacitors
in series on one floating bottom plate, ``step_plate``, at the right edge,
one reached from the ``rge`` line and one from ``rg``, a regular structure
that is the same in every pixel.

The pixel's row, ``photodiode_coupling``, holds the photodiode step over the
``rg`` step (C_f over C_sum) between 1.5 % and 3 % at the three corners. The
planted slip ``tests/faults/pixel_rg_beside_diode.patch`` runs ``rg`` beside
the diode's local interconnect, passes DRC and LVS, and is caught by that
row at every corner.

Sink
----

The sink is 62.1 um by 12.25 um. Its reference diode and three output units
are one row of W 8 um and L 4 um fingers, dummy, O O O, D D, O O O, dummy,
so that the diode and the outputs share one centroid. The row sits in a
substrate ring on ``vss``. The power-down switch and its inverter are at the
right. The row ``sink_compliance`` holds the drop of the column current
from 0.45 V to 0.15 V under 5 %.

OTA
---

The OTA is 99.5 um by 33.3 um. One n-well tied to ``tail`` holds the input
pair as dummy, A A, B B B B, A A, dummy in W 5 um fingers. The folding
diode and the two folding sinks are split into two W 1 um L 14 um fingers
each, in a two by three array A B, D D, B A with a dummy row above and
below, so that the three share one centroid. The tail and feed units are
one row, dummy, T T F F T T, dummy, of W 2 um L 2 um fingers, with the small
extra feed device above it. The mirror pair shares one source, and the
boost pair and its fold sit at the top right. The rate capacitor, a 15 um
square MIM from the column to the mirror input, sits at the left over bare
substrate, and the output switch, hold, clamp, logic and the 3 um square
load capacitor are at the right of the cell's first 71 um. The replica
pixel and the precharge mirror form a column of their own at the right
edge, away from the rate capacitor and the column, ``vref`` and gate-bus
wires. The replica's diode node is one short metal1 strap between the
replica reset device, its clear device and the follower gate, about 1.1 fF
of wiring, and it runs beside neither ``out`` nor ``gate_bus``. The
precharge mirror's two inner nodes are short vertical metal1 wires of 2 fF
to 3.5 fF, so that the precharge lets go within tens of nanoseconds. The
precharge window, its 3 um square MIM over bare substrate with the set,
sink and switch devices beside it, stands in a further column at the right
edge. The row ``ota_offset`` holds the column
level above ``vref`` at which the output current is zero between -10 mV and
10 mV, worst of the gate-bus levels 1.0 V, 1.3 V and 1.5 V.

The kit's models are binned by finger width, so a drawn cell of narrow
fingers is not the same device as its schematic's single wide one. The
folding devices of the drawn OTA fall in the W 1 um bin where the schematic
has single W 2 um devices, and the sign-off judges the drawn one.
