"""Sisbam carrier sampler layout"""
import math
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import LAYERS, Drawing, devices, snap  # noqa: E402

OUT = "build/layout/sisbam_sampler.gds"
PARTS = "build/layout/sisbam_sampler_devices.gds"

GAP = 1.1            # between neighbouring items of a row
TRACK = 0.6          # Metal3 track pitch in a channel
TRACK_W = 0.28
LINE_W = 0.2         # Metal2 risers
TRUNK_W = 0.3        # Metal4 trunks
UNIT = 12.86         # sampling capacitor unit
BOOST = 18.26        # boost capacitor

PORTS = ["inp", "inn", "platep", "platen", "sump", "sumn", "refp", "refn", "bit", "bitb",
         "phi1", "phi1b", "phi1a", "phi2", "phi2b", "phi2a", "rst", "rstb", "pdb", "vdd", "vss"]
LEFT_PORTS = ["inp", "inn"]
# x of each top pin, fixed because the network draws its wires to them
# sump and sumn sit over the middle strips of their switches, clear of every other pin
PIN_X = {"phi1b": 3.4, "pdb": 5.245, "bit": 8.27, "rst": 20.35, "phi1a": 22.26, "phi2": 26.1,
         "rstb": 27.38, "sump": 29.44, "sumn": 34.98, "phi1": 38.46, "phi2a": 40.4,
         "vdd": 47.455, "platep": 55.56, "platen": 57.38, "bitb": 59.135, "phi2b": 60.98,
         "vss": 62.83, "refn": 64.74, "refp": 66.52}
SHIELDED = ["inp", "inn", "platep", "innerp", "innern", "platen", "vss"]
# nets that share the top channel's highest track, between two vss tracks
SUMMING = ["sump", "sumn"]
# Each inner plate's track runs as far as the other's. The inner plates
# float into the summing nodes, and the longer track of the P half's
# switches otherwise gives innerp 3 fF more than innern, which turns the
# summing nodes' supply ripple into a differential charge.
MATCHED = [("innerp", "innern")]


# netlist, one entry a device: kind, w, l, ng, (d, g, s, b)
def netlist():
    dev = {}

    def mos(name, kind, w, l, ng, d, g, s, b=None):
        dev[name] = (kind, w, l, ng, (d, g, s, b or ("vss" if kind == "nmos" else "vdd")))

    # open logic
    mos("open_n1", "nmos", 2, 0.13, 1, "open", "phi1", "open_stack")
    mos("open_n2", "nmos", 2, 0.13, 1, "open_stack", "pdb", "vss")
    mos("open_p1", "pmos", 3, 0.3, 1, "open", "phi1", "vdd")
    mos("open_p2", "pmos", 3, 0.3, 1, "open", "pdb", "vdd")

    # bootstrap switches
    for side, source, drain in (("p", "inp", "platep"), ("n", "inn", "platen")):
        def n(net):
            return net if net in ("vdd", "vss", "open", "phi1") else f"{net}_{side}"
        mos(f"switch_{side}", "nmos", 16, 0.13, 4, drain, n("gate"), source)
        mos(f"charge_{side}", "pmos", 2, 0.3, 1, n("top"), n("gate"), "vdd", n("top"))
        mos(f"bottom_low_{side}", "nmos", 2, 0.13, 1, n("bottom"), "open", "vss")
        mos(f"bottom_in_{side}", "nmos", 4, 0.13, 1, n("bottom"), n("gate"), source)
        mos(f"open_mid_n_{side}", "nmos", 0.5, 0.13, 1, n("open_mid"), "open", "vss")
        mos(f"open_mid_p_{side}", "pmos", 1, 0.3, 1, n("open_mid"), "open", "vdd")
        mos(f"open_late_n_{side}", "nmos", 1, 0.13, 1, n("open_late"), n("open_mid"), "vss")
        mos(f"open_late_p_{side}", "pmos", 3, 0.3, 1, n("open_late"), n("open_mid"), "vdd")
        mos(f"bottom_hold_{side}", "nmos", 2, 0.13, 1, n("bottom"), n("open_late"), "vss")
        mos(f"top_{side}", "pmos", 4, 0.3, 1, n("top"), n("top_gate"), n("gate"), n("top"))
        mos(f"top_gate_up_{side}", "pmos", 1, 0.3, 1, n("top_gate"), "phi1", "vdd")
        mos(f"top_gate_start_{side}", "nmos", 1, 0.13, 1, n("top_gate"), "phi1", n("bottom"))
        mos(f"top_gate_hold_{side}", "nmos", 1, 0.13, 1, n("top_gate"), n("gate"), n("bottom"))
        mos(f"gate_cascode_{side}", "nmos", 3, 0.13, 1, n("gate"), "vdd", n("gate_low"))
        mos(f"gate_low_{side}", "nmos", 3, 0.13, 1, n("gate_low"), "open", "vss")
        dev[f"boost_{side}"] = ("cap", BOOST, BOOST, 1, (n("top"), n("bottom")))

    # DAC gate drivers
    for tag, enable in (("pp", "bit"), ("pn", "bitb")):
        mos(f"{tag}_p1", "pmos", 1, 0.3, 1, f"gate_{tag}", "phi2", "vdd")
        mos(f"{tag}_p2", "pmos", 1, 0.3, 1, f"gate_{tag}", enable, "vdd")
        mos(f"{tag}_n1", "nmos", 4, 0.13, 1, f"gate_{tag}", "phi2", f"{tag}_stack")
        mos(f"{tag}_n2", "nmos", 4, 0.13, 1, f"{tag}_stack", enable, "vss")
    for tag, enable in (("np", "bit"), ("nn", "bitb")):
        mos(f"{tag}_p1", "pmos", 12, 0.3, 3, f"{tag}_stack", "phi2b", "vdd")
        mos(f"{tag}_p2", "pmos", 12, 0.3, 3, f"gate_{tag}", enable, f"{tag}_stack")
        mos(f"{tag}_n1", "nmos", 0.5, 0.13, 1, f"gate_{tag}", "phi2b", "vss")
        mos(f"{tag}_n2", "nmos", 0.5, 0.13, 1, f"gate_{tag}", enable, "vss")

    # DAC reference switches and plate resistors
    mos("refp_p", "pmos", 48, 0.13, 12, "refp_p", "gate_pp", "refp")
    mos("refn_p", "nmos", 64, 0.13, 16, "refn_p", "gate_np", "refn")
    mos("refp_n", "pmos", 48, 0.13, 12, "refp_n", "gate_pn", "refp")
    mos("refn_n", "nmos", 64, 0.13, 16, "refn_n", "gate_nn", "refn")
    for name, end, plate in (("rrefp_p", "refp_p", "platep"), ("rrefn_p", "refn_p", "platep"),
                             ("rrefp_n", "refp_n", "platen"), ("rrefn_n", "refn_n", "platen")):
        dev[name] = ("res", 2, 3.7, 1, (end, plate))

    # inner plate switches
    mos("inner_refp", "nmos", 8, 0.13, 2, "innerp", "phi1a", "refn")
    mos("inner_refn", "nmos", 8, 0.13, 2, "innern", "phi1a", "refn")
    mos("inner_sump", "nmos", 16, 0.13, 4, "transferp", "phi2a", "sump")
    mos("inner_sumn", "nmos", 16, 0.13, 4, "transfern", "phi2a", "sumn")
    mos("run_p", "nmos", 16, 0.13, 4, "innerp", "rstb", "transferp")
    mos("run_n", "nmos", 16, 0.13, 4, "innern", "rstb", "transfern")
    mos("hold_p", "nmos", 2, 0.13, 1, "innerp", "rst", "refn")
    mos("hold_n", "nmos", 2, 0.13, 1, "innern", "rst", "refn")
    return dev


def mirror_row(half):
    """The N half of a bootstrap row: the P half's items in reverse order, flipped."""
    out = []
    for item in reversed(half):
        if isinstance(item, str):
            out.append((item[:-2] + "_n", True))
        elif item[0] == "gap":
            out.append(item)
        else:
            kind, net = item
            out.append((kind, net[:-2] + "_n" if net.endswith("_p") else net))
    return out


# Rows of the left column, bottom first. An item is a device name, (device, mirrored),
# ("ptap", net), ("ntap", net) or ("gap", width).
def rows():
    nmos_boot = [("ptap", "vss"), "gate_low_p", "gate_cascode_p", "open_mid_n_p", "open_late_n_p",
                 "bottom_hold_p", ("ptap", "vss"), "bottom_low_p", "top_gate_start_p",
                 "top_gate_hold_p", "bottom_in_p", "switch_p"]
    pmos_boot = [("ntap", "vdd"), "open_mid_p_p", "open_late_p_p", "top_gate_up_p", ("gap", 2.6),
                 ("ntap", "top_p"), "charge_p", "top_p"]
    caps_boot = [("gap", 3.0), "boost_p"]
    dac_n = [("ptap", "vss"), "open_n1", "open_n2", "pp_n1", "pp_n2", "np_n1", "np_n2", ("ptap", "vss"),
             "refn_p", ("ptap", "vss"), "refn_n", ("ptap", "vss"), "nn_n2", "nn_n1", "pn_n2", "pn_n1",
             ("ptap", "vss")]
    dac_p = [("ntap", "vdd"), "open_p1", "open_p2", "pp_p1", "pp_p2", "np_p1", "np_p2", "refp_p",
             ("ntap", "vdd"), "refp_n", "nn_p2", "nn_p1", "pn_p2", "pn_p1", ("ntap", "vdd")]
    inner = [("ptap", "vss"), "rrefp_p", "rrefn_p", "rrefn_n", "rrefp_n", ("gap", 0.5), ("ptap", "vss"),
             "hold_p", "inner_refp", "run_p", "inner_sump", ("ptap", "vss"), ("inner_sumn", True),
             ("run_n", True), ("inner_refn", True), ("hold_n", True), ("ptap", "vss")]
    return [
        dac_p,
        dac_n,
        caps_boot + [("gap", 3.0)] + mirror_row(caps_boot),
        pmos_boot + [("gap", 2.0)] + mirror_row(pmos_boot),
        nmos_boot + [("gap", 0.8)] + mirror_row(nmos_boot),
        inner,
    ]


class Item:
    """A placed row item: its extent from the row's base line and its pins."""

    def __init__(self, name, kind, width, above, below):
        self.name, self.kind = name, kind
        self.width, self.above, self.below = width, above, below
        self.mirrored = False
        self.x = 0.0
        self.pins = []       # (net, x from item left, y from base line)


def unique_boxes(cell, layer):
    lay, dt = LAYERS[layer]
    seen = set()
    for p in cell.get_polygons(layer=lay, datatype=dt):
        (x0, y0), (x1, y1) = p.bounding_box()
        seen.add((round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)))
    return sorted(seen)


def mos_item(name, cell, spec, mirrored):
    kind, w, l, ng, (d, g, s, b) = spec
    active = max(unique_boxes(cell, "activ"), key=lambda r: (r[2] - r[0]) * (r[3] - r[1]))
    width, height = active[2], active[3]
    strips = sorted({(r[0] + r[2]) / 2 for r in unique_boxes(cell, "m1") if r[3] - r[1] > 0.4})
    if len(strips) != ng + 1:
        raise SystemExit(f"{name}: {len(strips)} source/drain strips for {ng} fingers")
    item = Item(name, kind, width, height + (0.31 if kind == "pmos" else 0), 0.68)
    item.mirrored = mirrored
    item.cell, item.spec = cell, spec
    item.fingers = [(r[0], r[2]) for r in unique_boxes(cell, "gatpoly")]
    item.strips = strips
    for j, x in enumerate(strips):
        net = s if ((ng - j) if mirrored else j) % 2 == 0 else d
        item.pins.append((net, x, height - 0.2))
    item.gate_x = width + 0.45 if mirrored else -0.45
    item.pins.append((g, item.gate_x, -0.48))
    return item


def tap_item(kind, net, cell):
    height = 4.0 if kind == "ntap" else 1.0
    item = Item(f"{kind}:{net}", kind, 1.0, height + 0.24, 0.24)
    item.cell, item.net = cell, net
    item.pins.append((net, 0.5, height - 0.5))
    return item


def res_item(name, cell, spec):
    _, w, l, _, (a, b) = spec
    item = Item(name, "res", w, l + 0.61, 0.61)
    item.cell = cell
    item.pins += [(a, w * 0.25, -0.28), (b, w * 0.75, l + 0.28)]
    return item


def cap_item(name, cell, spec, mirrored):
    _, w, _, _, (top, bottom) = spec
    item = Item(name, "cap", w + 1.2, w + 3.2, 0.0)
    item.cell, item.size, item.mirrored = cell, w, mirrored
    # pins lie above the plate, at 0.25 and 0.75 of its width
    xb, xt = (0.75, 0.25) if mirrored else (0.25, 0.75)
    item.bottom_x, item.top_x = 0.6 + w * xb, 0.6 + w * xt
    item.pins += [(bottom, item.bottom_x, w + 1.2 + 0.6), (top, item.top_x, w + 1.2 + 1.7)]
    return item


class Channel:
    """Metal3 tracks above a row, one per net, packed by their x spans."""

    def __init__(self, index):
        self.index = index
        self.spans = {}       # net -> [x0, x1]
        self.taps = []        # (net, x) Metal4 trunk or stub meeting its track
        self.tracks = {}
        self.shields = []     # track index of each vss shield track
        self.y0 = 0.0

    def add(self, net, x):
        span = self.spans.setdefault(net, [x, x])
        span[0], span[1] = min(span[0], x), max(span[1], x)

    def extent(self, net):
        x0, x1 = self.spans[net]
        mid = (x0 + x1) / 2
        return (x0 if x0 <= 0.0 else min(x0 - 0.15, mid - 0.4)), max(x1 + 0.15, mid + 0.4)

    def pack(self, first=(), last=()):
        ends = []
        for net in first:
            if net in self.spans:
                self.tracks[net] = len(ends)
                ends.append(math.inf)
        order = sorted(((net, self.extent(net)) for net in self.spans
                        if net not in self.tracks and net not in last),
                       key=lambda kv: kv[1])
        for net, (x0, x1) in order:
            for k, end in enumerate(ends):
                if x0 - 0.3 > end:
                    ends[k] = x1
                    self.tracks[net] = k
                    break
            else:
                self.tracks[net] = len(ends)
                ends.append(x1)

        # put the last nets side by side on one track between vss shields
        last = [net for net in last if net in self.spans]
        if last:
            spans = sorted(self.extent(net) for net in last)
            if any(a[1] + 0.3 > b[0] for a, b in zip(spans, spans[1:])):
                raise SystemExit(f"sisbam_sampler: {last} overlap on their shared track")
            self.shields = [len(ends), len(ends) + 2]
            for net in last:
                self.tracks[net] = len(ends) + 1
            ends += [math.inf] * 3
        self.count = len(ends)
        self.height = 0.8 + max(self.count - 1, 0) * TRACK

    def y(self, net):
        return self.y0 + 0.4 + self.tracks[net] * TRACK

    def shield_y(self):
        return [self.y0 + 0.4 + k * TRACK for k in self.shields]


def sample_array(d, x0, y0, cells):
    """Common-centroid sampling array, dummy ring and the lines in its centre gap.

    Returns its pins (net, x, y) on top and its box."""
    plate = UNIT + 1.2
    pitch = 15.0
    gap = 6.0
    tab = 1.6
    col_x = [x0 + tab]
    col_x.append(col_x[0] + pitch)
    col_x.append(col_x[1] + plate + gap)
    col_x.append(col_x[2] + pitch)
    row_y = [y0 + tab + r * pitch for r in range(6)]
    gap_left, gap_right = col_x[1] + plate, col_x[2]
    line_x = {"platep": gap_left + 1.5, "innerp": gap_left + 2.5,
              "innern": gap_left + 3.5, "platen": gap_left + 4.5}
    top = row_y[5] + plate + tab
    pin_y = top + 0.5

    for r in range(6):
        for c in range(4):
            d.place(cells["unit"], col_x[c] + 0.6, row_y[r] + 0.6)

    # dummy ring, each unit shorted on its outer side
    ring = [(r, c) for r in range(6) for c in range(4) if r in (0, 5) or c in (0, 3)]
    for r, c in ring:
        mx, my = col_x[c], row_y[r]
        cx, cy = mx + plate / 2, my + plate / 2
        if r in (0, 5):
            edge = my + plate if r == 5 else my
            sign = 1 if r == 5 else -1
            d.rect("m5", cx - 1.0, edge, cx + 1.0, edge + sign * tab)
            d.rect("tm1", cx - 0.82, edge - sign * 1.5, cx + 0.82, edge + sign * 1.45)
            via_y = edge + sign * 0.8
            d.rect("tv1", cx - 0.21, via_y - 0.21, cx + 0.21, via_y + 0.21)
        else:
            edge = mx + plate if c == 3 else mx
            sign = 1 if c == 3 else -1
            d.rect("m5", edge, cy - 1.0, edge + sign * tab, cy + 1.0)
            d.rect("tm1", edge - sign * 1.5, cy - 0.82, edge + sign * 1.45, cy + 0.82)
            via_x = edge + sign * 0.8
            d.rect("tv1", via_x - 0.21, cy - 0.21, via_x + 0.21, cy + 0.21)
    for r in (0, 5):
        for c in range(3):
            cy = row_y[r] + plate / 2
            d.rect("m5", col_x[c] + plate - 0.5, cy - 1.0, col_x[c + 1] + 0.5, cy + 1.0)
    for c in (0, 3):
        for r in range(5):
            cx = col_x[c] + plate / 2
            d.rect("m5", cx - 1.0, row_y[r] + plate - 0.5, cx + 1.0, row_y[r + 1] + 0.5)

    # core units in a checkerboard, plates brought to the centre gap
    lowest = top
    for r in range(1, 5):
        for c in (1, 2):
            side = "p" if (r + c) % 2 == 0 else "n"
            cy = row_y[r] + plate / 2
            up, down = (cy + 4, cy - 4) if c == 1 else (cy + 2, cy - 2)
            lowest = min(lowest, down)
            inner, outer = line_x["inner" + side], line_x["plate" + side]
            if c == 1:
                d.rect("tm1", gap_left - 1.75, up - 0.82, gap_left + 1.6, up + 0.82)
                d.rect("m5", gap_left + 0.55, up - 0.31, inner + 0.3, up + 0.31)
                d.rect("tv1", gap_left + 0.69, up - 0.21, gap_left + 1.11, up + 0.21)
                d.rect("m5", gap_left - 0.5, down - 0.3, outer + 0.3, down + 0.3)
            else:
                d.rect("tm1", gap_right - 1.6, up - 0.82, gap_right + 1.75, up + 0.82)
                d.rect("m5", inner - 0.3, up - 0.31, gap_right - 0.55, up + 0.31)
                d.rect("tv1", gap_right - 1.11, up - 0.21, gap_right - 0.69, up + 0.21)
                d.rect("m5", outer - 0.3, down - 0.3, gap_right + 0.5, down + 0.3)
            for y, x in ((up, inner), (down, outer)):
                d.rect("v4", x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    # lines up to the pins above the array
    pins = []
    for net, x in line_x.items():
        d.rect("m4", x - 0.25, lowest - 0.3, x + 0.25, pin_y + 0.25)
        via_stack(d, x, pin_y, "m4", "m2")
        pins.append((net, x, pin_y))

    # tie the dummy ring to vss beside the lines
    cx = col_x[1] + plate / 2 + 0.7
    vy = row_y[5] + plate + 0.8
    d.rect("v4", cx - 0.095, vy - 0.095, cx + 0.095, vy + 0.095)
    d.rect("m4", cx - 0.2, vy - 0.2, cx + 0.2, pin_y + 0.2)
    via_stack(d, cx, pin_y, "m4", "m2")
    pins.append(("vss", cx, pin_y))
    return pins, (x0, y0, col_x[3] + plate + tab, top)


def via_stack(d, x, y, upper, lower):
    """Vias from `upper` down to `lower` at (x, y), each metal a 0.39 um square."""
    order = ["m1", "m2", "m3", "m4", "m5"]
    i, j = order.index(lower), order.index(upper)
    for k in range(i, j + 1):
        size = 0.21 if order[k] == "m1" else 0.39
        h = size / 2
        d.rect(order[k], x - h, y - (0.145 if order[k] == "m1" else h), x + h,
               y + (0.145 if order[k] == "m1" else h))
    for k in range(i, j):
        via = {"m1": "v1", "m2": "v2", "m3": "v3", "m4": "v4"}[order[k]]
        d.rect(via, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def draw_gate(d, item, xb, yb):
    """Poly bar under the fingers, contacts and a Metal1 strap out to the gate pin."""
    fingers = [(xb + a, xb + b) for a, b in item.fingers]
    gx0, gx1 = min(a for a, _ in fingers), max(b for _, b in fingers)
    mid = (gx0 + gx1) / 2
    bx0, bx1 = min(gx0, mid - 0.25), max(gx1, mid + 0.25)
    bar0, bar1 = yb - 0.63, yb - 0.33
    for a, b in fingers:
        d.rect("gatpoly", a, bar0, b, yb - 0.17)
    d.rect("gatpoly", bx0, bar0, bx1, bar1)
    n = max(1, int((bx1 - bx0 - 0.30) / 0.36) + 1)
    c0 = mid - (n - 1) * 0.36 / 2
    cy = (bar0 + bar1) / 2
    for k in range(n):
        cx = c0 + k * 0.36
        d.rect("cont", cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)
    gate_x = xb + item.gate_x
    left = min(c0 - 0.13, gate_x - 0.15)
    right = max(c0 + (n - 1) * 0.36 + 0.13, gate_x + 0.15)
    d.rect("m1", left, cy - 0.13, right, cy + 0.13)


def build():
    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    lib = gdstk.Library("sisbam_sampler", unit=1e-6, precision=1e-9)
    spec = netlist()

    # make the kit devices
    print("sisbam_sampler: making devices")
    pcells = {}
    keys = {}
    for name, (kind, w, l, ng, _) in spec.items():
        if kind in ("nmos", "pmos"):
            key = f"{kind}_{w}_{l}_{ng}".replace(".", "p")
            pcells[key] = (kind, {"w": f"{w}u", "l": f"{l}u", "ng": ng})
        elif kind == "res":
            key = f"rppd_{w}_{l}".replace(".", "p")
            pcells[key] = ("rppd", {"w": f"{w}u", "l": f"{l}u"})
        else:
            key = f"cmim_{w}".replace(".", "p")
            pcells[key] = ("cmim", {"w": f"{w}u", "l": f"{l}u"})
        keys[name] = key
    pcells["unit"] = ("cmim", {"w": f"{UNIT}u", "l": f"{UNIT}u"})
    pcells["ptap"] = ("ptap1", {"w": "1u", "l": "1u"})
    # An n-tap as tall as the fingers keeps the NWell's generated buried layer
    # in one piece with the tap's own (NBL.a).
    pcells["ntap"] = ("ntap1", {"w": "1u", "l": "4u"})
    cells = devices(lib, pcells, PARTS)

    # prefix the device cells, which merge with those of the network and the op-amp
    for name, cell in cells.items():
        cell.name = f"sisbam_sampler_{name}"
    d = Drawing(lib, "sisbam_sampler")

    # place the rows of the left column in x
    placed = []
    for row in rows():
        items = []
        x = 1.0
        for entry in row:
            if isinstance(entry, tuple) and entry[0] == "gap":
                x += entry[1]
                continue
            if isinstance(entry, tuple) and entry[0] in ("ptap", "ntap"):
                item = tap_item(entry[0], entry[1], cells[entry[0]])
            else:
                name, mirrored = entry if isinstance(entry, tuple) else (entry, False)
                kind = spec[name][0]
                cell = cells[keys[name]]
                if kind in ("nmos", "pmos"):
                    item = mos_item(name, cell, spec[name], mirrored)
                elif kind == "res":
                    item = res_item(name, cell, spec[name])
                else:
                    item = cap_item(name, cell, spec[name], mirrored)
            lead = 0.6 if item.kind in ("nmos", "pmos") and not item.mirrored else 0.0
            item.x = x + lead
            x = item.x + item.width + GAP + (0.6 if item.kind in ("nmos", "pmos") and item.mirrored else 0)
            items.append(item)
        placed.append(items)
    left_width = max(it.x + it.width for items in placed for it in items) + 1.5
    array_x = left_width + 1.5

    # channels: one above each row, the last one spans the array too
    channels = [Channel(i) for i in range(len(placed))]
    for i, items in enumerate(placed):
        for it in items:
            for net, px, py in it.pins:
                channels[i].add(net, it.x + px)
    top = channels[-1]

    # sampling array, drawn once aside to find its pins, which rise into the top channel
    aside = Drawing(gdstk.Library("aside"), "aside")
    array_pins, array_box = sample_array(aside, array_x, 0.0, {"unit": cells["unit"]})
    array_top = array_box[3]
    for net, px, _ in array_pins:
        top.add(net, px)
    width = array_box[2] + 1.0

    # trunks on Metal4 join a net's channels, and every port reaches the top one
    where = {}
    for ch in channels:
        for net in ch.spans:
            where.setdefault(net, set()).add(ch.index)
    for net in PORTS:
        if net not in LEFT_PORTS:
            where.setdefault(net, set()).add(top.index)
    keepout = []
    for i, items in enumerate(placed):
        for it in items:
            if it.kind == "cap":
                keepout.append((i, it.x - 0.6, it.x + it.width + 0.6))
    used = list(PIN_X.values())
    trunks = {}
    for net in sorted(where, key=lambda n: (-len(where[n]), n)):
        chans = where[net]
        if len(chans) < 2:
            continue
        lo, hi = min(chans), max(chans)
        xs = [x for ch in channels if ch.index in chans and net in ch.spans for x in ch.spans[net]]
        want = sum(xs) / len(xs)
        for step in range(400):
            x = snap(want + (step // 2 + 1) * TRACK * (1 if step % 2 else -1)) if step else snap(want)
            if not 0.6 < x < left_width - 0.6:
                continue
            if any(abs(x - u) < 0.6 for u in used):
                continue
            if any(lo < row <= hi and a - 0.3 < x < b + 0.3 for row, a, b in keepout):
                continue
            break
        else:
            raise SystemExit(f"sisbam_sampler: no room for the trunk of {net}")
        used.append(x)
        trunks[net] = (x, lo, hi)
        for ch in channels:
            if ch.index in chans:
                ch.add(net, x)
                ch.taps.append((net, x))

    # top pins on Metal3
    for net, x in PIN_X.items():
        top.add(net, x)
    pin_x = PIN_X

    # carrier inputs leave on the left edge
    left_pins = {}
    for net in LEFT_PORTS:
        index = min(i for i, ch in enumerate(channels) if net in ch.spans)
        channels[index].add(net, 0.0)
        left_pins[net] = index

    # stretch each matched pair of tracks over both their spans
    for ch in channels:
        for a, b in MATCHED:
            if a in ch.spans and b in ch.spans:
                span = [min(ch.spans[a][0], ch.spans[b][0]), max(ch.spans[a][1], ch.spans[b][1])]
                ch.spans[a], ch.spans[b] = list(span), list(span)

    # Give the plates, the inner plates and the carrier inputs the lowest tracks
    # of their channels, under a vss track, so that no clock track runs beside them.
    for ch in channels:
        ch.pack(SHIELDED, SUMMING if ch is top else ())

    # stack the rows under the top channel, level with the array
    heights = []
    for items in placed:
        heights.append((max(it.above for it in items), max(it.below for it in items)))
    stack = 0.0
    for i, (above, below) in enumerate(heights[:-1]):
        stack += below + above + 0.5 + channels[i].height + 0.5
    above, below = heights[-1]
    stack += below + above + 0.5
    top_y0 = max(stack + 0.5, array_top + 1.0)
    y = top_y0 - stack
    bases = []
    for i, (above, below) in enumerate(heights):
        base = y + below
        bases.append(base)
        channels[i].y0 = base + above + 0.5
        y = channels[i].y0 + channels[i].height + 0.5
    top.y0 = top_y0
    height = top.y0 + top.height + 1.6

    # draw the items
    print(f"sisbam_sampler: {sum(len(r) for r in placed)} row items in {len(placed)} rows")
    for i, items in enumerate(placed):
        yb = bases[i]
        for it in items:
            if it.kind in ("nmos", "pmos"):
                d.place(it.cell, it.x, yb)
                draw_gate(d, it, it.x, yb)
            elif it.kind in ("ptap", "ntap", "res"):
                d.place(it.cell, it.x, yb)
            else:
                draw_boost(d, it, it.x, yb)
        draw_wells(d, items, yb)

    # sampling array
    array_pins, _ = sample_array(d, array_x, 0.0, {"unit": cells["unit"]})
    for net, px, py in array_pins:
        d.rect("m2", px - LINE_W / 2, py - 0.2, px + LINE_W / 2, top.y(net) + 0.145)
        d.rect("v2", px - 0.095, top.y(net) - 0.095, px + 0.095, top.y(net) + 0.095)

    # risers from the pins to their tracks
    for i, items in enumerate(placed):
        ch = channels[i]
        for it in items:
            for net, px, py in it.pins:
                x, y0 = it.x + px, bases[i] + py
                ty = ch.y(net)
                if it.kind != "cap":
                    d.rect("v1", x - 0.095, y0 - 0.095, x + 0.095, y0 + 0.095)
                if it.kind in ("nmos", "pmos") and py > 0:
                    d.rect("m1", x - 0.105, y0 - 0.145, x + 0.105, y0 + 0.145)
                d.rect("m2", x - LINE_W / 2, y0 - 0.145, x + LINE_W / 2, ty + 0.145)
                d.rect("v2", x - 0.095, ty - 0.095, x + 0.095, ty + 0.095)

    # tracks
    for ch in channels:
        for net in ch.spans:
            x0, x1 = ch.extent(net)
            ty = ch.y(net)
            d.rect("m3", x0, ty - TRACK_W / 2, x1, ty + TRACK_W / 2)

    # Shield the summing track from above and below with vss tracks that
    # the vss port's trunk ties where it crosses them.
    x0 = min(top.extent(net)[0] for net in SUMMING) - 0.6
    x1 = pin_x["vss"] + 0.2
    for ty in top.shield_y():
        d.rect("m3", x0, ty - TRACK_W / 2, x1, ty + TRACK_W / 2)
        d.rect("v3", pin_x["vss"] - 0.095, ty - 0.095, pin_x["vss"] + 0.095, ty + 0.095)

    # trunks
    for net, (x, lo, hi) in trunks.items():
        y0, y1 = channels[lo].y(net), channels[hi].y(net)
        d.rect("m4", x - TRUNK_W / 2, y0 - 0.2, x + TRUNK_W / 2, y1 + 0.2)
        for ch in channels:
            if (net, x) in ch.taps:
                ty = ch.y(net)
                d.rect("v3", x - 0.095, ty - 0.095, x + 0.095, ty + 0.095)

    # ports
    for net, x in pin_x.items():
        ty = top.y(net)
        d.rect("v3", x - 0.095, ty - 0.095, x + 0.095, ty + 0.095)
        d.rect("m4", x - TRUNK_W / 2, ty - 0.2, x + TRUNK_W / 2, height - 0.5 + 0.2)
        d.rect("v3", x - 0.095, height - 0.595, x + 0.095, height - 0.405)
        d.pin(net, "m3", x - 0.5, height - 1.0, x + 0.5, height)
    for net, index in left_pins.items():
        ty = channels[index].y(net)
        d.pin(net, "m3", 0.0, ty - TRACK_W / 2, 1.0, ty + TRACK_W / 2)

    lib.write_gds(OUT)
    print(f"sisbam_sampler: {width:.2f} x {height:.2f} um, written to {OUT}")
    for net in PORTS:
        if net in pin_x:
            print(f"  {net:7s} top edge x = {pin_x[net]:.2f}")
        else:
            print(f"  {net:7s} left edge y = {channels[left_pins[net]].y(net):.2f}")


def draw_boost(d, item, xb, yb):
    """A boost capacitor with its two plates brought up to pins above it."""
    w = item.size
    x0, y0 = xb + 0.6, yb + 0.6
    d.place(item.cell, x0, y0)
    plate_top = y0 + w + 0.6

    # bottom plate: a Metal5 tab up to a via stack
    bx = xb + item.bottom_x
    by = yb + item.pins[0][2]
    d.rect("m5", bx - 0.4, plate_top - 0.5, bx + 0.4, by + 0.3)
    via_stack(d, bx, by, "m5", "m2")

    # top plate: TopMetal1 out to an island of Metal5
    tx = xb + item.top_x
    ty = yb + item.pins[1][2]
    island = plate_top + 0.6
    d.rect("tm1", tx - 0.82, y0 + w - 1.0, tx + 0.82, island + 0.52 + 0.42)
    d.rect("m5", tx - 0.4, island, tx + 0.4, ty + 0.3)
    d.rect("tv1", tx - 0.21, island + 0.1, tx + 0.21, island + 0.52)
    via_stack(d, tx, ty, "m5", "m2")


def draw_wells(d, items, yb):
    """One NWell over each run of PMOS and n-taps that share a well net."""
    run = []

    def close():
        if run:
            x0 = min(it.x for it in run) - 0.31
            x1 = max(it.x + it.width for it in run) + 0.31
            y1 = max(it.above for it in run)
            d.rect("nwell", x0, yb - 0.31, x1, yb + y1)
        run.clear()

    for it in items:
        net = it.spec[4][3] if it.kind == "pmos" else it.net if it.kind == "ntap" else None
        if net is None:
            close()
            continue
        if run:
            prev = run[-1]
            prev_net = prev.spec[4][3] if prev.kind == "pmos" else prev.net
            if prev_net != net:
                close()
        run.append(it)
    close()


if __name__ == "__main__":
    build()
