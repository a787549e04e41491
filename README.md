# Sisbam

Sisbam is a fourth-order switched-capacitor band-pass sigma-delta modulator for
IHP SG13G2, built as a hard macro for an inductive position-sensor chip. It
samples the 4 MHz carrier from the sensing coils at 16 MHz, so the carrier sits
at fs/4, and returns a one-bit stream whose noise is shaped away from fs/4 by
NTF = (1 + z^-2)^2. It runs from one supply of 1.08 to 1.32 V over -40 to 105 C,
powers down to leakage and raises a ready flag once the loop is valid after
wake-up. Every device is an sg13_lv MOS transistor, a cap_cmim capacitor or an
rppd resistor.

```
            1 kOhm     +-----------+     +-----------+     +--------------+
 inp/inn --/\/\/--+--->| res1      |---->| res2      |---->| comparator   |--+--> bs
                  | +->| op-amp 1  |  +->| op-amp 2  |     | StrongARM    |  |
                  | |  +-----------+  |  +-----------+     | + SR latch   |  |
                  | +-- DAC ----------+---- DAC ------<----+--------------+<-+
                  |     (refp/refn)        (refp/refn)
 clk, pd --> pin gate, synchroniser, sequencer --> ready, reset
               clock gate --> phase generator (phi1, phi2, advanced phases, four storage phases)
 ibias, pd --> gated mirror bias --> op-amps
```

The loop is the z^-1 to -z^-2 transform of a second-order feedback prototype.
Each resonator is a single-op-amp double-delay resonator, y[k] = -y[k-2] + b u[k],
whose two storage capacitor pairs take turns over four cycles (pair A direct,
pair B direct, pair A crossed, pair B crossed). The loop gains are a1 = 0.25,
a2 = 0.5 and c2 = 2 a1 a2 = 0.25, chosen by `make loop`. The first resonator
samples the carrier on 1 pF and stores on 4 pF pairs. The second samples the
first on 0.25 pF, takes its feedback through a DAC capacitor of its own
(0.125 pF) and stores on 0.5 pF pairs. The comparator decides at the falling
edge of clk, and both DACs act in the following phi2.

Each resonator is a parent of two leaf cells: the op-amp (`sisbam_opamp`) and
its network (`sisbam_res1_network`, `sisbam_res2_network`), which holds
everything else of the resonator. The op-amp brings out its CMFB sense node
(`cmfb`) and its output sources' gates (`cmgate`), and each parent joins them.
The first resonator's parent (`spice/sisbam_res1.spice`) is drawn too and is
a listed cell with its extraction, so every bench that holds the first
resonator simulates its leaves and the joins between them as drawn. The
second resonator's parent (`spice/sisbam_res2.spice`) and the top level are
included by the decks and are not listed cells, so that the drawn op-amp is
simulated extracted where the second resonator places it.

## Results

Every figure below comes from the CI run of commit 2a11f0a (`bash .ci/run` in
a fresh clone beside a copy of the shared documents, with an empty HOME,
2026-12-24), which ended SIGNOFF OPEN for both configurations with every
failed row on the pending list. The first resonator (its op-amp, its network
and the parent's joins between them) and the second op-amp are simulated
from their extracted layouts (Magic's capacitance, fingers merged,
`doc/layout.rst`); every other block is a schematic with estimated wire
loads. The model does not exist yet. Mismatch rows give the
worst of 20 fixed-seed samples. The margin is the worst corner's distance to
the limit.

| Row | Limit | Typical | Slow cold | Fast hot | Margin | Netlist |
|---|---|---|---|---|---|---|
| function_typical, carrier amplitude error | at most 3 % | 0.114 | | | 2.89 % | extracted res1 and op-amps |
| carrier_amplitude | at most 3 % | 0.114 | 0.035 | 0.111 | 2.89 % | extracted res1 and op-amps |
| first_resonator_swing | at most 70 % | 42.9 | 60.1 | 44.2 | 9.95 % | extracted res1 and op-amps |
| first_resonator_headroom | at most 100 % | 49.8 | 64.9 | 53.3 | 35.1 % | extracted res1 and op-amps |
| active_power | at most 4.6 mW | 3.29 | | | 1.31 mW | extracted res1 and op-amps |
| phase_margin_res1 | at least 55 deg | 72.3 | 68.2 | 69.6 | 13.2 deg | extracted res1 and op-amps |
| phase_margin_res2 | at least 55 deg | 89.4 | 85.1 | 87.3 | 30.1 deg | extracted op-amp 2 |
| cm_phase_margin_res1 | at least 45 deg | 106.6 | 99.0 | 108.0 | 54.0 deg | extracted res1 and op-amps |
| cm_phase_margin_res2 | at least 45 deg | 112.5 | 105.0 | 114.0 | 60.0 deg | extracted op-amp 2 |
| supply_rejection | at least 35 dB | 50.5 | 46.3 | 37.6 | 2.6 dB | extracted res1 |
| wakeup_time | at most 2 us | 1.642 | 1.642 | 1.642 | 0.358 us | extracted res1 and op-amps |
| wakeup_amplitude | at most 3 % | 0.191 | 0.187 | 0.022 | 2.81 % | extracted res1 and op-amps |
| powerdown_current | at most 2 uA | 0.034 | 0.003 | 1.60 | 0.40 uA | extracted res1 and op-amps |

The SNDR, model agreement, logic and flow rows wait on parts that are not
built yet. The supply rejection fell at fast_hot from 44.0 dB on the schematic
to 37.6 dB, and without mismatch the bench read 52.1 dB at typical (commit f638cb3) against
63.1 dB on the schematic, because the drawn wiring still leaves small
differences between the two sides (`doc/layout.rst`). The power-down current
at fast_hot is kept below 1.7 uA by the sequencer's header, and
`doc/leakage.rst` splits it by cell.

Rows of the project's own hold the block figures that the locked rows depend
on, at every corner in the same run. The drawn first resonator's own
configuration, `signoff/sisbam_res1.toml`, passed DRC, LVS and extraction of
both leaves and the parent in the same run and caught its planted layout
fault. Its phase margin row reads 72.3, 68.2 and 69.6 degrees, and stays open
because its deck's load (the second resonator's network and the bias cell)
is not drawn.

| Row | Figure | Bound | Typical | Slow cold | Fast hot |
|---|---|---|---|---|---|
| res1_residual | carrier.res1_residual_pct | at most 0.5 % | 0.323 | 0.288 | 0.378 |
| res2_residual | carrier.res2_residual_pct | at most 0.5 % | 0.141 | 0.100 | 0.194 |
| res1_cm_error | carrier.res1_cm_error_mv | at most 20 mV | 9.1 | 12.8 | 14.5 |
| replay_swing | replay.res1_swing_pct | at most 70 % | 46.5 | 65.0 | 47.4 |
| replay_peak | replay.res1_peak_pct | at most 100 % | 54.3 | 70.2 | 57.8 |
| phase_advance | phases.advance_ns | at least 0.3 ns | 0.46 | 0.60 | 0.38 |
| phase_nonoverlap | phases.nonoverlap_ns | at least 0.5 ns | 1.21 | 1.62 | 1.02 |
| storage_phase_order | phases.order_errors | 0 | 0 | 0 | 0 |
| comparator_decisions | comparator.decide_errors | 0 | 0 | 0 | 0 |
| operating_point_res1 | stability1.op_error_mv | at most 20 mV | 0.39 | 0.09 | 5.18 |
| operating_point_res2 | stability2.op_error_mv | at most 20 mV | 0.35 | 0.09 | 2.37 |
| sampler_hd3 | sampler.hd3_dbc | at most -78 dBc | -116.1 | -105.6 | -106.0 |
| dac_plate_settling | dac.plate_settling_ns | at most 3 ns | 2.12 | 2.57 | 1.77 |
| dac_plate_edge | dac.plate_edge_min_ns | at least 1 ns | 1.64 | 2.17 | 1.32 |

The first resonator's output common mode sits below (VREFP + VREFN)/2 at
every corner, an offset that only the phase generator's phases show and whose
cause is not found (`cmfb_phase_offset` in `signoff/pending`). On the drawn
parent res1_cm_error reads 14.5 mV at fast_hot, 5.5 mV inside its bound,
against 19.4 mV on the two leaves joined by the schematic (design notes). The first
resonator's residual rose from about 0.1 % on the schematic to 0.29 to 0.38 %,
inside its 0.5 % bound.

The planted fault `opamp_miller_cap` (both Miller capacitors drawn at a
quarter of their area, in the schematic and the layout alike) fails
phase_margin_res1 in the same run, and `res1_dummy_column` (the storage
array's right-hand dummy column wired into a2 and b2) fails LVS in the first
resonator's configuration.

![Carrier run at typical](doc/carrier_typical.png)

The plot shows the first resonator's outputs and the bitstream of the carrier
run at typical in the CI run of commit 2a11f0a, with the room to 0.15 V from
either rail dashed. It is made by
`python3 -m sisbam.plots` from that run's record. The outputs dip toward vss
from about 60 to 240 ns after the pd release, while the op-amps start up in
reset. The swing and headroom rows count from the end of reset.

## Run time

The CI run of commit 2a11f0a took 46.6 minutes (2793 s) on 8 cores, of which
the two sign-off runs took 45 minutes (2727 s), and 238 CPU-minutes of the
whole machine, read from /proc/stat before and after and including the
package install and the tests. That is inside the plan's 60 minutes and about
350 CPU-minutes on this machine. The CI run of commit 9fb000b took 60.2
minutes and 378 CPU-minutes on the machine of an earlier session, whose
psrr samples took 110 s at typical against 56 s here. Absolute times move
between machines, so `make budget` gives the cost as ratios within the run.
A psrr sample took 0.022 to 0.025 of the carrier run at its corner, against
0.048 in the plan, and the sign-off's wall time was 1.04 times its longest
carrier run, against 1.44. The three carrier runs set the wall time. The
times of each bench's ngspice analysis in that run were:

| Bench | Typical | Slow cold | Fast hot |
|---|---|---|---|
| carrier (14.1 us) | 2614 s | 2548 s | 2335 s |
| psrr (2.0 us), average of 20 samples | 56 s (47 to 65 s) | 63 s | 55 s |
| replay (84 cycles) | 325 s | 339 s | 272 s |
| sampler (two networks, 72 cycles) | 437 s | 426 s | 419 s |
| phases | 68 s | 74 s | 65 s |
| dac | 44 s | 45 s | 33 s |
| powerdown (0.75 us) | 30 s | 30 s | 28 s |
| comparator | 5 s | 4 s | 5 s |

The carrier deck's step is capped at 0.2 ns (design notes). With a 0.5 ns
cap the carrier ran typical and fast_hot in 2050 and 1884 s in the CI run of
commit f03270b, where it stopped at slow_cold, against 2498 and 2343 s with
the cap in the CI run of commit f638cb3 on the same machine (an earlier
session's), so the cap costs about 23 % more. Each ngspice run uses one thread, and `signoff run` spreads
the runs over the cores that `make signoff` gives it.

## Status

The whole circuit works on transistors at the three locked corners, with the
first resonator (its network, its op-amp and the parent's joins) and the
second op-amp drawn, checked and simulated from their extracted layouts. Every locked row that has a bench is met there, as is
every row of the project's own. The first resonator's layout (`doc/layout.rst`),
its two leaves and the parent that joins them, passes the kit's DRC and LVS
in its own configuration, whose phase-margin row is met but stays open while
its load cells are schematics. Each block's
shortest bench passes at five crossing corners outside CI on the schematic
(`doc/crossings.rst`), and the leakage table is in `doc/leakage.rst`. The
behavioural model, the sequencer's own bench and flow, two of the four
planted faults and the datasheet are not built yet. `signoff/pending` lists
them with every row that waits on them, the figures that are still missed
with their recorded attempts and the open findings, and CI prints it at the
end.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V | one supply for analog and logic |
| inp, inn | input | 0.6 V common mode | carrier, each side through a 1 kOhm source |
| refp, refn | input | 0.9 V, 0.3 V | references, 20 Ohm or less, 20 pF of decoupling beside the macro |
| ibias | input | 10 uA into the pin | bias current, removed by the chip in power-down |
| clk | input | CMOS, 200 ps edges | 16 MHz sampling clock, duty 45 to 55 % |
| pd | input | CMOS, asynchronous | power-down, high active |
| bs | output | CMOS | bitstream, changes after the falling edge of clk |
| ready | output | CMOS | high once the loop is valid |

The macro has no reset pin and no power-on reset. The chip must hold pd high
from the start of the supply ramp until vdd, the references and clk are valid,
because the sequencer's flip-flops power up in arbitrary states and only pd
sets them.

## Running it

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice, Yosys with read_slang,
a Python with KLayout's `klayout` module named by `$PYTHON_EXE` (for the kit's
PCells), and the `signoff` command installed on the machine. `signoff` is the project's
sign-off tool: it runs the benches at the locked corners and judges every row of
`signoff/sisbam.limits.toml`. Only a last line of SIGNOFF PASS is signed off. A
SIGNOFF OPEN verdict means that everything that failed is listed in
`signoff/pending`, which CI prints at the end.

Set up and run the main job on a fresh machine:

    bash .ci/run

Run the tests alone:

    make test

`make signoff` runs the whole sign-off on every core (`JOBS=4` limits it).
`make budget WALL=<seconds>` then prints the run's CPU budget as ratios within
the run: a psrr sample's mean analysis time against the carrier run at the
same corner (at most 0.048, the plan's 2 CPU-minutes against a third of its
125 carrier CPU-minutes) and the sign-off's wall time against its longest
carrier run (at most 1.44, the plan's 60 minutes against the same third).
CI runs it after the sign-off and fails if it cannot read a run or a ratio is
missed without a row in `signoff/pending`.
`make layout` draws the first resonator's leaf cells and their parent into
`build/layout/` (`doc/layout.rst`), has `signoff extract` extract them with
Magic, and writes their netlists with each device's fingers merged into one
instance (`build/layout/CELL.extracted.spice`), which the benches then
simulate, and the parent's netlist opened at the op-amp's gates for
stability1's probes (`build/layout/stability_res1.spice`).
`make build` includes it. `make layout-plots` redraws `doc/layout_res1.png`
and `doc/layout_opamp.png` from the built GDS.
`make bench-carrier` (or any bench name) runs one bench at the typical corner,
and `CORNER=slow_cold` or `CORNER=fast_hot` picks another. `make loop` runs the
behavioural loop, `make tables` builds the gm/ID tables, `make sizing` sizes
the first op-amp from them and `make stability-decks` writes the two stability
decks from the resonator parents. `make replay-search` searches the
behavioural loop for the first resonator's worst carrier phase and start
state and writes `benches/replay.sp`.

Runs outside CI use `signoff/outside.toml`, which adds their benches to the
sign-off configuration. `make psrr-reference` runs the psrr bench's circuit
with the supply tone at two phases and off, at reltol 1e-4, at typical and
slow_cold with no mismatch (about 20 minutes of one core a corner), and
prints the figure at the bench's phase and at the worst and best phases.
`make leakage` runs each cell on its own supply in power-down at fast_hot
beside a copy of the whole macro (about 3 minutes, `doc/leakage.rst`).
`make psrr-shunts` reruns the worst slow_cold psrr sample of the last
`make signoff` at reltol 1e-4 with 1 GOhm and with 1 TOhm from every node to
ground, and fails if the two differ by more than 0.5 dB (about 15 minutes).
`make cmfb-probe` runs the op-amp's common-mode probe (two op-amps in
capacitive feedback on the phase generator's phases, one idle and one
swinging, and a copy of the CMFB switch swept over 0.45 to 0.65 V) at the
three corners and the five crossings, on four cores.
`make crossings` runs each block's shortest bench at the five crossing
corners of `signoff/crossings.toml` and writes `doc/crossings_results.rst`
(`doc/crossings.rst`, about 40 minutes on four cores).

## Benches

| Bench | What it runs | Figures |
|---|---|---|
| carrier | whole circuit from power-down, pd released in the middle of phi2, -6 dBFS carrier at exactly 4 MHz at its worst phase from reset, 14.1 us | t_ready_us, wake_amp_err_pct (128 cycles from ready), amp_err_pct (128 cycles after 64), power_mw, res1_swing_pct, res1_peak_pct, res1_residual_pct, res2_residual_pct, res1_cm_error_mv (the first resonator's output common mode from (VREFP + VREFN)/2 at every phase end after ready), vgcm_release_v, vgcm_ready_v |
| powerdown | whole circuit with pd high and the clock and carrier running | ipd_ua |
| stability1, stability2 | each resonator frozen in phi1 and in phi2 after a short switching run, in a probed copy of its parent whose Tian probes break the differential loop between the network's summing nodes and the op-amp's inputs and the common-mode loop between cmfb and cmgate | pm_deg, cm_pm_deg, op_error_mv, control_error_mv, cmfb_plate_error_mv (the CMFB charge capacitors' bottom plates from cmref at the end of phi1) |
| replay | first resonator with the second one's network as its load (summing nodes and outputs held), driven through 1 kOhm a side by the ideal loop's carrier samples and bits at the phase and start state that swing it furthest, 84 cycles | res1_swing_pct, res1_peak_pct (the carrier bench's definitions), res1_drift_pct (distance from the ideal sequence) |
| psrr | first resonator with the second one's sampling network as its load and the phase generator, an input run and an 18-cycle supply run whose 4 MHz tone flips its phase halfway, 20 mismatch samples a corner | psrr_db |
| phases | phase generator with both resonators' and the comparator's gate loads | advance_ns, nonoverlap_ns, order_errors |
| comparator | comparator on a 1 mV input alternating each cycle, driven through 300 Ohm and 1 pF | t_decide_ns, decide_errors, kick_mv |
| sampler | two copies of the first resonator's network (sampler with bootstrapped carrier switches, sampling capacitors, inner switches and DAC, storage switches open, outputs held), summing nodes on an ideal virtual ground, -6 dBFS at 17/64 fs through 1 kOhm a side, at input common modes of 0.55 and 0.65 V, 64 coherent cycles | hd3_dbc (the worse of hd3_dbc_cm055 and hd3_dbc_cm065) |
| dac | both DACs in their resonators' networks with the summing nodes held, both bits, the carrier at 0.8 V | plate_settling_ns (slowest plate to 90 % of its step after phi2), plate_edge_min_ns (fastest) |

The residuals compare each resonator's settled output at the end of phi2
with its difference equation, y[k] = -y[k-2] + a1 (x[k] - v[k]) for the
first and y[k] = -y[k-2] + a2 s[k] - c2 v[k] for the second, predicted from
its own sample two cycles earlier, with the inputs read from the sampling
plates as phi1a opens and the recorded bits. They are given in percent of
full scale (0.6 V differential).

The whole-circuit decks and psrr run at reltol = 1e-3, the other block decks at
1e-4, all with Gear integration. Every deck that holds a resonator adds a
shunt from each node to ground (1 TOhm, 1 GOhm in psrr), because
capacitor-only nodes left the power-down and reset operating points without a
solution at slow_cold. The carrier deck keeps ngspice's default abstol and
chgtol and a 0.2 ns TMAX, because coarser steps let a Newton iterate reach
NaN at a flip-flop edge and stop the run (see `doc/design_notes.rst`). The
powerdown deck raises abstol and chgtol, and psrr raises trtol.

## Packages

pydsm serves as the field library for noise-transfer-function work. Its
`simulateDSM` runs the ideal (1 + z^-2)^2 modulator beside the project's own
phase-table run, so the two SQNR figures can be compared. It builds against
OpenBLAS, which `.ci/run` installs. numpy and scipy carry the measurements,
and gdstk places and wires the layout.
