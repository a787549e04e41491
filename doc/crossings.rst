Crossing corners
================

CI signs the macro at three corners: typical (tt, 1.2 V, 27 C), slow_cold
(ss, 1.08 V, -40 C, wcs passives) and fast_hot (ff, 1.32 V, 105 C, bcs
passives). The crossings below pair each transistor corner with the other
extremes of supply and temperature and with the opposite passive corner,
where a block can fail even though it passes the three CI corners.

========================  =======  =======  ======  ========
Corner                    Process  VDD (V)  T (C)   Passives
========================  =======  =======  ======  ========
``slow_hot``              ss       1.08     105     wcs
``fast_cold_low``         ff       1.08     -40     bcs
``fast_hot_low``          ff       1.08     105     bcs
``slow_cold_bcs``         ss       1.08     -40     bcs
``fast_hot_wcs``          ff       1.32     105     wcs
========================  =======  =======  ======  ========

Running them
------------

Run every crossing with::

    make crossings

It runs each block's shortest bench once at each corner through
``signoff/crossings.toml``, which adds these corners to the sign-off
configuration: comparator, phases, dac, sampler, stability1, stability2,
powerdown and psrr (without mismatch). The whole-circuit carrier bench is
not run here, because it takes about an hour of one core at each corner.
The script writes every row that signoff judged, and every run that
printed no figures, to ``doc/crossings_results.rst``, and exits non-zero
if a run failed or a row was missed. It takes about 28 minutes on four
cores.

Results
-------

The table below is from ``make crossings`` on commit 1151843, 2026-12-21,
on the schematic with estimated wire loads, with the op-amp's resized CMFB
switches and its tie to the replica closed in reset only. Every run printed
its figures and every row was met at every crossing corner, so no block was
mended for them. The psrr bench is run without mismatch here, so signoff does
not judge its 20-sample row, and the figure is printed beside the others. It
reads 51.9 to 57.4 dB, against 55.5 and 63.1 dB at slow_cold and typical in
the same kind of run. With the CMFB before the change the crossings read 55.5
to 65.0 dB (commit c92b8ed).

The tightest margins are the DAC's slowest plate at slow_hot (2.68 ns
against 3 ns), its fastest plate at fast_hot_low (1.06 ns against 1 ns) and
the phase advance at fast_hot_wcs (0.38 ns against 0.3 ns, the same as at
fast_hot). The first resonator's phase margin is lowest at slow_cold_bcs
(65.5 degrees), where the fast passives meet the slow transistors, and its
common-mode margin lowest there too (103.8 degrees).

.. include:: crossings_results.rst
