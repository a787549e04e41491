"""Benches reach the design only through ports and the nets that extraction keeps."""

import re
from pathlib import Path

from sisbam import stability_decks

# Cells whose insides move into the drawn network
HIDDEN = re.compile(r"^(xsampler|xboost\w*|xdac\w*)$")
PATH = re.compile(r"(?<![\w.@])[a-z_]\w*(?:\.\w+)+")
FILES = re.compile(r"\.(spice|sp|txt|lib|osdi|log|csv|json|py)$")


def design_devices():
    """Lower-case names of every kit device and element placed in the design's netlists."""
    cells = set()
    placed = []
    for path in sorted(Path("spice").glob("*.spice")):
        for line in stability_decks.joined_lines(path):
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                cells.add(words[1].lower())
            elif words[0][0].isalpha():
                model = [word for word in words[1:] if "=" not in word]
                placed.append((words[0].lower(), model[-1].lower() if model else ""))
    if not placed:
        raise AssertionError("no netlists found under spice/")

    # Keep the project's own cells, the synthesised sequencer among them, out of the devices
    own = lambda model: model in cells or model.startswith("sisbam_")
    return {name for name, model in placed if not name.startswith("x") or not own(model)}


def decks():
    """(name, text) of every committed bench and of the generator's output."""
    found = [(str(path), path.read_text()) for path in sorted(Path("benches").glob("*.sp"))]
    if not found:
        raise AssertionError("no decks found under benches/")
    found += [(f"stability_decks.deck({number})", stability_decks.deck(number)) for number in (1, 2)]
    found.append(("stability_decks.settling_deck(0.3)", stability_decks.settling_deck(0.3)))
    return found


def faults(text, devices):
    """(line number, line, reason) of every rule that a deck breaks."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        code = line.split(";")[0].strip().lower()
        if not code or code.startswith("*") or code.startswith((".include", ".lib")):
            continue
        if re.search(r"@\w", code):
            found.append((number, line, "addresses a device by its @ path"))
        if code.split()[0] == "altermod":
            found.append((number, line, "alters a kit model"))
        for path in PATH.findall(code):
            if FILES.search(path):
                continue
            above = path.split(".")[:-1]
            if any(HIDDEN.match(segment) for segment in above):
                found.append((number, line, f"reaches inside the sampler, bootstrap or DAC ({path})"))
            elif any(segment in devices for segment in above):
                found.append((number, line, f"reaches inside a device ({path})"))
    return found


def test_no_deck_addresses_the_inside_of_a_cell():
    devices = design_devices()
    report = []
    for name, text in decks():
        print(f"checking {name}")
        report += [f"{name}:{number}: {reason}: {line.strip()}" for number, line, reason in faults(text, devices)]
    assert not report, "decks that break the rules:\n" + "\n".join(report)


def test_the_rules_catch_each_kind_of_fault():
    devices = design_devices()
    assert "xminp" in devices and "xopamp" not in devices
    broken = "\n".join([
        "alter @n.xdut.xopamp.xminp.nsg13_lv_pmos[mult]=1e-4",
        "altermod nmos1 vth0=0.5",
        "let idrain = @m.xdut.xres1.xopamp.xmtail[id]",
        "meas tran boot find v(xdut.xres1.xnetwork.xsampler.xboost_p.gate) at=1n",
        ".nodeset v(xres2.xnetwork.xdac.refp_w)=0.6",
        "Rhold xdut.xopamp.xminp.di hold 1meg",
    ])
    reasons = [reason for number, line, reason in faults(broken, devices)]
    assert len(reasons) == 6, reasons
    assert "device" in reasons[-1]


def test_the_rules_pass_the_allowed_reads():
    devices = design_devices()
    allowed = "\n".join([
        "* alter @n.xdut in a comment",
        "save v(xdut.xres1.xnetwork.platep) v(xdut.xres1.sump) v(xdut.xopamp.tail)",
        "Rhold_dut_top_b1 xdut.xnetwork.top_b1 hold_dut_top_b1 {hold}",
        "let loop = -1/(1-1/(2*(ac1.iv*vi-ac1.vv*ii)+ac1.vv+ii))",
        ".include spice/sisbam_res1.spice",
    ])
    assert faults(allowed, devices) == []
