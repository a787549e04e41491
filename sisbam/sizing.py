"""Two-pole settling of the op-amp as built."""

import argparse
import json
import math
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from sisbam import loop, stability_decks, tables
from sisbam.tables import CORNERS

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
FIRST_STAGE_WIRE = 10e-15

# Storage switches sit inside the loop, so their pole counts
STORAGE_SWITCH_OHM = 400.0
OUTPUT_WIRE = 20e-15
NETWORK_POINTS = 100

# Corner models, references and bias beside tables.CORNERS
PASSIVES = {"typical": "typ", "slow_cold": "wcs", "fast_hot": "bcs"}
VREFP = 0.9
VREFN = 0.3
IBIAS = 10e-6
VCMI = VREFN
VCMO = (VREFP + VREFN) / 2

# Settling window and targets
FULL_SCALE = VREFP - VREFN
TOLERANCE = 0.0005 * FULL_SCALE
WINDOW = 26e-9
PHASE = 29e-9
TIME_STEP = 10e-12
PM_TARGET = 65.0
GAIN_TARGET_DB = 60.0
AGREEMENT = 0.10
FREQUENCIES = np.logspace(5, 10.5, 600)

# Devices of the op-amp that the model reads
OPAMP = Path("spice/sisbam_opamp.spice")
# resonator parents, which the sign-off configuration does not list
PARENTS = ("sisbam_res1", "sisbam_res2")
BIAS = Path("spice/sisbam_bias.spice")
CONFIG = Path("signoff/sisbam.toml")


ROLES = {"tail": "XMtail", "pair": "XMinp", "load": "XMloadp", "averaging": "XMaveragep",
         "driver": "XMdrivep", "source": "XMsourcep", "replica": "XMreplica", "diode": "XMdiode",
         "foot": "XMpdp"}
QUANTITIES = ("ids", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cgb", "cdd", "cdg", "cds", "csg", "csd", "css",
              "cgsol", "cgdol", "cjs", "cjd")


# Transcapacitances keep their sign, because the driver's cds is negative
SIGNED = ("cdd", "cdg", "cds", "csg", "csd", "css")


class SizingError(RuntimeError):
    """Raised on a bad netlist, a failed run or an unreadable result."""


def library_cells():
    """Block cells of the sign-off configuration, so the decks include each one."""
    with open(CONFIG, "rb") as handle:
        cells = tomllib.load(handle).get("library", {}).get("cells", [])
    if "sisbam_opamp" not in cells or "sisbam_res1_network" not in cells:
        raise SystemExit(f"sizing: {CONFIG} lists no op-amp or first resonator among {cells}")
    return cells + list(PARENTS)


def drawn(path=OPAMP):
    """Kind, width, length and fingers of each role's device, and Cc, Rz and the averaging cap."""
    text = path.read_text() if path.is_file() else ""
    if not text:
        raise SizingError(f"missing netlist {path}")
    found = {}
    for role, name in ROLES.items():
        match = re.search(rf"^{name}\s+(?:\S+\s+){{4}}sg13_lv_(nmos|pmos)\s+([^;\n]*)", text, re.MULTILINE)
        if not match:
            raise SizingError(f"{path}: no device {name}")
        values = dict(re.findall(r"(\w+)=([0-9.]+)", match.group(2)))
        found[role] = {"kind": match.group(1), "w_um": float(values["w"]), "l_um": float(values["l"]),
                       "fingers": int(values.get("ng", 1))}
    for role, name, model in (("cc", "XCcp", "cap_cmim"), ("average_cap", "XCaveragep", "cap_cmim"),
                              ("rz", "XRzp", "rppd")):
        match = re.search(rf"^{name}\s+(?:\S+\s+){{2,3}}{model}\s+([^;\n]*)", text, re.MULTILINE)
        if not match:
            raise SizingError(f"{path}: no {model} {name}")
        values = dict(re.findall(r"(\w+)=([0-9.]+)", match.group(1)))
        found[role] = {"model": model, "w_um": float(values["w"]), "l_um": float(values["l"])}
    return found


def corner_header(corner):
    setting = CORNERS[corner]
    passive = PASSIVES[corner]
    return [
        f".lib cornerMOSlv.lib mos_{setting['process']}",
        f".lib cornerRES.lib res_{passive}",
        f".lib cornerCAP.lib cap_{passive}",
        f".temp {setting['temp']}",
        f".param vdd={setting['vdd']} vrefp={VREFP} vrefn={VREFN} ibias={IBIAS}",
    ]


def device_vector(role, geometry):
    scope = "xbias" if role == "diode_bias" else "xop"
    return f"@n.{scope}.{ROLES.get(role, 'XMpdiode').lower()}.n{tables.DEVICES[geometry['kind']]}"


def operating_deck(corner, geometry):
    """The op-amp as built with its bias, inputs at VCMI and outputs held at VCMO.

    No phase runs, so the idle switches tie the CMFB node to the replica, and
    the output sources take up what the drivers and sources do not share.
    """
    roles = dict(geometry)
    roles["diode_bias"] = {"kind": "pmos"}
    lines = [f"* Sisbam op-amp operating point, {corner}"] + corner_header(corner)
    lines += [f".include {(Path.cwd() / BIAS).resolve()}", f".include {(Path.cwd() / OPAMP).resolve()}",
              "Vvdd vdd 0 {vdd}", "Vbias_supply bias_supply 0 {vdd}", "Ibias bias_supply ibias {ibias}",
              "Vrefp refp 0 {vrefp}", "Vrefn refn 0 {vrefn}", "Vpd pd 0 0", "Vpdb pdb 0 {vdd}",
              "Vphi1 phi1 0 0", "Vphi1b phi1b 0 {vdd}", "Vphi2 phi2 0 0", "Vphi2b phi2b 0 {vdd}", "Vrst rst 0 {vdd}",
              f"Vinp inp 0 {VCMI}", f"Vinn inn 0 {VCMI}", f"Voutp outp 0 {VCMO}", f"Voutn outn 0 {VCMO}",
              "Xbias ibias pbias nbias pd pdb vdd 0 sisbam_bias",
              "Xop inp inn outp outn cmfb cmfb refp refn pbias nbias phi1 phi1b phi2 phi2b rst pdb vdd 0 sisbam_opamp"]

    # Copy Cc and Rz, measured by AC at 1 MHz and by DC
    cc, rz = geometry["cc"], geometry["rz"]
    average = geometry["average_cap"]
    lines += [f"XCtest ctest 0 cap_cmim w={cc['w_um']}u l={cc['l_um']}u",
              "Vctest ctest 0 dc 0 ac 1",
              f"XCavg cavg 0 cap_cmim w={average['w_um']}u l={average['l_um']}u",
              "Vcavg cavg 0 dc 0 ac 1",
              f"XRtest rtest 0 0 rppd w={rz['w_um']}u l={rz['l_um']}u",
              "Vrtest rtest 0 0.1"]
    vectors = [f"{device_vector(role, roles[role])}[{name}]"
               for role in list(ROLES) + ["diode_bias"] for name in QUANTITIES]
    lines += [".control", "set num_threads=1", "op"]
    for role in list(ROLES) + ["diode_bias"]:
        for name in QUANTITIES:
            lines.append(f"print {device_vector(role, roles[role])}[{name}]")
    lines += ["print i(vvdd) i(vrtest)", "ac lin 1 1meg 1meg",
              "let cc_f = mag(i(vctest))/(2*pi*1e6)", "let cavg_f = mag(i(vcavg))/(2*pi*1e6)",
              "print cc_f cavg_f", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_ngspice(folder, name, text, kit):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(tables.spiceinit(kit))
    (folder / name).write_text(text)
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / (Path(name).stem + ".log")).write_text(log)
    if result.returncode != 0 or re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE):
        raise SizingError(f"ngspice failed on {folder / name}, see its log")
    return log


def parse_prints(log):
    values = {}
    for match in re.finditer(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$", log, re.MULTILINE):
        values[match.group(1).lower()] = float(match.group(2))
    return values


def operating_point(corner, geometry, folder, kit):
    """Currents and small-signal values of each role at one corner."""
    log = run_ngspice(folder / corner, "operating.sp", operating_deck(corner, geometry), kit)
    values = parse_prints(log)
    roles = dict(geometry)
    roles["diode_bias"] = {"kind": "pmos"}
    point = {}
    for role in list(ROLES) + ["diode_bias"]:
        entry = {}
        for name in QUANTITIES:
            key = f"{device_vector(role, roles[role])}[{name}]".lower()
            if key not in values:
                raise SizingError(f"{corner}: the operating point does not print {key}")
            entry[name] = values[key] if name in SIGNED else abs(values[key])
        entry["ctot"] = entry["cgg"] + entry["cgsol"] + entry["cgdol"]
        point[role] = entry
    for key in ("i(vvdd)", "i(vrtest)", "cc_f", "cavg_f"):
        if key not in values:
            raise SizingError(f"{corner}: the operating point does not print {key}")
    point["supply_a"] = abs(values["i(vvdd)"])
    point["rz_ohm"] = 0.1 / abs(values["i(vrtest)"])
    point["cc_f"] = values["cc_f"]
    point["average_cap_f"] = values["cavg_f"]
    return point


def network_deck(corner, phase, cin):
    """stability1's circuit frozen in a phase, with a stand-in for each op-amp.

    The stand-in holds the summing nodes and outputs at VCMI and VCMO through
    1 GOhm and puts the pair's gate capacitance on each summing node. AC
    drives the first resonator's outputs differentially, so the current and
    the summing-node voltages give the load and feedback factor of the
    switches and capacitors as drawn.
    """
    levels = stability_decks.frozen(phase)
    lines = [f"* Sisbam feedback network of the first resonator, {phase}, {corner}"] + corner_header(corner)
    for cell in [cell for cell in library_cells() if cell != "sisbam_opamp"]:
        lines.append(f".include {(Path.cwd() / 'spice' / (cell + '.spice')).resolve()}")
    lines += [".subckt sisbam_opamp inp inn outp outn cmfb cmgate refp refn pbias nbias phi1 phi1b phi2 phi2b rst pdb vdd vss",
              f"Cinp inp vss {cin:.6g}", f"Cinn inn vss {cin:.6g}",
              "Rinp inp inputs 1g", "Rinn inn inputs 1g", f"Vinputs inputs vss {VCMI}",
              "Routp outp outputs 1g", "Routn outn outputs 1g", f"Voutputs outputs vss {VCMO}",
              ".ends sisbam_opamp",
              "Vvdd vdd 0 {vdd}", "Vrefp refp_src 0 {vrefp}", "Vrefn refn_src 0 {vrefn}",
              "Rrefp refp_src refp 20", "Rrefn refn_src refn 20", "Crefp refp 0 20p", "Crefn refn 0 20p",
              "Vpbias pbias 0 0", "Vnbias nbias 0 0", "Vpdb pdb 0 {vdd}"]
    for name, level in stability_decks.control_lines(levels, False):
        lines.append(f"V{name} {name} 0 {'{vdd}' if level else '0'}")
    ports = ("refp refn bit bitb phi1 phi1b phi1a phi2 phi2b phi2a "
             "sad sadb sbd sbdb sac sacb sbc sbcb rst rstb pbias nbias pdb vdd 0")
    lines += ["Vcarrier carrier 0 {(vrefp + vrefn) / 2}", "Rinp carrier inp 1k", "Rinn carrier inn 1k",
              f"Xdut inp inn o1p o1n {ports} sisbam_res1",
              f"Xload o1p o1n o2p o2n {ports} sisbam_res2",
              "Cw_o1p o1p 0 15f", "Cw_o1n o1n 0 15f",
              f"Vdrivep o1p 0 dc {VCMO} ac 0.5", f"Vdriven o1n 0 dc {VCMO} ac 0.5 180",
              ".option rshunt=1e12",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"ac dec {NETWORK_POINTS} {FREQUENCIES[0]:.6g} {FREQUENCIES[-1]:.6g}",
              "let load_re = real(-(i(vdrivep) - i(vdriven)))",
              "let load_im = imag(-(i(vdrivep) - i(vdriven)))",
              "let factor_re = real(v(xdut.sump) - v(xdut.sumn))",
              "let factor_im = imag(v(xdut.sump) - v(xdut.sumn))",
              "wrdata network.txt load_re load_im factor_re factor_im",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_columns(path, needed, what):
    """Named columns of a wrdata file with a header line of vector names."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"missing {what} {path}")
    with open(path) as handle:
        names = [name.lower() for name in handle.readline().split()]
        try:
            rows = np.array([[float(value) for value in line.split()] for line in handle if line.strip()])
        except ValueError as error:
            raise SizingError(f"{path}: unreadable row ({error})")
    if rows.ndim != 2 or len(rows) < 2 or any(name not in names for name in needed):
        raise SizingError(f"{path} holds no {', '.join(needed)}")
    return {name: rows[:, names.index(name)] for name in needed}


def read_network(path):
    """Admittance of one output (S) and feedback factor, complex, on the model's frequency grid."""
    column = read_columns(path, ("frequency", "load_re", "load_im", "factor_re", "factor_im"),
                          "network response")
    frequency = column["frequency"]
    if frequency[0] > FREQUENCIES[0] * 1.001 or frequency[-1] < FREQUENCIES[-1] * 0.999:
        raise SizingError(f"{path} does not span {FREQUENCIES[0]:.3g} to {FREQUENCIES[-1]:.3g} Hz")

    # Interpolate on log frequency, where 1 V differential puts 0.5 V on each output
    at = lambda name: np.interp(np.log(FREQUENCIES), np.log(frequency), column[name])
    load = at("load_re") + 1j * at("load_im")
    factor = at("factor_re") + 1j * at("factor_im")
    return {"load": load, "factor": factor}


def network_response(corner, phase, cin, folder, kit):
    """Load and feedback factor of one phase's switches and capacitors from an AC run."""
    place = folder / corner / phase
    run_ngspice(place, "network.sp", network_deck(corner, phase, cin), kit)
    return read_network(place / "network.txt")


def small_signal(geometry, point):
    """Conductances and capacitances of the op-amp's half circuit from an operating point."""
    pair, load, driver, source, foot = (point[role] for role in ("pair", "load", "driver", "source", "foot"))
    junction = pair["cjd"] + load["cjd"] + point["averaging"]["cjd"]
    return {
        "tail": point["tail"]["ids"],
        "second": driver["ids"],
        "gm1": pair["gm"],
        "g1": pair["gds"] + load["gds"] + point["averaging"]["gds"],
        "gm2": driver["gm"],
        "g2": driver["gds"] + source["gds"],
        "input": pair["ctot"],
        "c1": driver["cgb"] + junction + FIRST_STAGE_WIRE + point["average_cap_f"],
        "own": source["cjd"] + source["cdd"] + source["cgdol"],
        "input_drain": pair["cgdol"],
        "input_transfer": pair["cdg"],
        "gate_source": driver["cgs"] + driver["cgsol"],
        "gate_drain": driver["cgd"] + driver["cgdol"],
        "drain": driver["cdd"] + driver["cgdol"] + driver["cjd"],
        "drain_gate": driver["cdg"] + driver["cgdol"],
        "drain_source": driver["cds"],
        "source": driver["css"] + driver["cgsol"] + driver["cjs"],
        "source_gate": driver["csg"] + driver["cgsol"],
        "source_drain": driver["csd"],
        "body": driver["gmb"],
        "driver_gds": driver["gds"],
        "foot": foot["gds"],
        "sink": foot["cdd"] + foot["cgdol"] + foot["cjd"],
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


def half_circuit_gain(figures, cc, rz, outside, s):
    """Differential gain of the op-amp from a nodal solution of its half circuit.

    The nodes are the first-stage output, the Rz-Cc node, the output and the
    driver's source above the power-down foot. Each device's drain and source
    carry its own transcapacitances (cdg, cds and the like from the operating
    point), so the pair's and driver's gate-to-drain charge adds its right
    half-plane zero and the foot's resistance degenerates the driver. Figures
    without a foot hold the source node at ground and treat the driver's
    gate-drain capacitance as a plain capacitor.
    """
    zeros = np.zeros_like(s)
    get = lambda name, default=0.0: s * figures.get(name, default)
    gate_source, gate_drain = get("gate_source"), get("gate_drain")
    miller = s * cc
    gm2, body = figures["gm2"], figures.get("body", 0.0)
    driver_gds = figures.get("driver_gds", figures["g2"])
    source_gds = figures["g2"] - driver_gds
    drain_gate = get("drain_gate", figures.get("gate_drain", 0.0))
    first = [figures["g1"] + s * figures["c1"] + 1 / rz + gate_source + gate_drain + get("input_drain"),
             zeros - 1 / rz, -gate_drain, -gate_source]
    middle = [zeros - 1 / rz, 1 / rz + miller, -miller, zeros]
    output = [gm2 - drain_gate, -miller, source_gds + driver_gds + outside + miller + get("drain"),
              zeros - gm2 - body - driver_gds - get("drain_source")]
    if "foot" in figures:
        source = [zeros - gm2 - get("source_gate"), zeros, zeros - driver_gds - get("source_drain"),
                  gm2 + body + driver_gds + figures["foot"] + get("source") + get("sink")]
    else:
        source = [zeros, zeros, zeros, zeros + 1]
    matrix = np.array([first, middle, output, source]).transpose(2, 0, 1)
    drive = np.zeros((len(s), 4), dtype=complex)
    drive[:, 0] = get("input_drain") + get("input_transfer") - figures["gm1"]
    return np.linalg.solve(matrix, drive[..., None])[:, 2, 0]


def loop_figures(figures, phase, cc, rz, network=None):
    """Loop UGF (Hz), phase margin (deg), slew rate (V/s, one output), gain, p2 and zero.

    With a network (network_response), the feedback factor and the output's
    load of the switches and capacitors come from its AC run, and the op-amp
    adds only its own junctions, wire and CMFB capacitors.
    """
    s = 2j * math.pi * FREQUENCIES
    if network is None:
        factor, series, load, _ = phase_network(phase, figures)
        effective = load + series
        outside = s * effective
        feedback = factor / (1 + s * STORAGE_SWITCH_OHM * series)
    else:
        cmfb = CMFB_MAIN + (CMFB_REFRESH if phase == "phi2" else 0.0)
        own = figures["own"] + OUTPUT_WIRE + cmfb
        outside = network["load"] + s * own
        feedback = network["factor"]
        factor = float(abs(feedback[0]))
        effective = float(network["load"][0].imag / s[0].imag) + own
    gain = half_circuit_gain(figures, cc, rz, outside, s)
    loop_gain = feedback * gain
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


def settling_time(final, k, zeta, omega, slew, edge=None):
    """Time to stay within the tolerance of the final value after a step.

    With an edge (the input's share of its step on the model's time grid),
    the linear response is the step response convolved with that edge, and
    slewing is left out because a slow edge keeps the output below the slew
    rate.
    """
    t = np.arange(0, PHASE, TIME_STEP)
    if edge is None:
        output = waveform(final, k, zeta, omega, slew, t)
    else:
        edge = np.asarray(edge, dtype=float)
        if edge.shape != t.shape:
            raise SizingError(f"an edge of {edge.size} points does not fit the {t.size}-point time grid")
        response = final * (1 - k + k * step_response(zeta, omega, t))
        output = np.convolve(np.diff(edge, prepend=0.0), response)[:len(t)]
    outside = np.nonzero(np.abs(output - final) > TOLERANCE)[0]
    if len(outside) == 0:
        return 0.0
    if outside[-1] == len(t) - 1:
        return math.inf
    return float(t[outside[-1] + 1])


def model_grid():
    return np.arange(0, PHASE, TIME_STEP)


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




def analyse(figures, cc, rz, steps, edges=None, networks=None):
    """Loop figures and the worst step's settling of each phase at one corner."""
    edges = edges or {}
    networks = networks or {}
    result = {}
    for phase in ("phi1", "phi2"):
        values = loop_figures(figures, phase, cc, rz, networks.get(phase))
        if values is None:
            raise SizingError("the loop gain never falls below 1 in the frequency grid")

        # Take damping from the loop's own margin, which already holds f
        margin = min(values["pm"], 89.0)
        zeta = 0.5 * math.sqrt(math.tan(math.radians(margin)))
        omega = 2 * zeta * 2 * math.pi * values["ugf"]
        gain = 10 ** (values["gain_db"] / 20)
        alpha = gain * values["factor"] / (1 + gain * values["factor"])
        final = alpha * steps[phase]
        values["settle"] = settling_time(final, kick(phase, figures), zeta, omega, 2 * values["slew"],
                                         edges.get(phase))
        result[phase] = values
    return result


def transient_settling(path, periods, tolerance=TOLERANCE):
    """Settling time (s), size (V) and plate edge of every phi2 transfer in a wrdata file.

    Each transfer starts where phi2 crosses half its swing upward and ends
    0.3 ns before phi2a crosses back, where the summing-node switch starts to
    open, and the value there is taken as settled. The edge is the DAC plates'
    differential share of their step on the model's time grid.
    """
    column = read_columns(path, ("time", "v(o1p)", "v(o1n)", "v(phi2)", "v(phi2a)", "v(xdut.xnetwork.platep)",
                                 "v(xdut.xnetwork.platen)"), "transient output")
    time = column["time"]
    output = column["v(o1p)"] - column["v(o1n)"]
    plates = column["v(xdut.xnetwork.platep)"] - column["v(xdut.xnetwork.platen)"]

    def crossings(wave):
        half = 0.5 * (np.max(wave) + np.min(wave))
        high = wave > half
        return np.nonzero(~high[:-1] & high[1:])[0] + 1, np.nonzero(high[:-1] & ~high[1:])[0] + 1

    rises, _ = crossings(column["v(phi2)"])
    _, falls = crossings(column["v(phi2a)"])
    grid = model_grid()
    transfers = []
    for period in periods:
        start = [index for index in rises if period[0] <= time[index] < period[1]]
        stop = [index for index in falls if period[0] <= time[index] < period[1] + 5e-9]
        if not start or not stop:
            raise SizingError(f"{path}: no phi2 between {period[0] * 1e9:.1f} and {period[1] * 1e9:.1f} ns")
        begin = start[0]
        end = int(np.searchsorted(time, time[stop[-1]] - 0.3e-9))
        if end <= begin:
            raise SizingError(f"{path}: phi2 at {time[begin] * 1e9:.1f} ns is too short")
        settled = output[end]
        outside = np.nonzero(np.abs(output[begin:end + 1] - settled) > tolerance)[0]
        settle = 0.0 if len(outside) == 0 else float(time[begin + outside[-1] + 1] - time[begin])
        plate_step = plates[end] - plates[begin - 1]
        if abs(plate_step) < 1e-6:
            raise SizingError(f"{path}: the DAC plates do not move in phi2 at {time[begin] * 1e9:.1f} ns")
        edge = (np.interp(time[begin] + grid, time, plates) - plates[begin - 1]) / plate_step
        transfers.append({"start_s": float(time[begin]), "step_v": float(settled - output[begin - 1]),
                          "settle_s": settle, "edge": edge})
    return transfers


def run_transient(corner, folder, kit, swing, reuse=False):
    """Every phi2 transfer of stability1's circuit with a differential DC input."""
    period = stability_decks.T * 1e-9
    periods = [(k * period, (k + 1) * period) for k in range(stability_decks.RESET, stability_decks.CYCLES)]
    if reuse:
        return transient_settling(folder / corner / "settling.txt", periods)
    text = stability_decks.settling_deck(swing)
    header = [f"* Sisbam settling of the first resonator, {corner}"] + corner_header(corner)
    for cell in library_cells():
        header.append(f".include {(Path.cwd() / 'spice' / (cell + '.spice')).resolve()}")
    body = text.split("\n", 1)[1]
    run_ngspice(folder / corner, "settling.sp", "\n".join(header) + "\n" + body, kit)
    return transient_settling(folder / corner / "settling.txt", periods)


def worst_transfer(transfers):
    return max(transfers, key=lambda transfer: abs(transfer["step_v"]))


def agreement(model, transient):
    """Relative difference of the model's settling time from the transient's."""
    if transient <= 0:
        raise SizingError("the transient's transfer settles at once, so no agreement can be taken")
    return (model - transient) / transient


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=Path("build/sizing"))
    parser.add_argument("--transient", action="store_true",
                        help="also run stability1's circuit and compare the settling of its worst phi2 step")
    parser.add_argument("--reuse", action="store_true",
                        help="with --transient, read the transients that the last run left in --out")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    args = parser.parse_args(argv)

    try:
        kit = tables.kit_root()
        geometry = drawn()
    except (SizingError, SystemExit) as error:
        print(f"FAIL: {error}")
        return 1

    print("taking the worst steps from the behavioural loop")
    steps = worst_steps()
    print(f"worst step: phi1 {steps['phi1'] * 1e3:+.0f} mV, phi2 {steps['phi2'] * 1e3:+.0f} mV differential")

    # Run the op-amp as built at every corner
    print(f"running the operating point of {OPAMP} at {len(CORNERS)} corners")
    try:
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            jobs = {corner: pool.submit(operating_point, corner, geometry, args.out, kit) for corner in CORNERS}
            points = {corner: job.result() for corner, job in jobs.items()}
    except SizingError as error:
        print(f"FAIL: {error}")
        return 1

    # Take each phase's load and feedback factor from the drawn network
    print(f"running the AC of the first resonator's switches and capacitors in both phases at {len(CORNERS)} corners")
    try:
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            jobs = {(corner, phase): pool.submit(network_response, corner, phase,
                                                 small_signal(geometry, points[corner])["input"],
                                                 args.out / "network", kit)
                    for corner in CORNERS for phase in ("phi1", "phi2")}
            networks = {corner: {phase: jobs[(corner, phase)].result() for phase in ("phi1", "phi2")}
                        for corner in CORNERS}
    except SizingError as error:
        print(f"FAIL: {error}")
        return 1

    # Model each corner from its simulated currents
    record = {"steps_v": steps, "corners": {}}
    for corner, point in points.items():
        figures = small_signal(geometry, point)
        try:
            results = analyse(figures, point["cc_f"], point["rz_ohm"], steps, networks=networks[corner])
        except SizingError as error:
            print(f"FAIL: {corner}: {error}")
            return 1
        opamp_current = point["supply_a"]
        print(f"{corner}: tail {figures['tail'] * 1e6:.1f} uA, driver {figures['second'] * 1e6:.1f} uA, "
              f"source {point['source']['ids'] * 1e6:.1f} uA, replica {point['replica']['ids'] * 1e6:.1f} uA, "
              f"bias diode {point['diode_bias']['ids'] * 1e6:.2f} uA, op-amp and bias {opamp_current * 1e6:.0f} uA")
        print("  gm/ID " + ", ".join(f"{role} {point[role]['gm'] / point[role]['ids']:.1f}"
                                 for role in ("pair", "load", "driver", "source")))
        print(f"  "
              f"Cc {point['cc_f'] * 1e12:.3f} pF, Rz {point['rz_ohm']:.0f} Ohm, "
              f"Cin {figures['input'] * 1e15:.0f} fF, C1 {figures['c1'] * 1e15:.0f} fF, "
              f"gain {results['phi2']['gain_db']:.1f} dB")
        for phase, values in results.items():
            print(f"  {phase}: f {values['factor']:.3f}, load {values['load'] * 1e12:.2f} pF, loop UGF {values['ugf'] / 1e6:.1f} MHz, "
                  f"PM {values['pm']:.1f} deg, SR {values['slew'] / 1e6:.0f} V/us, "
                  f"worst step settles in {values['settle'] * 1e9:.1f} ns")
        record["corners"][corner] = {"currents_a": {role: point[role]["ids"] for role in list(ROLES) + ["diode_bias"]},
                                     "supply_a": opamp_current, "cc_f": point["cc_f"], "rz_ohm": point["rz_ohm"],
                                     "phases": results}

    failed = []
    late = [corner for corner, values in record["corners"].items()
            if max(phase["settle"] for phase in values["phases"].values()) > WINDOW]
    if late:
        failed.append(f"the worst step settles after the {WINDOW * 1e9:.0f} ns window at {', '.join(late)}")
    low_margin = [corner for corner, values in record["corners"].items()
                  if min(phase["pm"] for phase in values["phases"].values()) < PM_TARGET]
    if low_margin:
        print(f"note: the model's loop margin is below the {PM_TARGET:.0f} deg target at {', '.join(low_margin)}")
    low_gain = [corner for corner, values in record["corners"].items()
                if values["phases"]["phi2"]["gain_db"] < GAIN_TARGET_DB]
    if low_gain:
        print(f"note: open-loop gain is below {GAIN_TARGET_DB:.0f} dB at {', '.join(low_gain)}")

    # Compare with the transient of stability1's circuit
    if args.transient:

        swing = abs(steps["phi2"]) / GAIN - FULL_SCALE
        print(f"running stability1's circuit with a {swing * 1e3:.0f} mV differential DC input at "
              f"{len(CORNERS)} corners, {args.jobs} at a time")
        try:
            with ThreadPoolExecutor(max_workers=args.jobs) as pool:
                jobs = {corner: pool.submit(run_transient, corner, args.out / "transient", kit, swing, args.reuse)
                        for corner in CORNERS}
                measured = {corner: job.result() for corner, job in jobs.items()}
        except SizingError as error:
            print(f"FAIL: {error}")
            return 1
        print("the model now takes the DAC plates' own edge from each corner's transient")
        print("corner     step (mV)  transient (ns)  model (ns)  difference")
        for corner, transfers in measured.items():
            worst = worst_transfer(transfers)
            point = points[corner]
            with_edge = analyse(small_signal(geometry, point), point["cc_f"], point["rz_ohm"], steps,
                                {"phi2": worst["edge"]}, networks[corner])
            model = with_edge["phi2"]["settle"]
            try:
                difference = agreement(model, worst["settle_s"])
            except SizingError as error:
                print(f"FAIL: {corner}: {error}")
                return 1
            print(f"{corner:<10} {worst['step_v'] * 1e3:+9.0f}  {worst['settle_s'] * 1e9:14.1f}  "
                  f"{model * 1e9:10.1f}  {difference * 100:+9.1f} %")
            record["corners"][corner]["transient"] = {
                "settle_s": [transfer["settle_s"] for transfer in transfers],
                "step_v": [transfer["step_v"] for transfer in transfers],
                "model_with_edge_s": model, "difference": difference}
            if abs(difference) > AGREEMENT:
                failed.append(f"{corner}: the model's settling differs from the transient's by "
                              f"{difference * 100:+.1f} %, more than {AGREEMENT * 100:.0f} %")

    args.out.mkdir(parents=True, exist_ok=True)
    (args.out / "opamp.json").write_text(json.dumps(record, indent=2, default=float) + "\n")
    print(f"wrote {args.out / 'opamp.json'}")
    for message in failed:
        print(f"FAIL: {message}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
