"""Kit devices from SG13_dev PCells

Run with $PYTHON_EXE, which has the klayout module:
    $PYTHON_EXE layout/devices.py OUT.gds NAME=PCELL:key=value,key=value ...
"""
import os
import sys

pdk = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path += [pdk, pdk + "/pycell4klayout-api/source/python"]
import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the library SG13_dev)


def main(argv):
    if len(argv) < 2:
        sys.exit("usage: devices.py OUT.gds NAME=PCELL:key=value,... ...")
    layout = pya.Layout()
    layout.dbu = 0.001
    # make each PCell alone and copy it into a static cell for gdstk
    for spec in argv[1:]:
        name, _, rest = spec.partition("=")
        pcell, _, plist = rest.partition(":")
        params = dict(kv.split("=", 1) for kv in plist.split(",") if kv)
        variant = layout.create_cell(pcell, "SG13_dev", params)
        if variant is None:
            sys.exit(f"devices.py: SG13_dev has no PCell {pcell!r}")
        static = layout.create_cell(name)
        static.copy_tree(layout.cell(variant.cell_index()))
        layout.delete_cell(variant.cell_index())
        if static.bbox().empty():
            sys.exit(f"devices.py: {name} ({pcell} {params}) came out empty")
    layout.write(argv[0])


if __name__ == "__main__":
    main(sys.argv[1:])
