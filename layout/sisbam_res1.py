"""Sisbam first resonator floorplan"""
import os

import gdstk

OUT = "build/layout"


def read_top(path, name):
    """Top cell of a built leaf and every cell under it."""
    if not os.path.isfile(path):
        raise SystemExit(f"sisbam_res1.py: {path} is missing (make layout builds it)")
    cells = {c.name: c for c in gdstk.read_gds(path).cells}
    if name not in cells:
        raise SystemExit(f"sisbam_res1.py: {path} has no cell {name}")
    return cells[name]


def main():
    network = read_top(f"{OUT}/sisbam_res1_network.gds", "sisbam_res1_network")
    opamp = read_top(f"{OUT}/sisbam_opamp.gds", "sisbam_opamp")
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    parent = library.new_cell("sisbam_res1")

    # place the op-amp against the network's right edge, where its wires end
    (x0, y0), (x1, _) = network.bounding_box()
    (ox0, oy0), _ = opamp.bounding_box()
    parent.add(gdstk.Reference(network, (-x0, -y0)))
    parent.add(gdstk.Reference(opamp, (x1 - x0 - ox0, -oy0)))
    for cell in parent.dependencies(True):
        library.add(cell)
    library.write_gds(f"{OUT}/sisbam_res1.gds")
    (px0, py0), (px1, py1) = parent.bounding_box()
    print(f"sisbam_res1: {px1 - px0:.1f} x {py1 - py0:.1f} um")


if __name__ == "__main__":
    main()
