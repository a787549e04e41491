"""Sisbam op-amp layout"""
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Drawing, devices, shapes, snap, strap_fingers  # noqa: E402

OUT = "build/layout"
CELL = "sisbam_opamp"

# kit devices, one PCell each
SPECS = {
    "pair": ("pmos", {"w": "90u", "l": "0.5u", "ng": "12"}),
    "pair_dummy": ("pmos", {"w": "7.5u", "l": "0.5u", "ng": "1"}),
    "tail": ("pmos", {"w": "42u", "l": "0.5u", "ng": "7"}),
    "load": ("nmos", {"w": "7.5u", "l": "1u", "ng": "1"}),
    "average": ("nmos", {"w": "0.15u", "l": "10u", "ng": "1"}),
    "drive": ("nmos", {"w": "51u", "l": "0.5u", "ng": "30"}),
    "foot": ("nmos", {"w": "60u", "l": "0.13u", "ng": "30"}),
    "source": ("pmos", {"w": "202.5u", "l": "0.5u", "ng": "30"}),
    "replica": ("nmos", {"w": "1.7u", "l": "0.5u", "ng": "1"}),
    "foot_replica": ("nmos", {"w": "2u", "l": "0.13u", "ng": "1"}),
    "diode": ("pmos", {"w": "6.75u", "l": "0.5u", "ng": "1"}),
    "switch_n": ("nmos", {"w": "4u", "l": "0.3u", "ng": "2"}),
    "switch_p": ("pmos", {"w": "8u", "l": "0.3u", "ng": "2"}),
    "dummy_n": ("nmos", {"w": "2u", "l": "0.3u", "ng": "1"}),
    "dummy_p": ("pmos", {"w": "4u", "l": "0.3u", "ng": "1"}),
    "idle": ("nmos", {"w": "2u", "l": "0.5u", "ng": "1"}),
    "park": ("pmos", {"w": "0.5u", "l": "0.3u", "ng": "1"}),
    "rz": ("rppd", {"w": "1u", "l": "3u"}),
    "miller": ("cmim", {"w": "23.1u", "l": "23.1u"}),
    "sense": ("cmim", {"w": "10u", "l": "10u"}),
    "averaging": ("cmim", {"w": "6.3u", "l": "6.3u"}),
    "ntap_tail": ("ntap1", {"w": "1u", "l": "6u"}),
    "ntap_pair": ("ntap1", {"w": "1u", "l": "7.5u"}),
    "ptap_row": ("ptap1", {"w": "42.2u", "l": "0.6u"}),
    "ntap_row": ("ntap1", {"w": "32.2u", "l": "1u"}),
    "ptap_column": ("ptap1", {"w": "1u", "l": "25.6u"}),
    "ntap_switch": ("ntap1", {"w": "12u", "l": "1u"}),
    "ptap_switch": ("ptap1", {"w": "12u", "l": "0.6u"}),
}
CELLS = {}


class Frame:
    """Drawing coordinates of one half: y runs away from the axis."""

    def __init__(self, d, sign):
        self.d, self.s = d, sign

    def y(self, v):
        return self.s * v

    def rect(self, layer, x0, y0, x1, y1):
        self.d.rect(layer, x0, self.y(y0), x1, self.y(y1))

    def via(self, x, y, lower, upper):
        self.d.via(x, self.y(y), lower, upper)

    def place(self, cell, x, y):
        self.d.place(cell, x, self.y(y), x_reflection=self.s < 0)


def strip_boxes(cell):
    """Metal1 source and drain strips of a MOS cell."""
    act = max(shapes(cell, "activ"), key=lambda b: (b[1][0] - b[0][0]) * (b[1][1] - b[0][1]))
    return [b for b in shapes(cell, "m1") if b[1][1] - b[0][1] > 0.3 * (act[1][1] - act[0][1])]


def strip_centres(cell):
    """Centres of a MOS cell's source and drain strips."""
    return sorted({round((b[0][0] + b[1][0]) / 2, 4) for b in strip_boxes(cell)})


class Mos:
    """A MOS device placed in a frame, with its Metal1 strips and gate fingers."""

    def __init__(self, f, cell, x, y):
        self.f, self.cell, self.x, self.y = f, cell, x, y
        f.place(cell, x, y)
        act = max(shapes(cell, "activ"), key=lambda b: (b[1][0] - b[0][0]) * (b[1][1] - b[0][1]))
        self.x0, self.x1 = x + act[0][0], x + act[1][0]
        self.y0, self.y1 = y + act[0][1], y + act[1][1]
        self.strips = [round(x + centre, 4) for centre in strip_centres(cell)]
        self.gates = sorted({(round(x + b[0][0], 4), round(x + b[1][0], 4))
                             for b in shapes(cell, "gatpoly")})
        polys = shapes(cell, "gatpoly")
        self.g0 = y + min(b[0][1] for b in polys)
        self.g1 = y + max(b[1][1] for b in polys)

    def bus(self, strips, y0, y1, layer="m2", extend=(0, 0)):
        """Join strips (indices) with a metal band from y0 to y1 and Via1s."""
        f = self.f
        xs = [self.strips[k] for k in strips]
        f.rect(layer, min(xs) - 0.195 - extend[0], y0, max(xs) + 0.195 + extend[1], y1)
        n = max(1, int((y1 - y0 - 0.31) // 0.5) + 1)
        n = min(n, 3)
        for x in xs:
            for k in range(n):
                yc = (y0 + y1) / 2 + (k - (n - 1) / 2) * 0.5
                f.via(x, yc, "m1", "m2")
        return min(xs) - 0.195, max(xs) + 0.195

    def gate(self, side, fingers=None, gap=0.3, left=0.0, right=0.0):
        """Join gate fingers with a poly bar and contacts; returns the Metal1 strip."""
        sel = self.gates if fingers is None else [self.gates[k] for k in fingers]
        end = self.g1 if side == "top" else self.g0
        return strap_fingers(self.f, sel, end, side, gap, left, right, min_width=0.46)


def main():
    os.makedirs(OUT, exist_ok=True)
    lib = gdstk.Library("sisbam", unit=1e-6, precision=1e-9)
    cells = devices(lib, SPECS, os.path.join(OUT, f"{CELL}_devices.gds"))
    d = Drawing(lib, CELL)
    print("sisbam_opamp: placing devices")
    draw(d, cells)
    top = d.cell
    box = top.bounding_box()
    shift = -box[0][1]
    for p in top.polygons:
        p.translate(0, shift)
    for r in top.references:
        r.origin = (r.origin[0], snap(r.origin[1] + shift))
    for lab in top.labels:
        lab.origin = (lab.origin[0], snap(lab.origin[1] + shift))
    box = top.bounding_box()
    print(f"sisbam_opamp: {box[1][0] - box[0][0]:.2f} x {box[1][1] - box[0][1]:.2f} um")
    out = os.path.join(OUT, f"{CELL}.gds")
    lib.remove(*[c for c in lib.cells if c is not top and c not in top.dependencies(True)])
    lib.write_gds(out)
    print(f"sisbam_opamp: wrote {out}")


# placement constants (um); y is measured from the axis in each half
XN = 7.0          # left end of the output-stage rows
PIN = 1.0         # length of a pin stub from the left edge
CORRIDOR = {"cmgate": 1.7, "pdb": 2.5, "vss": 3.3, "vdd": 4.1}
TOP = 30.6        # half height of the cell
BLOCK = 50.0      # left end of the CMFB switch block


def draw(d, cells):
    CELLS.update(cells)
    centre = Frame(d, 1)
    draw_centre(d, centre, cells)
    for half, sign in (("p", 1), ("n", -1)):
        f = Frame(d, sign)
        draw_output_stage(d, f, cells, half)
        draw_switches(d, f, cells, half)
        draw_caps(d, f, cells, half)
    draw_corridors(d)


def draw_centre(d, c, cells):
    # place the tail halves and the input pair across the axis
    tap_left = 5.0
    c.place(cells["ntap_tail"], tap_left, -3.0)
    tail_left = Mos(c, cells["tail"], 6.6, -3.0)
    c.place(cells["ntap_pair"], 15.46, -3.75)
    dummy_left = Mos(c, cells["pair_dummy"], 17.06, -3.75)
    pair = Mos(c, cells["pair"], 18.45, -3.75)
    dummy_right = Mos(c, cells["pair_dummy"], 29.52, -3.75)
    c.place(cells["ntap_pair"], 31.30, -3.75)
    tail_right = Mos(c, cells["tail"], 34.7, -3.0)
    c.place(cells["ntap_tail"], 41.76, -3.0)

    # draw the wells, the tail's on vdd and the pair's on its tail node
    c.rect("nwell", tap_left - 0.24, -3.31, tail_left.x1 + 0.31, 3.31)
    c.rect("nwell", 15.22, -4.06, 32.54, 4.06)
    c.rect("nwell", tail_right.x0 - 0.31, -3.31, 43.0, 3.31)

    # join the tail node
    c.rect("m2", tail_left.strips[1] - 0.195, -0.6, tail_right.strips[6] + 0.195, 0.6)
    tail_left.bus([1, 3, 5, 7], -0.6, 0.6)
    tail_right.bus([0, 2, 4, 6], -0.6, 0.6)
    pair.bus(list(range(1, 13, 2)), -0.6, 0.6)
    for dummy in (dummy_left, dummy_right):
        dummy.bus([0, 1], -0.6, 0.6)
        gate = dummy.gate("top", left=0.27)
        c.rect("m1", dummy.strips[0] - 0.08, dummy.y1 - 0.1, dummy.strips[0] + 0.08, gate[3])
    for x in (15.96, 31.80):
        c.via(x, 0.0, "m1", "m2")

    # tie the tail sources and taps to vdd
    for sign in (1, -1):
        y0, y1 = sorted((sign * 1.3, sign * 2.8))
        tail_left.bus([0, 2, 4, 6], y0, y1, extend=(tail_left.strips[0] - CORRIDOR["vdd"], 0))
        tail_right.bus([1, 3, 5, 7], y0, y1, extend=(0, 42.26 - tail_right.strips[7]))
        c.via(tap_left + 0.5, sign * 2.05, "m1", "m2")
        c.via(42.26, sign * 2.05, "m1", "m2")
        c.via(CORRIDOR["vdd"], sign * 2.05, "m2", "m3")

    # strap the tail gates on both sides of the axis
    xr = tail_right.x0 - 0.7
    for sign, side in ((1, "top"), (-1, "bottom")):
        for tail in (tail_left, tail_right):
            strap = tail.gate(side)
            for x in (strap[0] + 0.3, strap[2] - 0.3):
                c.via(x, sign * 3.48, "m1", "m2")
            x0 = 0 if tail is tail_left else xr - 0.195
            Frame(d, sign).rect("m2", x0, 3.3, strap[2], 3.66)
        c.via(0.5, sign * 3.48, "m2", "m3")
        c.via(xr, sign * 3.48, "m2", "m3")

    # bring pbias to the left edge
    # pbias follows vdd, so it crosses the pair on Metal4 along the axis,
    # where both halves see it alike and the drain buses lie well clear.
    c.rect("m3", 0.305, -3.675, 0.695, 3.675)
    c.rect("m3", xr - 0.195, -3.675, xr + 0.195, 3.675)
    c.rect("m4", 0.305, -0.195, xr + 0.195, 0.195)
    c.via(0.5, 0.0, "m3", "m4")
    c.via(xr, 0.0, "m3", "m4")
    d.pin("pbias", "m3", 0, 3.23, PIN, 3.73)

    # wire drains, inputs and first-stage nodes of each half
    a_fingers, b_fingers = [0, 3, 4, 7, 8, 11], [1, 2, 5, 6, 9, 10]
    for half, sign, fingers, drains in (("p", 1, a_fingers, [0, 4, 8, 12]),
                                        ("n", -1, b_fingers, [2, 6, 10])):
        f = Frame(d, sign)
        mirror = Mos.__new__(Mos)
        mirror.__dict__.update(pair.__dict__)
        mirror.f = f
        # span strips 0 to 12 on both sides to cover the same tail strips
        mirror.bus(drains, 1.5, 3.0, extend=(pair.strips[drains[0]] - pair.strips[0],
                                             pair.strips[12] - pair.strips[drains[-1]]))
        side = "top" if sign > 0 else "bottom"
        strap = pair.gate(side, fingers, gap=0.4)
        c.via(strap[0] + 0.2, sign * 4.33, "m1", "m2")
        f.rect("m2", 0, 4.15, strap[0] + 0.4, 4.51)
        f.via(0.5, 4.33, "m2", "m3")
        net = "inp" if half == "p" else "inn"
        d.pin(net, "m3", 0, min(sign * 4.08, sign * 4.58), PIN, max(sign * 4.08, sign * 4.58))
        for k in (1, 5, 7, 11):
            x = pair.strips[k]
            f.via(x, 2.25, "m2", "m3")
            f.rect("m3", x - 0.195, 2.05, x + 0.195, 5.72)
            f.via(x, 5.52, "m2", "m3")

        # cover part of firstn's bus with tail plates
        # The pair's end strips belong to firstp and lie beside the tail-tied
        # dummies, so the pair alone couples firstp 1.7 fF more to tail. The
        # plates' height is set to even that out in the extracted netlist.
        if half == "n":
            for a, b in ((1, 5), (5, 7), (7, 11)):
                x0, x1 = pair.strips[a] + 0.405, pair.strips[b] - 0.405
                f.rect("m3", x0, 0.0, x1, 2.7)
                f.via((x0 + x1) / 2, 0.3, "m2", "m3")


def draw_output_stage(d, f, cells, half):
    p = half == "p"
    out = "out" + half

    # place drivers, feet and their replicas
    drive = Mos(f, cells["drive"], XN, 6.0)
    foot = Mos(f, cells["foot"], XN, 9.1)
    strap = drive.gate("bottom")
    f.rect("m2", strap[0], 5.3, 47.2, 5.74)
    for k in range(0, 30, 3):
        f.via((drive.gates[k][0] + drive.gates[k][1]) / 2, 5.52, "m1", "m2")
    drive.bus(list(range(0, 31, 2)), 6.0, 6.6)
    drive.bus(list(range(1, 31, 2)), 7.1, 7.7)
    foot.bus(list(range(0, 31, 2)), 9.1, 9.7)
    f.rect("m2", foot.strips[0] - 0.195, 7.1, foot.strips[30] + 0.195, 9.7)
    foot.bus(list(range(1, 31, 2)), 10.5, 11.1)
    f.rect("m2", CORRIDOR["vss"] - 0.2, 10.5, foot.strips[29] + 0.195, 12.8)
    foot.gate("top", right=12.6, left=foot.gates[0][0] - CORRIDOR["pdb"] + 0.2)
    f.via(CORRIDOR["pdb"], 11.58, "m1", "m3")

    if p:
        replica = Mos(f, cells["replica"], 34.31, 6.0)
        foot_replica = Mos(f, cells["foot_replica"], 34.495, 9.1)
        replica.bus([0], 6.0, 6.6)
        replica.bus([1], 7.1, 7.7)
        foot_replica.bus([0], 9.1, 9.7)
        f.rect("m2", replica.strips[0] - 0.01, 7.1, replica.strips[1] + 0.195, 9.7)
        foot_replica.bus([1], 10.5, 11.1)
        f.rect("m2", foot_replica.strips[1] - 0.195, 10.5, foot_replica.strips[1] + 0.195, 12.8)
        f.via(foot_replica.strips[1], 12.5, "m1", "m2")
        foot_replica.gate("top")
        firstcm = replica.gate("top", right=36.4 - 35.15)

    # wire the averaging device
    average = Mos(f, cells["average"], 23.2, 9.8)
    average.gate("top")
    f.via(30.5, 10.505, "m1", "m3")
    f.rect("m3", 30.305, 10.5, 30.695, 21.5)
    f.via(30.5, 21.3, "m2", "m3")
    f.via(average.strips[0], 9.95, "m1", "m3")
    f.rect("m3", average.strips[0] - 0.195, 5.32, average.strips[0] + 0.195, 10.1)
    if p:
        x = average.strips[1]
        f.rect("m1", x - 0.08, firstcm[1], x + 0.08, 10.08)
        f.rect("m1", x - 0.08, firstcm[1], firstcm[0] + 0.1, firstcm[3])
    else:
        # route the averaging node to the loads
        x = average.strips[1]
        f.rect("m1", x - 0.08, 8.05, x + 0.08, 10.08)
        f.rect("m1", x - 0.08, 8.05, 36.4, 8.31)
    f.via(36.2, 8.18, "m1", "m3")
    f.rect("m3", 36.005, 0, 36.395, 8.38)
    f.via(36.2, 0.0, "m3", "m4")

    # tie the substrate above the feet
    f.place(cells["ptap_row"], 3.0, 12.2)
    for k in range(0, 30, 2):
        f.via(foot.strips[k + 1], 12.5, "m1", "m2")
    f.via(CORRIDOR["vss"], 12.5, "m1", "m3")
    f.rect("m1", 45.0, 12.36, 45.9, 12.64)

    # place the output sources and the replica diode
    source = Mos(f, cells["source"], XN, 14.2)
    f.rect("nwell", 3.56, 13.89, 36.24, 22.84)
    source.gate("bottom", left=source.gates[0][0] - CORRIDOR["cmgate"] + 0.2)
    f.via(CORRIDOR["cmgate"], 13.72, "m1", "m3")
    source.bus(list(range(0, 31, 2)), 14.2, 15.2)
    source.bus(list(range(1, 31, 2)), 19.95, 20.95, extend=(0, 35.535 - source.strips[29] - 0.195))
    f.place(cells["ntap_row"], 3.8, 21.6)
    f.rect("m2", 3.8, 19.95, 35.535, 22.6)
    for k in range(0, 30, 2):
        f.via(source.strips[k + 1], 22.1, "m1", "m2")
    f.via(CORRIDOR["vdd"], 21.3, "m2", "m3")
    if p:
        diode = Mos(f, cells["diode"], 34.31, 14.2)
        f.rect("psd", source.x1, source.y0 - 0.3, diode.x0, source.y1 + 0.3)
        g = diode.gate("bottom", left=0.27)
        f.rect("m1", diode.strips[0] - 0.08, g[1], diode.strips[0] + 0.08, 14.3)
        diode.bus([0], 14.2, 15.2)
        diode.bus([1], 19.95, 20.95)

    # join cmref to the diode and the switches
    # The n half has no replica or diode, but it gets their cmref strips
    # beside the last output strips, the same riser and the same Metal4 run,
    # so that both outputs see cmref alike.
    x = 34.31 + strip_centres(cells["replica"])[0]
    if not p:
        for name, y in (("replica", 6.0), ("diode", 14.2)):
            (x0, y0), (x1, y1) = min(strip_boxes(cells[name]))
            f.rect("m1", 34.31 + x0, y + y0, 34.31 + x1, y + y1)
        f.rect("m2", x - 0.195, 6.0, x + 0.195, 6.6)
        f.rect("m2", x - 0.195, 14.2, x + 0.195, 15.2)
        f.via(x, 6.3, "m1", "m2")
        f.via(x, 14.7, "m1", "m2")
    f.via(x, 6.3, "m2", "m3")
    f.via(x, 14.7, "m2", "m3")
    f.rect("m3", x - 0.195, 6.1, x + 0.195, 14.9)
    # the run's lower edge is 0.25 um above the Miller resistor's Metal4
    # strap, which is 0.66 um wide (Mn.e: 0.24 um beside a line wider than 0.39 um)
    f.via(x, 10.73, "m3", "m4")
    f.rect("m4", x - 0.195, 10.53, RIGHT["cmref"] + 0.195, 10.93)
    f.via(RIGHT["cmref"], 10.73, "m3", "m4")

    # join the output drains and run the output trunk
    for k in (2, 6, 10, 14, 21, 25, 29):
        x = drive.strips[k]
        f.rect("m3", x - 0.195, 6.1, x + 0.195, 14.9)
        f.via(x, 6.3, "m2", "m3")
        f.via(x, 14.7, "m2", "m3")
        f.via(x, 12.5, "m3", "m4")
    f.rect("m4", 0, 12.2, BLOCK - 0.605, 12.8)
    f.via(0.5, 12.5, "m3", "m4")
    d.pin(out, "m3", 0, f.y(12.3), PIN, f.y(12.7))

    # place the Miller capacitor over the output stage
    f.place(cells["miller"], 7.6, 6.1)
    for x in (7.3, 31.0):
        f.via(x, 12.5, "m4", "m5")
    top_tab(f, 30.74, 9.82, 32.8, "right")
    f.via(33.6, 9.82, "m4", "m5")

    # wire the Miller resistor
    f.place(cells["rz"], 37.5, 6.8)
    f.rect("m2", 37.8, 5.3, 38.2, 6.72)
    f.via(38.0, 6.52, "m1", "m2")
    f.via(38.0, 10.08, "m1", "m4")
    f.rect("m4", 33.405, 9.62, 38.195, 10.28)

    # tie the tail and switch wells to the vdd plate
    f.rect("m3", 42.065, 1.855, 42.455, PROW + 5.695)
    f.via(42.26, 2.05, "m2", "m3")
    f.rect("m2", 35.5, 19.95, 42.455, 22.6)
    f.via(42.26, 21.3, "m2", "m3")
    f.via(42.26, PROW + 5.5, "m3", "m4")

    # place the loads and the averaging capacitor
    load = Mos(f, cells["load"], 43.4, 0.48)
    load.gate("bottom")
    f.via(load.strips[0], 5.52, "m1", "m2")
    for y in (2.0, 4.0, 6.0):
        f.rect("m1", load.strips[1] - 0.08, y - 0.15, 45.9, y + 0.15)
    f.rect("m4", 36.0, -0.195, 44.24, 0.195)
    f.via(44.24, 0.0, "m1", "m4")
    f.place(cells["averaging"], 37.5, 1.0)
    f.rect("m5", 39.0, 0.0, 40.0, 1.0)
    f.via(39.5, 0.0, "m4", "m5")
    top_tab(f, 43.84, 5.52, 46.2, "right")
    f.via(47.0, 5.52, "m2", "m5")


def top_tab(f, edge, y, x, side):
    """Bring a MIM top plate out on TopMetal1 to a Metal5 island with a TopVia1 at (x, y)."""
    if side == "right":
        f.rect("tm1", edge - 1.0, y - 0.82, x + 0.63, y + 0.82)
        f.rect("m5", x - 0.5, y - 0.41, x + 1.1, y + 0.41)
    else:
        f.rect("tm1", x - 0.63, y - 0.82, edge + 1.0, y + 0.82)
        f.rect("m5", x - 1.1, y - 0.41, x + 0.5, y + 0.41)
    f.rect("tv1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)


# CMFB switches of each half: (device, nets of its strips from the left, gate)
SWITCHES = {
    "p": {
        "n": [("switch_n", ["cmref", "bottomp", "cmref"], "phi1"),
              ("switch_n", ["cmfb", "bottomp", "cmfb"], "phi2"),
              ("switch_n", ["outp", "topp", "outp"], "phi2"),
              ("dummy_n", ["cmfb", "cmfb"], "phi2b"),
              ("idle", ["cmfb", "idlerst"], "rst"),
              ("idle", ["idlerst", "idle"], "phi1b"),
              ("idle", ["idle", "cmref"], "phi2b")],
        "p": [("switch_p", ["refp", "topp", "refp"], "phi1b"),
              ("switch_p", ["cmref", "bottomp", "cmref"], "phi1b"),
              ("switch_p", ["cmfb", "bottomp", "cmfb"], "phi2b"),
              ("switch_p", ["outp", "topp", "outp"], "phi2b"),
              ("dummy_p", ["cmfb", "cmfb"], "phi2")],
    },
    "n": {
        "n": [("switch_n", ["refn", "topn", "refn"], "phi1"),
              ("switch_n", ["cmref", "bottomn", "cmref"], "phi1"),
              ("switch_n", ["cmfb", "bottomn", "cmfb"], "phi2"),
              ("switch_n", ["outn", "topn", "outn"], "phi2"),
              ("dummy_n", ["cmfb", "cmfb"], "phi2b")],
        "p": [("switch_p", ["cmref", "bottomn", "cmref"], "phi1b"),
              ("switch_p", ["cmfb", "bottomn", "cmfb"], "phi2b"),
              ("switch_p", ["outn", "topn", "outn"], "phi2b"),
              ("dummy_p", ["cmfb", "cmfb"], "phi2"),
              ("park", ["cmfb", "vdd"], "pdb")],
    },
}
# The idle chain exists in the p half only, so its tracks lie last, away
# from the output track.
TRACKS = ["phi1", "phi1b", "rst", "ref", "top", "out", "bottom", "cmref", "cmfb",
          "phi2", "phi2b", "vdd", "pdb", "idlerst", "idle"]
# global verticals right of the switch block
RIGHT = {"cmfb": 77.5, "cmref": 78.3, "phi1": 79.1, "phi1b": 79.9, "phi2": 80.7,
         "phi2b": 81.5, "rst": 82.3, "ref": 83.1}
NROW, PROW = 6.4, 20.9    # bottoms of the switch rows' active areas


def track_name(net, half):
    for stem in ("ref", "top", "out", "bottom"):
        if net == stem + half:
            return stem
    return net


def row_width(cells, half, row):
    """Width of one switch row, gaps included."""
    return sum(max(b[1][0] for b in shapes(cells[name], "activ")) + 0.7
               for name, _, _ in SWITCHES[half][row])


def draw_switches(d, f, cells, half):
    used = {}
    tracks = list(TRACKS)
    ytrack = {t: NROW + 2.0 + 0.7 + 0.7 * k for k, t in enumerate(tracks)}
    x_end = BLOCK
    # The PMOS row stands beside the NMOS row, not above it, because the
    # Metal1 leads of two stacked rows cross on their way to the shared tracks.
    shift = row_width(cells, half, "n")
    for row, y in (("n", NROW), ("p", PROW)):
        x = BLOCK + 0.6 + (shift if row == "p" else 0.0)
        for name, nets, gate in SWITCHES[half][row]:
            cell = cells[name]
            if row == "n":
                mos = Mos(f, cell, x, y)
            else:
                height = max(b[1][1] for b in shapes(cell, "activ"))
                mos = Mos(f, cell, x, PROW + 4.0 - height)
            for k, net in enumerate(nets):
                t = track_name(net, half)
                used[t] = True
                xs = mos.strips[k]
                yt = ytrack[t]
                if row == "n":
                    f.rect("m1", xs - 0.08, mos.y1 - 0.1, xs + 0.08, yt + 0.155)
                else:
                    f.rect("m1", xs - 0.08, yt - 0.155, xs + 0.08, mos.y0 + 0.1)
                f.via(xs, yt, "m1", "m2")
            t = track_name(gate, half)
            used[t] = True
            strap = mos.gate("bottom" if row == "n" else "top")
            xg = (strap[0] + strap[2]) / 2
            yg = (strap[1] + strap[3]) / 2
            f.via(xg, yg, "m1", "m3")
            f.rect("m3", xg - 0.195, min(yg, ytrack[t]) - 0.195, xg + 0.195, max(yg, ytrack[t]) + 0.195)
            f.via(xg, ytrack[t], "m2", "m3")
            x = mos.x1 + 0.7
            x_end = max(x_end, x)
    # add wells and taps
    xp = BLOCK + 0.6 + shift
    f.rect("nwell", xp - 0.31, PROW - 0.31, x_end, PROW + 6.4)
    f.place(cells["ntap_switch"], xp, PROW + 5.0)
    f.place(cells["ptap_switch"], BLOCK + 0.6, NROW - 1.7)

    # draw the tracks
    for t in tracks:
        if t not in used:
            continue
        x1 = RIGHT.get(t, x_end) + 0.195
        f.rect("m2", BLOCK - 2.8, ytrack[t] - 0.195, x1, ytrack[t] + 0.195)
        if t in RIGHT:
            f.via(RIGHT[t], ytrack[t], "m2", "m3")
    yt = ytrack
    f.via(BLOCK - 0.8, 12.5, "m3", "m4")
    f.rect("m3", BLOCK - 0.995, min(12.5, yt["out"]) - 0.195, BLOCK - 0.605, max(12.5, yt["out"]) + 0.195)
    f.via(BLOCK - 0.8, yt["out"], "m2", "m3")
    f.rect("m4", BLOCK - 1.0, 12.2, BLOCK - 0.605, 12.8)
    if "vdd" in used:
        f.via(BLOCK - 1.4, yt["vdd"], "m2", "m4")
        f.rect("m4", 42.26 - 0.195, yt["vdd"] - 0.195, BLOCK - 1.205, yt["vdd"] + 0.195)
        f.via(42.26, yt["vdd"], "m3", "m4")
    # tie the taps to the supplies
    f.via(xp + 0.4, PROW + 5.5, "m1", "m4")
    f.rect("m4", 42.065, PROW + 5.305, xp + 0.595, PROW + 5.695)
    f.rect("m1", 46.6, NROW - 1.53, BLOCK + 1.0, NROW - 1.27)


def draw_caps(d, f, cells, half):
    # wire the sense capacitor
    f.place(cells["sense"], BLOCK + 1.2, 6.0)
    f.via(BLOCK + 11.5, 8.0, "m4", "m5")
    f.rect("m4", BLOCK + 11.3, 7.805, RIGHT["cmfb"] + 0.195, 8.195)
    f.via(RIGHT["cmfb"], 8.0, "m3", "m4")
    top_tab(f, BLOCK + 1.16, 12.5, 48.3, "left")
    f.via(47.5, 12.5, "m4", "m5")

    # wire the charge capacitor
    f.place(cells["sense"], BLOCK + 1.2, 18.0)
    f.rect("m5", 49.3, 17.4, BLOCK + 1.0, 18.0)
    f.via(49.6, 17.7, "m3", "m5")
    yb = NROW + 2.7 + 0.7 * TRACKS.index("bottom")
    f.rect("m3", 49.405, yb - 0.195, 49.795, 17.9)
    f.via(49.6, yb, "m2", "m3")
    top_tab(f, BLOCK + 1.16, 20.0, 48.3, "left")
    f.via(47.5, 20.0, "m3", "m5")
    yt = NROW + 2.7 + 0.7 * TRACKS.index("top")
    f.rect("m3", 47.305, yt - 0.195, 47.695, 20.195)
    f.via(47.5, yt, "m2", "m3")


def draw_corridors(d):
    c = Frame(d, 1)
    for net in ("pdb", "vss", "vdd"):
        x = CORRIDOR[net]
        c.rect("m3", x - 0.195, -TOP, x + 0.195, TOP)
        d.pin(net, "m3", x - 0.195, TOP - 1.0, x + 0.195, TOP)
    x = CORRIDOR["cmgate"]
    c.rect("m3", x - 0.195, -13.92, x + 0.195, 13.92)
    d.pin("cmgate", "m3", 0, 13.52, x + 0.195, 13.92)
    for net in ("cmfb", "cmref", "phi1", "phi1b", "phi2", "phi2b", "rst"):
        x = RIGHT[net]
        c.rect("m3", x - 0.195, -TOP, x + 0.195, TOP)
        if net != "cmref":
            d.pin(net, "m3", x - 0.195, TOP - 1.0, x + 0.195, TOP)
    x = RIGHT["ref"]
    yr = NROW + 2.7 + 0.7 * TRACKS.index("ref")
    d.pin("refp", "m3", x - 0.195, yr - 0.195, x + 0.195, TOP)
    d.pin("refn", "m3", x - 0.195, -TOP, x + 0.195, -yr + 0.195)
    d.pin("nbias", "m3", 12.0, TOP - 1.0, 12.4, TOP)

    # run pdb along the top and bottom edges to the park device
    # The bottom run only gives outn the coupling to pdb that the top run
    # gives outp.
    xr = RIGHT["rst"] + 1.6
    for sign in (1, -1):
        Frame(d, sign).rect("m4", CORRIDOR["pdb"] - 0.195, TOP - 0.7, xr + 0.195, TOP - 0.3)
        c.via(CORRIDOR["pdb"], sign * (TOP - 0.5), "m3", "m4")
        c.via(xr, sign * (TOP - 0.5), "m3", "m4")
    yp = NROW + 2.7 + 0.7 * TRACKS.index("pdb")
    c.rect("m3", xr - 0.195, -TOP + 0.3, xr + 0.195, TOP - 0.3)
    n = Frame(d, -1)
    n.rect("m2", BLOCK - 1.2, yp - 0.195, xr + 0.195, yp + 0.195)
    n.via(xr, yp, "m2", "m3")

    # tie the substrate beside the loads
    c.place(CELLS["ptap_column"], 45.7, -12.8)


if __name__ == "__main__":
    main()
