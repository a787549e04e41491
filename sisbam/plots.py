"""Carrier run plot for the README."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from sisbam import measure, wave  # noqa: E402

VDD = 1.2
COMMON_MODE = 0.6


def carrier_plot(folder, out):
    record = wave.Record(Path(folder) / "carrier.txt")
    time_us = record.time * 1e6
    ready = wave.first_rise(record, "v(ready)", VDD / 2)
    room = wave.room(VDD, COMMON_MODE)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4.5), sharex=True,
                                         gridspec_kw={"height_ratios": [3, 1]})

    # first resonator outputs against their room
    top.plot(time_us, record["v(xdut.o1p)"], linewidth=0.5, label="o1p")
    top.plot(time_us, record["v(xdut.o1n)"], linewidth=0.5, label="o1n")
    for level in (COMMON_MODE - room, COMMON_MODE + room):
        top.axhline(level, color="grey", linestyle="--", linewidth=0.8)
    top.axvline(ready * 1e6, color="black", linewidth=0.8)
    top.text(ready * 1e6 + 0.1, COMMON_MODE + 0.9 * room, "ready", fontsize=8)
    top.set_ylabel("first resonator (V)")
    top.legend(loc="lower right", fontsize=8)

    # bitstream
    bottom.plot(time_us, record["v(bs)"], linewidth=0.4, color="black")
    bottom.set_ylabel("bs (V)")
    bottom.set_xlabel("time (us)")

    figure.suptitle("Carrier run at typical, -6 dBFS at 4 MHz, first resonator and op-amps extracted", fontsize=10)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    print(f"wrote {out}")


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m sisbam.plots CARRIER_RUN_FOLDER OUT.png", file=sys.stderr)
        return 2
    carrier_plot(argv[1], argv[2])
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except measure.MeasurementError as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
