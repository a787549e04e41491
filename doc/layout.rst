Layout of the first resonator
=============================

The first resonator is drawn as two leaf cells, the op-amp (``sisbam_opamp``)
and its network (``sisbam_res1_network``), which the parent ``sisbam_res1``
places side by side and joins. Each cell has its own script in ``layout/``, and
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
pins, so placing the op-amp against that edge joins those four nets by
abutment.

The parent (``layout/sisbam_res1.py``) draws every other join of
``spice/sisbam_res1.spice``:

* cmgate's Metal3 riser at the op-amp's left edge goes on up past the
  op-amp, and a Metal4 bar above the op-amp takes it to cmfb's pin, which
  closes the common-mode loop.
* The op-amp's supply, reference, power-down, reset and clock pins rise on
  Metal3 up the empty column above the op-amp. Metal4 jogs spread the clock, reset and
  reference risers from the op-amp's 0.8 um pin pitch to 5 or 6 um, and
  take vdd and vss to risers 2 um wide.
* A channel of ten Metal4 tracks above the network takes each of them to the
  network's pin of the same net: vss, refp, refn, vdd, pdb, rst, phi1,
  phi1b, phi2 and phi2b from the network up, so that the supplies stand
  between the references and the clocks. The supply tracks are 2 um wide,
  the others 0.4 um with 0.8 um between tracks.
* pbias leaves the op-amp from its Metal4 bar on the input pair's axis, and
  outp and outn from their Metal4 lines, on Metal5 in the free strip at the
  op-amp's left edge. pbias crosses inp once, and outn crosses inn and inp
  once each. The outputs rise 4 um apart in the middle of the column, 10 um
  from the nearest riser on either side.
* Every port lies on the top edge on Metal3, except inp and inn, which are
  labelled where the network's wires end on its left edge.

.. list-table:: Cell sizes (``make layout``, commit ae16c6b)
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
   * - sisbam_res1
     - 300.1
     - 345.2
     - 103,580

About 60 by 250 um of the network above its switch rows is empty, because the
sampler block was placed above the array rather than beside the switch rows.
The parent's channel adds 18 um above the network, and the column above the
op-amp (84 by 284 um) holds only the risers. The block has not been
compacted.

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

``signoff run signoff/sisbam_res1.toml`` checks both leaves and the parent
with the kit's KLayout DRC deck, matches each with netgen after Magic's
extraction, the parent against ``spice/sisbam_res1.spice``, and extracts
their capacitance for the benches. Density and antenna rules are not
run on these cells. The planted fault ``res1_dummy_column`` drops the
storage array's right-hand dummy column into a2 and b2 (20 units each) and
must fail LVS.

The kit's deck checks M1.e (0.22 um of space beside a Metal1 line wider
than 0.30 um) and Mn.e (0.24 um beside a Metal2 to Metal5 line wider than
0.39 um), each over a parallel run of more than 1.0 um, as a separation
between the metal and its own wide part. That form reports a narrow line
beside a wide one, but not two wide lines facing each other, so signoff's
DRC does not show that case. The three cells were read for M1.e and Mn.e
once, outside CI, at commit bec783c, with a short KLayout script that takes
the rules as written (space check with projection, one side on the wide
part); it is not kept in the repository. It found no pair in sisbam_opamp,
sisbam_res1_network or sisbam_res1.

Wiring capacitance
------------------

The schematics carried estimated wire loads until the cells were drawn. The
table compares those estimates with the extracted wiring capacitance, which
counts every wiring capacitor on the net, to ground and to other signals. It
was read with ``python3 -m sisbam.wiring`` from ``signoff extract
signoff/sisbam_res1.toml sisbam_opamp sisbam_res1_network`` at commit
9fb000b, and from the parent's merged netlist (``make layout``) at commit
ae16c6b.

.. list-table::
   :header-rows: 1

   * - Net
     - Estimate (fF)
     - Extracted, network (fF)
     - Extracted, op-amp (fF)
     - Extracted, parent whole (fF)
   * - sump (op-amp inn)
     - 5
     - 235.9
     - 10.1
     - 246.0
   * - sumn (op-amp inp)
     - 5
     - 235.6
     - 10.4
     - 246.1
   * - outp
     - 10 + 20
     - 119.3
     - 74.0
     - 215.1
   * - outn
     - 10 + 20
     - 119.0
     - 72.4
     - 215.0
   * - firstp, firstn
     - 10
     -
     - 32.4, 32.4
     - 32.4, 32.4
   * - cmfb (parent: with cmgate)
     - 10
     -
     - 63.0 (cmgate 60.5)
     - 133.5
   * - platep, platen
     - 5
     - 61.2, 70.1
     -
     - 61.2, 70.1

The parent's joins add about 22 fF to each output (the Metal5 risers to the
top edge) and 10 fF to the joined cmfb and cmgate (the Metal4 bar), and
nothing to the summing nodes to the tenth of a femtofarad.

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
The design notes give each step. The parent's joins moved no pair of these
by more than 0.04 fF (pbias to sump and sumn, 0.11 fF apart against
0.08 fF on the leaves), and they couple the outputs to vss 1.0 fF and to vdd
0.7 fF more unevenly than the leaves do, out of 215 fF on each output
(``python3 -m sisbam.wiring`` on both netlists, commit ae16c6b). On the
parent's extraction the psrr bench without mismatch reads 52.1 dB at typical
(the same command, commit f638cb3).

Extracted netlist
-----------------

Magic writes each finger of a transistor as an instance of its own, which
took the op-amp from 38 to 251 transistors and the network from 122 to 376,
and every bench evaluates each of them at every Newton step. ``make layout``
therefore merges the fingers of each device (same model, gate, bulk, length,
finger width and pair of diffusion nets) into one instance with the summed
width, junction areas and perimeters and ``ng`` set to the number of fingers
(``sisbam/fingers.py``), and both configurations simulate that netlist
through their ``extracted`` keys. The parent is extracted whole and merged
the same way (159 devices from 627 fingers), and every bench that holds the
first resonator simulates it; the sampler and dac benches hold only the
network, and the second resonator's op-amp is the leaf. signoff's LVS
matches each netlist to its schematic and checks that it keeps Magic's
wiring capacitance. stability1 measures the first resonator's loops through
probes in series with the op-amp's input and output-source gates, which the
drawn parent joins to their nets directly, so ``make layout`` also writes
``build/layout/stability_res1.spice``: the parent's merged netlist with every
MOS gate on sumn, sump and cmfb moved onto the probes' own nets
(``sisbam/probed.py``), and the wiring left on the network side. It stops
unless exactly the gates that the op-amp's schematic puts on inp, inn and
cmgate move. signoff cannot tell that this copy is the extraction: in the
first resonator's configuration it notes that no bench measured
sisbam_res1 or its network, and that stability1 holds 299 kit devices that
are in no layout (CI run of commit f638cb3). Its row stays open on the load
cells either way. The merged op-amp gives
stability1 72.4 degrees and 125 MHz at typical against 70.6 degrees and
121 MHz with Magic's own netlist. With Magic's own op-amp the psrr bench's
input run does not grow evenly (``magic_fingers`` in ``signoff/pending``).
