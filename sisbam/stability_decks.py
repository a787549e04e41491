"""Stability bench decks, benches/stability1.sp and benches/stability2.sp."""

import sys
from pathlib import Path

T = 62.5
RESET = 4
RUN = 3
CYCLES = RESET + RUN
LAST = CYCLES - 1
STORAGE = ("sad", "sbd", "sac", "sbc")
HOLD = "1meg"
PROBE_NODES = ("firstp", "firstn", "firstcm", "tail", "cmref")
BIAS_GUESSES = (("ibias", 0.45), ("pbias", 0.65), ("nbias", 0.45))
LATCH_GUESSES = (("xcomparator.latchp", 1.1), ("xcomparator.latchn", 1.1), ("decision", 1.1), ("decisionb", 0))
PROBED = "stability_res{number}"
# the first resonator's probed copy, written from its extracted netlist
EXTRACTED_PROBED = "build/layout/stability_res1.spice"
NETWORK_SIDE = ("sump", "sumn", "cmfb")
OPAMP_SIDE = ("gate_inp", "gate_inn", "cmgate")

# A node read that finds nothing leaves -1 V, which no held node can match
UNREAD = -1
FAILING = {"op_error": 1000, "out_error": 1000, "control_error": 1000, "cmfb_plate_error": 1000,
           "pm": 0, "cm_pm": 0, "ugf": 0, "cm_ugf": 0, "gain": 0, "out_cm": 0}


def fmt(value):
    return f"{value:.4g}n"


def pwl(points):
    return "pwl(" + " ".join(f"{fmt(t)} {v}" for t, v in points) + ")"


def storage_levels(name):
    """(time ns, 0/1) of a storage phase: reset holds sad and sbd on."""
    index = STORAGE.index(name)
    release = RESET * T + 0.2
    on = index < 2
    points = [(0, int(on))]
    for k in range(RESET, CYCLES + 1):
        mine = k % 4 == index
        if k == RESET and on and not mine:
            points += [(release, 1), (release + 0.2, 0)]
        if mine and not (k == RESET and on):
            points += [(k * T + 0.7, 0), (k * T + 0.9, 1)]
        if mine:
            points += [(k * T + 61.8, 1), (k * T + 62.0, 0)]
    return points


def bit_levels():
    points = [(0, 1)]
    for k in range(CYCLES + 1):
        points += [(k * T + 31.0, (k - 1) % 2), (k * T + 31.2, k % 2)]
    return points


def source(name, node, points, invert, param):
    levels = [(t, ("{vdd}" if (v ^ invert) else "0")) for t, v in points]
    return f"V{name} {node} 0 dc {{{param}}} {pwl(levels)}"


def idle_plates():
    """Plates of the storage pair that the frozen cycle leaves open."""
    idle = "b" if STORAGE[LAST % 4][1] == "a" else "a"
    return tuple(f"{side}_{idle}{number}" for number in (1, 2) for side in ("top", "bottom"))


def floating(cell, phase):
    """Capacitor plates that touch only open switches in a frozen phase."""
    plates = idle_plates()
    if cell == "sisbam_res2":
        plates += ("dacp", "dacn") if phase == "phi1" else ("platep", "platen")
    return plates


def floating_all(cell):
    return tuple(dict.fromkeys(floating(cell, "phi1") + floating(cell, "phi2")))


def guides(strobe):
    """(node, parameter, first guess) of nodes that .nodeset starts at their transient values."""
    return [(node, "guess_" + node.replace("xcomparator.", ""), guess)
            for node, guess in BIAS_GUESSES + (LATCH_GUESSES if strobe else ())]


def frozen(phase):
    """DC level (0/1) of every control line in a frozen phase of the last cycle."""
    one = phase == "phi1"
    bit = (LAST - 1) % 2 if one else LAST % 2
    levels = {"phi1": one, "phi1a": one, "phi2": not one, "phi2a": not one, "rst": False, "bit": bit,
              "strobe": not one}
    for index, name in enumerate(STORAGE):
        levels[name] = LAST % 4 == index
    return levels


def controls(strobe):
    lines = ["* clock phases, 200 ps edges, held at DC when frozen"]
    pulses = {
        "phi1": (0.5, 29.8), "phi1a": (0.5, 29.3), "phi2": (31.75, 29.8), "phi2a": (31.75, 29.3),
    }
    for name, (delay, width) in pulses.items():
        lines.append(f"V{name} {name} 0 dc {{{name}_dc}} pulse(0 {{vdd}} {delay}n 0.2n 0.2n {width}n {T}n)")
        if not name.endswith("a"):
            lines.append(f"V{name}b {name}b 0 dc {{{name}b_dc}} pulse({{vdd}} 0 {delay}n 0.2n 0.2n {width}n {T}n)")
    if strobe:
        lines.append(f"Vstrobe strobe 0 dc {{strobe_dc}} pulse(0 {{vdd}} 30.6n 0.2n 0.2n 31.0n {T}n)")
    lines += ["", "* storage phases, reset and bit"]
    for name in STORAGE:
        points = storage_levels(name)
        lines.append(source(name, name, points, False, f"{name}_dc"))
        lines.append(source(name + "b", name + "b", points, True, f"{name}b_dc"))
    reset = [(0, 1), (RESET * T + 0.2, 1), (RESET * T + 0.4, 0)]
    lines.append(source("rst", "rst", reset, False, "rst_dc"))
    lines.append(source("rstb", "rstb", reset, True, "rstb_dc"))
    lines.append(source("bit", "bit", bit_levels(), False, "bit_dc"))
    lines.append(source("bitb", "bitb", bit_levels(), True, "bitb_dc"))
    return lines


def param_lines(resonators, strobe):
    names = ["phi1", "phi1b", "phi1a", "phi2", "phi2b", "phi2a", "rst", "rstb", "bit", "bitb"]
    names += [n for s in STORAGE for n in (s, s + "b")]
    if strobe:
        names.append("strobe")
    defaults = " ".join(f"{n}_dc=0" for n in names)
    lines = [f".param {defaults}", ".param hold=1e15"]
    lines.append(".param " + " ".join(f"{param}={guess}" for node, param, guess in guides(strobe)))
    for tag, instance, cell, flat in resonators:
        held = " ".join(f"{tag}_{n}=0.3" for n in ("sump", "sumn")) + f" {tag}_cmfb=0.65"
        guesses = " ".join(f"{tag}_{n}=0.5" for n in PROBE_NODES + ("outp", "outn"))
        lines.append(f".param {held} {guesses}")
        plates = " ".join(f"{tag}_{n}=0.6 hold_{tag}_{n}=1e15" for n in floating_all(cell))
        lines.append(f".param {plates}")
    return lines


def inside(instance, leaf, node, flat):
    """A node of the op-amp or network leaf under a resonator instance.

    In a flat extracted netlist the leaf's nets keep its instance name as a
    prefix (xopamp/firstp becomes xopamp_firstp)."""
    return f"{instance}.{leaf}_{node}" if flat else f"{instance}.{leaf}.{node}"


def held_nets(tag, instance):
    """Summing and CMFB nodes, which are deck nets on the probed copy and parent nets on the load."""
    if tag == "dut":
        return {node: node for node in NETWORK_SIDE}
    return {node: f"{instance}.{node}" for node in NETWORK_SIDE}


def holds(resonators, outputs, strobe):
    lines = ["* hold the floating nodes, open in the switching transient",
             "* They are 1 MOhm when frozen, because through 1 TOhm the kit's gate and",
             "* junction leakage moved the summing nodes by millivolts, which rails the",
             "* op-amp in open loop. The hold pole stays below 200 kHz."]
    for tag, instance, cell, flat in resonators:
        for node, path in held_nets(tag, instance).items():
            lines.append(f"Rhold_{tag}_{node} {path} hold_{tag}_{node} {{hold}}")
            lines.append(f"Vhold_{tag}_{node} hold_{tag}_{node} 0 {{{tag}_{node}}}")
    lines += ["",
              "* hold the open capacitor plates in the frozen phase",
              "* Left to leakage, these plates made the frozen .op fail at tt, and",
              "* ngspice's transient fallback then solved the reset state instead."]
    for tag, instance, cell, flat in resonators:
        for node in floating_all(cell):
            lines.append(f"Rhold_{tag}_{node} {inside(instance, 'xnetwork', node, flat)} hold_{tag}_{node} "
                         f"{{hold_{tag}_{node}}}")
            lines.append(f"Vhold_{tag}_{node} hold_{tag}_{node} 0 {{{tag}_{node}}}")
    lines += ["",
              "* start the bias and the latch at their transient values",
              "* From 0 V the bias diode sent the frozen .op into gmin stepping, which at",
              "* ss left the comparator's StrongARM latch metastable in phi2."]
    nodeset = [f"v({node})={{{param}}}" for node, param, guess in guides(strobe)]
    for tag, instance, cell, flat in resonators:
        for node in PROBE_NODES:
            nodeset.append(f"v({inside(instance, 'xopamp', node, flat)})={{{tag}_{node}}}")
        outp, outn = outputs[tag]
        nodeset.append(f"v({outp})={{{tag}_outp}}")
        nodeset.append(f"v({outn})={{{tag}_outn}}")
        nodeset += [f"v({path})={{{tag}_{node}}}" for node, path in held_nets(tag, instance).items()]
    lines.append(".nodeset " + nodeset[0])
    for item in nodeset[1:]:
        lines.append("+ " + item)
    return lines


def join_continuations(lines):
    """Netlist lines with each '+' continuation joined onto the line before it."""
    joined = []
    for line in lines:
        line = line.rstrip("\n")
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def joined_lines(path):
    """Lines of a netlist file with its continuation lines joined."""
    return join_continuations(Path(path).read_text().splitlines())


def subckt_ports(lines, cell, path):
    for line in lines:
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise SystemExit(f"stability_decks: no .subckt {cell} in {path}")


def wrap(words, width=100):
    """SPICE lines of at most about width characters, continued with '+'."""
    lines = [words[0]]
    for word in words[1:]:
        if len(lines[-1]) + len(word) + 1 > width:
            lines.append("+ " + word)
        else:
            lines[-1] += " " + word
    return lines


def probed_parent(number):
    """The resonator's parent under a name of its own, with the loops opened at ports.

    The op-amp's inputs and its cmgate port leave the parent as ports of their
    own, so the Tian probes at the deck's top level stand between the network
    and the op-amp. Everything else is the parent's netlist as it stands.
    """
    cell = f"sisbam_res{number}"
    path = f"spice/{cell}.spice"
    lines = joined_lines(path)
    ports = subckt_ports(lines, cell, path)
    amp_ports = subckt_ports(joined_lines("spice/sisbam_opamp.spice"), "sisbam_opamp", "spice/sisbam_opamp.spice")
    probe = {amp_ports.index(port): net for port, net in zip(("inp", "inn", "cmgate"), OPAMP_SIDE)}
    expected = {amp_ports.index("inp"): "sumn", amp_ports.index("inn"): "sump",
                amp_ports.index("cmfb"): "cmfb", amp_ports.index("cmgate"): "cmfb"}

    # Copy the body, opening the op-amp's inputs and cmgate
    body = []
    found = 0
    inside = False
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt" and words[1] == cell:
            inside = True
            continue
        if words and words[0].lower() == ".ends":
            inside = False
            continue
        if not inside or not words or words[0].startswith("*"):
            continue
        if words[-1] == "sisbam_opamp":
            nets = words[1:-1]
            if len(nets) != len(amp_ports):
                raise SystemExit(f"stability_decks: the op-amp of {path} has {len(nets)} nets "
                                 f"for {len(amp_ports)} ports")
            wrong = [f"{amp_ports[index]} on {nets[index]}" for index, net in expected.items() if nets[index] != net]
            if wrong:
                raise SystemExit(f"stability_decks: the op-amp of {path} is not joined as the probes expect "
                                 f"({', '.join(wrong)})")
            for index, net in probe.items():
                nets[index] = net
            words = [words[0]] + nets + [words[-1]]
            found += 1
        body += wrap(words)
    if found != 1:
        raise SystemExit(f"stability_decks: {path} holds {found} op-amps, not one")
    name = PROBED.format(number=number)
    return ([f"* {cell} with its op-amp's inputs and source gates brought out for the probes"]
            + wrap([".subckt", name] + ports + list(NETWORK_SIDE) + list(OPAMP_SIDE))
            + body + [f".ends {name}"])


def probes():
    return [
        "* Tian probes, network side to op-amp side",
        "Vtian_p sumn gate_inp dc 0 ac 0",
        "Vtian_n sump gate_inn dc 0 ac 0",
        "Itian_p 0 sumn dc 0 ac 0",
        "Itian_n 0 sump dc 0 ac 0",
        "Vtian_cm cmfb cmgate dc 0 ac 0",
        "Itian_cm 0 cmfb dc 0 ac 0",
    ]


def measure(kind, name, rest, failing):
    """A meas that leaves its failing value in place when it finds nothing."""
    return [f"let {name} = {failing}", f"meas {kind} {name} {rest} >> frozen.txt"]


def derive(name, expression, failing):
    """A let that leaves its failing value in place when it cannot be formed."""
    return [f"let {name} = {failing}", f"let {name} = {expression}"]


def control_lines(levels, strobe):
    """(line, level) of every control source in a frozen phase."""
    lines = []
    for name, level in levels.items():
        if name == "strobe" and not strobe:
            continue
        lines.append((name, level))
        if name in ("phi1", "phi2", "rst", "bit") + STORAGE:
            lines.append((name + "b", not level))
    return lines


def control_levels(levels, strobe):
    return [f"alterparam {name}_dc={'$supply' if level else '0'}" for name, level in control_lines(levels, strobe)]


def control_check(levels, strobe, phase):
    """Largest departure of a control line or the supply from its frozen level in the .op.

    Every entry starts at 1 V, so a line whose check cannot be formed fails.
    The supply is checked too, because a supply that was not read would set
    every high line to 0 V and pass the rest.
    """
    lines = control_lines(levels, strobe)
    check = [f"let control_{phase} = unitvec({len(lines) + 1})"]
    for index, (name, level) in enumerate(lines):
        check.append(f"let control_{phase}[{index}] = abs(v({name}) - {'$supply' if level else '0'})")
    check.append(f"let control_{phase}[{len(lines)}] = abs(v(vdd) - $supply)")
    check += derive(f"control_error_{phase}", f"vecmax(control_{phase})*1e3", FAILING["control_error"])
    check.append(f'set control_error_{phase} = "$&control_error_{phase}"')
    return check


def tian(name, phase, first, gain=False):
    """Loop gain from a voltage and a current injection, then its crossing and margin."""
    loop = f"-1/(1-1/(2*(ac{first}.iv*vi-ac{first}.vv*ii)+ac{first}.vv+ii))"
    prefix = "cm_" if name == "cm" else ""
    lines = [f"let {name}_loop = {loop}",
             f"let {name}_mag = mag({name}_loop)",
             f"let {name}_phase = cph({name}_loop)*180/pi"]
    lines += measure("ac", f"{prefix}ugf_{phase}", f"when {name}_mag=1 fall=1", FAILING["ugf"])
    lines += measure("ac", f"{prefix}phase_{phase}", f"find {name}_phase at={prefix}ugf_{phase}",
                     FAILING["pm"] - 180)
    lines += derive(f"{prefix}pm_{phase}", f"180 + {prefix}phase_{phase}", FAILING["pm"])
    if gain:
        lines += derive(f"gain_{phase}", f"db(ac{first}.gain[0])", FAILING["gain"])
        lines.append(f'set gain_{phase} = "$&gain_{phase}"')
    lines += [f'set {prefix}pm_{phase} = "$&{prefix}pm_{phase}"',
              f'set {prefix}ugf_{phase} = "$&{prefix}ugf_{phase}"']
    return lines


def freeze(phase, resonators, outputs, strobe, index):
    """Control lines for one frozen phase."""
    at = LAST * T + (29.5 if phase == "phi1" else 60.8)
    levels = frozen(phase)
    outp, outn = outputs["dut"]
    lines = [f"* freeze {phase} at {at} ns, before its advanced phase opens", "setplot tran1"]
    for tag, inst, cell, flat in resonators:
        reads = list(held_nets(tag, inst).items())
        reads += [(node, inside(inst, "xopamp", node, flat)) for node in PROBE_NODES]
        reads += list(zip(("outp", "outn"), outputs[tag]))
        reads += [(node, inside(inst, "xnetwork", node, flat)) for node in floating(cell, phase)]
        for node, path in reads:
            lines += measure("tran", f"{tag}_{node}_{phase}", f"find v({path}) at={at}n", UNREAD)
    for node, param, guess in guides(strobe):
        lines += measure("tran", f"{param}_{phase}", f"find v({node}) at={at}n", UNREAD)
    lines += control_levels(levels, strobe)
    for node, param, guess in guides(strobe):
        lines.append(f"alterparam {param}=$&{param}_{phase}")
    for tag, inst, cell, flat in resonators:
        for node in NETWORK_SIDE + PROBE_NODES + ("outp", "outn"):
            lines.append(f"alterparam {tag}_{node}=$&{tag}_{node}_{phase}")
        for node in floating_all(cell):
            if node in floating(cell, phase):
                lines.append(f"alterparam {tag}_{node}=$&{tag}_{node}_{phase}")
                lines.append(f"alterparam hold_{tag}_{node}={HOLD}")
            else:
                lines.append(f"alterparam hold_{tag}_{node}=1e15")
    lines.append(f"alterparam hold={HOLD}")
    for node in NETWORK_SIDE + ("outp", "outn"):
        lines.append(f'set held_{node} = "$&dut_{node}_{phase}"')

    # Compare the frozen operating point with the transient
    lines += ["reset", "op", f"let error_{phase} = unitvec({len(NETWORK_SIDE)})"]
    for number, node in enumerate(NETWORK_SIDE):
        lines.append(f"let error_{phase}[{number}] = abs(v({node}) - $held_{node})")
    lines += derive(f"op_error_{phase}", f"vecmax(error_{phase})*1e3", FAILING["op_error"])
    lines += derive(f"out_cm_{phase}", f"(v({outp}) + v({outn}))/2", FAILING["out_cm"])
    lines += derive(f"out_error_{phase}",
                    f"max(abs(v({outp}) - $held_outp), abs(v({outn}) - $held_outn))*1e3", FAILING["out_error"])
    lines += [f'set out_error_{phase} = "$&out_error_{phase}"',
              f'set op_error_{phase} = "$&op_error_{phase}"',
              f'set out_cm_{phase} = "$&out_cm_{phase}"']
    lines += control_check(levels, strobe, phase)
    first = 4 * index + 1
    lines += [
        "",
        "* break the differential loop, voltage then current injection",
        "alter vtian_p acmag=1",
        "alter vtian_n acmag=1",
        "alter vtian_n acphase=180",
        "ac dec 20 100k 10g",
        "let vv = (v(sumn)-v(sump))/2",
        "let iv = (i(vtian_p)-i(vtian_n))/2",
        f"let gain = (v({outp})-v({outn}))/(v(gate_inp)-v(gate_inn))",
        "alter vtian_p acmag=0",
        "alter vtian_n acmag=0",
        "alter itian_p acmag=1",
        "alter itian_n acmag=1",
        "alter itian_n acphase=180",
        "ac dec 20 100k 10g",
        "let vi = (v(sumn)-v(sump))/2",
        "let ii = (i(vtian_p)-i(vtian_n))/2",
    ]
    lines += tian("loop", phase, first, gain=True)
    lines += [
        "alter itian_p acmag=0",
        "alter itian_n acmag=0",
        "alter itian_n acphase=0",
        "",
        "* break the common-mode loop between the CMFB node and the source gates",
        "alter vtian_cm acmag=1",
        "ac dec 20 100k 10g",
        "let vv = v(cmfb)",
        "let iv = i(vtian_cm)",
        "alter vtian_cm acmag=0",
        "alter itian_cm acmag=1",
        "ac dec 20 100k 10g",
        "let vi = v(cmfb)",
        "let ii = i(vtian_cm)",
    ]
    lines += tian("cm", phase, first + 2)
    lines += ["alter itian_cm acmag=0", ""]
    return lines


def plate_check(flat):
    """Largest distance of the CMFB charge capacitors' bottom plates from cmref at each phi1 end."""
    bottomp, bottomn, cmref = (inside("xdut", "xopamp", node, flat) for node in ("bottomp", "bottomn", "cmref"))
    lines = ["* read the CMFB plates at the end of every phi1 after reset",
             f"let plate_p = v({bottomp}) - v({cmref})",
             f"let plate_n = v({bottomn}) - v({cmref})"]
    names = []
    for cycle in range(RESET, CYCLES):
        for side in ("p", "n"):
            name = f"plate_{side}_{cycle}"
            lines += measure("tran", name, f"find plate_{side} at={cycle * T + 29.5}n", 1)
            names.append(f"abs({name})")
    largest = names[0]
    for name in names[1:]:
        largest = f"max({largest}, {name})"
    lines += derive("cmfb_plate_error_mv", f"{largest}*1e3", FAILING["cmfb_plate_error"])
    lines.append('set cmfb_plate_error_mv = "$&cmfb_plate_error_mv"')
    return lines


def combine(name, function, unit):
    """A figure over both phases, failing until both phases' strings combine."""
    return derive(f"{name}_{unit}", f"{function}(${name}_phi1, ${name}_phi2)", FAILING[name])


def summary():
    lines = ["* combine the phases and print the figures"]
    lines += combine("op_error", "max", "mv")
    lines += combine("out_error", "max", "mv")
    lines += combine("control_error", "max", "mv")
    lines += combine("gain", "min", "db")
    lines += combine("pm", "min", "deg")
    lines += combine("cm_pm", "min", "deg")
    for name in ("ugf", "cm_ugf"):
        for phase in ("phi1", "phi2"):
            lines += derive(f"{name}_{phase}_mhz", f"${name}_{phase}/1e6", FAILING[name])
    lines += [
        "if op_error_mv > 20",
        "  echo \"error: the frozen operating point differs from the transient by more than 20 mV\"",
        f"  let pm_deg = {FAILING['pm']}",
        f"  let cm_pm_deg = {FAILING['pm']}",
        "end",
        "if control_error_mv > 1",
        "  echo \"error: a control line of the frozen operating point is off its level\"",
        f"  let pm_deg = {FAILING['pm']}",
        f"  let cm_pm_deg = {FAILING['pm']}",
        "end",
        'echo "op_error_mv = $&op_error_mv"',
        'echo "out_error_mv = $&out_error_mv"',
        'echo "control_error_mv = $&control_error_mv"',
        'echo "cmfb_plate_error_mv = $cmfb_plate_error_mv"',
        'echo "out_cm_phi1 = $out_cm_phi1"',
        'echo "out_cm_phi2 = $out_cm_phi2"',
        'echo "gain_db = $&gain_db"',
        'echo "ugf_phi1_mhz = $&ugf_phi1_mhz"',
        'echo "ugf_phi2_mhz = $&ugf_phi2_mhz"',
        'echo "pm_phi1_deg = $pm_phi1"',
        'echo "pm_phi2_deg = $pm_phi2"',
        'echo "cm_ugf_phi1_mhz = $&cm_ugf_phi1_mhz"',
        'echo "cm_ugf_phi2_mhz = $&cm_ugf_phi2_mhz"',
        'echo "cm_pm_phi1_deg = $cm_pm_phi1"',
        'echo "cm_pm_phi2_deg = $cm_pm_phi2"',
        'echo "pm_deg = $&pm_deg"',
        'echo "cm_pm_deg = $&cm_pm_deg"',
    ]
    return lines


def deck(number, extracted=True):
    """stability1 or stability2; stability1 holds the first resonator as drawn
    and extracted unless extracted is False, which builds its probed copy from
    the schematic parent as stability2 does."""
    strobe = number == 2
    dut_flat = number == 1 and extracted
    lines = [title_line(number),
             "* Generated by python3 -m sisbam.stability_decks from spice/sisbam_opamp.spice and the parents"]
    lines += [".include spice/sisbam_res2.spice"] if number == 1 else []
    if dut_flat:
        lines += ["", f"* {EXTRACTED_PROBED}: sisbam_res1 as drawn and extracted, opened at its op-amp's",
                  "* input and source gates (python3 -m sisbam.probed, make layout)",
                  f".include {EXTRACTED_PROBED}", ""]
    else:
        lines += [""] + probed_parent(number) + [""]
    lines += ["* supply, references and bias",
              "Vvdd vdd 0 {vdd}",
              "Vrefp refp_src 0 {vrefp}",
              "Vrefn refn_src 0 {vrefn}",
              "Rrefp refp_src refp 20",
              "Rrefn refn_src refn 20",
              "Crefp refp 0 20p",
              "Crefn refn 0 20p",
              "Vbias_supply bias_supply 0 {vdd}",
              "Ibias bias_supply ibias {ibias}",
              "Vpd pd 0 0",
              "Vpdb pdb 0 {vdd}",
              "Xbias ibias pbias nbias pd pdb vdd 0 sisbam_bias",
              ""]
    lines += controls(strobe)
    lines.append("")
    ports = ("refp refn bit bitb phi1 phi1b phi1a phi2 phi2b phi2a\n"
             "+ sad sadb sbd sbdb sac sacb sbc sbcb rst rstb pbias nbias pdb vdd 0")
    probed = "\n+ " + " ".join(NETWORK_SIDE + OPAMP_SIDE) + " " + PROBED.format(number=number)
    if number == 1:
        lines += ["* carrier at its common mode through 1 kOhm a side",
                  "Vcarrier carrier 0 {(vrefp + vrefn) / 2}",
                  "Rinp carrier inp 1k",
                  "Rinn carrier inn 1k",
                  "",
                  "* first resonator, loaded by the second in phi1",
                  f"Xdut inp inn o1p o1n {ports}{probed}",
                  f"Xload o1p o1n o2p o2n {ports} sisbam_res2",
                  "Cw_o1p o1p 0 15f",
                  "Cw_o1n o1n 0 15f",
                  ""]
        resonators = [("dut", "xdut", "sisbam_res1", dut_flat), ("load", "xload", "sisbam_res2", False)]
        outputs = {"dut": ("o1p", "o1n"), "load": ("o2p", "o2n")}
    else:
        lines += ["* first-resonator output stand-in at 0.6 V through 200 Ohm a side",
                  "Vdrive drive 0 {(vrefp + vrefn) / 2}",
                  "Rinp drive o1p 200",
                  "Rinn drive o1n 200",
                  "",
                  "* second resonator, loaded by the comparator",
                  f"Xdut o1p o1n o2p o2n {ports}{probed}",
                  "Xcomparator o2p o2n strobe decision decisionb decided vdd 0 sisbam_comparator",
                  "Cw_o2p o2p 0 10f",
                  "Cw_o2n o2n 0 10f",
                  ""]
        resonators = [("dut", "xdut", "sisbam_res2", False)]
        outputs = {"dut": ("o2p", "o2n")}
    lines += probes()
    lines.append("")
    lines += holds(resonators, outputs, strobe)
    lines.append("")
    lines += param_lines(resonators, strobe)
    lines += ["", "* A shunt on every node gives the capacitor plates that reset leaves open a", "* DC level, without which the first .op of the transient does not converge at ss.", ".option method=gear reltol=1e-4 rshunt=1e12", ".control", "set num_threads=1"]
    saves = ["v(vdd)"]
    for tag, inst, cell, flat in resonators:
        saves += [f"v({path})" for path in held_nets(tag, inst).values()]
        saves += [f"v({inside(inst, 'xopamp', node, flat)})" for node in PROBE_NODES]
        saves += [f"v({inside(inst, 'xnetwork', node, flat)})" for node in floating_all(cell)]
        saves += [f"v({n})" for n in outputs[tag]]
    saves += [f"v({inside('xdut', 'xopamp', node, dut_flat)})" for node in ("bottomp", "bottomn")]
    saves += ["v(gate_inp)", "v(gate_inn)", "i(vtian_p)", "i(vtian_n)", "i(vtian_cm)"]
    saves += [f"v({name})" for name, level in control_lines(frozen("phi1"), strobe)]
    saves += [f"v({node})" for node, param, guess in guides(strobe)]
    lines.append("save " + " ".join(saves))
    lines += ["", "* start every figure failing, so a missing one stays failing"]
    for name in ("op_error", "out_error", "control_error", "pm", "cm_pm", "ugf", "cm_ugf", "gain", "out_cm"):
        lines += [f"set {name}_{phase} = {FAILING[name]}" for phase in ("phi1", "phi2")]
    lines.append(f"set cmfb_plate_error_mv = {FAILING['cmfb_plate_error']}")
    lines += ["", "* run the switching transient from reset",
              f"tran 0.1n {LAST * T + 61.6}n 0 0.5n"]
    lines += measure("tran", "supply", "find v(vdd) at=1n", 0)
    lines += ['set supply = "$&supply"', ""]
    lines += plate_check(dut_flat)
    lines.append("")
    for index, phase in enumerate(("phi1", "phi2")):
        lines += freeze(phase, resonators, outputs, strobe, index)
    lines += summary()
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def settling_deck(swing):
    """stability1's circuit with a differential DC input, recording each transfer.

    The carrier's two sides sit swing / 2 above and below the common mode, so
    with the bit toggling every cycle the phi2 steps alternate between
    a1 (swing - FS) and a1 (swing + FS) and the larger one is the worst step.
    """
    text = deck(1, extracted=False)
    carrier = ("Vcarrier carrier 0 {(vrefp + vrefn) / 2}\n"
               "Rinp carrier inp 1k\n"
               "Rinn carrier inn 1k\n")
    if carrier not in text:
        raise SystemExit("stability_decks: the carrier source of stability1 has changed")
    text = text.replace(carrier, f"Vcarrierp carrierp 0 {{(vrefp + vrefn) / 2 + {swing / 2:.6g}}}\n"
                                 f"Vcarriern carriern 0 {{(vrefp + vrefn) / 2 - {swing / 2:.6g}}}\n"
                                 "Rinp carrierp inp 1k\n"
                                 "Rinn carriern inn 1k\n")
    text = text.replace("* carrier at its common mode through 1 kOhm a side",
                        "* differential DC carrier through 1 kOhm a side")
    head = text[:text.index(".control")]
    head = head.replace(title_line(1), "* Sisbam settling of the first resonator's transfers", 1)

    # Drop the relative includes, because the sizing script includes every cell and parent by its full path
    head = "\n".join(line for line in head.split("\n") if not line.startswith(".include "))
    lines = [head.rstrip("\n"), ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "save v(o1p) v(o1n) v(phi2) v(phi2a) v(xdut.xnetwork.platep) v(xdut.xnetwork.platen)"]
    lines += ["", "* run from reset through the last transfer with a fine step",
              f"tran 0.05n {LAST * T + T}n 0 0.05n",
              "wrdata settling.txt v(o1p) v(o1n) v(phi2) v(phi2a) v(xdut.xnetwork.platep) v(xdut.xnetwork.platen)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def title_line(number):
    return ("* Sisbam stability of the first resonator, frozen in phi1 and phi2"
            if number == 1 else
            "* Sisbam stability of the second resonator, frozen in phi1 and phi2")


if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else "benches"
    for number in (1, 2):
        with open(f"{out}/stability{number}.sp", "w") as handle:
            handle.write(deck(number))
