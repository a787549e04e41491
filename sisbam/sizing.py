"""First op-amp sizing by two-pole settling."""

import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

from sisbam import gmid, loop
from sisbam.tables import CORNERS, DEFAULT_OUT

# Resonator capacitors (F) and gains
SAMPLING = 1e-12
STORAGE = 4e-12
NEXT_SAMPLING = 0.25e-12
GAIN = SAMPLING / STORAGE
NEXT_GAIN = 0.5
DAC_GAIN = 2 * GAIN * NEXT_GAIN

# Output load beside the op-amp's own junctions (F)
SWITCHES_AND_WIRE = 0.35e-12
CMFB_MAIN = 0.15e-12
CMFB_REFRESH = 0.15e-12
JUNCTION_PER_UM = 0.4e-15
FIRST_STAGE_WIRE = 20e-15
FIRST_STAGE_AVERAGE = 60e-15

# The pair runs at about 0.3 V drain-source, where its gds is about 2.4 times
# the table's mid-supply value (typical operating point of the op-amp).
PAIR_GDS_FACTOR = 2.4

# Storage switches sit inside the loop, so their pole counts
STORAGE_SWITCH_OHM = 400.0

# Devices: kind, length (um), gm/ID at typical
PAIR = ("pmos", 0.5)
LOAD = ("nmos", 1.0, 8.0)
DRIVER = ("nmos", 0.5)
SOURCE = ("pmos", 0.5, 10.0)
AVERAGING = ("nmos", 0.15, 10.0)
TAIL_HEADROOM = 0.15

# Settling window and targets
VCMI = 0.3
FULL_SCALE = 0.6
TOLERANCE = 0.0005 * FULL_SCALE
WINDOW = 26e-9
PHASE = 29e-9
TIME_STEP = 10e-12
PM_TARGET = 65.0
ZERO_RATIO = 2.5
POLE2_TARGET = 8e8
SLEW_TARGET = 150e6
GAIN_TARGET_DB = 60.0
CURRENT_LIMIT = 1.0e-3

# Search grid
PAIR_GM_ID = (16.0, 14.0, 12.0)
TAIL_CURRENTS = np.arange(60e-6, 201e-6, 20e-6)
SECOND_CURRENTS = np.arange(250e-6, 451e-6, 50e-6)
COMPENSATION = np.arange(0.3e-12, 1.01e-12, 0.1e-12)
NULLING_MULTIPLES = (1.0, 1.5, 2.0, 3.0, 4.0)
REPLICA_SHARE = 1 / 20
FREQUENCIES = np.logspace(5, 10.5, 600)


def bisect(function, target, low, high, count=60):
    """Solve a monotonic function for a target."""
    rising = function(high) > function(low)
    for _ in range(count):
        middle = 0.5 * (low + high)
        if (function(middle) < target) == rising:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def gm_id_at_density(corner, device, length, density, tables):
    low, high = gmid.span(corner, device, length, tables)
    fit = lambda value: gmid.lookup(corner, device, length, value, tables).id_per_w
    if not fit(high) <= density <= fit(low):
        raise gmid.TableError(f"{device} L = {length} um cannot carry {density:.3g} A/um at {corner}")
    return bisect(fit, density, low, high)


def gm_id_at_vgs(corner, device, length, vgs, tables):
    low, high = gmid.span(corner, device, length, tables)
    return bisect(lambda value: gmid.lookup(corner, device, length, value, tables).vgs, vgs, low, high)


def widths(pair_gm_id, tail, second, tables):
    """Widths (um) at typical for the pair's gm/ID and the two currents."""
    pair = gmid.lookup("typical", PAIR[0], PAIR[1], pair_gm_id, tables)
    load = gmid.lookup("typical", LOAD[0], LOAD[1], LOAD[2], tables)
    driver_gm_id = gm_id_at_vgs("typical", DRIVER[0], DRIVER[1], load.vgs, tables)
    driver = gmid.lookup("typical", DRIVER[0], DRIVER[1], driver_gm_id, tables)
    source = gmid.lookup("typical", SOURCE[0], SOURCE[1], SOURCE[2], tables)
    return {
        "pair": tail / 2 / pair.id_per_w,
        "load": tail / 2 / load.id_per_w,
        "driver": second / driver.id_per_w,
        "source": second / source.id_per_w,
    }


def small_signal(corner, tail, width, tables):
    """Conductances and capacitances at a corner for fixed widths and tail."""
    half = tail / 2
    pair_gm_id = gm_id_at_density(corner, PAIR[0], PAIR[1], half / width["pair"], tables)
    pair = gmid.lookup(corner, PAIR[0], PAIR[1], pair_gm_id, tables)
    load_gm_id = gm_id_at_density(corner, LOAD[0], LOAD[1], half / width["load"], tables)
    load = gmid.lookup(corner, LOAD[0], LOAD[1], load_gm_id, tables)

    # Driver mirrors the load through the first-stage common mode
    driver_gm_id = gm_id_at_vgs(corner, DRIVER[0], DRIVER[1], load.vgs, tables)
    driver = gmid.lookup(corner, DRIVER[0], DRIVER[1], driver_gm_id, tables)
    second = driver.id_per_w * width["driver"]
    source_gm_id = gm_id_at_density(corner, SOURCE[0], SOURCE[1], second / width["source"], tables)
    source = gmid.lookup(corner, SOURCE[0], SOURCE[1], source_gm_id, tables)

    # Scale the 1 um switch table to the long averaging device
    kind, width_um, length_um = AVERAGING
    averaging = gmid.switch_resistance(corner, kind, 1.0, load.vgs, tables) * length_um / width_um

    gm1 = pair_gm_id * half
    gm2 = driver_gm_id * second
    return {
        "second": second,
        "gm1": gm1,
        "g1": PAIR_GDS_FACTOR * gm1 / pair.gm_gds + load_gm_id * half / load.gm_gds + 1 / averaging,
        "gm2": gm2,
        "g2": gm2 / driver.gm_gds + source_gm_id * second / source.gm_gds,
        "input": gm1 / (2 * math.pi * pair.ft_hz),
        "c1": gm2 / (2 * math.pi * driver.ft_hz)
        + JUNCTION_PER_UM * (width["pair"] + width["load"]) + FIRST_STAGE_WIRE + FIRST_STAGE_AVERAGE,
        "own": JUNCTION_PER_UM * (width["driver"] + width["source"]),
        "vgs_pair": pair.vgs,
        "averaging": averaging,
    }


def phase_network(phase, figures):
    """Feedback factor, series feedback capacitance and plain load of a phase."""
    cin = figures["input"]
    if phase == "phi2":
        ahead = SAMPLING + cin
        load = SWITCHES_AND_WIRE + CMFB_MAIN + CMFB_REFRESH + figures["own"]
    else:
        ahead = cin
        load = SWITCHES_AND_WIRE + CMFB_MAIN + NEXT_SAMPLING + figures["own"]
    factor = STORAGE / (STORAGE + ahead)
    series = STORAGE * ahead / (STORAGE + ahead)
    return factor, series, load, ahead


def loop_figures(figures, phase, cc, rz):
    """Loop UGF (Hz), phase margin (deg), slew rate (V/s, one output), gain, p2 and zero."""
    factor, series, load, _ = phase_network(phase, figures)
    effective = load + series
    s = 2j * math.pi * FREQUENCIES
    branch = s * cc / (1 + s * rz * cc)
    g1 = figures["g1"] + s * figures["c1"] + branch
    g2 = figures["g2"] + s * effective + branch
    gain = figures["gm1"] * (figures["gm2"] - branch) / (g1 * g2 + branch * (figures["gm2"] - branch))
    loop_gain = factor * gain / (1 + s * STORAGE_SWITCH_OHM * series)
    magnitude = np.abs(loop_gain)
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0 or below[0] == 0:
        return None
    index = below[0]
    phase_deg = np.degrees(np.unwrap(np.angle(loop_gain)))
    fraction = math.log(magnitude[index - 1]) / (math.log(magnitude[index - 1]) - math.log(magnitude[index]))
    ugf = math.exp(math.log(FREQUENCIES[index - 1]) + fraction * math.log(FREQUENCIES[index] / FREQUENCIES[index - 1]))
    margin = 180 + phase_deg[index - 1] + fraction * (phase_deg[index] - phase_deg[index - 1])
    c1 = figures["c1"]
    excess = rz - 1 / figures["gm2"]
    zero = math.inf if excess <= 0 else 1 / (2 * math.pi * cc * excess)
    return {
        "zero": zero,
        "factor": factor,
        "ugf": ugf,
        "pm": margin,
        "slew": min(figures["tail"] / (2 * cc), figures["second"] / (effective + cc)),
        "gain_db": 20 * math.log10(figures["gm1"] * figures["gm2"] / (figures["g1"] * figures["g2"])),
        "pole2": figures["gm2"] * cc / (c1 * effective + cc * (c1 + effective)),
        "load": effective,
    }


def kick(phase, figures):
    """K of the step response: above 1 when the output first moves the wrong way."""
    factor, _, load, ahead = phase_network(phase, figures)
    if phase == "phi2":
        return 1 + STORAGE ** 2 / (load * ahead + STORAGE * ahead)
    # Reconnecting a charged storage capacitor shares its charge with the
    # input and load capacitances, so the output starts part of the way.
    cin = figures["input"]
    return 1 - cin * STORAGE / (cin * STORAGE + load * STORAGE + load * cin)


def step_response(zeta, omega, t):
    """Unit step response of the two-pole loop."""
    if zeta < 1 - 1e-6:
        damped = omega * math.sqrt(1 - zeta ** 2)
        angle = math.atan2(math.sqrt(1 - zeta ** 2), zeta)
        return 1 - np.exp(-zeta * omega * t) / math.sqrt(1 - zeta ** 2) * np.sin(damped * t + angle)
    if zeta <= 1 + 1e-6:
        return 1 - (1 + omega * t) * np.exp(-omega * t)
    root = math.sqrt(zeta ** 2 - 1)
    fast, slow = omega * (zeta + root), omega * (zeta - root)
    return 1 - (fast / (fast - slow) * np.exp(-slow * t) + slow / (slow - fast) * np.exp(-fast * t))


def waveform(final, k, zeta, omega, slew, t):
    """Output change after a step: linear with kick, then a slewing segment.

    Equations (1) to (3) of "Effect of the Resonator Settling Behaviour on SC
    Band-Pass Sigma-Delta Modulator Performance and Carrier Frequency Error
    Measurement", Section II.
    """
    linear = lambda time: final * (1 - k + k * step_response(zeta, omega, time))
    output = linear(t)
    slope = np.gradient(output, t)
    direction = math.copysign(1.0, final)
    if np.max(direction * slope) <= slew:
        return output
    start = int(np.argmax(direction * slope >= slew))
    t1 = t[start]
    peak = int(np.argmax(direction * slope))
    scale = slew / np.max(direction * slope)
    settled_part = lambda time: scale * linear(time)
    shift = t[peak]
    rate = direction * slew
    t_end = t1 + (final * (1 - scale) + settled_part(shift) - linear(t1)) / rate
    output = np.where(t <= t1, output, linear(t1) + rate * (t - t1))
    after = t > t_end
    output[after] = settled_part(t[after] - t_end + shift) + final * (1 - scale)
    return output


def settling_time(final, k, zeta, omega, slew):
    t = np.arange(0, PHASE, TIME_STEP)
    output = waveform(final, k, zeta, omega, slew, t)
    outside = np.nonzero(np.abs(output - final) > TOLERANCE)[0]
    if len(outside) == 0:
        return 0.0
    if outside[-1] == len(t) - 1:
        return math.inf
    return float(t[outside[-1] + 1])


def worst_steps(count=4096):
    """Largest differential output change of each phase on a -6 dBFS tone."""
    x = loop.tone(count)
    bits, first, _ = loop.run(x, GAIN, NEXT_GAIN, DAC_GAIN)
    integrate = GAIN * (x - bits)[64:]
    reconnect = -(first[:-2] + first[1:-1])[64:]
    return {
        "phi1": FULL_SCALE * float(reconnect[np.argmax(np.abs(reconnect))]),
        "phi2": FULL_SCALE * float(integrate[np.argmax(np.abs(integrate))]),
    }


def evaluate(figures, cc, rz, steps, pole_target=0.0):
    """Settling of the worst step of each phase at one corner, None on a missed target."""
    result = {}
    for phase in ("phi1", "phi2"):
        loop_result = loop_figures(figures, phase, cc, rz)
        if loop_result is None or loop_result["pm"] < PM_TARGET or loop_result["pole2"] < pole_target:
            return None
        # A zero near the UGF flatters the two-pole model and leaves a slow doublet
        if loop_result["zero"] < ZERO_RATIO * loop_result["ugf"]:
            return None
        result[phase] = loop_result
    # Take damping from the margin of the loop itself, which already holds the
    # feedback factor, so the paper's division by f must not be repeated.
    for phase, loop_result in result.items():
        margin = min(loop_result["pm"], 89.0)
        zeta = 0.5 * math.sqrt(math.tan(math.radians(margin)))
        omega = 2 * zeta * 2 * math.pi * loop_result["ugf"]
        gain = 10 ** (loop_result["gain_db"] / 20)
        alpha = gain * loop_result["factor"] / (1 + gain * loop_result["factor"])
        final = alpha * steps[phase]
        loop_result["settle"] = settling_time(final, kick(phase, figures), zeta, omega,
                                              2 * loop_result["slew"])
        if loop_result["settle"] > WINDOW:
            return None
    return result


def search(tables, steps):
    """Largest settling margin at the worst corner within the current budget."""
    best = None
    for pair_gm_id in PAIR_GM_ID:
        for tail in TAIL_CURRENTS:
            for second in SECOND_CURRENTS:
                if tail + 2 * second * (1 + REPLICA_SHARE) > CURRENT_LIMIT:
                    continue
                width = widths(pair_gm_id, tail, second, tables)
                corner_figures = {}
                for corner in CORNERS:
                    corner_figures[corner] = small_signal(corner, tail, width, tables)
                    corner_figures[corner]["tail"] = tail
                headroom = CORNERS["slow_cold"]["vdd"] - VCMI - corner_figures["slow_cold"]["vgs_pair"]
                if headroom < TAIL_HEADROOM:
                    continue
                for cc in COMPENSATION:
                    for multiple in NULLING_MULTIPLES:
                        rz = multiple / corner_figures["typical"]["gm2"]
                        results = {}
                        for corner, figures in corner_figures.items():
                            results[corner] = evaluate(figures, cc, rz, steps,
                                                       POLE2_TARGET if corner == "fast_hot" else 0.0)
                            if results[corner] is None:
                                break
                        else:
                            worst = max(phase["settle"] for phases in results.values() for phase in phases.values())
                            key = (round(worst * 1e10), tail + 2 * second)
                            if best is None or key < best[0]:
                                best = (key, {"worst": worst, "pair_gm_id": pair_gm_id, "tail": tail,
                                              "second": second, "cc": cc, "rz": rz, "width": width,
                                              "figures": corner_figures, "results": results,
                                              "headroom": headroom})
    return None if best is None else best[1]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tables", type=Path, default=DEFAULT_OUT)
    parser.add_argument("--out", type=Path, default=Path("build/sizing/opamp.json"))
    args = parser.parse_args(argv)

    if not (args.tables / "typical" / "pmos.csv").is_file():
        print(f"FAIL: no gm/ID tables in {args.tables}, run python3 -m sisbam.tables first")
        return 1

    print("taking the worst steps from the behavioural loop")
    steps = worst_steps()
    print(f"worst step: phi1 {steps['phi1'] * 1e3:+.0f} mV, phi2 {steps['phi2'] * 1e3:+.0f} mV differential")

    print("searching tail current, second-stage current, Cc and Rz")
    try:
        found = search(args.tables, steps)
    except gmid.TableError as error:
        print(f"FAIL: {error}")
        return 1
    if found is None:
        print("FAIL: no point of the grid settles every corner within the window")
        return 1
    tail, second, cc, rz = found["tail"], found["second"], found["cc"], found["rz"]
    pair_gm_id, width, headroom = found["pair_gm_id"], found["width"], found["headroom"]
    corner_figures, results = found["figures"], found["results"]

    print(f"tail {tail * 1e6:.0f} uA, second stage {second * 1e6:.0f} uA per side at typical, "
          f"Cc {cc * 1e12:.2f} pF, Rz {rz:.0f} Ohm, input pair at gm/ID {pair_gm_id:.0f}")
    print(f"tail keeps {headroom * 1e3:.0f} mV at slow_cold")
    print("widths (um): " + ", ".join(f"{name} {value:.1f}" for name, value in width.items()))
    for corner, phases in results.items():
        figures = corner_figures[corner]
        total = tail + 2 * figures["second"] * (1 + REPLICA_SHARE)
        print(f"{corner}: second stage {figures['second'] * 1e6:.0f} uA, total {total * 1e6:.0f} uA, "
              f"gain {phases['phi2']['gain_db']:.1f} dB, p2 {phases['phi2']['pole2']:.2e} rad/s, "
              f"Cin {figures['input'] * 1e15:.0f} fF, averaging {figures['averaging'] / 1e3:.0f} kOhm")
        for phase, values in phases.items():
            print(f"  {phase}: f {values['factor']:.2f}, loop UGF {values['ugf'] / 1e6:.0f} MHz, "
                  f"PM {values['pm']:.1f} deg, SR {values['slew'] / 1e6:.0f} V/us, "
                  f"worst step settles in {values['settle'] * 1e9:.1f} ns")

    low_gain = [corner for corner, phases in results.items() if phases["phi2"]["gain_db"] < GAIN_TARGET_DB]
    if low_gain:
        print(f"note: open-loop gain is below {GAIN_TARGET_DB:.0f} dB at {', '.join(low_gain)}")
    slow = [corner for corner, phases in results.items()
            if min(phase["slew"] for phase in phases.values()) < SLEW_TARGET]
    if slow:
        print(f"note: slew rate is below {SLEW_TARGET / 1e6:.0f} V/us at {', '.join(slow)}")

    args.out.parent.mkdir(parents=True, exist_ok=True)
    record = {
        "tail_a": tail, "second_a": second, "cc_f": cc, "rz_ohm": rz, "pair_gm_id": pair_gm_id,
        "widths_um": width,
        "corners": {corner: {phase: {key: value for key, value in values.items()}
                             for phase, values in phases.items()} for corner, phases in results.items()},
    }
    args.out.write_text(json.dumps(record, indent=2) + "\n")
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
