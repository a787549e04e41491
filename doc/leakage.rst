Power-down leakage
==================

In power-down the clock pin is blocked, the bias current is removed and
every switch line is parked, so each cell draws only leakage. The sequencer
sits behind a PMOS header that pd turns off, and its rail is then clamped
to vss. Always-on devices hold its outputs meanwhile (clkn, run and ready
low, rstin high), and an NMOS clamp sets the comparator's held bit low.

The table gives each cell's current at fast_hot (ff, 1.32 V, 105 C), where
the specification holds the power-down current. Each current is the
average over 8 clock periods after 4 periods of settling, with the clock
running at the pin and pd high. A cell's figure adds its vdd, refp and
refn currents, so a current that returns into refn counts as negative.

Measuring it
------------

Run the leakage bench with::

    make leakage

It runs ``benches/leakage.sp`` through ``signoff/outside.toml`` at
fast_hot (about two minutes of one core). The deck builds the top level
again from its cells, each on its own vdd, and the resonators on their own
refp and refn as well, so every pin sees its real neighbours. Each
resonator is measured whole. Its op-amp and DAC are copied alone beside it
with every pin held at the level of its net inside the resonator, and the
resonator's own devices are what remains after both are taken away. A
change inside a resonator that keeps its ports, such as a bootstrapped
carrier sampler inside the first one, needs no edit of the deck. Note that
the copies read the resonators' inner nets by name (``sump``, ``sumn``,
``platep`` and ``platen`` of the first, ``dacp`` and ``dacn`` of the
second), so those names must stay.

A copy of the whole macro on one supply, wired as in the powerdown bench,
runs in the same deck. The bench prints the sum of the cells (``sum_ua``),
the whole macro's current (``whole_ua``) and their difference
(``agreement_pct``). The deck repeats the top level's wiring, so a change
of ``spice/sisbam.spice`` must be made in the deck too, and the agreement
figure shows when it was not.

Results
-------

From ``make leakage`` on commit c92b8ed, on the schematic with estimated
wire loads, 2026-12-21.

=============================================================  ============
Cell instance                                                   Current (nA)
=============================================================  ============
Phase generator (``Xphases``)                                          637.9
First op-amp (``Xres1.Xopamp``)                                        271.7
Second op-amp (``Xres2.Xopamp``)                                       236.7
First resonator's own devices, with its carrier sampler                126.5
Comparator (``Xcomparator``)                                            54.6
Bias (``Xbias``)                                                        51.2
First DAC (``Xres1.Xsampler.Xdac``)                                     42.3
Second DAC (``Xres2.Xdac``)                                             42.2
Second resonator's own devices                                          38.4
Sequencer behind its header (``Xsequencer``)                           36.5
Always-on gates (rail sense, ``pdseq`` and ``rstin``)                  13.8
Power-down inverter (``Xpdb``)                                           8.9
Output loads of the bench (``bs`` and ``ready`` inverters)               5.5
Sum of the rows                                                      1566.2
Sum as the powerdown bench adds supplies (``sum_ua``)                1602.0
Whole macro in the same deck (``whole_ua``)                          1597.1
=============================================================  ============

The resonators return 14.4 nA into refn and 3.4 nA into refp, which the
rows subtract. The powerdown bench adds the magnitude of each supply's
average, so those currents count there as drawn, and the second sum is
the one to compare. It lies 0.3 % above the whole macro in the same deck,
and the plain sum of the rows 1.9 % below the powerdown bench.

The powerdown bench reads 1.597 uA at fast_hot on the same netlists
(``signoff sim signoff/sisbam.toml powerdown --corner fast_hot``, against
the 2 uA limit and the 1.7 uA that the design keeps to).

The phase generator is the largest item. Its drivers must hold every
switch line in power-down, so their off devices carry the full supply. The
wide PMOS of the lines that are low (phi1, phi2, phi1a, phi2a and the
storage phases that are off) and the NMOS of those that are high leak
about 0.4 uA between them, and the logic before them the rest. The op-amps'
output branches are next, with their power-down feet in series, and the
wide DAC switches leak about 40 nA in each DAC.

Before the header was added, the same bench read 432 nA in the sequencer,
1.730 uA for the sum and 1.725 uA for the whole macro, and the powerdown
bench 1.717 uA. With the header and the op-amp and DAC of that time, the
powerdown bench read 1.336 uA. The wider op-amps, the wide DAC switches and
the bootstrapped carrier sampler then brought it to 1.597 uA.
