Design notes
============

Each note records a design failure met while building the macro, with its
cause and the fix that was made.

Netlists
--------

Junction areas in hand-written devices
   A hand-written device whose as, ad, ps and pd are left out simulates with
   no junction capacitance in ngspice. The kit's sg13_lv_nmos and sg13_lv_pmos
   subcircuits compute them from w and ng when none is given
   (sg13g2_moslv_mod.lib), so no block netlist writes them. The wire
   capacitors in the block netlists are estimates until the layout replaces
   them.

Capacitor arrays shared one mismatch draw
   The kit's cap_cmim draws one mismatch value per instance, with a sigma set
   by the instance's own w and l whatever its m. Written with m, the
   16-unit and 4-unit arrays therefore saw four and two times the spread of
   their whole area in the mismatch samples. Every matched array is now
   written one instance a unit, so each unit draws its own value and the
   array's spread is that of its area.

Loop scaling
------------

SQNR read 55 dB on an ideal loop
   The first behavioural run of the phase table gave 55 dB in band, against
   90 dB from the field library's simulation of the same noise transfer
   function. The loop was right. The measurement used a rectangular window, and
   a record whose bit count differs by two between +1 and -1 leaks a flat floor
   about 78 dB below the tone into every bin, because the shaped error does not
   vanish at the record's ends. The SNDR measurement now uses a periodic Hann
   window and counts the tone's three main-lobe bins as signal. The same run then
   gives 89.6 dB.

Simulation time
---------------

PSP devices cost about 12 us per Newton iteration
   A 40-stage inverter chain at 16 MHz took 29 s for 1 us (30 246 iterations,
   80 transistors), which is about 12 us per transistor per iteration with the
   kit's PSP 103 models. A whole-circuit run of several hundred transistors over
   220 clock cycles therefore takes tens of minutes on one thread. Every bench
   saves only the vectors its post script reads, and device counts in switch
   drivers and logic are kept low.

Whole-circuit benches at reltol 1e-4 ran too long
   A 3 us start-up of the whole circuit (about 890 transistors, the
   sequencer's kit cells included) took 27.5 minutes at reltol = 1e-4 with
   the machine loaded. Over 0.9 us the same circuit took 6821 time points at
   1e-4 and 3412 at 1e-3, with the same bitstream. The whole-circuit decks
   (carrier, wakeup, powerdown) therefore run at reltol = 1e-3 with Gear
   integration; block benches keep 1e-4.

Supply rejection read 31 dB from the held bit, not the supply
   The first supply-rejection bench ran two resets with the bit held high:
   an input-tone run and a supply-tone run, and took the supply run's fs/4
   growth as the supply's effect. It read 29.8 to 31.5 dB at the three
   corners with no mismatch. Moving the op-amps and bias to a clean supply
   (31.6 dB), the phase generator to a clean supply (31.1 dB) or both
   resonators (31.2 dB) changed nothing, and toggling the bit each cycle
   gave 32.2 dB, so the growth did not come from the supply at all. The held
   bit drives the resonator in every run, and the op-amp's finite gain
   turns that drive into a slow fs/4 drift of about 74 uV a cycle at
   typical. The bench now has a third run with neither tone, whose growth
   the post script subtracts from the other two; the same circuit then reads
   53.3 dB at typical, 37.4 dB at slow_cold and 53.6 dB at fast_hot with no
   mismatch (``signoff sim`` of the psrr bench with ``--samples 0``).
   ``tests/test_psrr.py`` plants such a drift in a leaky synthetic resonator.

Supply rejection at slow_cold runs through the phase generator
   At slow_cold the corrected bench still reads only 37.4 dB with no
   mismatch. With the op-amps and bias on a clean supply it reads 38.1 dB,
   and with the phase generator on a clean supply 47.4 dB, so most of the
   supply's effect comes through the phase generator. Its gate delays move
   with vdd at ss, 1.08 V and -40 C, which moves the end of each charge
   transfer while the op-amp's settling is marginal there (23.6 ns worst
   step against a 26 ns window). The 20 mismatch samples at slow_cold meet
   the 35 dB row with little margin (36.7 dB worst in the CI run). The same
   samples read up to 2 dB differently with 1 TOhm shunts in place of
   1 GOhm, so that margin lies within the bench's numerical spread, and a
   supply-steady phase edge or faster settling at slow_cold is still
   wanted.

Fast_hot carrier run stopped on a timestep too small
   The carrier bench at fast_hot stopped at 3.30 us, 0.35 ns after a
   falling clk edge and after ready, with a timestep of 6e-22 s and node
   refp named. Over the first
   3.6 us the same deck ran through with abstol = 1e-10 and chgtol = 1e-13,
   and stopped at the same instant with Gear's order held at 2. The
   whole-circuit decks now set those two tolerances, which are far below
   the currents and charges that the figures depend on. With them the
   typical and fast_hot carrier runs complete, but the slow_cold run stops
   at 13.74 us in the same way, again at node refp and again within 1 ns
   after a falling clk edge, where the comparator is strobed and phi1 ends.
   Both stops fall at that instant of the cycle, so the cause is sought
   there. The carrier rows stay in ``signoff/pending`` for slow_cold until
   the run completes. The wakeup deck took the same tolerances at first and
   then stopped at slow_cold 80 ns after the pd release, on node inp, while
   it had run through at slow_cold and fast_hot with the defaults, so it
   keeps the defaults.

Carrier runs stopped on a NaN, whatever the step
   With the raised abstol and chgtol, the carrier deck with its release in
   the middle of phi2 stopped at slow_cold 79 ns after the release, on a
   timestep too small of 6.25e-22 s. This reproduces in one minute, and
   ngspice's debug output shows every node as NaN at the stop. The node that
   the message names (refp, inp or a sequencer net in different runs) is
   only the first one that ngspice checks. ngspice retries a rejected time
   point from the last Newton iterate, not from the last accepted solution,
   so once one iterate holds a NaN every smaller step fails as well and the
   step falls to its floor. Ten times the iteration limit (itl4 = 50) and a
   hundred times gmin stopped at the same instant, because the NaN is there
   before either can act.

   Every stop came within 1 ns of a clock edge, where the sequencer's
   flip-flops switch and the comparator's strobe moves. In the steps before
   the slow_cold stop an internal node of the run flip-flop was kicked
   0.23 V below ground and then swung 1.02 V in one 227 ps step, so the next
   Newton iterate started far from its solution. A chgtol of 1e-13 C allows
   about 100 mV of error on a 1 fF node, so the raised tolerances let the
   steps on small digital nodes grow that coarse. Over the first microsecond
   at slow_cold the largest step of the same node was 1.02 V with the raised
   tolerances, 0.71 V with the defaults and 0.51 V with chgtol = 1e-15,
   which cost 46 % more time points. A 10 aF capacitor on every node
   (cshunt) got past the slow_cold stop but stopped at fast_hot 0.89 us in.
   The carrier deck now keeps ngspice's default abstol and chgtol (reltol is
   still 1e-3) and a 0.5 ns TMAX, and with them it ran to the end at every
   corner (``signoff sim`` runs of the carrier bench on 2026-12-21). The
   same options with a 2 ns TMAX stopped at slow_cold 83 ns into the run,
   still in power-down. The defaults cost about 40 % more CPU time than the
   raised tolerances (68 against 47 CPU-minutes at slow_cold on a loaded
   machine). With the raised tolerances the comparator in the loop also
   decided against the sign of o2 at the falling clk edge in 22 of 189
   cycles at typical, with inputs up to 15 mV, and with the defaults in
   none of 189 at any corner, so those wrong decisions came from the coarse
   steps and not from the comparator. No device
   that returns the first NaN was identified, so a later change of the
   circuit or of the steps can meet such a stop again. ngspice's runs are
   repeatable, so a deck and netlist that ran to the end once do so in CI.

A 1 ns TMAX saved the carrier run about 5 %
   With a 1 ns TMAX and otherwise the same deck, the carrier run went to the
   end at every corner (``signoff sim`` runs of 2026-12-21, three carrier
   runs at once with up to six other runs) in 3354, 3465 and 3165 s of
   analysis at typical, slow_cold and fast_hot, against 3500, 3586 and
   3458 s in the CI run of commit ce42de3 on 8 busy cores. Its figures
   moved within the limits' margins (amp_err_pct 0.284 against 0.121 % at
   typical, 0.253 against 0.255 % at slow_cold; residuals within 0.01 %).
   The 0.5 ns TMAX stays: the saving is about the difference in machine
   load, and a 2 ns TMAX has already stopped the run at slow_cold.

The carrier record printed equal times at typical
   With the sampler, the DAC, the header and the wider op-amps in place, the
   carrier run at typical (commit c92b8ed) ran to its end in 3627 s of
   analysis, but near 11.456 us ngspice took steps shorter than a
   picosecond, and the record's 7 digits printed four of them as equal
   times, which the post script refuses. The deck now writes 12 digits. The
   slow_cold and fast_hot runs of the same commit ran through without such
   steps.

The settled swing at slow_cold depends on the loop's start
   At slow_cold the first resonator's settled swing read 71.1 % of its room
   with the raised tolerances and 61.2 % with the defaults, on the same
   circuit. With an exact fs/4 carrier the even and odd samples form two
   loops with constant inputs, and which limit cycle each settles into
   depends on small differences early in the run. The output common mode
   at the end of phi2 also moves between 0.571 and 0.625 V at slow_cold in
   both runs, which adds to the larger side's excursion. The row's margin at
   slow_cold is therefore smaller than one run shows. Both are listed in
   ``signoff/pending`` for the slow-corner repairs.

Plates read at the phi1a crossing gave the first resonator a 0.2 % residual
   Read where phi1a crosses vdd / 2, the sampling plates gave a one-step
   residual of 0.207 % of full scale at typical on a correct first
   resonator, largest near the carrier's zero crossings. When the inner
   switch starts to open, the plates lose the load of the sampling
   capacitors and jump toward their sources, so at the crossing they no
   longer hold the sampled value. The residual reads the plates 0.3 ns
   before the crossing, and the same run then gives 0.075 %.

The comparator's precharge kicks the second resonator before phi2a falls
   The comparator starts to precharge at the rising clk edge, 1.1 ns
   (typical) to 1.4 ns (slow_cold) before phi2a falls, and kicks o2 by up to
   0.25 % of full scale. A sample taken just before phi2a fell moved the
   second residual between 0.08 and 0.16 % with 0.3 ns shifts of the
   instant. The residual reads both outputs at the rising clk edge, where
   the transfer has settled. What remains is the op-amps' finite gain. A
   least-squares fit of each step gives -0.9986 on y[k-2] and 0.2493 and
   -0.2491 on x and v for the first resonator, about 0.33 % short, and about
   0.6 to 0.8 % short for the second, whose feedback factor is about half
   as large.

Supply rejection read the reset's leftover state, not the supply
   The three-run psrr bench subtracted a reference run's fs/4 growth from
   the supply run's. The held bit's drift is the decay of the fs/4 state
   that each reset leaves behind, about 4e-4 of its amplitude a cycle at
   slow_cold, and the resets left 171 mV before the reference run and
   201 mV before the supply run. Run twice in one deck from the same
   operating point, with the supply tone on and then off, the three-run
   deck still read 14.8 uV a cycle of supply growth at slow_cold with the
   tone off, against 31.8 uV with it on. It read 37.9 dB where the
   difference of the two transients reads 43.2 dB (both with trtol = 20 and
   a 2 ns TMAX). The bench now runs one 18-cycle supply run whose tone flips
   its phase halfway, and the post script takes the supply's growth from
   the difference of the two halves, with the drift scaled by each half's
   fs/4 amplitude. With the tone off it reads 1.1 +/- 1.4 uV at slow_cold
   and 0.6 +/- 0.4 uV at typical. The second resonator is replaced by its
   own sampling network, device for device, because the first resonator
   never sees the second one's op-amp or storage, and the two summing nodes
   of that network are joined, as the op-amp's virtual ground would hold
   them. Without mismatch the bench reads 52.3, 40.8 and 46.8 dB at
   typical, slow_cold and fast_hot, against 50.2 and 37.4 dB of the
   three-run deck at typical and slow_cold (``signoff sim`` runs of
   2026-12-21). The two do not agree within 1 dB at slow_cold, and the
   difference lies in the three-run deck's subtraction. One sample costs
   about 135 CPU-seconds at typical on a machine loaded to about 5 of
   8 cores, more than the 120 s aimed at. Both stay in ``signoff/pending``.

A supply run released at cycle 4 reads a settling common mode
   The op-amps' output common mode starts at 1.04 V after the operating
   point, and the switched-capacitor CMFB removes about half of the error
   each cycle. A supply run released at cycle 4 fitted only to within
   19 uV at slow_cold. The supply run now follows the 8-cycle input run and
   is released at cycle 14.

Supply rejection at typical lies below the step control's resolution
   At typical the supply grows about 6 uV a cycle beside a drift of about
   90 uV. The new bench reads 51.5 to 52.3 dB over trtol and 49.7 dB with a
   5 ns TMAX, and the three-run deck read 50.2 to 55.6 dB. A figure at
   typical is therefore good to about 3 dB, far above the 35 dB limit.

The supply's growth depends on the tone's phase and on how long it has run
   Two early variants that differed only in when the 4 MHz tone started
   read 4.7 and 2.4 uV a cycle of supply growth at typical, so the supply's
   effect depends on the tone's phase against the clock and the storage
   sequence. The two halves of the supply run also grow 19.5 and 24.3 uV a
   cycle at slow_cold, each taken against a transient with the tone off,
   and the bench reads their mean, 0.5 dB above the worse half. The
   reference in the next note searches the phase.

The psrr bench against a tone-on and tone-off reference
   ``make psrr-reference`` (``sisbam/psrr_reference.py`` writes the deck
   from ``benches/psrr.sp``, ``signoff/outside.toml`` runs it) runs the
   bench's circuit three times from one operating point: with the supply
   tone at the bench's phase, a quarter of its period later, and off, at
   reltol 1e-4 with the default trtol and a 1 ns TMAX. A tone-on run less
   the tone-off run is the supply's growth alone, with no drift to scale
   out. The storage sequence repeats with the tone's period, so the growth
   G depends on the supply phasor S as G = alpha S + beta conj(S), and the
   two phases give the growth at every phase. The run of 2026-12-21 with no
   mismatch read 51.9 dB at typical at the bench's phase, 51.8 dB at the
   worst phase (the tone 9 ns later) and 53.0 dB at the best; at slow_cold
   42.3 dB at the bench's phase, 41.1 dB at the worst (59 ns later) and
   42.3 dB at the best. The bench reads 52.3 and 40.8 dB: 0.4 dB above the
   reference at typical, and 1.5 dB below it at slow_cold, so it agrees
   within 1 dB at typical but not at slow_cold, where it errs low. Run at
   reltol 1e-4, the default trtol and a 1 ns TMAX, the bench's own method
   reads 52.8 and 41.5 dB, so about 0.7 dB of the gap at slow_cold is its
   step control and 0.8 dB its scaling of the drift. With its tone 31, 62
   and 94 ns later the bench read 39.6, 40.0 and 41.3 dB at slow_cold,
   where the reference gives 41.6, 41.1 and 41.8 dB: the bench's spread
   over the phase is mostly the noise of its fit (about 1.8 uV on 22 uV a
   cycle). The bench's figure at slow_cold lies 0.3 dB below the worst
   phase's, and 0.5 dB above it at typical, 17 dB over the 35 dB limit.
   The phase is searched here without mismatch and at these two corners
   only. The reference took about 20 minutes of one core a corner.

   On the repaired circuit (bootstrapped sampler, DAC plates with equal time
   constants, wider op-amps, phase generator without pass-gate delays,
   commit 059e4be) the same reference read 60.4 dB at typical at the
   bench's phase, 59.6 dB at the worst phase (101 ns later) and 63.0 dB at
   the best, and 58.2, 58.0 (115 ns later) and 63.2 dB at slow_cold. The
   bench without mismatch reads 57.8 and 55.1 dB there (``signoff sim`` of
   psrr with ``--samples 0``, commit c92b8ed), 1.8 and 2.9 dB below the
   reference's worst phase. It errs low at both corners now, and it is
   still not within 1 dB. The run took 22.5 minutes on two cores.

The shunts to ground move the worst psrr sample at slow_cold
   ``make psrr-shunts`` reruns the worst slow_cold psrr sample of the last
   sign-off run at reltol 1e-4, the default trtol and a 1 ns TMAX, once with
   1 GOhm and once with 1 TOhm from every node to ground. With 1 TOhm the
   operating point failed (gmin and source stepping both failed, and the
   run stopped at its first time point), so the 1 GOhm run now prints its
   operating point and the 1 TOhm run starts Newton from it through
   .nodeset, after which dynamic gmin stepping completes. On the circuit
   before the repairs (sample 18 of the CI run of commit dba99f5, 36.4 dB in
   the bench) the two read 39.2 and 39.0 dB, 0.19 dB apart. On the repaired
   circuit (sample 13 of the CI run of commit 059e4be, 45.6 dB in the bench)
   they read 46.8 and 45.6 dB, 1.16 dB apart, against the 0.5 dB aimed at.
   Both figures are lower bounds, though. The supply's growth is 5.6 uV a
   cycle with 1 GOhm and 5.5 uV with 1 TOhm (5.7 uV in a third run with
   100 GOhm, 45.2 dB), each below three sigmas of its fit (3.9 to 4.7 uV),
   so the post script takes the resolution as the growth. The growths
   agree within 0.4 dB, and the printed figures differ by the fit's noise,
   which is about 8 uV in the first half of the supply run against 0.1 uV in
   the second. The 0.5 dB agreement of the figures is therefore not shown,
   and the row stands in ``signoff/pending`` as ``psrr_shunts`` until the
   supply run resolves a growth this small. Each run took about 5.5 minutes
   of one core.

The psrr sample could not be made cheaper without moving its figure
   Tried on the nominal circuit at typical and slow_cold, each against the
   reference above (51.9 and 42.3 dB). trtol = 50 cut the time points by
   about 40 % and read 42.5 and 38.9 dB. A 4 ns TMAX saved about 10 % over
   the first 0.5 us and read 51.5 and 47.5 dB. KLU failed the operating
   point by gmin and source stepping, and its transient operating point was
   stopped after about four minutes. A first reset of 2 cycles in place of 4 left
   the input run growing at 0.29 a cycle, outside the post script's band,
   which refused it. Halves of 7 cycles put the flip at an odd cycle,
   where the tone does not cross zero, and the post script refused the
   flip. The default trtol read 51.5 and 41.3 dB at 181 and 193 s. The
   bench therefore keeps trtol = 20, a 2 ns TMAX and 32 cycles. One sample
   took 113 to 117 s at slow_cold with six runs sharing the 8 cores. At
   typical it took 133 s on average in the CI run of commit ce42de3,
   111 s (99 to 122 s) in that of commit d3f683c and 100 s (84 to 111 s)
   in that of commit dba99f5, with the same deck, so the 120 s aimed at was
   not held in every run. Because absolute times move by a third between
   machines, the cost is now taken as a ratio within one CI run
   (``make budget``): in that of commit a4d3b11 a sample took 0.033 to 0.034
   of the carrier run at its corner (80, 84 and 77 s against 2399, 2466 and
   2256 s), against 0.048 in the plan, and the sign-off's wall time was 1.02
   times its longest carrier run, against 1.44.

One psrr sample had no operating point at slow_cold
   Mismatch sample 16 of the psrr bench at slow_cold found no operating
   point with 1 TOhm from every node to ground, although the nominal run and
   the other 19 samples did. With 1 GOhm it converged and read 38.2 dB, and
   the same sample converged at -39.9 C, so the failure was numerical. The
   psrr deck uses 1 GOhm, whose 1 ms time constant on the storage
   capacitors is far beyond its 2.5 us. The power-down deck keeps 1 TOhm,
   because 1 GOhm on every node could add up to about 0.5 uA to its figure.

Goals on block benches ended the sign-off in FAIL
   Goals were written on the phase generator's advance and non-overlap, its
   storage-phase order, the comparator's decisions and the stability
   benches' operating-point error. In the CI run of commit aec08fe every
   locked row that failed was on the pending list, but all eight goals
   errored, because signoff run skips benches that no row uses and a goal
   sees only row figures. They are now rows of the project's own in
   ``signoff/sisbam.toml``, beside the include of the locked limits, because
   signoff runs every bench that a row names. The rows hold at every corner
   in the CI run of commit ce42de3.

Op-amp
------

Common-mode output moved 20 mV with the replica
   A replica branch drawn with fewer, wider fingers than its output device
   set VCMO 20 mV off, from the narrow-width effect alone. Each replica
   device is now one finger of its output device.

CMFB node drifted after power-down
   Between power-down and the first phase the CMFB node touches only
   capacitors and gates, so the first cycle after wake-up started from
   wherever leakage had taken it. A pair of long NMOS switches
   ties it to the replica level while neither phase runs, and a PMOS parks
   it at vdd in power-down.

Stability benches railed the op-amp
   The first stability benches held the frozen summing and CMFB nodes at
   their transient values through 1 TOhm, as planned against DR6. Junction
   leakage into those nodes then moved them far enough over the AC run's
   operating point to rail the op-amp. The hold resistors are 1 MOhm, whose
   pole on the node capacitance lies below 1 MHz, two decades under the
   loop's unity-gain frequency, and op_error_mv checks the operating point.

Frozen operating point fell back to the reset state
   At the typical corner the phi2 operating point of stability1 failed Newton,
   both gmin steppings and source stepping, and ngspice's transient fallback
   then solved the circuit with every source at its time-zero value, which is
   the reset state (rst high, phi2 low, outputs shorted). The summing nodes sit
   on VREFN there, near their held values, so op_error_mv read 3.84 mV and
   passed while the outputs were shorted (49 mV from the transient). The
   margins were right only because the AC runs converged again from there.
   The cause was the storage pair that the frozen cycle leaves open, whose
   plates touch only open switches and were set by leakage alone. Those
   plates, and the second resonator's joined input or DAC plates, are now held
   at their transient values through 1 MOhm in the phase where they float, and
   each frozen operating point compares every control line with its frozen
   level (control_error_mv). Above 1 mV the bench voids its margins, so a
   fallback can no longer pass. With the holds removed, every frozen operating
   point fell back and the check voided the run (1200 mV). stability1 at
   typical now reads op_error_mv = 0.40 mV with the same margins as before.

Bias diode and comparator latch in the frozen operating point
   Started from 0 V, the bias input diode sent every frozen operating point
   at slow_cold into gmin stepping, which left the comparator's StrongARM
   latch in stability2 metastable in phi2 (both latch nodes at 0.46 V while
   the transient had decided). The bias nodes and the latch nodes now start
   from their transient values through .nodeset. stability1's phi1 operating
   point at typical and the transient's own first operating point still use
   dynamic gmin stepping, which ends at the normal gmin, so both are true
   operating points.

Op-amp sized from one 5 um finger carried less than its comments
   The gm/ID tables were swept with one 5 um finger per device type, while the
   op-amp draws 1.7 um driver fingers, 6 um tail fingers and 7.5 um pair
   fingers. The drawn output devices (20 fingers of 1.7 um) carried 264 uA at
   slow_cold against the 400 uA of their comment, and the 9-finger tail 84 uA
   against 100 uA. ``make tables`` now sweeps one finger of every geometry that
   the op-amp and bias netlists draw, and ``make sizing`` reads the currents and
   small-signal values of the op-amp as built from an operating point at each
   corner (inputs at VCMI, outputs held at VCMO, bias from its own 10 uA). The
   netlist comments quote that run.

   The op-amp now spends more of the power budget, so the first resonator's
   transfer ends further from its phase edge at slow_cold. The tail has 14
   fingers, the pair 6, the loads 7.5 um and the output devices 30 fingers. The
   operating point of ``make sizing`` gives these currents:

   ==========  =========  ===========  ====================
   Corner      Tail (uA)  Driver (uA)  Op-amp and bias (uA)
   ==========  =========  ===========  ====================
   typical     151        571          1363
   slow_cold   131        366          856
   fast_hot    166        770          1878
   ==========  =========  ===========  ====================

   Before the change the op-amp and bias drew 952 uA at typical, so the two
   op-amps add about 1.0 mW at typical to the 2.29 mW of the CI run of commit
   dba99f5. This estimate is not yet a carrier run.

   The stability benches read these figures with the new sizes (``signoff
   sim`` of stability1 and stability2 at each corner):

   ===========================  =======  =========  ========
   Figure                       typical  slow_cold  fast_hot
   ===========================  =======  =========  ========
   stability1 pm_deg            76.5     71.3       73.5
   stability1 cm_pm_deg         106.8    100.7      112.5
   stability1 ugf_phi2_mhz      107.2    95.3       106.5
   stability1 op_error_mv       0.41     0.10       5.40
   stability2 pm_deg            89.4     85.5       87.1
   stability2 cm_pm_deg         111.4    105.9      117.2
   stability2 op_error_mv       0.40     0.10       2.15
   ===========================  =======  =========  ========

The two-pole model against the first resonator's transient
   ``python3 -m sisbam.sizing --transient`` runs stability1's circuit from
   reset at each corner with a 301 mV differential DC carrier, so the bit
   toggling every cycle gives phi2 steps of +224 and -75 mV, the larger being
   the worst step of the behavioural loop. Each transfer is taken from the
   phi2 rising edge to 0.3 ns before phi2a falls, and its settling time is
   the last instant it lies more than 0.3 mV (0.05 % of full scale) from its
   final value. With an ideal input step the model gave 14.1, 16.9 and
   12.7 ns for the old sizes, against about 16 and 23 ns of the
   transient at typical and slow_cold, because the DAC plates take several
   nanoseconds to reach their level. The model now convolves its linear
   two-pole response with the DAC plates' own edge, taken from the same
   transient. The command fails when any corner differs by more than 10 %,
   and ``--reuse`` compares against the transients of the last run.

   The model's loop gain was 15 to 25 % high because its feedback network
   was a lumped estimate, which gave 1.27 pF of switches, wire and series
   feedback capacitance on each output in phi2 and a feedback factor of
   0.77 at typical. An AC run of the switches and capacitors as drawn (the
   network deck of ``sizing``, 2026-12-21) gives 1.91 pF and 0.74. That run
   holds the junctions of the three open storage TGs on each output, the
   reset short, the second resonator's switches and the four summing-node
   switches, which the estimate did not list one by one. The share of each
   was not measured. stability1's deck with added AC prints, run by ngspice
   at typical on 2026-12-21 (47 s), shows the same. In frozen phi2 the
   op-amp's gain reads 15.4 at 10 MHz and 1.48 at 100 MHz, against the
   model's 15.9 and 1.66. The error therefore grew with frequency like a
   missing output load, and gm and Cc were not its cause.

   The model now takes the load and feedback factor of each phase from that
   AC run at each corner. The run is stability1's circuit in the frozen
   phase, with each op-amp replaced by a stand-in that holds its summing
   nodes and outputs at VCMI and VCMO through 1 GOhm and carries the pair's
   gate capacitance from the operating point. The op-amp adds its own
   junctions, its 20 fF of output wire and the CMFB capacitors. The storage
   switches' resistance is part of the AC run, so the fixed 400 Ohm pole is
   no longer used with it.

   ``python3 -m sisbam.sizing --transient`` of 2026-12-21 (2 min 45 s) gives:

   ==========  ==============  ==========  ==========
   Corner      Transient (ns)  Model (ns)  Difference
   ==========  ==============  ==========  ==========
   typical     13.0            13.6        +4.9 %
   slow_cold   16.8            16.1        -4.1 %
   fast_hot    11.1            11.7        +5.8 %
   ==========  ==============  ==========  ==========

   Every corner is within the 10 % of RV4. The same run gives these loop
   figures in phi2, against stability1's Tian figures of the sizing note
   above:

   ==========  ==========  ==============  =========  =============
   Corner      Model UGF   Tian UGF (MHz)  Model PM   Tian PM (deg)
               (MHz)                       (deg)
   ==========  ==========  ==============  =========  =============
   typical     110.6       107.2           80.5       76.5
   slow_cold   97.8        95.3            75.0       71.3
   fast_hot    110.8       106.5           78.0       not printed
   ==========  ==========  ==============  =========  =============

   The Tian margins are pm_phi2_deg of ``signoff sim`` of stability1 at
   typical and slow_cold. At fast_hot only pm_deg (73.5 deg, the lower of the
   two phases) is recorded. The UGF now agrees within 4 %, but the model's
   margin is about 4 degrees high, so its damping is slightly high as well.

   The phi1 figures use the same AC run with the phi1 levels. The kick K of
   each phase still comes from the lumped capacitances. The earlier attempt
   with about 90 fF of extra summing-node capacitance was not repeated.

   At slow_cold the second step of the same size (cycle 6) settles in
   19.6 ns, 2.8 ns later than the first, in the same run. The model has one
   operating point per corner and does not predict this. The worst transfer
   at slow_cold ends 9.7 ns before phi2a falls, against about 6.4 ns with
   the old sizes. The psrr bench at slow_cold without mismatch
   reads 45.8 dB with the new sizes, against 40.8 dB before (``signoff sim``
   of psrr with ``--samples 0``, 101 s). The 20 mismatch samples were not run.

   With the bootstrapped sampler and the DAC plates driven through 500 Ohm
   (commit 81737c7), the transfers settle faster, and the same model read
   9.8, 11.9 and 9.0 ns of transient against 11.1, 11.4 and 10.1 ns of
   model at typical, slow_cold and fast_hot (+13.9, -4.2 and +11.7 %), so it
   failed at typical and fast_hot. The closed-form two-pole gain put the
   phi2 margin 4 to 7 degrees above the Tian figures. An AC run of the op-amp as built at typical, with its
   outputs loaded by 2.3 pF, lags the closed form by 5 degrees at 100 MHz.
   About half of that comes from the power-down foot under each driver
   (11 Ohm at typical), which degenerates the driver. The rest comes from the
   transcapacitances of the pair and driver (the pair's cdg is 50 fF), which
   add a right half-plane zero near 3 GHz. The op-amp's gain is now a nodal
   solution of its half circuit, with the first-stage output, the Rz-Cc
   node, the output and the driver's source as nodes, and with every
   capacitance taken from the operating point. The junction estimate of
   0.4 fF/um was replaced by the devices' own cjd and cjs, and the
   first-stage wire by the 10 fF drawn in the op-amp. That solution agrees
   with the AC run within 0.3 degrees and 1 % at 100 MHz.

   ``python3 -m sisbam.sizing --transient`` of 2026-12-21 (3 min 13 s) then
   gives:

   ==========  ==============  ==========  ==========  =========  ==========
   Corner      Transient (ns)  Model (ns)  Difference  Model PM   Model UGF
                                                       (deg)      (MHz)
   ==========  ==============  ==========  ==========  =========  ==========
   typical     9.8             10.3        +5.5 %      79.2       108.6
   slow_cold   11.9            14.5        +22.4 %     74.2       96.7
   fast_hot    9.0             8.9         -1.4 %      76.1       108.3
   ==========  ==============  ==========  ==========  =========  ==========

   The Tian figures of stability1 are 76.5 deg and about 107 MHz at typical
   and 74.8 deg and about 95 MHz at slow_cold, from ``signoff sim`` of
   stability1 on the same circuit, which was not rerun for this comparison.
   The command fails at slow_cold, where the model settles 2.6 ns
   late although its margin is now 0.6 degrees below the Tian figure. The
   same model with an ideal input step settles in 9.8 ns there, so the
   delay comes from the convolution with the plate edge. It was not found
   whether the plate edge at slow_cold has a slow tail or the slewing left
   out of the convolved response matters with the faster plate edges.
   These are three attempts at the 10 % agreement (the lumped model, the
   network from an AC run, and the half circuit with its foot and
   transcapacitances), and the check is still missed at slow_cold, so it
   stands in ``signoff/pending`` as ``opamp_settling_agreement``.

Resonators
----------

Slow differential drift in reset
   In reset the op-amp runs open loop. With the inner plates switched to the
   summing nodes, each DAC kick reached the first stage and left a slow
   differential drift that was still there at release. Reset now keeps the
   inner plates on VREFN and off the summing nodes.

Output switch charge scaled the stored sample
   With the storage pair's output transmission gate opening at the same time
   as its summing-node NMOS, the gate's signal-dependent channel charge
   reached the floating summing node through the storage capacitor and
   scaled -y[k-2] by several percent. The output gates now open two inverter
   delays after the summing-node switch.

Comparator
----------

Held bit pulled a small decision
   The SR latch loads its two inputs unequally, according to the state it
   holds, and a 1 mV input was pulled toward the previous bit. Each latch
   node of the StrongARM now drives an idle inverter of its own, and the SR
   latch is driven from those.

Second output of the NAND latch lagged
   The second output followed the first by 0.3 ns at the slow corner. Two
   NMOS from the opposite precharged nodes now clear the losing output
   directly, overpowering the latch PMOS only while it is still held on.

Phase generator and sequencer
-----------------------------

Latches with two operating points
   A failed operating point in ngspice silently becomes a transient one and
   leaves a latch metastable. Every storage node of the phase generator is
   now cleared by run or rstin, so the power-down and reset operating point
   has one solution.

Synthesised sequencer not found by the sign-off run
   Listed as a ``netlist`` cell, the synthesised sequencer came without the
   kit's standard-cell subcircuits, and the runs stopped on unknown
   subcircuits. Listed as a ``schematic`` cell it gets them supplied.

Carrier sampler and DAC
-----------------------

Carrier transmission gates distorted at the slow corner
   The first resonator's carrier transmission gates (NMOS 6/0.5 um, PMOS
   18/0.5 um) read about 1 kOhm at the edges of the input range and 2 kOhm
   at 0.6 V at slow_cold, so the tracking delay through the 1 kOhm source
   moved with the signal. The sampler bench read a folded third harmonic of
   -44.1 dBc with them at slow_cold (both common modes within 0.4 dB). Each
   side is now a bootstrapped NMOS switch (16/0.13 um, 0.5 pF boost
   capacitor) in the new sampler cell, which holds the sampling capacitors,
   the DAC and the inner switches. The gate sits 0.96 V above the input at
   slow_cold (0.89 of VDD after charge sharing). With the final DAC the
   sampler bench reads the worse common mode at -113.2 dBc at typical,
   -107.8 dBc at slow_cold and -117.5 dBc at fast_hot (``signoff sim`` of
   sampler, commit c92b8ed). The bench runs at reltol 1e-4 with a 50 ps
   TMAX (about 5 minutes a corner). With the DAC of the first cut, reltol
   1e-5 and 20 ps read the slow_cold figures 2.3 and 4.0 dB lower than the
   bench's own settings, so the bench reads the third harmonic a few dB
   high.

Switch turn-off drops the floating plate
   When the bootstrapped gate falls, its channel charge and overlap land on
   the carrier plate, which only sees the sampling capacitor in series with
   the floating inner plate, and the plate drops by about 0.23 V before
   phi2. The sampled charge is held by the inner plate, which opened 0.5 ns
   earlier, so the charge is unaffected. The inner plate follows the drop to
   about 0.05 V above ground, so a larger switch would forward-bias the
   inner switches' junctions at fast_hot.

Boosted node stress at fast_hot
   The boosted gate reaches 1.95 V at fast_hot on a 0.8 V input, and the
   boost capacitor holds at most 1.32 V. A stress run of the sampler alone
   at fast_hot (0.65 V common mode, 0.8 V crest, reltol 1e-4 and a 10 ps
   TMAX, after the bottom-plate hold below) gives the worst voltage across
   any two terminals of each device as follows.

   ====================================  ==========  ==============
   Device                                Worst (V)   Pair
   ====================================  ==========  ==============
   carrier switch                        1.14        gate to source
   bottom plate to input                 1.14        gate to source
   top plate to gate (PMOS)              1.37        gate to source
   charge PMOS                           1.35        gate to drain
   top-gate pull-up and start devices    1.38, 1.40  drain to source
   top-gate hold                         1.37        drain to bulk
   gate cascode                          1.34        gate to drain
   gate pull-down                        1.36        gate to source
   bottom-plate pull-down and hold       1.36, 1.43  gate to drain
   delay inverters of the hold           1.39        drain to source
   boost capacitor                       1.32        top to bottom
   ====================================  ==========  ==============

   The figures above 1.32 V are edge overshoots of the logic nodes that
   last well under a nanosecond. The carrier switch, the bottom-plate
   device and the top-gate hold see 1.95 V from gate to bulk only while
   their channels are on, which shields the oxide, and the gate cascode's
   drain junction sees 1.95 V to the substrate in reverse. No oxide sees
   more than 1.40 V, and no oxide sees the boosted node against ground.

Power-down leakage of the sampler
   In power-down, pdb forces the carrier switches open through their local
   NAND with phi1, and the cascoded pull-down holds each boosted gate at
   ground while the boost capacitor stays charged to VDD. A 2 us run of the
   sampler alone in its power-down state at fast_hot (phi1, phi2 and the
   advanced phases low, rst high) draws 47 nA from VDD and 0.7 nA from the
   references, and 24 nA flows in from the carrier pins. In the leakage
   bench at fast_hot (``make leakage``, commit c92b8ed) the first
   resonator's own devices draw 126 nA with the sampler against 84 nA with
   the transmission gates, so the sampler's share is about 42 nA of the
   macro's 1.60 uA.

DAC refn edge took a third of the window
   The refn pull-ups of 0.15/1.6 um brought the refn plate to 90 % of its
   step 8 to 10 ns after phi2 at slow_cold. Gate slopes set by a resistor
   into the switch gate did not fix it, because the refn NMOS, with its
   source at 0.3 V, turns on at 45 % of VDD at fast_hot and at 80 % at
   slow_cold. With a 10 um rppd into each gate the edges spread from 0.03 to
   3.6 ns at slow_cold. The switch gates are now driven by plain NAND and NOR
   gates, and a poly resistor between each switch and its plate sets the
   edge with the plate's own capacitance. The resistor sizes are parameters
   of the DAC with defaults for the second resonator's 0.125 pF (4.2 kOhm).

Unequal plate time constants let the supply in
   The first cut of the resistor-set DAC put 830 Ohm in series with the
   refp plate (580 Ohm poly and the 250 Ohm PMOS at ss) and 370 Ohm with the
   refn plate (110 Ohm poly and the 260 Ohm NMOS). With the bit held, the
   two sampling capacitors then reach the summing nodes through different
   time constants, so the common-mode supply ripple on the summing nodes
   becomes a differential charge in every phi2. The psrr bench without
   mismatch (``signoff sim signoff/sisbam.toml psrr --corner slow_cold
   --samples 0``, 2026-12-21) located the path as follows.

   ==============================================  ========  ===============
   Circuit at slow_cold                             psrr_db   supply growth
   ==============================================  ========  ===============
   bootstrapped sampler, 580/110 Ohm DAC             39.8     26.4 uV/cycle
   bootstrapped sampler, DAC of the earlier cut      54.3      5.0 uV/cycle
   580/110 Ohm DAC with the resistors shorted        58.2      3.2 uV/cycle
   580/110 Ohm DAC on a clean supply                 39.6     27.1 uV/cycle
   580/570 Ohm DAC (equal series resistance)         63.1      1.8 uV/cycle
   580/700 Ohm DAC with a 16 um refn switch          66.8      1.2 uV/cycle
   ==============================================  ========  ===============

   The DAC's own supply is not the path, because the DAC on a clean supply
   reads the same figure, and the bootstrapped switches are not the path
   either, because they read 54.3 dB with the earlier DAC.

   Equal series resistance at ss did not hold at the other corners, and the
   refn plate, whose NMOS has only 0.2 V of overdrive at ss, then took
   3.93 ns at slow_cold against the 3 ns row. Making the refn side faster
   alone (a 32 um refn switch and 300 Ohm of poly) met the edge rows but
   read 39.6 dB at slow_cold and 35.4 dB at fast_hot. The DAC now has wide
   switches (48 um PMOS, 64 um NMOS, with stronger gate drivers) so that
   equal resistors of 500 Ohm set both edges at every corner. With them the
   same bench reads 57.8, 55.1 and 56.0 dB at typical, slow_cold and
   fast_hot, and the dac bench 1.23 to 2.09 ns at typical, 1.69 to 2.64 ns
   at slow_cold and 1.04 to 1.70 ns at fast_hot (``signoff sim`` of psrr
   with ``--samples 0`` and of dac, commit c92b8ed).

Bootstrap turn-on undershoot
   When phi1 rose, the bottom-plate pull-down opened before the bottom
   plate was tied to the input, so the bottom plate floated while the top
   plate shared its charge with the switch gate, and both plates dropped. A
   stress run of the sampler alone at fast_hot read the bottom plate at
   -0.27 V and the top-gate node at -0.26 V, which put 1.58 V across the
   top-gate pull-up. A 6 um bottom-plate pull-down only brought them to
   -0.19 and -0.18 V, because the pull-down was already off at that moment.
   A second pull-down now holds the bottom plate for two gate delays after
   open falls, until the switch gate has risen and the bottom-plate device
   conducts. The same run then reads -0.08 V on the bottom plate and
   -0.06 V on the top-gate node.

Power-down
----------

The power-down current sat in the sequencer and the phase generator
   The leakage bench (``make leakage``, each cell on its own supply at
   fast_hot) read 1.730 uA for the sum of the cells against 1.725 uA for a
   copy of the whole macro in the same deck, and the powerdown bench read
   1.717 uA. The sequencer drew 432 nA, nearly all in its eight reset
   flip-flops, and the phase generator 638 nA, most of it in the off
   devices of its wide drivers. The sequencer now sits behind a PMOS
   header (40 um, L = 0.3 um) that pd turns off, with an NMOS that clamps
   its rail to vss, so no gate on it sees a floating supply. Always-on
   devices hold clkn, run and ready low, and rstin is held high from run
   while the rail is down. The same bench then reads 18 nA through the
   header and 14 nA in the always-on gates, and the powerdown bench read
   1.336 uA at fast_hot, 0.031 uA at typical and 0.003 uA at slow_cold with
   the op-amp and DAC of that time. The phase generator's drivers were left
   alone, because a header there would leave the switch lines floating and a
   footer or longer devices would slow the edges that set the first
   resonator's settling. With the wider op-amps, the wide DAC switches and
   the bootstrapped sampler, the CI run of commit 059e4be reads 1.597 uA at
   fast_hot (``doc/leakage.rst``).

The sequencer's flip-flops must be reset after their rail is up
   With the header, the sequencer's own pd inverter would release the
   flip-flops' reset as soon as pd fell, while their rail was still
   ramping, and they would start in arbitrary states. The sequencer now
   takes pdseq, the OR of pd and an inverter that senses its rail, so
   its reset is held until the rail has crossed the inverter's threshold.
   In a wake-up run of the whole circuit at typical with a 20 um header
   and 1 pF (pd released in the middle of phi2, as in the carrier bench)
   pdseq fell 0.72 ns after pd,
   every flip-flop read 0 after the release, run rose 1.27 cycles and ready
   26.27 cycles after pd fell.

rstin dipped while the sequencer's rail ramped
   rstin was first the OR of the sequencer's rst and pdseq. In the
   wake-up run at slow_cold pdseq fell 2.7 ns after pd, with the rail at
   about half of vdd, and rst, whose high level is only the rail's,
   crossed below vdd / 2 at the OR gate, so rstin dipped 3.3 ns after pd.
   The phase generator did not release its reset then (rst fell 10.3
   cycles after pd), but a dip in the gap after phi2 would have let the
   resonators leave reset at once. rstin is now the NAND of run and the
   inverse of rst, because run is held low from vss by its flip-flop and
   clamp through the ramp, and it rises only after the rail is up.

The header's rail ramp stopped wake-up runs at slow_cold
   With a 20 um header and 1 pF on the sequencer's rail, the wake-up run
   at slow_cold stopped 0.84 ns after the pd release on a timestep too
   small (6.25e-22 s, node refp named), while the rail ramped from vss
   with the flip-flops in reset. With 4 pF it went through, the rail
   reaching 90 % of vdd 5.1 ns after pd fell, but after the change of
   rstin below the same run stopped 2.8 ns after the release (node refn),
   as pdseq fell with the rail at about half of vdd. Both stops are of the
   kind that the carrier runs met at clock edges. With a 40 um header and
   4 pF the rail reaches 90 % in 2.6 ns at slow_cold, and the first 360 ns
   of the same run went through (60 um went through as well, in 1.7 ns).
   The whole 2.1 us wake-up run at slow_cold with the final netlist then
   read pdseq falling 1.71 ns after pd, every flip-flop at 0 after the
   release, run rising after 1.27 cycles, rstin falling after 10.27
   cycles with no dip before, and ready rising after 26.27 cycles. The
   4 pF (a 52 um square of cap_cmim) also holds the rail at each clock
   edge. The carrier bench has not been run with the header yet,
   and such a stop there would fall within a few ns of the pd release.

The comparator's held bit was balanced in the power-down operating point
   The first powerdown run with the header read 47.9 uA at fast_hot. The
   operating point had landed on the SR latch's balanced state, with bit
   and bitb both at 0.57 V, and about 130 uA flowed through the latch,
   its buffer and the DACs' gates at the start of the run. Strobe is low in
   power-down, so nothing in the comparator sets the latch, and the
   header had only changed the path that gmin stepping took. An NMOS in
   the top level now pulls bit low while pd is high, so bitb and bs are
   set too. The powerdown bench then read 1.32 uA.

Phase generator and supply
--------------------------

A pass-gate delay stage made the phase edges follow vdd
   The phase edges were timed from the clk edge at each corner with vdd
   on the phase generator and the pin gate stepped by 10 mV, comparing the
   same storage phases four cycles apart. At slow_cold phi1 fell 62 ps
   earlier for each 10 mV, phi2 55 ps, the storage phases 62 ps and
   phi2 rose 112 ps earlier, so the phi2 transfer window grew by 86 ps.
   phi1a and phi2a, which pass no pass gate, moved 35 and 26 ps. Each
   delay chain held a minimum-length transmission gate, which has almost
   no overdrive at mid-supply at ss, so its delay followed vdd more than
   any inverter's. The pass gates are removed and the late inverters are
   driven directly, which also moves each phase edge about 0.5 ns closer
   to its clk edge. At slow_cold phi1 then moves 51 ps, phi2 39 ps, the
   storage phases 47 ps and the window 66 ps for each 10 mV.
   With no mismatch the psrr bench at slow_cold read 43.1 dB, against
   40.8 dB for the previous phase generator in a run on the same day
   (``signoff sim`` of the psrr bench with ``--samples 0``). The phases
   bench then read an advance of 0.46, 0.60 and 0.38 ns and a non-overlap
   of 1.21, 1.62 and 1.02 ns at typical, slow_cold and fast_hot (0.72,
   1.08 and 0.53 ns and 1.35, 1.86 and 1.13 ns before), with the storage
   phases in order at every corner. The advance at fast_hot is now the
   smallest margin of the phase generator. phi1a and phi2a still move 38
   and 26 ps for each 10 mV at slow_cold, through the pin gate, the
   request and hold-off gates and their drivers.

   Edge moves in ps for each 10 mV of vdd, before and after the pass
   gates were removed (negative is earlier). The window is phi2a falling
   less phi2 rising. The runs step vdd of the phase generator and the pin
   gate by 10 mV in the middle of cycle 8 of the phases bench's circuit
   and compare cycles 10 and 11 with cycles 6 and 7, with the clock at
   its nominal level.

   ==============  ===============  ===============  ===============
   Edge            typical          slow_cold        fast_hot
   ==============  ===============  ===============  ===============
   phi1a falling   -16.3 / -17.2    -35.3 / -38.5    -9.0 / -9.0
   phi1 falling    -28.1 / -23.5    -62.4 / -51.1    -15.0 / -12.6
   phi2a falling   -12.3 / -12.0    -25.6 / -25.5    -6.9 / -6.5
   phi2 falling    -25.2 / -18.9    -54.9 / -39.0    -13.4 / -10.5
   storage falls   -28.6 / -22.6    -62.2 / -46.9    -15.1 / -12.5
   phi2 rising     -51.1 / -43.6    -111.6 / -92.0   -28.2 / -24.5
   window          38.7 / 31.7      86.0 / 66.5      21.3 / 18.0
   ==============  ===============  ===============  ===============

Stability decks on the split resonators
---------------------------------------

The common-mode probe opened a net that no longer existed
   After the split, the first stability runs on the parents (signoff sim of
   stability1 and stability2 at typical, 2026-12-21) stopped with 'argument
   out of range for divide' in the common-mode loop. The deck still read the
   CMFB node as ``xdut.xopamp.cmfb``, but a port of a subcircuit takes the
   caller's net name in ngspice, so once cmfb became a port of the op-amp
   that path named a new, unconnected node and the probe drove nothing. The
   decks now read the parent's net, ``xdut.cmfb``, and read the op-amp's
   inner nets only where they are not ports.

Stability loops broken by altered devices inside the op-amp
   The stability decks rebuilt the op-amp's input pair and output sources
   outside the op-amp, so that the Tian probes could stand at the copies'
   gates, and scaled the inner devices to 1e-4 of their size with
   ``alter @n.xdut.xopamp...``. Neither signoff's path rewriting nor an
   extracted netlist keeps a device path, so these decks would stop on a
   drawn op-amp (RV13). Each deck now writes its own copy of the resonator's
   parent, ``stability_res1`` or ``stability_res2``, from
   ``spice/sisbam_res1.spice`` or ``spice/sisbam_res2.spice``. The copy places
   the listed sisbam_opamp and the resonator's network directly, and it brings
   the network's summing nodes, the op-amp's inputs and the op-amp's cmgate
   port out as ports. The op-amp's cmfb stays on the network side. At the
   deck's top level the differential probe stands between sumn and sump and
   the op-amp's inp and inn, and the common-mode probe stands between cmfb and
   cmgate. The load of the first resonator in stability1 is still the real
   parent sisbam_res2. The generator stops if a parent no longer joins the
   op-amp's inp to sumn, inn to sump and both cmfb and cmgate to cmfb,
   because the probes would then open the wrong nets.

   No deck alters a device now. The decks read the copy's ports, the
   network's own plates through the copy (``xdut.xnetwork.top_b1``) and the
   op-amp's own nets firstp, firstn, firstcm, tail, cmref, bottomp and
   bottomn (``xdut.xopamp.tail``). In the run folder of stability2 at typical,
   ``cells.spice`` defines sisbam_opamp as a cell of its own.

   The figures before and after, from ``signoff sim`` of each deck at each
   corner on 2026-12-21, with the deck of commit a9dc863 (before) and that of
   commit ddde268 (after) on the same cells:

   ===========================  ===============  ===============  ===============
   Figure, before / after       typical          slow_cold        fast_hot
   ===========================  ===============  ===============  ===============
   stability1 pm_deg            78.652 / 78.647  74.813 / 74.808  74.578 / 74.573
   stability1 cm_pm_deg         106.93 / 106.93  100.80 / 100.79  112.61 / 112.61
   stability1 op_error_mv       0.407 / 0.408    0.104 / 0.105    5.407 / 5.407
   stability1 gain_db           51.12 / 51.40    52.05 / 52.38    48.12 / 48.32
   stability2 pm_deg            89.385 / 89.380  85.442 / 85.453  87.066 / 87.060
   stability2 cm_pm_deg         111.39 / 111.39  105.57 / 105.56  117.22 / 117.22
   stability2 op_error_mv       0.403 / 0.404    0.104 / 0.105    2.152 / 2.153
   stability2 gain_db           51.40 / 51.46    52.40 / 52.47    48.27 / 48.30
   ===========================  ===============  ===============  ===============

   The margins move by at most 0.011 degrees and op_error_mv by at most
   1.3 uV, and the figures at typical agree with the CI run of commit 579fbcd
   (78.7 and 89.4 deg, 106.9 and 111.4 deg, 0.41 and 0.40 mV). The gain at
   100 kHz, which no row reads, rose by 0.19 to 0.32 dB in stability1 and by
   0.03 to 0.07 dB in stability2. Its cause was not traced.

Stale figures in the stability printout
   ngspice keeps a vector's old value when a meas finds nothing or a let
   cannot be formed, and a let of an empty string fails. With the common-mode
   crossing of phi1 missing, the old decks therefore printed an empty
   cm_pm_phi1_deg and cm_pm_deg equal to the differential margin (RV11). Every
   meas, and every let that rests on one, is now preceded by a let of the
   same name to a failing value in the same plot, because a vector made in an
   earlier plot is not found after the next analysis. The failing values
   are:

   ===============================================  ==============
   Figure                                           Failing value
   ===============================================  ==============
   margins (pm, cm_pm) and crossings (ugf, cm_ugf)  0
   phase at the crossing                            -180 deg
   op_error, out_error, control_error, plate error  1000 mV
   a node read from the transient                   -1 V
   the supply read from the transient               0 V
   ===============================================  ==============

   The two phases are combined with max() and min() of their printed
   strings, and the operating-point and control checks start from unitvec, so
   an entry that cannot be formed reads 1 V. The control check also compares
   v(vdd) with the supply that was read, because a supply read of 0 V would
   set every high control line to 0 V and pass the others.

   ``tests/test_stability_decks.py`` replays each deck's control section in
   Python, with every analysis in a plot of its own, and shows that a removed
   or failed measurement prints the figures that rest on it as failing. On the
   deck of commit a9dc863 the same replay, with the common-mode phase of phi1
   removed, prints the differential margin as cm_pm_deg, the failing case of
   RV11. A short ngspice run of an RC stand-in checks the two rules of ngspice
   that the replay relies on. With the common-mode crossing of phi1 made
   unreachable by hand (its meas asked for a loop gain of 1e9), stability1 at
   typical printed cm_pm_phi1_deg = 0 and cm_pm_deg = 0 beside pm_deg =
   78.647, and signoff refused the run because other figures rest on the
   failed measure (``signoff sim``, 2026-12-21, deck of commit 32e917d).

CMFB plates at the end of phi1
   Both decks print cmfb_plate_error_mv, with no row. It is the largest
   distance of the CMFB charge capacitors' bottom plates (bottomp, bottomn)
   from cmref at 29.5 ns into each of the three cycles after reset in the
   switching transient. The runs of commit ddde268 read:

   ==========  =======  =========  ========
   Deck        typical  slow_cold  fast_hot
   ==========  =======  =========  ========
   stability1  0.024    57.4       0.008
   stability2  0.008    57.1       0.002
   ==========  =======  =========  ========

   At slow_cold bottomp ends phi1 54 to 57 mV above cmref and bottomn 29 to
   35 mV below it in both decks, which is the slow settling of the CMFB
   switches of RV10. The finding res1_common_mode in ``signoff/pending``
   quotes 60 and 31 mV for the two plates from the CI run of commit dba99f5.

Settling deck of the sizing script lost its includes
   Since the split, the stability decks include ``spice/sisbam_res1.spice``
   and ``spice/sisbam_res2.spice`` by relative paths, and the settling deck
   is cut from stability1's deck. The sizing script runs it in a folder of
   its own, where ngspice cannot find such a file and stops with a fatal
   error (checked on a stand-in deck, not on the settling run itself). The
   settling deck now drops the deck's includes, because the sizing script
   includes every cell and both parents by their full paths.
   ``python3 -m sisbam.sizing --transient`` then ran at every corner
   (2026-12-21, commit eede45a) and read a settling difference of +5.6,
   +22.4 and -1.2 % at typical, slow_cold and fast_hot, against +5.5, +22.4
   and -1.4 % in the note on the two-pole model. The slow_cold figure is
   still the pending opamp_settling_agreement.

Deck rules
   ``tests/test_deck_rules.py`` reads every deck in ``benches/``, the
   generator's stability decks and the settling deck. It fails with the deck
   and line of every ``@`` device path, every altermod, every node path
   through xsampler, xboost_* or xdac*, and every path through a device
   instance of the design's netlists. Every committed deck passes.

First resonator replay
----------------------

The carrier run reads the first resonator at one carrier phase and from one
start of the loop, while the ideal loop moves its peak by about 10 % of the
room with either. The replay bench (``benches/replay.sp``) therefore drives
the first resonator, with its real load, by the carrier and bits of the ideal
loop at the phase and start state that swing it furthest. You regenerate the
deck with ``make replay-search``, which prints the search below.

Search
   Because the first resonator leaves reset at zero, its state follows from
   the carrier and the bits alone, and only the second resonator's and the
   comparator's start can be chosen. The search runs the phase table of
   ``sisbam/loop.py`` for 76 cycles from the release, the replay's length, on
   the -6 dBFS carrier at exactly 4 MHz. It steps the carrier phase at the
   first sample by 0.5 deg over a whole period (720 phases) and tries 32 start
   states at each. Four leave the second resonator at zero with each pair of
   first decisions, because a comparator on a zero input can decide either
   way. The other 28 start the second resonator within 0.05 FS (30 mV
   differential) of zero, drawn with seed 12, to cover the op-amp's offset
   and the reset switches' charge. Reset shorts the second resonator's
   outputs, so it cannot leave reset further out.

   The search at commit 6546c24 gave these peaks, as shares of the room at
   1.08 V (0.33 V on each side).

   ==========================================  ==============  ===================================
   Case                                        Room            Where
   ==========================================  ==============  ===================================
   Worst over 76 cycles (0.6818 FS)            62.0 %          191.0 deg, start state 19, cycle 66
   Worst at each phase, over the phases        49.8 to 62.0 %
   Zero start, comparator's first decisions    60.1 %          284.0 deg
   Worst case run for 4096 cycles              62.0 %
   Second resonator within 0.3 FS (0.7506 FS)  68.2 %          0.0 deg, start state 15, cycle 2
   SNDR tone, 76 cycles                        62.4 %          252.5 deg
   SNDR tone, 65536 cycles from reset          61.6 %
   ==========================================  ==============  ===================================

   The worst case holds a second resonator start of +0.0293 and +0.0162 FS.
   The wider start range of the scaling run (0.3 FS) peaks within the first
   three cycles, from a second-resonator state that reset cannot leave, and
   is not replayed by the bench.

Deck
   Reset lasts 8 cycles and the run 84 cycles in all. Each carrier sample is
   held flat through its phi1 and moved in 4 ns in the middle of the phi2
   before, through the 1 kOhm source on each side. Because the bits replay
   open loop, a carrier sampled a degree away from the search's phase would
   leave an error at fs/4 that the resonator integrates from cycle to cycle,
   and the sampling instant moves with the corner. The bits change 0.2 ns after the
   middle of the falling clk edge and pass two kit inverters. The second
   resonator's network loads o1p and o1n with its summing nodes held on
   VREFN and its outputs on VCMO (an ideal op-amp), beside the top level's
   15 fF wire estimate on each output. The deck carries the ideal first
   resonator's sequence in its comments.

Post script
   ``sisbam/replay_post.py`` prints res1_swing_pct and res1_peak_pct with the
   carrier bench's definitions from the release on, and res1_drift_pct, the
   largest distance of the output at the end of each phi2 from the ideal
   sequence, in % of the room. The drift shows that the run follows the
   replayed loop.

Results
   ``signoff sim`` of the replay bench at commit 6546c24 (2026-12-21) read the
   following. The rows replay_swing and replay_peak hold the two figures at
   70 % and 100 %.

   ==========  ==============  =============  ==============  ==============
   Corner      res1_swing_pct  res1_peak_pct  res1_drift_pct  Analysis time
   ==========  ==============  =============  ==============  ==============
   typical     45.18           58.40          0.67            411 s
   slow_cold   63.22           74.11          0.73            411 s
   fast_hot    46.76           64.36          0.71            352 s
   ==========  ==============  =============  ==============  ==============

   At slow_cold the differential peak alone is 61.3 % of the room, and the
   output common mode adds the rest. At the ends of phi2 it lies 55 mV above
   VCMO in the first cycle after the release and between 27 mV below and
   23 mV above it from cycle 8 on (``res1_common_mode`` in
   ``signoff/pending``). The replay reads 2.0 % above the carrier run's
   61.2 % at slow_cold (CI of commit 059e4be) and leaves 6.8 % to the 70 %
   limit.

   A replay of the 0.3 FS start (0.0 deg, start state 15) at slow_cold, run
   outside the sign-off configuration on the same day, read 72.7 % and a
   waveform peak of 88.3 %, with a drift of 0.64 %. Its worst sample is the
   end of phi1 in the fourth cycle after the release (68.0 % differential
   and 16 mV of common mode), and from cycle 8 on it reads 50.3 %. That start
   needs the second resonator 0.25 FS away from zero at the release.

Op-amp common-mode feedback
---------------------------

The CMFB switches starved at the slow corner
   The CMFB transmission gates were 0.5/0.13 um NMOS and 1/0.13 um PMOS.
   At ss, 1.08 V and -40 C a gate of minimum length has almost no
   overdrive at mid-supply, and a DC sweep reads up to 307 kOhm over 0.45
   to 0.65 V. The 0.15 pF charge capacitors then do not settle within a
   phase, and the first resonator's output common mode follows the
   signal. The minimum length also raises the threshold, so a longer
   device is the better trade. Every CMFB transmission gate is now
   4/0.3 um NMOS and 8/0.3 um PMOS, which reads 3.8 kOhm at worst at
   slow_cold, against the 5 kOhm that the switches are sized for.

   Largest resistance in kOhm of a transmission gate over 0.45 to
   0.65 V, fully on (DC sweeps of 2026-12-21):

   =======================  ===========  ==========  ========
   NMOS and PMOS (W/L, um)  slow_cold    slow_hot    typical
   =======================  ===========  ==========  ========
   0.5/0.13 and 1/0.13      307          30.4        11.0
   2/0.13 and 6/0.13        40.2         4.9         1.9
   4/0.13 and 12/0.13       15.7         2.2         0.88
   2/0.25 and 6/0.25        7.8          3.4         1.75
   4/0.25 and 12/0.25       3.4          1.6         0.83
   3/0.3 and 9/0.3          4.2          2.3         1.19
   4/0.3 and 8/0.3          3.8          2.2         1.04
   2/0.5 and 6/0.5          6.3          4.5         2.34
   4/0.5 and 12/0.5         2.9          2.2         1.12
   =======================  ===========  ==========  ========

   The 4/0.3 and 8/0.3 um gate holds 3.6 um2 of channel, less than half
   the 8 um2 of the 4/0.5 and 12/0.5 um gate, for 1 kOhm more.

The wider switches moved the common mode with their channel charge
   With the new gates and no other change, the cmfb_probe bench read the
   output common mode up to 27.4 mV from (VREFP + VREFN)/2 at fast_hot and
   10.2 mV at slow_cold (runs of 2026-12-21). At fast_hot the CMFB node
   sits at 0.83 V, where the PMOS holds most of the channel charge, and
   the charge that the phi2 gates leave on the CMFB node at the end of
   phi2 moved the common mode by about 30 mV for the whole of phi1, while
   it was within 3 mV at the end of phi2. A half-size dummy of each gate
   now sits on the CMFB node, clocked by the opposite phase, and takes that
   charge back. The probe then read 3.1 mV at fast_hot and 6.5 mV at
   slow_cold with 0.15 pF sense and charge capacitors, so they were not
   enlarged. The reference switches follow the gates' devices (8/0.3 um
   PMOS onto VREFP, 4/0.3 um NMOS onto VREFN), so their charge on the two
   top plates partly cancels in common mode.

A tie held through reset left the outputs at the replica's level
   The tie from the CMFB node to the replica conducted in both
   non-overlap gaps and left a static offset of about 15 mV. Gated by rst
   alone, it held the CMFB node at cmref through the whole reset, where
   the phases already run. cmref is the source gate for an output at
   cmref, not at VCMO (the charge capacitors add that shift), so in reset
   the probe's outputs sat 65 mV low at slow_cold and 180 mV high at
   fast_hot and took about 12 cycles after the release to settle. In the
   resonator, that error would also be stored on the storage capacitors
   in reset. The tie is now an NMOS on rst in series with the earlier
   pair on phi1b and phi2b. It conducts while the phases are stopped, as
   before, and in the non-overlap gaps of reset, and never after reset.
   In the probe the common mode is then within 10 mV of its final value
   at the release and settled within 4 cycles.

Common-mode probe
   The cmfb_probe bench (``signoff sim signoff/outside.toml cmfb_probe
   --corner ...``) holds two copies of the op-amp, each with 1 pF of
   cap_cmim in and 4 pF of feedback a side and 0.25 pF of load, and the
   phase generator with its loads. The phases run 8 cycles in reset, and 49
   cycles follow it. One copy has no signal, the other a 4 MHz drive that swings
   each output by 0.27 V. The bench prints the largest distance of each
   output common mode from (VREFP + VREFN)/2 at the ends of phi1 and phi2
   over the last 8 cycles, and the largest resistance of a copy of the CMFB
   gate (its size is checked against the op-amp's) over 0.45 to 0.65 V.
   The crossing corners were run with a configuration that includes
   ``signoff/crossings.toml`` and adds the same bench entry.

The probe on ideal phases missed most of the carrier's offset
   The first version of the probe drove the op-amps with ideal 200 ps
   pulses. On commit bc6b2e7 it read 2.3 mV at typical and 6.5 mV at
   slow_cold, while the carrier runs of the same commit read 17.6 and
   17.7 mV (below). Driven by the phase generator, the probe read 15.5 mV
   at typical, -15.5 mV at the end of phi1 and -9.1 mV at the end of phi2,
   close to the carrier's -17.1 and -9.8 mV. The phases' 20 to 80 % edges
   take 0.2 to 0.26 ns, phi2b rises 27 ps before phi2 falls, the
   non-overlap is 1.24 ns and the levels reach the rails, and none of this
   explains the 11 mV by itself, so the cause is not found yet. The probe
   now uses the phase generator.

   Common-mode error in mV (larger of no signal and swing) and gate
   resistance in kOhm, runs of 2026-12-21. Before is commit 55aba90's
   op-amp on ideal phases. After is commit bc6b2e7's op-amp on ideal
   phases and on the phase generator.

   ==============  ===========  ===========  ===============  ===========
   Corner          Before       After        After, phases    Resistance
   ==============  ===========  ===========  ===============  ===========
   typical         0.8          2.3          15.5             1.04
   slow_cold       24.9         6.5          13.1             3.83
   fast_hot        10.7         4.0          20.3             0.62
   slow_hot        11.5         9.2          17.9             2.17
   fast_cold_low                5.6          21.7             1.26
   fast_hot_low    11.5         9.9          25.5             1.09
   slow_cold_bcs                7.1          15.0             3.82
   fast_hot_wcs                 5.1          15.1             0.62
   ==============  ===========  ===========  ===============  ===========

   The gate resistance before was 307, 11.0 and 3.5 kOhm at slow_cold,
   typical and fast_hot. fast_cold_low, slow_cold_bcs and fast_hot_wcs
   were not run before the change. On the phase generator the probe reads
   more than 20 mV at fast_cold_low and fast_hot_low, both fast devices at
   1.08 V, and 20.3 mV at fast_hot, where the carrier run reads 18.1 mV.
   The carrier bench is not run at the crossings. At slow_cold_bcs the
   probe's DC sweep of the gate copy found no operating point of the
   phase generator, so the copy is now swept by a slow ramp in the
   transient. That run gave the slow_cold_bcs figures (3.82 kOhm, against
   3.83 kOhm from the DC sweep at slow_cold), and the other runs on the
   phase generator used the DC sweep.

   ``make cmfb-probe`` on commit e35464f (2026-12-21, the
   probe on the phase generator, with the slow ramp at every corner)
   gave the same figures within 0.1 mV and 0.02 kOhm at all eight corners.

Resonator benches after the CMFB change
   Runs of 2026-12-21 on commit bc6b2e7 (``signoff sim`` at each corner
   named) read the figures below, every row met. The psrr runs have no
   mismatch (``--samples 0``), so they are not the supply_rejection row.

   ==========================  ===============  ===============
   Figure                      typical          slow_cold
   ==========================  ===============  ===============
   stability1 pm_deg           78.5             74.2
   stability1 cm_pm_deg        111.1            107.2
   stability1 op_error_mv      0.40             0.10
   stability2 pm_deg           89.3             85.1
   stability2 cm_pm_deg        115.9            111.8
   stability2 op_error_mv      0.39             0.10
   sampler hd3_dbc             -113.2           -107.8
   psrr psrr_db, no mismatch   63.1             55.5
   ==========================  ===============  ===============

   The powerdown bench read 1.60 uA at fast_hot, as before.

Carrier runs after the CMFB change
   The carrier runs of commit bc6b2e7 (``signoff sim`` of the carrier
   bench, 2026-12-21) read res1_cm_error_mv = 17.6 at typical, 17.7 at
   slow_cold and 18.1 at fast_hot, against 20 mV. At slow_cold the first
   resonator's output common mode lies between -17.7 and -10.4 mV from
   (VREFP + VREFN)/2 at the phase ends after ready (0.574 to 0.629 V at the
   end of phi2 before the change), -16.7 mV on average at the end of phi1
   and -11.6 mV at the end of phi2. At fast_hot it lies between -18.1 and
   -6.1 mV (-17.6 and -6.6 mV on average). The spread that followed the
   signal is gone, and what is left is an offset that the probe only shows
   on the phase generator's phases (above), so the margin is about 2 mV.
   Every other row of the carrier bench is met at typical and slow_cold,
   with first_resonator_swing at 45.4 and 62.0 % and
   first_resonator_headroom at 55.3 and 71.1 %. At fast_hot the swing and
   headroom read 45.2 and 57.1 %, and power_mw reads 4.74, which the
   active_power row judges at typical only.

The psrr bench read high against its reference at typical after the CMFB change
   ``make psrr-reference`` on the new CMFB (2026-12-21, no mismatch) reads
   60.75 dB at typical and 55.6 dB at slow_cold at the bench's tone phase,
   and 60.3 and 55.5 dB at the worst phases. The psrr bench on the same
   circuit reads 63.1 and 55.5 dB, so it agrees within 0.1 dB at slow_cold,
   the corner that sets the row, and reads 2.4 dB high at typical, where the
   figure has 25 dB of margin. Before the change it read 1.8 and 2.9 dB low.
   The bench's figure at typical is therefore not within the 1 dB aimed at,
   and psrr_agreement stays in ``signoff/pending``.

The worst psrr sample at typical fell with the new CMFB
   In the CI run of commit a4d3b11 the worst of 20 mismatch samples reads
   43.5 dB at typical (sample 14), 47.6 dB at slow_cold and 44.0 dB at
   fast_hot, against 51.5, 45.6 and 45.1 dB in that of commit 059e4be
   before the CMFB change. Sample 14 at typical is not a lower bound (its
   supply growth is 18.2 uV a cycle against a fit error of 4.2 uV). The
   cause of the fall at typical is not traced; the row keeps 8.5 dB of
   margin.

The replay's swing grew by the common-mode offset
   The replay bench read 63.2 % at slow_cold on the op-amp before the CMFB
   change (signoff sim, commit 6546c24) and 67.2 % in the CI run of commit
   a4d3b11, with the peak at 76.5 %. The common mode's offset of 10 to
   18 mV below the midpoint (``cmfb_phase_offset`` in ``signoff/pending``)
   takes that much of the room on the low side, so the row keeps 2.8 % of
   margin at slow_cold.

Op-amp layout
-------------

The notes below come from the DRC and LVS checks of ``layout/sisbam_opamp.py``
(``signoff run`` on a scratch analog configuration, 2026-12-22, before commit
9246850, which passes both).

The MIM top plate has no fixed offset
   The cmim PCell draws its TopMetal1 plate 0.04 um outside the MIM at
   10 um, flush with it at 6.3 um and 0.21 um inside it at 23.1 um. A
   top-plate tab that started 0.1 um inside the expected edge therefore
   left a 0.15 um notch beside each Miller capacitor (TM1.b, 1.64 um).
   Every tab now overlaps its plate by 1 um.

Overlapping tap PCells make contact bars
   The ptap1 row above the power-down feet and the ptap1 column beside the
   loads overlapped, and their contact arrays merged into bars that broke
   CntB.a, CntB.b, CntB.b2 and M1.c1. The row now stops 0.5 um short of the
   column, and Metal1 joins the two.

The pSD of the sources and the replica diode left a notch
   Each PMOS PCell draws pSD 0.18 um beyond its active area, so the output
   sources and the replica diode beside them left 0.25 um of gap (pSD.b,
   0.31 um). The gap is filled with pSD.

Stacked switch rows shorted their leads
   With the PMOS switch row drawn above the NMOS row and both reaching the
   shared Metal2 tracks between them, the vertical Metal1 leads of the two
   rows crossed. LVS found outp shorted to outn, cmfb and refp, and phi1b
   to phi2. No shift of the PMOS row, in 0.05 um steps up to 3 um, kept
   every lead clear, so the PMOS row is placed beside the NMOS row. This
   costs about 11 um of cell width.

The pair's dummies are tied to its tail node
   The input pair sits in a well of its own on the tail node, which is one
   source-gate voltage above the input common mode and below vdd. A dummy
   with its source and drain on vdd would forward-bias those junctions into
   the well, so each dummy has its gate, source and drain on the tail node.
   LVS drops it as a shorted device.

Sampler layout
--------------

An n-tap left a sliver of buried layer
   The first DRC of ``layout/sisbam_sampler.py`` (``signoff run`` on a
   configuration of the sampler alone, 2026-12-22) failed NBL.a at every
   n-tap of the PMOS rows. The rule deck generates an nBuLay from every NWell
   wider than 3 um and merges it with the nBuLay that the ntap1 PCell draws.
   A 1 x 1 um tap at the foot of a 4 um well left 0.93 um of its own nBuLay
   below the generated one. Each n-tap is now drawn 1 um wide and 4 um tall,
   as tall as the fingers beside it, so that the two merge into one shape.

The two plates coupled in the array's centre gap
   In the first drawn sampler (commit 0d3603b) the Metal4 lines of platep
   and platen ran side by side down the sampling array's centre gap, and
   their tracks lay next to each other above it. Magic put 26.8 fF between
   the plates. With the extracted sampler in the dac bench at typical
   (``signoff sim`` with the sampler's layout added to the configuration,
   2026-12-22), the falling plate kicked the rising one, and the rising
   plates reached 90 % of their step 1.79 and 1.78 ns after phi2, against
   1.70 and 1.69 ns once the coupling was removed. The lines and tracks now run in
   the order platep, innerp, innern, platen, so each plate lies beside the
   inner plate of its own side, and 8.6 fF is left between the plates. The
   top pins keep their places.

Network layout
--------------

Via pads stepped out of the trunks
   The first DRC of the network (2026-12-22) failed M3.b where an array
   track's via and a switch row's via landed close together on one Metal3
   trunk. The 0.38 um wires left a 5 nm step at each 0.39 um pad, and two
   steps facing each other formed a notch. Every wire is now as wide as the
   pads.

Storage plates coupled across the pair
   In the first extraction of ``layout/sisbam_res1_network.py`` (``signoff
   run`` with drc, lvs and pex on the network without its sampler,
   2026-12-22), each row's channel held its five Metal4 tracks side by side
   over the array's width (vss, top_a1, top_a2, bottom_a1, bottom_a2).
   bottom_a1 coupled 80 fF into top_a2 and only 4 fF into top_a1, and top_a1
   and top_a2 coupled 111 fF into each other. A charge on a storage plate's
   top that follows another capacitor's bottom plate scales -y[k-2], so the
   channel now takes the a1 and b1 plates from the row above and the a2 and
   b2 plates from the row below, with vss between them. Every top plate's
   track lies beside its own bottom plate's and vss only. The cross coupling
   from a bottom plate into another top plate fell to 3.4 fF or less, and
   a top plate couples 130 to 137 fF into its own bottom plate.

Top-row dummies met the units below
   The same change first failed M5.b at the top row, where the dummies'
   Metal5 strips reached down to the vss track past the strips that the
   row below brings up. The top row's dummies now take their own channel
   above the array.

Summing nodes unequal once the sampler was placed
   With the sampler above the array (``signoff run`` of the network with the
   sampler, 2026-12-22), sumn carried 218 fF of wiring against 153 fF on
   sump, 74 fF of it to refn, because the wires from the sampler's summing
   pins down to the switch rows ran beside the refn port for about 250 um.
   Both now run over their own switch-row tracks between vss shields, and
   their rows above the sampler lie on either side of the vss row. With the
   op-amp's pins read from its layout (same check, 2026-12-22), sump and
   sumn carry 142.8 and 143.5 fF.

Summing-node balance of the first network
-----------------------------------------

The psrr bench fell from 63.1 dB on the schematic to 39.5 dB once both cells
of the first resonator were simulated extracted (typical, no mismatch,
commit 6fe8eee, 2026-12-22). A supply tone reaches the summing nodes through
any capacitance that sump and sumn do not share equally, and the storage
phases, the sampler's clocks, rst, rstb and pbias all sit on or swing to
vdd. ``python3 -m sisbam.wiring build/layout/sisbam_res1_network.extracted.spice
sump sumn`` prints each summing node's total, and the per-net figures below
are the sums of the extracted capacitors between each net and sump or sumn.

Supply and clock lines beside one summing node
   In the extraction of commit 6fe8eee the rst row above the sampler lay
   beside sump and the vdd row beside sumn for about 120 um, pair A's phase
   tracks ran beside sump and pair B's beside sumn in the switch columns, the
   sumn row of the channel lay next to the storage phases' transmission-gate
   rows, and in the sampler's top channel the phi2a track lay along sump and
   the rstb track along sumn. Every summing bus now has vss on its outer
   side:

   - In each switch column the gate tracks lie together on the left, and the
     two signal tracks lie between vss tracks with the plate vias between
     them. The first column's tracks run straight up to the sampler.
   - sump, sumn, outp and outn leave the channel on Metal4 buses of their own
     with vss between them, and reach the op-amp's pins on Metal2 columns
     with vss between them. Each column runs as far below its bus as its
     partner's, so that both carry the same length.
   - Above the sampler sump and sumn lie between three vss rows, a gap away
     from refn, rstb, rst and vdd.
   - The sampler's inner switches are mirrored about their tap, and sump and
     sumn share the top channel's highest track between two vss tracks, with
     their pins over their own switches and the clock pins moved clear of
     them.
   - A vss strip on Metal1 runs between the summing-node switches and the
     output switches, because the outer drain strips of the second column
     faced outp in the a1 and b1 rows and outn in the a2 and b2 rows.

   =====================  ==============  ==============
   Net                    6fe8eee (fF)    13e99b5 (fF)
   =====================  ==============  ==============
   vdd                    1.67 / 14.03    0.07 / 0.06
   rst                    15.42 / 0.71    0.39 / 0.39
   rstb                   0.24 / 1.02     0.40 / 0.23
   sad                    4.20 / 0.43     0.56 / 0.41
   sac                    2.79 / 0.62     0.39 / 0.54
   sbc                    0.66 / 4.33     0.48 / 0.57
   sbd                    0.87 / 5.35     0.60 / 0.50
   sbd_tgn                0.06 / 0.53     0.03 / 0.03
   sbdb_tgp               0.06 / 0.69     0.03 / 0.03
   phi2a                  2.57 / 1.21     1.49 / 1.50
   phi1                   0.16 / 0.02     0.14 / 0.28
   phi2                   0.17 / 0.01     0.11 / 0.06
   outp                   0.21 / 1.56     0.19 / 0.26
   outn                   0.76 / 0.54     0.24 / 0.20
   refn                   3.42 / 3.30     2.87 / 2.87
   vss                    73.8 / 73.2     199.51 / 199.48
   =====================  ==============  ==============

   Each entry gives the coupling to sump, then to sumn. Every net other than
   the two transfer nodes (6.97 fF each, to its own side only) now differs by
   at most 0.17 fF. The shields raise each summing node's wiring from 143 fF
   to 236 fF, and the input gain of the psrr bench stays at 0.1268.
   Between outp and outn every supply and clock line now differs by at most
   0.24 fF, against 4.5 fF (sbc_tgn) before, and vss by 0.44 fF.

Output shorts with unequal junctions
   The reset row's output shorts were single devices of two and four
   fingers, whose outer strips gave outp 1.8 um2 more junction to vdd and
   1.2 um2 more to vss than outn. Each is now drawn as two halves with their
   terminals swapped (commit 87b2c4e), and outp and outn carry the same
   junction area. With the op-amp from its schematic, making the two
   junctions equal by hand in the extracted netlist moved the psrr figure by
   less than 0.1 dB (typical, no mismatch, 2026-12-22).

Inner plates with unequal wiring
   With the summing nodes balanced, the sampler's inner plates still carried
   unequal loads, because the P half's switches lie further from the
   sampling array than the N half's, so the innerp track ran 17 um further
   beside platep. innerp and its transfer node carried 71.6 fF against 68.3
   fF on the N side. The inner plates float into the summing nodes in phi2,
   and the summing nodes' common mode carries part of the supply tone, so a
   difference in their load turns it into a differential charge. With the
   op-amp from its schematic, adding the missing 2.9 fF from innern to vss
   in the extracted netlist of commit 87b2c4e raised the psrr figure from
   49.6 to 53.4 dB (typical, no mismatch, 2026-12-22). The two inner-plate
   tracks now run over the same span (commit 13e99b5), and the two sides
   carry 73.6 and 74.0 fF.

Supply rejection on the way
   The psrr bench at typical with no mismatch gave these figures, with both
   cells drawn unless the row says otherwise (2026-12-22).

   ==========  ==================================================  ========  ==========
   Commit      Change                                              psrr      Input gain
   ==========  ==================================================  ========  ==========
   6fe8eee     drawn cells before this work                        39.5 dB
   d181a6c     network's summing buses shielded                    48.4 dB   0.1265
   b33a32c     sampler's summing track shielded                    49.7 dB   0.1265
   80d9254     equal column lengths, Metal1 vss strip              49.4 dB   0.1264
   13e99b5     equal inner-plate tracks                            50.8 dB   0.1268
   13e99b5     the same, op-amp from its schematic                 54.4 dB   0.1285
   b33a32c     network from its schematic, op-amp drawn            54.4 dB   0.1303
   ==========  ==================================================  ========  ==========

   The specification's limit is 35 dB for the worst of 20 mismatch samples.
   The nominal figure stays below 55 dB. Either drawn cell alone gives about
   54.4 dB, and the op-amp's drawn input pair still couples 2.0 fF from inp
   to pbias against 0.1 fF from inn, which lies outside the network.

Op-amp wiring balance
---------------------

Supply coupled into one half of the op-amp
   With every bench on the extracted cells, the psrr bench without mismatch
   read 39.5 dB at typical on commit 6fe8eee (``signoff sim
   signoff/sisbam.toml psrr --corner typical --samples 0``, 2026-12-22).
   With both cells from their schematics (``--schematic``) the same bench
   reads 58.2 dB on commit a503efa, whose schematics are those of 6fe8eee.
   In the op-amp's extracted netlist the two halves met the nets that follow
   the supply unequally. pbias, a PMOS gate bias, ran on Metal2 from the
   left edge to the right tail on the p side of the axis only, 0.5 um from
   inp's lead and 0.3 um from firstp's drain bus. On the outputs, the idle
   chain's idlerst track lay beside the p half's output track, cmref ran on
   Metal4 beside the p half's output trunk only, and pdb crossed the cell on
   Metal4 along the top edge, just past the p half's Miller plate. The input
   pair adds an imbalance of its own, because its end strips belong to
   firstp and lie beside the tail-tied dummies, so the pair alone couples
   firstp 1.7 fF more to tail.

   ``layout/sisbam_opamp.py`` now draws the following:

   - The tail gates are strapped on both sides of the axis, and pbias
     crosses the pair on Metal4 along the axis.
   - The idle chain's two tracks are the last of the switch block, away
     from the output track.
   - The n half has the replica's and diode's cmref strips beside its last
     output strips, and the same cmref riser and Metal4 run as the p half.
     Both runs lie 1.3 um from the output trunk.
   - pdb has a second Metal4 run along the bottom edge.
   - firstn's drain bus spans the same strips as firstp's, and three Metal3
     tail plates cover part of it.

   The couplings below come from the extracted op-amp (``make layout``,
   then the Cw lines of ``build/layout/sisbam_opamp.extracted.spice``) on
   commits 6fe8eee and a503efa. Each entry gives the p side, then the n
   side, in fF.

   ==============  =========  ===========  ===========  =============
   Nodes           Other net  6fe8eee      a503efa      Aim
   ==============  =========  ===========  ===========  =============
   inp, inn        pbias      2.04, 0.10   1.36, 1.28   within 0.2 fF
   inp, inn        vdd        0.05, 0.34   0.06, 0.06   within 0.2 fF
   inp, inn        tail       3.68, 3.68   3.86, 3.73   within 0.2 fF
   inp, inn        vss        1.52, 1.56   1.55, 1.43   within 0.2 fF
   firstp, firstn  pbias      2.70, 0.11   0.53, 0.46   within 0.2 fF
   firstp, firstn  tail       5.79, 3.96   6.01, 5.99   within 0.2 fF
   firstp, firstn  vdd        0.48, 0.65   0.48, 0.52   within 0.2 fF
   firstp, firstn  vss        9.64, 9.87   9.70, 9.80   within 0.2 fF
   firstp, firstn  cmref      0.12, 0.00   0.13, 0.13   within 0.2 fF
   outp, outn      idlerst    4.39, 0.00   0.10, 0.00   within 0.5 fF
   outp, outn      cmref      2.14, 0.13   1.77, 1.71   within 0.5 fF
   outp, outn      pdb        1.54, 0.37   1.54, 1.60   within 0.5 fF
   outp, outn      phi2b      0.35, 0.27   0.35, 0.27   within 0.5 fF
   ==============  =========  ===========  ===========  =============

   phi2b is the clock line with the largest difference. Every other clock
   line, and every other net that is not a half's own node, differs by
   less than its aim. The op-amp and the first resonator pass DRC, LVS and
   pex on commit a503efa (``signoff run signoff/sisbam_res1.toml --only
   drc,lvs,pex``).

   The first resonator's stability bench (``signoff sim
   signoff/sisbam_res1.toml stability1 --corner typical``) and the psrr
   bench without mismatch at typical gave these figures.

   ===============  =======  =======  =============
   Figure           6fe8eee  a503efa  Change
   ===============  =======  =======  =============
   pm_deg           73.487   73.467   -0.020 deg
   cm_pm_deg        107.99   107.85   -0.14 deg
   op_error_mv      0.395    0.396    +0.001 mV
   psrr_db          39.5     39.8     +0.3 dB
   ===============  =======  =======  =============

   Both phase margins fell slightly, because the balanced layout adds
   wiring on the side that had less. Running pbias on Metal4 along the axis
   instead of on Metal2 beside both drain buses (commit 28a408f) took back
   part of the differential margin.

Balanced wiring did not restore the supply rejection
   The psrr figure hardly moved, so the op-amp's wiring is not what costs
   the supply rejection. The runs below are the psrr bench at typical
   without mismatch on commit a503efa (2026-12-22). Except in the last two
   rows, the network is extracted and the op-amp is a changed copy of its
   extracted netlist, given with ``-D opamp_extracted=``. A key left empty
   (``-D network_extracted=``) makes signoff extract the cell itself, with
   every finger a device of its own.

   ====================================================  =======
   Op-amp netlist                                        psrr_db
   ====================================================  =======
   extracted, as built                                   39.8
   each wiring capacitor averaged with its mirror image  39.7
   every wiring capacitor to vdd, pbias and pdb removed  40.3
   every wiring capacitor at 0.51 of its value           39.7
   junction areas and perimeters left to the model       40.4
   mirrored wiring, junctions left to the model          40.1
   every MOS device with pre_layout=1                    40.7
   extracted, with the network as Magic writes it        37.6
   both cells from their schematics (``--schematic``)    58.2
   ====================================================  =======

   The loss stays with the extracted op-amp however its wiring is scaled
   or mirrored, and without its junction figures. Its cause is not found.
   Note that with the op-amp as Magic writes it (``-D opamp_extracted=``)
   the bench stops at its input-gain check, with 0.173 a cycle against the
   allowed 0.094 to 0.156, at typical in the same runs.

Extraction of the first resonator
---------------------------------

Magic's netlist tripled the cost of a psrr sample
   With both drawn cells simulated from Magic's own netlist, a psrr sample
   took 250 to 310 s of analysis at typical against 77 s in the CI run of
   commit a4d3b11, with the same number of time points and iterations
   (``make signoff`` of commit 399ebda, 2026-12-22, stopped early). Magic
   writes each finger as a transistor of its own, 251 in the op-amp and 376
   in the network against 38 and 122 in the schematics. ``make layout`` now
   merges each device's fingers into one instance (``sisbam/fingers.py``),
   and both configurations simulate that netlist through their
   ``extracted`` keys. The dac bench then took 110 s against 106 s on the
   schematic in the same loaded machine.

A schematic-only fault no longer reached the op-amp
   The planted fault ``opamp_miller_cap`` changed the Miller capacitors in
   the schematic only. Once the op-amp was simulated from its layout, the
   benches would have run the unchanged drawn capacitors, and LVS would have
   refused the pair. The patch now draws the smaller capacitors in the
   layout script as well, and its build remakes the layout.

The planted Miller fault stopped a measure
   At a tenth of their area (7.3 um square) the Miller capacitors left the
   common-mode loop of stability1 at slow_cold with no unity-gain crossing,
   so a measure failed and signoff refused the run (``signoff run --only
   faults``, 2026-12-22), while typical and fast_hot read 7.8 and 5.8
   degrees. At a quarter of their area (11.6 um square) every measure works
   and the margin reads 25.6, 20.5 and 25.4 degrees at typical, slow_cold
   and fast_hot against the 55 degrees of the row.

The first resonator's own row rests on undrawn cells
   The stability1 deck loads the first resonator with the second
   resonator's network and biases it from sisbam_bias, which are not
   drawn, so the analog configuration holds its row on their schematics
   although it reads 72.4, 68.3 and 69.8 degrees (``signoff run
   signoff/sisbam_res1.toml``, 2026-12-22). The row stays in
   ``signoff/pending`` until the load is drawn.

The first resonator's parent
----------------------------

The parent drew none of the joins between its cells
   ``layout/sisbam_res1.py`` placed the op-amp against the network and drew
   nothing else. The summing-node and output wires joined by abutment, but
   cmgate reached nothing, so the common-mode loop was open and the output
   sources' gates floated, and the op-amp's supply, reference, power-down,
   reset and clock pins reached none of the network's. The analog
   configuration listed only the two leaves, and every bench joined their
   extracted netlists through the schematic parent, so no check read the
   parent's GDS. Listed as a drawn cell, sisbam_res1 failed LVS and could
   not be extracted: the top cell labelled none of its 29 ports
   (``signoff run --only drc,lvs`` and ``--only pex`` of
   ``signoff/sisbam_res1.toml``, commit 1ffa792). The parent now draws the
   cmgate to cmfb bar, the risers above the op-amp and the channel of tracks
   above the network, and labels every port (``doc/layout.rst``). DRC and
   LVS of the parent passed on the first run of the drawn joins.

The first output risers coupled unevenly
   The first routing took outp and outn up the column above the op-amp on
   Metal5 at 224 and 230 um, beside pbias on one side and the 2 um vss and
   vdd risers on the other. Read from the parent's extraction against the
   two leaves, outn coupled 5.3 fF more to vss than outp did and outp 2.1 fF
   more to pbias, where the leaves alone differ by 0.3 and 0 fF. The outputs
   now rise 4 um apart in the middle of the column, with vdd and phi1 10 um
   away on either side, and the parent adds 1.0 fF of uneven coupling to vss
   and 0.7 fF to vdd out of 215 fF on each output. The summing nodes'
   balance moved by at most 0.04 fF in both routings (``python3 -m
   sisbam.wiring`` on the merged netlists, commit ae16c6b).

The probed copy took the summing nodes in the wrong order
   stability1 now takes its probed copy from the parent's extraction
   (``sisbam/probed.py``). The first copy listed the probes' nets as sumn,
   sump where the deck's instance lists sump, sumn, so the probes closed
   the differential loop with positive feedback: the transient railed the
   outputs (outp 0.02 V, outn 1.20 V) and the frozen operating point missed
   it by 122.7 mV, which the bench refused (``signoff sim
   signoff/sisbam.toml stability1 --corner typical``, 2026-12-22). The copy
   now takes the order from the deck generator's own lists, and
   ``tests/test_probed.py`` checks it against the deck. The bench then read
   72.3 degrees and 106.6 degrees of common-mode margin at typical, against
   72.4 and 107.8 on the two extracted leaves joined by the schematic.

The carrier run stopped at slow_cold after the pd release
   With the parent simulated extracted, the carrier run at slow_cold stopped
   at 316.8 ns, 1.6 ns after the pd release, on a timestep of 6.25e-22 s
   with node refp named, while typical and fast_hot ran to the end (CI run
   of commit f03270b). The stop repeats at the same instant in a run cut to
   0.7 us. Over those 0.7 us at slow_cold, reltol = 1e-4 and 5e-4 failed the
   transient's first operating point, and chgtol = 1e-15 and a 0.2 ns TMAX
   ran through, in 78 and 83 s of analysis. Over the whole 14.1 us with six
   runs at once, the 0.2 ns TMAX ran to the end at typical, slow_cold and
   fast_hot in 2703, 2748 and 2471 s of analysis, while chgtol = 1e-15 had
   not ended at any corner after 47 minutes and was stopped (``signoff
   sim`` runs of a copy of the deck, 2026-12-22). The carrier deck now takes
   a 0.2 ns TMAX. Its figures at typical and fast_hot lie within 0.04 % of
   amplitude error, 0.05 mV of common mode and 0.01 % of swing and residual
   of the 0.5 ns runs of that CI run. As before, no device was found that
   returns the first NaN.

The parent's joins moved the first resonator's common mode
   On the parent's extraction the carrier runs read res1_cm_error 9.2 and
   14.5 mV at typical and fast_hot, against 13.8 and 19.4 mV on the two
   leaves joined by the schematic (CI runs of commits f03270b and 9fb000b,
   the same deck). The joins add 10 fF to the joined cmfb and cmgate and
   about 22 fF to each output; which of them moves the common mode was not
   run apart.

The op-amp's cmref run stood too close to the Miller resistor's strap
   In both halves of sisbam_opamp, the 0.40 um cmref run on Metal4 lay
   0.22 um from the Miller resistor's 0.66 um strap over 3.93 um; two lines
   wider than 0.39 um need 0.24 um (M4.e). The kit's deck, as signoff runs
   it, does not report two wide lines facing each other (``doc/layout.rst``,
   Checks), so DRC passed on the op-amp and the parent. The run now lies
   0.25 um from the strap (commit bec783c); a KLayout script reading M1.e
   and Mn.e as written found no pair after it.
