"""Sisbam layout drawing primitives"""
import os
import subprocess

import gdstk

# (layer, datatype) of the kit (libs.tech/klayout/tech/sg13g2.map)
LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "nsd": (7, 0),
    "pwell": (46, 0), "psd": (14, 0), "nwell": (31, 0), "substrate": (40, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0),
    "v3": (49, 0), "m4": (50, 0), "v4": (66, 0), "m5": (67, 0),
    "tv1": (125, 0), "tm1": (126, 0), "mim": (36, 0),
}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]
VIAS = {"m1": "v1", "m2": "v2", "m3": "v3", "m4": "v4", "m5": "tv1"}
# square pad that holds a via below and above a metal (width, enclosure and area rules)
VIA_SIZE = {"v1": 0.19, "v2": 0.19, "v3": 0.19, "v4": 0.19, "tv1": 0.42}
PAD = {"m1": 0.31, "m2": 0.39, "m3": 0.39, "m4": 0.39, "m5": 0.62, "tm1": 1.64}
GRID = 0.005


def snap(v):
    """Round a coordinate onto the kit's 5 nm grid."""
    return round(round(v / GRID) * GRID, 4)


class Drawing:
    """A gdstk cell drawn on the kit's layers"""

    def __init__(self, lib, name):
        self.lib = lib
        self.cell = lib.new_cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        lay, dt = LAYERS[layer]
        self.cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                                      (snap(max(x0, x1)), snap(max(y0, y1))),
                                      layer=lay, datatype=dt))

    def place(self, cell, x, y, rotation=0, x_reflection=False):
        self.cell.add(gdstk.Reference(cell, (snap(x), snap(y)), rotation=rotation,
                                      x_reflection=x_reflection))

    def via(self, x, y, lower, upper):
        """Via stack centred on (x, y) from metal `lower` up to metal `upper`."""
        i, j = METALS.index(lower), METALS.index(upper)
        for k in range(i, j + 1):
            h = PAD[METALS[k]] / 2
            self.rect(METALS[k], x - h, y - h, x + h, y + h)
        for k in range(i, j):
            h = VIA_SIZE[VIAS[METALS[k]]] / 2
            self.rect(VIAS[METALS[k]], x - h, y - h, x + h, y + h)

    def pin(self, net, layer, x0, y0, x1, y1):
        """A port: the metal, its pin shape and its label, in this (top) cell."""
        lay, _ = LAYERS[layer]
        self.rect(layer, x0, y0, x1, y1)
        self.cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                                      layer=lay, datatype=2))
        self.cell.add(gdstk.Label(net, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)),
                                  layer=lay, texttype=25))


def devices(lib, specs, out):
    """Make kit devices with KLayout (layout/devices.py), read them back into lib.

    specs: {name: (pcell, {param: value})}; returns {name: gdstk.Cell}."""
    python = os.environ.get("PYTHON_EXE")
    if not python:
        raise SystemExit("draw.py: PYTHON_EXE is not set (the Python with the klayout module)")
    args = [f"{n}={p}:" + ",".join(f"{k}={v}" for k, v in params.items())
            for n, (p, params) in specs.items()]
    here = os.path.dirname(os.path.abspath(__file__))
    subprocess.run([python, os.path.join(here, "devices.py"), out] + args, check=True)
    cells = {c.name: c for c in gdstk.read_gds(out).cells}
    for c in cells.values():
        lib.add(c)
    missing = set(specs) - set(cells)
    if missing:
        raise SystemExit(f"draw.py: devices.py did not make {sorted(missing)}")
    return cells


def shapes(cell, layer):
    """Bounding boxes ((x0, y0), (x1, y1)) of a device cell's shapes on one layer."""
    lay, dt = LAYERS[layer]
    return [p.bounding_box() for p in cell.get_polygons(layer=lay, datatype=dt)]


def gate_strap(d, device, x, y, side="top", gap=0.3):
    """Join a MOS device's gate fingers with a poly bar and a row of contacts.

    The device is placed at (x, y) unrotated. The bar lies `gap` beyond the
    poly ends on `side` ("top" or "bottom") and carries a Metal1 strip the
    width of the device; returns the strip's box (x0, y0, x1, y1)."""
    gates = shapes(device, "gatpoly")
    if not gates:
        raise ValueError(f"{device.name} has no gate poly")
    fingers = [(b[0][0] + x, b[1][0] + x) for b in gates]
    if side == "top":
        end = max(b[1][1] for b in gates) + y
    else:
        end = min(b[0][1] for b in gates) + y
    return strap_fingers(d, fingers, end, side, gap)


def strap_fingers(d, fingers, end, side, gap=0.3, left=0.0, right=0.0, min_width=0.0):
    """Poly bar, contacts and Metal1 strip over gate fingers (x0, x1) whose poly ends at `end`.

    A bar narrower than min_width is widened about its centre; the strip
    reaches `left` and `right` beyond the contacts. Returns the strip's box."""
    gx0 = min(a for a, _ in fingers)
    gx1 = max(b for _, b in fingers)
    if side == "top":
        b0, b1 = end + gap - 0.15, end + gap + 0.15
        for a, b in fingers:
            d.rect("gatpoly", a, end - 0.01, b, b1)
    else:
        b0, b1 = end - gap - 0.15, end - gap + 0.15
        for a, b in fingers:
            d.rect("gatpoly", a, b0, b, end + 0.01)
    if gx1 - gx0 < min_width:
        mid = (gx0 + gx1) / 2
        gx0, gx1 = mid - min_width / 2, mid + min_width / 2
    d.rect("gatpoly", gx0, b0, gx1, b1)

    # contacts of 0.16 um at 0.36 um pitch, 0.07 um inside the poly
    n = max(1, int((gx1 - gx0 - 0.14 + 0.20) // 0.36))
    span = n * 0.36 - 0.20
    c0 = (gx0 + gx1) / 2 - span / 2
    cy = (b0 + b1) / 2
    for k in range(n):
        cx = c0 + k * 0.36
        d.rect("cont", cx, cy - 0.08, cx + 0.16, cy + 0.08)
    m = (min(gx0, c0 - 0.05) - left, cy - 0.13, max(gx1, c0 + span + 0.05) + right, cy + 0.13)
    d.rect("m1", *m)
    return m
