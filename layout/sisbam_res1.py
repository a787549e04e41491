"""Sisbam first resonator: the op-amp against the network, and the joins between them

The network's summing-node and output wires end on its right edge at the
heights of the op-amp's inn, inp, outp and outn pins, so placing the op-amp
against that edge joins them by abutment. This cell draws the rest:

- cmgate (the output sources' gates) to cmfb, the SC common-mode loop, on
  Metal4 just above the op-amp;
- the op-amp's supply, reference, power-down, reset and clock pins up the
  free column above it to a channel of Metal4 tracks above the network,
  which meet the network's pins of the same names;
- pbias and outp, outn, which end inside the op-amp, up on Metal5, clear of
  the Metal3 risers, and nbias straight up;
- a port on the top edge for every net of sisbam_res1 but inp and inn, which
  are labelled where the network's wires end on its left edge.

Every added wire near the op-amp's inputs crosses them, never runs along
them: pbias rises from the pair's axis and crosses inp once, and outn
crosses inn and inp once each (the supply rejection rests on the balance of
the summing nodes' coupling, doc/layout.rst).
"""
import os

import gdstk

from draw import Drawing, LAYERS, snap

OUT = "build/layout"
W = 0.4             # signal wire, Metal3 to Metal5 (width 0.2, space 0.21)
W_SUPPLY = 2.0      # vdd and vss tracks and risers; capacitance-only extraction, sized for the op-amp's mA
GAP = 0.8           # between channel tracks: twice the minimum space, so that a clock track
                    # couples to its neighbour at most about 0.03 fF/um

# ports of spice/sisbam_res1.spice
PORTS = ("inp inn outp outn refp refn bit bitb phi1 phi1b phi1a phi2 phi2b phi2a sad sadb sbd sbdb "
         "sac sacb sbc sbcb rst rstb pbias nbias pdb vdd vss").split()
# nets that both leaves have, in channel order from the network up: the
# supplies stand between the references and the digital lines, which shield
# the references from the clock edges
SHARED = ["vss", "refp", "refn", "vdd", "pdb", "rst", "phi1", "phi1b", "phi2", "phi2b"]
# where the op-amp's Metal3 risers run above it (parent x, um), spread from the
# op-amp's 0.8 um pin pitch so that no two run 0.41 um apart for 270 um; the
# clock, reset and reference pins on its right step left in order, each on
# its own Metal4 jog
RIGHT_COLUMNS = {"phi1": 256.0, "phi1b": 261.0, "phi2": 266.0, "phi2b": 271.0,
                 "rst": 276.0, "refp": 282.0, "refn": 288.0}
LEFT_COLUMNS = {"vdd": 231.0, "vss": 221.0}       # supplies, widened, either side of nbias
# the op-amp's outputs on Metal5, 4 um apart in the middle of the column,
# 10 um from the nearest riser on either side (vdd, phi1), so that what they
# couple to above the op-amp is alike on both
M5_COLUMNS = {"outn": 246.0, "outp": 242.0}


def read_top(path, name):
    """Top cell of a built leaf and every cell under it."""
    if not os.path.isfile(path):
        raise SystemExit(f"sisbam_res1.py: {path} is missing (make layout builds it)")
    cells = {c.name: c for c in gdstk.read_gds(path).cells}
    if name not in cells:
        raise SystemExit(f"sisbam_res1.py: {path} has no cell {name}")
    return cells[name]


def pins(cell, dx, dy):
    """{net: (x0, y0, x1, y1)} of a leaf's Metal3 pins, moved by (dx, dy)."""
    lay = LAYERS["m3"][0]
    boxes = [p for p in cell.polygons if p.layer == lay and p.datatype == 2]
    found = {}
    for label in cell.labels:
        if label.layer != lay:
            continue
        inside = [p for p in boxes if p.contain(label.origin)]
        if not inside:
            raise SystemExit(f"sisbam_res1.py: {cell.name}'s label {label.text} is on no pin")
        (x0, y0), (x1, y1) = inside[0].bounding_box()
        found[label.text] = (x0 + dx, y0 + dy, x1 + dx, y1 + dy)
    return found


def need(found, cell, names):
    missing = [n for n in names if n not in found]
    if missing:
        raise SystemExit(f"sisbam_res1.py: {cell} has no pin {', '.join(missing)}")


def vline(d, layer, x, y0, y1, w=W):
    d.rect(layer, x - w / 2, y0, x + w / 2, y1)


def hline(d, layer, y, x0, x1, w=W):
    d.rect(layer, x0, y - w / 2, x1, y + w / 2)


def main():
    network = read_top(f"{OUT}/sisbam_res1_network.gds", "sisbam_res1_network")
    opamp = read_top(f"{OUT}/sisbam_opamp.gds", "sisbam_opamp")
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    d = Drawing(library, "sisbam_res1")

    # the op-amp against the network's right edge, where its wires end
    (x0, y0), (x1, y1) = network.bounding_box()
    (ox0, oy0), (ox1, oy1) = opamp.bounding_box()
    ax, ay = snap(x1 - x0 - ox0), snap(-oy0)
    d.place(network, -x0, -y0)
    d.place(opamp, ax, ay)
    net_pins = pins(network, -x0, -y0)
    amp_pins = pins(opamp, ax, ay)
    need(net_pins, "sisbam_res1_network", SHARED + ["inp", "inn"])
    need(amp_pins, "sisbam_opamp", SHARED + ["cmfb", "cmgate", "pbias", "nbias", "outp", "outn"])
    top_net = y1 - y0                    # the network's top edge, where its pins end
    top_amp = oy1 - oy0                  # the op-amp's top edge

    def mid_x(box):
        return (box[0] + box[2]) / 2

    def mid_y(box):
        return (box[1] + box[3]) / 2

    # cmgate to cmfb: cmgate's own Metal3 riser at the op-amp's left edge goes on
    # up, clear of the pins beside it, and a Metal4 bar above the op-amp meets
    # cmfb's pin
    cm_y = top_amp + 1.5
    cmgate = amp_pins["cmgate"]
    riser_x = cmgate[2] - 0.195          # the riser inside the pin's right end
    vline(d, "m3", riser_x, cmgate[1], cm_y + 0.2, 0.39)
    d.via(riser_x, cm_y, "m3", "m4")
    cmfb = amp_pins["cmfb"]
    vline(d, "m3", mid_x(cmfb), cmfb[1], cm_y + 0.2, cmfb[2] - cmfb[0])
    d.via(mid_x(cmfb), cm_y, "m3", "m4")
    hline(d, "m4", cm_y, riser_x - 0.2, mid_x(cmfb) + 0.2)

    # channel above the network: a Metal4 track a shared net, the supplies wide
    tracks = {}
    y = top_net + 0.95
    for net in SHARED:
        w = W_SUPPLY if net in ("vdd", "vss") else W
        tracks[net] = (y + w / 2, w)
        y += w + GAP
    y_m5_down = y + 0.5                  # Metal5 risers step down to Metal3 here
    y_top = snap(y_m5_down + 1.5)        # the parent's top edge, where its ports lie

    # Metal3 risers above the op-amp, stepped onto their columns by Metal4 jogs
    jog_y = cm_y + 1.5
    columns = {}
    # supplies: vdd (the right one) steps first, then vss, each 1 um wide on Metal4
    for net in ("vdd", "vss"):
        pin = amp_pins[net]
        x = mid_x(pin)
        vline(d, "m3", x, pin[1], jog_y + 0.5, pin[2] - pin[0])
        d.via(x, jog_y, "m3", "m4")
        hline(d, "m4", jog_y, x - 0.5, LEFT_COLUMNS[net] + W_SUPPLY / 2, 1.0)
        for k in range(3):   # three vias down onto the wide riser
            d.via(LEFT_COLUMNS[net] - 0.6 + 0.6 * k, jog_y, "m3", "m4")
        columns[net] = (LEFT_COLUMNS[net], jog_y - 0.5, W_SUPPLY)
        jog_y += 2.0
    # pdb keeps its pin's column
    pin = amp_pins["pdb"]
    columns["pdb"] = (mid_x(pin), pin[1], pin[2] - pin[0])
    # clocks, reset and references: the leftmost steps first and lowest
    refn = amp_pins["refn"]
    right = sorted(RIGHT_COLUMNS, key=lambda n: RIGHT_COLUMNS[n])
    jog_y = cm_y + 1.5
    for net in right:
        if net == "refn":
            # refn's pin ends at the op-amp's bottom edge, beside pdb's riser on
            # the right edge: a Metal4 step over that riser to a column of its own
            x = snap(ax + (ox1 - ox0) + 0.9)
            y_r = mid_y(refn)
            d.via(mid_x(refn), y_r, "m3", "m4")
            hline(d, "m4", y_r, mid_x(refn) - 0.2, x + 0.2)
            d.via(x, y_r, "m3", "m4")
            vline(d, "m3", x, y_r - 0.2, jog_y + 0.2)
        else:
            pin = amp_pins[net]
            x = mid_x(pin)
            vline(d, "m3", x, pin[1], jog_y + 0.2, pin[2] - pin[0])
        d.via(x, jog_y, "m3", "m4")
        hline(d, "m4", jog_y, RIGHT_COLUMNS[net] - 0.2, x + 0.2)
        d.via(RIGHT_COLUMNS[net], jog_y, "m3", "m4")
        columns[net] = (RIGHT_COLUMNS[net], jog_y - 0.2, W)
        jog_y += 1.0

    # each shared net: its op-amp column up to its track, the track across to
    # the network's pin, whose Metal3 goes on up to the port
    for net in SHARED:
        yt, wt = tracks[net]
        cx, cy, cw = columns[net]
        vline(d, "m3", cx, cy, yt + min(wt, cw) / 2, cw)
        pin = net_pins[net]
        px = mid_x(pin)
        n_via = 3 if wt > 1 else 1
        for k in range(n_via):
            off = (k - (n_via - 1) / 2) * 0.6
            d.via(cx + (off if cw > 1 else 0), yt + (0 if cw > 1 else off), "m3", "m4")
            d.via(px, yt + off, "m3", "m4")
        hline(d, "m4", yt, min(px, cx) - max(cw, pin[2] - pin[0]) / 2,
              max(px, cx) + max(cw, pin[2] - pin[0]) / 2, wt)

    # the network's pins up to the top edge, supplies widened above the network
    for net, pin in net_pins.items():
        if net not in PORTS or net in ("inp", "inn", "outp", "outn"):
            continue       # the right edge's nets join the op-amp; the left edge's are labelled below
        if pin[3] < top_net - 1.0:
            raise SystemExit(f"sisbam_res1.py: the network's pin {net} is not on its top edge")
        w = W_SUPPLY if net in ("vdd", "vss") else pin[2] - pin[0]
        vline(d, "m3", mid_x(pin), pin[1], y_top, pin[2] - pin[0])
        if w > pin[2] - pin[0]:
            vline(d, "m3", mid_x(pin), top_net, y_top, w)
        d.pin(net, "m3", mid_x(pin) - w / 2, y_top - 1.0, mid_x(pin) + w / 2, y_top)

    # nbias: its pin's column straight up
    pin = amp_pins["nbias"]
    vline(d, "m3", mid_x(pin), pin[1], y_top, pin[2] - pin[0])
    d.pin("nbias", "m3", pin[0], y_top - 1.0, pin[2], y_top)

    # pbias, outp and outn on Metal5: pbias from its Metal4 bar on the pair's
    # axis at the op-amp's left edge, the outputs from their Metal4 lines in the
    # free strip beside the Miller capacitors; outn (the right one) steps
    # right first, then outp
    axis_y = mid_y(amp_pins["inn"]) + (mid_y(amp_pins["inp"]) - mid_y(amp_pins["inn"])) / 2
    m5 = {"pbias": (ax + 1.0, axis_y), "outp": (ax + 4.8, mid_y(amp_pins["outp"])),
          "outn": (ax + 5.6, mid_y(amp_pins["outn"]))}
    jog5 = cm_y + 1.5
    for net in ("pbias", "outn", "outp"):
        x, y_start = m5[net]
        d.via(x, y_start, "m4", "m5")
        if net == "pbias":
            top_x = x
        else:
            top_x = M5_COLUMNS[net]
            vline(d, "m5", x, y_start, jog5 + W / 2)
            hline(d, "m5", jog5, x - W / 2, top_x + W / 2)
            x, y_start = top_x, jog5
            jog5 += 2.0
        vline(d, "m5", x, y_start, y_m5_down + 0.31)
        d.via(x, y_m5_down, "m3", "m5")
        vline(d, "m3", x, y_m5_down, y_top)
        d.pin(net, "m3", x - W / 2, y_top - 1.0, x + W / 2, y_top)

    # inp and inn where the network's wires end on its left edge
    for net in ("inp", "inn"):
        d.pin(net, "m3", *net_pins[net])

    labelled = {label.text for label in d.cell.labels}
    missing = [p for p in PORTS if p not in labelled]
    if missing:
        raise SystemExit(f"sisbam_res1.py: no port for {', '.join(missing)}")

    for cell in d.cell.dependencies(True):
        library.add(cell)
    library.write_gds(f"{OUT}/sisbam_res1.gds")
    (px0, py0), (px1, py1) = d.cell.bounding_box()
    print(f"sisbam_res1: {px1 - px0:.1f} x {py1 - py0:.1f} um")


if __name__ == "__main__":
    main()
