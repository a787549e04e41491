"""gm/ID and switch tables from ngspice sweeps."""

import argparse
import csv
import json
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CORNERS = {
    "typical": {"process": "tt", "vdd": 1.2, "temp": 27},
    "slow_cold": {"process": "ss", "vdd": 1.08, "temp": -40},
    "fast_hot": {"process": "ff", "vdd": 1.32, "temp": 105},
}
DEVICES = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
LENGTHS_UM = (0.13, 0.3, 0.5, 1.0)
SWITCH_LEVELS_V = (0.3, 0.6, 0.9)
SWITCH_WIDTH_UM = 5.0
STEP_V = 0.005
DEFAULT_OUT = Path("build/tables")
NETLISTS = (Path("spice/sisbam_opamp.spice"), Path("spice/sisbam_bias.spice"))
SWEEP_COLUMNS = ("w_um", "l_um", "vgs_v", "id_per_w_a_um", "gm_id_per_v", "gm_gds", "ft_hz")
SWITCH_COLUMNS = ("device", "l_um", "level_v", "ron_ohm_um")
QUANTITIES = ("ids", "gm", "gds", "cgg", "cgsol", "cgdol")


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("PDK_ROOT is not set")
    return Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"


def spiceinit(kit):
    osdi = kit / "osdi"
    lines = [
        f"setcs sourcepath = ( $sourcepath {kit / 'models'} )",
        f"osdi '{osdi / 'psp103.osdi'}'",
        f"osdi '{osdi / 'psp103_nqs.osdi'}'",
        f"osdi '{osdi / 'r3_cmc.osdi'}'",
    ]
    return "\n".join(lines) + "\n"


def drawn_geometries(netlists=NETLISTS):
    """Sorted (kind, finger width um, length um) of every MOS the netlists draw."""
    pattern = re.compile(r"^X\S+(?:\s+\S+){4}\s+sg13_lv_(nmos|pmos)\s+(.*)$")
    found = set()
    for path in netlists:
        if not path.is_file():
            raise SystemExit(f"missing netlist {path}")
        for line in path.read_text().splitlines():
            match = pattern.match(line.split(";")[0].strip())
            if not match:
                continue
            values = dict(re.findall(r"(\w+)=([0-9.]+)u?", match.group(2)))
            if "w" not in values or "l" not in values:
                raise SystemExit(f"{path}: no w or l in {line.strip()!r}")
            fingers = int(values.get("ng", 1))
            found.add((match.group(1), round(float(values["w"]) / fingers, 4), float(values["l"])))
    if not found:
        raise SystemExit(f"no MOS device found in {', '.join(map(str, netlists))}")
    return sorted(found)


def vector(geometries, index):
    kind = geometries[index][0]
    return f"n.xg{index}.n{DEVICES[kind]}"


def deck(corner, geometries):
    """Sweep every drawn finger at once, then the switch levels."""
    setting = CORNERS[corner]
    vdd = setting["vdd"]
    lines = [
        f"gm/ID sweep, {corner}",
        f".lib cornerMOSlv.lib mos_{setting['process']}",
        f".temp {setting['temp']}",
        f"vdd top 0 {vdd}",
        f"vdrain drain 0 {vdd / 2}",
        "vgs ngate 0 0",
        "vsg top pgate 0",
    ]

    # Place one finger of each drawn geometry
    for index, (kind, width, length) in enumerate(geometries):
        if kind == "nmos":
            lines.append(f"xg{index} drain ngate 0 0 sg13_lv_nmos w={width}u l={length}u")
        else:
            lines.append(f"xg{index} drain pgate top top sg13_lv_pmos w={width}u l={length}u")

    # Place switches with both ends at the level
    lines.append("vlevel level 0 0.3")
    for index, length in enumerate(LENGTHS_UM):
        lines.append(f"xsn{index} level top level 0 sg13_lv_nmos w={SWITCH_WIDTH_UM}u l={length}u")
        lines.append(f"xsp{index} level 0 level top sg13_lv_pmos w={SWITCH_WIDTH_UM}u l={length}u")

    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for kind, source in (("nmos", "vgs"), ("pmos", "vsg")):
        vectors = [f"@{vector(geometries, index)}[{name}]"
                   for index, geometry in enumerate(geometries) if geometry[0] == kind
                   for name in QUANTITIES]
        if not vectors:
            continue
        lines.append("save " + " ".join(vectors))
        lines.append(f"dc {source} 0 {vdd} {STEP_V}")
        lines.append(f"wrdata {kind}.txt " + " ".join(vectors))
        lines.append("destroy all")
    vectors = [f"@n.xs{kind[0]}{index}.n{DEVICES[kind]}[gds]"
               for kind in DEVICES for index in range(len(LENGTHS_UM))]
    lines.append("save " + " ".join(vectors))
    step = SWITCH_LEVELS_V[1] - SWITCH_LEVELS_V[0]
    lines.append(f"dc vlevel {SWITCH_LEVELS_V[0]} {SWITCH_LEVELS_V[-1] + step / 2} {step}")
    lines.append("wrdata switches.txt " + " ".join(vectors))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_wrdata(path):
    with open(path) as handle:
        names = handle.readline().split()
        rows = [[float(value) for value in line.split()] for line in handle if line.strip()]
    if not rows:
        raise SystemExit(f"{path} holds no data")
    return names, rows


def sweep_rows(path, kind, geometries):
    names, rows = read_wrdata(path)
    column = {name.lower(): position for position, name in enumerate(names)}
    table = []
    for index, (device, width, length) in enumerate(geometries):
        if device != kind:
            continue
        for row in rows:
            try:
                values = {name: row[column[f"@{vector(geometries, index)}[{name}]"]] for name in QUANTITIES}
            except KeyError as missing:
                raise SystemExit(f"{path} has no column {missing}")
            current = abs(values["ids"])
            if current <= 0 or values["gds"] <= 0:
                continue
            # Add the overlaps, which PSP's cgg leaves out
            capacitance = values["cgg"] + values["cgsol"] + values["cgdol"]
            table.append((
                width,
                length,
                round(row[0], 6),
                current / width,
                values["gm"] / current,
                values["gm"] / values["gds"],
                values["gm"] / (2 * math.pi * capacitance),
            ))
    return table


def switch_rows(path):
    names, rows = read_wrdata(path)
    table = []
    for row in rows:
        level = round(row[0], 6)
        for position, name in enumerate(names[1:], start=1):
            kind = "nmos" if ".xsn" in name else "pmos"
            index = int(name.split(".xs")[1][1:].split(".")[0])
            table.append((kind, LENGTHS_UM[index], level, SWITCH_WIDTH_UM / row[position]))
    return table


def write_csv(path, columns, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(columns)
        for row in rows:
            writer.writerow([f"{value:.6g}" if isinstance(value, float) else value for value in row])


def run_corner(corner, out, kit, geometries):
    folder = out / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit(kit))
    (folder / "sweep.sp").write_text(deck(corner, geometries))
    result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder,
                            capture_output=True, text=True)
    (folder / "sweep.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in result.stdout.lower():
        raise SystemExit(f"{corner}: ngspice failed, see {folder / 'sweep.log'}")

    # Convert raw sweeps to tables
    for kind in DEVICES:
        write_csv(folder / f"{kind}.csv", SWEEP_COLUMNS, sweep_rows(folder / f"{kind}.txt", kind, geometries))
    write_csv(folder / "switches.csv", SWITCH_COLUMNS, switch_rows(folder / "switches.txt"))
    return corner


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=DEFAULT_OUT)
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    args = parser.parse_args(argv)

    kit = kit_root()
    geometries = drawn_geometries()
    args.out.mkdir(parents=True, exist_ok=True)
    for kind, width, length in geometries:
        print(f"  {kind} finger {width:g} / {length:g} um")
    print(f"sweeping {len(geometries)} drawn fingers, {len(CORNERS)} corners, {args.jobs} at a time")
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        jobs = [pool.submit(run_corner, corner, args.out, kit, geometries) for corner in CORNERS]
        for job in jobs:
            print(f"{job.result()}: done")
    (args.out / "corners.json").write_text(json.dumps(CORNERS, indent=2) + "\n")
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
