"""Worst slow_cold psrr sample at reltol 1e-4 with 1 GOhm and 1 TOhm shunts (make psrr-shunts).

The sample is taken from the psrr runs of the last sign-off run in
build/signoff/sisbam, whose run folder holds the deck with its seed and the
cells it read. Each shunt value reruns that deck with reltol 1e-4, the
default trtol and a 1 ns TMAX, and the psrr post script reads the record.

With 1 TOhm the operating point failed at slow_cold (gmin and source
stepping both failed), so the 1 GOhm run writes its operating point first
and the 1 TOhm run starts Newton from it through .nodeset.
"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

RUNS = Path("build/signoff/sisbam/spec/psrr")
INIT = Path("build/signoff/sisbam/spice")
OUT = Path("build/psrr_shunts")
CORNER = "slow_cold"
SHUNTS = {"1g": "1e9", "1t": "1e12"}
OPTIONS = ".option method=gear reltol=1e-4 rshunt={shunt}"
AGREEMENT_DB = 0.5
FIGURE = re.compile(r"^psrr_db = (\S+)$", re.MULTILINE)
SUPPLY = re.compile(r"^\.param vdd=(\S+)$", re.MULTILINE)


def figure(text, where):
    found = FIGURE.findall(text)
    if len(found) != 1:
        raise SystemExit(f"psrr_shunts: {where} prints psrr_db {len(found)} times")
    return float(found[0])


def worst_sample():
    folders = sorted(RUNS.glob(f"{CORNER}_sample_*"))
    if not folders:
        raise SystemExit(f"psrr_shunts: no {CORNER} psrr samples in {RUNS}; run make signoff first")
    values = {folder: figure((folder / "post.log").read_text(), folder / "post.log") for folder in folders}
    worst = min(values, key=values.get)
    print(f"psrr_shunts: {len(values)} samples, worst {worst.name} at {values[worst]:.3f} dB")
    return worst, values[worst]


def supply(text):
    """The corner's vdd as the sample's deck sets it."""
    found = SUPPLY.findall(text)
    if len(found) != 1:
        raise SystemExit(f"psrr_shunts: the deck sets vdd {len(found)} times")
    return found[0]


def deck(text, shunt, nodeset=None):
    lines = text.splitlines()
    options = [k for k, line in enumerate(lines) if line.startswith(".option method=gear reltol=")]
    trans = [k for k, line in enumerate(lines) if re.match(r"^tran \S+ \S+ 0 \S+$", line)]
    if len(options) != 1 or len(trans) != 1:
        raise SystemExit("psrr_shunts: the deck's options or tran line is not the psrr bench's")
    lines[options[0]] = OPTIONS.format(shunt=shunt)
    step, stop = lines[trans[0]].split()[1:3]
    lines[trans[0]] = f"tran {step} {stop} 0 1n"
    if nodeset is None:
        lines[trans[0]:trans[0]] = ["op", "print all > op.txt"]
    else:
        control = lines.index(".control")
        lines[control:control] = [".nodeset " + " ".join(f"v({node})={value}" for node, value in nodeset)]
    return "\n".join(lines) + "\n"


def operating_point(path):
    """Node voltages printed by the 1 GOhm run, branch and internal values left out."""
    if not path.exists():
        raise SystemExit(f"psrr_shunts: {path} is missing")
    points = []
    for line in path.read_text().splitlines():
        name, equals, value = line.partition(" = ")
        if not equals:
            raise SystemExit(f"psrr_shunts: unparsed line in {path}: {line!r}")
        if "#" not in name:
            points.append((name.strip(), value.strip()))
    if not points:
        raise SystemExit(f"psrr_shunts: {path} holds no node voltage")
    return points


def run(sample, name, shunt, nodeset=None):
    folder = OUT / name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    shutil.copy(sample / "cells.spice", folder)
    text = (sample / "run.sp").read_text()
    (folder / "run.sp").write_text(deck(text, shunt, nodeset))
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(INIT.resolve()),
                       SIGNOFF_DIR=str(folder.resolve()), SIGNOFF_VDD=supply(text), SIGNOFF_CORNER=CORNER)
    print(f"psrr_shunts: ngspice in {folder} with rshunt={shunt}", flush=True)
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              env=environment)
    if done.returncode != 0:
        raise SystemExit(f"psrr_shunts: ngspice failed in {folder}, exit {done.returncode}")
    post = subprocess.run([sys.executable, "-m", "sisbam.psrr"], capture_output=True, text=True,
                          env=environment)
    (folder / "post.log").write_text(post.stdout + post.stderr)
    if post.returncode != 0:
        raise SystemExit(f"psrr_shunts: the psrr post script failed in {folder}: {post.stderr.strip()}")
    value = figure(post.stdout, folder / "post.log")
    print(f"psrr_shunts: rshunt={shunt}: psrr_db = {value:.3f}", flush=True)
    return value


def main():
    if not INIT.is_dir():
        raise SystemExit(f"psrr_shunts: {INIT} is missing; run make signoff first")
    sample, bench = worst_sample()
    values = [run(sample, "1g", SHUNTS["1g"])]
    values.append(run(sample, "1t", SHUNTS["1t"], operating_point(OUT / "1g" / "op.txt")))
    spread = abs(values[0] - values[1])
    print(f"psrr_shunts: bench {bench:.3f} dB, 1 GOhm {values[0]:.3f} dB, 1 TOhm {values[1]:.3f} dB, "
          f"spread {spread:.3f} dB against {AGREEMENT_DB} dB")
    return 0 if spread <= AGREEMENT_DB else 1


if __name__ == "__main__":
    sys.exit(main())
