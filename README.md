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

## Results

RESULTS_TABLE

## Status

The whole circuit works on transistors at the three locked corners. Nothing is
drawn or extracted yet, so every figure comes from the schematic with
estimated wire loads. The behavioural model, the sequencer's own bench and
flow, the first resonator's layout and the planted faults are not built yet.
`signoff/pending` lists them with every row that waits on them, and CI prints
it at the end.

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
and the `signoff` command installed on the machine. `signoff` is the project's
sign-off tool: it runs the benches at the locked corners and judges every row of
`signoff/sisbam.limits.toml`. Only a last line of SIGNOFF PASS is signed off. A
SIGNOFF OPEN verdict means that everything that failed is listed in
`signoff/pending`, which CI prints at the end.

Set up and run the main job on a fresh machine:

    bash .ci/run

Run the tests alone:

    make test

`make signoff` runs the whole sign-off on every core (`JOBS=4` limits it).
`make bench-carrier` (or any bench name) runs one bench at the typical corner,
and `CORNER=slow_cold` or `CORNER=fast_hot` picks another. `make loop` runs the
behavioural loop, `make tables` builds the gm/ID tables, `make sizing` sizes
the first op-amp from them and `make stability-decks` writes the two stability
decks from the op-amp netlist.

## Benches

| Bench | What it runs | Figures |
|---|---|---|
| carrier | whole circuit from power-down, -6 dBFS carrier at 4 MHz at its worst phase from reset, 14.4 us | amp_err_pct, power_mw, res1_swing_pct, res1_peak_pct |
| wakeup | whole circuit, pd released in the middle of phi2 with the carrier running | t_ready_us, amp_err_pct, vgcm_release_v, vgcm_ready_v |
| powerdown | whole circuit with pd high and the clock and carrier running | ipd_ua |
| stability1, stability2 | each resonator frozen in phi1 and in phi2 after a short switching run, loops broken at the op-amp | pm_deg, cm_pm_deg, op_error_mv |
| psrr | both resonators with the phase generator, three runs out of reset (input tone, reference, 4 MHz supply tone), 20 mismatch samples a corner | psrr_db |
| phases | phase generator with both resonators' and the comparator's gate loads | advance_ns, nonoverlap_ns, storage phase order |
| comparator | comparator on a 1 mV input alternating each cycle, driven through 300 Ohm and 1 pF | t_decide_ns, decide_errors, kick_mv |

The whole-circuit decks and psrr run at reltol = 1e-3, the other block decks at
1e-4, all with Gear integration. Every deck that holds a resonator adds 1 TOhm
from each node to ground, because capacitor-only nodes left the power-down and
reset operating points without a solution at slow_cold.

## Packages

pydsm serves as the field library for noise-transfer-function work. Its
`simulateDSM` runs the ideal (1 + z^-2)^2 modulator beside the project's own
phase-table run, so the two SQNR figures can be compared. It builds against
OpenBLAS, which `.ci/run` installs. numpy and scipy carry the measurements.
