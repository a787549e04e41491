"""Stability bench decks, benches/stability1.sp and benches/stability2.sp."""

import re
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
    for tag, instance, cell in resonators:
        held = " ".join(f"{tag}_{n}=0.3" for n in ("sump", "sumn")) + f" {tag}_cmfb=0.65"
        guesses = " ".join(f"{tag}_{n}=0.5" for n in PROBE_NODES + ("outp", "outn"))
        lines.append(f".param {held} {guesses}")
        plates = " ".join(f"{tag}_{n}=0.6 hold_{tag}_{n}=1e15" for n in floating_all(cell))
        lines.append(f".param {plates}")
    return lines


def holds(resonators, outputs, strobe):
    lines = ["* hold the floating nodes, open in the switching transient",
             "* They are 1 MOhm when frozen, because through 1 TOhm the kit's gate and",
             "* junction leakage moved the summing nodes by millivolts, which rails the",
             "* op-amp in open loop. The hold pole stays below 200 kHz."]
    for tag, instance, cell in resonators:
        for node, path in (("sump", f"{instance}.sump"), ("sumn", f"{instance}.sumn"),
                           ("cmfb", f"{instance}.cmfb")):
            lines.append(f"Rhold_{tag}_{node} {path} hold_{tag}_{node} {{hold}}")
            lines.append(f"Vhold_{tag}_{node} hold_{tag}_{node} 0 {{{tag}_{node}}}")
    lines += ["",
              "* hold the open capacitor plates in the frozen phase",
              "* Left to leakage, these plates made the frozen .op fail at tt, and",
              "* ngspice's transient fallback then solved the reset state instead."]
    for tag, instance, cell in resonators:
        for node in floating_all(cell):
            lines.append(f"Rhold_{tag}_{node} {instance}.xnetwork.{node} hold_{tag}_{node} {{hold_{tag}_{node}}}")
            lines.append(f"Vhold_{tag}_{node} hold_{tag}_{node} 0 {{{tag}_{node}}}")
    lines += ["",
              "* start the bias and the latch at their transient values",
              "* From 0 V the bias diode sent the frozen .op into gmin stepping, which at",
              "* ss left the comparator's StrongARM latch metastable in phi2."]
    nodeset = [f"v({node})={{{param}}}" for node, param, guess in guides(strobe)]
    for tag, instance, cell in resonators:
        for node in PROBE_NODES:
            nodeset.append(f"v({instance}.xopamp.{node})={{{tag}_{node}}}")
        outp, outn = outputs[tag]
        nodeset.append(f"v({outp})={{{tag}_outp}}")
        nodeset.append(f"v({outn})={{{tag}_outn}}")
        nodeset += [f"v({instance}.sump)={{{tag}_sump}}", f"v({instance}.sumn)={{{tag}_sumn}}",
                    f"v({instance}.cmfb)={{{tag}_cmfb}}"]
    lines.append(".nodeset " + nodeset[0])
    for item in nodeset[1:]:
        lines.append("+ " + item)
    return lines


def opamp_size(device):
    """Size of one op-amp device, read from its netlist so the probe copies match."""
    text = Path("spice/sisbam_opamp.spice").read_text()
    match = re.search(rf"^{device}\s+\S+\s+\S+\s+\S+\s+\S+\s+sg13_lv_pmos\s+([^;\n]*)", text, re.MULTILINE)
    if not match:
        raise SystemExit(f"stability_decks: {device} not found in spice/sisbam_opamp.spice")
    return match.group(1).strip()


def probes(instance, outp, outn):
    op = f"{instance}.xopamp"
    pair = opamp_size("XMinp")
    source = opamp_size("XMsourcep")
    return [
        "* rebuild the input pair and output sources outside the op-amp, so Tian probes",
        "* can break the loops at their gates",
        "* The copies must keep the sizes of sisbam_opamp. The inner devices are",
        "* scaled to nothing before the transient.",
        f"XMprobe_inp {op}.firstp gate_inp {op}.tail {op}.tail sg13_lv_pmos {pair}",
        f"XMprobe_inn {op}.firstn gate_inn {op}.tail {op}.tail sg13_lv_pmos {pair}",
        f"XMprobe_sourcep {outp} gate_cm vdd vdd sg13_lv_pmos {source}",
        f"XMprobe_sourcen {outn} gate_cm vdd vdd sg13_lv_pmos {source}",
        f"Vtian_p {instance}.sumn gate_inp dc 0 ac 0",
        f"Vtian_n {instance}.sump gate_inn dc 0 ac 0",
        f"Itian_p 0 {instance}.sumn dc 0 ac 0",
        f"Itian_n 0 {instance}.sump dc 0 ac 0",
        f"Vtian_cm {instance}.cmfb gate_cm dc 0 ac 0",
        f"Itian_cm 0 {instance}.cmfb dc 0 ac 0",
    ]


def nulls(instance):
    op = f"@n.{instance}.xopamp"
    return [f"alter {op}.{device}.nsg13_lv_pmos[mult]=1e-4"
            for device in ("xminp", "xminn", "xmsourcep", "xmsourcen")]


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
    """Largest departure of a control line from its frozen level in the .op."""
    lines = control_lines(levels, strobe)
    check = [f"let control_{phase} = vector({len(lines)})"]
    for index, (name, level) in enumerate(lines):
        check.append(f"let control_{phase}[{index}] = abs(v({name}) - {'$supply' if level else '0'})")
    check += [f"let control_error_{phase} = vecmax(control_{phase})*1e3",
              f'set control_error_{phase} = "$&control_error_{phase}"']
    return check


def freeze(phase, resonators, outputs, instance, strobe, index):
    """Control lines for one frozen phase."""
    at = LAST * T + (29.5 if phase == "phi1" else 60.8)
    levels = frozen(phase)
    lines = [f"* freeze {phase} at {at} ns, before its advanced phase opens", "setplot tran1"]
    for tag, inst, cell in resonators:
        for node, path in (("sump", f"{inst}.sump"), ("sumn", f"{inst}.sumn"), ("cmfb", f"{inst}.cmfb")):
            lines.append(f"meas tran {tag}_{node}_{phase} find v({path}) at={at}n >> frozen.txt")
        for node in PROBE_NODES:
            lines.append(f"meas tran {tag}_{node}_{phase} find v({inst}.xopamp.{node}) at={at}n >> frozen.txt")
        outp, outn = outputs[tag]
        lines.append(f"meas tran {tag}_outp_{phase} find v({outp}) at={at}n >> frozen.txt")
        lines.append(f"meas tran {tag}_outn_{phase} find v({outn}) at={at}n >> frozen.txt")
        for node in floating(cell, phase):
            lines.append(f"meas tran {tag}_{node}_{phase} find v({inst}.xnetwork.{node}) at={at}n >> frozen.txt")
    for node, param, guess in guides(strobe):
        lines.append(f"meas tran {param}_{phase} find v({node}) at={at}n >> frozen.txt")
    lines += control_levels(levels, strobe)
    for node, param, guess in guides(strobe):
        lines.append(f"alterparam {param}=$&{param}_{phase}")
    for tag, inst, cell in resonators:
        for node in ("sump", "sumn", "cmfb") + PROBE_NODES + ("outp", "outn"):
            lines.append(f"alterparam {tag}_{node}=$&{tag}_{node}_{phase}")
        for node in floating_all(cell):
            if node in floating(cell, phase):
                lines.append(f"alterparam {tag}_{node}=$&{tag}_{node}_{phase}")
                lines.append(f"alterparam hold_{tag}_{node}={HOLD}")
            else:
                lines.append(f"alterparam hold_{tag}_{node}=1e15")
    lines.append(f"alterparam hold={HOLD}")
    for node in ("sump", "sumn", "cmfb", "outp", "outn"):
        lines.append(f'set held_{node} = "$&dut_{node}_{phase}"')
    lines.append("reset")
    lines += nulls(instance)
    lines += [
        "op",
        f"let error_{phase} = vector(3)",
        f"let error_{phase}[0] = abs(v({instance}.sump) - $held_sump)",
        f"let error_{phase}[1] = abs(v({instance}.sumn) - $held_sumn)",
        f"let error_{phase}[2] = abs(v({instance}.cmfb) - $held_cmfb)",
        f"let op_error_{phase} = vecmax(error_{phase})*1e3",
        f"let out_cm_{phase} = (v({outputs['dut'][0]}) + v({outputs['dut'][1]}))/2",
        f"let out_error_{phase} = max(abs(v({outputs['dut'][0]}) - $held_outp), abs(v({outputs['dut'][1]}) - $held_outn))*1e3",
        f'set out_error_{phase} = "$&out_error_{phase}"',
        f'set op_error_{phase} = "$&op_error_{phase}"',
        f'set out_cm_{phase} = "$&out_cm_{phase}"',
    ]
    lines += control_check(levels, strobe, phase)
    first = 4 * index + 1
    lines += [
        "",
        "* break the differential loop, voltage then current injection",
        "alter vtian_p acmag=1",
        "alter vtian_n acmag=1",
        "alter vtian_n acphase=180",
        "ac dec 20 100k 10g",
        f"let vv = (v({instance}.sumn)-v({instance}.sump))/2",
        "let iv = (i(vtian_p)-i(vtian_n))/2",
        f"let gain = (v({outputs['dut'][0]})-v({outputs['dut'][1]}))/(v(gate_inp)-v(gate_inn))",
        "alter vtian_p acmag=0",
        "alter vtian_n acmag=0",
        "alter itian_p acmag=1",
        "alter itian_n acmag=1",
        "alter itian_n acphase=180",
        "ac dec 20 100k 10g",
        f"let vi = (v({instance}.sumn)-v({instance}.sump))/2",
        "let ii = (i(vtian_p)-i(vtian_n))/2",
        f"let loop = -1/(1-1/(2*(ac{first}.iv*vi-ac{first}.vv*ii)+ac{first}.vv+ii))",
        "let loop_mag = mag(loop)",
        "let loop_phase = cph(loop)*180/pi",
        f"meas ac ugf_{phase} when loop_mag=1 fall=1 >> frozen.txt",
        f"meas ac phase_{phase} find loop_phase at=ugf_{phase} >> frozen.txt",
        f"let pm_{phase} = 180 + phase_{phase}",
        f"let gain_{phase} = db(ac{first}.gain[0])",
        f'set pm_{phase} = "$&pm_{phase}"',
        f'set ugf_{phase} = "$&ugf_{phase}"',
        f'set gain_{phase} = "$&gain_{phase}"',
        "alter itian_p acmag=0",
        "alter itian_n acmag=0",
        "alter itian_n acphase=0",
        "",
        "* break the common-mode loop at the source gates",
        "alter vtian_cm acmag=1",
        "ac dec 20 100k 10g",
        f"let vv = v({instance}.cmfb)",
        "let iv = i(vtian_cm)",
        "alter vtian_cm acmag=0",
        "alter itian_cm acmag=1",
        "ac dec 20 100k 10g",
        f"let vi = v({instance}.cmfb)",
        "let ii = i(vtian_cm)",
        f"let cm_loop = -1/(1-1/(2*(ac{first + 2}.iv*vi-ac{first + 2}.vv*ii)+ac{first + 2}.vv+ii))",
        "let cm_mag = mag(cm_loop)",
        "let cm_phase = cph(cm_loop)*180/pi",
        f"meas ac cm_ugf_{phase} when cm_mag=1 fall=1 >> frozen.txt",
        f"meas ac cm_phase_{phase} find cm_phase at=cm_ugf_{phase} >> frozen.txt",
        f"let cm_pm_{phase} = 180 + cm_phase_{phase}",
        f'set cm_pm_{phase} = "$&cm_pm_{phase}"',
        f'set cm_ugf_{phase} = "$&cm_ugf_{phase}"',
        "alter itian_cm acmag=0",
        "",
    ]
    return lines


def deck(number):
    strobe = number == 2
    lines = [title_line(number), "* Generated by python3 -m sisbam.stability_decks from spice/sisbam_opamp.spice"]
    lines += [".include spice/sisbam_res1.spice"] if number == 1 else []
    lines += [".include spice/sisbam_res2.spice", ""]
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
    if number == 1:
        lines += ["* carrier at its common mode through 1 kOhm a side",
                  "Vcarrier carrier 0 {(vrefp + vrefn) / 2}",
                  "Rinp carrier inp 1k",
                  "Rinn carrier inn 1k",
                  "",
                  "* first resonator, loaded by the second in phi1",
                  f"Xdut inp inn o1p o1n {ports} sisbam_res1",
                  f"Xload o1p o1n o2p o2n {ports} sisbam_res2",
                  "Cw_o1p o1p 0 15f",
                  "Cw_o1n o1n 0 15f",
                  ""]
        resonators = [("dut", "xdut", "sisbam_res1"), ("load", "xload", "sisbam_res2")]
        outputs = {"dut": ("o1p", "o1n"), "load": ("o2p", "o2n")}
    else:
        lines += ["* first-resonator output stand-in at 0.6 V through 200 Ohm a side",
                  "Vdrive drive 0 {(vrefp + vrefn) / 2}",
                  "Rinp drive o1p 200",
                  "Rinn drive o1n 200",
                  "",
                  "* second resonator, loaded by the comparator",
                  f"Xdut o1p o1n o2p o2n {ports} sisbam_res2",
                  "Xcomparator o2p o2n strobe decision decisionb decided vdd 0 sisbam_comparator",
                  "Cw_o2p o2p 0 10f",
                  "Cw_o2n o2n 0 10f",
                  ""]
        resonators = [("dut", "xdut", "sisbam_res2")]
        outputs = {"dut": ("o2p", "o2n")}
    lines += probes("xdut", *outputs["dut"])
    lines.append("")
    lines += holds(resonators, outputs, strobe)
    lines.append("")
    lines += param_lines(resonators, strobe)
    lines += ["", "* A shunt on every node gives the capacitor plates that reset leaves open a", "* DC level, without which the first .op of the transient does not converge at ss.", ".option method=gear reltol=1e-4 rshunt=1e12", ".control", "set num_threads=1"]
    saves = ["v(vdd)"]
    for tag, inst, cell in resonators:
        saves += [f"v({inst}.sump)", f"v({inst}.sumn)", f"v({inst}.cmfb)"]
        saves += [f"v({inst}.xopamp.{node})" for node in PROBE_NODES]
        saves += [f"v({inst}.xnetwork.{node})" for node in floating_all(cell)]
        saves += [f"v({n})" for n in outputs[tag]]
    saves += ["v(gate_inp)", "v(gate_inn)", "i(vtian_p)", "i(vtian_n)", "i(vtian_cm)"]
    saves += [f"v({name})" for name, level in control_lines(frozen("phi1"), strobe)]
    saves += [f"v({node})" for node, param, guess in guides(strobe)]
    lines.append("save " + " ".join(saves))
    lines += nulls("xdut")
    lines += ["", "* start every figure failing, so a missing one stays failing"]
    for name in ("op_error", "out_error", "control_error"):
        lines += [f"set {name}_{phase} = 1e3" for phase in ("phi1", "phi2")]
    for name in ("pm", "cm_pm", "ugf", "cm_ugf", "gain", "out_cm"):
        lines += [f"set {name}_{phase} = 0" for phase in ("phi1", "phi2")]
    lines += ["", "* run the switching transient from reset",
              f"tran 0.1n {LAST * T + 61.6}n 0 0.5n",
              "meas tran supply find v(vdd) at=1n >> frozen.txt",
              'set supply = "$&supply"',
              ""]
    for index, phase in enumerate(("phi1", "phi2")):
        lines += freeze(phase, resonators, outputs, "xdut", strobe, index)
    lines += [
        "* print the figures, failing ones when the operating point left the transient",
        "let both = vector(2)",
        "let both[0] = $op_error_phi1",
        "let both[1] = $op_error_phi2",
        "let op_error_mv = vecmax(both)",
        "let both[0] = $out_error_phi1",
        "let both[1] = $out_error_phi2",
        "let out_error_mv = vecmax(both)",
        "let both[0] = $control_error_phi1",
        "let both[1] = $control_error_phi2",
        "let control_error_mv = vecmax(both)",
        "let both[0] = $gain_phi1",
        "let both[1] = $gain_phi2",
        "let gain_db = vecmin(both)",
        "let both[0] = $pm_phi1",
        "let both[1] = $pm_phi2",
        "let pm_deg = vecmin(both)",
        "let both[0] = $cm_pm_phi1",
        "let both[1] = $cm_pm_phi2",
        "let cm_pm_deg = vecmin(both)",
        "let ugf_phi1_mhz = $ugf_phi1/1e6",
        "let ugf_phi2_mhz = $ugf_phi2/1e6",
        "let cm_ugf_phi1_mhz = $cm_ugf_phi1/1e6",
        "let cm_ugf_phi2_mhz = $cm_ugf_phi2/1e6",
        "if op_error_mv > 20",
        "  echo \"error: the frozen operating point differs from the transient by more than 20 mV\"",
        "  let pm_deg = 0",
        "  let cm_pm_deg = 0",
        "end",
        "if control_error_mv > 1",
        "  echo \"error: a control line of the frozen operating point is off its level\"",
        "  let pm_deg = 0",
        "  let cm_pm_deg = 0",
        "end",
        'echo "op_error_mv = $&op_error_mv"',
        'echo "out_error_mv = $&out_error_mv"',
        'echo "control_error_mv = $&control_error_mv"',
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
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def settling_deck(swing):
    """stability1's circuit with a differential DC input, recording each transfer.

    The carrier's two sides sit swing / 2 above and below the common mode, so
    with the bit toggling every cycle the phi2 steps alternate between
    a1 (swing - FS) and a1 (swing + FS) and the larger one is the worst step.
    """
    text = deck(1)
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
    lines = [head.rstrip("\n"), ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "save v(o1p) v(o1n) v(phi2) v(phi2a) v(xdut.xnetwork.platep) v(xdut.xnetwork.platen)"]
    lines += nulls("xdut")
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
