Design review
=============

The plan was reviewed before any circuit was drawn, by working concrete cases
through it by hand and with difference-equation runs of the ideal loop. A second
review of the plan and specification found six more cases (R1 to R6), and a
review of the first whole circuit on transistors found nine (RV1 to RV9). A
review of the repaired circuit found four more (RV10 to RV13), and a review of
the plan to split each resonator into two leaf cells found five (Q1 to Q5).
Each row gives the failing case, its severity, the fix and the test or run
that covers it. Where no test exists yet, the row says so and the item stands in
``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - Comparator deciding at the end of phi2 made the short loop z^-1 and the
       long loop z^-2 or z^-3, so a pole stayed on the unit circle and a 1-bit
       run reached at most 44 dB.
     - blocking
     - Every reader takes its source in phi1 after the crossed reconnection, the
       comparator decides at the end of phi1 and both DACs act in the next phi2.
     - ``make loop`` prints the in-band SQNR of the phase table (89.6 dB) and
       fails below 85 dB; the carrier bench holds function_typical.
   * - DR2
     - Carrier-side switches opening first put their channel charge on the
       sampling capacitor, 2 to 8 % of amplitude error.
     - serious
     - Advanced phases phi1a and phi2a open the VREFN and summing-node switches
       at least 0.3 ns before the signal switches.
     - Row phase_advance holds advance_ns at every corner (0.53 ns at
       fast_hot); carrier_amplitude at every corner.
   * - DR3
     - a1 = 0.4 swung the first resonator to 98 % of its room at 1.08 V.
     - serious
     - a1 = 0.25 (Cf1 = 4 pF with Cs1 = 1 pF), chosen by the behavioural run.
     - ``make loop`` prints the first resonator's peak (0.687 FS, 62 % of the
       room at 1.08 V); first_resonator_swing at the slow corner.
   * - DR4
     - The kick through the storage capacitor at the start of phi2 adds 0.19 to
       0.29 V to a settled swing of 0.23 V.
     - serious
     - DAC plates move with 1 to 2 ns edges; settled swing and waveform peak
       are separate figures.
     - carrier.res1_peak_pct (first_resonator_headroom) at every corner.
   * - DR5
     - Storage capacitors shorted in reset tied the op-amp inputs to 0.6 V, above
       the PMOS pair's range at the slow corner.
     - serious
     - Reset charges each storage capacitor to VCMO - VCMI with the summing
       nodes on VREFN and the outputs shorted under CMFB control.
     - The carrier bench prints vgcm_release_v and vgcm_ready_v;
       wakeup_amplitude at the slow corner.
   * - DR6
     - Frozen in phi2, the summing and CMFB nodes had no DC path, and phi1 with
       its real load was never run.
     - serious
     - Nodes held at their transient values, an operating-point check of
       20 mV, Tian probes, both phases, worse one reported. The hold
       resistors are 1 MOhm, not the planned 1 TOhm, through which junction
       leakage railed the op-amp (see the design notes).
     - Rows operating_point_res1 and operating_point_res2 hold op_error_mv
       at 20 mV at every corner, and each frozen operating point checks its
       control lines (control_error_mv), so a transient fallback voids the
       margins.
   * - DR7
     - The power-down budget summed to 2.1 to 2.7 uA at ff, 1.32 V, 105 C.
     - serious
     - Clock pin gate, PMOS of L = 0.3 um or longer in logic, about eight
       flip-flops, stacked power-down devices in the output branches, and
       the sequencer behind a PMOS header with always-on clamps.
     - powerdown_current at every corner. ``make leakage`` gives each cell's
       current at fast_hot against the whole macro's (``doc/leakage.rst``).
   * - DR8
     - Two damping definitions were mixed, which predicted 15 ns where 30 ns
       were needed.
     - serious
     - One definition, zeta = 0.5 sqrt(tan PM_loop) and omega_n = 2 zeta
       omega_u, in the sizing script and later in the model.
     - ``make sizing`` prints the worst-step settling time of phi1 and phi2 at
       each corner. model_agreement is not built yet.
   * - DR9
     - CI time did not close with whole-circuit runs of 5 to 17 minutes.
     - serious
     - Measure one carrier run and set the budget again from it.
     - The README gives each bench's CPU time at typical from the CI run.
   * - DR10
     - Supply rejection was planned at the typical corner only.
     - serious
     - 20 fixed-seed samples at each of the three corners.
     - supply_rejection lists all three corners.
   * - DR11
     - pd released without a synchroniser could leave the clock-gate latch
       metastable.
     - minor
     - Two-flop synchroniser set by pd, unused states return to reset, wake-up
       bench releases pd mid-phase.
     - The carrier bench releases pd in the middle of phi2. The logic bench
       with short pd pulses is not built yet.
   * - DR12
     - The storage-switch rule used a 2.65 pF load instead of the 1 pF series
       capacitance and gave oversized switches.
     - minor
     - Total series resistance below 500 Ohm at the slow corner, switch
       parasitics counted in the op-amp load.
     - stability1 includes the switches in the loop.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A second resonator built like the first shares one capacitor between
       input and DAC, so c2 = a2 instead of 2 a1 a2. The review estimated a
       doubled carrier component in the first resonator. The behavioural run
       of the -6 dBFS tone gives a smaller but real effect: the first
       resonator's peak rises from 0.68 to 0.81 of full scale (73 % of the
       room at 1.08 V, over the 70 % limit) and the SQNR falls from 89.6 to
       84.9 dB.
     - serious
     - The second resonator has its own DAC capacitor, Cd2 = 2 a1 Cs2
       (0.125 pF beside a 0.25 pF input capacitor).
     - ``tests/test_loop.py`` shows the larger swing of c2 = a2; the carrier
       bench runs the built loop with Cd2. Taking the model's a2 and c2 from
       the netlist waits for the model (``model`` in ``signoff/pending``).
   * - R2
     - Two storage phases repeating every two cycles connect each capacitor
       the same way in every use, which gives y[k] = +y[k-2] and poles at DC
       and fs/2. Reversing a capacitor's plates would put the op-amp inputs
       at 0.9 V.
     - blocking
     - Four storage phases (A direct, B direct, A crossed, B crossed). Crossing
       exchanges the two sides' capacitors and keeps each plate's role.
     - The carrier bench holds function_typical on transistors.
   * - R3
     - With no reset pin, a power-up with pd low can start the sequencer in its
       ready state.
     - serious
     - The port table requires pd to be held high from the start of the supply
       ramp until vdd, the references and clk are valid.
     - None in simulation. The requirement is in the README's port table.
   * - R4
     - An exact fs/4 carrier splits the loop into two constant-input loops, so
       the swing depends on the carrier phase and starting state.
     - serious
     - The behavioural run searches phase and starting state. The carrier bench
       uses the worst phase from reset.
     - ``make loop`` prints the worst phase and peak; the carrier bench's
       carrier phase is that one.
   * - R5
     - The crossing runs omit fast at 105 C and 1.08 V and the passives
       against the transistors.
     - serious
     - These crossings are added to the runs made before the corners close.
     - ``make crossings`` runs each block's shortest bench at the five
       crossing corners of ``signoff/crossings.toml``, outside CI
       (``doc/crossings.rst``).
   * - R6
     - The second op-amp's margin would be judged on the schematic only.
     - serious
     - Extract the drawn op-amp as its own cell and use it in stability2.
     - The cells.spice of every stability2 run holds the extracted
       sisbam_opamp, and rows phase_margin_res2 and cm_phase_margin_res2
       are judged on it at every corner in CI.

Review of the first whole circuit
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - RV1
     - The carrier transmission gates read 0.94 to 1.96 kOhm over the input
       range at slow_cold, so the sampled carrier carries a third harmonic of
       about -41 dBc there.
     - serious
     - Each carrier input is sampled by a bootstrapped NMOS switch
       (16/0.13 um, 0.5 pF boost capacitor, cascoded gate pull-down) in the
       new sampler cell, which also holds the sampling capacitors, the DAC
       and the inner switches.
     - Row sampler_hd3 (at most -78 dBc) holds the sampler bench's worse
       common mode at every corner. The same bench read -44.1 dBc with the
       transmission gates at slow_cold (design notes).
   * - RV2
     - No transistor bench could fail on a settling or coefficient fault,
       because the carrier amplitude at exactly fs/4 hardly depends on the loop.
     - serious
     - The carrier bench prints each resonator's one-step residual against its
       difference equation.
     - Rows res1_residual and res2_residual (at most 0.5 % of full scale) at
       every corner; ``tests/test_residual.py`` plants a 96 % transfer and
       c2 = a2.
   * - RV3
     - The DAC's refn edge takes 8 to 10 ns at slow_cold.
     - serious
     - Plain NAND and NOR gates drive wide reference switches, and equal
       poly resistors between the switches and each plate set both edges
       with the plate's own capacitance.
     - Rows dac_plate_settling (at most 3 ns) and dac_plate_edge (at least
       1 ns) hold the dac bench at every corner, and ``make crossings``
       runs it at the five crossing corners (``doc/crossings.rst``).
   * - RV4
     - The op-amp as built carries other currents than its comments and the
       sizing script say.
     - serious
     - Tables at the drawn finger widths, sizes and comments from the
       simulated currents of the op-amp as built. The tail, pair and output
       devices were widened into the unused power budget.
     - ``python3 -m sisbam.sizing --transient`` compares the sizing model's
       settling time with a transient of stability1's circuit at each corner
       and fails beyond 10 % (design notes); ``tests/test_sizing.py``. It
       reads +5.5, +22.4 and -1.4 % at typical, slow_cold and fast_hot, so
       slow_cold is still missed (``opamp_settling_agreement`` in
       ``signoff/pending``).
   * - RV5
     - Supply rejection at slow_cold has 1.7 dB of margin and reaches the
       resonator through the phase edges.
     - serious
     - More op-amp current, both DAC plates settling with one time constant
       (a difference turned the summing nodes' supply ripple into
       differential charge), and a phase generator without its pass-gate
       delay stages.
     - supply_rejection at every corner in CI. ``make psrr-shunts`` reruns
       the worst slow_cold sample at reltol 1e-4 with 1 GOhm and 1 TOhm
       shunts, which read 46.8 and 45.6 dB. Both are lower bounds set by the
       fit's resolution, and their growths agree within 0.4 dB, so the
       0.5 dB agreement of the figures is not shown (``psrr_shunts`` in
       ``signoff/pending``, design notes).
   * - RV6
     - The pending list said that signoff could not gate the block figures,
       but a row of the project's own can.
     - serious
     - Rows of the project's own on each block figure.
     - Rows phase_advance, phase_nonoverlap, storage_phase_order,
       comparator_decisions, operating_point_res1 and operating_point_res2 at
       every corner.
   * - RV7
     - The carrier run stopped at slow_cold on a timestep too small.
     - serious
     - The carrier deck keeps ngspice's default abstol and chgtol and a
       0.2 ns TMAX, with which it runs to the end at every corner. The NaN
       that stopped it is not traced to a device (design notes).
     - The carrier bench's figures at every corner in CI.
   * - RV8
     - Capacitor arrays written with m share one mismatch draw.
     - minor
     - Every matched array is written one cap_cmim instance a unit, so each
       unit draws its own mismatch value.
     - supply_rejection's 20 mismatch samples at every corner in CI.
   * - RV9
     - CI took 549 CPU-minutes and 97 minutes of wall time.
     - serious
     - Wake-up rows read the carrier run, and a cheaper psrr sample.
     - The README's CPU table from the CI run.

Review of the repaired circuit and of the two-leaf split
--------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - RV10
     - The CMFB switches were minimum-length transmission gates that read up
       to 307 kOhm over 0.45 to 0.65 V at slow_cold, so the first
       resonator's output common mode followed the signal (0.568 to
       0.629 V at the phase ends), and the idle tie to the replica left
       about 15 mV of offset.
     - serious
     - Every CMFB gate is 4/0.3 um NMOS and 8/0.3 um PMOS (3.8 kOhm at worst
       at slow_cold and the crossings), half-size dummies on the CMFB node
       take back the channel charge, and the tie conducts only in reset.
     - Row res1_cm_error (carrier.res1_cm_error_mv, at most 20 mV) at every
       corner. stability1 and stability2 print cmfb_plate_error_mv. The
       cmfb_probe bench ran at the three corners and the five crossings
       outside CI (``make cmfb-probe``), and ``make crossings`` was rerun
       (design notes, ``doc/crossings.rst``). The common mode keeps an
       offset of 10 to 18 mV below the midpoint that only the phase
       generator's phases show, so the row has about 2 mV of margin, and
       the probe reads up to 25.5 mV at the crossings. Its cause is not
       found (``cmfb_phase_offset`` in ``signoff/pending``).
   * - RV11
     - A failed margin measurement left the stability decks printing another
       figure's value.
     - minor
     - Every figure is set to a failing value just before it is measured,
       and the phases are combined with max and min of those values.
     - ``tests/test_stability_decks.py`` removes and breaks one phase's
       measurement and checks that the figures resting on it print as
       failing.
   * - RV12
     - The swing row read one carrier phase, while the ideal loop's peak
       moves by about 10 % of the room with the phase and the start state.
     - serious
     - A search of the behavioural loop over 720 carrier phases and 32 start
       states that reset can reach finds the worst case, 62.0 % of the room,
       and the replay bench drives the first resonator with its real load by
       that case's carrier and bits.
     - Rows replay_swing (at most 70 %) and replay_peak (at most 100 %) at
       every corner; ``tests/test_replay.py`` and
       ``tests/test_replay_post.py``.
   * - RV13
     - The stability decks altered devices inside the op-amp by path, which
       no extracted netlist keeps.
     - serious
     - Each resonator is an op-amp and a network under a parent, and the
       decks break both loops at the ports of a probed copy of the parent.
     - ``tests/test_deck_rules.py`` fails on any device path or altermod in a
       deck. The split moved no margin by more than 0.011 degrees at any
       corner (design notes). Both stability decks run unchanged on the
       extracted op-amps and first network in CI.
   * - Q1
     - The common-mode loop closes inside the op-amp, so a probe at its
       input ports cannot open it.
     - serious
     - The op-amp brings out cmfb and cmgate, which every parent joins and
       the stability decks join through the common-mode probe.
     - Rows cm_phase_margin_res1 and cm_phase_margin_res2 at every corner.
   * - Q2
     - A listed sisbam_res2 hid its op-amp, so stability2 would run the
       second op-amp as a schematic.
     - serious
     - The second resonator is split the same way, and each stability deck's
       probed parent has a name of its own.
     - The cells.spice of a stability2 run lists sisbam_opamp as a cell of
       its own (checked once, 2026-12-21); ``tests/test_stability_decks.py``
       fails if a deck defines a listed cell.
   * - Q3
     - A drawn network holding the sampler's wire-load capacitors fails LVS.
     - serious
     - No estimates under the drawn network, the sampler and dac benches on
       the network cells, and an analog configuration that lists every cell
       the network needs.
     - LVS of sisbam_res1_network in ``signoff run signoff/sisbam_res1.toml``
       (CI), which also plants ``res1_dummy_column``. The sampler and dac
       benches instantiate sisbam_res1_network and sisbam_res2_network with
       their summing nodes held, so sampler_hd3 and the dac rows come from
       the drawn devices. The analog configuration's own row stays open
       while its load cells are schematics (``signoff/pending``).
   * - Q4
     - A 10 mV common-mode bound did not fit the replica's own offset and the
       channel charge of wider switches.
     - serious
     - The bound is 20 mV, and the switches, capacitors and replica were
       sized together on a probe at the corners and crossings.
     - Row res1_cm_error; the cmfb_probe table in the design notes.
   * - Q5
     - Node paths under a parent are not rewritten for a drawn cell.
     - minor
     - Decks read only a cell's own nets through the parents, and nothing
       inside the sampler, bootstrap or DAC.
     - ``tests/test_deck_rules.py`` fails on any path through xsampler,
       xboost or xdac, or through a device instance.
   * - Q6
     - The parent placed its two cells and drew no join.
     - serious
     - The parent draws every join and labels every port.
     - LVS and extraction of sisbam_res1 (CI); benches holding the first
       resonator simulate it extracted.
