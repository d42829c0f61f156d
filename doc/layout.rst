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

M3 sits at the bottom left on the ``sel`` line, with the follower M2 above
it. M1 and M5 (C_f) sit directly above the follower's gate contact, so the
photodiode node is only the follower gate, a short loop of local
interconnect and a bridge to M1, with no metal. Its pin is on local
interconnect. ``rg`` joins the gates of M1 and M5 on poly and rises to M4,
which sits under the ``rge_b`` line in its own n-well. C_s is two 1.44 um
square MIM capacitors in series on one floating bottom plate at the right
edge, one reached from the ``rge`` line and one from ``rg``, a regular
structure that is the same in every pixel.

The pixel's row, ``photodiode_coupling``, holds the photodiode step over the
``rg`` step (C_f over C_sum) between 1.5 % and 3 % at the three corners. The
planted slip ``tests/faults/pixel_rg_beside_diode.patch`` runs ``rg`` beside
the diode's contacts, passes DRC and LVS, and is caught by that row.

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

The OTA is 71.2 um by 29.8 um. At the bottom the folding sinks are 16
fingers of W 3.2 um and L 4 um in two facing rows, A B B A A A A B over
B A A A A B B A with dummies at the ends, A on ``f1`` and B on ``f2``, so
that both share one centroid at their 5 to 3 ratio. Above them lie the nmos
cascodes and the catch diode. One n-well holds the input pair as dummy,
A B B A, dummy in W 4 um fingers on a shared tail, the boost pair beside it,
the tail and boost tail units between dummies, and the 1 to 5 top mirror as
one output finger and five input fingers. The output switch, hold, clamp,
logic and the 3 um square load capacitor are at the right. The row
``ota_offset`` holds the column level above ``vref`` at which the output
current into a 1.3 V gate bus is zero between -20 mV and 60 mV.

The kit's models are binned by finger width, so a drawn cell of narrow
fingers is not the same device as its schematic's single wide one. The drawn
OTA's offset is 8 mV to 11 mV below the schematic's (``signoff run`` of
``urbisk_ota``), and the sign-off judges the drawn one.
