"""Sisbam first resonator network layout"""
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import LAYERS, Drawing, devices, gate_strap, shapes  # noqa: E402

OUT = "build/layout"
CELL = "sisbam_res1_network"

# sump drives the op-amp's inn and sumn its inp
OPAMP_PIN_OF = {"sump": "inn", "sumn": "inp", "outp": "outp", "outn": "outn"}

UNIT = 12.86
PITCH_X = 14.7
PITCH_Y = UNIT + 8.0
WIRE = 0.39

# capacitor of each inner unit, mirrored about the array centre
PATTERN = [["a1", "a2"], ["b1", "b2"]]
CAPS = ["a1", "a2", "b1", "b2"]

SPECS = {
    "sum": ("nmos", {"w": "32u", "l": "0.13u", "ng": "8"}),
    "tgn": ("nmos", {"w": "24u", "l": "0.5u", "ng": "4"}),
    "tgp": ("pmos", {"w": "72u", "l": "0.5u", "ng": "12"}),
    "reset": ("nmos", {"w": "8u", "l": "0.13u", "ng": "2"}),
    "short_n": ("nmos", {"w": "4u", "l": "0.5u", "ng": "1"}),
    "short_p": ("pmos", {"w": "12u", "l": "0.5u", "ng": "2"}),
    "inv_n_mid": ("nmos", {"w": "0.5u", "l": "0.13u"}),
    "inv_p_mid": ("pmos", {"w": "1u", "l": "0.3u"}),
    "inv_n_tgn": ("nmos", {"w": "2u", "l": "0.13u"}),
    "inv_p_tgn": ("pmos", {"w": "4u", "l": "0.3u"}),
    "inv_n_tgp": ("nmos", {"w": "3u", "l": "0.13u"}),
    "inv_p_tgp": ("pmos", {"w": "8u", "l": "0.3u"}),
    "cap": ("cmim", {"w": "12.86u", "l": "12.86u"}),
}


def vline(d, layer, x, y0, y1, width=WIRE):
    d.rect(layer, x - width / 2, y0, x + width / 2, y1)


def hline(d, layer, y, x0, x1, width=WIRE):
    d.rect(layer, x0, y - width / 2, x1, y + width / 2)


def opamp_pins():
    """Heights of the op-amp's inp, inn, outp and outn pins on its left edge."""
    path = os.path.join(OUT, "sisbam_opamp.gds")
    if not os.path.exists(path):
        raise SystemExit(f"{path} not found (make {path})")
    lib = gdstk.read_gds(path)
    top = [c for c in lib.top_level() if c.name == "sisbam_opamp"]
    if not top:
        raise SystemExit(f"{path} has no top cell sisbam_opamp")
    m3 = LAYERS["m3"][0]
    pins = {}
    for label in top[0].labels:
        if label.layer == m3 and label.texttype == 25 and label.text in OPAMP_PIN_OF.values():
            pins[label.text] = label.origin[1]
    missing = set(OPAMP_PIN_OF.values()) - set(pins)
    if missing:
        raise SystemExit(f"{path} has no Metal3 label for {sorted(missing)}")
    return pins


def strips(device):
    """Centres of a MOS device's source and drain strips, left to right."""
    height = max(b[1][1] for b in shapes(device, "activ"))
    xs = {round((b[0][0] + b[1][0]) / 2, 4) for b in shapes(device, "m1")
          if b[1][1] - b[0][1] > height - 0.01}
    return sorted(xs), height


def strip_bar(d, xs, x, y, reach):
    """Join strips at x + xs with Via1 and a Metal2 bar at height y that reaches x = reach."""
    for cx in xs:
        d.rect("m1", x + cx - 0.105, y - 0.145, x + cx + 0.105, y + 0.145)
        d.rect("v1", x + cx - 0.095, y - 0.095, x + cx + 0.095, y + 0.095)
    hline(d, "m2", y, min(x + xs[0] - 0.145, reach - 0.2), max(x + xs[-1] + 0.145, reach + 0.2))


# ---------------------------------------------------------------- array

def array_cap(row, col):
    """Capacitor of the unit at (row, col) of the 10 x 10 array, None for a dummy."""
    if row in (0, 9) or col in (0, 9):
        return None
    r, c = row - 1, col - 1
    fold_r, fold_c = min(r, 7 - r), min(c, 7 - c)
    return PATTERN[fold_r % 2][fold_c % 2]


def draw_array(d, cap, x0, y0, trunk_x):
    """Storage units with a dummy ring; returns the (net, y) of every Metal4 track.

    The channel below each row holds, top to bottom, the bottom and top plate
    tracks of the row above (a1 or b1, and the dummies), vss, and the top
    and bottom plate tracks of the row below (a2 or b2). Each plate's track
    then lies beside its own other plate and vss only, and a2 and b2 are
    drawn as the mirror images of a1 and b1."""
    offsets = {"bottom_down": 2.6, "top_down": 3.3, "vss": 4.0, "top_up": 4.7, "bottom_up": 5.4}
    x_left = x0 - 0.6
    tracks = {}
    for row in range(11):
        ymim = y0 + row * PITCH_Y
        tracks[(row, "vss")] = ymim - offsets["vss"]
    for row in range(10):
        ymim = y0 + row * PITCH_Y
        ytop = ymim + UNIT
        for col in range(10):
            xmim = x0 + col * PITCH_X
            d.place(cap, xmim, ymim)
            c = array_cap(row, col)
            tx, bx = xmim + 2.0, xmim + 10.3
            if c in ("a2", "b2") or row == 9:
                # take the plates up to the channel above
                channel = row + 1
                yt = ytop + 8.0 - (offsets["top_up"] if c else offsets["vss"])
                yb = ytop + 8.0 - (offsets["bottom_up"] if c else offsets["vss"])
                d.rect("tm1", tx - 0.82, ytop - 1.0, tx + 0.82, ytop + 2.19)
                d.rect("tv1", tx - 0.21, ytop + 1.35, tx + 0.21, ytop + 1.77)
                d.rect("m5", tx - 0.31, ytop + 1.25, tx + 0.31, yt + 0.31)
                d.rect("m5", bx - 0.31, ytop + 0.5, bx + 0.31, yb + 0.31)
            else:
                # take the plates down to the channel below
                channel = row
                yt = ymim - (offsets["top_down"] if c else offsets["vss"])
                yb = ymim - (offsets["bottom_down"] if c else offsets["vss"])
                d.rect("tm1", tx - 0.82, ymim - 2.19, tx + 0.82, ymim + 1.0)
                d.rect("tv1", tx - 0.21, ymim - 1.77, tx + 0.21, ymim - 1.35)
                d.rect("m5", tx - 0.31, yt - 0.31, tx + 0.31, ymim - 1.25)
                d.rect("m5", bx - 0.31, yb - 0.31, bx + 0.31, ymim - 0.5)
            d.via(tx, yt, "m4", "m5")
            d.via(bx, yb, "m4", "m5")
            tracks[(channel, f"top_{c}" if c else "vss")] = yt
            tracks[(channel, f"bottom_{c}" if c else "vss")] = yb

    # run every track from the array's left edge to its trunk
    for (channel, net), y in tracks.items():
        xt = trunk_x[net]
        hline(d, "m4", y, x_left, xt + 0.2)
        d.via(xt, y, "m3", "m4")
    return [(net, y) for (channel, net), y in tracks.items()]


# ---------------------------------------------------------------- switches

# x offsets of the switch rows' columns
COLUMN_X = [0.0, 5.4, 10.8, 16.2, 22.6, 34.8]
# Metal3 track offsets inside a column. The gate tracks lie together on the
# left, and each signal track has vss on its outer side and the plate vias
# between the two, so that both signals of a column see the same neighbours.
TRACK = {"gr": 0.2, "ga": 0.8, "gb": 1.4, "shield1": 2.0, "sig1": 2.6, "stack": 3.2,
         "sig2": 3.8, "shield2": 4.4}
ROW_PITCH = 9.0


def switch_rows():
    """Rows top to bottom: (row name, [(column, device, a net, b net, gate track, gate net)])."""
    # Each output short switch is drawn as two halves with their terminals
    # swapped, because the outer strips of one device would give outp more
    # junction to vdd and vss than outn.
    rows = [("reset", [
        (0, "reset", "sig1", "stack", "gr", "rst"),
        (1, "reset", "sig2", "stack", "gr", "rst"),
        (2, "short_n", "sig1", "sig2", "gr", "rst"),
        (3, "short_n", "sig2", "sig1", "gr", "rst"),
        (4, "short_p", "sig1", "sig2", "gr", "rstb"),
        (5, "short_p", "sig2", "sig1", "gr", "rstb"),
    ])]
    for c in CAPS:
        pair, side = c[0], c[1]
        gt = "ga" if pair == "a" else "gb"
        direct, crossed = ("sig1", "sig2") if side == "1" else ("sig2", "sig1")
        rows.append((c, [
            (0, "sum", direct, "stack", gt, f"s{pair}d"),
            (1, "sum", crossed, "stack", gt, f"s{pair}c"),
            (2, "tgn", direct, "stack", gt, f"s{pair}d_tgn"),
            (3, "tgn", crossed, "stack", gt, f"s{pair}c_tgn"),
            (4, "tgp", direct, "stack", gt, f"s{pair}db_tgp"),
            (5, "tgp", crossed, "stack", gt, f"s{pair}cb_tgp"),
        ]))
    return rows


# Metal4 buses above the switch rows, bottom first
BUS_ROWS = ["vss", "sump", "vss", "sumn", "vss", "outp", "vss", "outn", "vss"]

PARTNER = {"sump": "sumn", "sumn": "sump", "outp": "outn", "outn": "outp"}

# signal nets of the two signal tracks of each column
SIG_NETS = {0: ("sump", "sumn"), 1: ("sump", "sumn"), 2: ("outp", "outn"),
            3: ("outp", "outn"), 4: ("outp", "outn"), 5: ("outp", "outn")}


def draw_switches(d, dev, x0, y_bottom):
    """Switch rows above y_bottom.

    Returns the (x, net) of every Metal3 track that must reach the channel,
    each track's lowest point, the storage nets' Metal4 lines (net, y, x_end),
    each row's height and the top of the rows."""
    rows = switch_rows()
    n = len(rows)
    tops, low, row_y = {}, {}, {}
    band_lines = []
    for k, (name, parts) in enumerate(rows):
        y = y_bottom + 1.6 + (n - 1 - k) * ROW_PITCH
        row_y[name] = y
        stack_ends = []
        for col, kind, a, b, gt, gate in parts:
            device = dev[kind]
            x = x0 + COLUMN_X[col]
            xs, height = strips(device)
            d.place(device, x, y)
            ya, yb = y + 0.6, y + height - 0.6
            strip_bar(d, xs[0::2], x, ya, x + TRACK[a])
            strip_bar(d, xs[1::2], x, yb, x + TRACK[b])
            strap = gate_strap(d, device, x, y, "top")
            yg = (strap[1] + strap[3]) / 2

            # take the gate up to its track
            xg = x + TRACK[gt]
            if xg + 0.2 > strap[2] or xg - 0.2 < strap[0]:
                d.rect("m1", min(strap[0], xg - 0.2), strap[1], max(strap[2], xg + 0.2), strap[3])
            d.via(xg, yg, "m1", "m3")
            tops[(xg, gate)] = True
            low[xg] = min(low.get(xg, yg), yg)

            # drop terminals a and b onto their tracks
            for term, yt in ((a, ya), (b, yb)):
                xt = x + TRACK[term]
                if term == "stack":
                    d.via(xt, yt, "m2", "m4")
                    stack_ends.append((xt, yt, col))
                else:
                    net = SIG_NETS[col][0 if term == "sig1" else 1]
                    d.via(xt, yt, "m2", "m3")
                    tops[(xt, net)] = True
                    low[xt] = min(low.get(xt, yt), yt)

        # join the storage plates, or VREFN in the reset row, along Metal4,
        # taking VREFN up from the second column to leave the first one's
        # summing-node tracks alone
        if name == "reset":
            refn = [s for s in stack_ends if s[2] in (0, 1)]
            hline(d, "m4", refn[0][1], refn[0][0], refn[1][0])
            tops[(refn[1][0], "refn")] = True
            low[refn[1][0]] = refn[1][1]
        else:
            for net, cols in ((f"top_{name}", (0, 1)), (f"bottom_{name}", (2, 3, 4, 5))):
                ends = [s for s in stack_ends if s[2] in cols]
                band_lines.append((net, ends[0][1], max(s[0] for s in ends)))

    y_top = y_bottom + 1.6 + (n - 1) * ROW_PITCH + 7.2
    return tops, low, band_lines, row_y, y_top


def draw_switch_taps(d, dev, x0, row_y, x_vss, x_vdd, ntap_len):
    """Substrate tap under each row's NMOS, n-well tap under its PMOS."""
    for name, y in row_y.items():
        yt = y - 1.6
        d.place(dev["ptap_row"], x0 - 0.4, yt)
        d.rect("m1", x_vss - 0.3, yt + 0.1, x0 - 0.4 + 1.0, yt + 0.9)
        d.place(dev["ntap_row"], x0 + COLUMN_X[4], yt)
        xe = x0 + COLUMN_X[4] + ntap_len
        d.rect("m1", xe - 1.0, yt + 0.1, x_vdd + 0.3, yt + 0.9)
        d.via(x_vdd, yt + 0.5, "m1", "m2")

    # A vss strip between the summing-node switches and the output switches
    # keeps each summing node's outer drain strips from facing one output only.
    xm = x0 + (COLUMN_X[1] + dev["sum"].bounding_box()[1][0] + COLUMN_X[2]) / 2
    d.rect("m1", xm - 0.1, min(row_y.values()) - 1.5, xm + 0.1, max(row_y.values()) + 6.2)


# ---------------------------------------------------------------- delay inverters

CHAINS = ["sad", "sadb", "sac", "sacb", "sbd", "sbdb", "sbc", "sbcb"]
# chain inputs that also drive a summing-node switch
THROUGH = ["sad", "sac", "sbd", "sbc"]
INV_PITCH = 2.0
CHAIN_PITCH = 4.2
P_ROW = 3.9      # PMOS bottom above the NMOS bottom
PAD_Y = 3.3      # gate contact height


def chain_pins(x0):
    """Input and output columns of the delay chains starting at x0."""
    inputs = {chain: x0 + k * CHAIN_PITCH - 0.4 for k, chain in enumerate(CHAINS)}
    outputs = {}
    for k, chain in enumerate(CHAINS):
        name = f"{chain}_tgp" if chain.endswith("b") else f"{chain}_tgn"
        outputs[name] = x0 + k * CHAIN_PITCH + INV_PITCH + 0.745
    return inputs, outputs


def inverter(d, dev, kind, x, y):
    """One inverter at x (NMOS active's left edge), y (NMOS bottom).

    Returns the Metal1 output bridge's centre x."""
    n, p = dev[f"inv_n_{kind}"], dev[f"inv_p_{kind}"]
    wn = max(b[1][1] for b in shapes(n, "activ"))
    wp = max(b[1][1] for b in shapes(p, "activ"))
    yp = y + P_ROW
    d.place(n, x, y)
    d.place(p, x, yp)

    # join the gates, with a contact on the left
    d.rect("gatpoly", x + 0.34, y + wn + 0.1, x + 0.47, yp - 0.1)
    d.rect("gatpoly", x - 0.55, y + PAD_Y - 0.15, x + 0.47, y + PAD_Y + 0.15)
    d.rect("cont", x - 0.48, y + PAD_Y - 0.08, x - 0.32, y + PAD_Y + 0.08)
    d.rect("m1", x - 0.555, y + PAD_Y - 0.155, x - 0.245, y + PAD_Y + 0.155)

    # join the drains across the gap
    d.rect("m1", x + 0.58, y + wn - 0.1, x + 0.91, yp + 0.1)

    # run the sources to the rails
    d.rect("m1", x + 0.07, y - 1.0, x + 0.23, y + 0.2)
    d.rect("m1", x + 0.07, yp + wp - 0.2, x + 0.23, y + 12.9)
    return x + 0.745


def draw_inverters(d, dev, x0, y):
    """Delay chains, the tap rails and the nets that leave them on Metal3."""
    inputs, outputs = {}, {}
    for k, chain in enumerate(CHAINS):
        x = x0 + k * CHAIN_PITCH
        kind = "tgp" if chain.endswith("b") else "tgn"
        out_mid = inverter(d, dev, "mid", x, y)
        out = inverter(d, dev, kind, x + INV_PITCH, y)

        # drive the second gate
        d.rect("m1", out_mid, y + PAD_Y - 0.155, x + INV_PITCH - 0.3, y + PAD_Y + 0.155)

        # bring the chain's input and output up to Metal3
        xin = x - 0.4
        d.via(xin, y + PAD_Y, "m1", "m3")
        inputs[chain] = xin
        d.via(out, y + PAD_Y, "m1", "m3")
        outputs[f"{chain}_tgp" if kind == "tgp" else f"{chain}_tgn"] = out

    # cover the PMOS row and its tap rail with n-well
    x1 = x0 + len(CHAINS) * CHAIN_PITCH
    d.rect("nwell", x0 - 1.2, y + P_ROW - 0.31, x1 + 0.2, y + 13.9)
    return inputs, outputs, x1


# ---------------------------------------------------------------- channel

def channel_order(nets, clear=0.59):
    """Rows of the channel from the top, or None where the constraints form a cycle.

    A net that comes down at some place must lie above every net that
    leaves below within `clear` of it."""
    above = {n: set() for n in nets}
    for n, a in nets.items():
        for m, b in nets.items():
            if n == m:
                continue
            if any(abs(p - q) < clear for p in a["top"] for q in b["bottom"]):
                above[n].add(m)
            if n < m and any(abs(p - q) < clear for p in a["top"] for q in b["top"]):
                raise SystemExit(f"channel: {n} and {m} both come from above at one place")
            if n < m and any(abs(p - q) < clear for p in a["bottom"] for q in b["bottom"]):
                raise SystemExit(f"channel: {n} and {m} both leave below at one place")
    order, placed = [], set()
    for _ in range(len(nets)):
        ready = [n for n in nets if n not in placed
                 and not any(n in above[m] for m in nets if m not in placed)]
        if not ready:
            return None
        order.append(sorted(ready)[0])
        placed.add(order[-1])
    return order


def route_channel(d, nets, y_top, y_bottom, exits, clear=0.59):
    """Join each net's Metal3 ends above (top) and below (bottom) with one Metal4 row.

    nets: {net: {"top": [x], "bottom": [x]}}; exits: {net: x} of the Metal2
    columns to the right. Returns {net: row y}."""
    order = channel_order(nets, clear)
    if order is None:
        raise SystemExit("channel: cyclic constraint")

    rows = {}
    for k, n in enumerate(order):
        y = y_top - 0.8 - k * 0.8
        rows[n] = y
        xs = nets[n]["top"] + nets[n]["bottom"] + ([exits[n]] if n in exits else [])
        hline(d, "m4", y, min(xs) - 0.2, max(xs) + 0.2)
        for x in nets[n]["top"]:
            near = [b for b in nets[n]["bottom"] if abs(b - x) < clear]
            if near:
                # a short Metal3 jog onto the via below, since two vias would touch
                hline(d, "m3", y, min(x, near[0]) - 0.195, max(x, near[0]) + 0.195)
            else:
                d.via(x, y, "m3", "m4")
            vline(d, "m3", x, y, y_top)
        for x in nets[n]["bottom"]:
            d.via(x, y, "m3", "m4")
            vline(d, "m3", x, y_bottom, y)
        if n in exits:
            d.via(exits[n], y, "m2", "m4")
    if rows and min(rows.values()) - 0.6 < y_bottom:
        raise SystemExit("channel: too many rows for its height")
    return rows


# ---------------------------------------------------------------- cell

def read_sampler(lib):
    """The sampler block's cells, added to lib, and its pins {net: (x, y)}."""
    path = os.path.join(OUT, "sisbam_sampler.gds")
    if not os.path.exists(path):
        raise SystemExit(f"{path} not found (make {path})")
    sampler_lib = gdstk.read_gds(path)
    names = {c.name for c in lib.cells}
    for c in sampler_lib.cells:
        if c.name in names:
            raise SystemExit(f"the sampler's cell {c.name} clashes with one of this cell")
        lib.add(c)
    top = [c for c in sampler_lib.top_level() if c.name == "sisbam_sampler"]
    if not top:
        raise SystemExit(f"{path} has no top cell sisbam_sampler")
    m3 = LAYERS["m3"][0]
    pins = {label.text: label.origin for label in top[0].labels
            if label.layer == m3 and label.texttype == 25}
    expected = ("inp inn platep platen sump sumn refp refn bit bitb phi1 phi1b phi1a phi2 "
                "phi2b phi2a rst rstb pdb vdd vss").split()
    missing = set(expected) - set(pins)
    if missing:
        raise SystemExit(f"{path} has no Metal3 pin for {sorted(missing)}")
    return top[0], pins


def main():
    os.makedirs(OUT, exist_ok=True)
    lib = gdstk.Library(CELL + "_lib", unit=1e-6, precision=1e-9)
    specs = dict(SPECS)
    ntap_len = 24.0
    specs["ptap_row"] = ("ptap1", {"w": "21.2u", "l": "1u"})
    specs["ntap_row"] = ("ntap1", {"w": f"{ntap_len}u", "l": "1u"})
    rail = len(CHAINS) * CHAIN_PITCH + 1.0
    specs["ptap_rail"] = ("ptap1", {"w": f"{rail}u", "l": "1u"})
    specs["ntap_rail"] = ("ntap1", {"w": f"{rail}u", "l": "1u"})

    # Device cells carry the cell's name, so that they cannot clash with
    # the sampler's or the op-amp's in a parent.
    print("making devices")
    made = devices(lib, {f"{CELL}_{k}": v for k, v in specs.items()},
                   os.path.join(OUT, CELL + "_devices.gds"))
    dev = {k: made[f"{CELL}_{k}"] for k in specs}
    d = Drawing(lib, CELL)
    pins = opamp_pins()

    # place the storage array
    print("drawing the storage array")
    ax, ay = 1.0, 5.0
    trunk_names = ["bottom_a1", "top_a1", "vss", "top_a2", "bottom_a2",
                   "bottom_b1", "top_b1", "vss_shield", "top_b2", "bottom_b2"]
    x_array_end = ax + 9 * PITCH_X + UNIT + 0.6
    trunk_x = {n: x_array_end + 1.2 + k * 0.8 for k, n in enumerate(trunk_names)}
    tracks = draw_array(d, dev["cap"], ax, ay, trunk_x)
    x_convert = max(trunk_x.values()) + 1.0
    x_vss = x_convert + 1.0
    xs0 = x_vss + 1.6

    # place the switch rows
    print("drawing the switches")
    tops, low, band_lines, row_y, y_sw_top = draw_switches(d, dev, xs0, 0.4)
    x_vdd = xs0 + COLUMN_X[5] + 11.2 + 1.0
    draw_switch_taps(d, dev, xs0, row_y, x_vss, x_vdd, ntap_len)
    nw_x0 = xs0 + COLUMN_X[4] - 1.0
    d.rect("nwell", nw_x0, 0.0, x_vdd + 0.6, y_sw_top - 0.4)

    # bring the storage nets from the trunks to the rows
    for net, y, x_end in band_lines:
        xt = trunk_x[net]
        d.via(xt, y, "m2", "m3")
        hline(d, "m2", y, xt - 0.2, x_convert + 0.2)
        d.via(x_convert, y, "m2", "m4")
        hline(d, "m4", y, x_convert - 0.2, x_end + 0.2)
        tracks.append((net, y))
    n_channel = 17
    y_channel0 = y_sw_top
    y_bus = {n: y_channel0 + 0.8 * (k + 1) for k, n in enumerate(BUS_ROWS)}
    y_bus_top = max(y_bus.values()) + 0.4
    y_channel1 = y_bus_top + 0.8 * (n_channel + 1) + 0.4
    y_inv = y_channel1 + 2.2
    tracks += [("vss_shield", min(y for n, y in tracks)), ("vss_shield", y_inv - 1.1)]
    for net, x in trunk_x.items():
        ys = [y for n, y in tracks if n == net]
        vline(d, "m3", x, min(ys) - 0.2, max(ys) + 0.2)

    # run sump and sumn up to the sampler on the first column's tracks, between vss shields
    port_x = {"sump": xs0 + TRACK["sig1"], "sumn": xs0 + TRACK["sig2"],
              "rst": xs0 + 5.0, "refn": xs0 + 5.8, "rstb": xs0 + 6.6}
    shield_x = [xs0 + TRACK["shield1"], xs0 + TRACK["stack"], xs0 + TRACK["shield2"]]

    # collect the channel's nets, switch-row tracks below and inverters and ports above
    def channel_nets(x_inv0):
        inputs, outputs = chain_pins(x_inv0)
        nets = {}
        for (x, net) in tops:
            if net in BUS_ROWS:
                continue
            nets.setdefault(net, {"top": [], "bottom": []})["bottom"].append(x)
        for net in nets:
            nets[net]["bottom"] = sorted(set(nets[net]["bottom"]))
        for chain in THROUGH:
            nets[chain]["top"].append(inputs[chain])
        for net, x in outputs.items():
            nets[net]["top"].append(x)
        for net, x in port_x.items():
            if net not in BUS_ROWS:
                nets[net]["top"].append(x)
        return nets

    # shift the inverters until the channel's rows can be ordered
    print("drawing the delay inverters")
    for step in range(40):
        x_inv0 = xs0 + 8.0 + 0.1 * step
        if channel_order(channel_nets(x_inv0)) is not None:
            break
    else:
        raise SystemExit("channel: no inverter position gives an order of its rows")
    inputs, outputs, x_inv1 = draw_inverters(d, dev, x_inv0, y_inv)
    if (inputs, outputs) != chain_pins(x_inv0):
        raise SystemExit("inverters: drawn pins differ from chain_pins")
    d.place(dev["ptap_rail"], x_inv0 - 1.2, y_inv - 1.6)
    d.rect("m1", x_vss - 0.3, y_inv - 1.5, x_inv0, y_inv - 0.7)
    d.place(dev["ntap_rail"], x_inv0 - 1.2, y_inv + 12.4)
    d.rect("m1", x_inv0 - 1.2 + rail - 1.0, y_inv + 12.5, x_vdd + 0.3, y_inv + 13.3)
    d.via(x_vdd, y_inv + 12.9, "m1", "m2")
    if x_inv1 + 1.0 > x_vdd:
        raise SystemExit("inverters run past the supply column")

    # draw the supply columns
    d.rect("m1", x_vss - 0.3, 0.4, x_vss + 0.3, y_inv - 0.7)
    vline(d, "m2", x_vdd, 0.0, y_inv + 13.3, 0.6)

    # route the channel between the switch rows and the inverters
    print(f"routing the channel, inverters from x = {x_inv0:.2f}")
    rows = route_channel(d, channel_nets(x_inv0), y_channel1, y_bus_top, {})

    # Extend the switch-row tracks up to the channel, and the signal tracks
    # to their buses. Each signal track reaches as high as its partner's, so
    # that a track between them sees both alike.
    for (x, net) in tops:
        if net not in BUS_ROWS:
            vline(d, "m3", x, low[x] - 0.2, y_bus_top + 0.1)
        elif x not in (port_x["sump"], port_x["sumn"]):
            vline(d, "m3", x, low[x] - 0.2, max(y_bus[net], y_bus[PARTNER[net]]))
            d.via(x, y_bus[net], "m3", "m4")

    # Run the summing nodes and outputs to the right edge on Metal4 buses
    # with vss between them, and down to the op-amp's pins on Metal2 columns
    # with vss between them. Every vss bus and column is tied at each crossing.
    x_exit0 = x_vdd + 1.2
    exit_x = [x_exit0 + k * 0.8 for k in range(len(BUS_ROWS))]
    exits = {n: x for n, x in zip(BUS_ROWS, exit_x) if n != "vss"}
    shield_cols = [xs0 + COLUMN_X[col] + TRACK[t] for col in range(len(COLUMN_X))
                   for t in ("shield1", "shield2")]
    drop = {n: max(y_bus[n] - pins[OPAMP_PIN_OF[n]], y_bus[PARTNER[n]] - pins[OPAMP_PIN_OF[PARTNER[n]]])
            for n in PARTNER}
    y_pin_low = min(y_bus[n] - drop[n] for n in drop) - 1.0
    for k, net in enumerate(BUS_ROWS):
        y = y_channel0 + 0.8 * (k + 1)
        if net == "vss":
            hline(d, "m4", y, shield_cols[0] - 0.2, exit_x[-1] + 0.2)
            for x in shield_cols:
                d.via(x, y, "m3", "m4")
            for x, other in zip(exit_x, BUS_ROWS):
                if other == "vss":
                    d.via(x, y, "m2", "m4")
        else:
            xs = [x for (x, n) in tops if n == net]
            hline(d, "m4", y, min(xs) - 0.2, exits[net] + 0.2)
            d.via(exits[net], y, "m2", "m4")
    for x, net in zip(exit_x, BUS_ROWS):
        if net == "vss":
            vline(d, "m2", x, y_pin_low, max(y_bus.values()) + 0.2)

    # shield each column's signal tracks over their whole length
    for col in range(len(COLUMN_X)):
        x = xs0 + COLUMN_X[col]
        y0 = min(low[x + TRACK["sig1"]], low[x + TRACK["sig2"]]) - 0.2
        for t in ("shield1", "shield2"):
            vline(d, "m3", x + TRACK[t], y0, max(y_bus.values()) + 0.2)

    # take the inverter outputs and the through inputs down to the channel
    for net, x in outputs.items():
        vline(d, "m3", x, y_channel1 - 0.1, y_inv + PAD_Y)
    for chain in THROUGH:
        vline(d, "m3", inputs[chain], y_channel1 - 0.1, y_inv + PAD_Y)

    # place the sampler above the array
    print("placing the sampler")
    sampler, sampler_pins = read_sampler(lib)
    sx, sy = 0.0, ay + 10 * PITCH_Y - 3.0
    sampler_top = sy + sampler.bounding_box()[1][1]
    if sampler.bounding_box()[1][0] > trunk_x["bottom_a1"] - 1.0:
        raise SystemExit("the sampler is wider than the storage array")
    d.place(sampler, sx, sy)

    # Join the nets shared with the sampler on Metal4 rows above it. sump
    # and sumn lie between vss rows, a gap away from the other shared nets.
    shared = ["refn", "rstb", "rst", "vdd", None, "vss", "sump", "vss_mid", "sumn", "vss_top"]
    reach = dict(port_x)
    for net in ("vss", "vss_mid", "vss_top"):
        reach[net] = max(shield_x)
    reach["vdd"] = x_vdd
    y_row = {n: sampler_top + 1.2 + k * 0.8 for k, n in enumerate(shared) if n}
    y_top = max(y_row.values()) + 1.6
    x_shield0 = sx + min(sampler_pins["sump"][0], sampler_pins["sumn"][0]) - 1.0
    for net, y in y_row.items():
        if net in ("vss_mid", "vss_top"):
            hline(d, "m4", y, x_shield0, reach[net] + 0.2)
            continue
        xp, yp = sampler_pins[net]
        vline(d, "m3", sx + xp, sy + yp, y)
        d.via(sx + xp, y, "m3", "m4")
        x0 = min(sx + xp - 0.2, x_shield0) if net == "vss" else sx + xp - 0.2
        hline(d, "m4", y, x0, reach[net] + 0.2)
        if net == "vdd":
            d.via(reach[net], y, "m2", "m4")
        elif net in port_x and net not in ("sump", "sumn"):
            d.via(reach[net], y, "m3", "m4")
    d.via(trunk_x["vss"], y_row["vss"], "m3", "m4")
    for net in ("sump", "sumn"):
        vline(d, "m3", port_x[net], low[port_x[net]] - 0.2, y_row[net])
        d.via(port_x[net], y_row[net], "m3", "m4")
        d.via(port_x[net], y_bus[net], "m3", "m4")
    for x in shield_x:
        vline(d, "m3", x, y_channel0 + 0.4, y_row["vss_top"])
        for net in ("vss", "vss_mid", "vss_top"):
            d.via(x, y_row[net], "m3", "m4")

    # label the sampler's own ports on the top edge, inp and inn on the left edge
    for net, (xp, yp) in sampler_pins.items():
        if net in shared or net in ("platep", "platen"):
            continue
        if net in ("inp", "inn"):
            d.pin(net, "m3", sx, sy + yp - 0.14, sx + 1.0, sy + yp + 0.14)
            continue
        vline(d, "m3", sx + xp, sy + yp, y_top)
        d.pin(net, "m3", sx + xp - 0.19, y_top - 1.0, sx + xp + 0.19, y_top)

    x_right = exit_x[-1] + 1.5

    # label the ports along the top edge
    print("drawing the ports")
    port_cols = {n: port_x[n] for n in ("refn", "rstb", "rst")}
    for chain in CHAINS:
        port_cols[chain] = inputs[chain]
    for net, x in port_cols.items():
        y0 = y_inv + PAD_Y if net in inputs else y_channel1 - 0.1
        vline(d, "m3", x, y0, y_top)
        d.pin(net, "m3", x - 0.19, y_top - 1.0, x + 0.19, y_top)

    # bring the supplies to the top edge
    vline(d, "m3", trunk_x["vss"], ay, y_top)
    d.via(x_vss, y_inv - 1.1, "m1", "m2")
    hline(d, "m2", y_inv - 1.1, trunk_x["vss"] - 0.2, x_vss + 0.2)
    d.via(trunk_x["vss"], y_inv - 1.1, "m2", "m3")
    d.via(trunk_x["vss_shield"], y_inv - 1.1, "m2", "m3")
    d.pin("vss", "m3", trunk_x["vss"] - 0.19, y_top - 1.0, trunk_x["vss"] + 0.19, y_top)
    vline(d, "m2", x_vdd, y_inv + 13.3, y_top - 0.5, 0.6)
    d.via(x_vdd, y_top - 0.5, "m2", "m3")
    d.pin("vdd", "m3", x_vdd - 0.3, y_top - 1.0, x_vdd + 0.3, y_top)

    # Run the summing nodes and outputs to the op-amp's pins on the right
    # edge. A stub on Metal3 must pass clear of the other nets' pads.
    for net, x in exits.items():
        yp = pins[OPAMP_PIN_OF[net]]
        for other, xo in exits.items():
            if other != net and (abs(pins[OPAMP_PIN_OF[other]] - yp) < 0.8
                                 or (xo > x and abs(y_bus[other] - yp) < 0.8)):
                raise SystemExit(f"the {net} pin stub runs into {other}")
    for net, x in exits.items():
        yp = pins[OPAMP_PIN_OF[net]]
        y = y_bus[net]
        # run each column as far below its bus as its partner's, to match their loads
        vline(d, "m2", x, y - drop[net] - 0.2, y + 0.2)
        d.via(x, yp, "m2", "m3")
        hline(d, "m3", yp, x, x_right)
        d.pin(net, "m3", x_right - 1.0, yp - 0.19, x_right, yp + 0.19)

    bbox = d.cell.bounding_box()
    print(f"cell {x_right:.2f} x {y_top:.2f} um, shapes to ({bbox[1][0]:.2f}, {bbox[1][1]:.2f})")
    if bbox[1][0] > x_right + 1e-6 or bbox[1][1] > y_top + 1e-6 or bbox[0][0] < -1e-6 or bbox[0][1] < -1e-6:
        raise SystemExit(f"shapes lie outside the cell outline: {bbox}")

    out = os.path.join(OUT, CELL + ".gds")
    lib.write_gds(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
