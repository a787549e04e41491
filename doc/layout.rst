Layout of the first resonator
=============================

The first resonator is drawn as two leaf cells, the op-amp (``sisbam_opamp``)
and its network (``sisbam_res1_network``), which the parent ``sisbam_res1``
places side by side. Each cell has its own script in ``layout/``, and
``make layout`` writes the GDS files to ``build/layout/``. The devices are the
kit's SG13_dev PCells, made one at a time by ``layout/devices.py`` under
KLayout's Python, and the cell scripts place and wire them with gdstk. The
second resonator's network stays a schematic, and its op-amp is the drawn
``sisbam_opamp``.

.. image:: layout_res1.png
   :alt: sisbam_res1 layout, network on the left and op-amp on the right

Floorplan
---------

The network takes the left of the block and the op-amp sits against its
right edge, both starting at the bottom edge. Inside the network the storage
array fills the lower left, the sampler block (carrier switches with their
bootstrap capacitors, DAC, sampling array, inner switches) sits above it, and
the storage switches with their delay inverters stand in rows to the right of
the array. The summing-node and output buses leave the switch rows on the
network's right edge at the heights of the op-amp's inp, inn, outp and outn
pins. The parent's GDS places the two cells and draws no wire. Its netlist
(``spice/sisbam_res1.spice``) joins cmfb to cmgate and the control,
reference and supply ports that both cells share, and the wiring of those
joins is left to the level above, which is not drawn.

.. list-table:: Cell sizes (``make layout``, commit 9fb000b)
   :header-rows: 1

   * - Cell
     - Width (um)
     - Height (um)
     - Area (um2)
   * - sisbam_res1_network
     - 214.9
     - 327.1
     - 70,272
   * - sisbam_opamp
     - 84.1
     - 61.2
     - 5,147
   * - sisbam_res1 (bounding box)
     - 299.0
     - 327.1
     - 97,776

About 60 by 250 um of the network above its switch rows is empty, because the
sampler block was placed above the array rather than beside the switch rows.
The block has not been compacted.

Matching
--------

.. list-table::
   :header-rows: 1

   * - Devices
     - Arrangement
   * - Storage capacitors a1, a2, b1, b2 (16 units of 0.25 pF each)
     - 8 by 8 units in a ring of 36 dummy units (10 by 10). The pattern is
       mirrored about the array's centre in both directions, so each
       capacitor's 16 units share the array's centre as their centroid, and
       a1/a2 or b1/b2 alternate along every row. Each channel between rows
       carries the top- and bottom-plate tracks of one capacitor beside each
       other with vss between capacitors, so a bottom plate couples at most
       3.4 fF into another capacitor's top plate.
   * - Sampling capacitors, 4 units a side
     - A 4 by 2 checkerboard of p and n units in a ring of 16 dummy units,
       so both sides share one centroid. The lines in the array's centre gap
       run in the order platep, innerp, innern, platen, which keeps the two
       plates apart (8.6 fF between them).
   * - Op-amp input pair
     - One 12-finger device in the order ABBA ABBA ABBA with a dummy finger at
       each end and the tail split into two 7-finger halves on either side,
       all in one n-well. The dummies are tied to the tail, because the
       well sits below vdd.
   * - Op-amp loads, drivers, power-down feet and output sources
     - The n half is the mirror image of the p half about the cell's axis.
       Each pair shares its orientation, and each replica device stands at
       the end of the row that it copies.
   * - Bootstrap switches and DAC plate resistors
     - The two bootstrap switches are drawn alike and mirrored, each with its
       boost capacitor and an n-well of its own on the boosted node. The four
       plate resistors are equal and drawn alike.

Every dummy capacitor and dummy transistor has all its terminals on one net,
so LVS drops it. The substrate is tied to vss by p-taps beside every NMOS
row, and every n-well has its own n-taps inside the cell.

.. image:: layout_opamp.png
   :alt: sisbam_opamp layout

Checks
------

``signoff run signoff/sisbam_res1.toml`` checks both leaves with the kit's
KLayout DRC deck, matches them with netgen after Magic's extraction, and
extracts their capacitance for every bench. Density and antenna rules are not
run on these cells. The planted fault ``res1_dummy_column`` drops the
storage array's right-hand dummy column into a2 and b2 (20 units each) and
must fail LVS.

Wiring capacitance
------------------

The schematics carried estimated wire loads until the cells were drawn. The
table compares those estimates with the extracted wiring capacitance, which
counts every wiring capacitor on the net, to ground and to other signals. It
was read with ``python3 -m sisbam.wiring`` from ``signoff extract
signoff/sisbam_res1.toml sisbam_opamp sisbam_res1_network`` at commit
9fb000b.

.. list-table::
   :header-rows: 1

   * - Net
     - Estimate (fF)
     - Extracted, network (fF)
     - Extracted, op-amp (fF)
   * - sump (op-amp inn)
     - 5
     - 235.9
     - 10.1
   * - sumn (op-amp inp)
     - 5
     - 235.6
     - 10.4
   * - outp
     - 10 + 20
     - 119.3
     - 74.0
   * - outn
     - 10 + 20
     - 119.0
     - 72.4
   * - firstp, firstn
     - 10
     -
     - 32.4, 32.4
   * - cmfb
     - 10
     -
     - 63.0
   * - platep, platen
     - 5
     - 61.2, 70.1
     -

The summing nodes carry about 47 times their estimate, because the buses
from the sampler and the four storage switch rows run about 250 um between
vss shields, and 200 fF of it is to vss. Against the 9 pF that the summing
node sees through the storage and sampling capacitors this is under 3 %. Each storage capacitor's top-plate
track couples 130 to 137 fF into its own bottom-plate track, which adds about
3 % to the 4 pF capacitor in parallel and matches within 6.3 fF between the
four capacitors.

Balance
-------

A supply tone reaches the summing nodes differentially through any wiring
that differs between the two sides, and every clock line, pbias and vdd
carry it. In the first drawn network sumn coupled 14.0 fF to vdd against
1.7 fF on sump, and the op-amp's inp coupled 2.0 fF to pbias against 0.1 fF
on inn, so the psrr bench without mismatch read 39.5 dB at typical against
63.1 dB on the schematic. The summing buses now run between vss shields on
their own tracks, the sampler's inner switches and inner-plate tracks are
mirrored, and pbias crosses the input pair on its axis. Every net except
each side's own nodes couples to sump and sumn within 0.17 fF, and to inp
and inn within 0.2 fF, and the bench reads 50.9 dB (``signoff sim
signoff/sisbam.toml psrr --corner typical --samples 0``, commit 9fb000b).
The design notes give each step.

Extracted netlist
-----------------

Magic writes each finger of a transistor as an instance of its own, which
took the op-amp from 38 to 251 transistors and the network from 122 to 376,
and every bench evaluates each of them at every Newton step. ``make layout``
therefore merges the fingers of each device (same model, gate, bulk, length,
finger width and pair of diffusion nets) into one instance with the summed
width, junction areas and perimeters and ``ng`` set to the number of fingers
(``sisbam/fingers.py``), and both configurations simulate that netlist
through their ``extracted`` keys. signoff's LVS matches it to the schematic
and checks that it keeps Magic's wiring capacitance. The merged op-amp gives
stability1 72.4 degrees and 125 MHz at typical against 70.6 degrees and
121 MHz with Magic's own netlist. With Magic's own op-amp the psrr bench's
input run does not grow evenly (``magic_fingers`` in ``signoff/pending``).
